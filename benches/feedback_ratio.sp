vinull feedback ratio: the extracted divider closing the amplifier's loop, choppers static
.include spice/bias.sp
.include spice/clock_driver.sp
.include spice/core.sp
.include spice/trim_dac.sp
.include spice/load.sp
.include spice/output_stage.sp
.include spice/amplifier.sp

vsupply vdd 0 {vdd}
vref ref_source 0 0.3
rref ref_source ref 20

* 5 mV on the bridge puts out 0.5 V above ref
vbridge bridge ref 5m
rbridge bridge inp 1k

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
op
let ratio = (v(out) - v(ref))/(v(fb) - v(ref))
let out_v = v(out)
echo "ratio = $&ratio"
echo "out_v = $&out_v"
.endc
.end
