Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and later cases came from a second reading of the
plan (R1 to R11, S1, S2). The first circuit on transistors was then read as
netlists, benches and waveforms (C1 to C15, and the rows after them), and
the built design was read again in the same way (E1, E2, E12 to E17 so
far; E3 to E11 are open in signoff/pending). Each
finding is listed with the case that fails, its severity, the fix and the
bench or run that covers it. Where the cover is not built yet, the item stands
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The drawn Gm core's row is judged by a bench that needs bias_gen, which
       is not part of the drawn cell, so it could never be measured.
     - breaks a row
     - benches/gm_alone.sp measures gm_core alone with bench bias through a
       real impedance, outputs held at vmid.
     - gm_linearity_core in signoff/gm_core.toml, on the extracted layout
       (SIGNOFF PASS in the CI runs of ecb03f1 and 9947cad)
   * - R2
     - The charge-sharing loss of 0.13 lowers the loop gain to 0.885; with 5 fF
       of switched-plate parasitics the span at ss_hot fell to 35.0% FS.
     - costs margin
     - C_u,eff (100 fF, 140 fF since the front end's 1.4 scaling) includes
       the switched plate's junctions and wiring; the unit's MIM is sized
       against that total.
     - dac_charge prints cu_eff_ff; function_corners
   * - R3
     - The logic's clock and leakage were left out of power-down, and a
       synchronous reset would never clear with the clock stopped.
     - breaks row (5) in use
     - pd clears every register asynchronously, and a kit latch gate
       (dlclkp) stops the clock at the port ahead of any buffer. The pdown
       bench runs the logic mapped to kit cells, clock running and stopped.
     - pd_current, pd_current_27c; logic_reset (0 unknown outputs, CI run of
       ecb03f1)
   * - R4
     - Five undegenerated signal-carrying devices a half gave 26 to 31 uVrms.
     - breaks row (1)
     - Noise sized per device at ss_hot; sources, mirrors and loads
       degenerated with res_high_po where 0.3 V is free.
     - noise, which prints its largest contributors
   * - R5
     - With the attenuating capacitor the residue gain is 1.56, not 1, and the
       quantizer input nearly overloads.
     - costs quantizer range
     - C_INT,SAR = C_RS C_top / (C_top + C_RS), with C_top from the netlist.
     - residue prints residue_gain
   * - R6
     - A bias that never starts passes both the wake-up and start-up rows.
     - rows blind to a dead start-up
     - start_us is compared with an active operating point held by nodeset;
       the ramp case is timed from vdd reaching its corner value; the wake-up
       bench prints its window when ready never rises or the code stops
       toggling; every bench that never reaches its state prints its window.
     - bias_startup with the planted fault no_startup; wakeup (dc_transfer)
   * - R7
     - A model started from its own state spends half of the agreement limit
       on the window's phase.
     - costs margin
     - The model starts from the transient's reset state and averages the
       same sample indices.
     - model_agreement: 0.049% FS at tt, 0.098% at the other corners (CI run
       of ecb03f1)
   * - R8
     - The planned whole-circuit runs could pass the CI time.
     - misses the CI target
     - dc_transfer serves function and agreement; the CPU per sample is
       measured and the CI run projected in the README.
     - README, section Simulation cost
   * - R9
     - Large current-source gates load the bias lines so that the bias settles
       late and the integrators are released too early at ss_cold.
     - breaks row (4)
     - A wake-up boost in bias_gen for the first 4 samples; the integrators are
       held for 12 samples (8 in the first cut, see C5).
     - wakeup, bias_startup, gm_wake_settling
   * - R10
     - The logic costs 20 to 25 uW, against 10 uW budgeted.
     - understates row (6)
     - Logic budgeted at 25 uW; the power bench runs the mapped logic on kit
       cells.
     - active_power
   * - R11
     - Quantization and DAC kT/C noise exceed their budget line and are not in
       .noise.
     - costs SNDR margin
     - Budget line raised to 8 uVrms and carried in the model.
     - sndr (71.80 to 77.11 dB) and dynamic_range (75.91 to 77.49 dB, a
       stretch row not met), CI run of ecb03f1; the model carries the DAC's
       and the sampling's kT/C from the noise bench
   * - S1
     - The wake-up bench slept for 9.4 us only, so vmid and the integrating
       node's common mode kept their active levels and a slow wake-up from a
       long sleep went unseen.
     - hides a miss of row (4)
     - Every bias and common-mode node has a power-down level (vmid, the bias
       pins and the Gm cell's inner nodes are pulled to a rail). The wake-up
       bench started from the operating point with pd high. dc_transfer's two
       runs now do the same and take the final value from their own 128
       averaged samples.
     - wakeup (dc_transfer.wake_us)
   * - S2
     - Powered up with pd low, the registers start at random: ready can be
       high at once and the integrator reset skipped.
     - wrong codes accepted by the host
     - pd must be held high until vdd is in range (Ports, in the datasheet);
       there is no power-on clear.
     - not simulated; the rule is in the datasheet
   * - C1
     - The feedback DAC always selects the same units in the same order, so
       unit mismatch enters at the input unshaped.
     - breaks row (3) in the review's loop models
     - Data-weighted averaging of the 15 units in eupnix_ctrl: the run of code
       units from a pointer, selected in period 8; the pointer advances by the
       code at the edge of period 15 and pd clears it. The kit's models that
       signoff loads give cap_mim_m3_1 a mismatch of 0.47% over the square
       root of the area in um^2 (sw_mm_cmim), not the 2.8% the review
       assumed, and model_dac_units read 0.03 to 0.05% between units. Over 20
       seeds (make model_sweep, model/sweep_results.md) the fixed order gave
       71.44 to 77.37 dB at tt and 70.21 to 76.14 dB at ss_hot; with the
       rotation, 72.62 to 77.54 and 71.80 to 76.14 dB. The seed that 90% of
       the seeds reach or pass moved from 71.65 to 72.27 dB at ss_hot.
     - logic_bench (pointer, selection, and use within one over 128
       samples); dc_transfer's unit_use_spread (1 and 0 at tt); sndr; the
       planted fault dwa_pointer
   * - C2
     - The CDAC's 2.9 fF units give quantizer level errors that neither the
       NS-SAR nor the leaky first integrator shapes.
     - breaks row (3) in the review's loop models
     - Decided with the model: over the same 20 seeds, 90% of the seeds reach
       73.46 dB at tt and 72.27 dB at ss_hot, at least 6 dB above the row, so
       the CDAC is left binary. The margin at ss_hot is 0.27 dB. With the
       CDAC's steps at their binary ratios the same seeds give 76.31 to 77.57
       dB at tt and 75.11 to 76.31 dB at ss_hot, which bounds what shaping the
       level errors could add. A per-unit correction of the code under the
       fixed unit order, where each unit marks one code level, recovered 77.0
       to 77.3 dB at tt seeds 1 to 3 (make correction), the CDAC's level
       errors included; under the rotation it adds nothing.
     - sndr; make model_sweep (model/sweep_results.md); the planted fault
       cdac_bit2_short
   * - C3
     - The residue OTA's output common mode had no level of its own and
       drifted toward 0.5 V at ss_cold, where the residue pair loses its
       weight.
     - breaks row (3)
     - Current-fed rails with a common-mode loop to vmid (sense pairs into the
       top rail's mirror). The residue bench starts near its settled level by
       nodeset and reads the drift over its last samples.
     - residue at the four corners (drift 0.07 mV a sample or less, gain
       0.982 to 1.004); ota_cm_stability (stab_ota_cm, 82.8 to 108.6 deg)
   * - C4
     - The span at ff_hot was 43.4% FS against 56% predicted, and dac_charge
       counted charge only in the dump window.
     - breaks row (7)
     - dac_charge integrates the unit's charge over a whole sample at the
       corner's vmid and prints the off-state leakage; see the Feedback DAC
       notes in Design failures for the cause found.
     - dac_charge at the four corners; function_corners
   * - C5
     - The Gm cell's source nodes and shunt gates were still moving when the
       integrators were released (57% off at tt in the block bench, 61% in the
       whole circuit), which hid the wake-up row's margin.
     - hides row (4) margin
     - Faster vbp and vcn references in gm_bias, ib_gm at three times its
       current during the boost, the integrators released after 12 samples.
       The block bench settles within 2% before release at every corner; the
       whole circuit does not: the shunt gates slew down for about 4 us after
       the boost and the cell is in a second excursion at release (Design
       failures, Gm-C front end; six attempts; signoff/pending).
     - gm_wake_settling (wake_gm); dc_transfer prints release_error_pct
   * - C6
     - Row (1)'s estimate left out the DAC's sampled noise and the quantizer's
       sampling kT/C, with the front end at 24.2 of 25 uVrms at ss_hot.
     - 2% margin
     - The noise bench prints the front end's .noise, the DAC's charge noise
       from .noise of one unit in its precharge and dump states, the sampling
       kT/C, and their root sum, which the row judges. The front end was
       resized toward 22 uVrms at ss_hot and reached 22.63 (9.5% margin).
     - noise at the four corners
   * - C7
     - The stability benches printed 180 degrees plus the phase at unity gain
       without the loop's sign, so an inverted loop passed.
     - a broken loop passes
     - benches/stability.py reads the loop gain that each deck writes, prints
       0 when the low-frequency phase is not within 90 degrees of 0, and takes
       the worst margin over every unity crossing.
     - tests/test_stability.py with tests/cases/two_pole_loop.sp (both signs)
   * - C8
     - stab_ota and residue used an ideal 1 uA and an ideal vmid.
     - corners not seen
     - Both, and stab_ota_cm, are biased from bias_gen.
     - ota_stability, ota_cm_stability, residue
   * - C9
     - Kit cells ran with no junction areas or wire loads.
     - understates rows (5) and (6)
     - Every kit cell is simulated with the kit's layout extracted
       (parasitics = "c"); a test checks that each kit cell used has its
       entry. pd_current at tt rose from 0.145 to 0.321 uA.
     - pd_current, active_power, tests/test_kit_cells.py
   * - C10
     - The unit tests passed with the settling band doubled or halved, the
       release time's sign flipped, or the code read at valid's edge, and the
       bench mains were untested.
     - tests blind
     - Known-answer cases for each: a slow exponential that enters the 1%
       band at a known sample, a nonzero release, a code that stands only in
       the middle of valid, NaN and reversed records, and dc_transfer's main
       on a fake run folder. Each of the five mutations fails a test.
     - tests/test_measure.py, tests/test_dc_transfer.py
   * - C11
     - Nothing showed that the mapped logic behaves like the RTL.
     - power row blind
     - make logic simulates the mapped netlist on the kit's unit-delay models
       against the RTL, comparing every output twice a clock period over 200
       samples with power-down at several phases; the power bench checks its
       valid pulses, codes and ready.
     - make logic (mapped_equal.log), power (benches/logic_codes.py)
   * - C12
     - make run ran the whole dc_transfer, 23 to 50 minutes with nothing
       printed.
     - unusable main command
     - make run simulates 24 samples at +100 mV and prints the codes and
       their mean.
     - make run
   * - C13
     - CI took 79 minutes and about 405 CPU minutes on 8 cores; every deck ran
       on the Sparse solver and XSPICE lowered trtol to 1.
     - CI fails on the specified machine
     - KLU in every transient deck; dc_transfer as two parallel runs from
       power-down of 16 + 128 samples that also time the wake-up, the separate
       wakeup bench removed; pdown shortened. xtrtol = 7 was compared at four
       corners and both inputs: 1.31 to 1.43 times faster, but mean codes
       moved by up to 0.023 code and wake_us read 85.6 us at ff_hot, so it is
       not adopted (Design failures, Simulation cost). The CI runs of
       e74f6bf and 9c61a6d took 276.5 and 258.6 CPU minutes on 8 cores; with
       the model, ecb03f1 and 9947cad took 445.5 and 383.7, and a 0.2 ns step
       in the residue bench was the fourth attempt, not adopted.
     - ci_duration (pending), README, Simulation cost
   * - C14
     - Documents disagreed with the project (wake-up window, Gm bench output
       level, the kit-cell logic's cost).
     - misleading
     - The Gm benches hold their outputs at the corner's vmid (gm_lin from
       bias_gen, gm_alone from vdd/2); the documents were rewritten from the
       runs they name.
     - README, this table
   * - C15
     - signoff/pending had no row for the DAC mismatch correction.
     - incomplete list
     - Listed as a part not built, then built: per-unit terms fitted by
       Nelder-Mead on the model (model/correction.py).
     - make correction (model/correction_results.md)
   * - D1
     - The tool notes merge capacitor units with m and mf, but the kit's
       cap_mim_m3_1 in signoff's models takes mult: mf gave one mismatch draw
       scaled by N, about 11 times too much for 124 units.
     - wrong mismatch
     - Merged units use m = mult = N.
     - a 30-seed capacitance check, recorded in Design failures, Simulation cost
   * - D2
     - A slip inside the common-centroid input pair (one finger's drain on the
       other half) would leave a broken core unseen.
     - breaks row (2) on silicon
     - Planted layout fault gm_core_centroid_drain, which LVS catches.
     - faults in signoff/gm_core.toml
   * - D3
     - With xtrtol = 7, the -200 mV run of dc_transfer at ff_hot fell into a
       burst of codes 1 to 6 around sample 90, which the default step does
       not show; the input there sits at code 3 of 15.
     - possible limit cycle near the input range's end
     - xtrtol is not adopted. The model at ff_hot (nominal block runs of
       model_sndr) at -200 mV over 99,000 samples, with and without noise,
       stayed at codes 1 to 5 with its 16-sample average within 0.12 code of
       the mean, so the loop as modelled has no such burst; it is taken as the
       looser step's.
     - Design failures, Simulation cost
   * - D4
     - With mismatch, the noise bench's integrating node had no differential
       level of its own, and seed 1's offset drove it toward a rail: the
       front end read 77.5 uVrms at tt and 49.2 at ss_hot, and the model's
       SNDR at that seed fell to 65.3 dB.
     - a bench that misjudges rows (1) and (3) under mismatch
     - A conductance that holds the level at DC alone, as the loop does; the
       nominal figures are unchanged and seed 1 reads 19.76 uVrms at tt.
     - noise; the sweep's front-end noise column, 19.07 to 20.13 uVrms at tt
       and 22.32 to 23.22 at ss_hot over 20 seeds
   * - E1
     - The quantizer's own sampled noise was counted nowhere: the top
       plates' sample, the residue's sharing onto C_RS and the charge that
       C_RS keeps as the integrate switches open reach the code unshaped by
       the NS-SAR, suppressed in band only by the leaky outer loop. Counted
       on the landed netlists it was 10.13 uVrms at tt and 13.50 at ss_hot,
       and row (1)'s whole estimate 21.76 and 26.35 uVrms.
     - breaks row (1) at ss_hot
     - noise.sp holds a copy of nssar in each of the three states and refers
       their noise through (C_DAC + C_top) / (2 Gm T); the model draws the
       same noises where they enter, with 60% of the kept charge returned by
       the next sharing. C_RS three times and C_INT,SAR 84 units, the residue
       OTA at 2 uA with wider switches and doubled rail capacitors, and the
       front end scaled 1.4 times (E12).
     - noise (row (1)), CI run of 259c6c7: quantizer 7.33 uVrms at tt and
       9.37 at ss_hot, whole 17.86 and 21.30 (schematic, gm_core extracted);
       tests/test_model.py checks the referral against the loop model
   * - E2
     - stab_cmfb kept the DAC's and the top plates' stand-ins on the node at
       all times, while the floating C_INT carries no common mode and for
       11 of 16 periods the loop sees the node alone: 20.0 degrees at ff_hot
       and 23.8 at tt in that state.
     - breaks cmfb_stability
     - 2.4 pF a side to vss with the floating units cut by half as much
       (then scaled 1.4 times with the front end), the sense pair's
       degeneration raised, the sensing side scaled with the loads. stab_cmfb
       runs the node alone, with the top plates, with the dumping units and
       with both, and prints the worst.
     - cmfb_stability, CI run of 259c6c7: 54.5 degrees at ff_hot and 59.6
       at tt, node alone (worst state); tests/test_stability.py. wake_gm's
       gm_wake_settling now fails at ss_cold and ss_hot (signoff/pending)
   * - E12
     - The front end's noise (22.32 uVrms at ss_hot) is mostly its bias
       sources' and sinks' degeneration and transistors referred through
       R_S/2, so at fixed headroom its power scales with R_S.
     - sets row (1)'s margin and the stretch row
     - Every width of gm_core 1.4 times and every resistor divided by 1.4
       (R_S 142.9 kOhm), the cmfb loads seven units, C_INT, Xcgnd and the
       DAC unit (140 fF) 1.4 times, and gm_bias's vbp and vcn branches with
       them so that the bias lines wake as before.
     - noise, CI run of 259c6c7: front end 18.88 uVrms at ss_hot and 16.13
       at tt; signoff/gm_core.toml SIGNOFF PASS on the scaled layout; active
       power 99.38 uW at tt; dynamic_range in signoff/pending
   * - E13
     - The logic drew 30.4 uW of the 89.4 uW active power at tt, mostly its
       clock tree and the 16 registers clocked on every edge, though only the
       phase counter needs every edge.
     - costs power margin
     - Every other register on a clock gated to the edges where it may
       change (decodes, SAR register, code, and the pointer with the sample
       count), and a Gray-coded phase counter.
     - power (row (6)), CI run of 259c6c7: logic 23.08 uW of 99.38 at tt;
       logic_bench's clock gate checks; `make logic` (MAPPED EQUAL); flow
       rows
   * - E14
     - The model fixed the comparator's residue pair at weight 1 and left out
       the comparator's noise, and no row read the residue bench's comparator
       checks or dc_transfer's unit use, so a dead or reversed residue pair
       or a broken rotation would pass (86 dB at weight 1, 55 at weight 0).
     - hides a failure
     - model_cdac measures the weight from the trips of two ramps after two
       integrated residues, and comparator_noise takes the preamp phase's
       .noise over its integration time; both enter the model. Project rows
       quantizer_decisions and dwa_unit_use.
     - model_cdac (1.005 as drawn, 0.000 with the pair's gates on vmid,
       -1.005 with the pair crossed, scratch copies at tt, schematic); the
       rows above, met at every corner in the fresh-clone run of 847aa3c
       (schematic, gm_core extracted); tests/test_model.py
   * - E15
     - CI cost 445 CPU minutes against 240.
     - costs CI time
     - dc_transfer's logic clock from a digital source, the residue bench at
       trtol = 1 with steps of up to 1 ns, the planted CDAC fault on the
       one-run row sndr_typical, pdown's shorter windows, and nodesets for
       gm_lin's and gm_alone's sweeps, which fell back to gmin stepping at
       nearly every point because in HSPICE compatibility every point starts
       from junction guesses. The whole-circuit transient is bound by its
       events (profile in Design failures, Simulation cost).
     - CI run of fa91473: 394 CPU minutes and 55.4 minutes on 8 cores;
       Design failures, Simulation cost; ci_duration in signoff/pending
   * - E16
     - dc_transfer's tests only saw a model equal to the record and a correct
       rotation.
     - tests blind
     - Known-answer cases with the model off by a quarter and half a code in
       both directions and in both inputs' order, and units in a fixed order
       (spread 32).
     - tests/test_dc_transfer.py
   * - E17
     - The power bench averaged the four samples after release, with the Gm
       cell still 11% off its running values.
     - misleads row (6)
     - The 16 samples on kit cells run beside 48 with the logic in d_cosim,
       and their total over samples 12 to 15 is moved by the analog part's
       change from there to the 16 samples after ready (32 to 47). The
       analog part shows no settling trend (57.67 against 57.70 uW, a copy
       of the d_cosim deck that printed every sample, schematic with gm_core
       extracted).
     - power (row (6)), 89.36 uW at tt in the CI run of fa91473;
       tests/test_power.py
