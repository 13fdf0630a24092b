# Blolad core: couple, stage1, stage2 and bias, one cell and one GDS each, from the kit's Magic
# generators and straight straps, and the cell core that places the four and draws the wires
# between them. make layout runs it once a cell:
#   CELL=stage1 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Lengths in um, currents in mA.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc at {x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

# Kit contact procs: mcon, via1 to via4 (each adds its metals' enclosures).
proc via {kind x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$kind eq "mcon"} {sky130::mcon_draw vert} else {sky130::${kind}_draw}
}

# Vias from metal lo up to metal hi over one box, each metal drawn across it.
proc stack {x1 y1 x2 y2 lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {rect m$m $x1 $y1 $x2 $y2}
    for {set m $lo} {$m < $hi} {incr m} {via via$m $x1 $y1 $x2 $y2}
}

# Cuts that Magic writes in a via box (squares-grid border, size, gap of the kit's cifoutput),
# centred in the box.
proc cuts {kind x1 y1 x2 y2} {
    lassign [dict get {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2}
        via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}} $kind] b s g
    set p [expr {$s + $g}]
    set n 1
    foreach {a c} [list $x1 $x2 $y1 $y2] {
        set k [expr {int(floor(($c - $a - 2 * $b - $s) / $p + 1e-6)) + 1}]
        set n [expr {$n * max($k, 0)}]
    }
    return $n
}

# Port label on metal, in the order of the .subckt line.
proc pin {name index layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    label $name c $layer
    port make $index
}

# Magic stamps each structure with the time of writing: set those dates to 1970.
proc gds_dates {path} {
    set f [open $path rb]
    set d [read $f]
    close $f
    set zero [binary format S6 {70 1 1 0 0 0}]
    for {set i 0} {[binary scan $d @${i}Sucu n t] == 2 && $n > 0} {incr i $n} {
        if {$t == 1 || $t == 5} {
            set d [string replace $d [expr {$i + 16}] [expr {$i + 27}] $zero]
        }
    }
    set f [open $path wb]
    puts -nonewline $f $d
    close $f
}

# ---- gain stages

# nfet_01v8 fingers (w x l) in rows of abutted guard rings, lower left at (x, y), a dummy finger
# at each row end (gate and outer strip on vss); returns the rows' {width height}. Even S/D
# strips of the real fingers are drains (m2 strap, upper half), odd ones sources (lower half).
# Gate pads at both ends join m1 bands between the rows; each band hops to m2 before the end
# dummies and ends in a via stack to an m4 gate bus, so the drain straps, on their way to the m2
# drain bus (wd wide) beyond it, cross no gate metal below m4. Source straps and the rings' left
# sides join an m2 vss bus, 3.4 um wide.
proc fet {name units rows w l x y wd} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    # The generator puts the gate contacts at alternate ends below l = min_allc (0.26 um);
    # a finger pitch stretched by min_effl to 0.54 um holds contacts at both ends (poly.2, li.3).
    dict set p min_allc $l
    dict set p min_effl 0.245
    set pitch 0.54
    set rowh [expr {$w + 1.57}]
    set nfmax [expr {($units + $rows - 1) / $rows + 2}]
    set wmax [expr {$pitch * $nfmax + 1.14}]
    set xg0 [expr {$x + $wmax + 0.4}]
    set xg1 [expr {$xg0 + 2.0}]
    set xd0 [expr {$xg1 + 0.4}]
    set xd1 [expr {$xd0 + $wd}]
    set dy [expr {$w / 2.0 + 0.1}]
    for {set r 0} {$r < $rows} {incr r} {
        set nf [expr {$units / $rows + ($r < $units % $rows ? 1 : 0)}]
        lappend nfs $nf
        dict set p nf [expr {$nf + 2}]
        # a wider row leaves the shared ring side's contacts to the row above (licon.2)
        dict set p gtc [expr {$r + 1 == $units % $rows ? 0 : 1}]
        set yr [expr {$y + $r * $rowh}]
        at $x $yr
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_r$r {*}$p
        set yd [expr {$yr + 0.785}]
        for {set j 0} {$j <= $nf + 2} {incr j} {
            set cx [expr {$x + 0.57 + $pitch * $j}]
            if {$j > 0 && $j <= $nf + 1 && ($j - 1) % 2 == 0} {
                via via1 [expr {$cx - 0.13}] [expr {$yd + $dy + 0.1}] [expr {$cx + 0.13}] [expr {$yd + $w - 0.1}]
            } else {
                via via1 [expr {$cx - 0.13}] [expr {$yd + 0.1}] [expr {$cx + 0.13}] [expr {$yd + $w - $dy - 0.1}]
            }
        }
        # dummies: both gate pads to their outer strip
        foreach j [list 0 [expr {$nf + 2}]] f [list 0.5 [expr {$nf + 1.5}]] {
            set sx [expr {$x + 0.57 + $pitch * $j}]
            set fx [expr {$x + 0.57 + $pitch * $f}]
            foreach yp [list [expr {$yd - 0.275}] [expr {$yd + $w + 0.275}]] {
                rect m1 [expr {min($sx, $fx) - 0.145}] [expr {$yp - 0.115}] [expr {max($sx, $fx) + 0.145}] [expr {$yp + 0.115}]
                rect m1 [expr {$sx - 0.145}] $yp [expr {$sx + 0.145}] [expr {$yd + $w / 2.0}]
            }
        }
        set xs1 [expr {$x + 0.57 + $pitch * ($nf + 2) + 0.2}]
        rect m2 [expr {$x + 0.91}] [expr {$yd + $dy}] $xd1 [expr {$yd + $w}]
        rect m2 [expr {$x - 3.2}] $yd $xs1 [expr {$yd + $w - $dy}]
        # ring to vss
        via mcon [expr {$x - 0.085}] [expr {$yd + 0.115}] [expr {$x + 0.085}] [expr {$yd + $w - 0.115}]
        rect m1 [expr {$x - 0.25}] [expr {$yd + 0.055}] [expr {$x + 0.25}] [expr {$yd + $w - 0.055}]
        via via1 [expr {$x - 0.13}] [expr {$yd + 0.165}] [expr {$x + 0.13}] [expr {$yd + $w - 0.165}]
    }
    for {set b 0} {$b <= $rows} {incr b} {
        set yb [expr {$y + $b * $rowh}]
        set nc [tcl::mathfunc::min {*}[lrange $nfs [expr {max($b - 1, 0)}] [expr {min($b, $rows - 1)}]]]
        set xe [expr {$x + 0.57 + $pitch * ($nc + 0.5) + 0.145}]
        rect m1 [expr {$x + 0.57 + 1.5 * $pitch - 0.145}] [expr {$yb - 0.625}] $xe [expr {$yb + 0.625}]
        # a longer row's last pads, beside the shorter row's end dummy
        foreach r [list [expr {$b - 1}] $b] s {-1 1} {
            if {$r < 0 || $r >= $rows || [lindex $nfs $r] == $nc} continue
            rect m1 [expr {$xe - 0.2}] [expr {$yb + $s * 0.395}] \
                [expr {$x + 0.57 + $pitch * ([lindex $nfs $r] + 0.5) + 0.145}] [expr {$yb + $s * 0.625}]
        }
        via via1 [expr {$xe - 2.145}] [expr {$yb - 0.58}] $xe [expr {$yb + 0.58}]
        rect m2 [expr {$xe - 2.145}] [expr {$yb - 0.58}] $xg1 [expr {$yb + 0.58}]
        via via2 [expr {$xg0 + 0.25}] [expr {$yb - 0.5}] [expr {$xg1 - 0.25}] [expr {$yb + 0.5}]
        via via3 [expr {$xg0 + 0.3}] [expr {$yb - 0.5}] [expr {$xg1 - 0.3}] [expr {$yb + 0.5}]
    }
    set h [expr {$rows * $rowh}]
    rect m4 $xg0 [expr {$y - 0.625}] $xg1 [expr {$y + $h + 0.625}]
    rect m2 [expr {$x - 3.2}] [expr {$y - 3.2}] [expr {$x + 0.2}] [expr {$y + $h}]
    # for gate_r: last band's reach and its cuts
    set ::rg(band) [expr {$pitch * [tcl::mathfunc::min {*}$nfs]}]
    set ::rg(hop) [expr {$xg0 + 1.0 - $xe}]
    set ::rg(n1) [cuts via1 [expr {$xe - 2.145}] [expr {$yb - 0.58}] $xe [expr {$yb + 0.58}]]
    set ::rg(n2) [cuts via2 [expr {$xg0 + 0.25}] [expr {$yb - 0.5}] [expr {$xg1 - 0.25}] [expr {$yb + 0.5}]]
    set ::rg(n3) [cuts via3 [expr {$xg0 + 0.3}] [expr {$yb - 0.5}] [expr {$xg1 - 0.3}] [expr {$yb + 0.5}]]
    return [list $wmax $h]
}

# res_high_po_5p73 leg of length l in its guard ring, lower left at (x, y), with m1 across its
# width on both heads, so that abutted legs share two bars; returns its {width height}.
proc leg {name l x y} {
    set p [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
    dict set p l $l
    at $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 $name {*}$p
    set h [expr {$l + 5.29}]
    rect m1 $x [expr {$y + 0.625}] [expr {$x + 6.86}] [expr {$y + 2.67}]
    rect m1 $x [expr {$y + $h - 2.67}] [expr {$x + 6.86}] [expr {$y + $h - 0.625}]
    return [list 6.86 $h]
}

# cap_mim_m3_1 of w x l, lower left at (x, y): m3 bottom plate, m4 top plate 0.395 inside.
proc mim {name w l x y} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    at $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
}

# Gate resistance of a fet (units fingers in rows, gate bus of height hb fed at yf above its
# bottom) from the drawn geometry (the model has none), with the kit's extraction values: poly
# 48.2 ohm/sq, licon on poly 152 ohm, mcon 9.3, via1 4.5, via2 and via3 3.41 a cut, m1 and m2
# 0.125, m4 0.047 ohm/sq. A finger fed at both ends gives Rsh*w/(12 l) of poly and half of one
# end's feed: contact and the poly neck between diffusion and contact (0.11 um at width l, then
# the pad's 0.08 um at 0.33 um: 47 ohm at l = 0.15). Each m1 band (1.25 um) gives Rsh*L/(3 w)
# over the fingers it feeds, then its m2 hop (1.16 um) and via cuts; the rows' bands in parallel.
# The m4 bus (2 um): Rsh*a/(3 w) each side of the feed, in parallel.
proc gate_r {units rows w l hb yf} {
    set neck [expr {48.2 * (0.11 / $l + 0.08 / 0.33)}]
    set rfinger [expr {48.2 * $w / (12.0 * $l) + (152.0 + 9.3 + $neck) / 2.0}]
    set rband [expr {0.125 * $::rg(band) / (3.0 * 1.25) + 0.125 * $::rg(hop) / 1.16 \
        + 4.5 / $::rg(n1) + 3.41 / $::rg(n2) + 3.41 / $::rg(n3)}]
    set ra [expr {0.047 * $yf / 6.0}]
    set rb [expr {0.047 * ($hb - $yf) / 6.0}]
    expr {$rfinger / $units + $rband / ($rows + 1) + $ra * $rb / ($ra + $rb)}
}

proc draw_stage1 {} {
    set m1_units 207     ;# M1 fingers, 2 x 0.15 um
    set m1_rows 9        ;# 23 fingers a row, a dummy at each end
    set m1_w 2.0
    set m1_l 0.15
    set wd 3.0           ;# d1 bus, 5.6 mA at ff_cold
    set rl1_legs 4       ;# RL1 legs, 1.35 mA each
    set rl1_l 11.3       ;# RL1 leg length, 5.73 um wide
    set cf_w 9.5         ;# CF, square
    set cl1_w 3.0        ;# CL1, square; the off low-band branch is the rest of d1's load

    # M1: gate bus g1m (m4), drain bus d1 (m2), vss bus (m2)
    lassign [fet M1 $m1_units $m1_rows $m1_w $m1_l 0 0 $wd] wm hm
    set xg0 [expr {$wm + 0.4}]
    set xg1 [expr {$wm + 2.4}]
    set xd0 [expr {$wm + 2.8}]
    set xd1 [expr {$xd0 + $wd}]

    # CL1 (top plate d1, bottom plate vss) right of M1; CF (top g1, bottom d1) above it
    set xc [expr {$xd1 + 1.5}]       ;# d1 stack m3 1.34 um from capm (capm.11)
    set ycl -1.4
    mim CL1 $cl1_w $cl1_w $xc $ycl
    set ycf [expr {$ycl + $cl1_w + 0.4 + 1.2}]
    mim CF $cf_w $cf_w $xc $ycf
    set ycft [expr {$ycf + $cf_w + 0.4}]
    # vss bar under M1 and CL1, up to CL1's bottom plate outside its capm (capm.8)
    rect m2 -3.2 -3.2 [expr {$xc + 10.0}] -1.6
    rect m3 [expr {$xc + 1.0}] -3.2 [expr {$xc + 9.0}] [expr {$ycl + 0.1}]
    via via2 [expr {$xc + 1.1}] -3.0 [expr {$xc + 8.9}] -1.8
    # d1 to CL1's top plate: via2, via3, m4
    set yq [expr {$ycl + $cl1_w / 2.0}]
    via via2 [expr {$xd0 + 0.15}] [expr {$yq - 1.0}] [expr {$xd1 - 0.15}] [expr {$yq + 1.0}]
    via via3 [expr {$xd0 + 0.2}] [expr {$yq - 1.0}] [expr {$xd1 - 0.2}] [expr {$yq + 1.0}]
    rect m4 [expr {$xd0 + 0.1}] [expr {$yq - 1.0}] [expr {$xc + 2.0}] [expr {$yq + 1.0}]
    # d1 to CF's bottom plate: via2, m3
    via via2 [expr {$xd0 + 0.15}] [expr {$ycf + 1.0}] [expr {$xd1 - 0.15}] [expr {$ycft - 1.0}]
    rect m3 [expr {$xd0 + 0.1}] $ycf [expr {$xc + 0.1}] $ycft
    # CF's top plate: m4 landing over the d1 bus, short of the gate bus, up to an m5 pad (g1)
    set ygf [expr {$ycf + 2.0}]
    rect m4 [expr {$xd0 + 0.1}] $ygf [expr {$xc + 2.0}] [expr {$ygf + 2.0}]
    rect m5 [expr {$xd0 + 0.28}] [expr {$ygf - 0.12}] [expr {$xd0 + 4.12}] [expr {$ygf + 2.12}]
    via via4 [expr {$xd0 + 0.4}] $ygf [expr {$xd0 + 4.0}] [expr {$ygf + 2.0}]

    # RL1: legs from vdd (top heads) to d1 (bottom heads), above M1 and CF
    set yr [expr {max($hm + 0.625, $ycft) + 1.5}]
    set xr -2.0
    for {set i 0} {$i < $rl1_legs} {incr i} {
        lassign [leg RL1_$i $rl1_l [expr {$xr + $i * 6.86}] $yr] wl hl
    }
    rect m2 $xd0 1.0 $xd1 [expr {$yr + 2.6}]
    via via1 [expr {$xd0 + 0.1}] [expr {$yr + 0.8}] [expr {$xd1 - 0.1}] [expr {$yr + 2.45}]

    # ports, in the order of the .subckt line
    set ym [expr {$hm / 2.0}]
    pin g1 1 m5 [expr {$xd0 + 0.4}] $ygf [expr {$xd0 + 4.0}] [expr {$ygf + 2.0}]
    pin g1m 2 m4 $xg0 [expr {$ym - 1.0}] $xg1 [expr {$ym + 1.0}]
    pin d1 3 m2 $xd0 [expr {$ym - 1.0}] $xd1 [expr {$ym + 1.0}]
    pin vdd 4 m1 [expr {$xr + 1.0}] [expr {$yr + $hl - 2.5}] [expr {$xr + 5.0}] [expr {$yr + $hl - 0.8}]
    pin vss 5 m2 -3.0 [expr {$ym - 1.0}] 0.0 [expr {$ym + 1.0}]

    # the gate bus is fed where the core joins g1 to it
    set yf [expr {$ygf + 1.0 + 0.625}]
    puts [format "stage1: M1 Rg = %.2f ohm (fingers, neck, bands, bus fed at the g1 landing)" \
        [gate_r $m1_units $m1_rows $m1_w $m1_l [expr {$hm + 1.25}] $yf]]
    foreach k {xg0 xg1 xd0 xd1 hm ygf yr hl xr ycl cl1_w cf_w} {set ::s1($k) [set $k]}
    set ::s1(legs) $rl1_legs
    set ::s1(xc) $xc
    set ::s1(via_d1) [cuts via1 [expr {$xd0 + 0.1}] [expr {$yr + 0.8}] [expr {$xd1 - 0.1}] [expr {$yr + 2.45}]]
}

proc draw_stage2 {} {
    set m2_units 169     ;# M2 fingers, 2 x 0.15 um, the unit and orientation of M1
    set m2_rows 8        ;# 21 or 22 fingers a row, a dummy at each end
    set m2_w 2.0
    set m2_l 0.15
    set wd 4.0           ;# d2 bus, 7.0 mA at ff_cold
    set rl2_l 4.1        ;# RL2 leg length, 5.73 um wide; six legs, one line each below
    set cdec_w 25.0      ;# Cdec, square
    set rd_legs 2        ;# Rd, damping pk to vdd: legs above RL2, ~255 ohm
    set rd_l 7.7         ;# Rd leg length, 5.73 um wide

    # M2: gate bus g2 (m4), drain bus d2 (m2), vss bus (m2)
    lassign [fet M2 $m2_units $m2_rows $m2_w $m2_l 0 0 $wd] wm hm
    set xg0 [expr {$wm + 0.4}]
    set xg1 [expr {$wm + 2.4}]
    set xd0 [expr {$wm + 2.8}]
    set xd1 [expr {$xd0 + $wd}]

    # Cdec (top plate vdd, bottom plate vss) right of M2
    set xc [expr {$xd1 + 1.5}]
    set ycd -1.4
    mim Cdec $cdec_w $cdec_w $xc $ycd
    set ycdt [expr {$ycd + $cdec_w + 0.4}]
    # vss bar under M2 and Cdec, up to Cdec's bottom plate outside its capm (capm.8)
    rect m2 -3.2 -3.2 [expr {$xc + 10.0}] -1.6
    rect m3 [expr {$xc + 1.0}] -3.2 [expr {$xc + 9.0}] [expr {$ycd + 0.1}]
    via via2 [expr {$xc + 1.1}] -3.0 [expr {$xc + 8.9}] -1.8

    # RL2: legs from d2 (bottom heads) to pk (top heads), above M2
    set yr [expr {max($hm + 0.625, $ycdt) + 1.5}]
    set xr -2.0
    leg RL2a $rl2_l [expr {$xr + 0 * 6.86}] $yr
    leg RL2b $rl2_l [expr {$xr + 1 * 6.86}] $yr
    leg RL2c $rl2_l [expr {$xr + 2 * 6.86}] $yr
    leg RL2d $rl2_l [expr {$xr + 3 * 6.86}] $yr
    leg RL2e $rl2_l [expr {$xr + 4 * 6.86}] $yr
    leg RL2f $rl2_l [expr {$xr + 5 * 6.86}] $yr
    set hl [expr {$rl2_l + 5.29}]
    rect m2 $xd0 1.0 $xd1 [expr {$yr + 2.6}]
    via via1 [expr {$xd0 + 0.1}] [expr {$yr + 0.8}] [expr {$xd1 - 0.1}] [expr {$yr + 2.45}]
    # Rd: damping legs from pk (bottom heads, joined to RL2's top bar) to vdd (top heads), above
    # RL2's fifth leg and on, over Cdec, whose top plate an m4 strap brings up to them.
    set xrd [expr {$xr + 4 * 6.86}]
    set yd [expr {$yr + $hl}]
    for {set i 0} {$i < $rd_legs} {incr i} {
        lassign [leg Rd_$i $rd_l [expr {$xrd + $i * 6.86}] $yd] wl hd
    }
    if {$rd_legs > 0} {
        rect m1 $xrd [expr {$yd - 2.67}] [expr {$xrd + $rd_legs * 6.86}] [expr {$yd + 2.67}]
        set xv [expr {$xrd + 3.43}]
        set yv [expr {$yd + $hd - 2.67}]
        via via1 [expr {$xv - 1.0}] [expr {$yv + 0.2}] [expr {$xv + 1.0}] [expr {$yv + 1.85}]
        via via2 [expr {$xv - 1.0}] [expr {$yv + 0.2}] [expr {$xv + 1.0}] [expr {$yv + 1.85}]
        via via3 [expr {$xv - 1.0}] [expr {$yv + 0.2}] [expr {$xv + 1.0}] [expr {$yv + 1.85}]
        rect m4 [expr {$xv - 1.0}] [expr {$ycdt - 2.0}] [expr {$xv + 1.0}] [expr {$yv + 1.85}]
    }

    # ports, in the order of the .subckt line
    set ym [expr {$hm / 2.0}]
    pin g2 1 m4 $xg0 [expr {$ym - 1.0}] $xg1 [expr {$ym + 1.0}]
    pin d2 2 m2 $xd0 [expr {$ym - 1.0}] $xd1 [expr {$ym + 1.0}]
    pin pk 3 m1 [expr {$xr + 1.0}] [expr {$yr + $hl - 2.5}] [expr {$xr + 5.0}] [expr {$yr + $hl - 0.8}]
    pin vdd 4 m4 [expr {$xc + 5.0}] [expr {$ycd + 5.0}] [expr {$xc + 7.0}] [expr {$ycd + 7.0}]
    pin vss 5 m2 -3.0 [expr {$ym - 1.0}] 0.0 [expr {$ym + 1.0}]

    # the core's g2 strap lands along the gate bus up to its middle
    puts [format "stage2: M2 Rg = %.2f ohm (fingers, neck, bands, bus fed at its middle)" \
        [gate_r $m2_units $m2_rows $m2_w $m2_l [expr {$hm + 1.25}] [expr {$hm / 2.0 + 0.625}]]]
    foreach k {xg0 xg1 xd0 xd1 hm yr hl xr xv xc} {set ::s2($k) [set $k]}
    set ::s2(vtop) [expr {$yv + 1.85}]
    set ::s2(via_d2) [cuts via1 [expr {$xd0 + 0.1}] [expr {$yr + 0.8}] [expr {$xd1 - 0.1}] [expr {$yr + 2.45}]]
}
# ---- couple

# A kit device placed with its bounding box's lower-left corner at x y.
proc couple_put {gen name p x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gen $name {*}$p
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# A MIM array of n units (w x w um) in ncols columns, filled row by row from the bottom-left.
# Bottom plates (metal3) joined by metal3 between columns. Top plates joined by a metal4 neck
# (ws wide) across each row gap and a metal5 strap a gap, via4 beside the capm (Magic stacks no
# via on a MIM contact), and a metal5 spine over the column at side (l or r). One row gets its
# strap above it. Returns {x1 y1 x2 y2 spine_x1 y_of_highest_strap}.
proc couple_mim {name n ncols w x y side {ws 8}} {
    set mw [expr {$w + 1.86}]          ;# bottom plate and its contact strip
    set mh [expr {$w + 0.4}]
    set px [expr {$mw + 0.3}]          ;# 0.4 um from a strip to the next top plate (met4.5b)
    set py [expr {$mh + 1.2}]          ;# the generator's row pitch
    set rows [expr {($n + $ncols - 1) / $ncols}]
    set cols [expr {min($n, $ncols)}]
    set gaps [expr {max($rows - 1, 1)}]
    for {set k 0} {$k < $cols} {incr k} {
        set ny [expr {($n - $k - 1) / $ncols + 1}]
        set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set p w $w
        dict set p l $w
        dict set p ny $ny
        set xk [expr {$x + $k*$px}]
        set xc [expr {$xk + 0.2 + $w/2.0}]
        couple_put sky130_fd_pr__cap_mim_m3_1 ${name}_$k $p $xk [expr {$y - ($ny > 1 ? 0.6 : 0)}]
        for {set r 0} {$r < min($ny, $gaps)} {incr r} {
            set ct [expr {$y + $r*$py + $mh - 0.2}]
            rect m4 [expr {$xc - $ws/2}] [expr {$ct - 0.3}] [expr {$xc + $ws/2}] [expr {$ct + 1.9}]
            rect via4 [expr {$xc - $ws/2 + 0.5}] [expr {$ct + 0.21}] [expr {$xc + $ws/2 - 0.5}] [expr {$ct + 1.39}]
        }
        for {set r 0} {$k > 0 && $r < $ny} {incr r} {
            rect m3 [expr {$xk - 0.3}] [expr {$y + $r*$py}] $xk [expr {$y + $r*$py + $mh}]
        }
    }
    set x2 [expr {$x + ($cols - 1)*$px + $mw}]
    set y2 [expr {$y + $rows*$py - 1.2}]
    for {set r 0} {$r < $gaps} {incr r} {
        set yc [expr {$y + $r*$py + $mh + 0.6}]
        rect m5 [expr {$x + 0.2 + $w/2 - $ws/2}] [expr {$yc - 2}] [expr {$x2 - $mw + 0.2 + $w/2 + $ws/2}] [expr {$yc + 2}]
    }
    set sx [expr {$side eq "l" ? $x + 0.2 + $w/2 - $ws/2 : $x2 - $mw + 0.2 + $w/2 - $ws/2}]
    rect m5 $sx [expr {$y + $mh + 0.6 - 2}] [expr {$sx + $ws}] [expr {$yc + 2}]
    return [list $x $y $x2 $y2 $sx $yc]
}

# Stacked vias metal1 to metal5 centred at x y.
proc couple_stack {x y} {
    foreach m {m1 m2 m3 m4} v {via1 via2 via3 via4} {
        rect $m [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
        rect $v [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
    rect m5 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
}

# A gate-feed resistor, vertical, from a metal5 stack at x yg down (s = -1) or up (s = 1);
# returns the rectangle of its metal2 bias pad.
proc couple_res {name l x yg s} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p guard 0
    set ye [expr {$yg + $s*($l + 5.56)}]
    couple_put sky130_fd_pr__res_high_po_0p35 $name $p [expr {$x - 0.175}] [expr {min($yg + $s*1.4, $ye)}]
    couple_stack $x $yg
    rect m1 [expr {$x - 0.125}] $yg [expr {$x + 0.125}] [expr {$yg + $s*2}]
    rect m1 [expr {$x - 0.6}] [expr {$ye - $s*0.5}] [expr {$x + 0.6}] [expr {$ye + $s*2}]
    rect via1 [expr {$x - 0.4}] [expr {$ye + $s*1.0}] [expr {$x + 0.4}] [expr {$ye + $s*1.8}]
    set pad [list [expr {$x - 0.6}] [expr {$ye + $s*0.8}] [expr {$x + 0.6}] [expr {$ye + $s*2}]]
    rect m2 {*}$pad
    return $pad
}

proc draw_couple {} {
    set n_cc1 16  ;  set col_cc1 4  ;  set w_cc1 30    ;# Cc1: lad -> g1
    set n_cc2 2   ;  set col_cc2 2  ;  set w_cc2 29    ;# Cc2: d1 -> g2
    set n_co  12  ;  set col_co  4  ;  set w_co  29    ;# Cout: d2 -> rfout
    set l_rf 30                                        ;# Rf1, Rf2: 0.35 x 30 um
    set m 4.0                                          ;# inner margin to the vss ring

    box values 0 0 0 0
    units microns

    # Cc1 at the left, its spine facing Rf1; Cout at the right, Cc2 above it; Rf1, Rf2 between.
    lassign [couple_mim cc1 $n_cc1 $col_cc1 $w_cc1 $m $m r] ax1 ay1 ax2 ay2 as1 yg1
    set xr1 [expr {$ax2 + 4}]
    set xr2 [expr {$xr1 + 5}]
    set xo [expr {$xr2 + 4}]
    lassign [couple_mim co $n_co $col_co $w_co $xo $m l] ox1 oy1 ox2 oy2 os1 yo
    lassign [couple_mim cc2 $n_cc2 $col_cc2 $w_cc2 $xo [expr {$oy2 + 2.5}] l] bx1 by1 bx2 by2 bs1 yg2

    # Rf1, Rf2: gate end stacked up to metal5 at a strap; hang below it where there is room.
    set ymax [expr {max($ay2, $by2) + 2.6}]
    foreach r {1 2} xr [list $xr1 $xr2] yg [list $yg1 $yg2] {
        set s [expr {$yg - $l_rf - 7.6 > $m ? -1 : 1}]
        set pad($r) [couple_res rf$r $l_rf $xr $yg $s]
        set ymax [expr {max($ymax, [lindex $pad($r) 3])}]
    }
    rect m5 $as1 [expr {$yg1 - 2}] [expr {$xr1 + 1.2}] [expr {$yg1 + 2}]
    rect m5 [expr {$xr2 - 1.2}] [expr {$yg2 - 2}] [expr {$bs1 + 1}] [expr {$yg2 + 2}]

    # vss ring: substrate tap, local interconnect and metal1, 2 um wide, around the block.
    set W [expr {max($ox2, $bx2) + $m}]
    set H [expr {$ymax + $m}]
    foreach {layer d1 d2} {psd 0 1 psc 0.25 0.75 li 0 2 mcon 1.25 1.75 m1 0 2} {
        rect $layer $d1 $d1 [expr {$W - $d1}] $d2
        rect $layer $d1 [expr {$H - $d2}] [expr {$W - $d1}] [expr {$H - $d1}]
        rect $layer $d1 $d1 $d2 [expr {$H - $d1}]
        rect $layer [expr {$W - $d2}] $d1 [expr {$W - $d1}] [expr {$H - $d1}]
    }

    # Ports, in the order of the .subckt line.
    pin lad   1 m3 $ax1 [expr {$ay1 + 2}] [expr {$ax1 + 1}] [expr {$ay1 + 6}]
    pin g1    2 m5 $as1 [expr {$yg1 - 2}] [expr {$as1 + 8}] [expr {$yg1 + 2}]
    pin vb1   3 m2 {*}$pad(1)
    pin d1    4 m3 $bx1 [expr {$by1 + 2}] [expr {$bx1 + 1}] [expr {$by1 + 6}]
    pin g2    5 m5 $bs1 [expr {$yg2 - 2}] [expr {$bs1 + 8}] [expr {$yg2 + 2}]
    pin vb2   6 m2 {*}$pad(2)
    pin d2    7 m3 [expr {$ox2 - 1}] [expr {$oy1 + 2}] $ox2 [expr {$oy1 + 6}]
    pin rfout 8 m5 $os1 [expr {$yo - 2}] [expr {$os1 + 8}] [expr {$yo + 2}]
    pin vss   9 m1 0 [expr {$H/2 - 1}] 2 [expr {$H/2 + 1}]
    puts "couple: [format %.2f $W] x [format %.2f $H] um"
    foreach k {ax1 ay1 ax2 as1 yg1 bx1 by2 bx2 bs1 yg2 oy2 os1 W H} {set ::cp($k) [set $k]}
    set ::cp(g2r) [expr {$bx2 - $w_cc2 - 1.86 + 0.2 + $w_cc2/2 + 4}]
    set ::cp(ob) [expr {$oy1 + $w_co + 0.4 + 0.6 - 2}]
    set ::cp(pad1) $pad(1)
    set ::cp(pad2) $pad(2)
}

# ---- bias

# via stack centred at x y, from metal $lo up to metal $hi, on square pads
proc bias_stack {x y lo hi} {
    set vias {via1 via2 via3}
    for {set m $lo} {$m <= $hi} {incr m} {
        set h [expr {$m == 4 ? 0.45 : 0.4}]
        rect metal$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect [lindex $vias [expr {$m - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] \
            [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# move instance $name so that its bounding box is centred at x y; return its half sizes
proc bias_place {name x y} {
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    move to [expr {$x - $hw}]um [expr {$y - $hh}]um
    select clear
    return [list $hw $hh]
}

proc draw_bias {} {
    # replica: nr fingers of the M1/M2 unit, one dummy finger each side
    set w 2
    set l 0.15
    set nr 4
    set effl 0.245          ;# both-end gate contacts (as M1, M2)
    set pitch 0.54          ;# the finger pitch that effl gives
    # filter resistors and MIM units
    set rl 14               ;# Rb1, Rb2 ~13.5 kohm: with Cb 2.5 pF, 4.7 MHz
    set cw 25
    set ncb 2               ;# MIM units per filter
    set gap 2.0             ;# between MIM columns
    set y0 1.0              ;# room for the vss bus

    drc off
    units internal

    # devices
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf [expr {$nr + 2}]
    dict set p min_allc $l
    dict set p min_effl $effl
    dict set p viagl 100
    dict set p viagr 100
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMR {*}$p

    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $rl
    dict set p nx 2
    dict set p viagb 100
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRb {*}$p

    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $cw
    dict set p l $cw
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCdec {*}$p
    dict set p ny $ncb
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCb1 {*}$p
    box 200um 0 200um 0     ;# the same cell can't be placed twice on one spot
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCb2 {*}$p

    # placement
    select cell XCb1
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    set wc [expr {$x2 - $x1}]
    set hp [expr {$y2 - $y1}]
    select clear
    set xm0 [expr {$wc + $gap}]
    set xb0 [expr {2 * ($wc + $gap)}]
    set xmax [expr {$xb0 + $wc}]
    bias_place XCb1 [expr {$wc / 2}] [expr {$y0 + $hp / 2}]
    select cell XCb1
    sideways                ;# bottom-plate strip outward
    select clear
    bias_place XCb2 [expr {$xb0 + $wc / 2}] [expr {$y0 + $hp / 2}]
    lassign [bias_place XRb 0 0] hw hr
    set xr [expr {$xm0 + 11.14}]
    set yr [expr {$y0 + $hr}]
    bias_place XRb $xr $yr
    lassign [bias_place XCdec 0 0] hw hd
    set yd0 [expr {$yr + $hr + 1.0}]
    set ydec [expr {$yd0 + $hd}]
    bias_place XCdec [expr {$xm0 + $wc / 2}] $ydec
    lassign [bias_place XMR 0 0] hw hm
    set xm [expr {$xr + 7.5}]
    set ym [expr {$y0 + 0.5 + $hm}]
    bias_place XMR $xm $ym

    # replica wiring: strip j at s0 + j * pitch (dummy fingers 0 and nf - 1)
    set nf [expr {$nr + 2}]
    set hw2 [expr {$w / 2.0}]
    set s0 [expr {$xm - $nf / 2.0 * $pitch}]
    set sn [expr {$xm + $nf / 2.0 * $pitch}]
    set yt [expr {$ym + $hw2 + 0.16}]
    set yb [expr {$ym - $hw2 - 0.39}]
    # iref: gate bars top and bottom, through the drains
    foreach y [list $yt $yb] {
        rect metal1 [expr {$s0 + 1.5 * $pitch - 0.145}] $y \
            [expr {$sn - 1.5 * $pitch + 0.145}] [expr {$y + 0.23}]
    }
    for {set j 2} {$j <= $nr} {incr j 2} {
        set sx [expr {$s0 + $j * $pitch}]
        rect metal1 [expr {$sx - 0.115}] $yb [expr {$sx + 0.115}] [expr {$yt + 0.23}]
    }
    # dummies: both gate pads to the outer strip
    foreach sx [list $s0 $sn] fx [list [expr {$s0 + $pitch / 2}] [expr {$sn - $pitch / 2}]] {
        rect metal1 [expr {$sx - 0.115}] $yb [expr {$sx + 0.115}] [expr {$yt + 0.23}]
        foreach y [list $yt $yb] {
            rect metal1 [expr {min($sx - 0.115, $fx - 0.145)}] $y \
                [expr {max($sx + 0.115, $fx + 0.145)}] [expr {$y + 0.23}]
        }
    }
    # outer strips to the guard ring, sources up to an m2 strap
    rect metal1 [expr {$s0 - 0.685}] [expr {$ym - 0.6}] [expr {$s0 + 0.115}] [expr {$ym + 0.6}]
    rect metal1 [expr {$sn - 0.115}] [expr {$ym - 0.6}] [expr {$sn + 0.685}] [expr {$ym + 0.6}]
    rect metal2 [expr {$s0 - 0.48}] [expr {$ym - 0.15}] [expr {$sn + 0.48}] [expr {$ym + 0.15}]
    set vx [list [expr {$s0 - 0.3}] [expr {$sn + 0.3}]]
    for {set j 1} {$j <= $nr + 1} {incr j 2} {
        set sx [expr {$s0 + $j * $pitch}]
        rect metal1 [expr {$sx - 0.13}] [expr {$ym - 0.23}] [expr {$sx + 0.13}] [expr {$ym + 0.23}]
        lappend vx $sx
    }
    foreach x $vx {
        rect via1 [expr {$x - 0.13}] [expr {$ym - 0.13}] [expr {$x + 0.13}] [expr {$ym + 0.13}]
    }
    # guard ring down to the vss bus
    set gr [expr {$sn - $xm + 0.685}]
    rect metal1 [expr {$xm - $gr}] 0 [expr {$xm + $gr}] [expr {$ym - $hw2 - 0.66}]

    # resistors: heads rel. to the XRb bounding box
    set rtop [expr {$yr + $hr}]
    set rbot [expr {$yr - $hr}]
    rect metal1 [expr {$xr - 0.54}] [expr {$rbot + 0.86}] [expr {$xr + 0.54}] [expr {$rbot + 2.965}]
    rect metal1 [expr {$xr - 1.13}] 0 [expr {$xr + 1.13}] [expr {$rbot + 0.38}]
    # iref: bottom heads to the replica
    set xi [expr {$xr + 2.6}]
    rect metal1 [expr {$xr + 0.54}] [expr {$rbot + 1.4}] [expr {$xi + 0.4}] [expr {$rbot + 2.4}]
    rect metal1 [expr {$xi - 0.4}] [expr {$rbot + 1.4}] [expr {$xi + 0.4}] [expr {$ym + 3.65}]
    pin iref 1 metal1 [expr {$xi - 0.4}] [expr {$rbot + 1.4}] [expr {$xi + 0.4}] [expr {$ym + 3.65}]
    rect metal1 [expr {$xi - 0.4}] [expr {$ym + 2.85}] [expr {$xm + 0.1}] [expr {$ym + 3.65}]
    rect metal1 [expr {$xm - 0.4}] [expr {$ym + $hw2 + 0.16}] [expr {$xm + 0.1}] [expr {$ym + 3.65}]
    # vb1, vb2: top heads out sideways, up to m4, to the top plates
    set yv [expr {$rtop - 1.7}]
    set xs1 [expr {$xr - 4.6}]
    set xs2 [expr {$xr + 4.6}]
    rect metal1 [expr {$xs1 - 0.4}] [expr {$yv - 0.4}] [expr {$xr - 0.29}] [expr {$yv + 0.4}]
    rect metal1 [expr {$xr + 0.29}] [expr {$yv - 0.4}] [expr {$xs2 + 0.4}] [expr {$yv + 0.4}]
    bias_stack $xs1 $yv 1 4
    bias_stack $xs2 $yv 1 4
    set yp [expr {min($yv, $y0 + $hp / 2 - 1.5)}]    ;# on the lowest unit's top plate
    rect metal4 [expr {$xs1 - 0.4}] [expr {$yp - 0.4}] [expr {$xs1 + 0.4}] $yv
    rect metal4 [expr {$xs2 - 0.4}] [expr {$yp - 0.4}] [expr {$xs2 + 0.4}] $yv
    rect metal4 [expr {$wc - 0.86}] [expr {$yp - 0.4}] [expr {$xs1 + 0.4}] [expr {$yp + 0.4}]
    pin vb1 2 metal4 [expr {$wc - 0.86}] [expr {$yp - 0.4}] [expr {$xs1 + 0.4}] [expr {$yp + 0.4}]
    rect metal4 [expr {$xs2 - 0.4}] [expr {$yp - 0.4}] [expr {$xb0 + 0.86}] [expr {$yp + 0.4}]
    pin vb2 3 metal4 [expr {$xs2 - 0.4}] [expr {$yp - 0.4}] [expr {$xb0 + 0.86}] [expr {$yp + 0.4}]

    # vdd on Cdec's top plate
    rect metal4 [expr {$xm0 + 11}] [expr {$ydec - 1}] [expr {$xm0 + 13}] [expr {$ydec + 1}]
    pin vdd 4 metal4 [expr {$xm0 + 11}] [expr {$ydec - 1}] [expr {$xm0 + 13}] [expr {$ydec + 1}]

    # vss: m3 between the bottom plates and along the bottom, m1 bus under the devices
    set yf1 [expr {max($yd0, $y0 + $hp / 2 + 0.6) + 0.2}]
    set yf2 [expr {min($yd0 + 2 * $hd, $y0 + $hp) - 0.8}]
    rect metal3 $wc $yf1 $xm0 $yf2
    rect metal3 [expr {$xb0 - $gap}] $yf1 $xb0 $yf2
    rect metal3 0 0 $wc [expr {$y0 + 0.7}]
    rect metal3 $xb0 0 $xmax [expr {$y0 + 0.7}]
    rect metal3 0 0 $xmax 0.8
    pin vss 5 metal3 0 0 $xmax 0.8
    set x1 [expr {$xm0 + 0.5}]
    set x2 [expr {$xm + $gr + 1.0}]
    rect metal1 $x1 0 $x2 0.8
    foreach x [list [expr {$x1 + 0.5}] [expr {($x1 + $x2) / 2}] [expr {$x2 - 0.5}]] {
        bias_stack $x 0.4 1 3
    }
    foreach k {xs1 xs2 yv xi ym xm0 ydec xmax} {set ::bs($k) [set $k]}
    select top cell
}


# ---- low band: branch_lb and ctl

# Substrate tie ring (tap, li, m1), 2 um wide, just inside x1 y1 x2 y2.
proc tie_ring {x1 y1 x2 y2} {
    foreach {layer d1 d2} {psd 0 1 psc 0.25 0.75 li 0 2 mcon 1.25 1.75 m1 0 2} {
        rect $layer [expr {$x1 + $d1}] [expr {$y1 + $d1}] [expr {$x2 - $d1}] [expr {$y1 + $d2}]
        rect $layer [expr {$x1 + $d1}] [expr {$y2 - $d2}] [expr {$x2 - $d1}] [expr {$y2 - $d1}]
        rect $layer [expr {$x1 + $d1}] [expr {$y1 + $d1}] [expr {$x1 + $d2}] [expr {$y2 - $d1}]
        rect $layer [expr {$x2 - $d2}] [expr {$y1 + $d1}] [expr {$x2 - $d1}] [expr {$y2 - $d1}]
    }
}

# M1b as stage1 draws M1 (gate bus, drain bus, CFb landing), then CFb, Rf1b and Cc1b to its right
# on one g1b strap, in a tie ring. The core places it mirrored, M1b's vss bus toward the star.
proc draw_branch_lb {} {
    set m1_units 207     ;# M1b fingers, 2 x 0.15 um, M1's unit and count
    set m1_rows 9        ;# 23 fingers a row, a dummy at each end
    set m1_w 2.0
    set m1_l 0.15
    set wd 3.0           ;# d1 bus, 5.6 mA at ff_cold
    set cfb_w 11       ;# CFb, square
    set n_cc 13          ;# Cc1b units, 30 x 30 um
    set col_cc 3         ;# Cc1b columns
    set w_cc 30
    set l_rf 30          ;# Rf1b: 0.35 x 30 um
    set m 2.0            ;# inner margin to the ring

    # M1b: gate bus g1m (m4), drain bus d1 (m2), vss bus (m2)
    lassign [fet M1b $m1_units $m1_rows $m1_w $m1_l 0 0 $wd] wm hm
    set xg0 [expr {$wm + 0.4}]
    set xg1 [expr {$wm + 2.4}]
    set xd0 [expr {$wm + 2.8}]
    set xd1 [expr {$xd0 + $wd}]

    # CFb (top g1b, bottom d1) right of the drain bus, its landing at M1b's mid-height
    set xc [expr {$xd1 + 1.5}]
    set ygf [expr {round($hm / 2.0) - 1.0}]
    set ycf [expr {$ygf - 2.0}]
    mim CFb $cfb_w $cfb_w $xc $ycf
    set ycft [expr {$ycf + $cfb_w + 0.4}]
    via via2 [expr {$xd0 + 0.15}] [expr {$ycf + 1.0}] [expr {$xd1 - 0.15}] [expr {$ycft - 1.0}]
    rect m3 [expr {$xd0 + 0.1}] $ycf [expr {$xc + 0.1}] $ycft
    rect m4 [expr {$xd0 + 0.1}] $ygf [expr {$xc + 2.0}] [expr {$ygf + 2.0}]
    via via4 [expr {$xd0 + 0.4}] $ygf [expr {$xd0 + 4.0}] [expr {$ygf + 2.0}]

    # Rf1b hanging from the g1b strap; Cc1b right of it, its first row strap on the g1b strap
    set xr [expr {$xc + $cfb_w + 1.86 + 2.5}]
    set pad [couple_res rf1b $l_rf $xr [expr {$ygf + 1.0}] -1]
    set xa [expr {$xr + 3.0}]
    set ya [expr {$ygf + 1.0 - ($w_cc + 1.0)}]
    lassign [couple_mim cc1b $n_cc $col_cc $w_cc $xa $ya l] ax1 ay1 ax2 ay2 as1 yg
    rect m5 [expr {$xd0 + 0.28}] [expr {$ygf - 0.12}] [expr {$as1 + 8}] [expr {$ygf + 2.12}]

    # ring; g1b tap and d1 drop to its lower side for the core's straps
    lassign [lsort -real [list [lindex $pad 1] [lindex $pad 3]]] py0 py1
    set yb [expr {min($py0, $ya - 0.6) - $m}]
    set xl [expr {-3.2 - $m - 2.0}]
    set xh [expr {$ax2 + $m + 2.0}]
    set yh [expr {$ay2 + $m + 2.0}]
    tie_ring $xl [expr {$yb - 2.0}] $xh $yh
    rect m5 [expr {$xr + 1.2}] $yb [expr {$xr + 3.0}] [expr {$ygf + 2.12}]
    rect m2 $xd0 -5.0 $xd1 $hm
    stack $xd0 -4.8 $xd1 -3.2 2 4
    rect m4 $xd0 $yb $xd1 -3.2
    # vss bus onto the ring's left side
    rect m2 $xl 0 -3.2 $hm
    via via1 [expr {$xl + 0.1}] 0.2 [expr {$xl + 1.9}] [expr {$hm - 0.2}]
    rect fillblock $xl [expr {$yb - 2.0}] $xh $yh

    # ports, in the order of the .subckt line
    set ym [expr {$hm / 2.0}]
    pin lad 1 m3 [expr {$ax2 - 1}] [expr {$ay1 + 2}] $ax2 [expr {$ay1 + 6}]
    pin g1 2 m5 [expr {$xr + 1.2}] $yb [expr {$xr + 3.0}] [expr {$yb + 2.0}]
    pin g1m 3 m4 $xg0 [expr {$ym - 1.0}] $xg1 [expr {$ym + 1.0}]
    pin vf 4 m2 {*}$pad
    pin d1 5 m4 $xd0 $yb $xd1 [expr {$yb + 2.0}]
    pin vss 6 m2 -3.0 [expr {$ym - 1.0}] 0.0 [expr {$ym + 1.0}]

    puts [format "branch_lb: M1b Rg = %.2f ohm (fingers, neck, bands, bus fed at the g1b landing)" \
        [gate_r $m1_units $m1_rows $m1_w $m1_l [expr {$hm + 1.25}] [expr {$ygf + 1.625}]]]
    puts [format "branch_lb: %.2f x %.2f um" [expr {$xh - $xl}] [expr {$yh - $yb + 2.0}]]
    foreach k {xg0 xg1 xd0 xd1 hm ygf xr yb xl xh yh ax2 ay1} {set ::lb($k) [set $k]}
    set ::lb(pad) $pad
}

# A switch: generator fet (w, nf fingers, its own tie ring with m1 on top and bottom) centred at
# cx cy. Gate pads joined by m1 bars along both ends and an m1 post at the left, with a via
# stack to m4 at its middle; sources (even strips) to an m2 bar in the lower half, drains (odd)
# in the upper half, both running right to x2. Returns {gate post x, ring m1 strip y, ring half
# width}; the bars sit at -w/2..-0.12 and 0.12..w/2 about cy.
proc swfet {name type w nf cx cy x2} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p nf $nf
    dict set p viagb 100
    dict set p viagt 100
    at $cx $cy
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$p
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 xx yy
    move to [format %.3fum [expr {$cx - ($xx - $x1) / 2.0}]] [format %.3fum [expr {$cy - ($yy - $y1) / 2.0}]]
    select clear
    set rx [expr {($xx - $x1) / 2.0 - 0.18}]
    set h [expr {$w / 2.0}]
    if {$nf == 1} {
        set pitch 0.44
        set gp [expr {$type eq "pfet" ? 0.205 : 0.16}]
        set xe 0.145
    } else {
        set pitch 0.48
        set gp 0.16
        set xe [expr {$pitch * $nf / 2.0 - 0.095}]
    }
    set gx [expr {$cx - $rx - 0.8}]
    foreach s {-1 1} {
        set ya [expr {$cy + $s * ($h + $gp)}]
        set yb [expr {$cy + $s * ($h + $gp + 0.23)}]
        rect m1 $gx $ya [expr {$cx + $xe}] $yb
    }
    rect m1 $gx [expr {$cy - $h - $gp - 0.23}] [expr {$gx + 0.5}] [expr {$cy + $h + $gp + 0.23}]
    stack $gx [expr {$cy - 0.3}] [expr {$gx + 0.5}] [expr {$cy + 0.3}] 1 4
    set x0 [expr {$cx - $pitch * $nf / 2.0}]
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x0 + $pitch * $j}]
        if {$j % 2} {
            via via1 [expr {$sx - 0.13}] [expr {$cy + 0.17}] [expr {$sx + 0.13}] [expr {$cy + $h - 0.05}]
        } else {
            via via1 [expr {$sx - 0.13}] [expr {$cy - $h + 0.05}] [expr {$sx + 0.13}] [expr {$cy - 0.17}]
        }
    }
    rect m2 [expr {$x0 - 0.13}] [expr {$cy - $h}] $x2 [expr {$cy - 0.12}]
    rect m2 [expr {$x0 + $pitch - 0.13}] [expr {$cy + 0.12}] $x2 [expr {$cy + $h}]
    set yr [expr {$h + ($type eq "pfet" ? 0.715 : 0.67)}]
    return [list $gx $yr $rx]
}

# ctl: the band pull-down (two legs in series) at the left, beside two m3 lines (band, bandb) that
# take the gates from the left; the switches, pull-downs and inverter in one column; to their
# right one m3 line a net, each source and drain bar dropping onto its own by via2. The g1 port
# is an m5 strap across the cell at the height where the core's strap from CF's landing arrives.
# The shunts' sources have lines of their own: vssin from Ta down to the bottom, vssin_lb from Tb
# up to the top.
proc draw_ctl {} {
    set wsw 4.0          ;# Sa, Sb, Ta, Tb: 10 fingers of 4 um
    set nsw 10
    set l_pd 30          ;# Rpd legs, 0.35 x 30 um
    set xdev 11.0        ;# device column centre
    set yg1 8.8          ;# g1 strap, as the core places it: the cell clears the couple's ring
    set yd1 12.8         ;# d1 strap, 1.8 um above g1's (met5.2), level with CF's bottom plate
    set wtr 4.0          ;# Strim: 4 fingers of 4 um, ~25 ohm on against Ctrim's 1.3 kohm at 0.6 GHz
    set ntr 4
    set xtr 32.5         ;# Strim's centre, right of the lines
    set ytr 4.65         ;# its ring's foot level with Ta's
    set ctr_w 10.0       ;# Ctrim, square: 0.2 pF

    # right lines, m3: name, x, width
    set lines {vb1 14.8 0.5 vf1 15.8 0.5 vf1b 16.8 0.5 g1 17.8 1.0 g1b 19.3 1.0 bandb 20.8 0.5 \
        vss 21.8 1.0 vdd 23.3 0.5 band 24.3 0.5 vssin_lb 25.3 1.0 vssin 26.8 1.0}
    foreach {n x w} $lines {set lx($n) [list $x [expr {$x + $w}]]}
    set top 44.5
    set x2 [expr {[lindex $lx(vssin) 1] + 0.2}]
    foreach {n x w} $lines {
        set y0 [expr {$n eq "vssin_lb" ? 9.5 : 0}]
        set y1 [expr {$n eq "vssin" ? 7.0 : $top}]
        rect m3 $x $y0 [expr {$x + $w}] $y1
    }
    set lx(band_l) {4.2 4.7}
    set lx(bandb_l) {5.2 5.7}
    foreach n {band_l bandb_l} {rect m3 {*}[lindex $lx($n) 0] 2.0 [lindex $lx($n) 1] $top}

    # devices: name type w nf y, gate, source, drain
    set devs [list \
        Ta nfet $wsw $nsw 5.65 band vssin g1 \
        Tb nfet $wsw $nsw 12.05 bandb vssin_lb g1b \
        Sa nfet $wsw $nsw 18.45 bandb vb1 vf1 \
        Sb nfet $wsw $nsw 24.85 band vb1 vf1b \
        Pa nfet 1.0 1 29.65 band vss vf1 \
        Pb nfet 1.0 1 32.95 bandb vss vf1b \
        MNi nfet 1.0 1 36.25 band vss bandb \
        MPi pfet 2.0 1 40.9 band vdd bandb]
    foreach {nm type w nf y g sn dn} $devs {
        lassign [swfet $nm $type $w $nf $xdev $y $x2] gx yr rx
        set h [expr {$w / 2.0}]
        # gate: m4 from the post's stack to its line on the left
        set gl [lindex $lx(${g}_l) 0]
        rect m4 $gl [expr {$y - 0.3}] [expr {$gx + 0.5}] [expr {$y + 0.3}]
        via via3 $gl [expr {$y - 0.3}] [lindex $lx(${g}_l) 1] [expr {$y + 0.3}]
        # source and drain onto their lines
        lassign $lx($sn) a b
        via via2 $a [expr {$y - $h + 0.05}] $b [expr {$y - 0.17}]
        lassign $lx($dn) a b
        via via2 $a [expr {$y + 0.17}] $b [expr {$y + $h - 0.05}]
        # ring: m1 strip out to the vss line (the pfet's n-tap ring to vdd)
        set rn [expr {$type eq "pfet" ? "vdd" : "vss"}]
        set s [expr {$type eq "pfet" ? 1 : -1}]
        set ya [expr {$y + $s * $yr}]
        set yb [expr {$y + $s * ($yr + 0.23)}]
        lassign $lx($rn) a b
        rect m1 [expr {$xdev + $rx - 0.2}] [expr {min($ya, $yb)}] $b [expr {max($ya, $yb)}]
        stack $a [expr {min($ya, $yb) - 0.1}] $b [expr {max($ya, $yb) + 0.1}] 1 3
    }
    # bandb and band: the right lines joined to the left ones in m4 across the top
    foreach n {bandb band} y {42.5 43.5} {
        rect m4 [lindex $lx(${n}_l) 0] $y [lindex $lx($n) 1] [expr {$y + 0.6}]
        via via3 [lindex $lx(${n}_l) 0] $y [lindex $lx(${n}_l) 1] [expr {$y + 0.6}]
        via via3 [lindex $lx($n) 0] $y [lindex $lx($n) 1] [expr {$y + 0.6}]
    }

    # Rpd: two legs in one ring; band at leg A's foot, the tops joined (pdm), leg B's foot to
    # the ring and on to vss
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l_pd
    dict set p nx 2
    dict set p viagb 100
    at 2.0 20.0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rpd {*}$p
    select cell Rpd
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 xx yy
    set hr [expr {($yy - $y1) / 2.0}]
    move to [format %.3fum [expr {2.0 - ($xx - $x1) / 2.0}]] 2.0um
    select clear
    set yc [expr {2.0 + $hr}]
    set hd [expr {$l_pd / 2.0 + 2.05}]
    rect m1 1.46 [expr {$yc + $hd - 2.1}] 2.54 [expr {$yc + $hd}]
    rect m1 2.29 [expr {$yc - $hd - 0.75}] 2.54 [expr {$yc - $hd + 0.3}]
    stack 1.33 [expr {$yc - $hd + 0.1}] 1.71 [expr {$yc - $hd + 2.0}] 1 3
    rect m3 1.33 [expr {$yc - $hd + 0.1}] [lindex $lx(band_l) 1] [expr {$yc - $hd + 1.0}]
    set yrb [expr {$yc - $hd - 0.75}]
    rect m1 1.0 [expr {$yrb - 0.4}] [lindex $lx(vss) 1] [expr {$yrb + 0.1}]
    stack [lindex $lx(vss) 0] [expr {$yrb - 0.4}] [lindex $lx(vss) 1] [expr {$yrb + 0.1}] 1 3

    # g1: m5 from the left edge to its line
    rect m5 0 [expr {$yg1 - 0.2}] [expr {[lindex $lx(g1) 1] + 0.5}] [expr {$yg1 + 2.2}]
    stack [expr {[lindex $lx(g1) 0] - 0.1}] $yg1 [expr {[lindex $lx(g1) 1] + 0.1}] [expr {$yg1 + 2.0}] 3 5

    # d1 trim, right of the lines: Strim, its ring's foot on Ta's ring strip (vss), gate from the
    # band line in m4; Ctrim above it, bottom plate (m3) on Strim's drain, top plate (d1) by an m4
    # neck and via4 to an m5 strap across the cell to its left edge, level with CF's bottom plate.
    lassign [swfet Strim nfet $wtr $ntr $xtr $ytr [expr {$xtr + 6.5}]] gx yr rx
    set h [expr {$wtr / 2.0}]
    rect m4 [lindex $lx(band) 0] [expr {$ytr - 0.3}] [expr {$gx + 0.5}] [expr {$ytr + 0.3}]
    via via3 [lindex $lx(band) 0] [expr {$ytr - 0.3}] [lindex $lx(band) 1] [expr {$ytr + 0.3}]
    set ya [expr {$ytr - $yr - 0.23}]
    set xs1 [expr {$xtr + 6.5}]
    rect m1 [lindex $lx(vss) 1] [expr {$ya - 0.27}] $xs1 [expr {$ya + 0.23}]
    # source bar down to the ring's foot
    via via1 [expr {$xs1 - 0.6}] [expr {$ytr - $h + 0.05}] $xs1 [expr {$ytr - 0.17}]
    rect m1 [expr {$xs1 - 0.6}] [expr {$ya - 0.27}] $xs1 [expr {$ytr - 0.12}]
    # drain bar up into the bottom plate
    set xm [expr {$xtr - 1.5}]
    set ym [expr {$yd1 - 2.0}]
    via via2 [expr {$xtr + 2.5}] [expr {$ytr + 0.17}] [expr {$xtr + 5.0}] [expr {$ytr + $h - 0.05}]
    rect m3 [expr {$xtr + 2.5}] [expr {$ytr + 0.12}] [expr {$xtr + 5.0}] [expr {$ym + 0.1}]
    mim Ctrim $ctr_w $ctr_w $xm $ym
    rect m4 [expr {$xm - 2.2}] $yd1 [expr {$xm + 1.0}] [expr {$yd1 + 2.0}]
    via via4 [expr {$xm - 2.0}] [expr {$yd1 + 0.2}] [expr {$xm - 0.4}] [expr {$yd1 + 1.8}]
    rect m5 0 $yd1 [expr {$xm - 0.2}] [expr {$yd1 + 2.0}]
    set xr [expr {$xm + $ctr_w + 2.36}]
    rect fillblock 0 0 [expr {$x2 + 0.5}] $top
    rect fillblock [expr {$x2 + 0.5}] 0 $xr [expr {$ym + $ctr_w + 0.9}]

    # ports, in the order of the .subckt line
    pin band 1 m3 [lindex $lx(band) 0] [expr {$top - 1}] [lindex $lx(band) 1] $top
    pin vb1 2 m3 [lindex $lx(vb1) 0] 0 [lindex $lx(vb1) 1] 1
    pin vf1 3 m3 [lindex $lx(vf1) 0] 0 [lindex $lx(vf1) 1] 1
    pin vf1b 4 m3 [lindex $lx(vf1b) 0] [expr {$top - 1}] [lindex $lx(vf1b) 1] $top
    pin g1 5 m5 0 $yg1 1.6 [expr {$yg1 + 2.0}]
    pin g1b 6 m3 [lindex $lx(g1b) 0] [expr {$top - 1}] [lindex $lx(g1b) 1] $top
    pin d1 7 m5 0 $yd1 1.6 [expr {$yd1 + 2.0}]
    pin vdd 8 m3 [lindex $lx(vdd) 0] [expr {$top - 1}] [lindex $lx(vdd) 1] $top
    pin vss 9 m3 [lindex $lx(vss) 0] [expr {$top - 1}] [lindex $lx(vss) 1] $top
    pin vssin 10 m3 [lindex $lx(vssin) 0] 0 [lindex $lx(vssin) 1] 1
    pin vssin_lb 11 m3 [lindex $lx(vssin_lb) 0] [expr {$top - 1}] [lindex $lx(vssin_lb) 1] $top
    puts [format "ctl: %.2f x %.2f um" $xr $top]
    array set ::ct [array get lx]
    set ::ct(top) $top
    set ::ct(yg1) $yg1
    set ::ct(yd1) $yd1
}

# ---- core: the four blocks as placed, and the wires between them

# DC currents at ff_cold (mA), from signoff sim signoff/blolad.toml power --corner ff_cold
# --samples 0 at commit f61cf15, the four blocks their extracted layouts: i1_ma, i2_ma (i2pk
# through Lpk, i2rd through Rd), idr_ma, and the supply's iavg.
set I1 5.60      ;# stage 1: RL1, M1
set I2 7.00      ;# stage 2: RL2, M2
set IPK 6.92     ;# Lpk into pk
set IRD 0.08     ;# Rd, vdd to pk
set IB 0.10      ;# reference through the replica
set IVSS 12.70   ;# all of it, out of vss

# Kit values: sheet resistance (ohm/sq) and capacitance to substrate (aF/um2, aF/um of edge) of
# Magic's sky130A extraction (sky130A.tech, style ngspice), thickness (um) and DC current limit
# (mA/um, Tj = 90 C) of the technology LEF (sky130_fd_sc_hd__nom.tlef); per cut for vias.
array set metal {
    m1 {met1 0.125 25.78 40.57 0.35 2.8}
    m2 {met2 0.125 17.50 37.76 0.35 2.8}
    m3 {met3 0.047 12.37 40.99 0.80 6.8}
    m4 {met4 0.047  8.42 36.68 0.80 6.8}
    m5 {met5 0.029  6.32 38.85 1.20 10.17}
}
array set cutmax {mcon 0.36 via1 0.29 via2 0.48 via3 0.48 via4 2.49}

# A drawn wire of straight segments {layer x1 y1 x2 y2}, printed with its R, partial
# self-inductance (straight strip, 0.2 l (ln(2l/(w+t)) + 0.5) nH, l in mm; segments at right
# angles add) and C to substrate; fill blocked over it.
proc wire {name ends segs {block 1}} {
    set r 0.0; set ind 0.0; set c 0.0; set desc {}
    foreach s $segs {
        lassign $s layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        if {$block} {rect fillblock [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]}
        set a [expr {abs($x2 - $x1)}]
        set b [expr {abs($y2 - $y1)}]
        set l [expr {max($a, $b)}]
        set w [expr {min($a, $b)}]
        lassign $::metal($layer) mname rs ca cp t
        set r [expr {$r + $rs * $l / $w}]
        set ind [expr {$ind + 0.2 * $l / 1000.0 * (log(2.0 * $l / ($w + $t)) + 0.5)}]
        set c [expr {$c + ($l * $w * $ca + 2.0 * ($l + $w) * $cp) / 1000.0}]
        lappend desc [format "%.1f um x %.1f um %s" $l $w $mname]
    }
    puts [format "wire %s: %s, %s, R = %.1f mohm, L = %.3f nH, C = %.1f fF" $name $ends \
        [join $desc " + "] [expr {$r * 1000}] $ind $c]
}

# Current density of a bus or strap (w um of metal) and of a via array (n cuts).
proc bus {name i w layer} {
    lassign $::metal($layer) mname rs ca cp t lim
    puts [format "bus %s: %.2f mA (ff_cold) on %.2f um %s: %.2f mA/um, limit %s (%.0f %%)" \
        $name $i $w $mname [expr {$i / $w}] $lim [expr {100.0 * $i / $w / $lim}]]
}
proc vias {name i kind n} {
    set lim $::cutmax($kind)
    puts [format "via %s: %.2f mA (ff_cold) on %d %s cuts: %.3f mA a cut, limit %s (%.0f %%)" \
        $name $i $n $kind [expr {$i / $n}] $lim [expr {100.0 * $i / $n / $lim}]]
}
proc stackvias {name i x1 y1 x2 y2 lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {vias "$name via$m" $i via$m [cuts via$m $x1 $y1 $x2 $y2]}
}

# Place a block with its own origin at x y; returns its bounding box.
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    select cell ${cell}_0
    set bb [lmap v [box values] {magic::i2u $v}]
    select clear
    return $bb
}

proc draw_core {} {
    global I1 I2 IPK IRD IB IVSS
    foreach c {couple stage1 stage2 bias branch_lb ctl} {
        load $c
        units default
        draw_$c
    }
    load core
    units default
    array set cp [array get ::cp]
    array set s1 [array get ::s1]
    array set s2 [array get ::s2]
    array set bs [array get ::bs]
    array set lb [array get ::lb]
    array set ct [array get ::ct]

    # Floorplan: couple below; above it, left to right, bias, stage1 and stage2 in one row, all
    # in the same orientation. Stage1's g1 landing sits over Cc1's spine, stage2's drain bus
    # clear of Cc2 over Cout; a channel between couple and row carries d1 and the bias lines.
    set H $cp(H)
    set gx [expr {$cp(as1) + 4.0}]
    set X1 [expr {$gx - $s1(xd0) - 2.2}]
    set Y1 [expr {$H + 5.7}]
    set X2 [expr {$cp(bx2) + 3.0 - $s2(xd0)}]
    set Y2 $Y1
    set Xb [expr {$X1 - 3.2 - 3.0 - $bs(xmax)}]
    set Yb [expr {$H + 3.7}]
    set bbc [place couple 0 0]
    set bb1 [place stage1 $X1 $Y1]
    set bb2 [place stage2 $X2 $Y2]
    set bbb [place bias $Xb $Yb]
    # ctl in the gap right of stage1, its g1 strap level with CF's landing
    set Xc [expr {[lindex $bb1 2] + 3.66}]
    set Yc [expr {$Y1 + $s1(ygf) - $ct(yg1)}]
    set bbt [place ctl $Xc $Yc]
    # branch_lb's drain bus over CL1 (placed below); its mirrored tie ring sets the left edge
    set Xd1 [expr {$X1 + $s1(xc) + 0.395 + $s1(cl1_w) - 1.0}]
    set K [expr {$Xd1 + $lb(xd0)}]
    set xl [expr {min([lindex $bbc 0], $K - $lb(xh))}]
    set yl [lindex $bbc 1]
    set xh [lindex $bbc 2]
    set yt [expr {$Y2 + $s2(vtop) + 3.5}]

    # RF wires
    wire lad "pin lad - couple.lad" [list [list m3 $xl [expr {$cp(ay1) + 2}] [expr {$cp(ax1) + 0.5}] [expr {$cp(ay1) + 6}]]]
    set ygf [expr {$Y1 + $s1(ygf)}]
    wire g1 "couple.g1 - stage1.g1" [list [list m5 [expr {$gx - 2}] [expr {$cp(yg1) + 2}] [expr {$gx + 2}] [expr {$ygf - 0.12}]]]
    # g1 joined to M1's gate bus (g1m) at the landing: the top puts RgM1 here
    wire g1m "stage1.g1 - stage1.g1m" [list [list m4 [expr {$X1 + $s1(xg1) - 0.5}] $ygf [expr {$X1 + $s1(xd0) + 0.6}] [expr {$ygf + 2}]]]
    set xd [expr {$X1 + $s1(xd0)}]
    # clear of CL1's via2 below, 0.4 um below CF's d1 strap (wide m3)
    via via2 [expr {$xd + 0.15}] [expr {$Y1 + 1.3}] [expr {$xd + 1.85}] [expr {$Y1 + 2.6}]
    wire d1 "stage1.d1 - couple.d1" [list \
        [list m3 $xd [expr {$H + 1.8}] [expr {$xd + 2}] [expr {$Y1 + 2.8}]] \
        [list m3 $xd [expr {$H - 0.2}] [expr {$cp(bx1) + 2}] [expr {$H + 1.8}]] \
        [list m3 $cp(bx1) $cp(by2) [expr {$cp(bx1) + 2}] [expr {$H - 0.2}]]]
    set xg0 [expr {$X2 + $s2(xg0)}]
    set xg1 [expr {$X2 + $s2(xg1)}]
    set ygm [expr {$Y2 + $s2(hm) / 2.0 + 0.625}]
    wire g2 "couple.g2 - stage2.g2" [list \
        [list m5 $cp(g2r) [expr {$cp(yg2) - 2}] $xg1 [expr {$cp(yg2) + 2}]] \
        [list m5 $xg0 [expr {$cp(yg2) + 2}] $xg1 $ygm]]
    via via4 $xg0 [expr {$Y2 - 0.625}] $xg1 $ygm
    set xd [expr {$X2 + $s2(xd0)}]
    set xd1 [expr {$X2 + $s2(xd1)}]
    via via2 [expr {$xd + 0.15}] [expr {$Y2 + 1.1}] [expr {$xd1 - 0.15}] [expr {$Y2 + 2.9}]
    wire d2 "stage2.d2 - couple.d2" [list [list m3 $xd $cp(oy2) $xd1 [expr {$Y2 + 3.0}]]]
    wire rfout "couple.rfout - pin rfout" [list [list m5 [expr {$cp(os1) + 1}] $yl [expr {$cp(os1) + 7}] $cp(ob)]]

    # bias lines, from the filter caps' stacks down through the bias into the channel, to the
    # gate feeds' pads between Cc1 and Cout
    lassign [lsort -real [list [lindex $cp(pad1) 1] [lindex $cp(pad1) 3]]] p1y0 p1y1
    lassign [lsort -real [list [lindex $cp(pad2) 1] [lindex $cp(pad2) 3]]] p2y0 p2y1
    set vx1 [expr {[lindex $cp(pad1) 2] + 0.86}]
    set vx2 [expr {[lindex $cp(pad2) 0] - 1.44}]
    set bx1 [expr {$Xb + $bs(xs1)}]
    set bx2 [expr {$Xb + $bs(xs2)}]
    set yv [expr {$Yb + $bs(yv)}]
    # vb1 to ctl and ctl's vf1 back to Rf1's pad: each passes under vb2 on m1
    set xa [expr {$vx1 - 1.0}]
    set xc1 [expr {$Xc + [lindex $ct(vb1) 0]}]
    set xb [expr {$Xc + [lindex $ct(vf1) 0]}]
    via via1 $xa [expr {$H + 0.4}] [expr {$xa + 0.5}] [expr {$H + 0.9}]
    via via1 $xa [expr {$H + 2.1}] [expr {$xa + 0.5}] [expr {$H + 2.45}]
    via via2 $xc1 $Yc [expr {$xc1 + 0.5}] [expr {$Yc + 1.0}]
    wire vb1 "bias.vb1 - ctl.vb1" [list \
        [list m2 [expr {$bx1 - 0.25}] [expr {$H + 0.9}] [expr {$bx1 + 0.25}] $yv] \
        [list m2 [expr {$bx1 - 0.25}] [expr {$H + 0.4}] [expr {$xa + 0.5}] [expr {$H + 0.9}]] \
        [list m1 $xa [expr {$H + 0.4}] [expr {$xa + 0.5}] [expr {$H + 2.45}]] \
        [list m2 $xa [expr {$H + 2.1}] [expr {$xc1 + 0.5}] [expr {$H + 2.45}]] \
        [list m2 $xc1 [expr {$H + 2.1}] [expr {$xc1 + 0.5}] [expr {$Yc + 1.0}]]] 0
    via via1 $vx1 [expr {$H + 0.4}] [expr {$vx1 + 0.5}] [expr {$H + 0.9}]
    via via1 $xb [expr {$H + 0.4}] [expr {$xb + 0.5}] [expr {$H + 0.9}]
    via via2 $xb $Yc [expr {$xb + 0.5}] [expr {$Yc + 1.0}]
    wire vf1 "ctl.vf1 - couple.vb1" [list \
        [list m2 $xb [expr {$H + 0.4}] [expr {$xb + 0.5}] [expr {$Yc + 1.0}]] \
        [list m1 $vx1 [expr {$H + 0.4}] [expr {$xb + 0.5}] [expr {$H + 0.9}]] \
        [list m2 $vx1 [expr {$p1y0 + 1.2}] [expr {$vx1 + 0.5}] [expr {$H + 0.9}]] \
        [list m2 [expr {[lindex $cp(pad1) 2] - 0.1}] $p1y0 [expr {$vx1 + 0.5}] [expr {$p1y0 + 1.2}]]] 0
    wire vb2 "bias.vb2 - couple.vb2" [list \
        [list m2 [expr {$bx2 - 0.25}] [expr {$H + 1.9}] [expr {$bx2 + 0.25}] $yv] \
        [list m2 [expr {$bx2 - 0.25}] [expr {$H + 1.4}] [expr {$vx2 + 0.5}] [expr {$H + 1.9}]] \
        [list m2 $vx2 [expr {$p2y0 + 1.2}] [expr {$vx2 + 0.5}] [expr {$H + 1.4}]] \
        [list m2 $vx2 $p2y0 [expr {[lindex $cp(pad2) 0] + 0.1}] [expr {$p2y0 + 1.2}]]] 0
    set xi [expr {$Xb + $bs(xi)}]
    set yi [expr {$Yb + $bs(ym) + 2.05}]
    stack [expr {$xi - 0.8}] $yi [expr {$xi + 0.8}] [expr {$yi + 1.6}] 1 5
    wire iref "pin iref - bias.iref" [list [list m5 $xl [expr {$yi - 0.15}] [expr {$xi - 0.8}] [expr {$yi + 1.75}]]] 0

    # vss: the pin strap lands on M2's source bus (the star); stage1, bias and couple each
    # reach it on their own strap
    set xs [expr {$X2 - 3.2}]
    set ys [expr {$Y2 + $s2(hm) - 6.0}]
    stack [expr {$xs + 0.1}] $ys [expr {$X2 + 0.1}] [expr {$ys + 6.0}] 2 4
    stack [expr {$xs - 3.0}] $ys [expr {$X2 + 0.1}] [expr {$ys + 6.0}] 4 5
    wire vss "M2 source bus (star) - pin vss" [list [list m5 $xs $ys [expr {$X2 + 0.2}] $yt]] 0
    set ys1 [expr {$Y1 + $s1(hm) - 3.6}]
    stack [expr {$X1 - 3.1}] [expr {$ys1 - 2.4}] [expr {$X1 + 0.1}] [expr {$ys1 + 3.6}] 2 5
    wire vss1 "stage1.vss - star" [list [list m5 [expr {$X1 - 3.2}] $ys1 $xs [expr {$ys1 + 3.6}]]] 0
    set xb [expr {$Xb + $bs(xmax)}]
    rect m3 [expr {$xb - 3.5}] [expr {$H + 2.6}] $xb [expr {$Yb + 0.8}]
    stack [expr {$xb - 3.5}] [expr {$H + 2.7}] $xb [expr {$Yb + 0.4}] 3 5
    set ysb [expr {$ys1 + 5.5}]
    wire vssb "bias.vss - star" [list \
        [list m5 [expr {$xb - 3.5}] [expr {$H + 2.6}] $xb $ysb] \
        [list m5 [expr {$xb - 3.5}] $ysb $xs [expr {$ysb + 2.0}]]] 0
    via via1 [expr {$xs + 0.2}] [expr {$H - 1.8}] [expr {$X2}] [expr {$H - 0.2}]
    wire vssc "couple ring - stage2 vss bar" [list [list m2 $xs [expr {$H - 2.0}] [expr {$X2 + 0.2}] [expr {$Y2 - 3.2}]]] 0

    # vdd: the pin strap along the top, stacks down onto RL1's top heads, the bias's Cdec and
    # stage2's Rd strap
    set xv4 [expr {$X2 - 9.0}]
    wire vdd "pin vdd - stage1, bias" [list [list m5 $xl [expr {$yt - 3}] [expr {$xv4 + 3}] $yt]] 0
    via via4 $xv4 [expr {$yt - 2.9}] [expr {$xv4 + 3}] [expr {$yt - 0.1}]
    set xv [expr {$X2 + $s2(xv)}]
    rect m4 [expr {$xv - 1}] [expr {$Y2 + $s2(vtop) - 0.1}] [expr {$xv + 1}] $yt
    wire vdd2 "vdd - stage2.vdd" [list [list m4 $xv4 [expr {$yt - 3}] [expr {$xv + 1}] $yt]] 0
    set yh [expr {$Y1 + $s1(yr) + $s1(hl) - 2.47}]
    for {set i 0} {$i < $s1(legs)} {incr i} {
        set cx [expr {$X1 + $s1(xr) + 3.43 + 6.86 * $i}]
        stack [expr {$cx - 1.5}] $yh [expr {$cx + 1.5}] [expr {$yh + 1.645}] 1 4
        rect m4 [expr {$cx - 1.5}] $yh [expr {$cx + 1.5}] $yt
        via via4 [expr {$cx - 1.5}] [expr {$yt - 2.9}] [expr {$cx + 1.5}] [expr {$yt - 0.1}]
    }
    set xbv [expr {$Xb + $bs(xm0) + 11}]
    rect m4 $xbv [expr {$Yb + $bs(ydec) - 1}] [expr {$xbv + 2}] $yt
    via via4 $xbv [expr {$yt - 2.9}] [expr {$xbv + 2}] [expr {$yt - 0.1}]

    # pk: stacks on RL2's top heads (not under Rd's strap) to a strap out to the right edge
    set yk [expr {$Y2 + $s2(yr) + $s2(hl) - 2.47}]
    foreach i {1 2 3 5} {
        set cx [expr {$X2 + $s2(xr) + 3.43 + 6.86 * $i}]
        stack [expr {$cx - 1.5}] $yk [expr {$cx + 1.5}] [expr {$yk + 1.645}] 1 4
        stack [expr {$cx - 2.2}] $yk [expr {$cx + 2.2}] [expr {$yk + 4.4}] 4 5
    }
    set xk [expr {$X2 + $s2(xr) + 3.43 + 6.86 - 2.2}]
    wire pk "stage2.pk - pin pk" [list [list m5 $xk $yk $xh [expr {$yk + 4.4}]]] 0

    # ---- low band. ctl: g1 strap from CF's landing, vss onto stage1's strap, vdd up to its strap
    set ygc [expr {$Y1 + $s1(ygf)}]
    wire g1t "stage1.g1 - ctl.g1" [list [list m5 [expr {$X1 + $s1(xd0) + 2.0}] [expr {$ygc - 0.2}] [expr {$Xc + 0.5}] [expr {$ygc + 2.2}]]]
    set xv [expr {$Xc + [lindex $ct(vss) 0]}]
    via via3 [expr {$xv + 0.1}] $ys1 [expr {$xv + 0.9}] [expr {$ys1 + 3.6}]
    rect m4 [expr {$xv - 0.2}] $ys1 [expr {$xv + 1.2}] [expr {$ys1 + 3.6}]
    via via4 [expr {$xv - 0.2}] $ys1 [expr {$xv + 1.2}] [expr {$ys1 + 3.6}]
    # d1 to the trim: m4 off CF's bottom-plate contact strip, via4 past the plate, m5 into ctl
    set xq [expr {$X1 + $s1(xc) + $s1(cf_w) + 1.36}]
    set yq [expr {$Yc + $ct(yd1)}]
    via via4 [expr {$xq + 0.8}] [expr {$yq + 0.2}] [expr {$xq + 2.4}] [expr {$yq + 1.8}]
    wire d1t "stage1.d1 (CF's bottom plate) - ctl.d1" [list \
        [list m4 $xq $yq [expr {$xq + 2.6}] [expr {$yq + 2.0}]] \
        [list m5 [expr {$xq + 0.6}] $yq [expr {$Xc + 0.5}] [expr {$yq + 2.0}]]]
    set xvd [expr {$Xc + [lindex $ct(vdd) 0]}]
    set ytc [expr {$Yc + $ct(top)}]
    wire vddc "vdd - ctl.vdd" [list [list m3 $xvd $ytc [expr {$xvd + 0.5}] $yt]] 0
    stack [expr {$xvd - 0.9}] [expr {$yt - 2.6}] [expr {$xvd + 0.4}] [expr {$yt - 0.4}] 3 5

    # branch_lb above the top strap, mirrored: M1b's drain bus straight over CL1's top plate, its
    # vss bus toward the star
    set Ylb [expr {$yt + 6.5 - $lb(yb)}]
    set bbl [place branch_lb 0 $Ylb]
    select cell branch_lb_0
    sideways
    move to [format %.3fum [expr {$K - [lindex $bbl 2]}]] [format %.3fum [lindex $bbl 1]]
    select clear
    set bbl [list [expr {$K - [lindex $bbl 2]}] [lindex $bbl 1] [expr {$K - [lindex $bbl 0]}] [lindex $bbl 3]]
    set ytop [expr {$Ylb + $lb(yh)}]
    set ydb [expr {$Ylb + $lb(yb) + 2.0}]
    # d1b: from CF's d1 strap over the drain bus, up between RL1's third and fourth vdd stacks
    # (clear of CF and its landing), along the channel and up into M1b's drain drop
    set xb0 [expr {$X1 + $s1(xd0) + 0.6}]
    set xb1 [expr {$xb0 + 2.1}]
    set yb0 [expr {$Y1 + $s1(ygf) + 4.4}]
    via via3 $xb0 $yb0 $xb1 [expr {$Y1 + $s1(ygf) + 7.6}]
    wire d1b "stage1.d1 (CF's d1 strap) - branch_lb.d1" [list \
        [list m4 $xb0 $yb0 $xb1 [expr {$yt + 3.4}]] \
        [list m4 $xb0 [expr {$yt + 0.4}] $Xd1 [expr {$yt + 3.4}]] \
        [list m4 [expr {$Xd1 - 3.0}] [expr {$yt + 0.4}] $Xd1 $ydb]]
    set ylg [expr {$Ylb + $lb(ygf)}]
    wire g1bm "branch_lb.g1 - branch_lb.g1m" [list [list m4 [expr {$K - $lb(xd0) - 0.6}] $ylg [expr {$K - $lb(xg1) + 0.5}] [expr {$ylg + 2}]]]
    set xla [expr {$K - $lb(ax2)}]
    set yla [expr {$Ylb + $lb(ay1) + 2}]
    wire lad_lb "pin lad_lb - branch_lb.lad" [list [list m3 $xl $yla [expr {$xla + 0.5}] [expr {$yla + 4}]]]
    # ctl's g1b and vf1b up to a channel under branch_lb, along it and up into the tap and pad
    set xgb [expr {$Xc + [lindex $ct(g1b) 0]}]
    set xt0 [expr {$K - $lb(xr) - 3.0}]
    set xt1 [expr {$K - $lb(xr) - 1.2}]
    stack [expr {$xgb - 0.1}] [expr {$yt + 2.3}] [expr {$xgb + 1.1}] [expr {$yt + 3.7}] 3 5
    wire g1b "ctl.g1b - branch_lb.g1" [list \
        [list m3 $xgb [expr {$ytc - 1.0}] [expr {$xgb + 1.0}] [expr {$yt + 4.0}]] \
        [list m5 $xt0 [expr {$yt + 2.0}] [expr {$xgb + 1.6}] [expr {$yt + 4.0}]] \
        [list m5 $xt0 [expr {$yt + 2.0}] $xt1 $ydb]]
    set xfb [expr {$Xc + [lindex $ct(vf1b) 0]}]
    lassign $lb(pad) q0 q1 q2 q3
    set xp0 [expr {$K - $q2}]
    via via2 $xfb [expr {$yt + 0.4}] [expr {$xfb + 0.5}] [expr {$yt + 0.9}]
    wire vf1b "ctl.vf1b - branch_lb.vf" [list \
        [list m3 $xfb [expr {$ytc - 1.0}] [expr {$xfb + 0.5}] [expr {$yt + 0.9}]] \
        [list m2 $xp0 [expr {$yt + 0.4}] [expr {$xfb + 0.5}] [expr {$yt + 0.9}]] \
        [list m2 $xp0 [expr {$yt + 0.4}] [expr {$xp0 + 1.2}] [expr {$Ylb + min($q1, $q3) + 0.6}]]] 0
    # band: straight up from ctl to the top edge
    set xbd [expr {$Xc + [lindex $ct(band) 0]}]
    wire band "ctl.band - pin band" [list [list m4 $xbd [expr {$ytc - 1.0}] [expr {$xbd + 0.5}] $ytop]] 0
    # M1b's vss: m5 along its rows, m4 down onto stage1's vss strap 9 um short of the star
    set ymb [expr {$Ylb + $lb(hm) / 2.0}]
    set xm0 [expr {$Xc + 26.0}]
    set xm1 [expr {min($xm0 + 8.0, $X2 - 9.5)}]
    stack [expr {$K - 0.1}] [expr {$ymb - 3.0}] [expr {$K + 3.1}] [expr {$ymb + 3.0}] 2 5
    via via4 $xm0 [expr {$ymb - 2.5}] $xm1 [expr {$ymb + 2.5}]
    via via4 $xm0 $ys1 $xm1 [expr {$ys1 + 3.6}]
    wire vsslb "branch_lb.vss - stage1's vss strap" [list \
        [list m5 [expr {$K - 0.2}] [expr {$ymb - 2.5}] $xm1 [expr {$ymb + 2.5}]] \
        [list m4 $xm0 $ys1 $xm1 [expr {$ymb + 2.5}]]] 0

    # The shunts' returns, each on its own strap to its own pin beside its ladder's (RF, a few mA).
    # vssin: m4 along ctl's foot to the lane between Cc1 and Rf1, down it, m5 along the couple's
    # foot to the left edge below lad.
    lassign $ct(vssin) q0 q1
    set xq1 [expr {$Xc + $q1}]
    set yq0 [expr {$Yc + 0.8}]
    set yq1 [expr {$Yc + 2.8}]
    via via3 [expr {$Xc + $q0}] $yq0 $xq1 $yq1
    set xn0 [expr {$cp(ax2) + 0.36}]
    set xn1 [expr {$cp(ax2) + 2.65}]
    set yn0 [expr {$yl + 0.3}]
    set yn1 [expr {$yl + 3.3}]
    via via4 $xn0 $yn0 $xn1 $yn1
    wire vssin "ctl.vssin - pin vssin" [list \
        [list m4 $xn0 $yq0 $xq1 $yq1] \
        [list m4 $xn0 $yn0 $xn1 $yq1] \
        [list m5 $xl $yn0 $xn1 $yn1]] 0
    # vssin_lb: m3 up from ctl's top into the channel under branch_lb, m4 over g1b's line, m3
    # along the channel under g1b's strap, m5 from left of its drop to the left edge below lad_lb
    set xw0 [expr {$Xc + [lindex $ct(vssin_lb) 0]}]
    set xw1 [expr {$xw0 + 1.8}]
    set xj0 [expr {$xgb - 1.35}]
    set xj1 [expr {$xgb + 2.25}]
    set xe0 [expr {$xt0 - 6.5}]
    set xe1 [expr {$xt0 - 3.5}]
    via via3 [expr {$xgb + 1.6}] [expr {$yt + 0.5}] [expr {$xgb + 2.15}] [expr {$yt + 1.8}]
    via via3 [expr {$xgb - 1.25}] [expr {$yt + 0.5}] [expr {$xgb - 0.7}] [expr {$yt + 1.8}]
    stack $xe0 [expr {$yt + 2.0}] $xe1 [expr {$yt + 4.4}] 3 5
    wire vssin_lb "ctl.vssin_lb - pin vssin_lb" [list \
        [list m3 $xw0 [expr {$ytc - 1.0}] $xw1 [expr {$yt + 4.4}]] \
        [list m3 [expr {$xgb + 1.6}] [expr {$yt + 0.4}] $xw0 [expr {$yt + 3.35}]] \
        [list m4 $xj0 [expr {$yt + 0.4}] $xj1 [expr {$yt + 1.9}]] \
        [list m3 $xe0 [expr {$yt + 1.45}] [expr {$xgb - 0.65}] [expr {$yt + 4.4}]] \
        [list m5 $xl [expr {$yt + 2.0}] $xe1 [expr {$yt + 5.0}]]] 0

    # fill blockage over the RF blocks (the wires have theirs)
    foreach bb [list $bbc $bb1 $bb2 $bbl $bbt] {rect fillblock {*}$bb}

    # pins at the cell's edge, in the order of the .subckt line
    pin lad 1 m3 $xl [expr {$cp(ay1) + 2}] [expr {$xl + 1}] [expr {$cp(ay1) + 6}]
    pin rfout 2 m5 [expr {$cp(os1) + 1}] $yl [expr {$cp(os1) + 7}] [expr {$yl + 1}]
    pin pk 3 m5 [expr {$xh - 1}] $yk $xh [expr {$yk + 4.4}]
    pin iref 4 m5 $xl [expr {$yi - 0.15}] [expr {$xl + 1}] [expr {$yi + 1.75}]
    pin vdd 5 m5 $xl [expr {$yt - 3}] [expr {$xl + 1}] $yt
    pin vss 6 m5 $xs [expr {$yt - 1}] [expr {$X2 + 0.2}] $yt
    pin lad_lb 7 m3 $xl $yla [expr {$xl + 1}] [expr {$yla + 4}]
    pin band 8 m4 $xbd [expr {$ytop - 1}] [expr {$xbd + 0.5}] $ytop
    pin vssin 9 m5 $xl $yn0 [expr {$xl + 1}] $yn1
    pin vssin_lb 10 m5 $xl [expr {$yt + 2.0}] [expr {$xl + 1}] [expr {$yt + 5.0}]

    # current densities at ff_cold
    bus "d1 (M1 drain bus)" $I1 [expr {$s1(xd1) - $s1(xd0)}] m2
    vias "d1 onto RL1's heads" $I1 via1 $s1(via_d1)
    bus "d2 (M2 drain bus)" $I2 [expr {$s2(xd1) - $s2(xd0)}] m2
    vias "d2 onto RL2's heads" $I2 via1 $s2(via_d2)
    bus "M1 row drain and source straps" [expr {$I1 / 9}] 0.9 m2
    bus "M2 row drain and source straps (22 fingers)" [expr {$I2 * 22 / 169}] 0.9 m2
    bus "stage1 vss bus" $I1 3.4 m2
    stackvias "stage1 vss bus to its strap" $I1 [expr {$X1 - 3.1}] [expr {$ys1 - 2.4}] [expr {$X1 + 0.1}] [expr {$ys1 + 3.6}] 2 5
    bus "stage1 vss strap" $I1 3.6 m5
    bus "stage2 vss bus (star)" $I2 3.4 m2
    stackvias "star, M2 source bus up" $I2 [expr {$xs + 0.1}] $ys [expr {$X2 + 0.1}] [expr {$ys + 6.0}] 2 4
    stackvias "star, M2 source bus up" $I2 [expr {$xs - 3.0}] $ys [expr {$X2 + 0.1}] [expr {$ys + 6.0}] 4 5
    bus "vss pin strap" $IVSS 3.4 m5
    bus "bias vss strap" $IB 2.0 m5
    bus "vdd pin strap" [expr {$I1 + $IRD}] 3.0 m5
    set cx [expr {$X1 + $s1(xr) + 3.43}]
    stackvias "vdd onto each RL1 head (leg 0)" [expr {$I1 / 4}] [expr {$cx - 1.5}] $yh [expr {$cx + 1.5}] [expr {$yh + 1.645}] 1 5
    bus "RL2's top bar, leg 0 to its stack" [expr {$IPK / 6}] 2.045 m1
    set cx [expr {$X2 + $s2(xr) + 3.43 + 6.86}]
    stackvias "pk, worst stack (legs 0, 1)" [expr {$IPK / 3}] [expr {$cx - 1.5}] $yk [expr {$cx + 1.5}] [expr {$yk + 1.645}] 1 4
    stackvias "pk, worst stack (legs 0, 1)" [expr {$IPK / 3}] [expr {$cx - 2.2}] $yk [expr {$cx + 2.2}] [expr {$yk + 4.4}] 4 5
    bus "pk strap" $IPK 4.4 m5
    bus "iref strap" $IB 1.9 m5
    bus "d1b strap to M1b" $I1 2.1 m4
    vias "d1b from CF's d1 strap via3" $I1 via3 [cuts via3 $xb0 $yb0 $xb1 [expr {$Y1 + $s1(ygf) + 7.6}]]
    stackvias "M1b vss bus up" $I1 [expr {$K - 0.1}] [expr {$ymb - 3.0}] [expr {$K + 3.1}] [expr {$ymb + 3.0}] 2 5
    bus "M1b vss strap" $I1 5.0 m5
    bus "M1b vss drop" $I1 [expr {$xm1 - $xm0}] m4
    vias "M1b vss drop via4 (each end)" $I1 via4 [cuts via4 $xm0 $ys1 $xm1 [expr {$ys1 + 3.6}]]

    set w [expr {$xh - $xl}]
    set h [expr {$ytop - $yl}]
    puts [format "core: %.1f x %.1f um, %.4f mm2" $w $h [expr {$w * $h / 1e6}]]
}


set cell $env(CELL)
if {$cell eq "core"} {
    draw_core
} else {
    cellname rename (UNNAMED) $cell
    load $cell
    draw_$cell
}
select top cell
file mkdir build/gds
gds write build/gds/$cell.gds
gds_dates build/gds/$cell.gds
quit -noprompt
