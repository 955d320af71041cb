* cayds_ota1: two-stage Miller OTA, int1; OUTP - OUTN = +A (INP - INN)
* units are separate instances (nf mirrored 4 % off at ff)
* junctions: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
.subckt cayds_ota1 INP INN OUTP OUTN CMC VBC IB CH CHB VDD VSS
* choppers (cayds_chop), straight while CH low: the pair's and loads'
* offset and flicker inside; stage 2 and Rz/Cc outside
* input: INP/INN to the pair's gates GP/GN, in series with ~0.3 pF a side
* n 4/0.15 p 8/0.35 (cayds_tg's): 2.95 kOhm at 0.9 V ss_cold (<= 3);
* smallest that meets it: each swap's switch charge is int1 offset (C1)
XCHI INP INN GP GN CH CHB VDD VSS cayds_chop wn=4 wp=8
* output: first-stage drains D1P/D1N to A1P/A1N (M6 gates, Rz), no DC
* A1 ~ VDD - Vsg6 = 0.86 V ss_cold: n 1 p 4 gives 8.9 kOhm (<= 10)
XCHO D1P D1N A1P A1N CH CHB VDD VSS cayds_chop wn=1 wp=4
* MPB: local diode, sinks IB1 10 uA; M6's unit, CM-loop reference
* 8/1.25 at 2.5 uA: as M6
XPB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB4 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MPM: one unit, 2.5 uA into MNB
XPM1 VBC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MNB: VBC diode, unit of every sink; gm/ID 14.6 for low vdsat, L = 2 for gds
XNB1 VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* M5: tail, 4 units, 10 uA; slew 10 uA / Cc >= 9.5 V/us
* tightest saturation margin, 129..165 mV
XM5_1 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM5_2 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM5_3 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM5_4 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* MCT: CM-loop tail, 2 units, 5 uA: feeds 4-unit MCY
XMCT1 CT VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMCT2 CT VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* M1, M2: pair, 4 fingers as drawn, 55 um^2 a side for flicker (R2)
* gm/ID 11.5..15.6 <= 16 (R11); 2.75 fingers: 1.8 dB less gain at tt than one w = 11
XM1_1 D1P GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XM1_2 D1P GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XM1_3 D1P GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XM1_4 D1P GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XM2_1 D1N GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XM2_2 D1N GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XM2_3 D1N GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XM2_4 D1N GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.75 l=5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
* M3, M4: loads, 8 units a side, 0.625 uA each; Vsd = Vsg6 only 0.39 V
* at ff 85 C 1.62 V: w/l 6/5 for vdsat 0.18 there (1.5/6: 0.35, 65 dB)
* 240 um^2 a side, gm3/gm1 0.82: 3 sigma 4.0 mV with the pair (S5)
* l = 5, not 6: Y pole, inner-loop overshoot 9 % ff_hot
XM3_1 D1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_2 D1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_3 D1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_4 D1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_5 D1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_6 D1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_7 D1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_8 D1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_1 D1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_2 D1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_3 D1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_4 D1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_5 D1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_6 D1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_7 D1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_8 D1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MCY: CM-loop diode, 4 units = 1/2 of a load side, same unit
* 4, not 2: gm at Y for the wider loads' gate
XMCY1 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCY2 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCY3 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCY4 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MCX: MCY's twin, equal Vds on both sense pairs
XMCX1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCX2 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCX3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCX4 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MC1..MC4: CM sense, 4/1 at 1.25 uA, weak inversion (gm/ID 21)
* low Vgs keeps CT up for MCT at ss_cold
* senses both drains inside the chopper: either state alike
* drain CM up -> Y up -> loads give less
XMC1 X D1P CT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 X D1N CT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 Y IB CT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 Y IB CT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MQ2: Rz leg top, half an M6 unit (Vsg = Vsg6)
XMQ2 R R VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MQ: long diode, well on source as MR's; Vov ~0.3 V sets Rz
XMQ G G R R sky130_fd_pr__pfet_01v8_lvt w=1.8 l=4 ad=0.522 as=0.522 pd=4.18 ps=4.18
* MQN: leg sink, half a unit, 1.25 uA
XMQN G VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* MRP, MRN: Rz, triode, well on A1, gate on G: Rz tracks 1/gm6
* w 2.2 (was 2.8): Rz gm6 ~1.8..2.1, ~4.2 ss_cold; the LHP zero buys
* back the choppers' phase: ff_cold PM p1 66.6 -> 73.0, GBW 9.8 -> 10.3 tt
XMRP ZP G A1P A1P sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMRN ZN G A1N A1N sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
* M6: stage 2, 5 units a side, 12.5 uA
* 8/1.25: vdsat <= 0.15 V for 0.33 V Vsd at OUT = 1.29 V, 1.62 V
* L 1.25 for gds: 71 dB at full swing, ff 85 C (4/1: 67 dB)
* gm6 140..190 uS keeps p2 up despite 2.5x gate at A1
XM6P_1 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6P_2 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6P_3 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6P_4 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6P_5 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6N_1 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6N_2 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6N_3 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6N_4 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6N_5 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M7: sinks on CMC, 5 units a side, 12.5 uA at CMC = VBC
* CMC up -> out CM down (SC CMFB)
XM7P_1 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P_2 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P_3 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P_4 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7P_5 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N_1 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N_2 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N_3 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N_4 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM7N_5 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Cc: 0.93 pF: slew 10 uA / Cc; GBW 10.3 MHz tt with the choppers
* metal3 (bottom) on OUT
XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCCN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
.ends cayds_ota1
