// The calibration logic and its outputs, for a bench that declares clk, rst_n, amp_ok, lock_ok
// and start.
logic       inj_en;
logic [3:0] fine;
logic       cal_done;
logic       cal_locked;

calibration dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .amp_ok     (amp_ok),
    .lock_ok    (lock_ok),
    .start      (start),
    .inj_en     (inj_en),
    .fine       (fine),
    .cal_done   (cal_done),
    .cal_locked (cal_locked)
);
