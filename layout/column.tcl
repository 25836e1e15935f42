set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# device sizes, w and l in um, read from the schematics: size(m5) is xm5's
foreach file {lst_bitcell lst_precharge lst_vbias lst_fvfcc lst_column} {
    set channel [open cells/$file.sp r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^x(\S+)\s.*sky130_fd_pr__[np]fet_01v8\s.*\mw=([0-9.]+)\s+l=([0-9.]+)} $line -> name w l]} {
            set size($name) [list $w $l]
        }
    }
    close $channel
}

# nets whose capacitance sets the read delay, in order of weight
set nearest {Y A Z RBL}

# column pitch and routing grid
set pitch 14.0
set track 0.7
set lane_pitch 0.75
set gap 0.35

drc off
cellname rename (UNNAMED) lst_column
load lst_column

proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# a share of w: n devices in parallel, each w/n
proc part {key n} {
    lassign $::size($key) w l
    return [list [expr {$w / double($n)}] $l]
}

# one generated transistor of nf fingers, each w tall, its origin at the middle of its gates
proc transistor {type name w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf $nf guard 0 topc 1 botc 1
    select cell $name
    set cell [lindex [what -list] 2 0 1]
    delete
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# a part taller than the pitch is drawn as nf fingers side by side, sharing their diffusions,
# as far as its row still fits the pitch, so a resized device needs no hand edit
proc fingers {w} { return [expr {max(1, int(ceil($w / $::pitch - 1e-9)))}] }
# width a device of nf fingers takes in its row, with the gap to the next
proc footprint {l nf} { return [expr {$nf * ($l + 0.29) + 0.29 + $::gap}] }
# width of a row's items, each device at its count of fingers in nfs (the placement in row)
proc span {items nfs} {
    set x 0.5; set well ""
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "space"} { set x [expr {$x + [lindex $item 1]}]; continue }
        set body ""
        if {$kind eq "p"} { set body [expr {[llength $item] > 7 ? [lindex $item 7] : "VDD"}] }
        if {$kind eq "tap" && [lindex $item 1] eq "n"} { set body [lindex $item 2] }
        if {$body ne $well} {
            if {$x > 0.5} { set x [expr {$x + ($well ne "" && $body ne "" ? 1.4 : 0.45)}] }
            set well $body
        }
        if {$kind eq "tap"} { set x [expr {$x + 0.41 + $::gap}]; continue }
        lassign $item type dev key n
        set x [expr {$x + [footprint [lindex [part $key $n] 1] [dict get $nfs $dev]]}]
    }
    return $x
}

# substrate or well tap with its first metal
proc tap {kind x y} {
    square [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}] $x $y 0.205
    square [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}] $x $y 0.085
    square locali $x $y 0.165
    square viali $x $y 0.085
    square metal1 $x $y 0.145
}

# a terminal: a via on the device, a second-metal stub to its net's track in the channel
set terminals {}
proc terminal {net x y channel} {
    lappend ::terminals [list $net $x $y $channel]
}

# a row of devices between its gate channel (below) and its source-drain channel (above)
# items: {n|p name sizekey parts gate a b ?body?}, {tap n|p net}, {space um}
proc row {name ybase items} {
    global gap track
    # fingers where a part is taller than the pitch, fewer where the row would grow over it
    set nfs {}
    foreach item $items {
        if {[lindex $item 0] in {n p}} { dict set nfs [lindex $item 1] [fingers [lindex [part [lindex $item 2] [lindex $item 3]] 0]] }
    }
    while {[span $items $nfs] > $::pitch} {
        set most ""; set top 1
        dict for {dev nf} $nfs { if {$nf > $top} { set most $dev; set top $nf } }
        if {$most eq ""} break
        dict incr nfs $most -1
    }
    set gates {}; set sds {}; set half 0.5
    foreach item $items {
        switch [lindex $item 0] {
            n - p {
                lassign $item type dev key n g a b
                lassign [part $key $n] w l
                set w [expr {$w / [dict get $nfs $dev]}]
                set half [expr {max($half, $w / 2.0 + ($type eq "p" ? 0.32 : 0.275) + 0.2)}]
                if {$g ni $gates} { lappend gates $g }
                foreach net [list $a $b] { if {$net ni $sds} { lappend sds $net } }
            }
            tap { if {[lindex $item 2] ni $sds} { lappend sds [lindex $item 2] } }
        }
    }
    # the sensed nets take the tracks nearest the devices, so their stubs stay short
    foreach list {gates sds} {
        set first [lmap net $::nearest { if {$net in [set $list]} { set net } else continue }]
        set $list [concat $first [lmap net [set $list] { if {$net ni $first} { set net } else continue }]]
        # vb's track one quiet track away from the sensed nets' tracks
        set at [lsearch [set $list] VB]
        if {$at >= 0 && [llength $first] && $at == [llength $first] && [llength [set $list]] > $at + 1} {
            set $list [lreplace [set $list] $at $at]
            set $list [linsert [set $list] [expr {$at + 1}] VB]
        }
    }
    set y [expr {$ybase + 0.35 + [llength $gates] * $track + $half}]
    set ytop [expr {$y + $half + 0.35 + [llength $sds] * $track}]
    for {set i 0} {$i < [llength $gates]} {incr i} {
        dict set ::track_y $name.g [lindex $gates $i] [expr {$y - $half - 0.35 - $i * $track}]
    }
    for {set i 0} {$i < [llength $sds]} {incr i} {
        dict set ::track_y $name.s [lindex $sds $i] [expr {$y + $half + 0.35 + $i * $track}]
    }
    # place left to right; a new n-well, or leaving one, costs well spacing
    set x 0.5; set well ""; set wells {}
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "space"} { set x [expr {$x + [lindex $item 1]}]; continue }
        set body ""
        if {$kind eq "p"} { set body [expr {[llength $item] > 7 ? [lindex $item 7] : "VDD"}] }
        if {$kind eq "tap" && [lindex $item 1] eq "n"} { set body [lindex $item 2] }
        if {$body ne $well} {
            if {$well ne ""} { lset wells end 1 [expr {$x - $gap + 0.2}] }
            if {$x > 0.5} { set x [expr {$x + ($well ne "" && $body ne "" ? 1.4 : 0.45)}] }
            if {$body ne ""} { lappend wells [list [expr {$x - 0.2}] 0 0.5] }
            set well $body
        }
        if {$kind eq "tap"} {
            set x [expr {$x + 0.205}]
            tap [lindex $item 1] $x $y
            terminal [lindex $item 2] $x $y $name.s
            set x [expr {$x + 0.205 + $gap}]
            continue
        }
        lassign $item type dev key n g a b
        lassign [part $key $n] w l
        set nf [dict get $nfs $dev]
        set w [expr {$w / $nf}]
        if {$nf > 1 && $l < 0.17} { error "$dev: fingers at l $l leave no room between their gate stubs" }
        # each n-well only as tall as its own devices: a well on a sensed net loads it
        if {$type eq "p"} { lset wells end 2 [expr {max([lindex $wells end 2], $w / 2.0 + 0.52)}] }
        set fp [expr {$l + 0.29}]
        set x [expr {$x + $nf * $fp / 2.0 + 0.145}]
        transistor $type $dev $w $l $nf $x $y
        set pad [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
        # the generator leaves the fingers' gates apart: each finger's bottom contact to the track
        for {set i 0} {$i < $nf} {incr i} {
            set gx [expr {$x + ($i - ($nf - 1) / 2.0) * $fp}]
            terminal $g $gx [expr {$y - $pad}] $name.g
            # the unused top gate contact, grown to the first metal's least area
            rect metal1 [expr {$gx - 0.145}] [expr {$y + $pad - 0.115}] [expr {$gx + 0.145}] [expr {$y + $pad + 0.2}]
        }
        # diffusions from the left, alternately a and b
        # each diffusion's via at its end nearest the source-drain tracks, so its second-metal stub
        # does not run beside the neighbouring diffusion's over the device
        for {set i 0} {$i <= $nf} {incr i} {
            terminal [expr {$i % 2 ? $b : $a}] [expr {$x + ($i - $nf / 2.0) * $fp}] [expr {$y + max(0.0, $w / 2.0 - 0.3)}] $name.s
        }
        set x [expr {$x + $nf * $fp / 2.0 + 0.145 + $gap}]
    }
    if {$well ne ""} { lset wells end 1 [expr {$x - $gap + 0.2}] }
    foreach wl $wells {
        lassign $wl x0 x1 wh
        rect nwell $x0 [expr {$y - $wh}] $x1 [expr {$y + $wh}]
    }
    if {$x > $::pitch} { error "row $name is [format %.2f $x] um wide, over the pitch" }
    puts "row: $name [format %.2f $x] um wide, [format %.2f [expr {$ytop - $ybase}]] um tall"
    return $ytop
}

# bitcell, one row
proc bitcell {k ybase} {
    set q Q$k; set qb QB$k; set stack STACK$k
    row cell$k $ybase [list \
        [list tap n VDD] \
        [list p xcell${k}_pu_q pu_q 1 $qb $q VDD] \
        [list p xcell${k}_pu_qb pu_qb 1 $q VDD $qb] \
        [list n xcell${k}_pd_q pd_q 1 $qb $q VSS] \
        [list n xcell${k}_pd_qb pd_qb 1 $q VSS $qb] \
        [list n xcell${k}_ax_q ax_q 1 WWL$k WBL $q] \
        [list n xcell${k}_ax_qb ax_qb 1 WWL$k $qb WBLB] \
        [list n xcell${k}_rd_q rd_q 1 $q VSS $stack] \
        [list n xcell${k}_rd_wl rd_wl 1 RWL$k $stack RBL] \
        [list tap p VSS]]
}

# two matched pfets a and b on one gate (drains da, db; sources sa, sb), common-centroid with a
# dummy at each end of every row; of the arrangements that fit the pitch, the least tall:
# ABBA over BAAB, four parts each; AB over BA, two parts each; AB, BA, BA, AB, four parts each
proc centroid {name ybase a b gate da sa db sb} {
    if {$::size($a) ne $::size($b)} { error "$a and $b differ in size: $::size($a), $::size($b)" }
    lassign $::size($a) w l
    set best {}
    foreach {parts rows} {4 {ABBA BAAB} 2 {AB BA} 4 {AB BA BA AB}} {
        set fw [expr {$w / $parts}]
        set nf [fingers $fw]
        set fw [expr {$fw / $nf}]
        set wide [expr {0.5 + 0.41 + $::gap + 2 * [footprint $l 1] + [string length [lindex $rows 0]] * [footprint $l $nf]}]
        if {$wide > $::pitch} continue
        set tall [expr {[llength $rows] * $fw}]
        if {$best eq "" || $tall < [lindex $best 0]} { set best [list $tall $parts $rows] }
    }
    if {$best eq ""} { error "$a and $b: no common-centroid arrangement fits the pitch" }
    lassign $best -> parts rows
    puts "centroid: $a and $b in [llength $rows] rows, [join $rows /], $parts parts each"
    # each part of a device turns the other way from its last, so both run each way equally
    set seen {A 0 B 0}; set k 0; set r 0
    foreach pattern $rows {
        set items [list {tap n VDD} [list p xdummy_p$k $a $parts VDD VDD VDD VDD]]
        incr k
        foreach letter [split $pattern ""] {
            set i [dict get $seen $letter]
            dict incr seen $letter
            lassign [expr {$letter eq "A" ? [list $a $da $sa] : [list $b $db $sb]}] key d s
            lappend items [list p x${key}_$i $key $parts $gate {*}[expr {$i % 2 ? [list $s $d] : [list $d $s]}]]
        }
        lappend items [list p xdummy_p$k $a $parts VDD VDD VDD VDD]
        incr k
        set ybase [row $name$r $ybase $items]
        incr r
    }
    return $ybase
}

set track_y {}
set y 0.0

# sense strip, bottom up: bias and its decoupling, then the comparator; node y, which sets the
# read delay, spans only the twin cascode row, the cascode row and the amplifier
# vb's decoupling in one finger: at l 6 two fingers side by side are wider than the pitch
set y [row caps $y {
    {tap p VSS}
    {n xcap_b cap_b 1 VB VSS VSS} {n xcap_m cap_m 1 VM VSS VSS}
}]
# the diode branches' sources on the pbias line
set y [row line $y {
    {tap n VDD} {p xms ms 1 PBIAS VM SM} {p xms_2 ms_2 1 PBIAS SM VM2}
}]
# m5, m6 common centroid
set y [centroid sources $y m5 m6 PBIAS VB SB VC SC]
# the diode branches' triode nfets two rows under mb and its twin, so vg and vg2 stay short
set y [row switches $y {
    {tap n VDD}
    {p xsw_b0 sw_b 2 BE_N SB VDD} {p xsw_c0 sw_c 2 BE_N VDD SC} {p xsw_b1 sw_b 2 BE_N VDD SB} {p xsw_c1 sw_c 2 BE_N SC VDD}
    {p xsw_m sw_m 1 BE_N SM VDD}
    {tap p VSS} {n xmr mr 1 VM VG VSS} {n xmr_2 mr_2 1 VM2 VG2 VSS}
}]
# m1, m3 and m2, m4 interdigitated, dummies at the ends
set y [row inputs $y {
    {tap p VSS} {n xdummy_n2 m1 2 VSS VSS VSS}
    {n xm1_0 m1 2 A RBL VSS} {n xm3_0 m3 2 A VSS D3} {n xm1_1 m1 2 A VSS RBL} {n xm3_1 m3 2 A D3 VSS}
    {n xdummy_n3 m1 2 VSS VSS VSS}
}]
# mb beside mb1 and, in the row above, under its twin mb_2, which sits beside mb2
set y [row cascode1 $y {
    {tap n VB} {p xmb1_0 mb1 2 VG A VB VB} {p xmb1_1 mb1 2 VG VB A VB}
    {tap n VM} {space 3.27} {p xmb mb 1 VG VG VM VM}
}]
# node y's high limiter, in its own well on y, between mb2 and the twin whose gate it shares
set y [row cascode2 $y {
    {tap n VC} {p xmb2_0 mb2 2 VG2 Y VC VC} {p xmb2_1 mb2 2 VG2 VC Y VC}
    {tap n Y} {p xlimit_high limit_high 1 VG2 Y VSS Y}
    {tap n VM2} {p xmb_2 mb_2 1 VG2 VG2 VM2 VM2}
}]
set y [row cascodes $y {
    {tap p VSS} {n xdummy_n0 m2 2 VSS VSS VSS}
    {n xm2_0 m2 2 VB A RBL} {n xm4_0 m4 2 VB D3 Y} {n xm2_1 m2 2 VB RBL A} {n xm4_1 m4 2 VB Y D3}
    {n xdummy_n1 m2 2 VSS VSS VSS}
    {n xcap_a cap_a 1 A VSS VSS}
}]
# node y's last devices in a short row of their own, so y's lane ends one short row up
set y [row sense $y {
    {tap p VSS}
    {n xm7 m7 1 Y VSS Z} {n xclamp_y clamp_y 1 BE_N Y VSS} {n xlimit_low limit_low 1 VM2 SL Y}
    {tap n VDD}
    {p xsw_l sw_l 1 BE_N SL VDD}
}]
set y [row amplifier $y {
    {tap p VSS}
    {n xm9 m9 1 Z OUT VSS}
    {tap n VDD}
    {p xm10 m10 1 Z OUT VDD} {p xclamp_z clamp_z 1 BE Z VDD}
    {p xm8 m8 1 PBIAS Z S8} {p xsw_8 sw_8 1 BE_N S8 VDD}
}]
# reference output beside the read bitline
set y [row reference $y {
    {tap n VDD} {space 8.0} {p xsw_ref sw_ref 1 BE_N VDD SR} {p xref ref 1 REFP SR RBL}
}]
set strip_top $y

# precharge and park
set y [row precharge $y {
    {tap n VDD}
    {p xpc_bl pc_bl 1 PCH_N WBL VDD} {p xeq eq 1 PCH_N WBL WBLB} {p xpc_blb pc_blb 1 PCH_N VDD WBLB}
    {n xpark park 1 BE_N RBL VSS} {tap p VSS}
}]

# sixteen bitcells
for {set k 0} {$k < 16} {incr k} { set y [bitcell $k $y] }
set height [expr {$y + 0.3}]

# second-metal stubs from each terminal to its track
foreach t $terminals {
    lassign $t net x y0 channel
    set y1 [dict get $track_y $channel $net]
    square via1 $x $y0 0.13
    # pads long across a gate contact, along a source or drain
    set across [expr {$y1 < $y0 ? 0.16 : 0.13}]
    set along [expr {$y1 < $y0 ? 0.13 : 0.16}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $across}] [expr {$y0 - $along}] [expr {$x + $across}] [expr {$y0 + $along}]
    }
    rect metal2 [expr {$x - 0.07}] [expr {min($y0, $y1)}] [expr {$x + 0.07}] [expr {max($y0, $y1)}]
    square via2 $x $y1 0.14
    rect metal2 [expr {$x - 0.14}] [expr {$y1 - 0.185}] [expr {$x + 0.14}] [expr {$y1 + 0.185}]
    dict lappend reach $channel $net $x
}

# fourth-metal lanes: rails through the whole column, the read bitline beside the read stacks,
# then every other net on more than one channel
set rails [list VSS 0.6 VDD [expr {$pitch - 0.6}] WBL 1.35 WBLB [expr {$pitch - 1.35}]]
set lanes {}
foreach {net x} $rails { dict set lanes $net [list $x 0 $height] }
set spans {}
dict for {channel nets} $track_y {
    dict for {net ty} $nets { dict lappend spans $net $ty }
}
set fixed [list RBL [expr {$pitch - 2.1}]]
# vb, which every swinging net beside it kicks onto the comparators' cascode gates, runs between
# two vss lanes tied to the vss tracks they cross
set shielded {VB}
set shields {}
foreach net [concat [dict keys $fixed] [dict keys $spans]] {
    set ys [dict get $spans $net]
    if {[dict exists $lanes $net] || ([llength $ys] < 2 && ![dict exists $fixed $net])} continue
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    if {[dict exists $fixed $net]} {
        dict set lanes $net [list [dict get $fixed $net] $y0 $y1]
        continue
    }
    # the free place nearest the middle of the net's terminals, so its tracks stay short
    set xs {}
    dict for {channel nets} $reach {
        foreach {n x} $nets { if {$n eq $net} { lappend xs $x } }
    }
    set middle [expr {[tcl::mathfunc::min {*}$xs] / 2.0 + [tcl::mathfunc::max {*}$xs] / 2.0}]
    set places {}
    for {set x 2.1} {$x < $pitch - 1.3} {set x [expr {$x + $lane_pitch}]} { lappend places [list $x [expr {abs($x - $middle)}]] }
    # a shielded net takes a place with a free place on each side for its vss shield lanes
    set sides [expr {$net in $shielded ? {0 -1 1} : {0}}]
    foreach place [lsort -real -index 1 $places] {
        set x [lindex $place 0]
        set free 1
        foreach side $sides {
            set sx [expr {$x + $side * $lane_pitch}]
            set who [expr {$side ? "VSS" : $net}]
            if {$sx < 2.0 || $sx > $pitch - 1.3} { set free 0; break }
            dict for {other lane} $lanes {
                lassign $lane ox oy0 oy1
                # two sensed nets, which move apart in a read, keep a free place between their lanes
                # and vb keeps one from vg2 and vm2, which node y kicks through mb2 and the low limiter
                set apart [expr {($who in $::nearest && $other in $::nearest) || [lsort [list $who $other]] in {{VB VG2} {VB VM2}} ? 1.45 : 0.6}]
                if {abs($ox - $sx) < $apart && $oy0 < $y1 && $y0 < $oy1} { set free 0; break }
            }
            if {!$free} break
        }
        if {$free} break
    }
    if {!$free} { error "no lane left for $net" }
    dict set lanes $net [list $x $y0 $y1]
    if {$net in $shielded} {
        foreach side {-1 1} {
            set sx [expr {$x + $side * $lane_pitch}]
            dict set lanes shield$side.$net [list $sx $y0 $y1]
            lappend shields [list $sx $y0 $y1]
        }
    }
}

# third-metal tracks, joined to their lanes
set ties {}
dict for {channel nets} $track_y {
    dict for {net ty} $nets {
        set xs [dict get $reach $channel]
        set xs [lmap {n x} $xs { if {$n eq $net} { set x } else continue }]
        if {[dict exists $lanes $net]} {
            set lx [lindex [dict get $lanes $net] 0]
            lappend xs $lx
            square via3 $lx $ty 0.16
        }
        if {$net eq "VSS"} {
            foreach shield $shields {
                lassign $shield sx sy0 sy1
                if {$ty > $sy0 + 0.2 && $ty < $sy1 - 0.2} {
                    lappend xs $sx
                    square via3 $sx $ty 0.16
                    dict incr ties $sx
                }
            }
        }
        if {[regexp {^(RWL[0-9]+|WWL[0-9]+|PCH_N|BE|BE_N|PBIAS|REFP|OUT)$} $net] && ![info exists labelled($net)]} {
            lappend xs 0
            set labelled($net) [list $ty metal3]
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x0 + 0.7)}]
        rect metal3 $x0 [expr {$ty - 0.2}] $x1 [expr {$ty + 0.2}]
    }
}
foreach shield $shields {
    if {![dict exists $ties [lindex $shield 0]]} { error "shield lane at x [lindex $shield 0] crosses no vss track" }
}
dict for {net lane} $lanes {
    lassign $lane x y0 y1
    if {$net in $nearest || $net in {VB VG VG2 VM VM2 PBIAS} || [string match shield* $net]} { puts "lane: $net at x [format %.2f $x] from [format %.2f $y0] to [format %.2f $y1] um" }
    rect metal4 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1
}

# ports, in the schematic's order
set order {}
for {set k 0} {$k < 16} {incr k} { lappend order RWL$k }
for {set k 0} {$k < 16} {incr k} { lappend order WWL$k }
lappend order WBL WBLB PCH_N BE BE_N PBIAS REFP OUT VDD VSS
set index 0
foreach net $order {
    if {[info exists labelled($net)]} {
        set ty [lindex $labelled($net) 0]
        box values [um 0] [um [expr {$ty - 0.2}]] [um 0.3] [um [expr {$ty + 0.2}]]
        label $net e metal3
    } else {
        set x [lindex [dict get $lanes $net] 0]
        box values [um [expr {$x - 0.17}]] [um [expr {$height - 0.3}]] [um [expr {$x + 0.17}]] [um $height]
        label $net n metal4
    }
    port make [incr index]
}

puts "column: [format %.2f $pitch] um x [format %.2f $height] um, sense strip [format %.2f $strip_top] um"
file mkdir $out
cd $out
select top cell
writeall force
gds write lst_column.gds
quit -noprompt
