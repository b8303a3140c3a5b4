# ------------------------------------------------------------------
# bias.tcl  bias leaf layout, centred mirror arrays
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------
# Coordinates in um. Wires land where the kit's generator puts the terminals
# (stripes at (k - nf/2)(l + 0.29) from a device's centre, gate pads 0.16 um
# past the diffusion, ring bars 0.34 um outside it), so a generator that moves
# them fails LVS.

# stripe to an m3 trunk
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# horizontal ring bar to another below it, in m1
proc ringlink {x y1 y2} {
    vwire m1 $x $y1 $y2
    square mcon $x $y1 0.17
    square mcon $x $y2 0.17
}

# ------------------------------------------------------------------
# single-finger device ties
# ------------------------------------------------------------------
# A device of gate length l and width w at (x, y), source stripe on the left,
# drain stripe on the right; pad is the gate pad's outer edge past w/2.

# source stripe to the left ring bar
proc sourcetie {x y l} {
    set xs [expr {$x - ($l + 0.29) / 2.0}]
    set xr [expr {$xs - 0.57}]
    rect m1 [expr {$xr - 0.145}] [expr {$y - 0.25}] [expr {$xs + 0.115}] [expr {$y + 0.25}]
    square mcon $xr $y 0.17
}

# diode: drain stripe to the gate pad, top (side 1) or bottom (side -1);
# under W=2 the tie reaches the centre to cover the drain's via
proc diodetie {x y l w pad side} {
    set x1 [expr {$x - $l / 2.0 + 0.11}]
    set x2 [expr {$x + ($l + 0.29) / 2.0 + 0.115}]
    set ya [expr {$w < 2 ? $y : $y + $side * ($w / 2.0 - 0.3)}]
    set yb [expr {$y + $side * ($w / 2.0 + $pad)}]
    rect m1 $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# ------------------------------------------------------------------
# unit cells
# ------------------------------------------------------------------
# The centroid check finds each member by its cell name, bias_GROUP_MEMBER.
proc unitcell {name dev} {
    load $name
    box values 0 0 0 0
    getcell $dev child 0 0 parent 0 0
}

# PMOS mirror on pm: pfet 8/2, one finger a unit, six units a device
set pm_w 8
set pm_l 2
set pm_dev [device sky130_fd_pr__pfet_01v8 w $pm_w l $pm_l nf 1 guard 1]
set pm_sx [expr {($pm_l + 0.29) / 2.0}]
set pm_pitch [expr {$pm_l + 0.29 + 1.14}]
set pm_row 9.66
foreach member {mp0 mp1 mp2 mp3 mp4 mp5 mp6 mp8 mp9} { unitcell bias_pm_$member $pm_dev }
# dummy: gate, drain and source tied to its n-well ring
unitcell bias_pm_dummy $pm_dev
rect m1 [expr {-$pm_sx - 0.115}] [expr {$pm_w / 2 - 0.2}] [expr {$pm_sx + 0.115}] [expr {$pm_w / 2 + 0.435}]
rect m1 -0.2 [expr {$pm_w / 2 + 0.235}] 0.2 [expr {$pm_w / 2 + 0.98}]
square mcon 0 [expr {$pm_w / 2 + 0.83}] 0.17

# NMOS mirror on iref: nfet L=4, one finger a unit, no ring of its own
set nm_l 4
set nm_sx [expr {($nm_l + 0.29) / 2.0}]
set nm_pitch 5.0
set nm_row 12.6
foreach {cell w} {bias_nmir_mn0 8 bias_nmir_mn1 8 bias_ysink_mn14 10.4 bias_ysink_mn16 10.4
                  bias_mn6 7.5 bias_mn10 7.4 bias_mn9 7 bias_ysink_dummy 10.4} {
    unitcell $cell [device sky130_fd_pr__nfet_01v8 w $w l $nm_l nf 1 guard 0]
    set unit_w($cell) $w
}
# dummy: gate, drain and source tied at the top
load bias_ysink_dummy
rect m1 [expr {-$nm_sx - 0.115}] [expr {10.4 / 2 - 0.2}] [expr {$nm_sx + 0.115}] [expr {10.4 / 2 + 0.39}]

# DAC reference: lvt pfet 8/1, four units and two dummies
set dr_pitch 2.43
set dr_dev [device sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 1 guard 1]
unitcell bias_dacref_unit $dr_dev
unitcell bias_dacref_dummy $dr_dev
rect m1 -0.76 3.8 0.76 4.435
rect m1 -0.2 4.235 0.2 4.98
square mcon 0 4.83 0.17

# single devices
set mn2_dev  [device sky130_fd_pr__nfet_01v8 w 2 l 1 nf 1 guard 1]
set mn3_dev  [device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 1]
set mn11_dev [device sky130_fd_pr__nfet_01v8 w 1.5 l 0.5 nf 1 guard 1]
set mn5_dev  [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1]
set mn12_dev [device sky130_fd_pr__nfet_01v8 w 8 l 0.5 nf 2 guard 1]
set mn4_dev  [device sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 1]
set mn13_dev [device sky130_fd_pr__nfet_01v8_lvt w 8 l 1 nf 7 guard 1]
set mn7_dev  [device sky130_fd_pr__nfet_01v8 w 1.2 l 0.5 nf 1 guard 1]
set mn15_dev [device sky130_fd_pr__nfet_01v8 w 8 l 0.5 nf 3 guard 1]
set mn8_dev  [device sky130_fd_pr__nfet_01v8 w 4 l 0.3 nf 1 guard 1]
set mp10_dev [device sky130_fd_pr__pfet_01v8 w 8 l 0.15 nf 1 guard 1]
set mp7_dev  [device sky130_fd_pr__pfet_01v8 w 2 l 0.5 nf 1 guard 1]
# resistors as single straight pieces; the vcmref string between two dummies
set str_dev  [device sky130_fd_pr__res_high_po_0p35 l 70 nx 7 guard 1]
set r9_dev   [device sky130_fd_pr__res_high_po_0p35 l 40 nx 1 guard 1]
set r10_dev  [device sky130_fd_pr__res_high_po_0p35 l 30 nx 1 guard 1]

load bias
box values 0 0 0 0

# ------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------
# PMOS array above, NMOS replicas in the middle, NMOS mirror below,
# small PMOS and resistors on the right
set y_pm   40
set y_rep  15.5
set y_n0   0
set y_n1   [expr {$y_n0 - $nm_row}]
set y_gate [expr {($y_n0 + $y_n1) / 2.0}]

# m2 tracks of a PMOS row, from the row's centre
set pt(vdd)     -3.5
set pt(vbcas)   -2.5
set pt(vbmain)  -1.5
set pt(vbrf)    -0.5
set pt(vbtail2)  0.5
set pt(vbtail)   1.5
set pt(vbn)      2.5
set pt(pm)       3.5

# m2 tracks of an NMOS row, from the row's centre
set nt(vss)     -3.15
set nt(d0)      -2.25
set nt(pm)      -1.35
set nt(vbload)  -0.45
set nt(vbp_dac)  0.45
set nt(vbaux)    1.35
set nt(ym)       2.25
set nt(yc)       3.15

# m3 trunks
set x_pm      12.0
set x_iref   -10.0
set x_d0      22.0
set x_vbp_dac 41.0
set x_vbaux   42.0
set x_vdd_right 51.0

# ------------------------------------------------------------------
# PMOS mirror: nine devices of six units, centred, dummy columns
# ------------------------------------------------------------------
# Rows listed from the bottom; the top row is the bottom one reversed and
# the middle row reads the same both ways, so every member's centroid is the
# array's centre.
set pm_rows {
    {5 6 8 9 0 1 2 3 4 5 6 8 9 0 1 2 3 4}
    {1 2 3 4 9 8 6 5 0 0 5 6 8 9 4 3 2 1}
    {4 3 2 1 0 9 8 6 5 4 3 2 1 0 9 8 6 5}
}
array set pm_net {0 pm 1 vbn 2 vbtail 3 vbtail 4 vbtail2 5 vbtail2 6 vbrf 8 vbmain 9 vbcas}
set pm_cols 20
set pm_end [expr {($pm_cols - 1) / 2.0 * $pm_pitch}]
set pm_ring [expr {$pm_end + $pm_pitch / 2.0}]
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$y_pm + ($r - 1) * $pm_row}]
    set row [concat dummy [lindex $pm_rows $r] dummy]
    for {set c 0} {$c < $pm_cols} {incr c} {
        set x [expr {($c - ($pm_cols - 1) / 2.0) * $pm_pitch}]
        set m [lindex $row $c]
        if {$m == "dummy"} {
            place bias_pm_dummy $x $y
            continue
        }
        place bias_pm_mp$m $x $y
        via1 [expr {$x - $pm_sx}] [expr {$y + $pt(vdd)}]
        via1 [expr {$x + $pm_sx}] [expr {$y + $pt($pm_net($m))}]
    }
    foreach net [array names pt] {
        hwire m2 [expr {$y + $pt($net)}] -$pm_ring $pm_ring
    }
    # common gate across the row, tied to pm (MP0 is the diode)
    set xg [expr {$pm_end - $pm_pitch + 0.98}]
    rect m1 -$xg [expr {$y + $pm_w / 2 + 0.205}] $xg [expr {$y + $pm_w / 2 + 0.435}]
    via1 $x_pm [expr {$y + $pm_w / 2 + 0.32}]
    vwire m2 $x_pm [expr {$y + $pt(pm)}] [expr {$y + $pm_w / 2 + 0.32}]
    # ring to vdd at both ends
    ringtap -$pm_ring [expr {$y + $pt(vdd)}]
    ringtap $pm_ring [expr {$y + $pt(vdd)}]
}
set y_pm_vdd0 [expr {$y_pm - $pm_row + $pt(vdd)}]

# vdd tracks of the three rows joined
foreach x {-8.0 20.0} {
    for {set r 0} {$r < 3} {incr r} { via2 $x [expr {$y_pm + ($r - 1) * $pm_row + $pt(vdd)}] }
    vwire m3 $x $y_pm_vdd0 [expr {$y_pm + $pm_row + $pt(vdd)}] 0.4
}

# ------------------------------------------------------------------
# NMOS mirror on iref: seven devices interdigitated, two rows
# ------------------------------------------------------------------
# The lower row is the upper one reversed, so each device's centroid is the
# block's centre; MN0/MN1 and MN14/MN16 share a unit and form the groups.
# Units: a MN0, b MN1, c MN6, e MN10, f MN9, g MN14, h MN16.
array set nm_cell {a bias_nmir_mn0 b bias_nmir_mn1 c bias_mn6 e bias_mn10 f bias_mn9
                   g bias_ysink_mn14 h bias_ysink_mn16 d bias_ysink_dummy}
array set nm_net {a d0 b pm c vbload e vbp_dac f vbaux g ym h yc}
set nm_order {d g a c b e h f g a c b e h d}
set nm_cols [llength $nm_order]
set nm_end [expr {($nm_cols - 1) / 2.0 * $nm_pitch}]
set nm_ring_x [expr {$nm_end + 2.29 + 0.9}]
set nm_ring_top [expr {$y_n0 + 10.4 / 2 + 1.0}]
set nm_ring_bottom [expr {$y_n1 - 10.4 / 2 - 1.0}]
foreach y [list $y_n0 $y_n1] {
    if {$y == $y_n0} { set order $nm_order } else { set order [lreverse $nm_order] }
    for {set c 0} {$c < $nm_cols} {incr c} {
        set x [expr {($c - ($nm_cols - 1) / 2.0) * $nm_pitch}]
        set u [lindex $order $c]
        set cell $nm_cell($u)
        place $cell $x $y
        via1 [expr {$x - $nm_sx}] [expr {$y + $nt(vss)}]
        if {$u == "d"} continue
        via1 [expr {$x + $nm_sx}] [expr {$y + $nt($nm_net($u))}]
        # gate pad nearest the iref bar down (up) to it
        set w $unit_w($cell)
        if {$y == $y_n0} {
            vwire m1 $x [expr {$y - $w / 2 - 0.275}] $y_gate 0.4
        } else {
            vwire m1 $x [expr {$y + $w / 2 + 0.275}] $y_gate 0.4
        }
    }
    foreach net [array names nt] {
        hwire m2 [expr {$y + $nt($net)}] -$nm_ring_x $nm_ring_x
    }
    ringtap -$nm_ring_x [expr {$y + $nt(vss)}]
    ringtap $nm_ring_x [expr {$y + $nt(vss)}]
}
# iref bar between the rows
hwire m1 $y_gate [expr {-$nm_end + $nm_pitch}] [expr {$nm_end - $nm_pitch}] 0.4

# substrate ring of the block
box values [grid -$nm_ring_x]um [grid $nm_ring_bottom]um [grid $nm_ring_x]um [grid $nm_ring_top]um
sky130::subconn_guard_draw

# ------------------------------------------------------------------
# RF replicas: MN2, MN3, MN11, MN5, MN12, MN4
# ------------------------------------------------------------------
set y $y_rep

# MN2: vbn diode
set x_mn2 -33.0
place $mn2_dev $x_mn2 $y
sourcetie $x_mn2 $y 1
diodetie $x_mn2 $y 1 2 0.39 1
set x_vbn [expr {$x_mn2 + 0.645}]
via12 $x_vbn $y

# MN3: vbtail diode, MN11 beside it on the same gate
set x_mn3 -29.0
place $mn3_dev $x_mn3 $y
sourcetie $x_mn3 $y 0.5
diodetie $x_mn3 $y 0.5 2 0.39 1
set x_vbtail [expr {$x_mn3 + 0.395}]
via12 $x_vbtail $y

# MN11 stands 0.25 um higher so that its gate pad lines up with MN3's
set x_mn11 -26.5
set y_mn11 [expr {$y + 0.25}]
place $mn11_dev $x_mn11 $y_mn11
sourcetie $x_mn11 $y_mn11 0.5
rect m1 [expr {$x_mn3 - 0.23}] [expr {$y + 1.16}] [expr {$x_mn11 + 0.23}] [expr {$y + 1.39}]
set y_yrf [expr {$y - 0.25}]
via1 [expr {$x_mn11 + 0.395}] $y_yrf

# MN5: vbrf diode on yrf; its lower gate pad widened to the m1 minimum area
set x_mn5 -23.5
place $mn5_dev $x_mn5 $y
diodetie $x_mn5 $y 0.15 1 0.39 1
rect m1 [expr {$x_mn5 - 0.2}] [expr {$y - 0.89}] [expr {$x_mn5 + 0.2}] [expr {$y - 0.66}]
via1 [expr {$x_mn5 - 0.22}] $y_yrf
set x_vbrf [expr {$x_mn5 + 0.22}]
via12 $x_vbrf [expr {$y + 0.25}]

# MN12: follower, drain on vdd (outer stripes), source yrf (middle stripe)
set x_mn12 -20.0
place $mn12_dev $x_mn12 $y
via1 $x_mn12 $y_yrf
hwire m2 $y_yrf [expr {$x_mn11 + 0.395}] $x_mn12
via1 [expr {$x_mn12 - 0.79}] [expr {$y + 2}]
via12 [expr {$x_mn12 + 0.79}] [expr {$y + 2}]
hwire m2 [expr {$y + 2}] [expr {$x_mn12 - 0.79}] [expr {$x_mn12 + 0.79}]
vwire m3 [expr {$x_mn12 + 0.79}] [expr {$y + 2}] $y_pm_vdd0 0.4
via2 [expr {$x_mn12 + 0.79}] $y_pm_vdd0
rect m1 [expr {$x_mn12 - 0.625}] [expr {$y + 4.16}] [expr {$x_mn12 + 0.625}] [expr {$y + 4.39}]
via1 $x_mn12 [expr {$y + 4.32}]

# MN4: vbtail2 diode, feeding MN12's gate
set x_mn4 -17.0
place $mn4_dev $x_mn4 $y
sourcetie $x_mn4 $y 0.5
diodetie $x_mn4 $y 0.5 1 0.39 1
set x_vbtail2 [expr {$x_mn4 + 0.395}]
via12 $x_vbtail2 $y
hwire m2 [expr {$y + 4.32}] $x_mn12 $x_vbtail2
via2 $x_vbtail2 [expr {$y + 4.32}]

# ------------------------------------------------------------------
# IF amplifier replicas: MN13, MN7, MN15, MN8
# ------------------------------------------------------------------
set y_ym [expr {$y - 0.3}]
set y_yc [expr {$y - 1.2}]

# MN13: lvt follower from iref onto ym; even stripes ym, odd stripes vdd
set x_mn13 -8.0
place $mn13_dev $x_mn13 $y
for {set k 0} {$k <= 7} {incr k} {
    set x [expr {$x_mn13 + ($k - 3.5) * 1.29}]
    if {$k % 2 == 0} { via1 $x $y_ym } else { via1 $x [expr {$y + 1.2}] }
}
set x_ym [expr {$x_mn13 - 3.5 * 1.29}]
set x_mn13_vdd [expr {$x_mn13 + 3.5 * 1.29}]
via2 $x_ym $y_ym
hwire m2 [expr {$y + 1.2}] [expr {$x_mn13 - 2.5 * 1.29}] $x_mn13_vdd
via2 $x_mn13_vdd [expr {$y + 1.2}]
vwire m3 $x_mn13_vdd [expr {$y + 1.2}] $y_pm_vdd0 0.4
via2 $x_mn13_vdd $y_pm_vdd0
rect m1 [expr {$x_mn13 - 4.35}] [expr {$y + 4.16}] [expr {$x_mn13 + 4.35}] [expr {$y + 4.39}]
via12 $x_iref [expr {$y + 4.32}]

# MN7: main pair replica, vbmain diode on ym
set x_mn7 -1.0
place $mn7_dev $x_mn7 $y
diodetie $x_mn7 $y 0.5 1.2 0.39 1
via1 [expr {$x_mn7 - 0.395}] $y_ym
hwire m2 $y_ym $x_ym [expr {$x_mn7 - 0.395}]
set x_vbmain [expr {$x_mn7 + 0.395}]
via12 $x_vbmain [expr {$y + 0.3}]

# MN15: follower from vbmain onto yc; stripes 0, 2 yc, stripes 1, 3 vdd
set x_mn15 3.5
place $mn15_dev $x_mn15 $y
for {set k 0} {$k <= 3} {incr k} {
    set x [expr {$x_mn15 + ($k - 1.5) * 0.79}]
    if {$k % 2 == 0} { via1 $x $y_yc } else { via1 $x [expr {$y + 1.2}] }
}
set x_yc [expr {$x_mn15 - 1.5 * 0.79}]
set x_mn15_vdd [expr {$x_mn15 + 1.5 * 0.79}]
via2 $x_yc $y_yc
hwire m2 [expr {$y + 1.2}] [expr {$x_mn15 - 0.5 * 0.79}] $x_mn15_vdd
via2 $x_mn15_vdd [expr {$y + 1.2}]
vwire m3 $x_mn15_vdd [expr {$y + 1.2}] $y_pm_vdd0 0.4
via2 $x_mn15_vdd $y_pm_vdd0
rect m1 [expr {$x_mn15 - 1.02}] [expr {$y + 4.16}] [expr {$x_mn15 + 1.02}] [expr {$y + 4.39}]
via1 [expr {$x_mn15 - 0.8}] [expr {$y + 4.32}]
hwire m2 [expr {$y + 4.32}] $x_vbmain [expr {$x_mn15 - 0.8}]
via2 $x_vbmain [expr {$y + 4.32}]

# MN8: cascode replica, vbcas diode on yc, both gate pads on its drain
set x_mn8 7.5
place $mn8_dev $x_mn8 $y
diodetie $x_mn8 $y 0.3 4 0.39 1
diodetie $x_mn8 $y 0.3 4 0.39 -1
via1 [expr {$x_mn8 - 0.295}] $y_yc
hwire m2 $y_yc $x_yc [expr {$x_mn8 - 0.295}]
set x_vbcas [expr {$x_mn8 + 0.295}]
via12 $x_vbcas [expr {$y + 0.5}]

# replica rings down to the mirror's ring (vss)
foreach {x yb} [list $x_mn2 [expr {$y - 1.785}] $x_mn3 [expr {$y - 1.785}] \
        $x_mn11 [expr {$y_mn11 - 1.535}] $x_mn5 [expr {$y - 1.285}] \
        $x_mn12 [expr {$y - 4.785}] $x_mn4 [expr {$y - 1.285}] \
        $x_mn13 [expr {$y - 4.785}] $x_mn7 [expr {$y - 1.385}] \
        $x_mn15 [expr {$y - 4.785}] $x_mn8 [expr {$y - 2.785}]] {
    ringlink $x $yb $nm_ring_top
}

# ------------------------------------------------------------------
# trunks from the PMOS mirror down to the replicas
# ------------------------------------------------------------------
set y_pm_top [expr {$y_pm + $pm_row}]
foreach {net x ylow} [list vbn $x_vbn $y vbtail $x_vbtail $y vbrf $x_vbrf [expr {$y + 0.25}] \
        vbtail2 $x_vbtail2 $y vbmain $x_vbmain [expr {$y + 0.3}] vbcas $x_vbcas [expr {$y + 0.5}]] {
    for {set r 0} {$r < 3} {incr r} { via2 $x [expr {$y_pm + ($r - 1) * $pm_row + $pt($net)}] }
    vwire m3 $x $ylow [expr {$y_pm_top + $pt($net)}] 0.4
}

# pm: MN1's drain up to the PMOS gates
foreach yt [list [expr {$y_n1 + $nt(pm)}] [expr {$y_n0 + $nt(pm)}]] { via2 $x_pm $yt }
for {set r 0} {$r < 3} {incr r} { via2 $x_pm [expr {$y_pm + ($r - 1) * $pm_row + $pt(pm)}] }
vwire m3 $x_pm [expr {$y_n1 + $nt(pm)}] [expr {$y_pm_top + $pt(pm)}] 0.4

# ym and yc: the sinks MN14, MN16 up to the replicas
foreach {net x ytop} [list ym $x_ym $y_ym yc $x_yc $y_yc] {
    via2 $x [expr {$y_n1 + $nt($net)}]
    via2 $x [expr {$y_n0 + $nt($net)}]
    vwire m3 $x [expr {$y_n1 + $nt($net)}] $ytop 0.4
}

# ------------------------------------------------------------------
# iref and d0: R10 below the mirror
# ------------------------------------------------------------------
# R10 lies on its side between the iref and d0 trunks, its ends 16 um from
# its centre
set y_r10 [expr {$nm_ring_bottom - 2.0}]
set x_r10 [expr {($x_iref + $x_d0) / 2.0}]
place $r10_dev $x_r10 $y_r10 90
via12 $x_iref $y_r10
via12 $x_d0 $y_r10
ringlink $x_r10 [expr {$y_r10 + 0.74}] $nm_ring_bottom

via12 $x_iref $y_gate
vwire m3 $x_iref $y_r10 [expr {$y + 4.32}] 0.4
foreach yt [list [expr {$y_n1 + $nt(d0)}] [expr {$y_n0 + $nt(d0)}]] { via2 $x_d0 $yt }
vwire m3 $x_d0 $y_r10 [expr {$y_n0 + $nt(d0)}] 0.4

# ------------------------------------------------------------------
# DAC reference MP11-MP14 between dummies
# ------------------------------------------------------------------
set x_dr 44.0
set y_dr [expr {$y_pm - $pm_row}]
set y_dr_out [expr {$y_dr + 2.0}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$x_dr + ($k - 2.5) * $dr_pitch}]
    if {$k == 0 || $k == 5} {
        place bias_dacref_dummy $x $y_dr
        continue
    }
    place bias_dacref_unit $x $y_dr
    via1 [expr {$x - 0.645}] $y_pm_vdd0
    via1 [expr {$x + 0.645}] $y_dr_out
}
set dr_ring [expr {2.5 * $dr_pitch + $dr_pitch / 2.0}]
set x_dr_first [expr {$x_dr - 1.5 * $dr_pitch}]
set x_dr_last [expr {$x_dr + 1.5 * $dr_pitch}]
hwire m2 $y_pm_vdd0 $pm_ring [expr {$x_dr + $dr_ring}]
hwire m2 $y_dr_out $x_vbp_dac [expr {$x_dr_last + 0.645}]
rect m1 [expr {$x_dr_first - 0.48}] [expr {$y_dr + 4.205}] [expr {$x_dr_last + 0.48}] [expr {$y_dr + 4.435}]
via1 $x_dr [expr {$y_dr + 4.32}]
vwire m2 $x_dr $y_dr_out [expr {$y_dr + 4.32}]
ringtap [expr {$x_dr - $dr_ring}] $y_pm_vdd0
ringtap [expr {$x_dr + $dr_ring}] $y_pm_vdd0
set y_dr_ring_top [expr {$y_dr + 4.83}]

# vbp_dac from MN10
foreach yt [list [expr {$y_n1 + $nt(vbp_dac)}] [expr {$y_n0 + $nt(vbp_dac)}]] { via2 $x_vbp_dac $yt }
via2 $x_vbp_dac $y_dr_out
vwire m3 $x_vbp_dac [expr {$y_n1 + $nt(vbp_dac)}] $y_dr_out 0.4

# ------------------------------------------------------------------
# aux replica MP10 (two units) and vbload diode MP7
# ------------------------------------------------------------------
set y_top [expr {$y_pm + 2.0}]
set x_mp10 44.0
set y_auxr [expr {$y_top - 2.0}]
set y_vbaux [expr {$y_top + 2.0}]
foreach s {-1 1} {
    set x [expr {$x_mp10 + $s * 0.79}]
    place $mp10_dev $x $y_top
    diodetie $x $y_top 0.15 8 0.435 1
    diodetie $x $y_top 0.15 8 0.435 -1
    via1 [expr {$x - 0.22}] $y_auxr
    via1 [expr {$x + 0.22}] $y_vbaux
}
hwire m2 $y_vbaux $x_vbaux [expr {$x_mp10 + 1.01}]
via2 $x_vbaux $y_vbaux
foreach yt [list [expr {$y_n1 + $nt(vbaux)}] [expr {$y_n0 + $nt(vbaux)}]] { via2 $x_vbaux $yt }
vwire m3 $x_vbaux [expr {$y_n1 + $nt(vbaux)}] $y_vbaux 0.4
ringlink [expr {$x_mp10 + 1.3}] [expr {$y_top - 4.83}] $y_dr_ring_top

set x_mp7 49.0
place $mp7_dev $x_mp7 $y_top
sourcetie $x_mp7 $y_top 0.5
diodetie $x_mp7 $y_top 0.5 2 0.435 1
set x_vbload [expr {$x_mp7 + 0.395}]
via12 $x_vbload $y_top
foreach yt [list [expr {$y_n1 + $nt(vbload)}] [expr {$y_n0 + $nt(vbload)}]] { via2 $x_vbload $yt }
vwire m3 $x_vbload [expr {$y_n1 + $nt(vbload)}] $y_top 0.4
ringlink [expr {$x_mp7 - 0.5}] [expr {$y_top - 1.83}] $y_dr_ring_top

# mirror outputs out past the ring to their trunks
foreach net {vbp_dac vbaux vbload} {
    foreach yr [list $y_n0 $y_n1] {
        hwire m2 [expr {$yr + $nt($net)}] $nm_ring_x [set x_$net]
    }
}

# ------------------------------------------------------------------
# R9 (vdd to auxr) and the vcmref string
# ------------------------------------------------------------------
set x_r9 53.5
set y_r9 31.0
place $r9_dev $x_r9 $y_r9
set y_r9_top [expr {$y_r9 + 21.0}]
set y_r9_bottom [expr {$y_r9 - 21.0}]
via1 $x_r9 $y_r9_top
hwire m2 $y_r9_top $x_vdd_right $x_r9
via12 $x_r9 $y_r9_bottom
vwire m3 $x_r9 $y_r9_bottom $y_auxr 0.4
via2 $x_r9 $y_auxr
hwire m2 $y_auxr [expr {$x_mp10 - 1.01}] $x_r9

# vdd column on the right
via2 $x_vdd_right $y_pm_vdd0
via2 $x_vdd_right $y_r9_top
vwire m3 $x_vdd_right $y_pm_vdd0 $y_r9_top 0.4

# string: pieces 1-5 are R2-R6 from vdd down; pieces 0 and 6 are dummies on vss
set x_str 59.0
set y_str 12.5
place $str_dev $x_str $y_str
set str_pitch 0.83
for {set k 0} {$k < 7} {incr k} { set xp($k) [expr {$x_str + ($k - 3) * $str_pitch}] }
set yt [expr {$y_str + 36.0}]
set yb [expr {$y_str - 36.0}]
foreach {a b} {2 3 4 5} { hwire m1 $yt $xp($a) $xp($b) 0.25 }
foreach {a b} {1 2 3 4 5 6} { hwire m1 $yb $xp($a) $xp($b) 0.25 }
set str_ring [expr {3.5 * $str_pitch + 0.325}]
foreach {k s} {0 -1 6 1} {
    foreach yy [list $yt $yb] {
        set xr [expr {$x_str + $s * $str_ring}]
        rect m1 [expr {min($xp($k), $xr) - 0.145}] [expr {$yy - 0.25}] [expr {max($xp($k), $xr) + 0.145}] [expr {$yy + 0.25}]
        square mcon $xr $yy 0.17
    }
}
# R2's top to vdd, vcmref at R3/R4
via1 $xp(1) [expr {$yt - 0.6}]
hwire m2 [expr {$yt - 0.6}] $x_vdd_right $xp(1)
via2 $x_vdd_right [expr {$yt - 0.6}]
via1 $xp(3) [expr {$yt + 0.6}]
hwire m2 [expr {$yt + 0.6}] $xp(3) [expr {$x_str + 4.5}]

# resistor rings to vss
set x_str_ring [expr {$x_str - $str_ring}]
ringtap $x_str_ring [expr {$y_n0 + $nt(vss)}]
hwire m2 [expr {$y_n0 + $nt(vss)}] $nm_ring_x $x_str_ring
set y_link 20.0
rect m1 [expr {$x_r9 + 0.74 - 0.145}] [expr {$y_link - 0.15}] [expr {$x_str_ring + 0.145}] [expr {$y_link + 0.15}]
square mcon [expr {$x_r9 + 0.74}] $y_link 0.17
square mcon $x_str_ring $y_link 0.17

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
set y_pins [expr {$y_rep + 7.0}]
pin iref    m3 $x_iref 8.0
pin vbtail  m3 $x_vbtail $y_pins
pin vbtail2 m3 $x_vbtail2 $y_pins
pin vbrf    m3 $x_vbrf $y_pins
pin vcmref  m2 [expr {$x_str + 4.3}] [expr {$yt + 0.6}]
pin vbload  m3 $x_vbload $y_pins
pin vbn     m3 $x_vbn $y_pins
pin vbcas   m3 $x_vbcas $y_pins
pin vbmain  m3 $x_vbmain $y_pins
pin vbaux   m3 $x_vbaux $y_pins
pin vbp_dac m3 $x_vbp_dac $y_pins
pin vdd     m2 -30 $y_pm_vdd0
pin vss     m2 -36 [expr {$y_n0 + $nt(vss)}]

select top cell
gds write bias.gds
quit -noprompt
