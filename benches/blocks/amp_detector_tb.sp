amplitude detector block bench
.include $ROOT/ip/amp_detector.spice

.param vdd=1.2
.param fosc=60g rtank=100

* SUPPLY
vdd vdd 0 {vdd}

* TANK DRIVE
* Per-side peak: 0, 0.1, 0.2, 0.3 and 0.45 V for 6 ns each, then 0 V, then the 0 to 0.3 V step at 36 ns.
bamp amp 0 v=pwl(time, 0,0, 6n,0, 6.01n,0.1, 12n,0.1, 12.01n,0.2, 18n,0.2, 18.01n,0.3,
+ 24n,0.3, 24.01n,0.45, 30n,0.45, 30.01n,0, 36n,0, 36.01n,0.3, 46n,0.3)
bdrvp tankp 0 v=v(vdd) + v(amp) * sin(2 * pi * fosc * time)
bdrvn tankn 0 v=v(vdd) - v(amp) * sin(2 * pi * fosc * time)
rtankp tankp inp {rtank}
rtankn tankn inn {rtank}

* DEVICE AND LOAD
* Each output carries the gates of one comparator input pair.
xdut inp inn out ref vdd 0 amp_detector
cgout out 0 30f
cgref ref 0 30f

* INPUT LOADING
* A second copy at rest gives the small-signal load on one tank node at 60 GHz.
vddac vddac 0 {vdd}
vacp acp 0 dc {vdd} ac 1
xacdut acp vddac acout acref vddac 0 amp_detector

.options method=trap reltol=1e-4
.control
set num_threads=1
save v(out) v(ref) i(vdd) i(vacp)
tran 0.5p 46n

* LEVELS
meas tran out_0 avg v(out) from=4n to=6n
meas tran ref_0 avg v(ref) from=4n to=6n
meas tran out_100m avg v(out) from=10n to=12n
meas tran ref_100m avg v(ref) from=10n to=12n
meas tran out_200m avg v(out) from=16n to=18n
meas tran ref_200m avg v(ref) from=16n to=18n
meas tran out_300m avg v(out) from=22n to=24n
meas tran ref_300m avg v(ref) from=22n to=24n
meas tran out_450m avg v(out) from=28n to=30n
meas tran ref_450m avg v(ref) from=28n to=30n
let diff_0 = out_0 - ref_0
let diff_100m = out_100m - ref_100m
let diff_200m = out_200m - ref_200m
let diff_300m = out_300m - ref_300m
let diff_450m = out_450m - ref_450m
print diff_0 diff_100m diff_200m diff_300m diff_450m
let monotonic_ok = (diff_100m gt diff_0) and (diff_200m gt diff_100m) and (diff_300m gt diff_200m) and (diff_450m gt diff_300m)
let lowest = ref_0
let highest = ref_0
foreach level 0 100m 200m 300m 450m
  if out_$level lt lowest
    let lowest = out_$level
  end
  if ref_$level lt lowest
    let lowest = ref_$level
  end
  if out_$level gt highest
    let highest = out_$level
  end
  if ref_$level gt highest
    let highest = ref_$level
  end
end
let window_ok = (lowest ge 0.17) and (highest le 0.45)
print lowest highest monotonic_ok window_ok

* STEP FROM 0 TO 0.3 V
let sensed = v(out) - v(ref)
meas tran diff_before avg sensed from=34n to=36n
meas tran diff_after avg sensed from=44n to=46n
let level10 = diff_before + 0.1 * (diff_after - diff_before)
let level90 = diff_before + 0.9 * (diff_after - diff_before)
meas tran cross10 when sensed=$&level10 rise=1 td=36n
meas tran cross90 when sensed=$&level90 rise=1 td=36n
let settle_10_90 = cross90 - cross10
let settle_90 = cross90 - 36n
print settle_10_90 settle_90

* STEP FROM 0.45 V TO 0
let level_fall = 0.1 * diff_450m
meas tran cross_fall when sensed=$&level_fall fall=1 td=30n
let settle_fall_90 = cross_fall - 30n
print settle_fall_90

* SUPPLY CURRENT
meas tran supply_draw avg i(vdd) from=28n to=30n
let supply_current = -supply_draw
print supply_current

* TANK LOADING
ac lin 1 60g 60g
let input_cap = imag(-i(vacp)) / (2 * pi * 60e9)
print input_cap
.endc
.end
