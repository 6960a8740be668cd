# ---------------------------------------------------------------------------
# core.tcl    Drawn core of the Gretil receive channel
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
# MOS widths are per finger, as the kit's generators take them, so the
# schematic's w is the finger width times nf.

#                   kind            w       l      nf
set size(xmp)     {pfet_01v8_lvt   12.5    0.35   24}
set size(xmn)     {nfet_01v8_lvt   8.5     0.2    12}
set size(xmt)     {nfet_01v8_lvt   21.25   0.5    16}
set size(xmc)     {pfet_01v8       25      2.5    40}
set size(xswn)    {nfet_01v8_lvt   10      0.15   2}
set size(xswp)    {pfet_01v8_lvt   10      0.35   16}
set size(xrepn)   {nfet_01v8_lvt   2.5     0.15   2}
set size(xrepp)   {pfet_01v8_lvt   10      0.35   4}
set size(xd1n)    {nfet_01v8       1       0.15   1}
set size(xd1p)    {pfet_01v8       2       0.15   1}
set size(xd2n)    {nfet_01v8       1       0.15   1}
set size(xd2p)    {pfet_01v8       2       0.15   1}
set size(xlim)    {pfet_01v8_hvt   10      0.15   4}

# gain1: pair fingers per segment (four segments a device in two rows,
# ABBA over BAAB, two dummy fingers at each row end) and tail rows
set size(pair)    {nfet_01v8_lvt   24      0.25   4}
set size(tail)    {nfet_01v8       28      8      10}
set tail_rows     4

# Resistor rows, one generator call each; widths are the kit's own. The
# feedback rows sit in an n-well with an n-tap ring on VSSQ (guard n), so
# that their bodies do not couple VSS into the TIA.
#                   kind               w       l      units  guard
set size(bank)    {res_high_po_5p73   5.73    22.75  7      n}
set size(xrs)     {res_high_po_5p73   5.73    0.7    1      n}
set size(xrc)     {res_high_po_2p85   2.85    20     8      n}
set size(filter)  {res_high_po_0p69   0.69    65     8      p}
set size(loads)   {res_high_po_2p85   2.85    9.28   8      p}
set size(feed)    {res_high_po_5p73   5.73    2      10     p}

# MIM capacitors
#                   w       l
set size(xcp)     {9       9}
set size(xcc)     {12      12}
set size(xc)      {50      50}
set size(xdec)    {50      50}
set size(xdeq)    {48      50}

# Decoupling array of the TIA's rail: columns, rows
set decap_grid    {6      6}

# Rails: the TIA's own rail (VDD_TIA) and VSS
set tia_rail      {16.0   18.0}
set vss_rail      {-29.0  -27.0}
set tia_span      {-135.0 128.0}
set vss_span      {-15.5  134.5}

# Strap of VDD_TIA along the rail: bottom, top of metal 3 and 4, top of
# metal 5
set tia_band      {11.75  20.3   24.1}

# Straps
set strap_height  1.0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]

    # A via box is grown to hold one cut and its metals to the enclosure
    # rules, because Magic writes no cut into a box that is too small
    set vias {via1 {0.32 0.03 m1 m2} via2 {0.40 0.045 m2 m3} via3 {0.40 0.03 m3 m4}}
    if {[dict exists $vias $layer]} {
        lassign [dict get $vias $layer] least grow below above
        set cx [expr {($xa + $xb) / 2.0}]
        set cy [expr {($ya + $yb) / 2.0}]
        set xa [expr {min($xa, $cx - $least / 2.0)}]
        set xb [expr {max($xb, $cx + $least / 2.0)}]
        set ya [expr {min($ya, $cy - $least / 2.0)}]
        set yb [expr {max($yb, $cy + $least / 2.0)}]
        foreach metal [list $below $above] {
            paint_box $metal [expr {$xa - $grow}] [expr {$ya - $grow}] \
                [expr {$xb + $grow}] [expr {$yb + $grow}]
        }
    }
    paint_box $layer $xa $ya $xb $yb
}

# Via1 on a 0.23 um strip at 0.44 um pitch, grown along the strip only
proc strip_via {x y0 y1} {
    foreach metal {m1 m2} {
        paint_box $metal [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    }
    paint_box via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc paint_box {layer xa ya xb yb} {
    box values [grid $xa]um [grid $ya]um [grid $xb]um [grid $yb]um
    paint $layer
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# One kit MOS generator call in its own cell, placed with its centre at x y,
# with both gate contact rows strapped in metal 1
proc mos {name x y {sized ""} {ring r} {bars 1}} {
    global size dev top_cell
    if {$sized eq ""} {
        set sized $name
    }
    lassign $size($sized) kind w l nf
    if {[lsearch [cellname list allcells] dev_$sized] < 0} {
        load dev_$sized -silent
        set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [dict create w $w l $l nf $nf viasrc 100 viadrn 100 viagate 100 via_ring 100]]
        set params [string map [list via_ring viag$ring] $params]
        sky130::sky130_fd_pr__${kind}_draw $params
        load $top_cell -silent
    }
    box values 0 0 0 0
    getcell dev_$sized child 0 0 parent [grid $x]um [grid $y]um

    # The generator stretches the finger pitch below 0.185 um of gate length,
    # except for a single finger
    set drawn_l [expr {$nf == 1 ? $l : max($l, 0.185)}]
    set half [expr {ceil($drawn_l * 100.0 - 1e-6) / 200.0}]
    set gate_to_pad [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch [expr {2 * $half + 0.29}] pad $gate_to_pad \
        alternate [expr {$nf > 1 && $l < 0.26}]]
    if {$bars} {
        gate_bar $name n
        gate_bar $name s
    }
}

proc geo {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# Centre of source/drain strip k (0 to nf, left to right)
proc strip {name k} {
    return [expr {[geo $name x] + ($k - [geo $name nf] / 2.0) * [geo $name pitch]}]
}

# Centre of gate finger j (0 to nf - 1)
proc gate {name j} {
    return [expr {[strip $name $j] + [geo $name pitch] / 2.0}]
}

# Guard ring centre lines
proc ring_x {name} {
    return [expr {[geo $name x] + ([geo $name nf] * [geo $name pitch] + 1.14) / 2.0}]
}
proc ring_xl {name} {
    return [expr {2.0 * [geo $name x] - [ring_x $name]}]
}
proc ring_y {name side} {
    set dy [expr {[geo $name w] / 2.0 + [geo $name pad] + 0.51}]
    return [expr {$side eq "n" ? [geo $name y] + $dy : [geo $name y] - $dy}]
}

# Centre of the gate contact row on the top (n) or bottom (s) edge
proc bar_y {name side} {
    set dy [expr {[geo $name w] / 2.0 + [geo $name pad]}]
    return [expr {$side eq "n" ? [geo $name y] + $dy : [geo $name y] - $dy}]
}

proc gate_bar {name side} {
    set yc [bar_y $name $side]
    set last [expr {[geo $name nf] - 1}]
    set half [expr {$last == 0 ? 0.2 : 0.145}]
    rect m1 [expr {[gate $name 0] - $half}] [expr {$yc - 0.115}] \
        [expr {[gate $name $last] + $half}] [expr {$yc + 0.115}]
    return $yc
}

# Both gate rows of a device whose fingers are contacted at alternate ends,
# joined by a metal 1 loop at x on the right
proc join_rows {name x} {
    set last [gate $name [expr {[geo $name nf] - 1}]]
    foreach side {n s} {
        set y [bar_y $name $side]
        rect m1 $last [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.115}]
    }
    rect m1 [expr {$x - 0.3}] [expr {[bar_y $name s] - 0.115}] [expr {$x + 0.3}] [expr {[bar_y $name n] + 0.115}]
}

# Metal 2 strap across the strips at offset dy from the centre, with vias on
# the strips of one parity (even, odd or all). With body set, the strap runs
# on to the guard ring's right side and ties it in. A height replaces the
# default strap height.
proc strap {name dy parity {body 0} {height ""}} {
    global strap_height
    if {$height eq ""} {
        set height $strap_height
    }
    set yc [expr {[geo $name y] + $dy}]
    set y0 [expr {$yc - $height / 2.0}]
    set y1 [expr {$yc + $height / 2.0}]
    set nf [geo $name nf]
    set x1 [expr {$body ? [ring_x $name] + 0.16 : [strip $name $nf] + 0.16}]
    rect m2 [expr {[strip $name 0] - 0.19}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {[string is integer -strict [lindex $parity 0]]} {
            set hit [expr {[lsearch -exact $parity $k] >= 0}]
        } else {
            set hit [expr {$parity eq "all" || ($parity eq "even") == ($k % 2 == 0)}]
        }
        if {$hit} {
            set xs [strip $name $k]
            rect via1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
        }
    }
    if {$body} {
        set xr [ring_x $name]
        rect via1 [expr {$xr - 0.13}] $y0 [expr {$xr + 0.13}] $y1
    }
    return [list $y0 $y1]
}

# Via4 in a 1.2 um box, which holds one cut, with metal 5 to its width rule
proc via4 {x y} {
    paint_box via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    paint_box m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Stack from metal 2 to metal 5 at one point
proc up_to_m5 {x y} {
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via4 $x $y
}

# Metal 3 to metal 5 over one box, with cut arrays over its whole area
proc sandwich {x0 y0 x1 y1} {
    paint_box m3 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
    paint_box via3 $x0 $y0 $x1 $y1
    paint_box via4 $x0 $y0 $x1 $y1
    paint_box m5 [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
}

# Resistor row from one generator call, placed with its centre at x y
proc res {name x y} {
    global size dev top_cell
    lassign $size($name) kind w l units guard
    set n_guard [expr {$guard eq "n"}]
    if {[lsearch [cellname list allcells] dev_$name] < 0} {
        load dev_$name -silent
        sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [dict create l $l nx $units viagl 100 viagr 100 n_guard $n_guard]]
        load $top_cell -silent
    }
    box values 0 0 0 0
    getcell dev_$name child 0 0 parent [grid $x]um [grid $y]um

    # The generator keeps an n-tap ring 0.525 um from the row, a p-tap ring
    # 0.48 um
    set dev($name) [dict create x $x y $y w $w l $l nf $units pitch [expr {$w + 0.48}] \
        gap [expr {$n_guard ? 0.525 : 0.48}]]
}

proc unit {name i} {
    return [expr {[geo $name x] + ($i - ([geo $name nf] - 1) / 2.0) * [geo $name pitch]}]
}

# Ring centre lines of a resistor row
proc res_ring_x {name side} {
    set dx [expr {[geo $name nf] * [geo $name pitch] / 2.0 + [geo $name gap] - 0.155}]
    return [expr {$side eq "e" ? [geo $name x] + $dx : [geo $name x] - $dx}]
}
proc res_ring_y {name side} {
    set dy [expr {[geo $name l] / 2.0 + [geo $name gap] + 2.165}]
    return [expr {$side eq "n" ? [geo $name y] + $dy : [geo $name y] - $dy}]
}

# Units of a row in series, joined at alternate ends from the left; the
# free ends are the bottoms of the first and last units
proc series {name} {
    set last [expr {[geo $name nf] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set side [expr {$i % 2 == 0 ? "n" : "s"}]
        lassign [head $name $i $side upper] x0 u0 - u1
        lassign [head $name $i $side lower] - v0 - v1
        lassign [head $name [expr {$i + 1}] $side lower] - - x1 -
        rect m1 $x0 [expr {min($u0, $v0)}] $x1 [expr {max($u1, $v1)}]
    }
}

# Part of a head contact (upper or lower, counted from the body) as a box
proc head {name i side part} {
    set x [unit $name $i]
    set hw [expr {[geo $name w] / 2.0 - 0.06}]
    if {$part eq "upper"} {
        set a 1.2
        set b 1.9
    } else {
        set a 0.1
        set b 0.8
    }
    set edge [expr {[geo $name l] / 2.0}]
    if {$side eq "n"} {
        set y0 [expr {[geo $name y] + $edge + $a}]
        set y1 [expr {[geo $name y] + $edge + $b}]
    } else {
        set y0 [expr {[geo $name y] - $edge - $b}]
        set y1 [expr {[geo $name y] - $edge - $a}]
    }
    return [list [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1]
}

# MIM capacitor from the generator; returns the top plate as a box
# Kit MIM generator call in its own cell dev_NAME, drawn once, with the
# size of NAME and any further parameters
proc mim_cell {name kind {extra {}}} {
    global size top_cell
    if {[lsearch [cellname list allcells] dev_$name] < 0} {
        lassign $size($name) w l
        load dev_$name -silent
        sky130::sky130_fd_pr__cap_mim_${kind}_draw [dict merge [sky130::sky130_fd_pr__cap_mim_${kind}_defaults] \
            [dict create w $w l $l] $extra]
        load $top_cell -silent
    }
}

proc mim {name x y} {
    global size
    lassign $size($name) w l
    mim_cell $name m3_1
    box values 0 0 0 0
    getcell dev_$name child 0 0 parent [grid $x]um [grid $y]um

    # The generator centres the cell, not the plate, and adds the bottom
    # plate's tab on the right
    set cx [expr {$x - 0.73}]
    return [list [expr {$cx - $w / 2.0 + 0.2}] [expr {$y - $l / 2.0 + 0.2}] \
        [expr {$cx + $w / 2.0 - 0.2}] [expr {$y + $l / 2.0 - 0.2}]]
}

# Via stack between two metals over one box
proc stack {from to x0 y0 x1 y1} {
    set cuts {1 via1 2 via2 3 via3 4 via4}
    for {set m $from} {$m < $to} {incr m} {
        rect [dict get $cuts $m] $x0 $y0 $x1 $y1
    }
}

# ---------------------------------------------------------------------------
# TIA inverter
# ---------------------------------------------------------------------------
# PMOS over NMOS, so that the gate rows and the drain straps meet between
# them, and the tail below. The MOS bypass is split into three rows to the
# right, because no point of its p-diffusion may lie 15 um or more from an
# n-tap (LU.3).

proc tia_inverter {x0 y0} {
    global pin_at

    mos xmp $x0 $y0
    mos xmn $x0 [expr {$y0 - 14.85}]
    mos xmt $x0 [expr {$y0 - 36.4}]
    set bypass_x [expr {$x0 + 67.9}]
    foreach row {0 1 2} {
        mos xmc$row $bypass_x [expr {$y0 - 84.0 - 28.2 * $row}] xmc
    }

    set wp [geo xmp w]
    set wn [geo xmn w]
    set wt [geo xmt w]

    # Straps
    set p_vdd  [strap xmp [expr {$wp / 4.0}] even 1]
    set p_out  [strap xmp [expr {-$wp / 4.0}] odd]
    set n_out  [strap xmn [expr {$wn / 4.0}] odd]
    set n_tail [strap xmn [expr {-$wn / 4.0}] even 1]
    set t_tail [strap xmt [expr {$wt / 4.0}] odd]
    set t_vss  [strap xmt [expr {-$wt / 4.0}] even 1]
    foreach row {0 1 2} {
        set c_vdd($row) [strap xmc$row 0 all 1]
    }
    set well_x [expr {[ring_x xmc0] + 0.265}]
    set well_dx [expr {$well_x - $bypass_x}]
    rect nwell [expr {$bypass_x - $well_dx}] [ring_y xmc2 s] $well_x [ring_y xmc0 n]

    # IN: PMOS bottom row, NMOS top row, NMOS bottom row round the left side
    set yp [bar_y xmp s]
    set yn_top [bar_y xmn n]
    set yn_bot [bar_y xmn s]
    rect m1 [expr {$x0 - 0.25}] $yp [expr {$x0 + 0.25}] $yn_top
    set loop_top [expr {$y0 - 8.3}]
    set loop_bot [expr {$yn_bot - 1.2}]
    set loop_x [expr {$x0 - 4.5}]
    set xg [gate xmn 0]
    rect m1 [expr {$xg - 0.145}] $yn_bot [expr {$xg + 0.145}] $loop_bot
    rect m1 $loop_x [expr {$loop_bot - 0.15}] [expr {$xg + 0.145}] [expr {$loop_bot + 0.15}]
    rect m1 [expr {$loop_x - 0.15}] $loop_bot [expr {$loop_x + 0.15}] $loop_top
    rect m1 $loop_x [expr {$loop_top - 0.15}] [expr {$x0 + 0.25}] [expr {$loop_top + 0.15}]

    # OUT: NMOS upper strap to PMOS lower strap
    rect m2 [expr {$x0 - 1.0}] [lindex $n_out 0] [expr {$x0 + 1.0}] [lindex $p_out 1]

    # TAIL: NMOS lower strap to the tail's drain strap, then a spine left of
    # the bypass rows, which takes their gate rows out through the ring
    rect m2 [expr {$x0 - 1.0}] [lindex $t_tail 0] [expr {$x0 + 1.0}] [lindex $n_tail 1]
    set spine [expr {[geo xmc0 x] - [ring_x xmc0] + [geo xmc0 x] - 1.2}]
    set tail_y [expr {$y0 - 25.0}]
    rect m2 [expr {$x0 - 1.0}] [expr {$tail_y - 0.5}] [expr {$spine + 0.5}] [expr {$tail_y + 0.5}]
    set bottom [bar_y xmc2 s]
    rect m2 [expr {$spine - 0.5}] [expr {$bottom - 0.3}] [expr {$spine + 0.5}] [expr {$tail_y + 0.5}]
    foreach row {0 1 2} {
        foreach side {n s} {
            set yb [bar_y xmc$row $side]
            rect m1 [expr {$spine - 0.3}] [expr {$yb - 0.115}] [gate xmc$row 0] [expr {$yb + 0.115}]
            rect m1 [expr {$spine - 0.3}] [expr {$yb - 0.2}] [expr {$spine + 0.3}] [expr {$yb + 0.2}]
            rect via1 [expr {$spine - 0.3}] [expr {$yb - 0.2}] [expr {$spine + 0.3}] [expr {$yb + 0.2}]
        }
    }

    # VB_TIA: tail bottom row
    set yt [bar_y xmt s]
    rect m1 [expr {$x0 - 0.25}] [expr {$yt - 2.0}] [expr {$x0 + 0.25}] $yt
    set pin_at(VB_TIA) [list m1 $x0 [expr {$yt - 1.8}]]

    # VDD_TIA: metal 3 rail above the PMOS, fed from the PMOS and bypass straps
    global tia_rail
    set rail_y [lindex $tia_rail 0]
    # The bypass feed is metal 4 so that the VSS rail can cross it
    set xc [expr {[ring_x xmc0] + 2.0}]
    set riser 7.0
    rect m3 [expr {$x0 - $riser}] [lindex $p_vdd 0] [expr {$x0 + $riser}] $rail_y
    rect via2 [expr {$x0 - $riser}] [lindex $p_vdd 0] [expr {$x0 + $riser}] [lindex $p_vdd 1]
    rect m4 [expr {$xc - 1.0}] [lindex $c_vdd(2) 0] [expr {$xc + 1.0}] [lindex $tia_rail 1]
    rect via3 [expr {$xc - 1.0}] $rail_y [expr {$xc + 1.0}] [lindex $tia_rail 1]
    foreach row {0 1 2} {
        lassign $c_vdd($row) ya yb
        rect m2 [ring_x xmc0] $ya [expr {$xc + 1.0}] $yb
        stack 2 4 [expr {$xc - 1.0}] $ya [expr {$xc + 1.0}] $yb
    }

    # VSS: metal 3 rail below the tail, fed from the tail strap and the NMOS ring
    set rail_v [expr {$y0 - 54.0}]
    rect m3 [expr {$x0 - 9.0}] [expr {$rail_v - 2.0}] [expr {$x0 + 8.0}] $rail_v
    rect m3 [expr {$x0 - 1.0}] $rail_v [expr {$x0 + 1.0}] [lindex $t_vss 1]
    rect via2 [expr {$x0 - 1.0}] [lindex $t_vss 0] [expr {$x0 + 1.0}] [lindex $t_vss 1]

    # The NMOS sits in its own p-well on TAIL, so VSS ripple does not reach
    # TIA_OUT through its body. The deep n-well holds the PMOS as well,
    # because a separate one would have to keep 4.5 um from the PMOS's well.
    set top [expr {[ring_y xmp n] + 1.5}]
    set bottom [expr {[ring_y xmn s] - 2.3}]
    set side [expr {[ring_x xmp] + 1.5}]
    box values [grid [expr {$x0 - $side}]]um [grid $bottom]um [grid [expr {$x0 + $side}]]um [grid $top]um
    sky130::deep_nwell_draw
    rect nwell [expr {$x0 - $side}] [expr {[ring_y xmp s] - 0.6}] [expr {$x0 + $side}] $top

    # Tail sources up to the VSS rail
    global vss_rail
    set xr [expr {[ring_x xmn] + 1.0}]
    rect m3 $xr $rail_v [expr {$xr + 1.0}] [lindex $vss_rail 1]
}

# ---------------------------------------------------------------------------
# Feedback bank
# ---------------------------------------------------------------------------
# Resistor row left to right: dummy, Rf1, Rf2, Rp, Rf3, Rf4, dummy. The
# segment sits under Rp. Range switch, drivers and replica switch follow in
# columns to the right, PMOS over NMOS, with IN between the rows.

proc tia_feedback {bx by} {
    global pin_at tia_rail vss_rail

    res bank $bx $by
    set yx [expr {$by - [geo bank l] / 2.0 - 3.455 - [lindex $::size(xrs) 2] / 2.0 - 2.855}]
    res xrs $bx $yx

    # One n-well under both rows, because their own wells would stand
    # closer than the well spacing
    set margin 0.265
    rect nwell [expr {[res_ring_x xrs w] - $margin}] [res_ring_y xrs n] \
        [expr {[res_ring_x xrs e] + $margin}] [res_ring_y bank s]

    # Dummies to the ring
    foreach i {0 6} side {w e} {
        foreach end {n s} {
            lassign [head bank $i $end lower] x0 y0 x1 y1
            lassign [head bank $i $end upper] u0 v0 u1 v1
            set xr [res_ring_x bank $side]
            rect m1 $xr [expr {min($y0, $v0)}] [expr {$side eq "w" ? $x0 : $x1}] [expr {max($y1, $v1)}]
        }
    }

    # Series string and Rp
    lassign [head bank 1 s upper] - ya
    lassign [head bank 1 s lower] - - - yb
    foreach {a b} {1 2 4 5} {
        rect m1 [lindex [head bank $a s lower] 0] $ya [lindex [head bank $b s lower] 2] $yb
    }
    rect m1 [expr {$bx - 1.0}] [lindex [head xrs 0 n upper] 1] [expr {$bx + 1.0}] [lindex [head bank 3 s upper] 3]

    # TIA_OUT over Rf1 and Rp
    lassign [head bank 1 n upper] - out0 - out1
    foreach i {1 3} {
        lassign [head bank $i n upper] x0 y0 x1 y1
        rect via1 [expr {$x0 + 0.3}] $y0 [expr {$x1 - 0.3}] $y1
    }
    set out_left [expr {$bx - 29.0}]
    rect m2 $out_left $out0 [expr {$bx + 26.0}] $out1

    # NF2 over Rp in metal 3
    lassign [head bank 2 n lower] - n0 - n1
    foreach i {2 4} {
        set x [unit bank $i]
        rect m2 [expr {$x - 1.0}] $n0 [expr {$x + 1.0}] $n1
        rect via1 [expr {$x - 1.0}] $n0 [expr {$x + 1.0}] $n1
        rect via2 [expr {$x - 1.0}] $n0 [expr {$x + 1.0}] $n1
    }
    rect m3 [expr {[unit bank 2] - 1.0}] $n0 [expr {[unit bank 4] + 1.0}] $n1

    # NF4 out to the right
    set x [unit bank 5]
    rect via1 [expr {$x - 1.0}] $n0 [expr {$x + 1.0}] $n1
    set nf4_x [expr {$bx + 56.05}]
    rect m2 [expr {$x - 1.0}] $n0 [expr {$nf4_x + 0.4}] $n1
    stack 2 4 [expr {$nf4_x - 0.4}] $n0 [expr {$nf4_x + 0.4}] $n1

    # Segment end (NP2)
    lassign [head xrs 0 s upper] - np_y0 - np_y1
    rect via1 [expr {$bx - 1.0}] $np_y0 [expr {$bx + 1.0}] $np_y1
    rect via2 [expr {$bx - 1.0}] $np_y0 [expr {$bx + 1.0}] $np_y1
    set np_x [expr {$bx + 27.5}]
    rect m2 [expr {$bx - 1.0}] $np_y0 [expr {$bx + 1.0}] $np_y1
    rect m3 [expr {$bx - 1.0}] $np_y0 [expr {$np_x + 0.5}] $np_y1

    # Range switch
    set xa [expr {$bx + 37.0}]
    set yp [expr {$by + 4.0}]
    set yn [expr {$by - 14.0}]
    mos xswp $xa $yp xswp t
    mos xswn $xa $yn xswn l

    # Straps of 0.4 um, because each crossing of the other net's strips adds
    # to the IN to NP2 capacitance, which acts across Rf in the high range.
    # IN is on the NMOS's middle strip, under the IN link.
    set p_np2 [strap xswp [expr {[geo xswp w] / 4.0}] odd 0 0.4]
    set p_in  [strap xswp [expr {-[geo xswp w] / 4.0}] even 0 0.4]
    set n_in  [strap xswn [expr {[geo xswn w] / 4.0}] odd 0 0.4]
    set n_np2 [strap xswn [expr {-[geo xswn w] / 4.0}] even 0 0.4]
    rect m2 [expr {$xa - 0.3}] [lindex $n_in 0] [expr {$xa + 0.3}] [lindex $p_in 1]
    foreach band [list $p_np2 $n_np2] name {xswp xswn} {
        lassign $band y0 y1
        rect m2 [expr {$np_x - 0.5}] $y0 [strip $name 0] $y1
        rect via2 [expr {$np_x - 0.5}] $y0 [expr {$np_x + 0.5}] $y1
    }
    rect m3 [expr {$np_x - 0.5}] $np_y0 [expr {$np_x + 0.5}] [lindex $p_np2 1]
    set in_y [expr {$by - 5.0}]

    # Cp under the segment end line, bottom plate on NP2, top plate up to
    # the TIA_OUT line
    lassign [mim xcp [expr {$np_x + 1.0}] [expr {$by - 4.0}]] t0 t1 t2 t3
    set out_x [expr {$np_x - 2.0}]
    rect m4 [expr {$out_x - 0.4}] [expr {$t3 - 0.3}] [expr {$out_x + 0.4}] $out1
    stack 2 4 [expr {$out_x - 0.4}] $out0 [expr {$out_x + 0.4}] $out1

    # Drivers
    set vssq_drops {}
    set x1 [expr {$xa + 12.0}]
    set x2 [expr {$xa + 16.0}]
    mos xd1p $x1 [expr {$by + 3.0}] xd1p r
    mos xd1n $x1 [expr {$by - 14.0}] xd1n r
    mos xd2p $x2 [expr {$by + 3.0}] xd2p r
    mos xd2n $x2 [expr {$by - 14.0}] xd2n r
    foreach d {1 2} {
        set x [set x$d]
        set p xd${d}p
        set n xd${d}n
        set yp_d [geo $p y]
        set yn_d [geo $n y]

        # Output on strip 0. The PMOS source joins its ring on strip 1, the
        # NMOS source goes up to the VSSQ bus in metal 5.
        strip_via [expr {$x - 0.22}] [expr {$yp_d - 0.5}] [expr {$yp_d + 0.5}]
        strip_via [expr {$x - 0.22}] [expr {$yn_d - 0.35}] [expr {$yn_d + 0.35}]
        rect m2 [expr {$x - 0.35}] [expr {$yn_d - 0.35}] [expr {$x - 0.09}] [expr {$yp_d + 0.5}]
        rect m1 [expr {$x + 0.105}] [expr {$yp_d - 0.5}] [ring_x $p] [expr {$yp_d + 0.5}]
        strip_via [expr {$x + 0.22}] [expr {$yn_d - 0.35}] [expr {$yn_d + 0.35}]
        rect m2 [expr {$x + 0.09}] [expr {$yn_d - 0.2}] [expr {$x + 1.9}] [expr {$yn_d + 0.2}]
        up_to_m5 [expr {$x + 1.6}] $yn_d
        lappend vssq_drops [expr {$x + 1.6}] $yn_d

        # Gate link
        rect m1 [expr {$x - 0.145}] [expr {[bar_y $n n] - 0.115}] [expr {$x + 0.145}] [expr {[bar_y $p s] + 0.115}]

        # Supplies
        set xr [ring_x $p]
        set yr [expr {$yp_d + 1.0}]
        rect m1 [expr {$xr - 0.13}] [expr {$yr - 0.3}] [expr {$xr + 0.13}] [expr {$yr + 0.3}]
        stack 1 3 [expr {$xr - 0.13}] [expr {$yr - 0.3}] [expr {$xr + 0.13}] [expr {$yr + 0.3}]
        rect m3 [expr {$xr - 0.3}] [expr {$yr - 0.3}] [expr {$xr + 0.3}] [lindex $tia_rail 1]
        set xr [ring_x $n]
        set yr [expr {$yn_d - 0.8}]
        rect via1 [expr {$xr - 0.13}] [expr {$yr - 0.3}] [expr {$xr + 0.13}] [expr {$yr + 0.3}]
        rect m2 [expr {$xr - 0.13}] [lindex $vss_rail 0] [expr {$xr + 0.3}] [expr {$yr + 0.3}]
        rect via2 [expr {$xr - 0.13}] [lindex $vss_rail 0] [expr {$xr + 0.3}] [lindex $vss_rail 1]
    }

    # SEL_N: xswp gate row to driver 1 and the input of driver 2
    set y [bar_y xswp s]
    set xe [expr {[ring_x xswp] + 0.8}]
    rect m1 [gate xswp [expr {[geo xswp nf] - 1}]] [expr {$y - 0.115}] [expr {$xe + 0.6}] [expr {$y + 0.115}]
    rect m1 $xe [expr {$y - 0.25}] [expr {$xe + 0.6}] [expr {$y + 0.25}]
    rect via1 $xe [expr {$y - 0.25}] [expr {$xe + 0.6}] [expr {$y + 0.25}]
    rect m2 $xe [expr {$y - 0.25}] [expr {$x1 - 0.09}] [expr {$y + 0.25}]
    set ym [expr {$by - 2.0}]
    rect m1 [expr {$x2 - 1.5}] [expr {$ym - 0.15}] [expr {$x2 + 0.145}] [expr {$ym + 0.15}]
    rect m1 [expr {$x2 - 1.5}] [expr {$ym - 0.2}] [expr {$x2 - 1.1}] [expr {$ym + 0.2}]
    rect via1 [expr {$x2 - 1.5}] [expr {$ym - 0.2}] [expr {$x2 - 1.1}] [expr {$ym + 0.2}]
    rect m2 [expr {$x1 - 0.35}] [expr {$ym - 0.2}] [expr {$x2 - 1.1}] [expr {$ym + 0.2}]

    # SEL: xswn gate row to driver 2, in metal 3 over driver 1
    set y [bar_y xswn n]
    set xe [expr {[ring_x xswn] + 1.0}]
    join_rows xswn [expr {$xe + 0.3}]
    rect m1 $xe [expr {$y - 0.25}] [expr {$xe + 0.6}] [expr {$y + 0.25}]
    stack 1 3 $xe [expr {$y - 0.25}] [expr {$xe + 0.6}] [expr {$y + 0.25}]
    rect m3 $xe [expr {$y - 0.25}] [expr {$x2 - 0.09}] [expr {$y + 0.25}]
    rect via2 [expr {$x2 - 0.35}] [expr {$y - 0.25}] [expr {$x2 - 0.09}] [expr {$y + 0.25}]

    # RANGE: driver 1 input, down in metal 4
    set yr [expr {$by - 7.5}]
    rect m1 $x1 [expr {$yr - 0.15}] [expr {$x1 + 1.1}] [expr {$yr + 0.15}]
    rect m1 [expr {$x1 + 0.6}] [expr {$yr - 0.3}] [expr {$x1 + 1.2}] [expr {$yr + 0.3}]
    stack 1 4 [expr {$x1 + 0.6}] [expr {$yr - 0.3}] [expr {$x1 + 1.2}] [expr {$yr + 0.3}]
    set pin_at(RANGE) [list m4 [expr {$x1 + 0.9}] $yr]
    set range_x [expr {$x1 + 0.9}]

    # Replica switch
    set xb [expr {$xa + 23.0}]
    mos xrepp $xb $yp xrepp t
    mos xrepn $xb $yn xrepn l
    set p_nf4 [strap xrepp [expr {[geo xrepp w] / 4.0}] odd]
    set p_in  [strap xrepp [expr {-[geo xrepp w] / 4.0}] even]
    set n_in  [strap xrepn [expr {[geo xrepn w] / 4.0}] even]
    set n_nf4 [strap xrepn [expr {-[geo xrepn w] / 4.0}] odd]
    rect m2 [expr {$xb - 1.0}] [lindex $n_in 0] [expr {$xb + 1.0}] [lindex $p_in 1]
    foreach band [list $p_nf4 $n_nf4] name {xrepp xrepn} {
        lassign $band y0 y1
        rect m2 [expr {$nf4_x - 0.4}] $y0 [strip $name 0] $y1
        stack 2 4 [expr {$nf4_x - 0.4}] $y0 [expr {$nf4_x + 0.4}] $y1
    }
    rect m4 [expr {$nf4_x - 0.4}] [lindex $n_nf4 0] [expr {$nf4_x + 0.4}] $n1

    # IN of both switches joined between the rows
    rect m3 [expr {$xa - 0.3}] [expr {$in_y - 0.5}] [expr {$xb + 1.0}] [expr {$in_y + 0.5}]
    rect via2 [expr {$xa - 0.3}] [expr {$in_y - 0.5}] [expr {$xa + 0.3}] [expr {$in_y + 0.5}]
    rect via2 [expr {$xb - 1.0}] [expr {$in_y - 0.5}] [expr {$xb + 1.0}] [expr {$in_y + 0.5}]

    # Replica gates: PMOS to VSSQ in metal 5, NMOS to the rail. On VSS the
    # PMOS's channel would couple IN to the substrate.
    set y [bar_y xrepp s]
    set xv [expr {[ring_x xrepp] + 1.2}]
    rect m1 [gate xrepp [expr {[geo xrepp nf] - 1}]] [expr {$y - 0.115}] [expr {$xv + 0.6}] [expr {$y + 0.115}]
    rect m1 $xv [expr {$y - 0.25}] [expr {$xv + 0.6}] [expr {$y + 0.25}]
    rect via1 $xv [expr {$y - 0.25}] [expr {$xv + 0.6}] [expr {$y + 0.25}]
    up_to_m5 [expr {$xv + 0.3}] $y
    set pin_at(vssq_gate) [list [expr {$xv + 0.3}] $y]
    set y [bar_y xrepn n]
    set xd [expr {$xv + 1.4}]
    join_rows xrepn [expr {$xd + 0.3}]
    rect m1 $xd [expr {$y - 0.25}] [expr {$xd + 0.6}] [expr {$y + 0.25}]
    rect via1 $xd [expr {$y - 0.25}] [expr {$xd + 0.6}] [expr {$y + 0.25}]
    rect m2 $xd [expr {$y - 0.25}] [expr {$xd + 0.6}] [lindex $tia_rail 1]
    rect via2 $xd [lindex $tia_rail 0] [expr {$xd + 0.6}] [lindex $tia_rail 1]

    # Input limit right of the switch column, in the range switch's well
    # extended down. IN on the odd strips under the IN line, VSSQ on the
    # even strips, TIA_OUT from Cp's top plate to the upper gate row. The
    # TIA_OUT line passes above Cp's bottom-plate tab, which is NP2.
    set xl [expr {$xa + 5.0}]
    set yl [expr {$by - 8.5}]
    mos xlim $xl $yl xlim l
    join_rows xlim [expr {[ring_x xlim] + 1.0}]
    rect nwell [expr {[ring_xl xlim] - 0.3}] [ring_y xlim n] [expr {[ring_x xlim] + 0.3}] [ring_y xswp s]
    strap xlim [expr {$in_y - $yl}] {1 3}
    foreach k {1 3} {
        set xs [strip xlim $k]
        rect via2 [expr {$xs - 0.3}] [expr {$in_y - 0.35}] [expr {$xs + 0.3}] [expr {$in_y + 0.35}]
    }
    set yg [bar_y xlim n]
    set xg [expr {[ring_x xlim] + 1.0}]
    stack 1 4 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    set yt [expr {$t3 + 1.1}]
    rect m4 [expr {$t2 - 1.0}] [expr {$t3 - 0.3}] $t2 [expr {$yt + 0.3}]
    rect m4 [expr {$t2 - 1.0}] [expr {$yt - 0.3}] [expr {$xg + 0.3}] [expr {$yt + 0.3}]
    rect m4 [expr {$xg - 0.3}] [expr {$yg - 0.3}] [expr {$xg + 0.3}] [expr {$yt + 0.3}]
    set y [expr {$yl - [geo xlim w] / 2.0 + 1.5}]
    strap xlim [expr {$y - $yl}] {0 2 4}
    set xq [expr {[strip xlim 4] + 2.0}]
    rect m2 [strip xlim 4] [expr {$y - 0.5}] [expr {$xq + 0.35}] [expr {$y + 0.5}]
    up_to_m5 $xq $y
    lappend vssq_drops $xq $y

    # VSSQ bus in metal 5 under the drivers, up to the replica's gate
    lassign $pin_at(vssq_gate) xv yv
    set yb [expr {$yn - 3.0}]
    rect m5 [expr {$xq - 0.8}] [expr {$yb - 1.0}] [expr {$xv + 0.8}] [expr {$yb + 1.0}]
    foreach {x y} $vssq_drops {
        rect m5 [expr {$x - 0.8}] [expr {$yb - 1.0}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
    rect m5 [expr {$xv - 0.8}] [expr {$yb - 1.0}] [expr {$xv + 0.8}] $yv

    # Switch bodies
    foreach name {xswp xrepp} {
        set x [geo $name x]
        set y [ring_y $name n]
        rect m1 [expr {$x - 1.0}] [expr {$y - 0.115}] [expr {$x + 1.0}] [expr {$y + 0.4}]
        stack 1 3 [expr {$x - 1.0}] [expr {$y + 0.0}] [expr {$x + 1.0}] [expr {$y + 0.4}]
        rect m3 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [lindex $tia_rail 1]
    }
    # NMOS body taps at the foot of the ring, below the lower strap, which
    # covers the middle of the narrow replica
    foreach name {xswn xrepn} {
        set x [ring_xl $name]
        set y [expr {[ring_y $name s] + 0.35}]
        stack 1 3 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
        rect m3 [expr {$x - 0.3}] [lindex $vss_rail 0] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # Bank ring to the VSSQ bus, which runs on to the left in metal 5
    set bank_x [res_ring_x bank e]
    set bank_y [expr {$by - 13.5}]
    stack 1 4 [expr {$bank_x - 0.16}] [expr {$bank_y - 0.3}] [expr {$bank_x + 0.16}] [expr {$bank_y + 0.3}]
    via4 $bank_x $bank_y
    rect m5 [expr {$bank_x - 0.8}] [expr {$yb - 1.0}] [expr {$xq - 0.8}] [expr {$yb + 1.0}]

    # Doublet branch under the VSS rail: xrc in series units, xcc with its
    # bottom plate reached through the generator's metal 4 tab
    res xrc [expr {$bx - 1.0}] [expr {$by - 48.0}]
    series xrc
    set last [expr {[geo xrc nf] - 1}]
    lassign [head xrc $last s upper] x0 y0 x1 y1
    stack 1 4 $x0 $y0 $x1 $y1
    set nc_y [expr {$y0 - 1.5}]
    lassign [mim xcc [expr {$bx + 25.0}] [expr {$by - 43.0}]] c0 c1 c2 c3
    rect m4 $x0 $nc_y $x1 $y1
    rect m4 $x0 $nc_y [expr {($c0 + $c2) / 2.0}] [expr {$nc_y + 1.0}]
    rect m4 [expr {($c0 + $c2) / 2.0 - 1.0}] $nc_y [expr {($c0 + $c2) / 2.0 + 1.0}] $c1
    set tab [expr {$bx + 25.0 - 0.73 + [lindex $::size(xcc) 0] / 2.0 + 1.4}]
    set np_mid [expr {($np_y0 + $np_y1) / 2.0}]
    stack 3 4 [expr {$np_x - 0.5}] $np_y0 [expr {$np_x + 0.5}] $np_y1
    rect m4 [expr {$np_x - 0.5}] $np_y0 [expr {$tab + 0.24}] $np_y1
    rect m4 [expr {$tab - 0.24}] [expr {$by - 43.0}] [expr {$tab + 0.24}] $np_y1
    lassign [head xrc 0 s upper] x0 y0 x1 y1
    stack 1 4 $x0 $y0 $x1 $y1
    set pin_at(out_low) [list [expr {($x0 + $x1) / 2.0}] [expr {$y0 - 1.5}] $y1]

    # xrc ring up to the bank's tie in metal 5
    set xr [res_ring_x xrc e]
    set yr [expr {[geo xrc y] + [geo xrc l] / 2.0 + 2.0}]
    stack 1 4 [expr {$xr - 0.16}] [expr {$yr - 0.3}] [expr {$xr + 0.16}] [expr {$yr + 0.3}]
    via4 $xr $yr
    rect m5 [expr {$xr - 0.8}] [expr {$yr - 0.8}] [expr {$bank_x + 0.8}] [expr {$yr + 0.8}]
    rect m5 [expr {$bank_x - 0.8}] [expr {$yr - 0.8}] [expr {$bank_x + 0.8}] $bank_y

    set pin_at(fb_out) [list $out_left $out0 $out1]
}

# ---------------------------------------------------------------------------
# Filter
# ---------------------------------------------------------------------------
# Resistor units in series in one row, IN on the right unit next to the
# inverter and REF on the left unit next to the capacitors. The capacitors
# sit in two rows on either side of the VDD rail, which ties their bottom
# plates, and their top plates meet in metal 4 above the upper row.

proc s2d_filter {fx fy cx cy} {
    global pin_at tia_rail vss_rail

    res filter $fx $fy
    set last [expr {[geo filter nf] - 1}]
    series filter

    # Ring to VSS
    set xr [res_ring_x filter e]
    set yr [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    stack 1 3 [expr {$xr - 0.16}] [expr {$yr - 0.3}] [expr {$xr + 0.16}] [expr {$yr + 0.3}]

    # Capacitors
    set pitch_x [expr {[lindex $::size(xc) 0] + 4.0}]
    set half_y [expr {[lindex $::size(xc) 1] / 2.0 + 0.2}]
    set rows [list [expr {[lindex $tia_rail 0] - $half_y}] [expr {[lindex $tia_rail 1] + $half_y}]]
    set plates {}
    foreach column {0 1} {
        foreach row {0 1} {
            lappend plates [mim xc [expr {$cx - $pitch_x * $column}] [lindex $rows $row]]
        }
    }

    # Top plates: down the columns, then across above the upper row
    set top [expr {[lindex $plates 1 3] + 1.5}]
    foreach column {0 1} {
        lassign [lindex $plates [expr {2 * $column}]] x0 y0 x1 y1
        set xm [expr {($x0 + $x1) / 2.0}]
        rect m4 [expr {$xm - 1.0}] $y1 [expr {$xm + 1.0}] [expr {$top + 1.0}]
    }
    lassign [lindex $plates 0] - - ra -
    lassign [lindex $plates 2] rb - - -
    rect m4 [expr {($rb + [lindex $plates 2 2]) / 2.0 - 1.0}] $top [expr {($ra + [lindex $plates 0 0]) / 2.0 + 1.0}] [expr {$top + 1.0}]

    # REF: left unit down to the lower row's plate in metal 4
    lassign [head filter 0 s upper] x0 y0 x1 y1
    stack 1 4 [expr {$x0 + 0.0}] $y0 [expr {$x1 - 0.0}] $y1
    set ref_y [expr {$y0 - 1.5}]
    set xm [expr {([lindex $plates 0 0] + [lindex $plates 0 2]) / 2.0}]
    rect m4 [expr {$x0 - 0.1}] $ref_y [expr {$x1 + 0.1}] $y1
    rect m4 [expr {$xm - 1.0}] $ref_y [expr {$x1 + 0.1}] [expr {$ref_y + 1.0}]
    rect m4 [expr {$xm - 1.0}] $ref_y [expr {$xm + 1.0}] [lindex $plates 0 1]

    # IN: right unit
    lassign [head filter $last s upper] x0 y0 x1 y1
    stack 1 4 $x0 $y0 $x1 $y1

    set pin_at(REF) [list m4 $xm [expr {$top + 0.5}]]
    set pin_at(ref_top) [list [expr {$top + 1.0}]]
    set pin_at(FIN) [list m4 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# ---------------------------------------------------------------------------
# gain1
# ---------------------------------------------------------------------------
# The pair's two rows share one isolated p-well in deep n-well, tied to the
# tail through the rows' guard rings. A (xm_inp) takes INP and drains to
# OUTN, B (xm_inn) takes INN and drains to OUTP. Gate lines run above,
# between and below the rows, A to the left and B to the right. Loads sit
# above the well, the tail rows to the right.

proc gain1 {gx gy} {
    global size pin_at tia_rail vss_rail
    lassign $size(pair) kind wf l k
    set row_nf [expr {4 * $k + 4}]
    set size(pair_row) [list $kind $wf $l $row_nf]

    # Rows
    set hy [expr {$wf / 2.0 + 0.275 + 0.51}]
    set rows [list $gy [expr {$gy - 2.0 * $hy - 3.4}]]
    set order {{A B B A} {B A A B}}
    foreach r {0 1} {
        mos pair$r $gx [lindex $rows $r] pair_row r 0
    }
    set xl [expr {[ring_xl pair0] - 0.13}]
    set xr [expr {[ring_x pair0] + 0.13}]
    set x_a   [expr {$xl - 2.0}]
    set x_on  [expr {$xl - 3.5}]
    set x_b   [expr {$xr + 2.0}]
    set x_op  [expr {$xr + 3.5}]
    set x_t   [expr {$xr + 5.0}]

    # Gate lines: above row 0, between the rows, below row 1
    set ya0 [expr {[ring_y pair0 n] + 0.8}]
    set yb0 [expr {$ya0 + 1.0}]
    set ya1 [expr {[ring_y pair0 s] - 0.8}]
    set yb1 [expr {$ya1 - 1.0}]
    set ya2 [expr {[ring_y pair1 s] - 0.8}]
    set yb2 [expr {$ya2 - 1.0}]
    foreach y [list $ya0 $ya1 $ya2] {
        rect m2 $x_a [expr {$y - 0.25}] [expr {[strip pair0 $row_nf] + 0.5}] [expr {$y + 0.25}]
    }
    foreach y [list $yb0 $yb1 $yb2] {
        rect m2 [expr {[strip pair0 0] - 0.5}] [expr {$y - 0.25}] $x_b [expr {$y + 0.25}]
    }
    rect m3 [expr {$x_a - 0.3}] [expr {$ya2 - 0.25}] [expr {$x_a + 0.3}] [expr {$ya0 + 0.25}]
    rect m3 [expr {$x_b - 0.3}] [expr {$yb2 - 0.25}] [expr {$x_b + 0.3}] [expr {$yb0 + 0.25}]
    foreach y [list $ya0 $ya1 $ya2] {
        rect via2 [expr {$x_a - 0.3}] [expr {$y - 0.25}] [expr {$x_a + 0.3}] [expr {$y + 0.25}]
    }
    foreach y [list $yb0 $yb1 $yb2] {
        rect via2 [expr {$x_b - 0.3}] [expr {$y - 0.25}] [expr {$x_b + 0.3}] [expr {$y + 0.25}]
    }

    foreach r {0 1} {
        set name pair$r
        set near [expr {$r == 0 ? [list n $ya0 $yb0 s $ya1 $yb1] : [list n $ya1 $yb1 s $ya2 $yb2]}]

        # Segment gates, each row of contacts with its own bar and stub
        for {set m 0} {$m < 4} {incr m} {
            set device [lindex $order $r $m]
            set first [expr {2 + $m * $k}]
            set lastf [expr {$first + $k - 1}]
            foreach {side ya yb} $near {
                set fingers {}
                for {set j $first} {$j <= $lastf} {incr j} {
                    if {![geo $name alternate] || ($j % 2 == 1) == ($side eq "n")} {
                        lappend fingers $j
                    }
                }
                set yc [bar_y $name $side]
                set x0 [expr {[gate $name [lindex $fingers 0]] - 0.145}]
                set x1 [expr {[gate $name [lindex $fingers end]] + 0.145}]
                rect m1 $x0 [expr {$yc - 0.115}] $x1 [expr {$yc + 0.115}]
                set xs [expr {($x0 + $x1) / 2.0}]
                set yl [expr {$device eq "A" ? $ya : $yb}]
                rect m1 [expr {$xs - 0.15}] [expr {min($yc, $yl)}] [expr {$xs + 0.15}] [expr {max($yc, $yl)}]
                rect via1 [expr {$xs - 0.16}] [expr {$yl - 0.25}] [expr {$xs + 0.16}] [expr {$yl + 0.25}]
            }
        }

        # Dummy gates to their own strips, which are on TAIL
        foreach pair [list {0 1} [list [expr {$row_nf - 2}] [expr {$row_nf - 1}]]] {
            foreach side {n s} {
                set yc [bar_y $name $side]
                set x0 [expr {[gate $name [lindex $pair 0]] - 0.145}]
                set x1 [expr {[gate $name [lindex $pair 1]] + 0.145}]
                rect m1 $x0 [expr {$yc - 0.115}] $x1 [expr {$yc + 0.115}]
            }
            set j [lindex $pair 0]
            set xs [strip $name [expr {$j + 1}]]
            rect m1 [expr {$xs - 0.115}] [bar_y $name s] [expr {$xs + 0.115}] [bar_y $name n]
        }

        # Straps: TAIL with the ring, then each drain
        set tail_strips {}
        set a_strips {}
        set b_strips {}
        for {set s 0} {$s <= $row_nf} {incr s} {
            set m [expr {($s - 2) / $k}]
            if {$s % 2 == 0 || $s < 2 || $s > $row_nf - 2} {
                lappend tail_strips $s
            } elseif {[lindex $order $r $m] eq "A"} {
                lappend a_strips $s
            } else {
                lappend b_strips $s
            }
        }
        set t_band [strap $name 0 $tail_strips 1]
        set a_band [strap $name [expr {$wf / 4.0}] $a_strips]
        set b_band [strap $name [expr {-$wf / 4.0}] $b_strips]
        lassign $t_band y0 y1
        rect m2 [ring_x $name] $y0 [expr {$x_t + 0.4}] $y1
        rect via2 [expr {$x_t - 0.4}] $y0 [expr {$x_t + 0.4}] $y1
        lassign $a_band y0 y1
        rect m2 [expr {$x_on - 0.4}] $y0 [strip $name 0] $y1
        rect via2 [expr {$x_on - 0.4}] $y0 [expr {$x_on + 0.4}] $y1
        lassign $b_band y0 y1
        rect m2 [strip $name $row_nf] $y0 [expr {$x_op + 0.4}] $y1
        rect via2 [expr {$x_op - 0.4}] $y0 [expr {$x_op + 0.4}] $y1
    }

    # Deep n-well with its n-tap frame on VDD
    set dx0 [expr {$x_on - 1.5}]
    set dx1 [expr {$x_t + 1.5}]
    set dy0 [expr {$yb2 - 1.5}]
    set dy1 [expr {$yb0 + 1.5}]
    box values [grid $dx0]um [grid $dy0]um [grid $dx1]um [grid $dy1]um
    sky130::deep_nwell_draw
    set yt [expr {$dy0 + 0.03}]
    rect mcon [expr {$dx0 + 1.0}] [expr {$yt - 0.085}] [expr {$dx1 - 1.0}] [expr {$yt + 0.085}]
    rect m1 [expr {$dx0 + 0.94}] [expr {$yt - 0.145}] [expr {$dx1 - 0.94}] [expr {$yt + 0.145}]

    # Loads: dummy, P, N, P, N, P, N, dummy
    set ly [expr {$dy1 + 12.0}]
    res loads $gx $ly
    foreach i {0 7} side {w e} {
        foreach end {n s} {
            lassign [head loads $i $end lower] x0 y0 x1 y1
            lassign [head loads $i $end upper] - v0 - v1
            rect m1 [res_ring_x loads $side] [expr {min($y0, $v0)}] [expr {$side eq "w" ? $x0 : $x1}] [expr {max($y1, $v1)}]
        }
    }
    lassign [head loads 1 n lower] x0 y0
    lassign [head loads 6 n upper] - - x1 y1
    rect m1 $x0 $y0 $x1 $y1
    set lp [expr {[lindex [head loads 1 s upper] 1] - 1.0}]
    set ln [expr {$lp - 1.0}]
    rect m2 $x_on [expr {$ln - 0.25}] [expr {[unit loads 6] + 0.5}] [expr {$ln + 0.25}]
    rect m2 [expr {[unit loads 1] - 0.5}] [expr {$lp - 0.25}] $x_op [expr {$lp + 0.25}]
    foreach i {1 2 3 4 5 6} {
        lassign [head loads $i s upper] x0 y0 x1 y1
        set xs [unit loads $i]
        set yl [expr {$i % 2 == 1 ? $lp : $ln}]
        rect m1 [expr {$xs - 0.15}] $yl [expr {$xs + 0.15}] $y1
        rect via1 [expr {$xs - 0.16}] [expr {$yl - 0.25}] [expr {$xs + 0.16}] [expr {$yl + 0.25}]
    }
    rect m3 [expr {$x_on - 0.4}] [expr {$ln - 0.25}] [expr {$x_on + 0.4}] [lindex $rows 0]
    rect via2 [expr {$x_on - 0.4}] [expr {$ln - 0.25}] [expr {$x_on + 0.4}] [expr {$ln + 0.25}]
    rect m3 [expr {$x_on - 0.4}] [expr {[lindex $rows 1] + $wf / 4.0 - 0.5}] [expr {$x_on + 0.4}] [lindex $rows 0]
    rect m3 [expr {$x_op - 0.4}] [expr {[lindex $rows 1] - $wf / 4.0 - 0.5}] [expr {$x_op + 0.4}] [expr {$lp + 0.25}]
    rect via2 [expr {$x_op - 0.4}] [expr {$lp - 0.25}] [expr {$x_op + 0.4}] [expr {$lp + 0.25}]

    # Load supply and ring
    set x_vdd [expr {$x_t + 3.5}]
    lassign [head loads 6 n upper] x0 y0 x1 y1
    stack 1 4 $x0 $y0 $x1 $y1
    rect m4 $x0 $y0 [expr {$x_vdd + 0.5}] $y1
    rect m4 [expr {$x_vdd - 0.5}] [expr {$yt - 0.145}] [expr {$x_vdd + 0.5}] $y1
    set pin_at(vdd_column) [list $x_vdd [expr {$yt - 0.145}] $y1]
    stack 1 4 [expr {$x_vdd - 0.5}] [expr {$yt - 0.145}] [expr {$x_vdd + 0.5}] [expr {$yt + 0.145}]
    rect m1 [expr {$dx1 - 1.0}] [expr {$yt - 0.145}] [expr {$x_vdd + 0.5}] [expr {$yt + 0.145}]

    # Tail rows to the right, stacked upwards from the well's bottom, drains
    # to TAIL, sources and rings to VSS
    global tail_rows
    lassign $size(tail) - wt lt ntf
    set half_w [expr {($ntf * ($lt + 0.29) + 1.14) / 2.0 + 0.3}]
    set tx [expr {$x_vdd + 3.0 + $half_w}]
    set thy [expr {$wt / 2.0 + 0.275 + 0.51 + 0.3}]
    set x_vss [expr {$tx + $half_w + 1.7}]
    set tail_ys $rows
    set gate_ys {}
    for {set t 0} {$t < $tail_rows} {incr t} {
        set ty [expr {$dy0 + $thy + $t * (2.0 * $thy + 1.5)}]
        mos tail$t $tx $ty tail r
        set d_band [strap tail$t [expr {$wt / 4.0}] odd]
        set s_band [strap tail$t [expr {-$wt / 4.0}] even 1]
        lassign $d_band y0 y1
        rect m2 [expr {$x_t - 0.4}] $y0 [strip tail$t 0] $y1
        rect via2 [expr {$x_t - 0.4}] $y0 [expr {$x_t + 0.4}] $y1
        lappend tail_ys $y0 $y1
        lassign $s_band y0 y1
        rect m2 [ring_x tail$t] $y0 [expr {$x_vss + 0.5}] $y1
        stack 2 4 [expr {$x_vss - 0.5}] $y0 [expr {$x_vss + 0.5}] $y1
        set top_vss $y1
        set gate_y [bar_y tail$t s]
        rect m1 [expr {[gate tail$t 0] - 1.0}] [expr {$gate_y - 0.115}] [gate tail$t 0] [expr {$gate_y + 0.115}]
        lappend gate_ys $gate_y
    }
    set gxl [expr {[gate tail0 0] - 1.0}]
    rect m1 [expr {$gxl - 0.3}] [lindex $gate_ys 0] [expr {$gxl + 0.3}] [lindex $gate_ys end]
    set tail_ys [lsort -real $tail_ys]
    rect m3 [expr {$x_t - 0.4}] [expr {[lindex $tail_ys 0] - 0.5}] [expr {$x_t + 0.4}] [expr {[lindex $tail_ys end] + 0.5}]
    rect m4 [expr {$x_vss - 0.5}] [lindex $vss_rail 0] [expr {$x_vss + 0.5}] $top_vss
    rect via3 [expr {$x_vss - 0.5}] [lindex $vss_rail 0] [expr {$x_vss + 0.5}] [lindex $vss_rail 1]

    set pin_at(vss_column) $x_vss
    set pin_at(G1P) [list m3 $x_op [expr {[lindex $rows 0]}]]
    set pin_at(G1N) [list m3 $x_on [expr {[lindex $rows 0] - 2.0}]]
    set pin_at(VB_GAIN) [list m1 $gxl [lindex $gate_ys 0]]
    set pin_at(g1_inp) [list $x_a $ya0 $ya2]
    set pin_at(g1_inn) [list $x_b $yb0 $yb2 $yb1]
}

# ---------------------------------------------------------------------------
# TIA rail
# ---------------------------------------------------------------------------
# Feed row right of gain1's tail, its units in parallel from VDD above to the
# rail below, then the decoupling array of stacked MIM pairs. The middle
# plates (metal 4, VDD_TIA) meet round the array's columns and reach the
# rail's end through via3. The outer plates (metal 3 sheet and metal 5) are
# on VSSQ. VDD and VSSQ run in metal 5.

proc tia_rail {fx fy ax} {
    global size pin_at tia_rail vss_rail decap_grid

    # Feed units, rail heads below and VDD heads above
    res feed $fx $fy
    set last [expr {[geo feed nf] - 1}]
    set left [lindex [head feed 0 s upper] 0]
    set right [lindex [head feed $last s upper] 2]
    lassign [head feed 0 s upper] - ys0 - ys1
    rect m3 $left [lindex $tia_rail 0] $right $ys1
    lassign [head feed 0 n upper] - yn0 - yn1
    set vdd_y [expr {($yn0 + $yn1) / 2.0}]
    rect m4 $left [expr {$vdd_y - 0.6}] $right [expr {$vdd_y + 0.6}]
    paint_box via4 $left [expr {$vdd_y - 0.6}] $right [expr {$vdd_y + 0.6}]
    for {set i 0} {$i <= $last} {incr i} {
        stack 1 3 {*}[head feed $i s upper]
        stack 1 4 {*}[head feed $i n upper]
    }
    global tia_band
    sandwich [expr {$left + 0.3}] [expr {[lindex $tia_band 1] - 0.6}] [expr {$right - 0.3}] [expr {$ys1 - 0.3}]

    # VDD plate over the upper heads with the pin, and a branch to gain1's
    # load column
    rect m5 [expr {$left - 0.8}] [expr {$vdd_y - 0.8}] [expr {$right + 0.8}] [expr {$vdd_y + 12.0}]
    set pin_at(VDD) [list m5 $fx [expr {$vdd_y + 6.0}]]
    lassign $pin_at(vdd_column) x_vdd
    paint_box m4 [expr {$x_vdd - 0.6}] [expr {$vdd_y - 0.6}] [expr {$x_vdd + 0.6}] [expr {$vdd_y + 0.6}]
    via4 $x_vdd $vdd_y
    rect m5 [expr {$x_vdd - 0.8}] [expr {$vdd_y - 0.8}] $left [expr {$vdd_y + 0.8}]

    # Ring down to VSS in metal 2, under the rail
    set xr [res_ring_x feed e]
    set yr [expr {$fy - [geo feed l] / 2.0 - 1.0}]
    rect via1 [expr {$xr - 0.13}] [expr {$yr - 0.5}] [expr {$xr + 0.13}] [expr {$yr + 0.5}]
    rect m2 [expr {$xr - 0.13}] [lindex $vss_rail 0] [expr {$xr + 0.6}] [expr {$yr + 0.5}]
    rect via2 [expr {$xr - 0.13}] [lindex $vss_rail 0] [expr {$xr + 0.6}] [lindex $vss_rail 1]
    rect m3 [lindex $::vss_span 1] [lindex $vss_rail 0] [expr {$xr + 0.6}] [lindex $vss_rail 1]

    # Decoupling array centred on the rail
    lassign $decap_grid columns rows
    set pitch_x 58.0
    set pitch_y 52.0
    set rail_y [expr {([lindex $tia_rail 0] + [lindex $tia_rail 1]) / 2.0}]
    set x0 [expr {$ax + 38.0}]
    set y0 [expr {$rail_y - ($rows - 1) / 2.0 * $pitch_y}]
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            decap_site [expr {$x0 + $c * $pitch_x}] [expr {$y0 + $r * $pitch_y}]
        }
    }
    set x_last [expr {$x0 + ($columns - 1) * $pitch_x}]
    set y_last [expr {$y0 + ($rows - 1) * $pitch_y}]

    # Middle plates (VDD_TIA): a left bar over column 0's plate edges, and
    # wide buses above and below, which each column's bar joins
    global tia_band
    lassign $tia_band band0 band1 band_top
    set bus_top [expr {$y_last + 26.4}]
    set bus_bottom [expr {$y0 - 26.4}]
    set bus_width 13.0
    set plate_left [expr {$x0 - 27.8}]
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x0 + $c * $pitch_x}]
        rect m4 [expr {$xc - 15.0}] [expr {$bus_bottom - $bus_width}] [expr {$xc - 5.0}] [expr {$bus_top + $bus_width}]

        # The upper capacitors' bottom-plate columns in metal 5 run through,
        # because the 1.2 um between rows is under the metal 5 spacing
        rect m5 [expr {$xc - 28.4}] [expr {$y0 - 25.4}] [expr {$xc - 26.4}] [expr {$y_last + 25.4}]
    }
    set bus_right [expr {$x_last - 5.0}]
    rect m4 $ax $bus_top $bus_right [expr {$bus_top + $bus_width}]
    rect m4 $ax [expr {$bus_bottom - $bus_width}] $bus_right $bus_bottom
    rect m4 $ax [expr {$bus_bottom - $bus_width}] $plate_left [expr {$bus_top + $bus_width}]

    # Rail landing: the feed's metal 3 runs on to the bar, cut arrays up to
    # the bar and to column 0's metal 5
    set sheet_left [expr {$ax + 6.0}]
    rect m3 $right $band0 [expr {$sheet_left - 0.45}] $ys1
    paint_box via3 [expr {$ax + 0.3}] [expr {$band0 + 0.3}] [expr {$sheet_left - 0.75}] [expr {$band1 - 0.3}]
    paint_box via4 [expr {$ax + 0.3}] [expr {$band0 + 0.3}] [expr {$plate_left - 0.3}] [expr {$band1 - 0.3}]
    rect m5 $ax $band0 [expr {$x0 - 26.4}] $band_top
    set pin_at(rail_end) [expr {$sheet_left - 0.45}]

    # Lower plates as one sheet with the pin at its left margin. A finger
    # of the sheet passes under the bar to the branch that serves the
    # switch column in metal 5.
    rect m3 $sheet_left [expr {$y0 - 25.6}] [expr {$x_last + 28.5}] [expr {$y_last + 25.6}]
    lassign $pin_at(vssq_gate) xq yq
    set yq0 [expr {$yq - 7.2}]
    set yq1 [expr {$yq + 0.8}]
    set xi [expr {$ax - 6.5}]
    rect m3 $xi $yq0 $sheet_left $yq1
    rect m4 $xi $yq0 [expr {$ax - 0.45}] $yq1
    paint_box via3 [expr {$xi + 0.3}] [expr {$yq0 + 0.3}] [expr {$ax - 0.75}] [expr {$yq1 - 0.3}]
    paint_box via4 [expr {$xi + 0.3}] [expr {$yq0 + 0.3}] [expr {$ax - 0.75}] [expr {$yq1 - 0.3}]
    rect m5 [expr {$xq - 0.8}] $yq0 [expr {$ax - 0.45}] $yq1
    set pin_at(VSSQ) [list m3 [expr {$sheet_left + 1.0}] [expr {($yq0 + $yq1) / 2.0}]]
}

# ---------------------------------------------------------------------------
# Rail strap
# ---------------------------------------------------------------------------
# VDD_TIA from the inverter to the decoupling in metal 3, 4 and 5 together,
# joined by cut arrays. Metal 4 and the cuts stop short of the risers of
# other nets that cross the band in metal 4.

proc rail_strap {x0 x1 gaps} {
    global tia_band
    lassign $tia_band band0 band1 band_top
    rect m3 $x0 $band0 $x1 $band1
    paint_box m5 $x0 $band0 $x1 $band_top
    set edges [concat $x0 [lsort -real $gaps] $x1]
    foreach {a b} $edges {
        rect m4 $a [expr {$band0 + 0.05}] $b $band1
        paint_box via3 [expr {$a + 0.3}] [expr {$band0 + 0.35}] [expr {$b - 0.3}] [expr {$band1 - 0.3}]
        paint_box via4 [expr {$a + 0.3}] [expr {$band0 + 0.35}] [expr {$b - 0.3}] [expr {$band1 - 0.3}]
    }
}

# One stacked site with its plates centred at x y. The lower capacitor has
# its contacts on the left, the upper one, mirrored, on the right, because
# their contacts may not overlap. The lower one's bottom-plate column is
# widened on the right and tied to the upper top plate through via4.
proc decap_site {x y} {
    global size
    mim_cell xdec m3_1 {ccov +45}
    mim_cell xdeq m3_2 {ccov +45}

    # The generators centre each cell, not its plate
    box values 0 0 0 0
    getcell dev_xdec child 0 0 parent [grid [expr {$x + 0.73}]]um [grid $y]um
    box values 0 0 0 0
    getcell dev_xdeq h child 0 0 parent [grid [expr {$x - 2.345}]]um [grid $y]um

    # Upper top plate to the lower bottom plate
    set half [expr {[lindex $size(xdec) 1] / 2.0 - 0.5}]
    paint_box m4 [expr {$x + 26.16}] [expr {$y - $half}] [expr {$x + 27.9}] [expr {$y + $half}]
    paint_box m5 [expr {$x + 22.5}] [expr {$y - $half}] [expr {$x + 27.9}] [expr {$y + $half}]
    for {set k -3} {$k <= 3} {incr k} {
        via4 [expr {$x + 27.1}] [expr {$y + 7.5 * $k}]
    }
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

proc core {} {
    global pin_at tia_rail vss_rail tia_band

    # The bank's n-well keeps 4.5 um from the inverter's deep n-well
    tia_inverter 0 0
    tia_feedback 37.0 -2.0
    s2d_filter -20.0 -20.0 -56.5 0
    rails

    # IN: inverter gate loop to the switch columns, in metal 4 over the bank
    set trunk {-12.85 -11.85}
    lassign $trunk t0 t1
    rect m1 0.25 -8.45 12.45 -8.15
    stack 1 4 11.85 -8.6 12.45 -8.0
    rect m4 11.85 $t0 12.45 -8.0
    stack 2 4 73.75 $t0 74.25 $t1
    rect m4 11.85 $t0 74.3 $t1
    set pin_at(IN) [list m1 6.0 -8.3]

    # TIA_OUT: trunk from the inverter to the filter and down to xrc
    stack 2 4 -0.5 $t0 0.5 $t1
    rect m4 -14.5 $t0 9.0 $t1
    lassign $pin_at(out_low) x y0 y1
    rect m4 -6.0 $y0 -5.0 $t1
    rect m4 -6.0 $y0 [expr {$x + 0.5}] [expr {$y0 + 1.0}]
    rect m4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
    lassign $pin_at(FIN) layer x y
    rect m4 -14.5 [expr {$y - 0.35}] -13.5 $t1
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.35}] -13.5 [expr {$y + 0.35}]
    set pin_at(TIA_OUT) [list m4 5.0 -12.35]

    # gain1 over the VDD rail, INN from the trunk, INP from the capacitors
    gain1 30.0 66.0
    tia_rail 175.0 24.0 214.0
    lassign $pin_at(g1_inn) x_b - - yb1
    rect m4 8.0 $t0 9.0 [expr {$yb1 + 0.25}]
    rect m4 8.0 [expr {$yb1 - 0.25}] [expr {$x_b + 0.3}] [expr {$yb1 + 0.25}]
    rect via3 [expr {$x_b - 0.3}] [expr {$yb1 - 0.25}] [expr {$x_b + 0.3}] [expr {$yb1 + 0.25}]
    lassign $pin_at(g1_inp) x_a
    lassign $pin_at(REF) - xm
    lassign $pin_at(ref_top) top
    rect m4 $xm [expr {$top - 1.0}] [expr {$x_a + 0.3}] $top
    rect via3 [expr {$x_a - 0.3}] [expr {$top - 1.0}] [expr {$x_a + 0.3}] $top

    # Bank head line down the INN riser, which keeps TIA_OUT clear of the IN
    # wiring at the bank's left end
    lassign $pin_at(fb_out) - out0 out1
    stack 2 4 8.1 $out0 8.9 $out1

    # VDD_TIA strap, down to the inverter's riser, clear of the INN riser
    # and gain1's VSS column
    set x_vss $pin_at(vss_column)
    rail_strap -7.0 $pin_at(rail_end) [list 7.5 9.5 [expr {$x_vss - 1.0}] [expr {$x_vss + 1.0}]]
    sandwich -6.7 8.0 6.7 [expr {[lindex $tia_band 0] + 0.3}]

    # VSS of the filter ring
    rect m3 -15.5 [lindex $vss_rail 0] -14.5 [lindex $vss_rail 1]
    set pin_at(VSS) [list m3 0.0 [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]]
    set pin_at(VDD_TIA) [list m3 0.0 [expr {([lindex $tia_rail 0] + [lindex $tia_rail 1]) / 2.0}]]
}

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

proc rails {} {
    global tia_rail vss_rail tia_span vss_span
    rect m3 [lindex $tia_span 0] [lindex $tia_rail 0] [lindex $tia_span 1] [lindex $tia_rail 1]
    rect m3 [lindex $vss_span 0] [lindex $vss_rail 0] [lindex $vss_span 1] [lindex $vss_rail 1]
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

set top_cell core
load $top_cell -silent
snap internal

core
foreach port {IN G1P G1N TIA_OUT REF RANGE VB_TIA VB_GAIN VDD VSS VSSQ VDD_TIA} {
    lassign $pin_at($port) layer x y
    pin $port $layer $x $y
}

select top cell
file mkdir build/gds
gds write build/gds/$top_cell.gds
quit -noprompt
