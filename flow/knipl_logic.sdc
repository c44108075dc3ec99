# ============================================================================
#  knipl_logic.sdc        Clocks and port timing of the loop logic
# ============================================================================

# ----------------------------------------------------------------------------
#  Clocks
# ----------------------------------------------------------------------------
# CKR is FREF retimed on CKV and rises 0.3 to 0.6 ns after it. The loop runs
# on the falling CKR edge, through one clock inverter. The register port runs
# on FREF. The watchdog runs on CKV/32 and meets the others only through
# synchronisers.

set ckr_period     10.0
set fref_period    10.0
set ckv32_period   [expr {32.0 / 2.3}]    ;# oscillator at most 2.3 GHz
set fref_lead_min  0.3
set fref_lead_max  0.6
set leaf_slew      0.3                    ;# last stage of a clock or reset tree

create_clock -name ckr -period $ckr_period -waveform [list 0 [expr {$ckr_period / 2}]] \
    [get_ports ckr]
create_clock -name fref -period $fref_period [get_ports fref]
set_clock_latency -source -early [expr {-$fref_lead_max}] [get_clocks fref]
set_clock_latency -source -late  [expr {-$fref_lead_min}] [get_clocks fref]
create_clock -name ckv32 -period $ckv32_period [get_ports ckv32]
set_clock_groups -asynchronous -group {ckr fref} -group ckv32

set_clock_transition $leaf_slew [get_clocks {ckr fref ckv32}]

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------
# The TDC code has settled 1.5 ns after FREF (88 levels of 8.5 ps, the latch
# decision and the start replica), and the count captures earlier. Both words
# may start to change at the next FREF edge.

set word_ports [get_ports {q[*] count_rise[*] count_fall[*]}]
set_input_delay -clock fref -max 1.5 $word_ports
set_input_delay -clock fref -min 0.0 $word_ports

# The register port comes from FREF logic of the chip, and the FCW strap is
# sampled by the register file as reset ends.
set bus_ports [get_ports {reg_write reg_address[*] reg_write_data[*] fcw[*]}]
set_input_delay -clock fref -max 2.0 $bus_ports
set_input_delay -clock fref -min 0.2 $bus_ports

# The preset codes are straps, set before rst_n is released and held for the
# run, so they have no timed path. They reach the code outputs through a
# multiplexer while a preset start shows them.
set preset_ports [get_ports {preset_*}]
set_false_path -from $preset_ports

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $word_ports $bus_ports $preset_ports]

# rst_n is asynchronous and reaches only the three reset synchronisers. Each
# drives its domain's reset net, which the flow buffers like a clock. OpenSTA
# ignores set_ideal_network, so the tree is stood in for by a delay of 1.2 to
# 2.5 ns from the synchroniser's clock and a 0.3 ns slew at every reset pin.
set_false_path -from [get_ports rst_n]
foreach synchroniser {u_loop_reset.synced_reg u_fref_reset.synced_reg u_ckv32_reset.synced_reg} {
    set flop [get_cells $synchroniser]
    set clock_pin [get_pins -of_objects $flop -filter "direction == input && is_clock"]
    set output_pin [get_pins -of_objects $flop -filter "direction == output"]
    set_assigned_delay -cell -max -from $clock_pin -to $output_pin 2.5
    set_assigned_delay -cell -min -from $clock_pin -to $output_pin 1.2
    set_assigned_transition $leaf_slew [get_pins -of_objects [get_nets -of_objects $output_pin] \
                                            -filter "direction == input"]
}

# ----------------------------------------------------------------------------
#  Multicycle paths
# ----------------------------------------------------------------------------
# The gain normaliser captures its inputs and commits its results only after
# they have stood for 8 loop clocks, so the logic between is an 8-cycle path.

set normaliser_inputs [get_cells -quiet {u_normaliser.alpha_q*_reg u_normaliser.n_q*_reg \
    u_normaliser.reciprocal_q*_reg u_normaliser.period_q*_reg u_normaliser.fraction_q*_reg}]
set normaliser_results [get_cells -quiet {u_normaliser.advance*_reg u_normaliser.check_bounds*_reg \
    u_normaliser.gain_period*_reg u_normaliser.restart_back*_reg u_normaliser.restart_forward*_reg \
    u_normaliser.restart_wraps*_reg \
    u_normaliser.retreat*_reg u_normaliser.terms*_reg}]
if {[llength $normaliser_inputs] == 0 || [llength $normaliser_results] == 0} {
    error "the normaliser's registers were not found in the netlist"
}
set_multicycle_path -setup 8 -from $normaliser_inputs -to $normaliser_results
set_multicycle_path -hold 7 -from $normaliser_inputs -to $normaliser_results

# ----------------------------------------------------------------------------
#  Outputs
# ----------------------------------------------------------------------------
# The bank codes must settle within 2 ns of the falling CKR edge, so that
# with the code drivers the bank change lands 0.55 to 0.8 of a reference
# period after the FREF edge before it. Read data goes back to FREF logic.

set loop_outputs [get_ports {pvt[*] acq[*] trk[*] arm en gear[*] locked phase_error[*]}]
set_output_delay -clock ckr -clock_fall -max [expr {$ckr_period - 2.0}] $loop_outputs
set_output_delay -clock ckr -clock_fall -min 0.0 $loop_outputs
set_output_delay -clock fref -max 4.0 [get_ports {reg_read_data[*]}]
set_output_delay -clock fref -min 0.0 [get_ports {reg_read_data[*]}]
set_load 0.02 [all_outputs]
