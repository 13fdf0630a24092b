# Blolad core: couple, stage1, stage2 and bias, one cell and one GDS each, from the kit's Magic
# generators and straight straps. make layout runs it once a cell:
#   CELL=stage1 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Lengths in um.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc at {x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

# Kit contact procs: mcon, via1, via2, via3 (each adds its metals' enclosures).
proc via {kind x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$kind eq "mcon"} {sky130::mcon_draw vert} else {sky130::${kind}_draw}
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

# nfet_01v8 fingers (w x l) in rows of abutted guard rings, lower left at (x, y), units / rows
# fingers a row between two dummy fingers; returns the rows' {width height}. Strips 0 and nf (the
# dummies' outer sides) and odd strips are sources (m2 strap, lower half), even ones drains (upper
# half). Gate pads at both ends join m1 bands between the rows; each band hops to m2 over the
# right dummy's pad and ends in a via stack to an m4 gate bus, so the drain straps, on their way to
# the m2 drain bus beyond it, cross no gate metal below m4. The dummies' gate pads go to vss: the
# left ones through the ring's m1, the right ones to their outer strip. Source straps and the
# rings' left sides join an m2 vss bus.
proc fet {name units rows w l x y} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    # The generator puts the gate contacts at alternate ends below l = min_allc (0.26 um);
    # a finger pitch stretched by min_effl to 0.54 um holds contacts at both ends (poly.2, li.3).
    dict set p min_allc $l
    dict set p min_effl 0.245
    set pitch 0.54
    set rowh [expr {$w + 1.57}]
    set nf [expr {$units / $rows + 2}]
    set wmax [expr {$pitch * $nf + 1.14}]
    set xg0 [expr {$x + $wmax + 0.4}]
    set xg1 [expr {$xg0 + 2.0}]
    set xd0 [expr {$xg1 + 0.4}]
    set xd1 [expr {$xd0 + 4.0}]
    set dy [expr {$w / 2.0 + 0.1}]
    set xpad [expr {$x + 0.675 + $pitch * ($nf - 1)}]   ;# right dummy's gate pad
    set xso [expr {$x + 0.57 + $pitch * $nf}]           ;# its outer strip
    dict set p nf $nf
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y + $r * $rowh}]
        at $x $yr
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_r$r {*}$p
        set yd [expr {$yr + 0.785}]
        for {set j 0} {$j <= $nf} {incr j} {
            set cx [expr {$x + 0.57 + $pitch * $j}]
            if {$j % 2 == 0 && $j > 0 && $j < $nf} {
                via via1 [expr {$cx - 0.13}] [expr {$yd + $dy + 0.1}] [expr {$cx + 0.13}] [expr {$yd + $w - 0.1}]
            } else {
                via via1 [expr {$cx - 0.13}] [expr {$yd + 0.1}] [expr {$cx + 0.13}] [expr {$yd + $w - $dy - 0.1}]
            }
        }
        rect m2 [expr {$x + 0.37}] [expr {$yd + $dy}] $xd1 [expr {$yd + $w}]
        rect m2 [expr {$x - 2.7}] $yd [expr {$xso + 0.2}] [expr {$yd + $w - $dy}]
        # ring to vss
        via mcon [expr {$x - 0.085}] [expr {$yd + 0.115}] [expr {$x + 0.085}] [expr {$yd + $w - 0.115}]
        via via1 [expr {$x - 0.13}] [expr {$yd + 0.165}] [expr {$x + 0.13}] [expr {$yd + $w - 0.165}]
        # right dummy's pads to its outer strip
        foreach {ya yb} [list [expr {$yr + 0.39}] [expr {$yr + 0.625}] [expr {$yr + 2.945}] [expr {$yr + 3.18}]] {
            rect m1 $xpad $ya [expr {$xso + 0.18}] $yb
        }
        rect m1 [expr {$xso - 0.18}] [expr {$yr + 0.39}] [expr {$xso + 0.18}] [expr {$yr + 3.18}]
    }
    set h [expr {$rows * $rowh}]
    # ring m1, left dummies' pads with it
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.625}] [expr {$x + 0.25}] [expr {$y + $h + 0.625}]
    set xb0 [expr {$x + 1.21}]
    set xb1 [expr {$xpad - 0.15}]
    for {set b 0} {$b <= $rows} {incr b} {
        set yb [expr {$y + $b * $rowh}]
        rect m1 [expr {$x - 0.25}] [expr {$yb - 0.625}] [expr {$x + 1.06}] [expr {$yb + 0.625}]
        rect m1 $xb0 [expr {$yb - 0.625}] $xb1 [expr {$yb + 0.625}]
        via via1 [expr {$xb1 - 2.5}] [expr {$yb - 0.4}] [expr {$xb1 - 0.4}] [expr {$yb + 0.4}]
        rect m2 [expr {$xb1 - 2.6}] [expr {$yb - 0.5}] $xg1 [expr {$yb + 0.5}]
        via via2 [expr {$xg0 + 0.25}] [expr {$yb - 0.5}] [expr {$xg1 - 0.25}] [expr {$yb + 0.5}]
        via via3 [expr {$xg0 + 0.3}] [expr {$yb - 0.5}] [expr {$xg1 - 0.3}] [expr {$yb + 0.5}]
    }
    rect m4 $xg0 [expr {$y - 0.625}] $xg1 [expr {$y + $h + 0.625}]
    rect m2 [expr {$x - 2.7}] [expr {$y - 3.2}] [expr {$x + 0.2}] [expr {$y + $h}]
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

# Gate resistance of a fet (units fingers in rows, wm x hm) from the drawn geometry (the model
# has none), with the kit's extraction values: poly 48.2 ohm/sq, licon on poly 152 ohm, mcon 9.3,
# via1 4.5, via2 and via3 3.41 a cut, m1 and m2 0.125, m4 0.047 ohm/sq. A finger fed at both ends
# gives Rsh*w/(12 l) of poly and half of one end's contact and neck (0.33 um of poly from the
# licon's centre to the diffusion, 0.275 um); the fingers are in parallel. Each m1 band (1.25 um
# wide, fed from its end) gives Rsh*L/(3 w) over the row it serves, the rows in parallel; each hop
# (21 via1 cuts, 3.5 um of m2 1 um wide) and stack (8 via2, 6 via3 cuts), the bands in parallel;
# the m4 bus, fed in its middle, two halves of Rsh*(h/2)/(3 w) in parallel.
proc gate_r {units rows w l wm hm} {
    set neck [expr {48.2 * 0.275 / 0.33}]
    set rfinger [expr {48.2 * $w / (12.0 * $l) + (152.0 + 9.3 + $neck) / 2.0}]
    set rstack [expr {4.5 / 21 + 0.125 * 3.5 + 3.41 / 8 + 3.41 / 6}]
    expr {$rfinger / $units + 0.125 * $wm / (3.0 * 1.25) / $rows \
        + $rstack / ($rows + 1) + 0.047 * ($hm / 2.0) / (3.0 * 2.0) / 2.0}
}

proc draw_stage1 {} {
    set m1_units 207     ;# M1 fingers, 2 x 0.15 um
    set m1_rows 9        ;# 23 fingers a row
    set m1_w 2.0
    set m1_l 0.15
    set rl1_legs 4       ;# RL1 legs, 1.35 mA each
    set rl1_l 11.3       ;# RL1 leg length, 5.73 um wide
    set cf_w 9.5         ;# CF, square
    set cl1_w 17.0       ;# CL1, square

    # M1: gate bus g1 (m4), drain bus d1 (m2), vss bus (m2)
    lassign [fet M1 $m1_units $m1_rows $m1_w $m1_l 0 0] wm hm
    set xg0 [expr {$wm + 0.4}]
    set xg1 [expr {$wm + 2.4}]
    set xd0 [expr {$wm + 2.8}]
    set xd1 [expr {$wm + 6.8}]

    # CL1 (top plate d1, bottom plate vss) right of M1; CF (top g1, bottom d1) above it
    set xc [expr {$wm + 8.3}]       ;# d1 stack m3 1.34 um from capm (capm.11)
    set ycl -1.4
    mim CL1 $cl1_w $cl1_w $xc $ycl
    set ycf [expr {$ycl + $cl1_w + 0.4 + 1.2}]
    mim CF $cf_w $cf_w $xc $ycf
    set ycft [expr {$ycf + $cf_w + 0.4}]
    # vss bar under M1 and CL1, up to CL1's bottom plate outside its capm (capm.8)
    rect m2 -2.7 -3.2 [expr {$xc + 10.0}] -1.6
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
    # CF's top plate out over the d1 bus, short of the gate bus: the core joins the two, so that
    # the top can put M1's gate resistance between the bus and the fingers, behind CF.
    set ygf [expr {$ycf + 2.0}]
    rect m4 [expr {$xg1 + 0.3}] $ygf [expr {$xc + 2.0}] [expr {$ygf + 2.0}]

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
    pin g1 1 m4 [expr {$xg1 + 0.3}] $ygf [expr {$xg1 + 2.3}] [expr {$ygf + 2.0}]
    pin g1m 2 m4 $xg0 [expr {$ym - 1.0}] $xg1 [expr {$ym + 1.0}]
    pin d1 3 m2 $xd0 [expr {$ym - 1.0}] $xd1 [expr {$ym + 1.0}]
    pin vdd 4 m1 [expr {$xr + 1.0}] [expr {$yr + $hl - 2.5}] [expr {$xr + 5.0}] [expr {$yr + $hl - 0.8}]
    pin vss 5 m2 -2.0 [expr {$ym - 1.0}] 0.0 [expr {$ym + 1.0}]

    puts [format "stage1: M1 Rg = %.2f ohm" [gate_r $m1_units $m1_rows $m1_w $m1_l $wm $hm]]
}

proc draw_stage2 {} {
    set m2_units 169     ;# M2 fingers, 2 x 0.15 um, the unit and orientation of M1
    set m2_rows 13       ;# 13 fingers a row, equal rows for the dummies
    set m2_w 2.0
    set m2_l 0.15
    set rl2_l 4.1        ;# RL2 leg length, 5.73 um wide; six legs, one line each below
    set cdec_w 25.0      ;# Cdec, square
    set rd_legs 2        ;# Rd, damping pk to vdd: legs above RL2, ~255 ohm
    set rd_l 7.7         ;# Rd leg length, 5.73 um wide

    # M2: gate bus g2 (m4), drain bus d2 (m2), vss bus (m2)
    lassign [fet M2 $m2_units $m2_rows $m2_w $m2_l 0 0] wm hm
    set xg0 [expr {$wm + 0.4}]
    set xg1 [expr {$wm + 2.4}]
    set xd0 [expr {$wm + 2.8}]
    set xd1 [expr {$wm + 6.8}]

    # Cdec (top plate vdd, bottom plate vss) right of M2
    set xc [expr {$wm + 8.3}]
    set ycd -1.4
    mim Cdec $cdec_w $cdec_w $xc $ycd
    set ycdt [expr {$ycd + $cdec_w + 0.4}]
    # vss bar under M2 and Cdec, up to Cdec's bottom plate outside its capm (capm.8)
    rect m2 -2.7 -3.2 [expr {$xc + 10.0}] -1.6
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
    # RL2's fourth leg and on, over Cdec, whose top plate an m4 strap brings up to them.
    set xrd [expr {$xr + 3 * 6.86}]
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
    pin vss 5 m2 -2.0 [expr {$ym - 1.0}] 0.0 [expr {$ym + 1.0}]

    puts [format "stage2: M2 Rg = %.2f ohm" [gate_r $m2_units $m2_rows $m2_w $m2_l $wm $hm]]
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
    set rl 21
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
    select top cell
}


set cell $env(CELL)
cellname rename (UNNAMED) $cell
load $cell
draw_$cell
select top cell
file mkdir build/gds
gds write build/gds/$cell.gds
gds_dates build/gds/$cell.gds
quit -noprompt
