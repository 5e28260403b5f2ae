namespace eval lna_input {
    # c_x side in um as the schematic gives it, drawn as cx_count x cx_count units
    variable cx_side 37.1
    variable cx_count 2
    variable cx_unit [expr {$cx_side / $cx_count}]

    # mim unit sides in um and units per side of each array
    variable cfb_unit 25
    variable cfb_count 2
    variable cvcas_unit 30

    # m1 and m2 share eight columns, ordered p n n p p n n p, with 1.4 um between
    # m1 plates and 3 um at the centre line for the vcas feed
    variable m1_fingers 60
    variable m2_fingers 25
    variable pitch 32.3
    variable inner 16.95
    variable nets {p n n p p n n p}
}

proc lna_input::rect {layers x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    foreach layer $layers {paint $layer}
}

# metal on every layer of the stack, the cuts on the inner box
proc lna_input::stack {x1 y1 x2 y2 from to {inset 0.1}} {
    set metals {m1 m2 m3 m4 m5 m6}
    set vias {via1 via2 via3 via4 via5}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    box $x1 $y1 $x2 $y2
    for {set i $low} {$i <= $high} {incr i} {paint [lindex $metals $i]}
    box [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    for {set i $low} {$i < $high} {incr i} {paint [lindex $vias $i]}
}

# topvia1 needs 0.42 um of topmetal1 around it, hence the 1.7 um square
proc lna_input::top_stack {x y from} {
    set h 0.85
    stack [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $from m5 0.2
    rect m6 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc lna_input::place {name x y} {
    select cell $name
    move to $x $y
    select clear
}

proc lna_input::pin {name layer x1 y1 x2 y2 {label_box {}}} {
    rect $layer $x1 $y1 $x2 $y2
    if {$label_box ne {}} {box {*}$label_box}
    label $name c $layer
    select area label
    port make
    select clear
}

proc lna_input::draw {} {
    foreach name {cx_unit cx_count cfb_unit cfb_count cvcas_unit m1_fingers m2_fingers pitch inner nets} {
        variable $name
    }
    set old_units [units]
    set old_snap [snap]
    units microns
    snap internal
    load lna_input
    select top cell
    select area
    delete

    # outlines of the mim banks
    set cvcas_w [expr {$cvcas_unit + 1.2}]
    set cx_w [expr {$cx_count * ($cx_unit + 1.8) - 0.6}]
    set cx_h [expr {$cx_w + 0.6}]
    set cfb_w [expr {$cfb_count * ($cfb_unit + 1.8) - 0.6}]
    set cfb_h [expr {$cfb_w + 0.6}]

    # half widths of the m1 and m2 devices, 0.51 um a finger
    set m1_half [expr {0.255 * $m1_fingers + 0.15}]
    set m2_half [expr {0.255 * $m2_fingers + 0.15}]
    set row_end [expr {$inner + 3 * $pitch + $m1_half}]
    set half [expr {max($row_end + 6.0, 5.0 + $cfb_w + 4.5, 5.0 + $cvcas_w + 1.2 + $cx_w) + 5.5}]
    set half [expr {ceil($half * 2.0) / 2.0}]

    # vertical plan, bottom up
    set y_lower 3.0
    set y_upper_bar [expr {$y_lower + max($cx_h, $cvcas_w) + 4.5}]
    set y_upper [expr {$y_upper_bar + 2.0}]
    set y_upper_top [expr {$y_upper + $cfb_h}]
    set y_s [expr {$y_upper_top + 3.0}]
    set track(s_lo) [list $y_s [expr {$y_s + 6.0}]]
    set track(s_up) [list [expr {$y_s + 6.8}] [expr {$y_s + 12.8}]]
    # pairs sit 3 um apart, because a closer neighbour would load one half more than the other
    set track(g_lo) [list [expr {$y_s + 15.8}] [expr {$y_s + 18.3}]]
    set track(g_up) [list [expr {$y_s + 19.1}] [expr {$y_s + 21.6}]]
    set y_m1 [expr {$y_s + 26.1}]
    set track(x_lo) [list [expr {$y_m1 + 3.4}] [expr {$y_m1 + 6.4}]]
    set track(x_up) [list [expr {$y_m1 + 7.2}] [expr {$y_m1 + 10.2}]]
    set y_m2 [expr {$y_m1 + 13.6}]
    set track(d_lo) [list [expr {$y_m2 + 4.6}] [expr {$y_m2 + 8.6}]]
    set track(d_up) [list [expr {$y_m2 + 9.4}] [expr {$y_m2 + 13.4}]]
    set track(o_lo) [list [expr {$y_m2 + 16.4}] [expr {$y_m2 + 18.4}]]
    set track(o_up) [list [expr {$y_m2 + 19.2}] [expr {$y_m2 + 21.2}]]
    set y_res [expr {$y_m2 + 22.0}]
    set y_rf_top [expr {$y_res + 8.52 - 0.19}]
    set y_vdd [expr {$y_rf_top + 4.0}]
    set y_top [expr {$y_vdd + 6.0}]

    array set lane {
        s,p s_up s,n s_lo g,p g_up g,n g_lo x,p x_up x,n x_lo
        d,p d_lo d,n d_up o,p o_up o,n o_lo
    }

    set centres {}
    for {set k 0} {$k < 8} {incr k} {
        if {$k < 4} {
            lappend centres [expr {-($inner + (3 - $k) * $pitch)}]
        } else {
            lappend centres [expr {$inner + ($k - 4) * $pitch}]
        }
    }
    set m2_end [expr {$inner + 3 * $pitch + $m2_half}]

    # m1 row, gate contacts below
    for {set k 0} {$k < 8} {incr k} {
        set centre [lindex $centres $k]
        box [expr {$centre - $m1_half}] [expr {$y_m1 - 2.775}] [expr {$centre - $m1_half}] [expr {$y_m1 - 2.775}]
        magic::gencell sg13g2::sg13_lv_nmos m1_[expr {$k + 1}] w 5 l 0.13 nf $m1_fingers \
            topc 0 botc 1 conn_gates 1 viadrn +45 viasrc -45
    }

    # m2 row, gate contacts above
    for {set k 0} {$k < 8} {incr k} {
        set centre [lindex $centres $k]
        box [expr {$centre - $m2_half}] [expr {$y_m2 - 2.775}] [expr {$centre - $m2_half}] [expr {$y_m2 - 2.775}]
        magic::gencell sg13g2::sg13_lv_nmos m2_[expr {$k + 1}] w 5 l 0.13 nf $m2_fingers \
            topc 1 botc 0 conn_gates 1 viadrn +45 viasrc -45
    }

    # dummies, every terminal on the nearest tap
    foreach side {-1 1} tag {left right} {
        set dx [expr {$side * ($row_end + 2.57)}]
        box [expr {$dx - 1.17}] [expr {$y_m1 - 2.775}] [expr {$dx - 1.17}] [expr {$y_m1 - 2.775}]
        magic::gencell sg13g2::sg13_lv_nmos m1_dummy_$tag w 5 l 0.13 nf 4 \
            topc 0 botc 1 conn_gates 1
        rect m2 [expr {$dx - 1.12}] [expr {$y_m1 - 3.3}] [expr {$dx + 1.12}] [expr {$y_m1 + 2.46}]
        rect m1 [expr {$dx - 1.17}] [expr {$y_m1 - 4.1}] [expr {$dx + 1.17}] [expr {$y_m1 + 2.525}]

        set dx [expr {$side * ($m2_end + 2.57)}]
        box [expr {$dx - 1.17}] [expr {$y_m2 - 2.775}] [expr {$dx - 1.17}] [expr {$y_m2 - 2.775}]
        magic::gencell sg13g2::sg13_lv_nmos m2_dummy_$tag w 5 l 0.13 nf 4 \
            topc 1 botc 0 conn_gates 1
        rect m2 [expr {$dx - 1.12}] [expr {$y_m2 - 2.46}] [expr {$dx + 1.12}] [expr {$y_m2 + 3.3}]
        rect m1 [expr {$dx - 1.17}] [expr {$y_m2 - 2.525}] [expr {$dx + 1.17}] [expr {$y_m2 + 4.1}]
    }

    # substrate taps
    set tap_end [expr {$row_end + 6.0}]
    foreach y_tap [list [expr {$y_m1 - 4.1}] [expr {$y_m1 + 6.65}] [expr {$y_m2 + 3.8}]] {
        box [expr {-$tap_end}] $y_tap $tap_end [expr {$y_tap + 0.3}]
        sg13g2::subconn_draw
    }
    foreach xa [list [expr {-$tap_end}] [expr {$tap_end - 1.2}]] {
        set xb [expr {$xa + 1.2}]
        rect m1 $xa 1.0 $xb [expr {$y_m2 + 4.1}]
        stack $xa 1.0 $xb 4.0 m1 m4
    }

    # columns
    for {set k 0} {$k < 8} {incr k} {
        set centre [lindex $centres $k]
        set net [lindex $nets $k]
        set out [expr {$k < 4 ? -1 : 1}]

        # m1 sources on even strips, drains on odd ones. The partial via1 keeps
        # each metal2 strip to its own half, away from the other terminal.
        for {set i 0} {$i <= $m1_fingers} {incr i} {
            set strip [expr {$centre - $m1_half + 0.15 + 0.51 * $i}]
            if {$i % 2 == 0} {
                rect via2 [expr {$strip - 0.1}] [expr {$y_m1 - 2.1}] [expr {$strip + 0.1}] [expr {$y_m1 - 0.35}]
            } else {
                rect via2 [expr {$strip - 0.1}] [expr {$y_m1 + 0.35}] [expr {$strip + 0.1}] [expr {$y_m1 + 2.3}]
            }
        }

        # m2 sources on even strips, drains on odd ones
        for {set i 0} {$i <= $m2_fingers} {incr i} {
            set strip [expr {$centre - $m2_half + 0.15 + 0.51 * $i}]
            if {$i % 2 == 0} {
                rect via2 [expr {$strip - 0.1}] [expr {$y_m2 - 2.3}] [expr {$strip + 0.1}] [expr {$y_m2 - 0.5}]
            } else {
                rect via2 [expr {$strip - 0.1}] [expr {$y_m2 + 0.2}] [expr {$strip + 0.1}] [expr {$y_m2 + 2.1}]
            }
        }

        # m1 gate bar, riser at the outer end
        rect m2 [expr {$centre - $m1_half + 0.305}] [expr {$y_m1 - 3.3}] [expr {$centre + $m1_half - 0.305}] [expr {$y_m1 - 2.48}]
        set g_riser [expr {$centre + $out * ($m1_half - 0.6)}]
        rect via2 [expr {$g_riser - 0.25}] [expr {$y_m1 - 3.2}] [expr {$g_riser + 0.25}] [expr {$y_m1 - 2.6}]
        rect m3 [expr {$g_riser - 0.6}] [lindex $track(g_lo) 0] [expr {$g_riser + 0.6}] [expr {$y_m1 - 2.55}]
        lassign $track($lane(g,$net)) lo hi
        rect via3 [expr {$g_riser - 0.45}] [expr {$lo + 0.2}] [expr {$g_riser + 0.45}] [expr {$hi - 0.2}]

        # source plate
        rect m3 [expr {$centre - $m1_half}] [expr {$y_m1 - 2.25}] [expr {$centre + $m1_half}] [expr {$y_m1 - 0.3}]
        if {$out < 0} {
            set s_left [expr {$centre - $m1_half + 1.9}]
            set s_right [expr {$centre + $m1_half - 2.8}]
        } else {
            set s_left [expr {$centre - $m1_half + 2.8}]
            set s_right [expr {$centre + $m1_half - 1.9}]
        }
        rect m3 $s_left $y_s $s_right [expr {$y_m1 - 2.25}]
        lassign $track($lane(s,$net)) lo hi
        rect via3 [expr {$s_left + 0.2}] [expr {$lo + 0.2}] [expr {$s_right - 0.2}] [expr {$hi - 0.2}]

        # x plate, m1 drains straight up to m2 sources
        rect m3 [expr {$centre - $m1_half}] [expr {$y_m1 + 0.3}] [expr {$centre + $m1_half}] [expr {$y_m2 - 0.45}]
        lassign $track($lane(x,$net)) lo hi
        rect via3 [expr {$centre - $m1_half + 0.3}] [expr {$lo + 0.2}] [expr {$centre + $m1_half - 0.3}] [expr {$hi - 0.2}]

        # d plate over the vcas bar
        rect m3 [expr {$centre - 6.55}] [expr {$y_m2 + 0.15}] [expr {$centre + 6.55}] [lindex $track(d_up) 1]
        lassign $track($lane(d,$net)) lo hi
        rect via3 [expr {$centre - 6.3}] [expr {$lo + 0.2}] [expr {$centre + 6.3}] [expr {$hi - 0.2}]
    }

    # vcas bar over every m2 gate, fed up the centre line
    set vcas_end [expr {[lindex $centres 7] + $m2_half - 0.305}]
    rect m2 [expr {-$vcas_end}] [expr {$y_m2 + 2.48}] $vcas_end [expr {$y_m2 + 3.3}]
    rect m3 -0.5 0.0 0.5 [expr {$y_m2 + 3.25}]
    rect via2 -0.35 [expr {$y_m2 + 2.6}] 0.35 [expr {$y_m2 + 3.2}]

    # tracks, p from the left edge and n from the right, of equal length
    set p_end [expr {[lindex $centres 7] + $m1_half}]
    foreach name {s g x d} {
        lassign $track($lane($name,p)) lo hi
        rect m4 [expr {-$half}] $lo $p_end $hi
        lassign $track($lane($name,n)) lo hi
        rect m4 [expr {-$p_end}] $lo $half $hi
    }

    # resistor row: rf_p rd_p rd_n rf_n rf_n rd_n rd_p rf_p
    set res_x {-14 -10 -6 -2 2 6 10 14}
    set res_kind {rf rd rd rf rf rd rd rf}
    set res_net {p p n n n n p p}
    for {set k 0} {$k < 8} {incr k} {
        set xc [lindex $res_x $k]
        set kind [lindex $res_kind $k]
        set net [lindex $res_net $k]
        if {$kind eq "rd"} {
            set w 2.5
            set l 4.3
        } else {
            set w 2.0
            set l 7.66
        }
        box [expr {$xc - $w / 2.0}] $y_res [expr {$xc - $w / 2.0}] $y_res
        magic::gencell sg13g2::rppd ${kind}_${net}_[expr {$k + 1}] w $w l $l bar 0 guard 0
        set pad [expr {$w / 2.0 - 0.17}]
        set y_pad_bottom [expr {$y_res + 0.19}]
        set y_pad_top [expr {$y_res + $l + 0.67}]
        rect via2 [expr {$xc - $pad}] [expr {$y_pad_bottom - 0.145}] [expr {$xc + $pad}] [expr {$y_pad_bottom + 0.145}]
        rect via2 [expr {$xc - $pad}] [expr {$y_pad_top - 0.145}] [expr {$xc + $pad}] [expr {$y_pad_top + 0.145}]
        if {$kind eq "rd"} {
            rect m3 [expr {$xc - 1.2}] [expr {$y_pad_top - 0.3}] [expr {$xc + 1.2}] [expr {$y_vdd + 4.5}]
            rect via3 [expr {$xc - 1.0}] [expr {$y_vdd + 0.3}] [expr {$xc + 1.0}] [expr {$y_vdd + 4.5}]
            if {$net eq "p"} {
                # lands on the d plate of the nearest centre column
                rect m3 [expr {$xc - 1.2}] [expr {$y_m2 + 12.0}] [expr {$xc + 1.2}] [expr {$y_pad_bottom + 0.3}]
                set column [lindex $centres [expr {$xc < 0 ? 3 : 4}]]
                lassign [lsort -real [list $xc $column]] land_left land_right
                rect m3 $land_left [expr {$y_m2 + 12.0}] $land_right [lindex $track(d_up) 1]
            } else {
                # jogs over the d plates into the centre gap
                set side [expr {$xc < 0 ? -1 : 1}]
                set y_jog [expr {[lindex $track(d_up) 1] + 0.8}]
                rect m3 [expr {$xc - 1.2}] $y_jog [expr {$xc + 1.2}] [expr {$y_pad_bottom + 0.3}]
                lassign [lsort -real [list [expr {$side * 1.1}] [expr {$xc + $side * 1.2}]]] jog_left jog_right
                rect m3 $jog_left $y_jog $jog_right [expr {$y_jog + 1.2}]
                lassign [lsort -real [list [expr {$side * 1.1}] [expr {$side * 2.3}]]] jog_left jog_right
                lassign $track(d_up) lo hi
                rect m3 $jog_left $lo $jog_right [expr {$y_jog + 1.2}]
                rect via3 [expr {$jog_left + 0.2}] [expr {$lo + 0.2}] [expr {$jog_right - 0.2}] [expr {$hi - 0.2}]
            }
        } else {
            lassign $track($lane(o,$net)) lo hi
            rect m3 [expr {$xc - 0.5}] $lo [expr {$xc + 0.5}] [expr {$y_pad_bottom + 0.3}]
            rect via3 [expr {$xc - 0.35}] [expr {$lo + 0.2}] [expr {$xc + 0.35}] [expr {$hi - 0.2}]
        }
    }
    lassign $track($lane(o,p)) lo hi
    rect m4 [expr {-$half}] $lo 14.5 $hi
    lassign $track($lane(o,n)) lo hi
    rect m4 -14.5 $lo $half $hi

    # f_n joins the inner rf tops, f_p the outer ones one level higher, and
    # both go down on topmetal1 to the c_fb top plates
    rect m3 -2.5 [expr {$y_rf_top - 0.35}] 2.5 [expr {$y_rf_top + 0.35}]
    top_stack 0 [expr {$y_rf_top + 0.5}] m3
    foreach xc {-14 14} {
        rect m3 [expr {$xc - 0.5}] [expr {$y_rf_top - 0.3}] [expr {$xc + 0.5}] [expr {$y_rf_top + 3.2}]
        rect via3 [expr {$xc - 0.35}] [expr {$y_rf_top + 2.3}] [expr {$xc + 0.35}] [expr {$y_rf_top + 3.1}]
    }
    rect m4 -14.5 [expr {$y_rf_top + 2.2}] 14.5 [expr {$y_rf_top + 3.2}]
    top_stack -5.0 [expr {$y_rf_top + 2.7}] m4

    # supply straps
    rect m4 [expr {-$half}] $y_vdd $half $y_top
    rect m4 [expr {-$half}] 0.0 $half 6.0
    stack [expr {-$half + 0.5}] 1.2 -0.5 2.8 m4 m5
    stack 0.5 1.2 [expr {$half - 0.5}] 2.8 m4 m5

    # magic refuses an exact copy on top of another, so every mim starts in its own spot
    foreach side {-1 1} tag {p n} {
        box [expr {$side * 200}] 0 [expr {$side * 200}] 0
        magic::gencell sg13g2::cap_cmim cvcas_$tag w $cvcas_unit l $cvcas_unit
        box [expr {$side * 300}] 0 [expr {$side * 300}] 0
        magic::gencell sg13g2::cap_cmim cx_$tag w $cx_unit l $cx_unit nx $cx_count ny $cx_count
        box [expr {$side * 400}] 0 [expr {$side * 400}] 0
        magic::gencell sg13g2::cap_cmim cfb_$tag w $cfb_unit l $cfb_unit nx $cfb_count ny $cfb_count
    }

    # lower bank: c_vcas inside, c_x outside, bottom plates on the vss strap
    foreach side {-1 1} tag {p n} {
        set xa [expr {$side < 0 ? -5.0 - $cvcas_w : 5.0}]
        place cvcas_$tag $xa $y_lower
        rect m5 $xa 1.0 [expr {$xa + $cvcas_w}] [expr {$y_lower + 1.0}]
        set xa [expr {$side < 0 ? -5.0 - $cvcas_w - 1.2 - $cx_w : 5.0 + $cvcas_w + 1.2}]
        place cx_$tag $xa $y_lower
        rect m5 $xa 1.0 [expr {$xa + $cx_w}] [expr {$y_lower + 1.0}]
        set cx_top [expr {$y_lower + $cx_h}]
        set col0 [expr {$xa + ($cx_unit + 1.2) / 2.0}]
        set col1 [expr {$col0 + ($cx_count - 1) * ($cx_unit + 1.8)}]
        if {$side < 0} {
            rect m6 [expr {-$half + 0.5}] [expr {$cx_top - 2.1}] [expr {$col1 + 0.82}] [expr {$cx_top + 2.0}]
        } else {
            rect m6 [expr {$col0 - 0.82}] [expr {$cx_top - 2.1}] [expr {$half - 0.5}] [expr {$cx_top + 2.0}]
        }
    }
    # vcas onto both c_vcas top plates
    set cvcas_top [expr {$y_lower + $cvcas_w}]
    top_stack 0 [expr {$cvcas_top - 2.0}] m3
    rect m6 [expr {-3.0 - $cvcas_w}] [expr {$cvcas_top - 2.85}] [expr {3.0 + $cvcas_w}] [expr {$cvcas_top - 1.15}]

    # upper bank: c_fb, with the g riser outside it
    foreach side {-1 1} tag {p n} {
        set cfb_left [expr {$side < 0 ? -5.0 - $cfb_w : 5.0}]
        place cfb_$tag $cfb_left $y_upper
        set col0 [expr {$cfb_left + ($cfb_unit + 1.2) / 2.0}]
        set col1 [expr {$col0 + ($cfb_count - 1) * ($cfb_unit + 1.8)}]
        if {$side < 0} {
            rect m6 [expr {$col0 - 0.82}] [expr {$y_upper_top - 2.1}] -4.15 [expr {$y_upper_top + 2.0}]
            rect m6 -5.85 $y_upper_top -4.15 [expr {$y_rf_top + 3.55}]
            set g_left [expr {$cfb_left - 4.5}]
            set g_right [expr {$cfb_left - 2.0}]
            rect m5 $g_left $y_upper_bar [expr {$cfb_left + $cfb_w}] [expr {$y_upper + 1.0}]
        } else {
            rect m6 4.15 [expr {$y_upper_top - 2.1}] [expr {$col1 + 0.82}] [expr {$y_upper_top + 2.0}]
            rect m6 4.15 $y_upper_top 5.85 [expr {$y_rf_top + 1.35}]
            rect m6 -0.85 [expr {$y_rf_top - 0.35}] 5.85 [expr {$y_rf_top + 1.35}]
            set g_left [expr {$cfb_left + $cfb_w + 2.0}]
            set g_right [expr {$cfb_left + $cfb_w + 4.5}]
            rect m5 $cfb_left $y_upper_bar $g_right [expr {$y_upper + 1.0}]
        }
        rect m5 $g_left $y_upper_bar $g_right [lindex $track(g_up) 1]
        lassign $track($lane(g,$tag)) lo hi
        rect via4 [expr {$g_left + 0.2}] [expr {$lo + 0.2}] [expr {$g_right - 0.2}] [expr {$hi - 0.2}]
    }

    # r_g in the centre channel, g end up to the g tracks
    set rg_bottom [expr {$y_upper_top - 9.86}]
    foreach side {-1 1} tag {p n} {
        set xc [expr {$side * 2.6}]
        box [expr {$xc - 0.25}] $rg_bottom [expr {$xc - 0.25}] $rg_bottom
        magic::gencell sg13g2::rppd rg_$tag w 0.5 l 4.5 bar 0 guard 0
        set y_pad_top [expr {$rg_bottom + 5.17}]
        rect m2 [expr {$xc - 0.3}] [expr {$y_pad_top - 0.3}] [expr {$xc + 0.3}] [expr {$y_pad_top + 0.3}]
        rect via2 [expr {$xc - 0.145}] [expr {$y_pad_top - 0.145}] [expr {$xc + 0.145}] [expr {$y_pad_top + 0.145}]
        rect m3 [expr {$xc - 0.4}] [expr {$y_pad_top - 0.3}] [expr {$xc + 0.4}] [lindex $track(g_up) 1]
        lassign $track($lane(g,$tag)) lo hi
        rect via3 [expr {$xc - 0.25}] [expr {$lo + 0.2}] [expr {$xc + 0.25}] [expr {$hi - 0.2}]
    }

    # vg1 ends joined and taken down to the pin
    rect m2 -2.78 [expr {$rg_bottom + 0.005}] 2.78 [expr {$rg_bottom + 0.375}]
    rect m2 -1.6 0.5 -1.0 [expr {$rg_bottom + 0.375}]
    rect m2 -4.0 0.5 -1.0 2.0
    stack -4.0 0.5 -2.5 2.0 m2 m3

    # x straps down to the c_x top plates, both the same length
    lassign $track(x_up) lo hi
    set x_top [expr {($lo + $hi) / 2.0 + 0.85}]
    foreach side {-1 1} tag {p n} {
        set xa [expr {$side < 0 ? -$half + 0.5 : $half - 2.5}]
        lassign $track($lane(x,$tag)) lo hi
        top_stack [expr {$xa + 1.0}] [expr {($lo + $hi) / 2.0}] m4
        rect m6 $xa [expr {$y_lower + $cx_h}] [expr {$xa + 2.0}] $x_top
    }

    # side pins: one pad over both tracks of a pair, cut to its own track
    foreach name {s g x d o} {
        set pad_bottom [lindex $track(${name}_lo) 0]
        set pad_top [lindex $track(${name}_up) 1]
        foreach side {-1 1} tag {p n} {
            set xa [expr {$side < 0 ? -$half : $half - 2.5}]
            set xb [expr {$xa + 2.5}]
            pin ${name}_$tag m3 $xa $pad_bottom $xb $pad_top
            lassign $track($lane($name,$tag)) lo hi
            rect via3 [expr {$xa + 0.2}] [expr {$lo + 0.2}] [expr {$xb - 0.2}] [expr {$hi - 0.2}]
        }
    }
    pin vcas m3 -1.25 0.0 1.25 2.5
    pin vg1 m3 -4.5 0.0 -2.0 2.5
    pin vdd m4 [expr {-$half}] $y_vdd $half $y_top [list [expr {-$half}] [expr {$y_vdd + 4.7}] $half $y_top]
    pin vss m4 [expr {-$half}] 0.0 $half 6.0 [list [expr {-$half}] 4.2 $half 6.0]

    select top cell
    save lna_input
    writeall force

    select top cell
    puts "lna_input bounding box: [box values]"
    foreach name {s_p g_p x_p d_p o_p s_n g_n x_n d_n o_n vg1 vcas vdd vss} {
        findlabel $name
        puts "lna_input pin $name: [box values]"
    }
    units {*}$old_units
    snap $old_snap
}

proc draw_lna_input {} {
    lna_input::draw
}

if {![info exists ::assembling]} {
    draw_lna_input
    gds write lna_input.gds
    quit -noprompt
}
