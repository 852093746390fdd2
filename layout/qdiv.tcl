# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qdiv.tcl

file mkdir build/layout
file delete -force build/layout/qdiv.gds
load qdiv -force
snap internal

proc q {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    set b [lmap v $b {expr {$v * 0.005}}]
    # the generators draw ring and well 0.265 um past the device boundary
    return [list [expr {[lindex $b 2] - [lindex $b 0] - 0.53}] [expr {[lindex $b 3] - [lindex $b 1] - 0.53}]]
}

# TRACKS
# Wires run metal2 vertical and metal3 horizontal. Metal3 levels in um. Below the row (L) run sources, drains and resistor ends; above it (U) run gates,
# ties and capacitor plates. The latch and the output slices never overlap in x, so they share levels.
# The latch outputs climb beside the tails to a high level (H) that runs out over the slices to
# their capacitors, latch I to the left and latch Q to the right. The bias resistors hang under
# the latch on their own levels (B), clear of the row's stubs. Below the row both latches share levels,
# since they meet only across the centre gap. Above it their spans overlap, and the outputs alternate
# (l2n, l1n, l2p, l1p) so that the two outputs of one latch are never adjacent.
array set track {}
array set span {}
foreach {y nets} {
    -2 {l1p l2p yi yib yq yqb}
    -4 {l1n l2n zi zib zq zqb}
    -6 {i ib q qb}
    -10 {tr1 tr2} -11 {ho1 ho2} -12 {tl1 tl2} -13 {vdd} -14 {vss}
} {
    foreach net $nets {set track(L,$net) $y}
}
foreach {y nets} {
    8.6 {l2n xi xib xq xqb}
    10.6 {l1n yi yib yq yqb}
    12.6 {l2p zi zq}
    14.6 {l1p zib zqb}
    18.6 {gp} 20.6 {vbn_cml} 22.6 {gn} 30.6 {vdd} 31.6 {vss}
} {
    foreach net $nets {set track(U,$net) $y}
}
foreach {y net} {26.6 l1n 28.6 l1p 26.6 l2n 28.6 l2p} {set track(H,$net) $y}
foreach {y net} {-16 vdd -17 gp -18 cmk -19 gn -20 vss} {set track(B,$net) $y}
set lower_bottom -20.0
set upper_top 31.6
set z_trim 7.4

proc reach {channel net x} {
    global span
    lappend span($channel,$net) $x
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal2 from a via1 at (x, y) to the net's track in each channel named, with via2 there
proc stub {channels net x y} {
    global track
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set ys [list [expr {$y - 0.17}] [expr {$y + 0.17}]]
    foreach channel $channels {
        set yt $track($channel,$net)
        lappend ys [expr {$yt - 0.2}] [expr {$yt + 0.2}]
        via2_at $x $yt
        reach $channel $net $x
    }
    set ys [lsort -real $ys]
    rect metal2 [expr {$x - 0.14}] [lindex $ys 0] [expr {$x + 0.14}] [lindex $ys end]
}

# metal2 joining a net's tracks in the channels named
proc feed {net x {channels {L U}}} {
    global track
    set ys {}
    foreach channel $channels {
        set yt $track($channel,$net)
        lappend ys [expr {$yt - 0.2}] [expr {$yt + 0.2}]
        via2_at $x $yt
        reach $channel $net $x
    }
    set ys [lsort -real $ys]
    rect metal2 [expr {$x - 0.14}] [lindex $ys 0] [expr {$x + 0.14}] [lindex $ys end]
}

# metal4 from a capacitor plate down to the net's highest track, with via3 there
proc drop {net x1 x2 ytop} {
    global track
    foreach channel {H U L B} {
        if {[info exists track($channel,$net)]} break
    }
    set yt $track($channel,$net)
    rect metal4 $x1 [expr {$yt - 0.2}] $x2 $ytop
    set xc [expr {($x1 + $x2) / 2.0}]
    rect via3 [expr {$xc - 0.16}] [expr {$yt - 0.16}] [expr {$xc + 0.16}] [expr {$yt + 0.16}]
    reach $channel $net $xc
}

# ROW
# One finger per instance, so that pairs interleave. Rings abut within a cluster, and the ring side
# shared with the left neighbour keeps only that neighbour's contacts.
set x 0.0
set abut 0
set flip 0

proc mos {name type w l left gate right {tie ""}} {
    global x abut flip
    box [q $x]um 0 [q $x]um 0
    set extra {}
    if {$tie ne ""} {lappend extra viagt 100}
    if {$abut} {lappend extra glc 0}
    set abut 1
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1 botc 0 {*}$extra
    lassign [bounds $name] width height
    set left_col [expr {$x + 0.57}]
    set right_col [expr {$x + $width - 0.57}]
    set xc [expr {$x + $width / 2.0}]
    set diff_top [expr {0.475 + $w}]

    # sources and drains drop below the ring, then step outward
    foreach col [list $left_col $right_col] net [list $left $right] side {-1 1} {
        set xs [expr {$col + $side * 0.3}]
        rect metal1 [expr {$col - 0.115}] -0.75 [expr {$col + 0.115}] 0.6
        rect metal1 [expr {min($col - 0.115, $xs - 0.16)}] -0.75 [expr {max($col + 0.115, $xs + 0.16)}] -0.45
        stub L $net $xs -0.6
    }

    rect metal1 [expr {$xc - 0.215}] [expr {$diff_top + 0.15}] [expr {$xc + 0.215}] [expr {$diff_top + 0.45}]
    stub U $gate $xc [expr {$diff_top + 0.3}]

    # a mirrored cluster takes its ring tie at the right corner, so that its stubs mirror too
    if {$tie ne ""} {
        set xt [expr {$flip ? $x + $width - 0.25 : $x + 0.25}]
        rect metal1 [expr {$xt - 0.18}] [expr {$height - 0.15}] [expr {$xt + 0.18}] [expr {$height + 0.15}]
        stub U $tie $xt $height
    }
    set x [expr {$x + $width}]
}

# a load resistor standing in the row: top end up, bottom end down
proc load {name top bottom} {
    global x abut
    box [q $x]um 0 [q $x]um 0
    set extra {}
    if {$abut} {lappend extra glc 0}
    set abut 1
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name w 1.41 l 2.27 guard 1 {*}$extra
    lassign [bounds $name] width height
    set xc [expr {$x + $width / 2.0}]
    stub U $top $xc [expr {$height - 1.2}]
    stub L $bottom $xc 1.2
    set x [expr {$x + $width}]
}

proc gap {d} {
    global x abut
    set x [expr {$x + $d}]
    set abut 0
}

# a long resistor under the bias levels, with its ring tied to vss; the bottom end steps right
proc bias {name l x0 top top_channels bottom bottom_channels} {
    global lower_bottom
    box -400um -400um -400um -400um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l guard 1 viagt 100
    lassign [bounds $name] width height
    set y0 [expr {$lower_bottom - 1.5 - $height}]
    select cell $name
    move to [q [expr {$x0 - 0.265}]]um [q [expr {$y0 - 0.265}]]um
    select clear
    set xc [expr {$x0 + $width / 2.0}]
    set top_y [expr {$y0 + $height - 1.0}]
    rect metal1 [expr {$xc - 0.15}] [expr {$top_y - 0.2}] [expr {$xc + 0.15}] [expr {$top_y + 0.2}]
    stub $top_channels $top $xc $top_y
    set xb [expr {$x0 + $width - 0.18}]
    rect metal1 [expr {$xc - 0.125}] [expr {$y0 + 1.0}] [expr {$xb + 0.16}] [expr {$y0 + 1.36}]
    stub $bottom_channels $bottom $xb [expr {$y0 + 1.18}]
    rect metal1 [expr {$x0 + 0.07}] [expr {$y0 + $height - 0.15}] [expr {$x0 + 0.43}] [expr {$y0 + $height + 0.15}]
    stub B vss [expr {$x0 + 0.25}] [expr {$y0 + $height}]
}

# the inverter's bias resistor folded in eight, standing upside down in the row with both ends at its top
proc fold {name left right} {
    global x
    box -400um -400um -400um -400um
    # 5.67 um a leg extracts as the 42.09 um of the schematic, since each bend counts short
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 5.67 nx 8 snake 1 guard 1 viagb 100
    lassign [bounds $name] width height
    select cell $name
    upsidedown
    move to [q [expr {$x - 0.265}]]um -0.265um
    select clear
    set ye [expr {$height - 1.2}]
    foreach xe [list [expr {$x + 0.74}] [expr {$x + $width - 0.74}]] net [list $left $right] {
        rect metal1 [expr {$xe - 0.16}] [expr {$ye - 0.25}] [expr {$xe + 0.16}] [expr {$ye + 0.25}]
        rect mcon [expr {$xe - 0.085}] [expr {$ye - 0.085}] [expr {$xe + 0.085}] [expr {$ye + 0.085}]
        stub U $net $xe $ye
    }
    set xt [expr {$x + $width / 2.0}]
    rect metal1 [expr {$xt - 0.18}] [expr {$height - 0.15}] [expr {$xt + 0.18}] [expr {$height + 0.15}]
    stub U vss $xt $height
    set x [expr {$x + $width}]
}

# LATCHES
# Latch Q mirrors latch I about the centre. The pairs that carry the latch outputs meet in the middle,
# M1/M2 against M8/M9, and the tails stand at the outer ends. Each pair is drawn ABBA.
proc half {steps mirror} {
    global x
    set ::flip $mirror
    if {$mirror} {
        set steps [lreverse $steps]
    }
    foreach step $steps {
        set kind [lindex $step 0]
        if {$mirror && $kind eq "mos"} {
            lassign $step kind name type w l left gate right tie
            set step [list mos $name $type $w $l $right $gate $left]
            if {$tie ne ""} {lappend step $tie}
        } elseif {$mirror && $kind eq "column"} {
            set pairs {}
            foreach {net channels} [lindex $step 1] {
                set pairs [linsert $pairs 0 $net $channels]
            }
            set step [list column $pairs]
        }
        {*}$step
    }
    set ::flip 0
}

# the latch outputs, the clock bias and the supplies change level here, a supply between the outputs
proc column {nets} {
    global x
    gap 1.2
    foreach {net channels} $nets {
        feed $net $x $channels
        set x [expr {$x + 0.7}]
    }
    gap 1.0
}

proc latch {d1 d2 tr ho tl ga gb gc gd k r1 r2 g} {
    return [list \
        [list mos m${k}a_7 nfet_01v8 8 0.5 $tl vbn_cml vss vss] \
        [list mos m${k}_5a nfet_01v8_lvt 5 0.15 $tr $ga $tl] \
        [list mos m${k}_6a nfet_01v8_lvt 5 0.15 $tl $gb $ho] \
        [list mos m${k}_6b nfet_01v8_lvt 5 0.15 $ho $gb $tl] \
        [list mos m${k}_5b nfet_01v8_lvt 5 0.15 $tl $ga $tr] \
        [list mos m${k}b_7 nfet_01v8 8 0.5 vss vbn_cml $tl] \
        [list column [list $d1 {L U H} vdd {B L U} $d2 {L U H} vss {B L U} $g {B U}]] \
        [list load $r1 $d1 vdd] \
        [list load $r2 $d2 vdd] \
        [list mos m${k}_3a nfet_01v8_lvt 3 0.15 $d1 $d2 $ho] \
        [list mos m${k}_4a nfet_01v8_lvt 3 0.15 $ho $d1 $d2] \
        [list mos m${k}_4b nfet_01v8_lvt 3 0.15 $d2 $d1 $ho] \
        [list mos m${k}_3b nfet_01v8_lvt 3 0.15 $ho $d2 $d1] \
        [list mos m${k}_1a nfet_01v8_lvt 2 0.15 $d2 $gc $tr] \
        [list mos m${k}_2a nfet_01v8_lvt 2 0.15 $tr $gd $d1] \
        [list mos m${k}_2b nfet_01v8_lvt 2 0.15 $d1 $gd $tr] \
        [list mos m${k}_1b nfet_01v8_lvt 2 0.15 $tr $gc $d2]]
}

# BUFFERS
# Four equal slices. Slice IB mirrors slice I, and QB mirrors Q, so that each pair's keepers face
# each other across a gap. The input coupling capacitor of each slice sits above its bias resistor.
proc slice {tag x_in y_net z_net out z_other r mirror} {
    global x
    set steps [list \
        [list fold $r $y_net $x_in] \
        [list gap 0.8] \
        [list mos n${tag}_1 nfet_01v8_lvt 4.2 0.15 $y_net $x_in vss vss] \
        [list mos n${tag}_2 nfet_01v8_lvt 3 0.15 vss $y_net $z_net] \
        [list mos n${tag}_3 nfet_01v8_lvt 2 0.15 $out $z_net vss] \
        [list gap 0.6] \
        [list feed $y_net] \
        [list gap 0.7] \
        [list feed $z_net] \
        [list gap 1.6] \
        [list mos p${tag}_1 pfet_01v8_lvt 8.4 0.35 $y_net $x_in vdd vdd] \
        [list mos p${tag}_2 pfet_01v8 10.8 0.15 vdd $y_net $z_net] \
        [list mos p${tag}_3a pfet_01v8 3.8 0.15 $out $z_net vdd] \
        [list mos p${tag}_3b pfet_01v8 3.8 0.15 vdd $z_net $out] \
        [list gap 1.6] \
        [list mos n${tag}_4 nfet_01v8_lvt 0.42 0.15 vss $z_other $z_net vss] \
        [list gap 1.6] \
        [list mos p${tag}_4 pfet_01v8 0.42 0.15 vdd $z_other $z_net vdd]]
    set ::flip $mirror
    if {$mirror} {
        set steps [lreverse $steps]
    }
    foreach step $steps {
        set kind [lindex $step 0]
        if {$mirror && $kind eq "mos"} {
            # the two sides change nets
            lassign $step kind name type w l left gate right tie
            set step [list mos $name $type $w $l $right $gate $left]
            if {$tie ne ""} {lappend step $tie}
        } elseif {$mirror && $kind eq "fold"} {
            lassign $step kind name left right
            set step [list fold $name $right $left]
        } elseif {$kind eq "feed"} {
            lappend step $x
        }
        if {$kind eq "fold"} {set fold_x $x}
        {*}$step
    }
    set ::flip 0
    return $fold_x
}

# ROW ORDER
# Slices I and IB, latch I, latch Q, slices Q and QB
set slice_folds {}
foreach {tag x_in y_net z_net out z_other r mirror} {
    i xi yi zi i zib r9 0
    ib xib yib zib ib zi r10 1
} {
    lappend slice_folds [slice $tag $x_in $y_net $z_net $out $z_other $r $mirror]
    gap 2.0
}
set left_end $x
# latch I: M1 l1n/l2n, M2 l1p/l2p, M3 l1p/l1n, M4 l1n/l1p, M5 gp, M6 gn
half [latch l1p l1n tr1 ho1 tl1 gp gn l2n l2p 1 r5 r6 gp] 0
gap 0.5
set centre $x
gap 0.5
# latch Q: M8 l2n/l1p, M9 l2p/l1n, M10 l2p/l2n, M11 l2n/l2p, M12 gn, M13 gp
half [latch l2p l2n tr2 ho2 tl2 gn gp l1p l1n 2 r7 r8 gn] 1
set right_end $x
gap 2.0
foreach {tag x_in y_net z_net out z_other r mirror} {
    q xq yq zq q zqb r11 0
    qb xqb yqb zqb qb zq r12 1
} {
    lappend slice_folds [slice $tag $x_in $y_net $z_net $out $z_other $r $mirror]
    gap 2.0
}

# COUPLING BIAS
# Under the latch, r1 and r2 on either side of the centre
foreach {name l offset top bottom} {
    r1 20.56 -7.0 gp cmk
    r3 8.92 -3.0 vdd cmk
    r4 21.42 1.0 cmk vss
    r2 20.56 5.0 gn cmk
} {
    bias $name $l [expr {$centre + $offset}] $top B $bottom B
}

# CAPACITORS
# Above the upper channel. Both plates come down on metal4, the bottom one through the kit's side strip.
set cap_y [expr {$upper_top + 2.0}]
proc mim {name w x top bottom} {
    global cap_y
    box [q $x]um [q $cap_y]um [q $x]um [q $cap_y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    set plate_top [expr {$cap_y + 0.9}]
    if {$top eq "tp" || $top eq "tn"} {
        rect metal4 [expr {$x + 1.0}] [expr {$cap_y + 1.0}] [expr {$x + 2.0}] [expr {$cap_y + 2.0}]
        label $top c metal4
    } else {
        drop $top [expr {$x + 0.5}] [expr {$x + 0.9}] $plate_top
    }
    drop $bottom [expr {$x + $w + 1.4}] [expr {$x + $w + 1.8}] $plate_top
}
mim c3 22.36 -27.0 cmk vss
mim c1 10 [expr {$centre - 14.4}] tp gp
mim c2 10 [expr {$centre + 0.6}] tn gn
# the bottom plate's strip lands over the resistor end that takes the input
foreach start $slice_folds mirror {0 1 0 1} name {c4 c5 c6 c7} top {l1n l1p l2n l2p} bottom {xi xib xq xqb} {
    set cap_x [expr {$mirror ? $start + 0.74 - 9.6 : $start}]
    mim $name 8 $cap_x $top $bottom
}

# TRACK METAL
# The four latch outputs run out equally far from the centre, so that each carries the same wire.
set reach_out 0
foreach net {l1p l1n} {
    set reach_out [expr {max($reach_out, $centre - [lindex [lsort -real $span(H,$net)] 0])}]
}
foreach net {l2p l2n} {
    set reach_out [expr {max($reach_out, [lindex [lsort -real $span(H,$net)] end] - $centre)}]
}
# Some run on past the common end. With equal capacitance, latch Q led latch I by 0.7 ps and ib and
# qb came 0.6 to 1.2 ps early, so l2n, l2p and l1p carry extra track (length in um). The lvt converters
# made ib late instead, and l1p went from 16.5 to 4.7 um.
foreach {net trim} {l1p 4.7 l1n 0.0} {reach H $net [expr {$centre - $reach_out - $trim}]}
foreach {net trim} {l2p 30.5 l2n 6.5} {reach H $net [expr {$centre + $reach_out + $trim}]}
# zi and zq sit a level lower than zib and zqb, so their gate stubs are shorter. Their tracks run on
# over the resistor to carry the same capacitance.
foreach net {zi zq} {
    reach U $net [expr {[lindex [lsort -real $span(U,$net)] 0] - $z_trim}]
}
foreach key [array names span] {
    set xs [lsort -real $span($key)]
    set yt $track($key)
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.2}]
}

# PORTS
foreach {net channel} {vdd U vss U vbn_cml U i L ib L q L qb L} {
    set x0 [lindex [lsort -real $span($channel,$net)] 0]
    set yt $track($channel,$net)
    box [q [expr {$x0 - 0.25}]]um [q [expr {$yt - 0.15}]]um [q [expr {$x0 - 0.05}]]um [q [expr {$yt + 0.15}]]um
    label $net c metal3
}
set index 0
foreach net {tp tn i ib q qb vbn_cml vdd vss} {
    port $net index $index
    incr index
}

select top cell
gds write build/layout/qdiv.gds
quit -noprompt
