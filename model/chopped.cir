* amplifier and divider at code 64, chopped at 100 khz: the offset left after chopping
* xamp and xdivider come first, as in vinull, so that a mismatch sample draws the same devices

xamp inp fb ref out chop cal 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 amplifier
xdivider out fb ref 0 feedback

vsupply vdd 0 pwl(0 0 10u {vdd})
vref ref_source 0 0.3
rref ref_source ref 20
rbridge ref inp 1k
cload out 0 10p

vchop chop_source 0 pulse(0 {vdd} 22.5u 10n 10n 4.99u 10u)
rchop chop_source chop 1k
vcal cal 0 0
vt6 trim6 0 pwl(0 0 10u {vdd})
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.control
save v(out) v(ref)
tran 20n 170u 0 100n
meas tran out_chopped avg v(out) from=130u to=170u
meas tran ref_chopped avg v(ref) from=130u to=170u
let out_chopped_v = out_chopped - ref_chopped
echo "out_chopped_v = $&out_chopped_v"
.endc
