.subckt pucora VDD VSS VDDD REF OUTP OUTN IBIAS COARSE2 COARSE1 COARSE0 CAL_CLK
+ VRA_P VRA_N VRL_P VRL_N AMP_OK LOCK_OK INJ_EN FINE3 FINE2 FINE1 FINE0
* The calibration logic sits outside this subcircuit and drives INJ_EN and FINE3..FINE0.

* TANK
XCOILS PRIMP PRIMN VDD OUTP OUTN VCT2 BUFP BUFN VDD GCLK GDUM VGTH coils
XCORE PRIMP PRIMN OUTP OUTN REF VBOSC VBINJ F3 F2 F1 F0 VDD VSS core
XCOARSE PRIMP PRIMN C2 C1 C0 VSS coarse_bank

* BIAS
XBIAS IBIAS INJ_EN VBOSC VBBUF VBINJ VCT2 VGTH VDD VSS bias

* DETECTORS
XAMP PRIMP PRIMN ADO ADR VDD VSS amp_detector
XLOCK REF OUTP OUTN BUFP BUFN GCLK GDUM VBBUF INJ_EN LDP LDN VDD VSS lock_detector

* COMPARATORS
XCMPA ADO ADR VRA_P VRA_N CAL_CLK AMP_OK VDDD VSS strongarm
XCMPL LDP LDN VRL_P VRL_N CAL_CLK LOCK_OK VDDD VSS strongarm

* BANK DRIVERS
XDRVF FINE3 FINE2 FINE1 FINE0 F3 F2 F1 F0 VDDD VSS bank_driver
XDRVC VSS COARSE2 COARSE1 COARSE0 CSPARE C2 C1 C0 VDDD VSS bank_driver

* WIRE LOADS
XWCOARSE PRIMP PRIMN VSS coarse_bank_wires
XWLOCK REF BUFP BUFN LDP LDN VSS lock_detector_wires
XWAMP PRIMP PRIMN ADO ADR VSS amp_detector_wires
XWDRV F3 F2 F1 F0 C2 C1 C0 VSS bank_driver_wires
.ends pucora

* ESTIMATED WIRE LOADS
* Each subcircuit holds the routing of one block as capacitance to VSS, taken from the planned
* floorplan at 0.1 fF per um of Metal5 over substrate. The core is drawn and extracted, so it
* has no entry here.

.subckt coarse_bank_wires PRIMP PRIMN VSS
* 20 um across the coarse bank
CPP PRIMP VSS 2f
CPN PRIMN VSS 2f
.ends coarse_bank_wires

.subckt lock_detector_wires REF BUFP BUFN LDP LDN VSS
* 80 um REF branch to the phase shift, 40 um buffer coil leads, 50 um detector outputs
CREF REF VSS 8f
CBP BUFP VSS 4f
CBN BUFN VSS 4f
CLP LDP VSS 5f
CLN LDN VSS 5f
.ends lock_detector_wires

.subckt amp_detector_wires PRIMP PRIMN ADO ADR VSS
* 20 um taps off the primary, 50 um outputs to the comparator
CPP PRIMP VSS 2f
CPN PRIMN VSS 2f
CAO ADO VSS 5f
CAR ADR VSS 5f
.ends amp_detector_wires

.subckt bank_driver_wires F3 F2 F1 F0 C2 C1 C0 VSS
* 100 um gate lines from the drivers to the banks
CF3 F3 VSS 10f
CF2 F2 VSS 10f
CF1 F1 VSS 10f
CF0 F0 VSS 10f
CC2 C2 VSS 10f
CC1 C1 VSS 10f
CC0 C0 VSS 10f
.ends bank_driver_wires
