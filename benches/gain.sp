URBOS gain: untrimmed gain error from four held levels
* ----------------------------------------------------------------------------
* gain.sp  held output against Vin - Vcm, one mismatch sample
* ----------------------------------------------------------------------------
* One period at mid-scale, then 0.1, 1.7, 0.5 and 1.3 V. The outputs and cmc
* start near their steady state, because the switched-capacitor CMFB has no
* DC operating point and would otherwise spend eight periods settling.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply     vsupply    0 {vdd}
Vin_source  vin_source 0 pwl(0 0.9 39n 0.9 40n 0.1 89n 0.1 90n 1.7 139n 1.7 140n 0.5 189n 0.5 190n 1.3)
Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)={vdd - 1.15}

.control
save v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm)
tran 20p 260n 0 50p
set filetype=binary
write gain.raw v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm)
.endc
.end
