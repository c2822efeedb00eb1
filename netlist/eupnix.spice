.subckt eupnix inp inn pd samp b3 b2 b1 b0 cmpclk rs integ rsttop irst boost dump
+ up15 up14 up13 up12 up11 up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 cmp vdd vss

* bias and mid-supply reference
xbias vdd vss pd boost vmid ib_gm ib_cmfb ib_sar bias_gen

* gm-c integrator
xintegrator inp inn outp outn vmid ib_gm ib_cmfb irst pd vdd vss integrator

* feedback dac
xdac outp outn up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dump vdd vss dac

* noise-shaping sar
xnssar outp outn samp b3 b2 b1 b0 cmpclk rs integ rsttop irst cmp vmid ib_sar pd vdd vss nssar

.ends eupnix
