URBOS timing: clock edges at the switch gates, both ends of the input range
* ----------------------------------------------------------------------------
* timing.sp  clock gaps and windows at the switch gates
* ----------------------------------------------------------------------------
* One run at each end of the input range (vin 0.15 V, then 1.65 V DC). The
* boost capacitors need about three periods to charge from the operating
* point, so the post judges the edges from 100 to 210 ns: the third and
* fourth periods and the rise that ends the fourth hold. The fifth track is
* held for 75 ns, three normal tracks, and the boosted gates at its end
* stand for their final Vgs.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply     vsupply     0 {vdd}
Vin_source  vin_source  0 0.15

* bench clock, fifth track stretched
Vclk_free   clk_free    0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Vclk_fill   clk_fill    0 pwl(0 0  220n 0  220.2n {vdd}  260n {vdd}  260.2n 0)
Bclk        clk_source  0 v = max(v(clk_free), v(clk_fill))

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.control
save v(clk) v(vin) v(vcm) v(vicm) v(outp) v(outn) v(xdut.xp) v(xdut.xn)
+ v(xdut.xfront.phi1) v(xdut.xfront.phi1e) v(xdut.xfront.phi2) v(xdut.xfront.phi2b)
+ v(xdut.xfront.xcore.gin_p) v(xdut.xfront.xcore.gin_n) v(xdut.xfront.xcore.gsh)
+ v(xdut.xfront.xcore.grs) v(xdut.xfront.xcore.bp_p) v(xdut.xfront.xcore.bp_n)
+ v(xdut.xfront.trimn) v(xdut.xfront.trimp)
set filetype=binary

* low end of the input range
tran 10p 277n 0 20p
write timing_low.raw all

* high end
alter vin_source dc = 1.65
tran 10p 277n 0 20p
write timing_high.raw all
.endc
.end
