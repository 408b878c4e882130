bias start-up: 10 us ramp, 10 ms ramp and a start from zero current at full supply

.include benches/consumers.sp

* supplies
vfast vdd_fast 0 pwl(0 0 10u {vdd})
vslow vdd_slow 0 pwl(0 0 10m {vdd})
vzero vdd_zero 0 {vdd}

* 10 us ramp
xbias_fast tail_fast sink_fast cascn_fast cascp_fast out_fast dac_fast rep_fast ngate_fast ngate_fast vdd_fast 0 bias
vmeter_fast vdd_fast meter_fast 0
xloads_fast tail_fast sink_fast cascn_fast cascp_fast out_fast dac_fast rep_fast meter_fast vdd_fast 0 consumers

* 10 ms ramp
xbias_slow tail_slow sink_slow cascn_slow cascp_slow out_slow dac_slow rep_slow ngate_slow ngate_slow vdd_slow 0 bias
vmeter_slow vdd_slow meter_slow 0
xloads_slow tail_slow sink_slow cascn_slow cascp_slow out_slow dac_slow rep_slow meter_slow vdd_slow 0 consumers

* full supply, core held at zero current until t = 0
xbias_zero tail_zero sink_zero cascn_zero cascp_zero out_zero dac_zero rep_zero ngate_zero ngate_zero vdd_zero 0 bias
vmeter_zero vdd_zero meter_zero 0
xloads_zero tail_zero sink_zero cascn_zero cascp_zero out_zero dac_zero rep_zero meter_zero vdd_zero 0 consumers

* the operating point holds these nodes, and the transient releases them
.ic v(xbias_zero.pgate)={vdd} v(xbias_zero.degen)={vdd} v(ngate_zero)=0

.option method=gear

.control
tran 1u 10.2m
* settle times come from benches/settle.py, run after this deck
wrdata startup_meters.txt i(vmeter_fast) i(vmeter_slow) i(vmeter_zero)
.endc

.end
