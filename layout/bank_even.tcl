# PRIMITIVES
# Lengths in um
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# One cut between two metals, with 0.3 um pads. A pad left alone in a stack is grown to 0.4 um
# to meet the minimum metal area.
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    square $lower $x $y 0.3
    square $upper $x $y 0.3
    square via$level $x $y 0.2
}

proc stack {x y from to {pad 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from && $pad > 0} {square metal$level $x $y $pad}
    }
}

# DEVICES
# Each size is generated once and placed by its origin, which the generator puts 0.095 um from
# the middle of the diffusion towards the gate contacts (0.135 um where a 0.15 um finger needs a
# dogbone). The offset is taken off here, so a device is placed by the middle of its diffusion.
set masters [dict create]

proc device {kind w l nf gate x y {flip 0}} {
    global masters current_cell
    set key "$kind $w $l $nf $gate"
    if {![dict exists $masters $key]} {
        set before [cellname list children $current_cell]
        box values 0 0 0 0
        if {$gate eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
        magic::gencell sg13g2::sg13_lv_$kind probe w $w l $l nf $nf guard 0 conn_gates 1 \
            viasrc 0 viadrn 0 viagate 0 {*}$contacts
        set after [cellname list children $current_cell]
        foreach child $after {
            if {[lsearch $before $child] < 0} {dict set masters $key $child}
        }
        select cell probe
        delete
    }
    set offset [expr {$w < 0.3 ? 0.135 : 0.095}]
    if {$gate eq "bot"} {set offset [expr {-$offset}]}
    set orient [expr {$flip ? "h" : "0"}]
    getcell [dict get $masters $key] $orient child 0 0 parent [snap $x] [snap [expr {$y + $offset}]]
}

# SIDE COORDINATES
# A slicer column is drawn about its axis: u is the distance from the axis, side is -1 for the
# drain_p half and +1 for the drain_n half, so the two halves are mirror images. A device's
# first contact is a drain; "in" puts it on the axis side.
proc sdevice {side kind w l nf gate u y {drain in}} {
    set flip [expr {($side > 0) != ($drain eq "in")}]
    device $kind $w $l $nf $gate [expr {$side * $u}] $y $flip
}

proc srect {side layer u1 y1 u2 y2} {rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2}
proc shwire {side layer y u1 u2 {width 0.3}} {hwire $layer $y [expr {$side * $u1}] [expr {$side * $u2}] $width}
proc svwire {side layer u y1 y2 {width 0.3}} {vwire $layer [expr {$side * $u}] $y1 $y2 $width}
proc svia {side level u y} {via $level [expr {$side * $u}] $y}
proc sstack {side u y from to {pad 0.4}} {stack [expr {$side * $u}] $y $from $to $pad}

# TAPS
proc tap {diffusion contact x1 x2 y} {
    set low [expr {min($x1, $x2)}]
    set high [expr {max($x1, $x2)}]
    rect $diffusion $low [expr {$y - 0.18}] $high [expr {$y + 0.18}]
    rect $contact [expr {$low + 0.1}] [expr {$y - 0.08}] [expr {$high - 0.1}] [expr {$y + 0.08}]
    rect metal1 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
}

proc ptap {x1 x2 y} {tap psd psc $x1 $x2 $y}
proc ntap {x1 x2 y} {tap nsd nsc $x1 $x2 $y}

proc ptap_column {x y1 y2} {
    rect psd [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    rect psc [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# TRIM ARRAY
# Each group of the switched MOS-capacitor trim (one bit's capacitors, one bit's inverter pair, a
# polarity inverter, the end capacitor) is one device of the group's total width, and netgen
# merges the schematic's parallel units into it. The capacitors are single 0.20 um fingers up to
# 4.8 um tall, in two rows facing each other across a 4.6 um drain line beside the drain bar, so
# that the drain line stays short. Their plates rise to metal4 tracks above the array and run out
# to the bit inverters, which sit past the capacitors with the n side's polarity
# inverters. The p side draws the same tracks, and brings its codes in where the n side has its
# polarity inverters, so the two drain lines see the same neighbours.
#
# Heights from the drain line: -3.6 ptap, 0 capacitor gates, 2.15 NMOS gates, 3.95 drive,
# 4.5 vss, 5.05 vdd, 6.87 PMOS gates, 6.0 to 9.0 plate tracks, 7.45 ntap.
set drain_line 8.9
set capacitor_length 0.2 ;# as drawn in the schematic, so the switched channel outweighs the overlap

# Capacitor slots from the axis, upper then lower: each group's total width in one finger
set slots {{dummy 0.15 0 0.15} {1 0.3 2 0.6} {3 1.2 4 2.4} {5 4.8}}
set plate_tracks [dict create 0 6.0 1 6.6 2 7.2 3 7.8 4 8.4 5 9.0]
set under_tracks [dict create 0 -1.55 2 -2.15 4 -3.2]
set rise_columns [dict create 0 0.0 2 0.55 4 1.1]
# Bit, finger width, fingers: each inverter's total width folded to the 1.2 um row height
set inverters {0 0.15 1 1 0.3 1 2 0.6 1 3 1.2 1 4 1.2 2 5 1.2 4}

# Contact to contact across one finger
proc finger_pitch {w {l 0.13}} {expr {($w < 0.3 ? 0.57 : 0.51) + $l - 0.13}}

# A 0.15 um finger is drawn as a 0.3 um dogbone
proc diffusion_height {w} {expr {max($w, 0.3)}}

# One finger on the drain line, above it (direction 1) or below it (-1). Returns the plate's
# height.
proc capacitor {side w first direction y0} {
    global capacitor_length
    set pitch [finger_pitch $w $capacitor_length]
    set last [expr {$first + $pitch}]
    set height [diffusion_height $w]
    set y [expr {$y0 + $direction * (0.22 + $height / 2.0)}]
    set gate [expr {$direction > 0 ? "bot" : "top"}]
    sdevice $side nmos $w $capacitor_length 1 $gate [expr {($first + $last) / 2.0}] $y
    set plate [expr {$y0 + $direction * (0.22 + $height + 0.28)}]
    foreach u [list $first $last] {svwire $side metal1 $u $y $plate 0.26}
    return $plate
}

# NMOS gates at the bottom and PMOS gates at the top, joined by a metal3 column over the first
# finger. Even contacts are the output, on the drive line.
proc inverter {side w nf first y0} {
    set pitch [finger_pitch $w]
    set height [diffusion_height $w]
    set last [expr {$first + $nf * $pitch}]
    set middle [expr {($first + $last) / 2.0}]
    set nmos_y [expr {$y0 + 2.37 + $height / 2.0}]
    set pmos_y [expr {$y0 + 6.65 - $height / 2.0}]
    sdevice $side nmos $w 0.13 $nf bot $middle $nmos_y
    sdevice $side pmos $w 0.13 $nf top $middle $pmos_y
    for {set index 0} {$index <= $nf} {incr index} {
        set u [expr {$first + $index * $pitch}]
        if {$index % 2 == 0} {
            svwire $side metal1 $u $nmos_y $pmos_y 0.16
            svia $side 1 $u [expr {$y0 + 3.95}]
        } else {
            svwire $side metal1 $u $nmos_y [expr {$y0 + 4.5}] 0.16
            svia $side 1 $u [expr {$y0 + 4.5}]
            svwire $side metal1 $u [expr {$y0 + 5.05}] $pmos_y 0.16
            svia $side 1 $u [expr {$y0 + 5.05}]
        }
    }
    set output [expr {$last + 0.32}]
    shwire $side metal2 [expr {$y0 + 3.95}] [expr {$first - 0.15}] [expr {$output + 0.15}]

    # The stacks sit just off the gate contacts, clear of the first source contact
    set gate [expr {$first + $pitch / 2.0}]
    sstack $side $gate [expr {$y0 + 2.1}] 1 3
    sstack $side $gate [expr {$y0 + 6.92}] 1 3
    svwire $side metal3 $gate [expr {$y0 + 2.1}] [expr {$y0 + 6.92}]
    return [list $gate $output $last]
}

proc trim_side {side} {
    global drain_line slots plate_tracks under_tracks rise_columns inverters exits half_width
    global capacitor_length
    set y0 $drain_line

    # CAPACITORS
    # Upper plates rise from the slot's outer contact and lower ones from its inner contact
    set first 8.6
    set risers [dict create]
    set lowers {}
    foreach slot $slots {
        lassign $slot upper upper_w lower lower_w
        set pitch [finger_pitch $upper_w $capacitor_length]
        set last [expr {$first + $pitch}]
        set plate [capacitor $side $upper_w $first 1 $y0]
        if {$upper eq "dummy"} {
            # The end capacitor's plates run inwards in metal1: to the vdd strap on the drain_p
            # side, to the guard tap column on the drain_n side
            if {$side < 0} {
                shwire $side metal1 $plate 7.3 [expr {$last + 0.13}] 0.3
                sstack $side 7.3 $plate 1 3
            } else {
                shwire $side metal1 $plate 6.3 [expr {$last + 0.13}] 0.3
            }
        } else {
            shwire $side metal1 $plate [expr {$first - 0.13}] [expr {$last + 0.15}] 0.3
            svia $side 1 $last $plate
            dict set risers $upper [list $last $plate]
        }
        if {$lower ne ""} {
            set plate [capacitor $side $lower_w $first -1 $y0]
            shwire $side metal1 $plate [expr {$first - 0.15}] [expr {$last + 0.13}] 0.3
            svia $side 1 $first $plate
            lappend lowers $lower $first $plate
        }
        set last_cap $last

        # Slots at the closest diffusion spacing, which keeps the drain line at 4.6 um with the
        # longer fingers
        set first [expr {$last + 0.51}]
    }
    dict for {bit riser} $risers {
        lassign $riser u plate
        set track [expr {$y0 + [dict get $plate_tracks $bit]}]
        svwire $side metal2 $u $plate $track 0.24
        sstack $side $u $track 2 4
    }

    # The lower plates leave under the array in metal3 and rise past its end, so that no plate
    # crosses the drain line
    foreach {bit u plate} $lowers {
        set under [dict get $under_tracks $bit]
        set track [expr {$y0 + [dict get $plate_tracks $bit]}]
        set rise [expr {$last + 0.5 + [dict get $rise_columns $bit]}]
        svwire $side metal2 $u $plate [expr {$y0 + $under}] 0.24
        sstack $side $u [expr {$y0 + $under}] 2 3
        shwire $side metal3 [expr {$y0 + $under}] $u $rise
        svwire $side metal3 $rise [expr {$y0 + $under}] $track
        svia $side 3 $rise $track
        dict set risers $bit [list $rise $track]
    }

    # DRAIN LINE
    # The capacitor gates are joined in metal1 along their own gate contacts
    shwire $side metal1 $y0 7.9 $last_cap 0.16
    srect $side metal1 7.75 [expr {$y0 - 0.2}] 8.05 [expr {$y0 + 0.08}]
    svia $side 1 7.9 [expr {$y0 - 0.05}]
    srect $side metal2 7.7 [expr {$y0 - 0.25}] 8.1 [expr {$y0 + 0.15}]

    # BALANCE
    # In the core drain_n has about 0.27 fF more wiring than drain_p, to tail and thp, so drain_p
    # carries a 2.2 um metal1 stub under the last slot to match
    if {$side < 0} {
        srect $side metal1 [expr {$last_cap - 0.3}] [expr {$y0 - 2.2}] $last_cap $y0
    }

    # INVERTERS
    # Each bit's inverter follows its polarity inverter, or on the p side the place of one, whose
    # output reaches the bit's gate stack in metal2 at the NMOS gate row
    set start [expr {$last_cap + 3.05}]
    set first $start
    set ports {}
    foreach {bit w nf} $inverters {
        set exit [dict get $exits $bit]
        set join [expr {$first + 0.89}]
        if {$side > 0} {
            lassign [inverter $side 0.15 1 $first $y0] gate
            svwire $side metal3 $gate $exit [expr {$y0 + 4.5}]
            svwire $side metal2 $join [expr {$y0 + 2.1}] [expr {$y0 + 3.95}]
        } else {
            set gate $join
            svwire $side metal3 $gate $exit [expr {$y0 + 2.1}]
            svia $side 2 $gate [expr {$y0 + 2.1}]
        }
        svia $side 2 $gate $exit
        lappend ports $bit [expr {$side * $gate}]

        set first [expr {$join + 0.55}]
        lassign [inverter $side $w $nf $first $y0] bit_gate output last
        shwire $side metal2 [expr {$y0 + 2.1}] $join $bit_gate
        set track [expr {$y0 + [dict get $plate_tracks $bit]}]
        svia $side 2 $output [expr {$y0 + 3.95}]
        svwire $side metal3 $output [expr {$y0 + 3.95}] $track
        svia $side 3 $output $track
        shwire $side metal4 $track [lindex [dict get $risers $bit] 0] $output
        set first [expr {$last + 0.9}]
    }

    # SUPPLIES AND TAPS
    # The inverters' supply lines drop to the ptap and rise to the ntap just ahead of them
    set feed [expr {$start - 0.6}]
    shwire $side metal2 [expr {$y0 + 4.5}] $feed $half_width
    shwire $side metal2 [expr {$y0 + 5.05}] $feed $half_width
    svwire $side metal2 $feed [expr {$y0 - 3.6}] [expr {$y0 + 4.5}]
    svia $side 1 $feed [expr {$y0 - 3.6}]
    svwire $side metal2 $feed [expr {$y0 + 5.05}] [expr {$y0 + 7.45}]
    svia $side 1 $feed [expr {$y0 + 7.45}]

    # The tap's contacts start clear of the guard column's, which it joins
    ptap [expr {$side * 6.7}] [expr {$side * $half_width}] [expr {$y0 - 3.6}]
    srect $side psd 6.4 [expr {$y0 - 3.78}] 6.7 [expr {$y0 - 3.42}]
    srect $side metal1 6.4 [expr {$y0 - 3.75}] 6.7 [expr {$y0 - 3.45}]
    ntap [expr {$side * 6.8}] [expr {$side * $half_width}] [expr {$y0 + 7.45}]
    srect $side nwell 5.85 [expr {$y0 + 6.8}] $half_width [expr {$y0 + 8.0}]
    srect $side nwell [expr {$start - 0.5}] [expr {$y0 + 4.3}] $half_width [expr {$y0 + 8.0}]
    sstack $side 6.7 [expr {$y0 - 3.6}] 1 3
    sstack $side 7.3 [expr {$y0 + 7.45}] 1 3
    return $ports
}

# SLICER COLUMN
# Heights in the column: -10.6 to -0.3 codes, input trunks and clock, 1.0 vss rail, 3.5 tail,
# 4.8 to 6.45 input gate tracks, 8.3 input quad, 10.6 cross-coupled NMOS, 12.9 PMOS, 14.45
# precharge clock, 15.3 vdd rail, 16.6 to 20.4 latch, 22.0 vss rail, 23.0 to 24.2 codes. The trim
# arrays sit beside the core, their drain lines level with the quad's drain bars.
set half_width 35.3

proc column {} {
    global half_width
    set edge $half_width

    # RAILS
    ptap [expr {-$edge}] $edge 1.0
    rect metal1 [expr {-$edge}] 0.75 $edge 1.25
    rect metal2 [expr {-$edge}] 0.5 $edge 1.5
    ptap [expr {-$edge}] $edge 22.0
    rect metal1 [expr {-$edge}] 21.75 $edge 22.25
    rect metal2 [expr {-$edge}] 21.6 $edge 22.4
    for {set x [expr {-$edge + 0.5}]} {$x < $edge} {set x [expr {$x + 2.0}]} {
        via 1 $x 1.0
        via 1 $x 22.0
    }
    rect nwell -5.85 11.7 5.85 18.2
    ntap -5.6 5.6 15.3
    rect metal2 -6.2 14.9 6.2 15.7
    rect metal2 -7.45 15.4 7.45 15.7
    for {set x -5.0} {$x <= 5.0} {set x [expr {$x + 1.0}]} {via 1 $x 15.3}
    ptap -6.08 6.08 21.0
    rect metal1 -6.05 20.75 6.05 22.25

    # GUARD TAPS
    # ptap on three sides of the core's NMOS and of the latch's NMOS; the NWell and its ntap close
    # the fourth side
    foreach side {-1 1} {
        ptap_column [expr {$side * 6.3}] 0.82 11.1
        ptap_column [expr {$side * 5.9}] 18.5 21.18
    }

    # SUPPLY STRAPS
    # Wide metal5 across the bank, fed from the array supply straps of every column. The vss straps
    # also reach down to the shields of the input trunks.
    hwire metal5 3.0 [expr {-$edge}] $edge 2.0
    hwire metal5 17.0 [expr {-$edge}] $edge 2.0
    foreach side {-1 1} {
        sstack $side 6.7 3.0 3 5
        sstack $side 7.3 17.0 3 5
        svwire $side metal3 6.7 -7.6 1.0
        svia $side 3 6.7 -1.2
        svia $side 3 6.7 -7.6
    }

    # TAIL
    # Four 2 um fingers: drains (tail) at -1.02, 0, 1.02 and sources at -0.51, 0.51
    device nmos 2 0.13 4 bot 0 3.5
    hwire metal2 3.0 -1.75 1.75
    hwire metal2 4.0 -1.17 1.17
    foreach x {-0.51 0.51} {via 1 $x 3.0}
    foreach x {-1.02 0 1.02} {via 1 $x 4.0}
    foreach x {-1.6 1.6} {vwire metal2 $x 1.0 3.0}
    rect metal1 -0.15 2.06 0.15 2.36
    stack 0 2.21 1 4
    vwire metal4 0 -0.3 14.45
    via 4 0 -0.3

    # INPUT QUAD
    # Common centroid in one row: A B C D | D C B A with a dummy at each end. Each 4/0.2 um device
    # of two fingers is drawn as two single-finger devices mirrored about the axis, which netgen
    # merges. A is inp, B thn (both on drain_p), C thp and D inn (both on drain_n). Every gate
    # drops to its own track below the row. inp and inn take the two middle tracks, each between
    # the other input and a threshold track, and every track spans the row, so the two inputs
    # see the same neighbours.
    set quad_y 8.3
    # The tail bar runs between the two drain bars, and both drain bars span the whole row, so
    # drain_p and drain_n see the same neighbours
    hwire metal2 7.75 -4.64 5.35
    hwire metal2 8.3 -4.06 4.06
    hwire metal2 8.85 -7.9 4.64
    foreach side {-1 1} {
        foreach {u net track} {0.6 dn 5.9 1.8 dn 6.45 3.0 dp 4.8 4.2 dp 5.35} {
            sdevice $side nmos 2 0.2 1 bot $u $quad_y out
            svia $side 1 [expr {$u - 0.29}] 8.3
            if {$net eq "dp"} {svia $side 1 [expr {$u + 0.29}] 8.85} else {svia $side 1 [expr {$u + 0.29}] 7.75}
            svwire $side metal1 $u $track 7.16 0.26
            svia $side 1 $u $track
        }
        # Dummies: gate, source and drain on vss
        sdevice $side nmos 2 0.2 1 bot 5.4 $quad_y out
        srect $side metal1 4.98 7.0 5.82 7.5
        svwire $side metal1 5.4 1.0 7.0
    }
    via 2 0 4.0
    vwire metal3 0 4.0 8.3
    via 2 0 8.3
    hwire metal2 4.8 -3.6 3.6
    hwire metal2 5.35 -4.2 4.2
    hwire metal2 5.9 -4.2 4.2
    hwire metal2 6.45 -3.6 3.6
    via 2 -2.4 5.35
    vwire metal3 -2.4 -5.8 5.35
    via 3 -2.4 -5.8
    via 2 2.4 5.9
    vwire metal3 2.4 -3.0 5.9
    via 3 2.4 -3.0
    via 2 -3.6 4.8
    vwire metal3 -3.6 -8.6 4.8
    via 2 3.6 6.45
    vwire metal3 3.6 -8.6 6.45

    # CROSS-COUPLED PAIRS
    # M5 and M7 on the drain_p side (outn), M6 and M8 mirrored; each NMOS gate is joined in metal1
    # to the PMOS gate above it. outn and outp cross the axis in metal3 at equal lengths.
    foreach {side drain_bar} {-1 8.85 1 7.75} {
        sdevice $side nmos 1 0.13 2 top 1.5 10.6
        sdevice $side pmos 1 0.13 2 bot 1.5 12.9
        svia $side 2 1.5 $drain_bar
        svwire $side metal3 1.5 7.75 10.3
        sstack $side 1.5 10.3 1 3
        shwire $side metal2 10.9 0.84 2.5
        foreach u {0.99 2.01} {svia $side 1 $u 10.9; svia $side 1 $u 12.64}
        svwire $side metal2 2.35 10.9 12.64
        srect $side metal1 1.25 11.24 1.75 12.26

        # PRECHARGE
        sdevice $side pmos 1 0.13 1 top 3.0 12.9 in
        sdevice $side pmos 2 0.13 1 top 4.5 12.9 out
        shwire $side metal2 12.64 0.84 2.9
        svia $side 1 2.745 12.64
        svia $side 1 3.255 13.16
        svia $side 1 4.245 13.16
        svia $side 1 4.755 12.3
        shwire $side metal2 12.3 4.6 5.35
        svwire $side metal2 5.2 7.75 12.3
        svia $side 1 1.5 13.16
        svwire $side metal1 3.0 13.62 14.45 0.3
        svwire $side metal1 4.5 14.12 14.45 0.3
        sstack $side 3.0 14.45 1 4
        sstack $side 4.5 14.45 1 4
        svwire $side metal2 0.6 13.16 15.3
    }
    hwire metal2 8.85 5.05 7.9
    hwire metal2 13.16 -4.4 4.4
    hwire metal4 14.45 -4.5 4.5
    via 2 -2.35 11.45
    hwire metal3 11.45 -2.35 1.5
    # This stack's middle pad is a flat bar, to keep clear of M6's drain bar
    rect metal2 1.25 11.3 1.75 11.6
    stack 1.5 11.45 1 3 0
    via 2 2.35 12.05
    hwire metal3 12.05 -1.5 2.35
    stack -1.5 12.05 1 3
}

# LATCH
# Two cross-coupled NAND2 with their input buffers, set side on the left (from outn) and reset
# side on the right. Each gate is a PMOS under an NMOS with their gate contacts joined; PMOS
# sources drop into the vdd rail and NMOS sources rise into the vss rail.
proc latch {} {
    set pmos_bottom 16.6
    set nmos_bottom 18.75
    foreach side {-1 1} {
        # u, PMOS width, NMOS width, drain sides
        foreach {u pw nw pdrain ndrain} {0.8 1.2 1.2 out out 2.0 1.2 1.2 out out 3.6 1.2 0.6 in in 5.0 0.6 0.3 in in} {
            sdevice $side pmos $pw 0.13 1 top $u [expr {$pmos_bottom + $pw / 2.0}] $pdrain
            sdevice $side nmos $nw 0.13 1 bot $u [expr {$nmos_bottom + $nw / 2.0}] $ndrain
            srect $side metal1 [expr {$u - 0.15}] [expr {$pmos_bottom + $pw + 0.14}] \
                [expr {$u + 0.15}] [expr {$nmos_bottom - 0.14}]
            set inner [expr {$u - 0.255}]
            set outer [expr {$u + 0.255}]
            if {$pdrain eq "in"} {set pd $inner; set ps $outer} else {set pd $outer; set ps $inner}
            if {$ndrain eq "in"} {set nd $inner; set ns $outer} else {set nd $outer; set ns $inner}
            set ptop [expr {$pmos_bottom + 0.3}]
            set nlow [expr {$nmos_bottom + $nw - 0.1}]
            svwire $side metal1 $ps 15.3 $ptop 0.16
            svwire $side metal1 $pd 16.1 $ptop 0.16
            svia $side 1 $pd 16.1
            if {$u == 2.0} {
                # M3's source is the stack node, joined to M4's drain below the rail
                svwire $side metal1 $ns $nlow 20.2 0.16
                srect $side metal1 [expr {$ns + 0.13}] [expr {$nlow - 0.05}] [expr {$u - 1.2 + 0.255 - 0.13}] 20.2
            } elseif {$u == 0.8} {
                svwire $side metal1 $nd $nlow 20.2 0.16
                svwire $side metal1 $ns $nlow 20.75 0.16
            } else {
                svwire $side metal1 $ns $nlow 20.75 0.16
            }
            if {$u != 0.8} {
                svwire $side metal1 $nd $nlow 20.3 0.16
                svia $side 1 $nd 20.3
            }
        }

        # Local nets: q (qb on the right), set_buffered, set_inverted
        shwire $side metal2 16.1 0.905 2.405
        shwire $side metal2 20.3 1.4 2.405
        svwire $side metal2 1.4 16.1 20.3
        shwire $side metal2 16.1 2.95 3.495
        shwire $side metal2 20.3 2.95 3.495
        svwire $side metal2 2.95 16.1 20.3
        via 2 [expr {$side * 2.95}] 18.2
        shwire $side metal3 18.2 2.0 2.95
        sstack $side 2.0 18.2 1 3
        shwire $side metal2 16.1 4.3 4.895
        shwire $side metal2 20.3 4.3 4.895
        svwire $side metal2 4.3 16.1 20.3
        shwire $side metal2 18.2 3.6 4.3
        svia $side 1 3.6 18.2
    }

    # Cross-coupling of q and qb at equal lengths
    via 2 -1.4 17.6
    hwire metal3 17.6 -1.4 0.8
    via 2 0.8 17.6
    vwire metal2 0.8 17.6 18.2
    via 1 0.8 18.2
    via 2 1.4 18.8
    hwire metal3 18.8 -0.8 1.4
    via 2 -0.8 18.8
    vwire metal2 -0.8 18.2 18.8
    via 1 -0.8 18.2

    # Slicer outputs into the buffers
    foreach side {-1 1} {
        set start [expr {$side < 0 ? 11.45 : 12.05}]
        svwire $side metal3 2.35 $start 16.8
        shwire $side metal3 16.8 2.35 5.0
        svwire $side metal3 5.0 16.8 17.9
        sstack $side 5.0 17.9 1 3
    }
}

# TRIM ARRAYS
# Codes 5, 1 and 0 leave at the bottom and 4, 3 and 2 at the top, where each is joined across the
# column in metal2.
set exits [dict create 5 -9.4 1 -10.0 0 -10.6 4 23.0 3 23.6 2 24.2]

proc trim_arrays {} {
    global exits drain_line
    set ports {}
    foreach side {-1 1} {
        lappend ports {*}[trim_side $side]

        # Array supplies. One vss strap from the lower rail to the upper one, so that no part of
        # vss reaches the rest only through the substrate
        svwire $side metal3 6.7 1.0 22.0
        svia $side 2 6.7 1.0
        svia $side 2 6.7 22.0
        svwire $side metal3 7.3 [expr {$drain_line + 0.8}] 17.0
        svia $side 2 7.3 15.55
    }

    # Each code joined across the column
    set ends [dict create]
    foreach {bit x} $ports {dict lappend ends $bit $x}
    dict for {bit xs} $ends {
        hwire metal2 [dict get $exits $bit] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    return $ends
}

# BANK
# The four columns abut, sharing rails, supply tracks and array taps. The CTLE outputs come in on
# metal4 trunks under the row, 2.4 um apart between vss shields, and the clock on metal5 over the
# upper shield, so that the clock does not couple into the inputs. Each column takes equal stubs
# from the trunks at the same place on its axis, and the trunks end 3 um past the end columns'
# stubs, so every slicer sees the same wire and the same neighbours. Within a column the inp stub
# is 2.25 um longer than the inn stub.
set column_cell bank_even_slicer
set current_cell $column_cell
load $column_cell
column
latch
set code_ends [trim_arrays]

load bank_even
set pitch_x [expr {2 * $half_width}]
set bank_width [expr {4 * $pitch_x}]
for {set index 0} {$index < 4} {incr index} {
    getcell $column_cell child 0 0 parent [expr {$half_width + $index * $pitch_x}] 0
}
set first_axis $half_width
set last_axis [expr {$bank_width - $half_width}]
foreach {layer y} {metal5 -0.3 metal4 -3.0 metal4 -5.8} {
    hwire $layer $y [expr {$first_axis - 3.0}] [expr {$last_axis + 3.0}] 0.4
}
foreach y {-1.2 -7.6} {
    hwire metal4 $y [expr {$first_axis - 7.0}] [expr {$last_axis + 7.0}] 0.4
}

# The array wells and ntap strips run to the column edges; close the wells past the end columns
rect nwell -0.6 [expr {$drain_line + 6.8}] 0 [expr {$drain_line + 8.0}]
rect nwell $bank_width [expr {$drain_line + 4.3}] [expr {$bank_width + 0.6}] [expr {$drain_line + 8.0}]

# PORTS
# A label sits on a patch of metal in this cell over the column's own wire.
proc port_label {name layer x y} {
    square $layer $x $y 0.3
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

port_label inp metal4 [expr {$first_axis - 2.0}] -5.8
port_label inn metal4 [expr {$first_axis - 2.0}] -3.0
port_label ck metal5 [expr {$first_axis - 2.0}] -0.3
for {set index 0} {$index < 4} {incr index} {
    set axis [expr {$half_width + $index * $pitch_x}]
    port_label thp$index metal3 [expr {$axis + 3.6}] -8.5
    port_label thn$index metal3 [expr {$axis - 3.6}] -8.5
    dict for {bit xs} $code_ends {
        port_label trim${index}_$bit metal2 [expr {$axis + [lindex $xs 0]}] [dict get $exits $bit]
    }
    port_label q$index metal2 [expr {$axis - 1.4}] 19.0

    # The decision nets are labelled too, on their metal3 runs to the latch, so that a testbench
    # can probe them by name
    port_label outn$index metal3 [expr {$axis - 2.35}] 14.0
    port_label outp$index metal3 [expr {$axis + 2.35}] 14.0
}
port_label vdd metal5 0.5 17.0
port_label vss metal5 0.5 3.0

file mkdir build/gds
gds write build/gds/bank_even.gds
quit -noprompt
