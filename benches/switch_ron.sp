CAYDS switch_ron: on-resistance of the LVT transmission gate over 0.45..1.35 V
* R3, R5: R_DAC + R_top <= 8 kOhm at the ss corners
* default gate, VIN gate (wn = 8: the straight and crossed input switches
* alike), top plate to SUM (wn = 12, lp = 1)
* R = 1 mV / I over 0.45..1.35 V, gate fully on
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VA a 0 0.9
VB b a 1m
X1 a b en enb vdd 0 cayds_tg
* the top-plate switch to the summing node: wn = 12, lp = 1
VA3 a3 0 0.9
VB3 b3 a3 1m
X3 a3 b3 en enb vdd 0 cayds_tg wn=12 wp=24 lp=1
VA2 a2 0 0.9
VB2 b2 a2 1m
X2 a2 b2 en enb vdd 0 cayds_tg wn=8 wp=16
.control
set num_threads=1
dc VA 0.45 1.35 0.01
let r1 = 1e-3/abs(i(VB))/1e3
let r1max = vecmax(r1)
let r1mid = r1[45]
echo "ron_max_kohm = $&r1max"
echo "ron_mid_kohm = $&r1mid"
dc VA2 0.45 1.35 0.01
let r2 = 1e-3/abs(i(VB2))/1e3
let r2max = vecmax(r2)
echo "ron_in_max_kohm = $&r2max"
dc VA3 0.45 1.35 0.01
let r3 = 1e-3/abs(i(VB3))/1e3
let r3max = vecmax(r3)
echo "ron_sum_max_kohm = $&r3max"
let r3mid = r3[45]
echo "ron_sum_mid_kohm = $&r3mid"
.endc
.end
