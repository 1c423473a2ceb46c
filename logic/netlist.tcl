# ----------------------------------------------------------------------------
# netlist.tcl   routed netlist of the latch as CDL
# ----------------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_db  $::env(RESULTS)/6_final.odb

write_cdl -masters $platform/cdl/sky130hd.cdl $::env(CDL_OUT)

