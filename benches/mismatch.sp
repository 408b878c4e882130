vinull mismatch: static through reset and calibration, 140 us static, then 160 us chopped
.include spice/amplifier.sp
.include spice/vinull.sp

vsupply vdd 0 pwl(0 0 10u {vdd})
vref ref_source 0 0.3
rref ref_source ref 20
rbridge ref inp 1k

* chop stays low (phase 1) until 1160 us
* duty is the high time's share of the period between the 50% points (make duty sweeps it)
.param duty = 0.5
vchop chop_source 0 pulse(0 {vdd} 1162.5u 10n 10n {duty*10u - 10n} 10u)
rchop chop_source chop 1k
vcalclk calclk_source 0 pulse(0 {vdd} 20u 100n 100n 49.9u 100u)
rcalclk calclk_source calclk 1k
vrst rst_source 0 pwl(0 0 12u 0 12.1u {vdd})
rrst rst_source rst_n 1k

xdut vdd 0 inp ref out chop calclk rst_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 done vinull
cload out 0 10p

.control
save v(out) v(ref) v(xdut.dec) v(xdut.sar_clock) v(xdut.xlatch.evaluate) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(vdd) v(xdut.xamp.xstage.plate)
tran 20n 1320u 0 1u

* reset at code 64 to 220 us, calibration to 1020 us, static to 1160 us, chopped to 1320 us
meas tran out_pretrim avg v(out) from=170u to=210u
meas tran ref_pretrim avg v(ref) from=170u to=210u
meas tran out_prechop avg v(out) from=1120u to=1160u
meas tran ref_prechop avg v(ref) from=1120u to=1160u
meas tran out_chopped avg v(out) from=1280u to=1320u
meas tran ref_chopped avg v(ref) from=1280u to=1320u
let pretrim_offset_uv = (out_pretrim - ref_pretrim)/100*1e6
let prechop_offset_uv = abs(out_prechop - ref_prechop)/100*1e6
let residual_offset_uv = abs(out_chopped - ref_chopped)/100*1e6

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

echo "pretrim_offset_uv = $&pretrim_offset_uv"
echo "prechop_offset_uv = $&prechop_offset_uv"
echo "residual_offset_uv = $&residual_offset_uv"
echo "trim_code = $&trim_code"

* every edge of the search, from the settling period's end
let search_start = 300u
let search_edges = 8
let clock_edges = 13
.endc
.include benches/decisions.ctl
.end
