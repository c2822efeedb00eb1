.subckt sar_cdac vinp vinn topp topn sump sumn intp intn vmid samp sampb rsttop rsttopb rs rsb integ integb irst irstb g3p g2p g1p g0p g3n g2n g1n g0n vdd vss

* sampling switches
xsampnp vinp samp topp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low vt: the gates see only 0.8 V of drive at mid-rail and 1.62 V
xsamppp vinp sampb topp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsampnn vinn samp topn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsamppn vinn sampb topn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plate reset
xrstnp vmid rsttop topp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstpp vmid rsttopb topp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstnn vmid rsttop topn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstpn vmid rsttopb topn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary units of 2.9 fF, just over the 1 um capm minimum, so that 144 units make 0.42 pF
* every capacitor here is built of this unit, so that the ratios hold when the capm edge moves at the corners
* units that always switch together are one instance with m and mult both N: the kit's model takes mult,
* not mf, and divides the mismatch draw by sqrt(mult), so the instance is the sum of N independent units
xcu3p bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=8 mult=8
xcu2p bot2p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=4 mult=4
xcu1p bot1p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=2 mult=2
xcu0p bot0p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=8 mult=8
xcu2n bot2n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=4 mult=4
xcu1n bot1n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=2 mult=2
xcu0n bot0n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* attenuating capacitors, 124 units: with the binary units and the parasitics, 144 units a side
xcattp vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=124 mult=124
xcattn vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=124 mult=124

* bottom plate drivers, sized with the bit weight
* pfet length 0.25 um: at 0.15 um the off device leaks about 50 nA/um at ff_hot
xbn3p bot3p g3p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp3p bot3p g3p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbn2p bot2p g2p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2p bot2p g2p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1p bot1p g1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1p bot1p g1p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn0p bot0p g0p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0p bot0p g0p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn3n bot3n g3n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp3n bot3n g3n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbn2n bot2n g2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2n bot2n g2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1n bot1n g1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1n bot1n g1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn0n bot0n g0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0n bot0n g0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* residue sharing, three times the minimum switch for the three times larger c_rs
xrsnp topp rs rsp vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrspp topp rsb rsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrsnn topn rs rsn vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xrspn topn rsb rsn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* c_rs, 108 units floating between the halves, half of them reversed so that both halves see the same bottom plate
* three times the 36 units that a unity residue gain alone needs, so that its kT/C stays under the top plates'
xcrsa rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=54 mult=54
xcrsb rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=54 mult=54

* integration, crossed so that a positive residue raises intp - intn
xintnp rsp integ sumn vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xintpp rsp integb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xintnn rsn integ sump vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xintpn rsn integb sump vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* c_int,sar, 84 units: 2.8% under c_rs c_top / (c_top + c_rs), which makes up for the ota's finite loop gain
xcintp sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=84 mult=84
xcintn sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=84 mult=84

* integrator reset
xirstnp sump irst intp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirstpp sump irstb intp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirstnn sumn irst intn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirstpn sumn irstb intn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwire_vinp vinp vss 5f
cwire_vinn vinn vss 5f
cwire_topp topp vss 5f
cwire_topn topn vss 5f
cwire_rsp rsp vss 2f
cwire_rsn rsn vss 2f
cwire_sump sump vss 2f
cwire_sumn sumn vss 2f
cwire_intp intp vss 3f
cwire_intn intn vss 3f
cwire_vmid vmid vss 3f
cwire_bot0p bot0p vss 2f
cwire_bot1p bot1p vss 2f
cwire_bot2p bot2p vss 3f
cwire_bot3p bot3p vss 4f
cwire_bot0n bot0n vss 2f
cwire_bot1n bot1n vss 2f
cwire_bot2n bot2n vss 3f
cwire_bot3n bot3n vss 4f
cwire_samp samp vss 2f
cwire_sampb sampb vss 2f
cwire_rsttop rsttop vss 2f
cwire_rsttopb rsttopb vss 2f
cwire_rs rs vss 2f
cwire_rsb rsb vss 2f
cwire_integ integ vss 2f
cwire_integb integb vss 2f
cwire_irst irst vss 2f
cwire_irstb irstb vss 2f
cwire_g3p g3p vss 2f
cwire_g2p g2p vss 2f
cwire_g1p g1p vss 2f
cwire_g0p g0p vss 2f
cwire_g3n g3n vss 2f
cwire_g2n g2n vss 2f
cwire_g1n g1n vss 2f
cwire_g0n g0n vss 2f

.ends sar_cdac
