# Layout of mdac_cmff from the kit's PCells, written to build/layout (make layout)

set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off
snap internal

# wide devices are split into parallel fingers of at most this width (um)
set max_finger 5.0

# all coordinates below are internal units of 5 nm
proc iu {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# via cuts, painted once all metal of a cell is down
set cuts {}
proc cut {layer x y half} {
    global cuts
    lappend cuts [list $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]]
}
proc paint_cuts {} {
    global cuts
    foreach c $cuts { rect {*}$c }
    set cuts {}
}

# vias with their metal pads, centred on (x, y)
proc via1 {x y} {
    rect m1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    rect m2 [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}]
    cut via1 $x $y 26
}
proc via2 {x y} {
    rect m2 [expr {$x-28}] [expr {$y-38}] [expr {$x+28}] [expr {$y+38}]
    rect m3 [expr {$x-38}] [expr {$y-33}] [expr {$x+38}] [expr {$y+33}]
    cut via2 $x $y 28
}
proc via3 {x y} {
    rect m4 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
    rect m3 [expr {$x-42}] [expr {$y-32}] [expr {$x+42}] [expr {$y+32}]
    cut via3 $x $y 32
}

# PCell cache and geometry
array set gencache {}
proc gen {device params} {
    global gencache
    set key "$device $params"
    if {![info exists gencache($key)]} {
        # each cell is named by its sizes instead of the kit's hash
        set name [magic::gencell_makecell sky130::$device {*}$params]
        set unique [string map {. p} "[string range $device 14 end]_w[dict get $params w]_l[dict get $params l]"]
        cellname rename $name $unique
        set name $unique
        set gencache($key) [list $name [mag_geometry $name]]
    }
    return $gencache($key)
}

# rectangles of a freshly drawn PCell, read back from its .mag file
proc mag_geometry {name} {
    set edit [cellname list self]
    load $name
    save $name
    load $edit
    set fh [open $name.mag]
    set layer ""
    set geometry [dict create]
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend geometry $layer [list $a $b $c $d]
        }
    }
    close $fh
    return $geometry
}

proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        if {$a < $x1} {set x1 $a}
        if {$b < $y1} {set y1 $b}
        if {$c > $x2} {set x2 $c}
        if {$d > $y2} {set y2 $d}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc all_rects {geometry} {
    set rects {}
    dict for {layer list} $geometry {
        if {$layer in {checkpaint properties end}} continue
        lappend rects {*}$list
    }
    return $rects
}

# the guard ring is the outermost local interconnect of a PCell
proc ring_rects {geometry} {
    return [dict get $geometry locali]
}

# point transform for orientations 0 and 90 (clockwise), and 90h (90, then mirrored left to right)
proc xform {orient x y} {
    if {$orient eq "90"} { return [list $y [expr {-$x}]] }
    if {$orient eq "90h"} { return [list [expr {-$y}] [expr {-$x}]] }
    return [list $x $y]
}
proc xform_box {orient b} {
    lassign $b x1 y1 x2 y2
    lassign [xform $orient $x1 $y1] a c
    lassign [xform $orient $x2 $y2] e f
    return [list [expr {min($a,$e)}] [expr {min($c,$f)}] [expr {max($a,$e)}] [expr {max($c,$f)}]]
}

# ring tie at the ring's top-left (or top-right) corner: mcon, via1, metal2 pad
proc ring_tie {ring ox oy {side left}} {
    lassign $ring x1 y1 x2 y2
    set cx [expr {$side eq "left" ? $ox + $x1 + 17 : $ox + $x2 - 17}]
    set cy [expr {$oy + $y2 - 17}]
    rect m1 [expr {$cx-26}] [expr {$cy-36}] [expr {$cx+26}] [expr {$cy+96}]
    cut viali $cx $cy 17
    via1 $cx [expr {$cy+60}]
    return [list $cx [expr {$cy+60}]]
}

# Devices stand in rows, each with its own guard ring. Every terminal rises on a stub (metal2 for
# source, drain and ring, metal4 for gates and capacitor plates) into the channel above its row,
# where each net has a metal3 track as long as its pins need, and a net of several rows joins
# its tracks with a metal4 strap.
#
# Items of a row. Each proc places one item with its bounding box's lower-left corner at
# (x, y), and returns {width height pins}, a pin being {net x y layer}: a stub of that layer
# starts at (x, y) and rises to the channel.

# A mirror net gets a stub of its own on the far side of the drain, and the ring tie moves to the
# source side to make room for it. A flipped device is drawn mirrored left to right, its drain on
# the right.
proc place_mos {device w l d g s body x y {mirror ""} {flip 0}} {
    global max_finger mirror_reach
    set fingers [expr {int(ceil($w / $max_finger - 1e-9))}]
    set wf [expr {round(double($w) / $fingers * 200.0) / 200.0}]
    lassign [gen $device [list w $wf l $l nf 1 topc 0 botc 1]] name geometry
    lassign [bbox_of [all_rects $geometry]] bx1 by1 bx2 by2
    lassign [bbox_of [ring_rects $geometry]] rx1 ry1 rx2 ry2
    set sign [expr {$flip ? -1 : 1}]
    set ring [expr {$flip ? [list [expr {-$rx2}] $ry1 [expr {-$rx1}] $ry2] : [list $rx1 $ry1 $rx2 $ry2]}]
    set contacts [lsort -integer -index 1 [dict get $geometry viali]]
    set gate [lindex $contacts 0]
    set sd [lsort -integer -index 0 [lrange $contacts 1 end]]
    set pitch [expr {$bx2 - $bx1 + [iu 1.5]}]
    set pins {}
    for {set f 0} {$f < $fingers} {incr f} {
        set ox [expr {($flip ? $x + $bx2 : $x - $bx1) + $f * $pitch}]
        set oy [expr {$y - $by1}]
        box values $ox $oy $ox $oy
        getcell $name {*}[expr {$flip ? "h" : ""}] child 0 0 parent $ox $oy

        # gate: via1, via2 and via3 stepped down from the gate contact
        lassign $gate a b c e
        set gx [expr {$ox + $sign * ($a + $c) / 2}]
        set gy [expr {$oy + ($b + $e) / 2}]
        rect m1 [expr {$gx-36}] [expr {$gy-26}] [expr {$gx+36}] [expr {$gy+26}]
        via1 $gx $gy
        rect m2 [expr {$gx-28}] [expr {$gy-98}] [expr {$gx+28}] [expr {$gy+36}]
        via2 $gx [expr {$gy-60}]
        rect m3 [expr {$gx-42}] [expr {$gy-152}] [expr {$gx+42}] [expr {$gy-27}]
        via3 $gx [expr {$gy-120}]

        # drain and source: via1 at the top of each contact strip
        set strip_x {}
        foreach strip $sd net [list $d $s] {
            lassign $strip a b c e
            set cx [expr {$ox + $sign * ($a + $c) / 2}]
            set cy [expr {$oy + $e - 26}]
            rect m1 [expr {$cx-26}] [expr {$cy-36}] [expr {$cx+26}] [expr {$cy+36}]
            via1 $cx $cy
            lappend pins [list $net $cx $cy m2]
            lappend strip_x $cx
        }

        lappend pins [list $g $gx [expr {$gy-120}] m4]
        lassign $strip_x dx sx

        # Ring tie on the drain side, or on the source side when a mirror stub takes that place. The
        # mirror stub stands as close to the drain as the via pads allow and reaches lower than the
        # source's, to make up for the source's contacts, which couple to the drain as well.
        set side [expr {($mirror eq "") == !$flip ? "left" : "right"}]
        if {$mirror ne ""} {
            set mx [expr {$dx + ($sx > $dx ? -84 : 84)}]
            lappend pins [list $mirror $mx [expr {$cy - 36 - $mirror_reach}] m2]
        }
        lassign [ring_tie $ring $ox $oy $side] cx cy
        lappend pins [list $body $cx $cy m2]
    }
    set width [expr {$fingers * $pitch - [iu 1.5]}]
    return [list $width [expr {$by2 - $by1}] $pins]
}

# matched pair, fingers in ABBA order for a common centroid
proc place_pair {device w l first second x y {flip 0}} {
    global max_finger
    set each [expr {2 * int(ceil($w / $max_finger / 2.0 - 1e-9))}]
    set wf [expr {round(double($w) / $each * 200.0) / 200.0}]
    set fingers [expr {2 * $each}]
    set pins {}
    set x0 $x
    for {set f 0} {$f < $fingers} {incr f} {
        set terminals [expr {$f % 4 == 0 || $f % 4 == 3 ? $first : $second}]
        lassign [place_mos $device $wf $l {*}$terminals $x $y "" $flip] width height p
        lappend pins {*}$p
        set x [expr {$x + $width + [iu 1.5]}]
    }
    return [list [expr {$x - $x0 - [iu 1.5]}] $height $pins]
}

proc place_cap {w l top bottom x y {flip 0}} {
    lassign [gen sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] name geometry
    lassign [bbox_of [all_rects $geometry]] bx1 by1 bx2 by2
    set sign [expr {$flip ? -1 : 1}]
    set ox [expr {$flip ? $x + $bx2 : $x - $bx1}]
    set oy [expr {$y - $by1}]
    box values $ox $oy $ox $oy
    getcell $name {*}[expr {$flip ? "h" : ""}] child 0 0 parent $ox $oy
    lassign [lindex [dict get $geometry mimcapcontact] 0] a b c e
    set pins [list [list $top [expr {$ox + $sign * ($a + $c) / 2}] [expr {$oy + $e - 42}] m4]]
    lassign [lindex [dict get $geometry via3] 0] a b c e
    lappend pins [list $bottom [expr {$ox + $sign * ($a + $c) / 2}] [expr {$oy + $e - 42}] m4]
    return [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $pins]
}

# poly resistor, laid on its side
proc place_res {device l a b body x y {flip 0}} {
    lassign [gen $device [list w 0.35 l $l nx 1]] name geometry
    set orient [expr {$flip ? "90h" : "90"}]
    lassign [xform_box $orient [bbox_of [all_rects $geometry]]] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    box values $ox $oy $ox $oy
    getcell $name $orient child 0 0 parent $ox $oy
    set pins {}
    set ends [lsort -integer -index 1 [dict get $geometry viali]]
    foreach end $ends net [list $a $b] {
        lassign $end p q r t
        lassign [xform $orient [expr {($p + $r) / 2}] [expr {($q + $t) / 2}]] cx cy
        set cx [expr {$ox + $cx}]
        set cy [expr {$oy + $cy}]
        rect m1 [expr {$cx-36}] [expr {$cy-26}] [expr {$cx+36}] [expr {$cy+26}]
        via1 $cx $cy
        lappend pins [list $net $cx $cy m2]
    }
    set ring [xform_box $orient [bbox_of [ring_rects $geometry]]]
    lassign [ring_tie $ring $ox $oy [expr {$flip ? "right" : "left"}]] cx cy
    lappend pins [list $body $cx $cy m2]
    return [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $pins]
}

# The N half is drawn as the mirror image of the P half: its items stand in reverse order and are
# flipped left to right (their names carry a leading ~). The items listed here are flipped in the
# P half as well, so that the ZCD's two storage switches and capacitors face each other.
set flipped {XSBN XCCB}

proc mirrored {item} {
    if {[lindex $item 1] eq "space"} { return $item }
    lset item 0 ~[lindex $item 0]
    return $item
}

proc place_item {item x y} {
    global flipped
    set kind [lindex $item 1]
    set name [lindex $item 0]
    set flip [expr {([string trimleft $name ~] in $flipped) != [string match ~* $name]}]
    switch -glob -- $kind {
        pair { lassign $item name kind device w l first second; return [place_pair sky130_fd_pr__$device $w $l $first $second $x $y $flip] }
        *fet* {
            lassign $item name device w l d g s b mirror
            return [place_mos sky130_fd_pr__$device $w $l $d $g $s $b $x $y $mirror $flip]
        }
        cap { lassign $item name kind w l top bottom; return [place_cap $w $l $top $bottom $x $y $flip] }
        res* { lassign $item name device l a b body; return [place_res sky130_fd_pr__$device $l $a $b $body $x $y $flip] }
        space { return [list [lindex $item 2] 0 {}] }
        default { error "unknown item $item" }
    }
}

# height of an item, so a row can align its items' tops
proc item_height {item} {
    global max_finger
    set kind [lindex $item 1]
    switch -glob -- $kind {
        pair - *fet* {
            if {$kind eq "pair"} {
                lassign $item name kind device w l
                set fingers [expr {2 * int(ceil($w / $max_finger / 2.0 - 1e-9))}]
            } else {
                lassign $item name device w l
                set fingers [expr {int(ceil($w / $max_finger - 1e-9))}]
            }
            set wf [expr {round(double($w) / $fingers * 200.0) / 200.0}]
            lassign [gen sky130_fd_pr__$device [list w $wf l $l nf 1 topc 0 botc 1]] name geometry
            lassign [bbox_of [all_rects $geometry]] x1 y1 x2 y2
            return [expr {$y2 - $y1}]
        }
        cap {
            lassign $item name kind w l
            lassign [gen sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] name geometry
            lassign [bbox_of [all_rects $geometry]] x1 y1 x2 y2
            return [expr {$y2 - $y1}]
        }
        res* {
            lassign $item name device l
            lassign [gen sky130_fd_pr__$device [list w 0.35 l $l nx 1]] name geometry
            lassign [bbox_of [all_rects $geometry]] x1 y1 x2 y2
            return [expr {$x2 - $x1}]
        }
        space { return 0 }
    }
    error "unknown item $item"
}

# Routing channel above a row. Nets whose spans do not overlap share a track, packed from the
# row upwards. A sensitive net keeps free tracks on both sides wherever it overlaps another net,
# and a clock has no clock or signal beside it, only a supply. Beside a clock track the ZCD's bias
# line picked up 40 fF from PHSE, and complementary phases side by side coupled 85 to 100 fF.
set track_pitch 160
set sensitive {XP XN YP YN IZCD IRAMP O1A O1B G2A G2B S2 D2A T REF}
set clock_nets {PHS PHT PHSE PHSEB PHSD PHSDB PHTE PHTB}
set supplies {VSS VDD VCM}

# the ZCD's nodes whose load sets its loop delay, packed first so their stubs stay short
set loop_nets {O1A O1B S2 D2A T}

# The ZCD's second-stage gates float on their storage capacitors after the auto-zero, so any
# wiring capacitance that differs between them turns a step on another net into offset. Each
# pair is drawn on two adjacent tracks of one length between two VSS shield tracks, and the stubs
# of both nets rise to the upper track, so every stub or strap that meets one of them meets the
# other the same way.
set pairs {{G2A G2B}}

# shield overhang at each end of a pair, and how far a mirror stub reaches below the source's
set shield_reach 120
set mirror_reach 150

# an inner net of a half's block is named half.block.net; a shield track is named shield:net
proc leaf {net} {
    if {[string match shield:* $net]} { return VSS }
    return [lindex [split $net .] end]
}

# A net of the N half and its counterpart in the P half. Tracks and straps are placed in an order
# that does not change under the mirror, so the N half's wiring mirrors the P half's.
set axis 0
set centre_reach 0
set mirror_pairs {XN XP YN YP SPN SPP SNN SNP BAN BAP BBN BBP WN WP VOUTN VOUTP}

proc counterpart {net} {
    global mirror_pairs
    if {[string match n.* $net]} { return p.[string range $net 2 end] }
    if {[string match p.* $net]} { return n.[string range $net 2 end] }
    set i [lsearch -exact $mirror_pairs $net]
    if {$i < 0} { return $net }
    return [lindex $mirror_pairs [expr {$i ^ 1}]]
}

proc on_n_side {net} {
    global mirror_pairs
    if {[string match n.* $net]} { return 1 }
    set i [lsearch -exact $mirror_pairs $net]
    return [expr {$i >= 0 && $i % 2 == 0}]
}

# the name in the P half, which sorts a net next to its counterpart
proc canonical {net} {
    return [expr {[on_n_side $net] ? [counterpart $net] : $net}]
}

# a net with no counterpart and pins on both sides of the axis
proc shared_net {net xs} {
    global axis
    set xs [lsort -integer $xs]
    return [expr {[counterpart $net] eq $net && [lindex $xs 0] < $axis && [lindex $xs end] > $axis}]
}

# A net of one half keeps its strap, and so its tracks, on its own side of the axis, where its
# counterpart cannot meet it.
proc own_side {net x1 x2} {
    global axis
    if {[counterpart $net] eq $net} { return [list $x1 $x2] }
    if {[on_n_side $net]} { return [list $x1 [expr {min($x2, int($axis) - 150)}]] }
    return [list [expr {max($x1, int($axis) + 150)}] $x2]
}

# outermost spans first, a net of the N half right after its counterpart
proc mirror_order {a b} {
    global axis
    lassign $a na a1 a2
    lassign $b nb b1 b2
    set da [expr {max(abs($a1 - $axis), abs($a2 - $axis))}]
    set db [expr {max(abs($b1 - $axis), abs($b2 - $axis))}]
    if {$da != $db} { return [expr {$da > $db ? -1 : 1}] }
    set order [string compare [canonical $na] [canonical $nb]]
    if {$order} { return $order }
    return [expr {[on_n_side $na] - [on_n_side $nb]}]
}

# The trip reference steps when the auto-zero ends, so it keeps three free tracks from the ZCD's
# second-stage nodes.
set apart {{REF S2} {REF D2A} {REF T}}

# least track distance between two nets that overlap
proc track_gap {a b} {
    global apart
    set pair [list [leaf $a] [leaf $b]]
    if {$pair in $apart || [lreverse $pair] in $apart} { return 4 }
    if {[neighbours_clash $a $b]} { return 2 }
    return 1
}

proc neighbours_clash {a b} {
    global sensitive clock_nets supplies
    set a [leaf $a]
    set b [leaf $b]
    if {$a in $sensitive || $b in $sensitive} { return 1 }
    if {$a in $clock_nets} { return [expr {$b ni $supplies}] }
    if {$b in $clock_nets} { return [expr {$a ni $supplies}] }
    return 0
}

# spans {net x1 x2} to tracks; returns {net -> track}, the track count and {net -> extent} of
# the nets drawn to a given extent instead of their pins' (matched pairs and their shields)
proc pack_tracks {spans} {
    global sensitive loop_nets pairs shield_reach
    set used {}
    set assign [dict create]
    set extent [dict create]
    set count 0

    # matched pairs first, on the lowest free tracks
    set spans_of [dict create]
    foreach span $spans { dict set spans_of [lindex $span 0] [lrange $span 1 2] }
    set paired {}
    foreach pair $pairs {
        dict for {net span} $spans_of {
            if {[leaf $net] ne [lindex $pair 0]} continue
            set prefix [string range $net 0 end-[string length [lindex $pair 0]]]
            set nets [lmap member $pair {string cat $prefix $member}]
            if {![dict exists $spans_of [lindex $nets 1]]} continue
            lassign $span x1 x2
            lassign [dict get $spans_of [lindex $nets 1]] b1 b2
            set x1 [expr {min($x1, $b1)}]
            set x2 [expr {max($x2, $b2)}]
            set s1 [expr {$x1 - $shield_reach}]
            set s2 [expr {$x2 + $shield_reach}]
            set block [list shield:[lindex $nets 0] {*}$nets shield:[lindex $nets 1]]
            for {set t 0} {1} {incr t} {
                set free 1
                foreach other $used {
                    lassign $other ot onet ox1 ox2
                    if {$ox1 > $s2 + 80 || $s1 > $ox2 + 80} continue
                    if {$ot >= $t && $ot < $t + [llength $block]} { set free 0; break }
                }
                if {$free} break
            }
            foreach member $block {
                set span [expr {[string match shield:* $member] ? [list $s1 $s2] : [list $x1 $x2]}]
                lappend used [list $t $member {*}$span]
                dict set assign $member $t
                dict set extent $member $span
                incr t
            }
            set count [expr {max($count, $t)}]
            lappend paired {*}$nets
        }
    }

    # then the ZCD's loop-delay nodes, the other sensitive nets and the rest
    set loop {}
    set first {}
    set rest {}
    foreach span $spans {
        set net [leaf [lindex $span 0]]
        if {[lindex $span 0] in $paired} continue
        if {$net in $loop_nets} {
            lappend loop $span
        } elseif {$net in $sensitive} {
            lappend first $span
        } else {
            lappend rest $span
        }
    }
    foreach span [concat {*}[lmap group [list $loop $first $rest] {lsort -command mirror_order $group}]] {
        lassign $span net x1 x2
        for {set t 0} {1} {incr t} {
            set free 1
            foreach other $used {
                lassign $other ot onet ox1 ox2
                if {$ox1 > $x2 + 80 || $x1 > $ox2 + 80} continue
                if {abs($ot - $t) < [track_gap $net $onet]} { set free 0; break }
            }
            if {$free} break
        }
        lappend used [list $t $net $x1 $x2]
        dict set assign $net $t
        set count [expr {max($count, $t + 1)}]
    }
    return [list $assign $count $extent]
}

# each net's span along a row
proc row_spans {pins} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x - 60)}] [expr {max($x2, $x + 60)}]]
        } else {
            dict set spans $net [list [expr {$x - 60}] [expr {$x + 60}]]
        }
    }
    return [lmap {net span} $spans {list $net {*}$span}]
}

proc channel {pins y0 strap_x assign extent} {
    global track_pitch pairs

    # stubs of different nets on one layer must clear each other
    set sorted [lsort -integer -index 1 $pins]
    for {set i 0} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted $i] n1 x1 - l1
        for {set j [expr {$i+1}]} {$j < [llength $sorted]} {incr j} {
            lassign [lindex $sorted $j] n2 x2 - l2
            if {$x2 - $x1 >= 150} break
            if {$l1 ne $l2} continue
            set need [expr {$l1 eq "m2" ? 84 : 150}]
            if {$x2 - $x1 < $need && ($n1 ne $n2 || $x2 != $x1)} {
                error "stubs too close: $n1 and $n2 at $x1 and $x2 on $l1"
            }
        }
    }

    # stubs of a matched pair all rise to its upper track
    set rise [dict create]
    foreach pair $pairs {
        dict for {net t} $assign {
            if {[leaf $net] ne [lindex $pair 0]} continue
            set prefix [string range $net 0 end-[string length [lindex $pair 0]]]
            set nets [lmap member $pair {string cat $prefix $member}]
            set top [tcl::mathfunc::max {*}[lmap member $nets {dict get $assign $member}]]
            foreach member $nets { dict set rise $member [expr {$y0 + 128 + $top * $track_pitch}] }
        }
    }

    # a shield track is tied down by every VSS stub under it
    dict for {net span} $extent {
        if {![string match shield:* $net]} continue
        lassign $span s1 s2
        set ties 0
        foreach pin $pins {
            lassign $pin n x py layer
            if {$n ne "VSS" || $layer ne "m2" || $x < $s1 + 60 || $x > $s2 - 60} continue
            lappend pins [list $net $x $py $layer]
            incr ties
        }
        if {!$ties} { error "no VSS stub under $net" }
    }

    set tracks {}
    dict for {net t} $assign {
        set y [expr {$y0 + 128 + $t * $track_pitch}]
        set top [expr {[dict exists $rise $net] ? [dict get $rise $net] : $y}]
        set xs {}
        foreach pin $pins {
            lassign $pin n x py layer
            if {$n ne $net} continue
            lappend xs $x
            if {$layer eq "m2"} {
                rect m2 [expr {$x-26}] $py [expr {$x+26}] [expr {$top+38}]
                via2 $x $y
            } else {
                rect m4 [expr {$x-42}] $py [expr {$x+42}] [expr {$top+42}]
                via3 $x $y
            }
        }
        if {[dict exists $strap_x $net]} { lappend xs {*}[dict get $strap_x $net] }
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] x1 x2
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 60}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 60}]
        }
        rect m3 $x1 [expr {$y-48}] $x2 [expr {$y+48}]
        lappend tracks [list $net $y $x1]
    }
    return $tracks
}

proc item_nets {item} {
    set kind [lindex $item 1]
    switch -glob -- $kind {
        pair { return [concat [lindex $item 5] [lindex $item 6]] }
        space { return {} }
        cap { return [lrange $item 4 5] }
        *fet* { return [lrange $item 4 8] }
        res* { return [lrange $item 3 5] }
    }
    error "unknown item $item"
}

# Builds the cell from rows of items, bottom row first, each row followed by its routing channel,
# and labels the ports. A net of several rows rises on a metal4 strap placed among its own pins,
# or on two mirrored straps if both halves share it, clear of every gate stub and capacitor it
# crosses. Returns {width height}.
proc build_cell {cell rows ports} {
    global track_pitch cuts pairs axis centre_reach
    set paired [concat {*}$pairs]
    set gap [iu 1.5]

    # pin positions first, from a scratch cell, for each net's extent over all rows
    load scratch_$cell
    set pin_xs [dict create]
    foreach row $rows {
        set x 0
        foreach item $row {
            lassign [place_item $item $x 0] width height pins
            foreach pin $pins { dict lappend pin_xs [lindex $pin 0] [lindex $pin 1] }
            set x [expr {$x + $width + $gap}]
        }
    }
    set cuts {}
    load $cell
    cellname delete scratch_$cell

    set rows_of [dict create]
    foreach row $rows {
        set seen {}
        foreach item $row {
            foreach net [item_nets $item] {
                if {$net ni $seen} { lappend seen $net; dict incr rows_of $net }
            }
        }
    }
    # a strap may stand up to 3 um beyond its net's outermost pins
    set strap_room 600
    set strapped {}
    dict for {net n} $rows_of {
        if {$n > 1} { lappend strapped $net }
    }

    # rows, each followed by its channel
    set y 0
    set right 0
    set row_pins {}
    set row_spans {}
    set row_obstacles {}
    set channel_y {}
    set assigns {}
    set extents {}
    foreach row $rows {
        set x 0
        set top 0
        foreach item $row { set top [expr {max($top, [item_height $item])}] }
        set pins {}
        set obstacles {}
        foreach item $row {
            set lift [expr {$top - [item_height $item]}]
            lassign [place_item $item $x [expr {$y + $lift}]] width height p
            lappend pins {*}$p
            if {[lindex $item 1] eq "cap"} {
                set held 0
                foreach net [item_nets $item] { if {[leaf $net] in $paired} { set held 1 } }
                lappend obstacles [list $x [expr {$x + $width}] $held]
            }
            set x [expr {$x + $width + $gap}]
        }
        set right [expr {max($right, $x - $gap)}]
        lappend row_pins $pins
        lappend row_obstacles $obstacles
        set y0 $y
        # capacitor plates keep 1.2 um from unrelated metal3
        set y [expr {$y + $top + 260}]
        lappend channel_y $y
        set spans {}
        foreach span [row_spans $pins] {
            lassign $span net x1 x2
            if {$net in $strapped} {
                set xs [dict get $pin_xs $net]
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - $strap_room - 60}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + $strap_room + 60}]
                lassign [own_side $net $x1 $x2] x1 x2
            }
            lappend spans [list $net $x1 $x2]
        }
        lassign [pack_tracks $spans] assign count extent
        lappend assigns $assign
        lappend extents $extent
        set y [expr {$y + 128 + max($count - 1, 0) * $track_pitch + 48 + 120 + 200}]
        lappend row_spans [list $y0 $y]
    }
    set height $y

    # Straps, the kick nodes first, then the nets of one half, then those both halves share, and
    # among them the nets with most pins first, each net of the N half right after its counterpart.
    # The kick node KN drives Y through Ck, and a strap of KN beside Y's added 3.5 fF to Y in one
    # half only, which made that half's kick 10 mV larger.
    set strap_x [dict create]
    set straps {}
    set order [lsort -command {apply {{a b} {
        upvar pin_xs p
        set shared [expr {[shared_net $a [dict get $p $a]] - [shared_net $b [dict get $p $b]]}]
        if {$shared} { return $shared }
        set count [expr {[llength [dict get $p $b]] - [llength [dict get $p $a]]}]
        if {$count} { return $count }
        set order [string compare [canonical $a] [canonical $b]]
        if {$order} { return $order }
        return [expr {[on_n_side $a] - [on_n_side $b]}]
    }}} $strapped]
    set first [lsearch -all -inline -glob $order *.KN]
    set order [concat $first [lsearch -all -inline -not -glob $order *.KN]]
    # A net shared by both halves gets two straps, mirror images of each other, as near the centre
    # column as they fit, so its tracks grow no longer than its pins need. They stay out of the
    # centre column, where they would pass between the array's units beside X and Y.
    foreach net $order {
        set tys {}
        foreach y0 $channel_y assign $assigns {
            if {[dict exists $assign $net]} { lappend tys [expr {$y0 + 128 + [dict get $assign $net] * $track_pitch}] }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$tys] - 42}]
        set y2 [expr {[tcl::mathfunc::max {*}$tys] + 42}]
        set xs [lsort -integer [dict get $pin_xs $net]]
        set shared [shared_net $net $xs]
        # the N half searches in mirror image
        set flip [on_n_side $net]
        set middle [lindex $xs [expr {$flip ? ([llength $xs] - 1) / 2 : [llength $xs] / 2}]]
        if {$shared} { set middle [expr {int($axis + $centre_reach)}] }
        set found ""
        lassign [own_side $net [expr {[lindex $xs 0] - $strap_room}] [expr {[lindex $xs end] + $strap_room}]] lo hi
        foreach {wide keep} {1 800 0 800 0 400} {
            if {$found ne ""} break
            for {set d 0} {$found eq "" && ($middle - $d >= $lo || $middle + $d <= $hi)} {incr d 10} {
                foreach sx [list [expr {$middle - ($flip ? -$d : $d)}] [expr {$middle + ($flip ? -$d : $d)}]] {
                    if {$sx < $lo || $sx > $hi || ($shared && $sx < $axis + $centre_reach)} continue
                    set places [expr {$shared ? [list $sx [expr {int(round(2 * $axis - $sx))}]] : [list $sx]}]
                    set free 1
                    foreach place $places {
                        if {![strap_free $net $place $y1 $y2 $row_spans $row_pins $row_obstacles $straps $wide $keep]} { set free 0 }
                    }
                    if {$free} {
                        set found $places
                        if {!$wide} { puts "$cell: strap of $net without the 2 um clearance" }
                        if {$keep < 800} { puts "$cell: strap of $net within 4 um of a matched pair" }
                        break
                    }
                }
            }
        }
        if {$found eq ""} { error "$cell: no place for the strap of $net" }
        foreach place $found { lappend straps [list $place $y1 $y2 $net] }
        dict set strap_x $net $found
    }

    # channels, then straps
    set spans [dict create]
    set label_at [dict create]
    foreach pins $row_pins y0 $channel_y assign $assigns extent $extents {
        foreach track [channel $pins $y0 $strap_x $assign $extent] {
            lassign $track net ty tx
            if {![dict exists $label_at $net]} { dict set label_at $net [list $tx $ty metal3] }
            if {![dict exists $strap_x $net]} continue
            foreach sx [dict get $strap_x $net] { via3 $sx $ty }
            dict lappend spans $net $ty
        }
    }
    dict for {net places} $strap_x {
        set ys [dict get $spans $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 42}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 42}]
        foreach sx $places { rect m4 [expr {$sx-42}] $y1 [expr {$sx+42}] $y2 }
        dict set label_at $net [list [lindex $places 0] [expr {$y1 + 42}] metal4]
    }
    paint_cuts

    # port labels, in the order of the subcircuit's ports
    foreach net $ports {
        if {![dict exists $label_at $net]} { error "$cell: port $net has no metal" }
        lassign [dict get $label_at $net] lx ly layer
        box values [expr {$lx-30}] [expr {$ly-30}] [expr {$lx+30}] [expr {$ly+30}]
        label $net c $layer
        port make
    }
    return [list $right $height]
}

# a strap must clear the metal4 of other nets in every row and channel it crosses, and it keeps
# 4 um from the stubs and capacitors of a matched pair
proc strap_free {net sx y1 y2 row_spans row_pins row_obstacles straps wide keep} {
    global pairs
    set paired [concat {*}$pairs]
    foreach span $row_spans pins $row_pins obstacles $row_obstacles {
        lassign $span yb yt
        if {$yt < $y1 || $yb > $y2} continue
        foreach pin $pins {
            lassign $pin n px - layer
            # DRC sees no nets, so a stub of its own net must meet the strap or clear it too
            if {$layer eq "m4" && abs($px - $sx) < 150 && ($n ne $net || $px != $sx)} { return 0 }
            if {[leaf $n] in $paired && $n ne $net && abs($px - $sx) < $keep} { return 0 }
        }
        foreach obstacle $obstacles {
            lassign $obstacle a b held
            set margin [expr {$held ? $keep : 110}]
            if {$sx + $margin > $a && $sx - $margin < $b} { return 0 }
        }
    }
    # where it can, a strap of a sensitive net or a clock keeps 2 um from other straps
    foreach strap $straps {
        lassign $strap ox oy1 oy2 other
        set need [expr {$wide && [neighbours_clash $net $other] ? 400 : 150}]
        if {$oy2 + 70 > $y1 && $oy1 - 70 < $y2 && abs($ox - $sx) < $need} { return 0 }
    }
    return 1
}

# width of a row of items, measured in a scratch cell
proc row_width {items} {
    global cuts
    set gap [iu 1.5]
    load scratch_measure
    set x 0
    foreach item $items {
        lassign [place_item $item $x 0] width
        set x [expr {$x + $width + $gap}]
    }
    set cuts {}
    load mdac_cmff
    cellname delete scratch_measure
    return [expr {max(0, $x - $gap)}]
}

# ---------------------------------------------------------------------------
# Netlists. One line a device: name, kit device, w, l, then drain gate source bulk, and for the
# ZCD's storage switches the net of a mirror stub. A matched pair: names, pair, kit device, w and
# l of each, then the terminals of each. Capacitors: name, cap, w, l, top plate, bottom plate.
# Resistors: name, kit device, l, ends, body.

set zcd {
    {XM1A/XM1B pair nfet_01v8_lvt 9 0.3 {O1A INP TAIL1 VSS} {O1B INN TAIL1 VSS}}
    {XMT1 nfet_01v8 12 1 TAIL1 VBN VSS VSS}
    {XM2A pfet_01v8_lvt 1.2 0.5 O1A O1A VDD VDD}
    {XM2B pfet_01v8_lvt 1.2 0.5 O1B O1B VDD VDD}
    {XCCA cap 4.35 4.35 O1A G2A}
    {XCCB cap 4.35 4.35 O1B G2B}
    {XSAN nfet_01v8_lvt 1 0.15 G2A AZ REF VSS VSS}
    {XSBN nfet_01v8_lvt 1 0.15 G2B AZ S2 VSS REF}
    break
    {XM3A/XM3B pair nfet_01v8_lvt 4 0.18 {D2A G2A TAIL2 VSS} {S2 G2B TAIL2 VSS}}
    {XMT2 nfet_01v8 15 1 TAIL2 VBN VSS VSS}
    {XM4A pfet_01v8_lvt 1.5 0.35 D2A D2A VDD VDD}
    {XM4B pfet_01v8_lvt 1.5 0.35 S2 D2A VDD VDD}
    break
    {XM5H pfet_01v8 1 0.15 HP VSS VDD VDD}
    {XM5P pfet_01v8_lvt 1 0.42 T S2 HP VDD}
    {XM5N nfet_01v8 0.42 0.42 T S2 NF VSS}
    {XM5F nfet_01v8 1 0.15 NF AZB VSS VSS}
    {XM8N nfet_01v8 1.5 0.15 ZB T VSS VSS}
    {XM8P pfet_01v8 1.5 0.15 ZB T VDD VDD}
    {XM6N nfet_01v8 0.65 0.15 Z ZB VSS VSS}
    {XM6P pfet_01v8 1.3 0.15 Z ZB VDD VDD}
    break
    {XM7H pfet_01v8 1 0.15 RP VSS VDD VDD}
    {XM7P pfet_01v8_lvt 1 0.42 REF REF RP VDD}
    {XM7N nfet_01v8 0.42 0.42 REF REF RN VSS}
    {XM7F nfet_01v8 1 0.15 RN AZ VSS VSS}
    {XM9N nfet_01v8 0.42 0.15 AZB AZ VSS VSS}
    {XM9P pfet_01v8 0.84 0.15 AZB AZ VDD VDD}
}

set csrc {
    {XMB pfet_01v8 0.84 0.5 VCAS VCAS VDD VDD}
    {XMBN nfet_01v8 4 1 VCAS VBN VSS VSS}
    {XM2C pfet_01v8 24 0.5 OUT CG1 A1 VDD}
    {XM2F pfet_01v8 16 0.5 OUT CG2 A2 VDD}
    {XST3 pfet_01v8 2 0.15 A2 TB3 T3 VDD}
    {XST2 pfet_01v8 2 0.15 A2 TB2 T2 VDD}
    {XST1 pfet_01v8 2 0.15 A2 TB1 T1 VDD}
    {XST0 pfet_01v8 2 0.15 A2 TB0 T0 VDD}
    {XIT3N nfet_01v8 0.42 0.15 TB3 TRIM3 VSS VSS}
    {XIT3P pfet_01v8 0.42 0.15 TB3 TRIM3 VDD VDD}
    {XIT2N nfet_01v8 0.42 0.15 TB2 TRIM2 VSS VSS}
    {XIT2P pfet_01v8 0.42 0.15 TB2 TRIM2 VDD VDD}
    {XIT1N nfet_01v8 0.42 0.15 TB1 TRIM1 VSS VSS}
    {XIT1P pfet_01v8 0.42 0.15 TB1 TRIM1 VDD VDD}
    {XIT0N nfet_01v8 0.42 0.15 TB0 TRIM0 VSS VSS}
    {XIT0P pfet_01v8 0.42 0.15 TB0 TRIM0 VDD VDD}
    break
    {XM1C pfet_01v8_lvt 145 1 A1 VBP VDD VDD}
    break
    {XM1F pfet_01v8_lvt 30 1 A2 VBP VDD VDD}
    {XM1T3 pfet_01v8_lvt 20 1 T3 VBP VDD VDD}
    {XM1T2 pfet_01v8_lvt 10 1 T2 VBP VDD VDD}
    {XM1T1 pfet_01v8_lvt 5 1 T1 VBP VDD VDD}
    {XM1T0 pfet_01v8_lvt 2.5 1 T0 VBP VDD VDD}
    {XCB cap 22.2 22.2 VCAS VDD}
}

set phase_ctl {
    {XIAN nfet_01v8 0.42 0.15 DA PHT VSS VSS}
    {XIAP pfet_01v8 0.84 0.15 DA PHT VDD VDD}
    {XIBN nfet_01v8 0.42 0.15 PHTD DR VSS VSS}
    {XIBP pfet_01v8 0.84 0.15 PHTD DR VDD VDD}
    {XICN nfet_01v8 1 0.15 PRE PHTD VSS VSS}
    {XICP pfet_01v8 2 0.15 PRE PHTD VDD VDD}
    {XIDN nfet_01v8 0.42 0.15 PREB PRE VSS VSS}
    {XIDP pfet_01v8 0.84 0.15 PREB PRE VDD VDD}
    {XK1NA nfet_01v8 0.42 0.15 KICK PRE VSS VSS}
    {XK1NB nfet_01v8 0.42 0.15 KICK KICKB VSS VSS}
    {XK1PA pfet_01v8 3 0.15 KP1 PRE VDD VDD}
    {XK1PB pfet_01v8 3 0.15 KICK KICKB KP1 VDD}
    {XK2NA nfet_01v8 2 0.15 KICKB Z KN1 VSS}
    {XK2NR nfet_01v8 2 0.15 KN1 RDY VSS VSS}
    {XK2PR pfet_01v8 1.26 0.15 KP2 RDY VDD VDD}
    {XR1NA nfet_01v8 0.42 0.15 RDY PRE VSS VSS}
    {XR1NB nfet_01v8 0.42 0.15 RDY RDYB VSS VSS}
    {XR1PA pfet_01v8 1.26 0.15 RP1 PRE VDD VDD}
    {XR1PB pfet_01v8 1.26 0.15 RDY RDYB RP1 VDD}
    {XR2NA nfet_01v8 0.42 0.15 RDYB ZB VSS VSS}
    {XR2NB nfet_01v8 0.42 0.15 RDYB RDY VSS VSS}
    {XR2PA pfet_01v8 1.26 0.15 RP2 ZB VDD VDD}
    {XR2PB pfet_01v8 1.26 0.15 RDYB RDY RP2 VDD}
    {XK2NB nfet_01v8 0.42 0.15 KICKB KICK VSS VSS}
    {XK2PA pfet_01v8 1.26 0.15 KP2 Z VDD VDD}
    {XK2PB pfet_01v8 1.26 0.15 KICKB KICK KP2 VDD}
    {XKIN nfet_01v8 0.42 0.15 KICKN KICK VSS VSS}
    {XKIP pfet_01v8 0.84 0.15 KICKN KICK VDD VDD}
    {XRD res_high_po_0p35 32 DA DR VSS}
    break
    {XE1NA nfet_01v8 0.42 0.15 EN1 PRE VSS VSS}
    {XE1NB nfet_01v8 0.42 0.15 EN1 Z VSS VSS}
    {XE1NC nfet_01v8 0.42 0.15 EN1 KICK VSS VSS}
    {XE1PA pfet_01v8 1.26 0.15 E1P1 PRE VDD VDD}
    {XE1PB pfet_01v8 1.26 0.15 E1P2 Z E1P1 VDD}
    {XE1PC pfet_01v8 1.26 0.15 EN1 KICK E1P2 VDD}
    {XE2NA nfet_01v8 0.42 0.15 EN2 KICKN VSS VSS}
    {XE2NB nfet_01v8 0.42 0.15 EN2 Z VSS VSS}
    {XE2NC nfet_01v8 0.42 0.15 EN2 DONE VSS VSS}
    {XE2PA pfet_01v8 1.26 0.15 E2P1 KICKN VDD VDD}
    {XE2PB pfet_01v8 1.26 0.15 E2P2 Z E2P1 VDD}
    {XE2PC pfet_01v8 1.26 0.15 EN2 DONE E2P2 VDD}
    {XA1NA nfet_01v8 0.42 0.15 ARM PRE VSS VSS}
    {XA1NB nfet_01v8 0.42 0.15 ARM ARMB VSS VSS}
    {XA1PA pfet_01v8 1.26 0.15 AP1 PRE VDD VDD}
    {XA1PB pfet_01v8 1.26 0.15 ARM ARMB AP1 VDD}
    {XA2NA nfet_01v8 0.42 0.15 ARMB EN2 VSS VSS}
    {XA2NB nfet_01v8 0.42 0.15 ARMB ARM VSS VSS}
    {XA2PA pfet_01v8 1.26 0.15 AP2 EN2 VDD VDD}
    {XA2PB pfet_01v8 1.26 0.15 ARMB ARM AP2 VDD}
    {XCD cap 4.85 4.85 DR VSS}
    break
    {XG1PZ pfet_01v8 3 0.15 CG1 ZB VDD VDD}
    {XG1NZ nfet_01v8 1.5 0.15 CG1 ZB G1N1 VSS}
    {XG2PZ pfet_01v8 3 0.15 CG2 ZB VDD VDD}
    {XG2NZ nfet_01v8_lvt 1 0.15 CG2 ZB G2N1 VSS}
    {XSDNA nfet_01v8 0.42 0.15 SD ZB VSS VSS}
    {XSDPA pfet_01v8 1.26 0.15 SDP ZB VDD VDD}
    {XSDNB nfet_01v8 0.42 0.15 SD ARMB VSS VSS}
    {XSDPB pfet_01v8 1.26 0.15 SD ARMB SDP VDD}
    {XD1NA nfet_01v8 0.42 0.15 DONE PRE VSS VSS}
    {XD1NB nfet_01v8 0.42 0.15 DONE DONEB VSS VSS}
    {XD1PA pfet_01v8 1.26 0.15 DP1 PRE VDD VDD}
    {XD1PB pfet_01v8 1.26 0.15 DONE DONEB DP1 VDD}
    {XD2NA nfet_01v8 0.42 0.15 DONEB SD VSS VSS}
    {XD2NB nfet_01v8 0.42 0.15 DONEB DONE VSS VSS}
    {XD2PA pfet_01v8 1.26 0.15 DP2 SD VDD VDD}
    {XD2PB pfet_01v8 1.26 0.15 DONEB DONE DP2 VDD}
    {XG1PP pfet_01v8 0.84 0.15 CG1 PREB VDD VDD}
    {XG1PK pfet_01v8 0.84 0.15 CG1 KICKB VDD VDD}
    {XG1NP nfet_01v8 1.5 0.15 G1N1 PREB G1N2 VSS}
    {XG1NK nfet_01v8 1.5 0.15 G1N2 KICKB VSS VSS}
    {XG2PK pfet_01v8 0.84 0.15 CG2 KICK VDD VDD}
    {XG2PD pfet_01v8 0.84 0.15 CG2 DONEB VDD VDD}
    {XG2NK nfet_01v8_lvt 1 0.15 G2N1 KICK G2N2 VSS}
    {XG2ND nfet_01v8_lvt 1 0.15 G2N2 DONEB VCAS VSS}
}

# cmff without its Cs units, which sit in the capacitor array
set cmff {
    {XSYN nfet_03v3_nvt 10 0.5 Y PHSE VCM VSS}
    {XCB cap 5.9 5.9 Y VCM}
    {XCK cap 3.79 3.79 Y KN}
    {XSPIN nfet_01v8_lvt 4 0.15 SP PHSD VINP VSS}
    {XSPIP pfet_01v8_lvt 8 0.35 SP PHSDB VINP VDD}
    {XSNIN nfet_01v8_lvt 4 0.15 SN PHSD VINN VSS}
    {XSNIP pfet_01v8_lvt 8 0.35 SN PHSDB VINN VDD}
    {XSPTN nfet_01v8_lvt 1 0.15 SP PHT VCM VSS}
    {XSPTP pfet_01v8_lvt 2 0.35 SP PHTB VCM VDD}
    {XSNTN nfet_01v8_lvt 1 0.15 SN PHT VCM VSS}
    {XSNTP pfet_01v8_lvt 2 0.35 SN PHTB VCM VDD}
    break
    {XKLNA nfet_01v8 0.42 0.15 KL PHTB VSS VSS}
    {XKLNB nfet_01v8 1 0.15 KL KICK VSS VSS}
    {XKLPA pfet_01v8 1.26 0.15 KLP PHTB VDD VDD}
    {XKLPB pfet_01v8 1.26 0.15 KL KICK KLP VDD}
    {XKBN nfet_01v8 0.84 0.15 KLB KL VSS VSS}
    {XKBP pfet_01v8 1.68 0.15 KLB KL VDD VDD}
    {XSKL nfet_01v8 2 0.15 KN KL VSS VSS}
    {XSKHN nfet_01v8_lvt 3 0.15 KN KLB VCM VSS}
    {XSKHP pfet_01v8_lvt 6 0.35 KN KL VCM VDD}
}

set zcd_ports {VDD VSS INP INN VCM VBN AZ Z ZB}
set cmff_ports {VDD VSS VINP VINN VCM PHSE PHSD PHSDB PHT PHTB KICK Y SP SN}
set csrc_ports {VDD VSS VBP VBN CG1 CG2 TRIM3 TRIM2 TRIM1 TRIM0 VCAS OUT}
set ctl_ports {VDD VSS VCAS PHT Z ZB PRE KICK KICKB EN1 EN2 CG1 CG2}
set half_ports {VDD VSS VIN VINP VINN VCM VRU VRD PHSE PHSD PHSDB PHTE PHTB CU CUB CM CMB CD CDB IZCD IRAMP T3 T2 T1 T0 X Y SP SN BA BB W OUT}

# input, DAC, transfer and reset switches of one half; VRU and VRD are the references that the
# up and down decisions select (VREFP and VREFN in the P half, swapped in the N half)
set switches {
    {XSAIN nfet_01v8_lvt 4 0.15 BA PHSD VIN VSS}
    {XSAIP pfet_01v8_lvt 8 0.35 BA PHSDB VIN VDD}
    {XSBIN nfet_01v8_lvt 4 0.15 BB PHSD VIN VSS}
    {XSBIP pfet_01v8_lvt 8 0.35 BB PHSDB VIN VDD}
    {XSUN nfet_01v8 2 0.15 BA CU VRU VSS}
    {XSUP pfet_01v8 4 0.15 BA CUB VRU VDD}
    {XSMN nfet_01v8_lvt 2 0.15 BA CM VCM VSS}
    {XSMP pfet_01v8_lvt 4 0.35 BA CMB VCM VDD}
    {XSDN nfet_01v8 2 0.15 BA CD VRD VSS}
    {XSDP pfet_01v8 4 0.15 BA CDB VRD VDD}
    {XSBTN nfet_01v8_lvt 2 0.15 BB PHTE VCM VSS}
    {XSBTP pfet_01v8_lvt 4 0.35 BB PHTB VCM VDD}
    {XSWTN nfet_01v8_lvt 4 0.15 W PHTE OUT VSS}
    {XSWTP pfet_01v8_lvt 8 0.35 W PHTB OUT VDD}
    {XSWRN nfet_03v3_nvt 4 0.5 W PHSD VCM VSS}
    {XSPR nfet_01v8 4 0.15 OUT PRE VSS VSS}
    {XSXN nfet_03v3_nvt 10 0.5 X PHSE VCM VSS}
}


# phase buffers and bias mirrors
set clocks {
    {XB1N nfet_01v8 3 0.15 PHSEB PHS VSS VSS}
    {XB1P pfet_01v8 6 0.15 PHSEB PHS VDD VDD}
    {XB2N nfet_01v8 2 0.15 PHSE PHSEB VSS VSS}
    {XB2P pfet_01v8 4 0.15 PHSE PHSEB VDD VDD}
    {XB3N nfet_01v8 1 0.15 PHSDB PHSE VSS VSS}
    {XB3P pfet_01v8 2 0.15 PHSDB PHSE VDD VDD}
    {XB4N nfet_01v8 3 0.15 PHSD PHSDB VSS VSS}
    {XB4P pfet_01v8 6 0.15 PHSD PHSDB VDD VDD}
    {XB5N nfet_01v8 1 0.15 PHTB PHT VSS VSS}
    {XB5P pfet_01v8 2 0.15 PHTB PHT VDD VDD}
    {XB6N nfet_01v8 2 0.15 PHTE PHTB VSS VSS}
    {XB6P pfet_01v8 4 0.15 PHTE PHTB VDD VDD}
    break
    {XMRP pfet_01v8_lvt 20 1 IRAMP IRAMP VDD VDD}
    {XCRP cap 15.7 15.7 IRAMP VDD}
    {XMRN nfet_01v8 5 1 IZCD IZCD VSS VSS}
    {XCRN cap 9.85 9.85 IZCD VSS}
}

# DAC selects, valid in transfer only
set dac {
    {XDU1NA nfet_01v8 0.84 0.15 DUS1 PHTE VSS VSS}
    {XDU1NB nfet_01v8 0.84 0.15 CUB DUP DUS1 VSS}
    {XDU1PA pfet_01v8 0.84 0.15 CUB PHTE VDD VDD}
    {XDU1PB pfet_01v8 0.84 0.15 CUB DUP VDD VDD}
    {XDU2N nfet_01v8 0.84 0.15 CU CUB VSS VSS}
    {XDU2P pfet_01v8 1.68 0.15 CU CUB VDD VDD}
    break
    {XDM1NA nfet_01v8 0.84 0.15 DMS1 PHTE VSS VSS}
    {XDM1NB nfet_01v8 0.84 0.15 CMB DMID DMS1 VSS}
    {XDM1PA pfet_01v8 0.84 0.15 CMB PHTE VDD VDD}
    {XDM1PB pfet_01v8 0.84 0.15 CMB DMID VDD VDD}
    {XDM2N nfet_01v8 0.84 0.15 CM CMB VSS VSS}
    {XDM2P pfet_01v8 1.68 0.15 CM CMB VDD VDD}
    break
    {XDD1NA nfet_01v8 0.84 0.15 DDS1 PHTE VSS VSS}
    {XDD1NB nfet_01v8 0.84 0.15 CDB DDN DDS1 VSS}
    {XDD1PA pfet_01v8 0.84 0.15 CDB PHTE VDD VDD}
    {XDD1PB pfet_01v8 0.84 0.15 CDB DDN VDD VDD}
    {XDD2N nfet_01v8 0.84 0.15 CD CDB VSS VSS}
    {XDD2P pfet_01v8 1.68 0.15 CD CDB VDD VDD}
}

# Devices of a block renamed into its parent: ports take the given nets, inner nets become
# block.net, and with no ports given every net keeps its name. Returns {block:device item}.
proc flatten {block items ports nets} {
    set map [dict create]
    foreach port $ports net $nets { dict set map $port $net }
    if {$ports eq ""} {
        foreach item $items { foreach net [item_nets $item] { dict set map $net $net } }
    }
    set result [dict create]
    foreach item $items {
        if {$item eq "break"} continue
        set mapped $item
        set kind [lindex $item 1]
        switch -glob -- $kind {
            pair { set slots {5 6} }
            cap { set slots {4 5} }
            *fet* { set slots [expr {[llength $item] > 8 ? {4 5 6 7 8} : {4 5 6 7}}] }
            res* { set slots {3 4 5} }
        }
        foreach slot $slots {
            if {$kind eq "pair"} {
                set terminals [lmap net [lindex $item $slot] {
                    expr {[dict exists $map $net] ? [dict get $map $net] : "$block.$net"}
                }]
                lset mapped $slot $terminals
            } else {
                set net [lindex $item $slot]
                lset mapped $slot [expr {[dict exists $map $net] ? [dict get $map $net] : "$block.$net"}]
            }
        }
        dict set result $block:[lindex $item 0] $mapped
    }
    return $result
}

# ---------------------------------------------------------------------------
# Floorplan. The capacitor array stands in the middle, the P half to its right and the N half,
# mirrored, to its left. Going up from the bottom: the switches beside the phase buffers, the CMFF
# beside the DAC selects, the reset switches, ZCD and phase control beside the array, then the
# ramp sources with the bias mirrors. X and Y run from the array's top plates to the ZCD in the
# same rows, the clocks leave the buffers sideways into the switch rows, and Z, ZB, CG1, CG2 and
# KICK stay within the rows of their half. In each half's row the devices on those nets stand
# nearest the array. The ZCD's trip replica stands at the far end of its row, past the buffers, so
# S2, T and ZB stay short. Its storage capacitors and switches stand as CCA, SAN, SBN and CCB,
# the last two flipped, so each G2 net sees the mirror image of the other's surroundings. XSBN
# carries a REF stub beside G2B to match the REF source stub beside XSAN's drain, and XSAN a VSS
# stub in the same place. S2 gets no stub beside G2A: coupled into G2A it feeds the second stage
# back positively, and S2 is back at its auto-zero level when the ZCD fires.
set half_rows {
    {sw:XSPR sw:XSWTN sw:XSWTP sw:XSWRN sw:XSAIN sw:XSAIP sw:XSBIN sw:XSBIP sw:XSUN sw:XSUP
        sw:XSMN sw:XSMP sw:XSDN sw:XSDP sw:XSBTN sw:XSBTP}
    {cmff:XSPIN cmff:XSPIP cmff:XSNIN cmff:XSNIP cmff:XSPTN cmff:XSPTP cmff:XSNTN cmff:XSNTP}
    {sw:XSXN cmff:XSYN cmff:XCK cmff:XCB}
    {zcd:XM1A/XM1B zcd:XMT1 zcd:XM2A zcd:XM2B zcd:XCCA zcd:XSAN zcd:XSBN zcd:XCCB zcd:XM3A/XM3B zcd:XMT2
        zcd:XM4A zcd:XM4B zcd:XM5P zcd:XM5N zcd:XM5H zcd:XM5F zcd:XM8N zcd:XM8P zcd:XM6N zcd:XM6P
        zcd:XM7P zcd:XM7N zcd:XM7H zcd:XM7F zcd:XM9N zcd:XM9P}
    {ctl:XG2ND ctl:XG2NK ctl:XG1NK ctl:XG1NP ctl:XE2NA ctl:XE2NC ctl:XE2PA ctl:XE2PC ctl:XE1NA ctl:XE1NC
        ctl:XE1PA ctl:XE1PC ctl:XSDNB ctl:XSDPB ctl:XG2NZ ctl:XG1NZ ctl:XG2PZ ctl:XG1PZ ctl:XSDPA ctl:XSDNA
        ctl:XE2PB ctl:XE2NB ctl:XE1PB ctl:XE1NB ctl:XK2PB ctl:XK2NB ctl:XK2PA ctl:XK2NA ctl:XK2NR ctl:XK2PR
        ctl:XR2NA ctl:XR2PA ctl:XR2NB ctl:XR2PB ctl:XR1NB ctl:XR1PB ctl:XR1NA ctl:XR1PA}
    {cmff:XSKHP cmff:XSKHN cmff:XSKL cmff:XKBP cmff:XKBN cmff:XKLPA cmff:XKLNA cmff:XKLPB cmff:XKLNB
        ctl:XD2PB ctl:XD2PA ctl:XD2NB ctl:XD2NA ctl:XD1PB ctl:XD1PA ctl:XD1NB ctl:XD1NA
        ctl:XKIP ctl:XKIN ctl:XK1PB ctl:XK1PA ctl:XK1NB ctl:XK1NA ctl:XG2PD ctl:XG2PK ctl:XG1PK ctl:XG1PP}
    {csrc:XIT0P csrc:XIT0N csrc:XIT1P csrc:XIT1N csrc:XIT2P csrc:XIT2N csrc:XIT3P csrc:XIT3N
        csrc:XST0 csrc:XST1 csrc:XST2 csrc:XST3 csrc:XMBN csrc:XMB csrc:XM2F csrc:XM2C}
    {ctl:XIAN ctl:XIAP ctl:XIBN ctl:XIBP ctl:XICN ctl:XICP ctl:XIDN ctl:XIDP
        ctl:XA1NA ctl:XA1NB ctl:XA1PA ctl:XA1PB ctl:XA2NA ctl:XA2NB ctl:XA2PA ctl:XA2PB}
    {ctl:XCD ctl:XRD}
    {csrc:XM1F csrc:XM1T3 csrc:XM1T2 csrc:XM1T1 csrc:XM1T0 csrc:XCB}
    {csrc:XM1C}
}

# Capacitor array of both halves within a ring of dummies. Letters name the units of the P half
# (a, b: C1A, C1B; w: C2; s, n: the CMFF's Cs to SP and SN), and capitals the N half's. Each half
# is common-centroid in its own 2 x 5 block, and the N block mirrors the P block about the
# array's centre line. The units of the left half are flipped, so the plate contacts mirror too.
set unit 4.85
set unit_nets {
    a {XP BAP} b {XP BBP} w {XP WP} s {YP SPP} n {YP SNP}
    A {XN BAN} B {XN BBN} W {XN WN} S {YN SPN} N {YN SNN}
    d {VSS VSS}
}
set array_rows {
    {d d d d d d d d d d d d}
    {d N S W B A a b w s n d}
    {d A B W S N n s w b a d}
    {d d d d d d d d d d d d}
}
set center_devices [dict create]
set index 0
set row_index 0
foreach pattern $array_rows {
    incr row_index
    foreach letter $pattern column [lsearch -all $pattern *] {
        lassign [dict get $unit_nets $letter] top bottom
        set name [expr {2 * $column < [llength $pattern] ? "~XCU" : "XCU"}][incr index]
        dict set center_devices array$row_index:$index [list $name cap $unit $unit $top $bottom]
    }
}
foreach item [concat $clocks $dac] { dict set center_devices [lindex $item 0] $item }

# the centre column, row by row beside the halves' rows
set center_rows {
    {XB1N XB1P XB2N XB2P XB3N XB3P XB4N XB4P XB5N XB5P XB6N XB6P}
    {XDU1NA XDU1NB XDU1PA XDU1PB XDU2N XDU2P XDM1NA XDM1NB XDM1PA XDM1PB XDM2N XDM2P
        XDD1NA XDD1NB XDD1PA XDD1PB XDD2N XDD2P}
    {array1:*}
    {array2:*}
    {array3:*}
    {array4:*}
    {}
    {XMRN XCRN XMRP XCRP}
    {}
    {}
    {}
}

# One half's rows, its nets named as in mdac_cmff: ports take the given nets and the rest are
# prefixed with the half's letter
proc half {side nets} {
    global zcd zcd_ports cmff cmff_ports phase_ctl ctl_ports csrc csrc_ports switches half_rows half_ports
    set devices [dict merge \
        [flatten zcd $zcd $zcd_ports {VDD VSS X Y VCM IZCD PHSE Z ZB}] \
        [flatten cmff $cmff $cmff_ports {VDD VSS VINP VINN VCM PHSE PHSD PHSDB PHTE PHTB KICK Y SP SN}] \
        [flatten csrc $csrc $csrc_ports {VDD VSS IRAMP IZCD CG1 CG2 T3 T2 T1 T0 VCAS OUT}] \
        [flatten ctl $phase_ctl $ctl_ports {VDD VSS VCAS PHTE Z ZB PRE KICK KICKB EN1 EN2 CG1 CG2}] \
        [flatten sw $switches {} {}]]
    set rows {}
    foreach names $half_rows {
        set row {}
        foreach name $names {
            lappend row [dict get $devices $name]
            dict unset devices $name
        }
        set flat [flatten $side $row $half_ports $nets]
        if {[dict size $flat] != [llength $row]} { error "half $side: a name twice in one row" }
        lappend rows [dict values $flat]
    }
    if {[dict size $devices] > 0} { error "half $side: not placed [dict keys $devices]" }
    return $rows
}

set top_ports {VDD VSS VINP VINN VOUTP VOUTN VCM VREFP VREFN PHS PHT DUP DMID DDN IRAMP IZCD TRIM3 TRIM2 TRIM1 TRIM0}

# ---------------------------------------------------------------------------
# Build

proc build {} {
    global center_rows center_devices top_ports axis centre_reach
    set rows_p [half p {VDD VSS VINP VINP VINN VCM VREFP VREFN PHSE PHSD PHSDB PHTE PHTB CU CUB CM CMB CD CDB
        IZCD IRAMP TRIM3 TRIM2 TRIM1 TRIM0 XP YP SPP SNP BAP BBP WP VOUTP}]
    # the N half's fine source is held at the mid code, so the trim moves the P half alone
    set rows_n [half n {VDD VSS VINN VINP VINN VCM VREFN VREFP PHSE PHSD PHSDB PHTE PHTB CU CUB CM CMB CD CDB
        IZCD IRAMP VDD VSS VSS VSS XN YN SPN SNN BAN BBN WN VOUTN}]
    set rows_c {}
    foreach names $center_rows {
        set row {}
        foreach pattern $names {
            foreach name [lsort -dictionary [dict keys $center_devices $pattern]] {
                lappend row [dict get $center_devices $name]
            }
        }
        lappend rows_c $row
    }

    # the N half right-aligned against the centre column, the P half left-aligned after it, and each
    # row of the centre column centred on the axis
    load mdac_cmff
    set gap [iu 1.5]
    set widths_n [lmap row $rows_n {row_width $row}]
    set widths_c [lmap row $rows_c {row_width $row}]
    set left [tcl::mathfunc::max {*}$widths_n]
    set middle [tcl::mathfunc::max {*}$widths_c]
    set axis [expr {$left + $gap + $middle / 2.0}]
    set centre_reach [expr {$middle / 2.0 + $gap}]
    set rows {}
    foreach row_n $rows_n width_n $widths_n row_c $rows_c width_c $widths_c row_p $rows_p {
        set row [list [list SPACE space [expr {$width_n > 0 ? $left - $width_n - $gap : $left}]]]
        lappend row {*}[lmap item [lreverse $row_n] {mirrored $item}]
        set pad [expr {($middle - $width_c) / 2}]
        if {$width_c > 0 && $pad > $gap} {
            lappend row [list SPACE space [expr {$pad - $gap}]]
        } else {
            set pad 0
        }
        lappend row {*}$row_c [list SPACE space [expr {$width_c > 0 ? $middle - $width_c - $pad - $gap : $middle}]]
        lappend row {*}$row_p
        lappend rows $row
    }
    lassign [build_cell mdac_cmff $rows $top_ports] width height
    puts "mdac_cmff: [expr {$width / 200.0}] x [expr {$height / 200.0}] um"

    select top cell
    writeall force
    gds write mdac_cmff.gds
}

# a failed build must end Magic with an error, not leave it waiting at its prompt
if {[catch build problem]} {
    puts stderr "layout failed: $problem"
    exit 1
}
quit -noprompt
