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
set top     knipl_logic

if {$liberty eq ""} {
    error "TIMING_LIBERTY is not set"
}
file mkdir $out

# ----------------------------------------------------------------------------
#  Read
# ----------------------------------------------------------------------------

read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
set slang_args {}
if {$keep} {
    lappend slang_args --keep-hierarchy
}
read_slang {*}[lsort [glob rtl/*.sv]] --top $top {*}$slang_args
hierarchy -check -top $top

# ----------------------------------------------------------------------------
#  Generic synthesis
# ----------------------------------------------------------------------------
# The default carry chain is rippled by ABC on this library. Kogge-Stone
# carries, then ABC's speed script, gave the shortest paths of the choices
# here (flow/README.rst).

set kogge_stone $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
set coarse [list -top $top]
if {!$keep} {
    lappend coarse -flatten
}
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

dfflibmap -liberty $liberty {*}$dont_use
opt

# registers keep the name of what they hold
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df*

set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__buf_2"
puts $constraints "set_load 5"
close $constraints

set abc_args [list -liberty $liberty {*}$dont_use -constr $out/abc.constr \
                  -D [expr {$period * 1000.0}]]
switch $mapper {
    flow    {
        # The stock speed script maps with &nf at the best delay of the whole
        # netlist and recovers area on every path up to it. The copy gives &nf
        # the delay target, so that paths with slack stay fast.
        set stock [read [set handle [open $::env(FLOW_HOME)/scripts/abc_speed.script]]]
        close $handle
        set handle [open $out/abc_speed.script w]
        puts -nonewline $handle [regsub -all -line {^&nf$} $stock "&nf -D [expr {int($period * 1000.0)}]"]
        close $handle
        lappend abc_args -script $out/abc_speed.script
    }
    yosys   {}
    default { error "TIMING_ABC $mapper is not one of flow, yosys" }
}

# ABC relaxes every path to the longest one it sees. The gain normaliser's
# logic is an 8-cycle path by design, so it is mapped in a run of its own,
# from the normaliser's input captures up to the next registers.
set library_text [read [set handle [open $liberty]]]
close $handle
set registers [lsort -unique [regexp -all -inline \
    {sky130_fd_sc_hd__[a-z]*(?:df|dl)[a-z0-9]*_[0-9]+} $library_text]]

setundef -zero
select -set captured c:u_normaliser.*_q*_reg
select -assert-min 50 @captured
select -set launched @captured %x:+\[Q\] @captured %d
select -set cloud @launched %co*:-[join $registers ,]
abc {*}$abc_args @cloud
abc {*}$abc_args
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

tee -o $out/synth_check.txt check -assert -mapped
tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/knipl_logic.v
