// heltra_cal: Heltra start-up calibration (the architecture, Calibration sequence).
`timescale 1ns / 1ps

module heltra_cal #(
    parameter int CMP_CYCLES  = 4,    // clock cycles per comparison (>= 3)
    parameter int WAIT_CYCLES = 256,  // wait between readiness tries
    parameter int TRIES       = 64    // readiness tries before cal_err
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,       // comparator decision, asynchronous
    output logic       cal_done,
    output logic       cal_err,
    output logic       ena,       // replica PD_A on (readiness, step 1)
    output logic       enb,       // replica PU_B and PD_B on (step 2)
    output logic [1:0] sel,       // comparator input select
    output logic       swap,      // comparator inputs exchanged
    output logic       cmpen,     // comparator and readiness divider on
    output logic [6:0] cd,        // pull-down replica code, quarter legs
    output logic [6:0] cu,        // pull-up replica code, quarter legs
    output logic [4:0] code_p,    // main pull-up code
    output logic [4:0] code_n     // main pull-down code
);

    // reset synchroniser: asserted asynchronously, released on the clock
    logic [1:0] rst_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_int_n = rst_sync[1];

    // comparator synchroniser: the decision at the last cycle of a comparison
    // is cmp as sampled CMP_CYCLES - 2 edges after the trial was registered
    logic cmp_s1, cmp_s2;
    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) {cmp_s2, cmp_s1} <= 2'b00;
        else            {cmp_s2, cmp_s1} <= {cmp_s1, cmp};

    // decision for the trial now applied: 1 = "P above N" (add legs)
    wire decision = cmp_s2 ^ swap;

    // sequence: readiness, step 1 (cd), step 2 (cu), done or fail
    typedef enum logic [2:0] {S_READY, S_WAIT, S_STEP1, S_STEP2, S_DONE, S_FAIL} state_t;
    state_t state;

    localparam int PW = $clog2(CMP_CYCLES);
    localparam int WW = $clog2(WAIT_CYCLES);
    localparam int TW = $clog2(TRIES);

    logic [PW-1:0] phase;     // cycle within a comparison, 0 .. CMP_CYCLES-1
    logic [WW-1:0] wait_cnt;  // cycles waited between readiness tries
    logic [TW-1:0] tries;     // failed readiness tries so far
    logic [1:0]    rd_idx;    // readiness decision 0..3 = {sel0, swap}
    logic          rd_ok;     // all readiness decisions of this try right so far
    logic [6:0]    trial;     // SAR register (code under test)
    logic [6:0]    bitmask;   // SAR bit under test
    logic [6:0]    run_a;     // straight search result of the current step
    logic          end_hit;   // a search ended at 0 or 127

    wire last_phase = (phase == PW'(CMP_CYCLES - 1));
    wire [1:0] rd_next = rd_idx + 2'd1;
    // the SAR register after this comparison's decision
    wire [6:0] trial_kept = decision ? trial : (trial & ~bitmask);
    wire       sar_last   = bitmask[0];
    wire       run_end    = (trial_kept == 7'd0) || (trial_kept == 7'd127);
    // average of the straight and swapped results plus half an LSB
    wire [7:0] avg_sum    = {1'b0, run_a} + {1'b0, trial_kept} + 8'd1;
    wire [6:0] q_avg      = avg_sum[7:1];

    // nearest whole leg of a quarter-leg count, clamped to 31
    function automatic logic [4:0] round_legs(input logic [6:0] q);
        logic [7:0] r;
        r = ({1'b0, q} + 8'd2) >> 2;
        return (r > 8'd31) ? 5'd31 : r[4:0];
    endfunction

    always_ff @(posedge clk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            state    <= S_READY;
            phase    <= '0;
            wait_cnt <= '0;
            tries    <= '0;
            rd_idx   <= 2'd0;
            rd_ok    <= 1'b1;
            trial    <= 7'd0;
            bitmask  <= 7'd0;
            run_a    <= 7'd0;
            end_hit  <= 1'b0;
            cal_done <= 1'b0;
            cal_err  <= 1'b0;
            ena      <= 1'b0;
            enb      <= 1'b0;
            sel      <= 2'b00;
            swap     <= 1'b0;
            cmpen    <= 1'b0;
            cd       <= 7'd0;
            cu       <= 7'd0;
            code_p   <= 5'd0;
            code_n   <= 5'd0;
        end else begin
            case (state)
                // readiness: decisions {sel0, swap} = 00, 01, 10, 11 in turn,
                // each "P above N" after un-swapping; sel 01 (VDRV/2 against
                // 0.48 VREF) is decided with step 1's load on the rail (PD_A
                // on RREF at the mid code), which stays on through the retries
                S_READY: begin
                    if (!cmpen) begin
                        // first cycle after release: comparator, readiness
                        // divider and the replica's load on
                        cmpen <= 1'b1;
                        ena   <= 1'b1;
                        cd    <= 7'b1000000;
                        phase <= '0;
                    end else begin
                        phase <= last_phase ? '0 : phase + 1'b1;
                        if (last_phase) begin
                            if (rd_idx != 2'd3) begin
                                rd_ok  <= rd_ok & decision;
                                rd_idx <= rd_next;
                                sel    <= {1'b0, rd_next[1]};
                                swap   <= rd_next[0];
                            end else if (rd_ok & decision) begin
                                // ready: step 1, straight run, first trial
                                state   <= S_STEP1;
                                sel     <= 2'b10;
                                swap    <= 1'b0;
                                trial   <= 7'b1000000;
                                bitmask <= 7'b1000000;
                                cd      <= 7'b1000000;
                            end else if (tries == TW'(TRIES - 1)) begin
                                // never ready: give up, comparator and load off
                                state   <= S_FAIL;
                                cal_err <= 1'b1;
                                cmpen   <= 1'b0;
                                ena     <= 1'b0;
                                cd      <= 7'd0;
                                sel     <= 2'b00;
                                swap    <= 1'b0;
                            end else begin
                                state    <= S_WAIT;
                                tries    <= tries + 1'b1;
                                wait_cnt <= '0;
                                sel      <= 2'b00;
                                swap     <= 1'b0;
                            end
                        end
                    end
                end
                S_WAIT: begin
                    wait_cnt <= wait_cnt + 1'b1;
                    if (wait_cnt == WW'(WAIT_CYCLES - 1)) begin
                        state  <= S_READY;
                        rd_idx <= 2'd0;
                        rd_ok  <= 1'b1;
                        phase  <= '0;
                    end
                end
                // the searches: step 1 on cd, step 2 on cu; a decision of 1
                // (after un-swapping) keeps the trial bit ("add legs")
                S_STEP1, S_STEP2: begin
                    phase <= last_phase ? '0 : phase + 1'b1;
                    if (last_phase) begin
                        if (!sar_last) begin
                            // keep or drop this bit, try the next one
                            trial   <= trial_kept | (bitmask >> 1);
                            bitmask <= bitmask >> 1;
                            if (state == S_STEP1) cd <= trial_kept | (bitmask >> 1);
                            else                  cu <= trial_kept | (bitmask >> 1);
                        end else begin
                            end_hit <= end_hit | run_end;
                            if (!swap) begin
                                // straight run done: keep it, start the swapped run
                                run_a   <= trial_kept;
                                swap    <= 1'b1;
                                trial   <= 7'b1000000;
                                bitmask <= 7'b1000000;
                                if (state == S_STEP1) cd <= 7'b1000000;
                                else                  cu <= 7'b1000000;
                            end else if (state == S_STEP1) begin
                                // step 1 done: PD_B keeps the result in cd, step 2 starts
                                cd      <= q_avg;
                                code_n  <= round_legs(q_avg);
                                state   <= S_STEP2;
                                ena     <= 1'b0;
                                enb     <= 1'b1;
                                sel     <= 2'b11;
                                swap    <= 1'b0;
                                trial   <= 7'b1000000;
                                bitmask <= 7'b1000000;
                                cu      <= 7'b1000000;
                            end else begin
                                // step 2 done
                                cu       <= q_avg;
                                code_p   <= round_legs(q_avg);
                                state    <= S_DONE;
                                cal_done <= 1'b1;
                                cal_err  <= end_hit | run_end;
                                enb      <= 1'b0;
                                cmpen    <= 1'b0;
                                sel      <= 2'b00;
                                swap     <= 1'b0;
                            end
                        end
                    end
                end
                // S_DONE, S_FAIL: hold until the next reset
                default: ;
            endcase
        end
    end

endmodule
