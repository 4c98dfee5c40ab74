bank driver block bench
.include $ROOT/ip/bank_driver.spice
.include sg13g2_stdcell.spice

.param vddd=1.2
.param cbit3=150f cbit2=75f cbit1=37.5f cbit0=18.75f

* SUPPLY AND CODE
* Every bit is driven by a kit inverter, as it will be from the calibration logic.
vdd vdd 0 {vddd}
vcode code 0 pulse(0 {vddd} 1n 50p 50p 1.95n 4n)
xdrive3 in3 code vdd 0 sg13g2_inv_1
xdrive2 in2 code vdd 0 sg13g2_inv_1
xdrive1 in1 code vdd 0 sg13g2_inv_1
xdrive0 in0 code vdd 0 sg13g2_inv_1

* DEVICE AND LOADS
xdut in3 in2 in1 in0 out3 out2 out1 out0 vdd 0 bank_driver
cload3 out3 0 {cbit3}
cload2 out2 0 {cbit2}
cload1 out1 0 {cbit1}
cload0 out0 0 {cbit0}

.options method=trap reltol=1e-4
.control
set num_threads=1
save v(vdd) v(in3) v(in2) v(in1) v(in0) v(out3) v(out2) v(out1) v(out0)
tran 0.5p 6n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 9 / 10

* DELAYS AND EDGES
* IN falls at about 1 ns and rises at about 3 ns, so OUT falls first.
let bit = 0
repeat 4
  meas tran delay_fall_bit$&bit trig v(in$&bit) val=$&half fall=1 targ v(out$&bit) val=$&half fall=1
  meas tran delay_rise_bit$&bit trig v(in$&bit) val=$&half rise=1 targ v(out$&bit) val=$&half rise=1
  meas tran fall_time_bit$&bit trig v(out$&bit) val=$&high fall=1 targ v(out$&bit) val=$&low fall=1
  meas tran rise_time_bit$&bit trig v(out$&bit) val=$&low rise=1 targ v(out$&bit) val=$&high rise=1
  let bit = bit + 1
end

* SLOWEST EDGE
let slowest_edge = 0
let bit = 0
repeat 4
  if rise_time_bit$&bit gt slowest_edge
    let slowest_edge = rise_time_bit$&bit
  end
  if fall_time_bit$&bit gt slowest_edge
    let slowest_edge = fall_time_bit$&bit
  end
  let bit = bit + 1
end
let edges_ok = slowest_edge lt 100p
print slowest_edge edges_ok
.endc
.end
