# DUBLA bias cell, drawn with the kit's device generators and explicit wiring

# Coordinates are in um, rounded to the 5 nm grid
proc snapped {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snapped [expr {min($x1, $x2)}]]um [snapped [expr {min($y1, $y2)}]]um \
        [snapped [expr {max($x1, $x2)}]]um [snapped [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1 {x y} {
    pad m1 $x $y 0.29 0.32
    pad m2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

# narrow enough for columns at the 0.44 um pitch of minimum-length fingers
proc via2 {x y} {
    pad m2 $x $y 0.30 0.46
    pad m3 $x $y 0.40 0.40
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.52 0.52
    pad m4 $x $y 0.52 0.52
    pad via3 $x $y 0.40 0.40
}

proc via4 {x y} {
    pad m4 $x $y 1.8 1.8
    pad m5 $x $y 2.0 2.0
    pad via4 $x $y 1.2 1.2
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
}

proc port_label {name layer x1 y1 x2 y2} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name c $layer
    port make
}

proc net_label {name layer x1 y1 x2 y2} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name c $layer
}

# Start from empty cells: load would otherwise read and add to a previous run's views.
# The old GDS goes too, so that a script that stops part way leaves none behind.
foreach view [glob -nocomplain bias.mag bias_*.mag bias.gds] {
    file delete $view
}

proc device {cell generator parameters} {
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    save $cell
}

# Device cells; w is the finger width
foreach nf {1 2 3 10} {
    device bias_p8_$nf sky130_fd_pr__pfet_01v8 [list w 8 l 2 nf $nf guard 0]
}
device bias_p6_1 sky130_fd_pr__pfet_01v8 {w 6 l 2 nf 1 guard 0}
foreach nf {1 2 4} {
    device bias_n4_$nf sky130_fd_pr__nfet_01v8 [list w 4 l 1 nf $nf guard 0]
}
device bias_startup_p sky130_fd_pr__pfet_01v8 {w 0.42 l 8 nf 1 guard 0}
device bias_flag_p sky130_fd_pr__pfet_01v8 {w 0.42 l 2 nf 1 guard 0}
device bias_inverter_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0}
device bias_header sky130_fd_pr__pfet_01v8 {w 5 l 0.15 nf 16 guard 0}
device bias_pulldown_n sky130_fd_pr__nfet_01v8 {w 0.42 l 4 nf 1 guard 0}
device bias_kick_n sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 1 guard 0}
device bias_flag_n sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 guard 0}
device bias_inverter_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0}
device bias_rail_n sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0}

# R1 as a two-stripe snake; l 1.25 extracts as 3.49 um, the schematic's 3.5 within 0.3%.
# The dummy stripes beside it span its contacts, stripes and bend.
device bias_r1 sky130_fd_pr__res_high_po_0p69 {l 1.25 nx 2 snake 1 guard 0}
device bias_r1_dummy sky130_fd_pr__res_high_po_0p69 {l 1.93 nx 1 guard 0}
# R2 as a four-stripe snake, l 14.44 extracts as 53.99 um
device bias_r2 sky130_fd_pr__res_high_po_0p35 {l 14.44 nx 4 snake 1 guard 0}
device bias_mim20 sky130_fd_pr__cap_mim_m3_1 {w 20 l 20}
device bias_mim5 sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}

load bias
box values 0 0 0 0

# Buses: every row has its nets on m3 tracks above and below it, reached by an m2 column from
# each contact. The tracks run left into a channel of m4 risers, one a net, which joins the rows.
set track 1.2
array set bus_y {}
array set bus_hi {}
array set rows {}

proc to_bus {row net x y} {
    global bus_y bus_hi
    set target $bus_y($row,$net)
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $target
    via2 $x $target
    if {![info exists bus_hi($row,$net)] || $x > $bus_hi($row,$net)} {
        set bus_hi($row,$net) $x
    }
}

proc above {row net} {
    global rows
    return [expr {[lsearch [dict get $rows($row) above] $net] >= 0}]
}

# Contact column pitch of the generator; several minimum-length fingers sit wider apart
proc finger_pitch {l nf} { return [expr {$l < 0.3 && $nf > 1 ? 0.48 : $l + 0.29}] }

# Gate contact rows of the generator: m1 from w/2 + offset to w/2 + offset + 0.23
proc pad_offset {type} { return [expr {$type eq "n" ? 0.16 : 0.205}] }

# One group of fingers. nets lists the net of each contact column from left to right.
# gate: "strap" (the row's strap joins it), "tap" (the strap and a riser to the gate bus),
# "center" (a riser from the middle of the first finger), "right" (the contact row carried
# right to a riser beside the group), "dummy" (every terminal on nets' first net).
proc group {row entry x_first y_row} {
    lassign $entry cell type w l nf nets gate gate_net yoff
    set pitch [finger_pitch $l $nf]
    set x0 [expr {$x_first + $nf * $pitch / 2.0}]
    set x_last [expr {$x_first + $nf * $pitch}]
    set y0 [expr {$y_row + $yoff}]
    place $cell $x0 $y0
    set offset [pad_offset $type]

    if {$gate eq "dummy"} {
        set reach [expr {$w / 2.0 + $offset + 0.23}]
        rect m1 [expr {$x_first - 0.145}] [expr {$y0 - $reach}] [expr {$x_last + 0.145}] [expr {$y0 + $reach}]
        set net [lindex $nets 0]
        set sign [expr {[above $row $net] ? 1 : -1}]
        set y [expr {$y0 + $sign * ($w / 2.0 - 0.2)}]
        via1 $x_first $y
        to_bus $row $net $x_first $y
        return
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x_first + $k * $pitch}]
        set net [lindex $nets $k]
        set sign [expr {[above $row $net] ? 1 : -1}]
        set y [expr {$w >= 0.8 ? $y0 + $sign * ($w / 2.0 - 0.2) : $y0}]
        via1 $x $y
        to_bus $row $net $x $y
    }

    if {$gate eq "strap"} { return }
    set sign [expr {$gate eq "tap" ? 1 : ([above $row $gate_net] ? 1 : -1)}]
    set y_pad [expr {$y0 + $sign * ($w / 2.0 + $offset + 0.115)}]
    set y_other [expr {$y0 - $sign * ($w / 2.0 + $offset + 0.115)}]
    switch $gate {
        tap - center {
            set x [expr {$x_first + $pitch / 2.0}]
            via1 $x $y_pad
            to_bus $row $gate_net $x $y_pad
        }
        right {
            # minimum-length fingers have their contacts on alternate sides: both rows, joined
            set x [expr {$x_last + 0.6}]
            set start [expr {$l < 0.3 ? $x_first + 0.095 : $x_first + 0.165}]
            rect m1 $start [expr {$y_pad - 0.115}] [expr {$x + 0.145}] [expr {$y_pad + 0.115}]
            if {$nf > 1} {
                rect m1 $start [expr {$y_other - 0.115}] [expr {$x + 0.145}] [expr {$y_other + 0.115}]
                rect m1 [expr {$x - 0.145}] [expr {min($y_pad, $y_other)}] [expr {$x + 0.145}] [expr {max($y_pad, $y_other)}]
            } elseif {$l < 0.3} {
                # the unused contact row of a single short finger, grown to m1's minimum area
                rect m1 [expr {$x0 - 0.3}] [expr {$y_other - 0.115}] [expr {$x0 + 0.3}] [expr {$y_other + 0.115}]
            }
            via1 $x $y_pad
            to_bus $row $gate_net $x $y_pad
        }
    }
}

proc tap_strip {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inset 0.23
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# One row of groups from x_start, with its tracks and its well tap: tap is
# "below" or "above", on net tap_net; a row of pfets gets an nwell.
set gap 1.3
proc row {name y_row x_start groups above below tap tap_net} {
    global rows bus_y track gap row_x row_top
    set top 0
    set bottom 0
    foreach entry $groups {
        lassign $entry cell type w l nf nets gate gate_net yoff
        set top [expr {max($top, $w / 2.0 + $yoff + 0.45)}]
        set bottom [expr {max($bottom, $w / 2.0 - $yoff + 0.45)}]
    }
    set first_above [expr {$y_row + $top + ($tap eq "above" ? 2.4 : 1.2)}]
    set first_below [expr {$y_row - $bottom - ($tap eq "below" ? 2.4 : 1.2)}]
    set i 0
    foreach net $above {
        set bus_y($name,$net) [expr {$first_above + $i * $track}]
        incr i
    }
    set i 0
    foreach net $below {
        set bus_y($name,$net) [expr {$first_below - $i * $track}]
        incr i
    }
    set rows($name) [dict create above $above below $below]
    set row_top($name) [expr {$first_above + ([llength $above] - 1) * $track}]

    set x $x_start
    set straps {}
    foreach entry $groups {
        lassign $entry cell type w l nf nets gate gate_net yoff
        group $name $entry $x $y_row
        set pitch [finger_pitch $l $nf]
        if {$gate eq "strap" || $gate eq "tap"} {
            set y_pad [expr {$y_row + $yoff + $w / 2.0 + [pad_offset $type] + 0.115}]
            lappend straps [list [expr {$x + 0.165}] [expr {$x + $nf * $pitch - 0.165}] $y_pad]
        }
        set x [expr {$x + $nf * $pitch + ($gate eq "right" ? 0.75 : 0) + $gap}]
    }
    set x_end [expr {$x - $gap}]
    set row_x($name) [list $x_start $x_end]

    # gate strap along the upper contact row of the strapped groups
    if {[llength $straps] > 0} {
        set y_pad [lindex $straps 0 2]
        rect m1 [lindex $straps 0 0] [expr {$y_pad - 0.115}] [lindex $straps end 1] [expr {$y_pad + 0.115}]
    }

    # well tap, joined to its bus at the left end
    if {$tap eq "above"} {
        set y1 [expr {$y_row + $top + 0.5}]
    } else {
        set y1 [expr {$y_row - $bottom - 1.3}]
    }
    set y2 [expr {$y1 + 0.8}]
    set tap_x1 [expr {$x_start - 1.3}]
    set tap_x2 [expr {$x_end + 0.5}]
    set type [lindex $groups 0 1]
    if {$type eq "p"} {
        tap_strip nsd nsc $tap_x1 $y1 $tap_x2 $y2
        set well_low [expr {min($y1, $y_row - $bottom) - 0.4}]
        set well_high [expr {max($y2, $y_row + $top) + 0.4}]
        rect nwell [expr {$tap_x1 - 0.4}] $well_low [expr {$tap_x2 + 0.4}] $well_high
    } else {
        tap_strip psd psc $tap_x1 $y1 $tap_x2 $y2
    }
    set x [expr {$x_start - 0.9}]
    set y [expr {($y1 + $y2) / 2.0}]
    via1 $x $y
    to_bus $name $tap_net $x $y
}

# Rows, from the bottom: start-up and flag nfets, the loop's nfet pair, the small pfets,
# and the loop's pfet pair with the output mirrors.

# start-up pull-down M7, start-up sense M6, flag inverter M12, output inverter M14,
# sleep clamp M17, en inverter M19, rail pull-down M16
set small_n {
    {bias_pulldown_n n 0.42 4 1 {vgp vss} center kick 0}
    {bias_kick_n n 4 0.5 1 {kick vss} right vgn 0}
    {bias_flag_n n 2 0.5 1 {flag_b vss} right flag 0}
    {bias_inverter_n n 0.5 0.15 1 {bias_ok vss} right flag_b 0}
    {bias_inverter_n n 0.5 0.15 1 {bias_ok vss} right en_b 0}
    {bias_inverter_n n 0.5 0.15 1 {en_b vss} right en 0}
    {bias_rail_n n 1 0.15 1 {vdd_sw vss} right en_b 0}
}
set small_n_above {vgp kick vgn flag flag_b bias_ok en_b en vdd_sw}
row small_n 0 2.0 $small_n $small_n_above {vss} below vss

# M1 (A) and M2 (B) of the loop, B2 A1 B4 A1 B2 with a dummy at each end
set d_n {bias_n4_1 n 4 1 1 {vss vss} dummy {} 0}
set b2 {bias_n4_2 n 4 1 2 {vr vgp vr} strap {} 0}
set a_left {bias_n4_1 n 4 1 1 {vss vgn} strap {} 0}
set b4 {bias_n4_4 n 4 1 4 {vr vgp vr vgp vr} tap vgn 0}
set a_right {bias_n4_1 n 4 1 1 {vgn vss} strap {} 0}
set loop_n [list $d_n $b2 $a_left $b4 $a_right $b2 $d_n]
set loop_n_y [expr {$row_top(small_n) + 1.5 + 2 * $track + 2.4 + 2.45}]
row loop_n $loop_n_y 2.0 $loop_n {vgn vgp} {vr vss} below vss

# start-up pull-up M5, flag inverter M11, output inverter M13, en inverter M18, header M15
set header_nets {}
for {set k 0} {$k <= 16} {incr k} {
    lappend header_nets [expr {$k % 2 == 0 ? "vdd" : "vdd_sw"}]
}
set small_p [list \
    {bias_startup_p p 0.42 8 1 {kick vdd_sw} center vss 0} \
    {bias_flag_p p 0.42 2 1 {flag_b vdd_sw} center flag 0} \
    {bias_inverter_p p 1 0.15 1 {bias_ok vdd_sw} right flag_b 0} \
    {bias_inverter_p p 1 0.15 1 {en_b vdd} right en 0} \
    [list bias_header p 5 0.15 16 $header_nets right en_b 0]]
set small_p_above {kick flag_b bias_ok en_b vdd_sw en flag vss}
set small_p_y [expr {$row_top(loop_n) + 1.5 + $track + 2.4 + 2.95}]
row small_p $small_p_y 2.0 $small_p $small_p_above {vdd} below vdd

# M3 (A) and M4 (B) of the loop as ABBA ABBA ABBA, with M8 (ilna), M9 (idet) and M10 (flag)
# split evenly on both sides of it, and a dummy at each end. The 6 um fingers of M9 are
# raised 1 um so that their gate contacts meet the strap.
set d_p {bias_p8_1 p 8 2 1 {vdd_sw vdd_sw} dummy {} 0}
set m10_left {bias_p8_3 p 8 2 3 {vdd_sw flag vdd_sw flag} strap {} 0}
set m10_right {bias_p8_3 p 8 2 3 {flag vdd_sw flag vdd_sw} strap {} 0}
set m8_nets {}
for {set k 0} {$k <= 10} {incr k} {
    lappend m8_nets [expr {$k % 2 == 0 ? "vdd_sw" : "ilna"}]
}
set m8 [list bias_p8_10 p 8 2 10 $m8_nets strap {} 0]
set m9_left {bias_p6_1 p 6 2 1 {vdd_sw idet} strap {} 1}
set m9_right {bias_p6_1 p 6 2 1 {idet vdd_sw} strap {} 1}
set a1_left {bias_p8_1 p 8 2 1 {vdd_sw vgn} strap {} 0}
set a1_right {bias_p8_1 p 8 2 1 {vgn vdd_sw} strap {} 0}
set a2 {bias_p8_2 p 8 2 2 {vdd_sw vgn vdd_sw} strap {} 0}
set b2 {bias_p8_2 p 8 2 2 {vdd_sw vgp vdd_sw} strap {} 0}
set b2_tap {bias_p8_2 p 8 2 2 {vdd_sw vgp vdd_sw} tap vgp 0}
set loop_p [list $d_p $m10_left $m8 $m9_left $a1_left $b2 $a2 $b2_tap $a2 $b2 $a1_right \
    $m9_right $m8 $m10_right $d_p]
set loop_p_y [expr {$row_top(small_p) + 1.5 + $track + 4.45}]
row loop_p $loop_p_y 2.0 $loop_p {vgn vgp ilna idet flag vdd} {vdd_sw} above vdd

# R1 beside the nfet pair: the snake from vr to vss, a dummy stripe each side on vss
lassign $row_x(loop_n) x_start x_end
set r1_x [expr {$x_end + 3.5}]
set r1_y $loop_n_y
place bias_r1 $r1_x $r1_y
foreach side {-1 1} net {vr vss} {
    set x [expr {$r1_x + $side * 0.585}]
    set y [expr {$r1_y - 0.885}]
    pad mcon $x $y 0.53 1.985
    pad m1 $x $y 0.59 2.105
    via1 $x $y
    to_bus loop_n $net $x $y
}
foreach side {-1 1} {
    set x [expr {$r1_x + $side * 1.755}]
    set y [expr {$r1_y + 1.08}]
    place bias_r1_dummy $x $y
    via1 $x [expr {$y + 1.965}]
    via1 $x [expr {$y - 1.965}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 1.965}] [expr {$x + 0.13}] [expr {$y + 1.965}]
    to_bus loop_n vss $x [expr {$y - 1.965}]
}

# R2 beyond the right end of the nfet rows, from flag to vss
set r2_x [expr {$r1_x + 6.0}]
set r2_y 5.5
place bias_r2 $r2_x $r2_y
foreach side {-1 1} net {flag vss} {
    set x [expr {$r2_x + $side * 1.245}]
    set y [expr {$r2_y - 6.14}]
    pad mcon $x $y 0.19 1.985
    pad m1 $x $y 0.25 2.105
    via1 $x $y
    to_bus small_n $net $x $y
}

# Riser channel left of the rows, one m4 riser a net; the capacitor nets lie furthest out
set channel {vss vgn vdd_sw vgp flag_b vdd kick flag bias_ok en_b en ilna idet}
set riser_pitch 1.6
set channel_right -1.5
array set riser_x {}
set i [llength $channel]
foreach net $channel {
    incr i -1
    set riser_x($net) [expr {$channel_right - $i * $riser_pitch}]
}
array set riser_low {}
array set riser_high {}
proc reach {net y} {
    global riser_low riser_high
    if {![info exists riser_low($net)] || $y < $riser_low($net)} { set riser_low($net) $y }
    if {![info exists riser_high($net)] || $y > $riser_high($net)} { set riser_high($net) $y }
}

# tracks out to their risers; vr stays in its row
foreach key [array names bus_hi] {
    lassign [split $key ,] row net
    set y $bus_y($key)
    set x_high [expr {$bus_hi($key) + 0.3}]
    if {[info exists riser_x($net)]} {
        set x_low [expr {$riser_x($net) - 0.3}]
        via3 $riser_x($net) $y
        reach $net $y
    } else {
        set x_low [expr {[lindex $row_x($row) 0] - 1.5}]
    }
    rect m3 $x_low [expr {$y - 0.3}] $x_high [expr {$y + 0.3}]
}

# Capacitors in the free corner right of R2 and under the pfet pair, linked to their risers
# on m5, which nothing else uses. A MIM's top plate comes first: C2 vgn over vss, C1 vgp over
# vdd_sw, C3 flag_b over vdd_sw. The links lie at least 2 um apart.
set mim_x [expr {$r2_x + 16.0}]
proc link {x y net} {
    global riser_x
    via4 $x $y
    via4 $riser_x($net) $y
    rect m5 $x [expr {$y - 0.8}] $riser_x($net) [expr {$y + 0.8}]
    reach $net $y
}
foreach {cell x y top bottom half} [list bias_mim20 $mim_x 5.0 vgn vss 10 \
        bias_mim20 $mim_x 31.0 vgp vdd_sw 10 bias_mim5 [expr {$mim_x + 23.0}] 22.0 flag_b vdd_sw 2.5] {
    place $cell $x $y
    set tab [expr {$half + 2.9}]
    rect m4 [expr {$x - 1.0}] [expr {$y + $half - 0.5}] [expr {$x + 1.0}] [expr {$y + $tab}]
    link $x [expr {$y + $tab - 0.9}] $top
    set edge [expr {$x + $half + 0.43}]
    rect m4 $edge [expr {$y - 1.0}] [expr {$edge + 2.2}] [expr {$y + 1.0}]
    link [expr {$edge + 1.3}] $y $bottom
}

# Risers, the ports' up to the top edge
set block_top [expr {$row_top(loop_p) + 2.0}]
set ports {ilna idet bias_ok en vdd vss}
foreach net $channel {
    if {[lsearch $ports $net] >= 0} { reach $net $block_top }
    set x $riser_x($net)
    rect m4 [expr {$x - 0.3}] [expr {$riser_low($net) - 0.3}] [expr {$x + 0.3}] [expr {$riser_high($net) + 0.3}]
}

# Ports on the risers at the top edge; the nets that the benches reach by name are labelled too
foreach net $ports {
    set x $riser_x($net)
    port_label $net m4 [expr {$x - 0.3}] [expr {$block_top - 0.7}] [expr {$x + 0.3}] [expr {$block_top + 0.3}]
}
foreach net {vgn vgp kick flag flag_b en_b vdd_sw} {
    set x $riser_x($net)
    net_label $net m4 [expr {$x - 0.3}] [expr {$riser_low($net) - 0.3}] [expr {$x + 0.3}] [expr {$riser_low($net) + 0.3}]
}
set y $bus_y(loop_n,vr)
net_label vr m3 [expr {$bus_hi(loop_n,vr) - 0.3}] [expr {$y - 0.3}] [expr {$bus_hi(loop_n,vr) + 0.3}] [expr {$y + 0.3}]

select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
save bias
gds write bias.gds
quit -noprompt
