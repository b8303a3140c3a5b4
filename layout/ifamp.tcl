# ------------------------------------------------------------------
# ifamp.tcl  IF amplifier layout, common-centroid pairs
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------
# Coordinates in um, cell axis at x = 0. Wires land where the kit's generator
# puts the terminals (stripes at (k - nf/2)(l + 0.29) from a device's centre,
# gate pads 0.16 um past the diffusion, ring bars 0.34 um outside it, shared by
# a row's units), so a generator that moves them fails LVS.

# ------------------------------------------------------------------
# unit cells of the matched groups
# ------------------------------------------------------------------
# The centroid check finds each member by its cell name, ifamp_GROUP_MEMBER.
# A dummy ties gate, drain and source to its guard ring.

# main pair: nfet 4.5/0.5, one finger a unit, two units a device
set main_w 4.5
set main_l 0.5
set main_dev [device sky130_fd_pr__nfet_01v8 w $main_w l $main_l nf 1 guard 1]
set main_sx [expr {($main_l + 0.29) / 2.0}]
set main_pitch [expr {$main_l + 0.29 + 1.14}]
foreach member {p n} { matchedunit ifamp_main_$member $main_dev }
matchedunit ifamp_main_dummy $main_dev [list $main_sx [expr {$main_w / 2}] \
    [expr {$main_w / 2 + 0.39}] [expr {$main_w / 2 + 0.785}]]

# aux pair: pfet 8/0.15, one finger a unit, six units a device
set aux_w 8
set aux_l 0.15
set aux_dev [device sky130_fd_pr__pfet_01v8 w $aux_w l $aux_l nf 1 guard 1]
set aux_sx 0.22
set aux_pitch 1.58
set aux_pad [list 0.145 [expr {$aux_w / 2 + 0.435}]]
foreach member {p n} { matchedunit ifamp_aux_$member $aux_dev {} $aux_pad }
matchedunit ifamp_aux_dummy $aux_dev [list $aux_sx [expr {$aux_w / 2}] \
    [expr {$aux_w / 2 + 0.435}] [expr {$aux_w / 2 + 0.83}]] $aux_pad

# mirror: lvt pfet 10/2, one finger a unit, eight units a device
set mir_w 10
set mir_l 2
set mir_dev [device sky130_fd_pr__pfet_01v8_lvt w $mir_w l $mir_l nf 1 guard 1]
set mir_sx [expr {($mir_l + 0.29) / 2.0}]
set mir_pitch [expr {$mir_l + 0.29 + 1.14}]
foreach member {d o} { matchedunit ifamp_mirror_$member $mir_dev }
matchedunit ifamp_mirror_dummy $mir_dev [list $mir_sx [expr {$mir_w / 2}] \
    [expr {$mir_w / 2 + 0.435}] [expr {$mir_w / 2 + 0.83}]]

# single devices
set tail_dev [device sky130_fd_pr__nfet_01v8 w 5 l 1 nf 24 guard 1]
set cas_dev  [device sky130_fd_pr__nfet_01v8 w 5 l 0.3 nf 6 guard 1]
set mnr_dev  [device sky130_fd_pr__nfet_01v8 w 2 l 1 nf 1 guard 1]
set mnd_dev  [device sky130_fd_pr__nfet_01v8 w 7.5 l 1 nf 1 guard 1]
set mp_dev   [device sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 guard 1]
set cc_dev   [device sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set ct_dev   [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
# Rb: 233 um as five straight 46.6 um pieces in series, two resistors an array
set res_l 46.6
set res_dev  [device sky130_fd_pr__res_high_po_0p35 l $res_l nx 10 guard 1]

load ifamp
box values 0 0 0 0

# ------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------
set y_mirror 42
set y_aux    25
set y_cas    12
set y_main   0
set y_tail  -12
set y_bias  -24
set x_cas    5.5
set x_cap   48
set y_cc_main 0
set y_cc_aux  25
set y_ct    -48
set x_res   48
set y_res   -40

# m3 trunks
set x_a      9.2
set x_d     13
set x_vdd_aux 10.49
set x_gate  62

# bottom buses
set y_vss   -70
set y_vbmain -72
set y_vbaux -74

# ------------------------------------------------------------------
# main pair: dummy M1 M2 M2 M1 dummy
# ------------------------------------------------------------------
set order {dummy p n n p dummy}
set y $y_main
set units [llength $order]
for {set k 0} {$k < $units} {incr k} {
    set member [lindex $order $k]
    set x [expr {($k - ($units - 1) / 2.0) * $main_pitch}]
    place ifamp_main_$member $x $y
    if {$member == "dummy"} continue
    set xs [expr {$x - $main_sx}]
    set xd [expr {$x + $main_sx}]
    via1 $xs [expr {$y - 1.2}]
    if {$member == "p"} {
        via1 $xd $y
        vwire m1 $x [expr {$y + 2.5}] [expr {$y + 3.9}] 0.26
        via1 $x [expr {$y + 3.9}]
        lappend main_p $x
    } else {
        via1 $xd [expr {$y + 1.2}]
        vwire m1 $x [expr {$y - 2.5}] [expr {$y - 3.9}] 0.26
        via1 $x [expr {$y - 3.9}]
        lappend main_n $x
    }
}
set main_edge [expr {($units - 1) / 2.0 * $main_pitch + 0.965}]

# a1, a2, tail and gate buses
hwire m2 [expr {$y - 1.2}] [expr {[lindex $main_p 0] - $main_sx}] [expr {[lindex $main_p end] - $main_sx}]
hwire m2 $y -$x_a [expr {[lindex $main_p end] + $main_sx}]
hwire m2 [expr {$y + 1.2}] [expr {[lindex $main_n 0] + $main_sx}] $x_a
set x_tab [expr {$x_cap - 12.43}]
hwire m2 [expr {$y + 3.9}] -$x_tab [lindex $main_p end]
hwire m2 [expr {$y - 3.9}] [lindex $main_n 0] $x_tab

# guard ring to the tail's ring, both sides
foreach s {-1 1} {
    set x [expr {$s * $main_edge}]
    via0 $x [expr {$y - 3.035}]
    vwire m1 $x [expr {$y - 3.035}] [expr {$y_tail + 3.285}]
    via0 $x [expr {$y_tail + 3.285}]
}

# ------------------------------------------------------------------
# tail MT and cascodes MC1 MC2
# ------------------------------------------------------------------
set y $y_tail
place $tail_dev 0 $y
for {set k 0} {$k <= 24} {incr k} {
    set x [expr {($k - 12) * 1.29}]
    if {$k % 2 == 0} { via1 $x [expr {$y - 1.2}] } else { via1 $x [expr {$y + 1.2}] }
}
hwire m2 [expr {$y + 1.2}] -14.19 14.19
hwire m2 [expr {$y - 1.2}] -17.8 17.8
rect m1 -15.315 [expr {$y + 2.66}] 15.315 [expr {$y + 2.89}]
foreach s {-1 1} {
    ringtap [expr {$s * 16.05}] [expr {$y - 1.2}]
    # tail to the pair's sources
    via2 $s [expr {$y + 1.2}]
    via2 $s [expr {$y_main - 1.2}]
    vwire m3 $s [expr {$y + 1.2}] [expr {$y_main - 1.2}] 0.4
}

set y $y_cas
foreach s {-1 1} {
    set xc [expr {$s * $x_cas}]
    place $cas_dev $xc $y
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {$xc + ($k - 3) * 0.59}]
        if {$k % 2 == 0} { via1 $x [expr {$y - 1.2}] } else { via1 $x [expr {$y + 1.2}] }
    }
    rect m1 [expr {$xc - 1.62}] [expr {$y + 2.66}] [expr {$xc + 1.62}] [expr {$y + 2.89}]
    rect m1 [expr {$xc - 1.62}] [expr {$y - 2.89}] [expr {$xc + 1.62}] [expr {$y - 2.66}]
    vwire m1 $xc [expr {$y + 2.8}] [expr {$y + 3.9}] 0.26
    via1 $xc [expr {$y + 3.9}]
    # source to a1 (a2), drain to d1 (out)
    hwire m2 [expr {$y - 1.2}] [expr {$s * $x_a}] [expr {$xc - $s * 1.77}]
    hwire m2 [expr {$y + 1.2}] [expr {$s * $x_d}] [expr {$xc - $s * 1.18}]
    # guard ring down to the main pair's ring
    set x [expr {$s * 4.0}]
    via0 $x [expr {$y_main + 3.035}]
    vwire m1 $x [expr {$y_main + 3.035}] [expr {$y - 3.285}]
    via0 $x [expr {$y - 3.285}]
    # a1 (a2) trunk: main pair drains, cascode source, aux drains
    set x [expr {$s * $x_a}]
    if {$s < 0} { via2 $x $y_main } else { via2 $x [expr {$y_main + 1.2}] }
    via2 $x [expr {$y - 1.2}]
}
hwire m2 [expr {$y + 3.9}] -$x_cas $x_cas
vwire m3 -$x_a $y_main [expr {$y_aux - 2.5}] 0.4
vwire m3 $x_a [expr {$y_main + 1.2}] [expr {$y_aux + 2.5}] 0.4
via2 -$x_a [expr {$y_aux - 2.5}]
via2 $x_a [expr {$y_aux + 2.5}]

# ------------------------------------------------------------------
# aux pair: dummy, MA1 MA2 MA2 MA1 three times, dummy
# ------------------------------------------------------------------
set order {dummy p n n p p n n p p n n p dummy}
set y $y_aux
set units [llength $order]
set aux_p {}
set aux_n {}
for {set k 0} {$k < $units} {incr k} {
    set member [lindex $order $k]
    set x [expr {($k - ($units - 1) / 2.0) * $aux_pitch}]
    place ifamp_aux_$member $x $y
    if {$member == "dummy"} continue
    via1 [expr {$x - $aux_sx}] $y
    if {$member == "p"} {
        via1 [expr {$x + $aux_sx}] [expr {$y + 2.5}]
        vwire m1 $x [expr {$y + 4.3}] [expr {$y + 5.6}] 0.26
        via1 $x [expr {$y + 5.6}]
        lappend aux_p $x
    } else {
        via1 [expr {$x + $aux_sx}] [expr {$y - 2.5}]
        vwire m1 $x [expr {$y - 4.3}] [expr {$y - 5.6}] 0.26
        via1 $x [expr {$y - 5.6}]
        lappend aux_n $x
    }
}
set aux_end [expr {($units - 1) / 2.0 * $aux_pitch}]
hwire m2 $y [expr {-$aux_end + $aux_pitch - $aux_sx}] [expr {$aux_end - $aux_pitch - $aux_sx}]
hwire m2 [expr {$y + 2.5}] [expr {[lindex $aux_p 0] + $aux_sx}] $x_a
hwire m2 [expr {$y - 2.5}] -$x_a [expr {[lindex $aux_n end] + $aux_sx}]
hwire m2 [expr {$y + 5.6}] -$x_tab [lindex $aux_p end]
hwire m2 [expr {$y - 5.6}] [lindex $aux_n 0] $x_tab

# n-well ring and dummies to vdd at both ends
foreach s {-1 1} {
    set x [expr {$s * $x_vdd_aux}]
    via1 $x $y
    via2 $x $y
    vwire m3 $x $y [expr {$y_mirror - 3}] 0.4
    via2 $x [expr {$y_mirror - 3}]
}

# ------------------------------------------------------------------
# PMOS mirror: dummy, MM1 MM2 MM2 MM1 four times, dummy
# ------------------------------------------------------------------
set order {dummy d o o d d o o d d o o d d o o d dummy}
set y $y_mirror
set units [llength $order]
for {set k 0} {$k < $units} {incr k} {
    set member [lindex $order $k]
    set x [expr {($k - ($units - 1) / 2.0) * $mir_pitch}]
    place ifamp_mirror_$member $x $y
    via1 [expr {$x - $mir_sx}] [expr {$y - 3}]
    if {$member == "d"} { via1 [expr {$x + $mir_sx}] [expr {$y + 3}] }
    if {$member == "o"} { via1 [expr {$x + $mir_sx}] $y }
}
set mir_end [expr {($units - 1) / 2.0 * $mir_pitch}]
set mir_gate [expr {$mir_end - $mir_pitch + 0.98}]
rect m1 -$mir_gate [expr {$y + 5.205}] $mir_gate [expr {$y + 5.435}]
hwire m2 [expr {$y - 3}] [expr {-$mir_end - $mir_sx}] [expr {$mir_end - $mir_sx}]
hwire m2 $y [expr {-$mir_end + $mir_pitch + $mir_sx}] [expr {$mir_end - $mir_pitch + $mir_sx}]
hwire m2 [expr {$y + 3}] [expr {-$mir_end + $mir_pitch + $mir_sx}] [expr {$mir_end - $mir_pitch + $mir_sx}]
# diode: d1 to the common gate
via1 0 [expr {$y + 5.32}]
vwire m2 0 [expr {$y + 3}] [expr {$y + 5.32}]

# d1 and out trunks from the cascode drains
foreach s {-1 1} {
    set x [expr {$s * $x_d}]
    via2 $x [expr {$y_cas + 1.2}]
    if {$s < 0} { set yt [expr {$y + 3}] } else { set yt $y }
    via2 $x $yt
    vwire m3 $x [expr {$y_cas + 1.2}] $yt 0.4
}

# ------------------------------------------------------------------
# bias: MNR MPR MPO MND and CT
# ------------------------------------------------------------------
set y $y_bias
set x_mnr -8
set x_mpr -3.5
set x_mpo [expr {$x_mpr + 2.43}]
set x_mnd 3.5
place $mnr_dev $x_mnr $y
place $mp_dev $x_mpr $y
place $mp_dev $x_mpo $y
place $mnd_dev $x_mnd $y
foreach x [list $x_mnr $x_mpr $x_mpo $x_mnd] {
    via1 [expr {$x - 0.645}] [expr {$y - 0.5}]
    via1 [expr {$x + 0.645}] [expr {$y + 0.5}]
}
# sources: vss, vdd, vss
hwire m2 [expr {$y - 0.5}] -10.0 [expr {$x_mnr - 0.645}]
hwire m2 [expr {$y - 0.5}] [expr {$x_mpr - 1.215}] 0
hwire m2 [expr {$y - 0.5}] [expr {$x_mnd - 0.645}] 5.6
ringtap [expr {$x_mnr - 1.215}] [expr {$y - 0.5}]
ringtap [expr {$x_mpr - 1.215}] [expr {$y - 0.5}]
ringtap [expr {$x_mnd + 1.215}] [expr {$y - 0.5}]
foreach x {-9.8 5.6} {
    via2 $x [expr {$y - 0.5}]
    via2 $x [expr {$y_tail - 1.2}]
    vwire m3 $x [expr {$y - 0.5}] [expr {$y_tail - 1.2}] 0.4
}
# drains: pr, vbt
hwire m2 [expr {$y + 0.5}] [expr {$x_mnr + 0.645}] [expr {$x_mpr + 0.645}]
hwire m2 [expr {$y + 0.5}] [expr {$x_mpo + 0.645}] [expr {$x_mnd + 0.645}]
# MPR and MND diodes, MPO gate on pr
rect m1 [expr {$x_mpr - 0.48}] [expr {$y + 2.205}] [expr {$x_mpo + 0.48}] [expr {$y + 2.435}]
rect m1 [expr {$x_mpr + 0.53}] [expr {$y + 1.8}] [expr {$x_mpr + 0.76}] [expr {$y + 2.435}]
rect m1 [expr {$x_mnd - 0.48}] [expr {$y + 3.91}] [expr {$x_mnd + 0.76}] [expr {$y + 4.14}]
rect m1 [expr {$x_mnd + 0.53}] [expr {$y + 3.5}] [expr {$x_mnd + 0.76}] [expr {$y + 4.14}]
# vbn to MNR's gate
vwire m1 $x_mnr [expr {$y + 1.2}] [expr {$y + 2.2}] 0.26
via1 $x_mnr [expr {$y + 2.2}]
hwire m2 [expr {$y + 2.2}] -12 $x_mnr

# vdd down the axis to MPR, MPO
via2 0 [expr {$y - 0.5}]
via2 0 [expr {$y_mirror - 3}]
vwire m3 0 [expr {$y - 0.5}] [expr {$y_mirror - 3}] 0.4

# vbt: MT's gate, MPO, MND, CT top plate
set x_vbt 3.225
vwire m1 $x_vbt [expr {$y_tail + 2.8}] [expr {$y_tail + 3.7}] 0.26
via1 $x_vbt [expr {$y_tail + 3.7}]
via2 $x_vbt [expr {$y_tail + 3.7}]
via2 $x_vbt [expr {$y + 0.5}]
set y_ct_top [expr {$y_ct + 18}]
vwire m3 $x_vbt [expr {$y_tail + 3.7}] $y_ct_top 0.4
via3 $x_vbt $y_ct_top
vwire m4 $x_vbt $y_ct_top [expr {$y_ct + 14}] 0.6

place $ct_dev 0 $y_ct
# CT bottom plate to vss
rect m3 -9.7 $y_vss -9.3 [expr {$y_ct - 15.1}]
via2 -9.5 $y_vss

# ------------------------------------------------------------------
# Cc and Rb, mirrored about the axis
# ------------------------------------------------------------------
set pieces 10
set res_pitch 0.83
set res_top [expr {$res_l / 2.0}]
foreach s {-1 1} {
    if {$s < 0} { set orient "" } else { set orient "h" }
    set xc [expr {$s * $x_cap}]
    place $cc_dev $xc $y_cc_main $orient
    place $cc_dev $xc $y_cc_aux $orient
    # bottom plates: tabs to the gate buses
    foreach yb [list [expr {$y_main + 3.9 * -$s}] [expr {$y_aux + 5.6 * -$s}]] {
        rect m3 [expr {$s * $x_tab - 0.3}] [expr {$yb - 0.3}] [expr {$s * $x_tab + 0.3}] [expr {$yb + 0.3}]
        rect m3 [expr {$s * $x_tab}] [expr {$yb - 0.3}] [expr {$s * ($x_cap - 11.9)}] [expr {$yb + 0.3}]
        via2 [expr {$s * $x_tab}] $yb
    }
    # top plates of the pair's two caps: one input
    set x [expr {$s * ($x_cap + 10.5)}]
    rect m4 [expr {$x - 1}] [expr {$y_cc_main + 10.5}] [expr {$x + 1}] [expr {$y_cc_aux - 10.5}]

    # resistor array: aux piece 0-4, main piece 5-9 from the outside in
    set xr [expr {$s * $x_res}]
    place $res_dev $xr $y_res
    set xp {}
    for {set p 0} {$p < $pieces} {incr p} {
        lappend xp [expr {$xr - $s * ($p - ($pieces - 1) / 2.0) * $res_pitch}]
    }
    set yt [expr {$y_res + $res_top + 1.3}]
    set yb [expr {$y_res - $res_top - 1.3}]
    foreach {a b} {0 1 2 3 5 6 7 8} {
        hwire m1 $yt [lindex $xp $a] [lindex $xp $b] 0.25
    }
    foreach {a b} {1 2 3 4 6 7 8 9} {
        hwire m1 $yb [lindex $xp $a] [lindex $xp $b] 0.25
    }
    # bottom ends to vbaux, vbmain
    foreach p {0 5} ybus [list $y_vbaux $y_vbmain] {
        set x [lindex $xp $p]
        vwire m1 $x $yb $ybus 0.25
        via1 $x $ybus
    }
    # ring to vss
    set x [expr {$xr + $s * 4.3}]
    set yr [expr {$y_res - $res_top - 2.645}]
    rect m1 [expr {$x - 0.19}] [expr {$yr - 0.2}] [expr {$x + 0.19}] [expr {$yr + 0.2}]
    square mcon $x $yr 0.17
    vwire m1 $x $yr $y_vss
    via1 $x $y_vss
    # top ends: gmp (gmn) up to Cc's bottom plate
    set yv [expr {$y_res + $res_top + 3.6}]
    set x [lindex $xp 9]
    vwire m1 $x [expr {$yt + 0.5}] $yv 0.26
    via1 $x $yv
    via2 $x $yv
    vwire m3 $x $yv [expr {$y_cc_main - 10.8}] 0.4
    # gap (gan) round the main cap to the aux cap's bottom plate
    set x [lindex $xp 4]
    vwire m1 $x [expr {$yt + 0.5}] $yv 0.26
    via1 $x $yv
    set xg [expr {$s * $x_gate}]
    hwire m2 $yv $x $xg
    via2 $xg $yv
    vwire m3 $xg $yv [expr {$y_cc_aux - 5}] 0.4
    hwire m3 [expr {$y_cc_aux - 5}] $xg [expr {$s * ($x_cap + 11.5)}] 0.4

    # vss trunk beside CT
    set x [expr {$s * 17.8}]
    via2 $x [expr {$y_tail - 1.2}]
    via2 $x $y_vss
    vwire m3 $x [expr {$y_tail - 1.2}] $y_vss 0.4
}
hwire m2 $y_vss -52.3 52.3
hwire m2 $y_vbmain -[expr {$x_res - 0.415}] [expr {$x_res - 0.415}]
hwire m2 $y_vbaux -[expr {$x_res + 3.735}] [expr {$x_res + 3.735}]

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
pin in_p   m4 [expr {-$x_cap - 10.5}] [expr {($y_cc_main + $y_cc_aux) / 2.0}]
pin in_n   m4 [expr {$x_cap + 10.5}] [expr {($y_cc_main + $y_cc_aux) / 2.0}]
pin out    m2 [expr {$x_d - 1}] $y_mirror
pin auxs   m2 -2 $y_aux
pin vbn    m2 -11.5 [expr {$y_bias + 2.2}]
pin vbcas  m2 -2 [expr {$y_cas + 3.9}]
pin vbmain m2 0 $y_vbmain
pin vbaux  m2 0 $y_vbaux
pin vdd    m2 -20 [expr {$y_mirror - 3}]
pin vss    m2 0 $y_vss

select top cell
gds write ifamp.gds
quit -noprompt
