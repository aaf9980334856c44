# culvet_core layout from the sky130A device generators

# Unit devices
# unit      generator             w      l
set unit_types {
    mirror   pfet_01v8             1      2
    header   pfet_01v8             0.42   10
    switch   pfet_01v8             0.42   0.5
    kickp    pfet_01v8             0.42   1
    kickn    nfet_01v8             0.42   1
    kick     nfet_g5v0d10v5        0.42   20
    sink     nfet_01v8             7.4    1
    ratio    nfet_01v8             0.42   8
    thick    nfet_g5v0d10v5        8.8    14
    gate_n   nfet_01v8             0.42   0.5
    gate_p   pfet_01v8             0.42   0.5
    shift_in_p  pfet_01v8          0.42   1
    shift_in_n  nfet_01v8          0.42   1
    shift_pull  nfet_01v8          1      0.5
    shift_load  pfet_01v8          0.42   2
}

# Loop devices, each count drawn as that many separate units
# name   unit     count  drain   gate    source  body
set devices {
    MHC    header    1   VDDM    PDH     VDD     VDD
    M1     mirror   32   G       G       VDDM    VDD
    M2     mirror   48   VB      G       VDDM    VDD
    M3     mirror    8   VREF2   G       VDDM    VDD
    M3T0   mirror    1   D2_0    G       VDDM    VDD
    M3T1   mirror    2   D2_1    G       VDDM    VDD
    M3T2   mirror    4   D2_2    G       VDDM    VDD
    M3T3   mirror    8   D2_3    G       VDDM    VDD
    M2K    mirror   16   KL      G       VDDM    VDD
    SWK    switch    1   VB      KB      KL      VDD
    M3K    mirror   16   KL2     G       VDDM    VDD
    SWK2   switch    1   VREF2   KB      KL2     VDD
    KDP    kickp     1   KD      KB      VDD     VDD
    KDN    kickn     1   KD      KB      VSS     VSS
    MK     kick      1   G       KD      SK1     VSS
    MK2    kick      1   SK1     KD      SK2     VSS
    MK3    kick      1   SK2     KD      SK3     VSS
    MK4    kick      1   SK3     KD      VSS     VSS
    M5     sink      6   X5      VREF1   VSS     VSS
    M5C    sink      6   G       VREF2   X5      VSS
    M4     ratio    24   VB      VB      VREF1   VREF1
    M4T0   ratio     1   D1_0    VB      VREF1   VREF1
    M4T1   ratio     2   D1_1    VB      VREF1   VREF1
    M4T2   ratio     4   D1_2    VB      VREF1   VREF1
    M4T3   ratio     8   D1_3    VB      VREF1   VREF1
    M6A    thick     2   VREF1   VB      S6      VSS
    M6B    thick     2   S6      VB      VSS     VSS
    M7A    sink      3   VREF2   VREF2   MID     MID
    M7B    sink      3   MID     MID     VSS     VSS
}

# Matched groups, common-centroid with a dummy at each row end
# In a tub, a device whose body differs from the tub's sits in its own
# p-well island between n-well stripes.
# block   well    body   rows  dummies  devices
set groups {
    mirror  nwell   VDD    4     1   {M1 M2 M3 M3T0 M3T1 M3T2 M3T3 M2K M3K}
    ratio   dnwell  VREF1  5     1   {M4 M4T0 M4T1 M4T2 M4T3}
    sink    psub    VSS    2     1   {M5 M5C}
    stack   dnwell  MID    1     1   {M7A M7B}
    thick   hvpsub  VSS    1     1   {M6A M6B}
    kick    hvpsub  VSS    1     0   {MK MK2 MK3 MK4}
}

# Bands from bottom to top. A band is a list of block and row index whose
# rows sit side by side, so the M5 rows flank the M7 tub and all four devices
# share one centroid. A bare block name gives each of its rows a band.
set floorplan {
    input load shift kick
    {sink 0 stack 0 sink 1}
    thick ratio mirror
}

set ports {T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 PDH KB G VDDM VB VREF1 MID VREF2 VCCD VDD VSS}

# Trunk columns at the left edge, from the array outwards. The quiet nets come
# first and VSS parts them from the supply-following ones. KL is no port but
# gets a column too, because over the rows its trunk ran beside D2_3. The trim,
# kick and power-down inputs keep short trunks next to their own devices.
set port_columns {VREF2 MID VREF1 VB VSS VDDM G KL VDD}

# Track ranks, packed from the devices outwards. A VSS shield track is put
# between the loud ranks and the quiet ones, and on top of a row that holds
# both loud and quiet tracks. G goes first, away from the shield, because its
# own capacitance to VSS keeps it from following VDD.
set ranks {
    0 {G}
    1 {VDD VDDM KB KL KL2 PDH S1_* S2_* S1B_* S2B_*}
    3 {VSS}
    4 {VB VREF1 D1_* S6}
    5 {VREF2 MID D2_*}
}

# Spacings in um
set track_pitch 0.5
set track_width 0.28
set stub_width 0.26
set trunk_pitch 0.7
set trunk_width 0.4
set slot_gap 0.4
set stripe_gap 2.4
set region_gap 2.1
set tub_margin 1.5
set tub_gap 3.6
set nwell_to_dnwell 4.6
set dnwell_spacing 6.4
set tub_clearance 1.5

# Units are saved under build/layout so that their geometry can be read back
file mkdir build/layout build/gds
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
snap internal

proc um {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }
proc grid {value} { return [expr {round($value * 200.0)}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc erase_box {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    erase $layer
}

# Unit cells
# Each unit is drawn alone without a guard ring, with its gate contact below
# the channel. Terminal positions are read back from the saved cell.
proc mag_rects {file layer} {
    set rects {}
    set inside 0
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {[lindex $line 1] eq $layer}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {expr {$value * 0.005}}]
        }
    }
    close $handle
    return $rects
}

array set unit_info {}
foreach {unit generator w l} $unit_types {
    load unit_$unit
    set parameters [dict merge [sky130::sky130_fd_pr__${generator}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]]
    sky130::sky130_fd_pr__${generator}_draw $parameters
    save unit_$unit

    set contacts [lsort -real -index 1 [mag_rects unit_$unit.mag viali]]
    set gate [lindex $contacts 0]
    set diffusion [lsort -real -index 0 [lrange $contacts 1 2]]
    set source [lindex $diffusion 0]
    set drain [lindex $diffusion 1]
    set half 0
    foreach layer {pdiff ndiff mvndiff pdiffc ndiffc mvndiffc} {
        foreach rect [mag_rects unit_$unit.mag $layer] {
            set half [expr {max($half, -[lindex $rect 0], [lindex $rect 2])}]
        }
    }
    set gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}]
    set gate_left [lindex $gate 0]
    set gate_right [lindex $gate 2]
    foreach rect [mag_rects unit_$unit.mag metal1] {
        if {[lindex $rect 1] <= $gate_y && [lindex $rect 3] >= $gate_y} {
            set gate_left [expr {min($gate_left, [lindex $rect 0])}]
            set gate_right [expr {max($gate_right, [lindex $rect 2])}]
        }
    }
    # Thick-oxide units keep their gate contacts further from the tap strip,
    # to avoid notches in the merged thick-oxide layer between the units.
    set clearance [expr {[string match *g5v0* $generator] ? 1.5 : 0.9}]
    set unit_info($unit) [dict create half $half gate_y $gate_y clearance $clearance \
        source_x [expr {([lindex $source 0] + [lindex $source 2]) / 2}] \
        drain_x [expr {([lindex $drain 0] + [lindex $drain 2]) / 2}] \
        gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}] \
        gate_left $gate_left gate_right $gate_right \
        top [expr {[lindex $source 3] - $gate_y}] \
        bottom [expr {[lindex $source 1] - $gate_y}] \
        contact_mid [expr {([lindex $source 1] + [lindex $source 3]) / 2 - $gate_y}]]
}

# Common-centroid assignment
# Slots are taken in point-symmetric pairs from the centre outwards. A device
# with an odd count takes the centre slot, or one half of an inner pair.
# Slots at one distance are taken in checkerboard order, which interleaves
# two devices along a row instead of giving each one half of it.
proc centroid {rows columns names counts} {
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dx [expr {$c - ($columns - 1) / 2.0}]
            set dy [expr {($r - ($rows - 1) / 2.0) * 2.5}]
            lappend slots [list [expr {$dx * $dx + $dy * $dy}] $r $c [expr {($r + $c) % 2}]]
        }
    }
    set pairs {}
    set centre {}
    array set taken {}
    foreach slot [lsort -real -index 0 [lsort -integer -index 3 $slots]] {
        lassign $slot distance r c
        if {[info exists taken($r,$c)]} continue
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$columns - 1 - $c}]
        set taken($r,$c) 1
        set taken($mr,$mc) 1
        if {$mr == $r && $mc == $c} {
            set centre [list [list $r $c]]
        } else {
            lappend pairs [list [list $r $c] [list $mr $mc]]
        }
    }

    set odd {}
    foreach name $names count $counts {
        if {$count % 2} { lappend odd $name }
    }
    set singles $centre
    while {[llength $singles] < [llength $odd]} {
        set singles [concat $singles [lindex $pairs 0]]
        set pairs [lrange $pairs 1 end]
    }
    array set grid {}
    foreach name $odd slot [lrange $singles 0 [expr {[llength $odd] - 1}]] {
        set grid([join $slot ,]) $name
    }

    set total 0
    foreach name $names count $counts {
        set need($name) [expr {$count / 2}]
        set done($name) 0
        incr total $need($name)
    }
    set step 0
    foreach pair $pairs {
        incr step
        set best ""
        set best_score -1e9
        foreach name $names {
            if {$done($name) >= $need($name)} continue
            set score [expr {$need($name) * double($step) / $total - $done($name)}]
            if {$score > $best_score} {
                set best $name
                set best_score $score
            }
        }
        if {$best eq ""} break
        incr done($best)
        foreach slot $pair { set grid([join $slot ,]) $best }
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [expr {[info exists grid($r,$c)] ? $grid($r,$c) : ""}]
        }
        lappend result $row
    }
    return $result
}

# Rows of slots
# A slot is {unit source drain gate body name}. Dummies have every terminal
# on the body.
array set device_info {}
foreach {name unit count drain gate source body} $devices {
    set device_info($name) [list $unit $count $drain $gate $source $body]
}

proc device_slot {name} {
    global device_info
    lassign $device_info($name) unit count drain gate source body
    return [list $unit $source $drain $gate $body $name]
}

array set block_rows {}
array set block_well {}
foreach {block well body rows dummies names} $groups {
    set counts [lmap name $names {lindex $device_info($name) 1}]
    set total [tcl::mathop::+ {*}$counts]
    set columns [expr {($total + $rows - 1) / $rows}]
    set dummy_unit [lindex $device_info([lindex $names 0]) 0]
    set dummy [list $dummy_unit $body $body $body $body dummy]
    set block_well($block) [list $well $body]
    set r 0
    foreach row [centroid $rows $columns $names $counts] {
        set slots {}
        if {$dummies} { lappend slots $dummy }
        foreach name $row {
            lappend slots [expr {$name eq "" ? $dummy : [device_slot $name]}]
        }
        if {$dummies} { lappend slots $dummy }
        set block_rows($block,$r) $slots
        incr r
    }
}

# Slot width, gaps included
proc slot_width {slot} {
    global unit_info slot_gap
    return [expr {2 * [dict get $unit_info([lindex $slot 0]) half] + $slot_gap}]
}

# Level shifters and transmission gates
# Each shifter's own nets carry its array and bit, as in culvet_lvlshift.
# The header and kick driver stand first, next to the trunks of VDDM and KL.
# The rows of one column are padded to a common width, so that its devices
# stay above one another and its tracks stay short.
set columns [list [dict create input {} \
    load [lmap name {MHC SWK SWK2 KDP} {device_slot $name}] shift [list [device_slot KDN]]]]
foreach array {1 2} output {VB VREF2} {
    for {set bit 0} {$bit < 4} {incr bit} {
        set in T${array}_$bit
        set out S${array}_$bit
        set outb S${array}B_$bit
        set inb INB${array}_$bit
        set segment D${array}_$bit
        set shifter XLS${array}_$bit
        lappend columns [dict create \
            input [list [list shift_in_p VCCD $inb $in VCCD $shifter.XMIP]] \
            shift [list [list shift_in_n VSS $inb $in VSS $shifter.XMIN] \
                [list shift_pull VSS $outb $in VSS $shifter.XMNA] \
                [list shift_pull VSS $out $inb VSS $shifter.XMNB] \
                [list gate_n $output $segment $out VSS XT${array}N_$bit]] \
            load [list [list shift_load VDD $outb $out VDD $shifter.XMPA] \
                [list shift_load VDD $out $outb VDD $shifter.XMPB] \
                [list gate_p $output $segment $outb VDD XT${array}P_$bit]]]
    }
}
foreach block {input load shift} {
    set block_rows($block,0) {}
    set carry($block) 0
}
foreach column $columns {
    dict for {block slots} $column {
        set width($block) [tcl::mathop::+ 0 {*}[lmap slot $slots {slot_width $slot}]]
    }
    set widest [tcl::mathfunc::max $width(input) $width(load) $width(shift)]
    dict for {block slots} $column {
        if {$slots eq {}} {
            set carry($block) [expr {$carry($block) + $widest}]
            continue
        }
        set slots [lmap slot $slots {lrange [concat $slot 0 0] 0 7}]
        lset slots end 6 [expr {$widest - $width($block)}]
        lset slots 0 7 $carry($block)
        set carry($block) 0
        lappend block_rows($block,0) {*}$slots
    }
}
set block_well(input) {nwell VCCD}
set block_well(load) {nwell VDD}
set block_well(shift) {psub VSS}

# Row geometry
# A slot's x range includes half a gap on each side. Where the body changes
# inside a tub, the gap is widened to hold an n-well stripe. Elements 6 and 7
# of a slot, where given, pad it after and before.
proc row_edges {slots} {
    global stripe_gap slot_gap
    set x 0
    set edges {}
    set previous ""
    foreach slot $slots {
        set body [lindex $slot 4]
        if {$previous ne "" && $body ne $previous} { set x [expr {$x + $stripe_gap - $slot_gap}] }
        lassign [lrange [concat $slot 0 0] 6 7] after before
        set x [expr {$x + $before}]
        set width [slot_width $slot]
        lappend edges [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $after}]
        set previous $body
    }
    return $edges
}

set bands {}
foreach entry $floorplan {
    if {[llength $entry] > 1} {
        lappend bands $entry
        continue
    }
    for {set r 0} {[info exists block_rows($entry,$r)]} {incr r} { lappend bands [list $entry $r] }
}
set floorplan $bands

array set block_width {}
foreach band $floorplan {
    foreach {block r} $band {
        set row_width($block,$r) [lindex [row_edges $block_rows($block,$r)] end 1]
        if {![info exists block_width($block)] || $row_width($block,$r) > $block_width($block)} {
            set block_width($block) $row_width($block,$r)
        }
    }
}

puts "Floorplan, top band first"
foreach band [lreverse $floorplan] {
    foreach {block r} $band {
        puts [format "%-7s %d  %s" $block $r [join [lmap slot $block_rows($block,$r) {lindex $slot 5}]]]
    }
}

# Placement
# Slot positions, terminals and tap runs of every band, before any height is
# known. A terminal is {side net x from}: side is gate (tracks under the row)
# or side (tracks over it, for sources and drains), and its stub starts at
# from above the gate contacts, or at the tap strip. Dummies are tied to
# their own tap strip and get no tracks. A tie is a metal1 strap
# {left right from to}, from the tap strip or a height above the gate contacts.
array set row_terminals {}
array set row_units {}
array set row_runs {}
array set row_ties {}
array set row_segments {}
array set net_rows {}
array set first_x {}
array set first_row {}
set index 0
foreach band $floorplan {
    set terminals {}
    set units {}
    set runs {}
    set ties {}
    set segments {}
    set offset 0
    foreach {block r} $band {
        set slots $block_rows($block,$r)
        set edges [row_edges $slots]
        if {[llength $band] == 2} { set offset [expr {($block_width($block) - $row_width($block,$r)) / 2}] }
        lassign $block_well($block) well
        if {$segments ne {}} {
            set offset [expr {$offset + ("dnwell" in [list $well $previous_well] ? $tub_gap : $region_gap)}]
        }
        lappend segments [list $block $well $offset [expr {$offset + $row_width($block,$r)}]]
        foreach slot $slots edge $edges {
            lassign $slot unit source drain gate
            set info $unit_info($unit)
            set origin_x [expr {$offset + ([lindex $edge 0] + [lindex $edge 1]) / 2}]
            lappend units [list $unit $origin_x]
            if {[lindex $slot 5] eq "dummy"} {
                lappend ties [list [expr {$origin_x + [dict get $info source_x] - 0.13}] \
                    [expr {$origin_x + [dict get $info drain_x] + 0.13}] tap [dict get $info top]]
                continue
            }
            # A source or drain on the gate's net is strapped to the gate
            # contact, and one on the body's net drops to the tap strip beside
            # the gate contact where that leaves the 0.14 um metal1 spacing.
            # The generator puts every contact column exactly at that spacing,
            # so the test allows for rounding. Neither gets a track.
            set contact [dict get $info contact_mid]
            set gate_x [dict get $info gate_x]
            foreach net [list $source $drain] side {source drain} {
                set column [dict get $info ${side}_x]
                set outward [expr {$column < $gate_x ? -1 : 1}]
                set inner [expr {$column - $outward * 0.025}]
                set room [expr {$outward < 0 ? [dict get $info gate_left] - $inner : $inner - [dict get $info gate_right]}]
                if {$net eq $gate} {
                    lappend ties [list [expr {$origin_x + min($column, $gate_x) - 0.115}] \
                        [expr {$origin_x + max($column, $gate_x) + 0.115}] 0 $contact]
                } elseif {$net eq [lindex $slot 4] && $room > 0.1399} {
                    lappend ties [list [expr {$origin_x + min($inner, $column + $outward * 0.115)}] \
                        [expr {$origin_x + max($inner, $column + $outward * 0.115)}] tap $contact]
                } else {
                    lappend terminals [list side $net [expr {$origin_x + $column}] $contact]
                }
            }
            lappend terminals [list gate $gate [expr {$origin_x + $gate_x}] 0]
        }

        # Tap runs: slots of one body between n-well stripes. Striped rows tie
        # each p-well island to its body track from the source column of its
        # first unit, which is clear of the gate stubs below the channel.
        set run_body ""
        foreach slot $slots edge $edges {
            set left [expr {$offset + [lindex $edge 0]}]
            set right [expr {$offset + [lindex $edge 1]}]
            if {[lindex $slot 4] ne $run_body} {
                set run_body [lindex $slot 4]
                set x [expr {($left + $right) / 2 + [dict get $unit_info([lindex $slot 0]) source_x]}]
                lappend runs [list $run_body $left $right $x $well $block]
            } else {
                lset runs end 2 $right
            }
        }
        set offset [expr {$offset + $row_width($block,$r)}]
        set previous_well $well
    }
    if {[llength $runs] > 1} {
        foreach run $runs { lappend terminals [list gate [lindex $run 0] [lindex $run 3] tap] }
    }

    foreach terminal $terminals {
        lassign $terminal side net x
        lappend net_rows($net) [list $index $side]
        if {![info exists first_row($net)]} { set first_row($net) $index }
        if {$first_row($net) == $index && (![info exists first_x($net)] || $x < $first_x($net))} {
            set first_x($net) $x
        }
    }
    if {[llength $runs] == 1} {
        set body [lindex $runs 0 0]
        lappend net_rows($body) [list $index tap]
        set left [lindex $runs 0 1]
        if {![info exists first_row($body)]} { set first_row($body) $index }
        if {$first_row($body) == $index && (![info exists first_x($body)] || $left < $first_x($body))} {
            set first_x($body) $left
        }
    }
    set row_terminals($index) $terminals
    set row_units($index) $units
    set row_runs($index) $runs
    set row_ties($index) $ties
    set row_segments($index) $segments
    incr index
}

# Tub rings are tapped along their bottom edge, next to the tub's first row.
set index 0
set seen {}
foreach band $floorplan {
    foreach {block r} $band {
        lassign $block_well($block) well body
        if {$well eq "dnwell" && $block ni $seen} {
            lappend seen $block
            lappend net_rows($body) [list $index ring]
        }
    }
    incr index
}

# Trunks
# Every net that reaches more than one track or tap, and every port, gets a
# vertical metal3 trunk. Ports and KL line up at the left edge. Other trunks
# sit just left of their first terminal in their lowest row, and move to the
# nearest free place where another trunk crosses the same rows.
set placed {}
proc clear_at {x low high} {
    global placed trunk_pitch
    foreach trunk $placed {
        lassign $trunk other_x other_low other_high
        if {abs($other_x - $x) < $trunk_pitch - 0.01 && $other_low <= $high + 1 && $other_high >= $low - 1} {
            return 0
        }
    }
    return 1
}

array unset trunk_x
set column 0
foreach net $port_columns {
    set indices [lmap item $net_rows($net) {lindex $item 0}]
    set x [expr {-0.5 - $column * $trunk_pitch}]
    incr column
    set trunk_x($net) $x
    lappend placed [list $x [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]]
}
set locals {}
foreach net [lsort [array names net_rows]] {
    if {[info exists trunk_x($net)]} continue
    if {[llength [lsort -unique $net_rows($net)]] < 2 && $net ni $ports} continue
    set indices [lmap item $net_rows($net) {lindex $item 0}]
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    lappend locals [list $net $low $high [expr {$high - $low}]]
}
foreach trunk [lsort -integer -decreasing -index 3 $locals] {
    lassign $trunk net low high
    set start [expr {$first_x($net) - 0.6}]
    set x $start
    for {set step 1} {$step < 1000 && ![clear_at $x $low $high]} {incr step} {
        set x [expr {$start + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * $trunk_pitch / 3}]
    }
    set trunk_x($net) $x
    lappend placed [list $x $low $high]
}

# Track levels
# Tracks of one side share a level where their spans, trunk included, leave
# room between them.
proc rank {net} {
    global ranks
    foreach {rank patterns} $ranks {
        foreach pattern $patterns {
            if {[string match $pattern $net]} { return $rank }
        }
    }
    return 2
}

proc pack {spans} {
    set count 0
    set level_of {}
    set shields {}
    set groups [lsort -integer -unique [lmap span $spans {rank [lindex $span 0]}]]
    set previous ""
    foreach group $groups {
        if {$previous ne "" && $previous <= 2 && $group >= 4} {
            lappend shields $count
            incr count
        }
        set members [lmap span $spans {expr {[rank [lindex $span 0]] == $group ? $span : [continue]}}]
        lassign [pack_group $members] levels group_levels
        dict for {net level} $group_levels { dict set level_of $net [expr {$count + $level}] }
        incr count $levels
        set previous $group
    }
    if {[lindex $groups 0] <= 2 && [lindex $groups end] >= 4} {
        lappend shields $count
        incr count
    }
    return [list $count $level_of $shields]
}

proc pack_group {spans} {
    set levels {}
    set level_of {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set k 0
        while {$k < [llength $levels] && [lindex $levels $k] > $left - 0.7} { incr k }
        if {$k == [llength $levels]} { lappend levels $right } else { lset levels $k $right }
        dict set level_of $net $k
    }
    return [list [llength $levels] $level_of]
}

proc stub {x from to} {
    global stub_width
    paint_box metal1 [expr {$x - $stub_width / 2}] [expr {min($from, $to - 0.2)}] \
        [expr {$x + $stub_width / 2}] [expr {max($from, $to + 0.2)}]
    paint_box via1 [expr {$x - 0.13}] [expr {$to - 0.13}] [expr {$x + 0.13}] [expr {$to + 0.13}]
}

load culvet_core
snap internal

# Bands and in-band wiring
# Tracks on metal2 run under each band for gates, the highest one over the
# gate contacts, and over it for sources and drains. Every terminal drops a
# metal1 stub to its track through a via1.
set tracks {}
set taps {}
set wells {}
set stripes {}
set y 0
set previous ""
set index 0
foreach band $floorplan {
    set band_wells [lsort -unique [lmap {block r} $band {lindex $block_well($block) 0}]]
    set band_blocks [lsort -unique [lmap {block r} $band {set block}]]
    if {$previous ne "" && $previous ne [lmap block $band_blocks {set block_well($block)}]} {
        # Bands in other wells keep their spacing from the devices and wells
        # of the band below, and may reach over its tracks. A tub keeps its
        # ring tap clear of those tracks.
        set both [concat $band_wells $previous_wells]
        if {"dnwell" in $band_wells && "dnwell" in $previous_wells} {
            set clear [expr {2 * $tub_margin - 0.2 + $dnwell_spacing}]
        } elseif {"dnwell" in $both && "nwell" in $both} {
            set clear [expr {$tub_margin + $nwell_to_dnwell + 0.3}]
        } elseif {"dnwell" in $both} {
            set clear [expr {$tub_margin + 0.2 + $tub_clearance}]
        } else {
            set clear $region_gap
        }
        set y [expr {max($y + ("dnwell" in $band_wells ? 1.0 : 0), $well_top + $clear)}]
    }
    set previous [lmap block $band_blocks {set block_well($block)}]
    set previous_wells $band_wells

    array unset reach
    foreach terminal $row_terminals($index) {
        lassign $terminal side net x
        lappend reach($side,$net) $x
    }
    foreach side {gate side} {
        set spans {}
        foreach key [array names reach $side,*] {
            set net [lindex [split $key ,] 1]
            set xs $reach($key)
            if {[info exists trunk_x($net)]} { lappend xs $trunk_x($net) }
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        lassign [pack $spans] levels($side) level_of($side) shields($side)
        set lefts [lmap item $spans {lindex $item 1}]
        set rights [lmap item $spans {lindex $item 2}]
        set shield_span($side) [list [tcl::mathfunc::min 0 {*}$lefts] [tcl::mathfunc::max 0 {*}$rights]]
    }

    set tallest 0
    set lowest 0
    set shortest 1e9
    set clearance 0
    foreach unit $row_units($index) {
        set info $unit_info([lindex $unit 0])
        set clearance [expr {max($clearance, [dict get $info clearance])}]
        set tallest [expr {max($tallest, [dict get $info top])}]
        set lowest [expr {max($lowest, [dict get $info bottom])}]
        set shortest [expr {min($shortest, [dict get $info top])}]
    }
    set tap_y [expr {$y + 0.5}]
    set gate_track_y [expr {$tap_y + 0.6}]
    set gate_y [expr {max($gate_track_y + ($levels(gate) - 1) * $track_pitch, $tap_y + $clearance)}]

    # Wide devices carry their source and drain tracks over the channel,
    # inside the span of their own contact columns.
    set over_y [expr {$gate_y + $lowest + 0.2}]
    set over_top [expr {$over_y + ($levels(side) - 1) * $track_pitch}]
    if {$over_top <= $gate_y + $shortest - 0.2} {
        set side_track_y $over_y
        set row_top [expr {$gate_y + $tallest + 0.6}]
    } else {
        set side_track_y [expr {$gate_y + $tallest + 0.5}]
        set row_top [expr {$side_track_y + ($levels(side) - 1) * $track_pitch + 0.6}]
    }
    set base(gate) $gate_track_y
    set base(side) $side_track_y

    foreach unit $row_units($index) {
        lassign $unit name origin_x
        box values [grid $origin_x] [grid $gate_y] [grid $origin_x] [grid $gate_y]
        getcell unit_$name child 0um [um [dict get $unit_info($name) gate_y]]um
    }
    foreach terminal $row_terminals($index) {
        lassign $terminal side net x from
        set level [expr {$base($side) + [dict get $level_of($side) $net] * $track_pitch}]
        stub $x [expr {$from eq "tap" ? $tap_y : $gate_y + $from}] $level
    }
    foreach key [array names reach] {
        lassign [split $key ,] side net
        set xs [lsort -real $reach($key)]
        set level [expr {$base($side) + [dict get $level_of($side) $net] * $track_pitch}]
        lappend tracks [list $net $level [lindex $xs 0] [lindex $xs end]]
    }
    foreach side {gate side} {
        foreach level $shields($side) {
            lappend tracks [list VSS [expr {$base($side) + $level * $track_pitch}] {*}$shield_span($side)]
        }
    }

    foreach tie $row_ties($index) {
        lassign $tie left right from to
        set low [expr {$from eq "tap" ? $tap_y - 0.175 : $gate_y + $from}]
        paint_box metal1 $left $low $right [expr {$gate_y + $to}]
    }

    set runs $row_runs($index)
    set previous_block ""
    foreach run $runs {
        lassign $run run_body left right - well block
        lappend taps [list $well $run_body $tap_y [expr {$left + 0.1}] [expr {$right - 0.1}] [expr {[llength $runs] == 1}]]
        if {$block eq $previous_block} { lappend stripes [list $block [expr {$left - ($stripe_gap - $slot_gap) / 2}]] }
        set previous_block $block
    }

    foreach segment $row_segments($index) {
        lassign $segment block well left right
        lappend wells [list $well [lindex $block_well($block) 1] $block $left $right [expr {$tap_y - 0.3}] [expr {$gate_y + $tallest}]]
    }
    puts [format "band %-20s y %7.2f  height %6.2f  gate tracks %2d  side tracks %2d" $band $y [expr {$row_top - $y}] $levels(gate) $levels(side)]
    set y $row_top
    set well_top [expr {$gate_y + $tallest}]
    incr index
}

# Wells
# One n-well over each p-channel row, and one deep n-well tub over each
# isolated block. The n-well stops short of the tracks over its row, which
# then couple to the substrate and not to VDD. A tub's n-well ring and deep
# n-well are tied to the block's own body, never to VDD, to keep the supply
# off the outputs.
array unset extent
set block_order {}
foreach entry $wells {
    lassign $entry well body block left right bottom top
    if {$well eq "nwell"} {
        paint_box nwell [expr {$left - 0.6}] [expr {$bottom - 0.5}] [expr {$right + 0.6}] [expr {$top + 0.5}]
    } elseif {[info exists extent($block)]} {
        lassign $extent($block) - - l b r t
        set extent($block) [list $well $body [expr {min($l, $left)}] [expr {min($b, $bottom)}] \
            [expr {max($r, $right)}] [expr {max($t, $top)}]]
    } else {
        lappend block_order $block
        set extent($block) [list $well $body $left $bottom $right $top]
    }
}
foreach block $block_order {
    lassign $extent($block) well body left bottom right top
    if {$well eq "dnwell"} {
        set dl [expr {$left - $tub_margin}]
        set db [expr {$bottom - $tub_margin}]
        set dr [expr {$right + $tub_margin}]
        set dt [expr {$top + $tub_margin}]
        paint_box dnwell $dl $db $dr $dt
        paint_box nwell [expr {$dl - 0.4}] [expr {$db - 0.4}] [expr {$dr + 0.4}] [expr {$dt + 0.4}]
        erase_box nwell [expr {$dl + 1.03}] [expr {$db + 1.03}] [expr {$dr - 1.03}] [expr {$dt - 1.03}]
        foreach stripe $stripes {
            lassign $stripe stripe_block x
            if {$stripe_block eq $block} { paint_box nwell [expr {$x - 0.45}] $db [expr {$x + 0.45}] $dt }
        }
        lappend taps [list ring $body [expr {$db + 0.3}] $dl $dr 1]
    }
}

# Taps
# A strip of substrate or well contacts under every row, and one along the
# bottom of each tub ring.
array set tap_types {
    nwell  {nsd nsc}
    ring   {nsd nsc}
    psub   {psd psc}
    dnwell {psd psc}
    hvpsub {mvpsd mvpsc}
}
set tap_strips {}
foreach tap $taps {
    lassign $tap well body tap_y left right trunked
    lassign $tap_types($well) diffusion contact
    paint_box $diffusion $left [expr {$tap_y - 0.3}] $right [expr {$tap_y + 0.3}]
    paint_box $contact [expr {$left + 0.2}] [expr {$tap_y - 0.085}] [expr {$right - 0.2}] [expr {$tap_y + 0.085}]
    paint_box locali [expr {$left + 0.1}] [expr {$tap_y - 0.15}] [expr {$right - 0.1}] [expr {$tap_y + 0.15}]
    paint_box viali [expr {$left + 0.2}] [expr {$tap_y - 0.085}] [expr {$right - 0.2}] [expr {$tap_y + 0.085}]
    paint_box metal1 [expr {$left + 0.15}] [expr {$tap_y - 0.175}] [expr {$right - 0.15}] [expr {$tap_y + 0.175}]
    if {$trunked} { lappend tap_strips [list $body $tap_y [expr {$left + 0.15}] [expr {$right - 0.15}]] }
}

# Metal2 tracks and trunk contacts
proc via_stack {x y from} {
    if {$from eq "metal1"} {
        paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    }
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

array unset span
foreach track $tracks {
    lassign $track net level left right
    if {[info exists trunk_x($net)]} {
        set left [expr {min($left, $trunk_x($net))}]
        set right [expr {max($right, $trunk_x($net))}]
        via_stack $trunk_x($net) $level metal2
        lappend span($net) $level
    }
    paint_box metal2 [expr {$left - 0.2}] [expr {$level - $track_width / 2}] [expr {$right + 0.2}] [expr {$level + $track_width / 2}]
}
foreach strip $tap_strips {
    lassign $strip net tap_y left right
    set x $trunk_x($net)
    paint_box metal1 [expr {min($left, $x - 0.2)}] [expr {$tap_y - 0.175}] [expr {max($right, $x + 0.2)}] [expr {$tap_y + 0.175}]
    via_stack $x $tap_y metal1
    lappend span($net) $tap_y
}
foreach net [array names trunk_x] {
    set low [tcl::mathfunc::min {*}$span($net)]
    set high [expr {max([tcl::mathfunc::max {*}$span($net)], $low + 0.5)}]
    set x $trunk_x($net)
    paint_box metal3 [expr {$x - $trunk_width / 2}] [expr {$low - 0.3}] [expr {$x + $trunk_width / 2}] [expr {$high + 0.3}]
    set trunk_top($net) [expr {$high + 0.3}]
}

# Ports
set index 0
foreach net $ports {
    incr index
    set x $trunk_x($net)
    box values [grid [expr {$x - $trunk_width / 2}]] [grid [expr {$trunk_top($net) - 0.6}]] \
        [grid [expr {$x + $trunk_width / 2}]] [grid $trunk_top($net)]
    label $net c metal3
    port make $index
}

# Size report
select top cell
lassign [box values] left bottom right top
set core_width [expr {($right - $left) * 0.005}]
set core_height [expr {($top - $bottom) * 0.005}]
foreach {unit generator w l} $unit_types { set unit_area($unit) [expr {$w * $l}] }
set gate_area 0
set dummy_area 0
foreach band $floorplan {
    foreach {block r} $band {
        foreach slot $block_rows($block,$r) {
            if {[lindex $slot 5] eq "dummy"} {
                set dummy_area [expr {$dummy_area + $unit_area([lindex $slot 0])}]
            } else {
                set gate_area [expr {$gate_area + $unit_area([lindex $slot 0])}]
            }
        }
    }
}
puts [format "Bounding box %.2f by %.2f um, %.0f um2" $core_width $core_height [expr {$core_width * $core_height}]]
puts [format "Gate area %.0f um2, dummies %.0f um2" $gate_area $dummy_area]

save culvet_core
gds write ../gds/culvet_core.gds
quit -noprompt
