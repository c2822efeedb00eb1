.subckt dac_unit outp outn up upb dn dnb dump dumpb vdd vss

* unit capacitors
* 8.08 um square, and the switched plate's junctions and wiring bring C_u,eff to 140 fF at tt
xcup platep vss sky130_fd_pr__cap_mim_m3_1 w=8.08 l=8.08
xcun platen vss sky130_fd_pr__cap_mim_m3_1 w=8.08 l=8.08

* precharge, outp side
xnprep platep up vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.17 as=0.17 pd=1.76 ps=1.76
xpprep platep dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.59 l=0.15 ad=0.17 as=0.17 pd=1.76 ps=1.76

* precharge, outn side
xnpren platen dn vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=0.15 ad=0.17 as=0.17 pd=1.76 ps=1.76
xppren platen upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.59 l=0.15 ad=0.17 as=0.17 pd=1.76 ps=1.76

* dump gates
* the lvt nfet settles a plate from vdd to vmid alone at ss_cold, where the standard pfet is cut off near vmid
* two fingers of 0.7 um keep the lvt nfet in the narrow model, because one finger of 1.4 um leaks 0.044% of a code step at ff_hot
* standard vt pfet because an lvt pfet leaks 29% of a code step at ff_hot while its plate holds vdd
xndump_p outp dump platep vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=2 ad=0.2 as=0.41 pd=1.98 ps=3.96
xpdump_p outp dumpb platep vdd sky130_fd_pr__pfet_01v8 w=0.59 l=0.35 ad=0.17 as=0.17 pd=1.76 ps=1.76
xndump_n outn dump platen vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=2 ad=0.2 as=0.41 pd=1.98 ps=3.96
xpdump_n outn dumpb platen vdd sky130_fd_pr__pfet_01v8 w=0.59 l=0.35 ad=0.17 as=0.17 pd=1.76 ps=1.76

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
