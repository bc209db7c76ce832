# comparator: drawn core of the bansar comparator

cellname create comparator
load comparator
# Coordinates go to Magic in its internal 5 nm units, so no edge rounds off the grid.
units internal
box values 0 0 0 0
proc grid {um} {expr {round($um*200)}}

# rectangle and via
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}
proc via {metal x y} {
    box values [expr {[grid $x]-20}] [expr {[grid $y]-20}] [expr {[grid $x]+20}] [expr {[grid $y]+20}]
    sg13g2::via${metal}_draw
}
# pad of minimum area
proc pad {layer x y {shape square}} {
    switch $shape {
        square {set a 0.19; set b 0.19}
        vertical {set a 0.1; set b 0.36}
        horizontal {set a 0.36; set b 0.1}
    }
    rect $layer [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
}
# via stack, pads on the metals between
proc stack {x y low high {shape square}} {
    for {set metal $low} {$metal < $high} {incr metal} {
        via $metal $x $y
        if {$metal > $low} {pad m$metal $x $y $shape}
    }
}
# wires 0.2 wide on a centre line
proc horizontal {layer x1 x2 y} {
    rect $layer [expr {$x1-0.1}] [expr {$y-0.1}] [expr {$x2+0.1}] [expr {$y+0.1}]
}
proc vertical {layer x y1 y2} {
    rect $layer [expr {$x-0.1}] [expr {$y1-0.1}] [expr {$x+0.1}] [expr {$y2+0.1}]
}
# diffusion column to a rail
proc drop {x y1 y2} {rect m1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2}
# via on a gate contact, above (dir 1) or below (dir -1) the device
proc gate {x y dir} {
    rect m1 [expr {$x-0.15}] [expr {$y-0.08*$dir}] [expr {$x+0.15}] [expr {$y+0.28*$dir}]
    via 1 $x [expr {$y+0.15*$dir}]
    return [expr {$y+0.15*$dir}]
}
# tap strip 0.44 wide on a centre line
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    if {$y1 == $y2} {
        rect $diffusion $x1 [expr {$y1-0.22}] $x2 [expr {$y1+0.22}]
        rect $contact [expr {$x1+0.15}] [expr {$y1-0.08}] [expr {$x2-0.15}] [expr {$y1+0.08}]
        rect m1 $x1 [expr {$y1-0.2}] $x2 [expr {$y1+0.2}]
    } else {
        rect $diffusion [expr {$x1-0.22}] $y1 [expr {$x1+0.22}] $y2
        # contacts stop short of the crossing strips, whose contact rows they would break
        rect $contact [expr {$x1-0.08}] [expr {$y1+0.5}] [expr {$x1+0.08}] [expr {$y2-0.5}]
        rect m1 [expr {$x1-0.2}] $y1 [expr {$x1+0.2}] $y2
    }
}

# Devices from the kit's generators, placed by channel centre; contact t puts the gate
# contact above the channel, b below. Narrow devices get no generator vias: theirs break
# Metal1 and Via1 spacing, and the generator's gate vias leave Metal2 under its minimum area.
array set cells {}
proc device {name type w l nf x y contact {extra {}}} {
    global cells
    set params [list w $w l $l nf $nf m 1 doports 0 viagate 0 \
        topc [expr {$contact eq "t"}] botc [expr {$contact eq "b"}]]
    if {$w < 0.5} {lappend params viasrc 0 viadrn 0}
    if {$nf > 1} {lappend params conn_gates 1}
    set params [concat $params $extra]
    set key "$type $params"
    if {![info exists cells($key)]} {
        set new [magic::gencell_create $type sg13g2 $params]
        set cells($key) [instance list celldef $new]
        select cell $new
        delete
    }
    # the generator centres the cell on its outline, not on the channel
    set offset [expr {$w < 0.3 ? 0.135 : 0.095}]
    if {$contact eq "t"} {set origin [expr {$y+$offset}]} else {set origin [expr {$y-$offset}]}
    select cell [getcell $cells($key) child 0 0 parent [grid $x] [grid $origin]]
    identify $name
    select clear
}

# ---------------------------------------------------------------- floorplan
# Mirror axis at x = 0. The preamplifier's A half lies left and the latch's A half right,
# since MLIA takes PB. Metal1 in devices and rails, Metal2 up and down, Metal3 across,
# Metal4 for trunks; sizes in um.
set ring_x 6.47
set well_x 5.25
set tail_low 2.9
set tail_high 7.82
set stripe_low 10.62
set switch_row 12.45
set inverter_row 14.2
set quad_low 17.1
set quad_channel 20.085
set quad_high 23.07
set stripe_high 25.9
set latch_n 27.15
set latch_n_gate 27.87
set latch_p_gate 29.51
set latch_p 29.98
set well_stripe 31.8
set load_top 35.55
set well_top 38.4
set ring_top 39.7

# ---------------------------------------------------------------- taps and well
tap p [expr {-$ring_x}] 0 $ring_x 0
tap p [expr {-$ring_x}] $ring_top $ring_x $ring_top
tap p [expr {-$ring_x}] -0.22 [expr {-$ring_x}] [expr {$ring_top+0.22}]
tap p $ring_x -0.22 $ring_x [expr {$ring_top+0.22}]
tap p [expr {-$ring_x}] $stripe_low $ring_x $stripe_low
tap p [expr {-$ring_x}] $stripe_high $ring_x $stripe_high
rect nwell -5.75 29.3 5.75 38.95
tap n [expr {-$well_x}] $well_stripe $well_x $well_stripe
tap n [expr {-$well_x}] $well_top $well_x $well_top
tap n [expr {-$well_x}] [expr {$well_stripe-0.22}] [expr {-$well_x}] [expr {$well_top+0.22}]
tap n $well_x [expr {$well_stripe-0.22}] $well_x [expr {$well_top+0.22}]

# ---------------------------------------------------------------- tail
# twelve units in two rows; columns at -4.14 + 1.38 k, VSS at even k, TAIL at odd k
device MT_LOW sg13_lv_nmos 4 1 6 0 $tail_low t
device MT_HIGH sg13_lv_nmos 4 1 6 0 $tail_high b
foreach x {-4.14 -1.38 1.38 4.14} {
    drop $x 0 [expr {$tail_low-1.9}]
    drop $x [expr {$tail_high+1.9}] $stripe_low
}
foreach y [list [expr {$tail_low-0.5}] [expr {$tail_high+0.5}]] {
    horizontal m3 -2.76 2.76 $y
    foreach x {-2.76 0 2.76} {via 2 $x $y}
    via 3 0 $y
}
# VBN: gate bars joined past the left end
rect m1 -4.905 [expr {$tail_low+2.115}] -4.14 [expr {$tail_low+2.32}]
rect m1 -4.905 [expr {$tail_high-2.32}] -4.14 [expr {$tail_high-2.115}]
rect m1 -4.905 [expr {$tail_low+2.115}] -4.605 [expr {$tail_high-2.115}]
set vbn_via [expr {($tail_low+$tail_high)/2}]
stack -4.755 $vbn_via 1 4

# ---------------------------------------------------------------- power-down row
# MSW: two 2 um fingers, TAIL in the middle, CS outside
device MSW sg13_lv_nmos 2 0.13 2 0 $switch_row t
stack 0 [expr {$switch_row-0.5}] 2 4 vertical
horizontal m3 -0.51 0.51 [expr {$switch_row+0.5}]
foreach x {-0.51 0.51} {via 2 $x [expr {$switch_row+0.5}]}
via 3 0 [expr {$switch_row+0.5}]
vertical m4 0 [expr {$tail_low-0.5}] [expr {$switch_row-0.5}]
# PDIB: switch gate, inverter output, trunk on the right
set pdib_track [gate 0 [expr {$switch_row+1.22}] 1]
pad m2 0 $pdib_track
via 2 0 $pdib_track
# MNI (VSS, PDIB) and MVB (VBN, VSS), gates on PDI
device MNI sg13_lv_nmos 0.15 0.13 1 -3.45 $inverter_row t
device MVB sg13_lv_nmos 0.3 0.13 1 -4.5 $inverter_row t
drop -3.735 $stripe_low $inverter_row
drop -4.245 $stripe_low $inverter_row
drop -3.165 [expr {$pdib_track-0.15}] $inverter_row
stack -3.165 $pdib_track 1 3
horizontal m3 -3.165 4.9 $pdib_track
via 3 4.9 $pdib_track
drop -4.755 12.85 $inverter_row
stack -4.755 13.0 1 4
vertical m4 -4.755 $vbn_via 13.0
set pdi_track [gate -3.45 [expr {$inverter_row+0.37}] 1]
gate -4.5 [expr {$inverter_row+0.37}] 1
foreach x {-3.45 -4.5} {
    pad m2 $x $pdi_track
    via 2 $x $pdi_track
}
horizontal m3 -4.9 -3.45 $pdi_track
via 3 -4.9 $pdi_track

# ---------------------------------------------------------------- input quad
# Two fingers a row, A B above and B A below, sources shared in the middle. The dummies
# at the row ends are devices of their own, gate, source and drain on VSS.
device MQ_HIGH sg13_lv_nmos 4 1 2 0 $quad_high b {viagate 100 conn_gates 0}
device MQ_LOW sg13_lv_nmos 4 1 2 0 $quad_low t {viagate 100 conn_gates 0}
set quad_high_gate [expr {$quad_high-2.22}]
set quad_low_gate [expr {$quad_low+2.22}]
foreach sign {-1 1} {
    device DQ_HIGH sg13_lv_nmos 4 1 1 [expr {2.58*$sign}] $quad_high b
    device DQ_LOW sg13_lv_nmos 4 1 1 [expr {2.58*$sign}] $quad_low t
    foreach y [list $quad_high $quad_low] g [list $quad_high_gate $quad_low_gate] dir {-1 1} {
        rect m1 [expr {1.74*$sign}] [expr {$g-0.08*$dir}] [expr {3.42*$sign}] [expr {$g+0.08*$dir}]
        foreach x {1.89 3.27} {drop [expr {$x*$sign}] $y $g}
    }
    rect m1 [expr {2.43*$sign}] $stripe_low [expr {2.73*$sign}] $quad_high_gate
}
# crossed gate links
set inp_track [expr {$quad_channel-0.26}]
set inn_track [expr {$quad_channel+0.26}]
rect m2 0.59 [expr {$inn_track-0.15}] 0.79 $quad_high_gate
rect m2 0.59 $quad_low_gate 0.79 [expr {$inp_track+0.15}]
rect m2 -1.08 [expr {$inp_track-0.15}] -0.88 $quad_high_gate
rect m2 -0.5 $quad_low_gate -0.3 [expr {$inn_track+0.15}]
via 2 0.69 $inn_track
via 2 0.69 $inp_track
via 2 -0.98 $inp_track
via 2 -0.4 $inn_track
horizontal m3 [expr {-$ring_x-0.12}] 0.69 $inp_track
horizontal m3 -0.4 [expr {$ring_x+0.12}] $inn_track
# drains: short tracks on the upper row, long on the lower
horizontal m3 -2.0 -1.38 $quad_high
horizontal m3 1.38 2.0 $quad_high
foreach x {-1.38 1.38} {via 2 $x $quad_high}
via 3 -1.71 $quad_high
via 3 1.71 $quad_high
horizontal m3 -1.71 1.38 [expr {$quad_low+0.5}]
via 2 1.38 [expr {$quad_low+0.5}]
via 3 -1.71 [expr {$quad_low+0.5}]
horizontal m3 -1.38 1.71 [expr {$quad_low-0.5}]
via 2 -1.38 [expr {$quad_low-0.5}]
via 3 1.71 [expr {$quad_low-0.5}]
# CS down to the switch
foreach y [list [expr {$quad_high-1.2}] [expr {$quad_low-1.4}]] {stack 0 $y 2 4 vertical}
vertical m4 0 [expr {$switch_row+0.5}] [expr {$quad_high-1.2}]

# ---------------------------------------------------------------- latch nMOS
# right half: ML0 middle, MLIA (LCS, DA), MLNA (DA, XA), MBNA (OUTP, VSS)
device ML0 sg13_lv_nmos 1 0.13 2 0 $latch_n t
foreach sign {1 -1} half {A B} {
    device MLI$half sg13_lv_nmos 1 1 1 [expr {1.71*$sign}] $latch_n t
    device MLN$half sg13_lv_nmos 1 0.13 1 [expr {3.165*$sign}] $latch_n t
    device MBN$half sg13_lv_nmos 0.5 0.13 1 [expr {4.185*$sign}] [expr {$latch_n+0.25}] t
    drop [expr {0.51*$sign}] $stripe_high [expr {$latch_n-0.4}]
    drop [expr {4.44*$sign}] $stripe_high [expr {$latch_n+0.2}]
    rect m2 [expr {4.34*$sign}] [expr {$latch_n-0.28}] [expr {4.54*$sign}] [expr {$latch_n+0.47}]
    # DA
    rect m1 [expr {2.4*$sign}] [expr {$latch_n-0.15}] [expr {2.91*$sign}] [expr {$latch_n+0.15}]
    # DA, XA and OUTP up to the pMOS row
    foreach x {2.4 3.42} {stack [expr {$x*$sign}] $latch_n 2 4 vertical}
    rect m2 [expr {3.83*$sign}] [expr {$latch_n-0.28}] [expr {4.03*$sign}] [expr {$latch_n+0.47}]
    stack [expr {3.93*$sign}] [expr {$latch_n+0.25}] 2 4 vertical
}
# LCS on Metal2 under the row, away from the latch gate channel
foreach x {-1.02 0 1.02} {vertical m2 $x [expr {$latch_n-0.8}] [expr {$latch_n-0.3}]}
horizontal m2 -1.02 1.02 [expr {$latch_n-0.8}]

# ---------------------------------------------------------------- latch pMOS
# right half: MRA (XA, VDDA), MRC (VDDA, DA), MLPA (VDDA, XA), MBPA (OUTP, VDDA)
set xa_pmos_track 31.05
foreach sign {1 -1} half {A B} reset {C D} {
    device MR$half sg13_lv_pmos 0.5 0.13 1 [expr {1.125*$sign}] $latch_p b
    device MR$reset sg13_lv_pmos 0.5 0.13 1 [expr {2.145*$sign}] $latch_p b
    device MLP$half sg13_lv_pmos 1 0.13 1 [expr {3.165*$sign}] [expr {$latch_p+0.25}] b
    device MBP$half sg13_lv_pmos 1 0.13 1 [expr {4.185*$sign}] [expr {$latch_p+0.25}] b
    foreach x {1.38 1.89} {
        drop [expr {$x*$sign}] [expr {$latch_p+0.1}] $well_stripe
        rect m2 [expr {($x-0.1)*$sign}] [expr {$latch_p-0.22}] [expr {($x+0.1)*$sign}] [expr {$latch_p+0.53}]
    }
    foreach x {2.91 4.44} {drop [expr {$x*$sign}] [expr {$latch_p+0.35}] $well_stripe}
    # XA over the row
    rect m2 [expr {0.77*$sign}] [expr {$latch_p-0.22}] [expr {0.97*$sign}] [expr {$xa_pmos_track+0.145}]
    rect m2 [expr {3.32*$sign}] [expr {$latch_p+0.25}] [expr {3.52*$sign}] [expr {$xa_pmos_track+0.145}]
    horizontal m3 [expr {0.87*$sign}] [expr {3.42*$sign}] $xa_pmos_track
    via 2 [expr {0.87*$sign}] $xa_pmos_track
    via 2 [expr {3.42*$sign}] $xa_pmos_track
    via 3 [expr {3.42*$sign}] $xa_pmos_track
    # DA and OUTP landings
    rect m2 [expr {2.3*$sign}] [expr {$latch_p-0.22}] [expr {2.5*$sign}] [expr {$xa_pmos_track-0.31}]
    stack [expr {2.4*$sign}] [expr {$latch_p+0.47}] 2 4
    stack [expr {3.93*$sign}] [expr {$latch_p+0.25}] 2 4 vertical
    vertical m4 [expr {2.4*$sign}] $latch_n [expr {$latch_p+0.47}]
    vertical m4 [expr {3.42*$sign}] $latch_n $xa_pmos_track
    vertical m4 [expr {3.93*$sign}] [expr {$latch_n+0.25}] [expr {$latch_p+0.25}]
}

# ---------------------------------------------------------------- latch gate channel
set latch_n_via [expr {$latch_n_gate+0.15}]
set latch_p_via [expr {$latch_p_gate-0.15}]
# XB and XA lie either side of CLKC, so its edges kick both latch nodes alike
set xb_track [expr {$latch_n_via+0.43}]
set clkc_track [expr {$xb_track+0.45}]
set xa_track [expr {$clkc_track+0.45}]
foreach x {-4.185 -3.165 -1.71 0 1.71 3.165 4.185} {gate $x $latch_n_gate 1}
foreach x {-4.185 -3.165 -2.145 -1.125 1.125 2.145 3.165 4.185} {gate $x $latch_p_gate -1}
# links from the latch gates to the buffer and load gates, and CLKC from ML0
foreach x {-4.185 -3.165 0 3.165 4.185} {vertical m2 $x $latch_n_via $latch_p_via}
foreach x {-2.145 -1.125 1.125 2.145} {
    rect m2 [expr {$x-0.1}] [expr {$xb_track-0.15}] [expr {$x+0.1}] [expr {$latch_p_via+0.145}]
}
horizontal m3 -4.185 3.165 $xb_track
horizontal m3 -3.165 4.185 $xa_track
foreach x {-4.185 3.165} {via 2 $x $xb_track}
foreach x {-3.165 4.185} {via 2 $x $xa_track}
via 3 -3.42 $xb_track
via 3 3.42 $xa_track
# CLKC
horizontal m3 -2.145 2.145 $clkc_track
foreach x {-2.145 -1.125 0 1.125 2.145} {via 2 $x $clkc_track}
# PA and PB onto the latch inputs; the pads above XA match those below XB
foreach x {-1.71 1.71} {
    pad m2 $x $latch_n_via vertical
    stack $x $latch_n_via 2 4 horizontal
    pad m3 $x [expr {$xa_track+0.43}] horizontal
    via 3 $x [expr {$xa_track+0.43}]
}

# ---------------------------------------------------------------- loads
# left: MUA (VDDA, PA), M3A (VDDA, PA), M4A (VDDA, PA); MPI in the middle (VDDA, PDIB)
set load_drain [expr {$load_top-1.35}]
set small_load [expr {$load_top-0.55}]
set load_gate [expr {$load_top+0.22}]
set small_load_gate [expr {$small_load+0.37}]
device MPI sg13_lv_pmos 0.3 0.13 1 0 $small_load t
foreach sign {-1 1} half {A B} {
    device M3$half sg13_lv_pmos 3 0.5 1 [expr {2.595*$sign}] [expr {$load_top-1.5}] t
    device M4$half sg13_lv_pmos 2.25 0.5 1 [expr {1.205*$sign}] [expr {$load_top-1.125}] t
    device MU$half sg13_lv_pmos 0.3 0.13 1 [expr {3.8*$sign}] $small_load t
    drop [expr {4.055*$sign}] $well_stripe $small_load
    drop [expr {3.035*$sign}] $well_stripe [expr {$load_top-2.9}]
    drop [expr {1.645*$sign}] $well_stripe [expr {$load_top-2.15}]
    # drains
    horizontal m3 [expr {3.545*$sign}] [expr {0.765*$sign}] $load_drain
    drop [expr {3.545*$sign}] [expr {$load_drain-0.15}] $small_load
    stack [expr {3.545*$sign}] $load_drain 1 3
    foreach x {2.155 0.765} {via 2 [expr {$x*$sign}] $load_drain}
    via 3 [expr {1.71*$sign}] $load_drain
}
# MPI drain to the PDIB trunk; its mirror on VDDA gives PA the load PB sees
drop -0.255 $well_stripe $small_load
drop 0.255 [expr {$load_drain-0.75}] $small_load
foreach x {-0.255 0.255} {stack $x [expr {$load_drain-0.6}] 1 3 vertical}
horizontal m3 -4.9 -0.255 [expr {$load_drain-0.6}]
horizontal m3 0.255 4.9 [expr {$load_drain-0.6}]
via 3 4.9 [expr {$load_drain-0.6}]
# gate tracks PDI, PA, PB, PDIB: PA and PB each have one static neighbour along their length
set pdi_gate [expr {$load_gate+0.63}]
set pa_gate [expr {$pdi_gate+0.45}]
set pb_gate [expr {$pa_gate+0.45}]
set pdib_gate [expr {$pb_gate+0.45}]
foreach x {-2.595 -1.205 1.205 2.595} y [list $pa_gate $pb_gate $pa_gate $pb_gate] {
    vertical m2 $x [gate $x $load_gate 1] $y
    via 2 $x $y
}
foreach x {-3.8 3.8 0} y [list $pdib_gate $pdib_gate $pdi_gate] {
    vertical m2 $x [gate $x $small_load_gate 1] $y
    via 2 $x $y
}
horizontal m3 -2.595 1.205 $pa_gate
horizontal m3 -1.205 2.595 $pb_gate
horizontal m3 -3.8 4.9 $pdib_gate
horizontal m3 -4.9 2.7 $pdi_gate
via 3 -1.71 $pa_gate
via 3 1.71 $pb_gate
via 3 4.9 $pdib_gate
via 3 -4.9 $pdi_gate

# ---------------------------------------------------------------- trunks
# PA and PB run alike from below the quad to the top gate track
set trunk_bottom [expr {$quad_low-0.5}]
vertical m4 -1.71 $trunk_bottom $pb_gate
vertical m4 1.71 $trunk_bottom $pb_gate
vertical m4 4.9 $pdib_track $pdib_gate
vertical m4 -4.9 $pdi_track $pdi_gate

# ---------------------------------------------------------------- offset trim
# Below the tail, inside the same ring: one band a bit, bit 6 at the top. Each band holds
# the bit's two steering switches either side of the axis, sources facing each other and
# joined on Metal1 as TDk, drains out to the PA and PB trunks (Metal4 at x = -1.71 and +1.71)
# by equal Metal3 jogs, and its inverter on the right, PMOS in a well column along the right
# edge; right under the band lie the bit's own units, drains on a Metal2 track that TDk
# reaches down the axis, so TDk has no trunk. The units' sources go to a TS rail under each
# row and the TS trunk on the axis (Metal4), their gate bars to the VBN trunk (Metal4 at the
# left); the trim source sits above the bottom ring. Units are fingers at l = 1 um: 7.2 um wide
# from bit 3 up, in rows of four with TDk on the two inner drain columns; single narrower
# fingers below.
set switch_w {0.15 0.15 0.15 0.15 0.4 0.8 1.6}
# unit rows of each bit: name, fingers, finger width
set unit_rows(6) {{MU6A 4 7.2} {MU6B 3 7.2} {- pair {{MU6C 5.0} {MU6E 1.9}}} {- pair {{MU6D 3.2} {MU6F 1.9}}}}
set unit_rows(5) {{MU5 4 7.2}}
set unit_rows(4) {{MU4 2 7.2}}
set unit_rows(3) {{MU3 1 7.2}}
set unit_rows(2) {{MU2 1 5.0}}
set unit_rows(1) {{MU1 1 3.2}}
set unit_rows(0) {{MU0 1 1.9}}
set nwell_left 3.885
set nwell_right 5.91
set ntap_x 5.45
set vbn_trunk -4.755
set y -2.3
set band_top -0.0
set ts_top {}
foreach k {6 5 4 3 2 1 0} {
    set w [lindex $switch_w $k]
    if {$w < 0.3} {set half 0.15; set gate_up 0.37; set column 0.285} else {
        set half [expr {$w/2}]; set gate_up [expr {$w/2+0.22}]; set column 0.255}
    # the pair's sources face each other across the axis, joined on Metal1 as TDk
    set xs [expr {0.4+$column}]
    set drain [expr {$xs+$column}]
    set trim_track [expr {$y+$gate_up+0.15}]
    set trimb_track [expr {$trim_track+0.48}]
    set pa_y [expr {$y-$half-0.45}]
    set td_y [expr {$pa_y-0.6}]
    set vss_y [expr {$td_y-0.6}]
    # switches: A on PA, B on PB, gates TRIMk and TRIMBk
    device MSA$k sg13_lv_nmos $w 0.13 1 [expr {-$xs}] $y t {viasrc 0 viadrn 0}
    device MSB$k sg13_lv_nmos $w 0.13 1 $xs $y t {viasrc 0 viadrn 0}
    # inverter: NMOS at 3.1 (TRIMBk, VSS), PMOS at 4.6 in the well column (TRIMBk, VDDA)
    device MIN$k sg13_lv_nmos 0.15 0.13 1 3.1 $y t
    device MIP$k sg13_lv_pmos 0.3 0.13 1 4.6 $y t
    # gates
    foreach x [list [expr {-$xs}] $xs] {gate $x [expr {$y+$gate_up}] 1}
    pad m2 [expr {-$xs}] $trim_track
    via 2 [expr {-$xs}] $trim_track
    vertical m2 $xs [expr {$y+$gate_up+0.15}] $trimb_track
    via 2 $xs $trimb_track
    foreach x {3.1 4.6} {
        gate $x [expr {$y+0.37}] 1
        vertical m2 $x [expr {$y+0.52}] $trim_track
        pad m2 $x $trim_track
        via 2 $x $trim_track
    }
    horizontal m3 -6.35 4.6 $trim_track
    horizontal m3 $xs 3.8 $trimb_track
    # drains onto the PA and PB trunks by equal Metal3 jogs
    foreach sign {-1 1} {
        drop [expr {$drain*$sign}] $pa_y $y
        stack [expr {$drain*$sign}] $pa_y 1 3
        horizontal m3 [expr {$drain*$sign}] [expr {1.71*$sign}] $pa_y
        via 3 [expr {1.71*$sign}] $pa_y
    }
    # TDk: sources joined over the gap, down the axis on Metal1 and Metal2 to the units
    rect m1 -0.4 [expr {$y-$half-0.2}] 0.4 [expr {$y+0.1}]
    drop 0 $td_y $y
    via 1 0 $td_y
    # inverter output: drains on Metal3 under the row, up to the TRIMBk track on Metal2
    foreach x {2.815 4.345} {
        drop $x $pa_y $y
        stack $x $pa_y 1 3
    }
    horizontal m3 2.815 4.345 $pa_y
    vertical m2 3.8 $pa_y $trimb_track
    via 2 3.8 $pa_y
    via 2 3.8 $trimb_track
    # inverter supplies: NMOS source to the band's VSS strip, PMOS source to the well tap
    drop 3.385 $vss_y $y
    rect m1 4.855 [expr {$y-0.1}] $ntap_x [expr {$y+0.1}]
    tap p [expr {-$ring_x}] $vss_y 3.5 $vss_y
    set trim_y($k) $trim_track
    # the bit's units, gate bar on top (VBN), sources down to the row's TS rail
    set top $vss_y
    foreach row $unit_rows($k) {
        lassign $row name nf uw
        if {$nf eq "pair"} {
            # two narrow fingers, tops aligned so one gate bar takes both: TD, TS | TS, TD
            lassign $uw left right
            lassign $left lname lw
            lassign $right rname rw
            set row_top [expr {$top-0.9}]
            set gate_y [expr {$row_top+0.22}]
            set uw [expr {max($lw, $rw)}]
            set ts_y [expr {$row_top-$uw-0.3}]
            set yr [expr {$row_top-0.5}]
            device $lname sg13_lv_nmos $lw 1 1 -1.38 [expr {$row_top-$lw/2}] t {viasrc 0 viadrn 0}
            device $rname sg13_lv_nmos $rw 1 1 1.38 [expr {$row_top-$rw/2}] t {viasrc 0 viadrn 0}
            set td_cols {-2.07 2.07}
            set ts_cols {-0.69 0.69}
            set bar_right 2.07
            foreach x {-0.69 0.69} w [list $lw $rw] {
                drop $x $ts_y [expr {$row_top-$w+0.15}]
            }
            set ts_cols {}
        } else {
            set yr [expr {$top-0.6-$uw/2-0.3}]
            set gate_y [expr {$yr+$uw/2+0.22}]
            set ts_y [expr {$yr-$uw/2-0.3}]
        }
        if {$nf eq "pair"} {
        } elseif {$k == 0} {
            # bit 0 left, the balance unit on PB right: TD0, TS | TS, PB
            device $name sg13_lv_nmos $uw 1 1 -1.38 $yr t {viasrc 0 viadrn 0}
            device MUH sg13_lv_nmos $uw 1 1 1.38 $yr t {viasrc 0 viadrn 0}
            set td_cols {-2.07}
            set ts_cols {-0.69 0.69}
            set bar_right 2.07
            stack 2.07 $yr 1 3
            rect m3 1.56 [expr {$yr-0.19}] 2.26 [expr {$yr+0.19}]
            via 3 1.71 $yr
            set pa_bottom $yr
        } else {
            device $name sg13_lv_nmos $uw 1 $nf 0 $yr t {viasrc 0 viadrn 0}
            switch $nf {
                4 {set td_cols {-1.38 1.38}; set ts_cols {-2.76 0 2.76}}
                3 {set td_cols {-0.69 2.07}; set ts_cols {-2.07 0.69}}
                2 {set td_cols {0}; set ts_cols {-1.38 1.38}}
                1 {set td_cols {0.69}; set ts_cols {-0.69}}
            }
            set bar_right [expr {0.69*$nf}]
        }
        # drains: Metal2 over the row, up to the switch sources
        foreach x $td_cols {via 1 $x $yr}
        if {$k == 6 && $name ne "MU6A"} {
            # bit 6's further rows: past the rows' TS vias on the axis
            horizontal m2 [expr {min(-1.38, [lindex $td_cols 0])}] [expr {max(1.38, [lindex $td_cols end])}] $yr
            foreach x {-1.38 1.38} {vertical m2 $x $td_row $yr}
        } else {
            horizontal m2 [expr {min(0, [lindex $td_cols 0])}] [expr {max(0, [lindex $td_cols end])}] $yr
            vertical m2 0 $td_y $yr
        }
        set td_row $yr
        # gate bar out to the VBN trunk
        rect m1 -4.905 [expr {$gate_y-0.08}] $bar_right [expr {$gate_y+0.08}]
        rect m1 [expr {$vbn_trunk-0.15}] [expr {$gate_y-0.15}] [expr {$vbn_trunk+0.15}] [expr {$gate_y+0.15}]
        stack $vbn_trunk $gate_y 1 4
        # sources to the TS rail and the TS trunk on the axis
        foreach x $ts_cols {drop $x $ts_y [expr {$yr-$uw/2+0.15}]}
        rect m1 -0.82 [expr {$ts_y-0.1}] 0.82 [expr {$ts_y+0.1}]
        if {[llength $ts_cols]} {
            rect m1 [expr {min(0, [lindex $ts_cols 0])-0.13}] [expr {$ts_y-0.1}] \
                [expr {max(0, [lindex $ts_cols end])+0.13}] [expr {$ts_y+0.1}]
        }
        stack 0 $ts_y 1 4
        if {$ts_top eq {}} {set ts_top $ts_y}
        set top $ts_y
    }
    set y [expr {$top-0.1-1.7}]
}
set last_ts $top
set band_bottom [expr {$last_ts-0.4}]
rect nwell $nwell_left $band_bottom $nwell_right [expr {$band_top-1.0}]
tap n $ntap_x [expr {$band_bottom+0.3}] $ntap_x [expr {$band_top-1.3}]
stack $ntap_x [expr {$band_top-1.6}] 1 4
# VDDA from the well stripe above
rect m1 5.25 [expr {$well_stripe-0.2}] 5.6 [expr {$well_stripe+0.2}]
stack $ntap_x $well_stripe 1 4
vertical m4 $ntap_x [expr {$band_top-1.6}] $well_stripe
# PA and PB: two equal trunks from the quad to the lowest row
vertical m4 -1.71 $pa_bottom $trunk_bottom
vertical m4 1.71 $pa_bottom $trunk_bottom

# trim source: two 4 um fingers at the tail's length, VSS outside, TS in the middle
set source_y [expr {$last_ts-0.2-0.18-2.32-0.1}]
set ring_low [expr {$source_y-3.3}]
device MTS sg13_lv_nmos 4 1 2 0 $source_y t
foreach x {-1.38 1.38} {drop $x $ring_low [expr {$source_y-1.9}]}
rect m1 -4.905 [expr {$source_y+2.115}] -1.38 [expr {$source_y+2.32}]
stack $vbn_trunk [expr {$source_y+2.22}] 1 4
vertical m4 $vbn_trunk [expr {$source_y+2.22}] $vbn_via
drop 0 [expr {$source_y-2.75}] [expr {$source_y-1.9}]
stack 0 [expr {$source_y-2.6}] 1 4
vertical m4 0 [expr {$source_y-2.6}] $ts_top
# ring round the trim
tap p [expr {-$ring_x}] $ring_low $ring_x $ring_low
tap p [expr {-$ring_x}] [expr {$ring_low-0.22}] [expr {-$ring_x}] 0.22
tap p $ring_x [expr {$ring_low-0.22}] $ring_x 0.22

# ---------------------------------------------------------------- ports
proc port {name layer x y} {
    box values [expr {[grid $x]-10}] [expr {[grid $y]-10}] [expr {[grid $x]+10}] [expr {[grid $y]+10}]
    label $name c $layer
}
port VSS m1 0 0
port VDDA m1 0 $well_stripe
port INP m3 [expr {-$ring_x}] $inp_track
port INN m3 $ring_x $inn_track
port CLKC m3 0 $clkc_track
port OUTP m4 3.93 [expr {$latch_n+1.0}]
port OUTN m4 -3.93 [expr {$latch_n+1.0}]
port VBN m1 -4.4 [expr {$tail_low+2.2175}]
port PDI m3 -4.0 $pdi_track
foreach k {6 5 4 3 2 1 0} {port TRIM$k m3 -6.2 $trim_y($k)}

select top cell
box values 0 0 0 0
gds write comparator.gds
quit -noprompt
