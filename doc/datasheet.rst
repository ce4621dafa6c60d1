.. ---------------------------------------------------------------------------
.. datasheet.rst  URBOS sample-and-hold front end datasheet
.. ---------------------------------------------------------------------------

===========================================================
URBOS bootstrapped sample-and-hold front end, SKY130, 1.8 V
===========================================================

1. Description
==============

URBOS samples a single-ended pixel-chain signal of 0.1 to 1.7 V at 20 MS/s
and holds Vin - Vcm as a differential voltage around a 0.9 V common mode for
the first 1.5-bit stage of a pipeline ADC. It is transistor-level IP in the
SKY130 kit, supplied as SPICE netlists, a drawn and extracted core, and a
real-number SystemVerilog model. Every netlist is hand-written except the
trim DAC's, which design/size_trim_dac.py writes from its sizes.

The input is sampled onto the bottom plate of a 1 pF capacitor through a
bootstrapped NMOS switch, whose gate follows the input with a constant
gate-source voltage. The reference Vcm is sampled onto a matched capacitor on
the other side. The top plates are held at the OTA's input common mode by
early switches with half-size dummies, and the falling edge of the early
phase (phi1e) is the sampling instant, so the input switches' turn-off does
not reach the sample. In hold, a boosted switch shorts the two bottom plates,
the charge moves onto two 1 pF hold capacitors, and a two-stage fully
differential OTA with Miller compensation, nulling resistors and a
first-stage reset drives the held difference. Switched-capacitor common-mode
feedback, bias mirrors from a 20 uA reference, a three-phase non-overlapping
clock generator and a 6-bit offset trim DAC complete the IP.

The features are as follows:

* single-ended to differential sampling with equal sampling and hold
  capacitors, gain 1
* SFDR of at least 64 dB at 9.0625 MHz with the core extracted, at every
  corner
* 6-bit offset trim with a two-code trim procedure
* 4.2 mW at 1.8 V and 27 C
* core of 197.6 x 187.7 um, 16 MIM units in a common-centroid array

2. Pins
=======

The pins are listed in the following table. Levels are at the pin.

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 40

   * - Pin
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - decouple with 100 pF at the pins
   * - vin
     - input
     - 0.1 to 1.7 V
     - characterized from a 200 ohm source
   * - vcm
     - input
     - 0.9 V
     - input reference and output common mode, 50 ohm source with 10 pF
   * - vicm
     - input
     - 0.5 V
     - OTA input common mode, 50 ohm source with 10 pF
   * - clk
     - input
     - CMOS, 20 MHz, 50 % duty
     - high for track, low for hold
   * - ibias
     - input
     - 20 uA sourced into the pin
     - bias reference
   * - trim5 to trim0
     - input
     - static CMOS
     - offset binary, code 32 is mid-scale
   * - outp, outn
     - output
     - 0.9 V +/- 0.4 V each
     - drive 1 pF and two comparator inputs per side

3. Absolute maximum ratings
===========================

Every device of the IP must stay within the ratings in the following table,
which are the SKY130 kit's device ratings that the design relies on and the
project's limits taken from them. The stress bench (benches/stress.sp) checks
every device of the whole circuit against them at a full-scale DC input of
1.7 V, at the peaks of a 1.5 Vpp sine and through a supply ramp from 0 V with
the clock running. The last column gives its worst figure over the four
corners in the sign-off run at 325652d (sh_core extracted, other blocks
schematic).

.. list-table::
   :header-rows: 1
   :widths: 36 10 28 26

   * - Quantity
     - Rating
     - Origin
     - Worst in the stress bench
   * - abs(Vgs), abs(Vgd) and abs(Vds) of a 1.8 V device (nfet_01v8,
       pfet_01v8 and their lvt forms), and abs(Vgb) while it is off
     - 1.98 V
     - project row switch_stress, from the kit's 1.8 V devices
     - 1.967 V at ff_cold (Vds of an nfet of the clock generator)
   * - abs(Vgs), abs(Vgd) and abs(Vgb) of a 5 V device (nfet_g5v0d10v5,
       pfet_g5v0d10v5, in the boosters)
     - 5.0 V
     - kit rating, as the device name gives it
     - 3.34 V at ff_cold
   * - abs(Vds) of a 5 V device
     - 10.5 V
     - kit rating, as the device name gives it
     - 3.07 V at ff_cold
   * - Forward bias of any source or drain junction to its bulk or well
     - 0.4 V
     - project row junction_forward_bias
     - 0.385 V at ss_cold, in the supply ramp

The stress bench drives the pins only within their operating ranges (supply
up to 1.89 V, vin from 0.15 to 1.7 V, vcm at 0.9 V, vicm at 0.5 V, clk and
trim between vss and vdd, 20 uA into ibias), and no run goes beyond them, so
these ranges are also the limits within which the ratings are shown to hold.
At 1.89 V and ff_cold the worst 1.8 V device comes within 13 mV of its
rating, so the supply must not exceed 1.89 V.

4. Operating conditions
=======================

The IP is characterized under the conditions in the following table. Its
sign-off corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C, high
passives), ss_cold (1.71 V, -40 C, high passives) and ff_cold (1.89 V, -40 C,
low passives).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply voltage
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Sample rate
     -
     - 20 MS/s
     -
   * - Clock edges
     -
     - 200 ps
     -
   * - Input range (full scale 1.5 Vpp for the SFDR row)
     - 0.1 V
     -
     - 1.7 V
   * - Load per output
     -
     - 1 pF and two 1 um / 0.15 um comparator inputs
     -

5. Timing
=========

Track lasts while clk is high and hold while it is low. The phase edges
after the clk rising edge at tt are listed in the following table, as the
model bench read them from the core and clock generator in the sign-off run at
325652d (extracted core). The
hold ends just after the next clk rising edge, and the next stage must take
its sample before then.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Edge
     - After clk rising
     - Source
   * - phi1e rising, track begins
     - 1.07 ns
     - extracted, tt
   * - phi1e falling, sampling instant
     - 25.50 ns
     - extracted, tt
   * - phi2 rising, hold begins
     - 27.17 ns
     - extracted, tt
   * - held output read, 0.2 ns before phi2 falls
     - 50.12 ns
     - extracted, tt

The clock generator derives the phases from clk alone, and each switch
turns on and off at its gate, after its booster where it has one. The
architecture sets budgets for the gaps at the switch gates from the end of
phase 1 (phi1, phi1e) to the start of phase 2 (phi2) and back, for the lead
of phi1e over the input switches, for the hold window and for the settling
of the boosted gates. The timing bench (benches/timing.sp) measures them on
the whole circuit at both ends of the input range. Its last row gives the
time from clk rising to phi2 falling, before which the next stage must have
taken its sample.

.. include:: datasheet_timing.rst

6. Pin loads
============

The loads that the pins present are given in the following table, measured
by benches/pin_loads.sp in the `signoff sim doc/pin_loads.toml pin_loads`
runs on 325652d at each corner (sh_core extracted, other blocks schematic).
The pins are driven as in the characterization: vin from 200 ohm, vcm and
vicm from 50 ohm with 10 pF at the pin, clk from 50 ohm and trim from
1 kohm. Each charge is the net charge drawn from the pin's source over the
sixth period at a DC input, from settled outputs, and a charge of 1 pC a
period is 20 uA on average. A capacitance is the charge of one edge divided
by the swing. trim0 and trim5 stand for the six trim bits, which load their
pins alike.

.. include:: datasheet_pin_loads.rst

vin feeds the input switch and its booster. In hold the short joins the two
sampling bottom plates, and at tt bp_p ends hold at 0.46, 0.82 and 1.18 V
for inputs of 0.15, 0.9 and 1.65 V. At the start of track vin recharges
bp_p through the input switch and raises the booster's bottom plate from
vss to vin. With Cs at its 1 pF, the sampling capacitor takes about
-0.32, 0.06 and 0.45 pC of the charge a period at tt (figures of the run
on 94254d5) and the booster the rest, about 0.01, 0.19 and 0.34 pC, mostly
the junctions and gates on its bottom plate. At 0.15 V the plate returns
more charge than the booster takes, so the pin gives charge back to its
source. The current peaks at the start of track, and through the 200 ohm
source it pulls vin down by up to 0.36 V (ff_cold, 1.65 V input). vin
recovers within the first few nanoseconds of track, as the timing diagram
of section 5 shows, and a source must likewise let vin settle within track.

vcm feeds its own switch and booster in the same way, and the CMFB's
reference. vicm feeds the top-plate reset and the boosters of the short and
the output reset, and its charge moves by under 0.01 pC with the input
level. ibias is the drain of a diode-connected nfet to vss. outp and outn
drive the next stage's 1 pF sampling capacitor and two comparator inputs
(nfet_01v8, 1 um by 0.15 um) per side, modelled by circuits/stage_load.sp
with 30 fF of estimated wiring, and no other output load was characterized.

7. Electrical characteristics
=============================

Each row of the specification is judged at every corner unless its
conditions say otherwise. The noise row is an estimate from .noise of the
hold and track phases plus the analytic kT/C of the top plates, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. The tables name the run that made each figure.

.. include:: datasheet_results.rst

The tables above come from the sign-off run at 325652d, with the core
extracted and the other blocks as schematics, and from the model's long
records made with that run's parameters. The rows were judged at these
corners:

* the four sign-off corners (tt, ss_hot, ss_cold and ff_cold) and 20
  mismatch samples at tt (signoff/urbos.toml): every row is met;
* ff at 85 C with the fast passives, at 1.71 and 1.89 V
  (signoff/fast_hot.toml): gain error, settling and the loop's margins are
  met, and the noise estimate misses, at 268.43 and 270.24 uV against
  250 uV at 1.89 and 1.71 V. The front end thus does not meet its noise
  row with fast transistors at 85 C, and the miss stands in
  signoff/pending;
* six crossings of process, supply, temperature and passives that the
  corners above leave out (doc/crossings.rst, schematic core, outside CI):
  the noise estimate misses at ff, 85 C, 1.71 V (272.89 uV) and at ss,
  85 C with the low passives (275.37 uV), and at ss, 1.89 V, -40 C a clock
  generator nfet sees 1.9835 V in the supply ramp against its 1.98 V rating
  and the output reset's booster 0.411 V of forward bias against 0.4 V
  (run on 8f22699). These items stand in signoff/pending.

The core's schematic has not been run through every row since the faster
booster.

8. Typical performance
======================

The figures below are drawn by doc/datasheet_plots.py from the outputs of
the sign-off run at 325652d, with sh_core extracted and the other blocks as
schematics, except the sweep, which is a model figure.

.. figure:: datasheet_spectrum.png

   Spectrum of the 64 held samples at 9.0625 MHz at the worst corner.

.. figure:: datasheet_settling.png

   Differential output and its settling error after a full-scale step, tt.

.. figure:: datasheet_offset.png

   Untrimmed and trimmed output offset over 20 mismatch samples, tt.

.. figure:: datasheet_corners.png

   SFDR and output noise estimate at each corner and temperature.

.. figure:: datasheet_sweep.png

   SFDR with the noise off and SNDR with it on, of 4096-point records
   against input frequency and amplitude, model figures.

9. Offset trim
==============

The trim word trim[5:0] is offset binary and is read statically. Code k
steers k units of the trim DAC (0.51 uA each) into the OTA's first-stage
output trimp and 63 - k units plus one fixed unit into trimn, so code 32
balances the two sides and each code step moves the difference by two
units. The held output offset at mid-scale input against the code is given
in the following table for the circuit without mismatch, from
benches/trim_codes.sp (`signoff sim doc/pin_loads.toml trim_codes --corner
tt`, on 325652d, sh_core extracted, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Code
     - 0
     - 16
     - 32
     - 48
     - 63
   * - Output offset at tt (mV)
     - -25.45
     - -12.89
     - -0.37
     - +12.18
     - +23.96

The offset moves by 0.784 mV a code, evenly over the word, and spans
49.4 mV from code 0 to code 63. Over 20 mismatch samples at tt, the largest
untrimmed offset and the fewest codes that a sample keeps to either end of
the word after trim are the rows offset_untrimmed and trim_range of
section 7.

The trim is found with the IP running at mid-scale input (vin at vcm) as
follows:

1. Set code 16 and read the held offset (outp - outn at the end of hold).
2. Set code 48 and read it again.
3. Take the code where the straight line through the two readings crosses
   zero, rounded to the nearest code and kept within 0 to 63.
4. Set that code and read the offset once more to confirm it.

The trim bench (urbos/trim.py) runs this procedure over 20 mismatch
samples at tt, and the largest residual offset it leaves is the row
offset_trimmed of section 7. The trim is made at one temperature. How far
the trimmed offset moves from 27 C to -40 C or 85 C is the stretch row
offset_drift of section 7.

10. Power-up sequence
=====================

The IP has no enable or reset pin, and its common-mode feedback is a
switched-capacitor loop that settles only while the clock runs. At power-up
the following must hold:

* clk runs from the start of the supply ramp, its high level following the
  supply
* the 20 uA bias current flows into ibias from the start of the ramp
* vcm and vicm rise in proportion to the supply and reach 0.9 and 0.5 V
  with it, as the benches' references do
* the trim word follows the supply
* the supply rises from 0 V in no less than 1 us; faster ramps need more
  samples discarded and forward-bias a booster well beyond its rating

The start-up bench ramps the supply from 0 V in 1 us with clk at full
swing from the start, and the stress bench's supply-ramp case does so in
400 ns with clk following the supply. The figures below come from both
benches in the sign-off run at 325652d (sh_core extracted, other blocks
schematic). 1 us after the ramp the held output is within 16 mV of its
ideal value and the output common mode within 16 mV of vcm at every corner
(row startup, 4.11 to 6.55 mV). Counting the holds that follow the end of
the ramp, the output common mode stays within 16 mV of vcm from the 8th,
6th, 6th and 9th hold at tt, ss_hot, ss_cold and ff_cold, and the held
output within 16 mV of its ideal value from the 1st, 1st, 4th and 1st
(doc/startup_settling.py on the same run). The first nine samples after the
supply reaches its level must therefore be discarded. Through the ramp
every device stays within the ratings of section 3 (at most 1.962 V on a
1.8 V device at ff_cold and 0.385 V of junction forward bias at ss_cold,
in the same run).

A clock that starts long after the supply has settled finds the output
common mode wherever leakage left it, as at an operating point (0.05 V at
ff_cold). The loop then halves the error each period and comes within
30 mV of vcm after six periods, and in the first periods a 1.8 V device
can see up to 1.99 V for under a nanosecond, over its 1.98 V rating (URBOS
design notes, section 2.11). The clock must therefore run from the start of
the supply ramp.

11. Real-number model
=====================

model/urbos_sha.sv is a real-number SystemVerilog model of the whole front
end, run in Verilator (`make model`) by model/harness.cpp, which reads an
input record and writes the held samples. It tracks the input through a
first-order lag whose time constant follows the input (the bootstrapped
switch's on-resistance with the source and Cs), samples at the falling edge
of phi1e, applies the static sampling transfer, solves the charge equation
with Cs/Ch, the feedback factor and the OTA's input against its output, and
settles the output through a two-pole loop with slewing. A seeded Gaussian
source adds the sampled noise.

The model bench (urbos/model_fit.py, bench model of signoff/urbos.toml)
takes each parameter from a block run at the corner it runs at: the input
switch's lag against input from the on-resistance bench on the extracted
core, the static transfer, the sampling-edge terms (including a term in the
square of the input slope from the early switches' drop), the input during
hold and the clock windows from the core and the clock generator on an
ideal hold amplifier, and the OTA's transfer over its output swing,
feedback factor, loop, slew and slow settling tail from the OTA, CMFB, bias
and trim DAC on the core's capacitors with ideal switches. The whole
circuit is run only for the comparison, the sfdr bench's record on the
model and on the transistors, and the bench takes 500 to 537 s a corner.
The specification's model_agreement row holds the two SFDRs within 3 dB at
every corner. In the sign-off run at 325652d it reads 1.25, 0.64, 2.03 and
0.69 dB at tt, ss_hot, ss_cold and ff_cold, and is met. The whole circuit
removes in hold part of the second-order charge that the sampling edge
leaves, with a top-plate common mode that moves with the square of the
input, which neither block fixture reproduces (URBOS design notes,
section 5.9); with the present OTA this no longer shows as a difference.
The model's noise parameter holds the top plates' kT/C alone,
so the long records' SNDR with noise on reads high. The model's figures and
the long records of the long-record report are model figures.

12. Layout
==========

The core (sh_core) is drawn by layout/sh_core.py with gdstk and is clean in
Magic DRC and matches in netgen LVS (`signoff run signoff/sh_core.toml`). The
16 units of 250 fF sit in a 4 x 4 array inside a ring of 20 dummies, placed
so that the four units of each capacitor share the array's centroid, with the
top plates on met4. The bootstrapped switches sit on the input side and the
early switches on the OTA side. The core measures 197.6 x 187.7 um. Every row
of section 7 was simulated with this core extracted (capacitance only).

.. figure:: sh_core_layout.png

   Layout of sh_core, drawn by layout/plot.py from build/gds/sh_core.gds.

13. Views and deliverables
==========================

The IP is delivered as the files in the following table. Only sh_core is
drawn. The other blocks are netlists, and every figure in this datasheet
simulates them as schematics, with the wire loads estimated in
circuits/urbos_sha.sp.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - File
     - Content and use
   * - circuits/urbos_sha.sp
     - Top level (urbos_sha) with the pins of section 2, and urbos_front,
       which brings out both loops for the loop and noise testbenches. The
       netlist to instantiate.
   * - circuits/sh_core.sp, bootstrap_switch.sp, ota.sp, cmfb.sp, bias.sp,
       clkgen.sp, trim_dac.sp
     - One SPICE subcircuit per block with SKY130 devices and junction
       areas. trim_dac.sp is written by design/size_trim_dac.py.
   * - build/gds/sh_core.gds
     - Drawn core, top cell sh_core, labelled at its ports. It is generated
       by `make layout` (layout/sh_core.py, gdstk) from the core's netlists
       and is not kept in the repository.
   * - Extracted sh_core netlist
     - Written by the sign-off flow (Magic, capacitance only) into the run
       folder as netlists/sh_core.spice, for example
       build/signoff/urbos/netlists/sh_core.spice. Every electrical figure
       of the extracted core uses it.
   * - model/urbos_sha.sv, model/harness.cpp
     - Real-number SystemVerilog model and its Verilator harness (`make
       model`), for system simulation (section 11).
   * - circuits/stage_load.sp, benches/
     - The next-stage load and the testbenches with their post scripts, to
       repeat the characterization with `signoff sim` or `signoff run`.
   * - signoff/urbos.toml, signoff/sh_core.toml
     - Sign-off configurations of the front end and of the drawn core (DRC,
       LVS, extraction and the input switch's on-resistance).
   * - doc/
     - This datasheet, the design notes, the design review findings, the
       crossings and long-record reports, and the scripts that make their
       tables and figures.

14. Changes from the published design
=====================================

URBOS ports the S/H stage of "A 10bit 50MS/s Pipeline ADC Design for a
Million Pixels Level CMOS Image Sensor" (Chinese Journal of Semiconductors,
2008), a 0.35 um, 3.3 V design. It keeps that design's equal sampling and
hold capacitors, the conversion of a single-ended input to a differential
output, the constant-Vgs bootstrapped input switch and the switches with
dummy transistors (section 5.1 of the paper). Each change and its reason is
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Swing of +/-0.8 V instead of +/-1 V
     - At 1.8 V each output swings 0.43 to 1.37 V with every output device of
       the two-stage OTA saturated at ss_cold, which leaves +/-0.4 V per side.
   * - 20 MS/s instead of 50 MS/s
     - The hold window of 22 ns leaves a few ns of slewing and the rest for
       linear settling to 0.75 mV, at 35 to 56 MHz of loop crossover over the
       corners. At 50 MS/s the
       window would be under 9 ns and the OTA would need more than twice the
       crossover, and current, at the same noise. The paper also measured its
       best SINAD at 20 MS/s (Table 3 of the paper).
   * - 1 pF capacitors of cap_mim_m3_1 units, not 900 fF
     - Four 250 fF MIM units per capacitor in a common-centroid array give the
       matching for the gain row and keep the top-plate kT/C within the noise
       budget.
   * - Miller compensation with nulling resistors instead of cascode
       compensation
     - The paper chose cascode compensation to save power (section 4 of the
       paper). URBOS has power to spare (4.2 mW against the 6.5 mW limit), so
       it keeps plain Miller capacitors, whose 4.45 pF also set the
       hold-phase noise. The nulling resistors sit under 1/gm2, which leaves
       a right-half-plane zero near 490 MHz at ss_hot and settles within the
       hold sooner than a higher phase margin would (URBOS design notes,
       section 2.10).
   * - Offset trim added
     - The OTA's input offset appears about 2.5 times at the output because
       of the two resets, so the untrimmed output offset reaches several mV
       over mismatch. A 6-bit DAC into the first-stage loads and a two-code
       trim procedure bring the residual under the 1.0 mV limit.
   * - OTA input common mode at 0.5 V
     - The PMOS input pair (pfet_01v8_lvt in its own n-well) keeps at least
       0.3 V across its tail at ss_cold and 1.71 V only with its inputs at
       0.5 V.

15. Verification
================

CI builds the sizes, the layout and the model, runs the unit tests, and runs
`signoff run` on signoff/urbos.toml, signoff/fast_hot.toml and
signoff/sh_core.toml. Only SIGNOFF
PASS is signed off. The open items, with their reasons, are printed from
signoff/pending at the end of every run. Two planted circuit faults and one
layout fault are judged in the same runs. The crossings of the ranges are
recorded in the crossings report, and the review findings with their
coverage in the design review findings.
