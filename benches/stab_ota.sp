residue integrator ota, differential loop gain in the integrating phase

* parameters
.param tian_v=1 tian_i=0

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* bias generator, running
vpd_src pd_src 0 0
xrpd pd_src pd vss sky130_fd_pr__res_high_po w=0.35 l=1
vboost_src boost_src 0 0
xrboost boost_src boost vss sky130_fd_pr__res_high_po w=0.35 l=1
xbias vdd vss pd boost vmid ib_gm ib_cmfb ib bias_gen

* sources
* static switch states of phases 11 to 13: integ closed, top plates held at vmid, comparator in reset
vhi_src hi_src 0 {vdd}
vlo_src lo_src 0 0
xrhi hi_src hi vss sky130_fd_pr__res_high_po w=0.35 l=1
xrlo lo_src lo vss sky130_fd_pr__res_high_po w=0.35 l=1

* DUT
xota sump sumn intp intn intp_l intn_l vmid ib lo hi vdd vss residue_ota
xcdac vmid vmid topp topn sump sumn intp_l intn_l vmid lo hi hi lo lo hi hi lo lo hi hi lo lo lo lo hi hi hi vdd vss sar_cdac

* loads
xcmp topp topn intp_l intn_l lo lo ib cmp vdd vss comparator
xcmp_load cmp vss vss vdd vdd cmp_load_y sky130_fd_sc_hd__inv_1
* stand-ins for the bias diodes of the gm cell and its common-mode loop
xib_gm_standin ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_cmfb_standin ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop breaks, differential voltage and current injection
vinjp intp_l intp dc 0 ac {tian_v}
vinjn intn_l intn dc 0 ac {tian_v} 180
iinjp 0 intp dc 0 ac {tian_i}
iinjn 0 intn dc 0 ac {tian_i} 180
* dc closure only, so that the operating point is the one left by the integrator reset; open above 100 kHz
lfbp intp_l sump 1k
lfbn intn_l sumn 1k

* control
.control
set num_threads=1
save v(intp) v(intp_l) i(vinjp)
ac dec 40 100k 10g
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 40 100k 10g
let tv = -ac1.v(intp) / ac1.v(intp_l)
let il = -ac2.i(vinjp)
let ti = (1 - il) / il
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
meas ac a0_db find tdb at=100k
print a0_db
wrdata loop_gain.txt t
.endc

.end
