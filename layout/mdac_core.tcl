# sizes, as in the ota and mdac_core schematics: total W, L and fingers of one unit
set units 4
set input {8 0.4 4}
set ncasc {18 2.6 2}
# the wide pfets keep fingers of 10 um, so that every p diffusion lies within 15 um of a tap (LU.3)
set pcasc {20 0.35 2}
set load {30 1 3}
set tail {3 0.5 1}
set tailcasc {20 0.5 4}
set switch_n {6 0.15 2}
set switch_p {12 0.35 2}
set reference_n {4 0.15 1}
set reference_p {8 0.35 1}
set top_n {4 0.15 1}
set top_p {32 0.35 8}
set flip_n {3 0.15 1}
set flip_p {6 0.35 1}
set mim {3 3}

# pitches
set track_pitch 0.75
set trunk_pitch 1.0
set device_gap 2.6
set unit_x 9.8
set unit_y 5.2

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# contact with its two metals; dx, dy are the metal half sizes
proc contact {type x y} {
    set cut [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $type]
    set pads [dict get {
        mcon {locali 0.085 0.085 metal1 0.145 0.145}
        via1 {metal1 0.13 0.16 metal2 0.13 0.16}
        via2 {metal2 0.14 0.185 metal3 0.165 0.165}
        via3 {metal3 0.19 0.19 metal4 0.19 0.19}
    } $type]
    foreach {layer dx dy} $pads {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $type [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# one kit device per cell, drawn without a guard ring
proc device_cell {model w l nf} {
    set cell [string map {. p} "mdac_core_${model}_w${w}_l${l}_f${nf}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        cellname create $cell
        load $cell -silent
        box values 0 0 0 0
        set parameters [sky130::sky130_fd_pr__${model}_defaults]
        dict set parameters w $w
        dict set parameters l $l
        dict set parameters nf $nf
        dict set parameters guard 0
        sky130::sky130_fd_pr__${model}_draw $parameters
        load mdac_core -silent
    }
    return $cell
}

# a device is {model w l stripes gates}, a net for each stripe and a gate net for each
# finger; count units of one size become one device with count times the fingers
proc fingers {model size count} {
    lassign $size total l nf
    return [list $model [expr {$total / double($nf)}] $l [expr {$nf * $count}]]
}

proc plain {model size source gate drain {count 1}} {
    lassign [fingers $model $size $count] model w l nf
    set stripes [list $source]
    set gates {}
    for {set finger 0} {$finger < $nf} {incr finger} {
        lappend stripes [expr {$finger % 2 ? $source : $drain}]
        lappend gates $gate
    }
    return [list $model $w $l $stripes $gates]
}

# finger pitch of the kit generator; at minimum length its gate contacts alternate ends,
# which widens the pitch
proc pitch {l nf} {
    if {$l < 0.2 && $nf > 1} {
        return 0.48
    }
    return [expr {$l + 0.29}]
}

# taps: a strap from x y to the net's track in that channel, on metal2 or, from the
# capacitor array, on metal4
set taps {}
proc tap {channel net x y {layer metal2}} {
    global taps
    lappend taps [list $channel $net $x $y $layer]
}

# a row of devices centred on y, with its channel above; returns the channel's base and the
# row's right edge
proc row {channel y x body devices {lower ""}} {
    global device_gap track_pitch
    if {$lower eq ""} {
        set lower $channel
    }
    set levels 0
    set height 0
    foreach entry $devices {
        set height [expr {max($height, [lindex $entry 1] / 2.0)}]
    }
    set start $x
    foreach entry $devices {
        lassign $entry model w l stripes gates
        set nf [llength $gates]
        set p [pitch $l $nf]
        set half [expr {$nf * $p / 2.0 + 0.145}]
        set cx [expr {$x + $device_gap / 2.0 + $half}]
        box [um $cx] [um $y] [um $cx] [um $y]
        getcell [device_cell $model $w $l $nf] child 0 0 parent [um $cx] [um $y]

        # source and drain stripes: a net on several stripes is joined by a bar above the
        # device and leaves it by one strap, which keeps its wiring short
        set top [expr {$y + $w / 2.0}]
        set bars [dict create]
        foreach net $stripes {
            if {[llength [lsearch -all $stripes $net]] > 1 && ![dict exists $bars $net]} {
                dict set bars $net {}
            }
        }
        for {set index 0} {$index <= $nf} {incr index} {
            set net [lindex $stripes $index]
            set sx [expr {$cx + ($index - $nf / 2.0) * $p}]
            contact via1 $sx [expr {$top - 0.16}]
            if {![dict exists $bars $net]} {
                tap $channel $net $sx [expr {$top - 0.16}]
                continue
            }
            set by [expr {$y + $height + 1.4 + [lsearch [dict keys $bars] $net] * $track_pitch}]
            rect metal2 [expr {$sx - 0.13}] [expr {$top - 0.16}] [expr {$sx + 0.13}] $by
            contact via2 $sx $by
            dict lappend bars $net $sx
        }
        dict for {net xs} $bars {
            set by [expr {$y + $height + 1.4 + [lsearch [dict keys $bars] $net] * $track_pitch}]
            rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$by - 0.175}] [expr {[lindex $xs end] + 0.2}] [expr {$by + 0.175}]
            tap $channel $net [lindex $xs 0] $by
        }
        set levels [expr {max($levels, [dict size $bars])}]

        # gates: the first net on top pads, the second on bottom pads
        set nets {}
        foreach gate $gates {
            if {$gate ne "=" && [lsearch $nets $gate] < 0} {
                lappend nets $gate
            }
        }
        set used {top {} bottom {}}
        for {set index 0} {$index < $nf} {incr index} {
            set gate [lindex $gates $index]
            set gx [expr {$cx + ($index + 0.5 - $nf / 2.0) * $p}]
            if {$gate eq "="} {
                # dummy finger, gate tied to its outer stripe
                set sx [expr {$cx + ($index == 0 ? -$nf / 2.0 : $nf / 2.0) * $p}]
                rect metal1 [expr {$sx - 0.115}] $top [expr {$sx + 0.115}] [expr {$top + 0.39}]
                rect metal1 $sx [expr {$top + 0.16}] [expr {$gx + ($gx > $sx ? 0.145 : -0.145)}] [expr {$top + 0.39}]
                rect metal1 [expr {$gx - 0.145}] [expr {$y - $w / 2.0 - 0.16}] [expr {$gx + 0.145}] [expr {$y - $w / 2.0 - 0.46}]
                continue
            }
            if {[llength $nets] > 1} {
                set side [expr {$gate eq [lindex $nets 0] ? "top" : "bottom"}]
            } elseif {$l < 0.2 && $nf > 1} {
                set side [expr {$index % 2 ? "top" : "bottom"}]
            } else {
                set side both
            }
            foreach pad {top bottom} sign {1 -1} {
                if {$side eq $pad || $side eq "both"} {
                    dict lappend used $pad $gx
                } elseif {$l > 0.2} {
                    # a pad left unused needs more metal for the minimum area
                    rect metal1 [expr {$gx - 0.145}] [expr {$y + $sign * ($w / 2.0 + 0.16)}] \
                        [expr {$gx + 0.145}] [expr {$y + $sign * ($w / 2.0 + 0.46)}]
                }
            }
        }
        foreach side {top bottom} sign {1 -1} net $nets {
            set xs [dict get $used $side]
            if {![llength $xs]} {
                continue
            }
            if {$net eq ""} {
                set net [lindex $nets 0]
            }
            set pad [expr {$y + $sign * ($w / 2.0 + 0.3)}]
            set bar [expr {$y + $sign * ($w / 2.0 + 0.75)}]
            foreach gx $xs {
                rect metal1 [expr {$gx - 0.115}] $pad [expr {$gx + 0.115}] $bar
            }
            set end [expr {$cx + $sign * ($half + 0.55)}]
            rect metal1 [expr {min([tcl::mathfunc::min {*}$xs], $end) - 0.115}] [expr {$bar - 0.15}] \
                [expr {max([tcl::mathfunc::max {*}$xs], $end) + 0.115}] [expr {$bar + 0.15}]
            contact via1 $end $bar
            tap $lower $net $end $bar
        }
        set x [expr {$cx + $half + $device_gap / 2.0}]
    }

    # body tap strip under the row
    set ty [expr {$y - $height - 1.6}]
    set left [expr {$start - 0.6}]
    if {$body eq "vss"} {
        rect psubdiff $left [expr {$ty - 0.25}] $x [expr {$ty + 0.25}]
        rect psubdiffcont [expr {$left + 0.2}] [expr {$ty - 0.085}] [expr {$x - 0.2}] [expr {$ty + 0.085}]
    } else {
        rect nsubdiff $left [expr {$ty - 0.25}] $x [expr {$ty + 0.25}]
        rect nsubdiffcont [expr {$left + 0.2}] [expr {$ty - 0.085}] [expr {$x - 0.2}] [expr {$ty + 0.085}]
        rect nwell [expr {$left - 0.6}] [expr {$ty - 0.8}] [expr {$x + 0.6}] [expr {$y + $height + 1.2}]
    }
    rect locali $left [expr {$ty - 0.085}] $x [expr {$ty + 0.085}]
    rect mcon [expr {$left + 0.3}] [expr {$ty - 0.085}] [expr {$x - 0.3}] [expr {$ty + 0.085}]
    rect metal1 $left [expr {$ty - 0.2}] $x [expr {$ty + 0.2}]
    contact via1 [expr {$start - 0.2}] $ty
    tap $lower $body [expr {$start - 0.2}] $ty
    return [list [expr {$y + $height + 1.2 + $levels * $track_pitch}] $x]
}

# input pair: tail stripes between drains in abba order, a dummy finger at each end
proc input_pair {size count} {
    lassign [fingers nfet_01v8_lvt $size $count] model w l nf
    set stripes {tail tail}
    set gates {=}
    for {set index 0} {$index < $nf} {incr index} {
        set drain [expr {($index + 1) / 2 % 2 ? "yn" : "yp"}]
        set gate [expr {$drain eq "yp" ? "sumn" : "sump"}]
        lappend stripes $drain tail
        lappend gates $gate $gate
    }
    lappend stripes tail
    lappend gates =
    return [list $model $w $l $stripes $gates]
}

# loads: one drain a unit, xp and xn in abba order
proc loads {size count} {
    lassign [fingers pfet_01v8_lvt $size $count] model w l nf
    set stripes {vdd}
    set gates {}
    for {set index 0} {$index < $nf} {incr index 2} {
        lappend stripes [expr {($index / 2 + 1) / 2 % 2 ? "xn" : "xp"}] vdd
        lappend gates vbp vbp
    }
    return [list $model $w $l $stripes $gates]
}

# triode cmfb devices, gates outp and outn in abba order
proc triode {size count} {
    lassign [fingers nfet_01v8_lvt $size $count] model w l nf
    set stripes {cmfb}
    set gates {}
    for {set index 0} {$index < 2 * $nf} {incr index} {
        lappend stripes [expr {$index % 2 ? "cmfb" : "vss"}]
        lappend gates [expr {($index + 1) / 2 % 2 ? "outn" : "outp"}]
    }
    return [list $model $w $l $stripes $gates]
}

proc switches {model side} {
    global switch_n switch_p reference_n reference_p flip_n flip_p
    lassign $side s vin out high low up_b down
    if {$model eq "n"} {
        set m nfet_01v8_lvt
        return [list \
            [plain $m $flip_n cfb$s amp $out] \
            [plain $m $switch_n $vin smp cfb$s] \
            [plain $m $switch_n $vin smpi csb$s] \
            [plain $m $switch_n cal$s scp $vin] \
            [plain $m $switch_n cal$s scn $vin] \
            [plain $m $switch_n csb$s scp $high] \
            [plain $m $switch_n csb$s scn $low] \
            [plain $m $reference_n csb$s $down vrefn] \
            [plain $m $reference_n csb$s dz vcm]]
    }
    set m pfet_01v8_lvt
    return [list \
        [plain $m $flip_p $out amp_b cfb$s] \
        [plain $m $switch_p cfb$s smp_b $vin] \
        [plain $m $switch_p csb$s smpi_b $vin] \
        [plain $m $switch_p cal$s scp_b $vin] \
        [plain $m $switch_p cal$s scn_b $vin] \
        [plain $m $switch_p $high scp_b csb$s] \
        [plain $m $switch_p $low scn_b csb$s] \
        [plain $m $reference_p csb$s $up_b vrefp] \
        [plain $m $reference_p vcm dz_b csb$s]]
}

cellname create mdac_core
load mdac_core -silent

# rows from the bottom: the bottom-plate switches, the capacitor array, then the ota with
# the top-plate switches at the ends of its rows; each side's switches run from the middle to
# the ends, next to their trunks. The triode cmfb devices sit in the middle of the switch row,
# beside the output switches that share their gate nets, which keeps outp and outn short.
set sides {{p inp outp vcalh vcall dp_b dn} {n inn outn vcall vcalh dn_b dp}}
set below [list \
    switch_n vss [concat [lreverse [switches n [lindex $sides 0]]] [list [plain nfet_01v8_lvt $switch_n outp smp outn] [triode $tail $units]] \
        [switches n [lindex $sides 1]]] \
    switch_p vdd [concat [lreverse [switches p [lindex $sides 0]]] [list [plain pfet_01v8_lvt $switch_p outn smp_b outp]] \
        [switches p [lindex $sides 1]]]]
set above [list \
    ota_input vss [list [plain nfet_01v8_lvt $top_n sump top vcmi] [plain nfet_01v8_lvt $tailcasc cmfb vbnt tail [expr {2 * $units}]] \
        [input_pair $input $units] [plain nfet_01v8_lvt $top_n sumn top vcmi]] \
    ota_load vdd [list [plain pfet_01v8_lvt $top_p vcmi top_b sump] [plain pfet_01v8_lvt $pcasc xp vbpc oan $units] \
        [loads $load [expr {2 * $units}]] [plain pfet_01v8_lvt $pcasc xn vbpc oap $units] \
        [plain pfet_01v8_lvt $top_p vcmi top_b sumn]] \
    ota_cascode vss [list [plain nfet_01v8_lvt $ncasc yp vbnc oan $units] \
        [plain nfet_01v8_lvt $ncasc yn vbnc oap $units]]]

proc row_width {devices} {
    global device_gap
    set width 0
    foreach entry $devices {
        set nf [llength [lindex $entry 4]]
        set width [expr {$width + $nf * [pitch [lindex $entry 2] $nf] + 0.29 + $device_gap}]
    }
    return $width
}

# the width, which places the trunks and centres the rows, follows the ota rows alone, and the
# wider switch rows run out under the side trunks. A wider core would lengthen the parallel
# tracks of each ota output and the opposite summing node, whose coupling feeds back positively.
set width 0
foreach {channel body devices} $above {
    set width [expr {max($width, [row_width $devices])}]
}

# the summing nodes take the tracks nearest the row, each followed by a free track,
# then the nets that load the ota come before clocks and static lines
set sensitive {csbp cfbp csbn cfbn outp outn inp inn oap oan tail cmfb yp yn xp xn}
set channels {}
proc stack {rows y {split {}}} {
    global taps channels width track_pitch sensitive
    foreach {channel body devices} $rows {
        set height 0
        set gates {}
        foreach entry $devices {
            set height [expr {max($height, [lindex $entry 1] / 2.0)}]
            foreach gate [lindex $entry 4] {
                if {$gate ne "=" && $gate ni $gates} {
                    lappend gates $gate
                }
            }
        }
        set below $channel
        if {$channel in $split} {
            set below ${channel}_gates
            dict set channels $below [list [expr {$y + 0.5}] [concat $body $gates]]
            set y [expr {$y + 0.5 + ([llength $gates] + 1) * $track_pitch}]
        }
        set y [expr {$y + $height + 2.8}]
        set base [lindex [row $channel $y [expr {($width - [row_width $devices]) / 2.0}] $body $devices $below] 0]
        set nets {}
        foreach item $taps {
            if {[lindex $item 0] eq $channel && [lsearch $nets [lindex $item 1]] < 0} {
                lappend nets [lindex $item 1]
            }
        }
        set order {}
        foreach net {sump sumn} {
            if {$net in $nets} {
                lappend order $net {}
            }
        }
        foreach net [concat $sensitive $nets] {
            if {$net in $nets && $net ni $order} {
                lappend order $net
            }
        }
        dict set channels $channel [list $base $order]
        set y [expr {$base + ([llength $order] + 1) * $track_pitch}]
    }
    return $y
}
# the switch rows take their gates and body from a channel of their own below them, which
# halves the channel that the bottom plates share
set y [stack $below 0 {switch_n switch_p}]

# capacitor array: a = cs p, b = cf p, c = cs n, d = cf n, each centroid on the middle
# unit, and e and f the calibration loads of p and n. The middle unit and the rest of the
# outer ring are dummies. Each group keeps to three columns and the lower rows where it can,
# which keeps its bottom-plate lines short. The loads take the bottom row, whose top plates
# drop straight to the switch channel. The unit above the bottom-left corner joins them
# because no summing track crosses the left end of the lowest gap.
set pattern {
    .......
    .addab.
    .acbcc.
    .ac.cb.
    .bcdda.
    ebcdaa.
    eeeffff
}
set plates {a {sump csbp} b {sump cfbp} c {sumn csbn} d {sumn cfbn} e {calp vss} f {caln vss} . {vss vss}}
set bottoms {csbp cfbp csbn cfbn vss}
set array_x [expr {$width / 2.0 - 3 * $unit_x - 1.0}]
set array_y [expr {$y + 6.0}]
set drop [expr {$array_y - $unit_y / 2.0}]
lassign [dict get $channels switch_p] base nets
foreach net [concat $bottoms calp caln] {
    if {$net ni $nets} {
        lappend nets $net
    }
}
dict set channels switch_p [list $base $nets]
set capacitor [device_cell cap_mim_m3_1 [lindex $mim 0] [lindex $mim 1] 1]

# the gaps between unit rows alternate between sumn and sump tracks
set reach [dict create]
set lines [lreverse [split [string trim $pattern] "\n"]]
for {set row_index 0} {$row_index < [llength $lines]} {incr row_index} {
    set text [string trim [lindex $lines $row_index]]
    for {set column 0} {$column < [string length $text]} {incr column} {
        lassign [dict get $plates [string index $text $column]] top bottom
        set ux [expr {$array_x + $column * $unit_x}]
        set uy [expr {$array_y + $row_index * $unit_y}]
        box [um $ux] [um $uy] [um $ux] [um $uy]
        getcell $capacitor child 0 0 parent [um $ux] [um $uy]

        # bottom plate to its line in the gap on the right, which drops on metal4 to the
        # switch channel below the array, clear of the switches' own straps
        set lx [expr {$ux + 2.88 + [lsearch $bottoms $bottom] * 0.75}]
        rect metal3 [expr {$ux + 2.3}] [expr {$uy - 0.2}] $lx [expr {$uy + 0.2}]
        contact via2 $lx $uy
        rect metal2 [expr {$lx - 0.13}] $drop [expr {$lx + 0.13}] $uy
        rect metal3 [expr {$lx - 0.19}] [expr {$drop - 0.35}] [expr {$lx + 0.19}] [expr {$drop + 0.35}]
        contact via2 $lx $drop
        contact via3 $lx $drop
        tap switch_p $bottom $lx $drop metal4

        # top plate to the track above or below; dummies shorted
        if {$top in {calp caln}} {
            rect metal4 [expr {$ux - 0.93}] $drop [expr {$ux - 0.53}] $uy
            tap switch_p $top [expr {$ux - 0.73}] $drop metal4
            continue
        }
        if {$top eq "vss"} {
            rect metal4 [expr {$ux + 0.4}] [expr {$uy - 0.2}] [expr {$ux + 2.0}] [expr {$uy + 0.2}]
            continue
        }
        set gap [expr {$row_index - (($row_index + ($top eq "sump")) % 2)}]
        set gy [expr {$array_y + $gap * $unit_y + $unit_y / 2.0}]
        rect metal4 [expr {$ux - 0.93}] [expr {$uy + ($gap < $row_index ? -1.0 : 1.0)}] [expr {$ux - 0.53}] $gy
        dict lappend reach $gap [expr {$ux - 0.73}]
    }
}
set array_left [expr {$array_x - 3.0}]
stack $above [expr {$array_y + 6 * $unit_y + 1.0}]
set array_right [expr {$array_x + 6 * $unit_x + 6.0}]

# trunks join a net's tracks in different channels, p-side nets on the left and n-side nets
# on the right, the summing nodes innermost
set where {}
set mean {}
foreach item $taps {
    lassign $item channel net x
    dict lappend where $net $channel
    dict lappend mean $net $x
}
set trunk_x [dict create]

# a bottom-plate net carries on down one of its own drops from the array to the lower switch
# row, the drop nearest that row's switches, in place of a trunk at the side
foreach net [concat [lrange $bottoms 0 3] calp caln] {
    set drops {}
    set below_x {}
    foreach item $taps {
        lassign $item channel name x y layer
        if {$name ne $net} {
            continue
        }
        if {$layer eq "metal4"} {
            lappend drops $x
        } elseif {$channel eq "switch_n"} {
            lappend below_x $x
        }
    }
    set centre [expr {[tcl::mathop::+ {*}$below_x] / [llength $below_x]}]
    dict set trunk_x $net [lindex [lsort -real -command {apply {{a b} {
        upvar centre centre
        expr {abs($a - $centre) < abs($b - $centre) ? -1 : 1}
    }}} $drops] 0]
}
set next [dict create left [expr {min(-1.5, $array_left)}] right [expr {max($width + 1.5, $array_right)}]]
foreach net [concat {sump sumn} [lsort [dict keys $where]]] {
    if {[dict exists $trunk_x $net] || [llength [lsort -unique [dict get $where $net]]] < 2 && $net ni {sump sumn}} {
        continue
    }
    set xs [dict get $mean $net]
    set side [expr {$net eq "sump" || ($net ne "sumn" && [tcl::mathop::+ {*}$xs] / [llength $xs] < $width / 2.0) ? "left" : "right"}]
    set step [expr {$side eq "left" ? -$trunk_pitch : $trunk_pitch}]
    dict set trunk_x $net [dict get $next $side]
    dict set next $side [expr {[dict get $next $side] + ($net in {sump sumn} ? 2 : 1) * $step}]
}

# summing-node tracks of the array
set span [dict create]
dict for {gap xs} $reach {
    set net [expr {$gap % 2 ? "sump" : "sumn"}]
    set gy [expr {$array_y + $gap * $unit_y + $unit_y / 2.0}]
    lappend xs [dict get $trunk_x $net]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$gy - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$gy + 0.2}]
    dict lappend span $net $gy
}

# straps, tracks and their vias onto the trunks
set track_y [dict create]
dict for {channel info} $channels {
    lassign $info base nets
    for {set index 0} {$index < [llength $nets]} {incr index} {
        dict set track_y $channel [lindex $nets $index] [expr {$base + 0.4 + $index * $track_pitch}]
    }
}
set extent [dict create]
foreach item $taps {
    lassign $item channel net x y layer
    set ty [dict get $track_y $channel $net]
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        contact via2 $x $ty
    } else {
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
        contact via3 $x $ty
    }
    dict lappend extent "$channel $net" $x
}
dict for {key xs} $extent {
    lassign $key channel net
    set ty [dict get $track_y $channel $net]
    if {[dict exists $trunk_x $net]} {
        lappend xs [dict get $trunk_x $net]
        contact via3 [dict get $trunk_x $net] $ty
        dict lappend span $net $ty
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.175}] \
        [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, [tcl::mathfunc::min {*}$xs] + 0.6)}] [expr {$ty + 0.175}]
}
dict for {net x} $trunk_x {
    set ys [dict get $span $net]
    rect metal4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# the right top-plate switch's long gate strap runs beside the input pair's sumn strap, and
# sumn's track lies above sump's, so top coupled 0.31 fF more to sumn than to sump, which gave
# every stage about -4.7 mV of output offset. A vss shield between the two straps and a sump
# strap carried on to the sumn track's height balance the two.
set found [dict create]
foreach item $taps {
    lassign $item channel net x y
    if {$channel eq "ota_input" && $net in {top sump sumn}} {
        dict lappend found $net [list $x $y]
    }
}
set pair_x [tcl::mathfunc::min {*}[lmap tap [dict get $found sumn] {lindex $tap 0}]]
foreach strap [lsort -real -index 0 [dict get $found top]] {
    if {[lindex $strap 0] > $pair_x} {
        break
    }
}
set shield_x [expr {($pair_x + [lindex $strap 0]) / 2.0}]
set vss_y [dict get $track_y ota_input vss]
rect metal2 [expr {$shield_x - 0.13}] [lindex $strap 1] [expr {$shield_x + 0.13}] $vss_y
contact via2 $shield_x $vss_y
set sump_x [lindex [lsort -real -index 0 [dict get $found sump]] 0 0]
rect metal2 [expr {$sump_x - 0.13}] [dict get $track_y ota_input sump] [expr {$sump_x + 0.13}] \
    [expr {[dict get $track_y ota_input sumn] + 0.185}]

# labels: every port, and the summing nodes that benches probe
set ports {inp inn oap oan outp outn vrefp vrefn vcm vcalh vcall vcmi vbp vbpc vbnc vbnt smp smp_b top top_b
    amp amp_b smpi smpi_b scp scp_b scn scn_b dp dp_b dn dn_b dz dz_b vdd vss sump sumn}
set spare 0
foreach net $ports {
    if {![dict exists $where $net]} {
        # a port that no device uses still gets its pin, below the left trunks
        set x [expr {[dict get $next left] - $spare * 1.5}]
        rect metal3 [expr {$x - 0.5}] -1.175 [expr {$x + 0.5}] -0.825
        box [um [expr {$x - 0.2}]] [um -1.175] [um [expr {$x + 0.2}]] [um -0.825]
        label $net c metal3
        incr spare
    } elseif {[dict exists $trunk_x $net]} {
        set x [dict get $trunk_x $net]
        set ly [tcl::mathfunc::min {*}[dict get $span $net]]
        box [um [expr {$x - 0.2}]] [um [expr {$ly - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$ly + 0.2}]]
        label $net c metal4
    } else {
        foreach key [dict keys $extent] {
            lassign $key channel name
            if {$name eq $net} {
                set x [tcl::mathfunc::min {*}[dict get $extent $key]]
                set ty [dict get $track_y $channel $net]
                box [um [expr {$x - 0.2}]] [um [expr {$ty - 0.175}]] [um [expr {$x + 0.2}]] [um [expr {$ty + 0.175}]]
                label $net c metal3
                break
            }
        }
    }
}

select top cell
puts "mdac_core: [box width] x [box height]"
file mkdir build/gds
gds write build/gds/mdac_core.gds
quit -noprompt
