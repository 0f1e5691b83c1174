# divbuf layout: CML divide-by-2 (master/slave latches, AC-coupled clock pair, replica bias) and four
# CML-to-CMOS buffer slices, drawn with the sky130A device generators of Magic.
# Run by `make layout` (Magic in batch, working folder build/layout): writes divbuf.gds there.
#
# Floorplan (um, origin at the lower left; the block is about 83 x 101):
#   y   0 .. 42   four identical buffer slices a c b d in a row, 20 um apart (ph0 ph180 ph90 ph270 and fbclk
#                 on the bottom edge, each output straight down from its own slice, so the four outputs have
#                 the same route); every slice is the same drawing, translated, with m4 shields between.
#   y  42 .. 48   the latch-output bus: ib enb | mq mqb | sq sqb tracks with vss shields between the pairs, full
#                 width; each slice taps its two inputs with drops of equal length.
#   y  48 .. 77   master latch on the left half, slave latch its mirror image on the right half (axis x 39.6);
#                 each latch has its clock pair, data pair and hold pair as common-centroid ABBA rows with end
#                 dummies, inside a p-tap guard ring; q/qb and the data inputs reach the bus on shielded m3
#                 columns of equal length.
#   y  77 .. 101  clock tracks (ck ckb vcb, a shield below ck), XCP (inp) and XCN (inn) mirror images about the
#                 axis with RBP/RBN outside them, the bias replica on the axis between and above them; enable
#                 logic and the ib diode in the free area left of the master latch.
# Layers: devices and short links on m1, horizontal tracks on m2, vertical routes on m3, MIM top plates,
# clock inputs and shields on m4.


# ---------------------------------------------------------------- primitives
proc sn {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    set a [sn [expr {min($x1, $x2)}]]; set b [sn [expr {min($y1, $y2)}]]
    set c [sn [expr {max($x1, $x2)}]]; set d [sn [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}
proc boxc {x y w h} {
    set x [sn $x]; set y [sn $y]
    set a [sn [expr {$x - $w / 2.0}]]; set b [sn [expr {$y - $h / 2.0}]]
    set c [sn [expr {$a + $w}]]; set d [sn [expr {$b + $h}]]
    box values ${a}um ${b}um ${c}um ${d}um
}
# vias centred on (x, y), drawn by the kit's via procedures (with their metal surrounds)
proc v1 {x y} { boxc $x $y 0.26 0.26; sky130::via1_draw }
# via1 whose m1 and m2 both extend along y (for narrow devices whose stripes are close)
proc v1v {x y} {
    boxc $x $y 0.26 0.26; paint via1
    boxc $x $y 0.26 0.36; paint metal1; paint metal2
}
proc v2 {x y} { boxc $x $y 0.28 0.28; sky130::via2_draw }
proc v3 {x y} { boxc $x $y 0.32 0.32; sky130::via3_draw }
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v123 {x y} { v1 $x $y; v2 $x $y; v3 $x $y; boxc $x $y 0.5 0.5; paint metal3 }
proc v23 {x y} { v2 $x $y; v3 $x $y; boxc $x $y 0.5 0.5; paint metal3 }
# wires: horizontal (h) or vertical (v) on a metal, between two centre points, given width
proc hm {layer y x1 x2 {t 0.36}} {
    set e [expr {$t / 2.0}]
    rect $layer [expr {min($x1,$x2) - 0.13}] [expr {$y - $e}] [expr {max($x1,$x2) + 0.13}] [expr {$y + $e}]
}
proc vm {layer x y1 y2 {t 0.3}} {
    set e [expr {$t / 2.0}]
    rect $layer [expr {$x - $e}] [expr {min($y1,$y2) - 0.19}] [expr {$x + $e}] [expr {max($y1,$y2) + 0.19}]
}
proc h2 {y x1 x2 {t 0.36}} { hm metal2 $y $x1 $x2 $t }
proc v2w {x y1 y2 {t 0.3}} { vm metal2 $x $y1 $y2 $t }
proc h3 {y x1 x2 {t 0.4}} { hm metal3 $y $x1 $x2 $t }
proc v3w {x y1 y2 {t 0.4}} { vm metal3 $x $y1 $y2 $t }
proc h4 {y x1 x2 {t 0.6}} { hm metal4 $y $x1 $x2 $t }
proc v4w {x y1 y2 {t 0.6}} { vm metal4 $x $y1 $y2 $t }
proc lbl {name layer x y} {
    boxc $x $y 0.1 0.1
    label $name c $layer
}

# substrate (p+) and well (n+) tap strips along x, centre y, with li, mcon and m1 on top
proc tapstrip {kind x1 x2 y} {
    if {$kind eq "p"} {set c psc; set d psd} else {set c nsc; set d nsd}
    rect $c $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $d [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    boxc [expr {($x1 + $x2) / 2.0}] $y [expr {$x2 - $x1 - 0.2}] 0.17
    sky130::mcon_draw horz
}
# a p-tap guard ring whose contact centre line is the rectangle x1 y1 x2 y2 (the kit's guard ring
# procedure; m1 on its two vertical sides only: with m1 on all four its corner mcons come too close)
proc pring {x1 y1 x2 y2} {
    boxc [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 0 0
    set gw [expr {abs($x2 - $x1)}]; set gh [expr {abs($y2 - $y1)}]
    set p [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub \
        guard_sub_type psub viagb 0 viagt 0 viagl 100 viagr 100 full_metal 1}]
    sky130::guard_ring $gw $gh $p
}

# ---------------------------------------------------------------- devices
# D(name,key): the device's centre, size and terminal geometry, in um
proc pitch {l nf} {
    if {$nf == 1} { return [expr {$l + 0.29}] }
    set he [expr {max($l / 2.0, 0.095)}]
    return [expr {2 * ($he + 0.145)}]
}
# move a just-placed instance (its bounding box is the box) so that the box's centre is on (cx, cy)
proc placeat {name cx cy} {
    set bb [box values]
    set dx [expr {round($cx * 200 - ([lindex $bb 0] + [lindex $bb 2]) / 2.0)}]
    set dy [expr {round($cy * 200 - ([lindex $bb 1] + [lindex $bb 3]) / 2.0)}]
    if {$dx != 0 || $dy != 0} {
        select cell $name
        if {$dx > 0} { move e [expr {$dx * 0.005}]um } elseif {$dx < 0} { move w [expr {-$dx * 0.005}]um }
        if {$dy > 0} { move n [expr {$dy * 0.005}]um } elseif {$dy < 0} { move s [expr {-$dy * 0.005}]um }
        select cell $name
        select clear
    }
}
# MOSFET with both gate contact rows, no guard ring, centred on (cx, cy); link -1/+1: the side (left/right)
# of the m1 link joining the top and bottom gate bars where the fingers alternate their contacts
proc mos {name model w l nf cx cy {link -1}} {
    global D
    set P [pitch $l $nf]
    set hw [expr {($nf * $P + 0.29) / 2.0}]
    if {$nf == 1} { set hw [expr {$l / 2.0 + 0.29}] }
    set hh [expr {$w / 2.0 + 0.44}]
    box values [sn [expr {$cx - $hw}]]um [sn [expr {$cy - $hh}]]um [sn [expr {$cx - $hw}]]um [sn [expr {$cy - $hh}]]um
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 topc 1 botc 1
    placeat $name $cx $cy
    set bb [box values]
    set ax [expr {([lindex $bb 0] + [lindex $bb 2]) * 0.0025}]
    set ay [expr {([lindex $bb 1] + [lindex $bb 3]) * 0.0025}]
    set D($name,cx) $ax; set D($name,cy) $ay
    set D($name,w) $w; set D($name,l) $l; set D($name,nf) $nf; set D($name,P) $P
    set D($name,hw) $hw
    # gate contact rows: centre y of top and bottom pads
    set D($name,gt) [expr {$ay + $w / 2.0 + 0.275}]
    set D($name,gb) [expr {$ay - $w / 2.0 - 0.275}]
    # join the fingers' gate pads: one m1 bar a side (fingers with l < 0.26 alternate top and bottom
    # contacts, so both bars and a side link are drawn)
    set ph [expr {$l < 0.26 ? 0.145 : $l / 2.0 - 0.02}]
    set f0 [fx $name 0]; set f1 [fx $name [expr {$nf - 1}]]
    set x1 [expr {$f0 - $ph}]; set x2 [expr {$f1 + $ph}]
    if {$x2 - $x1 < 0.4} { set x1 [expr {$ax - 0.2}]; set x2 [expr {$ax + 0.2}] }
    if {$nf > 1 && $l < 0.26} {
        if {$link < 0} {
            set lx1 [expr {$ax - $hw - 0.42}]; set lx2 [expr {$ax - $hw - 0.2}]
            set x1 $lx1
        } else {
            set lx1 [expr {$ax + $hw + 0.2}]; set lx2 [expr {$ax + $hw + 0.42}]
            set x2 $lx2
        }
        rect metal1 $lx1 [expr {$D($name,gb) - 0.115}] $lx2 [expr {$D($name,gt) + 0.115}]
    }
    rect metal1 $x1 [expr {$D($name,gt) - 0.115}] $x2 [expr {$D($name,gt) + 0.115}]
    rect metal1 $x1 [expr {$D($name,gb) - 0.115}] $x2 [expr {$D($name,gb) + 0.115}]
}
# x of S/D stripe i (0 .. nf) and of finger j (0 .. nf-1)
proc sx {name i} {
    global D
    if {$D($name,nf) == 1} { return [expr {$D($name,cx) + ($i - 0.5) * ($D($name,l) + 0.29)}] }
    return [expr {$D($name,cx) + ($i - $D($name,nf) / 2.0) * $D($name,P)}]
}
proc fx {name j} {
    global D
    if {$D($name,nf) == 1} { return $D($name,cx) }
    return [expr {$D($name,cx) + ($j - ($D($name,nf) - 1) / 2.0) * $D($name,P)}]
}
# via1 on every stripe of a parity (0: even stripes, 1: odd stripes) at y offset dy from the centre,
# and an m2 track joining them; returns the track's y
proc sdtrack {name par dy args} {
    global D
    set y [expr {$D($name,cy) + $dy}]
    set xs $args
    for {set i $par} {$i <= $D($name,nf)} {incr i 2} { lappend xs [sx $name $i]; v1 [sx $name $i] $y }
    set xs [lsort -real $xs]
    h2 $y [lindex $xs 0] [lindex $xs end]
    return $y
}
# resistor (kit generator, vertical), centred on (cx, cy); the m1 pad of each end spans l/2 - 0.055 ..
# l/2 + 2.05 from the centre
proc res {name model w l cx cy} {
    global D
    set hh [expr {$l / 2.0 + 2.08}]
    box values [sn [expr {$cx - $w / 2.0}]]um [sn [expr {$cy - $hh}]]um [sn [expr {$cx - $w / 2.0}]]um [sn [expr {$cy - $hh}]]um
    magic::gencell sky130::$model $name w $w l $l guard 0
    placeat $name $cx $cy
    set bb [box values]
    set ax [expr {([lindex $bb 0] + [lindex $bb 2]) * 0.0025}]
    set ay [expr {([lindex $bb 1] + [lindex $bb 3]) * 0.0025}]
    set D($name,cx) $ax; set D($name,cy) $ay
}
# MIM capacitor cap_mim_m3_1 with its capm centred on (cx, cy): top plate m4 over the capm, bottom plate
# m3 reaching 0.2 um beyond the capm on three sides and 1.66 um on the right, where an m4 strip on via3
# (x from 1.16 to 1.64 um beyond the capm) also reaches it
proc mim {name w l cx cy} {
    global D
    box values [sn [expr {$cx - $w / 2.0 - 0.2}]]um [sn [expr {$cy - $l / 2.0 - 0.2}]]um \
        [sn [expr {$cx - $w / 2.0 - 0.2}]]um [sn [expr {$cy - $l / 2.0 - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set bb [box values]
    set D($name,cx) [expr {[lindex $bb 0] * 0.005 + 0.2 + $w / 2.0}]
    set D($name,cy) [expr {([lindex $bb 1] + [lindex $bb 3]) * 0.0025}]
}

# ---------------------------------------------------------------- buffer slice
# One CML-to-CMOS buffer at (ox, 0), 20 um pitch: input pair and tail inside a p-tap ring with the load
# resistors either side (symmetric about the slice's centre line x = ox + 9.4), the coupling MIM CC and the
# self-bias resistor RF below, and the inverter chain with its rails along the bottom; the output (ph, and
# the tap's t for slice a) leaves straight down on m3 to the bottom edge. Returns the gate points (x y) of
# MIP, MIN, MT (ib) and MX (enb), where the drops from the bus land.
proc slice {s ox outname tapname} {
    global D
    set X [expr {$ox}]
    # --- inverter band: NMOS row at y 3.6, PMOS row at y 8.6, rails vss (y 0.5) and vdd (y 11.8)
    set yn 3.6; set yp 8.6
    mos MX$s  sky130_fd_pr__nfet_01v8     0.42  0.15 1 [expr {$X + 1.2}]  $yn
    mos MN1$s sky130_fd_pr__nfet_01v8     2.65  0.15 2 [expr {$X + 3.8}]  $yn
    mos MP1$s sky130_fd_pr__pfet_01v8     3.5   0.15 2 [expr {$X + 3.8}]  $yp
    mos MN2$s sky130_fd_pr__nfet_01v8_lvt 1     0.15 2 [expr {$X + 6.8}]  $yn
    mos MP2$s sky130_fd_pr__pfet_01v8     2     0.15 2 [expr {$X + 6.8}]  $yp
    mos MN3$s sky130_fd_pr__nfet_01v8_lvt 3.3   0.15 2 [expr {$X + 10.0}] $yn
    mos MP3$s sky130_fd_pr__pfet_01v8     4     0.15 4 [expr {$X + 10.0}] $yp
    mos MN4$s sky130_fd_pr__nfet_01v8_lvt 1     0.15 1 [expr {$X + 13.4}] $yn
    mos MP4$s sky130_fd_pr__pfet_01v8     2     0.15 1 [expr {$X + 13.4}] $yp
    rect nwell [expr {$X + 2.3}] 6.2 [expr {$X + 14.5}] 12.6
    tapstrip p [expr {$X + 0.4}] [expr {$X + 18.6}] 0.5
    tapstrip n [expr {$X + 2.7}] [expr {$X + 14.1}] 11.8
    foreach xx {0.8 2.8 4.8 6.8 8.8 10.8 12.8 14.8 16.8 18.4} { v1 [expr {$X + $xx}] 0.5 }
    foreach xx {3.0 5.0 7.0 9.0 11.0 13.0 13.9} { v1 [expr {$X + $xx}] 11.8 }
    # sources to the rails (NMOS down, PMOS up), one m2 strap a source stripe
    foreach {n par dy} {MN1 0 -0.9 MN2 0 -0.25 MN3 0 -0.9 MN4 0 -0.25 MX 0 0} {
        for {set i $par} {$i <= $D($n$s,nf)} {incr i 2} {
            set xs [sx $n$s $i]; set y [expr {$yn + $dy}]
            if {$n eq "MX"} { v1v $xs $y } else { v1 $xs $y }; v2w $xs 0.5 $y 0.26
        }
    }
    foreach {n par dy} {MP1 0 0.9 MP2 0 0.5 MP3 1 0.9 MP4 0 0.5} {
        for {set i $par} {$i <= $D($n$s,nf)} {incr i 2} {
            set xs [sx $n$s $i]; set y [expr {$yp + $dy}]
            v1 $xs $y; v2w $xs $y 11.8 0.26
        }
    }
    # drains: one m2 strap from the NMOS drain to the PMOS drain (MP3's drains joined by a track first)
    foreach {nn pp dn dp xd} {MN1 MP1 0.9 -0.9 3.8 MN2 MP2 0.25 -0.5 6.8 MN3 MP3 0.9 -0.9 10.0} {
        v1 [expr {$X + $xd}] [expr {$yn + $dn}]
        v1 [expr {$X + $xd}] [expr {$yp + $dp}]
        v2w [expr {$X + $xd}] [expr {$yn + $dn}] [expr {$yp + $dp}] 0.26
    }
    sdtrack MP3$s 0 -0.9
    set xt [sx MN4$s 1]
    v1 $xt [expr {$yn + 0.25}]; v1 $xt [expr {$yp - 0.5}]; v2w $xt [expr {$yn + 0.25}] [expr {$yp - 0.5}] 0.26
    # MX: drain to x (m2 up to y 6.05)
    set xx [sx MX$s 1]
    v1v $xx $yn; v2w $xx $yn 6.05 0.26
    # gates of the inverters: an m1 strap from the NMOS top bar to the PMOS bottom bar
    foreach {nn pp xg} {MN1 MP1 3.35 MN2 MP2 6.35 MN3 MP3 9.55} {
        rect metal1 [expr {$X + $xg - 0.18}] $D($nn$s,gt) [expr {$X + $xg + 0.18}] $D($pp$s,gb)
    }
    rect metal1 [expr {$X + 13.4 - 0.145}] $D(MN4$s,gt) [expr {$X + 13.4 + 0.145}] $D(MP4$s,gb)
    rect metal1 [expr {$X + 12.6}] [expr {6.05 - 0.13}] [expr {$X + 13.4}] [expr {6.05 + 0.13}]
    # stage links on m2 at y 6.05: x -> inv1, y -> inv2, z -> inv3, ph -> tap
    foreach {xa xb} {1.42 3.35 3.8 6.35 6.8 9.55 10.0 12.75} {
        v1 [expr {$X + $xb}] 6.05
        h2 6.05 [expr {$X + $xa}] [expr {$X + $xb}]
    }
    # enb: MX top pad, m1 stub to x 0.4, up on m3
    rect metal1 [expr {$X + 0.27}] [expr {$D(MX$s,gt) - 0.13}] [expr {$X + 1.345}] [expr {$D(MX$s,gt) + 0.13}]
    v12 [expr {$X + 0.4}] $D(MX$s,gt)
    # outputs: ph (and the tap's t on slice a) straight down on m3 to the bottom edge
    v2 [expr {$X + 10.0}] 5.2; v3w [expr {$X + 10.0}] 0.0 5.2
    lbl $outname metal3 [expr {$X + 10.0}] 0.1
    # t (the tap's output) is routed alike in every slice, down to the bottom edge and up to where CD sits,
    # so that every slice's x and ph see the same neighbour: on slice a the lower end is the fbclk pin and
    # there is no CD at the upper end; on b, c, d the lower end is a stub and CD is the load
    v2 $xt 5.2
    v3w $xt 0.0 16.0
    v3 $xt 16.0
    h4 16.0 $xt [expr {$X + 15.5}]
    v4w [expr {$X + 15.5}] 16.0 18.5
    if {$tapname ne ""} { lbl $tapname metal3 $xt 0.1 }
    # --- middle band: CC (x at its m3 bottom plate, o on its m4 top plate), RF, CD
    # (no m3 may come within 1.34 um of a capm unless it is that MIM's own plate, so x reaches CC's
    # bottom plate through the plate's m4 strip on its right edge)
    mim CC$s 8 8 [expr {$X + 6.0}] 18.8
    res RF$s sky130_fd_pr__res_xhigh_po_0p35 0.35 8.75 [expr {$X + 12.3}] 19.55
    # x: MX drain up on m3 at x 1.42, along y 13.1 to x 11.4, up on m4 into CC's bottom-plate strip
    v2 $xx 6.05; v3w $xx 6.05 13.1
    h3 13.1 $xx [expr {$X + 11.4}]
    v3 [expr {$X + 11.4}] 13.1; v4w [expr {$X + 11.4}] 13.1 16.0 0.4
    # RF's top pad to x, on m4 into the same strip
    v123 [expr {$X + 12.3}] 24.5
    v4w [expr {$X + 12.3}] 20.0 24.5 0.4; h4 20.0 [expr {$X + 11.4}] [expr {$X + 12.3}] 0.4
    # y: from the inv1 -> inv2 link up on m3 at x 5, along y 12.4 to RF's bottom pad
    v2 [expr {$X + 5.0}] 6.05; v3w [expr {$X + 5.0}] 6.05 12.4
    h3 12.4 [expr {$X + 5.0}] [expr {$X + 12.3}]
    v3w [expr {$X + 12.3}] 12.4 14.2
    v12 [expr {$X + 12.3}] 14.2
    if {$tapname eq ""} {
        mim CD$s 3.5 3.5 [expr {$X + 15.5}] 19.45
        # CD's bottom plate to vss: the slice's vss strap at x 18.3 runs into it
    }
    # --- top band: tail MT and input pair MIP/MIN in a p-tap ring, loads RLP/RLN either side
    # MT 8 fingers of 3.75/0.5 (3 x MIB): its centre sits 0.4 um up so that both gate rows clear the ring
    # and the pair
    set yt 29.6
    mos MT$s  sky130_fd_pr__nfet_01v8 3.75 0.5 8 [expr {$X + 9.4}] $yt
    mos MIP$s sky130_fd_pr__nfet_01v8 2   0.15 2 [expr {$X + 7.6}] 33.6 -1
    mos MIN$s sky130_fd_pr__nfet_01v8 2   0.15 2 [expr {$X + 11.2}] 33.6 1
    res RLP$s sky130_fd_pr__res_high_po_1p41 1.41 11.02 [expr {$X + 1.6}] 34.2
    res RLN$s sky130_fd_pr__res_high_po_1p41 1.41 11.02 [expr {$X + 17.2}] 34.2
    pring [expr {$X + 5.5}] 27.0 [expr {$X + 13.3}] 35.6
    # MT: sources to the ring and the vss strap, drains (cs) up to the pair's sources
    sdtrack MT$s 0 -0.6 [expr {$X + 5.5}] [expr {$X + 18.3}]
    v1 [expr {$X + 5.5}] [expr {$yt - 0.6}]; v1 [expr {$X + 13.3}] [expr {$yt - 0.6}]
    sdtrack MT$s 1 0.6
    sdtrack MIP$s 0 -0.75 [expr {$X + 11.68}]
    sdtrack MIN$s 0 -0.75
    v2w [expr {$X + 8.61}] [expr {$yt + 0.6}] 32.85 0.26
    # vss strap (m3) from the bottom rail to the MT source track, through CD's bottom plate
    v2 [expr {$X + 18.3}] 0.5; v2 [expr {$X + 18.3}] [expr {$yt - 0.6}]
    v3w [expr {$X + 18.3}] 0.5 [expr {$yt - 0.6}]
    # o: MIP drain -> m2 -> m4 at x 5.0 -> RLP bottom pad and CC top plate
    v1 [expr {$X + 7.6}] 34.35; h2 34.35 [expr {$X + 5.0}] [expr {$X + 7.6}]; v23 [expr {$X + 5.0}] 34.35
    h4 34.35 [expr {$X + 3.0}] [expr {$X + 5.0}]
    v4w [expr {$X + 3.0}] 20.0 34.35
    v123 [expr {$X + 1.6}] 27.7; h4 27.7 [expr {$X + 1.6}] [expr {$X + 3.0}]
    # od: MIN drain -> m2 -> m4 at x 13.8 -> RLN bottom pad
    v1 [expr {$X + 11.2}] 34.35; h2 34.35 [expr {$X + 11.2}] [expr {$X + 13.8}]; v23 [expr {$X + 13.8}] 34.35
    h4 34.35 [expr {$X + 13.8}] [expr {$X + 15.8}]
    v4w [expr {$X + 15.8}] 27.7 34.35
    v123 [expr {$X + 17.2}] 27.7; h4 27.7 [expr {$X + 15.8}] [expr {$X + 17.2}]
    # loads' top pads to the vdd rail (m2, y 41.7)
    v1 [expr {$X + 1.6}] 41.5; v1 [expr {$X + 17.2}] 41.5
    # gate vias for the drops: MIP and MIN top bars, MT top bar (ib)
    v12 [expr {$X + 7.6}] $D(MIP$s,gt)
    v12 [expr {$X + 11.2}] $D(MIN$s,gt)
    v12 [expr {$X + 9.4}] $D(MT$s,gt)
    return [list [expr {$X + 7.6}] $D(MIP$s,gt) [expr {$X + 11.2}] $D(MIN$s,gt) \
        [expr {$X + 9.4}] $D(MT$s,gt) [expr {$X + 0.4}] $D(MX$s,gt)]
}

# ---------------------------------------------------------------- latch
# One CML latch, drawn at distance u from the block's axis (x = AX + sg * u): sg = -1 for the master
# (left half), +1 for the slave (its mirror image). Rows, bottom to top: tail (MTM/MTS), clock pair as
# D A B B A D (A = the clock device of the tracking side, B = of the holding side, each half of the
# schematic's device, D dummies), data pair and hold pair as D A B B A C E E C D, load resistors.
# q/qb and the two data inputs leave on m3 columns to the bus; the tail's gate to the ib track.
# nm: {tail A B MDa MDb MHc MHe R1 R2} names; nets: q qb (own), da db (data in: A's and B's gate nets).
# Device rows sit UOFF further out than their nominal u; the bus columns and their shields (uc) do not.
set AX 39.6
set UOFF 1.6
proc ux {sg u} { global AX UOFF; return [expr {$AX + $sg * ($u + $UOFF)}] }
proc uc {sg u} { global AX; return [expr {$AX + $sg * $u}] }
proc latch {sg nm q qb da db} {
    global D
    lassign $nm T A B MA MB HC HE R1 R2
    set lk [expr {-$sg}]
    set yT 51.6; set yc 58.2; set yd 64.6
    # tail: W 60 as 12 fingers of 5/0.5
    mos $T sky130_fd_pr__nfet_01v8 5 0.5 12 [ux $sg 10.0] $yT
    # clock pair, common centroid
    set k 0
    foreach {n u} [list ${A}_d1 4.0 ${A}_1 6.4 ${B}_1 8.8 ${B}_2 11.2 ${A}_2 13.6 ${A}_d2 16.0] {
        mos $n sky130_fd_pr__nfet_01v8 3 0.15 2 [ux $sg $u] $yc $lk
    }
    # data and hold pairs, common centroid each
    foreach {n u} [list ${MA}_d1 2.75 ${MA}_1 4.25 ${MB}_1 5.75 ${MB}_2 7.25 ${MA}_2 8.75 \
                        ${HC}_1 10.25 ${HE}_1 11.75 ${HE}_2 13.25 ${HC}_2 14.75 ${HC}_d2 16.25] {
        mos $n sky130_fd_pr__nfet_01v8 4 0.15 1 [ux $sg $u] $yd
    }
    res $R1 sky130_fd_pr__res_high_po_1p41 1.41 3.4 [ux $sg 7.5] 72.4
    res $R2 sky130_fd_pr__res_high_po_1p41 1.41 3.4 [ux $sg 11.5] 72.4
    pring [ux $sg 17.4] 48.3 [ux $sg 1.8] 77.0
    # dummies: an m1 plate over each, out to the ring's side
    foreach {n u side} [list ${A}_d1 4.0 1.8 ${A}_d2 16.0 17.4 ${MA}_d1 2.75 1.8 ${HC}_d2 16.25 17.4] {
        set hw [expr {$D($n,hw) + ($D($n,nf) > 1 ? 0.42 : 0)}]
        rect metal1 [ux $sg [expr {$u - $hw}]] [expr {$D($n,gb) - 0.115}] \
            [ux $sg [expr {$u + $hw}]] [expr {$D($n,gt) + 0.115}]
        rect metal1 [ux $sg $u] [expr {$D($n,cy) - 0.3}] [ux $sg $side] [expr {$D($n,cy) + 0.3}]
    }
    # tail: sources to the ring (and on to the block's vss strap), drains (tm) up on m3 at u 13
    set ys [sdtrack $T 0 -1.0 [uc $sg 40.3] [ux $sg 1.8]]
    v1 [ux $sg 1.8] $ys; v1 [ux $sg 17.4] $ys
    sdtrack $T 1 1.0
    sdtrack ${A}_1 0 -1.0; sdtrack ${A}_2 0 -1.0; sdtrack ${B}_1 0 -1.0; sdtrack ${B}_2 0 -1.0
    h2 [expr {$yc - 1.0}] [ux $sg 5.92] [ux $sg 14.08]
    v2 [ux $sg 13.0] [expr {$yT + 1.0}]; v2 [ux $sg 13.0] [expr {$yc - 1.0}]
    v3w [ux $sg 13.0] [expr {$yT + 1.0}] [expr {$yc - 1.0}]
    # clock pair drains: A -> a (track yc), B -> h (track yc + 1)
    v1 [ux $sg 6.4] $yc; v1 [ux $sg 13.6] $yc; h2 $yc [ux $sg 6.4] [ux $sg 13.6]
    v1 [ux $sg 8.8] [expr {$yc + 1.0}]; v1 [ux $sg 11.2] [expr {$yc + 1.0}]
    h2 [expr {$yc + 1.0}] [ux $sg 8.8] [ux $sg 11.2]
    # clock gates: A on its top bars, B on its bottom bars
    foreach u {6.4 13.6} { v1 [ux $sg $u] $D(${A}_1,gt) }
    h2 $D(${A}_1,gt) [ux $sg 6.4] [ux $sg 13.6]
    foreach u {8.8 11.2} { v1 [ux $sg $u] $D(${B}_1,gb) }
    h2 $D(${B}_1,gb) [ux $sg 8.8] [ux $sg 11.2]
    # data/hold row: S (inner stripe) on yd, qb drains on yd-1, q drains on yd+1 (q and qb alike: each
    # 1 um from the source track and 1.275 um from a gate track)
    set si [expr {$sg < 0 ? 1 : 0}]; set di [expr {1 - $si}]
    set yq [expr {$yd + 1.0}]; set yqb [expr {$yd - 1.0}]
    foreach n [list ${MA}_1 ${MA}_2 ${MB}_1 ${MB}_2 ${HC}_1 ${HC}_2 ${HE}_1 ${HE}_2] {
        v1 [sx $n $si] $yd
    }
    h2 $yd [ux $sg 4.03] [ux $sg 8.53]
    h2 $yd [ux $sg 10.03] [ux $sg 14.53]
    foreach n [list ${MA}_1 ${MA}_2 ${HC}_1 ${HC}_2] { v1 [sx $n $di] $yqb }
    h2 $yqb [ux $sg 4.47] [uc $sg 21.8]
    foreach n [list ${MB}_1 ${MB}_2 ${HE}_1 ${HE}_2] { v1 [sx $n $di] $yq }
    h2 $yq [ux $sg 4.47] [uc $sg 21.8]
    # a and h between the rows on m3 (u 7.5 and 10.5)
    v2 [ux $sg 7.5] $yc; v2 [ux $sg 7.5] $yd; v3w [ux $sg 7.5] $yc $yd
    v2 [ux $sg 10.5] [expr {$yc + 1.0}]; v2 [ux $sg 10.5] $yd
    v3w [ux $sg 10.5] [expr {$yc + 1.0}] $yd
    # gates: data A (top bars) -> column u 0.8, data B (bottom bars) -> column u 1.6,
    # hold C (top bars) -> q column u 21.0, hold E (bottom bars) -> qb column u 21.8
    set gt $D(${MA}_1,gt); set gb $D(${MA}_1,gb)
    foreach n [list ${MA}_1 ${MA}_2 ${HC}_1 ${HC}_2] { v1 $D($n,cx) $gt }
    foreach n [list ${MB}_1 ${MB}_2 ${HE}_1 ${HE}_2] { v1 $D($n,cx) $gb }
    h2 $gt [uc $sg 0.8] [ux $sg 8.75]; h2 $gt [ux $sg 10.25] [uc $sg 21.8]
    h2 $gb [uc $sg 0.8] [ux $sg 8.75]; h2 $gb [ux $sg 10.25] [uc $sg 21.8]
    # loads: bottoms to q (track 69.4) and qb (track 70.2), tops to the vdd rail (75.3)
    v1 [ux $sg 7.5] 69.4; h2 69.4 [ux $sg 7.5] [uc $sg 21.8]
    v1 [ux $sg 11.5] 70.2; h2 70.2 [ux $sg 7.5] [uc $sg 21.8]
    v1 [ux $sg 7.5] 75.3; v1 [ux $sg 11.5] 75.3
    # columns down to the bus (tracks in TR): q and qb alike, the two data inputs alike, each from the
    # same top down to the lowest data track whichever track it joins, so that every latch net carries the
    # same length of column
    global TR
    # The pairs of columns have vss shields on both sides (u 2.4, 20.2, 22.6; the axis shield at u 0 is
    # drawn once for both latches), so that each column sees its complement on one side and a quiet line on
    # the other.
    foreach {u ytop ycol net} [list 21.0 69.4 70.2 $q 21.8 70.2 70.2 $qb 0.8 $gt $gt $da 1.6 $gb $gt $db] {
        v2 [uc $sg $u] $ytop; v2 [uc $sg $u] $TR($net); v3w [uc $sg $u] $TR(mq) $ycol
    }
    foreach {u yy} [list 21.0 $gt 21.0 $yq 21.8 $gb 21.8 $yqb] { v2 [uc $sg $u] $yy }
    foreach {u ycol} [list 2.4 $gt 20.2 70.2 22.6 70.2] { v2 [uc $sg $u] $TR(shield); v3w [uc $sg $u] $TR(sh1) $ycol }
    # tail gate (ib): top bar -> track -> column u 23.4, beyond the shield
    v1 [ux $sg 12.8] $D($T,gt); h2 $D($T,gt) [ux $sg 12.8] [uc $sg 23.4]
    v2 [uc $sg 23.4] $D($T,gt); v2 [uc $sg 23.4] $TR(ib); v3w [uc $sg 23.4] $TR(ib) $D($T,gt)
    # clock drops: A's gate track from u 12.5, B's from u 9.5, up to the clock tracks
    return [list [ux $sg 12.5] $D(${A}_1,gt) [ux $sg 9.5] $D(${B}_1,gb)]
}

# ---------------------------------------------------------------- the block
load divbuf
box values 0 0 0 0

# latch-output bus (m2 tracks, full width) between the slices and the latches
# Each data track has its complement on one side and a vss shield on the other; the bias lines (ib, enb) are
# kept off the data tracks (ib is a mirror gate: what couples into it moves every tail).
array set TR {ib 42.7 enb 43.4 sh1 44.1 mq 44.8 mqb 45.5 sh2 46.2 sq 46.9 sqb 47.6 shield 48.3}
foreach n {ib enb mq mqb sq sqb} { h2 $TR($n) -0.2 79.4 }
foreach n {sh1 sh2 shield} { h2 $TR($n) -1.1 80.3 }

# four slices: a (ph0, fbclk), c (ph180), b (ph90), d (ph270); inputs (MIP, MIN): a mq/mqb,
# c mqb/mq, b sq/sqb, d sqb/sq. Each slice's drops run from its gates to the top track (equal lengths).
foreach {s ox ph tp ip in} {a 0 ph0 fbclk mq mqb  c 20 ph180 {} mqb mq  b 40 ph90 {} sq sqb  d 60 ph270 {} sqb sq} {
    lassign [slice $s $ox $ph $tp] xp yp xn yn xi yi xe ye
    v3w $xp $yp $TR(sqb); v2 $xp $TR($ip)
    v3w $xn $yn $TR(sqb); v2 $xn $TR($in)
    v3w $xi $yi $TR(ib); v2 $xi $TR(ib)
    v3w $xe $ye $TR(enb); v2 $xe $TR(enb)
}
# slice rails: vss (y 0.5), vdd (11.8 and 41.7), with m3 straps between the slices and at both edges
h2 0.5 -1.2 80.4 1.0
h2 11.8 -2.4 81.6 1.0
h2 41.7 -2.4 81.6 1.0
foreach x {19.6 39.6 59.6} { v2 $x 11.8; v2 $x 41.7; v3w $x 11.8 41.7 0.5 }
# m4 shields between the slices and at both ends (on the vdd straps between, on the vss straps at the
# ends), beside the slices' o/od routes: every slice sees the same quiet line on each side, and no slice's o
# sees its neighbour's od (which is a quarter period away between c and b)
foreach x {-0.7 19.6 39.6 59.6 79.9} { v3 $x 22.2; v3 $x 41.2; v4w $x 22.2 41.2 0.6 }

# latches: master left, slave mirrored right
lassign [latch -1 {MTM MC1 MC2 MD1 MD2 MH1 MH2 RM1 RM2} mq mqb sqb sq] mA yA mB yB
lassign [latch 1 {MTS MC3 MC4 MD3 MD4 MH3 MH4 RS1 RS2} sq sqb mq mqb] sA ySA sB ySB
v2 $AX $TR(shield); v3w $AX $TR(sh1) $D(MD1_1,gt)
h2 75.3 -2.4 81.6 1.0

# clock tracks and the replica bias's vcb track, above the latches
set yck 77.6; set yckb 78.4; set yvcb 79.2
set yshc 76.8
h2 $yck [ux -1 14.6] [ux 1 9.5]
h2 $yckb [ux -1 9.5] [ux 1 14.6]
h2 $yvcb [ux -1 19.1] [ux 1 19.1]
# a vss shield below ck, so that ck and ckb each have the other on one side and a quiet track on the other
h2 $yshc [ux -1 19.1] [ux 1 19.1]
# drops to the clock pairs: master A (MC1) ck, master B (MC2) ckb, slave A (MC3) ckb, slave B (MC4) ck
foreach {x y yt} [list $mA $yA $yck $mB $yB $yckb $sA $ySA $yckb $sB $ySB $yck] {
    v2 $x $y; v2 $x $yt; v3w $x $y $yt
}
# AC couplings: XCP (inp -> ck) left of the axis, XCN (inn -> ckb) its mirror image
mim XCP 8.5 8.5 31.6 85.0
mim XCN 8.5 8.5 47.6 85.0
select cell XCN; sideways; move w 1.46um; select clear
# ck from XCP's bottom-plate strip (m4) down to its track; ckb likewise from XCN (strip now on its left)
set xsp [expr {31.6 + 4.25 + 1.4}]; set xsn [expr {47.6 - 4.25 - 1.4}]
foreach {x yt} [list $xsp $yck $xsn $yckb] {
    v4w $x 79.0 81.5 0.4; v3 $x 79.0; v2 $x $yt; v3w $x $yt 79.0
}
# inp / inn: top plates up on m4 to the top edge
v4w 31.6 84.0 100.6 0.8; v4w 47.6 84.0 100.6 0.8
lbl inp metal4 31.6 100.5
lbl inn metal4 47.6 100.5
# RBP / RBN: 0.35 x 32 each as four series 0.35 x 8 segments, outside the couplings, mirror images
foreach {sg} {-1 1} {
    set xs {}
    foreach u {14.6 16.1 17.6 19.1} { lappend xs [ux $sg $u] }
    set nm [expr {$sg < 0 ? "RBP" : "RBN"}]
    set i 0
    foreach x $xs { incr i; res ${nm}_$i sky130_fd_pr__res_high_po_0p35 0.35 8 $x 85.0 }
    lassign $xs x1 x2 x3 x4
    # seg1 top - seg2 top, seg2 bottom - seg3 bottom, seg3 top - seg4 top (m1)
    rect metal1 [expr {min($x1,$x2) - 0.125}] 89.6 [expr {max($x1,$x2) + 0.125}] 90.4
    rect metal1 [expr {min($x2,$x3) - 0.125}] 79.6 [expr {max($x2,$x3) + 0.125}] 80.4
    rect metal1 [expr {min($x3,$x4) - 0.125}] 89.6 [expr {max($x3,$x4) + 0.125}] 90.4
    # seg1 bottom to the clock node, seg4 bottom to vcb
    set yt [expr {$sg < 0 ? $yck : $yckb}]
    v12 $x1 80.3; v2 $x1 $yt; v3w $x1 $yt 80.3
    v1 $x4 $yvcb
}
# replica bias on the axis: RTOP (rt - vcb) and RBOT (vr - vss) between the couplings, MRC and MPR above
res RTOP sky130_fd_pr__res_high_po_0p35 0.35 10.8 38.9 86.0
res RBOT sky130_fd_pr__res_high_po_0p35 0.35 6.5 40.3 84.5
mos MRC sky130_fd_pr__nfet_01v8 2 0.15 1 40.3 93.5
mos MPR sky130_fd_pr__pfet_01v8 2 0.15 1 38.9 97.2
# a substrate tap beside MRC (latch-up: every n-diffusion within 15 um of a p-tap)
tapstrip p 41.3 42.3 93.5
v1 38.9 $yvcb
# RBOT bottom to vss: m1 down to the slave ring's top side, mcon onto its li
rect metal1 40.175 76.67 40.425 79.6
rect metal1 40.175 76.885 [expr {[ux 1 1.8] + 0.8}] 77.115
boxc [expr {[ux 1 1.8] + 0.5}] 77.0 0.17 0.17; paint mcon
v1 40.3 $yshc
# vr: RBOT top -> MRC source (left stripe)
v1 40.3 89.3; v2w 40.3 89.3 93.1 0.26; h2 93.1 [sx MRC 0] 40.3; v1 [sx MRC 0] 93.1
# vcb: track -> m2 up at x 39.6 -> MRC drain (right stripe) and gate (top bar)
v2w 39.6 $yvcb 93.9 0.26; h2 93.9 39.6 [sx MRC 1]; v1 [sx MRC 1] 93.9
v1 40.3 $D(MRC,gt); v2w 40.3 93.9 $D(MRC,gt) 0.26
# rt: RTOP top -> MPR drain (left stripe); MPR source (right stripe) -> vdd rail
v1 38.9 92.5; v2w 38.9 92.5 96.7 0.26; h2 96.7 [sx MPR 0] 38.9; v1 [sx MPR 0] 96.7
v1 [sx MPR 1] 97.7; v2w [sx MPR 1] 97.7 99.6 0.26
rect nwell 37.4 95.4 40.4 100.2
tapstrip n 37.9 39.9 99.6
foreach x {38.2 39.6} { v1 $x 99.6 }
h2 99.6 -2.4 81.6 0.6
# MPR gate (enb): top bar, m1 stub left, m2 to the enb column at x 12.0
rect metal1 38.1 [expr {$D(MPR,gt) - 0.13}] 38.9 [expr {$D(MPR,gt) + 0.13}]
v1 38.3 $D(MPR,gt); h2 $D(MPR,gt) 12.0 38.3

# enable logic and the ib diode, in the free area left of the master latch
mos MIB sky130_fd_pr__nfet_01v8 5 0.5 2 5.0 53.0
mos MEN sky130_fd_pr__nfet_01v8 1 0.15 1 8.0 54.0
mos MNE sky130_fd_pr__nfet_01v8 0.5 0.15 1 12.0 53.0
mos MPE sky130_fd_pr__pfet_01v8 1 0.15 1 12.0 58.0
# vss track (y 52): MIB sources, MEN source (via x 9.5), MNE source, p-tap strip; out to the vss strap
sdtrack MIB 0 -1.0 -0.7 12.22
v1v [sx MEN 1] 54.0; h2 54.0 [sx MEN 1] 9.5; v2w 9.5 52.0 54.0 0.26
v1v [sx MNE 1] 53.0; v2w [sx MNE 1] 52.0 53.0 0.26
tapstrip p 3.0 13.0 49.5
v1 3.4 49.5; v2w 3.4 49.5 52.0 0.26
# ib: MIB drain and gate, MEN drain, down to the ib track on m3 at x 3.0
v1 5.0 54.0; v1 5.0 $D(MIB,gt); v2w 5.0 54.0 $D(MIB,gt) 0.26
h2 54.0 3.0 [sx MEN 0]; v1v [sx MEN 0] 54.0
v2 3.0 54.0; v2 3.0 $TR(ib); v3w 3.0 $TR(ib) 54.0
lbl ib metal2 0.0 $TR(ib)
# en: the MNE/MPE gates (m1 strap), m1 stub to x 12.9, up on m3
rect metal1 11.855 $D(MNE,gt) 12.145 $D(MPE,gb)
rect metal1 12.0 55.37 13.03 55.63
v12 12.9 55.5; v3w 12.9 55.5 60.5
lbl en metal3 12.9 60.5
# enb: MNE and MPE drains (left stripes), MEN gate, the enb track and MPR's gate (m3 at x 12.0)
v1v [sx MNE 0] 53.0; v1 [sx MPE 0] 57.75; v2w [sx MNE 0] 53.0 57.75 0.26
v1 8.0 $D(MEN,gt); h2 $D(MEN,gt) 8.0 [sx MNE 0]
h2 56.0 [sx MNE 0] 12.0; v2 12.0 56.0; v2 12.0 $TR(enb); v2 12.0 $D(MPR,gt); v3w 12.0 $TR(enb) $D(MPR,gt)
# MPE source to vdd (rail y 59.8 out to the vdd strap), its well tap
v1 [sx MPE 1] 58.25; v2w [sx MPE 1] 58.25 59.8 0.26
rect nwell 10.9 56.4 13.4 60.4
tapstrip n 11.3 12.9 59.8
v1 11.6 59.8
h2 59.8 -2.4 12.5 0.6

# block edges: vss straps (x -0.7, 79.9) from the bottom rail to the latch tails, MIB and the bus shield,
# vdd straps (x -1.9, 81.1) joining every vdd rail
foreach x {-0.7 79.9} { v2 $x 0.5; v2 $x 50.6; foreach n {sh1 sh2 shield} { v2 $x $TR($n) }; v3w $x 0.5 52.0 0.8 }
v2 -0.7 52.0
foreach x {-1.9 81.1} { foreach y {11.8 41.7 75.3 99.6} { v2 $x $y }; v3w $x 11.8 99.6 0.8 }
v2 -1.9 59.8

# port and net labels
lbl vss metal2 40.0 0.5
lbl vdd metal3 -1.9 30.0
foreach n {mq mqb sq sqb} { lbl $n metal2 0.0 $TR($n) }
lbl ck metal2 30.0 $yck
lbl ckb metal2 49.0 $yckb
lbl vcb metal2 21.0 $yvcb

# ---------------------------------------------------------------- write
select top cell
# (the generators leave a fixed bounding box property on the top cell; the block's is its drawing's)
catch {property FIXED_BBOX {}}
# DIVBUF_DRC=1 in the environment writes Magic's own DRC listing beside the GDS (divbuf.drc.txt), for drawing
if {[info exists ::env(DIVBUF_DRC)]} {
    drc check; drc catchup
    puts "DRCCOUNT [drc listall count total]"
    set f [open divbuf.drc.txt w]
    foreach {why boxes} [drc listall why] { puts $f "$why :: [llength $boxes] :: [lrange $boxes 0 3]" }
    close $f
}
gds write divbuf
quit -noprompt
