package require tcltest
namespace import ::tcltest::*
file mkdir [file join [file dirname [info script]] .. build tests]
configure -tmpdir [file join [file dirname [info script]] .. build tests]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts toggles.tcl]

set period 2.5e-9
set lsb [expr {$period / 256}]
set vdd 1.2
set edge 20e-12

# a waveform from its switching times: list of {time level}, 20 ps edges
proc breakpoints {switches} {
    global edge vdd
    set points {}
    foreach switch $switches {
        lassign $switch t level
        lappend points [list [expr {$t - $edge / 2}] [expr {$level ? 0.0 : $vdd}]]
        lappend points [list [expr {$t + $edge / 2}] [expr {$level ? $vdd : 0.0}]]
    }
    return $points
}

proc value_at {points t} {
    global vdd
    set value [expr {[lindex $points 0 1]}]
    foreach p $points q [lrange $points 1 end] {
        if {$q eq ""} {
            if {$t >= [lindex $p 0]} {
                set value [lindex $p 1]
            }
            break
        }
        lassign $p t0 v0
        lassign $q t1 v1
        if {$t < $t0} {
            break
        }
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set value $v1
    }
    return $value
}

# the carrier's switching times from the words, each edge moved by shift_proc
proc carrier_switches {schedule shift_proc} {
    global period lsb
    set fired {}
    foreach frame $schedule {
        lassign $frame f word
        lappend fired [list $f [expr {1.3e-9 + $f * $period}] $word]
    }
    set switches {}
    foreach item [toggles::scheduled $fired 0 $lsb] {
        lassign $item f target direction quarter k
        lappend switches [list [expr {$target + 500e-12 + [$shift_proc $f $direction $quarter $k] * $lsb}] $direction]
    }
    return $switches
}

# a run folder holding waves.dat for tap0, tap8 and pa
proc write_run {name frames pa {tap_error 0.0}} {
    global period
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    set tap0 {}
    set tap8 {}
    for {set f 0} {$f <= $frames + 2} {incr f} {
        set t [expr {1.3e-9 + $f * $period}]
        lappend tap0 [list $t 1] [list [expr {$t + $period / 2}] 0]
        lappend tap8 [list [expr {$t + $period + $tap_error}] 1] [list [expr {$t + 1.5 * $period + $tap_error}] 0]
    }
    set waves [list [breakpoints $tap0] [breakpoints $tap8] [breakpoints $pa]]
    set times {}
    foreach wave $waves {
        foreach point $wave {
            lappend times [lindex $point 0]
        }
    }
    lappend times 0.0 [expr {1.3e-9 + ($frames + 3) * $period}]
    set channel [open [file join $folder waves.dat] w]
    puts $channel " time tap0 tap8 pa"
    foreach t [lsort -real -unique $times] {
        set row [list $t]
        foreach wave $waves {
            lappend row [value_at $wave $t]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $folder
}

proc post {folder args} {
    global root vdd env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) $vdd
    set figures [dict create]
    foreach line [split [exec tclsh [file join $root scripts post.tcl] {*}$args] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set inl_schedule [toggles::read_schedule [file join $root tests cases inl_schedule.txt]]
set heal_schedule [toggles::read_schedule [file join $root tests cases heal_schedule.txt]]
set tags [dict create]
foreach frame $inl_schedule {
    dict set tags [lindex $frame 0] [lindex $frame 3]
}

# rising edges 0.3 LSB late, DTC1's falling edge at code 49 one LSB late,
# and the code 31 edge after code 63 two LSB late
proc inl_shift {f direction quarter k} {
    global tags
    set shift [expr {$direction ? 0.3 : 0.0}]
    if {$quarter == 1 && $k == 49 && !$direction} {
        set shift [expr {$shift + 1.0}]
    }
    if {[dict get $tags $f] eq "after_63" && $quarter == 1} {
        set shift [expr {$shift + 2.0}]
    }
    return $shift
}

proc no_shift {args} {
    return 0.0
}

test inl-1 {figures of a known set of edge errors} -body {
    set folder [write_run inl 77 [carrier_switches $inl_schedule inl_shift]]
    set f [post $folder inl -schedule [file join $root tests cases inl_schedule.txt]]
    list [near [dict get $f inl_lsb] 1.15 0.01] [near [dict get $f taps_lsb] 0.15 0.01] \
        [near [dict get $f fine_lsb] 0.5 0.01] [near [dict get $f history_lsb] 2.0 0.01] \
        [expr {[dict get $f polarity_lsb] > 0.25 && [dict get $f polarity_lsb] < 0.4}] \
        [near [dict get $f preset_error_ps] 0.0 0.01]
} -result {1 1 1 1 1 1}

test inl-2 {a line 3 ps long shows as preset error} -body {
    set folder [write_run inl_long 77 [carrier_switches $inl_schedule no_shift] 3e-12]
    set f [post $folder inl -schedule [file join $root tests cases inl_schedule.txt]]
    list [near [dict get $f preset_error_ps] 3.0 0.01] [near [dict get $f inl_lsb] 0.0 0.01]
} -result {1 1}

test inl-3 {a missing waveform file fails} -body {
    post [file join [temporaryDirectory] nothing] inl -schedule [file join $root tests cases inl_schedule.txt]
} -returnCodes error -match glob -result {*no table*}

test inl-4 {a missing option fails} -body {
    post [write_run inl_plain 77 [carrier_switches $inl_schedule no_shift]] inl
} -returnCodes error -match glob -result {*-schedule is needed*}

test heal-1 {a latch that heals leaves no wrong level} -body {
    set f [post [write_run heal 14 [carrier_switches $heal_schedule no_shift]] heal -schedule [file join $root tests cases heal_schedule.txt]]
    list [dict get $f wrong_levels] [expr {[dict get $f checked_levels] > 10}]
} -result {0 1}

# a toggle flip-flop's output, high before the first pulse, switches at
# every pulse that fires, so it is inverted over the four levels between
# the disabled rise and the disabled fall
test heal-2 {an output that stays inverted is counted} -body {
    set fired {}
    foreach frame $heal_schedule {
        lassign $frame f word
        lappend fired [list $f [expr {1.3e-9 + $f * $period}] $word]
    }
    set level 1
    set switches {{1.0e-9 1}}
    foreach pulse [toggles::pulses $fired $lsb] {
        set level [expr {1 - $level}]
        lappend switches [list [expr {[lindex $pulse 1] + 500e-12}] $level]
    }
    set f [post [write_run heal_toggle 14 $switches] heal -schedule [file join $root tests cases heal_schedule.txt]]
    dict get $f wrong_levels
} -result 4

test heal-3 {a disabled edge that still fires fails the run} -body {
    set fired {}
    foreach frame $heal_schedule {
        lassign $frame f word carrier
        lappend fired [list $f $carrier $carrier]
    }
    post [write_run heal_undisturbed 14 [carrier_switches $fired no_shift]] heal -schedule [file join $root tests cases heal_schedule.txt]
} -returnCodes error -match glob -result {*still reached the output*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
