CAYDS comp_offset: comparator input-referred offset by bisection
* one decision a run: RSTI falls at 0.49 us, P1 at 0.5 us held, P1 at 1.5 us decides
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0.5u 0.5n 0.5n 480n {1/fclk})
VRSTI rsti 0 PWL(0 {vdd} 0.49u {vdd} 0.4905u 0)
* differential input, set by the search
VD vd 0 0
BSP sp 0 V={vcm}+0.5*v(vd)
BSN sn 0 V={vcm}-0.5*v(vd)
* int2's output: 5 kOhm, 0.5 pF
RSP sp inp 5k
RSN sn inn 5k
CINP inp 0 0.5p
CINN inn 0 0.5p
XDUT inp inn clk rsti d db vdd 0 cayds_comp
CD d 0 20f
CDB db 0 20f
.control
set num_threads=1
save d vdd
* search window +-60 mV, 12 halvings: 29 uV
set lo = -0.06
set hi = 0.06
repeat 12
  let mid = ($lo + $hi)/2
  alter vd dc = $&mid
  tran 1n 1.95u
  meas tran dd find v(d) at=1.9u > /dev/null
  let up = dd gt 0.5*v(vdd)[0]
  if up
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let offset_mv = 1000*($lo + $hi)/2
echo "offset_mv = $&offset_mv"
.endc
.end
