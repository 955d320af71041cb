* cayds_comp: StrongARM on CLK = P1, NAND SR latch; D = 1 when INP > INN
* HOLD (set by RSTI, cleared after the first P1 after it) forces D = 0 (R8)
* standard Vt; every state set by RSTI or precharge: op defined at t = 0
.subckt cayds_comp INP INN CLK RSTI D DB VDD VSS

* ---- hold latch: set by RSTI, reset by a pulse after a CLK fall
* nothing at CLK's rise: a flip-flop let the first P1 through (design notes)
XFR RSTI RSTB VDD VSS cayds_inv wn=0.42 wp=0.84
* RP = NOR(CLK, CLKD3): three inverter delays after each CLK fall
XDL1 CLK CD1 VDD VSS cayds_inv wn=0.42 wp=0.84
XDL2 CD1 CD2 VDD VSS cayds_inv wn=0.42 wp=0.84
XDL3 CD2 CLKD3 VDD VSS cayds_inv wn=0.42 wp=0.84
* one 53 fF MIM a stage stretches RP
XCD1 CD1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCD2 CD2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCD3 CLKD3 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRP CLK CLKD3 RP VDD VSS cayds_nor2 wn=0.42 wp=1.68
* SN = RSTB, RN = NAND(RP, RSTB): reset only once RSTI is low
XRN RP RSTB RN VDD VSS cayds_nand2 wn=0.84 wp=0.84
XLH RSTB HOLDB HOLD VDD VSS cayds_nand2 wn=0.84 wp=0.84
XLHB RN HOLD HOLDB VDD VSS cayds_nand2 wn=0.84 wp=0.84

* ---- CLKE = CLK AND NOT HOLD; HOLD moves only while CLK is low: no glitch
XCB CLK CLKB VDD VSS cayds_inv wn=0.42 wp=0.84
* X2 NOR: tail and four precharge gates, ~12 fF
XCE CLKB HOLD CLKE VDD VSS cayds_nor2 wn=0.84 wp=3.36

* ---- StrongARM
* tail 2/0.15, on with CLKE
XMT TAIL CLKE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair 4/0.5, 2 um^2 each: area for offset, separate instances
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch 1/0.3: L > min for matching; regeneration ~tens of ps
XM3 O1 O2 X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 O2 O1 X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 O1 O2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge all four nodes while CLKE is low: no memory, no hysteresis
* 0.84/0.15 charges ~10 fF in < 1 ns
XM7 O1 CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 O2 CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 X1 CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 X2 CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- equal inverters on O1/O2: a latch gate there gave > 1 mV hysteresis
XB1 O1 S1N VDD VSS cayds_inv wn=0.42 wp=0.84
XB2 O2 S2N VDD VSS cayds_inv wn=0.42 wp=0.84
XB3 S1N SB VDD VSS cayds_inv wn=0.42 wp=0.84
XB4 S2N RB VDD VSS cayds_inv wn=0.42 wp=0.84

* ---- NAND SR latch, SB low (O1 low) sets Q; HOLDB forces QB = 1
XLQ SB QB VDD Q VDD VSS cayds_nand3 wn=0.84 wp=0.84
XLQB RB Q HOLDB QB VDD VSS cayds_nand3 wn=0.84 wp=0.84

* ---- output gating: Q = QB = 1 (both inputs low) gives D = DB = 0
XQN Q QN VDD VSS cayds_inv wn=0.42 wp=0.84
XQBN QB QBN VDD VSS cayds_inv wn=0.42 wp=0.84
* X2 NORs: the DAC's decoder and the pin, ~20 fF
XOD QN QB D VDD VSS cayds_nor2 wn=0.84 wp=3.36
XODB QBN Q DB VDD VSS cayds_nor2 wn=0.84 wp=3.36
.ends cayds_comp
