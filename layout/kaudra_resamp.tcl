# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kaudra_resamp.tcl

set ports {inp inn outp outn vr rst rstb ampd ampb ampc bst vbn vbp vbc vbpc vdda vss}

# drawn pieces: name device finger-width length fingers drain gate source body
# Pieces with the same terminals are fingers of one schematic device, which
# the match merges.
set pieces {
  CR1   pfet 10 10   3 rtop rbot rtop rtop
  CR2   pfet 10 10   3 rtop rbot rtop rtop
  CR3   pfet 10 10   3 rtop rbot rtop rtop
  CR4   pfet 10 10   3 rtop rbot rtop rtop
  CR5   pfet 10 10   3 rtop rbot rtop rtop
  CR6   pfet 10 10   3 rtop rbot rtop rtop
  CR7   pfet 10 10   3 rtop rbot rtop rtop
  CR8   pfet 10 10   3 rtop rbot rtop rtop
  CR9   pfet 10 10   3 rtop rbot rtop rtop
  CR10  pfet 10 10   3 rtop rbot rtop rtop
  CR11  pfet 10 10   3 rtop rbot rtop rtop
  CR12  pfet 10 10   3 rtop rbot rtop rtop
  CR13  pfet 10 10   3 rtop rbot rtop rtop
  CR14  pfet 10 10   3 rtop rbot rtop rtop
  CR15  pfet 10 10   3 rtop rbot rtop rtop
  MLp   pfet 8  1.5  9 ldp  vbp  rtop rtop
  MSLp1 pfet 8  0.15 1 qp   ampb ldp  rtop
  MSLp2 pfet 8  0.15 1 qp   ampb ldp  rtop
  MSLp3 pfet 8  0.15 1 qp   ampb ldp  rtop
  MRT   pfet 8  0.15 1 rtop rstb vdda vdda
  MSLn1 pfet 8  0.15 1 qn   ampb ldn  rtop
  MSLn2 pfet 8  0.15 1 qn   ampb ldn  rtop
  MSLn3 pfet 8  0.15 1 qn   ampb ldn  rtop
  MLn   pfet 8  1.5  9 ldn  vbp  rtop rtop
  MPCp  pfet 8  0.3  5 outp vbpc qp   rtop
  MPCn  pfet 8  0.3  5 outn vbpc qn   rtop
  MRDp  nfet 2  0.15 1 outp bst  vr   vss
  MCp   nfet 8  0.3  4 outp vbc  cp   vss
  MCn   nfet 8  0.3  4 outn vbc  cn   vss
  MRDn  nfet 2  0.15 1 outn bst  vr   vss
  MDp1  nfet 8  0.15 1 cp   ampd dp   vss
  MDp2  nfet 8  0.15 1 cp   ampd dp   vss
  MDn1  nfet 8  0.15 1 cn   ampd dn   vss
  MDn2  nfet 8  0.15 1 cn   ampd dn   vss
  DA1   nfet 8  0.5  1 sp   sp   sp   sp
  A1    nfet 8  0.5  2 dp   inp  sp   sp
  DB1   nfet 8  0.5  1 sn   sn   sn   sn
  B1    nfet 8  0.5  2 dn   inn  sn   sn
  B2    nfet 8  0.5  2 dn   inn  sn   sn
  DB2   nfet 8  0.5  1 sn   sn   sn   sn
  A2    nfet 8  0.5  2 dp   inp  sp   sp
  DA2   nfet 8  0.5  1 sp   sp   sp   sp
  MRSp  nfet 1  0.15 1 sp   rst  vss  vss
  MTp   nfet 5  2    8 sp   vbn  rbot vss
  MRB   nfet 4  0.15 1 rbot rst  vss  vss
  MTn   nfet 5  2    8 sn   vbn  rbot vss
  MRSn  nfet 1  0.15 1 sn   rst  vss  vss
}

# rows from the top, each mirrored about the pair's axis; the pair row is a
# list of isolated p-wells inside one deep n-well, all of one width so that
# both sources see the same well capacitance
set rows {
  {CR1 CR2 CR3}
  {CR4 CR5 CR6}
  {CR7 CR8 CR9}
  {CR10 CR11 CR12}
  {CR13 CR14 CR15}
  {MLp MSLp1 MSLp2 MSLp3 MRT MSLn1 MSLn2 MSLn3 MLn}
  {MPCp MPCn}
  {MRDp MCp MCn MRDn}
  {MDp1 MDp2 MDn1 MDn2}
  {{DA1 A1} {DB1 B1} {B2 DB2} {A2 DA2}}
  {MRSp MTp MRB MTn MRSn}
}

# degeneration and compensation units: columns of the array, left to right;
# each column has one top-plate net and one bottom-plate net, and a unit
# beyond its kind's count is a dummy shorted to the column's top plate
set unit_rows 9
set unit_kinds {
  A {sp sn 86}
  B {sn sp 86}
  P {cp ampc 4}
  N {cn ampc 4}
  D {vss vss 0}
}
set columns {D A B B A A B B A A B P N A B B A A B B A A B D}

# geometry (internal units, 0.005 um)
proc u {um} { return [expr {int(round($um * 200))}] }
set gap [u 2.0]
set pitch [u 1.0]
set wire [u 0.4]
set halo [u 1.0]

proc rect {layer x1 y1 x2 y2} {
  box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
  paint $layer
}

# merged bounding boxes of one layer's rectangles in a .mag file
proc shapes {file layer} {
  set scale 2
  set rects {}
  set in 0
  set f [open $file]
  foreach line [split [read $f] "\n"] {
    if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {2 * $a / $b}] }
    if {[regexp {^<< (\S+) >>} $line -> name]} { set in [expr {$name eq $layer}] ; continue }
    if {$in && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
      lappend rects [list [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
    }
  }
  close $f
  set merged 1
  while {$merged} {
    set merged 0
    set out {}
    foreach r $rects {
      set placed 0
      for {set i 0} {$i < [llength $out]} {incr i} {
        lassign [lindex $out $i] a1 b1 a2 b2
        lassign $r x1 y1 x2 y2
        if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2} {
          lset out $i [list [expr {min($a1,$x1)}] [expr {min($b1,$y1)}] [expr {max($a2,$x2)}] [expr {max($b2,$y2)}]]
          set placed 1
          set merged 1
          break
        }
      }
      if {!$placed} { lappend out $r }
    }
    set rects $out
  }
  return [lsort -integer -index 0 $rects]
}

proc bounds {boxes} {
  set x1 1e9 ; set y1 1e9 ; set x2 -1e9 ; set y2 -1e9
  foreach b $boxes {
    lassign $b a b_ c d
    set x1 [expr {min($x1,$a)}] ; set y1 [expr {min($y1,$b_)}]
    set x2 [expr {max($x2,$c)}] ; set y2 [expr {max($y2,$d)}]
  }
  return [list $x1 $y1 $x2 $y2]
}

# device cells from the kit's generators
set build [file normalize build/layout]
file mkdir $build
cd $build
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
units internal
snap internal
cellname rename (UNNAMED) kaudra_resamp
load kaudra_resamp
drc off

set cells {}
proc generate {key args} {
  global cells
  if {![dict exists $cells $key]} {
    box values 0 0 0 0
    magic::gencell {*}[lreplace $args 1 1 tmp_[dict size $cells]]
    dict set cells $key [instance list celldef tmp_[dict size $cells]]
  }
  return [dict get $cells $key]
}
foreach {name type w l nf d g s b} $pieces {
  dict set cell_of $name [generate "$type $w $l $nf" sky130::sky130_fd_pr__${type}_01v8 - \
      w $w l $l nf $nf guard 1 topc 1 botc 0 full_metal 0]
}
set unit [generate cap sky130::sky130_fd_pr__cap_mim_m3_1 - w 2 l 2]
writeall force
foreach def [dict values $cells] {
  set file $def.mag
  dict set geometry $def [dict create bbox [bounds [concat [shapes $file metal1] [shapes $file locali] \
      [shapes $file nwell] [shapes $file pwell] [shapes $file metal3] [shapes $file metal4]]] \
      m1 [shapes $file metal1] li [shapes $file locali] m4 [shapes $file metal4] m3 [shapes $file metal3]]
}
for {set i 0} {$i < [dict size $cells]} {incr i} {
  select cell tmp_$i
  delete
}
select clear

# terminals: net, x, y, layer of the stub (m1 or m4), channel
set terminals {}
proc place {name def x y {orientation 0}} {
  box values $x $y $x $y
  getcell $def $orientation child 0 0
  identify $name
}

proc mos_terminals {name x y} {
  global pieces geometry cell_of terminals gate_channel lower_channel
  set i [expr {[lsearch -exact $pieces $name] }]
  lassign [lrange $pieces $i [expr {$i + 8}]] - type w l nf d g s b
  set geo [dict get $geometry [dict get $cell_of $name]]
  set strips {}
  set pads {}
  foreach box [dict get $geo m1] {
    lassign $box x1 y1 x2 y2
    if {$y2 - $y1 <= 60} { lappend pads $box } else { lappend strips $box }
  }
  set k 0
  foreach box $strips {
    lassign $box x1 y1 x2 y2
    lappend terminals [list [expr {$k % 2 ? $s : $d}] [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y1}] m1 $lower_channel]
    incr k
  }
  foreach box $pads {
    lassign $box x1 y1 x2 y2
    lappend terminals [list $g [expr {$x + ($x1 + $x2) / 2}] [expr {$y + ($y1 + $y2) / 2}] m1 $gate_channel]
  }
  # body: the guard ring's lower left corner
  set ring [lindex [lsort -real -decreasing -index 4 [lmap r [dict get $geo li] \
      {list {*}$r [expr {double([lindex $r 2] - [lindex $r 0]) * ([lindex $r 3] - [lindex $r 1])}]}]] 0]
  lassign $ring x1 y1
  set cx [expr {$x + $x1 + 17}]
  set cy [expr {$y + $y1 + 17}]
  rect viali [expr {$cx - 17}] [expr {$cy - 17}] [expr {$cx + 17}] [expr {$cy + 17}]
  rect m1 [expr {$cx - 23}] [expr {$cy - 29}] [expr {$cx + 23}] [expr {$cy + 29}]
  lappend terminals [list $b $cx [expr {$cy - 29}] m1 $lower_channel]
}

proc size {name} {
  global geometry cell_of
  lassign [dict get [dict get $geometry [dict get $cell_of $name]] bbox] x1 y1 x2 y2
  return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1]
}

# rows of transistors
set y 0
set channels {}
proc nets_of {row which} {
  global pieces
  set nets {}
  foreach name [concat {*}$row] {
    set i [lsearch -exact $pieces $name]
    lassign [lrange $pieces $i [expr {$i + 8}]] - type w l nf d g s b
    if {$which eq "gate"} { lappend nets $g } else { lappend nets $d $s $b }
  }
  return [mirrored [lsort -unique $nets]]
}

# p-side tracks first, shared ones in the middle between empty tracks, n-side
# ones in mirror order, so that both sides' nets have the same neighbours
proc mirrored {nets} {
  set sides {}
  set shared {}
  foreach net $nets {
    if {[regexp {^(.*)p$} $net -> stem] && "${stem}n" in $nets} {
      lappend sides $stem
    } elseif {![regexp {^(.*)n$} $net -> stem] || "${stem}p" ni $nets} {
      lappend shared $net
    }
  }
  if {[llength $sides] == 0} { return $shared }
  set middle [expr {[llength $shared] ? [concat - $shared -] : "-"}]
  return [concat [lmap stem $sides {string cat $stem p}] $middle [lreverse [lmap stem $sides {string cat $stem n}]]]
}

foreach row $rows {
  set gates [nets_of $row gate]
  set lower [nets_of $row diffusion]
  set well [expr {[llength [lindex $row 0]] > 1}]
  if {$well} { set lower [mirrored [lsort -unique [concat $lower vdda]]] }
  set y [expr {$y - $halo - [llength $gates] * $pitch - $halo}]
  set gate_channel [llength $channels]
  set lower_channel [expr {$gate_channel + 1}]
  lappend channels [list $y $gates]

  # widths and height of the row
  set separation [expr {$well ? [u 2.4] : $gap}]
  set height 0
  set width [expr {-$separation}]
  foreach group $row {
    set width [expr {$width + $separation - $gap}]
    foreach name $group {
      lassign [size $name] w h
      set height [expr {max($height, $h)}]
      set width [expr {$width + $w + $gap}]
    }
  }
  if {$well} { set y [expr {$y - [u 2.0]}] }
  set bottom [expr {$y - $height}]

  set x [expr {-$width / 2}]
  set wells {}
  foreach group $row {
    set start $x
    foreach name $group {
      lassign [size $name] w h x1 y1
      place $name [dict get $cell_of $name] [expr {$x - $x1}] [expr {$bottom - $y1}]
      mos_terminals $name [expr {$x - $x1}] [expr {$bottom - $y1}]
      set x [expr {$x + $w + $gap}]
    }
    lappend wells [list $start [expr {$x - $gap}]]
    set x [expr {$x - $gap + $separation}]
  }

  # deep n-well around the pair, with n-well walls between the sides' p-wells
  if {$well} {
    set x1 [expr {[lindex $wells 0 0] - [u 1.73]}]
    set x2 [expr {[lindex $wells end 1] + [u 1.73]}]
    set y1 [expr {$bottom - [u 2.0]}]
    set y2 [expr {$bottom + $height + [u 2.0]}]
    box values $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    for {set i 1} {$i < [llength $wells]} {incr i} {
      set left [lindex $wells [expr {$i - 1}] 1]
      set right [lindex $wells $i 0]
      rect nwell [expr {($left + $right) / 2 - [u 0.5]}] $y1 [expr {($left + $right) / 2 + [u 0.5]}] $y2
    }
    set cx [expr {$x1 - 6}]
    set cy [expr {$y1 - 6}]
    rect viali [expr {$cx - 17}] [expr {$cy - 17}] [expr {$cx + 17}] [expr {$cy + 17}]
    rect m1 [expr {$cx - 23}] [expr {$cy - 29}] [expr {$cx + 23}] [expr {$cy + 29}]
    lappend terminals [list vdda $cx [expr {$cy - 29}] m1 $lower_channel]
    set bottom [expr {$y1 - [u 0.5]}]
  }

  set y [expr {$bottom - $halo}]
  lappend channels [list [expr {$y - [llength $lower] * $pitch}] $lower]
  set y [expr {$y - [llength $lower] * $pitch - $halo}]
}

# capacitor array: column lines on metal 4 over the units' contacts
set geo [dict get $geometry $unit]
lassign [lindex [dict get $geo m3] 0] mx1 my1 mx2 my2
lassign [dict get $geo m4] pad stub
lassign $pad px1 py1 px2 py2
lassign $stub sx1 sy1 sx2 sy2
set bx1 [expr {$sx2 + 70}]
set bx2 [expr {$bx1 + 180}]
set column_pitch [expr {$bx2 + 70 - $px1}]
set row_pitch [expr {$my2 - $my1 + [u 1.2]}]
set array_nets [mirrored [lsort -unique [concat {*}[lmap {k v} $unit_kinds {lrange $v 0 1}]]]]
set y [expr {$y - $halo - [llength $array_nets] * $pitch}]
set array_channel [llength $channels]
lappend channels [list $y $array_nets]
set top [expr {$y - $halo}]
set count [dict map {k v} $unit_kinds {lindex $v 2}]
set x0 [expr {-([llength $columns] * $column_pitch + 2 * $bx2 + 70 - $column_pitch) / 2 - $mx1}]
set c 0
foreach kind $columns {
  lassign [dict get $unit_kinds $kind] t b
  set x [expr {$x0 + $c * $column_pitch}]
  # the right half is mirrored, bottom-plate lines on the outer side
  set m [expr {2 * $c < [llength $columns] ? 1 : -1}]
  if {$m < 0} { set x [expr {$x + 2 * $bx2 + 70 - $column_pitch}] }
  set bottom [expr {$top - ($unit_rows + 2) * $row_pitch + $my2}]
  set lowest 0
  for {set r 0} {$r < $unit_rows + 2} {incr r} {
    set y [expr {$top - $my2 - $r * $row_pitch}]
    place U${c}_$r $unit $x $y [expr {$m > 0 ? 0 : "h"}]
    if {$r > 0 && $r <= $unit_rows && [dict get $count $kind] > 0} {
      dict incr count $kind -1
      set lowest $y
    } else {
      rect m4 [expr {$x + $m * ($px2 - 10)}] [expr {$y - 60}] [expr {$x + $m * ($sx1 + 10)}] [expr {$y + 60}]
    }
  }
  set middle [expr {($px1 + $px2) / 2}]
  rect m4 [expr {$x + $m * ($middle - 50)}] $bottom [expr {$x + $m * ($middle + 50)}] $top
  lappend terminals [list $t [expr {$x + $m * $middle}] $top m4 $array_channel]

  # bottom plates: a line over the units' own contacts, which steps beside
  # the top dummy row on its way out
  if {$t ne $b && $lowest != 0} {
    set first [expr {$top - $my2 - $row_pitch}]
    rect m4 [expr {$x + $m * $sx1}] [expr {$lowest + $sy1}] [expr {$x + $m * $sx2}] [expr {$first + $sy2}]
    rect m4 [expr {$x + $m * $sx1}] [expr {$first + $sy2 - 60}] [expr {$x + $m * $bx2}] [expr {$first + $my2 + 100}]
    rect m4 [expr {$x + $m * $bx1}] [expr {$first + $my2}] [expr {$x + $m * $bx2}] $top
    lappend terminals [list $b [expr {$x + $m * ($bx1 + $bx2) / 2}] $top m4 $array_channel]
  }
  incr c
}
dict for {kind left} $count {
  if {$left > 0} { error "capacitor kind $kind is $left units short" }
}

# tracks on metal 2, one trunk a net on metal 3 left of everything
set nets [lsort -unique [concat $ports [lmap t $terminals {lindex $t 0}]]]
lassign [bounds [lmap t $terminals {list [lindex $t 1] [lindex $t 2] [lindex $t 1] [lindex $t 2]}]] xmin
set xmin [expr {min($xmin, $x0 + $mx1) - [u 3.0]}]
set i 0
foreach net $nets {
  dict set trunk $net [expr {$xmin - $i * $pitch}]
  incr i
}
set half [expr {$wire / 2}]
set c 0
foreach channel $channels {
  lassign $channel base list
  set k 0
  foreach net $list {
    set ty [expr {$base + $k * $pitch + $pitch / 2}]
    incr k
    if {$net eq "-"} continue
    set reach [dict get $trunk $net]
    foreach t $terminals {
      lassign $t tnet tx tyy layer index
      if {$tnet ne $net || $index != $c} continue
      set reach [expr {max($reach, $tx)}]
      if {$layer eq "m1"} {
        rect m1 [expr {$tx - 23}] $tyy [expr {$tx + 23}] $ty
        rect via1 [expr {$tx - 32}] [expr {$ty - 32}] [expr {$tx + 32}] [expr {$ty + 32}]
        rect m1 [expr {$tx - 32}] [expr {$ty - 40}] [expr {$tx + 32}] [expr {$ty + 40}]
      } else {
        rect m4 [expr {$tx - $half}] $tyy [expr {$tx + $half}] [expr {$ty + $half}]
        rect via2 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
        rect via3 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
        rect m3 [expr {$tx - 60}] [expr {$ty - 60}] [expr {$tx + 60}] [expr {$ty + 60}]
      }
    }
    set tx [dict get $trunk $net]
    rect m2 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$reach + $half}] [expr {$ty + $half}]
    rect via2 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
    dict lappend span $net $ty
  }
  incr c
}

# trunks and port labels
foreach net $nets {
  set tx [dict get $trunk $net]
  set ys [lsort -integer [dict get $span $net]]
  set ytop [expr {max([lindex $ys end], [lindex $ys 0] + [u 2.0])}]
  rect m3 [expr {$tx - $half}] [expr {[lindex $ys 0] - $half}] [expr {$tx + $half}] [expr {$ytop + $half}]
  box values [expr {$tx - $half}] [expr {$ytop - $half}] [expr {$tx + $half}] [expr {$ytop + $half}]
  label $net c metal3
  set index [lsearch -exact $ports $net]
  if {$index >= 0} { port make [expr {$index + 1}] }
}

select top cell
save kaudra_resamp
gds write kaudra_resamp.gds
quit -noprompt
