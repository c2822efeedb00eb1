.subckt gm_bias ib pd vbp vpc vbc vcn pd_on vdd vss

* power-down drive
Xinv_pd pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
Xinv_pdbuf pd_b vss vss vdd vdd pd_on sky130_fd_sc_hd__inv_1

* nmos reference
* unit sink 0.5 uA with 0.19 V across its resistor; the ib diode is four units
* W = 8 keeps the saturation voltage low enough for the sinks at ff_hot, where I R is about 20% above tt; wider units slow the ib line after power-down
Xmn_ref1 ib ib ref_s vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA in four units
Xmn_ref2 ib ib ref_s vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn_ref3 ib ib ref_s vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn_ref4 ib ib ref_s vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xr_ref ref_s vss vss sky130_fd_pr__res_high_po w=0.35 l=96.54 $ 95 kOhm

* pmos reference
* eight units on the pmos reference, each 1.4 times the nmos unit, keep the time constant of vbp against the gates of the core's current sources
Xmn_pbias1 vbp ib pbias_s vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 5.6 uA in eight units
Xmn_pbias2 vbp ib pbias_s vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_pbias3 vbp ib pbias_s vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_pbias4 vbp ib pbias_s vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_pbias5 vbp ib pbias_s vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_pbias6 vbp ib pbias_s vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_pbias7 vbp ib pbias_s vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_pbias8 vbp ib pbias_s vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xr_pbias pbias_s vss vss sky130_fd_pr__res_high_po w=0.35 l=34.2 $ 34.2 kOhm
* unit source 0.7 uA with 0.12 V across its resistor; ss_cold leaves 0.4 V above the source node and the current source needs 0.28 V of it to stay stiff
Xr_pref vdd pref_s vss sky130_fd_pr__res_high_po w=0.35 l=21.39 $ 21.8 kOhm
Xmp_ref1 vbp vbp pref_s pref_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ eight units
Xmp_ref2 vbp vbp pref_s pref_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_ref3 vbp vbp pref_s pref_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_ref4 vbp vbp pref_s pref_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_ref5 vbp vbp pref_s pref_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_ref6 vbp vbp pref_s pref_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_ref7 vbp vbp pref_s pref_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_ref8 vbp vbp pref_s pref_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38

* x-node cascode gate, 0.32 V below vdd plus a gate-source drop
Xr_pcas vdd pcas_s vss sky130_fd_pr__res_high_po w=0.35 l=656.69 $ 640 kOhm
Xmp_pcas vpc vpc pcas_s pcas_s sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of the x-node cascodes
Xmn_pcas vpc ib pcas_n vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
Xr_pcas_n pcas_n vss vss sky130_fd_pr__res_high_po w=0.35 l=388.94 $ 380 kOhm

* folded cascode gate, sets the input drains at 0.30 V
* the source node falls to 0.62 V at ff_hot while this level rises with I R; 0.30 V leaves 0.25 V
* across the input device there and keeps the sinks below it saturated at every corner
Xr_fsrc vdd fsrc_s vss sky130_fd_pr__res_high_po w=0.35 l=245.64 $ 240 kOhm
Xmp_fsrc vbc vbp fsrc_s fsrc_s sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit
Xmn_fcas vbc vbc fcas_s vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ density of the folded cascodes
Xr_fcas fcas_s vss vss sky130_fd_pr__res_high_po w=0.35 l=610 $ 594 kOhm

* shunt and mirror cascode gate, cascode sources at 0.46 V
* four units at a quarter of the resistance, because the output common mode couples into vcn through
* the cascodes while it recovers from the wake-up
Xr_csrc vdd csrc_s vss sky130_fd_pr__res_high_po w=0.35 l=43.58 $ 43.4 kOhm
Xmp_csrc vcn vbp csrc_s csrc_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ four units
Xmp_csrc2 vcn vbp csrc_s csrc_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csrc3 vcn vbp csrc_s csrc_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csrc4 vcn vbp csrc_s csrc_s sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmn_ccas vcn vcn ccas_s vss sky130_fd_pr__nfet_01v8 w=26.88 l=4 ad=7.7952 as=7.7952 pd=54.34 ps=54.34 $ four fifths of the cascode width at four fifths of its current
Xr_ccas ccas_s vss vss sky130_fd_pr__res_high_po w=0.35 l=165.79 $ 162.3 kOhm

* power-down clamps
Xmn_off_ib ib pd_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_off_vbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_off_vpc vpc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn_off_vbc vbc pd_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn_off_vcn vcn pd_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, the lines into the drawn core included
cwire_pd pd vss 3f
cwire_pd_b pd_b vss 2f
cwire_pd_on pd_on vss 3f
cwire_ib ib vss 5f
cwire_ref_s ref_s vss 1f
cwire_vbp vbp vss 10f
cwire_pbias_s pbias_s vss 1f
cwire_pref_s pref_s vss 1f
cwire_pcas_s pcas_s vss 1f
cwire_vpc vpc vss 3f
cwire_pcas_n pcas_n vss 1f
cwire_fsrc_s fsrc_s vss 1f
cwire_vbc vbc vss 3f
cwire_fcas_s fcas_s vss 1f
cwire_csrc_s csrc_s vss 1f
cwire_vcn vcn vss 5f
cwire_ccas_s ccas_s vss 1f
.ends gm_bias
