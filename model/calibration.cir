* the whole circuit from power-up through calibration, as in the system bench

xdut vdd 0 inp ref out chop calclk rst_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 done vinull

vsupply vdd 0 pwl(0 0 10u {vdd})
vref ref_source 0 0.3
rref ref_source ref 20
rbridge ref inp 1k
cload out 0 10p

vchop chop 0 0
vcalclk calclk_source 0 pulse(0 {vdd} 20u 100n 100n 49.9u 100u)
rcalclk calclk_source calclk 1k
vrst rst_source 0 pwl(0 0 12u 0 12.1u {vdd})
rrst rst_source rst_n 1k

.control
save v(vdd) v(out) v(ref) v(xdut.dec) v(xdut.sar_clock) v(xdut.xlatch.evaluate) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(done)
tran 20n 1030u 0 1u

* reset holds code 64 with the loop closed until 220 us
meas tran out_reset avg v(out) from=170u to=210u
meas tran ref_reset avg v(ref) from=170u to=210u
let out_reset_v = out_reset - ref_reset
echo "out_reset_v = $&out_reset_v"

meas tran bit0 find v(trim0) at=1028u
meas tran bit1 find v(trim1) at=1028u
meas tran bit2 find v(trim2) at=1028u
meas tran bit3 find v(trim3) at=1028u
meas tran bit4 find v(trim4) at=1028u
meas tran bit5 find v(trim5) at=1028u
meas tran bit6 find v(trim6) at=1028u
meas tran finished find v(done) at=1028u
meas tran supply find v(vdd) at=1028u
let high = 0.5*supply
let transistor_code = (bit0 gt high) + 2*(bit1 gt high) + 4*(bit2 gt high) + 8*(bit3 gt high) + 16*(bit4 gt high) + 32*(bit5 gt high) + 64*(bit6 gt high)
let calibration_done = finished gt high
echo "transistor_code = $&transistor_code"
echo "calibration_done = $&calibration_done"

* record for the datasheet's calibration plot
let code = (v(trim0) gt high) + 2*(v(trim1) gt high) + 4*(v(trim2) gt high) + 8*(v(trim3) gt high) + 16*(v(trim4) gt high) + 32*(v(trim5) gt high) + 64*(v(trim6) gt high)
wrdata calibration.txt v(out) v(ref) code

* every edge of the search, from the settling period's end
let search_start = 300u
let search_edges = 8
let clock_edges = 11
.endc
.include $ROOT/benches/decisions.ctl
