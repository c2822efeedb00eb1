.subckt bias_gen vdd vss pd boost vmid ib_gm ib_cmfb ib_sar

* control complements
xinvpd pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
xinvboost boost vss vss vdd vdd boostb sky130_fd_sc_hd__inv_1

* beta multiplier core
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, weak inversion at 0.5 uA
xmn2a vp vn rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 as separate units
xmn2b vp vn rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c vp vn rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d vp vn rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcore rs vss vss sky130_fd_pr__res_high_po w=0.35 l=106 $ n ut ln(4) / 0.5 uA
xmp3 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
xppdvp vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpdvn vn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* long pull-up stack, about 0.1 uA once the core runs; its switch sits at the st end so that the
* stack stays charged in power-down and kicks st up at once when pd falls
xpst1 st1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpst2 st2 vss st1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpst3 st3 vss st2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpst4 st4 vss st3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpst5 st5 vss st4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpst6 st6 vss st5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpst7 st7 vss st6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpst8 st8 vss st7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpst0 st pd st8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstoff st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the pull-up once vn is up
xnstpd st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnstart vp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirrors, 0.5 uA units
xpgm1 ib_gm vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm2 ib_gm vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm3 ib_gm vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgm4 ib_gm vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcmfb1 ib_cmfb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcmfb2 ib_cmfb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsar1 ib_sar vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsar2 ib_sar vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake-up boost legs
* ib_gm runs at three times its current during the boost; at twice, the Gm cell's shunt gates
* were still rising when the boost ended at ss_cold
xpgmb1 gmb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgmb2 gmb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgmb3 gmb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgmb4 gmb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgmb5 gmb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgmb6 gmb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgmb7 gmb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgmb8 gmb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgmb ib_gm boostb gmb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcmfbb cmfbb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscmfbb ib_cmfb boostb cmfbb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsarb sarb vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssarb ib_sar boostb sarb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output clamps in power-down
xnpdgm ib_gm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpdcmfb ib_cmfb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpdsar ib_sar pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vmid divider, 1 uA
xpmid mtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmidt1 mtop mt1 vss sky130_fd_pr__res_high_po w=0.35 l=230
xrmidt2 mt1 mt2 vss sky130_fd_pr__res_high_po w=0.35 l=230
xrmidt3 mt2 mt3 vss sky130_fd_pr__res_high_po w=0.35 l=230
xrmidt4 mt3 vmid vss sky130_fd_pr__res_high_po w=0.35 l=230
xrmidb1 vmid mb1 vss sky130_fd_pr__res_high_po w=0.35 l=230
xrmidb2 mb1 mb2 vss sky130_fd_pr__res_high_po w=0.35 l=230
xrmidb3 mb2 mb3 vss sky130_fd_pr__res_high_po w=0.35 l=230
xrmidb4 mb3 mbot vss sky130_fd_pr__res_high_po w=0.35 l=230
xnmid mbot pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpdmid vmid pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vmid boost divider, 15 uA for four samples
* wide switches keep their on-resistance within 0.5% of the 60 kOhm legs, so vmid does not step when boost ends
xpmidb1 btop pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpmidb2 btop2 boostb btop vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrmidbt btop2 vmid vss sky130_fd_pr__res_high_po w=0.35 l=60
xrmidbb vmid bbot vss sky130_fd_pr__res_high_po w=0.35 l=60
xnmidb bbot boost vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vmid decoupling
xcmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcmid2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire loads
cwire_vp vp vss 20f
cwire_vn vn vss 5f
cwire_rs rs vss 5f
cwire_st st vss 2f
cwire_st1 st1 vss 1f
cwire_st2 st2 vss 1f
cwire_st3 st3 vss 1f
cwire_st4 st4 vss 1f
cwire_st5 st5 vss 1f
cwire_st6 st6 vss 1f
cwire_st7 st7 vss 1f
cwire_st8 st8 vss 1f
cwire_pd pd vss 5f
cwire_pdb pdb vss 3f
cwire_boost boost vss 3f
cwire_boostb boostb vss 3f
cwire_gmb gmb vss 2f
cwire_cmfbb cmfbb vss 2f
cwire_sarb sarb vss 2f
cwire_ib_gm ib_gm vss 20f
cwire_ib_cmfb ib_cmfb vss 20f
cwire_ib_sar ib_sar vss 20f
cwire_vmid vmid vss 20f
cwire_mtop mtop vss 2f
cwire_mt1 mt1 vss 2f
cwire_mt2 mt2 vss 2f
cwire_mt3 mt3 vss 2f
cwire_mb1 mb1 vss 2f
cwire_mb2 mb2 vss 2f
cwire_mb3 mb3 vss 2f
cwire_mbot mbot vss 2f
cwire_btop btop vss 1f
cwire_btop2 btop2 vss 1f
cwire_bbot bbot vss 1f

.ends bias_gen
