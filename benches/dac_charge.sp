feedback DAC charge per code step and supply power

* parameters
.param tclk = 48.828125n
.param tsample = 781.25n
.param vmid = 0.9

* supplies
vdd vdd 0 {vdd}
vsupply vdd vdddac 0

* sources
* up precharge in samples 0 to 2, dn in samples 3 to 5, phases 8 to 13
vup upsrc 0 pwl(0.0000n 0 390.6250n 0 391.6250n {vdd} 683.5938n {vdd} 684.5938n 0 1171.8750n 0 1172.8750n {vdd} 1464.8438n {vdd} 1465.8438n 0 1953.1250n 0 1954.1250n {vdd} 2246.0938n {vdd} 2247.0938n 0)
vdn dnsrc 0 pwl(0.0000n 0 2734.3750n 0 2735.3750n {vdd} 3027.3438n {vdd} 3028.3438n 0 3515.6250n 0 3516.6250n {vdd} 3808.5938n {vdd} 3809.5938n 0 4296.8750n 0 4297.8750n {vdd} 4589.8438n {vdd} 4590.8438n 0)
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
xdac outp outn up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dump vdddac 0 dac

* loads
* the integrating node held at vmid by the bench
voutp outp 0 {vmid}
voutn outn 0 {vmid}

.include netlist/dac.spice

* control
.control
set num_threads=1
save i(voutp) i(voutn) i(vsupply) v(vdd)
tran 0.1n 4.8u 0 0.5n

let tclk = 48.828125n
let tsample = 781.25n
let vddval = vecmax(v(vdd))

* dump windows: up state after sample 2, dn state after sample 5
let qp_up = 1
let qn_up = 1
let qp_dn = 1
let qn_dn = 1
let iavg = 1
meas tran qp_up integ i(voutp) from=2.2929u to=2.4026u
meas tran qn_up integ i(voutn) from=2.2929u to=2.4026u
meas tran qp_dn integ i(voutp) from=4.6367u to=4.7463u
meas tran qn_dn integ i(voutn) from=4.6367u to=4.7463u
meas tran iavg avg i(vsupply) from=781.25n to=4.6875u

let qdiff_up = qp_up - qn_up
let qdiff_dn = qp_dn - qn_dn
let q_step_fc = 1e15 * (qdiff_dn - qdiff_up) / 15
let cu_eff_ff = q_step_fc / (2 * vddval)
let dac_uw = 1e6 * iavg * vddval
print qdiff_up qdiff_dn
print q_step_fc cu_eff_ff dac_uw
.endc

.end
