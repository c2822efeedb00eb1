.subckt cmfb outp outn vmid ib pd vdd vss

* power-down drive
Xinv_pd pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
Xinv_pdbuf pd_b vss vss vdd vdd pd_on sky130_fd_sc_hd__inv_1

* bias reference
* the drain resistor drops the reference to the tails' drain-source voltage, so the tails copy 0.7:1 without the 10% channel-length error
Xr_ref ib ref_d vss sky130_fd_pr__res_high_po w=0.35 l=307.3 $ 300 kOhm
Xmn_ref1 ref_d ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA in two units
Xmn_ref2 ref_d ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmn_taila taila ib vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=8 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 0.7 uA, common mode only, so left undegenerated for headroom
Xmn_tailb tailb ib vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=8 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 0.7 uA
Xmn_pcas vpc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA

* load cascode gate, cascode sources 0.5 V below vdd
Xr_pcas vdd pcas_s vss sky130_fd_pr__res_high_po w=0.35 l=1025.03 $ 1000 kOhm
Xmp_pcas vpc vpc pcas_s pcas_s sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ density of the load cascodes

* differential difference pair, degenerated for range
* degeneration raised by half keeps the loop's crossover further below the load gates' pole (5 degrees more at ff_hot with the node alone)
Xmn_a1 sense outp a1s vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=4 ad=0.812 as=0.812 pd=5.98 ps=5.98 $ lvt keeps the tail in saturation at ss_cold
Xr_a1 a1s taila vss sky130_fd_pr__res_high_po w=0.35 l=219.22 $ 214.3 kOhm
Xmn_a2 vload vmid a2s vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=4 ad=0.812 as=0.812 pd=5.98 ps=5.98
Xr_a2 a2s taila vss sky130_fd_pr__res_high_po w=0.35 l=219.22 $ 214.3 kOhm
Xmn_b1 sense outn b1s vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=4 ad=0.812 as=0.812 pd=5.98 ps=5.98 $ lvt keeps the tail in saturation at ss_cold
Xr_b1 b1s tailb vss sky130_fd_pr__res_high_po w=0.35 l=219.22 $ 214.3 kOhm
Xmn_b2 vload vmid b2s vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=4 ad=0.812 as=0.812 pd=5.98 ps=5.98
Xr_b2 b2s tailb vss sky130_fd_pr__res_high_po w=0.35 l=219.22 $ 214.3 kOhm
* the reference side carries the diode, so a higher common mode lowers the load current
Xr_sense vdd sense_s vss sky130_fd_pr__res_high_po w=0.35 l=438.75 $ 428.6 kOhm, drop of the diode branch
Xmp_sense sense sense sense_s sense_s sky130_fd_pr__pfet_01v8_lvt w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ balances the drain of the reference side
Xr_diode vdd diode_s vss sky130_fd_pr__res_high_po w=0.35 l=438.75 $ 428.6 kOhm, five times the load resistor
Xmp_diode vload vload diode_s diode_s sky130_fd_pr__pfet_01v8_lvt w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1.4 load units, so the gate line's pole holds against seven loads

* 100 Ohm poly link in the load gate line; the loop-gain bench opens it and inserts its probe
Xr_probe vload vgate vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* degenerated cascode loads, 3.5 uA each
Xr_lp vdd lp vss sky130_fd_pr__res_high_po w=0.35 l=87 $ 85.6 kOhm, 0.3 V against the loads' noise
Xmp_lp1 lcp vgate lp lp sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ seven units, weak inversion, 0.15 V to saturate
Xmp_lp2 lcp vgate lp lp sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_lp3 lcp vgate lp lp sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_lp4 lcp vgate lp lp sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_lp5 lcp vgate lp lp sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_lp6 lcp vgate lp lp sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_lp7 lcp vgate lp lp sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_lcp outp vpc lcp lcp sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xr_ln vdd ln vss sky130_fd_pr__res_high_po w=0.35 l=87 $ 85.6 kOhm, 0.3 V against the loads' noise
Xmp_ln1 lcn vgate ln ln sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ seven units, weak inversion, 0.15 V to saturate
Xmp_ln2 lcn vgate ln ln sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_ln3 lcn vgate ln ln sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_ln4 lcn vgate ln ln sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_ln5 lcn vgate ln ln sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_ln6 lcn vgate ln ln sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_ln7 lcn vgate ln ln sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmp_lcn outn vpc lcn lcn sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* power-down clamps
Xmn_off_ib ib pd_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_off_vload vload pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_off_sense sense pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmp_off_vpc vpc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channels keep the leakage onto the integrating node low
Xmn_off_outp outp pd_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn_off_outn outn pd_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cwire_pd pd vss 3f
cwire_pd_b pd_b vss 2f
cwire_pd_on pd_on vss 2f
cwire_ib ib vss 3f
cwire_ref_d ref_d vss 1f
cwire_taila taila vss 1f
cwire_tailb tailb vss 1f
cwire_vpc vpc vss 1f
cwire_pcas_s pcas_s vss 1f
cwire_sense sense vss 1f
cwire_outp outp vss 20f
cwire_a1s a1s vss 1f
cwire_vload vload vss 2f
cwire_vmid vmid vss 5f
cwire_a2s a2s vss 1f
cwire_outn outn vss 20f
cwire_b1s b1s vss 1f
cwire_b2s b2s vss 1f
cwire_sense_s sense_s vss 1f
cwire_diode_s diode_s vss 1f
cwire_vgate vgate vss 3f
cwire_lp lp vss 1f
cwire_lcp lcp vss 1f
cwire_ln ln vss 1f
cwire_lcn lcn vss 1f
.ends cmfb
