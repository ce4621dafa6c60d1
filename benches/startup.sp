URBOS start-up: supply ramp from 0 V in 1 us with the clock running
* ----------------------------------------------------------------------------
* startup.sp  held error and output CM 1 us after the supply ramp
* ----------------------------------------------------------------------------
* The references follow the supply ramp through the harness. The input sits
* at 1.5 V through the ramp and moves to 0.3 V at 1.94 us, so the samples
* judged after 2 us are fresh ones and not a value left from the ramp.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply     vsupply    0 pwl(0 0 1u {vdd})
Vin_source  vin_source 0 pwl(0 1.5 1939n 1.5 1940n 0.3)
Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.control
save v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm)
tran 20p 2110n 0 50p
set filetype=binary
write startup.raw v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm)
.endc
.end
