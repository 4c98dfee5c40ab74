`timescale 1ps / 1ps

module tb_calibration;

    import calibration_reference::*;

    localparam int RANDOM_CASES = 300;
    localparam int NEVER        = 1000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       amp_ok = 1'b0;
    logic       lock_ok = 1'b0;
    logic [3:0] start = 4'd0;
    `include "dut.svh"

    always #(PERIOD_PS / 2) clk = ~clk;

    // COMPARATOR MODEL
    // Both comparators decide on the falling edge. In late mode lock_ok
    // shows the wrong answer except in the last cycle of each code and of
    // CONFIRM, which proves the decision is taken at the edge that ends the
    // third cycle. Without confirm_ok the chosen code does not capture after
    // the jump, so lock_ok is low from the DECIDE cycle on.
    logic [15:0] lock_mask = '0;
    int          amp_edge = NEVER;
    bit          amp_pulsed = 1'b0;
    bit          late_mode = 1'b0;
    bit          confirm_ok = 1'b1;
    int          edge_count = 0;
    int          inj_edge = -1;

    always @(negedge clk) begin
        int since_inj;
        bit decision_cycle;
        bit want_lock;

        since_inj = inj_edge < 0 ? -1 : edge_count - inj_edge;
        decision_cycle = (since_inj >= 3 && since_inj <= 48 && since_inj % 3 == 0)
                         || since_inj == 52;
        if (amp_pulsed)
            amp_ok <= edge_count[0];
        else
            amp_ok <= edge_count + 1 >= amp_edge;
        want_lock = since_inj >= 49 && !confirm_ok ? 1'b0 : lock_mask[fine];
        if (late_mode && !decision_cycle)
            lock_ok <= !want_lock;
        else
            lock_ok <= want_lock;
    end

    // CASES
    int passed = 0;
    int failed = 0;

    task automatic run_case(input string name, input logic [3:0] first_code,
                            input logic [15:0] mask, input int first_amp_edge,
                            input bit pulsed, input bit late, input bit confirms = 1'b1,
                            input bit quiet = 1'b0);
        logic [4:0] result;
        logic [3:0] want_fine;
        int         want_cycles;
        int         want_inj;
        int         done_edge;
        int         since;
        int         errors;

        result      = expected_result(mask);
        want_cycles = pulsed ? expected_cycles(NEVER) : expected_cycles(first_amp_edge);
        want_inj    = want_cycles - 53;
        done_edge   = -1;
        errors      = 0;

        rst_n      = 1'b0;
        start      = first_code;
        lock_mask  = mask;
        amp_edge   = first_amp_edge;
        amp_pulsed = pulsed;
        late_mode  = late;
        confirm_ok = confirms;
        edge_count = 0;
        inj_edge   = -1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        for (int n = 1; n <= 120; n++) begin
            @(posedge clk);
            #1;
            edge_count = n;

            // Icarus gets $isunknown wrong on a concatenation
            if ((^{inj_en, fine, cal_done, cal_locked}) === 1'bx) begin
                if (errors < 5)
                    $display("  %s: unknown output after edge %0d", name, n);
                errors++;
            end

            if (inj_edge < 0 && inj_en === 1'b1) begin
                inj_edge = n;
                if (n != want_inj) begin
                    $display("  %s: inj_en rose at edge %0d, expected %0d", name, n, want_inj);
                    errors++;
                end
            end

            if (inj_edge < 0) begin
                if (fine !== first_code || cal_done !== 1'b0 || cal_locked !== 1'b0) begin
                    if (errors < 5)
                        $display("  %s: edge %0d before injection: fine %0d done %b locked %b",
                             name, n, fine, cal_done, cal_locked);
                    errors++;
                end
                if (n > 20)
                    break;
                continue;
            end

            since = n - inj_edge;
            if (since == 0)
                want_fine = first_code;
            else if (since <= 48)
                want_fine = first_code + 4'((since - 1) / 3);
            else if (since == 49)
                want_fine = first_code + 4'd15;
            else
                want_fine = result[3:0];

            if (fine !== want_fine || inj_en !== 1'b1 || cal_done !== (since >= 53)
                || cal_locked !== (since >= 53 && result[4] && confirms)) begin
                if (errors < 5)
                    $display("  %s: edge %0d (inj+%0d): fine %0d/%0d inj %b done %b locked %b",
                         name, n, since, fine, want_fine, inj_en, cal_done, cal_locked);
                errors++;
            end
            if (cal_done === 1'b1 && done_edge < 0)
                done_edge = n;
            if (since >= 56)
                break;
        end

        if (done_edge != want_cycles || done_edge > CYCLE_LIMIT) begin
            $display("  %s: cal_done at cycle %0d, expected %0d", name, done_edge, want_cycles);
            errors++;
        end

        if (errors == 0)
            passed++;
        else
            failed++;
        if (!quiet || errors != 0)
            $display("%-18s start %2d  fine %2d  cal_locked %b  cal_done at cycle %0d  %s",
                     name, first_code, fine, cal_locked, done_edge, errors == 0 ? "pass" : "FAIL");
    endtask

    initial begin
        int seed;

        seed = 20250;
        run_case("band_inside",  4'd2,  16'b0000_0011_1110_0000, 0, 1'b0, 1'b0);
        run_case("band_wraps",   4'd10, 16'b1110_0000_0000_0011, 0, 1'b0, 1'b0);
        run_case("wrap_tie",     4'd12, 16'b1100_0000_0000_0011, 5, 1'b0, 1'b0);
        run_case("two_bands",    4'd0,  16'b0011_1110_0000_0110, 3, 1'b0, 1'b0);
        run_case("all_codes",    4'd7,  16'hffff,                0, 1'b0, 1'b0);
        run_case("no_code",      4'd5,  16'h0000,                0, 1'b0, 1'b0);
        run_case("amp_never",    4'd3,  16'b0000_0000_0111_1000, NEVER, 1'b0, 1'b0);
        run_case("amp_pulsed",   4'd9,  16'b0000_1111_0000_0000, 0, 1'b1, 1'b0);
        run_case("amp_late",     4'd15, 16'b0000_0000_0001_1100, 6, 1'b0, 1'b0);
        run_case("late_decision", 4'd6, 16'b0000_0111_1000_0000, 0, 1'b0, 1'b1);
        run_case("confirm_fails", 4'd4, 16'b0000_0111_1000_0000, 0, 1'b0, 1'b0, 1'b0);
        run_case("late_confirm",  4'd1, 16'b0001_1110_0000_0000, 2, 1'b0, 1'b1, 1'b0);
        run_case("amp_at_timeout", 4'd0, 16'b0000_0000_0000_0110, 8, 1'b0, 1'b0);

        for (int i = 0; i < RANDOM_CASES; i++) begin
            logic [15:0] mask;

            mask = 16'($random(seed));
            if (i % 3 == 1)
                mask &= 16'($random(seed));
            if (i % 3 == 2)
                mask |= 16'($random(seed));
            run_case($sformatf("random_%0d", i), 4'($random(seed)), mask,
                     {$random(seed)} % 12, 1'b0, i % 4 == 0, i % 5 != 0, 1'b1);
        end
        $display("random: %0d cases", RANDOM_CASES);

        finish_bench("tb_calibration", passed, failed);
    end

endmodule
