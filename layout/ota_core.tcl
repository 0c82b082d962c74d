# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_core.tcl
# writes build/layout/ota_core.gds

# ota rows from the input pair up: rail and devices
# A/B/n interleaves A and B in ABBA order in units of n fingers, the others are placed whole
# parallel lines of one device (MP1A, MP1B) are merged under its name (MP1)
set ota_rows {
    {VSS {DUMMY M1/M2/4 DUMMY}}
    {VSS {MBD1 MBM1 MQT1 MQA1 MQB1 MN1 MT MN2 MQB2 MQA2 MQT2 MBM2 MBD2}}
    {VSS {MNC1/MNC2/2}}
    {{} {MPC1/MPC2/1}}
    {VDD {MBT1 MBA1 MBB1 MQD1 MQM1 MP1/MP2/1 MQM2 MQD2 MBB2 MBA2 MBT2}}
}

# cmfb devices in pairs mirrored about the axis, the icmfb's between them
set cmfb_pairs {MRP1 MRN1 MRP2 MRN2 MBP MBN MTP1 MTN1 MTP2 MTN2 MSP MSN MHP1 MHN1 MHP2 MHN2}
# booster compensation caps in a row of their own above the ota's, each side mirrored about the axis
set booster_caps {ota CQ1 ota CB1 ota CB2 ota CQ2}
set caps {
    {cmfb CSP cmfb CCP cmfb CCN cmfb CSN}
    {icmfb CA1 icmfb CC icmfb CA2}
    {icmfb CS}
}
set labelled {CMC xicmfb_INV xota_PGATEN xota_PGATEP xota_NGATEN xota_NGATEP}

# the summing nodes, the outputs, cmc and the floating icmfb input get vss tracks and columns on both sides,
# and that input a column on the right
# the other columns lie on the side where their net's tracks lie
set screened {INP INN OUTP CMC OUTN xicmfb_INV xicmfb_AZM}
set right_side {xicmfb_INV}

# spacing between ring lines, escapes outside a device's ring, channel tracks
set gap 3.0
set cap_gap 4.0
set escape 0.6
set gate_escape 1.4
set rail_escape 2.2
set pitch 0.9
set column_pitch 1.0

proc um {value} { return [format %.3fum $value] }
proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with its extra enclosure along y, so that two of them fit side by side on a short device
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# bounding boxes of a generated cell's layers, in microns of its own coordinates
proc geometry {def} {
    global shapes
    if {[info exists shapes($def)]} { return $shapes($def) }
    load $def
    select top cell
    set whole [box values]
    set result [dict create]
    dict set result bbox [lmap value $whole {expr {$value * 0.005}}]
    foreach {key layers} {gate polycont sd {ndiffc pdiffc} ring {psubdiffcont nsubdiffcont} plate m3 top mimcc} {
        foreach layer $layers {
            select clear
            box values {*}$whole
            select area $layer
            if {[llength [lindex [what -list] 0]] > 0} {
                dict set result $key [lmap value [select bbox] {expr {$value * 0.005}}]
            }
        }
    }
    select clear
    set fixed [cellname list property $def FIXED_BBOX]
    if {$fixed ne ""} { dict set result fixed [lmap value $fixed {expr {$value * 0.005}}] }
    set shapes($def) $result
    load ota_core
    return $result
}

# one generated device, and a move of its origin to x y
# each one lands apart first, because magic refuses a cell on an exact copy of itself
proc create {name device parameters} {
    set x [um [incr ::scratch 100]]
    box values $x 0 $x 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
    return [geometry [instance list celldef $name]]
}

proc mirror {shape} {
    dict map {key box} $shape {
        lassign $box x1 y1 x2 y2
        list [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
}

proc moveto {name shape x y} {
    lassign [dict get $shape bbox] x1 y1
    select cell $name
    move to [um [expr {$x + $x1}]] [um [expr {$y + $y1}]]
    select clear
}

# items of a row: name device parameters nets
proc mos {name device w l nf nets} {
    return [list $name ${device} [list w $w l $l nf $nf guard 1 topc 1 botc 0] $nets]
}

# two devices as unit instances in ABBA order
proc interleave {leaf first second unit} {
    set items {}
    foreach name [list $first $second] {
        lassign [merged $leaf $name] symbol pins($name) width length fingers
        if {$fingers % $unit} { error "$name: $fingers fingers in units of $unit" }
        set count($name) [expr {$fingers / $unit}]
        set taken($name) 0
    }
    for {set index 0} {$index < $count($first) + $count($second)} {incr index} {
        set name [expr {($index % 4 == 0 || $index % 4 == 3) ? $first : $second}]
        if {$taken($name) == $count($name)} { set name [expr {$name eq $first ? $second : $first}] }
        incr taken($name)
        lappend items [mos x${leaf}_${name}_$taken($name) $symbol $width $length $unit $pins($name)]
    }
    return $items
}

# every terminal goes up on metal3 from its escape point to the track of its net in the channel above the row
proc row {ybase items {rail ""}} {
    global gap cap_gap escape gate_escape rail_escape pitch tracks extent screened
    set placed {}
    set total 0
    foreach item $items {
        lassign $item name device parameters nets
        set shape [create $name $device $parameters]
        set frame [dict get $shape [expr {[string match cap* $device] ? "bbox" : "fixed"}]]
        lappend placed [list $item $shape $frame]
        set total [expr {$total + [lindex $frame 2] - [lindex $frame 0]}]
    }
    set spacing [expr {[string match cap* [lindex $items 0 1]] ? $cap_gap : $gap}]
    set total [expr {$total + $spacing * ([llength $items] - 1)}]
    set cursor [grid [expr {-$total / 2.0}]]
    set left $cursor
    set top $ybase
    set stubs {}

    foreach entry $placed {
        lassign $entry item shape frame
        lassign $item name device parameters nets
        lassign $frame fx1 fy1 fx2 fy2
        # right of the axis every escape is mirrored, so that each pair is symmetric about it
        set side [expr {$cursor + ($fx2 - $fx1) / 2.0 > 0.001 ? -1 : 1}]
        if {$side < 0 && [string match cap* $device]} {
            select cell $name
            sideways
            select clear
            set shape [mirror $shape]
            lassign [dict get $shape bbox] fx1 fy1 fx2 fy2
        }
        set ox [expr {$cursor - $fx1}]
        set oy [expr {$ybase - $fy1}]
        moveto $name $shape $ox $oy
        set top [expr {max($top, $oy + [lindex [dict get $shape bbox] 3])}]
        set xl [expr {$ox + $fx1}]
        set xr [expr {$ox + $fx2}]
        set cursor [expr {$xr + $spacing}]

        if {[string match cap* $device]} {
            # mim: top plate out on metal4 away from its bottom plate's via, bottom plate straight up
            lassign $nets upper lower
            lassign [dict get $shape plate] px1 py1 px2 py2
            lassign [dict get $shape top] tx1 ty1 tx2 ty2
            set yt [grid [expr {$oy + ($ty1 + $ty2) / 2.0}]]
            if {$side > 0} {
                set xt [expr {$ox + $px1 - 2.0}]
                rect m4 [expr {$xt - 0.25}] [expr {$yt - 0.5}] [expr {$ox + $tx1 + 1.0}] [expr {$yt + 0.5}]
                set xb [expr {$ox + $px2 - 0.4}]
            } else {
                set xt [expr {$ox + $px2 + 2.0}]
                rect m4 [expr {$ox + $tx2 - 1.0}] [expr {$yt - 0.5}] [expr {$xt + 0.25}] [expr {$yt + 0.5}]
                set xb [expr {$ox + $px1 + 0.4}]
            }
            via3 $xt $yt
            lappend stubs [list $upper $xt $yt]
            lappend stubs [list $lower $xb [expr {$oy + $py2 - 0.3}]]
            continue
        }

        lassign $nets drain gate source body
        lassign [dict get $shape sd] sx1 sy1 sx2 sy2
        lassign [dict get $shape gate] gx1 gy1 gx2 gy2
        set nf [dict get $parameters nf]
        set first [expr {$ox + $sx1 + 0.085}]
        set step [expr {($sx2 - $sx1 - 0.17) / $nf}]
        set y0 [grid [expr {$oy + ($sy1 + $sy2) / 2.0}]]
        set yc [grid [expr {$oy + ($gy1 + $gy2) / 2.0}]]
        set quarter [expr {$nf == 1 ? 0 : [grid [expr {($sy2 - $sy1) / 4.0}]]}]
        set yd [expr {$y0 + $quarter}]
        set ys [expr {$y0 - $quarter}]

        # drains and gate out on one side, sources on the other, gate strap over the top contacts
        set near [expr {$side > 0 ? $xl : $xr}]
        set far [expr {$side > 0 ? $xr : $xl}]
        set xd [expr {$near - $side * $escape}]
        set xs [expr {$far + $side * $escape}]
        set xg [expr {$near - $side * $gate_escape}]
        set drains {}
        set sources {}
        for {set column 0} {$column <= $nf} {incr column} {
            set x [grid [expr {$first + $column * $step}]]
            if {($side > 0 ? $column : $nf - $column) % 2 == 0} {
                via1 $x $yd
                lappend drains $x
            } else {
                via1 $x $ys
                lappend sources $x
            }
        }
        set drains [lsort -real [concat $drains $xd]]
        set sources [lsort -real [concat $sources $xs]]
        rect m2 [expr {[lindex $drains 0] - 0.14}] [expr {$yd - 0.18}] [expr {[lindex $drains end] + 0.14}] [expr {$yd + 0.18}]
        rect m2 [expr {[lindex $sources 0] - 0.14}] [expr {$ys - 0.18}] [expr {[lindex $sources end] + 0.14}] [expr {$ys + 0.18}]
        via2 $xd $yd
        via2 $xs $ys
        rect m1 [expr {min($xg - 0.13, $ox + $gx1 - 0.06)}] [expr {$yc - 0.115}] [expr {max($xg + 0.13, $ox + $gx2 + 0.06)}] [expr {$yc + 0.115}]
        via1 $xg $yc
        via2 $xg $yc
        lappend stubs [list $drain $xd $yd] [list $gate $xg $yc] [list $source $xs $ys]

        # ring to the row's rail, or to its own source
        if {$body eq $rail} {
            box values [um [expr {$xl + 0.35}]] [um [expr {$ybase - 0.085}]] [um [expr {$xr - 0.35}]] [um [expr {$ybase + 0.085}]]
            sky130::mcon_draw horz
        } else {
            if {$body ne $source} { error "$name: body $body is neither the rail nor its source" }
            box values [um [expr {$far - 0.085}]] [um [expr {$ys - 0.085}]] [um [expr {$far + 0.085}]] [um [expr {$ys + 0.085}]]
            sky130::mcon_draw vert
            via1 $far $ys
        }
    }
    set right [expr {$cursor - $spacing}]
    if {$rail ne ""} {
        set xrail [expr {$left - $rail_escape}]
        rect m1 [expr {$xrail - 0.13}] [expr {$ybase - 0.115}] $right [expr {$ybase + 0.115}]
        via1 $xrail $ybase
        via2 $xrail $ybase
        lappend stubs [list $rail $xrail $ybase]
    }

    # channel: screened nets first between vss tracks, then the others in order of use
    set order {}
    foreach net $screened {
        if {[lsearch -exact -index 0 $stubs $net] >= 0} { lappend order VSS $net }
    }
    if {$order ne ""} { lappend order VSS }
    set nets $order
    foreach stub $stubs {
        if {[lsearch -exact $nets [lindex $stub 0]] < 0} { lappend nets [lindex $stub 0] }
    }
    set base [grid [expr {$top + 1.2}]]
    set level {}
    set index 0
    foreach net $nets {
        set yt [expr {$base + $index * $pitch}]
        if {![dict exists $level $net]} { dict set level $net $yt }
        set x1 $left
        set x2 $right
        set used 0
        foreach stub $stubs {
            lassign $stub stubnet x y
            if {$stubnet ne $net || [dict get $level $net] != $yt} { continue }
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
            via2 $x $yt
            if {!$used} { set x1 $x; set x2 $x; set used 1 }
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
        }
        if {[lsearch -exact $order $net] >= 0} {
            set x1 [expr {min($x1, $left)}]
            set x2 [expr {max($x2, $right)}]
        }
        rect m2 [expr {$x1 - 0.2}] [expr {$yt - 0.2}] [expr {$x2 + 0.2}] [expr {$yt + 0.2}]
        lappend tracks($net) [list $x1 $x2 $yt]
        incr index
    }
    set extent [list [expr {min([lindex $extent 0], $left - $rail_escape)}] [expr {max([lindex $extent 1], $right + $escape)}]]
    return [grid [expr {$base + $index * $pitch + 1.5}]]
}

# devices of the three leaves from their block descriptions, read in a child interpreter because their
# port command would shadow magic's own, and nets named as the extracted core names them (x1/n is x1_n)
set handle [open netlist/ota_core.spice]
set core [read $handle]
close $handle
regexp -line {^\.subckt ota_core (.*)$} $core all ports
set ports [string trim $ports]
foreach {all instance nets leaf} [regexp -all -inline -line {^(x\w+) (.*) (ota|cmfb|icmfb)$} $core] {
    set reader [interp create]
    $reader eval {
        set ports {}
        set devices {}
        proc port {dir name} { lappend ::ports $name }
        proc wire {net value} {}
        proc note {text} {}
        proc device {name symbol pins attributes reason} { lappend ::devices [list $name $symbol $pins $attributes] }
    }
    $reader eval [list source analog/$leaf.tcl]
    set map [dict create]
    foreach port [$reader eval {set ports}] net $nets { dict set map $port $net }
    foreach entry [$reader eval {set devices}] {
        lassign $entry name symbol pinmap attributes
        set pins {}
        foreach pin [expr {[string match cap* $symbol] ? {c0 c1} : {D G S B}}] {
            set net [dict get $pinmap $pin]
            lappend pins [expr {[dict exists $map $net] ? [dict get $map $net] : "${instance}_$net"}]
        }
        dict set devices($leaf) $name [list $symbol $pins $attributes]
    }
    interp delete $reader
    set placed($leaf) {}
}

# a device of a leaf, its parallel lines merged: symbol, nets, finger width, length, fingers
proc merged {leaf name} {
    global devices placed
    set found {}
    dict for {line entry} $devices($leaf) {
        if {![regexp "^${name}\[A-Z\]?$" $line]} { continue }
        lassign $entry symbol pins attributes
        set nf [dict get $attributes nf]
        set unit [list $symbol $pins [expr {[dict get $attributes W] / double($nf)}] [dict get $attributes L]]
        if {$found eq ""} {
            set found $unit
            set fingers 0
        } elseif {$unit ne $found} {
            error "$leaf $line differs from the other lines of $name"
        }
        incr fingers $nf
        dict set placed($leaf) $line 1
    }
    if {$found eq ""} { error "no device $name in $leaf" }
    return [list {*}$found $fingers]
}

proc single {leaf name} {
    lassign [merged $leaf $name] symbol pins width length fingers
    return [mos x${leaf}_$name $symbol $width $length $fingers $pins]
}

proc cap {leaf name} {
    lassign [dict get $::devices($leaf) $name] symbol pins attributes
    dict set ::placed($leaf) $name 1
    return [list x${leaf}_$name $symbol [list w [dict get $attributes W] l [dict get $attributes L]] $pins]
}

# rows from the input pair up
cellname rename (UNNAMED) ota_core
load ota_core
set extent {0 0}
set scratch 1000
set y 0

# the dummies are single fingers of the pair, shorted to VSS
lassign [merged ota M1] symbol pins width length
set dummies 0
foreach plan $ota_rows {
    lassign $plan rail names
    set items {}
    foreach name $names {
        if {$name eq "DUMMY"} {
            lappend items [mos DUMMY_[incr dummies] $symbol $width $length 1 {VSS VSS VSS VSS}]
        } elseif {[llength [split $name /]] == 3} {
            lappend items {*}[interleave ota {*}[split $name /]]
        } else {
            lappend items [single ota $name]
        }
    }
    set y [row $y $items $rail]
}
set y [row $y [lmap {leaf name} $booster_caps {cap $leaf $name}]]

# cmfb and icmfb transistors, nmos and pmos in a row each
foreach type {nfet pfet} rail {VSS VDD} {
    set left {}
    set right {}
    set middle {}
    foreach {first second} $cmfb_pairs {
        if {[string match $type* [lindex [dict get $devices(cmfb) $first] 0]]} {
            lappend left [single cmfb $first]
            set right [linsert $right 0 [single cmfb $second]]
        }
    }
    foreach leaf {cmfb icmfb} {
        dict for {name entry} $devices($leaf) {
            if {[string match $type* [lindex $entry 0]] && ![dict exists $placed($leaf) $name]} { lappend middle [single $leaf $name] }
        }
    }
    set y [row $y [concat $left $middle $right] $rail]
}

# capacitors, each row symmetric about the pair's axis
foreach plan $caps {
    set y [row $y [lmap {leaf name} $plan {cap $leaf $name}]]
}

foreach leaf {ota cmfb icmfb} {
    dict for {name entry} $devices($leaf) {
        if {![dict exists $placed($leaf) $name]} { error "$leaf $name is not placed" }
    }
}

# side columns for nets that run in more than one channel, screened ones outside the others with
# a vss column on each side
set next(left) [expr {[lindex $extent 0] - 2.0}]
set next(right) [expr {[lindex $extent 1] + 2.0}]
set step(left) -$column_pitch
set step(right) $column_pitch
set column [dict create]
set shields {}
set nets {}
foreach net [lsort [array names tracks]] {
    if {([llength $tracks($net)] > 1 || $net eq "VSS") && [lsearch -exact $screened $net] < 0} { lappend nets $net }
}
foreach net $screened {
    if {[info exists tracks($net)] && [llength $tracks($net)] > 1} { lappend nets $net }
}
set ringy1 -3.0
foreach net $nets {
    set middle 0
    foreach track $tracks($net) { set middle [expr {$middle + [lindex $track 0] + [lindex $track 1]}] }
    set side [expr {[lsearch -exact $right_side $net] >= 0 || ($net ne "VSS" && $middle > 1.0) ? "right" : "left"}]
    set screen [expr {[lsearch -exact $screened $net] >= 0}]
    if {$screen} {
        lappend shields $next($side)
        set next($side) [expr {$next($side) + $step($side)}]
    }
    set x $next($side)
    set next($side) [expr {$x + $step($side)}]
    if {$screen} {
        lappend shields $next($side)
        set next($side) [expr {$next($side) + $step($side)}]
    }
    dict set column $net $x
    set low {}
    set high {}
    foreach track $tracks($net) {
        lassign $track x1 x2 yt
        if {$side eq "right"} {
            rect m2 [expr {$x2 - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
        } else {
            rect m2 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x1 + 0.2}] [expr {$yt + 0.2}]
        }
        via2 $x $yt
        if {$low eq "" || $yt < $low} { set low $yt }
        if {$high eq "" || $yt > $high} { set high $yt }
    }
    dict set column_span $net [list $low $high]
}

# substrate ring around the core, tied to the VSS column at the bottom
set ringx1 [grid [expr {$next(left) - 1.5}]]
set ringx2 [grid [expr {$next(right) + 1.5}]]
set ringy2 [grid [expr {$y + 0.5}]]
box values [um $ringx1] [um $ringy1] [um $ringx2] [um $ringy2]
sky130::subconn_guard_draw
box values [um [expr {$ringx1 + 0.4}]] [um [expr {$ringy1 - 0.085}]] [um [expr {$ringx2 - 0.4}]] [um [expr {$ringy1 + 0.085}]]
sky130::mcon_draw horz
set xvss [dict get $column VSS]
lassign [dict get $column_span VSS] low high
dict set column_span VSS [list $ringy1 $high]
via1 $xvss $ringy1
via2 $xvss $ringy1

foreach net [dict keys $column] {
    set x [dict get $column $net]
    lassign [dict get $column_span $net] low high
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}
foreach x [lsort -unique -real $shields] {
    rect m3 [expr {$x - 0.2}] [expr {$ringy1 - 0.2}] [expr {$x + 0.2}] [expr {$ringy2 - 3.0}]
    via1 $x $ringy1
    via2 $x $ringy1
}

# port and probe labels on the column of the net, or on its one track
foreach net [concat $ports $labelled] {
    if {[dict exists $column $net]} {
        set x [dict get $column $net]
        lassign [dict get $column_span $net] low high
        box values [um [expr {$x - 0.2}]] [um [expr {$high - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$high + 0.2}]]
        label $net center metal3
    } elseif {[info exists tracks($net)]} {
        lassign [lindex $tracks($net) 0] x1 x2 yt
        box values [um [expr {$x1 - 0.2}]] [um [expr {$yt - 0.2}]] [um [expr {$x1 + 0.2}]] [um [expr {$yt + 0.2}]]
        label $net center metal2
    } else {
        error "net $net is not drawn"
    }
    if {[lsearch -exact $ports $net] >= 0} { port make }
}

file mkdir build/layout
select top cell
gds write build/layout/ota_core.gds
quit -noprompt
