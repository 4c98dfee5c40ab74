.subckt amp_detector INP INN OUT REF VDD VSS

* FOLLOWERS
* Nx=1: the smallest device, a few fF on each tank node
XQ1 VDD INP sense VSS npn13G2 Nx=1
XQ2 VDD INN sense VSS npn13G2 Nx=1
* Replica of the pair with both bases at VDD, so REF equals OUT when the tank is quiet
XQ3 VDD VDD quiet VSS npn13G2 Nx=1
XQ4 VDD VDD quiet VSS npn13G2 Nx=1

* HOLD
* 16k: 30 to 50 uA per emitter node together with the divider, 1.1 ns decay with the hold capacitor
XLOADS sense VSS VSS rppd w=0.5u l=30.9u
XLOADQ quiet VSS VSS rppd w=0.5u l=30.9u
* 100 fF: a few mV of ripple at 120 GHz
XHOLDS sense VSS cap_cmim w=8.2u l=8.2u
XHOLDQ quiet VSS cap_cmim w=8.2u l=8.2u

* DIVIDERS
* The emitter nodes move by about 0.23 V over the corners. 19.5k down to 14.8k passes 0.41 of
* that, and 190k from VDD adds 0.04 of VDD, so both outputs stay inside 0.17 to 0.45 V.
XTOPS sense OUT VSS rppd w=0.5u l=37.7u
XBOTS OUT VSS VSS rppd w=0.5u l=28.5u
XLIFTS VDD OUT VSS rppd w=0.5u l=369.5u
XTOPQ quiet REF VSS rppd w=0.5u l=37.7u
XBOTQ REF VSS VSS rppd w=0.5u l=28.5u
XLIFTQ VDD REF VSS rppd w=0.5u l=369.5u

* OUTPUT FILTERS
* 100 fF: takes the comparator kickback, 0.8 ns with the 8k divider source
XFILTS OUT VSS cap_cmim w=8.2u l=8.2u
XFILTQ REF VSS cap_cmim w=8.2u l=8.2u

.ends amp_detector
