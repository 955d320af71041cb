* Decodes D alone (own inverter): ENH and ENL never both high (R8).
* ENH = D.P2D, ENL = DN.P2D; each enable and its complement from P2D and
* P2DB, so both halves of a switch move together. RSTI unused: the
* comparator forces the first decision.
.subckt cayds_dac D P2D P2DB RSTI VREFP VREFN BP1P BP1N BP2P BP2N VDD VSS
* D's inverter, X1 into ~10 fF
XDN D DN VDD VSS cayds_inv wn=0.42 wp=0.84
* n-gate enables: NOR X2 into ~25 fF (tr 0.30 ns ss_cold)
XENH DN P2DB ENH VDD VSS cayds_nor2 wn=0.84 wp=3.36
XENL D P2DB ENL VDD VSS cayds_nor2 wn=0.84 wp=3.36
* p-gate enables: NAND, pulls as X2 into ~100 fF (tf 0.55 ns ss_cold)
XENHB D P2D ENHB VDD VSS cayds_nand2 wn=1.68 wp=1.68
XENLB DN P2D ENLB VDD VSS cayds_nand2 wn=1.68 wp=1.68
* D = 1: P plates to VREFP; 0.73 kOhm worst (ss_cold, 1.35 V), budget 4
XSH1P VREFP BP1P ENH ENHB VDD VSS cayds_tg wn=4 wp=8
XSH2P VREFP BP2P ENH ENHB VDD VSS cayds_tg wn=4 wp=8
XSH1N VREFN BP1N ENH ENHB VDD VSS cayds_tg wn=4 wp=8
XSH2N VREFN BP2N ENH ENHB VDD VSS cayds_tg wn=4 wp=8
* D = 0: P plates to VREFN
XSL1P VREFN BP1P ENL ENLB VDD VSS cayds_tg wn=4 wp=8
XSL2P VREFN BP2P ENL ENLB VDD VSS cayds_tg wn=4 wp=8
XSL1N VREFP BP1N ENL ENLB VDD VSS cayds_tg wn=4 wp=8
XSL2N VREFP BP2N ENL ENLB VDD VSS cayds_tg wn=4 wp=8
.ends cayds_dac
