# gain_core layout, drawn with the PDK's own device generators

# Device sizes (um), W per device as in the schematic
set unit_w 17.69
set unit_l 2.83
set group_w 35.38
set group_l 5.66
set small_w 44.22
set small_l 5.66
set large_w 71
set large_l 2.84
set output_w 44.22
set output_l 5.66
set zero_w 22.11
set zero_l 2.83
set tail_w 25
set tail_l 1
set tail_fingers 16
set qmirror_w 48
set qmirror_l 16
set qmirror_fingers 2
set rmirror_w 4
set rmirror_l 4
set switch_w 1
set switch_l 0.15

# Finger counts: wide devices are split into fingers no taller than
# finger_max, so that the taps above and below every row meet the latch-up
# rule. Output fingers may be taller, up to what the rule allows, because a
# third finger would make the output row the widest of the block.
set finger_max 19.0
set output_finger_max 27.0
set group_fingers [expr {int(ceil($group_w / $finger_max))}]
set small_fingers [expr {int(ceil($small_w / $finger_max))}]
set large_fingers [expr {int(ceil($large_w / $finger_max))}]
set output_fingers [expr {int(ceil($output_w / $output_finger_max))}]
set zero_fingers [expr {int(ceil($zero_w / $finger_max))}]

# Spacings and pitches (um)
set unit_gap 0.3
set device_gap 0.6
set switch_gap 0.4
set segment_gap 3.1
set track_pitch 0.8
set track_width 0.3
set riser_pitch 0.8
set riser_width 0.4
set block_gap 1.5
set well_margin 0.5
set tap_drop 0.75
set tap_overhang 1.0

# Unit orders: the left half of each matched row, whose right half is its
# mirror image. Every group with an even count a side then has its centroid
# at the row centre.
set b5_half [concat {*}[lrepeat 8 {5p 5n 5n 5p}]]
set b5_centre {0p 0n}
set b4_half {4p 4n 3n 3p 4p 4n 2n 2p 4p 4n 3n 3p 4p 4n 1n 1p \
    4p 4n 3n 3p 4p 4n 2n 2p 4p 4n 3n 3p 4p 4n}
set q_half {Qp Qn Qn Qp Qp Qn Qn Qp}
set q_centre {Rp Rn}

# Output sets have five units a side, so they are point-symmetric instead:
# a p unit at slot i for every n unit at slot 9 - i
set output_order {Op Op On On On Op Op Op On On}
set zero_order {Zp Zn Zn Zp Zp Zn Zn Zp Zp Zn}
set quad_order {S L L S S L L S S L L S S L L S}

set ports {vdd vss in_p in_n i_p i_n sa sb en0 en1 en2 en3 en4 en5 qen qen_b}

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

# Device cells, with w the width of one finger

proc device {name model w l nf} {
    set w [fmt $w]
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
    return [dict create l $l columns $columns gates $gates bottom $y top $top_y \
        pad_lo $pad_lo pad_hi $pad_hi]
}

proc width_of {name} {
    lassign [lindex $::cells($name) 2] dx1 dy1 dx2 dy2
    return [expr {$dx2 - $dx1}]
}

proc height_of {name} {
    lassign [lindex $::cells($name) 2] dx1 dy1 dx2 dy2
    return [expr {$dy2 - $dy1}]
}

# S/D nets of a device, alternating from a source column
proc alternate {nf source drain} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}

proc every_other {nf {first 0}} {
    set found {}
    for {set k $first} {$k <= $nf} {incr k 2} {lappend found $k}
    return $found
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
# A gate on one of the device's own S/D nets is tied to the first such
# column at the pad. Other gates run down to their net's track over the
# device, or up to a track above the pads. Columns listed in tapped also
# drop to the block's bottom tap.
proc wire {dev block columns gate {tapped {}}} {
    set cols [dict get $dev columns]
    set bottom [dict get $dev bottom]
    set top [dict get $dev top]
    set pad_lo [dict get $dev pad_lo]
    set pad_hi [dict get $dev pad_hi]
    set gates [dict get $dev gates]
    set g0 [lindex $gates 0]

    foreach x $cols net $columns {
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

    set k [lsearch -exact $columns $gate]
    if {$k == 0} {
        rect m1 [expr {[lindex $cols 0] - 0.115}] [expr {$top - 0.3}] [expr {$g0 + 0.15}] $pad_hi
    } elseif {$k > 0} {
        rect m1 [expr {[lindex $gates [expr {$k - 1}]] - 0.15}] [expr {$top - 0.3}] \
            [expr {[lindex $cols $k] + 0.115}] $pad_hi
    } elseif {[has_slot $block $gate]} {
        if {[dict get $dev l] < 0.5} {
            error "gate of $gate is too short to reach a track over the device"
        }
        set y [sd_y $block $gate]
        rect m1 [expr {$g0 - 0.15}] [expr {$y - 0.13}] [expr {$g0 + 0.15}] [expr {($pad_lo + $pad_hi) / 2}]
        via1 $g0 $y
        touch $gate $y $g0
    } else {
        set y [gate_y $block $gate]
        rect m1 [expr {$g0 - 0.15}] [expr {($pad_lo + $pad_hi) / 2}] [expr {$g0 + 0.15}] [expr {$y + 0.13}]
        via1 $g0 $y
        touch $gate $y $g0
    }
}

# Blocks: each has a diffusion band from y0 to y0 + h, a tap below and above
# it, track slots running down from the top of the band and, for the
# switches' gates, slots above the pads. Nets of the p and n halves share a
# slot where they never overlap.

proc slot_of {slots net} {
    set k 0
    foreach slot $slots {
        if {[lsearch -exact $slot $net] >= 0} {return $k}
        incr k
    }
    return -1
}

proc has_slot {block net} {
    upvar #0 block_$block b
    return [expr {[slot_of [dict get $b sd] $net] >= 0}]
}

proc sd_y {block net} {
    upvar #0 block_$block b
    set k [slot_of [dict get $b sd] $net]
    if {$k < 0} {error "no track for $net in $block"}
    return [expr {[dict get $b y0] + [dict get $b h] - 1.0 - $::track_pitch * $k}]
}

proc gate_y {block net} {
    upvar #0 block_$block b
    set k [slot_of [dict get $b gate] $net]
    if {$k < 0} {error "no gate track for $net in $block"}
    return [expr {[dict get $b tap_top] + $::track_pitch * $k}]
}

proc tap_y {block} {
    upvar #0 block_$block b
    return [dict get $b tap]
}

proc block {name y0 h sd gate} {
    global track_pitch tap_drop pad_rise well_margin
    set diff_top [expr {$y0 + $h}]
    if {$track_pitch * [llength $sd] + 1.0 > $h} {
        error "block $name has more tracks than its height holds"
    }
    set b [dict create y0 $y0 h $h sd $sd gate $gate]
    dict set b tap [expr {$y0 - $tap_drop}]
    dict set b tap_top [expr {$diff_top + $pad_rise + 0.6}]
    set well_top [expr {$diff_top + $pad_rise + 0.85 + $well_margin}]
    set band_top [expr {$diff_top + $pad_rise + 0.6 + $track_pitch * ([llength $gate] - 1) + 0.4}]
    dict set b well_top $well_top
    dict set b top [expr {max($band_top, $well_top)}]
    dict set b bottom [expr {$y0 - $tap_drop - 0.25 - $well_margin}]
    upvar #0 block_$name blk
    set blk $b
}

# Baseline of the next block: its bottom clears the previous top by block_gap
proc next_base {previous} {
    global block_gap tap_drop well_margin
    upvar #0 block_$previous p
    return [expr {[dict get $p top] + $block_gap + $tap_drop + 0.25 + $well_margin}]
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

# Well or substrate segment of one block: a tap below and above the
# devices, the upper one strapped at both ends to the net's S/D track where
# the block has one, and the n-well itself
proc well {kind net x1 x2 name} {
    global well_margin tap_overhang
    upvar #0 block_$name b
    set xa [expr {$x1 - $tap_overhang}]
    set xb [expr {$x2 + $tap_overhang}]
    tap $kind $xa $xb [dict get $b tap]
    set y_top [dict get $b tap_top]
    tap $kind $xa $xb $y_top
    if {[has_slot $name $net]} {
        set y_track [sd_y $name $net]
        foreach x [list [expr {$xa + 0.4}] [expr {$xb - 0.4}]] {
            rect mcon [expr {$x - 0.085}] [expr {$y_top - 0.085}] [expr {$x + 0.085}] [expr {$y_top + 0.085}]
            rect m1 [expr {$x - 0.115}] [expr {$y_top + 0.145}] [expr {$x + 0.115}] [expr {$y_track - 0.2}]
            via1 $x $y_track
            touch $net $y_track $x
        }
    }
    if {$kind eq "n"} {
        rect nwell [expr {$xa - $well_margin}] [dict get $b bottom] \
            [expr {$xb + $well_margin}] [dict get $b well_top]
    }
    lappend ::extents [list $xa $xb]
}

# Devices of one segment, left to right from x and aligned with the top of
# the block; each spec is {cell columns gate tapped}. Returns the right edge.
proc lay {block x gap specs} {
    upvar #0 block_$block b
    foreach spec $specs {
        lassign $spec cell columns gate tapped
        set y [expr {[dict get $b y0] + [dict get $b h] - [height_of $cell]}]
        wire [place $cell $x $y] $block $columns $gate $tapped
        set x [expr {$x + [width_of $cell] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc span_of {gap specs} {
    set total [expr {-$gap}]
    foreach spec $specs {
        set total [expr {$total + [width_of [lindex $spec 0]] + $gap}]
    }
    return $total
}

proc tallest {specs} {
    set h 0
    foreach spec $specs {
        set h [expr {max($h, [height_of [lindex $spec 0]])}]
    }
    return $h
}

# A row of segments {kind net gap specs}, centred on x = 0, each in its own
# well or substrate strip
proc row {block segments} {
    global segment_gap
    set total [expr {-$segment_gap}]
    foreach segment $segments {
        lassign $segment kind net gap specs
        set total [expr {$total + [span_of $gap $specs] + $segment_gap}]
    }
    set x [fmt [expr {-$total / 2}]]
    foreach segment $segments {
        lassign $segment kind net gap specs
        set right [lay $block $x $gap $specs]
        well $kind $net $x $right $block
        set x [expr {$right + $segment_gap}]
    }
}

proc mirror {half} {
    return [concat $half [lreverse $half]]
}

# Build the device cells

set top gain_core
device unit sky130_fd_pr__pfet_01v8 $unit_w $unit_l 1
device group sky130_fd_pr__pfet_01v8 [expr {double($group_w) / $group_fingers}] $group_l $group_fingers
device small sky130_fd_pr__pfet_01v8 [expr {double($small_w) / $small_fingers}] $small_l $small_fingers
device large sky130_fd_pr__pfet_01v8 [expr {double($large_w) / $large_fingers}] $large_l $large_fingers
device output sky130_fd_pr__pfet_01v8 [expr {double($output_w) / $output_fingers}] $output_l $output_fingers
device zero sky130_fd_pr__pfet_01v8 [expr {double($zero_w) / $zero_fingers}] $zero_l $zero_fingers
device tail sky130_fd_pr__pfet_01v8 $tail_w $tail_l $tail_fingers
device tail_diode sky130_fd_pr__pfet_01v8 $tail_w $tail_l 1
device pswitch sky130_fd_pr__pfet_01v8 $switch_w $switch_l 1
device nswitch sky130_fd_pr__nfet_01v8 $switch_w $switch_l 1
device qmirror sky130_fd_pr__nfet_01v8 [expr {double($qmirror_w) / $qmirror_fingers}] $qmirror_l $qmirror_fingers
device rmirror sky130_fd_pr__nfet_01v8 $rmirror_w $rmirror_l 1

load $top
set pad_rise 0
foreach name [array names cells] {
    set pad_rise [expr {max($pad_rise, [lindex $cells($name) 3 3] - [lindex $cells($name) 2 3] + 0.03)}]
}
set extents {}

# Matched units by token: group or set, then side
proc unit_spec {token} {
    set side [string index $token end]
    set kind [string range $token 0 end-1]
    set in in_$side
    switch -glob -- $kind {
        [0-5] {return [list unit [list $in sa] gate${kind}_$side {1}]}
        Q {lassign [list group $in sa qgate_$side] cell drain source gate}
        R {lassign [list group replica_$side sa rgate_$side] cell drain source gate}
        O {lassign [list output i_$side sb ogate_$side] cell drain source gate}
        Z {lassign [list zero i_$side sb zgate_$side] cell drain source gate}
        S {lassign [list small small_$side p_$side sgate_$side] cell drain source gate}
        L {lassign [list large h_$side p_$side h_$side] cell drain source gate}
    }
    set nf [lindex $::cells($cell) 1]
    return [list $cell [alternate $nf $source $drain] $gate [every_other $nf]]
}

# Dummy with every terminal on the well net
proc dummy {cell net} {
    set nf [lindex $::cells($cell) 1]
    return [list $cell [lrepeat [expr {$nf + 1}] $net] $net [every_other $nf]]
}

# Switches at the ends of a matched row: park devices inside the well, join
# devices in a substrate strip outside it. Each entry is {node join enable},
# with @ for the side, and a join of - leaves the join out. Extra joins have
# no park and go outermost.
proc switch_ends {switches well extra} {
    foreach side {p n} {
        set parks {}
        set joins {}
        foreach entry $extra {
            lassign [string map [list @ $side] $entry] node join enable
            lappend joins [list nswitch [list $node $join] $enable {}]
        }
        foreach entry $switches {
            lassign [string map [list @ $side] $entry] node join enable
            lappend parks [list pswitch [list $node $well] $enable {}]
            if {$join ne "-"} {
                lappend joins [list nswitch [list $node $join] $enable {}]
            }
        }
        if {$side eq "n"} {
            set parks [lreverse $parks]
            set joins [lreverse $joins]
        }
        set ends($side) [list $parks $joins]
    }
    return [array get ends]
}

proc matched_row {block well order switches {extra {}}} {
    global unit_gap switch_gap
    set specs {}
    foreach token $order {lappend specs [unit_spec $token]}
    set cell [lindex $specs 0 0]
    set specs [concat [list [dummy $cell $well]] $specs [list [dummy $cell $well]]]
    array set ends [switch_ends $switches $well $extra]
    lassign $ends(p) parks_p joins_p
    lassign $ends(n) parks_n joins_n
    set inner [concat $parks_p $specs $parks_n]
    row $block [list \
        [list p vss $switch_gap $joins_p] \
        [list n $well $unit_gap $inner] \
        [list p vss $switch_gap $joins_n]]
}

# Tails and NMOS mirrors: the tails in the vdd well at the centre, the
# mirrors and the quad's park switches on the substrate on either side

set qmirror_tapped [every_other $qmirror_fingers]
foreach side {p n} {
    set nmos($side) [list \
        [list nswitch [list sgate_$side vss] qen_b {}] \
        [list nswitch [list h_$side vss] qen_b {}] \
        [list nswitch [list p_$side vss] qen_b {}] \
        [list qmirror [alternate $qmirror_fingers vss h_$side] small_$side $qmirror_tapped] \
        [list qmirror [alternate $qmirror_fingers vss small_$side] small_$side $qmirror_tapped] \
        [list rmirror [list tail_gate_$side vss] replica_$side {1}] \
        [list rmirror [list replica_$side vss] replica_$side {1}]]
    set tails($side) [list \
        [list tail [alternate $tail_fingers p_$side vdd] tail_gate_$side [every_other $tail_fingers 1]] \
        [list tail_diode [list tail_gate_$side vdd] tail_gate_$side {1}] \
        [list pswitch [list tail_gate_$side vdd] qen {}]]
}
set tail_specs [concat $tails(p) [lreverse $tails(n)]]
set tail_sd {vdd {p_p p_n} {tail_gate_p tail_gate_n} vss {replica_p replica_n} \
    {small_p small_n} {h_p h_n} {sgate_p sgate_n}}
block tails 0 [tallest [concat $nmos(p) $tail_specs]] $tail_sd {qen qen_b}
row tails [list \
    [list p vss $device_gap $nmos(p)] \
    [list n vdd $device_gap $tail_specs] \
    [list p vss $device_gap [lreverse $nmos(n)]]]

# Input groups B5 and B0, with their park and join switches

set order [concat $b5_half $b5_centre [lreverse $b5_half]]
set sd {gate5_p in_p sa in_n gate5_n gate0_p gate0_n}
block b5 [next_base tails] $unit_w $sd {en5 en0}
matched_row b5 sa $order {{gate5_@ in_@ en5} {gate0_@ in_@ en0}}

# Input groups B1 to B4

set order [mirror $b4_half]
set sd {gate4_p in_p sa in_n gate4_n gate3_p gate3_n gate2_p gate2_n gate1_p gate1_n}
block b4 [next_base b5] $unit_w $sd {en4 en3 en2 en1}
matched_row b4 sa $order {{gate4_@ in_@ en4} {gate3_@ in_@ en3} \
    {gate2_@ in_@ en2} {gate1_@ in_@ en1}}

# Group Q and the replicas. The joins of the quad's small gates and of O0's
# gates sit here too, outermost, because this is the top row that in_p and
# in_n reach.

set order [concat $q_half $q_centre [lreverse $q_half]]
set sd {qgate_p in_p sa in_n qgate_n {replica_p replica_n} {rgate_p rgate_n} \
    {sgate_p sgate_n} {zgate_p zgate_n}}
block q [next_base b4] [height_of group] $sd {qen qen_b}
matched_row q sa $order {{qgate_@ in_@ qen} {rgate_@ in_@ qen}} \
    {{zgate_@ in_@ qen_b} {sgate_@ in_@ qen}}

# Quad pairs: each side in its own well on its own p net, small and large
# devices interleaved about one centroid

set previous q
foreach side {p n} {
    set specs {}
    foreach token $quad_order {lappend specs [unit_spec $token$side]}
    block quad_$side [next_base $previous] [tallest $specs] \
        [list p_$side small_$side h_$side sgate_$side] {}
    set x [fmt [expr {-[span_of $unit_gap $specs] / 2}]]
    set right [lay quad_$side $x $unit_gap $specs]
    well n p_$side $x $right quad_$side
    set previous quad_$side
}

# Output sets O1 and O0 in the sb well, O0 in the middle

set order [concat [lrange $output_order 0 4] $zero_order [lrange $output_order 5 9]]
set specs {}
foreach token $order {lappend specs [unit_spec $token]}
set sd {ogate_p i_p sb i_n ogate_n zgate_p zgate_n {h_p h_n}}
block output [next_base quad_n] [tallest $specs] $sd {qen qen_b}
matched_row output sb $order {{ogate_@ h_@ qen} {zgate_@ - qen_b}}

# Risers: vertical metal3 in a channel on each side, one lane per net.
# Lanes are filled in the order of riser_rank and reused where spans do not
# overlap. in_p and in_n take the innermost lane, so their tracks stay
# short, and the quad's p and h go outermost, away from them.

set riser_rank {in sgate zgate qen qen_b sa replica small}

proc riser_rank_of {net} {
    set k [lsearch -exact $::riser_rank [regsub {_[pn]$} $net ""]]
    return [expr {$k < 0 ? [llength $::riser_rank] : $k}]
}

proc lane_free {spans y1 y2} {
    foreach span $spans {
        lassign $span a b
        if {$y1 < $b + 1.0 && $a < $y2 + 1.0} {return 0}
    }
    return 1
}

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
    lappend risers [list $net $side [tcl::mathfunc::min {*}$span($net)] \
        [tcl::mathfunc::max {*}$span($net)] [riser_rank_of $net]]
}
set risers [lsort -integer -index 4 [lsort -real -index 2 $risers]]
foreach riser $risers {
    lassign $riser net side y1 y2
    set lane 0
    foreach spans $lanes($side) {
        if {[lane_free $spans $y1 $y2]} break
        incr lane
    }
    if {$lane == [llength $lanes($side)]} {
        lappend lanes($side) {}
    }
    lset lanes($side) $lane [concat [lindex $lanes($side) $lane] [list [list $y1 $y2]]]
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
set bbox [box values]
puts "gain_core: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"
save $top
gds write $top
quit -noprompt
