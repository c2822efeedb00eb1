* The cells of bench noise
* gm_core, extracted by Magic
.subckt gm_core a b
.ends gm_core

* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 a b
.ends sky130_fd_sc_hd__inv_1

* bias_gen
.subckt bias_gen a b
.ends bias_gen

* cmfb
.subckt cmfb a b
.ends cmfb

