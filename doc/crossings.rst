.. ---------------------------------------------------------------------------
.. crossings.rst  short benches at the crossings of the specification's ranges
.. ---------------------------------------------------------------------------

=========================
URBOS crossings run
=========================

1. Crossings
============

The sign-off corners move process, supply, temperature and passives
together. The specification's ranges also allow the crossings listed in the
following table, and each was run once, outside CI, with the function,
settling, loop, noise, startup and stress benches on the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 40

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Passives
   * - ss_cold_high_supply
     - ss
     - 1.89 V
     - -40 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ss_hot_low_passives
     - ss
     - 1.71 V
     - 85 C
     - low, against slow transistors
   * - ff_cold_high_passives
     - ff
     - 1.89 V
     - -40 C
     - high, against fast transistors
   * - tt_low_supply
     - tt
     - 1.71 V
     - 27 C
     - typical
   * - tt_high_supply
     - tt
     - 1.89 V
     - 27 C
     - typical

The configuration is signoff/crossings/crossings.toml and `make crossings`
runs it. Its rows repeat the limits of the specification and of the
project's own rows. The sampling core is simulated as its schematic there,
with the other blocks, because the crossings configuration has no layout
key.

2. Results
==========

The crossings run was made with `make crossings` on the tree committed as
daff866, outside CI, with every block as its schematic netlist. The
following table is printed by doc/crossings_table.py from that run.

================== =========== =================== ================= =================== ===================== ============== ==============
Row                Limit       ss_cold_high_supply ff_hot_low_supply ss_hot_low_passives ff_cold_high_passives tt_low_supply  tt_high_supply
================== =========== =================== ================= =================== ===================== ============== ==============
function           max 16 mV   0.1623              3.204             0.5609              0.2547                0.3669         0.3092
x_common_mode      max 100 mV  64.45               73.66             83.6                65.74                 74.01          73.15
output_common_mode max 30 mV   18.06               10.29             15.52               18.3                  19.02          15.94
settling           max 0.75 mV 0.023               0.416             0.0454              0.0224                0.0267         0.0239
phase_margin       min 55 deg  73.21               59.73             59.3                75.43                 67.27          67.14
cm_phase_margin    min 45 deg  90.03               82.75             74.93               92.68                 83.13          86.26
noise              max 250 uV  281 (missed)        389.1 (missed)    389.9 (missed)      288.8 (missed)        335.1 (missed) 337.1 (missed)
startup            max 16 mV   1.153               5.745             8.658               3.242                 3.913          3.736
switch_stress      max 1.98 V  1.979               1.78              1.778               1.98 (missed)         1.788          1.973
================== =========== =================== ================= =================== ===================== ============== ==============

3. Cases found
==============

The run found two cases, and both are listed in signoff/pending.

- Noise misses the specification's 250 uV at every crossing (281 to
  390 uV), as it does at the sign-off corners. It is the open noise row,
  whose attempts are in the design notes (section 2.4).
- The stress bench read 1.9802 V from drain to source of the OTA's
  output pfets XM4 and XM6 at ff_cold_high_passives (ff, 1.89 V, -40 C,
  high passives), 0.2 mV over 1.98 V, in the first periods of the DC case
  while the outputs settle from the operating point. It is not mended yet.

Every other row held at every crossing. The tightest were the phase margin
at ss_hot_low_passives (59.3 degrees against 55), the settling error at
ff_hot_low_supply (0.416 mV against 0.75 mV) and the X common mode at
ss_hot_low_passives (83.6 mV against 100 mV).

4. Timing and the fast hot crossing
===================================

The timing bench (benches/timing.sp) was run at ff_hot_low_supply with
every block as its schematic netlist, through a scratch configuration on
the tree of 1fe818b with the bench added. Its figures are listed in the
following table beside its project rows.

===================== =========== =================
Row                   Limit       ff_hot_low_supply
===================== =========== =================
clock_gap_min         min 0.4 ns  0.625
clock_gap_max         max 1.2 ns  1.391
early_phase_lead      min 0.3 ns  0.850
hold_window           min 22 ns   23.28
boosted_gate_settling max 1 mV    0.955
phi2_fall_after_clk   reported    0.291 ns
===================== =========== =================

The gap bound of 1.2 ns is set for the slow corners only; at this crossing
the gap is as long as at tt (1.71 ns), and no window closes. The function
error of 3.2 mV and the settling error of 0.42 mV that the run at daff866
read here, ten times the other crossings, therefore did not come from the
clock but from the OTA's DC loop gain, 45.5 dB at ff, 1.71 V, 85 C and
45.7 dB at ff, 1.89 V, 85 C against 62.2 dB at ff_cold (loop bench,
schematic runs on the tree of 1fe818b). With the pair's bulk on its tail
its \|Vth\| fell to 0.21 V there, and the pair and its cascode on a fixed vbc
shared 0.39 V, less than their two saturation voltages.

The pair's bulk is now on vdd and vbc is 3/17 of vdd (URBOS design notes,
section 2.12), and the fast and hot corners at both supply ends are part of
CI in signoff/fast_hot.toml, whose gain, settling, noise and loop rows are
judged on the extracted core. At ff_hot_low_supply the crossing's benches
read the figures of section 6.

5. Noise and stress with the quiet OTA and the booster well switches
=====================================================================

The noise and stress benches were run again at every crossing with the
quiet OTA and the booster well switches (`signoff sim` through
signoff/crossings/crossings.toml on the tree of 8f22699, every block as its
schematic netlist). The crossings configuration now holds the project's
junction_forward_bias row as well. The figures are listed in the following
table.

===================== ============ =================== ================= =================== ===================== ============= ==============
Row                   Limit        ss_cold_high_supply ff_hot_low_supply ss_hot_low_passives ff_cold_high_passives tt_low_supply tt_high_supply
===================== ============ =================== ================= =================== ===================== ============= ==============
noise                 max 250 uV   182.8               see section 6     see section 6       182.6                 230.1         227.5
switch_stress         max 1.98 V   1.9835 (missed)     1.779             1.777               1.9674                1.783         1.9706
junction_forward_bias max 0.4 V    0.4109 (missed)     0.3634            0.2557              0.3105                0.2666        0.2858
===================== ============ =================== ================= =================== ===================== ============= ==============

The case below stays open and is listed in signoff/pending. The noise at
ff_hot_low_supply and ss_hot_low_passives is given in section 6.

- At ss_cold_high_supply (ss, 1.89 V, -40 C) the output reset's booster
  well sits 0.41 V under vdd in steady operation, so XMCH's p+ at vdd is
  forward biased by 0.411 V. That booster's top falls under vdd in every
  off phase and pulls the well down through the junctions on top, and XMWV
  restores it only in weak inversion. With XMWV and XMWS doubled to 6 um
  the bench read 0.450 V, because their gates on top couple the well to it
  further. The worst 1.8 V device there is the Vds of the clock
  generator's nfet xinn2, 1.9835 V in the supply-ramp case.

The case of section 3 at ff_cold_high_passives now reads 1.9674 V and
holds.

6. The OTA after the fast and hot repair
========================================

The benches of the crossings configuration were run again at
ff_hot_low_supply, and the noise bench at ss_hot_low_passives, on the tree
of 325652d (`signoff sim` through signoff/crossings/crossings.toml, every
block as its schematic netlist): the input pair's bulk on vdd, vbc at 3/17
of vdd, Cc 4.45 pF with one 91 ohm Rz a side, and the settling bench that
steps after eight periods of steady sampling. The noise bench trims each
boosted gate's feed to its leakage, so it runs at ff and 85 C. The figures
are listed in the following table.

===================== ============ ================= ===================
Row                   Limit        ff_hot_low_supply ss_hot_low_passives
===================== ============ ================= ===================
function              max 16 mV    1.4668            not run
x_common_mode         max 100 mV   60.55             not run
output_common_mode    max 30 mV    7.53              not run
settling              max 0.75 mV  0.1253            not run
phase_margin          min 55 deg   67.7              not run
cm_phase_margin       min 45 deg   95.18             not run
noise                 max 250 uV   272.89 (missed)   275.37 (missed)
startup               max 16 mV    3.1816            not run
switch_stress         max 1.98 V   1.8231            not run
junction_forward_bias max 0.4 V    0.3612            not run
===================== ============ ================= ===================

Noise misses at both crossings. The top-plate term is 167 uV at both, set
by the low MIM corner on the 1 pF capacitors, and the hold term is 208 uV.
A larger Miller capacitor lowered it, but was bounded by the settling row
and undone for the model's agreement (URBOS design notes, section 2.12).
Both misses stand in signoff/pending.
