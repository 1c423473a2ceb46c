# ----------------------------------------------------------------------------
# bg_gain_sync.sdc   setting settles within the non-overlap gap
# ----------------------------------------------------------------------------

# Sign-off reads the layout flat, so this file names ports and leaf cells
# only, never a module's pins.

set period      4000.0
set phi1_width  2000.0
set gap         5.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# phi2 is virtual. Its rise, one gap after phi1 falls, is the latest time
# that g4 and g4b may settle, and its fall the earliest that they may move.
create_clock -name phi1 -period $period -waveform [list 0 $phi1_width] [get_ports phi1]
create_clock -name phi2 -period $period \
  -waveform [list [expr {$phi1_width + $gap}] [expr {$period - $gap}]]

# ----------------------------------------------------------------------------
# Setting pins
# ----------------------------------------------------------------------------

# gain4 and rst_n may change up to the fall of phi1 in the same phi1 pulse.
set_input_delay $phi1_width -clock phi1 [get_ports {gain4 rst_n}]
set_input_transition 0.2 [get_ports {gain4 phi1 rst_n}]

# The pins are asynchronous, so the latch's setup, hold, recovery and
# removal checks against phi1 are disabled. A change inside that window
# resolves in the gap. OpenSTA still passes the latest change that the
# latch accepts, at its closing edge less setup, on to g4 and g4b.
set latch [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlrtp_*"]
set_disable_timing -from GATE -to D       $latch
set_disable_timing -from GATE -to RESET_B $latch

# ----------------------------------------------------------------------------
# Setting outputs
# ----------------------------------------------------------------------------

set_output_delay -max 0 -clock phi2 [get_ports {g4 g4b}]
set_output_delay -min 0 -clock phi2 -clock_fall -add_delay [get_ports {g4 g4b}]
set_load 0.01 [get_ports {g4 g4b}]
