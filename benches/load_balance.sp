vinull load balance: the balance bench around the extracted load, every other block from its schematic
.include spice/bias.sp
.include spice/clock_driver.sp
.include spice/core.sp
.include spice/trim_dac.sp
.include spice/output_stage.sp
.include spice/feedback.sp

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

* the amplifier's cells wired here, so that the probe can sit between the balance output and the load gates
xbias bias_tail bias_sink bias_cascn bias_cascp bias_out bias_dac bias_rep bias_ngate bias_ngate vdd 0 bias
xclock chop cal c1 c1b c2 c2b f1 f1b f2 f2b calon calonb vdd 0 clock_driver
xcore inp out ref fold_p fold_n casc_p casc_n c1 c1b c2 c2b f1 f2 calon calonb
+ bias_tail bias_sink vdd 0 core
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 fold_p fold_n calon calonb bias_dac vdd 0 trim_dac
xload casc_p casc_n out1 f1b f2b bias_cascn bias_cascp bias_rep balance load_gate vdd 0 load
xstage out1 out bias_out calon calonb 0 vdd 0 output_stage
xdivider out fb ref 0 feedback
cload out 0 10p

* cc ties the gate side to mirror, so neither side of the break is a bare gate and the loop gain
* combines a voltage and a current injection (middlebrook's double injection)
vprobe load_gate balance dc 0 ac 1
iprobe 0 balance dc 0 ac 0

.control
save v(balance) v(load_gate) i(vprobe)
ac dec 20 0.01 1g
let voltage_ratio = -v(balance)/v(load_gate)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.01 1g
let driven = -i(vprobe)
let current_ratio = 1/driven - 1
let loop_gain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=0.01
meas ac unity_hz when gain_db=0
meas ac phase_at_unity find phase_deg when gain_db=0
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_hz/1e6

let above = gain_db gt 0
let last = length(above) - 1
let before = last - 1
let changes = abs(above[1,$&last] - above[0,$&before])
let gain_crossings = mean(changes)*length(changes)

echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "gain_crossings = $&gain_crossings"
.endc
.end
