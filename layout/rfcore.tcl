# ------------------------------------------------------------------
# rfcore.tcl  RF core layout, common-centroid quad and mirrored caps
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------
# Coordinates in um, the cell's axis at x = 0: pair A's side on the left, pair B's on
# the right. Wires land where the kit's generator puts the terminals (stripes at
# +-(l + 0.29)/2 from a unit's centre, gate pads 0.16 um past the diffusion, ring bars
# 0.34 um outside it, shared by a row's units), so a generator that moves them fails LVS.

# m3 to m4 with a wider metal3 pad
proc via3_pad {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.44
    square via3 $x $y 0.32
}

# m1 to m4 in one stack
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3_pad $x $y
}

proc netlabel {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# ------------------------------------------------------------------
# unit cells of the matched groups
# ------------------------------------------------------------------
# The centroid check finds each member by its cell name, rfcore_GROUP_MEMBER. Every
# unit is one 5 um finger in its own guard ring. Gate vias sit 2.835 um off the unit's
# centre, 0.14 um clear of the stripes' ends.
set gate_y 2.835

# pads: lengthen both gate pads (short fingers) to the m1 minimum area
# tie: a dummy's stripes and gate to the ring bar above it
proc unitcell {name dev sx pad ring lengthen} {
    load $name
    box values 0 0 0 0
    getcell $dev child 0 0 parent 0 0
    if {$lengthen} {
        rect m1 -0.145 $pad 0.145 [expr {$pad + 0.35}]
        rect m1 -0.145 [expr {-$pad}] 0.145 [expr {-$pad - 0.35}]
    }
    if {[string match *_dummy $name]} {
        rect m1 [expr {-$sx - 0.115}] 2.3 [expr {$sx + 0.115}] [expr {$pad + 0.23}]
        rect m1 -0.2 [expr {$pad + 0.1}] 0.2 [expr {$ring + 0.115}]
        square mcon 0 $ring 0.17
    }
}

# RF quad: nfet 5/0.3, twelve units a device
set quad_dev [device sky130_fd_pr__nfet_01v8 w 5 l 0.3 nf 1 guard 1]
set quad_sx 0.295
set quad_pitch 1.73
set quad_ring 3.285
foreach member {m1 m2 m3 m4 dummy} {
    unitcell rfcore_quad_$member $quad_dev $quad_sx 2.66 $quad_ring 1
}

# tails: nfet 5/0.5, six units a device
set tail_dev [device sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 1 guard 1]
set tail_sx 0.395
set tail_pitch 1.93
foreach member {a b dummy} {
    unitcell rfcore_tail_$member $tail_dev $tail_sx 2.66 $quad_ring 0
}

# loads: pfet 5/0.5, twelve units a device
set load_dev [device sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf 1 guard 1]
set load_sx 0.395
set load_pitch 1.93
set pmos_ring 3.33
foreach member {p n dummy} {
    unitcell rfcore_load_$member $load_dev $load_sx 2.705 $pmos_ring 0
}

# CMFB shares: pfet 5/0.15, four units a device
set share_dev [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 1 guard 1]
set share_sx 0.22
set share_pitch 1.58
foreach member {p n dummy} {
    unitcell rfcore_share_$member $share_dev $share_sx 2.705 $pmos_ring 1
}

# ------------------------------------------------------------------
# single devices
# ------------------------------------------------------------------
# MIM extents: m3 plate w/2 + 0.93 by l/2 + 0.2 about the centre; top plate (m4) from
# -(w/2 + 0.535) to w/2 - 0.925, its bottom-plate strip on the +x side.
set cl_dev  [device sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set cs_dev  [device sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
set cg_w    7.5
set cg_dev  [device sky130_fd_pr__cap_mim_m3_1 w $cg_w l $cg_w]
set cf_dev  [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set ci_dev  [device sky130_fd_pr__cap_mim_m3_1 w 12 l 12]

# IF shunt halves: straight, one piece each
set rs_l 8.4
set rs_dev  [device sky130_fd_pr__res_high_po_5p73 l $rs_l guard 1]
# filters: 92 um as four straight 23 um pieces; gate bias: 40 um as two 20 um pieces,
# RGp and RGn in one array
set rf_l 23
set rf_dev  [device sky130_fd_pr__res_high_po_0p35 l $rf_l nx 4 guard 1]
set rg_l 20
set rg_dev  [device sky130_fd_pr__res_high_po_0p35 l $rg_l nx 4 guard 1]

load rfcore
box values 0 0 0 0

# ------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------
# rows: load and share in one n-well, 1 um apart (their ring contacts keep their own pitch)
set y_load  20.16
set y_share 12.5
set y_quad   0
set y_tail -11.8

# m3 trunks each side of the rows, from the axis out; the sa trunk on the left and the
# sb trunk on the right see the same tracks and neighbours
set x_s    27
set x_ifp  28
set x_ifn  29
set x_rfp  30
set x_rfn  31
set x_vdd  32
set x_vss  33

# buses
set y_vdd   25.5
set y_vss  -16.2
set y_sbar -17.0
set y_ifp   28.0
set y_ifn   29.2

# bottom band: tops of the MIM plates
set y_band -18.7
set x_edge  69

# ------------------------------------------------------------------
# row drawing
# ------------------------------------------------------------------
# taps(GROUP,MEMBER): terminals to tracks, {s|d|g Y} from the unit's centre
proc row {group order pitch y sx} {
    global taps
    set units [llength $order]
    for {set k 0} {$k < $units} {incr k} {
        set member [lindex $order $k]
        set x [expr {($k - ($units - 1) / 2.0) * $pitch}]
        place rfcore_${group}_$member $x $y
        if {![info exists taps($group,$member)]} continue
        foreach tap $taps($group,$member) {
            lassign $tap term dy
            switch $term {
                s { via1 [expr {$x - $sx}] [expr {$y + $dy}] }
                d { via1 [expr {$x + $sx}] [expr {$y + $dy}] }
                g { via1 $x [expr {$y + $dy}] }
            }
        }
    }
    return [expr {($units - 1) / 2.0 * $pitch}]
}

# ring strap: m1 over a row's outer ring bar, a contact at every unit
proc strap {y end pitch} {
    hwire m1 $y -$end $end 0.23
    set n [expr {int(round(2 * $end / $pitch))}]
    for {set k 0} {$k <= $n} {incr k} {
        square mcon [expr {$k * $pitch - $end}] $y 0.17
    }
}

# ------------------------------------------------------------------
# RF quad: two rows, each M1-M4 six units between dummies
# ------------------------------------------------------------------
set t_rfn -$gate_y
set t_ifp -1.65
set t_sa  -0.55
set t_sb   0.55
set t_ifn  1.65
set t_rfp  $gate_y
set taps(quad,m1) [list [list s $t_sa] [list d $t_ifp] [list g $t_rfp]]
set taps(quad,m2) [list [list s $t_sa] [list d $t_ifn] [list g $t_rfn]]
set taps(quad,m3) [list [list s $t_sb] [list d $t_ifp] [list g $t_rfn]]
set taps(quad,m4) [list [list s $t_sb] [list d $t_ifn] [list g $t_rfp]]

set quad_top {dummy m1 m2 m3 m4 m4 m3 m2 m1 m1 m2 m3 m4 m4 m3 m2 m1 m1 m2 m3 m4 m4 m3 m2 m1 dummy}
set quad_bot {dummy m3 m4 m1 m2 m2 m1 m4 m3 m3 m4 m1 m2 m2 m1 m4 m3 m3 m4 m1 m2 m2 m1 m4 m3 dummy}
set y_qt [expr {$y_quad + $quad_ring}]
set y_qb [expr {$y_quad - $quad_ring}]
set quad_end [row quad $quad_top $quad_pitch $y_qt $quad_sx]
row quad $quad_bot $quad_pitch $y_qb $quad_sx
set quad_x [expr {$quad_end + 1.2}]

# tracks: every track spans the whole array, then runs out to its trunks
foreach yr [list $y_qt $y_qb] {
    hwire m2 [expr {$yr + $t_sa}]  -$x_s $quad_x
    hwire m2 [expr {$yr + $t_sb}]  -$quad_x $x_s
    hwire m2 [expr {$yr + $t_ifp}] -$x_ifp $x_ifp
    hwire m2 [expr {$yr + $t_ifn}] -$x_ifn $x_ifn
    hwire m2 [expr {$yr + $t_rfp}] -$x_rfp $x_rfp
    hwire m2 [expr {$yr + $t_rfn}] -$x_rfn $x_rfn
    foreach s {-1 1} {
        via2 [expr {$s * $x_ifp}] [expr {$yr + $t_ifp}]
        via2 [expr {$s * $x_ifn}] [expr {$yr + $t_ifn}]
        via2 [expr {$s * $x_rfp}] [expr {$yr + $t_rfp}]
        via2 [expr {$s * $x_rfn}] [expr {$yr + $t_rfn}]
    }
    via2 -$x_s [expr {$yr + $t_sa}]
    via2 $x_s [expr {$yr + $t_sb}]
}

# ring straps to the vss trunks
foreach y [list [expr {$y_quad + 2 * $quad_ring}] [expr {$y_quad - 2 * $quad_ring}]] {
    strap $y $quad_end $quad_pitch
    hwire m1 $y -$x_vss $x_vss 0.23
    foreach s {-1 1} {
        via1 [expr {$s * $x_vss}] $y
        via2 [expr {$s * $x_vss}] $y
    }
}

# ------------------------------------------------------------------
# tails: MTa MTb interdigitated between dummies
# ------------------------------------------------------------------
set taps(tail,a) [list {s -1.65} {s 1.65} [list d $t_sa] [list g $gate_y]]
set taps(tail,b) [list {s -1.65} {s 1.65} [list d $t_sb] [list g -$gate_y]]
set tail_order {dummy a b b a a b b a a b b a dummy}
set tail_end [row tail $tail_order $tail_pitch $y_tail $tail_sx]
set tail_x [expr {$tail_end + 1.3}]

set y_tga [expr {$y_tail + $gate_y}]
set y_tgb [expr {$y_tail - $gate_y}]
hwire m2 [expr {$y_tail + $t_sa}] -$x_s $tail_x
hwire m2 [expr {$y_tail + $t_sb}] -$tail_x $x_s
via2 -$x_s [expr {$y_tail + $t_sa}]
via2 $x_s [expr {$y_tail + $t_sb}]
foreach dy {-1.65 1.65} {
    hwire m2 [expr {$y_tail + $dy}] -$x_vss $x_vss
    via2 -$x_vss [expr {$y_tail + $dy}]
    via2 $x_vss [expr {$y_tail + $dy}]
}
# tga out to the left, tgb to the right
hwire m2 $y_tga [expr {-$x_vss - 1}] $tail_x
hwire m2 $y_tgb -$tail_x [expr {$x_vss + 1}]

foreach y [list [expr {$y_tail + $quad_ring}] [expr {$y_tail - $quad_ring}]] {
    strap $y $tail_end $tail_pitch
    hwire m1 $y -$x_vss $x_vss 0.23
    foreach s {-1 1} {
        via1 [expr {$s * $x_vss}] $y
        via2 [expr {$s * $x_vss}] $y
    }
}

# sa and sb trunks: same length, from above the quad down to the C_LO bar
set y_strunk [expr {$y_qt + $t_sb}]
foreach s {-1 1} {
    vwire m3 [expr {$s * $x_s}] $y_strunk $y_sbar 0.4
    via3_pad [expr {$s * $x_s}] $y_sbar
}

# vss trunks, from the quad's top strap (right: up to CIp) down to the vss bus
vwire m3 -$x_vss [expr {$y_quad + 2 * $quad_ring}] $y_vss 0.4
vwire m3 $x_vss 20 $y_vss 0.4
foreach s {-1 1} { via2 [expr {$s * $x_vss}] $y_vss }

# ------------------------------------------------------------------
# CMFB shares and loads: interdigitated, one n-well
# ------------------------------------------------------------------
set t_vdd 1.65
set taps(share,p) [list {s -1.65} {s 1.65} {d -0.55} [list g -$gate_y]]
set taps(share,n) [list {s -1.65} {s 1.65} {d 0.55} [list g -$gate_y]]
set taps(load,p)  [list {s -1.65} {s 1.65} {d -0.55} [list g $gate_y]]
set taps(load,n)  [list {s -1.65} {s 1.65} {d 0.55} [list g $gate_y]]

set share_order {dummy p n n p p n n p dummy}
set share_end [row share $share_order $share_pitch $y_share $share_sx]
set share_x [expr {$share_end + 1.2}]
set load_order {dummy p n n p p n n p p n n p p n n p p n n p p n n p dummy}
set load_end [row load $load_order $load_pitch $y_load $load_sx]
set load_x [expr {$load_end + 1.3}]

foreach yr [list $y_share $y_load] {
    hwire m2 [expr {$yr - 0.55}] -$x_ifp $x_ifp
    hwire m2 [expr {$yr + 0.55}] -$x_ifn $x_ifn
    hwire m2 [expr {$yr - $t_vdd}] -$x_vdd $x_vdd
    hwire m2 [expr {$yr + $t_vdd}] -$x_vdd $x_vdd
    foreach s {-1 1} {
        via2 [expr {$s * $x_ifp}] [expr {$yr - 0.55}]
        via2 [expr {$s * $x_ifn}] [expr {$yr + 0.55}]
        via2 [expr {$s * $x_vdd}] [expr {$yr - $t_vdd}]
        via2 [expr {$s * $x_vdd}] [expr {$yr + $t_vdd}]
    }
}

# one n-well: fill the gap between the two rows' wells
set share_well [expr {$share_end + 1.055}]
rect nwell -$share_well [expr {$y_share + 3.5}] $share_well [expr {$y_load - 3.5}]

# n-well ring straps: below the shares, above the loads
set y_nring_bot [expr {$y_share - $pmos_ring}]
set y_nring_top [expr {$y_load + $pmos_ring}]
strap $y_nring_bot $share_end $share_pitch
strap $y_nring_top $load_end $load_pitch
foreach y [list $y_nring_bot $y_nring_top] {
    hwire m1 $y -$x_vdd $x_vdd 0.23
    foreach s {-1 1} {
        via1 [expr {$s * $x_vdd}] $y
        via2 [expr {$s * $x_vdd}] $y
    }
}

# if trunks: quad to loads (right: on to the IF lines), vdd trunks to the vdd bus
foreach s {-1 1} {
    if {$s < 0} { set top_p [expr {$y_load - 0.55}]; set top_n [expr {$y_load + 0.55}] } \
    else { set top_p $y_ifp; set top_n $y_ifn }
    vwire m3 [expr {$s * $x_ifp}] [expr {$y_qb + $t_ifp}] $top_p 0.4
    vwire m3 [expr {$s * $x_ifn}] [expr {$y_qb + $t_ifn}] $top_n 0.4
    vwire m3 [expr {$s * $x_vdd}] $y_nring_bot $y_vdd 0.4
    via2 [expr {$s * $x_vdd}] $y_vdd
}
hwire m2 $y_vdd -35 35 0.4

# gate buses: vcmfb out to the left edge; vbl to CFL (left) and RFL
set y_vcmfb [expr {$y_share - $gate_y}]
set y_vbl [expr {$y_load + $gate_y}]
hwire m2 $y_vcmfb -$x_edge $share_x
hwire m2 $y_vbl -34.4 $load_x

# ------------------------------------------------------------------
# RF gate trunks and the gate network
# ------------------------------------------------------------------
# left: rfg_p and rfg_n out to the pins, CGp and CGn hung below
set y_rfp_line -3.4
set y_rfn_line -2.2
vwire m3 -$x_rfp $y_rfp_line [expr {$y_qt + $t_rfp}] 0.4
vwire m3 -$x_rfn [expr {$y_qb + $t_rfn}] [expr {$y_qt + $t_rfn}] 0.4
via2 -$x_rfp $y_rfp_line
via2 -$x_rfn $y_rfn_line
hwire m2 $y_rfp_line -$x_edge -$x_rfp
hwire m2 $y_rfn_line -$x_edge -$x_rfn

# CGp and CGn, bottom-plate strips facing each other and joined
set y_cg -10.1
set x_cgp -42.5
set x_cgn -57.0
place $cg_dev $x_cgp $y_cg h
place $cg_dev $x_cgn $y_cg
set cg_top [expr {$y_cg + $cg_w / 2.0 - 0.195}]
foreach xc [list [expr {$x_cgp + 0.73}] [expr {$x_cgn - 0.73}]] yl [list $y_rfp_line $y_rfn_line] {
    via2 $xc $yl
    via3_pad $xc $yl
    vwire m4 $xc $yl [expr {$cg_top - 0.6}] 0.8
}
hwire m4 $y_cg [expr {$x_cgn + $cg_w / 2.0 + 0.675}] [expr {$x_cgp - $cg_w / 2.0 - 0.675}] 0.8
# CGp's bottom plate to the vss bus
via2 -45 $y_vss
vwire m3 -45 $y_vss [expr {$y_cg - $cg_w / 2.0 - 0.1}] 0.4

# right: rfg trunks down to RGp and RGn
set y_rg -8.4
set x_rg 49
set rg_head [expr {$rg_l / 2.0 + 1.05}]
set rg_ring [expr {$rg_l / 2.0 + 2.645}]
place $rg_dev $x_rg $y_rg 90
# pieces run along x after the turn: piece k at y_rg - (k - 1.5) * 0.83
set rg_y {}
for {set k 0} {$k < 4} {incr k} { lappend rg_y [expr {$y_rg - ($k - 1.5) * 0.83}] }
set x_rg_l [expr {$x_rg - $rg_head}]
set x_rg_r [expr {$x_rg + $rg_head}]
# series joins at the right end, vbrf between the middle pieces at the left end
vwire m1 $x_rg_r [lindex $rg_y 0] [lindex $rg_y 1] 0.25
vwire m1 $x_rg_r [lindex $rg_y 2] [lindex $rg_y 3] 0.25
rect m1 [expr {$x_rg_l - 1.0}] [lindex $rg_y 1] [expr {$x_rg_l + 1.0}] [lindex $rg_y 2]
via1 [expr {$x_rg_l + 0.5}] $y_rg
hwire m2 $y_rg [expr {$x_rg_l + 0.5}] $x_edge
# ends: rfg_p (top piece) and rfg_n (bottom piece) to the trunks
set y_rgp [lindex $rg_y 0]
set y_rgn [lindex $rg_y 3]
via1 [expr {$x_rg_l - 0.5}] $y_rgp
via1 [expr {$x_rg_l - 0.5}] $y_rgn
hwire m2 $y_rgp $x_rfp [expr {$x_rg_l - 0.5}]
hwire m2 $y_rgn $x_rfn [expr {$x_rg_l - 0.5}]
vwire m3 $x_rfp $y_rgp [expr {$y_qt + $t_rfp}] 0.4
vwire m3 $x_rfn $y_rgn [expr {$y_qt + $t_rfn}] 0.4
via2 $x_rfp $y_rgp
via2 $x_rfn $y_rgn

# ------------------------------------------------------------------
# IF shunt, ripple caps, IF lines (right)
# ------------------------------------------------------------------
hwire m2 $y_ifp $x_ifp $x_edge
hwire m2 $y_ifn $x_ifn $x_edge
via2 $x_ifp $y_ifp
via2 $x_ifn $y_ifn

# CIp and CIn, strips facing each other and joined; CIp's plate to the vss trunk
set y_ci 20.2
set x_cip 43.43
set x_cin 59.79
place $ci_dev $x_cip $y_ci
place $ci_dev $x_cin $y_ci h
hwire m4 $y_ci [expr {$x_cip + 6.4}] [expr {$x_cin - 6.4}] 0.8
hwire m3 20 $x_vss [expr {$x_cip - 6.83}] 0.4
set ci_top [expr {$y_ci + 5.805}]
foreach xc [list [expr {$x_cip - 0.73}] [expr {$x_cin + 0.73}]] yl [list $y_ifp $y_ifn] {
    via2 $xc $yl
    via3_pad $xc $yl
    vwire m4 $xc $yl [expr {$ci_top - 0.6}] 0.8
}

# RSp and RSn side by side on one shared ring bar
set y_rs 5.5
set x_rsp 44
set x_rsn [expr {$x_rsp + 6.86}]
place $rs_dev $x_rsp $y_rs
place $rs_dev $x_rsn $y_rs
set rs_head [expr {$rs_l / 2.0 + 1.0}]
set rs_top [expr {$y_rs + $rs_head}]
set rs_bot [expr {$y_rs - $rs_head}]
# if_p: up in m2 under CIp; if_n: up in m1 under the if_p line
via1 $x_rsp $rs_top
vwire m2 $x_rsp $rs_top $y_ifp
vwire m1 $x_rsn $rs_top $y_ifn
via1 $x_rsn $y_ifn
# cm: bottom ends joined, out to the right edge
hwire m1 $rs_bot $x_rsp $x_rsn 0.6
via1 [expr {$x_rsn + 1.5}] $rs_bot
hwire m2 $rs_bot [expr {$x_rsn + 1.5}] $x_edge
# ring to the vss trunk
via0 [expr {$x_rsp - 3.43}] $y_rs
hwire m1 $y_rs $x_vss [expr {$x_rsp - 3.43}] 0.29
via1 $x_vss $y_rs
via2 $x_vss $y_rs

# RG's ring to the tail's strap
set y_ts [expr {$y_tail + $quad_ring}]
hwire m1 $y_ts $x_vss [expr {$x_rg - $rg_ring}] 0.29
via0 [expr {$x_rg - $rg_ring}] $y_ts

# ------------------------------------------------------------------
# load filter: CFL (left) and RFL (top)
# ------------------------------------------------------------------
set x_cfl -52.07
set y_cfl 16.2
place $cf_dev $x_cfl $y_cfl h
# vbl onto the top plate
via2 -34.4 $y_vbl
via3_pad -34.4 $y_vbl
hwire m4 $y_vbl -34.4 -37.5 0.8
# bottom plate to the vdd bus
rect m3 [expr {$x_cfl + 15.83}] [expr {$y_vdd - 0.2}] -34.8 [expr {$y_vdd + 0.2}]
via2 -35 $y_vdd

set x_rfl -12
set y_rfl 29.0
set rf_head [expr {$rf_l / 2.0 + 1.05}]
set rf_ring [expr {$rf_l / 2.0 + 2.645}]
# No vss metal runs along the top edge: RFL's ring reaches vss through the substrate.
place $rf_dev $x_rfl $y_rfl 90
set rfl_y {}
for {set k 0} {$k < 4} {incr k} { lappend rfl_y [expr {$y_rfl - ($k - 1.5) * 0.83}] }
set xl [expr {$x_rfl - $rf_head}]
set xr [expr {$x_rfl + $rf_head}]
vwire m1 $xr [lindex $rfl_y 0] [lindex $rfl_y 1] 0.25
vwire m1 $xl [lindex $rfl_y 1] [lindex $rfl_y 2] 0.25
vwire m1 $xr [lindex $rfl_y 2] [lindex $rfl_y 3] 0.25
# vbl end (bottom piece) down to the gate bus; vbload end out to the left
set y_vbl_end [lindex $rfl_y 3]
via1 $xl $y_vbl_end
via2 $xl $y_vbl_end
vwire m3 $xl $y_vbl_end $y_vbl 0.4
via2 $xl $y_vbl
set y_vbload [lindex $rfl_y 0]
via1 $xl $y_vbload
hwire m2 $y_vbload -30 $xl

# ------------------------------------------------------------------
# bottom band: C_LO, source shunts and tail filters, mirrored about the axis
# ------------------------------------------------------------------
# s = -1 is pair A's side (sa, tga, lo_a), s = 1 pair B's
hwire m2 $y_vss -$x_edge $x_edge 0.4
set y_cl [expr {$y_band - 10.2}]
set y_cs [expr {$y_band - 2.7}]
set y_cf [expr {$y_band - 15.2}]
set y_rft -44.5
set y_bottom [expr {$y_band - 30.4}]
foreach s {-1 1} side {a b} {
    if {$s < 0} { set plain ""; set flip h } else { set plain h; set flip "" }
    set x_cl [expr {$s * 22.29}]
    set x_cs [expr {$s * 4.93}]
    set x_cf [expr {$s * 52.15}]
    place $cl_dev $x_cl $y_cl $plain
    place $cs_dev $x_cs $y_cs $plain
    place $cf_dev $x_cf $y_cf $flip

    # pair source: one m4 bar onto C_LO and the source shunt
    set x_csd [expr {$x_cs + $s * 0.73}]
    hwire m4 $y_sbar [expr {$s * $x_s}] $x_csd 0.6
    vwire m4 [expr {$s * $x_s}] $y_sbar [expr {$y_cl + 9.2}] 0.8
    vwire m4 $x_csd $y_sbar [expr {$y_cs + 1.7}] 0.8

    # source shunt's and tail filter cap's bottom plates to the vss bus
    foreach xt [list [expr {$s * 2.5}] [expr {$s * 66}]] {
        via2 $xt $y_vss
        vwire m3 $xt $y_vss [expr {$y_band - 0.1}] 0.4
    }

    # tail gate: m3 down beside the rows, m4 onto the filter cap's top plate
    set x_tg [expr {$s * ($x_vss + 1)}]
    if {$s < 0} { set y_tg $y_tga } else { set y_tg $y_tgb }
    via2 $x_tg $y_tg
    vwire m3 $x_tg $y_tg $y_sbar 0.4
    via3_pad $x_tg $y_sbar
    hwire m4 $y_sbar $x_tg [expr {$s * 40}] 0.6
    vwire m4 [expr {$s * 40}] $y_sbar [expr {$y_band - 0.8}] 0.8

    # LO input: the C_LO bottom plate down to the bottom edge
    vwire m3 $x_cl [expr {$y_cl - 10.0}] $y_bottom 1.0
    portpin lo_$side m3 $x_cl [expr {$y_bottom + 0.5}]

    # tail filter resistor under C_LO: four pieces in series, both ends on the outer side
    set x_rf [expr {$s * 20}]
    place $rf_dev $x_rf $y_rft 90
    set pieces {}
    for {set k 0} {$k < 4} {incr k} { lappend pieces [expr {$y_rft - ($k - 1.5) * 0.83}] }
    set xo [expr {$x_rf + $s * $rf_head}]
    set xi [expr {$x_rf - $s * $rf_head}]
    vwire m1 $xi [lindex $pieces 0] [lindex $pieces 1] 0.25
    vwire m1 $xo [lindex $pieces 1] [lindex $pieces 2] 0.25
    vwire m1 $xi [lindex $pieces 2] [lindex $pieces 3] 0.25
    # tga (tgb): m4 from the cap's top plate under C_LO, down to the top piece
    set x_tv [expr {$s * 32.5}]
    set y_tv -41.0
    hwire m4 $y_tv [expr {$s * 38}] $x_tv 0.8
    stack $x_tv $y_tv
    vwire m1 $xo $y_tv [lindex $pieces 0] 0.25
    hwire m1 $y_tv $xo $x_tv 0.26
    # vbtail_a (vbtail_b): bottom piece down to the bottom edge
    vwire m1 $xo [lindex $pieces 3] [expr {$y_bottom + 0.3}] 0.25
    portpin vbtail_$side m1 $xo [expr {$y_bottom + 0.5}]
    # ring to the filter cap's bottom plate
    set x_ring [expr {$x_rf + $s * $rf_ring}]
    via0 $x_ring $y_rft
    hwire m1 $y_rft $x_ring [expr {$s * 35.5}] 0.29
    via1 [expr {$s * 35.5}] $y_rft
    via2 [expr {$s * 35.5}] $y_rft
    hwire m3 $y_rft [expr {$s * 35.5}] [expr {$s * 36.3}] 0.4
}

# ------------------------------------------------------------------
# ports and inner nets
# ------------------------------------------------------------------
portpin rfg_p    m2 [expr {-$x_edge + 0.5}] $y_rfp_line
portpin rfg_n    m2 [expr {-$x_edge + 0.5}] $y_rfn_line
portpin vcmfb    m2 [expr {-$x_edge + 0.5}] $y_vcmfb
portpin if_p     m2 [expr {$x_edge - 0.5}] $y_ifp
portpin if_n     m2 [expr {$x_edge - 0.5}] $y_ifn
portpin cm       m2 [expr {$x_edge - 0.5}] $rs_bot
portpin vbrf     m2 [expr {$x_edge - 0.5}] $y_rg
portpin vbload   m2 -29.5 $y_vbload
portpin vdd      m2 0 $y_vdd
portpin vss      m2 0 $y_vss
netlabel sa  m3 -$x_s [expr {$y_tail - 3}]
netlabel sb  m3 $x_s [expr {$y_tail - 3}]
netlabel tga m2 -20 $y_tga
netlabel tgb m2 20 $y_tgb
netlabel vbl m2 -30 $y_vbl

select top cell
gds write rfcore.gds
quit -noprompt
