* Estimate of what the assembly adds to the leaves beyond abutment.
.subckt cayds_int1_wires SUMP SUMN OUTP OUTN CMC VBC VSS
* summing nodes: ~60 um of metal2 from the Cint1 array to the pair's gates
CWSP SUMP VSS 10f
CWSN SUMN VSS 10f
* outputs: ~100 um from the output stage to the array and the CMFB
CWOP OUTP VSS 15f
CWON OUTN VSS 15f
CWCM CMC VSS 5f
CWBC VBC VSS 5f
.ends cayds_int1_wires
