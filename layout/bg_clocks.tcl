# ----------------------------------------------------------------------------
# bg_clocks.tcl   non-overlapping clock generator in two rows
# ----------------------------------------------------------------------------

source layout/draw.tcl

load bg_clocks -force

# NMOS row below, PMOS row above, with the vss and vdd rails on the outer
# edges and a channel of metal2 tracks between the rows. Every terminal that
# is not on a rail rises on metal1 into the channel and meets its net's track
# through a via1. The phases leave on metal2 through the top edge, which faces
# the sampler's phase bus. clk enters at the left end, g4 and g4b at the
# right end beside the gated phases.

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# One column holds one NMOS and one PMOS on a shared gate net. Nets are given
# for the left strip, the gate and the right strip of each device. A side
# never carries two different nets into the channel from both rows.
#   nmos         w     l     left     gate          right         pmos         w     l     left     right
set columns {
    Xin1n        0.42  0.15  vss      clk           clkb          Xin1p        1     0.18  vdd      clkb
    Xin2n        0.42  0.15  vss      clkb          clk_buffered  Xin2p        1     0.18  vdd      clk_buffered
    Xlatch1na    0.84  0.15  stack1   clk_buffered  latch1        Xlatch1pa    0.84  0.18  vdd      latch1
    Xlatch1nb    0.84  0.15  vss      phi2b         stack1        Xlatch1pb    0.84  0.18  latch1   vdd
    Xlatch2na    0.84  0.15  stack2   clkb          latch2        Xlatch2pa    0.84  0.18  vdd      latch2
    Xlatch2nb    0.84  0.15  vss      phi1b         stack2        Xlatch2pb    0.84  0.18  latch2   vdd
    Xline1_0n    0.42  0.15  vss      latch1        line1_0       Xline1_0p    1     0.18  vdd      line1_0
    Xline1_1n    0.42  9     vss      line1_0       line1_1       Xline1_1p    0.42  3.6   vdd      line1_1
    Xline1_2n    0.42  2.4   vss      line1_1       line1_2       Xline1_2p    0.42  1     vdd      line1_2
    Xline1_3n    0.42  2.4   vss      line1_2       line1_3       Xline1_3p    0.42  1     vdd      line1_3
    Xline1_4n    0.42  2.4   vss      line1_3       line1_4       Xline1_4p    0.42  1     vdd      line1_4
    Xsharp1bn    0.42  0.15  vss      line1_4       sharp1b       Xsharp1bp    1     0.18  vdd      sharp1b
    Xsharp1n     0.42  0.15  vss      sharp1b       sharp1        Xsharp1p     1     0.18  vdd      sharp1
    Xdrive1bn    0.42  0.15  vss      sharp1        drive1b       Xdrive1bp    1     0.18  vdd      drive1b
    Xdrive1n     0.42  0.15  vss      sharp1b       drive1        Xdrive1p     1     0.18  vdd      drive1
    Xline2_0n    0.42  0.15  vss      latch2        line2_0       Xline2_0p    1     0.18  vdd      line2_0
    Xline2_1n    0.42  9     vss      line2_0       line2_1       Xline2_1p    0.42  3.6   vdd      line2_1
    Xline2_2n    0.42  2.4   vss      line2_1       line2_2       Xline2_2p    0.42  1     vdd      line2_2
    Xline2_3n    0.42  2.4   vss      line2_2       line2_3       Xline2_3p    0.42  1     vdd      line2_3
    Xline2_4n    0.42  2.4   vss      line2_3       line2_4       Xline2_4p    0.42  1     vdd      line2_4
    Xsharp2bn    0.42  0.15  vss      line2_4       sharp2b       Xsharp2bp    1     0.18  vdd      sharp2b
    Xsharp2n     0.42  0.15  vss      sharp2b       sharp2        Xsharp2p     1     0.18  vdd      sharp2
    Xdrive2bn    0.84  0.15  vss      sharp2        drive2b       Xdrive2bp    2     0.18  vdd      drive2b
    Xdrive2n     0.84  0.15  vss      sharp2b       drive2        Xdrive2p     2     0.18  vdd      drive2
    Xearly1n     0.42  0.15  vss      line1_1       early1        Xearly1p     1     0.18  vdd      early1
    Xdrive1ebna  0.84  0.15  stack1e  early1        drive1eb      Xdrive1ebpa  0.84  0.18  vdd      drive1eb
    Xdrive1ebnb  0.84  0.15  vss      phi1          stack1e       Xdrive1ebpb  0.84  0.18  drive1eb vdd
    Xdrive1en    0.42  0.15  vss      drive1eb      drive1e       Xdrive1ep    1     0.18  vdd      drive1e
    Xphi1n       1     0.15  vss      drive1b       phi1          Xphi1p       2.6   0.18  vdd      phi1
    Xphi1bn      1     0.15  vss      drive1        phi1b         Xphi1bp      2.6   0.18  vdd      phi1b
    Xphi1en      0.5   0.15  vss      drive1eb      phi1e         Xphi1ep      1.2   0.18  vdd      phi1e
    Xphi1ebn     0.5   0.15  vss      drive1e       phi1eb        Xphi1ebp     1.2   0.18  vdd      phi1eb
    Xphi2n       1     0.15  vss      drive2b       phi2          Xphi2p       2.6   0.18  vdd      phi2
    Xphi2bn      1     0.15  vss      drive2        phi2b         Xphi2bp      2.6   0.18  vdd      phi2b
    Xphi2fna     0.5   0.15  vss      drive2b       phi2f         Xphi2fpa     2.6   0.18  stack2f  phi2f
    Xphi2fnb     0.5   0.15  vss      g4            phi2f         Xphi2fpb     2.6   0.18  stack2f  vdd
    Xphi2fbna    1     0.15  stack2fb drive2        phi2fb        Xphi2fbpa    1.3   0.18  vdd      phi2fb
    Xphi2fbnb    1     0.15  vss      g4b           stack2fb      Xphi2fbpb    1.3   0.18  phi2fb   vdd
    Xphi2rna     0.5   0.15  vss      drive2b       phi2r         Xphi2rpa     2.6   0.18  stack2r  phi2r
    Xphi2rnb     0.5   0.15  vss      g4b           phi2r         Xphi2rpb     2.6   0.18  stack2r  vdd
    Xphi2rbna    1     0.15  stack2rb drive2        phi2rb        Xphi2rbpa    1.3   0.18  vdd      phi2rb
    Xphi2rbnb    1     0.15  vss      g4            stack2rb      Xphi2rbpb    1.3   0.18  phi2rb   vdd
}

# phases out through the top edge, each from its PMOS's right strip
set outputs {
    phi1   Xphi1p      phi1b  Xphi1bp     phi1e  Xphi1ep     phi1eb Xphi1ebp
    phi2   Xphi2p      phi2b  Xphi2bp     phi2f  Xphi2fpa    phi2fb Xphi2fbpa
    phi2r  Xphi2rpa    phi2rb Xphi2rbpa
}

# channel track of each net, counted up from the NMOS row
set track_of {
    clk           0    clkb          1    clk_buffered  0    stack1        2
    latch1        3    phi2b         0    stack2        4    latch2        2
    phi1b         1    line1_0       4    line1_1       3    line1_2       4
    line1_3       4    line1_4       4    sharp1b       5    sharp1        4
    drive1b       6    drive1        4    line2_0       5    line2_1       2
    line2_2       2    line2_3       2    line2_4       2    sharp2b       5
    sharp2        2    drive2b       7    drive2        2    early1        5
    stack1e       3    drive1eb      8    phi1          5    drive1e       3
    phi1e         1    phi1eb        1    phi2          1    stack2f       1
    phi2f         0    g4            3    stack2fb      1    phi2fb        0
    g4b           4    stack2r       0    phi2r         1    stack2rb      0
    phi2rb        1
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set column_gap   0.3
set rail_height  0.5
set nmos_y       0.9
set track_pitch  0.6
set edge_margin  0.6

set track_count 0
dict for {net index} $track_of {
    set track_count [expr {max($track_count, $index + 1)}]
}

# The widest NMOS (1 um) and PMOS (2.6 um) set the channel floor and the
# vdd rail.
set nmos_top    [expr {$nmos_y + 1.0 + 0.52}]
set track_y0    [expr {$nmos_top + 0.43}]
set pmos_y      [expr {$track_y0 + ($track_count - 1) * $track_pitch + 0.4}]
set vdd_y0      [expr {$pmos_y + 3.6}]
set vdd_y1      [expr {$vdd_y0 + $rail_height}]
set top_edge    [expr {$vdd_y1 + 0.2}]

proc track_y {net} {
    return [expr {$::track_y0 + [dict get $::track_of $net] * $::track_pitch}]
}

proc on_rail {net} {
    return [expr {$net eq "vss" || $net eq "vdd"}]
}

# via1 with its metal1 pad, centred on (x, y), landing on a metal2 track
proc track_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Each terminal that goes to the channel is kept as net, riser x0, x1 and the
# row edge it starts from. The risers of the source and drain strips stand
# beside their strips, clear of the gate contact that faces the channel. The
# right strip of each PMOS is kept for the phase outputs.
set risers {}
set strip_of [dict create]
set x $edge_margin

foreach {nname nw nl nleft gate nright pname pw pl pleft pright} $columns {
    set nwidth [expr {$nl + 0.58}]
    set pwidth [expr {$pl + 0.94}]
    set half   [expr {max($nwidth / 2.0 + 0.2, $pwidth / 2.0 + 0.02)}]
    set centre [expr {$x + $half}]
    set nx     [expr {$centre - $nwidth / 2.0}]
    set px     [expr {$centre - $pwidth / 2.0}]

    device sky130_fd_pr__nfet_01v8 $nname $nx $nmos_y [list w $nw l $nl nf 1 guard 0 topc 1 botc 0]
    device sky130_fd_pr__pfet_01v8 $pname $px $pmos_y [list w $pw l $pl nf 1 guard 0 topc 0 botc 1]

    # nmos strips, down to vss or beside the strip up to the channel
    set bottom [expr {$nmos_y + 0.13}]
    set top    [expr {$bottom + $nw}]
    foreach {net strip0 riser0} [list \
            $nleft  [expr {$nx + 0.03}]            [expr {$nx - 0.2}] \
            $nright [expr {$nx + $nwidth - 0.26}]  [expr {$nx + $nwidth - 0.03}]] {
        if {$net eq "vss"} {
            rect metal1 $strip0 [expr {$rail_height - 0.1}] [expr {$strip0 + 0.23}] $top
        } elseif {[on_rail $net]} {
            puts "Error: $nname has a strip on $net"
        } else {
            rect metal1 [expr {min($strip0, $riser0)}] $bottom [expr {max($strip0, $riser0) + 0.23}] $top
            lappend risers [list $net $riser0 [expr {$riser0 + 0.23}] $bottom nmos]
        }
    }

    # pmos strips, up to vdd or beside the strip down to the channel
    set bottom [expr {$pmos_y + 0.5}]
    set top    [expr {$bottom + $pw}]
    foreach {net strip0 riser0} [list \
            $pleft  [expr {$px + 0.21}]            [expr {$px - 0.02}] \
            $pright [expr {$px + $pwidth - 0.44}]  [expr {$px + $pwidth - 0.21}]] {
        if {$net eq "vdd"} {
            rect metal1 $strip0 $bottom [expr {$strip0 + 0.23}] [expr {$vdd_y0 + 0.1}]
        } elseif {[on_rail $net]} {
            puts "Error: $pname has a strip on $net"
        } else {
            rect metal1 [expr {min($strip0, $riser0)}] $bottom [expr {max($strip0, $riser0) + 0.23}] $top
            lappend risers [list $net $riser0 [expr {$riser0 + 0.23}] $top pmos]
        }
    }
    dict set strip_of $pname [list [expr {$px + $pwidth - 0.44}] $bottom $top]

    # one gate riser from both gate contacts
    set nmos_gate [expr {$nmos_y + $nw + 0.29}]
    set pmos_gate [expr {$pmos_y + 0.295}]
    rect metal1 [expr {$centre - 0.115}] $nmos_gate [expr {$centre + 0.115}] $pmos_gate
    lappend risers [list $gate [expr {$centre - 0.115}] [expr {$centre + 0.115}] $nmos_gate gate]

    set x [expr {$centre + $half + $column_gap}]
}
set width [expr {$x - $column_gap + $edge_margin}]

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

# Risers run to their track, each with one via. The clk track runs on to the
# left edge and the g4 and g4b tracks to the right edge.
set span [dict create clk [list 0.0 0.0] g4 [list $width $width] g4b [list $width $width]]
set vias {}
foreach riser $risers {
    lassign $riser net x0 x1 from row
    if {![dict exists $track_of $net]} {
        puts "Error: $net has no track"
        continue
    }
    set y [track_y $net]
    if {$row eq "nmos"} {
        rect metal1 $x0 $from $x1 [expr {$y + 0.16}]
    } elseif {$row eq "pmos"} {
        rect metal1 $x0 [expr {$y - 0.16}] $x1 $from
    }
    set middle [expr {($x0 + $x1) / 2.0}]
    set repeated 0
    foreach {other at} $vias {
        if {$other eq $net && abs($at - $middle) < 0.1} {
            set repeated 1
        }
    }
    if {!$repeated} {
        track_via $middle $y
        lappend vias $net $middle
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $middle)}] [expr {max($high, $middle)}]]
    } else {
        dict set span $net [list $middle $middle]
    }
}

# Tracks that share a height must not meet.
dict for {net extent} $span {
    lassign $extent low high
    set y [track_y $net]
    set x0 [expr {max(0.0, $low - 0.2)}]
    set x1 [expr {min($width, $high + 0.2)}]
    rect metal2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    dict for {other other_extent} $span {
        if {$other ne $net && [dict get $track_of $other] == [dict get $track_of $net]} {
            lassign $other_extent other_low other_high
            if {$other_low - 0.2 < $high + 0.2 + 0.3 && $low - 0.2 < $other_high + 0.2 + 0.3} {
                puts "Error: tracks of $net and $other overlap"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------

proc tap_band {diffusion contact x0 y0 x1 y1} {
    set inset 0.165
    rect $diffusion $x0 $y0 $x1 $y1
    rect locali     $x0 $y0 $x1 $y1
    rect metal1     $x0 $y0 $x1 $y1
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

tap_band psd psc 0.0 0.0 $width $rail_height
tap_band nsd nsc 0.0 $vdd_y0 $width $vdd_y1
rect nwell -0.2 $pmos_y [expr {$width + 0.2}] $top_edge

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# Each phase rises on metal2 from its buffer's drain strip, over the vdd rail,
# to the top edge.
foreach {net device_name} $outputs {
    lassign [dict get $strip_of $device_name] strip0 bottom top
    set middle [expr {$strip0 + 0.115}]
    set y [expr {($bottom + $top) / 2.0}]
    track_via $middle $y
    rect metal2 [expr {$middle - 0.16}] [expr {$y - 0.16}] [expr {$middle + 0.16}] $top_edge
    pin bg_clocks $net metal2 [expr {$middle - 0.16}] [expr {$top_edge - 0.5}] [expr {$middle + 0.16}] $top_edge
}

set y [track_y clk]
pin bg_clocks clk metal2 0.0 [expr {$y - 0.16}] 0.5 [expr {$y + 0.16}]
foreach net {g4 g4b} {
    set y [track_y $net]
    pin bg_clocks $net metal2 [expr {$width - 0.5}] [expr {$y - 0.16}] $width [expr {$y + 0.16}]
}

pin bg_clocks vss metal1 0.0 0.0 1.0 $rail_height
pin bg_clocks vdd metal1 0.0 $vdd_y0 1.0 $vdd_y1

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "bg_clocks: [box_um] um"
gds write build/layout/bg_clocks.gds
quit -noprompt
