# ============================================================================
#  resize.tcl             Placement, sizing and buffering of the netlist
# ============================================================================

# settings from the environment, as flow/timing.py passes them
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set platform $::env(FLOW_HOME)/platforms/sky130hd
set flow     [file dirname [file normalize [info script]]]
set liberty  $::env(TIMING_LIBERTY)
set netlist  $::env(TIMING_NETLIST)
set sized    $::env(TIMING_SIZED)
set derate   [setting TIMING_DERATE 1.05]

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $liberty
read_verilog $netlist
link_design knipl_logic
read_sdc $flow/knipl_logic.sdc
set_timing_derate -late  $derate
set_timing_derate -early [expr {2.0 - $derate}]
set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
#  Placement
# ----------------------------------------------------------------------------
# A global placement at the flow's density gives each net a length. The
# platform's RC figures turn the lengths into parasitics.

initialize_floorplan -utilization 50 -aspect_ratio 1 -core_space 5 -site unithd
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6

source $platform/setRC.tcl
estimate_parasitics -placement

# ----------------------------------------------------------------------------
#  Sizing and buffering
# ----------------------------------------------------------------------------
# The two repair steps that the stock flow runs after placement, with its
# cells left out. Hold is left to the flow's repair after clock tree
# synthesis, and the clock stays ideal.

set_dont_use [get_lib_cells {*probe* *lpflow*}]
repair_design
estimate_parasitics -placement
repair_timing -setup
estimate_parasitics -placement

write_verilog $sized

# ----------------------------------------------------------------------------
#  Reports
# ----------------------------------------------------------------------------

set placed 1
source $flow/sta.tcl
