* ----------------------------------------------------------------------------
* bootstrap_switch.sp  gate boosters for NMOS switches
* ----------------------------------------------------------------------------
.subckt booster in gate top bot clk clkb vdd vss

* precharge while off
XMCH  top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ recharges the boost capacitor in 1 ns of the 25 ns off phase
XMBOT bot clkb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ with XCBH keeps bot above -0.15 V at ff_cold

* gate drive while on
XMTG  gate pg top top sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ top to gate, gate settles to 1 mV in 1.5 ns
XMIN  bot gate in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ bot to input, turn-on 0.45 ns at 1.65 V, ss_cold
XMPU  pg clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ holds XMTG off, weak so XMTR wins while on
XMKI  pg clk bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ starts XMTG at the clk edge
XMTR  pg gate bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ keeps XMTG Vgs at vdd while on

* gate pull-down
XMCA  gate vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 5 V cascode, sees 3.0 V Vds at ff_cold, 1.7 V input
XMPD  mid clkb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ fast gate collapse, XMIN links the input to vss only briefly
.ends

* ----------------------------------------------------------------------------
* Switch booster
* ----------------------------------------------------------------------------
* XCBH holds bot near vss while the boost capacitor shares its charge with
* the gate node at turn-on, because bot floats until XMIN conducts. Without
* it bot dips to -0.53 V, forward-biases its junctions and overstresses XMPU
* and XMKI. The charge it then takes from the input is settled within track.
.subckt bootstrap_switch in gate clk clkb vdd vss
XCB   top bot  sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215                                         $ 750 fF, 17x the 45 fF gate node for Vgs 0.93 vdd
XCBH  bot vss  sky130_fd_pr__cap_mim_m3_1 w=19.215 l=19.215                                         $ 750 fF, bot dips 0.11 V at turn-on, ff_cold
Xcore in gate top bot clk clkb vdd vss booster
.ends
