URBOS noise: hold and track .noise with a static clock, plus top-plate kT/C
* ----------------------------------------------------------------------------
* noise.sp  output noise estimate from static-clock .noise runs
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the clock is held static in each
* phase and benches/noise_post.py adds the two .noise runs to the analytic
* top-plate charge frozen at phi1e. Band 1 kHz to 10 GHz.

.param code = 32
.param rdc  = 1e9
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply     vsupply    0 {vdd}
Vin_source  vin_source 0 dc 0.9
Vclk_source clk_source 0 dc 0

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

* ----------------------------------------------------------------------------
* DC paths
* ----------------------------------------------------------------------------
* A static clock leaves the top plates, the shorted bottom plates, cmc and
* the boosted gates of the closed switches floating. Resistors of 1 Gohm with
* noisy=0 give them a DC level without adding a kT/C of their own, and they
* are open above a few hundred hertz. A gate that its own switch pulls down
* overrides its 1 Gohm, so one set serves both phases.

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

* boosted gates at vcm + 0.8 vdd, the level the booster is sized for. At tt
* the track figure moved from 86 to 75 uV between 0.7 and 0.93 vdd.
Vdc_boost dc_boost 0 {0.9 + 0.8 * vdd}
Rdc_gsh   dc_boost xdut.xfront.xcore.gsh   {rdc} noisy=0
Rdc_gin_p dc_boost xdut.xfront.xcore.gin_p {rdc} noisy=0
Rdc_gin_n dc_boost xdut.xfront.xcore.gin_n {rdc} noisy=0
Rdc_grs   dc_boost xdut.xfront.xcore.grs   {rdc} noisy=0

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
* Hold (clk low)
* ----------------------------------------------------------------------------
* trim the cmc path until the outputs sit at vcm
op
let level = 2 * v(xdut.xfront.vbcm) - v(vcm)
alter vdc_cm dc = $&level
op
let level = 2 * v(xdut.cmc) - v(vcm)
alter vdc_cm dc = $&level
op
let level = 2 * v(xdut.cmc) - v(vcm)
alter vdc_cm dc = $&level
op
let supply = v(vsupply)
set clock_high = $&supply
write noise_hold_op.txt v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(vcm) v(vicm)

ac lin 1 100k 100k
let ch = 2 / (2 * pi * frequency * abs(v(outp) - v(outn)))
write noise_hold_ac.txt ch

noise v(outp,outn) iprobe_p dec 20 1k 10G 1
write noise_hold.txt

* ----------------------------------------------------------------------------
* Track (clk high)
* ----------------------------------------------------------------------------
alter vclk_source dc = $clock_high

* trim the cmc path until the outputs sit at vcm
op
let level = 2 * v(xdut.cmc) - v(vcm)
alter vdc_cm dc = $&level
op
let level = 2 * v(xdut.cmc) - v(vcm)
alter vdc_cm dc = $&level
op
write noise_track_op.txt v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(vcm) v(vicm)

ac lin 1 100k 100k
let ctotal = imag(2 / (v(xdut.xp) - v(xdut.xn))) / (2 * pi * frequency)
write noise_track_ac.txt ctotal

noise v(outp,outn) iprobe_p dec 20 1k 10G 1
write noise_track.txt
.endc
.end
