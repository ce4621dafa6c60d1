* ----------------------------------------------------------------------------
* model_ota.sp  OTA in hold on an ideal sampling network
* ----------------------------------------------------------------------------
* Included by the model bench, which adds the plate level, the clock and the
* analysis. The OTA, CMFB, bias, trim DAC and clock generator are the IP's
* own. The core is replaced by its capacitors on ideal switches: in track the
* plates take vcm + level and vcm and the top plates vicm, and in hold the
* plates are shorted, so each hold steps the output from its reset to about
* the level. The drive is single-ended, as vin and vcm are, so the OTA's
* input common mode in hold moves with the level as it does in the IP.

.param code = 32

* supply and references
Vsupply     vsupply     0 {vdd}
Rvdd        vsupply     vdd 1
Rvss        vss         0 1
Cpins       vdd         vss 100p
Vcm_source  vcm_source  0 0.9
Rcm         vcm_source  vcm 50
Ccm         vcm         0 10p
Vicm_source vicm_source 0 0.5
Ricm        vicm_source vicm 50
Cicm        vicm        0 10p
Rclk        clk_source  clk 50
Ibias       0           ibias 20u

* trim word at code 32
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

* blocks
Xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss clkgen
Xota    xn xp outp outn cmc trimp trimn phi1 phi1b vbp vbc vdd vss ota
Xcmfb   outp outn vcm vbcm cmc phi1 phi1b phi2 phi2b vdd vss cmfb
Xbias   ibias vbp vbc vbcm itrim vdd vss bias
Xtrim   trim5 trim4 trim3 trim2 trim1 trim0 itrim trimp trimn vdd vss trim_dac
Xloadp  outp vdd vss stage_load
Xloadn  outn vdd vss stage_load

* sampling and hold capacitors, 4 units each as in the core
XCSP1 xp bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2 xp bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP3 xp bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4 xp bp_p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN1 xn bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2 xn bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN3 xn bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4 xn bp_n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCHP1 xp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCHP2 xp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCHP3 xp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCHP4 xp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCHN1 xn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCHN2 xn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCHN3 xn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCHN4 xn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ideal switches
Blevel_p level_p 0 v = 0.9 + v(level)
Blevel_n level_n 0 v = 0.9
Strack_p  bp_p level_p phi1  0 switch_model
Strack_n  bp_n level_n phi1  0 switch_model
Searly_p  xp   vicm    phi1e 0 switch_model
Searly_n  xn   vicm    phi1e 0 switch_model
Sshort    bp_p bp_n    phi2  0 switch_model
Sreset    outp outn    phi1  0 switch_model
.model switch_model sw vt={vdd / 2} vh=0.1 ron=100 roff=1e12

* The run starts in hold, where the top plates and cmc have no DC path, so
* the operating point is started from their track levels.
.ic v(outp)=0.9 v(outn)=0.9 v(cmc)={vdd - 1.15} v(xp)=0.5 v(xn)=0.5

* estimated wire loads
Cw_outp   outp   vss 30f
Cw_outn   outn   vss 30f
Cw_cmc    cmc    vss 10f
Cw_phi1   phi1   vss 40f
Cw_phi1b  phi1b  vss 40f
Cw_phi1e  phi1e  vss 20f
Cw_phi1eb phi1eb vss 20f
Cw_phi2   phi2   vss 30f
Cw_phi2b  phi2b  vss 30f
Cw_vbp    vbp    vss 20f
Cw_vbc    vbc    vss 20f
Cw_vbcm   vbcm   vss 10f
Cw_itrim  itrim  vss 20f
Cw_trimp  trimp  vss 10f
Cw_trimn  trimn  vss 10f
