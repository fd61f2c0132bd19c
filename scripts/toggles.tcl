# Scheduled carrier edges from the words that the front end fires
namespace eval toggles {}

# quarters of a 32-bit word: list of four {e k level}
proc toggles::quarters {code} {
    set quarters {}
    foreach i {0 1 2 3} {
        set byte [expr {($code >> (8 * $i)) & 0xff}]
        lappend quarters [list [expr {$byte >> 7}] [expr {$byte & 0x3f}] [expr {($byte >> 6) & 1}]]
    }
    return $quarters
}

# word from bit levels, bit 0 first
proc toggles::word {bits} {
    if {[llength $bits] != 32} {
        error "toggles: a word needs 32 bits, not [llength $bits]"
    }
    set code 0
    set index 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "toggles: bit $index is '$bit'"
        }
        set code [expr {$code | ($bit << $index)}]
        incr index
    }
    return $code
}

# edges that the words schedule, with the level of the carrier before the
# first one; a quarter whose level the carrier already has makes no edge.
#   frames: list of {frame tau0 code}
# Returns a list of {frame time direction quarter k}.
proc toggles::scheduled {frames start_level lsb} {
    set level $start_level
    set edges {}
    foreach frame $frames {
        lassign $frame index tau0 code
        set i 0
        foreach quarter [toggles::quarters $code] {
            lassign $quarter e k target
            if {$e && $target != $level} {
                lappend edges [list $index [expr {$tau0 + (64 * $i + $k) * $lsb}] $target $i $k]
                set level $target
            }
            incr i
        }
    }
    return $edges
}

# every pulse that the words fire, whatever the carrier's level:
# a list of {frame time level}
proc toggles::pulses {frames lsb} {
    set pulses {}
    foreach frame $frames {
        lassign $frame index tau0 code
        set i 0
        foreach quarter [toggles::quarters $code] {
            lassign $quarter e k target
            if {$e} {
                lappend pulses [list $index [expr {$tau0 + (64 * $i + $k) * $lsb}] $target]
            }
            incr i
        }
    }
    return $pulses
}

# number of edges a word makes from a level, and the level after it
proc toggles::count {code level} {
    set count 0
    foreach quarter [toggles::quarters $code] {
        lassign $quarter e k target
        if {$e && $target != $level} {
            incr count
            set level $target
        }
    }
    return [list $count $level]
}

# whether two words fire the same edges: enables equal, and k and level
# equal wherever enabled
proc toggles::same {code other} {
    foreach a [toggles::quarters $code] b [toggles::quarters $other] {
        if {[lindex $a 0] != [lindex $b 0]} {
            return 0
        }
        if {[lindex $a 0] && [lrange $a 1 2] ne [lrange $b 1 2]} {
            return 0
        }
    }
    return 1
}

# dphi at each rising clock edge, from a d_source vector file
#   edge j at first_edge + j period; a line takes effect at its time
proc toggles::increments {path first_edge period edges} {
    if {![file readable $path]} {
        error "toggles: no vector file $path"
    }
    set channel [open $path r]
    set changes {}
    set row 0
    foreach line [split [read $channel] "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 14 || ![regexp {^([0-9.eE+-]+)(n?)$} [lindex $fields 0] -> number unit]} {
            close $channel
            error "toggles: $path line $row is not a time and 13 states"
        }
        set time [expr {$unit eq "n" ? $number * 1e-9 : $number}]
        set value 0
        foreach state [lrange $fields 1 end] {
            if {$state ni {0s 1s}} {
                close $channel
                error "toggles: $path line $row has state '$state'"
            }
            set value [expr {($value << 1) | ($state eq "1s")}]
        }
        lappend changes [list $time $value]
    }
    close $channel
    if {[llength $changes] == 0} {
        error "toggles: $path holds no vectors"
    }
    set result {}
    for {set j 0} {$j < $edges} {incr j} {
        set t [expr {$first_edge + $j * $period}]
        set value ""
        foreach change $changes {
            if {[lindex $change 0] <= $t} {
                set value [lindex $change 1]
            }
        }
        if {$value eq ""} {
            error "toggles: no increment before edge $j"
        }
        lappend result $value
    }
    return $result
}

# schedule written by scripts/words.tcl: list of {frame fired carrier tag}
proc toggles::read_schedule {path} {
    if {![file readable $path]} {
        error "toggles: no schedule $path"
    }
    set channel [open $path r]
    set frames {}
    set row 0
    foreach line [split [read $channel] "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\d+) ([0-9a-f]{8}) ([0-9a-f]{8}) (\w+)$} $line -> frame fired carrier tag]} {
            close $channel
            error "toggles: $path line $row is not a frame, two words and a tag"
        }
        lappend frames [list $frame [expr {"0x$fired"}] [expr {"0x$carrier"}] $tag]
    }
    close $channel
    if {[llength $frames] == 0} {
        error "toggles: $path schedules nothing"
    }
    return $frames
}
