vinull system: power-up, calibration, chopped amplification of a 1 mV bridge step
.include spice/amplifier.sp
.include spice/vinull.sp

* supply, reference and 1k bridge
vsupply vdd 0 pwl(0 0 10u {vdd})
vref ref_source 0 0.3
rref ref_source ref 20
vbridge bridge ref pwl(0 0 1200u 0 1200.1u 1m)
rbridge bridge inp 1k

* clocks and reset through 1k with finite edges
vchop chop_source 0 pulse(0 {vdd} 2.5u 10n 10n 4.99u 10u)
rchop chop_source chop 1k
vcalclk calclk_source 0 pulse(0 {vdd} 20u 100n 100n 49.9u 100u)
rcalclk calclk_source calclk 1k
vrst rst_source 0 pwl(0 0 12u 0 12.1u {vdd})
rrst rst_source rst_n 1k

xdut vdd 0 inp ref out chop calclk rst_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 done vinull
cload out 0 10p

.control
save v(out) v(ref) v(xdut.dec) v(xdut.sar_clock) v(xdut.xlatch.evaluate) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(done) v(vdd) v(xdut.xamp.xstage.plate)
tran 20n 1320u 0 1u

* calibration from 220 to 1020 us, the step comes at 1200 us
meas tran out_rest avg v(out) from=1160u to=1200u
meas tran ref_rest avg v(ref) from=1160u to=1200u
meas tran out_step avg v(out) from=1300u to=1320u
meas tran out_max max v(out) from=1160u to=1200u
meas tran out_min min v(out) from=1160u to=1200u
let step_mv = (out_step - out_rest)*1e3
let residual_offset_uv = abs(out_rest - ref_rest)/100*1e6
let ripple_mvpp = (out_max - out_min)*1e3

* miller plate in calibration, within the rails while the switch is open
let plate = v(xdut.xamp.xstage.plate)
let plate_gap = v(vdd) - plate
meas tran plate_min_v min plate from=230u to=1020u
meas tran plate_headroom_v min plate_gap from=230u to=1020u

meas tran bit0 find v(trim0) at=1320u
meas tran bit1 find v(trim1) at=1320u
meas tran bit2 find v(trim2) at=1320u
meas tran bit3 find v(trim3) at=1320u
meas tran bit4 find v(trim4) at=1320u
meas tran bit5 find v(trim5) at=1320u
meas tran bit6 find v(trim6) at=1320u
let trim_code = (bit0 gt 0.8) + 2*(bit1 gt 0.8) + 4*(bit2 gt 0.8) + 8*(bit3 gt 0.8) + 16*(bit4 gt 0.8) + 32*(bit5 gt 0.8) + 64*(bit6 gt 0.8)

echo "step_mv = $&step_mv"
echo "residual_offset_uv = $&residual_offset_uv"
echo "ripple_mvpp = $&ripple_mvpp"
echo "trim_code = $&trim_code"

* record for the datasheet's plots
wrdata system_record.txt v(out) v(ref)

* every edge of the search, from the settling period's end
let search_start = 300u
let search_edges = 8
let clock_edges = 13
.endc
.include benches/decisions.ctl
.end
