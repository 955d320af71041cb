CAYDS ota1_cm: overshoot of OTA1's stage-1 CM loop at Y after an input CM step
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
* OTA2's diode on IB2
XQ ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDUT inp inn outp outn cmc vbc ib1 0 vdd vdd 0 cayds_ota1
XS vcm vcm bpp bpn sump sumn outp outn cmc vbc vcm
+ p1 p1b p1d p1db 0 vdd p2 p2b p2d p2db rsti rstib vdd 0 cayds_sc1
XD vdd p2d p2db rsti vrefp vrefn bpp bpn bp2p bp2n vdd 0 cayds_dac
XW sump sumn outp outn cmc vbc 0 cayds_int1_wires
* CM step at the pins, 50 mV in 2 ns at 1 us
VSP inn sump PWL(0 0 1u 0 1.002u 0.05)
VSN inp sumn PWL(0 0 1u 0 1.002u 0.05)
* DC paths only: open for the run (R C ~ 2 ms)
RDP outp sump 1G
RDN outn sumn 1G
BCM ncm 0 V = max(V(vbc), 0.3) + (V(outp) + V(outn))/2 - {vcm}
RCM ncm cmc 1G
.nodeset v(outp)={vcm} v(outn)={vcm} v(sump)={vcm} v(sumn)={vcm} v(inp)={vcm} v(inn)={vcm} v(vbc)=0.7 v(cmc)=0.7
.control
set num_threads=1
save xdut.y outp outn
option method=gear reltol=1e-5
tran 0.5n 5u 0 1n
let y = v(xdut.y)
let y0 = 0
let yf = 0
let yhi = 0
let ylo = 0
meas tran y0 find y at=0.99u
meas tran yf find y at=4.9u
meas tran yhi max y from=1u to=4.9u
meas tran ylo min y from=1u to=4.9u
let dy_mv = (yf - y0)*1000
let over = yhi - yf
if yf lt y0
  let over = yf - ylo
end
let y_overshoot_pct = 100*over/abs(yf - y0)
echo "y_step_mv = $&dy_mv"
echo "y_overshoot_pct = $&y_overshoot_pct"
.endc
.end
