* cayds_bias: 1 uA into the diode MN0; IB1 sinks 10 uA, IB2 5 uA (units)
* no current of its own from VDD (well and ring only)
* unit nfet_01v8 1.2/4 at 1 uA: gm/ID 11.9 tt, vdsat 0.15; L = 4 for gds:
* outputs at 0.83..1.35 V cost <= 2.8 % (ff_cold); no room for a cascode
* (Vgs + vdsat 0.86 V > 0.83 V at ss_cold); separate units (design notes)
.subckt cayds_bias IBIAS IB1 IB2 VDD VSS
* MN0: the input diode
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
* MA0..MA9: IB1, 10 units, 10 uA
XMA0 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA3 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA4 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA5 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA6 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA7 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA8 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA9 IB1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
* MB0..MB4: IB2, 5 units, 5 uA
XMB0 IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1 IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2 IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB3 IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB4 IB2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends cayds_bias
