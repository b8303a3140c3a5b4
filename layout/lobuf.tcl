# ------------------------------------------------------------------
# lobuf.tcl  LO buffer layout, stages from in to out
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------
# Coordinates in um, in at the left edge, out at the right edge. Wires land
# where the kit's generator puts the terminals (L = 0.15 stripes at
# (k - nf/2) 0.48 from a device's centre, gate pads alternating top and bottom
# 0.16 um (nfet) or 0.205 um (pfet) past the diffusion, ring side bars at
# nf 0.24 + 0.57 from the centre), so a generator that moves them fails LVS.

# m3 to m4 with pads at the metal3 and metal4 minimum area
proc via3_wide {x y} {
    square m3 $x $y 0.6
    square m4 $x $y 0.6
    square via3 $x $y 0.32
}

# m1 up to a MIM top plate's m4 strap
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3_wide $x $y
}

# ------------------------------------------------------------------
# transistor wiring, L = 0.15
# ------------------------------------------------------------------
# stripe k of an nf-finger device centred on x
proc stripe {x nf k} { return [expr {$x + ($k - $nf / 2.0) * 0.48}] }

# gate: top pads (odd fingers) and bottom pads (even fingers) joined by
# bars, the bars by a joiner on one side (side -1 left, 1 right) that runs
# from ylow to yhigh (at xjoin if given); pad is the pads' centre past w/2.
# The joiner stands 0.4 um past the outer stripe, so that the 0.26 um via
# landings on that stripe keep the m1 spacing to it.
proc gate {x y w nf pad side ylow yhigh {xjoin ""}} {
    set xj [expr {$x + $side * ($nf * 0.24 + 0.4)}]
    if {$xjoin != ""} { set xj $xjoin }
    set yt [expr {$y + $w / 2.0 + $pad}]
    set yb [expr {$y - $w / 2.0 - $pad}]
    set top {}
    set bottom {}
    for {set f 0} {$f < $nf} {incr f} {
        set xf [expr {$x + ($f - ($nf - 1) / 2.0) * 0.48}]
        if {$f % 2} { lappend top $xf } else { lappend bottom $xf }
    }
    foreach yy [list $yt $yb] pads [list $top $bottom] {
        if {$side < 0} {
            set x1 [expr {$xj - 0.115}]
            set x2 [expr {[lindex $pads end] + 0.145}]
        } else {
            set x1 [expr {[lindex $pads 0] - 0.145}]
            set x2 [expr {$xj + 0.115}]
        }
        rect m1 $x1 [expr {$yy - 0.115}] $x2 [expr {$yy + 0.115}]
    }
    vwire m1 $xj [expr {min($ylow, $yb)}] [expr {max($yhigh, $yt)}] 0.23
    return $xj
}

# vias on the stripes of one net (parity 0 sources, 1 drains) at y, and an
# m2 strap across them from x1 to x2 (the strap's own ends included)
proc strap {x nf parity y x1 x2 {w 0.3}} {
    for {set k $parity} {$k <= $nf} {incr k 2} { via1 [stripe $x $nf $k] $y }
    hwire m2 $y $x1 $x2 $w
}

# ring side bar, side -1 left, 1 right
proc ringbar {x nf side} { return [expr {$x + $side * ($nf * 0.24 + 0.57)}] }

# ------------------------------------------------------------------
# devices
# ------------------------------------------------------------------
# generator w is the width of one finger
# MN1-MN4 8/0.15, MN5 6/0.15, MP1-MP3 24/0.15, MP4 32/0.15, MP5 15/0.15, MPR 20/0.15
# The stages' drain stripes (the generator's source side) carry metal1 over
# their middle 40 % only, where the drain strap lands: full stripes put about
# 0.9 fF of sidewall to the source stripes per finger pair on each stage
# output. The local interconnect still runs the whole finger.
set cov 40
set mn_dev   [device sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 2 guard 1 viasrc $cov]
set mpc_dev  [device sky130_fd_pr__pfet_01v8 w 6 l 0.15 nf 4 guard 1 viasrc $cov]
set mp4_dev  [device sky130_fd_pr__pfet_01v8 w 8 l 0.15 nf 4 guard 1 viasrc $cov]
set mn5_dev  [device sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 2 guard 1 viasrc $cov]
set mp5_dev  [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 3 guard 1 viasrc $cov]
set mpr_dev  [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 4 guard 1]
# driver MN6 16/0.15, MP6 48/0.15; replica MNR 2/0.15
set mn6_dev  [device sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 4 guard 1]
set mp6_dev  [device sky130_fd_pr__pfet_01v8 w 8 l 0.15 nf 6 guard 1]
set mnr_dev  [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 1]
# coupling MIMs 14 x 14, bias MIMs 10 x 10, gate resistors 6 um
set cc_dev   [device sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
set cb_dev   [device sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
set rb_dev   [device sky130_fd_pr__res_high_po_0p35 l 6 nx 1 guard 1]
# RRN: 30 um as two straight 15 um pieces, RRP: 150 um as six of 25 um
set rrn_l 15
set rrp_l 25
set rrn_dev  [device sky130_fd_pr__res_high_po_0p35 l $rrn_l nx 2 guard 1]
set rrp_dev  [device sky130_fd_pr__res_high_po_0p35 l $rrp_l nx 6 guard 1]

load lobuf
box values 0 0 0 0

# ------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------
# One row from in to out: the bias replicas, then for each AC-coupled stage
# its two coupling MIMs (CP above CN, bottom plates joined as the stage
# input) with the pfet and nfet just right of them, so that each stage's
# output is a short strap onto the next plates; the inverter and the driver
# at the out edge. Gate resistors lie rotated just above the pfets (RF, RB5)
# and below the nfets (RB), so that the gate joiners stay short.
set x_col   {36.0 58.5 81.0 103.5}
set y_cap    7.8
# resistor centres 0.4 um clear of the device rings
set dy_rf    2.45
set y_rb   -12.15
set dx_join  9.73
set dx_mos  11.09
# drain straps land on the next plates 0.7 um inside their left edge,
# outside the capm
set dx_land -7.0

# buses
set y_vdd   21.1
set y_vss  -21.1
set y_bp    19.3
set y_bn   -19.3
set w_rail   1.6

# bias column
set x_rrn  1.5
set y_rrn  6.0
set x_rrp  6.15
set y_rrp  3.5
set x_cb  15.5
set x_mpr 24.59
set x_mnr 24.7

# inverter and driver
set x_mp4 [expr {[lindex $x_col 3] + $dx_mos}]
set x_x4  [expr {$x_mp4 + 3.65}]
set x_mp5 [expr {$x_x4 + 1.36}]
set y_mp5  5.5
set y_mn5 -5.0
set x_mp6 [expr {$x_mp5 + 6.75}]
set y_mp6  6.8
set y_mn6 -5.0
set x_x5  [expr {$x_mp6 - 6 * 0.24 - 0.4}]
set x_out [expr {$x_mp6 + 2.92}]
set x_right [expr {$x_out + 0.6}]

# ------------------------------------------------------------------
# supply buses
# ------------------------------------------------------------------
hwire m3 $y_vdd 0 $x_right $w_rail
hwire m3 $y_vss 0 $x_right $w_rail

# ------------------------------------------------------------------
# stages 1-4: coupling MIMs, pfet and nfet, gate resistors
# ------------------------------------------------------------------
# The MIMs are mirrored so that the top plates open to the right, toward
# the gates, and the bottom plates' own m4 strips stand on the left.
for {set s 0} {$s < 4} {incr s} {
    set xc [lindex $x_col $s]
    set xm [expr {$xc + $dx_mos}]
    set xj [expr {$xc + $dx_join}]
    set xjn [expr {$xm - 0.88}]
    if {$s < 3} {
        set mp_dev $mpc_dev; set wp 6
        set x_next [expr {[lindex $x_col [expr {$s + 1}]] + $dx_land}]
    } else {
        set mp_dev $mp4_dev; set wp 8
        set x_next $x_x4
    }

    place $cc_dev $xc $y_cap h
    place $cc_dev $xc -$y_cap h
    rect m3 [expr {$xc - 7.93}] -0.7 [expr {$xc + 7.93}] 0.7

    # pfet: gate from CP's top plate on the left, RF (RB5) above
    place $mp_dev $xm $y_cap
    set y_rf [expr {$y_cap + $wp / 2.0 + $dy_rf}]
    gate $xm $y_cap $wp 4 0.32 -1 $y_cap $y_rf $xj
    stack $xj $y_cap
    hwire m4 $y_cap [expr {$xc + 6.0}] $xj 1.0
    set xt [ringbar $xm 4 1]
    strap $xm 4 0 [expr {$y_cap + 1.2}] [stripe $xm 4 0] $xt
    ringtap $xt [expr {$y_cap + 1.2}]
    via2 $xt [expr {$y_cap + 1.2}]
    vwire m3 $xt [expr {$y_cap + 1.2}] $y_vdd 0.6
    strap $xm 4 1 $y_cap [stripe $xm 4 1] $x_next
    if {$s < 3} { via2 $x_next $y_cap } else { via1 $x_next $y_cap }

    # nfet: gate from CN's top plate on the left, RB below
    place $mn_dev $xm -$y_cap
    gate $xm -$y_cap 4 2 0.275 -1 $y_rb -$y_cap
    stack $xjn -$y_cap
    hwire m4 -$y_cap [expr {$xc + 6.0}] $xjn 1.0
    set xt [ringbar $xm 2 1]
    strap $xm 2 0 [expr {-$y_cap - 1.0}] [stripe $xm 2 0] $xt
    ringtap $xt [expr {-$y_cap - 1.0}]
    via2 $xt [expr {-$y_cap - 1.0}]
    vwire m3 $xt [expr {-$y_cap - 1.0}] $y_vss 0.6
    strap $xm 2 1 -$y_cap [stripe $xm 2 1] $x_next
    if {$s < 3} { via2 $x_next -$y_cap } else { via1 $x_next -$y_cap }

    # RF from the stage output (under the next plates, onto them beside
    # their capm) to the pfet gate; RB5 from bp in stage 4
    place $rb_dev [expr {$xj + 4.0}] $y_rf 90
    set xe [expr {$xj + 8.0}]
    via1 $xe $y_rf
    if {$s < 3} {
        hwire m2 $y_rf $x_next $xe
        via2 $x_next $y_rf
    } else {
        vwire m2 $xe $y_rf $y_bp
    }

    # RB from bn to the nfet gate
    place $rb_dev [expr {$xjn + 4.0}] $y_rb 90
    set xe [expr {$xjn + 8.0}]
    via1 $xe $y_rb
    vwire m2 $xe $y_rb $y_bn

    lappend gate_p $xj
}

# stage input: in at the left edge onto the first plates
rect m3 0 -0.6 [expr {[lindex $x_col 0] - 7.8}] 0.6

# ------------------------------------------------------------------
# bias replicas: RRN, MNR, CBN (bn) and RRP, MPR, CBP (bp)
# ------------------------------------------------------------------
place $cb_dev $x_cb $y_cap h
place $cb_dev $x_cb -$y_cap h
# bottom plates to vss: their m4 strips joined across in, CBN's plate down
rect m4 [expr {$x_cb - 5.91}] [expr {-$y_cap - 5.14}] [expr {$x_cb - 5.43}] [expr {$y_cap + 5.14}]
rect m3 [expr {$x_cb - 5.5}] $y_vss [expr {$x_cb - 4.7}] [expr {-$y_cap - 5.1}]

# RRN: pieces joined at the bottom, vdd and bn at the top
place $rrn_dev $x_rrn $y_rrn
set xa [expr {$x_rrn - 0.415}]
set xb [expr {$x_rrn + 0.415}]
set yt [expr {$y_rrn + $rrn_l / 2.0 + 1.0}]
hwire m1 [expr {$y_rrn - $rrn_l / 2.0 - 1.0}] $xa $xb 0.25
vwire m1 $xa $yt $y_vdd 0.25
via1 $xa $y_vdd
via2 $xa $y_vdd
via1 $xb $yt
vwire m2 $xb $yt $y_bn

# RRP: pieces joined at alternate ends, both ends at the top
place $rrp_dev $x_rrp $y_rrp
set yt [expr {$y_rrp + $rrp_l / 2.0 + 1.0}]
set yb [expr {$y_rrp - $rrp_l / 2.0 - 1.0}]
set xp {}
for {set p 0} {$p < 6} {incr p} { lappend xp [expr {$x_rrp + ($p - 2.5) * 0.83}] }
foreach {a b} {1 2 3 4} { hwire m1 $yt [lindex $xp $a] [lindex $xp $b] 0.25 }
foreach {a b} {0 1 2 3 4 5} { hwire m1 $yb [lindex $xp $a] [lindex $xp $b] 0.25 }
# first piece to the ring (vss), last to bp
set y_ring [expr {$y_rrp + $rrp_l / 2.0 + 2.645}]
vwire m1 [lindex $xp 0] $yt $y_ring 0.25
via0 [lindex $xp 0] $y_ring
vwire m1 [lindex $xp end] $yt $y_bp 0.25
via1 [lindex $xp end] $y_bp
# rings: RRP's to the vss bus, RRN's to RRP's
set y_ring [expr {$y_rrp - $rrp_l / 2.0 - 2.645}]
via0 $x_rrp $y_ring
vwire m1 $x_rrp $y_ring $y_vss 0.29
via1 $x_rrp $y_vss
via2 $x_rrp $y_vss
set x_bar_rrn [expr {$x_rrn + 0.415 + 0.74}]
set x_bar_rrp [expr {$x_rrp - 2.5 * 0.83 - 0.74}]
hwire m1 10.0 $x_bar_rrn $x_bar_rrp 0.29
square mcon $x_bar_rrn 10.0 0.17
square mcon $x_bar_rrp 10.0 0.17

# MPR: diode on bp, source and ring to vdd
set x $x_mpr
set y $y_cap
place $mpr_dev $x $y
set xj [gate $x $y 5 4 0.32 -1 $y $y_bp]
stack $xj $y
hwire m4 $y [expr {$x_cb + 5.0}] $xj 1.0
strap $x 4 1 [expr {$y + 1.2}] $xj [stripe $x 4 3]
via1 $xj [expr {$y + 1.2}]
via1 $xj $y_bp
set xt [ringbar $x 4 1]
strap $x 4 0 [expr {$y - 1.2}] [stripe $x 4 0] $xt
ringtap $xt [expr {$y - 1.2}]
via2 $xt [expr {$y - 1.2}]
vwire m3 $xt [expr {$y - 1.2}] $y_vdd 0.6
hwire m2 $y_bp [lindex $xp end] [expr {[lindex $x_col 3] + $dx_join + 8.0}]

# MNR: diode on bn, drain tied to the top gate pad
set x $x_mnr
set y -$y_cap
place $mnr_dev $x $y
rect m1 [expr {$x + 0.105}] [expr {$y + 0.3}] [expr {$x + 0.335}] [expr {$y + 1.39}]
# the bottom pad stands alone: widened to the m1 minimum area
rect m1 [expr {$x - 0.2}] [expr {$y - 1.39}] [expr {$x + 0.2}] [expr {$y - 1.16}]
set x_bn [expr {$x_cb + 5.93 + 1.8}]
stack $x_bn $y
hwire m4 $y [expr {$x_cb + 5.0}] $x_bn 1.0
via1 [expr {$x + 0.24}] $y
hwire m2 $y $x_bn [expr {$x + 0.24}]
vwire m2 $x_bn $y $y_bn
# source and ring to vss
set xt [expr {$x + 0.79}]
via1 [expr {$x - 0.24}] [expr {$y - 0.5}]
ringtap $xt [expr {$y - 0.5}]
hwire m2 [expr {$y - 0.5}] [expr {$x - 0.24}] $xt
via2 $xt [expr {$y - 0.5}]
vwire m3 $xt [expr {$y - 0.5}] $y_vss 0.6
hwire m2 $y_bn [expr {$x_rrn + 0.415}] [expr {[lindex $x_col 3] + $dx_mos - 0.88 + 8.0}]

# ------------------------------------------------------------------
# inverter MP5 MN5 on x4
# ------------------------------------------------------------------
# x4: the fourth stage's drain straps onto one joiner of both gates
set x $x_mp5
place $mp5_dev $x $y_mp5
place $mn5_dev $x $y_mn5
gate $x $y_mp5 5 3 0.32 -1 $y_mp5 $y_mp5 $x_x4
gate $x $y_mn5 3 2 0.275 -1 $y_mn5 $y_mn5 $x_x4
vwire m1 $x_x4 -$y_cap [expr {$y_mp5 + 2.82}] 0.23

set xt [ringbar $x 3 1]
strap $x 3 0 [expr {$y_mp5 + 1.6}] [stripe $x 3 0] $xt
ringtap $xt [expr {$y_mp5 + 1.6}]
via2 $xt [expr {$y_mp5 + 1.6}]
vwire m3 $xt [expr {$y_mp5 + 1.6}] $y_vdd 0.6
strap $x 3 1 $y_mp5 [stripe $x 3 1] $x_x5
via1 $x_x5 $y_mp5

set xt [ringbar $x 2 1]
strap $x 2 0 [expr {$y_mn5 + 1.0}] [stripe $x 2 0] $xt
ringtap $xt [expr {$y_mn5 + 1.0}]
via2 $xt [expr {$y_mn5 + 1.0}]
vwire m3 $xt [expr {$y_mn5 + 1.0}] $y_vss 0.6
strap $x 2 1 $y_mn5 [stripe $x 2 1] $x_x5
via1 $x_x5 $y_mn5

# ------------------------------------------------------------------
# driver MP6 MN6 and the out strap
# ------------------------------------------------------------------
# x5: one joiner down the left of both devices
set x $x_mp6
place $mp6_dev $x $y_mp6
place $mn6_dev $x $y_mn6
gate $x $y_mp6 8 6 0.32 -1 $y_mp6 $y_mp6
gate $x $y_mn6 4 4 0.275 -1 $y_mn6 $y_mn6 $x_x5
vwire m1 $x_x5 [expr {$y_mn6 - 2.275}] [expr {$y_mp6 + 4.32}] 0.23

# MP6: two drain straps onto out, two source straps onto the vdd trunk
set xt [ringbar $x 6 1]
foreach dy {-1.0 -3.0} {
    strap $x 6 1 [expr {$y_mp6 + $dy}] [stripe $x 6 1] $x_out 0.5
    via2 $x_out [expr {$y_mp6 + $dy}]
}
foreach dy {1.0 3.0} {
    strap $x 6 0 [expr {$y_mp6 + $dy}] [stripe $x 6 0] $x_out 0.5
    ringtap $xt [expr {$y_mp6 + $dy}]
    via2 $x_out [expr {$y_mp6 + $dy}]
}
rect m3 [expr {$x_out - 0.6}] [expr {$y_mp6 + 0.7}] [expr {$x_out + 0.6}] $y_vdd

# MN6: two drain straps onto out, two source straps onto the vss trunk
set xt [ringbar $x 4 1]
foreach dy {1.6 0.6} {
    strap $x 4 1 [expr {$y_mn6 + $dy}] [stripe $x 4 1] $x_out 0.5
    via2 $x_out [expr {$y_mn6 + $dy}]
}
foreach dy {-0.6 -1.6} {
    strap $x 4 0 [expr {$y_mn6 + $dy}] [stripe $x 4 0] $x_out 0.5
    ringtap $xt [expr {$y_mn6 + $dy}]
    via2 $x_out [expr {$y_mn6 + $dy}]
}
rect m3 [expr {$x_out - 0.6}] $y_vss [expr {$x_out + 0.6}] [expr {$y_mn6 - 0.3}]

# out: the drains' straps joined, 1.2 um wide and 11 um long
rect m3 [expr {$x_out - 0.6}] [expr {$y_mn6 + 0.3}] [expr {$x_out + 0.6}] [expr {$y_mp6 - 0.7}]

# ------------------------------------------------------------------
# ports and probed nets
# ------------------------------------------------------------------
proc netlabel {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}
portpin in   m3 0.3 0
portpin out  m3 $x_out 0
portpin vdd  m3 50 $y_vdd
portpin vss  m3 50 $y_vss
netlabel x1  m3 [expr {[lindex $x_col 1] + $dx_land}] [expr {$y_cap - 1.2}]
netlabel x2  m3 [expr {[lindex $x_col 2] + $dx_land}] [expr {$y_cap - 1.2}]
netlabel x3  m3 [expr {[lindex $x_col 3] + $dx_land}] [expr {$y_cap - 1.2}]
netlabel x4  m1 $x_x4 0
netlabel g1p m1 [lindex $gate_p 0] [expr {$y_cap + 2.0}]
netlabel g2p m1 [lindex $gate_p 1] [expr {$y_cap + 2.0}]
netlabel g3p m1 [lindex $gate_p 2] [expr {$y_cap + 2.0}]

select top cell
gds write lobuf.gds
quit -noprompt
