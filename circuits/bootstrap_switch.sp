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
* XMIC lifts bot towards the input from the clock edge, before the gate is
* high enough for XMIN. Top then rises ahead of the gate and kicks pg through
* XMTG, so XMIC stays narrow and the local inverter holds pg.
XMTG  gate pg top well sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ 5 V, top to gate, turn-on 0.31 ns at 8 um and 0.21 ns at 18 um, 1.65 V, ss_cold, block deck
XMIN  bot gate in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ lvt conducts on a lower gate, turn-on 0.49 to 0.43 ns before XMIC, block deck
XMIC  bot clk in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ lvt, 0.21 ns at 4 um, 8 um gains 20 ps and lifts pg 13 mV more, block deck
XMPU  pg clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ local clk inverter, with an 8 um XMIC pg peaked 1.99 V at 2 um, 1.95 V at 6 um, ff_cold, block deck
XMKI  pg clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ local clk inverter, pulls pg low before top moves

* well switch
* The well of XMCH and XMTG follows the higher of vdd and top. Top stays
* near vss until XMCH conducts at about 1 V of a supply ramp, so a well on
* top left vdd's p+ forward biased by up to 1 V. With top near vdd in the
* off phase XMWV and XMWT are both off, so XMWG holds the well at vdd while
* the gate is low, and XMWC makes it follow the steps of top at turn-on.
* XMWV alone leaked 12 nA from top into vdd in track at tt (1 uA at ff,
* 85 C), so XMWS is stacked on it.
XMWV  well top wmid well sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ lvt, conducts from about 0.4 V of a ramp, at 1 um the floating well sank 0.36 V below vdd, ss_cold
XMWS  wmid top vdd well sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ stacked on XMWV, cuts its leakage from top in track
XMWT  well vdd top well sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ lvt, its channel loads top in track, 3 um added 0.3 ohm of Ron spread, ss_hot
XMWG  well gate vdd well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 5 V, without it the well followed top 0.41 V below vdd at turn-off of the reset booster, stress, ss_cold
XMWC  well top well well sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ MOS cap, at most vdd across it in a supply ramp, without it top's junctions reached 0.42 V forward, stress, ss_cold

* gate pull-down
* XMPM holds mid at vdd in track, so XMCA sits at Vgs = 0 and no longer
* charges mid from the boosted gate. At turn-on it also lifts the gate through
* XMCA to about a threshold below vdd before XMTG takes over.
XMCA  gate vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 5 V cascode, sees 3.0 V Vds at ff_cold, 1.7 V input
XMPD  mid clkb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ fast gate collapse, opens XMIN before XMBOT has moved bot
XMPM  mid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ turn-on 1.17 ns at 2 um and 1.04 ns at 8 um before XMIC, block deck
.ends

* ----------------------------------------------------------------------------
* Switch booster
* ----------------------------------------------------------------------------
* Bot needs no hold capacitor, because XMIC ties it to the input from the
* clock edge while the boost capacitor shares its charge with the gate node.
*
* At turn-off the gate collapses through XMCA and XMPD while the weak XMBOT
* is still lowering bot, so XMIN, and XMIC with clk, open before they can
* link the input to vss.
* Top stays near Vin + vdd meanwhile, which only the 5 V devices see.
.subckt bootstrap_switch in gate clk clkb vdd vss
XCB   top bot  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85                                           $ 1.25 pF, 28x the 44 fF gate node for Vgs 0.96 vdd
Xcore in gate top bot clk clkb vdd vss booster
.ends
