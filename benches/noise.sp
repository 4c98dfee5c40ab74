pucora tank noise: equivalent noise current across the primary at 60 GHz
.include ip/pucora.spice

* Oscillator biased, injection on, comparators held in reset. The input-referred noise at the
* coil model's random source is the current that the transient benches must inject.
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
IIB vdd ibias 50u
RIB vdd ibias 1meg
RREF ref 0 50
CLOP outp lop 20f
RLOP lop 0 25
CLON outn lon 20f
RLON lon 0 25
VINJ inj_en 0 {vddd}
VF3 fine3 0 {vddd}
VF2 fine2 0 0
VF1 fine1 0 0
VF0 fine0 0 0
VC2 coarse2 0 {vddd}
VC1 coarse1 0 0
VC0 coarse0 0 0
VCLK cal_clk 0 {vddd}
VRLP vrl_p 0 0.335
VRLN vrl_n 0 0.265
VRAP vra_p 0 0.33
VRAN vra_n 0 0.27
XDUT vdd 0 vddd ref outp outn ibias coarse2 coarse1 coarse0 cal_clk
+ vra_p vra_n vrl_p vrl_n amp_ok lock_ok inj_en fine3 fine2 fine1 fine0 pucora

.control
set num_threads=1
op
noise v(xdut.primp, xdut.primn) i.xdut.xcoils.inoise lin 1 60g 60g
setplot noise1
let input = inoise_spectrum
if input le 0
  echo "noise bench: no input-referred noise"
  quit 1
end

let picoamps = input*1e12
echo "inoise_pa = $&picoamps"
let sigma = input/sqrt(8e-12)/0.826*1e6
echo "sigma_ua = $&sigma"
.endc
.end
