// ============================================================================
//  loop_cosim96.sv        Wrapper ports with a 96-level TDC, for the tests
// ============================================================================

`timescale 1ps/1fs

module knipl_cosim (
    input  logic        ckr,
    input  logic        ckv32,
    input  logic [31:0] q_hi,           // q95..q64
    input  logic [31:0] q_mid,          // q63..q32
    input  logic [31:0] q_lo,           // q31..q0
    input  logic [5:0]  count_rise,
    input  logic [5:0]  count_fall,
    output logic [4:0]  pvt,
    output logic [5:0]  acq,
    output logic [15:0] trk,
    output logic        arm,
    output logic        en,
    output logic        locked,
    output logic [1:0]  gear,
    output logic [15:0] phase_error
);
endmodule
