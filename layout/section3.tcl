# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/section3.tcl OUT.gds

set out [lindex $argv end]
set pr $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Magic's own npn generator gives GDS that the kit's deck refuses, so the
# kit's npn13G2 cell is read as it is.
gds readonly true
gds read $pr
cellname create section3
load section3
box 0 0 0 0

# PLAN
set track_pitch 1.0
set row_gap 2.0
set trunk_pitch 1.0
# Signal trunks alternate with quiet ones, to keep the coupling between the two
# sides of a node pair low.
set trunks {
    VSS ap VCM an VDDA OUTP CMFB_EN OUTN VB INP tin INN
    tq tf t5 t6 ga gb
    xcma_enb xcma_vbl xcma_sd xcma_dd xcma_ss xcma_tp xcma_tn
    xcmb_enb xcmb_vbl xcmb_sd xcmb_dd xcmb_ss xcmb_tp xcmb_tn
}
set caps_x 2.0
set channel_x [expr {$caps_x + 34.0}]
set rows_x [expr {$channel_x + [llength $trunks] * $trunk_pitch + 1.0}]
set stubs {}

# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One cut between two metals, with pads that meet every enclosure rule.
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# A net leaves a block as a Metal3 track ending at x; the channel joins it later.
proc stub {net x y} {
    lappend ::stubs [list $net $x $y]
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# MOS ROWS
# Each device is {type w l nf drain gate source}, w per finger. Gates leave
# upwards to tracks above the row, sources and drains downwards to tracks
# below it, and every track runs left into the channel.
# Narrow devices get their gate contact further out, because the generator's
# own spacing leaves Metal1 notches against the dogbone contacts.
proc mos_cell {type w l nf} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf m 1 \
        guard 0 topc 1 botc 0 viagate 100 viasrc 100 viadrn 100 doports 0 \
        gate_to_polycont [gate_base $w]]
}

proc gate_base {w} {
    return [expr {$w < 0.6 ? 0.40 : 0.22}]
}

# Centre of the gate contact above the gate edge, after the generator's dogbone rules
proc gate_contact {w l} {
    set offset [gate_base $w]
    if {$w < 0.3 && $l < 0.3} {
        set offset [expr {$offset + (0.3 - $w) / 2.0}]
    }
    return $offset
}

proc mos_row {type y devices} {
    global rows_x track_pitch

    # tracks
    set gate_nets {}
    set diff_nets {}
    set top 0.0
    set width 0.0
    foreach device $devices {
        lassign $device - w l nf drain gate source
        if {[lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
        foreach net [list $drain $source] {
            if {[lsearch $diff_nets $net] < 0} {lappend diff_nets $net}
        }
        set top [expr {max($top, $w / 2.0 + [gate_contact $w $l] + 0.4)}]
        set width [expr {$width + $nf * ($l + 0.38) + 0.3 + 0.8}]
    }
    set bottom 0.0
    foreach device $devices {
        lassign $device - w
        set bottom [expr {max($bottom, $w / 2.0 + 0.5)}]
    }
    set supply [expr {$type eq "nmos" ? "VSS" : "VDDA"}]
    if {[lsearch $diff_nets $supply] < 0} {lappend diff_nets $supply}
    set diff_nets [concat [lsearch -all -inline -not $diff_nets $supply] [list $supply]]
    set centre [expr {$y + $bottom + [llength $diff_nets] * $track_pitch + 1.0}]
    set x_left $rows_x
    set x_right [expr {$rows_x + 2.0 + $width}]
    foreach net $gate_nets {
        set gate_y($net) [expr {$centre + $top + 0.3 + [lsearch $gate_nets $net] * $track_pitch}]
        hwire metal3 $x_left $x_right $gate_y($net)
        stub $net $x_left $gate_y($net)
    }
    foreach net $diff_nets {
        set diff_y($net) [expr {$centre - $bottom - 0.3 - [lsearch $diff_nets $net] * $track_pitch}]
        hwire metal3 $x_left $x_right $diff_y($net)
        stub $net $x_left $diff_y($net)
    }

    # devices
    set x [expr {$x_left + 1.5}]
    foreach device $devices {
        lassign $device - w l nf drain gate source
        set pitch [expr {$l + 0.38}]
        set half [expr {($nf * $pitch + 0.3) / 2.0}]
        set x [expr {$x + $half}]
        place [mos_cell $type $w $l $nf] $x [expr {$centre + ([gate_contact $w $l] - 0.03) / 2.0}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set gy [expr {$centre + $w / 2.0 + [gate_contact $w $l]}]
            vwire metal2 $gx $gy [expr {$gate_y($gate) + 0.15}]
            via 2 $gx $gate_y($gate)
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $source : $drain}]
            if {$w < 0.6} {
                rect metal1 [expr {$sx - 0.15}] [expr {$centre - 0.25}] [expr {$sx + 0.15}] [expr {$centre + 0.1}]
            }
            vwire metal2 $sx $centre [expr {$diff_y($net) - 0.15}]
            via 2 $sx $diff_y($net)
        }
        set x [expr {$x + $half + 0.8}]
    }

    # body tie along the row, joined to the supply track at both ends
    set tie_type [expr {$type eq "nmos" ? "psc" : "nsc"}]
    if {$type eq "nmos"} {
        set tie_y [expr {$diff_y($supply) - 1.0}]
    } else {
        set tie_y [expr {$gate_y([lindex $gate_nets end]) + 1.0}]
    }
    rect [expr {$type eq "nmos" ? "psd" : "nsd"}] $x_left [expr {$tie_y - 0.15}] $x_right [expr {$tie_y + 0.15}]
    rect $tie_type [expr {$x_left + 0.07}] [expr {$tie_y - 0.08}] [expr {$x_right - 0.07}] [expr {$tie_y + 0.08}]
    rect metal1 $x_left [expr {$tie_y - 0.15}] $x_right [expr {$tie_y + 0.15}]
    foreach tx [list [expr {$x_left + 0.5}] [expr {$x_right - 0.5}]] {
        via 1 $tx $tie_y
        vwire metal2 $tx $tie_y $diff_y($supply)
        via 2 $tx $diff_y($supply)
    }
    set row_top [expr {$gate_y([lindex $gate_nets end]) + 0.5}]
    if {$type eq "pmos"} {
        rect nwell [expr {$x_left - 0.5}] [expr {$diff_y($supply) - 0.2}] [expr {$x_right + 0.5}] [expr {$tie_y + 0.6}]
        set row_top [expr {$tie_y + 0.6}]
    }
    return $row_top
}

# NPN ROWS
# The kit cell has its emitter on Metal2 at the centre, the collector on a
# Metal1 bar above it and the base on a Metal1 bar below. Rows share one
# base bar and one emitter bar; each collector rises to its own track.
set npn_pitch_x 6.7
set npn_pitch_y 7.11

proc npn_row {y base collectors} {
    global rows_x npn_pitch_x
    set nets [lsort -unique $collectors]
    set count [llength $collectors]
    set x_left $rows_x
    set x_right [expr {$rows_x + 1.5 + $count * $npn_pitch_x}]
    foreach net $nets {
        set track_y($net) [expr {$y + 1.75 + [lsearch $nets $net] * 0.6}]
        hwire metal3 $x_left $x_right $track_y($net)
        stub $net $x_left $track_y($net)
    }
    hwire metal1 [expr {$x_left + 0.2}] $x_right [expr {$y - 1.14}] 0.24
    via 1 [expr {$x_left + 0.3}] [expr {$y - 1.14}]
    via 2 [expr {$x_left + 0.3}] [expr {$y - 1.14}]
    stub $base [expr {$x_left + 0.3}] [expr {$y - 1.14}]
    hwire metal2 [expr {$x_left + 0.9}] $x_right [expr {$y - 0.0075}] 1.555
    via 2 [expr {$x_left + 1.2}] $y
    hwire metal3 $x_left [expr {$x_left + 1.2}] $y
    stub VSS $x_left $y
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x_left + 1.5 + ($i + 0.5) * $npn_pitch_x}]
        place npn13G2 $x $y
        set net [lindex $collectors $i]
        via 1 $x [expr {$y + 1.19}]
        vwire metal2 $x [expr {$y + 1.19}] [expr {$track_y($net) + 0.15}] 0.4
        via 2 $x $track_y($net)
    }
    return [expr {max($y + 3.78, $track_y([lindex $nets end]) + 0.5)}]
}

# Spreads the units of every tail evenly along one sequence
proc interleave {counts} {
    set total 0
    foreach {net n} $counts {incr total $n}
    set sequence {}
    foreach {net n} $counts {set placed($net) 0}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        set worst 1e9
        foreach {net n} $counts {
            set lag [expr {$placed($net) - double($i) * $n / $total}]
            if {$lag < $worst} {set worst $lag; set best $net}
        }
        incr placed($best)
        lappend sequence $best
    }
    return $sequence
}

# TAIL ARRAY
set y 4.0
set units [interleave {tin 24 tq 11 tf 32 t5 21 t6 21}]
set per_row 11
for {set start 0} {$start < [llength $units]} {incr start $per_row} {
    set y [npn_row [expr {$y + 3.33}] VB [lrange $units $start [expr {$start + $per_row - 1}]]]
}

# CMFB TAILS
foreach cm {xcma xcmb} g {ga gb} {
    set y [npn_row [expr {$y + $row_gap + 3.33}] ${cm}_vbl [list ${cm}_tp $g $g ${cm}_tn $g $g]]
}

set caps_bottom [expr {$y + $row_gap}]

# CMFB AMPLIFIERS
foreach cm {xcma xcmb} g {ga gb} p {ap OUTP} n {an OUTN} {
    set y [mos_row nmos [expr {$y + $row_gap}] [list \
        [list xinvn 0.30 0.13 1 ${cm}_enb CMFB_EN VSS] \
        [list xbpn 1.00 0.13 1 VB CMFB_EN ${cm}_vbl] \
        [list xbpd 0.15 0.13 1 ${cm}_vbl ${cm}_enb VSS] \
        [list xgpd 1.00 0.13 1 $g ${cm}_enb VSS] \
        [list xm1 1.10 0.5 1 ${cm}_sd $p ${cm}_tp] \
        [list xm2 1.10 0.5 1 $g VCM ${cm}_tp] \
        [list xm4 1.10 0.5 1 $g VCM ${cm}_tn] \
        [list xm3 1.10 0.5 1 ${cm}_sd $n ${cm}_tn] \
    ]]
    set y [mos_row pmos [expr {$y + $row_gap}] [list \
        [list xinvp 0.50 0.13 1 ${cm}_enb CMFB_EN VDDA] \
        [list xbpp 1.00 0.13 1 VB ${cm}_enb ${cm}_vbl] \
        [list xmd 3.70 0.5 1 ${cm}_dd $g VDDA] \
        [list xmsw 2.76 0.13 1 $g ${cm}_enb ${cm}_dd] \
        [list xms 0.74 0.5 1 ${cm}_sd ${cm}_sd ${cm}_ss] \
        [list xmss 0.55 0.13 1 ${cm}_ss ${cm}_enb VDDA] \
    ]]
}

# INPUT PAIRS
# Each pair is drawn as A B B A, so both halves share one centroid. Two-finger
# units put the tail on the outer strips and share the drain strip between the
# fingers, which keeps the drain junction off the integrating nodes.
proc pair {w nf a b tail} {
    set units {}
    foreach side [list $a $b] {
        lassign $side drain gate
        if {$nf == 2} {
            lappend units [list unit $w 0.5 $nf $tail $gate $drain]
        } else {
            lappend units [list unit $w 0.5 $nf $drain $gate $tail]
        }
    }
    lassign $units unit_a unit_b
    return [list $unit_a $unit_b $unit_b $unit_a]
}
set y [mos_row nmos [expr {$y + $row_gap}] [pair 5.80 2 {OUTP OUTP} {OUTN OUTN} t6]]
set y [mos_row nmos [expr {$y + $row_gap}] [pair 5.80 2 {OUTN ap} {OUTP an} t5]]
set y [mos_row nmos [expr {$y + $row_gap}] [pair 8.83 2 {ap OUTP} {an OUTN} tf]]
set y [mos_row nmos [expr {$y + $row_gap}] [pair 6.07 1 {an ap} {ap an} tq]]
set y [mos_row nmos [expr {$y + $row_gap}] [pair 6.62 2 {an INP} {ap INN} tin]]

# LOADS
set loads [concat [pair 6.32 2 {ap ga} {an ga} VDDA] [pair 3.86 2 {OUTP gb} {OUTN gb} VDDA]]
set y [mos_row pmos [expr {$y + $row_gap}] $loads]

# INTEGRATING CAPACITORS
# Bottom plates go to VSS; each top plate leaves on TopMetal1 to its trunk.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 28.87 l 28.87 doports 0]
set cap_y $caps_bottom
foreach net {ap an OUTP OUTN} {
    set cx [expr {$caps_x + 15.035}]
    set cy [expr {$cap_y + 15.035}]
    place $cap $cx $cy
    set trunk_x [expr {$channel_x + [lsearch $trunks $net] * $trunk_pitch}]
    rect metal6 [expr {$cx + 10.0}] [expr {$cy + 8.0}] [expr {$trunk_x + 0.85}] [expr {$cy + 9.7}]
    rect via5 [expr {$trunk_x - 0.5}] [expr {$cy + 8.35}] [expr {$trunk_x + 0.5}] [expr {$cy + 9.35}]
    rect via4 [expr {$trunk_x - 0.15}] [expr {$cy + 8.55}] [expr {$trunk_x + 0.15}] [expr {$cy + 8.85}]
    lappend stubs [list $net $trunk_x [expr {$cy + 8.7}] plate]
    set vss_x [expr {$channel_x + [lsearch $trunks VSS] * $trunk_pitch}]
    rect metal5 [expr {$cx + 14.0}] [expr {$cy - 10.0}] [expr {$vss_x + 0.5}] [expr {$cy - 8.0}]
    rect via4 [expr {$vss_x - 0.15}] [expr {$cy - 9.15}] [expr {$vss_x + 0.15}] [expr {$cy - 8.85}]
    lappend stubs [list VSS $vss_x [expr {$cy - 9.0}] plate]
    set cap_y [expr {$cap_y + 33.0}]
}

# CHANNEL
foreach net $trunks {
    set x [expr {$channel_x + [lsearch $trunks $net] * $trunk_pitch}]
    set low 1e9
    set high -1e9
    foreach s $stubs {
        lassign $s name sx sy kind
        if {$name ne $net} continue
        set low [expr {min($low, $sy)}]
        set high [expr {max($high, $sy)}]
        if {$kind eq "plate"} continue
        hwire metal3 [expr {$x - 0.16}] $sx $sy
        via 3 $x $sy
    }
    if {$low > $high} {error "net $net has no stub"}
    vwire metal4 $x [expr {$low - 0.2}] [expr {$high + 0.2}] 0.32
    set trunk_top($net) $high
}

# PORTS
set index 1
foreach net {INP INN OUTP OUTN VB VCM CMFB_EN VDDA VSS} {
    set x [expr {$channel_x + [lsearch $trunks $net] * $trunk_pitch}]
    set high $trunk_top($net)
    box [expr {$x - 0.16}]um [expr {$high - 0.2}]um [expr {$x + 0.16}]um [expr {$high + 0.2}]um
    label $net c metal4
    port make $index
    incr index
}

save section3
gds write $out
quit -noprompt
