* ----------------------------------------------------------------------------
* bias.sp  bias mirrors from the 20 uA bench current
* ----------------------------------------------------------------------------
* Every branch carries one copy of the input current, so each reference
* sits at the same density as the device it biases.

.subckt bias ibias vbp vbc vbcm itrim vdd vss

* input diode and sinks
XNR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ gm/ID 10 at 20 uA, 0.77 V at tt
XNP vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ copy of XNR, feeds XDP
XNC vbcm  ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ copy of XNR, feeds XDC
XNT itrim ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ copy of XNR, feeds XDT

* pmos references
XDP vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ the OTA's mirror unit, 8 um per 20 uA
XDC vbcm vbcm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ copy of XDP, vbcm at vbp

* pmos cascode gate
* A fixed level serves, because the pair and its cascodes are both
* pfet_01v8_lvt and their |VGS| move together. The OTA's degenerated loads
* raise firstp, so vbc sits at 0.175 V: the loop bench's operating point
* leaves the pair 0.04 to 0.14 V and the cascode 0.03 to 0.22 V over
* saturation at the four corners, least at ss_hot for both. At ff and
* 85 C the pair's |VGS| falls to 0.48 V and the cascode drops into triode,
* which costs the loop about 13 dB of DC gain (URBOS crossings, section 4).
* The cascode gates take several pF from the pair's drains, so vbc is
* driven stiffly and held by XCC, or it dips below vss at a phase change.
XPC1 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ copy of XDP, six give 120 uA into XRC
XPC2 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XPC3 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XPC4 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XPC5 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XPC6 vbc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XPC1
XRC vbc  vss  vss sky130_fd_pr__res_high_po_0p35 l=0.5                                          $ 1460 ohm, vbc 0.175 V at tt
XCC vbc  vss  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47                                        $ 2 pF, kick 0.76 of the cascode step, recovery 12 ns

* trim reference
* The replica is built from the DAC's own 1.06/4 unit, so each DAC unit
* copies one replica unit. A single wide device would run at another density
* through the narrow-width effect and double the unit current.
XDT0 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ 39 DAC units share 20 uA, 0.513 uA each
XDT1 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT2 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT3 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT4 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT5 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT6 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT7 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT8 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT9 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT10 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT11 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT12 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT13 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT14 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT15 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT16 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT17 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT18 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT19 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT20 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT21 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT22 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT23 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT24 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT25 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT26 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT27 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT28 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT29 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT30 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT31 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT32 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT33 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT34 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT35 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT36 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT37 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
XDT38 itrim itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ as XDT0
.ends bias
