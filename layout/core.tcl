# capacitor sides in um
set side(c1) 7.94
set side(c2f) 21.55
set side(to0) 3.83
set side(to1) 5.48
set side(to2) 7.82
set side(to3) 11.12
set side(to4) 15.78
set side(ti0) 6.04
set side(ti1) 8.6
set side(ti2) 12.23
set side(ti3) 17.36
set side(ti4) 24.61
set side(comp) 8
set side(kick) 2

set track_pitch 1.0
set track_width 0.5
set riser_pitch 0.7
set device_gap 0.6

# track order in every band, inputs first
# the p nets of a mirrored cell come ahead of their n partners, which decides the side of each riser
set track_order {bp0 bp1 bp2 bp3 bp4 bp5a bp5b np t0 t1 t2 t3 t4 t5
  ginp ginn sensep sensen inp inn en ent entb cut tie rt rtb sn1 sn1b sn4 sn4b nbias ng vcm enb
  tcp tcn ta tb src cp cn ct sa rm sb cmo pgate kp1 kn1 kp4 kn4 fbp fbn a23p a23n a32p a32n n3p n3n
  n4p n4n cmc vdd n1p outp n1n outn vss n2p n2n nn bn0 bn1 bn2 bn3 bn4 bn5a bn5b}
proc by_order {a b} {
  global track_order
  return [expr {[lsearch $track_order $a] - [lsearch $track_order $b]}]
}

# filter nodes, whose tracks and risers each run between vss ones in the cells and the channel
set guarded {inp inn outp outn ginp ginn n1p n1n n2p n2n np nn}

# lanes of a band, top down, with a shield lane wherever a guarded net has no vss lane beside it
proc shielded {lanes} {
  global guarded
  set out {}
  set open 0
  foreach lane $lanes {
    set held 0
    foreach net $lane {if {[lsearch $guarded $net] >= 0} {set held 1}}
    if {($held || $open) && $lane ne "vss" && [lindex $out end] ni {shield vss}} {lappend out shield}
    lappend out $lane
    set open $held
  }
  if {$open} {lappend out shield}
  return $out
}

# cells as rows of devices, top to bottom
# mos: name type w l d g s b   res: name w l a b   hairpin: name w l a b   mim: name side top bottom
set cells(ota) {
  {
    {mos xp1a pfet_01v8_lvt 3.9 3 outp cmc vdd vdd}
    {mos xp2a pfet_01v8_lvt 3.9 3 outn cmc vdd vdd}
    {mos xp5 pfet_01v8_lvt 3.9 3 cmc cmc vdd vdd}
    {mos xp6 pfet_01v8_lvt 3.9 3 cmo cmo vdd vdd}
    {mos xp2b pfet_01v8_lvt 3.9 3 outn cmc vdd vdd}
    {mos xp1b pfet_01v8_lvt 3.9 3 outp cmc vdd vdd}
  }
  {
    {mos xp1c pfet_01v8_lvt 3.9 3 outp cmc vdd vdd}
    {mos xp3 pfet_01v8_lvt 3.9 3 outp cmo vdd vdd}
    {mos xp4 pfet_01v8_lvt 3.9 3 outn cmo vdd vdd}
    {mos xp2c pfet_01v8_lvt 3.9 3 outn cmc vdd vdd}
    {mos xen2 pfet_01v8 0.84 0.5 enb en vdd vdd}
    {mos xoff1 pfet_01v8 0.42 0.5 cmc en vdd vdd}
    {mos xoff2 pfet_01v8 0.42 0.5 cmo en vdd vdd}
    {mim xc1 comp outp cmc}
    {mim xc2 comp outn cmc}
  }
  {
    {mos xm1a nfet_01v8_lvt 8 2 outn inp sa vss}
    {mos xm2a nfet_01v8_lvt 8 2 outp inn sb vss}
    {mos xs1 nfet_01v8_lvt 4 1 cmo outp s1 vss}
    {mos xs3 nfet_01v8_lvt 4 1 cmc vcm s3 vss}
    {mos xs4 nfet_01v8_lvt 4 1 cmc vcm s4 vss}
    {mos xs2 nfet_01v8_lvt 4 1 cmo outn s2 vss}
    {mos xen4 nfet_01v8 2 0.15 nbias en ng vss}
    {mos xen1 nfet_01v8 0.42 0.15 enb en vss vss}
    {mos xen3 nfet_01v8 0.42 0.15 ng enb vss vss}
    {mos xoff3 nfet_01v8 0.42 0.15 outp enb vss vss}
    {mos xoff4 nfet_01v8 0.42 0.15 outn enb vss vss}
  }
  {
    {mos xm2b nfet_01v8_lvt 8 2 outp inn sb vss}
    {mos xm1b nfet_01v8_lvt 8 2 outn inp sa vss}
    {mos xt1a nfet_01v8 10 4 sa ng vss vss}
    {mos xt2a nfet_01v8 10 4 sb ng vss vss}
    {mos xt3 nfet_01v8 10 4 ct ng vss vss}
    {mos xt2b nfet_01v8 10 4 sb ng vss vss}
    {mos xt1b nfet_01v8 10 4 sa ng vss vss}
  }
  {
    {res dummy1 1 35.9 vss vss}
    {res xr1 1 35.9 sa rm}
    {res xr2 1 35.9 sb rm}
    {res dummy2 1 35.9 vss vss}
    {res dummy3 0.35 25 vss vss}
    {hairpin xrs1a 0.35 25 s1 r1}
    {hairpin xrs2a 0.35 25 s2 r2}
    {hairpin xrs3a 0.35 23.75 s3 r3}
    {hairpin xrs4a 0.35 23.75 s4 r4}
    {hairpin xrs4b 0.35 23.75 r4 ct}
    {hairpin xrs3b 0.35 23.75 r3 ct}
    {hairpin xrs2b 0.35 25 r2 ct}
    {hairpin xrs1b 0.35 25 r1 ct}
    {res dummy4 0.35 25 vss vss}
  }
}
set ports(ota) {vdd vss en inp inn outp outn nbias vcm}

set cells(pfota) {
  {
    {mos xldp pfet_01v8 11.25 2 outp pgate vdd vdd}
    {mos xldd pfet_01v8 11.25 2 pgate pgate vdd vdd}
    {mos xldn pfet_01v8 11.25 2 outn pgate vdd vdd}
    {mos xoff pfet_01v8 1 0.5 pgate en vdd vdd}
  }
  {
    {mos xcsp nfet_01v8_lvt 1.5 4 vdd outp cp vss}
    {mos xcrp nfet_01v8_lvt 1.5 4 pgate vcm cp vss}
    {mos xinp nfet_01v8_lvt 6 2 outn inp sa vss}
    {mos xinn nfet_01v8_lvt 6 2 outp inn sb vss}
    {mos xcrn nfet_01v8_lvt 1.5 4 pgate vcm cn vss}
    {mos xcsn nfet_01v8_lvt 1.5 4 vdd outn cn vss}
  }
  {
    {res dummy1 1 3.11 vss vss}
    {res xrp 1 3.11 sa rm}
    {res xrn 1 3.11 sb rm}
    {res dummy2 1 3.11 vss vss}
  }
  {
    {mos xta1 nfet_01v8 2.5 4 sa nbias ta vss}
    {mos xtb1 nfet_01v8 2.5 4 sb nbias tb vss}
    {mos xta2 nfet_01v8 2.5 4 sa nbias ta vss}
    {mos xtb2 nfet_01v8 2.5 4 sb nbias tb vss}
    {mos xta3 nfet_01v8 2.5 4 sa nbias ta vss}
    {mos xtb3 nfet_01v8 2.5 4 sb nbias tb vss}
  }
  {
    {mos xtb6 nfet_01v8 2.5 4 sb nbias tb vss}
    {mos xta6 nfet_01v8 2.5 4 sa nbias ta vss}
    {mos xtb5 nfet_01v8 2.5 4 sb nbias tb vss}
    {mos xta5 nfet_01v8 2.5 4 sa nbias ta vss}
    {mos xtb4 nfet_01v8 2.5 4 sb nbias tb vss}
    {mos xta4 nfet_01v8 2.5 4 sa nbias ta vss}
  }
  {
    {mos xtcp1 nfet_01v8 2.5 4 cp nbias tcp vss}
    {mos xtcn1 nfet_01v8 2.5 4 cn nbias tcn vss}
    {mos xtcp2 nfet_01v8 2.5 4 cp nbias tcp vss}
    {mos xtcn2 nfet_01v8 2.5 4 cn nbias tcn vss}
    {mos xtcp3 nfet_01v8 2.5 4 cp nbias tcp vss}
    {mos xtcn3 nfet_01v8 2.5 4 cn nbias tcn vss}
  }
  {
    {mos xtcn6 nfet_01v8 2.5 4 cn nbias tcn vss}
    {mos xtcp6 nfet_01v8 2.5 4 cp nbias tcp vss}
    {mos xtcn5 nfet_01v8 2.5 4 cn nbias tcn vss}
    {mos xtcp5 nfet_01v8 2.5 4 cp nbias tcp vss}
    {mos xtcn4 nfet_01v8 2.5 4 cn nbias tcn vss}
    {mos xtcp4 nfet_01v8 2.5 4 cp nbias tcp vss}
  }
  {
    {mos xencp nfet_01v8 4 0.15 tcp en vss vss}
    {mos xena nfet_01v8 4 0.15 ta en vss vss}
    {mos xenb nfet_01v8 4 0.15 tb en vss vss}
    {mos xencn nfet_01v8 4 0.15 tcn en vss vss}
  }
}
set ports(pfota) {vdd vss en inp inn outp outn nbias vcm}

set cells(pfmux) {
  {
    {mos xtg1p_p pfet_01v8_lvt 1 0.35 sensep sn1b n1p vdd}
    {mos xtg1n_p pfet_01v8_lvt 1 0.35 sensen sn1b n1n vdd}
    {mos xtg4p_p pfet_01v8_lvt 1 0.35 sensep sn4b n4p vdd}
    {mos xtg4n_p pfet_01v8_lvt 1 0.35 sensen sn4b n4n vdd}
  }
  {
    {mos xtg1p_n nfet_01v8_lvt 2.2 0.5 sensep sn1 n1p vss}
    {mos xtg1n_n nfet_01v8_lvt 2.2 0.5 sensen sn1 n1n vss}
    {mos xtg4p_n nfet_01v8_lvt 2.2 0.5 sensep sn4 n4p vss}
    {mos xtg4n_n nfet_01v8_lvt 2.2 0.5 sensen sn4 n4n vss}
    {mos xtsensep nfet_01v8_lvt 0.42 0.15 sensep entb vcm vss}
    {mos xtsensen nfet_01v8_lvt 0.42 0.15 sensen entb vcm vss}
  }
  {
    {mos xsn1p nfet_03v3_nvt 1 0.5 n1p sn1 fbp vss}
    {mos xsn1n nfet_03v3_nvt 1 0.5 n1n sn1 fbn vss}
    {mos xsn4p nfet_03v3_nvt 1 0.5 n4p sn4 fbp vss}
    {mos xsn4n nfet_03v3_nvt 1 0.5 n4n sn4 fbn vss}
  }
  {
    {mim xk1p kick kp1 n1p}
    {mim xk4p kick kp4 n4p}
    {mim xk4n kick kn4 n4n}
    {mim xk1n kick kn1 n1n}
  }
}
set ports(pfmux) {vdd vss vcm entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 n1p n1n n4p n4n sensep sensen fbp fbn}

set cells(splitsw) {
  {
    {mos xsip pfet_01v8_lvt 20 0.35 ginp cut inp vdd}
    {mos xsin pfet_01v8_lvt 20 0.35 ginn cut inn vdd}
    {mos xs23p pfet_01v8_lvt 20 0.35 a23p cut n2p vdd}
    {mos xs23n pfet_01v8_lvt 20 0.35 a23n cut n2n vdd}
    {mos xs32p pfet_01v8_lvt 20 0.35 a32p cut n3p vdd}
    {mos xs32n pfet_01v8_lvt 20 0.35 a32n cut n3n vdd}
    {mos xr32p_p pfet_01v8_lvt 1 0.35 a32p rtb n1n vdd}
    {mos xr32n_p pfet_01v8_lvt 1 0.35 a32n rtb n1p vdd}
  }
  {
    {mos xtginp nfet_01v8_lvt 0.42 0.15 ginp cut vcm vss}
    {mos xtginn nfet_01v8_lvt 0.42 0.15 ginn cut vcm vss}
    {mos xta23p nfet_01v8_lvt 0.42 0.15 a23p tie vcm vss}
    {mos xta23n nfet_01v8_lvt 0.42 0.15 a23n tie vcm vss}
    {mos xta32p nfet_01v8_lvt 0.42 0.15 a32p tie vcm vss}
    {mos xta32n nfet_01v8_lvt 0.42 0.15 a32n tie vcm vss}
    {mos xr32p_n nfet_01v8_lvt 2.2 0.5 a32p rt n1n vss}
    {mos xr32n_n nfet_01v8_lvt 2.2 0.5 a32n rt n1p vss}
  }
}
set ports(splitsw) {vdd vss cut tie rt rtb vcm inp inn ginp ginn n1p n1n n2p n2n a23p a23n n3p n3n a32p a32n}

# the first half of every row of these cells is the mirror image of the second half about a centre
# spine of risers, so that the p and n sides of a node see the same wiring
set mirrored {capsouter caps trimouter triminner}

# fixed node capacitors, two anti-parallel units in a ring of dummy units
set cells(capsouter) {
  {
    {mim dummy_a1 c1 vss vss} {mim dummy_a2 c1 vss vss}
    {mim dummy_a3 c1 vss vss} {mim dummy_a4 c1 vss vss}
  }
  {
    {mim dummy_b1 c1 vss vss} {mim xcfn1_1 c1 n1p n1n}
    {mim xcfn1_2 c1 n1n n1p} {mim dummy_b4 c1 vss vss}
  }
  {
    {mim dummy_c1 c1 vss vss} {mim dummy_c2 c1 vss vss}
    {mim dummy_c3 c1 vss vss} {mim dummy_c4 c1 vss vss}
  }
}
set ports(capsouter) {vss n1p n1n}

set cells(caps) {
  {
    {mim dummy_a1 c2f vss vss} {mim dummy_a2 c2f vss vss}
    {mim dummy_a3 c2f vss vss} {mim dummy_a4 c2f vss vss}
  }
  {
    {mim dummy_b1 c2f vss vss} {mim xcfn2_1 c2f n2p n2n}
    {mim xcfn2_2 c2f n2n n2p} {mim dummy_b4 c2f vss vss}
  }
  {
    {mim dummy_c1 c2f vss vss} {mim dummy_c2 c2f vss vss}
    {mim dummy_c3 c2f vss vss} {mim dummy_c4 c2f vss vss}
  }
}
set ports(caps) {vss n2p n2n}

# trim banks: each unit beside its switch, the p side flipped on the left of the spine
set cells(trimouter) {
  {
    {mos xsp5b nfet_01v8 6.82 0.15 bp5b t5 vss vss} {mim xcp5b to4 np bp5b}
    {mos xsp5a nfet_01v8 6.82 0.15 bp5a t5 vss vss} {mim xcp5a to4 np bp5a}
    {mim xcn5a to4 nn bn5a} {mos xsn5a nfet_01v8 6.82 0.15 bn5a t5 vss vss}
    {mim xcn5b to4 nn bn5b} {mos xsn5b nfet_01v8 6.82 0.15 bn5b t5 vss vss}
  }
  {
    {mos xsp4 nfet_01v8 6.82 0.15 bp4 t4 vss vss} {mim xcp4 to4 np bp4}
    {mos xsp3 nfet_01v8 3.41 0.15 bp3 t3 vss vss} {mim xcp3 to3 np bp3}
    {mim xcn3 to3 nn bn3} {mos xsn3 nfet_01v8 3.41 0.15 bn3 t3 vss vss}
    {mim xcn4 to4 nn bn4} {mos xsn4 nfet_01v8 6.82 0.15 bn4 t4 vss vss}
  }
  {
    {mos xsp2 nfet_01v8 1.71 0.15 bp2 t2 vss vss} {mim xcp2 to2 np bp2}
    {mos xsp1 nfet_01v8 0.86 0.15 bp1 t1 vss vss} {mim xcp1 to1 np bp1}
    {mos xsp0 nfet_01v8 0.43 0.15 bp0 t0 vss vss} {mim xcp0 to0 np bp0}
    {mim xcn0 to0 nn bn0} {mos xsn0 nfet_01v8 0.43 0.15 bn0 t0 vss vss}
    {mim xcn1 to1 nn bn1} {mos xsn1 nfet_01v8 0.86 0.15 bn1 t1 vss vss}
    {mim xcn2 to2 nn bn2} {mos xsn2 nfet_01v8 1.71 0.15 bn2 t2 vss vss}
  }
}
set ports(trimouter) {vss np nn t0 t1 t2 t3 t4 t5}

set cells(triminner) {
  {
    {mos xsp5b nfet_01v8 16.46 0.15 bp5b t5 vss vss} {mim xcp5b ti4 np bp5b}
    {mos xsp5a nfet_01v8 16.46 0.15 bp5a t5 vss vss} {mim xcp5a ti4 np bp5a}
    {mim xcn5a ti4 nn bn5a} {mos xsn5a nfet_01v8 16.46 0.15 bn5a t5 vss vss}
    {mim xcn5b ti4 nn bn5b} {mos xsn5b nfet_01v8 16.46 0.15 bn5b t5 vss vss}
  }
  {
    {mos xsp4 nfet_01v8 16.46 0.15 bp4 t4 vss vss} {mim xcp4 ti4 np bp4}
    {mos xsp3 nfet_01v8 8.23 0.15 bp3 t3 vss vss} {mim xcp3 ti3 np bp3}
    {mim xcn3 ti3 nn bn3} {mos xsn3 nfet_01v8 8.23 0.15 bn3 t3 vss vss}
    {mim xcn4 ti4 nn bn4} {mos xsn4 nfet_01v8 16.46 0.15 bn4 t4 vss vss}
  }
  {
    {mos xsp2 nfet_01v8 4.12 0.15 bp2 t2 vss vss} {mim xcp2 ti2 np bp2}
    {mos xsp1 nfet_01v8 2.06 0.15 bp1 t1 vss vss} {mim xcp1 ti1 np bp1}
    {mos xsp0 nfet_01v8 1.03 0.15 bp0 t0 vss vss} {mim xcp0 ti0 np bp0}
    {mim xcn0 ti0 nn bn0} {mos xsn0 nfet_01v8 1.03 0.15 bn0 t0 vss vss}
    {mim xcn1 ti1 nn bn1} {mos xsn1 nfet_01v8 2.06 0.15 bn1 t1 vss vss}
    {mim xcn2 ti2 nn bn2} {mos xsn2 nfet_01v8 4.12 0.15 bn2 t2 vss vss}
  }
}
set ports(triminner) {vss np nn t0 t1 t2 t3 t4 t5}

# device offsets from the kit generators: ring x beyond the drain strip, ring tap x,
# gate contact bar and ring metal above the channel, well edge above the channel
array set ring_out {nfet 0.655 pfet 0.655 nvt 0.815}
array set ring_tap {nfet 0.57 pfet 0.57 nvt 0.67}
array set gate_bar {nfet {0.16 0.39} pfet {0.205 0.435} nvt {0.16 0.39}}
array set ring_bar {nfet {0.67 0.90} pfet {0.715 0.945} nvt {0.85 1.08}}
array set well_edge {nfet 1.05 pfet 1.095 nvt 1.29}

proc family {type} {
  if {[string match *nvt* $type]} {return nvt}
  if {[string match pfet* $type]} {return pfet}
  return nfet
}

# device cells, all made before the unit change
proc resistor_cell {w l} {
  if {$w != 1} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $w l $l]
  }
  # the 0p69 generator clamps w to 0.69, so its drawing routine is called with w 1 itself
  set name sky130_fd_pr__res_high_po_0p69_W1L[string map {. P} $l]
  set params [magic::gencell_defaults sky130_fd_pr__res_high_po_0p69 sky130 [dict create l $l]]
  dict set params w 1
  cellname create $name
  pushstack $name
  sky130::sky130_fd_pr__res_high_po_0p69_draw $params
  popstack
  return $name
}

proc make_devices {cell} {
  global cells side generated
  foreach row $cells($cell) {
    foreach item $row {
      set kind [lindex $item 0]
      if {$kind eq "mos"} {
        lassign $item kind name type w l
        set key $type/$w/$l
        if {![info exists generated($key)]} {
          set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l viagt 100]
        }
      } elseif {$kind eq "res" || $kind eq "hairpin"} {
        lassign $item kind name w l
        if {![info exists generated(res/$w/$l)]} {set generated(res/$w/$l) [resistor_cell $w $l]}
      } else {
        set s $side([lindex $item 2])
        if {![info exists generated(mim/$s)]} {
          set generated(mim/$s) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $s l $s]
        }
      }
    }
  }
}

# the fault sample adds its variant cells to the first list by its exact text, so the newer cells
# are listed apart
foreach cell {ota pfota pfmux splitsw caps} {make_devices $cell}
foreach cell {capsouter trimouter triminner} {make_devices $cell}

units microns
snap internal

proc snap {v} {return [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
  box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
      [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
  paint $layer
}

proc via1 {x y} {
  rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
  rect metal2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
  rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
  rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc place {cell x y {orient ""}} {
  box values 0 0 0 0
  getcell $cell {*}$orient child 0 0 parent [snap $x] [snap $y]
}

# half width, height above and below the centre line, and pins {net x y layer}
proc footprint {item} {
  global side ring_out ring_tap gate_bar ring_bar well_edge
  set kind [lindex $item 0]
  if {$kind eq "mos"} {
    lassign $item kind name type w l d g s b
    set f [family $type]
    set sd [expr {$l / 2.0 + 0.145}]
    set half [expr {$sd + $ring_out($f)}]
    set tap [expr {$sd + $ring_tap($f)}]
    set up [expr {$w / 2.0 + $well_edge($f)}]
    set gy [expr {$w / 2.0 + ([lindex $gate_bar($f) 0] + [lindex $gate_bar($f) 1]) / 2.0}]
    set by [expr {$w / 2.0 + ([lindex $ring_bar($f) 0] + [lindex $ring_bar($f) 1]) / 2.0}]
    set pins [list [list $s [expr {-$sd}] 0 m1] [list $d $sd 0 m1] \
        [list $g $tap $gy gate] [list $b [expr {-$tap}] $by m1]]
    return [list $half $up $up $pins]
  } elseif {$kind eq "res"} {
    lassign $item kind name w l a b
    set end [expr {$l / 2.0 + 1.0}]
    set offset [expr {$a eq $b ? 0.0 : 0.21}]
    set pins [list [list $a [expr {-$offset}] $end m1] [list $b $offset [expr {-$end}] m1]]
    return [list [expr {$w / 2.0 + 0.83}] [expr {$l / 2.0 + 2.91}] [expr {$l / 2.0 + 2.91}] $pins]
  } elseif {$kind eq "hairpin"} {
    # two segments in series, joined at the top by the caller
    lassign $item kind name w l a b
    set step [expr {$w + 1.9}]
    set end [expr {-$l / 2.0 - 1.0}]
    set pins [list [list $a [expr {-$step / 2}] $end m1] [list $b [expr {$step / 2}] $end m1]]
    return [list [expr {$step / 2 + $w / 2.0 + 0.83}] [expr {$l / 2.0 + 2.91}] [expr {$l / 2.0 + 2.91}] $pins]
  } else {
    lassign $item kind name size top bottom
    set s $side($size)
    set pins [list [list $top -0.73 0 m4top] [list $bottom [expr {$s / 2.0 + 0.67}] [expr {-$s / 2.0 - 0.14}] m4]]
    return [list [expr {$s / 2.0 + 0.93}] [expr {$s / 2.0 + 0.2}] [expr {$s / 2.0 + 0.2}] $pins]
  }
}

proc device_cell {item} {
  global generated side
  set kind [lindex $item 0]
  if {$kind eq "mos"} {return $generated([lindex $item 2]/[lindex $item 3]/[lindex $item 4])}
  if {$kind eq "res" || $kind eq "hairpin"} {return $generated(res/[lindex $item 2]/[lindex $item 3])}
  return $generated(mim/$side([lindex $item 2]))
}

# tracks of a mirrored band are packed, each net in the first free lane and a net with its partner in the
# same lane where both fit, so that mirror pairs end on the same height
proc pack_tracks {nets spans partner} {
  set lanes {}
  set lane_of [dict create]
  foreach net $nets {
    if {[dict exists $lane_of $net]} continue
    set other [dict get $partner $net]
    set group [list $net]
    if {$other ne $net && [lsearch $nets $other] >= 0 && ![dict exists $lane_of $other]
        && ![overlap [dict get $spans $net] [dict get $spans $other]]} {
      lappend group $other
    }
    set lane 0
    while 1 {
      set free 1
      if {$lane < [llength $lanes]} {
        foreach member $group {
          foreach taken [lindex $lanes $lane] {
            if {[overlap [dict get $spans $member] $taken]} {set free 0}
          }
        }
      }
      if {$free} break
      incr lane
    }
    if {$lane == [llength $lanes]} {lappend lanes {}}
    foreach member $group {
      lset lanes $lane [concat [lindex $lanes $lane] [list [dict get $spans $member]]]
      dict set lane_of $member $lane
    }
  }
  return [list $lane_of [llength $lanes]]
}

proc overlap {a b} {
  return [expr {[lindex $a 0] < [lindex $b 1] + 0.5 && [lindex $b 0] < [lindex $a 1] + 0.5}]
}

proc row_gap {row} {
  global device_gap
  foreach item $row {if {[lindex $item 0] eq "mim"} {return 1.5}}
  return $device_gap
}

# end dummies: the run of MOS devices in a row gets a copy of its end device at each end, with every
# terminal on the rail of its body
# each dummy is a device cell with its own diffusion and ring, so an lvt one beside an lvt switch holds
# no voltage in power-down and leaks nothing
proc dummy_for {item} {
  lassign $item kind name type w l
  set rail [expr {[family $type] eq "pfet" ? "vdd" : "vss"}]
  return [list mos dummy $type $w $l $rail $rail $rail $rail]
}

proc with_dummies {row} {
  set first -1
  set last -1
  set i 0
  foreach item $row {
    if {[lindex $item 0] eq "mos"} {
      if {$first < 0} {set first $i}
      set last $i
    }
    incr i
  }
  if {$first < 0} {return $row}
  set row [linsert $row [expr {$last + 1}] [dummy_for [lindex $row $last]]]
  return [linsert $row $first [dummy_for [lindex $row $first]]]
}

# rows of devices, each above a band of metal3 tracks, with metal2 risers that join the bands and carry
# the ports out through the bottom edge, on the left of a cell or on the centre line of a mirrored one
proc draw_cell {cell} {
  global cells ports mirrored track_pitch track_width riser_pitch device_gap gate_bar
  upvar #0 pinout($cell) pinout
  set rows {}
  foreach row $cells($cell) {lappend rows [with_dummies $row]}
  set mirror [expr {[lsearch $mirrored $cell] >= 0}]

  set bands {}
  foreach row $rows {
    set nets {}
    foreach item $row {
      foreach pin [lindex [footprint $item] 3] {
        set net [lindex $pin 0]
        if {[lsearch $nets $net] < 0} {lappend nets $net}
      }
    }
    lappend bands [lsort -command by_order $nets]
  }
  set risers {}
  foreach net $ports($cell) {lappend risers $net}
  foreach nets $bands {
    foreach net $nets {
      set count 0
      foreach other $bands {if {[lsearch $other $net] >= 0} {incr count}}
      if {$count > 1 && [lsearch $risers $net] < 0} {lappend risers $net}
    }
  }
  set risers [lsort -command by_order $risers]

  # mirror partners: the same pin of the items at i and n-1-i of a row
  set partner [dict create]
  foreach nets $bands {foreach net $nets {dict set partner $net $net}}
  if {$mirror} {
    set paired [dict create]
    foreach row $rows {
      set count [llength $row]
      if {$count % 2} {error "$cell: a mirrored row needs an even count of items"}
      for {set i 0} {$i < $count / 2} {incr i} {
        set first [lindex $row $i]
        set second [lindex $row end-$i]
        lassign [footprint $first] half up down first_pins
        lassign [footprint $second] other_half other_up other_down second_pins
        if {[lindex $first 0] ne [lindex $second 0] || $half != $other_half || $up != $other_up} {
          error "$cell: [lindex $first 1] and [lindex $second 1] are not mirror images"
        }
        foreach a $first_pins b $second_pins {
          foreach {net other} [list [lindex $a 0] [lindex $b 0] [lindex $b 0] [lindex $a 0]] {
            if {[dict exists $paired $net] && [dict get $paired $net] ne $other} {
              error "$cell: $net has two mirror partners"
            }
            dict set paired $net $other
            dict set partner $net $other
          }
        }
      }
    }

    # each pair of risers at equal distances from the centre line, the shared nets between them
    set first {}
    set shared {}
    set second {}
    foreach net $risers {
      set other [dict get $partner $net]
      if {$other eq $net} {
        lappend shared $net
      } elseif {[by_order $net $other] < 0} {
        lappend first $net
        set second [linsert $second 0 $other]
      }
    }
    set risers [concat $first $shared $second]

    set spine [expr {[llength [shielded $risers]] * $riser_pitch / 2.0}]
    set widest 0.0
    foreach row $rows {
      set gap [row_gap $row]
      set width $gap
      foreach item [lrange $row [expr {[llength $row] / 2}] end] {
        set width [expr {$width + 2 * [lindex [footprint $item] 0] + $gap}]
      }
      set widest [expr {max($widest, $width)}]
    }
    set centre [expr {$spine + $widest}]
  }

  # risers of filter nodes run between vss risers too, which go on down through the channel
  set columns [shielded $risers]
  set riser_x [dict create]
  set shield_x {}
  set i 0
  foreach column $columns {
    if {$mirror} {
      set x [expr {$centre + ($i - ([llength $columns] - 1) / 2.0) * $riser_pitch}]
    } else {
      set x [expr {0.5 + $i * $riser_pitch}]
    }
    if {$column eq "shield"} {lappend shield_x $x} else {dict set riser_x $column $x}
    incr i
  }
  set left [expr {[llength $columns] * $riser_pitch + 1.0}]

  load $cell
  set top 0.0
  set right $left
  set track_y [dict create]
  set shield_y [dict create]
  set index 0
  foreach row $rows nets $bands {
    set bottom $top
    set pins {}
    set nwell_x {}
    set nwell_y {}
    set row_up 0.0
    foreach item $row {set row_up [expr {max($row_up, [lindex [footprint $item] 1])}]}

    # centres and flips along the row
    set placed {}
    if {$mirror} {
      set gap [row_gap $row]
      set count [llength $row]
      set x [expr {$centre + $spine + $gap}]
      set centres {}
      foreach item [lrange $row [expr {$count / 2}] end] {
        set half [lindex [footprint $item] 0]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2 * $half + $gap}]
      }
      for {set i 0} {$i < $count} {incr i} {
        if {$i < $count / 2} {
          lappend placed [list [lindex $row $i] [expr {2 * $centre - [lindex $centres end-$i]}] 1]
        } else {
          lappend placed [list [lindex $row $i] [lindex $centres [expr {$i - $count / 2}]] 0]
        }
      }
      set x [expr {2 * $centre}]
    } else {
      set x $left
      set gap $device_gap
      foreach item $row {
        set half [lindex [footprint $item] 0]
        # metal3 keeps 1.34 um from an unrelated mim plate
        if {[lindex $item 0] eq "mim"} {set gap 1.5}
        lappend placed [list $item [expr {$x + $half}] 0]
        set x [expr {$x + 2 * $half + $gap}]
      }
    }

    foreach entry $placed {
      lassign $entry item cx flip
      lassign [footprint $item] half up down itempins
      set dir [expr {$flip ? -1 : 1}]
      set orient [expr {$flip ? "h" : ""}]
      set cy [expr {$top - $row_up}]
      if {[lindex $item 0] eq "hairpin"} {
        set step [expr {[lindex $item 2] + 1.9}]
        set top_end [expr {$cy + [lindex $item 3] / 2.0 + 1.0}]
        place [device_cell $item] [expr {$cx - $step / 2}] $cy $orient
        place [device_cell $item] [expr {$cx + $step / 2}] $cy $orient
        rect metal1 [expr {$cx - $step / 2 - 0.125}] [expr {$top_end - 0.2}] \
            [expr {$cx + $step / 2 + 0.125}] [expr {$top_end + 0.2}]
      } else {
        place [device_cell $item] $cx $cy $orient
      }
      set bottom [expr {min($bottom, $cy - $down)}]
      if {[lindex $item 0] eq "mos" && [family [lindex $item 2]] eq "pfet"} {
        lappend nwell_x [expr {$cx - $half - 0.2}] [expr {$cx + $half + 0.2}]
        lappend nwell_y [expr {$cy - $down}] [expr {$cy + $up}]
      }
      foreach pin $itempins {
        lassign $pin net px py layer
        set px [expr {$cx + $dir * $px}]
        set py [expr {$cy + $py}]
        if {$layer eq "gate"} {
          set f [family [lindex $item 2]]
          set w [lindex $item 3]
          set y1 [expr {$cy + $w / 2.0 + [lindex $gate_bar($f) 0]}]
          set y2 [expr {$cy + $w / 2.0 + [lindex $gate_bar($f) 1]}]
          rect metal1 $cx $y1 [expr {$px + $dir * 0.13}] $y2
          # the lower gate contact alone is under the metal1 minimum area on short gates
          rect metal1 [expr {$cx - 0.2}] [expr {2 * $cy - $y2}] [expr {$cx + 0.2}] [expr {2 * $cy - $y1}]
          set layer m1
        }
        lappend pins [list $net $px $py $layer]
      }
    }
    if {[llength $nwell_x] > 0} {
      set xs [lsort -real $nwell_x]
      set ys [lsort -real $nwell_y]
      rect nwell [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]
    }
    set right [expr {max($right, $x)}]

    set y [expr {$bottom - 0.5 - $gap - $track_width / 2.0}]
    if {$mirror} {
      set spans [dict create]
      foreach net $nets {
        set xs {}
        foreach pin $pins {if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}}
        if {[dict exists $riser_x $net]} {lappend xs [dict get $riser_x $net]}
        set xs [lsort -real $xs]
        dict set spans $net [list [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
      }
      lassign [pack_tracks $nets $spans $partner] lane_of count
      set lanes [lrepeat $count {}]
      foreach net $nets {
        set lane [dict get $lane_of $net]
        lset lanes $lane [concat [lindex $lanes $lane] [list $net]]
      }
    } else {
      set lanes {}
      foreach net $nets {lappend lanes [list $net]}
    }
    dict set shield_y $index {}
    foreach lane [shielded $lanes] {
      if {$lane eq "shield"} {
        dict lappend shield_y $index $y
      } else {
        foreach net $lane {dict set track_y $index $net $y}
      }
      if {$lane eq "vss"} {set full($index) $y}
      set y [expr {$y - $track_pitch}]
    }

    # shields and a lone vss track run the band's whole width
    set extent [concat [dict get $riser_x vss] $shield_x]
    foreach pin $pins {lappend extent [lindex $pin 1]}
    set extent [lsort -real $extent]
    set band_ends($index) [list [lindex $extent 0] [lindex $extent end]]
    foreach pin $pins {
      lassign $pin net px py layer
      set ty [dict get $track_y $index $net]
      lappend reach($index,$net) $px
      if {$layer eq "m1"} {
        via1 $px $py
        rect metal2 [expr {$px - 0.13}] $ty [expr {$px + 0.13}] $py
        via2 $px $ty
      } else {
        set width [expr {$layer eq "m4top" ? 1.0 : 0.48}]
        rect metal4 [expr {$px - $width / 2}] $ty [expr {$px + $width / 2}] $py
        via3 $px $ty
      }
    }
    set top [expr {$y + $track_pitch - $track_width / 2.0 - 1.5}]
    incr index
  }
  set cell_bottom $top

  set pinout {}
  foreach net $risers {
    set rx [dict get $riser_x $net]
    set ys {}
    dict for {band nets} $track_y {
      if {[dict exists $nets $net]} {
        set y [dict get $nets $net]
        lappend ys $y
        lappend reach($band,$net) $rx
        via2 $rx $y
      }
      if {$net eq "vss"} {
        foreach y [dict get $shield_y $band] {
          lappend ys $y
          via2 $rx $y
        }
      }
    }
    set ys [lsort -real $ys]
    if {[lsearch $ports($cell) $net] >= 0} {
      rect metal2 [expr {$rx - 0.13}] $cell_bottom [expr {$rx + 0.13}] [lindex $ys end]
      lappend pinout $net $rx
    } else {
      rect metal2 [expr {$rx - 0.13}] [lindex $ys 0] [expr {$rx + 0.13}] [lindex $ys end]
    }
  }

  # vss risers among the others, joined by the shields and the full-width vss tracks
  set rails [concat [array get full] $shield_y]
  set highest $cell_bottom
  dict for {band nets} $track_y {dict for {net y} $nets {set highest [expr {max($highest, $y)}]}}
  foreach {band ys} $rails {foreach y $ys {set highest [expr {max($highest, $y)}]}}
  foreach x $shield_x {
    set joined 0
    foreach {band ys} $rails {
      foreach y $ys {
        via2 $x $y
        incr joined
      }
    }
    if {!$joined} {error "$cell: a vss riser meets no vss track"}
    rect metal2 [expr {$x - 0.13}] $cell_bottom [expr {$x + 0.13}] $highest
    lappend pinout vss $x
  }

  # each track runs only as far as its own pins
  dict for {band nets} $track_y {
    dict for {net y} $nets {
      set xs $reach($band,$net)
      if {$net eq "vss" && [info exists full($band)]} {set xs [concat $xs $band_ends($band)]}
      set xs [lsort -real $xs]
      rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $track_width / 2}] \
          [expr {[lindex $xs end] + 0.3}] [expr {$y + $track_width / 2}]
    }
    foreach y [dict get $shield_y $band] {
      lassign $band_ends($band) x1 x2
      rect metal3 [expr {$x1 - 0.3}] [expr {$y - $track_width / 2}] [expr {$x2 + 0.3}] [expr {$y + $track_width / 2}]
    }
  }
  upvar #0 size($cell) size
  set size [list $right [expr {-$cell_bottom}]]
}

foreach cell {ota pfota pfmux splitsw caps} {draw_cell $cell}
foreach cell {capsouter trimouter triminner} {draw_cell $cell}

# top cell: transconductors above a channel of metal3 tracks, the rest flipped below it
set upper {
  xgin1 {vdd vss en ginp ginn n1p n1n nbias vcm}
  xgin2 {vdd vss en ginp ginn n1p n1n nbias vcm}
  xgt1 {vdd vss en n1p n1n n1n n1p nbias vcm}
  xg21 {vdd vss en n2p n2n n1n n1p nbias vcm}
  xg12 {vdd vss en n1p n1n n2p n2n nbias vcm}
  xg32 {vdd vss en a32p a32n n2n n2p nbias vcm}
}
set lower {
  capsouter {vss n1p n1n}
  pfmux {vdd vss vcm entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 n1p n1n n4p n4n sensep sensen fbp fbn}
  pfota {vdd vss ent sensep sensen fbp fbn nbias vcm}
  trimouter {vss n1p n1n tr0 tr1 tr2 tr3 tr4 tr5}
  splitsw {vdd vss cut tie rt rtb vcm inp inn ginp ginn n1p n1n n2p n2n a23p a23n n3p n3n a32p a32n}
  caps {vss n2p n2n}
  triminner {vss n2p n2n tr0 tr1 tr2 tr3 tr4 tr5}
}
set core_ports {vdd vss en cut tie rt rtb ent entb sn1 sn1b sn4 sn4b kp1 kn1 kp4 kn4 nbias vcm inp inn
  n1p n1n n2p n2n a23p a23n n3p n3n n4p n4n sensep sensen fbp fbn tr0 tr1 tr2 tr3 tr4 tr5}
set channel_nets {inp inn ginp ginn a23p a23n n3p n3n a32p a32n n4p n4n sensep sensen fbp fbn
  kp1 kn1 kp4 kn4 sn1 sn1b sn4 sn4b tie rt rtb ent entb nbias en vcm tr0 tr1 tr2 tr3 tr4 tr5
  vdd n1p n1n vss n2p n2n cut}

load core
set cell_gap 3.0
set channel_top 0.0
set channel_lanes [shielded $channel_nets]
set channel_bottom [expr {-([llength $channel_lanes] * $track_pitch + 2.0)}]
set y [expr {$channel_top - 1.0 - $track_width / 2.0}]
set rail_y {}
foreach lane $channel_lanes {
  if {$lane in {shield vss}} {lappend rail_y $y}
  if {$lane ne "shield"} {set channel_y($lane) $y}
  set y [expr {$y - $track_pitch}]
}
set rail_y [lsort -real $rail_y]

set drops {}
set x 0.0
set upper_x {}
foreach {instance nets} $upper {
  lassign $size(ota) width height
  place ota $x [expr {$channel_top + 1.0 + $height}]
  foreach {port rx} $pinout(ota) {
    set net [lindex $nets [lsearch $ports(ota) $port]]
    lappend drops [list $net [expr {$x + $rx}] [expr {$channel_top + 1.0}]]
    lappend upper_x [expr {$x + $rx}]
  }
  set x [expr {$x + $width + $cell_gap}]
}
set x 0.0
foreach {cell nets} $lower {
  lassign $size($cell) width height
  # n2's capacitors no further left than xg21, where the tracks of n2 begin
  if {$cell eq "caps"} {set x [expr {max($x, 3 * ([lindex $size(ota) 0] + $cell_gap))}]}
  # keep every riser clear of the risers coming down from above
  while 1 {
    set clear 1
    foreach {port rx} $pinout($cell) {
      foreach ux $upper_x {if {abs($ux - $x - $rx) < 0.6} {set clear 0}}
    }
    if {$clear} break
    set x [expr {$x + 0.35}]
  }
  box values 0 0 0 0
  getcell $cell v child 0 0 parent [snap $x] [snap [expr {$channel_bottom - 1.0 - $height}]]
  foreach {port rx} $pinout($cell) {
    set net [lindex $nets [lsearch $ports($cell) $port]]
    lappend drops [list $net [expr {$x + $rx}] [expr {$channel_bottom - 1.0}]]
  }
  set x [expr {$x + $width + $cell_gap}]
}

# every vss drop meets every vss track of the channel, shields included
foreach drop $drops {
  lassign $drop net dx dy
  set ys [expr {$net eq "vss" ? $rail_y : [list $channel_y($net)]}]
  set ty [expr {$dy > $channel_y($net) ? [lindex $ys 0] : [lindex $ys end]}]
  rect metal2 [expr {$dx - 0.13}] $dy [expr {$dx + 0.13}] $ty
  foreach y $ys {via2 $dx $y}
  lappend span($net) $dx
}
# the vss lane itself is drawn with the other channel nets below
set xs [lsort -real $span(vss)]
foreach y $rail_y {
  if {$y == $channel_y(vss)} continue
  rect metal3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - $track_width / 2}] \
      [expr {[lindex $xs end] + 0.5}] [expr {$y + $track_width / 2}]
}
foreach net $channel_nets {
  set xs [lsort -real $span($net)]
  set y $channel_y($net)
  rect metal3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - $track_width / 2}] \
      [expr {[lindex $xs end] + 0.5}] [expr {$y + $track_width / 2}]
  if {[lsearch $core_ports $net] >= 0} {
    box values [snap [expr {[lindex $xs 0] - 0.3}]] [snap $y] [snap [expr {[lindex $xs 0] - 0.3}]] [snap $y]
    label $net c metal3
  }
}

select top cell
puts "core bbox [box values]"
writeall force
gds write core.gds

# the gds is written first, because after a full drc check magic wrote no resistor implant
drc style drc(full)
drc on
drc check
drc catchup
puts "drc core [drc listall count total]"
foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes] [lrange $boxes 0 3]"}
quit -noprompt
