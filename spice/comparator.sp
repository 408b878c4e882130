.subckt comparator out ref calclk cal dec vdd vss

* calclk schmitt trigger, inverting
xsp1 schmitt_p calclk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 clock_n calclk schmitt_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 schmitt_p clock_n vss vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis
xsn2 clock_n calclk schmitt_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 schmitt_n calclk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 schmitt_n clock_n vdd vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis

* hold while calclk and cal are high, track otherwise
xcp cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn cal_n cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp1 hold_mid clock_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhp2 hold cal_n hold_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhn1 hold clock_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn2 hold cal_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp track hold vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn track hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* two-stage comparator, on through calibration
* out sits on 10 pF behind the open-loop stage while ref is held by its source, so
* a clocked input would kick out and not ref. These gates never switch, and with no
* positive feedback a 0.5 mV input has one operating point.
xat amp_tail cal_n vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.5 uA at tt, 1.1 uA slow, off outside calibration
xao amp_out out amp_tail amp_tail sky130_fd_pr__pfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id near 17, 20 um2
xar amp_ref ref amp_tail amp_tail sky130_fd_pr__pfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id near 17, 20 um2
xmr amp_ref amp_ref vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo amp_out amp_ref vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, copies of the mirror, balanced where amp_out = amp_ref
* above rises when out is above ref
xsr mirror amp_ref vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso above amp_out vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa above mirror vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* held low outside calibration, where both stages are off
xoff above cal_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic level
xip below above vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin below above vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* track and hold on a capacitor
* a latch would hold the decision as well, but with the 0.5 to 1 us time steps
* of the calibration benches one that switches inside a step can settle on its
* metastable point or flip, so the held node has no positive feedback.
xsn held track below vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp held hold below vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold held vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff against the switch's leakage and charge

* decision output
xdp dec held vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn dec held vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends comparator
