* each bias line into a diode like its consumer's, the tail's through the meter
.subckt consumers tail sink cascn cascp out dac rep meter vdd vss
xtail tail tail meter vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsink sink sink_gate vss sky130_fd_pr__res_high_po w=1 l=105
xsinkc sink_gate sink sink_ref vss sky130_fd_pr__nfet_01v8 w=15.4 l=0.5 nf=2 ad=4.47 as=4.47 pd=31.96 ps=31.96
xsink sink_ref sink_gate vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=4 nf=2 ad=4.47 as=4.47 pd=31.96 ps=31.96
xcascn cascn cascn nlevel vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrn nlevel vss vss sky130_fd_pr__res_high_po w=0.69 l=147
xcascp cascp cascp plevel vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrp vdd plevel vss sky130_fd_pr__res_high_po w=0.69 l=240
xout out out vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdac dac dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep rep rep vss vss sky130_fd_pr__nfet_01v8 w=6.66 l=1 ad=1.93 as=1.93 pd=13.9 ps=13.9
.ends consumers
