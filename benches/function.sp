URBOS function: input staircase and alternating full-scale record
* ----------------------------------------------------------------------------
* function.sp  held output against Vin - Vcm, whole circuit
* ----------------------------------------------------------------------------
* Eight periods at mid-scale while the CMFB settles, then 0.1 to 1.7 V in
* 0.2 V steps, down again, and eight periods alternating between 0.1 and
* 1.7 V. The input moves in the hold phase, 10 ns before the period that
* tracks it.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vin_source vin_source 0 pwl
+ 0n 0.9  389n 0.9  390n 0.1  439n 0.1  440n 0.3  489n 0.3
+ 490n 0.5  539n 0.5  540n 0.7  589n 0.7  590n 0.9  639n 0.9
+ 640n 1.1  689n 1.1  690n 1.3  739n 1.3  740n 1.5  789n 1.5
+ 790n 1.7  839n 1.7  840n 1.5  889n 1.5  890n 1.3  939n 1.3
+ 940n 1.1  989n 1.1  990n 0.9  1039n 0.9  1040n 0.7  1089n 0.7
+ 1090n 0.5  1139n 0.5  1140n 0.3  1189n 0.3  1190n 0.1  1239n 0.1
+ 1240n 1.7  1289n 1.7  1290n 0.1  1339n 0.1  1340n 1.7  1389n 1.7
+ 1390n 0.1  1439n 0.1  1440n 1.7  1489n 1.7  1490n 0.1  1539n 0.1
+ 1540n 1.7  1589n 1.7  1590n 0.1
Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Vsupply     vsupply    0 {vdd}

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.control
save v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm) v(vicm) v(xdut.xp) v(xdut.xn) v(vsupply) i(vsupply)
tran 20p 1660n 0 50p
meas tran supply_current avg i(vsupply) from=650n to=1650n
let power_mw = -supply_current * v(vsupply)[0] * 1000
print power_mw
set filetype=binary
write function.raw v(clk_source) v(xdut.xfront.phi2) v(xdut.xfront.phi1e) v(outp) v(outn) v(vin_source) v(vcm) v(vicm) v(xdut.xp) v(xdut.xn)
.endc
.end
