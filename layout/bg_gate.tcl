# ----------------------------------------------------------------------------
# bg_gate.tcl   LVT transmission gate of the sampler
# ----------------------------------------------------------------------------

load bg_gate -force

# The NMOS sits at the origin and the PMOS to its right. Both gates have
# their only contact at the bottom and drop on metal1, and both rings are
# tied there too, so the cell's bottom edge meets the phase bus. Source
# strips join on the upper metal2 bar (a), drain strips on the lower one (b),
# and a and b leave at the top on metal1.

set pmos_x  2.6
set top     5.6
set bottom -0.6

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

device sky130_fd_pr__nfet_01v8_lvt mn 0.0      0.0 {w 1.6  l 0.15 topc 0}
device sky130_fd_pr__pfet_01v8_lvt mp $pmos_x  0.0 {w 2.25 l 0.35 topc 0}

# ----------------------------------------------------------------------------
# Source and drain
# ----------------------------------------------------------------------------

# strip x centres: NMOS source and drain, PMOS source and drain
set ns 0.57
set nd 1.01
set ps [expr {$pmos_x + 0.57}]
set pd [expr {$pmos_x + 1.21}]

rect metal1 [expr {$ns - 0.115}] 2.3  [expr {$ns + 0.115}] $top
rect metal1 [expr {$nd - 0.115}] 2.3  [expr {$nd + 0.115}] 4.1
rect metal1 [expr {$ps - 0.115}] 3.0  [expr {$ps + 0.115}] 5.0
rect metal1 [expr {$pd - 0.115}] 3.0  [expr {$pd + 0.115}] $top

via1 $nd 3.95
via1 $pd 3.95
rect metal2 [expr {$nd - 0.16}] 3.79 [expr {$pd + 0.16}] 4.11

via1 $ns 4.85
via1 $ps 4.85
rect metal2 [expr {$ns - 0.16}] 4.69 [expr {$ps + 0.16}] 5.01

# ----------------------------------------------------------------------------
# Gate drops and ring ties
# ----------------------------------------------------------------------------

set ng 0.79
set pg [expr {$pmos_x + 0.89}]
rect metal1 0.645 $bottom 0.935 0.625
rect metal1 [expr {$pmos_x + 0.735}] $bottom [expr {$pmos_x + 1.045}] 0.63

set vss_x 0.0
set vdd_x [expr {$pmos_x + 1.78}]
foreach x [list $vss_x $vdd_x] {
    rect mcon   [expr {$x - 0.085}] 0.2     [expr {$x + 0.085}] 0.37
    rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] 0.5
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# x of each terminal, kept for the sampler's wiring
set ::gate_x [dict create a $ns b $pd on $ng onb $pg vss $vss_x vdd $vdd_x]
set ::gate_top    $top
set ::gate_bottom $bottom
select top cell
set ::gate_corner [lrange [box_um] 0 1]
select clear

proc gate_pin {port x y0 y1} {
    set_box [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    label $port c metal1
    port make
}

gate_pin a   $ns [expr {$top - 0.3}] $top
gate_pin b   $pd [expr {$top - 0.3}] $top
gate_pin on  $ng $bottom [expr {$bottom + 0.3}]
gate_pin onb $pg $bottom [expr {$bottom + 0.3}]
gate_pin vss $vss_x $bottom [expr {$bottom + 0.3}]
gate_pin vdd $vdd_x $bottom [expr {$bottom + 0.3}]
