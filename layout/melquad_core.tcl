# =============================================================================
# melquad_core.tcl        Melquad core layout from device and track tables
# =============================================================================

# Every terminal is brought to a vertical metal3 wire on its own grid column,
# which runs straight to its net's horizontal metal4 track in the band between
# the nfet row (A, below) and the pfet row (B, above). Row A columns sit on
# even multiples of 0.7 um and row B columns on odd ones, so the two rows
# never share a column. Stage 2 is drawn first at x > 0 and stage 1 is its
# mirror image about x = 0.

# -----------------------------------------------------------------------------
# Conveyor table
# -----------------------------------------------------------------------------

# Each row lists the units from the axis outward: instance, model, finger
# width, length, fingers, then gate, source, drain and bulk nets. A device
# split into units for a common-centroid group keeps its schematic name with
# a letter added, and netgen merges the parallel units back. Nets in lower
# case are the conveyor's own, the rest are the core's ports.
set conveyor_b {
    {MP1a  pfet_01v8_lvt 5    1   3  Y     tail  gn    tail}
    {MP2a  pfet_01v8_lvt 5    1   3  XFB   tail  dn    tail}
    {MP2b  pfet_01v8_lvt 5    1   3  XFB   tail  dn    tail}
    {MP1b  pfet_01v8_lvt 5    1   3  Y     tail  gn    tail}
    {MPT   pfet_01v8     10   2   16 PB    VDD   tail  VDD}
    {MPG   pfet_01v8     10   1   4  PB    VDD   h     VDD}
    {MPZIa pfet_01v8_lvt 7.5  0.5 3  pd    VDD   ai    VDD}
    {MPZPa pfet_01v8_lvt 7.5  0.5 3  pd    VDD   zpp   VDD}
    {MPDa  pfet_01v8_lvt 7.5  0.5 3  pd    VDD   pds   VDD}
    {MPDb  pfet_01v8_lvt 7.5  0.5 3  pd    VDD   pds   VDD}
    {MPZPb pfet_01v8_lvt 7.5  0.5 3  pd    VDD   zpp   VDD}
    {MPZIb pfet_01v8_lvt 7.5  0.5 3  pd    VDD   ai    VDD}
    {MPDC  pfet_01v8     7.5  1   8  pcas  pds   pd    VDD}
    {MPZPC pfet_01v8     7.5  1   8  pcas  zpp   zpc   VDD}
    {MPZPS pfet_01v8_lvt 7.5  0.5 4  pcas2 zpc   ZP    VDD}
    {MPZIC pfet_01v8     7.5  1   8  pcas  ai    bic   VDD}
    {MPSa  pfet_01v8     10   1   6  PB    VDD   sp    VDD}
    {MPZBa pfet_01v8     10   1   6  PB    VDD   zbp   VDD}
    {MPZBb pfet_01v8     10   1   6  PB    VDD   zbp   VDD}
    {MPSb  pfet_01v8     10   1   6  PB    VDD   sp    VDD}
    {MPSC  pfet_01v8     10   1   12 pcas  sp    s     VDD}
    {MPZBC pfet_01v8     10   1   12 pcas  zbp   zbc   VDD}
    {MPZBS pfet_01v8_lvt 7.5  0.5 4  pcas2 zbc   ZN    VDD}
    {MPCB  pfet_01v8     10   1   2  PB    VDD   ncas  VDD}
    {MPPB  pfet_01v8     3    1   1  pcas  VDD   pcas  VDD}
    {MPPB2 pfet_01v8_lvt 1    1   1  pb2   VDD   pb2   VDD}
    {MPPB3 pfet_01v8_lvt 1    1   1  pcas2 pb2   pcas2 pb2}
    {MBTP  pfet_01v8     12   1   4  PB    VDD   btp   VDD}
    {MBRP  pfet_01v8     4    0.5 4  sdn   btp   brp   VDD}
    {MBIP  pfet_01v8     4    0.5 4  zpn   btp   gzp   VDD}
    {MBIN  pfet_01v8     4    0.5 4  znn   btn   gzn   VDD}
    {MBRN  pfet_01v8     4    0.5 4  bi    btn   brn   VDD}
    {MBTN  pfet_01v8     12   1   4  PB    VDD   btn   VDD}
    {XCC   cap_mim_m3_1  13   13  1  hc    gn    -     -}
}
set conveyor_a {
    {MN1a  nfet_01v8_lvt 10   1   6  dn    VSS   dn    VSS}
    {MN2a  nfet_01v8_lvt 10   1   6  dn    VSS   gn    VSS}
    {MN2b  nfet_01v8_lvt 10   1   6  dn    VSS   gn    VSS}
    {MN1b  nfet_01v8_lvt 10   1   6  dn    VSS   dn    VSS}
    {MNG   nfet_01v8_lvt 10   0.5 6  gn    VSS   h     VSS}
    {XRC   res_high_po_0p35 0.35 4.5 1 h     hc    -     -}
    {MNF   nfet_01v8_lvt 5    0.5 8  h     X     pd    VSS}
    {MNZPa nfet_01v8     8    1   2  s     VSS   zpn   VSS}
    {MNDa  nfet_01v8     8    1   2  s     VSS   sdn   VSS}
    {MNBa  nfet_01v8     8    1   2  s     VSS   xs    VSS}
    {MNBb  nfet_01v8     8    1   2  s     VSS   xs    VSS}
    {MNDb  nfet_01v8     8    1   2  s     VSS   sdn   VSS}
    {MNZPb nfet_01v8     8    1   2  s     VSS   zpn   VSS}
    {MNBC  nfet_01v8     8    1   6  ncas  xs    X     VSS}
    {MNDC  nfet_01v8     8    1   6  ncas  sdn   s     VSS}
    {MNZPC nfet_01v8_lvt 8    1   6  gzp   zpn   ZP    VSS}
    {MNZNa nfet_01v8     4    0.5 3  bic   VSS   znn   VSS}
    {MNZIDa nfet_01v8    4    0.5 2  bic   VSS   bi    VSS}
    {MNSSa nfet_01v8     4    0.5 1  bic   VSS   ssn   VSS}
    {MNSSb nfet_01v8     4    0.5 1  bic   VSS   ssn   VSS}
    {MNZIDb nfet_01v8    4    0.5 2  bic   VSS   bi    VSS}
    {MNZNb nfet_01v8     4    0.5 3  bic   VSS   znn   VSS}
    {MNZIDC nfet_01v8    8    1   6  ncas  bi    bic   VSS}
    {MNSSC nfet_01v8     8    1   3  ncas  ssn   s     VSS}
    {MNZNC nfet_01v8_lvt 8    1   6  gzn   znn   ZN    VSS}
    {MNCB  nfet_01v8     1.5  1   1  ncas  VSS   ncas  VSS}
    {MNPB  nfet_01v8     2    1   1  NB    VSS   pcas  VSS}
    {MNPB2 nfet_01v8     1    4   1  NB    VSS   pcas2 VSS}
    {MBDP  nfet_01v8     4    1   1  brp   VSS   brp   VSS}
    {MBOP  nfet_01v8     4    1   1  brp   VSS   gzp   VSS}
    {MBON  nfet_01v8     4    1   1  brn   VSS   gzn   VSS}
    {MBDN  nfet_01v8     4    1   1  brn   VSS   brn   VSS}
}

# Bank switches and gate drivers, from the resistor array outward.
set bank_a {
    {MNHI  nfet_01v8_lvt 5    0.15 4 rh    VCM   shi   VSS}
    {MNLO  nfet_01v8_lvt 5    0.15 4 rh_n  VCM   slo   VSS}
    {MNI1  nfet_01v8     1    0.15 1 RANGE_HI VSS rh_n VSS}
    {MNI2  nfet_01v8     1    0.15 1 rh_n  VSS   rh    VSS}
}
set bank_b {
    {MPHI  pfet_01v8_lvt 5    0.35 4 rh_n  VCM   shi   VDD}
    {MPLO  pfet_01v8_lvt 5    0.35 4 rh    VCM   slo   VDD}
    {MPI1  pfet_01v8     2    0.15 1 RANGE_HI VDD rh_n VDD}
    {MPI2  pfet_01v8     2    0.15 1 rh_n  VDD   rh    VDD}
}

# Resistor array, left to right: D dummy, A stage 1, B stage 2. Each stage's
# segments are joined in series in the order they appear.
set hi_order [split DABBAABBAD ""]
set lo_order [split DABBAABBAABBAABBAABBAABBAABBAABBAD ""]
set hi_length 20.16
set lo_length 20.52
set segment_pitch 4.2

# Integrating capacitor quarters, top row first (stage 1 = A, stage 2 = B).
set mim_rows {{A B B A} {B A A B}}
set mim_size 20.4
set mim_pitch_x 24.5
set mim_pitch_y 24
set strip_pitch 3.2

# -----------------------------------------------------------------------------
# Track table
# -----------------------------------------------------------------------------

# Tracks are packed from the bottom of the band in this order. The two stages'
# tracks of one net go to the same level when their spans do not overlap, so
# the band is drawn as a mirror image. Nets missing here follow in the order
# met. The hc nets take a double track for the via4 that lands on them.
set track_order {
    b?_hi1 b?_hi2 b?_hi3
    b?_lo1 b?_lo2 b?_lo3 b?_lo4 b?_lo5 b?_lo6 b?_lo7 b?_lo8
    b?_lo9 b?_lo10 b?_lo11 b?_lo12 b?_lo13 b?_lo14 b?_lo15
    b?_shi b?_slo b?_rh b?_rh_n x? vcm range_hi
    c?_xs c?_zpn c?_sdn c?_ssn c?_s c?_znn c?_bi c?_dn c?_gn c?_h c?_pd c?_ncas
    c?_gzp c?_gzn c?_brp c?_brn
    zp? zn? c?_zpp c?_zpc c?_sp c?_ai c?_bic c?_pds c?_zbp c?_zbc c?_pcas c?_pcas2 c?_pb2
    c?_btp c?_btn c?_tail
    y? xfb? pb nb vss vdd c?_hc
}
set wide_nets {c1_hc c2_hc}

# The X tracks reach across the axis, where the resistor array is not a
# mirror image. Each gets the mirror of the other's span as well, and they sit
# on their own levels between vss shield tracks, one level clear of each. The
# wires to the nearer track run on to the level under the farther one, so
# both X nets carry the same length of metal3.
set shielded_pairs {x?}
set shield_gap 1
set ports {y1 xfb1 x1 zp1 zn1 y2 xfb2 x2 zp2 zn2 node_i node_q vcm range_hi pb nb vdd vss}

# -----------------------------------------------------------------------------
# Geometry helpers
# -----------------------------------------------------------------------------

set pitch 0.7
set band_pitch 1.0
set row_a_top -1.5
set terminals {}
set dry 0

proc on_grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc paint_box {layer x1 y1 x2 y2} {
    if {$::dry} { return }
    box [on_grid [expr {min($x1,$x2)}]]um [on_grid [expr {min($y1,$y2)}]]um \
        [on_grid [expr {max($x1,$x2)}]]um [on_grid [expr {max($y1,$y2)}]]um
    paint $layer
}

proc paint_square {layer x y size {sy ""}} {
    if {$sy eq ""} { set sy $size }
    paint_box $layer [expr {$x - $size/2.0}] [expr {$y - $sy/2.0}] \
        [expr {$x + $size/2.0}] [expr {$y + $sy/2.0}]
}

proc stack_via1 {x y} { paint_square m1 $x $y 0.32 0.26; paint_square m2 $x $y 0.32 0.26; paint_square via1 $x $y 0.26 }
proc stack_via2 {x y} { paint_square m2 $x $y 0.37; paint_square m3 $x $y 0.34; paint_square via2 $x $y 0.28 }
proc stack_via3 {x y} { paint_square m3 $x $y 0.34 0.38; paint_square m4 $x $y 0.34; paint_square via3 $x $y 0.32 }
proc stack_via4 {x y} { paint_square m4 $x $y 1.18; paint_square m5 $x $y 1.6; paint_square via4 $x $y 1.18 }

# Column index of x on the wire grid; rows A and B own even and odd columns.
proc column_of {x} { return [expr {int(round($x / $::pitch))}] }

# Next free column at or beyond x, moving in dir, for the given row.
proc next_column {x row dir} {
    set k [expr {$dir > 0 ? int(ceil($x / $::pitch - 1e-6)) : int(floor($x / $::pitch + 1e-6))}]
    set parity [expr {$row eq "A" ? 0 : 1}]
    while {($k & 1) != $parity} { incr k $dir }
    return [expr {$k * $::pitch}]
}

proc terminal {net x y layer} { lappend ::terminals [list $net [on_grid $x] [on_grid $y] $layer] }

proc place_device {inst device params cx cy} {
    if {$::dry} { return }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $inst {*}$params
    select cell $inst
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    move to [on_grid [expr {$cx - $w/2.0}]]um [on_grid [expr {$cy - $h/2.0}]]um
    select clear
}

# Net name of a table entry for a stage: core ports in capitals take the
# stage number where they have one, the rest get the block prefix.
proc net_of {name stage prefix} {
    if {$name eq "-"} { return "" }
    if {[string is upper [string index $name 0]]} {
        set lower [string tolower $name]
        if {$lower in {y xfb x zp zn}} { return $lower$stage }
        return $lower
    }
    return ${prefix}${stage}_$name
}

# -----------------------------------------------------------------------------
# MOS unit
# -----------------------------------------------------------------------------

proc mos_pitch {l} {
    set he [expr {ceil(max($l, 0.185) / 2.0 * 200.0 - 1e-6) / 200.0}]
    return [expr {2.0 * $he + 0.29}]
}

proc mos_size {model w l nf} {
    set hw [expr {$nf * [mos_pitch $l] / 2.0 + 0.57}]
    set hh [expr {$w / 2.0 + ([string match p* $model] ? 0.83 : 0.785)}]
    return [list $hw $hh]
}

# Columns for bulk, source, drain and gate(s), starting at the unit's near
# edge and moving in dir. Returns the attach x of each and the far edge.
proc mos_columns {model w l nf cx row dir} {
    lassign [mos_size $model $w $l $nf] hw hh
    set last [expr {$cx + $dir * $nf * [mos_pitch $l] / 2.0}]
    set x [next_column [expr {$cx - $dir * ($hw - 0.3)}] $row $dir]
    set b $x
    set s [next_column [expr {$x + $dir * 1.4}] $row $dir]
    set d [next_column [expr {$s + $dir * 1.4}] $row $dir]
    set g [next_column [expr {$d + $dir * 1.4}] $row $dir]
    set reach [expr {$last + $dir * 0.45}]
    if {$dir * ($g - $reach) < 0} { set g [next_column $reach $row $dir] }
    set columns [list $b $s $d $g]
    if {$nf > 1 && $l < 0.26} {
        set g2 [next_column [expr {$g + $dir * 1.4}] $row $dir]
        lappend columns $g2
        set g $g2
    }
    set edge [expr {$dir > 0 ? max($g + 0.5, $cx + $hw + 0.35) : min($g - 0.5, $cx - $hw - 0.35)}]
    return [list $columns $edge]
}

proc mos {inst model w l nf cx cy nets columns dir} {
    lassign $nets gnet snet dnet bnet
    lassign $columns xb xs xd xg xg2
    lassign [mos_size $model $w $l $nf] hw hh
    set p [mos_pitch $l]
    place_device $inst $model [list w $w l $l nf $nf guard 1 viagb 100] $cx $cy

    # gate straps, both wired when the generator alternates its contacts, and
    # the spare bottom one kept for its metal1 area
    set goff [expr {[string match p* $model] ? 0.205 : 0.16}]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set first [expr {$cx - ($nf - 1) * $p / 2.0}]
    set last [expr {$cx + ($nf - 1) * $p / 2.0}]
    set top [expr {$cy + $w / 2.0 + $goff + 0.115}]
    set reach [expr {$dir > 0 ? max($last + 0.15, $xg + 0.16) : min($first - 0.15, $xg - 0.16)}]
    set from [expr {$dir > 0 ? $first - 0.15 : $last + 0.15}]
    paint_box m1 $from [expr {$top - 0.115}] $reach [expr {$top + 0.115}]
    terminal $gnet $xg $top m1
    if {$interleaved} {
        set bottom [expr {$cy - $w / 2.0 - $goff - 0.115}]
        set reach [expr {$dir > 0 ? max($last + 0.15, $xg2 + 0.16) : min($first - 0.15, $xg2 - 0.16)}]
        paint_box m1 $from [expr {$bottom - 0.115}] $reach [expr {$bottom + 0.115}]
        terminal $gnet $xg2 $bottom m1
    } else {
        set bottom [expr {$cy - $w / 2.0 - $goff - 0.115}]
        paint_box m1 [expr {$first - 0.2}] [expr {$bottom - 0.115}] [expr {$last + 0.2}] [expr {$bottom + 0.115}]
    }

    # source and drain straps on metal2
    set offset [expr {max($w / 4.0, 0.3)}]
    foreach parity {0 1} net [list $snet $dnet] x [list $xs $xd] y [list [expr {$cy - $offset}] [expr {$cy + $offset}]] {
        set lo $x
        set hi $x
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set xc [expr {$cx + ($i - $nf / 2.0) * $p}]
            paint_square m1 $xc $y 0.26 0.32
            paint_square via1 $xc $y 0.26
            set lo [expr {min($lo, $xc)}]
            set hi [expr {max($hi, $xc)}]
        }
        paint_box m2 [expr {$lo - 0.185}] [expr {$y - 0.16}] [expr {$hi + 0.185}] [expr {$y + 0.16}]
        terminal $net $x $y m2
    }

    # bulk on the guard ring's bottom side
    set yb [expr {$cy - $hh}]
    set lo [expr {min($xb - 0.16, $cx - $hw)}]
    set hi [expr {max($xb + 0.16, $cx + $hw)}]
    paint_box m1 $lo [expr {$yb - 0.115}] $hi [expr {$yb + 0.115}]
    terminal $bnet $xb $yb m1
}

# -----------------------------------------------------------------------------
# Row placement
# -----------------------------------------------------------------------------

# Places a table's units outward from x0 (stage 2, dir +1) and draws both
# stages. Returns the far edge reached on the stage 2 side.
proc place_row {table row x0 prefix} {
    set x $x0
    foreach unit $table {
        lassign $unit inst model w l nf g s d b
        set nets1 {}
        set nets2 {}
        foreach n [list $g $s $d $b] {
            lappend nets1 [net_of $n 1 $prefix]
            lappend nets2 [net_of $n 2 $prefix]
        }
        switch -glob $model {
            cap_mim* {
                set half [expr {$w / 2.0 + 1.2}]
                set cx [expr {$x + $half + 1.0}]
                set cy [expr {$row eq "A" ? $::row_a_top - $half : $::row_b_bottom + $half}]
                foreach stage {1 2} sign {-1 1} nets [list $nets1 $nets2] {
                    set xc [expr {$sign * $cx}]
                    place_device ${inst}_$stage $model [list w $w l $l] $xc $cy
                    set plate [expr {$xc - 0.73}]
                    lappend ::m5_terminals [list [lindex $nets 0] $plate $cy 1]
                    set xm [next_column [expr {$xc + 2.0 * $sign}] $row $sign]
                    set edge [expr {$cy + ($row eq "A" ? 1 : -1) * ($l / 2.0 + 0.2)}]
                    paint_box m3 [expr {$xm - 0.17}] $edge [expr {$xm + 0.17}] [expr {$edge + ($row eq "A" ? 0.5 : -0.5)}]
                    terminal [lindex $nets 1] $xm [expr {$edge + ($row eq "A" ? 0.3 : -0.3)}] m3
                }
                set x [expr {$cx + $half + 2.5}]
            }
            res_high_po* {
                set half [expr {$l / 2.0 + 2.3}]
                set cx [next_column [expr {$x + 0.6}] $row 1]
                set cy [expr {$row eq "A" ? $::row_a_top - $half : $::row_b_bottom + $half}]
                set pad [expr {($l - 0.16) / 2.0 + 1.08}]
                foreach stage {1 2} sign {-1 1} nets [list $nets1 $nets2] {
                    set xc [expr {$sign * $cx}]
                    place_device ${inst}_$stage $model [list l $l guard 0] $xc $cy
                    terminal [lindex $nets 0] $xc [expr {$cy + $pad}] m1
                    set xe [expr {$xc + $sign * 1.4}]
                    paint_box m1 [expr {$xc - $sign * 0.13}] [expr {$cy - $pad - 0.13}] [expr {$xe + $sign * 0.16}] [expr {$cy - $pad + 0.13}]
                    terminal [lindex $nets 1] $xe [expr {$cy - $pad}] m1
                }
                set x [expr {$cx + 2.5}]
            }
            default {
                lassign [mos_size $model $w $l $nf] hw hh
                set cx [expr {$x + $hw + 0.35}]
                set cy [expr {$row eq "A" ? $::row_a_top - $hh - 0.35 : $::row_b_bottom + $hh + 0.35}]
                lassign [mos_columns $model $w $l $nf $cx $row 1] columns edge
                set mirrored {}
                foreach c $columns { lappend mirrored [expr {-$c}] }
                mos ${inst}_1 $model $w $l $nf [expr {-$cx}] $cy $nets1 $mirrored -1
                mos ${inst}_2 $model $w $l $nf $cx $cy $nets2 $columns 1
                set x [expr {$edge + 1.6}]
            }
        }
    }
    return $x
}

# -----------------------------------------------------------------------------
# Start
# -----------------------------------------------------------------------------

cd build
drc off
load melquad_core
set m5_terminals {}
set m5_ports {}

# -----------------------------------------------------------------------------
# Row A: resistor array, bank switches, conveyor nfets
# -----------------------------------------------------------------------------

proc resistor_array {order length x0 kind} {
    set count {A 0 B 0}
    set total {A 0 B 0}
    foreach c $order { if {$c ne "D"} { dict incr total $c } }
    set half [expr {$length / 2.0 + 2.3}]
    set cy [expr {$::row_a_top - $half}]
    set pad [expr {($length - 0.16) / 2.0 + 1.08}]
    set i 0
    foreach c $order {
        set cx [expr {$x0 + $i * $::segment_pitch}]
        place_device R${kind}_$i res_high_po_2p85 [list l $length guard 0] $cx $cy
        if {$c eq "D"} {
            set ends {vss vss}
        } else {
            set stage [expr {$c eq "A" ? 1 : 2}]
            set k [dict get $count $c]
            set n [dict get $total $c]
            set from [expr {$k == 0 ? "x$stage" : "b${stage}_${kind}$k"}]
            set to [expr {$k == $n - 1 ? "b${stage}_s$kind" : "b${stage}_${kind}[expr {$k + 1}]"}]
            set ends [expr {$k % 2 ? [list $to $from] : [list $from $to]}]
            dict incr count $c
        }
        terminal [lindex $ends 0] [expr {$cx - 0.7}] [expr {$cy + $pad}] m1
        terminal [lindex $ends 1] [expr {$cx + 0.7}] [expr {$cy - $pad}] m1
        incr i
    }
    return [expr {$x0 + ($i - 1) * $::segment_pitch}]
}

# Both arrays centred on the axis; segment centres fall midway between two
# row A columns so that both ends get a column.
set segments [expr {[llength $hi_order] + [llength $lo_order]}]
set x0 [expr {-($segments - 1) * $segment_pitch / 2.0}]
set x_hi_end [resistor_array $hi_order $hi_length $x0 hi]
set x_lo_end [resistor_array $lo_order $lo_length [expr {$x_hi_end + $segment_pitch}] lo]
set row_a_edge [expr {$x_lo_end + 3.0}]
set row_a_edge [place_row $bank_a A $row_a_edge b]
set row_a_edge [place_row $conveyor_a A [expr {$row_a_edge + 1.0}] c]

# -----------------------------------------------------------------------------
# Row B: integrating capacitors, bank switches, conveyor pfets
# -----------------------------------------------------------------------------

# Each node's quarters are joined in two strips, one above and one below the
# array, and by a vertical on its own side (node_i left, node_q right), so the
# routing of one node is that of the other turned by 180 deg. A top plate
# strap runs over its own quarter only. In each strip the node whose quarters
# sit at the corners takes the inner line and the other node dives under it on
# metal3, in a slot of the vss plane under a metal4 vss lid, to the outer line.
# A metal5 vss line separates the two lines and another flanks the outer one.
proc mim_array {} {
    if {[llength $::mim_rows] != 2} { error "mim_rows: the strips serve two rows only" }
    set columns [llength [lindex $::mim_rows 0]]
    set half [expr {$::mim_size / 2.0}]
    set step $::strip_pitch
    set x_first [expr {-($columns - 1) * $::mim_pitch_x / 2.0}]
    set x_side [expr {-$x_first + $half + 4.7}]
    set x_plane [expr {$x_side + 2.0}]
    set depth [expr {1.0 + 4 * $step + 1.8}]

    # vss plane under the array and both strips
    set plane_bottom [expr {$::row_b_bottom + 1.5}]
    set y_low [expr {$plane_bottom + $depth + $half + 1.0}]
    set y_high [expr {$y_low + $::mim_pitch_y}]
    set plane_top [expr {$y_high + $half + 1.0 + $depth}]
    paint_box m3 -$x_plane $plane_bottom $x_plane $plane_top
    terminal vss [next_column 0.5 B 1] [expr {$plane_bottom + 0.3}] m3

    # metal4 vss ring around the plates and between the rows
    set ring_x [expr {-$x_first + $half + 1.9}]
    set ring_y [expr {$half + 0.725}]
    set y_middle [expr {($y_low + $y_high) / 2.0}]
    paint_box m4 -$ring_x [expr {$y_middle - 0.5}] $ring_x [expr {$y_middle + 0.5}]
    for {set c 0} {$c < $columns} {incr c} { stack_via3 [expr {$x_first + $c * $::mim_pitch_x}] $y_middle }
    foreach y [list [expr {$y_high + $ring_y}] [expr {$y_low - $ring_y}]] {
        paint_box m4 [expr {-$ring_x - 0.5}] [expr {$y - 0.275}] [expr {$ring_x + 0.5}] [expr {$y + 0.275}]
        for {set c -1} {$c < $columns} {incr c} {
            stack_via3 [expr {$x_first + ($c + 0.5) * $::mim_pitch_x}] $y
        }
    }
    foreach x [list -$ring_x $ring_x] {
        paint_box m4 [expr {$x - 0.5}] [expr {$y_low - $ring_y - 0.275}] [expr {$x + 0.5}] [expr {$y_high + $ring_y + 0.275}]
        foreach y [list $y_low $y_high] { stack_via3 $x $y }
    }

    # quarters, each with a via near its strip
    set side {A -1 B 1}
    set line_y {}
    foreach row {0 1} y [list $y_high $y_low] dir {1 -1} {
        set edge [expr {$y + $dir * ($half + 1.0)}]
        set levels {}
        foreach name {dive inner separator outer flank} k {0 1 2 3 4} {
            dict set levels $name [expr {$edge + $dir * (1.0 + $k * $step)}]
        }
        set inner [lindex $::mim_rows $row 0]
        set outer [expr {$inner eq "A" ? "B" : "A"}]
        set xs [dict create $inner [list [expr {[dict get $side $inner] * $x_side}]] \
                            $outer [list [expr {[dict get $side $outer] * $x_side}]]]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$x_first + $c * $::mim_pitch_x}]
            set kind [lindex $::mim_rows $row $c]
            place_device C${kind}_${row}_$c cap_mim_m3_1 [list w $::mim_size l $::mim_size] [expr {$x + 0.73}] $y
            set y_via [expr {$y + $dir * ($half - 2.0)}]
            stack_via4 $x $y_via
            dict lappend xs $kind $x
            if {$kind eq $inner} {
                paint_box m5 [expr {$x - 0.8}] $y_via [expr {$x + 0.8}] [dict get $levels inner]
                continue
            }
            dive $x [dict get $levels dive] [dict get $levels outer] [dict get $levels separator] $dir
            paint_box m5 [expr {$x - 0.8}] $y_via [expr {$x + 0.8}] [dict get $levels dive]
        }

        # node lines, separator and flank
        set spans {}
        foreach kind [list $inner $outer] name {inner outer} {
            set lo [expr {[tcl::mathfunc::min {*}[dict get $xs $kind]] - 0.8}]
            set hi [expr {[tcl::mathfunc::max {*}[dict get $xs $kind]] + 0.8}]
            set yl [dict get $levels $name]
            paint_box m5 $lo [expr {$yl - 0.8}] $hi [expr {$yl + 0.8}]
            dict set spans $name [list $lo $hi]
            dict set line_y $kind $row $yl
        }
        lassign [dict get $spans inner] a_lo a_hi
        lassign [dict get $spans outer] b_lo b_hi
        set lo [expr {max($a_lo, $b_lo) - 3.2}]
        set hi [expr {min($a_hi, $b_hi) + 3.2}]
        if {$lo < -$x_side + 2.4 || $hi > $x_side - 2.4} { error "mim_array: separator meets a side line" }
        vss_line $lo $hi [dict get $levels separator]
        vss_line [expr {-$x_side - 0.8}] [expr {$x_side + 0.8}] [dict get $levels flank]
    }

    # side lines and ports
    foreach kind {A B} net {node_i node_q} {
        set x [expr {[dict get $side $kind] * $x_side}]
        set y1 [dict get $line_y $kind 0]
        set y2 [dict get $line_y $kind 1]
        paint_box m5 [expr {$x - 0.8}] [expr {$y1 + 0.8}] [expr {$x + 0.8}] [expr {$y2 - 0.8}]
        dict set ::m5_ports $net [list $x [expr {($y1 + $y2) / 2.0}]]
    }
    return [expr {$x_plane + 3.0}]
}

# Dive of one top plate strap under the other node's line, from the metal5 pad
# at y1 to the outer line at y2.
proc dive {x y1 y2 y_separator dir} {
    if {!$::dry} {
        box [on_grid [expr {$x - 0.65}]]um [on_grid [expr {min($y1, $y2) - 0.7}]]um \
            [on_grid [expr {$x + 0.65}]]um [on_grid [expr {max($y1, $y2) + 0.7}]]um
        erase m3
    }
    foreach y [list $y1 $y2] { stack_via4 $x $y; stack_via3 $x $y }
    paint_box m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    set lid_1 [expr {$y1 + $dir * 0.89}]
    set lid_2 [expr {$y2 - $dir * 0.89}]
    paint_box m4 [expr {$x - 1.5}] $lid_1 [expr {$x + 1.5}] $lid_2
    foreach fraction {0.1 0.5 0.9} {
        set y [expr {$lid_1 + $fraction * ($lid_2 - $lid_1)}]
        stack_via3 [expr {$x - 1.15}] $y
        stack_via3 [expr {$x + 1.15}] $y
    }
    stack_via4 $x $y_separator
}

# Metal5 vss line, tied to the plane at both ends.
proc vss_line {lo hi y} {
    paint_box m5 $lo [expr {$y - 0.8}] $hi [expr {$y + 0.8}]
    foreach x [list [expr {$lo + 0.8}] [expr {$hi - 0.8}]] { stack_via4 $x $y; stack_via3 $x $y }
}

proc row_b {} {
    set edge [mim_array]
    set edge [place_row $::bank_b B $edge b]
    place_row $::conveyor_b B [expr {$edge + 1.0}] c
}

# Row B sits above the band, whose height is known only once the tracks are
# packed. It is placed once without drawing to learn its columns.
set row_a_terminals $terminals
set dry 1
set row_b_bottom 0.0
row_b
set dry 0

# -----------------------------------------------------------------------------
# Track packing
# -----------------------------------------------------------------------------

proc both_stages {pattern} {
    if {[string first ? $pattern] < 0} { return [list $pattern] }
    return [list [string map {? 1} $pattern] [string map {? 2} $pattern]]
}

set span {}
foreach t [concat $terminals $m5_terminals] {
    lassign $t net x
    if {![dict exists $span $net]} { dict set span $net [list $x $x] }
    lassign [dict get $span $net] lo hi
    dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

proc mirror_span {range} { return [list [expr {-[lindex $range 1]}] [expr {-[lindex $range 0]}]] }

proc level_free {level range} {
    if {![dict exists $::occupied $level]} { return 1 }
    foreach used [dict get $::occupied $level] {
        if {[lindex $range 0] < [lindex $used 1] && [lindex $used 0] < [lindex $range 1]} { return 0 }
    }
    return 1
}

# Lowest level from which count levels are free over every range given.
proc first_free {count ranges} {
    for {set level 0} {1} {incr level} {
        set free 1
        foreach range $ranges {
            for {set k $level} {$k < $level + $count} {incr k} {
                if {![level_free $k $range]} { set free 0 }
            }
        }
        if {$free} { return $level }
    }
}

proc occupy {level count range} {
    for {set k $level} {$k < $level + $count} {incr k} { dict lappend ::occupied $k $range }
}

proc padded {net} {
    lassign [dict get $::span $net] lo hi
    return [list [expr {$lo - 2.0}] [expr {$hi + 2.0}]]
}

# stage pairs in track order, then the nets met
set groups {}
set grouped {}
foreach pattern $track_order {
    set nets {}
    foreach net [both_stages $pattern] { if {[dict exists $span $net]} { lappend nets $net } }
    if {$nets eq ""} { continue }
    lappend groups [list $pattern $nets]
    lappend grouped {*}$nets
}
foreach net [dict keys $span] {
    if {$net in $grouped} { continue }
    set pattern [regsub {^([a-z]+)[12]} $net {\1?}]
    set nets {}
    foreach other [both_stages $pattern] {
        if {[dict exists $span $other] && $other ni $grouped} { lappend nets $other }
    }
    lappend groups [list $pattern $nets]
    lappend grouped {*}$nets
}

set occupied {}
set level_of {}
set shields {}
set partner {}
foreach group $groups {
    lassign $group pattern nets
    set need [expr {[lindex $nets 0] in $wide_nets ? 2 : 1}]
    if {$pattern in $shielded_pairs} {
        if {[llength $nets] != 2} { error "shielded pair $pattern needs both stages" }
        lassign $nets first second
        lassign [dict get $span $first] lo hi
        lassign [mirror_span [dict get $span $second]] mirror_lo mirror_hi
        set range [list [expr {min($lo, $mirror_lo)}] [expr {max($hi, $mirror_hi)}]]
        dict set span $first $range
        dict set span $second [mirror_span $range]
        set lo [expr {min([lindex $range 0], -[lindex $range 1])}]
        set range [list [expr {$lo - 2.0}] [expr {-$lo + 2.0}]]
        set step [expr {$shield_gap + 1}]
        set level [first_free [expr {4 * $step + 1}] [list $range]]
        occupy $level [expr {4 * $step + 1}] $range
        dict set level_of $first [list [expr {$level + $step}] 1]
        dict set level_of $second [list [expr {$level + 3 * $step}] 1]
        dict set partner $first $second
        dict set partner $second $first
        foreach k {0 2 4} {
            lappend shields [list [expr {$level + $k * $step}] [expr {$lo - 1.0}] [expr {-$lo + 1.0}]]
        }
        continue
    }
    set ranges {}
    foreach net $nets { lappend ranges [padded $net] }
    set apart [expr {[llength $nets] == 1 || [lindex $ranges 1 1] <= [lindex $ranges 0 0] || [lindex $ranges 0 1] <= [lindex $ranges 1 0]}]
    if {$apart} {
        set level [first_free $need $ranges]
        foreach net $nets range $ranges {
            occupy $level $need $range
            dict set level_of $net [list $level $need]
        }
        continue
    }
    foreach net $nets range $ranges {
        set level [first_free $need [list $range]]
        occupy $level $need $range
        dict set level_of $net [list $level $need]
    }
}
set levels [expr {[tcl::mathfunc::max {*}[dict keys $occupied]] + 1}]

set band_base 0.5
set track_y {}
dict for {net entry} $level_of {
    lassign $entry level need
    dict set track_y $net [expr {$band_base + $level * $band_pitch + ($need - 1) * $band_pitch / 2.0}]
}

# -----------------------------------------------------------------------------
# Row B, drawn
# -----------------------------------------------------------------------------

set row_b_bottom [expr {$band_base + $levels * $band_pitch + 1.0}]
set terminals $row_a_terminals
set m5_terminals {}
row_b

# -----------------------------------------------------------------------------
# Wires and tracks
# -----------------------------------------------------------------------------

set seen {}
foreach t $terminals {
    lassign $t net x y layer
    set column [column_of $x]
    if {[dict exists $seen $column]} { error "column $column used by $net and [dict get $seen $column]" }
    dict set seen $column $net
    set yt [dict get $track_y $net]
    switch $layer {
        m1 { stack_via1 $x $y; stack_via2 $x $y }
        m2 { stack_via2 $x $y }
    }
    set y_far $yt
    if {[dict exists $partner $net]} {
        set y_partner [dict get $track_y [dict get $partner $net]]
        set y_partner [expr {$y_partner + ($y_partner > $yt ? -$band_pitch : $band_pitch)}]
        if {abs($y_partner - $y) > abs($yt - $y)} { set y_far $y_partner }
    }
    paint_box m3 [expr {$x - 0.17}] [expr {min($y, $y_far) - 0.2}] [expr {$x + 0.17}] [expr {max($y, $y_far) + 0.2}]
    stack_via3 $x $yt
}
foreach t $m5_terminals {
    lassign $t net x y start
    set yt [dict get $track_y $net]
    paint_box m5 [expr {$x - 0.8}] [expr {min($y, $yt) - 0.8}] [expr {$x + 0.8}] [expr {max($y, $yt) + 0.8}]
    stack_via4 $x $yt
    if {$start} { stack_via4 $x $y }
}
dict for {net entry} $level_of {
    lassign [dict get $span $net] lo hi
    set half [expr {[lindex $entry 1] == 2 ? 0.7 : 0.2}]
    set margin [expr {[lindex $entry 1] == 2 ? 0.9 : 0.3}]
    set yt [dict get $track_y $net]
    paint_box m4 [expr {$lo - $margin}] [expr {$yt - $half}] [expr {$hi + $margin}] [expr {$yt + $half}]
}

# shield tracks, tied to every vss wire that crosses them
foreach shield $shields {
    lassign $shield level lo hi
    set ys [expr {$band_base + $level * $band_pitch}]
    paint_box m4 $lo [expr {$ys - 0.2}] $hi [expr {$ys + 0.2}]
    set ties 0
    foreach t $terminals {
        lassign $t net x y
        if {$net ne "vss" || $x < $lo + 0.3 || $x > $hi - 0.3} { continue }
        set yt [dict get $track_y vss]
        if {$ys > min($y, $yt) + 0.5 && $ys < max($y, $yt) - 0.5} {
            stack_via3 $x $ys
            incr ties
        }
    }
    if {$ties == 0} { error "shield track at level $level has no vss wire to tie to" }
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set index 0
foreach net $ports {
    incr index
    if {[dict exists $m5_ports $net]} {
        lassign [dict get $m5_ports $net] x y
        paint_box m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        label $net c metal5
        port make $index
        continue
    }
    lassign [dict get $span $net] lo hi
    set yt [dict get $track_y $net]
    paint_box m4 [expr {$lo - 0.2}] [expr {$yt - 0.1}] [expr {$lo}] [expr {$yt + 0.1}]
    label $net c metal4
    port make $index
}

select top cell
writeall force
quit -noprompt
