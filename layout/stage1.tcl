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
    set host unit_[string map {. p} [join [list $device {*}$args] _]]
    magic::load $host
    box values 0 0 0 0
    magic::gencell sg13g2::$device unit {*}$args
    set def [instance list celldef unit]
    return $def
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

set cap_unit   4.945
set cap_plate  6.15
set cap_pitch  8.00
set track_wide 0.50
set bus_wide   0.60
set bus_pitch  1.20
set strip_low  1.575
set strip_high 4.575
set strap_wide 2.40

proc cap_array1 {} {
    global cap_pattern cap_bottom cap_top cap_track cap_unit cap_plate cap_pitch
    global track_wide bus_wide bus_pitch strip_low strip_high strap_wide

    set rows [pattern_rows $cap_pattern]
    check_centroid $rows [dict keys $cap_bottom]
    set height [llength $rows]
    set width  [llength [lindex $rows 0]]
    set unit   [unit_cell cap_cmim w $cap_unit l $cap_unit]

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

proc stage1 {} {
    magic::load stage1
    place cap_array1 xcaps 0 0
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# Magic goes on after a failed command, so any error ends the run with a
# non-zero status before a partial GDS can stand as the result.

if {[catch {
    cap_array1
    write_leaf cap_array1
    stage1
    write_leaf stage1
} message]} {
    puts stderr "stage1.tcl: $message"
    exit 1
}
quit -noprompt
