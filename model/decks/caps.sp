CAYDS model caps: sampling capacitors at the corner, from the charge they take
* transfer: charge into the summing node per volt on the bottom plate, phase 2
* top node: the summing node's capacitance in phase 2 less that in phase 1
* (Cint alone), which is what the top-plate switch samples
* C = |I| / (2 pi f V) at 1 kHz, 1 V ac
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VHI hi 0 {vdd}
VLO lo 0 0
VCMC cmc 0 0.7
VOP outp 0 {vcm}
VON outn 0 {vcm}
* ---- sc1 in phase 1 and in phase 2 (P1 P1B P1D P1DB P2 P2B P2D P2DB)
VS11 s11 0 dc {vcm} ac 1
XS11 vcm vcm bp11 bn11 s11 vcm outp outn cmc cmc vcm
+ hi lo hi lo lo hi lo hi lo hi lo hi vdd 0 cayds_sc1
VS12 s12 0 dc {vcm} ac 1
XS12 vcm vcm vcm vcm s12 vcm outp outn cmc cmc vcm
+ lo hi lo hi lo hi hi lo hi lo lo hi vdd 0 cayds_sc1
VS13 s13 0 dc {vcm}
VB13 b13 0 dc {vcm} ac 1
XS13 vcm vcm b13 vcm s13 vcm outp outn cmc cmc vcm
+ lo hi lo hi lo hi hi lo hi lo lo hi vdd 0 cayds_sc1
* ---- sc2 likewise, and C2b from BPP in phase 2
VS21 s21 0 dc {vcm} ac 1
XS21 vcm vcm bp21 bn21 s21 vcm outp outn cmc cmc vcm
+ hi lo hi lo lo hi lo hi lo hi vdd 0 cayds_sc2
VS22 s22 0 dc {vcm} ac 1
XS22 vcm vcm vcm vcm s22 vcm outp outn cmc cmc vcm
+ lo hi lo hi hi lo hi lo lo hi vdd 0 cayds_sc2
VS23 s23 0 dc {vcm}
VB23 b23 0 dc {vcm} ac 1
XS23 vcm vcm b23 vcm s23 vcm outp outn cmc cmc vcm
+ lo hi lo hi hi lo hi lo lo hi vdd 0 cayds_sc2
.control
set num_threads=1
ac lin 1 1k 1k
let k = 1e15/(2*pi*1e3)
let cint1_ff = abs(i(vs11))*k
let ctop1_ff = abs(i(vs12))*k - cint1_ff
let cs1_ff = abs(i(vs13))*k
let cint2_ff = abs(i(vs21))*k
let c2b_ff = abs(i(vs23))*k
let c2a_ff = abs(i(vs22))*k - cint2_ff - c2b_ff
echo "cint1_ff = $&cint1_ff"
echo "ctop1_ff = $&ctop1_ff"
echo "cs1_ff = $&cs1_ff"
echo "cint2_ff = $&cint2_ff"
echo "c2a_ff = $&c2a_ff"
echo "c2b_ff = $&c2b_ff"
.endc
.end
