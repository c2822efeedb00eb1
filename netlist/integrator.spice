.subckt integrator inp inn outp outn vmid ib_gm ib_cmfb rst pd vdd vss

* transconductor, its bias levels and common-mode loop
Xgm_bias ib_gm pd vbp vpc vbc vcn pd_on vdd vss gm_bias
Xgm inp inn outp outn ib_gm vbp vpc vbc vcn pd_on vdd vss gm_core
Xcmfb outp outn vmid ib_cmfb pd vdd vss cmfb

* integrating capacitor
* four floating units of 1.77 pF and 3.36 pF to vss give 17.5 pF a side for differential signals; halves swap plates for symmetry
Xcint1 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.56 l=29.56
Xcint2 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.56 l=29.56
Xcint3 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.56 l=29.56
Xcint4 outn outp sky130_fd_pr__cap_mim_m3_1 w=29.56 l=29.56
* 3.36 pF a side to vss sets the common-mode loop's dominant pole, since the floating units carry no common mode
* and the dac units and top plates are on the node for only 5 of the 16 periods
Xcgnd_p outp vss sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79 m=2 mf=2
Xcgnd_n outn vss sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79 m=2 mf=2

* reset switch
Xinv_rst rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
Xinv_rstbuf rst_b vss vss vdd vdd rst_on sky130_fd_sc_hd__inv_1
Xmn_rst outp rst_on outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_rst outp rst_b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends integrator
