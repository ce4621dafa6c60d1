* ----------------------------------------------------------------------------
* ota.sp  PMOS-input two-stage fully differential OTA
* ----------------------------------------------------------------------------
* The trim DAC's currents land on the first-stage outputs: the DAC's trimp
* on firstn and its trimn on firstp.
.subckt ota inp inn outp outn cmc firstn firstp phi1 phi1b vbp vbc vdd vss

* tail and input pair
* The pair's bulk is on vdd. At ff and 85 C its |Vth| falls to 0.21 V with
* the bulk on the tail, and the pair and cascode then share 0.39 V, less
* than their two saturation voltages. The body effect adds 0.18 V there and
* least where the tail sits highest (0.08 V at ss, -40 C).
XT    tail   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=384 l=0.5 ad=111.4 as=111.4 pd=768.6 ps=768.6  $ 48 units of 20 uA, gm1 3.22 mS at ss_hot
XP1   cpp    inp   tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6  $ 1.72 mV rms, Cgg 379 fF at ss_hot
XP2   cpn    inn   tail  vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6  $ matches XP1

* pmos cascodes
XC1   firstp vbc   cpp   tail sky130_fd_pr__pfet_01v8_lvt w=680 l=0.75 ad=197.2 as=197.2 pd=1360.58 ps=1360.58  $ gm/ID 11 at 480 uA, short for less gate capacitance at cpp
XC2   firstn vbc   cpn   tail sky130_fd_pr__pfet_01v8_lvt w=680 l=0.75 ad=197.2 as=197.2 pd=1360.58 ps=1360.58  $ matches XC1

* degenerated loads
* The loads' channel noise is 2 x 4kT gm, so each sits on 130 ohm of poly,
* which carries most of its noise current at 4kT/R. No nmos cascodes: the
* pmos cascodes keep firstp under about 0.7 V, and the degeneration takes
* the headroom a cascode would need.
XL1   firstp cms   sl1   vss  sky130_fd_pr__nfet_01v8_lvt w=277 l=1 ad=80.33 as=80.33 pd=554.6 ps=554.6  $ gm/ID 14.5 at 496 uA
XL2   firstn cms   sl2   vss  sky130_fd_pr__nfet_01v8_lvt w=277 l=1 ad=80.33 as=80.33 pd=554.6 ps=554.6  $ matches XL1
XRS1  sl1    vss   vss  sky130_fd_pr__res_high_po_5p73 l=1.1  $ 130 ohm, 65 mV at 496 uA
XRS2  sl2    vss   vss  sky130_fd_pr__res_high_po_5p73 l=1.1  $ matches XRS1

* first-stage common-mode sense
XR1   firstp cms   vss   sky130_fd_pr__res_high_po_0p35 l=502  $ 500 kohm, far above the degenerated loads' output resistance
XR2   firstn cms   vss   sky130_fd_pr__res_high_po_0p35 l=502  $ matches XR1
XCF1  firstp cms         sky130_fd_pr__cap_mim_m3_1 w=10.91 l=10.91  $ zero at 1.3 MHz with XR1
XCF2  firstn cms         sky130_fd_pr__cap_mim_m3_1 w=10.91 l=10.91  $ matches XCF1

* first-stage reset
* Each dummy is half of XS and takes the other half of its channel charge.
XS    firstp phi1  firstn vss  sky130_fd_pr__nfet_01v8     w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ reset product 0.038 at ss_cold, limit 0.05
XSD1  firstp phi1b firstp vss  sky130_fd_pr__nfet_01v8     w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ half of XS
XSD2  firstn phi1b firstn vss  sky130_fd_pr__nfet_01v8     w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ half of XS

* second stage
* The drivers are copies of XL1 and XL2 at the same current, with their
* sources joined on two of the loads' resistors in parallel: the same drop
* at the same density, so their current follows the loads at every corner
* and cmc only trims the difference. The shared resistor degenerates the
* common mode alone and leaves the differential gm2 whole.
XM1   outp   firstp sm   vss  sky130_fd_pr__nfet_01v8_lvt w=277 l=1 ad=80.33 as=80.33 pd=554.6 ps=554.6  $ copy of XL1 at the same current
XM2   outn   firstn sm   vss  sky130_fd_pr__nfet_01v8_lvt w=277 l=1 ad=80.33 as=80.33 pd=554.6 ps=554.6  $ copy of XL2
XRC1  sm     vss   vss  sky130_fd_pr__res_high_po_5p73 l=1.1  $ as XRS1, two in parallel carry both drivers
XRC2  sm     vss   vss  sky130_fd_pr__res_high_po_5p73 l=1.1  $ as XRC1
XM3   outp   cmc   vdd   vdd  sky130_fd_pr__pfet_01v8     w=104 l=0.5 ad=30.16 as=30.16 pd=208.6 ps=208.6  $ 13 units, the larger part of the drivers' 25 on cmc
XM5   outp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6  $ 12 units, 500 uA a side with XM3
XM4   outn   cmc   vdd   vdd  sky130_fd_pr__pfet_01v8     w=104 l=0.5 ad=30.16 as=30.16 pd=208.6 ps=208.6  $ as XM3
XM6   outn   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=96 l=0.5 ad=27.84 as=27.84 pd=192.6 ps=192.6  $ as XM5

* miller compensation
* A larger Rz lets the drivers' noise reach the outputs over a wider band
* (hold noise 187, 199 and 223 uV at 200, 300 and 450 ohm, Cc 3.9 pF), and
* a lower phase margin settles sooner within the hold (0.44 mV at 200 ohm,
* 0.13 mV at 125 ohm), so Rz sits under 1/gm2: the right-half-plane zero
* it leaves is above 400 MHz, ten times the crossover.
XRZ1  firstp zp    vss   sky130_fd_pr__res_high_po_5p73 l=0.4  $ 91 ohm, 0.55/gm2 at ss_hot
XRZ2  firstn zn    vss   sky130_fd_pr__res_high_po_5p73 l=0.4  $ matches XRZ1
XCC1  zp    outp         sky130_fd_pr__cap_mim_m3_1 w=47 l=47  $ 4.45 pF, crossover near 35 MHz at ss_hot for the hold noise
XCC2  zn    outn         sky130_fd_pr__cap_mim_m3_1 w=47 l=47  $ matches XCC1
.ends
