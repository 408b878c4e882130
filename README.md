# vinull

vinull is a self-calibrating chopper amplifier IP for SKY130 that reads strain-gauge bridges at a non-inverting gain of 100 around a 0.3 V reference. At power-up a 7-bit successive-approximation search sets a trim current at the folding nodes of the input stage, with every chopper held in one phase and both input gates on the reference. Chopping at 100 kHz then removes what remains, and because the trim leaves a small pre-chop offset, the output ripple stays small without a ripple filter.

Every analog block is a hand-written SPICE subcircuit on pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1 (`spice/`). The input chopper, pair, folding sinks and folding-node chopper (cell `core`) are drawn in Magic from the kit's device generators (`layout/core.tcl`) and extracted, and every whole-circuit figure below comes from that extracted core. The SAR is synthesisable SystemVerilog (`rtl/sar.sv`), simulated inside ngspice through d_cosim and Verilator. A real-number SystemVerilog model (`model/`) takes its parameters from block simulations at each corner and is compared with the transistors' calibration, and the SAR is hardened in sky130_fd_sc_hd by the stock OpenROAD flow (`flow/`). The datasheet is `doc/datasheet.md`.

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
 calclk 10 kHz --> comparator (preamplifier, PMOS StrongARM, SR latch) --> d_cosim sar --> trim[6:0], cal, done
 bias: constant-gm beta multiplier with start-up, one current line for each consumer
```

## Results

Figures from the CI run at commit d813cc3 (`CI=true bash .ci/run` in a fresh clone, stock ngspice), whose `signoff run` ended in SIGNOFF PASS for both configurations, with the core extracted (capacitance only) and the other blocks as schematics. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high), fast (ff, 1.98 V, 85 C, low), and fs and sf (1.8 V, 27 C). Mismatch rows are 20 fixed-seed samples at the typical process, 1.62 V, at -40 and 85 C. The datasheet, `doc/datasheet.md`, lists every row with its limit and worst value, and the curves.

| figure | limit | tt | slow | fast | fs | sf |
|---|---|---|---|---|---|---|
| output change for a 1 mV step (mV) | 98 to 102 | 100.01 | 99.99 | 100.01 | 100.01 | 100.01 |
| residual input offset (uV) | at most 25 (stretch 5) | 0.13 | 0.54 | 0.17 | 0.43 | 0.20 |
| output ripple at 100 kHz (mV pp) | stretch, at most 10 at tt | 2.60 | 2.23 | 3.26 | 1.30 | 3.92 |
| trim code after calibration | | 63 | 63 | 63 | 63 | 63 |
| pre-chop offset, nominal circuit (uV) | at most 100 at fs and sf | | | | 11.5 | 62.0 |
| DC open-loop gain (dB) | at least 80 | 119.6 | 119.3 | 117.1 | 119.9 | 119.3 |
| phase margin at unity feedback (deg) | at least 55 | 87.9 | 92.1 | 85.9 | 88.1 | 87.8 |
| unity-gain frequency (MHz) | | 1.82 | 1.33 | 2.56 | 1.83 | 1.81 |
| balance loop phase margin (deg) | at least 55 | 75.7 | 79.7 | 70.1 | 75.6 | 75.8 |
| beta multiplier, highest loop gain (dB) | below 0 | -6.78 | -6.81 | -6.62 | -6.79 | -6.77 |
| comparator, wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator, hold margin before sampling (us) | at least 40 | 49.96 | 49.93 | 49.98 | 49.97 | 49.96 |
| Miller plate, lowest level in calibration (V) | at least 0 | 0.60 | 0.64 | 0.57 | 0.63 | 0.57 |
| Miller plate, distance below vdd (V) | at least 0 | 0.55 | 0.40 | 0.64 | 0.54 | 0.55 |
| bias start-up, worst of three starts (us) | at most 50 | 1.33 | 1.52 | 1.34 | 1.47 | 1.23 |
| input noise at 100 kHz (nV/rtHz) | at most 45 | 25.2 | | | | |
| supply current (uA) | at most 600 | 271.3 | | | | |
| model's final code against the transistors' (LSB) | at most 1 | 0 | 0 | 0 | 0 | 0 |

Over the 40 mismatch runs the worst pre-chop offset is 118.9 uV (limit 300), the worst residual offset 12.1 uV (limit 25), and the Miller plate stays between 0.17 V and vdd - 0.30 V. The codes spread from 51 to 67, and the pre-trim offset has a sigma of 534 uV at -40 C and 490 uV at 85 C (reported only). The stretch residual row (5 uV) is missed in 15 of the 40 runs. The noise figure is a `.noise` estimate of the chopped floor with static choppers.

`signoff run signoff/core.toml` passes DRC and LVS for the core, whose area is 9352.6 um2 with 1092 fF of wiring capacitance, and its DC gain on the extracted core is 119.6, 119.3 and 117.1 dB at tt, slow and fast. The real-number model, with parameters from block simulations at each corner, ends at the transistors' code (63) at every corner. Over 8 mismatch samples at tt and 1.62 V (codes 53 to 65) it agrees exactly in six and is one code above the transistors in two, where the transistors' last trial had not settled (design notes, failure 20). The SAR's testbench around the model passes 261 cases with no failure, the Icarus reset test finds no unknown output, and the SAR hardened by the stock OpenROAD flow routes with no violation, with hold slack of 0.69 ns at slow and 0.27 ns at fast and about 49 us of setup slack. `signoff/pending` lists no open row.

![calibration](doc/calibration.png)

![core layout](doc/core_layout.png)

## Blocks

| cell | file | contents |
|---|---|---|
| core | spice/core.sp, layout/core.tcl | CH1 of dummy-compensated transmission gates, calibration switches, PMOS pair (W/L 1000 a side, common centroid), tail, NMOS folding sinks, CH2 |
| load | spice/load.sp | NMOS and PMOS cascodes with their bias, PMOS load pair, CH3, balance amplifier with a replica of the output NMOS; its output (balance) and the load gates (load_gate) are two ports that the amplifier straps |
| trim_dac | spice/trim_dac.sp | 127 PMOS unit currents in binary groups, steering pairs, bit inverters, half-step source of two unit fingers in series |
| output_stage | spice/output_stage.sp | NMOS common source at 150 uA, PMOS source, Cc, Rz, Miller switch, plate hold that sources and sinks |
| feedback | spice/feedback.sp | 100 equal res_high_po units: R1 and Rf = 99 R1 |
| comparator | spice/comparator.sp | static preamplifier and gain stage, PMOS-input StrongARM on full-swing gates, NAND SR latch, Schmitt clock buffer |
| bias | spice/bias.sp | constant-gm beta multiplier, start-up, output mirrors; the mirror drains (ndrive) and the NMOS gates (ngate) are two ports that the amplifier straps |
| clock_driver | spice/clock_driver.sp | chop buffer, calibration gating, non-overlapping and overlapping phases |
| sar_buffer | spice/sar_buffer.sp | CMOS inverters that the d_cosim bridges drive |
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
| chop | in | 100 kHz chop clock |
| calclk | in | 10 kHz calibration clock |
| rst_n | in | low holds the SAR in reset at code 64; must be low at power-up |
| trim0..trim6 | out | trim code, offset binary |
| done | out | high once calibration has ended |

Calibration starts at the first calclk rising edge after rst_n rises and takes 8 calclk periods (one settling period and 7 bits, 800 us).

## Use

`make` builds the SAR's co-simulation library from source and runs the system bench at the typical corner, printing its figures. `make layout` draws the core into `build/layout/core.gds`, and `make picture` redraws `doc/core_layout.png` from it with KLayout's Python module. `make test` runs the tests: `signoff run` on each configuration in `signoff/` (vinull.toml for every row of the whole circuit, the model, the SAR's benches and its flow, core.toml for the drawn core), then the unit tests of the start-up measurement (`benches/settle.py`) and of the model's extraction (`model/extract.py`) with pytest.

`make transfer` calibrates the model over the whole trim range with the typical corner's parameters and writes the final code against offset to `build/transfer/transfer.txt`. `make plots` draws the datasheet's curves into `doc/` from the records of `make test` (or of the signoff run named by SIGNOFF_RUN) and of `make transfer`, with matplotlib.

Three design runs stay outside CI and use `signoff/design/runs.toml`, which adds the crossing corners and the margins bench. `make margins` prints headroom, the load's level difference and the unchopped offset at tt, slow and fast. `make crossings` runs the system, loop, balance, bias_loop, startup, comparator and nominal mismatch benches at every crossing of the supply, temperature, process and passive ranges. `make skew` calibrates a copy of the circuit with 0.4 mV in series with one pair gate, of each sign, at tt, fast and every crossing.

The project needs these tools of the machine image: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts in FLOW_HOME, Magic with the kit's set-up, KLayout's Python module (for the picture only), and `signoff`, the sign-off command, which judges every figure against the specification's rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `.ci/run` installs the Debian packages it uses (make, patch) and pytest, and runs `make test`. matplotlib is needed only by `make plots`, which CI does not run.

The design and its failures are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.
