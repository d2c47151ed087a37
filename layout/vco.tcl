# VCO core layout, drawn by hand placement with the kit's device generators
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
#
# Coordinates are in Magic's internal unit (5 nm). Every device is a generator cell with its own
# guard ring. Devices sit in rows; gate pins leave upwards, source, drain and body pins downwards,
# on metal2 stubs to metal3 tracks in the channel above or below the row. Each net that needs more
# than one track gets a metal2 column beside the rows, and a net that leaves a stage cell gets a
# column in that cell which the top level picks up on metal4.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
set generated [file join $out gen]
file delete -force $out
file mkdir $generated
cd $out
snap internal
drc off

# Rules used by the wiring, in internal units
set gap 300            ;# between guard rings of neighbouring devices
set pin_extension 120  ;# metal1 beyond a device's outline before the first via
set stagger 100        ;# between the vias of neighbouring bottom pins
set stub 40            ;# metal2 stub width
set track 80           ;# metal3 track width
set pitch 140          ;# metal3 track pitch
set column_pitch 200   ;# metal2 column pitch
set equal {}            ;# nets whose tracks are made equally long
set preference {}       ;# order of tracks and columns
set edges [dict create] ;# the one edge, top or bottom, that a port's column reaches

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Via pads, centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal4 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# Generated cells

# Rectangles of one layer in a saved generator cell, joined where they touch
proc shapes {file layer} {
    set boxes {}
    set inside 0
    foreach line [split [read [set channel [open $file]]] "\n"] {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend boxes [lrange $line 1 4]
        }
    }
    close $channel
    set merged 1
    while {$merged} {
        set merged 0
        set count [llength $boxes]
        for {set i 0} {$i < $count && !$merged} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count && !$merged} {incr j} {
                lassign [lindex $boxes $i] a1 b1 a2 b2
                lassign [lindex $boxes $j] c1 d1 c2 d2
                if {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2} {
                    set joined [list [expr {min($a1, $c1)}] [expr {min($b1, $d1)}] \
                                    [expr {max($a2, $c2)}] [expr {max($b2, $d2)}]]
                    set boxes [lreplace [lreplace $boxes $j $j] $i $i $joined]
                    set merged 1
                }
            }
        }
    }
    return $boxes
}

proc outline {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y2]
}

# Place one generator device with its lower left corner at x y. Returns its outline and its pins,
# a dict from pin to metal1 boxes in the parent's coordinates. A transistor's gate pads are joined
# by a metal1 strap; its source and drain strips alternate from the left.
proc device {name kind x y parameters} {
    global generated
    box $x $y $x $y
    magic::gencell sky130::$kind $name {*}$parameters
    set cell [instance list celldef $name]
    set file [file join $generated $cell.mag]
    if {![file exists $file]} {
        cellname filepath $cell $generated
        writeall force $cell
    }
    lassign [outline $file] ox1 oy1 ox2 oy2
    set dx [expr {$x - $ox1}]
    set dy [expr {$y - $oy1}]
    set boxes {}
    foreach shape [shapes $file metal1] {
        lassign $shape a b c d
        lappend boxes [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    if {[string match *cap_mim* $kind]} {
        # top plate on metal4 over the whole cap, bottom plate on metal3
        set top [lindex [lsort -integer -index 0 [shapes $file metal4]] 0]
        set plate [lindex [shapes $file metal3] 0]
        set pins [dict create]
        foreach {pin shape} [list plus $top minus $plate] {
            lassign $shape a b c d
            dict set pins $pin [list [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]]
        }
        return [list [list $x $y [expr {$x + $ox2 - $ox1}] [expr {$y + $oy2 - $oy1}]] $pins]
    }
    set boxes [lsort -integer -index 0 $boxes]
    set pins [dict create b [list [lindex $boxes 0]]]
    set rest [lrange $boxes 1 end]
    if {[string match *res_* $kind]} {
        set rest [lsort -integer -index 3 $rest]
        dict set pins minus [list [lindex $rest 0]]
        dict set pins plus [list [lindex $rest end]]
    } else {
        set highest [tcl::mathfunc::max {*}[lmap shape $rest {lindex $shape 3}]]
        set pads {}
        set strips {}
        foreach shape $rest {
            if {[lindex $shape 3] == $highest} { lappend pads $shape } else { lappend strips $shape }
        }
        set pads [lsort -integer -index 0 $pads]
        lassign [lindex $pads 0] g1 g2
        lassign [lindex $pads end] - - g3 g4
        rect metal1 $g1 $g2 $g3 $g4
        dict set pins g [list [list $g1 $g2 $g3 $g4]]
        set index 0
        foreach strip [lsort -integer -index 0 $strips] {
            dict lappend pins [expr {$index % 2 ? "d" : "s"}] $strip
            incr index
        }
    }
    return [list [list [expr {$x}] [expr {$y}] [expr {$x + $ox2 - $ox1}] [expr {$y + $oy2 - $oy1}]] $pins]
}

# Rows

# Pins collected so far: each {net x y channel}, where y is the end of the pin's metal2 stub
set pins {}
set outlines {}

proc pin_order {pin} {
    return [dict get {b 0 s 1 d 2 minus 1 g 0 plus 0} $pin]
}

# Space between the outlines of neighbouring devices. Thin-oxide transistors of one kind keep
# their guard rings 0.5 um apart; NMOS and PMOS keep the well 0.13 um from the tap.
# Wells on different bodies keep 1.27 um apart; a MIM cap keeps 1.34 um between its plate and any
# other metal3.
proc spacing {left left_well right right_well} {
    global gap
    set thin {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt}
    if {[string match *cap_mim* $left] || [string match *cap_mim* $right]} { return [expr {$gap + 400}] }
    if {$left ni $thin || $right ni $thin} { return $gap }
    if {$left_well ne "" && $right_well ne ""} {
        return [expr {$left_well eq $right_well ? 100 : $gap + 100}]
    }
    if {$left_well eq "" && $right_well eq ""} { return 100 }
    return 120
}

# One well over neighbouring PMOS on one body, 0.265 um beyond their outlines as each generator's is
proc well_run {boxes} {
    if {[llength $boxes] < 2} return
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    rect nwell [expr {$x1 - 53}] [expr {$y1 - 53}] [expr {$x2 + 53}] [expr {$y2 + 53}]
}

# Place devices left to right from x y. Each item is {name kind parameters {pin net ...}}. Gate
# pins belong to the channel named above, the others to the channel named below.
proc row {x y items above below} {
    global gap pin_extension stagger pins outlines
    set placed {}
    set previous {}
    set run {}
    set extra 0
    foreach item $items {
        # a spacer {gap N} widens the next gap, to hold columns
        if {[lindex $item 0] eq "gap"} {
            set extra [lindex $item 1]
            continue
        }
        lassign $item name kind parameters nets
        set well [expr {[string match *pfet* $kind] ? [dict get $nets b] : ""}]
        if {[llength $previous]} {
            lassign $previous last_box last_well last_kind
            set x [expr {[lindex $last_box 2] + max($extra, [spacing $last_kind $last_well $kind $well])}]
            if {$extra} { well_run $run; set run {} }
            set extra 0
        }
        lassign [device $name $kind $x $y $parameters] box found
        if {$well ne "" && [llength $previous] && $well eq $last_well} {
            lappend run $box
        } else {
            well_run $run
            set run [expr {$well ne "" ? [list $box] : {}}]
        }
        lappend outlines $box
        lappend placed [list $box $found $nets $kind]
        set previous [list $box $well $kind]
    }
    set x [expr {[lindex $previous 0 2] + $gap}]
    well_run $run
    # a MIM cap keeps 1.34 um between its plate and any other metal3
    set top [tcl::mathfunc::max {*}[lmap p $placed {
        expr {[lindex $p 0 3] + ([string match *cap_mim* [lindex $p 3]] ? 300 : 0)}
    }]]
    set high [expr {$top + $pin_extension + 32}]
    set low [expr {$y - $pin_extension - 32}]
    if {[llength [lsearch -all -glob [lmap p $placed {lindex $p 3}] *cap_mim*]]} {
        set low [expr {$low - 300}]
    }
    foreach entry $placed {
        lassign $entry box found nets kind
        dict for {pin net} $nets {
            foreach shape [dict get $found $pin] {
                lassign $shape x1 y1 x2 y2
                set middle [expr {($x1 + $x2) / 2}]
                if {[string match *cap_mim* [lindex $entry 3]]} {
                    # the top plate leaves on metal4 and drops to metal2 above the row; the
                    # bottom plate is reached from below on metal2
                    if {$pin eq "plus"} {
                        rect metal4 [expr {$middle - 40}] $y2 [expr {$middle + 40}] $high
                        via3 $middle $high
                        via2 $middle $high
                        rect metal3 [expr {$middle - 50}] [expr {$high - 50}] [expr {$middle + 50}] [expr {$high + 50}]
                        lappend pins [list $net $middle $high $above]
                    } else {
                        rect metal3 [expr {$middle - 50}] [expr {$low - 50}] [expr {$middle + 50}] $y1
                        via2 $middle $low
                        lappend pins [list $net $middle $low $below]
                    }
                    continue
                }
                if {$pin in {g plus}} {
                    rect metal1 [expr {$middle - 23}] $y2 [expr {$middle + 23}] $high
                    via1 $middle $high
                    lappend pins [list $net $middle $high $above]
                } else {
                    set level [expr {$low - [pin_order $pin] * $stagger}]
                    rect metal1 [expr {$middle - 23}] $level [expr {$middle + 23}] $y1
                    via1 $middle $level
                    lappend pins [list $net $middle $level $below]
                }
            }
        }
    }
    return [list $top $x $high [expr {$low - 2 * $stagger}]]
}

# Channels, tracks and columns

# Nets in the order of the preference list, then the rest by name. The list keeps complementary
# ring nodes on tracks and columns apart, with quiet nets between them.
proc preferred {nets} {
    global preference
    set nets [lsort -unique $nets]
    set first [lmap net $preference {expr {$net in $nets ? $net : [continue]}}]
    return [concat $first [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
}

# One track for each net with pins in the channel, between y_low and y_high. Nets reached only
# from above take the top tracks and nets reached only from below the bottom ones, so that
# opposing stubs can only meet on a net reached from both sides; those are checked.
proc channel {name y_low y_high} {
    global pins pitch stub tracks
    set from_above {}
    set from_below {}
    set mine {}
    foreach pin $pins {
        lassign $pin net x y where
        if {$where ne $name} continue
        lappend mine $pin
        if {$y > $y_high} { lappend from_above $net } else { lappend from_below $net }
    }
    set both [preferred [lmap net $from_above {expr {$net in $from_below ? $net : [continue]}}]]
    set above [preferred [lmap net $from_above {expr {$net in $both ? [continue] : $net}}]]
    set below [preferred [lmap net $from_below {expr {$net in $both ? [continue] : $net}}]]
    set needed [expr {([llength [concat $above $both $below]] - 1) * $pitch}]
    if {$y_high - $y_low < $needed} {
        error "channel $name holds [llength [concat $above $both $below]] tracks and needs $needed"
    }

    # Stubs of nets reached from both sides can cross; the first order of those nets in which no
    # two stubs of different nets meet is taken.
    set count [llength $both]
    set candidates [list $both [lreverse $both]]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set swapped [lreplace [lreplace $both $i $i [lindex $both $j]] $j $j [lindex $both $i]]
            lappend candidates $swapped [lreverse $swapped]
        }
    }
    set order {}
    foreach candidate $candidates {
        set trial [concat $above $candidate $below]
        set levels [dict create]
        set level $y_high
        foreach net $trial {
            dict set levels $net $level
            set level [expr {$level - $pitch}]
        }
        set stubs [lmap pin $mine {
            lassign $pin net x y
            set level [dict get $levels $net]
            list $x [expr {min($y, $level)}] [expr {max($y, $level)}] $net
        }]
        set clash 0
        foreach first $stubs {
            foreach second $stubs {
                lassign $first x1 a1 b1 n1
                lassign $second x2 a2 b2 n2
                if {$n1 ne $n2 && abs($x1 - $x2) < 80 && $a1 < $b2 && $a2 < $b1} { set clash 1 }
            }
        }
        if {!$clash} {
            set order $trial
            break
        }
    }
    if {![llength $order] && [llength [concat $above $both $below]]} {
        error "channel $name: stubs meet in every order tried"
    }

    set level $y_high
    foreach net $order {
        set xs {}
        foreach pin $mine {
            lassign $pin other x y
            if {$other ne $net} continue
            rect metal2 [expr {$x - $stub / 2}] $y [expr {$x + $stub / 2}] $level
            via2 $x $level
            # a via1 pad close to its track's via2 pad is joined to it, to avoid a metal2 notch
            if {abs($y - $level) < 120} {
                rect metal2 [expr {$x - 38}] [expr {min($y, $level)}] [expr {$x + 38}] [expr {max($y, $level)}]
            }
            lappend xs $x
        }
        # pads of one net that nearly touch on its track are joined, to avoid a metal2 notch
        set sorted [lsort -integer $xs]
        foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
            if {$right - $left < 110} {
                rect metal2 [expr {$left - 38}] [expr {$level - 38}] [expr {$right + 38}] [expr {$level + 38}]
            }
        }
        dict lappend tracks $net [list $level [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set level [expr {$level - $pitch}]
    }
}

# Metal3 tracks, each run on to its net's metal2 column where the net has more than one track
# or is a port. A port that reaches one edge only takes the free slot (an x in a gap between
# devices of the top row) nearest the middle of its pins; other columns start at x and go right,
# or left where step is negative.
# Nets of the equal group get tracks as long as the longest among them. Returns the column of
# each net.
proc columns {x ports y_bottom y_top {slots {}} {step 0}} {
    global tracks track column_pitch stub equal edges
    set placed [dict create]
    set longest 0
    dict for {net runs} $tracks {
        if {$net in $equal} {
            lassign [lindex $runs 0] level x1 x2
            set longest [expr {max($longest, $x2 - $x1)}]
        }
    }
    foreach net [preferred [dict keys $tracks]] {
        set runs [dict get $tracks $net]
        if {[llength $runs] == 1 && $net ni $ports} {
            lassign [lindex $runs 0] level x1 x2
            # metal3 minimum area
            if {$x2 - $x1 < 60} { set x2 [expr {$x1 + 60}] }
            if {$net in $equal} { set x2 [expr {$x1 + $longest}] }
            rect metal3 [expr {$x1 - 40}] [expr {$level - $track / 2}] [expr {$x2 + 40}] [expr {$level + $track / 2}]
            continue
        }
        if {[llength $slots] && [dict exists $edges $net]} {
            set low [tcl::mathfunc::min {*}[lmap run $runs {lindex $run 1}]]
            set high [tcl::mathfunc::max {*}[lmap run $runs {lindex $run 2}]]
            set middle [expr {($low + $high) / 2}]
            set slots [lsort -command [list apply {{middle a b} {
                expr {abs($a - $middle) < abs($b - $middle) ? -1 : abs($a - $middle) > abs($b - $middle)}
            }} $middle] $slots]
            set column [lindex $slots 0]
            set slots [lrange $slots 1 end]
        } else {
            set column $x
            set x [expr {$x + ($step ? $step : $column_pitch)}]
        }
        dict set placed $net $column
        set levels {}
        foreach run $runs {
            lassign $run level x1 x2
            rect metal3 [expr {min($x1, $column) - 40}] [expr {$level - $track / 2}] \
                        [expr {max($x2, $column) + 40}] [expr {$level + $track / 2}]
            via2 $column $level
            lappend levels $level
        }
        if {$net in $ports} {
            # a port's column reaches the edges where it is picked up
            set edge [expr {[dict exists $edges $net] ? [dict get $edges $net] : "both"}]
            if {$edge ne "top"} { lappend levels $y_bottom }
            if {$edge ne "bottom"} { lappend levels $y_top }
        }
        rect metal2 [expr {$column - $stub / 2}] [tcl::mathfunc::min {*}$levels] [expr {$column + $stub / 2}] [tcl::mathfunc::max {*}$levels]
    }
    return $placed
}

# Column slots in the gaps between the devices of a cell's top row
proc gap_slots {lowest} {
    global outlines
    set slots {}
    set boxes [lsort -integer -index 0 [lmap box $outlines {expr {[lindex $box 1] >= $lowest ? $box : [continue]}}]]
    foreach left [lrange $boxes 0 end-1] right [lrange $boxes 1 end] {
        for {set x [expr {[lindex $left 2] + 90}]} {$x <= [lindex $right 0] - 90} {incr x 110} {
            lappend slots $x
        }
    }
    return $slots
}

# Place instances of a drawn cell left to right from x y. Each item is {name turn {port {net side}
# ...}}, where turn 1 mirrors the cell left to right, 2 turns it half round and 3 mirrors it top to
# bottom. A port's column is picked up at the instance's upper edge for side up, else at its lower
# edge. columns holds the ports' columns in the cell's own coordinates.
proc instance_row {x y items above below cell outline columns} {
    global gap pins outlines
    lassign $outline cx1 cy1 cx2 cy2
    set width [expr {$cx2 - $cx1}]
    set height [expr {$cy2 - $cy1}]
    foreach item $items {
        lassign $item name mirror connections
        box $x $y $x $y
        getcell $cell
        identify $name
        if {$mirror in {1 2}} { sideways }
        if {$mirror in {2 3}} { upsidedown }
        lappend outlines [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
        dict for {port connection} $connections {
            lassign $connection net side
            set local [expr {[dict get $columns $port] - $cx1}]
            set column [expr {$mirror in {1 2} ? $x + $width - $local : $x + $local}]
            if {$side eq "up"} {
                lappend pins [list $net $column [expr {$y + $height}] $above]
            } else {
                lappend pins [list $net $column $y $below]
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    return [list [expr {$y + $height}] $x [expr {$y + $height}] $y]
}

# Devices

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set native sky130_fd_pr__nfet_03v3_nvt
set poly sky130_fd_pr__res_high_po_0p35
set mos {m 1 botc 0 viagl 100}
set res {nx 1 viagl 100}

proc mos {name kind w l nets {fingers 1}} {
    global mos
    return [list $name $kind [concat w [expr {$w / $fingers}] l $l nf $fingers $mos] $nets]
}

proc res {name l nets} {
    global poly res
    return [list $name $poly [concat l $l $res] $nets]
}

proc nets_of {row side} {
    set found {}
    if {[lindex $row 0] eq "instances"} {
        foreach item [lindex $row 1] {
            dict for {port connection} [lindex $item 2] {
                if {([lindex $connection 1] eq "up") == ($side eq "top")} { lappend found [lindex $connection 0] }
            }
        }
        return $found
    }
    foreach item [lindex $row 1] {
        dict for {pin net} [lindex $item 3] {
            if {($pin in {g plus}) == ($side eq "top")} { lappend found $net }
        }
    }
    return $found
}

# Draw one cell of rows, the first row on top, with channel c0 above the first row and c(k+1)
# below row k. A row is {devices items} or {instances items cell outline columns ?shift?}. Returns the
# cell's box and the columns of its ports.
proc draw_cell {cell rows ports {inside 0}} {
    global pins tracks pitch outlines pin_extension stagger column_pitch
    load $cell
    set pins {}
    set tracks [dict create]
    set outlines {}
    set count [llength $rows]
    set sizes {}
    for {set index 0} {$index <= $count} {incr index} {
        set nets {}
        if {$index < $count} { lappend nets {*}[nets_of [lindex $rows $index] top] }
        if {$index > 0} { lappend nets {*}[nets_of [lindex $rows $index-1] bottom] }
        lappend sizes [llength [lsort -unique $nets]]
    }
    # rows from the bottom up
    set depth [expr {$pin_extension + 64 + 2 * $stagger + 200}]
    set y [expr {$depth + [lindex $sizes $count] * $pitch}]
    set bottom 0
    set right 0
    set spans {}
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set this [lindex $rows $index]
        if {[lindex $this 0] eq "instances"} {
            set shift [expr {[llength $this] > 5 ? [lindex $this 5] : 0}]
            lassign [instance_row $shift $y [lindex $this 1] c$index c[expr {$index + 1}] {*}[lrange $this 2 4]] top x high low
        } else {
            lassign [row 0 $y [lindex $this 1] c$index c[expr {$index + 1}]] top x high low
        }
        set right [expr {max($right, $x)}]
        set first_row_y $y
        set spans [linsert $spans 0 [list $high $low]]
        set y [expr {$high + 200 + [lindex $sizes $index] * $pitch + $depth}]
    }
    set top [expr {$y - $depth + 100}]
    for {set index 0} {$index <= $count} {incr index} {
        set size [lindex $sizes $index]
        if {$size == 0} continue
        if {$index < $count} {
            set upper [expr {[lindex $spans $index 0] + 200 + ($size - 1) * $pitch}]
        } else {
            set upper [expr {[lindex $spans end 1] - 200}]
        }
        channel c$index [expr {$upper - ($size - 1) * $pitch}] $upper
    }
    # A cell with slots keeps its other columns at its left, away from the ports in the slots
    if {$inside} {
        set columns [columns -300 $ports [expr {$bottom - 100}] $top [gap_slots $first_row_y] -$column_pitch]
    } else {
        set columns [columns [expr {$right + 200}] $ports [expr {$bottom - 100}] $top]
    }
    select top cell
    set outline [box values]
    select clear
    return [list $outline $columns]
}

# Ring stage

set stage_ports {in_p in_n out_p out_n pbias nbias vdd vss}

# The switching devices form the top row, with the ring nodes' columns in a gap next to its right
# edge, each running to the top edge only. The starvers form the row below.
proc stage_rows {} {
    global pfet nfet
    set switches {}
    lappend switches [mos in_nn ${nfet}_lvt 4.5 0.15 {s snn g in_n d out_n b vss}]
    lappend switches [mos keep_nn ${nfet}_lvt 1.5 0.15 {s snn g out_p d out_n b vss}]
    lappend switches [mos keep_pn $pfet 3 0.15 {s spn g out_p d out_n b vdd}]
    lappend switches [mos in_pn $pfet 9 0.15 {s spn g in_n d out_n b vdd}]
    lappend switches [mos in_pp $pfet 9 0.15 {s spp g in_p d out_p b vdd}]
    lappend switches [mos keep_pp $pfet 3 0.15 {s spp g out_n d out_p b vdd}]
    lappend switches [mos keep_np ${nfet}_lvt 1.5 0.15 {s snp g out_n d out_p b vss}]
    lappend switches {gap 620}
    lappend switches [mos in_np ${nfet}_lvt 4.5 0.15 {s snp g in_p d out_p b vss}]
    set starvers {}
    lappend starvers [mos starve_pn ${pfet}_lvt 32 0.35 {s vdd g pbias d spn b vdd} 4]
    lappend starvers [mos starve_pp ${pfet}_lvt 32 0.35 {s vdd g pbias d spp b vdd} 4]
    lappend starvers [mos starve_np ${nfet}_lvt 22.4 0.35 {s vss g nbias d snp b vss} 4]
    lappend starvers [mos starve_nn ${nfet}_lvt 22.4 0.35 {s vss g nbias d snn b vss} 4]
    return [list [list devices $switches] [list devices $starvers]]
}

# Bias

# The band DAC is one row: the binary groups and the four master units in common centroid about
# the single unit of bit 0, the fourteen always-on units around them and a dummy at each end.
proc dac_order {} {
    set core {m b3 b2 b3 b1 m b3 b2 b3}
    set outer {on on on on on on on}
    return [concat $outer $core b0 [lreverse $core] $outer]
}

proc dac_row {} {
    global nfet
    set drains {m nsum on pbias b0 dac0 b1 dac1 b2 dac2 b3 dac3}
    set items [list [mos dummy_l $nfet 1.5 1.5 {s vss g vss d vss b vss}]]
    set count [dict create]
    foreach unit [dac_order] {
        dict incr count $unit
        set net [dict get $drains $unit]
        lappend items [mos unit_${unit}_[dict get $count $unit] $nfet 1.5 1.5 [list s vss g nsum d $net b vss]]
    }
    lappend items [mos dummy_r $nfet 1.5 1.5 {s vss g vss d vss b vss}]
    return [list devices $items]
}

proc bias_rows {} {
    global pfet nfet native
    set lvt ${pfet}_lvt

    # mirrors from ibias, starver bias and the fold's cascode
    set mirrors {}
    lappend mirrors [mos starve_bias_p $lvt 8 0.35 {s vdd g pbias d pbias b vdd}]
    lappend mirrors [mos starve_bias_pn $lvt 8 0.35 {s vdd g pbias d nbias b vdd}]
    lappend mirrors [mos fold_source $lvt 50.4 2 {s vdd g ibias d nfold b vdd} 4]
    lappend mirrors [mos input_diode $lvt 16 2 {s vdd g ibias d ibias b vdd} 2]
    lappend mirrors [mos tail_reference $lvt 19.2 2 {s vdd g ibias d ntail b vdd} 2]
    lappend mirrors [mos ctat_source $lvt 3.2 2 {s vdd g ibias d nctat_in b vdd}]
    lappend mirrors [mos ctat_diode $lvt 8 1 {s vdd g nctat d nctat b vdd}]
    lappend mirrors [mos ctat_out $lvt 16 1 {s vdd g nctat d nfold b vdd} 2]
    lappend mirrors [mos fold_cascode $lvt 32 0.5 {s nfold g sb d nsum b nfold} 4]

    # V-to-I pair in common centroid about its degeneration, then the interleaved divider and the threshold reference
    set vtoi {}
    lappend vtoi [mos vtoi_a1 $native 5 0.8 {d vdd g vctrl s sa b vss}]
    lappend vtoi [mos vtoi_b1 $native 5 0.8 {d nfold g vmidr s sb b vss}]
    lappend vtoi [res degeneration_1 16 {plus sa minus sdeg b vss}]
    lappend vtoi [res degeneration_2 16 {plus sb minus sdeg b vss}]
    lappend vtoi [mos vtoi_b2 $native 5 0.8 {d nfold g vmidr s sb b vss}]
    lappend vtoi [mos vtoi_a2 $native 5 0.8 {d vdd g vctrl s sa b vss}]
    # The preset copy's upper pair (1, 2) and lower pair (3, 4) interleaved as 1 3 4 2, so both
    # halves share one centroid and a gradient along the row leaves vmidr at half of vdd.
    lappend vtoi [res divider_1 50 {plus vdd minus vr1 b vss}]
    lappend vtoi [res divider_3 50 {plus vmidr minus vr3 b vss}]
    lappend vtoi [res divider_4 50 {plus vss minus vr3 b vss}]
    lappend vtoi [res divider_2 50 {plus vmidr minus vr1 b vss}]
    lappend vtoi [res ctat_resistor 60 {plus nctg minus vss b vss}]
    lappend vtoi [mos ctat_cascode $native 4 0.8 {d nctat g nctat_in s nctg b vss}]
    lappend vtoi [res supply_resistor 40 {plus vdd minus nsup b vss}]

    # tails, threshold device, starver diode, supply sink and band switches
    set sinks {}
    lappend sinks [mos tail_a $nfet 8 1 {s vss g ntail d sa b vss}]
    lappend sinks [mos tail_diode $nfet 6 1 {s vss g ntail d ntail b vss}]
    lappend sinks [mos tail_b $nfet 8 1 {s vss g ntail d sb b vss}]
    lappend sinks [mos ctat_threshold $nfet 32 1 {s vss g nctg d nctat_in b vss} 4]
    lappend sinks [mos starve_bias_n ${nfet}_lvt 5.6 0.35 {s vss g nbias d nbias b vss}]
    lappend sinks [mos supply_diode $nfet 10 1 {s vss g nsup d nsup b vss}]
    lappend sinks [mos supply_sink $nfet 3 1 {s vss g nsup d nfold b vss}]
    lappend sinks [mos switch_0 $nfet 1 0.15 {s dac0 g band0 d pbias b vss}]
    lappend sinks [mos switch_1 $nfet 1 0.15 {s dac1 g band1 d pbias b vss}]
    lappend sinks [mos switch_2 $nfet 2 0.15 {s dac2 g band2 d pbias b vss}]
    lappend sinks [mos switch_3 $nfet 4 0.15 {s dac3 g band3 d pbias b vss}]

    # supply and reference capacitors, beside the resistors
    lappend vtoi [list input_cap sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} {plus ibias minus vss}]
    lappend vtoi [list divider_cap sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} {plus vmidr minus vss}]
    lappend vtoi [list ramp_cap sky130_fd_pr__cap_mim_m3_1 {w 22.5 l 22.5} {plus vdd minus nsum}]

    return [list [list devices $mirrors] [list devices $vtoi] [list devices $sinks] [dac_row]]
}

# Whole cell

set preference {in_p out_p pbias vdd spp snp vss spn snn nbias in_n out_n}
set edges [dict create in_p top in_n top out_p top out_n top]
lassign [draw_cell vco_stage [stage_rows] $stage_ports 1] stage_outline stage_columns
set edges [dict create]
save vco_stage

proc ring_port {input_p input_n output_p output_n in_side out_side supply_side} {
    return [list in_p [list $input_p $in_side] in_n [list $input_n $in_side] \
                 out_p [list $output_p $out_side] out_n [list $output_n $out_side] \
                 pbias [list pbias $supply_side] nbias [list nbias $supply_side] \
                 vdd [list vdd $supply_side] vss [list vss $supply_side]]
}

# Stages 1 and 3 on top, turned so that their ring ports face down, and 2 and 4 below them, so
# that every link between stages lies in the channel between the two rows, near its middle. The
# lower row sits 1 um to the right, so that no two ports' stubs meet. The first stage's inputs are
# crossed.
set stages [list \
    [list instances [list \
        [list stage1 3 [ring_port n4 p4 p1 n1 down down up]] \
        [list stage3 2 [ring_port p2 n2 p3 n3 down down up]]] vco_stage $stage_outline $stage_columns] \
    [list instances [list \
        [list stage2 0 [ring_port p1 n1 p2 n2 up up down]] \
        [list stage4 1 [ring_port p3 n3 p4 n4 up up down]]] vco_stage $stage_outline $stage_columns 200]]

# Every link between stages is as long as the longest one, across the middle of the ring
set equal {p1 n1 p2 n2 p3 n3 p4 n4}
set preference {p1 p2 p3 p4 vdd pbias vss nbias n1 n2 n3 n4}
set vco_ports {vdd vss vctrl ibias band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4}
set vco_edge_ports {vdd vss vctrl ibias band0 band1 band2 band3}
lassign [draw_cell vco [concat $stages [bias_rows]] $vco_edge_ports] vco_outline vco_columns

# Port labels on metal
foreach port $vco_ports {
    if {[dict exists $vco_columns $port]} {
        set x [dict get $vco_columns $port]
        set y [lindex $vco_outline 3]
        box [expr {$x - 20}] [expr {$y - 40}] [expr {$x + 20}] $y
        label $port c metal2
    } elseif {[dict exists $tracks $port]} {
        lassign [lindex [dict get $tracks $port] 0] level x1 x2
        box $x1 [expr {$level - 40}] [expr {$x1 + 40}] [expr {$level + 40}]
        label $port c metal3
    } else {
        error "port $port is not drawn"
    }
}

# Internal nets that benches probe keep their names in the extraction
foreach net {nsum vmidr pbias nbias} {
    lassign [lindex [dict get $tracks $net] 0] level x1 x2
    box $x1 [expr {$level - 40}] [expr {$x1 + 40}] [expr {$level + 40}]
    label $net c metal3
}
save vco
gds write vco.gds
quit -noprompt
