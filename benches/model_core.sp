* ----------------------------------------------------------------------------
* model_core.sp  sampling core on an ideal hold amplifier
* ----------------------------------------------------------------------------
* Included by the model bench, which adds the input, the clock and the
* analysis. The core and the clock generator are the IP's own; the OTA and
* the CMFB are replaced by an amplifier that is ideal in hold, so the held
* value is the sampled charge alone.

* supply and references
Vsupply     vsupply     0 {vdd}
Rvdd        vsupply     vdd 1
Rvss        vss         0 1
Cpins       vdd         vss 100p
Vcm_source  vcm_source  0 0.9
Rcm         vcm_source  vcm 50
Ccm         vcm         0 10p
Vicm_source vicm_source 0 0.5
Ricm        vicm_source vicm 50
Cicm        vicm        0 10p

* input and clock pins
Rin   vin_source vin 200
Rclk  clk_source clk 50

* blocks
Xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss clkgen
Xcore   vin vcm vicm xp xn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss sh_core

* estimated wire loads of the phases
Cw_phi1   phi1   vss 40f
Cw_phi1b  phi1b  vss 40f
Cw_phi1e  phi1e  vss 20f
Cw_phi1eb phi1eb vss 20f
Cw_phi2   phi2   vss 30f
Cw_phi2b  phi2b  vss 30f

* hold amplifier
* An integrator of 1 mS into 0.16 pF (1 GHz unity gain, DC gain 1e7) that
* runs only while phi2 is high and is cleared otherwise, so the outputs sit
* at 0.9 V under the output reset in track as the OTA's do.
Bamp  0 amp i = 1m * v(phi2) / {vdd} * (v(xn) - v(xp))
+             - v(amp) * (0.1n + 1m * (1 - v(phi2) / {vdd}))
Camp  amp  0 0.16p
Boutp outp 0 v = 0.9 + 0.5 * v(amp)
Boutn outn 0 v = 0.9 - 0.5 * v(amp)

* The run starts in hold, where the top plates and the integrator have no DC
* path, so the operating point is started from their track levels.
.ic v(amp)=0 v(xp)=0.5 v(xn)=0.5
