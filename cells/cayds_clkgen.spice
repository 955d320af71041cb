* CLK high is phase 1. Cross-coupled NORs, each closed through the other
* phase's late outputs; sizes from sizing/tables/delay ("inv X1 100f/2n":
* size, load, input slew). RSTI: RST through two set flip-flops.
* P1DS/P1DX: P1D gated by SW taken at the CLK rise; CH: toggled at each
* fall of P2D, low while RSTI or while the CHOP taken in reset is low.
.subckt cayds_clkgen CLK RST CHOP SW P1 P1B P1D P1DB P2 P2B P2D P2DB
+ P1DS P1DSB P1DX P1DXB CH CHB RSTI RSTIB VDD VSS

* -- phase 1 loop: NA = NOR(CLKB, P2D)
* CLK inverter, X1 into ~8 fF
XICK CLK CLKB VDD VSS cayds_inv wn=0.42 wp=0.84
* feedback on A: its fall starts the non-overlap
* slow pull-up into 575 fF: 3.2 ns ff_cold, 9.4 ns ss_cold (3..10)
* fast pull-down ends a phase (X4-like, 0.98 ns ssc)
XNA P2D CLKB NA VDD VSS cayds_nor2 wn=1.68 wp=1.68
* non-overlap cap, 558 fF
XCNA NA VSS sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
* sharpeners, X2 into ~20 fF
XI1A NA N1A VDD VSS cayds_inv wn=0.84 wp=1.68
XI2A N1A N2A VDD VSS cayds_inv wn=0.84 wp=1.68
* early drivers, X8 into 0.3 pF (tr 0.77 ns ssc)
XP1 N1A P1 VDD VSS cayds_inv wn=3.36 wp=6.72
XP1B N2A P1B VDD VSS cayds_inv wn=3.36 wp=6.72
* early-to-late delay: two X1 into 162 fF (145 in P2's: the gated X4
* outputs rise 0.15 ns sooner than P1D), 1.67 ns ff_cold (>= 1.5)
XD1A N2A D1A VDD VSS cayds_inv wn=0.42 wp=0.84
XCD1A D1A VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XD2A D1A D2A VDD VSS cayds_inv wn=0.42 wp=0.84
XCD2A D2A VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* late gates: P1D and the gated pair behind equal NANDs (X2 drive);
* P1D's tied high so that its delay matches theirs
XG3A D2A VDD D3A VDD VSS cayds_nand2 wn=1.68 wp=1.68
XI4A D3A D4A VDD VSS cayds_inv wn=0.84 wp=1.68
XP1D D3A P1D VDD VSS cayds_inv wn=3.36 wp=6.72
XP1DB D4A P1DB VDD VSS cayds_inv wn=3.36 wp=6.72
* SWS/SWX change ~1 ns after the CLK rise, while D2A is low: no glitch
XG3S D2A SWS D3S VDD VSS cayds_nand2 wn=1.68 wp=1.68
XG3X D2A SWX D3X VDD VSS cayds_nand2 wn=1.68 wp=1.68
XI4S D3S D4S VDD VSS cayds_inv wn=0.84 wp=1.68
XI4X D3X D4X VDD VSS cayds_inv wn=0.84 wp=1.68
* X4 into two input switches (n 8/0.15 ~30 fF, p 16/0.35 ~110 fF) + 50 fF
* wire: 10-90 % 0.41 ns at ss_cold (clkgen)
XP1DS D3S P1DS VDD VSS cayds_inv wn=1.68 wp=3.36
XP1DSB D4S P1DSB VDD VSS cayds_inv wn=1.68 wp=3.36
XP1DX D3X P1DX VDD VSS cayds_inv wn=1.68 wp=3.36
XP1DXB D4X P1DXB VDD VSS cayds_inv wn=1.68 wp=3.36

* -- phase 2 loop: NB = NOR(CLK, P1DF), the mirror; P1DF low once all
*    three late phase 1s are off (their complements high)
XF1D P1DB P1DSB P1DXB P1DF VDD VSS cayds_nand3 wn=1.26 wp=0.42
XNB P1DF CLK NB VDD VSS cayds_nor2 wn=1.68 wp=1.68
* 538 fF: the NAND3 adds 0.3 ns ssc; 3.2 ns ff_cold, 9.7 ns ss_cold
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
XI1B NB N1B VDD VSS cayds_inv wn=0.84 wp=1.68
XI2B N1B N2B VDD VSS cayds_inv wn=0.84 wp=1.68
XP2 N1B P2 VDD VSS cayds_inv wn=3.36 wp=6.72
XP2B N2B P2B VDD VSS cayds_inv wn=3.36 wp=6.72
XD1B N2B D1B VDD VSS cayds_inv wn=0.42 wp=0.84
XCD1B D1B VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XD2B D1B D2B VDD VSS cayds_inv wn=0.42 wp=0.84
XCD2B D2B VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XI3B D2B D3B VDD VSS cayds_inv wn=0.84 wp=1.68
XI4B D3B D4B VDD VSS cayds_inv wn=0.84 wp=1.68
XP2D D3B P2D VDD VSS cayds_inv wn=3.36 wp=6.72
XP2DB D4B P2DB VDD VSS cayds_inv wn=3.36 wp=6.72

* -- RSTI: set at once by RST, released on the second CLK rise after it
* local clocks, X1 into ~5 fF: CLK to RSTI 0.5..1.1 ns, far inside CLK to P1
XFC1 CLK FCB VDD VSS cayds_inv wn=0.42 wp=0.84
XFC2 FCB FCK VDD VSS cayds_inv wn=0.42 wp=0.84
XFR RST RSTB VDD VSS cayds_inv wn=0.42 wp=0.84
* two stages: a metastable first stage has a whole cycle to resolve
XF1 RST Q1 FCK FCB RST RSTB VDD VSS cayds_clkgen_dffs
XF2 Q1 Q2 FCK FCB RST RSTB VDD VSS cayds_clkgen_dffs
* X4 into the reset switches' gates (~0.3 pF, tr 1.56 ns ssc)
XQ1 Q2 QB VDD VSS cayds_inv wn=0.84 wp=1.68
XRI QB RSTI VDD VSS cayds_inv wn=1.68 wp=3.36
XRIB Q2 RSTIB VDD VSS cayds_inv wn=1.68 wp=3.36

* -- SW taken at the CLK rise, the start of phase 1; own local clocks (X1),
*    so the RSTI stages keep theirs. SWX: P1DX on, SWS: P1DS on
XSC1 CLK SCB VDD VSS cayds_inv wn=0.42 wp=0.84
XSC2 SCB SCK VDD VSS cayds_inv wn=0.42 wp=0.84
XFS SW SWX SCK SCB VSS VDD VDD VSS cayds_clkgen_dffs
XSWI SWX SWS VDD VSS cayds_inv wn=0.42 wp=0.84

* -- CHOP latch, transparent while RSTI (Q2) is high: L2 = CHOP taken, inverted
XLT CHOP L1 Q2 QB VDD VSS cayds_clkgen_tgs
XL2 L1 L2 VDD VSS cayds_inv wn=0.42 wp=0.84
XL3 L2 L3 VDD VSS cayds_inv wn=0.42 wp=0.84
XLF L3 L1 QB Q2 VDD VSS cayds_clkgen_tgs
* CH held low while TS: RSTI, or CHOP taken low
XTSB Q2 L2 TSB VDD VSS cayds_nor2 wn=0.42 wp=1.68
XTS TSB TS VDD VSS cayds_inv wn=0.42 wp=0.84

* -- CH: a master-slave toggle whose two latches open on phases never high
*    together: the master on P2; the slave on SE (CLK high and P2D low),
*    from P2D's fall to CLK's fall, so CH turns at P2D's fall, where int1
*    holds and neither Cs1 nor C2a loads OTA1 (at P1's rise C2a's charge
*    drew the chop into x1, design notes). At ff_cold SE rises 1.9 ns
*    after P2 falls and falls 5.9 ns before P2 rises. Every enable comes
*    from an inverter; the slave takes the master's inverter output, never
*    its storage node; each keeper is as strong as the gate it holds.
*    The toggle before, with CHX inside its slave's loop, flipped in one
*    step before P2's rise at ff_cold (design notes).
* master's data, not CH: M1's charge at P2's rise lands here, not on CHX
XTD CHX TD VDD VSS cayds_inv wn=0.42 wp=0.84
XTM TD M1 P2 P2B VDD VSS cayds_clkgen_tgs
* storage 20 fF: a flip within a 0.15 ns step takes ~0.3 mA, 30 fC
XCM1 M1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* M2 = CH taken in P2; X1 writes S1 (1.3 um of gate)
XM2 M1 M2 VDD VSS cayds_inv wn=0.42 wp=0.84
XM3 M2 M2F VDD VSS cayds_inv wn=0.42 wp=0.84
XTMF M2F M1 P2B P2 VDD VSS cayds_clkgen_tgs
* slave enable: its own CLK inverter, X1 into the NOR
XTCB CLK TCB VDD VSS cayds_inv wn=0.42 wp=0.84
* P2D's PMOS at the output: TCB's, on from CLK's rise, has the series
* node at VDD before P2D falls; X2 into one X1 inverter
XSEX P2D TCB SEX VDD VSS cayds_nor2 wn=0.84 wp=1.68
* restored enables, X1 into two TG gates each
XSEB SEX SEB VDD VSS cayds_inv wn=0.42 wp=0.84
XSE SEB SE VDD VSS cayds_inv wn=0.42 wp=0.84
* slave: S1 = CH taken; S3 = S1, 1 while TS (held there while closed)
XSL M2 S1 SE SEB VDD VSS cayds_clkgen_tgs
* storage 20 fF, as M1's
XCS1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* X1-sized NOR: S1 loads no more than its keeper drives
XS2 S1 TS S2 VDD VSS cayds_nor2 wn=0.42 wp=0.84
XS3 S2 S3 VDD VSS cayds_inv wn=0.42 wp=0.84
XTSF S3 S1 SEB SE VDD VSS cayds_clkgen_tgs
* CHX = not S1, low at once while TS; X2 into TD and the X2 buffer
XCX S3 TS CHX VDD VSS cayds_nor2 wn=0.84 wp=1.68
XTQ1 CHX CQ1 VDD VSS cayds_inv wn=0.84 wp=1.68
XTQ2 CQ1 CQ2 VDD VSS cayds_inv wn=0.84 wp=1.68
* X4 into both choppers' gates (~0.1 pF) and 50 fF wire: 0.41 ns at ss_cold
XCH CQ1 CH VDD VSS cayds_inv wn=1.68 wp=3.36
XCHB CQ2 CHB VDD VSS cayds_inv wn=1.68 wp=3.36
.ends cayds_clkgen

* Static master-slave flip-flop, Q = D at the CLK rise, Q = 1 while S.
.subckt cayds_clkgen_dffs D Q CK CKB S SB VDD VSS
* master, transparent while CLK low; M2 = 0 while S
XTM D M1 CKB CK VDD VSS cayds_clkgen_tgs
XGM1 M1 S M2 VDD VSS cayds_nor2 wn=0.42 wp=1.68
XGM2 M2 M2F VDD VSS cayds_inv wn=0.42 wp=0.84
XTMF M2F M1 CK CKB VDD VSS cayds_clkgen_tgs
* two X1 delays: at CLK's fall the master opens (CKB) an inverter before
* the slave closes (CK); the new master must not reach the open slave
XDM1 M2 M2A VDD VSS cayds_inv wn=0.42 wp=0.84
XDM2 M2A M2D VDD VSS cayds_inv wn=0.42 wp=0.84
* slave, transparent while CLK high; Q = 1 while S
XTS M2D S1 CK CKB VDD VSS cayds_clkgen_tgs
XGS1 S1 SB Q VDD VSS cayds_nand2 wn=0.84 wp=0.84
XGS2 Q S1F VDD VSS cayds_inv wn=0.42 wp=0.84
XTSF S1F S1 CKB CK VDD VSS cayds_clkgen_tgs
.ends cayds_clkgen_dffs

* rail-level transmission gate: standard Vt is enough
.subckt cayds_clkgen_tgs A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cayds_clkgen_tgs
