# LA chain layout

# Devices of the LA cell, as in its schematic: terminals (drain gate source, or the two ends),
# then w l ng m of la_cell and of la_cell_out ("=" where they are the same)
set devices {
    M1  nmos {x inp s1}     {32  0.13 8  1} =
    M2  nmos {y inn s1}     {32  0.13 8  1} =
    M3  nmos {s1 vbl vss}   {240 0.5  15 1} =
    M4  nmos {outp x s2}    {36  0.13 8  1} {48  0.13 12 1}
    M5  nmos {outn y s2}    {36  0.13 8  1} {48  0.13 12 1}
    M6  nmos {s2 vbl vss}   {144 0.5  9  1} {288 0.5  18 1}
    M7  nmos {ty outp sf}   {12  0.13 4  1} =
    M8  nmos {tx outn sf}   {12  0.13 4  1} =
    M9  nmos {sf vbl vss}   {104 0.5  8  1} =
    M10 nmos {tx y sa}      {16  0.35 4  1} =
    M11 nmos {ty x sb}      {16  0.35 4  1} =
    M12 nmos {sa vbl vss}   {16  0.5  1  1} =
    M13 nmos {sb vbl vss}   {16  0.5  1  1} =
    M14 nmos {nb vbn vss}   {4.6 0.5  1  1} =
    M17 nmos {vbl vbl vss}  {16  0.5  1  1} =
    M18 nmos {pb vbn nb}    {40  1    4  1} =
    M15 pmos {pc pb vdd}    {4   0.5  1  2} =
    M16 pmos {pd pb vdd}    {4   0.5  1  2} =
    M19 pmos {pb pb pc}     {20  1    2  2} =
    M20 pmos {vbl pb pd}    {20  1    2  2} =
    R1  rppd {vdd tx}       {1   0.84 1  1} =
    R2  rppd {vdd ty}       {1   0.84 1  1} =
    R3  rppd {vdd outp}     {1   4.8  1  1} {1   2.3  1  1}
    R4  rppd {vdd outn}     {1   4.8  1  1} {1   2.3  1  1}
    R5  rppd {tx x}         {1   0.84 1  1} =
    R6  rppd {ty y}         {1   0.84 1  1} =
    C1  cmim {sa sb}        {2.5 2.5  1  1} =
}

# Rows from the bottom up, gates up (N) or down (S). A row with gates down shares its gate
# channel with the row below and its drains' with the row above, so that signal nets meet in
# one channel. A pair A/B is drawn as units of four, two or one fingers, each with its sources
# outside, in the order that pair_pattern gives. The unit is the largest that leaves each half an
# even number of units, so that a pair is common centroid wherever its finger count allows it.
set rows {}
lappend rows {N {M3 M9 M17 M14 M18}}  ;# tails and bias as multi-finger devices
lappend rows {S {M6 M12 M13}}
lappend rows {N {M10/M11 M7/M8}}      ;# common centroid: four fingers give two units a half, so a gradient cancels
lappend rows {S {M4/M5}}              ;# second gain pair: common centroid, la_cell's 8 fingers now even in units of four
lappend rows {N {M1/M2}}              ;# input pair, common centroid: its offset is the whole chain's
lappend rows {N {R5 R6}}
lappend rows {N {R1 R2 R3 R4}}
lappend rows {N {M15 M19 M16 M20}}    ;# PMOS mirror in one well with its ties

# Net widths on the tracks and spines, in um
set net_width {vss 1.0 vdd 1.0 s1 0.5 s2 0.5 sf 0.4}
set default_width 0.3

# Port nets: the supplies run on rails across the cell, the inputs and outputs on rails that
# meet the neighbouring cell's at the same height
set ports {inp inn outp outn vbn vdd vss}

# Supplies, bias and tail nets, which carry no differential signal
set quiet {vss vdd vbn vbl nb pb pc pd s1 s2 sf}

set geometry [dict create]
set grid 0.005
set gap 0.5
set tap_width 0.6
set ntap_width 1.0
set track_space 0.8
set spine_space 1.2
set channel_margin 0.3

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Paint a via's cut area centred at x, y; the metals around it are drawn by the caller
proc via {type x y {width 0.2} {height 0.2}} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Square metal pad, 0.4 um for the minimum area of metals 2 to 5
proc pad {layer x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Track of a terminal: the upper copy where its net has one on each side of the channel
proc track_key {tracks c net dir} {
    if {$dir eq "down" && [dict exists $tracks "$c $net^"]} {return "$c $net^"}
    return "$c $net"
}

proc width_of {net} {
    global net_width default_width
    set net [string trimright $net ^]
    if {[dict exists $net_width $net]} {return [dict get $net_width $net]}
    return $default_width
}

# Bounding box of one layer in a cell, in um
proc layer_box {cell layers} {
    pushstack $cell
    box values -200um -200um 200um 200um
    select clear
    foreach layer $layers {select more area $layer}
    set bbox [select bbox]
    select clear
    popstack
    return $bbox
}

# Draw one device with the kit's generator in a cell of its own, once for each size
proc device_cell {kind width length fingers gates_down} {
    global geometry
    set name [string map {. p} "${kind}_w${width}_l${length}_f${fingers}_[expr {$gates_down ? "s" : "n"}]"]
    if {[dict exists $geometry $name]} {return $name}
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    switch $kind {
        nmos - pmos {
            set params [dict merge [sg13g2::sg13_lv_${kind}_defaults] [list \
                w $width l $length nf $fingers m 1 guard 0 doports 0 \
                viasrc 0 viadrn 0 viagate 0 conn_gates 1 full_metal 1 \
                topc [expr {!$gates_down}] botc $gates_down]]
            sg13g2::sg13_lv_${kind}_draw $params
        }
        rppd {
            # bar 0: the kit's deck wants no contact bar on the heads
            set params [dict merge [sg13g2::rppd_defaults] [list \
                w $width l $length m 1 nx 1 bar 0 guard 0 doports 0 vias 0]]
            sg13g2::rppd_draw $params
        }
        cmim {
            set params [dict merge [sg13g2::cap_cmim_defaults] [list \
                w $width l $length doports 0]]
            sg13g2::cap_cmim_draw $params
        }
    }
    popstack

    # keep the outline, the body (diffusion, resistor or plate) and the contacts
    set body_layers [dict get {nmos "ndiff ndiffc" pmos "pdiff pdiffc" rppd "rppd poly" cmim metal5} $kind]
    set contacts [expr {$kind eq "cmim" ? {} : [layer_box $name polycont]}]
    dict set geometry $name [list [layer_box $name "*"] [layer_box $name $body_layers] $contacts]
    return $name
}

# Unit order of an interdigitated pair: mirrored ABBA where both counts are even (common
# centroid), plain ABAB otherwise
proc pair_pattern {units} {
    set pattern {}
    if {$units % 2 == 0} {
        for {set i 0} {$i < $units} {incr i} {
            lappend pattern [expr {($i % 2) ? "BA" : "AB"}]
        }
        return [split [join $pattern ""] ""]
    }
    for {set i 0} {$i < 2 * $units} {incr i} {
        lappend pattern [expr {($i % 2) ? "B" : "A"}]
    }
    return $pattern
}

# Draw one LA cell (la_cell or la_cell_out), place and route it from the tables; a row is at
# least as tall as row_floor asks, and each row's own height goes to row_seen. With measure set
# the cell is only sized: its device cells are made, but nothing of it is drawn
proc draw_cell {cell {measure 0}} {
    global devices rows ports quiet geometry gap tap_width ntap_width track_space spine_space channel_margin
    global row_floor row_seen

    # Read the sizes of this cell
    set table [dict create]
    foreach {name kind nets size size_out} $devices {
        set chosen [expr {$cell eq "la_cell" || $size_out eq "=" ? $size : $size_out}]
        lassign $chosen w l ng m
        dict set table $name [list $kind $nets $w $l $ng $m]
    }
    puts "drawing $cell"

    if {!$measure} {
        cellname create $cell
        pushstack $cell
    }

    # Build every row's units: kind, cell, nets of the columns and gates, x offset
    set x_start [expr {1.0 + $ntap_width + $gap}]
    set row_units {}
    set right_edge 0
    set row_index 0
    foreach row $rows {
        set row_ties($row_index) {}
        lassign $row orient groups
        set gates_down [expr {$orient eq "S"}]
        set units {}
        set x $x_start
        foreach group $groups {
            if {[string match */* $group]} {
                lassign [split $group /] name_a name_b
                lassign [dict get $table $name_a] kind nets_a w l ng m
                set nets_b [lindex [dict get $table $name_b] 1]
                set fingers [expr {$ng * $m}]
                set per_unit 1
                foreach size {4 2} {
                    if {$fingers % (2 * $size) == 0} {
                        set per_unit $size
                        break
                    }
                }
                set count [expr {$fingers / $per_unit}]
                set sequence [pair_pattern $count]
            } else {
                lassign [dict get $table $group] kind nets_a w l ng m
                set nets_b $nets_a
                set fingers [expr {$ng * $m}]
                set per_unit $fingers
                set sequence {A}
            }
            if {$kind eq "cmim"} {continue}
            set finger_w [expr {$kind eq "rppd" ? $w : double($w) / $ng}]
            set name [device_cell $kind $finger_w $l $per_unit $gates_down]
            set body [lindex [dict get $geometry $name] 1]
            set unit_width [expr {[lindex $body 2] - [lindex $body 0]}]
            set middle [expr {[llength $sequence] * $unit_width > 15 ? [llength $sequence] / 2 : -1}]
            set index 0
            foreach letter $sequence {
                # a wide group gets a substrate tie in its middle, which keeps the pattern symmetric
                if {$index == $middle && $kind eq "nmos"} {
                    lappend row_ties($row_index) [expr {$x + $tap_width / 2.0}]
                    set x [expr {$x + $tap_width + $gap}]
                }
                set nets [expr {$letter eq "A" ? $nets_a : $nets_b}]
                lappend units [list $kind $name $nets $x $l $per_unit $group]
                set x [expr {$x + $unit_width + $gap}]
                incr index
            }
            set x [expr {$x + $gap}]

            # a substrate tie after every group keeps each NMOS within the latch-up distance
            if {$kind eq "nmos" && $group ne [lindex $groups end]} {
                lappend row_ties($row_index) [expr {$x + $tap_width / 2.0}]
                set x [expr {$x + $tap_width + $gap}]
            }
        }
        lappend row_units [list $orient $units]
        incr row_index
        if {$x > $right_edge} {set right_edge $x}
    }
    set tap_right [expr {$right_edge + 0.5}]

    # Collect every terminal with its row and the side of its channel
    set terminals {}
    set straps [dict create]
    set row_index 0
    foreach row $row_units {
        lassign $row orient units
        foreach unit $units {
            lassign $unit kind name nets x l fingers
            if {$kind eq "rppd"} {
                set body [lindex [dict get $geometry $name] 1]
                set centre [expr {$x + ([lindex $body 2] - [lindex $body 0]) / 2.0}]
                lappend terminals [list $row_index up [lindex $nets 0] $centre $name top]
                lappend terminals [list $row_index down [lindex $nets 1] $centre $name bottom]
                continue
            }
            lassign $nets drain gate source
            set group [lindex $unit 6]
            set gate_dir [expr {$orient eq "S" ? "down" : "up"}]
            set sd_dir [expr {$orient eq "S" ? "up" : "down"}]
            set pitch [expr {$l + 0.38}]

            # a pair whose halves share their source joins its source columns on metal 2 over
            # the row and reaches the channel from its two ends only, so that no source stub
            # runs beside the signal drains
            set strapped 0
            if {[string match */* $group] && $drain ni $quiet} {
                lassign [split $group /] name_a name_b
                set strapped [expr {[lindex [dict get $table $name_a] 1 2] eq [lindex [dict get $table $name_b] 1 2]}]
            }

            # sources on the outer columns: the drains, which carry the signal, stay inside
            # with less junction, and the units of a pair meet source to source
            for {set j 0} {$j <= $fingers} {incr j} {
                set net [expr {$j % 2 ? $drain : $source}]
                set column_x [expr {$x + 0.15 + $j * $pitch}]
                if {$strapped && $net eq $source} {
                    dict lappend straps "$row_index $group $source $name" $column_x
                } else {
                    lappend terminals [list $row_index $sd_dir $net $column_x $name column]
                }
            }
            # one gate stub a unit, from its middle finger: the generator joins the unit's
            # gate contacts on metal 1, and fewer stubs load the gate tracks less
            set k [expr {$fingers / 2}]
            lappend terminals [list $row_index $gate_dir $gate [expr {$x + 0.15 + ($k + 0.5) * $pitch}] $name gate]
        }
        foreach key [dict keys $straps "$row_index *"] {
            lassign $key r group net name
            set xs [lsort -real [dict get $straps $key]]
            set sd_dir [expr {$orient eq "S" ? "up" : "down"}]
            lappend terminals [list $row_index $sd_dir $net [lindex $xs 0] $name column]
            lappend terminals [list $row_index $sd_dir $net [lindex $xs end] $name column]
        }

        # substrate and well ties at both ends of every transistor row
        set first_kind [lindex $units 0 0]
        if {$first_kind ne "rppd"} {
            set tie [expr {$first_kind eq "pmos" ? "vdd" : "vss"}]
            set tie_dir [expr {$orient eq "S" ? "up" : "down"}]
            lappend terminals [list $row_index $tie_dir $tie [expr {1.0 + $ntap_width / 2.0}] tie left]
            lappend terminals [list $row_index $tie_dir $tie [expr {$tap_right + $ntap_width / 2.0}] tie right]
            foreach tie_x $row_ties($row_index) {
                lappend terminals [list $row_index $tie_dir $tie $tie_x tie inner]
            }
        }
        incr row_index
    }
    set row_count $row_index
    set cell_right [expr {$tap_right + $ntap_width + 1.0}]

    # Channel c lies below row c: it takes the down terminals of row c and the up terminals of
    # row c-1; a net wanted from both sides gets one shared track in the middle
    for {set c 0} {$c <= $row_count} {incr c} {
        set below {}
        set above {}
        foreach t $terminals {
            lassign $t r dir net
            if {$r == $c - 1 && $dir eq "up" && [lsearch $below $net] < 0} {lappend below $net}
            if {$r == $c && $dir eq "down" && [lsearch $above $net] < 0} {lappend above $net}
        }
        # only one net can share a track without its stubs crossing another's, so a second
        # net wanted from both sides gets a track on each side, joined by a spine
        set shared {}
        foreach net $below {if {[lsearch $above $net] >= 0} {lappend shared $net}}
        set shared [lrange $shared 0 0]

        # signal nets nearest their rows, so that their stubs run short beside the quiet ones
        set below [concat [lmap net $below {expr {$net in $quiet ? [continue] : $net}}] \
                          [lmap net $below {expr {$net in $quiet ? $net : [continue]}}]]
        set above [concat [lmap net $above {expr {$net in $quiet ? $net : [continue]}}] \
                          [lmap net $above {expr {$net in $quiet ? [continue] : $net}}]]
        set order {}
        foreach net $below {if {[lsearch $shared $net] < 0} {lappend order $net}}
        set order [concat $order $shared]
        foreach net $above {
            if {[lsearch $shared $net] >= 0} {continue}
            lappend order [expr {[lsearch $below $net] >= 0 ? "$net^" : $net}]
        }
        dict set channel_nets $c $order
    }

    # Supply tracks that only ties reach carry no current and stay narrow, to keep them from
    # loading the signal tracks beside them
    set carrying {}
    foreach t $terminals {
        lassign $t r dir net x name
        if {$name ne "tie"} {lappend carrying "[expr {$dir eq "up" ? $r + 1 : $r}] $net"}
    }

    # Stack channels and rows, and find every track's height and width
    set y 1.0
    set tracks {}
    set track_width {}
    set row_base {}
    for {set c 0} {$c <= $row_count} {incr c} {
        set y [expr {$y + $channel_margin}]
        set previous ""
        foreach net [dict get $channel_nets $c] {
            set w [width_of $net]

            # two signal tracks side by side get twice the space, because one pair's two
            # halves coupled load each other twice over
            if {$previous ne "" && [string trimright $previous ^] ni $quiet && [string trimright $net ^] ni $quiet} {
                set y [expr {$y + $track_space}]
            }
            set previous $net
            if {$net in {vss vdd} && "$c $net" ni $carrying} {set w [width_of signal]}
            dict set track_width "$c $net" $w
            dict set tracks "$c $net" [expr {$y + $w / 2.0}]
            set y [expr {$y + $w + $track_space}]
        }
        set y [expr {$y - $track_space + $channel_margin}]
        if {$c == $row_count} {break}

        # row c: its height from its tallest unit
        lassign [lindex $row_units $c] orient units
        set height 0
        foreach unit $units {
            lassign $unit kind name
            set all [lindex [dict get $geometry $name] 0]
            set h [expr {[lindex $all 3] - [lindex $all 1]}]
            if {$h > $height} {set height $h}
        }
        dict set row_seen $cell $c $height
        if {[dict exists $row_floor $c] && [dict get $row_floor $c] > $height} {
            set height [dict get $row_floor $c]
        }
        lappend row_base [list $y [expr {$y + $height + 0.3}]]
        set y [expr {$y + $height + 0.3}]
    }
    if {$measure} {return}
    set cell_top [expr {$y + 1.0}]

    # Place every unit: transistors by their diffusion, resistors by their poly, both against the
    # row's channel side
    set stubs {}
    set landings [dict create]
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $row_units $r] orient units
        lassign [lindex $row_base $r] y_lo y_hi
        foreach unit $units {
            lassign $unit kind name nets x l fingers
            lassign [dict get $geometry $name] all body
            set dx [expr {$x - [lindex $body 0]}]
            if {$orient eq "S" && $kind ne "rppd"} {
                set dy [expr {$y_hi - 0.15 - [lindex $all 3]}]
            } else {
                set dy [expr {$y_lo + 0.15 - [lindex $all 1]}]
            }
            box values [snap $dx]um [snap $dy]um [snap $dx]um [snap $dy]um
            getcell $name child 0 0
            dict set placed $name,$x,$r [list $dx $dy]
        }
    }

    # Draw the stubs from every terminal to its track
    foreach t $terminals {
        lassign $t r dir net x name part
        set c [expr {$dir eq "up" ? $r + 1 : $r}]
        set ty [dict get $tracks [track_key $tracks $c $net $dir]]
        lassign [lindex $row_base $r] y_lo y_hi
        set tw [dict get $track_width [track_key $tracks $c $net $dir]]
        if {$name eq "tie"} {
            set first_kind [lindex [lindex $row_units $r] 1 0 0]
            set tie_w [expr {$first_kind eq "pmos" ? $ntap_width : $tap_width}]
            set x1 [expr {$x - $tie_w / 2.0}]
            set x2 [expr {$x + $tie_w / 2.0}]
            if {$first_kind eq "pmos"} {
                rect nsd $x1 [expr {$y_lo + 0.1}] $x2 [expr {$y_hi - 0.1}]
                rect nsc [expr {$x1 + 0.3}] [expr {$y_lo + 0.3}] [expr {$x2 - 0.3}] [expr {$y_hi - 0.3}]
            } else {
                rect psd $x1 [expr {$y_lo + 0.1}] $x2 [expr {$y_hi - 0.1}]
                rect psc [expr {$x1 + 0.15}] [expr {$y_lo + 0.3}] [expr {$x2 - 0.15}] [expr {$y_hi - 0.3}]
            }
            set sx1 [expr {$x - 0.2}]
            set sx2 [expr {$x + 0.2}]
            set from_y [expr {($y_lo + $y_hi) / 2.0}]
            rect metal1 $sx1 [expr {$y_lo + 0.25}] $sx2 [expr {$y_hi - 0.25}]
        } else {
            set sx1 [expr {$x - 0.13}]
            set sx2 [expr {$x + 0.13}]
            # find the unit that holds the terminal
            set from_y ""
            lassign [dict get $geometry $name] all body contacts
            foreach k [dict keys $placed "$name,*,$r"] {
                lassign [split $k ,] n ux
                set width [expr {[lindex $body 2] - [lindex $body 0]}]
                if {$x >= $ux - 0.01 && $x <= $ux + $width + 0.01} {
                    lassign [dict get $placed $k] dx dy
                    if {$part eq "column"} {
                        set from_y [expr {$dy + ([lindex $body 1] + [lindex $body 3]) / 2.0}]
                    } else {
                        if {$part eq "top"} {
                            set from_y [expr {$dy + [lindex $contacts 3] - 0.08}]
                        } elseif {$part eq "bottom"} {
                            set from_y [expr {$dy + [lindex $contacts 1] + 0.08}]
                        } else {
                            set from_y [expr {$dy + ([lindex $contacts 1] + [lindex $contacts 3]) / 2.0}]
                        }
                    }
                    break
                }
            }
            if {$from_y eq ""} {error "no unit holds terminal $t"}
        }
        set lo [expr {min($from_y, $ty)}]
        set hi [expr {max($from_y, $ty)}]
        rect metal1 $sx1 $lo $sx2 $hi
        dict lappend landings [track_key $tracks $c $net $dir] [list $x $sx1 $sx2]
        lappend stubs [list $net $sx1 $sx2 [expr {$dir eq "up" ? $from_y : $lo - $tw / 2.0}] [expr {$dir eq "up" ? $hi + $tw / 2.0 : $from_y}] $c]
    }

    # Draw the source straps over their rows, with a via on every source column
    foreach key [dict keys $straps] {
        lassign $key r group net name
        set xs [lsort -real [dict get $straps $key]]
        lassign [dict get $geometry $name] all body
        set k [lindex [dict keys $placed "$name,*,$r"] 0]
        lassign [dict get $placed $k] dx dy
        set strap_y [expr {$dy + ([lindex $body 1] + [lindex $body 3]) / 2.0}]
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$strap_y - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$strap_y + 0.15}]
        foreach column_x $xs {
            via via1 $column_x $strap_y
        }
    }

    # Land the stubs on their tracks: stubs of one net closer than a via pitch share one pad
    # and one via, because their own pads would leave metal 1 notches and via spacing errors
    foreach key [dict keys $landings] {
        set ty [dict get $tracks $key]
        set tw [dict get $track_width $key]
        set pad_h [expr {max(0.32, $tw)}]
        set cut_h [expr {max(0.2, $tw - 0.12)}]
        set cluster {}
        foreach landing [concat [lsort -real -index 0 [dict get $landings $key]] {{1e9 1e9 1e9}}] {
            lassign $landing x sx1 sx2
            if {$cluster ne "" && $x - [lindex $cluster end 0] >= 0.6} {
                set x1 [tcl::mathfunc::min {*}[lmap item $cluster {lindex $item 1}]]
                set x2 [tcl::mathfunc::max {*}[lmap item $cluster {lindex $item 2}]]
                rect metal1 $x1 [expr {$ty - $pad_h / 2.0}] $x2 [expr {$ty + $pad_h / 2.0}]
                set last -1e9
                foreach item $cluster {
                    set vx [lindex $item 0]
                    if {$vx - $last < 0.45} {continue}
                    via via1 $vx $ty 0.2 $cut_h
                    set last $vx
                }
                set cluster {}
            }
            lappend cluster $landing
        }
    }

    # Check that no two stubs of different nets come closer than the metal 1 spacing in a channel
    foreach a $stubs {
        foreach b $stubs {
            lassign $a net_a ax1 ax2 ay1 ay2 ca
            lassign $b net_b bx1 bx2 by1 by2 cb
            if {$net_a eq $net_b || $ca != $cb} {continue}
            if {$ax1 < $bx2 + 0.2 && $bx1 < $ax2 + 0.2 && $ay1 < $by2 + 0.2 && $by1 < $ay2 + 0.2} {
                error "$cell: stubs of $net_a and $net_b collide in channel $ca near x $ax1"
            }
        }
    }

    # Tracks span their stubs; gather each net's tracks to find which need a spine
    set spans [dict create]
    foreach t $terminals {
        lassign $t r dir net x
        set c [expr {$dir eq "up" ? $r + 1 : $r}]
        set key [track_key $tracks $c $net $dir]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    set net_tracks [dict create]
    foreach key [dict keys $spans] {
        lassign $key c net
        dict lappend net_tracks [string trimright $net ^] $key
    }

    # Rails on metal 4: supplies across the cell, each input with its output at one height, the
    # heights taken from the inputs' own tracks
    set rail_y [dict create]
    set inp_c [lindex [dict get $net_tracks inp] 0]
    set inn_c [lindex [dict get $net_tracks inn] 0]
    dict set rail_y inp [dict get $tracks $inp_c]
    dict set rail_y outp [dict get $tracks $inp_c]
    dict set rail_y inn [dict get $tracks $inn_c]
    dict set rail_y outn [dict get $tracks $inn_c]
    dict set rail_y vss 1.5
    dict set rail_y vdd [expr {$cell_top - 1.5}]
    set vbn_c [lindex [dict get $net_tracks vbn] 0]
    dict set rail_y vbn [dict get $tracks $vbn_c]

    # Spines on metal 3: the supplies at both edges, every other net with more than one track
    # (or a port or the capacitor's) near the middle of its terminals
    set spine_x [dict create]
    set spines {}
    dict set spine_x vss [list 0.75 [expr {$cell_right - 0.75}]]
    dict set spine_x vdd [list 2.25 [expr {$cell_right - 2.25}]]
    foreach net {vss vdd} {
        foreach sx [dict get $spine_x $net] {
            lappend spines [list $net [expr {$sx - 0.5}] [expr {$sx + 0.5}] 0 $cell_top]
        }
    }
    set cap_nets [lindex [dict get $table C1] 1]
    set wanted [lreverse $cap_nets]
    foreach net [dict keys $net_tracks] {
        if {$net in {vss vdd} || $net in $cap_nets} {continue}
        if {[llength [dict get $net_tracks $net]] > 1 || $net in $ports || $net in $cap_nets} {
            lappend wanted $net
        }
    }

    # the capacitor sits over the tail rows, beside its two spines
    lassign [lindex $row_base 1] cap_lo cap_hi
    set cap_y [expr {($cap_lo + $cap_hi) / 2.0}]

    foreach net $wanted {
        set xs {}
        set ys {}
        foreach t $terminals {
            lassign $t r dir tnet x
            if {$tnet eq $net} {lappend xs $x}
        }
        foreach key [dict get $net_tracks $net] {lappend ys [dict get $tracks $key]}
        if {[dict exists $rail_y $net]} {lappend ys [dict get $rail_y $net]}
        if {$net in $cap_nets} {lappend ys $cap_y [expr {$cap_y + 4.5}]}
        set xs [lsort -real $xs]
        if {$net eq [lindex $cap_nets 0]} {
            set target [lindex [dict get $spine_x [lindex $cap_nets 1]] 0]
        } elseif {$net in {inp inn}} {
            set target [lindex $xs 0]
        } elseif {$net in {outp outn}} {
            set target [lindex $xs end]
        } else {
            set target [lindex $xs [expr {[llength $xs] / 2}]]
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        set hw [expr {max(0.2, [width_of $net] / 2.0)}]
        set found ""
        for {set step 0} {$step < 200} {incr step} {
            foreach sign {1 -1} {
                set sx [expr {$target + $sign * $step * 0.45}]
                if {$sx < 4.0 || $sx > $cell_right - 4.0} {continue}
                set free 1
                foreach s $spines {
                    lassign $s snet sx1 sx2 sy1 sy2
                    if {$sx - $hw < $sx2 + $spine_space && $sx1 < $sx + $hw + $spine_space && $y1 < $sy2 + $spine_space && $sy1 < $y2 + $spine_space} {
                        set free 0
                        break
                    }
                }
                if {$free} {set found $sx; break}
            }
            if {$found ne ""} {break}
        }
        if {$found eq ""} {error "$cell: no room for the spine of $net"}
        dict set spine_x $net [list $found]
        lappend spines [list $net [expr {$found - $hw}] [expr {$found + $hw}] $y1 $y2]
    }
    foreach s $spines {
        lassign $s net x1 x2 y1 y2
        rect metal3 $x1 $y1 $x2 $y2
    }
    foreach {input output} {inp outp inn outn} {
        if {[dict get $spine_x $input] >= [dict get $spine_x $output]} {
            error "$cell: the $input spine lies right of the $output spine, so their rails would meet"
        }
    }

    # Draw the tracks out to their spines, with a via on each
    foreach key [dict keys $spans] {
        lassign $key c net
        set net [string trimright $net ^]
        lassign [dict get $spans $key] lo hi
        set ty [dict get $tracks $key]
        set tw [dict get $track_width $key]
        if {[dict exists $spine_x $net]} {
            foreach sx [dict get $spine_x $net] {
                set lo [expr {min($lo, $sx)}]
                set hi [expr {max($hi, $sx)}]
                via via2 $sx $ty 0.2 [expr {max(0.2, $tw - 0.12)}]
            }
        }
        rect metal2 [expr {$lo - 0.3}] [expr {$ty - $tw / 2.0}] [expr {$hi + 0.3}] [expr {$ty + $tw / 2.0}]
    }

    # Draw the rails and tie them to the spines
    foreach net [dict keys $rail_y] {
        set ry [dict get $rail_y $net]
        # the supplies carry the whole chain's 6 mA to their port
        set rw [expr {$net in {vss vdd} ? 3.0 : 0.4}]
        set sx [lindex [dict get $spine_x $net] 0]
        switch $net {
            inp - inn {set x1 0; set x2 $sx}
            outp - outn {set x1 $sx; set x2 $cell_right}
            default {set x1 0; set x2 $cell_right}
        }
        rect metal4 [expr {$x1 - ($x1 == 0 ? 0 : 0.2)}] [expr {$ry - $rw / 2.0}] [expr {$x2 + ($x2 == $cell_right ? 0 : 0.2)}] [expr {$ry + $rw / 2.0}]
        foreach sx [dict get $spine_x $net] {
            via via3 $sx $ry 0.2 [expr {max(0.2, $rw - 0.12)}]
        }
    }

    # Put the capacitor over the tails: its bottom plate reaches its spine through a stack,
    # its top plate through a top-metal strap to an island over the other spine
    lassign $cap_nets top_net bottom_net
    set top_x [lindex [dict get $spine_x $top_net] 0]
    set bottom_x [lindex [dict get $spine_x $bottom_net] 0]
    lassign [dict get $table C1] kind nets w l
    set cap_name [device_cell cmim $w $l 1 0]
    set plate [lindex [dict get $geometry $cap_name] 1]
    set half [expr {([lindex $plate 2] - [lindex $plate 0]) / 2.0}]
    set cap_x $bottom_x
    box values [snap $cap_x]um [snap $cap_y]um [snap $cap_x]um [snap $cap_y]um
    getcell $cap_name child 0 0
    pad metal4 $bottom_x $cap_y
    via via3 $bottom_x $cap_y
    via via4 $bottom_x $cap_y
    set island_y [expr {$cap_y + $half + 0.9 + 0.5}]
    pad metal4 $top_x $island_y
    via via3 $top_x $island_y
    via via4 $top_x $island_y
    rect metal5 [expr {$top_x - 0.5}] [expr {$island_y - 0.5}] [expr {$top_x + 0.5}] [expr {$island_y + 0.5}]
    rect via5 [expr {$top_x - 0.31}] [expr {$island_y - 0.31}] [expr {$top_x + 0.31}] [expr {$island_y + 0.31}]
    rect metal6 [expr {min($top_x, $cap_x) - 0.82}] [expr {$cap_y}] [expr {max($top_x, $cap_x) + 0.82}] [expr {$island_y + 0.82}]
    if {abs($top_x - $cap_x) > 3.0} {error "$cell: capacitor spines too far apart"}

    # Wells over the PMOS rows, out to their ties
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lindex $row_units $r] orient units
        if {[lindex $units 0 0] ne "pmos"} {continue}
        lassign [lindex $row_base $r] y_lo y_hi
        rect nwell 0.7 [expr {$y_lo - 0.2}] [expr {$tap_right + $ntap_width + 0.3}] [expr {$y_hi + 0.2}]
    }

    popstack
    return [list $cell_right $cell_top $rail_y]
}

# Draw both cells, then the chain of three abutted cells with its ports on the rails
set output build/layout/la.gds
file mkdir [file dirname $output]
units microns
drc off

# The two cells abut with their rails at one height: both are sized first, and then drawn with
# each row as tall as the taller cell's
set row_floor [dict create]
set row_seen [dict create]
draw_cell la_cell 1
draw_cell la_cell_out 1
foreach c [dict keys [dict get $row_seen la_cell]] {
    set a [dict get $row_seen la_cell $c]
    set b [dict get $row_seen la_cell_out $c]
    dict set row_floor $c [expr {$a > $b ? $a : $b}]
}
set size(la_cell) [draw_cell la_cell]
set size(la_cell_out) [draw_cell la_cell_out]

cellname create la
pushstack la
set x 0
set rails {}
foreach {instance cell} {x1 la_cell x2 la_cell x3 la_cell_out} {
    lassign $size($cell) width height rail_y
    if {$rails ne "" && $rail_y ne $rails} {error "rails of $cell do not line up with the cell before"}
    set rails $rail_y
    box values [snap $x]um 0um [snap $x]um 0um
    getcell $cell child 0 0
    identify $instance
    set origin($instance) $x
    set x [expr {$x + $width}]
}

# Label the ports on the rails: inputs on the first cell, outputs on the last
foreach {net instance offset} {inp x1 0.3 inn x1 0.3 vbn x1 0.6 vdd x1 0.6 vss x1 0.6 outp x3 -0.3 outn x3 -0.3} {
    set ry [dict get $rails $net]
    if {$offset > 0} {
        set lx [expr {$origin($instance) + $offset}]
    } else {
        set lx [expr {$origin($instance) + [lindex $size(la_cell_out) 0] + $offset}]
    }
    box values [snap [expr {$lx - 0.1}]]um [snap [expr {$ry - 0.1}]]um [snap [expr {$lx + 0.1}]]um [snap [expr {$ry + 0.1}]]um
    label $net c metal4
    port make
}
popstack

load la
select top cell
puts "la: [box values] um"
gds write $output
puts "wrote $output"
quit -noprompt
