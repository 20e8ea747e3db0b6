source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch cancellation]
set corner [chimatch::sim::corner tt_27]
set kelvin [expr {273.15 + [dict get $corner temp]}]
set boltzmann 1.380649e-23
set rs 50.0
set rl 50.0
set frequencies {200 2e8 600 6e8 1200 1.2e9}

# tolerances, set from what the equations leave out (see the sizing manual)
set gain_tolerance 0.10
set phase_tolerance 10.0
set ratio_tolerance 0.15
set ratio_phase_tolerance 15.0
set nf_tolerance 0.5
set m2_cut_db 10.0
set inductor_noise_tolerance 0.30
set inductor_share_cut 0.10

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# copy of the netlist with each text replaced once; a missing text is an error
proc rewrite {source target replacements} {
    set text [read_file $source]
    foreach {from to} $replacements {
        set at [string first $from $text]
        if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
            error "'$from' does not occur exactly once in $source"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    write_file $target $text
    return $target
}

# instance line of the block's netlist: model and sizes
proc instance {netlist name} {
    foreach line [split [read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            set sizes [lsearch -all -inline -glob [lrange $words 1 end] *=*]
            set nets [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            return [list [lindex $nets end] $sizes]
        }
    }
    error "no instance $name in $netlist"
}

proc figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "the run printed no $name, see [dict get $run log]"
    }
    return [dict get $figures $name]
}

proc complex_figure {run prefix point} {
    return [list [figure $run ${prefix}_re_$point] [figure $run ${prefix}_im_$point]]
}

proc subtract {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc phase_difference {a b} {
    set difference [expr {$a - $b}]
    while {$difference > 180} {set difference [expr {$difference - 360}]}
    while {$difference <= -180} {set difference [expr {$difference + 360}]}
    return $difference
}

# block netlist and the two copies of this case
set netlist_folder [file join $folder netlist]
file mkdir $netlist_folder
set built [run sh xschem/netlist.sh $netlist_folder]
set netlist [file join $netlist_folder chimatch_lna.spice]
set setup_error {}
if {[catch {
    if {[lindex $built 0] != 0} {
        error "netlist.sh failed: [lindex $built 1]"
    }
    # the CS path off: C3 and C4 return to the sources of M3 and M4 instead of in
    set off_netlist [rewrite $netlist [file join $folder chimatch_lna_off.spice] {
        {XC3 in g3 } {XC3 vss g3 }
        {XC4 in g4 } {XC4 vdd g4 }
    }]
    set probe_netlist [rewrite $netlist [file join $folder chimatch_lna_probe.spice] [list \
        ".subckt chimatch_lna in out vdd vss\n" \
        ".subckt chimatch_lna in out vdd vss\niprobe vss d3 dc 0 ac 1\n"]]

    set bench [file join $cases cancellation_paths.sp]
    set on [chimatch::sim::run $bench $netlist tt_27 [file join $folder on]]
    set off [chimatch::sim::run $bench $off_netlist tt_27 [file join $folder off]]
    set probe [chimatch::sim::run [file join $cases cancellation_probe.sp] $probe_netlist tt_27 [file join $folder probe]]

    # each device alone, held at its node voltages from the on run
    set nodes {vdd vdd vss 0 in in out out g1 g1 g2 g2 d2 d2 g3 g3 g4 g4 d3 d3 vbn vbn s12 s12}
    set devices {
        m1 {g2 g1 vss vss} m2 {d2 g2 in vss} m3 {d3 g3 vss vss} m4 {d3 g4 vdd vdd}
        m5 {out d3 vss vss} m6 {vdd d2 out vss} m12 {in vbn s12 vss}
        m7 {x x vdd vdd} m8 {x d3 vss vss} m9 {d3 y s9 vss} m10 {y x vdd vdd} m11 {z z vss vss}
    }
    set elements {}
    set operating {}
    set analyses {}
    foreach {device pins} $devices {
        lassign [instance $netlist X[string toupper $device]] model sizes
        foreach pin $pins role {d g s b} {
            set level [expr {$pin eq "vss" ? 0.0 : [figure $on v_$pin]}]
            lappend elements "v${role}_$device ${role}_$device 0 dc $level[expr {$role eq "g" ? " ac 1" : ""}]"
        }
        lappend elements "vmeter_$device d_$device dm_$device 0" \
            "hout_$device o_$device 0 vmeter_$device 1" \
            "x_$device dm_$device g_$device s_$device b_$device $model [join $sizes]"
        lappend operating "let gm_$device = @m.x_$device.m$model\[gm\]" "print gm_$device"
        lappend analyses "noise v(o_$device) vg_$device lin 111 0.1e9 1.2e9 1" "setplot previous"
        foreach {point frequency} $::frequencies {
            set at [expr {round(($frequency - 1e8) / 1e7)}]
            lappend analyses "let total_${device}_$point = onoise_spectrum\[$at\]^2" \
                "let flicker_${device}_$point = onoise.m.x_$device.m$model.1overf\[$at\]^2" \
                "print total_${device}_$point flicker_${device}_$point"
        }
        lappend analyses "destroy all"
    }
    # the active inductor's port held at the level of d3: its short-circuit noise current
    lappend elements "vport port 0 dc [figure $on v_d3]" "vmeter_ai port port_ai 0" \
        "hout_ai o_ai 0 vmeter_ai 1" "x_ai port_ai vdd 0 active_inductor"
    lappend analyses "noise v(o_ai) vdummy lin 111 0.1e9 1.2e9 1" "setplot previous"
    foreach {point frequency} $::frequencies {
        set at [expr {round(($frequency - 1e8) / 1e7)}]
        lappend analyses "let total_ai_$point = onoise_spectrum\[$at\]^2" "print total_ai_$point"
    }
    # small-signal values of the inductor at that port level
    foreach device {m7 m8 m9 m10 m11} {
        lassign [instance $netlist X[string toupper $device]] model sizes
        set names {}
        foreach {name parameter} {id id gm gm gmb gmbs gds gds cgs cgs cgso cgso cgd cgd cgdo cgdo cgb cgb cbd capbd} {
            lappend operating "let ai_${name}_$device = @m.x_ai.x$device.m$model\[$parameter\]"
            lappend names ai_${name}_$device
        }
        lappend operating "print [join $names]"
    }
    foreach name {r5 r6} {
        lappend operating "let ai_$name = @r.x_ai.x$name.x0.rbody\[resistance\] + @r.x_ai.x$name.x0.rhead\[resistance\]"
    }
    # R6 puts half of its poly-to-substrate capacitance on y
    lappend operating "let ai_cx = @c.x_ai.xcx.c1\[capacitance\]" \
        "let ai_cr6 = @c.x_ai.xr6.x0.xc0.c0\[capacitance\]" "print ai_r5 ai_r6 ai_cx ai_cr6"
    # bias resistors of the CS pair, measured with 1 mV across, where the block holds them
    foreach name {R4 R8} {
        lassign [instance $netlist X$name] model sizes
        set label [string tolower $name]
        lappend elements "vr_$label r_$label 0 dc 1e-3" "x_$label r_$label 0 0 $model [join $sizes]"
        lappend operating "let $label = -1e-3/i(vr_$label)" "print $label"
    }
    set template [read_file [file join $cases cancellation_devices.sp]]
    set devices_bench [file join $folder devices_bench.sp]
    write_file $devices_bench [string map [list {{elements}} [join $elements \n] \
        {{operating}} [join $operating \n] {{analyses}} [join $analyses \n]] $template]
    set single [chimatch::sim::run $devices_bench $netlist tt_27 [file join $folder devices]]
} message]} {
    set setup_error $message
}

proc value {name} {
    return [figure $::on $name]
}

# drain noise over 4kT gm, channel part only, and its flicker share
proc gamma {device point} {
    set total [figure $::single total_${device}_$point]
    set flicker [figure $::single flicker_${device}_$point]
    return [expr {($total - $flicker) / (4 * $::boltzmann * $::kelvin * [value gm[string range $device 1 end]])}]
}

proc ai {name} {
    return [figure $::single ai_$name]
}

proc flicker_share {device point} {
    set total [figure $::single total_${device}_$point]
    set flicker [figure $::single flicker_${device}_$point]
    return [expr {$flicker / ($total - $flicker)}]
}

# predictions and measurements at the three points
if {$setup_error eq {}} {
    if {[catch {
        # node capacitances from the .op, with Miller factors at low frequency
        set boost [expr {[value gm1] * [value r1] / (1 + [value gds1] * [value r1])}]
        set drive [expr {[value gm2] * (1 + $boost) + [value gmb2]}]
        set d2_gain [expr {($drive + [value gds2]) / (1 / [value r3] + [value gds2])}]
        set follower [expr {[value gm6] / ([value gm6] + [value gmb6] + [value gds6] + 1 / $rl + [value gds5])}]
        set cg2 [expr {([value cgs2] + [value cgd1]) * (1 + 1 / $boost) + [value cgd2] * (1 + $d2_gain / $boost)
            + [value cgb2] + [value cbd1]}]
        set cd2 [expr {[value cgd2] * (1 + $boost / $d2_gain) + [value cbd2] + [value cgd6]
            + [value cgs6] * (1 - $follower)}]
        set cout [expr {[value cbd5] + [value cbs6] + [value cgd5]}]
        set cg_arguments [list gm1 [value gm1] r1 [value r1] gds1 [value gds1] gm2 [value gm2] \
            gmb2 [value gmb2] gds2 [value gds2] r3 [value r3]]
        set out_arguments [list gm6 [value gm6] gmb6 [value gmb6] gds6 [value gds6] rl $rl \
            gds5 [value gds5] cout $cout]

        # input conductance of the boosted CG stage under its drain load, with the sink beside it
        set gin [expr {($drive + [value gds2]) / (1 + [value gds2] * [value r3])
            + [value gds12] / (1 + ([value gm12] + [value gmb12]) * [value r12])}]
        lassign [list [value vin_re_600] [value vin_im_600]] vr vi
        set measured_yin [chimatch::paths::divide [list [expr {1 - $vr}] [expr {-$vi}]] \
            [list [expr {$rs * $vr}] [expr {$rs * $vi}]] "v(in)"]

        foreach {point frequency} $frequencies {
            set zd3 [complex_figure $probe zd3 $point]
            set cg_predicted [chimatch::paths::cg_gain f $frequency {*}$cg_arguments cg2 $cg2 cd2 $cd2 \
                {*}$out_arguments]
            set cs_predicted [chimatch::paths::cs_gain f $frequency gm3 [value gm3] gm4 [value gm4] \
                zd3 $zd3 gm5 [value gm5] {*}$out_arguments]
            set on_gain [complex_figure $on gain $point]
            set cg_measured [complex_figure $off gain $point]
            set cs_measured [subtract $on_gain $cg_measured]
            dict set result $point cg [list $cg_predicted $cg_measured]
            dict set result $point cs [list $cs_predicted $cs_measured]
            dict set result $point ratio [list \
                [chimatch::paths::ratio cs $cs_predicted cg $cg_predicted] \
                [chimatch::paths::ratio cs $cs_measured cg $cg_measured]]
            dict set result $point needed [chimatch::paths::cancelling_transconductance f $frequency \
                {*}$cg_arguments cg2 $cg2 cd2 $cd2 gm5 [value gm5] gm6 [value gm6] zd3 $zd3]
            set delta [chimatch::paths::mismatch cs $cs_predicted cg $cg_predicted]
            dict set result $point delta $delta

            # noise terms
            set common [list rs $rs gin $gin delta $delta]
            set pair [chimatch::noisefactor::cs_pair gamma3 [gamma m3 $point] gm3 [value gm3] \
                gamma4 [gamma m4 $point] gm4 [value gm4] {*}$common temperature $kelvin]
            set pair_flicker [expr {([figure $single flicker_m3_200] + [figure $single flicker_m4_200])
                / ([figure $single total_m3_200] - [figure $single flicker_m3_200]
                + [figure $single total_m4_200] - [figure $single flicker_m4_200])}]
            set flicker [chimatch::noisefactor::flicker channel $pair ratio $pair_flicker at 2e8 f $frequency]
            set load [chimatch::noisefactor::r3 r3 [value r3] gm1 [value gm1] r1 [value r1] \
                gds1 [value gds1] gm2 [value gm2] gmb2 [value gmb2] gds2 [value gds2] {*}$common \
                temperature $kelvin]
            set inductor [chimatch::noisefactor::active_inductor density [figure $single total_ai_$point] \
                gm3 [value gm3] gm4 [value gm4] {*}$common]
            set output [chimatch::noisefactor::output_stage f $frequency gamma5 [gamma m5 $point] \
                gm5 [value gm5] gamma6 [gamma m6 $point] gm6 [value gm6] rl $rl cd2 $cd2 \
                {*}$cg_arguments {*}$common temperature $kelvin]
            set bias 0.0
            foreach {resistor capacitor gate device} {r4 c3 cgg3 gm3 r8 c4 cgg4 gm4} {
                set bias [expr {$bias + [chimatch::noisefactor::bias_resistor f $frequency \
                    r [figure $single $resistor] c [value $capacitor] cgate [value $gate] \
                    gm [value $device] gm3 [value gm3] gm4 [value gm4] {*}$common temperature $kelvin]}]
            }
            set sink [chimatch::noisefactor::input_sink gamma12 [gamma m12 $point] gm12 [value gm12] \
                gmb12 [value gmb12] r12 [value r12] rs $rs temperature $kelvin]
            set uncancelled_arguments [list gm1 [value gm1] r1 [value r1] gds1 [value gds1] \
                gm2 [value gm2] rs $rs temperature $kelvin]
            set unc [chimatch::noisefactor::uncancelled gamma1 [gamma m1 $point] \
                gamma2 [gamma m2 $point] {*}$uncancelled_arguments]
            # M1's flicker rides on its part of the residual
            set m1_part [expr {$unc - [chimatch::noisefactor::uncancelled gamma1 0 \
                gamma2 [gamma m2 $point] {*}$uncancelled_arguments]}]
            set residual [chimatch::noisefactor::residual uncancelled $unc delta $delta]
            set m1_flicker [chimatch::noisefactor::flicker channel \
                [chimatch::noisefactor::residual uncancelled $m1_part delta $delta] \
                ratio [flicker_share m1 200] at 2e8 f $frequency]
            set factor [chimatch::noisefactor::factor $pair $flicker $load $inductor $output $bias \
                $sink $residual $m1_flicker]
            dict set result $point terms [dict create pair [expr {$pair + $flicker}] r3 $load \
                inductor $inductor output $output bias $bias sink $sink \
                residual [expr {$residual + $m1_flicker}] unc $unc]
            dict set result $point nf [list [chimatch::noisefactor::figure factor $factor] [value nf_$point]]
        }

        # the active inductor at 0.6 GHz, from the small-signal values of the devices bench
        foreach device {m7 m8 m9 m10 m11} {
            set cgs($device) [expr {abs([ai cgs_$device]) + [ai cgso_$device]}]
            set cgd($device) [expr {abs([ai cgd_$device]) + [ai cgdo_$device]}]
            set cgb($device) [expr {abs([ai cgb_$device])}]
            # inductor_noise has no flicker term, so each gamma carries the device's flicker share at 0.6 GHz
            set ai_gamma($device) [expr {[gamma $device 600] * (1 + [flicker_share $device 600])}]
        }
        set ry [chimatch::inductor::load_y [dict create r6 [ai r6] gm11 [ai gm_m11] gds11 [ai gds_m11] \
            gds10 [ai gds_m10]]]
        set swing [expr {[ai gm_m10] * $ry}]
        set ct [expr {[ai cx] + $cgs(m7) + $cgb(m7) + [ai cbd_m7] + $cgd(m8) + [ai cbd_m8]
            + $cgs(m10) + $cgb(m10) + $cgd(m10) * (1 + $swing)}]
        set cy [expr {[chimatch::inductor::node_y_capacitance cgs9 $cgs(m9) cgb9 $cgb(m9) cgd9 $cgd(m9) \
            gm9 [ai gm_m9] gmb9 [ai gmb_m9] gds9 [ai gds_m9] r5 [ai r5] cdb10 [ai cbd_m10] \
            cgd10 [expr {$cgd(m10) * (1 + 1 / $swing)}]] + [ai cr6]}]
        set ai_arguments [list f 6e8 temperature $kelvin r5 [ai r5] r6 [ai r6] ct $ct cy $cy]
        foreach device {m7 m8 m9 m10 m11} {
            set number [string range $device 1 end]
            lappend ai_arguments gm$number [ai gm_$device] gds$number [ai gds_$device] gamma$number $ai_gamma($device)
        }
        lappend ai_arguments gmb9 [ai gmb_m9] gmb11 [ai gmb_m11]
        set ai_noise [chimatch::noisefactor::inductor_noise {*}$ai_arguments]
        set ai_sources {m7 m8 m9 m10 m11 r5 r6}
        set ai_terms [dict create]
        foreach source [concat $ai_sources total] {
            dict set ai_terms $source [chimatch::noisefactor::active_inductor density [dict get $ai_noise $source] \
                gm3 [value gm3] gm4 [value gm4] rs $rs gin $gin delta [dict get $result 600 delta]]
        }

        # the noise table's gamma and flicker share at each device's gm/ID, for comparison only
        set noise_table [chimatch::lookup::noise tt_27]
        foreach device {m7 m8 m9 m10 m11} {
            lassign [instance $netlist X[string toupper $device]] model sizes
            set size [dict create]
            foreach setting $sizes {
                lassign [split $setting =] key number
                dict set size [string tolower $key] $number
            }
            set flavour [string map {sky130_fd_pr__ {}} $model]
            set finger [expr {[dict get $size w] / [dict get $size nf]}]
            if {abs($finger - 5.0) > 1e-9} {
                append flavour @[format %g $finger]
            }
            set ai_gmid($device) [expr {[ai gm_$device] / [ai id_$device]}]
            set ai_table($device) [chimatch::lookup::gamma $noise_table $flavour [dict get $size l] $ai_gmid($device) 6e8]
        }
    } message]} {
        set setup_error $message
    }
}

# printed tables
if {$setup_error eq {}} {
    puts "cancellation case at tt_27, block netlist with ideal 50 ohm source and load"
    puts [format "input conductance %.2f mS from the devices, Re(Yin) %.2f mS from v(in) at 0.6 GHz" \
        [expr {$gin * 1e3}] [expr {[lindex $measured_yin 0] * 1e3}]]
    puts [format "gm3 + gm4 %.2f mS, g2 node %.1f fF, d2 node %.1f fF, out node %.1f fF" \
        [expr {([value gm3] + [value gm4]) * 1e3}] [expr {$cg2 * 1e15}] [expr {$cd2 * 1e15}] [expr {$cout * 1e15}]]
    puts "\nM2 output noise (V^2/Hz)"
    puts [format "%-8s %-12s %-12s %s" GHz "CS on" "CS off" "cut dB"]
    foreach {point frequency} $frequencies {
        set m2_on [figure $on m2_$point]
        set m2_off [figure $off m2_$point]
        puts [format "%-8.1f %-12.4g %-12.4g %.1f" [expr {$frequency / 1e9}] $m2_on $m2_off \
            [expr {10 * log10($m2_off / $m2_on)}]]
    }
    foreach {key title} {cg "CG path gain in to out" cs "CS path gain in to out" ratio "CS/CG ratio"} {
        puts "\n$title"
        puts [format "%-8s %-10s %-10s %-10s %-10s %s" GHz "|pred|" "|sim|" "deg pred" "deg sim" "error"]
        foreach {point frequency} $frequencies {
            lassign [dict get $result $point $key] predicted measured
            lassign [chimatch::paths::polar $predicted] pm pp
            lassign [chimatch::paths::polar $measured] mm mp
            puts [format "%-8.1f %-10.4f %-10.4f %-10.2f %-10.2f %+.1f %%, %+.1f deg" \
                [expr {$frequency / 1e9}] $pm $mm $pp $mp [expr {($pm / $mm - 1) * 100}] \
                [phase_difference $pp $mp]]
        }
    }
    puts "\ncancelling gm3 + gm4 (mS) and predicted mismatch delta"
    foreach {point frequency} $frequencies {
        lassign [chimatch::paths::polar [dict get $result $point delta]] dm dp
        puts [format "%-8.1f %-10.2f |delta| %.3f at %.1f deg" [expr {$frequency / 1e9}] \
            [expr {[dict get $result $point needed] * 1e3}] $dm $dp]
    }
    puts "\nnoise factor terms, predicted against the on run's share over the source"
    puts [format "%-8s %-10s %-10s %-10s %-10s %-10s %-10s %-10s %-10s" GHz pair R3 inductor output sink residual bias F_unc]
    foreach {point frequency} $frequencies {
        set terms [dict get $result $point terms]
        puts [format "%-8.1f %-10.4f %-10.4f %-10.4f %-10.4f %-10.4f %-10.4f %-10.2g %-10.3f" \
            [expr {$frequency / 1e9}] {*}[lmap key {pair r3 inductor output sink residual bias unc} {dict get $terms $key}]]
        puts [format "%-8s %-10.4f %-10.4f %-10.4f %-10.4f %-10.4f %-10.4f %-10s" sim \
            [value f_pair_$point] [value f_r3_$point] [value f_inductor_$point] [value f_output_$point] \
            [value f_sink_$point] [expr {[value f_m1_$point] + [value f_m2_$point] + [value f_r1_$point]}] -]
    }
    puts [format "\nactive inductor at 0.6 GHz, port held at %.3f V: Ry %.0f ohm, ct %.1f fF, cy %.1f fF" \
        [value v_d3] $ry [expr {$ct * 1e15}] [expr {$cy * 1e15}]]
    puts "gamma and flicker share measured at the block's bias, beside the noise table's at vds 0.9 V"
    puts [format "%-7s %-6s %-7s %-7s %-8s %-8s %-11s %-9s %-9s %s" source gm/ID gamma table flicker table \
        "A^2/Hz" "F pred" "F sim" "share"]
    foreach source [concat $ai_sources total] {
        set measured [value [expr {$source eq "total" ? "f_inductor_600" : "f_ai_${source}_600"}]]
        set columns [list - - - - -]
        if {[info exists ai_gmid($source)]} {
            set columns [list [format %.1f $ai_gmid($source)] [format %.3f [gamma $source 600]] \
                [format %.3f [dict get $ai_table($source) gamma]] [format %.3f [flicker_share $source 600]] \
                [format %.3f [dict get $ai_table($source) flicker]]]
        }
        puts [format "%-7s %-6s %-7s %-7s %-8s %-8s %-11.4g %-9.4f %-9.4f %.1f %%" $source {*}$columns \
            [dict get $ai_noise $source] [dict get $ai_terms $source] $measured \
            [expr {100 * $measured / [value f_inductor_600]}]]
    }
    puts [format "short-circuit total at the port: predicted %.4g, measured %.4g A^2/Hz" \
        [dict get $ai_noise total] [figure $single total_ai_600]]

    puts "\nNF (dB)"
    puts [format "%-8s %-10s %-10s %s" GHz predicted sim error]
    foreach {point frequency} $frequencies {
        lassign [dict get $result $point nf] predicted measured
        puts [format "%-8.1f %-10.2f %-10.2f %+.2f" [expr {$frequency / 1e9}] $predicted $measured \
            [expr {$predicted - $measured}]]
    }
    puts ""
}

proc ready {} {
    if {$::setup_error ne {}} {
        error "the cancellation case did not run: $::setup_error"
    }
}

test cancellation-1.1 "M2's output noise falls by at least $m2_cut_db dB at 0.6 GHz with the CS path on" -body {
    ready
    set cut [expr {10 * log10([figure $off m2_600] / [figure $on m2_600])}]
    expr {$cut >= $m2_cut_db ? "ok" : [format "cut %.1f dB" $cut]}
} -result ok

foreach {key name} {cg "CG path gain" cs "CS path gain"} {
    foreach {point frequency} $frequencies {
        test cancellation-2.$key.$point "$name at $point MHz within [expr {$gain_tolerance * 100}] % and $phase_tolerance degrees" -body {
            ready
            lassign [dict get $result $point $key] predicted measured
            lassign [chimatch::paths::polar $predicted] pm pp
            lassign [chimatch::paths::polar $measured] mm mp
            set error [expr {abs($pm / $mm - 1)}]
            set phase [expr {abs([phase_difference $pp $mp])}]
            expr {$error <= $gain_tolerance && $phase <= $phase_tolerance ? "ok"
                : [format "%.1f %% and %.1f degrees off" [expr {$error * 100}] $phase]}
        } -result ok
    }
}

foreach {point frequency} $frequencies {
    test cancellation-3.$point "CS/CG ratio at $point MHz within [expr {$ratio_tolerance * 100}] % and $ratio_phase_tolerance degrees" -body {
        ready
        lassign [dict get $result $point ratio] predicted measured
        lassign [chimatch::paths::polar $predicted] pm pp
        lassign [chimatch::paths::polar $measured] mm mp
        set error [expr {abs($pm / $mm - 1)}]
        set phase [expr {abs([phase_difference $pp $mp])}]
        expr {$error <= $ratio_tolerance && $phase <= $ratio_phase_tolerance ? "ok"
            : [format "%.1f %% and %.1f degrees off" [expr {$error * 100}] $phase]}
    } -result ok
}

test cancellation-5.total "inductor_noise's total at 0.6 GHz within [expr {$inductor_noise_tolerance * 100}] % of the port's short-circuit noise" -body {
    ready
    set predicted [dict get $ai_noise total]
    set measured [figure $single total_ai_600]
    set error [expr {abs($predicted / $measured - 1)}]
    expr {$error <= $inductor_noise_tolerance ? "ok"
        : [format "predicted %.4g, measured %.4g A^2/Hz, %+.1f %%" $predicted $measured [expr {($predicted / $measured - 1) * 100}]]}
} -result ok

# a source is compared where it carries at least the cut of the inductor's share in the block
set ai_compared {m7 m8 m9 m10 m11 r5 r6}
if {$setup_error eq {}} {
    set ai_compared [lmap source $ai_compared {
        if {[value f_ai_${source}_600] < $inductor_share_cut * [value f_inductor_600]} continue
        set source
    }]
    puts "sources compared at 0.6 GHz (at least [expr {$inductor_share_cut * 100}] % of the inductor's share): $ai_compared"
}
foreach source $ai_compared {
    test cancellation-5.$source "$source's noise factor term at 0.6 GHz within [expr {$inductor_noise_tolerance * 100}] % of its share in the block" -body {
        ready
        set predicted [dict get $ai_terms $source]
        set measured [value f_ai_${source}_600]
        set error [expr {abs($predicted / $measured - 1)}]
        expr {$error <= $inductor_noise_tolerance ? "ok"
            : [format "predicted %.4f, measured %.4f, %+.1f %%" $predicted $measured [expr {($predicted / $measured - 1) * 100}]]}
    } -result ok
}

test cancellation-5.sum "the inductor's noise factor term at 0.6 GHz within [expr {$inductor_noise_tolerance * 100}] % of its share in the block" -body {
    ready
    set predicted [dict get $ai_terms total]
    set measured [value f_inductor_600]
    set error [expr {abs($predicted / $measured - 1)}]
    expr {$error <= $inductor_noise_tolerance ? "ok"
        : [format "predicted %.4f, measured %.4f, %+.1f %%" $predicted $measured [expr {($predicted / $measured - 1) * 100}]]}
} -result ok

foreach {point frequency} $frequencies {
    test cancellation-4.$point "NF at $point MHz within $nf_tolerance dB of the noise factor" -body {
        ready
        lassign [dict get $result $point nf] predicted measured
        set error [expr {abs($predicted - $measured)}]
        expr {$error <= $nf_tolerance ? "ok" : [format "%.2f dB off" $error]}
    } -result ok
}

cleanupTests
