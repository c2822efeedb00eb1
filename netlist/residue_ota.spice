.subckt residue_ota sump sumn intp intn ib pd pdb vdd vss

* bias
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA near 0.65 V
xtail vsx ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, all inverters share 1 uA

* gm inverters
xgmpp intp sump vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ regular vt puts the trip point near 0.95 V at 0.4 uA, a little above the top plates
xgmnp intp sump vsx vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmpn intn sumn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgmnn intn sumn vsx vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode loads, an eighth of the gm inverters
* the cross-coupled pair cancels the diode load for differential signals and doubles it for common mode
xcmdpp intp intp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmdpn intp intp vsx vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmxpp intp intn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmxpn intp intn vsx vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmdnp intn intn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmdnn intn intn vsx vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcmxnp intn intp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmxnn intn intp vsx vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power down
xpdib ib pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdvsx vsx pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source rail to vdd, so the inverters carry nothing

* estimated wire loads
cwire_sump sump vss 2f
cwire_sumn sumn vss 2f
cwire_intp intp vss 3f
cwire_intn intn vss 3f
cwire_ib ib vss 5f
cwire_vsx vsx vss 2f
cwire_pd pd vss 2f
cwire_pdb pdb vss 2f

.ends residue_ota
