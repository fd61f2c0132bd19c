drc off

# a fixed seed keeps the generated cell names from run to run
random seed 7
load steer_latch
units microns

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact cut with square landing pads on both layers
proc via {kind x y} {
    switch $kind {
        via1 {set layers {metal1 metal2}}
        via2 {set layers {metal2 metal3}}
    }
    foreach layer $layers {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
}

proc device {type params} {
    box 0 0 0 0
    set before [cellname list children steer_latch]
    magic::gencell sg13g2::$type scratch {*}$params
    set def ""
    foreach child [cellname list children steer_latch] {
        if {[lsearch -exact $before $child] < 0} {set def $child}
    }
    select cell scratch
    delete
    return $def
}

# origin of each device cell is its centre
proc place {def name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# devices
# the set pull-ups carry no metal2 on their strips, so q stays out from under the
# head bus, whose coupling to q slows the rising edge
set header [device sg13_lv_pmos {w 5 l 0.13 nf 16 conn_gates 1 topc 0 botc 1 doports 0}]
set set_up [device sg13_lv_pmos {w 2.3 l 0.13 nf 2 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 doports 0}]
set reset_down [device sg13_lv_nmos {w 1.35 l 0.13 nf 2 conn_gates 1 topc 0 botc 1 doports 0}]
set enable_p [device sg13_lv_pmos {w 4 l 0.13 nf 1 topc 0 botc 0 doports 0}]
set enable_n [device sg13_lv_nmos {w 2 l 0.13 nf 1 topc 0 botc 0 doports 0}]
set clear_n [device sg13_lv_nmos {w 1 l 0.13 nf 1 topc 0 botc 0 doports 0}]
set keep1_p [device sg13_lv_pmos {w 0.6 l 0.13 nf 1 topc 0 botc 0 doports 0}]
set keep1_n [device sg13_lv_nmos {w 0.3 l 0.13 nf 1 topc 0 botc 0 doports 0}]
set keep2_p [device sg13_lv_pmos {w 0.3 l 0.13 nf 1 topc 0 botc 0 doports 0}]
set keep2_n [device sg13_lv_nmos {w 0.15 l 0.13 nf 1 topc 0 botc 0 doports 0}]

# rows: n diffusion tops at 3.0, p diffusion bottoms at 6.0
set n_top 3.0
set p_bottom 6.0

# inverter columns: keeper stage 1, keeper stage 2, enable
set x_keep1 1.5
set x_keep2 2.9
set x_enable 4.3
place $keep1_p xmk1p $x_keep1 [expr {$p_bottom + 0.3}]
place $keep1_n xmk1n $x_keep1 [expr {$n_top - 0.15}]
place $keep2_p xmk2p $x_keep2 [expr {$p_bottom + 0.15}]
place $keep2_n xmk2n $x_keep2 [expr {$n_top - 0.15}]
place $enable_p xmep $x_enable [expr {$p_bottom + 2.0}]
place $enable_n xmen $x_enable [expr {$n_top - 1.0}]

# header over the clear device
set x_header 10.0
set x_clear 7.0
place $header xmh $x_header [expr {$p_bottom + 2.405}]
place $clear_n xmc $x_clear [expr {$n_top - 0.5}]

# set and reset pairs, drawn alike at one pitch
set x_pairs {15.2 17.6 20.0 22.4}
set x_right 24.0
foreach i {0 1 2 3} x $x_pairs {
    place $set_up xms$i $x [expr {$p_bottom + 1.245}]
    place $reset_down xmr$i $x [expr {$n_top - 0.77}]
}

# wells and taps
rect nwell 0 [expr {$p_bottom - 0.31}] $x_right 12.7
rect nsd 0.3 11.85 [expr {$x_right - 0.3}] 12.25
rect nsc 0.4 11.97 [expr {$x_right - 0.4}] 12.13
rect metal1 0.3 11.8 [expr {$x_right - 0.3}] 12.3
rect psd 0.3 0.15 [expr {$x_right - 0.3}] 0.55
rect psc 0.4 0.27 [expr {$x_right - 0.4}] 0.43
rect metal1 0.3 0.1 [expr {$x_right - 0.3}] 0.6

# supply planes on metal3
rect metal3 0.3 1.2 [expr {$x_right - 0.3}] 2.1
rect metal3 0.3 8.8 [expr {$x_right - 0.3}] 12.3
foreach x {0.6 5.6 8.6 11.6 13.6 16.4 18.8 21.2 23.6} {
    rect metal2 [expr {$x - 0.15}] 0.2 [expr {$x + 0.15}] 1.8
    via via1 $x 0.35
    via via2 $x 1.6
}
foreach x {0.6 3.0 5.6 8.6 11.6 13.6 16.4 18.8 21.2 23.6} {
    rect metal2 [expr {$x - 0.15}] 11.2 [expr {$x + 0.15}] 12.2
    via via1 $x 12.05
    via via2 $x 11.4
}

# gate poly through the gap, with a contact to the left of each column
foreach x [list $x_keep1 $x_keep2 $x_enable $x_clear] top {5.98 5.98 5.98 3.9} {
    rect poly [expr {$x - 0.065}] 3.02 [expr {$x + 0.065}] $top
    rect poly [expr {$x - 0.6}] 3.5 $x 3.7
    poly_contact [expr {$x - 0.6}] 3.6
}

# inverter sources to the supplies
foreach x [list $x_keep1 $x_keep2] {
    set xs [expr {$x - 0.255}]
    rect metal2 [expr {$xs - 0.1}] 6.1 [expr {$xs + 0.1}] 9.3
    via via2 $xs 9.1
}
rect metal2 [expr {$x_keep1 - 0.355}] 1.3 [expr {$x_keep1 - 0.155}] 2.9
via via2 [expr {$x_keep1 - 0.255}] 1.5
rect metal2 [expr {$x_keep2 - 0.385}] 1.3 [expr {$x_keep2 - 0.185}] 2.9
via via2 [expr {$x_keep2 - 0.285}] 1.5
via via2 [expr {$x_enable - 0.255}] 9.1
via via2 [expr {$x_enable - 0.255}] 1.5
rect metal2 [expr {$x_clear - 0.355}] 1.3 [expr {$x_clear - 0.155}] 2.5
via via2 [expr {$x_clear - 0.255}] 1.5

# keeper contacts are below the metal1 minimum area on their own
foreach x [list [expr {$x_keep1 - 0.255}] [expr {$x_keep1 + 0.255}] [expr {$x_keep2 - 0.285}] [expr {$x_keep2 + 0.285}]] {
    rect metal1 [expr {$x - 0.13}] 2.45 [expr {$x + 0.13}] 2.95
}
foreach x [list [expr {$x_keep2 - 0.255}] [expr {$x_keep2 + 0.255}]] {
    rect metal1 [expr {$x - 0.13}] 6.05 [expr {$x + 0.13}] 6.55
}

# inverter drains through the gap
rect metal2 [expr {$x_keep1 + 0.155}] 2.8 [expr {$x_keep1 + 0.355}] 6.2
rect metal2 [expr {$x_keep2 + 0.185}] 2.8 [expr {$x_keep2 + 0.385}] 6.2
rect metal2 [expr {$x_enable + 0.155}] 2.8 [expr {$x_enable + 0.355}] 6.2

# q
rect metal3 0.3 4.2 $x_right 4.6
via via1 [expr {$x_keep1 - 0.6}] 3.6
rect metal2 [expr {$x_keep1 - 0.75}] 3.6 [expr {$x_keep1 - 0.45}] 4.4
via via2 [expr {$x_keep1 - 0.6}] 4.4
via via2 [expr {$x_keep2 + 0.285}] 4.4
rect metal2 [expr {$x_clear + 0.155}] 2.8 [expr {$x_clear + 0.355}] 3.3
via via2 [expr {$x_clear + 0.255}] 3.1
rect metal3 [expr {$x_clear + 0.105}] 2.95 [expr {$x_clear + 0.405}] 4.6
foreach x $x_pairs {
    via via1 $x 6.25
    rect metal2 [expr {$x - 0.1}] 2.8 [expr {$x + 0.1}] 6.25
    via via2 $x 4.4
}

# qb from keeper stage 1 to the gate of stage 2
via via1 [expr {$x_keep1 + 0.255}] 3.6
rect metal1 [expr {$x_keep1 + 0.255}] 3.47 [expr {$x_keep2 - 0.6}] 3.73

# enb from the enable inverter to the header and the clear device
rect metal2 [expr {$x_enable + 0.155}] 5.0 [expr {$x_header + 0.2}] 5.3
rect metal2 [expr {$x_header - 0.2}] 5.0 [expr {$x_header + 0.2}] 5.85
via via1 [expr {$x_clear - 0.6}] 3.6
rect metal2 [expr {$x_clear - 0.75}] 3.6 [expr {$x_clear - 0.45}] 5.3

# header strips to head and vdd, head to the set pull-ups
rect metal3 [expr {$x_header - 4.3}] 6.85 [expr {[lindex $x_pairs end] + 0.8}] 7.35
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$x_header - 4.08 + 0.51 * $k}]
    if {$k % 2} {
        via via2 $x 7.0
    } else {
        via via2 $x 9.8
    }
}
foreach x $x_pairs {
    foreach side {-0.51 0.51} {
        via via1 [expr {$x + $side}] 7.1
        via via2 [expr {$x + $side}] 7.1
        rect metal2 [expr {$x + $side - 0.15}] 6.85 [expr {$x + $side + 0.15}] 7.35
    }
    via via2 [expr {$x - 0.51}] 2.0
    via via2 [expr {$x + 0.51}] 2.0
}

# ports
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}
foreach i {0 1 2 3} x $x_pairs {
    pin setb$i metal2 $x [expr {$p_bottom + 2.52}]
    pin rst$i metal2 $x [expr {$n_top - 1.57}]
}
pin en metal1 [expr {$x_enable - 0.43}] 3.6
pin q metal3 [expr {$x_right - 0.6}] 4.4
pin vdd metal3 12.5 10.0
pin vss metal3 12.5 1.35

select top cell
puts "steer_latch: [box values]"
file mkdir build/layout
gds write build/layout/steer_latch.gds
quit -noprompt
