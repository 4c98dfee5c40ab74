calibration logic co-simulation smoke test

.param vddd=1.2
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/calibration.spice

* SUPPLY
VDDD vddd 0 {vddd}

* DRIVERS
* every input is driven through 50 ohm with 50 ps edges
VCLK clk_src 0 PULSE(0 {vddd} 2n 50p 50p 1.95n 4n)
RCLK clk_src cal_clk 50
* release between edges, so the first edge after release is at 10 ns
VRST rst_src 0 PWL(0 0 9n 0 9.05n {vddd})
RRST rst_src rst_n 50
* amp_ok is first sampled high at the fourth edge (22 ns)
VAMP amp_src 0 PWL(0 0 20n 0 20.05n {vddd})
RAMP amp_src amp_ok 50
* start code 3 (0011)
VST3 start3 0 0
VST2 start2 0 0
VST1 start1 0 {vddd}
VST0 start0 0 {vddd}

* LOCK PATTERN
* The sweep holds code c from 30 + 12*((c-3) mod 16) ns, so lock_ok is high
* over codes 9 to 12 (108 to 152 ns) and for code 1 alone (204 to 212 ns).
* CONFIRM holds code 10 from 226 ns and decides at 238 ns, and lock_ok is
* high again from 228 to 240 ns. Changes fall on falling clock edges, as
* from the latched comparator.
VLOCK lock_src 0 PWL(0 0 108n 0 108.05n {vddd} 152n {vddd} 152.05n 0
+ 204n 0 204.05n {vddd} 212n {vddd} 212.05n 0
+ 228n 0 228.05n {vddd} 240n {vddd} 240.05n 0)
RLOCK lock_src lock_ok 50

XCAL cal_clk rst_n amp_ok lock_ok start3 start2 start1 start0
+ inj_en fine3 fine2 fine1 fine0 cal_done cal_locked vddd 0 calibration

* NEXT-STAGE LOAD
* gate loads, 20 fF being the switch of the largest fine-bank unit
CF3 fine3 0 20f
CF2 fine2 0 10f
CF1 fine1 0 5f
CF0 fine0 0 5f
CINJ inj_en 0 20f
CDONE cal_done 0 5f
CLOCK cal_locked 0 5f

.control
set num_threads=1

* LINK THE LOGIC
shell ln -sf $ROOT/build/rtl/calibration_cosim.vvp .
set silent_fileio
fopen vvp_file calibration_cosim.vvp
if $vvp_file < 0
  echo "cosim_smoke: FAIL as calibration_cosim.vvp is missing, run tests/rtl/build.sh first"
  echo "cosim_smoke: 0 passed, 1 failed"
  quit 1
end
fclose $vvp_file
unset silent_fileio

save v(vddd) v(inj_en) v(fine3) v(fine2) v(fine1) v(fine0) v(cal_done) v(cal_locked)
tran 10p 300n 0 20p

* RESULT
* Result vectors must not be named after nodes, or they hide v(node).
let last = length(time) - 1
let half = v(vddd) / 2
let fine_code = 8*(v(fine3)[last] gt half[last]) + 4*(v(fine2)[last] gt half[last])
+ + 2*(v(fine1)[last] gt half[last]) + (v(fine0)[last] gt half[last])
let done_bit = v(cal_done)[last] gt half[last]
let locked_bit = v(cal_locked)[last] gt half[last]
let inj_bit = v(inj_en)[last] gt half[last]
* first time cal_done is high, without meas so that a miss cannot reuse an old value
let done_time = vecmin(time + (v(cal_done) lt half))
let cycles = floor((done_time - 10e-9) / 4e-9) + 1

echo fine = $&fine_code
echo cal_done = $&done_bit
echo cal_locked = $&locked_bit
echo inj_en = $&inj_bit
echo cycles = $&cycles

if fine_code = 10 & done_bit = 1 & locked_bit = 1 & inj_bit = 1 & cycles = 58
  echo "cosim_smoke: 1 passed, 0 failed"
  quit 0
else
  echo "cosim_smoke: FAIL, expected fine = 10, cal_done = 1, cal_locked = 1, inj_en = 1, cycles = 58"
  echo "cosim_smoke: 0 passed, 1 failed"
  quit 1
end
.endc

.end
