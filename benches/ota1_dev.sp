CAYDS ota1_dev: device-level table of OTA1 (schematic only)
* pair: 4 fingers a side, loads 8 units, MCY 4 units; one of each probed
VDD vdd 0 {vdd}
IB vdd ibias {ibias}
XB ibias ib1 ib2 vdd 0 cayds_bias
XQ ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA inpa inna outpa outna cmca vbca ib1 0 vdd vdd 0 cayds_ota1
VFP outpa inna 0
VFN outna inpa 0
BCA cmca 0 V = max(V(vbca), 0.3) + (V(outpa) + V(outna))/2 - {vcm}
IB2 vdd ibias2 {ibias}
XB2 ibias2 ib12 ib22 vdd 0 cayds_bias
XQ2 ib22 ib22 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE inpe inne outpe outne cmce vbce ib12 0 vdd vdd 0 cayds_ota1
VOE1 outpe inne 0.4
VOE2 inpe outne 0.4
BCE cmce 0 V = max(V(vbce), 0.3) + (V(outpe) + V(outne))/2 - {vcm}
.nodeset v(outpa)={vcm} v(outna)={vcm} v(vbca)=0.7 v(cmca)=0.7 v(outpe)={vcm} v(outne)={vcm} v(vbce)=0.7 v(cmce)=0.7
.control
set num_threads=1
op
let min_sat_margin_mv = 1e9
let min_sat_margin_swing_mv = 1e9
set worst = none
set worste = none
foreach d xpb1.msky130_fd_pr__pfet_01v8_lvt xpm1.msky130_fd_pr__pfet_01v8_lvt xnb1.msky130_fd_pr__nfet_01v8 xm5_1.msky130_fd_pr__nfet_01v8 xmct1.msky130_fd_pr__nfet_01v8 xm1_1.msky130_fd_pr__nfet_01v8_lvt xm2_1.msky130_fd_pr__nfet_01v8_lvt xm3_1.msky130_fd_pr__pfet_01v8_lvt xm4_1.msky130_fd_pr__pfet_01v8_lvt xmcy1.msky130_fd_pr__pfet_01v8_lvt xmcx1.msky130_fd_pr__pfet_01v8_lvt xmc1.msky130_fd_pr__nfet_01v8_lvt xmc2.msky130_fd_pr__nfet_01v8_lvt xmc3.msky130_fd_pr__nfet_01v8_lvt xmc4.msky130_fd_pr__nfet_01v8_lvt xmq2.msky130_fd_pr__pfet_01v8_lvt xmq.msky130_fd_pr__pfet_01v8_lvt xm6p_1.msky130_fd_pr__pfet_01v8_lvt xm6n_1.msky130_fd_pr__pfet_01v8_lvt xm7p_1.msky130_fd_pr__nfet_01v8 xm7n_1.msky130_fd_pr__nfet_01v8
  let mrg = (abs(@m.xa.{$d}[vds]) - abs(@m.xa.{$d}[vdsat]))*1000
  let mrge = (abs(@m.xe.{$d}[vds]) - abs(@m.xe.{$d}[vdsat]))*1000
  echo "dev $d margin_mv = $&mrg swing_margin_mv = $&mrge"
  if mrg < min_sat_margin_mv
    let min_sat_margin_mv = mrg
    set worst = $d
  end
  if mrge < min_sat_margin_swing_mv
    let min_sat_margin_swing_mv = mrge
    set worste = $d
  end
end
echo "worst at VCM: $worst, at swing: $worste"
echo "min_sat_margin_mv = $&min_sat_margin_mv"
echo "min_sat_margin_swing_mv = $&min_sat_margin_swing_mv"
let gm1 = 4*@m.xa.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let pair_gm_id = gm1/(4*@m.xa.xm1_1.msky130_fd_pr__nfet_01v8_lvt[id])
let gm3 = 8*@m.xa.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gm]
let load_gm_id = @m.xa.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xa.xm3_1.msky130_fd_pr__pfet_01v8_lvt[id])
let gm3_gm1 = gm3/gm1
let load_vsg = v(vdd) - v(xa.y)
let load_vdsat = abs(@m.xa.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let load_vsd = v(vdd) - v(xa.a1p)
let cgg_pair_ff = 4*@m.xa.xm1_1.msky130_fd_pr__nfet_01v8_lvt[cgg]*1e15
let gm6_us = @m.xa.xm6p_1.msky130_fd_pr__pfet_01v8_lvt[gm]*5e6
let rz_kohm = 1e-3/@m.xa.xmrp.msky130_fd_pr__pfet_01v8_lvt[gds]
let rz_gm6 = rz_kohm*gm6_us*1e-3
let cy_ff = 16*@m.xa.xm3_1.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e15
let gmcy_us = 4*@m.xa.xmcy1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
echo "pair_gm_id = $&pair_gm_id"
echo "load_gm_id = $&load_gm_id"
echo "gm3_gm1 = $&gm3_gm1"
echo "load_vsg = $&load_vsg"
echo "load_vsd = $&load_vsd"
echo "load_vdsat = $&load_vdsat"
echo "cgg_pair_ff = $&cgg_pair_ff"
echo "gm6_us = $&gm6_us"
echo "rz_kohm = $&rz_kohm"
echo "rz_gm6 = $&rz_gm6"
echo "cy_loads_ff = $&cy_ff"
echo "gm_mcy_us = $&gmcy_us"
let g1 = 4*@m.xa.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gds]*1e9
let g3 = 8*@m.xa.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gds]*1e9
let g6 = 5*@m.xa.xm6p_1.msky130_fd_pr__pfet_01v8_lvt[gds]*1e9
let g7 = 5*@m.xa.xm7p_1.msky130_fd_pr__nfet_01v8[gds]*1e9
let gm1n = 4*@m.xa.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e9
let a1db = db(gm1n/(g1+g3))
let a2db = db(gm6_us*1e3/(g6+g7))
let m6vsd = v(vdd) - v(outpa)
let m6vdsat = abs(@m.xa.xm6p_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m1vds = v(xa.a1p) - v(xa.tail)
let m1vdsat = @m.xa.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "gds1_ns = $&g1"
echo "gds3_ns = $&g3"
echo "gds6_ns = $&g6"
echo "gds7_ns = $&g7"
echo "a1_db = $&a1db"
echo "a2_db = $&a2db"
echo "m1_vds = $&m1vds"
echo "m1_vdsat = $&m1vdsat"
let e3p = 8*@m.xe.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gds]*1e9
let e3n = 8*@m.xe.xm4_1.msky130_fd_pr__pfet_01v8_lvt[gds]*1e9
let e6p = 5*@m.xe.xm6p_1.msky130_fd_pr__pfet_01v8_lvt[gds]*1e9
let e6n = 5*@m.xe.xm6n_1.msky130_fd_pr__pfet_01v8_lvt[gds]*1e9
let e7p = 5*@m.xe.xm7p_1.msky130_fd_pr__nfet_01v8[gds]*1e9
let e7n = 5*@m.xe.xm7n_1.msky130_fd_pr__nfet_01v8[gds]*1e9
let gm6pe = 5*@m.xe.xm6p_1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e9
let gm6ne = 5*@m.xe.xm6n_1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e9
let a2pe = db(gm6pe/(e6p+e7p))
let a2ne = db(gm6ne/(e6n+e7n))
let e1 = @m.xe.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gds]*1e9
let gm1e = @m.xe.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e9
let a1pe = db(gm1e/(e1+e3p))
let a1ne = db(gm1e/(e1+e3n))
echo "sw_gds3p_ns = $&e3p"
echo "sw_gds3n_ns = $&e3n"
echo "sw_gds6p_ns = $&e6p"
echo "sw_gds6n_ns = $&e6n"
echo "sw_gds7p_ns = $&e7p"
echo "sw_gds7n_ns = $&e7n"
echo "sw_a1p_db = $&a1pe"
echo "sw_a1n_db = $&a1ne"
echo "sw_a2p_db = $&a2pe"
echo "sw_a2n_db = $&a2ne"
.endc
.end
