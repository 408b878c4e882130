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
xpa drain_p gate_p common common sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=10 ad=290 as=290 pd=2005.8 ps=2005.8
xpb drain_n gate_n common common sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=10 ad=290 as=290 pd=2005.8 ps=2005.8

* pair cascodes, inside the ch2 envelope
* gates on vss: the inputs sit at the 0.3 v reference, so the pair keeps about 0.23 v of vsd
xpca fold_p vss drain_p common sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=4 ad=58 as=58 pd=401.16 ps=401.16
xpcb fold_n vss drain_n common sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=4 ad=58 as=58 pd=401.16 ps=401.16

* folding sinks, 13 fingers a side off a 2-finger diode: 32.5 uA
* l 4: gm/id near 16, vdsat near 0.13 v. 7.55 um fingers against the diode's 7.7,
* because the sinks now run at the diode's vds and would carry 2% more
xnsd sink_ref sink_gate vss vss sky130_fd_pr__nfet_01v8 w=15.4 l=4 nf=2 ad=4.47 as=4.47 pd=31.96 ps=31.96
xnsp sink_p sink_gate vss vss sky130_fd_pr__nfet_01v8 w=98.15 l=4 nf=13 ad=28.46 as=28.46 pd=207.74 ps=207.74
xnsn sink_n sink_gate vss vss sky130_fd_pr__nfet_01v8 w=98.15 l=4 nf=13 ad=28.46 as=28.46 pd=207.74 ps=207.74

* sink cascodes, wide-swing bias from the diode's own 5 uA
* the cascode gates sit i r above the sink gate, which leaves the sinks 0.12 to 0.22 v.
* a cascode difference after ch2 moves the fold nodes, and only the fold-node
* conductance turns that into offset, so both its sides are cascoded
* the resistor is drawn as two 52.5 um bodies in series, since 105 um does not fit the core
xrsk1 bias_sink sink_drop vss sky130_fd_pr__res_high_po w=1 l=52.5
xrsk2 sink_drop sink_gate vss sky130_fd_pr__res_high_po w=1 l=52.5
xnkd sink_gate bias_sink sink_ref vss sky130_fd_pr__nfet_01v8 w=15.4 l=0.5 nf=2 ad=4.47 as=4.47 pd=31.96 ps=31.96
xnkp fold_p bias_sink sink_p vss sky130_fd_pr__nfet_01v8 w=100.1 l=0.5 nf=13 ad=29.03 as=29.03 pd=207.74 ps=207.74
xnkn fold_n bias_sink sink_n vss sky130_fd_pr__nfet_01v8 w=100.1 l=0.5 nf=13 ad=29.03 as=29.03 pd=207.74 ps=207.74

* ch2: demodulator between fold nodes and cascode sources
xnf1p fold_p f1 casc_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnf1n fold_n f1 casc_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnf2p fold_p f2 casc_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnf2n fold_n f2 casc_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends core
