* ----------------------------------------------------------------------------
* harness.sp  bench drive of the URBOS pins
* ----------------------------------------------------------------------------
* The deck defines vin_source (the ideal input) and clk_source (the ideal
* clock), and may set code before this file is included.

* supply
Vsupply vsupply 0 {vdd}
Rvdd    vsupply vdd 1
Rvss    vss 0 1
Cpins   vdd vss 100p

* references
Vcm_source  vcm_source  0 0.9
Rcm         vcm_source  vcm 50
Ccm         vcm 0 10p
Vicm_source vicm_source 0 0.5
Ricm        vicm_source vicm 50
Cicm        vicm 0 10p

* input, clock and bias current
Rin     vin_source vin 200
Rclk    clk_source clk 50
Ibias   0 ibias 20u

* trim word, offset binary
Vtrim5 trim5_source 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vtrim4 trim4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vtrim3 trim3_source 0 {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
Vtrim2 trim2_source 0 {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
Vtrim1 trim1_source 0 {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
Vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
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
