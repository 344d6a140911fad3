# SPDX-License-Identifier: Apache-2.0
# Pump pair cp_pair on SG13G2, drawn by Magic in batch mode

# Devices as in sg13g2/cp_pair.sp: type, drain gate source, w and l (um), ng, m
array set device {
    xbn      {n iref   iref  refn   368   6    80  1}
    xrefn    {n refn   vdd   vss    232   0.13 8   1}
    xtankn   {n vss    iref  vss    40    5    1   1}
    xcopy    {n bp     iref  refn   138   6    30  1}
    xbp      {p bp     bp    refp   60    0.5  30  1}
    xrefp    {p refp   vss   vdd    60    0.13 4   1}
    xtankp   {p vdd    bp    vdd    40    5    1   1}
    xinvn    {n enb    en    vss    0.5   0.13 1   1}
    xinvp    {p enb    en    vdd    1     0.13 1   1}
    xheadp   {p upsrc  enb   vdd    2     0.13 1   1}
    xlowerp  {n upsrc  enb   vss    0.3   0.13 1   1}
    xfootn   {n dnsrc  en    vss    8     0.13 1   1}
    xliftn   {p dnsrc  en    vdd    0.3   0.13 1   1}
    xup      {p outint gp    upsrc  2     0.5  1   1}
    xswp     {p gp     upb   bp     8     0.13 8   1}
    xpu      {p gp     up    vdd    1     0.13 1   1}
    xdump    {p gp     up    gp     4     0.13 4   1}
    xdn      {n outint gn    dnsrc  4.6   6    1   1}
    xswn     {n gn     dn    iref   6     0.13 6   1}
    xpd      {n gn     dnb   vss    1.1   0.13 2   1}
    xdumn    {n gn     dnb   gn     3     0.13 3   1}
    xmul     {n pb     iref  refn   147.2 6    32  1}
    xlbp     {p pb     pb    vdd    13    0.5  2   1}
    xtanklp  {p vdd    pb    vdd    200   5    5   1}
    xlcopy   {p nb     pb    vdd    26    0.5  4   1}
    xlbn     {n nb     nb    vss    18    1    18  1}
    xtankln  {n vss    nb    vss    200   5    5   1}
    xstackn  {n outlp  en    sinkd  40    0.13 5   1}
    xstackp  {p outlp  enb   srcd   80    0.13 10  1}
    xlliftn  {p sinkd  en    vdd    0.3   0.13 1   1}
    xllowerp {n srcd   enb   vss    0.3   0.13 1   1}
    xsink    {n sinkd  gln   vss    9     1    9   1}
    xswnn    {n gln    up    nb     8     0.13 2   1}
    xswnp    {p gln    upb   nb     8     0.13 2   1}
    xlpd     {n gln    upb   vss    0.3   0.13 1   1}
    xdumnn   {n gln    upb   gln    4     0.13 1   1}
    xdumnp   {p gln    up    gln    4     0.13 1   1}
    xsrc     {p srcd   glp   vdd    13    0.5  2   1}
    xswpn    {n glp    dn    pb     8     0.13 2   1}
    xswpp    {p glp    dnb   pb     8     0.13 2   1}
    xlpu     {p glp    dn    vdd    0.3   0.13 1   1}
    xdumpn   {n glp    dnb   glp    4     0.13 1   1}
    xdumpp   {p glp    dn    glp    4     0.13 1   1}
}

# Matched arrays, each split over the rows that name it
array set arrays {
    reference {xdn xbn xcopy xmul}
    int_source {xbp xup}
    lp_source {xlbp xlcopy xsrc}
    lp_sink {xlbn xsink}
}

# Rows bottom to top: the side the gates face, then arrays and devices left to right
set rows {
    {up   {reference}}
    {down {reference}}
    {up   {reference}}
    {down {reference}}
    {up   {reference}}
    {down {reference}}
    {up   {reference}}
    {down {reference}}
    {up   {reference}}
    {down {reference}}
    {up   {reference}}
    {down {xtankln xtankn xrefn}}
    {up   {lp_sink xstackn}}
    {up   {xinvn xlowerp xfootn xswn xdumn xpd xswpn xdumpn xllowerp xlpd xdumnn xswnn}}
    {down {xinvp xheadp xliftn xlpu xdumpp xswpp xswnp xdumnp xlliftn xdump xswp xpu}}
    {down {xstackp lp_source int_source xrefp}}
    {up   {xtanklp xtankp}}
}

set ports {up upb dn dnb en iref outint outlp vdd vss}
set short_nets {gp gln glp gn outint}
set strapped_nets {bp nb pb}
set output build/layout/cp_pair.gds

# Rules and pitches (nm)
set contact 160
set contact_to_gate 110
set diff_enclosure 70
set diff_space 210
set track_pitch 500
set track_width 260
set bus_pitch 440
set stub_y -600
set ring_gap 400

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc nm {um} {
    set value [expr {5 * round($um * 200.0)}]
    if {abs($value - $um * 1000.0) > 0.01} {error "$um um is off the 5 nm grid"}
    return $value
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {x y half} {
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Row shapes are kept in row coordinates, with y growing from the source-drain side toward
# the gates, and placed once every row and channel height is known.
proc add {layer x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

proc terminal {net x y side} {
    global terminals
    lappend terminals [list $net $x $y $side]
}

proc finger_count {name} {
    global device
    lassign $device($name) type drain gate source w l ng m
    return [expr {$ng * $m}]
}

# Finger pairs spread evenly: each slot goes to the device furthest behind its share
proc spread {counts} {
    set total 0
    foreach {name count} $counts {incr total $count; set used($name) 0}
    set order {}
    for {set k 0} {$k < $total} {incr k} {
        set best ""
        foreach {name count} $counts {
            set lag [expr {($k + 0.5) * $count / $total - $used($name)}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        incr used($best)
        lappend order $best
    }
    return $order
}

# Each device's finger pairs are shared out over the k rows of its array symmetrically about
# the middle row, the pairs left over going to the least loaded pair of mirrored rows. A pair
# that cannot be placed symmetrically goes to the middle row or, where that row is the fuller,
# becomes two single fingers in mirrored rows, so small devices come first. An odd finger goes
# to the middle row.
proc array_rows {devices k} {
    set middle [expr {($k - 1) / 2}]
    for {set i 0} {$i < $k} {incr i} {set load($i) 0}
    foreach name $devices {
        set fingers [finger_count $name]
        set pairs [expr {$fingers / 2}]
        set left [expr {$pairs % $k}]
        for {set i 0} {$i < $k} {incr i} {
            set pair_count($i,$name) [expr {$pairs / $k}]
            set single_count($i,$name) 0
            incr load($i) [expr {2 * ($pairs / $k)}]
        }
        if {$fingers % 2} {
            incr single_count($middle,$name)
            incr load($middle)
        }
        set free {}
        for {set i [expr {$k / 2 - 1}]} {$i >= 0} {incr i -1} {lappend free $i}
        while {$left > 0} {
            set best [lindex $free 0]
            foreach i $free {
                if {$load($i) < $load($best)} {set best $i}
            }
            set mirror [expr {$k - 1 - $best}]
            if {$left % 2 && $k % 2 && $load($middle) <= $load($best)} {
                incr pair_count($middle,$name)
                incr load($middle) 2
                incr left -1
                continue
            }
            set free [lsearch -all -inline -not -exact $free $best]
            if {$left % 2} {
                incr single_count($best,$name)
                incr single_count($mirror,$name)
                set step 1
                incr left -1
            } else {
                incr pair_count($best,$name)
                incr pair_count($mirror,$name)
                set step 2
                incr left -2
            }
            incr load($best) $step
            incr load($mirror) $step
        }
    }

    # In each row half the pairs are spread evenly and mirrored. What is left sits in the
    # middle: the smallest device at the centre, then a finger of every other odd pair on
    # each side, and single fingers on whichever side is shorter.
    set result {}
    for {set i 0} {$i < $k} {incr i} {
        set half {}
        set odd {}
        foreach name $devices {
            set pairs $pair_count($i,$name)
            if {$pairs / 2 > 0} {lappend half $name [expr {$pairs / 2}]}
            if {$pairs % 2} {lappend odd [list $name 2 $pairs]}
            if {$single_count($i,$name)} {lappend odd [list $name 1 $pairs]}
        }
        set odd [lsort -integer -index 2 $odd]
        set centre {}
        if {[llength $odd]} {set centre [lrepeat [lindex $odd 0 1] [lindex $odd 0 0]]}
        set left {}
        set right {}
        foreach item [lsort -integer -decreasing -index 1 [lrange $odd 1 end]] {
            set name [lindex $item 0]
            if {[lindex $item 1] == 2} {
                set left [linsert $left 0 $name]
                lappend right $name
            } elseif {[llength $left] <= [llength $right]} {
                set left [linsert $left 0 $name]
            } else {
                lappend right $name
            }
        }
        set centre [concat $left $centre $right]
        set first {}
        foreach name [spread $half] {lappend first $name $name}
        lappend result [concat $first $centre [lreverse $first]]
    }

    # the upper rows mirror the lower ones left to right, so that what one row leaves off
    # centre its mirror takes back
    for {set i [expr {$k - 1}]} {$i > $middle} {incr i -1} {
        lset result $i [lreverse [lindex $result [expr {$k - 1 - $i}]]]
    }
    return $result
}

# Finger records {name drain gate source width length} of one row. An entry is an array or a
# device, and one named in several places has its fingers shared out evenly among them.
proc expand {type entries} {
    global device drawn arrays places next_place array_fingers
    set fingers {}
    foreach entry $entries {
        set place $next_place($entry)
        incr next_place($entry)
        if {[info exists arrays($entry)]} {
            set names [lindex $array_fingers($entry) $place]
        } else {
            set total [finger_count $entry]
            set count [expr {$total / $places($entry) + ($place < $total % $places($entry))}]
            set names [lrepeat $count $entry]
        }
        set first [llength $fingers]
        foreach name $names {
            lassign $device($name) dtype drain gate source w l ng
            if {$dtype ne $type} {error "$name is not type $type"}
            lappend fingers [list $name $drain $gate $source [expr {double($w) / $ng}] $l]
            incr drawn($name)
        }

        # a dummy at each end takes the net of the contact beside it
        if {[info exists arrays($entry)]} {
            lassign [lindex $fingers $first] name drain gate source w l
            set fingers [linsert $fingers $first [list dummy $source $source $source $w $l]]
            lappend fingers [list dummy "" "" "" $w $l]
        }
    }
    return $fingers
}

proc build_row {type fingers} {
    global contact contact_to_gate diff_enclosure diff_space track_pitch track_width
    global shapes terminals columns stub_y strapped_nets
    set shapes {}
    set terminals {}
    set columns {}
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$type eq "n" ? "nfet" : "pfet"}]

    # the nets of a dummy at the end of a row of contacts
    set resolved {}
    set last_net ""
    set last_w 0
    foreach finger $fingers {
        lassign $finger name drain gate source w l
        if {$drain eq ""} {lassign [list $last_net $last_net $last_net] drain gate source}
        if {[nm $w] == $last_w && $last_net eq $drain} {
            set last_net $source
        } else {
            set last_net $drain
        }
        set last_w [nm $w]
        lappend resolved [list $name $drain $gate $source $w $l]
    }
    set fingers $resolved

    # gate tracks in order of first use
    set gates {}
    set widest 0
    foreach finger $fingers {
        lassign $finger name drain gate source w l
        if {$w < 0.3} {error "$name: a finger under 0.3 um leaves no room for contacts"}
        if {[lsearch $gates $gate] < 0} {lappend gates $gate}
        set widest [expr {max($widest, [nm $w])}]
    }
    set track_base [expr {$widest + 500}]

    # fingers share a diffusion while the nets at their ends and their widths agree
    set x 0
    set last_net ""
    set last_w 0
    set half [expr {$contact / 2}]
    foreach finger $fingers {
        lassign $finger name drain gate source w l
        set w [nm $w]
        set l [nm $l]
        if {$w == $last_w && $last_net eq $source} {
            set right $drain
        } elseif {$w == $last_w && $last_net eq $drain} {
            set right $source
        } else {
            if {$last_net ne ""} {
                add $diff $start 0 [expr {$x + $half + $diff_enclosure}] $last_w
                incr x [expr {$contact + 2 * $diff_enclosure + $diff_space}]
            }
            set start [expr {$x - $half - $diff_enclosure}]
            set right $drain
            contact_column $type $x $w $source
        }
        set gate_x [expr {$x + $half + $contact_to_gate + $l / 2}]
        set next_x [expr {$x + $contact + 2 * $contact_to_gate + $l}]

        # gate, and its contact on the net's track
        set track [expr {$track_base + $track_pitch * [lsearch $gates $gate]}]
        set pad [expr {max($l, 300) / 2}]
        add $fet [expr {$gate_x - $l / 2}] 0 [expr {$gate_x + $l / 2}] $w
        add poly [expr {$gate_x - $l / 2}] -180 [expr {$gate_x + $l / 2}] 0
        add poly [expr {$gate_x - $l / 2}] $w [expr {$gate_x + $l / 2}] $track
        add poly [expr {$gate_x - $pad}] [expr {$track - 150}] [expr {$gate_x + $pad}] [expr {$track + 150}]
        add pc {*}[square $gate_x $track 80]
        lappend span($gate) [expr {$gate_x - $pad}] [expr {$gate_x + $pad}]
        lappend via_places($gate) $next_x

        contact_column $type $next_x $w $right
        set x $next_x
        set last_net $right
        set last_w $w
    }
    add $diff $start 0 [expr {$x + $half + $diff_enclosure}] $last_w

    # Neighbouring columns of one net are strapped on metal1 and share one via. The columns of
    # a strapped net run on to a second strap below the vias, which keeps their stubs from
    # running beside those of the net they alternate with; where two such straps would
    # overlap, the second net keeps its stubs.
    lappend columns {0 ""}
    set group {}
    set bottom $stub_y
    foreach column $columns {
        if {$group ne "" && [lindex $column 1] ne [lindex $group 0 1]} {
            set net [lindex $group 0 1]
            set first [lindex $group 0 0]
            set last [lindex $group end 0]
            add m1 [expr {$first - 130}] [expr {$stub_y - 130}] [expr {$last + 130}] [expr {$stub_y + 130}]
            set middle_x [lindex $group [expr {[llength $group] / 2}] 0]
            if {[lsearch $strapped_nets $net] >= 0} {
                lappend below($net) {*}[lmap c $group {lindex $c 0}]
                lappend middles($net) $middle_x
            } else {
                terminal $net $middle_x $stub_y drain
            }
            set group {}
        }
        lappend group $column
    }
    set claimed {}
    foreach net [lsort [array names below]] {
        set xs [lsort -integer $below($net)]
        set strap_y [expr {$stub_y - 500}]
        set clash 0
        foreach range $claimed {
            if {[lindex $xs 0] < [lindex $range 1] + 500 && [lindex $xs end] > [lindex $range 0] - 500} {
                set clash 1
            }
        }
        if {$clash} {
            foreach middle_x $middles($net) {terminal $net $middle_x $stub_y drain}
            continue
        }
        lappend claimed [list [lindex $xs 0] [lindex $xs end]]
        foreach column_x $xs {
            add m1 [expr {$column_x - 80}] [expr {$strap_y - 130}] [expr {$column_x + 80}] $stub_y
        }
        add m1 [expr {[lindex $xs 0] - 130}] [expr {$strap_y - 130}] \
            [expr {[lindex $xs end] + 130}] [expr {$strap_y + 130}]
        set via [lindex $xs [expr {[llength $xs] / 2}]]
        add m1 [expr {$via - 130}] [expr {$strap_y - 150}] [expr {$via + 130}] [expr {$strap_y + 150}]
        terminal $net $via $strap_y drain
        set bottom $strap_y
    }

    # One via on each track leads its gate net out, beside the finger nearest the middle of
    # the net's fingers. A contact column beside a finger of that net is free above the row.
    foreach gate $gates {
        set places $via_places($gate)
        set middle [expr {([tcl::mathfunc::min {*}$places] + [tcl::mathfunc::max {*}$places]) / 2}]
        set via_x($gate) [lindex [lsort -integer -command [list nearer $middle] $places] 0]
        set track [expr {$track_base + $track_pitch * [lsearch $gates $gate]}]
        set xs [concat $span($gate) [expr {$via_x($gate) - 150}] [expr {$via_x($gate) + 150}]]
        add m1 [tcl::mathfunc::min {*}$xs] [expr {$track - $track_width / 2}] \
            [tcl::mathfunc::max {*}$xs] [expr {$track + $track_width / 2}]
        terminal $gate $via_x($gate) $track gate
    }
    set top [expr {$track_base + $track_pitch * ([llength $gates] - 1) + $track_width / 2}]
    return [list $x $top $bottom]
}

proc nearer {middle a b} {
    return [expr {abs($a - $middle) - abs($b - $middle)}]
}

proc contact_column {type x w net} {
    global contact diff_enclosure stub_y columns
    set half [expr {$contact / 2}]
    add [expr {$type eq "n" ? "ndc" : "pdc"}] [expr {$x - $half}] $diff_enclosure \
        [expr {$x + $half}] [expr {$w - $diff_enclosure}]
    add m1 [expr {$x - $half}] [expr {$stub_y + 150}] [expr {$x + $half}] [expr {$w - 20}]
    add m1 [expr {$x - 130}] [expr {$stub_y - 150}] [expr {$x + 130}] [expr {$stub_y + 150}]
    lappend columns [list $x $net]
}

# Guard ring centred on the rectangle x1 y1 x2 y2: substrate taps round nmos, n-well taps
# round pmos. The n-well ring is 1 um wide, which the kit's deck needs of an ntap (NBL.a).
proc build_ring {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        lassign {340 psd psc vss 0} w tap tap_contact rail well_margin
    } else {
        lassign {1000 nsd nsc vdd 300} w tap tap_contact rail well_margin
    }
    set a [expr {$x1 - $w / 2}]
    set b [expr {$y1 - $w / 2}]
    set c [expr {$x2 + $w / 2}]
    set d [expr {$y2 + $w / 2}]
    if {$type eq "p"} {
        add nwell [expr {$a - $well_margin}] [expr {$b - $well_margin}] \
            [expr {$c + $well_margin}] [expr {$d + $well_margin}]
    }
    foreach {p q r s} [list $a $b $c [expr {$b + $w}]  $a [expr {$d - $w}] $c $d \
                           $a $b [expr {$a + $w}] $d  [expr {$c - $w}] $b $c $d] {
        add $tap $p $q $r $s
    }
    foreach {p q r s} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        add $tap_contact [expr {$p - 80}] [expr {$q - 80}] [expr {$r + 80}] [expr {$s + 80}]
        add m1 [expr {$p - 130}] [expr {$q - 130}] [expr {$r + 130}] [expr {$s + 130}]
    }

    # rail taps at the two corners on the source-drain side
    foreach x [list $x1 $x2] {
        add m1 [expr {$x - 130}] [expr {$y1 - 250}] [expr {$x + 130}] [expr {$y1 + 250}]
        terminal $rail $x $y1 drain
    }
    return [list [expr {$a - $well_margin}] [expr {$b - $well_margin}] \
                [expr {$c + $well_margin}] [expr {$d + $well_margin}]]
}

# Channel below row i is i, above it i + 1
proc channel_of {row side} {
    global row_flip
    set toward_gate [expr {$side eq "gate" ? 1 : -1}]
    return [expr {$row_flip($row) * $toward_gate > 0 ? $row + 1 : $row}]
}

# Links on metal5 join a net's buses in different channels. Each sits near the middle of its
# net's terminals, clear of the metal4 stubs where it lands (or right on a stub of its own net)
# and 2 um from any link beside it, which keeps the coupling between long links small.
proc link_clear {net x} {
    global channels_of down_stubs link
    foreach other [array names link] {
        set apart [expr {[lindex $channels_of($other) 0] > [lindex $channels_of($net) end] ||
                         [lindex $channels_of($other) end] < [lindex $channels_of($net) 0]}]
        if {abs($link($other) - $x) < ($apart ? 500 : 2000)} {return 0}
    }
    foreach c $channels_of($net) {
        foreach stub $down_stubs($c) {
            lassign $stub stub_x stub_net
            set gap [expr {abs($stub_x - $x)}]
            if {$gap < 500 && ($gap > 0 || $stub_net ne $net)} {return 0}
        }
    }
    return 1
}

proc draw {} {
    uplevel #0 {
        tech unlock *
        load cp_pair
        select top cell
        erase *

        # places of each array and device
        foreach row $rows {
            foreach entry [lindex $row 1] {incr places($entry)}
        }
        foreach entry [array names places] {
            set next_place($entry) 0
            if {[info exists arrays($entry)]} {
                set array_fingers($entry) [array_rows $arrays($entry) $places($entry)]
            } elseif {![info exists device($entry)]} {
                error "$entry is neither a device nor an array"
            }
        }

        # rows in row coordinates
        set row_count [llength $rows]
        for {set i 0} {$i < $row_count} {incr i} {
            lassign [lindex $rows $i] facing entries
            set first [lindex $entries 0]
            if {[info exists arrays($first)]} {set first [lindex $arrays($first) 0]}
            set type [lindex $device($first) 0]
            set fingers [expand $type $entries]
            puts "row $i: [lmap f $fingers {lindex $f 0}]"
            lassign [build_row $type $fingers] width top bottom
            set ring [expr {$type eq "n" ? 170 : 500}]
            set row_extent($i) [build_ring $type [expr {-700 - $ring}] \
                [expr {$bottom - 150 - $ring_gap - $ring}] \
                [expr {$width + 700 + $ring}] [expr {$top + $ring_gap + $ring}]]
            set row_shapes($i) $shapes
            set row_terminals($i) $terminals
            set row_flip($i) [expr {$facing eq "up" ? 1 : -1}]
        }
        foreach name [lsort [array names device]] {
            if {![info exists drawn($name)] || $drawn($name) != [finger_count $name]} {
                error "$name: the fingers drawn differ from the table"
            }
        }

        # rows centred on one axis
        set widest 0
        for {set i 0} {$i < $row_count} {incr i} {
            lassign $row_extent($i) a b c d
            set widest [expr {max($widest, $c - $a)}]
        }
        for {set i 0} {$i < $row_count} {incr i} {
            lassign $row_extent($i) a b c d
            set shift [expr {5 * (($widest - $c + $a) / 10) - $a}]
            set row_shapes($i) [lmap s $row_shapes($i) {
                lassign $s layer x1 y1 x2 y2
                list $layer [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2
            }]
            set row_terminals($i) [lmap t $row_terminals($i) {
                lassign $t net x y side
                list $net [expr {$x + $shift}] $y $side
            }]
        }

        # nets of each channel
        for {set c 0} {$c <= $row_count} {incr c} {
            set nets($c) {}
            set down_stubs($c) {}
        }
        for {set i 0} {$i < $row_count} {incr i} {
            foreach t $row_terminals($i) {
                lassign $t net x y side
                set c [channel_of $i $side]
                if {[lsearch $nets($c) $net] < 0} {lappend nets($c) $net}
                lappend channels_of($net) $c
                lappend xs_of($net) $x
                lappend bus_x($c,$net) $x
                if {$c == $i} {
                    lappend down_stubs($c) [list $x $net]
                    incr from_above($c,$net)
                } else {
                    incr from_below($c,$net)
                }
            }
        }
        for {set c 0} {$c <= $row_count} {incr c} {
            set nets($c) [lsort $nets($c)]
        }
        foreach net $ports {
            if {![info exists channels_of($net)]} {error "port $net has no terminal"}
        }

        # link places
        foreach net [lsort [array names channels_of]] {
            set channels_of($net) [lsort -integer -unique $channels_of($net)]
            if {[llength $channels_of($net)] < 2} continue
            set xs [lsort -integer $xs_of($net)]
            set middle [lindex $xs [expr {[llength $xs] / 2}]]
            for {set step 0} {![info exists link($net)]} {incr step 50} {
                foreach x [list [expr {$middle + $step}] [expr {$middle - $step}]] {
                    if {![info exists link($net)] && [link_clear $net $x]} {set link($net) $x}
                }
            }
        }

        # bus extents, with room for a port label at the left end
        for {set c 0} {$c <= $row_count} {incr c} {
            foreach net $nets($c) {
                set xs $bus_x($c,$net)
                if {[info exists link($net)]} {lappend xs $link($net)}
                if {[lsearch $ports $net] >= 0} {
                    set label_x($net) [expr {[tcl::mathfunc::min {*}$xs] - 500}]
                    set label_channel($net) $c
                    lappend xs $label_x($net)
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 150}]
                set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 150, $x1 + 800)}]
                set bus_span($c,$net) [list $x1 $x2]
            }
        }

        # Buses that do not overlap share a track. Every vertical in a channel is on another
        # metal than the buses, so any order of tracks will do; the nets to keep short get
        # their own track next to the row that holds most of their stubs.
        for {set c 0} {$c <= $row_count} {incr c} {
            set below {}
            set above {}
            set order {}
            foreach net $nets($c) {
                if {[lsearch $short_nets $net] < 0} {
                    lappend order [list $net {*}$bus_span($c,$net)]
                } elseif {[info exists from_above($c,$net)] &&
                          (![info exists from_below($c,$net)] || $from_above($c,$net) > $from_below($c,$net))} {
                    lappend above $net
                } else {
                    lappend below $net
                }
            }
            set track_end [lrepeat [llength $below] inf]
            foreach net $below {set bus_track($c,$net) [lsearch $below $net]}
            foreach item [lsort -integer -index 1 $order] {
                lassign $item net x1 x2
                set k 0
                while {$k < [llength $track_end] && [lindex $track_end $k] + 300 > $x1} {incr k}
                if {$k == [llength $track_end]} {lappend track_end $x2} else {lset track_end $k $x2}
                set bus_track($c,$net) $k
            }
            foreach net $above {
                set bus_track($c,$net) [llength $track_end]
                lappend track_end inf
            }
            set track_count($c) [llength $track_end]
        }

        # channels and rows bottom to top
        set y 0
        for {set i 0} {$i <= $row_count} {incr i} {
            foreach net $nets($i) {
                set bus_y($i,$net) [expr {$y + 500 + $bus_track($i,$net) * $bus_pitch}]
            }
            set y [expr {$y + 1000 + max(0, $track_count($i) - 1) * $bus_pitch}]
            if {$i == $row_count} break
            lassign $row_extent($i) a b c d
            set row_offset($i) [expr {$row_flip($i) > 0 ? $y - $b : $y + $d}]
            set y [expr {$y + $d - $b}]
        }

        for {set i 0} {$i < $row_count} {incr i} {
            set f $row_flip($i)
            set o $row_offset($i)
            foreach s $row_shapes($i) {
                lassign $s layer x1 y1 x2 y2
                set ya [expr {$o + $f * $y1}]
                set yb [expr {$o + $f * $y2}]
                paint_rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
            }
        }

        # stubs: upward on metal2, downward on metal4 over a via stack
        for {set i 0} {$i < $row_count} {incr i} {
            foreach t $row_terminals($i) {
                lassign $t net x y side
                set c [channel_of $i $side]
                set y0 [expr {$row_offset($i) + $row_flip($i) * $y}]
                set y1 $bus_y($c,$net)
                paint_rect via1 {*}[square $x $y0 100]
                if {$y1 > $y0} {
                    paint_rect m2 [expr {$x - 100}] [expr {$y0 - 150}] [expr {$x + 100}] [expr {$y1 + 150}]
                    paint_rect via2 {*}[square $x $y1 100]
                } else {
                    paint_rect m2 [expr {$x - 140}] [expr {$y0 - 260}] [expr {$x + 140}] [expr {$y0 + 260}]
                    paint_rect m3 [expr {$x - 140}] [expr {$y0 - 260}] [expr {$x + 140}] [expr {$y0 + 260}]
                    paint_rect via2 {*}[square $x $y0 100]
                    paint_rect via3 {*}[square $x $y0 100]
                    paint_rect m4 [expr {$x - 100}] [expr {$y1 - 150}] [expr {$x + 100}] [expr {$y0 + 150}]
                    paint_rect via3 {*}[square $x $y1 100]
                }
            }
        }

        # buses on metal3 and the link landings
        for {set c 0} {$c <= $row_count} {incr c} {
            foreach net $nets($c) {
                set y $bus_y($c,$net)
                lassign $bus_span($c,$net) x1 x2
                paint_rect m3 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]
                if {[info exists link($net)]} {
                    set x $link($net)
                    paint_rect m4 [expr {$x - 140}] [expr {$y - 260}] [expr {$x + 140}] [expr {$y + 260}]
                    paint_rect via3 {*}[square $x $y 100]
                    paint_rect via4 {*}[square $x $y 100]
                    lappend link_y($net) $y
                }
            }
        }
        foreach net [array names link] {
            paint_rect m5 [expr {$link($net) - 100}] [expr {[tcl::mathfunc::min {*}$link_y($net)] - 150}] \
                [expr {$link($net) + 100}] [expr {[tcl::mathfunc::max {*}$link_y($net)] + 150}]
        }

        # ports
        foreach net $ports {
            set x $label_x($net)
            set y $bus_y($label_channel($net),$net)
            box values [um [expr {$x - 150}]] [um [expr {$y - 100}]] [um [expr {$x + 50}]] [um [expr {$y + 100}]]
            label $net c m3
            port make
        }

        # Magic's own rules, a quick look before the kit's deck
        select top cell
        drc check
        drc catchup
        set errors [drc listall why]
        puts "Magic DRC: [expr {[llength $errors] / 2}] kinds of error"
        foreach {why boxes} $errors {
            puts "  $why: [llength $boxes], first at [lindex $boxes 0]"
        }

        file mkdir [file dirname $output]
        file delete -force $output
        gds write $output
    }
}

if {[catch draw message]} {
    puts stderr "cp_pair: $message"
    exit 1
}
quit -noprompt
