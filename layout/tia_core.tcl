# tia_core layout in Magic; writes build/layout/tia_core.gds

set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir
cd $out_dir
file delete -force tia_core.mag tia_core.gds

drc off
snap internal
units microns
load tia_core
select top cell
erase

# drawing helpers

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1_at {x y} {rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc via2_at {x y} {rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

proc lowest {values} {tcl::mathfunc::min {*}$values}
proc highest {values} {tcl::mathfunc::max {*}$values}

# metal1 at x up to metal3 at x + 0.8 .. x + 1.4
proc stack_m1_m3 {x y} {
    rect metal1 $x [expr {$y - 0.15}] [expr {$x + 0.8}] [expr {$y + 0.15}]
    via1_at [expr {$x + 0.2}] $y
    rect metal2 [expr {$x + 0.05}] [expr {$y - 0.15}] [expr {$x + 1.35}] [expr {$y + 0.15}]
    via2_at [expr {$x + 1.15}] $y
    rect metal3 [expr {$x + 0.8}] [expr {$y - 0.15}] [expr {$x + 1.4}] [expr {$y + 0.15}]
}

proc label_port {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# kit MOS

# The generator centres the device on its origin. With the gate contacts on top
# only, its bounding box ends 0.37 above the gate, and fingers repeat every
# l + 0.38; the wiring below is drawn from these two figures.
proc place_mos {name model w l fingers centre top} {
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $fingers m 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$centre - ($x1 - $x0) / 2.0}]um [expr {$top + 0.37 - ($y1 - $y0)}]um
    select clear
    dict create centre $centre bottom [expr {$top - $w}] top $top \
        pitch [expr {$l + 0.38}] fingers $fingers l $l
}

proc column_x {device column} {
    dict with device {
        expr {$centre + ($column - $fingers / 2.0) * $pitch}
    }
}

proc gate_x {device finger} {
    expr {[column_x $device $finger] + [dict get $device pitch] / 2.0}
}

proc gate_half {device} {
    expr {[dict get $device l] > 0.3 ? 0.23 : 0.13}
}

proc middle {device} {
    expr {([dict get $device bottom] + [dict get $device top]) / 2.0}
}

# metal1 over the gate contacts of the given fingers, out to the left at exit_x
proc gate_bar {device fingers exit_x} {
    set top [dict get $device top]
    set left [expr {[gate_x $device [lindex $fingers 0]] - [gate_half $device]}]
    set right [expr {[gate_x $device [lindex $fingers end]] + [gate_half $device]}]
    rect metal1 $left [expr {$top + 0.14}] $right [expr {$top + 1.0}]
    rect metal1 $exit_x [expr {$top + 0.70}] $left [expr {$top + 1.0}]
    return [expr {$top + 0.85}]
}

# columns down to a metal1 bar under the diffusion, out to exit_x
proc bottom_bar {device columns exit_x} {
    set bottom [dict get $device bottom]
    set xs {}
    foreach column $columns {
        set x [column_x $device $column]
        lappend xs $x
        rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.45}] [expr {$x + 0.13}] [expr {$bottom + 0.07}]
    }
    set left [lowest [list [expr {[lowest $xs] - 0.13}] $exit_x]]
    set right [highest [list [expr {[highest $xs] + 0.13}] $exit_x]]
    rect metal1 $left [expr {$bottom - 0.45}] $right [expr {$bottom - 0.15}]
    return [expr {$bottom - 0.3}]
}

# columns up to a metal2 strap across the middle of the diffusion
proc strap {device columns {exit_x ""}} {
    set y [middle $device]
    set xs {}
    foreach column $columns {
        set x [column_x $device $column]
        lappend xs $x
        via1_at $x [expr {$y - 0.22}]
        via1_at $x [expr {$y + 0.22}]
    }
    set left [expr {[lowest $xs] - 0.15}]
    set right [expr {[highest $xs] + 0.15}]
    if {$exit_x ne ""} {set right [highest [list $right $exit_x]]}
    rect metal2 $left [expr {$y - 0.5}] $right [expr {$y + 0.5}]
    return [list $left $right $y]
}

# metal3 over a strap, with via2 between its columns, out to exit_x
proc strap_m3 {device strap columns exit_x} {
    lassign $strap left right y
    foreach column $columns {
        via2_at [column_x $device $column] $y
    }
    rect metal3 [lowest [list $left $exit_x]] [expr {$y - 0.5}] \
        [highest [list $right $exit_x]] [expr {$y + 0.5}]
}

# A dummy's gate goes up to the strap through a metal2 plate over its two columns,
# since a metal1 link would cross the gate bar's exit.
proc dummy_gate {device finger outer inner} {
    set top [dict get $device top]
    set x [gate_x $device $finger]
    set half [gate_half $device]
    rect metal1 [expr {$x - $half}] [expr {$top + 0.14}] [expr {$x + $half}] [expr {$top + 0.50}]
    via1_at $x [expr {$top + 0.32}]
    set x0 [lowest [list [column_x $device $outer] [column_x $device $inner]]]
    set x1 [highest [list [column_x $device $outer] [column_x $device $inner]]]
    rect metal2 [expr {$x0 - 0.15}] [middle $device] [expr {$x1 + 0.15}] [expr {$top + 0.50}]
}

# tap strip under a row, metal1 out to exit_x
proc tap_strip {kind x0 x1 bottom exit_x} {
    rect $kind $x0 [expr {$bottom - 1.25}] $x1 [expr {$bottom - 0.75}]
    rect ${kind}c [expr {$x0 + 0.17}] [expr {$bottom - 1.08}] [expr {$x1 - 0.17}] [expr {$bottom - 0.92}]
    set left [lowest [list [expr {$x0 + 0.05}] $exit_x]]
    set right [highest [list [expr {$x1 - 0.05}] $exit_x]]
    rect metal1 $left [expr {$bottom - 1.17}] $right [expr {$bottom - 0.83}]
    return [expr {$bottom - 1.0}]
}

# floor plan across

set width 34.4
set ring 0.6
set rf_x0 2.0
set rf_pitch 1.0
set wall_x0 10.5
set vdd_x0 12.0
set vdd_x1 13.4
set in_x0 14.2
set in_x1 14.8
set row_centre 22.5
set out_x0 29.5
set out_x1 30.1
set vsn_x0 31.0
set vsn_x1 32.4

# floor plan up

set row_pitch 8.1
set first_row 3.0
set rf_y0 1.5
set rf_length 184.5
set height [expr {$rf_y0 + $rf_length + 2.6}]

# rows from the bottom: hold switch, gain inverter in N and P pairs, footer

set pairs 6
set rows {hold_n hold_p}
for {set pair 0} {$pair < $pairs} {incr pair} {lappend rows gain_n gain_p}
lappend rows footer footer

set in_y {}
set out_y {}
set en_y {}
set vdd_y {}
set vsn_y {}

set bottom $first_row
set number 0
foreach kind $rows {
    set top [expr {$bottom + 5.0}]
    incr number

    switch $kind {
        gain_n - gain_p - footer {
            switch $kind {
                gain_n {lassign [list sg13_lv_nmos 0.5 [expr {12 / $pairs}]] model l active}
                gain_p {lassign [list sg13_lv_pmos 0.5 [expr {60 / $pairs}]] model l active}
                footer {lassign [list sg13_lv_nmos 0.13 12] model l active}
            }
            set fingers [expr {$active + 2}]
            set device [place_mos ${kind}_$number $model 5 $l $fingers $row_centre $top]
            set gates {}
            for {set finger 1} {$finger <= $active} {incr finger} {lappend gates $finger}
            set drains {}
            set sources [list 0 $fingers]
            for {set column 1} {$column <= $active + 1} {incr column} {
                if {$column % 2} {lappend sources $column} else {lappend drains $column}
            }
            set diff_x0 [expr {[column_x $device 0] - 0.15}]
            set diff_x1 [expr {[column_x $device $fingers] + 0.15}]

            # dummy fingers at both ends, off and tied to the source
            dummy_gate $device 0 0 1
            dummy_gate $device [expr {$fingers - 1}] $fingers [expr {$fingers - 1}]
            set source [strap $device $sources]
            set source_y [lindex $source 2]

            if {$kind ne "footer"} {
                lappend in_y [gate_bar $device $gates $in_x0]
                lappend out_y [bottom_bar $device $drains $out_x1]
                via1_at [expr {$out_x0 + 0.3}] [lindex $out_y end]
            }

            switch $kind {
                gain_n {
                    strap_m3 $device $source $drains $vsn_x1
                    lappend vsn_y $source_y
                    tap_strip ptap $diff_x0 $diff_x1 $bottom $wall_x0
                }
                gain_p {
                    strap_m3 $device $source $drains $vdd_x0
                    lappend vdd_y $source_y
                    set tap_y [tap_strip ntap $diff_x0 $diff_x1 $bottom $vdd_x0]
                    stack_m1_m3 $vdd_x0 $tap_y
                    lappend vdd_y $tap_y
                    rect nwell [expr {$diff_x0 - 0.4}] [expr {$bottom - 1.6}] \
                        [expr {$diff_x1 + 0.4}] [expr {$top + 0.31}]
                }
                footer {
                    lappend en_y [gate_bar $device $gates $in_x0]
                    set drain_y [bottom_bar $device $drains $vsn_x1]
                    stack_m1_m3 $vsn_x0 $drain_y
                    lappend vsn_y $drain_y
                    strap_m3 $device $source $drains $wall_x0
                    rect metal1 [expr {$wall_x0 - 0.3}] [expr {$source_y - 0.3}] \
                        [expr {$wall_x0 + 1.4}] [expr {$source_y + 0.3}]
                    stack_m1_m3 [expr {$wall_x0 - 0.3}] $source_y
                    tap_strip ptap $diff_x0 $diff_x1 $bottom $wall_x0
                }
            }
        }

        hold_n {
            set switch_x [expr {$row_centre - 2.0}]
            set inverter_x [expr {$row_centre + 0.5}]
            set switch_n [place_mos hold_switch_n sg13_lv_nmos 5 0.13 1 $switch_x $top]
            set inverter_n [place_mos hold_inverter_n sg13_lv_nmos 0.3 0.13 1 $inverter_x $top]

            # IN below, OUT across
            lappend in_y [bottom_bar $switch_n {0} $in_x0]
            strap $switch_n {1} $out_x1
            lappend out_y [middle $switch_n]
            tap_strip ptap [expr {$switch_x - 0.6}] [expr {$inverter_x + 0.6}] $bottom $wall_x0

            # inverter source down to the tap strip
            set x [column_x $inverter_n 1]
            rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.9}] [expr {$x + 0.13}] [expr {$top - 0.07}]

            # holdb from the inverter drain, up on metal3
            set x [column_x $inverter_n 0]
            rect metal1 [expr {$x - 0.13}] [expr {$top - 0.8}] [expr {$x + 0.13}] [expr {$top - 0.07}]
            via1_at $x [expr {$top - 0.65}]
            rect metal2 [expr {$x - 0.9}] [expr {$top - 0.8}] [expr {$x + 0.15}] [expr {$top - 0.5}]
            set holdb_x [expr {$x - 0.65}]
            set holdb_y0 [expr {$top - 0.8}]
            via2_at $holdb_x [expr {$top - 0.65}]

            # HOLD over both gates, to a metal1 riser on the right
            set riser_x [expr {$inverter_x + 1.0}]
            set riser_y0 [expr {$top + 0.14}]
            rect metal1 [expr {[gate_x $switch_n 0] - 0.13}] $riser_y0 \
                [expr {$riser_x + 0.3}] [expr {$top + 0.44}]
            label_port HOLD metal1 $riser_x $riser_y0 [expr {$riser_x + 0.3}] [expr {$top + 0.44}] 4
        }

        hold_p {
            set switch_p [place_mos hold_switch_p sg13_lv_pmos 5 0.13 2 $switch_x $top]
            set inverter_p [place_mos hold_inverter_p sg13_lv_pmos 0.6 0.13 1 $inverter_x $top]

            # IN below, OUT across
            lappend in_y [bottom_bar $switch_p {1} $in_x0]
            strap $switch_p {0 2} $out_x1
            lappend out_y [middle $switch_p]

            # well and its tap
            set tap_x0 [expr {$switch_x - 1.0}]
            set tap_x1 [expr {[column_x $inverter_p 1] + 0.2}]
            set tap_y [tap_strip ntap $tap_x0 $tap_x1 $bottom $vdd_x0]
            stack_m1_m3 $vdd_x0 $tap_y
            lappend vdd_y $tap_y
            rect nwell [expr {$tap_x0 - 0.4}] [expr {$bottom - 1.6}] \
                [expr {$tap_x1 + 0.4}] [expr {$top + 0.31}]

            # inverter source down to the tap strip
            set x [column_x $inverter_p 1]
            rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.9}] [expr {$x + 0.13}] [expr {$top - 0.07}]

            # holdb: inverter drain, switch gates and the metal3 from below
            set x [column_x $inverter_p 0]
            set gate_x [gate_x $switch_p 1]
            via1_at $x [expr {$top - 0.3}]
            rect metal2 [expr {$gate_x - 0.1}] [expr {$top - 0.5}] [expr {$x + 0.15}] [expr {$top - 0.1}]
            rect metal1 [expr {[gate_x $switch_p 0] - 0.13}] [expr {$top + 0.14}] \
                [expr {$gate_x + 0.13}] [expr {$top + 0.44}]
            via1_at $gate_x [expr {$top + 0.29}]
            rect metal2 [expr {$gate_x - 0.15}] [expr {$top - 0.5}] [expr {$gate_x + 0.15}] [expr {$top + 0.44}]
            via2_at $holdb_x [expr {$top - 0.3}]
            rect metal3 [expr {$holdb_x - 0.15}] $holdb_y0 [expr {$holdb_x + 0.15}] [expr {$top - 0.1}]

            # HOLD from the inverter gate down the riser
            rect metal1 [expr {[gate_x $inverter_p 0] - 0.13}] [expr {$top + 0.14}] \
                [expr {$riser_x + 0.3}] [expr {$top + 0.44}]
            rect metal1 $riser_x $riser_y0 [expr {$riser_x + 0.3}] [expr {$top + 0.44}]
        }
    }
    set bottom [expr {$bottom + $row_pitch}]
}

# trunks

set y0 [expr {[lowest $vdd_y] - 0.5}]
set y1 [expr {[highest $vdd_y] + 0.5}]
rect metal3 $vdd_x0 $y0 $vdd_x1 $y1
label_port VDD metal3 $vdd_x0 [expr {$y1 - 1.0}] $vdd_x1 $y1 1

rect metal3 $vsn_x0 [expr {[lowest $vsn_y] - 0.5}] $vsn_x1 [expr {[highest $vsn_y] + 0.5}]

set y0 [expr {[lowest $out_y] - 0.5}]
set y1 [expr {[highest $out_y] + 0.5}]
rect metal2 $out_x0 $y0 $out_x1 $y1
label_port OUT metal2 $out_x0 [expr {$y1 - 1.0}] $out_x1 $y1 6

set y0 [expr {[lowest $en_y] - 0.15}]
set y1 [expr {[highest $en_y] + 0.15}]
rect metal2 $in_x0 $y0 $in_x1 $y1
foreach y $en_y {via1_at [expr {$in_x0 + 0.3}] $y}
label_port EN metal2 $in_x0 $y0 $in_x1 $y1 3

foreach y $in_y {via1_at [expr {$in_x0 + 0.3}] $y}

# R_F meander

# Segment 1 runs from FB at the bottom, segment 8 ends in IN at the bottom, next
# to the hold switch; each metal link between two segments is a tap rf1 .. rf7.
set rf_middle [expr {$rf_y0 + $rf_length / 2.0 + 0.35}]
set rf_bottom [expr {$rf_middle - $rf_length / 2.0 - 0.2}]
set rf_top [expr {$rf_middle + $rf_length / 2.0 + 0.2}]
for {set segment 1} {$segment <= 8} {incr segment} {
    set x [expr {$rf_x0 + ($segment - 1) * $rf_pitch - 0.25}]
    box values ${x}um ${rf_y0}um ${x}um ${rf_y0}um
    magic::gencell sg13g2::rsil rf_segment_$segment w 0.5 l $rf_length m 1 guard 0 bar 0
}
for {set tap 1} {$tap < 8} {incr tap} {
    set x0 [expr {$rf_x0 + ($tap - 1) * $rf_pitch - 0.23}]
    set x1 [expr {$rf_x0 + $tap * $rf_pitch + 0.23}]
    set y [expr {$tap % 2 ? $rf_top : $rf_bottom}]
    rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    label rf$tap c metal1
}

set x [expr {$rf_x0 - 0.23}]
rect metal2 $x [expr {$rf_bottom - 0.2}] [expr {$x + 0.46}] [expr {$rf_bottom + 0.2}]
label_port FB metal1 $x [expr {$rf_bottom - 0.1}] [expr {$x + 0.46}] [expr {$rf_bottom + 0.1}] 7

# IN from R_F to the trunk
set x [expr {$rf_x0 + 7 * $rf_pitch}]
rect metal2 [expr {$x - 0.2}] [expr {$rf_bottom - 0.2}] $in_x1 [expr {$rf_bottom + 0.2}]
rect metal2 $in_x0 [expr {$rf_bottom - 0.2}] $in_x1 [expr {[highest $in_y] + 0.15}]
label_port IN metal2 $in_x0 [expr {$rf_bottom - 0.2}] $in_x1 [expr {$rf_bottom + 0.8}] 5

# substrate ring, and a wall of it between R_F and the transistors

rect ptap 0 0 $width $ring
rect ptap 0 [expr {$height - $ring}] $width $height
rect ptap 0 0 $ring $height
rect ptap [expr {$width - $ring}] 0 $width $height
rect ptap $wall_x0 0 [expr {$wall_x0 + $ring}] $height
foreach {x0 y0 x1 y1} [list \
        0.22 0.22 [expr {$width - 0.22}] 0.38 \
        0.22 [expr {$height - 0.38}] [expr {$width - 0.22}] [expr {$height - 0.22}] \
        0.22 0.22 0.38 [expr {$height - 0.22}] \
        [expr {$width - 0.38}] 0.22 [expr {$width - 0.22}] [expr {$height - 0.22}] \
        [expr {$wall_x0 + 0.22}] 0.22 [expr {$wall_x0 + 0.38}] [expr {$height - 0.22}]] {
    rect ptapc $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - 0.17}] [expr {$y0 - 0.17}] [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
}
label_port VSS metal1 0.05 0.05 [expr {$width - 0.05}] 0.55 2

# write

select top cell
gds write tia_core.gds
quit -noprompt
