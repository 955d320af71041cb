CAYDS ota1_offset: OTA1 input-referred offset in unity gain
* unity gain: OUTP to INN, OUTN to INP; Vos = OUTP - OUTN
* output CM: the SC CMFB's steady-state law on CMC
VDD vdd 0 {vdd}
IB vdd ibias {ibias}
XB ibias ib1 ib2 vdd 0 cayds_bias
* OTA2's diode on IB2
XQ ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUT inp inn outp outn cmc vbc ib1 0 vdd vdd 0 cayds_ota1
VFP outp inn 0
VFN outn inp 0
BCM cmc 0 V = max(V(vbc), 0.3) + (V(outp) + V(outn))/2 - {vcm}
.nodeset v(outp)={vcm} v(outn)={vcm} v(vbc)=0.7 v(cmc)=0.7
.control
set num_threads=1
op
let offset_mv = (v(outp) - v(outn))*1000
let out_cm = (v(outp) + v(outn))/2
echo "offset_mv = $&offset_mv"
echo "out_cm = $&out_cm"
.endc
.end
