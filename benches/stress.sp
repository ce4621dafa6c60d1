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

* input at 1.7 V DC
tran 50p 150n
write stress_dc.raw

* 1.65 V sine peaks late in track (20 ns) and in hold (130 ns)
alterparam vin_offset = 0.9
alterparam vin_amplitude = 0.75
alterparam vin_phase = 24.75
reset
save nointernals
tran 50p 200n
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
