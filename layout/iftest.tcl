# ------------------------------------------------------------------
# iftest.tcl  IF test path layout, sides mirrored about the axis
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------
# Coordinates in um, cell axis at x = 0, the if_p side on the left.
# Wires land where the kit's generator puts the terminals (switch stripes at
# (k - 4)(l + 0.29) from its centre, gate pads 0.2 um past the diffusion, ring
# side bars 0.34 um outside it), so a generator that moves them fails LVS.

# ------------------------------------------------------------------
# devices
# ------------------------------------------------------------------
# switch: lvt 200/0.35 as eight 25 um fingers, its n-tap ring on the IF node
set sw_w 25
set sw_l 0.35
set sw_nf 8
set sw_dev [device sky130_fd_pr__pfet_01v8_lvt w $sw_w l $sw_l nf $sw_nf guard 1]
set sw_pitch [expr {$sw_l + 0.29}]
set sw_top [expr {$sw_w / 2.0}]
set sw_gate [expr {$sw_top + 0.32}]
set sw_ring 3.13
set sw_well 3.395

# R_T: 24 um of 1 um res_high_po, straight, in its own p-tap ring
# The 0.35 um generator draws any width once its maximum is raised; 1 um has no
# generator of its own, and Magic extracts it as the plain res_high_po.
set res_dev [device sky130_fd_pr__res_high_po_0p35 w 1 wmax 1 l 24 guard 1]
set res_pad 13.0
set res_ring 14.645

# inverter: gate contacts toward each other, on the axis
set mip_dev [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 1 topc 0]
set min_dev [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 botc 0]

load iftest
box values 0 0 0 0

# ------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------
set x_sw   6.5
set x_res 12.5
set y_mip -9.5
set y_min -15.5

# switch straps, drain (IF node) and source (inner node) alternating
set levels_if {10.5 4.5 -1.5 -7.5}
set levels_tp {7.5 1.5 -4.5 -10.5}
set u_trunk 4.2

# buses and edges
set y_swg   -12.82
set y_ten   -13.6
set x_ten   -1.8
set y_vss   -17.5
set y_vdd_via -7.2
set y_top   16.0
set y_bottom -19.0

# ------------------------------------------------------------------
# switch, R_T and their wires, mirrored about the axis
# ------------------------------------------------------------------
# u is the distance from the switch's centre toward the axis.
foreach s {-1 1} {
    if {$s < 0} { set orient "" } else { set orient "h" }
    set xs [expr {$s * $x_sw}]
    place $sw_dev $xs 0 $orient
    place $res_dev [expr {$s * $x_res}] 0 $orient

    # gate pads joined, both ends
    set bar [expr {($sw_nf / 2.0 - 0.5) * $sw_pitch + 0.155}]
    foreach y [list $sw_gate -$sw_gate] {
        rect m1 [expr {$xs - $bar}] [expr {$y - 0.115}] [expr {$xs + $bar}] [expr {$y + 0.115}]
    }
    via1 $xs $y_swg

    # odd stripes to the IF straps, even stripes to the inner node's
    for {set k 0} {$k <= $sw_nf} {incr k} {
        set u [expr {($k - $sw_nf / 2.0) * $sw_pitch}]
        set x [expr {$s * ($x_sw - $u)}]
        if {$k % 2} { set levels $levels_if } else { set levels $levels_tp }
        foreach y $levels { via1 $x $y }
    }
    set u_first [expr {(1 - $sw_nf / 2.0) * $sw_pitch}]
    set u_last  [expr {($sw_nf / 2.0) * $sw_pitch}]
    set x_if [expr {$s * ($x_sw - $u_trunk)}]
    set x_tp [expr {$s * ($x_sw + $u_trunk)}]
    foreach y $levels_if {
        hwire m2 $y [expr {$s * ($x_sw - $u_first)}] $x_if
        # n-well ring to the IF node
        ringtap [expr {$s * ($x_sw - $sw_ring)}] $y
    }
    foreach y $levels_tp {
        hwire m2 $y [expr {$s * ($x_sw - $u_last)}] $x_tp
    }

    # IF trunk to the top edge
    vwire m2 $x_if [lindex $levels_if end] $y_top

    # inner node trunk to R_T's top end
    vwire m2 $x_tp [lindex $levels_tp end] $res_pad
    hwire m2 $res_pad $x_tp [expr {$s * $x_res}]
    via1 [expr {$s * $x_res}] $res_pad

    # R_T's bottom end to the test pin at the bottom edge
    vwire m1 [expr {$s * $x_res}] -$res_pad $y_bottom 0.5

    # R_T's ring to vss, both corners
    foreach side {-1 1} {
        set x [expr {$s * $x_res + $side * 0.9}]
        via0 $x -$res_ring
        vwire m1 $x -$res_ring $y_vss
        via1 $x $y_vss
    }
}

# ------------------------------------------------------------------
# inverter MIP MIN on the axis
# ------------------------------------------------------------------
place $mip_dev 0 $y_mip
place $min_dev 0 $y_min

# test_en: the two gate pads joined, then down to the bottom edge on m3
rect m1 -0.145 [expr {$y_min + 0.215}] 0.145 [expr {$y_mip - 0.525}]
hwire m1 $y_ten $x_ten 0
via1 $x_ten $y_ten
via2 $x_ten $y_ten
vwire m3 $x_ten $y_ten $y_bottom 0.4

# swg: both drains to the switches' gate bus
set y_mip_drain [expr {$y_mip + 0.18}]
set y_min_drain [expr {$y_min - 0.155}]
via1 0.22 $y_mip_drain
via1 0.22 $y_min_drain
vwire m2 0.22 $y_mip_drain $y_min_drain
hwire m2 $y_swg -$x_sw $x_sw

# MIP source and n-ring to vdd, up the axis on m3
set y_mip_ring [expr {$y_mip + 1.155}]
vwire m1 -0.22 [expr {$y_mip + 0.5}] $y_vdd_via 0.23
via0 -0.22 $y_mip_ring
via1 -0.22 $y_vdd_via
via2 -0.22 $y_vdd_via
vwire m3 -0.22 $y_vdd_via $y_top 0.4

# MIN source and p-ring to vss
set y_min_ring [expr {$y_min - 0.84}]
vwire m1 -0.22 [expr {$y_min - 0.2}] $y_vss 0.23
via0 -0.22 $y_min_ring
via1 -0.22 $y_vss

hwire m2 $y_vss [expr {-$x_res - 0.9}] [expr {$x_res + 0.9}]

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
pin if_p    m2 [expr {-$x_sw + $u_trunk}] [expr {$y_top - 0.2}]
pin if_n    m2 [expr {$x_sw - $u_trunk}] [expr {$y_top - 0.2}]
pin vdd     m3 -0.22 [expr {$y_top - 0.2}]
pin ift_p   m1 -$x_res [expr {$y_bottom + 0.2}]
pin ift_n   m1 $x_res [expr {$y_bottom + 0.2}]
pin test_en m3 $x_ten [expr {$y_bottom + 0.2}]
pin vss     m2 0 $y_vss

select top cell
gds write iftest.gds
quit -noprompt
