.subckt dac outp outn up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dump vdd vss

* dump drivers
xinvdump1 dump vss vss vdd vdd dumpb sky130_fd_sc_hd__inv_2
xinvdump2 dumpb vss vss vdd vdd dumpt sky130_fd_sc_hd__inv_2

* unit 1
xinvup1a up1 vss vss vdd vdd upb1 sky130_fd_sc_hd__inv_1
xinvup1b upb1 vss vss vdd vdd upt1 sky130_fd_sc_hd__inv_1
xinvdn1a dn1 vss vss vdd vdd dnb1 sky130_fd_sc_hd__inv_1
xinvdn1b dnb1 vss vss vdd vdd dnt1 sky130_fd_sc_hd__inv_1
xunit1 outp outn upt1 upb1 dnt1 dnb1 dumpt dumpb vdd vss dac_unit

* unit 2
xinvup2a up2 vss vss vdd vdd upb2 sky130_fd_sc_hd__inv_1
xinvup2b upb2 vss vss vdd vdd upt2 sky130_fd_sc_hd__inv_1
xinvdn2a dn2 vss vss vdd vdd dnb2 sky130_fd_sc_hd__inv_1
xinvdn2b dnb2 vss vss vdd vdd dnt2 sky130_fd_sc_hd__inv_1
xunit2 outp outn upt2 upb2 dnt2 dnb2 dumpt dumpb vdd vss dac_unit

* unit 3
xinvup3a up3 vss vss vdd vdd upb3 sky130_fd_sc_hd__inv_1
xinvup3b upb3 vss vss vdd vdd upt3 sky130_fd_sc_hd__inv_1
xinvdn3a dn3 vss vss vdd vdd dnb3 sky130_fd_sc_hd__inv_1
xinvdn3b dnb3 vss vss vdd vdd dnt3 sky130_fd_sc_hd__inv_1
xunit3 outp outn upt3 upb3 dnt3 dnb3 dumpt dumpb vdd vss dac_unit

* unit 4
xinvup4a up4 vss vss vdd vdd upb4 sky130_fd_sc_hd__inv_1
xinvup4b upb4 vss vss vdd vdd upt4 sky130_fd_sc_hd__inv_1
xinvdn4a dn4 vss vss vdd vdd dnb4 sky130_fd_sc_hd__inv_1
xinvdn4b dnb4 vss vss vdd vdd dnt4 sky130_fd_sc_hd__inv_1
xunit4 outp outn upt4 upb4 dnt4 dnb4 dumpt dumpb vdd vss dac_unit

* unit 5
xinvup5a up5 vss vss vdd vdd upb5 sky130_fd_sc_hd__inv_1
xinvup5b upb5 vss vss vdd vdd upt5 sky130_fd_sc_hd__inv_1
xinvdn5a dn5 vss vss vdd vdd dnb5 sky130_fd_sc_hd__inv_1
xinvdn5b dnb5 vss vss vdd vdd dnt5 sky130_fd_sc_hd__inv_1
xunit5 outp outn upt5 upb5 dnt5 dnb5 dumpt dumpb vdd vss dac_unit

* unit 6
xinvup6a up6 vss vss vdd vdd upb6 sky130_fd_sc_hd__inv_1
xinvup6b upb6 vss vss vdd vdd upt6 sky130_fd_sc_hd__inv_1
xinvdn6a dn6 vss vss vdd vdd dnb6 sky130_fd_sc_hd__inv_1
xinvdn6b dnb6 vss vss vdd vdd dnt6 sky130_fd_sc_hd__inv_1
xunit6 outp outn upt6 upb6 dnt6 dnb6 dumpt dumpb vdd vss dac_unit

* unit 7
xinvup7a up7 vss vss vdd vdd upb7 sky130_fd_sc_hd__inv_1
xinvup7b upb7 vss vss vdd vdd upt7 sky130_fd_sc_hd__inv_1
xinvdn7a dn7 vss vss vdd vdd dnb7 sky130_fd_sc_hd__inv_1
xinvdn7b dnb7 vss vss vdd vdd dnt7 sky130_fd_sc_hd__inv_1
xunit7 outp outn upt7 upb7 dnt7 dnb7 dumpt dumpb vdd vss dac_unit

* unit 8
xinvup8a up8 vss vss vdd vdd upb8 sky130_fd_sc_hd__inv_1
xinvup8b upb8 vss vss vdd vdd upt8 sky130_fd_sc_hd__inv_1
xinvdn8a dn8 vss vss vdd vdd dnb8 sky130_fd_sc_hd__inv_1
xinvdn8b dnb8 vss vss vdd vdd dnt8 sky130_fd_sc_hd__inv_1
xunit8 outp outn upt8 upb8 dnt8 dnb8 dumpt dumpb vdd vss dac_unit

* unit 9
xinvup9a up9 vss vss vdd vdd upb9 sky130_fd_sc_hd__inv_1
xinvup9b upb9 vss vss vdd vdd upt9 sky130_fd_sc_hd__inv_1
xinvdn9a dn9 vss vss vdd vdd dnb9 sky130_fd_sc_hd__inv_1
xinvdn9b dnb9 vss vss vdd vdd dnt9 sky130_fd_sc_hd__inv_1
xunit9 outp outn upt9 upb9 dnt9 dnb9 dumpt dumpb vdd vss dac_unit

* unit 10
xinvup10a up10 vss vss vdd vdd upb10 sky130_fd_sc_hd__inv_1
xinvup10b upb10 vss vss vdd vdd upt10 sky130_fd_sc_hd__inv_1
xinvdn10a dn10 vss vss vdd vdd dnb10 sky130_fd_sc_hd__inv_1
xinvdn10b dnb10 vss vss vdd vdd dnt10 sky130_fd_sc_hd__inv_1
xunit10 outp outn upt10 upb10 dnt10 dnb10 dumpt dumpb vdd vss dac_unit

* unit 11
xinvup11a up11 vss vss vdd vdd upb11 sky130_fd_sc_hd__inv_1
xinvup11b upb11 vss vss vdd vdd upt11 sky130_fd_sc_hd__inv_1
xinvdn11a dn11 vss vss vdd vdd dnb11 sky130_fd_sc_hd__inv_1
xinvdn11b dnb11 vss vss vdd vdd dnt11 sky130_fd_sc_hd__inv_1
xunit11 outp outn upt11 upb11 dnt11 dnb11 dumpt dumpb vdd vss dac_unit

* unit 12
xinvup12a up12 vss vss vdd vdd upb12 sky130_fd_sc_hd__inv_1
xinvup12b upb12 vss vss vdd vdd upt12 sky130_fd_sc_hd__inv_1
xinvdn12a dn12 vss vss vdd vdd dnb12 sky130_fd_sc_hd__inv_1
xinvdn12b dnb12 vss vss vdd vdd dnt12 sky130_fd_sc_hd__inv_1
xunit12 outp outn upt12 upb12 dnt12 dnb12 dumpt dumpb vdd vss dac_unit

* unit 13
xinvup13a up13 vss vss vdd vdd upb13 sky130_fd_sc_hd__inv_1
xinvup13b upb13 vss vss vdd vdd upt13 sky130_fd_sc_hd__inv_1
xinvdn13a dn13 vss vss vdd vdd dnb13 sky130_fd_sc_hd__inv_1
xinvdn13b dnb13 vss vss vdd vdd dnt13 sky130_fd_sc_hd__inv_1
xunit13 outp outn upt13 upb13 dnt13 dnb13 dumpt dumpb vdd vss dac_unit

* unit 14
xinvup14a up14 vss vss vdd vdd upb14 sky130_fd_sc_hd__inv_1
xinvup14b upb14 vss vss vdd vdd upt14 sky130_fd_sc_hd__inv_1
xinvdn14a dn14 vss vss vdd vdd dnb14 sky130_fd_sc_hd__inv_1
xinvdn14b dnb14 vss vss vdd vdd dnt14 sky130_fd_sc_hd__inv_1
xunit14 outp outn upt14 upb14 dnt14 dnb14 dumpt dumpb vdd vss dac_unit

* unit 15
xinvup15a up15 vss vss vdd vdd upb15 sky130_fd_sc_hd__inv_1
xinvup15b upb15 vss vss vdd vdd upt15 sky130_fd_sc_hd__inv_1
xinvdn15a dn15 vss vss vdd vdd dnb15 sky130_fd_sc_hd__inv_1
xinvdn15b dnb15 vss vss vdd vdd dnt15 sky130_fd_sc_hd__inv_1
xunit15 outp outn upt15 upb15 dnt15 dnb15 dumpt dumpb vdd vss dac_unit

.ends dac
