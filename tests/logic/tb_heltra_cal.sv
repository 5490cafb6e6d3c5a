// tb_heltra_cal: self-checking Icarus test of heltra_logic (heltra_cal and
// heltra_ctrl) against a behavioural replica and comparator.
//
// The behaviour model lives only here (module replica_cmp_model):
//   sel 00  P = VDRV/2,  N = VDRV/4              (readiness A)
//   sel 01  P = VDRV/2,  N = 0.48 VREF           (readiness B: VDRV > 0.96 VREF)
//   sel 10  P = V(RREF), N = VDRV/4, V(RREF) - VDRV/4 = -SLOPE_DN (legs - T1)
//           with legs = 16 + cd/4 while ena (one more leg lowers V(RREF))
//   sel 11  P = VDRV/2,  N = M, M - VDRV/2 = +SLOPE_UP (legs_up - T2)
//           with legs_up = 16 + cu/4 while enb (one more leg raises M), and
//           T2 = K_UP (16 + cd/4): the pull-up matches the PD_B copy, which
//           holds cd (K_UP = pull-up target / pull-down target)
// The comparator sees INP - INN + VOS (its input offset; swap exchanges INP
// and INN), is low while cmpen is low, and its output follows after an
// analog delay (transport). A stuck comparator holds its output.
//
// Cases: fractional targets in both steps with +-2 mV offset; range ends;
// a stuck comparator (low, high); a comparator stuck high after readiness; a
// late comparator; a slow 1 ms VDRV ramp; a reset in the middle of a search;
// a reset after CAL_DONE; TX_EN gating; the reset test (no unknown output);
// the comparison length (DR3): a copy built with 2 cycles per comparison must
// be seen deciding on the previous trial's value.
// Prints every case ("ok" or "FAIL" with the reason), the failed cases again
// as "miss:" lines, the figures "failures = N" and "reset_unknowns = N", and
// closes with "N passed, N failed"; exits non-zero ($fatal) if any case fails.
`timescale 1ns / 1ps

module replica_cmp_model #(
    parameter real SLOPE_DN = 4.8e-3,  // V per pull-down leg at the comparator (step 1)
    parameter real SLOPE_UP = 3.2e-3   // V per pull-up leg at the comparator (step 2)
) (
    input  logic [43:0] o,        // heltra_logic outputs {o_hi, o_lo}
    output logic        cmp
);
    // case settings, written by the test
    real    t1       = 34.95;   // pull-down target, legs
    real    k_up     = 1.0;     // pull-up target / pull-down target
    real    vos      = 0.0;     // comparator input offset, V
    real    vdrv     = 0.87;    // driver rail, V
    real    vref     = 0.87;    // reference, V
    real    delay_ns = 150.0;   // comparator analog delay
    integer stuck    = -1;      // -1 working, 0 stuck low, 1 stuck high

    wire       ena   = o[41];
    wire       enb   = o[40];
    wire [1:0] sel   = o[39:38];
    wire       swap  = o[37];
    wire       cmpen = o[36];
    wire [6:0] cd    = o[35:29];
    wire [6:0] cu    = o[28:22];

    // P - N for the present select and codes
    function automatic real p_minus_n();
        real legs_dn, legs_up, t2;
        legs_dn = 16.0 + cd / 4.0;
        legs_up = 16.0 + cu / 4.0;
        t2      = k_up * legs_dn;
        case (sel)
            2'b00:   return vdrv / 2 - vdrv / 4;
            2'b01:   return vdrv / 2 - 0.48 * vref;
            2'b10:   return ena ? -SLOPE_DN * (legs_dn - t1) : 0.75 * vdrv;
            default: return enb ? -SLOPE_UP * (legs_up - t2) : 0.0;
        endcase
    endfunction

    logic ideal = 1'b0;   // the decision the comparator is heading for
    always #2 begin
        if (stuck >= 0)          ideal = stuck[0];
        else if (cmpen !== 1'b1) ideal = 1'b0;
        else                     ideal = ((swap ? -p_minus_n() : p_minus_n()) + vos) > 0.0;
    end

    initial cmp = 1'b0;
    always @(ideal) cmp <= #(delay_ns) ideal;   // transport delay
endmodule


module tb_heltra_cal;
    localparam real T_CLK = 100.0;   // 10 MHz CAL_CLK

    logic clk = 1'b0, rst_n, tx_en;
    wire  cmp4, cmp2;
    wire [43:0] o4, o2;
    always #(T_CLK / 2) clk = ~clk;

    // the product (4 cycles per comparison) and a 2-cycle copy (DR3)
    heltra_logic #(.CMP_CYCLES(4)) dut  (.i({clk, rst_n, tx_en, cmp4}), .o_hi(o4[43:32]), .o_lo(o4[31:0]));
    heltra_logic #(.CMP_CYCLES(2)) dut2 (.i({clk, rst_n, tx_en, cmp2}), .o_hi(o2[43:32]), .o_lo(o2[31:0]));
    replica_cmp_model m4 (.o(o4), .cmp(cmp4));
    replica_cmp_model m2 (.o(o2), .cmp(cmp2));

    wire       cal_done = o4[43];
    wire       cal_err  = o4[42];
    wire [5:0] enp      = o4[21:16];
    wire [5:0] enn      = o4[15:10];
    wire [4:0] code_p   = o4[9:5];
    wire [4:0] code_n   = o4[4:0];
    wire [6:0] q_dn     = o4[35:29];   // cd holds q_dn after step 1
    wire [6:0] q_up     = o4[28:22];   // cu holds q_up after step 2

    integer passed = 0, failed = 0;
    string  misses[$];

    task automatic report(input string name, input bit ok, input string why);
        if (ok) begin
            passed++;
            $display("ok    %s", name);
        end else begin
            failed++;
            misses.push_back(name);
            $display("FAIL  %s: %s", name, why);
        end
    endtask

    // ---- decisions checked against the trial under test (both copies) ----
    // Counted while count_dec is set (the fractional-target cases, where the
    // comparator's ideal output changes only with the trial): readiness and
    // search decisions alike. m*.ideal is the comparator's settled output for
    // the trial now applied; the synchronised value the logic decides on
    // (cmp_s2) must equal it. One that differs from it and equals the settled
    // output for the previous trial decided on the previous trial.
    bit     count_dec = 0;
    integer dec4 = 0, wrong4 = 0, dec2 = 0, wrong2 = 0, prev2 = 0;
    logic   last_ideal2 = 1'b0;
    function automatic bit deciding(input logic [2:0] st, input bit last, input logic en);
        return last && en === 1'b1 && (st == 3'd0 || st == 3'd2 || st == 3'd3);  // READY, STEP1, STEP2
    endfunction
    always @(posedge clk) if (count_dec) begin
        if (deciding(dut.u_cal.state, dut.u_cal.last_phase, o4[36])) begin
            dec4++;
            if (dut.u_cal.cmp_s2 !== m4.ideal) wrong4++;
        end
        if (deciding(dut2.u_cal.state, dut2.u_cal.last_phase, o2[36])) begin
            dec2++;
            if (dut2.u_cal.cmp_s2 !== m2.ideal) begin
                wrong2++;
                if (dut2.u_cal.cmp_s2 === last_ideal2) prev2++;
            end
            last_ideal2 = m2.ideal;
        end
    end

    // ---- main enables must stay 0 while CAL_DONE is low ----
    integer early_en = 0;
    always @(posedge clk) if (rst_n === 1'b1 && !cal_done && (enp != 0 || enn != 0)) early_en++;

    task automatic set_case(input real t1, input real t2, input real vos, input integer stuck);
        m4.t1 = t1; m2.t1 = t1;
        m4.k_up = t2 / t1; m2.k_up = t2 / t1;
        m4.vos = vos; m2.vos = vos;
        m4.stuck = stuck; m2.stuck = stuck;
        m4.vdrv = 0.87; m2.vdrv = 0.87;
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(T_CLK / 4) rst_n = 1'b1;
    endtask

    // wait for CAL_DONE or CAL_ERR, at most max_us
    task automatic wait_end(input real max_us, output bit ended);
        real t0;
        t0 = $realtime;
        ended = 0;
        while (!ended && ($realtime - t0) < max_us * 1000.0) begin
            @(posedge clk);
            if (cal_done || cal_err) ended = 1;
        end
        repeat (4) @(posedge clk);   // let ctrl register the enables
    endtask

    // wait until output bit o[b] is 1, at most max_us; a time-out is a failure
    // of the calling case (seen = 0)
    task automatic wait_bit(input integer b, input real max_us, output bit seen);
        real t0;
        t0 = $realtime;
        seen = (o4[b] === 1'b1);
        while (!seen && ($realtime - t0) < max_us * 1000.0) begin
            #10;
            seen = (o4[b] === 1'b1);
        end
    endtask

    // a normal calibration: check q, codes, flags and the enables
    task automatic check_cal(input string name, input real t1, input real t2, input real vos);
        bit    ended, ok;
        string why;
        real   x_dn, t2_act, x_up;
        ok = 1; why = "";
        set_case(t1, t2, vos, -1);
        tx_en = 1'b1;
        reset_pulse();
        wait_end(200.0, ended);
        x_dn   = 4.0 * (t1 - 16.0);
        t2_act = (t2 / t1) * (16.0 + q_dn / 4.0);
        x_up   = 4.0 * (t2_act - 16.0);
        if (!ended || !cal_done) begin ok = 0; why = "no CAL_DONE"; end
        else if (cal_err) begin ok = 0; why = "CAL_ERR raised"; end
        else if (q_dn - x_dn <= -1.0 || q_dn - x_dn > 0.5)
            begin ok = 0; why = $sformatf("q_dn %0d, target %.2f quarter legs", q_dn, x_dn); end
        else if (q_up - x_up <= -1.0 || q_up - x_up > 0.5)
            begin ok = 0; why = $sformatf("q_up %0d, target %.2f quarter legs", q_up, x_up); end
        else if ($abs(code_n - (t1 - 16.0)) > 0.75)
            begin ok = 0; why = $sformatf("code_n %0d, target %.2f", code_n, t1 - 16.0); end
        else if ($abs(code_p - (t2_act - 16.0)) > 0.75 || $abs(code_p - (t2 - 16.0)) > 1.0)
            begin ok = 0; why = $sformatf("code_p %0d, target %.2f (replica) %.2f (true)", code_p, t2_act - 16.0, t2 - 16.0); end
        else if (enp !== {code_p, 1'b1} || enn !== {code_n, 1'b1})
            begin ok = 0; why = $sformatf("enables %b %b with TX_EN high", enp, enn); end
        else if (o4[41:36] !== 6'b000000)
            begin ok = 0; why = $sformatf("replica/comparator control %b after CAL_DONE", o4[41:36]); end
        report($sformatf("%s: T1 %.2f T2 %.2f vos %+.1f mV -> q_dn %0d q_up %0d code_n %0d code_p %0d",
                         name, t1, t2, vos * 1e3, q_dn, q_up, code_n, code_p), ok, why);
    endtask

    // a calibration that must end with CAL_DONE and CAL_ERR (range end)
    task automatic check_range_end(input string name, input real t1, input real t2);
        bit ended;
        set_case(t1, t2, 2e-3, -1);
        tx_en = 1'b1;
        reset_pulse();
        wait_end(200.0, ended);
        report($sformatf("%s: T1 %.2f T2 %.2f -> q_dn %0d q_up %0d, done %b err %b",
                         name, t1, t2, q_dn, q_up, cal_done, cal_err),
               ended && cal_done && cal_err, "expected CAL_DONE with CAL_ERR");
    endtask

    // output bits seen unknown (X or Z) at any sample of the reset test
    logic [43:0] unknown_bits = '0;
    integer      unknown;
    task automatic count_unknown();
        for (int b = 0; b < 44; b++) if (o4[b] === 1'bx || o4[b] === 1'bz) unknown_bits[b] = 1'b1;
    endtask

    bit    ended, ok, seen;
    real   t_rel, t_err;
    string why;
    integer tries_seen;

    // watchdog: the whole test takes under 6 ms of simulated time
    initial begin
        #(20.0e6);
        $display("FAIL  watchdog: the test did not end within 20 ms");
        $display("failures = %0d", failed + 1);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "tb_heltra_cal: watchdog");
    end

    initial begin
        // ---------------- reset test ----------------
        // inputs defined from time 0, reset low; outputs must be known from
        // 1 ns after reset assertion, through reset and after release
        rst_n = 1'b0; tx_en = 1'b0;
        set_case(34.95, 34.95, 0.0, -1);
        #1 count_unknown();
        repeat (5) begin @(posedge clk); #10 count_unknown(); end
        rst_n = 1'b1;
        repeat (8) begin @(posedge clk); #10 count_unknown(); end
        unknown = $countones(unknown_bits);
        $display("reset: %0d of 44 outputs unknown at some sample (1 ns after reset, 5 cycles in reset, 8 after release)", unknown);
        report("reset test: no unknown output in and after reset", unknown == 0,
               $sformatf("unknown outputs %b (o[43:0])", unknown_bits));
        wait_end(200.0, ended);

        // ---------------- fractional targets, both steps, both offsets ----------------
        count_dec = 1;
        check_cal("targets", 20.30, 20.30,  2e-3);
        check_cal("targets", 20.30, 20.30, -2e-3);
        check_cal("targets", 34.95, 34.95,  2e-3);
        check_cal("targets", 34.95, 34.95, -2e-3);
        check_cal("targets", 44.60, 44.60,  2e-3);
        check_cal("targets", 44.60, 44.60, -2e-3);
        check_cal("targets", 34.95, 44.60,  2e-3);
        check_cal("targets", 44.60, 20.30, -2e-3);
        check_cal("targets", 20.30, 34.95,  0.0);
        check_cal("targets", 27.45, 38.15,  1e-3);
        check_cal("targets", 16.60, 47.30, -1e-3);
        count_dec = 0;
        report($sformatf("DR3: every decision of the 4-cycle logic took its own trial (%0d decisions)", dec4),
               wrong4 == 0 && dec4 > 0, $sformatf("%0d of %0d decisions took another value", wrong4, dec4));
        report($sformatf("DR3: the 2-cycle copy decided on the previous trial's value (%0d of %0d decisions wrong, %0d of them the previous trial's)",
                         wrong2, dec2, prev2),
               wrong2 > 0 && prev2 == wrong2, "the test's comparator delay does not expose a short comparison");

        // ---------------- range ends ----------------
        check_range_end("range end, pull-down below 16 legs", 15.0, 30.0);
        check_range_end("range end, pull-down above 47.75 legs", 49.0, 40.0);
        check_range_end("range end, pull-up below 16 legs", 34.95, 15.0);

        // ---------------- stuck comparators ----------------
        for (int s = 0; s < 2; s++) begin
            set_case(34.95, 34.95, 0.0, s);
            tx_en = 1'b1;
            reset_pulse();
            t_rel = $realtime;
            wait_end(2500.0, ended);
            t_err = $realtime - t_rel;
            repeat (100) @(posedge clk);
            report($sformatf("stuck comparator (%0d): CAL_ERR after %.3f ms, no CAL_DONE", s, t_err * 1e-6),
                   ended && cal_err && !cal_done && t_err > 1.6e6 && o4[41:36] == 6'b000000 &&
                   enp == 0 && enn == 0,
                   $sformatf("done %b err %b control %b enables %b %b", cal_done, cal_err, o4[41:36], enp, enn));
        end

        // comparator stuck high once readiness has passed: searches end at the ends
        set_case(34.95, 34.95, 0.0, -1);
        tx_en = 1'b1;
        reset_pulse();
        wait_bit(41, 200.0, seen);
        m4.stuck = 1;
        wait_end(200.0, ended);
        report($sformatf("comparator stuck high after readiness: done %b err %b", cal_done, cal_err),
               seen && ended && cal_done && cal_err, seen ? "expected CAL_ERR" : "step 1 never started");

        // ---------------- late comparator: stuck low 1.0 ms, then working ----------------
        set_case(34.95, 34.95, 2e-3, 0);
        tx_en = 1'b1;
        reset_pulse();
        #(1.0e6) m4.stuck = -1;
        wait_end(2500.0, ended);
        tries_seen = dut.u_cal.tries;
        ok = ended && cal_done && !cal_err && code_n == 19 && code_p == 19;
        report($sformatf("late comparator (1.0 ms): %0d failed tries, code_n %0d code_p %0d, err %b",
                         tries_seen, code_n, code_p, cal_err), ok, "expected a calibration after retries");

        // ---------------- slow VDRV ramp, 0 to 0.87 V in 1 ms ----------------
        set_case(44.60, 34.95, -2e-3, -1);
        m4.vdrv = 0.0;
        tx_en = 1'b1;
        reset_pulse();
        for (int k = 1; k <= 1000; k++) #(1000.0) m4.vdrv = 0.87 * k / 1000.0;
        wait_end(2500.0, ended);
        tries_seen = dut.u_cal.tries;
        ok = ended && cal_done && !cal_err && code_n == 29 && code_p == 19;
        report($sformatf("VDRV ramp 1 ms: %0d failed tries, code_n %0d code_p %0d, err %b",
                         tries_seen, code_n, code_p, cal_err), ok, "expected a calibration once VDRV > 0.96 VREF");

        // ---------------- reset in the middle of a search ----------------
        set_case(20.30, 20.30, 2e-3, -1);
        tx_en = 1'b1;
        reset_pulse();
        wait_bit(41, 200.0, seen);         // step 1 running
        repeat (9) @(posedge clk);
        set_case(44.60, 34.95, -2e-3, -1);  // new targets: the result must be the new one
        rst_n = 1'b0;
        #50;
        ok = (o4 === 44'd0);
        why = $sformatf("outputs %h during reset", o4);
        repeat (3) @(posedge clk);
        #(T_CLK / 4) rst_n = 1'b1;
        wait_end(200.0, ended);
        ok = ok && seen && ended && cal_done && !cal_err && code_n == 29 && code_p == 19;
        report($sformatf("reset in step 1, new targets: code_n %0d code_p %0d", code_n, code_p), ok,
               ok ? "" : $sformatf("%s; done %b err %b", why, cal_done, cal_err));

        // reset in step 2
        set_case(34.95, 34.95, 2e-3, -1);
        reset_pulse();
        wait_bit(40, 200.0, seen);         // step 2 running
        repeat (13) @(posedge clk);
        set_case(20.30, 34.95, 0.0, -1);
        reset_pulse();
        wait_end(200.0, ended);
        report($sformatf("reset in step 2, new targets: code_n %0d code_p %0d", code_n, code_p),
               seen && ended && cal_done && !cal_err && code_n == 4 && code_p == 19,
               seen ? "expected the new codes" : "step 2 never started");

        // a reset after CAL_DONE recalibrates
        set_case(44.60, 44.60, 0.0, -1);
        reset_pulse();
        wait_end(200.0, ended);
        report($sformatf("reset after CAL_DONE recalibrates: code_n %0d code_p %0d", code_n, code_p),
               ended && cal_done && code_n == 29 && code_p == 29, "expected 29 / 29");

        // ---------------- TX_EN gating ----------------
        tx_en = 1'b0;
        repeat (4) @(posedge clk);
        ok = (enp == 0 && enn == 0);
        tx_en = 1'b1;
        repeat (4) @(posedge clk);
        ok = ok && enp == {code_p, 1'b1} && enn == {code_n, 1'b1};
        report("TX_EN low turns every main group off, high turns the code's groups on", ok,
               $sformatf("enp %b enn %b", enp, enn));
        report($sformatf("main enables stay 0 until CAL_DONE (%0d cycles seen otherwise)", early_en),
               early_en == 0, "enables before CAL_DONE");

        foreach (misses[k]) $display("miss: %s", misses[k]);
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_heltra_cal: %0d failed", failed);
        $finish;
    end
endmodule
