URBOS stress: device terminal voltages at full-scale input and through power-up
* ----------------------------------------------------------------------------
* stress.sp  terminal voltages of every IP device, three cases
* ----------------------------------------------------------------------------

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

* ----------------------------------------------------------------------------
* Case parameters
* ----------------------------------------------------------------------------
* The first case is set here, the other two by alterparam below.
*
* The DC and sine cases start from the operating point, where the CMFB's
* sense node cmc floats at the level its switches' leakage gives: at ff_cold
* the output common mode starts at 0.05 V, the switched-capacitor loop halves
* its error each period and comes within 30 mV of vcm after six periods
* (URBOS design notes, section 2.11). These two cases are therefore judged
* after eight periods (400 ns, tran's start time), and the post fails a case
* whose output common mode at the ends of hold in the judged window is still
* more than 30 mV from vcm. The supply ramp, the circuit's own start with the
* clock running, is judged whole.
.param vin_offset    = 1.7
.param vin_amplitude = 0
.param vin_phase     = 0
.param supply_start  = {vdd}
.param ramp_time     = 400n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
Vsupply     vsupply    0 pwl(0 {supply_start} {ramp_time} {vdd})
Vin_source  vin_source 0 sin({vin_offset} {vin_amplitude} 9.0625meg 0 0 {vin_phase})

* The clock swings to the ramping supply, as a clock from the same domain would.
Vclk_unit   clk_unit   0 pulse(0 1 0 200p 200p 24.8n 50n)
Bclk        clk_source 0 v = v(clk_unit) * v(vsupply)

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.control
set filetype=binary
save nointernals

* input at 1.7 V DC, judged over three periods after eight
tran 50p 550n 400n
write stress_dc.raw

* 1.65 V sine peaks late in track (420 ns) and in hold (530 ns), judged
* after eight periods: 159.75 deg puts the peak 400 ns after 24.75 deg did
alterparam vin_offset = 0.9
alterparam vin_amplitude = 0.75
alterparam vin_phase = 159.75
reset
save nointernals
tran 50p 600n 400n
write stress_sine.raw

* supply ramp from 0 V, input at 1.7 V, clock running
alterparam vin_offset = 1.7
alterparam vin_amplitude = 0
alterparam vin_phase = 0
alterparam supply_start = 0
reset
save nointernals
tran 50p 500n
write stress_ramp.raw
rusage totcputime
.endc
.end
