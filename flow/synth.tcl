# ============================================================================
#  synth.tcl              Loop logic synthesis onto sky130_fd_sc_hd
# ============================================================================

yosys -import

# settings from the environment, as flow/timing.py passes them
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set liberty [setting TIMING_LIBERTY ""]
set out     [setting TIMING_OUT    build/timing]
set period  [setting TIMING_PERIOD 5.0]            ;# ABC's delay target, ns
set arith   [setting TIMING_ARITH  kogge_stone]    ;# kogge_stone, booth or ripple
set mapper  [setting TIMING_ABC    flow]           ;# flow (stock speed script) or yosys
set keep    [setting TIMING_KEEP   0]              ;# 1 keeps the submodules apart
set gating  [setting TIMING_GATING 1]              ;# 1 gates the clock of enabled registers
set top     knipl_logic

if {$liberty eq ""} {
    error "TIMING_LIBERTY is not set"
}
file mkdir $out

# ----------------------------------------------------------------------------
#  Read
# ----------------------------------------------------------------------------

# The modules are kept apart until after mapping, so that ABC maps each one
# against its own longest path. ABC recovers area on every path up to the
# longest one it sees, and one long path elsewhere slows them all.
read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_slang {*}[lsort [glob rtl/*.sv]] --top $top --keep-hierarchy
hierarchy -check -top $top

# ----------------------------------------------------------------------------
#  Generic synthesis
# ----------------------------------------------------------------------------
# The default carry chain is rippled by ABC on this library. Kogge-Stone
# carries, then ABC's speed script, gave the shortest paths of the choices
# here (flow/README.rst).

set kogge_stone $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
set coarse [list -top $top]
set fine   [list -top $top -noabc]
switch $arith {
    kogge_stone { lappend fine -extra-map $kogge_stone }
    booth       { lappend coarse -booth
                  lappend fine -extra-map $kogge_stone }
    ripple      {}
    default     { error "TIMING_ARITH $arith is not one of kogge_stone, booth, ripple" }
}

synth {*}$coarse -run :fine
synth {*}$fine -run fine:check
opt -purge

# ----------------------------------------------------------------------------
#  Mapping
# ----------------------------------------------------------------------------
# Probe and low-power cells are kept out, as in the flow's platform.

set dont_use {}
foreach pattern {*probe* *lpflow*} {
    lappend dont_use -dont_use sky130_fd_sc_hd__$pattern
}

# Registers that share an enable of at least 8 flip-flops take their clock
# from a latch clock gate, so that they draw no clock power while they hold.
# The register file is left out, because its write data would then reach
# the flip-flops without the enable multiplexer that holds them past FREF.
if {$gating} {
    clockgate -pos sky130_fd_sc_hd__dlclkp_1 GATE:CLK:GCLK -min_net_size 8 * {regs$*} %d
}

dfflibmap -liberty $liberty {*}$dont_use
opt

# registers keep the name of what they hold
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__edf*

set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__buf_2"
puts $constraints "set_load 5"
close $constraints

set abc_args [list -liberty $liberty {*}$dont_use -constr $out/abc.constr \
                  -D [expr {$period * 1000.0}]]
switch $mapper {
    flow    {
        # The stock speed script maps with &nf at the best delay it finds and
        # recovers area up to it. The copy gives &nf the delay target too.
        set stock [read [set handle [open $::env(FLOW_HOME)/scripts/abc_speed.script]]]
        close $handle
        set script [string map [list "\n&nf\n" "\n&nf -D [expr {int($period * 1000.0)}]\n"] $stock]
        if {$script eq $stock} {
            error "the stock ABC speed script has no &nf line to give the target"
        }
        set handle [open $out/abc_speed.script w]
        puts -nonewline $handle $script
        close $handle
        lappend abc_args -script $out/abc_speed.script
    }
    yosys   {}
    default { error "TIMING_ABC $mapper is not one of flow, yosys" }
}

setundef -zero
abc {*}$abc_args
splitnets
if {!$keep} {
    flatten
}
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

tee -o $out/synth_check.txt check -assert -mapped
tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/knipl_logic.v
