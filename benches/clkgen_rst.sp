CAYDS clkgen_rst: RST released across a CLK rise in 100 ps steps
* CLK crosses VDD/2 at 1.5005 us, its second rise; the RST fall's midpoint
* steps by 100 ps over -0.7..+0.3 ns of it, where the first stage's
* aperture lies at every corner (-0.3..-0.1 ns), and sits at +-1 and
* +-1.5 ns beyond: 15 runs. Loads as in clkgen.
.param trst=1.5u
VDD vdd 0 {vdd}
* chopper off, input straight: the mode pins static
VCHOP chop 0 0
VSW sw 0 0
VCLK clk 0 PULSE(0 {vdd} 0.5u 1n 1n {0.5/fclk-1n} {1/fclk})
VRST rst 0 PWL(0 {vdd} {trst} {vdd} {trst+1n} 0)
XDUT clk rst chop sw p1 p1b p1d p1db p2 p2b p2d p2db p1ds p1dsb p1dx p1dxb ch chb rsti rstib vdd 0 cayds_clkgen
CP1 p1 0 0.32p
CP1B p1b 0 0.3p
CP1D p1d 0 0.3p
CP1DB p1db 0 0.3p
CP2 p2 0 0.3p
CP2B p2b 0 0.3p
CP2D p2d 0 0.3p
CP2DB p2db 0 0.3p
CRI rsti 0 0.3p
CRIB rstib 0 0.3p
.control
set num_threads=1
* steps of at most 10 ns between edges (2 ns moved no figure),
* LTE-controlled across them
option klu
set appendwrite
set wr_vecnames
* RST fall midpoint less CLK's, ps
foreach off -1500 -1000 -700 -600 -500 -400 -300 -200 -100 0 100 200 300 1000 1500
  let t = 1.5u + 1p*($off)
  alterparam trst = $&t
  reset
  tran 0.5n 3.8u 1.3u 10n
  let rstv = v(rst)
  let clkv = v(clk)
  let p1v = v(p1)
  let rstiv = v(rsti)
  wrdata clkgen_rst.dat rstv clkv p1v rstiv
end
.endc
.end
