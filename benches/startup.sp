bias generator start-up from power-down release and from a supply ramp

* parameters
.param tpd = 2u
.param tsample = 781.25n
.param tramp = 100u

* supplies
vdda vdda 0 {vdd}
vddr vddr 0 pwl(0 0 {tpd} 0 {tpd + tramp} {vdd})
vddc vddc 0 {vdd}

* sources
* pd falls at tpd and boost is high for the next four samples
vpda pdsrca 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 1n} 0)
rpda pdsrca pda 1k
vboosta boostsrca 0 pwl(0 0 {tpd} 0 {tpd + 1n} {vdd} {tpd + 4*tsample} {vdd} {tpd + 4*tsample + 1n} 0)
rboosta boostsrca boosta 1k
rpdr pdr 0 1k
rboostr boostr 0 1k
rpdc pdc 0 1k
rboostc boostc 0 1k

* DUT: pd release, supply ramp, active reference
xbiasa vdda 0 pda boosta vmida ibgma ibcmfba ibsara bias_gen
xbiasr vddr 0 pdr boostr vmidr ibgmr ibcmfbr ibsarr bias_gen
vsensec vddc vddcs 0
xbiasc vddcs 0 pdc boostc vmidc ibgmc ibcmfbc ibsarc bias_gen

* loads
* stand-ins for the consumers' diode-connected mirror inputs and their gate loads
.subckt bias_loads ib_gm gmd ib_cmfb ib_sar vmid vss
xstandin_gm_diode gmd ib_gm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstandin_gm_gate ib_gm vss sky130_fd_pr__cap_mim_m3_1 w=64.32 l=64.32
xstandin_cmfb_diode ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstandin_cmfb_gate ib_cmfb vss sky130_fd_pr__cap_mim_m3_1 w=23.9 l=23.9
xstandin_sar_diode ib_sar ib_sar vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstandin_sar_gate ib_sar vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xstandin_vmid_load vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends bias_loads
vsenseagm ibgma gmda 0
xloada ibgma gmda ibcmfba ibsara vmida 0 bias_loads
vsensergm ibgmr gmdr 0
xloadr ibgmr gmdr ibcmfbr ibsarr vmidr 0 bias_loads
vsensecgm ibgmc gmdc 0
xloadc ibgmc gmdc ibcmfbc ibsarc vmidc 0 bias_loads

* the reference copy is held in its active state, so that its operating point never relies on the start-up path
.nodeset v(xbiasc.vn)=0.45 v(xbiasc.vp)={vdd - 0.75}

* control
.control
set num_threads=1
save v(vddc) i(vsensec) i(vsensecgm) v(ibgmc) v(vmidc) v(ibcmfbc) v(ibsarc) v(xbiasc.st)
op
let iref = i(vsensecgm)
let ibias = i(vsensec)
let vmid_ref = v(vmidc)
let vdd_ref = v(vddc)
let active = (iref gt 1u) and (iref lt 4u) and (v(xbiasc.st) lt 0.1)

save i(vsenseagm) i(vsensergm) i(vsensec) v(vddr)
tran 5n 127u 0 10n
let iref = op1.iref
let active = op1.active
let ibias = op1.ibias
let vdd_ref = op1.vdd_ref
let vmid_ref = op1.vmid_ref
let tol = 0.02 * iref
let tpd = 2u
let tramp_end = 102u
let twin = 25u

let ia = i(vsenseagm)
let outa = (abs(ia - iref) gt tol) and (time ge tpd) and (time le tpd + twin)
let lasta = vecmax(outa * time)
let start_pd_us = 1e6 * (lasta - tpd)

let ir = i(vsensergm)
let outr = (abs(ir - iref) gt tol) and (time ge tramp_end) and (time le tramp_end + twin)
let lastr = vecmax(outr * time)
let start_ramp_us = 0
if lastr gt 0
  let start_ramp_us = 1e6 * (lastr - tramp_end)
end

* a current still outside the band at the window's end, or a reference that is not active, prints the window
if active eq 0
  let start_pd_us = 1e6 * twin
  let start_ramp_us = 1e6 * twin
end
if start_pd_us ge 1e6 * twin - 0.05
  let start_pd_us = 1e6 * twin
end
if start_ramp_us ge 1e6 * twin - 0.05
  let start_ramp_us = 1e6 * twin
end
let start_us = start_pd_us
if start_ramp_us gt start_us
  let start_us = start_ramp_us
end

let iref_ua = 1e6 * iref
let bias_uw = 1e6 * ibias * vdd_ref
let vmid_v = vmid_ref
print iref_ua bias_uw vmid_v
print start_pd_us start_ramp_us start_us
.endc

.end
