# ------------------------------------------------------------------------------
# dcm_phase.tcl  --  layout of one regulator phase
# ------------------------------------------------------------------------------

set out [file normalize build/layout]
file mkdir $out
cd $out

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Lengths are um on the 5 nm grid.

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

# each via gets metal pads that meet the enclosure rules
proc via12 {x0 y0 x1 y1} {
    rect metal1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect metal2 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    rect via1 $x0 $y0 $x1 $y1
}
proc via23 {x0 y0 x1 y1} {
    rect metal2 [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect metal3 [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect via2 $x0 $y0 $x1 $y1
}
proc via34 {x0 y0 x1 y1} {
    rect metal3 [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect metal4 [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect via3 $x0 $y0 $x1 $y1
}
proc via45 {x y} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# ------------------------------------------------------------------------------
# Device masters
# ------------------------------------------------------------------------------
# Each size is generated once in a scratch cell and placed by reference. The
# generator names its cells by a short hash that two sizes can share, and then
# places the older cell for the newer size, so every cell is renamed at once.

load scratch -silent
set masters [dict create]

proc master {device params} {
    global masters
    set key "$device $params"
    if {![dict exists $masters $key]} {
        load scratch -silent
        set p [sky130::${device}_defaults]
        foreach {name value} $params { dict set p $name $value }
        set instance scratch_[dict size $masters]
        box 0 0 0 0
        magic::gencell sky130::$device $instance {*}$p
        set name [string map {. p " " _} "[string range $device 14 end] $params"]
        cellname rename [instance list celldef $instance] $name
        dict set masters $key $name
        load dcm_phase -silent
    }
    return [dict get $masters $key]
}

proc place {cell x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}

load dcm_phase -silent

# ------------------------------------------------------------------------------
# Row of transistors
# ------------------------------------------------------------------------------
# Every device is one generator device of nf fingers (l = 0.15). The gate is
# joined in li above and below the fingers and by a li and met1 bar at the
# left, even columns (drain) rise to a met1 strip above, odd columns (source)
# drop to one below, and a tap runs under the device. Each terminal leaves on met2 straight up to its channel track, so
# every pin owns its own x.

set cursor  0.0
set wellend -10.0
set pins    {}
set power   {vss vin vout}
set trunks  {vss vin vout top0 top1 top2 top3 bot0 bot1 bot2 bot3}
set clocks  {phi1 phi2 gate gateb}

proc pin {net x y width} {
    global pins
    lappend pins [list $net $x $y $width]
}

proc mos {type w nf d gate s body {strip 0.32} {width 0.41}} {
    global cursor wellend

    set pitch 0.48
    if {$nf == 1} { set col0 -0.22 } else { set col0 [expr {-$nf * $pitch / 2.0}] }
    set colN [expr {$nf == 1 ? 0.22 : -$col0}]
    if {$type eq "n"} { set overpoly 0.275 } else { set overpoly 0.32 }
    set yg [expr {$w / 2.0 + $overpoly}]
    set ya [expr {$yg + 0.335}]
    set wide [expr {$w > 12.0}]
    if {$wide} { set ya [expr {$ya + 0.6}] }
    set yt [expr {-$ya - $strip - 0.505}]

    set x [expr {$cursor + 0.665 + 0.9 * $wide - $col0}]
    if {$type eq "p"} {
        set shift [expr {$wellend + 1.4 - ($x + $col0 - 0.5)}]
        if {$shift > 0} { set x [expr {$x + $shift}] }
    }
    set y [expr {-1.0 - $ya - $strip}]

    set cell [master sky130_fd_pr__${type}fet_01v8 [list w $w nf $nf guard 0 viagate 0]]
    place $cell $x $y

    set xl [expr {$x + $col0}]
    set xr [expr {$x + $colN}]
    set xg [expr {$xl - 0.46}]
    set xa [expr {$xr + 0.415 + $width / 2.0}]
    set xb [expr {$xa + $width + 0.35}]
    set xt [expr {$xb + $width / 2.0 + 0.555}]

    # gate
    set flast [expr {$nf == 1 ? $x : $xr - $pitch / 2.0}]
    foreach side {1 -1} {
        set yc [expr {$y + $side * $yg}]
        rect locali [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$flast + 0.165}] [expr {$yc + 0.085}]
    }
    rect locali [expr {$xg - 0.085}] [expr {$y - $yg - 0.085}] [expr {$xg + 0.085}] [expr {$y + $yg + 0.085}]
    rect mcon [expr {$xg - 0.085}] [expr {$y - $yg - 0.085}] [expr {$xg + 0.085}] [expr {$y + $yg + 0.085}]
    rect metal1 [expr {$xg - 0.115}] [expr {$y - $yg - 0.145}] [expr {$xg + 0.115}] [expr {$y + $yg + 0.145}]
    rect metal1 [expr {$xg - 0.19}] [expr {$y - 0.19}] [expr {$xg + 0.19}] [expr {$y + 0.19}]
    via12 [expr {$xg - 0.13}] [expr {$y - 0.13}] [expr {$xg + 0.13}] [expr {$y + 0.13}]
    pin $gate $xg [expr {$y - 0.25}] 0.41

    # drain and source strips
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$xl + $i * ($nf == 1 ? 0.44 : $pitch)}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$xc - 0.115}] [expr {$y}] [expr {$xc + 0.115}] [expr {$y + $ya + $strip}]
        } else {
            rect metal1 [expr {$xc - 0.115}] [expr {$y - $ya - $strip}] [expr {$xc + 0.115}] [expr {$y}]
        }
    }
    rect metal1 [expr {$xl - 0.115}] [expr {$y + $ya}] [expr {$xa + $width / 2.0 + 0.06}] [expr {$y + $ya + $strip}]
    rect metal1 [expr {$xl - 0.115}] [expr {$y - $ya - $strip}] [expr {$xb + $width / 2.0 + 0.06}] [expr {$y - $ya}]
    foreach {net xp yp} [list $d $xa [expr {$y + $ya}] $s $xb [expr {$y - $ya - $strip}]] {
        via12 [expr {$xp - $width / 2.0 + 0.06}] [expr {$yp + 0.03}] [expr {$xp + $width / 2.0 - 0.06}] [expr {$yp + $strip - 0.03}]
        pin $net $xp [expr {$yp + 0.03}] $width
    }

    # tap
    set yc [expr {$y + $yt}]
    set x0 [expr {$wide ? $xl - 1.36 : $xl - 0.1}]
    set x1 [expr {$xr + 0.1}]
    if {$type eq "n"} { set tap psd; set contact psc } else { set tap nsd; set contact nsc }
    rect $tap $x0 [expr {$yc - 0.205}] $x1 [expr {$yc + 0.205}]
    rect locali [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x1 - 0.04}] [expr {$yc + 0.085}]
    rect $contact [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    if {$body eq $s} {
        rect metal1 [expr {$x0 + 0.06}] [expr {$yc - 0.19}] [expr {$x1 - 0.06}] [expr {$y - $ya - $strip + 0.01}]
        set right [expr {$xb + $width / 2.0}]
    } else {
        rect metal1 [expr {$x0 + 0.06}] [expr {$yc - 0.19}] [expr {$xt + 0.265}] [expr {$yc + 0.19}]
        via12 [expr {$xt - 0.145}] [expr {$yc - 0.13}] [expr {$xt + 0.145}] [expr {$yc + 0.13}]
        pin $body $xt [expr {$yc - 0.25}] 0.41
        set right [expr {$xt + 0.205}]
    }
    set welltop [expr {$y + $yg + 0.3}]

    # second tap above a tall device, for latch-up
    if {$wide} {
        set yu [expr {$y + $yg + 0.56}]
        rect $tap $x0 [expr {$yu - 0.205}] [expr {$xr + 0.1}] [expr {$yu + 0.205}]
        rect locali [expr {$x0 + 0.04}] [expr {$yu - 0.085}] [expr {$xr + 0.06}] [expr {$yu + 0.085}]
        rect $contact [expr {$x0 + 0.12}] [expr {$yu - 0.085}] [expr {$xr - 0.02}] [expr {$yu + 0.085}]
        rect mcon [expr {$x0 + 0.12}] [expr {$yu - 0.085}] [expr {$x0 + 0.29}] [expr {$yu + 0.085}]
        rect metal1 [expr {$x0 + 0.06}] [expr {$yc - 0.19}] [expr {$x0 + 0.36}] [expr {$yu + 0.145}]
        set welltop [expr {$yu + 0.45}]
    }
    if {$type eq "p"} {
        set wx0 [expr {$x0 - 0.4}]
        set wx1 [expr {$xr + 0.5}]
        rect nwell $wx0 [expr {$yc - 0.45}] $wx1 $welltop
        set wellend $wx1
    }
    set cursor [expr {$right + 0.45}]
}

# ------------------------------------------------------------------------------
# Clock input, non-overlap generator and latch gate
# ------------------------------------------------------------------------------

foreach {type w nf d gate s body} {
    n 0.42 2 clkb    clk     vss     vss
    p 0.84 2 clkb    clk     vin     vin
    n 0.84 1 clkin   clkb    vss     vss
    n 0.84 1 clkin   idle    vss     vss
    p 1.68 1 clkin   clkb    kp      vin
    p 1.68 1 kp      idle    vin     vin
    n 0.42 1 nclkb   clkin   vss     vss
    p 0.84 1 nclkb   clkin   vin     vin
    n 0.84 1 a1      clkin   n1      vss
    n 0.84 1 n1      return2 vss     vss
    p 0.84 1 a1      clkin   vin     vin
    p 0.84 1 a1      return2 vin     vin
    n 0.84 1 a2      nclkb   n2      vss
    n 0.84 1 n2      return1 vss     vss
    p 0.84 1 a2      nclkb   vin     vin
    p 0.84 1 a2      return1 vin     vin
    n 0.42 1 b1      a1      vss     vss
    p 0.84 1 b1      a1      vin     vin
    n 1.26 1 c1      b1      vss     vss
    p 2.52 1 c1      b1      vin     vin
    n 4    1 phi1    c1      vss     vss
    p 8    1 phi1    c1      vin     vin
    n 0.42 1 b2      a2      vss     vss
    p 0.84 1 b2      a2      vin     vin
    n 1.26 1 c2      b2      vss     vss
    p 2.52 1 c2      b2      vin     vin
    n 4    1 phi2    c2      vss     vss
    p 8    1 phi2    c2      vin     vin
    n 0.42 1 return1 phi1    vss     vss
    p 0.84 1 return1 phi1    vin     vin
    n 0.42 1 return2 phi2    vss     vss
    p 0.84 1 return2 phi2    vin     vin
    n 0.84 2 gateb   clkb    tn      vss
    n 0.84 2 tn      phi2    vss     vss
    p 0.84 2 gateb   clkb    vin     vin
    p 0.84 2 gateb   phi2    vin     vin
    n 0.84 2 gate    gateb   vss     vss
    p 1.68 2 gate    gateb   vin     vin
} {
    mos $type $w $nf $d $gate $s $body
}

# ------------------------------------------------------------------------------
# Enable latches
# ------------------------------------------------------------------------------
# The transmission gates of all four latches sit beside the latch gate, so the
# gate lines stay short and only the static hold nets cross the row.

proc slice_nets {bit nets} {
    lmap net $nets {
        if {$net eq "word"} {
            string cat word $bit
        } elseif {[lsearch {vss vin gate gateb phi1 phi2} $net] >= 0} {
            set net
        } else {
            string cat b${bit}_ $net
        }
    }
}

for {set bit 0} {$bit < 4} {incr bit} {
    foreach {type w d gate s body} {
        n 0.42 word  gate  hold  vss
        p 0.42 word  gateb hold  vin
        n 0.42 en    gateb hold  vss
        p 0.42 en    gate  hold  vin
    } {
        mos $type $w 1 {*}[slice_nets $bit [list $d $gate $s $body]]
    }
}

# idle detect
foreach {type w d gate s body} {
    n 0.42 idle b0_hold vss  vss
    n 0.42 idle b1_hold vss  vss
    n 0.42 idle b2_hold vss  vss
    n 0.42 idle b3_hold vss  vss
    p 0.84 idle b0_hold i1   vin
    p 0.84 i1   b1_hold i2   vin
    p 0.84 i2   b2_hold i3   vin
    p 0.84 i3   b3_hold vin  vin
} {
    mos $type $w 1 $d $gate $s $body
}

# ------------------------------------------------------------------------------
# Bit slices
# ------------------------------------------------------------------------------
# "u" stands for the slice's capacitor units, the finger count of every
# device that the schematic multiplies.

for {set bit 0} {$bit < 4} {incr bit} {
    set u [expr {1 << $bit}]
    set cursor [expr {$cursor + 2.0}]
    foreach {type w nf d gate s body} {
        n 0.42 u enb   hold  vss   vss
        p 0.84 u enb   hold  vin   vin
        n 0.42 u en    enb   vss   vss
        p 0.84 u en    enb   vin   vin
        n 0.84 u ser_b phi1  ga    vss
        n 0.84 u ga    en    vss   vss
        p 0.84 u ser_b phi1  vin   vin
        p 0.84 u ser_b en    vin   vin
        n 0.42 u par_b phi2  vss   vss
        n 0.42 u par_b enb   vss   vss
        p 0.84 u par_b phi2  gb    vin
        p 0.84 u gb    enb   vin   vin
        n 0.64 u a     ser_b vss   vss
        p 1.28 u a     ser_b vin   vin
        n 0.54 u b     a     vss   vss
        p 1.08 u b     a     vin   vin
        n 2.16 u ser_n b     vss   vss
        p 4.32 u ser_n b     vin   vin
        n 1    u ser_p a     vss   vss
        p 2    u ser_p a     vin   vin
        n 0.42 u x     par_b vss   vss
        p 0.84 u x     par_b vin   vin
        n 0.68 u y     x     vss   vss
        p 1.36 u y     x     vin   vin
        n 2.68 u par   y     vss   vss
        p 5.36 u par   y     vin   vin
    } {
        mos $type $w [expr {$nf eq "u" ? $u : 1}] {*}[slice_nets $bit [list $d $gate $s $body]]
    }

    # switches
    foreach {type w d gate s body} {
        p 24 top    ser_p vin  vin
        n 26 bot    ser_n vout vss
        n 26 top    par   vout vss
        n 6  bot    par   vss  vss
    } {
        set nets {}
        foreach net [list $d $gate $s $body] {
            if {$net eq "top" || $net eq "bot"} {
                lappend nets $net$bit
            } elseif {[lsearch {vss vin vout} $net] >= 0} {
                lappend nets $net
            } else {
                lappend nets b${bit}_$net
            }
        }
        mos $type $w $u {*}$nets 1.2 2.0
    }
}
set rowend $cursor

# ------------------------------------------------------------------------------
# Flying capacitor array
# ------------------------------------------------------------------------------
# 16 columns of 8 units. A column holds one capacitor unit of one bit and the
# plan is mirror symmetric, so every bit is common-centroid. The two middle
# columns split between bit 0 and the dummies, rows 0-3 and 4-7 swapped, and
# met5 jumpers join the two bit 0 halves. Dummies short their plates to vss.

set columns {3 2 3 1 3 2 3 x x 3 2 3 1 3 2 3}
set pitchx  28.9
set pitchy  27.4
set arrayx  [expr {$rowend / 2.0 - 7.5 * $pitchx}]
if {$arrayx < 25.0} { set arrayx 25.0 }
set mim [master sky130_fd_pr__cap_mim_m3_1 {w 25.7 l 25.7}]

proc unit_of {column row} {
    global columns
    set bit [lindex $columns $column]
    if {$bit ne "x"} { return $bit }
    if {($column == 7) == ($row < 4)} { return 0 }
    return dummy
}

set drops {}
for {set c 0} {$c < 16} {incr c} {
    set xc [expr {$arrayx + $c * $pitchx}]
    set bit [unit_of $c 0]
    if {$bit ne "dummy"} {
        lappend drops [list top$bit $xc 0 8.0] [list bot$bit [expr {$xc + 13.4}] 0 2.0]
    }
}

# ------------------------------------------------------------------------------
# Output decap under the array
# ------------------------------------------------------------------------------
# 8 rows of 102 fingers, 22.06 x 4 um, give the schematic's 18 x 1000 x 4 um.

set decapw  22.06
set decapnf 102
set decapp  4.29
set spinel  [expr {$arrayx - 13.78 - 6.0}]
set spiner  [expr {$arrayx + 15 * $pitchx + 13.78 + 3.0}]
lappend drops [list vout [expr {$spiner + 1.5}] 0 3.0]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Signal nets share tracks where their spans do not overlap. The supplies and
# the capacitor plates get their own wide tracks on top, vss highest, so the
# spines that come down from the array cross no other track.

set spans [dict create]
foreach p [concat $pins $drops [list [list vss [expr {$spinel + 1.5}] 0 3.0]]] {
    lassign $p net x y width
    set lo [expr {$x - $width / 2.0}]
    set hi [expr {$x + $width / 2.0}]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        if {$lo < $a} { set a $lo }
        if {$hi > $b} { set b $hi }
        dict set spans $net [list $a $b]
    } else {
        dict set spans $net [list $lo $hi]
    }
}

set tracks [dict create]
set ends {}
set order [lsort -real -index 1 [lmap net [dict keys $spans] {
    if {[lsearch $trunks $net] >= 0} continue
    list $net [lindex [dict get $spans $net] 0]
}]]
foreach item $order {
    if {[lsearch $clocks [lindex $item 0]] >= 0} continue
    set net [lindex $item 0]
    lassign [dict get $spans $net] lo hi
    set found -1
    for {set k 0} {$k < [llength $ends]} {incr k} {
        if {[lindex $ends $k] + 1.0 < $lo} { set found $k; break }
    }
    if {$found < 0} { set found [llength $ends]; lappend ends $hi } else { lset ends $found $hi }
    dict set tracks $net [list [expr {1.0 + $found * 0.8}] 0.41]
}
set top [expr {1.0 + [llength $ends] * 0.8}]

# Lines that switch every cycle run the whole row. Each gets a band of its own,
# 2.4 um clear of any other metal 3, because at the signal pitch the coupling
# to its neighbours was three quarters of its capacitance.
foreach net $clocks {
    dict set tracks $net [list [expr {$top + 2.4}] 0.41]
    set top [expr {$top + 2.8}]
}
set top [expr {$top + 2.0}]

foreach net [lreverse $trunks] {
    set width [expr {[lsearch $power $net] >= 0 ? 4.0 : 3.0}]
    dict set tracks $net [list [expr {$top + 0.5 + $width / 2.0}] $width]
    set top [expr {$top + 1.0 + $width}]
}

dict for {net track} $tracks {
    lassign $track yc width
    lassign [dict get $spans $net] lo hi
    rect metal3 [expr {$lo - 0.3}] [expr {$yc - $width / 2.0}] [expr {$hi + 0.3}] [expr {$yc + $width / 2.0}]
}

foreach p $pins {
    lassign $p net x y width
    lassign [dict get $tracks $net] yc tw
    set hw [expr {$width / 2.0}]
    rect metal2 [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$yc + $tw / 2.0 - 0.02}]
    via23 [expr {$x - $hw + 0.065}] [expr {$yc - $tw / 2.0 + 0.065}] [expr {$x + $hw - 0.065}] [expr {$yc + $tw / 2.0 - 0.065}]
}

# ------------------------------------------------------------------------------
# Array and decap rows, placed over the channel
# ------------------------------------------------------------------------------

set arrayy [expr {$top + 16.0}]
set decapx [expr {$arrayx + 7.5 * $pitchx - 0.5 * $decapp}]
set decapcell [master sky130_fd_pr__nfet_01v8 [list w $decapw l 4 nf $decapnf guard 0]]
set decapl [expr {$decapx - ($decapnf / 2.0) * $decapp}]
set decapr [expr {$decapx + ($decapnf / 2.0) * $decapp}]
set yg [expr {$decapw / 2.0 + 0.275}]

for {set r 0} {$r < 8} {incr r} {
    set y [expr {$arrayy + $r * $pitchy}]
    place $decapcell $decapx $y
    for {set i 0} {$i <= $decapnf} {incr i} {
        set xc [expr {$decapl + $i * $decapp}]
        rect metal1 [expr {$xc - 0.2}] [expr {$y - 2.1}] [expr {$xc + 0.2}] [expr {$y + 2.1}]
        rect via1 [expr {$xc - 0.13}] [expr {$y - 1.9}] [expr {$xc + 0.13}] [expr {$y + 1.9}]
    }
    rect metal2 $spinel [expr {$y - 2.1}] [expr {$decapr + 0.3}] [expr {$y + 2.1}]
    foreach side {1 -1} {
        set y0 [expr {$y + $side * ($yg - 0.115)}]
        set y1 [expr {$y + $side * ($yg + 0.7)}]
        rect metal1 [expr {$decapl - 1.5}] $y0 [expr {$spiner + 3.0}] $y1
        set ym [expr {($y0 + $y1) / 2.0}]
        via12 [expr {$spiner + 0.5}] [expr {$ym - 0.2}] [expr {$spiner + 2.5}] [expr {$ym + 0.2}]
        via23 [expr {$spiner + 0.5}] [expr {$ym - 0.2}] [expr {$spiner + 2.5}] [expr {$ym + 0.2}]
        via34 [expr {$spiner + 0.5}] [expr {$ym - 0.2}] [expr {$spiner + 2.5}] [expr {$ym + 0.2}]
    }
}

# body taps between the rows
for {set r 0} {$r <= 8} {incr r} {
    set yc [expr {$arrayy + ($r - 0.5) * $pitchy}]
    rect psd [expr {$decapl - 1.0}] [expr {$yc - 0.3}] [expr {$decapr + 1.0}] [expr {$yc + 0.3}]
    rect locali [expr {$decapl - 0.9}] [expr {$yc - 0.1}] [expr {$decapr + 0.9}] [expr {$yc + 0.1}]
    rect psc [expr {$decapl - 0.8}] [expr {$yc - 0.085}] [expr {$decapr + 0.8}] [expr {$yc + 0.085}]
    rect mcon [expr {$decapl - 0.8}] [expr {$yc - 0.085}] [expr {$decapr + 0.8}] [expr {$yc + 0.085}]
    rect metal1 $spinel [expr {$yc - 0.2}] [expr {$decapr + 0.9}] [expr {$yc + 0.2}]
    via12 [expr {$spinel + 0.3}] [expr {$yc - 0.13}] [expr {$spinel + 2.7}] [expr {$yc + 0.13}]
}

# spines
set ybottom [lindex [dict get $tracks vss] 0]
set ytop    [expr {$arrayy + 7.5 * $pitchy}]
rect metal2 $spinel [expr {$ybottom - 1.9}] [expr {$spinel + 3.0}] $ytop
via23 [expr {$spinel + 0.1}] [expr {$ybottom - 1.8}] [expr {$spinel + 2.9}] [expr {$ybottom + 1.8}]
set yvout [lindex [dict get $tracks vout] 0]
rect metal4 $spiner [expr {$yvout - 1.9}] [expr {$spiner + 3.0}] [expr {$arrayy + 7 * $pitchy + $yg + 0.7}]
via34 [expr {$spiner + 0.1}] [expr {$yvout - 1.8}] [expr {$spiner + 2.9}] [expr {$yvout + 1.8}]

# units, their column straps and the drops to the channel
for {set c 0} {$c < 16} {incr c} {
    set x [expr {$arrayx + $c * $pitchx}]
    for {set r 0} {$r < 8} {incr r} {
        set y [expr {$arrayy + $r * $pitchy}]
        place $mim $x $y
        set unit [unit_of $c $r]
        if {$unit eq "dummy"} {
            rect metal4 [expr {$x + 11.8}] [expr {$y - 5.0}] [expr {$x + 13.4}] [expr {$y + 5.0}]
            via23 [expr {$x + 12.25}] [expr {$y - 1.0}] [expr {$x + 12.53}] [expr {$y + 1.0}]
        }
        if {$r < 7 && [unit_of $c [expr {$r + 1}]] eq $unit} {
            rect metal4 [expr {$x + 13.28}] [expr {$y + 12.9}] [expr {$x + 13.76}] [expr {$y + $pitchy - 12.9}]
            rect metal4 [expr {$x - 6.0}] [expr {$y + 12.6}] [expr {$x + 6.0}] [expr {$y + $pitchy - 12.6}]
        }
    }
}
foreach drop [lrange $drops 0 end-1] {
    lassign $drop net x y width
    lassign [dict get $tracks $net] yc tw
    set hw [expr {$width / 2.0}]
    rect metal4 [expr {$x - $hw}] [expr {$yc - $tw / 2.0 + 0.01}] [expr {$x + $hw}] [expr {$arrayy - 12.0}]
    via34 [expr {$x - $hw + 0.08}] [expr {$yc - $tw / 2.0 + 0.08}] [expr {$x + $hw - 0.08}] [expr {$yc + $tw / 2.0 - 0.08}]
}

# bit 0 jumpers on met5, upper half of column 8 to the lower half of column 7
set x7 [expr {$arrayx + 7 * $pitchx}]
set x8 [expr {$x7 + $pitchx}]
set y3 [expr {$arrayy + 3 * $pitchy}]
set y4 [expr {$y3 + $pitchy}]
foreach {plate xs xe yh} [list top    [expr {$x8 - 5.0}]  [expr {$x7 - 5.0}]  [expr {$y4 - 4.0}] \
                               bottom [expr {$x8 + 13.6}] [expr {$x7 + 13.6}] [expr {$y4 - 8.0}]] {
    if {$plate eq "bottom"} {
        foreach {xv yv} [list $xs $yh $xe $y3] {
            rect metal4 [expr {$xv - 1.25}] [expr {$yv - 1.2}] [expr {$xv + 1.3}] [expr {$yv + 1.2}]
        }
    }
    via45 $xs $yh
    via45 $xe $y3
    rect metal5 [expr {$xe - 0.8}] [expr {$yh - 0.8}] [expr {$xs + 0.8}] [expr {$yh + 0.8}]
    rect metal5 [expr {$xe - 0.8}] [expr {$y3 - 0.8}] [expr {$xe + 0.8}] [expr {$yh + 0.8}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net {vin vout vss clk word3 word2 word1 word0} {
    lassign [dict get $tracks $net] yc width
    lassign [dict get $spans $net] lo hi
    box [g $lo]um [g [expr {$yc - 0.1}]]um [g [expr {$lo + 0.2}]]um [g [expr {$yc + 0.1}]]um
    label $net c metal3
    port make $index
    incr index
}

# The word latch's gate is labelled too, so that a bench can time the latch
# close on the extracted phase.
lassign [dict get $tracks gate] yc width
lassign [dict get $spans gate] lo hi
box [g $lo]um [g [expr {$yc - 0.1}]]um [g [expr {$lo + 0.2}]]um [g [expr {$yc + 0.1}]]um
label gate c metal3

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "dcm_phase: [llength $pins] pins, [llength $ends] signal tracks, box [box values]"
cellname delete scratch
writeall force
gds write dcm_phase.gds
quit -noprompt
