.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim5 trim6 fold_p fold_n calon calonb bias_dac vdd vss

* unit finger w 2.5, l 8 (the longest binned l), 20 um2: midscale dnl sigma near 0.3 step
* each group is one device of 2^k unit fingers, which draws the mismatch of 2^k units

* reference: 32 fingers carry bias_dac, so iu is near 31 nA
xpref bias_dac bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=8 nf=32 ad=23.2 as=23.2 pd=178.56 ps=178.56

* bit 0: 1 units, steered to fold_p when set
xpu0 group0 bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xps0p fold_p trim0_b group0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps0n fold_n trim0 group0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 1: 2 units, steered to fold_p when set
xpu1 group1 bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xps1p fold_p trim1_b group1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps1n fold_n trim1 group1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 2: 4 units, steered to fold_p when set
xpu2 group2 bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xps2p fold_p trim2_b group2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2n fold_n trim2 group2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 3: 8 units, steered to fold_p when set
xpu3 group3 bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64
xps3p fold_p trim3_b group3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps3n fold_n trim3 group3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 4: 16 units, steered to fold_p when set
xpu4 group4 bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=8 nf=16 ad=11.6 as=11.6 pd=89.28 ps=89.28
xps4p fold_p trim4_b group4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps4n fold_n trim4 group4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 5: 32 units, steered to fold_p when set
xpu5 group5 bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=8 nf=32 ad=23.2 as=23.2 pd=178.56 ps=178.56
xps5p fold_p trim5_b group5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps5n fold_n trim5 group5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi5 trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni5 trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 6: 64 units, steered to fold_p when set
xpu6 group6 bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=8 nf=64 ad=46.4 as=46.4 pd=357.12 ps=357.12
xps6p fold_p trim6_b group6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps6n fold_n trim6 group6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi6 trim6_b trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni6 trim6_b trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* half step: a half unit on fold_n in calibration and on fold_p after it
* the search truncates, so it ends within one step above zero, and this recentres it
* the half unit is two unit fingers in series: one finger of w 1.25 gave 0.87 of a unit at tt
* and 0.90 at fs (narrow-width shift), which made the shift nearly a whole step
xphs halfstep_mid bias_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xph halfstep bias_dac halfstep_mid vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xphp fold_p calon halfstep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphn fold_n calonb halfstep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
* the gate network of the 161 unit fingers, scaled by finger from the core's extracted sinks
cwbd bias_dac vss 500f
cwfp fold_p vss 18f
cwfn fold_n vss 18f

.ends trim_dac
