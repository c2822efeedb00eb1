.subckt dac_unit outp outn up upb dn dnb dump dumpb vdd vss

* unit capacitors
* 6.79 um square, and the switched plate's junctions and wiring bring C_u,eff to 100 fF at tt
xcup platep vss sky130_fd_pr__cap_mim_m3_1 w=6.79 l=6.79
xcun platen vss sky130_fd_pr__cap_mim_m3_1 w=6.79 l=6.79

* precharge, outp side
xnprep platep up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpprep platep dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge, outn side
xnpren platen dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xppren platen upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump gates
* the lvt nfet settles a plate from vdd to vmid alone at ss_cold, where the standard pfet is cut off near vmid
* standard vt pfet because an lvt pfet leaks 0.2 uA at ff_hot while its plate holds vdd, 29% of a code step
xndump_p outp dump platep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdump_p outp dumpb platep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndump_n outn dump platen vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdump_n outn dumpb platen vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cwire_platep platep vss 2f
cwire_platen platen vss 2f
cwire_outp outp vss 5f
cwire_outn outn vss 5f
cwire_up up vss 2f
cwire_upb upb vss 2f
cwire_dn dn vss 2f
cwire_dnb dnb vss 2f
cwire_dump dump vss 3f
cwire_dumpb dumpb vss 3f

.ends dac_unit
