.subckt strongarm INP INN REFP REFN CLK OUT VDD VSS

* PREAMP BIAS
* 32k under a diode of the tail size: 20 uA, and the output level tracks the load ratio
XMBD pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRB pbias VSS VSS rppd w=0.5u l=62u

* PREAMP TAILS
* The signal and reference pairs each have their own tail, so a difference between their common
* modes does not move the share of current, and the threshold stays the reference difference.
* 8u/2u: 20 uA each at 0.15 V overdrive, matched to about 1%
XMTS ts pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMTR tr pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* PREAMP PAIRS
* The gates see only a static load, so the detectors are no longer kicked by the clocked stage.
* 4u/1u: 1.1 mV sigma Vt each and 40 fF on a detector node, gm near 0.25 mS at 10 uA
XMS1 oa INP ts VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMS2 ob INN ts VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMR1 ob REFP tr VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMR2 oa REFN tr VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* PREAMP LOADS
* 15k: 0.3 V output level at 20 uA, gain near 4.5, 0.5 ns with the latch input gates
XPLA oa VSS VSS rppd w=0.5u l=28.6u
XPLB ob VSS VSS rppd w=0.5u l=28.6u

* LATCH PREAMP TAIL
* 3u/0.13u: limits the current so the input pair keeps a small overdrive
XMT tail CLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* LATCH PREAMP PAIR
* Crossed, because oa falls as INP rises. 4u/0.5u: its offset is divided by the preamp gain,
* and its small gates keep the kick on oa and ob short.
XMA da ob tail VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMB db oa tail VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* LATCH PREAMP RESET
* 0.5u: clears da and db well within the 2 ns reset phase, with little clock kick
XRXA da CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRXB db CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LATCH CLOCK
* 2u/1u: fanout of two into the latch tail
XCP clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCN clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH TAIL AND INPUTS
* The latch inputs stay off until da and db pass the NMOS threshold, so the latch samples the
* preamp output only after it has gained the difference. Its own offset is divided by that gain.
* 4u/0.13u: full regeneration current at slow_cold
XS2T s2t clkb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 4u/0.5u each: 2.8 mV sigma Vt, 0.4% length mismatch
XS2A pa da s2t VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XS2B pb db s2t VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* CROSS-COUPLED PAIRS
* 2u/0.3u NMOS and 1u/0.3u PMOS: longer than minimum against the kit's length mismatch
XLNA la lb pa VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLNB lb la pb VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLPA la lb VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPB lb la VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH RESET
* 0.5u: precharges la, lb, pa and pb to VDD during the reset phase
XRLA la clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRLB lb clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRPA pa clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRPB pb clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTERS
* 1u/1u: equal small loads on la and lb, whatever state the SR latch holds
XIAP sa la VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIAN sa la VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBP sb lb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIBN sb lb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH
* The latch outputs idle high, so the inverted set and reset idle low and a NOR latch holds OUT.
* 2u series PMOS and 1u NMOS: even rise and fall into one inverter input and 10 fF
XQP1 qp sa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQP2 OUT outb qp VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQN1 OUT sa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQN2 OUT outb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP1 bp sb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBP2 outb OUT bp VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBN1 outb sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN2 outb OUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends strongarm
