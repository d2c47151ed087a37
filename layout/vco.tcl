# VCO core, drawn with the kit's device generators (make vco-layout)

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file delete -force $out
file mkdir $out
cd $out
snap internal
drc off

# Coordinates are in um. Every pin leaves its device on a metal1 leg, drops to metal2 through a
# via and runs to its net's metal3 track. A track group holds the pins of one side of one row, so
# legs from two rows never meet; a net with tracks in several groups joins them on a metal2 column.

proc u {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {x y from to} {
    foreach {level pad cut} {1 0.16 0.13 2 0.19 0.14 3 0.19 0.16} {
        if {$level < $from || $level >= $to} continue
        rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect metal[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Track groups: name, first track, step, nets (a comma puts nets on one track, apart in x)
proc groups {list} {
    global tracks
    foreach {group first step nets} $list {
        foreach names $nets {
            foreach net [split $names ,] { dict set tracks $group $net $first }
            set first [expr {$first + $step}]
        }
    }
}

proc pin {group net x y} {
    global tracks reach
    set level [dict get $tracks $group $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $level
    via $x $level 2 3
    dict lappend reach [list $group $net] $x
}

proc leg {group net x from to} {
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
    via $x $to 1 2
    pin $group $net $x $to
}

# A metal2 column through every track of the net, and through the extra levels given
proc column {x net {levels {}}} {
    global tracks reach
    dict for {group nets} $tracks {
        if {![dict exists $nets $net]} continue
        via $x [dict get $nets $net] 2 3
        dict lappend reach [list $group $net] $x
        lappend levels [dict get $nets $net]
    }
    rect metal2 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$levels] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$levels]
}

proc draw_tracks {} {
    global tracks reach
    dict for {key xs} $reach {
        set y [dict get $tracks {*}$key]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    }
}

# Devices

# A generator cell placed by its own lower left corner, which the orientation turns with it
set made {}
proc place {name kind parameters x y orient} {
    global made
    if {![dict exists $made $kind $parameters]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$parameters
        dict set made $kind $parameters [instance list celldef scratch]
        select cell scratch
        delete
    }
    getcell [dict get $made $kind $parameters] $orient child ll parent [u $x] [u $y]
    identify $name
    return [lmap value [instance list abutment $name] {expr {$value / 200.0}}]
}

# The row in hand: gate track group and via level, strip track group and via level
set row {}

# nets: gate, the source and drain strips from left to right, body (on the guard ring's metal side)
proc mos {name kind w l nf x y orient nets} {
    global row
    lassign $row gate_group gate_level strip_group strip_level
    lassign [place $name $kind [list w $w l $l nf $nf m 1 botc 0 viagl 100] $x $y $orient] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set centre [expr {($y1 + $y2) / 2}]
    set up [expr {$orient in {0 h} ? 1 : -1}]
    set pitch [expr {$l + 0.29}]
    # The gate pads sit 0.51 um inside the outline, 0.69 um on thick oxide; the strap covers them
    # whole, or the leg leaves a notch beside the pad next to it.
    set inset [expr {[string match *nvt $kind] ? 0.69 : 0.5125}]
    set pad [expr {$up > 0 ? $y2 - $inset : $y1 + $inset}]
    set half [expr {($nf - 1) * $pitch / 2 + 0.1}]
    rect metal1 [expr {$middle - $half}] [expr {$pad - 0.1175}] [expr {$middle + $half}] [expr {$pad + 0.1175}]
    leg $gate_group [lindex $nets 0] $middle $pad $gate_level
    set index 0
    foreach net [lrange $nets 1 end-1] {
        set strip [expr {$middle + ($index - $nf / 2.0) * $pitch}]
        leg $strip_group $net $strip $centre [expr {$strip_level - $up * 0.45 * ($index % 2)}]
        incr index
    }
    leg $strip_group [lindex $nets end] [expr {$orient in {0 v} ? $x1 : $x2}] $centre $strip_level
}

# nets: upper end, lower end, body
proc res {name l x y nets} {
    global row
    lassign $row gate_group gate_level strip_group strip_level
    lassign [place $name res_high_po_0p35 [list l $l nx 1 viagl 100] $x $y 0] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    leg $gate_group [lindex $nets 0] $middle [expr {$y2 - 1.65}] $gate_level
    leg $strip_group [lindex $nets 1] $middle [expr {$y1 + 1.65}] $strip_level
    leg $strip_group [lindex $nets 2] $x1 [expr {($y1 + $y2) / 2}] $strip_level
}

# A MIM cap's top plate leaves upwards on metal4 and its bottom plate to the right on metal3, each
# to its net's column. The generator puts a via onto metal4 along the bottom plate's right side.
proc cap {name size x y plus minus} {
    global columns levels
    lassign [place $name cap_mim_m3_1 [list w $size l $size] $x $y 0] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set over [expr {$y2 + 1.1}]
    set column [dict get $columns $plus]
    rect metal4 [expr {$middle - 0.2}] [expr {($y1 + $y2) / 2}] [expr {$middle + 0.2}] [expr {$over + 0.2}]
    rect metal4 [expr {$middle - 0.2}] [expr {$over - 0.2}] $column [expr {$over + 0.2}]
    via $column $over 2 4
    rect metal3 [expr {$column - 0.35}] [expr {$over - 0.2}] [expr {$column + 0.35}] [expr {$over + 0.2}]
    dict lappend levels $plus $over
    set column [dict get $columns $minus]
    rect metal3 [expr {$x2 + 1.0}] [expr {$y2 - 1.2}] $column [expr {$y2 - 0.8}]
    via $column [expr {$y2 - 1.0}] 2 3
    dict lappend levels $minus [expr {$y2 - 1.0}]
}

# Ring stage

# Its axis is x = 0 and its ring ports end on its lower edge, y = 0. The switches stand upside
# down with their gates towards the ports; the right half mirrors the left with p and n exchanged.
load vco_stage
set tracks {}
set reach {}
groups {
    ports 0.7 0.7 {out_p in_p,in_n out_n}
    lower 15.0 0.7 {out_p,out_n spp,spn snp,snn vdd vss}
    upper 18.5 0.7 {snn snp spn spp vss vdd}
    bias 33.9 0.7 {pbias nbias vss vdd}
}

set row {ports 2.8 lower 13.91}
set switches {
    input_pmos pfet_01v8 9 -1.83 {in_p spp out_p vdd}
    keeper_pmos pfet_01v8 3 -3.91 {out_n spp out_p vdd}
    keeper_nmos nfet_01v8_lvt 1.5 -7.09 {out_n snp out_p vss}
    input_nmos nfet_01v8_lvt 4.5 -9.17 {in_p snp out_p vss}
}
foreach {side sign orient swap} {
    left 1 v {}
    right -1 180 {out_p out_n out_n out_p in_p in_n in_n in_p spp spn spn spp snp snn snn snp}
} {
    foreach {name kind w x nets} $switches {
        set nets [string map $swap $nets]
        if {$sign < 0} { set nets [list [lindex $nets 0] {*}[lreverse [lrange $nets 1 end-1]] [lindex $nets end]] }
        mos ${name}_$side $kind $w 0.15 1 [expr {$sign * $x}] 13.51 $orient $nets
    }
}
rect nwell -4.175 2.935 4.175 13.775

# The two starvers of each type share one device, their drains in the order A B B A. The NMOS
# pair is split in two mirrored halves of eight 2.8 um fingers.
set row {bias 33.21 upper 23.09}
mos starve_p pfet_01v8_lvt 8 0.35 8 -3.13 23.5 0 {pbias vdd spp vdd spn vdd spn vdd spp vdd vdd}
mos starve_n_left nfet_01v8_lvt 2.8 0.35 8 -9.99 23.5 0 {nbias vss snp vss snn vss snn vss snp vss vss}
mos starve_n_right nfet_01v8_lvt 2.8 0.35 8 9.99 23.5 h {nbias vss snn vss snp vss snp vss snn vss vss}

foreach {x net levels} {
    -4.71 out_p 0  4.71 out_n 0  -2.08 in_p 0  2.08 in_n 0
    -10.6 spp {}  10.6 spn {}  -11.3 snp {}  11.3 snn {}
    -12.0 vss {}  12.0 vss {}  -12.7 vdd {}  12.7 vdd {}
} { column $x $net $levels }
foreach net {pbias nbias vss vdd} { dict lappend reach [list bias $net] -13.0 13.0 }
draw_tracks
save vco_stage

# Core

load vco
set tracks {}
set reach {}
set levels {}
groups {
    dac 4.7 -0.7 {vss nsum pbias dac0 dac1 dac2 dac3}
    dac_gates 10.06 0.7 {nsum vss}
    sinks 19.9 -0.7 {vss sa sb ntail nctat_in nbias nsup nfold dac0 dac1 dac2 dac3 pbias}
    sink_gates 31.76 0.7 {ntail nctg nbias nsup band0 band1 band2 band3}
    vtoi 44.4 -0.7 {sa vdd sb nfold sdeg vr1 vr3 vss nctg nctat nsup}
    vtoi_gates 112.29 0.7 {vctrl vmidr sa sb vdd vss nctg nctat_in}
    mirrors 123.5 -0.7 {vdd pbias nbias nfold ibias ntail nctat_in nctat nsum}
    mirror_gates 140.01 0.7 {pbias ibias nctat sb}
    stage_supply_low 145.0 -0.7 {pbias nbias vss vdd}
    ring 179.9 1.0 {vss p1 n2 p3 n4 n1 p2 n3 p4}
    ring_top 188.9 1.0 {vss}
    stage_supply_high 223.8 0.7 {pbias nbias vss vdd}
}
set columns {
    vss 122.0 vdd 122.7 pbias 123.4 nbias 124.1 nsum 124.8 dac0 125.5 dac1 126.2 dac2 126.9
    dac3 127.6 sa 128.3 sb 129.0 ntail 129.7 nctat_in 130.4 nsup 131.1 nfold 131.8 nctg 132.5
    nctat 133.2 vmidr 133.9 ibias 134.6
}

# Stages 1 and 3 stand above the ring channel and 2 and 4 upside down below it, 1 um to the right
# so that no two stubs meet. Every link joins an upper and a lower port and its track spans the
# whole channel, so all eight ring nodes carry the same wire. Neighbouring tracks are 45 degrees
# apart in phase. With a stage's input beside its output, or a node beside its complement, the
# Miller effect on the coupling cost 7 % of the top band's frequency (vco_ring at tt_1v80_27,
# extracted).
foreach {stage x y orient in_p in_n out_p out_n} {
    1 14 189.9 0 n4 p4 p1 n1
    2 15 178.9 v p1 n1 p2 n2
    3 42 189.9 0 p2 n2 p3 n3
    4 43 178.9 v p3 n3 p4 n4
} {
    getcell vco_stage $orient child 0 0 parent [u $x] [u $y]
    identify stage$stage
    foreach {offset net} [list -2.08 $in_p 2.08 $in_n -4.71 $out_p 4.71 $out_n] {
        pin ring $net [expr {$x + $offset}] $y
    }
}
foreach net {vss p1 n1 p2 n2 p3 n3 p4 n4} { dict lappend reach [list ring $net] 9.0 48.0 }
dict lappend reach {ring_top vss} 9.0
foreach net {pbias nbias vss vdd} {
    dict lappend reach [list stage_supply_low $net] 1.0
    dict lappend reach [list stage_supply_high $net] 1.0
}

# Bias mirrors, one well over those on vdd
set row {mirror_gates 139.31 mirrors 124.6}
foreach {name kind w l nf x nets} {
    starve_bias_p pfet_01v8_lvt 8 0.35 1 1.0 {pbias vdd pbias vdd}
    starve_bias_pn pfet_01v8_lvt 8 0.35 1 3.28 {pbias vdd nbias vdd}
    fold_source pfet_01v8_lvt 12.6 2 4 5.56 {ibias vdd nfold vdd nfold vdd vdd}
    input_diode pfet_01v8_lvt 8 2 2 16.36 {ibias vdd ibias vdd vdd}
    tail_reference pfet_01v8_lvt 9.6 2 2 22.58 {ibias vdd ntail vdd vdd}
    ctat_source pfet_01v8_lvt 3.2 2 1 28.8 {ibias vdd nctat_in vdd}
    ctat_diode pfet_01v8_lvt 8 1 1 32.73 {nctat vdd nctat vdd}
    ctat_out pfet_01v8_lvt 8 1 2 35.66 {nctat vdd nfold vdd vdd}
    fold_cascode pfet_01v8_lvt 8 0.5 4 41.38 {sb nfold nsum nfold nsum nfold nfold}
} { mos $name $kind $w $l $nf $x 125.0 0 $nets }
rect nwell 0.735 124.735 39.645 139.175

# V-to-I pair about its degeneration, then the preset divider interleaved 1 3 4 2, so that both
# halves share one centroid, and the threshold and supply references
set row {vtoi_gates 111.59 vtoi 45.5}
foreach {name kind w x nets} {
    vtoi_a1 nfet_03v3_nvt 5 1.0 {vctrl sa vdd vss}
    vtoi_b1 nfet_03v3_nvt 5 7.36 {vmidr sb nfold vss}
    degeneration_1 res 16 13.72 {sa sdeg vss}
    degeneration_2 res 16 18.18 {sb sdeg vss}
    vtoi_b2 nfet_03v3_nvt 5 22.64 {vmidr nfold sb vss}
    vtoi_a2 nfet_03v3_nvt 5 29.0 {vctrl vdd sa vss}
    divider_1 res 50 35.36 {vdd vr1 vss}
    divider_3 res 50 39.82 {vmidr vr3 vss}
    divider_4 res 50 44.28 {vss vr3 vss}
    divider_2 res 50 48.74 {vmidr vr1 vss}
    ctat_resistor res 60 53.2 {nctg vss vss}
    ctat_cascode nfet_03v3_nvt 4 57.66 {nctat_in nctg nctat vss}
    supply_resistor res 40 64.02 {vdd nsup vss}
} {
    if {$kind eq "res"} { res $name $w $x 45.9 $nets } else { mos $name $kind $w 0.8 1 $x 45.9 0 $nets }
}

# Tails split A B diode B A, threshold device, starver diode, supply sink and band switches
set row {sink_gates 31.06 sinks 21.0}
foreach {name kind w l nf x nets} {
    tail_a1 nfet_01v8 4 1 1 1.0 {ntail vss sa vss}
    tail_b1 nfet_01v8 4 1 1 3.93 {ntail vss sb vss}
    tail_diode nfet_01v8 6 1 1 6.86 {ntail vss ntail vss}
    tail_b2 nfet_01v8 4 1 1 9.79 {ntail sb vss vss}
    tail_a2 nfet_01v8 4 1 1 12.72 {ntail sa vss vss}
    ctat_threshold nfet_01v8 8 1 4 15.65 {nctg vss nctat_in vss nctat_in vss vss}
    starve_bias_n nfet_01v8_lvt 5.6 0.35 1 22.45 {nbias vss nbias vss}
    supply_diode nfet_01v8 5 1 2 24.73 {nsup vss nsup vss vss}
    supply_sink nfet_01v8 3 1 1 28.95 {nsup vss nfold vss}
    switch_0 nfet_01v8 1 0.15 1 31.88 {band0 dac0 pbias vss}
    switch_1 nfet_01v8 1 0.15 1 33.96 {band1 dac1 pbias vss}
    switch_2 nfet_01v8 2 0.15 1 36.04 {band2 dac2 pbias vss}
    switch_3 nfet_01v8 4 0.15 1 38.12 {band3 dac3 pbias vss}
} { mos $name $kind $w $l $nf $x 21.4 0 $nets }

# Band DAC: the masters and binary groups in common centroid about bit 0, the always-on units
# around them and a dummy at each end
set row {dac_gates 9.36 dac 5.8}
set drains {m nsum on pbias b0 dac0 b1 dac1 b2 dac2 b3 dac3}
set core {m b3 b2 b3 b1 m b3 b2 b3}
set count {}
set x 1.0
foreach unit [concat dummy [lrepeat 7 on] $core b0 [lreverse $core] [lrepeat 7 on] dummy] {
    dict incr count $unit
    set nets [expr {$unit eq "dummy" ? {vss vss vss vss} : [list nsum vss [dict get $drains $unit] vss]}]
    mos unit_${unit}_[dict get $count $unit] nfet_01v8 1.5 1.5 1 $x 6.2 0 $nets
    set x [expr {$x + 3.43}]
}

# Supply and reference caps beside the stages, clear of the ring channel
cap input_cap 30 60.0 147.0 ibias vss
cap ramp_cap 22.5 60.0 191.4 vdd nsum
cap divider_cap 10 86.0 191.4 vmidr vss

dict for {net x} $columns {
    column $x $net [expr {[dict exists $levels $net] ? [dict get $levels $net] : {}}]
}

# Ports, and the internal nets that benches probe, labelled on their tracks
foreach net {vdd vss vctrl ibias band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 nsum vmidr pbias nbias} {
    set group [lindex [lmap {group nets} $tracks {expr {[dict exists $nets $net] ? $group : [continue]}}] 0]
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach [list $group $net]]] + 0.1}]
    set y [dict get $tracks $group $net]
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c metal3
}
draw_tracks
gds write vco.gds
quit -noprompt
