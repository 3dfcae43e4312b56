#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py   writes the waveform cases of the script tests
# ------------------------------------------------------------------------------
# Each case is a small wrdata table with a known answer. Run this script to
# rewrite the .dat files beside it.

from pathlib import Path

HERE = Path(__file__).parent
PERIOD = 12.5e-9
HIGH = 1.2
DOUT = [f"dout{k}" for k in range(5, -1, -1)]
TRIMS = [f"trim{k}" for k in range(20, -1, -1)]


def bits(value, width):
    return [HIGH * ((value >> shift) & 1) for shift in range(width - 1, -1, -1)]


def write(name, columns, rows):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def clock_rows(count, extra):
    """Two points per half period, square clock with 50 ps edges; extra(k) gives
    the other columns during clock k, which change 1 ns after its rising edge."""
    rows = []
    for k in range(count):
        start = (k + 0.5) * PERIOD
        old, new = extra(k - 1 if k else 0), extra(k)
        rows.append([start - 0.5 * PERIOD, 0.0] + old)
        rows.append([start - 50e-12, 0.0] + old)
        rows.append([start, HIGH] + old)
        rows.append([start + 1e-9, HIGH] + old)
        rows.append([start + 1.05e-9, HIGH] + new)
        rows.append([start + 0.5 * PERIOD - 50e-12, HIGH] + new)
        rows.append([start + 0.5 * PERIOD, 0.0] + new)
    return rows


def ramp_case(name, codes, ideal=None):
    # the code of clock k belongs to the input at clock k - 1
    ideal = ideal or codes

    def extra(k):
        k = max(k, 0)
        differential = (ideal[min(k + 1, len(ideal) - 1)] - 32 + 0.5) * 0.0125
        return [0.2 + differential / 2, 0.2 - differential / 2] + bits(codes[k], 6)

    write(name, ["time", "clk_pad", "vinp", "vinn"] + DOUT, clock_rows(len(codes), extra))


def calibration_case(name, trims):
    def extra(k):
        stage1, stage2, stage3 = trims[max(k, 0)]
        word = (stage3 << 14) | (stage2 << 7) | stage1
        return [HIGH if k >= 1 else 0.0] + bits(word, 21)

    write(name, ["time", "clk_pad", "rst_n"] + TRIMS, clock_rows(len(trims), extra))


def pwl_at(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def pulses(spans, stop, edge=50e-12):
    """A 0/HIGH waveform, high over each (rise, fall) span."""
    points = [(0.0, 0.0)]
    for rise, fall in spans:
        points += [(rise, 0.0), (rise + edge, HIGH), (fall, HIGH), (fall + edge, 0.0)]
    return points + [(stop, 0.0)]


def done_case(name, offsets):
    """Early phases of both clock halves, and each stage's DONE rising at its
    offset from the fall of its early phase (None: it never rises). DONE
    falls 0.3 ns into the next amplify phase, at the preset."""
    stop = (len(offsets[1]) + 1) * PERIOD
    early = {"phi2e": [(k * PERIOD + 0.2e-9, k * PERIOD + 6.0e-9) for k in range(len(offsets[1]))],
             "phi1e": [(k * PERIOD + 6.45e-9, k * PERIOD + 12.25e-9) for k in range(len(offsets[1]))]}
    phase = {1: "phi2e", 2: "phi1e", 3: "phi2e"}
    columns = {"phi1e": pulses(early["phi1e"], stop), "phi2e": pulses(early["phi2e"], stop)}
    for stage, stage_offsets in offsets.items():
        spans = []
        for (rise, fall), offset in zip(early[phase[stage]], stage_offsets):
            if offset is not None:
                spans.append((fall + offset, rise + PERIOD + 0.3e-9))
        columns[f"done{stage}"] = pulses(spans, stop)
    times = sorted({time for points in columns.values() for time, _ in points})
    names = ["phi1e", "phi2e", "done1", "done2", "done3"]
    write(name, ["time"] + names, [[time] + [pwl_at(columns[n], time) for n in names] for time in times])


def ideal_code(differential):
    return min(max(int(differential // 0.0125) + 32, 0), 63)


def overrange_case(name, inputs, faults=None, latency=3):
    """inputs[k] is the differential input sampled in clock k, converted
    latency clocks later; faults maps a clock's input to a wrong code."""
    faults = faults or {}
    codes = [0] * latency + [faults.get(k, ideal_code(level)) for k, level in enumerate(inputs[:-latency])]

    def extra(k):
        k = max(k, 0)
        return [0.2 + inputs[k] / 2, 0.2 - inputs[k] / 2] + bits(codes[k], 6)

    write(name, ["time", "clk_pad", "vinp", "vinn"] + DOUT, clock_rows(len(inputs), extra))


def power_case(name):
    """Supplies at 50 mW during power-up to 20 ns, then 3 mW for the first
    2.5 ns of each clock and 0.5 mW for the rest, an average of 1 mW, and
    100 mW in the part clock at the end. d1up is high in every fourth clock."""
    rows = [[0.0, 0.0, 0.0, 50e-3], [20e-9 - 1e-12, 0.0, 0.0, 50e-3]]
    for k in range(8):
        start = 20e-9 + k * PERIOD
        level = HIGH if k % 4 == 1 else 0.0
        rows.append([start, HIGH, level, 3e-3])
        rows.append([start + 2.5e-9, HIGH, level, 3e-3])
        rows.append([start + 2.5e-9 + 1e-12, HIGH, level, 0.5e-3])
        rows.append([start + 0.5 * PERIOD, 0.0, level, 0.5e-3])
        rows.append([start + PERIOD - 1e-12, 0.0, level, 0.5e-3])
    stop = 20e-9 + 8 * PERIOD
    rows += [[stop, HIGH, 0.0, 100e-3], [stop + 5e-9, HIGH, 0.0, 100e-3]]
    write(name, ["time", "clk_pad", "d1up", "supply_power"], rows)


def search_log(name, trials, final):
    lines = ["Circuit: stage 1 trim search"]
    for trial, residue in trials:
        lines.append(f"trial {trial} residue_mv {residue:e} done_rise 1.936e-07 done_fall 2.01e-07")
        lines.append(f"Total CPU time (seconds) = {0.1 * trial:.3f}")
    lines.append(f"trim = {final}")
    (HERE / name).write_text("\n".join(lines) + "\n")


def residue_case(name, conversions, both_high=False, missing_done=False, swapped_done=False):
    """Stage-1 conversions of (VID, D, error in mV), one a clock. The input
    changes 1.5 ns into each amplify phase, the output holds its residue from
    DONE1 for 1.5 ns, takes a 30 mV kick from stage 2's comparators until
    0.2 ns after PHI2 falls, and then moves by 0.1 V. VREF is 0.395 V, so a
    wrong edge, a read after the kick or a nominal reference shows in the
    error. swapped_done writes DONE1 inverted."""
    vref = 0.395
    kick = 0.03
    stop = (len(conversions) + 2) * PERIOD
    starts = [(k + 1) * PERIOD for k in range(len(conversions))]
    columns = {
        "phi1e": pulses([(start - 5.9e-9, start + 0.3e-9) for start in starts], stop),
        "phi2": pulses([(start + 0.7e-9, start + 6.8e-9) for start in starts], stop),
        "done1": pulses([(start + 4.0e-9, start + PERIOD + 1.0e-9) for index, start in enumerate(starts)
                         if not (missing_done and index == 1)], stop),
        "d1up": pulses([(start + 0.5e-9, start + PERIOD + 0.4e-9) for start, (_, d, _) in
                        zip(starts, conversions) if d == 1 or (both_high and d == -1)], stop),
        "d1dn": pulses([(start + 0.5e-9, start + PERIOD + 0.4e-9) for start, (_, d, _) in
                        zip(starts, conversions) if d == -1], stop),
    }

    first = conversions[0][0]
    input_points = [(0.0, first)]
    output_points = [(0.0, 0.0)]
    for start, (vid, d, error_mv) in zip(starts, conversions):
        target = 2 * vid - d * vref + 1e-3 * error_mv
        input_points += [(start - PERIOD + 1.5e-9, input_points[-1][1]), (start - PERIOD + 1.55e-9, vid)]
        output_points += [(start + 0.7e-9, output_points[-1][1]), (start + 0.75e-9, -0.5),
                          (start + 4.0e-9, target), (start + 5.5e-9, target),
                          (start + 5.55e-9, target + kick), (start + 7.0e-9, target + kick),
                          (start + 7.05e-9, target + 0.1)]
    input_points.append((stop, input_points[-1][1]))
    output_points.append((stop, output_points[-1][1]))

    times = sorted({time for points in list(columns.values()) + [input_points, output_points]
                    for time, _ in points})
    names = ["phi1e", "phi2", "done1", "d1up", "d1dn", "out1p", "out1n",
             "vinp_src", "vinn_src", "vrefp", "vrefn"]
    rows = []
    for time in times:
        vid, residue = pwl_at(input_points, time), pwl_at(output_points, time)
        rows.append([time] + [pwl_at(columns[n], time) for n in names[:5]]
                    + [0.6 + residue / 2, 0.6 - residue / 2, 0.2 + vid / 2, 0.2 - vid / 2,
                       0.6 + vref / 2, 0.6 - vref / 2])
    if swapped_done:
        done = names.index("done1") + 1
        for row in rows:
            row[done] = HIGH - row[done]
    write(name, ["time"] + names, rows)


if __name__ == "__main__":
    # rising ramp, every code once, one code of error nowhere
    ramp_case("ramp_ordered.dat", [10, 11, 12, 12, 13, 14, 15])
    # two steps back, the larger second
    ramp_case("ramp_back.dat", [10, 12, 11, 13, 14, 9, 15])
    # codes 2 off the input at the fourth sample
    ramp_case("ramp_error.dat", [10, 11, 12, 15, 14, 15, 16], [10, 11, 12, 13, 14, 15, 16])
    # errors of +2 then -3, and -3 then +2
    ramp_case("ramp_errors_rising.dat", [10, 11, 12, 15, 14, 15, 13], [10, 11, 12, 13, 14, 15, 16])
    ramp_case("ramp_errors_falling.dat", [10, 11, 9, 13, 14, 17, 16], [10, 11, 12, 13, 14, 15, 16])

    # RST_N rises in clock 1; stage 1 is last off its final code in clock 7
    calibration_case("calibration_settles.dat", [
        (64, 64, 64), (64, 64, 64), (64, 64, 20), (64, 64, 21), (64, 90, 21),
        (64, 91, 21), (64, 90, 21), (30, 90, 21), (40, 90, 21), (41, 90, 21), (40, 90, 20),
    ])
    # stage 3 is last off its final code in clock 8
    calibration_case("calibration_late_stage3.dat", [
        (64, 64, 64), (64, 64, 64), (64, 64, 20), (64, 64, 21), (64, 90, 21),
        (64, 91, 21), (64, 90, 21), (64, 90, 40), (64, 90, 33), (64, 90, 40), (64, 90, 41),
    ])

    # stage 1 forced once and least margin 0.3 ns after 0.5 ns, stage 2 never
    # forced with 0.8 ns least, stage 3 missing once with 0.2 ns before 0.4 ns
    done_case("dones_mixed.dat", {
        1: [-0.5e-9, -0.3e-9, 0.05e-9],
        2: [-1.0e-9, -0.8e-9, -0.9e-9],
        3: [-0.2e-9, None, -0.4e-9],
    })

    # code 44 and code 20 centres, and 1.25 times full scale either way
    high, low, over = 0.15625, -0.14375, 0.5
    positive_first = [high] * 3 + [low] * 3 + [over] * 3 + [low] * 2 + [-over] * 3 + [high] * 5
    negative_first = [high] * 3 + [low] * 3 + [-over] * 3 + [high] * 2 + [over] * 3 + [low] * 5
    overrange_case("overrange_clean.dat", positive_first)
    # two folds in the first step, one in the second and a return one code high
    overrange_case("overrange_faults_positive_first.dat", positive_first, {6: 40, 7: 62, 11: 5, 14: 45})
    # the same counts with the negative step first and a return one code low
    overrange_case("overrange_faults_negative_first.dat", negative_first, {6: 23, 7: 1, 11: 50, 14: 19})
    # the return lands on mid-scale, which no conversion before the overdrive saw
    overrange_case("overrange_unknown_return.dat", [high] * 6 + [over] * 3 + [0.00625] * 5)

    (HERE / "empty.dat").write_text("")

    # supplies average 1 mW over whole clocks after 20 ns
    power_case("segment_power.dat")

    # residue signs + - + - + - + give code 42; the same signs reversed give 85
    search_log("search_42.log", [(63, 5.0), (31, -3.0), (47, 1.0), (39, -0.5), (43, 0.2), (41, -0.1), (42, 0.05)],
               "4.200000e+01")
    search_log("search_short.log", [(63, 5.0), (31, -3.0), (47, 1.0)], 32)
    search_log("search_wrong_code.log",
               [(63, 5.0), (31, -3.0), (47, 1.0), (39, -0.5), (43, 0.2), (41, -0.1), (42, 0.05)], 43)
    (HERE / "search_garbled.log").write_text(
        (HERE / "search_42.log").read_text().replace("residue_mv -1.000000e-01", "residue_mv nan?"))

    # residues 1.5, -2.5, 0.5 and 1.0 mV off, over D = -1, 0, 0 and +1
    known = [(-0.35, -1, 1.5), (-0.05, 0, -2.5), (0.05, 0, 0.5), (0.3, 1, 1.0)]
    residue_case("residue_known.dat", known)
    residue_case("residue_both_high.dat", known, both_high=True)
    residue_case("residue_no_done.dat", known, missing_done=True)
    residue_case("residue_done_swapped.dat", known, swapped_done=True)

    (HERE / "garbled.dat").write_text("time clk_pad dout5\n0 0 0\n1e-9 1.2 nan?\n")
    (HERE / "no_header.dat").write_text("0 0 0\n1e-9 1.2 0\n")
