* The cells of bench gm_lin
* gm_core, extracted by Magic
.subckt gm_core a b
.ends gm_core

* bias_gen
.subckt bias_gen a b
.ends bias_gen

* gm_bias
.subckt gm_bias a b
.ends gm_bias

