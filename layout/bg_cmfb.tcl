# ----------------------------------------------------------------------------
# bg_cmfb.tcl   switched-capacitor CMFB, MIM array and switches
# ----------------------------------------------------------------------------

load bg_cmfb -force

# The p side is drawn left of the axis and the n side is its mirror image.
# Offsets in the tables are from the axis, negative to the left, for the p
# side. Horizontal wires are metal2 above the switches and metal1 below them.

set axis      31.5
set width     63.0
set row        6.8
set array     17.2
set unit_size  8.78

proc xat {side x} {
    return [expr {$::axis + $side * $x}]
}

proc mrect {side layer x0 y0 x1 y1} {
    set a [xat $side $x0]
    set b [xat $side $x1]
    rect $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# centre y of each net's horizontal wire
set track {
    vss    1.5    vdd    2.5    phi1   3.4    phi1b  4.2
    phi2   5.0    phi2b  5.8
    vcm   10.2    crbot 11.0    out   11.8    crtop 12.6
    vcntl 13.4    vcmb  14.2
}

proc at {net} {
    return [dict get $::track $net]
}

# shared wires, absolute x
#   net    layer   x0     x1     half
set shared {
    vss    metal1   0.0   58.5   0.3
    vdd    metal1   8.0   63.0   0.3
    phi1   metal1   5.2   57.8   0.2
    phi1b  metal1   5.2   57.8   0.2
    phi2   metal1   5.2   57.8   0.2
    phi2b  metal1   5.2   57.8   0.2
    vcm    metal2   4.0   59.0   0.2
    vcntl  metal2  18.8   44.2   0.2
    vcmb   metal2   0.3   62.7   0.2
}
foreach {net layer x0 x1 half} $shared {
    rect $layer $x0 [expr {[at $net] - $half}] $x1 [expr {[at $net] + $half}]
}

# wires of one side, offsets from the axis
#   net    x0      x1
set sided {
    crbot  -26.3  -16.7
    out    -20.7   -8.7
    crtop  -22.8   -9.9
}
foreach side {1 -1} {
    foreach {net x0 x1} $sided {
        mrect $side metal2 $x0 [expr {[at $net] - 0.2}] $x1 [expr {[at $net] + 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

#   p side  n side  kind                         w     l     origin  left   right  gate   body
set switches {
    smp_n   smn_n   sky130_fd_pr__nfet_01v8_lvt  0.42  0.15  -26.8   vcm    crbot  phi2   vss
    smp_p   smn_p   sky130_fd_pr__pfet_01v8_lvt  0.42  0.35  -23.4   crbot  vcm    phi2b  vdd
    sop_p   son_p   sky130_fd_pr__pfet_01v8_lvt  0.42  0.35  -20.0   out    crbot  phi1b  vdd
    sop_n   son_n   sky130_fd_pr__nfet_01v8_lvt  0.42  0.15  -16.6   crbot  out    phi1   vss
    sbp     sbn     sky130_fd_pr__nfet_01v8      0.84  0.15  -13.2   vcmb   crtop  phi2   vss
    scp     scn     sky130_fd_pr__nfet_01v8      0.84  0.15   -9.8   crtop  vcntl  phi1   vss
    sdp     sdn     sky130_fd_pr__nfet_01v8      0.42  0.15   -6.4   vcntl  vcntl  phi1b  vss
}

# The generated devices are symmetric about their gate, so a mirrored copy
# is the same cell placed at the mirrored origin. Source and drain strips
# are carried out past the guard ring and rise on metal1, the gate drops on
# metal2 from its only contact, at the bottom, and the ring is tied at its
# lower edge. A top gate contact would leave a metal1 pad under the minimum
# area, so it is left off.
foreach side {1 -1} {
    foreach {pname nname kind w l origin left right gate body} $switches {
        if {[string match *pfet* $kind]} {
            set centre 0.89
            set strip  0.835
        } else {
            set centre 0.79
            set strip  0.785
        }
        set name [expr {$side > 0 ? $pname : $nname}]
        set x [expr {$axis + $side * ($origin + $centre) - $centre}]
        device $kind $name $x $row [list w $w l $l topc 0]

        # source and drain risers
        set bottom [expr {$row + $strip}]
        set top    [expr {$bottom + $w}]
        set inner  [expr {$origin + 0.685}]
        set outer  [expr {$origin - 0.4}]
        foreach {net near column} [list \
                $left  $inner                                 $outer \
                $right [expr {2 * $origin + 2 * $centre - $inner}] \
                       [expr {2 * $origin + 2 * $centre - $outer}]] {
            mrect $side metal1 $near $bottom $column $top
            mrect $side metal1 [expr {$column - 0.16}] $bottom \
                               [expr {$column + 0.16}] [expr {[at $net] + 0.16}]
            via1 [xat $side $column] [at $net]
        }

        # gate drop
        set column [xat $side [expr {$origin + $centre}]]
        via1 $column [expr {$row + 0.475}]
        rect metal2 [expr {$column - 0.13}] [at $gate] [expr {$column + 0.13}] [expr {$row + 0.475}]
        via1 $column [at $gate]

        # body tie
        set column [xat $side [expr {$origin + 0.2}]]
        square mcon $column $row 0.085
        via1 $column $row
        rect metal2 [expr {$column - 0.13}] [at $body] [expr {$column + 0.13}] $row
        via1 $column [at $body]
    }
}

# The two PMOS wells of a side are 1.09 um apart, under the 1.27 um well
# spacing, so they are joined into one vdd well.
foreach side {1 -1} {
    mrect $side nwell -21.355 [expr {$row - 0.265}] -20.265 [expr {$row + 1.995}]
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

#   p side  n side  left    bottom  column  top    column
set units {
    crp     crn     -29.34  crbot   -26.01  crtop  -22.51
    ccp1    ccn1    -19.36  out     -19.11  vcntl  -12.41
    ccp2    ccn2     -9.38  out      -9.01  vcntl   -5.61
}

# Every unit has the same two taps below it. The bottom plate is reached on
# a metal3 tab. The top plate comes down on metal4 to a metal3 island kept
# 1.4 um from the capm, outside the 1.34 um that Magic asks of unrelated
# metal3. Both then jog on metal2 to a column over a switch and drop on
# metal1 to their track. The generator also brings the bottom plate up to
# a metal4 strip along the unit's right side, so top-plate metal4 is kept
# clear of it. The n side units are flipped, so both sides face the axis.
foreach side {1 -1} {
    foreach {pname nname left bottom bottom_column top top_column} $units {
        if {$side > 0} {
            device sky130_fd_pr__cap_mim_m3_1 $pname [xat 1 $left] $array {w 6.92 l 6.92}
        } else {
            device sky130_fd_pr__cap_mim_m3_1 $nname [expr {[xat -1 $left] - $unit_size}] $array {w 6.92 l 6.92}
            select cell $nname
            sideways
            select clear
        }

        # bottom plate tap
        set tab [expr {$left + 1.4}]
        mrect $side metal3 [expr {$tab - 0.4}] 14.8 [expr {$tab + 0.4}] $array
        via2 [xat $side $tab] 15.1

        # top plate tap
        set tab [expr {$left + 5.7}]
        mrect $side metal4 [expr {$tab - 0.4}] 15.45 [expr {$tab + 0.4}] [expr {$array + 1.0}]
        mrect $side metal3 [expr {$tab - 0.4}] 14.8  [expr {$tab + 0.4}] 16.0
        via3 [xat $side $tab] 15.7
        via2 [xat $side $tab] 15.1

        # jogs and drops
        foreach {net from column} [list \
                $bottom [expr {$left + 1.4}] $bottom_column \
                $top    [expr {$left + 5.7}] $top_column] {
            mrect $side metal2 $from 14.9 $column 15.3
            via1 [xat $side $column] 15.1
            mrect $side metal1 [expr {$column - 0.16}] [at $net] [expr {$column + 0.16}] 15.1
            via1 [xat $side $column] [at $net]
        }
    }
}

# vcntl across the axis
foreach side {1 -1} {
    mrect $side metal4 -4.08 [expr {$array + 6.5}] -3.28 26.7
}
mrect 1 metal4 -4.08 25.9 4.08 26.7
mrect 1 metal3 -0.4  25.9 0.4  27.3
via3 $axis 26.3
via2 $axis 26.9

# outp and outn taps
foreach side {1 -1} {
    mrect $side metal3 -15.46 [expr {$array + 7.2}] -14.46 27.3
    via2 [xat $side -14.96] 26.9
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# top edge
pin bg_cmfb vcmb  metal2 0.0   26.6 1.0   27.6
pin bg_cmfb outp  metal2 16.04 26.6 17.04 27.6
pin bg_cmfb vcntl metal2 31.0  26.6 32.0  27.6
pin bg_cmfb outn  metal2 45.96 26.6 46.96 27.6

# vcmb runs down the left side to its track
via1 0.5 27.1
rect metal1 0.34 [at vcmb] 0.66 27.1
via1 0.5 [at vcmb]

# bottom edge, each stub rising to its track
#   net    x0     x1
set stubs {
    phi1   27.5   28.5
    phi1b  29.0   30.0
    vcm    31.0   32.0
    phi2   33.0   34.0
    phi2b  34.5   35.5
}
foreach {net x0 x1} $stubs {
    rect metal2 $x0 0.0 $x1 [expr {[at $net] + 0.2}]
    via1 [expr {$x0 + 0.25}] [at $net]
    via1 [expr {$x1 - 0.25}] [at $net]
    pin bg_cmfb $net metal2 $x0 0.0 $x1 1.2
}

# supplies on the side edges
pin bg_cmfb vss metal2 0.0 1.0 1.2 2.0
via1 0.35 [at vss]
via1 0.85 [at vss]
pin bg_cmfb vdd metal2 [expr {$width - 1.2}] 2.0 $width 3.0
via1 [expr {$width - 0.85}] [at vdd]
via1 [expr {$width - 0.35}] [at vdd]
