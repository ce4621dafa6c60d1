* ----------------------------------------------------------------------------
* stage_load.sp  next-stage load for the testbenches
* ----------------------------------------------------------------------------
* One side of the first 1.5-bit stage: its 1 pF sampling capacitor and one
* input device of each of two StrongARM comparators. The comparator drains
* sit precharged at vdd and the sources on vss, so each gate shows its
* saturated channel capacitance.

.subckt stage_load in vdd vss
XC   in vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF with the kit's 0.15 um edge growth
XMA vdd in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ comparator A input, 1 um/0.15 um
XMB vdd in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ comparator B input, 1 um/0.15 um
.ends stage_load
