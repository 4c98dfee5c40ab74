strongarm comparator block bench
.include $ROOT/ip/strongarm.spice
.include sg13g2_stdcell.spice

.param vddd=1.2
* The product's thresholds (VRL and VRA of benches/harness.py), decided 1 mV either side
.param vrl=30m vra=26m step=2m

* SUPPLY AND CLOCK
vdd vdd 0 {vddd}
vclk clksrc 0 pulse({vddd} 0 2n 50p 50p 1.95n 4n)
rclk clksrc clk 50

* DETECTOR LEVELS
* Each level holds for three decisions, 1 mV above and then 1 mV below the threshold, at a
* detector common mode of 0.30, 0.17 and 0.45 V. Levels move 0.3 ns after a falling edge.
.param c1=0.30 c2=0.17 c3=0.45
bdiff diff 0 v=pwl(time, 0,1, 14.3n,1, 14.4n,-1, 26.3n,-1, 26.4n,1, 38.3n,1, 38.4n,-1,
+ 50.3n,-1, 50.4n,1, 62.3n,1, 62.4n,-1, 78n,-1)
bcm cm 0 v=pwl(time, 0,{c1}, 26.3n,{c1}, 26.4n,{c2}, 50.3n,{c2}, 50.4n,{c3}, 78n,{c3})
bldp ldpsrc 0 v=v(cm) + ({vrl} + v(diff) * {step} / 2) / 2
bldn ldnsrc 0 v=v(cm) - ({vrl} + v(diff) * {step} / 2) / 2
badp adpsrc 0 v=v(cm) + ({vra} + v(diff) * {step} / 2) / 2
badn adnsrc 0 v=v(cm) - ({vra} + v(diff) * {step} / 2) / 2

* LOCK DETECTOR SOURCE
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

* AMPLITUDE DETECTOR SOURCE
* Thevenin resistance of the output divider and its filter capacitor
xado adpsrc ado 0 rppd w=0.5u l=15.2u
xadr adnsrc adr 0 rppd w=0.5u l=15.2u
xfao ado 0 cap_cmim w=8.2u l=8.2u
xfar adr 0 cap_cmim w=8.2u l=8.2u
cwao ado 0 5f
cwar adr 0 5f

* THRESHOLDS
vrlp vrlpsrc 0 {0.30 + vrl / 2}
vrln vrlnsrc 0 {0.30 - vrl / 2}
vrap vrapsrc 0 {0.30 + vra / 2}
vran vransrc 0 {0.30 - vra / 2}
rrlp vrlpsrc vrlp 50
rrln vrlnsrc vrln 50
rrap vrapsrc vrap 50
rran vransrc vran 50

* DEVICES AND LOADS
xlock ldp ldn vrlp vrln clk lockok vdd 0 strongarm
xamp ado adr vrap vran clk ampok vdd 0 strongarm
xloadl sinkl lockok vdd 0 sg13g2_inv_1
xloada sinka ampok vdd 0 sg13g2_inv_1
cll lockok 0 10f
cla ampok 0 10f

.options method=trap reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(lockok) v(ampok) v(diff) v(ldp) v(ldn) v(ado) v(adr) i(vdd) v(xlock.la) v(xlock.lb) v(xamp.la) v(xamp.lb)
tran 0.5p 78n

* DECISIONS
* Cycle k decides at 4k+2 ns and is read 1.9 ns later, where the logic samples it. A decision
* whose latch nodes have not split by 80% of the supply 1.5 ns after the falling edge counts as
* wrong, because the SR latch would still show the cycle before. The last two decisions of each
* level are judged, the first one after a step is not.
let half = v(vdd)[0] / 2
let lock_split = abs(v(xlock.la) - v(xlock.lb))
let amp_split = abs(v(xamp.la) - v(xamp.lb))
let wrong_lock = 0
let wrong_amp = 0
let unsplit = 0
let judged = 0
let cycle = 1
repeat 18
  let position = cycle - 3 * floor(cycle / 3)
  if position ne 1
    meas tran expect find v(diff) at=$&cycle*4n+1.9n
    meas tran lock_level find v(lockok) at=$&cycle*4n+3.9n
    meas tran amp_level find v(ampok) at=$&cycle*4n+3.9n
    meas tran lock_gap find lock_split at=$&cycle*4n+3.525n
    meas tran amp_gap find amp_split at=$&cycle*4n+3.525n
    let want = expect gt 0
    if (abs(lock_level - want * 2 * half) gt half / 2) or (lock_gap lt 1.6 * half)
      let wrong_lock = wrong_lock + 1
    end
    if (abs(amp_level - want * 2 * half) gt half / 2) or (amp_gap lt 1.6 * half)
      let wrong_amp = wrong_amp + 1
    end
    if (lock_gap lt 1.6 * half) or (amp_gap lt 1.6 * half)
      let unsplit = unsplit + 1
    end
    let judged = judged + 1
  end
  let cycle = cycle + 1
end
let decisions_ok = (wrong_lock eq 0) and (wrong_amp eq 0) and (judged eq 12)
print wrong_lock wrong_amp unsplit decisions_ok

* DELAYS
meas tran delay_rise trig v(clk) val=$&half fall=1 td=28.5n targ v(lockok) val=$&half rise=1 td=28.5n
meas tran delay_fall trig v(clk) val=$&half fall=1 td=40.5n targ v(lockok) val=$&half fall=1 td=40.5n
let delay_worst = delay_rise
if delay_fall gt delay_worst
  let delay_worst = delay_fall
end
let delay_ok = delay_worst lt 1.5n
print delay_worst delay_ok

* KICKBACK
* Peak-to-peak of each detector node over the last cycle of a level, where its source is still
let ldcm = (v(ldp) + v(ldn)) / 2
let ldd = v(ldp) - v(ldn)
let adcm = (v(ado) + v(adr)) / 2
let add = v(ado) - v(adr)
meas tran lock_cm_pp pp ldcm from=22n to=26n
meas tran lock_diff_pp pp ldd from=22n to=26n
meas tran amp_cm_pp pp adcm from=22n to=26n
meas tran amp_diff_pp pp add from=22n to=26n
let lock_cm_kick_mv = lock_cm_pp * 1e3
let lock_diff_kick_mv = lock_diff_pp * 1e3
let amp_cm_kick_mv = amp_cm_pp * 1e3
let amp_diff_kick_mv = amp_diff_pp * 1e3
print lock_cm_kick_mv lock_diff_kick_mv amp_cm_kick_mv amp_diff_kick_mv

* SUPPLY CURRENT
meas tran supply_draw avg i(vdd) from=6n to=78n
let supply_current = -supply_draw / 2
print supply_current
.endc
.end
