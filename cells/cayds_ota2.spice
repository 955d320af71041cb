* cayds_ota2: two-stage Miller OTA, int2; OUTP - OUTN = +A (INP - INN)
* cayds_ota1's topology at half its currents; units at OTA1's density
* units are separate instances; junctions ad = as = 0.29 w, pd = ps = 2 (w + 0.29)
.subckt cayds_ota2 INP INN OUTP OUTN CMC VBC IB VDD VSS
* MPB: local diode, sinks IB2 5 uA; M6's unit, CM-loop reference
* 2/1 at 1.25 uA: gm/ID 11.0 tt, 13.5 ss_cold
XPB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPM: one unit, 1.25 uA into MNB
XPM1 VBC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNB: VBC diode, unit of every sink; gm/ID 14.6, vdsat 0.12
XNB1 VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* M5: tail, 4 units, 5 uA; slew 5 uA / Cc 8.9 V/us ss_hot
* tightest saturation margin, 111..151 mV
XM5_1 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM5_2 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM5_3 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM5_4 TAIL VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* MCT: CM-loop tail, 1 unit
XMCT1 CT VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* M1, M2: pair 1.5/1, 2.5 uA; small: Cgg 7 fF keeps beta up
* offset and flicker shaped by int1; gm/ID 15.0 tt, 17.4 ss_cold
XM1 A1P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2 A1N INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* M3, M4: loads, 8 units a side, 0.3125 uA each; gm/ID 6.7, vdsat 0.26
XM3_1 A1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM3_2 A1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM3_3 A1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM3_4 A1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM3_5 A1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM3_6 A1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM3_7 A1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM3_8 A1P Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM4_1 A1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM4_2 A1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM4_3 A1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM4_4 A1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM4_5 A1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM4_6 A1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM4_7 A1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM4_8 A1N Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* MCY: CM-loop diode, 2 units = 1/4 of a load
XMCY1 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMCY2 Y Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* MCX: MCY's twin, equal Vds on both sense pairs
XMCX1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMCX2 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* MC1..MC4: CM sense, weak inversion (gm/ID 21); A1 CM up -> Y up
XMC1 X A1P CT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3 X A1N CT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 Y IB CT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4 Y IB CT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MQ2: Rz leg top, half an M6 unit (Vsg = Vsg6)
XMQ2 R R VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MQ: long diode, well on source; Vov sets Rz
XMQ G G R R sky130_fd_pr__pfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
* MQN: leg sink, half a unit, 0.625 uA
XMQN G VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.625 l=2 ad=0.1812 as=0.1812 pd=1.83 ps=1.83
* MRP, MRN: Rz, triode, well on A1, gate on G: 19.7 k tt
* Rz gm6 1.16..1.59; 2.7 at ss_cold (leg out of supply)
XMRP ZP G A1P A1P sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMRN ZN G A1N A1N sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
* M6: stage 2, 5 units a side, 6.25 uA, gm 67 uS tt
XM6P_1 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6P_2 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6P_3 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6P_4 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6P_5 OUTP A1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6N_1 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6N_2 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6N_3 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6N_4 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6N_5 OUTN A1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M7: sinks on CMC, 5 units a side; CMC up -> out CM down
XM7P_1 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7P_2 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7P_3 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7P_4 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7P_5 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7N_1 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7N_2 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7N_3 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7N_4 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XM7N_5 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* MCL: x2 clamp, two PMOS diodes each way, bodies on their sources
* 7/1: x2 stops near 1.9 Vref at ff_cold, 1.7 at tt (2.2, 2.0 free):
* overload recovery (review C2); 31 nA at 0.53 Vref (tt), the loop's bound
XCL1 CLP CLP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XCL2 OUTN OUTN CLP CLP sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XCL3 CLN CLN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XCL4 OUTP OUTP CLN CLN sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Cc: 0.51 pF, GBW 10.6 MHz tt; metal3 (bottom) on OUT
XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCCN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends cayds_ota2
