.subckt comparator out ref calclk cal dec vdd vss

* calclk schmitt trigger, inverting
xsp1 schmitt_p calclk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 clock_n calclk schmitt_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 schmitt_p clock_n vss vdd sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis
xsn2 clock_n calclk schmitt_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 schmitt_n calclk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 schmitt_n clock_n vdd vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, narrow hysteresis

* evaluate while calclk is low and cal is high
xqp1 reset_request clock_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2 reset_request cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1 reset_request clock_n request_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn2 request_mid cal vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xep evaluate reset_request vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen evaluate reset_request vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp reset evaluate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives tail and reset switches
xrn reset evaluate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strongarm tail and input pair
* the starved tail keeps the pair's gm/id high, so the integration phase gains
* enough to hide the latch pairs' mismatch
xtail tail reset vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved, pair near weak inversion
xpo drain_out out tail vdd sky130_fd_pr__pfet_01v8 l=0.5 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2, high gm/id for preamp gain
xpr drain_ref ref tail vdd sky130_fd_pr__pfet_01v8 l=0.5 w=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2, high gm/id for preamp gain

* regenerative latch
xlpo latch_out latch_ref drain_out vdd sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, offset divided by preamp gain
xlpr latch_ref latch_out drain_ref vdd sky130_fd_pr__pfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, offset divided by preamp gain
xlno latch_out latch_ref vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2
xlnr latch_ref latch_out vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2

* reset switches
xcdo drain_out reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdr drain_ref reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclo latch_out reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclr latch_ref reset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch output inverters
* a weak nmos raises the trip point above the common-mode rise that both
* latch outputs share before they separate
xwop won_out_n latch_out vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwon won_out_n latch_out vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, high trip point
xwrp won_ref_n latch_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwrn won_ref_n latch_ref vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, high trip point

* nand sr latch, holds through reset
xhsp1 state won_ref_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhsp2 state state_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhsn1 state won_ref_n state_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhsn2 state_mid state_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhrp1 state_n won_out_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhrp2 state_n state vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhrn1 state_n won_out_n state_n_mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhrn2 state_n_mid state vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* decision output
xdp dec state_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn dec state_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends comparator
