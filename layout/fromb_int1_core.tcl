# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fromb_int1_core.tcl
# writes build/layout/fromb_int1_core.gds and build/lef/fromb_int1_core.lef

# unit placement, common-centroid about the centre unit, and each row mirrored left to right with p and n exchanged
# A B integrating p n, C D input p n, E F output feedback p n, . dummy (all terminals on vss)
set plan {
    ...............
    .BABEAB.ABFABA.
    .DBCABA.BABDAC.
    .AFBAEB.AFBAEB.
    .BADBCA.BDACBA.
    .CABAB...ABABD.
    .ABABFA.BEABAB.
    .EABFAB.ABEABF.
    .ABAABF.EABBAB.
    .BDBCAA.BBDACA.
    ...............
}
array set gate  {A outp B outn C ginp D ginn E gfbp F gfbn}
array set plate {A sump B sumn C binp D binn E bfbp F bfbn}

# a vss shield (metal1 and metal2) runs down every gap between columns
set col_pitch 5.8
set row_pitch 7.6
set track_pitch 0.46

# plate tracks (metal3) over the unit body
set plate_tracks {vss sump binp bfbp vss bfbn binn sumn vss}

# gate tracks (metal4) in the gaps between rows: p gates rise to the gap above, n gates drop to the
# gap below, so that each row seen turned half round has its p and n wiring exchanged
array set gate_offset {outp 2.47 ginp 2.91 gfbp 3.35 gfbn -3.35 ginn -2.91 outn -2.47}
set gap_vss 3.8

# spines (metal5), p nets left of the array and n nets mirrored to the right, gate spines inside
set spine_pitch 0.7
set spine_order {vss outp ginp gfbp vss sump binp bfbp}
array set mirror {sump sumn binp binn bfbp bfbn outp outn ginp ginn gfbp gfbn}
foreach {p n} [array get mirror] { set mirror($n) $p }

# switches below the array, from the centre outwards: name model w net_d gate net_s
set switches {
    MTin  nmos 2 in   p1d  gin
    MTin  pmos 4 in   p1db gin
    MRin  nmos 2 vcmo p2d  gin
    MRin  pmos 4 vcmo p2db gin
    MBin1 nmos 1 bin  p1   vcmi
    MBin2 nmos 1 bin  p2   sum
    MD    nmos 1 sum  p2b  sum
    MBfb2 nmos 1 bfb  p2   sum
    MBfb1 nmos 1 bfb  p1   vcmi
    MRfb  nmos 2 vcmo p2d  gfb
    MRfb  pmos 4 vcmo p2db gfb
    MTfb  nmos 2 fb   p1d  gfb
    MTfb  pmos 4 fb   p1db gfb
}
set switch_pitch 4.2
array set side_net {
    p,in inp  p,gin ginp  p,bin binp  p,sum sump  p,bfb bfbp  p,gfb gfbp  p,fb fbn
    n,in inn  n,gin ginn  n,bin binn  n,sum sumn  n,bfb bfbn  n,gfb gfbn  n,fb fbp
}

# bus tracks (metal3): upper one from the array down to the switches, lower one below them
set upper_bus {vss sump vss bfbp binp vcmi gfbp ginp vcmo fbn inp vdd}
array set twin {sumn sump bfbn bfbp binn binp gfbn gfbp ginn ginp fbp fbn inn inp}
set lower_bus {vss p1 p1d p1db p2 p2b p2d p2db p1b}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# via stack between two metals, with pads on the metals between
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# centre each generated device on (x, y) through its own bounding box
set origins [dict create]
proc place {device name x y args} {
    global origins
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$device $name {*}$args
    set def [instance list celldef $name]
    if {![dict exists $origins $def]} {
        load $def
        select top cell
        dict set origins $def [lrange [box values] 0 1]
        load fromb_int1_core
    }
    lassign [dict get $origins $def] llx lly
    select cell $name
    move to [um [expr {$x + $llx}]] [um [expr {$y + $lly}]]
    select clear
}

# a port sits on a stub of its own track, clear of the vias, so that the label stays on the metal
proc port_stub {name layer y x toward} {
    set end [expr {$x + $toward * 0.8}]
    hwire $layer $y $x $end
    box values [um [expr {$x + $toward * 0.5}]] [um $y] [um [expr {$x + $toward * 0.5}]] [um $y]
    label $name c $layer
    port make
}

load fromb_int1_core -force
snap internal
box 0 0 0 0

set rows [lreverse $plan]
set row_count [llength $rows]
set col_count [string length [lindex $rows 0]]
set x_centre [expr {($col_count - 1) / 2}]
set y_centre [expr {($row_count - 1) / 2}]
proc unit_x {col} { global col_pitch x_centre; return [expr {($col - $x_centre) * $col_pitch}] }
proc unit_y {row} { global row_pitch y_centre; return [expr {($row - $y_centre) * $row_pitch}] }
proc plate_y {row net {index -1}} {
    global plate_tracks track_pitch
    if {$index < 0} { set index [lsearch $plate_tracks $net] }
    return [expr {[unit_y $row] + ($index - 4) * $track_pitch}]
}
proc gate_y {row net} {
    global gate_offset
    return [expr {[unit_y $row] + $gate_offset($net)}]
}

set array_edge [expr {[unit_x [expr {$col_count - 1}]] + 2.59}]
set ring_x [expr {$array_edge + 0.85}]
set spine_x [dict create]
set vss_spines {}
set position 0
foreach net $spine_order {
    set x [expr {$ring_x + 1.2 + $position * $spine_pitch}]
    incr position
    if {$net eq "vss"} {
        lappend vss_spines $x
        continue
    }
    dict set spine_x $net [expr {-$x}]
    dict set spine_x $mirror($net) $x
}
set vss_inner [lindex $vss_spines 0]
set vss_outer [lindex $vss_spines end]
proc spine_x {net} { global spine_x; return [dict get $spine_x $net] }
proc beyond {x} { return [expr {$x + ($x < 0 ? -0.15 : 0.15)}] }

# units
set reach [dict create]
for {set row 0} {$row < $row_count} {incr row} {
    set line [lindex $rows $row]
    for {set col 0} {$col < $col_count} {incr col} {
        set group [string index $line $col]
        set x [unit_x $col]
        set y [unit_y $row]
        if {$group eq "."} {
            place nmos u_${row}_$col $x $y w 4.5 l 4.5 nf 1 m 1 guard 0
            # dummy: gate straps joined to both plates on metal2, top and bottom alike
            rect metal2 [expr {$x - 2.54}] [expr {$y + 2.0}] [expr {$x + 2.54}] [expr {$y + 2.615}]
            rect metal2 [expr {$x - 2.54}] [expr {$y - 2.615}] [expr {$x + 2.54}] [expr {$y - 2.0}]
            foreach index {0 4 8} {
                stack [expr {$x - 2.44}] [plate_y $row vss $index] 2 3
                stack [expr {$x + 2.44}] [plate_y $row vss $index] 2 3
            }
            continue
        }
        set bottom $plate($group)
        set top $gate($group)

        # plate metal2 only on the half of the unit where its own tracks run
        set half [lindex {+45 -45} [expr {[lsearch $plate_tracks $bottom] > 4}]]
        place nmos u_${row}_$col $x $y w 4.5 l 4.5 nf 1 m 1 guard 0 viasrc $half viadrn $half
        stack [expr {$x - 2.44}] [plate_y $row $bottom] 2 3
        stack [expr {$x + 2.44}] [plate_y $row $bottom] 2 3

        # vss strip on metal2 under the other half's summing-node track, tied to the vss track beside it
        set side [expr {$half eq "+45" ? 1 : -1}]
        rect metal2 [expr {$x - 2.13}] [expr {$y + $side * 2.0}] [expr {$x + 2.13}] [expr {$y + $side * 1.13}]
        foreach offset {-1.2 0 1.2} {
            stack [expr {$x + $offset}] [expr {$y + $side * 4 * $track_pitch}] 2 3
        }

        set gy [gate_y $row $top]
        set side [expr {$gate_offset($top) > 0 ? 1 : -1}]
        set contact [expr {$y + $side * 2.47}]
        if {abs($gy - $contact) < 0.001} {
            stack $x $contact 2 4
        } else {
            stack $x $contact 2 3
            vwire metal3 $x [expr {$contact - $side * 0.145}] [expr {$gy + $side * 0.145}]
            stack $x $gy 3 4
        }
        foreach net [list $bottom $top] extent {2.59 0.15} {
            set toward [expr {[spine_x $net] < 0 ? 1 : -1}]
            set far [expr {$x + $toward * $extent}]
            set key $row,$net
            if {![dict exists $reach $key] || $toward * ($far - [dict get $reach $key]) > 0} {
                dict set reach $key $far
            }
        }
    }
}

# array tracks to their spines
set spine_rows [dict create]
dict for {key far} $reach {
    lassign [split $key ,] row net
    if {[info exists gate_offset($net)]} {
        set y [gate_y $row $net]
        hwire metal4 $y [beyond [spine_x $net]] $far
        stack [spine_x $net] $y 4 5
    } else {
        set y [plate_y $row $net]
        hwire metal3 $y [beyond [spine_x $net]] $far
        stack [spine_x $net] $y 3 5
    }
    dict lappend spine_rows $net $y
}
for {set row 0} {$row < $row_count} {incr row} {
    foreach index {0 4 8} {
        set y [plate_y $row vss $index]
        hwire metal3 $y [beyond [expr {-$vss_outer}]] [beyond $vss_outer]
        if {$index == 4} { dict lappend spine_rows vss $y }
        foreach side {-1 1} {
            if {$index == 4} {
                foreach x $vss_spines { stack [expr {$side * $x}] $y 3 5 }
            }
            stack [expr {$side * $ring_x}] $y 1 3
        }
    }

    # vss on metal4 over the plate tracks, out past the gate spines
    set x [expr {$vss_outer + 0.2}]
    rect metal4 [expr {-$x}] [expr {[unit_y $row] - 1.6}] $x [expr {[unit_y $row] + 1.6}]
}

# vss track in the middle of every gap, between the p gates of one row and the n gates of the next
for {set row 0} {$row < $row_count - 1} {incr row} {
    set y [expr {[unit_y $row] + $gap_vss}]
    hwire metal4 $y [beyond [expr {-$vss_inner}]] [beyond $vss_inner]
    foreach side {-1 1} { stack [expr {$side * $vss_inner}] $y 4 5 }
    dict lappend spine_rows vss $y
}

# substrate ties: a ring round the array and a stripe in every gap
set ring_bottom [expr {[unit_y 0] - 3.8}]
set ring_top [expr {[unit_y [expr {$row_count - 1}]] + 3.8}]
proc tie {x1 y1 x2 y2} {
    rect hvpsd [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect hvpsc [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}
foreach side {-1 1} { tie [expr {$side * $ring_x}] $ring_bottom [expr {$side * $ring_x}] $ring_top }
for {set row -1} {$row < $row_count} {incr row} {
    set y [expr {[unit_y $row] + 3.8}]
    tie [expr {-$ring_x}] $y $ring_x $y
}

# column shields, strapped to the tie stripes
for {set col 0} {$col < $col_count - 1} {incr col} {
    set x [expr {[unit_x $col] + $col_pitch / 2.0}]
    vwire metal1 $x [expr {$ring_bottom - 0.2}] [expr {$ring_top + 0.2}] 0.16
    vwire metal2 $x [expr {$ring_bottom - 0.2}] [expr {$ring_top + 0.2}] 0.2
    for {set row -1} {$row < $row_count} {incr row} {
        stack $x [expr {[unit_y $row] + 3.8}] 1 2
    }
}

# switches
set upper_top [expr {$ring_bottom - 1.0}]
proc upper_y {net} {
    global upper_bus track_pitch upper_top twin
    if {[info exists twin($net)]} { set net $twin($net) }
    return [expr {$upper_top - [lsearch $upper_bus $net] * $track_pitch}]
}
set upper_vss {}
foreach net $upper_bus index [lsearch -all $upper_bus *] {
    if {$net eq "vss"} { lappend upper_vss [expr {$upper_top - $index * $track_pitch}] }
}
set switch_y [expr {[upper_y vdd] - 4.4}]
set lower_top [expr {$switch_y - 4.5}]
proc lower_y {net} {
    global lower_bus track_pitch lower_top
    return [expr {$lower_top - [lsearch $lower_bus $net] * $track_pitch}]
}

set span [dict create]
proc reach_to {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

foreach side {p n} sign {-1 1} {
    set index 0
    foreach {name model width drain gate_net source} $switches {
        set x [expr {$sign * (2.5 + $index * $switch_pitch)}]
        incr index
        place $model $name$side[string index $model 0] $x $switch_y w $width l 0.45 nf 1 m 1 guard 0 topc 0 botc 1
        set strip_top [expr {$switch_y + 0.095 + $width / 2.0 - 0.03}]
        set pad_bottom [expr {$switch_y + 0.095 - $width / 2.0 - 0.365}]
        foreach net [list $drain $source] offset [list [expr {$sign * 0.415}] [expr {-$sign * 0.415}]] {
            if {[info exists side_net($side,$net)]} { set net $side_net($side,$net) }
            set y [upper_y $net]
            vwire metal2 [expr {$x + $offset}] [expr {$strip_top - 0.1}] [expr {$y + 0.145}]
            stack [expr {$x + $offset}] $y 2 3
            reach_to $net [expr {$x + $offset}]
        }
        set y [lower_y $gate_net]
        vwire metal2 $x [expr {$pad_bottom + 0.1}] [expr {$y - 0.145}] 0.23
        stack $x $y 2 3
        reach_to $gate_net $x
        if {$model eq "pmos"} {
            # n-well tap above the device, strapped up to vdd on the side towards the centre
            set strap [expr {$x - $sign * 0.85}]
            rect nwell [expr {$x - 1.185}] [expr {$switch_y + 2.0}] [expr {$x + 1.185}] [expr {$switch_y + 4.4}]
            rect hvnsd [expr {$x - 0.5}] [expr {$switch_y + 3.2}] [expr {$x + 0.5}] [expr {$switch_y + 3.7}]
            rect hvnsc [expr {$x - 0.4}] [expr {$switch_y + 3.3}] [expr {$x + 0.4}] [expr {$switch_y + 3.6}]
            hwire metal1 [expr {$switch_y + 3.45}] [expr {$x + $sign * 0.45}] [expr {$strap - $sign * 0.2}] 0.4
            set y [upper_y vdd]
            stack $strap [expr {$switch_y + 3.45}] 1 2
            vwire metal2 $strap [expr {$switch_y + 3.3}] [expr {$y + 0.145}]
            stack $strap $y 2 3
            reach_to vdd $strap
        }
    }
}

# substrate stripe under the switches, strapped to vss at every nmos
set switch_edge [expr {2.5 + 12 * $switch_pitch + 1.5}]
tie [expr {-$switch_edge}] [expr {$switch_y - 3.5}] $switch_edge [expr {$switch_y - 3.5}]
foreach side {-1 1} {
    set index 0
    foreach {name model width drain gate_net source} $switches {
        set x [expr {$side * (2.5 + $index * $switch_pitch - 0.7)}]
        incr index
        if {$model eq "pmos"} continue
        stack $x [expr {$switch_y - 3.5}] 1 2
        vwire metal2 $x [expr {$switch_y - 3.35}] [expr {[lower_y vss] - 0.145}]
        stack $x [lower_y vss] 2 3
        reach_to vss $x
    }
}

# spines down to the bus
dict for {net x} $spine_x {
    if {$net eq "outp" || $net eq "outn"} continue
    set y [upper_y $net]
    dict lappend spine_rows $net $y
    stack $x $y 3 5
    reach_to $net $x
}
foreach x $vss_spines {
    foreach y [concat $upper_vss [list [lower_y vss]]] {
        foreach side {-1 1} { stack [expr {$side * $x}] $y 3 5 }
    }
}
foreach y [concat $upper_vss [list [lower_y vss]]] { dict lappend spine_rows vss $y }
reach_to vss [expr {-$vss_outer}]
reach_to vss $vss_outer

# a p spine and its n twin span the same height, so that their loads match
dict for {net ys} $spine_rows {
    if {$net eq "vss"} {
        set xs [concat $vss_spines [lmap x $vss_spines {expr {-$x}}]]
    } else {
        set xs [list [spine_x $net]]
        set ys [concat $ys [dict get $spine_rows $mirror($net)]]
    }
    set ys [lsort -real $ys]
    foreach x $xs {
        vwire metal5 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
    }
}

# bus tracks
foreach net [dict keys $span] {
    lassign [dict get $span $net] low high
    if {[lsearch $lower_bus $net] >= 0} { set y [lower_y $net] } else { set y [upper_y $net] }
    hwire metal3 $y [expr {$low - 0.15}] [expr {$high + 0.15}]
}
set bus_left [expr {-(2.5 + 12 * $switch_pitch) - 1.0}]
foreach y $upper_vss {
    hwire metal3 $y [beyond [expr {-$vss_outer}]] [beyond $vss_outer]
}
hwire metal3 [lower_y p1b] $bus_left [expr {-$bus_left}]

# ports
foreach net {inp inn fbp fbn vcmo vcmi sump sumn vdd} {
    lassign [dict get $span $net] low high
    if {$low < 0} {
        port_stub $net metal3 [upper_y $net] [expr {$low - 0.15}] -1
    } else {
        port_stub $net metal3 [upper_y $net] [expr {$high + 0.15}] 1
    }
}
foreach net {vss p1 p1d p1db p2 p2b p2d p2db} {
    port_stub $net metal3 [lower_y $net] [expr {[lindex [dict get $span $net] 0] - 0.15}] -1
}
port_stub p1b metal3 [lower_y p1b] $bus_left -1
foreach net {outp outn} {
    set ys [lsort -real [dict get $spine_rows $net]]
    set y [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
    box values [um [spine_x $net]] [um $y] [um [spine_x $net]] [um $y]
    label $net c metal5
    port make
}

select top cell
file mkdir build/layout build/lef
gds write build/layout/fromb_int1_core.gds
lef write build/lef/fromb_int1_core.lef
puts "fromb_int1_core: [box size] um"
quit -noprompt
