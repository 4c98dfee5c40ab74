.subckt core PRIMP PRIMN SECP SECN REF VBOSC VBINJ F3 F2 F1 F0 VDD VSS

* OSCILLATOR PAIR
* Nx=4: 2.5 mA each sits at a quarter of ikf, so fT is near its peak
XQ1 PRIMP B1 ET VSS npn13G2 Nx=4
XQ2 PRIMN B2 ET VSS npn13G2 Nx=4
* 25 ohm tail: 125 mV sets 5 mA from VBOSC and limits the swing to the switched current
XRT ET VSS VSS rppd w=10u l=0.7u
* 40 fF: base coupling near 0.5 against the base capacitance
XCC1 PRIMN B1 cap_cmim w=5.2u l=5.2u
XCC2 PRIMP B2 cap_cmim w=5.2u l=5.2u
* 2.2 kohm: keeps the base feed off the tank
XRB1 VBOSC B1 VSS rppd w=0.5u l=4u
XRB2 VBOSC B2 VSS rppd w=0.5u l=4u

* INJECTION PAIR
* Nx=8 carries the whole 6 mA tail at 0.3 of ikf, rich in third harmonic
XQ3 PRIMP BI1 EI VSS npn13G2 Nx=8
XQ4 PRIMN BI2 EI VSS npn13G2 Nx=8
* 2.2 kohm from VDD: bases sit at VDD
XRI1 VDD BI1 VSS rppd w=0.5u l=4u
XRI2 VDD BI2 VSS rppd w=0.5u l=4u
* 400 fF: passes REF to the base with little loss at 20 GHz
XCI1 REF BI1 cap_cmim w=16u l=16u
* 400 fF: AC ground for the other base
XCI2 BI2 VSS cap_cmim w=16u l=16u
* 240u/0.2u for 6 mA, mirrored at the pair's emitter level so it holds down to 0.2 V of VDS
XMT EI VBINJ VSS VSS sg13_lv_nmos w=240u l=0.2u ng=48 as=45.6p ad=45.6p ps=502u pd=502u

* FINE BANK
* about 3 fF fixed across the secondary (10 fF before the core was drawn, whose wiring adds some
* 9 fF there), then 15 equal units in binary groups for common-centroid layout
XCF2 SECP SECN cap_cmim w=1.3u l=1.3u
XU0 SECP SECN F0 VSS fine_unit
XU1A SECP SECN F1 VSS fine_unit
XU1B SECP SECN F1 VSS fine_unit
XU2A SECP SECN F2 VSS fine_unit
XU2B SECP SECN F2 VSS fine_unit
XU2C SECP SECN F2 VSS fine_unit
XU2D SECP SECN F2 VSS fine_unit
XU3A SECP SECN F3 VSS fine_unit
XU3B SECP SECN F3 VSS fine_unit
XU3C SECP SECN F3 VSS fine_unit
XU3D SECP SECN F3 VSS fine_unit
XU3E SECP SECN F3 VSS fine_unit
XU3F SECP SECN F3 VSS fine_unit
XU3G SECP SECN F3 VSS fine_unit
XU3H SECP SECN F3 VSS fine_unit
.ends core

.subckt fine_unit A B G VSS
* 4.2 fF a side, 1.5 fF differential when on
XCA A XA cap_cmim w=1.6u l=1.6u
XCB B XB cap_cmim w=1.6u l=1.6u
* 2u switch: Q near 8 for the unit at 60 GHz
XSW XA G XB VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.42p ad=0.42p ps=3.2u pd=3.2u
* 40 kohm pull-downs hold the switch at ground without loading the tank. Each is drawn as four
* 19u stripes, and the stripes are kept here and in the extraction, because the rppd model puts
* half of a device's body capacitance at each end.
XRA1 XA RA1 VSS rppd w=0.5u l=19u
XRA2 RA1 RA2 VSS rppd w=0.5u l=19u
XRA3 RA2 RA3 VSS rppd w=0.5u l=19u
XRA4 RA3 VSS VSS rppd w=0.5u l=19u
XRB1 XB RB1 VSS rppd w=0.5u l=19u
XRB2 RB1 RB2 VSS rppd w=0.5u l=19u
XRB3 RB2 RB3 VSS rppd w=0.5u l=19u
XRB4 RB3 VSS VSS rppd w=0.5u l=19u
.ends fine_unit
