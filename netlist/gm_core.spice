.subckt gm_core inp inn outp outn ib vbp vpc vbc vcn pd_on vdd vss

* half p: current source into the source node
Xr_csp vdd csp vss sky130_fd_pr__res_high_po w=0.35 l=34.25 $ 34 kOhm
Xmp_csp1 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 3.5 uA in seven units
Xmp_csp2 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csp3 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csp4 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csp5 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csp6 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csp7 sp vbp csp csp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* half p: input device, body tied to the source against body effect
Xmp_inp1 dp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 uA in four fingers, deep weak inversion for a low source-gate drop, long for output resistance
Xmp_inp2 dp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmp_inp3 dp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmp_inp4 dp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* half p: folded cascode auxiliary amplifier
Xmn_kp1 dp ib kp vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.5 uA in three units, 0.19 V
Xmn_kp2 dp ib kp vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn_kp3 dp ib kp vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xr_kp kp vss vss sky130_fd_pr__res_high_po w=0.35 l=129.37 $ 127 kOhm
Xmn_fp xp vbc dp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA, 16 um^2 against flicker; a wider one costs phase margin
Xr_pxp vdd pxp vss sky130_fd_pr__res_high_po w=0.35 l=245.64 $ 240 kOhm
Xmp_pxp pcp vbp pxp pxp sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 uA, one unit
Xmp_pcp xp vpc pcp pcp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half p: shunt device at the source node and its output copy
Xmn_shcp sp vcn shdp vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode, large because its offset moves the copy ratio near full current
* poly link in the shunt gate line, which the loop-gain bench bridges with its probe
Xr_probep xp gp vss sky130_fd_pr__res_high_po w=5.73 l=1
Xmn_shp shdp gp shsp vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 2.5 uA quiescent, 1.5 to 3.5 uA; weak inversion keeps gm R above 5, so mismatch to its copy stays a fixed offset; 800 um^2 against flicker
Xr_shp shsp vss vss sky130_fd_pr__res_high_po w=0.69 l=161.84 $ 75 kOhm, 0.26 V at 3.5 uA, 0.30 V at ff_hot under the cascode
Xmn_mcp outp vcn mdp vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode
Xmn_mp mdp xp msp vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to the shunt device
Xr_mp msp vss vss sky130_fd_pr__res_high_po w=0.69 l=161.84 $ 75 kOhm

* half n: current source into the source node
Xr_csn vdd csn vss sky130_fd_pr__res_high_po w=0.35 l=34.25 $ 34 kOhm
Xmp_csn1 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 3.5 uA in seven units
Xmp_csn2 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csn3 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csn4 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csn5 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csn6 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmp_csn7 sn vbp csn csn sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* half n: input device, body tied to the source against body effect
Xmp_inn1 dn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 uA in four fingers, deep weak inversion for a low source-gate drop, long for output resistance
Xmp_inn2 dn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmp_inn3 dn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmp_inn4 dn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* half n: folded cascode auxiliary amplifier
Xmn_kn1 dn ib kn vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.5 uA in three units, 0.19 V
Xmn_kn2 dn ib kn vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmn_kn3 dn ib kn vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xr_kn kn vss vss sky130_fd_pr__res_high_po w=0.35 l=129.37 $ 127 kOhm
Xmn_fn xn vbc dn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA, 16 um^2 against flicker; a wider one costs phase margin
Xr_pxn vdd pxn vss sky130_fd_pr__res_high_po w=0.35 l=245.64 $ 240 kOhm
Xmp_pxn pcn vbp pxn pxn sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 uA, one unit
Xmp_pcn xn vpc pcn pcn sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half n: shunt device at the source node and its output copy
Xmn_shcn sn vcn shdn vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode, large because its offset moves the copy ratio near full current
* poly link in the shunt gate line, which the loop-gain bench bridges with its probe
Xr_proben xn gn vss sky130_fd_pr__res_high_po w=5.73 l=1
Xmn_shn shdn gn shsn vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 2.5 uA quiescent, 1.5 to 3.5 uA; weak inversion keeps gm R above 5, so mismatch to its copy stays a fixed offset; 800 um^2 against flicker
Xr_shn shsn vss vss sky130_fd_pr__res_high_po w=0.69 l=161.84 $ 75 kOhm, 0.26 V at 3.5 uA, 0.30 V at ff_hot under the cascode
Xmn_mcn outn vcn mdn vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode
Xmn_mn mdn xn msn vss sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to the shunt device
Xr_mn msn vss vss sky130_fd_pr__res_high_po w=0.69 l=161.84 $ 75 kOhm

* degeneration, 200 kOhm in eight 25 kOhm segments for interdigitation
Xr_s1 sp rs1 vss sky130_fd_pr__res_high_po w=1.41 l=109.76
Xr_s2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1.41 l=109.76
Xr_s3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=109.76
Xr_s4 rs3 rmid vss sky130_fd_pr__res_high_po w=1.41 l=109.76
Xr_s5 rmid rs5 vss sky130_fd_pr__res_high_po w=1.41 l=109.76
Xr_s6 rs5 rs6 vss sky130_fd_pr__res_high_po w=1.41 l=109.76
Xr_s7 rs6 rs7 vss sky130_fd_pr__res_high_po w=1.41 l=109.76
Xr_s8 rs7 sn vss sky130_fd_pr__res_high_po w=1.41 l=109.76

* power-down clamps
Xmn_off_xp xp pd_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmn_off_xn xn pd_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gm_core
