URBOS noise: hold and track .noise with a static clock, plus top-plate kT/C
* ----------------------------------------------------------------------------
* noise.sp  output noise estimate from static-clock .noise runs
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the clock is held static in each
* phase and benches/noise_post.py adds the two .noise runs to the analytic
* top-plate charge frozen at phi1e. Band 1 kHz to 10 GHz.
*
* The top-plate term kT(Cs + Ch + Cx) is the equipartition charge of X with
* the whole passive network of the track phase attached. In a static track
* phase no device of the sampling core carries DC current (switches, their
* boosters and capacitors only), and the bench's source resistors of vin,
* vcm and vicm sit in series with its switches, so all of their noise is
* thermal noise of that network and is already in the top-plate term. The
* post script leaves them out of the track sum. The track term holds the
* active blocks (OTA, CMFB, bias, trim DAC, clock generator), the bench's
* other resistors and the stage loads.

.param code = 32
.param rdc  = 1e9
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply     vsupply    0 {vdd}
Vin_source  vin_source 0 dc 0.9

* The clock runs three periods for the gate pre-run and is low at time zero,
* so every operating point is the hold phase. Vtrack adds vdd for track.
Vclk_source clk_pulse 0 pwl
+ 0n 0  1n 0  1.2n {vdd}  26n {vdd}  26.2n 0  51n 0  51.2n {vdd}
+ 76n {vdd}  76.2n 0  101n 0  101.2n {vdd}  126n {vdd}  126.2n 0
Vtrack      clk_source clk_pulse 0

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

* ----------------------------------------------------------------------------
* DC paths
* ----------------------------------------------------------------------------
* A static clock leaves the top plates, the shorted bottom plates, cmc and
* the boosted gates of the closed switches floating. Resistors with noisy=0
* give them a DC level without adding a kT/C of their own. Those of 1 Gohm
* are open above a few hundred hertz.

* top plates on a divider from the outputs: X at vicm with the outputs at vcm
Rdc_xp_out outp    xdut.xp {rdc * (0.9 - 0.5) / 0.5} noisy=0
Rdc_xp_gnd xdut.xp 0       {rdc}                     noisy=0
Rdc_xn_out outn    xdut.xn {rdc * (0.9 - 0.5) / 0.5} noisy=0
Rdc_xn_gnd xdut.xn 0       {rdc}                     noisy=0

* bottom plates at vcm
Rdc_bp_p xdut.xfront.xcore.bp_p vcm {rdc} noisy=0
Rdc_bp_n xdut.xfront.xcore.bp_n vcm {rdc} noisy=0

* cmc follows the output common mode, and Vdc_cm is trimmed in the control
* block until the outputs sit at vcm
Rdc_cm_p outp  xdut.cmc {2 * rdc} noisy=0
Rdc_cm_n outn  xdut.cmc {2 * rdc} noisy=0
Rdc_cm   dc_cm xdut.cmc {rdc}     noisy=0
Vdc_cm   dc_cm 0        0.4

* boosted gates at the levels of the pre-run
* Each boosted gate holds its level by charge alone. A transient through the
* IP's clock generator reads it at the end of its phase in the second and
* third periods, and its source then holds it there for the static runs.
* The input gates leak through the booster's well switch, about 3 nA at
* ss_hot and 110 nA at ff and 85 C, so the feeds drop from 1 Gohm to
* 100 kohm after the pre-run, and in each static run the feed of every
* driven gate is raised by its leakage drop until the gate sits at its
* pre-run level. A gate that its own booster pulls down overrides its feed,
* so one set serves both phases.
Vgate_sh   gate_sh   0 dc 0
Vgate_in_p gate_in_p 0 dc 0
Vgate_in_n gate_in_n 0 dc 0
Vgate_rs   gate_rs   0 dc 0
Rdc_gsh    gate_sh   xdut.xfront.xcore.gsh   {rdc} noisy=0
Rdc_gin_p  gate_in_p xdut.xfront.xcore.gin_p {rdc} noisy=0
Rdc_gin_n  gate_in_n xdut.xfront.xcore.gin_n {rdc} noisy=0
Rdc_grs    gate_rs   xdut.xfront.xcore.grs   {rdc} noisy=0

* ----------------------------------------------------------------------------
* Capacitance probes
* ----------------------------------------------------------------------------
* A differential test current into the top plates gives Ch in hold (X is a
* virtual ground) and Cs + Ch + Cx in track (X held by the early switches).
* The same source is the input of the .noise runs, which report output noise.
Iprobe_p 0       xdut.xp dc 0 ac 1
Iprobe_n xdut.xn 0       dc 0 ac 1

* KLU breaks .noise. The operating point of each .noise run needs more than
* the default 100 iterations.
.options sparse itl1=500

.control
set filetype=ascii

* ----------------------------------------------------------------------------
* Gate pre-run
* ----------------------------------------------------------------------------
* The input and reset gates are read just before clk falls, the short's gate
* just before it rises.
save v(xdut.xfront.xcore.gsh) v(xdut.xfront.xcore.gin_p) v(xdut.xfront.xcore.gin_n)
+    v(xdut.xfront.xcore.grs)
tran 0.2n 150n
meas tran gin_p_early find v(xdut.xfront.xcore.gin_p) at=75n
meas tran gin_n_early find v(xdut.xfront.xcore.gin_n) at=75n
meas tran grs_early   find v(xdut.xfront.xcore.grs)   at=75n
meas tran gsh_early   find v(xdut.xfront.xcore.gsh)   at=98n
meas tran gin_p_level find v(xdut.xfront.xcore.gin_p) at=125n
meas tran gin_n_level find v(xdut.xfront.xcore.gin_n) at=125n
meas tran grs_level   find v(xdut.xfront.xcore.grs)   at=125n
meas tran gsh_level   find v(xdut.xfront.xcore.gsh)   at=148n

* hold the gates there
set gin_p_target = $&gin_p_level
set gin_n_target = $&gin_n_level
set grs_target   = $&grs_level
set gsh_target   = $&gsh_level
alter vgate_in_p dc = $&gin_p_level
alter vgate_in_n dc = $&gin_n_level
alter vgate_rs   dc = $&grs_level
alter vgate_sh   dc = $&gsh_level
alter rdc_gin_p = 100e3
alter rdc_gin_n = 100e3
alter rdc_grs   = 100e3
alter rdc_gsh   = 100e3

* record the levels
setplot new
let gin_p_early = tran1.gin_p_early
let gin_n_early = tran1.gin_n_early
let grs_early   = tran1.grs_early
let gsh_early   = tran1.gsh_early
let gin_p_level = tran1.gin_p_level
let gin_n_level = tran1.gin_n_level
let grs_level   = tran1.grs_level
let gsh_level   = tran1.gsh_level
write noise_gates.txt gin_p_early gin_n_early grs_early gsh_early
+     gin_p_level gin_n_level grs_level gsh_level

* drop the pre-run and its save list
destroy tran1
delete all

* ----------------------------------------------------------------------------
* Hold (clk low)
* ----------------------------------------------------------------------------
* trim the cmc path until the outputs sit at vcm, and the short's feed
* until its gate sits at its pre-run level
op
let level = 2 * v(xdut.xfront.vbcm) - v(vcm)
alter vdc_cm dc = $&level
repeat 2
  op
  let level = 2 * v(xdut.cmc) - v(vcm)
  alter vdc_cm dc = $&level
  let feed = @vgate_sh[dc] + $gsh_target - v(xdut.xfront.xcore.gsh)
  alter vgate_sh dc = $&feed
end
op
let supply = v(vsupply)
set clock_high = $&supply
write noise_hold_op.txt v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(vcm) v(vicm)
+     v(xdut.xfront.xcore.gsh)

ac lin 1 100k 100k
let ch = 2 / (2 * pi * frequency * abs(v(outp) - v(outn)))
write noise_hold_ac.txt ch

noise v(outp,outn) iprobe_p dec 20 1k 10G 1
write noise_hold.txt

* ----------------------------------------------------------------------------
* Track (clk high)
* ----------------------------------------------------------------------------
alter vtrack dc = $clock_high

* trim the cmc path until the outputs sit at vcm, and the feeds of the
* input and reset gates until they sit at their pre-run levels
repeat 2
  op
  let level = 2 * v(xdut.cmc) - v(vcm)
  alter vdc_cm dc = $&level
  let feed = @vgate_in_p[dc] + $gin_p_target - v(xdut.xfront.xcore.gin_p)
  alter vgate_in_p dc = $&feed
  let feed = @vgate_in_n[dc] + $gin_n_target - v(xdut.xfront.xcore.gin_n)
  alter vgate_in_n dc = $&feed
  let feed = @vgate_rs[dc] + $grs_target - v(xdut.xfront.xcore.grs)
  alter vgate_rs dc = $&feed
end
op
write noise_track_op.txt v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(vcm) v(vicm)
+     v(xdut.xfront.xcore.gin_p) v(xdut.xfront.xcore.gin_n) v(xdut.xfront.xcore.grs)

ac lin 1 100k 100k
let ctotal = imag(2 / (v(xdut.xp) - v(xdut.xn))) / (2 * pi * frequency)
write noise_track_ac.txt ctotal

noise v(outp,outn) iprobe_p dec 20 1k 10G 1
write noise_track.txt
.endc
.end
