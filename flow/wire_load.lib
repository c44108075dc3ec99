/* ========================================================================== */
/*  wire_load.lib          Pre-placement wire load for the loop logic          */
/* ========================================================================== */

/* Net lengths by fanout are those of the cell library's own table. Its
   capacitance of 0.014 fF/um is about a tenth of routed met1, so the
   capacitance and resistance per um are the flow's sky130hd met1 figures. */

library (knipl_wire_load) {
    time_unit               : "1ns";
    capacitive_load_unit    (1.0, "pf");
    pulling_resistance_unit : "1kohm";
    voltage_unit            : "1V";
    current_unit            : "1mA";

    wire_load ("knipl_met1") {
        capacitance  : 1.72375e-04;
        resistance   : 8.929e-04;
        slope        : 8.3631;
        fanout_length (1, 23.2746);
        fanout_length (2, 32.1136);
        fanout_length (3, 48.4862);
        fanout_length (4, 64.0974);
        fanout_length (5, 86.2649);
        fanout_length (6, 84.2649);
    }
}
