vinull noise: static choppers, gain of 100 with the divider and the 1k bridge, .noise at 100 kHz
.include spice/amplifier.sp

vsupply vdd 0 {vdd}
vref ref_source 0 0.3
rref ref_source ref 20
vbridge bridge ref dc 0 ac 1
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
* klu gives wrong .noise results here, so the sparse solver is used
option sparse
noise v(out) vbridge lin 1 100k 100k
setplot noise1
let input_noise_nv = inoise_spectrum*1e9
echo "input_noise_nv = $&input_noise_nv"
.endc
.end
