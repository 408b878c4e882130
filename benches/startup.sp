bias start-up: 10 us ramp, 10 ms ramp and a start from zero current at full supply

* each line into a diode like its consumer's, the tail's through the meter
.subckt consumers tail sink cascn cascp out dac rep meter vdd vss
xtail tail tail meter vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsink sink sink vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=4 ad=4.47 as=4.47 pd=31.38 ps=31.38
xcascn cascn cascn nlevel vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrn nlevel vss vss sky130_fd_pr__res_high_po w=0.69 l=124
xcascp cascp cascp plevel vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrp vdd plevel vss sky130_fd_pr__res_high_po w=0.69 l=124
xout out out vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdac dac dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=6.66 l=1 ad=1.93 as=1.93 pd=13.9 ps=13.9
.ends consumers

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
