# Eupnix

Eupnix is the recording channel of a duty-cycled sensor hub on SKY130: a second-order continuous-time delta-sigma modulator that digitizes a 400 mVpp differential sensor signal in a 10 kHz band at 1.28 MHz from a single 1.62 to 1.98 V supply. A source-degenerated, gain-boosted Gm-C integrator takes the full input with no gain stage ahead of it, because its transconductance is set by a poly resistor (Gm = 1/R_S, R_S = 200 kOhm). A 4-bit switched-capacitor DAC returns charge to the integrating capacitor, and a 4-bit noise-shaping SAR, whose own quantization error is shaped by 1 - z^-1, closes the loop. A constant-gm bias generator feeds every block and turns everything off in power-down. The switch phases and the SAR are SystemVerilog, mapped to sky130_fd_sc_hd.

```
 inp, inn ──► gm_core ──► integrating node (C_INT, cmfb) ──► nssar ──► code[3:0]
 (10 kOhm/leg)  1/R_S           ▲                            │  sar_cdac, comparator,
                                 └──── dac (15 x dac_unit) ◄──┘  residue_ota
 bias_gen ──► every current, vmid       eupnix_ctrl: phases, SAR, DAC code, pd, ready
```

## Results

Figures are from the schematic (no block is drawn yet), at the typical corner unless a column says otherwise, from the run named under the table. The model's rows are not built yet.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| (main function) function_typical | 35 to 90 % FS | 47.46 | | met |
| (main function) function_corners | 35 to 90 % FS | 47.46 | 39.45 (ss_hot) | met |
| (1) noise, 10 Hz to 10 kHz, estimate from .noise | at most 25 uVrms | 20.84 | 24.23 (ss_hot) | met |
| (2) gm_linearity | at most 0.1 % | 0.0019 | 0.029 (ff_hot) | met |
| (2) gm_linearity_mismatch, 8 seeds at tt | at most 0.1 % | | 0.050 | met |
| (3) sndr, on the model | at least 66 dB | | | not built |
| (4) wakeup | at most 25 us | 18.39 | 18.39 (tt, ss_cold, ff_hot) | met |
| (5) pd_current, clock running | at most 2 uA | 0.145 | 0.341 (ff_hot) | met |
| (6) active_power | at most 110 uW | 66.66 | | met |
| (7) model_agreement | at most 0.3 % FS | | | not built |
| gm_loop_stability | at least 45 deg | 57.1 | 56.3 (ss_cold) | met |
| cmfb_stability | at least 45 deg | 58.3 | 52.5 (ff_hot) | met |
| ota_stability | at least 45 deg | 92.8 | 92.6 | met |
| bias_startup | at most 5 us | 3.80 | 4.02 (ss_hot) | met |
| logic_bench, logic_reset, flow rows | | | | not built |
| pd_current_27c, clock stopped (stretch) | at most 0.1 uA | 0.0026 | 0.0125 (ff_hot at 27 C) | met |
| dynamic_range, on the model (stretch) | at least 78 dB | | | not built |

Runs: `signoff sim signoff/eupnix.toml BENCH --corner CORNER` for each bench and corner on 2026-12-19, and `signoff run signoff/eupnix.toml` in CI's fresh clone of the same netlists, which gave the same figures (the span at tt, 47.46% FS, is from that run); gm_linearity_mismatch is `signoff sim ... gm_lin --corner tt --samples 8`. Block figures from `signoff sim` of the dac_charge and residue benches, which no row judges: C_u,eff 99.86 fF at tt (83.4 to 113.7 fF over the corners, the MIM spread), quantizer residue gain 0.993 at tt (0.934 at ss_cold). The span is 41.8% FS at ss_cold, 39.5% at ss_hot and 43.4% at ff_hot; ff_hot falls below tt, against the 56% that the plan's scaling predicts, which points at the integrator leaking at 85 C (not yet confirmed). The quantizer's residue integrator has no common-mode loop yet, so its noise shaping is weaker at ss_cold than planned (doc/failures.rst).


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

After pd falls the bias generator runs boosted for 4 samples, the integrators are held in reset for 8 samples, and ready rises after 32.

## Blocks

| Block | File | Contents |
|---|---|---|
| gm_core | netlist/gm_core.spice | per half a pfet_01v8_lvt input device held at constant current by a folded-cascode auxiliary amplifier and an NMOS shunt; R_S between the source nodes; a cascoded, degenerated mirror into the integrating node |
| cmfb | netlist/cmfb.spice | degenerated PMOS cascode loads, common mode sensed by a differential-difference pair |
| integrator | netlist/integrator.spice | gm_core, cmfb, C_INT and its reset switch |
| dac_unit, dac | netlist/dac_unit.spice, netlist/dac.spice | 15 thermometer units of C_u,eff = 100 fF a side, precharged to vdd or vss and dumped into the integrating node |
| sar_cdac, comparator, residue_ota, nssar | netlist/*.spice | binary CDAC with an attenuating capacitor, StrongARM with a second pair for the integrated residue, inverter-based residue integrator |
| bias_gen | netlist/bias_gen.spice | beta multiplier on res_high_po with start-up, mirrors, vmid divider, wake-up boost, pd clamps |
| eupnix | netlist/eupnix.spice | the analog blocks, with the logic's signals as ports |
| eupnix_ctrl | rtl/eupnix_ctrl.sv | phases, SAR, thermometer code, sample counter, clock gates |

## Logic in simulation

The whole-circuit benches run eupnix_ctrl in two forms. dc_transfer and wakeup run the RTL in ngspice through d_cosim, built with Verilator by `make logic` (benches/include/logic_cosim.spice holds the bridges). pdown and power run the same RTL mapped to sky130_fd_sc_hd by Yosys (flow/synth.tcl) and written as a netlist of kit cells by tools/mapped_spice.py, so that its current is on transistors. The d_cosim wrapper (rtl/eupnix_ctrl_cosim.sv) has one input vector and two output vectors of 24 bits, because ngspice's Verilator shim tests output bits with a 32-bit shift; the build checks the port order that vlnggen wrote.

## Sign-off

The project is judged by `signoff`, a tool the project needs on the machine; it is not part of this repository. `signoff run signoff/eupnix.toml` judges every row of the specification, and `signoff run signoff/gm_core.toml` the drawn Gm core alone. Only a run whose last line is SIGNOFF PASS is signed off. Every open item, with its reason, is in signoff/pending, which CI prints first.

## Use

On a fresh machine of this project's kind, from the repository root:

    bash tools/install.sh && make run      # the modulator at tt, printing its codes
    bash tools/install.sh && make check    # logic build, unit tests, signoff on both configurations

`make check` is the command that CI runs (.ci/run).

## Simulation cost

One sample (781.25 ns) of the whole circuit with the logic in d_cosim costs 18.8 CPU seconds at tt (the dc_transfer bench's own cpu_s_per_sample, beside eleven other simulations) and about 20 s with all eight cores busy, against the 2 to 8 s the plan expected; a two-sample profile puts it near 9 s on an idle core. The feedback DAC (244 transistors with its drivers) and the quantizer (the comparator's regeneration roughly doubles the Newton iterations) each cost about as much as the rest together. The logic on kit cells adds about 180 s a sample (the power bench, 12 samples in 36 CPU minutes).

The records were cut to keep a CI run within its limit: dc_transfer runs 16 + 64 + 8 + 64 samples, wakeup 48 + 32 and power 8 + 4, and the global reltol of 1e-4, which doubled the cost, was dropped. Projected for one CI run: dc_transfer 4 x 153 samples, wakeup 4 x 81, pdown 8 runs (four corners, and 27 C for the stretch row), power at tt, the block benches and the planted fault, about 450 CPU minutes, or 56 minutes on 8 cores with the dc_transfer runs (about 50 minutes each) on the critical path. The CI run in a fresh clone with an empty HOME took 79 minutes (4734 s) on this 8-core machine on 2026-12-19. This is over the 30 minutes that CI aims at, and stands in signoff/pending.
