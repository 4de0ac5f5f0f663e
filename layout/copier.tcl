set ports {IN INS OUT REP A_ON B_ON C_ON LEAK_A LEAK_B ZERO REG0 REG1 REG2 REG3 REG4
           DECAY0 DECAY1 DECAY2 DECAY3 IS IBC VDD VSS}

# Magic saves a cell under the path it was given, so work inside the build folder.
file mkdir build
file delete -force build/copier_mag
file mkdir build/copier_mag
cd build/copier_mag
load copier
snap internal

# ---------------------------------------------------------------- UNITS AND PITCHES
# internal units of 5 nm
proc u {microns} { return [expr {int(round($microns * 200))}] }

set trackw 80                  ;# metal3 track, 0.4 um
set trackp 140                 ;# 0.3 um space
set spinep 160                 ;# metal4 spine, 0.4 um wide and apart
set devgap [u 0.4]
set chgap  [u 1.0]

# ---------------------------------------------------------------- DEVICE TABLE
set rows {}
proc dev {row name type params nets} {
    global rows devs order
    if {[lsearch $rows $row] < 0} { lappend rows $row }
    dict set devs $name [dict create row $row type $type params $params nets $nets]
    dict lappend order $row $name
}

proc nmos {row name w l d g s {nf 1}} {
    dev $row $name sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf] [list $d $g $s VSS]
}
proc pmos {row name w l d g s {nf 1}} {
    dev $row $name sky130_fd_pr__pfet_01v8 [list w $w l $l nf $nf] [list $d $g $s VDD]
}
proc hvnmos {row name w l d g s {nf 1}} {
    dev $row $name sky130_fd_pr__nfet_g5v0d10v5 [list w $w l $l nf $nf] [list $d $g $s VSS]
}
proc mim {row name w l top bottom} {
    dev $row $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] [list $top $bottom]
}
proc dummy {row name w l} { nmos $row $name $w $l VSS VSS VSS }

# the schematic's small cells, N half in row sw (or lg), P half in row p
proc tg {name x y en enb wn wp l {nrow sw}} {
    nmos $nrow ${name}_n $wn $l $x $en $y
    pmos p ${name}_p $wp $l $x $enb $y
}
proc inv {name a y {l 0.15}} {
    nmos lg ${name}_n 0.42 $l $y $a VSS
    pmos p ${name}_p 0.84 $l $y $a VDD
}
proc nor2 {name a b y} {
    nmos lg ${name}_na 0.42 0.15 $y $a VSS
    nmos lg ${name}_nb 0.42 0.15 $y $b VSS
    pmos p ${name}_pa 1.68 0.15 ${name}_m $a VDD
    pmos p ${name}_pb 1.68 0.15 $y $b ${name}_m
}

# 5 V output cascodes and their replica
hvnmos hv xhr 10 0.5 vb5 vb5 yr
foreach arr {a b c} {
    hvnmos hv xh$arr 10 0.5 OUT vh$arr y$arr 4
    hvnmos hv xd$arr 10 0.5 nd$arr vb5 y$arr 4
}

# memory cascodes: each region's three side by side between dummies
set kw {0.42 0.84 1.69 3.56 7.37}
set kl {2.6 2 2 2 2}
for {set i 0} {$i < 5} {incr i} {
    set w [lindex $kw $i]; set l [lindex $kl $i]
    dummy k k${i}_dl $w $l
    foreach arr {a b c} { nmos k x${arr}k$i $w $l y$arr vc$i ${arr}d$i }
    dummy k k${i}_dr $w $l
}

# memory: each region in halves, common centroid A B C C B A between dummies;
# REG0 is at the kit's least width and stays whole, A B C
set mw {0.42 0.84 1.69 3.56 7.37}
set ml {10.4 8 8 8 8}
for {set i 0} {$i < 5} {incr i} {
    set w [lindex $mw $i]; set l [lindex $ml $i]
    if {$i == 0} {
        set seq {a b c}; set wf $w
    } else {
        set seq {a b c c b a}; set wf [expr {$w / 2.0}]
    }
    dummy m m${i}_dl $wf $l
    set half 0
    foreach arr $seq {
        nmos m x${arr}m${i}_[incr half] $wf $l ${arr}d$i g$arr VSS
    }
    dummy m m${i}_dr $wf $l
}

# storage capacitors, alike and between dummies of the same plate; the VB5 reservoir beside them
mim c cdl 26.5 26.5 VSS VSS
foreach arr {a b c} n {1 2 3} { mim c xc$n 26.5 26.5 g$arr VSS }
mim c cdr 26.5 26.5 VSS VSS
nmos c xcv2 22.5 20 VSS vb5 VSS 4

# replication switches of each array
foreach arr {a b c} {
    tg xt1$arr IN y$arr s1 s1b 2 4 0.15
    tg xt2$arr INS g$arr s2 s2b 0.84 0.84 0.3
    tg xt2d$arr g$arr g$arr s2b s2 0.42 0.42 0.3
}

# IN park and ZERO
nmos sw xpd 6 2 pk pk VSS
tg xtpk IN pk s1b s1 2 4 0.15
nmos sw xz 1 0.15 IN ZERO VSS

# region and hold cascode gates
for {set i 0} {$i < 5} {incr i} {
    tg xtr$i vcas vc$i REG$i reg${i}b 0.42 0.42 0.15
    nmos sw xgr$i 0.42 0.15 vc$i reg${i}b VSS
}
tg xtha vb5 vha A_ON aonb 0.84 0.84 0.15
tg xthb vb5 vhb B_ON bonb 0.84 0.84 0.15
tg xthc vb5 vhc C_ON conb 0.84 0.84 0.15
nmos sw xgha 0.84 0.15 vha aonb VSS
nmos sw xghb 0.84 0.15 vhb bonb VSS
nmos sw xghc 0.84 0.15 vhc conb VSS

# bias replicas and reservoirs
nmos sw xbr 1.3 8 IBC IBC VSS
nmos sw xbm 0.65 8 pb IBC VSS
nmos sw xcr 0.64 2 vcas vcas dr
nmos sw xdr 0.42 14 dr vcas VSS
nmos sw xyr 0.42 17 yr vcas VSS
nmos sw xcv1 8 8 VSS vcas VSS
pmos p xp0 4 1 pb pb VDD
pmos p xp1 4 1 vb5 pb VDD
pmos p xp2 4 1 vcas pb VDD
pmos p xp3 2 1 pk pb VDD

# leak steering
tg xtla lk ga LEAK_A lab 0.42 0.42 0.5
tg xtlb lk gb LEAK_B lbb 0.42 0.42 0.5
tg xtlp lk IBC lpk lpkb 0.42 0.42 0.5

# control logic
nor2 xnor1 REP ZERO s2b
inv xis2 s2b s2
inv xid1 REP r1 0.6
inv xid2 r1 r2 0.6
inv xid3 r2 r3 0.6
inv xid4 r3 s1 0.6
inv xis1 s1 s1b
inv xia A_ON aonb
inv xib B_ON bonb
inv xic C_ON conb
inv xila LEAK_A lab
inv xilb LEAK_B lbb
nor2 xnor2 LEAK_A LEAK_B lpk
inv xilp lpk lpkb
for {set i 0} {$i < 5} {incr i} { inv xir$i REG$i reg${i}b }

# dump enables, low active
nor2 xnab A_ON B_ON nab
nor2 xnac A_ON C_ON nac
nor2 xnbc B_ON C_ON nbc
nor2 xnda A_ON nbc dma
nor2 xndb B_ON nac dmb
nor2 xndc C_ON nab dmc
foreach arr {a b c} {
    inv xid$arr dm$arr dm${arr}b
    pmos p xs$arr 2 0.35 nd$arr dm${arr}b VDD
}

# splitter bit steering: bit k's arm ends at sp_t(14-k)
for {set k 0} {$k < 4} {incr k} {
    set t sp_t[expr {14 - $k}]
    inv xsi$k DECAY$k sp_d${k}b
    nmos lg xsl$k 0.42 0.5 $t DECAY$k lk
    nmos lg xsk$k 0.42 0.5 $t sp_d${k}b VDD
}

# splitter ladder in one row: diode arm, then each series arm followed by its shunt arm
dummy ld ld_l 1 4
nmos ld xsd1a 1 4 IS IS sp_h1
nmos ld xsd1b 1 4 sp_h1 IS VSS
for {set n 2} {$n <= 14} {incr n} {
    set below [expr {$n == 2 ? "VSS" : "sp_n[expr {$n - 1}]"}]
    nmos ld xsr[expr {$n - 1}] 1 4 sp_n$n IS $below
    set top [expr {$n >= 11 ? "sp_t$n" : "VDD"}]
    nmos ld xss${n}a 1 4 $top IS sp_s$n
    nmos ld xss${n}b 1 4 sp_s$n IS sp_n$n
}
nmos ld xsta 1 4 VDD IS sp_s15
nmos ld xstb 1 4 sp_s15 IS sp_n14
dummy ld ld_r 1 4

# bottom to top
set rows {hv k m c sw p lg ld}

# ---------------------------------------------------------------- GENERATED GEOMETRY
# rectangles of the given layers in a saved cell, joined where they touch: {x1 y1 x2 y2} each
proc groups {file layers} {
    set fh [open $file]
    set rects {}
    set keep 0
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set keep [expr {[lsearch $layers $layer] >= 0}]
        } elseif {$keep && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list $a $b $c $d]
        } elseif {[regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set ::fixed [list $a $b $c $d]
        }
    }
    close $fh
    return [groups_merge $rects]
}
proc groups_merge {boxes} {
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach r $boxes {
            set placed 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] a b c d
                lassign $r x1 y1 x2 y2
                if {$x1 <= $c && $a <= $x2 && $y1 <= $d && $b <= $y2} {
                    lset out $i [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
                    set placed 1
                    set changed 1
                    break
                }
            }
            if {!$placed} { lappend out $r }
        }
        set boxes $out
    }
    return $boxes
}

proc cx {g} { return [expr {([lindex $g 0] + [lindex $g 2]) / 2}] }
proc cy {g} { return [expr {([lindex $g 1] + [lindex $g 3]) / 2}] }

proc paintbox {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Terminals of a placed device, each {side x y net layer}: side top climbs to the row's upper
# channel, side bottom to its lower one.
proc terminals {name def tx ty} {
    global devs
    set type [dict get $devs $name type]
    set nets [dict get $devs $name nets]
    set out {}
    if {$type eq "sky130_fd_pr__cap_mim_m3_1"} {
        set plates [groups $def.mag {metal4 via3 mimcapcontact}]
        set plates [lsort -decreasing -command {apply {{p q} {
            expr {([lindex $p 2]-[lindex $p 0])*([lindex $p 3]-[lindex $p 1]) -
                  ([lindex $q 2]-[lindex $q 0])*([lindex $q 3]-[lindex $q 1])}}}} $plates]
        lassign $nets top bottom
        foreach g [lrange $plates 0 1] net [list $top $bottom] {
            lappend out [list top [expr {[cx $g] + $tx}] [expr {[lindex $g 3] + $ty}] $net metal4]
        }
        return $out
    }
    lassign $nets d g s b
    set m1 [groups $def.mag {metal1 viali}]
    set ring [lindex [lsort -integer -index 1 $m1] 0]
    set stripes {}
    set pads {}
    foreach grp $m1 {
        if {$grp eq $ring} continue
        if {[lindex $grp 3] - [lindex $grp 1] > 60} {
            lappend stripes $grp
        } else {
            lappend pads $grp
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    set pads [lsort -integer -index 0 $pads]
    set k 0
    foreach grp $stripes {
        set net [expr {$k % 2 ? $d : $s}]
        lappend out [list top [expr {[cx $grp] + $tx}] [expr {[lindex $grp 3] + $ty}] $net metal1]
        incr k
    }
    foreach grp $pads {
        if {[lindex $grp 1] > [lindex [lindex $stripes 0] 3]} { error "$name: gate contact above the device" }
    }
    # the fingers' gate contacts joined on metal1
    set first [lindex $pads 0]
    set last [lindex $pads end]
    if {[llength $pads] > 1} {
        paintbox metal1 [expr {[lindex $first 0] + $tx}] [expr {[lindex $first 1] + $ty}] \
                        [expr {[lindex $last 2] + $tx}] [expr {[lindex $last 3] + $ty}]
    }
    lappend out [list bottom [expr {[cx $last] + $tx}] [expr {[cy $last] + $ty}] $g metal1]
    lappend out [list bottom [expr {[lindex $ring 0] + 40 + $tx}] [expr {[cy $ring] + $ty}] $b metal1]
    return $out
}

# ---------------------------------------------------------------- PLACEMENT
# The generators' own options: guard ring with its bottom bar on metal1 (the bulk), gate
# contacts at the bottom only.
proc place {name x y} {
    global devs
    set type [dict get $devs $name type]
    set p [sky130::${type}_defaults]
    foreach {k v} [dict get $devs $name params] { dict set p $k $v }
    if {$type ne "sky130_fd_pr__cap_mim_m3_1"} {
        foreach {k v} {guard 1 full_metal 1 topc 0 botc 1 viagb 100} { dict set p $k $v }
    }
    box values $x $y $x $y
    magic::gencell sky130::$type $name {*}$p
    set def [instance list celldef $name]
    writeall force $def
    groups $def.mag {}
    lassign $::fixed fx1 fy1
    # gencell puts the fixed box's corner at (x, y); shift so the drawn cell starts there
    select cell $name
    lassign [box values] bx1 by1
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    if {$dx} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}] }
    if {$dy} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}] }
    set bb [box values]
    select clear
    set tx [expr {$x - $fx1 + $dx}]
    set ty [expr {$y - $fy1 + $dy}]
    return [list $bb [terminals $name $def $tx $ty]]
}

# ---------------------------------------------------------------- ROWS AND CHANNELS
# Above each row runs a channel of metal3 tracks for the source and drain nets, below it one
# for the gate and bulk nets, a track a net. A terminal climbs to its track on metal2 (metal4
# from a MIM plate); a net in more than one channel is joined by a metal4 strap right of the rows.
# nets of each channel, in order of first use. A storage gate's track runs between two VSS
# tracks (VSS:gate:lo, VSS:gate:hi), and its spine strap between two VSS straps: the drains and
# the park node next to it swing by 0.3 to 0.4 V as replication ends.
set quiet {ga gb gc}
proc shielded {nets} {
    set out {}
    foreach n $nets {
        if {[lsearch -exact $::quiet $n] >= 0} {
            lappend out VSS:$n:lo $n VSS:$n:hi
        } else {
            lappend out $n
        }
    }
    return $out
}

set channels {}
foreach row $rows {
    set top {}; set bot {}
    foreach name [dict get $order $row] {
        set nets [dict get $devs $name nets]
        if {[dict get $devs $name type] eq "sky130_fd_pr__cap_mim_m3_1"} {
            set tn $nets; set bn {}
        } else {
            set tn [list [lindex $nets 0] [lindex $nets 2]]
            set bn [list [lindex $nets 1] [lindex $nets 3]]
        }
        foreach n $tn { if {[lsearch -exact $top $n] < 0} { lappend top $n } }
        foreach n $bn { if {[lsearch -exact $bot $n] < 0} { lappend bot $n } }
    }
    dict set channels $row.bottom [shielded $bot]
    dict set channels $row.top [shielded $top]
}

set y 0
set xmax 0
set vias {}
foreach row $rows {
    # lower channel
    set nb [llength [dict get $channels $row.bottom]]
    set k 0
    foreach n [dict get $channels $row.bottom] {
        dict set tracky $row.bottom $n [expr {$y + $trackp / 2 + $k * $trackp}]
        incr k
    }
    set gap [expr {$row eq "c" ? [u 2.0] : $chgap}]
    set y [expr {$y + $nb * $trackp + $gap}]

    # devices
    set x 0
    set ytop $y
    set ybot $y
    foreach name [dict get $order $row] {
        lassign [place $name $x $y] bb terms
        set x [expr {[lindex $bb 2] + $devgap}]
        set ytop [expr {max($ytop, [lindex $bb 3])}]
        foreach t $terms { lappend vias [concat $row $t] }
    }
    set xmax [expr {max($xmax, $x)}]
    dict set rowbox $row [list 0 $y [expr {$x - $devgap}] $ytop]

    # upper channel
    set y [expr {$ytop + $gap}]
    set k 0
    foreach n [dict get $channels $row.top] {
        dict set tracky $row.top $n [expr {$y + $trackp / 2 + $k * $trackp}]
        incr k
    }
    set y [expr {$y + [llength [dict get $channels $row.top]] * $trackp + $chgap}]
}

# a row's wells merged: every PMOS sits in one VDD well, every 5 V device in one thick-oxide
# area; the MIM bottom plates are joined into one VSS plate, which no capm.11 spacing concerns
foreach row {p hv c} layer {nwell hvi metal3} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name [dict get $order $row] {
        select cell $name
        lassign [box values] a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    select clear
    paintbox $layer $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------- WIRES
# terminal to its track: metal1 pad, via1, metal2 up or down, via2 (metal4 and via3 from a MIM)
set span {}
foreach v $vias {
    lassign $v row side x y net layer
    set ch [expr {$side eq "top" ? "$row.top" : "$row.bottom"}]
    set ty [dict get $tracky $ch $net]
    dict lappend span $ch.$net $x
    if {$layer eq "metal4"} {
        paintbox metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$ty + 40}]
        paintbox via3 [expr {$x - 32}] [expr {$ty - 32}] [expr {$x + 32}] [expr {$ty + 32}]
        continue
    }
    if {$side eq "top"} {
        paintbox metal1 [expr {$x - 26}] [expr {$y - 64}] [expr {$x + 26}] $y
        paintbox via1 [expr {$x - 26}] [expr {$y - 58}] [expr {$x + 26}] [expr {$y - 6}]
        paintbox metal2 [expr {$x - 28}] [expr {$y - 64}] [expr {$x + 28}] [expr {$ty + 38}]
    } else {
        paintbox metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
        paintbox via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
        paintbox metal2 [expr {$x - 28}] [expr {$ty - 38}] [expr {$x + 28}] [expr {$y + 32}]
    }
    paintbox via2 [expr {$x - 28}] [expr {$ty - 28}] [expr {$x + 28}] [expr {$ty + 28}]
}

# nets in more than one channel get a metal4 strap in the spine
proc strap {x ys} {
    set ys [lsort -integer $ys]
    paintbox metal4 [expr {$x - 40}] [expr {[lindex $ys 0] - 40}] [expr {$x + 40}] [expr {[lindex $ys end] + 40}]
}
proc spinevia {x y} { paintbox via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}] }

set where {}
dict for {ch tracks} $tracky {
    dict for {net ty} $tracks { dict lappend where $net $ch }
}
set xs [expr {$xmax + [u 2.0]}]
set vsscols {}
dict for {net chs} $where {
    if {[string match VSS* $net] || [llength $chs] < 2} continue
    set shield [expr {[lsearch -exact $quiet $net] >= 0}]
    if {$shield} { lappend vsscols $xs; incr xs $spinep }
    set ys {}
    foreach ch $chs {
        set ty [dict get $tracky $ch $net]
        lappend ys $ty
        dict lappend span $ch.$net $xs
        spinevia $xs $ty
    }
    strap $xs $ys
    incr xs $spinep
    if {$shield} { dict set shieldx $net $xs; lappend vsscols $xs; incr xs $spinep }
}
lappend vsscols $xs

# VSS: a strap in every VSS column, on every VSS track; each shield track ends on the VSS
# strap right of its gate's strap
set ys {}
dict for {ch tracks} $tracky {
    dict for {net ty} $tracks {
        if {$net eq "VSS"} {
            foreach x $vsscols { spinevia $x $ty; dict lappend span $ch.VSS $x }
            lappend ys $ty
        } elseif {[regexp {^VSS:(\w+):} $net -> gate]} {
            set x [dict get $shieldx $gate]
            spinevia $x $ty
            dict set span $ch.$net [concat [dict get $span $ch.$gate] $x]
            lappend ys $ty
        }
    }
}
foreach x $vsscols { strap $x $ys }

# the tracks
dict for {ch tracks} $tracky {
    dict for {net ty} $tracks {
        set xl [lsort -integer [dict get $span $ch.$net]]
        paintbox metal3 [expr {[lindex $xl 0] - 40}] [expr {$ty - $trackw / 2}] \
                        [expr {[lindex $xl end] + 40}] [expr {$ty + $trackw / 2}]
    }
}

# ---------------------------------------------------------------- PORTS
# each port labelled on the first track of its net
set index 0
foreach p $ports {
    incr index
    dict for {ch tracks} $tracky {
        if {[dict exists $tracks $p]} {
            set ty [dict get $tracks $p]
            set x0 [lindex [lsort -integer [dict get $span $ch.$p]] 0]
            box values [expr {$x0 - 40}] [expr {$ty - 40}] [expr {$x0 + 40}] [expr {$ty + 40}]
            label $p c metal3
            port make $index
            break
        }
    }
}

select top cell
save copier
gds write ../copier.gds
puts "copier: [llength [dict keys $devs]] devices, [expr {($xs + 40) / 200.0}] x [expr {$y / 200.0}] um"
quit -noprompt
