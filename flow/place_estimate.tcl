# ============================================================================
#  place_estimate.tcl     Timing after a global placement, no routing
# ============================================================================
# Checks the wire load of sta.tcl against the parasitics that the flow
# estimates from a placement of the netlist in TIMING_NETLIST.

set platform $::env(FLOW_HOME)/platforms/sky130hd
set flow     [file dirname [file normalize [info script]]]

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_verilog $::env(TIMING_NETLIST)
link_design knipl_logic
read_sdc $flow/knipl_logic.sdc
set_timing_derate -late  1.05
set_timing_derate -early 0.95
set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
#  Placement
# ----------------------------------------------------------------------------

initialize_floorplan -utilization 50 -aspect_ratio 1 -core_space 5 -site unithd
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6

source $platform/setRC.tcl
estimate_parasitics -placement

# ----------------------------------------------------------------------------
#  Reports
# ----------------------------------------------------------------------------

report_design_area
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -fall_from [get_clocks ckr] -format end -group_path_count 1 -digits 3
