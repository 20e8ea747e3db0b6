source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $cases noise]

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1e-30, abs($expected))}]
}

# gamma and flicker of a lookup against the hand values
proc read_as {result gamma flicker} {
    if {[near [dict get $result gamma] $gamma] && [near [dict get $result flicker] $flicker]} {
        return ok
    }
    return $result
}

set good [chimatch::lookup::noise good $tables]

# loading

test noiselookup-load-1 {every device and length of the table is read} -body {
    lmap device [lsort [dict keys $good]] {list $device [dict keys [dict get $good $device]]}
} -result {{nfet_01v8 0.15} {nfet_01v8@2 0.15} {pfet_01v8 0.15}}

test noiselookup-load-2 {a table is read once per corner and then kept} -body {
    set folder [scratch noiselookup_cache]
    file copy [file join $tables noise_good.tsv] [file join $folder noise_kept.tsv]
    set first [chimatch::lookup::noise kept $folder]
    file delete [file join $folder noise_kept.tsv]
    expr {[chimatch::lookup::noise kept $folder] eq $first}
} -result 1

test noiselookup-load-3 {a missing table fails with its path} -body {
    chimatch::lookup::noise missing $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result "no noise table for corner missing ([file join $tables noise_missing.tsv])*"

test noiselookup-load-4 {a header without the gamma column fails} -body {
    chimatch::lookup::noise header $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result {*noise_header.tsv does not start with the noise table header}

test noiselookup-load-5 {a garbled density fails with its line} -body {
    chimatch::lookup::noise garbled $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result {*noise_garbled.tsv line 4: cannot read *2.1e-22x*}

test noiselookup-load-6 {a row cut short fails with its line} -body {
    chimatch::lookup::noise short $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result {*noise_short.tsv line 5: cannot read*}

test noiselookup-load-7 {a point given twice fails with the second line} -body {
    chimatch::lookup::noise twice $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result {*noise_twice.tsv line 6: nfet_01v8 at l = 0.15 um, gm/ID 5 and 1e+08 Hz is given twice}

test noiselookup-load-8 {a flicker part above the total density fails} -body {
    chimatch::lookup::noise flicker $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result {*noise_flicker.tsv line 3: cannot read*}

test noiselookup-load-9 {a table without rows fails} -body {
    chimatch::lookup::noise empty $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result {*noise_empty.tsv has no rows}

# reading gamma and flicker

# gm/ID 7.5 lies halfway; 0.4 GHz reads the 0.1 GHz rows, where the flicker share is
# 1/2 at gm/ID 5 and 1/4 at gm/ID 10, and scales it by 0.1/0.4
test noiselookup-read-1 {halfway in gm/ID and between two frequencies, against values worked out in the test} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8 0.15 7.5 4e8] 1.2 [expr {0.375 * 0.25}]
} -result ok

test noiselookup-read-2 {at a table frequency its own rows are read} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8 0.15 7.5 1e9] 1.3 0.05
} -result ok

test noiselookup-read-3 {above the last frequency the flicker share keeps falling as 1/f} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8 0.15 7.5 2e9] 1.3 0.025
} -result ok

test noiselookup-read-4 {a grid point gives its row} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8 0.15 10 1e8] 1.4 0.25
} -result ok

test noiselookup-read-5 {the order of the rows does not matter} -body {
    set shuffled [chimatch::lookup::noise shuffled $tables]
    list [read_as [chimatch::lookup::gamma $shuffled nfet_01v8 0.15 7.5 4e8] 1.2 [expr {0.375 * 0.25}]] \
        [read_as [chimatch::lookup::gamma $shuffled nfet_01v8 0.15 7.5 2e9] 1.3 0.025]
} -result {ok ok}

test noiselookup-read-6 {a length is matched by value} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8 0.150 10 1e8] 1.4 0.25
} -result ok

# ends of the table

test noiselookup-edge-1 {just inside the least gm/ID} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8 0.15 5.001 1e8] [expr {1.0 + 0.4 * 0.001 / 5}] \
        [expr {0.5 - 0.25 * 0.001 / 5}]
} -result ok

test noiselookup-edge-2 {just outside the least gm/ID fails} -body {
    chimatch::lookup::gamma $good nfet_01v8 0.15 4.999 1e8
} -returnCodes error -errorCode CHIMATCH -match glob -result {nfet_01v8 (l = 0.15 um) gm/ID 4.999 1/V is outside the table (5.0 to 10.0 1/V)}

test noiselookup-edge-3 {just inside the greatest gm/ID} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8 0.15 9.999 1e8] [expr {1.4 - 0.4 * 0.001 / 5}] \
        [expr {0.25 + 0.25 * 0.001 / 5}]
} -result ok

test noiselookup-edge-4 {just outside the greatest gm/ID fails} -body {
    chimatch::lookup::gamma $good nfet_01v8 0.15 10.001 1e8
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm/ID 10.001 1/V is outside the table (5.0 to 10.0 1/V)}

test noiselookup-edge-5 {the first frequency itself is read} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8 0.15 5 1e8] 1.0 0.5
} -result ok

test noiselookup-edge-6 {just below the first frequency fails} -body {
    chimatch::lookup::gamma $good nfet_01v8 0.15 5 0.999e8
} -returnCodes error -errorCode CHIMATCH -match glob -result {9.99e+07 Hz is below the frequencies of the noise table (1e+08 1e+09 Hz)}

# narrow fingers

test noiselookup-narrow-1 {a narrow-finger device of the table is read from its own rows} -body {
    read_as [chimatch::lookup::gamma $good nfet_01v8@2 0.15 7.5 1e8] 2.0 0.0
} -result ok

test noiselookup-narrow-2 {a narrow-finger device that the table lacks is read from the 5 um rows} -body {
    read_as [chimatch::lookup::gamma $good pfet_01v8@2 0.15 7.5 1e8] 0.85 0.0
} -result ok

# wrong requests

test noiselookup-wrong-1 {a flavour that the table lacks fails} -body {
    chimatch::lookup::gamma $good pfet_01v8_lvt 0.15 7.5 1e8
} -returnCodes error -errorCode CHIMATCH -result {the noise table has no pfet_01v8_lvt}

test noiselookup-wrong-2 {a length that the table lacks fails} -body {
    chimatch::lookup::gamma $good nfet_01v8 0.18 7.5 1e8
} -returnCodes error -errorCode CHIMATCH -result {the noise table has no nfet_01v8 at l = 0.18 um (lengths: 0.15)}

test noiselookup-wrong-3 {a text gm/ID fails} -body {
    chimatch::lookup::gamma $good nfet_01v8 0.15 high 1e8
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm/ID 'high' is not a number}

test noiselookup-wrong-4 {a frequency of zero fails} -body {
    chimatch::lookup::gamma $good nfet_01v8 0.15 7.5 0
} -returnCodes error -errorCode CHIMATCH -result {frequency '0' is not a positive number}

test noiselookup-wrong-5 {a text length fails} -body {
    chimatch::lookup::gamma $good nfet_01v8 short 7.5 1e8
} -returnCodes error -errorCode CHIMATCH -result {length 'short' of nfet_01v8 is not a number}

cleanupTests
