* ----------------------------------------------------------------------------
* bootstrap_switch.sp  gate boosters for NMOS switches
* ----------------------------------------------------------------------------
.subckt booster in gate top bot clk clkb vdd vss

* precharge while off
* XMCH and XMTG are pfet_g5v0d10v5 (drawn with hvi), because at turn-off the
* gate falls while top still sits at Vin + vdd, up to 3.3 V.
XMCH  top gate vdd well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 5 V, dumps top into vdd at turn-off and recharges it within the off phase
XMBOT bot clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ current-limited, vin dips 71 mV at 1.7 V, bot within 3 mV of vss by turn-on

* gate drive while on
XMTG  gate pg top well sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 5 V, top to gate, Ron spread 8.1 ohm at ss_cold
XMIN  bot gate in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ bot to input, turn-on 0.45 ns at 1.65 V, ss_cold
XMPU  pg clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ local clk inverter, drives only the gate of XMTG
XMKI  pg clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ local clk inverter, drives only the gate of XMTG

* well switch
* The well of XMCH and XMTG follows the higher of vdd and top. Top stays
* near vss until XMCH conducts at about 1 V of a supply ramp, so a well on
* top left vdd's p+ forward biased by up to 1 V. With top near vdd in the
* off phase neither switch conducts and the well floats, so steps of top
* and of the gate couple into it and can leave it below vdd. XMWV alone
* leaked 12 nA from top into vdd in track at tt (1 uA at ff, 85 C), so XMWS
* is stacked on it.
XMWV  well top wmid well sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ lvt, conducts from about 0.4 V of a ramp, at 1 um the floating well sank 0.36 V below vdd, ss_cold
XMWS  wmid top vdd well sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ stacked on XMWV, cuts its leakage from top in track
XMWT  well vdd top well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ lvt, its channel loads top in track, 3 um added 0.3 ohm of Ron spread, ss_hot

* gate pull-down
XMCA  gate vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 5 V cascode, sees 3.0 V Vds at ff_cold, 1.7 V input
XMPD  mid clkb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ fast gate collapse, opens XMIN before XMBOT has moved bot
.ends

* ----------------------------------------------------------------------------
* Switch booster
* ----------------------------------------------------------------------------
* XCBH holds bot near vss while the boost capacitor shares its charge with
* the gate node at turn-on, because bot floats until XMIN conducts. Without
* it bot dips to -0.53 V and forward-biases its junctions. The charge it then
* takes from the input is settled within track.
*
* At turn-off the gate collapses through XMCA and XMPD while the weak XMBOT
* is still lowering bot, so XMIN opens before it can link the input to vss.
* Top stays near Vin + vdd meanwhile, which only the 5 V devices see.
.subckt bootstrap_switch in gate clk clkb vdd vss
XCB   top bot  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85                                           $ 1.25 pF, 28x the 44 fF gate node for Vgs 0.96 vdd
XCBH  bot vss  sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215                                         $ 750 fF, bot dips 0.11 V at turn-on, ff_cold
Xcore in gate top bot clk clkb vdd vss booster
.ends
