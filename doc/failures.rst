Design failures
===============

Each failure met while the first cut was built, with its cause and the fix.
Figures are from the schematic at the corner named, by `signoff sim` of the
block's bench or by ngspice runs of scratch copies of that bench with the
corner's header; none is from a model or an extracted layout.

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
   and the wire estimate. A 6.8 um square gives 99.86 fF at tt.

Gm-C front end
--------------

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

Residue integrator common mode (open)
   Each integrate phase, about 3.5 fF of parasitic capacitance on the C_RS
   plates pulls the residue OTA's input toward the top plates' common mode,
   and the inverter OTA has nothing else that holds its own. Over 24 samples
   its output common mode moved from 0.938 to 0.974 V at tt and from 0.661 to
   0.623 V at ss_cold, still moving; near 0.60 V the comparator's residue pair
   keeps only 0.55 to 0.7 of its weight, which moves the quantizer's noise
   transfer pole to about 0.35. A first fix (attempt 1), current-fed rails with
   a switched-capacitor common-mode loop referenced to vmid, held the output at
   0.939 V (tt) and 0.830 V (ss_cold) over 64 samples, but lowered the OTA's
   DC gain from 27.4 to 23.0 dB, the residue gain from 0.993 to 0.974 and raised
   the block's power from 4.5 to 5.6 uW, so it was not taken. The first cut
   stays in the design; its noise shaping is weaker at ss_cold than planned.

Control logic in the simulator
------------------------------

Outputs scrambled through d_cosim
   The d_cosim shim tests each output bit with a 32-bit shift, so bits above 31
   of a 48-bit output vector came out wrong, and it takes the first node of a
   list as the vector's MSB. The wrapper now drives two 24-bit vectors in the
   deck's order, and the build checks the order that vlnggen wrote.

Logic on kit cells too slow to simulate
   The mapped logic (141 cells) costs 75 to 100 CPU seconds a sample in
   ngspice, and the whole circuit with the logic in d_cosim about 9 to 17 s a
   sample, against 2 to 8 s in the plan. The whole-circuit records were cut
   (dc_transfer 16 + 64 + 8 + 64 samples, wakeup 48 + 32, power 8 + 4), and
   the global reltol of 1e-4, which doubled the cost, was dropped.
