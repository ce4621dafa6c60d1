* ----------------------------------------------------------------------------
* ota.sp  PMOS-input two-stage fully differential OTA
* ----------------------------------------------------------------------------
.subckt ota inp inn outp outn cmc trimp trimn phi1 phi1b vbp vbn vdd vss

* tail and input pair
XT    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=440 l=0.5 ad=127.6 as=127.6 pd=880.58 ps=880.58
XP1   cpp   inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=165 l=0.5 ad=47.85 as=47.85 pd=330.58 ps=330.58
XP2   cpn   inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=165 l=0.5 ad=47.85 as=47.85 pd=330.58 ps=330.58

* pmos cascodes and their gate bias
XC1   firstp vcp  cpp   tail  sky130_fd_pr__pfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58
XC2   firstn vcp  cpn   tail  sky130_fd_pr__pfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58
XB    vcp   vcp   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS   vcp   vbn   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nmos cascodes and loads
XN1   firstp vbn  trimn   vss   sky130_fd_pr__nfet_01v8     w=170 l=0.5 ad=49.3 as=49.3 pd=340.58 ps=340.58
XN2   firstn vbn  trimp   vss   sky130_fd_pr__nfet_01v8     w=170 l=0.5 ad=49.3 as=49.3 pd=340.58 ps=340.58
XL1   trimn cms   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58
XL2   trimp cms   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58

* first-stage common-mode sense
XR1   firstp cms  vss   sky130_fd_pr__res_high_po_0p35 l=500
XR2   firstn cms  vss   sky130_fd_pr__res_high_po_0p35 l=500
XCF1  firstp cms        sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCF2  firstn cms        sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* first-stage reset
XS    firstp phi1 firstn vss  sky130_fd_pr__nfet_01v8     w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSD1  firstp phi1b firstp vss sky130_fd_pr__nfet_01v8     w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSD2  firstn phi1b firstn vss sky130_fd_pr__nfet_01v8     w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage
XM1   outp  firstp vss  vss   sky130_fd_pr__nfet_01v8_lvt w=165 l=0.5 ad=47.85 as=47.85 pd=330.58 ps=330.58
XM2   outn  firstn vss  vss   sky130_fd_pr__nfet_01v8_lvt w=165 l=0.5 ad=47.85 as=47.85 pd=330.58 ps=330.58
XM3   outp  cmc   vdd   vdd   sky130_fd_pr__pfet_01v8     w=90.5 l=0.5 ad=26.245 as=26.245 pd=181.58 ps=181.58
XM5   outp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=90.5 l=0.5 ad=26.245 as=26.245 pd=181.58 ps=181.58
XM4   outn  cmc   vdd   vdd   sky130_fd_pr__pfet_01v8     w=90.5 l=0.5 ad=26.245 as=26.245 pd=181.58 ps=181.58
XM6   outn  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=90.5 l=0.5 ad=26.245 as=26.245 pd=181.58 ps=181.58

* miller compensation
XRZ1  firstp zp   vss   sky130_fd_pr__res_high_po_2p85 l=5
XRZ2  firstn zn   vss   sky130_fd_pr__res_high_po_2p85 l=5
XCC1  zp    outp        sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCC2  zn    outn        sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends
