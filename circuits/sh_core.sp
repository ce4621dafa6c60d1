* ----------------------------------------------------------------------------
* sh_core.sp  bottom-plate sampling network with bootstrapped switches
* ----------------------------------------------------------------------------
.subckt sh_core vin vcm vicm xp xn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* input switches
XBIP  vin  gin_p phi1 phi1b vdd vss bootstrap_switch
XSIP  bp_p gin_p vin  vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58     $ Ron varies 11.25 ohm over 0.15 to 1.65 V, extracted, ss_hot, budget 12
XBIN  vcm  gin_n phi1 phi1b vdd vss bootstrap_switch
XSIN  bp_n gin_n vcm  vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58     $ matches XSIP

* sampling capacitors
* The MIM top plate (c0) faces the X nodes because its parasitic is the smaller.
XCSP1 xp bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit, Cs 1 pF
XCSP2 xp bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCSP3 xp bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCSP4 xp bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCSN1 xn bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit, Cs 1 pF
XCSN2 xn bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCSN3 xn bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCSN4 xn bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit

* hold capacitors
XCHP1 xp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit, Ch 1 pF
XCHP2 xp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCHP3 xp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCHP4 xp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCHN1 xn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit, Ch 1 pF
XCHN2 xn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCHN3 xn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit
XCHN4 xn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                          $ 250 fF unit

* early switches and dummies
XSEP  xp phi1e  vicm vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58     $ 106 ohm at ss_hot, X+ within 5 mV at the 43 uA sampling peak
XDEP  xp phi1eb xp   vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58      $ half of XSEP cancels its injection
XSEN  xn phi1e  vicm vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58     $ matches XSEP
XDEN  xn phi1eb xn   vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58      $ half of XSEN

* bottom-plate short
* The plates float in hold and set the OTA's input common mode, so the gate
* is boosted from vicm, a driven node, and never from a plate. From vicm a
* full boost keeps the gate within 1.98 V of a 0.5 V plate at ff_cold. The
* pfet carries the top of the plate range, where the nfet opens.
XBSH  vicm gsh phi2 phi2b vdd vss bootstrap_switch
XSSH  bp_n gsh bp_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ with XSSHP 428 ohm worst over 0.5 to 1.3 V, slow corners, budget 500
XSSHP bp_n phi2b bp_p vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ gate at vss in hold, carries 1.1 to 1.3 V with a third of an lvt's channel charge

* output reset
* Boosted from vicm and not from an output, so the booster's turn-off draws
* no charge from outp after phi1e. XCRS divides the boost so the gate stays
* within 1.98 V of outputs that still sit at vss after start-up, at ff_cold,
* and the lvt device keeps the reset near 150 ohm on that lower gate.
XBRS  vicm grs phi1 phi1b vdd vss bootstrap_switch
XSRS  outn grs outp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 142 ohm at 0.9 V, ss_cold, aim 150
XCRS  grs vss sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45                                            $ 224 fF, grs at most 1.95 V at ff_cold
.ends
