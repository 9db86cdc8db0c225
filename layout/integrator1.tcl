# integrator1 column

set netlist $env(NETLIST)
set gds $env(GDS)

# read the netlist
proc metres {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} [string tolower $text] -> number unit]} {
        return [expr {$number * ($unit eq {} ? 1.0 : [dict get $scale $unit])}]
    }
    error "integrator1: cannot read the value $text"
}

set deck [open $netlist]
set text [string map {"\n+" " "} [read $deck]]
close $deck
array set device {}
set names {}
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
    set nets {}
    set values [dict create ng 1]
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set values $key $value
        } else {
            lappend nets $word
        }
    }
    set name [string range [lindex $words 0] 1 end]
    lappend names $name
    set device($name) [dict create nets [lrange $nets 0 end-1] model [lindex $nets end] \
        w [expr {[metres [dict get $values w]] * 1e6}] l [expr {[metres [dict get $values l]] * 1e6}] \
        ng [dict get $values ng]]
}
proc get {name key} {return [dict get $::device($name) $key]}
proc net {name index} {return [lindex [dict get $::device($name) nets] $index]}
puts "integrator1: [llength $names] devices read"

# drawing helpers, in microns on the 5 nm grid
proc grid {value} {return [format %.3f [expr {round($value * 200) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# A via stack from metal `lower` to metal `upper` (1 to 5), with pads long in y.
proc via {lower upper x y} {
    for {set level $lower} {$level <= $upper} {incr level} {
        if {$level == 1} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        } else {
            rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    for {set level $lower} {$level < $upper} {incr level} {
        square via$level $x $y 0.2
    }
}

# A TopMetal1 tab that lands on Metal4 through an island of Metal5.
proc landing {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    square via5 $x $y 0.62
    square metal5 $x $y 0.62
    square via4 $x $y 0.2
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# place a kit device and read its terminals back in top-cell coordinates
array set term {}
array set bounds {}
proc place {name model x y args} {
    global term bounds
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$model $name {*}$args
    select cell $name
    set outer [box values]
    set child [instance list celldef $name]
    load $child
    select top cell
    set inner [box values]
    set dx [expr {[lindex $outer 0] - [lindex $inner 0]}]
    set dy [expr {[lindex $outer 1] - [lindex $inner 1]}]
    set nf [expr {[dict exists $args nf] ? [dict get $args nf] : 0}]
    if {$nf == 0} {
        set labels {}
    } elseif {$nf == 1} {
        set labels {D S G}
    } else {
        set labels {}
        for {set k 0} {$k <= $nf} {incr k} {lappend labels [expr {$k % 2 ? "S" : "D"}]$k}
        for {set k 0} {$k < $nf} {incr k} {lappend labels G$k}
    }
    foreach label $labels {
        if {$nf > 1 && $label eq "D$nf"} continue
        findlabel $label
        lassign [box values] lx ly
        set term($name,$label) [list [expr {$lx + $dx}] [expr {$ly + $dy}]]
    }
    # the kit labels every terminal but the last of a multi-finger device
    if {$nf > 1} {
        lassign $term($name,S[expr {$nf - 1}]) lx ly
        set step [expr {[lindex $term($name,S1) 0] - [lindex $term($name,D0) 0]}]
        set term($name,D$nf) [list [expr {$lx + $step}] $ly]
    }
    load integrator1
    select clear
    set bounds($name) $outer
    return $outer
}

# Rows are placed at scratch heights first and moved once the channels between them are sized.
array set base {A 0 P -1000 N -2000 H -3000}
array set final {A 0}
array set members {A {} P {} N {} H {}}
array set rowof {}

proc put {row name model x args} {
    global base members rowof term bounds
    set outer [place $name $model $x $base($row) {*}$args]
    return [put_at $row $name $outer]
}

proc put_at {row name outer} {
    global members rowof
    lappend members($row) $name
    set rowof($name) $row
    return $outer
}

# Columns from a pin to its net's Metal3 track in a channel. A pin names its row, its height in
# that row, the column's layer (metal2 or metal4) and the metal it starts from.
set pins {}
proc pin {channel net x row y layer {from {}}} {
    global pins
    lappend pins [list $channel $net [grid $x] $row $y $layer $from]
}

# Jumpers join a net's tracks in several channels on one Metal4 column.
set jumpers {}
proc jumper {net x channels} {
    global jumpers
    lappend jumpers [list $net [grid $x] $channels]
}

# Tracks: the listed nets in their order, then the rest packed left to right.
proc assign {channel order} {
    global pins jumpers track span ntracks
    array set low {}
    array set high {}
    foreach item $pins {
        lassign $item name net x
        if {$name ne $channel} continue
        set low($net) [expr {[info exists low($net)] ? min($low($net), $x) : $x}]
        set high($net) [expr {[info exists high($net)] ? max($high($net), $x) : $x}]
    }
    foreach item $jumpers {
        lassign $item net x channels
        if {$channel ni $channels} continue
        set low($net) [expr {[info exists low($net)] ? min($low($net), $x) : $x}]
        set high($net) [expr {[info exists high($net)] ? max($high($net), $x) : $x}]
    }
    # pack the nets that the order leaves out, then number the tracks top down with the packed
    # ones in place of the order's star, or after the order when it has none
    set rest {}
    foreach net [array names low] {
        if {$net ni $order} {lappend rest [list $net $low($net)]}
    }
    set ends {}
    array set slot_of {}
    foreach item [lsort -real -index 1 $rest] {
        set net [lindex $item 0]
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] > $low($net) - 1.2} {incr slot}
        if {$slot == [llength $ends]} {lappend ends $high($net)} else {lset ends $slot $high($net)}
        set slot_of($net) $slot
    }
    if {"*" ni $order} {lappend order *}
    set index 0
    foreach net $order {
        if {$net eq "*"} {
            foreach packed [array names slot_of] {
                set track($channel,$packed) [expr {$index + $slot_of($packed)}]
                set span($channel,$packed) [list $low($packed) $high($packed)]
            }
            incr index [llength $ends]
            continue
        }
        if {$net ne "-" && ![info exists low($net)]} continue
        if {$net ne "-"} {
            set track($channel,$net) $index
            set span($channel,$net) [list $low($net) $high($net)]
        }
        incr index
    }
    set ntracks($channel) $index
    puts "integrator1: channel $channel holds $ntracks($channel) tracks"
    return [expr {0.5 * $ntracks($channel) + 0.3}]
}

proc track_y {channel net} {
    global track top
    return [expr {$top($channel) - 0.3 - 0.5 * $track($channel,$net)}]
}

# draw every track, column and jumper, and stop on two columns that would touch
proc draw_wiring {} {
    global pins jumpers span final
    set drawn {}
    foreach item $pins {
        lassign $item channel net x row y layer from
        set y [expr {$y + $final($row)}]
        set start $y
        set ty [track_y $channel $net]
        set reach [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
        if {$layer eq "metal4" && $from in {{} metal3}} {set y [expr {$ty > $y ? $y - 0.15 : $y + 0.15}]}
        set low [expr {min($y, $reach)}]
        set high [expr {max($y, $reach)}]
        foreach other $drawn {
            lassign $other onet ox olow ohigh olayer
            if {$olayer eq $layer && $onet ne $net && abs($ox - $x) < 0.42 && $low < $ohigh + 0.21 && $olow < $high + 0.21} {
                error "integrator1: $layer columns of $net and $onet collide at x=$x"
            }
        }
        lappend drawn [list $net $x $low $high $layer]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
            square via2 $x $ty 0.2
            if {$from eq "metal1"} {via 1 2 $x $start}
        } else {
            rect metal4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
            square via3 $x $ty 0.2
            switch $from {
                metal1 {via 1 4 $x $start}
                metal2 {stack $x $start}
                metal3 {via 3 4 $x $start}
            }
        }
    }
    foreach item $jumpers {
        lassign $item net x channels
        set ys {}
        foreach channel $channels {lappend ys [track_y $channel $net]}
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        foreach other $drawn {
            lassign $other onet ox olow ohigh olayer
            if {$olayer eq "metal4" && $onet ne $net && abs($ox - $x) < 0.42 && $low < $ohigh + 0.21 && $olow < $high + 0.21} {
                error "integrator1: jumper of $net meets the column of $onet at x=$x"
            }
        }
        lappend drawn [list $net $x $low $high metal4]
        rect metal4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        foreach y $ys {square via3 $x $y 0.2}
    }
    foreach key [array names span] {
        lassign [split $key ,] channel net
        lassign $span($key) a b
        set y [track_y $channel $net]
        rect metal3 [expr {$a - 0.3}] [expr {$y - 0.12}] [expr {$b + 0.3}] [expr {$y + 0.12}]
    }
}

# Via2 and Via3 on a device's own Metal2 strip, which already encloses the cut.
proc stack {x y} {
    square via2 $x $y 0.2
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via3 $x $y 0.2
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
}

# taps: diffusion, a strip of contacts and Metal1 over it
proc tap {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
    rect ${kind}c [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
    rect metal1 [expr {min($x1, $x2) + 0.02}] [expr {min($y1, $y2) + 0.02}] [expr {max($x1, $x2) - 0.02}] [expr {max($y1, $y2) - 0.02}]
}

load integrator1 -silent
snap internal

# --- capacitor array --------------------------------------------------------------------------
# C_AZ (G over X) on the left, C1 (CT over CB) in the middle and C2 (Z over OUT) on the right, so
# C1's column keeps G's plates away from Z's and OUT's. Plates of one capacitor share their Metal5
# and TopMetal1, and every pin leaves along the array's lower edge, next to the switch rows.
set unit [get C1 w]
set cell [expr {$unit + 1.2}]
set pitch [expr {$cell + 0.7}]
set group [expr {$cell + $pitch}]
# The gaps hold the CUP and CUN landings, 1.64 um of TopMetal1 space from the plates on each side.
set gap 5.0
set c1_x [expr {$group + $gap}]
set c2_x [expr {$c1_x + $cell + $gap}]
set array_right [expr {$c2_x + $group}]

proc group {names x0} {
    global cell pitch group
    foreach name $names {i j} {0 0 1 0 0 1 1 1} {
        place $name cap_cmim [expr {$x0 + $i * $pitch}] [expr {$j * $pitch}] w [get $name w] l [get $name l]
    }
    rect metal5 $x0 0 [expr {$x0 + $group}] $group
    rect metal6 [expr {$x0 + 0.8}] 0.8 [expr {$x0 + $group - 0.8}] [expr {$group - 0.8}]
}
group {CAZA CAZB CAZC CAZD} 0
group {C2A C2B C2C C2D} $c2_x
place C1 cap_cmim $c1_x 0 w $unit l $unit

# CUP and CUN stand on C1's bottom plate, above C1. The kit's generator draws nothing below 2 um,
# so they are painted.
set small [get CUP w]
set small_y 12.3
rect metal5 [expr {$c1_x + 0.9}] $cell [expr {$c1_x + $cell - 0.9}] 14.0
foreach name {CUP CUN} cx [list [expr {$c1_x + 2.3}] [expr {$c1_x + $cell - 2.3}]] {
    square mimcap $cx $small_y $small
    square mimcc $cx $small_y 1.14
}

# top plates land below the array, bottom plates drop under their own plate
proc top_pin {net x} {
    landing $x -0.8
    rect metal6 [expr {$x - 0.82}] -0.8 [expr {$x + 0.82}] 1.2
    pin analog $net $x A -0.8 metal4
}
proc bottom_pin {net x} {
    via 4 5 $x 0.5
    pin analog $net $x A 0.5 metal4
}

set analog_order {G X - CB - CT REFN CUTN CUTP REFP VIN VSS Z OUT VDDL *}

# --- switch rows --------------------------------------------------------------------------------
# PMOS above the analog channel with their gates up, NMOS below it with their gates down. Each
# source and drain reaches its track on its own column: Metal2 from the PMOS row, Metal4 from the
# NMOS row, so the two never meet.
# The kit's gate via sits too close to the source and drain strips of a narrow device, so the
# gate is led out on Metal1 and taken up to Metal2 half a micron away.
proc gate_via {name direction} {
    global term bounds
    lassign $term($name,G) x y
    set end [expr {$y + $direction * 0.55}]
    rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    via 1 2 $x $end
    set term($name,G) [list $x $end]
    lassign $bounds($name) x1 y1 x2 y2
    if {$direction > 0} {set y2 [expr {max($y2, $end + 0.25)}]} else {set y1 [expr {min($y1, $end - 0.25)}]}
    set bounds($name) [list $x1 $y1 $x2 $y2]
}

proc pmos_row {items x} {
    set placed {}
    foreach item $items {
        if {[string match gap* $item]} {
            set x [expr {$x + [string range $item 3 end]}]
            continue
        }
        lassign [put P $item [get $item model] $x w [get $item w] l [get $item l] nf 1 topc 1 botc 0 viagate 0] x1 y1 x2 y2
        gate_via $item 1
        lappend placed $item
        set x $x2
    }
    return [list $x $placed]
}

proc nmos_row {items x} {
    global base
    set placed {}
    foreach item $items {
        set top [expr {[get $item l] > 1 ? 1 : 0}]
        set via [expr {$top ? 100 : 0}]
        lassign [put N $item [get $item model] $x w [get $item w] l [get $item l] nf 1 topc $top botc [expr {1 - $top}] viagate $via] x1 y1 x2 y2
        # hang the device from the row line
        select cell $item
        move 0 [grid [expr {-($y2 - $y1)}]]um
        select clear
        set height [expr {$y2 - $y1}]
        foreach label {D S G} {
            lassign $::term($item,$label) tx ty
            set ::term($item,$label) [list $tx [expr {$ty - $height}]]
        }
        set ::bounds($item) [list $x1 [expr {$y1 - $height}] $x2 $base(N)]
        if {!$top} {gate_via $item -1}
        lappend placed $item
        set x [expr {$x2 + 0.3}]
    }
    return [list [expr {$x - 0.3}] $placed]
}

set input_side {S1P S3PP S3NP SUP1P SUP2P SUN1P SUN2P}
set logic_p {MPRE GPPA GPPB IPP GNPA GNPB INP MDP0 MDP1 MDP2 MDP3 MDP4 MDP5}
lassign [pmos_row [concat $input_side {S2P S5P S4P SCPP DAZP SAZP} $logic_p] 0.3] p_end p_devices

# A gap in the NMOS row leaves room for MP's columns.
lassign [nmos_row {S1N S3PN S3NN SUP1N SUP2N SUN1N SUN2N S2N DS2 S5N DS5 S4N SCPN} 0.3] n_left n_devices
set mp_gap 3.2
lassign [nmos_row {DAZN SAZN MN GPNA GPNB IPN GNNA GNNB INN MDN0 MDN1 MDN2 MDN3 MDN4 MDN5} \
    [expr {$n_left + 0.3 + $mp_gap}]] n_end right_n
set n_devices [concat $n_devices $right_n]

# MP is one finger of 28 um, as drawn in the schematic, because the kit's model gives split
# fingers a different drive and the calibrated supply moves. It lies on its side above the NMOS
# row, drain up toward the channel, with its gate, drain and source taken up in the gap.
# MP's well and its tie below it keep the 1 um that a well on another net needs from the NMOS row's diffusion.
set mp_y 1.9
set mp_x [expr {$n_left + 0.5}]
lassign [put N MP sg13_lv_pmos $mp_x w [get MP w] l [get MP l] nf 1 topc 0 botc 1] px1 py1 px2 py2
set mp_height [expr {$py2 - $py1}]
select cell MP
move 0 ${mp_y}um
clockwise 90
select clear
set py1 [expr {$py1 + $mp_y}]
foreach label {D S G} {
    lassign $term(MP,$label) lx ly
    set term(MP,$label) [list [expr {$ly + $mp_y - $py1 + $px1}] [expr {$px2 - $lx + $py1}]]
}
set bounds(MP) [list $px1 $py1 [expr {$px1 + $mp_height}] [expr {$py1 + $px2 - $px1}]]
set mp_length [expr {[lindex $bounds(MP) 2] - $px1}]
set mp_top [expr {[lindex $bounds(MP) 3] - $base(N)}]
puts "integrator1: PMOS row ends at $p_end, NMOS row at $n_end"

# Narrow devices get longer source and drain strips to meet the minimum metal areas.
proc strips {name direction} {
    if {[get $name w] > 0.6} return
    foreach label {D S} {
        lassign $::term($name,$label) x y
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $direction * 0.35}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - $direction * 0.1}] [expr {$x + 0.1}] [expr {$y + $direction * 0.7}]
    }
}
foreach name $p_devices {strips $name -1}
foreach name $n_devices {if {$name ne "MN"} {strips $name 1}}

# SAZ's G terminal joins its dummy's on Metal2 and takes no column of its own, because a G column
# beside SAZ's OUT column couples the two over the whole channel.
array set joined {DAZP,S 1 SAZP,D 1 DAZN,S 1 SAZN,D 1}
foreach {dummy switch side} {DAZP SAZP -1 DAZN SAZN 1} {
    lassign $term($dummy,D) x1 y
    set x2 [lindex $term($switch,D) 0]
    set y [expr {$y + $side * 0.25}]
    rect metal2 [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
}

# columns of the ordinary devices
foreach name $p_devices {
    foreach label {D S} index {0 2} {
        if {[info exists joined($name,$label)]} continue
        lassign $term($name,$label) x y
        pin analog [net $name $index] $x P [expr {$y - $base(P)}] metal2
    }
    lassign $term($name,G) x y
    pin pclock [net $name 1] $x P [expr {$y - $base(P)}] metal2
}
foreach name $n_devices {
    if {$name eq "MN"} continue
    foreach label {D S} index {0 2} {
        if {[info exists joined($name,$label)]} continue
        lassign $term($name,$label) x y
        pin analog [net $name $index] $x N [expr {$y - $base(N)}] metal4 metal2
    }
    lassign $term($name,G) x y
    pin nclock [net $name 1] $x N [expr {$y - $base(N)}] metal2
}

# MN: gate up to G, drain and source up on Metal4
foreach label {D S} index {0 2} {
    lassign $term(MN,$label) x y
    pin analog [net MN $index] $x N [expr {$y - $base(N)}] metal4 metal2
}
lassign $term(MN,G) x y
pin analog G $x N [expr {$y - $base(N)}] metal4 metal2

# MP's columns from the gap, and its well tie along its source side
lassign $term(MP,G) gx gy
rect metal2 [expr {$gx - 0.35}] [expr {$gy - 0.17}] [expr {$gx + 0.1}] [expr {$gy + 0.17}]
set gx [expr {$gx - 0.1}]
pin analog G $gx N [expr {$gy - $base(N)}] metal4 metal2
foreach label {D S} net {OUT VDDL} offset {1.75 0.9} {
    set y [lindex $term(MP,$label) 1]
    set x [expr {$px1 + $offset}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    pin analog $net $x N [expr {$y - $base(N)}] metal4 metal2
}
set source_y [lindex $term(MP,S) 1]
set mp_right [expr {$px1 + $mp_length}]
rect nwell $px1 [expr {$py1 - 0.8}] $mp_right [expr {$py1 + 0.5}]
tap ntap [expr {$px1 + 0.4}] [expr {$py1 - 0.55}] [expr {$mp_right - 0.4}] [expr {$py1 - 0.15}]
for {set x [expr {$px1 + 2.5}]} {$x < $mp_right - 1.0} {set x [expr {$x + 5.0}]} {
    rect metal1 [expr {$x - 0.2}] [expr {$py1 - 0.5}] [expr {$x + 0.2}] $source_y
}

# A Metal4 column coming down to a track must not meet one from the NMOS row that rises to a
# track above it, nor any other column coming down.
proc free_x {from to net} {
    global pins analog_order
    set mine [lsearch $analog_order $net]
    for {set x $from} {$x <= $to} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach item $pins {
            lassign $item channel other px row y layer
            if {$layer ne "metal4" || $other eq $net || abs($px - $x) >= 0.45} continue
            set theirs [lsearch $analog_order $other]
            if {$theirs < 0} {set theirs [lsearch $analog_order *]}
            if {$row eq "N" && $channel eq "analog" && $theirs > $mine + 1} continue
            set clear 0
            break
        }
        if {$clear} {return [grid $x]}
    }
    error "integrator1: no free column for $net between $from and $to"
}

# array pins, each on a column clear of the rows' Metal4
top_pin G [free_x [expr {$group - 8.0}] [expr {$group - 1.7}] G]
bottom_pin X [free_x 1.0 [expr {$group - 1.0}] X]
bottom_pin CB [free_x [expr {$c1_x + 0.8}] [expr {$c1_x + $cell - 0.8}] CB]
top_pin CT [free_x [expr {$c1_x + 1.7}] [expr {$c1_x + $cell - 1.7}] CT]
top_pin Z [free_x [expr {$c2_x + 1.7}] [expr {$c2_x + 8.0}] Z]
bottom_pin OUT [free_x [expr {$c2_x + 1.0}] [expr {$c2_x + 18.0}] OUT]
foreach name {CUP CUN} cx [list [expr {$c1_x + 2.3}] [expr {$c1_x + $cell - 2.3}]] \
        low [list [expr {$group + 1.7}] [expr {$c1_x + $cell + 1.7}]] {
    set lx [free_x $low [expr {$low + $gap - 3.4}] [net $name 0]]
    rect metal6 [expr {min($cx, $lx) - 0.82}] [expr {$small_y - 0.82}] [expr {max($cx, $lx) + 0.82}] [expr {$small_y + 0.82}]
    landing $lx $small_y
    pin analog [net $name 0] $lx A $small_y metal4
}

# well ties of the PMOS row (VDD) and the NMOS row (VSS)
set p_top -1e9
set p_bottom 1e9
foreach name $p_devices {
    set p_top [expr {max($p_top, [lindex $bounds($name) 3])}]
    set p_bottom [expr {min($p_bottom, [lindex $bounds($name) 1])}]
}
set p_rail [expr {$p_top + 0.5}]
set segments [list [list 0.0 [expr {$p_end + 0.5}] 0.2]]
foreach segment $segments {
    lassign $segment x1 x2 x
    rect nwell $x1 $p_bottom $x2 [expr {$p_rail + 0.55}]
    tap ntap [expr {$x1 + 0.3}] [expr {$p_rail - 0.2}] [expr {$x2 - 0.3}] [expr {$p_rail + 0.2}]
    pin pclock VDD $x P [expr {$p_rail - $base(P)}] metal2 metal1
}
set p_ceiling [expr {$p_rail + 0.55 - $base(P)}]

set n_bottom 1e9
foreach name $n_devices {set n_bottom [expr {min($n_bottom, [lindex $bounds($name) 1])}]}
set n_rail [expr {$n_bottom - 0.45}]
tap ptap 0.0 [expr {$n_rail - 0.2}] $n_end [expr {$n_rail + 0.2}]
pin nclock VSS 0.15 N [expr {$n_rail - $base(N)}] metal2 metal1
set n_floor [expr {$n_rail - 0.25 - $base(N)}]

# --- header ---------------------------------------------------------------------------------------
# The 69 fingers of 0.3/36 um stand in one column in one well on VDD, the binary devices spread
# over the column in proportion to their size. Drains join on a Metal3 strap on the left, sources
# on one on the right, and each gate net has a Metal3 column over the middle of the fingers.
set header_names {}
set fingers 0
foreach name $names {
    if {[string match MH* $name]} {
        lappend header_names $name
        incr fingers [get $name ng]
    }
}
set placed [dict create]
foreach name $header_names {dict set placed $name 0}
set order {}
for {set slot 0} {$slot < $fingers} {incr slot} {
    set best {}
    set lead -1e9
    foreach name $header_names {
        set due [expr {[get $name ng] * ($slot + 1.0) / $fingers - [dict get $placed $name]}]
        if {$due > $lead} {set lead $due; set best $name}
    }
    dict incr placed $best
    lappend order $best
}

# fingers as close as their 0.85 um gate poly and the 0.18 um poly space allow
set header_pitch 1.1
set header_w [expr {[get MH0 w] / [get MH0 ng]}]
set header_l [get MH0 l]
set gate_nets {}
foreach name $header_names {lappend gate_nets [net $name 1]}
set slot 0
foreach name $order {
    set finger ${name}_$slot
    set y [grid [expr {$base(H) - $slot * $header_pitch}]]
    put_at H $finger [place $finger sg13_lv_pmos 1.2 $y w $header_w l $header_l nf 1 topc 1 botc 0]
    lassign $term($finger,D) dx dy_d
    lassign $term($finger,S) sx sy
    lassign $term($finger,G) gx gy
    rect metal1 [expr {$dx - 0.35}] [expr {$dy_d - 0.1}] [expr {$dx + 0.1}] [expr {$dy_d + 0.1}]
    rect metal2 [expr {$dx - 0.35}] [expr {$dy_d - 0.255}] [expr {$dx + 0.1}] [expr {$dy_d + 0.145}]
    rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.255}] [expr {$sx + 0.35}] [expr {$sy + 0.145}]
    square via2 $dx $dy_d 0.2
    square via2 $sx $sy 0.2
    set column [expr {$gx - 6.0 + 2.0 * [lsearch $gate_nets [net $name 1]]}]
    square via2 $column $gy 0.2
    # source to the right-hand tie on Metal1
    rect metal1 $sx [expr {$sy - 0.1}] [expr {$sx + 0.95}] [expr {$sy + 0.1}]
    if {$slot == 0} {set header_top [expr {$gy + 0.5}]}
    set header_bottom [expr {$dy_d - 0.5}]
    incr slot
}
lassign $term([lindex $order 0]_0,G) gx gy
lassign $term([lindex $order 0]_0,D) dx
lassign $term([lindex $order 0]_0,S) sx
foreach x [list $dx $sx] net {VDDL VDD} {
    rect metal3 [expr {$x - 0.12}] $header_bottom [expr {$x + 0.12}] [expr {$header_top + 0.15}]
    square via3 $x $header_top 0.2
    pin hchan $net $x H [expr {$header_top - $base(H)}] metal4
}
foreach net $gate_nets index {0 1 2 3 4 5 6} {
    set x [expr {$gx - 6.0 + 2.0 * $index}]
    rect metal3 [expr {$x - 0.12}] $header_bottom [expr {$x + 0.12}] [expr {$header_top + 0.15}]
    square via3 $x $header_top 0.2
    pin hchan $net $x H [expr {$header_top - $base(H)}] metal4
}
# well and ties on both ends
rect nwell [expr {$dx - 1.25}] [expr {$header_bottom - 0.3}] [expr {$sx + 1.25}] [expr {$header_top + 0.1}]
tap ntap [expr {$dx - 0.95}] [expr {$header_bottom + 0.1}] [expr {$dx - 0.55}] [expr {$header_top - 0.6}]
tap ntap [expr {$sx + 0.55}] [expr {$header_bottom + 0.1}] [expr {$sx + 0.95}] [expr {$header_top - 0.6}]
set tie_x [expr {$dx - 0.75}]
via 1 4 $tie_x [expr {$header_top - 0.9}]
pin hchan VDD $tie_x H [expr {$header_top - 0.9 - $base(H)}] metal4
set header_right [expr {$sx + 1.25}]

# --- jumpers between channels -----------------------------------------------------------------------
array set seen {}
foreach item $pins {
    lassign $item channel net
    if {![info exists seen($net)] || $channel ni $seen($net)} {lappend seen($net) $channel}
}
set jumper_x [expr {max($p_end, $n_end, $header_right) + 1.0}]
foreach item $pins {
    if {[lindex $item 3] eq "A"} {set jumper_x [expr {max($jumper_x, [lindex $item 2] + 0.6)}]}
}
foreach net [lsort [array names seen]] {
    if {[llength $seen($net)] > 1} {
        jumper $net $jumper_x $seen($net)
        set jumper_x [expr {$jumper_x + 0.55}]
    }
}
set right_edge [expr {max($jumper_x, $array_right)}]

# --- channels, top down --------------------------------------------------------------------------------
set top(pclock) -1.9
set height [assign pclock {}]
set final(P) [expr {$top(pclock) - $height - 0.3 - $p_ceiling}]
set top(analog) [expr {$final(P) - 0.2}]
set height [assign analog $analog_order]
set final(N) [expr {$top(analog) - $height - 0.6 - $mp_top}]
set top(nclock) [expr {$final(N) + $n_floor - 0.1}]
set height [assign nclock {}]
set top(hchan) [expr {$top(nclock) - $height - 0.3}]
set height [assign hchan {}]
set final(H) [expr {$top(hchan) - $height - 0.5 - ($header_top + 0.25 - $base(H))}]

# move each row from its scratch height
puts "integrator1: rows at [array get final], channels at [array get top]"
foreach row {P N H} {
    set shift [grid [expr {$final($row) - $base($row)}]]
    box -10um [expr {$base($row) - 400}]um 200um [expr {$base($row) + 100}]um
    select area
    move 0 ${shift}um
    select clear
    foreach name $members($row) {
        select cell $name
        move 0 ${shift}um
        select clear
    }
}
draw_wiring

# --- decoupling ---------------------------------------------------------------------------------------
# The plates lie over the header and below it, bottom plates on VSS and top plates on VDDL. Both
# are reached from their jumpers at the right-hand edge.
set plates {}
foreach name $names {if {[string match CDEC* $name]} {lappend plates $name}}
set plate_top [expr {$final(H) + $header_top - $base(H) + 0.3}]
set y $plate_top
foreach name $plates {
    set height [expr {[get $name l] + 1.2}]
    set y [expr {$y - $height}]
    place $name cap_cmim 0.5 $y w [get $name w] l [get $name l] wmax 100 lmax 100
}
foreach name [lrange $plates 1 end] index [lrange {0 1 2 3 4 5 6} 1 [expr {[llength $plates] - 1}]] {
    set edge [expr {$plate_top - $index * ([get $name l] + 1.2)}]
    rect metal6 1.3 [expr {$edge - 1.2}] [expr {0.5 + [get $name w] + 0.8}] [expr {$edge + 1.2}]
    rect metal5 0.5 [expr {$edge - 0.3}] [expr {0.5 + [get $name w] + 1.2}] [expr {$edge + 0.3}]
}
foreach item $jumpers {
    lassign $item net x channels
    if {$net ni {VSS VDDL}} continue
    set low [track_y hchan $net]
    if {$net eq "VSS"} {
        rect metal4 [expr {$x - 0.1}] [expr {$plate_top - 1.15}] [expr {$x + 0.1}] $low
        via 4 5 $x [expr {$plate_top - 1.0}]
    } else {
        set land [expr {$plate_top + 0.9}]
        rect metal4 [expr {$x - 0.1}] [expr {$land - 0.25}] [expr {$x + 0.1}] $low
        landing $x $land
        rect metal6 [expr {$x - 0.82}] [expr {$plate_top - 2.0}] [expr {$x + 0.82}] $land
    }
}

# --- ports -------------------------------------------------------------------------------------------
set ports {VDD VSS VIN REFP REFN START CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 P1 P1B P1E P1EB P2 P2B
    P2E P2EB CP CPB D DB OUT G}
set index 0
foreach port $ports {
    foreach channel {pclock nclock analog hchan} {
        if {[info exists span($channel,$port)]} {
            set x [expr {[lindex $span($channel,$port) 0] - 0.3}]
            set y [track_y $channel $port]
            box [grid $x]um [grid [expr {$y - 0.12}]]um [grid [expr {$x + 0.3}]]um [grid [expr {$y + 0.12}]]um
            label $port c metal3
            port make [incr index]
            break
        }
    }
}

select top cell
puts "integrator1: bounding box [box values]"
gds write $gds
puts "integrator1: wrote $gds"
quit -noprompt
