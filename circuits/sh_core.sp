* ----------------------------------------------------------------------------
* sh_core.sp  bottom-plate sampling network with bootstrapped switches
* ----------------------------------------------------------------------------
.subckt sh_core vin vcm vicm xp xn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* input switches
XBIP  vin  gin_p phi1 phi1b vdd vss bootstrap_switch
XSIP  bp_p gin_p vin  vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58     $ Ron varies 6.9 ohm over 0.15 to 1.65 V at ss_cold, budget 12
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
XSEP  xp phi1e  vicm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 390 ohm at ss_cold, X settles with 0.94 ns
XDEP  xp phi1eb xp   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ half of XSEP cancels its injection
XSEN  xn phi1e  vicm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ matches XSEP
XDEN  xn phi1eb xn   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ half of XSEN

* bottom-plate short
XBSH  bp_p gsh phi2 phi2b vdd vss bootstrap_switch
XSSH  bp_n gsh bp_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 230 ohm at 1.3 V, ss_cold, budget 500

* output reset
XBRS  outp grs phi1 phi1b vdd vss bootstrap_switch
XSRS  outn grs outp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ 90 ohm at 1.3 V, ss_cold, aim 150
.ends
