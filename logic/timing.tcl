# ----------------------------------------------------------------------------
# timing.tcl   routed latch timing at one corner, derated
# ----------------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/sky130hd
set results  $::env(RESULTS)
set report   $::env(REPORT)
set check    $::env(CHECK)

read_lef     $platform/lef/sky130_fd_sc_hd.tlef
read_lef     $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(SDC)
set_propagated_clock [get_clocks phi1]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

if {[file exists $results/6_final.spef]} {
  read_spef $results/6_final.spef
  set parasitics "extracted, 6_final.spef"
} else {
  source $platform/setRC.tcl
  estimate_parasitics -placement
  set parasitics "estimated from placement"
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# Delays of cells and nets, in clock and data paths, take 5% each way.
# Library checks keep their own values.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set handle [open $report w]
puts $handle "written by logic/timing.tcl"
puts $handle "liberty $::env(LIBERTY)"
puts $handle "parasitics $parasitics"
puts $handle "derate early 0.95 late 1.05"
close $handle

report_checks -path_delay $check -group_path_count 8 -endpoint_path_count 2 \
  -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
report_worst_slack -$check -digits 3 >> $report
report_tns -$check -digits 3 >> $report
tee -file $report -append -quiet {report_design_area}
tee -file $report -append -quiet {report_cell_usage -verbose}
