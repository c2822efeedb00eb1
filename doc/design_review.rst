Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and later cases came from a second reading of the
plan. Each finding is listed with the case that fails, its severity, the fix
and the bench or run that covers it. Where the cover is not built yet, the
item stands in signoff/pending.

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
     - gm_linearity_core in signoff/gm_core.toml, on the schematic until the
       layout exists (pending)
   * - R2
     - The charge-sharing loss of 0.13 lowers the loop gain to 0.885; with 5 fF
       of switched-plate parasitics the span at ss_hot fell to 35.0% FS.
     - costs margin
     - C_u,eff is 100 fF including the switched plate's junctions and wiring;
       the unit's MIM is sized against that total.
     - dac_charge prints cu_eff_ff; function_corners
   * - R3
     - The logic's clock and leakage were left out of power-down, and a
       synchronous reset would never clear with the clock stopped.
     - breaks row (5) in use
     - pd clears every register asynchronously, and a kit latch gate
       (dlclkp) stops the clock at the port ahead of any buffer. The pdown
       bench runs the logic mapped to kit cells, clock running and stopped.
     - pd_current, pd_current_27c; logic_reset (pending)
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
     - bias_startup with the planted fault no_startup; wakeup
   * - R7
     - A model started from its own state spends half of the agreement limit
       on the window's phase.
     - costs margin
     - The model starts from the transient's reset state and averages the
       same sample indices.
     - model_agreement (pending: the model is not built)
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
       held for 8 samples.
     - wakeup, bias_startup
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
     - sndr, dynamic_range (pending: the model is not built)
   * - S1
     - The wake-up bench slept for 9.4 us only, so vmid and the integrating
       node's common mode kept their active levels and a slow wake-up from a
       long sleep went unseen.
     - hides a miss of row (4)
     - Every bias and common-mode node has a power-down level (vmid, the bias
       pins and the Gm cell's inner nodes are pulled to a rail). The wake-up
       bench starts from the operating point with pd high and takes the final
       value from the 64 samples after the wake window.
     - wakeup
   * - S2
     - Powered up with pd low, the registers start at random: ready can be
       high at once and the integrator reset skipped.
     - wrong codes accepted by the host
     - pd must be held high until vdd is in range (Ports, in the datasheet);
       there is no power-on clear.
     - not simulated; the rule is in the datasheet
