Design failures
===============

Each failure met while the design was built, with its cause and the fix.
Figures are from the schematic at the corner named, by `signoff sim` of the
block's bench or by ngspice runs of scratch copies of that bench with the
corner's header, unless a note says the Gm core was extracted. Only those
under Loop model are from the model.

Bias generator
--------------

Start-up pull-up current
   A single long PMOS pull-up (W = 0.42, L = 20) drew 0.54 uA, and it fails
   the BSIM parameter check at ss (Pclm not positive); L = 100 is outside the
   kit's model bins. A stack of eight W = 1, L = 20 devices draws 0.13 uA at
   tt.

Slow start at ss_cold
   The start-up stack's power-down switch sat at its vdd end, so the stack's
   gate capacitance (about 1 pF) discharged in power-down and the core took
   2.7 us to start after pd fell (start_us 5.42 us). The switch was moved to
   the start-up node's end; the stack stays charged and the core starts within
   0.1 us (start_us 3.95 us at ss_cold).

vmid step after the boost
   The boost divider's switches had unequal on-resistance (two W = 4 PMOS
   against one W = 2 NMOS), so vmid stepped by 14 mV at ss_cold when the boost
   ended. Wider switches (W = 10 PMOS, W = 4 NMOS) leave 3 mV.

Feedback DAC
------------

Unit charge low
   A 6.5 um square MIM gave C_u,eff = 91.7 fF with the switches' junctions
   and the wire estimate. A 6.8 um square gave 99.86 fF at tt in the dump
   window, and the 6.79 um square of the unit now drawn gives 100.21 fF at tt
   over a whole sample.

Span low at ff_hot from dump-gate leakage
   The span was 43.4% FS at ff_hot against 56% from the scaling. The
   low-Vt PMOS dump gates leaked 215 nA each (0.99 V across them) while their
   plate held vdd in periods 8 to 14, about 73 fC a unit, 29% of a code step,
   so C_u,eff over a whole sample was 117.7 fF against 84.0 fF in the dump
   window. The dump-window bench could not see it, and the first reading
   blamed the integrator. The PMOS dump gates are now regular-Vt (1 pA off),
   and dac_charge counts whole samples. The whole circuit reads 56.25% FS at
   ff_hot; the other corners moved by 0.1% FS or less. T-switches were
   considered and not used: four more devices a unit, a vmid port, twice the
   series resistance, and a plate left at vdd in period 14 would still drain
   charge into vmid.

Incomplete dump at ss_cold
   With a regular-Vt PMOS and the 0.42 um low-Vt NMOS, the plate stopped
   38.7 mV above the integrating node at ss_cold (2.4% of a code step), since
   at 1.62 V and -20 C the PMOS is cut off near vmid. The NMOS is now 1.0 um
   wide, which leaves 3e-6% of a step.

Dump-gate leakage after the 1.4 scaling
   With C_u,eff raised to 140 fF and every switch 1.4 times wider, the
   low-Vt dump NMOS of one 1.4 um finger fell into the kit's model bin for 1
   to 3 um, which leaks more per width when off: 0.044% of a code step at
   ff_hot against 0.024% before. Two fingers of 0.7 um stay in the narrow
   bin and leak 0.016%.

Unit charge from meas integ
   Integrating the unit's branch current with meas integ moved its charge by
   up to 1.5% with the time step (170.0 against 172.5 fC). dac_charge now
   mirrors the current into a 1 pF meter that the simulator integrates, which
   holds within 0.06% from a 0.1 to a 1 ns step.

Gm-C front end
--------------

Gm cell not settled at the integrators' release
   After power-down the Gm cell's source node was 57% off its final value
   when the integrators were released after 8 samples (wake_gm at tt, 61% in
   the whole circuit), and the cascode gate vcn took about 12 us to settle.
   The resistor-set levels (vcn, vbc, vpc and the shunt gates) step down when
   the boost ends, and the shunt gate is pulled down only by the input
   device's 1 uA, so sp collapses and rings. Leaving ib_gm out of the boost
   was worse (80 to 93% at release), a boost of 1.5 times was worse, and a
   1.5 uA pull-up with a 2.5 uA sink on the auxiliary amplifier settled it
   but raised the front end's noise at ss_hot from 22.3 to 26.9 uVrms. Kept:
   eight units on the vbp reference, the vcn reference at four times its
   current, ib_gm at three times its current during the boost, and the
   integrators released after 12 samples. wake_gm then reads 0.14 to 1.65%
   at release over the four corners (ss_cold settles 0.1 us before release);
   the whole circuit at tt and ss_cold still reads more (see README, Results).

Gm cell in a second excursion at release in the whole circuit
   dc_transfer reads the Gm cell's nodes 11.4% (tt) to 22.9% (ss_cold) off
   their running values at release. A 22-sample run of the whole circuit at
   tt and +200 mV (the dc_transfer deck with more nodes saved, kit cells as
   schematics, gm_core extracted) and the same nodes in wake_gm at tt show
   the cause. The shunt gates carry about 13 pF (the shunt device and its
   copy, 800 um^2 each) and, once the boost ends at 3.2 us, fall from 1.3 V
   at about 0.2 V/us, driven by the auxiliary amplifier's sink less its
   pull-up. Until they arrive, the output copies sink more than the cmfb
   loads can source, and the integrating node's common mode falls to 0.27 V
   (0.22 V in wake_gm). In the whole circuit that node recovers from 6.4 to
   7.0 us, its first step at a quantizer sampling phase, about 1.5 us
   earlier than in wake_gm, and overshoots to 1.18 V. The shunt gate on the
   +200 mV side, which has 0.12 V further to fall than at wake_gm's zero
   input, undershoots its running level by 0.16 V at 7.6 us. Its source node
   then overshoots, the input device's drain leaves regulation (1.15 V
   against 0.30 V) from 7.8 to 9.5 us, and the gate climbs back on the 0.5
   uA pull-up, so the cell is in this second excursion at release (9.48 us).
   Attempt five held vmid on its boost divider until release (vmid then
   0.897 V at release against 0.834 V): the excursion was the same within 3
   mV, so vmid is not the cause. Attempt six, in a scratch copy of wake_gm
   at +/-200 mV and tt (gm_core extracted, the other blocks schematics),
   switched three, four or five of the eight vbp reference units off during
   the boost, so that the current sources and pull-ups ran at 1.9, 1.5 or
   1.1 times while the sinks ran at three: the shunt gates still reached
   1.26 to 1.29 V by the boost's end, and the error at release was 0.58,
   0.62 and 1.15% against 0.65%. During the boost the input device's drain
   sits at the folded cascode's gate level (both 1.43 V at 2 us in the whole
   circuit), so the cascode is off and the gates rise on the pull-up alone,
   whatever the ratio. What remains is the shunt gates' slewing: a preset of
   the shunt gates from a replica during the boost, or a clamp that keeps
   them near their running level, needs new devices and ports in the drawn
   core; more standing current in the auxiliary amplifier cost 4.6 uVrms of
   noise at ss_hot (the note above). The wake-up row holds with 2.7 us to
   spare, and the item stays in signoff/pending (gm_wake_whole_circuit).

Common-mode loop with the integrating node alone
   stab_cmfb held the feedback DAC's stand-ins (15 units of 100 fF) and the
   quantizer's top plates (0.43 pF) on each side of the integrating node at
   all times and read 48.9 degrees at ff_hot. The floating C_INT carries no
   common mode, and the units are on the node only while dumping (periods 15
   and 0) and the top plates only while sampling (periods 0 to 3), so for
   eleven periods of each sample the loop saw Xcgnd's 0.5 pF and about 0.1 pF
   of detached switches and wires a side (95 fF at tt, model_caps less the
   integrator alone). There its phase margin was 20.0 degrees at 1.42 MHz at
   ff_hot, 23.8 at tt, 26.5 at ss_hot and 28.0 at ss_cold. The
   common-mode capacitance was moved onto the node: Xcgnd is 2.4 pF a side
   and the four floating units 1.26 pF each, so that the differential node
   capacitance holds (c_node_ff 12.676 pF at tt before and after). That
   alone gave 49.6 degrees at ff_hot with the node alone. The sense pair's
   degeneration went from 200 to 300 kOhm, which lowers the crossover further
   below the pole of the load gates and costs 2 dB of the loop's 57.6 dB at
   ff_hot, with no change to the cmfb's current or noise (6.12 uVrms of the
   front end at ss_hot). stab_cmfb now runs the four load states of a
   sample, the node alone, samp, dump and both (period 0), and pm_deg is the
   worst: 54.8 degrees at ff_hot, 59.8 at tt, 63.1 at ss_hot and 64.9 at
   ss_cold, each with the node alone (`signoff sim` of stab_cmfb, gm_core
   extracted). wake_gm keeps its stand-ins on the node throughout as well,
   and with the larger Xcgnd its release error reads 7.86% at ss_cold and
   2.15% at ss_hot, against 1.65% and 0.47% before. In a scratch copy of
   wake_gm with the stand-ins switched by the phases, ss_cold reads 7.86%
   before the change and 6.70% after, so the block bench's margin came from
   the loads held on the node, and the shunt gates' slewing after the boost
   (the note above) sets the error either way. The whole circuit reads
   21.98% before and 22.58% after at ss_cold (`signoff sim` of dc_point).
   A scan of Xcgnd gave 1.37% at 0.5 pF a side and 3.9% at 1.0 pF in
   wake_gm at ss_cold, while the loop needs about 2 pF with the node alone,
   and the sense pair's degeneration alone reached only 40 degrees at
   1 MOhm. After the front end's 1.4 scaling (3.36 pF a side, the sensing
   side scaled with the loads) stab_cmfb reads 54.5 degrees at ff_hot and
   wake_gm 7.41% at ss_cold and 3.23% at ss_hot, so gm_wake_settling stands
   in signoff/pending until the Gm cell regulates through the boost.

Active power averaged while the front end settled
   The power bench averaged the supply over the four samples after the
   integrators' release (samples 12 to 15 after pd falls), while the Gm
   cell's nodes are still 11% off their running values (the note above). A
   36-sample record of the same deck averaged over the four after ready rises
   (samples 32 to 35) read 88.442 uW at tt against 89.334 uW in the old window
   (ngspice run of the deck that `signoff sim` wrote at commit 95857bb,
   2026-12-21, 3747 CPU s on the shared machine of the Simulation cost notes,
   against 1715 s for 16 samples). In the fresh-clone run of commit 847aa3c
   that record ran for 72 minutes of wall time, started 39 minutes into the
   run, and took the spec group to 110 of CI's 120 minutes, so it was not
   kept.

   The bench now runs two records side by side. The mapped logic on kit cells
   runs the 16 samples as before, with the logic on its own supply branch, and
   gives the whole supply and the logic's share over samples 12 to 15. The
   same circuit with the logic in d_cosim runs 48 samples, about a third of
   the CPU time, and gives the analog part's supply over samples 12 to 15 and
   over the 16 samples after ready (32 to 47). The active power is the first
   record's total moved by the second's change between its two windows. The
   logic's own current depends little on the codes, since every unit's up or
   dn line toggles in every sample whatever the code, so only the analog part
   is taken in the later window. In the first run of the new bench (`signoff
   sim signoff/eupnix.toml power --corner tt`, 2026-12-21, before commit of the
   change, gm_core and kit cells extracted, 2523 CPU s) both records gave the
   codes 8, 12, 9, 12 in samples 12 to 15, and the d_cosim record's analog
   part read 1.24 uW under the mapped one's (57.67 against 58.91 uW). The two
   records differ only in what drives the kit-cell switch drivers (kit gates,
   or bridges with 0.3 ns edges from ideal sources), so the offset is that
   drive's, and it cancels in the change. A copy of the
   d_cosim deck that printed every sample's analog power (samples 8 to 47,
   ngspice run with that run's cells)
   showed no settling trend: the samples spread by 0.45 uW rms after sample
   11, 57.67 uW over samples 12 to 15 against 57.70 over 32 to 47. So the
   0.89 uW between the two windows of the 36-sample record is not the front
   end's settling. That record does not separate the logic from the analog
   part, and over four samples each window carries the codes' spread. With
   the window of 16 samples after ready the bench read 89.364 uW at tt, the
   mapped record's 89.338 uW moved by +0.026 uW (`signoff sim
   signoff/eupnix.toml power --corner tt`, 2026-12-21, 2660 CPU s on this
   machine with little else running).

Common-mode offset of 30 to 50 mV
   The cmfb mirror units had different widths, which fall in different model
   bins, and their tail drains sat at different voltages. Equal unit devices
   and a drain resistor on the reference branch removed the offset.

No model for a long NMOS
   An nfet_01v8 of L = 28 um has no model bin (the longest is 20 um); ngspice
   stops with no valid model name. Devices are kept at L = 20 um or less.

False Gm deviation from solver tolerances
   With ngspice's default tolerances some points of the DC sweep fell back to
   gmin stepping, which left about 15 pA of noise in the differentiated output
   current, so gm_dev_pct read 0.56% with mismatch. The Gm decks set
   reltol = 1e-6, vntol = 1e-9 and itl2 = 500.

Gm flatness limited by the mirror cascode
   A 1 mV offset on the mirror cascode cost 0.03% of Gm flatness. The cascode
   is now 24/4, and the mirror devices run in weak inversion at 2.5 uA with
   400 um^2 each.

Gm deviation of 1.1% at ss_cold
   The source-node current source was left with 0.18 V. L = 8 units, a
   degeneration drop of 0.12 V instead of 0.2 V and wider input fingers fixed
   it.

Gm deviation of 2.0% at ff_hot
   Every bias level was a current-times-resistor drop, which rises by about
   18% from tt to ff_hot, while the source node at the low end of the sweep
   falls from 0.80 to 0.62 V with the input device's smaller gate-source drop.
   The input device was left with 0.11 V and the shunt cascode with 45 mV.
   The unit sinks now drop 0.15 V instead of 0.25 V, the input drains sit at
   0.30 V instead of 0.42 V, the shunt and mirror degeneration is 75 kOhm
   instead of 100 kOhm and their cascode level 0.46 V instead of 0.52 V
   (gm_dev_pct 0.029% at ff_hot). Lowering the drain level alone first pushed
   the sinks into triode, and the folded-cascode devices' flicker then raised
   the noise to 30 uVrms at ss_hot. The fix costs noise margin: 24.2 uVrms at
   ss_hot, against 21.8 before.

Larger folded cascodes
   Folded-cascode devices of W = 16, L = 4, tried against their flicker, cost
   phase margin (stab_gm 43.0 degrees at ff_hot) and were not kept.

Noise against linearity at ss_hot
   Sizing the front end for a whole noise estimate of 22 uVrms at ss_hot was
   tried in several steps, each measured with gm_lin and stab_gm at the four
   corners. Raising the source current sources' degeneration from 0.12 to
   0.17 V left them 0.12 V above saturation at ss_cold and gave gm_alone
   0.34%. Raising the shunt and mirror degeneration from 75 to 90 kOhm gave
   gm_lin 0.42% at ff_hot through the shunt cascode. Raising the input drains
   from 0.30 to 0.35 V gave 0.17% at ff_hot. Input devices of W = 80 gave
   0.104% at ff_hot for 0.14 uVrms less noise. Halving the input current
   raised the noise from 22.0 to 23.6 uVrms, because the loop refers the sink
   and x-node source noise to the input by 1 + 2/(gm_in R_S). cmfb loads
   dropping 0.35 V cost stab_cmfb (47.6 degrees at ff_hot). What was kept:
   nmos bias units of W = 8, L = 16 at 0.19 V, shunt and mirror devices of
   W = 80, L = 10, folded cascodes of W = 8, L = 2 and cmfb loads at 0.3 V,
   which give 22.62 uVrms at ss_hot with the core extracted, against the 22
   uVrms aimed at for a 10% margin under the 25 uVrms limit.

Slower wake-up from larger bias units
   Nmos bias units of W = 10, L = 20 settled the shunt gates and source nodes
   within 2 mV only 17.6 us after pd fell at ss_cold, against 12.3 us before.
   W = 8, L = 16 keeps most of the noise gain (14.3 us).

Bias lines slow after the 1.4 scaling
   With every device of the Gm core 1.4 times wider and gm_bias unchanged,
   wake_gm on the extracted core read 3.48% at ss_cold (the shunt gates) and
   2.94% at ss_hot (vcn), against 1.65% and 0.47% before. The vbp reference
   and the vcn source branch now run 1.4 times wider at 1.4 times their
   current, which gives 0.38% at ss_cold and 1.71% at ss_hot. Scaling the vbc
   and vpc branches as well gave 2.07% at ss_hot and was not kept. At ss_hot
   vcn is still the last node to settle, because the output common mode
   recovers from its dip about 0.4 us later than before: the cmfb's loads
   went from five to seven units while its sensing side kept its current.

Magic's rules on the kit's own resistor
   Magic's P+poly.1a flags the generator's 5.73 um wide resistor at
   l = 0.5 um, so the probe links are 1 um long. The generator's snake
   resistor extracted 0.8% short of its segments and carried no metal on its
   contacts; R_S is drawn as series stripes instead, which LVS merges.

Magic refused a cell placed on another
   A new use placed exactly on an existing use of the same generated cell
   keeps an empty name ("Cell identifier not changed"). The script creates
   each device away from the layout and then moves it into place.

Quantizer
---------

Residue not settled at ss_cold
   The mid-rail switches were regular-Vt devices. At 1.62 V the PMOS is off
   and the NMOS barely on, so sampling, top-plate reset and residue sharing did
   not settle (residue_gain 0.31 at ss_cold). Low-Vt transmission gates
   (nfet_01v8_lvt, pfet_01v8_lvt at L = 0.35) fixed it.

LSB not ratiometric across capacitor corners
   The attenuating capacitor was one large MIM while the units are small. The
   kit's MIM edge tolerance and perimeter term move them differently (+30% on
   the unit, +13% on the large capacitor at cap high), so the LSB read 25.5 mV
   at ss_cold instead of 22.5 mV. Every capacitor of the quantizer is now built
   from the one unit.

Comparator weights following the common mode
   The residue integrator's output sat at 0.65 V at ss_cold against 0.81 V on
   the top plates, which gave the residue pair less than half the weight of
   the CDAC pair. Low-Vt input pairs on their own current-limited feet, and the
   OTA's trip point raised to 0.945 V at tt, restored it.

Power-down leakage of short PMOS devices
   Regular pfet_01v8 devices at L = 0.15 leak about 57 nA/um at ff_hot in the
   kit's model; the quantizer drew 356 nA in power-down. Every regular PMOS of
   the block is now 0.25 um long (1.8 nA).

Residue integrator common mode
   Each integrate phase, about 3.5 fF of parasitic capacitance on the C_RS
   plates pulls the residue OTA's input toward the top plates' common mode,
   and the inverter OTA of the first cut had nothing that held its own. Over
   24 samples its output common mode moved from 0.938 to 0.974 V at tt and
   from 0.661 to 0.623 V at ss_cold, still moving. A first fix (attempt 1),
   current-fed rails with a switched-capacitor loop referenced to vmid, cost
   OTA gain, residue gain and power and was not taken. The inverters now run
   between current-fed rails, and two sense pairs compare the outputs with
   vmid and feed the top rail through a mirror. The residue bench reads a
   drift of 0.07 mV a sample or less, a level within 8.7 mV of the top
   plates and a residue gain of 0.982 to 1.004 over the four corners.

Starved rails in the common-mode loop
   A single W = 1, L = 8 sense tail gave 1/25 of the bias diode's current
   instead of 1/8, and one W = 8 PMOS mirrored only 2.5 times a W = 1 diode,
   through the kit's width term. The rail fell to 0.48 V and the tail went
   into triode. Four W = 1, L = 2 units in series make each tail, and the
   rail source is eleven unit devices.

Low-Vt PMOS with its bulk on the rail
   With the gm PMOS bulk on its floating source rail, vsg (here also vsd)
   was 0.14 V at ff_hot and the loop gain fell to 8.1 dB. The bulk is on vdd
   and L = 2.

Common-mode loop phase margin
   With the first cut's common-mode loads kept, the loop gain was 24 dB and
   the phase margin 29 degrees at tt. The loads were removed and each rail
   got 0.2 pF.

Quantizer noise counted nowhere
   Row (1) held the front end, the feedback DAC and the sampling kT/C, but not
   the quantizer's own sampled noise, which the noise-shaping SAR does not
   shape. noise.sp now holds a copy of nssar in its sampling, sharing and
   integrate states. As first built (C_RS of 36 units, C_INT,SAR of 48, OTA
   at 1 uA) the quantizer's part was 10.13 uVrms at tt and 13.50 at ss_hot,
   and the whole estimate 21.76 and 26.35 uVrms (`signoff sim` of noise on a
   copy of the landed netlists, schematic, gm_core extracted). A first count
   took the residue integrator's whole output noise in the integrate state
   (595 uV at tt), which is mostly the OTA's broadband noise and not the
   charge that the integrator keeps; the kept charge is what the residue
   capacitor holds as the integrate switches open, and the next sample's
   sharing returns 60% of it.

Larger residue capacitors and the OTA's start
   C_RS three times (108 units) and C_INT,SAR 84 units bring the quantizer's
   part to 7.82 uVrms at tt and 10.10 at ss_hot. With the OTA doubled to
   2 uA alone, the residue gain fell to 0.93 at ss_cold, since the sharing and
   integrate switches met three times the capacitance; they are three times
   wider now (0.98 to 1.02 over the corners). Twice the rail current
   discharged the tail rail faster after pd, so its common mode was still
   falling at the first strobe of sample 0 and the residue bench's 1 mV
   decision went metastable at ff_hot. Halving the tail rail's capacitor
   moved the same fault to tt and ss_hot and cost the common-mode loop 37
   degrees at ff_hot (50.9 against 87.5). Both rail capacitors are now doubled with the
   current, which keeps the loop's time constants and start as before (95
   to 99 degrees, every decision right at every corner).

Residue OTA at 1.5 uA
   To bring active power toward 100 uW at tt, the residue OTA's tail was
   cut from 2 to 1.5 uA with the rail source at eight units. The residue
   gain fell to 0.93 at ss_cold and ss_hot, and the 1 mV decision of sample
   0 went metastable at tt and ff_hot (`signoff sim` of residue at each
   corner), so the OTA stays at 2 uA.

Control logic in the simulator
------------------------------

Outputs scrambled through d_cosim
   The d_cosim shim tests each output bit with a 32-bit shift, so bits above 31
   of a 48-bit output vector came out wrong, and it takes the first node of a
   list as the vector's MSB. The wrapper now drives two 24-bit vectors in the
   deck's order, and the build checks the order that vlnggen wrote.

Unit selection larger than needed
   The data-weighted averaging first mapped to 350 kit cells as a modulo-15
   subtraction for each unit, 263 as a rotated thermometer and 226 as the
   exclusive-or of two thermometers. Each unit now compares its index with
   the pointer and with the pointer's next value, which maps to 221 cells
   (142 before the rotation).

Logic flow
----------

Delay cells on the ports
   The flow buffered every port with a delay cell (clkdlybuf4s15_1), which put
   4.2 ns on the comparator strobe and left 0.14 ns of setup slack. The port
   buffers are now buf_2 (BUFFER_PORTS_ARGS).

Clock tree padded with delay buffers
   The tree builder balanced the two clock gates with 11 to 13 delay buffers,
   25 clock buffers for 29 registers. A derate of zero on the delay buffers
   did not stop it; building the tree with no insertion delay and clkbuf_4
   leaves 6 buffers, and the hold repair adds 5.

Equivalence check on the latch gate
   The flow's equivalence check reads the kit's Liberty, in which dlclkp has
   no function, and stops with "Reading sources failed". It is off.

Fanout count crash
   OpenROAD's max_fanout_violation_count crashes in a fresh session unless a
   report_check_types has run first, so flow/figures.tcl runs one.

Power strap at the core's edge
   On a larger trial netlist a power strap fell on the core's edge beside
   metal3 pins, and detailed routing took 7.5 minutes and 25 iterations. A
   core margin of 4 um brought it back to about a minute.

Simulation cost
---------------

Logic on kit cells too slow to simulate
   The mapped logic (141 cells) cost 75 to 100 CPU seconds a sample in
   ngspice on the Sparse solver, and the whole circuit with the logic in
   d_cosim about 9 to 17 s a sample, against 2 to 8 s in the plan. The global
   reltol of 1e-4, which doubled the cost, was dropped, every transient deck
   now sets KLU, and pdown runs two samples with the clock and two after it
   stops (233 CPU s a run at tt, against 432 s for four and four, with
   ipd_ua 0.3206 against 0.3204).

CI over its CPU budget; looser time-step control rejected
   A CI run took 418 CPU minutes against 240, about 290 of them in
   dc_transfer's eight runs of 145 samples (276.5 and 210 on the machine of
   the later CI run of commit e74f6bf). Any XSPICE device makes ngspice
   lower trtol to 1; ``set xtrtol=7`` in the deck's control block undoes
   that. dc_transfer was run at each corner with and without it
   (``signoff sim signoff/eupnix.toml dc_transfer --corner C``, kit cells as
   schematics, gm_core extracted, 2026-12-20, the circuit of commit
   bc0c615; sixteen ngspice runs at once on 8 cores). It cut the cost a
   sample by 1.31 to 1.43 times, but moved a mean code by more than 0.01
   code, the most that the option was allowed to move it, at three corners,
   and at ff_hot the -200 mV run fell into a burst of codes 1 to 6 around
   sample 90 that held the 16-sample average outside its band, so wake_us
   read 85.6 us against the 25 us limit:

   ======= ============= =============== =========== ==============
   corner  mean_code_0   mean_code_1     wake_us     CPU s a sample
   ======= ============= =============== =========== ==============
   tt      3.7422/3.7500 11.3594/11.3750 21.52/22.30 10.35/7.68
   ss_cold 4.2188/4.2188 10.8906/10.9141 22.30/22.30 10.56/7.36
   ss_hot  4.3906/4.3906 10.7266/10.7266 21.52/22.30 10.15/7.43
   ff_hot  3.0625/3.0781 12.0547/12.0469 22.30/85.58 10.25/7.82
   ======= ============= =============== =========== ==============

   (default/xtrtol = 7; one code in one of the 128 averaged samples moves a
   mean by 0.0078.) Whether such a burst belongs to the loop itself, whose
   mean code there is 3.06 of 15, or to the looser step is not decided; the
   model is to be run at that point. The decks keep ngspice's default. The spans without it
   are within 0.01% FS of the last whole signoff run's, where the kit cells
   ran from their extracted layout. This was the third recorded attempt on
   the budget, after KLU and after the shorter dc_transfer and pdown;
   ci_duration stays in signoff/pending.

Merged capacitor units with too much mismatch
   The kit's cap_mim_m3_1 in the models that signoff loads takes mult, not
   mf: an instance of 124 units with m = mf = 124 had the right capacitance
   but about 11 times the mismatch of 124 separate units over 30 seeds
   (1.42 fF against 0.131 fF). Units that always switch together are one
   instance with m = mult = N (0.144 fF over the same seeds).

Residue bench held at a fixed 0.1 ns step
   The residue bench took 95 to 140 CPU s a run at its 0.1 ns step, which
   ngspice also used as the largest step, and was most of each run of the
   model's block benches. It was run at the four corners with that step,
   with a 0.05 ns step as the reference, and with ``.option trtol=1`` and
   steps of up to 1 ns (``tran 0.1n 4687.5n 0 1n``). The last ran 4.5 to 6
   times faster than the 0.1 ns step, read residue_gain within 0.19% of the
   reference at every corner (the 0.1 ns step was up to 0.21% off), and
   gave the same decisions and lsb_mv. cmp_delay_ns read up to 5% shorter
   and power_uw 1.7% higher at ff_hot; no row reads either. The bench now
   runs at trtol = 1 with steps of up to 1 ns. Runs: ``signoff sim
   signoff/eupnix.toml residue --corner C`` at each corner on the circuit
   of commit 2e3a2f2 (2026-12-20), then ngspice runs of the run.sp it
   wrote with the step alone changed, three at a time on the shared
   8-core machine. Gain is residue_gain, drift the common mode's drift in
   mV a sample, cm off its offset from the top plates in mV, and failed
   the comparator checks that failed:

   ======= ============= ====== ======== ====== ====== ====== ======== ======== ====== =====
   corner  step          gain   vs ref % lsb_mv drift  cm off delay ns power uW failed CPU s
   ======= ============= ====== ======== ====== ====== ====== ======== ======== ====== =====
   tt      0.05 ns       0.9985 ref      25.109 +0.020 -0.42  4.03     4.92     0      238
           0.1 ns        0.9963 -0.21    25.109 -0.004 -0.55  4.03     4.92     0      126
           trtol 1, 1 ns 0.9980 -0.05    25.109 +0.017 -0.43  3.92     4.93     0      21
   ss_cold 0.05 ns       0.9835 ref      22.744 -0.069 -7.93  7.18     3.46     0      241
           0.1 ns        0.9815 -0.20    22.744 -0.073 -7.93  7.21     3.46     0      140
           trtol 1, 1 ns 0.9836 +0.01    22.744 -0.069 -7.92  6.81     3.45     0      23
   ss_hot  0.05 ns       0.9866 ref      22.741 +0.007 +0.26  4.71     4.34     0      233
           0.1 ns        0.9865 -0.01    22.740 +0.005 +0.24  4.72     4.34     0      101
           trtol 1, 1 ns 0.9866 +0.00    22.741 +0.010 +0.26  4.65     4.34     0      21
   ff_hot  0.05 ns       1.0043 ref      27.376 -0.006 +8.96  2.49     7.31     0      229
           0.1 ns        1.0026 -0.17    27.376 -0.015 +8.70  2.48     7.34     0      95
           trtol 1, 1 ns 1.0062 +0.19    27.376 +0.002 +8.81  2.37     7.44     0      23
   ======= ============= ====== ======== ====== ====== ====== ======== ======== ====== =====

Coarser steps in the comparator's ramps rejected
   model_cdac, with the residue weight's second ramp, took 63 CPU s at tt
   against 25 s before. In its first form, with ramps of +/-48 mV in
   1.43 mV steps, steps of up to 1 ns cut that to 50 s and of up to 2 ns to
   46 s, but the comparator's decisions moved: at 2 ns the first ramp's
   trip moved by four of its steps and offset_mv read 5.7 mV against
   -0.10 mV, and trtol = 1 with 2 ns steps read 3.4 mV. The bench's 0.5 ns
   step gave the same trips as a 0.25 ns step, and stays (ngspice runs of
   the bench at tt with the corner header and cells of the residue runs
   above, three at a time on the shared machine).

Analog clock in the co-simulated decks
   In dc_transfer the analog clk node fed only the bridge into the
   behavioural logic, and the clock source's four corners forced about 25
   time points into every clock period, idle or not. The logic's clock is
   now a d_source whose edges dc_transfer.py writes (clock.txt), at the
   times that the old source crossed half the supply plus the bridge's
   delay, straight into d_cosim; pd and cmp stay analog. dc_transfer was
   run at the four corners with the old clock (commit 2e3a2f2) and the new
   one (commit 39f4bd8, the same circuit), ``signoff sim
   signoff/eupnix.toml dc_transfer --corner C``, 2026-12-20 and 21, gm_core
   extracted, kit cells from their netlist, the other blocks as schematics:

   ======= ================= ================= ============= ==============
   corner  mean_code_0       mean_code_1       wake_us       CPU s a sample
   ======= ================= ================= ============= ==============
   tt      3.7422 / 3.7500   11.3672 / 11.3672 21.52 / 22.30 14.07 / 12.57
   ss_cold 4.2109 / 4.2109   10.9141 / 10.9062 22.30 / 23.08 14.34 / 12.29
   ss_hot  4.3906 / 4.3906   10.7266 / 10.7266 21.52 / 22.30 13.72 / 11.54
   ff_hot  3.0625 / 3.0625   12.0547 / 12.0547 22.30 / 22.30 13.51 / 11.87
   ======= ================= ================= ============= ==============

   (old / new.) Every mean code is within one code in 128 (0.0078) and
   every wake_us within one sample, though the new clock reads one sample
   later at three corners, so the wake-up row keeps 1.9 us of its margin
   instead of 2.7 us. model_error_pct_fs did not move. Both sets ran
   eight at a time beside other simulations on the 8-core machine, at
   different loads, so the CPU times are a rough guide. The same two decks
   of dc_point at tt, run side by side, went 1.21 times as far in the same
   time. With the digital clock, ngspice warns "XSPICE time is behind
   vtime" a few times a sample, when it rejects a step after the logic has
   run to its end: the logic's outputs keep their times, because d_cosim
   schedules them from the logic's own time, and the codes above show no
   effect. The new clock is adopted.

Whole-circuit transient bound by its events, not by step control
   The deck of dc_point at tt (``signoff sim signoff/eupnix.toml dc_point
   --corner tt``, 2026-12-20 and 21, commit 39f4bd8, gm_core extracted, the
   kit cells from their netlist and the other blocks as schematics) was copied
   and rerun by hand with ngspice, 25 samples at +100 mV. It took 17,687 time
   points (13,365 accepted, 3,978 rejected) and 71,950 Newton iterations, and
   device loading was 77% of the analysis time. A sample after the
   integrators' release has 540 accepted points. The four decision periods
   hold 55% of them, 32.5% in the comparator's strobe half and 23% after the
   bit change on the rising edge. The comparator's current-limited feet make a
   decision slow (3.1 ns in the one traced), and its internal nodes (dp, dn,
   op, on, the feet and the latch) are still slewing by 200 to 400 mV for the
   next 17 ns, so each decision costs about 44 points. The other seven event
   periods hold 41% of the points and the five idle periods 3.7%. About 20% of
   the points are steps that ngspice may only double, from a few picoseconds
   after each breakpoint, so every change of a logic output costs 25 to 30
   points however little it moves. The kit's body-resistor network (rbodymod =
   1) makes 1,698 of the 3,261 equations.

   Each lever was tried alone on that deck. The count of Newton iterations is
   the figure, because it repeats exactly between runs of one deck, while the
   CPU time of two runs of the same deck on the shared machine differed by
   23%:

   ======================================== ========== ===============
   lever                                    iterations accepted points
   ======================================== ========== ===============
   none                                     71,950     13,365
   dac_bridge edges of 1 ns                 +9.9%      +5.8%
   dac_bridge edges of 0.1 ns               -2.9%      +0.4%
   maximum step 48.8 ns                     +0.7%      -2.3%
   method = gear                            +22.6%     +31.6%
   xmu = 0.45                               +1.7%      +0.1%
   abstol = 1e-10                           -0.5%      -0.1%
   d_cosim delay of 10 ns                   -4.3%      -7.1%
   delay of 10 ns and edges of 0.1 ns       -10.7%     -10.5%
   rbodymod = 0, scratch copy of the models -0.1%      -0.2%
   DAC drivers as linear sources, scratch   -2.0%      -2.1%
   ======================================== ========== ===============

   With the 48.8 ns step the logic's samples came 14 to 16 clock periods
   apart, so a step longer than half a clock period breaks the co-simulation's
   lockstep. Without the body network the deck has 1,563 equations. Without
   the 62 kit inverters of the DAC drivers it has 2,683, and the CPU time an
   iteration fell from 3.91 to 3.47 ms, which the machine's load can neither
   confirm nor rule out. Every lever changed at least one of the first 24
   codes, because samples 5 to 7, with the integrators held in reset and the
   node within 0.02 mV of zero, take codes (14, 3 and 13 in the reference)
   that the quantizer's own state decides. With every lever but the 48.8 ns
   step, the node voltages at the sampling instants after the release agreed
   within 0.03 mV (edges of 0.1 ns) to 0.6 mV (delay of 10 ns) until the first
   flipped code. A code flips wherever the quantizer's input lies within about
   0.1 mV of a threshold, and the trajectories then part by a code.

   No lever reached 1.15 times, so none is adopted and the full dc_transfer
   was not run. The best, a 10 ns delay with 0.1 ns edges, came to 1.12 times
   in iterations, and the 10 ns delay also shortens the comparator's decision
   window that the logic sees from 23.4 to 14.4 ns. The cost lies in the
   circuit: the comparator's slow decisions, the fifteen changes of the
   logic's outputs a sample, and the DAC drivers. This is the fifth recorded
   attempt on the budget, and ci_duration stays in signoff/pending.

Power-down windows longer than needed
   pdown averaged the supply over two samples with the clock running, from
   t = 0, so that its first period held the start from the operating point,
   and over the second of two samples after the clock stopped, at a 1 ns
   step (3.125 us). It now runs four warm-up periods, averages ipd_ua over
   the next eight whole periods (from one rising edge to the eighth after
   it), stops the clock, leaves out the next period and averages
   ipd_clock_stopped_ua over the four after it: 17 periods, 830 ns. The
   corners were run before (commit 2e3a2f2) and after (commit acb5037) with
   `signoff sim signoff/eupnix.toml pdown --corner C`, which runs the corner
   and the corner at 27 C, on 2026-12-20 and 2026-12-21 (gm_core and the kit
   cells extracted). The machine was shared with about 25 running
   simulations on 8 cores, so the CPU seconds of one ngspice run, read from
   the process, are above an idle machine's:

   ======= ================== ======================== ==================
   corner  ipd_ua             ipd_clock_stopped_ua     CPU s a run
           (corner)           (27 C)                   (corner, 27 C)
   ======= ================== ======================== ==================
   tt      0.32124/0.32101    0.0032749/0.0032834      280/92
   ss_cold 0.27911/0.27942    0.0020141/0.0020132      302, 310/95, 99
   ss_hot  0.28145/0.28161    0.0020141/0.0020132      296, 302/87, 102
   ff_hot  0.50097/0.50015    0.013796/0.013805        241, 242/94, 96
   ======= ================== ======================== ==================

   (before/after.) The largest change was 0.26%, in the clock-stopped
   current at tt, against the 0.5% allowed. ipd_ua at 27 C moved by 0.12%
   at the ss corners (0.28171 to 0.28205 uA) and by 0.14% at ff_hot (0.34156
   to 0.34107 uA). tt is at 27 C, so its two runs are one deck; its CPU
   seconds are from ngspice reruns of the two decks that `signoff sim` wrote,
   side by side on 2026-12-21, which gave the same figures (the runs by
   `signoff sim` took 107 and 98 s with the new windows). The old deck's runs
   at ss_hot and ff_hot were also ngspice runs: ss_hot's own run by `signoff
   sim` hit the bench's 30-minute limit on the loaded machine, and the
   ff_hot decks are the new run's header with the old body, which gives
   signoff's deck exactly at ss_cold.

Gm sweep falling back to gmin stepping
   gm_lin's DC sweep took about 830 Newton iterations a point (137,143 for its
   165 points at tt), because ngspice found 160 to 165 of the points by
   dynamic gmin stepping. The cause is the HSPICE compatibility that signoff's
   .spiceinit selects (ngbehavior = hsa). In that mode ngspice-45 solves every
   point of a DC sweep as a new operating point, from the junction guesses of
   its first iteration and limited by itl1, instead of continuing from the
   previous point under itl2. The guesses put 0.1 V from drain to source of
   each transistor as it is written, and Magic writes 44 of the core's 46
   transistors with drain and source the other way round from the schematic,
   so these start with the wrong polarity. From that start Newton's method
   does not reach the extracted core's solution, even with itl1 = 2000, and
   even reltol = 0.3 with vntol = 0.1 V left 13 of 17 points to gmin stepping.
   The earlier attempts on tolerances, itl2, gmin, pivoting and the sweep's
   steps could not help, because no point was ever started from the previous
   one and itl2 bounded only the gmin steps. The mode is fixed when the deck is
   read, so setting or clearing ngbehavior in the control block changes
   nothing.

   The cause shows in ngspice runs of gm_core alone with ideal bias levels, a
   17-point sweep of +/-10 mV at tt with the bench's tolerances (2026-12-21):

   ======================== =========== ============== ==========
   core                     ngbehavior  points by gmin iterations
   ======================== =========== ============== ==========
   extracted                hsa         17             17,207
   extracted                not set     3              4,119
   extracted, turned round  hsa         0              238
   extracted, turned round  not set     0              46
   ======================== =========== ============== ==========

   Turned round, the core converges from the junction guesses in 14
   iterations a point, and without the compatibility mode it continues from
   the previous point in 2.7.

   The bench now gives every point a start by .nodeset on the six nodes of the
   auxiliary loops: the source nodes sp and sn at 1.15 V, the input drains dp
   and dn at 0.25 V and the shunt gates xp and xn at 0.78 V. The nodesets hold
   these nodes only in the first iterations of each point and are then
   released, so the solution is the circuit's own. At zero input the source
   nodes sit at 0.72 V (ff_hot) to 1.06 V (ss_cold). Starts above the solution
   converge and starts well below it do not. From 0.89 V, 164 of the 165
   ss_cold points fell back, and from 0.92 and 0.95 V runs stopped after 94
   and 89 points had fallen back. Each point stops within the tolerances at a
   place that depends on its start. At reltol = 1e-6, starts at the typical
   levels moved idiff by up to 2.1 pA and gm_dev_pct by 0.0073 percentage
   points at ss_hot, so the bench now runs at reltol = 1e-9 and vntol = 1e-12
   V.

   Before (commit 810f348) and after, from `signoff sim signoff/eupnix.toml
   gm_lin --corner C` on 2026-12-21, gm_core extracted and the bias blocks
   schematic. The corners other than tt ran with --samples 0, and the tt run
   holds the 8 mismatch samples of gm_linearity_mismatch. The CPU seconds are
   from ngspice reruns of the decks that `signoff sim` wrote, on a machine
   shared with other simulations. The last two columns are the largest
   changes over the 165 rows of gm_curve.txt and the 163 rows of gm_lin.txt:

   ======= ============== ======================= =========== ===== =======
   corner  points by gmin gm_dev_pct (%)          CPU s       idiff dev_pct
                                                              (fA)  (pp)
   ======= ============== ======================= =========== ===== =======
   tt      162/0          0.00360789/0.00360425   104.5/7.0   2.0   1.1e-5
   ss_cold 165/0          0.0190444/0.0190447     188.8/7.1   1.7   8.3e-6
   ss_hot  165/0          0.00482976/0.00483427   102.5/8.2   2.4   9.6e-6
   ff_hot  160/0          0.0578671/0.0578694     59.0/6.5    0.7   4.6e-6
   ======= ============== ======================= =========== ===== =======

   (before/after.) The 8 mismatch samples fell back at 163 to 165 points
   before and at none after. Their gm_dev_pct moved by at most 5.8e-6
   percentage points (sample 8, 0.0213449 to 0.0213507 %), idiff by at most
   2.6 fA and the rows of gm_lin.txt by at most 1.4e-5 points. The largest of
   the mismatch samples, the row's figure, went from 0.024294 to 0.0242898 %.
   For the sweep's own noise, the old bench with another path of gmin steps
   (noopiter, gminfactor = 3) moved gm_dev_pct at tt by 4.3e-6 points and
   idiff by up to 0.67 fA, and at ss_cold a run by gmin stepping at the new
   tolerances lies 0.75 fA from the old run and 1.7 fA from the new one. The
   four crossed corners of corners/crossed.toml also converge at every point
   (`signoff sim corners/crossed.toml gm_lin --corner C --samples 0`). A
   corner whose source nodes lie above the starting level would fall back
   again, with the same figures but slowly at these tolerances (259,169
   iterations and 203 CPU s at ss_cold from starts at 0.89 V).

   gm_alone, the core's own row in the Gm core's configuration, sweeps the
   core alone in the same way and takes the same starts and tolerances. In
   `signoff sim signoff/gm_core.toml gm_alone --corner C` (2026-12-21, the
   core extracted, its bias levels from the schematic references) no
   point fell back at any corner, where each log of the fresh-clone run of
   commit 847aa3c holds 320 to 330 lines of gmin stepping. gm_dev_pct moved
   by at most 6.5e-6 percentage points (tt, 0.00383872 to 0.0038452 %), gm_us
   did not move in its six digits, and idiff moved by at most 2.8 fA. Each
   run took 3 to 5 s of wall time, against 53 to 100 s in that run.

Loop model
----------

Span 2.3% short of the transistors
   The first model took every sample's input charge onto the whole node
   capacitance, units and top plates included, and gave mean codes of 3.836
   and 11.281 at tt against dc_transfer's 3.742 and 11.359 (0.59% FS off,
   against 0.3%). The units leave the node at the end of period 0, so the
   charge of periods 1 to 3 is shared with the node and the top plates alone.
   With that weight the model gave 3.750 and 11.359 (0.05% FS), from the same
   block runs (`signoff sim` of model_sndr at tt, its blocks rerun by the
   model from their logs).

SNDR held at 51 dB by the window
   A 2.03 kHz tone 0.87 bin off the grid leaks through the Hann window's side
   lobes into the whole band: an ideal sine with 1 mcode of white noise read
   50.9 dB at every level from 0 to -20 dB. The tone was put on bin 208 of the
   2^17 samples (2031.25 Hz) and the window made periodic, and the same sine
   read 84.9 dB.

Front-end noise of 49 to 78 uVrms at some seeds
   With mismatch, the noise bench's integrating node has no differential
   level of its own: the offset current of a fixed-seed draw drove it toward
   a rail, and the .noise estimate of the front end read 77.5 uVrms at tt and
   49.2 at ss_hot for seed 1, against 19.1 and 22.3 nominal, led by the
   common-mode loop's tail and reference devices. In the loop the feedback
   DAC holds that level. The bench now holds it by a conductance that acts at
   DC alone (a pole far below 10 Hz); the seed-1 front end at tt then reads
   19.76 uVrms, and the nominal figures at tt are unchanged to the last digit
   (ngspice runs of the bench's deck from model_sndr's run folders).

Comparator offset outside its ramp
   model_cdac finds the comparator's offset as the first decision of 1 on a
   ramp at the node. A ramp of +/-3 mV missed the offset at two of four seeds
   at tt, and one of +/-16 mV at one of four at ss_hot (the draw of seed 1 there
   was -11.4 mV). The ramp is now +/-48 mV in 1.4 mV steps; a ramp that never
   crosses still prints no offset, so the run fails.

Correction that cancelled the code
   The first cost of the DAC correction was the in-band error alone, and
   Nelder-Mead drove every unit's term toward -1, which removes the code and
   its error together (36.9 dB after, from 64.3 dB). The cost is now the error
   against the signal in the same band.

Model's block benches over the budget
   The model's block benches cost 190 to 340 CPU s a run in the CI run of
   commit ecb03f1, 143 CPU minutes over its 40 runs (20 of model_sndr, 16 of
   the planted CDAC fault, 4 beside dc_transfer), and took the run to 445.5
   CPU minutes. The residue bench is most of a run (74 CPU s at tt alone).
   With a 0.2 ns step instead of 0.1 ns it ran 2.1 times faster (34.9 against
   73.7 CPU s at tt, 48.5 against 76.9 at ss_cold), but residue_gain moved
   from 0.9990 to 1.0072 at tt (0.9819 at ss_cold either way), so the step
   stays (ngspice runs of the decks from that run's folders). This is the
   fourth recorded attempt on the budget; ci_duration stays in
   signoff/pending.

Comparator's preamp phase read at regeneration
   The first comparator noise bench ended the preamp phase when the latch's
   nmos reached their threshold against op and on. op and on fall with dp
   and dn as soon as those devices conduct, so their overdrive stayed about
   80 mV short of the threshold and the bench found the phase's end at the
   regeneration, 6.0 ns after the clock edge at tt against about 1.5 ns,
   with dp and dn at 0.34 V halfway and the input pairs near triode. The
   phase now ends when dp and dn have fallen from vdd by the nmos'
   threshold (1.53 ns, 1.53 V halfway at tt).

Noise vectors dropped by the transient's save list
   In the comparator noise bench the transient's save list also held for
   the noise analysis that followed, whose plots then had neither
   inoise_spectrum nor inoise_total. The control block clears the list
   (``delete all``) before the noise analysis.

Residue weight from a ramp that missed its trip
   The first weight bench ramped the node over +/-48 mV after residues of
   -30 and +30 mV, with the comparator clocked throughout. Over the four
   seeds at tt (`signoff sim` of model_sndr) seed 3 never decided 1 on the
   first ramp, whose trip lay above 48 mV: the comparator's offset at zero
   residue was -21 mV and the residue integrator's own offset held its
   output 16 mV low. The first decision of 1 came after the ramp, at the
   +60 mV of the second residue, and the bench printed a weight of 1.41.
   The decisions during the second residue's sharing and integration also
   kicked the floating top plates, which left seed 3's integrated step at
   37 mV (55.5 mV with the comparator stopped). The comparator is now clocked during the ramps alone, as
   the logic clocks it, the ramps run from -96 to +96 mV, and a ramp whose
   first decision of 1 lies outside it prints no weight. The same draws
   then read 1.033, 0.919 and 0.979 (ngspice runs of the bench with those
   runs' headers).

Dynamic range under 78 dB at ss_hot
   The stretch row needs the in-band noise under about 17.8 uVrms for the
   400 mVpp sine's 141 mV rms. With the quantizer's noise counted and its
   capacitors enlarged, but the front end as first sized, the model read
   75.08 dB at ss_hot (`signoff sim` of model_sndr); the front end's 1.4
   scaling brought it to 76.29 dB, with 77.98 dB at tt (CI run of commit
   259c6c7), where row (1)'s estimate is 21.30 and 17.86 uVrms. The front end
   is 18.88 uVrms of the 21.30 at ss_hot, so 78 dB there would take it to
   about 15.2 uVrms, a further scaling of about 1.55 times that would add
   some 28 uW to the 99.38 uW at tt and pass the 110 uW of row (6). The row
   stays in signoff/pending.
