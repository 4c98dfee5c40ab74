// Fine-code calibration for the injection-locked oscillator.

`timescale 1ps / 1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       amp_ok,
    input  logic       lock_ok,
    input  logic [3:0] start,
    output logic       inj_en,
    output logic [3:0] fine,
    output logic       cal_done,
    output logic       cal_locked
);

    typedef enum logic [2:0] {
        RESET,
        WAIT_AMP,
        INJECT,
        SWEEP,
        DECIDE,
        CONFIRM,
        DONE
    } state_t;

    localparam logic [3:0] PARK_CODE    = 4'd8;
    localparam logic [2:0] WAIT_LAST    = 3'd5;   // sixth cycle of WAIT_AMP
    localparam int         DWELL_CYCLES = 3;

    state_t      state;
    logic        rst_meta;
    logic [2:0]  wait_count;
    logic        amp_seen;
    logic [1:0]  phase;         // cycle within a code
    logic        dwell_end;     // last cycle of a code
    logic [3:0]  step;          // codes done in this sweep
    logic [15:0] accepted;      // lock decisions, indexed by code
    logic        run_found;
    logic [3:0]  run_centre;    // midpoint of the lowest longest run

    // LONGEST RUN
    // window[k][lo] is set when codes lo to lo+k-1 are all accepted, and no
    // window passes code 15, so runs never wrap. The lowest window of the
    // largest k is the lowest longest run. This is written flat, with a
    // constant centre for every (k, lo), to fit one 4 ns cycle at the slow
    // corner. A code-by-code scan needed 14 ns.
    always_comb begin
        logic [15:0] window [1:16];
        logic [16:1] length_seen;
        logic [16:1] length_best;
        logic        below;
        logic        lowest;

        window[1] = accepted;
        for (int k = 2; k <= 16; k++)
            window[k] = window[k - 1] & (accepted >> (k - 1));

        for (int k = 1; k <= 16; k++)
            length_seen[k] = |window[k];
        length_best = length_seen & ~(length_seen >> 1);

        run_centre = '0;
        for (int k = 1; k <= 16; k++) begin
            below = 1'b0;
            for (int lo = 0; lo < 16; lo++) begin
                lowest = window[k][lo] && !below;
                below  = below || window[k][lo];
                if (length_best[k] && lowest)
                    run_centre = run_centre | 4'(lo + (k - 1) / 2);
            end
        end

        run_found = |accepted;
    end

    assign dwell_end = phase == 2'(DWELL_CYCLES - 1);

    // CONTROL
    // rst_meta and the state register act as the reset synchroniser, so
    // RESET is left on the second rising edge after rst_n is released.
    // amp_ok and lock_ok come from comparators latched on the falling edge
    // and are sampled without synchronisers.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            state      <= RESET;
            wait_count <= '0;
            amp_seen   <= 1'b0;
            phase      <= '0;
            step       <= '0;
            accepted   <= '0;
            inj_en     <= 1'b0;
            cal_done   <= 1'b0;
            cal_locked <= 1'b0;
        end else begin
            rst_meta <= 1'b1;

            case (state)
                RESET: begin
                    wait_count <= '0;
                    amp_seen   <= 1'b0;
                    if (rst_meta)
                        state <= WAIT_AMP;
                end

                WAIT_AMP: begin
                    wait_count <= wait_count + 3'd1;
                    amp_seen   <= amp_ok;
                    if ((amp_ok && amp_seen) || wait_count == WAIT_LAST) begin
                        inj_en <= 1'b1;
                        state  <= INJECT;
                    end
                end

                INJECT: begin
                    phase <= '0;
                    step  <= '0;
                    state <= SWEEP;
                end

                SWEEP: begin
                    if (dwell_end) begin
                        accepted[fine] <= lock_ok;
                        phase          <= '0;
                        step           <= step + 4'd1;
                        if (step == 4'd15)
                            state <= DECIDE;
                    end else begin
                        phase <= phase + 2'd1;
                    end
                end

                DECIDE:
                    state <= CONFIRM;

                // The chosen code is reached by a jump with injection on and must
                // capture again, so CAL_LOCKED is taken from the third cycle here.
                // CONFIRM runs on the park code too, which keeps the cycle count
                // independent of the decisions.
                CONFIRM: begin
                    if (dwell_end) begin
                        cal_done   <= 1'b1;
                        cal_locked <= run_found && lock_ok;
                        state      <= DONE;
                    end else begin
                        phase <= phase + 2'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // FINE CODE
    // fine has no asynchronous reset because its reset value is the start
    // input. RESET is taken by the default branch so that fine also loads
    // start when a simulation holds rst_n low from time zero, which gives no
    // falling edge and leaves state unknown at the first clock edge.
    always_ff @(posedge clk) begin
        case (state)
            WAIT_AMP, INJECT, CONFIRM, DONE: ;
            SWEEP:
                if (dwell_end && step != 4'd15)
                    fine <= fine + 4'd1;
            DECIDE:
                fine <= run_found ? run_centre : PARK_CODE;
            default:
                fine <= start;
        endcase
    end

endmodule
