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
RESULT_ROWS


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

## Sign-off

The project is judged by `signoff`, a tool the project needs on the machine; it is not part of this repository. `signoff run signoff/eupnix.toml` judges every row of the specification, and `signoff run signoff/gm_core.toml` the drawn Gm core alone. Only a run whose last line is SIGNOFF PASS is signed off. Every open item, with its reason, is in signoff/pending, which CI prints first.

## Use

On a fresh machine of this project's kind, from the repository root:

    bash tools/install.sh && make run      # the modulator at tt, printing its codes
    bash tools/install.sh && make check    # logic build, unit tests, signoff on both configurations

`make check` is the command that CI runs (.ci/run).

SIM_COST
