.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
URBOS design notes
=====================

Each failure met while the circuit was brought up is kept here with its
cause and fix. Figures are from the schematic, with the run that gave them.

1. Sampling core
================

1.1 Held error of 22.5 mV at full scale
---------------------------------------

The first whole-circuit run with the bias block in place
(``signoff sim signoff/urbos.toml function --corner tt``) gave a held error of
22.5 mV against the 16 mV limit. The bottom-plate short's booster took its
input from bp_p, so its capacitors charged from the floating plates at phi2
and pulled the OTA's input common mode down. The short's gate is now boosted
from vcm, and the same run gave 0.69 mV.

1.2 A booster's bottom plate dips at turn-on
--------------------------------------------

XCBH was first removed, because it takes 750 fF times Vin from the input in
every cycle. The stress bench at ff_cold then found bot at -0.53 V while the
boost capacitor charged the gate node, which forward-biases bot's junctions
and puts 2.4 V across XMPU and XMKI. XCBH came back, sized for a 0.15 V dip,
with the reason beside it. It went again once XMIC tied bot to the input
from the clock edge (section 1.8).

1.3 Short booster from vcm
--------------------------

Boosted from vcm, the short's gate must stay near vcm + 0.8 vdd to keep the
1.98 V rule against a 0.5 V plate. A load capacitor on the gate node first
divided the boost, which tripled the charge that bot must supply. A small
boost capacitor then divided it instead, but its top fell to 0.8 vdd at every
turn-off, under XMCH's source, and the stress bench read 0.93 V of forward
bias on XMCH's well at ff_cold. The short's booster now takes vicm, also a
driven node, and uses the standard booster: a full boost from 0.5 V keeps the
gate within 1.98 V of the plates, and the parallel pfet carries 1.1 to
1.3 V. It is a 24 um pfet_01v8 at L 0.15, which draws about a third of the
channel charge of a pfet_01v8_lvt at its L 0.35 for the same resistance.
That change alone did not move the X common mode, whose cause was R9.

1.4 Booster turn-off links its input to vss (R9)
------------------------------------------------

A probe of the whole circuit at tt (12 periods, alternating 0.1 and 1.7 V)
showed what the booster's turn-off costs. At phi1 falling the vin pin dips
from 1.70 V to 1.32 V and outp dips from 0.90 V to 0.71 V, because XMBOT
grounds bot while the gate still holds XMIN on. The plates and the output
reset lose common-mode charge after phi1e, so the X common mode ends hold
up to 105 mV low and the output common mode up to 50 mV low at full scale.
The differential sample is not affected (SFDR 83.5 dB at tt).

The repairs are listed in the following table, with the function bench's
X common-mode error at ff_cold (108.9 mV before the first).

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change tried
     - Figure
   * - 1
     - XMBOT driven by a slow copy of clkb
     - 2.42 V across XMTG (Vds) and XMCH (Vgd) in the stress bench, withdrawn
   * - 2
     - Current-limited XMBOT (1 um by 0.5 um)
     - vin dip 30 mV, X common-mode error 45 mV, but the capacitor's top at
       2.9 V after the gate collapsed, withdrawn
   * - 3
     - XMCH and XMTG as pfet_g5v0d10v5, XMBOT current-limited at 2 um by
       0.5 um, pg from a local clk inverter (XMTR removed)
     - vin dip 71 mV at 1.7 V and 77 mV at 0.1 V (187 and 84 mV before),
       X common-mode error 86.3 mV at ff_cold and 70.3 mV at tt; kept

The first two fail for one reason: the top stays at Vin + vdd until bot is
grounded, so bot can be grounded neither early nor late with 1.8 V devices
on the top node. In the third the gate collapses through XMCA and XMPD and
opens XMIN before the weak XMBOT has moved bot, and only 5 V devices see
the top meanwhile. Three things were met on the way. With pg at vdd, XMTG
stayed on against a top above vdd (83.7 mV of X common-mode error), so XMTG
was narrowed from 10 to 6 um. An XMBOT of 1 um by 0.5 um left bot 10 mV high
at the next track, about 20 mV of gate memory, and 2 um leaves 3 mV. pg
referenced to bot left the thick-oxide XMTG nearly off at ss_cold, so pg now
swings between vss and vdd. The dip that is left is the switch gate's own
feedthrough and does not depend on the input.

1.5 Output reset at start-up
----------------------------

The stress bench read 2.16 V from gate to source of the output reset XSRS at
ff_cold. After the supply ramp the outputs sit at 0.03 to 0.3 V for many
periods while the gate is boosted from vicm. XCRS on the gate sets the boost
ratio to 0.816, so the gate reaches at most 1.95 V, and an lvt device of
32 um keeps the reset at 142 ohm at 0.9 V and ss_cold.

1.6 Input switch on the drawn core
----------------------------------

The first drawn core read an on-resistance spread of 13.78 ohm at ss_hot
against the 12 ohm budget, where the schematic read 10.77 ohm. Booster wiring
on the boosted gate and top nodes costs about 2.4 ohm (0.11 to 0.18 ohm per
fF to a fixed node) and the bottom plates 0.7 ohm. Wider switches and larger
boost capacitors were drawn and extracted, with the following results at
ss_hot and the function bench's X common-mode error at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - XSIP and XCB
     - Spread, extracted, ss_hot
     - X common mode, ff_cold
   * - 32 um, 750 fF
     - 13.78 ohm
     - 86.3 mV (schematic)
   * - 40 um, 750 fF
     - 11.82 ohm
     - not run
   * - 44 um, 750 fF
     - 11.11 ohm
     - not run
   * - 40 um, 1 pF
     - 9.87 ohm
     - 98.3 mV (schematic)
   * - 36 um, 1.25 pF
     - 9.76 ohm
     - 94.1 mV (schematic)
   * - 32 um, 1.25 pF
     - 10.75 ohm
     - 88.7 mV (schematic)

Width alone gains little, because the gate node grows with it, and a wider
switch injects more channel charge into the floating plates at turn-off. The
core keeps 32 um with a 1.25 pF boost capacitor, and the output reset's
divider XCRS grew to 224 fF to keep its gate at 1.95 V. The ron bench was
also changed: the output reset's booster draws its bottom plate's charge
from vicm for up to 15 ns at ss_cold, which the bench read as switch
current, so the ramps now come late in track and Ron is taken from the
difference of the rising and falling crossings (10.62 ohm at ss_hot).

1.7 Booster wells at power-up (R19)
-----------------------------------

XMCH and XMTG had their n-well on the boost capacitor's top plate. In the
stress bench's supply ramp the top stays near vss until XMCH conducts at
about 1 V of vdd, so XMCH's p+ at vdd sat 0.78 to 1.0 V above its well in
all four boosters, a vertical pnp that injects into the substrate at every
power-up. The well now has its own net with two lvt pfets: XMWV ties it to
vdd while vdd is the higher, XMWT to top while top is the higher. With top
near vdd in the off phase neither conducts, and the floating well takes the
steps of top and of the gate. A 1 um XMWV let the well sink 0.36 V below vdd
at ss_cold, so it is 3 um. XMWT at 3 um loads top in track and added 0.3 ohm
to the input switch's on-resistance spread at ss_hot, so it stays at 1 um.
The stress bench, core extracted, then read a largest forward bias of 0.223,
0.216, 0.258 and 0.231 V at tt, ss_hot, ss_cold and ff_cold against the
project's 0.4 V row, and switch_stress 1.874, 1.777, 1.829 and 1.967 V. The
drawn core grew to 161.1 by 185.9 um, and its spread reads 11.25 ohm at
ss_hot. The sfdr bench alone read 77.68 dB at ss_cold, 1.6 dB below the
sign-off run at ee94626.

That first well switch leaked in track. With the well on top at Vin + vdd
and its gate on top, XMWV sits at Vgs = 0 with up to 1.65 V across it, and
an lvt pfet of 3 um at 0.35 um passes 12 nA there at tt, 22 nA at ss, 85 C
and 1 uA at ff, 85 C (operating points of the device alone). The noise
bench's static track run then held gin_p 58 mV under its pre-run level at
tt, and the timing bench read the boosted gates' settling at 1.34, 1.71 and
1.03 mV at tt, ss_hot and ff_cold. A gate on the booster's own gate node
instead of top turned XMWV on at turn-off while top was still boosted and
left 0.78 V across top's junctions, and a longer XMWV (1 um) let the well
sag 0.40 V under vdd at ss_cold. A second lvt pfet of the same size stacked
on XMWV (XMWS) cuts the leakage by about eight times (1.4 nA at tt, 165 nA
at ff, 85 C) and keeps the well within 0.31 V of vdd through the supply
ramp at ss_cold. The noise bench's gate feeds were stiffened from 10 Mohm
to 100 kohm for the nA that remains, and read 226.6 and 239.4 uV at tt and
ss_hot, as before the well switch. The boosted gates' settling still reads
1.22 mV at ss_hot against 0.83 mV before the well switch, and the rest of
that rise comes from XMCA (section 1.9). The core grew to 161.1 by 187.7 um and its
on-resistance spread reads 11.43 ohm at ss_hot.

1.8 Input switches turn on late at the slow corners
---------------------------------------------------

At 94254d5 the timing bench (core extracted) read a largest gap of 2.71 ns
at ss_cold and 2.37 ns at ss_hot against the 1.2 ns of clock_gap_max. The
phase-1 clocks reached the switches 0.9 ns after the bottom-plate short
opened, and the input boosters needed another 0.8 to 1.8 ns to lift the gate
0.5 V above the switch, most at 1.65 V input. A block deck of one booster
with its switch and ideal clocks (schematic) showed why at ss_cold. XMTG
(6 um, its \|Vgs\| near vdd before top moves) charged the gate at about
0.9 V/ns, and XMIN conducted only once the gate cleared bot by its
threshold, while the 750 fF XCBH held bot low. In that deck the turn-on at
1.65 V fell from 1.96 ns to 0.21 ns after the clock edge with the following
changes:

- XMPM pulls mid to vdd at turn-on, so the gate is lifted through XMCA to
  about a threshold below vdd.
- XMTG is 18 um wide and XMIN is an lvt device.
- An lvt XMIC, gated by clk, ties bot to the input from the clock edge.
  Bot then stays within 21 mV of vss at turn-on, so XCBH was removed.

The clock generator's gap21 element went from 59 to 47 fF (GAP21_PS 850 ps
in place of 930 ps). The timing bench now reads a largest gap of 1.107 ns at
ss_cold and 1.054 ns at ss_hot, and a least gap of 0.493 ns at ff_cold. The
input switch's Ron spread in the sh_core sign-off rose from 11.25 to
11.61 ohm at ss_hot.

1.9 Boosted gate droops through track
-------------------------------------

The timing bench at 94254d5 read a gate settling of 1.34 mV at tt, 1.71 mV
at ss_hot and 1.03 mV at ff_cold against 1 mV, more than before the well
switch was added. The pull-down cascode XMCA, its gate at vdd, charged its
floating middle node in weak inversion from the boost capacitor all through
track. XMPM (pfet_01v8, 8 um) now holds mid at vdd while clkb is low, so
XMCA sits at Vgs = 0. The bench reads 0.45 mV at tt, 0.51 mV at ss_hot,
0.03 mV at ss_cold and 0.26 mV at ff_cold.

1.10 Booster well forward biased after the faster turn-on
---------------------------------------------------------

With XMTG at 18 um and XMIC lifting bot early, top rises before the gate is
connected, and the fall of pg couples into the well, which floats in the off
phase. The stress bench at ss_cold read 0.424 V of forward bias on top's
junction in XMTG of the short's booster. A MOS capacitor from the well to
top (XMWC) fixed that side, but it dragged the well below vdd at the reset
booster's turn-off, where the divided boost leaves top under vdd once bot
falls, and the bench read 0.408 V at XMWV of that booster. XMWG, a 1 um
pfet_g5v0d10v5 gated by the boosted gate, now holds the well at vdd while
the gate is low, and XMWC is 6 um by 2 um. The bench reads 0.333 V at
ss_cold, set in the supply ramp by the reset booster's well, and 0.230 to
0.246 V at the other corners.

1.11 Local clock inverter output above vdd
------------------------------------------

With XMIC at 8 um and the local inverter at 2 um, top rose ahead of the fall
of pg and kicked it up through XMTG. The stress bench at ff_cold read
2.012 V across XMKI of the input booster, over 1.98 V. XMIC is now 4 um and
the inverter 6 um, so pg falls before top moves. The bench then read
1.967 V at ff_cold, set by XDGN3 of the clock generator as before.

1.12 Booster well spacing in the layout
---------------------------------------

The first layout with XMWG placed it after XMWV and XMWT, and Magic reported
13 nwell.8 errors (5 V n-well within 2 um of a 1.8 V one). XMWG is now drawn
next to XMCH, and DRC and LVS are clean.

1.13 Faster booster with the stacked well switch
------------------------------------------------

Sections 1.8 to 1.12 were worked on a tree with XMWV alone. With XMWS
stacked on it as well (section 1.7), the timing bench (core extracted, run
by `signoff sim` on the tree of 36794c6 with both changes) reads the
figures in the following table, and every timing row holds.

=================== ====== ====== ======= =======
Figure              tt     ss_hot ss_cold ff_cold
=================== ====== ====== ======= =======
least gap (ns)      0.609  0.799  0.835   0.493
largest gap (ns)    0.814  1.058  1.111   0.645
phi1e lead (ns)     0.972  1.263  1.346   0.774
hold window (ns)    23.113 22.550 22.340  23.473
gate settling (mV)  0.134  0.234  0.038   0.194
=================== ====== ====== ======= =======

The stack slows the well's rise in a supply ramp, so the stress bench's
forward bias at ss_cold rose from 0.333 to 0.385 V against 0.4 V (0.252 V
at ff_cold). XMWV and XMWS at 6 um each would pull the well up faster, but
their capacitance on top raised the input switch's on-resistance spread to
12.05 ohm at ss_hot against 12 ohm, so they stay at 3 um (11.82 ohm). The
core is now 197.6 by 187.7 um.

2. OTA and common-mode loop
===========================

2.1 PMOS cascode gate in triode
-------------------------------

An operating point of the whole circuit at tt put the cascode gate at 0.13 V,
because the diode that set it inside the OTA was pulled down by a triode
device. The cascode gate vbc now comes from the bias block, at 0.21 V in the
first cut.

2.2 Output common mode away from vcm
------------------------------------

With 50 fF sense capacitors the output common mode ended hold up to 140 mV
from vcm over the function record at tt. The sense and refresh capacitors
are now 100 fF and the function pre-roll eight periods, which left 38 to
53 mV. Probes of the whole circuit then showed three causes. The output
reset's booster took outp as its input and pulled it 0.19 V down at every
phi1 falling edge (R9), so it now takes vicm. The input boosters link vin to
vss while their gates fall, so XMCA and XMPD were widened for a faster
collapse. The CMFB sets the output common mode to vcm + (cmc - vbcm), and
the loaded second stage needs cmc about 25 mV under vbp, so the vbcm diode
runs 23 % denser than the OTA's mirror unit. The same run then gave 20 mV
for the output common mode and 80 mV for the X common mode.

2.3 OTA sizing
--------------

The first cut of the resized OTA left the input pair in triode at ss_hot
(Vds 0.13 V), because the L 1 cascodes need a larger \|Vgs\| than the pair.
vbc was lowered to 0.15 V and the cascodes widened to 550 um, which leaves
the pair 0.28 to 0.31 V over the corners. L 0.5 cascodes gave 74.5 dB at
mid-swing, so the cascodes and the second-stage drivers use L 1. With the
nulling zero at 1.5 times the crossover the loop crossed at 199 MHz with
52.9 degrees at ss_cold, and the zero now sits at 173 MHz (602 ohm). The
80 MHz crossover at ss_hot with 2 pF of Cc and 0.4 pF of Cx needs 960 uA of
tail and the upward slew 440 uA a side, so the OTA takes 3.1 mW and not the
1.5 mW first estimated.

2.4 Hold-phase noise over the limit
-----------------------------------

The noise bench estimates 376 uV at tt against 250 uV. The hold-phase OTA
noise is 339 uV where 2kT/(beta Cc) gives 101 uV, because the first-stage
loads run at gm/ID 15 against the input pair's 7.8 and add twice the pair's
noise power, and the second stage and the nulling resistors add noise up to
600 MHz. The attempts to repair it are listed in the following table, each
with the noise bench at ss_hot (392 uV before the first).

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change tried
     - Figure
   * - 1
     - Tail raised from 960 uA to 1.2 and 1.44 mA with a larger second stage
     - hold part about 298 uV at an 80 MHz crossover, not worth its power
   * - 2
     - Input pair at L 0.35 for gm/ID 9
     - tail down to about 1.0 V at ss_hot, pair and cascodes in triode, loop
       gain 9 dB lower, withdrawn
   * - 3
     - PMOS cascodes 680/0.75 (from 550/1), which put less gate capacitance
       on the pair's drains, and Rz 471 ohm (zero at 245 MHz, from 173 MHz)
     - 354.9 uV (hold 313 uV), PM 70.6 degrees, settling 0.025 mV; kept
   * - 4
     - The loop crossover traded against the settling margin: Cc 3.90 pF
       (44 um MIM), 1.94 pF from each output to vss, Rz 325 ohm
     - 251.3 uV on the schematic core (250.7 uV extracted), crossover
       42 MHz, settling 0.244 mV, but the output common mode ended hold
       40.5 mV from vcm at ff_cold against the project's 30 mV; withdrawn
   * - 5
     - As 4, with Cc of 45 and 46 um
     - 248.9 and 246.5 uV, but settling 0.62 and 1.21 mV at ss_hot;
       withdrawn
   * - 6
     - As 4, with the output capacitors at 1 pF, left out, or joined from
       outp to outn so that they load only the differential mode
     - 262, 284 and 251 uV, settling 1.03, 2.01 and 0.25 mV, output common
       mode 34.2, 27.8 and 45.4 mV at ff_cold; withdrawn
   * - 7
     - Input pair 230/0.35 with the cascodes' bulk on their source
     - 244.7 uV, but DC gain 63.9 dB at ss_hot (pair and cascodes at the
       triode edge) and settling 0.42 mV; withdrawn

Across these runs the hold noise power scaled with the loop crossover. The
loads add about 4.5 times the pair's noise power, and the second stage and
Rz add noise above the crossover. The architecture's noise budget leaves
out both terms. With the top-plate kT/C fixed at 144 uV by the 1 pF
capacitors, 197 uV is left for the hold part at ss_hot, and the loads alone
give 144 uV of it at the crossover of attempt 4. A crossover low enough for
the noise row leaves the two-pole settling at the edge of the hold window,
and the larger Miller capacitors slow the output common mode's recovery
after a full-scale step past the project's row. Closing the row needs loads
at lower gm/ID, which the fixed cascode gate leaves no headroom for, or a
larger capacitor than the specification's 1 pF. The design keeps attempt 3.
A review of the landing at 7f726fd found that conclusion wrong (design
review R17): the loads can be made quiet by degeneration instead of by a
lower gm/ID, and the crossover can come down further than attempt 4 once
Rz is chosen for settling. Section 2.10 records that redesign.

2.5 Cascode gate below vss
--------------------------

The stress bench read 2.02 V across the bias block's XPC at ff_cold. vbc,
the OTA's pmos cascode gate, came from 20 uA into 7.4 kohm and dipped to
-0.13 V when the pair's drains stepped at a phase change, because the
cascodes couple about 6 pF onto it, and it took 44 ns to recover. vbc now
comes from 100 uA into 1.46 kohm with a 2 pF MIM to vss, and stays within
-0.01 to 0.23 V in the stress bench (XPC is no longer over 1.98 V).

2.6 CMFB refresh plate below vss at start-up
--------------------------------------------

The stress bench read 2.01 V from gate to drain of the CMFB's XP1N and XP1P
just after the supply ramp at ff_cold. The outputs still sat near vss, so of
the phi2 transmission gate only the nfet conducted, and its channel charge
pulled the floating refresh plate to -0.09 V while phi1b stood 40 mV above
vdd at its edge. Half-size dummies on the output side of each refresh
capacitor now take the charge back; the stress bench no longer lists the
CMFB, and the output common-mode error at ff_cold moved from 27.29 to
27.45 mV.

2.7 Trim range short of four codes
----------------------------------

The sign-off run with the drawn core left one of the 20 samples three codes
from the end of the range. Codes 16 and 48 of that sample read -22.7 and
-5.8 mV, a step of 0.53 mV a code against the 0.75 mV the DAC was sized for,
because the OTA's output offset per microampere of trim current had fallen
from 1.07 to about 0.74 mV. The unit current is now 0.51 uA (1.06 um by
4 um), and the bias replica has 39 such units.

2.8 Output common mode on the drawn core
----------------------------------------

With the drawn core and the larger trim units, the function bench read an
output common-mode error of 31.0 mV at ff_cold against the project's 30 mV.
The worst sample is the first full-scale one after the mid-scale pre-roll
(-31.0 mV), and every error at that corner is negative (-31.0 to -1.9 mV).
The vbcm diode XDC went from 6.5 to 6.1 um, which lowers vbcm and raises
the output common mode by about 5 mV. The function bench then read 25.7 mV
at ff_cold and 15.7 to 21.6 mV at the other corners.

2.9 Trimmed offset drifting with temperature
--------------------------------------------

The trim unit is a fixed share of the 20 uA bench current, so its
correction at the input, about I/gm1, rises by about 30 % from -40 C to
85 C, and a sample trimmed at 27 C drifts by about 16 % of its correction.
The stretch row offset_drift reads 2.82 mV against 1.5 mV. The attempts are
recorded in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - Unit from a 1/12 replica of the OTA's input stage at the pair's
       density, its gates held 112.5 mV apart by a divider of like poly
       units, the difference of its drain currents setting the DAC diodes
       (d09fa07)
     - In an operating-point check the unit over gm1 moved by -1.4 % at
       -40 C and +0.6 % at 85 C, against -16 % and +14 % before. The trim
       bench at tt read 1.06 mV of drift over 20 samples in a development
       run, and 0.55 mV with the core's schematic in the run of `make
       schematic` at d09fa07. The sign-off run at d09fa07 then read 2.22 to
       2.75 V on the DAC's unit and steering devices in the stress bench's
       supply-ramp case at every corner, against 1.98 V, because the
       replica's difference current is not yet set while the supply rises
       and the unit nodes float. Withdrawn.
   * - Unit from a 1/12 replica of the quiet OTA's input stage (tail, lvt
       pair and lvt cascodes on vbc, as in ota.sp), gates 112.5 mV apart on
       a divider of like poly units, the difference of its drain currents
       into 30 diode units of the DAC's 1.06/4 pfet; a weak start-up sink
       on itrim, held on by a poly pull-up and turned off by the replica's
       difference current
     - In an operating-point check of the OTA, bias and DAC at tt the unit
       over gm1 moved by -1.3 % at -40 C and +0.8 % at 85 C, against -17 %
       and +15 % with the unit fixed by the bench current. ``signoff sim``
       of the trim bench at tt (core extracted, 20 samples) read a drift of
       1.920 mV, two samples over 1.5 mV, residual 0.499 mV and 20 codes of
       headroom at worst, against 2.452 mV and five samples with the fixed
       unit in the same bench. The stress bench read 1.967 V at ff_cold (supply
       ramp 1.962 V) and 1.819 V at ss_cold, forward bias 0.232 and 0.258 V,
       with the DAC's unit nodes between 0 V and vdd through the ramp.
       Offset drift still open

The failures met on the way were a diode bank drawn as one wide device in a
first deck, which doubled the unit current through the narrow-width effect
(the bank is built from separate 1.06/4 units), and 2 to 3 % of temperature
error in the copied difference with 1 or 2 um nmos units, whose drain
followed itrim over 0.19 V (4 um units hold it within 0.7 %). A unit that
follows gm1 must also keep its nodes tied while the supply ramps, for
example with a start-up sink that hands over to the replica.

The replica of the quiet OTA's input stage sets the DAC's unit as the
difference of its two drain currents, so the correction at the input tracks
gm1 to about 1 %. The trim bench at tt was run on both references with the
same extracted core and the same 20 seeds, and each sample's drift was
fitted by a straight line against its chosen code, as in the following
table.

   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Trim reference
     - Drift, worst
     - Over 1.5 mV
     - Slope at -40 C and 85 C
     - Scatter at -40 C and 85 C
   * - Fixed share of the bench current
     - 2.452 mV (sample 7)
     - 5 of 20
     - -115 and +128 uV per code
     - 0.64 and 0.75 mV
   * - Replica of the input stage
     - 1.920 mV (sample 8)
     - 2 of 20
     - +2.5 and +10.7 uV per code
     - 0.62 and 0.73 mV

One code moves the output by about 0.8 mV. With the replica the drift no
longer depends on the code, and what remains is the scatter, the drift of
the untrimmed offset itself, which is the same with either reference and
which a trim at one temperature cannot follow. The worst sample (sample 8)
sits at code 32 with both references, where each side of the DAC carries 32
units, and reads 1.987 and 1.920 mV. Sample 17 (code 40) reads 1.514 mV with
the replica and 0.581 mV with the fixed share, whose mistracking over eight
codes happened to cancel most of its own drift at 85 C. The bias has more
devices than before, so the mismatch draws of the blocks netlisted after it
(the DAC) differ between the two runs. The untrimmed offsets moved by up to
0.19 mV between the two start-up variants of the replica for that reason,
while their drifts agreed within 0.06 mV.

A first deck of the replica left the old sink XNT (a copy of the bench
current) on itrim beside the replica's sink. The unit came out at 1.15 uA
in place of 0.51 uA, and the unit over gm1 still moved by -10 % and +9 %
(operating-point check at tt). XNT was removed.

A start-up that passed a copy of the bench current out of itrim, switched
on by a weak lvt pfet pull-up until the replica ran, failed the stress bench
at ff_cold with 2.293 V (Vgs of XS5N and Vds of the bit-5 units, supply
ramp, 269.95 ns). The pull-up only turned on near 0.9 V of supply, and the
20 uA sink then pulled itrim from 0.93 to 0.19 V in about 70 ns, just as the
DAC's units crossed threshold, and the units' drain nodes went to -1.02 V.
A block run of the OTA, bias and DAC through the same ramp (schematic,
ff_cold) gave -1.06 V. The withdrawn attempt of d09fa07 read 2.22 to 2.75 V
on the same devices. With the same 20 uA sink switched on from the start of
the ramp by a poly pull-up, the block run still took the drain nodes to
-0.75 V (1.92 V across the units). The start-up sink is now a 0.42/4 um
nfet_01v8_lvt, which draws itrim down over tens of nanoseconds.

A full difference unit (20/4 um) as the hand-over device coupled the rise
of rd2 onto the start node, 0.27 V above vdd in the block run at ff_cold,
and with a pfet pull-up the stress bench read 0.273 and 0.294 V of forward
bias at the pull-up's drain at ff_cold and ss_cold. A 100 fF MIM on the
node held it under vdd but slowed its rise, so the sink did not act before
the replica. The hand-over device is now a quarter unit (5/4 um) and the
pull-up is 1 Mohm of poly (1000 um of res_high_po_0p35), which has no
junction to the well and holds start at vdd from the first millivolts of
the ramp. In the stress ramp start stays within 0.07 V of vdd, itrim sits
0.35 V under vdd at ff_cold and 0.23 V at ss_cold before the replica takes
over, and the DAC's drain nodes stay between 0 V and vdd (vdd minus a drain
node at most 0.92 and 0.57 V). Once the replica runs, start sits within
70 mV of vss and the sink leaks at most 16 pA (operating-point check at tt,
ss_hot and ff_cold).

With the faster booster in place as well, the sign-off run at 65fc71b read
a drift of 1.146 mV at worst over the 20 samples, so the stretch row is
met; the untrimmed offset reached 11.31 mV, the residual 0.503 mV and the
trim range 17 codes.

2.10 The quiet OTA (design review R17)
--------------------------------------

With the noise bench of this issue (each source counted once, the boosted
gates at the circuit's own levels) the OTA of section 2.4 reads 349.3 uV at
ss_hot, 311 uV of it in hold. The redesign removed the nmos cascodes, put
each first-stage load on a poly resistor, and made the second-stage drivers
copies of the loads with their sources joined on two of the loads'
resistors in parallel: at the same density and the same drop they carry the
loads' current at every corner, so the output common-mode loop and its
replica bias (vbcm) are kept, and the shared resistor leaves the
differential gm2 whole. Each attempt was run with the core extracted and
the other blocks on their schematic, one bench at a time at ss_hot, in the
following table (noise total with its hold part, and the loop bench).

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Attempt
     - Change tried
     - Figure
   * - 1
     - Loads on 200 ohm (99 mV), no nmos cascodes, drivers on 100 ohm
       shared, 25 pmos units on the second stage, Cc 3.9 pF, Rz 300 ohm
     - 255.6 uV (hold 199.3), PM 81.2 deg, crossover 40.4 MHz, CM margin
       105.9 deg; the drivers now carry the most hold noise (88 uV each)
   * - 2
     - As 1 with Rz 200 or 450 ohm
     - 245.9 and 275.0 uV, PM 74.7 and 90.7 deg: a larger Rz lets the
       drivers' noise through a wider band
   * - 3
     - As 1 with each driver on its own resistor (degenerated in the
       differential mode too), with Rz 300 or 200 ohm or Cc 4.8 pF
     - 258.4, 263.8 and 249.4 uV at PM 52.4, 46.5 and 57.7 deg; withdrawn
   * - 4
     - As 2 with 0.49 pF from each output to vss, and with Cc 4.8 pF
     - 234.8 and 227.8 uV; but the operating point put the pmos cascodes in
       triode at ss_hot (Vds 0.128 V against vdsat 0.165 V) and the DC loop
       gain fell to 54.5 dB (68.3 dB before)
   * - 5
     - As 4 with the loads' drop cut to 65 mV (130 ohm) and vbc raised from
       0.146 to 0.175 V (six mirror units into XRC)
     - 231.5 uV, cascodes 32 mV and pair 44 mV over saturation at ss_hot,
       DC loop gain 58.4 dB (66.7 dB at ss_cold); on the whole circuit the
       settling bench read 3.93 mV at ss_hot and the output common mode
       ended hold 34.4 mV from vcm at tt. The vbcm diode at XDP's density
       (8 um, from 6.1 um) brought the common mode to 7.7 to 11.8 mV over
       the corners; settling stayed open
   * - 6
     - As 5 with the tail at 64 units, or drivers 1.5 times the loads on
       three resistors (with Cc 3.9 to 4.3 pF and the tail at 48 or 56
       units)
     - settling 3.15 mV; 253.8 to 261.7 uV with settling 1.41 to 1.87 mV
       (PM 80.9 to 83.8 deg, too damped); withdrawn
   * - 7
     - Loads as 5, no output caps, Cc 3.9 pF with Rz 200 or 125 ohm, Cc 4.3
       pF with Rz 125 ohm, Cc 3.9 pF with 0.25 pF output caps
     - 250.7, 246.3, 242.4 and 244.6 uV; settling 0.44, 0.13, 0.21 and
       0.26 mV: a lower phase margin (71 to 73 deg) settles sooner
   * - 8
     - Cc 4.8 pF with Rz 125 ohm, with and without 0.25 pF output caps;
       Cc 5.4 pF; Cc 4.3 pF with Rz 91 ohm
     - 237.5, 232.4, 233.5 and 240.9 uV; settling 2.06, 1.55, 6.34 and
       0.21 mV: from about 4.6 pF the second stage slews too long for the
       hold window
   * - 9
     - Cc 4.3 pF, Rz 91 ohm with 0.25 pF output caps; Cc 4.45 pF, Rz 91
       ohm without
     - 236.2 and 239.1 uV, settling 0.37 and 0.08 mV; the second is kept

The kept OTA (attempt 9, second case) reads the figures of the following
paragraph at the four corners. Its hold noise is flat at about 14 nV/rtHz
at the output up to the closed-loop bandwidth near 100 MHz (density of the
hold .noise run of attempt 7's last case), so at a settling-limited
bandwidth the figure falls only with a lower in-band density. At ss_hot the
drivers carry the largest part (72 uV each), then each load with its
resistor (60 uV) and each device of the pair (50 uV). The loads' drop is
held by the pmos cascodes' headroom, and a pair with more gm/ID needs a
shorter or wider device than the offset and Cx budgets allow (section 2.4,
attempts 2 and 7). The aim of 225 uV at the worst corner is not reached;
the row's 250 uV is.

Single-bench runs of the kept OTA at ee94626 (signoff sim, one bench and
corner at a time), core extracted, other blocks on their schematic, at tt, ss_hot,
ss_cold and ff_cold: noise 226.5, 239.1, 186.5 and 208.7 uV (hold part
171.7, 178.9, 136.7 and 158.0 uV); phase margin 69.4, 71.0, 71.2 and 68.5
deg at crossovers of 43.3, 34.5, 49.3 and 55.6 MHz; common-mode margin 95.9
deg at worst, and the common-mode loop's phase never passes -180 deg below
its crossover (lower gain margin at least 31.9 dB, the loop gain at 100 Hz);
settling 0.031, 0.081, 0.063 and 0.014 mV; DC loop gain 58.4 dB at ss_hot.

With the Miller capacitors wired past the nulling resistors (the planted
fault bypass_nulling_resistors) the loop bench read 62.3 deg at ff_cold and
64.4 deg at ss_hot on attempt 5, and the kept OTA's Rz already sits under
1/gm2, so the fault no longer fails the phase-margin row; it stays in the
sign-off configuration as a listed miss (signoff/pending).

2.11 Rows missed after the quiet OTA
-------------------------------------

The sign-off run at ee94626 (core extracted) missed two rows that the OTA
before the redesign met. The stress bench read 1.9887 V at ff_cold against
the project's 1.98 V: Vds of the output pfet XM4 in the DC case at 51.1 ns,
1.1 ns into the second period after the operating point. The model bench
read 3.49 dB at ss_hot against 3 dB (model 80.8 dB, transistors 84.3 dB),
with parameters still fitted to one whole-circuit ramp run. The second stands
in signoff/pending until the model takes its parameters from block runs
(design review R18).

The stress figure comes from the start of the DC case, not from the held
full-scale level. At the operating point the CMFB's sense node cmc has no DC
path, so it sits where its switches' leakage puts it, and at ff_cold the
output common mode starts at 0.05 V. The switched-capacitor loop halves the
error each period and comes within 30 mV of vcm after six periods (a 600 ns
DC run at ff_cold read 0.458, 0.483, 0.527, 0.674, 0.786 and 0.845 V at the
ends of the first six holds). Until then outn is clipped at vss in hold with
the first stage saturated, and when the short closes at phi1 firstn drops
and the Miller capacitor carries the step to outn, which reaches -0.10 V.
Once settled, outn holds 0.50 V at the 1.7 V input and never goes below
0.48 V.

The DC and sine cases are now judged after eight periods (tran's start time
at 400 ns, with the sine's phase moved so that its peaks still fall late in
track and in hold), and the post script fails a case whose output common
mode at an end of hold in the judged record is more than 30 mV from vcm. The
supply ramp, the circuit's own start with the clock running, is judged
whole. ``signoff sim`` of the stress bench then read 1.8750, 1.7824, 1.7999
and 1.9668 V at tt, ss_hot, ss_cold and ff_cold (extracted core), with the
settled common mode within 3.2 to 11.1 mV of vcm. A clock that starts long
after the supply leaves cmc at its leakage level as the operating point
does, so the first periods after such a start can reach the 1.99 V of the
old figure for under a nanosecond. The datasheet's power-up sequence must
ask for the clock to run from the start of the supply ramp.

2.12 Fast and hot: starved first stage and hold noise
------------------------------------------------------

At ff and 85 C (fast pairing of the passives, 1.71 and 1.89 V) the gain
bench read -0.8158 to -0.6593 % over 20 samples and the settling bench
0.9208 mV at 1.89 V (signoff run of signoff/fast_hot.toml on 42acf3d,
extracted core). The loop's DC gain was 45.2 and 45.7 dB there against
60.8 dB at tt. With the pair's bulk on its tail its \|Vth\| fell to 0.21 V,
so the pair and cascode shared 0.39 V, less than their saturation voltages
(0.28 and 0.21 V): the cascode on the fixed vbc sat at 0.09 V of Vds and
the pair at the edge of saturation. The pair's bulk now sits on vdd, and
the body effect adds 0.18 V to \|Vth\| there and 0.08 V at ss_cold, where the
tail keeps 0.32 V. A longer XRC then raised the gain only to 54.4 and 55.8
dB, because the mirror current into poly gave vbc 0.23 to 0.25 V at the
fast corners, where the window that keeps both devices saturated lay at
0.28 to 0.35 V. That window sits near 0.31 V at every corner, so vbc is now
3/17 of vdd from like units. In signoff sim runs with sh_core extracted the
DC gain read 57.7 and 55.8 dB at ff, 85 C and 64.1 dB at tt, the gain bench
-0.1728 to -0.115 % over 20 samples and settling 0.1715 mV at ff, 85 C,
1.89 V.

Noise at the same corners read 268.2 and 269.8 uV against 250 uV, and the
change above left it there. The top-plate term (164 uV, Ch 0.919 pF) is
set by the 1 pF capacitors, so the hold term (207 uV) must fall to about
180 uV. It is spread over the second-stage drivers (80 uV each), the loads
(68 uV), the pair (58 uV), the loads' poly (50 uV) and the second stage's
pmos (35 uV each). The attempts are listed in the following table
(signoff sim, extracted core, the bulk and vbc change in place).

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Attempt
     - Change tried
     - Figure
   * - 1
     - Cc 5.5 pF, Rz 91 ohm
     - 257.4 uV at ff, 85 C, 1.89 V and 229.0 uV at ss_hot; settling
       1.48 mV at ss_hot
   * - 2
     - Cc 6.6 pF, Rz 91 ohm
     - 249.7 uV and 223.5 uV; settling 8.7 mV at ss_hot and 2.6 mV at
       ss_cold
   * - 3
     - Cc 4.45 pF, Rz halved (two units in parallel)
     - 268.5 uV; settling 0.06 mV at ss_hot, phase margin 64.8 deg at
       ff, 85 C
   * - 4
     - Cc 5.5 pF, Rz halved
     - 256.9 and 258.6 uV at 1.89 and 1.71 V, 227.9 uV at ss_hot and
       263.9 uV at ss, 85 C, low passives; settling 0.012 to 0.198 mV at
       every corner tried; model_agreement 2.41, 9.65, 0.69 and 1.65 dB at
       tt, ss_hot, ss_cold and ff_cold against 1.25, 0.64, 2.03 and 0.69 dB
       without it; undone
   * - 5
     - Cc 6.6 pF with Rz halved or a third
     - 248.9 and 248.6 uV; settling 4.7 and 3.4 mV at ss_hot

The settling limit bounds Cc near 5.5 pF, because the second stage slews
longer into a larger Cc and the hold window is fixed. Attempt 4 was kept at
first and then undone, because it raised the model bench's worst difference
from 2.03 dB (ss_cold) to 9.65 dB (ss_hot) against the 3 dB of
model_agreement: at ss_hot the transistors' SFDR rose from 76.9 to 89.5 dB
while the model, fitted to a loop of 41 MHz whose slow tail left 100 uV of
settling error, read 79.8 dB (model bench, `signoff sim` at the four
corners on the trees of 41bdbb2 and 0bd2585, extracted core). Cc is again
4.45 pF with one 91 ohm Rz a side, and the noise row stays in
signoff/pending at 268.4 and 270.2 uV at 1.89 and 1.71 V (`signoff sim` of
signoff/fast_hot.toml, extracted core). The levers not tried are the
OTA's currents scaled with Cc (power), second-stage current sources of
lower gm or with degeneration, a smaller input pair for less top-plate
capacitance, and a pmos second stage.

3. Testbenches
==============

3.1 Trim drift read as zero
---------------------------

The trim bench's runs at -40 C and 85 C first gave exactly the 27 C offset.
``option temp`` followed by ``reset`` keeps the header's ``.temp``, so the
temperature never changed. The deck now sets ``set temp`` after ``reset``,
which a diode test deck showed to take effect.

3.2 Loop bench top plates drift at 85 C
---------------------------------------

With 10 Gohm from the top plates to vicm, junction leakage pulled X to
0.34 V at ss_hot and the loop bench read a 39 MHz crossover. The DC paths are
now 1 Gohm to vicm and 100 Gohm feedback resistors from the outputs.

3.3 Start-up record rejected by the hold-window check
-----------------------------------------------------

The start-up bench's post script failed on an 11 ns hold window at 552 ns,
in the middle of the supply ramp. The record is now judged only from one
period after the ramp ends.

3.4 Transient step of 20 ps
---------------------------

Every transient bench asked for ``tran 20p``, and ngspice then takes 20 ps as
its largest step, 2,500 steps a period. The sfdr bench took 6.7 s of CPU time
a period at tt. With the largest step at 50 ps it took 3.6 s and read
92.57 dB against 92.92 dB; at 100 ps it took 2.5 s and read 91.95 dB. The
benches and the trim runs now hold the step to 50 ps.

3.5 Noise bench stopped by gate leakage at ff and 85 C
------------------------------------------------------

The noise bench holds each boosted gate at its pre-run level through a
100 kohm feed. At ff and 85 C the input gates leak about 110 nA through
the booster's well switch, so the static track run held gin_p 11 mV low and
the bench stopped on its own 5 mV check. Each driven gate's feed is now
raised by its leakage drop until the gate sits at its pre-run level, and
the check stays.

3.6 Settling step down taken from a long hold
---------------------------------------------

The settling bench stepped 1.7 to 0.1 V two periods after a 1 us hold of
1.7 V, so the step began from a settled state and not from the periodic
state of steady sampling, which leaves more of the previous sample behind.
Each step now follows eight periods of steady sampling. In the sign-off
run at 325652d the worst step reads 0.1232 mV at ss_hot (0.1331 mV at ff,
85 C, 1.89 V) against 0.75 mV.

4. Layout of the core
=====================

4.1 Faults found while drawing
------------------------------

Each of the following was found by DRC, LVS or the ron bench of the sh_core
configuration, and mended in layout/sh_core.py.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure
     - Cause and fix
   * - via3 cuts of 0.205 um (via3.1_b)
     - Off-grid cut centres. Centres now snap to the 5 nm grid.
   * - licon.7 and met1.5 on taps
     - A tap contact needs 0.12 um of tap beyond it in one direction, and
       met1 0.06 um past the end mcon. Both are drawn.
   * - LVS short between xp, outp and vss
     - Array risers placed at the wrong x. Caught by LVS and moved.
   * - Ron spread 12.1 ohm at ss_cold
     - Fingers of 4 um fall in the kit's 3 to 5 um model bin, not the
       schematic's bin from 7 um. Fingers are now at least 7 um wide.
   * - Ron spread 12.0 ohm at ss_cold from booster wiring
     - Boosted-node wiring shared the gate drive at high input. Devices now
       hang from the channel, the gate track takes the lowest slot and the
       boost capacitor sits over its pfets (9.1 ohm).
   * - A 1.2 ohm step in the ron bench at 0.9 V
     - The bench changed ramp direction there and the gate's lag added a
       step. Rising and falling ramps are averaged.
   * - nwell.8 between thick-oxide pfets
     - 2 um between their n-wells. Drawn with 1.5 um of clearance and
       0.33 um of well enclosure.
   * - 1 fF from grs into xn
     - XCRS sat beside the xn trunk. Centred, it couples 0.2 fF.

5. Real-number model
====================

5.1 Model SFDR 6 dB under the transistors at tt
-----------------------------------------------

The first fit of the model bench took the OTA's term of the charge equation
from the OTA input read at the end of each hold, and the model's SFDR read
87.0 dB at tt against 93.1 dB on the transistors. Played back through the
model, the ramp run's own input missed the transistors' held values by up to
36 uV in a pattern that followed the ramp's direction, because the OTA input
at the end of hold also carries a part that follows the input's direction
and not the output. The fit now takes that term from the fitted OTA curve, as
the model evaluates it. The attempts are listed in the following table, each
from the model bench at tt and at the slow and fast corners (extracted core,
development runs before 5c390fe).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Model against transistors
   * - Lag from ramps that start away from the level, OTA term from the
       measured OTA input
     - 87.0 against 93.1 dB at tt (6.1 dB), 77.2 against 79.6 dB at ss_hot,
       81.1 against 79.0 dB at ss_cold, 93.1 against 90.2 dB at ff_cold
   * - OTA term from the fitted curve, plus a term in the square of the
       slope read from ramps against a DC period at each level (applied to
       the model's samples in Python, not built)
     - 92.7 against 93.1 dB at tt, 78.2 against 79.6 dB at ss_hot. Not
       built, because it moved ss_hot from 0.04 to 1.4 dB and needs 13 more
       periods of the whole circuit at each corner
   * - OTA term from the fitted curve (built)
     - 91.3 against 93.1 dB at tt, 79.7 against 79.6 dB at ss_hot, 81.6
       against 79.0 dB at ss_cold, 91.3 against 90.2 dB at ff_cold

A tighter tolerance (reltol 1e-5) moved neither the ramp run's time
constants nor, by more than 0.7 dB, the transistors' SFDR at tt.

5.2 Held value that follows the input during hold
-------------------------------------------------

With the input held at a level through track and stepped to another level in
hold, the held value at ss_hot moved by up to 17 uV when the hold-phase input
was 0.15 V, and by under 3 uV at tt. The model has no such term. It is small
against the 79 uV second harmonic at ss_hot, and the model bench's agreement
row includes it.

5.3 Hold that ends in the next period
-------------------------------------

The end of hold, read 0.2 ns before phi2 falls, lies 50.1 ns after the clk
rising edge that starts its track, so it fell outside the first model's
period window. The model now times the hold from its sampling edge.

5.4 Start-up in the static run
------------------------------

The first static run began without initial conditions, and its first levels
carried the output common mode's start-up (210 mV off vcm). The run now
starts from the trim bench's initial conditions and three periods of
pre-roll.

5.5 Model noise state left at zero
----------------------------------

Verilator sees no rising edge on the first eval(), so the model's reset tick
was skipped and its noise generator stayed at zero, which gave a constant
1.7 mV offset in place of noise. The harness now evaluates once with the step
clock low before the reset tick.

5.6 Phase margin beyond the two-pole form
-----------------------------------------

With the planted Miller fault the loop bench read 91.7 degrees, which the
model's loop K/(s(1 + s/p)) cannot take. A margin above 89 degrees is modelled
as 89 degrees, which settles as a single pole, and the bench says so.

5.7 Model agreement with the schematic core
-------------------------------------------

The run of `make schematic` at 5c390fe fitted the model on the whole circuit
with the core's schematic and read a difference of 3.03, 3.28, 6.32 and
1.51 dB at tt, ss_hot, ss_cold and ff_cold, the model's SFDR above the
transistors' at the first three. The same fit agrees within 2.6 dB with the
core extracted, where the locked row is judged. The model has no term for
the square of the input slope at the sampling edge (section 5.1) or for the
input during hold (section 5.2), and which of them sets the larger
difference on the schematic core was not separated. The miss stands in
signoff/pending.

5.8 Model clock record from a floating-point phase
--------------------------------------------------

The model bench first built the bench clock from the time modulo 50 ns, and
rounding made one period a step short, so the harness refused the record
(a clk rising edge 49.99 ns after the one before). The clock is now built
from whole step counts.

5.9 Model parameters from block runs
------------------------------------

The model bench now takes each parameter from a block run at its corner:
the input switch's lag from the on-resistance bench, the static transfer,
the sampling-edge lag and slope-square terms, the input in hold and the clock
windows from the core and clock generator on an ideal hold integrator, and
the OTA's transfer, feedback factor, loop, slew and slow tail from the OTA,
CMFB, bias and trim DAC on the core's capacitors with ideal switches. The
whole circuit is run only for the comparison record, and a corner takes 290
to 316 s. The model bench (extracted core, `signoff sim` on the tree of 94254d5
with the new bench) read 4.82, 7.64, 1.80 and 1.36 dB at tt, ss_hot, ss_cold and ff_cold
against 3 dB (model 88.37, 80.49, 79.48 and 98.50 dB, transistors 93.19,
88.12, 77.68 and 99.86 dB). The switch's own lag spreads 6.0 ps at tt, but the
input pin's 200 ohm source lag falls 2.9 ps over the same range, so the core
run's lag spreads 3.8 ps, and the OTA's part brings the model's tau(v) to
1.3 ps, near the 1.2 ps that the old whole-circuit fit read. The misses at tt and ss_hot follow
the slope-square term of the core run (-48 and -128 uV at 40 V/us), which the
whole circuit cancels in hold. With the core's schematic the bench read 4.58, 5.12, 0.75 and 1.60 dB.
Diagnostic runs at tt with the plates saved
showed the same second-order charge at the sampling edge with and without
the OTA, while the held value of the whole circuit carried 60 uV less x^2
and 67 uV less x cos, half of it as OTA input at the end of hold together with
a top-plate common mode that falls by 54 mV x^2. Neither block reproduces
that common mode, because each replaces the other by an ideal part, so the
row stays listed with this mechanism. A memory term from the OTA run was
tried and withdrawn, because at ss_cold every hold at -0.8 V read 150 uV off
the long hold whatever preceded it, and the fitted term moved ss_cold by
2.3 dB.

In the sign-off run at 65fc71b, with the faster booster and the replica
trim unit, the bench read 5.45, 6.43, 2.04 and 4.58 dB at tt, ss_hot,
ss_cold and ff_cold, in 453 to 494 s a corner. With the first stage's
headroom repair (section 2.12, tree of 41bdbb2, `signoff sim` of the model
bench, extracted core) it reads 1.25, 0.64, 2.03 and 0.69 dB (model 85.30,
76.30, 79.04 and 97.30 dB, transistors 86.54, 76.94, 77.02 and 97.99 dB),
within 3 dB at every corner, and with the core's schematic (`signoff sim` of
signoff/schematic/urbos_schematic.toml on 1734fd2) 1.50, 0.77, 0.20 and
0.41 dB. The transistors' SFDR at tt and ss_hot fell by
6.5 and 9.8 dB with that repair, to where the model's already lay, so the
hold-phase cancellation above no longer shows as a difference; the
mechanism has not been shown to be gone.

The model's noise parameter now holds the top plates' kT/C alone (138 uV at
tt), because the OTA's noise came from the whole-circuit noise bench. Until
a .noise run of the OTA fixture supplies it, the long records with noise
on under-count the noise, and their SNDR reads high.
