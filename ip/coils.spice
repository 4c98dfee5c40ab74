.subckt coils P1 P2 CTP S1 S2 CTS B1 B2 CTB G1 G2 CTG
* Lumped coupled coils of the tank and the clock transformer. Drawn apart from the core, so this
* model keeps the coil leads, the winding resistance and the coupling. Q is set at 60 GHz by a
* series resistance (it rises with frequency).
* lp, ls: 100 and 150 pH differential, resonating near 60 GHz with the pair, banks and wires.
* kpp, kss: coupling of the two halves of one spiral. k = 0.12 is a first-cut value under the
* 0.15 to 0.2 of the plan; it gave the 5.8 GHz lock range at typical, and its check against
* the phase-plateau rule of the reference thesis (section 5.2.1) comes with the model.
* qc: the coil Q of 12 at 60 GHz that the specification sets.
.param lp=36p ls=54p kpp=0.4 kss=0.4 k=0.12 qc=12 fq=60g
.param kxs={k} kxo={0.4*k}
.param rp='6.2832*fq*lp*(1+kpp)/qc' rs='6.2832*fq*ls*(1+kss)/qc'

* PRIMARY HALVES
LP1 P1 np1 {lp}
RP1 np1 CTP {rp}
LP2 CTP np2 {lp}
RP2 np2 P2 {rp}

* SECONDARY HALVES
LS1 nf1 ns1 {ls}
RS1 ns1 CTS {rs}
LS2 CTS ns2 {ls}
RS2 ns2 nf2 {rs}

* SECONDARY FEED
* The core's TopMetal1 strip pair from the lead at the fine bank's centroid to its units, which
* Magic does not extract. A pair of 1.64 um by 2 um strips 5.5 um apart, far from any plane,
* has L' = (mu0/pi) ln(s / 0.2235 (w + t)) = 0.76 pH/um. Fed at the middle of 64.6 um of evenly
* spread capacitance, each arm acts as a third of its inductance and the two arms are in
* parallel, so L' l / 12 = 4.1 pH differential.
.param lfeed=2.05p
LF1 S1 nf1 {lfeed}
LF2 nf2 S2 {lfeed}

* COUPLING
* Same-side halves couple by k and opposite halves by 0.4 k, so with kpp = kss = 0.4 the
* differential-mode coupling factor is k.
KPP LP1 LP2 {kpp}
KSS LS1 LS2 {kss}
KX1 LP1 LS1 {kxs}
KX2 LP2 LS2 {kxs}
KX3 LP1 LS2 {kxo}
KX4 LP2 LS1 {kxo}

* TANK NOISE
* Devices are silent in a transient, so the whole tank's noise enters here as one seeded
* current across the primary: 40 pA/rtHz at 60 GHz from the noise bench at typical. The
* current is linear between unit samples every 4 ps (the table that ip/tank_noise.py writes), whose density is
* 2 sigma^2 ts sinc^4(f ts): 0.69 of the low-frequency value at 60 GHz, so
* sigma = 40p / sqrt(8 ps) / 0.83 = 17 uA. A behavioural source reads the samples, because a
* source function with its own time step makes every step a breakpoint (design notes).
* INOISE carries no current; the noise bench refers the tank's noise to it.
.param nsigma=17u
XNOISE P1 P2 tank_noise sigma={nsigma}
INOISE P1 P2 dc 0 ac 0

* CLOCK TRANSFORMER
* Buffer load B (2.2 nH differential) and gate winding G with four times the inductance, coupled
* at 0.6. The gate winding steps the clock up to about 1.2 times the collector swing, and its
* centre tap carries the gate bias, so the gates need no coupling capacitor.
.param lb=0.8n kbb=0.4 rbs='6.2832*20g*lb*(1+kbb)/15' kbg=0.6
LB1 B1 nb1 {lb}
RB1 nb1 CTB {rbs}
LB2 CTB nb2 {lb}
RB2 nb2 B2 {rbs}
LG1 G1 ng1 {4*lb}
RG1 ng1 CTG {2*rbs}
LG2 CTG ng2 {4*lb}
RG2 ng2 G2 {2*rbs}
KBB LB1 LB2 {kbb}
KGG LG1 LG2 {kbb}
KBG1 LB1 LG1 {kbg}
KBG2 LB2 LG2 {kbg}
KBG3 LB1 LG2 {0.4*kbg}
KBG4 LB2 LG1 {0.4*kbg}
.ends coils
