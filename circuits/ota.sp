* ----------------------------------------------------------------------------
* ota.sp  PMOS-input two-stage fully differential OTA
* ----------------------------------------------------------------------------
.subckt ota inp inn outp outn cmc trimp trimn phi1 phi1b vbp vbn vbc vdd vss

* tail and input pair
XT    tail   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=384 l=0.5 ad=111.4 as=111.4 pd=768.6 ps=768.6  $ 48 units of 20 uA, gm1 3.39 mS at ss_hot
XP1   cpp    inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6  $ 1.72 mV rms, Cgg 379 fF at ss_hot
XP2   cpn    inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6  $ matches XP1

* pmos cascodes
XC1   firstp vbc   cpp   tail sky130_fd_pr__pfet_01v8_lvt w=680 l=0.75 ad=197.2 as=197.2 pd=1360.58 ps=1360.58  $ gm/ID 11 at 480 uA, short for less gate capacitance at cpp
XC2   firstn vbc   cpn   tail sky130_fd_pr__pfet_01v8_lvt w=680 l=0.75 ad=197.2 as=197.2 pd=1360.58 ps=1360.58  $ matches XC1

* nmos cascodes and loads
XN1   firstp vbn   trimn vss  sky130_fd_pr__nfet_01v8     w=161 l=0.5 ad=46.69 as=46.69 pd=322.6 ps=322.6  $ gm/ID 15 at 480 uA
XN2   firstn vbn   trimp vss  sky130_fd_pr__nfet_01v8     w=161 l=0.5 ad=46.69 as=46.69 pd=322.6 ps=322.6  $ matches XN1
XL1   trimn  cms   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=274 l=1 ad=79.46 as=79.46 pd=548.6 ps=548.6  $ gm/ID 14.5 at 491 uA, firstp 0.575 V
XL2   trimp  cms   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=274 l=1 ad=79.46 as=79.46 pd=548.6 ps=548.6  $ matches XL1

* first-stage common-mode sense
XR1   firstp cms   vss   sky130_fd_pr__res_high_po_0p35 l=502  $ 500 kohm, five times the stage's output resistance
XR2   firstn cms   vss   sky130_fd_pr__res_high_po_0p35 l=502  $ matches XR1
XCF1  firstp cms         sky130_fd_pr__cap_mim_m3_1 w=10.91 l=10.91  $ zero at 1.3 MHz with XR1
XCF2  firstn cms         sky130_fd_pr__cap_mim_m3_1 w=10.91 l=10.91  $ matches XCF1

* first-stage reset
* Each dummy is half of XS and takes the other half of its channel charge.
XS    firstp phi1  firstn vss  sky130_fd_pr__nfet_01v8     w=55 l=0.15 ad=15.95 as=15.95 pd=110.6 ps=110.6  $ reset product 0.037 at ss_cold, limit 0.05
XSD1  firstp phi1b firstp vss  sky130_fd_pr__nfet_01v8     w=27.5 l=0.15 ad=7.975 as=7.975 pd=55.58 ps=55.58  $ half of XS
XSD2  firstn phi1b firstn vss  sky130_fd_pr__nfet_01v8     w=27.5 l=0.15 ad=7.975 as=7.975 pd=55.58 ps=55.58  $ half of XS

* second stage
* The drivers mirror XL1 and XL2 at the same length, so their current
* follows the loads and cmc only trims the difference.
XM1   outp   firstp vss  vss  sky130_fd_pr__nfet_01v8_lvt w=245 l=1 ad=71.05 as=71.05 pd=490.6 ps=490.6  $ XL1 scaled to 440 uA
XM2   outn   firstn vss  vss  sky130_fd_pr__nfet_01v8_lvt w=245 l=1 ad=71.05 as=71.05 pd=490.6 ps=490.6  $ matches XM1
XM3   outp   cmc   vdd   vdd  sky130_fd_pr__pfet_01v8     w=88 l=0.5 ad=25.52 as=25.52 pd=176.6 ps=176.6  $ 11 units, 440 uA a side for 132 V/us
XM5   outp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=88 l=0.5 ad=25.52 as=25.52 pd=176.6 ps=176.6  $ 11 units, as XM3
XM4   outn   cmc   vdd   vdd  sky130_fd_pr__pfet_01v8     w=88 l=0.5 ad=25.52 as=25.52 pd=176.6 ps=176.6  $ as XM3
XM6   outn   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=88 l=0.5 ad=25.52 as=25.52 pd=176.6 ps=176.6  $ as XM5

* miller compensation
XRZ1  firstp zp    vss   sky130_fd_pr__res_high_po_2p85 l=2.88  $ 471 ohm, zero at 245 MHz
XRZ2  firstn zn    vss   sky130_fd_pr__res_high_po_2p85 l=2.88  $ matches XRZ1
XCC1  zp    outp         sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2.07 pF, at least 2 pF for noise
XCC2  zn    outn         sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ matches XCC1
.ends
