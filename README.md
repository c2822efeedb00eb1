# Eupnix

Eupnix is the recording channel of a duty-cycled sensor hub on SKY130: a second-order continuous-time delta-sigma modulator that digitizes a 400 mVpp differential sensor signal in a 10 kHz band at 1.28 MHz from a single 1.62 to 1.98 V supply. A source-degenerated, gain-boosted Gm-C integrator takes the full input with no gain stage ahead of it, because its transconductance is set by a poly resistor (Gm = 1/R_S, R_S = 142.9 kOhm). A 4-bit switched-capacitor DAC returns charge to the integrating capacitor, and a 4-bit noise-shaping SAR, whose own quantization error is shaped by 1 - z^-1, closes the loop. A constant-gm bias generator feeds every block and turns everything off in power-down. The switch phases and the SAR are SystemVerilog, mapped to sky130_fd_sc_hd.

```
 inp, inn ──► gm_core ──► integrating node (C_INT, cmfb) ──► nssar ──► code[3:0]
 (10 kOhm/leg)  1/R_S           ▲                            │  sar_cdac, comparator,
                                 └──── dac (15 x dac_unit) ◄──┘  residue_ota
 bias_gen ──► every current, vmid       eupnix_ctrl: phases, SAR, DAC code, pd, ready
```

## Results

Every row of the specification at the typical corner and at its worst corner, from the CI run of commit 259c6c7 named below. gm_core is simulated from its extracted layout in every bench that contains it. The kit cells of the switch drivers and the mapped logic are simulated from the kit's extracted layout in the deck benches (noise, pdown and the stability benches) and in the power bench, whose cells include every kit cell, and from the kit's plain netlist in the other command benches (dc_transfer and the model's block benches), whose $SIGNOFF_NETLIST holds only the analog cells. The other blocks are schematics with junction areas and estimated wire loads. SNDR and dynamic range are from the model, its parameters from block benches at the same corner and seed.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_typical | 35 to 90 % FS | 48.15 | | met |
| function_corners | 35 to 90 % FS | 48.15 | 40.14 (ss_hot) | met |
| (1) noise, 10 Hz to 10 kHz, estimate | at most 25 uVrms | 17.86 | 21.30 (ss_hot) | met |
| (2) gm_linearity | at most 0.1 % | 0.0037 | 0.058 (ff_hot) | met |
| (2) gm_linearity_mismatch, 8 seeds at tt | at most 0.1 % | | 0.025 | met |
| (2) gm_linearity_core, gm_core alone | at most 0.1 % | 0.0039 | 0.068 (ss_cold) | met |
| (3) sndr, model, 4 seeds at each corner | at least 66 dB | 73.24 to 77.51 | 72.30 (ss_hot, seed 2) | met |
| (3) sndr_typical, model, nominal (project row) | at least 66 dB | 77.81 | | met |
| (4) wakeup | at most 25 us | 22.30 | 22.30 (tt) | met |
| (5) pd_current, clock running | at most 2 uA | 0.321 | 0.502 (ff_hot) | met |
| (6) active_power, after ready | at most 110 uW | 99.38 | | met |
| (7) model_agreement | at most 0.3 % FS | 0.098 | 0.098 (tt, ss_hot) | met |
| dwa_unit_use, unit use spread (project row) | at most 1 | 1 | 1 | met |
| quantizer_decisions, failed checks (project row) | 0 | 0 | 0 | met |
| gm_loop_stability | at least 45 deg | 60.4 | 58.8 (ff_hot) | met |
| cmfb_stability, worst load state (node alone) | at least 45 deg | 59.6 | 54.5 (ff_hot) | met |
| ota_stability | at least 45 deg | 92.2 | 91.4 (ff_hot) | met |
| ota_cm_stability (project row) | at least 45 deg | 97.5 | 95.5 (ss_hot) | met |
| gm_wake_settling (project row) | at most 2 % | 0.52 | 7.41 (ss_cold), 3.23 (ss_hot) | not met, in signoff/pending |
| bias_startup | at most 5 us | 4.17 | 4.49 (ss_hot) | met |
| logic_bench, failed checks | 0 | 0 | | met |
| logic_reset, unknown outputs | 0 | 0 | | met |
| flow_setup_slack | at least 0 ns | 0.922 | | met |
| flow_hold_slack | at least 0 ns | 0.107 | | met |
| flow_violations | 0 | 0 | | met |
| pd_current_27c, clock stopped (stretch) | at most 0.1 uA | 0.0033 | 0.0138 (ff_hot at 27 C) | met |
| dynamic_range, model (stretch) | at least 78 dB | 77.98 | 76.29 (ss_hot) | not met |

Run: the CI run of commit 259c6c7 in a fresh clone with an empty HOME (`bash .ci/run`, exit 0, 2026-12-21, on this 8-core machine with nothing else running). `signoff run signoff/gm_core.toml` ended SIGNOFF PASS and `signoff run signoff/eupnix.toml` SIGNOFF OPEN, with gm_wake_settling its one failed row, which stands in signoff/pending; every planted fault was caught. The flow rows are timed at ss_n40C_1v60 (setup) and ff_n40C_1v95 (hold). The span is 42.33% FS at ss_cold and 56.54% at ff_hot, the plan's 56%. The active power is the running power after ready. The power bench runs 16 samples with the mapped logic on kit cells and, beside them, 48 samples of the same circuit with the logic in d_cosim; the first record's whole supply over samples 12 to 15 is moved by the analog part's change in the second from those samples to the 16 after ready (32 to 47). At tt the mapped record reads 99.62 uW, of which the logic draws 23.08 and the analog part 76.54, and the analog part changes by -0.24 uW to ready. Against the CI run of fa91473 (89.36 uW, logic 30.43) the logic's gated clocks saved 7.4 uW and the analog part grew by 17.6 uW: the front end's 1.4 scaling with gm_bias's vbp and vcn branches, the larger DAC units and the residue OTA at 2 uA. The model's mean codes at +/-200 mV are within 0.016 code of the transistors' at every corner, and dc_transfer's unit use counts over the 128 averaged samples spread by at most one at every corner.

The noise estimate is the root sum of four parts: the front end's .noise, the feedback DAC's sampled charge noise (.noise of one unit in its precharge and dump states, referred to the input through Gm T), the sampling kT/C that the top plates bring back to the node, and the quantizer's own sampled noise. The last is what the top plates, C_RS and the residue integrator freeze as their switches open, from .noise of a copy of nssar held in its sampling, sharing and integrate states. It reaches the code unshaped by the NS-SAR, so it is referred to the input through the outer loop as (C_DAC + C_top) / (2 Gm T) a sample and over sqrt(OSR) in band, the charge that C_RS keeps taken at the part that the next sharing does not return. The residue integrator's own noise while it holds (0.49 mV at its output at tt) reaches the decisions alone and is shaped by the residue like the comparator's, so it enters the model and not this estimate. The front end was scaled 1.4 times (R_S 142.9 kOhm, every current, C_INT, the DAC unit and the cmfb loads with it) so that the whole estimate is at most 22.5 uVrms at ss_hot, 10% under the limit. The parts, from the noise bench of the CI run named above (schematic, gm_core extracted):

| Part, uVrms at the input | tt | ss_hot (worst) |
|---|---|---|
| front end | 16.13 | 18.88 |
| feedback DAC | 2.02 | 2.76 |
| sampling kT/C | 0.99 | 1.26 |
| quantizer (top plates 133.5 / 127.2 uV, sharing 169.2 / 164.5 uV, kept charge 124.6 / 109.0 uV, at the residue integrator) | 7.33 | 9.37 |
| row (1), root sum | 17.86 | 21.30 |

With the quantizer's first sizes (C_RS of 36 units, C_INT,SAR of 48, the OTA at 1 uA) and the front end before its scaling, the quantizer's part was 10.13 uVrms at tt and 13.50 at ss_hot and the whole estimate 26.35 uVrms at ss_hot (Design failures, Quantizer).

cmfb_stability is judged in each load state of a sample: the node alone (periods 4 to 14), with the quantizer's top plates (1 to 3), with the dumping DAC units (15) and with both (0). The node alone is the worst state at every corner, 59.6 degrees at tt and 54.5 at ff_hot (samp 62.1 and 57.1, dump 69.1 and 64.7, both 70.4 and 66.1), from the same run (schematic, gm_core extracted).

Block figures, from the same run unless named: C_u,eff over a whole sample 139.99 fF at tt (121.9 fF at ff_hot to 159.3 fF at ss_cold, `signoff sim` of dac_charge), with the off-state leakage of the dump gates at most 0.016% of a code step; quantizer residue gain 1.007 at tt (0.979 to 1.019 over the corners) with its common mode drifting by 0.02 mV a sample or less (`signoff sim` of residue); Gm 6.83 uS at tt and 5.86 uS at ss_hot. In the whole circuit the Gm cell's source nodes and shunt gates are 2.25% (tt), 10.85% (ss_cold), 0.25% (ss_hot) and 0.15% (ff_hot) away from their running values when the integrators are released (dc_transfer's release_error_pct), against 11.5%, 22.8%, 10.5% and 1.8% before the front end's scaling, in which gm_bias's vbp and vcn branches were scaled so that the bias lines wake as before. The block bench wake_gm reads 7.41% at ss_cold and 3.23% at ss_hot, because the common-mode capacitance that the common-mode loop now keeps on the node (3.36 pF a side) recovers slowly from the output copies' excursion after the boost (Design failures, Gm-C front end); both items stand in signoff/pending. The cause, traced in a whole-circuit run at tt, is that the Gm cell does not regulate through the boost, and its shunt gates slew slowly afterwards. The wake-up row holds with 2.7 us to spare (22.30 us at tt, 21.52 us at the other corners).

The kit's cap_mim_m3_1, in the models that signoff loads, has a mismatch of 0.47% over the square root of the area in um^2 (sw_mm_cmim), so a 140 fF DAC unit draws about 0.06% and a 2.9 fF CDAC unit about 0.41%; the model's block benches read 0.03 to 0.05% between the DAC's units and CDAC steps up to 0.6% from their binary ratios. Over 20 seeds at tt and at ss_hot (`make model_sweep`, model/sweep_results.md, run on 2026-12-20 before the front end's 1.4 scaling and the quantizer's noise in the model, and not run since), 90% of the seeds reached 73.46 dB and 72.27 dB, at least the 6 dB above the row that the design review asks of the quantizer's CDAC, so the CDAC stays binary; with the units in a fixed order they reach 72.21 dB and 71.65 dB. The CDAC's steps at their binary ratios would give 76.61 dB and 75.47 dB. The design review (C1, C2) gives the figures.

On the model as it stood before the front end's 1.4 scaling, a digital correction of the feedback DAC's units, a term for each unit added to the code and fitted by Nelder-Mead on one record and judged on another (model/correction.py, `make correction`, model/correction_results.md), raises tt seeds 1 to 3 from 72.1 to 76.9 dB to 77.0 to 77.3 dB with the units in a fixed order, because each unit then marks one code level and the fit takes up the CDAC's level errors as well. Under the rotation that the logic uses it changes nothing.

Crossed corners, outside CI, not rerun since the front end's 1.4 scaling and the quantizer's changes: `make crossed` runs each block's shortest bench where process, supply, temperature and the passives pull apart (slow and cold at 1.98 V, fast and hot at 1.62 V, fast with resistors and capacitors high, slow with them low), and keeps its table in corners/crossed_results.md. On 2026-12-20 every row held at all four (SIGNOFF PASS, 16 CPU minutes). The closest were gm_linearity at 0.073% and noise at 22.55 uVrms, both at ff_hot_rc_high, and cmfb_stability at 48.2 degrees at ff_hot_lv; C_u,eff spans 87.2 to 114.3 fF there.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog input | sensor, 0.5 V common mode, +/-200 mV differential specified |
| clk | input | 20.48 MHz, 16 periods a sample; may keep running in power-down |
| pd | input | power-down, active high; clears every register without a clock, stops clk at the port, turns every current off |
| code[3:0] | output | offset binary, one code a sample |
| valid | output | one clk period wide each sample, code stable around it |
| ready | output | asserted 32 samples (25 us) after pd falls |

pd must be held high while vdd rises and until vdd is within its range. There is no power-on clear, so a supply ramp with pd low leaves the registers, ready among them, in an unknown state.

After pd falls the bias generator runs boosted for 4 samples (the Gm cell's bias at three times its current), the integrators are held in reset for 12 samples, and ready rises after 32.

## Blocks

| Block | File | Contents |
|---|---|---|
| gm_core | netlist/gm_core.spice, layout/gm_core.tcl | per half a pfet_01v8_lvt input device held at constant current by a folded-cascode auxiliary amplifier and an NMOS shunt; R_S between the source nodes; a cascoded, degenerated mirror into the integrating node; drawn in Magic |
| gm_bias | netlist/gm_bias.spice | the Gm cell's bias levels (vbp, vpc, vbc, vcn) from ib_gm, and its power-down drive |
| cmfb | netlist/cmfb.spice | degenerated PMOS cascode loads, common mode sensed by a differential-difference pair |
| integrator | netlist/integrator.spice | gm_bias, gm_core, cmfb, C_INT and its reset switch |
| dac_unit, dac | netlist/dac_unit.spice, netlist/dac.spice | 15 units of C_u,eff = 140 fF a side, precharged to vdd or vss and dumped into the integrating node, selected by data-weighted averaging |
| sar_cdac, comparator, residue_ota, nssar | netlist/*.spice | binary CDAC with an attenuating capacitor, StrongARM with a second pair for the integrated residue, inverter-based residue integrator between current-fed rails with its own common-mode loop |
| bias_gen | netlist/bias_gen.spice | beta multiplier on res_high_po with start-up, mirrors, vmid divider, wake-up boost, pd clamps |
| eupnix | netlist/eupnix.spice | the analog blocks, with the logic's signals as ports |
| eupnix_ctrl | rtl/eupnix_ctrl.sv | phases, SAR, the DAC units' rotating pointer, sample counter, clock gates |

## Layout

gm_core is placed by layout/gm_core.tcl from the kit's device generators in Magic: the input pair as a common centroid (A B B A B A A B between dummies), R_S as ten interdigitated stripes with dummies, the shunt and mirror devices mirrored about the centre line, every device in its own guard ring, and one metal3 track per net joined by metal2 spines. `make layout` writes build/layout/gm_core.gds in a few seconds; `signoff run signoff/gm_core.toml` checks its DRC (KLayout and Magic), LVS and the extracted core's Gm flatness, and plants one fault in the centroid (one finger's drain on the other half), which LVS catches. The core is 95,390 um^2 with 3,217 fF of extracted wiring capacitance, after the front end's 1.4 scaling in the same floorplan (CI run of 259c6c7).

![gm_core layout](doc/gm_core_layout.png)

The plot is made by layout/plot.py from the GDS of `make layout`.

## Model

model/loop.py steps the loop once a sample. With v the integrating node's differential voltage at the end of sampling, s the integrated residue, y the code and T the sample period:

    v[n+1] = (1 - lambda) v[n] + w_in Q_in[n] + Q_DAC(y[n]) / C_sum
    C_sum = C_node + C_DAC + C_top,   lambda = (C_DAC + C_top + G_node T) / C_sum
    w_in = (13/16) / C_sum + (3/16) / (C_node + C_top),   Q_in = 2 T I(v_in)
    y[n]: bit b is set when v[n] + n_top[n] + w s[n-1] + offset + e[n,b] >= (sum of the steps already set) + step_b - step_3
    s[n] = s[n-1] + g (v[n] + n_top[n] - (sum of the set steps) + step_3) + n_share[n] - n_kept[n] + c n_kept[n-1]

The charge of periods 1 to 3 arrives after the units have left the node, so it is shared with the node and the top plates alone (w_in). Q_DAC is the sum over the 15 units of each unit's charge precharged up or down, the units chosen as the logic chooses them. w is the weight of the comparator's residue pair against its CDAC pair, and e[n,b] the comparator's noise at each of the four decisions, drawn from the run's seed with the rms that the comparator noise bench prints. The front end's noise enters as seeded samples with the noise bench's input-referred density, and the DAC's and the sampling's kT/C as white noise of the in-band size that the noise bench prints. The quantizer's own sampled noise enters where it arises, each term a seeded draw with the rms that the noise bench prints: n_top, the top plates' sample, which the decisions and the residue see alike; n_share, the residue's sharing onto C_RS, carried into s; and n_kept, the charge that C_RS keeps as the integrate switches open, which is missing from s and of which the part c = C_RS / (C_top/2 + C_RS) returns with the next sample's sharing. The residue integrator's own noise while it holds reaches the decisions alone, so it is added to e[n,b], where the residue shapes it. Every parameter comes from a block bench that the model's command runs at the same corner and seed through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with no cache:

| Parameter | Block bench | Printed as |
|---|---|---|
| C_node, C_DAC, C_top, G_node | benches/model_caps.sp: the whole modulator held in its states, .ac at 100 kHz at the node | c_node_ff, c_dac_ff, c_top_ff, g_node_ns |
| I(v_in) | benches/gm_lin.sp, outputs held at vmid | gm_curve.txt |
| unit charge up and down over a whole sample | benches/dac_charge.sp | q_up_fc, q_dn_fc |
| each unit's share of it | benches/model_dac_units.sp: 15 units, .ac, each with its own mismatch draw | unit1_ff to unit15_ff |
| CDAC bit steps, comparator offset, residue pair's weight w | benches/model_cdac.sp: bits switched on the floating top plates, then two ramps at the node, one after each of two residues has been integrated | step3_mv to step0_mv, offset_mv, residue_weight |
| residue gain g | benches/residue.sp, after its common mode has settled | residue_gain |
| front-end noise, sampled kT/C | benches/noise.sp | noise_density.txt, irn_dac_uvrms, irn_samp_uvrms |
| quantizer's sampled noise n_top, n_share, n_kept, the returned part c, the residue integrator's noise while it holds | benches/noise.sp: a copy of nssar held in its sampling, sharing, integrate and hold states, .noise from 1 kHz to 100 GHz | quant_top_uv, quant_share_uv, quant_kept_uv, quant_carry, quant_hold_uv |
| comparator noise, rms at the top plates | benches/comparator_noise.sp: .noise of the comparator held in its preamp phase, with model_sndr's noise alone | comparator_tint_ns, comparator_noise_uvrms |

The residue pair's weight is measured through the quantizer's own switches. With the bits at 1000, so that the top plates hold the node, a residue of -30 mV and then one of +60 mV is sampled, shared and integrated with the logic's phase lengths, and after each the node is ramped from -96 to +96 mV at 2.9 mV a comparator period, with the comparator clocked during the ramps alone. The trip on each ramp is taken halfway between the last decision of 0 and the first of 1, with the integrated residue s read 5 ns before that decision. w is the trip's shift over the change of s, negated, and the offset is the trip at s = 0, negated. One ramp step over the 53 to 60 mV between the two residues reads w to within about 5%, which moves the in-band noise by less than 0.5 dB. In scratch copies of the deck at tt (ngspice, with the header and cells that `signoff sim` of the residue bench wrote, commit 681f326), the residue pair's gates on vmid read w = 0.000 and the pair crossed read -1.005, against 1.005 as drawn.

The comparator's noise comes from .noise of a copy of the comparator with dp, dn, op and on brought out as ports (the model's command writes it from $SIGNOFF_NETLIST), held in its preamp phase: clock high, dp and dn held by noiseless 1 mS conductances at the level that they pass halfway through the phase, op and on at vdd. The residue pair is driven by the residue integrator held in reset, so that the integrator's noise reaches the top plates through the pair. The phase's length T_int runs from the clock edge until dp and dn have fallen from vdd by the threshold of the latch's nmos, from a transient of the unaltered comparator in the same deck. The input-referred noise is integrated from 10 Hz to 1/(2 T_int), the noise bandwidth of an integrator of length T_int, and enters the model as independent samples at each of the four decisions. At tt the four input devices give 0.94 mV of the 1.01 mV and the residue integrator 0.37 mV, and flicker noise is less than 0.2% of the power (the deck's .noise with each device's part printed). Nominal runs at each corner (`signoff sim signoff/eupnix.toml model_sndr --corner C --samples 0`, commit 681f326, 2026-12-20) give the figures below, the quantizer's from its schematic and sndr_db from the model:

| Corner | residue_weight | offset_mv | comparator_tint_ns | comparator_noise_uvrms | sndr_db |
|---|---|---|---|---|---|
| tt | 0.989 | +0.11 | 1.53 | 1015 | 77.67 |
| ss_cold | 1.003 | -0.52 | 2.68 | 772 | 77.54 |
| ss_hot | 0.999 | +0.08 | 1.74 | 1147 | 76.06 |
| ff_hot | 0.955 | -1.31 | 0.81 | 1351 | 76.68 |

The worst comparator noise is 1351 uVrms at ff_hot, where T_int is shortest, and the lowest weight 0.955, also at ff_hot, one ramp step below the others. The model rerun from the ss_hot run's block logs reads 75.99 dB with the comparator noise left out, against 76.06 dB, a change within the spread between seeds; with the front end's noise removed it reads 84.43 dB without the comparator noise, 84.16 dB with it and 55.31 dB with w = 0. With mismatch at tt, the comparator noise is 957 to 1088 uVrms over seeds 1 to 4 (the block decks of a `signoff sim` run of model_sndr with four seeds, stopped after them), and w reads 1.033, 0.919 and 0.979 for seeds 1 to 3, whose offsets at s = 0 are -9.8, +24.5 and -20.7 mV (ngspice runs of this model_cdac deck with those runs' headers). The model has no clipping of the residue integrator or the node.

model_sndr (model/model_sndr.py) prints sndr_db for a 400 mVpp sine at 2031.25 Hz (2.03 kHz, put on bin 208 of the 2^17 samples so that the Hann window holds it in three bins), after 1024 samples that are dropped. The signal is the 7 bins around the tone, and noise and distortion are every other bin from the third to 10 kHz. The DAC's mismatch is the run's own draw, before any correction. It also prints the SNDR against input level, from 0 to -70 dB against 400 mVpp, and dr_db: the input level at which the SNDR extrapolates to 0 dB, negated, from a line of slope one fitted to the levels at or below -20 dB, where noise sets it. dr_db is therefore the ratio of the 400 mVpp signal to the in-band noise and does not include distortion. For the record it prints the same seed's SNDR with the units selected in a fixed order (sndr_thermometer_db) and with the CDAC at its binary ratios (sndr_binary_cdac_db).

dc_transfer runs the model beside its transients, without noise or mismatch as they have none, from the transient's reset state: released at the same sample, with the pointer where the logic left it, over the same 128 averaged samples, and prints model_error_pct_fs (row 7). Its model codes go into each run's model_codes.txt.

tests/test_model.py checks the ideal loop (no loss, unit steps, residue gain 1, which is a second-order loop with NTF (1 - z^-1)^2) against pydsm's simulateDSM, a port of the Delta-Sigma Toolbox, on the same input and 16 levels, with both spectra taken by the same code (SNDR within 1.5 dB, noise rising 40 dB a decade); one DAC unit 2% large under a fixed selection against the third harmonic that the step it makes predicts (within 1 dB), and its removal under data-weighted averaging; the residue weight against the 6 dB that halving it costs in band, where the NS-SAR's own NTF is (1 - z^-1) / (1 - (1 - w) z^-1), and against a first-order loop without it; the comparator noise against the 6 dB that half a code step rms costs beside the step's own 1/12 code^2, and its draw from the seed; the quantizer's top-plate noise and kept charge against the noise bench's referral, sigma (C_DAC + C_top) / (2 Gm T) a sample over sqrt(OSR) and the kept charge's part times 1 - c (within 10%), and the kept charge, returned whole, shaped to a fifth in band; and block figures that are missing, garbled or printed twice, which must fail. The planted fault tests/faults/cdac_bit2_short.patch leaves bit 2 of the CDAC one unit short on one side; model_cdac reads it, and the model's SNDR must fall below the 66 dB of the project row sndr_typical, one nominal run at tt; in the CI run of commit ecb03f1, when the fault reran row (3), it fell to 44.79 to 46.13 dB over the four corners and four seeds.

## Logic in simulation

The whole-circuit benches run eupnix_ctrl in two forms. dc_transfer runs the RTL in ngspice through d_cosim, built with Verilator by `make logic` (benches/include/logic_cosim.spice holds the bridges). There the clock reaches nothing but the logic, so it is a digital source (d_source, its edges written by dc_transfer.py at the times where a 1 ns analog edge would cross half the supply) straight into d_cosim, with no analog breakpoints in idle periods; pd and cmp enter through bridges at half the supply. pdown and power run the same RTL mapped to sky130_fd_sc_hd by Yosys (flow/synth.tcl) and written as a netlist of kit cells by tools/mapped_spice.py, so that its current is on transistors; the power bench also checks that both of its records give one valid a sample and codes that move, with ready low through the 16 samples on kit cells and rising at sample 32 in the 48 with the logic in d_cosim. `make logic` simulates the mapped netlist on the kit's unit-delay Verilog models against the RTL in Icarus, comparing every output twice a clock period over 200 samples with power-down asserted at several phases. The d_cosim wrapper (rtl/eupnix_ctrl_cosim.sv) has one input vector and two output vectors of 24 bits, because ngspice's Verilator shim tests output bits with a 32-bit shift; the build checks the port order that vlnggen wrote.

The feedback DAC's units are rotated by data-weighted averaging, so their mismatch is shaped by 1 - z^-1. A pointer (0 to 14) selects the run of code units that starts at it, from period 8, and advances by the code, modulo 15, at the once-a-sample edge of period 15, after the units have been used; pd clears it. The mapped logic is 213 kit cells, 5 of them clock gates (142 before the rotation).

Every register but the phase counter runs on a clock gated to the edges where it may change: the eight registered phase decodes on the edges out of periods 0, 3, 7, 8, 10, 13, 14 and 15, the SAR register on those out of periods 4 to 7 and 13, and, from the decode clock, the code on the edge out of period 7 and the pointer and the sample count on the edge out of period 15. The phase counter is Gray coded so that one of its bits changes on each edge. At tt the logic drew 23.02 uW against 30.43 uW before the gates (`signoff sim signoff/eupnix.toml power --corner tt` of commit 0a7acba, schematic with gm_core and the kit cells extracted, before the front end's 1.4 scaling); the logic bench checks that each gated clock fires on exactly its edges and that each group changes on its own clock's edges alone. dc_transfer reads every unit's precharge in its 128 averaged samples and prints the spread of their use counts (unit_use_spread_0 and _1, and the larger as unit_use_spread, which the project row dwa_unit_use holds at 1 or less).

## Logic verification

| Bench | What it runs | Figure |
|---|---|---|
| logic_bench | tests/logic/logic_bench.sv in Icarus around a behavioural model of the loop: every output at each half period against the phase table, SAR decisions against a known comparator sequence, the pointer and unit selection every sample and unit use over 128-sample windows, the reset, boost and ready counts, pd in each of the 16 periods with the clock running and stopped, and the clock gates | failures |
| logic_reset | tests/logic/logic_reset.sv in Icarus: three copies from an all-unknown start (clock running, stopped low, stopped high), every output bit checked with pd high and for 40 samples after release | unknown_outputs |
| flow | flow/run.sh: eupnix_ctrl through the stock OpenROAD flow in $FLOW_HOME (sky130hd) to a routed layout, then flow/figures.tcl times it at ss_n40C_1v60 and ff_n40C_1v95, each alone, with a 5% derate | setup_slack_ns, hold_slack_ns, violations |

The flow's constraints (flow/constraint.sdc) take pd as launched by the host on clk, give the comparator 20 ns from its strobe to cmp, and ask every output to settle within a fifth of a period. violations counts routing DRC, antenna and slew and capacitance violations at both corners. The flow's `make lvs` fails as installed and is not run; its equivalence check fails on the kit's latch gate, which has no function in the Liberty, and is off. Nothing checks that cmpclk's gate switches only while clk_run is high, because OpenSTA infers no gating check on it; that rests on how the logic is built. The planted fault tests/faults/dwa_pointer.patch advances the pointer by code - 1, and the logic bench catches it (61,925 failed checks in the same CI run).

## Sign-off

The project is judged by `signoff`, a tool the project needs on the machine; it is not part of this repository. `signoff run signoff/eupnix.toml` judges every row of the specification, and `signoff run signoff/gm_core.toml` the drawn Gm core alone. Only a run whose last line is SIGNOFF PASS is signed off. Every open item, with its reason, is in signoff/pending, which CI prints first. The stability benches leave their loop gain in loop_gain.txt, and benches/stability.py takes the worst phase margin over every unity crossing, printing 0 for a loop whose low-frequency phase shows positive feedback.

## Use

On a fresh machine of this project's kind, from the repository root:

    bash tools/install.sh && make run      # 24 samples at +100 mV and tt, printing the codes and their mean
    bash tools/install.sh && make check    # logic build, layout, unit tests, signoff on both configurations
    make crossed                           # block benches at the crossed corners, outside CI
    make model_sweep                       # model_sndr over 20 seeds at tt and ss_hot, outside CI (model/sweep_results.md)
    make correction                        # the DAC correction on the model, after model_sweep (model/correction_results.md)
    make flow                              # eupnix_ctrl through the OpenROAD flow alone
    make plots RUN="..."                   # the datasheet's plots from build/signoff/eupnix; needs matplotlib, which CI does not install
    make datasheet RUN="..."               # doc/datasheet_values.rst from the same run's spec/values.csv

`make run` took 2.8 CPU minutes (and as long in wall time) on the machine of 2026-12-20's runs, and about 6 on an earlier one, before the model's block benches were added beside it; those took 3.7 CPU minutes at tt in dc_transfer of the CI run of commit ecb03f1. `make check` is the command that CI runs (.ci/run).

## Simulation cost

One sample (781.25 ns) of the whole circuit with the logic in d_cosim cost 10.5 to 11.3 CPU seconds with the KLU solver in the CI run of commit ecb03f1 (12.5 to 13.1 s in that of commit fa91473, where 12 to 14 processes shared the 8 cores for most of the run), against 14.8 to 15.3 s on an earlier machine and 18.8 s on the Sparse solver before. About three quarters of it is device evaluation, and 90% of a sample's accepted time points fall in the 10 ns after a clock edge, most of them in the comparator's four decisions, whose current-limited feet let its internal nodes slew for about 17 ns, and after each of the logic's fifteen output changes a sample, since ngspice restarts from a step of a few picoseconds after every breakpoint. In dc_transfer the clock is a digital source into d_cosim; the analog clock that it replaced forced about 25 time points into every clock period. Over the four corners it moved no mean code by more than one code in 128 and no wake_us by more than one sample, and went about 1.2 times as far in the same CPU time (Design failures, Simulation cost, for the table and the profile, and for the levers that did not pay: xtrtol = 7, which moved mean codes by up to 0.023 code and put wake_us at 85.6 us at ff_hot, and the bridges' edges, the d_cosim delay, the maximum step, gear integration and the kit's body network, none worth more than 1.12 times).

The logic on kit cells (pdown, power) cost about 55 s a sample with its layout extracted on the earlier machine. pdown runs at a 1 ns step and in whole clock periods: four to warm up, eight averaged with the clock running (ipd_ua), one left out after the clock stops and four averaged with it stopped (ipd_clock_stopped_ua), 17 periods (830 ns) in all, about a third of the cost of its former two samples with the clock and two after it, with both figures within 0.26% of theirs at every corner and at 27 C. A 12.2 ns step moved ipd_ua by up to 2% (0.486 against 0.495 uA at ff_hot), so the finer step stays. A power record of 36 samples on kit cells, long enough to average after ready, took 3747 CPU s at tt against 1715 s for 16 samples on the same shared machine. The power bench therefore keeps its 16 samples on kit cells and runs 48 samples with the logic in d_cosim beside them, at about 12 CPU s a sample, for the window after ready.

The residue bench runs at trtol = 1 with steps of up to 1 ns, 4.5 to 6 times faster than at its former fixed 0.1 ns step, with residue_gain within 0.19% of a 0.05 ns reference at every corner. model_cdac keeps its 0.5 ns step, because coarser steps moved the comparator's trips, and now costs about 60 CPU s with the residue weight's two ramps. gm_lin's and gm_alone's DC sweeps start every point from nodesets on the core's loop nodes. In the HSPICE compatibility that signoff's .spiceinit selects, ngspice solves every point of a DC sweep afresh from junction guesses, and from those the extracted core, whose transistors Magic writes with drain and source the other way round, converged only by gmin stepping. A gm_lin run now takes about 7 CPU s against 59 to 189 s, with gm_dev_pct within 6e-6 percentage points at every corner and seed (Design failures, Simulation cost). The planted CDAC fault reruns the one-run row sndr_typical, one model run, where it reran row (3)'s sixteen.

dc_transfer is two runs of 16 + 128 samples from power-down, started together, at -200 mV and +200 mV; the same runs give the span, the wake-up, the unit use and the Gm cell's error at release, and the model runs beside them. The CI run of commit 259c6c7 (fresh clone, empty HOME, `bash .ci/run`, exit 0, 2026-12-21, this 8-core machine with nothing else running) took 67.7 minutes and 433.7 CPU minutes (4062 s wall, 25,770 s user and 255 s system, as .ci/run printed them); a second fresh-clone run, of commit cf17a60, which only ties one unused control line of the noise bench's quantizer copy low, gave the same worst value in every row and took 73.8 minutes and 468.0 CPU minutes (4431 s wall, 27,806 s user and 274 s system). dc_transfer's transients took 259 CPU minutes (12.9 to 13.9 CPU s a sample, up from 12.5 to 13.1 with the scaled front end's larger operating point) and its model blocks 8, the 20 runs of model_sndr 74 (the noise bench now also runs the quantizer's states), the power bench 50 (both of its records), and the rest, mostly pdown, gm_lin, the residue bench, the faults and the flow, about 43. Before the front end's scaling and the quantizer's noise, the CI run of commit fa91473 took 55.4 minutes and 394 CPU minutes (3321 s wall, 23,416 s user and 218 s system), with dc_transfer's transients at 247, model_sndr at 63 and the power bench at 39, and a second run, of commit 9d8176f, 54.5 minutes and 386 CPU minutes. The earlier clean run, of commit ecb03f1 (2026-12-20), took 71.0 minutes and 445.5 CPU minutes, with model_sndr's block benches at 77.5 CPU minutes and the planted CDAC fault's 16 runs at 50.3, before the one-run row sndr_typical and gm_lin's nodesets. The project's kind of machine is specified with 2 cores and CI stops at 120 minutes, so the whole CI run must stay within 240 CPU minutes and aims at 30 minutes; neither is met, because dc_transfer's 1,152 whole-circuit samples alone cost about 259 CPU minutes, and the item stands in signoff/pending with its attempts.
