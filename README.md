# URBOS bootstrapped sample-and-hold front end

URBOS is the sample-and-hold front end of a pipeline ADC for a megapixel CMOS
image sensor, delivered as transistor-level IP in SKY130 at 1.8 V. It samples
a single-ended pixel-chain signal of 0.1 to 1.7 V at 20 MS/s with
bottom-plate sampling through constant-Vgs bootstrapped NMOS switches, and
holds Vin - Vcm as a differential voltage of up to +/-0.8 V around 0.9 V for
the first 1.5-bit stage. Charge moves from 1 pF sampling capacitors onto 1 pF
hold capacitors around a PMOS-input two-stage fully differential OTA with
Miller compensation, switched-capacitor common-mode feedback and a 6-bit
offset trim.

## 1 Block diagram

```
            phi1 (bootstrapped)         phi2 short (boosted from vcm)
  vin ---[XSIP]---+--- bp_p ---||Cs+||---+--- xp ---> OTA inn     outp ---+--> stage_load
                  |                      |    ||Ch+||<--------------------+
                  |                [phi1e, vicm]                          |
  vcm ---[XSIN]---+--- bp_n ---||Cs-||---+--- xn ---> OTA inp     outn ---+--> stage_load
                                              ||Ch-||<--------------------+
  clk ---> clkgen ---> phi1 phi1e phi2 (and complements)
  ibias -> bias ---> vbp vbc vbcm itrim ---> trim_dac <--- trim[5:0]
  outp, outn ---> cmfb ---> cmc (second-stage CM gates)
```

## 2 Results

The following table gives every row of the sign-off configuration
signoff/urbos.toml with its limit, its worst value over the corners (tt,
ss_hot, ss_cold, ff_cold) or the 20 mismatch samples at tt, and where that
worst value lies. Every figure comes from the whole circuit with the drawn
sampling core extracted by Magic (capacitance only) and the other blocks as
schematic netlists with junction areas and estimated wire loads between the
blocks, simulated through the bench harness. The sign-off command labels
such mixed runs "schematic" in its own tables; the sampling core in them is
the extracted layout. The row model_agreement is a model figure: the
difference between the SFDR of the real-number model, with parameters fitted
at that corner, and the SFDR of the same record on the whole circuit. The
table was made by `python3 doc/results_table.py RUN` from the run named in
its last column.

| Row | Limit | Worst | Corner | Status | Source | Run |
|---|---|---|---|---|---|---|
| function_typical | at most 16 mV | 0.8008 | tt | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| function | at most 16 mV | 0.9119 | ff_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| settling | at most 0.75 mV | 0.1232 | ss_hot | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| sfdr | at least 64 dB | 76.94 | ss_hot | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| sfdr_stretch | at least 70 dB | 76.94 | ss_hot | stretch, met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| noise | at most 250 uV | 237 | ss_hot | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| offset_trimmed | at most 1 mV | 0.4326 | tt sample 18 | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| offset_untrimmed | reported mV | 10.69 | tt sample 4 | reported | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| offset_drift | at most 1.5 mV | 0.7452 | tt sample 10 | stretch, met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| trim_range | at least 4 codes | 18 | tt sample 4 | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| gain_error | at least -0.5, at most 0.5 % | -0.0739 | tt sample 5 | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| phase_margin | at least 55 deg | 66.86 | ff_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| cm_phase_margin | at least 45 deg | 96.97 | ff_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| startup | at most 16 mV | 6.555 | ss_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| power | at most 6.5 mW | 4.427 | tt | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| model_agreement | at most 3 dB | 2.026 | ss_cold | met | model figure, parameters from block runs, compared with the whole circuit (extracted sh_core, other blocks schematic) | sign-off run at 325652d |
| x_common_mode | at most 100 mV | 66.35 | ff_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| output_common_mode | at most 30 mV | 11.82 | ss_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| switch_stress | at most 1.98 V | 1.967 | ff_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| junction_forward_bias | at most 0.4 V | 0.3847 | ss_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| cm_gain_margin | at least 10 dB | 31.89 | ss_hot | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| trim_end_phase_margin | at least 55 deg | 68.26 | tt code=0 | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| clock_gap_min | at least 0.4 ns | 0.4923 | ff_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| clock_gap_max | at most 1.2 ns | 1.11 | ss_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| early_phase_lead | at least 0.3 ns | 0.7746 | ff_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| hold_window | at least 22 ns | 22.34 | ss_cold | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| boosted_gate_settling | at most 1 mV | 0.2277 | tt | met | extracted sh_core, other blocks schematic | sign-off run at 325652d |
| phi2_fall_after_clk | reported ns | 0.4171 | ss_hot | reported | extracted sh_core, other blocks schematic | sign-off run at 325652d |

The rows switch_stress, junction_forward_bias, x_common_mode,
output_common_mode, cm_gain_margin, trim_end_phase_margin and the timing
rows (clock_gap_min to phi2_fall_after_clk) are the project's own. The
datasheet (doc/datasheet.rst) gives the same rows with the model's figures.
Rows that are not met stand in signoff/pending with their figure and
reason. The settling row's figure is the worst of three steps (0.1 to
1.7 V, 1.7 to 0.1 V and 0.1 to 1.1 V), each after eight periods of steady
sampling, against the value settled at the end of a 1 us hold.

The rows were judged at these corners:

- signoff/urbos.toml, core extracted, the four sign-off corners and the 20
  mismatch samples at tt: every row is met. model_agreement reads 1.248, 0.644, 2.026 and
  0.692 dB at tt, ss_hot, ss_cold and ff_cold (section 5). The noise row
  reads 224.7, 237.0, 184.2 and 206.6 uV. The stretch row offset_drift is
  met (0.7452 mV at worst) since the trim unit comes from a replica of the
  input stage (URBOS design notes, section 2.9). The run ends in SIGNOFF
  OPEN, not PASS, because one planted fault is no longer caught (the
  listed miss urbos:faults:bypass_nulling_resistors).
- signoff/fast_hot.toml, core extracted, ff at 85 C with the fast passives
  at 1.71 and 1.89 V: gain error over 20 mismatch samples at each (-0.2718 % at worst),
  settling (0.1331 mV), phase margin (67.33 deg) and common-mode phase
  margin (95.69 deg) are met, and the sfdr bench, run at both corners
  through a copy of the configuration with that bench added (`signoff sim`
  on 325652d), reads 90.28 and 90.66 dB at 1.71 and 1.89 V. The noise
  estimate misses: 268.43 uV at 1.89 V and 270.24 uV at 1.71 V against
  250 uV, so the front end does not meet its noise row with fast
  transistors at 85 C. The miss stands in
  signoff/pending (URBOS design notes, section 2.12).
- The crossings of section 4 (schematic core, outside CI) add noise misses
  at ff, 85 C, 1.71 V and at ss, 85 C with the low passives, and a stress
  miss at ss, 1.89 V, -40 C.

The sfdr bench also prints the CPU time of one clock period of the whole
circuit (cpu_s_per_period). In the clean-clone CI run of b6ae976, with the
core extracted and the runs sharing eight cores, it read 3.46 to 3.95 s over
the corners, within the 4 s aimed at. The run at 5c390fe read 7.6 to 8.5 s
because a second whole run (`make schematic`) shared the machine with it, so
its CPU times are not comparable.

## 3 Layout of the core

layout/sh_core.py draws sh_core with gdstk and writes build/gds/sh_core.gds
(`make layout`); it reads every device's type and size from
circuits/sh_core.sp and circuits/bootstrap_switch.sp. The 16 unit capacitors
sit in a 4 by 4 array in which every capacitor has one unit in each row and
column, inside a ring of 20 dummy units tied to vss. The top plates are two
met4 combs, each the other turned by 180 degrees. The booster is drawn once
and placed four times, the input switches and their boosters on the input
side, the early switches and their dummies on the OTA side.
doc/sh_core_layout.png is drawn from the GDS by layout/plot.py (`make plots`).

signoff/sh_core.toml judges the drawn core alone: Magic DRC, netgen LVS,
extraction, and the input switch's on-resistance spread over 0.15 to 1.65 V
(at most 12 ohm) from benches/sh_core_ron.sp on the extracted core at the
four corners. In the run on the tree of 36794c6 with the faster booster
(committed next) the core measured 197.6 um by 187.7 um (37,086 um2 in the
sign-off's count), was clean in DRC and LVS, and its spread read 6.65,
11.82, 9.03 and 2.88 ohm at tt, ss_hot, ss_cold and ff_cold. Magic counts the met4-over-met3 coupling across each MIM unit's
area in parallel with it (about 11 fF on a 250 fF unit), so the extracted
units read about 4.4 % high on Cs and Ch alike.

## 4 Crossings

`make crossings` runs the function, settling, loop, noise, startup and
stress benches at six crossings of the specification's ranges that the
sign-off corners leave out, and prints the table of doc/crossings.rst. It is
not part of CI. In the run at daff866, with the OTA before its redesign for
noise, every row held at every crossing except noise and one stress figure.
The noise and stress benches were run again at every crossing on 8f22699,
with the quiet OTA and the booster well switches (schematic core,
doc/crossings.rst, section 5). After the fast and hot repair the benches
were run at ff_hot_low_supply and the noise bench at ss_hot_low_passives on
325652d (doc/crossings.rst, section 6). Noise misses at both, 272.89 and
275.37 uV against 250 uV, and every other row holds at ff_hot_low_supply.
At ss with 1.89 V and -40 C the stress bench reads 1.9835 V on a clock
generator nfet in the supply ramp and 0.411 V of forward bias in the output
reset's booster (on 8f22699). These items stand in signoff/pending.

## 5 Real-number model

model/urbos_sha.sv is a real-number SystemVerilog model of the whole front
end. Verilator builds it with the harness model/harness.cpp (`make model`),
which reads an input record (or generates a sine) and writes the held
samples. The model tracks the input through a lag whose time constant follows
the input, samples at the falling edge of phi1e, solves the charge equation
with Cs/Ch, the feedback factor and the OTA's transfer over its output, and
settles through a two-pole loop with slewing. A seeded source adds the
sampled noise. tests/test_model.py checks it against closed forms.

The model bench (urbos/model_fit.py, bench model in the configuration)
takes each parameter from a block run at its corner: the input switch's lag
against input from the on-resistance bench (benches/sh_core_ron.sp), the
static transfer, the sampling-edge terms, the input during hold and the
clock windows from the core and the clock generator on an ideal hold
amplifier (benches/model_core.sp), and the OTA's transfer over its output,
feedback factor, loop, slew and slow tail from the OTA, CMFB, bias and trim
DAC on the core's capacitors with ideal switches (benches/model_ota.sp). The
whole circuit is run only for the comparison, the sfdr bench's record on the
model and on the transistors. The following table gives the sign-off run at
325652d, with sh_core extracted. These are model figures beside the
transistors' SFDR.

| Corner | Transistors | Model | Difference | OTA crossover | Bench wall time |
|---|---|---|---|---|---|
| tt | 86.54 dB | 85.30 dB | 1.25 dB | 61.19 MHz | 529 s |
| ss_hot | 76.94 dB | 76.30 dB | 0.64 dB | 49.14 MHz | 500 s |
| ss_cold | 77.02 dB | 79.04 dB | 2.03 dB | 63.35 MHz | 534 s |
| ff_cold | 97.99 dB | 97.30 dB | 0.69 dB | 78.88 MHz | 537 s |

The row is met at every corner. With the core's schematic the bench
(signoff sim of signoff/schematic/urbos_schematic.toml on 1734fd2, the same
circuit) read 1.50, 0.77, 0.20 and 0.41 dB at tt, ss_hot, ss_cold and
ff_cold. The whole circuit removes in hold part of the second-order charge
that the sampling edge leaves on the plates, with a top-plate common mode
that moves with the square of the input, and neither block fixture
reproduces it (URBOS design notes, section 5.9); since the first stage's
headroom repair the transistors' SFDR lies near the model's, so this no
longer shows as a difference, but the mechanism has not been shown to be
gone. The model's noise parameter holds the top plates' kT/C alone, so the
long records with noise on under-count the noise.

`make records` runs the 4096-point spectra and the input-frequency and
amplitude sweeps on the model with the parameters of the last whole sign-off
run, and doc/long_records.rst records them (model figures). `make
fault-model` runs the model bench at tt with the planted Miller fault below.
On 325652d the OTA block run then gave a crossover of 29.57 MHz and a slew
rate of 86 V/us, and the model's SFDR fell to 53.94 dB while the
transistors' fell to 57.25 dB, 3.31 dB apart.

## 6 Building and testing

Two commands do all the set-up on a fresh machine. The first builds
everything from source (the kit's gm/ID and delay tables, the sizes, the
core's layout) and runs `signoff run` on every configuration in signoff/.
The second runs the tests.

    make signoff
    make test

Both first run `make setup`, which installs the Python packages of
requirements.txt. `.ci/run` calls both commands and prints the open items. `make pending` prints them on
their own. A clean clone of e4d24cc passed `.ci/run` in 37 minutes on
eight cores, with an empty HOME, ending in SIGNOFF PASS for sh_core and
SIGNOFF OPEN for urbos; most of that time went to the model bench's serial
chain at the end of the run.

The project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending). |
| ngspice 45 | every simulation |
| SKY130 under `$PDK_ROOT` | the device models (sky130A, libs.tech/combined) and the rule decks |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn core, run by `signoff` |
| Verilator 5 and g++ | the real-number model and its harness |
| Python 3.11 | sizing scripts, post scripts, the layout script and tests (numpy, spicelib, gdstk, matplotlib, pytest) |

Raw files are read with spicelib's `RawRead` in its ngspice dialect
(urbos/rawfile.py). The noise bench writes ASCII raw files and its post
script reads them directly, because RawRead took minutes and gigabytes on a
noise raw file of 7,750 vectors.

The configurations carry three planted faults (tests/faults), each a patch
that the faults check applies to a copy of the project. In
signoff/urbos.toml the Miller capacitors are wired past their nulling
resistors, and the row phase_margin was to fail (43.5 degrees at ff_cold in
the run at 5c390fe). With the quiet OTA, whose Rz sits under 1/gm2, it no
longer does (62.0 to 64.4 degrees in the run at ee94626), so it stands in
signoff/pending as a listed miss. Also in signoff/urbos.toml both Miller
capacitors are drawn at twice their width, and the row settling must fail
(7.6 to 62.0 mV at every corner in the run at ee94626). The same fault
moves the model's parameters and SFDR (section 5). In signoff/sh_core.toml one array
unit's top plate is left off its X finger, the layout is drawn again, and
LVS must fail.

## 7 Repository

The repository is laid out as in the following table.

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top level urbos_sha.sp, the next-stage load |
| benches/ | ngspice decks with their post scripts |
| model/ | the real-number SystemVerilog model, its Verilator harness and make rules |
| design/ | gm/ID and delay table sweeps, sizing scripts |
| layout/ | the core's layout script and its plotting script |
| urbos/ | measurement, raw-file reading, kit headers, the trim procedure, the model bench and the long records (Python) |
| signoff/ | configurations, the locked limits copy, the pending list, the shared benches, the crossings, schematic and fault-model configurations |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, crossings, long records, the pictures and the scripts that make their tables and plots |
