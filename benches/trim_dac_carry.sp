vinull trim_dac carry: the extracted trim DAC under the bias block's bias_dac, fold nodes held
.include spice/bias.sp

* fold_p and fold_n at the amplifier's operating levels (op of benches/core_loop.sp, code 64):
* 0.2546 V at slow (1.62 V), 0.3427 V at tt (1.8 V), 0.4145 V at fast (1.98 V)
.param vfold = {vdd < 1.7 ? 0.2546 : (vdd > 1.9 ? 0.4145 : 0.3427)}
.param code = 0
vsupply vdd 0 {vdd}
vfp fold_p 0 {vfold}
vfn fold_n 0 {vfold}

* the bias block as the amplifier wires it (bias_ngate on ndrive and ngate)
xbias bias_tail bias_sink bias_cascn bias_cascp bias_out bias_dac bias_rep bias_ngate bias_ngate vdd 0 bias
* calibration ended: calon low puts the half step on fold_p
vcalon calon 0 0
vcalonb calonb 0 {vdd}
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 trim6 0 {vdd*(floor(code/64)-2*floor(code/128))}
xdut trim0 trim1 trim2 trim3 trim4 trim5 trim6 fold_p fold_n calon calonb bias_dac vdd 0 trim_dac

.control
save i(vfp) v(bias_dac)
* each code in its own operating point; i(vfp) is the current that the DAC drives into fold_p
foreach code 0 63 64 127
  alterparam code = $code
  reset
  op
  let ifp = i(vfp)
  set i$code = "$&ifp"
end
let unit_na = ($i127 - $i0)/127*1e9
let carry_step_units = ($i64 - $i63)/(unit_na*1e-9)
let bias_dac_v = v(bias_dac)
echo "unit_na = $&unit_na"
echo "carry_step_units = $&carry_step_units"
echo "bias_dac_v = $&bias_dac_v"
.endc
.end
