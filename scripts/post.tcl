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
        figure preset_error_ps [expr {([lindex $before 0] - $period) * 1e12}]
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
        figure preset_error_ps [expr {([lindex $pairs 0 1] - $period) * 1e12}]
        set end [lindex $t end]
        figure cycles_pulse [measure::relock_cycles $pairs $period $tolerance [lindex $rises 0] [lindex $falls 1]]
        figure cycles_cycle [measure::relock_cycles $pairs $period $tolerance [lindex $rises 1] $end]
    }
    carrier -
    ramp {
        set table [measure::read_table [file join $folder waves.dat]]
        set t [measure::column $table time]
        lassign [option frames] first last
        set latency [option latency]
        set first_edge [option first_edge]
        set lsb $measure::lsb

        # issued words, read at tau0 of the frame that fires them
        set tau0 [measure::crossings $t [measure::column $table tap0] $level rise]
        if {[llength $tau0] <= $last + 1} {
            error "post: [llength $tau0] frames, frame $last and the next one are needed"
        }
        set bits {}
        for {set b 0} {$b < 32} {incr b} {
            lappend bits [measure::column $table w$b]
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
            foreach column $bits {
                lappend levels [expr {[measure::sample $t $column $at] > $level}]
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
            lassign [option power_frames] power_first power_last
            set current [measure::average $t [measure::column $table ivdd] \
                [lindex $tau0 $power_first] [lindex $tau0 $power_last]]
            figure power_mw [expr {abs($current) * [environment SIGNOFF_VDD] * 1e3}]
        }
    }
    default {
        error "post: no bench $bench"
    }
}
