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

RESULTS_TABLE

## 3 Building and testing

Two commands do all the set-up on a fresh machine. The first builds
everything from source (the kit's gm/ID and delay tables, the sizes) and runs
`signoff run` on every configuration in signoff/. The second runs the tests.

    make signoff
    make test

`make setup` installs the Python packages of requirements.txt, and `.ci/run`
calls both commands and prints the open items. `make pending` prints them on
their own.

The project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (signoff/pending). |
| ngspice 45 | every simulation |
| SKY130 under `$PDK_ROOT` | the device models (sky130A, libs.tech/combined) |
| Python 3.11 | sizing scripts, post scripts and tests (numpy, spicelib, matplotlib, pytest) |

Raw files are read with spicelib's `RawRead` in its ngspice dialect
(urbos/rawfile.py).

## 4 Repository

The repository is laid out as in the following table.

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top level urbos_sha.sp, the next-stage load |
| benches/ | ngspice decks with their post scripts |
| design/ | gm/ID and delay table sweeps, sizing scripts |
| urbos/ | measurement, raw-file reading and kit headers (Python) |
| signoff/ | configuration, the locked limits copy, the pending list |
| tests/ | pytest tests and their cases |
| doc/ | design review and design notes |
