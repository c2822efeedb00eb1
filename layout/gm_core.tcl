# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gm_core.tcl
# writes build/layout/gm_core.gds; devices come from the kit's generators, wires are drawn here

set out build/layout
file mkdir $out
drc off
load gm_core
box 0 0 0 0

# devices
# mos: inst pfet|nfet w l drain gate source body
# res: inst 0p35|0p69|1p41|5p73 l nx {top and bottom net of each stripe}
# a long resistor is drawn as stripes in series, which lvs merges
set rows {
  {
    {mos xmn_shcp nfet 33.6 4 sp vcn shdp vss}
    {mos xmn_shp nfet 112 10 shdp gp shsp vss}
    {mos xmn_mp nfet 112 10 mdp xp msp vss}
    {mos xmn_mcp nfet 33.6 4 outp vcn mdp vss}
    {mos xmn_mcn nfet 33.6 4 outn vcn mdn vss}
    {mos xmn_mn nfet 112 10 mdn xn msn vss}
    {mos xmn_shn nfet 112 10 shdn gn shsn vss}
    {mos xmn_shcn nfet 33.6 4 sn vcn shdn vss}
  }
  {
    {mos xmn_kp1 nfet 11.2 16 dp ib kp vss}
    {mos xmn_kn1 nfet 11.2 16 dn ib kn vss}
    {mos xmn_kp2 nfet 11.2 16 dp ib kp vss}
    {mos xmn_kn2 nfet 11.2 16 dn ib kn vss}
    {mos xmn_kp3 nfet 11.2 16 dp ib kp vss}
    {mos xmn_kn3 nfet 11.2 16 dn ib kn vss}
    {mos xmn_fp nfet 11.2 2 xp vbc dp vss}
    {mos xmn_fn nfet 11.2 2 xn vbc dn vss}
    {mos xmn_off_xp nfet 1.4 1 xp pd_on vss vss}
    {mos xmn_off_xn nfet 1.4 1 xn pd_on vss vss}
  }
  {
    {res xr_s 1p41 78.05 10 {vss vss sp rs1 rs7 sn rs1 rs2 rs6 rs7 rs2 rs3 rs5 rs6 rs3 rmid rmid rs5 vss vss}}
    {res xr_kp 0p35 92.13 1 {kp vss}}
    {res xr_kn 0p35 92.13 1 {kn vss}}
    {res xr_shp 0p69 115.28 1 {shsp vss}}
    {res xr_mp 0p69 115.28 1 {msp vss}}
    {res xr_mn 0p69 115.28 1 {msn vss}}
    {res xr_shn 0p69 115.28 1 {shsn vss}}
    {res xr_csp 0p35 24.18 1 {vdd csp}}
    {res xr_csn 0p35 24.18 1 {vdd csn}}
    {res xr_pxp1 0p35 58.39 1 {vdd pxp_1}}
    {res xr_pxp2 0p35 58.39 1 {pxp_1 pxp_2}}
    {res xr_pxp3 0p35 58.39 1 {pxp_2 pxp}}
    {res xr_pxn1 0p35 58.39 1 {vdd pxn_1}}
    {res xr_pxn2 0p35 58.39 1 {pxn_1 pxn_2}}
    {res xr_pxn3 0p35 58.39 1 {pxn_2 pxn}}
    {res xr_probep 5p73 1 1 {xp gp}}
    {res xr_proben 5p73 1 1 {xn gn}}
  }
  {
    {mos xmp_dummy1 pfet 56 4 sp sp sp sp}
    {mos xmp_inp1 pfet 56 4 dp inp sp sp}
    {mos xmp_inn1 pfet 56 4 dn inn sn sn}
    {mos xmp_inn2 pfet 56 4 dn inn sn sn}
    {mos xmp_inp2 pfet 56 4 dp inp sp sp}
    {mos xmp_inn3 pfet 56 4 dn inn sn sn}
    {mos xmp_inp3 pfet 56 4 dp inp sp sp}
    {mos xmp_inp4 pfet 56 4 dp inp sp sp}
    {mos xmp_inn4 pfet 56 4 dn inn sn sn}
    {mos xmp_dummy2 pfet 56 4 sn sn sn sn}
  }
  {
    {mos xmp_csp1 pfet 22.4 8 sp vbp csp csp}
    {mos xmp_csn1 pfet 22.4 8 sn vbp csn csn}
    {mos xmp_csp2 pfet 22.4 8 sp vbp csp csp}
    {mos xmp_csn2 pfet 22.4 8 sn vbp csn csn}
    {mos xmp_csp3 pfet 22.4 8 sp vbp csp csp}
    {mos xmp_csn3 pfet 22.4 8 sn vbp csn csn}
    {mos xmp_csp4 pfet 22.4 8 sp vbp csp csp}
    {mos xmp_csn4 pfet 22.4 8 sn vbp csn csn}
    {mos xmp_csp5 pfet 22.4 8 sp vbp csp csp}
    {mos xmp_csn5 pfet 22.4 8 sn vbp csn csn}
    {mos xmp_csp6 pfet 22.4 8 sp vbp csp csp}
    {mos xmp_csn6 pfet 22.4 8 sn vbp csn csn}
    {mos xmp_csp7 pfet 22.4 8 sp vbp csp csp}
    {mos xmp_csn7 pfet 22.4 8 sn vbp csn csn}
    {mos xmp_pxp pfet 22.4 8 pcp vbp pxp pxp}
    {mos xmp_pxn pfet 22.4 8 pcn vbp pxn pxn}
    {mos xmp_pcp pfet 5.6 1 xp vpc pcp pcp}
    {mos xmp_pcn pfet 5.6 1 xn vpc pcn pcn}
  }
}
set ports {inp inn outp outn ib vbp vpc vbc vcn pd_on vdd vss}
set probes {xp gp xn gn sp sn}
set gap 2.0
set track_pitch 1.0

# drawing helpers, in um
proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}
proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1_at {x y} {
  square metal1 $x $y 0.16
  square via1 $x $y 0.13
  square metal2 $x $y 0.16
}

# place a generated device with the lower left corner of its fixed box at (x, y); returns the box half sizes
proc place {gen inst params x y} {
  # created away from the layout, since a new use exactly over an old one of the same cell is refused
  box -1000um -1000um -1000um -1000um
  set parameters [magic::gencell_defaults $gen sky130 $params]
  set default_name [magic::gencell_create $gen sky130 $parameters]
  select cell $default_name
  identify $inst
  set cell [instance list celldef $inst]
  lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
  move e [expr {$x + 1000}]um
  move n [expr {$y + 1000}]um
  select clear
  return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

# terminals as {x y net}, each with its via to metal2 drawn
# offsets are the generator's: contacts l/2 + 0.145 from the gate centre, gate strip above the channel, guard ring on the fixed box
proc mos_terminals {type w l nets x y half_w half_h} {
  lassign $nets drain gate source body
  set gate_dy [expr {$type eq "pfet" ? 0.32 : 0.275}]
  set sd [expr {$l / 2.0 + 0.145}]
  set top [expr {$y + $w / 2.0}]
  set pins [list \
    [list [expr {$x - $half_w}] [expr {$y + $half_h - 0.3}] $body] \
    [list [expr {$x - $sd}] [expr {$top - 0.25}] $drain] \
    [list $x [expr {$top + $gate_dy}] $gate] \
    [list [expr {$x + $sd}] [expr {$top - 0.25}] $source]]
  foreach pin $pins { via1_at [lindex $pin 0] [lindex $pin 1] }
  return $pins
}

# stripes at w + 0.48 pitch, contacts centred 1 um beyond each end of the body
proc res_terminals {type l nx nets x y half_w half_h} {
  set pins [list [list [expr {$x - $half_w}] [expr {$y + $half_h - 0.3}] vss]]
  set pitch [dict get {0p35 0.83 0p69 1.17 1p41 1.89 5p73 6.21} $type]
  set end_y [expr {$l / 2.0 + 1.0}]
  for {set i 0} {$i < $nx} {incr i} {
    set sx [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch}]
    set top_net [lindex $nets [expr {2 * $i}]]
    set bottom_net [lindex $nets [expr {2 * $i + 1}]]
    # the top via sits left of the stripe's centre; the bottom one jogs right so that its way up stays clear
    set top_x [expr {$nx > 1 ? $sx - 0.33 : $sx}]
    via1_at $top_x [expr {$y + $end_y}]
    lappend pins [list $top_x [expr {$y + $end_y}] $top_net]
    set bottom_x [expr {$nx > 1 ? $sx + 0.33 : $sx}]
    via1_at $bottom_x [expr {$y - $end_y}]
    set jog_x [expr {$nx > 1 ? $bottom_x : $sx + ($type eq "5p73" ? 1.5 : 0.6)}]
    if {$jog_x != $bottom_x} {
      rect metal2 [expr {$bottom_x - 0.16}] [expr {$y - $end_y - 0.16}] [expr {$jog_x + 0.16}] [expr {$y - $end_y + 0.16}]
    }
    lappend pins [list $jog_x [expr {$y - $end_y}] $bottom_net]
  }
  return $pins
}

# rows, bottom to top, each followed by its wiring channel
set row_y 0.0
set channels {}
set right 0.0
foreach row $rows {
  set x 0.0
  set row_pins {}
  set row_top $row_y
  foreach dev $row {
    set kind [lindex $dev 0]
    set inst [lindex $dev 1]
    set type [lindex $dev 2]
    if {$kind eq "mos"} {
      lassign $dev - - - w l
      set nets [lrange $dev 5 8]
      set gen [expr {$type eq "pfet" ? "sky130_fd_pr__pfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8"}]
      set params [list w $w l $l nf 1 viagl 100]
      lassign [place $gen $inst $params $x $row_y] half_w half_h
      set cx [expr {$x + $half_w}]
      set cy [expr {$row_y + $half_h}]
      set pins [mos_terminals $type $w $l $nets $cx $cy $half_w $half_h]
    } else {
      lassign $dev - - - l nx nets
      set params [list l $l nx $nx viagl 100]
      lassign [place sky130_fd_pr__res_high_po_$type $inst $params $x $row_y] half_w half_h
      set cx [expr {$x + $half_w}]
      set cy [expr {$row_y + $half_h}]
      set pins [res_terminals $type $l $nx $nets $cx $cy $half_w $half_h]
    }
    set row_pins [concat $row_pins $pins]
    set x [expr {$cx + $half_w + $gap}]
    set row_top [expr {max($row_top, $cy + $half_h)}]
  }
  set right [expr {max($right, $x)}]

  # one metal3 track a net above the row, each pin's metal2 rising to its own
  set nets {}
  foreach pin $row_pins {
    if {[lsearch $nets [lindex $pin 2]] < 0} { lappend nets [lindex $pin 2] }
  }
  set base [expr {$row_top + 1.5}]
  set tracks {}
  set index 0
  foreach net $nets {
    dict set tracks $net [expr {$base + $index * $track_pitch}]
    incr index
  }
  foreach pin $row_pins {
    lassign $pin px py net
    set track_y [dict get $tracks $net]
    rect metal2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] $track_y
    square metal2 $px $track_y 0.2
    square via2 $px $track_y 0.14
    square metal3 $px $track_y 0.2
  }
  lappend channels [list $tracks $row_pins]
  set row_y [expr {$base + [llength $nets] * $track_pitch + 1.5}]
}

# spine: a metal2 column a net at the right, tying the channels together
set spine_x [expr {$right + 2.0}]
set spine_nets {}
set spine_x_of {}
foreach channel $channels {
  dict for {net track_y} [lindex $channel 0] {
    dict lappend spine_nets $net $track_y
  }
}
set column 0
set top_y 0.0
dict for {net ys} $spine_nets {
  if {[llength $ys] < 2 && [lsearch $ports $net] < 0} { continue }
  set cx [expr {$spine_x + $column * 1.2}]
  incr column
  set y_low [tcl::mathfunc::min {*}$ys]
  set y_high [tcl::mathfunc::max {*}$ys]
  rect metal2 [expr {$cx - 0.2}] [expr {$y_low - 0.2}] [expr {$cx + 0.2}] [expr {$y_high + 0.2}]
  dict set spine_x_of $net $cx
  foreach y $ys {
    square via2 $cx $y 0.14
    square metal3 $cx $y 0.2
  }
  if {[lsearch $ports $net] >= 0} {
    box [expr {$cx - 0.2}]um [expr {$y_high - 0.2}]um [expr {$cx + 0.2}]um [expr {$y_high + 0.2}]um
    label $net c metal2
  }
}

# tracks run from their first pin to their last pin or to the spine
foreach channel $channels {
  lassign $channel tracks row_pins
  dict for {net track_y} $tracks {
    set xs {}
    foreach pin $row_pins {
      if {[lindex $pin 2] eq $net} { lappend xs [lindex $pin 0] }
    }
    if {[dict exists $spine_x_of $net]} { lappend xs [dict get $spine_x_of $net] }
    set x_low [tcl::mathfunc::min {*}$xs]
    set x_high [tcl::mathfunc::max {*}$xs]
    rect metal3 [expr {$x_low - 0.2}] [expr {$track_y - 0.2}] [expr {$x_high + 0.2}] [expr {$track_y + 0.2}]
    if {[lsearch $probes $net] >= 0} {
      box [expr {$x_low - 0.2}]um [expr {$track_y - 0.2}]um [expr {$x_low + 0.2}]um [expr {$track_y + 0.2}]um
      label $net c metal3
    }
  }
}

select top cell
gds write $out/gm_core.gds
quit -noprompt
