.subckt core inp inn ref fold_p fold_n casc_p casc_n c1 c1b c2 c2b f1 f2 calon calonb
+ bias_tail bias_sink vdd vss

* ch1: straight in phase 1, crossed in phase 2
xn1p inp c1 gate_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1p inp c1b gate_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1n inn c1 gate_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1n inn c1b gate_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2p inp c2 gate_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2p inp c2b gate_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2n inn c2 gate_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2n inn c2b gate_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ch1 dummies, half width on the gate side
* each takes back the channel charge that its switch dumps on the pair gate
xdn1p gate_p c1b gate_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1p gate_p c1 gate_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1n gate_n c1b gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1n gate_n c1 gate_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2p gate_n c2b gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2p gate_n c2 gate_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2n gate_p c2b gate_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2n gate_p c2 gate_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration: both gates on ref
xncp ref calon gate_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp ref calonb gate_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncn ref calon gate_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcn ref calonb gate_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 8 fingers of the 5 uA diode
* w/l 40 keeps vdsat near 0.1 v: the tail has 0.25 v at ss, 1.62 v, -40 c
xptd bias_tail bias_tail vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpt common bias_tail vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=8 ad=92.8 as=92.8 pd=644.64 ps=644.64

* input pair, 10 fingers a side, well on the common source
* w/l 1000 for weak inversion (vsg near 1 v at 20 uA), 1000 um2 a side for matching
xpa fold_p gate_p common common sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=10 ad=290 as=290 pd=2005.8 ps=2005.8
xpb fold_n gate_n common common sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=10 ad=290 as=290 pd=2005.8 ps=2005.8

* folding sinks, 13 fingers a side off a 2-finger diode: 32.5 uA
* l 4, w 100 a side: gm/id near 16, vdsat near 0.13 v
xnsd bias_sink bias_sink vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=4 nf=2 ad=4.47 as=4.47 pd=31.96 ps=31.96
xnsp fold_p bias_sink vss vss sky130_fd_pr__nfet_01v8 w=100.1 l=4 nf=13 ad=29.03 as=29.03 pd=207.74 ps=207.74
xnsn fold_n bias_sink vss vss sky130_fd_pr__nfet_01v8 w=100.1 l=4 nf=13 ad=29.03 as=29.03 pd=207.74 ps=207.74

* ch2: demodulator between fold nodes and cascode sources
xnf1p fold_p f1 casc_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnf1n fold_n f1 casc_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnf2p fold_p f2 casc_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnf2n fold_n f2 casc_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends core
