.subckt clock_driver chop cal c1 c1b c2 c2b f1 f1b f2 f2b calon calonb vdd vss

* chop input schmitt trigger, inverting
* chop comes through about 1 kohm with edges of tens of ns. Hysteresis keeps
* supply bounce from the drivers from toggling it twice on one edge.
xsp1 schmitt_p chop vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long l limits crowbar current
xsp2 chop_n chop schmitt_p vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 schmitt_p chop_n vss vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis feedback
xsn2 chop_n chop schmitt_n vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 schmitt_n chop vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l limits crowbar current
xsn3 schmitt_n chop_n vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hysteresis feedback

* calibration inverter
xcalp cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcaln cal_n cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase request, calibration forces phase 1
xrqp1 request_mid chop_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the width
xrqp2 phase2_request cal request_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrqn1 phase2_request chop_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrqn2 phase2_request cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrip phase1_request phase2_request vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrin phase1_request phase2_request vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* non-overlap latch, phase 1 side
xa1p1 phase1_mid phase2_request vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1p2 phase1 phase2_delayed phase1_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa1n1 phase1 phase2_request vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1n2 phase1 phase2_delayed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* non-overlap latch, phase 2 side
xa2p1 phase2_mid phase1_request vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa2p2 phase2 phase1_delayed phase2_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa2n1 phase2 phase1_request vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n2 phase2 phase1_delayed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gap delay, phase 1 to phase 2
* long channels set the gap, which is also the overlap of f1 and f2
xd1p1 delay1_1 phase1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=2 sets a 4 to 7 ns gap
xd1n1 delay1_1 phase1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p2 delay1_2 delay1_1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n2 delay1_2 delay1_1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p3 delay1_3 delay1_2 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n3 delay1_3 delay1_2 vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p4 phase1_delayed delay1_3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n4 phase1_delayed delay1_3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gap delay, phase 2 to phase 1
xd2p1 delay2_1 phase2 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ l=2 sets a 4 to 7 ns gap
xd2n1 delay2_1 phase2 vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p2 delay2_2 delay2_1 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n2 delay2_2 delay2_1 vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p3 delay2_3 delay2_2 vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n3 delay2_3 delay2_2 vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p4 phase2_delayed delay2_3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n4 phase2_delayed delay2_3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* c1 gating, open in calibration
xg1p1 c1_gate phase1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1p2 c1_gate cal_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1n1 c1_gate phase1 c1_gate_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1n2 c1_gate_mid cal_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* c1 and c1b drivers
* the pass gate stands in for the inverter of the c1b path, so both edges
* land together and the chopper's injection cancels
xt1p c1_pass vss c1_gate vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay matches one inverter
xt1n c1_pass vdd c1_gate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p c1_inverted c1_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n c1_inverted c1_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p c1 c1_pass vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 ff in under 1 ns
xo1n c1 c1_pass vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1bp c1b c1_inverted vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1bn c1b c1_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* c2 gating, open in calibration
xg2p1 c2_gate phase2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2p2 c2_gate cal_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2n1 c2_gate phase2 c2_gate_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2n2 c2_gate_mid cal_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* c2 and c2b drivers
xt2p c2_pass vss c2_gate vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay matches one inverter
xt2n c2_pass vdd c2_gate vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p c2_inverted c2_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n c2_inverted c2_gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2p c2 c2_pass vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 ff in under 1 ns
xo2n c2 c2_pass vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2bp c2b c2_inverted vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2bn c2b c2_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* f1 and f1b drivers, f1 is the complement of phase 2
xf1ip f1_inverted phase2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf1in f1_inverted phase2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1p f1 phase2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 150 ff in about 1 ns
xf1n f1 phase2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1bp f1b f1_inverted vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf1bn f1b f1_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* f2 and f2b drivers, f2 is the complement of phase 1
xf2ip f2_inverted phase1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xf2in f2_inverted phase1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2p f2 phase1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 150 ff in about 1 ns
xf2n f2 phase1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2bp f2b f2_inverted vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2bn f2b f2_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration outputs
xconp calon cal_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconn calon cal_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcobp calonb cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcobn calonb cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwc1 c1 vss 3f
cwc1b c1b vss 3f
cwc2 c2 vss 3f
cwc2b c2b vss 3f
cwf1 f1 vss 31f
cwf2 f2 vss 31f
cwf1b f1b vss 34f
cwf2b f2b vss 34f
cwcon calon vss 48f
cwcob calonb vss 48f
cwph1 phase1 vss 8f
cwph2 phase2 vss 8f

.ends clock_driver
