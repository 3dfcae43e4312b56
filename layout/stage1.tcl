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
    global leaf_cell leaf_pins
    dict set leaf_pins $leaf_cell $name [list $layer $x1 $y1 $x2 $y2]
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
set leaf_pins  [dict create]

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

    new_leaf cap_array1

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

    # VX straps on TopMetal2, each dropped to a Metal3 pin above the array
    set array_top [expr {($height - 1) * $cap_pitch + $cap_plate}]
    set strap_column [dict create VXP 2 VXN [expr {$width - 3}]]
    set drop_level   [dict create VXP 3.0 VXN 7.0]
    foreach net {VXP VXN} {
        set centre [expr {[dict get $strap_column $net] * $cap_pitch + $cap_plate / 2.0}]
        set left   [expr {$centre - $strap_wide / 2.0}]
        set right  [expr {$centre + $strap_wide / 2.0}]
        set low    [expr {[tcl::mathfunc::min {*}[dict get $top_rows $net]] + $strip_low}]
        set drop   [expr {$array_top + [dict get $drop_level $net]}]
        rect metal7 $left $low $right [expr {$drop + 1.2}]
        foreach y [dict get $top_rows $net] {
            set middle [expr {$y + ($strip_low + $strip_high) / 2.0}]
            rect via6 [expr {$centre - 0.95}] [expr {$middle - 0.95}] \
                [expr {$centre + 0.95}] [expr {$middle + 0.95}]
        }
        foreach {layer half} {via6 0.95 metal6 1.5 via5 0.31 metal5 0.6 via4 0.3 metal4 0.5 via3 0.25 metal3 0.4} {
            rect $layer [expr {$centre - $half}] [expr {$drop - $half}] [expr {$centre + $half}] [expr {$drop + $half}]
        }
        rect metal3 0 [expr {$drop - $bus_wide / 2.0}] $centre [expr {$drop + $bus_wide / 2.0}]
        pin $net metal3 0 [expr {$drop - $bus_wide / 2.0}] 1.0 [expr {$drop + $bus_wide / 2.0}]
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
# gate channel above their tier, sources and drains drop on Metal2 to the
# diffusion channel below it, and each net has one Metal3 track in each
# channel that it needs. A net in more than one channel is joined by a Metal4
# riser between the pins and the rows. A row sits on its own tap strip, and
# a leaf folds its rows into tiers stacked one above the other.

set device_pitch  1.60
set section_gap   3.00
set channel_wide  0.30
set channel_pitch 0.60
set tier_gap      1.20
set finger_limit  8.00

proc new_leaf {cell} {
    global leaf_cell stubs tier tier_base tier_top
    set leaf_cell  $cell
    set stubs      {}
    set tier       0
    set tier_base  [dict create 0 0.0]
    set tier_top   [dict create 0 0.0]
    magic::load $cell
    box values 0 0 0 0
}

proc stub {channel net x y layer} {
    global stubs tier
    lappend stubs [list $channel:$tier $net $x $y $layer]
}

# Nets of one channel kind among the stubs of a tier
proc channel_nets {kind level} {
    global stubs
    set nets {}
    foreach entry $stubs {
        if {[lindex $entry 0] eq "$kind:$level" && [lindex $entry 1] ni $nets} {
            lappend nets [lindex $entry 1]
        }
    }
    return $nets
}

# Device named by a row entry such as M1, D:M1 or MT/9
proc entry_device {entry} {
    return [lindex [split [lindex [split $entry /] 0] :] end]
}

# Start a tier above the gate channel of the last one, leaving room for the
# diffusion channel that the rows of the new tier will need.
proc new_tier {leaf rows} {
    global tier tier_base tier_top channel_pitch tier_gap
    set devices [dict get $leaf devices]
    set nets {}
    foreach row $rows {
        foreach entry $row {
            set device [dict get $devices [entry_device $entry]]
            if {[dict get $device model] eq "rppd"} {
                lassign [dict get $device nets] source gate bulk
                set drain $bulk
            } else {
                lassign [dict get $device nets] drain gate source bulk
            }
            foreach net [list $drain $source $bulk] {
                if {$net ni $nets} {lappend nets $net}
            }
        }
    }
    set gates [llength [channel_nets gate $tier]]
    set gate_top [expr {[dict get $tier_base $tier] + [dict get $tier_top $tier] + 1.0 \
        + max($gates - 1, 0) * $channel_pitch}]
    incr tier
    dict set tier_base $tier [expr {$gate_top + $tier_gap + 2.2 + ([llength $nets] - 1) * $channel_pitch}]
    dict set tier_top $tier 0.0
}

# Fingers of a row in the order drawn. A device named once is drawn finger
# after finger; one named several times is drawn as that many equal fingers,
# one at each mention, for interdigitated and common-centroid rows. NAME/K
# draws NAME as K equal fingers in a run, and D:NAME is a dummy of NAME's
# finger with every terminal on the bulk. The fingers drawn must be a
# multiple or a divisor of the device's ng, and LVS merges them back.
proc row_fingers {leaf names} {
    set devices [dict get $leaf devices]
    set bare [lmap entry $names {lindex [split $entry /] 0}]

    # equal fingers drawn for each device
    set pieces [dict create]
    foreach entry $names base $bare {
        if {[string match D:* $base]} continue
        set count [dict get $devices $base params ng]
        set mentions [llength [lsearch -all -exact $bare $base]]
        set split [lindex [split $entry /] 1]
        if {$split ne ""} {
            if {$mentions != 1} {error "$base: split and named $mentions times"}
            set drawn $split
        } elseif {$mentions == 1} {
            set drawn $count
        } else {
            set drawn $mentions
        }
        if {$drawn % $count != 0 && $count % $drawn != 0} {
            error "$base: $drawn fingers drawn for ng=$count"
        }
        dict set pieces $base $drawn
    }

    set fingers {}
    set drawn [dict create]
    set dummies 0
    foreach base $bare {
        set name [lindex [split $base :] end]
        if {[dict exists $pieces $name]} {
            set count [dict get $pieces $name]
        } else {
            set count [dict get $devices $name params ng]
        }
        if {[string match D:* $base]} {
            incr dummies
            lappend fingers [list $name dummy_$dummies 1 $count]
        } elseif {[llength [lsearch -all -exact $bare $name]] == 1} {
            if {$count == 1} {
                lappend fingers [list $name $name 0 1]
            } else {
                for {set finger 1} {$finger <= $count} {incr finger} {
                    lappend fingers [list $name ${name}_$finger 0 $count]
                }
            }
        } else {
            dict incr drawn $name
            lappend fingers [list $name ${name}_[dict get $drawn $name] 0 $count]
        }
    }
    return $fingers
}

# Refuse a row whose listed devices do not share its centre
proc check_interleave {leaf names matched} {
    set fingers [row_fingers $leaf $names]
    set centre [expr {([llength $fingers] - 1) / 2.0}]
    foreach name $matched {
        set sum 0.0
        set count 0
        for {set index 0} {$index < [llength $fingers]} {incr index} {
            lassign [lindex $fingers $index] device instance dummy
            if {$device eq $name && !$dummy} {
                set sum [expr {$sum + $index}]
                incr count
            }
        }
        if {$count == 0 || abs($sum / $count - $centre) > 1e-9} {
            error "row: $name is not centred on the row"
        }
    }
}

# A row of one device kind from column x, on a tap strip of its bulk net.
# Each finger of a device is placed as a device of its own, and LVS merges
# them back.
proc mos_row {leaf names x} {
    global leaf_cell device_pitch tier tier_base tier_top finger_limit
    set devices [dict get $leaf devices]
    set base [dict get $tier_base $tier]

    set placed {}
    set bulks {}
    foreach finger [row_fingers $leaf $names] {
        lassign $finger name instance dummy pieces
        set device [dict get $devices $name]
        set params [dict get $device params]
        if {[dict get $params m] != 1} {error "$name: m other than 1"}
        set width  [expr {[microns [dict get $params w]] / $pieces}]
        set length [microns [dict get $params l]]
        set model [dict get $device model]

        # A finger taller than the latch-up reach of its tap strip is drawn
        # as parts in parallel, which LVS merges.
        set parts [expr {int(ceil($width / $finger_limit - 1e-9))}]
        set width [expr {round($width / $parts * 100) / 100.0}]
        set options [list w $width l $length nf 1 topc 1 botc 0]
        # Under 0.58 um the generator's source and drain vias run up to the
        # gate via, so they are cut to half their length at the bottom.
        if {$width < 0.58} {lappend options viasrc -50 viadrn -50}
        set def [unit_cell $model {*}$options]
        set labels [cell_labels $def {D S G}]
        set nets [lrange [dict get $device nets] 0 3]
        if {$dummy} {set nets [lrepeat 4 [lindex $nets 3]]}
        for {set part 1} {$part <= $parts} {incr part} {
            set part_name [expr {$parts == 1 ? $instance : "${instance}_$part"}]
            lappend placed [list $part_name $def $labels $nets [expr {$width < 0.4}]]
        }
        lappend bulks [lindex $nets 3]
    }
    if {[llength [lsort -unique $bulks]] != 1} {error "row $names: more than one bulk net"}
    set bulk [lindex $bulks 0]
    set pmos [string match *pmos [dict get $devices [entry_device [lindex $names 0]] model]]

    magic::load $leaf_cell
    set left $x
    set row_top 0.0
    set column [expr {$x + 0.6}]
    foreach entry $placed {
        lassign $entry instance def labels nets narrow
        lassign $nets drain gate source
        place $def $instance $column $base
        foreach {terminal net channel} [list D $drain diffusion S $source diffusion G $gate gate] {
            lassign [dict get $labels $terminal] dx dy
            stub $channel $net [expr {$column + $dx}] [expr {$base + $dy}] m2
            # Below 0.4 um the generator leaves the contact's Metal1 under
            # the M1.d area, and at 0.15 um a 15 nm gap to its via, so a
            # strip joins the two down to the cell's foot.
            if {$narrow && $terminal ne "G"} {
                rect metal1 [expr {$column + $dx - 0.15}] $base [expr {$column + $dx + 0.15}] [expr {$base + $dy}]
            }
        }
        lassign [dict get $labels size] cell_wide cell_high
        set row_top [expr {max($row_top, $cell_high)}]
        set column [expr {$column + max($device_pitch, $cell_wide + 0.4)}]
    }
    set right [expr {$column - $device_pitch + 1.6}]
    dict set tier_top $tier [expr {max([dict get $tier_top $tier], $row_top)}]

    # tap strip and rail
    if {$pmos} {
        rect nwell [expr {$left - 0.3}] [expr {$base - 1.6}] [expr {$right + 0.3}] [expr {$base + $row_top}]
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $left [expr {$base - 1.25}] $right [expr {$base - 0.55}]
    rect metal1 $left [expr {$base - 1.1}] $right [expr {$base - 0.7}]
    rect $contact [expr {$left + 0.6}] [expr {$base - 1.07}] [expr {$right - 0.1}] [expr {$base - 0.73}]
    rect via1 [expr {$left + 0.1}] [expr {$base - 1.05}] [expr {$left + 0.4}] [expr {$base - 0.75}]
    stub diffusion $bulk [expr {$left + 0.25}] [expr {$base - 0.9}] m2

    return $right
}

# Rows of a leaf, tier by tier, each tier's rows from the left edge
proc draw_tiers {leaf tiers} {
    global section_gap
    set first 1
    foreach rows $tiers {
        if {!$first} {new_tier $leaf $rows}
        set first 0
        set x 1.5
        foreach row $rows {
            if {[dict get $leaf devices [entry_device [lindex $row 0]] model] eq "rppd"} {
                set x [expr {[rppd_row $leaf $row $x] + $section_gap}]
            } else {
                set x [expr {[mos_row $leaf $row $x] + $section_gap}]
            }
        }
    }
}

# Tracks, stubs and risers for every stub recorded since new_leaf
proc route_channels {ports} {
    global stubs channel_wide channel_pitch tier_base tier_top
    set half [expr {$channel_wide / 2.0}]

    # one track a net in each channel, in order of first use
    set tracks [dict create]
    set reach  [dict create]
    foreach entry $stubs {
        lassign $entry channel net x
        if {![dict exists $tracks $channel] || $net ni [dict get $tracks $channel]} {
            dict lappend tracks $channel $net
        }
        set key [list $channel $net]
        if {![dict exists $reach $key] || [dict get $reach $key] < $x} {dict set reach $key $x}
    }
    set used [concat {*}[dict values $tracks]]
    foreach port $ports {
        if {$port ni $used} {
            dict lappend tracks diffusion:0 $port
            dict set reach [list diffusion:0 $port] 1.0
        }
    }
    set level [dict create]
    dict for {channel nets} $tracks {
        lassign [split $channel :] kind index
        set base [dict get $tier_base $index]
        set order 0
        foreach net $nets {
            if {$kind eq "diffusion"} {
                set y [expr {$base - 2.2 - $order * $channel_pitch}]
            } else {
                set y [expr {$base + [dict get $tier_top $index] + 1.0 + $order * $channel_pitch}]
            }
            dict set level $channel $net $y
            incr order
        }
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

    # risers for nets in more than one channel, left of the rows so that
    # no track runs past its last stub
    set levels [dict create]
    dict for {channel nets} $level {
        dict for {net y} $nets {dict lappend levels $net [list $channel $y]}
    }
    set riser -0.6
    set track_left 0.0
    dict for {net places} $levels {
        if {[llength $places] < 2} continue
        set heights [lmap place $places {lindex $place 1}]
        set low  [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        rect metal4 [expr {$riser - $half}] [expr {$low - $half}] [expr {$riser + $half}] [expr {$high + $half}]
        foreach place $places {
            set y [lindex $place 1]
            rect via3 [expr {$riser - $half}] [expr {$y - $half}] [expr {$riser + $half}] [expr {$y + $half}]
        }
        set track_left [expr {$riser - 0.6}]
        set riser [expr {$riser - 0.8}]
    }

    # tracks and port labels
    dict for {channel nets} $tracks {
        foreach net $nets {
            set y [dict get $level $channel $net]
            set end [expr {[dict get $reach [list $channel $net]] + 0.25}]
            rect metal3 $track_left [expr {$y - $half}] $end [expr {$y + $half}]
            if {$net in $ports} {
                pin $net metal3 $track_left [expr {$y - $half}] [expr {$track_left + 0.6}] [expr {$y + $half}]
                set ports [lsearch -all -inline -not -exact $ports $net]
            }
        }
    }
}

# A row of MIM capacitors centred on y. The caps of one top net are joined
# by a TopMetal1 strip, which drops through a Metal5 island beside the group
# to the gate channel, so that every port of a leaf is on Metal3.
proc cap_row {leaf groups x y} {
    global leaf_cell
    set devices [dict get $leaf devices]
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

        set tap [expr {$mim_right + 2.15}]
        rect metal6 [expr {$mim_right - 0.5}] [expr {$y - 0.82}] [expr {$mim_right + 3.0}] [expr {$y + 0.82}]
        rect metal5 [expr {$mim_right + 1.3}] [expr {$y - 2.2}] [expr {$mim_right + 3.0}] [expr {$y + 0.82}]
        rect via5 [expr {$tap - 0.31}] [expr {$y - 0.31}] [expr {$tap + 0.31}] [expr {$y + 0.31}]
        rect via4 [expr {$tap - 0.30}] [expr {$y - 2.0}] [expr {$tap + 0.30}] [expr {$y - 1.4}]
        stub gate $top $tap [expr {$y - 1.4}] m4
        set column [expr {$column + 5.5}]
    }
}

# Centre line of a cap row clear of the gate channel below it
proc cap_level {leaf caps} {
    global tier tier_base tier_top channel_pitch
    set nets [channel_nets gate $tier]
    set side 0.0
    foreach name $caps {
        set device [dict get $leaf devices $name]
        lappend nets {*}[dict get $device nets]
        set side [expr {max($side, [microns [dict get $device params w]])}]
    }
    set count [llength [lsort -unique $nets]]
    return [expr {[dict get $tier_base $tier] + [dict get $tier_top $tier] + 1.0 \
        + $count * $channel_pitch + 3.0 + ($side + 1.2) / 2.0}]
}

proc check_placed {leaf names} {
    set bare [lmap entry $names {lindex [split $entry /] 0}]
    foreach {name device} [dict get $leaf devices] {
        if {[dict get $device model] eq "cparasitic"} continue
        set count [llength [lsearch -all -exact $bare $name]]
        if {$count == 0 || ($count != 1 && $count % [dict get $device params ng] != 0)} {
            error "device $name placed $count times"
        }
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
    global trim_nmos trim_pmos_vddd trim_pmos_tap31 trim_caps
    set leaf [read_leaf trim_dac1]
    set caps [concat {*}[dict values $trim_caps]]
    check_placed $leaf [concat $trim_nmos $trim_pmos_vddd $trim_pmos_tap31 $caps]

    new_leaf trim_dac1
    draw_tiers $leaf [list [list $trim_nmos $trim_pmos_vddd $trim_pmos_tap31]]
    cap_row $leaf $trim_caps 2.0 [cap_level $leaf $caps]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# mdac_switches1   reference, top plate and bootstrapped switches
# ------------------------------------------------------------------------------
# Three tiers: the small reference and logic NMOS, the wide plate switches,
# then the PMOS with each bootstrap pair in a well of its own on its boosted
# node. Each boost cap sits above the top gate channel with its top plate
# dropped beside it. The PMOS on VX, CS and OUT lead their row, next to the
# pins, to keep those tracks short.

set switch_nmos_logic {
    M2 M4 M6 M8 M10 M12 M15 M16 M18 M21 M22 M24 M27 M28 M30
    M53 M54 M55 M58 M59 M61 M62
    M63 M64 M65 M68 M69 M71 M72
    M73 M74 M75 M78 M79 M81 M82
    MQA2 MQA4 MQA7 MQA8 MQA10 MQM2 MQM4 MQM7 MQM8 MQM10
}
set switch_nmos_plate {M31 M33 M35 M37 M39 M41 M43 M45 M47 M49 M51}
set switch_pmos_vddd {
    M32 M34 M40 M42 M46 M48 M52
    M1 M3 M5 M7 M9 M11 M13 M14 M17 M19 M20 M23 M25 M26 M29
    M60 M70 M80
    MQA1 MQA3 MQA5 MQA6 MQA9 MQM1 MQM3 MQM5 MQM6 MQM9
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
    global switch_nmos_logic switch_nmos_plate switch_pmos_vddd switch_pmos_boost switch_caps
    set leaf [read_leaf mdac_switches1]
    set caps [concat {*}[dict values $switch_caps]]
    check_placed $leaf [concat $switch_nmos_logic $switch_nmos_plate $switch_pmos_vddd \
        {*}$switch_pmos_boost $caps]

    new_leaf mdac_switches1
    draw_tiers $leaf [list [list $switch_nmos_logic] [list $switch_nmos_plate] \
        [list $switch_pmos_vddd {*}$switch_pmos_boost]]
    cap_row $leaf $switch_caps 2.0 [cap_level $leaf $caps]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# input_switch   CMOS sampling gates of stage 1
# ------------------------------------------------------------------------------
# The four NMOS sampling switches share the lower tier with the PHI_B driver,
# and the PMOS halves sit above with both gate drivers.

set input_nmos {M2 M4 M5 M7 M9 M11}
set input_pmos {M1 M3 M6 M8 M10 M12}

proc input_switch {} {
    global input_nmos input_pmos
    set leaf [read_leaf input_switch]
    check_placed $leaf [concat $input_nmos $input_pmos]

    new_leaf input_switch
    draw_tiers $leaf [list [list $input_nmos] [list $input_pmos]]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# ramp_source   coarse and fine ramp current sources
# ------------------------------------------------------------------------------
# The coarse and fine sources of each polarity share one row, the coarse
# fingers set symmetrically among the fine ones so that both have the row's
# centre, with a dummy finger at each end. Cascodes, switches and the control
# inverters follow in rows of their own.

set ramp_nmos_sources {
    D:MNF MNF MNF MNF MNF MNF MNC MNF MNF MNF MNF MNF D:MNF
}
set ramp_nmos_other {MNFS MNFC MNCS MI1N MI2N MI3N MI4N}
set ramp_pmos_sources {
    D:MPF MPF MPF MPF MPF MPC MPF MPF MPC MPF MPF MPF MPF D:MPF
}
set ramp_pmos_other {MPFS MPFC MPCS MI1P MI2P MI3P MI4P}

proc ramp_source {} {
    global ramp_nmos_sources ramp_nmos_other ramp_pmos_sources ramp_pmos_other
    set leaf [read_leaf ramp_source]
    check_placed $leaf [concat $ramp_nmos_sources $ramp_nmos_other $ramp_pmos_sources $ramp_pmos_other]
    check_interleave $leaf $ramp_nmos_sources {MNF MNC}
    check_interleave $leaf $ramp_pmos_sources {MPF MPC}

    new_leaf ramp_source
    draw_tiers $leaf [list [list $ramp_nmos_sources $ramp_nmos_other] \
        [list $ramp_pmos_sources $ramp_pmos_other]]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# ramp_control   preset, coarse, fine and DONE logic
# ------------------------------------------------------------------------------

set control_nmos {
    MC1N MC2N MC3N MC4N MC5N MPBN0 MPBN1 MPRN MTBN MFN0 MFN1 MFBN0 MFBN1
    MDN0 MDN1 MDN2 MDN3 MDN4 MDN5 MDLN MDON0 MDON1 MDON2 MYN0 MYN1
    MCN0 MCN1 MCN2 MCN3 MFIN0 MFIN1 MHSN MHRN MHON
}
set control_pmos {
    MC1P MC2P MC3P MC4P MC5P MPBP0 MPBP1 MPRP MTBP MFP0 MFP1 MFBP0 MFBP1
    MDP0 MDP1 MDP2 MDP3 MDP4 MDP5 MDLP MDOP0 MDOP1 MDOP2 MYP0 MYP1
    MCP0 MCP1 MCP2 MCP3 MFIP0 MFIP1 MHSP MHRP MHOP
}

proc ramp_control {} {
    global control_nmos control_pmos
    set leaf [read_leaf ramp_control]
    check_placed $leaf [concat $control_nmos $control_pmos]

    new_leaf ramp_control
    draw_tiers $leaf [list [list $control_nmos] [list $control_pmos]]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# strongarm_p   PMOS-input sub-ADC comparator
# ------------------------------------------------------------------------------
# The four input devices are split finger by finger in common centroid
# (ABBA for each pair on DA against DB), between dummy fingers, in a row of
# their own. The cross-coupled pairs stand side by side.

set arm_pair {D:M1A M1A M2A M2B M1B M1B M2B M2A M1A D:M1A}
set arm_pmos {MT M3 M4 MC1P M11 M13 M15 M17}
set arm_nmos {M5 M6 M7 M8 M9 M10 MC1N M12 M14 M16 M18}

proc strongarm_p {} {
    global arm_pair arm_pmos arm_nmos
    set leaf [read_leaf strongarm_p]
    check_placed $leaf [concat $arm_pair $arm_pmos $arm_nmos]
    check_interleave $leaf $arm_pair {M1A M1B M2A M2B}

    new_leaf strongarm_p
    draw_tiers $leaf [list [list $arm_nmos] [list $arm_pmos] [list $arm_pair]]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# decision   UP, MID, DOWN and VALID from the two comparators
# ------------------------------------------------------------------------------

set decision_nmos {
    MZN MU1N MU2N MUON MD1N MD2N MDON MM1N MM2N MM3N MMON
    MV1N MV2N MV3N MV4N MV5N MVON
}
set decision_pmos {
    MZP MU1P MU2P MUOP MD1P MD2P MDOP MM1P MM2P MM3P MMOP
    MV1P MV2P MV3P MV4P MV5P MVOP
}

proc decision {} {
    global decision_nmos decision_pmos
    set leaf [read_leaf decision]
    check_placed $leaf [concat $decision_nmos $decision_pmos]

    new_leaf decision
    draw_tiers $leaf [list [list $decision_nmos] [list $decision_pmos]]
    route_channels [dict get $leaf ports]
}

# ------------------------------------------------------------------------------
# zcd   zero-crossing detector
# ------------------------------------------------------------------------------
# Each input device is split into ten 2 um fingers, interdigitated ABBA BAAB
# between dummy fingers, in a tier of its own so that only VSSA, VXP and VXN
# share its gate channel. Both tail sources and their enable switches take
# the tier above, and the second stage, the enable chain, the output
# inverters and the rppd loads the top tier.

set zcd_pair {
    D:M1
    M1 M2 M2 M1  M2 M1 M1 M2  M1 M2 M2 M1  M2 M1 M1 M2  M1 M2 M2 M1
    D:M1
}
set zcd_tails   {MT/9 MT2/12}
set zcd_switch  {MS MS2}
set zcd_nmos    {M3 M4 M4 M3 M9 MB1N MB2N ME1N ME2N ME3N ME4N ME5N}
set zcd_pmos    {M5 M6 MB1P MB2P ME1P ME2P ME3P ME4P ME5P}
set zcd_loads   {R1 R2}

# Side of the rppd unit's bounding box that lies beyond its guard ring's
# Activ, the ring's width, and the ring's space from the row before it
set ring_margin 0.31
set ring_wide   0.30
set ring_space  2.00

# Resistors side by side in the current tier, each in the generator's guard
# ring. Neighbours step by one ring width less than the ring, so the ring side
# between two units is drawn twice in one place and the bodies match. The
# second node rises to the gate channel and the first, a supply with its own
# track there already, drops to the diffusion channel. LVS takes either end
# of a resistor for either node.
proc rppd_row {leaf names x} {
    global leaf_cell tier tier_base tier_top ring_margin ring_wide ring_space section_gap
    set devices [dict get $leaf devices]
    set base [dict get $tier_base $tier]
    set bottom [expr {$base - 1.25 - $ring_margin}]

    set column [expr {$x - $section_gap + $ring_space - $ring_margin}]
    set tied 0
    foreach name $names {
        set device [dict get $devices $name]
        set params [dict get $device params]
        if {[dict get $device model] ne "rppd" || [dict get $params m] != 1} {
            error "$name: not a single rppd"
        }
        lassign [dict get $device nets] supply end bulk
        # Magic's bar contacts break CntB.h1, and with nx above 1 it
        # extracts no device, so each unit is a cell of its own.
        set def [unit_cell rppd w [microns [dict get $params w]] l [microns [dict get $params l]] \
            nx 1 bar 0]
        set labels [cell_labels $def {R1 R2 B}]
        lassign [dict get $labels size] cell_wide cell_high
        # The generator's cell snaps by the centre line of its ring
        # contacts, not by its drawn box, so the cell is placed again by
        # the offset found.
        magic::load $leaf_cell
        place $def $name $column $bottom
        select cell $name
        lassign [select bbox] drawn_left drawn_bottom
        delete
        select clear
        place $def $name [expr {2.0 * $column - $drawn_left}] [expr {2.0 * $bottom - $drawn_bottom}]

        # the generator's own vias bring each end up to Metal2
        foreach {terminal net channel} [list R1 $end gate R2 $supply diffusion] {
            lassign [dict get $labels $terminal] dx dy
            stub $channel $net [expr {$column + $dx}] [expr {$bottom + $dy}] m2
        }

        # The ring's Metal1 is narrower than a via, so a pad below it takes
        # the bulk tie, set off to the left to clear the lower end's stub.
        if {!$tied} {
            lassign [dict get $labels B] dx dy
            set x_via [expr {$column + $dx - 0.8}]
            set y_via [expr {$bottom + $dy - 0.2}]
            rect metal1 [expr {$x_via - 0.2}] [expr {$y_via - 0.15}] [expr {$x_via + 0.2}] [expr {$bottom + $dy + 0.05}]
            rect via1   [expr {$x_via - 0.095}] [expr {$y_via - 0.095}] [expr {$x_via + 0.095}] [expr {$y_via + 0.095}]
            rect metal2 [expr {$x_via - 0.1}] [expr {$y_via - 0.15}] [expr {$x_via + 0.1}] [expr {$y_via + 0.15}]
            stub diffusion $bulk $x_via $y_via m2
            set tied 1
        }

        dict set tier_top $tier [expr {max([dict get $tier_top $tier], $bottom + $cell_high - $base)}]
        set right [expr {$column + $cell_wide}]
        set column [expr {$right - 2.0 * $ring_margin - $ring_wide}]
    }
    return $right
}

proc zcd {} {
    global zcd_pair zcd_switch zcd_tails zcd_nmos zcd_pmos zcd_loads
    global stubs tier_base tier_top channel_wide channel_pitch
    set leaf [read_leaf zcd]
    check_placed $leaf [concat $zcd_pair $zcd_tails $zcd_switch $zcd_nmos $zcd_pmos $zcd_loads]
    check_interleave $leaf $zcd_pair {M1 M2}

    new_leaf zcd
    draw_tiers $leaf [list [list $zcd_pair] [list $zcd_tails $zcd_switch] \
        [list $zcd_nmos $zcd_pmos $zcd_loads]]
    set inputs [channel_nets gate 0]
    if {$inputs ne {VSSA VXP VXN}} {error "zcd: input gate channel holds $inputs"}
    route_channels [dict get $leaf ports]

    # The dummies' VSSA track runs below VXP only, so a VSSA line is drawn
    # above VXN along the same span and joined to that track past the last
    # input finger, to give both inputs the same neighbours.
    set half [expr {$channel_wide / 2.0}]
    set ground [expr {[dict get $tier_base 0] + [dict get $tier_top 0] + 1.0}]
    set shield [expr {$ground + 3 * $channel_pitch}]
    set end [tcl::mathfunc::max {*}[lmap entry $stubs {
        if {[lindex $entry 0] ne "gate:0" || [lindex $entry 1] ne "VSSA"} continue
        lindex $entry 2
    }]]
    lassign [leaf_box zcd] left
    magic::load zcd
    rect metal3 $left [expr {$shield - $half}] [expr {$end + 0.25}] [expr {$shield + $half}]
    rect metal2 [expr {$end - 0.1}] [expr {$ground - $half}] [expr {$end + 0.1}] [expr {$shield + $half}]
    foreach y [list $ground $shield] {
        rect via2 [expr {$end - 0.1}] [expr {$y - $half}] [expr {$end + 0.1}] [expr {$y + $half}]
    }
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

# ------------------------------------------------------------------------------
# stage1   leaves in columns, wired through channels
# ------------------------------------------------------------------------------
# Each column faces a channel of Metal4 verticals, one a net. A plain column
# has its channel on the left; a mirrored one is flipped so that its pins face
# the channel of the plain column to its right, and the two share it. A pin
# runs to its net's vertical on Metal3 from a plain column, or on Metal5
# from a mirrored one, and nets in more than one channel meet on Metal5 buses
# below the columns.

set stage_columns {
    {mirrored {xtrim xswitch xinput}}
    {plain    {xcaps xdetect xramp}}
    {plain    {xhigh xlow xdecide xcontrol}}
}
set leaf_gap       3.00
set wire_wide      0.30
set wire_pitch     0.60

proc read_stage {} {
    global root
    set path [file join $root spice mdac_stage1.spice]
    if {![file readable $path]} {error "no stage netlist $path"}
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle

    set ports {}
    set instances [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string match -nocase x* [lindex $words 0]]} {
            dict set instances [lindex $words 0] \
                [dict create cell [lindex $words end] nets [lrange $words 1 end-1]]
        }
    }
    if {$ports eq ""} {error "$path: no .subckt line"}
    return [dict create ports $ports instances $instances]
}

proc leaf_box {cell} {
    magic::load $cell
    select top cell
    set box [box values]
    select clear
    return $box
}

proc stage1 {} {
    global stage_columns leaf_gap wire_wide wire_pitch leaf_pins
    set stage [read_stage]
    set instances [dict get $stage instances]
    set ports [dict get $stage ports]
    set half [expr {$wire_wide / 2.0}]

    # pins of every drawn instance, by net
    set net_pins [dict create]
    foreach column $stage_columns {
        foreach instance [lindex $column 1] {
            set cell [dict get $instances $instance cell]
            set leaf_ports [dict get [read_leaf $cell] ports]
            set nets [dict get $instances $instance nets]
            if {[llength $leaf_ports] != [llength $nets]} {
                error "$instance: [llength $nets] nets for [llength $leaf_ports] ports of $cell"
            }
            foreach port $leaf_ports net $nets {
                if {![dict exists $leaf_pins $cell $port]} {error "$cell: no pin $port"}
                dict lappend net_pins $net [list $instance $cell $port]
            }
        }
    }

    # nets wired: stage ports, and inner nets with two pins or more
    set wired {}
    foreach net $ports {
        if {![dict exists $net_pins $net]} {error "stage port $net has no drawn pin"}
        lappend wired $net
    }
    dict for {net pins} $net_pins {
        if {$net ni $wired && [llength $pins] > 1} {lappend wired $net}
    }

    # channel of each column, and the nets in each channel
    set channel_of {}
    set channel -1
    set shared 0
    foreach column $stage_columns {
        lassign $column side members
        if {!$shared} {incr channel}
        lappend channel_of $channel
        set shared [expr {$side eq "mirrored"}]
    }
    if {$shared} {error "stage1: the last column is mirrored and has no channel"}
    set channel_nets [dict create]
    foreach column $stage_columns channel $channel_of {
        foreach instance [lindex $column 1] {
            foreach net $wired {
                if {[lsearch -index 0 -exact [dict get $net_pins $net] $instance] >= 0
                        && (![dict exists $channel_nets $channel]
                            || $net ni [dict get $channel_nets $channel])} {
                    dict lappend channel_nets $channel $net
                }
            }
        }
    }

    new_leaf stage1

    # columns, channels and verticals
    set x 0.0
    set places [dict create]
    set verticals [dict create]
    set channel_left [dict create]
    foreach column $stage_columns channel $channel_of {
        lassign $column side members
        set widest 0.0
        foreach instance $members {
            set cell [dict get $instances $instance cell]
            lassign [leaf_box $cell] box_left box_bottom box_right box_top
            set widest [expr {max($widest, $box_right - $box_left)}]
        }
        if {$side eq "mirrored"} {
            set left $x
            set right [expr {$x + $widest}]
            dict set channel_left $channel $right
            set x $right
        } else {
            if {![dict exists $channel_left $channel]} {dict set channel_left $channel $x}
            set count [llength [dict get $channel_nets $channel]]
            set left [expr {[dict get $channel_left $channel] + 2.9 + $count * $wire_pitch}]
            set x [expr {$left + $widest + $leaf_gap}]
        }

        set y 0.0
        foreach instance $members {
            set cell [dict get $instances $instance cell]
            lassign [leaf_box $cell] box_left box_bottom box_right box_top
            set height [expr {$box_top - $box_bottom}]
            magic::load stage1
            if {$side eq "mirrored"} {
                set leaf_left [expr {$right - ($box_right - $box_left)}]
                place $cell $instance $leaf_left $y
                select cell $instance
                sideways
                if {abs([lindex [select bbox] 0] - $leaf_left) > 1e-6} {
                    error "$instance: flipped out of place"
                }
                select clear
                dict set places $instance [list $channel -1 [expr {$leaf_left + $box_right}] \
                    [expr {$y - $box_bottom}]]
            } else {
                place $cell $instance $left $y
                dict set places $instance [list $channel 1 [expr {$left - $box_left}] \
                    [expr {$y - $box_bottom}]]
            }
            set leaf_x [expr {$side eq "mirrored" ? $right - ($box_right - $box_left) : $left}]
            puts [format "stage1: %-8s at %.2f %.2f %.2f %.2f um" $instance $leaf_x $y \
                [expr {$leaf_x + $box_right - $box_left}] [expr {$y + $height}]]
            set y [expr {$y + $height + $leaf_gap}]
        }
    }
    magic::load stage1
    dict for {channel nets} $channel_nets {
        set order 0
        foreach net $nets {
            dict set verticals $channel $net \
                [expr {[dict get $channel_left $channel] + 1.6 + $order * $wire_pitch}]
            incr order
        }
    }

    # pins to verticals, on Metal3 from the left and Metal5 from the right
    set span [dict create]
    foreach net $wired {
        foreach entry [dict get $net_pins $net] {
            lassign $entry instance cell port
            lassign [dict get $places $instance] channel facing dx dy
            lassign [dict get $leaf_pins $cell $port] layer x1 y1 x2 y2
            if {$layer ne "metal3"} {error "$cell: pin $port on $layer, not metal3"}
            set vertical [dict get $verticals $channel $net]
            set y [expr {$dy + ($y1 + $y2) / 2.0}]
            set low  [expr {$y - $half}]
            set high [expr {$y + $half}]
            if {$facing > 0} {
                rect metal3 [expr {$vertical - $half}] $low [expr {$dx + $x2}] $high
                rect via3 [expr {$vertical - $half}] $low [expr {$vertical + $half}] $high
            } else {
                set edge [dict get $channel_left $channel]
                rect metal3 [expr {$dx - $x2}] $low [expr {$edge + 0.45}] $high
                rect via3   [expr {$edge + 0.15}] $low [expr {$edge + 0.45}] $high
                rect metal4 [expr {$edge + 0.15}] $low [expr {$edge + 1.05}] $high
                rect via4   [expr {$edge + 0.75}] $low [expr {$edge + 1.05}] $high
                rect metal5 [expr {$edge + 0.75}] $low [expr {$vertical + $half}] $high
                rect via4 [expr {$vertical - $half}] $low [expr {$vertical + $half}] $high
            }
            dict lappend span $net $channel $y
        }
    }

    # verticals, and buses for nets in more than one channel. A port in one
    # channel is labelled at the foot of its vertical.
    set index 0
    foreach net $wired {
        set channels [dict create]
        foreach {channel y} [dict get $span $net] {dict lappend channels $channel $y}
        set bused [expr {[dict size $channels] > 1}]
        set bus [expr {-2.0 - $index * $wire_pitch}]
        set bus_left  [expr {$net in $ports ? 0.0 : 1e9}]
        set bus_right 0.0
        dict for {channel heights} $channels {
            set vertical [dict get $verticals $channel $net]
            set low  [tcl::mathfunc::min {*}$heights]
            set high [tcl::mathfunc::max {*}$heights]
            if {$bused} {
                set low $bus
                rect via4 [expr {$vertical - $half}] [expr {$bus - $half}] [expr {$vertical + $half}] [expr {$bus + $half}]
            } elseif {$net in $ports} {
                set low -1.0
                pin $net metal4 [expr {$vertical - $half}] [expr {$low - $half}] \
                    [expr {$vertical + $half}] [expr {$low + 0.45}]
            }
            rect metal4 [expr {$vertical - $half}] [expr {$low - $half}] [expr {$vertical + $half}] [expr {$high + $half}]
            set bus_left  [expr {min($bus_left, $vertical - $half)}]
            set bus_right [expr {max($bus_right, $vertical + $half)}]
        }
        if {!$bused} continue
        rect metal5 $bus_left [expr {$bus - $half}] [expr {max($bus_right, $bus_left + 1.0)}] [expr {$bus + $half}]
        if {$net in $ports} {
            pin $net metal5 0 [expr {$bus - $half}] 0.6 [expr {$bus + $half}]
        }
        incr index
    }

    set single [lmap net [dict keys $net_pins] {if {$net in $wired} continue; set net}]
    puts "stage1: wired [llength $wired] nets, $index of them on buses; left open with one drawn pin: $single"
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
    foreach cell {input_switch ramp_source ramp_control strongarm_p decision zcd} {
        $cell
        write_leaf $cell
    }
    stage1
    write_leaf stage1
} message]} {
    puts stderr "stage1.tcl: $message"
    exit 1
}
quit -noprompt
