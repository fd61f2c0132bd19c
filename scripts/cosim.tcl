#!/usr/bin/env tclsh
# Builds build/cosim/solver_cosim.so, the solver for ngspice's d_cosim, with
# ngspice's vlnggen (Verilator). Run from the project root.

proc fail {message} {
    puts stderr "cosim: $message"
    exit 1
}

set root [pwd]
set sources [list [file join $root rtl solver.sv] [file join $root rtl solver_cosim.sv]]
foreach source $sources {
    if {![file exists $source]} {
        fail "$source not found; run from the project root"
    }
}
if {[auto_execok ngspice] eq "" || [auto_execok verilator] eq ""} {
    fail "ngspice and verilator must both be on PATH"
}

set out [file join $root build cosim]
file delete -force $out
file mkdir $out

# vlnggen names the library after the first argument that ends in .v, so the
# wrapper goes in through a link of that name.
file link -symbolic [file join $out solver_cosim.v] [lindex $sources 1]

# flags from the environment would reach the C++ build, and -march=native
# miscompiles on some hosts
foreach name {CFLAGS CXXFLAGS CPPFLAGS} {
    unset -nocomplain env($name)
}

cd $out
set status [catch {
    exec ngspice vlnggen -- --top-module solver_cosim [lindex $sources 0] solver_cosim.v 2>@1
} log]
set handle [open vlnggen.log w]
puts $handle $log
close $handle

if {$status != 0 || [regexp -line {^%Error} $log]} {
    puts stderr $log
    fail "vlnggen failed, see build/cosim/vlnggen.log"
}
if {![file exists solver_cosim.so] || [file size solver_cosim.so] == 0} {
    puts stderr $log
    fail "vlnggen made no solver_cosim.so, see build/cosim/vlnggen.log"
}
puts "cosim: built build/cosim/solver_cosim.so"
