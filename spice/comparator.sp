.subckt comparator out ref calclk cal dec sar_clock preset vdd vss

* calclk schmitt trigger, inverting
xsp1 schmitt_p calclk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 clock_n calclk schmitt_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 schmitt_p clock_n vss vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis
xsn2 clock_n calclk schmitt_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 schmitt_n calclk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 schmitt_n clock_n vdd vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis

* buffered clock, also the start of the sar's clock chain
xkp clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xkn clock clock_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* evaluate from the rising calclk edge until just after the sar's edge, with cal high
* the sar samples dec while the strongarm still drives it, and the strongarm resets before
* the out1 preset moves out, so a held decision never follows a later input
xcp cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn cal_n cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp1 reset_request clock vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2 reset_request cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp3 reset_request early_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1 reset_request clock request_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqn2 request_mid cal request_low vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqn3 request_low early_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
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

* sar clock, 0.5 to 1 us after the evaluation starts
xsar_delay clock sar_clock_delayed vdd vss comparator_delay length=350 side=30
xsbp sar_clock_b sar_clock_delayed vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsbn sar_clock_b sar_clock_delayed vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscp sar_clock sar_clock_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ sharp edge into the sar's clock tree
xscn sar_clock sar_clock_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* end of evaluation and out1 preset window, from 70 to 150 ns after the sar's edge, for 0.7 to 1.3 us
* it opens after the edge, so dec holds through the sampling and a falling cal
* closes it before it opens on the last edge
xearly_delay sar_clock early vdd vss comparator_delay length=100 side=20
xeip early_n early vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xein early_n early vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_delay early late vdd vss comparator_delay length=500 side=30
xlip late_n late vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlin late_n late vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp1 preset_n cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwp2 preset_n early vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwp3 preset_n late_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwn1 preset_n cal window_mid1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwn2 window_mid1 early window_mid2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwn3 window_mid2 late_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpop preset preset_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpon preset preset_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads, from the floorplan estimate in the design notes
cwref ref vss 10f
cwck clock vss 10f
cwev evaluate vss 5f
cwrs reset vss 10f
cwab above vss 5f
cwbe below vss 5f
cwal above_level vss 5f
cwda drain_above vss 3f
cwdb drain_below vss 3f
cwla latch_above vss 3f
cwlb latch_below vss 3f
cwde decision vss 3f
cwdn decision_n vss 3f
cwdec dec vss 7f
cwsc sar_clock vss 15f
cwps preset vss 38f

.ends comparator

* rc delay, true polarity
* res_high_po of w 0.35 (about 1 kohm per um) into a mim plate of side x side
* the ramp drives a long-channel inverter, which has one operating point at every ramp level, and the
* schmitt trigger sees only its sharpened edge. a trigger on the ramp itself sat inside its hysteresis for
* hundreds of ns, where one time step could leave it half switched and clock the sar twice.
.subckt comparator_delay input output vdd vss length=250 side=30
xdp drive input vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn drive input vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr drive ramp vss sky130_fd_pr__res_high_po w=0.35 l={length}
xc ramp vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* threshold and gain
xap sense ramp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gain near 150, threshold 0.38 vdd
xan sense ramp vss vss sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp sharp sense vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn sharp sense vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* schmitt trigger, inverting
xsp1 schmitt_p sharp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 output sharp schmitt_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 schmitt_p output vss vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong feedback, wide hysteresis
xsn2 output sharp schmitt_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 schmitt_n sharp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 schmitt_n output vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong feedback, wide hysteresis

cwr ramp vss 5f
.ends comparator_delay
