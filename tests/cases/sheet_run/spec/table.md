| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span of a +/-200 mV DC input | at least 35, at most 90 | 39.6 | % FS | ss_hot | 39.6 | 56.201 | met on the schematic |
| (1) Input-referred noise, 10 Hz to 10 kHz \| estimate | at most 25 |  | uVrms |  |  |  | not measured |
| Gm deviation across +/-200 mV | at most 0.1 | 0.057867 | % | ff_hot | 0.0036079 | 0.057867 | met on the schematic |
| Gm deviation across +/-200 mV, fixed-seed mismatch | at most 0.1 | 0.024294 | % | tt sample 2 | 0.0039219 | 0.024294 | met on the schematic |
| SNDR on the model | at least 66 | 69.5 | dB | tt sample 2 | 69.5 | 71.25 | met on the schematic |
| Model against the transistors at DC inputs | at most 0.3 | 0.25 | % FS | ss_hot | 0.12 | 0.25 | met on the schematic |
| Routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Power-down current at 27 C, clock stopped | at most 0.1 | 0.012825 | uA | ff_hot temp=27 | 0.0015844 | 0.012825 | met on the schematic (stretch) |
| Gm cell's nodes at release, within 2% of their final values | at most 2 | 2.5 | % | ss_hot | 0.42444 | 2.5 | missed on the schematic |
