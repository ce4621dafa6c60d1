* ----------------------------------------------------------------------------
* clkgen.sp  three-phase non-overlapping clock generator
* ----------------------------------------------------------------------------
.subckt clkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
XINP1  ck1   clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2, about 5 fF on the clk pin
XINN1  ck1   clk   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ size 2, about 5 fF on the clk pin
XINP2  ckp   ck1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2, drives one NAND input
XINN2  ckp   ck1   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ size 2, drives one NAND input

* ----------------------------------------------------------------------------
* Cross-coupled NAND latch
* ----------------------------------------------------------------------------
XLP1   n1    ckp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLP2   n1    fb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLN1   n1    ckp   s1    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLN2   s1    fb2   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLP3   n2    ck1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLP4   n2    fb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLN3   n2    ck1   s2    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLN4   s2    fb1   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load

* ----------------------------------------------------------------------------
* Non-overlap delay
* ----------------------------------------------------------------------------
* Each gap is set by one MOS load cap. The feedback is taken from the loaded
* outputs so the gap holds at the pins whatever their load.
XDGP1  g1    phi1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, pfet edge sets the gap
XDGN1  g1    phi1  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, pfet edge sets the gap
XCG1   vss   g1    vss   vss  sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ 61 fF, 0.85 ns mean gap over the corners, inverter table
XDGP2  g1b   g1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter sharpens the edge
XDGN2  g1b   g1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter sharpens the edge
XDGP3  fb1   g1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, phase 1 released
XDGN3  fb1   g1b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, phase 1 released
XDGP4  g2    phi2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, pfet edge sets the gap
XDGN4  g2    phi2  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, pfet edge sets the gap
XCG2   vss   g2    vss   vss  sky130_fd_pr__nfet_01v8 w=3.9 l=2 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ 50 fF, 0.85 ns mean gap over the corners, inverter table
XDGP5  g2b   g2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter sharpens the edge
XDGN5  g2b   g2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter sharpens the edge
XDGP6  fb2   g2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, phase 2 released
XDGN6  fb2   g2b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, phase 2 released

* ----------------------------------------------------------------------------
* Early phase
* ----------------------------------------------------------------------------
* The lead element delays only the falling edge of p1d, so phi1 falls late and
* rises together with phi1e.
XGP1   p1    n1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, early phase request
XGN1   p1    n1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, early phase request
XDLP1  l1    p1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, pfet edge sets the lead
XDLN1  l1    p1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, pfet edge sets the lead
XCL1   vss   l1    vss   vss  sky130_fd_pr__nfet_01v8 w=9.1 l=2 ad=2.639 as=2.639 pd=18.78 ps=18.78  $ 116 fF, 0.85 ns mean lead over the corners, inverter table
XDLP2  l1b   l1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter sharpens the edge
XDLN2  l1b   l1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter sharpens the edge
XDLP3  n1d   l1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, late phase 1 release
XDLN3  n1d   l1b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, late phase 1 release
XHP1   p1d   n1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2 NAND drives the splitter, falls late
XHP2   p1d   n1d   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2 NAND drives the splitter, falls late
XHN1   p1d   n1    s3    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2 NAND drives the splitter, falls late
XHN2   s3    n1d   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2 NAND drives the splitter, falls late
XLP5   e1    p1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, phi1e rises no earlier than phi1
XLP6   e1    p1d   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, phi1e rises no earlier than phi1
XLN5   e1    p1    s4    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, phi1e rises no earlier than phi1
XLN6   s4    p1d   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, phi1e rises no earlier than phi1
* XH3 and XH4 form a NAND with one input tied high that matches XH1 and XH2
* in the phi1 path.
XHP3   p2    n2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the phi1 NAND
XHP4   p2    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the phi1 NAND
XHN3   p2    n2    s5    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the phi1 NAND
XHN4   s5    vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the phi1 NAND

* ----------------------------------------------------------------------------
* Phase drivers
* ----------------------------------------------------------------------------
* Each phase splits into a pass gate and an inverter of equal delay, so the two
* complements cross together after the same three stages.
XATN1  a1    vdd   p1d   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ passes the true phase, matches the splitter inverter
XATP1  a1    vss   p1d   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the true phase, matches the splitter inverter
XASP1  a1b   p1d   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ splitter, fanout 4 into the pre-driver
XASN1  a1b   p1d   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ splitter, fanout 4 into the pre-driver
XAMP1  a2    a1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pre-driver, fanout 4 into the driver
XAMN1  a2    a1    vss   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pre-driver, fanout 4 into the driver
XADP1  phi1  a2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=47 l=0.15 ad=13.63 as=13.63 pd=94.58 ps=94.58  $ 150 ps edge into 250 fF at ss_cold, inverter table
XADN1  phi1  a2    vss   vss  sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58  $ 150 ps edge into 250 fF at ss_cold, inverter table
XAMP2  a2b   a1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pre-driver, fanout 4 into the driver
XAMN2  a2b   a1b   vss   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pre-driver, fanout 4 into the driver
XADP2  phi1b a2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=47 l=0.15 ad=13.63 as=13.63 pd=94.58 ps=94.58  $ 150 ps edge into 250 fF at ss_cold, inverter table
XADN2  phi1b a2b   vss   vss  sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58  $ 150 ps edge into 250 fF at ss_cold, inverter table
XBTN1  b1    vdd   p2    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes the true phase, matches the splitter inverter
XBTP1  b1    vss   p2    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes the true phase, matches the splitter inverter
XBSP1  b1b   p2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ splitter, fanout 4 into the pre-driver
XBSN1  b1b   p2    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ splitter, fanout 4 into the pre-driver
XBMP1  b2    b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ pre-driver, fanout 4 into the driver
XBMN1  b2    b1    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ pre-driver, fanout 4 into the driver
XBDP1  phi2  b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ 150 ps edge into 150 fF at ss_cold, inverter table
XBDN1  phi2  b2    vss   vss  sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 150 ps edge into 150 fF at ss_cold, inverter table
XBMP2  b2b   b1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ pre-driver, fanout 4 into the driver
XBMN2  b2b   b1b   vss   vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ pre-driver, fanout 4 into the driver
XBDP2  phi2b b2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ 150 ps edge into 150 fF at ss_cold, inverter table
XBDN2  phi2b b2b   vss   vss  sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 150 ps edge into 150 fF at ss_cold, inverter table
* e1 has the polarity of phi1eb, and the phi1eb chain is half of phi1e for its
* half load.
XETN1  f1    vdd   e1    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ passes phi1eb, sized for the half chain
XETP1  f1    vss   e1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes phi1eb, sized for the half chain
XESP1  e1i   e1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ splitter, fanout 4 into the pre-driver
XESN1  e1i   e1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ splitter, fanout 4 into the pre-driver
XEMP1  e2    e1i   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pre-driver, fanout 4 into the driver
XEMN1  e2    e1i   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pre-driver, fanout 4 into the driver
XEDP1  phi1e e2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 150 ps edge into 60 fF at ss_cold, inverter table
XEDN1  phi1e e2    vss   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 150 ps edge into 60 fF at ss_cold, inverter table
XFMP1  f2    f1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver, fanout 4 into the driver
XFMN1  f2    f1    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver, fanout 4 into the driver
XFDP1  phi1eb f2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 150 ps edge into 30 fF at ss_cold, inverter table
XFDN1  phi1eb f2    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 150 ps edge into 30 fF at ss_cold, inverter table

.ends clkgen
