oscillator noise currents with the tank held at points of its cycle

* ============================================================================
*  dco_noise.sp           Noise into the tank nodes, tank held
* ============================================================================
* vhp and vhn hold the tank nodes. dco_noise_runs.sp sets them to each point
* of the cycle in turn and runs .noise on the current into outp, into outn and
* on their difference, each read through a 1 ohm current-controlled source.
* The default sparse solver is kept, because KLU breaks .noise.

.include noise_setup.sp
.include noise_osc.sp

vdd    vdd     0    {vdd}
vbuf   vdd_buf vdd  0
vdiv   vdd_div vdd  0

* retimer, tdc and div_out clock inputs with 20 fF of wire
cckv   ckv     0    60f
* counter clock and lsb inputs with their wire
cckv2  ckv2    0    30f

* held tank
vhp    outp    0    dc {vdd} ac 1
vhn    outn    0    dc {vdd}

* senses, 1 V per A
hsp    sp      0    vhp 1
hsn    sn      0    vhn 1
hsd1   sd      sdm  vhp 1
hsd2   sdm     0    vhn -1

.include dco_noise_runs.sp

.end
