* amplifier and divider, static: offset and dac currents at three codes, open-loop gain and divider ratio at code 64,
* and the half step's steering currents with cal low and high
* xamp and xdivider come first, as in vinull, so that a mismatch sample draws the same devices

xamp inp fb ref out chop cal 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 amplifier
xdivider out fb ref 0 feedback

vsupply vdd 0 {vdd}
vref ref_source 0 0.3
rref ref_source ref 20
vbridge bridge ref dc 0 ac 1
rbridge bridge inp 1k
cload out 0 10p

* chop low holds phase 1, cal low keeps the loop closed
vchop chop 0 0
vcal cal 0 0
vt6 trim6 0 {vdd}
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.control
op
let high = v(vdd)
set supply = $&high

* code 64
let out_64_v = v(out) - v(ref)
let half_p_a = @m.xamp.xtrim.xphp.msky130_fd_pr__pfet_01v8[id]
let half_n_a = @m.xamp.xtrim.xphn.msky130_fd_pr__pfet_01v8[id]
let units_a = @m.xamp.xtrim.xpu0.msky130_fd_pr__pfet_01v8[id] + @m.xamp.xtrim.xpu1.msky130_fd_pr__pfet_01v8[id] + @m.xamp.xtrim.xpu2.msky130_fd_pr__pfet_01v8[id] + @m.xamp.xtrim.xpu3.msky130_fd_pr__pfet_01v8[id] + @m.xamp.xtrim.xpu4.msky130_fd_pr__pfet_01v8[id] + @m.xamp.xtrim.xpu5.msky130_fd_pr__pfet_01v8[id] + @m.xamp.xtrim.xpu6.msky130_fd_pr__pfet_01v8[id]
echo "out_64_v = $&out_64_v"
echo "half_p_a = $&half_p_a"
echo "half_n_a = $&half_n_a"
echo "units_a = $&units_a"

* code 60
alter vt6 dc = 0
alter vt5 dc = $supply
alter vt4 dc = $supply
alter vt3 dc = $supply
alter vt2 dc = $supply
op
let out_60_v = v(out) - v(ref)
echo "out_60_v = $&out_60_v"

* code 68
alter vt6 dc = $supply
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
op
let out_68_v = v(out) - v(ref)
echo "out_68_v = $&out_68_v"

* back to code 64 for the small-signal figures
alter vt2 dc = 0
ac dec 1 0.01 0.1
let open_gain = mag(v(out)/(v(inp) - v(fb)))
let divider = real((v(fb) - v(ref))/(v(out) - v(ref)))
let gain_open = open_gain[0]
let feedback_ratio = divider[0]
echo "gain_open = $&gain_open"
echo "feedback_ratio = $&feedback_ratio"

* cal high at code 64: open loop, out rests at a rail
alter vcal dc = $supply
op
let half_p_cal_a = @m.xamp.xtrim.xphp.msky130_fd_pr__pfet_01v8[id]
let half_n_cal_a = @m.xamp.xtrim.xphn.msky130_fd_pr__pfet_01v8[id]
echo "half_p_cal_a = $&half_p_cal_a"
echo "half_n_cal_a = $&half_n_cal_a"
.endc
