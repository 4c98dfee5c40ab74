.subckt coarse_bank PRIMP PRIMN C2 C1 C0 VSS
* about 11 fF fixed (15 fF before the core was drawn): its wiring adds some 4 fF across the
* primary, and code 4 with fine code 8 keeps the typical band around 60 GHz
XCF PRIMP PRIMN cap_cmim w=2.6u l=2.6u
XU0 PRIMP PRIMN C0 VSS coarse_unit
XU1A PRIMP PRIMN C1 VSS coarse_unit
XU1B PRIMP PRIMN C1 VSS coarse_unit
XU2A PRIMP PRIMN C2 VSS coarse_unit
XU2B PRIMP PRIMN C2 VSS coarse_unit
XU2C PRIMP PRIMN C2 VSS coarse_unit
XU2D PRIMP PRIMN C2 VSS coarse_unit
.ends coarse_bank

.subckt coarse_unit A B G VSS
* 5.5 fF a side, 2.5 fF differential when on
XCA A XA cap_cmim w=1.8u l=1.8u
XCB B XB cap_cmim w=1.8u l=1.8u
* 4u switch: Q near 10 at 60 GHz
XSW XA G XB VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.84p ad=0.84p ps=6.4u pd=6.4u
* 40 kohm pull-downs hold the switch at ground without loading the tank
XRA XA VSS VSS rppd w=0.5u l=76u
XRB XB VSS VSS rppd w=0.5u l=76u
.ends coarse_unit
