* modulator with its logic on kit cells
.include netlist/integrator.spice
.include netlist/dac.spice
.include netlist/nssar.spice
.include netlist/eupnix.spice
.include build/logic/eupnix_ctrl_cells.spice
xeupnix inp inn pd samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 cmp vdd 0 eupnix
xlogic clk pd cmp samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ code3 code2 code1 code0 valid ready vdd_logic 0 eupnix_ctrl_cells

* the logic's own supply branch, so that its share of the current can be read
vlogic vdd vdd_logic 0
