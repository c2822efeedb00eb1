yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/eupnix_clock_gate.sv rtl/eupnix_ctrl.sv --top eupnix_ctrl
hierarchy -check -top eupnix_ctrl
synth -top eupnix_ctrl -flatten
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty -dont_use *lpflow* -dont_use *clkinv* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
tee -o $out/eupnix_ctrl.stat stat -liberty $liberty
write_json $out/eupnix_ctrl.json
write_verilog -noattr $out/eupnix_ctrl_mapped.v
