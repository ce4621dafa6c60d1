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
  ibias -> bias ---> vbp vbn vbc vbcm itrim ---> trim_dac <--- trim[5:0]
  outp, outn ---> cmfb ---> cmc (second-stage CM gates)
```

## 2 Results

The following table gives every row of the sign-off configuration
signoff/urbos.toml with its limit, its worst value over the corners (tt,
ss_hot, ss_cold, ff_cold) or the 20 mismatch samples at tt, and where that
worst value lies. Every figure comes from the schematic netlists of the
blocks, with junction areas and estimated wire loads, simulated in the whole
circuit through the bench harness. No row has run on the extracted core yet,
and the real-number model does not exist yet. The table was made by
`python3 doc/results_table.py RUN` from the run named in its last column.

| Row | Limit | Worst | Corner | Status | Source | Run |
|---|---|---|---|---|---|---|
| function_typical | at most 16 mV | 0.3766 | tt | met | schematic | signoff run at 79586d5 |
| function | at most 16 mV | 0.5022 | ss_hot | met | schematic | signoff run at 79586d5 |
| settling | at most 0.75 mV | 0.0771 | ss_hot | met | schematic | signoff run at 79586d5 |
| sfdr | at least 64 dB | 82.22 | ss_cold | met | schematic | signoff run at 79586d5 |
| sfdr_stretch | at least 70 dB | 82.22 | ss_cold | stretch, met | schematic | signoff run at 79586d5 |
| noise | at most 250 uV | 392.2 | ss_hot | not met | schematic | signoff run at 79586d5 |
| offset_trimmed | at most 1 mV | 0.3247 | tt sample 10 | met | schematic | signoff run at 79586d5 |
| offset_untrimmed | reported mV | 8.777 | tt sample 17 | reported | schematic | signoff run at 79586d5 |
| offset_drift | at most 1.5 mV | 2.099 | tt sample 17 | stretch, not met | schematic | signoff run at 79586d5 |
| trim_range | at least 4 codes | 17 | tt sample 7 | met | schematic | signoff run at 79586d5 |
| gain_error | at least -0.5, at most 0.5 % | -0.0682 | tt sample 18 | met | schematic | signoff run at 79586d5 |
| phase_margin | at least 55 deg | 64.96 | ff_cold | met | schematic | signoff run at 79586d5 |
| cm_phase_margin | at least 45 deg | 74.44 | ff_cold | met | schematic | signoff run at 79586d5 |
| startup | at most 16 mV | 10.68 | ff_cold | met | schematic | signoff run at 79586d5 |
| power | at most 6.5 mW | 3.98 | tt | met | schematic | signoff run at 79586d5 |
| model_agreement | at most 3 dB | - | - | not measured | - | signoff run at 79586d5 |
| x_common_mode | at most 100 mV | 108.9 | ff_cold | not met | schematic | signoff run at 79586d5 |
| output_common_mode | at most 30 mV | 29.73 | ff_cold | met | schematic | signoff run at 79586d5 |
| switch_stress | at most 1.98 V | 2.161 | ff_cold | not met | schematic | signoff run at 79586d5 |

The rows switch_stress, x_common_mode and output_common_mode are the
project's own. Rows that are not met stand in signoff/pending with their
figure and reason, so the run ends in SIGNOFF OPEN, not PASS. The sfdr bench
also prints the CPU time of one clock period of the whole circuit
(cpu_s_per_period). In the run at 79586d5 it read 7.1 s at tt and 6.9 to
7.6 s over the corners, with eight simulations sharing eight cores, against
the 4 s aimed at for the extracted core. SFDR in that run was 92.8 dB at tt
and 82.2 dB at ss_cold. The whole run took 21 minutes on eight cores.

## 3 Building and testing

Two commands do all the set-up on a fresh machine. The first builds
everything from source (the kit's gm/ID and delay tables, the sizes) and runs
`signoff run` on every configuration in signoff/. The second runs the tests.

    make signoff
    make test

`make setup` installs the Python packages of requirements.txt, and `.ci/run`
calls both commands and prints the open items. `make pending` prints them on
their own. A clean clone of 7579ab5 passed `.ci/run` in 22 minutes on eight
cores, with an empty HOME, ending in SIGNOFF OPEN.

The project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending). |
| ngspice 45 | every simulation |
| SKY130 under `$PDK_ROOT` | the device models (sky130A, libs.tech/combined) |
| Python 3.11 | sizing scripts, post scripts and tests (numpy, spicelib, matplotlib, pytest) |

Raw files are read with spicelib's `RawRead` in its ngspice dialect
(urbos/rawfile.py). The noise bench writes ASCII raw files and its post
script reads them directly, because RawRead took minutes and gigabytes on a
noise raw file of 7,750 vectors.

The configuration carries one planted fault (tests/faults), a patch that
wires the Miller capacitors past their nulling resistors. The faults check
applies it to a copy of the project and requires the row phase_margin to
fail. Without it the hold loop keeps 65 to 74 degrees over the corners, and
with it 42.5 degrees at tt and 45.7 degrees at ss_hot (loop bench on a
patched copy, outside CI).

## 4 Repository

The repository is laid out as in the following table.

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top level urbos_sha.sp, the next-stage load |
| benches/ | ngspice decks with their post scripts |
| design/ | gm/ID and delay table sweeps, sizing scripts |
| urbos/ | measurement, raw-file reading and kit headers (Python) |
| signoff/ | configuration, the locked limits copy, the pending list |
| tests/ | pytest tests, their cases and the planted fault |
| doc/ | design review, design notes and the results-table script |
