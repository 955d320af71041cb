CAYDS bias: output currents into the OTAs' local PMOS diodes
* IB1, IB2 into PMOS diodes like the OTAs' MPB: 10 and 5 uA +- 5 %
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
IREF vddb ibias {ibias}
XB ibias ib1 ib2 vddb 0 cayds_bias
* the OTAs' diodes, through zero-volt sources that read the currents
VM1 vddl s1 0
VM2 vddl s2 0
XP11 ib1 ib1 s1 vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP12 ib1 ib1 s1 vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP13 ib1 ib1 s1 vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP14 ib1 ib1 s1 vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP21 ib2 ib2 s2 vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP22 ib2 ib2 s2 vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP23 ib2 ib2 s2 vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP24 ib2 ib2 s2 vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let ib1_ua = i(VM1)*1e6
let ib2_ua = i(VM2)*1e6
* own current of the block: what VDDB delivers less the 1 uA reference
let idd_ua = -i(VDDB)*1e6 - 1
let v_ib1 = v(ib1)
let v_ib2 = v(ib2)
let v_ibias = v(ibias)
let ib1_err_pct = (ib1_ua/10 - 1)*100
let ib2_err_pct = (ib2_ua/5 - 1)*100
echo "ib1_ua = $&ib1_ua"
echo "ib1_err_pct = $&ib1_err_pct"
echo "ib2_ua = $&ib2_ua"
echo "ib2_err_pct = $&ib2_err_pct"
echo "idd_ua = $&idd_ua"
echo "v_ib1 = $&v_ib1"
echo "v_ib2 = $&v_ib2"
echo "v_ibias = $&v_ibias"
.endc
.end
