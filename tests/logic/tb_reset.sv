// tb_reset: the reset test of heltra_logic in Icarus: every output must be
// known (0 or 1, never X or Z) from reset on.
//
// heltra_cal and heltra_ctrl assert reset asynchronously, so every output is
// meant to be defined as soon as RST_N is low, whatever the other inputs do.
// The test:
//   A  time 0: every input unknown (X), RST_N too; nothing is counted yet
//   B  RST_N low with CAL_CLK, TX_EN and CMP still X; counted from 1 ns later
//   C  RST_N held low for 12 cycles while CAL_CLK toggles and TX_EN and CMP are
//      X or toggle (one clock interval X too)
//   D  RST_N released off the clock grid with defined inputs; the logic runs a
//      whole calibration (a plain decision source, below) to CAL_DONE, and
//      TX_EN toggles after it
//   E  a second reset in the middle of step 1 with TX_EN and CMP X while RST_N
//      is low, released with defined inputs, run to CAL_DONE again
// (A logic that does not reach CAL_DONE or step 1 here is noted; its outputs
// are still counted through the states it reached.)
// Every output bit is sampled 1 ns after reset assertion, 10 ns after every
// clock edge and at every change of the outputs; a bit that is X or Z at any
// sample from B on counts once. The figure: "reset_unknowns = N" (output bits
// of 44 ever unknown).
//
// The counter is itself checked: a copy of heltra_logic on the same inputs has
// a deliberate X planted on its output bit 1 and a Z on bit 0, inside this
// test only; the same counter must see both, else the test stops ($fatal)
// without its closing line "reset test done: N samples".
`timescale 1ns / 1ps

module tb_reset;
    localparam real T_CLK = 100.0;

    logic clk, rst_n, tx_en, cmp_in;
    wire [43:0] o, c, oc;

    heltra_logic dut (.i({clk, rst_n, tx_en, cmp_in}), .o_hi(o[43:32]), .o_lo(o[31:0]));
    heltra_logic cpy (.i({clk, rst_n, tx_en, cmp_in}), .o_hi(c[43:32]), .o_lo(c[31:0]));
    // the planted unknowns (test only): bit 1 X, bit 0 Z
    assign oc = {c[43:2], c[1] ^ 1'bx, 1'bz};

    // A plain decision source for phases D and E (not the replica model, which
    // is the self-checking bench's): readiness decisions right (P above N, so
    // the comparator's output is the inverse of SWAP), and in the searches
    // "add legs" while the code under test is below a fixed target (cd below
    // 76, cu below 80 quarter legs), inverted with SWAP as the comparator does.
    // Only defined inputs after release are asked of it. drive_cmp = 0 leaves
    // cmp_in to the test.
    bit drive_cmp = 0;
    always @(o or drive_cmp) if (drive_cmp) begin
        case (o[39:38])
            2'b00, 2'b01: cmp_in = ~o[37];
            2'b10:        cmp_in = (o[35:29] < 7'd76) ^ o[37];
            default:      cmp_in = (o[28:22] < 7'd80) ^ o[37];
        endcase
    end

    // ---- the counter ----
    bit          counting = 0;
    integer      samples  = 0;
    logic [43:0] unknown_bits = '0;   // the product
    logic [43:0] planted_bits = '0;   // the copy with the planted X and Z
    function automatic logic [43:0] unknown_of(input logic [43:0] v);
        logic [43:0] u;
        for (int b = 0; b < 44; b++) u[b] = (v[b] === 1'bx) || (v[b] === 1'bz);
        return u;
    endfunction
    task automatic sample();
        if (counting) begin
            samples++;
            unknown_bits |= unknown_of(o);
            planted_bits |= unknown_of(oc);
        end
    endtask
    always @(o)            #0.001 sample();
    always @(posedge clk)  #10 sample();
    always @(negedge clk)  #10 sample();

    // clock: X until phase C starts it
    bit clk_run = 0;
    always begin
        wait (clk_run);
        #(T_CLK / 2) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    task automatic wait_done(input real max_us, output bit done);
        real t0;
        t0 = $realtime;
        done = 0;
        while (!done && ($realtime - t0) < max_us * 1000.0) begin
            @(posedge clk);
            done = (o[43] === 1'b1);
        end
    endtask

    bit     done1, done2, saw_step1;
    integer n_unknown, n_planted;

    initial begin
        #(60.0e6);
        $display("FAIL  watchdog: the reset test did not end within 60 ms");
        $fatal(1, "tb_reset: watchdog (no closing line)");
    end

    initial begin
        // A: everything unknown
        clk = 1'bx; rst_n = 1'bx; tx_en = 1'bx; cmp_in = 1'bx;
        #20;
        // B: reset low, other inputs still X
        rst_n = 1'b0;
        #1 counting = 1;
        sample();
        #30;
        // C: clock runs, TX_EN and CMP X or toggling, reset held
        clk = 1'b0;
        clk_run = 1;
        repeat (3) @(posedge clk);
        repeat (6) begin
            @(negedge clk);
            #13 tx_en = (tx_en === 1'b1) ? 1'b0 : 1'b1;
            #17 cmp_in = (cmp_in === 1'b0) ? 1'b1 : 1'b0;
        end
        tx_en = 1'bx; cmp_in = 1'bx;
        // one clock interval X while reset is held
        @(posedge clk);
        clk_run = 0;
        #10 clk = 1'bx;
        #(T_CLK) clk = 1'b0;
        clk_run = 1;
        repeat (3) @(posedge clk);
        // D: defined inputs, then release off the clock grid
        tx_en = 1'b1;
        drive_cmp = 1;
        #(T_CLK / 4 + 7) rst_n = 1'b1;
        wait_done(200.0, done1);
        repeat (5) begin
            #(130) tx_en = ~tx_en;
            repeat (4) @(posedge clk);
        end
        tx_en = 1'b1;
        // E: reset in the middle of step 1, with X inputs while it is low
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;
        saw_step1 = 0;
        for (int k = 0; k < 2000 && !saw_step1; k++) begin
            @(posedge clk);
            saw_step1 = (o[39:38] === 2'b10);   // sel 10: step 1
        end
        repeat (11) @(posedge clk);
        #(T_CLK / 3) rst_n = 1'b0;
        drive_cmp = 0;
        tx_en = 1'bx; cmp_in = 1'bx;
        repeat (4) @(posedge clk);
        tx_en = 1'b0;
        drive_cmp = 1;
        @(negedge clk);
        #(T_CLK / 5) rst_n = 1'b1;
        wait_done(200.0, done2);
        tx_en = 1'b1;
        repeat (6) @(posedge clk);
        counting = 0;

        n_unknown = $countones(unknown_bits);
        n_planted = $countones(planted_bits);
        $display("reset: CAL_DONE reached after release %0d, after the second reset %0d (1 = yes)", done1, done2);
        $display("reset: %0d samples; product outputs ever unknown: %b (o[43:0])", samples, unknown_bits);
        $display("reset: planted copy, outputs ever unknown: %b (o[43:0]; bits 1 and 0 planted)", planted_bits);
        if (planted_bits[1:0] !== 2'b11 || (planted_bits & ~44'b11) !== (unknown_bits & ~44'b11)) begin
            $display("FAIL  the counter did not see the planted X and Z on the copy");
            $fatal(1, "tb_reset: the unknown counter is blind (no closing line)");
        end
        // a logic that does not calibrate (the self-checking bench's business)
        // still had every output sampled through the states it reached
        if (!done1 || !done2 || !saw_step1)
            $display("reset: note: the logic did not walk the whole sequence (CAL_DONE %b/%b, step 1 seen %b); the outputs were counted through the states it reached",
                     done1, done2, saw_step1);
        $display("ok    the counter saw the planted X and Z (%0d bits) on the copy", n_planted);
        $display("reset_unknowns = %0d", n_unknown);
        $display("reset test done: %0d samples", samples);
        $finish;
    end
endmodule
