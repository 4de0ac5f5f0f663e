set ports {IN INS OUT REP A_ON B_ON C_ON LEAK_A LEAK_B ZERO REG0 REG1 REG2 REG3 REG4
           DECAY0 DECAY1 DECAY2 DECAY3 IS IBC VDD VSS}

# Magic saves a cell under the path it was given, so work inside the build folder.
file mkdir build
file delete -force build/copier_mag
file mkdir build/copier_mag
cd build/copier_mag
load copier
snap internal

# UNITS AND PITCHES
# internal units of 5 nm
proc u {microns} { return [expr {int(round($microns * 200))}] }

set trackw 80                  ;# metal3 track, 0.4 um
set trackp 140                 ;# 0.3 um space
set trackend 100               ;# space between two tracks in line
set strapp 160                 ;# metal4 straps, 0.4 um wide and apart
set devgap [u 0.4]
set mixgap [u 1.2]             ;# between devices of different wells
set hvgap  [u 2.0]             ;# thin oxide to the thick-oxide area
set chgap  [u 1.0]
set capgap [u 2.0]             ;# MIM plate to the nearest track (capm.11)
set xvss [u -1.0]              ;# supply straps left of the rows
set xvdd [u -2.0]

# DEVICE TABLE
# Devices are placed cluster by cluster; a cluster starts in every row it uses at the same x,
# so a block's switches, logic and devices line up across the rows.
set rows {}
set clusters {}
set above {}                   ;# a device placed no further left than another one
proc cluster {name} {
    global clusters current
    lappend clusters $name
    set current $name
}
proc dev {row name type params nets} {
    global rows devs order current members
    if {[lsearch $rows $row] < 0} { lappend rows $row }
    dict set devs $name [dict create row $row type $type params $params nets $nets]
    dict lappend order $row $name
    dict lappend members $current $name
}

proc nmos {row name w l d g s {nf 1}} {
    dev $row $name sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf] [list $d $g $s VSS]
}
proc pmos {row name w l d g s {nf 1}} {
    dev $row $name sky130_fd_pr__pfet_01v8 [list w $w l $l nf $nf] [list $d $g $s VDD]
}
proc lvnmos {row name w l d g s {nf 1}} {
    dev $row $name sky130_fd_pr__nfet_01v8_lvt [list w $w l $l nf $nf] [list $d $g $s VSS]
}
proc lvpmos {row name w l d g s {nf 1}} {
    dev $row $name sky130_fd_pr__pfet_01v8_lvt [list w $w l $l nf $nf] [list $d $g $s VDD]
}
proc hvnmos {row name w l d g s {nf 1}} {
    dev $row $name sky130_fd_pr__nfet_g5v0d10v5 [list w $w l $l nf $nf] [list $d $g $s VSS]
}
proc mim {row name w l top bottom} {
    dev $row $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] [list $top $bottom]
}
proc dummy {row name w l} { nmos $row $name $w $l VSS VSS VSS }

# the schematic's small cells, N and P halves in the given rows
proc tg {name x y en enb wn wp l nrow prow} {
    nmos $nrow ${name}_n $wn $l $x $en $y
    pmos $prow ${name}_p $wp $l $x $enb $y
}
proc tgl {name x y en enb wn wp l nrow prow} {
    lvnmos $nrow ${name}_n $wn $l $x $en $y
    lvpmos $prow ${name}_p $wp $l $x $enb $y
}
proc inv {name a y nrow prow {l 0.15} {wn 0.42} {wp 0.84}} {
    nmos $nrow ${name}_n $wn $l $y $a VSS
    pmos $prow ${name}_p $wp $l $y $a VDD
}
proc nor2 {name a b y nrow prow} {
    nmos $nrow ${name}_na 0.42 0.15 $y $a VSS
    nmos $nrow ${name}_nb 0.42 0.15 $y $b VSS
    pmos $prow ${name}_pa 1.68 0.15 ${name}_m $a VDD
    pmos $prow ${name}_pb 1.68 0.15 $y $b ${name}_m
}

# SPLITTER LADDER
# one row, drawn from its far end: termination, then each shunt arm followed by its series
# arm, the diode arm last; the four switched arms end under the bit switches
cluster ladder
set ladder {}
lappend ladder {dummy ld ld_l 1 4}
lappend ladder {nmos ld xsd1a 1 4 IS IS sp_h1}
lappend ladder {nmos ld xsd1b 1 4 sp_h1 IS VSS}
for {set n 2} {$n <= 14} {incr n} {
    set below [expr {$n == 2 ? "VSS" : "sp_n[expr {$n - 1}]"}]
    lappend ladder [list nmos ld xsr[expr {$n - 1}] 1 4 sp_n$n IS $below]
    set top [expr {$n >= 11 ? "sp_t$n" : "VDD"}]
    lappend ladder [list nmos ld xss${n}a 1 4 $top IS sp_s$n]
    lappend ladder [list nmos ld xss${n}b 1 4 sp_s$n IS sp_n$n]
}
lappend ladder {nmos ld xsta 1 4 VDD IS sp_s15}
lappend ladder {nmos ld xstb 1 4 sp_s15 IS sp_n14}
lappend ladder {dummy ld ld_r 1 4}
foreach line [lreverse $ladder] { eval $line }

# LEAK
# The leak switches sit between the splitter and the storage capacitors: each bit switch over
# its ladder arm, the leak and park switches under the capacitors, their inverters beside them.
cluster leak
inv xila LEAK_A lab leak leak
inv xilb LEAK_B lbb leak leak
nor2 xnor2 LEAK_A LEAK_B lpk leak leak
inv xilp lpk lpkb leak leak
tg xtla lk ga LEAK_A lab 0.42 0.42 0.5 leak leak
tg xtlb lk gb LEAK_B lbb 0.42 0.42 0.5 leak leak
tg xtlp lk IBC lpk lpkb 0.42 0.42 0.5 leak leak
for {set k 0} {$k < 4} {incr k} {
    set t sp_t[expr {14 - $k}]
    nmos leak xsl$k 0.42 0.5 $t DECAY$k lk
    nmos leak xsk$k 0.42 0.5 $t sp_d${k}b VDD
    dict set above xsl$k xss[expr {14 - $k}]a
}
for {set k 0} {$k < 4} {incr k} { inv xsi$k DECAY$k sp_d${k}b leak leak }

# STORAGE CAPACITORS
# alike, and between dummies of the same plate
cluster storage
mim c cdl 26.5 26.5 VSS VSS
foreach arr {a b c} n {1 2 3} { mim c xc$n 26.5 26.5 g$arr VSS }
mim c cdr 26.5 26.5 VSS VSS

# MEMORY AND CASCODES
# Each region in halves, common centroid A B C C B A between dummies; REG0 is at the kit's
# least width and stays whole, A B C. Regions 4, 3 and 0 in one row, 2 and 1 in the next,
# which starts with the cascodes: each array's five side by side, under the drain switches
# and output cascodes, so its Y stays short.
proc region {row i} {
    set w [lindex {0.42 0.84 1.69 3.56 7.37} $i]
    set l [lindex {10.4 8 8 8 8} $i]
    if {$i == 0} {
        set seq {a b c}; set wf $w
    } else {
        set seq {a b c c b a}; set wf [expr {$w / 2.0}]
    }
    dummy $row m${i}_dl $wf $l
    set half 0
    foreach arr $seq {
        nmos $row x${arr}m${i}_[incr half] $wf $l ${arr}d$i g$arr VSS
    }
    dummy $row m${i}_dr $wf $l
}
cluster memory
foreach i {4 3 0} { region ma $i }

cluster cascode
dummy mb k_dl 7.37 2
foreach arr {a b c} {
    for {set i 0} {$i < 5} {incr i} {
        nmos mb x${arr}k$i [lindex {0.42 0.84 1.69 3.56 7.37} $i] [lindex {2.6 2 2 2 2} $i] y$arr vc$i ${arr}d$i
    }
}
dummy mb k_dr 7.37 2

cluster memory2
foreach i {2 1} { region mb $i }

# VB5 RESERVOIR
# beside the output cascodes that switch their gates on it
cluster reservoir
nmos hv xcv2 20 20 VSS vb5 VSS 3
nmos hv xcv3 20 20 VSS vb5 VSS 3

# REPLICATION
# switches of each array, the IN park, ZERO, and the chain that orders s2 before s1
cluster replication
foreach arr {a b c} {
    tg xt1$arr IN y$arr s1 s1b 2 4 0.15 sw p
    # the storage gate on the side towards its dummy, so its track passes no INS riser
    tgl xt2$arr g$arr INS s2 s2b 0.84 0.84 0.35 sw p
    tgl xt2d$arr g$arr g$arr s2b s2 0.42 0.42 0.35 sw p
}
nmos sw xpd 2 2 pk pk VSS 3
tg xtpk IN pk s1b s1 2 4 0.15 sw p
nmos sw xz 1 0.15 IN ZERO VSS
pmos p xp3 2 1 pk pb VDD
nor2 xnor1 REP ZERO s2b lg p
inv xis2 s2b s2 lg p 0.15 1.68 3.36
inv xid1 REP r1 lg p 0.6
inv xid2 r1 r2 lg p 0.6
inv xid3 r2 r3 lg p 0.6
inv xid4 r3 s1 lg p 0.6
inv xis1 s1 s1b lg p
# hold enables, each A_ON, B_ON or C_ON once s2 is low
foreach arr {a b c} {
    nor2 xnh$arr ${arr}onb s2 ${arr}en lg p
    inv xih$arr ${arr}en ${arr}enb lg p
}

# OUTPUT AND HOLD
# 5 V output cascodes and their replica, hold gates and dump enables
cluster hold
hvnmos hv xhr 0.5 0.5 vb5 vb5 yr
foreach arr {a b c} {
    hvnmos hv xh$arr 10 0.5 OUT vh$arr y$arr 4
    hvnmos hv xd$arr 10 0.5 nd$arr vb5 y$arr 4
}
tg xtha vb5 vha aen aenb 0.84 0.84 0.15 sw p
tg xthb vb5 vhb ben benb 0.84 0.84 0.15 sw p
tg xthc vb5 vhc cen cenb 0.84 0.84 0.15 sw p
nmos sw xgha 0.84 0.15 vha aenb VSS
nmos sw xghb 0.84 0.15 vhb benb VSS
nmos sw xghc 0.84 0.15 vhc cenb VSS
inv xia A_ON aonb lg p
inv xib B_ON bonb lg p
inv xic C_ON conb lg p
pmos p xp1 4 1 vb5 pb VDD
nor2 xnab A_ON B_ON nab lg p
nor2 xnac A_ON C_ON nac lg p
nor2 xnbc B_ON C_ON nbc lg p
nor2 xnda A_ON nbc dma lg p
nor2 xndb B_ON nac dmb lg p
nor2 xndc C_ON nab dmc lg p
foreach arr {a b c} {
    inv xid$arr dm$arr dm${arr}b lg p
    pmos p xs$arr 2 0.35 nd$arr dm${arr}b VDD
}

# REGION GATES
cluster region
for {set i 0} {$i < 5} {incr i} {
    tg xtr$i vcas vc$i REG$i reg${i}b 0.42 0.42 0.15 sw p
    nmos sw xgr$i 0.42 0.15 vc$i reg${i}b VSS
    inv xir$i REG$i reg${i}b lg p
}

# BIAS REPLICAS AND RESERVOIRS
cluster bias
nmos hv xbr 1.3 8 IBC IBC VSS
nmos hv xbm 0.65 8 pb IBC VSS
nmos hv xcr 0.64 2 vcas vcas dr
nmos hv xdr 0.42 14 dr vcas VSS
nmos hv xyr 0.42 17 yr vcas VSS
nmos hv xcv1 8 8 VSS vcas VSS
pmos p xp0 4 1 pb pb VDD
pmos p xp2 4 1 vcas pb VDD

# rows, bottom to top
set rows {ld leak c ma mb hv sw p lg}
# Quiet nets are shielded by VSS: the storage gates, and the leak node with the bit switches'
# arms, which join a storage gate when its leak starts and must pick up no edge on the way.
# s2b is shielded too, because its rising edge reaches IN and INS before the diode switches'
# NMOS halves are off.
set quiet {ga gb gc lk sp_t11 sp_t12 sp_t13 sp_t14 s2b}

# GENERATED GEOMETRY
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
# channel, side bottom to its lower one. A MIM plate is reached from both channels, so the
# plate itself joins a storage gate's wiring below and above the capacitor row. The metal1
# joining the fingers' gate contacts is painted once the row has its height.
proc terminals {name def tx ty} {
    global devs joins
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
            lappend out [list bottom [expr {[cx $g] + $tx}] [expr {[lindex $g 1] + $ty}] $net metal4]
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
    set first [lindex $pads 0]
    set last [lindex $pads end]
    if {[llength $pads] > 1} {
        lappend joins [list $name [expr {[lindex $first 0] + $tx}] [expr {[lindex $first 1] + $ty}] \
                                  [expr {[lindex $last 2] + $tx}] [expr {[lindex $last 3] + $ty}]]
    }
    lappend out [list bottom [expr {[cx $last] + $tx}] [expr {[cy $last] + $ty}] $g metal1]
    lappend out [list bottom [expr {[lindex $ring 0] + 40 + $tx}] [expr {[cy $ring] + $ty}] $b metal1]
    return $out
}

# PLACEMENT
# The generators' own options: guard ring with its bottom bar on metal1 (the bulk), gate
# contacts at the bottom only. Every row is drawn apart first and moved once the channels
# below it are known (Magic refuses two alike cells on the same spot).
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

proc kind {name} {
    switch -- [dict get $::devs $name type] {
        sky130_fd_pr__pfet_01v8 - sky130_fd_pr__pfet_01v8_lvt { return p }
        sky130_fd_pr__nfet_g5v0d10v5 { return hv }
        sky130_fd_pr__cap_mim_m3_1 { return mim }
        default { return n }
    }
}

set joins {}
foreach row $rows { dict set xend $row {}; dict set lastkind $row {} }
foreach cl $clusters {
    set used {}
    foreach name [dict get $members $cl] {
        set row [dict get $devs $name row]
        if {[lsearch $used $row] < 0} { lappend used $row }
    }
    set x0 0
    foreach row $used {
        if {[dict get $xend $row] ne ""} { set x0 [expr {max($x0, [dict get $xend $row] + $mixgap)}] }
    }
    set started {}
    foreach name [dict get $members $cl] {
        set row [dict get $devs $name row]
        if {[lsearch $started $row] < 0} {
            set x $x0
            lappend started $row
        } else {
            set k1 [kind $name]
            set k2 [dict get $lastkind $row]
            set gap [expr {$k1 eq $k2 ? $devgap : ("hv" in [list $k1 $k2] ? $hvgap : $mixgap)}]
            set x [expr {[dict get $xend $row] + $gap}]
        }
        set y0 [expr {[lsearch $rows $row] * [u 1000]}]
        if {[dict exists $above $name]} {
            set x [expr {max($x, [lindex [dict get $devs [dict get $above $name] bb] 0])}]
        }
        lassign [place $name $x $y0] bb terms
        lset bb 1 [expr {[lindex $bb 1] - $y0}]
        lset bb 3 [expr {[lindex $bb 3] - $y0}]
        dict set devs $name bb $bb
        dict set devs $name y0 $y0
        dict set devs $name terms [lmap t $terms { lset t 2 [expr {[lindex $t 2] - $y0}] }]
        dict set xend $row [lindex $bb 2]
        dict set lastkind $row [kind $name]
    }
}

# CHANNELS
# Below each row runs a channel of metal3 tracks for its gate and bulk nets, above it one
# for its source, drain and plate nets. Tracks are packed left edge first, so a net's track
# is only as long as its terminals (and its strap) need. A quiet net's track runs between two
# VSS tracks at the bottom of every channel it is in.
set index 0
foreach row $rows {
    dict set chindex $row.bottom $index
    dict set chindex $row.row [expr {$index + 1}]
    dict set chindex $row.top [expr {$index + 2}]
    incr index 3
    set h 0
    foreach name [dict get $order $row] {
        set h [expr {max($h, [lindex [dict get $devs $name bb] 3])}]
    }
    dict set rowh $row $h
}

# A diode switch's storage-gate terminal joins its dummy on metal2 just above the devices. A
# riser of its own would run beside the switch's INS riser up to the channel, and INS moves by
# up to 0.3 V once the switch is open.
proc jog {name net side} {
    expr {[regexp {^xt2([abc])_[np]$} $name -> arr] && $net eq "g$arr" && $side eq "top"}
}

set xs {}
foreach name [dict keys $devs] {
    set row [dict get $devs $name row]
    foreach t [dict get $devs $name terms] {
        lassign $t side x y net layer
        if {[jog $name $net $side]} continue
        dict lappend xs $row.$side.$net $x
        dict lappend netch $net $row.$side
        lappend xall $x
    }
}
set xright [tcl::mathfunc::max {*}$xall]

# STRAPS
# A net in more than one channel gets a metal4 strap near its terminals. The supplies run on
# two straps left of the rows. A quiet net's strap runs between two VSS straps.
set m4 {}
proc m4free {x1 x2 i1 i2} {
    foreach o $::m4 {
        lassign $o a b c d
        if {$x1 < $b + 70 && $a < $x2 + 70 && $i1 <= $d && $c <= $i2} { return 0 }
    }
    return 1
}

# the MIM plates and their metal4 risers
foreach name [dict get $order c] {
    if {[kind $name] ne "mim"} continue
    lassign [dict get $devs $name bb] a b c d
    lappend m4 [list $a $c [dict get $chindex c.row] [dict get $chindex c.row]]
    foreach t [dict get $devs $name terms] {
        set x [lindex $t 1]
        lappend m4 [list [expr {$x - 40}] [expr {$x + 40}] [dict get $chindex c.bottom] [dict get $chindex c.top]]
    }
}

# A net with a MIM plate is split at the capacitor row, and each part gets its own strap.
set crow [dict get $chindex c.row]
set strapped {}
dict for {net chs} $netch {
    set chs [lsort -unique $chs]
    dict set netch $net $chs
    if {$net in {VSS VDD}} {
        foreach ch $chs { dict set chstrap $ch.$net [list [expr {$net eq "VSS" ? $xvss : $xvdd}] $net] }
        continue
    }
    if {"c.bottom" in $chs && "c.top" in $chs} {
        set parts [list [lmap ch $chs { expr {[dict get $chindex $ch] < $crow ? $ch : [continue]} }] \
                        [lmap ch $chs { expr {[dict get $chindex $ch] > $crow ? $ch : [continue]} }]]
    } else {
        set parts [list $chs]
    }
    set n 0
    foreach part $parts {
        incr n
        if {[llength $part] < 2} continue
        set is [lmap ch $part { dict get $chindex $ch }]
        set pts {}
        foreach ch $part { set pts [concat $pts [dict get $xs $ch.$net]] }
        set pts [lsort -integer $pts]
        set target [lindex $pts [expr {[llength $pts] / 2}]]
        # A storage gate's strap stands at its diode switch. Its tracks in the switch rows then
        # stay short, and no riser of a net that moves at the end of replication crosses them.
        if {$net in {ga gb gc} && "sw.top" in $part} {
            set target [lindex [lsort -integer [dict get $xs sw.top.$net]] 0]
        }
        lappend strapped [list $net:$n [tcl::mathfunc::min {*}$is] [tcl::mathfunc::max {*}$is] $target $part]
    }
}
# quiet nets first, then the longest straps
proc isquiet {key} { expr {[lsearch $::quiet [lindex [split $key :] 0]] >= 0} }
set strapped [lsort -command {apply {{p q} {
    set qp [isquiet [lindex $p 0]]
    set qq [isquiet [lindex $q 0]]
    if {$qp != $qq} { return [expr {$qq - $qp}] }
    expr {([lindex $q 2] - [lindex $q 1]) - ([lindex $p 2] - [lindex $p 1])}}}} $strapped]
foreach s $strapped {
    lassign $s key i1 i2 target part
    set net [lindex [split $key :] 0]
    set half [expr {[isquiet $key] ? $strapp + 40 : 40}]
    set found 0
    for {set k 0} {$k < 20000} {incr k} {
        set x [expr {$target + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 20}]
        if {$x - $half < 0} continue
        if {[m4free [expr {$x - $half}] [expr {$x + $half}] $i1 $i2]} { set found 1; break }
    }
    if {!$found} { error "no column for the strap of $net" }
    lappend m4 [list [expr {$x - $half}] [expr {$x + $half}] $i1 $i2]
    foreach ch $part { dict set chstrap $ch.$net [list $x $key] }
}

# TRACKS
proc span {ch net} {
    set pts [dict get $::xs $ch.$net]
    if {[dict exists $::chstrap $ch.$net]} { lappend pts [lindex [dict get $::chstrap $ch.$net] 0] }
    set pts [lsort -integer $pts]
    # at least 0.8 um long: metal3's least area
    return [list [lindex $pts 0] [expr {max([lindex $pts end], [lindex $pts 0] + 80)}]]
}

foreach row $rows {
    foreach side {bottom top} {
        set ch $row.$side
        set gates {}
        set others {}
        dict for {net chs} $netch {
            if {[lsearch $chs $ch] < 0} continue
            if {[lsearch $quiet $net] >= 0} { lappend gates $net } else { lappend others $net }
        }
        # quiet nets and their shields
        set tracks {}
        set k 0
        if {[llength $gates]} {
            set xr 0
            foreach g $gates {
                set xr [expr {max($xr, [lindex [span $ch $g] 1])}]
                if {[dict exists $chstrap $ch.$g]} {
                    set xr [expr {max($xr, [lindex [dict get $chstrap $ch.$g] 0] + $strapp)}]
                }
            }
            lappend tracks [list VSS $xvss $xr $k shield]
            foreach g $gates {
                lassign [span $ch $g] a b
                lappend tracks [list $g $a $b [incr k]]
                lappend tracks [list VSS $xvss $xr [incr k] shield]
            }
            incr k
        }
        # the rest, left edge first
        set items [lmap n $others { concat $n [span $ch $n] }]
        set items [lsort -integer -index 1 $items]
        set lineend {}
        foreach it $items {
            lassign $it net a b
            set t 0
            while {$t < [llength $lineend] && [lindex $lineend $t] + 80 + $trackend > $a} { incr t }
            if {$t == [llength $lineend]} { lappend lineend $b } else { lset lineend $t $b }
            lappend tracks [list $net $a $b [expr {$k + $t}]]
        }
        dict set chtracks $ch $tracks
        dict set chcount $ch [expr {$k + [llength $lineend]}]
    }
}

# rows lifted into place
set y 0
foreach row $rows {
    set gap [expr {$row eq "c" ? $capgap : $chgap}]
    dict set chy $row.bottom $y
    set y [expr {$y + [dict get $chcount $row.bottom] * $trackp + $gap}]
    dict set rowy $row $y
    set y [expr {$y + [dict get $rowh $row] + $gap}]
    dict set chy $row.top $y
    set y [expr {$y + [dict get $chcount $row.top] * $trackp + $chgap}]
}
set ytop $y

foreach name [dict keys $devs] {
    set dy [dict get $rowy [dict get $devs $name row]]
    set move [expr {$dy - [dict get $devs $name y0]}]
    select cell $name
    if {$move} { move [expr {$move > 0 ? "n" : "s"}] [expr {abs($move)}] }
    select clear
    lassign [dict get $devs $name bb] a b c d
    dict set devs $name bb [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
    dict set devs $name terms [lmap t [dict get $devs $name terms] {
        lset t 2 [expr {[lindex $t 2] + $dy}]
    }]
}
foreach j $joins {
    lassign $j name x1 y1 x2 y2
    set dy [expr {[dict get $rowy [dict get $devs $name row]] - [dict get $devs $name y0]}]
    paintbox metal1 $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
}

# track heights; every (channel, net) keeps the y of its track
dict for {ch tracks} $chtracks {
    set y0 [dict get $chy $ch]
    foreach t $tracks {
        lassign $t net a b k shield
        if {$shield ne ""} continue
        dict set tracky $ch.$net [expr {$y0 + $trackp / 2 + $k * $trackp}]
    }
}

# WELLS AND PLATES
# each run of PMOS in a row shares one VDD well, the 5 V devices one thick-oxide area; the
# MIM bottom plates are one VSS plate, which no capm.11 spacing concerns
foreach row $rows {
    set runs {}
    set run {}
    set runkind {}
    foreach name [dict get $order $row] {
        set k [kind $name]
        if {$k ne $runkind} {
            if {[llength $run]} { lappend runs [list $runkind $run] }
            set run {}
            set runkind $k
        }
        lappend run $name
    }
    if {[llength $run]} { lappend runs [list $runkind $run] }
    foreach r $runs {
        lassign $r k names
        set layer [dict get {p nwell hv hvi mim metal3 n {}} $k]
        if {$layer eq ""} continue
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach name $names {
            lassign [dict get $devs $name bb] a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
        paintbox $layer $x1 $y1 $x2 $y2
    }
}

# WIRES
# terminal to its track: metal1 pad, via1, metal2 up or down, via2 (metal4 and via3 from a MIM)
foreach name [dict keys $devs] {
    set row [dict get $devs $name row]
    foreach t [dict get $devs $name terms] {
        lassign $t side x y net layer
        if {[jog $name $net $side]} {
            regsub {^xt2} $name xt2d dummy
            set xd [tcl::mathfunc::min {*}[lmap d [dict get $devs $dummy terms] {
                expr {[lindex $d 3] eq $net && [lindex $d 0] eq "top" ? [lindex $d 1] : [continue]}
            }]]
            paintbox metal1 [expr {$x - 26}] [expr {$y - 64}] [expr {$x + 26}] $y
            paintbox via1 [expr {$x - 26}] [expr {$y - 58}] [expr {$x + 26}] [expr {$y - 6}]
            paintbox metal2 [expr {$x - 28}] [expr {$y - 64}] [expr {$xd + 28}] $y
            continue
        }
        set ty [dict get $tracky $row.$side.$net]
        if {$layer eq "metal4"} {
            if {$side eq "top"} {
                paintbox metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$ty + 40}]
            } else {
                paintbox metal4 [expr {$x - 40}] [expr {$ty - 40}] [expr {$x + 40}] [expr {$y + 40}]
            }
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
}

proc strap {x ys} {
    set ys [lsort -integer $ys]
    paintbox metal4 [expr {$x - 40}] [expr {[lindex $ys 0] - 40}] [expr {$x + 40}] [expr {[lindex $ys end] + 40}]
    foreach y $ys { paintbox via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}] }
}

# the tracks, and each strap with a via on every track of its net
set straps {}
set shields {}
dict for {ch tracks} $chtracks {
    foreach t $tracks {
        lassign $t net a b k
        set ty [expr {[dict get $chy $ch] + $trackp / 2 + $k * $trackp}]
        paintbox metal3 [expr {$a - 40}] [expr {$ty - $trackw / 2}] [expr {$b + 40}] [expr {$ty + $trackw / 2}]
        if {[llength $t] > 4} { dict lappend straps VSS $xvss $ty; continue }
        if {![dict exists $chstrap $ch.$net]} continue
        lassign [dict get $chstrap $ch.$net] x key
        dict lappend straps $key $x $ty
        # a quiet net's shield straps land on the VSS tracks beside its own
        if {[lsearch $quiet $net] >= 0} {
            foreach dx [list -$strapp $strapp] {
                dict lappend shields $key/$dx [expr {$x + $dx}] [expr {$ty - $trackp}] [expr {$x + $dx}] [expr {$ty + $trackp}]
            }
        }
    }
}
foreach part [list $straps $shields] {
    dict for {key xys} $part {
        set ys [lmap {x y} $xys { set y }]
        if {[llength $ys] > 1 || $key in {VSS VDD}} { strap [lindex $xys 0] $ys }
    }
}

# PORTS
# each port labelled on the first track of its net
set index 0
foreach p $ports {
    incr index
    foreach row $rows {
        set done 0
        foreach side {bottom top} {
            set ch $row.$side
            foreach t [dict get $chtracks $ch] {
                lassign $t net a b k
                if {$net ne $p} continue
                set ty [expr {[dict get $chy $ch] + $trackp / 2 + $k * $trackp}]
                box values [expr {$a - 40}] [expr {$ty - 40}] [expr {$a + 40}] [expr {$ty + 40}]
                label $p c metal3
                port make $index
                set done 1
                break
            }
            if {$done} break
        }
        if {$done} break
    }
}

select top cell
save copier
gds write ../copier.gds
puts "copier: [llength [dict keys $devs]] devices, [expr {($xright - $xvdd + 80) / 200.0}] x [expr {$ytop / 200.0}] um"
quit -noprompt
