# gain_core layout, drawn with the PDK's own device generators

# Device sizes (um)
set unit_w 17.69
set unit_l 2.83
set small_w 18.62
set large_w 35.5
set large_l 1.42
set tail_w 25
set tail_l 1
set tail_fingers 16
set qmirror_w 24
set qmirror_l 8
set rmirror_w 4
set rmirror_l 4
set switch_w 1
set switch_l 0.15
set outswitch_w 8

# Spacings and pitches (um)
set unit_gap 0.3
set device_gap 0.6
set centre_gap 4.6
set quad_gap 1.6
set track_pitch 0.8
set track_width 0.3
set riser_pitch 0.8
set riser_width 0.4
set block_gap 1.5
set well_margin 0.5
set tap_drop 0.75
set tap_width 0.5
set tap_gap 0.45

# Unit orders, left to right, without the dummies at both ends
set input_order {seg_p seg_n seg_p seg_n replica_p seg_n seg_p seg_n diode_p \
    diode_n seg_p seg_n seg_p replica_n seg_p seg_n seg_p seg_n}
set output_order {out_p out_n out_n outseg_p outseg_n out_p out_p outseg_n \
    out_n outseg_p out_p out_n outseg_p outseg_n out_n out_p}

# Unit terminals: drain gate source
array set unit_nets {
    diode_p {in_p in_p sa}  seg_p {in_p gate_p sa}  replica_p {replica_p rgate_p sa}
    diode_n {in_n in_n sa}  seg_n {in_n gate_n sa}  replica_n {replica_n rgate_n sa}
    out_p {i_p h_p sb}  outseg_p {segment_p h_p sb}
    out_n {i_n h_n sb}  outseg_n {segment_n h_n sb}
}

set ports {vdd vss in_p in_n i_p i_n sa sb rng qen qen_b}

snap internal
drc off

proc fmt {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [fmt [expr {min($x1, $x2)}]]
    set xb [fmt [expr {max($x1, $x2)}]]
    set ya [fmt [expr {min($y1, $y2)}]]
    set yb [fmt [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# Device cells

proc device {name model w l nf} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]]
    sky130::${model}_draw $params
    set diff [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
    units microns
    box values -200um -200um 200um 200um
    select clear
    select area $diff
    set diffbox [select bbox]
    select clear
    select area pc
    set padbox [select bbox]
    select clear
    units default
    save $name
    set ::cells($name) [list $l $nf $diffbox $padbox]
}

# Placement with the diffusion's lower left corner at (x, y), and the
# geometry of its terminals: S/D columns, gate centres, stripe and pad heights
proc place {name x y} {
    global top
    lassign $::cells($name) l nf diffbox padbox
    lassign $diffbox dx1 dy1 dx2 dy2
    load $top
    set ox [expr {$x - $dx1}]
    set oy [expr {$y - $dy1}]
    box values [fmt $ox]um [fmt $oy]um [fmt $ox]um [fmt $oy]um
    getcell $name child 0 0
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + 0.145 + $k * ($l + 0.29)}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + 0.29 + $l / 2.0 + $k * ($l + 0.29)}]
    }
    set top_y [expr {$y + $dy2 - $dy1}]
    set pad_lo [expr {[lindex $padbox 1] + $oy - 0.03}]
    set pad_hi [expr {[lindex $padbox 3] + $oy + 0.03}]
    return [dict create columns $columns gates $gates bottom $y top $top_y \
        pad_lo $pad_lo pad_hi $pad_hi]
}

proc width_of {name} {
    lassign [lindex $::cells($name) 2] dx1 dy1 dx2 dy2
    return [expr {$dx2 - $dx1}]
}

# Tracks: horizontal metal2, one net each, painted once every device is wired

proc touch {net y x} {
    lappend ::tracks([list $net [fmt $y]]) $x
}

proc stripe_to {x bottom top y} {
    if {$y < $bottom + 0.2} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.2}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    }
    if {$y > $top - 0.2} {
        error "track at $y is above the stripe at $x"
    }
    via1 $x $y
}

# Wire a placed device: a net for every S/D column, then the gate.
# The gate net "diode" ties the gate to column 0, "dummy" ties every terminal
# to column 0. Columns listed in tapped also drop to the block's tap.
proc wire {dev block columns gate {tapped {}}} {
    set cols [dict get $dev columns]
    set bottom [dict get $dev bottom]
    set top [dict get $dev top]
    set pad_lo [dict get $dev pad_lo]
    set pad_hi [dict get $dev pad_hi]
    set gates [dict get $dev gates]
    set g0 [lindex $gates 0]

    foreach x $cols net $columns {
        if {$net eq ""} continue
        stripe_to $x $bottom $top [sd_y $block $net]
        touch $net [sd_y $block $net] $x
    }

    foreach k $tapped {
        set x [lindex $cols $k]
        set y [tap_y $block]
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.3}] [expr {$x + 0.115}] [expr {$bottom + 0.1}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    if {[llength $gates] > 1} {
        rect m1 [expr {$g0 - 0.3}] $pad_lo [expr {[lindex $gates end] + 0.3}] $pad_hi
    }

    switch -- $gate {
        diode {
            set x [lindex $cols 0]
            rect m1 [expr {$x - 0.115}] [expr {$top - 0.3}] [expr {$g0 + 0.15}] $pad_hi
        }
        dummy {
            rect m1 [expr {[lindex $cols 0] - 0.115}] [expr {$top - 0.3}] \
                [expr {[lindex $cols 1] + 0.115}] $pad_hi
        }
        default {
            set y [gate_y $block $gate]
            rect m1 [expr {$g0 - 0.15}] [expr {($pad_lo + $pad_hi) / 2}] [expr {$g0 + 0.15}] [expr {$y + 0.13}]
            via1 $g0 $y
            touch $gate $y $g0
        }
    }
}

# Blocks: each has a diffusion baseline, a tap, S/D track slots and gate track
# slots. Nets of the p and n halves share a slot, since they never overlap.

proc slot_of {slots net} {
    set k 0
    foreach slot $slots {
        if {[lsearch -exact $slot $net] >= 0} {return $k}
        incr k
    }
    error "no slot for $net"
}

proc sd_y {block net} {
    upvar #0 block_$block b
    set k [slot_of [dict get $b sd] $net]
    return [expr {[dict get $b sd_base] + [dict get $b sd_step] * $k}]
}

proc gate_y {block net} {
    upvar #0 block_$block b
    set k [slot_of [dict get $b gate] $net]
    return [expr {[dict get $b gate_base] + $::track_pitch * $k}]
}

proc tap_y {block} {
    upvar #0 block_$block b
    return [dict get $b tap]
}

# Tap strip: diffusion, contacts and local interconnect. Sources tie to it
# with a contact where their stripe crosses it.
proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.1}] [expr {$x2 - 0.02}] [expr {$y + 0.1}]
}

# Vertical n-tap between two horizontal ones, for devices too tall to
# reach either within the latch-up distance
proc column_tap {x y1 y2} {
    rect nsd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
    rect li [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# A matched row of units between two dummies tied to the well, centred on x = 0;
# returns the row's left edge
proc unit_row {block y0 well order} {
    global unit_pitch unit_gap unit_nets
    set slots [concat dummy $order dummy]
    set x0 [expr {-([llength $slots] * $unit_pitch - $unit_gap) / 2}]
    set k 0
    foreach name $slots {
        set d [place unit [expr {$x0 + $k * $unit_pitch}] $y0]
        if {$name eq "dummy"} {
            wire $d $block [list $well $well] dummy {0 1}
        } else {
            lassign $unit_nets($name) drain gate source
            wire $d $block [list $drain $source] $gate {1}
        }
        incr k
    }
    return $x0
}

# Build the device cells

set top gain_core
device unit sky130_fd_pr__pfet_01v8 $unit_w $unit_l 1
device small sky130_fd_pr__pfet_01v8 $small_w $unit_l 1
device large sky130_fd_pr__pfet_01v8 $large_w $large_l 1
device tail sky130_fd_pr__pfet_01v8 $tail_w $tail_l $tail_fingers
device tail_diode sky130_fd_pr__pfet_01v8 $tail_w $tail_l 1
device pswitch sky130_fd_pr__pfet_01v8 $switch_w $switch_l 1
device nswitch sky130_fd_pr__nfet_01v8 $switch_w $switch_l 1
device outswitch sky130_fd_pr__nfet_01v8 $outswitch_w $switch_l 1
device qmirror sky130_fd_pr__nfet_01v8 $qmirror_w $qmirror_l 1
device rmirror sky130_fd_pr__nfet_01v8 $rmirror_w $rmirror_l 1

load $top
set unit_pitch [expr {[width_of unit] + $unit_gap}]
set pad_rise [expr {[lindex $cells(unit) 3 3] - [lindex $cells(unit) 2 3] + 0.03}]
set extents {}

# Block layout helper: set the slots and derived heights of a block whose
# devices stand on the baseline y0 and reach up to height h. A block with
# its S/D tracks below the devices is short enough for its bottom tap alone,
# the others get a second tap above the gate contacts for the latch-up rule.
proc block {name y0 h sd gate {sd_below 0}} {
    global track_pitch tap_drop pad_rise well_margin
    set b [dict create y0 $y0 h $h sd $sd gate $gate]
    set diff_top [expr {$y0 + $h}]
    dict set b sd_step [expr {-$track_pitch}]
    if {$sd_below} {
        dict set b sd_base [expr {$y0 - 0.8}]
        dict set b tap [expr {$y0 - 0.8 - $track_pitch * [llength $sd] - 0.4}]
        dict set b tap_top ""
        set well_top [expr {$diff_top + $well_margin}]
    } else {
        dict set b sd_base [expr {$diff_top - 1.0}]
        dict set b tap [expr {$y0 - $tap_drop}]
        dict set b tap_top [expr {$diff_top + $pad_rise + 0.6}]
        set well_top [expr {$diff_top + $pad_rise + 0.85 + $well_margin}]
    }
    dict set b well_top $well_top
    dict set b gate_base [expr {$diff_top + $pad_rise + 0.6}]
    set band_top [expr {$diff_top + $pad_rise + 0.6 + $track_pitch * ([llength $gate] - 1) + 0.4}]
    dict set b top [expr {max($band_top, $well_top)}]
    dict set b bottom [expr {[dict get $b tap] - 0.25 - $well_margin}]
    upvar #0 block_$name blk
    set blk $b
    return $b
}

# Baseline of the next block: its bottom clears the previous top by block_gap
proc next_base {previous h sd {sd_below 0}} {
    global block_gap track_pitch tap_drop well_margin
    upvar #0 block_$previous p
    if {$sd_below} {
        set drop [expr {0.8 + $track_pitch * [llength $sd] + 0.4 + 0.25 + $well_margin}]
    } else {
        set drop [expr {$tap_drop + 0.25 + $well_margin}]
    }
    return [expr {[dict get $p top] + $block_gap + $drop}]
}

# Well of one block: bottom tap, top tap with a strap at each end down to
# the well net's S/D track, and the n-well itself
proc well {kind net x1 x2 name {top_name ""}} {
    global well_margin
    if {$top_name eq ""} {set top_name $name}
    upvar #0 block_$name b
    upvar #0 block_$top_name t
    set xa [expr {$x1 - 1.0}]
    set xb [expr {$x2 + 1.0}]
    tap $kind $xa $xb [dict get $b tap]
    set y_top [dict get $t tap_top]
    if {$y_top ne ""} {
        tap $kind $xa $xb $y_top
        set y_track [sd_y $top_name $net]
        foreach x [list [expr {$xa + 0.4}] [expr {$xb - 0.4}]] {
            rect mcon [expr {$x - 0.085}] [expr {$y_top - 0.085}] [expr {$x + 0.085}] [expr {$y_top + 0.085}]
            rect m1 [expr {$x - 0.115}] [expr {$y_top + 0.145}] [expr {$x + 0.115}] [expr {$y_track - 0.2}]
            via1 $x $y_track
            touch $net $y_track $x
        }
    }
    if {$kind eq "n"} {
        rect nwell [expr {$xa - $well_margin}] [dict get $b bottom] \
            [expr {$xb + $well_margin}] [dict get $t well_top]
    }
    lappend ::extents [list $xa $xb]
}

# Tail row: tails, tail diodes and tail-off switches in the vdd well

set tail_sd {vdd {p_p p_n} {tail_gate_p tail_gate_n}}
set tail_gate {{tail_gate_p tail_gate_n} qen}
block tails 0 $tail_w $tail_sd $tail_gate
set switch_y [expr {$tail_w - $switch_w}]
set x [expr {-$device_gap / 2 - [width_of pswitch]}]
foreach side {p n} sign {-1 1} {
    set x_off [expr {$sign < 0 ? $x : -$x - [width_of pswitch]}]
    set d [place pswitch $x_off $switch_y]
    wire $d tails [list tail_gate_$side vdd] qen
    set x_diode [expr {$sign < 0 ? $x_off - $device_gap - [width_of tail_diode] \
        : $x_off + [width_of pswitch] + $device_gap}]
    set d [place tail_diode $x_diode 0]
    wire $d tails [list tail_gate_$side vdd] diode {1}
    set x_tail [expr {$sign < 0 ? $x_diode - $device_gap - [width_of tail] \
        : $x_diode + [width_of tail_diode] + $device_gap}]
    set d [place tail $x_tail 0]
    set nets {}
    for {set k 0} {$k <= $tail_fingers} {incr k} {
        lappend nets [expr {$k % 2 ? "vdd" : "p_$side"}]
    }
    set sources {}
    for {set k 1} {$k <= $tail_fingers} {incr k 2} {lappend sources $k}
    wire $d tails $nets tail_gate_$side $sources
    if {$sign < 0} {set tail_left $x_tail} else {set tail_right [expr {$x_tail + [width_of tail]}]}
}
well n vdd $tail_left $tail_right tails

# Replica mirrors and input switches, on the substrate below the input row

set mirror_sd {vss {replica_p replica_n} {tail_gate_p tail_gate_n} {gate_p gate_n} \
    {rgate_p rgate_n} {in_p in_n}}
set mirror_gate {{replica_p replica_n} rng qen}
set y0 [next_base tails $rmirror_w $mirror_sd 1]
block mirrors $y0 $rmirror_w $mirror_sd $mirror_gate 1
set switch_y [expr {$y0 + $rmirror_w - $switch_w}]
foreach side {p n} sign {-1 1} {
    set devices [list \
        [list nswitch {rgate_$side in_$side} qen {} $switch_y] \
        [list nswitch {gate_$side in_$side} rng {} $switch_y] \
        [list rmirror {tail_gate_$side vss} replica_$side {1} $y0] \
        [list rmirror {replica_$side vss} diode {1} $y0]]
    set edge [expr {$device_gap / 2}]
    foreach spec $devices {
        lassign $spec cell columns gate tapped y
        set w [width_of $cell]
        set x [expr {$sign < 0 ? -$edge - $w : $edge}]
        set d [place $cell $x $y]
        wire $d mirrors [subst $columns] [subst $gate] $tapped
        set edge [expr {$edge + $w + $device_gap}]
    }
    set mirror_edge($side) [expr {$sign * ($edge - $device_gap)}]
}
well p vss $mirror_edge(p) $mirror_edge(n) mirrors

# Input row: 16 input units and two replicas between dummies, park switches
# at both ends, all in the sa well

set input_sd {sa in_p in_n {replica_p replica_n} {gate_p gate_n} {rgate_p rgate_n}}
set input_gate {{in_p in_n} gate_p gate_n {rgate_p rgate_n} rng qen}
set y0 [next_base mirrors $unit_w $input_sd]
block input $y0 $unit_w $input_sd $input_gate
set x0 [unit_row input $y0 sa $input_order]
set switch_y [expr {$y0 + $unit_w - $switch_w}]
set row_edge [expr {-$x0}]
foreach side {p n} sign {-1 1} {
    set edge [expr {$row_edge + $device_gap}]
    foreach spec [list [list gate_$side rng] [list rgate_$side qen]] {
        lassign $spec drain gate
        set w [width_of pswitch]
        set x [expr {$sign < 0 ? -$edge - $w : $edge}]
        set d [place pswitch $x $switch_y]
        wire $d input [list $drain sa] $gate
        set edge [expr {$edge + $w + $device_gap}]
    }
    set input_edge($side) [expr {$sign * ($edge - $device_gap)}]
}
well n sa $input_edge(p) $input_edge(n) input

# Quad pairs: each side in its own well, large devices between two columns
# of stacked small devices, so that both kinds share one centroid

set quad_low_sd {{p_p p_n} {small_p small_n} {h_p h_n}}
set quad_high_sd {{p_p p_n} {small_p small_n}}
set quad_gate {{in_p in_n}}
set y0 [next_base input $small_w $quad_low_sd]
block quad_low $y0 $small_w $quad_low_sd $quad_gate
set y_high [expr {$y0 + $small_w + $quad_gap}]
block quad_high $y_high $small_w $quad_high_sd $quad_gate
set quad_order {small small tap large large large large large large large large tap small small}
foreach side {p n} sign {-1 1} {
    set widths {}
    set gaps {}
    set previous ""
    foreach name $quad_order {
        switch $name {
            small {lappend widths [width_of small]}
            large {lappend widths [width_of large]}
            tap {lappend widths $tap_width}
        }
        if {$previous ne ""} {
            lappend gaps [expr {"tap" in [list $name $previous] ? $tap_gap : $unit_gap}]
        }
        set previous $name
    }
    lappend gaps 0
    set total [expr {[tcl::mathop::+ {*}$widths] + [tcl::mathop::+ {*}$gaps]}]
    set x [expr {$sign < 0 ? -$centre_gap / 2 - $total : $centre_gap / 2}]
    set quad_edge($side) [expr {$sign < 0 ? $x : $x + $total}]
    set quad_inner($side) [expr {$sign < 0 ? $x + $total : $x}]
    foreach name $quad_order w $widths gap $gaps {
        switch $name {
            small {
                wire [place small $x $y0] quad_low [list small_$side p_$side] in_$side {1}
                wire [place small $x $y_high] quad_high [list small_$side p_$side] in_$side
            }
            large {
                wire [place large $x $y0] quad_low [list h_$side p_$side] diode {1}
            }
            tap {
                column_tap [expr {$x + $w / 2}] [dict get $block_quad_low tap] \
                    [dict get $block_quad_high tap_top]
            }
        }
        set x [expr {$x + $w + $gap}]
    }
}
well n p_p $quad_edge(p) $quad_inner(p) quad_low quad_high
well n p_n $quad_inner(n) $quad_edge(n) quad_low quad_high

# Quad mirrors, bypass and well switches, output segment switches

set switch_sd {vss {small_p small_n} {h_p h_n} {in_p in_n} {p_p p_n} \
    {segment_p segment_n} {i_p i_n}}
set switch_gate {{small_p small_n} qen_b}
set y0 [next_base quad_high $qmirror_w $switch_sd]
block switches $y0 $qmirror_w $switch_sd $switch_gate
foreach side {p n} sign {-1 1} {
    set devices [list \
        [list outswitch {segment_$side i_$side} qen_b {} [expr {$y0 + $qmirror_w - $outswitch_w}]] \
        [list nswitch {p_$side in_$side} qen_b {} [expr {$y0 + $qmirror_w - $switch_w}]] \
        [list nswitch {h_$side in_$side} qen_b {} [expr {$y0 + $qmirror_w - $switch_w}]] \
        [list qmirror {h_$side vss} small_$side {1} $y0] \
        [list qmirror {small_$side vss} diode {1} $y0]]
    set edge [expr {$device_gap / 2}]
    foreach spec $devices {
        lassign $spec cell columns gate tapped y
        set w [width_of $cell]
        set x [expr {$sign < 0 ? -$edge - $w : $edge}]
        wire [place $cell $x $y] switches [subst $columns] [subst $gate] $tapped
        set edge [expr {$edge + $w + $device_gap}]
    }
    set switch_edge($side) [expr {$sign * ($edge - $device_gap)}]
}
well p vss $switch_edge(p) $switch_edge(n) switches

# Output row: 16 output units between dummies, in the sb well

set output_sd {sb i_p i_n segment_p segment_n}
set output_gate {h_p h_n}
set y0 [next_base switches $unit_w $output_sd]
block output $y0 $unit_w $output_sd $output_gate
set x0 [unit_row output $y0 sb $output_order]
well n sb $x0 [expr {-$x0}] output

# Risers: vertical metal3 in a channel on each side, one lane per net,
# lanes reused where the nets' spans do not overlap

set left_edge 0
set right_edge 0
foreach key [array names tracks] {
    foreach x $tracks($key) {
        set left_edge [expr {min($left_edge, $x)}]
        set right_edge [expr {max($right_edge, $x)}]
    }
}
foreach extent $extents {
    lassign $extent x1 x2
    set left_edge [expr {min($left_edge, $x1 - $well_margin)}]
    set right_edge [expr {max($right_edge, $x2 + $well_margin)}]
}
array set span {}
foreach key [array names tracks] {
    lassign $key net y
    lappend span($net) $y
}
set lanes(left) {}
set lanes(right) {}
set risers {}
foreach net [lsort [array names span]] {
    if {[llength $span($net)] < 2} continue
    set side [expr {[string match *_n $net] || $net eq "vss" ? "right" : "left"}]
    lappend risers [list $net $side [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]]
}
foreach riser [lsort -real -index 2 $risers] {
    lassign $riser net side y1 y2
    set lane [llength $lanes($side)]
    set k 0
    foreach last $lanes($side) {
        if {$last + 1.0 < $y1} {
            set lane $k
            break
        }
        incr k
    }
    if {$lane == [llength $lanes($side)]} {
        lappend lanes($side) $y2
    } else {
        lset lanes($side) $lane $y2
    }
    if {$side eq "left"} {
        set x [expr {$left_edge - 1.0 - $lane * $riser_pitch}]
    } else {
        set x [expr {$right_edge + 1.0 + $lane * $riser_pitch}]
    }
    set riser_x($net) $x
    rect m3 [expr {$x - $riser_width / 2}] [expr {$y1 - 0.2}] [expr {$x + $riser_width / 2}] [expr {$y2 + 0.2}]
    foreach y $span($net) {
        via2 $x $y
        touch $net $y $x
    }
}

# Paint the tracks, after checking that tracks sharing a height keep apart

foreach key [array names tracks] {
    lassign $key net y
    set x1 [expr {[tcl::mathfunc::min {*}$tracks($key)] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$tracks($key)] + 0.2}]
    lappend rows($y) [list $x1 $x2 $net]
    rect m2 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
}
foreach y [array names rows] {
    set last ""
    foreach piece [lsort -real -index 0 $rows($y)] {
        lassign $piece x1 x2 net
        if {$last ne "" && $x1 < [lindex $last 1] + 0.3} {
            error "tracks [lindex $last 2] and $net meet at y = $y"
        }
        set last $piece
    }
}

# Labels: ports on their riser or track, inner nets likewise

foreach net [lsort [array names span]] {
    if {[info exists riser_x($net)]} {
        set x $riser_x($net)
        set y [tcl::mathfunc::max {*}$span($net)]
        set layer m3
    } else {
        set y [lindex $span($net) 0]
        set x [tcl::mathfunc::min {*}$tracks([list $net $y])]
        set layer m2
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {[lsearch -exact $ports $net] >= 0} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

select top cell
save $top
gds write $top
quit -noprompt
