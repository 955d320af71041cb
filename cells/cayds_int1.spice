* cayds_int1: first integrator, the drawn core (layout/int1.py)
* SUMP takes its feedback from OUTP: to the OTA's INN
.subckt cayds_int1 VINP VINN BPP BPN OUTP OUTN VCM IB
+ P1 P1B P1DS P1DSB P1DX P1DXB P2 P2B P2D P2DB CH CHB RSTI RSTIB VDD VSS
XOTA SUMN SUMP OUTP OUTN CMC VBC IB CH CHB VDD VSS cayds_ota1
XSC VINP VINN BPP BPN SUMP SUMN OUTP OUTN CMC VBC VCM
+ P1 P1B P1DS P1DSB P1DX P1DXB P2 P2B P2D P2DB RSTI RSTIB VDD VSS cayds_sc1
.ends cayds_int1
