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
set rows_x 0.0
set integrating {ap an OUTP OUTN}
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

# Track slots of a list of nets. Two integrating nodes in a row get an empty
# slot between them, because their coupling loads the node pair twice over.
proc slots {nets} {
    set slot 0
    set previous ""
    set result {}
    foreach net $nets {
        if {$net in $::integrating && $previous in $::integrating} {incr slot}
        lappend result $net $slot
        incr slot
        set previous $net
    }
    return $result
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
    array set gate_slot [slots $gate_nets]
    array set diff_slot [slots $diff_nets]
    set centre [expr {$y + $bottom + ($diff_slot($supply) + 1) * $track_pitch + 1.0}]
    set x_left $rows_x
    set x_right [expr {$rows_x + 2.0 + $width}]
    foreach net $gate_nets {
        set gate_y($net) [expr {$centre + $top + 0.3 + $gate_slot($net) * $track_pitch}]
    }
    foreach net $diff_nets {
        set diff_y($net) [expr {$centre - $bottom - 0.3 - $diff_slot($net) * $track_pitch}]
    }
    set diff_end($supply) [expr {$x_right - 0.3}]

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
            set gate_end($gate) [expr {$gx + 0.2}]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $source : $drain}]
            # a narrow device's contact pads are under the Metal1 minimum area
            if {$w < 0.6} {
                rect metal1 [expr {$sx - 0.15}] [expr {$centre - 0.25}] [expr {$sx + 0.15}] [expr {$centre + 0.1}]
            }
            vwire metal2 $sx $centre [expr {$diff_y($net) - 0.15}]
            via 2 $sx $diff_y($net)
            if {![info exists diff_end($net)] || $diff_end($net) < $sx + 0.2} {
                set diff_end($net) [expr {$sx + 0.2}]
            }
        }
        set x [expr {$x + $half + 0.8}]
    }

    # tracks, each cut at its last contact
    foreach net $gate_nets {
        hwire metal3 $x_left $gate_end($net) $gate_y($net)
        stub $net $x_left $gate_y($net)
    }
    foreach net $diff_nets {
        hwire metal3 $x_left $diff_end($net) $diff_y($net)
        stub $net $x_left $diff_y($net)
    }

    # body ties along the row, joined to the supply track at both ends; an NMOS
    # row has one below and one above, to keep every device within the latch-up
    # distance of a tie
    set tie_type [expr {$type eq "nmos" ? "psc" : "nsc"}]
    set tie_diff [expr {$type eq "nmos" ? "psd" : "nsd"}]
    set above [expr {$gate_y([lindex $gate_nets end]) + 1.0}]
    set ties [expr {$type eq "nmos" ? [list [expr {$diff_y($supply) - 1.0}] $above] : [list $above]}]
    foreach tie_y $ties {
        rect $tie_diff $x_left [expr {$tie_y - 0.15}] $x_right [expr {$tie_y + 0.15}]
        rect $tie_type [expr {$x_left + 0.07}] [expr {$tie_y - 0.08}] [expr {$x_right - 0.07}] [expr {$tie_y + 0.08}]
        rect metal1 $x_left [expr {$tie_y - 0.15}] $x_right [expr {$tie_y + 0.15}]
        foreach tx [list [expr {$x_left + 0.5}] [expr {$x_right - 0.5}]] {
            via 1 $tx $tie_y
            vwire metal2 $tx $tie_y $diff_y($supply)
            via 2 $tx $diff_y($supply)
        }
    }
    set row_top [expr {$above + 0.5}]
    if {$type eq "pmos"} {
        rect nwell [expr {$x_left - 0.5}] [expr {$diff_y($supply) - 0.2}] [expr {$x_right + 0.5}] [expr {$above + 0.6}]
        set row_top [expr {$above + 0.6}]
    }
    return $row_top
}

# NPN ROWS
# The kit cell has its emitter on Metal2 at the centre, the collector on a
# Metal1 bar above it and the base on a Metal1 bar below. Rows share one
# base bar and one emitter bar; each collector rises to its own track.
set npn_pitch_x 6.7

proc npn_row {y base collectors} {
    global rows_x npn_pitch_x
    set nets [lsort -unique $collectors]
    set count [llength $collectors]
    set x_left $rows_x
    set x_right [expr {$rows_x + 1.5 + $count * $npn_pitch_x}]
    foreach net $nets {
        set track_y($net) [expr {$y + 1.75 + [lsearch $nets $net] * 0.6}]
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
        set track_end($net) [expr {$x + 0.2}]
    }
    foreach net $nets {
        hwire metal3 $x_left $track_end($net) $track_y($net)
    }
    return [expr {max($y + 3.78, $track_y([lindex $nets end]) + 0.5)}]
}

# RESISTORS
# Each resistor is {first last segment_length segments}. Long rppd resistors are
# straight kit segments joined in series by Metal2, because LVS merges series
# resistors and a bent one that no PCell drew reads long. The first end rises
# to a track above the block; the last one leaves above or below.
proc res_block {y resistors} {
    global rows_x track_pitch
    set pitch 1.6
    set longest 0.0
    set top_nets {}
    set bottom_nets {}
    set count 0
    foreach resistor $resistors {
        lassign $resistor first last length segments
        set longest [expr {max($longest, $length)}]
        if {[lsearch $top_nets $first] < 0} {lappend top_nets $first}
        set end_nets [expr {$segments % 2 ? "bottom_nets" : "top_nets"}]
        if {[lsearch [set $end_nets] $last] < 0} {lappend $end_nets $last}
        incr count $segments
    }
    set x_left $rows_x
    set x_right [expr {$rows_x + 3.0 + $count * $pitch}]
    set centre [expr {$y + [llength $bottom_nets] * $track_pitch + $longest / 2.0 + 1.5}]
    foreach net $bottom_nets {
        set bottom_y($net) [expr {$centre - $longest / 2.0 - 1.0 - [lsearch $bottom_nets $net] * $track_pitch}]
        stub $net $x_left $bottom_y($net)
    }
    foreach net $top_nets {
        set top_y($net) [expr {$centre + $longest / 2.0 + 1.0 + [lsearch $top_nets $net] * $track_pitch}]
        stub $net $x_left $top_y($net)
    }

    set x [expr {$x_left + 1.5}]
    foreach resistor $resistors {
        lassign $resistor first last length segments
        set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $length nx 1 snake 0 \
            guard 0 bar 0 doports 0]
        set reach [expr {$length / 2.0 + 0.24}]
        for {set k 0} {$k < $segments} {incr k} {
            set sx [expr {$x + $k * $pitch}]
            place $cell $sx $centre
            if {$k < $segments - 1} {
                set side [expr {$k % 2 ? 1 : -1}]
                hwire metal2 $sx [expr {$sx + $pitch}] [expr {$centre + $side * $reach}] 0.37
            }
        }
        vwire metal2 $x [expr {$centre + $reach}] [expr {$top_y($first) + 0.15}] 0.36
        via 2 $x $top_y($first)
        set top_end($first) [expr {$x + 0.2}]
        set end_x [expr {$x + ($segments - 1) * $pitch}]
        if {$segments % 2} {
            vwire metal2 $end_x [expr {$centre - $reach}] [expr {$bottom_y($last) - 0.15}] 0.36
            via 2 $end_x $bottom_y($last)
            set bottom_end($last) [expr {$end_x + 0.2}]
        } else {
            vwire metal2 $end_x [expr {$centre + $reach}] [expr {$top_y($last) + 0.15}] 0.36
            via 2 $end_x $top_y($last)
            set top_end($last) [expr {$end_x + 0.2}]
        }
        set x [expr {$x + $segments * $pitch}]
    }
    foreach net $bottom_nets {
        hwire metal3 $x_left $bottom_end($net) $bottom_y($net)
    }
    foreach net $top_nets {
        hwire metal3 $x_left $top_end($net) $top_y($net)
    }
    return [expr {$top_y([lindex $top_nets end]) + 0.5}]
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

# DETECTOR TAILS
set y [npn_row [expr {$y + $row_gap + 3.33}] VBD [list \
    xdet_tail1 xdet_tail2 xdet_tail3 xdet_tailc xdet_tail4 xdet_tailr \
    xdet_tails xdet_ref2 xdet_tail1 xdet_tail2 xdet_tail3 xdet_tail4]]

# DETECTOR
# Its offset loop and the sampled reference cancel the detector's own offsets,
# so its pairs are drawn side by side without common centroid.
# The inverters, the rectifier's power-down switches and the reset switches of
# stage 2's gates sit below the resistors, and the input bias resistors come
# last, so the coupled inputs stay short.
set y [mos_row pmos [expr {$y + $row_gap}] {
    {xreset_p 0.50 0.13 1 xdet_reset_b DET_RST VDDA}
    {xenable_p 0.50 0.13 1 xdet_enable_b BIAS_EN VDDA}
    {xdrainr_sw 2.00 0.13 1 xdet_drainr xdet_enable_b VDDA}
    {xseries_p 1.10 0.13 1 xdet_in2p DET_RST xdet_g2p}
    {xhold2_p 0.50 0.13 1 xdet_g2p xdet_reset_b xdet_ref2}
    {xhold2_n 0.50 0.13 1 xdet_g2n xdet_reset_b xdet_ref2}
    {xseries_n 1.10 0.13 1 xdet_in2n DET_RST xdet_g2n}
}]
set y [mos_row nmos [expr {$y + $row_gap}] {
    {xreset_n 0.30 0.5 1 xdet_reset_b DET_RST VSS}
    {xenable_n 0.30 0.5 1 xdet_enable_b BIAS_EN VSS}
    {xtailr_pd 0.50 0.13 1 xdet_tailr xdet_enable_b VSS}
}]
set y [res_block [expr {$y + $row_gap}] {
    {xdet_out1p VDDA 32.36 8}
    {xdet_out1n VDDA 32.36 8}
    {xdet_out2p VDDA 28.76 6}
    {xdet_out2n VDDA 28.76 6}
    {xdet_out3p VDDA 32.36 8}
    {xdet_out3n VDDA 32.36 8}
    {xdet_tailr ENVP 32.00 6}
    {xdet_fast ENVP 19.20 1}
}]
set y [res_block [expr {$y + $row_gap}] {
    {xdet_out4p VDDA 32.30 8}
    {xdet_out4n VDDA 32.30 8}
    {xdet_filter_p VDDA 32.30 8}
    {xdet_filter_n VDDA 32.30 8}
    {xdet_ref2 VDDA 32.30 8}
    {xdet_in2p xdet_ref2 27.78 6}
    {xdet_in2n xdet_ref2 27.78 6}
    {xdet_in1p VCM 27.63 4}
    {xdet_in1n VCM 27.63 4}
}]
set y [mos_row nmos [expr {$y + $row_gap}] {
    {xpair1_p 1.78 0.3 1 xdet_out1n xdet_in1p xdet_tail1}
    {xneut_p 0.89 0.3 1 xdet_out1p xdet_in1p xdet_out1p}
    {xneut_n 0.89 0.3 1 xdet_out1n xdet_in1n xdet_out1n}
    {xpair1_n 1.78 0.3 1 xdet_out1p xdet_in1n xdet_tail1}
    {xpair2_p 1.98 0.13 1 xdet_out2n xdet_g2p xdet_tail2}
    {xpair2_n 1.98 0.13 1 xdet_out2p xdet_g2n xdet_tail2}
    {xcorrect_p 0.50 2.70 1 xdet_out2p xdet_filter_p xdet_tailc}
    {xcorrect_n 0.50 2.70 1 xdet_out2n xdet_filter_n xdet_tailc}
    {xpair3_p 1.98 0.13 1 xdet_out3n xdet_out2p xdet_tail3}
    {xpair3_n 1.98 0.13 1 xdet_out3p xdet_out2n xdet_tail3}
    {xsense_p 0.30 1.35 1 xdet_filter_n xdet_out3p xdet_tails}
    {xsense_n 0.30 1.35 1 xdet_filter_p xdet_out3n xdet_tails}
    {xpair4_p 0.74 0.2 1 xdet_out4n xdet_out3p xdet_tail4}
    {xpair4_n 0.74 0.2 1 xdet_out4p xdet_out3n xdet_tail4}
    {xpairr_p 2.97 0.13 1 xdet_drainr xdet_out4p xdet_tailr}
    {xpairr_n 2.97 0.13 1 xdet_drainr xdet_out4n xdet_tailr}
    {xfast_sw 1.00 0.13 1 xdet_tailr DET_RST xdet_fast}
    {xsample 0.30 0.13 1 ENVP DET_RST ENVN}
}]

# CMFB AMPLIFIERS
proc cmfb_rows {y cm g p n} {
    global row_gap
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
    return [mos_row pmos [expr {$y + $row_gap}] [list \
        [list xinvp 0.50 0.13 1 ${cm}_enb CMFB_EN VDDA] \
        [list xbpp 1.00 0.13 1 VB ${cm}_enb ${cm}_vbl] \
        [list xmd 3.70 0.5 1 ${cm}_dd $g VDDA] \
        [list xmsw 2.76 0.13 1 $g ${cm}_enb ${cm}_dd] \
        [list xms 0.74 0.5 1 ${cm}_sd ${cm}_sd ${cm}_ss] \
        [list xmss 0.55 0.13 1 ${cm}_ss ${cm}_enb VDDA] \
    ]]
}

# The B amplifier sits below the pairs and the A amplifier above the loads, so
# each integrating node's trunk spans only the rows it joins.
set caps_bottom [expr {$y + $row_gap}]
set y [cmfb_rows $y xcmb gb OUTP OUTN]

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
set y [cmfb_rows $y xcma ga ap an]

# CHANNEL
# Each net gets one Metal4 trunk, left of the rows, spanning its stubs. The
# integrating nodes take the columns next to the rows, each between two quiet
# nets, to keep the coupling between the two sides of a node pair low. The
# other nets share columns where their spans leave a gap.
# The capacitors are placed first, because their plate stubs count in the spans.
# Plate contacts sit this far above and below the centre
proc plate_reach {size} {
    return [expr {min(8.7, $size / 2.0 - 2.6)}]
}

# Stacks capacitors upwards from y and leaves a plate stub for each
proc stack_caps {y caps} {
    global placed stubs
    foreach cap $caps {
        lassign $cap size top bottom
        set half [expr {$size / 2.0 + 0.6}]
        set cy [expr {$y + $half}]
        set reach [plate_reach $size]
        lappend stubs [list $top 0 [expr {$cy + $reach}] plate] [list $bottom 0 [expr {$cy - $reach - 0.3}] plate]
        lappend placed [list $cy {*}$cap]
        set y [expr {$y + 2.0 * $half + 3.0}]
    }
    return $y
}

# The hold and filter capacitors sit beside the tail array. The two coupling
# pairs end where the B amplifier starts, next to the detector's gain rows and
# its input gates, and the integrating capacitors each lie within the span of
# their own node's rows.
set placed {}
stack_caps 4.0 {{25.8 ENVP VDDA} {25.8 ENVN VDDA} {15.05 xdet_filter_p xdet_filter_n}}
set coupling {{11.50 xdet_out1p xdet_in2p} {11.50 xdet_out1n xdet_in2n}
    {11.50 OUTP xdet_in1p} {11.50 OUTN xdet_in1n}}
stack_caps [expr {$caps_bottom - 4 * (11.5 + 1.2 + 3.0)}] $coupling
stack_caps $caps_bottom {{28.17 OUTP VSS} {28.17 OUTN VSS} {28.17 ap VSS} {28.17 an VSS}}

proc span {net} {
    set low 1e9
    set high -1e9
    foreach s $::stubs {
        lassign $s name - sy
        if {$name ne $net} continue
        set low [expr {min($low, $sy)}]
        set high [expr {max($high, $sy)}]
    }
    if {$low > $high} {error "net $net has no stub"}
    return [list $low $high]
}

set nets {}
foreach s $stubs {
    set net [lindex $s 0]
    if {[lsearch $nets $net] < 0} {lappend nets $net}
}
# An empty column (-) on each side of an integrating node halves its coupling
# to the neighbouring trunks.
set fixed {VB - ap - VCM - an - CMFB_EN - OUTP - DET_RST - OUTN}
set column_top {}
foreach net [lreverse $fixed] {
    if {$net ne "-"} {set column($net) [llength $column_top]}
    lappend column_top 1e9
}
set rest {}
foreach net $nets {
    if {$net ni $fixed} {lappend rest [list $net {*}[span $net]]}
}
foreach entry [lsort -real -index 1 $rest] {
    lassign $entry net low high
    set found -1
    for {set c [llength $fixed]} {$c < [llength $column_top]} {incr c} {
        if {[lindex $column_top $c] + 1.5 < $low} {set found $c; break}
    }
    if {$found < 0} {
        set found [llength $column_top]
        lappend column_top $high
    } else {
        lset column_top $found $high
    }
    set column($net) $found
}
proc trunk_x {net} {
    return [expr {$::rows_x - 1.0 - $::column($net) * $::trunk_pitch}]
}

foreach net $nets {
    set x [trunk_x $net]
    lassign [span $net] low high
    foreach s $stubs {
        lassign $s name sx sy kind
        if {$name ne $net || $kind eq "plate"} continue
        hwire metal3 [expr {$x - 0.16}] $sx $sy
        via 3 $x $sy
    }
    vwire metal4 $x [expr {$low - 0.2}] [expr {$high + 0.2}] 0.32
}

# CAPACITORS
# Each top plate leaves on TopMetal1 to its trunk and each bottom plate on Metal5.
set caps_x [expr {$rows_x - 1.0 - [llength $column_top] * $trunk_pitch - 34.0}]
foreach entry $placed {
    lassign $entry cy size top bottom
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size doports 0]
    set half [expr {$size / 2.0 + 0.6}]
    set cx [expr {$caps_x + 15.035}]
    place $cell $cx $cy
    set top_x [trunk_x $top]
    set ty [expr {$cy + [plate_reach $size]}]
    rect metal6 [expr {$cx + $half - 5.0}] [expr {$ty - 0.7}] [expr {$top_x + 0.85}] [expr {$ty + 1.0}]
    rect via5 [expr {$top_x - 0.5}] [expr {$ty - 0.35}] [expr {$top_x + 0.5}] [expr {$ty + 0.65}]
    rect via4 [expr {$top_x - 0.15}] [expr {$ty - 0.15}] [expr {$top_x + 0.15}] [expr {$ty + 0.15}]
    set bottom_x [trunk_x $bottom]
    set by [expr {$cy - [plate_reach $size] - 0.3}]
    rect metal5 [expr {$cx + $half - 1.0}] [expr {$by - 1.0}] [expr {$bottom_x + 0.5}] [expr {$by + 1.0}]
    rect via4 [expr {$bottom_x - 0.15}] [expr {$by - 0.15}] [expr {$bottom_x + 0.15}] [expr {$by + 0.15}]
}

# PORTS
set index 1
foreach net {INP INN OUTP OUTN ENVP ENVN VB VBD VCM BIAS_EN CMFB_EN DET_RST VDDA VSS} {
    set x [trunk_x $net]
    set high [lindex [span $net] 1]
    box [expr {$x - 0.16}]um [expr {$high - 0.2}]um [expr {$x + 0.16}]um [expr {$high + 0.2}]um
    label $net c metal4
    port make $index
    incr index
}

save section3
gds write $out
quit -noprompt
