gm_core alone, differential DC transfer and Gm flatness

* parameters
.param vcm=0.5 ibias=2u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd_drive 0 0
rpd pd_drive pd 1k

* sources
vcm cm 0 {vcm}
vhalf inp_src cm dc 0
einv inn_src cm cm inp_src 1
rinp inp_src inp 10k
rinn inn_src inn 10k
ibias vdd ib_src {ibias}
rbias_out vdd ib_src 100meg
rbias ib_src ib 1k
* outputs held at vdd/2 through buffered copies of a divider
rmid_top vdd mid 100k
rmid_bottom mid 0 100k
eoutp outp_hold 0 mid 0 1
eoutn outn_hold 0 mid 0 1
voutp outp outp_hold 0
voutn outn outn_hold 0

* DUT
* the bias levels come from the schematic references, fed by the bench current
.include netlist/gm_bias.spice
xgm_bias ib pd vbp vpc vbc vcn pd_on vdd vss gm_bias
xdut inp inn outp outn ib vbp vpc vbc vcn pd_on vdd vss gm_core
* starting levels for the core's loop nodes, as in the gm_lin bench: every sweep point is solved
* afresh, and the extracted core converges only from source nodes that start above their level
.nodeset v(xdut.sp)=1.15 v(xdut.sn)=1.15 v(xdut.dp)=0.25 v(xdut.dn)=0.25 v(xdut.xp)=0.78 v(xdut.xn)=0.78

* control
.control
set num_threads=1
* each point stops within the tolerances at a place that depends on its start, and the central
* difference needs the output currents to well below 1 pA, so the tolerances are tight
option reltol=1e-9 abstol=1e-15 vntol=1e-12 itl2=500
dc vhalf -0.1025 0.1025 0.00125
let vin = v(inp_src, inn_src)
let idiff = (i(voutp) - i(voutn))/2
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
let gm_us_value = gm0*1e6
echo "gm_us = $&gm_us_value"
echo "gm_dev_pct = $&dev"
wrdata gm_sweep vin idiff gm
.endc
.end
