source [file join [file dirname [file normalize [info script]]] common.tcl]

proc states {rows} {
    lmap row $rows {lindex [chimatch::check::judge $row] end}
}

# tolerances, a case just inside and just past each side
test check-judge-1 {gm within 10 % of the .op holds and just past it misses, on both sides} -body {
    states {{M1.gm gm 1.0999e-3 1e-3} {M1.gm gm 1.1001e-3 1e-3} {M1.gm gm 0.9001e-3 1e-3} {M1.gm gm 0.8999e-3 1e-3}}
} -result {held missed held missed}

test check-judge-2 {a branch current within 10 % holds and just past it misses, on both sides} -body {
    states {{M4.id id 1.0999e-3 1e-3} {M4.id id 1.1001e-3 1e-3} {M4.id id 0.9001e-3 1e-3} {M4.id id 0.8999e-3 1e-3}}
} -result {held missed held missed}

test check-judge-3 {the supply current within 10 % holds and just past it misses, on both sides} -body {
    states {{idd idd 4.3999e-3 4e-3} {idd idd 4.4001e-3 4e-3} {idd idd 3.6001e-3 4e-3} {idd idd 3.5999e-3 4e-3}}
} -result {held missed held missed}

test check-judge-4 {a net within 50 mV holds and just past it misses, on both sides} -body {
    states {{v(d3) v 0.7499 0.7} {v(d3) v 0.7501 0.7} {v(d3) v 0.6501 0.7} {v(d3) v 0.6499 0.7}}
} -result {held missed held missed}

test check-judge-5 {a device that carries nothing holds below the floor and misses above it} -body {
    states {{MDEC.id id 0.0 1e-12} {MDEC.gm gm 0.0 0.9e-6} {MDEC.gm gm 0.0 1.1e-6}}
} -result {held held missed}

test check-judge-6 {the difference of a current is relative and signed, of a net in volts} -body {
    lmap row {{M4.id id 1.05e-3 1e-3} {M4.id id 0.95e-3 1e-3} {v(d3) v 0.68 0.7}} {
        format %.4f [lindex [chimatch::check::judge $row] 4]
    }
} -result {0.0500 -0.0500 -0.0200}

test check-judge-7 {a figure that is not a number fails} -body {
    chimatch::check::judge {M4.id id 1.0e-3 1.0e-3x}
} -returnCodes error -errorCode CHIMATCH -result {check: M4.id has a value that is not a number (1.0e-3x)}

test check-judge-8 {a figure of a kind without a tolerance fails} -body {
    chimatch::check::judge {M4.gds gds 1e-4 1e-4}
} -returnCodes error -errorCode CHIMATCH -result {check: no tolerance for figures of kind gds}

test check-judge-9 {S21 within 2 dB holds and just past it misses, on both sides} -body {
    states {{s21(0.6GHz) s21 17.9999 16.0} {s21(0.6GHz) s21 18.0001 16.0} {s21(0.6GHz) s21 14.0001 16.0} {s21(0.6GHz) s21 13.9999 16.0}}
} -result {held missed held missed}

test check-judge-10 {S11 within 3 dB holds and just past it misses, on both sides} -body {
    states {{s11(0.1GHz) s11 -11.0001 -14.0} {s11(0.1GHz) s11 -10.9999 -14.0} {s11(0.1GHz) s11 -16.9999 -14.0} {s11(0.1GHz) s11 -17.0001 -14.0}}
} -result {held missed held missed}

test check-judge-11 {NF within 0.5 dB holds and just past it misses, on both sides} -body {
    states {{nf(0.6GHz) nf 5.4999 5.0} {nf(0.6GHz) nf 5.5001 5.0} {nf(0.6GHz) nf 4.5001 5.0} {nf(0.6GHz) nf 4.4999 5.0}}
} -result {held missed held missed}

test check-judge-12 {IIP3 within 3 dB holds and just past it misses, on both sides} -body {
    states {{iip3 iip3 -9.0001 -12.0} {iip3 iip3 -8.9999 -12.0} {iip3 iip3 -14.9999 -12.0} {iip3 iip3 -15.0001 -12.0}}
} -result {held missed held missed}

test check-judge-13 {the difference of a dB figure is the prediction less the simulation, in dB} -body {
    lmap row {{s21(0.6GHz) s21 14.0 15.5} {nf(0.2GHz) nf 5.2 5.0} {iip3 iip3 -10.0 -12.77}} {
        format %.2f [lindex [chimatch::check::judge $row] 4]
    }
} -result {-1.50 0.20 2.77}

test check-judge-14 {a NaN figure fails} -body {
    chimatch::check::judge {nf(0.6GHz) nf NaN 5.0}
} -returnCodes error -errorCode CHIMATCH -result {check: nf(0.6GHz) has a value that is not a number (NaN)}

test check-judge-15 {a figure in words fails} -body {
    chimatch::check::judge {s11(0.1GHz) s11 -12.0 low}
} -returnCodes error -errorCode CHIMATCH -result {check: s11(0.1GHz) has a value that is not a number (low)}

test check-judge-16 {an infinite figure fails} -body {
    chimatch::check::judge {iip3 iip3 -10.0 -Inf}
} -returnCodes error -errorCode CHIMATCH -result {check: iip3 has a value that is not a number (-Inf)}

# worst figure, both orders
set judged [lmap row {{M1.gm gm 1.05e-3 1e-3} {M4.gm gm 0.92e-3 1e-3} {M4.id id 1e-3 1e-3}} {chimatch::check::judge $row}]
test check-worst-1 {the worst gm is the largest difference in size, whichever comes first} -body {
    list [lindex [chimatch::check::worst $judged gm] 0] [lindex [chimatch::check::worst [lreverse $judged] gm] 0]
} -result {M4.gm M4.gm}

test check-worst-2 {a positive difference larger in size wins in both orders} -body {
    set rows [lmap row {{M1.gm gm 1.09e-3 1e-3} {M4.gm gm 0.92e-3 1e-3}} {chimatch::check::judge $row}]
    list [lindex [chimatch::check::worst $rows gm] 0] [lindex [chimatch::check::worst [lreverse $rows] gm] 0]
} -result {M1.gm M1.gm}

test check-worst-3 {a kind with no figure fails} -body {
    chimatch::check::worst $judged v
} -returnCodes error -errorCode CHIMATCH -result {check: no figure of kind v}

proc worst_both {rows kind} {
    set rows [lmap row $rows {chimatch::check::judge $row}]
    list [lindex [chimatch::check::worst $rows $kind] 0] [lindex [chimatch::check::worst [lreverse $rows] $kind] 0]
}

test check-worst-4 {the worst S11 is the largest difference in size, in both orders} -body {
    worst_both {{s11(0.1GHz) s11 -12.0 -13.5} {s11(1.2GHz) s11 -14.0 -12.0} {s11(0.6GHz) s11 -13.0 -13.2}} s11
} -result {s11(1.2GHz) s11(1.2GHz)}

test check-worst-5 {the worst S21 is the largest difference in size, in both orders} -body {
    worst_both {{s21(0.6GHz) s21 16.2 15.0} {s21(1.2GHz) s21 15.0 15.9}} s21
} -result {s21(0.6GHz) s21(0.6GHz)}

test check-worst-6 {the worst NF is the largest difference in size, in both orders} -body {
    worst_both {{nf(0.2GHz) nf 5.0 5.3} {nf(0.6GHz) nf 5.4 5.0} {nf(1.2GHz) nf 5.0 5.2}} nf
} -result {nf(0.6GHz) nf(0.6GHz)}

test check-worst-7 {the worst IIP3 is the largest difference in size, in both orders} -body {
    worst_both {{iip3 iip3 -10.0 -12.8} {iip3_ff iip3 -12.0 -10.5}} iip3
} -result {iip3 iip3}

# pending list
test check-listed-1 {only the predict rows of the corner and view are read, globs and spread rows left out} -body {
    dict keys [chimatch::check::listed [file join $cases check_pending.txt] tt_27 schematic]
} -result {M1.id v(in)}

test check-listed-2 {a predict row without its view fails} -body {
    chimatch::check::listed [file join $cases check_pending_garbled.txt] tt_27 schematic
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: cannot read the pending row 'predict:tt_27:M1.id'*}

test check-listed-3 {a missing pending list fails} -body {
    chimatch::check::listed [file join $cases no_such_pending] tt_27 schematic
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: the pending list * is missing}

set rows [lmap row {{M1.id id 0.8e-3 1e-3} {M2.id id 1e-3 1e-3} {v(in) v 0.89 0.80}} {chimatch::check::judge $row}]
test check-verdict-1 {a listed miss is listed and raises nothing} -body {
    lassign [chimatch::check::verdict $rows [dict create M1.id x v(in) x] tt_27 schematic] result errors
    list [lmap row $result {lindex $row end}] $errors
} -result {{listed held listed} {}}

test check-verdict-2 {a miss that is not listed is an error} -body {
    lassign [chimatch::check::verdict $rows [dict create M1.id x] tt_27 schematic] result errors
    set errors
} -result {{predict:tt_27:schematic:v(in) misses and is not on the pending list}}

test check-verdict-3 {a listed figure that holds is an error} -body {
    lassign [chimatch::check::verdict $rows [dict create M1.id x v(in) x M2.id x] tt_27 schematic] result errors
    set errors
} -result {{predict:tt_27:schematic:M2.id is on the pending list but holds}}

test check-verdict-4 {a listed figure that is no longer checked is an error} -body {
    lassign [chimatch::check::verdict $rows [dict create M1.id x v(in) x M13.id x] tt_27 schematic] result errors
    set errors
} -result {{predict:tt_27:schematic:M13.id is on the pending list but no such figure is checked}}

test check-verdict-5 {a listed bench figure is judged as a DC one} -body {
    set rows [lmap row {{nf(0.6GHz) nf 5.0 5.8} {s21(0.6GHz) s21 15.0 15.5}} {chimatch::check::judge $row}]
    lassign [chimatch::check::verdict $rows [dict create nf(0.6GHz) x s21(0.6GHz) x] tt_27 schematic] result errors
    list [lmap row $result {lindex $row end}] $errors
} -result {{listed held} {{predict:tt_27:schematic:s21(0.6GHz) is on the pending list but holds}}}

test check-listed-4 {a bench figure of the pending list is read by its name} -body {
    dict keys [chimatch::check::listed [file join $cases check_pending_bench.txt] tt_27 schematic]
} -result {nf(0.6GHz) iip3}

# devices of the simulated netlist, found by their nets
proc simulated_device {path model nets id gm} {
    dict create path $path model $model nets $nets values [dict create id $id gm $gm]
}
set fingers [dict create \
    x1 [simulated_device x1 sky130_fd_pr__nfet_01v8 {g2 g1 vss vss} 1e-4 1e-3] \
    x2 [simulated_device x2 sky130_fd_pr__nfet_01v8 {vss g1 g2 vss} 2e-4 2e-3] \
    x3 [simulated_device x3 sky130_fd_pr__pfet_01v8 {vdd xai_x xai_x vdd} 5e-5 4e-4] \
    x4 [simulated_device x4 sky130_fd_pr__nfet_01v8_lvt {xai_x d3 vss vss} 5e-5 9e-4]]

test check-names-1 {fingers map to their schematic transistor through the nets, drain and source either way} -body {
    chimatch::check::design_names [file join $cases check_schematic.spice] $fingers
} -result {x1 M1 x2 M1 x3 M7 x4 M8}

test check-names-2 {a simulated device that matches no schematic transistor fails} -body {
    chimatch::check::design_names [file join $cases check_schematic.spice] \
        [dict create x9 [simulated_device x9 sky130_fd_pr__nfet_01v8 {out g1 vss vss} 1e-4 1e-3]]
} -returnCodes error -errorCode CHIMATCH -result {check: simulated device x9 (x9) matches no transistor of the schematic}

test check-names-3 {two schematic transistors on the same nets fail} -body {
    chimatch::check::design_names [file join $cases check_ambiguous.spice] $fingers
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: M1 and M2 share their nets*}

test check-names-4 {instances repeated in parallel count as one transistor} -body {
    chimatch::check::design_names [file join $cases check_repeated.spice] [dict create \
        x1 [simulated_device x1 sky130_fd_pr__pfet_01v8 {xbias_pr xbias_pr vdd vdd} 8e-6 9e-5] \
        x2 [simulated_device x2 sky130_fd_pr__pfet_01v8 {xbias_pr xbias_pr vdd vdd} 8e-6 9e-5] \
        x3 [simulated_device x3 sky130_fd_pr__nfet_01v8 {xbias_pr xbias_pr vss vss} 3e-5 1e-4]]
} -result {x1 MPA x2 MPA x3 MCA}

test check-names-5 {instances on the same nets with different names fail} -body {
    chimatch::check::design_names [file join $cases check_repeated_other.spice] $fingers
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: MPA1 and MPB1 share their nets*}

test check-worst-floor-1 {a figure under the floor, such as a start-up device's leakage, is passed over} -body {
    set rows [list {MSG.id id 0.0 5e-10 -1.0 held} {M1.id id 1.9e-4 2.3e-4 -0.17 missed} {M2.id id 3.4e-4 3.5e-4 -0.03 held}]
    list [lindex [chimatch::check::worst $rows id] 0] [lindex [chimatch::check::worst [lreverse $rows] id] 0]
} -result {M1.id M1.id}

test check-worst-floor-2 {a figure just above the floor counts} -body {
    set rows [list {MSG.id id 0.0 1.01e-8 -1.0 missed} {M1.id id 1.9e-4 2.3e-4 -0.17 missed}]
    list [lindex [chimatch::check::worst $rows id] 0] [lindex [chimatch::check::worst [lreverse $rows] id] 0]
} -result {MSG.id MSG.id}

test check-sums-1 {the currents and gm of the fingers of one transistor add} -body {
    set sums [chimatch::check::simulated [dict create devices $fingers] \
        [chimatch::check::design_names [file join $cases check_schematic.spice] $fingers]]
    list [format %.3g [dict get $sums M1 id]] [format %.3g [dict get $sums M1 gm]] [format %.3g [dict get $sums M7 gm]]
} -result {0.0003 0.003 0.0004}

test check-pairs-1 {a predicted transistor that the .op lacks fails} -body {
    set prediction [dict create transistors [dict create M5 [dict create id 1e-3 gm 1e-2]] nets {} idd 1e-3]
    chimatch::check::pairs $prediction [dict create M1 {id 1e-4 gm 1e-3}] {} 1e-3
} -returnCodes error -errorCode CHIMATCH -result {check: the .op run has no transistor M5}

test check-pairs-2 {a predicted net that the .op lacks fails} -body {
    set prediction [dict create transistors {} nets [dict create d3 0.7] idd 1e-3]
    chimatch::check::pairs $prediction {} [dict create in 0.8] 1e-3
} -returnCodes error -errorCode CHIMATCH -result {check: the .op run has no voltage of d3}

test check-view-1 {the schematic netlist and an extracted one are told apart} -body {
    list [chimatch::check::view [file join $root build netlist chimatch_lna.spice]] \
        [chimatch::check::view [file join $root build extracted chimatch_lna.spice]]
} -result {schematic extracted}

test check-format-1 {a row prints in the units of the .op table} -body {
    list [chimatch::check::format_row [chimatch::check::judge {M4.id id 1.05e-3 1e-3}]] \
        [chimatch::check::format_row [chimatch::check::judge {v(d3) v 0.68 0.7}]]
} -result {{M4.id              1050       1000 uA      +5.0 %   10 %  held} {v(d3)              0.68        0.7 V     -20.0 mV  50 mV  held}}

test check-format-2 {a dB row prints its difference in dB, an IIP3 row its values in dBm} -body {
    list [chimatch::check::format_row [chimatch::check::judge {s21(0.6GHz) s21 14.0 15.57}]] \
        [chimatch::check::format_row [chimatch::check::judge {iip3 iip3 -10 -12.77}]]
} -result {{s21(0.6GHz)          14      15.57 dB    -1.57 dB 2.0 dB  held} {iip3                -10     -12.77 dBm   +2.77 dB 3.0 dB  held}}

# small-signal figures from the bench runs
set sp_run [dict create bench benches/sp.sp log [file join $cases no_such_log] figures {
    s11_100m_db -13.64 s11_600m_db -13.89 s11_1200m_db -15.14 s21_100m_db 15.22 s21_600m_db 15.57
    s21_1200m_db 16.29 k_min 1.411 k_min_hz 6e9}]
set noise_run [dict create bench benches/noise.sp log [file join $cases no_such_log] figures {
    nf_max_db 5.316 nf_100m_db 5.524 nf_200m_db 5.316 nf_600m_db 5.174 nf_1200m_db 5.209}]
set twotone_run [dict create bench benches/twotone.sp log [file join $cases no_such_log] figures {
    fund_dbm -23.96 im3_dbm -78.42}]
set runs [dict create sp $sp_run noise $noise_run twotone $twotone_run]

test check-bench-1 {a figure that a run did not print fails, naming it} -body {
    chimatch::check::bench_value $noise_run nf_60m_db
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: benches/noise.sp printed no nf_60m_db, see *no_such_log}

test check-bench-2 {a NaN among a run's figures fails} -body {
    set broken $noise_run
    chimatch::check::bench_value [dict set broken figures nf_600m_db NaN] nf_600m_db
} -returnCodes error -errorCode CHIMATCH -result {check: nf_600m_db of benches/noise.sp is not a number (NaN)}

test check-bench-3 {a nan that the runner left out is named from the log} -body {
    chimatch::check::bench_value [dict create bench benches/noise.sp figures {nf_200m_db 5.3} \
        log [file join $cases check_noise_garbled_out.txt]] nf_600m_db
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: nf_600m_db of benches/noise.sp is not a number (nan), see *check_noise_garbled_out.txt}

test check-bench-4 {a figure in words that the runner left out is named from the log} -body {
    chimatch::check::bench_value [dict create bench benches/noise.sp figures {nf_200m_db 5.3} \
        log [file join $cases check_noise_garbled_out.txt]] nf_1200m_db
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: nf_1200m_db of benches/noise.sp is not a number (high), see *}

test check-bench-5 {each simulated figure comes from its bench and frequency} -body {
    set simulated [chimatch::check::simulated_response $runs -40]
    list [dict get $simulated s11] [dict get $simulated s21] [dict get $simulated nf] \
        [format %.2f [dict get $simulated iip3]] [dict get $simulated k_min] [dict get $simulated k_min_hz]
} -result {{1e8 -13.64 6e8 -13.89 1.2e9 -15.14} {6e8 15.57} {2e8 5.316 6e8 5.174 1.2e9 5.209} -12.77 1.411 6e9}

test check-bench-6 {a two-tone run without its third-order product fails, naming it} -body {
    set broken $runs
    dict unset broken twotone figures im3_dbm
    chimatch::check::simulated_response $broken -40
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: benches/twotone.sp printed no im3_dbm, see *}

test check-bench-7 {an sp run without the least K fails, naming it} -body {
    set broken $runs
    dict unset broken sp figures k_min
    chimatch::check::simulated_response $broken -40
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: benches/sp.sp printed no k_min, see *}

# IIP3 = pdbm + (fund - im3) / 2 worked out: -40 + (-23.96 + 78.42) / 2 = -12.77 dBm
test check-iip3-1 {IIP3 follows from the tone level, the fundamental and the third-order product} -body {
    format %.2f [chimatch::check::iip3 -40 -23.96 -78.42]
} -result -12.77

test check-iip3-2 {a garbled output power fails} -body {
    chimatch::check::iip3 -40 -23.96 nan
} -returnCodes error -errorCode CHIMATCH -result {check: im3 of the two-tone is not a number (nan)}

test check-tone-1 {the tone level is read from the two-tone deck} -body {
    chimatch::check::tone_level [file join $root benches twotone.sp]
} -result -40

test check-tone-2 {a two-tone deck without pdbm fails} -body {
    chimatch::check::tone_level [file join $cases check_twotone_no_pdbm.sp]
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: *check_twotone_no_pdbm.sp sets no .param pdbm, the level of each tone}

test check-tone-3 {a two-tone deck whose pdbm is not a number fails} -body {
    chimatch::check::tone_level [file join $cases check_twotone_garbled_pdbm.sp]
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: .param pdbm of *check_twotone_garbled_pdbm.sp is not a number (minus40)}

test check-tone-4 {a missing two-tone deck fails} -body {
    chimatch::check::tone_level [file join $cases no_such_twotone.sp]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*no_such_twotone.sp is missing}

# predicted response against the simulated one, a stub in place of chimatch::response::block
set response {s11 {1e8 -12.0 6e8 -13.0 1.2e9 -14.0} s21 {1e8 15.0 6e8 14.0 1.2e9 13.0}
    nf {2e8 4.5 6e8 4.6 1.2e9 4.7} iip3 -10.0}
set simulated [dict create s11 {1e8 -13.64 6e8 -13.89 1.2e9 -15.14} s21 {6e8 15.57} \
    nf {2e8 5.316 6e8 5.174 1.2e9 5.209} iip3 -12.77 k_min 1.411 k_min_hz 6e9]

test check-response-1 {the eight small-signal rows pair prediction and simulation by frequency} -body {
    chimatch::check::response_pairs $response $simulated
} -result {{s11(0.1GHz) s11 -12.0 -13.64} {s11(0.6GHz) s11 -13.0 -13.89} {s11(1.2GHz) s11 -14.0 -15.14} {s21(0.6GHz) s21 14.0 15.57} {nf(0.2GHz) nf 4.5 5.316} {nf(0.6GHz) nf 4.6 5.174} {nf(1.2GHz) nf 4.7 5.209} {iip3 iip3 -10.0 -12.77}}

test check-response-2 {the rows are the figures that a check without benches leaves out} -body {
    expr {[lmap row [chimatch::check::response_pairs $response $simulated] {lindex $row 0}] eq [chimatch::check::response_figures]}
} -result 1

test check-response-3 {frequencies written another way still match} -body {
    set written [dict replace $response s21 {100000000.0 15.0 6.0e8 14.0 1200000000 13.0}]
    lindex [chimatch::check::response_pairs $written $simulated] 3
} -result {s21(0.6GHz) s21 14.0 15.57}

test check-response-4 {a predicted response without NF fails} -body {
    chimatch::check::response_pairs [dict remove $response nf] $simulated
} -returnCodes error -errorCode CHIMATCH -result {check: the predicted response has no nf}

test check-response-5 {a predicted NF without 1.2 GHz fails} -body {
    chimatch::check::response_pairs [dict replace $response nf {2e8 4.5 6e8 4.6}] $simulated
} -returnCodes error -errorCode CHIMATCH -result {check: the predicted nf has no value at 1.2GHz}

test check-response-6 {a garbled predicted curve fails} -body {
    chimatch::check::response_pairs [dict replace $response s11 {1e8 -12.0 6e8}] $simulated
} -returnCodes error -errorCode CHIMATCH -result {check: the predicted s11 is not a list of frequencies and values}

test check-response-7 {a simulated response without IIP3 fails} -body {
    chimatch::check::response_pairs $response [dict remove $simulated iip3]
} -returnCodes error -errorCode CHIMATCH -result {check: the simulated response has no iip3}

test check-response-8 {a NaN in the predicted response fails when judged} -body {
    lmap row [chimatch::check::response_pairs [dict replace $response iip3 NaN] $simulated] {chimatch::check::judge $row}
} -returnCodes error -errorCode CHIMATCH -result {check: iip3 has a value that is not a number (NaN)}

test check-stability-1 {the least Rollett K prints beside the rows without a prediction} -body {
    chimatch::check::stability_line 1.4108 6e9
} -result {least Rollett K 1.411 at 6 GHz, 0.05 to 6 GHz, not predicted}

test check-stability-2 {a garbled least K fails} -body {
    chimatch::check::stability_line nan 6e9
} -returnCodes error -errorCode CHIMATCH -result {check: the least Rollett K or its frequency is not a number (nan)}

# bench runs in the background
test check-start-1 {two benches run at once and each returns its figures} -body {
    set folder [scratch check_start_1]
    set started [lmap name {first second} {
        chimatch::sim::start [file join $cases bench_divider.sp] [file join $cases tiny_netlist.spice] tt_27 \
            [file join $folder $name]
    }]
    lmap run $started {dict get [chimatch::sim::finish $run] figures half_v}
} -result {9.000000e-01 9.000000e-01}

test check-start-2 {a bench that ngspice cannot run fails} -body {
    chimatch::sim::finish [chimatch::sim::start [file join $cases bench_broken.sp] \
        [file join $cases tiny_netlist.spice] tt_27 [file join [scratch check_start_2] run]]
} -returnCodes error -errorCode CHIMATCH -match glob -result {ngspice * on *bench_broken.sp*}

test check-start-3 {a bench that prints no figure fails} -body {
    chimatch::sim::finish [chimatch::sim::start [file join $cases bench_silent.sp] \
        [file join $cases tiny_netlist.spice] tt_27 [file join [scratch check_start_3] run]]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*bench_silent.sp printed no figure}

# the sp bench against an .ac run of the same deck with 50 ohm resistors in place
# of the ports, and its least K against the formula on its own S-parameters
set sp_text [read_file [file join $root benches sp.sp]]
set sp_folder [scratch check_sp]
set ports "vport1 in_board 0 dc 0 ac 1 portnum 1 z0 50\nvport2 out_board 0 dc 0 ac 0 portnum 2 z0 50\n"
set ac_text [string map [list $ports "vdrive drive 0 dc 0 ac 1\nrdrive drive in_board 50\nrterm out_board 0 50\n"] $sp_text]
regsub {(?s)\.control.*\.endc} $ac_text [join {.control "set num_threads=1" "ac lin 12 0.1g 1.2g"
    "let s11 = db(2*v(in_board) - 1)" "let s21 = db(2*v(out_board))"
    "let s11_ac_600m_db = s11[5]" "let s21_ac_600m_db = s21[5]" "print s11_ac_600m_db s21_ac_600m_db" .endc} \n] ac_text
set ac_text "* generated by tests/check.test from benches/sp.sp, resistors for ports and .ac for .sp\n[join [lrange [split $ac_text \n] 1 end] \n]"
set probe_text [string map [list "print k_min k_min_hz" [join {"print k_min k_min_hz"
    "let s11_re = real(s_1_1[595])" "let s11_im = imag(s_1_1[595])" "let s12_re = real(s_1_2[595])" "let s12_im = imag(s_1_2[595])"
    "let s21_re = real(s_2_1[595])" "let s21_im = imag(s_2_1[595])" "let s22_re = real(s_2_2[595])" "let s22_im = imag(s_2_2[595])"
    "let k_6g = k[595]" "let hz_6g = real(frequency[595])"
    "print s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im k_6g hz_6g"} \n]] $sp_text]
set probe_text "* generated by tests/check.test from benches/sp.sp, S-parameters printed at 6 GHz\n[join [lrange [split $probe_text \n] 1 end] \n]"
file copy -force [file join $root benches package.sp] $sp_folder
foreach {name text} [list ac $ac_text probe $probe_text] {
    set handle [open [file join $sp_folder $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}
set netlist [file join $root build netlist chimatch_lna.spice]
set sp_runs [dict create]
set sp_failure {}
if {[catch {
    set started [lmap name {ac probe} {
        chimatch::sim::start [file join $sp_folder $name.sp] $netlist tt_27 [file join $sp_folder run_$name]
    }]
    foreach name {ac probe} run $started {
        dict set sp_runs $name [dict get [chimatch::sim::finish $run] figures]
    }
} sp_failure]} {
    puts "sp bench runs failed: $sp_failure"
}

test check-sp-1 {the decks were written and both runs ran} -body {
    list [string match *portnum* $ac_text] [string match "*sp lin 12*" $ac_text] [dict keys $sp_runs]
} -result {0 0 {ac probe}}

test check-sp-2 {S21 and S11 at 0.6 GHz of the sp bench agree with the .ac run within 0.1 dB} -body {
    set sp [dict get $sp_runs probe]
    set ac [dict get $sp_runs ac]
    puts [format "sp bench at 0.6 GHz: S21 %.3f dB (.ac %.3f dB), S11 %.3f dB (.ac %.3f dB)" \
        [dict get $sp s21_600m_db] [dict get $ac s21_ac_600m_db] [dict get $sp s11_600m_db] [dict get $ac s11_ac_600m_db]]
    list [expr {abs([dict get $sp s21_600m_db] - [dict get $ac s21_ac_600m_db]) <= 0.1}] \
        [expr {abs([dict get $sp s11_600m_db] - [dict get $ac s11_ac_600m_db]) <= 0.1}]
} -result {1 1}

# K = (1 - |S11|^2 - |S22|^2 + |S11 S22 - S12 S21|^2) / (2 |S12 S21|)
test check-sp-3 {K at 6 GHz follows from the printed S-parameters, and no K of the sweep lies below k_min} -body {
    set figures [dict get $sp_runs probe]
    foreach name {s11 s12 s21 s22} {
        set re($name) [dict get $figures ${name}_re]
        set im($name) [dict get $figures ${name}_im]
    }
    set delta_re [expr {$re(s11)*$re(s22) - $im(s11)*$im(s22) - ($re(s12)*$re(s21) - $im(s12)*$im(s21))}]
    set delta_im [expr {$re(s11)*$im(s22) + $im(s11)*$re(s22) - ($re(s12)*$im(s21) + $im(s12)*$re(s21))}]
    set product [expr {hypot($re(s12), $im(s12)) * hypot($re(s21), $im(s21))}]
    set k [expr {(1 - ($re(s11)**2 + $im(s11)**2) - ($re(s22)**2 + $im(s22)**2) + $delta_re**2 + $delta_im**2) / (2 * $product)}]
    puts [format "K at %.4g GHz: %.4f from the test's formula, %.4f from the bench; k_min %.4f at %.4g GHz" \
        [expr {[dict get $figures hz_6g] / 1e9}] $k [dict get $figures k_6g] [dict get $figures k_min] \
        [expr {[dict get $figures k_min_hz] / 1e9}]]
    list [format %.4g [dict get $figures hz_6g]] [expr {abs($k - [dict get $figures k_6g]) <= 1e-4 * abs($k)}] \
        [expr {[dict get $figures k_min] <= [dict get $figures k_6g]}]
} -result {6e+09 1 1}

# broken inputs of a whole run
test check-input-1 {an unknown corner fails} -body {
    chimatch::check::run tt_125
} -returnCodes error -errorCode CHIMATCH -match glob -result {unknown corner tt_125*}

test check-input-2 {a corner without its table fails} -body {
    chimatch::check::run tt_27 tables [scratch check_no_tables]
} -returnCodes error -errorCode CHIMATCH -match glob -result {no device table for corner tt_27*}

test check-input-3 {a missing pending list fails before any run} -body {
    chimatch::check::run tt_27 pending [file join $cases no_such_pending]
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: the pending list * is missing}

test check-input-4 {a garbled figure line of the .op run fails} -body {
    chimatch::sim::run [file join $cases bench_garbled_op.sp] [file join $cases tiny_netlist.spice] tt_27 \
        [file join [scratch check_garbled] run]
} -returnCodes error -errorCode CHIMATCH -match glob -result {cannot read figure line 'm1__gm = 1.2.3'*}

test check-input-5 {a net that the netlist lacks fails the .op run} -body {
    chimatch::op::measure [file join $cases check_schematic.spice] tt_27 [scratch check_measure] {no_such_net}
} -returnCodes error -errorCode CHIMATCH -match glob -result {ngspice reported*no_such_net*}

test check-input-6 {an unknown option of a run fails} -body {
    chimatch::check::run tt_27 dc-only 1
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: unknown option dc-only (known: *dc_only*)}

test check-input-7 {a dc_only that is not a flag fails} -body {
    chimatch::check::run tt_27 dc_only maybe
} -returnCodes error -errorCode CHIMATCH -result {check: dc_only must be 0 or 1, not 'maybe'}

test check-input-8 {without a stub, the run asks chimatch::response::block with the prediction alone} -setup {
    rename ::chimatch::response::block ::saved_block
    proc ::chimatch::response::block {args} {
        ::chimatch::fail "asked with [llength $args] argument(s): [lsort [dict keys [lindex $args 0]]]"
    }
} -body {
    chimatch::check::run tt_27 pending [file join $cases check_pending.txt]
} -cleanup {
    rename ::chimatch::response::block {}
    rename ::saved_block ::chimatch::response::block
} -returnCodes error -errorCode CHIMATCH -match glob -result {asked with 1 argument(s): *nets*transistors*}

# a whole run of the block on its schematic without the benches, against an empty pending list
set empty [file join [scratch check_run] pending]
close [open $empty w]
set result [chimatch::check::run tt_27 pending $empty dc_only 1]

test check-run-1 {every transistor, net and the supply current get a row} -body {
    llength [dict get $result rows]
} -result 57

test check-run-2 {with nothing listed, every miss is an error and nothing else is} -body {
    set missed [lmap row [dict get $result rows] {
        if {[lindex $row end] ne "missed"} continue
        string cat "predict:tt_27:schematic:[lindex $row 0] misses and is not on the pending list"
    }]
    expr {$missed eq [dict get $result errors]}
} -result 1

test check-run-3 {the report ends with the counts and the errors} -body {
    set lines [split [chimatch::check::report $result] \n]
    set counts [lsearch -inline -glob $lines {* held, * listed misses, * unlisted misses}]
    regexp {^(\d+) held, 0 listed misses, (\d+) unlisted misses$} $counts -> held missed
    expr {$held + $missed == 57 && $missed == [llength [dict get $result errors]]}
} -result 1

test check-run-4 {a check without the benches fails on each listed bench figure, which it cannot hold} -body {
    set dc [chimatch::check::run tt_27 pending [file join $cases check_pending_bench.txt] dc_only 1]
    set missed [lmap row [dict get $dc rows] {
        if {[lindex $row end] ne "missed"} continue
        string cat "predict:tt_27:schematic:[lindex $row 0] misses and is not on the pending list"
    }]
    set unchecked [lmap figure {nf(0.6GHz) iip3} {
        string cat "predict:tt_27:schematic:$figure is on the pending list, and a check with dc_only does not run its bench"
    }]
    list [llength [dict get $dc rows]] [expr {[concat $unchecked $missed] eq [dict get $dc errors]}] [dict exists $dc simulated]
} -result {57 1 0}

# a whole run with the benches, the stub standing in for the predicted response
set full_failure {}
if {[catch {chimatch::check::run tt_27 pending $empty response $response} full]} {
    set full_failure $full
    set full {}
    puts "full check run failed: $full_failure"
} else {
    puts [chimatch::check::report $full]
}

test check-run-5 {the eight bench rows follow the DC rows} -body {
    set rows [dict get $full rows]
    list [llength $rows] [lmap row [lrange $rows 57 end] {lindex $row 0}]
} -result [list 65 [chimatch::check::response_figures]]

test check-run-6 {the simulated rows carry the bench figures, IIP3 from the tone level} -body {
    set simulated [dict get $full simulated]
    set rows [dict get $full rows]
    set iip3 [lindex [lsearch -index 0 -inline $rows iip3] 3]
    list [expr {[lindex [lsearch -index 0 -inline $rows s21(0.6GHz)] 3] == [dict get $simulated s21 6e8]}] \
        [expr {[lindex [lsearch -index 0 -inline $rows nf(1.2GHz)] 3] == [dict get $simulated nf 1.2e9]}] \
        [expr {abs($iip3) < 100 && $iip3 == [dict get $simulated iip3]}] [lsort [dict keys [dict get $full seconds]]]
} -result {1 1 1 {noise sp twotone}}

test check-run-7 {with nothing listed, every miss of the full run is an error and nothing else is} -body {
    set missed [lmap row [dict get $full rows] {
        if {[lindex $row end] ne "missed"} continue
        string cat "predict:tt_27:schematic:[lindex $row 0] misses and is not on the pending list"
    }]
    expr {$missed eq [dict get $full errors]}
} -result 1

test check-run-8 {the report prints the worst of each kind, the least K and the run times} -body {
    set lines [split [chimatch::check::report $full] \n]
    list [llength [lsearch -all -regexp $lines {^worst (s11|s21|nf|iip3): \S+ [-+][0-9.]+ dB$}]] \
        [llength [lsearch -all -regexp $lines {^least Rollett K [0-9.]+ at [0-9.]+ GHz, 0.05 to 6 GHz, not predicted$}]] \
        [llength [lsearch -all -regexp $lines {^sp [0-9.]+ s, noise [0-9.]+ s, twotone [0-9.]+ s$}]]
} -result {4 1 1}

# the command line
test check-cli-1 {an unknown option is a usage error} -body {
    lindex [run_chimatch check --corners tt_27] 0
} -result 2

test check-cli-2 {an unknown corner fails the command} -body {
    run_chimatch check --corner tt_125
} -match glob -result {1 {chimatch: unknown corner tt_125*}}

test check-cli-3 {--dc-only is taken as a flag} -body {
    run_chimatch check --dc-only --corner tt_125
} -match glob -result {1 {chimatch: unknown corner tt_125*}}

test check-cli-4 {the usage names --dc-only} -body {
    lassign [run_chimatch help] code output
    list $code [regexp {check \?--corner name\? \?--netlist file\? \?--dc-only\?} $output]
} -result {0 1}

cleanupTests
