.subckt comparator out ref calclk cal dec vdd vss

* calclk schmitt trigger, inverting
xsp1 schmitt_p calclk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 clock_n calclk schmitt_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 schmitt_p clock_n vss vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis
xsn2 clock_n calclk schmitt_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 schmitt_n calclk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 schmitt_n clock_n vdd vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis

* evaluate while calclk is low and cal is high
xcp cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn cal_n cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp1 reset_request clock_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2 reset_request cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1 reset_request clock_n request_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn2 request_mid cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xep evaluate reset_request vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen evaluate reset_request vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp reset evaluate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives tail and reset switches
xrn reset evaluate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preamplifier, on through calibration
* out sits on 10 pF behind about 50k in calibration, so its gates never switch
* and nothing is kicked back onto it
xat amp_tail cal_n vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.5 uA at tt, 1.1 uA slow, off outside calibration
xao amp_out out amp_tail amp_tail sky130_fd_pr__pfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id near 17, 20 um2
xar amp_ref ref amp_tail amp_tail sky130_fd_pr__pfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id near 17, 20 um2
xmr amp_ref amp_ref vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo amp_out amp_ref vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second gain stage, copies of the mirror, balanced where amp_out = amp_ref
xsr mirror amp_ref vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso above amp_out vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 above mirror vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff above cal_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* full-swing complementary levels for the strongarm gates
* equal, low impedances on both gates, so its kickback is common mode
xip below above vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin below above vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp above_level below vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn above_level below vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strongarm tail and input pair
* below is low when out is above ref
xtail tail reset vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the current at fast corners
xpa drain_above below tail vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb drain_below above_level tail vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drain caps
* about 100 ff on each drain sets the integration to tens of ns
xia drain_above vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xib drain_below vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* regenerative latch
xlpa latch_above latch_below drain_above vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb latch_below latch_above drain_below vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlna latch_above latch_below vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb latch_below latch_above vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
xcda drain_above reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdb drain_below reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcla latch_above reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclb latch_below reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch output gates
* evaluate falls one gate ahead of reset, so the gates close before reset pulls
* the winning output down. a weak nmos raises the trip point above the
* common-mode rise that both latch outputs share before they separate.
xwap1 won_above_n latch_above vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwap2 won_above_n evaluate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwan1 won_above_n latch_above won_above_mid vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, high trip point
xwan2 won_above_mid evaluate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwbp1 won_below_n latch_below vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwbp2 won_below_n evaluate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwbn1 won_below_n latch_below won_below_mid vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, high trip point
xwbn2 won_below_mid evaluate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nand sr latch, holds through reset
* set inputs at the bottom of each stack: on top, a rising set input can join the
* held-high output to a discharged stack node and pull it through the other gate's threshold
xhap1 decision won_above_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhap2 decision decision_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhan1 decision decision_n decision_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhan2 decision_mid won_above_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhbp1 decision_n won_below_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhbp2 decision_n decision vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhbn1 decision_n decision decision_n_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhbn2 decision_n_mid won_below_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* decision output
xdp dec decision_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn dec decision_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends comparator
