# linear_ota layout

load linear_ota
units microns
snap internal
drc off

set pitch 0.6    ;# metal2 tracks in a channel
set margin 0.6   ;# from a row's edge to its nearest track

# rows from the top down
# Each row is {flipped gap device {name w l nf gate {strips} ring ?mirror?}}, w per finger.
# Every device sits in its own guard ring. A normal row takes its strips and ring tie down to the
# channel below and its gate up, a flipped row the other way. Dummies (DUM*) are tied to vss.
set rows {
  {1 0.5 pfet_01v8_lvt {
    {XL1B 4 2 4 d1 {e1 d1 e1 d1 e1} vdd}
    {XL2A 4 10 1 d1 {e2 vdd} vdd}
    {XL1A 4 10 1 d1 {vdd e1} vdd}
    {XL2B 4 2 4 d1 {e2 out e2 out e2} vdd}}}
  {1 0.5 pfet_01v8 {
    {XPSA1 4 20 1 pb {x1 vdd} vdd}
    {XPSB1 4 20 1 pb {vdd x2} vdd}}}
  {0 0.5 pfet_01v8 {
    {XPDB 4 20 1 pb {pb vdd} vdd}}}
  {1 0.5 pfet_01v8 {
    {XPSB2 4 20 1 pb {x2 vdd} vdd}
    {XPSA2 4 20 1 pb {vdd x1} vdd}}}
  {1 2.0 pfet_01v8_lvt {
    {XMB1 7 14 1 r {vss x1} inp}
    {XMB2 7 14 1 r {x2 vss} inn mirror}}}
  {1 2.0 pfet_01v8_lvt {
    {XR1 1 20 1 r {r x1} x1}
    {XR2 1 20 1 r {x2 r} x2 mirror}}}
  {0 0.5 nfet_01v8_lvt {
    {DUMC1 10 1 4 vss {vss vss vss vss vss} vss}
    {XC1A 10 1 4 x1 {c1 d1 c1 d1 c1} vss}
    {XC2A 10 1 4 x2 {c2 out c2 out c2} vss}
    {XC2B 10 1 4 x2 {c2 out c2 out c2} vss}
    {XC1B 10 1 4 x1 {c1 d1 c1 d1 c1} vss}
    {DUMC2 10 1 4 vss {vss vss vss vss vss} vss}}}
  {0 0.5 nfet_01v8_lvt {
    {DUMP1 10 5 1 vss {vss vss} vss}
    {XP1A 10 5 1 x1 {c1 t} vss}
    {XP2A 10 5 1 x2 {t c2} vss}
    {XP2B 10 5 1 x2 {c2 t} vss}
    {XP1B 10 5 1 x1 {t c1} vss}
    {DUMP2 10 5 1 vss {vss vss} vss}}}
  {1 0.5 nfet_01v8 {
    {XT1 2 8 1 nbias {vss t} vss}
    {XT2 2 8 1 nbias {t vss} vss}
    {XT3 2 8 1 nbias {vss t} vss}
    {XT4 2 8 1 nbias {t vss} vss}
    {XT5 2 8 1 nbias {vss t} vss}}}
  {0 0.5 nfet_01v8 {
    {XNDB1 2 8 1 nbias {vss pb} vss}
    {XRS 2 8 1 nbias {r vss} vss}
    {XNDB2 2 8 1 nbias {pb vss} vss}}}
}

# metal2 tracks of each channel, the first channel above the top row
# A stub from the row above takes the first track of its net and one from below the last, to
# avoid crossings. A net in more than one channel is joined by a metal3 column at the side.
set channels {
  {vdd out d1 e1 e2}
  {d1 x1 x2 vdd}
  {pb}
  {pb vdd x1 x2}
  {pb x1 x2 vss inp inn}
  {r x1 x2}
  {r x2 x1 x1 x2 vss}
  {d1 out c1 c2 vss x1 x2}
  {c1 c2 vss t vss}
  {nbias}
  {pb r vss}
}

# metal3 columns at the sides, from the core outwards
set left {x1 c1 d1 pb vss}
set right {x2 c2 out r vdd}

proc rect {layer x0 y0 x1 y1} {
  box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
  paint $layer
}

# y of track K in channel C
proc ytrack {c k} {
  global ytop margin pitch
  return [expr {$ytop($c) - $margin - $k * $pitch}]
}

# a metal1 stub at x from y0 to a via1 on the track of NET in channel C, coming from above or below
proc stub {x y0 c net from} {
  global channels vias
  set k [lindex [lsearch -exact -all [lindex $channels $c] $net] [expr {$from eq "above" ? 0 : "end"}]]
  if {$k eq ""} {error "no track for $net in channel $c"}
  set y [ytrack $c $k]
  lappend vias($c,$k) $x
  set ye [expr {$y < $y0 ? $y - 0.16 : $y + 0.16}]
  rect metal1 [expr {$x - 0.115}] [expr {min($y0, $ye)}] [expr {$x + 0.115}] [expr {max($y0, $ye)}]
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# half sizes of a generated device with its ring, and its offsets from the cell's centre
proc dims {dev w l nf} {
  set hd [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
  if {[string match pfet* $dev]} {
    return [list $hd [expr {$hd + 0.69}] [expr {$w / 2.0 + 0.92}] 0.18 0.14]
  }
  return [list $hd [expr {$hd + 0.635}] [expr {$w / 2.0 + 0.84}] 0.155 0.12]
}

# lay out the rows and channels from the top down
set y 0.0
set nrows [llength $rows]
for {set r 0} {$r <= $nrows} {incr r} {
  set ytop($r) $y
  set y [expr {$y - 2 * $margin - ([llength [lindex $channels $r]] - 1) * $pitch}]
  if {$r == $nrows} break
  set hh 0
  foreach d [lindex $rows $r 3] {
    lassign $d name w l nf
    set hh [expr {max($hh, [lindex [dims [lindex $rows $r 2] $w $l $nf] 2])}]
  }
  set yrow($r) [expr {$y - $hh}]
  set hrow($r) $hh
  set y [expr {$y - 2 * $hh}]
}

# place every device and draw its stubs
set xmax 0
for {set r 0} {$r < $nrows} {incr r} {
  lassign [lindex $rows $r] flip gap dev devices
  set width [expr {-$gap}]
  foreach d $devices {
    lassign $d name w l nf
    set width [expr {$width + 2 * [lindex [dims $dev $w $l $nf] 1] + $gap}]
  }
  set xmax [expr {max($xmax, $width / 2)}]
  set x [expr {-$width / 2}]
  set s [expr {$flip ? -1 : 1}]
  # strips and ring go to the channel on one side, the gate to the other
  if {$flip} {
    lassign [list $r below [expr {$r + 1}] above] cs fs cg fg
  } else {
    lassign [list [expr {$r + 1}] above $r below] cs fs cg fg
  }
  foreach d $devices {
    lassign $d name w l nf gate strips ring mirror
    lassign [dims $dev $w $l $nf] hd hw hh dy gy
    set cx [expr {$x + $hw}]
    set cy $yrow($r)
    set x [expr {$x + 2 * $hw + $gap}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf \
      guard 1 topc 1 botc 0 viagl 100 viagr 0
    select cell $name
    if {$flip} {upsidedown}
    if {$mirror eq "mirror"} {sideways}
    lassign [box values] x0 y0 x1 y1
    set mx [expr {$cx - ($x0 + $x1) / 2.0}]
    set my [expr {$cy - ($y0 + $y1) / 2.0}]
    move [expr {$mx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($mx)}]]
    move [expr {$my < 0 ? "s" : "n"}] [format %.3fum [expr {abs($my)}]]
    select clear
    set p [expr {$l + 0.29}]
    # source and drain strips
    for {set i 0} {$i <= $nf} {incr i} {
      stub [expr {$cx + ($i - $nf / 2.0) * $p}] [expr {$cy - $s * $dy}] $cs [lindex $strips $i] $fs
    }
    # ring tie on the ring's metal1 side, the left one unless mirrored
    set side [expr {$mirror eq "mirror" ? 1 : -1}]
    stub [expr {$cx + $side * ($hd + 0.425)}] $cy $cs $ring $fs
    # gate: join the fingers' contacts, then one stub from the middle
    set yg [expr {$cy + $s * ($w / 2.0 + $gy)}]
    rect metal1 [expr {$cx - $nf * $p / 2 + 0.165}] [expr {$yg - 0.115}] \
      [expr {$cx + $nf * $p / 2 - 0.165}] [expr {$yg + 0.115}]
    stub $cx $yg $cg $gate $fg
  }
  # the pfets whose body is vdd share one n-well over their rows and the channels between
  if {[string match pfet* $dev] && $ring eq "vdd"} {
    if {![info exists nw]} {set nw [list 0 [expr {$yrow($r) + $hrow($r)}]]}
    set nw [list [expr {max([lindex $nw 0], $width / 2)}] [lindex $nw 1] [expr {$yrow($r) - $hrow($r)}]]
  }
}
lassign $nw nwx nwtop nwbot
rect nwell [expr {-$nwx}] $nwbot $nwx $nwtop

# metal3 columns: x of each net's column
set xc [expr {$xmax + 1.0}]
foreach net $left {set col($net) [expr {-$xc}]; set xc [expr {$xc + 0.9}]}
set xc [expr {$xmax + 1.0}]
foreach net $right {set col($net) $xc; set xc [expr {$xc + 0.9}]}

# metal2 tracks, via2 onto the columns, and the columns themselves
for {set c 0} {$c <= $nrows} {incr c} {
  set k 0
  foreach net [lindex $channels $c] {
    set y [ytrack $c $k]
    set xs {}
    if {[info exists vias($c,$k)]} {set xs [lsort -real $vias($c,$k)]}
    incr k
    # two stubs that meet on a shared track too close for metal1 spacing get one pad
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
      if {$b - $a < 0.4} {rect metal1 [expr {$a - 0.13}] [expr {$y - 0.16}] [expr {$b + 0.13}] [expr {$y + 0.16}]}
    }
    if {[info exists col($net)]} {
      lappend xs $col($net)
      rect via2 [expr {$col($net) - 0.14}] [expr {$y - 0.14}] [expr {$col($net) + 0.14}] [expr {$y + 0.14}]
      lappend ycol($net) $y
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    set ylab($net) $y
    set xlab($net) [expr {[lindex $xs 0] - 0.22}]
  }
}
foreach net [array names col] {
  set ys [lsort -real $ycol($net)]
  rect metal3 [expr {$col($net) - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$col($net) + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

# port labels: on the metal3 column where there is one, else on the metal2 track
foreach net {vdd vss inp inn out nbias} {
  if {[info exists col($net)]} {
    set y [expr {$ylab($net) - 0.22}]
    box [format %.3fum $col($net)] [format %.3fum $y] [format %.3fum $col($net)] [format %.3fum $y]
    label $net c metal3
  } else {
    box [format %.3fum $xlab($net)] [format %.3fum $ylab($net)] [format %.3fum $xlab($net)] [format %.3fum $ylab($net)]
    label $net c metal2
  }
}

select top cell
puts "linear_ota: [box values] (um)"
file mkdir build/layout
gds write build/layout/linear_ota.gds
quit -noprompt
