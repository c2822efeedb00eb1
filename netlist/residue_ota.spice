.subckt residue_ota sump sumn intp intn sensep sensen vmid ib pd pdb vdd vss

* bias
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA near 0.65 V
xtail vsx ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1, all inverters share 2 uA, for the 1.8 times larger c_int,sar

* gm inverters between current-fed rails
* both rails float, so the inverters keep 2 uA although the summing nodes settle at the top plates' level
* low vt leaves 0.13 V for the rail source above vps and 0.23 V for the tail below vsx at ss_cold
* the pmos bulk sits on vdd: the body effect adds 0.13 V at ff_hot to vsg, which here is also vsd, and only
* 0.03 V at ss_cold, where vps has the least room
xgmpp intp sump vps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgmnp intp sump vsx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmpn intn sumn vps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgmnn intn sumn vsx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode loop
* two sense pairs compare the outputs, as the comparator's residue pair sees them, with vmid, and the
* current of their vmid halves, mirrored, feeds the top rail; two half-width units in series give each
* pair about 0.25 uA, an eighth of the rail's, and track the bias diode at every corner
xstaila1 sta ib sta2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstaila2 sta2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstailb1 stb ib stb2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstailb2 stb2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenp vdd sensep sta vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenrp pg vmid sta vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenn vdd sensen stb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenrn pg vmid stb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptop vps pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11 $ unit devices, since one w=8 device gives only 2.5 times the diode; eleven centre the output on vmid at tt

* rail capacitors, common mode only, doubled with the rail current so that the common-mode loop and its start keep their time constants
xcvps vps vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcvsx vsx vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* power down
xpdib ib pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvsx vsx pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source rail to vdd, so the inverters carry nothing
xpdpg pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cwire_sump sump vss 2f
cwire_sumn sumn vss 2f
cwire_intp intp vss 3f
cwire_intn intn vss 3f
cwire_ib ib vss 5f
cwire_vsx vsx vss 2f
cwire_vps vps vss 2f
cwire_sta sta vss 1f
cwire_stb stb vss 1f
cwire_pg pg vss 2f
cwire_vmid vmid vss 2f
cwire_sensep sensep vss 1f
cwire_sensen sensen vss 1f
cwire_pd pd vss 2f
cwire_pdb pdb vss 2f

.ends residue_ota
