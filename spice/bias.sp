.subckt bias bias_tail bias_sink bias_cascn bias_cascp bias_out bias_dac bias_rep ndrive ngate vdd vss

* beta multiplier, 5 uA a branch
* 13.4 k sets 5 uA at tt; the 4:1 pmos pair fixes the pmos gm at about 1/r
xrs vdd degen vss sky130_fd_pr__res_high_po w=1 l=40
* w/l 20 holds vsg to 1.2 v at ss, 1.62 v, -40 c, so xnm keeps 0.4 v
xpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpk1 ndrive pgate degen vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpk2 ndrive pgate degen vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpk3 ndrive pgate degen vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpk4 ndrive pgate degen vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* l 8 for the supply rejection of xnm, w/l 5 for low vdsat in the sinks
xnd ndrive ndrive vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnm pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* start-up
* xsense sees pgate - ngate, at most 0.4 v once the core runs (ff, 1.98 v, 85 c),
* far under the pmos threshold, so the start-up carries only leakage after start.
xsense start ngate pgate vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear start ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick pgate start vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sinks, copies of xnd
xtail bias_tail ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascp bias_cascp ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout1 bias_out ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout2 bias_out ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* one fifth of xnd for 1 uA
xdac bias_dac ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sources, copies of xpd
xsink bias_sink pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascn bias_cascn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrep bias_rep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* wire loads
cwpg pgate vss 50f
cwng ngate vss 35f
cwta bias_tail vss 5f
cwsi bias_sink vss 23f
cwcn bias_cascn vss 22f
cwcp bias_cascp vss 22f
cwre bias_rep vss 22f
cwou bias_out vss 12f
cwda bias_dac vss 32f

.ends bias
