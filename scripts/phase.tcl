# Zero crossings of the carrier sgn(sin rho(t)), written from the crossing
# times themselves rather than from the solver's search. Phase words count
# 2 pi as 4096; a sample spans 256 LSB.
namespace eval phase {
    variable pi 2048
    variable turn 4096
}

proc phase::ceil_div {a b} {
    # b > 0; exact for integers of either sign
    expr {-((-$a) / $b)}
}

# crossings in the sample that starts at phase rho with increment dphi:
# a list of {quarter k level}, at most one a quarter below 4 pi
proc phase::crossings {rho dphi} {
    variable pi
    if {$dphi < 0 || $dphi >= 4 * $pi} {
        error "phase: increment $dphi outside 0 to 4 pi"
    }
    set found {}
    if {$dphi == 0} {
        return $found
    }
    # multiples of pi in (rho, rho + dphi]
    for {set m [expr {$rho / $pi + 1}]} {$m * $pi <= $rho + $dphi} {incr m} {
        # crossing at t = (m pi - rho) 256 / dphi LSB; the edge is the last grid point before it
        set grid [expr {[phase::ceil_div [expr {($m * $pi - $rho) * 256}] $dphi] - 1}]
        set quarter [expr {$grid / 64}]
        lappend found [list $quarter [expr {$grid - 64 * $quarter}] [expr {$m % 2 == 0}]]
    }
    return $found
}

# one word per sample from a starting phase: {rho e0 k0 l0 ... e3 k3 l3}
proc phase::schedule {rho dphis} {
    variable turn
    set words {}
    foreach dphi $dphis {
        set quarters [lrepeat 4 {0 0 0}]
        foreach crossing [phase::crossings $rho $dphi] {
            lassign $crossing quarter k level
            lset quarters $quarter [list 1 $k $level]
        }
        lappend words [list $rho {*}[concat {*}$quarters]]
        set rho [expr {($rho + $dphi) % $turn}]
    }
    return $words
}

# the 32-bit word of one sample, as the front end reads it
proc phase::code {word} {
    set code 0
    foreach i {0 1 2 3} {
        lassign [lrange $word [expr {1 + 3 * $i}] [expr {3 + 3 * $i}]] e k level
        set byte [expr {($e << 7) | ($level << 6) | $k}]
        set code [expr {$code | ($byte << (8 * $i))}]
    }
    return $code
}
