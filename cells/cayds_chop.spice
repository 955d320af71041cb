* cayds_chop: chopper, IN1-OUT1 and IN2-OUT2 while CH is low, crossed while high
* four LVT transmission gates as cayds_tg; sizes set by the parent
.subckt cayds_chop IN1 IN2 OUT1 OUT2 CH CHB VDD VSS wn=4 wp=8 lp=0.35
* straight: on while CH low
XMN1 IN1 CHB OUT1 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 IN1 CH OUT1 VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN2 IN2 CHB OUT2 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP2 IN2 CH OUT2 VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* crossed: on while CH high
XMN3 IN1 CH OUT2 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP3 IN1 CHB OUT2 VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN4 IN2 CH OUT1 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP4 IN2 CHB OUT1 VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cayds_chop
