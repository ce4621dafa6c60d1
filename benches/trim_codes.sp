URBOS trim codes: held offset at mid-scale input over the trim word
* ----------------------------------------------------------------------------
* trim_codes.sp  held offset at codes 0, 16, 32, 48 and 63
* ----------------------------------------------------------------------------
* Not a sign-off bench. Run at tt with signoff sim doc/pin_loads.toml
* trim_codes. Each code starts from the trim bench's settled levels and is
* read at the end of the third hold, 0.2 ns before phi2 falls, as the trim
* bench reads it. The threshold of 0.9 V is half the supply at tt.

.param code = 32
.include circuits/urbos_sha.sp
.include benches/harness.sp

Vsupply     vsupply    0 {vdd}
Vin_source  vin_source 0 0.9
Vclk_source clk_source 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n)

Xdut vin vcm vicm clk ibias trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss urbos_sha

.ic v(outp)=0.9 v(outn)=0.9 v(xdut.cmc)={vdd - 1.15}

.control
save v(outp) v(outn) v(vin) v(vcm) v(xdut.xfront.phi2)
foreach word 0 16 32 48 63
  alterparam code = $word
  reset
  tran 20p 160n 0 50p
  meas tran hold_end when v(xdut.xfront.phi2)=0.9 td=140n fall=1
  let read_at = hold_end - 0.2e-9
  let held = v(outp) - v(outn) - v(vin) + v(vcm)
  meas tran offset find held at=$&read_at
  let out = offset * 1e3
  echo "offset_mv_at_code$word = $&out"
end
.endc
.end
