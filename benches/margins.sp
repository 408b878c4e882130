vinull margins: headroom, load level and unchopped offset at code 64, static choppers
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

.control
* pmos vdsat is reported positive
op
let phase1_uv = (v(out) - v(ref))/100*1e6
let level_difference_mv = (v(xamp.xload.mirror) - v(xamp.out1))*1e3
let sink_margin_v = v(xamp.xcore.sink_p) - @m.xamp.xcore.xnsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_cascode_margin_v = v(xamp.fold_p) - v(xamp.xcore.sink_p) - @m.xamp.xcore.xnkp.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin_v = v(xamp.xcore.common) - v(xamp.xcore.drain_p) - @m.xamp.xcore.xpa.msky130_fd_pr__pfet_01v8[vdsat]
let pair_cascode_margin_v = v(xamp.xcore.drain_p) - v(xamp.fold_p) - @m.xamp.xcore.xpca.msky130_fd_pr__pfet_01v8[vdsat]
let ncascode_margin_v = v(xamp.out1) - v(xamp.casc_p) - @m.xamp.xload.xncp.msky130_fd_pr__nfet_01v8[vdsat]
let pcascode_margin_v = v(xamp.xload.drain_out) - v(xamp.out1) - @m.xamp.xload.xpco.msky130_fd_pr__pfet_01v8[vdsat]
let load_margin_v = v(vdd) - v(xamp.xload.drain_out) - @m.xamp.xload.xplb.msky130_fd_pr__pfet_01v8[vdsat]
let tail_margin_v = v(vdd) - v(xamp.xcore.common) - @m.xamp.xcore.xpt.msky130_fd_pr__pfet_01v8[vdsat]
let output_margin_v = v(out) - @m.xamp.xstage.xno.msky130_fd_pr__nfet_01v8[vdsat]
echo "level_difference_mv = $&level_difference_mv"
echo "sink_margin_v = $&sink_margin_v"
echo "sink_cascode_margin_v = $&sink_cascode_margin_v"
echo "pair_margin_v = $&pair_margin_v"
echo "pair_cascode_margin_v = $&pair_cascode_margin_v"
echo "ncascode_margin_v = $&ncascode_margin_v"
echo "pcascode_margin_v = $&pcascode_margin_v"
echo "load_margin_v = $&load_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "output_margin_v = $&output_margin_v"
set phase1 = $&phase1_uv
alter vchop dc = $&v(vdd)
op
let phase1_uv = $phase1
let phase2_uv = (v(out) - v(ref))/100*1e6
let unchopped_offset_uv = (phase1_uv + phase2_uv)/2
echo "phase1_uv = $&phase1_uv"
echo "phase2_uv = $&phase2_uv"
echo "unchopped_offset_uv = $&unchopped_offset_uv"
.endc
.end
