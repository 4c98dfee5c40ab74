`timescale 1ps / 1ps

module tb_decide;

    import calibration_reference::*;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       amp_ok = 1'b0;
    logic       lock_ok = 1'b0;
    logic [3:0] start = 4'd0;
    `include "dut.svh"

    // DECISION VECTORS
    // The stored decisions are written straight into the design with the
    // clock stopped, so the run search is checked without sweeps. Every
    // vector with one or two runs is checked, then 3000 random ones. With
    // +all every one of the 65536 vectors is checked, which takes a minute.
    int passed = 0;
    int failed = 0;

    task automatic check(input logic [15:0] pattern);
        logic [4:0] want;

        dut.accepted = pattern;
        #1;
        want = expected_result(pattern);
        if (dut.run_found !== want[4] || (want[4] && dut.run_centre !== want[3:0])) begin
            if (failed < 10)
                $display("  accepted %016b: found %b centre %0d, expected %b %0d",
                         pattern, dut.run_found, dut.run_centre, want[4], want[3:0]);
            failed++;
        end else begin
            passed++;
        end
    endtask

    initial begin
        int seed;

        seed = 4242;
        if ($test$plusargs("all")) begin
            for (int pattern = 0; pattern < 65536; pattern++)
                check(16'(pattern));
        end else begin
            check('0);
            for (int lo = 0; lo < 16; lo++)
                for (int hi = lo; hi < 16; hi++) begin
                    logic [15:0] first_run;

                    first_run = (16'hffff >> (15 - hi)) & (16'hffff << lo);
                    check(first_run);
                    for (int lo2 = hi + 2; lo2 < 16; lo2++)
                        for (int hi2 = lo2; hi2 < 16; hi2++)
                            check(first_run | ((16'hffff >> (15 - hi2)) & (16'hffff << lo2)));
                end
            for (int i = 0; i < 3000; i++)
                check(16'($random(seed)));
        end

        finish_bench("tb_decide", passed, failed);
    end

endmodule
