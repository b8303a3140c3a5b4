# ------------------------------------------------------------------
# cmfb.tcl  common-mode error amplifier layout, centred pairs
# ------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------
# Coordinates in um, the transistors' axis at x = 0. Wires land where the kit's
# generator puts the terminals (stripes at +-(l + 0.29)/2 from a unit's centre,
# gate pads 0.16 um past the diffusion, ring bars 0.34 um outside it, shared by
# a row's units), so a generator that moves them fails LVS.

# vertical ring bar to m1
proc ringcontact {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.25}] [expr {$x + 0.19}] [expr {$y + 0.25}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
}

# ------------------------------------------------------------------
# unit cells of the matched groups
# ------------------------------------------------------------------
# The centroid check finds each member by its cell name, cmfb_GROUP_MEMBER.
# A dummy ties gate, drain and source to its guard ring.

# input pair: nfet 5/1, one finger a unit, two units a device
set pair_w 5
set pair_l 1
set pair_dev [device sky130_fd_pr__nfet_01v8 w $pair_w l $pair_l nf 1 guard 1]
set pair_sx [expr {($pair_l + 0.29) / 2.0}]
set pair_pitch [expr {$pair_l + 0.29 + 1.14}]
foreach member {p n} { matchedunit cmfb_pair_$member $pair_dev }
matchedunit cmfb_pair_dummy $pair_dev [list $pair_sx [expr {$pair_w / 2.0}] \
    [expr {$pair_w / 2.0 + 0.39}] [expr {$pair_w / 2.0 + 0.785}]]

# mirror load: 1/0.15 drawn as two 0.5/0.15 units, so that both share a centre
set load_w 0.5
set load_l 0.15
set load_dev [device sky130_fd_pr__pfet_01v8 w $load_w l $load_l nf 1 guard 1]
set load_sx 0.22
set load_pitch 1.58
set load_pad [list 0.145 [expr {$load_w / 2.0 + 0.435}]]
foreach member {d o} { matchedunit cmfb_load_$member $load_dev {} $load_pad }
matchedunit cmfb_load_dummy $load_dev [list $load_sx [expr {$load_w / 2.0}] \
    [expr {$load_w / 2.0 + 0.435}] [expr {$load_w / 2.0 + 0.83}]] $load_pad

# single devices
set tail_dev [device sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1 guard 1]
set cap_dev  [device sky130_fd_pr__cap_mim_m3_1 w 29 l 29]

load cmfb
box values 0 0 0 0

# ------------------------------------------------------------------
# floor plan
# ------------------------------------------------------------------
set y_load   6.5
set y_pair   0
set y_tail  -7
set x_tail   2.355

# vertical links: da on the left, vcmfb on the right
set x_da    -1.58
set x_cmfb   5
set x_via2   8.2
set y_vdd   [expr {$y_load + 2.2}]
set y_vbn   [expr {$y_tail - 2.2}]

# MIM block: 2 x 2, bottom plates merged into one vdd sheet
set x_cap1  26.2
set x_cap2  57.4
set y_cap   15.8

# ------------------------------------------------------------------
# input pair: dummy MI1 MI2 MI2 MI1 dummy
# ------------------------------------------------------------------
set order {dummy p n n p dummy}
set y $y_pair
set units [llength $order]
set pair_p {}
set pair_n {}
for {set k 0} {$k < $units} {incr k} {
    set member [lindex $order $k]
    set x [expr {($k - ($units - 1) / 2.0) * $pair_pitch}]
    place cmfb_pair_$member $x $y
    if {$member == "dummy"} continue
    set xs [expr {$x - $pair_sx}]
    set xd [expr {$x + $pair_sx}]
    via1 $xs [expr {$y - 1.2}]
    if {$member == "p"} {
        via1 $xd $y
        vwire m1 $x [expr {$y + 2.5}] [expr {$y + 3.9}] 0.26
        lappend pair_p $x
    } else {
        via1 $xd [expr {$y + 1.2}]
        vwire m1 $x [expr {$y - 2.5}] [expr {$y - 3.9}] 0.26
        lappend pair_n $x
    }
}

# tl, da, vcmfb buses; cm and vcmref on m1 so that m2 crosses them
hwire m2 [expr {$y - 1.2}] [expr {[lindex $pair_p 0] - $pair_sx}] [expr {[lindex $pair_p end] - $pair_sx}]
hwire m2 $y [expr {[lindex $pair_p 0] + $pair_sx}] [expr {[lindex $pair_p end] + $pair_sx}]
hwire m2 [expr {$y + 1.2}] [expr {[lindex $pair_n 0] + $pair_sx}] $x_via2
hwire m1 [expr {$y + 3.9}] [lindex $pair_p 0] [lindex $pair_p end]
hwire m1 [expr {$y - 3.9}] [lindex $pair_n 0] [lindex $pair_n end]

# ------------------------------------------------------------------
# tail MT
# ------------------------------------------------------------------
set y $y_tail
set x $x_tail
place $tail_dev $x $y
# drain up to tl
via1 [expr {$x + 0.645}] $y
vwire m2 [expr {$x + 0.645}] $y [expr {$y_pair - 1.2}]
# source to its ring
ringcontact [expr {$x - 1.215}] $y
rect m1 [expr {$x - 1.215}] [expr {$y - 0.2}] [expr {$x - 0.53}] [expr {$y + 0.2}]
# gate to vbn
vwire m1 $x [expr {$y - 0.8}] $y_vbn 0.26
via1 $x $y_vbn
hwire m2 $y_vbn -1 $x

# ring to the pair's ring
set x_vss [expr {$x + 1.045}]
via0 $x_vss [expr {$y + 1.285}]
vwire m1 $x_vss [expr {$y + 1.285}] [expr {$y_pair - 3.285}]
via0 $x_vss [expr {$y_pair - 3.285}]

# ------------------------------------------------------------------
# mirror load: dummy MM1 MM2 MM2 MM1 dummy
# ------------------------------------------------------------------
set order {dummy d o o d dummy}
set y $y_load
set units [llength $order]
set load_d {}
set load_o {}
for {set k 0} {$k < $units} {incr k} {
    set member [lindex $order $k]
    set x [expr {($k - ($units - 1) / 2.0) * $load_pitch}]
    place cmfb_load_$member $x $y
    if {$member == "dummy"} {
        # ring (vdd) up to the vdd bus
        vwire m1 $x [expr {$y + 1.08}] $y_vdd 0.26
        via1 $x $y_vdd
        continue
    }
    # source to the ring bar on its left
    set xr [expr {$x - 0.79}]
    rect mcon [expr {$xr - 0.085}] [expr {$y - 0.085}] [expr {$xr + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$xr - 0.115}] [expr {$y - 0.2}] [expr {$x - 0.105}] [expr {$y + 0.2}]
    if {$member == "d"} {
        # diode: drain up to the gate pad
        rect m1 [expr {$x + 0.105}] $y [expr {$x + 0.335}] [expr {$y + 0.6}]
        lappend load_d $x
    } else {
        via1 [expr {$x + $load_sx}] $y
        lappend load_o $x
    }
}
set load_gate [expr {[lindex $load_d end] + 0.145}]
rect m1 -$load_gate [expr {$y + 0.455}] $load_gate [expr {$y + 0.805}]

# da: gate bar down to the pair's da bus
via1 $x_da [expr {$y + 0.63}]
vwire m2 $x_da [expr {$y + 0.63}] $y_pair

# vcmfb: output drains down to the pair's vcmfb bus
hwire m2 $y [expr {[lindex $load_o 0] + $load_sx}] $x_cmfb
vwire m2 $x_cmfb $y [expr {$y_pair + 1.2}]

# vdd bus
set x_dummy [expr {($units - 1) / 2.0 * $load_pitch}]
hwire m2 $y_vdd -$x_dummy $x_via2

# ------------------------------------------------------------------
# dominant-pole MIMs CC1-CC4: top plates vcmfb, bottom plates vdd
# ------------------------------------------------------------------
foreach xc [list $x_cap1 $x_cap2] {
    foreach yc [list -$y_cap $y_cap] { place $cap_dev $xc $yc }
}
# The plates are 30.86 x 29.4 um (m3) around a 29 x 29 um capm offset 0.73 um to the
# left; the generator's m4 strip down to the bottom plate stands on the right.
set plate_x 15.43
set plate_y 14.7
set top_y   14.305

# bottom plates: gaps filled with m3
rect m3 [expr {$x_cap1 + $plate_x - 0.1}] [expr {-$y_cap - $plate_y}] \
    [expr {$x_cap2 - $plate_x + 0.1}] [expr {$y_cap + $plate_y}]
rect m3 [expr {$x_cap1 - $plate_x}] [expr {-$y_cap + $plate_y - 0.1}] \
    [expr {$x_cap2 + $plate_x}] [expr {$y_cap - $plate_y + 0.1}]

# top plates: a bridge down each column, a bar between the bridges
foreach xc [list $x_cap1 $x_cap2] {
    rect m4 [expr {$xc - 12}] [expr {-$y_cap + $top_y - 0.3}] \
        [expr {$xc + 12}] [expr {$y_cap - $top_y + 0.3}]
}
rect m4 $x_cap1 -0.5 $x_cap2 0.5

# vcmfb onto the top plates, vdd into the bottom plate
via2 $x_via2 [expr {$y_pair + 1.2}]
vwire m3 $x_via2 [expr {$y_pair + 1.2}] 0 0.4
via3 $x_via2 0
hwire m4 0 $x_via2 [expr {$x_cap1 - 11}] 0.6
via2 $x_via2 $y_vdd
hwire m3 $y_vdd $x_via2 [expr {$x_cap1 - $plate_x + 0.1}] 0.4

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------
pin cm     m1 0 [expr {$y_pair + 3.9}]
pin vcmref m1 0 [expr {$y_pair - 3.9}]
pin vcmfb  m2 6.5 [expr {$y_pair + 1.2}]
pin vbn    m2 -0.5 $y_vbn
pin vdd    m2 6.5 $y_vdd
pin vss    m1 $x_vss [expr {$y_pair - 4.6}]

select top cell
gds write cmfb.gds
quit -noprompt
