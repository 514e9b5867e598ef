# DUBLA comparator, drawn with the kit's device generators; the wiring follows the net table below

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
    pad m1 $x $y 0.26 0.38
    pad m2 $x $y 0.26 0.38
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.28 0.38
    pad m3 $x $y 0.38 0.38
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.44 0.38
    pad m4 $x $y 0.34 0.34
    pad via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    pad m4 $x $y 1.8 1.8
    pad m5 $x $y 2.0 2.0
    pad via4 $x $y 1.2 1.2
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snapped $x]um [snapped $y]um
}

proc net_label {name layer x1 y1 x2 y2 {port 0}} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $name c $layer
    if {$port} { port make }
}

# Start from empty cells: load would otherwise read and add to a previous run's views
foreach view [glob -nocomplain comparator.mag comparator_*.mag] {
    file delete $view
}

# Rectangles of a saved cell by layer, in um. The .mag grid is 10 nm, or finer by its magscale.
proc mag_rects {cell} {
    set rects [dict create]
    set handle [open $cell.mag r]
    set layer ""
    set unit 0.01
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / double($b)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $handle
    return $rects
}

# Transistor cells, one for each size, and what the wiring needs of them: source and drain
# columns, bottom gate contacts and the horizontal extent
proc transistor {model w l nf} {
    global geometry
    set cell [string map {. p} "comparator_${model}_${w}_${l}_${nf}"]
    if {[info exists geometry($cell)]} { return $cell }
    load $cell
    box values 0 0 0 0
    set generator sky130_fd_pr__$model
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] [list w $w l $l nf $nf guard 0]]
    save $cell

    set rects [mag_rects $cell]
    set columns {}
    set gates {}
    set tops {}
    foreach r [dict get $rects viali] {
        lassign $r x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {
            lappend columns [expr {($x1 + $x2) / 2.0}]
        } elseif {$y2 < 0} {
            lappend gates [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        } else {
            lappend tops [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        }
    }
    if {[llength $columns] != $nf + 1 || [llength $gates] != $nf} {
        error "$cell: [llength $columns] contact columns and [llength $gates] bottom gate contacts"
    }
    set left 1e9
    set right -1e9
    foreach layer {ndiff pdiff poly locali metal1} {
        if {![dict exists $rects $layer]} { continue }
        foreach r [dict get $rects $layer] {
            set left [expr {min($left, [lindex $r 0])}]
            set right [expr {max($right, [lindex $r 2])}]
        }
    }
    set geometry($cell) [dict create columns [lsort -real $columns] gates [lsort -real -index 0 $gates] \
        tops [lsort -real -index 0 $tops] left $left right $right]
    return $cell
}

# MIM cells: the top plate (its contact on m4), the bottom plate's via3 and the m3 extent
proc capacitor {w l} {
    global geometry
    set cell [string map {. p} "comparator_mim_${w}_${l}"]
    if {[info exists geometry($cell)]} { return $cell }
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    save $cell
    set rects [mag_rects $cell]
    set m3 {1e9 1e9 -1e9 -1e9}
    foreach r [concat [dict get $rects metal3] [dict get $rects via3]] {
        lassign $r x1 y1 x2 y2
        lassign $m3 a b c d
        set m3 [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    set geometry($cell) [dict create top [lindex [dict get $rects mimcapcontact] 0] \
        bottom [lindex [dict get $rects via3] 0] m3 $m3]
    return $cell
}

# Net table: rows from the bottom up, each of segments that share a well or a tap strip.
# A device is {name model finger_width length fingers drain gate source}. The StrongARM's pfet
# row stands below its nfet row, so that fp and fn reach the fold and reset devices across the
# pfet pair's gate band only.
set rows {
    {n {
        {vss 0 {
            {MBT11 nfet_01v8 1 0.15 1 t1_bot trk1_b vss}
            {MBT13 nfet_01v8 2 0.15 1 t1_c trk1_b vss}
            {MBT14 nfet_01v8 2 0.15 1 t1_g vdd t1_c}
            {MBT15 nfet_01v8 1 0.15 1 t1_bot t1_g vin}
            {MBT18 nfet_01v8 1 0.15 1 t1_x trk1_on t1_bot}
            {MBT19 nfet_01v8 1 0.15 1 t1_x t1_g t1_bot}
            {MNT1a nfet_01v8 3 0.15 1 vin t1_g hold1}
            {MNT1b nfet_01v8 3 0.15 1 vin t1_g hold1}
            {MNT1c nfet_01v8 3 0.15 1 vin t1_g hold1}
            {MNT1d nfet_01v8 3 0.15 1 vin t1_g hold1}
            {MNT2a nfet_01v8 3 0.15 1 vin t2_g hold2}
            {MNT2b nfet_01v8 3 0.15 1 vin t2_g hold2}
            {MNT2c nfet_01v8 3 0.15 1 vin t2_g hold2}
            {MNT2d nfet_01v8 3 0.15 1 vin t2_g hold2}
            {MBT21 nfet_01v8 1 0.15 1 t2_bot trk2_b vss}
            {MBT23 nfet_01v8 2 0.15 1 t2_c trk2_b vss}
            {MBT24 nfet_01v8 2 0.15 1 t2_g vdd t2_c}
            {MBT25 nfet_01v8 1 0.15 1 t2_bot t2_g vin}
            {MBT28 nfet_01v8 1 0.15 1 t2_x trk2_on t2_bot}
            {MBT29 nfet_01v8 1 0.15 1 t2_x t2_g t2_bot}
            {MBXA1 nfet_01v8 1 0.15 1 xa_bot swap_on vss}
            {MBXA3 nfet_01v8 2 0.15 1 xa_c swap_on vss}
            {MBXA4 nfet_01v8 2 0.15 1 xa_g vdd xa_c}
            {MBXA5 nfet_01v8 1 0.15 1 xa_bot xa_g vin}
            {MBXA8 nfet_01v8 1 0.15 1 xa_x swap_b xa_bot}
            {MBXA9 nfet_01v8 1 0.15 1 xa_x xa_g xa_bot}
            {MX1 nfet_01v8 2 0.15 1 hold1 xa_g inp}
            {MX4 nfet_01v8 2 0.15 1 hold2 xb_g inp}
            {MX3 nfet_01v8 2 0.15 1 hold1 xb_g inn}
            {MX2 nfet_01v8 2 0.15 1 hold2 xa_g inn}
            {MBXB1 nfet_01v8 1 0.15 1 xb_bot swap_b vss}
            {MBXB3 nfet_01v8 2 0.15 1 xb_c swap_b vss}
            {MBXB4 nfet_01v8 2 0.15 1 xb_g vdd xb_c}
            {MBXB5 nfet_01v8 1 0.15 1 xb_bot xb_g vin}
            {MBXB8 nfet_01v8 1 0.15 1 xb_x swap_on xb_bot}
            {MBXB9 nfet_01v8 1 0.15 1 xb_x xb_g xb_bot}
        }}
    }}
    {p {
        {t1_top 0 {
            {MBT12 pfet_01v8 1 0.15 1 vdd t1_g t1_top}
            {MBT16 pfet_01v8 1 0.15 1 t1_g t1_x t1_top}
            {MBT17 pfet_01v8 1 0.15 1 t1_x t1_g t1_y}
            {MBT110 pfet_01v8 1 0.15 1 t1_y trk1_on t1_top}
        }}
        {t2_top 0 {
            {MBT22 pfet_01v8 1 0.15 1 vdd t2_g t2_top}
            {MBT26 pfet_01v8 1 0.15 1 t2_g t2_x t2_top}
            {MBT27 pfet_01v8 1 0.15 1 t2_x t2_g t2_y}
            {MBT210 pfet_01v8 1 0.15 1 t2_y trk2_on t2_top}
        }}
        {xa_top 0 {
            {MBXA2 pfet_01v8 1 0.15 1 vdd xa_g xa_top}
            {MBXA6 pfet_01v8 1 0.15 1 xa_g xa_x xa_top}
            {MBXA7 pfet_01v8 1 0.15 1 xa_x xa_g xa_y}
            {MBXA10 pfet_01v8 1 0.15 1 xa_y swap_b xa_top}
        }}
        {xb_top 0 {
            {MBXB2 pfet_01v8 1 0.15 1 vdd xb_g xb_top}
            {MBXB6 pfet_01v8 1 0.15 1 xb_g xb_x xb_top}
            {MBXB7 pfet_01v8 1 0.15 1 xb_x xb_g xb_y}
            {MBXB10 pfet_01v8 1 0.15 1 xb_y swap_on xb_top}
        }}
    }}
    {n {
        {vss 0 {
            {MNstrobed1 nfet_01v8 2 0.35 1 strobe_d1 strobe vss}
            {MNstrobed2 nfet_01v8 2 0.35 1 strobe_d2 strobe_d1 vss}
            {MNstrobed3 nfet_01v8 2 0.35 1 strobe_d3 strobe_d2 vss}
            {MNstrobed4 nfet_01v8 2 0.35 1 strobe_late strobe_d3 vss}
            {MNclkb nfet_01v8 2 0.15 1 clk_b strobe_late vss}
            {MNtrk11 nfet_01v8 1 0.15 1 trk1_b trk1 vss}
            {MNtrk12 nfet_01v8 2 0.15 1 trk1_on trk1_b vss}
            {MNtrk21 nfet_01v8 1 0.15 1 trk2_b trk2 vss}
            {MNtrk22 nfet_01v8 2 0.15 1 trk2_on trk2_b vss}
            {MNswap_late1 nfet_01v8 1 0.15 1 swap_b swap_late vss}
            {MNswap_late2 nfet_01v8 2 0.15 1 swap_on swap_b vss}
            {MNswapd1 nfet_01v8 2 1 1 swap_d1 swap vss}
            {MNswapd2 nfet_01v8 2 1 1 swap_d2 swap_d1 vss}
            {MNswapd3 nfet_01v8 2 1 1 swap_d3 swap_d2 vss}
            {MNswapd4 nfet_01v8 2 1 1 swap_d4 swap_d3 vss}
            {MNswapd5 nfet_01v8 2 1 1 swap_d5 swap_d4 vss}
            {MNswapd6 nfet_01v8 2 1 1 swap_late swap_d5 vss}
        }}
    }}
    {p {
        {vdd 0 {
            {MPstrobed1 pfet_01v8 4 0.35 1 strobe_d1 strobe vdd}
            {MPstrobed2 pfet_01v8 4 0.35 1 strobe_d2 strobe_d1 vdd}
            {MPstrobed3 pfet_01v8 4 0.35 1 strobe_d3 strobe_d2 vdd}
            {MPstrobed4 pfet_01v8 4 0.35 1 strobe_late strobe_d3 vdd}
            {MPclkb pfet_01v8 4 0.15 1 clk_b strobe_late vdd}
            {MPtrk11 pfet_01v8 2 0.15 1 trk1_b trk1 vdd}
            {MPtrk12 pfet_01v8 4 0.15 1 trk1_on trk1_b vdd}
            {MPtrk21 pfet_01v8 2 0.15 1 trk2_b trk2 vdd}
            {MPtrk22 pfet_01v8 4 0.15 1 trk2_on trk2_b vdd}
            {MPswap_late1 pfet_01v8 2 0.15 1 swap_b swap_late vdd}
            {MPswap_late2 pfet_01v8 4 0.15 1 swap_on swap_b vdd}
            {MPswapd1 pfet_01v8 4 1 1 swap_d1 swap vdd}
            {MPswapd2 pfet_01v8 4 1 1 swap_d2 swap_d1 vdd}
            {MPswapd3 pfet_01v8 4 1 1 swap_d3 swap_d2 vdd}
            {MPswapd4 pfet_01v8 4 1 1 swap_d4 swap_d3 vdd}
            {MPswapd5 pfet_01v8 4 1 1 swap_d5 swap_d4 vdd}
            {MPswapd6 pfet_01v8 4 1 1 swap_late swap_d5 vdd}
        }}
    }}
    {n {
        {vss 1 {
            {DN1 nfet_01v8_lvt 4 0.5 1 vss vss vss}
            {MN1a nfet_01v8_lvt 4 0.5 2 xsa_dp inp xsa_tn}
            {MN2a nfet_01v8_lvt 4 0.5 2 xsa_dn inn xsa_tn}
            {MN2b nfet_01v8_lvt 4 0.5 2 xsa_dn inn xsa_tn}
            {MN1b nfet_01v8_lvt 4 0.5 2 xsa_dp inp xsa_tn}
            {DN2 nfet_01v8_lvt 4 0.5 1 vss vss vss}
        }}
    } centred}
    {p {
        {vdd 0 {
            {MPS pfet_01v8 1 0.15 1 xsa_set xsa_lp vdd}
            {MC1 pfet_01v8 1 0.15 1 xsa_lp clk vdd}
            {MC3 pfet_01v8 1 0.15 1 xsa_dp clk vdd}
            {MLP1 pfet_01v8 2 0.15 1 xsa_lp xsa_ln vdd}
            {MTPa pfet_01v8 2 0.5 1 xsa_tp clk_b vdd}
            {MPclk1 pfet_01v8 2 0.15 1 clk clk_b vdd}
            {MPclk2 pfet_01v8 2 0.15 1 vdd clk_b clk}
            {MTPb pfet_01v8 2 0.5 1 vdd clk_b xsa_tp}
            {MLP2 pfet_01v8 2 0.15 1 vdd xsa_lp xsa_ln}
            {MC4 pfet_01v8 1 0.15 1 vdd clk xsa_dn}
            {MC2 pfet_01v8 1 0.15 1 vdd clk xsa_ln}
            {MPR pfet_01v8 1 0.15 1 vdd xsa_ln xsa_rst}
        }}
    } centred}
    {n {
        {vss 0 {
            {MR1 nfet_01v8 1 0.15 1 xsa_fp clk_b vss}
            {MNS nfet_01v8 0.5 0.15 1 xsa_set xsa_lp vss}
            {MF2 nfet_01v8 4 0.5 1 xsa_dp xsa_fn vss}
            {MLN1 nfet_01v8 2 0.3 1 xsa_lp xsa_ln xsa_dp}
            {MTNa nfet_01v8 1 1 1 xsa_tn clk vss}
            {MNclk1 nfet_01v8 1 0.15 1 clk clk_b vss}
            {MNclk2 nfet_01v8 1 0.15 1 vss clk_b clk}
            {MTNb nfet_01v8 1 1 1 vss clk xsa_tn}
            {MLN2 nfet_01v8 2 0.3 1 xsa_dn xsa_lp xsa_ln}
            {MF1 nfet_01v8 4 0.5 1 vss xsa_fp xsa_dn}
            {MNR nfet_01v8 0.5 0.15 1 vss xsa_ln xsa_rst}
            {MR2 nfet_01v8 1 0.15 1 vss clk_b xsa_fn}
        }}
    } centred}
    {p {
        {xsa_tp 0 {
            {DP1 pfet_01v8 6 0.35 1 xsa_tp xsa_tp xsa_tp}
            {MP1a pfet_01v8 6 0.35 4 xsa_fp inp xsa_tp}
            {MP2a pfet_01v8 6 0.35 4 xsa_fn inn xsa_tp}
            {MP2b pfet_01v8 6 0.35 4 xsa_fn inn xsa_tp}
            {MP1b pfet_01v8 6 0.35 4 xsa_fp inp xsa_tp}
            {DP2 pfet_01v8 6 0.35 1 xsa_tp xsa_tp xsa_tp}
        }}
    } centred}
    {n {
        {vss 0 {
            {MND nfet_01v8 1 0.15 1 xsa_q_load xsa_q vss}
            {MNQb nfet_01v8 1 0.15 1 xsa_q xsa_qb vss}
            {MNQa nfet_01v8 1 0.15 1 xsa_q xsa_rst vss}
            {MNBa nfet_01v8 1 0.15 1 vss xsa_set xsa_qb}
            {MNBb nfet_01v8 1 0.15 1 vss xsa_q xsa_qb}
            {MNO nfet_01v8 1 0.15 1 vss xsa_qb cmp}
        }}
    } centred}
    {p {
        {vdd 0 {
            {MPD pfet_01v8 2 0.15 1 xsa_q_load xsa_q vdd}
            {MPQb pfet_01v8 2 0.15 1 xsa_q xsa_qb xsa_net1}
            {MPQa pfet_01v8 2 0.15 1 xsa_net1 xsa_rst vdd}
            {MPBa pfet_01v8 2 0.15 1 vdd xsa_set xsa_net2}
            {MPBb pfet_01v8 2 0.15 1 xsa_net2 xsa_q xsa_qb}
            {MPO pfet_01v8 2 0.15 1 vdd xsa_qb cmp}
        }}
    } centred}
}

# Pitches and clearances
set track_pitch 0.76
set line_pitch 0.76
# The StrongARM's bands space their tracks wider, because the coupling between neighbouring
# tracks of dp and dn, or fp and tp, slows the decision more than its length does
set quiet_bands {8 9 10 11 12 13 14 15}
set quiet_pitch 1.14
set quiet_nets {xsa_dp xsa_dn xsa_fp xsa_fn xsa_lp xsa_ln xsa_tn xsa_tp clk clk_b}

# StrongARM symmetry. A fF more on one side of the latch moves the offset by 1 to 2 mV, so its nets
# stand in mirrored pairs of lines about the axis (left net first), the nets that are their own
# mirror have a line on both sides (clk has its own on the axis), and the latch rows' bands
# shield every pair of tracks that cross the axis with vss on both sides.
set mirror {xsa_lp xsa_ln xsa_dp xsa_dn xsa_fp xsa_fn xsa_set xsa_rst xsa_q xsa_qb xsa_net1 xsa_net2 xsa_q_load cmp}
foreach {a b} $mirror { dict set mirror_of $a $b; dict set mirror_of $b $a }
# The pairs' drain lines stand just outside the pairs, so that the outer and the inner fingers of
# an ABBA pair reach their line with the same total length of track
set sa_lines {{1 xsa_lp xsa_ln} {2 xsa_tn xsa_tn} {3 xsa_dp xsa_dn} {4 clk_b clk_b} {5 xsa_fp xsa_fn}
    {6 xsa_tp xsa_tp} {7 xsa_set xsa_rst} {8 vss vss} {9 vdd vdd} {1 xsa_q xsa_qb}
    {2 xsa_net1 xsa_net2} {3 xsa_q_load cmp}}
set mirror_bands {10 11 12 13 16 17 18 19}
# and the pairs' drain bands put vss between every two tracks, so that each track sees ground only
set shielded_bands {9 15}
set band_margin 0.45
set device_gap 0.8
set segment_gap 3.0
set tap_lead 1.2
set gate_drop 0.95
set row_gap 0.35

# Placement along x, and the nets each band carries: band 2r holds the gates of row r, band 2r+1
# its sources, drains and well taps
set band_nets [dict create]
proc use {band net x} {
    global band_nets
    dict lappend band_nets $band $net $x
}
proc band_stubs {band net} {
    global band_nets
    set xs {}
    if {![dict exists $band_nets $band]} { return $xs }
    foreach {name x} [dict get $band_nets $band] {
        if {$name eq $net} { lappend xs $x }
    }
    return $xs
}

# The StrongARM's rows are centred on one axis, each a mirror image of itself with dp and dn,
# fp and fn, lp and ln, set and rst swapped. The right half names its sources as drains, so that
# every contact column has its mirror.
proc devices_width {devices} {
    global geometry device_gap
    set width [expr {-$device_gap}]
    foreach device $devices {
        lassign $device name model w l nf
        set g $geometry([transistor $model $w $l $nf])
        set width [expr {$width + [dict get $g right] - [dict get $g left] + $device_gap}]
    }
    return $width
}
set half_width 0
foreach row $rows {
    lassign $row kind segments centred
    if {$centred eq "centred"} {
        set half_width [expr {max($half_width, [devices_width [lindex $segments 0 2]] / 2.0)}]
    }
}
set sa_pitch [expr {2 * $line_pitch}]
set sa_columns 9
set sa_axis [snapped [expr {max($half_width + $tap_lead + 2.0, ($sa_columns + 1) * $sa_pitch + 1.0)}]]

set placed {}
set taps {}
set wells {}
set row_width 0
set row_index 0
foreach row $rows {
    lassign $row kind segments centred
    set cursor 2.0
    set tallest 0
    foreach segment $segments {
        lassign $segment body lvt devices
        if {$centred eq "centred"} {
            set cursor [snapped [expr {$sa_axis - [devices_width $devices] / 2.0 - $tap_lead}]]
        }
        set segment_left $cursor
        set cursor [expr {$cursor + $tap_lead}]
        foreach device $devices {
            lassign $device name model w l nf drain gate source
            set cell [transistor $model $w $l $nf]
            set g $geometry($cell)
            set x0 [expr {$cursor - [dict get $g left]}]
            set cursor [expr {$x0 + [dict get $g right] + $device_gap}]
            set tallest [expr {max($tallest, $w)}]
            lappend placed [list $row_index $name $cell $x0 $w $drain $gate $source]
            set gate_xs {}
            foreach contact [dict get $g gates] { lappend gate_xs [lindex $contact 0] }
            set gate_x [expr {$x0 + ([lindex $gate_xs 0] + [lindex $gate_xs end]) / 2.0}]
            use [expr {2 * $row_index}] $gate $gate_x
            set k 0
            foreach column [dict get $g columns] {
                use [expr {2 * $row_index + 1}] [expr {$k % 2 == 0 ? $source : $drain}] [expr {$x0 + $column}]
                incr k
            }
        }
        set segment_right [expr {$cursor - $device_gap + 0.3}]
        use [expr {2 * $row_index + 1}] $body [expr {$segment_left + 0.425}]
        lappend taps [list $row_index $kind $segment_left $segment_right $body]
        set cursor [expr {$segment_right + $segment_gap}]
    }
    set row_width [expr {max($row_width, $cursor)}]
    set tall($row_index) $tallest
    incr row_index
}
set rows_count $row_index

# Nets of a differential pair get two tracks each in a band, in the order A B B' A'. The
# contacts left of the pair's middle go to A and B, the others to B' and A', so that both nets
# have the same length of m2 beside their neighbours.
set pairs {{inp inn} {xsa_dp xsa_dn} {xsa_fp xsa_fn} {xsa_lp xsa_ln}}
proc splits {band} {
    global pairs mirror_bands
    set result [dict create]
    if {$band in $mirror_bands} { return $result }
    foreach pair $pairs {
        set ok 1
        set middles {}
        foreach net $pair {
            set xs [lsort -real [band_stubs $band $net]]
            set n [llength $xs]
            if {$n < 2 || $n % 2} { set ok 0; break }
            lappend middles [expr {([lindex $xs [expr {$n / 2 - 1}]] + [lindex $xs [expr {$n / 2}]]) / 2.0}]
        }
        if {$ok} {
            foreach net $pair middle $middles { dict set result $net $middle }
        }
    }
    return $result
}
proc sa_line_xs {net} {
    global sa_lines sa_axis sa_pitch
    if {$net eq "clk"} { return [list $sa_axis] }
    foreach entry $sa_lines {
        lassign $entry k a b
        set left [expr {$sa_axis - $k * $sa_pitch}]
        set right [expr {$sa_axis + $k * $sa_pitch}]
        if {$a eq $b && $net eq $a} { return [list $left $right] }
        if {$net eq $a} { return [list $left] }
        if {$net eq $b} { return [list $right] }
    }
    return {}
}
proc mirror_list {band} {
    global band_nets mirror_of partner
    set nets {}
    foreach {name x} [dict get $band_nets $band] { lappend nets $name }
    set nets [lsort -unique $nets]
    set singles {}
    set crossing {}
    set done {}
    foreach net $nets {
        if {$net in $done} { continue }
        if {![dict exists $mirror_of $net] || [dict get $mirror_of $net] ni $nets} {
            lappend singles $net
            continue
        }
        set other [dict get $mirror_of $net]
        lappend done $net $other
        set extent {}
        foreach name [list $net $other] {
            set xs [concat [band_stubs $band $name] [sa_line_xs $name]]
            lappend extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        lassign $extent a b
        if {[lindex $a 0] > [lindex $b 0]} { lassign [list $b $a $other $net] a b net other }
        if {[lindex $a 1] + 1.0 < [lindex $b 0]} {
            # one track for both, left and right of the axis
            set partner($band,$net) $other
            set partner($band,$other) $net
            lappend singles $net $other
        } else {
            lappend crossing $net $other
        }
    }
    # supplies and tails first, the clocks next to the first shield
    set order {}
    foreach net {vss vdd xsa_tn xsa_tp} { if {$net in $singles} { lappend order $net } }
    foreach net $singles { if {$net ni $order && $net ni {clk clk_b}} { lappend order $net } }
    foreach net {clk clk_b} { if {$net in $singles} { lappend order $net } }
    set shield 0
    foreach {a b} $crossing {
        lappend order "vss~s[incr shield]" $a $b
    }
    if {$shield > 0} { lappend order "vss~s[incr shield]" }
    if {$band % 2 == 0} { set order [lreverse $order] }
    return $order
}
proc band_list {band} {
    global band_nets pairs mirror_bands shielded_bands
    if {$band in $mirror_bands} { return [mirror_list $band] }
    set nets {}
    if {[dict exists $band_nets $band]} {
        foreach {name x} [dict get $band_nets $band] { lappend nets $name }
    }
    set nets [lsort -unique $nets]
    set split [splits $band]
    # the tails first, so that their short risers are the ones beside the pairs' drains
    set order {}
    foreach net {xsa_tn xsa_tp} {
        if {$net in $nets} { lappend order $net }
    }
    foreach pair $pairs {
        lassign $pair a b
        if {[dict exists $split $a]} {
            lappend order $a $b "$b~2" "$a~2"
        } elseif {$a in $nets && $b in $nets} {
            lappend order $a $b
        }
    }
    foreach net $nets {
        if {$net ni $order && $net ni {clk clk_b}} { lappend order $net }
    }
    # the clocks as far from the pairs as the band allows
    foreach net {clk clk_b} {
        if {$net in $nets} { lappend order $net }
    }
    if {$band in $shielded_bands} {
        set shielded {}
        set shield 0
        foreach key $order { lappend shielded "vss~s[incr shield]" $key }
        set order [lappend shielded "vss~s[incr shield]"]
    }
    # The first tracks lie next to the row, so the StrongARM's nodes get the shortest m2
    if {$band % 2 == 0} { set order [lreverse $order] }
    return $order
}

# The track a contact at x of a net goes to
proc track_key {band net x} {
    set split [splits $band]
    if {[dict exists $split $net] && $x > [dict get $split $net]} { return "$net~2" }
    return $net
}
proc key_stubs {band key} {
    set net [lindex [split $key ~] 0]
    set xs [band_stubs $band $net]
    set split [splits $band]
    if {![dict exists $split $net]} { return $xs }
    set middle [dict get $split $net]
    set chosen {}
    foreach x $xs {
        if {($x > $middle) == [string match *~2 $key]} { lappend chosen $x }
    }
    return $chosen
}

# Boot capacitors in a row below the bands
set cap_top -6.5
set cap_x 1.0
set caps {}
foreach {name w l top bottom} {
    CBT1 10 10 t1_top t1_bot  CBT2 10 10 t2_top t2_bot  CBXA 6 6 xa_top xa_bot  CBXB 6 6 xb_top xb_bot
} {
    set cell [capacitor $w $l]
    lassign [dict get $geometry($cell) m3] x1 y1 x2 y2
    set xc [expr {$cap_x - $x1}]
    lappend caps [list $name $cell $xc [expr {$cap_top - $y2}] $top $bottom]
    set cap_x [expr {$xc + $x2 + 2.0}]
}

# Hold array beside the rows: two columns of five units, hold 1 and hold 2 alternating down both
# columns and across them. Hold 1's m5 bus runs up the left side, hold 2's up the right side and
# along the bottom to its line, and the bottom plates join an m3 strip between the columns.
set spine_left [expr {$row_width + 2.0}]
set spine_right [expr {$spine_left + 3 * $line_pitch + 2.0}]
# The units are turned a quarter clockwise (x, y to y, -x), which puts each bottom plate's via3
# column along the unit's lower edge, clear of the top plate stubs that leave sideways.
set hold_cell [capacitor 32 32]
lassign [dict get $geometry($hold_cell) m3] ax1 ay1 ax2 ay2
lassign [dict get $geometry($hold_cell) top] ta tb tc td
lassign [list $ay1 [expr {-$ax2}] $ay2 [expr {-$ax1}]] hx1 hy1 hx2 hy2
set plate_left $tb
set plate_right $td
set plate_y [expr {-($ta + $tc) / 2.0}]
# 2.5 um between bottom plates keeps each MIM 1.34 um from its neighbour's metal3
set hold_pitch [expr {$hy2 - $hy1 + 2.5}]
set hold_gap 9.8
set cap_bottom 1e9
foreach cap $caps {
    lassign $cap name cell xc yc
    set cap_bottom [expr {min($cap_bottom, $yc + [lindex [dict get $geometry($cell) m3] 1])}]
}
set hold_line(hold2) [expr {$spine_right + 1.0}]
set hold_line(hold1) [expr {$spine_right + 4.0}]
set bus(hold1) $hold_line(hold1)
set left_x [expr {$bus(hold1) + 2.5 - $hx1}]
set right_x [expr {$left_x + $hx2 - $hx1 + $hold_gap}]
set vss_strip [expr {$left_x + $hx2 + $hold_gap / 2.0}]
set bus(hold2) [expr {$right_x + $hx2 + 2.5}]
set bus_low [expr {$cap_bottom - 2.5}]
set hold_units {}
for {set k 0} {$k < 5} {incr k} {
    set yc [expr {$cap_bottom - $hy1 + $k * $hold_pitch}]
    lappend hold_units [list $left_x $yc [expr {$k % 2 == 0 ? "hold1" : "hold2"}] left]
    lappend hold_units [list $right_x $yc [expr {$k % 2 == 0 ? "hold2" : "hold1"}] right]
}
set array_top [expr {$yc + $hy2}]
set vss_y [expr {$cap_top + 4.9}]

# Track reach for packing: a track covers its contacts and the lines it lands on. Only the lower
# four rows' bands are packed. The StrongARM's keep one track a net with vss between, because
# denser tracks there gave mirrored nets different neighbours and moved the offset by 1 to 4 mV.
set packed_bands {0 1 2 3 4 5 6 7}
set track_space 0.4
proc reach {band key} {
    global previous_line previous_extra
    set net [lindex [split $key ~] 0]
    set xs [key_stubs $band $key]
    if {[info exists previous_line($net)]} { lappend xs [lindex $previous_line($net) 0] }
    if {[info exists previous_extra($net)]} {
        foreach entry $previous_extra($net) { lappend xs [lindex $entry 0] }
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$right - $left < 1.1} {
        set middle [expr {($left + $right) / 2.0}]
        set left [expr {$middle - 0.55}]
        set right [expr {$middle + 0.55}]
    }
    return [list $left $right]
}

# Left-edge packing: each key takes the lowest track whose other keys it clears
proc pack_band {band} {
    global track_space
    set taken {}
    set slots {}
    foreach key [band_list $band] {
        lassign [reach $band $key] left right
        set slot 0
        while {1} {
            set free 1
            foreach interval [lindex [concat $taken [list {}]] $slot] {
                lassign $interval a b
                if {$left < $b + $track_space && $a < $right + $track_space} { set free 0; break }
            }
            if {$free} { break }
            incr slot
        }
        while {[llength $taken] <= $slot} { lappend taken {} }
        lset taken $slot [concat [lindex $taken $slot] [list [list $left $right]]]
        lappend slots $key $slot
    }
    return [list [llength $taken] $slots]
}

# Routing passes. The first gives every net its own track in each band; the later ones pack
# the lower bands with the lines of the pass before, until the lines stop moving.
for {set pass 0} {$pass < 8} {incr pass} {
    array unset previous_line
    array unset previous_extra
    array set previous_line [array get line]
    array set previous_extra [array get extra]
    array unset line
    array unset extra

    # Heights: bands and rows from the bottom up
    array unset track
    set cursor 0.0
    for {set r 0} {$r < $rows_count} {incr r} {
        foreach band [list [expr {2 * $r}] [expr {2 * $r + 1}]] {
            if {$band % 2 == 1} {
                # the row itself, below its own band of sources and drains
                set base($r) [expr {$cursor + 1.2 + $row_gap}]
                set cursor [expr {$base($r) + $tall($r) + 1.6 + 0.3 + $row_gap}]
            }
            set pitch [expr {$band in $quiet_bands ? $quiet_pitch : $track_pitch}]
            set index 0
            if {$pass > 0 && $band in $packed_bands} {
                lassign [pack_band $band] index slots
                foreach {key slot} $slots {
                    set track($band,$key) [expr {$cursor + $band_margin + 0.19 + $slot * $pitch}]
                }
            } else {
                foreach net [band_list $band] {
                    if {[info exists partner($band,$net)] && [info exists track($band,$partner($band,$net))]} {
                        set track($band,$net) $track($band,$partner($band,$net))
                        continue
                    }
                    set track($band,$net) [expr {$cursor + $band_margin + 0.19 + $index * $pitch}]
                    incr index
                }
            }
            set cursor [expr {$cursor + 2 * $band_margin + 0.38 + max(0, $index - 1) * $pitch}]
        }
    }
    set top_edge [expr {$cursor + 1.0}]


    # Vertical lines on m4, one for each net that leaves its band. A line stands near the middle of
    # its net's contacts, so that the tracks stay short; inp, vss and inn stand beside the rows with
    # vss between the two inputs. The capacitor nets come down onto their plates instead.
    set ports {vin trk1 trk2 swap strobe cmp vdd vss}
    set special [dict create]
    foreach cap $caps {
        lassign $cap name cell xc yc top bottom
        set g $geometry($cell)
        lassign [dict get $g top] a b c d
        dict set special $top [list [expr {$xc + ($a + $c) / 2.0}] [expr {$yc + $d - 1.0}]]
        lassign [dict get $g bottom] a b c d
        dict set special $bottom [list [expr {$xc + ($a + $c) / 2.0}] [expr {$yc + $d - 0.3}]]
    }

    set spans {}
    set all_nets {}
    dict for {band entries} $band_nets {
        foreach {name x} $entries { lappend all_nets $name }
    }
    set all_nets [lsort -unique $all_nets]
    foreach net $all_nets {
        set ys {}
        set xs {}
        for {set band 0} {$band < 2 * $rows_count} {incr band} {
            if {[info exists track($band,$net)]} {
                lappend ys $track($band,$net)
                lappend xs {*}[band_stubs $band $net]
            }
            if {[info exists track($band,$net~2)]} { lappend ys $track($band,$net~2) }
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net eq "vss"} { set low $vss_y }
        # ports end on their own lines, so that no line crosses the StrongARM only to reach the edge
        if {$net in $ports} { set high [expr {max($high, $low + 1.5)}] }
        if {[dict exists $special $net] || $net in {hold1 hold2}} { continue }
        if {[llength $ys] > 1 || $net in $ports} {
            set centre [expr {[tcl::mathfunc::min {*}$xs] / 2.0 + [tcl::mathfunc::max {*}$xs] / 2.0}]
            lappend spans [list $net $low $high $centre]
        }
    }


    set occupied {}
    set column 0
    set mirrored {inp vss inn}
    foreach net $mirrored {
        foreach span $spans {
            if {[lindex $span 0] eq $net} { lassign $span net low high }
        }
        set x [expr {$spine_left + $column * $line_pitch}]
        set line($net) [list $x $low $high]
        lappend occupied [list $x $low $high 0]
        incr column
    }

    # Hold 1's line steps from its track onto its bus, hold 2's runs down to its bus below the array
    foreach net {hold1 hold2} {
        set ys {}
        for {set band 0} {$band < 2 * $rows_count} {incr band} {
            if {[info exists track($band,$net)]} { lappend ys $track($band,$net) }
        }
        if {$net eq "hold1"} {
            set low [tcl::mathfunc::min {*}$ys]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 2.0}]
        } else {
            set low $bus_low
            set high [tcl::mathfunc::max {*}$ys]
        }
        set line($net) [list $hold_line($net) $low $high]
        lappend occupied [list $hold_line($net) $low $high 0]
    }

    dict for {net spot} $special {
        lassign $spot x bottom
        set high -1e9
        for {set band 0} {$band < 2 * $rows_count} {incr band} {
            if {[info exists track($band,$net)]} { set high [expr {max($high, $track($band,$net))}] }
        }
        set line($net) [list $x $bottom $high]
        lappend occupied [list $x $bottom $high 0]
    }

    # StrongARM lines at their mirrored places; a net that is its own mirror gets a second line
    # over the StrongARM's bands
    set sa_bands {8 9 10 11 12 13 14 15 16 17 18 19}
    proc sa_range {net} {
        global track sa_bands
        set ys {}
        foreach band $sa_bands {
            foreach name [array names track "$band,$net*"] {
                if {$name eq "$band,$net" || [string match "$band,$net~*" $name]} { lappend ys $track($name) }
            }
        }
        return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    foreach span $spans {
        lassign $span net low high
        set xs [sa_line_xs $net]
        if {$xs eq {} || $net in {vss vdd}} { continue }
        set line($net) [list [lindex $xs 0] $low $high]
        lappend occupied [list [lindex $xs 0] $low $high 1]
        if {[llength $xs] > 1} {
            # the second line mirrors the first over the StrongARM's bands
            set bottom [lindex [sa_range vss] 0]
            set extra($net) [list [list [lindex $xs 1] [expr {max($low, $bottom)}] $high]]
        }
    }
    # The supplies reach the StrongARM's bands on these two lines only, from the track of the row below
    foreach net {vss vdd} {
        lassign [sa_range $net] low high
        set below -1e9
        for {set band 0} {$band < [lindex $sa_bands 0]} {incr band} {
            if {[info exists track($band,$net)]} { set below [expr {max($below, $track($band,$net))}] }
        }
        set extra($net) {}
        foreach x [sa_line_xs $net] { lappend extra($net) [list $x $below $high] }
    }
    foreach net [array names extra] {
        foreach entry $extra($net) { lappend occupied [list {*}$entry 1] }
    }

    # A line of the StrongARM keeps two empty places from any other line beside it
    proc line_free {x low high quiet} {
        global occupied line_pitch
        foreach other $occupied {
            lassign $other ox olow ohigh oquiet
            set clearance [expr {($quiet || $oquiet ? 3 : 1) * $line_pitch - 0.001}]
            if {abs($x - $ox) < $clearance && $low - 1.0 < $ohigh && $olow < $high + 1.0} {
                return 0
            }
        }
        return 1
    }
    foreach span [lsort -real -index 3 $spans] {
        lassign $span net low high centre
        if {$net in $mirrored || [info exists line($net)]} { continue }
        set quiet [expr {$net in $quiet_nets}]
        set home [expr {round(($centre - 1.0) / $line_pitch)}]
        for {set step 0} {$step < 400} {incr step} {
            set k [expr {$home + ($step % 2 == 0 ? $step / 2 : -($step + 1) / 2)}]
            set x [expr {1.0 + $k * $line_pitch}]
            if {$x >= 1.0 && [line_free $x $low $high $quiet]} { break }
        }
        set line($net) [list $x $low $high]
        lappend occupied [list $x $low $high $quiet]
    }

    if {$pass > 0 && [lsort -stride 2 [array get line]] eq [lsort -stride 2 [array get previous_line]]
            && [lsort -stride 2 [array get extra]] eq [lsort -stride 2 [array get previous_extra]]} {
        break
    }
    if {$pass == 7} { error "comparator: the lines did not settle in 8 routing passes" }
}
puts "comparator: routing settled after [expr {$pass + 1}] passes"

# Drawing starts here
load comparator
box values 0 0 0 0

# Devices and their contacts
foreach device $placed {
    lassign $device r name cell x0 w drain gate source
    set g $geometry($cell)
    set y_bottom $base($r)
    set y_centre [expr {$y_bottom + $w / 2.0}]
    place $cell $x0 $y_centre

    # gate contacts joined along the bottom, one via down to the gate band
    set gates [dict get $g gates]
    set first [lindex $gates 0]
    set last [lindex $gates end]
    set g_low [expr {$y_centre + [lindex $first 1] - 0.03}]
    set g_high [expr {$y_centre + [lindex $first 2] + 0.03}]
    rect m1 [expr {$x0 + [lindex $first 0] - 0.145}] $g_low [expr {$x0 + [lindex $last 0] + 0.145}] $g_high
    set gx [expr {$x0 + ([lindex $first 0] + [lindex $last 0]) / 2.0}]
    set gy [expr {$y_bottom - $gate_drop}]
    rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {($g_low + $g_high) / 2.0}]
    via1 $gx $gy
    set band [expr {2 * $r}]
    set ty $track($band,[track_key $band $gate $gx])
    rect m2 [expr {$gx - 0.14}] [expr {$ty - 0.24}] [expr {$gx + 0.14}] [expr {$gy + 0.19}]
    via2 $gx $ty

    # The top gate contacts stay unused. They are joined and grown upwards, because a lone
    # contact pad is under the minimum area of m1.
    set tops [dict get $g tops]
    if {[llength $tops] > 0} {
        set first [lindex $tops 0]
        set last [lindex $tops end]
        rect m1 [expr {$x0 + [lindex $first 0] - 0.145}] [expr {$y_centre + [lindex $first 1] - 0.03}] \
            [expr {$x0 + [lindex $last 0] + 0.145}] [expr {$y_centre + [lindex $first 2] + 0.13}]
    }

    # sources and drains: a via on the top of each column, up to the band above
    set k 0
    foreach column [dict get $g columns] {
        set net [expr {$k % 2 == 0 ? $source : $drain}]
        set x [expr {$x0 + $column}]
        set y [expr {$y_bottom + $w - 0.19}]
        via1 $x $y
        set band [expr {2 * $r + 1}]
        set ty $track($band,[track_key $band $net $x])
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$ty + 0.24}]
        via2 $x $ty
        incr k
    }
}

# Well taps: a strip over each segment, joined to its net at the left end. Each pfet segment
# sits in a well of its own.
foreach tap $taps {
    lassign $tap r kind x1 x2 body
    set ys [expr {$base($r) + $tall($r) + 0.8}]
    if {$kind eq "n"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.4}] [expr {$base($r) - 0.7}] [expr {$x2 + 0.4}] [expr {$ys + 1.1}]
    }
    rect $diffusion $x1 $ys $x2 [expr {$ys + 0.8}]
    rect li $x1 $ys $x2 [expr {$ys + 0.8}]
    rect $contact [expr {$x1 + 0.23}] [expr {$ys + 0.23}] [expr {$x2 - 0.23}] [expr {$ys + 0.57}]
    set x [expr {$x1 + 0.425}]
    set y [expr {$ys + 0.4}]
    pad mcon $x $y 0.34 0.34
    pad m1 $x $y 0.46 0.6
    via1 $x $y
    set ty $track([expr {2 * $r + 1}],$body)
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$ty + 0.24}]
    via2 $x $ty
}

# Tracks on m3, out to the net's line where it has one; lines on m4
dict for {band entries} $band_nets {
    foreach key [band_list $band] {
        set net [lindex [split $key ~] 0]
        set shield [string match *~s* $key]
        set y $track($band,$key)
        if {$shield} {
            set left $sa_axis
            set right $sa_axis
        } else {
            set xs [key_stubs $band $key]
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        }
        if {[info exists line($net)] && !$shield && !($net in {vss vdd} && $band in $sa_bands)} {
            set x [lindex $line($net) 0]
            set left [expr {min($left, $x - 0.3)}]
            set right [expr {max($right, $x + 0.3)}]
            via3 $x $y
        }
        if {[info exists extra($net)]} {
            foreach entry $extra($net) {
                lassign $entry x low high
                if {$y < $low - 0.01 || $y > $high + 0.01} { continue }
                set left [expr {min($left, $x - 0.3)}]
                set right [expr {max($right, $x + 0.3)}]
                via3 $x $y
            }
        }
        if {$right - $left < 1.0} {
            set middle [expr {($left + $right) / 2.0}]
            set left [expr {$middle - 0.5}]
            set right [expr {$middle + 0.5}]
        }
        rect m3 $left [expr {$y - 0.19}] $right [expr {$y + 0.19}]
        if {![info exists labelled($net)]} {
            net_label $net m3 $left [expr {$y - 0.19}] [expr {$left + 0.38}] [expr {$y + 0.19}]
            set labelled($net) 1
        }
    }
}
foreach net [array names line] {
    lassign $line($net) x low high
    rect m4 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
}
foreach net [array names extra] {
    foreach entry $extra($net) {
        lassign $entry x low high
        rect m4 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
    }
}

# Capacitors
foreach cap $caps {
    lassign $cap name cell xc yc top bottom
    place $cell $xc $yc
}

# Hold units. A unit in its bus's column reaches the bus on an m4 stub; one in the other column
# goes into the gap and crosses the unit beside it on an m5 strap.
foreach unit $hold_units {
    lassign $unit xc yc net side
    place $hold_cell $xc $yc 90
    set y [expr {$yc + $plate_y}]
    if {$net eq "hold1" && $side eq "left"} {
        rect m4 [expr {$bus(hold1) - 0.9}] [expr {$y - 0.9}] [expr {$xc + $plate_left + 0.1}] [expr {$y + 0.9}]
        via4 $bus(hold1) $y
    } elseif {$net eq "hold2" && $side eq "right"} {
        rect m4 [expr {$xc + $plate_right - 0.1}] [expr {$y - 0.9}] [expr {$bus(hold2) + 0.9}] [expr {$y + 0.9}]
        via4 $bus(hold2) $y
    } elseif {$net eq "hold1"} {
        set y [expr {$y - 6.0}]
        rect m4 [expr {$vss_strip - 0.9}] [expr {$y - 0.9}] [expr {$xc + $plate_left + 0.1}] [expr {$y + 0.9}]
        via4 $vss_strip $y
        rect m5 [expr {$bus(hold1) - 1.0}] [expr {$y - 1.0}] [expr {$vss_strip + 1.0}] [expr {$y + 1.0}]
    } else {
        set y [expr {$y + 6.0}]
        rect m4 [expr {$xc + $plate_right - 0.1}] [expr {$y - 0.9}] [expr {$vss_strip + 0.9}] [expr {$y + 0.9}]
        via4 $vss_strip $y
        rect m5 [expr {$vss_strip - 1.0}] [expr {$y - 1.0}] [expr {$bus(hold2) + 1.0}] [expr {$y + 1.0}]
    }
    if {$side eq "left"} {
        rect m3 [expr {$xc + $hx2 - 0.5}] [expr {$yc + 8.0}] [expr {$vss_strip + 0.4}] [expr {$yc + 10.0}]
    } else {
        rect m3 [expr {$vss_strip - 0.4}] [expr {$yc + 8.0}] [expr {$xc + $hx1 + 0.5}] [expr {$yc + 10.0}]
    }
}
rect m5 [expr {$bus(hold1) - 1.0}] [expr {$cap_bottom + 1.0}] [expr {$bus(hold1) + 1.0}] [expr {$array_top + 1.0}]
via4 $hold_line(hold1) [lindex $line(hold1) 2]
rect m5 [expr {$bus(hold2) - 1.0}] [expr {$bus_low - 1.0}] [expr {$bus(hold2) + 1.0}] [expr {$array_top + 1.0}]
rect m5 [expr {$hold_line(hold2) - 1.0}] [expr {$bus_low - 1.0}] [expr {$bus(hold2) + 1.0}] [expr {$bus_low + 1.0}]
via4 $hold_line(hold2) $bus_low

# The bottom plates' strip, and its tie to vss through the first unit's plate
rect m3 [expr {$vss_strip - 0.4}] $cap_bottom [expr {$vss_strip + 0.4}] $array_top
set vss_x [lindex $line(vss) 0]
rect m3 [expr {$vss_x - 0.3}] [expr {$vss_y - 0.4}] [expr {$left_x + $hx1 + 0.5}] [expr {$vss_y + 0.4}]
via3 $vss_x $vss_y

# Ports on the top ends of their lines
foreach net $ports {
    lassign $line($net) x low high
    net_label $net m4 [expr {$x - 0.17}] [expr {$high - 0.8}] [expr {$x + 0.17}] [expr {$high + 0.17}] 1
}

puts "comparator: [llength $placed] transistors, [expr {[llength $caps] + 10}] capacitors, [llength $occupied] vertical lines"
select top cell
puts "comparator: [box values]"

# The GDS is flat. Magic's extraction of placed device cells hands a net's whole junction area to
# one of its devices on top of their own (dp had 3 um2 more than dn), and the flat one does not.
save comparator
cellname rename comparator comparator_drawn
flatten comparator
load comparator
save comparator
gds write comparator.gds
quit -noprompt
