namespace eval ::chimatch::tables {
    variable flavours {nfet_01v8 n nfet_01v8_lvt l pfet_01v8 p}
    variable parameters {id gm gmbs gds cgs cgd cgg capbd capbs vth cgso cgdo}
    variable columns {
        device device {} l l[um] {} w w[um] {} vsb vsb[V] {} vds vds[V] {} vgs vgs[V] {}
        id id[A] {} gm gm[S] {} gmb gmb[S] {} gds gds[S] {}
        cgs cgs[F] {} cgd cgd[F] {} cgg cgg[F] {} cdb cdb[F] {} csb csb[F] {} vth vth[V] {}
        gmid gmid[1/V] {} ft ft[Hz] {} d2id d2id[A/V2] {} d3id d3id[A/V3] {}
        cgso cgso[F] {} cgdo cgdo[F] {}
    }
    variable boltzmann 1.380649e-23
}

proc ::chimatch::tables::folder {} {
    return [file join $::chimatch::root build tables]
}

# the committed device list, read in a safe interpreter
proc ::chimatch::tables::config {{path {}}} {
    variable flavours
    if {$path eq {}} {
        set path [file join $::chimatch::root design devices.tcl]
    }
    set script [::chimatch::read_text $path]
    set child [interp create -safe]
    set status [catch {
        $child eval $script
        foreach name {devices grid noise} {
            if {![$child eval [list array exists $name]]} {
                error "the file does not set the array $name"
            }
            dict set result $name [$child eval [list array get $name]]
        }
        dict set result resistors [$child eval {array get resistors}]
        dict set result capacitors [$child eval {array get capacitors}]
        set result
    } result]
    interp delete $child
    if {$status} {
        ::chimatch::fail "$path: $result"
    }

    set devices [dict get $result devices]
    set found {}
    dict for {key value} $devices {
        set field [lindex [split $key .] end]
        set flavour [string range $key 0 end-[expr {[string length $field] + 1}]]
        if {![dict exists $flavours [model $flavour]]} {
            ::chimatch::fail "$path: unknown device $flavour"
        }
        if {[regexp {@(.*)$} $flavour -> suffix] && $field eq "width"
                && (![regexp {^\d+(p\d+)?$} $suffix] || ![string is double -strict $value]
                    || abs([string map {p .} $suffix] - $value) > 1e-9)} {
            ::chimatch::fail "$path: $flavour must name its own finger width, not $value"
        }
        if {$field ni {width lengths}} {
            ::chimatch::fail "$path: unknown field $key"
        }
        foreach number $value {
            if {![string is double -strict $number] || $number <= 0} {
                ::chimatch::fail "$path: $key holds '$number', not a positive number"
            }
        }
        lappend found $flavour
    }
    foreach flavour [lsort -unique $found] {
        foreach field {width lengths} {
            if {![dict exists $devices $flavour.$field]} {
                ::chimatch::fail "$path: $flavour.$field is missing"
            }
        }
    }
    if {[llength $found] == 0} {
        ::chimatch::fail "$path: no device listed"
    }
    foreach {key test} {vgs_step positive vds_step positive vsb list} {
        if {![dict exists [dict get $result grid] $key]} {
            ::chimatch::fail "$path: grid($key) is missing"
        }
    }
    foreach key {gmid vds frequencies} {
        if {![dict exists [dict get $result noise] $key]} {
            ::chimatch::fail "$path: noise($key) is missing"
        }
    }
    dict for {model lengths} [dict get $result resistors] {
        if {![regexp {^res_x?high_po_\d+p\d+$} $model]} {
            ::chimatch::fail "$path: $model is not a kit poly resistor of fixed width"
        }
        if {[llength $lengths] < 2} {
            ::chimatch::fail "$path: resistors($model) needs at least two lengths"
        }
        foreach number $lengths {
            if {![string is double -strict $number] || $number <= 0} {
                ::chimatch::fail "$path: resistors($model) holds '$number', not a positive number"
            }
        }
    }
    return $result
}

# one operating point of a deck of passives, each printed by its lines
proc ::chimatch::tables::op_deck {title corner elements prints} {
    set kit [::chimatch::require_kit $::chimatch::kit]
    set lines [list "* chimatch $title, corner [dict get $corner name]" \
        ".lib $kit/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".temp [dict get $corner temp]" {*}$elements ".control" "op" {*}$prints ".endc" ".end"]
    return [join $lines \n]
}

# one operating point of each listed resistor length, 0.1 V across it
proc ::chimatch::tables::resistor_deck {config corner} {
    set elements {}
    set prints {}
    set index 0
    foreach model [lsort [dict keys [dict get $config resistors]]] {
        foreach length [dict get $config resistors $model] {
            lappend elements "vr$index r$index 0 0.1" \
                "xr$index r$index 0 0 sky130_fd_pr__$model l=$length mult=1 m=1"
            lappend prints "let resistance$index = 0.1/abs(i(vr$index))" "print resistance$index"
            incr index
        }
    }
    return [op_deck "resistor table" $corner $elements $prints]
}

# one operating point of every pair of listed sides; the capacitance is
# bilinear in width and length, so this grid serves every size between its ends
proc ::chimatch::tables::capacitor_deck {config corner} {
    set elements {}
    set prints {}
    set index 0
    foreach model [lsort [dict keys [dict get $config capacitors]]] {
        foreach width [dict get $config capacitors $model] {
            foreach length [dict get $config capacitors $model] {
                lappend elements "vc$index c$index 0 0.9" \
                    "xc$index c$index 0 sky130_fd_pr__$model w=$width l=$length mf=1"
                lappend prints "let capacitance$index = @c.xc$index.c1\[capacitance\]" "print capacitance$index"
                incr index
            }
        }
    }
    return [op_deck "capacitor table" $corner $elements $prints]
}

proc ::chimatch::tables::capacitor_header {} {
    return [list device w\[um\] l\[um\] c\[F\]]
}

proc ::chimatch::tables::capacitor_rows {config logfile} {
    set log [::chimatch::read_text $logfile]
    set rows {}
    set index 0
    foreach model [lsort [dict keys [dict get $config capacitors]]] {
        foreach width [dict get $config capacitors $model] {
            foreach length [dict get $config capacitors $model] {
                if {![regexp -line "^capacitance$index = (\\S+)\$" $log -> value]
                        || ![string is double -strict $value] || $value <= 0} {
                    ::chimatch::fail "$logfile: no capacitance of $model at w = $width, l = $length"
                }
                lappend rows [list $model $width $length [format %.6g $value]]
                incr index
            }
        }
    }
    return $rows
}

proc ::chimatch::tables::resistor_header {} {
    return [list model {l[um]} {r[ohm]}]
}

proc ::chimatch::tables::resistor_rows {config logfile} {
    set log [::chimatch::read_text $logfile]
    set rows {}
    set index 0
    foreach model [lsort [dict keys [dict get $config resistors]]] {
        foreach length [dict get $config resistors $model] {
            if {![regexp -line "^resistance$index = (\\S+)\$" $log -> value]
                    || ![string is double -strict $value] || $value <= 0} {
                ::chimatch::fail "$logfile: no resistance of $model at l = $length"
            }
            lappend rows [list $model $length [format %.6g $value]]
            incr index
        }
    }
    return $rows
}

# devices of one table run: name flavour length vsb
proc ::chimatch::tables::instances {config} {
    variable flavours
    set devices [dict get $config devices]
    set list {}
    set kindex 0
    foreach {flavour code} $flavours {
        foreach key [lsort [dict keys $devices $flavour*.lengths]] {
            set name [string range $key 0 end-8]
            if {[model $name] ne $flavour} continue
            set lindex 0
            foreach length [dict get $devices $key] {
                set bindex 0
                foreach vsb [dict get $config grid vsb] {
                    lappend list [list x${code}${kindex}l${lindex}_$bindex $name $length $vsb]
                    incr bindex
                }
                incr lindex
            }
            incr kindex
        }
    }
    return $list
}

# a table device is a flavour at its default finger width, or flavour@width
# (nfet_01v8@2) for another finger width, because narrow fingers carry less
# current per um than the default ones
proc ::chimatch::tables::model {name} {
    return [lindex [split $name @] 0]
}

proc ::chimatch::tables::model_path {name flavour} {
    return "@m.$name.msky130_fd_pr__[model $flavour]"
}

# one DC sweep of every device at one corner; pfet voltages are mirrored
proc ::chimatch::tables::dc_deck {config corner} {
    variable parameters
    set kit [::chimatch::require_kit $::chimatch::kit]
    set vdd [dict get $corner vdd]
    set lines [list "* chimatch device table, corner [dict get $corner name]" \
        ".lib $kit/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vgs g 0 0" "vds d 0 0" \
        "egate_p gp 0 g 0 -1" "edrain_p dp 0 d 0 -1"]
    set bindex 0
    foreach vsb [dict get $config grid vsb] {
        lappend lines "vbody_n$bindex bn$bindex 0 [expr {-$vsb}]" "vbody_p$bindex bp$bindex 0 $vsb"
        incr bindex
    }
    set saves {v(g) v(d)}
    foreach entry [instances $config] {
        lassign $entry name flavour length vsb
        set width [dict get $config devices $flavour.width]
        set bindex [lindex [split $name _] end]
        if {[string match p* $flavour]} {
            lappend lines "$name dp gp 0 bp$bindex sky130_fd_pr__[model $flavour] w=$width l=$length nf=1"
        } else {
            lappend lines "$name d g 0 bn$bindex sky130_fd_pr__[model $flavour] w=$width l=$length nf=1"
        }
        foreach parameter $parameters {
            lappend saves "[model_path $name $flavour]\[$parameter\]"
        }
    }
    set step [dict get $config grid vgs_step]
    set vdstep [dict get $config grid vds_step]
    # a command takes at most about a thousand words, so the vectors are saved in
    # several lines and the plot is written whole
    lappend lines ".control" "set num_threads=1"
    for {set first 0} {$first < [llength $saves]} {incr first 200} {
        lappend lines "save [join [lrange $saves $first [expr {$first + 199}]]]"
    }
    lappend lines \
        "dc vgs 0 $vdd $step vds 0 $vdd $vdstep" \
        "set filetype=ascii" "write dc.raw" ".endc" ".end"
    return [join $lines \n]
}

# ngspice's ascii raw file as {names {column column ...}}
proc ::chimatch::tables::read_raw {path} {
    set text [::chimatch::read_text $path]
    if {[string trim $text] eq {}} {
        ::chimatch::fail "$path is empty"
    }
    set lines [split $text \n]
    set count -1
    set points -1
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {$line eq "Variables:"} break
    }
    if {$count <= 0 || $index >= $total} {
        ::chimatch::fail "$path has no variable list"
    }
    if {$points <= 0} {
        ::chimatch::fail "$path gives no number of points"
    }
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set line [lindex $lines $index]
        incr index
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> number name] || $number != $k} {
            ::chimatch::fail "$path: cannot read variable line '$line'"
        }
        # ngspice wraps device parameters as i(@m...) or v(@m...)
        regexp {^[iv]\((@.*)\)$} $name -> name
        lappend names [string tolower $name]
    }
    if {[lindex $lines $index] ne "Values:"} {
        ::chimatch::fail "$path: no Values line after the variables"
    }
    incr index
    for {set point 0} {$point < $points} {incr point} {
        while {$index < $total && [string trim [lindex $lines $index]] eq {}} {
            incr index
        }
        for {set k 0} {$k < $count} {incr k} {
            if {$index >= $total} {
                ::chimatch::fail "$path ends after [expr {$point}] of $points points"
            }
            set line [lindex $lines $index]
            incr index
            if {$k == 0} {
                set ok [regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> number value]
                set ok [expr {$ok && $number == $point}]
            } else {
                set ok [regexp {^\s+(\S+)\s*$} $line -> value]
            }
            if {!$ok || ![string is double -strict $value]} {
                ::chimatch::fail "$path: cannot read value line $index '$line'"
            }
            lappend column($k) $value
        }
    }
    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns $column($k)
    }
    return [list $names $columns]
}

proc ::chimatch::tables::column {raw name} {
    lassign $raw names columns
    set position [lsearch -exact $names [string tolower $name]]
    if {$position < 0} {
        ::chimatch::fail "the ngspice output has no vector $name"
    }
    return [lindex $columns $position]
}

proc ::chimatch::tables::number {value} {
    if {$value eq "nan"} {return nan}
    return [format %.6g $value]
}

# table rows from the DC sweep; derivatives are central differences along VGS
proc ::chimatch::tables::dc_rows {raw config} {
    variable parameters
    set vgs [column $raw v(g)]
    set vds [column $raw v(d)]
    set step [dict get $config grid vgs_step]
    set inner 0
    foreach value $vgs {
        if {$inner > 0 && $value <= [lindex $vgs 0]} break
        incr inner
    }
    set points [llength $vgs]
    if {$inner < 5 || $points % $inner} {
        ::chimatch::fail "the DC sweep has $points points, not whole VGS sweeps of at least 5 points"
    }
    set rows {}
    foreach entry [instances $config] {
        lassign $entry name flavour length vsb
        set width [dict get $config devices $flavour.width]
        foreach parameter $parameters {
            set values($parameter) [column $raw "[model_path $name $flavour]\[$parameter\]"]
        }
        for {set start 0} {$start < $points} {incr start $inner} {
            for {set k 0} {$k < $inner} {incr k} {
                set at [expr {$start + $k}]
                foreach parameter $parameters {
                    set $parameter [expr {abs([lindex $values($parameter) $at])}]
                }
                set gmid nan
                set ft nan
                if {$id > 1e-15} {set gmid [expr {$gm / $id}]}
                if {$cgg > 0} {set ft [expr {$gm / (2 * acos(-1) * $cgg)}]}
                set d2 nan
                set d3 nan
                if {$k >= 1 && $k < $inner - 1} {
                    lassign [lmap offset {-1 0 1} {expr {abs([lindex $values(id) [expr {$at + $offset}]])}}] m1 c p1
                    set d2 [expr {($p1 - 2 * $c + $m1) / ($step * $step)}]
                }
                if {$k >= 2 && $k < $inner - 2} {
                    lassign [lmap offset {-2 -1 1 2} {expr {abs([lindex $values(id) [expr {$at + $offset}]])}}] m2 m1 p1 p2
                    set d3 [expr {($p2 - 2 * $p1 + 2 * $m1 - $m2) / (2 * $step ** 3)}]
                }
                set row [list $flavour $length $width $vsb \
                    [format %.4g [expr {abs([lindex $vds $at])}]] [format %.4g [expr {abs([lindex $vgs $at])}]]]
                foreach value [list $id $gm $gmbs $gds $cgs $cgd $cgg $capbd $capbs $vth $gmid $ft $d2 $d3 $cgso $cgdo] {
                    lappend row [number $value]
                }
                lappend rows $row
            }
        }
    }
    return $rows
}

proc ::chimatch::tables::write_table {path title header rows} {
    set handle [open $path w]
    puts $handle "# $title"
    puts $handle [join $header \t]
    foreach row $rows {
        puts $handle [join $row \t]
    }
    close $handle
}

proc ::chimatch::tables::dc_header {} {
    variable columns
    set header {}
    foreach {key label unused} $columns {
        lappend header $label
    }
    return $header
}

# single-device noise at a few gm/ID points, biased from the DC table
proc ::chimatch::tables::noise_deck {config corner biases} {
    set kit [::chimatch::require_kit $::chimatch::kit]
    set frequencies [lsort -real [dict get $config noise frequencies]]
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    set spacing 1e7
    set count [expr {round(($last - $first) / $spacing) + 1}]
    set lines [list "* chimatch noise table, corner [dict get $corner name]" \
        ".lib $kit/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".temp [dict get $corner temp]"]
    set index 0
    set analyses {}
    foreach bias $biases {
        lassign $bias flavour length gmid vgs
        set width [dict get $config devices $flavour.width]
        set vds [dict get $config noise vds]
        set sign [expr {[string match p* $flavour] ? -1 : 1}]
        set name xnoise$index
        lappend lines "vgate$index g$index 0 dc [expr {$sign * $vgs}] ac 1" \
            "vdrain$index s$index 0 [expr {$sign * $vds}]" \
            "vmeter$index s$index d$index 0" \
            "hout$index o$index 0 vmeter$index 1" \
            "$name d$index g$index 0 0 sky130_fd_pr__[model $flavour] w=$width l=$length nf=1"
        set device [string range [model_path $name $flavour] 1 end]
        # the spectrum is the plot before the integrated one that noise leaves current
        lappend analyses "noise v(o$index) vgate$index lin $count $first $last 1" "setplot previous"
        set echo "echo \"noise $index"
        set point 0
        foreach frequency $frequencies {
            set at [expr {round(($frequency - $first) / $spacing)}]
            lappend analyses "let total$point = onoise_spectrum\[$at\]^2" \
                "let flicker$point = onoise.$device.1overf\[$at\]^2"
            append echo " \$&total$point \$&flicker$point"
            incr point
        }
        lappend analyses "$echo\"" "destroy all"
        incr index
    }
    lappend lines ".control" "set num_threads=1" {*}$analyses ".endc" ".end"
    return [join $lines \n]
}

# noise lines of the log as index -> {total flicker total flicker ...}
proc ::chimatch::tables::noise_results {logfile count pairs} {
    set results [dict create]
    foreach line [split [::chimatch::read_text $logfile] \n] {
        if {![string match "noise *" $line]} continue
        set words [lrange $line 1 end]
        set index [lindex $words 0]
        set values [lrange $words 1 end]
        if {![string is integer -strict $index] || [llength $values] != 2 * $pairs} {
            ::chimatch::fail "$logfile: cannot read noise line '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value < 0} {
                ::chimatch::fail "$logfile: cannot read noise line '$line'"
            }
        }
        dict set results $index $values
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $results $index]} {
            ::chimatch::fail "$logfile: no noise result for point $index"
        }
    }
    return $results
}

# a fresh run folder holding one deck
proc ::chimatch::tables::deck_file {folder name text} {
    file delete -force $folder
    file mkdir $folder
    set deckfile [file join $folder $name]
    set handle [open $deckfile w]
    puts $handle $text
    close $handle
    return $deckfile
}

# runs ngspice decks, at most jobs at once, each in its own folder
proc ::chimatch::tables::run_decks {runs jobs} {
    variable pending
    variable finished
    set ngspice [::chimatch::require_tool ngspice]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::chimatch::fail "--jobs takes a whole number of at least 1, not '$jobs'"
    }
    set queue $runs
    set running 0
    set failures {}
    array unset finished
    set ::env(OMP_NUM_THREADS) 1
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue run]
            lassign $run deckfile
            set folder [file dirname $deckfile]
            set log [file join $folder ngspice.out]
            ::chimatch::sim::spiceinit $folder
            set here [pwd]
            cd $folder
            set pipe [open [list | $ngspice -b [file tail $deckfile] 2>@1] r]
            cd $here
            set output [open $log w]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::chimatch::tables::drain $pipe $output $deckfile]
            incr running
        }
        vwait ::chimatch::tables::finished(last)
        incr running -1
        set done $finished(last)
        lassign $done deckfile status
        if {$status ne "ok"} {
            lappend failures "$deckfile: $status"
        }
    }
    if {[llength $failures]} {
        ::chimatch::fail "ngspice failed: [join $failures {; }]"
    }
}

proc ::chimatch::tables::drain {pipe output deckfile} {
    variable finished
    puts -nonewline $output [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status ok
    if {[catch {close $pipe} message]} {
        set status "exit status [lindex $::errorCode end]"
    }
    close $output
    set log [::chimatch::read_text [file join [file dirname $deckfile] ngspice.out]]
    if {$status eq "ok"} {
        foreach pattern {{(?n)^Error.*$} {(?n)^.*could not find a valid modelname.*$} {(?n)^.*[Ff]atal.*$}} {
            if {[regexp $pattern $log found]} {
                set status "ngspice reported '$found'"
                break
            }
        }
    }
    set finished(last) [list $deckfile $status]
}

proc ::chimatch::tables::noise_header {} {
    return {device l[um] w[um] vds[V] gmid[1/V] vgs[V] id[A] gm[S] f[Hz] sid[A2/Hz] sid_flicker[A2/Hz] gamma}
}

# noise rows: gamma is the channel part of the density over 4kT gm
proc ::chimatch::tables::noise_rows {config corner biases results} {
    variable boltzmann
    set kelvin [expr {273.15 + [dict get $corner temp]}]
    set frequencies [lsort -real [dict get $config noise frequencies]]
    set rows {}
    set index 0
    foreach bias $biases {
        lassign $bias flavour length gmid vgs id gm
        set width [dict get $config devices $flavour.width]
        set values [dict get $results $index]
        foreach frequency $frequencies {total flicker} $values {
            set gamma [expr {($total - $flicker) / (4 * $boltzmann * $kelvin * $gm)}]
            lappend rows [list $flavour $length $width [dict get $config noise vds] $gmid \
                [format %.4g $vgs] [number $id] [number $gm] [number $frequency] \
                [number $total] [number $flicker] [format %.4g $gamma]]
        }
        incr index
    }
    return $rows
}

# every corner: one DC sweep, its table, then the noise run biased from it
proc ::chimatch::tables::build {args} {
    set options [dict create jobs 1 corners {} config {} folder [folder] kit $::chimatch::kit]
    foreach {key value} $args {
        set name [string trimleft $key -]
        if {![dict exists $options $name]} {
            ::chimatch::fail "unknown option $key"
        }
        dict set options $name $value
    }
    ::chimatch::require_kit [dict get $options kit]
    set config [config [dict get $options config]]
    set corners [::chimatch::sim::corners]
    set names [dict get $options corners]
    if {$names eq {}} {
        set names [dict keys $corners]
    }
    set out [dict get $options folder]
    file mkdir $out

    set runs {}
    foreach name $names {
        if {![dict exists $corners $name]} {
            ::chimatch::fail "unknown corner $name (known: [dict keys $corners])"
        }
        lappend runs [list [deck_file [file join $out run_dc_$name] dc.sp [dc_deck $config [dict get $corners $name]]]]
        if {[dict size [dict get $config resistors]]} {
            lappend runs [list [deck_file [file join $out run_resistors_$name] resistors.sp \
                [resistor_deck $config [dict get $corners $name]]]]
        }
        if {[dict size [dict get $config capacitors]]} {
            lappend runs [list [deck_file [file join $out run_capacitors_$name] capacitors.sp \
                [capacitor_deck $config [dict get $corners $name]]]]
        }
    }
    set started [clock milliseconds]
    run_decks $runs [dict get $options jobs]

    set noise_runs {}
    foreach name $names {
        set corner [dict get $corners $name]
        set raw [read_raw [file join $out run_dc_$name dc.raw]]
        set rows [dc_rows $raw $config]
        set title "chimatch device table, corner $name ([dict get $corner process], [dict get $corner temp] C), written by chimatch tables"
        write_table [file join $out $name.tsv] $title [dc_header] $rows

        set table [::chimatch::lookup::from_rows $rows]
        set biases {}
        foreach key [lsort [dict keys [dict get $config devices] *.lengths]] {
            set flavour [string range $key 0 end-8]
            foreach length [dict get $config devices $key] {
                # a gm/ID above the device's peak has no bias, so it is left out,
                # and the lookup fails for a device that needs it
                set point [list $flavour $length 0.0 [dict get $config noise vds]]
                set peak [::chimatch::lookup::peak_gmid $table {*}$point]
                foreach gmid [dict get $config noise gmid] {
                    if {$gmid > $peak} continue
                    set vgs [::chimatch::lookup::vgs_for_gmid $table {*}$point $gmid]
                    set id [::chimatch::lookup::value $table {*}$point $vgs id]
                    set gm [::chimatch::lookup::value $table {*}$point $vgs gm]
                    lappend biases [list $flavour $length $gmid $vgs $id $gm]
                }
            }
        }
        set biasing($name) $biases
        lappend noise_runs [list [deck_file [file join $out run_noise_$name] noise.sp [noise_deck $config $corner $biases]]]
    }
    run_decks $noise_runs [dict get $options jobs]

    foreach name $names {
        set corner [dict get $corners $name]
        set pairs [llength [dict get $config noise frequencies]]
        set results [noise_results [file join $out run_noise_$name ngspice.out] [llength $biasing($name)] $pairs]
        set title "chimatch noise table, corner $name ([dict get $corner process], [dict get $corner temp] C), written by chimatch tables"
        write_table [file join $out noise_$name.tsv] $title [noise_header] \
            [noise_rows $config $corner $biasing($name) $results]
        if {[dict size [dict get $config resistors]]} {
            set title "chimatch resistor table, corner $name ([dict get $corner process], [dict get $corner temp] C), written by chimatch tables"
            write_table [file join $out resistors_$name.tsv] $title [resistor_header] \
                [resistor_rows $config [file join $out run_resistors_$name ngspice.out]]
        }
        if {[dict size [dict get $config capacitors]]} {
            set title "chimatch capacitor table, corner $name ([dict get $corner process], [dict get $corner temp] C), written by chimatch tables"
            write_table [file join $out capacitors_$name.tsv] $title [capacitor_header] \
                [capacitor_rows $config [file join $out run_capacitors_$name ngspice.out]]
        }
    }
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}
