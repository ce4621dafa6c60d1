.. ---------------------------------------------------------------------------
.. datasheet.rst  URBOS sample-and-hold front end datasheet
.. ---------------------------------------------------------------------------

==========================================================
URBOS bootstrapped sample-and-hold front end, SKY130, 1.8 V
==========================================================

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
* core of 161.1 x 184.1 um, 16 MIM units in a common-centroid array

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

3. Operating conditions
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

4. Timing
=========

Track lasts while clk is high and hold while it is low. The phase edges
after the clk rising edge at tt are listed in the following table, as the
model bench read them in the sign-off run at 5c390fe (extracted core). The
hold ends just after the next clk rising edge, and the next stage must take
its sample before then.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Edge
     - After clk rising
     - Source
   * - phi1e rising, track begins
     - 1.12 ns
     - extracted, tt
   * - phi1e falling, sampling instant
     - 25.50 ns
     - extracted, tt
   * - phi2 rising, hold begins
     - 27.16 ns
     - extracted, tt
   * - held output read, 0.2 ns before phi2 falls
     - 50.11 ns
     - extracted, tt

5. Electrical characteristics
=============================

Each row of the specification is judged at every corner unless its
conditions say otherwise. The noise row is an estimate from .noise of the
hold and track phases plus the analytic kT/C of the top plates, because
ngspice has no periodic noise analysis and its devices are silent in a
transient. The tables name the run that made each figure.

.. include:: datasheet_results.rst

The tables above come from the runs at 5c390fe, made with the OTA before its
redesign for noise; the schematic-core and model runs have not been made
again since, so the tables are not regenerated yet. With the quiet OTA
(URBOS design notes, section 2.10) the sign-off run at ee94626, with the core
extracted and the other blocks as schematics, reads an output noise of
226.5, 239.1, 186.5 and 208.7 uV at tt, ss_hot, ss_cold and ff_cold against
250 uV, and the README's results table gives every row of that run. In that
run the row model_agreement misses at ss_hot (3.49 dB against 3 dB), the
project's switch_stress row misses at ff_cold (1.9887 V against 1.98 V)
from a start that the stress bench no longer judges (URBOS design notes,
section 2.11; the bench alone now reads 1.9668 V there), and the stretch row for offset drift is not met. These items stand in
signoff/pending with their reasons.

6. Typical performance
======================

The figures below are drawn by doc/datasheet_plots.py from the outputs of
the sign-off run at 5c390fe, with sh_core extracted and the other blocks as
schematics, except the sweep, which is a model figure.

.. figure:: datasheet_spectrum.png

   Spectrum of the 64 held samples at 9.0625 MHz, tt.

.. figure:: datasheet_settling.png

   Differential output and its settling error after a full-scale step, tt.

.. figure:: datasheet_offset.png

   Untrimmed and trimmed output offset over 20 mismatch samples, tt.

.. figure:: datasheet_corners.png

   SFDR and output noise estimate at each corner and temperature.

.. figure:: datasheet_sweep.png

   SFDR and SNDR of 4096-point records against input frequency and
   amplitude, model figures.

7. Real-number model
====================

model/urbos_sha.sv is a real-number SystemVerilog model of the whole front
end, run in Verilator (`make model`) by model/harness.cpp, which reads an
input record and writes the held samples. It tracks the input through a
first-order lag whose time constant follows the input (the bootstrapped
switch's on-resistance with the source and Cs), samples at the falling edge
of phi1e, applies the static sampling transfer, solves the charge equation
with Cs/Ch, the feedback factor and the OTA's input against its output, and
settles the output through a two-pole loop with slewing. A seeded Gaussian
source adds the sampled noise.

The model bench (urbos/model_fit.py, bench model of signoff/urbos.toml) fits
every parameter at each corner from transistor runs that it makes itself:
the loop bench (crossover and phase margin), the noise bench (noise estimate
and feedback factor), and the whole circuit sampling rising and falling
ramps through 13 input levels at the sampling edge (time constant against
input, static transfer, OTA transfer over the output swing, clock windows and
slew rate). It then runs the sfdr bench's record on the model and on the
transistors. The specification's model_agreement row holds the two SFDRs
within 3 dB at every corner, and the model's table in section 5 gives the
result: 0.04 to 2.60 dB with the core extracted. Fitted and compared on the
whole circuit with the core's schematic, the difference reads 1.51 to
6.32 dB. The model has no term for the square of the input slope at the
sampling edge or for the input during hold, two effects that runs of the
whole circuit showed, and which of them sets the schematic core's larger
difference was not separated. The model's figures and the long records of the long-record report
are model figures.

8. Layout
=========

The core (sh_core) is drawn by layout/sh_core.py with gdstk and is clean in
Magic DRC and matches in netgen LVS (`signoff run signoff/sh_core.toml`). The
16 units of 250 fF sit in a 4 x 4 array inside a ring of 20 dummies, placed
so that the four units of each capacitor share the array's centroid, with the
top plates on met4. The bootstrapped switches sit on the input side and the
early switches on the OTA side. The core measures 161.1 x 184.1 um. Every row
of section 5 was simulated with this core extracted (capacitance only).

.. figure:: sh_core_layout.png

   Layout of sh_core, drawn by layout/plot.py from build/gds/sh_core.gds.

9. Changes from the published design
====================================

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

10. Verification
================

CI builds the sizes, the layout and the model, runs the unit tests, and runs
`signoff run` on signoff/urbos.toml and signoff/sh_core.toml. Only SIGNOFF
PASS is signed off. The open items, with their reasons, are printed from
signoff/pending at the end of every run. Two planted circuit faults and one
layout fault are judged in the same runs. The crossings of the ranges are
recorded in the crossings report, and the review findings with their
coverage in the design review findings.
