# vinull

vinull is a self-calibrating chopper amplifier IP for SKY130 that reads strain-gauge bridges at a non-inverting gain of 100 around a 0.3 V reference. At power-up a 7-bit successive-approximation search sets a trim current at the folding nodes of the input stage, with every chopper held in one phase and both input gates on the reference. Chopping at 100 kHz then removes what remains, and because the trim leaves a small pre-chop offset, the output ripple stays small without a ripple filter.

Every analog block is a hand-written SPICE subcircuit on pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1 (`spice/`). The SAR is synthesisable SystemVerilog (`rtl/sar.sv`), simulated inside ngspice through d_cosim and Verilator.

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
 calclk 10 kHz --> comparator (PMOS StrongARM, SR latch) --> d_cosim sar --> trim[6:0], cal, done
 bias: constant-gm beta multiplier with start-up, one current line for each consumer
```

## Results

Figures from `signoff run signoff/vinull.toml` on the schematic (no layout is drawn yet), at tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, low). Mismatch rows are 20 fixed-seed samples at the typical process, 1.62 V, at -40 and 85 C.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| output change for a 1 mV step (mV) | 98 to 102 | 100.01 | 99.99 | 100.01 | schematic, system bench |
| residual input offset (uV) | at most 25 (stretch 5) | 0.14 | 0.54 | 0.15 | schematic, system bench |
| output ripple at 100 kHz (mV pp) | stretch, at most 10 | 1.09 | 1.39 | 0.91 | schematic, system bench |
| trim code after calibration | | 63 | 63 | 63 | schematic, system bench |
| DC open-loop gain (dB) | at least 80 | 119.6 | 119.2 | 117.1 | schematic, loop bench |
| phase margin at unity feedback (deg) | at least 55 | 88.4 | 92.5 | 86.6 | schematic, loop bench |
| unity-gain frequency (MHz) | | 1.81 | 1.33 | 2.55 | schematic, loop bench |
| input noise at 100 kHz (nV/rtHz) | at most 45 | 25.2 | | | schematic, noise bench (.noise estimate) |
| supply current (uA) | at most 600 | 268.9 | | | schematic, supply bench |
| bias start-up, worst of three starts (us) | at most 50 | 1.33 | 1.52 | 1.34 | schematic, startup bench |
| pre-chop offset after calibration, worst sample (uV) | at most 300 | 178.8 | | | schematic, mismatch bench |
| residual offset, worst sample (uV) | at most 25 (stretch 5) | 12.6 | | | schematic, mismatch bench |
| pre-trim offset, sigma over 20 samples (uV) | reported only | 711 (-40 C), 647 (85 C) | | | schematic, mismatch bench |

The stretch residual row (5 uV) is missed in 4 of the 40 mismatch runs. The real-number model, the SAR's testbench, reset test and flow, and the drawn core are not built yet; `signoff/pending` lists them.

## Blocks

| cell | file | contents |
|---|---|---|
| core | spice/core.sp | CH1 of dummy-compensated transmission gates, calibration switches, PMOS pair (W/L 1000 a side), tail, NMOS folding sinks, CH2 |
| load | spice/load.sp | NMOS and PMOS cascodes with their bias, PMOS load pair, CH3, balance amplifier with a replica of the output NMOS |
| trim_dac | spice/trim_dac.sp | 127 PMOS unit currents in binary groups, steering pairs, bit inverters, half-step source |
| output_stage | spice/output_stage.sp | NMOS common source at 150 uA, PMOS source, Cc, Rz, Miller switch with a held plate |
| feedback | spice/feedback.sp | 100 equal res_high_po units: R1 and Rf = 99 R1 |
| comparator | spice/comparator.sp | PMOS-input StrongARM latch, NAND SR latch, Schmitt clock buffer |
| bias | spice/bias.sp | constant-gm beta multiplier, start-up, output mirrors |
| clock_driver | spice/clock_driver.sp | chop buffer, calibration gating, non-overlapping and overlapping phases |
| sar_buffer | spice/sar_buffer.sp | CMOS inverters that the d_cosim bridges drive |
| amplifier, vinull | spice/amplifier.sp, spice/vinull.sp | parents; vinull straps the divider tap to inn and holds the SAR |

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

`make` builds the SAR's co-simulation library from source and runs the system bench at the typical corner, printing its figures. `make test` runs the tests: `signoff run` on each configuration in `signoff/`, then the unit tests of the start-up measurement (`benches/settle.py`) with pytest. `make margins` is a design run (outside CI) that prints headroom, the load's level difference and the unchopped offset at tt, slow and fast.

The project needs these tools of the machine image: ngspice 45 with d_cosim, Verilator, and `signoff`, the sign-off command, which judges every figure against the specification's rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `.ci/run` installs the Debian packages it uses (make, patch) and pytest, and runs `make test`.

The design and its failures are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.
