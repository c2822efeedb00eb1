.subckt comparator inp inn resp resn clk pd ib out vdd vss

* input pairs, each on its own current-limited foot
* fixed and equal pair currents keep the two weights equal while the residue integrator's common mode sits
* a few mV off the top plates' level, and low vt keeps the pairs conducting at 0.65 V
xin1p dp inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate load small beside 0.42 pF
xin1n dn inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin2p dp resp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the cdac pair for equal weight
xin2n dn resn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfoot1 tail1 clk foot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit1 foot1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 8 uA while clk is high
xfoot2 tail2 clk foot2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit2 foot2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias filter against the clock kick through the limiting devices
xrbias ib nbias vss sky130_fd_pr__res_high_po w=0.35 l=20
xcbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 m=10 mult=10

* regeneration
* every pfet here is 0.25 um long, since at 0.15 um the off device leaks about 50 nA/um at ff_hot
xlnp on op dp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlnn op on dn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlpp on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlpn op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge
xpreop op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpreon on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpredp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpredn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers, equal loads on both sides
xbufnop opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufpop opb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufnon onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufpon onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nor latch, pd forces q low
xqn1 q opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn3 q pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp1 q1 opb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqp2 q2 qb q1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqp3 q pd q2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xqbn1 qb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbp1 qb1 onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbp2 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver
xo1n qx q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p qx q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2n out qx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2p out qx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* estimated wire loads
cwire_inp inp vss 2f
cwire_inn inn vss 2f
cwire_resp resp vss 2f
cwire_resn resn vss 2f
cwire_clk clk vss 3f
cwire_pd pd vss 2f
cwire_tail1 tail1 vss 1f
cwire_tail2 tail2 vss 1f
cwire_foot1 foot1 vss 1f
cwire_foot2 foot2 vss 1f
cwire_nbias nbias vss 1f
cwire_ib ib vss 2f
cwire_dp dp vss 1f
cwire_dn dn vss 1f
cwire_op op vss 1f
cwire_on on vss 1f
cwire_opb opb vss 1f
cwire_onb onb vss 1f
cwire_q q vss 1f
cwire_qb qb vss 1f
cwire_q1 q1 vss 1f
cwire_q2 q2 vss 1f
cwire_qb1 qb1 vss 1f
cwire_qx qx vss 1f
cwire_out out vss 2f

.ends comparator
