.subckt bias IBIAS INJ_EN VBOSC VBBUF VBINJ VCT2 VGTH VDD VSS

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

* CLOCK BUFFER BASE REFERENCE
* Nx=2 at 200 uA, a VBE plus an rppd drop, so the buffer's 35 ohm tail follows VBE. 200 uA rather
* than less because VBBUF carries the buffer's base coupling and must settle within 3 ns of the
* supply ramp.
XQR NQ NQ NE VSS npn13G2 Nx=2
XRR NE VSS VSS rppd w=2u l=5.6u
* 200 fF, the most that 200 uA charges to 0.9 V within 1 ns
XCF NQ VSS cap_cmim w=11.5u l=11.5u
* 100 ohm keeps the base current spikes of the buffer off the reference diode
XRF NQ VBBUF VSS rppd w=2u l=0.5u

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

* OSCILLATOR TAIL REPLICA
* XQO is one emitter of the oscillator pair at its idle density: its emitter resistor is the
* 25 ohm tail's length at an eighth of its width and its base feed four stripes of the pair's
* 2.2 kohm, so the tail idles at the ratio of XRO to the tail (7.7) times the current in XRO,
* whatever VBE, beta and the rppd corner do.
* NR sits 0.18 to 0.36 V under VDD, where a plain PMOS mirror lost 10% with slow devices and 5%
* at 1.14 V, so the mirror's input works at the outputs' drain level instead.
* two 50 uA legs from the IBIAS diode into the mirror, one into the level follower
XMN2 NG1 IBIAS VSS VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 NG1 IBIAS VSS VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 VB IBIAS VSS VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mirror input, two 8u/0.5u units as the outputs
XMP11 ND1 NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP12 ND1 NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* XMP14 sits one VSG under NR at half of XMP13's current and width, so XMP13 holds the input's
* drain (ND1) within 45 mV of NR and inputs and outputs see the same VDS
XMP13 NG1 VB ND1 VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMP14 VB VB NR VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* fourteen output units, 700 uA into NR
XMP20 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP21 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP22 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP23 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP24 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP25 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP26 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP27 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP28 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP29 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP30 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP31 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP32 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP33 NR NG1 VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* XMP15, with its gate at VSS, takes 350, 298 and 250 uA from NR at -20, 27 and 85 C (DC, tt),
* and less with slow PMOS, so the replica current rises by 17% from 27 to 85 C, where the pair's
* gain per mA falls. 17.5u with the fourteenth unit holds the locked tail at typical at the VBE
* reference's 3.6 mA, on which the detector's window at 58 GHz depends.
XMP15 VSS VSS NR VDD sg13_lv_pmos w=17.5u l=0.5u as=5.95p ad=5.95p ps=35.68u pd=35.68u
XQO NR NBO NO VSS npn13G2 Nx=1
XRBO1 NR NBO1 VSS rppd w=0.5u l=4u
XRBO2 NBO1 NBO2 VSS rppd w=0.5u l=4u
XRBO3 NBO2 NBO3 VSS rppd w=0.5u l=4u
XRBO4 NBO3 NBO VSS rppd w=0.5u l=4u
* 192 ohm: an eighth of the tail's width with 0.67u, the ratio of 7.7 above
XRO NO VSS VSS rppd w=1.25u l=0.67u
* 200 fF: AC ground for the replica node against the pair's base current spikes
XCO NR VSS cap_cmim w=11.5u l=11.5u
* 430 ohm: the pair's rectified base current lowers VBOSC as the swing grows, which holds the
* locked current at the strong corners. The drop takes twice the share of the locked tail with
* slow transistors at 85 C that it takes at typical, so it is kept to half the former 860 ohm.
XRFO NR VBOSC VSS rppd w=0.5u l=0.57u
.ends bias
