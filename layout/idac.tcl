# ------------------------------------------------------------------
# idac.tcl  current DAC layout: centred half-unit array, switches
# ------------------------------------------------------------------

# ---- drawing helpers (microns) ----
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via1 on a vertical m1 stub under a horizontal m2 track
proc via1 {x y} {
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1    [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2    [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# via2 from a horizontal m2 track to a vertical m3 bus
proc via2 {x y} {
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2    [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3    [expr {$x - 0.2}]  [expr {$y - 0.19}] [expr {$x + 0.2}]  [expr {$y + 0.19}]
}

proc hwire {layer y x0 x1 {w 0.28}} {
    rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]
}

proc vwire {layer x y0 y1 {w 0.23}} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
}

proc port_label {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# One kit device in a cell of its own, its origin on the device's centre, so that every
# later coordinate is the device's own.
proc device_cell {name device args} {
    cellname create $name
    load $name
    box values 0 0 0 0
    magic::gencell sky130::$device dev {*}$args
    select cell dev
    set placed [box values]
    set generated [instance list celldef dev]
    load $generated
    select top cell
    set own [box values]
    load $name
    select cell dev
    move e [expr {[lindex $own 0] - [lindex $placed 0]}]i
    move n [expr {[lindex $own 1] - [lindex $placed 1]}]i
    select clear
}

proc place {cell inst x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
}

# ---- unit cells ----
# Half unit: two lvt 8.6/1 in series, the upper (source on vdd) on the left. Its m1
# terminals about the pair's centre: upper source x -1.71..-1.48, lower drain x 1.48..1.71,
# middle node x -0.42..0.42 (all y -4.48..4.12), gate bar x -1.43..1.43 at y 4.325..4.555.
set unit_dx 0.95
device_cell idac_unit_device sky130_fd_pr__pfet_01v8_lvt w 8.6 l 1 nf 1 \
    guard 0 topc 1 botc 0 full_metal 1
foreach member {b0 b1 b2 b3 dummy} {
    cellname create idac_dac_$member
    load idac_dac_$member
    place idac_unit_device upper [expr {-$unit_dx}] 0
    place idac_unit_device lower $unit_dx 0
    rect metal1 [expr {0.53 - $unit_dx}] -4.48 [expr {$unit_dx - 0.53}] 4.12
    rect metal1 [expr {-0.48 - $unit_dx}] 4.325 [expr {$unit_dx + 0.48}] 4.555
}

# dummy: gate, middle node and drain on its source
load idac_dac_dummy
rect metal1 [expr {-0.76 - $unit_dx}] 4.05 [expr {-0.40 - $unit_dx}] 4.555
rect metal1 [expr {-0.775 - $unit_dx}] -1.68 [expr {0.775 + $unit_dx}] -1.32

# ---- switch and inverter cells ----
# switch W in step with the bit weight, each cell in its own guard ring
foreach k {0 1 2 3} {
    device_cell idac_switch$k sky130_fd_pr__pfet_01v8 w [expr {1 << $k}] l 0.15 nf 1 \
        guard 1 topc 1 botc 0 full_metal 1 viagl 100
}
device_cell idac_pullup   sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 \
    guard 1 topc 0 botc 1 full_metal 1 viagl 100
device_cell idac_pulldown sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 \
    guard 1 topc 0 botc 1 full_metal 1 viagl 100

# ---- top cell ----
cellname create idac
load idac

# array: 10 x 6 places, the outer ring dummies; rows listed from the top
set pitch_x 4.3
set pitch_y 9.7
set tap_gap 0.4
set x0 10.0
set y0 18.15
set rows {
    {D D D D D D D D D D}
    {D D 3 2 3 1 3 2 3 D}
    {D 3 2 3 0 3 1 3 2 D}
    {D 2 3 1 3 0 3 2 3 D}
    {D 3 2 3 1 3 2 3 D D}
    {D D D D D D D D D D}
}
set nrows [llength $rows]
set ncols [llength [lindex $rows 0]]

# m2 tracks of a row, from the unit's centre
set track(vdd)     -1.5
set track(u0)      -0.88
set track(u1)      -0.26
set track(u2)       0.36
set track(u3)       0.98
set track(vbp_dac)  4.44

# m3 buses left of the array, nearest first
set unit_x [expr {$unit_dx + 0.97}]
set ring_left   [expr {$x0 - $unit_x - 0.6}]
set ring_right  [expr {$x0 + ($ncols - 1) * $pitch_x + $tap_gap + $unit_x + 0.6}]
set ring_bottom [expr {$y0 - 4.79 - 0.6}]
set ring_top    [expr {$y0 + ($nrows - 1) * $pitch_y + 4.625 + 0.6}]
set n 0
foreach net {vdd vbp_dac u0 u1 u2 u3} {
    set bus($net) [expr {$ring_left - 1.2 - $n * 1.0}]
    incr n
}

# units
for {set j 0} {$j < $nrows} {incr j} {
    set row [lindex $rows [expr {$nrows - 1 - $j}]]
    set y [expr {$y0 + $j * $pitch_y}]
    for {set i 0} {$i < $ncols} {incr i} {
        set x [expr {$x0 + $i * $pitch_x + ($i >= $ncols / 2 ? $tap_gap : 0)}]
        set code [lindex $row $i]
        if {$code eq "D"} {
            place idac_dac_dummy dac_r${j}_c${i} $x $y
            via1 [expr {$x - $unit_dx - 0.645}] [expr {$y + $track(vdd)}]
        } else {
            place idac_dac_b$code dac_r${j}_c${i} $x $y
            via1 [expr {$x - $unit_dx - 0.645}] [expr {$y + $track(vdd)}]
            via1 [expr {$x + $unit_dx + 0.645}] [expr {$y + $track(u$code)}]
            via1 $x [expr {$y + $track(vbp_dac)}]
        }
    }
}

# row tracks, each joined to its bus
for {set j 0} {$j < $nrows} {incr j} {
    set y [expr {$y0 + $j * $pitch_y}]
    foreach net {vdd vbp_dac u0 u1 u2 u3} {
        set ty [expr {$y + $track($net)}]
        hwire metal2 $ty [expr {$bus($net) - 0.2}] [expr {$ring_right + 0.3}]
        via2 $bus($net) $ty
    }
    via1 $ring_left [expr {$y + $track(vdd)}]
}

# n-well tap column between the array's halves
# The ring alone leaves the middle columns more than 15 um from a tap (latch-up rule LU.3).
set tap_x [expr {$x0 + ($ncols / 2 - 0.5) * $pitch_x + $tap_gap / 2}]
set tap_bottom [expr {$y0 - 4.48}]
set tap_top    [expr {$y0 + ($nrows - 1) * $pitch_y + 4.12}]
rect nsubdiff     [expr {$tap_x - 0.21}]  $tap_bottom [expr {$tap_x + 0.21}]  $tap_top
rect nsubdiffcont [expr {$tap_x - 0.085}] [expr {$tap_bottom + 0.12}] \
                  [expr {$tap_x + 0.085}] [expr {$tap_top - 0.12}]
rect locali       [expr {$tap_x - 0.085}] $tap_bottom [expr {$tap_x + 0.085}] $tap_top
rect viali        [expr {$tap_x - 0.085}] [expr {$tap_bottom + 0.3}] \
                  [expr {$tap_x + 0.085}] [expr {$tap_top - 0.3}]
rect metal1       [expr {$tap_x - 0.115}] [expr {$tap_bottom + 0.24}] \
                  [expr {$tap_x + 0.115}] [expr {$tap_top - 0.24}]
for {set j 0} {$j < $nrows} {incr j} {
    via1 $tap_x [expr {$y0 + $j * $pitch_y + $track(vdd)}]
}

# n-well tap ring of the array, its left side on m1 for the vdd tracks
box values ${ring_left}um ${ring_bottom}um ${ring_right}um ${ring_top}um
sky130::nwell_draw
rect viali  [expr {$ring_left - 0.085}] [expr {$ring_bottom + 0.3}] \
            [expr {$ring_left + 0.085}] [expr {$ring_top - 0.3}]
rect metal1 [expr {$ring_left - 0.115}] [expr {$ring_bottom + 0.24}] \
            [expr {$ring_left + 0.115}] [expr {$ring_top - 0.24}]

# ---- switch row below the array ----
# Guard rings stand on y = 0. m1 terminals of the L=0.15 devices: source x -0.335..-0.105,
# drain x 0.105..0.335, gate x -0.145..0.145 past the diffusion, ring x -0.905..-0.675. A
# pfet's ring reaches W/2 + 0.74 from its centre.

# m2 tracks above the row and below it
set level(sw)   10.1
set level(vdd)  10.9
set level(vss)  11.7
set level(auxs) -0.8
set level(trim) -1.6
set level(u0)   -2.4
set level(u1)   -3.2
set level(u2)   -4.0
set level(u3)   -4.8
set row_pitch 3.5
set row_left  [expr {$x0 - 1.2}]
set row_right [expr {$x0 + 11 * $row_pitch + 1.2}]

for {set k 0} {$k < 4} {incr k} {
    set w [expr {1 << $k}]

    # switch: source to u_k, drain to auxs (below); gate to sw_k (above)
    set cx [expr {$x0 + 3 * $k * $row_pitch}]
    set half [expr {$w / 2.0 + 0.74}]
    set cy $half
    set bottom [expr {$cy - $w / 2.0 - 0.18}]
    set top    [expr {$cy + $w / 2.0 - 0.18}]
    place idac_switch$k switch$k $cx $cy
    vwire metal1 [expr {$cx - 0.22}] $bottom [expr {$level(u$k) - 0.18}]
    via1 [expr {$cx - 0.22}] $level(u$k)
    vwire metal1 [expr {$cx + 0.22}] $bottom [expr {$level(auxs) - 0.18}]
    via1 [expr {$cx + 0.22}] $level(auxs)
    vwire metal1 $cx [expr {$top + 0.3}] [expr {$level(sw) + 0.18}] 0.29
    via1 $cx $level(sw)
    vwire metal1 [expr {$cx - 0.79}] [expr {$cy + $w / 2.0 + 0.5}] [expr {$level(vdd) + 0.18}]
    via1 [expr {$cx - 0.79}] $level(vdd)
    set sw_left [expr {$cx - 0.3}]
    hwire metal2 $level(u$k) [expr {$bus(u$k) - 0.2}] [expr {$cx + 0.1}]
    via2 $bus(u$k) $level(u$k)

    # inverter: pull-up source to vdd, pull-down source to vss, drains to sw_k (above);
    # gates to trim_k (below)
    foreach {cell slot w supply} {idac_pullup 1 0.84 vdd idac_pulldown 2 0.42 vss} {
        set cx [expr {$x0 + (3 * $k + $slot) * $row_pitch}]
        if {$cell eq "idac_pullup"} {
            set cy 1.16
            set bottom [expr {$cy - $w / 2.0 + 0.18}]
            set top    [expr {$cy + $w / 2.0 + 0.18}]
            set gate   [expr {$bottom - 0.32}]
            set bar    [expr {$cy + 1.05}]
        } else {
            set cy 0.925
            set bottom [expr {$cy - 0.055}]
            set top    [expr {$cy + 0.365}]
            set gate   [expr {$cy - 0.33}]
            set bar    [expr {$cy + 0.815}]
        }
        place $cell ${cell}$k $cx $cy
        vwire metal1 [expr {$cx - 0.22}] $top [expr {$level($supply) + 0.18}]
        via1 [expr {$cx - 0.22}] $level($supply)
        vwire metal1 [expr {$cx + 0.22}] $top [expr {$level(sw) + 0.18}]
        via1 [expr {$cx + 0.22}] $level(sw)
        vwire metal1 $cx $gate [expr {$level(trim) - 0.18}] 0.29
        via1 $cx $level(trim)
        vwire metal1 [expr {$cx - 0.79}] [expr {$bar - 0.1}] [expr {$level($supply) + 0.18}]
        via1 [expr {$cx - 0.79}] $level($supply)
    }
    set inv_left [expr {$x0 + (3 * $k + 1) * $row_pitch}]
    hwire metal2 $level(sw) $sw_left [expr {$cx + 0.4}]
    hwire metal2 $level(trim) [expr {$inv_left - 0.3}] [expr {$cx + 0.3}]
    port_label trim$k metal2 [expr {$inv_left - 0.3}] [expr {$level(trim) - 0.14}] \
        [expr {$cx + 0.3}] [expr {$level(trim) + 0.14}]
}

# row supplies and output
hwire metal2 $level(vdd)  [expr {$bus(vdd) - 0.2}] $row_right
via2 $bus(vdd) $level(vdd)
hwire metal2 $level(vss)  $row_left $row_right
hwire metal2 $level(auxs) $row_left $row_right

# buses
set top_track [expr {$y0 + ($nrows - 1) * $pitch_y}]
vwire metal3 $bus(vdd)     [expr {$level(vdd) - 0.19}]  [expr {$top_track + $track(vdd) + 0.19}] 0.4
vwire metal3 $bus(vbp_dac) [expr {$y0 + $track(vbp_dac) - 0.19}] \
                           [expr {$top_track + $track(vbp_dac) + 0.19}] 0.4
foreach k {0 1 2 3} {
    vwire metal3 $bus(u$k) [expr {$level(u$k) - 0.19}] [expr {$top_track + $track(u$k) + 0.19}] 0.4
}

# ---- ports ----
port_label vdd     metal3 [expr {$bus(vdd) - 0.2}] [expr {$level(vdd) + 1.0}] \
                          [expr {$bus(vdd) + 0.2}] [expr {$level(vdd) + 1.4}]
port_label vbp_dac metal3 [expr {$bus(vbp_dac) - 0.2}] [expr {$y0 + $track(vbp_dac) + 0.4}] \
                          [expr {$bus(vbp_dac) + 0.2}] [expr {$y0 + $track(vbp_dac) + 0.8}]
port_label vss     metal2 $row_left [expr {$level(vss) - 0.14}] \
                          [expr {$row_left + 1.0}] [expr {$level(vss) + 0.14}]
port_label auxs    metal2 $row_left [expr {$level(auxs) - 0.14}] \
                          [expr {$row_left + 1.0}] [expr {$level(auxs) + 0.14}]

# ---- write ----
select top cell
gds write idac.gds
quit -noprompt
