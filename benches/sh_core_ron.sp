URBOS sh_core: input switch on-resistance against input level
* ----------------------------------------------------------------------------
* sh_core_ron.sp  input switch on-resistance from a ramp during track
* ----------------------------------------------------------------------------
* The boost capacitor is charged only while the switch is off, so the clocks
* run and each level gets its own period. In track, vin ramps at 0.1 V/ns
* through the level, and the ramp's current through Cs+ leaves by the early
* switch into vicm, where Vmeas reads it. The bottom plate's own parasitics
* draw current that Vmeas does not see, so they count as switch resistance,
* as they do in the sampled signal's distortion.

* supplies and references
Vdd    vdd        0 {vdd}
Vss    vss        0 0
Vcm    vcm        0 0.9
Vicm   vicm_src   0 0.5
Vmeas  vicm_src   vicm 0
Voutp  outp       0 0.9
Voutn  outn       0 0.9

* clocks, 50 ns period, 200 ps edges
* phi1e falls 0.5 ns before phi1, and phi2 rises 1 ns after phi1 falls.
Vphi1   phi1   0 pulse(0 {vdd} 0.5n 200p 200p 23.3n 50n)
Vphi1b  phi1b  0 pulse({vdd} 0 0.5n 200p 200p 23.3n 50n)
Vphi1e  phi1e  0 pulse(0 {vdd} 0.5n 200p 200p 22.8n 50n)
Vphi1eb phi1eb 0 pulse({vdd} 0 0.5n 200p 200p 22.8n 50n)
Vphi2   phi2   0 pulse(0 {vdd} 25n 200p 200p 24.1n 50n)
Vphi2b  phi2b  0 pulse({vdd} 0 25n 200p 200p 24.1n 50n)

* input levels 0.15 to 1.65 V, one a period from 50 ns on
* Each period steps to 0.1 V below its level at 2 ns, ramps up through it
* from 13 to 15 ns and down through it from 17 to 19 ns. The ramps come late
* in track because the output reset's booster draws its bottom plate's
* charge from vicm for up to 15 ns at ss_cold. The post takes Ron from the
* difference of the two crossings, which cancels that current and the
* boosted gate's lag.
Vin vin 0 pwl(0 0.9
+ 51.8n 0.90 52.0n 0.05 63.0n 0.05 65.0n 0.25 67.0n 0.25 69.0n 0.05
+ 101.8n 0.05 102.0n 0.20 113.0n 0.20 115.0n 0.40 117.0n 0.40 119.0n 0.20
+ 151.8n 0.20 152.0n 0.35 163.0n 0.35 165.0n 0.55 167.0n 0.55 169.0n 0.35
+ 201.8n 0.35 202.0n 0.50 213.0n 0.50 215.0n 0.70 217.0n 0.70 219.0n 0.50
+ 251.8n 0.50 252.0n 0.65 263.0n 0.65 265.0n 0.85 267.0n 0.85 269.0n 0.65
+ 301.8n 0.65 302.0n 0.80 313.0n 0.80 315.0n 1.00 317.0n 1.00 319.0n 0.80
+ 351.8n 0.80 352.0n 0.95 363.0n 0.95 365.0n 1.15 367.0n 1.15 369.0n 0.95
+ 401.8n 0.95 402.0n 1.10 413.0n 1.10 415.0n 1.30 417.0n 1.30 419.0n 1.10
+ 451.8n 1.10 452.0n 1.25 463.0n 1.25 465.0n 1.45 467.0n 1.45 469.0n 1.25
+ 501.8n 1.25 502.0n 1.40 513.0n 1.40 515.0n 1.60 517.0n 1.60 519.0n 1.40
+ 551.8n 1.40 552.0n 1.55 563.0n 1.55 565.0n 1.75 567.0n 1.75 569.0n 1.55)

Xdut vin vcm vicm xp xn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss sh_core

.control
save v(vin) v(xdut.bp_p) i(vmeas) v(xp) v(phi1)
tran 10p 600n 0 20p
set filetype=binary
write ron.raw v(vin) v(xdut.bp_p) i(vmeas) v(xp) v(phi1)
.endc
.end
