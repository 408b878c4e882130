vinull bias loop: beta multiplier's positive-feedback loop broken between its nmos diode and the nmos gates

.include benches/consumers.sp

vsupply vdd 0 {vdd}
xbias tail sink cascn cascp out dac rep ndrive ngate vdd 0 bias
xloads tail sink cascn cascp out dac rep vdd vdd 0 consumers

* the gates present a few pf against the diode's 1/gm, so a voltage and a current injection are combined
vprobe ngate ndrive dc 0 ac 1
iprobe 0 ndrive dc 0 ac 0

.control
save v(ndrive) v(ngate) i(vprobe)
ac dec 20 1 10g
let voltage_ratio = -v(ndrive)/v(ngate)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 10g
let driven = -i(vprobe)
let current_ratio = 1/driven - 1
let loop_gain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)

* positive feedback: a gain under 0 db at every frequency keeps the running state stable
let gain_db = db(loop_gain)
meas ac dc_gain_db find gain_db at=1
let peak_gain_db = vecmax(gain_db)
echo "peak_gain_db = $&peak_gain_db"
.endc
.end
