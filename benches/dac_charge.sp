feedback DAC charge per unit over a whole sample, its off-state part, and supply power

* parameters
.param tclk = 48.828125n
.param tsample = 781.25n
.param vmid = {vdd/2}

* supplies
vdd vdd 0 {vdd}
vsupply vdd vdddac 0
vvmid vmid_src 0 {vmid}

* sources
* all 15 units precharged up in samples 0 and 1 and dn in sample 2, phases 8 to 13
vup upsrc 0 pwl(0.0000n 0 390.6250n 0 391.6250n {vdd} 683.5938n {vdd} 684.5938n 0 1171.8750n 0 1172.8750n {vdd} 1464.8438n {vdd} 1465.8438n 0)
vdn dnsrc 0 pwl(0.0000n 0 1953.1250n 0 1954.1250n {vdd} 2246.0938n {vdd} 2247.0938n 0)
* dump in phases 15 and 0
vdump dumpsrc 0 pulse(0 {vdd} {15*tclk} 1n 1n {2*tclk - 1n} {tsample})
rdump dumpsrc dump 1k
rup1 upsrc up1 1k
rup2 upsrc up2 1k
rup3 upsrc up3 1k
rup4 upsrc up4 1k
rup5 upsrc up5 1k
rup6 upsrc up6 1k
rup7 upsrc up7 1k
rup8 upsrc up8 1k
rup9 upsrc up9 1k
rup10 upsrc up10 1k
rup11 upsrc up11 1k
rup12 upsrc up12 1k
rup13 upsrc up13 1k
rup14 upsrc up14 1k
rup15 upsrc up15 1k
rdn1 dnsrc dn1 1k
rdn2 dnsrc dn2 1k
rdn3 dnsrc dn3 1k
rdn4 dnsrc dn4 1k
rdn5 dnsrc dn5 1k
rdn6 dnsrc dn6 1k
rdn7 dnsrc dn7 1k
rdn8 dnsrc dn8 1k
rdn9 dnsrc dn9 1k
rdn10 dnsrc dn10 1k
rdn11 dnsrc dn11 1k
rdn12 dnsrc dn12 1k
rdn13 dnsrc dn13 1k
rdn14 dnsrc dn14 1k
rdn15 dnsrc dn15 1k

* DUT
xdac dacp dacn up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dump vdddac 0 dac

* integrating node
* the integrator's capacitors, held at the corner's vmid through about 230 Ohm so the node is back within 0.1 mV of vmid before each dump ends
vmeasp dacp outp 0
vmeasn dacn outn 0
xcint1 outp outn sky130_fd_pr__cap_mim_m3_1 w=29.56 l=29.56 m=4 mf=4
xcgndp outp 0 sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79 m=2 mf=2
xcgndn outn 0 sky130_fd_pr__cap_mim_m3_1 w=28.79 l=28.79 m=2 mf=2
xrmidp vmid_src outp 0 sky130_fd_pr__res_high_po w=5.73 l=2.85
xrmidn vmid_src outn 0 sky130_fd_pr__res_high_po w=5.73 l=2.85

* charge meters, 1 V per pC, released before the first window
* the simulator integrates the current itself here, because meas integ over the current's own time points moved the unit charge by up to 1.5% with the time step
fchargep 0 chargep vmeasp 1
fchargen 0 chargen vmeasn 1
fchargesupply 0 chargesupply vsupply 1
cchargep chargep 0 1p
cchargen chargen 0 1p
cchargesupply chargesupply 0 1p
schargep chargep 0 hold 0 swhold
schargen chargen 0 hold 0 swhold
schargesupply chargesupply 0 hold 0 swhold
vhold hold 0 pwl(0 1 850n 1 851n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15

.include netlist/dac.spice

* control
.option klu
.control
set num_threads=1
save v(chargep) v(chargen) v(chargesupply) v(vdd) v(vmid_src) v(outp) v(outn) v(xdac.xunit1.platep) v(xdac.xunit1.platen)
tran 0.1n 2445n 0 1n

let tsample = 781.25n
let vddval = vecmax(v(vdd))
let vmid_v = vecmax(v(vmid_src))
let charge = v(chargep) - v(chargen)

* charge meter readings
* t0 to t2 start phase 2 of samples 1 to 3, d1 and d2 are 2 ns before each dump rises, e1 and e2 18 ns after each has fallen
let q_t0 = 1
let q_d1 = 1
let q_e1 = 1
let q_t1 = 1
let q_d2 = 1
let q_e2 = 1
let q_t2 = 1
let supply_t0 = 1
let supply_t2 = 1
meas tran q_t0 find charge at=878.90625n
meas tran q_d1 find charge at=1511.671875n
meas tran q_e1 find charge at=1630.15625n
meas tran q_t1 find charge at=1660.15625n
meas tran q_d2 find charge at=2292.921875n
meas tran q_e2 find charge at=2411.40625n
meas tran q_t2 find charge at=2441.40625n
meas tran supply_t0 find v(chargesupply) at=878.90625n
meas tran supply_t2 find v(chargesupply) at=2441.40625n

* unit 1's plates and the node 1 ns before dump falls
let platep_error = v(xdac.xunit1.platep) - v(outp)
let platen_error = v(xdac.xunit1.platen) - v(outn)
let nodep_error = v(outp) - v(vmid_src)
let noden_error = v(outn) - v(vmid_src)
let settle_up_p = 1
let settle_up_n = 1
let settle_dn_p = 1
let settle_dn_n = 1
meas tran settle_up_p find platep_error at=1610.328125n
meas tran settle_up_n find platen_error at=1610.328125n
meas tran settle_dn_p find platep_error at=2391.578125n
meas tran settle_dn_n find platen_error at=2391.578125n
let node_up_p = 1
let node_up_n = 1
let node_dn_p = 1
let node_dn_n = 1
meas tran node_up_p find nodep_error at=1610.328125n
meas tran node_up_n find noden_error at=1610.328125n
meas tran node_dn_p find nodep_error at=2391.578125n
meas tran node_dn_n find noden_error at=2391.578125n

* differential charge into the integrating node per unit over a whole sample, positive into outp
let q_up_fc = 1e3 * (q_t1 - q_t0) / 15
let q_dn_fc = 1e3 * (q_t2 - q_t1) / 15
let q_step_fc = q_dn_fc - q_up_fc
let cu_eff_ff = q_step_fc / (2 * vddval)

* the same in the dump windows alone
let q_step_dump_fc = 1e3 * ((q_e2 - q_d2) - (q_e1 - q_d1)) / 15
let cu_eff_dump_ff = q_step_dump_fc / (2 * vddval)

* charge while the dump switches are off, against one code step
let q_step_off_fc = q_step_fc - q_step_dump_fc
let leak_pct = 100 * q_step_off_fc / q_step_fc

* plate charge left at the end of the dump, worst side, against one code step
let settle = vector(4)
let settle[0] = abs(settle_up_p)
let settle[1] = abs(settle_up_n)
let settle[2] = abs(settle_dn_p)
let settle[3] = abs(settle_dn_n)
let dump_error_pct = 100 * vecmax(settle) / vddval

* worst distance of the node from vmid at the end of the dump
let node = vector(4)
let node[0] = abs(node_up_p)
let node[1] = abs(node_up_n)
let node[2] = abs(node_dn_p)
let node[3] = abs(node_dn_n)
let node_offset_mv = 1e3 * vecmax(node)

let dac_uw = 1e6 * 1e-12 * (supply_t2 - supply_t0) / (2 * tsample) * vddval
print vmid_v
print q_up_fc q_dn_fc q_step_fc cu_eff_ff
print q_step_dump_fc cu_eff_dump_ff q_step_off_fc leak_pct dump_error_pct node_offset_mv
print dac_uw
.endc

.end
