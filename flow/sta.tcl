# ============================================================================
#  sta.tcl                Timing and power of the synthesised logic
# ============================================================================

# settings from the environment, as flow/timing.py passes them
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set liberty $::env(TIMING_LIBERTY)
set netlist $::env(TIMING_NETLIST)
set derate  [setting TIMING_DERATE 1.05]    ;# late, the early derate mirrors it
set paths   [setting TIMING_PATHS  5]       ;# endpoints reported in full
set vcd     [setting TIMING_VCD    ""]      ;# activity for report_power
set flow    [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
#  Design and constraints
# ----------------------------------------------------------------------------

# resize.tcl sources the reports on its placed design, with its parasitics
if {![info exists placed]} {
    read_liberty $liberty
    read_liberty $flow/wire_load.lib
    read_verilog $netlist
    link_design knipl_logic

    set_wire_load_model -name knipl_met1 -library knipl_wire_load
    source $flow/knipl_logic.sdc

    set_timing_derate -late  $derate
    set_timing_derate -early [expr {2.0 - $derate}]
    set sta_recovery_removal_checks_enabled 1
}

# ----------------------------------------------------------------------------
#  Reports
# ----------------------------------------------------------------------------

proc section {name} {
    puts ""
    puts "==== $name"
}

section "corner"
puts "liberty $liberty"
puts "netlist $netlist"
puts "parasitics [expr {[info exists placed] ? {global placement} : {wire load knipl_met1}}]"
puts "derate late $derate early [expr {2.0 - $derate}]"

section "cells"
set cells 0
set area 0.0
foreach instance [get_cells -hierarchical *] {
    if {![get_property $instance is_hierarchical]} {
        incr cells
        set area [expr {$area + [get_property [get_property $instance liberty_cell] area]}]
    }
}
puts [format "cells %d" $cells]
puts [format "area_um2 %.2f" $area]

# worst slack of each path group, in ns (asynchronous holds recovery and removal)
section "slack"
foreach group [concat [lmap clock [all_clocks] {get_full_name $clock}] asynchronous] {
    foreach {check delay} {setup max hold min} {
        foreach path_end [find_timing_paths -path_group $group -path_delay $delay -group_path_count 1] {
            puts [format "slack %s %s %.3f" $check $group [expr {[$path_end slack] * 1e9}]]
        }
    }
}

section "setup paths"
report_checks -path_delay max -group_path_count $paths -endpoint_path_count 1 \
    -sort_by_slack -format full -digits 3

# paths between opposite edges of CKR, none where the loop runs on one edge
section "half-cycle paths"
report_checks -path_delay max -rise_from [get_clocks ckr] -fall_to [get_clocks ckr] \
    -group_path_count $paths -endpoint_path_count 1 -sort_by_slack -format full -digits 3
report_checks -path_delay max -fall_from [get_clocks ckr] -rise_to [get_clocks ckr] \
    -group_path_count $paths -endpoint_path_count 1 -sort_by_slack -format full -digits 3

# FREF and the loop clock are related, so their crossings are timed paths
# of part of a period, which must carry no logic
section "crossing paths"
report_checks -path_delay max -from [get_clocks fref] -to [get_clocks ckr] \
    -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack -format full -digits 3
report_checks -path_delay max -from [get_clocks ckr] -to [get_clocks fref] \
    -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack -format full -digits 3

section "hold paths"
report_checks -path_delay min -group_path_count $paths -endpoint_path_count 1 \
    -sort_by_slack -format full -digits 3

section "setup checks"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

# The activity's CKV/32 runs at the bench's locked frequency rather than the
# 2.3 GHz bound that the timing takes.
if {$vcd ne ""} {
    create_clock -name ckv32 -period $::env(TIMING_VCD_CKV32_NS) [get_ports ckv32]
    read_vcd -scope $::env(TIMING_VCD_SCOPE) $vcd
    section "activity"
    report_activity_annotation
    section "power"
    report_power -digits 6
}

section "end"
