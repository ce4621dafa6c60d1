URBOS SFDR: 9.0625 MHz full-scale sine, 29 cycles in 64 samples
* ----------------------------------------------------------------------------
* sfdr.sp  coherent sine record of the whole circuit
* ----------------------------------------------------------------------------
* Three pre-roll periods, then 64 held samples.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply    vsupply    0 {vdd}
Vin_source vin_source 0 sin(0.9 0.75 9.0625meg)
Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.control
save v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm)
* Steps are held to 50 ps, which gave 0.35 dB less SFDR than 20 ps at tt in
* half the CPU time.
tran 20p 3352n 0 50p
rusage all
set filetype=binary
write sfdr.raw v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm)
.endc
.end
