lock comparator input offset against VRL from the lock detector's source
.include $ROOT/ip/strongarm.spice
.include sg13g2_stdcell.spice

.param vddd=1.2
* VRL of benches/harness.py. The detector's common mode sits at 0.13 V, where the held output
* stands at 58 GHz near the lower capture edge (lockdet's trials at typical read 128 to 150 mV).
.param vrl=30m cm=0.13
* The differential input over VRL rises by 0.5 mV a cycle from -15 mV at the first decision
* (2 ns) to +15 mV at the 61st (242 ns).
.param first=-15m step=0.5m

* SUPPLY AND CLOCK
vdd vdd 0 {vddd}
vclk clksrc 0 pulse({vddd} 0 2n 50p 50p 1.95n 4n)
rclk clksrc clk 50

* DETECTOR LEVEL
bdiff diff 0 v={first} + {step} * (time - 2n) / 4n
bldp ldpsrc 0 v={cm} + ({vrl} + v(diff)) / 2
bldn ldnsrc 0 v={cm} - ({vrl} + v(diff)) / 2

* LOCK DETECTOR SOURCE, as in strongarm_tb.sp
* Hold capacitor as a switched-capacitor resistor (8 fF at 20 GHz), then the low-pass
rhp ldpsrc hp 6.2k
rhn ldnsrc hn 6.2k
chp hp 0 8f
chn hn 0 8f
xrlp hp ldp 0 rppd w=0.5u l=22.8u
xrln hn ldn 0 rppd w=0.5u l=22.8u
xclp ldp 0 cap_cmim w=3.6u l=3.6u
xcln ldn 0 cap_cmim w=3.6u l=3.6u
cwlp ldp 0 5f
cwln ldn 0 5f

* THRESHOLD, 0.3 V common mode as at the VRL pins
vrlp vrlpsrc 0 {0.30 + vrl / 2}
vrln vrlnsrc 0 {0.30 - vrl / 2}
rrlp vrlpsrc vrlp 50
rrln vrlnsrc vrln 50

* DEVICE AND LOAD
xlock ldp ldn vrlp vrln clk lockok vdd 0 strongarm
xloadl sinkl lockok vdd 0 sg13g2_inv_1
cll lockok 0 10f

.options method=trap reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(lockok) v(diff)
tran 0.5p 244n

* FIRST HIGH DECISION
* Decision k is made at the falling edge 4k + 2 ns and LOCK_OK settles within 1.5 ns, so the
* cycle of LOCK_OK's first rise is the first decision made high. The offset is the input over
* VRL halfway between that decision and the one before it; a positive offset needs more input.
* The search starts at 4 ns: the operating point can leave the SR latch at mid-rail.
* A first rise within the first two decisions or after the last one fails the ramp check.
let half = v(vdd)[0] / 2
meas tran flip when v(lockok)=$&half rise=1 td=4n
let index = floor((flip - 2n) / 4n)
let t_high = index * 4n + 2n
let t_low = t_high - 4n
meas tran d_high find v(diff) at=$&t_high
meas tran d_low find v(diff) at=$&t_low
let offset_mv = (d_high + d_low) / 2 * 1e3
let ramp_ok = (index ge 2) and (index le 60)
print offset_mv ramp_ok
.endc
.end
