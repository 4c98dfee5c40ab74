`timescale 1ps / 1ps

package calibration_reference;

    localparam int PERIOD_PS   = 4000;
    localparam int CYCLE_LIMIT = 64;
    localparam int PARK_CODE   = 8;

    // Plain code-by-code scan, kept apart from the flat form in the design
    function automatic logic [4:0] expected_result(input logic [15:0] accepted);
        int run_len  = 0;
        int run_lo   = 0;
        int best_len = 0;
        int best_lo  = 0;

        for (int code = 0; code < 16; code++) begin
            if (accepted[code]) begin
                if (run_len == 0)
                    run_lo = code;
                run_len++;
                if (run_len > best_len) begin
                    best_len = run_len;
                    best_lo  = run_lo;
                end
            end else begin
                run_len = 0;
            end
        end

        if (best_len == 0)
            return {1'b0, 4'(PARK_CODE)};
        return {1'b1, 4'((2 * best_lo + best_len - 1) / 2)};
    endfunction

    // Edges from reset release to cal_done when amp_ok is first seen high at
    // edge amp_edge (a large value means never)
    function automatic int expected_cycles(input int amp_edge);
        int leave_wait;

        leave_wait = amp_edge + 1;
        if (leave_wait < 4)
            leave_wait = 4;
        if (leave_wait > 8)
            leave_wait = 8;
        return leave_wait + 1 + 48 + 1 + 3;
    endfunction

    // End of a bench: its count line, which run.sh reads, then a fatal stop if anything failed.
    task automatic finish_bench(input string name, input int passed, input int failed);
        $display("%s: %0d passed, %0d failed", name, passed, failed);
        if (failed != 0)
            $fatal(1, "%s failed", name);
        $finish;
    endtask

endpackage
