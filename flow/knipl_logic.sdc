# ============================================================================
#  knipl_logic.sdc        Clocks and port timing of the loop logic
# ============================================================================

# ----------------------------------------------------------------------------
#  Clocks
# ----------------------------------------------------------------------------
# CKR is FREF retimed on CKV and rises 0.3 to 0.6 ns after it. Both CKR
# edges launch and capture. FREF and CKV/32 are made real clocks as soon as
# the netlist has their ports.

set ckr_period     10.0
set fref_period    10.0
set ckv32_period   [expr {32.0 / 2.3}]    ;# oscillator at most 2.3 GHz
set fref_lead_min  0.3
set fref_lead_max  0.6
set leaf_slew      0.3                    ;# last stage of a clock or reset tree

create_clock -name ckr -period $ckr_period -waveform [list 0 [expr {$ckr_period / 2}]] \
    [get_ports ckr]

# The TDC and counter words are launched by FREF, so a virtual FREF stands in
# until the register block brings a FREF port.
set fref_ports [get_ports -quiet fref]
if {[llength $fref_ports]} {
    create_clock -name fref -period $fref_period $fref_ports
} else {
    create_clock -name fref -period $fref_period
}
set_clock_latency -source -early [expr {-$fref_lead_max}] [get_clocks fref]
set_clock_latency -source -late  [expr {-$fref_lead_min}] [get_clocks fref]

# The watchdog reaches CKR only through a two-flop synchroniser.
set ckv32_ports [get_ports -quiet ckv32]
if {[llength $ckv32_ports]} {
    create_clock -name ckv32 -period $ckv32_period $ckv32_ports
    set_clock_groups -asynchronous -group {ckr fref} -group ckv32
}

set_clock_transition $leaf_slew [get_clocks ckr]

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------
# The TDC code has settled 1.5 ns after FREF (88 levels of 8.5 ps, the latch
# decision and the start replica), and the count captures earlier. Both
# words may start to change at the next FREF edge.

set word_ports [get_ports {q[*] count_rise[*] count_fall[*]}]
set_input_delay -clock fref -max 1.5 $word_ports
set_input_delay -clock fref -min 0.0 $word_ports

# FCW and presets stand for CKR shadow registers that a synchronised strobe
# loads from the FREF registers.
set static_ports [get_ports {fcw[*] preset_*}]
set_input_delay -clock ckr -max 1.0 $static_ports
set_input_delay -clock ckr -min 0.2 $static_ports

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $word_ports $static_ports]

# Reset is released by a CKR synchroniser through a buffer tree to about 500
# registers, which the flow builds. Until then it is an ideal net, like the
# clock, arriving after the synchroniser and an estimated three-level tree.
set_input_delay -clock ckr -max 2.5 [get_ports rst_n]
set_input_delay -clock ckr -min 1.0 [get_ports rst_n]
set_input_transition $leaf_slew [get_ports rst_n]

# ----------------------------------------------------------------------------
#  Outputs
# ----------------------------------------------------------------------------
# The bank codes must settle within 2 ns of CKR, so that with the code
# drivers the bank change lands within 0.3 of a period into its cycle.

set_output_delay -clock ckr -max [expr {$ckr_period - 2.0}] [all_outputs]
set_output_delay -clock ckr -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
