# ==============================================================================
# qfg_resistor.tcl   Layout of the three-unit QFG resistor
# ==============================================================================

# MS, MX, MU and MK lengths (MX 0.15 to 0.3 um) and MD width, as in the
# schematic
set switch_length    0.5
set release_length   0.15
set pull_up_length   0.5
set pull_down_length 0.5
set dummy_width      3.5

# ==============================================================================
# Floorplan (um)
# ==============================================================================
# Each unit is a slice with its pfet on top, its 15 C_a units below it and
# its switch group in a deep n-well tub of its own under the capacitors,
# with the pull-up of its switch gate in a vdd n-well to the right of the
# tub and the release pull-down beyond it. x grows from a to b.

set unit_width     6.86
set unit_height    5.4
set column_pitch   8.06
set row_pitch      6.6
set block_width    22.98
set block_height   31.8
set slice_pitch    24.18
set first_block    0.6
set device_row     5.81
set block_bottom   [expr {$device_row + 2.74}]
set block_top      [expr {$block_bottom + $block_height}]
set pfet_x         13.5
set pfet_y         [expr {$block_top + 4.3}]
set switch_x       2.6

# A-side units by column and row, the other eleven B-side
set a_units {{0 1} {0 3} {2 1} {2 3}}

# tub rows and lines below the switch row, with vdd between the switch's
# gate line and the four controls from precharge_driver
set hold_row     [expr {$device_row - 1.7}]
set line_switch  [expr {$hold_row + 0.155}]
set line_vdd     [expr {$device_row - 2.3}]
set line_hold    [expr {$device_row - 2.78}]
set line_dummy   [expr {$device_row - 3.26}]
set line_close   [expr {$device_row - 3.74}]
set line_open    [expr {$device_row - 4.22}]
set guard_via    [expr {$device_row - 4.71}]

# tub of one slice from the slice's left edge, and the pull-up beside it,
# which keeps the 4.5 um spacing of an unrelated n-well to a deep n-well.
# The pull-up and the pins stand where an MS of 1 um and an MX of 0.3 um
# would put them, so either can change without moving a pin.
set tub_left_offset  [expr {$switch_x - 2.05 - $switch_length / 2.0}]
set tub_right_offset [expr {$switch_x + 1.43 + $switch_length / 2.0 \
                            + $release_length + $dummy_width + 3.75}]
set tub_room         [expr {$switch_x + 2.23 + $dummy_width + 3.75}]
set tub_bottom       [expr {$device_row - 3.85}]
set tub_top          [expr {$device_row + 2.2}]
set pull_up_offset   [expr {$tub_room + 4.6 + 0.98 + $pull_up_length / 2.0}]

# ==============================================================================
# Drawing helpers
# ==============================================================================

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
                [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc mcon {x y} {
    centred metal1 $x $y 0.115 0.145
    centred locali $x $y 0.085 0.085
    centred mcon   $x $y 0.085 0.085
}

proc via1 {x y} {
    centred metal1 $x $y 0.16 0.16
    centred metal2 $x $y 0.16 0.16
    centred via1   $x $y 0.13 0.13
}

proc via2 {x y} {
    centred metal2 $x $y 0.185 0.185
    centred metal3 $x $y 0.2   0.2
    centred via2   $x $y 0.14  0.14
}

# via2 on a 0.32 um line between neighbours 0.16 um away
proc line_via2 {x y} {
    centred metal2 $x $y 0.225 0.18
    centred metal3 $x $y 0.2   0.2
    centred via2   $x $y 0.14  0.14
}

proc via3 {x y} {
    centred metal3 $x $y 0.2   0.2
    centred metal4 $x $y 0.165 0.165
    centred via3   $x $y 0.16  0.16
}

# m2 to m4 in one m3 pad, via2 on the left
proc gate_stack {x y} {
    centred metal3 $x $y 0.5 0.23
    via2 [expr {$x - 0.25}] $y
    via3 [expr {$x + 0.25}] $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Kit device with its origin at (x, y), turned as getcell turns it. A device
# drawn once is placed again from its cell.
proc device {name generator settings x y {orient 0}} {
    global drawn
    set key [list $generator $settings]
    if {![info exists drawn($key)]} {
        box 0 0 0 0
        set parameters [sky130::${generator}_defaults]
        foreach {parameter value} $settings {
            dict set parameters $parameter $value
        }
        magic::gencell sky130::$generator ${name}_draft {*}$parameters
        set drawn($key) [instance list celldef ${name}_draft]
        select cell ${name}_draft
        delete
    }
    set cell $drawn($key)
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# ==============================================================================
# Cell
# ==============================================================================

# The kit's rc file snaps to 10 nm, which would move the generators' 5 nm
# offsets, so snap to the internal grid.
drc off
snap internal
cellname create qfg_resistor
load qfg_resistor

# ==============================================================================
# C_a block of 3 columns by 5 rows of 5 um units
# ==============================================================================
# Rows 0, 2 and 4 and the middle column are B-side and join in m3. The
# four A-side units drop to an m2 net under the block. Top plates join in
# m4.

proc block {slice x0} {
    global unit_width unit_height column_pitch row_pitch block_bottom \
        block_top a_units

    set cap [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set cap w 5
    dict set cap l 5

    # units
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set x [expr {$x0 + $column * $column_pitch + $unit_width / 2.0}]
            set y [expr {$block_bottom + $row * $row_pitch \
                         + $unit_height / 2.0}]
            device C${slice}_${row}_${column} sky130_fd_pr__cap_mim_m3_1 \
                $cap $x $y
        }
    }

    # B-side bottom plates
    foreach row {0 2 4} {
        set y1 [expr {$block_bottom + $row * $row_pitch}]
        for {set column 0} {$column < 2} {incr column} {
            set x1 [expr {$x0 + $column * $column_pitch + $unit_width}]
            rect metal3 $x1 $y1 [expr {$x1 + $column_pitch - $unit_width}] \
                [expr {$y1 + $unit_height}]
        }
    }
    set x1 [expr {$x0 + $column_pitch}]
    for {set row 0} {$row < 4} {incr row} {
        set y1 [expr {$block_bottom + $row * $row_pitch + $unit_height}]
        rect metal3 $x1 $y1 [expr {$x1 + $unit_width}] \
            [expr {$y1 + $row_pitch - $unit_height}]
    }

    # top plates, a spine per column and a strap between rows 2 and 3
    set spines [list 3.9 2.2 3.9]
    set spine_bottom [expr {$block_bottom + 0.395}]
    set spine_top    [expr {$block_top - 0.395}]
    for {set column 0} {$column < 3} {incr column} {
        set x1 [expr {$x0 + $column * $column_pitch + [lindex $spines $column]}]
        rect metal4 $x1 $spine_bottom [expr {$x1 + 1.0}] $spine_top
    }
    set y1 [expr {$block_bottom + 2 * $row_pitch + $unit_height + 0.39}]
    rect metal4 [expr {$x0 + 3.9}] $y1 \
        [expr {$x0 + 2 * $column_pitch + 4.9}] [expr {$y1 + 0.42}]

    # A-side plates down to m2
    foreach unit $a_units {
        lassign $unit column row
        via2 [expr {$x0 + $column * $column_pitch + 5.535}] \
            [expr {$block_bottom + $row * $row_pitch + 2.7}]
    }
    set low  [expr {$block_bottom + $unit_height - 0.1}]
    set high [expr {$block_bottom + 4 * $row_pitch + 0.1}]
    rect metal2 [expr {$x0 + 5.375}] $low [expr {$x0 + 5.695}] $high
    set x1 [expr {$x0 + 2 * $column_pitch + 5.375}]
    rect metal2 $x1 $low [expr {$x1 + 0.32}] [expr {$block_top + 0.5}]

    # A-side m2 under the top-plate m4 where no plate lies below it
    foreach column {0 2} {
        set x1 [expr {$x0 + $column * $column_pitch + 3.8}]
        for {set row 0} {$row < 4} {incr row} {
            set y1 [expr {$block_bottom + $row * $row_pitch + $unit_height}]
            rect metal2 $x1 [expr {$y1 - 0.1}] [expr {$x1 + 1.895}] \
                [expr {$y1 + $row_pitch - $unit_height + 0.1}]
        }
    }
    set y1 [expr {$block_bottom + 2 * $row_pitch + $unit_height - 0.1}]
    set y2 [expr {$y1 + $row_pitch - $unit_height + 0.2}]
    rect metal2 [expr {$x0 + 3.8}] $y1 [expr {$x0 + $column_pitch + 0.1}] $y2
    rect metal2 [expr {$x0 + $column_pitch + $unit_width - 0.1}] $y1 \
        [expr {$x0 + 2 * $column_pitch + 5.695}] $y2
    set y1 [expr {$block_bottom + 2 * $row_pitch + 2.54}]
    set x1 [expr {$slice == 1 ? 0 : $x0 - 2.055}]
    rect metal2 $x1 $y1 [expr {$x0 + 2 * $column_pitch + 5.695}] \
        [expr {$y1 + 0.32}]
}

# ==============================================================================
# Resistor unit, pfet_01v8 of 4 x 15 um by 1 um on its side
# ==============================================================================
# After the turn the gate contacts are on the left and the strips run in x,
# with sources (tied to the body ring) at y = 0 and +/-2.58 and drains at
# +/-1.29.

proc unit {slice x0} {
    global pfet_x pfet_y block_top

    set x [expr {$x0 + $pfet_x}]
    set y $pfet_y
    device MP$slice sky130_fd_pr__pfet_01v8 \
        {w 15 l 1 nf 4 topc 0 botc 1} $x $y 90

    # gates joined
    rect metal1 [expr {$x - 7.755}] [expr {$y - 2.415}] \
        [expr {$x - 7.525}] [expr {$y + 2.415}]
    via1 [expr {$x - 7.64}] [expr {$y - 2.0}]

    # sources to the body ring
    foreach offset {-2.58 0 2.58} {
        rect locali [expr {$x + 7.6}] [expr {$y + $offset - 0.085}] \
            [expr {$x + 8.1}] [expr {$y + $offset + 0.085}]
    }
    mcon [expr {$x + 8.155}] [expr {$y - 2.45}]
    rect metal1 [expr {$x + 7.995}] [expr {$y - 3.01}] \
        [expr {$x + 8.315}] [expr {$y - 2.305}]
    via1 [expr {$x + 8.155}] [expr {$y - 2.85}]

    # drains to an m2 bar
    foreach offset {-1.29 1.29} {
        rect metal1 [expr {$x + 7.2}] [expr {$y + $offset - 0.16}] \
            [expr {$x + 7.68}] [expr {$y + $offset + 0.16}]
        via1 [expr {$x + 7.36}] [expr {$y + $offset}]
    }
    rect metal2 [expr {$x + 7.2}] [expr {$block_top + 0.24}] \
        [expr {$x + 7.52}] [expr {$y + 1.45}]

    # drain bar onto the top B-side plate
    rect metal3 [expr {$x + 7.08}] [expr {$block_top - 0.1}] \
        [expr {$x + 7.64}] [expr {$block_top + 0.53}]
    via2 [expr {$x + 7.36}] [expr {$block_top + 0.24}]

    # source down to the A-side net
    rect metal2 [expr {$x + 7.995}] [expr {$block_top}] \
        [expr {$x + 8.315}] [expr {$y - 2.7}]

    # gate down to the top plates
    set stack_y [expr {$block_top + 1.42}]
    rect metal2 [expr {$x - 7.8}] $stack_y [expr {$x - 7.48}] [expr {$y - 2.0}]
    gate_stack [expr {$x - 7.39}] $stack_y
    rect metal4 [expr {$x0 + 3.9}] [expr {$block_top - 0.5}] \
        [expr {$x0 + 4.9}] [expr {$stack_y + 0.165}]
    rect metal4 [expr {$x0 + 3.9}] [expr {$stack_y - 0.165}] \
        [expr {$x - 7.39 + 0.415}] [expr {$stack_y + 0.165}]
}

# ==============================================================================
# Switch group of one gate in its tub
# ==============================================================================
# MS and MX share a side of their p+ rings. MD lies on its side in an n-well
# tongue of the tub ring, drain strip on top, so the gate node stays on one
# short m1 bar above the row. MH has no ring of its own and sits under MS,
# its drain on MS's gate drop and its source on the ring's drop to vg. MU
# and the release pull-down MK stand in the gap to the next tub.

proc switches {slice x0} {
    global device_row switch_x block_bottom switch_length release_length \
        dummy_width hold_row line_switch line_hold line_dummy line_close \
        line_open line_vdd guard_via pull_up_offset pull_up_length \
        pull_down_length

    set y            $device_row
    set half_width   [expr {$dummy_width / 2.0}]
    set ms_x         [expr {$x0 + $switch_x}]
    set ms_half      [expr {$switch_length / 2.0}]
    set mx_x         [expr {$ms_x + $ms_half + 1.43 + $release_length / 2.0}]
    set md_x         [expr {$mx_x + $release_length / 2.0 + $half_width + 1.92}]
    set mh_x         [expr {$ms_x - 0.22}]
    set mu_x         [expr {$x0 + $pull_up_offset}]
    set mu_half      [expr {$pull_up_length / 2.0}]
    set strip_offset [expr {$release_length / 2.0 + 0.145}]
    set mk_x         [expr {$mu_x + $mu_half + 3.705}]
    set mk_half      [expr {$pull_down_length / 2.0}]

    device MS$slice sky130_fd_pr__nfet_01v8 \
        [list w 0.42 l $switch_length topc 0 botc 1] $ms_x $y
    device MX$slice sky130_fd_pr__nfet_01v8 \
        [list w 0.42 l $release_length topc 0 botc 1] $mx_x $y
    device MD$slice sky130_fd_pr__pfet_01v8 \
        [list w $dummy_width l 1 topc 0 botc 1] $md_x $y 270
    device MH$slice sky130_fd_pr__nfet_01v8 \
        {w 0.42 l 0.15 topc 0 botc 1 guard 0} $mh_x $hold_row
    device MU$slice sky130_fd_pr__pfet_01v8 \
        [list w 0.84 l $pull_up_length topc 0 botc 1] $mu_x $y
    device MK$slice sky130_fd_pr__nfet_01v8 \
        [list w 0.42 l $pull_down_length topc 0 botc 1] $mk_x $y

    # gate node bar
    foreach strip [list [expr {$ms_x + $ms_half + 0.145}] \
                       [expr {$mx_x - $strip_offset}] \
                       [expr {$mx_x + $strip_offset}]] {
        rect metal1 [expr {$strip - 0.115}] [expr {$y + 0.3}] \
            [expr {$strip + 0.115}] [expr {$y + 0.7}]
    }
    rect metal1 [expr {$ms_x + $ms_half + 0.03}] [expr {$y + 0.38}] \
        [expr {$md_x - $half_width + 0.5}] [expr {$y + 0.7}]

    # sources to their rings, MX ring to MD ring
    rect locali [expr {$ms_x - $ms_half - 0.65}] [expr {$y + 0.05}] \
        [expr {$ms_x - $ms_half - 0.15}] [expr {$y + 0.25}]
    rect locali [expr {$md_x - $half_width + 0.2}] [expr {$y - 1.2}] \
        [expr {$md_x - $half_width + 0.6}] [expr {$y - 0.6}]
    rect locali [expr {$mx_x + $release_length / 2.0 + 0.7}] [expr {$y - 0.3}] \
        [expr {$md_x - $half_width - 0.65}] [expr {$y - 0.1}]

    # gate node up to the top plates
    set drop_x  [expr {$ms_x + $ms_half + 1.55}]
    set stack_y [expr {$block_bottom - 1.42}]
    via1 $drop_x [expr {$y + 0.54}]
    rect metal2 [expr {$drop_x - 0.16}] [expr {$y + 0.54}] \
        [expr {$drop_x + 0.16}] $stack_y
    gate_stack [expr {$drop_x + 0.25}] $stack_y
    rect metal4 [expr {$x0 + 3.9}] [expr {$stack_y - 0.165}] \
        [expr {$drop_x + 0.665}] [expr {$block_bottom + 0.5}]

    # gates down to the lines
    set md_gate_x [expr {$md_x + $half_width + 0.14}]
    foreach {x top line} [list \
            $mx_x [expr {$y - 0.3}] $line_dummy \
            $md_gate_x [expr {$y - 0.3}] $line_vdd] {
        rect metal1 [expr {$x - 0.115}] $line [expr {$x + 0.115}] $top
        via1 $x $line
    }

    # ring down to the guard pin
    set guard_x [expr {$ms_x - 0.7}]
    mcon $guard_x [expr {$y - 0.84}]
    rect metal1 [expr {$guard_x - 0.115}] $guard_via \
        [expr {$guard_x + 0.115}] [expr {$y - 0.84}]
    via1 $guard_x $guard_via
    via2 $guard_x $guard_via

    # hold pull-down: drain on MS's gate, source on the guard drop, gate
    # down to hold
    rect metal1 [expr {$ms_x - 0.115}] [expr {$hold_row + 0.365}] \
        [expr {$ms_x + 0.115}] [expr {$y - 0.3}]
    rect metal1 [expr {$guard_x - 0.115}] [expr {$hold_row - 0.055}] \
        [expr {$mh_x - 0.105}] [expr {$hold_row + 0.365}]
    rect metal1 [expr {$mh_x - 0.145}] $line_hold \
        [expr {$mh_x + 0.145}] [expr {$hold_row - 0.215}]
    via1 $mh_x $line_hold

    # switch gate net to the pull-up's drain
    via1 $ms_x $line_switch
    via1 [expr {$mu_x + $mu_half + 0.145}] $y
    rect metal2 [expr {$ms_x - 0.16}] [expr {$line_switch - 0.16}] \
        [expr {$mu_x + $mu_half + 0.305}] [expr {$line_switch + 0.16}]
    rect metal2 [expr {$mu_x + $mu_half - 0.015}] [expr {$line_switch - 0.16}] \
        [expr {$mu_x + $mu_half + 0.305}] [expr {$y + 0.16}]

    # pull-up source to its ring, ring to vdd, gate to close_b
    set ring_x [expr {$mu_x - $mu_half - 0.525}]
    rect locali [expr {$mu_x - $mu_half - 0.725}] [expr {$y + 0.05}] \
        [expr {$mu_x - $mu_half - 0.125}] [expr {$y + 0.25}]
    mcon $ring_x [expr {$y - 1.075}]
    rect metal1 [expr {$ring_x - 0.115}] $line_vdd [expr {$ring_x + 0.115}] \
        [expr {$y - 1.075}]
    via1 $ring_x $line_vdd
    rect metal1 [expr {$mu_x - 0.115}] $line_close \
        [expr {$mu_x + 0.115}] [expr {$y - 0.55}]
    via1 $mu_x $line_close

    # release pull-down: drain on the switch gate net, source to its ring,
    # ring to vss, gate to open_pulse
    set mk_drain [expr {$mk_x - $mk_half - 0.145}]
    rect metal1 [expr {$mk_drain - 0.115}] $y [expr {$mk_drain + 0.115}] \
        [expr {$y + 0.7}]
    via1 $mk_drain [expr {$y + 0.54}]
    rect metal2 [expr {$mu_x + $mu_half - 0.015}] [expr {$y - 0.16}] \
        [expr {$mu_x + $mu_half + 0.305}] [expr {$y + 0.7}]
    rect metal2 [expr {$mu_x + $mu_half - 0.015}] [expr {$y + 0.38}] \
        [expr {$mk_drain + 0.16}] [expr {$y + 0.7}]
    rect locali [expr {$mk_x + $mk_half + 0.15}] [expr {$y + 0.05}] \
        [expr {$mk_x + $mk_half + 0.65}] [expr {$y + 0.25}]
    set ring_x [expr {$mk_x + $mk_half + 0.45}]
    mcon $ring_x [expr {$y - 0.84}]
    rect metal1 [expr {$ring_x - 0.115}] 0.3 [expr {$ring_x + 0.115}] \
        [expr {$y - 0.84}]
    rect metal1 [expr {$mk_x - 0.115}] $line_open \
        [expr {$mk_x + 0.115}] [expr {$y - 0.3}]
    via1 $mk_x $line_open
}

# ==============================================================================
# Deep n-well tub of one slice
# ==============================================================================
# The p-well, the ring and the deep n-well are all on the slice's guard
# node. The ring n-well covers the tub edge from 0.4 um outside to 1.03 um
# inside, and MD's n-well overlaps its top, which ties the ring to vg.

proc tub {x0} {
    global tub_left_offset tub_right_offset tub_bottom tub_top

    set left  [expr {$x0 + $tub_left_offset}]
    set right [expr {$x0 + $tub_right_offset}]
    rect dnwell $left $tub_bottom $right $tub_top
    foreach {x1 y1 x2 y2} [list \
            [expr {$left - 0.4}] [expr {$tub_bottom - 0.4}] \
            [expr {$right + 0.4}] [expr {$tub_bottom + 1.03}] \
            [expr {$left - 0.4}] [expr {$tub_top - 1.03}] \
            [expr {$right + 0.4}] [expr {$tub_top + 0.4}] \
            [expr {$left - 0.4}] [expr {$tub_bottom - 0.4}] \
            [expr {$left + 1.03}] [expr {$tub_top + 0.4}] \
            [expr {$right - 1.03}] [expr {$tub_bottom - 0.4}] \
            [expr {$right + 0.4}] [expr {$tub_top + 0.4}]] {
        rect nwell $x1 $y1 $x2 $y2
    }
}

# ==============================================================================
# Slices
# ==============================================================================

for {set slice 1} {$slice <= 3} {incr slice} {
    set x0 [expr {$first_block + ($slice - 1) * $slice_pitch}]
    block    $slice $x0
    unit     $slice $x0
    switches $slice $x0
    tub      $x0
}

# B-side plates of each block onto the next A-side net
for {set slice 1} {$slice <= 2} {incr slice} {
    set x0 [expr {$first_block + ($slice - 1) * $slice_pitch}]
    via2 [expr {$x0 + 2 * $column_pitch + 6.19}] \
        [expr {$block_bottom + 2 * $row_pitch + 2.7}]
}

# ==============================================================================
# Lines and ports
# ==============================================================================

set last_slice [expr {$first_block + 2 * $slice_pitch}]
set room_right [expr {$last_slice + $tub_room}]
set last_mu    [expr {$last_slice + $pull_up_offset}]
set last_mk    [expr {$last_mu + $pull_up_length / 2.0 + 3.705}]
set cell_width [expr {max($first_block + 2 * $slice_pitch + $block_width \
                          + 0.6, $last_mk + $pull_down_length / 2.0 + 1.35)}]

# vdd and the controls drop to the bottom edge between the last tub and
# the last pull-up
set line_start [expr {$first_block + $switch_x - 0.9}]
set drop_vdd   [expr {$room_right + 2.0}]
set line_end   [expr {$last_mu - $pull_up_length / 2.0 - 0.525 + 0.16}]
foreach {line x2} [list \
        $line_vdd   $line_end \
        $line_hold  [expr {$drop_vdd + 0.96}] \
        $line_dummy [expr {$drop_vdd + 1.76}] \
        $line_close [expr {$last_mu + 0.16}] \
        $line_open  [expr {$last_mk + 0.16}]] {
    rect metal2 $line_start [expr {$line - 0.16}] $x2 [expr {$line + 0.16}]
}

foreach {name x line} [list \
        vdd        $drop_vdd                 $line_vdd \
        hold       [expr {$drop_vdd + 0.8}]  $line_hold \
        dummy      [expr {$drop_vdd + 1.6}]  $line_dummy \
        close_b    [expr {$drop_vdd + 2.4}]  $line_close \
        open_pulse [expr {$drop_vdd + 3.2}]  $line_open] {
    line_via2 $x $line
    pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $line
}

# guard pins under their tubs
for {set slice 1} {$slice <= 3} {incr slice} {
    set x [expr {$first_block + ($slice - 1) * $slice_pitch + $switch_x - 0.7}]
    pin vg$slice metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $guard_via
}

# substrate tap on vss along the bottom edge
rect psd    0.3  0.15 [expr {$cell_width - 0.3}]  0.75
rect psc    0.42 0.27 [expr {$cell_width - 0.42}] 0.44
rect locali 0.3  0.23 [expr {$cell_width - 0.3}]  0.71
rect mcon   0.5  0.5  [expr {$cell_width - 0.5}]  0.67
pin vss metal1 0.3 0.0 [expr {$cell_width - 0.3}] 0.75

# a on the A-side net of unit 1, b on the B-side plates of unit 3
set y1 [expr {$block_bottom + 2 * $row_pitch + 2.54}]
pin a metal2 0 $y1 0.5 [expr {$y1 + 0.32}]
rect metal2 0 $y1 $first_block [expr {$y1 + 0.32}]
set x1 [expr {$first_block + 2 * $slice_pitch + $block_width}]
set y1 [expr {$block_bottom + 2 * $row_pitch + 2.2}]
rect metal3 [expr {$x1 - 0.1}] $y1 $cell_width [expr {$y1 + 1.0}]
pin b metal3 [expr {$cell_width - 0.5}] $y1 $cell_width [expr {$y1 + 1.0}]

# ==============================================================================
# Output
# ==============================================================================

select top cell
puts "qfg_resistor bbox [box values]"
gds write qfg_resistor
quit -noprompt
