* ----------------------------------------------------------------------------
* bias.sp  bias mirrors from the 20 uA bench current
* ----------------------------------------------------------------------------
* Every mirror branch carries one copy of the input current, so each
* reference sits at the same density as the device it biases.

.subckt bias ibias vbp vbn vbc vbcm itrim vdd vss

* input diode and sinks
XNR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ gm/ID 10 at 20 uA, 0.77 V at tt
XNP vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ copy of XNR, feeds XDP
XNC vbcm  ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ copy of XNR, feeds XDC

* pmos references
XDP vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ the OTA's mirror unit, 8 um per 20 uA
XDC vbcm vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=6.1 l=0.5 ad=1.769 as=1.769 pd=12.78 ps=12.78  $ 31 % denser than XDP, output common mode within 26 mV at ff_cold

* cascode reference
XPN vbn  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ copy of XDP, feeds XDN
XDN vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 0.96 V at tt for the OTA's nmos cascodes

* pmos cascode gate
* A fixed level serves, because the pair and its cascodes are both
* pfet_01v8_lvt and their |VGS| move together. At 0.15 V the pair keeps
* 0.28 to 0.31 V and the cascode 0.26 to 0.40 V over the four corners.
* The cascode gates take several pF from the pair's drains, so vbc is
* driven stiffly and held by XCC, or it dips below vss at a phase change.
XPC1 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ copy of XDP, five give 100 uA into XRC
XPC2 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XPC3 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XPC4 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XPC5 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XRC vbc  vss  vss sky130_fd_pr__res_high_po_0p35 l=0.5                                          $ 1460 ohm, vbc 0.146 V at tt
XCC vbc  vss  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                        $ 2 pF, kick 0.76 of the cascode step, recovery 12 ns

* trim reference
* A 1/12 replica of the OTA's input stage runs at the pair's density with
* its gates 112.5 mV apart. The difference of its drain currents is about
* gm1/12 times that step, so the DAC unit, and with it the correction at the
* input, follows gm1 over temperature.
XTR0  rtail  vbp   vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of XDP, four give 1/12 of the OTA's 48-unit tail
XTR1  rtail  vbp   vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XTR0
XTR2  rtail  vbp   vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XTR0
XTR3  rtail  vbp   vdd    vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XTR0
XPR1  rp1    vg1   rtail  rtail  sky130_fd_pr__pfet_01v8_lvt w=13.33 l=0.5 ad=3.866 as=3.866 pd=27.24 ps=27.24  $ ota XP1 scaled by 1/12, same density
XPR2  rp2    vg2   rtail  rtail  sky130_fd_pr__pfet_01v8_lvt w=13.33 l=0.5 ad=3.866 as=3.866 pd=27.24 ps=27.24  $ matches XPR1
XCR1  rd1    vbc   rp1    rtail  sky130_fd_pr__pfet_01v8_lvt w=56.67 l=0.75 ad=16.43 as=16.43 pd=113.9 ps=113.9  $ ota XC1 scaled by 1/12, pair drains as in the OTA
XCR2  rd2    vbc   rp2    rtail  sky130_fd_pr__pfet_01v8_lvt w=56.67 l=0.75 ad=16.43 as=16.43 pd=113.9 ps=113.9  $ matches XCR1

* difference of the replica's currents
* The sink's drain follows itrim, which moves 0.19 V from -40 to 85 C, so the
* nmos units are 4 um long to hold its copy within 0.7 % of XLD.
XLA0  rd1    rd1   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.56 uA/um at tt, rd1 0.55 V as the OTA's firstp
XLA1  rd1    rd1   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLA0
XLB0  rd2    rd1   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLA0, copies side 1 onto side 2
XLB1  rd2    rd1   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLB0
XLD0  rd2    rd2   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLA0, with XLD1 takes the 30.6 uA difference at tt
XLD1  rd2    rd2   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLD0
XLS0  itrim  rd2   vss    vss    sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XLA0, half the difference into XDT

* gate step of the replica
* A ratio of like units keeps the step free of the poly's temperature coefficient.
XRD0  vdd   rt1   vss sky130_fd_pr__res_high_po_0p35 l=20  $ unit of 20.9 kohm, 16 in series draw 5.39 uA
XRD1  rt1   rt2   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD2  rt2   rt3   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD3  rt3   rt4   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD4  rt4   rt5   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD5  rt5   rt6   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD6  rt6   rt7   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD7  rt7   rt8   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD8  rt8   rt9   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD9  rt9   rt10  vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD10 rt10  vg1   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD11 vg1   vg2   vss sky130_fd_pr__res_high_po_0p35 l=20  $ one unit of 16, 112.5 mV at 1.8 V
XRD12 vg2   rb1   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD13 rb1   rb2   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD14 rb2   rb3   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0
XRD15 rb3   vss   vss sky130_fd_pr__res_high_po_0p35 l=20  $ as XRD0

* trim diodes
* The bank is built from the DAC's own 1.06/4 unit, so each DAC unit
* copies one bank unit. A single wide device would run at another density
* through the narrow-width effect and double the unit current.
XDT0  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ 30 DAC units share XLS0's 15.3 uA, 0.51 uA each at tt
XDT1  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT2  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT3  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT4  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT5  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT6  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT7  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT8  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT9  itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT10 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT11 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT12 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT13 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT14 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT15 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT16 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT17 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT18 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT19 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT20 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT21 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT22 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT23 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT24 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT25 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT26 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT27 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT28 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT29 itrim  itrim vdd    vdd    sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
.ends bias
