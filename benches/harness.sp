* ----------------------------------------------------------------------------
* harness.sp  bench drive of the URBOS pins
* ----------------------------------------------------------------------------
* The deck defines vsupply, vin_source and clk_source (the ideal supply,
* input and clock) and the trim code, before or after this file.

* supply
Rvdd    vsupply vdd 1
Rvss    vss 0 1
Cpins   vdd vss 100p

* references
* They and the trim levels follow the ideal supply, so they ramp with it in
* the start-up and stress benches and hold 0.9 V and 0.5 V everywhere else.
Ecm_source  vcm_source  0 vsupply 0 {0.9 / vdd}
Rcm         vcm_source  vcm 50
Ccm         vcm 0 10p
Eicm_source vicm_source 0 vsupply 0 {0.5 / vdd}
Ricm        vicm_source vicm 50
Cicm        vicm 0 10p

* input, clock and bias current
Rin     vin_source vin 200
Rclk    clk_source clk 50
Ibias   0 ibias 20u

* trim word, offset binary, at supply level
Etrim5 trim5_source 0 vsupply 0 {floor(code / 32) - 2 * floor(code / 64)}
Etrim4 trim4_source 0 vsupply 0 {floor(code / 16) - 2 * floor(code / 32)}
Etrim3 trim3_source 0 vsupply 0 {floor(code / 8)  - 2 * floor(code / 16)}
Etrim2 trim2_source 0 vsupply 0 {floor(code / 4)  - 2 * floor(code / 8)}
Etrim1 trim1_source 0 vsupply 0 {floor(code / 2)  - 2 * floor(code / 4)}
Etrim0 trim0_source 0 vsupply 0 {code - 2 * floor(code / 2)}
Rtrim5 trim5_source trim5 1k
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* next stage
.include circuits/stage_load.sp
Xloadp outp vdd vss stage_load
Xloadn outn vdd vss stage_load
