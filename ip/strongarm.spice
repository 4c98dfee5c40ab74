.subckt strongarm INP INN REFP REFN CLK OUT VDD VSS

* PREAMP TAIL
* 3u/0.13u: limits the preamp current so the input pair keeps a small overdrive at 0.17 V common mode
XMT tail CLK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* INPUT PAIRS
* 16u/1u each: 0.55 mV sigma Vt, and the kit's 2 nm length mismatch stays at 0.2%
XMA1 da INP tail VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMA2 da REFN tail VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMB1 db INN tail VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMB2 db REFP tail VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* PREAMP RESET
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
