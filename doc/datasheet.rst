Eupnix datasheet
================

Eupnix is a second-order continuous-time delta-sigma modulator on SKY130 that
digitizes a 400 mVpp differential sensor signal in a 10 kHz band. It runs from
a single 1.62 to 1.98 V supply and a 20.48 MHz clock and delivers one 4-bit
code every 16 clock periods (1.28 MHz). A source-degenerated, gain-boosted
Gm-C integrator takes the full input with no gain stage ahead of it, because
its transconductance is set by a poly resistor. A switched-capacitor feedback
DAC and a noise-shaping SAR quantizer close the loop, and a constant-gm bias
generator turns every current off in power-down. The modulator is intended for
duty-cycled use, with a fixed wake-up sequence and a ready flag.

Ports
-----

Every port is in the vdd domain.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog input
     - Sensor input with a 0.5 V common mode supplied by the host. The
       differential range specified is +/-200 mV.
   * - clk
     - input
     - 20.48 MHz, 16 periods a sample. It may keep running in power-down.
   * - pd
     - input
     - Power-down, active high. It clears every register without a clock,
       gates clk at the port and turns every current off.
   * - code[3:0]
     - output
     - Modulator output, offset binary from 0 to 15, one code a sample.
   * - valid
     - output
     - High for one clk period in each sample, when a new code is out.
   * - ready
     - output
     - Asserted 32 samples after pd falls, when codes can be used.

Timing and phases
-----------------

A sample is 16 periods of clk (48.83 ns each, 781.25 ns in all). A phase
counter advances on every rising edge of clk, and each switch control is
decoded from it into a register, so no control glitches. The table gives the
periods in which each control is high.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Period
     - Control
     - Action
   * - 0 to 3
     - samp
     - The quantizer samples the integrating node through transmission gates.
   * - 4 to 7
     - cmpclk
     - Four SAR decisions, MSB first. The comparator is strobed in the low
       half of each period.
   * - 8
     - valid
     - The code is registered at the start of the period. The feedback DAC's
       units are precharged to vdd or vss for the new code from period 8 to 13:
       the run of code units that starts at a rotating pointer goes to one rail
       and the rest to the other (data-weighted averaging). The pointer
       advances by the code, modulo 15, at the end of period 15, and pd clears
       it.
   * - 9 and 10
     - rs
     - The residue on the CDAC is sampled onto C_RS.
   * - 11 to 13
     - integ
     - The residue_ota integrates the charge of C_RS onto C_INT,SAR.
   * - 14 and 15
     - rsttop
     - The CDAC's top plates are reset.
   * - 15 and 0
     - dump
     - The DAC units dump their charge into the integrating node.

The dump ends before the next sampling period starts, so the loop has no
excess delay. code and valid change on the same rising edge of clk, and code
then holds for the 16 periods up to the next valid. A host clocked by clk takes
code at the rising edge at which it sees valid high. Every register but the
phase counter runs on a clock gated to the edges where it may change.

Operating modes
---------------

Normal operation
~~~~~~~~~~~~~~~~

With pd low, the modulator delivers one code a sample with a valid pulse. The
code follows the differential input, and its average over many samples is the
measurement. The full scale is ratiometric to vdd, because the DAC and the
quantizer both reference it. The specified +/-200 mV input uses part of the
16-code range, given as the span in the performance table.

Power-down
~~~~~~~~~~

While pd is high every register is held cleared, the clock is stopped at the
port by a kit latch gate placed ahead of any buffer, every integrating
capacitor is shorted and the bias generator is off. code, valid and ready are
low. The clock may keep running, and the power-down current is specified with
it running.

Wake-up and ready
~~~~~~~~~~~~~~~~~

The sequence after pd falls is fixed by counts in the logic:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Samples after pd falls
     - State
   * - 0 to 3
     - The bias generator runs boosted, with the Gm cell's bias at three
       times its current.
   * - 0 to 11
     - The integrators are held in reset.
   * - from 12
     - The loop runs.
   * - from 32
     - ready is asserted.

valid pulses from the first sample, but codes before ready rises must not be
used. The wake-up row of the performance table gives the time from pd falling
until the 16-sample average code is within 1% of full scale of its final value.

Power-up
~~~~~~~~

pd must be held high while vdd rises and until vdd is within its range. There
is no power-on clear, so a supply ramp with pd low leaves the registers, ready
among them, in an unknown state.

Performance
-----------

Each row of the specification is given with its condition, its least value,
its value at the typical corner and its greatest value over the corners and
mismatch samples of the run named in the table's title. The noise row is an
estimate from .noise, because ngspice has no periodic noise analysis. A row
that the run did not measure is marked so, and its value cells are empty.

.. include:: datasheet_values.rst

Sources of the figures
----------------------

gm_core is simulated from its extracted layout in every bench that contains
it. The other analog blocks are schematics with junction areas and estimated
wire loads. The kit cells of the switch drivers and the logic are simulated
from the kit's extracted layout where the table says so, and from the kit's
netlist elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Figures
     - Bench
     - Source
   * - span, wake-up
     - dc_transfer
     - Whole circuit, schematic with gm_core extracted, the logic as RTL in
       ngspice through d_cosim.
   * - model agreement
     - dc_transfer
     - The model against the same whole-circuit runs.
   * - noise
     - noise
     - Front end with its loads, .noise, schematic with gm_core and the kit
       cells extracted. The feedback DAC's and the quantizer's sampled noise
       are added from .noise of a DAC unit and from kT/C.
   * - Gm linearity
     - gm_lin
     - bias_gen and gm_core, DC sweep, schematic with gm_core extracted.
   * - power-down current, active power
     - pdown, power
     - Whole circuit with the logic mapped to kit cells, schematic with
       gm_core and the kit cells extracted.
   * - phase margins, Gm settling at release
     - stab_gm, stab_cmfb, stab_ota, stab_ota_cm, wake_gm
     - Each loop biased by bias_gen, schematic with gm_core (where present)
       and the kit cells extracted.
   * - bias start-up
     - startup
     - bias_gen with its gate loads, schematic.
   * - SNDR, dynamic range
     - model_sndr
     - Model, its parameters from block benches (schematic with gm_core
       extracted) run at the same corner and mismatch seed.
   * - logic bench, reset test
     - logic_bench, logic_reset
     - RTL in Icarus.
   * - setup and hold slack, violations
     - flow
     - eupnix_ctrl routed by the OpenROAD flow on sky130_fd_sc_hd, timed at
       its slow and fast Liberty corners.

Model
-----

SNDR and dynamic range come from a sample-by-sample model of the loop, because
2^17 samples of the whole circuit would take weeks in ngspice. It carries the
charge-sharing loss of the integrating node, the Gm cell's DC transfer, each
feedback DAC unit's charge with its own mismatch and the data-weighted
selection, the CDAC's bit steps, the residue integrator's gain, the
comparator's offset, and the front end's noise as seeded samples with the
.noise density. Every parameter is measured by a block bench at the same
corner and mismatch seed as the figure. The comparator's own noise is not
included, and its residue pair is taken at the same weight as its CDAC pair.

SNDR is taken for a 400 mVpp sine at 2031.25 Hz over 2^17 samples with a Hann
window. Dynamic range is the input level, against 400 mVpp, at which the SNDR
extrapolates to 0 dB, negated, from the levels at or below -20 dB. The model's
mean code at +/-200 mV DC is compared with every corner's whole-circuit run in
the model agreement row.

Plots
-----

The plots are made by tools/plots.py (``make plots``) from the run folders of a
signoff run, and each names that run in its title.

.. figure:: gm_linearity.png

   Gm deviation from its zero-input value against the differential input, at
   every corner of the run and at each mismatch sample, from the gm_lin bench
   (schematic with gm_core extracted).

.. figure:: noise_psd.png

   Input-referred noise density of the front end from 10 Hz to 10 kHz at every
   corner of the run, from .noise in the noise bench (schematic with gm_core
   extracted). The sampled noise of the DAC and the quantizer is not in this
   curve.

.. figure:: wakeup.png

   Codes and their 16-sample average after pd falls at the typical corner, for
   both inputs of the dc_transfer bench (schematic with gm_core extracted),
   with the band of +/-0.16 code around each run's final mean. Where the run
   holds the model's codes, the model's average is drawn dashed.

.. figure:: spectrum.png

   Output spectrum of the model at the typical corner, from the model_sndr
   bench (model).

.. figure:: sndr_level.png

   SNDR against the input level, from the model_sndr bench (model), at every
   corner of the run and at each mismatch sample.

.. figure:: gm_core_layout.png

   Layout of gm_core, made by layout/plot.py from the GDS of ``make layout``.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - gm_core
     - Per half, a pfet_01v8_lvt input device held at constant current by a
       folded-cascode auxiliary amplifier and an NMOS shunt, R_S between the
       source nodes, and a cascoded, degenerated mirror into the integrating
       node. Drawn in Magic.
   * - gm_bias
     - The Gm cell's bias levels and its power-down drive.
   * - cmfb
     - Degenerated PMOS cascode loads, with the common mode sensed by a
       differential-difference pair.
   * - integrator
     - gm_bias, gm_core, cmfb, C_INT and its reset switch.
   * - dac_unit, dac
     - 15 units a side, each precharged to vdd or vss and dumped into the
       integrating node.
   * - sar_cdac, comparator, residue_ota, nssar
     - Binary CDAC with an attenuating capacitor, StrongARM comparator with a
       second input pair for the integrated residue, and an inverter-based
       residue integrator with its own common-mode loop.
   * - bias_gen
     - Beta multiplier on res_high_po with start-up, mirrors, the vmid
       divider, the wake-up boost and the power-down clamps.
   * - eupnix_ctrl
     - Phases, SAR, DAC selection, sample counter and clock gates, in
       SystemVerilog mapped to sky130_fd_sc_hd.
