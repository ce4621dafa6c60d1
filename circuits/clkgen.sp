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
* In every NAND stack the input that falls first drives the bottom nfet. If
* the top nfet opened first, the bottom one would pull the floating stack
* node to about -0.3 V as it turned off, and the top one would see vdd + 0.3 V
* once the output rose.
XLP1   n1    ckp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLP2   n1    fb2   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLN1   n1    fb2   s1    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLN2   s1    ckp   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLP3   n2    ck1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLP4   n2    fb1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLN3   n2    fb1   s2    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load
XLN4   s2    ck1   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, few fF of load

* ----------------------------------------------------------------------------
* Non-overlap delay
* ----------------------------------------------------------------------------
* Each gap is set by one MOS load cap. The feedback is taken from the loaded
* outputs so the gap holds at the pins whatever their load.
XDGP1  g1    phi1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, pfet edge sets the gap
XDGN1  g1    phi1  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, pfet edge sets the gap
XCG1   vss   g1    vss   vss  sky130_fd_pr__nfet_01v8 w=7.6 l=2 ad=2.204 as=2.204 pd=15.78 ps=15.78  $ 97 fF, 1.07 ns mean gap12 estimate, size_clkgen
XDGP2  g1b   g1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter sharpens the edge
XDGN2  g1b   g1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter sharpens the edge
XDGP3  fb1   g1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, phase 1 released
XDGN3  fb1   g1b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, phase 1 released
XDGP4  g2    phi2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit inverter, pfet edge sets the gap
XDGN4  g2    phi2  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit inverter, pfet edge sets the gap
XCG2   vss   g2    vss   vss  sky130_fd_pr__nfet_01v8 w=3.65 l=2 ad=1.0585 as=1.0585 pd=7.88 ps=7.88  $ 47 fF, 0.85 ns mean gap21 estimate, size_clkgen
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
XDLP3  n1d   l1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ size 4 holds n1d against the p1d NAND kick
XDLN3  n1d   l1b   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 4 holds n1d against the p1d NAND kick
XHP1   p1d   n1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2 NAND drives the splitter, falls late
XHP2   p1d   n1d   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2 NAND drives the splitter, falls late
XHN1   p1d   n1d   s3    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2 NAND drives the splitter, falls late
XHN2   s3    n1    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ size 2 NAND drives the splitter, falls late
XLP5   e1    p1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, phi1e rises no earlier than phi1
XLP6   e1    p1d   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, phi1e rises no earlier than phi1
XLN5   e1    p1d   s4    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, phi1e rises no earlier than phi1
XLN6   s4    p1    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit NAND, phi1e rises no earlier than phi1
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
XATN1  a1    vdd   p1d   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ passes the true phase, matches the splitter inverter
XATP1  a1    vss   p1d   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes the true phase, matches the splitter inverter
XASP1  a1b   p1d   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ splitter, fanout about 4 into the phi1b pre-driver
XASN1  a1b   p1d   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ splitter, fanout about 4 into the phi1b pre-driver
XAMP1  a2    a1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pre-driver, fanout about 4 into the driver
XAMN1  a2    a1    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver, fanout about 4 into the driver
XADP1  phi1  a2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 146 ps edge into 110 fF at ss_cold, size_clkgen
XADN1  phi1  a2    vss   vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ 146 ps edge into 110 fF at ss_cold, size_clkgen
XAMP2  a2b   a1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pre-driver, fanout about 4 into the driver
XAMN2  a2b   a1b   vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pre-driver, fanout about 4 into the driver
XADP2  phi1b a2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 151 ps edge into 191 fF at ss_cold, size_clkgen
XADN2  phi1b a2b   vss   vss  sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58  $ 151 ps edge into 191 fF at ss_cold, size_clkgen
XBTN1  b1    vdd   p2    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ passes the true phase, matches the splitter inverter
XBTP1  b1    vss   p2    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes the true phase, matches the splitter inverter
XBSP1  b1b   p2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ splitter, unit size drives the pre-driver
XBSN1  b1b   p2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ splitter, unit size drives the pre-driver
XBMP1  b2    b1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver, fanout about 4 into the driver
XBMN1  b2    b1    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver, fanout about 4 into the driver
XBDP1  phi2  b2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 132 ps edge into 39 fF at ss_cold, size_clkgen
XBDN1  phi2  b2    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 132 ps edge into 39 fF at ss_cold, size_clkgen
XBMP2  b2b   b1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pre-driver, fanout about 4 into the driver
XBMN2  b2b   b1b   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pre-driver, fanout about 4 into the driver
XBDP2  phi2b b2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ 150 ps edge into 83 fF at ss_cold, size_clkgen
XBDN2  phi2b b2b   vss   vss  sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58  $ 150 ps edge into 83 fF at ss_cold, size_clkgen
* e1 has the polarity of phi1eb, and the phi1eb chain is half of phi1e for its
* half load.
XETN1  f1    vdd   e1    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ passes phi1eb, sized for the half chain
XETP1  f1    vss   e1    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes phi1eb, sized for the half chain
XESP1  e1i   e1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ splitter, fanout 4 into the pre-driver
XESN1  e1i   e1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ splitter, fanout 4 into the pre-driver
XEMP1  e2    e1i   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver, fanout about 4 into the driver
XEMN1  e2    e1i   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver, fanout about 4 into the driver
XEDP1  phi1e e2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 151 ps edge into 61 fF at ss_cold, size_clkgen
XEDN1  phi1e e2    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 151 ps edge into 61 fF at ss_cold, size_clkgen
XFMP1  f2    f1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver, fanout 4 into the driver
XFMN1  f2    f1    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver, fanout 4 into the driver
XFDP1  phi1eb f2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 143 ps edge into 43 fF at ss_cold, size_clkgen
XFDN1  phi1eb f2    vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 143 ps edge into 43 fF at ss_cold, size_clkgen

.ends clkgen
