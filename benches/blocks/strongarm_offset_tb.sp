strongarm comparator offset bench
.include $ROOT/ip/strongarm.spice
.include sg13g2_stdcell.spice

.param vddd=1.2
.param vth=70m cmlow=0.17 cmhigh=0.45
.param first=-20.5m last=21m stop=166n

* SUPPLY AND CLOCK
vdd vdd 0 {vddd}
vclk clksrc 0 pulse({vddd} 0 2n 50p 50p 1.95n 4n)
rclk clksrc clk 50

* RAMPS
* The difference rises by 1 mV per cycle, from -20 mV at the first decision (2 ns).
vinpl inplsrc 0 pwl(0 {cmlow+vth/2+first/2} {stop} {cmlow+vth/2+last/2})
vinnl innlsrc 0 pwl(0 {cmlow-vth/2-first/2} {stop} {cmlow-vth/2-last/2})
vinph inphsrc 0 pwl(0 {cmhigh+vth/2+first/2} {stop} {cmhigh+vth/2+last/2})
vinnh innhsrc 0 pwl(0 {cmhigh-vth/2-first/2} {stop} {cmhigh-vth/2-last/2})
vrefpl refplsrc 0 {cmlow+vth/2}
vrefnl refnlsrc 0 {cmlow-vth/2}
vrefph refphsrc 0 {cmhigh+vth/2}
vrefnh refnhsrc 0 {cmhigh-vth/2}
rinpl inplsrc inpl 1k
rinnl innlsrc innl 1k
rinph inphsrc inph 1k
rinnh innhsrc innh 1k
rrefpl refplsrc refpl 1k
rrefnl refnlsrc refnl 1k
rrefph refphsrc refph 1k
rrefnh refnhsrc refnh 1k

* DEVICES AND LOADS
xlow inpl innl refpl refnl clk outl vdd 0 strongarm
xhigh inph innh refph refnh clk outh vdd 0 strongarm
xloadl sinkl outl vdd 0 sg13g2_inv_1
xloadh sinkh outh vdd 0 sg13g2_inv_1
coutl outl 0 10f
couth outh 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(outl) v(outh)
tran 20p 166n
let half = v(vdd)[0] / 2

* FIRST HIGH DECISION
* OUT settles within the cycle, so the cycle of the first rising edge gives the decision index.
* The search starts at 4 ns because the operating point can leave the SR latch balanced at
* mid-rail, and the first decision pulls it down from there.
meas tran flip_cmlow when v(outl)=$&half rise=1 td=4n
meas tran flip_cmhigh when v(outh)=$&half rise=1 td=4n
let offset_cmlow = -20.5e-3 + floor((flip_cmlow - 2e-9) / 4e-9) * 1e-3
let offset_cmhigh = -20.5e-3 + floor((flip_cmhigh - 2e-9) / 4e-9) * 1e-3
print offset_cmlow offset_cmhigh
.endc
.end
