URBOS settling: full-scale steps held for 1 us by a stopped clock
* ----------------------------------------------------------------------------
* settling.sp  settling error against a 1 us hold, whole circuit
* ----------------------------------------------------------------------------
* Every later period with the same input repeats the same incomplete
* settling, so the settled value is taken from the end of a 1 us hold. The
* bench clock stops low (phi2 asserted) after each step sample and starts
* again 1 us later. Each step follows eight periods of steady sampling, so
* the step starts from the periodic state of the input before it, not from
* a long hold: 0.1 to 1.7 V, 1.7 to 0.1 V and 0.1 to 1.1 V.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply   vsupply   0 {vdd}
Vin_source vin_source 0 pwl
+ 0n 0.1  390n 0.1  391n 1.7  1840n 1.7  1841n 0.1  3290n 0.1  3291n 1.1
Vclk_free clk_free  0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Vclk_run  clk_run   0 pwl
+ 0n 1  440n 1  440.1n 0  1440n 0  1440.1n 1  1890n 1  1890.1n 0  2890n 0
+ 2890.1n 1  3340n 1  3340.1n 0  4340n 0  4340.1n 1
Bclk      clk_source 0 v = v(clk_free) * v(clk_run)

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.control
save v(clk_source) v(xdut.xfront.phi2) v(outp) v(outn) v(vin_source)
tran 20p 4460n 0 50p
set filetype=binary
write settling.raw v(clk_source) v(xdut.xfront.phi2) v(outp) v(outn) v(vin_source)
.endc
.end
