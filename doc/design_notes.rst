Design notes
============

The input stage is a PMOS folded cascode whose pair runs near weak inversion at 20 uA a side. Each pair side drains through a PMOS cascode, and each folding sink through an NMOS cascode, so the folding nodes have a high impedance on the core's side. CH1 chops the pair's gates, CH2 demodulates between the folding nodes and the NMOS cascode sources, and CH3 exchanges the two PMOS load transistors on their drains. The trim DAC injects at the folding nodes, inside the CH2 envelope, so in amplify mode the trim is chopped together with the offset that it cancels. CH1, the pair, its cascodes and the tail, the sinks with their cascodes and bias, and CH2 form the cell ``core``, which is drawn and extracted (capacitance only), so every whole-circuit figure from ``signoff run`` or ``signoff sim`` without ``--schematic`` comes from the extracted core with the other blocks as schematics. Each figure below names its source.

Operating point
---------------

The table gives the sizes that set the design and the reason for each. Currents are at tt, 1.8 V, 27 C.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - current
     - reason
   * - input pair
     - 1000/1 a side, 10 fingers
     - 20 uA
     - VSG near 0.92 V at tt; the tail keeps 0.22 V above VDsat at the slow corner; 1000 um2 a side
   * - tail
     - 320/1, 8 fingers of the bias diode
     - 40 uA
     - VDsat near 0.07 V
   * - pair cascodes
     - 200/0.5 a side, 4 fingers
     - 20 uA
     - gates on vss; with the inputs at the 0.3 V reference the pair keeps about 0.23 V of VSD
   * - folding sinks
     - 98.15/4 a side, 13 fingers
     - 32.5 uA
     - gm/ID near 16, VDsat near 0.13 V; fingers of 7.55 um against the diode's 7.7 um, because the sinks run at the diode's VDS
   * - sink cascodes
     - 100.1/0.5 a side, 13 fingers
     - 32.5 uA
     - gates 35 kohm above the sink gate in the sinks' own 5 uA reference, with a replica cascode on the diode
   * - NMOS cascodes
     - 80/2
     - 10 uA
     - their mismatch acts after the demodulator (failures 8 and 23); the 70 kohm bias line sets their sources
   * - PMOS loads
     - 20/2
     - 10 uA
     - moderate inversion, VDsat near 0.16 V below a drop of 0.34 to 0.65 V set by the 114 kohm cascode bias line
   * - PMOS cascodes
     - 100/1
     - 10 uA
     - low VSG at ss and -40 C
   * - trim unit
     - 2.5/8 finger
     - 31 nA
     - 20 um2; l = 8 is the longest binned length of pfet_01v8
   * - output NMOS
     - 200/1, 10 fingers
     - 150 uA
     - gm near 2.7 mS, VDsat near 0.11 V
   * - Cc, Rz
     - 2 x 86.6 x 86.6 MIM, res_high_po 2.85/4
     - 
     - 30 pF for a GBW near 1.8 MHz; Rz near 600 ohm, above 1/gm2

The load's common gate is driven by a balance amplifier. A sense NMOS on the reference branch and a replica NMOS, both the output NMOS scaled to 5 uA, compare the reference branch's level with the VGS that out1 takes. The difference drives the common gate through a PMOS mirror, and a 1 pF MIM capacitor from the reference branch to the common gate acts as the diode connection above the balance loop's zero near 3 MHz.

Groups whose matching matters (pair, sinks, tail, trim groups) are single multi-finger devices. The kit draws one mismatch value for the whole area of such a device, which has the statistics of the same number of repeated fingers. No m= is used anywhere.

The trim step is two unit currents. The SAR keeps a bit when out is above ref, so it truncates and would end up to one step above zero. A half-unit source sits on fold_n during calibration and on fold_p after it, which recentres the result. The half unit is two unit fingers in series, because a single narrow finger does not scale (failure 19).

Recorded design runs
--------------------

``make margins`` (schematic, choppers static, code 64) on the tree of commit 0fd79b4:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - level difference dV (mV)
     - 1.17
     - 5.36
     - -1.78
   * - sinks, VDS - VDsat (V)
     - 0.07
     - 0.05
     - 0.08
   * - sink cascodes, VDS - VDsat (V)
     - 0.11
     - 0.09
     - 0.13
   * - pair, VSD - VDsat (V)
     - 0.18
     - 0.19
     - 0.17
   * - pair cascodes, VSD - VDsat (V)
     - 0.58
     - 0.82
     - 0.39
   * - NMOS cascodes, VDS - VDsat (V)
     - 0.23
     - 0.38
     - 0.12
   * - PMOS cascodes, VSD - VDsat (V)
     - 0.56
     - 0.54
     - 0.62
   * - PMOS loads, VSD - VDsat (V)
     - 0.37
     - 0.23
     - 0.46
   * - tail, VSD - VDsat (V)
     - 0.51
     - 0.21
     - 0.78
   * - output NMOS, VDS - VDsat (V)
     - 0.20
     - 0.23
     - 0.17
   * - static offset, phase 1 (uV)
     - -136.1
     - -117.9
     - -144.1
   * - static offset, phase 2 (uV)
     - 136.1
     - 117.8
     - 144.1
   * - unchopped offset (uV)
     - -0.01
     - -0.05
     - 0.03

The sinks sit 0.05 to 0.08 V above VDsat, under the 0.1 V kept elsewhere. That is intended. A cascoded sink takes its current from the replica branch, whose diode runs at the same VDS behind its own replica cascode, and its output conductance from the cascode, so the bottom device may sit near VDsat. At ff, out1 less the three stacked VDsat values leaves about 0.3 V for three margins, so 0.1 V each is not available there.

The static offsets include the half-step shift of the amplify mode, which chopping removes with the rest.

The ``loop`` bench of ``signoff run signoff/vinull.toml`` gives stage 1 a DC gain of 82.5, 81.6 and 81.1 dB at tt, slow and fast, so dV/A1 stays under 0.5 uV. The divider's current with the loop closed is under 2 nA.

Layout
------

``layout/core.tcl`` draws the core in Magic from the kit's device generators and its own straight wires (metal 2 horizontal, metal 3 vertical), and ``make layout`` writes ``build/layout/core.gds``.

The pair is two abutted rows of 22 fingers of 50/1, each with a dummy finger at both ends. Its drain columns run ABBA in one row and BAAB in the other, so the two sides share one centroid. The sources and the dummies reach a guard ring that is also the well tap, because the pair's n-well sits on the common node, apart from the vdd well of the tail and the switches. Beside each pair row sits one two-finger unit of each pair cascode (50/0.5 a finger), in the pair's well and sharing its ring, a|b in the lower row and b|a in the upper one, with the gates strapped to vss. Two metal 3 trunks join the two rows' drains on drain_p and drain_n.

The sinks are two rows of fingers of 7.55/4, interleaved p and n, each row split into three aligned units with the two-finger diode (7.7/4) as the middle unit of the upper row, so the diode does not share diffusion with the narrower sink fingers. The sinks have no end dummies, because 13 fingers a side is odd and each row has to end on drain columns, so a dummy would sit on a fold node. The sink cascodes are two rows of units to the right of the sinks, in the sinks' finger order, with the replica cascode in the upper row under the diode. The 35 kohm drop of the sink bias is two res_high_po bodies of 1/52.5 in series, standing at the right edge, because one straight 105 um body with its ring would have widened the core. The tail is 9 fingers with the diode finger at one end. CH1 and CH2 are single-finger switches, and the right half of each is the mirror of the left with the p and n nets exchanged, so each switch of a pair sees the same wiring.

``signoff run signoff/core.toml`` on the tree of commit 0fd79b4 gives zero DRC errors (KLayout's deck and Magic's rules), an LVS match of 38 devices and 19 ports, an area of 10745.7 um2 (85.3 by 126.0 um, 14.9% more than the core without cascodes) and 1388 fF of wiring capacitance. By net, in the extracted netlist of that run:

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
   * - common
     - 734
   * - drain_p, drain_n
     - 190, 187
   * - sink_gate
     - 103
   * - fold_p, fold_n
     - 73, 71
   * - sink_p, sink_n
     - 60, 58
   * - bias_sink
     - 31

The fold nodes carry less wiring than before (176 and 175 fF), because the pair's long drain straps now sit on drain_p and drain_n, behind the cascodes. In the same configuration the extracted core gives a DC gain of 140.78, 138.41 and 137.50 dB at tt, slow and fast, against 119.62, 119.25 and 117.12 dB without the cascodes. ``layout/picture.py`` draws ``doc/core_layout.png`` from the built GDS.

Four more blocks are drawn in the same way, each by its own script, and each is judged alone by its own configuration with one row that its extraction can move. The divider is on main. The load and the trim DAC are on the branch draw-load-dac, and the output stage on the branch draw-output-stage-sensitivity (below). Every script writes its GDS and then, with every port label made a pin, a LEF abstract, which passes signoff's lef check. ``tests/test_centroids.py`` extracts each built GDS flat with Magic and prints the distance between the centroids of the members of each matched set, and fails a set whose centroids lie more than 1 um apart. The figures below are of the runs of ``signoff run`` on each configuration at commit 3234046 (extracted).

.. list-table::
   :header-rows: 1

   * - block
     - drawn
     - area (um2)
     - wiring (fF)
     - row, tt / slow / fast
   * - load (``layout/load.tcl``, branch draw-load-dac)
     - NMOS cascodes (4 units of 2 x 10/2 a side), PMOS cascodes (4 units of 2 x 12.5/1) and the load pair (4 fingers of 5/2 a side), each in one common-centroid row with a dummy at each end; CH3 mirrored; the balance amplifier's units in one row (replica and sense 0.33 units apart, since three of each can't share a centroid in one row); the bias resistors as series bodies
     - 6385
     - 478
     - balance phase margin 76.8 / 81.7 / 68.5 deg (at least 55)
   * - trim DAC (``layout/trim_dac.tcl``, branch draw-load-dac)
     - 161 unit fingers of 2.5/8 in a 7 by 23 array inside a ring of 64 dummies, each row mirrored about its middle and row r equal to row 6 - r, so every group, the half step and the reference share the array's centre (bit 0 is the centre finger, the half step's two fingers on either side of it); steering pairs and bit inverters in a column beside it, with the fold_p and fold_n trunks mirrored about it
     - 16106
     - 2803
     - step at the major carry 0.967 / 0.956 / 0.970 units (0.5 to 1.5)
   * - divider (``layout/feedback.tcl``)
     - 100 units of 1.41/3.18 in one row with R1 in the middle and two shorted dummies at each end; Rf's units joined head to head by equal metal 1 bridges, with one metal 2 strap over R1
     - 1757
     - 133
     - ratio 99.9997 / 99.9998 / 99.9998 (99.9 to 100.1)
   * - output stage (``layout/output_stage.tcl``, branch draw-output-stage-sensitivity)
     - Cc's two MIM plates side by side, a metal 3 channel above them, and one row of devices above it: the source (xpod as the first finger of a 16-finger row with xpo), the 10-finger NMOS, the Miller switch, the plate hold, the preset devices and Rz beside the plates
     - 22487
     - 1937
     - main loop phase margin 87.3 / 91.8 / 85.6 deg (at least 55)

R1 is one unit among 99, so it can sit no nearer than half a pitch (0.95 um) to the centroid of Rf in one row, which the centroid test prints. Of the output stage's wiring, 1.30 pF lies between the metal 4 of the plate and the MIM bottom plates (miller), in parallel with Cc, which adds about 4% to Cc. The main loop's unity gain falls by about 5% and its phase margin does not move at tt against the schematic output stage (86.9 deg). The whole circuit (signoff/vinull.toml) takes the core and the divider from their extractions, so those schematics carry no wire-load estimate. Every other block keeps its estimate. In the clean-clone CI run of commit 978a84c, with the output stage extracted as well, every row passed except sensitivity and sensitivity_low_supply, whose bench puts its threshold source on the output NMOS by its device name, which the flat extracted netlist does not have. The bench must find that device in the extracted netlist before the output stage can return to main, so its layout stays on the branch draw-output-stage-sensitivity.

With the load and the trim DAC extracted as well (commit 3234046), the whole circuit had 867 devices in place of about 580, most of them the DAC's 161 unit fingers and 64 dummies and the load's fingers, each a device of its own in the extracted netlist. In the clean-clone CI run of that commit, stopped after 17 minutes, a mismatch sample took 11.0 to 11.6 min with eight runs side by side (5.5 min on average before) and no system run had ended after 16 min, near the 30 minute limit of a single run. So main keeps the schematic load and DAC with their wire loads, and the two layouts, their configurations and their centroid sets stay on the branch draw-load-dac. A netlist of the project's own that merges each set of parallel fingers and drops the shorted dummies, named by ``extracted`` in the block's entry, would bring the device count back near the schematic's. It is not written yet.

Wire loads
----------

Every block simulated as a schematic carries its estimated wiring as capacitors to vss under ``* wire loads`` at the end of its subcircuit. A net that runs between blocks is loaded in the block that drives it, with one capacitor for the whole run to all of its consumers. Nets inside a block get a few fF or nothing, except the gate networks of wide or many-fingered devices, which are scaled from the extracted core. The core itself is extracted and carries no estimate, so a run ends at the core's pin, and the core's own straps come from its extraction.

The runs are measured on the floorplan below, Manhattan, with 10 um channels between blocks. Metal 2 runs horizontally and metal 3 vertically, as in the core. Positions are the lower left corners of the blocks in um.

.. list-table::
   :header-rows: 1

   * - block
     - x, y
     - size (um)
     - placement
   * - SAR
     - 0, 0
     - 80 x 80
     - turned so that its input pins (cmp, clk, rst_n) face the comparator
   * - sar_buffer
     - 84, 0
     - 24 x 60
     - between the SAR and the trim DAC, on the bottom edge with the trim and done pins
   * - comparator
     - 0, 84
     - 56 x 90
     - above the SAR
   * - clock_driver
     - 76, 100
     - 40 x 30
     - left of CH1, level with its clock straps
   * - feedback
     - 60, 134
     - 50 x 50
     - above the clock driver, fb close to the inn strap of CH1
   * - core
     - 120, 70
     - 76 x 126
     - as drawn, 9352.6 um2
   * - trim_dac
     - 122, 0
     - 140 x 60
     - under the core, its bit cells in a row under the fold trunks
   * - bias
     - 122, 206
     - 74 x 60
     - above the core
   * - load
     - 206, 80
     - 70 x 60
     - right of the core, CH3 near its lower edge
   * - output_stage
     - 206, 150
     - 70 x 46
     - above the load
   * - Cc
     - 286, 16
     - 87 x 180
     - two plates of 86.6 x 86.6 um at the right edge

The IP is 373 x 266 um (0.099 mm2), of which the blocks take 0.062 mm2.

The per-length figure is 0.15 fF/um. The kit's area and fringe capacitances to substrate (Magic tech file of sky130A, extract style ngspice) give 0.081 fF/um for a metal 2 line of 0.3 um and 0.087 fF/um for a metal 3 line of 0.4 um, the widths of the core's straps, and Magic extracts exactly these for an isolated 100 um line. A line in the middle of a bus at minimum pitch extracts at 0.139 fF/um on metal 2 (0.5 um space) and 0.161 fF/um on metal 3 (0.6 um space), most of it to its neighbours. The runs between blocks are bundled, so the bus figure is used, lumped to vss.

The core's extraction checks the figure. Per net, its layer areas and perimeters give the drawn metal 2 and metal 3, and its wiring capacitance gives the total.

.. list-table::
   :header-rows: 1

   * - core net
     - metal 2, metal 3 (um)
     - kit figure, metal only (fF)
     - extracted (fF)
     - extracted per um (fF)
   * - inp, inn
     - 61.6, 26.2
     - 7.4
     - 16.8, 17.2
     - 0.19
   * - c1, c1b, c2, c2b
     - 20.8, 0
     - 1.7
     - 7.3 to 7.4
     - 0.35
   * - calon, calonb
     - 20.8, 0
     - 1.7
     - 4.4
     - 0.21

At 0.15 fF/um the c1 strap accounts for 3.1 fF, and its four gates for the other 4.2 fF, so each gate that a run ends on adds 1 fF (via stack, metal 1 stub and poly head). The estimate adds that for every gate, and 1 fF for every small drain.

The gate networks follow the same extraction. The core's bias_tail, nine fingers of 40/1 with no metal 2 or 3, has 51.5 fF, 0.14 fF per um of gate width. That gives pgate 50 fF and ngate 35 fF in the bias block. The core's bias_sink, 28 fingers of 7.7/4 with their straps, has 95.7 fF, 3.4 fF a finger, which puts about 500 fF on the 161 unit fingers of the trim DAC, against some 20 pF of their gate capacitance.

.. list-table::
   :header-rows: 1

   * - net
     - from
     - to
     - length (um)
     - layer
     - capacitance (fF)
     - in
   * - c1, c1b, c2, c2b
     - clock_driver
     - CH1 straps
     - 20
     - metal 2
     - 3 each
     - clock_driver
   * - f1, f2
     - clock_driver
     - CH2 straps, through the channel under the core
     - 205
     - metal 2, 3
     - 31 each
     - clock_driver
   * - f1b, f2b
     - clock_driver
     - CH3 in the load, 2 gates
     - 210
     - metal 2, 3
     - 34 each
     - clock_driver
   * - calon, calonb
     - clock_driver
     - CH1 straps, half-step switch, output stage (3 gates)
     - 290
     - metal 2, 3
     - 48 each
     - clock_driver
   * - phase1, phase2
     - clock_driver
     - 8 gates inside the block
     - 30
     - metal 1, 2
     - 8 each
     - clock_driver
   * - trim0 to trim6
     - sar_buffer
     - bit cells (3 gates), trim pins
     - 130 on average
     - metal 2, 3
     - 23 each
     - sar_buffer
   * - cal
     - sar_buffer
     - clock_driver, comparator (8 gates)
     - 150
     - metal 2, 3
     - 30
     - sar_buffer
   * - done
     - sar_buffer
     - done pin
     - 30
     - metal 2
     - 5
     - sar_buffer
   * - fold_p, fold_n
     - steering switches (8 drains)
     - fold trunks of the core
     - 70
     - metal 2, 3
     - 18 each
     - trim_dac
   * - bias_dac
     - unit fingers
     - reference diode
     - 
     - poly, metal 1
     - 500
     - trim_dac
   * - bias_dac
     - bias
     - trim_dac
     - 215
     - metal 2, 3
     - 32
     - bias
   * - bias_tail
     - bias
     - tail diode of the core
     - 30
     - metal 3
     - 5
     - bias
   * - bias_sink
     - bias
     - sink gates of the core
     - 155
     - metal 2, 3
     - 23
     - bias
   * - bias_cascn, bias_cascp, bias_rep
     - bias
     - load
     - 145
     - metal 2, 3
     - 22 each
     - bias
   * - bias_out
     - bias
     - output stage
     - 80
     - metal 2, 3
     - 12
     - bias
   * - pgate, ngate
     - bias
     - gates inside the block
     - 
     - poly, metal 1, 2
     - 50, 35
     - bias
   * - fb
     - feedback
     - inn strap of CH1
     - 60
     - metal 2, 3
     - 9
     - feedback
   * - dec
     - comparator
     - cmp pin of the SAR, 15 um inside it to a 2.2 fF buffer
     - 20
     - metal 2, 3
     - 7
     - comparator
   * - sar_clock
     - comparator
     - clk pin of the SAR, 40 um inside it to the 7.4 fF clkbuf_16
     - 20
     - metal 2, 3
     - 15
     - comparator
   * - clock
     - comparator
     - reset logic and the SAR clock's delay, inside the block
     - 40
     - metal 1, 2
     - 10
     - comparator
   * - preset
     - comparator
     - output stage (3 gates), over the core
     - 230
     - metal 2, 3
     - 38
     - comparator
   * - out
     - output stage
     - comparator, divider, out pin
     - 325
     - metal 2, 3
     - 50
     - output_stage
   * - ref
     - ref pin
     - comparator, divider, CH1
     - 195
     - metal 2, 3
     - 29
     - 

ref has no driver inside the IP, so its run is a load on the source outside, and the comparator keeps only its own branch (10 fF). The runs inside the SAR come from its routed DEF, and the input capacitances from the typical Liberty of sky130_fd_sc_hd, because the d_cosim bridges present no load.

The clock driver sits beside CH1, so the c lines are short, and the f lines leave it downwards and never cross fb. The c lines cross fb once each on their way to CH1. f1 and f1b have nearly equal runs, so CH2 and CH3 keep switching together.

Every whole-circuit figure of the CI run at commit ac2a3dc includes these loads.

Loops
-----

Each feedback loop is broken by a series voltage probe and a current probe beside it, with the DC path intact, and two AC sweeps are combined (Middlebrook's double injection). Neither side of the balance loop's or the beta multiplier's break is a bare gate, and a voltage injection alone read +16.8 dB at high frequency in the beta multiplier. A cell whose loop is broken has two ports for the two sides of the break, which the amplifier straps to one net. The load has ``balance`` (the balance amplifier's output) and ``load_gate`` (the load gates with the compensation capacitor), and the bias block has ``ndrive`` (the PMOS mirror drains with the NMOS diode) and ``ngate`` (every NMOS gate, start-up included). The capacitor stays on the load side of the break, because on the other side it closes a second loop around the sense stage that the probe would not break. Each bench counts the 0 dB crossings of its loop gain over the whole sweep with vector arithmetic, so peaking from an inner loop cannot hide.

From ``signoff sim signoff/vinull.toml B --corner C`` on the tree of commit 79d882e (schematic core with its estimated wire loads, before the layout):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - fs
     - sf
   * - balance loop, phase margin (deg)
     - 75.70
     - 79.87
     - 69.95
     - 76.12
     - 75.32
   * - balance loop, crossover (MHz)
     - 5.18
     - 3.57
     - 7.10
     - 5.17
     - 5.18
   * - balance loop, DC gain (dB)
     - 121.0
     - 118.8
     - 119.6
     - 121.6
     - 120.4
   * - beta multiplier, highest loop gain (dB)
     - -6.78
     - -6.81
     - -6.62
     - -6.79
     - -6.77
   * - main loop, DC gain (dB)
     - 119.62
     - 119.20
     - 117.15
     - 119.75
     - 119.42
   * - main loop, phase margin (deg)
     - 88.07
     - 92.26
     - 86.16
     - 88.34
     - 87.91
   * - main loop, crossover (MHz)
     - 1.82
     - 1.33
     - 2.56
     - 1.82
     - 1.82

Each loop crosses 0 dB exactly once at every corner, and the beta multiplier's highest loop gain is its DC value.

Comparator
----------

The comparator reads the sign of out - ref while the amplifier runs open loop in calibration. A static PMOS preamplifier (20/1 pair, NMOS mirror, 2.5 uA at tt from a 0.42/4 tail that cal switches on) and a gain stage built from copies of its mirror drive two equal inverters, whose complementary full-swing outputs are the gates of a PMOS-input StrongARM. The gates on out never switch, so nothing kicks out, which sits on 10 pF behind 35 to 57 kohm in calibration. The StrongARM's own kick lands on two equal low impedances, so it is common mode, and its pair is either fully on or off at every corner. A NAND SR latch, whose set inputs are gated by the evaluate phase, follows the StrongARM. In each NAND the set input drives the bottom device of the stack, so a rising set input never joins the held output to a discharged stack node (failure 17).

The comparator also makes the SAR's clock. One Schmitt trigger buffers calclk, and three delay stages follow it. Each is an inverter, a res_high_po of width 0.35 um and a MIM capacitor, a long-channel inverter (0.42/1 devices) that reads the ramp, a second inverter that sharpens its edge, and a Schmitt trigger, so each keeps the clock's polarity. The long-channel inverter has one operating point at every ramp level (gain 100 to 160 at its threshold, 0.61 to 0.76 V over the corners), so the trigger never waits inside its hysteresis on a slow ramp (failure 24). The sequence of each calibration period is:

.. list-table::
   :header-rows: 1

   * - event
     - time after the calclk rising edge (E)
     - what happens
   * - E
     - 0
     - the StrongARM starts evaluating the trial applied one period earlier, and dec settles within about 60 ns
   * - S
     - 0.5 to 1 us (350 um of resistor, 30 x 30 um of MIM)
     - sar_clock rises, the SAR samples dec while the StrongARM and the SR latch's set input still drive it, and applies the next trial code
   * - S + 67 to 150 ns
     - 
     - the StrongARM resets and the SR latch holds; the out1 preset opens
   * - S + 0.79 to 1.5 us
     - 
     - the preset closes, and the trial settles for the rest of the period
   * - E + 50 us
     - 
     - calclk falls, which changes nothing in calibration

The StrongARM resets before the preset moves out, so a held decision never follows an input that crosses ref after the SAR's edge (review T2). The preset ties out1 through a small transmission gate (2 um devices) to a level of its own, a copy of the Miller plate's hold that is powered only in calibration. The plate's own hold cannot serve, because it takes Cc's kick from out. With the preset, each trial starts near the level where out crosses ref, whatever the trials before it did, and has about 98 us to settle.

The ``comparator`` bench drives out through 56 kohm (the open-loop output resistance of the second stage, 35 kohm at 0.3 V and 51 to 57 kohm at 1 V) with 10 pF and the divider, from source levels computed so that out lands at each intended level. dec and sar_clock are each loaded with one small inverter, and preset with the output stage's inverter and gate. Every ordered pair of out - ref at +0.5 mV, -0.5 mV, out at 3 mV and out at vdd - 3 mV follows once, each level set 2 us after the evaluating edge, so that every held decision sees the next level before the next evaluation. The bench counts wrong decisions at the SAR's edge, changes of dec between its settling (E + 0.15 us) and the SAR's edge, and held decisions lost before the next evaluation, and prints the margin from the last change of dec to the SAR's edge and the 10 to 90 percent rise of sar_clock, from a second run of the first edge in 10 ps steps.

The ``trial`` bench holds cal high and applies trial codes from sources 0.4 us after each evaluating edge: five trials at code 80 (out at the low rail), then code 64, and in a second copy five at code 48 (out at the high rail), then code 64. A current into fold_p sets the last trial a quarter step (half a unit current of difference between the fold nodes) from its threshold, of the sign opposite to the rail. The threshold comes from two closed-loop operating points of a third copy in amplify mode at code 64, plus twice the half unit's current, which moves from fold_p to fold_n in calibration. A sweep of the open-loop circuit in calibration was tried first, but every point needed gmin stepping, and it took minutes. The bench counts wrong decisions of the last trial. At slow, in a copy of the tree with the preset gates held open, both quarter-step trials still decided correctly, but out crossed ref only 69 and 31 us after the trial began, against 5.2 and 2.0 us with the preset (extracted core, the other blocks as schematics).

Miller plate
------------

In calibration the Miller switch opens and the plate of Cc rests on a hold node at the out1 level. An NMOS follower (20/1), whose gate sits one VGS above a 2 uA replica of the out1 level, sources current into the plate, and a 2 uA diode sinks it. The system and mismatch benches print the plate's lowest level and its distance below vdd between 200 and 1000 us. On the tree of commit 79d882e (schematic core with estimated wire loads) the plate stayed between 0.595 V and vdd - 0.550 V in the system bench at tt, and between 0.263 V and vdd - 1.049 V in the nominal mismatch bench at fs, where the old hold let it fall to -0.497 V. Over 20 mismatch samples at 1.62 V its lowest level was 0.340 V at -40 C and 0.180 V at 85 C.

Noise
-----

The ``noise`` bench (schematic, tt) gives 25.2 nV/rtHz at 100 kHz. The folding sinks dominate (thermal and 1/f), then the pair, the loads and the 1 kohm bridge. The poly resistors make noise in ``.noise``: in the same run, R1 of the divider (1.01 kohm) puts 7.0e-8 V/rtHz on out against 7.07e-8 V/rtHz from the ideal 1 kohm bridge resistor.

Mismatch draws
--------------

The kit draws each device's mismatch in netlist order, so a numbered sample is a different circuit once a device is added or removed. Figures of single samples quoted below belong to the netlist of their run.

Residual after the demodulator
------------------------------

Chopping removes every offset inside the CH2 envelope, and what is left is the unchopped offset U, the mean of the two chop phases' static offsets. A threshold difference of the NMOS cascodes moves casc_p against casc_n, CH2 puts that difference on the fold nodes in both phases, and the fold-node conductance turns it into a current that the loop refers to the input as dV times g_fold / gm of the pair, in the same sign in both phases. A difference of the PMOS cascodes does the same through the load pair's drain conductance. The ``sensitivity`` bench puts 1 mV on the threshold of one device at a time (added to the delvto that the kit's models set themselves), reads U from two static operating points closed loop at code 64, and prints each device's U per mV. ``benches/sensitivity.py`` prints the worst of the 25 devices of the load and the output stage. The operating points are solved with reltol 1e-6, because U is read through a gain of 100.

.. list-table::
   :header-rows: 1

   * - uV of U per mV (worst of the pair of devices)
     - tt
     - slow
     - fast
     - tt, 1.62 V, -40 C
     - tt, 1.62 V, 85 C
   * - NMOS cascodes, without the cascoded pair and sinks
     - 9.36
     - 11.04
     - 8.64
     -
     -
   * - PMOS cascodes, without
     - 2.51
     - 3.60
     - 2.13
     -
     -
   * - NMOS cascodes, commit 0fd79b4
     - 0.56
     - 0.93
     - 0.46
     - 0.91
     - 0.51
   * - PMOS cascodes, commit 0fd79b4
     - 0.62
     - 0.94
     - 0.54
     - 0.95
     - 0.78
   * - every other device after CH2, commit 0fd79b4
     - under 0.011
     - under 0.022
     - under 0.01
     - under 0.016
     - under 0.012

The figures without the cascodes are from the bench on the tree of commit fb0ecf9 (schematic), and those of commit 0fd79b4 with the extracted core, and 0.60 and 0.65 uV/mV at fs and sf. The sinks' drain conductance (3.1 uS at tt, with VDS near 0.29 V and VDsat near 0.10 V) set most of g_fold, and the L 1 pair (0.76 uS) the rest, against the pair's gm of 344 uS. Three attempts led to the stack of commit 0fd79b4, each tried on a copy of the tree (schematic, tt):

1. Sinks at 200/8 and a load pair at 40/4, for less drain conductance at the same VDsat. The NMOS cascodes fell only to 7.15 and the PMOS cascodes to 2.06 uV/mV, because a sky130 NMOS at L 8 still has about 1.4 uS at 31.7 uA (a DC sweep of the sink alone, VDS up to 0.6 V), and the loads had only 0.28 V.
2. Cascodes on the pair (gates on vss) and on the sinks, with the sink cascodes' gates on the sink gate. The bottom sinks fell to 0.05 V of VDS, deep in triode, the cascodes gave no gain over them, and the NMOS cascodes rose to 9.66 uV/mV.
3. The sink cascodes' gates 35 kohm above the sink gate in the sinks' own reference branch, with a replica cascode on the diode, the fold nodes raised by a 70 kohm NMOS cascode bias line, and the loads given 0.34 to 0.65 V by a 114 kohm PMOS cascode bias line. This is the stack as built. A 40/4 load pair would lower the PMOS cascodes further, but it took the balance loop's margin to 51.5 deg at tt, so the load pair stays 20/2.

The cascoded sinks change the sink current, because the bottom devices now run at the diode's VDS instead of about 0.3 V below it, and they carried 0.6 uA more a side. The sink fingers are 7.55 um against the diode's 7.7 um, which brings the supply current at tt back to 271.74 uA (schematic). The noise at tt fell from 25.2 to 24.3 nV/rtHz.

With 114 kohm the PMOS cascode bias line leaves its NMOS sink in the bias block about 60 to 80 mV of VDS at 1.62 V, where that line carries 16 to 22% less, so at low supply the load's level is set by the line's current and not by the resistor. The line clamps itself and the sensitivity at slow stays at 0.94 uV/mV.

The 40 mismatch samples of the CI rows (signoff sim of the mismatch bench on the tree of commit 0fd79b4, extracted core) give:

.. list-table::
   :header-rows: 1

   * - temperature
     - worst pre-chop (uV)
     - worst residual (uV)
     - rms residual (uV)
     - samples over 5 uV
   * - -40 C, before (CI run at commit fb0ecf9)
     - 111.31
     - 12.28
     - 6.02
     - 10
   * - 85 C, before
     - 101.94
     - 10.06
     - 4.68
     - 6
   * - -40 C, commit 0fd79b4
     - 84.44
     - 4.23
     - 1.97
     - 0
   * - 85 C, commit 0fd79b4
     - 86.08
     - 3.43
     - 1.59
     - 0

The clean-clone CI run of commit 0fd79b4 (SIGNOFF PASS for both configurations, 50 of 50 spec items, 3 of 3 faults) gave 4.29 uV worst and an rms of 1.99 and 1.60 uV, within 0.06 uV of this run. The samples are new draws, because the added devices change the order of the kit's mismatch draw (Mismatch draws, above). ``benches/samples.py`` prints these tables from a run's folder.

Further samples
~~~~~~~~~~~~~~~

``make tail`` ran 50 further samples at each temperature of the mismatch rows (seeds 210001 to 210050, drawn apart from CI's) on the circuit of commit 0fd79b4 (extracted core, 100 runs, 73 min of wall time and 575 CPU minutes on 8 cores):

.. list-table::
   :header-rows: 1

   * - temperature
     - samples
     - worst pre-chop (uV)
     - worst residual (uV)
     - rms residual (uV)
     - samples over 5 uV
     - samples breaking a binding row
   * - -40 C
     - 50
     - 83.92
     - 4.49
     - 1.75
     - 0
     - 0
   * - 85 C
     - 50
     - 107.99
     - 3.76
     - 1.44
     - 0
     - 0

The stretch row holds in every sample, and the rms figures lie within 0.25 uV of the 40 CI samples'. The worst residual is seed 210009 at -40 C (4.49 uV, 45.9 uV before chopping), and the same seed is the worst at 85 C, so the residual follows the mismatch after CH2 more than the pre-chop offset. The codes range from 53 to 73.

Chop duty
~~~~~~~~~

CH2's phases follow the chop pin, so a duty D leaves about (2D - 1) times the pre-chop offset in the residual. ``make duty`` ran the 40 samples of the mismatch rows at 45 and 55% duty on the circuit of commit 0fd79b4 (extracted core, 80 runs, 69 min of wall time and 475 CPU minutes on 8 cores):

.. list-table::
   :header-rows: 1

   * - duty
     - temperature
     - worst pre-chop (uV)
     - worst residual (uV)
     - rms residual (uV)
     - samples over 5 uV
     - samples breaking a binding row
   * - 45%
     - -40 C
     - 84.44
     - 11.29
     - 4.92
     - 5
     - 0
   * - 45%
     - 85 C
     - 86.08
     - 8.38
     - 5.01
     - 10
     - 0
   * - 55%
     - -40 C
     - 84.44
     - 9.80
     - 5.47
     - 11
     - 0
   * - 55%
     - 85 C
     - 86.08
     - 10.96
     - 5.65
     - 8
     - 0

Every binding row of the mismatch bench holds at both ends, with no decision flip and no extra SAR clock edge, so the datasheet states 45 to 55%. The stretch row (5 uV) holds at 50% only. The worst sample at 45% (sample 1 at -40 C, 84.4 uV before chopping) gives 11.29 uV, close to the estimate of 0.1 times its pre-chop offset plus its 4.2 uV at 50%.

Start-up
--------

The startup bench starts three copies of the bias block: after a 10 us supply ramp, after a 10 ms ramp, and from the zero-current state at full supply (held by ``.ic`` through the operating point and released by the transient). A fast ramp alone can start a beta multiplier through its gate capacitance, so it cannot show that the start-up circuit works. ``benches/settle.py`` takes the settling time of each start from the bench's record and reports the worst, and a start that ends dead or still drifting reports the whole window after its ramp. Its unit tests are in ``tests/test_settle.py``. With the planted fault ``startup_cut`` (the start-up injector's drain on the wrong node) every corner reads 10200 us.

Model
-----

``model/vinull.sv`` is a real-number model of the whole circuit, and ``rtl/sar.sv`` runs inside it unchanged. With V_os the input offset at code 64 with the choppers held, s the change of that offset for one code up, h the shift of the calibration mode in codes, A0 the open-loop gain and beta the divider ratio:

- the pre-chop offset at code c is V_pre = V_os + s (c - 64);
- in calibration the amplifier runs open loop with its gates on ref, so out = ref + A0 (V_pre - s h), within the rails, and the comparator keeps the bit when out is above ref at the rising calclk edge; the SAR inside the model runs on calclk delayed by 0.5 us, as the transistors' SAR runs on the comparator's delayed clock;
- in amplify mode out = ref + G (inp - ref + V_x), within the rails, with G = A0 / (1 + A0 beta) and V_x the pre-chop offset with the choppers held or the residual V_res while chopping.

The model has no settling. Each trial's decision is the sign of the static open-loop output. ``model/calibrate.sv`` stops when any of its eight parameters is missing, misspelled or not a number, and ``model/extract.py`` refuses a missing or unknown parameter name (``tests/test_calibrate.py``, ``tests/test_extract.py``).

The model bench takes ``--skew=VALUE``, which places a voltage source in series with the gates of the fold_p side's 20 pair fingers in its copy of the extracted core, used by the block decks and the calibration deck alike, and stops unless exactly 20 fingers moved (``tests/test_bench.py``). The benches ``model_skew_plus`` and ``model_skew_minus`` run it with +2 and -2 mV at tt, slow and fast, where rows hold the transistors' codes at 72 or above and 56 or below, so that the agreement is tried where the search travels (review R18). A shift of the wrong sign moves the model's code by only one or two codes in these runs, so the extraction's tests, not the agreement rows, catch a sign error.

The model bench (``model``, ``model/bench.py``) takes each parameter from block simulations that it runs itself at the corner or sample it is given, then runs the model's calibration in Icarus and the transistors' own calibration, and prints both codes and ``code_error_lsb``. ``model/extract.py`` turns the block records into parameters.

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation (amplifier and divider, choppers held, cal low, unless stated)
   * - A0
     - AC at 0.01 Hz at code 64, out / (inp - inn)
   * - beta
     - the same AC point, (fb - ref) / (out - ref)
   * - V_os
     - operating point at code 64, (out - ref) / G
   * - s
     - operating points at codes 60 and 68, the difference over 8 codes, over G
   * - h
     - operating points at code 64 with cal low and with cal high: the change of the half unit's steering current difference (fold_p less fold_n) between them, over twice the mean unit current of the seven groups, with its sign
   * - V_res
     - 170 us at code 64 chopped at 100 kHz, mean of out - ref from 130 to 170 us, over G

Codes 60 and 68 lie either side of the major carry at 64, so the step includes the error of the bit 6 group against the six below it. The kit draws mismatch in netlist order, so each block deck places the amplifier and the divider first, as ``vinull`` does, and a numbered sample is then the same circuit in every deck of the bench. The calibration deck reads the offset at code 64 while the SAR is held in reset, and the bench prints it (``reset_offset_uv``) beside the block figure (``offset_uv``). In the 12-sample run below the two agreed within 0.1 uV in every sample.

From ``signoff run signoff/vinull.toml`` in the clean-clone CI run at commit d813cc3 (extracted core, stock ngspice):

.. list-table::
   :header-rows: 1

   * - corner
     - V_os (uV)
     - s (uV)
     - h (codes)
     - A0 (dB)
     - V_res (uV)
     - model code
     - transistor code
     - code error (LSB)
   * - tt
     - -135.567
     - -177.508
     - 0.5544
     - 118.85
     - 0.084
     - 63
     - 63
     - 0
   * - slow
     - -118.279
     - -148.531
     - 0.5451
     - 118.27
     - -0.115
     - 63
     - 63
     - 0
   * - fast
     - -142.758
     - -193.543
     - 0.5554
     - 116.46
     - 0.367
     - 63
     - 63
     - 0
   * - fs
     - -114.119
     - -172.437
     - 0.5798
     - 119.24
     - -0.186
     - 63
     - 63
     - 0
   * - sf
     - -157.336
     - -182.687
     - 0.53
     - 118.4
     - 0.381
     - 63
     - 63
     - 0

At nominal every corner ends at code 63. The project row ``model_agreement_mismatch`` runs the bench over 8 samples at tt and 1.62 V. A run of 12 samples (``signoff sim signoff/vinull.toml model --corner tt --samples 12 --at vdd=1.62``, session ngspice, on the tree of commit d813cc3) gave offsets from -1858.6 to +354.0 uV at code 64, steps from -190.7 to -172.2 uV, shifts from 0.538 to 0.563 codes, and codes from 53 to 66. The model and the transistors agreed exactly in 10 samples. In samples 2 and 8 the transistors ended one code below the model (64 against 65, and 60 against 61). Both are the settling of failure 20. In sample 2 the trial of code 65 followed five trials with out at the low rail and left out 0.206 V below ref at the evaluation, where the static output would have been above ref. In sample 8 the trial of code 61 followed one such trial and left out 0.271 V below ref. Only the first 8 samples gate, and sample 7 (code 53) is among them.

The planted fault ``tests/faults/trim_group_half.patch`` draws the bit 6 group with 32 fingers. The extracted step then changes sign, the model's search runs to code 127 and the transistors' ends near 79, so ``model_agreement`` fails (48 LSB at tt in a copy of the tree of commit d813cc3, session ngspice).

Transfer
~~~~~~~~

``make transfer`` runs the model bench at tt, then calibrates the model at 2305 offsets from -72 to +72 steps, 16 points a step (``model/transfer.py`` with ``model/calibrate.sv``), and writes ``build/transfer/transfer.txt``. On the tree of commit d5d7d78 (model, tt parameters: s = -178.38 uV, h = 0.5545):

- every code from 0 to 127 was reached, each over exactly one step, with no step backwards, and every transition lay at the threshold of the equations above (0 of 2305 points off);
- each major carry (15/16, 31/32, 47/48, 63/64, 79/80, 95/96 and 111/112) fell between adjacent points;
- the offset after calibration stayed within one step from -11.584 to +11.405 mV. The 242 points beyond these ends, at codes 0 and 127, are the misses of the record: the trim cannot reach them.

The model's DAC is ideal, so the record shows the search and the range, not the DNL of the drawn groups, which the transistor runs carry.

SAR logic and flow
------------------

rst_n asserts asynchronously and releases through a two-flop synchronizer clocked by the SAR's clock, and the search flops are reset by the synchronizer's output, so they leave reset just after a clock edge. Calibration starts on the third clock edge after rst_n rises. Released asynchronously, a release inside the recovery window of an edge could let cal capture 1 while probe[7] stayed in reset, a state that never ended (review R17).

``rtl/sar_bench.sv`` runs the SAR inside the model with s = -170 uV and h = 0.5 over 272 cases: code 64, offsets beyond both ends of the range (codes 0 and 127), a quarter step either side of each of the 127 thresholds (every carry among them), two resets in the middle of a search, one followed by a new offset, and 11 reset releases at -10 us, -1 us, -1 ns, 0 (before and after the flops of that time step), +1 ns, +1 us, +10 us and mid-period around an edge, two of them with the synchronizer's first flop forced unknown for 10 us and then settling to either value. The expected code comes from the equations, not from the SAR, and a case whose decisions lie within 0.1 step of a threshold stops the bench. After every clock edge it checks the trial code, cal and done, and over each whole search cal's rise on the third edge after release (either of two edges within 2 ns of the release), its 800 us high time and a single rise of done. A monitor 25 us after every edge fails on an unknown search state or on cal high with no probe bit. It gives 0 failures. With the planted fault ``tests/faults/sar_early_done.patch`` (the search ends on probe[1], so cal falls one period early and bit 0 is never decided) it gives 1349.

``rtl/sar_reset.sv`` holds rst_n low from time zero in Icarus and counts trim, cal and done bits that are X or Z at time zero and after each of 8 clock edges, then releases rst_n and counts them after 8 more edges: 0. A copy of the SAR whose synchronizer flops have no reset gave 162. rst_n is driven low by a nonblocking assignment at time zero, because a declaration initializer makes no event and the asynchronous reset would then wait for the first clock edge. In copies of the SAR without the reset value of trim, cal or done, before the synchronizer, the test counted 63, 9 and 9 unknown outputs.

``flow/harden.sh`` hardens ``rtl/sar.sv`` with the stock OpenROAD flow for sky130hd on an 80 x 80 um die (60 x 60 um core, placement density 0.5). ``flow/config.mk`` gives the flow CORNERS = slow fast with sky130_fd_sc_hd__ss_n40C_1v60 and sky130_fd_sc_hd__ff_100C_1v95, the views nearest to the slow and fast corners, and a hold margin of 0.1 ns. ``flow/constraint.sdc`` sets the 10 kHz calclk with a 5% derate (early 0.95, late 1.05) and a 0.5 ns transition on clk, which the comparator's buffer drives (0.10 to 0.21 ns at the five corners, row ``sar_clock_edge``). cmp is constrained from the rising edge: it settles at least 250 ns before it (the row ``comparator_sampling``) and changes no earlier than 1 us before the next one. rst_n is a false path, since it reaches only the synchronizer's reset pins. The violation count is the detailed router's own (5_2_route.json). The slacks are read from the flow's final database, netlist constraints and parasitics with one corner's Liberty loaded at a time, rather than from its final report, which times both corners in one session. In the CI run at commit d813cc3 the flow's own worst hold slack over both corners (0.268 ns, from its final report) lay within 7 ps of the fast-corner figure (0.274 ns). The flow extracts one nominal RC corner, which serves both corners.

From the clean-clone CI run at commit 0dca845:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - router violations
     - 0
   * - setup slack, slow (ns)
     - 248.61
   * - hold slack, slow (ns)
     - 0.6505
   * - setup slack, fast (ns)
     - 249.51
   * - hold slack, fast (ns)
     - 0.1736

The setup slack is what the logic leaves of the 250 ns between cmp's settling and the edge. The worst hold path at both corners is sync_first to sync_second. rst_n passes only the port buffer that the flow puts on every input, and the hold repair added one delay cell, on sync_second's net to the search flops' reset pins, for their removal check. In the CI run the hardened SAR has 1041 um2 of cell area, and the hold repair inserted that one buffer.

Reset buffer
------------

rst_n now passes ``reset_buffer`` before the SAR's adc_bridge. An inverting Schmitt trigger with 0.84/0.15 feedback devices, as in the comparator's delay stages, is followed by an inverter of 1.68/0.84, which drives the SAR's rst_n pin. The wide hysteresis suits a reset pin that may ramp slowly. The buffer is estimated to sit beside the SAR's rst_n pin, 20 um away as dec and sar_clock are. With the 14.4 um from the pin to the port buffer in the routed DEF (metal 1, 2 and 3) at 0.15 fF/um, and the 2.2 fF input of the port buffer (sky130_fd_sc_hd__clkdlybuf4s15_1 in the typical Liberty), reset_n carries 7 fF. The Schmitt trigger's output carries 2 fF.

``benches/reset_buffer.sp`` drives rst_n through 1 kohm with 100 ns edges, 1 us ramps, 10 us ramps, and 10 us ramps with 100 mV of 5 MHz ripple. The load is the flow's port buffer on rst_n, clkdlybuf4s15_1 from the kit's netlist, with 8 fF on its output for the two synchronizer flops' reset pins (3.6 fF each) and their 7.5 um of route. The block's own 7 fF also counts that buffer's input, so the load is 2.2 fF heavier than the circuit's. The edges are read in a transient of 7 us with a 20 ps step cap, since the default step put the output's whole switching inside one 2.4 ns step and read 0.85 to 0.99 ns. Steps of 10 and 5 ps changed the rise by under 2 ps. The ramps run in a second transient with a 1 ns cap.

.. list-table::
   :header-rows: 1

   * - corner
     - worst 10 to 90 percent edge (ns)
     - delay from rst_n (ns)
     - hysteresis (mV)
     - extra edges
   * - tt
     - 0.191
     - 26.7
     - 642
     - 0
   * - slow
     - 0.284
     - 32.6
     - 740
     - 0
   * - fast
     - 0.154
     - 23.3
     - 659
     - 0
   * - fs
     - 0.184
     - 30.9
     - 646
     - 0
   * - sf
     - 0.201
     - 22.6
     - 640
     - 0

The slowest edge is the falling one on a 1 us ramp, and every edge is within the SDC's 0.5 ns, measured at 10 to 90 percent, wider than the Liberty's 20 to 80 percent. A copy of the bench's tt run with the two feedback devices taken out gave 8 extra edges on the ramps and a worst edge of 3.49 ns. The tt run without a step cap on the ramps, with a 100 ns cap, and with gear integration and no cap gave 0 extra edges each.

In ``flow/constraint.sdc`` clk and rst_n have a 0.5 ns input transition, and the buf_2 driving cell stays on cmp alone. rst_n is still a false path, so its transition sets only the slew into its port buffer. ``signoff sim signoff/vinull.toml flow`` gave the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - router violations
     - 0
   * - setup slack, slow (ns)
     - 248.61
   * - hold slack, slow (ns)
     - 0.6505
   * - setup slack, fast (ns)
     - 249.51
   * - hold slack, fast (ns)
     - 0.1736
   * - cell area (um2)
     - 1041, 30 percent utilization

These are the figures of the CI run at commit 0dca845. The final SDC holds the 0.5 ns transition on rst_n, and the final report has no slew, capacitance or fanout violation. The flow puts clkdlybuf4s15_1 on rst_n (input3), which drives both synchronizer flops, and its hold repair again adds one dlygate4sd3_1 after sync_second. ``make -C rtl bench`` gave 272 cases and 0 failures, and ``make -C rtl reset`` 0 unknown outputs.

Decision flips
--------------

``benches/decisions.ctl`` is now included with ``.include`` after the control block of the system, mismatch and model calibration decks, which set search_start, search_edges and clock_edges in their own block. ngspice runs the two control blocks in order, and signoff reads the included lines as part of the deck, where a failed measure that other lines use voids the run. For each search edge the evaluating edge and the SAR's edge are both found from the end of the previous edge, with their values preset to 0, so a measure that finds nothing no longer keeps the previous edge's value.

``tests/cases/decisions.sp`` builds the nodes ``xdut.xlatch.evaluate``, ``xdut.sar_clock`` and ``xdut.dec`` from PWL sources, with three search edges, and ``tests/test_decisions.py`` runs ngspice on it for each case, with its parameters set after the defaults. A missing ngspice fails the tests.

.. list-table::
   :header-rows: 1

   * - case
     - flips, new file
     - extra clock edges, new file
     - flips, old file
   * - clean
     - 0
     - 0
     - 0
   * - a 50 ns flip inside the second window
     - 1
     - 0
     - 1
   * - SAR delay of 100 ns
     - 3
     - 0
     - 0
   * - second evaluating edge missing
     - 1
     - 0
     - 0
   * - last evaluating edge missing (failed measure)
     - 1
     - 0
     - 0
   * - last SAR edge missing (failed measure)
     - 1
     - 1
     - 0

Run as a signoff bench at tt, the case with the last evaluating edge missing was voided with "the measure evaluation found nothing, and other figures rest on it", while the same deck that sourced the old file printed 0 flips and passed. The model bench already stops on any ``Error`` line of its decks, which includes a failed measure.

On the tree with R21, R22 and R25 (extracted core, tt, this machine's ngspice), the system bench gave 0 flips and 0 extra clock edges, with the SAR's edge 585 to 667 ns after each evaluating edge. The nominal mismatch bench gave code 63, 36.65 uV before chopping, 0.173 uV residual offset, 0 flips and 0 extra clock edges in 5 min 6 s. The model bench gave codes 63 and 63 (0 LSB), 0 flips and 0 extra clock edges.

Integration method
~~~~~~~~~~~~~~~~~~

The SAR clock's edges and the held decisions were compared at trapezoidal and gear integration over the 20 samples of each mismatch row, the same 20 samples at 1.62 V and 27 C, and the nominal circuit at the three temperatures (63 runs at each method, circuit of commit 0fd79b4, extracted core). The gear runs and the trapezoidal runs at 27 C and of the nominal circuit ran in copies of the tree as ``benches/methods.sh`` makes them. The trapezoidal runs of the 40 samples at -40 and 85 C are those of the clean-clone CI run of commit 0fd79b4, whose circuit, benches and settings are those of the copies (no change under spice/, benches/, rtl/, layout/ or signoff/ since), and were not run again. ``benches/methods.py`` read both sets:

.. list-table::
   :header-rows: 1

   * - runs
     - extra SAR clock edges, trapezoidal / gear
     - decision flips, trapezoidal / gear
     - runs with different codes
   * - 20 samples, -40 C
     - 0 / 0
     - 0 / 0
     - 0
   * - 20 samples, 27 C
     - 0 / 0
     - 0 / 0
     - 0
   * - 20 samples, 85 C
     - 0 / 0
     - 0 / 0
     - 0
   * - nominal, -40, 27 and 85 C
     - 0 / 0
     - 0 / 0
     - 0

Every run has one SAR clock edge per calclk edge and no flip at either method, and each sample ends at the same code (59 to 71) at both. The calibration benches therefore keep trapezoidal integration. A gear run took about 8 CPU minutes against about 6 for a trapezoidal one (86 runs in 84 min of wall time and 598 CPU minutes on 8 cores).

Solver settings
---------------

The calibration benches (system, mismatch and the model bench's calibration deck) and the trial bench run at ngspice's default tolerances with the time step capped at 1 us. The comparator bench's decision run takes steps of at most 10 ns, and a second run of the same sequence at the 1 us cap counts the delay stages' edges. ``make solvers`` checks that the calibration does not depend on that choice. It runs the system bench at the five corners, the nominal mismatch bench at every corner and crossing of ``signoff/design/runs.toml``, and the first 5 mismatch samples at each temperature, once as the benches stand and once in a copy of the tree with the tight reference (reltol 1e-4, chgtol 0.1 fC, 100 ns steps), and prints the two side by side (``benches/solvers.py``). It fails on a code that differs, a pre-chop offset more than 5 uV or a residual more than 0.5 uV from the reference, or a decision flip. On the tree of commit 0dca845 (extracted core, this machine's ngspice):

.. list-table::
   :header-rows: 1

   * - run
     - code
     - reference code
     - pre-chop (uV)
     - reference (uV)
     - residual (uV)
     - reference (uV)
   * - nominal mismatch, fast
     - 63
     - 63
     - 34.87
     - 34.87
     - 0.200
     - 0.197
   * - nominal mismatch, ff, 1.62 V, 85 C
     - 63
     - 63
     - 33.38
     - 33.38
     - 0.197
     - 0.217
   * - nominal mismatch, ff, passives high
     - 63
     - 63
     - 33.45
     - 33.45
     - 0.133
     - 0.155
   * - nominal mismatch, fs
     - 63
     - 63
     - 11.52
     - 11.52
     - 0.423
     - 0.420
   * - nominal mismatch, sf
     - 63
     - 63
     - 62.04
     - 62.04
     - 0.138
     - 0.217
   * - nominal mismatch, slow
     - 63
     - 63
     - 37.77
     - 37.78
     - 0.607
     - 0.551
   * - nominal mismatch, ss, 1.62 V, 85 C
     - 63
     - 63
     - 44.60
     - 44.60
     - 0.532
     - 0.429
   * - nominal mismatch, ss, passives low
     - 63
     - 63
     - 36.72
     - 36.72
     - 0.671
     - 0.580
   * - nominal mismatch, tt
     - 63
     - 63
     - 36.65
     - 36.65
     - 0.130
     - 0.116
   * - mismatch sample 1, -40 C
     - 62
     - 62
     - 10.40
     - 10.41
     - 0.724
     - 0.729
   * - mismatch sample 2, -40 C
     - 65
     - 65
     - 20.67
     - 20.67
     - 1.806
     - 1.776
   * - mismatch sample 3, -40 C
     - 63
     - 63
     - 47.39
     - 47.39
     - 7.181
     - 7.217
   * - mismatch sample 4, -40 C
     - 62
     - 62
     - 25.77
     - 25.77
     - 0.847
     - 0.831
   * - mismatch sample 5, -40 C
     - 62
     - 62
     - 48.44
     - 48.44
     - 4.859
     - 4.890
   * - mismatch sample 1, 85 C
     - 62
     - 62
     - 27.07
     - 27.07
     - 0.488
     - 0.493
   * - mismatch sample 2, 85 C
     - 65
     - 65
     - 83.97
     - 83.97
     - 1.138
     - 1.188
   * - mismatch sample 3, 85 C
     - 63
     - 63
     - 37.46
     - 37.46
     - 5.860
     - 5.877
   * - mismatch sample 4, 85 C
     - 62
     - 62
     - 55.21
     - 55.21
     - 1.008
     - 1.099
   * - mismatch sample 5, 85 C
     - 63
     - 63
     - 91.77
     - 91.76
     - 3.195
     - 3.035
   * - system, fast
     - 63
     - 63
     - 
     - 
     - 0.078
     - 0.196
   * - system, fs
     - 63
     - 63
     - 
     - 
     - 0.420
     - 0.420
   * - system, sf
     - 63
     - 63
     - 
     - 
     - 0.114
     - 0.212
   * - system, slow
     - 63
     - 63
     - 
     - 
     - 0.543
     - 0.493
   * - system, tt
     - 63
     - 63
     - 
     - 
     - 0.161
     - 0.115

Every code agrees, every pre-chop offset lies within 0.01 uV of the reference and every residual within 0.16 uV, and no run had a decision flip. The R13 case (nominal mismatch bench at ff, 1.62 V, 85 C), which ended at code 55 with 1592 uV before the new timing, ends at code 63 with 33.38 uV at the benches' setting, at the reference, and at ngspice's defaults without the step cap (residual 0.224 uV). So no setting beyond the 1 us cap is kept. The cap stays because without it the default step (a fiftieth of the run) crosses several chop and calclk edges per step, and an earlier measurement put such a run at about three times the CPU time (tools notes). The residual offsets differ by up to 0.16 uV between the settings, which the 0.5 uV bound allows, and the reference's residual is not closer to the true value in any way that this run shows.

CPU time
--------

One run of each long bench, single thread, at tt: system 108 s, mismatch about 45 s a sample, supply 26 s (schematic, commit e14f732). ``make test`` at commit cff8d77, with five corners, the extracted core and 40 mismatch samples, took 5 min 0 s on 8 cores (35.7 CPU minutes) with this machine's session build of ngspice, of which the spec check of signoff/vinull.toml took 288 s and the whole of signoff/core.toml under 30 s. ``.ci/run`` in a fresh clone with the stock ngspice build that CI uses took 23 min 24 s on 8 cores (166.8 CPU minutes) at commit f88bd12 and 26 min 13 s (186.9 CPU minutes) at commit 615dd11, so a 2-core machine would need 85 to 95 minutes, close to the 120 minute limit of a CI run. The model bench (14 runs of a calibration with its block simulations), its fault (5 more) and the flow brought the clean-clone run at commit d813cc3 to 46 min 51 s on 8 cores, of which the spec check of signoff/vinull.toml took 2470 s and its faults 309 s. The clean-clone run at commit 10b7b13, the same benches, took 57 min 9 s on 8 cores and 388.6 CPU minutes (spec check 2976 s, faults 417 s), twice the CPU time of commit 615dd11, so CI now needs a machine of about 8 cores to stay well inside 120 minutes. The model bench's transistor calibration, at five corners, eight samples and five corners of its fault, is the new cost. The calibration benches' tolerances and 100 ns steps cost most of it. One nominal mismatch run at tt takes 176 s of CPU with them, 104 s without the reltol setting and 44 s with ngspice's defaults (stock build).

Since commit 0dca845 the calibration benches run at ngspice's default tolerances with a 1 us step cap, calibration starts 20 us after the supply ramp (cal rises at about 220 us and falls at about 1020 us), and each offset window starts 100 to 140 us after the last mode change: the system bench's residual window at 1160 to 1200 us with the step at 1200 us, and the mismatch bench's pre-chop window at 1120 to 1160 us and residual window at 1280 to 1320 us, after chopping starts at 1162.5 us. A system run at tt with the first cut of the new timing showed the residual within 0.01 uV of its final value 120 us after calibration. The clean-clone CI run at commit 0dca845 (``CI=true bash .ci/run``, empty HOME, this machine's ngspice, 8 cores) took 23 min 30 s and 162 CPU minutes, with the spec check of signoff/vinull.toml at 1214 s and its three faults at 172 s. The wall time of each run inside that spec check, read from its run folder, with up to eight runs side by side:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - longest (s)
     - mean (s)
     - sum (min)
   * - mismatch
     - 42
     - 141
     - 106
     - 74.0
   * - system
     - 5
     - 313
     - 283
     - 23.6
   * - comparator
     - 5
     - 253
     - 247
     - 20.6
   * - model
     - 13
     - 81
     - 69
     - 15.0
   * - trial
     - 6
     - 174
     - 144
     - 14.4
   * - model_skew_plus, model_skew_minus
     - 6
     - 68
     - 65
     - 6.5
   * - flow
     - 1
     - 79
     - 79
     - 1.3
   * - supply, startup, loop, balance, bias_loop, noise
     - 18
     - 49
     - 
     - 1.5

No run came near 10 minutes. The comparator's runs spend most of their time in the second transient of 2 us in 10 ps steps that times the SAR clock's edge. On a 2-core machine the same work would take about 80 minutes.

The clean-clone CI run of commit 0fd79b4 (``CI=true bash .ci/run``, empty HOME, 8 cores) took 81 min of wall time (make test done at 4863 s), with the spec check of signoff/vinull.toml at 4428 s and its faults at 374 s, while helpers' simulations shared the cores for part of it. Its CPU time was not measured. Single runs took up to 1186 s of wall time (the system bench at slow) and 640 to 750 s for a mismatch sample with eight side by side. On the same machine that day the fs nominal mismatch deck of the circuit before the cascodes took 553 s of CPU and that of the cascoded circuit 593 s, against about 100 s a mismatch run in the run of commit 0dca845, so the machine, not the circuit, set most of the increase, and neither the 30 minute target nor the 10 CPU minutes a run is shown for this commit.

The design runs on the same circuit (Further samples, Chop duty and Integration method, above), eight runs side by side with nothing else on the machine, took 5.9 CPU minutes a mismatch sample at trapezoidal integration and about 8 at gear. The clean-clone CI run of commit e44e10a (``CI=true bash .ci/run``, empty HOME, 8 cores, nothing else running; the circuit of commit 0fd79b4) passed in 64.8 min of wall time and 465 CPU minutes, with the spec check of signoff/vinull.toml at 3483 s and its faults at 365 s. Its longest runs were the system bench's, 730 to 834 s of wall time each with eight runs side by side (834 s at fs), so a single run needs about 14 CPU minutes, over the 10 minute budget, and the whole run is over both the 30 minute and the 200 CPU minute budgets. The 42 mismatch runs took 74 minutes in the CI run of commit 0dca845 and take about 250 now, of which the cascoded stack adds about 7% by the fs comparison above.

Where the time goes
~~~~~~~~~~~~~~~~~~~

The run folders of the CI run of commit e44e10a give the wall time of every run, and with eight runs side by side the sum is the CPU time. Of its 465 CPU minutes, the 42 mismatch runs took 231, the system bench 65, the model bench 48 and its skewed runs 19, the comparator bench 44, the trial bench 25, the sensitivity bench 9 and everything else 13.

One mismatch run (sample 1 at -40 C, extracted core, the benches' setting) was cut at 300, 1020, 1160 and 1320 us in four copies run side by side. It took 170 s to 1320 us: 36 s to the end of the settling period at 300 us, 61 s for the search to 1020 us, 15 s static to 1160 us and 59 s for the 160 us of chopping. The run has 9190 accepted and 2922 rejected time points, 6.4 Newton iterations a point, and 75% of its time goes into evaluating the devices. Each calclk edge costs about 380 time points (the comparator, the SAR's delay chain, the preset and the trim switches), and each chop period about 250. The first 300 us took 26 s alone and 47.5 to 50 s with eight copies side by side, so eight runs at once take 1.9 times as long each as one alone. CPU minutes counted with eight runs side by side therefore include the machine's sharing.

At 5.5 minutes of wall time a sample on average (up to 6.5) with eight side by side, the 40 mismatch samples alone need about 28 minutes of wall time on this machine, so the 30 minute target can't be met here while each sample runs the whole calibration (13 periods of the 10 kHz calibration clock) on transistors. The 30 minute and 200 CPU minute targets stay unmet on this machine. Two shorter benches were tried:

- The comparator bench's decision run has no step cap, so ngspice caps its steps at the 10 ns output step (171,744 time points over 1710 us). At tt, each of its three transients run alone in a copy with two others beside it, the decision run took 145 s, the edge run 163 s and the delay stages' run 8 s. With a 100 ns cap the counts at tt were the same, but the sampling margin read 600.3 ns against 611.4 ns and the decision time 16.1 ns against 22.2 ns. That is a figure that moves with the step, so the 10 ns steps stay. The second run, which times the SAR clock's first edge in 10 ps steps, now stops at 1.2 us instead of 2 us, since the edge comes 0.6 to 0.9 us after calclk's (the SAR delay is 506 to 822 ns at the five corners). The rise that it reads (0.0849 ns at tt) did not change.
- In the mismatch bench, starting the chopping 20 us earlier and reading the residual 60 us after it starts would save about 13% of a sample. On the waveforms of eight samples of the CI run, rerun with their output saved (seven of the eight with the largest residuals, and sample 5 at 85 C), the pre-chop offset at 1100 to 1120 us still lay up to 1.9 uV from its value at 1120 to 1160 us (sample 19 at -40 C), while the residual at 1220 to 1260 us lay within 0.16 uV of that at 1280 to 1320 us. The pre-chop window stays where the output has settled, and the residual window stays 120 us after chopping starts, so the bench is unchanged.

Windows
-------

Each offset window was moved 20 us earlier in a copy of the system and mismatch benches at commit e14f732 (schematic, tt, system at 1.8 V and 27 C, mismatch at 1.62 V and -40 C, samples 1 and 2). Earlier is the stricter direction here, because 20 us later would cross the step or the start of chopping. No figure moved by more than 0.03 uV: the residual offset of the system bench read 0.132 and 0.124 uV, the mismatch bench's pre-chop offsets 34.692 and 34.690 uV, and its residual offsets 6.02 and 6.05 uV.

Crossings
---------

``make crossings`` runs the system, loop, balance, bias_loop, startup, comparator and nominal mismatch benches at each crossing of the specification's ranges, from ``signoff/design/runs.toml``. It ran on the benches of commit 5519b9b and the circuit of commit 0fd79b4 ( extracted core, every other block a schematic with its wire loads, before the divider, load, trim DAC and output stage were drawn), five runs side by side, in 29 min of wall time and 132 CPU minutes. Every calibration ended at code 63 with no decision flip and one SAR clock edge for each calclk edge, and every row held at every crossing but one: at ss with passives low, 1.62 V and -40 C the comparator bench counted 2 lost held decisions (failure 25, below).

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - ff, 1.62 V, 85 C
     - ss, 1.62 V, 85 C
     - sf
     - fs
     - ss, passives low, 1.62 V, -40 C
     - ff, passives high, 1.98 V, 85 C
   * - step (mV)
     - 100.00
     - 100.01
     - 100.01
     - 100.02
     - 100.02
     - 100.02
     - 100.01
   * - residual offset (uV)
     - 0.18
     - 0.07
     - 0.18
     - 0.09
     - 0.07
     - 0.18
     - 0.03
   * - ripple (mV pp)
     - 2.48
     - 2.60
     - 3.41
     - 4.15
     - 1.31
     - 3.87
     - 1.96
   * - system code
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
   * - nominal mismatch code
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
   * - nominal pre-chop (uV)
     - 38.1
     - 33.5
     - 45.3
     - 62.2
     - 11.9
     - 37.2
     - 33.5
   * - nominal residual (uV)
     - 0.22
     - 0.06
     - 0.17
     - 0.04
     - 0.08
     - 0.16
     - 0.00
   * - plate lowest (V)
     - 0.57
     - 0.47
     - 0.51
     - 0.50
     - 0.55
     - 0.59
     - 0.46
   * - plate below vdd (V)
     - 0.40
     - 0.42
     - 0.34
     - 0.57
     - 0.55
     - 0.37
     - 0.77
   * - DC gain (dB)
     - 138.4
     - 136.6
     - 137.5
     - 140.5
     - 140.9
     - 137.6
     - 138.7
   * - phase margin (deg)
     - 91.3
     - 87.3
     - 88.1
     - 86.6
     - 87.0
     - 90.6
     - 88.7
   * - crossover (MHz)
     - 1.36
     - 1.89
     - 1.92
     - 1.85
     - 1.86
     - 2.41
     - 1.53
   * - balance margin (deg)
     - 80.9
     - 75.0
     - 75.4
     - 76.0
     - 76.1
     - 74.5
     - 77.9
   * - beta multiplier gain (dB)
     - -6.81
     - -6.70
     - -6.65
     - -6.77
     - -6.79
     - -6.49
     - -6.91
   * - start-up (us)
     - 2.18
     - 1.80
     - 1.76
     - 1.19
     - 1.58
     - 1.50
     - 1.73
   * - wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - lost held decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
     - 0
   * - sampling margin (ns)
     - 762
     - 633
     - 574
     - 656
     - 555
     - 450
     - 829
   * - SAR clock rise (ns)
     - 0.120
     - 0.091
     - 0.110
     - 0.093
     - 0.080
     - 0.119
     - 0.074

Earlier comparators missed here. The nominal circuit at ff, 1.62 V, 85 C ended calibration at codes from 31 to 62, and at ff with passives high the comparator bench gave one wrong decision, until the calibration benches resolved logic transitions (failure 17).

Calibration from either side
----------------------------

At nominal every corner ends at code 63 (one drop, then six keeps), so ``make skew`` calibrates a copy of the circuit with 0.4 mV (about 2.5 steps) in series with one pair gate, of each sign, in the nominal mismatch bench (schematic core). The plus side makes a keep, five drops and a keep, and the minus side a drop, four keeps, a drop and a keep. On the tree of commit 0dca845 (schematic core, the other blocks with their wire loads, this machine's ngspice), with no decision flip and one SAR clock edge for each calclk edge in every run:

.. list-table::
   :header-rows: 1

   * - skew (mV)
     - corner
     - code
     - pre-trim at code 64 (uV)
     - pre-chop (uV)
     - plate lowest (V)
     - plate below vdd (V)
   * - +0.4
     - tt
     - 66
     - 264.4
     - 92.2
     - 0.48
     - 0.86
   * - +0.4
     - fast
     - 65
     - 257.1
     - 59.8
     - 0.44
     - 1.06
   * - +0.4
     - slow
     - 66
     - 281.8
     - 13.1
     - 0.52
     - 0.48
   * - +0.4
     - ff, 1.62 V, 85 C
     - 65
     - 257.3
     - 60.2
     - 0.16
     - 0.35
   * - +0.4
     - ss, 1.62 V, 85 C
     - 65
     - 249.5
     - 60.0
     - 0.44
     - 0.66
   * - +0.4
     - sf
     - 65
     - 243.2
     - 71.3
     - 0.44
     - 0.72
   * - +0.4
     - fs
     - 66
     - 285.4
     - 75.3
     - 0.45
     - 0.74
   * - +0.4
     - ss, passives low, 1.62 V, -40 C
     - 66
     - 283.5
     - 9.6
     - 0.33
     - 0.40
   * - +0.4
     - ff, passives high, 1.98 V, 85 C
     - 65
     - 259.2
     - 66.4
     - 0.42
     - 1.02
   * - -0.4
     - tt
     - 61
     - -535.5
     - 6.8
     - 0.45
     - 0.56
   * - -0.4
     - fast
     - 61
     - -542.8
     - 27.2
     - 0.47
     - 0.67
   * - -0.4
     - slow
     - 61
     - -518.1
     - 67.7
     - 0.36
     - 0.40
   * - -0.4
     - ff, 1.62 V, 85 C
     - 61
     - -542.5
     - 25.3
     - 0.48
     - 0.40
   * - -0.4
     - ss, 1.62 V, 85 C
     - 61
     - -550.4
     - 25.8
     - 0.51
     - 0.33
   * - -0.4
     - sf
     - 61
     - -556.7
     - 14.3
     - 0.44
     - 0.57
   * - -0.4
     - fs
     - 61
     - -514.5
     - 27.7
     - 0.54
     - 0.55
   * - -0.4
     - ss, passives low, 1.62 V, -40 C
     - 61
     - -516.4
     - 70.2
     - 0.58
     - 0.37
   * - -0.4
     - ff, passives high, 1.98 V, 85 C
     - 61
     - -540.7
     - 17.7
     - 0.47
     - 0.77

Every run converged within 300 uV, and the plate stayed inside the rails. The slow corner with the plus skew now ends at code 66 with 13.1 uV, where the old timing ended at 65 with 135.8 uV (failure 20). The four runs whose code moved by one against the earlier table (tt and fs with the plus skew, slow and ss with passives low with the minus skew) end with 68 to 92 uV before chopping, and ended with 75 to 101 uV at their old codes, so in each the offset lies near half a step from both codes and the last trial lay close to its threshold.

Skewed pair
-----------

A copy of the core at commit e14f732 with an 8 mV source in series with the gate of one side of the pair ran the mismatch bench (schematic, tt, 1.62 V, samples 1 and 2, -40 and 85 C). Every run converged. At -40 C the codes were 7 to 11, the pre-chop offsets 20 to 42 uV and the residual offsets 2.7 to 6.0 uV. At 85 C the codes were 20 to 23, with pre-chop offsets of 63 to 100 uV. These codes put the trim step near 0.15 mV at -40 C and 0.19 mV at 85 C, and the cold range near +/-9.2 mV. The pre-trim figure saturates at about 3 mV in this bench, because out reaches the rail at a gain of 100.

Failures and fixes
------------------

1. **DC gain read 74 dB.** The bench reference has 20 ohm of source resistance and the divider returns to it, so ref, and inp through the 1 kohm bridge, move with out. The loop gain taken against inn alone was limited near 1/(20 ohm / 101 kohm). The open-loop gain is now taken against the true differential input, v(inp) - v(inn), and reads 119.6 dB at tt.
2. **Reference branch 32 mV below the replica.** The balance amplifier's ratioed devices had unequal widths (1.33 um against 6.67 um), and the narrow-width shift broke the ratio. Sense, replica and ratio devices are now equal units of 2.22/1, and dV is 1.1 mV at tt.
3. **No model for the first trim unit.** A 1/40 unit has no bin, because pfet_01v8 is binned up to l = 8. The unit is 2.5/8.
4. **Long runs too slow.** With every unit repeated as an instance, the supply bench took 290 s of CPU per ms. Multi-finger devices brought it to 130 s per ms.
5. **Wrong calibration decisions at 85 C.** The comparator's first cut decided wrongly with out near 5 mV. It was resized (pair 16/0.5, weak tail) and decides correctly from rail to rail at all three corners.
6. **Slow trials in calibration.** The Miller switch sat between Rz and out. With it open, the floating plate clamped on the switch junctions, and Cc loaded out1 again, so a trial worth about 200 uV took 93 us to cross ref, against the 50 us before the comparator evaluates. The switch is now on the out1 side, and in calibration the plate rests on a copy of the out1 level (an NMOS at the output device's current density). The same trial now crosses in 6 us.
7. **Pre-chop offset up to one step.** The search truncates, so one 85 C sample ended at 238 uV with the next code 54 uV below zero. The half-step shift recentres the result. The worst of 40 samples is now 178.8 uV.
8. **Residual offset of 17 uV in one sample.** The NMOS cascodes (20/1) sit after the demodulator. Their mismatch moves the folding-node voltage, and the current that this drives through the sinks and the pair is not chopped. The cascodes are now 80/2 and the same draw reads 6.0 uV. The worst of 40 samples is 12.6 uV against 25 uV, and the stretch row (5 uV) is still missed in 4 of them.
9. **Noise bench gave no figure.** A ``save`` line left ``.noise`` no data, and ``meas`` does not work on noise results. The bench now runs a single point at 100 kHz and reads it directly.
10. **Load margin 0.06 V at slow.** The PMOS cascode bias resistor (50 kohm) left the loads too little drop. It is now 59 kohm, and the slow margin is 0.10 V.
11. **Sink end dummies in LVS.** Dummies with source and drain on a fold node and the gate on vss are not dropped as shorted devices, so LVS found two extra NMOS. The sinks are drawn without end dummies.
12. **Metal 1 gap in the pair's ring.** The ring sides of the two abutted pair rows left a gap under 0.14 um where they met. A via stack covers the junction.
13. **Metal 1 area of the switch gates.** The unused gate contacts of the single-finger switches were under the 0.083 um2 minimum area. Their metal 1 is extended by 85 nm.
14. **Balance loop margin of 50.8 deg at fast.** The capacitor from the reference branch to the common gate split the poles, but its right-half-plane zero (load gm over 1 pF) sat near the 7 MHz crossover. A 10 kohm res_high_po in series moves the zero into the left half plane, and the margin is 69.9 deg at fast. It raised the ripple at tt from 1.087 to 1.162 mV pp (schematic, system bench).
15. **Miller plate below ground in calibration.** The hold sourced only 2 uA, so when out fell from the rail, Cc pulled the plate to -0.50 V and the open switch conducted. The NMOS follower now sources current, and the hold switches are 10 um wide. The hold costs 2 uA more.
16. **Wrong decisions with out near ground.** The first StrongARM took out and ref on its pair directly, behind a starved 1/1 tail. With out near ground both input devices ran in deep triode, the pair passed almost none of the input difference, and at fs calibration ended at code 80 with 2.9 mV of pre-chop offset. The static preamplifier and gain stage now take out and ref, and the StrongARM sees full-swing levels.
17. **Held decisions flipped at clock edges.** In the system bench at fs a resolved decision flipped as calclk rose, one of 40 mismatch samples ended at code 31 with 6.4 mV, and in the crossings the nominal circuit at ff, 1.62 V, 85 C ended at codes from 31 to 62 as the comparator and settings changed. In the comparator bench single decisions flipped at one corner or another as the integration settings changed. Each flip came inside one long time step across a logic transition, typically while the calclk Schmitt trigger switched (calclk near 0.87 V at ff, 1.62 V, 85 C, before the StrongARM's reset began at 1.05 V), and a resolved StrongARM or a held SR latch ended the step in its other state with nothing driving it. A rising set input drove the top device of its NAND stack, which can join the held output to the discharged middle node, so the set inputs now drive the bottom devices, which removed the flip in the 40-sample run. The other flips remained until the calibration benches set reltol to 1e-4 and chgtol to 0.1 fC (a small gate switches a few fC, under the default 10 fC) and capped the step at 100 ns. Gear integration, a tighter trtol, a decision window, a capacitor hold after the SR latch and bleeders on the StrongARM's drains were tried on the way and dropped, because each only moved the flips to other corners.
18. **StrongARM gates on unequal impedances.** A StrongARM fed from the preamplifier's high-impedance output and its diode node turned its own kickback into a difference that reached the size of a 0.5 mV input, and at slow its pair sat below threshold at the diode level (0.72 V), so decisions took 0.2 to 1.3 us. Two equal inverters now drive its gates from rail to rail.
19. **Calibration at fs ended at code 64 with -147 uV before chopping.** The half unit was one 1.25/8 finger, which carried 0.87 of a unit at tt and 0.90 at fs because of the narrow-width threshold shift, so the shift between the modes was nearly a whole step. A DC sweep of a test current out of fold_p in both modes at fs showed the modes 57.5 nA apart, exactly twice the half unit's current. The half unit is now two 2.5/8 unit fingers in series (0.55 of a unit at tt and fs), and the nominal mismatch bench at fs ends at code 63 with 11.5 uV.
20. **Slow trial after a run of drops.** In calibration the Miller branch is open, so stage 1 drives out1 as a bare high-impedance node. With out at the low rail for several trials, out1 sat near the top of its range, and a trial worth half a step (about 35 nA of net current at slow) took longer than the 50 us before evaluation to bring out back through ref, so the search could end one code low (``make skew``, slow, +0.4 mV, code 65 with 135.8 uV), and 2 of the 8 samples of ``model_agreement_mismatch`` ended one code below the model. Each trial now has about 99 us, and out1 is preset near its decision level at the start of each trial (Comparator, above). The ``trial`` bench shows a quarter-step trial after five trials at the other rail deciding correctly at every corner.
21. **Calibration that depended on the solver's step.** The SAR sampled the SR latch's held, undriven node at the calclk edge where the StrongARM reset and the DAC switched, and with ngspice's defaults and a 1 us step cap the nominal circuit at ff, 1.62 V, 85 C ended at code 55 with 1592 uV before chopping. The tight settings that hid it (reltol 1e-4, chgtol 0.1 fC, 100 ns steps) cost about four times the CPU. The comparator now evaluates from the rising edge and the SAR samples 0.5 to 1 us later, while the StrongARM drives dec, and the benches run at the defaults with a 1 us cap (Solver settings, below).
22. **Two SAR clock edges from one calclk edge.** The first cut of the SAR clock's delay used the narrow-hysteresis Schmitt trigger of the calclk input after its RC ramp. In mismatch samples 7 and 8 of the model bench at tt and 1.62 V, one step across the trigger's threshold left it half switched, and sar_clock rose at 120.43 and again at 120.59 us, so the synchronizer released one period early and the search started on the second edge. The ramp crosses the threshold slowly, so the delay stages' Schmitt triggers now have strong feedback (0.84/0.15 devices) and a wide hysteresis, and the same sample gives one edge per calclk edge. The calibration benches count the SAR clock's edges against the calclk edges (rows ``sar_clock_edges``, ``sar_clock_edges_mismatch`` and ``model_sar_clock_edges``).
23. **Stretch row missed in 16 of 40 samples.** The residual followed the unchopped offset U of the devices after CH2, about 1.2 times the size of U plus 0.3 uV sample by sample, and the NMOS cascodes gave 9.4 uV of U per mV of threshold difference at tt because the sinks' drain conductance at 0.29 V of VDS set the fold-node conductance. The pair and the sinks are now cascoded inside the CH2 envelope and the loads have more VDS (Residual after the demodulator, above, with the three attempts). The worst of the 40 samples is 4.23 uV.
24. **A SAR clock pulse made inside the delay's Schmitt trigger.** In CI's mismatch sample 9 at tt, 1.62 V and 27 C (commit fb0ecf9) sar_clock had an 18 ns pulse 0.42 us after a calclk edge, after calibration. The saved nodes showed the trigger's output jump from 0 to 1.29 V in one 35 ns step with the ramp at 0.87 V, 0.3 V above the trigger's falling threshold, and fall back within 18 ns. The ramp crossed the trigger's wide hysteresis (0.58 to 1.15 V) at about 1 V/us, so for about 0.5 us of every edge the trigger had two stable states, and one time step could end in either. The comparator alone, run 20 times at each method with different step sequences, gave extra edges in 12 of 20 runs at trapezoidal and 1 of 20 at gear, so gear was no cure. A long-channel inverter now reads the ramp and a second inverter sharpens its edge before the trigger, which gave 0 of 20 at both methods, and the same deck of sample 9 gives one edge per calclk edge at code 66. The delays moved by under 150 ns and stay in their ranges (sar_delay_ns 627, 822 and 506 ns at tt, slow and fast). Longer resistors to move the fast corner further from the lower ends of its ranges lost four held decisions at slow, in the step where evaluation ended and the SR latch let go, the held-latch hazard of failure 17, so the lengths stay. ``benches/methods.sh`` with 2 samples at -40, 27 and 85 C and the nominal circuit at both methods (18 runs, on the circuit of commit 0fd79b4) gave 0 extra clock edges, 0 decision flips and the same code at both methods in every run. The full run, 63 runs at each method over the 40 samples of the mismatch rows, the same 20 samples at 27 C and the nominal circuit, gave the same (Integration method, above).
25. **A held decision lost at one crossing, with the step.** In ``make crossings`` (circuit of commit 0fd79b4) the comparator bench at ss, passives low, 1.62 V, -40 C counted 2 lost held decisions, at the evaluations of 200 and 500 us. In that run, whose steps are at most 10 ns, evaluate fell, reset rose, latch_below fell and won_below_n rose inside one step 70 ns after the SAR's edge, and the SR latch ended with dec high while out stayed 277 mV below ref. The same bench run to 206 us in 1 ns steps kept dec low through the release and up to the next evaluation. The set input's release and the StrongARM's reset are one gate apart, so a step that spans both leaves the latch's state to the solver. The SAR has sampled dec 70 ns earlier, so no code changes, and the five CI corners count none. Not mended yet: the set inputs should be released several gate delays before the reset (for example by gating them with a phase that ends ahead of evaluate), and the bench should then show no lost decision at 10 ns and 1 ns steps at every crossing.
