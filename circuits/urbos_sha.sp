* ----------------------------------------------------------------------------
* urbos_sha.sp  URBOS sample-and-hold front end, top level
* ----------------------------------------------------------------------------
* urbos_front brings out both ends of the two feedback loops (the sampling
* core's top plates against the OTA inputs, and the CMFB output against the
* OTA's cmc input), so the loop and noise testbenches can open them.
* urbos_sha joins them and is the IP.

.subckt urbos_sha vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
Xfront vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn
+      xp xn xp xn cmc cmc vdd vss urbos_front
.ends urbos_sha

.subckt urbos_front vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn
+      xp xn inn inp cmc cmc_ota vdd vss

* blocks
Xclkgen clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss clkgen
Xcore   vin vcm vicm xp xn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss sh_core
Xota    inp inn outp outn cmc_ota trimp trimn phi1 phi1b vbp vbc vdd vss ota
Xcmfb   outp outn vcm vbcm cmc phi1 phi1b phi2 phi2b vdd vss cmfb
Xbias   ibias vbp vbc vbcm itrim vdd vss bias
Xtrim   trim5 trim4 trim3 trim2 trim1 trim0 itrim trimp trimn vdd vss trim_dac

* estimated wire loads
* Parasitic estimates of the wires between blocks, not designed capacitors,
* so they are plain elements. The top plates' wiring is drawn inside the
* extracted sh_core up to its OTA-side edge, so xp and xn carry none here.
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
.ends urbos_front
