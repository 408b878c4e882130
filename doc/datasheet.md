# vinull: self-calibrating chopper amplifier for strain-gauge bridges

vinull amplifies the output of a strain-gauge bridge by a non-inverting gain of 100 around a 0.3 V reference, on SKY130 with 1.8 V devices. At power-up a 7-bit successive-approximation search trims the input stage's offset with a current at its folding nodes. The amplifier then chops at 100 kHz, which removes what the trim leaves, and because the pre-chop offset is already small the output ripple stays small without a ripple filter. The residual input offset is under 25 uV at every corner and over mismatch.

Every figure in this datasheet names its source: **extracted** (the two drawn blocks, core and divider, extracted with their wiring capacitance, the other blocks as schematics with estimated wire loads), **schematic** (every block as a schematic with estimated wire loads) or **model** (the real-number model). Unless a line says otherwise, figures come from the CI run at commit 0fd79b4 (`CI=true bash .ci/run` in a fresh clone, this machine's ngspice), whose `signoff run` of both configurations ended in SIGNOFF PASS.

## Block diagram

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
 calclk 10 kHz --> comparator (preamplifier, PMOS StrongARM, SR latch, SAR clock and out1 preset delays) --> sar --> trim[6:0], cal, done
 bias: constant-gm beta multiplier with start-up, one current line for each consumer
```

The input chopper CH1, the PMOS pair, the folding sinks and the folding-node chopper CH2 form the drawn core. The trim DAC injects inside the CH2 envelope, so in amplify mode the trim is chopped together with the offset that it cancels.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp | input | bridge output, around ref |
| ref | input | 0.3 V reference |
| out | output | ref + 100 (inp - ref), drives 10 pF |
| chop | input | 100 kHz chop clock |
| calclk | input | 10 kHz calibration clock |
| rst_n | input | low holds the SAR in reset at code 64; must be low at power-up; released through a two-flop synchronizer |
| trim0 to trim6 | output | trim code, offset binary |
| done | output | high once calibration has ended |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference ref | | 0.3 | | V |
| bridge source resistance | | 1 | | kohm |
| load on out | | 10 | | pF |
| chop frequency | | 100 | | kHz |
| chop duty | 45 | 50 | 55 | % |
| calclk frequency | | 10 | | kHz |

A duty D other than 50% leaves about (2D - 1) times the pre-chop offset in the residual, because CH2's phases follow the chop pin. Over the 40 mismatch samples at 45 and 55% duty, each calibrated at the temperature where it runs (`make duty`, extracted, on the circuit of commit 0fd79b4), the worst residual is 11.29 uV and every binding row holds, with no decision flip and no extra SAR clock edge. With the code held from one end of the temperature range to the other, the pre-chop offset can fail its 300 uV row, and at 45 or 55% duty the residual can fail its 25 uV row (Calibration sequence). The residual figures below are at 50%.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high), fast (ff, 1.98 V, 85 C, resistors and capacitors low), and fs and sf (1.8 V, 27 C). Mismatch figures are fixed-seed samples at the typical process and 1.62 V.

## Modes

| mode | rst_n | cal | input chopper CH1 | CH2, CH3 | input gates | Miller branch | SAR |
|---|---|---|---|---|---|---|---|
| reset | 0 | 0 | follows chop | follow chop | inp, inn | closed | code 64, done 0 |
| calibrate | 1 | 1 | open | held in phase 1 | both on ref | open | one bit each calclk period |
| amplify | 1 | 0 | chops at 100 kHz | chop at 100 kHz | inp, inn | closed | code held, done 1 |

cal is internal. Phase 1 is the state with chop low.

## Calibration sequence

rst_n must be low while the supply comes up, which holds the trim at code 64. rst_n is released through a two-flop synchronizer, so calibration starts on the third calclk rising edge after rst_n rises. That edge sets cal, and the amplifier runs open loop with both input gates on ref for one settling period. On each of the next seven edges the SAR registers the comparator's decision and applies the next trial code, from bit 6 down to bit 0. On the ninth edge after cal rose, cal falls, done rises and the code is held until the next reset. The trim step is a current into the folding nodes of a pair near weak inversion, so its input-referred size grows with temperature (design notes, Skewed pair), and the offsets after calibration hold at the temperature where the chip calibrated. After a change of temperature, calibrate again by taking rst_n low and releasing it.

The comparator evaluates from each calclk rising edge (E) and keeps the bit when out is above ref. The SAR's clock follows E by an RC delay, so the SAR samples the decision while the comparator still drives it. Shortly after the SAR's edge the comparator resets, and out1 is preset for about 1 us to a copy of its balance level, so each trial starts near the level where out crosses ref and settles for the rest of the period.

| step | time |
|---|---|
| SAR clock edge (S) | E + 0.5 to 1 us |
| decision settled | E + 15 to 60 ns |
| comparator reset, out1 preset opens | S + 70 to 150 ns |
| out1 preset closes | S + 0.8 to 1.5 us |
| cal rises, settling period at code 64 | third S after rst_n rises |
| trial of bit k applied (bit 6: code 64 stays) | 100 (7 - k) us after cal rises |
| decision on bit k | 100 (8 - k) us after cal rises, at the E before that S |
| cal falls, done rises, code held | 800 us after cal rises |

The delays are from the `comparator` bench at the five corners (**schematic** comparator) of the CI run named under Runs.

In calibration a half unit of the trim DAC sits on the other folding node, so the search, which truncates, ends within half a step of zero in amplify mode. The trim step is about 178 uV at tt, and the range is -11.5 to +11.3 mV of input offset (model, `make transfer` at tt).

## Electrical characteristics

Every row of the specification and of the project is listed with its limit, its figure at each corner where it runs, its worst value and whether it is met. Stretch rows gate nothing and are listed met or missed. Whole-circuit figures are **extracted**: each drawn block is its extracted netlist and every other block is its schematic. The tables were printed by `model/characteristics.py` from that run's `spec/values.csv`.

| row | limit | tt | slow | fast | fs | sf | worst | met |
|---|---|---|---|---|---|---|---|---|
| step_typical: output change for the 1 mV step, mean over the two chop periods ending 120 us after it, transistors | 98 to 102 mV | 100 |  |  |  |  | 100 | yes |
| step: output change for the 1 mV step, mean over the two chop periods ending 120 us after it, transistors | 98 to 102 mV | 100 | 100 | 100 | 100 | 100 | 100 | yes |
| residual_offset: residual input offset after calibration and chopping, transistors | at most 25 uV | 0.047 | 0.178 | 0.017 | 0.074 | 0.093 | 0.178 | yes |
| residual_offset_stretch (stretch): residual input offset after calibration and chopping, transistors | at most 5 uV | 0.047 | 0.178 | 0.017 | 0.074 | 0.093 | 0.178 | yes |
| ripple_stretch (stretch): output ripple at the chop frequency, peak to peak, transistors | at most 10 mV | 2.738 |  |  |  |  | 2.738 | yes |
| dc_gain: DC open-loop gain, choppers static, extracted core | at least 80 dB | 140.8 | 138.4 | 137.5 | 140.9 | 140.5 | 137.5 | yes |
| phase_margin: phase margin at unity feedback, loaded by the divider and 10 pF, extracted core | at least 55 deg | 86.63 | 91.32 | 84.73 | 86.96 | 86.55 | 84.73 | yes |
| balance_margin: phase margin of the balance loop that holds the load's reference branch, choppers static | at least 55 deg | 76.03 | 80.88 | 68.39 | 76.08 | 76 | 68.39 | yes |
| input_noise: input noise at 100 kHz of the static-chopper amplifier with divider and source, a .noise estimate of the chopped floor | at most 45 nV/rtHz | 24.35 |  |  |  |  | 24.35 | yes |
| supply_current: supply current, chopping, mean over whole chop periods | at most 600 uA | 271.3 |  |  |  |  | 271.3 | yes |
| startup: bias current within 5% of its final value after the supply ramp | at most 50 us | 1.306 | 2.176 | 1.379 | 1.583 | 1.193 | 2.176 | yes |
| model_agreement: the model's final trim code against the transistors' at the same corner | at most 1 LSB | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| prechop_offset_nominal: offset after calibration with the choppers held, nominal circuit, within half a trim step (about 85 uV at 27 C) and a margin | at most 100 uV |  |  |  | 11.92 | 62.17 | 62.17 | yes |
| comparator_decisions: comparator decisions against the sign of out - ref, 0.5 mV and rail overdrive of both signs in both orders | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| comparator_sampling: time from the last change of dec to the sar's sampling edge, which follows the evaluating edge by the sar clock's delay | at least 250 ns | 611.4 | 762 | 490 | 555.2 | 655.7 | 490 | yes |
| comparator_flips: changes of dec between its settling, 0.15 us after the evaluating edge, and the sar's sampling edge | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| comparator_holds: held decisions that changed before the next evaluation, while out had crossed ref after the sar's edge | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| sar_clock_edge: 10 to 90 percent rise of the sar's clock, within the hardened clock buffer's liberty range | at most 1.5 ns | 0.0849 | 0.1196 | 0.0739 | 0.0796 | 0.0931 | 0.1196 | yes |
| delay_edges: rises of sar_clock, early and late beyond those of calclk, with the calibration benches' 1 us step cap | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| reset_edge: 10 to 90 percent edges of the sar's rst_n from the reset buffer, within the sdc's 0.5 ns input transition | at most 0.5 ns | 0.1909 | 0.2839 | 0.1542 | 0.1839 | 0.2008 | 0.2839 | yes |
| reset_edges: edges of the sar's rst_n more or fewer than those of the pin, on 100 ns edges, 1 us and 10 us ramps, and 10 us ramps with 100 mV of ripple | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| sensitivity: unchopped input offset per mV of threshold on any one device after the demodulator, worst device | at most 3 uV/mV | 0.6175 | 0.9398 | 0.5369 | 0.5984 | 0.6477 | 0.9398 | yes |
| sensitivity_low_supply: unchopped input offset per mV of threshold on any one device after the demodulator, worst device | at most 3 uV/mV |  |  |  |  |  | 0.9492 | yes |
| trial_settling: a quarter-step trial of either sign after five trials at the other rail, decided at the sar's edge | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| trial_settling_low_supply: a quarter-step trial of either sign after five trials at the other rail, decided at the sar's edge | at most 0 |  |  |  |  |  | 0 | yes |
| decision_flips: search edges at which dec changed between its settling and the sar's sampling edge | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| sar_clock_edges: sar clock edges more or fewer than the calclk edges after the supply ramp | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| loop_crossings: 0 dB crossings of the main loop gain, so no inner loop peaks above 0 dB | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | yes |
| balance_crossings: 0 dB crossings of the balance loop gain | 1 to 1 | 1 | 1 | 1 | 1 | 1 | 1 | yes |
| bias_loop_gain: highest loop gain of the beta multiplier over frequency | at most 0 dB | -6.777 | -6.809 | -6.62 | -6.787 | -6.766 | -6.62 | yes |
| plate_low: lowest miller plate level in calibration, so the open switch never conducts | at least 0 V | 0.4431 | 0.5718 | 0.4714 | 0.5462 | 0.4993 | 0.4431 | yes |
| plate_high: vdd less the highest miller plate level in calibration | at least 0 V | 0.5642 | 0.4033 | 0.6765 | 0.5468 | 0.5725 | 0.4033 | yes |
| model_decision_flips: search edges of the model bench's transistor calibration at which dec changed between its settling and the sar's edge | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| model_sar_clock_edges: sar clock edges of the model bench's transistor calibration more or fewer than the calclk edges | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | yes |
| model_agreement_skew_plus: the model's final trim code against the transistors', with 2 mV in series with the fold_p side's pair gate | at most 1 LSB | 1 | 0 | 1 |  |  | 1 | yes |
| model_agreement_skew_minus: the model's final trim code against the transistors', with -2 mV in series with the fold_p side's pair gate | at most 1 LSB | 0 | 0 | 0 |  |  | 0 | yes |
| model_skew_plus_code: the transistors' final code with +2 mV of skew, at least 8 codes above 64, so the agreement is tried away from the nominal code | at least 72 | 74 | 77 | 73 |  |  | 73 | yes |
| model_skew_minus_code: the transistors' final code with -2 mV of skew, at least 8 codes below 64, so the agreement is tried away from the nominal code | at most 56 | 52 | 50 | 53 |  |  | 53 | yes |

The mismatch rows run fixed-seed samples at the typical process and 1.62 V. The mismatch bench runs 20 samples at -40 C and 20 at 85 C (40 runs); the model bench runs 8 samples at 27 C.

| row | limit | samples | least | greatest | worst | outside |
|---|---|---|---|---|---|---|
| prechop_offset_mismatch: offset after calibration with the choppers held in the calibration phase, transistors | at most 300 uV | 40 | 0.623 | 86.08 | 86.08 | 0 |
| residual_offset_mismatch: residual input offset after calibration and chopping, transistors | at most 25 uV | 40 | 0.305 | 4.291 | 4.291 | 0 |
| residual_offset_mismatch_stretch (stretch): residual input offset after calibration and chopping, transistors | at most 5 uV | 40 | 0.305 | 4.291 | 4.291 | 0 |
| sar_clock_edges_mismatch: sar clock edges more or fewer than the calclk edges after the supply ramp | at most 0 | 40 | 0 | 0 | 0 | 0 |
| decision_flips_mismatch: search edges at which dec changed between its settling and the sar's sampling edge | at most 0 | 40 | 0 | 0 | 0 | 0 |
| plate_low_mismatch: lowest miller plate level in calibration | at least 0 V | 40 | 0.4308 | 0.5682 | 0.4308 | 0 |
| plate_high_mismatch: vdd less the highest miller plate level in calibration | at least 0 V | 40 | 0.3369 | 0.9015 | 0.3369 | 0 |
| model_agreement_mismatch: the model's final trim code against the transistors', each from the sample's own block simulations | at most 1 LSB | 8 | 0 | 0 | 0 | 0 |

The stretch row for the residual offset over mismatch (5 uV) is met in all 40 runs, with 4.29 uV at worst (rms 1.99 uV at -40 C and 1.60 uV at 85 C). In 100 further samples at the same conditions (`make tail`, seeds 210001 to 210050 at each temperature, **extracted**, circuit of commit 0fd79b4) the worst residual is 4.49 uV, the rms 1.75 uV at -40 C and 1.44 uV at 85 C, and no sample exceeds 5 uV. Every other row, stretch rows included, is met. The row trial_settling_low_supply runs at the fast corner with the supply at 1.62 V.

The drawn core alone (`signoff run signoff/core.toml`, **extracted**) passes DRC and LVS, has an area of 10745.7 um2 with 1388 fF of wiring capacitance, and gives an open-loop DC gain of 140.8, 138.4 and 137.5 dB at tt, slow and fast (limit at least 80 dB).

The divider passes DRC, LVS and the LEF check in its own configuration (**extracted**, commit 3234046), with one row on the block alone. The load and the trim DAC (branch draw-load-dac) and the output stage (branch draw-output-stage-sensitivity) are drawn and pass their own configurations there (same commit), but the whole circuit keeps their schematics:

| block | area (um2) | wiring (fF) | row | tt | slow | fast |
|---|---|---|---|---|---|---|
| load (branch draw-load-dac) | 6385 | 478 | balance loop phase margin, at least 55 deg | 76.8 | 81.7 | 68.5 |
| trim DAC (branch draw-load-dac) | 16106 | 2803 | step at the major carry (63 to 64), 0.5 to 1.5 units | 0.967 | 0.956 | 0.970 |
| divider | 1757 | 133 | 1 + Rf/R1, 99.9 to 100.1 | 99.9997 | 99.9998 | 99.9998 |
| output stage (branch draw-output-stage-sensitivity) | 22487 | 1937 | main loop phase margin, at least 55 deg | 87.3 | 91.8 | 85.6 |

The input noise is a `.noise` estimate of the chopped floor with static choppers, because ngspice has no periodic noise analysis. Every calibration bench runs at ngspice's default tolerances with a 1 us step cap.

## Model

The real-number model (`model/vinull.sv`) runs the SAR's own RTL around these equations, with V_os the input offset at code 64 with the choppers held, s the offset change for one code up, h the calibration shift in codes, A0 the open-loop gain and beta the divider ratio:

- pre-chop offset at code c: V_pre = V_os + s (c - 64);
- calibration: out = ref + A0 (V_pre - s h), within the rails, and the comparator keeps the bit when out is above ref;
- amplify mode: out = ref + G (inp - ref + V_x) with G = A0 / (1 + A0 beta), where V_x is V_pre with the choppers held and V_res while chopping.

The model bench takes each parameter from block simulations of the amplifier and divider at the same corner, then calibrates the model and the transistors. The parameters below are the model's inputs, taken from block simulations with the **extracted** core, and the two codes are the **model**'s and the transistors' (**extracted**), from the same run:

| corner | V_os (uV) | s (uV) | h (codes) | A0 (dB) | V_res (uV) | model code | transistor code |
|---|---|---|---|---|---|---|---|
| tt | -135.6 | -177.5 | 0.554 | 118.85 | -0.05 | 63 | 63 |
| slow | -118.3 | -148.5 | 0.545 | 118.26 | -0.12 | 63 | 63 |
| fast | -142.8 | -193.5 | 0.556 | 116.46 | 0.27 | 63 | 63 |
| fs | -114.1 | -172.4 | 0.580 | 119.24 | -0.34 | 63 | 63 |
| sf | -157.3 | -182.7 | 0.530 | 118.40 | 0.27 | 63 | 63 |

Over the 8 mismatch samples at 1.62 V the model's and the transistors' codes agree exactly, from 53 to 65. With 2 mV in series with one pair gate the transistors end at codes 74 to 77 and, with -2 mV, at 50 to 53 at tt, slow and fast, and the model agrees exactly in all six runs. The model stops when any parameter is missing, and the calibration shift h is extracted with its sign.

`make transfer` calibrates the model at 2305 offsets over -72 to +72 steps with the tt parameters (**model**, tree of commit d5d7d78). Every code from 0 to 127 is reached over exactly one step, every major carry falls between adjacent points, and the offset after calibration stays within one step from -11.58 to +11.41 mV. Beyond those ends the code stays at 0 or 127 and the offset is not trimmed.

## SAR logic

The SAR (`rtl/sar.sv`) releases rst_n through a two-flop synchronizer. It is checked by a self-checking testbench around the model over 272 cases (both signs, codes 0 and 127, a quarter step either side of every threshold, two resets in the middle of a search, and reset releases at 11 offsets around a clock edge), by a four-state reset test in Icarus, and by the stock OpenROAD flow for sky130hd with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty views, a 10 kHz calclk and a 5% derate.

| row | limit | value | met |
|---|---|---|---|
| sar_bench: failed checks of the self-checking SAR testbench around the model | at most 0 | 0 | yes |
| sar_reset: outputs unknown after reset in Icarus | at most 0 | 0 | yes |
| flow_violations: router violations of the hardened SAR | at most 0 | 0 | yes |
| setup_slack_slow: setup slack of the hardened SAR at the slow corner with a 5% derate | at least 0 ns | 248.6 | yes |
| hold_slack_slow: hold slack of the hardened SAR at the slow corner with a 5% derate | at least 0 ns | 0.6505 | yes |
| setup_slack_fast: setup slack of the hardened SAR at the fast corner with a 5% derate | at least 0 ns | 249.5 | yes |
| hold_slack_fast: hold slack of the hardened SAR at the fast corner with a 5% derate | at least 0 ns | 0.1736 | yes |

cmp is constrained to settle 250 ns before the SAR's clock edge, the least margin that the comparator row allows, so the setup slack is what the logic leaves of those 250 ns. The hardened SAR occupies an 80 x 80 um die.

## Curves

Calibration at tt, out - ref and the trim code of the transistors, with the model's code (**extracted** and **model**, the CI run at 0dca845, before the cascoded stack; not redrawn since):

![calibration](calibration.png)

The chopped output around the 1 mV input step at tt (**extracted**, the CI run at 0dca845, before the cascoded stack; not redrawn since):

![step](step.png)

The loop gain and phase at unity feedback, loaded by the divider and 10 pF, at tt (**extracted**, the CI run at 0dca845, before the cascoded stack; not redrawn since):

![loop gain](loop.png)

The final code against the input offset at code 64: the model over the whole range with the tt parameters (`make transfer`, **model**), and the transistors' codes at each corner and mismatch sample of the CI run (**extracted**), each at its own extracted offset and step:

![code against offset](transfer.png)

The pre-chop and residual offsets of the 40 mismatch runs at 1.62 V, -40 and 85 C (**extracted**, the CI run at 0dca845, before the cascoded stack; not redrawn since):

![mismatch](mismatch.png)

`model/plots.py` draws these plots (`make plots`), and each names the run that made it. The layouts of the drawn blocks are drawn by `layout/picture.py`:

![core layout](core_layout.png)

![divider layout](feedback_layout.png)

## Runs

| run | what it gives |
|---|---|
| `CI=true bash .ci/run` at commit 0fd79b4, fresh clone, this machine's ngspice, 8 cores, 81 min on a machine loaded by other simulations | every table above: `signoff run` of signoff/vinull.toml (SIGNOFF PASS, its three planted faults caught) and signoff/core.toml (SIGNOFF PASS, its layout fault caught) |
| `make transfer` on the tree of commit d5d7d78 | the code against offset of the model |
| `make skew` and `make solvers` on the tree of commit 0dca845, before the cascoded stack; not rerun on it | calibration from either side and at two solver settings (design notes) |
| `make plots` from both | the curves |
