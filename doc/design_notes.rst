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
and puts 2.4 V across XMPU and XMKI. XCBH is back, sized for a 0.15 V dip,
with the reason beside it.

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

1.4 Booster turn-off links its input to vss (R9, open)
-----------------------------------------------------

A probe of the whole circuit at tt (12 periods, alternating 0.1 and 1.7 V)
showed what the booster's turn-off costs. At phi1 falling the vin pin dips
from 1.70 V to 1.32 V and outp dips from 0.90 V to 0.71 V, because XMBOT
grounds bot while the gate still holds XMIN on. The plates and the output
reset lose common-mode charge after phi1e, so the X common mode ends hold
up to 105 mV low and the output common mode up to 50 mV low at full scale.
The differential sample is not affected (SFDR 83.5 dB at tt).

Two repairs were tried and withdrawn. A delayed ground (XMBOT driven by a
slow copy of clkb) read 2.42 V across XMTG (Vds) and XMCH (Vgd) in the stress
bench at ff_cold. A current-limited XMBOT (1 um by 0.5 um) cut the vin dip
to 30 mV and the X common-mode error to 45 mV, but left the boost capacitor's
top at 2.9 V while the gate had collapsed. Both fail for one reason: the top
stays at Vin + vdd until bot is grounded, so bot can be grounded neither
early nor late. A repair needs thick-oxide XMTG and XMCH, or a turn-off that
discharges the gate onto bot before bot is grounded. XMBOT is driven from
clkb again.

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
(Vds 0.13 V), because the L 1 cascodes need a larger |Vgs| than the pair.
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
600 MHz. The repair is a pair at higher gm/ID, loads at lower gm/ID (longer
L) and more Cc, within the Cx budget. It is not done yet, and the row
stays on the pending list.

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
