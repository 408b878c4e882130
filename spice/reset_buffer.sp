.subckt reset_buffer rst_n reset_n vdd vss

* rst_n schmitt trigger, inverting
* the pin may ramp slowly, so the feedback is strong and the hysteresis wide, as in the
* comparator's delay stages, where a narrow hysteresis left a slowly crossed trigger half switched
xsp1 schmitt_p rst_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 reset rst_n schmitt_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 schmitt_p reset vss vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong feedback, wide hysteresis
xsn2 reset rst_n schmitt_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 schmitt_n rst_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 schmitt_n reset vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong feedback, wide hysteresis

* buffered reset to the sar's rst_n pin
xbp reset_n reset vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x nmos for a centred threshold
xbn reset_n reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edges of 0.1 to 0.3 ns into the run to the sar

* wire loads
cwrs reset vss 2f
cwrn reset_n vss 7f

.ends reset_buffer
