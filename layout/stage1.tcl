# ------------------------------------------------------------------------------
# stage1.tcl   first MDAC stage drawn leaf by leaf
# ------------------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
file delete -force {*}[glob -nocomplain *.gds *.spice *.ext *.mag]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {def name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def child ll
    identify $name
    select clear
}

# One PCell of each size, so every unit of an array is the same cell
proc unit_cell {device args} {
    global unit_cells
    set key [list $device {*}$args]
    if {[dict exists $unit_cells $key]} {return [dict get $unit_cells $key]}
    # Magic takes a cell name with a dot for a shared library
    set host unit_[string map {. p} [join $key _]]
    magic::load $host
    box values 0 0 0 0
    magic::gencell sg13g2::$device unit {*}$args
    set def [instance list celldef unit]
    dict set unit_cells $key $def
    return $def
}
set unit_cells [dict create]

# Port labels of a cell, from the lower left of its bounding box
proc cell_labels {def names} {
    magic::load $def
    select top cell
    lassign [box values] left bottom right top
    set found [dict create]
    foreach name $names {
        findlabel $name
        lassign [box values] x y
        dict set found $name [list [expr {$x - $left}] [expr {$y - $bottom}]]
    }
    dict set found size [list [expr {$right - $left}] [expr {$top - $bottom}]]
    return $found
}

# Subcircuit of a leaf from the schematic netlist
proc read_leaf {cell} {
    global root
    set path [file join $root build netlist $cell.spice]
    if {![file readable $path]} {error "no netlist $path: run make netlist"}
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    set devices [dict create]
    set ports {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
            continue
        }
        if {![string match X* [lindex $words 0]]} continue
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets  [lrange $nets 0 end-1]
        dict set devices [string range [lindex $words 0] 1 end] \
            [dict create model $model nets $nets params $params]
    }
    if {$ports eq ""} {error "$path: no .subckt line"}
    return [dict create ports $ports devices $devices]
}

proc microns {value} {
    if {![regexp {^([0-9.eE+-]+)(u?)$} $value -> number unit]} {
        error "size $value is not in microns"
    }
    set scale [expr {$unit eq "u" ? 1e3 : 1e9}]
    return [expr {round($number * $scale) / 1000.0}]
}

# Rows are read from the top, one letter a unit
proc pattern_rows {pattern} {
    set rows {}
    foreach row $pattern {lappend rows [split $row ""]}
    return $rows
}

# Refuse a pattern whose nets do not share the array centre
proc check_centroid {rows letters} {
    set height [llength $rows]
    set width  [llength [lindex $rows 0]]
    foreach letter $letters {
        set count 0; set sum_x 0.0; set sum_y 0.0
        for {set row 0} {$row < $height} {incr row} {
            for {set column 0} {$column < $width} {incr column} {
                if {[lindex $rows $row $column] eq $letter} {
                    incr count
                    set sum_x [expr {$sum_x + $column}]
                    set sum_y [expr {$sum_y + $row}]
                }
            }
        }
        set centre_x [expr {($width - 1) / 2.0}]
        set centre_y [expr {($height - 1) / 2.0}]
        if {$count == 0 || abs($sum_x / $count - $centre_x) > 1e-9 \
                || abs($sum_y / $count - $centre_y) > 1e-9} {
            error "pattern: unit $letter is not centred on the array"
        }
    }
}

# ------------------------------------------------------------------------------
# cap_array1   Cs and Cf of both sides
# ------------------------------------------------------------------------------
# A = CSP, B = CFP, C = CSN, D = CFN, X = dummy. Top plates (VX) join along
# each row on TopMetal1, bottom plates drop to one Metal4 track a net in every
# column and meet on Metal3 buses below the array.

set cap_pattern {
    XXXXXX
    XABBAX
    XCDDCX
    XDCCDX
    XBAABX
    XXXXXX
}

set cap_bottom {A CSP  B CFP  C CSN  D CFN}
set cap_top    {A VXP  B VXP  C VXN  D VXN}
set cap_track  {A 1.00 B 2.40 C 3.75 D 5.15}

# The generator grows the MIM from its centre on the 5 nm grid, so the
# schematic's 4.945 um side is drawn 4.95 um and the plate 6.15 um.
set cap_plate  6.15
set cap_pitch  8.00
set track_wide 0.50
set bus_wide   0.60
set bus_pitch  1.20
set strip_low  1.575
set strip_high 4.575
set strap_wide 2.40

proc cap_array1 {} {
    global cap_pattern cap_bottom cap_top cap_track cap_plate cap_pitch
    global track_wide bus_wide bus_pitch strip_low strip_high strap_wide

    set rows [pattern_rows $cap_pattern]
    check_centroid $rows [dict keys $cap_bottom]
    set height [llength $rows]
    set width  [llength [lindex $rows 0]]

    # pattern against the schematic
    set leaf [read_leaf cap_array1]
    set sides {}
    foreach letter [dict keys $cap_bottom] {
        set nets [list [dict get $cap_top $letter] [dict get $cap_bottom $letter]]
        set listed 0
        dict for {name device} [dict get $leaf devices] {
            if {[dict get $device nets] eq $nets} {incr listed}
            lappend sides [dict get $device params w] [dict get $device params l]
        }
        set drawn [llength [lsearch -all -exact [concat {*}$rows] $letter]]
        if {$drawn != $listed} {error "pattern: $drawn units of $letter, schematic has $listed"}
    }
    if {[llength [lsort -unique $sides]] != 1} {error "cap_array1: units differ in size"}
    set side [microns [lindex $sides 0]]
    set unit [unit_cell cap_cmim w $side l $side]

    magic::load cap_array1
    box values 0 0 0 0

    # units
    for {set row 0} {$row < $height} {incr row} {
        for {set column 0} {$column < $width} {incr column} {
            set x [expr {$column * $cap_pitch}]
            set y [expr {($height - 1 - $row) * $cap_pitch}]
            set letter [lindex $rows $row $column]
            place $unit unit_${letter}_r${row}_c${column} $x $y
        }
    }

    # top plates of the active rows
    set right [expr {($width - 2) * $cap_pitch + $cap_plate - 0.8}]
    set top_rows {}
    for {set row 1} {$row < $height - 1} {incr row} {
        set y [expr {($height - 1 - $row) * $cap_pitch}]
        rect metal6 [expr {$cap_pitch + 0.8}] [expr {$y + $strip_low}] \
            $right [expr {$y + $strip_high}]
        dict lappend top_rows [dict get $cap_top [lindex $rows $row 1]] $y
    }

    # VX straps on TopMetal2
    set array_top [expr {($height - 1) * $cap_pitch + $cap_plate}]
    set strap_end [expr {$array_top + 4.0}]
    set strap_column [dict create VXP 2 VXN [expr {$width - 3}]]
    foreach net {VXP VXN} {
        set centre [expr {[dict get $strap_column $net] * $cap_pitch + $cap_plate / 2.0}]
        set left   [expr {$centre - $strap_wide / 2.0}]
        set right  [expr {$centre + $strap_wide / 2.0}]
        set low    [expr {[tcl::mathfunc::min {*}[dict get $top_rows $net]] + $strip_low}]
        rect metal7 $left $low $right $strap_end
        foreach y [dict get $top_rows $net] {
            set middle [expr {$y + ($strip_low + $strip_high) / 2.0}]
            rect via6 [expr {$centre - 0.95}] [expr {$middle - 0.95}] \
                [expr {$centre + 0.95}] [expr {$middle + 0.95}]
        }
        pin $net metal7 $left [expr {$strap_end - $strap_wide}] $right $strap_end
    }

    # bottom plate taps and tracks
    set letters [dict keys $cap_bottom]
    for {set column 1} {$column < $width - 1} {incr column} {
        set x [expr {$column * $cap_pitch}]
        for {set row 1} {$row < $height - 1} {incr row} {
            set y [expr {($height - 1 - $row) * $cap_pitch}]
            set letter [lindex $rows $row $column]
            set bus [lsearch $letters $letter]
            set track [expr {$x + [dict get $cap_track $letter]}]
            set bus_y [expr {-1.5 - $bus * $bus_pitch}]
            rect metal5 [expr {$track - 0.35}] [expr {$y - 1.05}] [expr {$track + 0.35}] [expr {$y + 0.3}]
            rect via4   [expr {$track - 0.30}] [expr {$y - 0.95}] [expr {$track + 0.30}] [expr {$y - 0.35}]
            rect metal4 [expr {$track - $track_wide / 2.0}] [expr {$bus_y - $bus_wide / 2.0}] \
                [expr {$track + $track_wide / 2.0}] [expr {$y - 0.35}]
            rect via3   [expr {$track - 0.25}] [expr {$bus_y - 0.25}] [expr {$track + 0.25}] [expr {$bus_y + 0.25}]
        }
    }

    # bottom plate buses
    set bus_right [expr {($width - 2) * $cap_pitch + [dict get $cap_track D] + 0.3}]
    foreach letter $letters {
        set bus [lsearch $letters $letter]
        set bus_y [expr {-1.5 - $bus * $bus_pitch}]
        set low  [expr {$bus_y - $bus_wide / 2.0}]
        set high [expr {$bus_y + $bus_wide / 2.0}]
        rect metal3 0 $low $bus_right $high
        pin [dict get $cap_bottom $letter] metal3 0 $low 1.0 $high
    }

    # dummy ring, every unit shorted to itself
    set last [expr {$width - 1}]
    foreach row [list 0 [expr {$height - 1}]] {
        set y [expr {($height - 1 - $row) * $cap_pitch}]
        rect metal6 0.8 [expr {$y + $strip_low}] [expr {$last * $cap_pitch + $cap_plate - 0.8}] \
            [expr {$y + $strip_high}]
        for {set column 0} {$column < $last} {incr column} {
            set gap [expr {$column * $cap_pitch + ($cap_plate + $cap_pitch) / 2.0}]
            set middle [expr {$y + ($strip_low + $strip_high) / 2.0}]
            rect metal5 [expr {$column * $cap_pitch + $cap_plate - 0.3}] [expr {$y + 1.5}] \
                [expr {($column + 1) * $cap_pitch + 0.3}] [expr {$y + 4.65}]
            rect via5 [expr {$gap - 0.31}] [expr {$middle - 0.31}] [expr {$gap + 0.31}] [expr {$middle + 0.31}]
        }
    }
    foreach column [list 0 $last] {
        set x [expr {$column * $cap_pitch}]
        rect metal6 [expr {$x + $strip_low}] 0.8 [expr {$x + $strip_high}] \
            [expr {($height - 1) * $cap_pitch + $cap_plate - 0.8}]
        for {set row 0} {$row < $height - 1} {incr row} {
            rect metal5 [expr {$x + 1.5}] [expr {$row * $cap_pitch + $cap_plate - 0.3}] \
                [expr {$x + 4.65}] [expr {($row + 1) * $cap_pitch + 0.3}]
        }
    }

    # one name for the ring, so the shorted units read as dummies
    box values 3.0um 3.0um 3.0um 3.0um
    label dummy c metal6
}

# ------------------------------------------------------------------------------
# Transistor rows and their routing channels
# ------------------------------------------------------------------------------
# Every device stands with its gate contact up. Gates rise on Metal2 to the
# gate channel above the rows, sources and drains drop on Metal2 to the
# diffusion channel below, and each net has one Metal3 track in each channel
# that it needs. A net in both channels is joined by a Metal4 riser at the
# right-hand end. A row sits on its own tap strip.

set device_pitch  1.60
set section_gap   3.00
set channel_wide  0.30
set channel_pitch 0.60

proc new_leaf {cell} {
    global leaf_cell stubs rows_top rows_right pinned
    set leaf_cell  $cell
    set stubs      {}
    set pinned     {}
    set rows_top   0.0
    set rows_right 0.0
    magic::load $cell
    box values 0 0 0 0
}

proc stub {channel net x y layer} {
    global stubs
    lappend stubs [list $channel $net $x $y $layer]
}

# A row of one device kind from column x, on a tap strip of its bulk net.
# Each finger of a device is placed as a device of its own, and LVS merges
# them back.
proc mos_row {leaf names x} {
    global leaf_cell device_pitch rows_top rows_right
    set devices [dict get $leaf devices]

    set placed {}
    set bulks {}
    foreach name $names {
        set device [dict get $devices $name]
        set params [dict get $device params]
        if {[dict get $params m] != 1} {error "$name: m other than 1"}
        set fingers [dict get $params ng]
        set width  [expr {[microns [dict get $params w]] / $fingers}]
        set length [microns [dict get $params l]]
        set model [dict get $device model]
        set options [list w $width l $length nf 1 topc 1 botc 0]
        # Under 0.58 um the generator's source and drain vias run up to the
        # gate via, so they are cut to half their length at the bottom.
        if {$width < 0.58} {lappend options viasrc -50 viadrn -50}
        set def [unit_cell $model {*}$options]
        set labels [cell_labels $def {D S G}]
        if {$fingers == 1} {
            lappend placed [list $name $name $def $labels]
        } else {
            for {set finger 1} {$finger <= $fingers} {incr finger} {
                lappend placed [list $name ${name}_$finger $def $labels]
            }
        }
        lappend bulks [lindex [dict get $device nets] 3]
    }
    if {[llength [lsort -unique $bulks]] != 1} {error "row $names: more than one bulk net"}
    set bulk [lindex $bulks 0]
    set pmos [string match *pmos [dict get $devices [lindex $names 0] model]]

    magic::load $leaf_cell
    set left $x
    set row_top 0.0
    set column [expr {$x + 0.6}]
    foreach entry $placed {
        lassign $entry name instance def labels
        lassign [dict get $devices $name nets] drain gate source
        place $def $instance $column 0
        foreach {terminal net channel} [list D $drain diffusion S $source diffusion G $gate gate] {
            lassign [dict get $labels $terminal] dx dy
            stub $channel $net [expr {$column + $dx}] $dy m2
        }
        lassign [dict get $labels size] cell_wide cell_high
        set row_top [expr {max($row_top, $cell_high)}]
        set column [expr {$column + max($device_pitch, $cell_wide + 0.4)}]
    }
    set right [expr {$column - $device_pitch + 1.6}]
    set rows_top [expr {max($rows_top, $row_top)}]

    # tap strip and rail
    if {$pmos} {
        rect nwell [expr {$left - 0.3}] -1.6 [expr {$right + 0.3}] $row_top
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $left -1.25 $right -0.55
    rect metal1 $left -1.1 $right -0.7
    rect $contact [expr {$left + 0.6}] -1.07 [expr {$right - 0.1}] -0.73
    rect via1 [expr {$left + 0.1}] -1.05 [expr {$left + 0.4}] -0.75
    stub diffusion $bulk [expr {$left + 0.25}] -0.9 m2

    set rows_right [expr {max($rows_right, $right)}]
    return $right
}

# Tracks, stubs and risers for every stub recorded since new_leaf
proc route_channels {ports} {
    global stubs rows_top rows_right channel_wide channel_pitch pinned
    set ports [lmap port $ports {if {$port in $pinned} continue; set port}]
    set half [expr {$channel_wide / 2.0}]

    # one track a net in each channel, in order of first use
    set tracks [dict create gate {} diffusion {}]
    set reach  [dict create]
    foreach entry $stubs {
        lassign $entry channel net x
        if {[lsearch [dict get $tracks $channel] $net] < 0} {dict lappend tracks $channel $net}
        set key [list $channel $net]
        if {![dict exists $reach $key] || [dict get $reach $key] < $x} {dict set reach $key $x}
    }
    foreach port $ports {
        if {$port ni [dict get $tracks gate] && $port ni [dict get $tracks diffusion]} {
            dict lappend tracks diffusion $port
            dict set reach [list diffusion $port] 1.0
        }
    }
    set level [dict create]
    set index 0
    foreach net [dict get $tracks diffusion] {
        dict set level diffusion $net [expr {-2.2 - $index * $channel_pitch}]
        incr index
    }
    set index 0
    foreach net [dict get $tracks gate] {
        dict set level gate $net [expr {$rows_top + 1.0 + $index * $channel_pitch}]
        incr index
    }

    # stubs
    foreach entry $stubs {
        lassign $entry channel net x y layer
        set track [dict get $level $channel $net]
        if {$layer eq "m2"} {
            rect metal2 [expr {$x - 0.1}] [expr {min($y, $track - $half)}] \
                [expr {$x + 0.1}] [expr {max($y, $track + $half)}]
            rect via2 [expr {$x - 0.1}] [expr {$track - $half}] [expr {$x + 0.1}] [expr {$track + $half}]
        } else {
            rect metal4 [expr {$x - $half}] [expr {$track - $half}] [expr {$x + $half}] $y
            rect via3 [expr {$x - $half}] [expr {$track - $half}] [expr {$x + $half}] [expr {$track + $half}]
        }
    }

    # risers for nets in both channels
    set riser [expr {$rows_right + 1.0}]
    foreach net [dict get $tracks diffusion] {
        if {$net ni [dict get $tracks gate]} continue
        set low  [dict get $level diffusion $net]
        set high [dict get $level gate $net]
        rect metal4 [expr {$riser - $half}] [expr {$low - $half}] [expr {$riser + $half}] [expr {$high + $half}]
        foreach y [list $low $high] {
            rect via3 [expr {$riser - $half}] [expr {$y - $half}] [expr {$riser + $half}] [expr {$y + $half}]
        }
        dict set reach [list diffusion $net] $riser
        dict set reach [list gate $net] $riser
        set riser [expr {$riser + 0.8}]
    }

    # tracks and port labels
    dict for {channel nets} $tracks {
        foreach net $nets {
            set y [dict get $level $channel $net]
            set end [expr {[dict get $reach [list $channel $net]] + 0.25}]
            rect metal3 0 [expr {$y - $half}] $end [expr {$y + $half}]
            if {$net in $ports} {
                pin $net metal3 0 [expr {$y - $half}] 0.6 [expr {$y + $half}]
                set ports [lsearch -all -inline -not -exact $ports $net]
            }
        }
    }
}

# A row of MIM capacitors centred on y. The caps of one top net are joined
# by a TopMetal1 strip, which is a pin where the net is a port and otherwise
# drops through a Metal5 island to the gate channel.
proc cap_row {leaf groups x y} {
    global leaf_cell pinned
    set devices [dict get $leaf devices]
    set ports [dict get $leaf ports]
    set column $x
    foreach {top names} $groups {
        set group_left $column
        foreach name $names {
            set device [dict get $devices $name]
            lassign [dict get $device nets] plus minus
            if {$plus ne $top} {error "$name: top plate on $plus, not $top"}
            set side [microns [dict get $device params w]]
            # The generator holds its Vmim area 0.2 um inside the MIM and
            # refuses sides under 2 um, which leaves no cut below 1.54 um, so
            # the limits are lowered to the kit's MIM.a and the area widened.
            set def [unit_cell cap_cmim w $side l [microns [dict get $device params l]] \
                wmin 1.14 lmin 1.14 cap_surround 0]
            magic::load $leaf_cell
            set plate [expr {$side + 1.2}]
            set bottom [expr {$y - $plate / 2.0}]
            place $def $name $column $bottom
            set centre [expr {$column + $plate / 2.0}]
            rect metal5 [expr {$centre - 0.35}] [expr {$bottom - 1.05}] [expr {$centre + 0.35}] [expr {$bottom + 0.3}]
            rect via4   [expr {$centre - 0.30}] [expr {$bottom - 0.95}] [expr {$centre + 0.30}] [expr {$bottom - 0.35}]
            stub gate $minus $centre [expr {$bottom - 0.35}] m4
            set mim_right [expr {$column + 0.6 + $side}]
            set column [expr {$column + $plate + 1.0}]
        }
        set strip_left  [expr {$group_left + 0.6}]
        set strip_right [expr {$column - 1.6}]
        rect metal6 $strip_left [expr {$y - 0.82}] $strip_right [expr {$y + 0.82}]
        if {$top in $ports} {
            pin $top metal6 $strip_left [expr {$y - 0.82}] [expr {$strip_left + 1.64}] [expr {$y + 0.82}]
            lappend pinned $top
        } else {
            set tap [expr {$mim_right + 2.15}]
            rect metal6 [expr {$mim_right - 0.5}] [expr {$y - 0.82}] [expr {$mim_right + 3.0}] [expr {$y + 0.82}]
            rect metal5 [expr {$mim_right + 1.3}] [expr {$y - 2.2}] [expr {$mim_right + 3.0}] [expr {$y + 0.82}]
            rect via5 [expr {$tap - 0.31}] [expr {$y - 0.31}] [expr {$tap + 0.31}] [expr {$y + 0.31}]
            rect via4 [expr {$tap - 0.30}] [expr {$y - 2.0}] [expr {$tap + 0.30}] [expr {$y - 1.4}]
            stub gate $top $tap [expr {$y - 1.4}] m4
            set column [expr {$column + 3.0}]
        }
        set column [expr {$column + 2.5}]
    }
}

# Centre line of a cap row clear of the gate channel below it
proc cap_level {leaf caps} {
    global stubs rows_top channel_pitch
    set nets {}
    foreach entry $stubs {
        if {[lindex $entry 0] eq "gate"} {lappend nets [lindex $entry 1]}
    }
    set side 0.0
    foreach name $caps {
        set device [dict get $leaf devices $name]
        lappend nets {*}[dict get $device nets]
        set side [expr {max($side, [microns [dict get $device params w]])}]
    }
    set count [llength [lsort -unique $nets]]
    return [expr {$rows_top + 1.0 + $count * $channel_pitch + 3.0 + ($side + 1.2) / 2.0}]
}

proc check_placed {leaf names} {
    foreach {name device} [dict get $leaf devices] {
        if {[dict get $device model] eq "cparasitic"} continue
        set count [llength [lsearch -all -exact $names $name]]
        if {$count != 1} {error "device $name placed $count times"}
    }
}

# ------------------------------------------------------------------------------
# trim_dac1   capacitive trim DAC of stage 1
# ------------------------------------------------------------------------------
# Inverters and the AMPLIFY buffer sit in the VDDD well, every plate switch
# PMOS in the TAP31 well, and the caps above the gate channel, grouped by VX.

set trim_nmos {
    M2 M4 M16 M26 M36 M42
    M6 M7 M9 M10 M11 M12 M13 M14
    M17 M19 M21 M23 M27 M29 M31 M33 M37 M39 M43 M45 M47 M49 M51 M53
}
set trim_pmos_vddd  {M1 M3 M15 M25 M35 M41}
set trim_pmos_tap31 {
    M5 M8 M18 M20 M22 M24 M28 M30 M32 M34 M38 M40 M44 M46 M48 M50 M52 M54
}
set trim_caps {
    VXP {C3 C5 C9 C10 C13}
    VXN {C4 C6 C7 C8 C11 C12 C14}
}

proc trim_dac1 {} {
    global trim_nmos trim_pmos_vddd trim_pmos_tap31 trim_caps section_gap
    set leaf [read_leaf trim_dac1]
    set caps [concat {*}[dict values $trim_caps]]
    check_placed $leaf [concat $trim_nmos $trim_pmos_vddd $trim_pmos_tap31 $caps]

    new_leaf trim_dac1
    set x 1.5
    foreach row [list $trim_nmos $trim_pmos_vddd $trim_pmos_tap31] {
        set x [expr {[mos_row $leaf $row $x] + $section_gap}]
    }
    cap_row $leaf $trim_caps 2.0 [cap_level $leaf $caps]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# mdac_switches1   reference, top plate and bootstrapped switches
# ------------------------------------------------------------------------------
# Each bootstrap PMOS pair has a well of its own on its boosted node, and each
# boost cap sits above the gate channel with its top plate dropped beside it.

set switch_nmos {
    M2 M4 M6 M8 M10 M12 M15 M16 M18 M21 M22 M24 M27 M28 M30
    M53 M54 M55 M58 M59 M61 M62
    M63 M64 M65 M68 M69 M71 M72
    M73 M74 M75 M78 M79 M81 M82
    M31 M33 M35 M37 M39 M41 M43 M45 M47 M49 M51
}
set switch_pmos_vddd {
    M1 M3 M5 M7 M9 M11 M13 M14 M17 M19 M20 M23 M25 M26 M29
    M60 M70 M80
    M32 M34 M40 M42 M46 M48 M52
}
set switch_pmos_boost {
    {M56 M57}
    {M66 M67}
    {M76 M77}
}
set switch_caps {
    top_fp  {C9}
    top_fn  {C11}
    top_vcm {C13}
}

proc mdac_switches1 {} {
    global switch_nmos switch_pmos_vddd switch_pmos_boost switch_caps section_gap
    set leaf [read_leaf mdac_switches1]
    set caps [concat {*}[dict values $switch_caps]]
    check_placed $leaf [concat $switch_nmos $switch_pmos_vddd {*}$switch_pmos_boost $caps]

    new_leaf mdac_switches1
    set x 1.5
    foreach row [list $switch_nmos $switch_pmos_vddd {*}$switch_pmos_boost] {
        set x [expr {[mos_row $leaf $row $x] + $section_gap}]
    }
    cap_row $leaf $switch_caps 2.0 [cap_level $leaf $caps]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc write_leaf {cell} {
    magic::load $cell
    select top cell
    gds write $cell.gds
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
}

# Leaves side by side, not yet wired to each other
proc stage1 {} {
    magic::load stage1
    box values 0 0 0 0
    set x 0.0
    foreach {cell name} {cap_array1 xcaps trim_dac1 xtrim mdac_switches1 xswitch} {
        place $cell $name $x 0
        select cell $name
        set x [expr {[lindex [box values] 2] + 10.0}]
        select clear
    }
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# Magic goes on after a failed command, so any error ends the run with a
# non-zero status before a partial GDS can stand as the result.

if {[catch {
    cap_array1
    write_leaf cap_array1
    trim_dac1
    write_leaf trim_dac1
    mdac_switches1
    write_leaf mdac_switches1
    stage1
    write_leaf stage1
} message]} {
    puts stderr "stage1.tcl: $message"
    exit 1
}
quit -noprompt
