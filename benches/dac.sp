CAYDS dac: switch resistance, settling, decoding and current of cayds_dac
* loads Cs1 0.5 pF, C2b 0.1 pF; P2D-like phase 0.52..0.99 us a cycle
* D = 1, 1, 0, 0, ... moving in phase 1; plates on VCM in phase 1
* XRH / XRL: held in phase 2, plates 1 mV off: on-resistance

.option reltol=1e-4
VDD vdd 0 {vdd}
VREFP vrefp 0 {vcm+vref/2}
VREFN vrefn 0 {vcm-vref/2}
VCM vcm 0 {vcm}
VP2D p2d 0 PULSE(0 {vdd} 0.52u 0.5n 0.5n 470n {1/fclk})
VP2DB p2db 0 PULSE({vdd} 0 0.52u 0.5n 0.5n 470n {1/fclk})
VP1D p1d 0 PULSE({vdd} 0 0.5u 0.5n 0.5n 510n {1/fclk})
VD d 0 PWL(0 {vdd} 2.005u {vdd} 2.006u 0 4.005u 0 4.006u {vdd} 6.005u {vdd} 6.006u 0)
VRSTI rsti 0 0

XDUT d p2d p2db rsti vrefp vrefn bp1p bp1n bp2p bp2n vdd 0 cayds_dac
CS1P bp1p 0 0.5p
CS1N bp1n 0 0.5p
C2BP bp2p 0 0.1p
C2BN bp2n 0 0.1p
.model swbench sw vt={vdd/2} vh=0 ron=100 roff=1e13
S1P bp1p vcm p1d 0 swbench
S1N bp1n vcm p1d 0 swbench
S2P bp2p vcm p1d 0 swbench
S2N bp2n vcm p1d 0 swbench

* on-resistance: D = 1 (XRH) and D = 0 (XRL), phase 2 held
VDDR vddr 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
XRH hi hi lo lo rp rn h1p h1n h2p h2n vddr 0 cayds_dac
XRL lo hi lo lo rp rn l1p l1n l2p l2n vddr 0 cayds_dac
VRP rp 0 {vcm+vref/2}
VRN rn 0 {vcm-vref/2}
VH1P h1p 0 {vcm+vref/2+1m}
VH2P h2p 0 {vcm+vref/2+1m}
VH1N h1n 0 {vcm-vref/2+1m}
VH2N h2n 0 {vcm-vref/2+1m}
VL1P l1p 0 {vcm-vref/2+1m}
VL2P l2p 0 {vcm-vref/2+1m}
VL1N l1n 0 {vcm+vref/2+1m}
VL2N l2n 0 {vcm+vref/2+1m}

.control
set num_threads=1
op
let rr = vector(8)
let rr[0] = 1e-3/abs(i(vh1p))
let rr[1] = 1e-3/abs(i(vh2p))
let rr[2] = 1e-3/abs(i(vh1n))
let rr[3] = 1e-3/abs(i(vh2n))
let rr[4] = 1e-3/abs(i(vl1p))
let rr[5] = 1e-3/abs(i(vl2p))
let rr[6] = 1e-3/abs(i(vl1n))
let rr[7] = 1e-3/abs(i(vl2n))
let ron_hp_kohm = (rr[0] gt rr[1])*rr[0]/1e3 + (rr[0] le rr[1])*rr[1]/1e3
let ron_hn_kohm = (rr[2] gt rr[3])*rr[2]/1e3 + (rr[2] le rr[3])*rr[3]/1e3
let ron_ln_kohm = (rr[4] gt rr[5])*rr[4]/1e3 + (rr[4] le rr[5])*rr[5]/1e3
let ron_lp_kohm = (rr[6] gt rr[7])*rr[6]/1e3 + (rr[6] le rr[7])*rr[7]/1e3
* switches to VREFP (1.35 V) and to VREFN (0.45 V), worst of each four
let ron_vrefp_kohm = (ron_hp_kohm gt ron_lp_kohm)*ron_hp_kohm + (ron_hp_kohm le ron_lp_kohm)*ron_lp_kohm
let ron_vrefn_kohm = (ron_hn_kohm gt ron_ln_kohm)*ron_hn_kohm + (ron_hn_kohm le ron_ln_kohm)*ron_ln_kohm
let ron_max_kohm = vecmax(rr)/1e3
print ron_vrefp_kohm ron_vrefn_kohm ron_max_kohm

save vdd d p2d bp1p bp1n bp2p bp2n vrefp vrefn xdut.enh xdut.enl i(vdd) i(vrefp) i(vrefn)
tran 0.1n 8u
let vdd0 = v(vdd)[0]
let vh = 0.5*vdd0
* operating point at t = 0 (phase 1): both enables low, plates at VCM
let enh_t0_v = v(xdut.enh)[0]
let enl_t0_v = v(xdut.enl)[0]
let bp1p_t0_v = v(bp1p)[0]
print enh_t0_v enl_t0_v bp1p_t0_v
* plate levels at the end of each phase 2 of cycles 0..3 (D = 1, 1, 0, 0):
* BP1P at VREFP, VREFP, VREFN, VREFN, and BP1N the reverse
meas tran bp1p_c1_v find v(bp1p) at=1.98u
meas tran bp1p_c2_v find v(bp1p) at=2.98u
meas tran bp1n_c2_v find v(bp1n) at=2.98u
meas tran bp2p_c2_v find v(bp2p) at=2.98u
* settling of BP1P to within 0.1 mV of its reference, from the 50 % rise
* of P2D: cycle 1 (to VREFP) and cycle 2 (to VREFN), the worse of the two
let e1 = abs(v(bp1p) - v(vrefp))
let e0 = abs(v(bp1p) - v(vrefn))
meas tran tp2a when v(p2d)=$&vh rise=2
meas tran tp2b when v(p2d)=$&vh rise=3
meas tran tsa when e1=1e-4 fall=last from=1.52u to=1.98u
meas tran tsb when e0=1e-4 fall=last from=2.52u to=2.98u
let st = vector(2)
let st[0] = tsa - tp2a
let st[1] = tsb - tp2b
let settle_ns = vecmax(st)*1e9
* P2D phases (cycles 0..7) in which ENH and ENL are both above VDD/2
let both = (v(xdut.enh) gt vh) * (v(xdut.enl) gt vh)
let both_on_count = 0
let k = 0
while k lt 8
  let t1 = k*1e-6 + 0.5e-6
  let t2 = k*1e-6 + 1.0e-6
  meas tran bmax max both from=$&t1 to=$&t2
  let both_on_count = both_on_count + (bmax gt 0.5)
  let k = k + 1
end
* currents over cycles 0..7: the supply, and what each reference delivers
meas tran iavg avg i(vdd) from=0 to=8u
meas tran ipavg avg i(vrefp) from=0 to=8u
meas tran inavg avg i(vrefn) from=0 to=8u
let idd_avg_ua = -iavg*1e6
let irefp_avg_ua = -ipavg*1e6
let irefn_avg_ua = -inavg*1e6
print settle_ns both_on_count idd_avg_ua irefp_avg_ua irefn_avg_ua
.endc
.end
