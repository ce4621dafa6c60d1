* ----------------------------------------------------------------------------
* cmfb.sp  switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* The switches are lvt transmission gates, not boosted gates: they move only
* 100 fF, and an lvt gate stays under 11 kohm from 0.3 to 1.5 V at ss_cold,
* where a standard gate opens to 314 kohm at 0.9 V.

.subckt cmfb outp outn vcm vbcm cmc phi1 phi1b phi2 phi2b vdd vss

* sense capacitors
XCSP outp cmc sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 100 fF, the whole budget, a third of an output CM move reaches cmc
XCSN outn cmc sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ 100 fF, matches XCSP

* refresh capacitors
XCRP rpt rpb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ equal to sense, output load 2x100 fF in phi2
XCRN rnt rnb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92  $ equal to sense

* phi1: refresh capacitors to vcm and vbcm
XN1P rpt phi1 vcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt gate, 10.4 kohm worst at ss_cold
XP1P rpt phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt pfet minimum L, conducts above 0.9 V
XN2P rpb phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1P
XP2P rpb phi1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XP1P
XN1N rnt phi1 vcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1P
XP1N rnt phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XP1P
XN2N rnb phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1P
XP2N rnb phi1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XP1P

* phi2: refresh capacitors beside the sense capacitors
* Half-size dummies take back the output-side gates' channel charge. With
* the outputs near vss after a supply ramp only the nfet conducts, and its
* charge pulled the floating refresh plate to -0.09 V, 2.01 V under phi1b.
XN3P rpt phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1P, output swings 0.5 to 1.3 V
XP3P rpt phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XP1P
XDN3P rpt phi2b rpt vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XN3P
XDP3P rpt phi2 rpt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of XP3P
XN4P rpb phi2 cmc  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1P
XP4P rpb phi2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XP1P
XN3N rnt phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1P
XP3N rnt phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XP1P
XDN3N rnt phi2b rnt vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XN3N
XDP3N rnt phi2 rnt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of XP3N
XN4N rnb phi2 cmc  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1P
XP4N rnb phi2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XP1P

.ends cmfb
