vinull sensitivity: unchopped offset per mV of threshold on each device after the demodulator
.include spice/amplifier.sp

vsupply vdd 0 {vdd}
vref ref_source 0 0.3
rref ref_source ref 20
rbridge ref inp 1k

vchop chop 0 0
vcal cal 0 0
vt6 trim6 0 {vdd}
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xamp inp fb ref out chop cal 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 amplifier
xdivider out fb ref 0 feedback
cload out 0 10p

* the offset is read through a gain of 100 from two operating points, so newton stops well below a nanovolt
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set labels = ( ncascode_bias_uv_per_mv ncascode_p_uv_per_mv ncascode_n_uv_per_mv pcascode_bias_uv_per_mv pcascode_out_uv_per_mv pcascode_ref_uv_per_mv load_a_uv_per_mv load_b_uv_per_mv ch3_a1_uv_per_mv ch3_b1_uv_per_mv ch3_a2_uv_per_mv ch3_b2_uv_per_mv replica1_uv_per_mv replica2_uv_per_mv replica3_uv_per_mv sense1_uv_per_mv sense2_uv_per_mv sense3_uv_per_mv sense_diode1_uv_per_mv sense_diode2_uv_per_mv sense_diode3_uv_per_mv balance_p_uv_per_mv balance_n_uv_per_mv output_uv_per_mv output_source_uv_per_mv )
set devices = ( xload.xnbd.$nfet xload.xncp.$nfet xload.xncn.$nfet xload.xpbd.$pfet xload.xpco.$pfet xload.xpcr.$pfet xload.xpla.$pfet xload.xplb.$pfet xload.xp3a1.$pfet xload.xp3b1.$pfet xload.xp3a2.$pfet xload.xp3b2.$pfet xload.xnrep1.$nfet xload.xnrep2.$nfet xload.xnrep3.$nfet xload.xnsen1.$nfet xload.xnsen2.$nfet xload.xnsen3.$nfet xload.xpsd1.$pfet xload.xpsd2.$pfet xload.xpsd3.$pfet xload.xpsm.$pfet xload.xnrm.$nfet xstage.xno.$nfet xstage.xpo.$pfet )
set threshold = "[delvto]"

* unchopped offset: mean of the input-referred outputs in the two chop phases
alter vchop dc = 0
op
set phase1 = $&v(out)
set ref1 = $&v(ref)
alter vchop dc = $&v(vdd)
op
let base_uv = (($phase1 - $ref1) + (v(out) - v(ref)))/200*1e6
set base = $&base_uv
echo "unchopped_offset_uv = $base"

* 1 mv on one threshold at a time, added to the kit's own delvto
* benches/sensitivity.py prints the worst of them
set index = 1
while $index le $#labels
  set label = $labels[$index]
  set device = $devices[$index]
  let start = @m.xamp.$device$threshold
  set start_value = $&start
  let moved = start + 1e-3
  alter @m.xamp.$device$threshold = $&moved
  alter vchop dc = 0
  op
  set phase1 = $&v(out)
  set ref1 = $&v(ref)
  alter vchop dc = $&v(vdd)
  op
  let shift_uv = (($phase1 - $ref1) + (v(out) - v(ref)))/200*1e6 - $base
  echo "$label = $&shift_uv"
  alter @m.xamp.$device$threshold = $start_value
  let next = $index + 1
  set index = $&next
end
.endc
.end
