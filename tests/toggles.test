package require tcltest
namespace import ::tcltest::*
file mkdir [file join [file dirname [info script]] .. build tests]
configure -tmpdir [file join [file dirname [info script]] .. build tests]
source [file join [file dirname [info script]] .. scripts toggles.tcl]

set lsb [expr {2.5e-9 / 256}]

proc near {a b {tolerance 1e-18}} {
    expr {abs($a - $b) <= $tolerance}
}

test quarters-1 {bytes unpack to enable, k and level} -body {
    # quarter 1: e, level 0, k 63; quarter 3: e, level 1, k 63
    toggles::quarters 0xff00bf00
} -result {{0 0 0} {1 63 0} {0 0 0} {1 63 1}}

test word-1 {bit 0 comes first} -body {
    format %08x [toggles::word [concat {1 0 0 0 0 0 0 0} [lrepeat 23 0] 1]]
} -result 80000001

test word-2 {a short word fails} -body {
    toggles::word {1 0}
} -returnCodes error -match glob -result {*32 bits*}

test word-3 {an undecided bit fails} -body {
    toggles::word [concat x [lrepeat 31 0]]
} -returnCodes error -match glob -result {*bit 0*}

test scheduled-1 {targets count from tau0 in LSB} -body {
    set edges [toggles::scheduled [list [list 5 1e-9 0xff00bf00]] 1 $lsb]
    list [llength $edges] [lindex $edges 0 0] [lindex $edges 0 2] \
        [near [lindex $edges 0 1] [expr {1e-9 + 127 * $lsb}]] \
        [near [lindex $edges 1 1] [expr {1e-9 + 255 * $lsb}]]
} -result {2 5 0 1 1}

test scheduled-2 {a quarter at the level already held makes no edge} -body {
    # from a low carrier the fall in quarter 1 is no edge; the rise in quarter 3 is
    set edges [toggles::scheduled [list [list 0 0 0xff00bf00]] 0 $lsb]
    list [llength $edges] [lindex $edges 0 2]
} -result {1 1}

test scheduled-3 {levels carry from frame to frame} -body {
    set edges [toggles::scheduled [list [list 0 0 0xff00bf00] [list 1 2.5e-9 0xff00bf00]] 1 $lsb]
    lmap edge $edges {lindex $edge 2}
} -result {0 1 0 1}

test pulses-1 {pulses fire whatever the level} -body {
    lmap pulse [toggles::pulses [list [list 0 0 0xff00bf00] [list 1 2.5e-9 0x0000bf00]] $lsb] {lindex $pulse 2}
} -result {0 1 0}

test count-1 {edges a word makes and the level after it} -body {
    list [toggles::count 0xff00bf00 1] [toggles::count 0xff00bf00 0] [toggles::count 0 1]
} -result {{2 1} {1 1} {0 1}}

test same-1 {disabled quarters may differ in k and level} -body {
    list [toggles::same 0x0000bf00 0x7f00bf7f] [toggles::same 0x0000bf00 0x0000be00] \
        [toggles::same 0x0000bf00 0x0000ff00] [toggles::same 0x0000bf00 0x8000bf00]
} -result {1 0 0 0}

proc vectors {text} {
    set path [makeFile {} vectors.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test increments-1 {each edge takes the last vector before it} -body {
    set path [vectors "* comment\n0 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s\n3.75n 1s 1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s\n"]
    toggles::increments $path 1e-9 2.5e-9 3
} -result {0 0 7169}

test increments-2 {a garbled line fails} -body {
    toggles::increments [vectors "0 0s 0s\n"] 1e-9 2.5e-9 1
} -returnCodes error -match glob -result {*not a time and 13 states*}

test increments-3 {a bad state fails} -body {
    toggles::increments [vectors "0 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 2s\n"] 1e-9 2.5e-9 1
} -returnCodes error -match glob -result {*state '2s'*}

test increments-4 {a missing file fails} -body {
    toggles::increments /nonexistent 1e-9 2.5e-9 1
} -returnCodes error -match glob -result {*no vector file*}

test schedule-1 {reads frames, words and tags} -body {
    set path [vectors "# comment\n7 c1008100 c1008100 normal\n9 41008100 c1008100 no_rise\n"]
    toggles::read_schedule $path
} -result [list [list 7 [expr 0xc1008100] [expr 0xc1008100] normal] [list 9 [expr 0x41008100] [expr 0xc1008100] no_rise]]

test schedule-2 {a garbled line fails} -body {
    toggles::read_schedule [vectors "7 c10081 c1008100 normal\n"]
} -returnCodes error -match glob -result {*not a frame*}

test schedule-3 {an empty schedule fails} -body {
    toggles::read_schedule [vectors "# nothing\n"]
} -returnCodes error -match glob -result {*schedules nothing*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
