URBOS loop: hold-phase differential loop and output common-mode loop
* ----------------------------------------------------------------------------
* loop.sp  loop gains by double injection, whole circuit
* ----------------------------------------------------------------------------
* Both loops are opened at urbos_front's break ports with a series voltage
* source and a shunt current source (Middlebrook double injection), so the
* loading on both sides of each break is kept. The phase is held static
* through the IP's own clock generator: clk low gives hold, clk high track.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply     vsupply    0 {vdd}
Vin_source  vin_source 0 0.9

* The clock runs three periods for the short-gate pre-run, and is low at
* time zero, so the operating point of every AC run is the hold phase.
* Vtrack adds vdd to it for the track-phase runs.
Vclk_source clk_pulse 0 pwl
+ 0n 0  1n 0  1.2n {vdd}  26n {vdd}  26.2n 0  51n 0  51.2n {vdd}
+ 76n {vdd}  76.2n 0  101n 0  101.2n {vdd}  126n {vdd}  126.2n 0
Vtrack      clk_source clk_pulse 0

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn
+    xp xn inn inp cmc cmc_ota vdd vss urbos_front

* ----------------------------------------------------------------------------
* Loop breaks
* ----------------------------------------------------------------------------
* X+ drives the OTA's inn and X- its inp. The return side is the core's top
* plate, the forward side the OTA's gate.

Vbreakp   inn     xp   dc 0 ac 0
Vbreakn   inp     xn   dc 0 ac 0
Iinjectp  0       inn  dc 0 ac 0
Iinjectn  0       inp  dc 0 ac 0
Vbreakc   cmc_ota cmc  dc 0 ac 0
Iinjectc  0       cmc_ota dc 0 ac 0

* ----------------------------------------------------------------------------
* DC paths of the floating nodes
* ----------------------------------------------------------------------------
* The top and bottom plates and cmc hold their level by charge alone in hold.
* From 1 MHz up each resistor stays over a thousand times above its node's
* own impedance, so neither loop is loaded in its band. Rfb closes the
* differential loop at DC with a gain of 100 and leaves X at 0.504 V.

Rx_dc_p   xp   vicm  1G   noisy=0
Rx_dc_n   xn   vicm  1G   noisy=0
Rfb_dc_p  outp xp    100G noisy=0
Rfb_dc_n  outn xn    100G noisy=0
Rbp_dc_p  xdut.xcore.bp_p vcm 1G noisy=0
Rbp_dc_n  xdut.xcore.bp_n vcm 1G noisy=0

* The short's gate is boosted from its own capacitor and has no DC level.
* The pre-run transient measures it at the end of hold, and Vshort_gate then
* holds that level for the AC runs. The gate is outside both loops.
Vshort_gate short_gate 0 dc 0
Rshort_dc   short_gate xdut.xcore.gsh 100Meg noisy=0

* The switched-capacitor CMFB has no DC path. Within one static phase it is
* a capacitive divider from the outputs to cmc (sense and refresh capacitors
* in hold, sense capacitors alone in track), which is the loop the CMFB
* closes during that phase, so the AC runs measure it as it stands. A slow
* servo only sets the DC level of cmc so that the output common mode sits at
* vcm, as the CMFB does on average. Its 100 Gohm feed carries under 0.2 % of
* the sense-capacitor current from 1 MHz up.
Bservo    servo 0 v = v(xdut.vbcm) + 100 * (0.5 * (v(outp) + v(outn)) - v(vcm))
Rservo    servo cmc 100G noisy=0

.control
set filetype=binary
save v(xdut.xcore.gsh) v(xp) v(xn) v(inn) v(inp) v(cmc) v(cmc_ota) v(outp) v(outn)
+    i(vbreakp) i(vbreakn) i(vbreakc) v(vsupply)

* short-gate pre-run
tran 50p 150n
meas tran short_gate_v find v(xdut.xcore.gsh) at=148n
alter vshort_gate dc = $&short_gate_v
let supply_level = v(vsupply)[0]
set track_level = $&supply_level

* hold phase: differential loop
alter @vbreakp[acmag] = 1
alter @vbreakn[acmag] = 1
alter @vbreakn[acphase] = 180
ac dec 40 100 10g
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
alter @iinjectn[acphase] = 180
ac dec 40 100 10g
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0

* hold phase: common-mode loop
alter @vbreakc[acmag] = 1
ac dec 40 100 10g
alter @vbreakc[acmag] = 0
alter @iinjectc[acmag] = 1
ac dec 40 100 10g
alter @iinjectc[acmag] = 0

* track phase: common-mode loop
alter vtrack dc = $track_level
alter @vbreakc[acmag] = 1
ac dec 40 100 10g
alter @vbreakc[acmag] = 0
alter @iinjectc[acmag] = 1
ac dec 40 100 10g

* loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_diff = -(ac1.v(xp) - ac1.v(xn)) / (ac1.v(inn) - ac1.v(inp))
let ir_diff = ac2.i(vbreakp) - ac2.i(vbreakn)
let ti_diff = ir_diff / (2 - ir_diff)
let t_diff = (tv_diff * ti_diff - 1) / (tv_diff + ti_diff + 2)
let tv_hold = -ac3.v(cmc) / ac3.v(cmc_ota)
let ti_hold = ac4.i(vbreakc) / (1 - ac4.i(vbreakc))
let t_cm_hold = (tv_hold * ti_hold - 1) / (tv_hold + ti_hold + 2)
let tv_track = -ac5.v(cmc) / ac5.v(cmc_ota)
let ti_track = ac6.i(vbreakc) / (1 - ac6.i(vbreakc))
let t_cm_track = (tv_track * ti_track - 1) / (tv_track + ti_track + 2)
write loop.raw t_diff t_cm_hold t_cm_track
.endc
.end
