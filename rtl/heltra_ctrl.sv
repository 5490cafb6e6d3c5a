// heltra_ctrl: Heltra output enable and main-array enables.
//
// tx_en is asynchronous to cal_clk: two synchroniser flops. The main enables
// are registered (no combinational glitch reaches the pre-drivers) and are all
// 0 until cal_done; then
//   enp[0] = enn[0] = tx_en                      (the 16-leg base group)
//   enp[k] = tx_en & code_p[k-1], enn[k] = tx_en & code_n[k-1], k = 1..5
// (groups of 1, 2, 4, 8, 16 legs). Reset (async assert) clears everything.
`timescale 1ns / 1ps

module heltra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_en,     // output enable, asynchronous
    input  logic       cal_done,
    input  logic [4:0] code_p,
    input  logic [4:0] code_n,
    output logic [5:0] enp,       // pull-up groups of both outputs
    output logic [5:0] enn        // pull-down groups of both outputs
);

    logic tx_s1, tx_s2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {tx_s2, tx_s1} <= 2'b00;
        else        {tx_s2, tx_s1} <= {tx_s1, tx_en};

    wire on = tx_s2 & cal_done;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enp <= 6'd0;
            enn <= 6'd0;
        end else begin
            enp <= {6{on}} & {code_p, 1'b1};
            enn <= {6{on}} & {code_n, 1'b1};
        end

endmodule
