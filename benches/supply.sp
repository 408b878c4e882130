vinull supply: reset held, chopping, mean supply current over whole chop periods
.include spice/amplifier.sp
.include spice/vinull.sp

vsupply vdd 0 pwl(0 0 10u {vdd})
vref ref_source 0 0.3
rref ref_source ref 20
rbridge ref inp 1k

vchop chop_source 0 pulse(0 {vdd} 2.5u 10n 10n 4.99u 10u)
rchop chop_source chop 1k
vcalclk calclk_source 0 pulse(0 {vdd} 0 100n 100n 49.9u 100u)
rcalclk calclk_source calclk 1k
vrst rst_source 0 0
rrst rst_source rst_n 1k

xdut vdd 0 inp ref out chop calclk rst_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 done vinull
cload out 0 10p

.control
save vsupply#branch
tran 20n 200u 0 1u
meas tran supply_mean avg vsupply#branch from=150u to=200u
let idd_ua = -supply_mean*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
