# make layout runs this in build/layout, which gets readout_core.gds

# sizes
set pass_n {w 1 l 0.15}
set pass_p {w 1 l 0.15}
set inverter_p {w 0.84 l 0.15}
set inverter_n {w 0.42 l 0.15}
set mim {w 11.05 l 11.05}
# each follower is drawn as two halves of this size, interdigitated
set follower {w 32 l 2 nf 4}
set source {w 20 l 2}
set diode {w 20 l 2}
set bias_off {w 1 l 0.15}

# drawing helpers
proc um {v} {return "${v}um"}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc cut {kind x y {w 0} {h 0}} {
    set min [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $kind]
    if {$w < $min} {set w $min}
    if {$h < $min} {set h $min}
    box values [um [expr {$x-$w/2.}]] [um [expr {$y-$h/2.}]] [um [expr {$x+$w/2.}]] [um [expr {$y+$h/2.}]]
    sky130::via${kind}_draw
}

# via stack from m1 to m3 or m4
proc stack {x y top} {
    cut 1 $x $y
    cut 2 $x $y
    rect m2 [expr {$x-0.2}] [expr {$y-0.35}] [expr {$x+0.2}] [expr {$y+0.35}]
    rect m3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    if {$top == 4} {cut 3 $x $y}
}

proc new {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc device {name type params} {
    new $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    return $name
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

proc ring_half {cell} {
    load $cell
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2*0.005}] [expr {$y2*0.005}]]
}

# generator geometry
proc gate_centre {kind topc botc} {
    set g [expr {$kind eq "p" ? 0.32 : 0.275}]
    set top [expr {$topc ? $g + 0.165 : 0.13}]
    set bottom [expr {$botc ? $g + 0.165 : 0.13}]
    return [expr {($bottom - $top)/2.}]
}
proc pitch {l} {return [expr {$l + 0.29}]}
proc pad {kind w} {return [expr {$w/2. + ($kind eq "p" ? 0.32 : 0.275)}]}
proc pad_half {l} {return [expr {max($l - 0.16, 0.17)/2. + 0.06}]}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# sample switch, or without pass_n the bias pull-up
# The pass pfet shares its n-well ring with the inverter pfet. The hold leaves on the left,
# the column line and the clock on the right.
proc gate_stack {name pass_n pass_p inverter_p inverter_n} {
    set rings {}
    set w_pp [dict get $pass_p w]; set w_ip [dict get $inverter_p w]; set w_in [dict get $inverter_n w]
    if {$pass_n ne ""} {
        device ${name}_pass_n sky130_fd_pr__nfet_01v8 [dict merge $pass_n {nf 1 topc 0 botc 1 viagl 100}]
    }
    device ${name}_pass_p sky130_fd_pr__pfet_01v8 [dict merge $pass_p {nf 1 topc 1 botc 0 viagl 100}]
    device ${name}_inverter_p sky130_fd_pr__pfet_01v8 [dict merge $inverter_p {nf 1 topc 1 botc 0}]
    device ${name}_inverter_n sky130_fd_pr__nfet_01v8 [dict merge $inverter_n {nf 1 topc 0 botc 1 viagl 100}]
    lassign [ring_half ${name}_pass_p] rx ry_pp
    lassign [ring_half ${name}_inverter_p] rx ry_ip
    lassign [ring_half ${name}_inverter_n] rx ry_in
    if {$pass_n ne ""} {lassign [ring_half ${name}_pass_n] rx ry_pn}
    set gap 1.6
    set column [expr {[pitch [dict get $pass_p l]]/2.}]

    set y_pp 0
    set y_ip [expr {$y_pp + $ry_pp + $ry_ip}]
    set y_in [expr {$y_ip + $ry_ip + $gap + $ry_in}]
    set c_pp [expr {$y_pp + [gate_centre p 1 0]}]
    set c_ip [expr {$y_ip + [gate_centre p 1 0]}]
    set c_in [expr {$y_in + [gate_centre n 0 1]}]
    set top [expr {$y_in + $ry_in + 0.6}]
    set hold_x -1.8
    set clock_x 1.5
    set column_x 2.4
    set vss_x -2.7
    set vdd_x -3.5

    new $name
    place ${name}_pass_p 0 $y_pp
    place ${name}_inverter_p 0 $y_ip
    place ${name}_inverter_n 0 $y_in

    # inverter sources onto their rings
    rect li [expr {-$column-0.085}] [expr {$y_ip-$ry_ip}] [expr {-$column+0.085}] $c_ip
    rect li [expr {-$column-0.085}] $c_in [expr {-$column+0.085}] [expr {$y_in+$ry_in}]

    # inverter input
    set gate_ip [expr {$c_ip + [pad p $w_ip]}]
    set gate_in [expr {$c_in - [pad n $w_in]}]
    set clock_y [expr {($y_ip + $ry_ip + $y_in - $ry_in)/2.}]
    rect m1 -0.145 $gate_ip 0.145 $gate_in
    rect m1 -0.145 [expr {$clock_y-0.15}] $clock_x [expr {$clock_y+0.15}]
    cut 1 $clock_x $clock_y

    # inverter output to the pass pfet gate
    set gate_pp [expr {$c_pp + [pad p $w_pp]}]
    cut 1 $column $c_in
    cut 1 $column $c_ip
    cut 1 0 $gate_pp
    rect m2 [expr {$column-0.13}] $gate_pp [expr {$column+0.13}] $c_in
    rect m2 -0.13 [expr {$gate_pp-0.13}] $column [expr {$gate_pp+0.13}]

    if {$pass_n ne ""} {
        set y_pn [expr {-$ry_pp - $gap - $ry_pn}]
        set c_pn [expr {$y_pn + [gate_centre n 0 1]}]
        set bottom [expr {$y_pn - $ry_pn - 1.2}]
        set mid [expr {($y_pn + $ry_pn + $y_pp - $ry_pp)/2.}]
        place ${name}_pass_n 0 $y_pn

        # hold and column sides
        rect m1 [expr {-$column-0.115}] $c_pn [expr {-$column+0.115}] $c_pp
        rect m1 [expr {$column-0.115}] [expr {$c_pn-0.15}] 1.1 [expr {$c_pn+0.15}]
        rect m1 [expr {$column-0.115}] [expr {$c_pp-0.15}] 1.1 [expr {$c_pp+0.15}]
        rect m1 0.8 [expr {$c_pn-0.15}] 1.1 [expr {$c_pp+0.15}]
        rect m1 $hold_x [expr {$mid-0.15}] [expr {-$column}] [expr {$mid+0.15}]
        rect m1 0.8 [expr {$mid-0.15}] $column_x [expr {$mid+0.15}]
        stack $hold_x $mid 4
        rect m4 [expr {$hold_x-0.3}] [expr {$mid-0.2}] [expr {$hold_x+0.3}] $top
        cut 1 $column_x $mid
        rect m2 [expr {$column_x-0.15}] $bottom [expr {$column_x+0.15}] $mid

        # clock to the pass nfet
        set gate_pn [expr {$c_pn - [pad n [dict get $pass_n w]]}]
        set low [expr {$y_pn - $ry_pn - 0.6}]
        rect m1 -0.145 [expr {$low-0.15}] 0.145 $gate_pn
        rect m1 -0.145 [expr {$low-0.15}] $clock_x [expr {$low+0.15}]
        cut 1 $clock_x $low
        rect m2 [expr {$clock_x-0.15}] $bottom [expr {$clock_x+0.15}] $clock_y
        set supplies [list $y_pn $vss_x $y_in $vss_x $y_pp $vdd_x]
    } else {
        # pull-up: drain on the left, source onto the ring
        set bottom [expr {$y_pp - $ry_pp - 1.2}]
        set low [expr {$y_pp - $ry_pp - 0.6}]
        rect li [expr {$column-0.085}] [expr {$y_pp-$ry_pp}] [expr {$column+0.085}] $c_pp
        rect m1 [expr {-$column-0.115}] [expr {$low-0.15}] [expr {-$column+0.115}] $c_pp
        rect m1 $hold_x [expr {$low-0.15}] [expr {-$column+0.115}] [expr {$low+0.15}]
        cut 1 $hold_x $low
        rect m2 [expr {$hold_x-0.15}] [expr {$low-0.15}] [expr {$hold_x+0.15}] $top
        rect m2 [expr {$clock_x-0.15}] $clock_y [expr {$clock_x+0.15}] $top
        set supplies [list $y_in $vss_x $y_pp $vdd_x]
    }

    # rings to the supply straps
    foreach {y x} $supplies {
        rect m1 $x [expr {$y-0.15}] [expr {-$rx}] [expr {$y+0.15}]
        cut 1 $x $y
    }
    rect m2 [expr {$vss_x-0.25}] $bottom [expr {$vss_x+0.25}] $top
    rect m2 [expr {$vdd_x-0.25}] $bottom [expr {$vdd_x+0.25}] $top
    return [list $bottom $top]
}

lassign [gate_stack readout_core_switch $pass_n $pass_p $inverter_p $inverter_n] switch_bottom switch_top
lassign [gate_stack readout_core_powerdown "" $bias_off $inverter_p $inverter_n] pd_bottom pd_top

# hold unit and follower halves
device readout_core_mim sky130_fd_pr__cap_mim_m3_1 [dict merge $mim {nx 1 ny 1}]
set fingers [dict get $follower nf]
set finger_w [expr {[dict get $follower w]/double($fingers)}]
set follower_l [dict get $follower l]
set half_params [dict create w $finger_w l $follower_l nf $fingers topc 0 botc 1 viagt 100]
device readout_core_follower sky130_fd_pr__pfet_01v8_lvt $half_params
device readout_core_dummy sky130_fd_pr__pfet_01v8_lvt $half_params
lassign [ring_half readout_core_follower] follower_rx follower_ry

# current-source row in one n-well
set source_l [expr {max([dict get $source l], [dict get $diode l])}]
set source_w [expr {max([dict get $source w], [dict get $diode w])}]
device readout_core_source sky130_fd_pr__pfet_01v8 [dict merge $source {nf 1 topc 1 botc 0 guard 0}]
device readout_core_diode sky130_fd_pr__pfet_01v8 [dict merge $diode {nf 1 topc 1 botc 0 guard 0}]
set source_pitch [expr {$source_l + 0.58 + 0.62}]
set source_gh [expr {$source_w + 0.32 + 0.165 + 0.13 + 0.69}]
set source_gw [expr {6*$source_pitch + $source_l + 0.58 + 0.85}]
new readout_core_source_ring
sky130::guard_ring $source_gw $source_gh [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagb 100}]

new readout_core

# hold array geometry
# Columns 0 and 1 are mirrored, so every bottom-plate strip faces outwards and screens the side runs.
load readout_core_mim
lassign [property FIXED_BBOX] fx1 fy1 fx2 fy2
select top cell
lassign [box values] bx1 by1 bx2 by2
set mim_cx [expr {($fx1 + $fx2)*0.0025}]
set plate [expr {($fx2 - $fx1)*0.0025}]
set strip [expr {$bx2*0.005 - $mim_cx}]
set top_plate [expr {[dict get $mim w]/2. - 0.195}]
set centre_gap 5.0
set jumper 2.0
set column_pitch [expr {$plate + $strip + 1.2}]
set cx1 [expr {-$centre_gap/2. - $plate}]
set cx2 [expr {-$cx1}]
set cx0 [expr {$cx1 - $column_pitch}]
set cx3 [expr {$cx2 + $column_pitch}]
set well_pitch [expr {2*$follower_rx + 2.0}]
set x_reset [expr {$follower_rx}]
set x_signal [expr {2*$follower_rx + $well_pitch - $follower_rx}]
set x_dummy [expr {$x_signal + $well_pitch}]
set track_right [expr {$x_dummy + $follower_rx + 2.0}]
set track_left [expr {-$track_right}]
set exit_right [expr {max($cx3 + $strip + 1.5, $track_right + 1.5)}]
set exit_left [expr {-$exit_right}]
set array_left [expr {$cx0 - $strip}]
set array_right [expr {$cx3 + $strip}]

# vertical plan
load readout_core
set y_switch [expr {1.5 - $switch_bottom}]
set yb [expr {$y_switch + $switch_top + 1.5 + $plate}]
set channel 4.1
set yc [expr {$yb + $plate + $channel}]
set yt [expr {$yc + $channel + $plate}]
set y_gate [expr {$yt + $plate + 1.5}]
set y_follower [expr {$y_gate + 1.0 + $follower_ry}]
set track0 [expr {$y_follower + $follower_ry + 1.2}]
foreach {i net} {0 vss 1 vdd 2 out_sig 3 out_rst 5 out_sig_source 6 out_rst_source 7 vdd_source} {
    set track($net) [expr {$track0 + 1.2*$i}]
}
set source_gh2 [expr {$source_gh/2.}]
set y_source [expr {$track(vdd_source) + 1.0 + $source_gh2}]
set y_bias [expr {$y_source + $source_gh2 + 1.5}]
set y_top [expr {$y_bias + 2.0}]

# switches, mirror images of each other
set switch_left [expr {$exit_left + 1.8}]
set switch_right [expr {$exit_right - 1.8}]
place readout_core_switch $switch_left $y_switch
place readout_core_switch $switch_right $y_switch h
set y_col [expr {$y_switch + $switch_bottom + 0.3}]
set col_left [expr {$switch_left + 2.4}]
set col_right [expr {$switch_right - 2.4}]
rect m3 [expr {$col_left-0.3}] [expr {$y_col-0.3}] [expr {$col_right+0.3}] [expr {$y_col+0.3}]
foreach x [list $col_left $col_right] {
    rect m2 [expr {$x-0.15}] [expr {$y_col-0.3}] [expr {$x+0.15}] [expr {$y_col+0.3}]
    cut 2 $x $y_col
}

# side supply straps
set vss_left [expr {$switch_left - 2.7}]
set vdd_left [expr {$switch_left - 3.5}]
set vss_right [expr {$switch_right + 2.7}]
set vdd_right [expr {$switch_right + 3.5}]
foreach x [list $vss_left $vdd_left $vss_right $vdd_right] {
    rect m2 [expr {$x-0.25}] [expr {$y_switch+$switch_bottom}] [expr {$x+0.25}] $y_top
}

# hold capacitor units: S R R S over R S S R
foreach {cx y mirrored} [list $cx0 $yt 1 $cx1 $yt 1 $cx2 $yt 0 $cx3 $yt 0 \
                              $cx0 $yb 1 $cx1 $yb 1 $cx2 $yb 0 $cx3 $yb 0] {
    if {$mirrored} {
        place readout_core_mim [expr {$cx + $mim_cx}] $y h
    } else {
        place readout_core_mim [expr {$cx - $mim_cx}] $y
    }
}

# bottom plates joined on metal 3
# The centre crossings keep 1.2 um from every bottom plate, as the MIM rules ask.
foreach y [list $yb $yt] {
    rect m3 $array_left [expr {$y-$plate}] $array_right [expr {$y+$plate}]
    rect m3 [expr {$vss_left-0.3}] [expr {$y-0.5}] $array_left [expr {$y+0.5}]
    rect m3 $array_right [expr {$y-0.5}] [expr {$vss_right+0.3}] [expr {$y+0.5}]
    cut 2 $vss_left $y
    cut 2 $vss_right $y
}
foreach x [list [expr {$cx0-3}] [expr {$cx3+3}]] {
    rect m3 [expr {$x-0.5}] $yb [expr {$x+0.5}] $yt
    cut 3 $x $yc
}

# channel tracks, shield between the holds
rect m4 $exit_left [expr {$yc+0.55}] [expr {$exit_right+0.3}] [expr {$yc+1.15}]
rect m4 [expr {$cx0-0.75}] [expr {$yc-1.15}] [expr {$exit_right+0.3}] [expr {$yc-0.55}]
rect m4 [expr {$cx0-3.5}] [expr {$yc-0.25}] [expr {$exit_right+1.0}] [expr {$yc+0.25}]
cut 3 0 $yc

# grounded strips beside the inner plates, which the tracks would otherwise see
foreach side {1 -1} {
    set y1 [expr {$yc+$side*2.3}]
    set y2 [expr {$yc+$side*2.8}]
    foreach {xo xi xv} [list [expr {$cx0+1.5}] -0.8 [expr {$cx0-3}] [expr {$cx3-1.5}] 0.8 [expr {$cx3+3}]] {
        rect m4 $xo $y1 $xi $y2
        rect m3 $xv $y1 $xo $y2
        cut 3 $xo [expr {($y1+$y2)/2.}]
    }
}

# top-plate taps
foreach cx [list $cx0 $cx3] {
    rect m4 [expr {$cx-0.75}] [expr {$yc+0.55}] [expr {$cx+0.75}] [expr {$yt-$top_plate+0.1}]
    rect m4 [expr {$cx-0.75}] [expr {$yb+$top_plate-0.1}] [expr {$cx+0.75}] [expr {$yc-0.55}]
}
set inner [expr {$cx1 + $top_plate - 0.1}]
rect m4 $inner [expr {$yt-0.75}] [expr {-$inner}] [expr {$yt+0.75}]
rect m4 $inner [expr {$yb-0.75}] [expr {-$inner}] [expr {$yb+0.75}]
rect m4 -0.5 [expr {$yc+2.35}] 0.5 [expr {$y_gate+0.3}]
rect m4 -0.5 [expr {$yb-0.75}] 0.5 [expr {$yc-2.35}]

# centre crossings on metal 2 under a grounded metal 3 plate
# The plate keeps 0.3 um from the landing pads and 1.2 um from every bottom plate.
rect m3 -3.0 [expr {$yc-0.3}] 3.0 [expr {$yc+0.3}]
rect m3 -3.0 [expr {$yc-0.3}] -0.6 [expr {$yc+2.8}]
rect m3 0.6 [expr {$yc-2.8}] 3.0 [expr {$yc+0.3}]
foreach side {1 -1} {
    set ya [expr {$yc+$side*2.6}]
    set y_land [expr {$yc-$side*0.85}]
    set xj [expr {-$side*$jumper}]
    cut 3 0 $ya
    rect m3 -0.3 [expr {$ya-0.25}] 0.3 [expr {$ya+0.25}]
    cut 2 0 $ya
    cut 3 $xj $y_land
    rect m3 [expr {$xj-0.3}] [expr {$y_land-0.25}] [expr {$xj+0.3}] [expr {$y_land+0.25}]
    cut 2 $xj $y_land
    rect m2 [expr {min(0,$xj)-0.35}] [expr {$ya-0.2}] [expr {max(0,$xj)+0.35}] [expr {$ya+0.2}]
    rect m2 [expr {$xj-0.2}] [expr {min($ya,$y_land)-0.35}] [expr {$xj+0.2}] [expr {max($ya,$y_land)+0.35}]
}

# hold runs beside the array
set switch_hold_top [expr {$y_switch + $switch_top}]
rect m4 [expr {$exit_left-0.3}] [expr {$switch_hold_top-0.5}] [expr {$exit_left+0.3}] [expr {$y_gate+0.3}]
rect m4 [expr {$exit_right-0.3}] [expr {$yc+0.55}] [expr {$exit_right+0.3}] [expr {$y_gate+0.3}]
rect m4 [expr {$exit_right-0.3}] [expr {$switch_hold_top-0.5}] [expr {$exit_right+0.3}] [expr {$yc-0.55}]

# followers: dummy, signal, reset, reset, signal, dummy; the two reset halves share one well
set finger_pitch [pitch $follower_l]
set follower_centre [expr {$y_follower + [gate_centre p 0 1]}]
set follower_gate [expr {$follower_centre - [pad p $finger_w]}]
set halves [list \
    -$x_dummy dummy vdd \
    -$x_signal follower out_sig \
    -$x_reset follower out_rst \
    $x_reset follower out_rst \
    $x_signal follower out_sig \
    $x_dummy dummy vdd]
set ring_top [expr {$y_follower + $follower_ry}]
set ring_bottom [expr {$y_follower - $follower_ry}]
set bar [expr {($fingers-1)/2.*$finger_pitch + [pad_half $follower_l]}]

foreach {x kind well} $halves {
    place readout_core_$kind $x $y_follower
    rect m1 [expr {$x-$bar}] [expr {$follower_gate-0.115}] [expr {$x+$bar}] [expr {$follower_gate+0.115}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set cx [expr {$x + ($j - $fingers/2.)*$finger_pitch}]
        if {$j % 2 == 0 || $kind eq "dummy"} {
            rect li [expr {$cx-0.085}] $follower_centre [expr {$cx+0.085}] $ring_top
        } else {
            set y [expr {$follower_centre + $finger_w/2. - 0.4}]
            cut 1 $cx $y
            rect m2 [expr {$cx-0.15}] $y [expr {$cx+0.15}] [expr {$track(vss)+0.3}]
            cut 2 $cx $track(vss)
        }
    }
    set tie [expr {$x - $finger_pitch/2.}]
    cut 1 $tie $ring_top
    rect m2 [expr {$tie-0.15}] $ring_top [expr {$tie+0.15}] [expr {$track($well)+0.3}]
    cut 2 $tie $track($well)
    if {$kind eq "dummy"} {
        for {set k 0} {$k < $fingers} {incr k} {
            set gx [expr {$x + ($k - ($fingers-1)/2.)*$finger_pitch}]
            rect li [expr {$gx-0.085}] $ring_bottom [expr {$gx+0.085}] $follower_gate
        }
    } else {
        stack $x $follower_gate 4
        rect m4 [expr {$x-0.3}] [expr {$y_gate-0.3}] [expr {$x+0.3}] $follower_gate
    }
}

rect m1 [expr {-$x_reset}] [expr {$ring_top-0.115}] $x_reset [expr {$ring_top+0.115}]

# follower gates
rect m4 $exit_left [expr {$y_gate-0.3}] [expr {-$x_signal+0.3}] [expr {$y_gate+0.3}]
rect m4 [expr {$x_signal-0.3}] [expr {$y_gate-0.3}] [expr {$exit_right+0.3}] [expr {$y_gate+0.3}]
rect m4 [expr {-$x_reset-0.3}] [expr {$y_gate-0.3}] [expr {$x_reset+0.3}] [expr {$y_gate+0.3}]

# output tracks
# Follower taps land on the lower tracks and current-source drains on the upper ones, so their
# vias never meet. The two out_sig and the two out_rst tracks are joined at the ends.
foreach net {vss vdd vdd_source} {
    rect m3 [expr {$vdd_left-0.3}] [expr {$track($net)-0.3}] [expr {$vdd_right+0.3}] [expr {$track($net)+0.3}]
}
foreach net {out_sig out_rst out_sig_source out_rst_source} {
    rect m3 [expr {$track_left-0.3}] [expr {$track($net)-0.3}] [expr {$track_right+0.3}] [expr {$track($net)+0.3}]
}
foreach {x a b} [list $track_left out_sig out_sig_source $track_right out_rst out_rst_source] {
    rect m2 [expr {$x-0.15}] [expr {$track($a)-0.3}] [expr {$x+0.15}] [expr {$track($b)+0.3}]
    cut 2 $x $track($a)
    cut 2 $x $track($b)
}
foreach x [list $vss_left $vss_right] {cut 2 $x $track(vss)}
foreach x [list $vdd_left $vdd_right] {
    cut 2 $x $track(vdd)
    cut 2 $x $track(vdd_source)
}

# current sources and bias diode
set source_centre [expr {$y_source + [gate_centre p 1 0]}]
set source_gate [expr {$source_centre + [pad p $source_w]}]
set ring_low [expr {$y_source - $source_gh2}]
set ring_high [expr {$y_source + $source_gh2}]
place readout_core_source_ring 0 $y_source
set row {vdd out_sig_source out_rst_source ibias_p out_rst_source out_sig_source vdd}
for {set i 0} {$i < 7} {incr i} {
    set x [expr {($i - 3)*$source_pitch}]
    set net [lindex $row $i]
    place [expr {$net eq "ibias_p" ? "readout_core_diode" : "readout_core_source"}] $x $y_source
    set column [expr {[pitch [dict get [expr {$net eq "ibias_p" ? $diode : $source}] l]]/2.}]
    set s [expr {$x - $column}]
    set d [expr {$x + $column}]
    rect li [expr {$s-0.085}] $ring_low [expr {$s+0.085}] $source_centre
    cut 1 $s $ring_low
    rect m2 [expr {$s-0.15}] [expr {$track(vdd_source)-0.3}] [expr {$s+0.15}] $ring_low
    cut 2 $s $track(vdd_source)
    switch $net {
        vdd {
            rect li [expr {$d-0.085}] $ring_low [expr {$d+0.085}] $source_centre
            rect li [expr {$x-0.085}] $source_gate [expr {$x+0.085}] $ring_high
        }
        ibias_p {
            rect m1 [expr {$d-0.115}] $source_centre [expr {$d+0.115}] $source_gate
        }
        default {
            set y [expr {$source_centre - $source_w/2. + 0.4}]
            cut 1 $d $y
            rect m2 [expr {$d-0.15}] [expr {$track($net)-0.3}] [expr {$d+0.15}] $y
            cut 2 $d $track($net)
        }
    }
}
set source_bar [expr {2*$source_pitch + [pad_half [dict get $source l]]}]
rect m1 -$source_bar [expr {$source_gate-0.115}] $source_bar [expr {$source_gate+0.115}]
cut 1 0 $source_gate
rect m2 -0.15 $source_gate 0.15 [expr {$y_bias+0.3}]
cut 2 0 $y_bias

# power-down pull-up
set x_pd [expr {$source_gw/2. + 5.5}]
set y_pd [expr {$y_source - $pd_top + $source_gh2}]
place readout_core_powerdown $x_pd $y_pd
rect m2 [expr {$x_pd-1.8-0.15}] [expr {$y_pd+$pd_top-0.5}] [expr {$x_pd-1.8+0.15}] [expr {$y_bias+0.3}]
cut 2 [expr {$x_pd-1.8}] $y_bias
rect m3 -0.3 [expr {$y_bias-0.3}] [expr {$x_pd-1.8+0.3}] [expr {$y_bias+0.3}]
rect m2 [expr {$x_pd+1.5-0.15}] [expr {$y_pd+$pd_top-0.5}] [expr {$x_pd+1.5+0.15}] $y_top
set x [expr {$x_pd-3.5}]
rect m2 [expr {$x-0.25}] [expr {$track(vdd_source)-0.3}] [expr {$x+0.25}] [expr {$y_pd+$pd_bottom+0.5}]
cut 2 $x $track(vdd_source)
set x [expr {$x_pd-2.7}]
set y_vss [expr {$y_top-0.8}]
rect m2 [expr {$x-0.25}] [expr {$y_pd+$pd_top-0.5}] [expr {$x+0.25}] [expr {$y_vss+0.3}]
rect m3 [expr {$x-0.3}] [expr {$y_vss-0.3}] [expr {$vss_right+0.3}] [expr {$y_vss+0.3}]
cut 2 $x $y_vss
cut 2 $vss_right $y_vss

# ports
proc port_on {name layer x y} {
    rect $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    label_port $name $layer $x $y
}
port_on col m3 0 $y_col
port_on shs m2 [expr {$switch_left+1.5}] [expr {$y_switch+$switch_bottom+0.2}]
port_on shr m2 [expr {$switch_right-1.5}] [expr {$y_switch+$switch_bottom+0.2}]
port_on out_sig m3 [expr {$track_left+1.0}] $track(out_sig_source)
port_on out_rst m3 [expr {$track_right-1.0}] $track(out_rst_source)
port_on ibias_p m3 2.0 $y_bias
port_on pd m2 [expr {$x_pd+1.5}] [expr {$y_top-0.2}]
port_on vdd m2 $vdd_left [expr {$y_top-0.2}]
port_on vss m2 $vss_left [expr {$y_top-0.2}]

select top cell
set area [box values]
puts [format "readout_core: %.2f x %.2f um" [expr {([lindex $area 2]-[lindex $area 0])*0.005}] [expr {([lindex $area 3]-[lindex $area 1])*0.005}]]
gds write readout_core.gds
quit -noprompt
