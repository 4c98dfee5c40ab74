strongarm comparator block bench
.include $ROOT/ip/strongarm.spice
.include sg13g2_stdcell.spice

.param vddd=1.2
.param vth=70m step=5m cmlow=0.17 cmhigh=0.45
.param plow='cmlow+vth/2' nlow='cmlow-vth/2' phigh='cmhigh+vth/2' nhigh='cmhigh-vth/2'

* SUPPLY AND CLOCK
vdd vdd 0 {vddd}
vclk clksrc 0 pulse({vddd} 0 2n 50p 50p 1.95n 4n)
rclk clksrc clk 50

* INPUTS
* The difference alternates sign every cycle so that each decision flips OUT. Inputs
* move early in the reset phase and have settled before the next falling edge.
vrefp refpsrc 0 pwl(0 {plow} 16.3n {plow} 16.4n {phigh})
vrefn refnsrc 0 pwl(0 {nlow} 16.3n {nlow} 16.4n {nhigh})
vinp inpsrc 0 pwl(0 {plow-step/2}
+ 4.3n {plow-step/2} 4.4n {plow+step/2} 8.3n {plow+step/2} 8.4n {plow-step/2}
+ 12.3n {plow-step/2} 12.4n {plow+step/2} 16.3n {plow+step/2} 16.4n {phigh-step/2}
+ 20.3n {phigh-step/2} 20.4n {phigh+step/2} 24.3n {phigh+step/2} 24.4n {phigh-step/2}
+ 28.3n {phigh-step/2} 28.4n {phigh+step/2} 32.3n {phigh+step/2} 32.4n {phigh-step/2})
vinn innsrc 0 pwl(0 {nlow+step/2}
+ 4.3n {nlow+step/2} 4.4n {nlow-step/2} 8.3n {nlow-step/2} 8.4n {nlow+step/2}
+ 12.3n {nlow+step/2} 12.4n {nlow-step/2} 16.3n {nlow-step/2} 16.4n {nhigh+step/2}
+ 20.3n {nhigh+step/2} 20.4n {nhigh-step/2} 24.3n {nhigh-step/2} 24.4n {nhigh+step/2}
+ 28.3n {nhigh+step/2} 28.4n {nhigh-step/2} 32.3n {nhigh-step/2} 32.4n {nhigh+step/2})
rinp inpsrc inp 1k
rinn innsrc inn 1k
rrefp refpsrc refp 1k
rrefn refnsrc refn 1k

* DEVICE AND LOAD
xdut inp inn refp refn clk out vdd 0 strongarm
xload sink out vdd 0 sg13g2_inv_1
cout out 0 10f

* IDLE COPIES
* Two more copies with the clock stopped, one held in reset and one in evaluation, show the
* current drawn once every node has settled. They take their inputs straight from the sources
* to keep their kickback off the device under test.
vddreset vddreset 0 {vddd}
vddeval vddeval 0 {vddd}
vclkreset clkresetsrc 0 {vddd}
rclkreset clkresetsrc clkreset 50
rclkeval clkeval 0 50
xreset inpsrc innsrc refpsrc refnsrc clkreset outreset vddreset 0 strongarm
xeval inpsrc innsrc refpsrc refnsrc clkeval outeval vddeval 0 strongarm

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(out) i(vdd) i(vddreset) i(vddeval)
tran 2p 38n

* DECISIONS
* Cycle k decides at 4k+2 ns. Odd cycles expect OUT high, even cycles low.
let half = v(vdd)[0] / 2
let right = 0
let cycle = 1
repeat 8
  meas tran out_cycle$&cycle find v(out) at=$&cycle*4n+3.9n
  let expect = cycle - 2 * floor(cycle / 2)
  if abs(out_cycle$&cycle - expect * 2 * half) lt half / 2
    let right = right + 1
  end
  let cycle = cycle + 1
end
let decisions_ok = right eq 8
print decisions_ok

* DELAYS
meas tran delay_rise_cmlow trig v(clk) val=$&half fall=1 td=5.5n targ v(out) val=$&half rise=1 td=5.5n
meas tran delay_fall_cmlow trig v(clk) val=$&half fall=1 td=9.5n targ v(out) val=$&half fall=1 td=9.5n
meas tran delay_rise_cmhigh trig v(clk) val=$&half fall=1 td=21.5n targ v(out) val=$&half rise=1 td=21.5n
meas tran delay_fall_cmhigh trig v(clk) val=$&half fall=1 td=25.5n targ v(out) val=$&half fall=1 td=25.5n

* SUPPLY CURRENT
meas tran supply_draw avg i(vdd) from=6n to=38n
meas tran reset_draw avg i(vddreset) from=34n to=38n
meas tran eval_draw avg i(vddeval) from=34n to=38n
let supply_current = -supply_draw
let idle_current_reset = abs(reset_draw)
let idle_current_eval = abs(eval_draw)
print supply_current idle_current_reset idle_current_eval
.endc
.end
