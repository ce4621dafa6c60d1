URBOS function: input staircase and alternating full-scale record
* ----------------------------------------------------------------------------
* function.sp  held output against Vin - Vcm, whole circuit
* ----------------------------------------------------------------------------
* Four periods at mid-scale, then 0.1 to 1.7 V in 0.2 V steps, down again,
* and eight periods alternating between 0.1 and 1.7 V. The input moves in
* the hold phase, 10 ns before the period that tracks it.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vin_source vin_source 0 pwl
+ 0n 0.9  190n 0.9  191n 0.1  240n 0.1  241n 0.3  290n 0.3
+ 291n 0.5  340n 0.5  341n 0.7  390n 0.7  391n 0.9  440n 0.9
+ 441n 1.1  490n 1.1  491n 1.3  540n 1.3  541n 1.5  590n 1.5
+ 591n 1.7  640n 1.7  641n 1.5  690n 1.5  691n 1.3  740n 1.3
+ 741n 1.1  790n 1.1  791n 0.9  840n 0.9  841n 0.7  890n 0.7
+ 891n 0.5  940n 0.5  941n 0.3  990n 0.3  991n 0.1  1040n 0.1
+ 1041n 1.7  1090n 1.7  1091n 0.1  1140n 0.1  1141n 1.7  1190n 1.7
+ 1191n 0.1  1240n 0.1  1241n 1.7  1290n 1.7  1291n 0.1  1340n 0.1
+ 1341n 1.7  1390n 1.7  1391n 0.1
Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.control
save v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm) v(vdd) i(vsupply)
tran 20p 1460n
meas tran supply_current avg i(vsupply) from=460n to=1450n
let power_mw = -supply_current * v(vdd)[0] * 1000
print power_mw
set filetype=binary
write function.raw v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm)
.endc
.end
