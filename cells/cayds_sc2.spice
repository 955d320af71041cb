* cayds_sc2: int2's SC network and SC CMFB; x2 += a2 (x1 - b2 v), a2 = 1/2
* C2a 4, C2b 2, Cint2 8 units a side (53 fF unit, own instances), bottom
* plate (second terminal) on the driven side; C2b's plate on VCM in P1 (R10)
* switches at the default gate: 3.4 kOhm worst, RC 1.1 ns into 0.32 pF
.subckt cayds_sc2 X1P X1N BPP BPN SUMP SUMN OUTP OUTN CMC VBC VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RSTI RSTIB VDD VSS

* -- sampling x1 on C2a (late), C2b's bottom plate on VCM (late), tops on VCM (early)
XSAP X1P BAP P1D P1DB VDD VSS cayds_tg
XSAN X1N BAN P1D P1DB VDD VSS cayds_tg
XSBP BPP VCM P1D P1DB VDD VSS cayds_tg
XSBN BPN VCM P1D P1DB VDD VSS cayds_tg
XSTCP TOPP VCM P1 P1B VDD VSS cayds_tg lp=1
XSTCN TOPN VCM P1 P1B VDD VSS cayds_tg lp=1
* -- integration: tops to the summing nodes (early), C2a's bottoms to VCM (late)
XSTSP TOPP SUMP P2 P2B VDD VSS cayds_tg wn=12 wp=24 lp=1
XSTSN TOPN SUMN P2 P2B VDD VSS cayds_tg wn=12 wp=24 lp=1
XSAVP BAP VCM P2D P2DB VDD VSS cayds_tg
XSAVN BAN VCM P2D P2DB VDD VSS cayds_tg

* -- reset: Cint2 shorted, outputs on VCM, CMC on VBC
*    Cint2 is shorted through a T-switch: two gates in series whose midpoint
*    sits on VCM while they are off, so the gate on the summing node has ~0 V
*    across it, as in cayds_sc1: a single LVT gate across Cint2 would have x2
*    across it, and a p lvt 8/0.35 leaks 1.2 nA with only 20 mV across it at
*    ss_hot (design notes).
XRIP SUMP RMP RSTI RSTIB VDD VSS cayds_tg lp=1
XRIP2 RMP OUTP RSTI RSTIB VDD VSS cayds_tg
XRMP RMP VCM RSTIB RSTI VDD VSS cayds_tg
XRIN SUMN RMN RSTI RSTIB VDD VSS cayds_tg lp=1
XRIN2 RMN OUTN RSTI RSTIB VDD VSS cayds_tg
XRMN RMN VCM RSTIB RSTI VDD VSS cayds_tg
XROP OUTP VCM RSTI RSTIB VDD VSS cayds_tg
XRON OUTN VCM RSTI RSTIB VDD VSS cayds_tg
* small: its charge at release shifts the CM by Q/Cc
XRCM CMC VBC RSTI RSTIB VDD VSS cayds_tg wn=0.5 wp=1

* -- SC CMFB: sense caps Cc (always), refresh caps Cr, one unit each. Unlike
*    cayds_sc1, the refresh caps join the outputs in phase 2 and are charged to
*    VCM - VBC in phase 1: joined at the rise of P1 they shorted x2 by a third
*    for ~10 ns just as the comparator evaluated it (design notes). In phase 2
*    int2 is settling anyway and x2 is not read.
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRP CRTP CRBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRN CRTN CRBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* CMFB switches n 0.5 p 1: CMC floats, so each switch charge Q moves the
* output CM by Q/Cc (4/0.15 + 8/0.35 gates: +36 mV int1, +80 mV int2, ff_cold)
XFOP CRBP OUTP P2 P2B VDD VSS cayds_tg wn=0.5 wp=1
XFON CRBN OUTN P2 P2B VDD VSS cayds_tg wn=0.5 wp=1
XFCP CRTP CMC P2 P2B VDD VSS cayds_tg wn=0.5 wp=1
XFCN CRTN CMC P2 P2B VDD VSS cayds_tg wn=0.5 wp=1
XFVP CRBP VCM P1 P1B VDD VSS cayds_tg wn=0.5 wp=1
XFVN CRBN VCM P1 P1B VDD VSS cayds_tg wn=0.5 wp=1
XFBP CRTP VBC P1 P1B VDD VSS cayds_tg wn=0.5 wp=1
XFBN CRTN VBC P1 P1B VDD VSS cayds_tg wn=0.5 wp=1

* -- C2a (4 units), C2b (2 units), Cint2 (8 units) a side
XCAP0 TOPP BAP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAP1 TOPP BAP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAP2 TOPP BAP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAP3 TOPP BAP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAN0 TOPN BAN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAN1 TOPN BAN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAN2 TOPN BAN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAN3 TOPN BAN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBP0 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBP1 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBN0 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBN1 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP0 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP6 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN0 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN6 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* -- wire-load estimates (schematic only)
CWBAP BAP VSS 5f
CWBAN BAN VSS 5f
CWBPP BPP VSS 5f
CWBPN BPN VSS 5f
CWTPP TOPP VSS 3f
CWTPN TOPN VSS 3f
CWOUP OUTP VSS 5f
CWOUN OUTN VSS 5f
.ends cayds_sc2
