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
xcu3p_1 bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3p_2 bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3p_3 bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3p_4 bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3p_5 bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3p_6 bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3p_7 bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3p_8 bot3p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu2p_1 bot2p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu2p_2 bot2p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu2p_3 bot2p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu2p_4 bot2p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu1p_1 bot1p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu1p_2 bot1p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu0p_1 bot0p topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n_1 bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n_2 bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n_3 bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n_4 bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n_5 bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n_6 bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n_7 bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu3n_8 bot3n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu2n_1 bot2n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu2n_2 bot2n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu2n_3 bot2n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu2n_4 bot2n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu1n_1 bot1n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu1n_2 bot1n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcu0n_1 bot0n topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* attenuating capacitors, 124 units: with the binary units and the parasitics, 144 units a side
xcattp_1 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_2 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_3 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_4 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_5 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_6 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_7 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_8 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_9 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_10 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_11 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_12 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_13 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_14 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_15 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_16 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_17 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_18 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_19 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_20 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_21 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_22 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_23 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_24 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_25 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_26 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_27 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_28 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_29 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_30 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_31 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_32 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_33 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_34 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_35 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_36 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_37 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_38 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_39 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_40 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_41 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_42 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_43 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_44 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_45 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_46 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_47 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_48 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_49 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_50 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_51 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_52 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_53 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_54 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_55 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_56 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_57 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_58 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_59 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_60 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_61 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_62 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_63 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_64 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_65 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_66 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_67 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_68 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_69 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_70 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_71 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_72 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_73 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_74 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_75 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_76 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_77 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_78 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_79 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_80 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_81 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_82 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_83 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_84 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_85 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_86 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_87 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_88 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_89 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_90 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_91 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_92 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_93 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_94 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_95 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_96 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_97 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_98 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_99 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_100 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_101 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_102 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_103 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_104 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_105 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_106 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_107 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_108 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_109 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_110 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_111 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_112 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_113 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_114 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_115 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_116 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_117 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_118 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_119 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_120 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_121 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_122 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_123 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattp_124 vss topp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_1 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_2 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_3 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_4 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_5 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_6 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_7 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_8 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_9 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_10 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_11 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_12 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_13 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_14 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_15 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_16 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_17 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_18 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_19 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_20 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_21 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_22 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_23 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_24 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_25 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_26 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_27 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_28 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_29 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_30 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_31 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_32 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_33 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_34 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_35 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_36 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_37 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_38 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_39 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_40 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_41 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_42 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_43 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_44 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_45 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_46 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_47 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_48 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_49 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_50 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_51 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_52 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_53 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_54 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_55 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_56 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_57 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_58 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_59 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_60 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_61 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_62 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_63 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_64 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_65 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_66 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_67 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_68 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_69 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_70 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_71 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_72 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_73 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_74 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_75 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_76 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_77 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_78 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_79 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_80 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_81 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_82 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_83 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_84 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_85 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_86 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_87 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_88 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_89 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_90 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_91 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_92 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_93 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_94 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_95 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_96 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_97 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_98 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_99 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_100 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_101 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_102 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_103 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_104 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_105 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_106 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_107 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_108 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_109 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_110 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_111 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_112 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_113 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_114 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_115 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_116 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_117 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_118 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_119 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_120 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_121 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_122 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_123 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcattn_124 vss topn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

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

* residue sharing
xrsnp topp rs rsp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrspp topp rsb rsp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsnn topn rs rsn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrspn topn rsb rsn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* c_rs, 36 units floating between the halves, half of them reversed so that both halves see the same bottom plate
xcrs1 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs2 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs3 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs4 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs5 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs6 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs7 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs8 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs9 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs10 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs11 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs12 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs13 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs14 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs15 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs16 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs17 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs18 rsp rsn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs19 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs20 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs21 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs22 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs23 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs24 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs25 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs26 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs27 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs28 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs29 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs30 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs31 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs32 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs33 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs34 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs35 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcrs36 rsn rsp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* integration, crossed so that a positive residue raises intp - intn
xintnp rsp integ sumn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xintpp rsp integb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xintnn rsn integ sump vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xintpn rsn integb sump vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* c_int,sar, 48 units: 1% under c_rs c_top / (c_top + c_rs), which makes up for the ota's finite loop gain
xcintp_1 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_2 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_3 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_4 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_5 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_6 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_7 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_8 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_9 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_10 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_11 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_12 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_13 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_14 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_15 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_16 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_17 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_18 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_19 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_20 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_21 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_22 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_23 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_24 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_25 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_26 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_27 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_28 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_29 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_30 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_31 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_32 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_33 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_34 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_35 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_36 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_37 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_38 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_39 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_40 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_41 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_42 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_43 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_44 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_45 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_46 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_47 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintp_48 sump intp sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_1 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_2 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_3 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_4 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_5 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_6 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_7 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_8 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_9 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_10 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_11 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_12 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_13 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_14 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_15 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_16 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_17 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_18 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_19 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_20 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_21 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_22 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_23 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_24 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_25 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_26 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_27 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_28 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_29 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_30 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_31 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_32 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_33 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_34 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_35 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_36 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_37 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_38 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_39 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_40 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_41 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_42 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_43 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_44 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_45 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_46 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_47 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcintn_48 sumn intn sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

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
