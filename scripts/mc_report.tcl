# usage: tclsh scripts/mc_report.tcl BUILD_DIR REPORT
# reads the sample runs of make mc under BUILD_DIR/run/spec, writes BUILD_DIR/samples.csv and REPORT

set lsb_ps [expr {2500.0 / 256}]
set samples 64
set lock_ps 1.0
set inl_limit 2.5
set line_budget 0.3
set dtc_budget 0.25
set stage_budget_ps 2.1
set span_target_ps 302.7

set figures {
    mc_line {line_error_ps vp_v tap_inl_lsb tap1_error_ps tap2_error_ps tap3_error_ps tap4_error_ps
             tap5_error_ps tap6_error_ps tap7_error_ps tap4_error_lsb stage_min_ps stage_max_ps}
    mc_dcdl {line_error_ps vp_v base_ps full_ps step1_ps step2_ps step4_ps step8_ps step16_ps span_ps
             span_error_lsb}
}

lassign $argv build report
if {$build eq "" || $report eq ""} {
    puts stderr "usage: tclsh scripts/mc_report.tcl BUILD_DIR REPORT"
    exit 2
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc format_number {value {digits 2}} {
    return [format "%.${digits}f" $value]
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# sample standard deviation, as signoff's statistic = "sigma"
proc sigma {values} {
    if {[llength $values] < 2} {
        return 0.0
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# the value farthest from target, with its sample
proc worst {pairs target} {
    set best_distance -1
    foreach {sample value} $pairs {
        set distance [expr {abs($value - $target)}]
        if {$distance > $best_distance} {
            set best_distance $distance
            set found [list $sample $value]
        }
    }
    return $found
}

# collect figures
array set table {}
set failures {}
set elapsed [dict create]
foreach {bench names} $figures {
    dict set elapsed $bench {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $build run spec $bench typ_sample_$sample run.log]
        if {![file readable $log]} {
            lappend failures $bench $sample "no run log"
            continue
        }
        set text [read_text $log]
        set found [dict create]
        foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
            if {[string is double -strict $value]} {
                dict set found $name $value
            }
        }
        if {[regexp {Total elapsed time \(seconds\) = (\S+)} $text line seconds]} {
            dict lappend elapsed $bench $seconds
        }
        set missing {}
        foreach name $names {
            if {![dict exists $found $name]} {
                lappend missing $name
            }
        }
        if {[llength $missing] > 0} {
            set reason "no figure for [join $missing {, }]"
            set errors [regexp -all -inline -line {^.*(?:[Ee]rror|too small|failed).*$} $text]
            if {[llength $errors] > 0} {
                append reason " (log: [string trim [lindex $errors end]])"
            }
            lappend failures $bench $sample $reason
            continue
        }
        set line_error [dict get $found line_error_ps]
        if {abs($line_error) > $lock_ps} {
            set reason "bias search left the line [format_number $line_error] ps from the period"
            set errors [regexp -all -inline -line {^Error: .*$} $text]
            if {[llength $errors] > 0} {
                append reason " after [llength $errors] ngspice errors, the first '[string trim [lindex $errors 0]]'"
            }
            lappend failures $bench $sample $reason
            continue
        }
        if {$bench eq "mc_line" && [dict get $found tap_inl_lsb] > $inl_limit} {
            lappend failures $bench $sample "tap INL [format_number [dict get $found tap_inl_lsb]] LSB, over $inl_limit LSB"
        }
        foreach name $names {
            lappend table($bench,$name) $sample [dict get $found $name]
        }
    }
}

# per-sample results
set channel [open [file join $build samples.csv] w]
puts $channel "bench,sample,figure,value"
foreach {bench names} $figures {
    foreach name $names {
        if {[info exists table($bench,$name)]} {
            foreach {sample value} $table($bench,$name) {
                puts $channel "$bench,$sample,$name,$value"
            }
        }
    }
}
close $channel

proc values_of {bench name} {
    global table
    if {![info exists table($bench,$name)]} {
        return {}
    }
    set values {}
    foreach {sample value} $table($bench,$name) {
        lappend values $value
    }
    return $values
}

proc sigma_of {bench name} {
    return [sigma [values_of $bench $name]]
}

# targets for the worst sample: a step's ideal, the span's target, zero for an error,
# and the mean for a plain delay or voltage
proc target_of {bench name} {
    global lsb_ps span_target_ps
    if {[regexp {^step(\d+)_ps$} $name -> bits]} {
        return [expr {$bits * $lsb_ps}]
    }
    switch -glob -- $name {
        span_ps { return $span_target_ps }
        stage_*_ps { return 312.5 }
        *error* - tap_inl_lsb { return 0.0 }
        default { return [mean [values_of $bench $name]] }
    }
}

# cpu time of the whole run
set cpu_text "an unrecorded amount of CPU time"
set time_file [file join $build time.txt]
if {[file readable $time_file]} {
    set text [read_text $time_file]
    if {[regexp -line {^user (\S+)} $text -> user] && [regexp -line {^sys (\S+)} $text -> system]} {
        set cpu_text "[format_number [expr {($user + $system) / 60.0}] 1] minutes of CPU time"
    }
    if {[regexp -line {^real (\S+)} $text -> real]} {
        append cpu_text " and [format_number [expr {$real / 60.0}] 1] minutes of wall time"
    }
}
set command "not recorded"
set command_file [file join $build command.txt]
if {[file readable $command_file]} {
    set command [string trim [read_text $command_file]]
}
set commit "unknown"
set dirty ""
set commit_file [file join $build commit.txt]
if {[file readable $commit_file]} {
    set lines [split [string trim [read_text $commit_file]] "\n"]
    set commit [lindex $lines 0]
    if {[llength $lines] > 1} {
        set dirty ", with uncommitted changes to the cells, benches or configuration"
    }
}

# line term
set line_count [llength [values_of mc_line tap_inl_lsb]]
set tap_sigmas {}
for {set tap 1} {$tap <= 7} {incr tap} {
    lappend tap_sigmas $tap [sigma_of mc_line tap${tap}_error_ps]
}
set line_worst_tap 0
set line_worst_sigma 0.0
foreach {tap value} $tap_sigmas {
    if {$value > $line_worst_sigma} {
        set line_worst_tap $tap
        set line_worst_sigma $value
    }
}

# a stage's error is the difference of its two taps' errors, with taps 0 and 8 at zero
proc tap_errors {tap count} {
    if {$tap == 0 || $tap == 8} {
        return [lrepeat $count 0.0]
    }
    return [values_of mc_line tap${tap}_error_ps]
}

set stage_sigmas {}
set stage_square 0.0
for {set stage 1} {$stage <= 8} {incr stage} {
    set differences {}
    foreach late [tap_errors $stage $line_count] early [tap_errors [expr {$stage - 1}] $line_count] {
        lappend differences [expr {$late - $early}]
    }
    set value [sigma $differences]
    lappend stage_sigmas $stage $value
    set stage_square [expr {$stage_square + $value ** 2}]
}
set stage_rms [expr {sqrt($stage_square / 8)}]
set shape_ratio [expr {[dict get $tap_sigmas 4] / (([dict get $tap_sigmas 1] + [dict get $tap_sigmas 7]) / 2)}]

# dtc term
set dcdl_count [llength [values_of mc_dcdl span_ps]]
set span_sigma_ps [sigma_of mc_dcdl span_ps]
set span_sigma_lsb [expr {$span_sigma_ps / $lsb_ps}]

# the same seed draws the same line copy in both benches
set vp_spread 0.0
set vp_pairs 0
if {[info exists table(mc_line,vp_v)] && [info exists table(mc_dcdl,vp_v)]} {
    set line_vp [dict create {*}$table(mc_line,vp_v)]
    dict for {sample value} [dict create {*}$table(mc_dcdl,vp_v)] {
        if {[dict exists $line_vp $sample]} {
            incr vp_pairs
            set vp_spread [expr {max($vp_spread, abs($value - [dict get $line_vp $sample]))}]
        }
    }
}

proc verdict {value limit} {
    return [expr {$value <= $limit ? "within" : "over"}]
}

# report
set out {}
lappend out "# Mismatch of the line and the DCDL"
lappend out ""
lappend out "This page is generated by scripts/mc_report.tcl from the runs of `make mc`. Edit the script or rerun the target, not the page."
lappend out ""
lappend out "Tap mismatch is the known limit of this architecture, and the budget splits the sigma of a tap position into a line term (0.3 LSB, from a stage sigma of 2.1 ps) and a DTC path term (0.25 LSB at the span). The mismatch run measures the two terms apart, on two short block benches at typ with the PDK's mismatch models, one fixed seed a sample. Both benches bias their circuit as the DLL does. The DLL cell idles with its clock held low, and vp is searched in every sample so that a copy of the whole line, built from the DLL's own subcircuits with the real loads on every node and tap, delays tap 8 by one period against tap 0, within 1 ps. The search therefore absorbs the mismatch of the line's bias and the mean of its eight stages, as the locked loop does, and what remains is the spread of the taps along the line."
lappend out ""
lappend out "| bench | circuit | figures |"
lappend out "|---|---|---|"
lappend out "| mc_line | line copy of nine stages and a dummy stage, nine tap buffers each with two standard tap inputs and 5 fF, line bias | errors of taps 1 to 7 against j eighths of the measured line delay, tap INL of taps 0 to 7 after the midrange |"
lappend out "| mc_dcdl | the same line copy, DTC0 on taps 0 and 1 with its bias from the DLL's DTC leg and the other three DTCs' gates on vn, steering latch, driver and PA gate | tap 0 to the set pulse at codes 0, 1, 2, 4, 8, 16 and 31, fine steps against code 0, span |"
lappend out ""
if {$vp_pairs > 0} {
    lappend out "The bias searches of the two benches ended within [format_number [expr {$vp_spread * 1000}] 3] mV of each other in each of $vp_pairs samples, so sample n of both benches draws the same mismatch on the line copy and its bias."
    lappend out ""
}
lappend out "## Run"
lappend out ""
lappend out "The figures below come from this run, made by `make mc` on commit $commit$dirty:"
lappend out ""
lappend out "    $command"
lappend out ""
set line_times [dict get $elapsed mc_line]
set dcdl_times [dict get $elapsed mc_dcdl]
set time_note ""
if {[llength $line_times] > 0 && [llength $dcdl_times] > 0} {
    set time_note " Each mc_line run took [format_number [mean $line_times] 0] s and each mc_dcdl run [format_number [mean $dcdl_times] 0] s on average, as ngspice reports them, with two runs side by side and other simulations on the machine."
}
lappend out "It took $cpu_text, with two ngspice runs at once on one thread each.$time_note mc_line has $line_count usable samples of $samples and mc_dcdl has $dcdl_count."
lappend out ""

set row_lines {}
set signoff_log [file join $build run.log]
if {[file readable $signoff_log]} {
    foreach {line name verdict detail} [regexp -all -inline -line {^row (\w+), ([^:]*?)(?: on the schematic)?: (.*)$} [read_text $signoff_log]] {
        lappend row_lines "| $name | $verdict | $detail |"
    }
}
if {[llength $row_lines] > 0} {
    lappend out "The rows of the mismatch configuration, as signoff judged them in that run:"
    lappend out ""
    lappend out "| row | verdict | figure |"
    lappend out "|---|---|---|"
    lappend out {*}$row_lines
} else {
    lappend out "signoff printed no verdict on the rows of the mismatch configuration in that run."
}
lappend out ""

lappend out "## Line term"
lappend out ""
lappend out "| tap | sigma (ps) | sigma (LSB) |"
lappend out "|---|---|---|"
foreach {tap value} $tap_sigmas {
    lappend out "| $tap | [format_number $value] | [format_number [expr {$value / $lsb_ps}]] |"
}
lappend out ""
lappend out "The largest sigma of a tap position is [format_number [expr {$line_worst_sigma / $lsb_ps}]] LSB at tap $line_worst_tap, [verdict [expr {$line_worst_sigma / $lsb_ps}] $line_budget] the line's budget of $line_budget LSB. The sigma of the difference of adjacent taps' errors, which is a stage's delay error where the taps add none of their own, is [format_number $stage_rms] ps rms over the eight stages against the $stage_budget_ps ps that the budget assumes."

lappend out ""
lappend out "| stage | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |"
lappend out "|---|---|---|---|---|---|---|---|---|"
set row "| sigma (ps) |"
foreach {stage value} $stage_sigmas {
    append row " [format_number $value] |"
}
lappend out $row
lappend out ""
lappend out "The sigma at tap 4 is [format_number $shape_ratio] times the mean of those at taps 1 and 7. Independent stage delays alone would make it 1.51 times, because the search pins taps 0 and 8, and an independent error at each tap alone (its buffer, for example) about 0.92 times."
lappend out ""

lappend out "## DTC term"
lappend out ""
lappend out "| figure | mean (ps) | sigma (ps) | sigma (LSB) | sigma / mean |"
lappend out "|---|---|---|---|---|"
foreach {name label} {step1_ps "fine step, bit 0" step2_ps "fine step, bit 1" step4_ps "fine step, bit 2"
                      step8_ps "fine step, bit 3" step16_ps "fine step, bit 4" span_ps "31-step span"
                      base_ps "tap to set pulse, code 0" full_ps "tap to set pulse, code 31"} {
    set values [values_of mc_dcdl $name]
    if {[llength $values] == 0} {
        lappend out "| $label | - | - | - | - |"
        continue
    }
    set value [sigma $values]
    set relative "-"
    if {[string match step* $name] || $name eq "span_ps"} {
        set relative "[format_number [expr {100 * $value / [mean $values]}] 1]%"
    }
    lappend out "| $label | [format_number [mean $values]] | [format_number $value] | [format_number [expr {$value / $lsb_ps}]] | $relative |"
}
lappend out ""
lappend out "The sigma of the span is [format_number $span_sigma_lsb] LSB, [verdict $span_sigma_lsb $dtc_budget] the DTC path's budget of $dtc_budget LSB. Mismatch of the varactors alone would make the relative sigma of a step fall as the square root of its weight, while a spread of the DCDL current or of the edge threshold scales every step alike. The tap-to-pulse delays at codes 0 and 31 are listed as well, because their spread between the four DTCs moves each DTC's edges as a whole, and no loop corrects it. In this netlist the four DTCs share the DLL's one DTC bias leg, so the part of the spread that the leg causes is common to them."
lappend out ""

lappend out "## Figures of each bench"
lappend out ""
lappend out "The worst sample is the one farthest from the figure's target: zero for an error, k LSB for the step of bit weight k, 302.7 ps for the span, 312.5 ps for a stage, and the mean for a plain delay or voltage."
lappend out ""
foreach {bench names} $figures {
    lappend out "| $bench | mean | sigma | worst | sample |"
    lappend out "|---|---|---|---|---|"
    foreach name $names {
        if {![info exists table($bench,$name)]} {
            lappend out "| $name | - | - | - | - |"
            continue
        }
        set values [values_of $bench $name]
        set digits [expr {$name eq "vp_v" ? 4 : 2}]
        lassign [worst $table($bench,$name) [target_of $bench $name]] sample value
        lappend out "| $name | [format_number [mean $values] $digits] | [format_number [sigma $values] $digits] | [format_number $value $digits] | $sample |"
    }
    lappend out ""
}

lappend out "## Failed samples"
lappend out ""
if {[llength $failures] == 0} {
    lappend out "No sample failed. Every run gave all its figures, every bias search ended within $lock_ps ps of the period, and every tap INL of mc_line is under $inl_limit LSB."
} else {
    lappend out "A sample fails when its run gives no figure, when its bias search ends more than $lock_ps ps from the period, or when its tap INL exceeds $inl_limit LSB. A sample without figures is left out of the statistics above, and one over the INL limit is kept in them."
    lappend out ""
    lappend out "| bench | sample | reason |"
    lappend out "|---|---|---|"
    foreach {bench sample reason} $failures {
        lappend out "| $bench | $sample | $reason |"
    }
}

set channel [open $report w]
puts $channel [join $out "\n"]
close $channel
puts "mc_report: [expr {[llength $failures] / 3}] failed samples of [expr {2 * $samples}], report in $report"
