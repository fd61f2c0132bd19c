package require tcltest
namespace import ::tcltest::*
file mkdir [file join [file dirname [info script]] .. build tests]
configure -tmpdir [file join [file dirname [info script]] .. build tests]
source [file join [file dirname [info script]] .. scripts phase.tcl]

test cross-1 {2 pi from zero: a fall at mid-sample and a rise at its end} -body {
    phase::crossings 0 4096
} -result {{1 63 0} {3 63 1}}

test cross-2 {no increment, no crossing} -body {
    phase::crossings 1000 0
} -result {}

test cross-3 {one unit crosses only from just below pi} -body {
    list [phase::crossings 2047 1] [phase::crossings 2046 1]
} -result {{{3 63 0}} {}}

test cross-4 {3.5 pi from zero: four crossings, one a quarter} -body {
    # pi at t = 2048 x 256 / 7168 = 73.14 LSB, 2 pi at 146.3, 3 pi at 219.4;
    # the edge is the last grid point before each
    phase::crossings 0 7168
} -result {{1 9 0} {2 18 1} {3 27 0}}

test cross-5 {a crossing exactly on a grid point belongs to the step before} -body {
    # pi reached at t = 64 exactly: quarter 0, k = 63
    phase::crossings 0 8192
} -returnCodes error -match glob -result {*outside*}

test cross-6 {just under 4 pi holds four crossings} -body {
    llength [phase::crossings 1 8191]
} -result 4

test cross-7 {a crossing on a quarter boundary goes to the earlier quarter} -body {
    # dphi 4096 from 1024: pi at t = 1024 x 256 / 4096 = 64 exactly
    lindex [phase::crossings 1024 4096] 0
} -result {0 63 0}

test cross-8 {level after a crossing of an even multiple of pi is high} -body {
    list [lindex [phase::crossings 4000 200] 0 2] [lindex [phase::crossings 2000 100] 0 2]
} -result {1 0}

test schedule-1 {the phase wraps modulo 2 pi} -body {
    lmap word [phase::schedule 3000 {4096 4096 7168}] {lindex $word 0}
} -result {3000 3000 3000}

test schedule-2 {one word per sample with its enables} -body {
    set word [lindex [phase::schedule 0 {7168}] 0]
    list [lindex $word 1] [lindex $word 4] [lindex $word 7] [lindex $word 10]
} -result {0 1 1 1}

test code-1 {bytes pack k, level and enable} -body {
    format %08x [phase::code [lindex [phase::schedule 0 {4096}] 0]]
} -result {ff00bf00}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
