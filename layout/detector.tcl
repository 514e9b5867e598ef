# DUBLA envelope detector, drawn with the kit's device generators and explicit wiring

# Coordinates are in um, rounded to the 5 nm grid
proc snapped {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snapped [expr {min($x1, $x2)}]]um [snapped [expr {min($y1, $y2)}]]um \
        [snapped [expr {max($x1, $x2)}]]um [snapped [expr {max($y1, $y2)}]]um
    paint $layer
}

# Via of level 1 (m1-m2), 2 (m2-m3) or 3 (m3-m4), centred on x y, with its two metals around it
proc via {level x y {size 0.3}} {
    set lower [lindex {li m1 m2 m3 m4} $level]
    set upper [lindex {li m2 m3 m4 m5} $level]
    set half [expr {$size / 2.0}]
    set metal [expr {$half + 0.06}]
    rect $lower [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect $upper [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Gate tap: m1 up to m4 over one spot
proc tap {x y} {
    via 1 $x $y
    via 2 $x $y
    via 3 $x $y 0.4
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
foreach view [glob -nocomplain detector.mag detector_*.mag] {
    file delete $view
}

# Device cells, one for each size, made on first use
proc device {cell generator parameters} {
    if {[file exists $cell.mag]} { return }
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    save $cell
    load detector
}

# Tracks: horizontal m3 lines in the channels between rows, one a net, drawn at the end
# over the span that their vias reach
array set track {
    ch0,vdd_sw -3.8   ch0,vdd -4.8
    chA,rect 3.6   chA,repl 4.6   chA,vss 5.6   chA,nb 6.6   chA,nref 7.6
    chV,ibias 20.6   chV,vss 21.6   chV,tail1 22.6   chV,tail2 23.6   chV,vdet 24.6   chV,tail3 25.6
    chB,filt 38.2   chB,filt_r 39.2   chB,gain 40.2   chB,vdd_sw 41.2   chB,en 42.2   chB,en_b 43.2
    chB,det_en 44.2
    chT,vdd 59.6
}
array set reach {}
proc touch {channel net x} {
    global track reach
    if {![info exists track($channel,$net)]} { error "no track for $net in $channel" }
    if {[info exists reach($channel,$net)]} {
        lassign $reach($channel,$net) low high
        set reach($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set reach($channel,$net) [list $x $x]
    }
    return $track($channel,$net)
}

# m2 column from y_from down or up to a track, landing with a via2
proc column {x y_from channel net} {
    set y [touch $channel $net $x]
    rect m2 [expr {$x - 0.14}] $y_from [expr {$x + 0.14}] $y
    via 2 $x $y 0.28
}

# m4 riser from a gate tap to a track, landing with a via3
proc riser {x y_from channel net} {
    set y [touch $channel $net $x]
    rect m4 [expr {$x - 0.2}] $y_from [expr {$x + 0.2}] $y
    via 3 $x $y 0.4
}

# One transistor. Contacts k = 0..nf from left to right, even k the source and odd k the drain.
# dir 1 sends drains to the channel above and sources to the one below, dir -1 the reverse.
# The gate is tapped on side -1 (left) or 1 (right), at the top or bottom pad row or, where
# the generator alternates the gate contacts, on a side strip joining both rows at the middle.
# Returns the gate tap's x and y.
proc mos {type x0 y0 nf w l dir above below source drain side where} {
    set cell detector_${type}_[string map {. p} "${w}_${l}_${nf}"]
    device $cell sky130_fd_pr__${type}_01v8 [list w $w l $l nf $nf guard [expr {$type eq "pfet"}]]
    place $cell $x0 $y0

    # the generator's contact pitch is wider where it alternates the gate contacts
    set pitch [expr {($l < 0.2 && $nf > 1) ? 0.48 : $l + 0.29}]
    set outer [expr {$nf * $pitch / 2.0}]
    set pad_half [expr {$l < 0.2 ? 0.145 : $l / 2.0 - 0.02}]
    set pad_offset [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set pad_y [expr {$w / 2.0 + $pad_offset}]
    set far_gate [expr {$x0 - $side * ($outer - $pitch / 2.0)}]
    set tap_x [expr {$x0 + $side * ($outer + 0.52)}]

    # gate strips and tap
    if {$where eq "middle"} {
        foreach sign {-1 1} {
            set y [expr {$y0 + $sign * $pad_y}]
            rect m1 [expr {$far_gate - $side * $pad_half}] [expr {$y - 0.115}] [expr {$tap_x + $side * 0.175}] [expr {$y + 0.115}]
        }
        rect m1 [expr {$tap_x - 0.175}] [expr {$y0 - $pad_y - 0.115}] [expr {$tap_x + 0.175}] [expr {$y0 + $pad_y + 0.115}]
        set tap_y $y0
    } else {
        set tap_y [expr {$y0 + ($where eq "top" ? 1 : -1) * $pad_y}]
        rect m1 [expr {$far_gate - $side * $pad_half}] [expr {$tap_y - 0.115}] $tap_x [expr {$tap_y + 0.115}]
        # the other row's pads stay unused, grown to the minimum m1 area
        set other [expr {2 * $y0 - $tap_y}]
        rect m1 [expr {$x0 - max($outer, $pad_half)}] [expr {$other - 0.115}] [expr {$x0 + max($outer, $pad_half)}] [expr {$other + 0.115}]
    }
    tap $tap_x $tap_y

    # source and drain columns
    set length [expr {max(0.26, min(2.0, $w - 0.6))}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + ($k - $nf / 2.0) * $pitch}]
        set is_drain [expr {$k % 2}]
        set net [expr {$is_drain ? $drain : $source}]
        set up [expr {$is_drain == ($dir > 0)}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 - $length / 2.0 - 0.06}] [expr {$x + 0.13}] [expr {$y0 + $length / 2.0 + 0.06}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 - $length / 2.0}] [expr {$x + 0.13}] [expr {$y0 + $length / 2.0}]
        set start [expr {$y0 + ($up ? -1 : 1) * ($length / 2.0 + 0.06)}]
        column $x $start [expr {$up ? $above : $below}] $net
    }
    return [list $tap_x $tap_y]
}

# pfet guard ring tied to the leftmost source in li
proc ring_tie {x0 y0 nf} {
    set pitch [expr {$nf > 1 ? 0.48 : 0.44}]
    set source [expr {$x0 - $nf * $pitch / 2.0}]
    rect li [expr {$source - 0.7}] [expr {$y0 - 0.1}] $source [expr {$y0 + 0.1}]
}

# Resistor, vertical, with its two head centres returned (bottom, top)
proc resistor {x yc l} {
    set cell detector_res_[string map {. p} $l]
    device $cell sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $l guard 0]
    place $cell $x $yc
    set head [expr {$l / 2.0 + 1.0}]
    return [list [expr {$yc - $head}] [expr {$yc + $head}]]
}

# Resistor head to a track: via1 on the head, m2 to the track. A jog first moves it
# sideways on m1, so that the column clears the resistor's other head.
proc head {x y channel net {jog 0}} {
    if {$jog != 0} {
        rect m1 [expr {min($x, $x + $jog) - 0.19}] [expr {$y - 0.19}] [expr {max($x, $x + $jog) + 0.19}] [expr {$y + 0.19}]
        set x [expr {$x + $jog}]
    }
    via 1 $x $y 0.26
    column $x $y $channel $net
}

# Substrate tap strip: p+ tap under li and m1, contacts along its middle
proc tap_strip {x1 y1 x2 y2 {inset 0.165}} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

load detector
box values 0 0 0 0

# Rows (y of each centre)
set row_follow 0.0
set row_sink 14.1
set row_gain 31.8
set row_header 52.7

# Followers on outp and outn about the replica pair, mirror-symmetric, so the offset and the
# drift of vdd are common to rect and repl. Gates are tapped on the outer side.
set gate(outp) [mos nfet -4.6 $row_follow 2 4.5 0.15 -1 chA ch0 rect vdd_sw -1 middle]
set gate(repl_left) [mos nfet -1.6 $row_follow 2 4.5 0.15 -1 chA ch0 repl vdd_sw -1 middle]
set gate(repl_right) [mos nfet 1.6 $row_follow 2 4.5 0.15 -1 chA ch0 repl vdd_sw 1 middle]
set gate(outn) [mos nfet 4.6 $row_follow 2 4.5 0.15 -1 chA ch0 rect vdd_sw 1 middle]
foreach side {repl_left repl_right} {
    lassign $gate($side) x y
    riser $x $y ch0 vdd
}

# idet switches and the current sinks (L = 1 um). The rectifier and replica sinks sit side by
# side beside the idet diode; the tail sinks and the output sink sit under the undegenerated pair, whose
# columns stop at the top track, so that no column crosses another net's column. The tail sink
# has six fingers for the doubled tail current, so M16, M17 and the output sink sit further out.
# x w l nf dir source drain gate side tap
set sinks {
    {-26.0 2 0.15 1 1 nb ibias en -1 top}
    {-23.0 0.5 0.15 1 -1 vss nb en_b -1 top}
    {-16.4 4 1 1 -1 vss nref nref -1 bottom}
    {-13.8 2 1 1 -1 vss nb nb -1 bottom}
    {-11.2 3 1 1 -1 vss repl nb -1 bottom}
    {-8.6 3 1 1 -1 vss rect nb -1 bottom}
    {-6.0 6 1 1 1 vss tail1 nref -1 bottom}
    {0.0 8 1 6 1 vss tail3 nref -1 bottom}
    {6.0 6 1 1 1 vss tail2 nref 1 bottom}
    {10.3 10 1 3 1 vss vdet nb 1 bottom}
}
foreach sink $sinks {
    lassign $sink x w l nf dir source drain gate_net side where
    lassign [mos nfet $x $row_sink $nf $w $l $dir chV chA $source $drain $side $where] tx ty
    riser $tx $ty [expr {$where eq "top" ? "chB" : "chA"}] $gate_net
}

# Gain stage: M21 and M22 as ABBA in halves about the axis, M14 and M15 as ABBA in single
# fingers beside them, then the output follower. Gates are tapped at the top. M21's halves have
# eight 10 um fingers and M22's four of 7.5 um, so that both halves of each stay mirror images
# with a source at either end; M14, M15 and the follower are moved out to make room.
set half_pairs {{-8.48 filt vdd_sw -1 8 10} {-2.3 filt_r gain -1 4 7.5} {2.3 filt_r gain 1 4 7.5} {8.48 filt vdd_sw 1 8 10}}
foreach unit $half_pairs {
    lassign $unit x gate_net drain side nf w
    lassign [mos nfet $x $row_gain $nf $w 0.5 1 chB chV tail3 $drain $side top] tx ty
    riser $tx $ty chB $gate_net
}
set degenerated {{-21.3 filt vdd_sw tail1} {-18.7 filt_r gain tail2} {-16.1 filt_r gain tail2} {-13.5 filt vdd_sw tail1}}
foreach unit $degenerated {
    lassign $unit x gate_net drain source
    lassign [mos nfet $x $row_gain 1 10 0.5 1 chB chV $source $drain -1 top] tx ty
    riser $tx $ty chB $gate_net
}
lassign [mos nfet 17.9 $row_gain 20 10 0.15 1 chB chV vdet vdd_sw 1 middle] tx ty
riser $tx $ty chB gain

# Enable: inverter nfets, the vdd_sw pull-down and the header's pfets above them
foreach device {{-30.0 0.5 en_b det_en} {-27.0 0.5 en en_b} {-24.0 1 vdd_sw en_b}} {
    lassign $device x w drain gate_net
    lassign [mos nfet $x $row_gain 1 $w 0.15 1 chB chV vss $drain -1 top] tx ty
    riser $tx $ty chB $gate_net
}
rect nwell -31.3 [expr {$row_header - 6.1}] -17.4 [expr {$row_header + 6.1}]
foreach device {{-30.0 1 1 en_b det_en -1 bottom} {-27.0 1 1 en en_b -1 bottom} {-20.0 10 6 vdd_sw en_b 1 middle}} {
    lassign $device x w nf drain gate_net side where
    lassign [mos pfet $x $row_header $nf $w 0.15 -1 chT chB vdd $drain $side $where] tx ty
    riser $tx $ty chB $gate_net
    ring_tie $x $row_header $nf
}

# R1 and R2 beside the followers, so that rect and repl stay short and alike; their far heads
# rise on m4 to filt and filt_r
foreach {x near far} {16.4 rect filt 17.9 repl filt_r} {
    lassign [resistor $x -1.0 3] low high
    head $x $high chA $near
    tap $x $low
    riser $x $low chB $far
}

# R5 as one five-finger snake, so that it has a single pair of heads as in the schematic: five
# straight segments in series simulated 37 mV higher at vdet at tt, because every extra head adds to
# R5 and lowers the tail currents. Fingers of 12.73 um extract as l = 60, because Magic counts
# each bend short. The generator leaves the end contacts without metal, so mcon and m1 are added.
set snake_finger 12.73
set head_y [expr {$snake_finger / 2.0 - 1.08}]
load detector_r5
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $snake_finger nx 5 snake 1 guard 0]]
foreach sign {-1 1} {
    set x [expr {$sign * 1.66}]
    set y [expr {$sign * $head_y}]
    rect mcon [expr {$x - 0.095}] [expr {$y - 0.9925}] [expr {$x + 0.095}] [expr {$y + 0.9925}]
    rect m1 [expr {$x - 0.125}] [expr {$y - 1.0525}] [expr {$x + 0.125}] [expr {$y + 1.0525}]
}
save detector_r5
load detector
set r5_x 31.0
set r5_y 22.0
place detector_r5 $r5_x $r5_y
head [expr {$r5_x - 1.66}] [expr {$r5_y - $head_y}] chA nref
head [expr {$r5_x + 1.66}] [expr {$r5_y + $head_y}] chB vdd_sw

# R3 between the degenerated pair's tails, R4 the gain stage's load
lassign [resistor 38.5 17.0 3] low high
head 38.5 $high chV tail1
head 38.5 $low chV tail2 1.2
lassign [resistor 41.5 28.0 14] low high
head 41.5 $high chB gain
head 41.5 $low chB vdd_sw 1.2

# MIMs, top plate first: each sits beside its track, which lands on the top plate with a via3.
# C1 and C2 sit below channel A beside the followers, C3 and C4 beside channel B on the right.
# The tracks keep 1.34 um from each capm (capm.11).
set ring_right 54.0
set ring_bottom -7.3
foreach {net channel mim_x offset} {rect chA 11.5 -4.7 repl chA 23.5 -4.7 filt chB 48.5 -4.7 filt_r chB 48.5 4.7} {
    set y [touch $channel $net [expr {$mim_x - 1.0}]]
    set yc [expr {$y + $offset}]
    device detector_mim sky130_fd_pr__cap_mim_m3_1 {w 6 l 6}
    place detector_mim $mim_x $yc
    via 3 [expr {$mim_x - 1.0}] $y 0.4
    set plate_edge [expr {$yc - ($offset > 0 ? 2.5 : -2.5)}]
    rect m4 [expr {$mim_x - 1.2}] $y [expr {$mim_x - 0.8}] $plate_edge

    # bottom plate to the substrate ring
    set bottom [expr {$mim_x + 3.67}]
    via 2 $bottom $yc
    via 1 $bottom $yc
    if {$channel eq "chA"} {
        rect m1 [expr {$bottom - 0.2}] $ring_bottom [expr {$bottom + 0.2}] [expr {$yc + 0.2}]
    } else {
        rect m1 [expr {$bottom - 0.2}] [expr {$yc - 0.2}] [expr {$ring_right + 0.4}] [expr {$yc + 0.2}]
    }
}

# Substrate ring and tap strips along the channels beside the nfet rows (vss)
set ring_left -33.8
set ring_top 45.4
set ring_width 0.8
tap_strip $ring_left $ring_bottom [expr {$ring_right + $ring_width}] [expr {$ring_bottom + $ring_width}] 0.23
tap_strip $ring_left [expr {$ring_top - $ring_width}] [expr {$ring_right + $ring_width}] $ring_top 0.23
tap_strip $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top 0.23
tap_strip $ring_right $ring_bottom [expr {$ring_right + $ring_width}] $ring_top 0.23
tap_strip $ring_left 2.95 7.0 3.45
tap_strip $ring_left 19.75 21.0 20.25

# vss tracks down to the ring's left side
foreach channel {chA chV} {
    set x [expr {$ring_left + 0.4}]
    set y [touch $channel vss $x]
    via 1 $x $y
    via 2 $x $y 0.28
}

# vdd and vdd_sw between the channels, up the left edge on m4
set edge_left -36.5
set block_top 61.0
set block_bottom -8.5
foreach {net x low_channel high_channel} {vdd -35.2 ch0 chT vdd_sw -34.2 ch0 chB} {
    set low [touch $low_channel $net $x]
    set high [touch $high_channel $net $x]
    via 3 $x $low 0.4
    via 3 $x $high 0.4
    rect m4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$net eq "vdd" ? $block_top : $high}]
}

# Inputs: outp and outn straight down to the bottom edge, at equal length
foreach net {outp outn} {
    lassign $gate($net) x y
    rect m4 [expr {$x - 0.3}] $block_bottom [expr {$x + 0.3}] $y
}

# vdet up to the top edge
set vdet_x 22.0
set y [touch chV vdet $vdet_x]
via 3 $vdet_x $y 0.4
rect m4 [expr {$vdet_x - 0.3}] $y [expr {$vdet_x + 0.3}] $block_top

# det_en and ibias to the left edge
touch chB det_en $edge_left
touch chV ibias $edge_left

# Tracks
foreach key [array names reach] {
    lassign $reach($key) low high
    set y $track($key)
    rect m3 [expr {$low - 0.26}] [expr {$y - 0.25}] [expr {$high + 0.26}] [expr {$y + 0.25}]
}

# Ports
port_label outp m4 -5.9 $block_bottom -5.3 [expr {$block_bottom + 0.6}]
port_label outn m4 5.3 $block_bottom 5.9 [expr {$block_bottom + 0.6}]
port_label det_en m3 $edge_left [expr {$track(chB,det_en) - 0.25}] [expr {$edge_left + 0.5}] [expr {$track(chB,det_en) + 0.25}]
port_label ibias m3 $edge_left [expr {$track(chV,ibias) - 0.25}] [expr {$edge_left + 0.5}] [expr {$track(chV,ibias) + 0.25}]
port_label vdet m4 [expr {$vdet_x - 0.3}] [expr {$block_top - 0.6}] [expr {$vdet_x + 0.3}] $block_top
port_label vdd m4 -35.5 [expr {$block_top - 0.6}] -34.9 $block_top
port_label vss m1 0.0 $ring_bottom 1.0 [expr {$ring_bottom + $ring_width}]

select top cell
drc check
drc catchup
puts "DRC count: [drc list count total]"
save detector
gds write detector.gds
quit -noprompt
