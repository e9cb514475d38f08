# ------------------------------------------------------------------------------------------------
# argic_sicore.tcl   memory core layout from the kit's device generators
# ------------------------------------------------------------------------------------------------

# ---- device sizes (um) -------------------------------------------------------------------------
set mem_w    2    ;# memory NMOS unit
set mem_l    16
set cap_w    8    ;# gate capacitor unit
set cap_l    15
set j_w      2    ;# J PMOS unit, per finger (two fingers: W=4 nf=2)
set j_l      4
set j_nf     2
set casc_w   8    ;# memory and J cascodes
set casc_l   1
set tap_w    0.5  ;# common-mode taps and sinks
set tap_l    16
set tapc_l   1
set cm_w     2    ;# common-mode PMOS diode and mirror
set cm_l     4
set cmc_l    1
set sw_w     1    ;# memory-gate switch halves
set dum_w    0.5  ;# their dummies
set cms_w    1    ;# common-mode output switches
set sw_l     0.15
set park_l   1    ;# PMOS that face a VDD-level net

# ---- routing grid (um) -------------------------------------------------------------------------
set dev_gap    1.2   ;# between devices in a row
set sw_gap     3.4   ;# rows with switches: room for the jogs
set jog        1.4   ;# summing-node strip of a switch, moved off its neighbour
set chan_pad   1.0   ;# row edge to first or last track
set pitch      0.7   ;# track pitch, metal2
set wire       0.3   ;# track width, metal2
set stub       0.26  ;# stub width, metal1; via1 is stub x stub
set trunk_gap  0.8   ;# pitch of the vertical metal1 trunks
set ring_pad   1.4   ;# devices to guard ring

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# ---- units -------------------------------------------------------------------------------------
proc u {um} { return [expr {int(round($um * 200.0))}] }
proc um {i} { return [expr {$i / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

# ---- device table ------------------------------------------------------------------------------
# Each entry: name kind w l nf gate drain source. For nf=2 the middle diffusion is the drain.
# Rows run bottom to top.
set on_vss {VSS VSS VSS}
set on_vdd {VDD VDD VDD}
set rows {}

# memory NMOS, common centroid A+ B- B+ A- / A- B+ B- A+
lappend rows [list \
    [list DMM1 n $mem_w $mem_l 1 {*}$on_vss] \
    [list MMAP1 n $mem_w $mem_l 1 gap xap VSS] [list MMBN1 n $mem_w $mem_l 1 gbn xbn VSS] \
    [list MMBP1 n $mem_w $mem_l 1 gbp xbp VSS] [list MMAN1 n $mem_w $mem_l 1 gan xan VSS] \
    [list DMM2 n $mem_w $mem_l 1 {*}$on_vss]]
lappend rows [list \
    [list DMM3 n $mem_w $mem_l 1 {*}$on_vss] \
    [list MMAN2 n $mem_w $mem_l 1 gan xan VSS] [list MMBP2 n $mem_w $mem_l 1 gbp xbp VSS] \
    [list MMBN2 n $mem_w $mem_l 1 gbn xbn VSS] [list MMAP2 n $mem_w $mem_l 1 gap xap VSS] \
    [list DMM4 n $mem_w $mem_l 1 {*}$on_vss]]

# gate capacitors, same centroid
lappend rows [list \
    [list DCG1 n $cap_w $cap_l 1 {*}$on_vss] \
    [list CGAP1 n $cap_w $cap_l 1 gap VSS VSS] [list CGBN1 n $cap_w $cap_l 1 gbn VSS VSS] \
    [list CGBP1 n $cap_w $cap_l 1 gbp VSS VSS] [list CGAN1 n $cap_w $cap_l 1 gan VSS VSS] \
    [list DCG2 n $cap_w $cap_l 1 {*}$on_vss]]
lappend rows [list \
    [list DCG3 n $cap_w $cap_l 1 {*}$on_vss] \
    [list CGAN2 n $cap_w $cap_l 1 gan VSS VSS] [list CGBP2 n $cap_w $cap_l 1 gbp VSS VSS] \
    [list CGBN2 n $cap_w $cap_l 1 gbn VSS VSS] [list CGAP2 n $cap_w $cap_l 1 gap VSS VSS] \
    [list DCG4 n $cap_w $cap_l 1 {*}$on_vss]]

# replica memory diode and common-mode taps
lappend rows [list \
    [list RM1 n $mem_w $mem_l 1 VCMR rx VSS] [list TAPP n $tap_w $tap_l 1 gap cmt VSS] \
    [list TAPN n $tap_w $tap_l 1 gan cmt VSS] [list RM2 n $mem_w $mem_l 1 VCMR rx VSS]]

# common-mode sinks
lappend rows [list \
    [list CMSP1 n $tap_w $tap_l 1 VCMR cmsps VSS] [list CMSN1 n $tap_w $tap_l 1 VCMR cmsns VSS] \
    [list CMSN2 n $tap_w $tap_l 1 VCMR cmsns VSS] [list CMSP2 n $tap_w $tap_l 1 VCMR cmsps VSS]]

# NMOS cascodes and common-mode output switches
lappend rows [list \
    [list MCAP n $casc_w $casc_l 1 VBNC NAP xap] [list MCBP n $casc_w $casc_l 1 VBNC NBP xbp] \
    [list MCAN n $casc_w $casc_l 1 VBNC NAN xan] [list MCBN n $casc_w $casc_l 1 VBNC NBN xbn] \
    [list RMC n $casc_w $casc_l 1 VBNC VCMR rx] [list TAPC n $tap_w $tapc_l 1 VBNC cmd cmt] \
    [list CMSCP n $tap_w $tapc_l 1 VBNC cmsp cmsps] [list CMSCN n $tap_w $tapc_l 1 VBNC cmsn cmsns] \
    [list OSNP n $cms_w $sw_l 1 P2 cmop NBP] [list ODNP n $cms_w $sw_l 1 P2B cmop VSS] \
    [list KSNP n $cms_w $sw_l 1 P2 cmsp NBP] [list OSNN n $cms_w $sw_l 1 P2 cmon NBN] \
    [list ODNN n $cms_w $sw_l 1 P2B cmon VSS] [list KSNN n $cms_w $sw_l 1 P2 cmsn NBN]]

# memory-gate switches, NMOS halves and dummies
set row {}
foreach {c node g ph phb} {AP NAP gap P1A P1AB BP NBP gbp P2A P2AB AN NAN gan P1A P1AB BN NBN gbn P2A P2AB} {
    lappend row [list DN$c n $dum_w $sw_l 1 $phb $g $g] [list SN$c n $sw_w $sw_l 1 $ph $node $g]
}
lappend rows $row
set nmos_rows [llength $rows]
set pmos_first [llength $rows]

# memory-gate switches, PMOS halves and dummies
set row {}
foreach {c node g ph phb} {AP NAP gap P1A P1AB BP NBP gbp P2A P2AB AN NAN gan P1A P1AB BN NBN gbn P2A P2AB} {
    lappend row [list DP$c p $dum_w $sw_l 1 $ph $g $g] [list SP$c p $sw_w $sw_l 1 $phb $node $g]
}
lappend rows $row

# PMOS cascodes and common-mode output switches
lappend rows [list \
    [list MJCAP p $casc_w $casc_l 1 VBPC NAP jap] [list MJCBP p $casc_w $casc_l 1 VBPC NBP jbp] \
    [list MJCAN p $casc_w $casc_l 1 VBPC NAN jan] [list MJCBN p $casc_w $casc_l 1 VBPC NBN jbn] \
    [list RJC p $casc_w $casc_l 1 VBPC VCMR rj] [list CMDC p $cm_w $cmc_l 1 VBPC cmd cmds] \
    [list CMOCP p $cm_w $cmc_l 1 VBPC cmop cmops] [list CMOCN p $cm_w $cmc_l 1 VBPC cmon cmons] \
    [list OSPP p $cms_w $sw_l 1 P2B cmop NBP] [list KSPP p $cms_w $park_l 1 P2B cmsp NBP] \
    [list KDPP p $cms_w $park_l 1 P2 cmsp VDD] [list OSPN p $cms_w $sw_l 1 P2B cmon NBN] \
    [list KSPN p $cms_w $park_l 1 P2B cmsn NBN] [list KDPN p $cms_w $park_l 1 P2 cmsn VDD]]

# common-mode diode, mirror outputs and replica J
lappend rows [list \
    [list CMOP p $cm_w $cm_l 1 cmd cmops VDD] [list CMD p $cm_w $cm_l 1 cmd cmds VDD] \
    [list CMON p $cm_w $cm_l 1 cmd cmons VDD] \
    [list RJ1 p $j_w $j_l $j_nf VBP rj VDD] [list RJ2 p $j_w $j_l $j_nf VBP rj VDD]]

# J PMOS, same centroid
lappend rows [list \
    [list DJ1 p $j_w $j_l $j_nf {*}$on_vdd] \
    [list MJAP1 p $j_w $j_l $j_nf VBP jap VDD] [list MJBN1 p $j_w $j_l $j_nf VBP jbn VDD] \
    [list MJBP1 p $j_w $j_l $j_nf VBP jbp VDD] [list MJAN1 p $j_w $j_l $j_nf VBP jan VDD] \
    [list DJ2 p $j_w $j_l $j_nf {*}$on_vdd]]
lappend rows [list \
    [list DJ3 p $j_w $j_l $j_nf {*}$on_vdd] \
    [list MJAN2 p $j_w $j_l $j_nf VBP jan VDD] [list MJBP2 p $j_w $j_l $j_nf VBP jbp VDD] \
    [list MJBN2 p $j_w $j_l $j_nf VBP jbn VDD] [list MJAP2 p $j_w $j_l $j_nf VBP jap VDD] \
    [list DJ4 p $j_w $j_l $j_nf {*}$on_vdd]]

# ---- channel spacing (um) ----------------------------------------------------------------------
# Least distance from a row's top to the next row's bottom, for the wells between them.
array set chan_min [list $pmos_first 6.0]

# ---- generator geometry ------------------------------------------------------------------------
# Reads a generated device's contacts back from its .mag: polycont = gate pads, diffc = strips.
proc dev_geometry {def} {
    global out geo
    if {[info exists geo($def)]} { return $geo($def) }
    cellname filepath $def [file normalize $out]
    load $def
    save
    set fh [open $out/$def.mag]
    set section ""
    set pads {}
    set strips {}
    set bb {1e9 1e9 -1e9 -1e9}
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} { continue }
        if {$section eq "checkpaint"} { continue }
        set bb [list [expr {min([lindex $bb 0],$x0)}] [expr {min([lindex $bb 1],$y0)}] \
                     [expr {max([lindex $bb 2],$x1)}] [expr {max([lindex $bb 3],$y1)}]]
        if {$section eq "polycont"} { lappend pads [list $x0 $y0 $x1 $y1] }
        if {$section in {ndiffc pdiffc}} { lappend strips [list $x0 $y0 $x1 $y1] }
    }
    close $fh
    set geo($def) [list $bb [lsort -integer -index 0 $pads] [lsort -integer -index 0 $strips]]
    return $geo($def)
}

# A short switch's summing-node strip, when its other strip is another net
proc jogs {dev net} {
    lassign $dev name kind w l nf g d s
    return [expr {$l < 0.5 && $s ne $d && $net in {NAP NBP NAN NBN}}]
}

# Places one device with its lower-left corner at (x, y), internal units; records its terminals.
proc place_device {dev x y {record 1}} {
    global top term_gate term_sd half_stub jog
    lassign $dev name kind w l nf g d s
    set gen [expr {$kind eq "n" ? "sky130::sky130_fd_pr__nfet_01v8" : "sky130::sky130_fd_pr__pfet_01v8"}]
    box values $x $y $x $y
    magic::gencell $gen $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 full_metal 1
    set def [instance list celldef $name]
    lassign [dev_geometry $def] bb pads strips
    load $top
    set dx [expr {$x - [lindex $bb 0]}]
    set dy [expr {$y - [lindex $bb 1]}]

    # gate pads joined by one metal1 bar
    set px0 [expr {[lindex $pads 0 0] + $dx - 6}]
    set px1 [expr {[lindex $pads end 2] + $dx + 6}]
    set py0 [expr {[lindex $pads 0 1] + $dy - 6}]
    set py1 [expr {[lindex $pads 0 3] + $dy + 6}]
    if {$record} { rect metal1 $px0 $py0 $px1 $py1 }
    lappend term_gate [list $g [expr {($px0 + $px1) / 2}] [expr {($py0 + $py1) / 2}]]

    # strips: S D for one finger, S D S for two
    set nets [expr {$nf == 1 ? [list $s $d] : [list $s $d $s]}]
    foreach st $strips net $nets side [lrange {-1 1 1} 0 [llength $strips]-1] {
        set sx [expr {$dx + ([lindex $st 0] + [lindex $st 2]) / 2}]
        set sy [expr {$dy + ([lindex $st 1] + [lindex $st 3]) / 2}]

        # A summing node's strip beside another net's leaves sideways and then upward: run down
        # beside the gate strip, it coupled ~2 fF from the node into the held gate (HD2 -57 dBc).
        if {[jogs $dev $net]} {
            set yj [expr {$dy + [lindex $st 1] - [u 0.25]}]
            set xj [expr {$sx + $side * [u $jog]}]
            if {$record} {
                rect metal1 [expr {$sx - $half_stub}] $yj [expr {$sx + $half_stub}] $sy
                rect metal1 [expr {min($sx, $xj) - $half_stub}] [expr {$yj - $half_stub}] \
                            [expr {max($sx, $xj) + $half_stub}] [expr {$yj + $half_stub}]
            }
            lappend term_gate [list $net $xj $yj]
            continue
        }
        lappend term_sd [list $net $sx $sy]
    }
    return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
}

set half_stub [expr {[u $stub] / 2}]
set half_wire [expr {[u $wire] / 2}]

# ---- top cell ----------------------------------------------------------------------------------
set top argic_sicore
load $top
tech unlock *
snap internal
set row_gates {}
set row_sds {}
set row_bottom {}
set row_top {}

# Channel c lies below row c: row c-1's gates go up into it, row c's strips down.
# A jogged summing-node strip goes up, with the gates.
proc channel_nets {rowdef} {
    set gates {}
    set sds {}
    foreach dev $rowdef {
        lassign $dev name kind w l nf g d s
        lappend gates $g
        foreach net [list $d $s] {
            if {[jogs $dev $net]} { lappend gates $net } else { lappend sds $net }
        }
    }
    return [list [lsort -unique $gates] [lsort -unique $sds]]
}

# Places a row from x0 at height y; returns its width and top. With record 0 it only measures.
proc place_row {rowdef x0 y record} {
    global dev_gap sw_gap
    set gap $dev_gap
    foreach dev $rowdef { if {[lindex $dev 3] < 0.5} { set gap $sw_gap } }
    set x $x0
    set ytop $y
    foreach dev $rowdef {
        lassign [place_device $dev $x $y $record] wd ht
        set ytop [expr {max($ytop, $y + $ht)}]
        set x [expr {$x + $wd + [u $gap]}]
        if {!$record} {
            select cell [lindex $dev 0]
            delete
            select clear
        }
    }
    return [list [expr {$x - [u $gap] - $x0}] $ytop]
}

# Track order in a channel: gate-only nets, shared, strip-only; a grounded shield ("|") is laid on
# each side of a memory gate or summing node, whose neighbours otherwise couple tens of fF into it.
set sensitive {gap gbp gan gbn NAP NBP NAN NBN}
proc channel_slots {ln un} {
    global sensitive
    set order {}
    foreach n $ln { if {$n ni $un} { lappend order $n } }
    foreach n $ln { if {$n in $un} { lappend order $n } }
    foreach n $un { if {$n ni $ln} { lappend order $n } }
    set slots {}
    foreach n $order {
        if {$n in $sensitive} {
            if {[lindex $slots end] ne "|"} { lappend slots | }
            lappend slots $n |
        } else {
            lappend slots $n
        }
    }
    return $slots
}

# ---- measure -----------------------------------------------------------------------------------
set nrows [llength $rows]
set row_width {}
foreach rowdef $rows {
    lappend row_width [lindex [place_row $rowdef 0 0 0] 0]
}
set width [tcl::mathfunc::max {*}$row_width]
set term_gate {}
set term_sd {}

# ---- place, rows centred -----------------------------------------------------------------------
set y 0
set below {}
for {set r 0} {$r < $nrows} {incr r} {
    set rowdef [lindex $rows $r]
    lassign [channel_nets $rowdef] gates sds
    set ntracks [llength [channel_slots [lsort -unique $below] $sds]]
    set h [expr {2 * $chan_pad + $ntracks * $pitch}]
    if {[info exists chan_min($r)] && $chan_min($r) > $h} { set h $chan_min($r) }
    set y [expr {$y + [u $h]}]
    lappend row_bottom $y

    set g0 [llength $term_gate]
    set s0 [llength $term_sd]
    set x0 [expr {(($width - [lindex $row_width $r]) / 2 / 10) * 10}]
    set ytop [lindex [place_row $rowdef $x0 $y 1] 1]
    lappend row_top $ytop
    lappend row_gates [lrange $term_gate $g0 end]
    lappend row_sds [lrange $term_sd $s0 end]
    set below $gates
    set y $ytop
}

# ---- wells and rings ---------------------------------------------------------------------------
set rx0 [expr {-[u $ring_pad]}]
set rx1 [expr {$width + [u $ring_pad]}]
set nbot [expr {[lindex $row_bottom 0] - [u $ring_pad]}]
set ntop [expr {[lindex $row_top [expr {$nmos_rows - 1}]] + [u $ring_pad]}]
set pbot [expr {[lindex $row_bottom $pmos_first] - [u $ring_pad]}]
set ptop [expr {[lindex $row_top end] + [u $ring_pad]}]

# substrate ring on VSS around the NMOS
box values $rx0 $nbot $rx1 $ntop
sky130::subconn_guard_draw
# n-well and its ring on VDD around the PMOS
box values $rx0 $pbot $rx1 $ptop
sky130::nwell_draw

# tap rungs across the rings between rows: every diffusion within the latch-up distance of a tap
proc rung {y ctype dtype} {
    global rx0 rx1
    rect locali $rx0 [expr {$y - 17}] $rx1 [expr {$y + 17}]
    rect $dtype $rx0 [expr {$y - 17}] $rx1 [expr {$y + 17}]
    rect $ctype [expr {$rx0 + 60}] [expr {$y - 17}] [expr {$rx1 - 60}] [expr {$y + 17}]
}
for {set c 1} {$c < $nmos_rows} {incr c} {
    rung [expr {([lindex $row_top [expr {$c - 1}]] + [lindex $row_bottom $c]) / 2}] psc psd
}
for {set c [expr {$pmos_first + 1}]} {$c < $nrows} {incr c} {
    rung [expr {([lindex $row_top [expr {$c - 1}]] + [lindex $row_bottom $c]) / 2}] nsc nsd
}

# ---- channel routing ---------------------------------------------------------------------------
# Tracks: metal2, one per net and channel; stubs: metal1, straight from each terminal.
set track_y {}
set shields {}
proc via {x y} {
    global half_stub
    rect via1 [expr {$x - $half_stub}] [expr {$y - $half_stub}] [expr {$x + $half_stub}] [expr {$y + $half_stub}]
}

for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [lindex $row_gates [expr {$c - 1}]] : {}}]
    set upper [expr {$c < $nrows ? [lindex $row_sds $c] : {}}]
    set ybase [expr {$c > 0 ? [lindex $row_top [expr {$c - 1}]] : 0}]
    set ln {}
    set un {}
    foreach t $lower { lappend ln [lindex $t 0] }
    foreach t $upper { lappend un [lindex $t 0] }
    set ln [lsort -unique $ln]
    set un [lsort -unique $un]
    set xright 0
    foreach t [concat $lower $upper] { set xright [expr {max($xright, [lindex $t 1])}] }

    set k -1
    foreach n [channel_slots $ln $un] {
        incr k
        set ty [expr {$ybase + [u $chan_pad] + $k * [u $pitch] + [u $pitch] / 2}]
        if {$n eq "|"} {
            lappend shields [list $ty $xright]
            continue
        }
        set xs {}
        foreach t $lower {
            lassign $t net x yt
            if {$net ne $n} { continue }
            rect metal1 [expr {$x - $half_stub}] $yt [expr {$x + $half_stub}] [expr {$ty + $half_stub + 10}]
            via $x $ty
            lappend xs $x
        }
        foreach t $upper {
            lassign $t net x yt
            if {$net ne $n} { continue }
            rect metal1 [expr {$x - $half_stub}] [expr {$ty - $half_stub - 10}] [expr {$x + $half_stub}] $yt
            via $x $ty
            lappend xs $x
        }
        # stubs of one net that meet a track close together are bridged, or they leave a notch
        set xs [lsort -integer $xs]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < [u 0.6]} {
                rect metal1 [expr {$xa - $half_stub}] [expr {$ty - $half_stub - 10}] [expr {$xb + $half_stub}] [expr {$ty + $half_stub + 10}]
            }
        }
        dict lappend track_y $n [list $ty [lindex $xs 0] [lindex $xs end]]
    }
}

# ---- trunks ------------------------------------------------------------------------------------
# Vertical metal1 at the left (VSS on the ring's edge) and VDD on the n-well ring's right edge.
set ports {NAP NBP NAN NBN P1A P1AB P2A P2AB P2 P2B VBP VBPC VBN VBNC VDD VSS}
set probes {gap gbp gan gbn VCMR}
set tx [expr {$rx0 - [u 1.2]}]
set label_at {}
set shield_cols {}
set last_shield 0
foreach n [lsort [dict keys $track_y]] {
    set tracks [dict get $track_y $n]
    set guard [expr {$n in $sensitive && [llength $tracks] > 1}]
    if {$guard && !$last_shield} {
        lappend shield_cols [list $tx [lindex $tracks 0 0] [lindex $tracks end 0]]
        set tx [expr {$tx - [u $trunk_gap]}]
    }
    set last_shield 0
    if {$n eq "VSS"} {
        set x $rx0
    } elseif {$n eq "VDD"} {
        set x $rx1
    } elseif {[llength $tracks] > 1} {
        set x $tx
        set tx [expr {$tx - [u $trunk_gap]}]
    } else {
        set x ""
    }
    if {$guard} {
        lappend shield_cols [list $tx [lindex $tracks 0 0] [lindex $tracks end 0]]
        set tx [expr {$tx - [u $trunk_gap]}]
        set last_shield 1
    }
    set ymin 1e12
    set ymax -1e12
    foreach t $tracks {
        lassign $t ty xa xb
        if {$x ne ""} {
            set xa [expr {min($xa, $x)}]
            set xb [expr {max($xb, $x)}]
            via $x $ty
            set ymin [expr {min($ymin, $ty)}]
            set ymax [expr {max($ymax, $ty)}]
        }
        rect metal2 [expr {$xa - $half_stub - 20}] [expr {$ty - $half_wire}] \
                    [expr {$xb + $half_stub + 20}] [expr {$ty + $half_wire}]
    }
    if {$x ne ""} {
        if {$n eq "VSS"} { set ymin [expr {min($ymin, $nbot)}]; set ymax [expr {max($ymax, $ntop)}] }
        if {$n eq "VDD"} { set ymin [expr {min($ymin, $pbot)}]; set ymax [expr {max($ymax, $ptop)}] }
        rect metal1 [expr {$x - $half_stub}] [expr {$ymin - $half_stub - 20}] \
                    [expr {$x + $half_stub}] [expr {$ymax + $half_stub + 20}]
        dict set label_at $n [list metal1 $x [expr {($ymin + $ymax) / 2}]]
    } else {
        lassign [lindex $tracks 0] ty xa xb
        dict set label_at $n [list metal2 [expr {($xa + $xb) / 2}] $ty]
    }
}

# ---- shields -----------------------------------------------------------------------------------
# Grounded metal2 tracks and metal1 columns, tied to the VSS trunk and to each other.
set xfar [expr {$tx + [u $trunk_gap] - [u 0.6]}]
set symin $nbot
set symax $ntop
foreach sh $shields {
    lassign $sh ty xb
    rect metal2 $xfar [expr {$ty - $half_wire}] [expr {$xb + [u 0.6]}] [expr {$ty + $half_wire}]
    via $rx0 $ty
    set symin [expr {min($symin, $ty)}]
    set symax [expr {max($symax, $ty)}]
}
rect metal1 [expr {$rx0 - $half_stub}] [expr {$symin - $half_stub - 20}] [expr {$rx0 + $half_stub}] [expr {$symax + $half_stub + 20}]
foreach col $shield_cols {
    lassign $col x ya yb
    set ya [expr {$ya - [u 1.0]}]
    set yb [expr {$yb + [u 1.0]}]
    rect metal1 [expr {$x - $half_stub}] $ya [expr {$x + $half_stub}] $yb
    foreach sh $shields {
        set ty [lindex $sh 0]
        if {$ty > $ya + $half_stub && $ty < $yb - $half_stub} { via $x $ty }
    }
}

# rail trunks contact their rings along the rings' sides
rect viali [expr {$rx0 - 17}] [expr {$nbot + [u 0.5]}] [expr {$rx0 + 17}] [expr {$ntop - [u 0.5]}]
rect viali [expr {$rx1 - 17}] [expr {$pbot + [u 0.5]}] [expr {$rx1 + 17}] [expr {$ptop - [u 0.5]}]

# VBN enters the core and goes nowhere: a pin pad of its own
set vbn_x [expr {$tx - [u 1.0]}]
rect metal2 [expr {$vbn_x - [u 0.3]}] 0 [expr {$vbn_x + [u 0.3]}] [u 0.6]
dict set label_at VBN [list metal2 $vbn_x [u 0.3]]

# ---- labels ------------------------------------------------------------------------------------
set idx 0
foreach n [concat $ports $probes] {
    lassign [dict get $label_at $n] layer x y
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $n FreeSans 0.3 0 0 0 c $layer
    if {$n in $ports} {
        port make [incr idx]
    }
}

# ---- write -------------------------------------------------------------------------------------
select top cell
lassign [box values] bx0 by0 bx1 by1
puts "argic_sicore size [um [expr {$bx1 - $bx0}]] x [um [expr {$by1 - $by0}]] um"
cellname filepath $top [file normalize $out]
save
gds write $out/$top.gds
quit -noprompt
