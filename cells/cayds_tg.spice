* cayds_tg: LVT transmission gate, every SC switch; A-B on while EN (R5)
* LVT: standard gates pass 0.9 V with 239 kOhm at ss_cold, LVT 2.9 kOhm
* keep wp = 2 wn: n and p halves inject about equal charge
.subckt cayds_tg A B EN ENB VDD VSS wn=4 wp=8 lp=0.35
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* p: L 0.35, shortest with sane Vt roll-off; lp = 1 beside holding nodes:
* 8/0.35 leaks 1.2 nA at 20 mV, ss_hot; 8/1 52 pA (design notes)
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cayds_tg
