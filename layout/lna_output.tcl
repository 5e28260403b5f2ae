# mim arrays (unit side in um, units per side)
set lna_output_cout_unit 30
set lna_output_cout_count 3
set lna_output_trap_unit 30
set lna_output_trap_count 3
set lna_output_dc_unit 30
set lna_output_dc_count 3

proc lna_output_rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# vias from metal $bottom to metal $top on one box, with metal around it on every layer
proc lna_output_vias {x1 y1 x2 y2 bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        set margin [expr {$level == 6 ? 0.35 : 0.05}]
        lna_output_rect m$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        lna_output_rect via$level $x1 $y1 $x2 $y2
    }
}

proc lna_output_pin {name x1 y1 x2 y2} {
    lna_output_rect metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    select area label
    port make
}

# a part of an rf track for the resistance table, in this cell's coordinates
proc lna_output_part {name args} {
    lappend ::track_parts [list lna_output $name p {*}$args]
}

proc lna_output_place {name cx cy} {
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [format %.3f [expr {$cx - $width / 2.0}]] [format %.3f [expr {$cy - $height / 2.0}]]
    select clear
}

proc lna_output_array_span {unit count} {
    return [expr {$count * $unit + ($count - 1) * 1.8 + 1.2}]
}

# join the plates of an array whose bottom plate starts at (x0, y0)
proc lna_output_array_straps {x0 y0 unit count} {
    set pitch [expr {$unit + 1.8}]
    set span [lna_output_array_span $unit $count]
    for {set index 0} {$index < $count} {incr index} {
        set centre [expr {$index * $pitch + 0.6 + $unit / 2.0}]
        lna_output_rect m6 [expr {$x0 + 0.8}] [expr {$y0 + $centre - 2}] \
            [expr {$x0 + $span - 0.8}] [expr {$y0 + $centre + 2}]
        lna_output_rect m6 [expr {$x0 + $centre - 2}] [expr {$y0 + 0.8}] \
            [expr {$x0 + $centre + 2}] [expr {$y0 + $span - 0.8}]
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {$index * $pitch - 0.6}]
        lna_output_rect m5 [expr {$x0 + $gap - 0.1}] $y0 [expr {$x0 + $gap + 0.7}] [expr {$y0 + $span}]
        lna_output_rect m5 $x0 [expr {$y0 + $gap - 0.1}] [expr {$x0 + $span}] [expr {$y0 + $gap + 0.7}]
    }
}

# source and drain strips of a generated nmos; even strips are drains
proc lna_output_strip_x {cx fingers pitch strip} {
    return [expr {$cx + ($strip - $fingers / 2.0) * $pitch}]
}

# via2 from every other strip to an m3 band between y1 and y2
proc lna_output_band {cx fingers pitch parity y1 y2 xright} {
    set first [lna_output_strip_x $cx $fingers $pitch 0]
    set last [lna_output_strip_x $cx $fingers $pitch $fingers]
    lna_output_rect m3 [expr {$first - 0.25}] $y1 [expr {max($last + 0.25, $xright)}] $y2
    for {set strip $parity} {$strip <= $fingers} {incr strip 2} {
        set x [lna_output_strip_x $cx $fingers $pitch $strip]
        lna_output_rect via2 [expr {$x - 0.145}] [expr {$y1 + 0.05}] [expr {$x + 0.145}] [expr {$y2 - 0.05}]
    }
}

proc draw_lna_output {} {
    global lna_output_cout_unit lna_output_cout_count
    global lna_output_trap_unit lna_output_trap_count
    global lna_output_dc_unit lna_output_dc_count
    set previous_units [units]
    units microns

    load lna_output
    select top cell
    select area
    delete
    select clear

    set cout_span [lna_output_array_span $lna_output_cout_unit $lna_output_cout_count]
    set trap_span [lna_output_array_span $lna_output_trap_unit $lna_output_trap_count]
    set dc_span [lna_output_array_span $lna_output_dc_unit $lna_output_dc_count]

    # floorplan
    set gap 5.0
    set left_x 20.0
    set cout_y 7.0
    set t1_y [expr {$cout_y + $cout_span}]
    set trap_y [expr {$t1_y + $gap}]
    set t2_y [expr {$trap_y + $trap_span}]
    set dc_y [expr {$t2_y + $gap}]
    set cout_right [expr {$left_x + $cout_span}]
    set right_x [expr {$cout_right + 20.0}]
    set top_y [expr {$dc_y + $dc_span + 7.0}]

    # capacitor arrays
    foreach {name unit count y} [list \
            xcout $lna_output_cout_unit $lna_output_cout_count $cout_y \
            xc3 $lna_output_trap_unit $lna_output_trap_count $trap_y \
            xcdc $lna_output_dc_unit $lna_output_dc_count $dc_y] {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $unit l $unit nx $count ny $count \
            tconnect 0 bconnect 0
        select cell $name
        move to [format %.3f $left_x] [format %.3f $y]
        select clear
        lna_output_array_straps $left_x $y $unit $count
    }

    # t1 junction: cout bottom plate up to c3 top plate
    lna_output_rect m5 0.5 [expr {$t1_y - 0.1}] $cout_right [expr {$trap_y - 0.6}]
    lna_output_rect m6 1.0 [expr {$t1_y + 0.9}] $cout_right [expr {$trap_y - 0.85}]
    lna_output_rect via5 [expr {$left_x + 0.5}] [expr {$t1_y + 1.25}] \
        [expr {$cout_right - 0.5}] [expr {$trap_y - 1.2}]
    set pitch [expr {$lna_output_trap_unit + 1.8}]
    for {set column 0} {$column < $lna_output_trap_count} {incr column} {
        set x [expr {$left_x + $column * $pitch + 0.6 + $lna_output_trap_unit / 2.0}]
        lna_output_rect m6 [expr {$x - 2}] [expr {$trap_y - 0.9}] [expr {$x + 2}] [expr {$trap_y + 1.1}]
    }

    # t2 junction: c3 bottom plate up to cdc top plate
    lna_output_rect m5 0.5 [expr {$t2_y - 0.1}] [expr {$left_x + $trap_span}] [expr {$dc_y - 0.6}]
    lna_output_rect m6 $left_x [expr {$t2_y + 0.9}] [expr {$left_x + $dc_span}] [expr {$dc_y - 0.85}]
    lna_output_rect via5 [expr {$left_x + 0.5}] [expr {$t2_y + 1.25}] \
        [expr {$left_x + $dc_span - 0.5}] [expr {$dc_y - 1.2}]
    set pitch [expr {$lna_output_dc_unit + 1.8}]
    for {set column 0} {$column < $lna_output_dc_count} {incr column} {
        set x [expr {$left_x + $column * $pitch + 0.6 + $lna_output_dc_unit / 2.0}]
        lna_output_rect m6 [expr {$x - 2}] [expr {$dc_y - 0.9}] [expr {$x + 2}] [expr {$dc_y + 1.1}]
    }

    # t1 and t2 sheets beside c3, over the trap switches only, as their overlap adds to c3
    set sheet_top [expr {$trap_y + 29.0}]
    lna_output_rect m5 0.5 $trap_y [expr {$left_x + 0.1}] $sheet_top
    lna_output_rect m6 1.0 [expr {$t1_y + 0.9}] [expr {$left_x - 0.85}] $sheet_top
    set pitch [expr {$lna_output_trap_unit + 1.8}]
    for {set row 0} {$row < $lna_output_trap_count} {incr row} {
        set y [expr {$trap_y + $row * $pitch + 0.6 + $lna_output_trap_unit / 2.0}]
        if {$y + 2 < $sheet_top} {
            lna_output_rect m6 [expr {$left_x - 0.9}] [expr {$y - 2}] [expr {$left_x + 1.1}] [expr {$y + 2}]
        }
    }

    # trap switches s3, drains to t1 through m5 islands, sources to the t2 sheet
    set switch_x 10.2
    set switch_pitch 0.51
    set fingers 25
    foreach name {xs3a xs3b xs3c xs3d} index {0 1 2 3} {
        set cy [expr {$trap_y + 4.0 + 7.0 * $index}]
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_nmos $name w 5 l 0.13 nf $fingers topc 1 botc 0
        lna_output_place $name $switch_x $cy
        set left [expr {$switch_x - 6.6}]
        set right [expr {$switch_x + 6.6}]
        lna_output_band $switch_x $fingers $switch_pitch 0 [expr {$cy + 0.4}] [expr {$cy + 2.25}] 0
        lna_output_band $switch_x $fingers $switch_pitch 1 [expr {$cy - 2.45}] [expr {$cy - 0.4}] 0
        box values [format %.3f [expr {$left - 0.65}]] [format %.3f [expr {$cy - 0.25}]] \
            [format %.3f [expr {$right + 0.65}]] [format %.3f [expr {$cy + 2.9}]]
        erase m5
        lna_output_vias [expr {$left + 0.05}] [expr {$cy + 0.45}] [expr {$right - 0.05}] [expr {$cy + 2.2}] 3 6
        lna_output_vias [expr {$left + 0.05}] [expr {$cy - 2.4}] [expr {$right - 0.05}] [expr {$cy - 0.45}] 3 5
        # gate bar out to the sg line; the gate contacts' m1 pads are too close to stand apart
        lna_output_rect m1 [expr {$switch_x - 6.335}] [expr {$cy + 2.52}] [expr {$switch_x + 6.335}] [expr {$cy + 2.73}]
        lna_output_rect m2 2.4 [expr {$cy + 2.48}] [expr {$switch_x + 6.22}] [expr {$cy + 2.77}]
    }

    # sg line and the enable resistor
    set rsg_y [expr {$trap_y + 35.7}]
    box values 0 0 0 0
    magic::gencell sg13g2::rppd xrsg w 0.5 l 9 bar 0
    lna_output_place xrsg 2.6 $rsg_y
    lna_output_rect m2 2.4 [expr {$trap_y + 6.48}] 2.8 [expr {$rsg_y - 4.6}]
    lna_output_rect m1 1.2 [expr {$rsg_y - 1.0}] 1.87 [expr {$rsg_y + 1.0}]
    lna_output_rect m2 2.3 [expr {$rsg_y + 4.5}] 2.9 [expr {$rsg_y + 5.1}]
    lna_output_vias 2.35 [expr {$rsg_y + 4.55}] 2.85 [expr {$rsg_y + 5.05}] 2 3
    lna_output_rect m3 2.3 [expr {$rsg_y + 4.3}] $right_x [expr {$rsg_y + 5.3}]

    # trap bias resistor under the t1 junction
    set rt1_x 4.5
    set rt1_y [expr {$t1_y - 6.17}]
    box values 0 0 0 0
    magic::gencell sg13g2::rppd xrt1 w 0.5 l 9 bar 0
    lna_output_place xrt1 $rt1_x $rt1_y
    lna_output_rect m1 [expr {$rt1_x - 0.23}] [expr {$rt1_y - 5.45}] [expr {$rt1_x + 0.23}] [expr {$rt1_y - 4.8}]
    lna_output_rect m2 [expr {$rt1_x - 0.2}] [expr {$rt1_y - 5.0}] [expr {$rt1_x + 0.2}] [expr {$rt1_y - 4.5}]
    lna_output_rect m1 1.2 [expr {$rt1_y - 1.0}] [expr {$rt1_x - 0.72}] [expr {$rt1_y + 1.0}]
    lna_output_rect m2 [expr {$rt1_x - 0.2}] [expr {$rt1_y + 4.6}] [expr {$rt1_x + 0.2}] [expr {$t1_y + 1.0}]
    lna_output_vias [expr {$rt1_x - 0.6}] [expr {$t1_y + 0.3}] [expr {$rt1_x + 0.6}] [expr {$t1_y + 1.5}] 2 3

    # substrate taps and vss line on the left
    box values 0.6 [format %.3f [expr {$trap_y + 1.0}]] 1.1 [format %.3f $sheet_top]
    sg13g2::subconn_draw
    lna_output_rect m1 0.5 1.0 1.2 [expr {$rsg_y + 6.0}]
    lna_output_vias 0.6 1.0 2.4 4.0 1 4

    # left pins
    lna_output_vias 0.5 [expr {$t1_y + 0.3}] 5.5 [expr {$t1_y + 4.1}] 3 5
    lna_output_pin t1 0 [expr {$t1_y + 0.25}] 2.5 [expr {$t1_y + 4.15}]
    lna_output_vias 0.5 [expr {$trap_y + 0.3}] 2.5 [expr {$trap_y + 2.8}] 3 5
    lna_output_pin t2 0 [expr {$trap_y + 0.25}] 2.5 [expr {$trap_y + 2.85}]
    lna_output_rect m5 0.5 [expr {$dc_y + 1.0}] [expr {$left_x + 0.1}] [expr {$dc_y + 20.0}]
    lna_output_vias 0.5 [expr {$dc_y + 1.5}] 2.5 [expr {$dc_y + 19.5}] 3 5
    lna_output_pin rfout 0 [expr {$dc_y + 1.45}] 2.5 [expr {$dc_y + 19.55}]

    # topmetal1 for the core's pins: t1 is the sheet above, t2 a column up to
    # its junction, rfout a plate over the c_dc bottom plate's extension
    set column_right [expr {$left_x - 2.5}]
    set t2_bottom [expr {$sheet_top + 1.64}]
    set t2_top [expr {$dc_y - 0.85}]
    lna_output_rect m6 1.0 $t2_bottom $column_right $t2_top
    lna_output_rect m6 1.0 [expr {$t2_y + 0.9}] [expr {$left_x + 0.5}] $t2_top
    lna_output_rect via5 1.5 [expr {$t2_y + 0.4}] [expr {$column_right - 0.5}] [expr {$dc_y - 1.35}]
    set rfout_top [expr {$dc_y + $dc_span - 0.5}]
    lna_output_rect m5 0.5 [expr {$dc_y + 1.0}] [expr {$left_x + 0.1}] $rfout_top
    lna_output_rect m6 1.0 [expr {$dc_y + 1.0}] $column_right $rfout_top
    lna_output_rect via5 1.5 [expr {$dc_y + 1.5}] [expr {$column_right - 0.5}] [expr {$rfout_top - 0.5}]
    set ::lna_output_pins [list t1 [list [expr {$t1_y + 0.9}] $sheet_top] t2 [list $t2_bottom $t2_top] \
        rfout [list [expr {$dc_y + 1.0}] $rfout_top]]

    # parts of the tracks from the block's left edge, the core adds its own
    set t2_pin_middle [expr {($t2_bottom + $t2_top) / 2.0}]
    lna_output_part t1 wire m6 0 [expr {$t1_y + 0.9}] [expr {$left_x - 0.85}] $sheet_top h 1.0
    lna_output_part t2 wire m6 0 $t2_bottom 1.0 $t2_top h 1.0
    lna_output_part t2 wire m6 1.0 $t2_pin_middle $column_right [expr {$t2_y + 2.0}] v 1.0
    lna_output_part t2 via via5 1.5 [expr {$t2_y + 0.4}] [expr {$column_right - 0.5}] [expr {$dc_y - 1.35}] 1.0
    lna_output_part rfout wire m6 0 [expr {$dc_y + 1.0}] 1.0 $rfout_top h 1.0
    lna_output_part rfout via via5 1.5 [expr {$dc_y + 1.5}] [expr {$column_right - 0.5}] [expr {$rfout_top - 0.5}] 1.0
    lna_output_part rfout wire m5 [expr {$column_right - 0.5}] [expr {$dc_y + 1.0}] $left_x $rfout_top h 1.0

    # output sheet beside cout
    lna_output_rect m6 [expr {$cout_right + 0.85}] $cout_y [expr {$cout_right + 10.0}] [expr {$t1_y - 0.8}]
    set pitch [expr {$lna_output_cout_unit + 1.8}]
    for {set row 0} {$row < $lna_output_cout_count} {incr row} {
        set y [expr {$cout_y + $row * $pitch + 0.6 + $lna_output_cout_unit / 2.0}]
        lna_output_rect m6 [expr {$cout_right - 1.1}] [expr {$y - 2}] [expr {$cout_right + 0.9}] [expr {$y + 2}]
    }

    # follower m3 over sink m4
    set device_x [expr {$cout_right + 5.5}]
    set line_x [expr {$device_x + 4.3}]
    set vss_x [expr {$device_x + 5.0}]
    set vdd_x [expr {$device_x + 9.5}]
    set m4b_y [expr {$cout_y + 4.0}]
    set m4a_y [expr {$cout_y + 11.0}]
    set m3a_y [expr {$cout_y + 18.0}]
    set m3b_y [expr {$cout_y + 25.0}]
    foreach {name cy} [list xm4b $m4b_y xm4a $m4a_y] {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_nmos $name w 5 l 0.26 nf 12 topc 0 botc 1
        lna_output_place $name $device_x $cy
        lna_output_band $device_x 12 0.64 1 [expr {$cy - 2.25}] [expr {$cy - 0.4}] [expr {$vss_x + 3.5}]
        lna_output_band $device_x 12 0.64 0 [expr {$cy + 0.4}] [expr {$cy + 2.4}] 0
        lna_output_vias [expr {$device_x - 3.95}] [expr {$cy + 0.45}] [expr {$device_x + 3.95}] [expr {$cy + 2.35}] 3 6
        lna_output_vias [expr {$vss_x + 0.1}] [expr {$cy - 2.2}] [expr {$vss_x + 3.4}] [expr {$cy - 0.45}] 3 4
        lna_output_vias [expr {$vss_x + 0.95}] [expr {$cy - 2.2}] [expr {$vss_x + 1.55}] [expr {$cy - 0.45}] 1 3
        lna_output_rect m2 [expr {$device_x - 3.62}] [expr {$cy - 2.77}] [expr {$line_x + 0.4}] [expr {$cy - 2.48}]
    }
    foreach {name cy} [list xm3a $m3a_y xm3b $m3b_y] {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_nmos $name w 5 l 0.13 nf 10 topc 1 botc 0
        lna_output_place $name $device_x $cy
        lna_output_band $device_x 10 0.51 1 [expr {$cy - 2.45}] [expr {$cy - 0.4}] 0
        lna_output_band $device_x 10 0.51 0 [expr {$cy + 0.4}] [expr {$cy + 2.25}] [expr {$vdd_x + 5.0}]
        lna_output_vias [expr {$device_x - 2.8}] [expr {$cy - 2.4}] [expr {$device_x + 2.8}] [expr {$cy - 0.45}] 3 6
        lna_output_vias [expr {$vdd_x + 0.1}] [expr {$cy + 0.45}] [expr {$vdd_x + 4.9}] [expr {$cy + 2.2}] 3 4
        lna_output_rect m1 [expr {$device_x - 2.51}] [expr {$cy + 2.52}] [expr {$device_x + 2.51}] [expr {$cy + 2.73}]
        lna_output_rect m2 [expr {$device_x - 2.4}] [expr {$cy + 2.48}] [expr {$line_x + 0.4}] [expr {$cy + 2.77}]
    }

    # supply lines and follower taps
    lna_output_rect m4 $vss_x 0 [expr {$vss_x + 3.5}] [expr {$m4a_y + 3.0}]
    lna_output_rect m4 $vdd_x $m3a_y [expr {$vdd_x + 5.0}] $top_y
    box values [format %.3f [expr {$vss_x + 1.0}]] [format %.3f [expr {$cout_y + 0.5}]] \
        [format %.3f [expr {$vss_x + 1.5}]] [format %.3f [expr {$m3b_y + 2.5}]]
    sg13g2::subconn_draw

    # gate lines to the d and vsink pins
    lna_output_rect m2 $line_x 1.0 [expr {$line_x + 0.4}] [expr {$m4a_y - 2.48}]
    lna_output_vias [expr {$line_x - 0.1}] 0.6 [expr {$line_x + 0.5}] 2.0 2 3
    lna_output_pin vsink [expr {$line_x - 0.8}] 0 [expr {$line_x + 1.2}] 2.5
    lna_output_rect m2 $line_x [expr {$m3a_y + 2.48}] [expr {$line_x + 0.4}] [expr {$m3b_y + 4.85}]
    lna_output_vias [expr {$line_x - 0.1}] [expr {$m3b_y + 3.15}] [expr {$line_x + 0.5}] [expr {$m3b_y + 4.7}] 2 3
    lna_output_rect m3 [expr {$line_x - 0.2}] [expr {$m3b_y + 2.85}] $right_x [expr {$m3b_y + 4.85}]
    lna_output_pin d [expr {$right_x - 2.5}] [expr {$m3b_y + 2.85}] $right_x [expr {$m3b_y + 4.85}]
    lna_output_rect m3 $device_x [expr {$m3a_y - 2.45}] $right_x [expr {$m3a_y - 0.4}]
    lna_output_pin o [expr {$right_x - 2.5}] [expr {$m3a_y - 2.45}] $right_x [expr {$m3a_y - 0.4}]
    lna_output_pin enb [expr {$right_x - 2.5}] [expr {$rsg_y + 3.8}] $right_x [expr {$rsg_y + 5.8}]

    # supply straps
    lna_output_rect m4 0 0 $right_x 5.0
    lna_output_rect m4 0 [expr {$top_y - 5.0}] $right_x $top_y
    box values 0 0 [format %.3f $right_x] 5
    label vss c metal4
    select area label
    port make
    box values 0 [format %.3f [expr {$top_y - 5.0}]] [format %.3f $right_x] [format %.3f $top_y]
    label vdd c metal4
    select area label
    port make
    select clear

    save lna_output
    writeall force

    select top cell
    puts "lna_output bbox [box values]"
    foreach pin {d o enb t1 t2 rfout vsink vdd vss} {
        findlabel $pin
        puts "lna_output pin $pin [box values]"
    }
    units {*}$previous_units
}

if {![info exists ::assembling]} {
    draw_lna_output
    gds write lna_output.gds
    quit -noprompt
}
