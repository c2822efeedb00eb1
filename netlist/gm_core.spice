.subckt gm_core inp inn outp outn ib vbp vpc vbc vcn pd_on vdd vss

* half p: current source into the source node
Xr_csp vdd csp vss sky130_fd_pr__res_high_po w=0.35 l=24.18 $ 24.5 kOhm
Xmp_csp1 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 4.9 uA in seven units
Xmp_csp2 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csp3 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csp4 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csp5 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csp6 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csp7 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38

* half p: input device, body tied to the source against body effect
Xmp_inp1 dp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 1.4 uA in four fingers, deep weak inversion for a low source-gate drop, long for output resistance
Xmp_inp2 dp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58
Xmp_inp3 dp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58
Xmp_inp4 dp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58

* half p: folded cascode auxiliary amplifier
Xmn_kp1 dp ib kp vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 2.1 uA in three units, 0.19 V
Xmn_kp2 dp ib kp vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_kp3 dp ib kp vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xr_kp kp vss vss sky130_fd_pr__res_high_po w=0.35 l=92.13 $ 90.6 kOhm
Xmn_fp xp vbc dp vss sky130_fd_pr__nfet_01v8 w=11.2 l=2 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 0.7 uA, 22.4 um^2 against flicker; a wider one costs phase margin
Xr_pxp vdd pxp vss sky130_fd_pr__res_high_po w=0.35 l=175.17 $ 171.4 kOhm
Xmp_pxp pcp vbp pxp pxp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 0.7 uA, one unit
Xmp_pcp xp vpc pcp pcp sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* half p: shunt device at the source node and its output copy
Xmn_shcp sp vcn shdp vss sky130_fd_pr__nfet_01v8 w=33.6 l=4 ad=9.744 as=9.744 pd=67.78 ps=67.78 $ cascode, large because its offset moves the copy ratio near full current
* poly link in the shunt gate line, which the loop-gain bench bridges with its probe
Xr_probep xp gp vss sky130_fd_pr__res_high_po w=5.73 l=1
Xmn_shp shdp gp shsp vss sky130_fd_pr__nfet_01v8 w=112 l=10 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 3.5 uA quiescent, 2.1 to 4.9 uA; weak inversion keeps gm R above 5, so mismatch to its copy stays a fixed offset; 1120 um^2 against flicker
Xr_shp shsp vss vss sky130_fd_pr__res_high_po w=0.69 l=115.28 $ 53.6 kOhm, 0.26 V at 4.9 uA, 0.30 V at ff_hot under the cascode
Xmn_mcp outp vcn mdp vss sky130_fd_pr__nfet_01v8 w=33.6 l=4 ad=9.744 as=9.744 pd=67.78 ps=67.78 $ cascode
Xmn_mp mdp xp msp vss sky130_fd_pr__nfet_01v8 w=112 l=10 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ matched to the shunt device
Xr_mp msp vss vss sky130_fd_pr__res_high_po w=0.69 l=115.28 $ 53.6 kOhm

* half n: current source into the source node
Xr_csn vdd csn vss sky130_fd_pr__res_high_po w=0.35 l=24.18 $ 24.5 kOhm
Xmp_csn1 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 4.9 uA in seven units
Xmp_csn2 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csn3 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csn4 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csn5 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csn6 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38
Xmp_csn7 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38

* half n: input device, body tied to the source against body effect
Xmp_inn1 dn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 1.4 uA in four fingers, deep weak inversion for a low source-gate drop, long for output resistance
Xmp_inn2 dn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58
Xmp_inn3 dn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58
Xmp_inn4 dn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=56 l=4 ad=16.24 as=16.24 pd=112.58 ps=112.58

* half n: folded cascode auxiliary amplifier
Xmn_kn1 dn ib kn vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 2.1 uA in three units, 0.19 V
Xmn_kn2 dn ib kn vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_kn3 dn ib kn vss sky130_fd_pr__nfet_01v8 w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xr_kn kn vss vss sky130_fd_pr__res_high_po w=0.35 l=92.13 $ 90.6 kOhm
Xmn_fn xn vbc dn vss sky130_fd_pr__nfet_01v8 w=11.2 l=2 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ 0.7 uA, 22.4 um^2 against flicker; a wider one costs phase margin
Xr_pxn vdd pxn vss sky130_fd_pr__res_high_po w=0.35 l=175.17 $ 171.4 kOhm
Xmp_pxn pcn vbp pxn pxn sky130_fd_pr__pfet_01v8_lvt w=22.4 l=8 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 0.7 uA, one unit
Xmp_pcn xn vpc pcn pcn sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* half n: shunt device at the source node and its output copy
Xmn_shcn sn vcn shdn vss sky130_fd_pr__nfet_01v8 w=33.6 l=4 ad=9.744 as=9.744 pd=67.78 ps=67.78 $ cascode, large because its offset moves the copy ratio near full current
* poly link in the shunt gate line, which the loop-gain bench bridges with its probe
Xr_proben xn gn vss sky130_fd_pr__res_high_po w=5.73 l=1
Xmn_shn shdn gn shsn vss sky130_fd_pr__nfet_01v8 w=112 l=10 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 3.5 uA quiescent, 2.1 to 4.9 uA; weak inversion keeps gm R above 5, so mismatch to its copy stays a fixed offset; 1120 um^2 against flicker
Xr_shn shsn vss vss sky130_fd_pr__res_high_po w=0.69 l=115.28 $ 53.6 kOhm, 0.26 V at 4.9 uA, 0.30 V at ff_hot under the cascode
Xmn_mcn outn vcn mdn vss sky130_fd_pr__nfet_01v8 w=33.6 l=4 ad=9.744 as=9.744 pd=67.78 ps=67.78 $ cascode
Xmn_mn mdn xn msn vss sky130_fd_pr__nfet_01v8 w=112 l=10 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ matched to the shunt device
Xr_mn msn vss vss sky130_fd_pr__res_high_po w=0.69 l=115.28 $ 53.6 kOhm

* degeneration, 142.9 kOhm in eight 17.86 kOhm segments for interdigitation
Xr_s1 sp rs1 vss sky130_fd_pr__res_high_po w=1.41 l=78.05
Xr_s2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1.41 l=78.05
Xr_s3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=78.05
Xr_s4 rs3 rmid vss sky130_fd_pr__res_high_po w=1.41 l=78.05
Xr_s5 rmid rs5 vss sky130_fd_pr__res_high_po w=1.41 l=78.05
Xr_s6 rs5 rs6 vss sky130_fd_pr__res_high_po w=1.41 l=78.05
Xr_s7 rs6 rs7 vss sky130_fd_pr__res_high_po w=1.41 l=78.05
Xr_s8 rs7 sn vss sky130_fd_pr__res_high_po w=1.41 l=78.05

* power-down clamps
Xmn_off_xp xp pd_on vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xmn_off_xn xn pd_on vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

.ends gm_core
