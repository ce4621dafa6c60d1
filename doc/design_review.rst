.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their coverage
.. ---------------------------------------------------------------------------

=====================================
URBOS design review findings
=====================================

1. Findings
===========

The plan was reviewed by readers who worked concrete cases through it and
reported only faults that they could show. The first cut of the circuits was
then read and simulated the same way, which gave R8 to R16, and a review of
the landing at 7f726fd gave R17 to R21, and runs at the fast and hot
corners gave R22. Each finding is
listed in the following table with its failing case, its severity, the fix,
and the test or run that covers it. A run named here as "pending" is not
built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, +0.8 V held then -0.8 V sampled. The output reset pushes Cc's
       charge onto the first-stage outputs, and 18 to 90 mV of the previous
       sample is frozen onto Ch at phi1e.
     - serious
     - The OTA has a first-stage reset in phi1. Both resets keep
       (gm1 R1/2)(gm2 R2/2) under 0.05.
     - function bench (alternating 0.1 and 1.7 V record), settling bench
       (memory figure), trim bench
   * - R2
     - tt, beta GBW 52 MHz. Every later period with the same input repeats
       the same incomplete settling, so the planned bench reads 0 mV
       against a real 2.2 mV.
     - serious
     - The settling bench stops its clock for a 1 us hold after the step
       sample and takes the settled value at its end, in both directions;
       each step follows eight periods of steady sampling.
     - row settling
   * - R3
     - ss_hot at 58 degrees. The two-pole envelope leaves 8.2 mV after
       18 ns of linear settling.
     - serious
     - beta GBW at least 80 MHz with at least 65 degrees at ss_hot. The
       loop bench prints the closed-loop poles' real part.
     - loop bench, row settling at ss_hot
   * - R4
     - ff_cold, 1.89 V, 1.7 V input. A rule on any two terminals flags the
       boosted gate, and the gate pull-down cascode sees 2.3 V.
     - serious
     - The stress rule is per terminal pair, \|Vgb\| only while off. The
       cascode is an nfet_g5v0d10v5, and the noise bench shows it adds no
       negative term.
     - row switch_stress (stress bench), noise bench
   * - R5
     - ss_cold, 1.71 V, 1.1 V input. A transmission-gate bottom-plate short
       needs 45 ns against a 22 ns hold.
     - serious
     - Switches between 0.8 and 1.3 V get boosted gates. The short stays
       under 500 ohm over 0.5 to 1.3 V at ss_cold.
     - settling step from 0.1 to 1.1 V, rows sfdr and function at ss_cold
   * - R6
     - ss_cold. A pfet_01v8 pair leaves 0.1 V for the tail, and the lvt
       pair's mismatch outgrows a +/-16 mV trim.
     - serious
     - pfet_01v8_lvt pair in its own well, Cx of 0.4 pF, trim range from the
       measured spread.
     - rows trim_range, offset_trimmed, offset_untrimmed (trim bench),
       row function at ss_cold
   * - R7
     - The planned runs add to 203 CPU minutes, 25 minutes on 8 cores.
     - serious
     - Whole-circuit runs planned in periods, short trim runs from initial
       conditions, faults aimed at short benches.
     - CI duration, the sfdr bench's cpu_s_per_period
   * - R8
     - tt, 1.7 V input. The short's booster drains the floating bottom
       plates, the X common mode sits near 0.1 V in hold and the held
       error is 22.5 mV.
     - serious
     - The short's gate is boosted from vicm, a driven node, which keeps
       a full boost within 1.98 V of the plates. A pfet_01v8 in parallel
       carries the top of the plate range.
     - rows function_typical and function, project row x_common_mode
   * - R9
     - tt. Every booster grounds its capacitor's bottom plate at once at
       turn-off, so the switch input is linked to vss while the gate falls.
     - margin
     - XMCH and XMTG are pfet_g5v0d10v5 and XMBOT is current-limited, so
       the gate collapses and opens XMIN before bot moves, and only 5 V
       devices see the top at Vin + vdd. The vin dip fell from 187 to
       71 mV at ff_cold. The output reset's booster takes vicm, so it draws
       nothing from outp. XCBH was later replaced by XMIC, which ties bot to
       the input from the clock edge (URBOS design notes, section 1.8).
     - project rows x_common_mode and output_common_mode, switch_stress
   * - R10
     - tt. 50 fF sense capacitors couple a fifth of an output CM move onto
       cmc, and the output CM ends hold 140 mV from vcm.
     - margin
     - 100 fF sense and refresh capacitors, a vbcm reference set where the
       loaded second stage balances, and a function pre-roll of eight
       periods that covers the CM settling.
     - project row output_common_mode (function bench), loop bench CM
       margin
   * - R11
     - tt, tail 374 uA. beta GBW is 59 MHz against 80 MHz at ss_hot, and
       the upward slew is 55 V/us.
     - margin
     - Bias currents sized from the settling budget.
     - loop bench, row settling at ss_hot
   * - R12
     - tt. The PMOS cascode gate was pulled to 0.13 V, leaving the input
       pair 0.15 V.
     - margin
     - The bias block sets the cascode gate (vbc) near 0.15 V from five
       20 uA copies into 1.46 kohm of poly, held by a 2 pF MIM, because a
       single copy let vbc dip below vss at a phase change.
     - loop bench and function bench at ss_cold
   * - R13
     - tt. A 4 um itrim replica gives 0.67 uA units against 0.35 uA.
     - range
     - The replica is 39 repeated DAC units of 1.06 um by 4 um, so each
       unit carries 0.51 uA.
     - trim bench
   * - R14
     - A layout coupling or extracted switch parasitics move gain or SFDR,
       while the schematic rows and the core's own checks pass.
     - serious
     - sh_core is drawn (layout/sh_core.py) and has its layout key in the
       whole-circuit configuration, so every bench of every row simulates
       the extracted core inside the whole circuit. Its estimated top-plate
       wire loads left circuits/urbos_sha.sp.
     - every row of signoff/urbos.toml, with the core extracted, in the
       sign-off run at daff866; DRC, LVS, extraction and the on-resistance
       row in signoff/sh_core.toml in the same run
   * - R15
     - ff_cold. Clock drivers sized for three times their load overshoot
       vdd by 60 to 90 mV, and a booster device sees 1.967 V.
     - margin
     - Drivers sized from their measured loads.
     - row switch_stress
   * - R16
     - ss_hot. The 4 um early switch lets X+ move 21 mV at the sampling
       instant, and the second harmonic limits SFDR to 60 dB.
     - serious
     - Early switches sized for the 43 uA sampling current (X+ within 5 mV
       at ss_hot), dummies at half size.
     - row sfdr at every corner

   * - R17
     - ss_hot, 349 uV of noise on the extracted core against 250 uV. The
       nfet loads at gm/ID 14.5 carry 47 % of the hold noise power (an nfet's
       channel noise is 1.8 to 2.4 times 4kT gm here), and the loop's
       crossover is far above what settling needs.
     - serious
     - Loads degenerated by poly (nmos cascodes removed), second-stage
       drivers copying the loads on a shared resistor so that the
       common-mode loop is unchanged, Cc and Rz traded from the settling
       margin (URBOS design notes, section 2.10).
     - row noise at every corner on the extracted core, with every other row;
       project row cm_gain_margin
   * - R18
     - tt. The model's parameters are fitted to one whole-circuit ramp run;
       the fitted lag spread is 1.21 ohm where the core's Ron bench reads
       5.55 ohm.
     - serious
     - Each parameter from the block run that sets it: the switch's lag
       from the on-resistance bench, the sampling-edge and clock terms from
       the core and clock generator on an ideal hold amplifier, the OTA's
       transfer, loop, slew and slow tail from the OTA on ideal switches;
       the whole circuit only for the comparison (URBOS design notes,
       section 5.9).
     - row model_agreement at every corner; within 3 dB at all four in
       the model bench's `signoff sim` runs on 41bdbb2 (2.03 dB at worst)
   * - R19
     - Every corner, supply ramp: XMCH's p+ at vdd sits 0.78 to 1.0 V above
       its n-well in all four boosters.
     - serious
     - A well switch in every booster (XMWV to vdd, XMWT to the capacitor's
       top) holds the n-well at the higher of the two from the start of the
       supply ramp (URBOS design notes, section 1.7).
     - stress bench, project row junction_forward_bias (at most 0.4 V) at
       every corner, supply ramp included
   * - R20
     - No bench measures the clock budgets at the switch gates, the phi1e
       lead, the hold window or phi2's fall after clk.
     - serious
     - A timing bench on the whole circuit (benches/timing.sp) at 0.15 and
       1.65 V input, with the budgets as project rows; the fast hot
       crossing's error traced to the OTA's gain (URBOS crossings,
       section 4). The input boosters turn on faster (XMIC, a wider XMTG,
       XMPM holding the pull-down's middle node) and the clock generator's
       gap21 element is smaller.
     - timing bench rows clock_gap_min, clock_gap_max, early_phase_lead,
       hold_window, boosted_gate_settling and phi2_fall_after_clk, met at
       every corner since the faster booster (URBOS design notes,
       section 1.13)
   * - R21
     - model_fit and trim read ngspice errors on stdout only, and trim
       accepted a record that stopped after two of its three periods.
     - serious
     - One runner (urbos/spice.py) that fails on an error line on either
       stream, a non-zero exit, and a missing, short or stale record.
     - tests/test_spice.py (garbled, truncated and failing runs)
   * - R22
     - ff, 85 C: loop gain 45 dB, gain error -0.82 %, settling 0.92 mV,
       noise 270 uV.
     - serious
     - Pair bulk on vdd, vbc 3/17 of vdd. Cc 5.5 pF with Rz halved took
       11 uV off the noise but raised the model's difference to 9.65 dB,
       so it was undone (URBOS design notes, section 2.12).
     - signoff/fast_hot.toml; noise pending

2. Minor findings
=================

The minor findings are listed in the following table with their fix and
coverage.

.. list-table::
   :header-rows: 1
   :widths: 40 32 28

   * - Finding
     - Fix
     - Covered by
   * - With 63 units, code 32 gives one unit of offset
     - 64 units, one fixed on trimn
     - trim bench
   * - X+ wired to the OTA's inp inverts the output or latches
     - X+ drives inn, Ch+ returns from outp
     - function bench
   * - The bottom plates kick each output about 0.09 V at phi2
     - slew budget uses 0.47 V per side
     - settling bench
   * - Reset noise frozen on Ch and the OTA's excess noise were missing
     - noise table with both, Cc at least 2 pF, a track-phase .noise run
     - noise bench
   * - Hold-phase .noise needs a DC path at floating nodes
     - resistors with noisy=0 or initial conditions
     - noise bench
   * - Three pre-roll periods do not settle the SC CMFB
     - eight-period pre-roll in the function bench
     - project row output_common_mode
   * - 72 dB of gain gives a 0.056 % gain error
     - 74 dB, settling's 0.09 % in the gain budget
     - gain bench, loop bench
   * - A trim unit proportional to the tail drifts 15 to 22 % over
       temperature
     - unit current from a replica
     - trim bench drift figure (the unit current is a fixed share of the
       bench current, so the step does not follow gm1 yet)
   * - The CMFB refresh capacitors double the output load in phi2
     - twice the sense capacitance in the loop and settling loads
     - loop and settling benches
   * - Gaps of 1.5 ns leave exactly 22 ns of hold
     - gaps at most 1.2 ns at the ss corners
     - timing bench rows hold_window and clock_gap_max (the latter missed,
       signoff/pending)
   * - The non-overlap at the clkgen outputs is not the one at the gates
     - gaps measured at the gates, after the bootstrap delay
     - timing bench rows clock_gap_min and clock_gap_max
   * - The CM loop's load is larger in track than in hold
     - the row reports the worse of track and hold
     - row cm_phase_margin
   * - Interpolating codes 16 and 48 crosses the DAC's major carry
     - its step error is in the residual budget
     - row offset_trimmed
   * - The SFDR terms add to -70 dBc, so the stretch has no margin
     - accepted, the row is a stretch goal
     - row sfdr_stretch
   * - Second review: the noise sum counted the output reset twice and held
       the boosted gates at 2.34 V where the circuit gives about 1.95 V
     - the track sum leaves out the sampling core's switches (held by the
       top-plate kT/C) and the gates sit at the levels of a transient
       pre-run; the bench says what the track term holds
     - noise bench, tests/test_noise_post.py
   * - Second review: the hold-phase common-mode loop is conditionally
       stable (phase past -180 deg at 1.88 MHz with 18.3 dB of gain at tt)
     - the loop bench prints both gain margins of the common-mode loop; the
       quiet OTA's loop does not pass -180 deg below its crossover
     - project row cm_gain_margin, tests/test_loop_post.py
   * - Second review: the Miller-doubled fault's patched line still said
       2.07 pF
     - the patches follow the new netlist and their comments say what the
       bug does
     - faults check
   * - Second review: stale comments (10.8 ohm, 38 mV at XMBOT, TRIM_A in
       0.35 uA units, R12 and R13 fix text)
     - comments brought in line with the runs
     - read against the runs they cite
   * - Second review: documents (lowest noise attempt, mismatch rows said
       four corners, trim_dac.sp called hand-written)
     - pending and README noise text from the new runs; mismatch rows say
       tt; trim_dac.sp named as written by design/size_trim_dac.py
     - read against the runs they cite
   * - Second review: the spectrum plot is at tt only and the sweep plot has
       no limit line; the long records' SFDR is set by the model's noise
     - the spectrum is drawn at the corner of the lowest SFDR, the sweep
       plot carries the SFDR limit, and the sweeps give SFDR with the noise
       off and SNDR with it on
     - doc/datasheet_plots.py and urbos/long_records.py, plots of the
       sign-off run at 65fc71b
   * - Second review: a user cannot integrate from the datasheet alone (no
       absolute maximum ratings, timing table or diagram, pin loads, trim
       coding, power-up sequence or views)
     - datasheet sections on absolute maximum ratings, timing, pin loads,
       offset trim, power-up and views; the timing table and diagram are
       written by doc/timing_table.py and doc/timing_diagram.py from timing
       bench runs, the pin loads by doc/pin_loads_table.py from
       benches/pin_loads.sp
     - tests/test_timing_table.py, tests/test_timing_diagram.py,
       tests/test_pin_loads_table.py, tests/test_startup_settling.py; the
       figures read against the runs they name
   * - Second review: on a fresh machine make signoff needed make setup
     - make signoff, make test and the tables install the Python packages
     - .ci/run on a clean clone with an empty HOME
   * - Fast and hot review: the step down followed a long hold; the
       datasheet said every row is met and gave no supply ramp time
     - settling steps after steady sampling; the datasheet names the
       corners judged, the noise miss and a 1 us ramp
     - row settling; figures read against the sign-off run at 325652d
