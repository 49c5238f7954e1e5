# preamp layout: Magic Tcl on the kit's sg13_hv generators; writes preamp.gds in the working folder
drc off
snap internal
cellname rename (UNNAMED) preamp
load preamp -silent

# ---- shapes (um)
proc R {layer x1 y1 x2 y2} {
  box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
  paint $layer
}
proc via {layer x y} { R $layer [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }

# ---- devices
# Every MOS is a unit of the kit's generator, without gate vias; the script wires it: each S/D
# stripe's M2 runs to a bus beyond the device (drains on side ds, sources on the other), gates join
# on an M1 bar on side gs, which turns up at the right (left in a row of drains down) into an M2
# riser. sall brings the source bus
# round the left to the drain side. An anchor is {net x y dir}: a riser leaves (x,y) in dir.
set anchors {}
proc unit {type name w l nf cx cy ds gs d g s {sall 0}} {
  global anchors
  box 0 0 0 0
  magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 viagate 0
  select cell $name
  set b [box values]
  delete
  set x0 [expr {$cx - ([lindex $b 2]-[lindex $b 0])/2.0}]
  set y0 [expr {$cy - ([lindex $b 3]-[lindex $b 1])/2.0}]
  box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
  magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 viagate 0
  select clear
  set p [expr {$l + 0.38}]
  set h [expr {$w/2.0 - 0.07}]
  set e [expr {$w/2.0 + 0.9}]
  set sx0 [expr {$cx - $nf/2.0*$p - 0.15}]
  set sx1 [expr {$cx + $nf/2.0*$p + 0.15}]
  for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {$cx + ($k - $nf/2.0)*$p}]
    set sd [expr {($k % 2 == 0) ? $ds : -$ds}]
    if {$sd > 0} { R metal2 [expr {$x-0.15}] [expr {$cy-$h}] [expr {$x+0.15}] [expr {$cy+$e}]
    } else {      R metal2 [expr {$x-0.15}] [expr {$cy-$e}] [expr {$x+0.15}] [expr {$cy+$h}] }
  }
  # buses
  set ext [expr {$sall ? 0.85 : 0}]
  R metal2 $sx0 [expr {$cy+$ds*$e}] $sx1 [expr {$cy+$ds*($e-0.3)}]
  R metal2 [expr {$sx0-$ext}] [expr {$cy-$ds*$e}] $sx1 [expr {$cy-$ds*($e-0.3)}]
  lappend anchors [list $d $cx [expr {$cy+$ds*$e}] $ds $sx0 $sx1]
  if {$sall} {
    set xs [expr {$sx0-0.6}]
    R metal2 [expr {$xs-0.25}] [expr {$cy-$e}] [expr {$xs+0.25}] [expr {$cy+$e}]
    lappend anchors [list $s $xs [expr {$cy+$ds*$e}] $ds]
  } else {
    lappend anchors [list $s $cx [expr {$cy-$ds*$e}] [expr {-$ds}] $sx0 $sx1]
  }
  # gate bar and riser
  set gx0 [expr {$cx - ($nf-1)/2.0*$p - ($l-0.12)/2.0}]
  set gx1 [expr {$cx + ($nf-1)/2.0*$p + ($l-0.12)/2.0}]
  set xg [expr {($ds < 0 && !$sall) ? $sx0-0.6 : $sx1+0.6}]
  set yb [expr {$cy + $gs*($w/2.0+0.22)}]
  R metal1 [expr {min($gx0,$xg-0.25)}] [expr {$yb-0.105}] [expr {max($gx1,$xg+0.25)}] [expr {$yb+0.105}]
  R metal1 [expr {$xg-0.25}] [expr {$yb-0.25}] [expr {$xg+0.25}] [expr {$yb+0.25}]
  via via1 $xg $yb
  # the far side's gate pads joined too: alone, a short finger's pad is under Metal1's least area
  set yo [expr {$cy - $gs*($w/2.0+0.22)}]
  R metal1 [expr {$gx0-0.1}] [expr {$yo-0.105}] [expr {$gx1+0.1}] [expr {$yo+0.105}]
  R metal2 [expr {$xg-0.25}] $yb [expr {$xg+0.25}] [expr {$cy+$gs*$e}]
  lappend anchors [list $g $xg [expr {$cy+$gs*$e}] $gs]
}

# a row of units, centres from x in order, gap between bounding stripes; cy aligned on side al
# (the units' edges on that side meet at y)
proc row {list x y al} {
  foreach u $list {
    lassign $u type name w l nf ds gs d g s sall
    if {$sall eq ""} {set sall 0}
    set p [expr {$l + 0.38}]
    set half [expr {$nf/2.0*$p + 0.15}]
    set cx [expr {$x + $half + ($sall ? 0.85 : 0)}]
    set cy [expr {$y - $al*($w/2.0 + 0.9)}]
    unit $type $name $w $l $nf $cx $cy $ds $gs $d $g $s $sall
    set x [expr {$cx + $half + 0.85 + 1.2}]
  }
  return $x
}

# ---- channels: an M3 trunk a net, 1 um apart; risers are M2, from an anchor to its trunk
set trunks {}
set risers {}
# with a tap (n or p), a well or substrate tie 1 um wide runs across the channel under its trunks,
# within latch-up's 20 um of every device
set taps {}
proc channel {nets y {tap ""} {xend ""} {side bottom}} {
  global chan taps
  set chan {}
  if {$tap ne "" && $side eq "bottom"} { lappend taps [list $tap [expr {$y+0.5}] $xend]; set y [expr {$y + 1.5}] }
  set i 0
  foreach n $nets { dict set chan $n [expr {$y + 0.75 + $i}]; incr i }
  set y [expr {$y + 0.5 + $i}]
  if {$tap ne "" && $side eq "top"} { lappend taps [list $tap [expr {$y+0.5}] $xend]; set y [expr {$y + 2.0}] }
  return $y
}
proc clash {net x y0 y1} {
  global risers
  foreach r $risers {
    lassign $r rx ra rb rn
    set dx [expr {abs($rx-$x)}]
    if {$dx < 0.75 && ($rn ne $net || $dx > 0.01) && $y0 < $rb + 0.3 && $y1 > $ra - 0.3} { return 1 }
  }
  return 0
}
# a channel is wired once the rows on both sides are placed
set chans {}
proc defer {y0 y1} { global chans chan; lappend chans [list $y0 $y1 $chan] }
# wire the anchors that point into the channel between y0 and y1
proc wire {y0 y1} {
  global anchors chan trunks risers
  set keep {}
  foreach a $anchors {
    lassign $a net x y dir bx0 bx1
    if {!(($dir > 0 && abs($y-$y0) < 0.01) || ($dir < 0 && abs($y-$y1) < 0.01))} { lappend keep $a; continue }
    if {![dict exists $chan $net]} { error "net $net has no trunk in channel $y0-$y1" }
    set yt [dict get $chan $net]
    set ya [expr {min($y,$yt)-0.25}]
    set yb [expr {max($y,$yt)+0.25}]
    if {$bx0 ne ""} {
      # a bus: the first free place along it, from its middle out
      set ok 0
      for {set k 0} {$k < 200} {incr k} {
        set xt [expr {$x + (($k % 2) ? -1 : 1)*(($k+1)/2)*0.4}]
        if {$xt < $bx0+0.25 || $xt > $bx1-0.25} continue
        if {![clash $net $xt $ya $yb]} { set x $xt; set ok 1; break }
      }
      if {!$ok} { error "no free riser on the bus of $net at $x $y" }
    } elseif {[clash $net $x $ya $yb]} { error "riser of $net at $x $y clashes" }
    R metal2 [expr {$x-0.25}] $ya [expr {$x+0.25}] $yb
    via via2 $x $yt
    lappend risers [list $x $ya $yb $net]
    lappend trunks [list $net $yt $x]
  }
  set anchors $keep
}
# trunks: each net's M3 over its risers, out to its spine if it has one
proc trunks {spines} {
  global trunks chan
  set span {}
  foreach t $trunks {
    lassign $t net y x
    set k "$net $y"
    if {[dict exists $span $k]} {
      lassign [dict get $span $k] a b
      dict set span $k [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { dict set span $k [list $x $x] }
  }
  dict for {k v} $span {
    lassign $k net y
    lassign $v a b
    if {[dict exists $spines $net]} {
      set sx [dict get $spines $net]
      set a [expr {min($a,$sx)}]; set b [expr {max($b,$sx)}]
      via via3 $sx $y
      dict lappend spany $net $y
    }
    R metal3 [expr {$a-0.25}] [expr {$y-0.25}] [expr {$b+0.25}] [expr {$y+0.25}]
  }
  dict for {net ys} $spany {
    set sx [dict get $spines $net]
    R metal4 [expr {$sx-0.3}] [expr {[tcl::mathfunc::min {*}$ys]-0.3}] [expr {$sx+0.3}] [expr {[tcl::mathfunc::max {*}$ys]+0.3}]
  }
}

# width of a row as row places it
proc rowwidth {list} {
  set x 0
  foreach u $list {
    lassign $u type name w l nf ds gs d g s sall
    if {$sall eq ""} {set sall 0}
    set x [expr {$x + 2*($nf/2.0*($l+0.38) + 0.15) + ($sall ? 0.85 : 0) + 0.85 + 1.2}]
  }
  return [expr {$x - 1.2}]
}
proc crow {list y al} {
  global xc xmax
  set wd [rowwidth $list]
  row $list [expr {$xc - $wd/2.0}] $y $al
  set xmax [expr {max($xmax, $xc + $wd/2.0)}]
}

# a matched row d a b b a d, its bottom edge at y; each unit named after its list's name, tag and place
proc abba {d a b y tag} {
  set units {}
  foreach u [list $d $a $b $b $a $d] i {0 1 2 3 4 5} { lappend units [lreplace $u 1 1 [lindex $u 1]$tag$i] }
  crow $units $y -1
}
# a unit's list mirrored: drains and gates to the other side
proc flip {u} { lreplace $u 5 6 [expr {-[lindex $u 5]}] [expr {-[lindex $u 6]}] }

# ---- resistors: rppd bars 1 um wide hanging from their top pads at y
proc bar {name l x y} {
  box [format %.3fum [expr {$x-0.5}]] [format %.3fum [expr {$y-$l-0.86}]] [format %.3fum [expr {$x-0.5}]] [format %.3fum [expr {$y-$l-0.86}]]
  magic::gencell sg13g2::rppd $name w 1 l $l bar 0 guard 0
  select clear
}
# pad centres of a bar
proc ptop {y} { return [expr {$y-0.19}] }
proc pbot {l y} { return [expr {$y-$l-0.67}] }
proc jump2 {xa xb y} { R metal2 [expr {min($xa,$xb)-0.43}] [expr {$y-0.185}] [expr {max($xa,$xb)+0.43}] [expr {$y+0.185}] }
proc jump3 {xa xb y} { via via2 $xa $y; via via2 $xb $y; R metal3 [expr {min($xa,$xb)-0.25}] [expr {$y-0.25}] [expr {max($xa,$xb)+0.25}] [expr {$y+0.25}] }
proc top {net x y} { global anchors; lappend anchors [list $net $x $y 1] }
# a matched pair in U-bends, ABBA between dummies: A from na to the common end nc, B from nb to nc
proc pairbars {tag l x y na nb nc} {
  set xs {}
  for {set i 0} {$i < 6} {incr i} { lappend xs [expr {$x + 2.0*$i}]; bar $tag$i $l [lindex $xs end] $y }
  lassign $xs d0 a1 b1 b2 a2 d1
  set yb [pbot $l $y]
  top $na $a1 $y; top $nc $a2 $y; jump3 $a1 $a2 $yb
  top $nb $b1 $y; top $nc $b2 $y; jump2 $b1 $b2 $yb
  foreach d [list $d0 $d1] {
    via via2 $d $yb; via via2 $d [ptop $y]
    R metal3 [expr {$d-0.25}] $yb [expr {$d+0.25}] [ptop $y]
    top vss $d $y
  }
  return [expr {$x + 12.0}]
}
# a chain of n bars from na to nb, bends alternately at the bottom and the top
proc chain {tag l n x y na nb} {
  set yb [pbot $l $y]
  for {set i 0} {$i < $n} {incr i} {
    set xi [expr {$x + 2.0*$i}]
    bar $tag$i $l $xi $y
    if {$i > 0} { jump2 [expr {$xi-2.0}] $xi [expr {($i % 2) ? $yb : [ptop $y]}] }
  }
  top $na $x $y
  top $nb [expr {$x + 2.0*($n-1)}] $y
  return [expr {$x + 2.0*$n + 1.0}]
}

# ---- wells and rings
proc ring {diff cont x0 y0 x1 y1} {
  foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0+1}]  $x0 [expr {$y1-1}] $x1 $y1 \
                          $x0 $y0 [expr {$x0+1}] $y1  [expr {$x1-1}] $y0 $x1 $y1] {
    R $diff $a $b $c $d
    R metal1 $a $b $c $d
  }
  foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0+1}]  $x0 [expr {$y1-1}] $x1 $y1 \
                          $x0 $y0 [expr {$x0+1}] $y1  [expr {$x1-1}] $y0 $x1 $y1] {
    R $cont [expr {$a+0.3}] [expr {$b+0.3}] [expr {$c-0.3}] [expr {$d-0.3}]
  }
}
# a ring's tie to its net's spine: M1 up to M3 at (x,y), then the trunk's way out
proc tie {net x y} {
  global trunks
  via via1 $x $y; via via2 $x $y
  lappend trunks [list $net $y $x]
}

# ---- floor plan, bottom up: resistors, NMOS, PMOS; channels between rows
set P sg13_hv_pmos
set N sg13_hv_nmos
set xc 75.0
set xmax 0
set chan {}

# resistors: loads, bleeder CM sense and degeneration ABBA in U-bends between dummies
set yR 100.0
set x 2.0
set x [pairbars rl 26.34 $x $yR outp outn vss]   ;# RL 2 x 26.34: 13.6 kOhm
set x [expr {$x + 1.0}]
set x [pairbars rx 37.85 $x $yR sx1 sx2 vss]     ;# Rx 2 x 37.85: 19.5 kOhm
set x [expr {$x + 1.0}]
set x [pairbars rc 95.3 $x $yR outp outn cmb]    ;# Rc 2 x 95.3: 49 kOhm
set x [expr {$x + 1.0}]
set x [chain rk 12.155 2 $x $yR vdd sk]          ;# Rk 2 x 12.155: 6.32 kOhm
set x [chain rg 41.8 6 $x $yR rr cg]             ;# Rcg 6 x 41.8: 64.5 kOhm
set xR $x

set y [channel {vss outp outn cmb sx1 sx2 vdd sk rr cg} $yR p]
set yN4 [expr {$y + 17.5}]
defer $yR [expr {$yN4 - 15.4}]

# NMOS bias, switches and the constant-gm PMOS XMk in its own well; all terminals up
set n4 [list \
  [list $N mna 8 4 1 1 1 pa pb vss 1] [list $N mnb 8 4 1 1 1 pb pb vss 1] [list $N mnt 8 4 1 1 1 pt pb vss 1] \
  [list $N mns 4 4 1 1 1 cg pb vss 1] [list $N msn 4 4 1 1 1 x pb vss 1] [list $N msk 1 2 1 1 1 pa x vss 1] \
  [list $N me1 1 0.45 1 1 1 enb en vss 1] [list $N mzx 1 0.45 1 1 1 x enb vss 1] [list $N mzn 1 0.45 1 1 1 pb enb vss 1] \
  [list $N mzt 1 0.45 1 1 1 tail enb vss 1] [list $N mzd1 1 0.45 1 1 1 dn enb vss 1] [list $N mzd2 1 0.45 1 1 1 dp enb vss 1] \
  [list $N mzc 1 0.45 1 1 1 cg enb vss 1] [list $N mcd 1 0.45 1 1 1 cmb enb vss 1]]
set xk [row $n4 2.0 $yN4 1]
set xk [expr {$xk + 4.0}]
set mk [list [list $P mk 13.6 0.8 8 1 1 pb pa sk 1]]
set xk1 [row $mk $xk $yN4 1]
set wk [expr {13.6/2 + 0.9}]
R nwell [expr {$xk-3.2}] [expr {$yN4-2*$wk-3.2}] [expr {$xk1+2.0}] [expr {$yN4+3.2}]
ring hvnsubdiff hvnsubdiffcont [expr {$xk-2.5}] [expr {$yN4-2*$wk-2.5}] [expr {$xk1+1.3}] [expr {$yN4+2.5}]
set xmax [expr {max($xmax,$xk1+2.0)}]

set y0 $yN4
set y [channel {pa pb pt cg x enb en tail dn dp cmb sk vss sx1 sx2} [expr {$y0 + 3.6}] p [expr {$xk-4.0}]]
set yN3 [expr {$y + 0.5}]
defer $y0 $yN3

# cross-coupled pair ABBA, 2 units of 5 um each
abba [list $N dx 5 1 1 1 1 vss vss vss] [list $N mx1 5 1 1 1 1 outp outn sx1] [list $N mx2 5 1 1 1 1 outn outp sx2] $yN3 a
set y0 [expr {$yN3 + 6.8}]
set y [channel {vss outp outn cmb} $y0 p]
set yN2 $y
defer $y0 $yN2

# bleeders ABBA / BAAB in two rows, 4 units of 7 fingers each
set db [list $N db 10 4 1 -1 -1 vss vss vss]
set ba [list $N mbl1 10 4 7 -1 -1 outp cmb vss]
set bb [list $N mbl2 10 4 7 -1 -1 outn cmb vss]
abba $db $bb $ba $yN2 a
set y0 [expr {$yN2 + 11.8}]
set yN1 [channel {vss} $y0 p]
defer $y0 $yN1
abba [flip $db] [flip $ba] [flip $bb] $yN1 b
set y0 [expr {$yN1 + 11.8}]
set y [channel {cmb vss outp outn vdd} $y0]
set ynr $y
set yP5 [expr {$y + 6.0}]
defer $y0 $yP5

# PMOS: cascodes ABBA, drains down, gates and sources up
abba [list $P dc 22 0.5 2 -1 1 vdd vdd vdd] [list $P mc1 22 0.5 12 -1 1 outn cg dn] [list $P mc2 22 0.5 12 -1 1 outp cg dp] $yP5 a
set y0 [expr {$yP5 + 23.8}]
set yP4 [channel {cg dn dp vdd tail} $y0 n]
defer $y0 $yP4

# input pair: ABBA over BAAB, 4 units of 15 fingers a side, drains and gates to the channel between
set dp_ [list $P dp 20 0.8 2 1 1 vdd vdd vdd]
set pa_ [list $P m1 20 0.8 15 1 1 dn inp tail]
set pb_ [list $P m2 20 0.8 15 1 1 dp inn tail]
abba $dp_ $pb_ $pa_ $yP4 a
set y0 [expr {$yP4 + 21.8}]
set yP3 [channel {dn dp inp inn vdd} $y0 n]
defer $y0 $yP3
abba [flip $dp_] [flip $pa_] [flip $pb_] $yP3 b
set y0 [expr {$yP3 + 21.8}]
set y [channel {tail vdd} $y0 n]
set yP2 [expr {$y + 16.4}]
defer $y0 [expr {$yP2 - 15.4}]

# PMOS bias and switches, all terminals up
set p2 [list \
  [list $P mb 8 2 1 1 1 ib ib vdd 1] [list $P mbu 1 0.4 1 1 1 ib en vdd 1] [list $P msp 2 8 1 1 1 x ib vdd 1] \
  [list $P ma 13.6 0.8 2 1 1 pa pa vdd 1] [list $P mpu 1 0.4 1 1 1 pa en vdd 1] [list $P mpz 1 0.4 1 1 1 pt en vdd 1] \
  [list $P me2 2 0.4 1 1 1 enb en vdd 1] [list $P mr 6 0.5 1 1 1 rr rr tail 1]]
crow $p2 $yP2 1
set y0 $yP2
set yP1 [channel {ib x en pa enb rr vdd tail pt} $y0 n {} top]
defer $y0 $yP1

# tail and its reference, all terminals down
set mt [list $P mt1 36 2 10 -1 -1 tail pt vdd 1]
crow [list $mt [lreplace $mt 1 1 mt2] [list $P mpt 8 2 2 -1 -1 pt pt vdd 1] [lreplace $mt 1 1 mt3] [lreplace $mt 1 1 mt4]] $yP1 -1
set ytop [expr {$yP1 + 37.8}]
foreach c $chans { lassign $c a b chan; wire $a $b }
if {[llength $anchors]} { error "anchors left unwired: $anchors" }

# ---- wells, rings, spines, ports
set xl -3.0
set xr [expr {max($xmax, $xR) + 3.0}]
R nwell [expr {$xl-0.7}] [expr {$ynr+1.3}] [expr {$xr+0.7}] [expr {$ytop+2.2}]
ring hvnsubdiff hvnsubdiffcont $xl [expr {$ynr+2.0}] $xr [expr {$ytop+1.5}]
ring hvpsubdiff hvpsubdiffcont $xl 0.0 $xr [expr {$ynr}]
foreach t $taps {
  lassign $t tap y xe
  if {$xe eq ""} { set xe $xr }
  if {$tap eq "n"} { ring hvnsubdiff hvnsubdiffcont $xl $y $xe [expr {$y+1}]
  } else {           ring hvpsubdiff hvpsubdiffcont $xl $y $xe [expr {$y+1}] }
}
tie vdd [expr {$xl+0.5}] [expr {$ynr+10.0}]
tie vdd [expr {$xl+0.5}] [expr {$ytop+1.0}]
tie vss [expr {$xl+0.5}] 0.5
tie vss [expr {$xl+0.5}] [expr {$yN3+3.0}]
tie sk [expr {$xk-2.0}] [expr {$yN4-$wk}]

set spines {}
set i 0
foreach n {vss vdd outp dn inp sx1 tail cmb cg pa pt x en enb ib rr sk} {
  dict set spines $n [expr {$xl - 3.0 - 1.2*$i}]; incr i
}
set i 2
foreach n {outn dp inn sx2} { dict set spines $n [expr {$xr + 3.0 + 1.2*$i}]; incr i }
trunks $spines

foreach n {vdd vss en inp inn outp outn ib} {
  set sx [dict get $spines $n]
  set ys {}
  foreach t $trunks { if {[lindex $t 0] eq $n} { lappend ys [lindex $t 1] } }
  set yy [tcl::mathfunc::min {*}$ys]
  box [format %.3fum [expr {$sx-0.3}]] [format %.3fum [expr {$yy-0.3}]] [format %.3fum [expr {$sx+0.3}]] [format %.3fum [expr {$yy+0.3}]]
  label $n center metal4
  port make
}

save preamp
gds write preamp.gds
quit -noprompt
