namespace eval measure {
    variable lsb [expr {2.5e-9 / 256}]
}

# wrdata table with one time column and a header of vector names
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "measure: $path has no header naming time and its vectors"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "measure: $path line $row has [llength $values] values, not [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "measure: $path line $row holds '$value', not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        error "measure: $path holds fewer than two samples"
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: the table has no vector $name"
    }
    return [dict get $table $name]
}

# threshold crossings, linearly interpolated; direction rise or fall
proc measure::crossings {times values level direction {after -1e99}} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t > $after} {
                lappend found $t
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# line delay of each reference edge: tap 8 edge n minus tap 0 edge n
proc measure::line_delays {tap0_edges tap8_edges} {
    set count [expr {min([llength $tap0_edges], [llength $tap8_edges])}]
    if {$count == 0} {
        error "measure: no edge pairs on tap 0 and tap 8"
    }
    set delays {}
    foreach t0 [lrange $tap0_edges 0 $count-1] t8 [lrange $tap8_edges 0 $count-1] {
        if {$t8 <= $t0} {
            error "measure: tap 8 edge at $t8 is not after its tap 0 edge at $t0"
        }
        lappend delays [expr {$t8 - $t0}]
    }
    return $delays
}

# line delays of a run in which the line may have been emptied: a gap of
# over 1.5 periods on tap 0 starts a new pairing; returns {edge delay} pairs
proc measure::paired_delays {tap0_edges tap8_edges period} {
    set segments {}
    set current {}
    set last ""
    foreach t $tap0_edges {
        if {$last ne "" && $t - $last > 1.5 * $period} {
            lappend segments $current
            set current {}
        }
        lappend current $t
        set last $t
    }
    lappend segments $current

    set pairs {}
    set count [llength $segments]
    for {set s 0} {$s < $count} {incr s} {
        set edges [lindex $segments $s]
        set begin [lindex $edges 0]
        set end [expr {$s + 1 < $count ? [lindex $segments $s+1 0] : 1e99}]
        set taps8 {}
        foreach t8 $tap8_edges {
            if {$t8 > $begin && $t8 < $end} {
                lappend taps8 $t8
            }
        }
        foreach t0 $edges d [measure::line_delays $edges $taps8] {
            if {$d ne ""} {
                lappend pairs [list $t0 $d]
            }
        }
    }
    return $pairs
}

# reference cycles from an event to lock, on the pairs whose tap 0 edge
# lies in [start, end); a window that never locks gives its length plus one
proc measure::relock_cycles {pairs period tolerance start end} {
    set edges {}
    set delays {}
    foreach pair $pairs {
        lassign $pair t d
        if {$t >= $start && $t < $end} {
            lappend edges $t
            lappend delays $d
        }
    }
    set cycles_in_window [expr {round(($end - $start) / $period)}]
    if {[llength $delays] == 0} {
        return [expr {$cycles_in_window + 1}]
    }
    return [measure::lock_cycles $edges $delays $period $tolerance $start $cycles_in_window]
}

# index of the first delay after which every delay stays within tolerance
# of the period; the length of the list when the last one is outside
proc measure::settled_index {delays period tolerance} {
    set index [llength $delays]
    for {set n [expr {[llength $delays] - 1}]} {$n >= 0} {incr n -1} {
        if {abs([lindex $delays $n] - $period) > $tolerance} {
            break
        }
        set index $n
    }
    return $index
}

# reference cycles from start to lock; a run that never locks gives its
# length in cycles plus one
proc measure::lock_cycles {tap0_edges delays period tolerance start cycles_in_run} {
    set index [measure::settled_index $delays $period $tolerance]
    if {$index >= [llength $delays]} {
        return [expr {$cycles_in_run + 1}]
    }
    set cycles [expr {round(([lindex $tap0_edges $index] - $start) / $period)}]
    return [expr {max($cycles, 0)}]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# overshoot of a step response in percent of the step; before and after
# are the settled values measured on each side of the step
proc measure::overshoot_pct {response before after} {
    set step [expr {$after - $before}]
    if {$step == 0} {
        error "measure: a step of zero has no overshoot"
    }
    set peak 0.0
    foreach value $response {
        set excess [expr {($value - $after) / $step}]
        if {$excess > $peak} {
            set peak $excess
        }
    }
    return [expr {100.0 * $peak}]
}

# residuals of measured edges against targets, offset by the midrange
# (the one constant that minimises the largest error)
proc measure::midrange_errors {measured targets} {
    if {[llength $measured] != [llength $targets] || [llength $measured] == 0} {
        error "measure: [llength $measured] edges against [llength $targets] targets"
    }
    set residuals {}
    foreach m $measured t $targets {
        lappend residuals [expr {$m - $t}]
    }
    set low [tcl::mathfunc::min {*}$residuals]
    set high [tcl::mathfunc::max {*}$residuals]
    set offset [expr {($low + $high) / 2.0}]
    set errors {}
    foreach r $residuals {
        lappend errors [expr {$r - $offset}]
    }
    return [list $offset $errors]
}

proc measure::worst_abs {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# largest error in LSB after the midrange offset
proc measure::inl_lsb {measured targets} {
    variable lsb
    lassign [measure::midrange_errors $measured $targets] offset errors
    return [expr {[measure::worst_abs $errors] / $lsb}]
}

# match output edges to scheduled ones
#   expected: list of {frame time direction}, in time order
#   rises, falls: measured output edges
#   window: largest distance of an edge from its target after the offset
# Returns a dict: offset; errors, measured and positions (the index in
# expected), one each per matched edge; missing and extra (lists of
# frames), each extra edge credited to the frame before it.
proc measure::match_edges {expected rises falls window} {
    if {[llength $expected] == 0} {
        error "measure: no scheduled edges"
    }
    set edges {}
    foreach t $rises {
        lappend edges [list $t 1]
    }
    foreach t $falls {
        lappend edges [list $t 0]
    }
    set edges [lsort -real -index 0 $edges]

    # coarse offset: median distance from each target to the next edge of its direction
    set distances {}
    foreach item $expected {
        lassign $item frame target direction
        foreach edge $edges {
            lassign $edge t d
            if {$d == $direction && $t >= $target} {
                lappend distances [expr {$t - $target}]
                break
            }
        }
    }
    if {[llength $distances] == 0} {
        error "measure: no output edge follows any target"
    }
    set distances [lsort -real $distances]
    set offset [lindex $distances [expr {[llength $distances] / 2}]]

    set used [lrepeat [llength $edges] 0]
    set matched {}
    set missing {}
    set position 0
    foreach item $expected {
        lassign $item frame target direction
        set best -1
        set best_distance $window
        set index 0
        foreach edge $edges {
            lassign $edge t d
            set distance [expr {abs($t - $target - $offset)}]
            if {$d == $direction && ![lindex $used $index] && $distance <= $best_distance} {
                set best $index
                set best_distance $distance
            }
            incr index
        }
        if {$best < 0} {
            lappend missing $frame
        } else {
            lset used $best 1
            lappend matched [list [lindex $edges $best 0] $target $position]
        }
        incr position
    }

    set extra {}
    set first_target [lindex $expected 0 1]
    set last_target [lindex $expected end 1]
    set index 0
    foreach edge $edges {
        set t [lindex $edge 0]
        if {![lindex $used $index]
                && $t >= $first_target + $offset - $window
                && $t <= $last_target + $offset + $window} {
            set owner [lindex $expected 0 0]
            foreach item $expected {
                if {[lindex $item 1] + $offset - $window <= $t} {
                    set owner [lindex $item 0]
                }
            }
            lappend extra $owner
        }
        incr index
    }

    set errors {}
    set measured {}
    set positions {}
    set fine_offset $offset
    if {[llength $matched] > 0} {
        set targets {}
        foreach pair $matched {
            lassign $pair t target position
            lappend measured $t
            lappend targets $target
            lappend positions $position
        }
        lassign [measure::midrange_errors $measured $targets] fine_offset errors
    }
    return [dict create offset $fine_offset errors $errors measured $measured \
        positions $positions missing $missing extra $extra]
}

# frames with a missing or an extra edge
proc measure::frames_in_error {result} {
    return [llength [lsort -unique [concat [dict get $result missing] [dict get $result extra]]]]
}

# value of a waveform at a time, linearly interpolated
proc measure::sample {times values t} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "measure: cannot sample [llength $values] values on $count times"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# first of a sorted list of times after t, or an empty string
proc measure::first_after {times t} {
    foreach time $times {
        if {$time > $t} {
            return $time
        }
    }
    return ""
}

# time average of a waveform over [start, end], by the trapezoid rule
proc measure::average {times values start end} {
    if {$end <= $start} {
        error "measure: empty interval $start to $end"
    }
    set area 0.0
    set t0 $start
    set v0 [measure::sample $times $values $start]
    foreach t1 $times v1 $values {
        if {$t1 <= $start} {
            continue
        }
        if {$t1 >= $end} {
            break
        }
        set area [expr {$area + ($v0 + $v1) * ($t1 - $t0) / 2.0}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [measure::sample $times $values $end]
    set area [expr {$area + ($v0 + $v1) * ($end - $t0) / 2.0}]
    return [expr {$area / ($end - $start)}]
}

# logic levels read at checkpoints that differ from the expected ones
#   checkpoints: list of {time expected_level}
proc measure::wrong_levels {times values threshold checkpoints} {
    set wrong 0
    foreach checkpoint $checkpoints {
        lassign $checkpoint t expected
        set level [expr {[measure::sample $times $values $t] > $threshold}]
        if {$level != $expected} {
            incr wrong
        }
    }
    return $wrong
}

# jitter: independent contributions add in power, common ones in amplitude
proc measure::jitter_rms {independent coherent} {
    set power 0.0
    foreach sigma $independent {
        set power [expr {$power + $sigma * $sigma}]
    }
    set common 0.0
    foreach sigma $coherent {
        set common [expr {$common + $sigma}]
    }
    return [expr {sqrt($power + $common * $common)}]
}

# least time from an event to the deadline that follows it: for each deadline,
# the latest event before it (pulse end to latch reopening)
proc measure::least_lead {events deadlines} {
    set least ""
    foreach deadline $deadlines {
        set latest ""
        foreach event $events {
            if {$event < $deadline && ($latest eq "" || $event > $latest)} {
                set latest $event
            }
        }
        if {$latest eq ""} {
            continue
        }
        set lead [expr {$deadline - $latest}]
        if {$least eq "" || $lead < $least} {
            set least $lead
        }
    }
    if {$least eq ""} {
        error "measure: no event comes before any deadline"
    }
    return $least
}

# same-edge race: after each reference edge, the first late event minus the
# first early event, worst over the edges in which both happen within window;
# negative where the late event won
proc measure::race_margin {references early late window} {
    set least ""
    foreach reference $references {
        set first_early ""
        foreach t $early {
            if {$t > $reference && $t < $reference + $window} {
                set first_early $t
                break
            }
        }
        set first_late ""
        foreach t [lsort -real $late] {
            if {$t > $reference && $t < $reference + $window} {
                set first_late $t
                break
            }
        }
        if {$first_early eq "" || $first_late eq ""} {
            continue
        }
        set margin [expr {$first_late - $first_early}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    if {$least eq ""} {
        error "measure: no reference edge is followed by both events"
    }
    return $least
}
