# Drawn core

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set stop [expr {[info exists env(LAYOUT_STEP)] ? $env(LAYOUT_STEP) : 3}]
file mkdir $out
units microns
snap internal
drc off
crashbackups stop

proc say {text} {
    puts "layout: $text"
    flush stdout
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Label a port on metal
proc pin {layer x1 y1 x2 y2 name} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Generate a kit device and return its cell name
proc generate {gencell args} {
    global scratch
    load scratch -silent
    box values 0 0 0 0
    incr scratch
    magic::gencell sg13g2::$gencell d$scratch {*}$args
    set cell [instance list celldef d$scratch]
    select cell d$scratch
    delete
    return $cell
}

# Place a cell with its origin at x y
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}

# Read the contact columns and gate pads of a generated MOS
proc terminals {cell} {
    global out
    cellname filepath $cell $out
    writeall force $cell
    set text [read [set file [open $out/$cell.mag]]]
    close $file
    set layer ""
    set strips {}
    set pads {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ni {via1 polycont} || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set x1 [expr {$x1 * 0.005}]; set x2 [expr {$x2 * 0.005}]
        set y1 [expr {$y1 * 0.005}]; set y2 [expr {$y2 * 0.005}]
        if {$layer eq "via1"} {
            lappend strips [list $x1 $x2 $y1 $y2]
        } else {
            lappend pads [list $x1 $y1 $x2 $y2]
        }
    }
    # Merge the abutting pieces of each contact column
    set xs {}
    set ylo -1e9; set yhi 1e9
    set last -1e9
    foreach strip [lsort -real -index 0 $strips] {
        lassign $strip x1 x2 y1 y2
        set ylo [expr {max($ylo, $y1)}]; set yhi [expr {min($yhi, $y2)}]
        if {$x1 > $last + 0.001} {
            if {[info exists left]} {lappend xs [expr {($left + $last) / 2}]}
            set left $x1
        }
        set last [expr {max($last, $x2)}]
    }
    lappend xs [expr {($left + $last) / 2}]
    set padlo 1e9; set padhi -1e9; set padx1 1e9; set padx2 -1e9
    foreach pad $pads {
        lassign $pad x1 y1 x2 y2
        if {$y1 < 0} continue
        set padlo [expr {min($padlo, $y1)}]; set padhi [expr {max($padhi, $y2)}]
        set padx1 [expr {min($padx1, $x1)}]; set padx2 [expr {max($padx2, $x2)}]
    }
    return [list $xs $ylo $yhi $padx1 $padlo $padx2 $padhi]
}

# Place a MOS and strap it on metal3
# Drains are the even contact columns, strapped across their middle. Sources are
# the odd ones, carried below the device on metal2 and strapped there, so that
# narrow devices fit. The gate bar sits above the pads, clear of the columns.
proc mos {parent gencell x y args} {
    set cell [generate $gencell {*}$args topc 1 botc 0 conn_gates 1 viagate 0]
    lassign [terminals $cell] xs ylo yhi padx1 padlo padx2 padhi
    load $parent -silent
    place $cell $x $y
    set dy [expr {$y + ($ylo + $yhi) / 2}]
    set sy [expr {$y + $ylo - 0.5}]
    set i 0
    foreach cx $xs {
        set cx [expr {$x + $cx}]
        if {$i % 2} {
            rect m2 [expr {$cx - 0.1}] [expr {$sy - 0.15}] [expr {$cx + 0.1}] [expr {$y + $ylo + 0.05}]
            rect via2 [expr {$cx - 0.1}] [expr {$sy - 0.15}] [expr {$cx + 0.1}] [expr {$sy + 0.15}]
        } else {
            rect via2 [expr {$cx - 0.1}] [expr {$dy - 0.15}] [expr {$cx + 0.1}] [expr {$dy + 0.15}]
        }
        incr i
    }
    set left [expr {$x + [lindex $xs 0] - 0.1}]
    set right [expr {$x + [lindex $xs end] + 0.1}]
    set sleft [expr {$x + [lindex $xs 1] - 0.1}]
    set sright [expr {$x + [lindex $xs [expr {[llength $xs] % 2 ? "end-1" : "end"}]] + 0.1}]
    set right [expr {max($right, $left + 0.6)}]
    set sright [expr {max($sright, $sleft + 0.6)}]
    rect m3 $left [expr {$dy - 0.15}] $right [expr {$dy + 0.15}]
    rect m3 $sleft [expr {$sy - 0.15}] $sright [expr {$sy + 0.15}]
    set gy1 [expr {$y + $padhi + 0.25}]; set gy2 [expr {$y + $padhi + 0.55}]
    set gr [expr {$x + $padx2}]
    set gx [expr {$gr - 0.9}]
    rect m1 [expr {$gr - 0.35}] [expr {$y + $padlo}] $gr [expr {$gy2 + 0.05}]
    rect via1 [expr {$gr - 0.3}] $gy1 $gr $gy2
    rect m2 [expr {$gx - 0.05}] $gy1 $gr $gy2
    rect via2 $gx $gy1 [expr {$gx + 0.2}] $gy2
    set gy [expr {($gy1 + $gy2) / 2}]
    return [dict create drain [list $left $dy $right] source [list $sleft $sy $sright] \
        gate [list [expr {$gx + 0.1}] $gy] gy1 $gy1 gy2 $gy2 gx $gx \
        bottom [expr {$sy - 0.3}] top [expr {$gy2}]]
}

# Stack vias between metal3 and metal6 at one point
proc stack {x y} {
    foreach via {via3 via4 via5} {
        set half [expr {$via eq "via5" ? 1.0 : 0.5}]
        rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

set scratch 0
load scratch -silent

# Draw the capacitor array with the bank switches
say "step 1: capacitor array"
load cap_array -silent

set unit 26.17
set pitch_x 30.37
set pitch_y 37.37
set channel 10.0
set x0 40.0

# Generate the unit cells
# The floating pair and the floor are split in two cells each, width kept at the
# bank's unit so that the array stays regular.
set cell_bank [generate cap_cmim w $unit l $unit]
set cell_float [generate cap_cmim w $unit l [format %.2f [expr {0.95e-12 / 1.5e-15 / $unit}]]]
set cell_floor [generate cap_cmim w $unit l [format %.2f [expr {0.75e-12 / 1.5e-15 / $unit}]]]
load cap_array -silent

# Rows from the bottom, four units a row, P column then N column
set rows {
    {b3 b0 - b3}
    {b3 b2 b2 b3}
    {b1 c c b1}
    {b3 b2 b2 b3}
    {f b3 b3 f}
}

# Left bus lines on metal3
set buses {XP0 XN0 XP1 XN1 XP2 XN2 XP3 XN3 VSS OUTP OUTN}
set bus_x {}
set i 0
foreach net $buses {
    dict set bus_x $net [expr {4.0 + $i * 3.0}]
    incr i
}
set top_y [expr {[llength $rows] * $pitch_y + 7.0}]
set bus_bottom -56.0
foreach net $buses {
    set bx [dict get $bus_x $net]
    rect m3 [expr {$bx - 0.6}] $bus_bottom [expr {$bx + 0.6}] $top_y
    if {[string match X* $net]} {
        box values [expr {$bx - 0.6}] [expr {$top_y - 1}] [expr {$bx + 0.6}] $top_y
        label $net FreeSans 0.5 0 0 0 c m3
    }
}

# Place the cells and tie each bottom plate to its track
set placed 0
set r 0
foreach row $rows {
    set yb [expr {$r * $pitch_y + $channel}]
    set tracks {}
    set u 0
    foreach kind $row {
        foreach side {P N} {
            if {$kind eq "-"} continue
            set c [expr {2 * $u + ($side eq "N")}]
            set cx [expr {$x0 + $c * $pitch_x + $unit / 2 + 0.6}]
            set cy [expr {$yb + $unit / 2 + 0.6}]
            switch -glob $kind {
                b* {
                    set cell $cell_bank
                    set bottom X$side[string index $kind 1]
                }
                c {
                    set cell $cell_float
                    set bottom [expr {$side eq "P" ? "OUTN" : "OUTP"}]
                }
                f {
                    set cell $cell_floor
                    set bottom VSS
                }
            }
            place $cell $cx $cy
            incr placed
            if {$cell eq $cell_bank} {
                set edge [expr {$cy - $unit / 2 - 0.6}]
            } elseif {$cell eq $cell_float} {
                set edge [expr {$cy - 0.95e-12 / 1.5e-15 / $unit / 2 - 0.6}]
            } else {
                set edge [expr {$cy - 0.75e-12 / 1.5e-15 / $unit / 2 - 0.6}]
            }
            if {![dict exists $tracks $bottom]} {
                dict set tracks $bottom [dict size $tracks]
            }
            set ty [expr {$yb - 2.0 - 2.0 * [dict get $tracks $bottom]}]
            set tx [expr {$cx + ($side eq "P" ? -6.0 : 6.0)}]
            rect m5 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$edge + 0.1}]
            rect via4 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
            set bx [dict get $bus_x $bottom]
            rect m4 [expr {$bx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
            rect via3 [expr {$bx - 0.5}] [expr {$ty - 0.5}] [expr {$bx + 0.5}] [expr {$ty + 0.5}]
        }
        incr u
    }
    incr r
}
say "step 1: $placed capacitor cells placed"

# Join the top plates by metal6 combs
# Each column's strap runs between the cells only, over its own plates in the
# subcells, so OUTP reaches the bus above the array and OUTN the one below.
set columns 8
set array_top [expr {[llength $rows] * $pitch_y}]
for {set c 0} {$c < $columns} {incr c} {
    set cx [expr {$x0 + $c * $pitch_x + $unit / 2 + 0.6}]
    if {$c % 2 == 0} {
        rect m6 [expr {$cx - 4}] [expr {$channel + 2}] [expr {$cx + 4}] [expr {$array_top + 7}]
    } else {
        rect m6 [expr {$cx - 4}] -4 [expr {$cx + 4}] [expr {$array_top - $pitch_y + $channel + $unit - 2}]
    }
}
set right [expr {$x0 + ($columns - 1) * $pitch_x + $unit + 1.2}]
set px [dict get $bus_x OUTP]
set nx [dict get $bus_x OUTN]
rect m6 [expr {$px - 2}] [expr {$array_top + 3}] $right [expr {$array_top + 7}]
stack $px [expr {$array_top + 5}]
rect m6 [expr {$nx - 2}] -4 $right 0
stack $nx -2

# Place the bank switches below the array
# One NMOS a bit and a side, 3 um a unit, its fingers scaled with the bit's units.
set sx [expr {[dict get $bus_x OUTN] + 8}]
set sy -12.0
foreach bit {0 1 2 3} {
    set fingers [expr {1 << $bit}]
    foreach side {P N} {
        set t [mos cap_array sg13_lv_nmos $sx $sy w 3 l 0.13 nf $fingers]
        lassign [dict get $t drain] dl dy dr
        lassign [dict get $t source] sl ssy sr
        lassign [dict get $t gate] gx gy
        set bx [dict get $bus_x X$side$bit]
        set vx [dict get $bus_x VSS]
        rect via3 [expr {$dl}] [expr {$dy - 0.15}] [expr {$dl + 0.3}] [expr {$dy + 0.15}]
        rect m4 [expr {$bx - 0.5}] [expr {$dy - 0.15}] [expr {$dl + 0.3}] [expr {$dy + 0.15}]
        rect via3 [expr {$bx - 0.5}] [expr {$dy - 0.15}] [expr {$bx + 0.5}] [expr {$dy + 0.15}]
        rect via3 [expr {$sl}] [expr {$ssy - 0.15}] [expr {$sl + 0.3}] [expr {$ssy + 0.15}]
        rect m4 [expr {$vx - 0.5}] [expr {$ssy - 0.15}] [expr {$sl + 0.3}] [expr {$ssy + 0.15}]
        rect via3 [expr {$vx - 0.5}] [expr {$ssy - 0.15}] [expr {$vx + 0.5}] [expr {$ssy + 0.15}]
        set gate_x($side$bit) [list $gx $gy]
        set sy [expr {$sy - 5.0}]
    }
}

# Run the gate lines B0 to B3 beside the switches on metal3
foreach bit {0 1 2 3} {
    lassign $gate_x(P$bit) gxp gyp
    lassign $gate_x(N$bit) gxn gyn
    set lx [expr {$sx - 3.0}]
    rect m3 [expr {$lx - 0.15}] [expr {$gyp - 0.15}] [expr {$gxp + 0.1}] [expr {$gyp + 0.15}]
    rect m3 [expr {$lx - 0.15}] [expr {$gyn - 0.15}] [expr {$gxn + 0.1}] [expr {$gyn + 0.15}]
    pin m3 [expr {$lx - 0.15}] [expr {$gyn - 0.15}] [expr {$lx + 0.15}] [expr {$gyp + 0.15}] B$bit
}

# Tie the substrate beside the switches to VSS
set tx [expr {$sx - 5.5}]
set vx [dict get $bus_x VSS]
rect ptap [expr {$tx - 0.5}] [expr {$sy + 2}] [expr {$tx + 0.5}] -8
rect ptapc [expr {$tx - 0.25}] [expr {$sy + 2.25}] [expr {$tx + 0.25}] -8.25
rect via1 [expr {$tx - 0.25}] [expr {$sy + 2.25}] [expr {$tx + 0.25}] [expr {$sy + 2.75}]
rect via2 [expr {$tx - 0.25}] [expr {$sy + 2.25}] [expr {$tx + 0.25}] [expr {$sy + 2.75}]
rect via3 [expr {$tx - 0.25}] [expr {$sy + 2.25}] [expr {$tx + 0.25}] [expr {$sy + 2.75}]
rect m4 [expr {$vx - 0.5}] [expr {$sy + 2.0}] [expr {$tx + 0.25}] [expr {$sy + 3.0}]
rect via3 [expr {$vx - 0.5}] [expr {$sy + 2.0}] [expr {$vx + 0.5}] [expr {$sy + 3.0}]

# Label the ports
pin m6 [expr {$right - 4}] [expr {$array_top + 3}] $right [expr {$array_top + 7}] OUTP
pin m6 [expr {$right - 4}] -4 $right 0 OUTN
set vx [dict get $bus_x VSS]
pin m3 [expr {$vx - 0.6}] $bus_bottom [expr {$vx + 0.6}] [expr {$bus_bottom + 2}] VSS

select top cell
say "step 1: cap_array [box width] x [box height] um"
cellname filepath cap_array $out
writeall force cap_array
gds write $out/cap_array.gds
if {$stop < 2} {
    quit -noprompt
}

# Row router
# Each terminal is a point on metal3 with a side, up or down. A metal4 stub
# runs from it to its net's metal5 track in the channel on that side, and every
# track runs left to its net's metal4 bus line. Up stubs take the lower tracks
# and down stubs the upper ones, a net used both ways getting one of each, so
# that stubs from the two rows of a channel never meet.
proc terminal {net x y side} {
    global terminals
    lappend terminals [list $net $x $y $side]
}

# Climb from metal1 to a metal3 terminal
proc climb {x y net side} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
    rect via2 [expr {$x + 0.45}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
    rect m3 [expr {$x + 0.45}] [expr {$y - 0.15}] [expr {$x + 1.35}] [expr {$y + 0.15}]
    terminal $net [expr {$x + 1.2}] $y $side
}

# Place one row of devices and record its terminals
# A device is {gencell w l nf drain gate source}; w is one finger's width.
proc row {cell y devices tap} {
    global x_devices
    set x $x_devices
    set bottom 1e9; set top -1e9
    foreach device $devices {
        lassign $device gencell w l nf drain gate source
        set half [expr {$nf * ($l + 0.38) / 2 + 0.6}]
        set x [expr {$x + $half}]
        set t [mos $cell $gencell $x $y w $w l $l nf $nf]
        lassign [dict get $t drain] dl dy dr
        lassign [dict get $t source] sl sy sr
        terminal $drain [expr {$dl + 0.15}] $dy up
        terminal $source [expr {$sr - 0.15}] $sy down
        set gx [dict get $t gx]
        rect m3 [expr {$gx - 0.6}] [dict get $t gy1] [expr {$gx + 0.2}] [dict get $t gy2]
        rect m3 [expr {$gx - 0.6}] [expr {[dict get $t gy1] - 0.05}] [expr {$gx - 0.3}] [expr {[dict get $t gy2] + 0.05}]
        terminal $gate [expr {$gx - 0.45}] [expr {([dict get $t gy1] + [dict get $t gy2]) / 2}] up
        set bottom [expr {min($bottom, [dict get $t bottom])}]
        set top [expr {max($top, [dict get $t top])}]
        set x [expr {$x + $half + 1.2}]
    }

    # Tie the body along the row's bottom edge
    set ty [expr {$bottom - 1.2}]
    if {$tap eq "VSS"} {
        rect ptap [expr {$x_devices - 0.5}] [expr {$ty - 0.4}] $x [expr {$ty + 0.4}]
        rect ptapc [expr {$x_devices - 0.3}] [expr {$ty - 0.2}] [expr {$x - 0.2}] [expr {$ty + 0.2}]
    } else {
        rect ntap [expr {$x_devices - 0.5}] [expr {$ty - 0.4}] $x [expr {$ty + 0.4}]
        rect ntapc [expr {$x_devices - 0.3}] [expr {$ty - 0.2}] [expr {$x - 0.2}] [expr {$ty + 0.2}]
        rect nwell [expr {$x_devices - 1.5}] [expr {$ty - 1.4}] [expr {$x + 1.0}] [expr {$top + 1.0}]
    }
    climb $x_devices $ty $tap down
    return [list [expr {$ty - 0.6}] $top $x]
}

# Draw the channels between rows
proc channels {edges bus_x} {
    global terminals
    set result {}
    for {set c 0} {$c < [llength $edges] - 1} {incr c} {
        set low [lindex $edges $c 1]
        set high [lindex $edges [expr {$c + 1}] 0]
        set ups {}; set downs {}
        foreach t $terminals {
            lassign $t net x y side
            if {$side eq "up" && $y < $low + 0.5 && $y > [lindex $edges $c 0]} {lappend ups $t}
            if {$side eq "down" && $y > $high - 0.5 && $y < [lindex $edges [expr {$c + 1}] 1]} {lappend downs $t}
        }
        set order {}
        foreach net [lsort -unique [lmap t $ups {lindex $t 0}]] {lappend order $net/up}
        foreach net [lsort -unique [lmap t $downs {lindex $t 0}]] {lappend order $net/down}
        set k 0
        foreach key $order {
            set track($key) [expr {$low + 1.2 + 1.4 * $k}]
            incr k
        }
        if {$high < $low + 1.2 + 1.4 * $k} {
            error "channel $c holds $k tracks in [expr {$high - $low}] um"
        }
        foreach t [concat $ups $downs] {
            lassign $t net x y side
            set key $net/$side
            set ty $track($key)
            rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            rect m4 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
            rect via4 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
            if {![info exists reach($key)] || $x > $reach($key)} {set reach($key) $x}
        }
        foreach key $order {
            set bx [dict get $bus_x [lindex [split $key /] 0]]
            set ty $track($key)
            rect m5 [expr {$bx - 0.3}] [expr {$ty - 0.3}] [expr {$reach($key) + 0.3}] [expr {$ty + 0.3}]
            rect via4 [expr {$bx - 0.3}] [expr {$ty - 0.3}] [expr {$bx + 0.3}] [expr {$ty + 0.3}]
        }
        array unset track
        array unset reach
        lappend result [list $c $order]
    }
    return $result
}

# Draw the gm cell with its common-mode amplifier
say "step 2: gm cell"
load gm_cell -silent
set terminals {}
set nets {VSS IBIAS VPB S1 S2 SA SB INP INN DN DP VCM CMC OUTP OUTN VNC VPC YN YP VDD}
set bus_x {}
set i 0
foreach net $nets {
    dict set bus_x $net [expr {1.0 + 1.6 * $i}]
    incr i
}
set x_devices [expr {1.0 + 1.6 * [llength $nets] + 3.0}]

# Rows from the bottom
# Tails and bias, input pair with dummies and the CMFB sense pairs, NMOS
# cascodes, PMOS cascodes, PMOS loads. Dummies repeat their neighbour with
# every terminal on the rail.
set rows {
    VSS {
        {sg13_lv_nmos 2 2 2 VSS VSS VSS}
        {sg13_lv_nmos 2 2 1 VPB IBIAS VSS}
        {sg13_lv_nmos 2 2 8 S1 IBIAS VSS}
        {sg13_lv_nmos 2 2 8 S2 IBIAS VSS}
        {sg13_lv_nmos 2 2 2 SA IBIAS VSS}
        {sg13_lv_nmos 2 2 2 SB IBIAS VSS}
        {sg13_lv_nmos 2 2 2 VSS VSS VSS}
    }
    VSS {
        {sg13_lv_nmos 5.7 2 1 VSS VSS VSS}
        {sg13_lv_nmos 5.7 2 1 DN INP S1}
        {sg13_lv_nmos 5.7 2 1 DP INN S2}
        {sg13_lv_nmos 5.7 2 1 VSS VSS VSS}
        {sg13_lv_nmos 1 4 1 VDD OUTP SA}
        {sg13_lv_nmos 1 4 1 CMC VCM SA}
        {sg13_lv_nmos 1 4 1 CMC VCM SB}
        {sg13_lv_nmos 1 4 1 VDD OUTN SB}
    }
    VSS {
        {sg13_lv_nmos 4 0.5 4 OUTN VNC DN}
        {sg13_lv_nmos 4 0.5 4 OUTP VNC DP}
    }
    VDD {
        {sg13_lv_pmos 8 0.5 4 OUTN VPC YN}
        {sg13_lv_pmos 8 0.5 4 OUTP VPC YP}
    }
    VDD {
        {sg13_lv_pmos 8 4 1 VPB VPB VDD}
        {sg13_lv_pmos 8 4 5 YN VPB VDD}
        {sg13_lv_pmos 8 4 2 YN CMC VDD}
        {sg13_lv_pmos 8 4 2 YP CMC VDD}
        {sg13_lv_pmos 8 4 5 YP VPB VDD}
        {sg13_lv_pmos 7.5 4 2 CMC CMC VDD}
    }
}
set edges {{-100 0}}
set y 0
set width 0
foreach {tap devices} $rows {
    set height 0
    foreach device $devices {
        set height [expr {max($height, [lindex $device 1])}]
    }
    set y [expr {$y + 26.0 + $height / 2}]
    set edge [row gm_cell $y $devices $tap]
    lappend edges $edge
    set y [expr {[lindex $edge 1]}]
    set width [expr {max($width, [lindex $edge 2])}]
    say "step 2: row of [llength $devices] devices placed"
}
lappend edges [list [expr {$y + 20.0}] [expr {$y + 100}]]

# Place the degeneration resistor right of the rows
# Magic extracts its own snake rsil with both ends on one node, so the 912 um
# are 24 straight segments of 38 um joined in series by Metal2 jumpers. The two
# ends sit at the bottom, level with the input pair.
set segment [generate rsil w 1.0 l 38 bar 0 guard 0]
load gm_cell -silent
set pair [lindex $edges 2]
set rx [expr {$width + 6.0}]
set ry [expr {[lindex $pair 0] + 21.0}]
set rpitch 2.5
for {set i 0} {$i < 24} {incr i} {
    place $segment [expr {$rx + $i * $rpitch}] $ry
}
for {set i 0} {$i < 23} {incr i} {
    set py [expr {$ry + ($i % 2 ? -19.2 : 19.2)}]
    set px [expr {$rx + $i * $rpitch}]
    rect m2 [expr {$px - 0.43}] [expr {$py - 0.1}] [expr {$px + $rpitch + 0.43}] [expr {$py + 0.1}]
}
foreach {i net} {0 S1 23 S2} {
    set px [expr {$rx + $i * $rpitch}]
    set py [expr {$ry - 19.2}]
    rect via2 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
    rect m3 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.75}] [expr {$py + 0.15}]
    terminal $net [expr {$px + 0.6}] $py down
}
set width [expr {$rx + 24 * $rpitch}]
say "step 2: rsil of 24 segments of 38 um placed"

# Wire the channels and the bus lines
foreach channel [channels $edges $bus_x] {
    say "step 2: channel [lindex $channel 0] holds [llength [lindex $channel 1]] tracks"
}
set top_y [lindex $edges end 0]
foreach net $nets {
    set bx [dict get $bus_x $net]
    rect m4 [expr {$bx - 0.3}] 0 [expr {$bx + 0.3}] $top_y
    box values [expr {$bx - 0.3}] 0 [expr {$bx + 0.3}] 1
    label $net FreeSans 0.5 0 0 0 c m4
    if {$net in {INP INN OUTP OUTN CMC IBIAS VPC VNC VCM VDD VSS}} {
        port make
    }
}

select top cell
say "step 2: gm_cell [box width] x [box height] um"
cellname filepath gm_cell $out
writeall force gm_cell
gds write $out/gm_cell.gds
if {$stop < 3} {
    quit -noprompt
}

# Assemble the integrator
# The gm cell sits below the array. OUTP, OUTN and VSS jog from the array's
# metal3 bus lines to the gm cell's metal4 bus lines, each at its own height,
# so that no jog crosses a line of another net.
say "step 3: integrator"
load integrator -silent
set gm_top [lindex $edges end 0]
set gm_y [expr {-56.0 - 16.0 - $gm_top}]
place cap_array 0 0
place gm_cell 0 $gm_y
set gm_bus $bus_x
set array_bus {VSS 28.0 OUTP 31.0 OUTN 34.0}
set jog 0
foreach net {VSS OUTP OUTN} {
    set ax [dict get $array_bus $net]
    set gx [dict get $gm_bus $net]
    set jy [expr {-58.0 - 3.0 * $jog}]
    rect m3 [expr {$ax - 0.6}] $jy [expr {$ax + 0.6}] -55.0
    rect m3 [expr {$gx - 0.3}] [expr {$jy - 0.3}] [expr {$ax + 0.6}] [expr {$jy + 0.3}]
    rect m4 [expr {$gx - 0.3}] [expr {$gm_y + $gm_top - 1.0}] [expr {$gx + 0.3}] [expr {$jy + 0.3}]
    rect via3 [expr {$gx - 0.3}] [expr {$jy - 0.3}] [expr {$gx + 0.3}] [expr {$jy + 0.3}]
    incr jog
}

# Label the ports on the subcells' metal
foreach net {INP INN CMC IBIAS VPC VNC VCM VDD VSS OUTP OUTN} {
    set gx [dict get $gm_bus $net]
    pin m4 [expr {$gx - 0.3}] $gm_y [expr {$gx + 0.3}] [expr {$gm_y + 1.0}] $net
}
foreach bit {0 1 2 3} {
    lassign $gate_x(P$bit) gxp gyp
    set lx [expr {$sx - 3.0}]
    pin m3 [expr {$lx - 0.15}] [expr {$gyp - 0.15}] [expr {$lx + 0.15}] [expr {$gyp + 0.15}] B$bit
}

select top cell
say "step 3: integrator [box width] x [box height] um"
cellname filepath integrator $out
writeall force integrator
gds write $out/integrator.gds

# Place the three integrators side by side in one orientation
# Master node 1, master node 2, then the first slave. Their ports are not
# joined yet.
say "step 3: core"
load core -silent
set pitch [expr {[box width] + 20.0}]
set i 0
foreach name {master1 master2 slave} {
    place integrator [expr {$i * $pitch}] 0
    incr i
}
say "step 3: master1, master2 and slave placed at a pitch of $pitch um"
select top cell
say "step 3: core [box width] x [box height] um"
cellname filepath core $out
writeall force core
gds write $out/core.gds

# Write every cell, the generated ones included
foreach cell [cellname list allcells] {
    if {![string match (* $cell]} {
        cellname filepath $cell $out
    }
}
writeall force
say "done"
quit -noprompt

