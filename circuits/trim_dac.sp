* ----------------------------------------------------------------------------
* trim_dac.sp  6-bit binary current trim DAC, 64 units
* ----------------------------------------------------------------------------
* Written by design/size_trim_dac.py --netlist.
* Code k steers k units to trimp and 63 - k units plus the fixed unit to
* trimn, so code 32 is balanced and one code moves two units.

.subckt trim_dac trim5 trim4 trim3 trim2 trim1 trim0 itrim trimp trimn vdd vss

* bit 0
XI0N nb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum size
XI0P nb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, twice the nfet
XS0P trimp nb0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, minimum length, 16 uA at most
XS0N trimn trim0 s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, as XS0P
XU0_0 s0 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code

* bit 1
XI1N nb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum size
XI1P nb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, twice the nfet
XS1P trimp nb1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, minimum length, 16 uA at most
XS1N trimn trim1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, as XS1P
XU1_0 s1 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU1_1 s1 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code

* bit 2
XI2N nb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum size
XI2P nb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, twice the nfet
XS2P trimp nb2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, minimum length, 16 uA at most
XS2N trimn trim2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, as XS2P
XU2_0 s2 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU2_1 s2 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU2_2 s2 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU2_3 s2 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code

* bit 3
XI3N nb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum size
XI3P nb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, twice the nfet
XS3P trimp nb3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, minimum length, 16 uA at most
XS3N trimn trim3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, as XS3P
XU3_0 s3 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU3_1 s3 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU3_2 s3 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU3_3 s3 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU3_4 s3 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU3_5 s3 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU3_6 s3 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU3_7 s3 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code

* bit 4
XI4N nb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum size
XI4P nb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, twice the nfet
XS4P trimp nb4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, minimum length, 16 uA at most
XS4N trimn trim4 s4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, as XS4P
XU4_0 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_1 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_2 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_3 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_4 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_5 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_6 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_7 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_8 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_9 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_10 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_11 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_12 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_13 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_14 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU4_15 s4 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code

* bit 5
XI5N nb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static select, minimum size
XI5P nb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static select, twice the nfet
XS5P trimp nb5 s5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, minimum length, 16 uA at most
XS5N trimn trim5 s5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering, as XS5P
XU5_0 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_1 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_2 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_3 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_4 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_5 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_6 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_7 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_8 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_9 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_10 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_11 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_12 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_13 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_14 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_15 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_16 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_17 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_18 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_19 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_20 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_21 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_22 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_23 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_24 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_25 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_26 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_27 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_28 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_29 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_30 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code
XU5_31 s5 itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit 0.51 uA at gm/ID 8, 0.75 mV a code

* fixed unit
XUF trimn itrim vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=4 ad=0.3074 as=0.3074 pd=2.7 ps=2.7  $ unit, balances code 32

.ends trim_dac
