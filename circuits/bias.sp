* ----------------------------------------------------------------------------
* bias.sp  bias mirrors from the 20 uA bench current
* ----------------------------------------------------------------------------
* Every mirror unit carries one copy of the input current, so each reference
* sits at the same density as the device it biases.

.subckt bias ibias vbp vbc vbcm itrim vdd vss

* input diode and sinks
XNR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ gm/ID 10 at 20 uA, 0.77 V at tt
XNP vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ copy of XNR, feeds XDP
XNC vbcm  ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ copy of XNR, feeds XDC

* pmos references
XDP vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ the OTA's mirror unit, 8 um per 20 uA
XDC vbcm vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ copy of XDP, vbcm at vbp

* pmos cascode gate
* The pair needs its drains under vicm + |Vth| and the cascode needs them
* above firstp + Vdsat, and with the pair's bulk on vdd that window sits
* near 0.31 V at every corner (0.28 to 0.35 V at ff and 85 C, where it is
* narrowest). A mirror current into poly fell with the low resistor corner
* just where the window rose, so vbc is a ratio of like units of the
* supply, free of the poly's corner and temperature coefficient. The cascode
* gates take several pF from the pair's drains, so the divider's 1.47 kohm
* source is held by XCC, or vbc dips below vss at a phase change.
XRT0  vdd   vt1   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ unit of 593 ohm, 17 in series draw 179 uA at 1.8 V
XRT1  vt1   vt2   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT2  vt2   vt3   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT3  vt3   vt4   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT4  vt4   vt5   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT5  vt5   vt6   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT6  vt6   vt7   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT7  vt7   vt8   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT8  vt8   vt9   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT9  vt9   vt10  vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT10 vt10  vt11  vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT11 vt11  vt12  vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT12 vt12  vt13  vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRT13 vt13  vbc   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0, fourteen units from vdd
XRB0  vbc   vb1   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0, three units to vss: vbc at 3/17 of vdd
XRB1  vb1   vb2   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XRB2  vb2   vss   vss         sky130_fd_pr__res_high_po_5p73 l=9.3  $ as XRT0
XCC   vbc   vss   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                        $ 2 pF, kick 0.76 of the cascode step, recovery 12 ns

* trim reference
* A 1/12 replica of the OTA's input stage runs at the pair's density with
* its gates 112.5 mV apart. The difference of its drain currents is about
* gm1/12 times that step, so the DAC unit, and with it the correction at the
* input, follows gm1 over temperature.
XTR0  rtail vbp   vdd   vdd   sky130_fd_pr__pfet_01v8        w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of XDP, four give 1/12 of the OTA's 48-unit tail
XTR1  rtail vbp   vdd   vdd   sky130_fd_pr__pfet_01v8        w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XTR0
XTR2  rtail vbp   vdd   vdd   sky130_fd_pr__pfet_01v8        w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XTR0
XTR3  rtail vbp   vdd   vdd   sky130_fd_pr__pfet_01v8        w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XTR0
XPR1  rp1   vg1   rtail vdd   sky130_fd_pr__pfet_01v8_lvt    w=13.33 l=0.5  ad=3.866 as=3.866 pd=27.24 ps=27.24  $ ota XP1 scaled by 1/12, same density and bulk
XPR2  rp2   vg2   rtail vdd   sky130_fd_pr__pfet_01v8_lvt    w=13.33 l=0.5  ad=3.866 as=3.866 pd=27.24 ps=27.24  $ matches XPR1
XCR1  rd1   vbc   rp1   rtail sky130_fd_pr__pfet_01v8_lvt    w=56.67 l=0.75 ad=16.43 as=16.43 pd=113.9 ps=113.9  $ ota XC1 scaled by 1/12 on the OTA's vbc
XCR2  rd2   vbc   rp2   rtail sky130_fd_pr__pfet_01v8_lvt    w=56.67 l=0.75 ad=16.43 as=16.43 pd=113.9 ps=113.9  $ matches XCR1

* difference of the replica's currents
* The sink's drain follows itrim, which moves 0.19 V from -40 to 85 C, so the
* nmos units are 4 um long to hold its copy within 0.8 % of XLD.
XLA0  rd1   rd1   vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=20    l=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ side 1 at 0.57 uA/um, rd1 0.55 V at tt
XLA1  rd1   rd1   vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=20    l=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLA0
XLB0  rd2   rd1   vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=20    l=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLA0, copies side 1 onto side 2
XLB1  rd2   rd1   vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=20    l=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLB0
XLD0  rd2   rd2   vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=20    l=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLA0, with XLD1 takes the 30.3 uA difference at tt
XLD1  rd2   rd2   vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=20    l=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLD0
XLS0  itrim rd2   vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=20    l=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLA0, half the difference into XDT

* gate step of the replica
* A ratio of like units keeps the step free of the poly's temperature coefficient.
XRD0  vdd   rt1   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ unit of 20.9 kohm, 16 in series draw 5.39 uA
XRD1  rt1   rt2   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD2  rt2   rt3   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD3  rt3   rt4   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD4  rt4   rt5   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD5  rt5   rt6   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD6  rt6   rt7   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD7  rt7   rt8   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD8  rt8   rt9   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD9  rt9   rt10  vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD10 rt10  vg1   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD11 vg1   vg2   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ one unit of 16, 112.5 mV at 1.8 V
XRD12 vg2   rb1   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD13 rb1   rb2   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD14 rb2   rb3   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD15 rb3   vss   vss         sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0

* start-up of the trim reference
* The replica conducts only once the supply clears its tail and pair. XRS
* holds start at vdd from the first millivolts of the ramp, so XSK draws a
* little current out of itrim and the DAC's units come on gently with the
* supply. A strong sink there pulled itrim down just as the units crossed
* threshold and drew their drain nodes below vss. Once the replica runs, XSH
* takes XRS's current and holds start within 70 mV of vss. XSH is narrow,
* so rd2 couples little onto start as it rises.
XRS   vdd   start vss         sky130_fd_pr__res_high_po_0p35 l=1000  $ 1 Mohm, 1.8 uA once the replica runs
XSH   start rd2   vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=5     l=4    ad=1.45 as=1.45 pd=10.58 ps=10.58  $ quarter of XLD0, twice XRS's current
XSK   itrim start vss   vss   sky130_fd_pr__nfet_01v8_lvt    w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak sink, at most 16 pA once off

* trim diodes
* The bank is built from the DAC's own 1.06/4 unit, so each DAC unit
* copies one bank unit. A single wide device would run at another density
* through the narrow-width effect and double the unit current.
XDT0  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ 30 DAC units share XLS0's 15.1 uA, 0.50 uA each at tt
XDT1  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT2  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT3  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT4  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT5  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT6  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT7  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT8  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT9  itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT10 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT11 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT12 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT13 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT14 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT15 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT16 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT17 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT18 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT19 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT20 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT21 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT22 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT23 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT24 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT25 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT26 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT27 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT28 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT29 itrim itrim vdd   vdd   sky130_fd_pr__pfet_01v8        w=1.06  l=4    ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
.ends bias
