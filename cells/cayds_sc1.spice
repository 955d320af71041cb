* cayds_sc1: int1's SC network and SC CMFB; OUTP - OUTN steps by
* (Cs1/Cint1) (VIN - VDAC); SUMP takes its feedback from OUTP (to OTA INN)
* unit cap: cap_mim_m3_1 5 x 5 um, 53 fF, one instance each (own mismatch);
* bottom plate (metal3, second terminal) on the driven side
.subckt cayds_sc1 VINP VINN BPP BPN SUMP SUMN OUTP OUTN CMC VBC VCM
+ P1 P1B P1DS P1DSB P1DX P1DXB P2 P2B P2D P2DB RSTI RSTIB VDD VSS

* -- P1: VIN onto the bottom plates (late P1DS straight or P1DX crossed,
*    by SW), top plates to VCM (early P1)
* VIN switch wn = 8: 1.6 kOhm worst (ss_cold, switch_ron)
XSINP VINP BPP P1DS P1DSB VDD VSS cayds_tg wn=8 wp=16
XSINN VINN BPN P1DS P1DSB VDD VSS cayds_tg wn=8 wp=16
* crossed (input swap): as the straight ones, so both states see one R and Cj
XSXP VINN BPP P1DX P1DXB VDD VSS cayds_tg wn=8 wp=16
XSXN VINP BPN P1DX P1DXB VDD VSS cayds_tg wn=8 wp=16
* lp = 1 beside a holding node: less subthreshold leakage; p 4/0.5 moved
* the chopped offset's sigma by under 5 % (design notes)
XSTCP TOPP VCM P1 P1B VDD VSS cayds_tg lp=1
XSTCN TOPN VCM P1 P1B VDD VSS cayds_tg lp=1
* -- P2: top plates to the summing nodes (early P2); DAC drives BPP/BPN outside
* n 12/0.15, p 12/0.5: 24/1's W/L (4.8 kOhm at ss_cold, with the DAC's
* within R3's 8 kOhm) on a quarter of its area: the PMOS's charge
* mismatch, int1's largest offset outside the chopper, halves (C1)
XSTSP TOPP SUMP P2 P2B VDD VSS cayds_tg wn=12 wp=12 lp=0.5
XSTSN TOPN SUMN P2 P2B VDD VSS cayds_tg wn=12 wp=12 lp=0.5

* -- reset: Cint1 shorted, outputs on VCM, CMC on VBC
*    T-switch: midpoint on VCM while off, ~0 V across the summing-node gate
*    (one LVT gate would see x1, up to 0.4 V, and leak nA at ss_hot)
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

* -- SC CMFB: sense caps Cc (always), refresh caps Cr (phase 1 across the
*    outputs and CMC, phase 2 on VCM and VBC). Steady state: CMC = VBC + Vout_cm - VCM.
*    Cc = 2 units a side, Cr = 1 (half of Cc): CM error decays 1/3 a cycle
XCCP1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCP2 CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN1 CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN2 CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRP CRTP CRBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRN CRTN CRBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* CMFB switches n 0.5 p 1: CMC floats, so each switch charge Q moves the
* output CM by Q/Cc (4/0.15 + 8/0.35 gates: +36 mV int1, +80 mV int2, ff_cold)
XFOP CRBP OUTP P1 P1B VDD VSS cayds_tg wn=0.5 wp=1
XFON CRBN OUTN P1 P1B VDD VSS cayds_tg wn=0.5 wp=1
XFCP CRTP CMC P1 P1B VDD VSS cayds_tg wn=0.5 wp=1
XFCN CRTN CMC P1 P1B VDD VSS cayds_tg wn=0.5 wp=1
XFVP CRBP VCM P2 P2B VDD VSS cayds_tg wn=0.5 wp=1
XFVN CRBN VCM P2 P2B VDD VSS cayds_tg wn=0.5 wp=1
XFBP CRTP VBC P2 P2B VDD VSS cayds_tg wn=0.5 wp=1
XFBN CRTN VBC P2 P2B VDD VSS cayds_tg wn=0.5 wp=1

* -- Cs1: 10 units a side (0.53 pF): kT/C gives 91 dB in band
XCSP0 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP1 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP2 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP3 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP4 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP5 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP6 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP7 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP8 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP9 TOPP BPP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN0 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN2 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN3 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN4 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN5 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN6 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN7 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN8 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN9 TOPN BPN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* -- Cint1: 40 units a side (2.12 pF): a1 = Cs1/Cint1 = 1/4 exactly
XCIP0 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP6 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP8 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP9 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP10 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP11 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP12 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP13 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP14 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP15 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP16 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP17 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP18 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP19 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP20 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP21 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP22 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP23 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP24 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP25 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP26 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP27 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP28 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP29 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP30 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP31 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP32 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP33 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP34 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP35 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP36 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP37 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP38 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIP39 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN0 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN6 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN8 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN9 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN10 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN11 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN12 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN13 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN14 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN15 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN16 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN17 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN18 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN19 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN20 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN21 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN22 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN23 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN24 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN25 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN26 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN27 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN28 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN29 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN30 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN31 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN32 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN33 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN34 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN35 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN36 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN37 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN38 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCIN39 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends cayds_sc1
