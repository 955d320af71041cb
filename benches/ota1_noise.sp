CAYDS ota1_noise: OTA1 input-referred noise in its phase-2 network
* OTA1 + sc1 + DAC + joining-wire estimates, phase 2 held, DC as in ota1_ac
* input point: VNI, through EP/EN, +-VNI/2 in series with the OTA's pins
* S(f) = onoise / |v(outp,outn)/VNI|^2: noise of (INP - INN), V^2/Hz
* below ~10 Hz the 1 GH DC paths resonate with Cint1: band starts at 23 Hz
.include benches/int1_wires.inc
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VRP vrefp 0 {vcm+vref/2}
VRN vrefn 0 {vcm-vref/2}
VRST rsti 0 0
VRSTB rstib 0 {vdd}
* phase 2 held
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp2d p2d 0 {vdd}
Vp2db p2db 0 0
IB vdd ibias {ibias}
XB ibias ib1 ib2 vdd 0 cayds_bias
XO inpo inno outp outn cmc vbc ib1 0 vdd vdd 0 cayds_ota1
XS vcm vcm bpp bpn sump sumn outp outn cmc vbc vcm
+ p1 p1b p1d p1db 0 vdd p2 p2b p2d p2db rsti rstib vdd 0 cayds_sc1
* DAC in phase 2 (D = 1), in series with Cs1
XD vdd p2d p2db rsti vrefp vrefn bpp bpn bp2p bp2n vdd 0 cayds_dac
XW sump sumn outp outn cmc vbc 0 cayds_int1_wires
* input point: INP - INN = (SUMN - SUMP) + V(ni)
VNI ni 0 dc 0 ac 1
EP inpo sumn ni 0 0.5
EN inno sump ni 0 -0.5
* DC paths only, noiseless
LDP outp sump 1G
LDN outn sumn 1G
BCM ncm 0 V = max(V(vbc), 0.3) + (V(outp) + V(outn))/2 - {vcm}
LCM ncm cmc 1G
.nodeset v(outp)={vcm} v(outn)={vcm} v(sump)={vcm} v(sumn)={vcm} v(inpo)={vcm} v(inno)={vcm} v(vbc)=0.7 v(cmc)=0.7
.control
set num_threads=1
set sqrnoise
op
let out_cm = (v(outp) + v(outn))/2
echo "out_cm = $&out_cm"
if abs(out_cm - v(vcm)) gt 0.1
  echo "Error: operating point off, out_cm = $&out_cm"
end
noise v(outp,outn) vni dec 40 1 1e8
* ac on the same grid: meas reads the noise there
save outp
ac dec 40 1 1e8
* ngspice 45 crashes on meas integ of a real vector: a complex copy
let s = noise1.inoise_spectrum + 0*frequency
* floor: lowest S, 100 kHz..1 MHz; flicker there < 1 %,
* the rise toward the loop's crossover < 3 % (every corner)
meas ac white_v2hz min s from=1e5 to=1e6
meas ac s23 find s at=23
meas ac s100 find s at=100
meas ac s1k find s at=1e3
meas ac inband_v2 integ s from=23 to=1e3
* S(f) = white + kf/f, fitted at 100 Hz
let kf_v2 = (s100 - white_v2hz)*100
let corner_hz = kf_v2/white_v2hz
let flicker_v2 = inband_v2 - white_v2hz*(1e3 - 23)
* the flicker's own slope, 23 Hz..1 kHz (1 for a pure 1/f)
let flicker_exp = ln((s23 - white_v2hz)/(s1k - white_v2hz))/ln(1e3/23)
* each figure a positive number
let ok = white_v2hz gt 0 and kf_v2 gt 0 and flicker_v2 gt 0 and flicker_exp gt 0
if ok
else
  echo "Error: noise figures not all positive"
end
echo "white_v2hz = $&white_v2hz"
echo "flicker_v2 = $&flicker_v2"
echo "inband_v2 = $&inband_v2"
echo "kf_v2 = $&kf_v2"
echo "corner_hz = $&corner_hz"
echo "flicker_exp = $&flicker_exp"
.endc
.end
