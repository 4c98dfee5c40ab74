`timescale 1ps / 1ps

module tb_reset;

    import calibration_reference::*;

    localparam logic [15:0] LOCK_MASK = 16'b0000_0000_0111_0000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       amp_ok;
    logic       lock_ok;
    logic [3:0] start = 4'b1010;
    `include "dut.svh"

    always #(PERIOD_PS / 2) clk = ~clk;

    // COMPARATOR MODEL
    // Comparator outputs are unknown while reset is held, as they can be at
    // power-up, and must not reach the outputs.
    always @(negedge clk) begin
        if (!rst_n) begin
            amp_ok  <= 1'bx;
            lock_ok <= 1'bx;
        end else begin
            amp_ok  <= 1'b1;
            lock_ok <= LOCK_MASK[fine];
        end
    end

    // CHECKS
    int passed = 0;
    int failed = 0;
    int unknowns = 0;           // checks that saw an unknown output

    task automatic expect_outputs(input string what, input logic want_inj,
                                  input logic [3:0] want_fine, input logic want_done,
                                  input logic want_locked);
        if ((^{inj_en, fine, cal_done, cal_locked}) === 1'bx)
            unknowns++;
        if ((^{inj_en, fine, cal_done, cal_locked}) === 1'bx
            || inj_en !== want_inj || fine !== want_fine
            || cal_done !== want_done || cal_locked !== want_locked) begin
            $display("  %s: inj_en %b fine %b cal_done %b cal_locked %b, expected %b %b %b %b",
                     what, inj_en, fine, cal_done, cal_locked,
                     want_inj, want_fine, want_done, want_locked);
            failed++;
        end else begin
            passed++;
        end
    endtask

    // Every edge after release must give known outputs. A run stops after
    // stop_after edges, or 3 edges past cal_done when stop_after is 0.
    task automatic run_from_release(input string what, input int stop_after);
        int done_edge;
        int unknown_edges;

        @(negedge clk);
        rst_n         = 1'b1;
        done_edge     = -1;
        unknown_edges = 0;
        for (int n = 1; n <= 80; n++) begin
            @(posedge clk);
            #1;
            if ((^{inj_en, fine, cal_done, cal_locked}) === 1'bx)
                unknown_edges++;
            if (cal_done === 1'b1 && done_edge < 0)
                done_edge = n;
            if (n == stop_after || (done_edge > 0 && n >= done_edge + 3))
                break;
        end

        unknowns += unknown_edges;
        if (unknown_edges != 0) begin
            $display("  %s: unknown outputs at %0d edges", what, unknown_edges);
            failed++;
        end else begin
            passed++;
        end
        if (stop_after == 0) begin
            if (done_edge != expected_cycles(0)) begin
                $display("  %s: cal_done at cycle %0d, expected %0d", what, done_edge,
                         expected_cycles(0));
                failed++;
            end else begin
                passed++;
            end
            expect_outputs({what, " result"}, 1'b1, 4'd5, 1'b1, 1'b1);
        end
    endtask

    // Assert rst_n part way through a cycle
    task automatic assert_reset(input string what);
        @(posedge clk);
        #(PERIOD_PS / 3);
        rst_n = 1'b0;
        #1;
        if (inj_en !== 1'b0 || cal_done !== 1'b0 || cal_locked !== 1'b0) begin
            $display("  %s: flags not cleared at once: inj_en %b cal_done %b cal_locked %b",
                     what, inj_en, cal_done, cal_locked);
            failed++;
        end else begin
            passed++;
        end
        @(posedge clk);
        #1;
        expect_outputs({what, " next edge"}, 1'b0, start, 1'b0, 1'b0);
    endtask

    initial begin
        // POWER-UP
        for (int n = 1; n <= 4; n++) begin
            @(posedge clk);
            #1;
            expect_outputs($sformatf("power-up edge %0d", n), 1'b0, start, 1'b0, 1'b0);
        end

        run_from_release("first run", 0);

        // RESET IN DONE
        assert_reset("reset in DONE");
        start = 4'b0011;
        @(posedge clk);
        #1;
        expect_outputs("start changed in reset", 1'b0, 4'b0011, 1'b0, 1'b0);

        // RESET IN SWEEP
        run_from_release("partial run", 30);
        assert_reset("reset in SWEEP");
        repeat (3) @(posedge clk);
        #1;
        expect_outputs("held in reset", 1'b0, start, 1'b0, 1'b0);

        run_from_release("run after reset", 0);

        $display("reset_unknowns = %0d", unknowns);
        finish_bench("tb_reset", passed, failed);
    end

endmodule
