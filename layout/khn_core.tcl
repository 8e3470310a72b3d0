# ==============================================================================
# khn_core.tcl   Layout of both tuned integrators
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Every coordinate is in um.

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via of one kind centred on (x, y), with both metals around it
proc via {kind x y {size 0.8}} {
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.2}]
    switch $kind {
        via1 { set lower m1; set upper m2 }
        via2 { set lower m2; set upper m3 }
        via3 { set lower m3; set upper m4 }
        via4 { set lower m4; set upper m5; set pad [expr {$half + 0.4}] }
    }
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Stacked vias from one metal up to another, centred on (x, y)
proc stack {x y from to} {
    set kinds {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds [expr {$level - 1}]] $x $y [expr {$level == 4 ? 1.2 : 0.4}]
    }
}

proc mim {name x y w l} {
    box [um $x] [um $y] [um $x] [um $y]
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p

    # flattened, because a via4 over the top plate of a subcell is an
    # overlap of contacts between cells
    flatten -doinplace $name
}

# ------------------------------------------------------------------------------
# C_int array
# ------------------------------------------------------------------------------
# Sixteen 17.5 um units, A for integrator 1 (x1 over bp) and B for
# integrator 2 (x2 over lp), in rows ABBA, BAAB, BAAB, ABBA inside a ring
# of narrow dummies whose plates are shorted to vss. Top plates reach their
# net through met5 straps along each row (x2 low, x1 high). Bottom plates
# drop from the met4 strip on each unit's right edge into the channel below
# the row: B onto an lp track on met3, A past it onto a bp track on met2.
# All four nets leave on the left, on buses in the order x2 (met4), x1
# (met5), bp (met2) and lp (met3) from the array outward, so no bus crosses
# another on its own layer.

set unit        17.5
set unit_width  [expr {$unit + 1.86}]
set unit_height [expr {$unit + 0.4}]
set column_gap  1.5
set channel     5.0
set dummy       3.0
set pattern     {{A B B A} {B A A B} {B A A B} {A B B A}}

proc cint_array {x0 y0} {
    global unit unit_width unit_height column_gap channel dummy pattern cint

    set pitch_x [expr {$unit_width + $column_gap}]
    set pitch_y [expr {$unit_height + $channel}]
    set dummy_width [expr {$dummy + 1.86}]
    set dummy_height [expr {$dummy + 0.4}]

    # buses first, then the dummy column, then the units
    set lp_bus $x0
    set bp_bus [expr {$lp_bus + 1.5 + 1.0}]
    set x1_bus [expr {$bp_bus + 1.5 + 1.6}]
    set x2_bus [expr {$x1_bus + 3.0 + 1.8}]
    set ring [expr {$x2_bus + 2.0 + 1.5}]
    set left [expr {$ring + $dummy_width + $column_gap}]
    set right [expr {$left + 4 * $pitch_x - $column_gap}]
    set top [expr {$y0 + $dummy_height + $channel + 4 * $pitch_y - $channel}]
    set bottom [expr {$top - 4 * $pitch_y + $channel}]
    foreach name {lp_bus bp_bus x1_bus x2_bus ring left right top bottom} {
        set cint($name) [set $name]
    }
    set cint(outer_right) [expr {$right + $column_gap + $dummy_width}]
    set cint(outer_top) [expr {$top + $channel + $dummy_height}]

    set count 0
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$top - ($row + 1) * $unit_height - $row * $channel}]
        rect m5 $x1_bus [expr {$y + 10.5}] $right [expr {$y + 13.5}]
        rect m5 [expr {$x2_bus + 0.2}] [expr {$y + 4.0}] $right [expr {$y + 7.0}]
        via via4 [expr {$x2_bus + 1.0}] [expr {$y + 5.5}] 1.2
        for {set column 0} {$column < 4} {incr column} {
            set x [expr {$left + $column * $pitch_x}]
            set net [lindex $pattern $row $column]
            mim cint_[incr count] $x $y $unit $unit

            # top plate
            set centre [expr {$x + 0.2 + $unit / 2.0}]
            if {$net eq "A"} {
                via via4 $centre [expr {$y + 12.0}] 1.6
            } else {
                via via4 $centre [expr {$y + 5.5}] 1.6
            }

            # bottom plate
            set strap_left [expr {$x + $unit + 1.36}]
            set strap_right [expr {$x + $unit + 1.84}]
            set strap_x [expr {($strap_left + $strap_right) / 2.0}]
            if {$net eq "A"} {
                rect m4 $strap_left [expr {$y - 3.9}] $strap_right [expr {$y + 0.1}]
                via via3 $strap_x [expr {$y - 3.5}] 0.4
                via via2 $strap_x [expr {$y - 3.5}] 0.4
            } else {
                rect m4 $strap_left [expr {$y - 2.2}] $strap_right [expr {$y + 0.1}]
                via via3 $strap_x [expr {$y - 1.8}] 0.4
            }
        }

        # channel tracks below the row
        rect m3 $lp_bus [expr {$y - 2.2}] $right [expr {$y - 1.4}]
        rect m2 $bp_bus [expr {$y - 3.9}] $right [expr {$y - 3.1}]
    }

    # buses
    rect m3 $lp_bus [expr {$bottom - 2.2}] [expr {$lp_bus + 1.5}] $top
    rect m2 $bp_bus [expr {$bottom - 3.9}] [expr {$bp_bus + 1.5}] $top
    rect m5 $x1_bus $bottom [expr {$x1_bus + 3.0}] $top
    rect m4 $x2_bus $bottom [expr {$x2_bus + 2.0}] $top

    # dummy ring
    set dummies {}
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$top - ($row + 1) * $unit_height - $row * $channel}]
        lappend dummies [list $ring $y $dummy $unit]
        lappend dummies [list [expr {$right + $column_gap}] $y $dummy $unit]
    }
    set y_high [expr {$top + $channel}]
    set y_low [expr {$bottom - $channel - $dummy_height}]
    foreach y [list $y_high $y_low] {
        lappend dummies [list $ring $y $dummy $dummy]
        for {set column 0} {$column < 4} {incr column} {
            lappend dummies [list [expr {$left + $column * $pitch_x}] $y $unit $dummy]
        }
        lappend dummies [list [expr {$right + $column_gap}] $y $dummy $dummy]
    }

    # vss on met1: a strap along every channel and one down each side
    set straps {}
    set strap_left [expr {$ring - 0.5}]
    set strap_right [expr {$cint(outer_right) + 0.5}]
    for {set row 0} {$row <= 4} {incr row} {
        set y [expr {$top - $row * $pitch_y + $channel / 2.0 + 0.2}]
        lappend straps $y
        rect m1 $strap_left [expr {$y - 0.4}] $strap_right [expr {$y + 0.4}]
    }
    rect m1 $strap_left [lindex $straps end] [expr {$strap_left + 1.0}] [lindex $straps 0]
    rect m1 [expr {$strap_right - 1.0}] [lindex $straps end] $strap_right [lindex $straps 0]
    set cint(vss_right) $strap_right
    set cint(vss_top) [lindex $straps 0]
    set cint(vss_bottom) [lindex $straps end]

    # each dummy: top plate shorted to its bottom strip, plates down to the
    # nearest met1 strap
    set count 0
    foreach entry $dummies {
        lassign $entry x y w l
        mim cint_dummy_[incr count] $x $y $w $l
        rect m4 [expr {$x + $w - 0.5}] [expr {$y + 1.0}] [expr {$x + $w + 1.84}] [expr {$y + 2.0}]
        set via_x [expr {$x + $w + 0.78}]
        set via_y [expr {$y + ($l + 0.4) / 2.0}]
        via via2 $via_x $via_y 0.4
        via via1 $via_x $via_y 0.4
        set nearest [lindex $straps 0]
        foreach strap $straps {
            if {abs($strap - $via_y) < abs($nearest - $via_y)} {
                set nearest $strap
            }
        }
        rect m1 [expr {$via_x - 0.3}] [expr {min($via_y, $nearest)}] [expr {$via_x + 0.3}] [expr {max($via_y, $nearest)}]
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Left to right: the two QFG resistors side by side over the OTA column,
# then the buses and the C_int array. The OTAs are mirrored about their
# shared vss rail, integrator 1 above. Cell sizes and pins are those of
# layout/qfg_resistor.tcl and layout/miller_ota.tcl.

set ota_width    105.0
set ota_height   25.0
set qfg_width    72.54
set qfg_height   48.065
set qfg_gap      4.0
set ota_gap      6.0
set channel_qfg  9.6
set ring_width   1.0
set margin       1.0

set x0 [expr {$ring_width + $margin}]
set y0 [expr {$ring_width + $margin}]

set qfg1_x $x0
set qfg2_x [expr {$x0 + $qfg_width + $qfg_gap}]
set column_right [expr {$qfg2_x + $qfg_width}]
set ota_x [expr {$column_right - $ota_width}]
set ota2_y $y0
set ota1_y [expr {$y0 + $ota_height}]
set qfg_y [expr {$ota1_y + $ota_height + $channel_qfg}]
set array_x [expr {$column_right + $ota_gap}]

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

gds read ../../build/gds/miller_ota.gds
gds read ../../build/gds/qfg_resistor.gds
load khn_core

box [um $ota_x] [um $ota1_y] [um $ota_x] [um $ota1_y]
getcell miller_ota
identify xa1
box [um $ota_x] [um $ota2_y] [um $ota_x] [um $ota2_y]
getcell miller_ota v
identify xa2
box [um $qfg1_x] [um $qfg_y] [um $qfg1_x] [um $qfg_y]
getcell qfg_resistor
identify xr1
box [um $qfg2_x] [um $qfg_y] [um $qfg2_x] [um $qfg_y]
getcell qfg_resistor
identify xr2

cint_array $array_x $y0

# ------------------------------------------------------------------------------
# OTA pins at the right edge
# ------------------------------------------------------------------------------
# OTA pin heights from the cell's own origin; the lower OTA is flipped.

proc ota_y {base offset flipped} {
    global ota_height
    if {$flipped} {
        return [expr {$base + $ota_height - $offset}]
    }
    return [expr {$base + $offset}]
}

set edge $column_right
set inn_1 [ota_y $ota1_y 12.475 0]
set inp_1 [ota_y $ota1_y 6.925 0]
set inn_2 [ota_y $ota2_y 12.475 1]
set inp_2 [ota_y $ota2_y 6.925 1]

# both buses reach down to the lower OTA
rect m3 $cint(lp_bus) [expr {$y0 + 3.0}] [expr {$cint(lp_bus) + 1.5}] $cint(top)
rect m2 $cint(bp_bus) [expr {$y0 + 3.0}] [expr {$cint(bp_bus) + 1.5}] $cint(top)
rect m5 $cint(x1_bus) [expr {$y0 + 3.0}] [expr {$cint(x1_bus) + 3.0}] $cint(top)
rect m4 $cint(x2_bus) [expr {$y0 + 3.0}] [expr {$cint(x2_bus) + 2.0}] $cint(top)

# inn of integrator 1 up to met5 and across to x1
rect m2 [expr {$edge - 0.3}] [expr {$inn_1 - 0.16}] [expr {$edge + 2.4}] [expr {$inn_1 + 0.16}]
stack [expr {$edge + 2.0}] $inn_1 2 5
rect m5 [expr {$edge + 1.2}] [expr {$inn_1 - 1.0}] [expr {$cint(x1_bus) + 1.0}] [expr {$inn_1 + 1.0}]

# inn of integrator 2 up to met4 and across to x2
rect m2 [expr {$edge - 0.3}] [expr {$inn_2 - 0.16}] [expr {$edge + 2.4}] [expr {$inn_2 + 0.16}]
stack [expr {$edge + 2.0}] $inn_2 2 4
rect m4 [expr {$edge + 1.6}] [expr {$inn_2 - 0.4}] [expr {$cint(x2_bus) + 1.0}] [expr {$inn_2 + 0.4}]

# both inp on one vcm line, brought down to the bottom edge
set vcm_x [expr {$edge + 4.0}]
rect m2 [expr {$edge - 0.3}] [expr {$inp_1 - 0.16}] [expr {$vcm_x + 0.3}] [expr {$inp_1 + 0.16}]
rect m2 [expr {$edge - 0.3}] [expr {$inp_2 - 0.16}] [expr {$vcm_x + 0.3}] [expr {$inp_2 + 0.16}]
rect m2 [expr {$vcm_x - 0.3}] 0 [expr {$vcm_x + 0.3}] [expr {$inp_1 + 0.16}]
pin vcm m2 [expr {$vcm_x - 0.3}] 0 [expr {$vcm_x + 0.3}] 0.6

# out of integrator 1 down to met2 and across to bp
set out_1 [ota_y $ota1_y 19.5 0]
rect m3 [expr {$edge - 0.7}] [expr {$out_1 - 0.4}] [expr {$edge + 1.0}] [expr {$out_1 + 0.4}]
via via2 [expr {$edge + 0.6}] $out_1 0.4
rect m2 [expr {$edge + 0.2}] [expr {$out_1 - 0.4}] [expr {$cint(bp_bus) + 1.0}] [expr {$out_1 + 0.4}]

# out of integrator 2 straight across to lp on met3
set out_2 [ota_y $ota2_y 10.0 1]
rect m3 [expr {$edge - 0.7}] [expr {$out_2 - 0.4}] [expr {$cint(lp_bus) + 1.0}] [expr {$out_2 + 0.4}]

# ------------------------------------------------------------------------------
# OTA pins and rails at the left edge
# ------------------------------------------------------------------------------

set ib_1 [ota_y $ota1_y 5.575 0]
set ib_2 [ota_y $ota2_y 5.575 1]
rect m2 0.5 [expr {$ib_1 - 0.16}] [expr {$ota_x + 0.3}] [expr {$ib_1 + 0.16}]
pin ib_int1 m2 0.5 [expr {$ib_1 - 0.16}] 1.5 [expr {$ib_1 + 0.16}]
rect m2 0.5 [expr {$ib_2 - 0.16}] [expr {$ota_x + 0.3}] [expr {$ib_2 + 0.16}]
pin ib_int2 m2 0.5 [expr {$ib_2 - 0.16}] 1.5 [expr {$ib_2 + 0.16}]

# shared vss rail to the guard ring
rect m1 0.5 [expr {$ota1_y - 0.6}] [expr {$ota_x + 0.5}] [expr {$ota1_y + 0.6}]

# vdd rails of both OTAs joined on met3 at the left end
set vdd_x [expr {$ota_x - 2.0}]
set vdd_top [expr {$ota1_y + $ota_height - 0.375}]
set vdd_bottom [expr {$ota2_y + 0.375}]
rect m1 [expr {$vdd_x - 0.5}] [expr {$vdd_top - 0.375}] [expr {$ota_x + 0.5}] [expr {$vdd_top + 0.375}]
rect m1 [expr {$vdd_x - 0.5}] [expr {$vdd_bottom - 0.375}] [expr {$ota_x + 0.5}] [expr {$vdd_bottom + 0.375}]
stack $vdd_x $vdd_top 1 3
stack $vdd_x $vdd_bottom 1 3
rect m3 [expr {$vdd_x - 0.5}] $vdd_bottom [expr {$vdd_x + 0.5}] $vdd_top
pin vdd m3 [expr {$vdd_x - 0.5}] [expr {$vdd_bottom + 5.0}] [expr {$vdd_x + 0.5}] [expr {$vdd_bottom + 6.0}]

# ------------------------------------------------------------------------------
# QFG resistors
# ------------------------------------------------------------------------------
# Pins from the cell's own origin: a (met2) and b (met3) at mid height,
# vg1 to vg3 under their tubs and vdd and the four controls (met3) on the
# bottom edge, vss (met1) along it. From the OTA up, the channel holds the
# vdd landings, the guard tracks, bp, the controls and, over them, x1.

set pin_y [expr {$qfg_y + 24.45}]
set ota_top [expr {$ota1_y + $ota_height}]
set track_vdd [expr {$ota_top + 1.0}]
set guard_bottom [expr {$ota_top + 1.55}]
set plane_top [expr {$ota_top + 6.8}]
set track_bp [expr {$ota_top + 7.35}]
set stack_x1 [expr {$ota_top + 8.2}]
set track_x1 [expr {$ota_top + 6.6}]
set gap_x1 [expr {$qfg1_x + $qfg_width + 1.0}]
set gap_bp [expr {$qfg2_x - 1.0}]

# Minimum via2 that fits a 0.37 um met2 track, with a via3 above it for
# top 4, where the met3 pad is widened to its minimum area
proc small_via {x y {top 3}} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$top == 3} {
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    } else {
        rect m3 [expr {$x - 0.32}] [expr {$y - 0.2}] [expr {$x + 0.32}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    }
}

# hp on the left edge
rect m2 0.5 [expr {$pin_y - 0.16}] [expr {$qfg1_x + 0.3}] [expr {$pin_y + 0.16}]
pin hp m2 0.5 [expr {$pin_y - 0.16}] 1.5 [expr {$pin_y + 0.16}]

# x1: b of resistor 1 down the gap, then across on met5 over the vss plane
rect m3 [expr {$qfg1_x + $qfg_width - 0.3}] [expr {$pin_y - 0.5}] [expr {$gap_x1 + 0.4}] [expr {$pin_y + 0.5}]
rect m3 [expr {$gap_x1 - 0.4}] $stack_x1 [expr {$gap_x1 + 0.4}] [expr {$pin_y + 0.5}]
stack $gap_x1 $stack_x1 3 5
rect m5 [expr {$gap_x1 - 1.0}] [expr {$track_x1 - 0.8}] [expr {$cint(x1_bus) + 1.0}] [expr {$track_x1 + 0.8}]

# bp: along the channel on met2 and up the gap into a of resistor 2
rect m2 [expr {$gap_bp - 0.2}] [expr {$track_bp - 0.2}] [expr {$cint(bp_bus) + 1.0}] [expr {$track_bp + 0.2}]
rect m2 [expr {$gap_bp - 0.3}] [expr {$track_bp - 0.2}] [expr {$gap_bp + 0.3}] [expr {$pin_y + 0.16}]
rect m2 [expr {$gap_bp - 0.3}] [expr {$pin_y - 0.16}] [expr {$qfg2_x + 0.3}] [expr {$pin_y + 0.16}]

# x2: b of resistor 2 up to met4 and across to x2
rect m3 [expr {$column_right - 0.3}] [expr {$pin_y - 0.5}] [expr {$column_right + 2.4}] [expr {$pin_y + 0.5}]
stack [expr {$column_right + 2.0}] $pin_y 3 4
rect m4 [expr {$column_right + 1.6}] [expr {$pin_y - 0.4}] [expr {$cint(x2_bus) + 1.0}] [expr {$pin_y + 0.4}]

# Controls and vdd of both resistors. Each control runs on its own met1
# track above bp and rises on met3 into both cells' pins. vdd crosses the guard
# tracks on met3 and steps down to the OTA's rail 1.0 um above it, where
# met3 still clears the Cc plates (capm.11).
proc control_via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
set controls {hold 0.35 63.84 dummy 0.8 64.64 close_b 1.25 65.44 open_pulse 1.7 66.24}
foreach {name depth offset} $controls {
    set track [expr {$qfg_y - $depth}]
    rect m1 1.5 [expr {$track - 0.15}] [expr {$qfg2_x + $offset + 0.3}] [expr {$track + 0.15}]
    pin $name m1 2.0 [expr {$track - 0.15}] 3.0 [expr {$track + 0.15}]
    foreach x [list $qfg1_x $qfg2_x] {
        set drop [expr {$x + $offset}]
        control_via $drop $track
        rect m3 [expr {$drop - 0.2}] $track [expr {$drop + 0.2}] [expr {$qfg_y + 0.3}]
    }
}
foreach x [list $qfg1_x $qfg2_x] {
    set pin_vdd [expr {$x + 63.04}]
    rect m3 [expr {$pin_vdd - 0.2}] $track_vdd [expr {$pin_vdd + 0.2}] [expr {$qfg_y + 0.3}]
    stack $pin_vdd $track_vdd 1 3
    rect m1 [expr {$pin_vdd - 0.3}] [expr {$ota_top - 0.5}] [expr {$pin_vdd + 0.3}] $track_vdd
}

# Guard tracks
# Each guard node runs on a met2 track between vss shields, under a vss
# plane on met4, from the left edge to one common end past the last drop,
# so the six nodes carry the same wire. Tracks of equal gate are
# neighbours, listed from the bottom. The drops are met3, and a strip of
# the plane covers each up to the resistor, since x1 passes over those of
# resistor 2.
set guard_pins {2.5 26.68 50.86}
set guard_order {2 3 1 3 2 2 1 2 2 1 1 1}
set guard_end [expr {$qfg2_x + [lindex $guard_pins end] + 1.0}]
set shield_end [expr {$guard_end + 0.3}]

# track heights; the outer shields are 0.4 um wide to take the plane's vias
set y $guard_bottom
set shields [list [list $y [expr {$y + 0.4}]]]
set y [expr {$y + 0.4}]
foreach {resistor gate} $guard_order {
    set track [expr {$y + 0.14 + 0.185}]
    set track_y(r${resistor}vg$gate) $track
    set y [expr {$track + 0.185 + 0.14}]
    set width [expr {[llength $shields] == 6 ? 0.4 : 0.14}]
    lappend shields [list $y [expr {$y + $width}]]
    set y [expr {$y + $width}]
}

# shields, tied to the guard ring at the left edge
foreach shield $shields {
    lassign $shield y1 y2
    rect m2 0.2 $y1 $shield_end $y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect m1 0.19 [expr {$y - 0.16}] 0.51 [expr {$y + 0.16}]
    rect m2 0.19 [expr {$y - 0.16}] 0.51 [expr {$y + 0.16}]
    rect via1 0.22 [expr {$y - 0.13}] 0.48 [expr {$y + 0.13}]
}

# plane, tied to the bottom shield
rect m4 0.5 $guard_bottom $shield_end $plane_top
set y [expr {$guard_bottom + 0.2}]
foreach x {15.0 40.0 70.0 95.0 118.0} {
    small_via $x $y 4
}

# tracks, pins and drops
foreach {resistor gate} $guard_order {
    set x [expr {[set qfg${resistor}_x] + [lindex $guard_pins [expr {$gate - 1}]]}]
    set y $track_y(r${resistor}vg$gate)
    rect m2 0.9 [expr {$y - 0.185}] $guard_end [expr {$y + 0.185}]
    pin r${resistor}vg$gate m2 0.9 [expr {$y - 0.185}] 1.9 [expr {$y + 0.185}]
    small_via $x $y
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$qfg_y + 0.3}]
    rect m4 [expr {$x - 0.5}] $guard_bottom [expr {$x + 0.5}] $qfg_y
}

# vss strips of both resistors to the guard ring
rect m1 0.5 $qfg_y $column_right [expr {$qfg_y + 0.75}]

# ------------------------------------------------------------------------------
# Array ports and guard ring
# ------------------------------------------------------------------------------

pin bp m2 $cint(bp_bus) [expr {$y0 + 3.0}] [expr {$cint(bp_bus) + 1.5}] [expr {$y0 + 4.0}]
pin lp m3 $cint(lp_bus) [expr {$y0 + 3.0}] [expr {$cint(lp_bus) + 1.5}] [expr {$y0 + 4.0}]

set core_right [expr {$cint(outer_right) + $margin + $ring_width}]
set core_top [expr {max($qfg_y + $qfg_height, $cint(outer_top)) + $margin + $ring_width}]
foreach y [list $cint(vss_top) $cint(vss_bottom)] {
    rect m1 $cint(vss_right) [expr {$y - 0.4}] [expr {$core_right - 0.5}] [expr {$y + 0.4}]
}

proc guard_ring {x1 y1 x2 y2} {
    frame psd $x1 $y1 $x2 $y2 1.0
    frame psc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}] 0.5
    frame li $x1 $y1 $x2 $y2 1.0
    frame mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}] 0.4
    frame m1 $x1 $y1 $x2 $y2 1.0
}
guard_ring 0 0 $core_right $core_top
pin vss m1 0 [expr {$core_top / 2.0}] 1.0 [expr {$core_top / 2.0 + 1.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts [format "khn_core %.2f x %.2f um" $core_right $core_top]
gds write khn_core
quit -noprompt
