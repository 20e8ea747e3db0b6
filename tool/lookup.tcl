namespace eval ::chimatch::lookup {
    variable names {id gm gmb gds cgs cgd cgg cdb csb vth gmid ft d2id d3id cgso cgdo}
    variable loaded
}

# table as flavour -> length -> vsb -> vds -> {vgs values, column -> values}
proc ::chimatch::lookup::from_rows {rows} {
    variable names
    set table [dict create]
    foreach row $rows {
        set values [lassign $row flavour length width vsb vds vgs]
        if {[llength $values] != [llength $names]} {
            ::chimatch::fail "a table row has [expr {[llength $values] + 6}] fields, not [expr {[llength $names] + 6}]: $row"
        }
        set key [list $flavour $length $vsb $vds]
        dict lappend vgsof $key $vgs
        foreach name $names value $values {
            dict lappend columnof $key $name $value
        }
        dict set widths $flavour $width
    }
    if {![info exists vgsof]} {
        ::chimatch::fail "the table has no rows"
    }
    # each sweep in rising VGS, whatever the order of the rows
    dict for {key sweep} $vgsof {
        lassign $key flavour length vsb vds
        set order [lsort -real -indices $sweep]
        set pairs [dict get $columnof $key]
        set columns [dict create]
        foreach name $names {
            dict set columns $name {}
        }
        foreach {name value} $pairs {
            dict lappend raw $name $value
        }
        foreach name $names {
            set values [dict get $raw $name]
            dict set columns $name [lmap position $order {lindex $values $position}]
        }
        unset raw
        dict set table $flavour $length $vsb $vds [list [lmap position $order {lindex $sweep $position}] $columns]
    }
    dict set table {} width $widths
    return $table
}

# a table file of the folder, build/tables unless another is given
proc ::chimatch::lookup::table_path {name folder} {
    if {$folder eq {}} {
        set folder [::chimatch::tables::folder]
    }
    return [file join $folder $name]
}

# the table of one corner, read once from build/tables
proc ::chimatch::lookup::load {corner {folder {}}} {
    variable loaded
    set path [table_path $corner.tsv $folder]
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }
    if {![file readable $path]} {
        ::chimatch::fail "no device table for corner $corner ($path); run chimatch tables"
    }
    set lines [split [string trim [::chimatch::read_text $path]] \n]
    set header [lindex $lines 1]
    if {[string index [lindex $lines 0] 0] ne "#" || [split $header \t] ne [::chimatch::tables::dc_header]} {
        ::chimatch::fail "$path does not start with the device table header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set row [split $line \t]
        foreach field [lrange $row 1 end] {
            if {$field ne "nan" && ![string is double -strict $field]} {
                ::chimatch::fail "$path line $number: cannot read '$field'"
            }
        }
        lappend rows $row
    }
    set loaded($path) [from_rows $rows]
    return $loaded($path)
}

proc ::chimatch::lookup::width {table flavour} {
    if {![dict exists $table {} width $flavour]} {
        ::chimatch::fail "the table has no $flavour"
    }
    return [dict get $table {} width $flavour]
}

# the table device of a flavour drawn in fingers of a width: its own table where
# the device list gives one (nfet_01v8@2), otherwise the flavour's default fingers
proc ::chimatch::lookup::device {table flavour finger} {
    if {![dict exists $table {} width $flavour]} {
        ::chimatch::fail "the table has no $flavour"
    }
    dict for {name width} [dict get $table {} width] {
        if {[string match $flavour@* $name] && abs($width - $finger) < 1e-9} {
            return $name
        }
    }
    return $flavour
}

# neighbours of value on an axis and the weight of the upper one; never extrapolates
proc ::chimatch::lookup::bracket {axis value what unit} {
    if {![string is double -strict $value]} {
        ::chimatch::fail "$what '$value' is not a number"
    }
    set sorted [lsort -real -unique $axis]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    set slack [expr {1e-9 * max(1.0, abs($high))}]
    if {$value < $low - $slack || $value > $high + $slack} {
        ::chimatch::fail "$what $value $unit is outside the table ($low to $high $unit)"
    }
    if {[llength $sorted] == 1} {
        return [list $low $low 0.0]
    }
    for {set k 1} {$k < [llength $sorted]} {incr k} {
        set upper [lindex $sorted $k]
        if {$value <= $upper + $slack || $k == [llength $sorted] - 1} {
            set lower [lindex $sorted [expr {$k - 1}]]
            set weight [expr {double($value - $lower) / ($upper - $lower)}]
            return [list $lower $upper [expr {min(1.0, max(0.0, $weight))}]]
        }
    }
}

proc ::chimatch::lookup::mix {a b weight} {
    if {$weight == 0.0} {return $a}
    if {$weight == 1.0} {return $b}
    if {$a eq "nan" || $b eq "nan"} {return nan}
    return [expr {$a + ($b - $a) * $weight}]
}

# one column at a grid vsb, interpolated in vds and vgs
proc ::chimatch::lookup::grid_value {bylength vsb vds vgs column} {
    set byvsb [dict get $bylength $vsb]
    lassign [bracket [dict keys $byvsb] $vds vds V] d0 d1 wd
    set result {}
    foreach drain [list $d0 $d1] weight [list [expr {1 - $wd}] $wd] {
        if {$weight == 0.0} continue
        lassign [dict get $byvsb $drain] grid columns
        lassign [bracket $grid $vgs vgs V] g0 g1 wg
        set values [dict get $columns $column]
        set a [lindex $values [lsearch -real -sorted $grid $g0]]
        set b [lindex $values [lsearch -real -sorted $grid $g1]]
        set point [mix $a $b $wg]
        if {$point eq "nan"} {return nan}
        set result [expr {$result eq {} ? $weight * $point : $result + $weight * $point}]
    }
    return $result
}

# between two vsb rows each is read at the same overdrive, because the threshold
# moves with the square root of vsb and a plain mix of currents is several percent off
proc ::chimatch::lookup::length_value {bylength vsb vds vgs column} {
    lassign [bracket [dict keys $bylength] $vsb vsb V] s0 s1 ws
    if {$ws == 0.0} {return [grid_value $bylength $s0 $vds $vgs $column]}
    if {$ws == 1.0} {return [grid_value $bylength $s1 $vds $vgs $column]}
    # the threshold is mixed in sqrt(2 phi + vsb), with 2 phi near 0.8 V
    set surface 0.8
    set ws [expr {(sqrt($surface + $vsb) - sqrt($surface + $s0)) / (sqrt($surface + $s1) - sqrt($surface + $s0))}]
    set vth0 [grid_value $bylength $s0 $vds $vgs vth]
    set vth1 [grid_value $bylength $s1 $vds $vgs vth]
    set vth [mix $vth0 $vth1 $ws]
    set a [grid_value $bylength $s0 $vds [expr {$vgs + $vth0 - $vth}] $column]
    set b [grid_value $bylength $s1 $vds [expr {$vgs + $vth1 - $vth}] $column]
    return [mix $a $b $ws]
}

proc ::chimatch::lookup::check_column {table flavour column} {
    variable names
    if {$column ni $names} {
        ::chimatch::fail "unknown column $column (columns: $names)"
    }
    if {![dict exists $table $flavour]} {
        ::chimatch::fail "the table has no $flavour"
    }
}

# lengths are mixed in 1/L, in which currents and capacitances are nearly linear
proc ::chimatch::lookup::raw_value {table flavour length vsb vds vgs column} {
    check_column $table $flavour $column
    set bylength [dict get $table $flavour]
    lassign [bracket [dict keys $bylength] $length "length of $flavour" um] l0 l1 wl
    if {$wl == 0.0} {return [length_value [dict get $bylength $l0] $vsb $vds $vgs $column]}
    if {$wl == 1.0} {return [length_value [dict get $bylength $l1] $vsb $vds $vgs $column]}
    set weight [expr {(1.0 / $length - 1.0 / $l0) / (1.0 / $l1 - 1.0 / $l0)}]
    set a [length_value [dict get $bylength $l0] $vsb $vds $vgs $column]
    set b [length_value [dict get $bylength $l1] $vsb $vds $vgs $column]
    return [mix $a $b $weight]
}

proc ::chimatch::lookup::value {table flavour length vsb vds vgs column} {
    set result [raw_value $table $flavour $length $vsb $vds $vgs $column]
    if {$result eq "nan"} {
        ::chimatch::fail "$column of $flavour is not defined at vgs $vgs V, vds $vds V (an end of the sweep or no current)"
    }
    return $result
}

# one column along the VGS grid at a point of length, vsb and vds
proc ::chimatch::lookup::sweep {table flavour length vsb vds column} {
    check_column $table $flavour $column
    set bylength [dict get $table $flavour]
    set first [dict get $bylength [lindex [dict keys $bylength] 0]]
    set byvsb [dict get $first [lindex [dict keys $first] 0]]
    set grid [lindex [dict get $byvsb [lindex [dict keys $byvsb] 0]] 0]
    set values [lmap vgs $grid {
        if {[catch {raw_value $table $flavour $length $vsb $vds $vgs $column} result]} {
            if {[string match "vgs *outside the table*" $result]} {string cat nan} else {
                ::chimatch::fail $result
            }
        } else {
            set result
        }
    }]
    return [list $grid $values]
}

# VGS at a gm/ID on the branch above weak inversion, where gm/ID falls as VGS rises
# the greatest gm/ID on the falling run from the top of the VGS sweep
proc ::chimatch::lookup::peak_gmid {table flavour length vsb vds} {
    lassign [sweep $table $flavour $length $vsb $vds gmid] grid values
    set peak [lindex $values end]
    if {$peak eq "nan"} {
        ::chimatch::fail "$flavour has no gm/ID at the top of its sweep"
    }
    for {set k [expr {[llength $values] - 2}]} {$k >= 0} {incr k -1} {
        set lower [lindex $values $k]
        if {$lower eq "nan" || $lower < [lindex $values [expr {$k + 1}]]} break
        set peak $lower
    }
    return $peak
}

proc ::chimatch::lookup::vgs_for_gmid {table flavour length vsb vds gmid} {
    if {![string is double -strict $gmid] || $gmid <= 0} {
        ::chimatch::fail "gm/ID '$gmid' is not a positive number"
    }
    lassign [sweep $table $flavour $length $vsb $vds gmid] grid values
    set count [llength $grid]
    set highest [lindex $values end]
    if {$highest eq "nan" || $gmid < $highest} {
        ::chimatch::fail "gm/ID $gmid of $flavour is below the least in the table ($highest at vgs [lindex $grid end] V)"
    }
    set peak $highest
    for {set k [expr {$count - 2}]} {$k >= 0} {incr k -1} {
        set lower [lindex $values $k]
        set upper [lindex $values [expr {$k + 1}]]
        if {$lower eq "nan" || $lower < $upper} break
        set peak $lower
        if {$lower >= $gmid} {
            set v0 [lindex $grid $k]
            set v1 [lindex $grid [expr {$k + 1}]]
            return [expr {$v1 - ($v1 - $v0) * ($gmid - $upper) / ($lower - $upper)}]
        }
    }
    ::chimatch::fail "gm/ID $gmid of $flavour is above the greatest in the table ($peak)"
}

proc ::chimatch::lookup::at_gmid {table flavour length vsb vds gmid column} {
    set vgs [vgs_for_gmid $table $flavour $length $vsb $vds $gmid]
    return [value $table $flavour $length $vsb $vds $vgs $column]
}

# drain current per um of width at a gm/ID
proc ::chimatch::lookup::density {table flavour length vsb vds gmid} {
    set id [at_gmid $table $flavour $length $vsb $vds $gmid id]
    return [expr {$id / [width $table $flavour]}]
}

# resistor table of one corner as model -> {length resistance ...}, in rising length
# rows of a passive table as {model number ...}: the header checked, and every
# field after the model a positive number
proc ::chimatch::lookup::passive_rows {path what header corner} {
    if {![file readable $path]} {
        ::chimatch::fail "no $what table for corner $corner ($path); run chimatch tables"
    }
    set lines [split [string trim [::chimatch::read_text $path]] \n]
    if {[string index [lindex $lines 0] 0] ne "#" || [split [lindex $lines 1] \t] ne $header} {
        ::chimatch::fail "$path does not start with the $what table header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        set good [expr {[llength $fields] == [llength $header]}]
        foreach field [lrange $fields 1 end] {
            if {![string is double -strict $field] || $field <= 0} {
                set good 0
            }
        }
        if {!$good} {
            ::chimatch::fail "$path line $number: cannot read '$line'"
        }
        lappend rows $fields
    }
    return $rows
}

proc ::chimatch::lookup::resistors {corner {folder {}}} {
    variable loaded
    set path [table_path resistors_$corner.tsv $folder]
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }
    set rows [dict create]
    foreach fields [passive_rows $path resistor [::chimatch::tables::resistor_header] $corner] {
        lassign $fields model length resistance
        dict lappend rows $model [list $length $resistance]
    }
    set table [dict create]
    dict for {model points} $rows {
        if {[llength $points] < 2} {
            ::chimatch::fail "$path: $model has fewer than two lengths"
        }
        dict set table $model [concat {*}[lsort -real -index 0 $points]]
    }
    set loaded($path) $table
    return $table
}

# a poly resistor is linear in its length, ends included, so the table is
# interpolated along length and never extrapolated
proc ::chimatch::lookup::resistance {table model length} {
    if {![dict exists $table $model]} {
        ::chimatch::fail "the resistor table has no $model"
    }
    set points [dict get $table $model]
    set lengths [lmap {length_value unused} $points {set length_value}]
    lassign [bracket $lengths $length "length of $model" um] l0 l1 weight
    set r0 [dict get $points $l0]
    set r1 [dict get $points $l1]
    return [expr {$r0 + ($r1 - $r0) * $weight}]
}

# capacitor table of one corner as model -> {width length capacitance ...}
proc ::chimatch::lookup::capacitors {corner {folder {}}} {
    variable loaded
    set path [table_path capacitors_$corner.tsv $folder]
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }
    set table [dict create]
    foreach fields [passive_rows $path capacitor [::chimatch::tables::capacitor_header] $corner] {
        lassign $fields model width length capacitance
        dict set table $model [list $width $length] $capacitance
    }
    set loaded($path) $table
    return $table
}

# area and perimeter make the capacitance bilinear in width and length, so the
# grid is interpolated in both and never extrapolated
proc ::chimatch::lookup::capacitance {table model width length} {
    if {![dict exists $table $model]} {
        ::chimatch::fail "the capacitor table has no $model"
    }
    set points [dict get $table $model]
    set sides [lsort -real -unique [concat {*}[dict keys $points]]]
    lassign [bracket $sides $width "width of $model" um] w0 w1 u
    lassign [bracket $sides $length "length of $model" um] l0 l1 v
    foreach corner [list [list $w0 $l0] [list $w0 $l1] [list $w1 $l0] [list $w1 $l1]] {
        if {![dict exists $points $corner]} {
            ::chimatch::fail "the capacitor table of $model has no point at w = [lindex $corner 0], l = [lindex $corner 1]"
        }
    }
    set c00 [dict get $points [list $w0 $l0]]
    set c01 [dict get $points [list $w0 $l1]]
    set c10 [dict get $points [list $w1 $l0]]
    set c11 [dict get $points [list $w1 $l1]]
    return [expr {(1 - $u) * (1 - $v) * $c00 + (1 - $u) * $v * $c01 + $u * (1 - $v) * $c10 + $u * $v * $c11}]
}

# noise table of one corner as device -> length -> gm/ID -> frequency -> {sid flicker gamma}
proc ::chimatch::lookup::noise {corner {folder {}}} {
    variable loaded
    set path [table_path noise_$corner.tsv $folder]
    if {[info exists loaded($path)]} {
        return $loaded($path)
    }
    if {![file readable $path]} {
        ::chimatch::fail "no noise table for corner $corner ($path); run chimatch tables"
    }
    set lines [split [string trim [::chimatch::read_text $path]] \n]
    if {[string index [lindex $lines 0] 0] ne "#" || [lindex $lines 1] ne [join [::chimatch::tables::noise_header] \t]} {
        ::chimatch::fail "$path does not start with the noise table header"
    }
    set table [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line \t]
        lassign $fields device length width vds gmid vgs id gm frequency sid flicker gamma
        set readable [expr {[llength $fields] == [llength [::chimatch::tables::noise_header]]}]
        foreach field [lrange $fields 1 end] {
            if {![::chimatch::paths::finite $field]} {
                set readable 0
            }
        }
        if {!$readable || $length <= 0 || $gmid <= 0 || $frequency <= 0 || $gamma < 0
                || $flicker < 0 || $sid <= $flicker} {
            ::chimatch::fail "$path line $number: cannot read '$line'"
        }
        lassign [lmap value [list $length $gmid $frequency] {expr {double($value)}}] length gmid frequency
        if {[dict exists $table $device $length $gmid $frequency]} {
            ::chimatch::fail [format "%s line %d: %s at l = %g um, gm/ID %g and %g Hz is given twice" \
                $path $number $device $length $gmid $frequency]
        }
        dict set table $device $length $gmid $frequency [list $sid $flicker $gamma]
    }
    if {[dict size $table] == 0} {
        ::chimatch::fail "$path has no rows"
    }
    set loaded($path) $table
    return $table
}

# channel gamma and flicker share (sid_flicker over the channel part) at a gm/ID,
# both mixed linearly in gm/ID and read at the nearest table frequency at or below
# frequency, from which the flicker share falls as 1/f
proc ::chimatch::lookup::gamma {noise flavour length gmid frequency} {
    set device $flavour
    # fingers that the table lacks are read from the flavour's 5 um entry
    if {![dict exists $noise $device] && [dict exists $noise [::chimatch::tables::model $flavour]]} {
        set device [::chimatch::tables::model $flavour]
    }
    if {![dict exists $noise $device]} {
        ::chimatch::fail "the noise table has no $flavour"
    }
    if {![::chimatch::paths::finite $length]} {
        ::chimatch::fail "length '$length' of $flavour is not a number"
    }
    set bylength {}
    dict for {tablelength entry} [dict get $noise $device] {
        if {abs($tablelength - $length) <= 1e-9 * $tablelength} {
            set bylength $entry
        }
    }
    if {$bylength eq {}} {
        ::chimatch::fail "the noise table has no $device at l = $length um (lengths: [lmap at [lsort -real [dict keys [dict get $noise $device]]] {format %g $at}])"
    }
    if {![::chimatch::paths::finite $frequency] || $frequency <= 0} {
        ::chimatch::fail "frequency '$frequency' is not a positive number"
    }
    lassign [bracket [dict keys $bylength] $gmid "$device (l = $length um) gm/ID" 1/V] low high weight

    set result {}
    foreach point [list $low $high] {
        set byfrequency [dict get $bylength $point]
        set below [lmap at [lsort -real [dict keys $byfrequency]] {
            if {$at > $frequency * (1 + 1e-9)} continue
            set at
        }]
        if {$below eq {}} {
            set listed [lmap at [lsort -real [dict keys $byfrequency]] {format %g $at}]
            ::chimatch::fail [format "%g Hz is below the frequencies of the noise table (%s Hz)" $frequency $listed]
        }
        set at [lindex $below end]
        lassign [dict get $byfrequency $at] sid flicker gamma
        lappend result [list $gamma [expr {$flicker / ($sid - $flicker) * $at / $frequency}]]
    }
    lassign $result lower upper
    return [dict create gamma [mix [lindex $lower 0] [lindex $upper 0] $weight] \
        flicker [mix [lindex $lower 1] [lindex $upper 1] $weight]]
}
