# vinull

vinull is a self-calibrating chopper amplifier IP for SKY130 that reads strain-gauge bridges at a non-inverting gain of 100 around a 0.3 V reference. At power-up a 7-bit successive-approximation search sets a trim current at the folding nodes of the input stage, with every chopper held in one phase and both input gates on the reference. Chopping at 100 kHz then removes what remains, and because the trim leaves a small pre-chop offset, the output ripple stays small without a ripple filter.

Every analog block is a hand-written SPICE subcircuit on pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1 (`spice/`). Two blocks are drawn in Magic from the kit's device generators, one script each in `layout/`, and extracted: the core (input chopper, pair, folding sinks and folding-node chopper) and the feedback divider. Each passes DRC, LVS and the LEF check in its own configuration, and the whole circuit takes each from its extraction. The load and the trim DAC are drawn on the branch draw-load-dac, where each passes its own configuration, but the whole circuit keeps their schematics, because their extracted netlists made every whole-circuit run take about twice as long. The output stage is drawn on the branch draw-output-stage-sensitivity and passes its own configuration there, but with it extracted the sensitivity bench can't find the output NMOS that it probes, so the whole circuit keeps its schematic. The load, the trim DAC, the output stage, the comparator, the bias, the clock driver and the two buffers are schematics with estimated wire loads. The SAR is synthesisable SystemVerilog (`rtl/sar.sv`), simulated inside ngspice through d_cosim and Verilator. A real-number SystemVerilog model (`model/`) takes its parameters from block simulations at each corner and is compared with the transistors' calibration, and the SAR is hardened in sky130_fd_sc_hd by the stock OpenROAD flow (`flow/`). The datasheet is `doc/datasheet.md`.

```
 bridge 1k   +------------------------------ amplifier ------------------------------+
 inp ---+--->| CH1 --> PMOS pair --fold--> CH2 --> NMOS cascodes --> load, CH3      |
 ref ---+--->|  cal switches tie the gates to ref     balance amplifier holds the    |
        |    |  trim_dac (7 bit, half-step shift) at the fold nodes                  |
        |    |                                    out1 --> NMOS CS --+-------------> out --+-- 10 pF
        |    |                               Cc 30 pF + Rz, opened in calibration          |
        |    +-------------------------------------------------------------------------+   |
 inn = fb <---------------------- feedback: Rf = 99 R1, R1 = 1.01 k (res_high_po) <--------+
 chop 100 kHz --> clock_driver --> CH1 (non-overlapping), CH2 and CH3 (overlapping)
 calclk 10 kHz --> comparator (preamplifier, PMOS StrongARM, SR latch, SAR clock and out1 preset delays) --> d_cosim sar --> trim[6:0], cal, done
 bias: constant-gm beta multiplier with start-up, one current line for each consumer
```

## Results

Figures from the CI run at commit 0fd79b4 (`CI=true bash .ci/run` in a fresh clone, this machine's ngspice, 81 min on 8 cores shared with other simulations; the run of commit 0dca845, before the cascoded stack, took 23.5 min and 162 CPU minutes on an idle machine), whose `signoff run` ended in SIGNOFF PASS for both configurations, with the core extracted (capacitance only) and the other blocks as schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high), fast (ff, 1.98 V, 85 C, low), and fs and sf (1.8 V, 27 C). Mismatch rows are 20 fixed-seed samples at the typical process, 1.62 V, at -40 and 85 C. Every calibration bench runs at ngspice's default tolerances with a 1 us step cap. The datasheet, `doc/datasheet.md`, lists every row with its limit and worst value, and the curves.

| figure | limit | tt | slow | fast | fs | sf |
|---|---|---|---|---|---|---|
| output change for a 1 mV step (mV) | 98 to 102 | 100.02 | 100.00 | 100.01 | 100.02 | 100.02 |
| residual input offset (uV) | at most 25 (stretch 5) | 0.05 | 0.18 | 0.02 | 0.07 | 0.09 |
| output ripple at 100 kHz (mV pp) | stretch, at most 10 at tt | 2.74 |  |  |  |  |
| trim code after calibration | | 63 | 63 | 63 | 63 | 63 |
| pre-chop offset, nominal circuit (uV) | at most 100 at fs and sf |  |  |  | 11.9 | 62.2 |
| DC open-loop gain (dB) | at least 80 | 140.8 | 138.4 | 137.5 | 140.9 | 140.5 |
| phase margin at unity feedback (deg) | at least 55 | 86.6 | 91.3 | 84.7 | 87.0 | 86.6 |
| balance loop phase margin (deg) | at least 55 | 76.0 | 80.9 | 68.4 | 76.1 | 76.0 |
| beta multiplier, highest loop gain (dB) | below 0 | -6.78 | -6.81 | -6.62 | -6.79 | -6.77 |
| unchopped offset per mV on any device after CH2, worst (uV/mV) | at most 3 | 0.62 | 0.94 | 0.54 | 0.60 | 0.65 |
| comparator, wrong decisions, flips and lost decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator, margin from decision to the SAR's edge (ns) | at least 250 | 611 | 762 | 490 | 555 | 656 |
| SAR clock, 10 to 90 percent rise (ns) | at most 1.5 | 0.08 | 0.12 | 0.07 | 0.08 | 0.09 |
| rst_n from the reset buffer, worst edge (ns) | at most 0.5 | 0.19 | 0.28 | 0.15 | 0.18 | 0.20 |
| quarter-step trial after five at the other rail, wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| calibration, decision flips, extra SAR clock and delay edges | 0 | 0 | 0 | 0 | 0 | 0 |
| Miller plate, lowest level in calibration (V) | at least 0 | 0.44 | 0.57 | 0.47 | 0.55 | 0.50 |
| Miller plate, distance below vdd (V) | at least 0 | 0.56 | 0.40 | 0.68 | 0.55 | 0.57 |
| bias start-up, worst of three starts (us) | at most 50 | 1.31 | 2.18 | 1.38 | 1.58 | 1.19 |
| input noise at 100 kHz (nV/rtHz) | at most 45 | 24.3 |  |  |  |  |
| supply current (uA) | at most 600 | 271.3 |  |  |  |  |
| model's final code against the transistors' (LSB) | at most 1 | 0 | 0 | 0 | 0 | 0 |

Over the 40 mismatch runs the worst pre-chop offset is 86.1 uV (limit 300), the worst residual offset 4.29 uV (limit 25, stretch 5, met in every run; rms 1.99 uV at -40 C and 1.60 uV at 85 C), and the Miller plate stays between 0.43 V and vdd - 0.34 V, with no decision flip and one SAR clock edge for each calclk edge in every run. Before the pair and sinks were cascoded, the worst residual was 12.3 uV and the stretch row was missed in 16 runs. The unchopped offset per mV of threshold on any device after CH2 is at most 0.95 uV/mV, also at 1.62 V at -40 and 85 C. The noise figure is a `.noise` estimate of the chopped floor with static choppers. In 100 further samples (`make tail`, seeds 210001 to 210050 at each temperature, extracted, circuit of commit 0fd79b4) the worst residual is 4.49 uV and the rms 1.75 uV at -40 C and 1.44 uV at 85 C, with none over 5 uV. With the chop duty at 45 or 55% the same 40 samples, each calibrated at the temperature where it runs, give at most 11.29 uV (`make duty`, extracted, circuit of commit 0fd79b4); with the code held from one end of the temperature range to the other, the residual at 45 or 55% duty can fail the 25 uV row and the pre-chop offset the 300 uV row, so a change of temperature calls for a new calibration (datasheet, Calibration sequence). At trapezoidal and gear integration the 40 samples end at the same codes with no extra clock edge or flip (`benches/methods.sh`, design notes, Integration method).

`signoff run signoff/core.toml` passes DRC and LVS for the core, whose area is 10745.7 um2 with 1388 fF of wiring capacitance, and its DC gain on the extracted core is 140.8, 138.4 and 137.5 dB at tt, slow and fast. The divider passes DRC, LVS and the LEF check in its own configuration, with a ratio of 99.9997 to 99.9998 at tt, slow and fast on its extraction (design notes, Layout). The centroid test finds every matched set of the drawn blocks within 1 um of a common centroid (0.955 um for R1 against Rf, which one unit among 99 can't beat in one row). The real-number model, with parameters from block simulations at each corner, ends at the transistors' code at every corner (63), in each of 8 mismatch samples at tt and 1.62 V (codes 53 to 65), and with 2 mV and -2 mV in series with one pair gate at tt, slow and fast (codes 74 to 77 and 50 to 53). The SAR's testbench around the model passes 272 cases with no failure, reset releases around a clock edge among them, the Icarus reset test finds no unknown output before or after release, and the SAR hardened by the stock OpenROAD flow routes with no violation, with hold slack of 0.65 ns at slow and 0.17 ns at fast and 249 ns of setup slack against the comparator's 250 ns budget. `signoff/pending` lists no open row.

![calibration](doc/calibration.png)

![core layout](doc/core_layout.png)

## Blocks

| cell | file | contents |
|---|---|---|
| core | spice/core.sp, layout/core.tcl (10746 um2) | CH1 of dummy-compensated transmission gates, calibration switches, PMOS pair (W/L 1000 a side, common centroid) with PMOS cascodes, tail, NMOS folding sinks with NMOS cascodes and their wide-swing bias, CH2 |
| load | spice/load.sp | NMOS and PMOS cascodes with their bias, PMOS load pair, CH3, balance amplifier with a replica of the output NMOS; its output (balance) and the load gates (load_gate) are two ports that the amplifier straps |
| trim_dac | spice/trim_dac.sp | 127 PMOS unit currents in binary groups, steering pairs, bit inverters, half-step source of two unit fingers in series |
| output_stage | spice/output_stage.sp | NMOS common source at 150 uA, PMOS source, Cc, Rz, Miller switch, plate hold that sources and sinks, out1 preset gate and level for calibration trials |
| feedback | spice/feedback.sp, layout/feedback.tcl (1757 um2) | 100 equal res_high_po units: R1 and Rf = 99 R1 |
| comparator | spice/comparator.sp | static preamplifier and gain stage, PMOS-input StrongARM on full-swing gates, NAND SR latch, Schmitt clock buffer, RC delays for the SAR's clock, the end of evaluation and the out1 preset |
| bias | spice/bias.sp | constant-gm beta multiplier, start-up, output mirrors; the mirror drains (ndrive) and the NMOS gates (ngate) are two ports that the amplifier straps |
| clock_driver | spice/clock_driver.sp | chop buffer, calibration gating, non-overlapping and overlapping phases |
| sar_buffer | spice/sar_buffer.sp | CMOS inverters that the d_cosim bridges drive |
| reset_buffer | spice/reset_buffer.sp | Schmitt trigger and inverter between the rst_n pin and the SAR's reset |
| amplifier, vinull | spice/amplifier.sp, spice/vinull.sp | parents; vinull straps the divider tap to inn and holds the SAR |

| part | files | contents |
|---|---|---|
| SAR | rtl/sar.sv, rtl/sar_cosim.sv | search logic, and its wrapper for d_cosim |
| SAR testbench, reset test | rtl/sar_bench.sv, rtl/sar_reset.sv | self-checking search around the model, four-state reset in Icarus |
| flow | flow/config.mk, flow/constraint.sdc, flow/harden.sh | the stock OpenROAD flow on sky130hd at slow and fast |
| model | model/vinull.sv, model/calibrate.sv | real-number model, and its calibration at power-up or over a sweep of offsets |
| model bench | model/bench.py, model/extract.py, model/*.cir | block simulations, parameter extraction, model against transistors |
| records | model/transfer.py, model/plots.py, model/characteristics.py | make transfer, the datasheet's curves and tables |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | in | bridge output, around ref |
| ref | in | 0.3 V reference |
| out | out | ref + 100 (inp - ref), drives 10 pF |
| chop | in | 100 kHz chop clock, 45 to 55% duty |
| calclk | in | 10 kHz calibration clock |
| rst_n | in | low holds the SAR in reset at code 64; must be low at power-up; passes a Schmitt buffer and is released through a two-flop synchronizer |
| trim0..trim6 | out | trim code, offset binary |
| done | out | high once calibration has ended |

Calibration starts on the third calclk rising edge after rst_n rises and takes 8 calclk periods (one settling period and 7 bits, 800 us). The comparator evaluates from each calclk rising edge, and the SAR samples its decision 0.5 to 1 us later, on a clock that the comparator derives from calclk.

## Use

`make` builds the SAR's co-simulation library from source and runs the system bench at the typical corner, printing its figures. `make layout` draws each drawn block into `build/layout/` (its GDS and LEF), and `make picture` redraws `doc/<block>_layout.png` from each GDS with KLayout's Python module. `make test` runs the tests: `signoff run` on each configuration in `signoff/` (vinull.toml for every row of the whole circuit, the model, the SAR's benches and its flow, core.toml and feedback.toml for the drawn blocks), then the centroid test of each drawn block's matched sets, the unit tests of the project's own measurements (start-up, decision flips, sensitivity, the solver, sample and method tables) and of the model's extraction (`model/extract.py`) with pytest.

`make transfer` calibrates the model over the whole trim range with the typical corner's parameters and writes the final code against offset to `build/transfer/transfer.txt`. `make plots` draws the datasheet's curves into `doc/` from the records of `make test` (or of the signoff run named by SIGNOFF_RUN) and of `make transfer`, with matplotlib.

Seven design runs stay outside CI. Four use `signoff/design/runs.toml`, which adds the crossing corners and the margins bench. `make margins` prints headroom, the load's level difference and the unchopped offset at tt, slow and fast. `make crossings` runs the system, loop, balance, bias_loop, startup, comparator and nominal mismatch benches at every crossing of the supply, temperature, process and passive ranges. `make skew` calibrates a copy of the circuit with 0.4 mV in series with one pair gate, of each sign, at tt, fast and every crossing. `make solvers` runs the system bench at the five corners, the nominal mismatch bench at every corner and crossing, and the first 5 mismatch samples at each temperature, in a copy of the tree at the benches' own settings (ngspice's defaults with a 1 us step cap) and in one at a tight reference (reltol 1e-4, chgtol 0.1 fC, 100 ns steps), runs the nominal mismatch bench at ff, 1.62 V, 85 C also without the step cap, and prints the codes and offsets side by side with `benches/solvers.py`. `make tail` runs 50 further mismatch samples at each temperature of the mismatch rows, drawn apart from CI's (seeds 210001 to 210050), and `make duty` runs the 40 samples of the mismatch rows with the chop clock's duty at 45 and 55%, and both print the worst residual, its rms and the samples over 5 uV with `benches/samples.py`. `make methods` runs the 20 samples of each mismatch row and the same 20 at 27 C at trapezoidal and gear integration and prints their SAR clock edges, decision flips and codes side by side with `benches/methods.py`.

The project needs these tools of the machine image: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts in FLOW_HOME, Magic with the kit's set-up, KLayout's Python module (for the picture only), and `signoff`, the sign-off command, which judges every figure against the specification's rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `.ci/run` installs the Debian packages it uses (make, patch) and pytest, and runs `make test`. matplotlib is needed only by `make plots`, which CI does not run.

The design and its failures are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.
