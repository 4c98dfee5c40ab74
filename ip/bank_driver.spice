.subckt bank_driver IN3 IN2 IN1 IN0 OUT3 OUT2 OUT1 OUT0 VDD VSS

* Every stage is split into fingers of 2u at most. A single 32u finger switched 150 fF in
* 111 ps at slow_cold against 49 ps for 16 fingers.

* BIT 3
* 6u/3u: fanout of four into the output stage
XA3P mid3 IN3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XA3N mid3 IN3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* 24u/12u: 150 fF edges under 100 ps at slow_cold
XB3P OUT3 mid3 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XB3N OUT3 mid3 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* BIT 2
* half of bit 3 for half the load
XA2P mid2 IN2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XA2N mid2 IN2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XB2P OUT2 mid2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XB2N OUT2 mid2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* BIT 1
* a quarter of bit 3
XA1P mid1 IN1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA1N mid1 IN1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XB1P OUT1 mid1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XB1N OUT1 mid1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* BIT 0
* an eighth of bit 3
XA0P mid0 IN0 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XA0N mid0 IN0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XB0P OUT0 mid0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XB0N OUT0 mid0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends bank_driver
