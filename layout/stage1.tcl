# stage 1 drawn in batch Magic from the kit's device generators (make layout)

# device sizes as in the schematics: type, total W, L, nf (um), and fingers where the layout folds
# differently; MIM: W L. The op-amp and cmfb halves of each pair take the size of the first.
array set size {
    sw.MS    {nfet 2 0.35 1}
    sw.MN2   {nfet 0.42 16 1}
    sw.MN1   {nfet 0.42 0.35 1}
    sw.MN3   {nfet 0.42 0.35 1}
    sw.MN4   {nfet 0.42 0.35 1}
    sw.MN5   {nfet 0.42 0.35 1}
    sw.MNC   {nfet 36 0.35 6}
    sw.MP1   {pfet 0.42 0.5 1}
    sw.MP2   {pfet 0.42 0.5 1}
    sw.MP3   {pfet 0.42 0.5 1}
    sw.CB    {11 11}
    amp.MTP  {pfet 40 2 8 4}
    amp.MTN  {nfet 40 1 4}
    amp.MP1  {pfet 60 2 12}
    amp.MN1  {nfet 16 4 4}
    amp.MDP1 {pfet 5 8 1}
    amp.MDN1 {nfet 2.5 8 1}
    amp.MCP1 {pfet 5 8 1}
    amp.MCN1 {nfet 2.5 8 1}
    amp.MXP1 {pfet 20 0.35 4}
    amp.MXN1 {nfet 8 0.35 2}
    cm.MS1P  {pfet 0.6 2 1}
    cm.MS1N  {nfet 0.42 4 1}
    cm.MDP   {pfet 0.6 2 1}
    cm.MDN   {nfet 0.42 4 1}
    cm.MRP   {pfet 0.6 2 1}
    cm.MRN   {nfet 0.42 4 1}
    cm.MCC   {pfet 32 16 1 2}
    cm.MRZ   {nfet 0.42 0.6 1}
    ref.MP   {pfet 0.6 2 1}
    ref.MN   {nfet 0.42 4 1}
    cap.U    {10 10}
    cap.T    {8.25 8.25}
}
foreach {a b} {MP2 MP1 MN2 MN1 MDP2 MDP1 MDN2 MDN1 MCP2 MCP1 MCN2 MCN1 MXP2 MXP1 MXN2 MXN1} {
    set size(amp.$a) $size(amp.$b)
}
foreach {a b} {MS2P MS1P MS2N MS1N} { set size(cm.$a) $size(cm.$b) }

set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/layout"}]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag] { file delete $f }

# the cell being drawn (device cells are made on the side)
proc edit {cell} {
    load $cell -silent
    set ::cur $cell
}

# wires and vias
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    box values [expr {$x-$h}]um [expr {$y-$h}]um [expr {$x+$h}]um [expr {$y+$h}]um
    sky130::via${n}_draw
}

# kit device as a subcell centred at x y (flip: mirrored, body strip on the right); returns its
# terminal places
proc mos {type x y w l nf {flip 0}} {
    set cell [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        sky130::sky130_fd_pr__${type}_01v8_lvt_draw [dict merge \
            [sky130::sky130_fd_pr__${type}_01v8_lvt_defaults] \
            [list w $w l $l nf $nf topc 0 botc 1 viagl 100]]
        save $cell
        load $::cur
    }
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} { getcell $cell h child 0 0 parent ${x}um ${y}um } \
    else       { getcell $cell child 0 0 parent ${x}um ${y}um }
    set sx [expr {$flip ? -1 : 1}]
    set gtp [expr {$type eq "nfet" ? 0.275 : 0.32}]
    set dx [expr {$l + 0.29}]
    set yd [expr {$y + ($gtp + 0.035)/2.0}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {lappend cols [expr {$x + $sx*($k - $nf/2.0)*$dx}]}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {$x + $sx*($i - ($nf-1)/2.0)*$dx}]}
    set hw [expr {(($nf-1)*$dx + $l + 1.43)/2.0}]
    set hh [expr {($w + 0.295 + $gtp + 0.69)/2.0}]
    return [dict create cols $cols top [expr {$yd + $w/2.0}] gates $gates body [expr {$x - $sx*$hw}] \
        gy [expr {$yd - $w/2.0 - $gtp}] ring [list [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]]]
}
# layout of a table entry: per-finger width and finger count; NAME:h is one half (half width),
# A+B is a pair interdigitated in one diffusion
proc layout_of {blk name} {
    set half [string match *:h $name]
    set name [string map {:h ""} $name]
    set parts [split $name +]
    set key [lindex $parts 0]
    if {![string match *.* $key]} { set key $blk.$key }
    lassign $::size($key) type w l nf fingers
    if {$fingers eq ""} { set fingers $nf }
    set wf [expr {$w/double($fingers)}]
    if {$half} { set wf [expr {$wf/2.0}] }
    set fingers [expr {$fingers*[llength $parts]}]
    if {$wf < 0.42} { error "$blk.$name: finger width $wf under 0.42 um" }
    return [list $type [expr {round($wf*100)/100.0}] $l $fingers]
}
proc mos_halfwidth {spec} {
    lassign $spec type w l nf
    return [expr {(($nf-1)*($l + 0.29) + $l + 1.43)/2.0}]
}

# MIM unit as a subcell centred at x y (flip: mirrored, bottom-plate strip on the left); returns its plates
proc mim {x y w l {flip 0}} {
    set cell [string map {. p} "mim_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
            [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        save $cell
        load $::cur
    }
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    set hx [expr {($w + 1.86)/2.0}]
    set hy [expr {$l/2.0 + 0.2}]
    set m4 [list [expr {-$hx+0.395}] [expr {-$hy+0.395}] [expr {-$hx+$w+0.005}] [expr {$hy-0.395}]]
    set bs [list [expr {$hx-0.5}] [expr {-$hy+0.06}] [expr {$hx-0.02}] [expr {$hy-0.06}]]
    set res [dict create m3 [list [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]]]
    foreach key {m4 bstrip} r [list $m4 $bs] {
        lassign $r a b c d
        if {$flip} { set r [list [expr {$x-$c}] [expr {$y+$b}] [expr {$x-$a}] [expr {$y+$d}]] } \
        else       { set r [list [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]] }
        dict set res $key $r
    }
    return $res
}

# channel tracks: pins are collected per channel and net, then drawn as m2
proc pin {ch net x} {
    dict lappend ::pins $ch,$net $x
}
proc draw_tracks {} {
    dict for {key xs} $::pins {
        set y [dict get $::track $key]
        hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}
# m1 stub from a device terminal at x y0 to its track, with the via
proc stub {ch net x y0} {
    set y [dict get $::track $ch,$net]
    vwire m1 $x $y0 $y 0.23
    via 1 $x $y
    pin $ch $net $x
}
# m3 jumper joining one net's tracks (and ports) at x
proc jumper {net x chans} {
    set ys {}
    foreach ch $chans {
        set y [dict get $::track $ch,$net]
        lappend ys $y
        via 2 $x $y
        pin $ch $net $x
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
# a device row: each entry is name, even-column nets, odd-column nets, gate nets (per finger), body;
# lists are used in turn. Devices right of a given axis are drawn mirrored.
proc row {blk y0 x0 sdch gch devs {axis ""}} {
    set x $x0
    set res {}
    foreach {name ne no ng nb} $devs {
        set spec [layout_of $blk $name]
        lassign $spec type w l nf
        set hw [mos_halfwidth $spec]
        set x [expr {$x + $hw}]
        set flip [expr {$axis ne "" && $x > $axis + 0.01}]
        set d [mos $type $x $y0 $w $l $nf $flip]
        set k 0
        foreach cx [dict get $d cols] {
            if {$k % 2} { set net [lindex $no [expr {($k/2) % [llength $no]}]] } \
            else        { set net [lindex $ne [expr {($k/2) % [llength $ne]}]] }
            stub $sdch $net $cx [dict get $d top]
            incr k
        }
        set g [dict get $d gates]
        set gy [dict get $d gy]
        set ph [expr {max($l - 0.04, 0.31)/2.0}]
        if {[llength $ng] == 1} {
            set g1 [tcl::mathfunc::min {*}$g]
            set g2 [tcl::mathfunc::max {*}$g]
            hwire m1 $gy [expr {$g1-$ph+0.115}] [expr {$g2+$ph-0.115}] 0.23
        }
        set i 0
        foreach gx $g {
            stub $gch [lindex $ng [expr {$i % [llength $ng]}]] $gx $gy
            incr i
        }
        lassign [dict get $d ring] rx1 ry1 rx2 ry2
        stub $sdch $nb [dict get $d body] $ry2
        dict set res $name.[dict size $res] $d
        set x [expr {$x + $hw + 0.6}]
    }
    return $res
}
# height of a row above and below its centre line
proc row_height {blk devs} {
    set h 0
    foreach {name ne no ng nb} $devs {
        lassign [layout_of $blk $name] type w l nf
        set gtp [expr {$type eq "nfet" ? 0.275 : 0.32}]
        set h [expr {max($h, ($w + 0.295 + $gtp + 0.69)/2.0)}]
    }
    return $h
}
proc row_width {blk devs} {
    set x 0
    foreach {name ne no ng nb} $devs { set x [expr {$x + 2*[mos_halfwidth [layout_of $blk $name]] + 0.6}] }
    return [expr {$x - 0.6}]
}
# nwell over a row of pfets whose bodies share one net
proc row_well {res} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {name d} $res {
        lassign [dict get $d ring] a b c e
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$e)}]
    }
    rect nwell [expr {$x1-0.27}] [expr {$y1-0.27}] [expr {$x2+0.27}] [expr {$y2+0.27}]
}

proc label_at {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

# bootstrapped switch (bootsw): N row, P row, channels between them, jumpers, then its boot capacitor
proc draw_sw {} {
    edit sw
    set ::pins {}
    set ::track {}
    set nrow {MS a b gate vss  MN2 a bot gate vss  MN1 bot vss enb vss  MN3 xg bot en vss
              MN4 gate gdis vdd vss  MN5 gdis vss enb vss  MNC vdd top top vss}
    set prow12 {MP1 top vdd gate top  MP2 gate top xg top}
    set hn [row_height sw $nrow]
    set hp [row_height sw $prow12]
    set y [expr {-$hn - 0.6}]
    foreach net {gate top vdd en enb} { dict set ::track C0,$net $y; set y [expr {$y - 0.6}] }
    set y [expr {$hn + 0.6}]
    foreach net {b a vss gdis gate xg vdd top bot} { dict set ::track C1,$net $y; set y [expr {$y + 0.6}] }
    foreach net {gate xg en} { dict set ::track C2,$net $y; set y [expr {$y + 0.6}] }
    set yp [expr {$y + $hp}]
    set y [expr {$yp + $hp + 0.6}]
    foreach net {top vdd gate xg} { dict set ::track C3,$net $y; set y [expr {$y + 0.6}] }

    set n [row sw 0 0 C1 C0 $nrow]
    set p [row sw $yp 0 C3 C2 $prow12]
    row_well $p
    set x2 [lindex [dict get $p MP2.1 ring] 2]
    row sw $yp [expr {$x2 + 2.0}] C3 C2 {MP3 xg vdd en vdd}

    set xr [lindex [dict get $n MNC.6 ring] 2]
    set xj [expr {$xr + 0.9}]
    foreach {net chans} {vdd {C0 C1 C3} en {C0 C2} xg {C1 C2 C3} gate {C0 C1 C2 C3} top {C0 C1 C3}} {
        jumper $net $xj $chans
        set jx($net) $xj
        set xj [expr {$xj + 0.8}]
    }

    # boot capacitor above the b track (b must not run under it): top plate from the top jumper on m4,
    # bottom plate from its m4 strip down to the bot track, which runs under the plate
    lassign $::size(sw.CB) cw cl
    set yc [expr {[dict get $::track C1,b] + 0.5 + $cl/2.0}]
    set c [mim [expr {$jx(top) + 1.6 + ($cw + 1.86)/2.0}] $yc $cw $cl]
    via 3 $jx(top) $yc
    hwire m4 $yc $jx(top) [expr {[lindex [dict get $c m4] 0] + 0.5}] 0.4
    set xs [expr {[lindex [dict get $c m3] 2] + 1.6}]
    hwire m4 $yc [lindex [dict get $c bstrip] 0] $xs 0.4
    via 3 $xs $yc
    jumper bot $xs {C1}
    vwire m3 $xs $yc [dict get $::track C1,bot]

    set xl -1.5
    set xb [expr {$xs + 1.0}]
    foreach {ch net} {C1 a C1 vss C1 vdd C0 en C0 enb} { pin $ch $net $xl }
    pin C1 b $xb
    draw_tracks
    set ports {}
    foreach {ch net x} [list C1 a $xl C1 vss $xl C1 vdd $xl C0 en $xl C0 enb $xl C1 b $xb] {
        dict set ports $net [list $x [dict get $::track $ch,$net]]
    }
    set ::sw_ports $ports
    save sw
}

# capacitor array: 4 x 3 active units placed with point symmetry about the array centre (it swaps the
# sides), a ring of dummy units with both plates on vss, and the two trim units above the ring. With
# 5 Cs units a side the Cs and Cf centroids of a side cannot coincide; they lie 0.2 unit pitches
# apart, along the rows.
proc draw_carray {} {
    edit carray
    lassign $::size(cap.U) w l
    set w3 [expr {$w + 1.86}]
    set h3 [expr {$l + 0.4}]
    set px [expr {$w3 + 1.5}]
    set py [expr {$h3 + 4.6}]
    set plan {
        {Sn Sp Sp Sn}
        {Sp Fp Fn Sn}
        {Sp Sn Sn Sp}
    }
    set bnet {Sp bp Sn bn Fp fp Fn fn}
    set tnet {Sp gp Fp gp Sn gn Fn gn}
    # gap g (below unit row g): m2 bottom-plate tracks under the grown plates, m4 top-plate tracks below them
    for {set g 1} {$g <= 5} {incr g} {
        set y0 [expr {$g*$py - $h3/2.0}]
        foreach {net dy} {bp 0.5 bn 1.1 fp 1.7 fn 2.3} { set ytr($g,$net) [expr {$y0 - $dy}] }
        set ytr($g,gp) [expr {$y0 - 3.0}]
        set ytr($g,gn) [expr {$y0 - 3.9}]
    }
    set xl [expr {-$w3/2.0 - 2.5}]
    set xr [expr {5*$px + $w3/2.0 + 2.5}]
    for {set j 0} {$j < 5} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set x [expr {$i*$px}]
            set y [expr {$j*$py}]
            set c [mim $x $y $w $l]
            lassign [dict get $c m3] mx1 my1 mx2 my2
            lassign [dict get $c m4] tx1 ty1 tx2 ty2
            if {$i == 0 || $i == 5 || $j == 0 || $j == 4} {
                # dummy: plates shorted on m4, m3 plates joined into one ring
                rect m4 $tx2 [expr {$y-1.0}] [lindex [dict get $c bstrip] 0] [expr {$y+1.0}]
                if {$i < 5 && ($j == 0 || $j == 4)} { rect m3 $mx2 $my1 [expr {$mx2+1.5}] $my2 }
                if {$j < 4 && ($i == 0 || $i == 5)} { rect m3 $mx1 $my2 $mx2 [expr {$my2+4.6}] }
                continue
            }
            set kind [lindex $plan [expr {3-$j}] [expr {$i-1}]]
            set b [dict get $bnet $kind]
            set t [dict get $tnet $kind]
            # bottom plate: the plate grows down into the gap, a via per unit onto its track
            rect m3 $mx1 [expr {$my1-2.6}] $mx2 $my1
            set xv [expr {$mx2 - 1.0}]
            via 2 $xv $ytr($j,$b)
            lappend pins($j,$b) $xv
            # top plate: P units down to gp in the gap below, N units up to gn in the gap above
            set xt [expr {$x - 1.0}]
            if {$t eq "gp"} {
                vwire m4 $xt $y $ytr($j,gp) 0.5
                lappend pins($j,gp) $xt
            } else {
                set g [expr {$j+1}]
                vwire m4 $xt $y $ytr($g,gn) 0.5
                lappend pins($g,gn) $xt
            }
        }
    }
    # trim units above the top dummy row, either side of the axis; both top plates drop to gap 5,
    # where the gp track ends left of the n unit's drop
    lassign $::size(cap.T) wt lt
    set yt [expr {5*$py - $h3/2.0 + $lt/2.0 + 0.2}]
    foreach x [list [expr {2*$px}] [expr {3*$px}]] b {bp bn} t {gp gn} {
        set c [mim $x $yt $wt $lt]
        lassign [dict get $c m3] mx1 my1 mx2 my2
        rect m3 $mx1 [expr {$my1-2.6}] $mx2 $my1
        set xv [expr {$mx2 - 1.0}]
        via 2 $xv $ytr(5,$b)
        lappend pins(5,$b) $xv
        set xt [expr {$x - 1.0}]
        vwire m4 $xt $yt $ytr(5,$t) 0.5
        lappend pins(5,$t) $xt
    }

    # tracks to the spines: p side left, n side right
    set sp [dict create bp [expr {$xl-0.8}] fp [expr {$xl-1.6}] gp [expr {$xl-2.6}] \
                        bn [expr {$xr+0.8}] fn [expr {$xr+1.6}] gn [expr {$xr+2.6}]]
    foreach key [array names pins] {
        lassign [split $key ,] g net
        set xs [dict get $sp $net]
        set layer [expr {$net in {gp gn} ? "m4" : "m2"}]
        set xs2 [concat $xs $pins($key)]
        hwire $layer $ytr($g,$net) [tcl::mathfunc::min {*}$xs2] [tcl::mathfunc::max {*}$xs2] \
            [expr {$layer eq "m4" ? 0.5 : 0.3}]
        if {$layer eq "m2"} { via 2 $xs $ytr($g,$net) }
    }
    set ya [expr {-$h3/2.0}]
    set yb [expr {5*$py - $h3/2.0 + $lt + 0.4}]
    foreach net {bp fp bn fn} { vwire m3 [dict get $sp $net] $ya $yb }
    foreach net {gp gn} { vwire m4 [dict get $sp $net] $ya $yb 0.5 }
    # dummy ring to vss: the bottom-left dummy plate grows down
    rect m3 [expr {-$w3/2.0}] [expr {-$h3/2.0 - 3.0}] [expr {$w3/2.0}] [expr {-$h3/2.0}]
    set ::carray_spines $sp
    set ::carray_vss [list 0 [expr {-$h3/2.0 - 2.0}]]
    save carray
}

# op-amp (invamp): N row, P row, mirrored about x = 0; input pairs interdigitated in the middle,
# loads and neutralisation dummies outwards. Input tracks keep away from the output tracks: coupling
# between them adds to Cf or cancels part of it.
proc draw_amp {} {
    edit amp
    set ::pins {}
    set ::track {}
    set nrow {MXN1 outp outp inp vss  MDN1 outp tn outp vss  MCN2 outp tn outn vss  MTN:h tn vss cmc vss
              MN1+MN2 {outn outp} tn {inp inn inn inp} vss
              MTN:h tn vss cmc vss  MCN1 outn tn outp vss  MDN2 outn tn outn vss  MXN2 outn outn inn vss}
    set prow {MXP1 outp outp inp vdd  MDP1 outp tp outp vdd  MCP2 outp tp outn vdd  MTP:h tp vdd vbp vdd
              MP1+MP2 {outn outp} tp {inp inn inn inp} vdd
              MTP:h tp vdd vbp vdd  MCP1 outn tp outp vdd  MDP2 outn tp outn vdd  MXP2 outn outn inn vdd}
    set hn [row_height amp $nrow]
    set hp [row_height amp $prow]
    set y [expr {-$hn - 0.6}]
    foreach {ch net} {C0 outp C0 outn C0t vss C0 cmc C0 vss C0 inp C0 inn C0s vss} {
        dict set ::track $ch,$net $y
        set y [expr {$y - 0.6}]
    }
    set y [expr {$hn + 0.6}]
    foreach net {vss tn outp outn} { dict set ::track C1,$net $y; set y [expr {$y + 0.6}] }
    # vdd above inn mirrors vbp below inp: the two summing nodes see equal capacitance to quiet nets,
    # else the summing nodes' common-mode step between phases leaves an offset (0.8 mV at stage 1's
    # output with vbp beside inp alone)
    foreach net {outp outn vbp inp inn vdd} { dict set ::track C2,$net $y; set y [expr {$y + 0.6}] }
    set yp [expr {$y + $hp}]
    set y [expr {$yp + $hp + 0.6}]
    foreach net {tp outp outn vdd} { dict set ::track C3,$net $y; set y [expr {$y + 0.6}] }
    set ytop [expr {$y - 0.3}]

    set wn [row_width amp $nrow]
    set wp [row_width amp $prow]
    row amp 0 [expr {-$wn/2.0}] C1 C0 $nrow 0
    row_well [row amp $yp [expr {-$wp/2.0}] C3 C2 $prow 0]

    set xe [expr {max($wn, $wp)/2.0 + 0.9}]
    set ports {}
    foreach side {-1 1} jumpers {
        {outp {C0 C1 C2 C3} inp {C0 C2} vbp {C2}}
        {outn {C0 C1 C2 C3} inn {C0 C2} vss {C0s C0 C0t C1} cmc {C0} vdd {C2 C3}}
    } {
        set xj $xe
        foreach {net chans} $jumpers {
            set x [expr {$side*$xj}]
            jumper $net $x $chans
            vwire m3 $x $ytop [dict get $::track [lindex $chans end],$net]
            dict set ports $net [list $x $ytop]
            set xj [expr {$xj + 0.8}]
        }
    }
    # cmc's gate track between two vss tracks, and vss either side of the input tracks over their whole
    # width: cmc moves while the common-mode loop settles, and its charge on a summing node (3.7 and
    # 4.2 fF beside inp) drifts the held difference; each summing node sees the same vss capacitance
    foreach x [concat [dict get $::pins C0,inp] [dict get $::pins C0,inn]] {
        pin C0 vss $x
        pin C0s vss $x
    }
    foreach x [dict get $::pins C0,cmc] { pin C0t vss $x }
    # the vdd track above inn spans the mirror image of the vbp track
    foreach x [dict get $::pins C2,vbp] { pin C2 vdd [expr {-$x}] }
    draw_tracks
    set ::amp_ports $ports
    save amp
}

# common-mode feedback (cmfb) and the vcm reference (vcmref): one N row, one P row, jumpers on the right
proc draw_cm {} {
    edit cm
    set ::pins {}
    set ::track {}
    set nrow {MS1N sns vss outp vss  MDN sns vss sns vss  MS2N vss sns outn vss  MRN cmc vss sns vss
              MRZ cmc cmcz vdd vss  ref.MN vcm vss vcm vss}
    set prow {MS1P sns vdd outp vdd  MDP sns vdd sns vdd  MS2P vdd sns outn vdd  MRP cmc vdd sns vdd
              MCC vdd vdd cmcz vdd  ref.MP vcm vdd vcm vdd}
    set hn [row_height cm $nrow]
    set hp [row_height cm $prow]
    set y [expr {-$hn - 0.6}]
    foreach net {outp outn sns vdd vcm} { dict set ::track C0,$net $y; set y [expr {$y - 0.6}] }
    set y [expr {$hn + 0.6}]
    foreach net {sns vss cmc cmcz vcm} { dict set ::track C1,$net $y; set y [expr {$y + 0.6}] }
    foreach net {outp outn sns cmcz vcm} { dict set ::track C2,$net $y; set y [expr {$y + 0.6}] }
    set yp [expr {$y + $hp}]
    set y [expr {$yp + $hp + 0.6}]
    foreach net {sns cmc vdd vcm} { dict set ::track C3,$net $y; set y [expr {$y + 0.6}] }
    set ytop [expr {$y - 0.3}]

    set wn [row_width cm $nrow]
    set wp [row_width cm $prow]
    row cm 0 0 C1 C0 $nrow
    row_well [row cm $yp 0 C3 C2 $prow]

    set xj [expr {max($wn, $wp) + 0.9}]
    set ports {}
    foreach {net chans} {cmcz {C1 C2} sns {C0 C1 C2 C3} outp {C0 C2} outn {C0 C2} vcm {C0 C1 C2 C3}
                         cmc {C1 C3} vdd {C0 C3} vss {C1}} {
        jumper $net $xj $chans
        if {$net ni {cmcz sns}} {
            vwire m3 $xj $ytop [dict get $::track [lindex $chans end],$net]
            dict set ports $net [list $xj $ytop]
        }
        set xj [expr {$xj + 0.8}]
    }
    draw_tracks
    set ::cm_ports $ports
    save cm
}

proc bbox {cell} {
    load $cell
    select top cell
    set b {}
    foreach v [box values] { lappend b [magic::i2u $v] }
    load $::cur
    return $b
}
proc place {cell x y {flip 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} { getcell $cell h child 0 0 parent ${x}um ${y}um } \
    else       { getcell $cell child 0 0 parent ${x}um ${y}um }
}
proc at {ports net x0 y0 {flip 0}} {
    lassign [dict get $ports $net] lx ly
    return [list [expr {$flip ? $x0 - $lx : $x0 + $lx}] [expr {$y0 + $ly}]]
}
# a port on a spine (m3, via2 from the port's m2) and a spine or block port on the bus (m4)
proc to_spine {side net x y} {
    set xs [dict get $::spine $side,$net]
    hwire m2 $y $x $xs
    via 2 $xs $y
    dict lappend ::spy $side,$net $y
}
proc to_bus {net x y} {
    set yb [dict get $::bus $net]
    vwire m3 $x $y $yb
    via 3 $x $yb
    rect m3 [expr {$x-0.25}] [expr {$yb-0.25}] [expr {$x+0.25}] [expr {$yb+0.25}]
    dict lappend ::busx $net $x
}

# stage 1: capacitor array in the middle, p-side switches to its left, n-side to its right (mirrored),
# the bottom-plate short above it; below it the bus of ports, then the op-amp and the cmfb with vcmref
proc draw_stage1 {} {
    draw_sw
    draw_carray
    draw_amp
    draw_cm
    set swp $::sw_ports
    set sp $::carray_spines
    edit stage1_top
    set ::spy {}
    set ::busx {}

    place carray 0 0
    lassign [bbox carray] ax1 ay1 ax2 ay2
    lassign [bbox sw] sx1 sy1 sx2 sy2
    lassign [dict get $swp b] bx by

    # switch stacks: ports onto spines outside, b onto the array's spines
    set xl [expr {[dict get $sp gp] - 2.0 - $bx}]
    set xr [expr {[dict get $sp gn] + 2.0 + $bx}]
    set k 0
    foreach net {inp outp vcm s sb se seb a ab vdd vss} {
        dict set ::spine L,$net [expr {$xl - 1.5 - 0.8*($k+1)}]
        dict set ::spine R,$net [expr {$xr + 1.5 + 0.8*($k+1)}]
        incr k
    }
    foreach p {inn outn} q {inp outp} { dict set ::spine R,$p [dict get $::spine R,$q] }
    set y0 [expr {-$sy1 + 0.3}]
    foreach {pa pb pen penb na nb nen nenb} {
        outp gp se seb outn gn se seb
        inp bp s sb    inn bn s sb
        vcm fp s sb    vcm fn s sb
        outp fp a ab   outn fn a ab
    } {
        foreach side {L R} a [list $pa $na] b [list $pb $nb] en [list $pen $nen] enb [list $penb $nenb] {
            set flip [expr {$side eq "R"}]
            set x0 [expr {$flip ? $xr : $xl}]
            place sw $x0 $y0 $flip
            foreach port {a en enb vdd vss} net [list $a $en $enb vdd vss] {
                to_spine $side $net {*}[at $swp $port $x0 $y0 $flip]
            }
            lassign [at $swp b $x0 $y0 $flip] x y
            set xs [dict get $sp $b]
            hwire m2 $y $x $xs
            via 2 $xs $y
            if {$b in {gp gn}} {
                via 3 $xs $y
                rect m3 [expr {$xs-0.25}] [expr {$y-0.25}] [expr {$xs+0.25}] [expr {$y+0.25}]
            } else {
                vwire m3 $xs $ay2 $y
            }
        }
        set y0 [expr {$y0 + $sy2 - $sy1 + 1.5}]
    }

    # bottom-plate short above the stacks; its controls and supplies reach the spines over the left stack
    set x0 [expr {[dict get $sp bp] - [lindex [dict get $swp a] 0]}]
    place sw $x0 $y0
    foreach port {en enb vdd vss} net {a ab vdd vss} { to_spine L $net {*}[at $swp $port $x0 $y0] }
    lassign [at $swp a $x0 $y0] x y
    vwire m3 [dict get $sp bp] $ay2 $y
    via 2 [dict get $sp bp] $y
    lassign [at $swp b $x0 $y0] x y
    hwire m2 $y $x [dict get $sp bn]
    via 2 [dict get $sp bn] $y
    vwire m3 [dict get $sp bn] $ay2 $y

    # array dummies to the vss spine
    lassign $::carray_vss vx vy
    set yv [expr {$ay1 + 0.2}]
    vwire m3 $vx $vy $yv
    via 2 $vx $yv
    to_spine L vss $vx $yv

    # bus below the array: cmc at the far edge beside vdd and vss next to the op-amp, so that cmc,
    # which moves as the common-mode loop settles, runs beside neither output (31.7 fF to outn and
    # 1.1 fF to outp with cmc beside outn)
    set k 0
    foreach net {cmc vdd s sb se seb a ab inp inn vcm outp vbp outn vss} {
        dict set ::bus $net [expr {$ay1 - 1.5 - 1.0*$k}]
        incr k
    }
    set ybus [expr {$ay1 - 1.5 - 1.0*$k}]

    # op-amp below the bus, under the array, mirrored so that inn faces the gp spine and inp the gn
    # spine; summing nodes straight to them, on m3 across the bus and m4 above the op-amp. Routes that
    # cross the whole op-amp couple the summing nodes to each other and to the bus, and cost gain.
    lassign [bbox amp] px1 py1 px2 py2
    lassign [bbox cm] cx1 cy1 cx2 cy2
    set yq(gp) [expr {$ybus - 0.5}]
    set yq(gn) [expr {$ybus - 3.0}]
    set xa [expr {($ax1 + $ax2)/2.0}]
    set ya [expr {$ybus - 4.0 - $py2}]
    place amp $xa $ya 1
    # (they go down outside the op-amp's port columns, which rise to the bus)
    set pxs {}
    dict for {port xy} $::amp_ports { lappend pxs [lindex [at $::amp_ports $port $xa $ya 1] 0] }
    set xd(gp) [expr {min([dict get $sp gp], [tcl::mathfunc::min {*}$pxs] - 1.0)}]
    set xd(gn) [expr {max([dict get $sp gn], [tcl::mathfunc::max {*}$pxs] + 1.0)}]
    foreach net {gp gn} port {inn inp} {
        set xs [dict get $sp $net]
        set yt [expr {$ay1 + 2.0}]
        vwire m4 $xs $yt [expr {$ay1 + 3.0}] 0.5
        hwire m4 $yt $xs $xd($net) 0.5
        via 3 $xd($net) $yt
        vwire m3 $xd($net) $yt $yq($net)
        via 3 $xd($net) $yq($net)
        lassign [at $::amp_ports $port $xa $ya 1] x y
        hwire m4 $yq($net) $xd($net) $x 0.5
        via 3 $x $yq($net)
        vwire m3 $x $y $yq($net)
    }
    foreach port {outp outn vbp cmc vdd vss} { to_bus $port {*}[at $::amp_ports $port $xa $ya 1] }
    set xc [expr {$xa - $px1 + 2.0 - $cx1}]
    set yc [expr {$ya + $py2 - $cy2}]
    place cm $xc $yc
    foreach net {outp outn cmc vcm vdd vss} { to_bus $net {*}[at $::cm_ports $net $xc $yc] }

    # spines down to the bus, the bus, port labels
    dict for {key ys} $::spy {
        lassign [split $key ,] side net
        to_bus $net [dict get $::spine $key] [tcl::mathfunc::max {*}$ys]
    }
    set xmin [dict get $::spine L,vss]
    dict for {net xs} $::busx {
        set y [dict get $::bus $net]
        hwire m4 $y [expr {$xmin - 2.0}] [tcl::mathfunc::max {*}$xs] 0.5
    }
    foreach net {inp inn outp outn s sb se seb a ab vbp vdd vss} {
        label_at $net metal4 [expr {$xmin - 1.5}] [dict get $::bus $net]
    }
    save stage1_top
}

# the whole stage flattened into one cell, written as GDS
draw_stage1
flatten stage1
load stage1
save stage1
gds write stage1
quit -noprompt
