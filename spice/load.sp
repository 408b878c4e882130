.subckt load casc_p casc_n out1 f1b f2b bias_cascn bias_cascp bias_rep balance load_gate vdd vss

* nmos cascode bias: a half-size replica over 70k puts the cascode sources at i r,
* high enough for the sinks and their cascodes
xnbd bias_cascn bias_cascn nlevel vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrnl nlevel vss vss sky130_fd_pr__res_high_po w=0.69 l=147

* nmos cascodes, 10 uA each
* their mismatch moves the fold nodes after the demodulator, so it is not chopped: 160 um2 each
xncp out1 bias_cascn casc_p vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xncn mirror bias_cascn casc_n vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* pmos cascode bias: the same trick from vdd, 114k leaves the loads 0.34 to 0.65 v,
* so their drain conductance turns a pmos cascode difference into little offset
xrpl vdd plevel vss sky130_fd_pr__res_high_po w=0.69 l=240
xpbd bias_cascp bias_cascp plevel vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* pmos cascodes, wide for low vsg at ss and -40 c
xpco out1 bias_cascp drain_out vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xpcr mirror bias_cascp drain_ref vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* load pair on a common gate, moderate inversion (vdsat near 0.12 v)
xpla load_a load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplb load_b load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ch3: the load transistors trade branches each half period
xp3a1 load_a f1b drain_ref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3b1 load_b f1b drain_out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3a2 load_a f2b drain_out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3b2 load_b f2b drain_ref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* balance amplifier: holds mirror at the vgs of the output nmos
* sense and replica are the output nmos scaled to 5 uA (3 units of w 2.22, same l)
xnrep1 bias_rep bias_rep vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
xnrep2 bias_rep bias_rep vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
xnrep3 bias_rep bias_rep vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
xnsen1 sense mirror vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
xnsen2 sense mirror vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
xnsen3 sense mirror vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
xpsd1 sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsd2 sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsd3 sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit of sense current against one unit of replica current
xpsm balance sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrm balance bias_rep vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=1 ad=0.64 as=0.64 pd=5.02 ps=5.02
* balance loop compensation: cc splits the poles of mirror and the common gate,
* and the 10k in series moves its zero into the left half plane (70 deg at ff against 51 without)
xrmg mirror coupling vss sky130_fd_pr__res_high_po w=1 l=30
xcmg coupling load_gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire loads
cwcp casc_p vss 20f
cwcn casc_n vss 20f
cwo1 out1 vss 50f
cwmr mirror vss 30f
cwba balance vss 10f
cwlg load_gate vss 10f
cwcu coupling vss 10f

.ends load
