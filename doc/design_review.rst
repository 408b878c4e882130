Design review
=============

The plan was reviewed before any circuit was designed. The reviewers worked concrete cases through it by hand and reported faults that they could show, and a second reading of the plan and the specification added two more cases (S1 and S2). A later review of the netlists and waveforms found R9 to R12, and the plan as changed for them was reviewed again by a reviewer who had no part in it (V1 to V5). A review of the circuit that first signed off found R13 to R19, and the calibration timing changed for them was reviewed by a reviewer who had no part in it (T1 to T5). A review of the next commit found R20 to R25, and the cascoded input stage built for R20 was reviewed by a reviewer who had no part in it (C1 to C7). A reading of the documents found D1. The table keeps each case, its severity, the fix taken in the design and the run that covers it. A run marked *later* belongs to work that is not built yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The load's reference branch sits at vdd - VSG while out1 sits at the VGS of the output NMOS. The difference acts after the demodulator as dV/A1, which chopping cannot remove and the trim cannot cancel (22 uV even at 90 dB).
     - blocks the residual offset rows
     - A balance amplifier drives the load's common gate so that the reference branch sits on a replica of the output NMOS (a sense device against a replica device, both the output NMOS scaled to 5 uA). A MIM capacitor from the reference branch to the common gate acts as the diode at high frequency.
     - ``loop`` bench prints ``level_difference_mv`` and ``stage1_gain_db`` at every corner; ``make margins`` prints dV and the unchopped offset at tt, slow and fast.
   * - R2
     - Sinks sized for gm at most 0.4 gm1 run at VDsat 0.23 to 0.33 V against fold nodes at 0.25 to 0.3 V, so they leave saturation at the fast corner.
     - blocks residual offset over mismatch and DC gain
     - Sinks in moderate inversion (13 fingers of 7.7/4 a side, gm/ID near 16), fold nodes set by the cascode bias at about 0.29 V.
     - ``make margins`` (VDS - VDsat of sinks and cascodes, at least 0.1 V at tt, slow and fast); ``mismatch`` bench.
   * - R3
     - 10 to 15 pF of Miller capacitance gives 5 to 9 MHz of GBW with p2 near 7 to 9 MHz, so the phase margin is 43 to 55 deg and the ripple triples.
     - blocks the phase margin row
     - Cc is 30 pF of cap_mim_m3_1 with Rz above 1/gm2.
     - ``loop`` bench at three corners prints ``unity_gain_mhz`` beside ``phase_margin_deg``.
   * - R4
     - At 600 uS and 100 uA the output NMOS has 0.33 V of overdrive and leaves saturation at the fast corner with out at 0.3 V.
     - blocks the DC gain row at fast
     - Output NMOS of 200/1 at 150 uA (gm near 2.7 mS, VDsat near 0.11 V).
     - ``make margins`` (output margin); ``loop`` bench ``dc_gain_db`` at fast.
   * - R5
     - A loop probe from out to the divider tap shorts Rf, so out is loaded by 1 kohm and the DC gain reads 65 to 73 dB.
     - blocks the DC gain row as measured
     - ``amplifier`` has its own inn pin, ``vinull`` straps the divider tap to inn, and the loop bench closes unity feedback on inn with the whole divider on out.
     - ``loop`` bench prints ``divider_ua``. Note that the bench reference has 20 ohm of source resistance, so the DC gain is taken against the true differential input.
   * - R6
     - Offset windows that start right after a mode change average the recovery from the rail (1.4 mV on the static figure, 20 to 40 uV on the residual).
     - blocks the three offset rows as measured
     - Every offset and ripple window is four whole chop periods that start at least 140 us after the last mode change (the supply ramp, the end of calibration or the start of chopping).
     - One recorded run at tt with each window moved 20 us later (design notes).
   * - R7
     - 49 long runs of about 1.2 ms with the chop clock running would take 42 to 56 minutes of CI.
     - loses the 30 minute aim
     - The mismatch bench holds chop low until its chopped segment, the supply bench skips calibration, and matched groups are single multi-finger devices, which halves the CPU time of a run.
     - CPU time of each long bench in the design notes; CI prints its own elapsed time.
   * - R8
     - The trim step grows with temperature and the cold range is only 4.6 sigma for 1.6 mV of pre-trim sigma.
     - loses margin on the pre-chop row
     - Trim step near 0.15 mV at -40 C and 0.19 mV at 85 C, range near +/-9.2 mV cold (from the skewed-pair run). A half-step shift during the search halves the truncation error.
     - One recorded mismatch-bench run at -40 C with an 8 mV skew on the input pair (design notes).
   * - S1
     - A 10 us supply ramp can start a beta multiplier through its gate capacitance alone, so a dead start-up circuit passes the start-up row.
     - blocks the start-up row as a test
     - The startup bench runs three starts at every corner (10 us ramp, 10 ms ramp, and a start from the forced zero-current state at full supply) and reports the worst. A start that never settles reports the whole window.
     - ``startup`` bench; the planted fault ``startup_cut`` fails it at every corner.
   * - S2
     - The pre-chop offset figure was not defined as a magnitude, so a large negative offset passed its maximum, and a signed code error would pass its bound the same way.
     - blocks the pre-chop row as a test
     - ``prechop_offset_uv`` and ``residual_offset_uv`` are absolute values. The model's code error is defined as an absolute difference when that bench is built.
     - ``mismatch`` bench; the model bench is *later*.
   * - D1
     - Found in design: pfet_01v8 needs a VSG near 0.92 V at tt for 20 uA even at W/L 1000 (schematic, operating point of ``make margins``), and more at ss and -40 C, so the tail keeps far less than the plan's 0.4 V at the slow corner.
     - loses headroom at slow
     - Tail of W/L 320 (VDsat near 0.07 V), pair well on its common source.
     - ``make margins`` (tail margin 0.22 V at slow).
   * - R9
     - The balance loop's stability was not shown, and the main loop bench could not see peaking from an inner loop. Once measured, the balance loop had 50.8 deg at fast, because the right-half-plane zero of its 1 pF capacitor sat near the 7 MHz crossover.
     - blocks the balance margin row
     - 10 kohm in series with the capacitor. The load and the bias block have a port for each side of their loop's break, strapped in the amplifier, so a bench can insert the probes.
     - ``balance`` bench (phase margin, crossover, DC gain, 0 dB crossings) and ``bias_loop`` bench (highest loop gain of the beta multiplier) at every corner; ``loop`` bench counts the main loop's 0 dB crossings.
   * - R10
     - The Miller plate's hold sourced only 2 uA. When out fell from the rail in calibration, Cc dragged the plate to -0.48 V (fs) and the open switch conducted.
     - slows calibration trials and loads out1
     - An NMOS follower one VGS above a replica of the out1 level sources current, and the diode sinks. The hold switches are 10 um wide.
     - ``plate_min_v`` and ``plate_headroom_v`` of the ``system`` bench at every corner and of the 40 mismatch runs, each with a row.
   * - R11
     - Every corner ended calibration at code 63 (one drop, then six keeps), so falling trials and small residuals at slow and fast were never exercised.
     - leaves the search unproved away from tt
     - ``make skew`` runs the nominal mismatch bench in a copy of the project with 0.4 mV (about 2.5 steps) in series with one pair gate, of either sign, at tt, fast and each crossing.
     - ``make skew`` (design notes, outside CI). It found the slow trial after a run of drops at slow (one code low, 135.8 uV), which is open (design notes, failure 20).
   * - R12
     - The comparator decided wrongly with out near ground. Its starved StrongARM tail left both input devices in deep triode, and at fs calibration ended at code 80 with 2.9 mV of pre-chop offset. A held decision also flipped on a calclk rising edge.
     - blocks the pre-chop rows at fs
     - A static preamplifier and gain stage (gates on out never switch, so nothing kicks out) drive the PMOS StrongARM's gates at full swing from two inverters, and the NAND SR latch, whose set inputs drive the bottom devices of its stacks, holds the decision. The flips of held decisions at calclk edges came where the transient took a logic transition in one long step, so the calibration benches set reltol to 1e-4 and chgtol to 0.1 fC and cap the step at 100 ns.
     - ``comparator`` bench (0.5 mV and rail overdrive of both signs in both orders, wrong decisions and hold margin) at every corner with rows; nominal ``mismatch`` bench at fs and sf with a row; fs and sf are corners of the CI configuration.
   * - V1
     - The trim DAC's single- and two-finger groups (bits 0 and 1) carry 40 nA a finger against 30.4 nA for bits 2 to 6, and the half-step device (1.25/8) carries 34 to 37 nA where 15.2 nA was meant. The half-step shift is then 1.12 steps at tt and 1.22 at fs, and at fs the midscale step (63 to 64) is reversed (DNL -1.19), which is where every nominal calibration ends.
     - loses margin on the pre-chop rows; explains the fs calibration at code 64 with 146.8 uV
     - Confirmed in the circuit for the half unit: swept in calibration and amplify mode at fs, the two modes differed by exactly twice the half unit's current (57.5 nA, 0.90 of a unit each), about 167 uV against the intended 93 uV. The half unit is now two unit fingers in series (0.554 of a unit at tt, 0.553 at fs), and fs ends at code 63. In the same circuit the 63 to 64 step stayed positive (about 126 uV at fs, 172 uV at tt), so no missing code was found at midscale, and the groups were left as they are.
     - Nominal ``mismatch`` bench at fs and sf with its row; ``make skew`` and ``make crossings``.
   * - V2
     - With a true half-step shift the nominal circuit ends within about 85 uV, so the 150 uV nominal row passes a one-code error such as the fs result.
     - leaves the fs calibration uncovered
     - The nominal row's bound is 100 uV, half a step and a margin.
     - Nominal ``mismatch`` bench at fs and sf.
   * - V3
     - A StrongARM whose gates take the preamplifier's high-impedance output and its low-impedance diode node sees its own kickback as a difference (worked at tt with a 16/0.5 pair: -68 mV of preamplified signal fell to -1.4 mV within 3 ns and the latch resolved the wrong way).
     - blocks the comparator decision row at small overdrive
     - The StrongARM's gates are driven at full swing by two equal CMOS inverters, so the kick lands on equal low impedances.
     - ``comparator`` bench at every corner.
   * - V4
     - The comparator bench drives out through 56 kohm against the 101 kohm divider, so out may not reach the rails.
     - would leave the rail cases untested
     - Partly a fault, not mended in this issue. The bench computes its source levels through the nominal divider, so out lands at the intended levels only where the passives are nominal. Its record shows out within 16 mV of ground and 76 mV below vdd at fast (passives low), and 0.09 V above vdd at ff with passives high (a crossing). Every rail case still puts out at least 0.28 V below ref or 1.3 V above it.
     - ``comparator`` bench record (``sign`` at each sampling edge).
   * - V5
     - With the preamplifier's diode level (0.72 V at slow) on its gates, the StrongARM's PMOS pair is below threshold at slow and decides in 0.5 to 1.3 us against the plan's 100 ns.
     - loses the comparator's speed budget at slow
     - The gates now swing from rail to rail, so the pair is fully on or off.
     - ``comparator`` bench hold margin (49.9 us at slow, so the decision comes within 0.1 us of the evaluation's start).
   * - R13
     - The calibration's result depended on the time step. The nominal mismatch bench at ff, 1.62 V, 85 C (extracted core) with ngspice's default tolerances and a 1 us step cap ended at code 55 with 1592 uV before chopping, against 63 and 33.3 uV with reltol 1e-4, chgtol 0.1 fC and 100 ns steps. The SAR sampled the SR latch's undriven 4 to 7 fF node at the calclk edge where the StrongARM reset and the DAC switched.
     - blocks the pre-chop rows at one solver setting; the tight settings doubled CI
     - The comparator evaluates from the calclk rising edge, and the SAR's clock follows it by an RC delay (0.5 to 1 us), so the SAR samples dec while the StrongARM and the SR latch's set input still drive it. The StrongARM resets about 80 ns after the SAR's edge. The calibration benches run at ngspice's defaults with a 1 us step cap.
     - ``make solvers`` (the same codes at the benches' setting and the tight reference over corners, crossings and 10 samples, and the R13 case without the cap); rows ``decision_flips`` and ``decision_flips_mismatch``.
   * - R13a
     - A clean-clone CI run at commit 285dc4b took 157 min and 738 CPU minutes on a loaded 8-core machine, and the system bench and 8 mismatch samples passed signoff's 30-minute limit for one run.
     - blocks CI
     - No tight settings, calibration 20 us after the supply ramp, offset windows 100 to 140 us after each mode change, and the step 140 us after calibration.
     - CPU time of the clean-clone CI run and of each bench (design notes).
   * - R14
     - The comparator bench had no SAR timing and looked only before the edge, so it gave 0 wrong decisions at ff, 1.62 V, 85 C, where the whole circuit dropped a held decision.
     - leaves R13 uncovered
     - The comparator bench samples dec where the comparator's own SAR clock rises, and counts flips between the decision's settling and that edge and held decisions lost before the next evaluation, with out crossing ref after each edge. The calibration benches count flips over every edge of the search. The hold row of 40 us, which measured the old half-period hold, is replaced by a sampling margin of at least 250 ns.
     - rows ``comparator_flips``, ``comparator_holds``, ``comparator_sampling``, ``decision_flips``, ``decision_flips_mismatch`` at every corner and sample.
   * - R15
     - Failure 20. After several trials at one rail out1 sat about 0.4 V from its decision level with about 1.8 pF on it, and a half-step trial at slow needed 35 to 50 us of the 50 us before evaluation. ``make skew`` at slow with +0.4 mV ended at code 65 with 135.8 uV.
     - one code of margin on the pre-chop rows
     - Each trial now has about 99 us, and for about 0.9 us after the SAR's edge a small transmission gate ties out1 to a preset level, a copy of the Miller plate's hold powered only in calibration, so every trial starts near the level where out crosses ref.
     - ``trial`` bench (rows ``trial_settling`` at every corner and ``trial_settling_low_supply`` at fast with 1.62 V); ``make skew`` at slow with +0.4 mV ends at code 66 with 13.1 uV (commit 0dca845); the 8 samples of ``model_agreement_mismatch`` agree exactly.
   * - R16
     - The SAR was clocked from the bare calclk pin (100 ns edges through 1 kohm), while the hardened clock buffer has Liberty data only up to 1.5 ns and the SDC modelled clk as driven by a buf_2.
     - integration fault
     - The SAR is clocked from the comparator's buffered clock, after the calclk Schmitt trigger, the RC delay and two inverters. flow/constraint.sdc sets a 0.5 ns transition on clk.
     - row ``sar_clock_edge`` (10 to 90 percent rise at most 1.5 ns) at every corner.
   * - R17
     - rst_n released inside the recovery window of a calclk edge could leave cal = 1 with probe = 0, a state that never ended, and the SDC launched rst_n from calclk, so the flow added a delay cell on it.
     - blocks a calibration after a reset
     - rst_n asserts asynchronously and releases through a two-flop synchronizer, so calibration starts on the third clock edge after release and still lasts 8 periods. rst_n is a false path in the SDC.
     - ``sar_bench`` (reset released at offsets from -10 us to +10 us around an edge, at the edge itself, and with the synchronizer's first flop forced unknown); ``sar_reset`` after release; the flow's hold repair.
   * - R18
     - The nominal circuit ended at code 63 at every corner, so ``model_agreement`` held for models with no parameters at all. The model ran on built-in constants when a plusarg was missing, and the shift's sign was fixed.
     - the agreement row could not fail at the corners
     - The model bench can place an offset in series with one pair gate in all of its decks. Two benches with -2 and +2 mV reach codes of at most 56 and at least 72 at tt, slow and fast. The model stops when a parameter is missing, and the shift is extracted with its sign from the half unit's steering currents in both cal states.
     - rows ``model_agreement_skew_plus`` and ``model_agreement_skew_minus`` with the rows on their codes (codes 74 to 77 and 50 to 53, 0 LSB, CI run at commit 0dca845); ``tests/test_calibrate.py``, ``tests/test_extract.py``, ``tests/test_bench.py``.
   * - R19
     - comparator, clock_driver, sar_buffer, trim_dac, bias and feedback carried no wire loads.
     - schematic figures not as specified
     - Estimated wire loads from a floorplan, checked against the core's extraction (design notes, Wire loads).
     - every bench of ``signoff run``.
   * - T1
     - The synchronizer moves calibration two periods later, so the benches' fixed windows would fall inside the search (the pre-chop window in the bit 0 trial, and the model's code read before done).
     - blocks the pre-chop and agreement rows
     - calclk's first rising edge at 20 us and rst_n released at 12 us in every calibration deck, so cal rises at about 220 us and falls at about 1020 us.
     - ``system``, ``mismatch`` and the model bench's calibration deck.
   * - T2
     - With evaluation over the whole high phase, a held decision at slow followed out when the preset moved it across ref after the SAR's edge (dec fell 4 ns before the clock fell).
     - no wrong code, but the hold was not as planned
     - The StrongARM's evaluation ends about 80 ns after the SAR's edge, before the preset opens.
     - row ``comparator_holds``.
   * - T3
     - The SDC still timed cmp from the falling edge with 1 us of delay, so the flow reported about 49 us of setup slack that no circuit has.
     - the slack rows could not catch a short SAR clock delay
     - cmp is constrained from the rising edge, settled 250 ns before it (the ``comparator_sampling`` row) and held 50 ns after it.
     - rows ``setup_slack_slow``, ``setup_slack_fast``, ``hold_slack_slow`` and ``hold_slack_fast``.
   * - T4
     - A preset that opened with the SAR's edge would close the gate for 2 to 3 ns on the last edge, while cal falls and the Miller switch closes.
     - minor
     - The preset opens about 80 ns after the SAR's edge, after cal has fallen on the last edge.
     - ``comparator`` bench (``preset_start_ns``).
   * - T5
     - The plan's wording allowed an inverting delay, which would clock the SAR after the falling edge, as in failure 17.
     - wording
     - Each delay stage is an inverter, a res_high_po and a MIM capacitor, and a Schmitt trigger, so the polarity is true.
     - ``comparator`` bench (``sar_delay_ns``).
   * - R20
     - The unchopped offset U, the mean of the two chop phases' static offsets, followed the devices after CH2. A threshold difference of the NMOS cascodes moved the fold nodes through CH2 and drove a current through the fold-node conductance, mostly the sinks' (3.1 uS at tt against the pair's gm of 344 uS), and a difference of the PMOS cascodes did the same through the load pair. ``sensitivity`` gave 9.35, 11.04 and 8.64 uV of U per mV on an NMOS cascode at tt, slow and fast, and 2.51, 3.60 and 2.13 on a PMOS cascode, and the chopped residual followed U in every sample (worst 12.28 uV and rms 6.0 uV at -40 C over the 40 samples of the CI run at commit fb0ecf9).
     - the stretch row missed in 16 of 40 samples
     - Each pair side drains through a PMOS cascode with its gate on vss, and each sink through an NMOS cascode biased from the sinks' own 5 uA reference by a 35 kohm drop (a wide-swing cascode mirror with a replica cascode on the diode). The NMOS cascode bias resistor is 70 kohm instead of 59, so the fold nodes leave room for both, and the PMOS one 114 kohm, so the load pair has 0.34 to 0.65 V. The core is redrawn with the new devices.
     - ``sensitivity`` bench, rows ``sensitivity`` (every corner) and ``sensitivity_low_supply`` (1.62 V at -40 and 85 C), worst device at most 0.95 uV/mV; the 40 mismatch samples (worst residual 4.23 uV, rms 1.97 and 1.59 uV at -40 and 85 C, extracted core, commit 0fd79b4); ``make tail`` on the same circuit (100 further samples, worst 4.49 uV, rms 1.75 and 1.44 uV, none over 5 uV).
   * - R21
     - ``benches/decisions.ctl`` measured dec from 150 ns after the evaluating edge to the SAR's edge. With a SAR delay under 150 ns the window ran backwards and ngspice returned 0 with no error, a missing evaluating edge kept the previous edge's value, and the file was sourced inside the control block, where the sign-off command's check of failed measures never read it.
     - the flip rows could not fail
     - The calibration decks include ``benches/decisions.ctl`` after their own control block, so a measure that finds nothing voids the run. Each search edge finds its evaluating edge and the SAR's edge from the end of the previous one, with both preset. An edge counts as a flip when it has no evaluating edge before the SAR's edge, when the SAR's edge falls inside the 150 ns settling time, or when a measure finds nothing, and a missing SAR edge counts every edge left.
     - ``tests/test_decisions.py`` on ``tests/cases/decisions.sp`` (0 flips clean, 1 with a flip, 3 with a 100 ns delay, 1 with a missing evaluating edge, 1 flip and 1 extra clock edge with a missing SAR edge, against 0 for all but the flip with the old file); rows ``decision_flips``, ``decision_flips_mismatch`` and ``model_decision_flips``.
   * - R22
     - ``make`` in a fresh clone stopped with "layout of core: there is no file", because the system target built the SAR but not the core's layout, which signoff/vinull.toml names.
     - the README's first command failed
     - The system target depends on every layout named by a ``layout`` key of signoff/vinull.toml, read by the Makefile.
     - ``make`` in a fresh clone with an empty HOME (code 63, 100.002 mV step, 0.168 uV residual at tt), and ``.ci/run``, which runs ``make test`` after ``make clean``.
   * - R23
     - A DC offset inside the chopping envelope survives demodulation as (2D - 1) times itself, so the residual moves by about a tenth of the pre-chop offset for every 5% of duty error. In CI's mismatch sample 6 at 1.62 V and -40 C (commit 0dca845, 111 uV before chopping) the residual was 24.3 uV at 55% and 36.4 uV at 60%.
     - operating condition not stated
     - The mismatch bench takes the chop duty as a parameter (``duty``, 0.5 in CI). The cascoded stack (R20) lowered the worst pre-chop offset of the 40 samples to 86 uV and the worst residual to 4.23 uV, so 45 to 55% was estimated to add about 9 uV. The datasheet states 45 to 55%.
     - ``make duty`` on the circuit of commit 0fd79b4: worst residual 11.29 uV at 45% and 10.96 uV at 55%, no sample breaking a binding row (design notes, Chop duty).
   * - R24
     - In CI's mismatch sample 9 at tt, 1.62 V and 27 C the SAR's clock had an 18 ns pulse 0.42 us after a calclk edge and its real edge 0.24 us later. The delay stages' Schmitt triggers read the RC ramp directly and sat inside their hysteresis for about 0.5 us of every edge, where one time step could end in either state, with either integration method (12 of 20 runs of the comparator alone with extra edges at trapezoidal, 1 of 20 at gear).
     - a pulse during the search adds a SAR step
     - Each delay stage reads its ramp with a long-channel inverter (0.42/1 devices, gain 100 to 160 at the threshold) and a second inverter, so the Schmitt trigger sees an edge of about a nanosecond. The resistors and plates are unchanged and the delays stay within their ranges. The calibration benches keep trapezoidal integration.
     - the comparator alone, 0 of 20 runs with extra edges at either method; ``comparator`` bench row ``delay_edges`` (rises of sar_clock, early and late beyond those of calclk at a 1 us step cap) at every corner; rows ``sar_clock_edges``, ``sar_clock_edges_mismatch`` and ``model_sar_clock_edges``; the methods run on the circuit of commit 0fd79b4 (63 runs at each of trapezoidal and gear integration: the 40 samples of the mismatch rows, the same 20 samples at 27 C and the nominal circuit), 0 extra edges, 0 flips and the same code in every run (design notes, Integration method).
   * - R25
     - rst_n reached the SAR's asynchronous reset from the IP pin, with 100 ns edges through 1 kohm in every bench, while the SDC drove it from a buf_2.
     - integration fault
     - rst_n passes a Schmitt trigger with strong feedback and an inverter (``reset_buffer``) before the SAR. The SDC sets a 0.5 ns input transition on rst_n, as on clk, and keeps the buf_2 for cmp alone.
     - ``reset_buffer`` bench, rows ``reset_edge`` (0.15 to 0.28 ns, at most 0.5 ns) and ``reset_edges`` (0) at the five corners; the flow's rows.
   * - C1
     - The drawn core was the old circuit, and the skew tools found the pair by its fold_p drain, which is now drain_p, so ``make skew`` would have run with no skew and the model's skew benches would have failed.
     - blocks landing
     - The core is redrawn (``layout/core.tcl``, 38 devices). The model bench and ``make skew`` find the pair's fingers by gate_p and the common source, and ``make skew`` stops unless a pair line carries gate_skew.
     - ``core.toml`` (DRC, LVS, dc_gain); rows ``model_agreement_skew_plus`` and ``model_agreement_skew_minus``; ``tests/test_bench.py`` with either drain name.
   * - C2
     - The bottom sinks keep only 0.05 to 0.08 V above VDsat at the nine corners and crossings, under the 0.1 V of the margins table, and the sink cascodes 0.09 V at slow. At ff, out1 less three stacked VDsat values leaves too little for 0.1 V each.
     - margin
     - Kept, with the reason written in the design notes. A cascoded sink's current comes from its replica branch, whose diode runs at the same VDS, and its output conductance from the cascode, so the bottom device may sit near VDsat. The fold-node conductance is what the residual needs, and the sensitivity rows hold it.
     - ``make margins`` (sink and sink cascode margins); rows ``sensitivity`` and ``sensitivity_low_supply``.
   * - C3
     - With 114 kohm the PMOS cascode bias line's NMOS sink (in the bias block) leaves saturation at 1.62 V (VDS 56 to 80 mV) and carries 16 to 22% less, so at low supply the load's level is set by that line's current and not by the resistor.
     - margin, no row fails
     - Kept: the line clamps itself, and the sensitivity at slow and at 1.62 V, -40 C stays under 0.95 uV/mV. A smaller resistor (90 kohm) still left the line at the edge at ss_hot_low and raised the PMOS cascode sensitivity to 1.38 uV/mV.
     - rows ``sensitivity_low_supply`` and ``sensitivity`` at slow.
   * - C4
     - ``benches/consumers.sp`` kept the old sink diode and resistor lengths, so the start-up and bias loop rows were judged on loads that no longer exist.
     - the rows judged the wrong loads
     - consumers.sp carries the new sink reference branch and the 70 and 114 kohm lines.
     - rows ``startup`` (1.31 to 2.18 us at tt, slow and fast) and ``bias_loop_gain``.
   * - C5
     - The trial bench at fs showed load_gate jumping to 1.81 V at the evaluating edge and out swinging to the other rail, which the tight reference settings remove. The decision is taken before it.
     - minor, no row fails
     - Left as it is. The trial's decision rows hold at every corner.
     - row ``trial_settling``.
   * - C6
     - The supply current at tt meets its 272 uA bound by 0.26 uA, and only because the sink fingers are 7.55 um against the diode's 7.7 um.
     - margin
     - Kept. The sinks are trimmed by 2% because they now run at the diode's VDS and would carry 0.6 uA more a side.
     - row ``supply_current``.
   * - C7
     - The added devices change the random draw, so sample n is a new draw and the recorded mismatch figures must be rerun.
     - documentation
     - Every mismatch and model figure in the datasheet and notes comes from runs of the new circuit.
     - the CI run of the new circuit.
   * - D1
     - A code held across temperature keeps the trim step's drift in the offset; 45 or 55% duty passes it to the residual.
     - documentation
     - Datasheet, README: recalibrate after a temperature change.
     - no bench holds a code across temperature.
