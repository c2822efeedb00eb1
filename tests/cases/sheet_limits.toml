kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "span"
figure = "dc_transfer.span_pct_fs"
min = 35
max = 90
unit = "% FS"
about = "Code span of a +/-200 mV DC input"

[[spec]]
name = "noise"
figure = "noise.irn_uvrms"
max = 25
unit = "uVrms"
about = "(1) Input-referred noise, 10 Hz to 10 kHz | estimate"

[[spec]]
name = "gm_linearity"
figure = "gm_lin.gm_dev_pct"
max = 0.1
unit = "%"
about = "Gm deviation across +/-200 mV"

[[spec]]
name = "gm_linearity_mismatch"
figure = "gm_lin.gm_dev_pct"
max = 0.1
unit = "%"
samples = 3
about = "Gm deviation across +/-200 mV, fixed-seed mismatch"

[[spec]]
name = "sndr"
figure = "model_sndr.sndr_db"
min = 66
unit = "dB"
samples = 2
about = "SNDR on the model"

[[spec]]
name = "model_agreement"
figure = "dc_transfer.model_error_pct_fs"
max = 0.3
unit = "% FS"
about = "Model against the transistors at DC inputs"

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0
about = "Routing and DRC violations"

[[spec]]
name = "pd_current_27c"
figure = "pdown.ipd_clock_stopped_ua"
max = 0.1
unit = "uA"
stretch = true
at = {temp = 27}
about = "Power-down current at 27 C, clock stopped"
