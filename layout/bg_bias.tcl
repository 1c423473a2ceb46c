# ----------------------------------------------------------------------------
# bg_bias.tcl   cascode bias generator from the kit's generators
# ----------------------------------------------------------------------------

load bg_bias -force

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

# via1 with its metal1 and metal2 landings, centred on (x, y)
proc via {x y} {
    rect metal1 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect metal2 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via1   [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Every replica of an OTA device is one finger of the OTA's finger width.
# The models are binned by finger width, so a replica split into narrower
# fingers lands in another bin and moves the mirror ratios.

# The PMOS rows take their gate contacts on the bottom side only, and the
# mirror row on the top side only, in li without mcon. The gate straps are
# then li, and the source and drain metal1 runs cross them freely.

set source_params  {guard 0 topc 0 viagate 0 nf 1 w 20  l 4}
set cascode_params {guard 0 topc 0 viagate 0 nf 1 w 20  l 2}
set diode_params   {guard 0 topc 0 viagate 0 nf 1 w 2   l 3}
set mirror_params  {guard 0 botc 0 viagate 0 nf 1 w 4   l 4}
set nmos_stack     {guard 0 botc 0 nf 1}

# PMOS sources, units mpsp mpsn mpsc mpsm between end dummies
device $pfet source_dummy_1  1.00 44.40 $source_params
device $pfet mpsp            6.30 44.40 $source_params
device $pfet mpsn           11.60 44.40 $source_params
device $pfet mpsc           16.90 44.40 $source_params
device $pfet mpsm           22.20 44.40 $source_params
device $pfet source_dummy_2 27.50 44.40 $source_params

# PMOS cascode replicas, each source under the drain of its unit, and the
# vbpc diode under the first dummy
device $pfet mpd             1.00 23.20 $diode_params
device $pfet mpcp           10.59 23.20 $cascode_params
device $pfet mpcn           15.89 23.20 $cascode_params
device $pfet mpcc           21.19 23.20 $cascode_params
device $pfet mpcm           26.49 23.20 $cascode_params

# NMOS mirror units mnp mref mnpc between end dummies
device $nfet mirror_dummy_1  4.27 10.00 $mirror_params
device $nfet mnp             9.57 10.00 $mirror_params
device $nfet mref           14.87 10.00 $mirror_params
device $nfet mnpc           20.17 10.00 $mirror_params
device $nfet mirror_dummy_2 25.47 10.00 $mirror_params

# NMOS cascode and sink replicas, mirrored about the vbnc diode
device $nfet mnsn            1.75  2.00 [dict merge $nmos_stack {w 2   l 7}]
device $nfet mncn           10.33  2.00 [dict merge $nmos_stack {w 6   l 2}]
device $nfet mnd            13.91  2.00 [dict merge $nmos_stack {w 0.5 l 5}]
device $nfet mncm           20.49  2.00 [dict merge $nmos_stack {w 6   l 2}]
device $nfet mnsm           24.07  2.00 [dict merge $nmos_stack {w 2   l 7}]

# ----------------------------------------------------------------------------
# Well and tap rings
# ----------------------------------------------------------------------------

# tap bars, each a box of li and diffusion with its contact box inset
proc tap_bars {contact diffusion bars} {
    foreach {x0 y0 x1 y1 cx0 cy0 cx1 cy1} $bars {
        rect li         $x0  $y0  $x1  $y1
        rect $contact   $cx0 $cy0 $cx1 $cy1
        rect $diffusion $x0  $y0  $x1  $y1
    }
}

# n-tap ring around both PMOS rows
# The ring also crosses between the rows. Without that bar the middle
# units lie more than 15 um from any n-tap (LU.3).
rect nwell 0.22 22.42 33.02 65.75
tap_bars nsc nsd {
     0.40 22.60  0.57 65.57    0.40 22.90  0.57 65.27
    32.67 22.60 32.84 65.57   32.67 22.90 32.84 65.27
     0.40 22.60 32.84 22.77    0.70 22.60 32.54 22.77
     0.40 65.40 32.84 65.57    0.70 65.40 32.54 65.57
     0.40 44.00 32.84 44.17    1.00 44.00 32.24 44.17
}

# p-tap ring around all NMOS
tap_bars psc psd {
     0.40  0.665  0.57 15.17    0.40  0.965  0.57 14.87
    32.67  0.665 32.84 15.17   32.67  0.965 32.84 14.87
     0.40  0.665 32.84  0.835   0.70  0.665 32.54  0.835
     0.40 15.00  32.84 15.17    0.70 15.00  32.54 15.17
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# vdd bar on the top side of the n-tap ring
rect metal1  0.40 65.10 32.84 65.90
rect mcon    0.90 65.40 32.34 65.57
rect via1    0.90 65.37 32.34 65.63

# vss on three sides of the p-tap ring, and the mirror source bar
rect metal1  0.34  0.45  0.63  9.60
rect metal1 32.61  0.45 32.90  9.60
rect metal1  0.34  0.45 32.90  1.05
rect metal1  0.34  9.20 32.90  9.60
rect mcon    0.40  1.20  0.57  9.40
rect mcon   32.67  1.20 32.84  9.40
rect mcon    1.00  0.665 32.24  0.835
rect via1    1.00  0.62  32.24  0.88

# ----------------------------------------------------------------------------
# PMOS sources
# ----------------------------------------------------------------------------

# A source finger has its stripes at x + 0.21 and x + 4.50. The left
# stripes and both stripes of each dummy are vdd, and the right stripes of
# the units are their drains.

foreach x {1.21 5.50 6.51 11.81 17.11 22.41 27.71 32.00} {
    rect metal1 $x 64.80 [expr {$x + 0.23}] 65.20
}
foreach x {10.80 16.10 21.40 26.70} {
    rect metal1 $x 43.60 [expr {$x + 0.23}] 45.00
}

# vbp gate strap and the dummy gates to vdd
rect li      6.77 44.495 26.67 44.665
rect li      1.24 44.495  1.47 44.92
rect li     31.97 44.495 32.20 44.92

# ----------------------------------------------------------------------------
# PMOS cascodes
# ----------------------------------------------------------------------------

# vbpc gate strap, closed through the diode's drain
rect li      1.47 23.295 28.96 23.465
rect li      4.53 23.295  4.70 23.72

# diode source up to the first dummy
rect metal1  1.21 25.60  1.44 45.00

# The mpcp drain also climbs to the vbp strap of the sources, which
# closes the vbp diode inside the well.
rect metal1 13.09 21.70 13.32 44.725
rect mcon   13.12 44.495 13.29 44.665

# drains down to the channel
rect metal1  4.50 20.30  4.73 23.80
rect metal1 18.39 17.50 18.62 23.80
rect metal1 23.69 16.10 23.92 23.80
rect metal1 28.99 15.00 29.22 23.80
via          4.615 20.30
via         13.205 21.70
via         18.505 17.50
via         23.805 16.10
via         29.105 15.00

# ----------------------------------------------------------------------------
# NMOS mirrors
# ----------------------------------------------------------------------------

# A mirror finger has its stripes at x + 0.03 and x + 4.32. The left
# stripes and both stripes of each dummy are vss, and the right stripes of
# the units are the vbp, iref and vbpc drains.

foreach x {4.30 8.59 9.60 14.90 20.20 25.50 29.79} {
    rect metal1 $x 9.40 [expr {$x + 0.23}] 10.13
}

# iref gate strap, tied to the iref drain, and the dummy gates to vss
rect li      9.86 14.32 24.46 14.49
rect li     19.22 14.10 19.39 14.49
rect li      4.33 14.10  4.56 14.49
rect li     29.76 14.10 29.99 14.49

# drains up to the channel
rect metal1 13.89 14.00 14.12 21.70
rect metal1 19.19 14.00 19.42 18.90
rect metal1 24.49 14.00 24.72 20.30
via         14.005 21.70
via         19.305 18.90
via         24.605 20.30

# ----------------------------------------------------------------------------
# NMOS cascodes and sinks
# ----------------------------------------------------------------------------

# sink sources and the diode source to the ring
rect metal1  1.78  0.90  2.01  2.13
rect metal1 19.23  0.90 19.46  2.13
rect metal1 31.39  0.90 31.62  2.13

# ncs and ncm
rect metal1  9.07  1.50 10.59  1.80
rect metal1  9.07  1.50  9.30  2.13
rect metal1 10.36  1.50 10.59  2.13
rect metal1 22.81  1.50 24.33  1.80
rect metal1 22.81  1.50 23.04  2.13
rect metal1 24.10  1.50 24.33  2.13

# vbnc across both cascode gates and the diode
rect metal1 10.64  8.29 22.76  8.52
rect metal1 13.94  2.13 14.235 3.02
rect metal1 16.535 2.79 16.865 8.52
via         16.70  6.00
rect metal2 16.535 5.835 16.865 16.10

# vbn from the channel to the sink gate and the cascode drain
via          8.12  4.405
via         12.765 4.405
rect metal2  7.955 4.24 12.93  4.57
rect metal2  7.955 4.24  8.285 17.50

# vcmb from the PMOS cascode to the sink gate and the cascode drain
via         25.28  4.405
via         20.635 4.405
rect metal2 20.47  4.24 33.40  4.57
rect metal2 28.94  4.24 29.27 15.00

# ----------------------------------------------------------------------------
# Channel and pins
# ----------------------------------------------------------------------------

# bias tracks, vbp at the top down to vbnc
# The iref track also runs out to the left edge, so that the core can take
# its iref port from either side.
rect metal2 13.04  21.20 33.40 22.20
rect metal2  4.45  19.80 33.40 20.80
rect metal2  0.00  18.40 33.40 19.40
rect metal2  7.955 17.00 33.40 18.00
rect metal2 16.535 15.60 33.40 16.60

pin bg_bias vbp  metal2 32.40 21.20 33.40 22.20
pin bg_bias vbpc metal2 32.40 19.80 33.40 20.80
pin bg_bias iref metal2 32.40 18.40 33.40 19.40
pin bg_bias vbn  metal2 32.40 17.00 33.40 18.00
pin bg_bias vbnc metal2 32.40 15.60 33.40 16.60
pin bg_bias vcmb metal2 32.40  3.90 33.40  4.90
pin bg_bias vdd  metal2  0.00 65.10 33.40 66.60
pin bg_bias vss  metal2  0.00  0.00 33.40  1.30
