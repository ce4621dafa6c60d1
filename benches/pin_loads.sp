URBOS pin loads: charge drawn at the input pins per period and per edge
* ----------------------------------------------------------------------------
* pin_loads.sp  charge and current at the input pins
* ----------------------------------------------------------------------------
* Not a sign-off bench. Run with signoff sim doc/pin_loads.toml pin_loads.
* The pins are driven as in the harness, each from its own voltage source,
* so every source's current is the pin's. The references' 10 pF pin
* capacitors return their charge within a period, so the charge per period
* is the pin's alone. Outputs and cmc start at their settled levels as in the
* trim bench. The sixth period (250 to 300 ns) is measured, and the change of
* vin's charge from the fifth shows that the boosters have settled.

.param code = 32
.include circuits/urbos_sha.sp
.include circuits/stage_load.sp

* supply
Vsupply vsupply 0 {vdd}
Rvdd    vsupply vdd 1
Rvss    vss 0 1
Cpins   vdd vss 100p

* references, input, clock and bias
Vcm_source  vcm_source  0 0.9
Rcm         vcm_source  vcm 50
Ccm         vcm 0 10p
Vicm_source vicm_source 0 0.5
Ricm        vicm_source vicm 50
Cicm        vicm 0 10p
Vin_source  vin_source  0 0.15
Rin         vin_source  vin 200
Vclk_source clk_source  0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)
Rclk        clk_source  clk 50
Ibias       0 ibias 20u

* trim word, code 32
* trim0 rises at 305 ns and trim5 falls at 312 ns, both in track, so each
* bit's edge charge is read once.
Vtrim5_source trim5_source 0 pwl(0 {vdd} 312n {vdd} 312.2n 0)
Vtrim4_source trim4_source 0 0
Vtrim3_source trim3_source 0 0
Vtrim2_source trim2_source 0 0
Vtrim1_source trim1_source 0 0
Vtrim0_source trim0_source 0 pwl(0 0 305n 0 305.2n {vdd})
Rtrim5 trim5_source trim5 1k
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* next stage
Xloadp outp vdd vss stage_load
Xloadn outn vdd vss stage_load

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)={vdd - 1.15}

.control
save i(vin_source) i(vcm_source) i(vicm_source) i(vclk_source) i(vsupply)
+ i(vtrim0_source) i(vtrim5_source) v(ibias) v(clk_source)
+ v(xdut.xfront.xcore.bp_p) v(xdut.xfront.xcore.bp_n)

* A source's current flows into its positive node, so the charge a pin
* draws is the negative of the source's integral. Every figure is printed
* before the next tran, which starts a new plot without these vectors.

* vin at 0.15 V
tran 10p 320n 0 50p
meas tran qin_a  integ i(vin_source)  from=200n to=250n
meas tran qin_b  integ i(vin_source)  from=250n to=300n
meas tran qcm_b  integ i(vcm_source)  from=250n to=300n
meas tran qicm_b integ i(vicm_source) from=250n to=300n
meas tran pkin_b min   i(vin_source)  from=250n to=300n
meas tran bph_b  find  v(xdut.xfront.xcore.bp_p) at=249.9n
meas tran qclkr  integ i(vclk_source) from=249.8n to=252n
meas tran qclkf  integ i(vclk_source) from=274.8n to=277n
meas tran qt0    integ i(vtrim0_source) from=304.8n to=310n
meas tran qt5    integ i(vtrim5_source) from=311.8n to=317n
meas tran vib    avg   v(ibias)       from=250n to=300n
meas tran swing  find  v(clk_source)  at=260n
let out = -qin_b * 1e12
echo "vin_charge_low_pc = $&out"
let out = -(qin_b - qin_a) * 1e12
echo "vin_charge_change_low_pc = $&out"
let out = -pkin_b * 1e3
echo "vin_peak_low_ma = $&out"
echo "bp_p_hold_low_v = $&bph_b"
let out = -qcm_b * 1e12
echo "vcm_charge_low_pc = $&out"
let out = -qicm_b * 1e12
echo "vicm_charge_low_pc = $&out"
let out = -qclkr / swing * 1e15
echo "clk_rise_ff = $&out"
let out = qclkf / swing * 1e15
echo "clk_fall_ff = $&out"
let out = -qt0 / swing * 1e15
echo "trim0_rise_ff = $&out"
let out = qt5 / swing * 1e15
echo "trim5_fall_ff = $&out"
echo "ibias_v = $&vib"

* vin at 0.9 V
alter vin_source dc = 0.9
tran 10p 300n 0 50p
meas tran qin_b  integ i(vin_source)  from=250n to=300n
meas tran qcm_b  integ i(vcm_source)  from=250n to=300n
meas tran qicm_b integ i(vicm_source) from=250n to=300n
meas tran pkin_b min   i(vin_source)  from=250n to=300n
meas tran bph_b  find  v(xdut.xfront.xcore.bp_p) at=249.9n
meas tran qdd    integ i(vsupply)     from=250n to=300n
let out = -qin_b * 1e12
echo "vin_charge_mid_pc = $&out"
let out = -pkin_b * 1e3
echo "vin_peak_mid_ma = $&out"
echo "bp_p_hold_mid_v = $&bph_b"
let out = -qcm_b * 1e12
echo "vcm_charge_mid_pc = $&out"
let out = -qicm_b * 1e12
echo "vicm_charge_mid_pc = $&out"
let out = -qdd / 50e-9 * 1e3
echo "supply_ma = $&out"

* vin at 1.65 V
alter vin_source dc = 1.65
tran 10p 300n 0 50p
meas tran qin_b  integ i(vin_source)  from=250n to=300n
meas tran qcm_b  integ i(vcm_source)  from=250n to=300n
meas tran qicm_b integ i(vicm_source) from=250n to=300n
meas tran pkin_b min   i(vin_source)  from=250n to=300n
meas tran bph_b  find  v(xdut.xfront.xcore.bp_p) at=249.9n
let out = -qin_b * 1e12
echo "vin_charge_high_pc = $&out"
let out = -pkin_b * 1e3
echo "vin_peak_high_ma = $&out"
echo "bp_p_hold_high_v = $&bph_b"
let out = -qcm_b * 1e12
echo "vcm_charge_high_pc = $&out"
let out = -qicm_b * 1e12
echo "vicm_charge_high_pc = $&out"
.endc
.end
