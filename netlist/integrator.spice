.subckt integrator inp inn outp outn vmid ib_gm ib_cmfb rst pd vdd vss

* transconductor, its bias levels and common-mode loop
Xgm_bias ib_gm pd vbp vpc vbc vcn pd_on vdd vss gm_bias
Xgm inp inn outp outn ib_gm vbp vpc vbc vcn pd_on vdd vss gm_core
Xcmfb outp outn vmid ib_cmfb pd vdd vss cmfb

* integrating capacitor
* four floating units of 1.5 pF give 12 pF a side for differential signals; halves swap plates for symmetry
Xcint1 outp outn sky130_fd_pr__cap_mim_m3_1 w=32.22 l=32.22
Xcint2 outn outp sky130_fd_pr__cap_mim_m3_1 w=32.22 l=32.22
Xcint3 outp outn sky130_fd_pr__cap_mim_m3_1 w=32.22 l=32.22
Xcint4 outn outp sky130_fd_pr__cap_mim_m3_1 w=32.22 l=32.22
* 0.5 pF a side to vss sets the dominant pole of the common-mode loop
Xcgnd_p outp vss sky130_fd_pr__cap_mim_m3_1 w=18.61 l=18.61
Xcgnd_n outn vss sky130_fd_pr__cap_mim_m3_1 w=18.61 l=18.61

* reset switch
Xinv_rst rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
Xinv_rstbuf rst_b vss vss vdd vdd rst_on sky130_fd_sc_hd__inv_1
Xmn_rst outp rst_on outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_rst outp rst_b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends integrator
