# cdac_array: drawn capacitor array of one cdac side (64 units, the bridge Cb, dummies)

cellname create cdac_array
load cdac_array
# Coordinates go to Magic in its internal 5 nm units, so no edge rounds off the grid.
units internal
box values 0 0 0 0
proc grid {um} {expr {round($um*200)}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}
# Via3 or Via4 on a vertical Metal4 wire: the wire's metal grows along the wire only, so
# wires 0.42 um apart keep their spacing past a via. Via4 lands on a bottom-plate tab,
# Via3 on a horizontal Metal3 bus.
proc cut {metal x y} {
    set lower [expr {$metal == 4 ? "m4" : "m3"}]
    set upper [expr {$metal == 4 ? "m5" : "m4"}]
    set wire [expr {$metal == 4 ? $lower : $upper}]
    set across [expr {$metal == 4 ? $upper : $lower}]
    rect $wire [expr {$x-0.1}] [expr {$y-0.145}] [expr {$x+0.1}] [expr {$y+0.145}]
    rect $across [expr {$x-0.145}] [expr {$y-0.1}] [expr {$x+0.145}] [expr {$y+0.1}]
    rect via$metal [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# TopVia1 from Metal5 to TopMetal1
proc topvia {x y} {
    rect m5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    rect m6 [expr {$x-0.82}] [expr {$y-0.82}] [expr {$x+0.82}] [expr {$y+0.82}]
}

# One call of the kit's cap_cmim generator a capacitor, each its own instance, so that the
# extracted netlist keeps one device (one mismatch draw) a unit. w across, l up; centred.
proc capacitor {name w l x y {ccov 100}} {
    set params [list w $w l $l nx 1 ny 1 doports 0 ccov $ccov]
    # the generator places its instance at the box: a fresh place each call, since Magic
    # refuses a copy on top of itself
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    set new [magic::gencell_create cap_cmim sg13g2 $params]
    set def [instance list celldef $new]
    select cell $new
    delete
    select cell [getcell $def child 0 0 parent [grid $x] [grid $y]]
    identify $name
    select clear
}

# ---------------------------------------------------------------- floorplan
# A unit is a 4 x 4 um MIM with 0.6 um of Metal5 around it (MIM.c), 5.2 um square.
# Pitch across: 5.2 + 0.24 (Metal5 wide-line space). Pitch up: 5.2 + a Via4 tab 0.47 below
# the plate, whose cut stays 0.815 um from the MIM (MIM.i, 0.81), + 0.23 to the next plate.
# Columns 0-7 MSB segment, 8 the dummy column between the segments (and Cb at its top),
# 9-16 LSB segment; rows 0-3, row 0 nearest the bottom edge where cdac_drive sits.
set px 5.45
set py 5.9
set ncol 17
proc cx {j} {global px; expr {$j*$px}}
proc ry {i} {global py; expr {$i*$py}}
set top_row 3
# the ring: thin dummies (MIM 2 um deep, Metal5 3.2 um), their TopMetal1 1.64 um beyond the
# stubs of the segments' edge units (TM1.b), which reach the pitch's middle
set left_c -5.19
set left_x [expr {$left_c-1.6}]
set right_c [expr {[cx 16]+5.19}]
set right_x [expr {$right_c+1.6}]
set bottom_c -5.41
set bottom_y [expr {$bottom_c-1.6}]
set top_c [expr {[ry 3]+5.41}]
set top_y [expr {$top_c+1.6}]

# Common centroid about each segment's centre (row 1.5, column 3.5): every bit in point
# symmetric pairs but the two single units, E and X, which share a pair. A = 16 units, B = 8,
# C = 4, D = 2, E and X one each; rows from the top (row 3) down. Besides its MIM a bottom plate
# couples about 0.69 fF to TOP (extracted): 0.033 fF less for each side that faces a dummy, and
# its bit's wire adds about 0.035 fF for each column it runs down, however many units it serves
# there, so the MSB (16 units on 8 wires) gets the least a unit. The 22 sides that face a dummy
# go mostly to the bits of few units (A 10, B 6, C 2, D 2, E 1, X 1), so that each bit's carry
# over the bits below stays small; with A on 12 sides the mid-scale code was 0.22 LSB narrow.
set pattern {
    {A D B A C X B A}
    {B B A A C A A A}
    {A A A C A A B B}
    {A B E C A B D A}
}
# The LSB segment's unit beside Cb (row 3, column 0) couples about 1 fF more to BR, through
# Cb's bottom plate, and 0.04 fF to TOP, through its top plate: the termination takes it, where
# it only loads BR, and the A unit goes to the termination's place (B4 was 0.08 LSB heavy).
set lsb_pattern {
    {X D B A C A B A}
    {B B A A C A A A}
    {A A A C A A B B}
    {A B A C A B D E}
}
set msb_bits {A B9 B B8 C B7 D B6 E B5 X BX}
set lsb_bits {A B4 B B3 C B2 D B1 E B0 X VSS}
# Metal3 bus tracks under the bottom ring band, one a bit, joined by Via3 to the bit's wires
set track {B9 -6.7 B8 -6.28 B7 -5.86 B6 -5.44 B5 -5.02 BX -4.6
           B4 -6.7 VSS -6.28 B3 -5.86 B2 -5.44 B1 -5.02 B0 -4.6}
# Each column's wires run down its right-hand side, in slots 0.42 um apart that stay clear of
# the TopMetal1 necks (0.82 um either side of a column's centre) where they cross a gap.
set slots {2.26 1.84 1.42 1.0}

# ---------------------------------------------------------------- units and their wires
array set span {}
foreach segment {msb lsb} first {0 9} {
    if {$segment eq "msb"} {set bits $msb_bits; set pat $pattern} else {set bits $lsb_bits; set pat $lsb_pattern}
    for {set k 0} {$k < 8} {incr k} {
        set j [expr {$first+$k}]
        set x [cx $j]
        array unset slot
        set used 0
        # from the top row down, so a wire starts at its highest unit
        for {set i $top_row} {$i >= 0} {incr i -1} {
            set net [dict get $bits [lindex [lindex $pat [expr {$top_row-$i}]] $k]]
            set y [ry $i]
            incr n($net)
            capacitor C${net}_$n($net) 4 4 $x $y
            if {![info exists slot($net)]} {
                set slot($net) [expr {$x+[lindex $slots $used]}]
                incr used
                set wire_top($net) [expr {$y-2.77}]
            }
            set sx $slot($net)
            # the tab and its Via4, below the plate
            rect m5 [expr {$sx-0.15}] [expr {$y-3.07}] [expr {$sx+0.15}] [expr {$y-2.6}]
            cut 4 $sx [expr {$y-2.915}]
        }
        foreach net [array names slot] {
            set sx $slot($net)
            set ty [dict get $track $net]
            rect m4 [expr {$sx-0.1}] [expr {$ty-0.145}] [expr {$sx+0.1}] $wire_top($net)
            cut 3 $sx $ty
            if {![info exists span($net)]} {set span($net) [list $sx $sx]}
            set span($net) [list [expr {min([lindex $span($net) 0],$sx)}] [expr {max([lindex $span($net) 1],$sx)}]]
        }
    }
}
# a bus of one wire still gets 0.8 um of Metal3 (0.16 um2; M3.d asks 0.144)
foreach net [array names span] {
    lassign $span($net) x1 x2
    set ty [dict get $track $net]
    rect m3 [expr {$x1-0.145}] [expr {$ty-0.1}] [expr {max($x2+0.145,$x1+0.655)}] [expr {$ty+0.1}]
}

# ---------------------------------------------------------------- top plates on TopMetal1
# Necks 1.64 um wide join each unit's plate to its four neighbours, so every inner unit has the
# same metal over its plate's margin. They cross the gaps between units only at a column's or a
# row's centre, where no bottom-plate wire runs (the wires keep to the slots), so TOP and BR
# cross no other net's wire outside a unit.
foreach first {0 9} {
    for {set k 0} {$k < 8} {incr k} {
        set x [cx [expr {$first+$k}]]
        rect m6 [expr {$x-0.82}] 0 [expr {$x+0.82}] [ry $top_row]
    }
    for {set i 0} {$i <= $top_row} {incr i} {
        rect m6 [cx $first] [expr {[ry $i]-0.82}] [cx [expr {$first+7}]] [expr {[ry $i]+0.82}]
    }
}
# An edge unit's plate faces a dummy on that side: a stub to the pitch's middle gives it the
# metal an inner unit has from its neck there (without: 0.16 LSB less a side). The corners where
# TOP and BR come up have their necks, and the LSB segment's corner beside Cb has none.
proc stub {x y dx dy} {
    global px py
    set x2 [expr {$x+$dx*$px/2.0}]
    set y2 [expr {$y+$dy*$py/2.0}]
    if {$dx != 0} {
        rect m6 $x [expr {$y-0.82}] $x2 [expr {$y+0.82}]
    } else {
        rect m6 [expr {$x-0.82}] $y [expr {$x+0.82}] $y2
    }
}
foreach first {0 9} {
    for {set k 0} {$k < 8} {incr k} {
        set j [expr {$first+$k}]
        stub [cx $j] [ry 0] 0 -1
        if {$j != 7 && $j != 9} {stub [cx $j] [ry $top_row] 0 1}
    }
    for {set i 0} {$i <= $top_row} {incr i} {
        if {!($first == 9 && $i == $top_row)} {stub [cx $first] [ry $i] -1 0}
        if {!($first == 0 && $i == $top_row)} {stub [cx [expr {$first+7}]] [ry $i] 1 0}
    }
}

# ---------------------------------------------------------------- bridge capacitor
# Cb at the top of the middle column: its top plate (TOP) joins the MSB segment's top row, its
# bottom plate (BR) reaches up into the ring band, where a TopVia1 takes it to a BR pad that
# joins the LSB segment's first column. l is trimmed on the extracted array so that an LSB unit
# weighs 1/32 of an MSB unit: cdac_array_dnl's ratio_err_pct was -1.10 % at 4.10 um, +1.15 % at
# 4.20 um and +0.024 % at 4.15 um; with the termination beside Cb instead of a B4 unit, about 1 fF
# less of BR's load moves with the bits, and 4.16 um gives -0.020 % (tt; the bridge is allowed
# 0.25 %). The schematic's XCB matches.
set cb_l 4.16
set cb_y [ry $top_row]
capacitor CB 4 $cb_l [cx 8] $cb_y
rect m6 [cx 7] [expr {$cb_y-0.82}] [cx 8] [expr {$cb_y+0.82}]
set cb_top [expr {$cb_y+$cb_l/2.0}]
set tv_y [expr {$cb_top+2.26}]
rect m5 [expr {[cx 8]-1.0}] [expr {$cb_y}] [expr {[cx 8]+1.0}] [expr {$tv_y+0.41}]
topvia [cx 8] $tv_y
rect m6 [expr {[cx 8]-0.82}] [expr {$cb_top+1.44}] [expr {[cx 9]+0.82}] [expr {$cb_top+3.08}]
rect m6 [expr {[cx 9]-0.82}] [ry $top_row] [expr {[cx 9]+0.82}] [expr {$cb_top+1.44}]
# TOP leaves the array up the MSB segment's last column, through the ring's top band
rect m6 [expr {[cx 7]-0.82}] [ry $top_row] [expr {[cx 7]+0.82}] $top_y

# ---------------------------------------------------------------- dummies, all on VSS
# The middle column: full units in rows 0-2 between the segments, so no TOP metal faces BR
# metal there (Q5), Metal5 and TopMetal1 joined down to the ring's bottom band.
# Their contacts and TopMetal1 are narrowed to 1.64 um (45 % coverage), clear of the stubs.
for {set i 0} {$i < $top_row} {incr i} {capacitor DS_$i 4 4 [cx 8] [ry $i] 45}
rect m5 [expr {[cx 8]-2.6}] [expr {$bottom_c}] [expr {[cx 8]+2.6}] [expr {[ry 2]+2.6}]
rect m6 [expr {[cx 8]-0.82}] $bottom_c [expr {[cx 8]+0.82}] [ry 2]
# The ring: the bottom band whole, the top band but for the three columns where TOP, Cb's
# pad and BR come up, and both sides.
for {set j 0} {$j < $ncol} {incr j} {
    capacitor DB_$j 4 2 [cx $j] $bottom_c
    if {$j < 7 || $j > 9} {capacitor DT_$j 4 2 [cx $j] $top_c}
}
for {set i 0} {$i <= $top_row} {incr i} {
    capacitor DL_$i 2 4 $left_c [ry $i]
    capacitor DR_$i 2 4 $right_c [ry $i]
}
rect m5 $left_x $bottom_y $right_x [expr {$bottom_c+1.6}]
rect m5 $left_x $bottom_y [expr {$left_c+1.6}] $top_y
rect m5 [expr {$right_c-1.6}] $bottom_y $right_x $top_y
rect m5 $left_x [expr {$top_c-1.6}] [expr {[cx 6]+2.6}] $top_y
rect m5 [expr {[cx 10]-2.6}] [expr {$top_c-1.6}] $right_x $top_y
rect m6 [expr {$left_c-0.82}] [expr {$bottom_c-0.82}] [expr {$right_c+0.82}] [expr {$bottom_c+0.82}]
rect m6 [expr {$left_c-0.82}] [expr {$bottom_c-0.82}] [expr {$left_c+0.82}] [expr {$top_c+0.82}]
rect m6 [expr {$right_c-0.82}] [expr {$bottom_c-0.82}] [expr {$right_c+0.82}] [expr {$top_c+0.82}]
rect m6 [expr {$left_c-0.82}] [expr {$top_c-0.82}] [cx 6] [expr {$top_c+0.82}]
rect m6 [cx 10] [expr {$top_c-0.82}] [expr {$right_c+0.82}] [expr {$top_c+0.82}]
# plates joined in the ring's corners, where no MIM is near
foreach x [list $left_c $right_c] {
    foreach y [list $bottom_c $top_c] {topvia $x $y}
}
# the termination's bus up to the ring at the bottom right corner
set vss_y [dict get $track VSS]
rect m3 [lindex $span(VSS) 0] [expr {$vss_y-0.1}] [expr {$right_c+0.145}] [expr {$vss_y+0.1}]
cut 3 $right_c $vss_y
cut 4 $right_c $vss_y
rect m4 [expr {$right_c-0.2}] [expr {$vss_y-0.2}] [expr {$right_c+0.2}] [expr {$vss_y+0.2}]

# ---------------------------------------------------------------- ports
proc port {name layer x y} {
    box values [expr {[grid $x]-10}] [expr {[grid $y]-10}] [expr {[grid $x]+10}] [expr {[grid $y]+10}]
    label $name c $layer
}
port TOP m6 [cx 7] [expr {$top_y-0.5}]
port BR m6 [cx 9] [expr {$cb_top+2.26}]
port VSS m6 $left_c $bottom_c
foreach net {B9 B8 B7 B6 B5 BX B4 B3 B2 B1 B0} {
    port $net m3 [lindex $span($net) 0] [dict get $track $net]
}

select top cell
box values 0 0 0 0
gds write cdac_array.gds
quit -noprompt
