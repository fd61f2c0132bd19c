package require tcltest
namespace import ::tcltest::*
file mkdir [file join [file dirname [info script]] .. build tests]
configure -tmpdir [file join [file dirname [info script]] .. build tests]
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {a b {tolerance 1e-15}} {
    expr {abs($a - $b) <= $tolerance}
}

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# tables

test table-1 {reads a wrdata table} -body {
    set path [write_file good.dat " time tap0 tap8\n 0 0 1.2\n 1e-9 1.2 0\n"]
    set table [measure::read_table $path]
    list [measure::column $table tap8] [llength [measure::column $table time]]
} -result {{1.2 0} 2}

test table-2 {a missing file fails} -body {
    measure::read_table /nonexistent/waves.dat
} -returnCodes error -match glob -result {*no table*}

test table-3 {a garbled value fails} -body {
    measure::read_table [write_file bad.dat " time tap0\n 0 0\n 1e-9 1.2x\n"]
} -returnCodes error -match glob -result {*not a number*}

test table-4 {a short row fails} -body {
    measure::read_table [write_file short.dat " time tap0 tap8\n 0 0 0\n 1e-9 1.2\n"]
} -returnCodes error -match glob -result {*has 2 values*}

test table-5 {a table without header fails} -body {
    measure::read_table [write_file plain.dat " 0 0\n 1e-9 1.2\n"]
} -returnCodes error -match glob -result {*no header*}

test table-6 {an absent vector fails} -body {
    measure::column [measure::read_table [write_file good2.dat " time tap0\n 0 0\n 1 1\n"]] tap8
} -returnCodes error -match glob -result {*no vector tap8*}

# crossings: a 0 to 1.2 V triangle, rising through 0.6 V at 1.5 ns and falling at 4.5 ns

set tri_t {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9}
set tri_v {0 0.4 0.8 1.2 0.8 0.4 0}

test cross-1 {rising crossing interpolated} -body {
    near [lindex [measure::crossings $tri_t $tri_v 0.6 rise] 0] 1.5e-9
} -result 1

test cross-2 {falling crossing is not taken for a rising one} -body {
    list [llength [measure::crossings $tri_t $tri_v 0.6 rise]] \
        [near [lindex [measure::crossings $tri_t $tri_v 0.6 fall] 0] 4.5e-9]
} -result {1 1}

test cross-3 {level moves the crossing by the slope} -body {
    near [lindex [measure::crossings $tri_t $tri_v 0.3 rise] 0] 0.75e-9
} -result 1

test cross-4 {crossings before a time are dropped} -body {
    measure::crossings $tri_t $tri_v 0.6 rise 2e-9
} -result {}

test cross-5 {unequal vectors fail} -body {
    measure::crossings {0 1} {0} 0.6 rise
} -returnCodes error -match glob -result {*2 times against 1*}

test cross-6 {an unknown direction fails} -body {
    measure::crossings $tri_t $tri_v 0.6 up
} -returnCodes error -match glob -result {*rise or fall*}

# line delay and lock

test line-1 {delays pair edge n with edge n} -body {
    set d [measure::line_delays {0 2.5e-9 5e-9} {2.6e-9 5.05e-9}]
    list [near [lindex $d 0] 2.6e-9 1e-21] [near [lindex $d 1] 2.55e-9 1e-21] [llength $d]
} -result {1 1 2}

test line-2 {a tap 8 edge before its tap 0 edge fails} -body {
    measure::line_delays {1e-9} {0.5e-9}
} -returnCodes error -match glob -result {*not after*}

test line-3 {no pairs fail} -body {
    measure::line_delays {} {1e-9}
} -returnCodes error -match glob -result {*no edge pairs*}

set period 2.5e-9
set tolerance 4.9e-12

test lock-1 {settles at the first delay after which all stay inside} -body {
    # outside, inside, outside, then inside to the end
    measure::settled_index {2.0e-9 2.501e-9 2.51e-9 2.502e-9 2.499e-9} $period $tolerance
} -result 3

test lock-2 {a run whose last delay is outside never locks} -body {
    set edges {0 2.5e-9 5e-9}
    measure::lock_cycles $edges {2.5e-9 2.5e-9 2.6e-9} $period $tolerance 0 220
} -result 221

test lock-3 {cycles count from the start time} -body {
    set edges {}
    set delays {}
    for {set n 0} {$n < 60} {incr n} {
        lappend edges [expr {10e-9 + $n * $period}]
        # geometric settling from 500 ps with a gain of 0.1 a cycle
        lappend delays [expr {$period - 500e-12 * pow(0.9, $n)}]
    }
    # 500 ps x 0.9^n <= 4.9 ps first at n = 44
    measure::lock_cycles $edges $delays $period $tolerance 0 60
} -result 48

test lock-4 {an error of either sign unlocks} -body {
    list [measure::settled_index {2.5e-9 2.494e-9 2.5e-9} $period $tolerance] \
        [measure::settled_index {2.5e-9 2.506e-9 2.5e-9} $period $tolerance]
} -result {2 2}

test pairs-1 {a gap on tap 0 restarts the pairing} -body {
    # first segment: delays 2.6 ns; line emptied; second segment: 2.0 ns
    set tap0 {0 2.5e-9 5e-9 50e-9 52.5e-9}
    set tap8 {2.6e-9 5.1e-9 7.6e-9 52e-9 54.5e-9}
    set pairs [measure::paired_delays $tap0 $tap8 $period]
    set out {}
    foreach pair $pairs {
        lappend out [format %.2f [expr {[lindex $pair 1] * 1e9}]]
    }
    set out
} -result {2.60 2.60 2.60 2.00 2.00}

test relock-1 {an undisturbed loop relocks in zero cycles} -body {
    set pairs {}
    for {set n 0} {$n < 40} {incr n} {
        lappend pairs [list [expr {$n * $period}] 2.501e-9]
    }
    measure::relock_cycles $pairs $period $tolerance 10e-9 90e-9
} -result 0

test relock-2 {a window that never settles gives its length plus one} -body {
    set pairs {}
    for {set n 0} {$n < 40} {incr n} {
        lappend pairs [list [expr {$n * $period}] 2.0e-9]
    }
    measure::relock_cycles $pairs $period $tolerance 10e-9 60e-9
} -result 21

test relock-3 {settling inside the window counts from its start} -body {
    set pairs {}
    for {set n 0} {$n < 40} {incr n} {
        set d [expr {$n < 12 ? 2.3e-9 : 2.5e-9}]
        lappend pairs [list [expr {$n * $period}] $d]
    }
    measure::relock_cycles $pairs $period $tolerance 10e-9 100e-9
} -result 8

# overshoot

test over-1 {overshoot of a rising step} -body {
    near [measure::overshoot_pct {2.5e-9 2.51e-9 2.523e-9 2.519e-9 2.52e-9} 2.5e-9 2.52e-9] 15.0 1e-6
} -result 1

test over-2 {overshoot of a falling step} -body {
    near [measure::overshoot_pct {2.52e-9 2.50e-9 2.496e-9 2.5e-9} 2.52e-9 2.5e-9] 20.0 1e-6
} -result 1

test over-3 {a response that never passes its final value has none} -body {
    measure::overshoot_pct {2.5e-9 2.51e-9 2.519e-9} 2.5e-9 2.52e-9
} -result 0.0

test over-4 {the peak is found wherever it lies} -body {
    list [near [measure::overshoot_pct {2.524e-9 2.521e-9} 2.5e-9 2.52e-9] 20.0 1e-6] \
        [near [measure::overshoot_pct {2.521e-9 2.524e-9} 2.5e-9 2.52e-9] 20.0 1e-6]
} -result {1 1}

test over-5 {a zero step fails} -body {
    measure::overshoot_pct {1 2} 1.0 1.0
} -returnCodes error -match glob -result {*zero*}

# linearity

set lsb $measure::lsb

test inl-1 {a constant offset is no error} -body {
    near [measure::inl_lsb [list [expr {3 * $lsb + 400e-12}] [expr {7 * $lsb + 400e-12}]] [list [expr {3 * $lsb}] [expr {7 * $lsb}]]] 0 1e-9
} -result 1

test inl-2 {midrange offset halves the spread} -body {
    # residuals +2 LSB and -1 LSB about the offset: midrange +0.5, worst 1.5 LSB
    set targets [list 0 [expr {10 * $lsb}] [expr {20 * $lsb}]]
    set measured [list [expr {2 * $lsb}] [expr {9 * $lsb}] [expr {20 * $lsb}]]
    near [measure::inl_lsb $measured $targets] 1.5 1e-9
} -result 1

test inl-3 {the worst error is found in either order} -body {
    set a [measure::inl_lsb [list 0 [expr {13 * $lsb}] [expr {20 * $lsb}]] [list 0 [expr {10 * $lsb}] [expr {20 * $lsb}]]]
    set b [measure::inl_lsb [list [expr {20 * $lsb}] [expr {13 * $lsb}] 0] [list [expr {20 * $lsb}] [expr {10 * $lsb}] 0]]
    list [near $a 1.5 1e-9] [near $b 1.5 1e-9]
} -result {1 1}

test inl-4 {a late edge and an early edge are not confused} -body {
    lassign [measure::midrange_errors [list [expr {1 * $lsb}] [expr {9 * $lsb}]] [list 0 [expr {10 * $lsb}]]] offset errors
    list [near [lindex $errors 0] $lsb 1e-21] [near [lindex $errors 1] [expr {-$lsb}] 1e-21]
} -result {1 1}

test inl-5 {unequal lists fail} -body {
    measure::inl_lsb {1 2} {1}
} -returnCodes error -match glob -result {*2 edges against 1*}

# edge matching: two frames, four scheduled edges, 400 ps of latency

proc scheduled {} {
    set lsb $::measure::lsb
    return [list \
        [list 0 [expr {10 * $lsb}] 1] [list 0 [expr {100 * $lsb}] 0] \
        [list 1 [expr {266 * $lsb}] 1] [list 1 [expr {356 * $lsb}] 0]]
}

test match-1 {edges on time give no error} -body {
    set r [measure::match_edges [scheduled] \
        [list [expr {10 * $lsb + 400e-12}] [expr {266 * $lsb + 400e-12}]] \
        [list [expr {100 * $lsb + 400e-12}] [expr {356 * $lsb + 400e-12}]] 100e-12]
    list [measure::frames_in_error $r] [near [dict get $r offset] 400e-12 1e-18] \
        [near [measure::worst_abs [dict get $r errors]] 0 1e-18]
} -result {0 1 1}

test match-2 {a missing edge marks its frame} -body {
    set r [measure::match_edges [scheduled] \
        [list [expr {10 * $lsb + 400e-12}] [expr {266 * $lsb + 400e-12}]] \
        [list [expr {100 * $lsb + 400e-12}]] 100e-12]
    list [dict get $r missing] [measure::frames_in_error $r]
} -result {1 1}

test match-3 {an extra edge marks the frame it falls in} -body {
    set r [measure::match_edges [scheduled] \
        [list [expr {10 * $lsb + 400e-12}] [expr {266 * $lsb + 400e-12}] [expr {150 * $lsb + 400e-12}]] \
        [list [expr {100 * $lsb + 400e-12}] [expr {356 * $lsb + 400e-12}] [expr {200 * $lsb + 400e-12}]] 100e-12]
    list [dict get $r extra] [measure::frames_in_error $r]
} -result {{0 0} 1}

test match-4 {an edge of the wrong direction does not match} -body {
    # the first scheduled rise comes out as a fall
    set r [measure::match_edges [scheduled] \
        [list [expr {266 * $lsb + 400e-12}]] \
        [list [expr {10 * $lsb + 400e-12}] [expr {100 * $lsb + 400e-12}] [expr {356 * $lsb + 400e-12}]] 100e-12]
    list [dict get $r missing] [dict get $r extra]
} -result {0 0}

test match-5 {edge errors are signed and offset by the midrange} -body {
    # one edge 2 LSB late: midrange offset 400 ps + 1 LSB, errors -1 and +1 LSB
    set r [measure::match_edges [scheduled] \
        [list [expr {12 * $lsb + 400e-12}] [expr {266 * $lsb + 400e-12}]] \
        [list [expr {100 * $lsb + 400e-12}] [expr {356 * $lsb + 400e-12}]] 100e-12]
    list [near [lindex [dict get $r errors] 0] $lsb 1e-18] \
        [near [measure::worst_abs [dict get $r errors]] $lsb 1e-18]
} -result {1 1}

test match-7 {matched edges keep their place in the schedule} -body {
    set r [measure::match_edges [scheduled] \
        [list [expr {10 * $lsb + 400e-12}] [expr {266 * $lsb + 400e-12}]] \
        [list [expr {356 * $lsb + 400e-12}]] 100e-12]
    dict get $r positions
} -result {0 2 3}

test match-6 {nothing scheduled fails} -body {
    measure::match_edges {} {1e-9} {} 100e-12
} -returnCodes error -match glob -result {*no scheduled*}

# sampling and levels

test sample-1 {interpolates between samples} -body {
    near [measure::sample {0 1e-9 2e-9} {0 1.2 0} 0.25e-9] 0.3 1e-12
} -result 1

test sample-2 {finds the right interval on a falling slope} -body {
    near [measure::sample {0 1e-9 2e-9} {0 1.2 0} 1.75e-9] 0.3 1e-12
} -result 1

test sample-3 {a time outside the waveform fails} -body {
    measure::sample {0 1e-9} {0 1.2} 2e-9
} -returnCodes error -match glob -result {*outside*}

test average-1 {average of a ramp over part of it} -body {
    near [measure::average {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12
} -result 1

test average-2 {uneven steps are weighted by time} -body {
    # 1 for 1 s then 3 for 3 s, with a short ramp between
    near [measure::average {0 1 1.001 4} {1 1 3 3} 0 4] [expr {(1.0 + 0.002 + 3 * 2.999) / 4}] 1e-9
} -result 1

test average-3 {an empty interval fails} -body {
    measure::average {0 1} {0 1} 0.5 0.5
} -returnCodes error -match glob -result {*empty*}

test levels-1 {counts only the wrong levels} -body {
    # high from 1 ns to 3 ns
    set t {0 0.9e-9 1.1e-9 2.9e-9 3.1e-9 5e-9}
    set v {0 0 1.2 1.2 0 0}
    list [measure::wrong_levels $t $v 0.6 {{0.5e-9 0} {2e-9 1} {4e-9 0}}] \
        [measure::wrong_levels $t $v 0.6 {{0.5e-9 1} {2e-9 0} {4e-9 0}}]
} -result {0 2}

# jitter

test jitter-1 {independent terms add in power, common ones in amplitude} -body {
    near [measure::jitter_rms {3e-12 4e-12} {1e-12 1e-12}] [expr {sqrt(25e-24 + 4e-24)}] 1e-18
} -result 1

test jitter-2 {swapping the kinds changes the sum} -body {
    expr {[measure::jitter_rms {3e-12 4e-12} {}] < [measure::jitter_rms {} {3e-12 4e-12}]}
} -result 1

# margins

test lead-1 {latest event before each deadline, least over deadlines} -body {
    # pulse ends at 1.0 and 3.5 ns, latch reopenings at 1.6 and 3.8 ns
    near [measure::least_lead {1.0e-9 3.5e-9} {1.6e-9 3.8e-9}] 0.3e-9 1e-18
} -result 1

test lead-2 {the order of the deadlines does not matter} -body {
    list [near [measure::least_lead {3.5e-9 1.0e-9} {3.8e-9 1.6e-9}] 0.3e-9 1e-18] \
        [near [measure::least_lead {1.0e-9 3.6e-9} {3.8e-9 1.6e-9}] 0.2e-9 1e-18]
} -result {1 1}

test lead-3 {no event before any deadline fails} -body {
    measure::least_lead {5e-9} {1e-9 2e-9}
} -returnCodes error -match glob -result {*no event*}

test race-1 {late minus early after each reference, worst kept} -body {
    # latch closes 40 ps and 60 ps after its edges, the word changes 150 ps and 100 ps after
    near [measure::race_margin {1e-9 3.5e-9} {1.04e-9 3.56e-9} {1.15e-9 3.6e-9} 1e-9] 40e-12 1e-18
} -result 1

test race-2 {a late event that wins gives a negative margin} -body {
    near [measure::race_margin {1e-9} {1.10e-9} {1.05e-9 1.2e-9} 1e-9] -50e-12 1e-18
} -result 1

test race-3 {the worst edge is found in either order} -body {
    list [near [measure::race_margin {3.5e-9 1e-9} {3.56e-9 1.04e-9} {3.6e-9 1.15e-9} 1e-9] 40e-12 1e-18] \
        [near [measure::race_margin {1e-9 3.5e-9} {1.04e-9 3.56e-9} {1.3e-9 3.6e-9} 1e-9] 40e-12 1e-18]
} -result {1 1}

test race-4 {no edge followed by both events fails} -body {
    measure::race_margin {1e-9} {1.04e-9} {} 1e-9
} -returnCodes error -match glob -result {*no reference*}

# first time after

test after-1 {the first time after t} -body {
    measure::first_after {1e-9 2e-9 3e-9} 1.5e-9
} -result 2e-9

test after-2 {nothing after t gives an empty string} -body {
    measure::first_after {1e-9 2e-9} 2e-9
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
