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
set size(xmn)     {nfet_01v8_lvt   10      0.15   12}
set size(xmt)     {nfet_01v8_lvt   25      0.5    16}
set size(xmc)     {pfet_01v8       25      2.5    40}

# Straps
set strap_height  1.0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# One kit MOS generator call in its own cell, placed with its centre at x y,
# with both gate contact rows strapped in metal 1
proc mos {name x y {sized ""}} {
    global size dev top_cell
    if {$sized eq ""} {
        set sized $name
    }
    lassign $size($sized) kind w l nf
    if {[lsearch [cellname list allcells] dev_$sized] < 0} {
        load dev_$sized -silent
        set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [dict create w $w l $l nf $nf viasrc 100 viadrn 100 viagate 100 viagr 100]]
        sky130::sky130_fd_pr__${kind}_draw $params
        load $top_cell -silent
    }
    box values 0 0 0 0
    getcell dev_$sized child 0 0 parent [grid $x]um [grid $y]um

    # The generator stretches the finger pitch below 0.185 um of gate length
    set half [expr {ceil(max($l, 0.185) * 100.0 - 1e-6) / 200.0}]
    set gate_to_pad [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch [expr {2 * $half + 0.29}] pad $gate_to_pad]
    gate_bar $name n
    gate_bar $name s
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
    rect m1 [expr {[gate $name 0] - 0.145}] [expr {$yc - 0.115}] \
        [expr {[gate $name $last] + 0.145}] [expr {$yc + 0.115}]
    return $yc
}

# Via from a gate row up to metal 2, widened away from the fingers
proc gate_via {name side x} {
    set dy [expr {[geo $name w] / 2.0 + [geo $name pad]}]
    if {$side eq "n"} {
        set y0 [expr {[geo $name y] + $dy - 0.115}]
        set y1 [expr {$y0 + 0.32}]
    } else {
        set y1 [expr {[geo $name y] - $dy + 0.115}]
        set y0 [expr {$y1 - 0.32}]
    }
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Metal 2 strap across the strips at offset dy from the centre, with vias on
# the strips of one parity (even, odd or all). With body set, the strap runs
# on to the guard ring's right side and ties it in.
proc strap {name dy parity {body 0}} {
    global strap_height
    set yc [expr {[geo $name y] + $dy}]
    set y0 [expr {$yc - $strap_height / 2.0}]
    set y1 [expr {$yc + $strap_height / 2.0}]
    set nf [geo $name nf]
    set x1 [expr {$body ? [ring_x $name] + 0.13 : [strip $name $nf] + 0.13}]
    rect m2 [expr {[strip $name 0] - 0.13}] $y0 $x1 $y1
    for {set k 0} {$k <= $nf} {incr k} {
        if {$parity eq "all" || ($parity eq "even") == ($k % 2 == 0)} {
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
        mos xmc$row $bypass_x [expr {$y0 - 44.0 - 28.2 * $row}] xmc
    }

    set wp [geo xmp w]
    set wn [geo xmn w]
    set wt [geo xmt w]

    # Straps
    set p_vdd  [strap xmp [expr {$wp / 4.0}] even 1]
    set p_out  [strap xmp [expr {-$wp / 4.0}] odd]
    set n_out  [strap xmn [expr {$wn / 4.0}] odd]
    set n_tail [strap xmn [expr {-$wn / 4.0}] even]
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
    set pin_at(IN) [list m1 $x0 $loop_top]

    # OUT: NMOS upper strap to PMOS lower strap
    rect m2 [expr {$x0 - 1.0}] [lindex $n_out 0] [expr {$x0 + 1.0}] [lindex $p_out 1]
    set pin_at(OUT) [list m2 $x0 [expr {$y0 - 8.0}]]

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

    # VDD: metal 3 rail above the PMOS, fed from the PMOS and bypass straps
    set rail_y [expr {$y0 + 16.0}]
    set xc [expr {[ring_x xmc0] + 2.0}]
    rect m3 [expr {$x0 - 9.0}] $rail_y [expr {$xc + 1.0}] [expr {$rail_y + 2.0}]
    rect m3 [expr {$x0 - 1.0}] [lindex $p_vdd 0] [expr {$x0 + 1.0}] $rail_y
    rect via2 [expr {$x0 - 1.0}] [lindex $p_vdd 0] [expr {$x0 + 1.0}] [lindex $p_vdd 1]
    rect m3 [expr {$xc - 1.0}] [lindex $c_vdd(2) 0] [expr {$xc + 1.0}] $rail_y
    foreach row {0 1 2} {
        lassign $c_vdd($row) ya yb
        rect m2 [ring_x xmc0] $ya [expr {$xc + 1.0}] $yb
        rect via2 [expr {$xc - 1.0}] $ya [expr {$xc + 1.0}] $yb
    }
    set pin_at(VDD) [list m3 $x0 [expr {$rail_y + 1.0}]]

    # VSS: metal 3 rail below the tail, fed from the tail strap and the NMOS ring
    set rail_v [expr {$y0 - 54.0}]
    rect m3 [expr {$x0 - 9.0}] [expr {$rail_v - 2.0}] [expr {$x0 + 8.0}] $rail_v
    rect m3 [expr {$x0 - 1.0}] $rail_v [expr {$x0 + 1.0}] [lindex $t_vss 1]
    rect via2 [expr {$x0 - 1.0}] [lindex $t_vss 0] [expr {$x0 + 1.0}] [lindex $t_vss 1]
    set xr [ring_x xmn]
    set yr [geo xmn y]
    rect m1 [expr {$xr - 0.13}] [expr {$yr - 0.5}] [expr {$xr + 0.13}] [expr {$yr + 0.5}]
    rect via1 [expr {$xr - 0.13}] [expr {$yr - 0.5}] [expr {$xr + 0.13}] [expr {$yr + 0.5}]
    rect m2 [expr {$xr - 0.13}] [expr {$yr - 0.5}] [expr {$xr + 2.0}] [expr {$yr + 0.5}]
    rect via2 [expr {$xr + 1.0}] [expr {$yr - 0.5}] [expr {$xr + 2.0}] [expr {$yr + 0.5}]
    rect m3 [expr {$xr + 1.0}] $rail_v [expr {$xr + 2.0}] [expr {$yr + 0.5}]
    set pin_at(VSS) [list m3 $x0 [expr {$rail_v - 1.0}]]
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

if {![info exists top_cell]} {
    set top_cell core
}
load $top_cell -silent
snap internal

if {$top_cell eq "tia_inverter"} {
    tia_inverter 0 0
    foreach port {IN OUT VB_TIA VDD VSS} {
        lassign $pin_at($port) layer x y
        pin $port $layer $x $y
    }
}

select top cell
file mkdir build/gds
gds write build/gds/$top_cell.gds
quit -noprompt
