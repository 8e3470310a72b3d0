# ==============================================================================
# miller_ota.tcl   Layout of the two-stage Miller OTA
# ==============================================================================

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Every coordinate is in um, snapped to the 5 nm grid.

proc um {value} {
    return "[format %.3f [expr {round($value * 200) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Kit device at the origin. The generated cell is renamed after the
# instance, so two drawn cells read into one layout never share a
# generated name.
proc device {kind instance settings} {
    set parameters [sky130::${kind}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    box values 0um 0um 0um 0um
    magic::gencell sky130::$kind $instance {*}$parameters
    select clear
    select cell $instance
    cellname rename [cellname list self] miller_ota_$instance
}

proc place {instance x y} {
    select clear
    select cell $instance
    move to [um $x] [um $y]
    select clear
}

# Transistor row placed by its diffusion's lower-left corner, its source
# and drain contacts covering the middle cover % of each column. Returns
# the x of every source/drain contact column, left to right.
proc mos {kind instance xd yd w l nf topc botc {cover 100}} {
    device $kind $instance [list w $w l $l nf $nf guard 0 topc $topc botc $botc \
        diffcov $cover viasrc $cover viadrn $cover]
    if {[string match *pfet* $kind]} {
        set well 0.18
        set below [expr {$botc ? 0.5 : 0.31}]
    } else {
        set well 0
        set below [expr {$botc ? 0.44 : 0.13}]
    }
    place $instance [expr {$xd - $well}] [expr {$yd - $below}]
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$xd + 0.145 + $k * $pitch}]
    }
    return $columns
}

proc diffusion_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# m1 strip of contact column x, stretched from y1 to y2
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# via1 from contact column x onto a metal2 bus spanning y1 to y2
proc drop {x y1 y2} {
    set y1 [expr {$y1 + 0.05}]
    set y2 [expr {$y2 - 0.05}]
    rect metal1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# via1 onto the gate contact bar centred at y, at x
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.13}] [expr {$x + 0.35}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
}

# metal3 link at x from a metal2 bus at y1 to one at y2
proc link {x y1 y2} {
    rect metal3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect via2 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y1 + 0.45}]
    rect via2 [expr {$x - 0.2}] [expr {$y2 - 0.45}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]
}

# Substrate or well tap strip with its contacts and m1
proc tap_strip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        set box [list [expr {$x1 + 0.15}] [expr {$ym - 0.085}] [expr {$x2 - 0.15}] [expr {$ym + 0.085}]]
        set li  [list [expr {$x1 + 0.07}] [expr {$ym - 0.085}] [expr {$x2 - 0.07}] [expr {$ym + 0.085}]]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        set box [list [expr {$xm - 0.085}] [expr {$y1 + 0.15}] [expr {$xm + 0.085}] [expr {$y2 - 0.15}]]
        set li  [list [expr {$xm - 0.085}] [expr {$y1 + 0.07}] [expr {$xm + 0.085}] [expr {$y2 - 0.07}]]
    }
    rect $contact {*}$box
    rect mcon {*}$box
    rect locali {*}$li
    rect metal1 $x1 $y1 $x2 $y2
}

# A miller_ota.mag left in this folder would be loaded and drawn over.
foreach stale [glob -nocomplain miller_ota.mag miller_ota_*.mag] {
    file delete $stale
}
load miller_ota -silent
catch {cellname delete (UNNAMED)}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# vss rail at the bottom edge (shared with the copy mirrored below), bias
# mirror row, input pair in its guard ring with RZ beside it, PMOS row, vdd
# rail at the top edge. CC lies over the pair row and the PMOS row on
# metal3 and metal4. The input buses run between vss shield lines.

set width          105.0
set height         25.0
set gap            0.4

set rail_vss_top   0.7
set bias_y         1.3
set ring_y0        6.0
set pair_y         7.2
set ring_y1        13.36
set well_x0        0.65
set well_y0        13.86
set pmos_y         14.36
set rail_vdd_y     24.25

set tail_x         3.0
set d1_x           5.0
set n1_x           7.0
set out_x1         104.3
set nz_x           98.0

# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------

rect metal1 0 0 $width $rail_vss_top
tap_strip psd psc 0.3 0.14 [expr {$width - 0.3}] 0.56

# The well stops short of the side edges so that a neighbour's own well
# needs only half of the 1.27 um well spacing.
rect nwell $well_x0 $well_y0 [expr {$width - $well_x0}] $height
rect metal1 0 $rail_vdd_y $width $height
tap_strip nsd nsc [expr {$well_x0 + 0.25}] 24.36 [expr {$width - $well_x0 - 0.25}] 24.78

# ------------------------------------------------------------------------------
# Bias mirror row: MN8, MN5 and MN7 in one row of L = 4 fingers
# ------------------------------------------------------------------------------
# MN5 and MN7 are split in halves on each side of MN8. Even columns are
# sources on vss, odd columns drains.

set bias_w     4
set bias_l     4
set bias_bar   [expr {$bias_y + $bias_w + 0.275}]
set out_bus    {3.5 4.1}
set tail_bus   {1.9 2.5}

set x 1.0
foreach {instance nf} {
    dummy_bl 1  mn7a 8  mn5a 2  mn8 1  mn5b 2  mn7b 8  dummy_br 1
} {
    set columns($instance) [mos sky130_fd_pr__nfet_01v8 $instance $x $bias_y \
        $bias_w $bias_l $nf 1 0]
    set x [expr {$x + [diffusion_width $bias_l $nf] + $gap}]
}

foreach instance {dummy_bl mn7a mn5a mn8 mn5b mn7b dummy_br} {
    set k 0
    foreach column $columns($instance) {
        if {$k % 2 == 0 || [string match dummy* $instance]} {
            strip $column 0.6 [expr {$bias_y + 0.05}]
        }
        incr k
    }
}

# gate bar on ib across every active finger
set first [lindex $columns(mn7a) 0]
set last  [lindex $columns(mn7b) end]
rect metal1 [expr {$first + 0.165}] [expr {$bias_bar - 0.115}] \
    [expr {$last - 0.165}] [expr {$bias_bar + 0.115}]

# MN8 diode
strip [lindex $columns(mn8) 1] [expr {$bias_y + $bias_w - 0.05}] $bias_bar

# dummies: gate, source and drain on vss
foreach instance {dummy_bl dummy_br} {
    set left  [lindex $columns($instance) 0]
    set right [lindex $columns($instance) 1]
    rect metal1 [expr {$left - 0.115}] [expr {$bias_y + $bias_w - 0.1}] \
        [expr {$right + 0.115}] [expr {$bias_bar + 0.115}]
}

# drains onto the out and tail buses
foreach instance {mn7a mn7b} {
    foreach k {1 3 5 7} {
        drop [lindex $columns($instance) $k] {*}$out_bus
    }
}
foreach instance {mn5a mn5b} {
    drop [lindex $columns($instance) 1] {*}$tail_bus
}
rect metal2 [expr {[lindex $columns(mn7a) 1] - 0.2}] [lindex $out_bus 0] \
    $width [lindex $out_bus 1]
rect metal2 [expr {$tail_x - 0.25}] [lindex $tail_bus 0] \
    [expr {[lindex $columns(mn5b) 1] + 0.2}] [lindex $tail_bus 1]

# ib from the left edge onto the gate bar
set ib_via [expr {([lindex $columns(mn7a) 0] + [lindex $columns(mn7a) 1]) / 2.0}]
gate_via $ib_via $bias_bar
rect metal2 0 [expr {$bias_bar - 0.16}] [expr {$ib_via + 0.3}] [expr {$bias_bar + 0.16}]

# ------------------------------------------------------------------------------
# Input pair: ABBA ABBA fingers in one diffusion, a dummy at each end
# ------------------------------------------------------------------------------
# Columns: d1 tail n1 tail d1 tail n1 tail d1. Fingers 1, 4, 5 and 8 are
# MN1 (gate inn, top contacts), fingers 2, 3, 6 and 7 are MN2 (gate inp,
# bottom contacts). Source and drain contacts cover the middle 40 % of
# each column only, and the buses cross there, to leave the rest of every
# gate to the vss planes of the input shields.

set pair_w     5
set pair_l     5
set pair_cover 40
set pair_top   [expr {$pair_y + $pair_w + 0.275}]
set pair_bot   [expr {$pair_y - 0.275}]
set n1_bus     {8.7 9.2}
set ptail_bus  {9.45 9.95}
set d1_bus     {10.2 10.7}

set ring_x0    1.0
set x [expr {$ring_x0 + 0.41 + $gap}]
foreach {instance nf cover} [list dummy_pl 1 100  pair 8 $pair_cover  dummy_pr 1 100] {
    set columns($instance) [mos sky130_fd_pr__nfet_01v8 $instance $x $pair_y \
        $pair_w $pair_l $nf 1 1 $cover]
    set x [expr {$x + [diffusion_width $pair_l $nf] + $gap}]
}
set ring_x1 [expr {$x + 0.41}]

# guard ring on vss
tap_strip psd psc $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.41}]
tap_strip psd psc $ring_x0 [expr {$ring_y1 - 0.41}] $ring_x1 $ring_y1
tap_strip psd psc $ring_x0 $ring_y0 [expr {$ring_x0 + 0.41}] $ring_y1
tap_strip psd psc [expr {$ring_x1 - 0.41}] $ring_y0 $ring_x1 $ring_y1

# ring to the vss rail through the bias row's left dummy
set left [lindex $columns(dummy_bl) 0]
rect metal1 [expr {$left - 0.115}] [expr {$bias_bar}] [expr {$left + 0.45}] [expr {$ring_y0 + 0.41}]

# dummies to the ring
set left  [lindex $columns(dummy_pl) 0]
set right [lindex $columns(dummy_pl) 1]
rect metal1 $ring_x0 [expr {$pair_y + $pair_w - 0.1}] [expr {$right + 0.115}] [expr {$pair_top + 0.115}]
set left  [lindex $columns(dummy_pr) 0]
rect metal1 [expr {$left - 0.115}] [expr {$pair_y + $pair_w - 0.1}] $ring_x1 [expr {$pair_top + 0.115}]

# source and drain columns onto their buses
set nets {d1 tail n1 tail d1 tail n1 tail d1}
for {set k 0} {$k <= 8} {incr k} {
    set column [lindex $columns(pair) $k]
    switch [lindex $nets $k] {
        d1   {drop $column {*}$d1_bus}
        tail {drop $column {*}$ptail_bus}
        n1   {drop $column {*}$n1_bus}
    }
}

# gates
foreach finger {1 2 3 4 5 6 7 8} {
    set centre [expr {([lindex $columns(pair) [expr {$finger - 1}]] + \
        [lindex $columns(pair) $finger]) / 2.0}]
    if {$finger in {1 4 5 8}} {
        gate_via $centre $pair_top
    } else {
        gate_via $centre $pair_bot
    }
}
set first_a [expr {([lindex $columns(pair) 0] + [lindex $columns(pair) 1]) / 2.0}]
set first_b [expr {([lindex $columns(pair) 1] + [lindex $columns(pair) 2]) / 2.0}]
rect metal2 [expr {$first_a - 0.3}] [expr {$pair_top - 0.16}] $width [expr {$pair_top + 0.16}]
rect metal2 [expr {$first_b - 0.3}] [expr {$pair_bot - 0.16}] $width [expr {$pair_bot + 0.16}]

rect metal2 [expr {$d1_x - 0.25}] [lindex $d1_bus 0] \
    [expr {[lindex $columns(pair) 8] + 0.2}] [lindex $d1_bus 1]
rect metal2 [expr {$tail_x - 0.25}] [lindex $ptail_bus 0] \
    [expr {[lindex $columns(pair) 7] + 0.2}] [lindex $ptail_bus 1]

# ------------------------------------------------------------------------------
# RZ: two L = 32.5 segments in series beside the pair
# ------------------------------------------------------------------------------
# n1 and nz both reach the segments' right ends; the left ends are joined.

set rz_x       [expr {$ring_x1 + 0.6}]
set rz_a_y     7.755
set rz_b_y     9.455
set rz_length  36.66

foreach {instance y} [list rz_a $rz_a_y rz_b $rz_b_y] {
    device sky130_fd_pr__res_high_po_0p69 $instance {l 32.5 guard 0}
    select clear
    select cell $instance
    rotate 90
    place $instance $rz_x $y
}
set rz_end [expr {$rz_x + $rz_length}]

# series link on the left heads; a head's metal1 spans 0.03 to 2.135 um
# along the segment and 0.05 to 0.64 um across it
rect metal1 [expr {$rz_x + 0.03}] [expr {$rz_a_y + 0.05}] [expr {$rz_x + 2.135}] [expr {$rz_b_y + 0.64}]

# n1 from the pair to segment a, nz from segment b to the Miller capacitor
rect via1 [expr {$rz_end - 1.6}] [expr {$rz_a_y + 0.1}] [expr {$rz_end - 0.4}] [expr {$rz_a_y + 0.59}]
rect metal2 [expr {$n1_x - 0.25}] [lindex $n1_bus 0] [expr {$rz_end - 0.3}] [lindex $n1_bus 1]
rect metal2 [expr {$rz_end - 1.7}] [expr {$rz_a_y + 0.05}] [expr {$rz_end - 0.3}] [lindex $n1_bus 1]
rect via1 [expr {$rz_end - 1.6}] [expr {$rz_b_y + 0.1}] [expr {$rz_end - 0.4}] [expr {$rz_b_y + 0.59}]
rect metal2 [expr {$rz_end - 1.7}] [expr {$rz_b_y + 0.045}] [expr {$nz_x + 0.4}] [expr {$rz_b_y + 0.645}]
rect via2 [expr {$nz_x - 0.3}] [expr {$rz_b_y + 0.045}] [expr {$nz_x + 0.3}] [expr {$rz_b_y + 0.645}]
rect metal3 [expr {$nz_x - 0.4}] [expr {$rz_b_y - 0.055}] [expr {$nz_x + 0.4}] [expr {$rz_b_y + 0.745}]
rect via3 [expr {$nz_x - 0.3}] [expr {$rz_b_y + 0.045}] [expr {$nz_x + 0.3}] [expr {$rz_b_y + 0.645}]

# ------------------------------------------------------------------------------
# PMOS row: MP3/MP4 mirror (AABBBBAA, a dummy at each end) and MP6
# ------------------------------------------------------------------------------
# Mirror columns: vdd vdd d1 vdd n1 vdd n1 vdd d1 vdd vdd, so the end
# dummies share the diffusion. MP6 has vdd on even columns, out on odd.

set mirror_w   8
set mirror_l   8
set mp6_w      9.5
set mp6_l      2
set pmos_bar   [expr {$pmos_y - 0.32}]
set pn1_bus    {15.2 15.8}
set pout_bus   {20.5 21.1}

set columns(mirror) [mos sky130_fd_pr__pfet_01v8_lvt mirror 1.5 $pmos_y \
    $mirror_w $mirror_l 10 0 1]
set mp6_x [expr {1.5 + [diffusion_width $mirror_l 10] + 1.0}]
set columns(mp6) [mos sky130_fd_pr__pfet_01v8_lvt mp6 $mp6_x $pmos_y \
    $mp6_w $mp6_l 6 0 1]

# sources up into the vdd rail
set nets {vdd vdd d1 vdd n1 vdd n1 vdd d1 vdd vdd}
for {set k 0} {$k <= 10} {incr k} {
    set column [lindex $columns(mirror) $k]
    switch [lindex $nets $k] {
        vdd {strip $column [expr {$pmos_y + $mirror_w - 0.05}] [expr {$rail_vdd_y + 0.1}]}
        d1  {strip $column [expr {$pmos_bar}] [expr {$pmos_y + 0.05}]}
        n1  {drop $column {*}$pn1_bus}
    }
}
for {set k 0} {$k <= 6} {incr k} {
    set column [lindex $columns(mp6) $k]
    if {$k % 2 == 0} {
        strip $column [expr {$pmos_y + $mp6_w - 0.05}] [expr {$rail_vdd_y + 0.1}]
    } else {
        drop $column {*}$pout_bus
    }
}

# mirror gate bar on d1, end dummies' gates on vdd
set c [lindex $columns(mirror) 1]
set e [lindex $columns(mirror) 9]
rect metal1 [expr {$c + 0.165}] [expr {$pmos_bar - 0.115}] [expr {$e - 0.165}] [expr {$pmos_bar + 0.115}]
set c [lindex $columns(mirror) 0]
rect metal1 [expr {$c - 0.115}] [expr {$pmos_bar - 0.115}] [expr {$c + 0.3}] [expr {$pmos_y + 0.05}]
set c [lindex $columns(mirror) 10]
rect metal1 [expr {$c - 0.3}] [expr {$pmos_bar - 0.115}] [expr {$c + 0.115}] [expr {$pmos_y + 0.05}]

# MP6 gate bar on n1
set c [lindex $columns(mp6) 0]
set e [lindex $columns(mp6) 6]
rect metal1 [expr {$c + 0.165}] [expr {$pmos_bar - 0.115}] [expr {$e - 0.165}] [expr {$pmos_bar + 0.115}]

# d1 stub from the left column onto the mirror's gate bar
set d1_via [expr {([lindex $columns(mirror) 1] + [lindex $columns(mirror) 2]) / 2.0}]
gate_via $d1_via $pmos_bar
rect metal2 [expr {$d1_x - 0.25}] [expr {$pmos_bar - 0.16}] [expr {$d1_via + 0.3}] [expr {$pmos_bar + 0.16}]
rect metal2 [expr {$d1_x - 0.25}] [expr {$pmos_bar - 0.35}] [expr {$d1_x + 0.25}] [expr {$pmos_bar + 0.16}]

# n1 bus over the mirror, down onto MP6's gate bar
set mp6_via [expr {([lindex $columns(mp6) 0] + [lindex $columns(mp6) 1]) / 2.0}]
rect metal2 [expr {$n1_x - 0.25}] [lindex $pn1_bus 0] [expr {$mp6_via + 0.3}] [lindex $pn1_bus 1]
rect metal2 [expr {$mp6_via - 0.3}] [expr {$pmos_bar - 0.16}] [expr {$mp6_via + 0.3}] [lindex $pn1_bus 1]
gate_via $mp6_via $pmos_bar

# out bus over MP6
rect metal2 [expr {[lindex $columns(mp6) 1] - 0.2}] [lindex $pout_bus 0] $width [lindex $pout_bus 1]

# ------------------------------------------------------------------------------
# Vertical links on metal3
# ------------------------------------------------------------------------------

link $tail_x [lindex $tail_bus 0] [lindex $ptail_bus 1]
link $d1_x   [lindex $d1_bus 0] [expr {$pmos_bar + 0.16}]
link $n1_x   [lindex $n1_bus 0] [lindex $pn1_bus 1]

rect metal3 $out_x1 [lindex $out_bus 0] $width [lindex $pout_bus 1]
rect via2 [expr {$out_x1 + 0.1}] [expr {[lindex $out_bus 0] + 0.05}] [expr {$width - 0.1}] [expr {[lindex $out_bus 1] - 0.05}]
rect via2 [expr {$out_x1 + 0.1}] [expr {[lindex $pout_bus 0] + 0.05}] [expr {$width - 0.1}] [expr {[lindex $pout_bus 1] - 0.05}]

# ------------------------------------------------------------------------------
# Input shields
# ------------------------------------------------------------------------------
# In an integrator inn is the summing node and d1 follows vdd. Every path
# from d1 or n1 to inn or inp is therefore cut by vss, on the layer that
# carries it: m2 lines beside the input buses, li and m1 planes over the
# gates and a poly line under the PMOS gates.

set shield_end   103.8
set shield_low   {7.32 7.64}
set shield_high  {11.76 12.08}
set shield_top   {12.85 13.29}
set plane_y      {7.335 12.065}
set hole_y       {8.385 11.015}
set hole_half    0.46
set li_y         {7.18 12.22}
set stitch_y     {8.0 9.7 11.4}
set strip_y      {13.44 13.665}

# m2 lines on the ring, its top strip carried on in m1
set ring_sides [list [expr {$ring_x0 + 0.205}] [expr {$ring_x1 - 0.205}]]
foreach shield [list $shield_low $shield_high $shield_top] {
    lassign $shield y1 y2
    rect metal2 $ring_x0 $y1 $shield_end $y2
}
foreach shield [list $shield_low $shield_high] {
    lassign $shield y1 y2
    foreach xv $ring_sides {
        rect via1 [expr {$xv - 0.13}] [expr {$y1 + 0.03}] [expr {$xv + 0.13}] [expr {$y2 - 0.03}]
    }
}
rect metal1 $ring_x1 [expr {$ring_y1 - 0.41}] $shield_end $ring_y1
for {set xv [expr {$ring_x0 + 0.205}]} {$xv < $shield_end} {set xv [expr {$xv + 4.0}]} {
    rect via1 [expr {$xv - 0.13}] [expr {$ring_y1 - 0.36}] [expr {$xv + 0.13}] [expr {$ring_y1 - 0.1}]
}

# li and m1 planes over the gates, open round each source and drain
# column. The m1 pieces over the gates are wider than 3 um and must keep
# 0.28 um from any other m1 (met1.3b).
lassign $plane_y plane_y0 plane_y1
lassign $hole_y hole_y0 hole_y1
lassign $li_y li_y0 li_y1
set plane_x0 [expr {[lindex $columns(pair) 0] - 0.435}]
set plane_x1 [expr {[lindex $columns(pair) 8] + 0.435}]
rect metal1 $plane_x0 $plane_y0 $plane_x1 $hole_y0
rect metal1 $plane_x0 $hole_y1 $plane_x1 $plane_y1
foreach finger {1 2 3 4 5 6 7 8} {
    set left  [lindex $columns(pair) [expr {$finger - 1}]]
    set right [lindex $columns(pair) $finger]
    rect metal1 [expr {$left + $hole_half}] $hole_y0 [expr {$right - $hole_half}] $hole_y1
    rect locali [expr {$left + 0.255}] $li_y0 [expr {$right - 0.255}] $li_y1
    set centre [expr {($left + $right) / 2.0}]
    foreach yv $stitch_y {
        foreach xv [list [expr {$left + 1.0}] $centre [expr {$right - 1.0}]] {
            rect mcon [expr {$xv - 0.085}] [expr {$yv - 0.085}] [expr {$xv + 0.085}] [expr {$yv + 0.085}]
        }
    }
    foreach shield [list $shield_low $shield_high] {
        lassign $shield y1 y2
        rect via1 [expr {$centre - 0.13}] [expr {$y1 + 0.03}] [expr {$centre + 0.13}] [expr {$y2 - 0.03}]
    }
}

# poly line under the PMOS gates. Magic couples poly to poly straight
# across the ring's tap diffusion, and only poly in between stops it. The
# line is tied to the ring's li at its left end.
lassign $strip_y strip_y0 strip_y1
rect poly $ring_x0 $strip_y0 $shield_end $strip_y1
rect poly $ring_x0 $strip_y0 [expr {$ring_x0 + 0.5}] 13.88
rect pc [expr {$ring_x0 + 0.165}] 13.63 [expr {$ring_x0 + 0.335}] 13.8
rect locali [expr {$ring_x0 + 0.085}] [expr {$ring_y1 - 0.29}] [expr {$ring_x0 + 0.415}] 13.88

# ------------------------------------------------------------------------------
# CC: four 16.5 um MIM units in a row
# ------------------------------------------------------------------------------
# The generator joins neither plate across a row, so the bottom plates are
# bridged on metal3 and the top plates reach a metal4 bar below the row.

# unit pitch and bottom plate width as the generator draws them
set cc_x       12.0
set cc_y       7.5
set cc_pitch   19.56
set cc_plate   18.36
set cc_height  16.9
set bar_y      {6.55 7.15}
set out_bridge {18.5 19.5}

device sky130_fd_pr__cap_mim_m3_1 cc {w 16.5 l 16.5 nx 4}
place cc $cc_x $cc_y
set cc_centre_y [expr {$cc_y + $cc_height / 2.0}]

for {set unit 0} {$unit < 4} {incr unit} {
    set left [expr {$cc_x + $unit * $cc_pitch}]
    set centre [expr {$left + 0.2 + 8.25}]
    rect metal4 [expr {$centre - 1.0}] [lindex $bar_y 0] [expr {$centre + 1.0}] [expr {$cc_centre_y - 8.0}]
    if {$unit < 3} {
        rect metal3 [expr {$left + $cc_plate - 0.1}] $cc_y [expr {$left + $cc_pitch + 0.1}] [expr {$cc_y + $cc_height}]
    }
}
set first_centre [expr {$cc_x + 8.45}]
rect metal4 [expr {$first_centre - 1.0}] [lindex $bar_y 0] [expr {$nz_x + 0.4}] [lindex $bar_y 1]
rect metal4 [expr {$nz_x - 0.4}] [lindex $bar_y 0] [expr {$nz_x + 0.4}] [expr {$rz_b_y + 0.745}]

# bottom plates to out
set cc_end [expr {$cc_x + 3 * $cc_pitch + $cc_plate}]
rect metal3 [expr {$cc_end - 0.1}] [lindex $out_bridge 0] $width [lindex $out_bridge 1]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# vss and vdd on the bottom and top rails, ib on the left edge, inp, inn
# and out on the right edge.

port_label vss metal1 0 0 $width $rail_vss_top
port_label vdd metal1 0 $rail_vdd_y $width $height
port_label ib  metal2 0 [expr {$bias_bar - 0.16}] 0.5 [expr {$bias_bar + 0.16}]
port_label inp metal2 [expr {$width - 0.5}] [expr {$pair_bot - 0.16}] $width [expr {$pair_bot + 0.16}]
port_label inn metal2 [expr {$width - 0.5}] [expr {$pair_top - 0.16}] $width [expr {$pair_top + 0.16}]
port_label out metal3 $out_x1 11.0 $width 12.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write miller_ota.gds
quit -noprompt
