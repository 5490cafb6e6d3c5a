// tb_heltra_cal: self-checking Icarus bench of heltra_logic (heltra_cal and
// heltra_ctrl) against a behavioural replica and comparator whose responses
// come from the model's equations ("Heltra architecture", sections "Blocks"
// (replica) and "Calibration sequence"), written here in real arithmetic. The
// Python model (model/heltra.py) is written from the same equations; this
// bench does not call it or compare with it.
//
// The replica and comparator live only here (module replica_cmp_model). A
// case sets the unit leg resistances R_dn (pull-down, at the driven low level)
// and R_up (pull-up, at the driven high level), the comparator's offset and
// the rail; the model answers every code that the logic applies. The
// comparator has an analog delay and a Gaussian noise whose size is an
// estimate from .noise (below).
//
// Cases: known answers of the model's equations and of the best-code search;
// targets across the whole range at fractional positions (quarter and other
// fractions, pull-up above and below the pull-down, offsets of either sign),
// each checked against the model's best code of each array and the quantisation
// bound of each step; range ends; comparators stuck low and high, and stuck
// after readiness; a late comparator and a slow VDRV ramp (late readiness); a
// rail that sags under the replica's load during a slow VDDA ramp (readiness
// B must be decided loaded, the design review R5-2); a reset in step 1 and in
// step 2; RST_N after CAL_DONE with new targets; TX_EN toggling during and
// after calibration; the comparison length (DR3): a copy built with 2 cycles
// per comparison must be seen deciding on the previous trial's value; CAL_CLK
// at its maximum, 10 MHz, with decisions as slow as the slowest seen on
// transistors, and 12.5 MHz, which that delay must fail (R5-5). The reset test
// is its own bench (tb_reset.sv).
//
// Prints each case as "ok" or "FAIL" with the reason, the failed cases again
// as "miss:" lines, "failures = N", and closes with "N passed, N failed". A
// failed case does not stop the bench; it ends with $finish (exit 0) once its
// closing line is printed. A watchdog ends it with $fatal and no closing line.
`timescale 1ns / 1ps

module replica_cmp_model #(
    parameter integer SEED  = 1,       // noise seed (fixed)
    // Comparator input-referred noise, V rms: an ESTIMATE from .noise (the
    // comp bench's noise_uv, 49-91 uV at the four corners; ngspice devices are
    // silent in transient), rounded up to 0.1 mV
    parameter real    SIGMA = 0.1e-3
) (
    input  logic [43:0] o,        // heltra_logic outputs {o_hi, o_lo}
    output logic        cmp
);
    // Fixed values of the replica ("Heltra architecture", section "Blocks",
    // replica; "Top-level ports", RREF)
    localparam real R_REF = 150.0;   // bench reference resistor, VDRV to RREF, ohm
    localparam real R_T   = 100.0;   // step-2 termination between Y and Z, ohm

    // case settings, written by the bench
    real    r_dn     = 50.0 * 34.95;  // unit pull-down leg at the driven low level, ohm
    real    r_up     = 50.0 * 34.95;  // unit pull-up leg at the driven high level, ohm
    real    vos      = 0.0;           // comparator input offset, V (either sign)
    real    vdrv     = 0.87;          // driver rail with no load (open circuit), V
    // the rail's output resistance, ohm: 0 while the regulator holds it; at
    // VDDA 1.8-1.9 V its pass device runs out of headroom and the rail sags
    // under the replica's load (the design review, R5-2: 0.863 -> 0.833 V at
    // 1.9 V and 0.845 -> 0.786 V at 1.8 V with PD_A on RREF at the mid code)
    real    r_rail   = 0.0;
    real    vref     = 0.87;          // regulator reference, V
    real    delay_ns = 150.0;         // comparator analog delay (the comp bench
                                      // decides in 49-55 ns at the four corners)
    // comparator noise, V rms (SIGMA, an estimate): Gaussian, redrawn every
    // 10 ns from the fixed seed
    real    sigma    = SIGMA;
    integer stuck    = -1;            // -1 working, 0 stuck low, 1 stuck high
    integer seed     = SEED;

    wire       ena   = o[41];
    wire       enb   = o[40];
    wire [1:0] sel   = o[39:38];
    wire       swap  = o[37];
    wire       cmpen = o[36];
    wire [6:0] cd    = o[35:29];
    wire [6:0] cu    = o[28:22];

    // legs enabled in a replica copy: n = 16 + c/4 (c in quarter legs; the 16
    // base legs are on while the copy is enabled)
    function automatic real legs(input logic [6:0] c);
        return 16.0 + c / 4.0;
    endfunction

    // comparator inputs (P, N) before the swap, for a select, enables and codes
    real p_in, n_in;
    task automatic pn(input logic [1:0] s, input logic e_a, input logic e_b,
                      input logic [6:0] c_d, input logic [6:0] c_u,
                      output real p, output real n);
        real ra, ru, rb, i_t, y, z, vr, r_load;
        // the rail under the copy that is on: PD_A from VDRV through R_REF, or
        // PU_B, R_T and PD_B in series; VDRV = open rail x R_load / (R_load + r_rail)
        ra = r_dn / legs(c_d);
        ru = r_up / legs(c_u);
        rb = r_dn / legs(c_d);
        r_load = e_a ? R_REF + ra : (e_b ? ru + R_T + rb : 0.0);
        vr = (r_load > 0.0) ? vdrv * r_load / (r_load + r_rail) : vdrv;
        case (s)
            // readiness A: P = VDRV/2, N = VDRV/4 (reference divider taps)
            2'b00: begin p = vr / 2.0; n = vr / 4.0; end
            // readiness B: P = VDRV/2, N = 0.48 VREF (readiness divider)
            2'b01: begin p = vr / 2.0; n = 0.48 * vref; end
            // step 1: PD_A on R_REF from VDRV, R_A = R_dn / n_d,
            // INP = V(RREF) = VDRV R_A / (R_A + R_REF), INN = VDRV/4;
            // one more leg lowers INP. PD_A off: RREF sits at VDRV.
            2'b10: begin
                p = e_a ? vr * ra / (ra + R_REF) : vr;
                n = vr / 4.0;
            end
            // step 2: PU_B (R_U = R_up / n_u), R_T, PD_B (R_B = R_dn / n_b, n_b
            // from cd, which holds the step-1 result) in series from VDRV to
            // ground: I = VDRV / (R_U + R_T + R_B), Y = VDRV - I R_U, Z = I R_B;
            // INP = VDRV/2, INN = M = (Y + Z)/2; one more pull-up leg raises M.
            // Copies off: Y and Z float, M is taken as 0 V.
            default: begin
                i_t  = vr / (ru + R_T + rb);
                y    = vr - i_t * ru;
                z    = i_t * rb;
                p = vr / 2.0;
                n = e_b ? (y + z) / 2.0 : 0.0;
            end
        endcase
    endtask

    // noise sample, redrawn every 10 ns
    real noise = 0.0;
    always #10 noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

    // the comparator sees INP - INN + VOS, with SWAP exchanging INP and INN;
    // its output is low while cmpen is low. vin_clean: the same without noise.
    logic ideal       = 1'b0;   // decision the comparator is heading for (with noise)
    logic ideal_clean = 1'b0;   // the same without noise
    real  vin_clean   = 0.0;
    always #2 begin
        pn(sel, ena, enb, cd, cu, p_in, n_in);
        vin_clean = (swap ? n_in - p_in : p_in - n_in) + vos;
        ideal_clean = (cmpen === 1'b1) && (vin_clean > 0.0);
        if (stuck >= 0)          ideal = stuck[0];
        else if (cmpen !== 1'b1) ideal = 1'b0;
        else                     ideal = (vin_clean + noise) > 0.0;
    end

    initial cmp = 1'b0;
    always @(ideal) cmp <= #(delay_ns) ideal;   // analog delay (transport)
endmodule


module tb_heltra_cal;
    // CAL_CLK period, ns: 100 (10 MHz) in every case but the one above the maximum
    real t_clk = 100.0;
    // the comparator's analog delay in the cases, ns (set_case)
    real cmp_delay = 150.0;
    localparam real R_REF = 150.0;
    localparam real R_T   = 100.0;

    logic clk = 1'b0, rst_n = 1'b0, tx_en = 1'b0;
    wire  cmp4, cmp2;
    wire [43:0] o4, o2;
    always #(t_clk / 2) clk = ~clk;

    // the product (4 cycles per comparison) and a 2-cycle copy (DR3)
    heltra_logic #(.CMP_CYCLES(4)) dut  (.i({clk, rst_n, tx_en, cmp4}), .o_hi(o4[43:32]), .o_lo(o4[31:0]));
    heltra_logic #(.CMP_CYCLES(2)) dut2 (.i({clk, rst_n, tx_en, cmp2}), .o_hi(o2[43:32]), .o_lo(o2[31:0]));
    replica_cmp_model #(.SEED(11)) m4 (.o(o4), .cmp(cmp4));
    replica_cmp_model #(.SEED(23)) m2 (.o(o2), .cmp(cmp2));
    // a third copy, on no logic: the bench's own known-answer checks of the
    // model's equations
    wire cmp_k;
    replica_cmp_model #(.SEED(5))  mk (.o(44'd0), .cmp(cmp_k));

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

    // ---------------- the model's answers, for the checks ----------------
    // the best code of an array: argmin over code 0..31 of |R/(16+code) - 50|
    function automatic integer best_code(input real r);
        integer c, b;
        real    e, eb;
        b = 0; eb = 1.0e9;
        for (c = 0; c < 32; c++) begin
            e = r / (16.0 + c) - 50.0;
            if (e < 0.0) e = -e;
            if (e < eb) begin eb = e; b = c; end
        end
        return b;
    endfunction

    // step-1 crossing in quarter legs: V(RREF) = VDRV/4 where R_A = R_REF/3,
    // n_d = 3 R_dn / R_REF; x = 4 (n_d - 16)
    function automatic real x_step1(input real r_dn);
        return 4.0 * (3.0 * r_dn / R_REF - 16.0);
    endfunction
    // step-2 crossing: M = VDRV/2 where R_U = R_B, n_u = n_b R_up / R_dn
    function automatic real x_step2(input real r_dn, input real r_up, input integer q);
        return 4.0 * ((16.0 + q / 4.0) * r_up / r_dn - 16.0);
    endfunction
    // volts per quarter leg at the comparator near each crossing:
    // step 1: dV(RREF)/dn = VDRV R_REF R_A / (n (R_A + R_REF)^2), R_A = R_REF/3
    function automatic real slope1_q(input real r_dn, input real vdrv);
        real n, ra;
        n  = 3.0 * r_dn / R_REF;
        ra = R_REF / 3.0;
        return vdrv * R_REF * ra / (n * (ra + R_REF) * (ra + R_REF)) / 4.0;
    endfunction
    // step 2: dM/dn_u = I R_U / (2 n_u), R_U = R_B, I = VDRV / (2 R_B + R_T)
    function automatic real slope2_q(input real r_dn, input real r_up, input integer q, input real vdrv);
        real nb, rb, nu;
        nb = 16.0 + q / 4.0;
        rb = r_dn / nb;
        nu = nb * r_up / r_dn;
        return (vdrv / (2.0 * rb + R_T)) * rb / (2.0 * nu) / 4.0;
    endfunction

    // ---- decisions checked against the trial under test (both copies) ----
    // Counted while count_dec is set (the target cases): readiness and search
    // decisions alike, only where the comparator's noiseless input is more than
    // 6 sigma of its noise from 0 (a decision nearer than that may go either
    // way). m*.ideal_clean is the comparator's settled, noiseless output for the
    // trial now applied; the synchronised value the logic decides on (cmp_s2)
    // must equal it. One that differs from it and equals the settled output for
    // the previous trial decided on the previous trial.
    bit     count_dec = 0;
    integer dec4 = 0, wrong4 = 0, dec2 = 0, wrong2 = 0, prev2 = 0;
    logic   last_ideal2 = 1'b0;
    function automatic bit deciding(input logic [2:0] st, input bit last, input logic en);
        return last && en === 1'b1 && (st == 3'd0 || st == 3'd2 || st == 3'd3);  // READY, STEP1, STEP2
    endfunction
    function automatic bit clear_margin(input real v, input real sigma);
        return (v > 6.0 * sigma) || (v < -6.0 * sigma);
    endfunction
    always @(posedge clk) if (count_dec) begin
        if (deciding(dut.u_cal.state, dut.u_cal.last_phase, o4[36]) && clear_margin(m4.vin_clean, m4.sigma)) begin
            dec4++;
            if (dut.u_cal.cmp_s2 !== m4.ideal_clean) wrong4++;
        end
        if (deciding(dut2.u_cal.state, dut2.u_cal.last_phase, o2[36])) begin
            if (clear_margin(m2.vin_clean, m2.sigma)) begin
                dec2++;
                if (dut2.u_cal.cmp_s2 !== m2.ideal_clean) begin
                    wrong2++;
                    if (dut2.u_cal.cmp_s2 === last_ideal2) prev2++;
                end
            end
            last_ideal2 = m2.ideal_clean;
        end
    end

    // ---- main enables: 0 while CAL_DONE is low, at every change ----
    integer early_en = 0;
    always @(o4) #0.001 if (rst_n === 1'b1 && cal_done !== 1'b1 && (enp !== 6'd0 || enn !== 6'd0)) early_en++;

    // ---- readiness B (sel 01) is decided with PD_A on RREF at the mid code ----
    integer rdb_dec = 0, rdb_unloaded = 0;
    always @(posedge clk)
        if (rst_n === 1'b1 && dut.u_cal.state == 3'd0 && dut.u_cal.last_phase && o4[36] === 1'b1 &&
            o4[39:38] === 2'b01) begin
            rdb_dec++;
            if (o4[41] !== 1'b1 || o4[35:29] !== 7'd64) rdb_unloaded++;
        end

    // enables after CAL_DONE show only 0 or {code, 1} (checked at every change)
    integer glitch = 0;
    always @(enp or enn) #0.001
        if (cal_done === 1'b1 && !((enp === 6'd0 && enn === 6'd0) ||
                                    (enp === {code_p, 1'b1} && enn === {code_n, 1'b1}))) glitch++;

    // ---- TX_EN toggling, started and stopped by a case ----
    bit     tx_toggle = 0;
    integer tx_flips  = 0;
    always begin
        wait (tx_toggle);
        while (tx_toggle) begin
            #(137.0 + 53.0 * (tx_flips % 5));   // steps of 137..349 ns, off the clock grid
            if (tx_toggle) begin tx_en = ~tx_en; tx_flips++; end
        end
    end

    // ---------------- case settings ----------------
    // targets as leg counts: R = 50 ohm x count, so the count for 50 ohm is R/50
    task automatic set_case(input real t_dn, input real t_up, input real vos, input integer stuck);
        m4.r_dn = 50.0 * t_dn; m2.r_dn = 50.0 * t_dn;
        m4.r_up = 50.0 * t_up; m2.r_up = 50.0 * t_up;
        m4.vos = vos; m2.vos = vos;
        m4.stuck = stuck; m2.stuck = stuck;
        m4.vdrv = 0.87; m2.vdrv = 0.87;
        m4.r_rail = 0.0; m2.r_rail = 0.0;
        m4.delay_ns = cmp_delay; m2.delay_ns = cmp_delay;
    endtask

    // the rail during a slow VDDA ramp: open rail and output resistance against
    // VDDA, linear between the points (design review, R5-2: 0.845 V and 15.4
    // ohm at 1.8 V, 0.863 V and 7.37 ohm at 1.9 V, the resistance from the
    // loaded rails 0.786 and 0.833 V with PD_A at the mid code; taken as held,
    // 0.87 V and 0 ohm, from 2.0 V)
    real vdda_m = 0.0;
    task automatic set_vdda(input real v);
        real f, vo, rr;
        if (v <= 1.8) begin vo = 0.845; rr = 15.4; end
        else if (v <= 1.9) begin f = (v - 1.8) / 0.1; vo = 0.845 + f * 0.018; rr = 15.4 - f * 8.03; end
        else if (v <= 2.0) begin f = (v - 1.9) / 0.1; vo = 0.863 + f * 0.007; rr = 7.37 - f * 7.37; end
        else begin vo = 0.87; rr = 0.0; end
        vdda_m = v;
        m4.vdrv = vo; m2.vdrv = vo;
        m4.r_rail = rr; m2.r_rail = rr;
    endtask
    // the VDDA and the loaded rail (PD_A at the mid code) when step 1 starts
    real vdda_step1 = 0.0, rail_step1 = 0.0, open_step1 = 0.0;
    always @(o4[39:38]) if (o4[39:38] === 2'b10 && vdda_m > 0.0 && vdda_step1 == 0.0) begin
        vdda_step1 = vdda_m;
        open_step1 = m4.vdrv;
        rail_step1 = m4.vdrv * (R_REF + m4.r_dn / 32.0) / (R_REF + m4.r_dn / 32.0 + m4.r_rail);
    end

    task automatic reset_pulse();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(t_clk / 4) rst_n = 1'b1;
    endtask

    // wait for CAL_DONE or CAL_ERR, at most max_us
    task automatic wait_end(input real max_us, output bit ended);
        real t0;
        t0 = $realtime;
        ended = 0;
        while (!ended && ($realtime - t0) < max_us * 1000.0) begin
            @(posedge clk);
            if (cal_done === 1'b1 || cal_err === 1'b1) ended = 1;
        end
        repeat (4) @(posedge clk);   // let ctrl register the enables
    endtask

    // wait until the comparator select is sel (2'b10: step 1 running, 2'b11:
    // step 2), at most max_us; a time-out is a failure of the calling case
    task automatic wait_sel(input logic [1:0] sel, input real max_us, output bit seen);
        real t0;
        t0 = $realtime;
        seen = (o4[39:38] === sel);
        while (!seen && ($realtime - t0) < max_us * 1000.0) begin
            #10;
            seen = (o4[39:38] === sel);
        end
    endtask

    // The result check of a calibration that must land (CAL_DONE, no CAL_ERR):
    //  - code_n and code_p within one code of the model's best code of each
    //    array (the specification's row "Calibration lands within one code of
    //    the best code");
    //  - q_dn and q_up, the averaged quarter-leg results, against the model's
    //    crossing x of each step: a SAR floors, and the average of a straight
    //    and a swapped run plus half an LSB lies in (x - 1, x + 0.5]; widened by
    //    the noise (4 sigma over the volts per quarter leg) and 0.1 quarter leg
    //    for the curvature of step 1 and step 2 under the offset;
    //  - the enables: {code, 1} for TX_EN high, 0 for low; replica and
    //    comparator off;
    //  - the calling case's own condition (pre_ok, pre_why), checked first.
    task automatic check_result(input string name, input bit tx_hi, input bit pre_ok, input string pre_why);
        bit    ok;
        string why;
        real x_dn, x_up, tol_dn, tol_up, r_dn, r_up, sg;
        integer b_dn, b_up;
        r_dn = m4.r_dn; r_up = m4.r_up; sg = m4.sigma;
        b_dn = best_code(r_dn);
        b_up = best_code(r_up);
        x_dn = x_step1(r_dn);
        x_up = x_step2(r_dn, r_up, q_dn);
        tol_dn = 4.0 * sg / slope1_q(r_dn, m4.vdrv) + 0.1;
        tol_up = 4.0 * sg / slope2_q(r_dn, r_up, q_dn, m4.vdrv) + 0.1;
        ok = 1; why = "";
        if (!pre_ok) begin ok = 0; why = pre_why; end
        else if (cal_done !== 1'b1) begin ok = 0; why = "no CAL_DONE"; end
        else if (cal_err !== 1'b0) begin ok = 0; why = "CAL_ERR raised"; end
        else if (code_n > b_dn + 1 || code_n + 1 < b_dn)
            begin ok = 0; why = $sformatf("code_n %0d, best %0d", code_n, b_dn); end
        else if (code_p > b_up + 1 || code_p + 1 < b_up)
            begin ok = 0; why = $sformatf("code_p %0d, best %0d", code_p, b_up); end
        else if (q_dn - x_dn <= -1.0 - tol_dn || q_dn - x_dn > 0.5 + tol_dn)
            begin ok = 0; why = $sformatf("q_dn %0d, crossing %.2f quarter legs (tolerance %.2f)", q_dn, x_dn, tol_dn); end
        else if (q_up - x_up <= -1.0 - tol_up || q_up - x_up > 0.5 + tol_up)
            begin ok = 0; why = $sformatf("q_up %0d, crossing %.2f quarter legs (tolerance %.2f)", q_up, x_up, tol_up); end
        else if (tx_hi && (enp !== {code_p, 1'b1} || enn !== {code_n, 1'b1}))
            begin ok = 0; why = $sformatf("enables %b %b with TX_EN high", enp, enn); end
        else if (!tx_hi && (enp !== 6'd0 || enn !== 6'd0))
            begin ok = 0; why = $sformatf("enables %b %b with TX_EN low", enp, enn); end
        else if (o4[41:36] !== 6'b000000)
            begin ok = 0; why = $sformatf("replica/comparator control %b after CAL_DONE", o4[41:36]); end
        name = $sformatf("%s: counts %.3f/%.3f (dn/up) vos %+.1f mV -> q_dn %0d (x %.2f) q_up %0d (x %.2f) code_n %0d (best %0d, %.1f ohm) code_p %0d (best %0d, %.1f ohm)",
                         name, r_dn / 50.0, r_up / 50.0, m4.vos * 1e3, q_dn, x_dn, q_up, x_up,
                         code_n, b_dn, r_dn / (16.0 + code_n), code_p, b_up, r_up / (16.0 + code_p));
        report(name, ok, why);
    endtask

    // Known answers of the bench's model and best-code search, at 0.87 V and
    // R_dn = R_up = 1700 ohm (34 legs for 50 ohm); the figures were computed
    // from the same equations in Python when this bench was written: step 1
    // balances at cd 72 (34 legs, R_A = 50 ohm) and one more leg (cd 76) moves
    // P - N by -4.694 mV; step 2 balances at cu = cd = 72 and one more pull-up
    // leg raises M by +3.129 mV (architecture, budget "one leg at the
    // comparator": ~5 mV and ~3 mV; opposite slopes of M and V(RREF), DR2);
    // readiness B: +17.4 mV at VDRV 0.87 V, -17.6 mV at 0.80 V; best codes:
    // 27.48 legs -> 11, 27.495 -> 12 (nearest impedance, past the harmonic mean
    // 27.491 of 27 and 28, where the nearest count is still 27), 34 -> 18, 15 ->
    // 0, 49 -> 31.
    task automatic model_checks();
        real p0, n0, p1, n1, d, sl;
        bit  ok;
        mk.r_dn = 1700.0; mk.r_up = 1700.0; mk.vdrv = 0.87; mk.vref = 0.87;
        mk.pn(2'b10, 1'b1, 1'b0, 7'd72, 7'd0, p0, n0);
        mk.pn(2'b10, 1'b1, 1'b0, 7'd76, 7'd0, p1, n1);
        d = (p1 - n1) - (p0 - n0);
        sl = slope1_q(1700.0, 0.87) * 4.0;
        report($sformatf("model, step 1: P - N %.3f mV at 34 legs, %.3f mV a leg (known 0, -4.694); slope at the crossing %.3f mV a leg, 0-5 %% above the step",
                         (p0 - n0) * 1e3, d * 1e3, sl * 1e3),
               (p0 - n0) < 1e-9 && (p0 - n0) > -1e-9 && d < -4.690e-3 && d > -4.699e-3 && sl > -d && sl < -1.05 * d,
               "the step-1 equations do not give the known answers");
        mk.pn(2'b11, 1'b0, 1'b1, 7'd72, 7'd72, p0, n0);
        mk.pn(2'b11, 1'b0, 1'b1, 7'd72, 7'd76, p1, n1);
        d = n1 - n0;
        sl = slope2_q(1700.0, 1700.0, 72, 0.87) * 4.0;
        report($sformatf("model, step 2: P - N %.3f mV at 34/34 legs, M %+.3f mV a pull-up leg (known 0, +3.129); slope at the crossing %.3f mV a leg, 0-5 %% above the step",
                         (p0 - n0) * 1e3, d * 1e3, sl * 1e3),
               (p0 - n0) < 1e-9 && (p0 - n0) > -1e-9 && d > 3.125e-3 && d < 3.134e-3 && (p1 - n1) < (p0 - n0) &&
               sl > d && sl < 1.05 * d,
               "the step-2 equations do not give the known answers");
        mk.pn(2'b01, 1'b0, 1'b0, 7'd0, 7'd0, p0, n0);
        mk.vdrv = 0.80;
        mk.pn(2'b01, 1'b0, 1'b0, 7'd0, 7'd0, p1, n1);
        mk.vdrv = 0.87;
        report($sformatf("model, readiness B: P - N %+.2f mV at VDRV 0.87 V, %+.2f mV at 0.80 V (known +17.40, -17.60)",
                         (p0 - n0) * 1e3, (p1 - n1) * 1e3),
               (p0 - n0) > 17.39e-3 && (p0 - n0) < 17.41e-3 && (p1 - n1) < -17.59e-3 && (p1 - n1) > -17.61e-3,
               "readiness B does not give the known answers");
        // the rail under the replica's load: open rail 0.863 V, 7.5 ohm, PD_A at
        // cd 64 (32 legs of 1700 ohm = 53.125 ohm, plus R_REF): VDRV 0.83227 V,
        // readiness B -1.465 mV (unloaded +13.90 mV); known from the same
        // equations in Python
        mk.vdrv = 0.863; mk.r_rail = 7.5;
        mk.pn(2'b01, 1'b1, 1'b0, 7'd64, 7'd0, p0, n0);
        mk.pn(2'b01, 1'b0, 1'b0, 7'd64, 7'd0, p1, n1);
        mk.vdrv = 0.87; mk.r_rail = 0.0;
        report($sformatf("model, readiness B on a sagging rail: P - N %+.3f mV loaded, %+.2f mV unloaded (known -1.465, +13.90)",
                         (p0 - n0) * 1e3, (p1 - n1) * 1e3),
               (p0 - n0) < -1.460e-3 && (p0 - n0) > -1.470e-3 && (p1 - n1) > 13.89e-3 && (p1 - n1) < 13.91e-3,
               "the loaded rail does not give the known answers");
        ok = best_code(50.0 * 27.48) == 11 && best_code(50.0 * 27.495) == 12 && best_code(1700.0) == 18 &&
             best_code(750.0) == 0 && best_code(2450.0) == 31;
        report($sformatf("best code: %0d %0d %0d %0d %0d for 27.48, 27.495, 34, 15, 49 legs (known 11 12 18 0 31)",
                         best_code(50.0 * 27.48), best_code(50.0 * 27.495), best_code(1700.0), best_code(750.0), best_code(2450.0)),
               ok, "the best-code search does not give the known answers");
        report($sformatf("crossings: step 1 %.2f, step 2 %.2f quarter legs for 34 legs and a pull-up 1.1 x the pull-down (known 72.00, 85.60)",
                         x_step1(1700.0), x_step2(1700.0, 1870.0, 72)),
               x_step1(1700.0) > 71.999 && x_step1(1700.0) < 72.001 && x_step2(1700.0, 1870.0, 72) > 85.599 && x_step2(1700.0, 1870.0, 72) < 85.601,
               "the crossing formulas do not give the known answers");
    endtask

    // a normal calibration from a reset pulse
    task automatic check_cal(input string name, input real t_dn, input real t_up, input real vos);
        bit ended;
        set_case(t_dn, t_up, vos, -1);
        tx_en = 1'b1;
        reset_pulse();
        wait_end(200.0, ended);
        check_result(name, 1'b1, 1'b1, "");
    endtask

    // a calibration that must end with CAL_DONE and CAL_ERR (range end); the
    // enables still follow TX_EN with the codes found
    task automatic check_range_end(input string name, input real t_dn, input real t_up);
        bit ended;
        set_case(t_dn, t_up, 2e-3, -1);
        tx_en = 1'b1;
        reset_pulse();
        wait_end(200.0, ended);
        report($sformatf("%s: counts %.2f/%.2f -> q_dn %0d q_up %0d, done %b err %b",
                         name, t_dn, t_up, q_dn, q_up, cal_done, cal_err),
               ended && cal_done === 1'b1 && cal_err === 1'b1 &&
               enp === {code_p, 1'b1} && enn === {code_n, 1'b1},
               $sformatf("expected CAL_DONE with CAL_ERR and the enables {code, 1}; enables %b %b", enp, enn));
    endtask

    bit     ended, ok2, seen;
    real    t_rel, t_err;
    string  why;
    integer tries_seen, flips, bad, early0, dec0, wrong0;

    // watchdog: the whole bench takes under 10 ms of simulated time
    initial begin
        #(30.0e6);
        $display("FAIL  watchdog: the bench did not end within 30 ms of simulated time");
        $fatal(1, "tb_heltra_cal: watchdog (no closing line)");
    end

    initial begin
        model_checks();
        set_case(34.95, 34.95, 0.0, -1);
        #(t_clk * 2.25) rst_n = 1'b1;
        wait_end(200.0, ended);

        // ---------------- targets across the range (DR1, DR2) ----------------
        // counts R/50 between legs: quarter fractions (.25, .75), eighths
        // (.125, .375, .875) and others; the pull-up above and below the
        // pull-down, by a fraction of a leg and by many; offsets of both signs.
        // 33.80/34.02, 37.17/38.62, 37.94/39.06, 30.33/29.50: the crossings of
        // the replica bench (schematic replica, DC) at tt, ss_cold, ss_hot,
        // ff_cold (README, block benches).
        count_dec = 1;
        check_cal("targets", 17.30, 17.80,  1.0e-3);
        check_cal("targets", 17.30, 16.90, -1.0e-3);
        check_cal("targets", 18.75, 19.10,  0.0);
        check_cal("targets", 20.30, 19.10,  2.0e-3);
        check_cal("targets", 20.30, 21.55, -2.0e-3);
        check_cal("targets", 23.62, 25.90,  0.5e-3);
        check_cal("targets", 25.25, 24.40, -0.5e-3);
        check_cal("targets", 27.45, 38.15,  1.0e-3);
        check_cal("targets", 28.2475, 28.99, 0.0);     // 0.99 quarter leg above a quarter, no offset
        check_cal("targets", 30.33, 29.50, -3.0e-3);
        check_cal("targets", 30.875, 29.375, 3.0e-3);
        check_cal("targets", 33.80, 34.02,  0.0);
        check_cal("targets", 34.95, 34.60,  2.0e-3);    // DR1's case: 50 ohm at 34.95 legs
        check_cal("targets", 34.95, 35.40, -2.0e-3);
        check_cal("targets", 36.125, 36.49, 0.3e-3);
        check_cal("targets", 37.17, 38.62,  2.0e-3);
        check_cal("targets", 37.94, 39.06, -2.0e-3);
        check_cal("targets", 41.125, 44.70, 1.5e-3);
        check_cal("targets", 44.60, 42.35, -1.5e-3);
        check_cal("targets", 46.80, 46.20,  1.0e-3);
        check_cal("targets", 46.80, 47.10, -0.5e-3);
        check_cal("targets", 20.30, 34.95,  0.0);
        check_cal("targets", 44.60, 20.30,  0.0);
        check_cal("targets", 16.60, 46.50, -1.0e-3);
        check_cal("targets", 46.50, 16.80,  1.0e-3);
        count_dec = 0;
        report($sformatf("DR3: every clear decision of the 4-cycle logic took its own trial (%0d decisions)", dec4),
               wrong4 == 0 && dec4 > 0, $sformatf("%0d of %0d decisions took another value", wrong4, dec4));
        report($sformatf("DR3: the 2-cycle copy decided on the previous trial's value (%0d of %0d clear decisions wrong, %0d of them the previous trial's)",
                         wrong2, dec2, prev2),
               wrong2 > 0 && prev2 == wrong2, "the bench's comparator delay does not expose a short comparison");

        // ---------------- range ends (DR6: CAL_ERR) ----------------
        check_range_end("range end, pull-down below 16 legs", 15.0, 30.0);
        check_range_end("range end, pull-down above 47.75 legs", 49.0, 40.0);
        check_range_end("range end, pull-up below 16 legs", 34.95, 15.0);
        check_range_end("range end, pull-up above 47.75 legs", 30.0, 49.0);

        // ---------------- stuck comparators (DR6) ----------------
        for (int s = 0; s < 2; s++) begin
            set_case(34.95, 34.95, 0.0, s);
            tx_en = 1'b1;
            reset_pulse();
            t_rel = $realtime;
            wait_end(2500.0, ended);
            t_err = $realtime - t_rel;
            repeat (100) @(posedge clk);
            report($sformatf("stuck comparator (%0d): CAL_ERR after %.3f ms, no CAL_DONE", s, t_err * 1e-6),
                   ended && cal_err === 1'b1 && cal_done === 1'b0 && t_err > 1.6e6 &&
                   o4[41:36] === 6'b000000 && enp === 6'd0 && enn === 6'd0,
                   $sformatf("done %b err %b control %b enables %b %b", cal_done, cal_err, o4[41:36], enp, enn));
        end

        // comparator stuck once readiness has passed: searches end at the ends
        for (int s = 0; s < 2; s++) begin
            set_case(34.95, 34.95, 0.0, -1);
            tx_en = 1'b1;
            reset_pulse();
            wait_sel(2'b10, 200.0, seen);
            m4.stuck = s;
            wait_end(200.0, ended);
            report($sformatf("comparator stuck %s after readiness: done %b err %b q_dn %0d",
                             s ? "high" : "low", cal_done, cal_err, q_dn),
                   seen && ended && cal_done === 1'b1 && cal_err === 1'b1,
                   seen ? "expected CAL_DONE with CAL_ERR" : "step 1 never started");
        end

        // ---------------- late readiness (DR6, R2-1) ----------------
        // a late comparator: stuck low 1.0 ms (VDDA not up), then working
        set_case(34.95, 33.40, 2e-3, 0);
        tx_en = 1'b1;
        reset_pulse();
        #(1.0e6) begin m4.stuck = -1; m2.stuck = -1; end
        wait_end(2500.0, ended);
        tries_seen = dut.u_cal.tries;
        check_result($sformatf("late comparator (1.0 ms, %0d failed tries)", tries_seen), 1'b1,
                     tries_seen >= 30, "fewer than 30 failed readiness tries in 1 ms of a dead comparator");

        // a slow VDRV ramp, 0 to 0.87 V in 1 ms: readiness B (VDRV/2 against
        // 0.48 VREF) holds the search until VDRV > 0.96 VREF
        set_case(44.60, 34.95, -2e-3, -1);
        m4.vdrv = 0.0; m2.vdrv = 0.0;
        tx_en = 1'b1;
        reset_pulse();
        for (int k = 1; k <= 1000; k++) #(1000.0) begin m4.vdrv = 0.87 * k / 1000.0; m2.vdrv = m4.vdrv; end
        wait_end(2500.0, ended);
        tries_seen = dut.u_cal.tries;
        check_result($sformatf("VDRV ramp 1 ms (%0d failed tries)", tries_seen), 1'b1,
                     tries_seen >= 30, "fewer than 30 failed readiness tries while VDRV < 0.96 VREF");

        // ---------------- reset in the middle of a search ----------------
        set_case(20.30, 20.30, 2e-3, -1);
        tx_en = 1'b1;
        reset_pulse();
        wait_sel(2'b10, 200.0, seen);         // step 1 running
        repeat (9) @(posedge clk);
        set_case(44.60, 34.95, -2e-3, -1);  // new targets: the result must be the new one
        rst_n = 1'b0;
        #50;
        ok2 = (o4 === 44'd0);
        if (seen) why = $sformatf("outputs %h during reset", o4);
        else      why = "step 1 never started";
        repeat (3) @(posedge clk);
        #(t_clk / 4) rst_n = 1'b1;
        wait_end(200.0, ended);
        check_result("reset in step 1, outputs 0 in reset, new targets", 1'b1,
                     seen && ok2, why);

        // reset in step 2
        set_case(34.95, 34.95, 2e-3, -1);
        reset_pulse();
        wait_sel(2'b11, 200.0, seen);         // step 2 running
        repeat (13) @(posedge clk);
        set_case(20.30, 34.95, 0.0, -1);
        reset_pulse();
        wait_end(200.0, ended);
        check_result("reset in step 2, new targets", 1'b1, seen, "step 2 never started");

        // RST_N after CAL_DONE recalibrates, with new targets
        set_case(44.60, 45.35, 0.0, -1);
        reset_pulse();
        wait_end(200.0, ended);
        check_result("RST_N after CAL_DONE recalibrates, new targets", 1'b1, ended, "no end");

        // ---------------- TX_EN ----------------
        // toggling all through a calibration: no main leg before CAL_DONE, the
        // codes as the model's
        early0 = early_en;
        set_case(31.40, 27.85, 1.0e-3, -1);
        tx_en = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        tx_flips = 0;
        tx_toggle = 1;
        #(t_clk / 4) rst_n = 1'b1;
        wait_end(200.0, ended);
        tx_toggle = 0;
        flips = tx_flips;
        #500;
        tx_en = 1'b1;
        repeat (4) @(posedge clk);
        check_result($sformatf("TX_EN toggled %0d times during calibration", flips), 1'b1, 1'b1, "");
        report($sformatf("TX_EN toggling during calibration: no main group on before CAL_DONE (%0d changes of the outputs seen otherwise)", early_en - early0),
               early_en == early0 && flips > 20, $sformatf("%0d early enables, %0d toggles", early_en - early0, flips));

        // after CAL_DONE: the enables follow TX_EN with the calibrated codes, at
        // most three clock edges after each change (two synchroniser flops and
        // the enable register), and show no other value
        bad = 0;
        glitch = 0;
        for (int k = 0; k < 12; k++) begin
            #(37.0 + 29.0 * k);               // changes at many phases of the clock
            tx_en = ~tx_en;
            repeat (3) @(posedge clk);
            #1;
            if (tx_en ? (enp !== {code_p, 1'b1} || enn !== {code_n, 1'b1}) : (enp !== 6'd0 || enn !== 6'd0)) bad++;
            repeat (2) @(posedge clk);
        end
        report($sformatf("TX_EN after CAL_DONE: 12 changes, the enables follow within three clock edges with code_p %0d code_n %0d, no other value", code_p, code_n),
               bad == 0 && glitch == 0 && cal_done === 1'b1,
               $sformatf("%0d of 12 changes not followed, %0d changes to another value", bad, glitch));

        // ---------------- the rail under load at low VDDA (R5-2) ----------------
        // VDDA ramps 1.80 -> 2.10 V in 1.5 ms with RST_N released at its foot:
        // the open rail is above 0.96 VREF from the start, the loaded one only
        // from ~1.91 V. Readiness B must hold the search until the loaded rail
        // is there (an unloaded check passed at 1.80 V with the rail at 0.786 V
        // under step 1's load).
        set_case(34.95, 34.60, 0.0, -1);
        set_vdda(1.8);
        vdda_step1 = 0.0;
        tx_en = 1'b1;
        reset_pulse();
        for (int k = 1; k <= 1500; k++) #(1000.0) set_vdda(1.8 + 0.3 * k / 1500.0);
        wait_end(2500.0, ended);
        check_result($sformatf("rail under load, VDDA ramp 1.8-2.1 V: step 1 at VDDA %.3f V, rail %.4f V loaded (%.4f V open)",
                               vdda_step1, rail_step1, open_step1), 1'b1,
                     vdda_step1 > 1.9 && rail_step1 > 0.96 * 0.87 - 1.0e-3,
                     "step 1 started before the loaded rail reached 0.96 VREF");
        vdda_m = 0.0;
        report($sformatf("readiness B decided with PD_A on RREF at the mid code in every try (%0d decisions)", rdb_dec),
               rdb_dec > 0 && rdb_unloaded == 0, $sformatf("%0d of %0d readiness-B decisions unloaded", rdb_unloaded, rdb_dec));

        // ---------------- CAL_CLK at its maximum, 10 MHz (R5-5) ----------------
        // two cycles (200 ns) from a trial to its sample must hold the slowest
        // decision: readiness B's straight one, where the 0.48 VREF tap (~340
        // kohm) settles from the previous select's level: the comparator's
        // output rose 144 ns after the select at ss_cold, VDDA 3.0 V, and 184-197
        // ns at the readiness window's foot (tt 1.88 V, ss_cold 1.98 V; 3 us runs
        // of the ready bench's calibration deck at fixed VDDA). A 195 ns delay here
        t_clk = 100.0;
        cmp_delay = 195.0;
        repeat (4) @(posedge clk);
        dec0 = dec4; wrong0 = wrong4;
        count_dec = 1;
        check_cal("CAL_CLK 10 MHz, comparator 195 ns", 34.95, 34.60,  2.0e-3);
        check_cal("CAL_CLK 10 MHz, comparator 195 ns", 20.30, 21.55, -2.0e-3);
        check_cal("CAL_CLK 10 MHz, comparator 195 ns", 44.60, 42.35, -1.5e-3);
        count_dec = 0;
        report($sformatf("CAL_CLK 10 MHz, comparator 195 ns: every clear decision took its own trial (%0d decisions)", dec4 - dec0),
               wrong4 == wrong0 && dec4 > dec0, $sformatf("%0d of %0d decisions took another value", wrong4 - wrong0, dec4 - dec0));
        // beyond it: at 12.5 MHz (160 ns for two cycles) the same delay decides on
        // the previous trial
        t_clk = 80.0;
        repeat (4) @(posedge clk);
        dec0 = dec4; wrong0 = wrong4;
        count_dec = 1;
        set_case(34.95, 34.60, 2.0e-3, -1);
        reset_pulse();
        wait_end(200.0, ended);
        count_dec = 0;
        report($sformatf("CAL_CLK 12.5 MHz with a 195 ns comparator: the bench sees decisions on the previous trial (%0d of %0d)",
                         wrong4 - wrong0, dec4 - dec0),
               wrong4 > wrong0, "the bench's comparator delay does not expose a clock above the maximum");
        t_clk = 100.0;
        cmp_delay = 150.0;
        repeat (4) @(posedge clk);

        report($sformatf("main enables stay 0 until CAL_DONE in every case (%0d changes seen otherwise)", early_en),
               early_en == 0, "enables before CAL_DONE");

        foreach (misses[k]) $display("miss: %s", misses[k]);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
