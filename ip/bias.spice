.subckt bias IBIAS INJ_EN VBOSC VBINJ VCT2 VGTH VDD VSS

* IBIAS REFERENCE
* 2u/0.2u diode at 50 uA
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 NP0 IBIAS VSS VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long PMOS mirror: 50 uA per 4u/0.5u unit
XMP0 NP0 NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 NQ NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 NQ NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP8 NQ NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP9 NQ NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3 NA NP0 VDD VDD sg13_lv_pmos w=2.4u l=0.5u as=0.82p ad=0.82p ps=5.48u pd=5.48u
XMP4 VBINJ NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5 VBINJ NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP6 VBINJ NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP7 VBINJ NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP10 NIG NP0 VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OSCILLATOR BASE REFERENCE
* Nx=2 at 200 uA is 5.6 times the pair's current density. Its rppd makes up the VBE step and
* the tail drop, so the pair current follows VBE over temperature. 200 uA rather than less
* because VBOSC carries 0.6 pF of base coupling and must settle within 3 ns of the supply ramp.
XQR NQ NQ NE VSS npn13G2 Nx=2
XRR NE VSS VSS rppd w=2u l=5.6u
* 200 fF, the most that 200 uA charges to 0.9 V within 1 ns
XCF NQ VSS cap_cmim w=11.5u l=11.5u
* 100 ohm keeps the base current spikes of the pair off the reference diode
XRF NQ VBOSC VSS rppd w=2u l=0.5u

* INJECTION TAIL REFERENCE
* The reference diode works at the pair's emitter level rather than at its own VGS, so the tail
* keeps the diode's ratio at slow_cold, where 0.2 to 0.3 V is too little VDS for saturation.
* XQI sits one VBE under VDD like the pair, XMNV lifts that level by one VGS onto the cascode
* gate, and the cascode XMNC sets the diode's drain back down to it.
* 8u/0.2u at 200 uA: the 240u tail is 30 of these at the same VDS
XMNI NID VBINJ VSS VSS sg13_lv_nmos w=8u l=0.2u ng=2 as=1.52p ad=1.52p ps=17.6u pd=17.6u
* 8u/0.2u: cascode at the density of XMNV
XMNC VBINJ NIG NID VSS sg13_lv_nmos w=8u l=0.2u ng=2 as=1.52p ad=1.52p ps=17.6u pd=17.6u
* 2u/0.2u at 50 uA, a quarter of XMNC, so both have the same VGS
XMNV NIG NIG NIE VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Nx=1 near 0.2 mA: emitter replica of the pair, base at VDD like the pair's
XQI VDD VDD NIE VSS npn13G2 Nx=1
* 1.4 kohm: sets the replica current
XRI NIE VSS VSS rppd w=1u l=5.4u
* inverter and buffer for the pull-down and the kick capacitor
XMI1 INJ_B INJ_EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 INJ_B INJ_EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u/8u: drives the 300 fF kick within 50 ps
XMI3 INJ_K INJ_B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=9.14u pd=9.14u
XMI4 INJ_K INJ_B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.52p ad=1.52p ps=17.9u pd=17.9u
* 300 fF kick: the rising edge puts about the tail gate's charge on VBINJ, so the tail is on
* within 0.5 ns instead of waiting some 2 ns for 200 uA to charge it. It is sized against the
* 240u tail gate and must be resized with it. It overshoots the tail by up to a quarter at fast_hot
* for about 1 ns.
XCI INJ_K VBINJ cap_cmim w=13.9u l=13.9u
* 4u pull-down holds the tail off and takes the 200 uA while INJ_EN is low
XMS2 VBINJ INJ_B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=9.14u pd=9.14u

* VCT2 DIVIDER
* 9.2k over 3.1k: 0.30 V at 97 uA, stiff enough for the replica current
XRD1 VDD VCT2 VSS rppd w=1u l=35u
XRD2 VCT2 VSS VSS rppd w=1u l=11.6u
* 2 pF: the secondary centre tap and the hold-cap charge see a stiff node at 20 GHz
XCD VCT2 VSS cap_cmim w=36u l=36u

* TRACK-AND-HOLD GATE LEVEL
* NA sits one switch threshold above VCT2, and VGTH takes 0.22 of it, so the switches conduct
* only in a narrow window at the clock peak. A divider holds the ratio over the rppd corners,
* where a fixed current through one resistor would move the level by 10%.
* replica of a switch finger at the switches' source level and body
XMRP NA NA VCT2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 52k over 14.7k: 13 uA of the 30 uA, the rest in the replica
XRG NA VGTH VSS rppd w=0.5u l=99.7u
XRG2 VGTH VSS VSS rppd w=0.5u l=28u
* 150 fF: AC ground for the centre tap of the clock gate winding, 53 ohm at 20 GHz
XCG VGTH VSS cap_cmim w=10u l=10u
.ends bias
