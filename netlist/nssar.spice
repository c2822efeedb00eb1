.subckt nssar vinp vinn samp b3 b2 b1 b0 cmpclk rs integ rsttop irst cmp vmid ib pd vdd vss

* switch drivers, complement and buffered true
xisampb samp vss vss vdd vdd sampb sky130_fd_sc_hd__inv_1
xisampd sampb vss vss vdd vdd sampd sky130_fd_sc_hd__inv_1
xirsttopb rsttop vss vss vdd vdd rsttopb sky130_fd_sc_hd__inv_1
xirsttopd rsttopb vss vss vdd vdd rsttopd sky130_fd_sc_hd__inv_1
xirsb rs vss vss vdd vdd rsb sky130_fd_sc_hd__inv_1
xirsd rsb vss vss vdd vdd rsd sky130_fd_sc_hd__inv_1
xiintegb integ vss vss vdd vdd integb sky130_fd_sc_hd__inv_1
xiintegd integb vss vss vdd vdd integd sky130_fd_sc_hd__inv_1
xiirstb irst vss vss vdd vdd irstb sky130_fd_sc_hd__inv_1
xiirstd irstb vss vss vdd vdd irstd sky130_fd_sc_hd__inv_1
xicmpclkb cmpclk vss vss vdd vdd cmpclkb sky130_fd_sc_hd__inv_1
xicmpclkd cmpclkb vss vss vdd vdd cmpclkd sky130_fd_sc_hd__inv_1
xipdb pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
xipdd pdb vss vss vdd vdd pdd sky130_fd_sc_hd__inv_1

* bit drivers: outp-side plates to vss and outn-side plates to vdd for a set bit
xib0b b0 vss vss vdd vdd b0b sky130_fd_sc_hd__inv_1
xib0d b0b vss vss vdd vdd b0d sky130_fd_sc_hd__inv_1
xib1b b1 vss vss vdd vdd b1b sky130_fd_sc_hd__inv_1
xib1d b1b vss vss vdd vdd b1d sky130_fd_sc_hd__inv_1
xib2b b2 vss vss vdd vdd b2b sky130_fd_sc_hd__inv_1
xib2d b2b vss vss vdd vdd b2d sky130_fd_sc_hd__inv_1
xib3b b3 vss vss vdd vdd b3b sky130_fd_sc_hd__inv_1
xib3d b3b vss vss vdd vdd b3d sky130_fd_sc_hd__inv_2

xcdac vinp vinn topp topn sump sumn intp intn vmid sampd sampb rsttopd rsttopb rsd rsb integd integb irstd irstb b3d b2d b1d b0d b3b b2b b1b b0b vdd vss sar_cdac
xota sump sumn intp intn intp intn vmid ib pdd pdb vdd vss residue_ota
xcmp topp topn intp intn cmpclkd pdd ib cmp vdd vss comparator

.ends nssar
