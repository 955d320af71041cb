* cayds_int2: OTA2 + SC2; x2 = OUTP - OUTN; SUMP to the OTA's INN
.subckt cayds_int2 X1P X1N BPP BPN OUTP OUTN VCM IB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RSTI RSTIB VDD VSS
XOTA SUMN SUMP OUTP OUTN CMC VBC IB VDD VSS cayds_ota2
XSC X1P X1N BPP BPN SUMP SUMN OUTP OUTN CMC VBC VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RSTI RSTIB VDD VSS cayds_sc2
* joining wires, estimated: summing nodes and outputs (x2 also runs to the comparator)
CWSP SUMP VSS 5f
CWSN SUMN VSS 5f
CWOP OUTP VSS 15f
CWON OUTN VSS 15f
CWCM CMC VSS 3f
.ends cayds_int2
