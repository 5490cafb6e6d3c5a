// heltra_logic: the Heltra calibration and control logic as one module for
// ngspice's d_cosim (Icarus through ivlng): one input vector i, and one
// output vector o[43:0] carried by two ports, o_hi = o[43:32] and
// o_lo = o[31:0], because ivlng passes at most 32 bits a port (a 33-bit or
// wider port hangs or stays at 0 in ngspice 45; seen here).
//
// Inputs  i[3:0], MSB first:
//   i[3] cal_clk   i[2] rst_n   i[1] tx_en   i[0] cmp
// Outputs o[43:0] = {o_hi, o_lo}, MSB first:
//   o[43] cal_done   o[42] cal_err   o[41] ena   o[40] enb
//   o[39] sel1       o[38] sel0      o[37] swap  o[36] cmpen
//   o[35:29] cd[6:0]     o[28:22] cu[6:0]
//   o[21:16] enp[5:0]    o[15:10] enn[5:0]
//   o[9:5]   code_p[4:0] o[4:0]   code_n[4:0]
// d_cosim maps a bracketed node list MSB first and the ports in the order
// declared: the first node of the input list is i[3]; the output list of 44
// nodes runs o[43] (o_hi's MSB) down to o[32], then o[31] (o_lo's MSB) down
// to o[0] (seen here with ngspice 45 and Icarus 13, benches/cosim.sp).
`timescale 1ns / 1ps

module heltra_logic #(
    parameter int CMP_CYCLES = 4   // cycles per comparison; the product uses 4
) (
    input  logic [3:0]   i,
    output logic [43:32] o_hi,
    output logic [31:0]  o_lo
);

    wire cal_clk = i[3];
    wire rst_n   = i[2];
    wire tx_en   = i[1];
    wire cmp     = i[0];

    logic       cal_done, cal_err, ena, enb, swap, cmpen;
    logic [1:0] sel;
    logic [6:0] cd, cu;
    logic [4:0] code_p, code_n;
    logic [5:0] enp, enn;

    heltra_cal #(.CMP_CYCLES(CMP_CYCLES)) u_cal (
        .clk(cal_clk), .rst_n(rst_n), .cmp(cmp),
        .cal_done(cal_done), .cal_err(cal_err), .ena(ena), .enb(enb),
        .sel(sel), .swap(swap), .cmpen(cmpen), .cd(cd), .cu(cu),
        .code_p(code_p), .code_n(code_n)
    );

    heltra_ctrl u_ctrl (
        .clk(cal_clk), .rst_n(rst_n), .tx_en(tx_en), .cal_done(cal_done),
        .code_p(code_p), .code_n(code_n), .enp(enp), .enn(enn)
    );

    assign {o_hi, o_lo} = {cal_done, cal_err, ena, enb, sel[1], sel[0], swap, cmpen,
                           cd, cu, enp, enn, code_p, code_n};

endmodule
