stage_search: binary search of one stage's trim code, input shorted
* ------------------------------------------------------------------------------
* stage_search.sp   seven-trial trim search of one stage
* ------------------------------------------------------------------------------
* bench/ramp.py includes the stage's own part (search_stage1.spice, 2 or 3)
* ahead of this body. Every trial runs from power-up with HALF asserted and
* reads the residue held from the DONE that rises after 181.25 ns, in the
* 15th clock. done_fall is the fall of the DONE before it.

.include $ROOT/bench/search_fixture.spice
.save v(held) v(done_level)

* The whole-core settings, as in the ramp segments. At tt and reltol=1e-4 the
* stage-1 residue at code 63 lay 0.65 mV lower, and a trial took twice as long.
.option method=gear reltol=1e-3 klu

.control
set code = 0
foreach weight 64 32 16 8 4 2 1
  let trial = $code + $weight - 1
  alterparam trim = $&trial
  reset
  tran 50p 200n uic
  meas tran done_rise when v(done_level)=0 rise=1 td=181.25n
  meas tran done_fall when v(done_level)=0 fall=1 td=181.25n
  let when = done_rise + 0.2e-9
  meas tran residue find v(held) at=$&when
  let residue_mv = 1000*residue
  let next = $code + $weight*(residue lt 0)
  echo "trial $&trial residue_mv $&residue_mv done_rise $&done_rise done_fall $&done_fall"
  set code = "$&next"
  rusage cputime
  destroy all
end
echo "trim = $code"
.endc
.end
