* cayds_mod: the top; D = 1 is v = +1; loop a1 = 1/4, a2 = 1/2, b2 = 1/2
.include cells/cayds_int1.spice
.include cells/cayds_int2.spice
* CHOP = 1: OTA1 chopped at fs/2 (taken while RSTI is high); SW = 1: input swapped
.subckt cayds_mod VINP VINN VREFP VREFN VCM IBIAS CLK RST CHOP SW D VDD VSS
XCLK CLK RST CHOP SW P1 P1B P1D P1DB P2 P2B P2D P2DB P1DS P1DSB P1DX P1DXB CH CHB
+ RSTI RSTIB VDD VSS cayds_clkgen
XBIAS IBIAS IB1 IB2 VDD VSS cayds_bias
XI1 VINP VINN BP1P BP1N X1P X1N VCM IB1
+ P1 P1B P1DS P1DSB P1DX P1DXB P2 P2B P2D P2DB CH CHB RSTI RSTIB VDD VSS cayds_int1
XI2 X1P X1N BP2P BP2N X2P X2N VCM IB2
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RSTI RSTIB VDD VSS cayds_int2
* the comparator evaluates x2 at the rise of P1, while int2 holds it
XCMP X2P X2N P1 RSTI D DB VDD VSS cayds_comp
XDAC D P2D P2DB RSTI VREFP VREFN BP1P BP1N BP2P BP2N VDD VSS cayds_dac
* wire estimates: phases ~300 um (50 fF), x1 ~150 um
CWP1 P1 VSS 50f
CWP1B P1B VSS 50f
CWP1D P1D VSS 50f
CWP1DB P1DB VSS 50f
CWP1DS P1DS VSS 50f
CWP1DSB P1DSB VSS 50f
CWP1DX P1DX VSS 50f
CWP1DXB P1DXB VSS 50f
CWCH CH VSS 50f
CWCHB CHB VSS 50f
CWP2 P2 VSS 50f
CWP2B P2B VSS 50f
CWP2D P2D VSS 50f
CWP2DB P2DB VSS 50f
CWX1P X1P VSS 20f
CWX1N X1N VSS 20f
CWBP1P BP1P VSS 20f
CWBP1N BP1N VSS 20f
.ends cayds_mod
