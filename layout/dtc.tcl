drc off

# a fixed seed keeps the generated cell names from run to run
random seed 7
load dtc
units microns

# devices of cells/dtc.sp: name, type, drain, gate, source, total width, length, fingers
set devices {
    xmlon    n  lo_b      tap_lo    vss       0.5    0.13  1
    xmlop    p  lo_b      tap_lo    vdd       1      0.13  1
    xmhin    n  hi_b      tap_hi    vss       0.5    0.13  1
    xmhip    p  hi_b      tap_hi    vdd       1      0.13  1
    xmlbn    n  lo        lo_b      vss       1      0.13  1
    xmlbp    p  lo        lo_b      vdd       2      0.13  1
    xmhbn    n  hi        hi_b      vss       1      0.13  1
    xmhbp    p  hi        hi_b      vdd       2      0.13  1
    xmcan    n  closed    lo_b      mid_closed 1     0.13  1
    xmcbn    n  mid_closed hi_b     vss       1      0.13  1
    xmcap    p  closed    lo_b      vdd       1      0.13  1
    xmcbp    p  closed    hi_b      vdd       1      0.13  1
    xmoan    n  open_a    closed    vss       1      0.13  1
    xmoap    p  open_a    closed    vdd       2      0.13  1
    xmobn    n  open_b    open_a    vss       2      0.13  1
    xmobp    p  open_b    open_a    vdd       4      0.13  1
    xmopn    n  open      open_b    vss       2      0.13  1
    xmopp    p  open      open_b    vdd       4      0.13  1
    xmk5n    n  k5        k5_b      vss       0.3    0.13  1
    xmk5p    p  k5        k5_b      vdd       0.6    0.13  1
    xmlo1n   n  use_lo    k5        vss       0.3    0.13  1
    xmlo2n   n  use_lo    e_b       vss       0.3    0.13  1
    xmlo1p   p  use_lo    k5        mid_lo    0.6    0.13  1
    xmlo2p   p  mid_lo    e_b       vdd       0.6    0.13  1
    xmlo3n   n  use_lo_b  use_lo    vss       0.3    0.13  1
    xmlo3p   p  use_lo_b  use_lo    vdd       0.6    0.13  1
    xmhi1n   n  use_hi    k5_b      vss       0.3    0.13  1
    xmhi2n   n  use_hi    e_b       vss       0.3    0.13  1
    xmhi1p   p  use_hi    k5_b      mid_hi    0.6    0.13  1
    xmhi2p   p  mid_hi    e_b       vdd       0.6    0.13  1
    xmhi3n   n  use_hi_b  use_hi    vss       0.3    0.13  1
    xmhi3p   p  use_hi_b  use_hi    vdd       0.6    0.13  1
    xmsln    n  lo        use_lo    pick      1      0.13  1
    xmslp    p  lo        use_lo_b  pick      1      0.13  1
    xmshn    n  hi        use_hi    pick      1      0.13  1
    xmshp    p  hi        use_hi_b  pick      1      0.13  1
    xmhold   n  pick      e_b       vss       0.3    0.13  1
    xmlrn    n  lo_r      lo_b      vss       1.2    0.13  1
    xmlrp    p  lo_r      lo_b      vdd       2.4    0.13  1
    xmhrn    n  hi_r      hi_b      vss       1.2    0.13  1
    xmhrp    p  hi_r      hi_b      vdd       2.4    0.13  1
    xmrln    n  lo_r      use_lo    ret_g     4      0.13  1
    xmrlp    p  lo_r      use_lo_b  ret_g     4      0.13  1
    xmrhn    n  hi_r      use_hi    ret_g     4      0.13  1
    xmrhp    p  hi_r      use_hi_b  ret_g     4      0.13  1
    xmrhold  n  ret_g     e_b       vss       0.3    0.13  1
    xmaret   p  fine      ret_g     vdd       10     0.13  2
    xmain    n  fine      pick      tail      4      0.13  1
    xmst0    n  tail      vn        foot1     24     0.5   2
    xmst1    n  foot1     vn        vss       24     0.5   2
    xvar0    n  fine0_b   fine      fine0_b   0.611  1     1
    xvar1    n  fine1_b   fine      fine1_b   1.222  1     2
    xvar2    n  fine2_b   fine      fine2_b   2.444  1     4
    xvar3    n  fine3_b   fine      fine3_b   4.888  1     8
    xvar4    n  fine4_b   fine      fine4_b   9.776  1     16
    xmsen    n  edge      fine      vss       1      0.13  1
    xmsep    p  edge      fine      vdd       3.75   0.13  1
    xmebn    n  edge_b    edge      vss       3      0.13  1
    xmebp    p  edge_b    edge      vdd       4.5    0.13  1
    xmpn     n  p         edge_b    vss       2.5    0.13  1
    xmpp     p  p         edge_b    vdd       5      0.13  1
    xmtgn    n  edge_b    vdd       pb        3      0.13  1
    xmtgp    p  edge_b    vss       pb        3      0.13  1
    xmxpn    n  pb        p         vss       0.5    0.13  1
    xmxpp    p  pb        p         vdd       1      0.13  1
    xmxbn    n  p         pb        vss       0.5    0.13  1
    xmxbp    p  p         pb        vdd       1      0.13  1
    xmwret   p  width_b   p         vdd       1      0.13  1
    xmwin    n  width_b   p         tail_w    1      0.13  1
    xmwst    n  tail_w    vn        vss       5      0.5   1
    xmdn     n  dead      width_b   vss       0.4    0.13  1
    xmdp     p  dead      width_b   vdd       2      0.13  1
    xmlvn    n  level     level_b   vss       0.3    0.13  1
    xmlvp    p  level     level_b   vdd       0.6    0.13  1
    xmgsn1   n  go_s      dead      vss       2.5    0.13  1
    xmgsn2   n  go_s      level_b   vss       2.5    0.13  1
    xmgsp1   p  go_s      dead      mid_go_s  2      0.13  1
    xmgsp2   p  mid_go_s  level_b   vdd       2      0.13  1
    xmgrn1   n  go_r_b    width_b   mid_go_r  1.5    0.13  1
    xmgrn2   n  mid_go_r  level_b   vss       1.5    0.13  1
    xmgrp1   p  go_r_b    width_b   vdd       3      0.13  1
    xmgrp2   p  go_r_b    level_b   vdd       0.6    0.13  1
    xmsn1    n  setb      p         sn1       3      0.13  1
    xmsn2    n  sn1       go_s      vss       3      0.13  1
    xmsp1    p  setb      p         vdd       2      0.13  1
    xmsp2    p  setb      go_s      vdd       3      0.13  1
    xmrp1    p  rst       pb        rp1       8.5    0.13  1
    xmrp2    p  rp1       go_r_b    vdd       8.5    0.13  1
    xmrn1    n  rst       pb        vss       1.5    0.13  1
    xmrn2    n  rst       go_r_b    vss       2.5    0.13  1
}

# code latches: name, data, output, output nmos and pmos width
set latches {
    xlatch0  c0  fine0_b  1    2
    xlatch1  c1  fine1_b  1    2
    xlatch2  c2  fine2_b  1    2
    xlatch3  c3  fine3_b  2    4
    xlatch4  c4  fine4_b  4    8
    xlatch5  c5  k5_b     0.5  1
    xlatch6  c6  level_b  0.5  1
    xlatch7  c7  e_b      0.5  1
}

# inside each latch, as dtc_latch
set latch_pass_w 1
set latch_keep_w 0.15
set latch_keep_l 1

# varactor units by bit, a common centroid on bit 0, with a grounded dummy at each end
set bank {dummy 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 dummy}

# placement, left to right, with n devices in the lower row and p devices in the upper.
# A bar starts both rows at the same place.
set order {
    xlatch5 xlatch6 xlatch7 |
    xmk5n xmk5p xmlo1n xmlo1p xmlo2n xmlo2p xmlo3n xmlo3p
    xmhi1n xmhi1p xmhi2n xmhi2p xmhi3n xmhi3p |
    xlatch4 xlatch3 xlatch2 xlatch1 xlatch0 |
    xmlon xmlop xmhin xmhip xmlbn xmlbp xmhbn xmhbp |
    xmcan xmcap xmcbn xmcbp xmoan xmoap xmobn xmobp xmopn xmopp |
    xmlrn xmlrp xmhrn xmhrp xmrln xmrlp xmrhn xmrhp xmrhold |
    xmsln xmslp xmshn xmshp xmhold |
    xmain xmaret xmst0.0 xmst1.0 xmst1.1 xmst0.1 |
    bank |
    xmsen xmsep xmebn xmebp xmpn xmpp | xmtgn | xmtgp xmxpn xmxpp xmxbn xmxbp |
    xmwret xmwin xmwst xmdn xmdp xmlvn xmlvp |
    xmgsn1 xmgsp1 xmgsn2 xmgsp2 xmgrn1 xmgrp1 xmgrn2 xmgrp2 |
    xmsn1 xmsp1 xmsn2 xmsp2 xmrp1 xmrn1 xmrp2 xmrn2
}

# routing tracks in the channel between the rows, bottom up, nets sharing a track in x order
set tracks {
    {open_b ret_g fine_bank pb}
    {xlatch5.store c6 xlatch7.store mid_lo mid_hi xlatch4.store c3 xlatch2.store c1 xlatch0.store tap_lo lo fine width_b sn1 rp1}
    {open hi_r tail p rst}
    {c5 xlatch6.store c7 k5 c4 xlatch3.store c2 xlatch1.store c0 tap_hi hi foot1 dead go_r_b}
    {closed lo_r edge_b tail_w level go_s}
    {lo_b pick mid_go_s mid_go_r setb}
    {mid_closed open_a edge}
    {hi_b}
    {vn}
}

# tracks under the lower row, top down, for the latch outputs and their decode, which are
# static while a tap is high. Taking them out of the channel keeps the wires between the
# rows short. They lie just under the longest lower row device that reaches them.
set far_tracks {
    {level_b}
    {k5_b fine4_b}
    {fine3_b}
    {fine2_b}
    {fine1_b}
    {fine0_b}
    {e_b}
    {use_lo}
    {use_lo_b}
    {use_hi}
    {use_hi_b}
}

# device table
foreach {name type drain gate source width length fingers} $devices {
    set device($name) [list $type $drain $gate $source $width $length $fingers]
}
foreach {name data output wn wp} $latches {
    set device($name.xmtn) [list n $data open $name.store $latch_pass_w 0.13 1]
    set device($name.xmtp) [list p $data open_b $name.store $latch_pass_w 0.13 1]
    set device($name.xmin) [list n $output $name.store vss $wn 0.13 1]
    set device($name.xmip) [list p $output $name.store vdd $wp 0.13 1]
    set device($name.xmkn) [list n $name.store $output vss $latch_keep_w $latch_keep_l 1]
    set device($name.xmkp) [list p $name.store $output vdd $latch_keep_w $latch_keep_l 1]
    set members($name) [list $name.xmtn $name.xmtp $name.xmin $name.xmip $name.xmkn $name.xmkp]
}

# starving pair as single fingers, for a common centroid
foreach name {xmst0 xmst1} {
    lassign $device($name) type drain gate source width length fingers
    for {set k 0} {$k < $fingers} {incr k} {
        set device($name.$k) [list $type $drain $gate $source [expr {$width / $fingers}] $length 1]
    }
}

# bank units, the dummies sized as bit 0
set members(bank) {}
set k 0
foreach bit $bank {
    lassign $device(xvar[expr {$bit eq "dummy" ? 0 : $bit}]) type drain gate source width length fingers
    set unit_w [expr {$width / $fingers}]
    if {$bit eq "dummy"} {
        set device(unit$k) [list n vss vss vss $unit_w $length 1]
    } else {
        set device(unit$k) [list n $drain fine_bank $source $unit_w $length 1]
    }
    lappend members(bank) unit$k
    incr k
}
set center_unit unit[expr {[llength $bank] / 2}]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {kind x y} {
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal2 to metal4 for the upper row's wires into the channel, its pads long enough for
# the minimum area
proc stack {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    cut via2 $x $y
    cut via3 $x $y
}

# one generated cell for each size, measured once
proc generate {type width length fingers} {
    global layout_of extent_of
    set key "$type $width $length $fingers"
    if {[info exists layout_of($key)]} {return $key}
    if {$width < 0.3} {
        set contacts {topc 0 botc 0}
    } elseif {$type eq "n"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    box 0 0 0 0
    set before [cellname list children dtc]
    magic::gencell sg13g2::sg13_lv_${type}mos scratch w $width l $length nf $fingers \
        conn_gates 1 {*}$contacts viagate 0 doports 0
    foreach child [cellname list children dtc] {
        if {[lsearch -exact $before $child] < 0} {set def $child}
    }
    select cell scratch
    delete
    load $def
    select top cell
    set bbox [box values]
    foreach layer [list $diff metal2 polycont] {
        select clear
        box {*}$bbox
        select area $layer
        lappend extent_of($key) {*}[select bbox]
    }
    select clear
    load dtc
    set layout_of($key) $def
    return $key
}

# sizes and rows
set n_height 0
set p_height 0
foreach name [array names device] {
    lassign $device($name) type drain gate source width length fingers
    set finger_w [expr {$width / $fingers}]
    if {$type eq "n"} {
        set n_height [expr {max($n_height, $finger_w)}]
    } else {
        set p_height [expr {max($p_height, $finger_w)}]
    }
}

set margin 2.0
set rail_top 1.1
set n_top [expr {$rail_top + 1.2 + $n_height}]
set track_base [expr {$n_top + 0.75}]
set track_pitch 0.55
set track_count [llength $tracks]
set p_bottom [expr {$track_base + $track_pitch * ($track_count - 1) + 1.25}]
set ntap_y [expr {$p_bottom + $p_height + 1.2}]

# track of each net
set i 0
foreach line $tracks {
    foreach net $line {
        set track_y($net) [expr {$track_base + $track_pitch * $i}]
    }
    incr i
}
foreach net [concat {*}$far_tracks] {set far($net) 1}
set far_reach 0
foreach name [array names device] {
    lassign $device($name) type drain gate source width length fingers
    foreach net [list $drain $gate $source] {
        if {$type eq "n" && [info exists far($net)]} {
            set far_reach [expr {max($far_reach, $width / $fingers)}]
        }
    }
}
set far_top [expr {$n_top - $far_reach - 0.6}]
set i 0
foreach line $far_tracks {
    foreach net $line {
        set track_y($net) [expr {$far_top - $track_pitch * $i}]
    }
    incr i
}

# placement and terminal columns
set stubs {}
set x(n) $margin
set x(p) $margin
set placed {}
foreach entry $order {
    if {[info exists members($entry)]} {
        lappend placed {*}$members($entry)
    } else {
        lappend placed $entry
    }
}
foreach name $placed {
    if {$name eq "|"} {
        set x(n) [set x(p) [expr {max($x(n), $x(p))}]]
        continue
    }
    lassign $device($name) type drain gate source width length fingers
    set key [generate $type [expr {$width / $fingers}] $length $fingers]
    lassign $extent_of($key) dx1 dy1 dx2 dy2 mx1 my1 mx2 my2 gx1 gy1 gx2 gy2
    set first [expr {$mx1 + 0.1}]
    set pitch [expr {($mx2 - $mx1 - 0.2) / $fingers}]
    set mid_gate [expr {$fingers == 1 && $length >= 0.8}]
    set x0 [expr {$x($type) - $first}]
    if {$type eq "n"} {
        set y0 [expr {$n_top - $dy2}]
    } else {
        set y0 [expr {$p_bottom - $dy1}]
    }
    set own_contact [expr {$width / $fingers < 0.3}]
    if {$own_contact} {
        set gate_y [expr {$type eq "n" ? $n_top + 0.3 : $p_bottom - 0.3}]
    } elseif {$type eq "n"} {
        set gate_y [expr {$y0 + $gy1 + 0.125}]
    } else {
        set gate_y [expr {$y0 + $gy2 - 0.125}]
    }
    box ${x0}um ${y0}um ${x0}um ${y0}um
    getcell $layout_of($key) child 0 0 parent ${x0}um ${y0}um
    select clear

    # contacts too short for the metal1 minimum area get a longer strip, away from the gate
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        set xc [expr {$x0 + $first + $k * $pitch}]
        if {$type eq "n"} {
            set top [expr {min($y0 + $my2 - 0.05, $gate_y - 0.29)}]
            rect metal1 [expr {$xc - 0.13}] [expr {$top - 0.5}] [expr {$xc + 0.13}] $top
            if {$net eq "vss" || [info exists far($net)]} {
                set from [expr {$y0 + $my1 + 0.05}]
            } else {
                set from [expr {$y0 + $my2 - 0.05}]
            }
            lappend stubs [list $net $xc [list $from] metal2]
        } else {
            set bottom [expr {max($y0 + $my1 + 0.05, $gate_y + 0.29)}]
            rect metal1 [expr {$xc - 0.13}] $bottom [expr {$xc + 0.13}] [expr {$bottom + 0.5}]
            if {$net eq "vdd"} {
                lappend stubs [list $net $xc [list [expr {$y0 + $my2 - 0.05}]] metal2]
            } else {
                set stack [expr {$y0 + $my1 + min(0.25, ($my2 - $my1) / 2.0)}]
                stack $xc $stack
                lappend stubs [list $net $xc [list [expr {$stack - 0.15}] [expr {$stack + 0.15}]] metal4]
            }
        }
    }
    set last [expr {$x0 + $first + $fingers * $pitch}]

    # the generator's gate contact sits too close to the source and drain metal1 of
    # fingers under 0.3 um, so those get a poly extension and a contact of their own
    if {$own_contact} {
        set poly_half [expr {$length / 2.0}]
        if {$type eq "n"} {
            rect poly [expr {$x0 - $poly_half}] [expr {$n_top - 0.05}] [expr {$x0 + $poly_half}] [expr {$gate_y + 0.15}]
        } else {
            rect poly [expr {$x0 - $poly_half}] [expr {$gate_y - 0.15}] [expr {$x0 + $poly_half}] [expr {$p_bottom + 0.05}]
        }
        rect poly [expr {$x0 - 0.15}] [expr {$gate_y - 0.15}] [expr {$x0 + 0.15}] [expr {$gate_y + 0.15}]
        rect pc [expr {$x0 - 0.08}] [expr {$gate_y - 0.08}] [expr {$x0 + 0.08}] [expr {$gate_y + 0.08}]
    }
    if {$mid_gate} {
        set gate_x $x0
        rect metal1 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.125}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.125}]
        set right $last
    } else {
        set gate_x [expr {$last + 0.46}]
        rect metal1 [expr {$x0 - 0.15}] [expr {$gate_y - 0.125}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.125}]
        set right $gate_x
    }
    cut via1 $gate_x $gate_y
    set nets $gate
    if {$name eq $center_unit} {lappend nets fine}
    if {$type eq "n"} {
        lappend stubs [list $nets $gate_x [list [expr {$gate_y - 0.15}] [expr {$gate_y + 0.15}]] metal2]
    } else {
        set stack [expr {$gate_y - 0.4}]
        rect metal2 [expr {$gate_x - 0.1}] [expr {$stack - 0.15}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.15}]
        stack $gate_x $stack
        lappend stubs [list $nets $gate_x [list [expr {$stack - 0.15}] [expr {$stack + 0.15}]] metal4]
    }
    set x($type) [expr {$right + 0.6}]
}
set width [expr {max($x(n), $x(p)) + $margin}]

# reach of each net along its track
foreach stub $stubs {
    lassign $stub nets xc
    foreach net $nets {
        if {$net in {vss vdd}} continue
        if {![info exists track_y($net)]} {error "no track for $net"}
        if {![info exists reach($net)]} {set reach($net) [list $xc $xc]}
        lassign $reach($net) lo hi
        set reach($net) [list [expr {min($lo, $xc)}] [expr {max($hi, $xc)}]]
    }
}

# a net on one column still needs a track of the minimum metal3 area
foreach net [array names reach] {
    lassign $reach($net) lo hi
    if {$hi - $lo < 0.4} {set reach($net) [list $lo [expr {$lo + 0.4}]]}
}
foreach line [concat $tracks $far_tracks] {
    set last -1e9
    foreach net $line {
        lassign $reach($net) lo hi
        if {$lo < $last + 0.8} {error "$net overlaps the net before it on its track"}
        set last $hi
    }
}

# tracks on metal3
foreach net [array names reach] {
    lassign $reach($net) lo hi
    set y $track_y($net)
    rect metal3 [expr {$lo - 0.15}] [expr {$y - 0.15}] [expr {$hi + 0.15}] [expr {$y + 0.15}]
}

# stubs, the supplies to their rails; the lower row's on metal2 and the upper row's on metal4
set vss_tap 0.35
set vss_via 0.85
set vdd_tap [expr {$ntap_y + 0.2}]
set vdd_via [expr {$ntap_y - 0.3}]
foreach stub $stubs {
    lassign $stub nets xc from layer
    set down [expr {$layer eq "metal2" ? "via2" : "via3"}]
    set ends $from
    foreach net $nets {
        switch $net {
            vss {
                lappend ends [expr {$vss_via - 0.15}]
                cut $down $xc $vss_via
                if {$layer eq "metal2"} {
                    lappend ends [expr {$vss_tap - 0.15}]
                    cut via1 $xc $vss_tap
                }
            }
            vdd {
                lappend ends [expr {$vdd_tap + 0.15}]
                cut via1 $xc $vdd_tap
                cut via2 $xc $vdd_via
            }
            default {
                set y $track_y($net)
                lappend ends [expr {$y - 0.15}] [expr {$y + 0.15}]
                cut $down $xc $y
            }
        }
    }
    rect $layer [expr {$xc - 0.1}] [::tcl::mathfunc::min {*}$ends] [expr {$xc + 0.1}] [::tcl::mathfunc::max {*}$ends]
}

# wells, taps and supply rails
rect psd 0.3 0.15 [expr {$width - 0.3}] 0.55
rect psc 0.4 0.27 [expr {$width - 0.4}] 0.43
rect metal1 0.3 0.1 [expr {$width - 0.3}] 0.6
rect metal3 0.3 0.1 [expr {$width - 0.3}] $rail_top
rect nwell 0 [expr {$p_bottom - 0.8}] $width [expr {$ntap_y + 0.75}]
rect nsd 0.3 $ntap_y [expr {$width - 0.3}] [expr {$ntap_y + 0.4}]
rect nsc 0.4 [expr {$ntap_y + 0.12}] [expr {$width - 0.4}] [expr {$ntap_y + 0.28}]
rect metal1 0.3 [expr {$ntap_y - 0.05}] [expr {$width - 0.3}] [expr {$ntap_y + 0.45}]
rect metal3 0.3 [expr {$ntap_y - 0.6}] [expr {$width - 0.3}] [expr {$ntap_y + 0.45}]

# ports
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}
foreach net {tap_lo tap_hi c0 c1 c2 c3 c4 c5 c6 c7 vn setb rst} {
    pin $net metal3 [lindex $reach($net) 0] $track_y($net)
}
# vp drives no device in the cell, so its pin is a piece of metal on its own
set vp_y $track_base
rect metal3 0.5 [expr {$vp_y - 0.15}] 1.2 [expr {$vp_y + 0.15}]
pin vp metal3 0.85 $vp_y
pin vdd metal3 1.0 [expr {$ntap_y - 0.1}]
pin vss metal3 1.0 0.6

select top cell
puts "dtc: [box values]"
file mkdir build/layout
gds write build/layout/dtc.gds
quit -noprompt
