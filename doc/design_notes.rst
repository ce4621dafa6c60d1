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
gate within 1.98 V of the plates, and the parallel pfet_01v8_lvt grew to
24 um to carry 1.0 to 1.3 V.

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
are now 100 fF, which brought the error to 88 mV, most of it from the CMFB's
start-up. The function pre-roll was raised from four to eight periods, which
left 38 mV. The rest is a static error of about 20 mV, set by how far cmc
must sit from vbcm to balance the second stage, and a dip of about 100 mV at
the start of hold from the asymmetric differential slewing of the class-A
output stage, which the CM loop has not recovered by the end of hold.

3. Testbenches
==============

3.1 Trim drift read as zero
---------------------------

The trim bench's runs at -40 C and 85 C first gave exactly the 27 C offset.
``option temp`` followed by ``reset`` keeps the header's ``.temp``, so the
temperature never changed. The deck now sets ``set temp`` after ``reset``,
which a diode test deck showed to take effect.

3.2 Start-up record rejected by the hold-window check
-----------------------------------------------------

The start-up bench's post script failed on an 11 ns hold window at 552 ns,
in the middle of the supply ramp. The record is now judged only from one
period after the ramp ends.
