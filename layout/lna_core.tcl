# DUBLA LNA core, drawn with the kit's device generators and explicit wiring

# Coordinates are in um, rounded to the 5 nm grid
proc snapped {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

# Via of level 1 (m1-m2), 2 (m2-m3) or 3 (m3-m4), with its two metals around it
proc via {level x1 y1 x2 y2} {
    set lower [lindex {li m1 m2 m3 m4} $level]
    set upper [lindex {li m2 m3 m4 m5} $level]
    rect $lower [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect $upper [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via$level $x1 $y1 $x2 $y2
}

# Stack of vias from m1 up to m3 or m4 over one spot
proc stack {top x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    for {set level 1} {$level < $top} {incr level} {
        via $level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [snapped $x]um [snapped $y]um
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name c $layer
    port make
}

# Start from empty cells: load would otherwise read and add to a previous run's views
foreach view [glob -nocomplain lna_core.mag lna_core_*.mag] {
    file delete $view
}

# Device cells
proc device {cell generator parameters} {
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    save $cell
}

# Every transistor finger is 5 um wide, so group width follows nf alone
foreach nf {1 2 3 4} {
    device lna_core_nfet$nf sky130_fd_pr__nfet_01v8 [list w 5 l 0.15 nf $nf guard 0]
}
device lna_core_rg sky130_fd_pr__res_high_po_0p35 {w 0.35 l 17.6 guard 0}
device lna_core_rc2 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 26 guard 0}
device lna_core_mim30 sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}
device lna_core_mim70 sky130_fd_pr__cap_mim_m3_1 {w 70 l 70}

# Core switch devices, each in its own guard ring
device lna_core_header sky130_fd_pr__pfet_01v8 {w 5 l 0.15 nf 4 guard 1}
device lna_core_inverter_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 1}
device lna_core_inverter_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 1}
device lna_core_mirror_off sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 1 guard 1}
device lna_core_cascode_off sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 1}

load lna_core
box values 0 0 0 0

# Finger geometry of the generator
set pitch 0.48
set gap 1.0
set diff_half 2.5
set pad_low 2.66
set pad_high 2.89
proc group_half {nf} { return [expr {$nf * 0.24 + 0.145}] }

# Rows and buses (y)
set row2 11.5
set rail_gp {0.6 1.2}
set rail_gn {-1.2 -0.6}
set rail_ibias {-9.3 -8.5}
set source_upper {-5.4 -3.6}
set source_lower {-7.9 -6.1}
set bus_dp {3.4 5.2}
set bus_dn {5.8 7.6}
set out_lower {14.9 16.7}
set out_upper {17.3 19.1}

# Input and cascode rows
# M1 groups from the axis outwards; the left half is the mirror image.
# Pairs of 2-finger units in the order ABBA ABBA... merge where two equal
# letters meet, so the row is A2 B4 A4 ... B4 A4 B2 | M3 | B2 A4 B4 ... A2.
set half_row {{n 2}}
for {set i 0} {$i < 7} {incr i} {
    lappend half_row {p 4} {n 4}
}
lappend half_row {p 2}

set groups {}
set edge [expr {0.865 + $gap + 2 * 0.385 + $gap}]
foreach entry $half_row {
    lassign $entry side nf
    set half [group_half $nf]
    set center [expr {$edge + $half}]
    lappend groups [list $side $nf $center 1]
    lappend groups [list $side $nf [expr {-$center}] -1]
    set edge [expr {$center + $half + $gap}]
}
set row_edge [expr {$edge - $gap + 0.7}]
set outer_diff [expr {$edge - $gap}]

proc bus_for {kind side direction} {
    # sources: sp below sn on the left, swapped on the right; outputs the other way round
    global source_upper source_lower out_upper out_lower
    set low [expr {($side eq "p") == ($direction < 0)}]
    if {$kind eq "out"} { set low [expr {!$low}] }
    if {$kind eq "source"} {
        return [expr {$low ? $source_lower : $source_upper}]
    }
    return [expr {$low ? $out_lower : $out_upper}]
}

# One contact column of a group: via1 on the end of the finger that faces
# the column's way out, then an m2 strip to y_end, with a via2 onto the bus
# (y1, y2) when one is given. The via and m2 stay on one end of the finger
# because source and drain strips side by side along the whole finger added
# about 80 fF between sp and dp.
proc column {x y_row end y_end {bus ""}} {
    set sign [expr {$end eq "high" ? 1 : -1}]
    set near [expr {$y_row + $sign * 1.3}]
    set far [expr {$y_row + $sign * 2.3}]
    rect m1 [expr {$x - 0.145}] [expr {min($near, $far) - 0.2}] [expr {$x + 0.145}] [expr {max($near, $far) + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]
    set low [expr {min($near, $far, $y_end) - 0.1}]
    set high [expr {max($near, $far, $y_end) + 0.1}]
    if {$y_end < $y_row && $end eq "low"} { set low $y_end }
    if {$y_end > $y_row && $end eq "high"} { set high $y_end }
    rect m2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    if {$bus ne ""} {
        lassign $bus y1 y2
        rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.1}] [expr {$x + 0.14}] [expr {$y2 - 0.1}]
    }
}

set reach(dp) 0
set reach(dn) 0
set reach(gp) 0
set reach(gn) 0
foreach group $groups {
    lassign $group side nf x0 direction
    set half [group_half $nf]

    # input device M1$side
    place lna_core_nfet$nf $x0 0
    set strip [expr {$x0 + $direction * ($half + 0.375)}]
    set inner [expr {$x0 - $direction * $half}]
    rect m1 [expr {min($inner, $strip)}] $pad_low [expr {max($inner, $strip)}] $pad_high
    rect m1 [expr {min($inner, $strip)}] -$pad_high [expr {max($inner, $strip)}] -$pad_low
    rect m1 [expr {$strip - 0.175}] -$pad_high [expr {$strip + 0.175}] $pad_high
    set rail [expr {$side eq "p" ? $rail_gp : $rail_gn}]
    set rail_y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    stack 3 $strip $rail_y 0.3
    via 3 [expr {$strip - 0.2}] [expr {$rail_y - 0.2}] [expr {$strip + 0.2}] [expr {$rail_y + 0.2}]
    set reach(g$side) [expr {max($reach(g$side), abs($strip) + 0.3)}]

    set source_bus [bus_for source $side $direction]
    set drain_bus [expr {$side eq "p" ? $bus_dp : $bus_dn}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            column $x 0 low [lindex $source_bus 0] $source_bus
        } else {
            column $x 0 high [lindex $drain_bus 1] $drain_bus
            set reach(d$side) [expr {max($reach(d$side), abs($x) + 0.4)}]
        }
    }

    # cascode M2$side above it, half the fingers; a single finger keeps
    # its source on the outer side
    set nf2 [expr {$nf / 2}]
    place lna_core_nfet$nf2 $x0 $row2
    set out_bus [bus_for out $side $direction]
    for {set k 0} {$k <= $nf2} {incr k} {
        set x [expr {$x0 + ($k - $nf2 / 2.0) * $pitch}]
        if {$nf2 == 1} {
            set is_source [expr {($k == 1) == ($direction > 0)}]
        } else {
            set is_source [expr {$k % 2 == 0}]
        }
        if {$is_source} {
            if {$nf2 == 1} {
                # lands on the M1 drain strip below, which carries the via2
                column $x $row2 low [lindex $drain_bus 0]
                lassign $drain_bus y1 y2
                rect m2 [expr {min($x, $x0) - 0.13}] $y1 [expr {max($x, $x0) + 0.13}] $y2
            } else {
                column $x $row2 low [lindex $drain_bus 0] $drain_bus
            }
        } else {
            column $x $row2 high [lindex $out_bus 1] $out_bus
        }
    }
}

# Cascode gates (vcas): straps along the whole row, joined at both ends
set strap_end [expr {$outer_diff + 0.55}]
rect m1 -$strap_end [expr {$row2 + $pad_low}] $strap_end [expr {$row2 + $pad_high}]
rect m1 -$strap_end [expr {$row2 - $pad_high}] $strap_end [expr {$row2 - $pad_low}]
foreach direction {-1 1} {
    set x [expr {$direction * ($outer_diff + 0.375)}]
    rect m1 [expr {$x - 0.175}] [expr {$row2 - $pad_high}] [expr {$x + 0.175}] [expr {$row2 + $pad_high}]
}

# Mirror M3 at the axis with a shorted dummy finger each side
set ring_low -10.6
set ring_high 20.4
set ring_width 0.8
place lna_core_nfet3 0 0
rect m1 -0.865 $pad_low 0.865 $pad_high
rect m1 -0.865 -$pad_high 0.865 -$pad_low
foreach k {0 1 2 3} {
    set x [expr {($k - 1.5) * $pitch}]
    if {$k % 2 == 0} {
        column $x 0 low [expr {$ring_low + 0.4}]
        via 1 [expr {$x - 0.13}] [expr {$ring_low + 0.25}] [expr {$x + 0.13}] [expr {$ring_low + 0.55}]
    } else {
        rect m1 [expr {$x - 0.145}] -$pad_high [expr {$x + 0.145}] $pad_high
        column $x 0 low [lindex $rail_ibias 0] $rail_ibias
    }
}
foreach x {-2.25 2.25} {
    place lna_core_nfet1 $x 0
    rect m1 [expr {$x - 0.385}] -$pad_high [expr {$x + 0.385}] $pad_high
    column $x 0 low [expr {$ring_low + 0.4}]
    via 1 [expr {$x - 0.13}] [expr {$ring_low + 0.25}] [expr {$x + 0.13}] [expr {$ring_low + 0.55}]
}

# Substrate ring around the pair (vss)
set ring_x [expr {$outer_diff + 2.0}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inset 0.23
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}
set ring_outer [expr {$ring_x + $ring_width}]
ring_side -$ring_outer $ring_low $ring_outer [expr {$ring_low + $ring_width}]
ring_side -$ring_outer [expr {$ring_high - $ring_width}] $ring_outer $ring_high
ring_side -$ring_outer $ring_low -$ring_x $ring_high
ring_side $ring_x $ring_low $ring_outer $ring_high

# Buses on m3. sp/sn and outp/outn change places at the axis, so both nets
# of a pair see the same wiring; the net on the jog stays on m3 and the
# other one crosses over it on m4.
proc crossed_buses {jog other lower upper reach} {
    lassign $lower l1 l2
    lassign $upper u1 u2
    rect m3 -$reach $l1 0.6 $l2
    rect m3 -0.6 $l1 0.6 $u2
    rect m3 -0.6 $u1 $reach $u2
    rect m3 -$reach $u1 -1.4 $u2
    rect m3 1.4 $l1 $reach $l2
    rect via3 -2.1 [expr {$u1 + 0.1}] -1.5 [expr {$u2 - 0.1}]
    rect via3 1.5 [expr {$l1 + 0.1}] 2.1 [expr {$l2 - 0.1}]
    rect m4 -2.2 $u1 2.2 $u2
    rect m4 1.4 $l1 2.2 $u2
}
set bus_reach [expr {$outer_diff + 0.3}]
crossed_buses sp sn $source_lower $source_upper $bus_reach
crossed_buses outn outp $out_lower $out_upper $bus_reach
rect m3 -$reach(dp) [lindex $bus_dp 0] $reach(dp) [lindex $bus_dp 1]
rect m3 -$reach(dn) [lindex $bus_dn 0] $reach(dn) [lindex $bus_dn 1]

# Gate rails on m4 along the middle of the input row, clear of the m2
# strips and of the m3 buses, out to the DC block top plates. Each rail
# dips to m3 under the ibias riser. ibias runs below the source buses.
set block_x 95.5
set cap_x 77.5
set riser_x 58.0
foreach direction {-1 1} side {p n} {
    set rail [expr {$side eq "p" ? $rail_gp : $rail_gn}]
    lassign $rail y1 y2
    set plate [expr {$direction * 63.0}]
    set dip_outer [expr {$direction * 59.8}]
    set dip_inner [expr {$direction * 56.75}]
    set reach_outer [expr {$dip_outer - $direction * 0.3}]
    set reach_inner [expr {$dip_inner + $direction * 0.3}]
    rect m4 [expr {min($plate, $reach_outer)}] $y1 [expr {max($plate, $reach_outer)}] $y2
    rect m3 [expr {min($dip_outer, $dip_inner) - 0.45}] $y1 [expr {max($dip_outer, $dip_inner) + 0.45}] $y2
    foreach x [list $dip_outer $dip_inner] {
        rect via3 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    }
    rect m4 [expr {min($reach_inner, -$direction * $reach(g$side))}] $y1 [expr {max($reach_inner, -$direction * $reach(g$side))}] $y2
}
rect m3 [expr {-$riser_x - 0.6}] [lindex $rail_ibias 0] [expr {$riser_x + 0.6}] [lindex $rail_ibias 1]

# DC blocks, top plate on the gate and bottom plate on rf: the m3 bottom
# plate carries about 15 fF to the substrate, which the board side takes
# far more easily than the gate. Gate resistors and the ibias risers.
place lna_core_mim30 -$cap_x 0 h
place lna_core_mim30 $cap_x 0
set rg_y -12.0
foreach direction {-1 1} {
    set x [expr {$direction * 60.0}]
    set riser [expr {$direction * $riser_x}]
    place lna_core_rg $x $rg_y
    set top_pad [expr {$rg_y + 9.8}]
    set bottom_pad [expr {$rg_y - 9.8}]
    stack 3 $x $top_pad
    set rail [expr {$direction < 0 ? $rail_gp : $rail_gn}]
    rect m3 [expr {$x - 0.3}] [expr {$top_pad - 0.3}] [expr {$x + 0.3}] [lindex $rail 1]
    stack 4 $x $bottom_pad
    rect m4 [expr {min($x, $riser) - 0.3}] [expr {$bottom_pad - 0.3}] [expr {max($x, $riser) + 0.3}] [expr {$bottom_pad + 0.3}]
    set riser_top [expr {$direction < 0 ? 30.0 : -8.4}]
    rect m4 [expr {$riser - 0.5}] [expr {$bottom_pad - 0.3}] [expr {$riser + 0.5}] $riser_top
    via 3 [expr {$riser - 0.25}] -9.15 [expr {$riser + 0.25}] -8.65
    rect m4 [expr {$direction * ($cap_x + 15.5)}] -1.0 [expr {$direction * $block_x}] 1.0
}

# Bias and cascode decoupling above the DC blocks, decoupling of vdd at the top
set top_caps_y 40.0
place lna_core_mim30 -62.5 $top_caps_y h
place lna_core_mim30 62.5 $top_caps_y
foreach x {-51.0 51.0} {
    rect m3 [expr {$x - 1.0}] [expr {$ring_high - 0.7}] [expr {$x + 1.0}] [expr {$top_caps_y - 15.0}]
    stack 3 $x [expr {$ring_high - 0.4}]
}
set cdec_y 58.5
place lna_core_mim70 0 $cdec_y
rect m3 -1.0 [expr {$ring_high - 0.7}] 1.0 [expr {$cdec_y - 35.0}]
stack 3 0 [expr {$ring_high - 0.4}]

# vcas from the right end of the cascode row up to CCAS
set joiner [expr {$outer_diff + 0.375}]
stack 3 $joiner $row2
rect m3 [expr {$joiner - 0.2}] [expr {$row2 - 0.3}] [expr {$riser_x + 0.3}] [expr {$row2 + 0.3}]
via 3 [expr {$riser_x - 0.25}] [expr {$row2 - 0.25}] [expr {$riser_x + 0.25}] [expr {$row2 + 0.25}]
rect m4 [expr {$riser_x - 0.5}] [expr {$row2 - 0.3}] [expr {$riser_x + 0.5}] [expr {$top_caps_y - 10.0}]

# Outputs rise on m4 beside CDEC to the top edge, where the coils attach
set block_top 97.0
set out_x 42.0
rect m4 [expr {-$out_x - 0.75}] [lindex $out_upper 0] [expr {-$out_x + 0.75}] $block_top
rect via3 [expr {-$out_x - 0.6}] [expr {[lindex $out_upper 0] + 0.1}] [expr {-$out_x + 0.6}] [expr {[lindex $out_upper 1] - 0.1}]
rect m4 [expr {$out_x - 0.75}] [lindex $out_upper 0] [expr {$out_x + 0.75}] $block_top
rect via3 [expr {$out_x - 0.6}] [expr {[lindex $out_upper 0] + 0.1}] [expr {$out_x + 0.6}] [expr {[lindex $out_upper 1] - 0.1}]

# Sources leave at the bottom, on m4 over the ibias rail
set block_bottom -24.0
foreach x {-20.0 20.0} {
    rect m4 [expr {$x - 1.0}] $block_bottom [expr {$x + 1.0}] [lindex $source_lower 1]
    rect via3 [expr {$x - 0.8}] [expr {[lindex $source_lower 0] + 0.1}] [expr {$x + 0.8}] [expr {[lindex $source_lower 1] - 0.1}]
}

# vcas divider: RC1 from the header, RC2 as five equal segments in series to vss
set rc_y 75.0
place lna_core_rg 50.0 $rc_y
stack 2 50.0 [expr {$rc_y + 9.8}]
stack 4 50.0 [expr {$rc_y - 9.8}]
rect m4 49.7 [expr {$top_caps_y + 14.0}] 50.3 [expr {$rc_y - 9.8}]
set segment_pad 14.0
set segments {53.0 55.0 57.0 59.0 61.0}
foreach x $segments {
    place lna_core_rc2 $x $rc_y
}
set low_pad [expr {$rc_y - $segment_pad}]
set high_pad [expr {$rc_y + $segment_pad}]
rect m1 49.8 $low_pad 50.2 [expr {$rc_y - 9.8}]
rect m1 49.8 [expr {$low_pad - 0.2}] 53.1 [expr {$low_pad + 0.2}]
foreach {a b} {53.0 55.0 57.0 59.0} {
    rect m1 [expr {$a - 0.1}] [expr {$high_pad - 0.2}] [expr {$b + 0.1}] [expr {$high_pad + 0.2}]
}
foreach {a b} {55.0 57.0 59.0 61.0} {
    rect m1 [expr {$a - 0.1}] [expr {$low_pad - 0.2}] [expr {$b + 0.1}] [expr {$low_pad + 0.2}]
}
stack 4 61.0 $high_pad
rect m4 60.7 [expr {$high_pad - 0.3}] 78.4 [expr {$high_pad + 0.3}]
rect m4 77.95 [expr {$top_caps_y + 14.0}] 78.4 [expr {$high_pad + 0.3}]

# vdd from the CDEC top plate to RC1, over outn on m5
proc via4 {x y} {
    rect m4 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}
rect m4 -5.0 [expr {$cdec_y + 34.0}] 5.0 $block_top
rect m4 -5.0 95.0 38.6 $block_top
via4 37.6 96.0
rect m5 37.6 95.0 46.4 $block_top
via4 46.4 96.0
rect m4 45.5 95.0 86.3 $block_top

# Core switch. Sources of the single-finger devices are on the left and tied to
# their guard ring in li, and so is the header's leftmost source.
proc ring_tie {x y reach} {
    rect li [expr {$x - $reach}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]
}

# en_b runs down the right edge on m2 to every gate it drives
set en_b_x 94.1
set en_b_top 85.7
set en_b_bottom -23.2
rect m2 [expr {$en_b_x - 0.2}] $en_b_bottom [expr {$en_b_x + 0.2}] $en_b_top

# Header M5 between vdd and RC1: sources k = 0, 2, 4 to vdd on the right,
# drains k = 1, 3 to the top of RC1 on the left, gate pads joined by m1
set hx 70.0
set hy 72.0
place lna_core_header $hx $hy
ring_tie [expr {$hx - 0.875}] $hy 0.6
foreach k {0 1 2 3 4} {
    set x [expr {$hx + ($k - 2) * 0.48}]
    if {$k % 2 == 0} {
        via 1 [expr {$x - 0.13}] [expr {$hy + 0.85}] [expr {$x + 0.13}] [expr {$hy + 1.15}]
    } else {
        via 1 [expr {$x - 0.13}] [expr {$hy - 1.15}] [expr {$x + 0.13}] [expr {$hy - 0.85}]
    }
}
rect m2 [expr {$hx - 1.1}] [expr {$hy + 0.7}] 80.3 [expr {$hy + 1.3}]
stack 4 80.0 [expr {$hy + 1.0}]
rect m4 79.7 [expr {$hy + 1.0}] 80.3 $block_top
rect m2 49.8 [expr {$hy - 1.3}] [expr {$hx + 0.6}] [expr {$hy - 0.7}]
rect m2 49.8 [expr {$hy - 1.3}] 50.2 [expr {$rc_y + 9.8}]
rect m1 [expr {$hx - 1.55}] [expr {$hy + 2.705}] [expr {$hx + 2.4}] [expr {$hy + 2.935}]
rect m1 [expr {$hx - 1.55}] [expr {$hy - 2.935}] [expr {$hx + 0.385}] [expr {$hy - 2.705}]
rect m1 [expr {$hx - 1.55}] [expr {$hy - 2.935}] [expr {$hx - 1.38}] [expr {$hy + 2.935}]
via 1 [expr {$hx + 1.95}] [expr {$hy + 2.69}] [expr {$hx + 2.25}] [expr {$hy + 2.95}]
rect m2 [expr {$hx + 1.85}] [expr {$hy + 2.6}] $en_b_x [expr {$hy + 3.04}]

# en inverter: M6 above M7, gates joined by m1, en from the top edge
set ix 88.0
set ipy 88.0
set iny 83.0
place lna_core_inverter_p $ix $ipy
place lna_core_inverter_n $ix $iny
ring_tie [expr {$ix - 0.135}] $ipy 0.6
ring_tie [expr {$ix - 0.135}] $iny 0.6
rect m1 [expr {$ix - 0.145}] [expr {$iny + 0.41}] [expr {$ix + 0.145}] [expr {$ipy - 0.705}]
rect m1 [expr {$ix - 0.145}] [expr {$ipy + 0.705}] [expr {$ix + 0.145}] [expr {$ipy + 3.2}]
stack 4 $ix [expr {$ipy + 3.0}]
rect m4 [expr {$ix - 0.5}] [expr {$ipy + 3.0}] [expr {$ix + 0.5}] $block_top
foreach y [list $ipy $iny] {
    rect m1 [expr {$ix + 0.105}] [expr {$y - 0.1}] [expr {$ix + 1.8}] [expr {$y + 0.1}]
}
rect m1 [expr {$ix - 0.145}] [expr {$iny - 0.9}] [expr {$ix + 0.145}] [expr {$iny - 0.41}]
rect m1 [expr {$ix + 1.5}] [expr {$iny - 0.1}] [expr {$ix + 1.8}] [expr {$ipy + 0.1}]
via 1 [expr {$ix + 1.52}] [expr {$en_b_top - 0.4}] [expr {$ix + 1.78}] [expr {$en_b_top - 0.14}]
rect m2 [expr {$ix + 1.4}] [expr {$en_b_top - 0.4}] $en_b_x $en_b_top
rect m1 [expr {$ix - 2.4}] [expr {$ipy - 0.1}] [expr {$ix - 0.105}] [expr {$ipy + 0.1}]
stack 4 [expr {$ix - 2.2}] $ipy
rect m4 [expr {$ix - 2.5}] $ipy [expr {$ix - 1.9}] $block_top
rect m1 [expr {$ix - 3.7}] [expr {$iny - 0.1}] [expr {$ix - 0.105}] [expr {$iny + 0.1}]
stack 3 [expr {$ix - 3.5}] $iny
rect m3 78.0 [expr {$iny - 0.2}] [expr {$ix - 3.3}] [expr {$iny + 0.2}]
via 3 78.0 [expr {$iny - 0.2}] 78.35 [expr {$iny + 0.2}]

# M8 grounds vcas: source to the ring on m1, drain up to the CCAS top plate
set cx 66.0
set cy 20.0
place lna_core_cascode_off $cx $cy
ring_tie [expr {$cx - 0.135}] $cy 0.6
rect m1 [expr {$ring_x + 0.4}] [expr {$cy - 0.2}] [expr {$cx - 0.105}] [expr {$cy + 0.2}]
rect m1 [expr {$cx + 0.105}] [expr {$cy - 0.1}] [expr {$cx + 1.8}] [expr {$cy + 0.1}]
stack 4 [expr {$cx + 1.5}] $cy
rect m4 [expr {$cx + 1.2}] $cy [expr {$cx + 1.8}] 25.6
rect m1 [expr {$cx - 0.145}] [expr {$cy - 2.6}] [expr {$cx + 0.145}] [expr {$cy - 0.66}]
rect m1 [expr {$cx - 0.145}] [expr {$cy + 0.66}] [expr {$cx + 0.145}] [expr {$cy + 1.15}]
rect m1 [expr {$cx - 0.145}] [expr {$cy - 2.6}] [expr {$cx + 4.3}] [expr {$cy - 2.3}]
via 1 [expr {$cx + 3.95}] [expr {$cy - 2.58}] [expr {$cx + 4.25}] [expr {$cy - 2.32}]
rect m2 [expr {$cx + 3.85}] [expr {$cy - 2.65}] $en_b_x [expr {$cy - 2.25}]

# M4 grounds the mirror node below the ring: source up to the ring, drain on m3 to the ibias rail
set mx 8.0
set my -17.0
place lna_core_mirror_off $mx $my
ring_tie [expr {$mx - 0.135}] $my 0.6
rect m1 [expr {$mx - 2.0}] [expr {$my - 0.1}] [expr {$mx - 0.105}] [expr {$my + 0.1}]
rect m1 [expr {$mx - 2.0}] [expr {$my - 0.1}] [expr {$mx - 1.6}] [expr {$ring_low + 0.4}]
rect m1 [expr {$mx + 0.105}] [expr {$my - 0.1}] [expr {$mx + 2.0}] [expr {$my + 0.1}]
stack 3 [expr {$mx + 1.8}] $my
rect m3 [expr {$mx + 1.6}] $my [expr {$mx + 2.0}] [lindex $rail_ibias 1]
rect m1 [expr {$mx - 0.145}] [expr {$en_b_bottom}] [expr {$mx + 0.145}] [expr {$my - 2.66}]
rect m1 [expr {$mx - 0.145}] [expr {$my + 2.66}] [expr {$mx + 0.145}] [expr {$my + 3.15}]
via 1 [expr {$mx - 0.13}] [expr {$en_b_bottom + 0.07}] [expr {$mx + 0.13}] [expr {$en_b_bottom + 0.33}]
rect m2 [expr {$mx - 0.2}] $en_b_bottom $en_b_x [expr {$en_b_bottom + 0.4}]

# Ports
port_label rfp m4 -$block_x -1.0 [expr {-$block_x + 1.0}] 1.0
port_label rfn m4 [expr {$block_x - 1.0}] -1.0 $block_x 1.0
port_label outp m4 [expr {-$out_x - 0.75}] [expr {$block_top - 1.0}] [expr {-$out_x + 0.75}] $block_top
port_label outn m4 [expr {$out_x - 0.75}] [expr {$block_top - 1.0}] [expr {$out_x + 0.75}] $block_top
port_label sp m4 -21.0 $block_bottom -19.0 [expr {$block_bottom + 1.0}]
port_label sn m4 19.0 $block_bottom 21.0 [expr {$block_bottom + 1.0}]
port_label ibias m4 [expr {-$riser_x - 0.5}] -10.0 [expr {-$riser_x + 0.5}] -9.0
port_label en m4 [expr {$ix - 0.5}] [expr {$block_top - 1.0}] [expr {$ix + 0.5}] $block_top
port_label vdd m4 -5.0 [expr {$block_top - 1.0}] 5.0 $block_top
port_label vss m1 -30.0 $ring_low -29.0 [expr {$ring_low + $ring_width}]

select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
save lna_core
gds write lna_core.gds
quit -noprompt
