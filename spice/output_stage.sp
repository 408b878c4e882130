.subckt output_stage out1 out bias_out calon calonb preset vdd vss

* current source: 15 fingers of the 10 uA diode, 150 uA
xpod bias_out bias_out vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo out bias_out vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=15 ad=87 as=87 pd=608.7 ps=608.7

* common source, gm near 2.7 mS at 150 uA, vdsat near 0.11 v against 0.3 v out
xno out out1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=10 ad=58 as=58 pd=405.8 ps=405.8

* miller switch on the out1 side, opened in calibration so the open-loop stage forgets each trial
xnms out1 calonb plate vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpms out1 calon plate vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* in calibration the plate rests on a copy of the out1 level
* the hold must source as well as sink: when out falls from the rail, cc pulls the plate down
* by up to 300 uA, and a plate under vss turns the open switch on and loads out1 again
xnhs plate calon hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xphs plate calonb hold vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold reference: 2 uA at the output device's current density, one vgs below the follower's gate
xphd hold_gate bias_out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhg hold_gate hold_gate hold_ref vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnhr hold_ref hold_ref vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92

* push-pull hold: the follower sources, the diode sinks, 2 uA between them
xnhf vdd hold_gate hold vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnhd hold hold vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92

* trial preset: out1 starts each calibration trial from the level where out crosses ref,
* so a trial after a run at one rail does not first have to slew out1 back through the
* triode gate capacitance of xno. a level of its own, because the plate's hold takes cc's kick from out.
xpsi preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsi preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnps out1 preset preset_level vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpps out1 preset_b preset_level vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset level, a copy of the hold, powered in calibration only
xppe preset_supply calonb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpf preset_supply hold_gate preset_level vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnpd preset_level preset_level vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 times the hold's width: with the hold's, the level sat 11 to 19 mv above out1's balance at nine corners

* miller branch: 30 pF for a 2 MHz gbw, rz above 1/gm2 to pull the zero left
xcc1 plate miller sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcc2 plate miller sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xrz miller out vss sky130_fd_pr__res_high_po w=2.85 l=4

* wire loads
cwml miller vss 20f
cwpl plate vss 20f
cwpr preset_level vss 10f
cwout out vss 50f

.ends output_stage
