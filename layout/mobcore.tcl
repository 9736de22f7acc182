# mobcore layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout mobcore.gds]
file mkdir [file dirname $out]
file delete -force $out
puts "mobcore: drawing into $out"

set ports {VG VC D1 D3 DA DB TA5 TA4 TA3 TA2 TA1 TA0 TB5 TB4 TB3 TB2 TB1 TB0 DUMP VA VB VSS}

# Set the track pitch, trunk pitch, wire half width and piece gap in um
set pitch 1.5
set spacing 1.0
set half 0.15
set gap 0.5

# List the units as drain, source, gate, w, l and fingers
set unit [dict create]
proc chain {name nets gate w l nf} {
    global unit
    for {set k 1} {$k < [llength $nets]} {incr k} {
        dict set unit $name$k [list [lindex $nets [expr {$k - 1}]] [lindex $nets $k] $gate $w $l $nf]
    }
}
chain XM1 {N1 N1_1 N1_2 N1_3 N1_4 N1_5 N1_6 N1_7 VSS} VG 1.6 10 2
chain XM3 {D3 N3_1 N3_2 N3_3 N3_4 N3_5 VSS} VG 1.6 10 2
chain XMA {NA NA1 NA2 NA3 VSS} VG 1.6 10 3
chain XMB {NB NB1 NB2 NB3 VSS} VG 1.6 10 3
chain XTA {SA NTA1 NTA2 NTA3 VSS} VG 1.6 10 2
chain XTB {SB NTB1 NTB2 NTB3 VSS} VG 1.6 10 2
dict set unit XMC1 {D1 N1 VC 4 5 1}
dict set unit XMCA {DA NA VC 4 5 3}
dict set unit XMCB {DB NB VC 4 5 3}
dict set unit DG {VSS VSS VSS 1.6 10 2}
dict set unit DC {VSS VSS VSS 1 10 2}

# Add splitter pieces of two fingers, one for bit 0
foreach side {A B} {
    foreach bit {5 4 3 2 1} { dict set unit $side$bit [list T$side$bit S$side VC 1 10 2] }
    dict set unit ${side}0 [list T${side}0 S$side VC 1 10 1]
}
dict set unit AF {DA SA VC 1 10 2}
dict set unit BF {DB SB VC 1 10 2}
dict set unit AD {DUMP SA VC 1 10 2}
dict set unit BD {DUMP SB VC 1 10 2}

# Lay out the rows from the bottom
set rows {
    {CA}
    {CB}
    {CB}
    {CA}
    {DC A5 B5 B5 A5 A1 A5 B5 B5 A5 DC}
    {DC B5 A5 A5 B5 B0 B5 A5 A5 B5 DC}
    {DC B4 A4 B4 A4 BF A4 B4 A4 B4 DC}
    {DC A3 B3 A2 AD AF BD B2 A3 B3 DC}
    {XMCA XMC1 XMCB}
    {DC B3 A3 B2 BD AF AD A2 B3 A3 DC}
    {DC A4 B4 A4 B4 BF B4 A4 B4 A4 DC}
    {DC B5 A5 A5 B5 A0 B5 A5 A5 B5 DC}
    {DC A5 B5 B5 A5 B1 A5 B5 B5 A5 DC}
    {DG XMA1 XTA1 XM31 XM11 XM32 XM18 XTB1 XMB1 DG}
    {DG XMA2 XTA2 XM12 XM33 XM17 XTB2 XMB2 DG}
    {DG XMB3 XTB3 XM13 XM34 XM16 XTA3 XMA3 DG}
    {DG XMB4 XTB4 XM14 XM35 XM15 XM36 XTA4 XMA4 DG}
}

# Place these trunks first, nearest their devices
set short {DA DB DUMP TA5 TB5 TA4 TB4 TA3 TB3 TA2 TB2 TA1 TB1 TA0 TB0 VC VG VA VB}

# Alternate the ramp capacitor gates over 15 fingers a row
proc capacitor {first} {
    set other [expr {$first eq "VA" ? "VB" : "VA"}]
    set gates {}
    for {set k 0} {$k < 15} {incr k} { lappend gates [expr {$k % 2 ? $other : $first}] }
    return [list [lrepeat 16 VSS] $gates 10 10 15]
}

# Give each strip and gate of a piece its net
proc piece {name} {
    global unit
    if {$name eq "CA"} { return [capacitor VA] }
    if {$name eq "CB"} { return [capacitor VB] }
    lassign [dict get $unit $name] drain source gate w l nf
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $source : $drain}] }
    return [list $strips [lrepeat $nf $gate] $w $l $nf]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc snap {value} { return [expr {round($value * 100) / 100.0}] }

proc median {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

cellname create mobcore
load mobcore
box values 0 0 0 0

# Place the pieces of each row along x, centred on the cell axis
# Channel 2r is below row r (gate tracks or gate bar), channel 2r+1 above it (strip tracks).
set placed {}
set stubs {}
set bars [dict create]
set plates {}
set heights {}
set xmin 0
set xmax 0
set r 0
foreach row $rows {
    set parts [lmap name $row {piece $name}]
    set width [expr {-$gap}]
    foreach p $parts {
        lassign $p strips gates w l nf
        set width [expr {$width + max($nf, 2) * ($l + 0.38) + 0.3 + $gap}]
    }
    set x [snap [expr {-$width / 2.0}]]
    set xmin [expr {min($xmin, $x)}]
    set height 0
    foreach name $row p $parts {
        lassign $p strips gates w l nf
        set step [expr {$l + 0.38}]
        set left [expr {$x + 0.15 + (max($nf, 2) - $nf) * $step / 2.0}]
        set height [expr {max($height, $w)}]
        lappend placed [list $r $left $w $l $nf]
        if {$name in {DC DG}} {
            lappend plates [list $r [expr {$left - 0.15}] [expr {$left + $nf * $step + 0.15}] $w]
        } else {
            for {set k 0} {$k <= $nf} {incr k} {
                lappend stubs [list [lindex $strips $k] [expr {$left + $k * $step}] [expr {2 * $r + 1}]]
            }
            for {set k 0} {$k < $nf} {incr k} {
                set net [lindex $gates $k]
                set x1 [expr {$left + $k * $step + 0.21}]
                set x2 [expr {$left + ($k + 1) * $step - 0.21}]
                if {$name in {CA CB}} {
                    lappend stubs [list $net [expr {($x1 + $x2) / 2.0}] [expr {2 * $r}]]
                } elseif {[dict exists $bars $r]} {
                    lassign [dict get $bars $r] barnet a b
                    if {$barnet ne $net} { error "mobcore: row [expr {$r + 1}] mixes gate nets $barnet and $net" }
                    dict set bars $r [list $net [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
                } else {
                    dict set bars $r [list $net $x1 $x2]
                }
            }
        }
        set x [expr {$x + max($nf, 2) * $step + 0.3 + $gap}]
    }
    set xmax [expr {max($xmax, $x - $gap)}]
    lappend heights $height
    incr r
}

# Collect the channels and stub positions of every net
set reach [dict create]
set xs [dict create]
foreach stub $stubs {
    lassign $stub net x channel
    if {$net eq "VSS"} { continue }
    dict lappend reach $net $channel
    dict lappend xs $net $x
}
dict for {r bar} $bars {
    lassign $bar net x1 x2
    dict lappend reach $net [expr {2 * $r}]
}

# Choose a trunk x for every port and every net in more than one channel
set trunks [dict create]
set order [concat $short [lsort [dict keys $reach]]]
foreach net $order {
    if {[dict exists $trunks $net] || ![dict exists $reach $net]} { continue }
    set channels [lsort -integer -unique [dict get $reach $net]]
    if {[llength $channels] < 2 && $net ni $ports} { continue }
    set lo [lindex $channels 0]
    set hi [lindex $channels end]
    set own [expr {[dict exists $xs $net] ? [dict get $xs $net] : {}}]
    set left -1e9
    set right 1e9
    dict for {r bar} $bars {
        lassign $bar barnet x1 x2
        if {$barnet eq $net} {
            set left [expr {max($left, $x1 + 0.5)}]
            set right [expr {min($right, $x2 - 0.5)}]
        }
    }
    set want [expr {[llength $own] ? [median $own] : 0.0}]
    set want [expr {min(max($want, $left), $right)}]
    # Step out from the wanted x. A trunk keeps 0.5 um from its own stubs so that no Via2 lands on a Via1.
    for {set k 0} {$k < 1000} {incr k} {
        set tx [snap [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $spacing}]]
        if {$tx < $left || $tx > $right} { continue }
        set free 1
        foreach x $own { if {abs($x - $tx) < 0.5} { set free 0 } }
        dict for {other trunk} $trunks {
            lassign $trunk ox olo ohi
            if {$olo <= $hi && $lo <= $ohi && abs($ox - $tx) < $spacing - 0.01} { set free 0 }
        }
        if {$free} { break }
    }
    if {!$free} { error "mobcore: no room for the trunk of $net" }
    dict set trunks $net [list $tx $lo $hi]
}

# Pack the tracks of each channel onto levels, a gap of 1 um between ends
set spans [dict create]
foreach stub $stubs {
    lassign $stub net x channel
    if {$net eq "VSS"} { continue }
    set key [list $channel $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x1 x2
        dict set spans $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
dict for {key span} $spans {
    lassign $key channel net
    if {[dict exists $trunks $net]} {
        set tx [lindex [dict get $trunks $net] 0]
        lassign $span x1 x2
        dict set spans $key [list [expr {min($x1, $tx)}] [expr {max($x2, $tx)}]]
    }
}
set levels [dict create]
set count [dict create]
set queue {}
dict for {key span} $spans { lappend queue [list [lindex $span 0] $key] }
foreach entry [lsort -real -index 0 $queue] {
    set key [lindex $entry 1]
    lassign $key channel net
    lassign [dict get $spans $key] x1 x2
    set ends [expr {[dict exists $count $channel] ? [dict get $count $channel] : {}}]
    set level 0
    while {$level < [llength $ends] && [lindex $ends $level] + 1.3 > $x1} { incr level }
    if {$level < [llength $ends]} { lset ends $level $x2 } else { lappend ends $x2 }
    dict set count $channel $ends
    dict set levels $key $level
}
proc depth {channel} {
    global count
    return [expr {[dict exists $count $channel] ? [llength [dict get $count $channel]] : 0}]
}

# Stack the rows from the bottom, each above its tap row
set taps {}
set bases {}
set first [dict create]
set y 0
for {set r 0} {$r < [llength $rows]} {incr r} {
    lappend taps $y
    set n [depth [expr {2 * $r}]]
    if {$n > 0} {
        dict set first [expr {2 * $r}] [expr {$y + 1.0}]
        set base [expr {$y + 1.0 + ($n - 1) * $pitch + 0.9}]
    } else {
        set base [expr {$y + 1.6}]
    }
    lappend bases $base
    set top [expr {$base + [lindex $heights $r]}]
    set n [depth [expr {2 * $r + 1}]]
    dict set first [expr {2 * $r + 1}] [expr {$top + 0.8}]
    set y [expr {$n > 0 ? $top + 0.8 + ($n - 1) * $pitch + 0.9 : $top + 0.6}]
}
lappend taps $y
set top [expr {$y + 0.3}]
puts "mobcore: [llength $rows] rows, [llength $stubs] stubs, [dict size $trunks] trunks"

proc level {channel net} {
    global levels first pitch
    return [expr {[dict get $first $channel] + [dict get $levels [list $channel $net]] * $pitch}]
}

# Place the devices
foreach p $placed {
    lassign $p r left w l nf
    set base [lindex $bases $r]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $nf \
        guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
    getcell $cell child 0 0 parent [expr {$left + $nf * ($l + 0.38) / 2.0}]um [expr {$base + $w / 2.0 - 0.095}]um
}

# Draw Metal1 stubs to their tracks, or up to the next tap row for VSS
foreach stub $stubs {
    lassign $stub net x channel
    set r [expr {$channel / 2}]
    set base [lindex $bases $r]
    if {$channel % 2} {
        set from [expr {$base + [lindex $heights $r] - 0.27}]
    } else {
        set from [expr {$base - 0.2}]
    }
    if {$net eq "VSS"} {
        rect m1 [expr {$x - $half}] $from [expr {$x + $half}] [expr {[lindex $taps [expr {$r + 1}]] + 0.3}]
        continue
    }
    set ty [level $channel $net]
    rect m1 [expr {$x - $half}] [expr {min($from, $ty - $half)}] [expr {$x + $half}] [expr {max($from, $ty + $half)}]
    cut via1 $x $ty
}

# Tie the dummies to the tap row below them
foreach plate $plates {
    lassign $plate r x1 x2 w
    rect m1 $x1 [lindex $taps $r] $x2 [expr {[lindex $bases $r] + $w - 0.07}]
}

# Join the gate contacts of each row on one Metal1 bar
# The via stack hangs below the bar to keep clear of the source and drain strips above it.
set vias [dict create]
dict for {r bar} $bars {
    lassign $bar net x1 x2
    set base [lindex $bases $r]
    rect m1 $x1 [expr {$base - 0.3}] $x2 [expr {$base - 0.14}]
    set tx [lindex [dict get $trunks $net] 0]
    rect m1 [expr {$tx - 0.2}] [expr {$base - 0.7}] [expr {$tx + 0.2}] [expr {$base - 0.14}]
    cut via1 $tx [expr {$base - 0.5}]
    rect m2 [expr {$tx - 0.2}] [expr {$base - 1.2}] [expr {$tx + 0.2}] [expr {$base - 0.3}]
    cut via2 $tx [expr {$base - 1.0}]
    dict lappend vias $net [expr {$base - 1.0}]
}

# Draw Metal2 tracks, with a Via2 where the net has a trunk
dict for {key span} $spans {
    lassign $key channel net
    lassign $span x1 x2
    set ty [level $channel $net]
    rect m2 [expr {$x1 - $half}] [expr {$ty - $half}] [expr {$x2 + $half}] [expr {$ty + $half}]
    if {[dict exists $trunks $net]} {
        cut via2 [lindex [dict get $trunks $net] 0] $ty
        dict lappend vias $net $ty
    }
}

# Draw substrate taps strapped to VSS
set vssx [snap [expr {$xmin - 1.5}]]
foreach ty $taps {
    set cy [expr {$ty + 0.15}]
    box values [expr {$vssx - 0.3}]um [expr {$cy - 0.08}]um [expr {$xmax + 0.5}]um [expr {$cy + 0.08}]um
    sg13g2::subconn_draw
    rect m1 [expr {$vssx - 0.35}] $ty [expr {$xmax + 0.55}] [expr {$ty + 0.3}]
    rect m2 [expr {$vssx - 0.2}] [expr {$cy - 0.2}] [expr {$vssx + 0.2}] [expr {$cy + 0.2}]
    cut via1 $vssx $cy
    cut via2 $vssx $cy
    dict lappend vias VSS $cy
}
dict set trunks VSS [list $vssx 0 0]

# Draw Metal3 trunks and label the ports at their top ends
dict for {net trunk} $trunks {
    set tx [lindex $trunk 0]
    set ys [dict get $vias $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $half}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + $half, $y1 + 1.0)}]
    rect m3 [expr {$tx - $half}] $y1 [expr {$tx + $half}] $y2
    if {$net in $ports} {
        box values [expr {$tx - $half}]um [expr {$y2 - 0.6}]um [expr {$tx + $half}]um ${y2}um
        label $net c m3
        port make
        puts "mobcore: pin $net at [snap $tx] [snap $y2]"
    }
}

select top cell
puts "mobcore: [box values] um"

# Write the GDS unless Magic reported errors
if {[feedback count] > 0} {
    puts stderr "mobcore: [feedback count] layout errors, no GDS written"
    exit 1
}
gds write $out
if {[feedback count] > 0} {
    puts stderr "mobcore: [feedback count] errors while writing the GDS"
    file delete -force $out
    exit 1
}
puts "mobcore: wrote $out"
quit -noprompt
