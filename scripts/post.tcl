# figures of a bench from the waveforms that its deck wrote into its run folder
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] phase.tcl]
source [file join [file dirname [info script]] toggles.tcl]

proc usage {} {
    error "usage: tclsh scripts/post.tcl BENCH ?-option value ...?"
}

proc option {name {default ""}} {
    global options
    if {[dict exists $options $name]} {
        return [dict get $options $name]
    }
    if {$default eq ""} {
        error "post: option -$name is needed"
    }
    return $default
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc environment {name} {
    global env
    if {![info exists env($name)]} {
        error "post: $name is not set"
    }
    return $env($name)
}

set period 2.5e-9
set tolerance 4.9e-12
set half_lsb [expr {$measure::lsb / 2}]

if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
    usage
}
set bench [lindex $argv 0]
set options [dict create]
foreach {key value} [lrange $argv 1 end] {
    dict set options [string trimleft $key -] $value
}
set folder [environment SIGNOFF_DIR]
set level [expr {[environment SIGNOFF_VDD] / 2.0}]

proc tap_pairs {table {after -1e99}} {
    global level period
    set t [measure::column $table time]
    set tap0 [measure::crossings $t [measure::column $table tap0] $level rise $after]
    set tap8 [measure::crossings $t [measure::column $table tap8] $level rise $after]
    return [measure::paired_delays $tap0 $tap8 $period]
}

switch -- $bench {
    lock {
        set table [measure::read_table [file join $folder waves.dat]]
        set ramp_end [option ramp_end]
        set cycles [option cycles]
        set pairs [tap_pairs $table $ramp_end]
        set end [expr {$ramp_end + $cycles * $period}]
        figure cycles [measure::relock_cycles $pairs $period $tolerance $ramp_end $end]
    }
    dll_step {
        set table [measure::read_table [file join $folder waves.dat]]
        set step_time [option step_time]
        set pairs [tap_pairs $table]
        set before {}
        set after {}
        foreach pair $pairs {
            lassign $pair t d
            if {$t < $step_time} {
                lappend before $d
            } else {
                lappend after $d
            }
        }
        if {[llength $before] < 5 || [llength $after] < 10} {
            error "post: too few line delays around the step ([llength $before] before, [llength $after] after)"
        }
        figure preset_error_ps [expr {([lindex $before 1] - $period) * 1e12}]
        set settled_before [measure::mean [lrange $before end-4 end]]
        set settled_after [measure::mean [lrange $after end-4 end]]
        figure overshoot_pct [measure::overshoot_pct $after $settled_before $settled_after]
    }
    relock {
        set table [measure::read_table [file join $folder waves.dat]]
        set t [measure::column $table time]
        set rises [measure::crossings $t [measure::column $table en] $level rise]
        set falls [measure::crossings $t [measure::column $table en] $level fall]
        if {[llength $rises] != 2 || [llength $falls] != 2} {
            error "post: en must fall and rise twice, not [llength $falls] and [llength $rises] times"
        }
        set pairs [tap_pairs $table]
        figure preset_error_ps [expr {([lindex $pairs 1 1] - $period) * 1e12}]
        set end [lindex $t end]
        figure cycles_pulse [measure::relock_cycles $pairs $period $tolerance [lindex $rises 0] [lindex $falls 1]]
        figure cycles_cycle [measure::relock_cycles $pairs $period $tolerance [lindex $rises 1] $end]
    }
    carrier -
    ramp {
        set table [measure::read_table [file join $folder waves.dat]]
        set t [measure::column $table time]
        set first [option first_frame]
        set last [option last_frame]
        set latency [option latency]
        set first_edge [option first_edge]
        set lsb $measure::lsb

        # issued words, each byte read as its dtc's code latch closes in the frame
        # that fires it, because the bytes of dtc2 and dtc3 change just after tau0 at
        # slow_cold (while both of their latches are closed)
        set tau0 [measure::crossings $t [measure::column $table tap0] $level rise]
        if {[llength $tau0] <= $last + 1} {
            error "post: [llength $tau0] frames, frame $last and the next one are needed"
        }
        set bits {}
        for {set b 0} {$b < 32} {incr b} {
            lappend bits [measure::column $table w$b]
        }
        set latch_closes {}
        foreach i {0 1 2 3} {
            lappend latch_closes [measure::crossings $t [measure::column $table open$i] $level fall]
        }
        set increments [toggles::increments [option vectors] $first_edge $period [expr {$last + 1}]]
        set model [phase::schedule 0 $increments]

        set frames {}
        set code_errors 0
        set count_wrong {}
        set model_level -1
        for {set f $first} {$f <= $last} {incr f} {
            set at [lindex $tau0 $f]
            set levels {}
            foreach closes $latch_closes i {0 1 2 3} {
                set close [measure::first_after $closes $at]
                if {$close eq "" || $close > $at + $period} {
                    error "post: the code latch of dtc$i does not close in frame $f"
                }
                foreach column [lrange $bits [expr {8 * $i}] [expr {8 * $i + 7}]] {
                    lappend levels [expr {[measure::sample $t $column $close] > $level}]
                }
            }
            set code [toggles::word $levels]
            set expected [phase::code [lindex $model [expr {$f - $latency}]]]
            if {![toggles::same $code $expected]} {
                incr code_errors
            }
            lappend frames [list $f $at $code]
        }

        # edges against their issued targets, on the carrier at the PA gate
        set pa [measure::column $table pa]
        set start_level [expr {[measure::sample $t $pa [lindex $tau0 $first]] > $level}]
        set scheduled [toggles::scheduled $frames $start_level $lsb]
        set rises [measure::crossings $t $pa $level rise [lindex $tau0 $first]]
        set falls [measure::crossings $t $pa $level fall [lindex $tau0 $first]]
        set result [measure::match_edges $scheduled $rises $falls [expr {20 * $lsb}]]

        # a frame is wrong where an edge is missing or extra, or where the
        # issued word makes another number of edges than the model's word
        set wrong [lsort -unique [concat [dict get $result missing] [dict get $result extra]]]
        set issued_level $start_level
        set model_level $start_level
        foreach frame $frames {
            lassign $frame f at code
            lassign [toggles::count $code $issued_level] issued_count issued_level
            set expected [phase::code [lindex $model [expr {$f - $latency}]]]
            lassign [toggles::count $expected $model_level] model_count model_level
            if {$issued_count != $model_count && $f ni $wrong} {
                lappend wrong $f
            }
        }
        if {$bench eq "carrier"} {
            # sample pairs with a wrong frame
            set pairs {}
            foreach f $wrong {
                lappend pairs [expr {($f - $first) / 2}]
            }
            figure count_errors [llength [lsort -unique $pairs]]
        } else {
            figure count_errors [llength $wrong]
        }
        figure edge_error_lsb [expr {[measure::worst_abs [dict get $result errors]] / $lsb}]
        figure code_errors $code_errors

        # matched edges against their targets, for the datasheet's plot
        set channel [open [file join $folder edges.txt] w]
        puts $channel "# target_s measured_s error_lsb rising"
        foreach m [dict get $result measured] position [dict get $result positions] e [dict get $result errors] {
            lassign [lindex $scheduled $position] f target direction
            puts $channel [format "%.6e %.6e %.4f %d" $target $m [expr {$e / $lsb}] $direction]
        }
        close $channel

        # loop state at the first measured frame and at the end
        set pairs [tap_pairs $table]
        set first_delay ""
        foreach pair $pairs {
            if {[lindex $pair 0] >= [lindex $tau0 $first] - $period / 2} {
                set first_delay [lindex $pair 1]
                break
            }
        }
        if {$first_delay eq ""} {
            error "post: no line delay at frame $first"
        }
        figure preset_error_ps [expr {($first_delay - $period) * 1e12}]
        set recent {}
        foreach pair [lrange $pairs end-7 end] {
            lappend recent [lindex $pair 1]
        }
        figure static_offset_ps [expr {([measure::mean $recent] - $period) * 1e12}]

        if {$bench eq "carrier"} {
            # dtc3 latch closing against the word that the same tap 6 edge captures
            set tap6 [measure::crossings $t [measure::column $table tap6] $level rise]
            set closes [measure::crossings $t [measure::column $table open3] $level fall]
            set changes {}
            for {set b 24} {$b < 32} {incr b} {
                foreach direction {rise fall} {
                    lappend changes {*}[measure::crossings $t [measure::column $table w$b] $level $direction]
                }
            }
            figure hold_margin_ps [expr {[measure::race_margin $tap6 $closes $changes $period] * 1e12}]

            # dtc0 word, captured on tap 4, to the closing of its code latch
            set closes0 [measure::crossings $t [measure::column $table open0] $level fall]
            set changes0 {}
            for {set b 0} {$b < 8} {incr b} {
                foreach direction {rise fall} {
                    lappend changes0 {*}[measure::crossings $t [measure::column $table w$b] $level $direction]
                }
            }
            figure setup_margin_ps [expr {[measure::least_lead $changes0 $closes0] * 1e12}]

            # latest pulse end to its dtc's latch reopening
            set least ""
            foreach i {0 1 2 3} {
                set ends [concat \
                    [measure::crossings $t [measure::column $table setb$i] $level rise] \
                    [measure::crossings $t [measure::column $table rst$i] $level fall]]
                set opens [measure::crossings $t [measure::column $table open$i] $level rise]
                set lead [measure::least_lead $ends $opens]
                if {$least eq "" || $lead < $least} {
                    set least $lead
                }
            }
            figure pulse_margin_ps [expr {$least * 1e12}]

            set power_first [option power_first]
            set power_last [option power_last]
            set current [measure::average $t [measure::column $table ivdd] \
                [lindex $tau0 $power_first] [lindex $tau0 $power_last]]
            figure power_mw [expr {abs($current) * [environment SIGNOFF_VDD] * 1e3}]
        }
    }
    inl -
    heal {
        set table [measure::read_table [file join $folder waves.dat]]
        set t [measure::column $table time]
        set lsb $measure::lsb
        set schedule [toggles::read_schedule [option schedule]]
        set tau0 [measure::crossings $t [measure::column $table tap0] $level rise]
        set last [lindex $schedule end 0]
        if {[llength $tau0] <= $last + 1} {
            error "post: [llength $tau0] frames, frame $last and the next one are needed"
        }
        set pa [measure::column $table pa]
        set first [lindex $schedule 0 0]
        set start [lindex $tau0 $first]
        set start_level [expr {[measure::sample $t $pa $start] > $level}]

        set fired {}
        set carrier {}
        foreach frame $schedule {
            lassign $frame f word undisturbed tag
            lappend fired [list $f [lindex $tau0 $f] $word]
            lappend carrier [list $f [lindex $tau0 $f] $undisturbed]
        }
        set scheduled [toggles::scheduled $fired $start_level $lsb]
        set rises [measure::crossings $t $pa $level rise $start]
        set falls [measure::crossings $t $pa $level fall $start]
        set result [measure::match_edges $scheduled $rises $falls [expr {20 * $lsb}]]
        set missing [llength [dict get $result missing]]
        set extra [llength [dict get $result extra]]
        if {$bench eq "inl" && ($missing || $extra)} {
            error "post: $missing scheduled edges missing and $extra extra, in frames [dict get $result missing] [dict get $result extra]"
        }

        set pairs [tap_pairs $table]
        set first_delay ""
        foreach pair $pairs {
            if {[lindex $pair 0] >= $start - $period / 2} {
                set first_delay [lindex $pair 1]
                break
            }
        }
        if {$first_delay eq ""} {
            error "post: no line delay at frame $first"
        }
        figure preset_error_ps [expr {($first_delay - $period) * 1e12}]

        if {$bench eq "inl"} {
            set measured [dict get $result measured]
            set positions [dict get $result positions]
            figure inl_lsb [expr {[measure::worst_abs [dict get $result errors]] / $lsb}]

            # line term: every tap at code 0; dtc term: each fine sweep against
            # its own code 0, tap and level; rise against fall
            set tap_measured {}
            set tap_targets {}
            set groups [dict create]
            set tags [dict create]
            foreach frame $schedule {
                dict set tags [lindex $frame 0] [lindex $frame 3]
            }
            set rise_sum 0.0
            set fall_sum 0.0
            set rise_count 0
            set fall_count 0
            set history [dict create]
            foreach m $measured position $positions {
                lassign [lindex $scheduled $position] f target direction quarter k
                set residual [expr {$m - $target}]
                if {($k & 31) == 0} {
                    lappend tap_measured $m
                    lappend tap_targets $target
                }
                if {[dict get $tags $f] eq "sweep" && "$quarter [expr {$k >> 5}]" in {{1 1} {2 0}}} {
                    dict lappend groups [list $quarter [expr {$k >> 5}] $direction] [list [expr {$k & 31}] $residual]
                }
                if {$direction} {
                    set rise_sum [expr {$rise_sum + $residual}]
                    incr rise_count
                } else {
                    set fall_sum [expr {$fall_sum + $residual}]
                    incr fall_count
                }
                if {$quarter == 1 && [dict get $tags $f] in {after_31 after_63}} {
                    dict set history [dict get $tags $f] [expr {$m - [lindex $tau0 $f]}]
                }
            }
            figure taps_lsb [measure::inl_lsb $tap_measured $tap_targets]
            set fine_worst 0.0
            dict for {group points} $groups {
                set reference ""
                foreach point $points {
                    if {[lindex $point 0] == 0} {
                        set reference [lindex $point 1]
                    }
                }
                if {$reference eq "" || [llength $points] != 32} {
                    error "post: fine sweep $group has [llength $points] codes"
                }
                set fine_measured {}
                set fine_targets {}
                foreach point $points {
                    lappend fine_measured [expr {[lindex $point 1] - $reference}]
                    lappend fine_targets 0.0
                }
                set fine_worst [expr {max($fine_worst, [measure::inl_lsb $fine_measured $fine_targets])}]
            }
            figure fine_lsb $fine_worst
            if {$rise_count == 0 || $fall_count == 0} {
                error "post: edges of one direction only"
            }
            figure polarity_lsb [expr {($rise_sum / $rise_count - $fall_sum / $fall_count) / $lsb}]
            if {[dict size $history] != 2} {
                error "post: the code 31 edges after 31 and after 63 were not both measured"
            }
            figure history_lsb [expr {([dict get $history after_63] - [dict get $history after_31]) / $lsb}]
        } else {
            # levels between the undisturbed carrier's edges, read after the
            # output latency; the interval after each disabled edge is left out
            set offset [dict get $result offset]
            set reference [toggles::scheduled $carrier $start_level $lsb]
            set fired_times {}
            foreach pulse [toggles::pulses $fired $lsb] {
                lappend fired_times [lindex $pulse 1]
            }
            set checkpoints {}
            set skipped {}
            foreach edge [lrange $reference 0 end-1] next [lrange $reference 1 end] {
                set time [expr {([lindex $edge 1] + [lindex $next 1]) / 2 + $offset}]
                set check [list $time [lindex $edge 2]]
                if {[lindex $edge 1] in $fired_times} {
                    lappend checkpoints $check
                } else {
                    lappend skipped $check
                }
            }
            if {[llength $skipped] == 0} {
                error "post: no edge of the carrier was disabled"
            }
            if {[measure::wrong_levels $t $pa $level $skipped] == 0} {
                error "post: the disabled edges still reached the output"
            }
            figure wrong_levels [measure::wrong_levels $t $pa $level $checkpoints]
            figure checked_levels [llength $checkpoints]
        }
    }
    default {
        error "post: no bench $bench"
    }
}
