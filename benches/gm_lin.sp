gm_core fed by the bias generator, differential DC transfer and Gm flatness

* parameters
.param vcm=0.5

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_drive 0 0
rpd pd_drive pd 1k
vboost boost_drive 0 0
rboost boost_drive boost 1k

* sources
vcm cm 0 {vcm}
vhalf inp_src cm dc 0
einv inn_src cm cm inp_src 1
rinp inp_src inp 10k
rinn inn_src inn 10k
* outputs held at vmid through buffered copies, which draw nothing from the divider
eoutp outp_hold 0 vmid 0 1
eoutn outn_hold 0 vmid 0 1
voutp outp outp_hold 0
voutn outn outn_hold 0

* DUT
.include netlist/gm_bias.spice
xbias vdd vss pd boost vmid ib ib_cmfb ib_sar bias_gen
xgm_bias ib pd vbp vpc vbc vcn pd_on vdd vss gm_bias
xdut inp inn outp outn ib vbp vpc vbc vcn pd_on vdd vss gm_core
* starting levels for the core's loop nodes, because in HSPICE compatibility every sweep point is
* solved afresh from junction guesses, from which the extracted core converges only by gmin stepping
* the source nodes start above their level at every corner (0.72 to 1.06 V at zero input), since
* starts above the solution converge and starts well below it do not
.nodeset v(xdut.sp)=1.15 v(xdut.sn)=1.15 v(xdut.dp)=0.25 v(xdut.dn)=0.25 v(xdut.xp)=0.78 v(xdut.xn)=0.78

* loads
* stand-ins for the bias diodes of the common-mode loop and the residue ota
xib_cmfb_standin ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib_sar_standin ib_sar ib_sar vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control
.control
set num_threads=1
* each point stops within the tolerances at a place that depends on its start, and the central
* difference needs the output currents to well below 1 pA, so the tolerances are tight
option reltol=1e-9 abstol=1e-15 vntol=1e-12 itl2=500
dc vhalf -0.1025 0.1025 0.00125
let vin = v(inp_src, inn_src)
let idiff = (i(voutp) - i(voutn))/2
wrdata gm_curve.txt vin idiff
let n = length(vin)
let gm = vector(n)*0
let k = 1
while k < n - 1
  let gm[k] = (idiff[k+1] - idiff[k-1])/(vin[k+1] - vin[k-1])
  let k = k + 1
end
let kzero = (n - 1)/2
let gm0 = gm[kzero]
let dev = 0
let k = 1
while k < n - 1
  let d = abs(gm[k] - gm0)/gm0*100
  if d > dev
    let dev = d
  end
  let k = k + 1
end
echo "gm_dev_pct = $&dev"

* deviation curve, inner points only
let last = n - 2
let vin_mv = vin[1,last] * 1e3
let dev_pct = (gm[1,last] - gm0) / gm0 * 100
setscale vin_mv
set wr_singlescale
set wr_vecnames
wrdata gm_lin.txt dev_pct
.endc
.end
