.subckt lock_detector REF SECP SECN BUFP BUFN GCLK GDUM VBBUF INJ_EN LDP LDN VDD VSS

* FIXED PHASE SHIFT
* 86 ohm and 40 fF: the sample leads 100 ohm's by 8 degrees of the output, which spans the
* detector's window over 58 to 62 GHz at typical. 79 ohm centres it better but takes G under 0.4.
XRPS REF NPS VSS rppd w=2.3u l=0.5u
XCPS3 NPS VSS cap_cmim w=5u l=5u
* 100 fF couples the shifted REF onto one buffer base with little loss at 20 GHz, and the
* same to ground holds the other base still, so the buffer is driven single ended
XCPS NPS BB1 cap_cmim w=8.2u l=8.2u
XCPS2 BB2 VSS cap_cmim w=8.2u l=8.2u
* 2.2 kohm from VBBUF: bases sit 0.3 V under VDD, so the collectors can swing 0.6 V below VDD
* before the base-collector junction conducts
XRBB1 VBBUF BB1 VSS rppd w=0.5u l=4u
XRBB2 VBBUF BB2 VSS rppd w=0.5u l=4u

* CLOCK BUFFER
* Nx=2 pair, switched hard like the injection pair so its delay tracks it
XQB1 BUFP BB1 EB VSS npn13G2 Nx=2
XQB2 BUFN BB2 EB VSS npn13G2 Nx=2
* 35 ohm tail from VBBUF: 2 mA, following VBE
XRTB EB VSS VSS rppd w=5u l=0.42u
* 2.6 kohm across the coil: loaded Q near 4
XRQ BUFP BUFN VSS rppd w=1u l=9.7u
* 24 fF a side tunes the transformer to 20 GHz with the reflected gate load
XCT1 BUFP VSS cap_cmim w=4u l=4u
XCT2 BUFN VSS cap_cmim w=4u l=4u

* GATE DRIVE
* GCLK and GDUM are the ends of the clock transformer's gate winding, biased at its centre tap.
* GDUM carries dummy gates so that both ends see the same load.
XMDP VSS GDUM VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=9.6u pd=9.6u
XMDN VSS GDUM VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=9.6u pd=9.6u

* TRACK-AND-HOLD
* 6u switches with 8 fF: about 2.5 ps at the 0.45 V peak clock, so 60 GHz is tracked. Larger
* switches detune the clock transformer, whose gate winding resonates with this load.
XMSP SECP GCLK HP VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=9.6u pd=9.6u
XMSN SECN GCLK HN VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=9.6u pd=9.6u
XCHP HP VSS cap_cmim w=2.2u l=2.2u
XCHN HN VSS cap_cmim w=2.2u l=2.2u

* LOW-PASS
* 12 kohm into 20 fF and the comparator preamp gates (about 40 fF). The hold node's own source
* resistance grows to some 30 kohm at slow_cold, where the switches conduct least, so the
* capacitance is kept small for the detector to settle within the 10 ns calibration dwell.
XRLP HP LDP VSS rppd w=0.5u l=22.8u
XRLN HN LDN VSS rppd w=0.5u l=22.8u
XCLP LDP VSS cap_cmim w=3.6u l=3.6u
XCLN LDN VSS cap_cmim w=3.6u l=3.6u

* RESET
* While INJ_EN is low the free-running oscillator beats slowly against REF near its own
* frequency and would leave the held output anywhere when injection starts. A switch shorts
* the outputs to each other until INJ_EN rises, so the first decision after injection reads what
* injection made. The hold nodes are not shorted themselves, since a short there would load the
* secondary through the sampling switches; the short at the outputs pulls them together through
* the 12 kohm low-pass resistors within about 0.1 ns.
* minimum inverter on VDD, as in the bias block, for the switches' gates
XMRI1 RST INJ_EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRI2 RST INJ_EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1u: some 2 kohm at the 0.15 V common mode, 60 ps across the outputs' 65 fF a side, against the
* 24 kohm of the low-pass resistors; off, it adds under 1 fF a side
XMRL LDP RST LDN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lock_detector
