#!/usr/bin/env tclsh
# Reset test of the solver in Icarus, run from the project root.
# Prints unknown_outputs = N, the code bits that were x or z in any sample after reset.

set samples_expected 16

proc fail {message} {
    puts stderr "solver_reset: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join build solver_reset]
}
file mkdir $work
set image [file join $work solver_reset.vvp]
file delete -force $image

foreach source {tests/solver_reset_tb.sv rtl/solver.sv} {
    if {![file exists $source]} {
        fail "$source not found; run from the project root"
    }
}

if {[catch {exec iverilog -g2012 -o $image tests/solver_reset_tb.sv rtl/solver.sv 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed: $output"
}

set counts [regexp -all -inline -line {^unknown_outputs = (\d+)$} $output]
set runs [regexp -all -inline -line {^samples = (\d+)$} $output]
if {[llength $counts] != 2 || [llength $runs] != 2} {
    fail "no single result line in the simulation output:\n$output"
}
if {[lindex $runs 1] != $samples_expected} {
    fail "the bench took [lindex $runs 1] samples, not $samples_expected"
}
puts "unknown_outputs = [lindex $counts 1]"
