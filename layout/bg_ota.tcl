# ----------------------------------------------------------------------------
# bg_ota.tcl   folded-cascode OTA from the kit's generators
# ----------------------------------------------------------------------------

load bg_ota -force

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Metal1 is drawn vertically (device strips, trunks, spines, straps) and
# metal2 horizontally (buses, bias lines), which keeps every crossing legal.

set axis          32.0
set width         64.0

# left channel trunks, mirrored on the right
set sump_x         2.0
set outp_x         3.5
set foldp_x        5.0

# tap rings, outer edges
set ring_left      6.0
set ring_right    58.0

# spines inside the rings
set sink_spine_x   7.15
set tail_spine_x  [expr {$axis - 7.23}]

# device sizes
set source_params        {w 20   l 4   nf 1 guard 0}
set pmos_cascode_params  {w 20   l 2   nf 4 guard 0}
set input_params         {w 12.5 l 0.5 nf 4 guard 0}
set input_dummy_params   {w 12.5 l 0.5 nf 1 guard 0}
set tail_params          {w 4    l 4   nf 1 guard 0}
set nmos_cascode_params  {w 6    l 2   nf 4 guard 0}
set sink_upper_params    {w 2    l 7   nf 1 guard 0 topc 0}
set sink_lower_params    {w 2    l 7   nf 1 guard 0 botc 0}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc mirror {x} {
    return [expr {2 * $::axis - $x}]
}

# a rectangle and its mirror image
proc both {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [mirror $x1] $y0 [mirror $x0] $y1
}

# Via1 centred at x, y. The metal1 pad extends 0.03 past the via at top and
# bottom, since the device strips are narrower than the via (via.5a).
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via_both {x y} {
    via $x $y
    via [mirror $x] $y
}

# tap band with its contact strip, optionally strapped in metal1
proc tap_band {diffusion contact x0 y0 x1 y1 strapped} {
    set inset 0.165
    rect $diffusion $x0 $y0 $x1 $y1
    rect locali     $x0 $y0 $x1 $y1
    set layers [list $contact]
    if {$strapped} {
        rect metal1 $x0 $y0 $x1 $y1
        lappend layers mcon
    }
    foreach layer $layers {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# tap ring of 0.5 um bands on its outer edges
proc tap_ring {diffusion contact x0 y0 x1 y1} {
    set band 0.5
    tap_band $diffusion $contact $x0 $y0 $x1 [expr {$y0 + $band}] 1
    tap_band $diffusion $contact $x0 [expr {$y1 - $band}] $x1 $y1 1
    tap_band $diffusion $contact $x0 $y0 [expr {$x0 + $band}] $y1 1
    tap_band $diffusion $contact [expr {$x1 - $band}] $y0 $x1 $y1 1
}

# ----------------------------------------------------------------------------
# PMOS sources
# ----------------------------------------------------------------------------

set column_x0      7.53
set column_pitch   5.5
set row_y          {upper 109.4 lower 87.2}

# bus centres above a row's origin
set row_bus        {vdd 3.4 foldp 9.3 foldn 15.3}

proc column_x {column} {
    return [expr {$::column_x0 + $column * $::column_pitch}]
}

# unit of 20/4, source on vdd, drain on its side's bus
proc source_unit {name row column net} {
    set x [column_x $column]
    set y [dict get $::row_y $row]
    device sky130_fd_pr__pfet_01v8 $name $x $y $::source_params
    via [expr {$x + 0.325}] [expr {$y + [dict get $::row_bus vdd]}]
    via [expr {$x + 4.615}] [expr {$y + [dict get $::row_bus $net]}]
}

# end dummy, every terminal on vdd
proc source_dummy {name row column} {
    set x [column_x $column]
    set y [dict get $::row_y $row]
    device sky130_fd_pr__pfet_01v8 $name $x $y $::source_params
    rect metal1 [expr {$x + 0.21}] [expr {$y + 0.065}] [expr {$x + 4.73}] [expr {$y + 20.935}]
    via [expr {$x + 2.47}] [expr {$y + [dict get $::row_bus vdd]}]
}

# upper row A B B A A B B, lower row B A A B B A A (A on foldp, B on foldn)
source_dummy  source_dummy_1  upper  0
source_unit   Xmsp1           upper  1  foldp
source_unit   Xmsn1           upper  2  foldn
source_unit   Xmsn2           upper  3  foldn
source_unit   Xmsp2           upper  4  foldp
source_unit   Xmsp3           upper  5  foldp
source_unit   Xmsn3           upper  6  foldn
source_unit   Xmsn4           upper  7  foldn
source_dummy  source_dummy_2  upper  8

source_dummy  source_dummy_3  lower  0
source_unit   Xmsn5           lower  1  foldn
source_unit   Xmsp4           lower  2  foldp
source_unit   Xmsp5           lower  3  foldp
source_unit   Xmsn6           lower  4  foldn
source_unit   Xmsn7           lower  5  foldn
source_unit   Xmsp6           lower  6  foldp
source_unit   Xmsp7           lower  7  foldp
source_dummy  source_dummy_4  lower  8

# row buses
foreach row {upper lower} {
    set y [dict get $row_y $row]
    rect metal2 $ring_left [expr {$y + 3.0}] $ring_right [expr {$y + 3.8}]
    via_both [expr {$ring_left + 0.25}] [expr {$y + 3.4}]
    rect metal2 [expr {$foldp_x - 0.2}] [expr {$y + 9.0}] [expr {[column_x 7] + 4.915}] [expr {$y + 9.6}]
    via $foldp_x [expr {$y + 9.3}]
    rect metal2 [expr {[column_x 1] + 4.315}] [expr {$y + 15.0}] [mirror [expr {$foldp_x - 0.2}]] [expr {$y + 15.6}]
    via [mirror $foldp_x] [expr {$y + 15.3}]
}

# vbp, one gate bar between the rows
rect metal1 [expr {[column_x 1] + 0.49}] 107.905 [expr {[column_x 7] + 4.45}] 109.695
rect metal2 0 108.55 14.1 109.05
via 13.82 108.8

# ----------------------------------------------------------------------------
# PMOS cascodes
# ----------------------------------------------------------------------------

set pmos_cascode_x  9.0
set pmos_cascode_y  65.0

device sky130_fd_pr__pfet_01v8 Xmpc1 $pmos_cascode_x $pmos_cascode_y $pmos_cascode_params
device sky130_fd_pr__pfet_01v8 Xmpc2 [mirror [expr {$pmos_cascode_x + 9.81}]] $pmos_cascode_y $pmos_cascode_params

# vbpc gate bar under both
rect metal1 [expr {$pmos_cascode_x + 0.49}] 64.65 [mirror [expr {$pmos_cascode_x + 0.49}]] 65.295
rect metal2 0 64.7 10.0 65.2
via 9.75 64.95

# fold node on the inner strips, output on the outer ones
both metal2 [expr {$foldp_x - 0.2}] 70.0 [expr {$pmos_cascode_x + 7.495}] 70.6
via_both $foldp_x 70.3
foreach offset {2.615 7.195} {
    via_both [expr {$pmos_cascode_x + $offset}] 70.3
}
both metal2 [expr {$outp_x - 0.2}] 80.0 [expr {$pmos_cascode_x + 9.785}] 80.6
via_both $outp_x 80.3
foreach offset {0.325 4.905 9.485} {
    via_both [expr {$pmos_cascode_x + $offset}] 80.3
}

# ----------------------------------------------------------------------------
# Input quad and tail
# ----------------------------------------------------------------------------

set quad_upper_y   47.2
set quad_lower_y   30.3
set quad_left_x   [expr {$axis - 3.95}]
set quad_right_x  [expr {$axis + 0.5}]
set quad_dummy_x  [expr {$axis - 6.03}]

# summing-node lines between the rows
set gate_line      {sump 46.35 sumn 44.55}

# half device of 50/0.5, sources on the tail bus, drains on a fold bus
proc input_device {name x y tail_y fold_y} {
    device sky130_fd_pr__nfet_01v8 $name $x $y $::input_params
    rect metal1 [expr {$x + 0.31}] [expr {$y + 0.05}]  [expr {$x + 3.14}] [expr {$y + 0.28}]
    rect metal1 [expr {$x + 0.31}] [expr {$y + 13.1}]  [expr {$x + 3.14}] [expr {$y + 13.33}]
    foreach offset {0.145 1.725 3.305} {
        via [expr {$x + $offset}] $tail_y
    }
    foreach offset {0.935 2.515} {
        via [expr {$x + $offset}] $fold_y
    }
}

# gate strap from a half device to one summing-node line
proc strap {x row net} {
    set y [dict get $::gate_line $net]
    if {$row eq "upper"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] 47.48
    } else {
        rect metal1 [expr {$x - 0.15}] 43.4 [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    via $x $y
}

# cross-coupled quad, A B over B A
input_device  Xmin1a  $quad_left_x   $quad_upper_y  52.3  56.3
input_device  Xmin2a  $quad_right_x  $quad_upper_y  52.3  56.3
input_device  Xmin2b  $quad_left_x   $quad_lower_y  37.3  35.3
input_device  Xmin1b  $quad_right_x  $quad_lower_y  37.3  33.3

# gate straps
strap  [expr {$axis - 1.3}]   upper  sump
strap  [expr {$axis + 1.3}]   upper  sumn
strap  [expr {$axis - 3.15}]  lower  sumn
strap  [expr {$axis + 3.15}]  lower  sump

rect metal2 [expr {$sump_x - 0.2}] 46.1 [expr {$axis + 3.45}] 46.6
via $sump_x 46.35
rect metal2 [expr {$axis - 3.45}] 44.3 [mirror [expr {$sump_x - 0.2}]] 44.8
via [mirror $sump_x] 44.55

# end dummies, tied to the ring above and below
device sky130_fd_pr__nfet_01v8 input_dummy_1 $quad_dummy_x $quad_upper_y $input_dummy_params
device sky130_fd_pr__nfet_01v8 input_dummy_2 [mirror [expr {$quad_dummy_x + 1.08}]] $quad_upper_y $input_dummy_params
device sky130_fd_pr__nfet_01v8 input_dummy_3 $quad_dummy_x $quad_lower_y $input_dummy_params
device sky130_fd_pr__nfet_01v8 input_dummy_4 [mirror [expr {$quad_dummy_x + 1.08}]] $quad_lower_y $input_dummy_params
both metal1 [expr {$quad_dummy_x + 0.03}] 47.25 [expr {$quad_dummy_x + 1.05}] 61.45
both metal1 [expr {$quad_dummy_x + 0.03}] 29.25 [expr {$quad_dummy_x + 1.05}] 43.63

# fold buses
both metal2 [expr {$foldp_x - 0.2}] 56.0 [expr {$quad_left_x + 2.815}] 56.6
via_both $foldp_x 56.3
rect metal2 [expr {$foldp_x - 0.2}] 33.0 [expr {$quad_right_x + 2.815}] 33.6
via $foldp_x 33.3
rect metal2 [expr {$quad_left_x + 0.635}] 35.0 [mirror [expr {$foldp_x - 0.2}]] 35.6
via [mirror $foldp_x] 35.3

# tail buses and spines
foreach y {37.3 52.3} {
    rect metal2 [expr {$tail_spine_x - 0.3}] [expr {$y - 0.3}] [mirror [expr {$tail_spine_x - 0.3}]] [expr {$y + 0.3}]
    via_both $tail_spine_x $y
}
both metal1 [expr {$tail_spine_x - 0.2}] 37.0 [expr {$tail_spine_x + 0.2}] 55.0

# Tail units beside the quad, three a side. The vtail line lands on the gate
# link between the lower two units of each column.
set tail_x  [expr {$axis - 16.0}]
set tail_y  {39.97 46.05 52.13}

foreach left {Xmtl1 Xmtl2 Xmtl3} right {Xmtl4 Xmtl5 Xmtl6} y $tail_y {
    device sky130_fd_pr__nfet_01v8 $left  $tail_x $y $tail_params
    device sky130_fd_pr__nfet_01v8 $right [mirror [expr {$tail_x + 4.58}]] $y $tail_params
    both metal1 [expr {$ring_left + 0.25}] [expr {$y + 2.2}] [expr {$tail_x + 0.26}] [expr {$y + 2.6}]
    both metal1 [expr {$tail_x + 4.32}] [expr {$y + 2.2}] [expr {$tail_spine_x + 0.2}] [expr {$y + 2.6}]
}
foreach lower [lrange $tail_y 0 1] upper [lrange $tail_y 1 2] {
    both metal1 [expr {$tail_x + 2.09}] [expr {$lower + 4.6}] [expr {$tail_x + 2.49}] [expr {$upper + 0.28}]
}
rect metal2 0 45.2 [expr {[mirror [expr {$tail_x + 2.29}]] + 0.3}] 45.7
via_both [expr {$tail_x + 2.29}] 45.45

# ----------------------------------------------------------------------------
# NMOS cascodes and sinks
# ----------------------------------------------------------------------------

# The cascodes are drawn in fingers of 6 um, the width of their replica in
# bg_bias, because the models are binned by finger width.
set nmos_cascode_x  9.0
set nmos_cascode_y  15.6

device sky130_fd_pr__nfet_01v8 Xmnc1 $nmos_cascode_x $nmos_cascode_y $nmos_cascode_params
device sky130_fd_pr__nfet_01v8 Xmnc2 [mirror [expr {$nmos_cascode_x + 9.45}]] $nmos_cascode_y $nmos_cascode_params

# vbnc gate bar under both
rect metal1 [expr {$nmos_cascode_x + 0.31}] 15.2 [mirror [expr {$nmos_cascode_x + 0.31}]] 15.88
rect metal2 0 15.3 9.85 15.8
via 9.6 15.55

# sink node on the outer and centre strips, output on the other two
both metal2 [expr {$sink_spine_x - 0.3}] 18.0 [expr {$nmos_cascode_x + 9.605}] 18.6
foreach offset {0.145 4.725 9.305} {
    via_both [expr {$nmos_cascode_x + $offset}] 18.3
}
via_both $sink_spine_x 18.3
both metal2 [expr {$outp_x - 0.2}] 20.7 [expr {$nmos_cascode_x + 7.315}] 21.3
foreach offset {2.435 7.015} {
    via_both [expr {$nmos_cascode_x + $offset}] 21.0
}
via_both $outp_x 21.0

# Sinks in two rows whose gate contacts face each other, so that the drain
# and source strips run out to the buses above and below.
set sink_x0     7.76
set sink_pitch  8.18
set sink_y      {upper 9.6 lower 5.2}

# bus centres per row
set sink_bus    {upper {sinkp 12.85 sinkn 12.85 vss 13.75} lower {sinkn 4.45 sinkp 3.55 vss 2.6}}

proc sink_unit {name row column drain} {
    set x [expr {$::sink_x0 + $column * $::sink_pitch}]
    set y [dict get $::sink_y $row]
    if {$row eq "upper"} {
        device sky130_fd_pr__nfet_01v8 $name $x $y $::sink_upper_params
    } else {
        device sky130_fd_pr__nfet_01v8 $name $x $y $::sink_lower_params
    }
    # drains face the axis
    if {$column <= 2} {
        set strips [list 7.435 $drain 0.145 vss]
    } else {
        set strips [list 0.145 $drain 7.435 vss]
    }
    foreach {offset net} $strips {
        set strip_x [expr {$x + $offset}]
        set bus_y [dict get $::sink_bus $row $net]
        if {$row eq "upper"} {
            rect metal1 [expr {$strip_x - 0.115}] [expr {$y + 2.44}] [expr {$strip_x + 0.115}] [expr {$bus_y + 0.2}]
        } else {
            rect metal1 [expr {$strip_x - 0.115}] [expr {$bus_y - 0.2}] [expr {$strip_x + 0.115}] [expr {$y + 0.13}]
        }
        via $strip_x $bus_y
    }
}

# each side's vbn pair and vcntl pair centred on the axis
foreach {name    row    column  drain} {
         Xmkp1   upper  1       sinkp
         Xmkp3   upper  2       sinkp
         Xmkn3   upper  3       sinkn
         Xmkn1   upper  4       sinkn
         Xmkn2   lower  1       sinkn
         Xmkn4   lower  2       sinkn
         Xmkp4   lower  3       sinkp
         Xmkp2   lower  4       sinkp} {
    sink_unit $name $row $column $drain
}

# end dummies
device sky130_fd_pr__nfet_01v8 sink_dummy_1 $sink_x0 9.6 $sink_upper_params
device sky130_fd_pr__nfet_01v8 sink_dummy_2 [mirror [expr {$sink_x0 + 7.58}]] 9.6 $sink_upper_params
device sky130_fd_pr__nfet_01v8 sink_dummy_3 $sink_x0 5.2 $sink_lower_params
device sky130_fd_pr__nfet_01v8 sink_dummy_4 [mirror [expr {$sink_x0 + 7.58}]] 5.2 $sink_lower_params
both metal1 [expr {$sink_x0 + 0.03}] 9.65 [expr {$sink_x0 + 7.55}] 13.95
both metal1 [expr {$sink_x0 + 0.03}] 2.4  [expr {$sink_x0 + 7.55}] 7.72
via_both [expr {$sink_x0 + 3.79}] 13.75
via_both [expr {$sink_x0 + 3.79}] 2.6

# gate straps across the middle channel
foreach {column net} {1 vbn 2 vcntl 3 vcntl 4 vbn} {
    set x [expr {$sink_x0 + $column * $sink_pitch + 3.79}]
    rect metal1 [expr {$x - 0.15}] 7.49 [expr {$x + 0.15}] 9.88
    via $x [dict get {vbn 8.3 vcntl 9.1} $net]
}
rect metal2 0 8.1 [expr {$sink_x0 + 4 * $sink_pitch + 4.09}] 8.5
rect metal2 [expr {$sink_x0 + 2 * $sink_pitch + 3.49}] 8.9 [expr {$sink_x0 + 3 * $sink_pitch + 4.09}] 9.3

# vcntl down the axis to the bottom edge
rect metal1 [expr {$axis - 0.13}] 1.3 [expr {$axis + 0.13}] 9.3
via $axis 9.1
via $axis 1.55

# sink buses and spines
both metal2 [expr {$sink_spine_x - 0.3}] 12.6 [expr {$axis - 0.2}] 13.1
via_both $sink_spine_x 12.85
rect metal2 [expr {$sink_spine_x - 0.3}] 3.3 [expr {$sink_x0 + 4 * $sink_pitch + 0.445}] 3.8
via $sink_spine_x 3.55
rect metal2 [expr {$sink_x0 + $sink_pitch + 7.135}] 4.2 [mirror [expr {$sink_spine_x - 0.3}]] 4.7
via [mirror $sink_spine_x] 4.45
both metal1 [expr {$sink_spine_x - 0.15}] 3.3 [expr {$sink_spine_x + 0.15}] 18.6
foreach y {2.6 13.75} {
    rect metal2 $ring_left [expr {$y - 0.3}] $ring_right [expr {$y + 0.3}]
    via_both [expr {$ring_left + 0.25}] $y
}

# ----------------------------------------------------------------------------
# Wells and rings
# ----------------------------------------------------------------------------

# The middle PMOS columns lie more than 15 um from the ring (LU.3), so n-tap
# bars cross the well between the rows. They reach vdd through the ring in
# locali alone, to leave metal1 free for the gate bars.
rect nwell [expr {$ring_left - 0.3}] 63.2 [expr {$ring_right + 0.3}] 131.9
tap_ring nsd nsc $ring_left 63.5 $ring_right 131.6
tap_band nsd nsc $ring_left 86.35  $ring_right 86.85  0
tap_band nsd nsc $ring_left 108.55 $ring_right 109.05 0
tap_ring psd psc $ring_left 29.0 $ring_right 61.7
tap_ring psd psc $ring_left 0.25 $ring_right 29.5

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

rect metal1 [expr {$sump_x - 0.2}]           46.1  [expr {$sump_x + 0.2}]           131.8
rect metal1 [mirror [expr {$sump_x + 0.2}]]  44.3  [mirror [expr {$sump_x - 0.2}]]  131.8
both metal1 [expr {$outp_x - 0.2}]           20.7  [expr {$outp_x + 0.2}]           131.8
rect metal1 [expr {$foldp_x - 0.2}]          33.0  [expr {$foldp_x + 0.2}]          119.0
rect metal1 [mirror [expr {$foldp_x + 0.2}]] 35.0  [mirror [expr {$foldp_x - 0.2}]] 125.0
via_both $sump_x 131.5
via_both $outp_x 131.5

# A vss shield runs between each summing-node trunk and its output trunk.
# Without it the two couple by 3 fF, which adds to Cf and costs 0.15% of gain.
set shield_x [expr {($sump_x + $outp_x) / 2.0}]
both metal1 [expr {$shield_x - 0.15}] 0.3 [expr {$shield_x + 0.15}] 131.8
via_both $shield_x 0.5

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# signals on the top edge, biases on the left, vcntl at the bottom
pin bg_ota sump   metal2   1.5  131.0   2.5  132.0
pin bg_ota outp   metal2   3.0  131.0   4.0  132.0
pin bg_ota outn   metal2  60.0  131.0  61.0  132.0
pin bg_ota sumn   metal2  61.5  131.0  62.5  132.0
pin bg_ota vbp    metal2   0.0  108.3   1.0  109.3
pin bg_ota vbpc   metal2   0.0   64.45  1.0   65.45
pin bg_ota vtail  metal2   0.0   44.95  1.0   45.95
pin bg_ota vbnc   metal2   0.0   15.05  1.0   16.05
pin bg_ota vbn    metal2   0.0    7.8   1.0    8.8
pin bg_ota vcntl  metal2  31.5    0.0  32.5    1.9

# Supply rails over the outer ring bands. The vcntl pin splits the vss rail,
# and its right half is joined to the pin through the ring.
pin bg_ota vdd    metal2   5.0  130.8  59.0  132.0
pin bg_ota vss    metal2   0.0    0.0  31.0    1.0
rect metal2 33.0 0.0 $width 1.0
for {set x 8.0} {$x <= 56.0} {set x [expr {$x + 4.0}]} {
    via $x 131.35
    if {abs($x - $axis) > 2.0} {
        via $x 0.5
    }
}
