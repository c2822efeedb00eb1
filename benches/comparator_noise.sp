comparator noise of the preamp phase, referred to the top plates

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vpd pd 0 0

* bias generator, running from the operating point
vbias_pd bias_pd 0 0
vboost boost 0 0
xbias vdd vss bias_pd boost vmid ib_gm ib_cmfb ib_sar bias_gen
xib_gm_standin ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_cmfb_standin ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* residue integrator in reset, which sets ib and drives the residue pair at its own common mode
xota intp intn intp intn intp intn vmid ib_sar pd vdd vdd vss residue_ota

* top plates at vmid with a differential input for the noise
vind ind 0 dc 0 ac 1
einp inp vmid ind 0 0.5
einn inn vmid ind 0 -0.5

* comparator clocked once from precharge, for the length of its preamp phase
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 20n 40n)
xiclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xiclkd clkb vss vss vdd vdd clkd sky130_fd_sc_hd__inv_1
xcmp inp inn intp intn clkd pd ib_sar out vdd vss comparator
xout_load out vss vss vdd vdd out_load sky130_fd_sc_hd__inv_1

* the same comparator held in its preamp phase: clock high, dp and dn at a level that the control block
* sets, op and on at vdd, each through a noiseless 1 mS conductance, so that only its own devices make noise
xprobe inp inn intp intn vdd pd ib_sar probe_out vdd vss dp dn op on comparator_probe
vhold hold 0 {vdd - 0.2}
gholdp dp hold dp hold 1m
gholdn dn hold dn hold 1m
gholdop op vdd op vdd 1m
gholdon on vdd on vdd 1m
.include comparator_probe.spice

* KLU breaks .noise, so the deck keeps the default solver
.control
set num_threads=1
save v(clkd) v(vdd) v(xcmp.dp) v(xcmp.dn) v(xcmp.op) v(xcmp.on) @m.xcmp.xlnp.msky130_fd_pr__nfet_01v8[vth] @m.xcmp.xlnn.msky130_fd_pr__nfet_01v8[vth]
tran 0.01n 30n

* preamp phase: from the clock edge until dp and dn have fallen from vdd by the threshold of the latch's
* nmos, whose gates are still near vdd, at their own source level
let clkn = v(clkd) / v(vdd)
let dcm = (v(xcmp.dp) + v(xcmp.dn)) / 2
let vth = (@m.xcmp.xlnp.msky130_fd_pr__nfet_01v8[vth] + @m.xcmp.xlnn.msky130_fd_pr__nfet_01v8[vth]) / 2
let overdrive = v(vdd) - dcm - vth
meas tran clock_edge when clkn=0.5 rise=1
meas tran trip when overdrive=0 rise=1 from=10n
let middle = (clock_edge + trip) / 2
meas tran hold_level find dcm at=$&middle
let comparator_tint_ns = (trip - clock_edge) * 1e9
print comparator_tint_ns

* input-referred noise up to the noise bandwidth of an integrator of that length, 1/(2 T)
* the transient's save list would also limit the noise analysis' vectors, so it is cleared first
delete all
alter vhold dc = $&hold_level
let bandwidth = 0.5 / (trip - clock_edge)
noise v(dp, dn) vind dec 20 10 $&bandwidth
let comparator_density_nv = 1e9 * noise1.inoise_spectrum[length(noise1.inoise_spectrum) - 1]
let comparator_noise_uvrms = 1e6 * noise2.inoise_total
print comparator_density_nv comparator_noise_uvrms
.endc
.end
