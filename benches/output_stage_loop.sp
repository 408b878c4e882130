vinull output stage loop: the loop bench around the extracted output stage, every other block from its schematic
* static choppers, code 64, unity feedback on inn with the divider and 10 pF on out
.include spice/bias.sp
.include spice/clock_driver.sp
.include spice/core.sp
.include spice/trim_dac.sp
.include spice/load.sp
.include spice/feedback.sp
.include spice/amplifier.sp

vsupply vdd 0 {vdd}
vref ref_source 0 0.3
rref ref_source ref 20
rbridge ref inp 1k

* chop low holds phase 1, cal low keeps the miller branch in
vchop chop 0 0
vcal cal 0 0
vt6 trim6 0 {vdd}
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xamp inp inn ref out chop cal 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 amplifier
xdivider out fb ref 0 feedback
cload out 0 10p

* loop probe: out drives a gate, so one series source reads the loop gain
vprobe inn out dc 0 ac 1

.control
save v(out) v(inn) v(inp) v(fb) v(ref) v(xamp.out1) v(xamp.xload.mirror)
op
let divider_ua = (v(out) - v(ref))/101e3*1e6
let level_difference_mv = (v(xamp.xload.mirror) - v(xamp.out1))*1e3
echo "divider_ua = $&divider_ua"
echo "level_difference_mv = $&level_difference_mv"
ac dec 20 0.01 1g
* open-loop gain against the true differential input, since ref moves with the divider current
let open_db = db(v(out)/(v(inp) - v(inn)))
let stage2_db = db(v(out)/v(xamp.out1))
meas ac dc_gain_db find open_db at=0.01
meas ac stage2_gain_db find stage2_db at=0.01
let stage1_gain_db = dc_gain_db - stage2_gain_db
echo "stage1_gain_db = $&stage1_gain_db"
let loop_gain = -v(out)/v(inn)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac unity_hz when gain_db=0
meas ac phase_at_unity find phase_deg when gain_db=0
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_hz/1e6

* 0 db crossings over the sweep, so that peaking from an inner loop shows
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
