// Flat-vector wrapper that lets ngspice d_cosim run the calibration logic.

`timescale 1ps / 1ps

module calibration_cosim (
    input  logic [7:0] digital_in,  // clk rst_n amp_ok lock_ok start[3:0], MSB first
    output logic [6:0] digital_out  // inj_en fine[3:0] cal_done cal_locked, MSB first
);

    calibration core (
        .clk        (digital_in[7]),
        .rst_n      (digital_in[6]),
        .amp_ok     (digital_in[5]),
        .lock_ok    (digital_in[4]),
        .start      (digital_in[3:0]),
        .inj_en     (digital_out[6]),
        .fine       (digital_out[5:2]),
        .cal_done   (digital_out[1]),
        .cal_locked (digital_out[0])
    );

endmodule
