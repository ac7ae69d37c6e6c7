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
    global gate_lift
    set cell [generate $gencell {*}$args topc 1 botc 0 conn_gates 1 viagate 0]
    lassign [terminals $cell] xs ylo yhi padx1 padlo padx2 padhi
    load $parent -silent
    place $cell $x $y
    set dy [expr {$y + ($ylo + $yhi) / 2}]
    set sy [expr {$y + $ylo - 0.5}]
    set i 0
    foreach cx $xs {
        set cx [expr {$x + $cx}]
        # Widen the metal1 of a narrow device's columns to the minimum area
        if {$yhi - $ylo < 0.4} {
            rect m1 [expr {$cx - 0.15}] [expr {$y + $ylo - 0.35}] [expr {$cx + 0.15}] [expr {$y + $yhi}]
        }
        if {$yhi - $ylo < 0.75 && $i % 2 == 0} {
            rect m2 [expr {$cx - 0.1}] [expr {$dy - 0.4}] [expr {$cx + 0.1}] [expr {$dy + 0.4}]
        }
        if {$i % 2} {
            rect m2 [expr {$cx - 0.1}] [expr {$sy - 0.25}] [expr {$cx + 0.1}] [expr {$y + $ylo + 0.05}]
            rect via2 [expr {$cx - 0.1}] [expr {$sy - 0.15}] [expr {$cx + 0.1}] [expr {$sy + 0.15}]
        } else {
            rect via2 [expr {$cx - 0.1}] [expr {$dy - 0.15}] [expr {$cx + 0.1}] [expr {$dy + 0.15}]
        }
        incr i
    }
    set left [expr {$x + [lindex $xs 0] - 0.1}]
    set right [expr {$x + [lindex $xs [expr {[llength $xs] % 2 ? "end" : "end-1"}]] + 0.1}]
    set sleft [expr {$x + [lindex $xs 1] - 0.1}]
    set sright [expr {$x + [lindex $xs [expr {[llength $xs] % 2 ? "end-1" : "end"}]] + 0.1}]
    set right [expr {max($right, $left + 0.6)}]
    set sright [expr {max($sright, $sleft + 0.6)}]
    rect m3 $left [expr {$dy - 0.15}] $right [expr {$dy + 0.15}]
    rect m3 $sleft [expr {$sy - 0.15}] $sright [expr {$sy + 0.15}]
    set gy1 [expr {$y + $padhi + 0.25 + $gate_lift}]; set gy2 [expr {$y + $padhi + 0.55 + $gate_lift}]
    set gr [expr {$x + $padx2}]
    set gx [expr {$gr - 0.9}]
    rect m1 [expr {$gr - 0.35}] [expr {$y + $padlo}] $gr [expr {$gy2 + 0.05}]
    rect via1 [expr {$gr - 0.3}] $gy1 $gr $gy2

    # Take the gate right of the pad in rows, clear of the drain's column
    if {$gate_lift > 0} {
        set gx [expr {$gr + 0.3}]
        rect m2 [expr {$gr - 0.35}] $gy1 [expr {$gr + 0.55}] $gy2
        rect via2 $gx $gy1 [expr {$gx + 0.2}] $gy2
        rect m3 [expr {$gx - 0.05}] [expr {$gy1 - 0.05}] [expr {$gx + 0.55}] [expr {$gy2 + 0.05}]
    } else {
        rect m2 [expr {$gx - 0.05}] $gy1 $gr $gy2
        rect via2 $gx $gy1 [expr {$gx + 0.2}] $gy2
    }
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

# Read the instances of one circuit file
# Sizes come from circuits/, so that a size change there needs no edit here.
proc circuit {name} {
    global circuit_cache circuits
    if {[info exists circuit_cache($name)]} {
        return $circuit_cache($name)
    }
    set file [open $circuits/$name.sp]
    set text [read $file]
    close $file
    set result {}
    foreach line [split $text "\n"] {
        regsub {\s+[;$](\s.*)?$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set nets {}
        set params {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        dict set result [lindex $words 0] [list $nets $model $params]
    }
    set circuit_cache($name) $result
    return $result
}

# Evaluate a size in um, scale 1
proc microns {text} {
    set text [string trim $text "{}"]
    regsub -all {\mscale\M} $text 1 text
    regsub -all {([0-9.]+)u\M} $text {\1} text
    regsub -all {([0-9.]+)f\M} $text {(\1e-15)} text
    regsub -all {([0-9.]+)p\M} $text {(\1e-12)} text
    return [expr "double($text)"]
}

# Look up one instance: nets, model, finger width, length and fingers
proc device {name instance} {
    lassign [dict get [circuit $name] $instance] nets model params
    set fingers 1
    if {[dict exists $params ng]} {
        set fingers [dict get $params ng]
    }
    set w [microns [dict get $params w]]
    set l [microns [dict get $params l]]
    return [list $nets $model [format %.3f [expr {$w / $fingers}]] $l $fingers]
}

# Read a parameter of a subcircuit line or an instance in farads
proc farads {name pattern key} {
    global circuits
    set file [open $circuits/$name.sp]
    set text [read $file]
    close $file
    foreach line [split $text "\n"] {
        if {[regexp -nocase $pattern $line] && [regexp -nocase "\\m$key=(\\S+)" $line -> value]} {
            return [microns $value]
        }
    }
    error "no $key in $name"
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

# Rename a net of a circuit to the block's name
proc rename {net} {
    global renames
    if {[dict exists $renames $net]} {
        return [dict get $renames $net]
    }
    return $net
}

# Nets of one row entry
proc entry_nets {entry tap} {
    lassign $entry kind name instance
    switch $kind {
        mos {
            lassign [device $name $instance] nets
            return [lmap net [lrange $nets 0 2] {rename $net}]
        }
        dummy {
            return [list $tap]
        }
        res - cap {
            lassign [dict get [circuit $name] $instance] nets
            return [lmap net [lrange $nets 0 1] {rename $net}]
        }
        floor {
            return [list [lindex $entry 1] VSS]
        }
        plate {
            return [list [lindex $entry 1]]
        }
    }
}

# Height of one row entry
proc entry_height {entry} {
    global segment_max
    lassign $entry kind name instance
    switch $kind {
        mos - dummy {
            return [expr {[lindex [device $name $instance] 2] / [parts $entry]}]
        }
        res {
            lassign [dict get [circuit $name] $instance] nets model params
            set l [microns [dict get $params l]]
            return [expr {$l / [segments $l] + ([lindex $entry 3] eq "interleaved" ? 3.5 : 1.0)}]
        }
        cap {
            lassign [dict get [circuit $name] $instance] nets model params
            set l [microns [dict get $params l]]
            return [expr {$l / ceil($l / 30.0) + 8.0}]
        }
        floor {
            return [expr {[lindex $entry 3] + 8.0}]
        }
        plate {
            return [expr {[lindex $entry 3] + 2.0}]
        }
    }
}

# Parts that a row entry splits its device into, its fourth word
proc parts {entry} {
    set count [lindex $entry 3]
    return [expr {$count eq "" ? 1 : $count}]
}

# Segments of a resistor, an even count so both ends sit at the bottom
proc segments {l} {
    global segment_max
    return [expr {2 * int(ceil($l / $segment_max / 2.0))}]
}

# Place a straight rsil in segments joined by metal2 jumpers
# Magic extracts its own snake rsil with both ends on one node, so the
# resistor is straight segments in series. An interleaved resistor puts the
# half from its plus end on the even places and the half from its minus end on
# the odd places, so that a gradient across the row reaches both halves alike.
proc resistor {cell x y w l plus minus {interleave 0}} {
    global resistor_pitch
    set count [segments $l]
    set length [format %.2f [expr {$l / $count}]]
    set segment [generate rsil w $w l $length bar 0 guard 0]
    set bare [generate rsil w $w l $length bar 0 guard 0 vias 0]
    load $cell -silent
    set pitch [expr {$w + $resistor_pitch}]
    set x [expr {$x + 0.5}]
    set end [expr {$length / 2 + 0.2}]
    set out [expr {$end + 1.0}]
    set half [expr {$w / 2 - 0.07}]

    # Order the segments along the chain
    set places {}
    for {set k 0} {$k < $count} {incr k} {
        if {!$interleave} {
            lappend places $k
        } elseif {$k < $count / 2} {
            lappend places [expr {2 * $k}]
        } else {
            lappend places [expr {2 * ($count - 1 - $k) + 1}]
        }
    }

    # Place the segments, the odd places of an interleaved resistor without end vias
    for {set i 0} {$i < $count} {incr i} {
        set odd [expr {$interleave && $i % 2}]
        set px [expr {$x + $i * $pitch}]
        place [expr {$odd ? $bare : $segment}] $px $y
        if {!$odd} continue

        # Carry each odd end out on metal1 and up to metal3, clear of the even jumpers
        foreach sign {1 -1} {
            set y1 [expr {$y + $sign * ($end - 0.2)}]
            set y2 [expr {$y + $sign * ($out + 0.25)}]
            set py [expr {$y + $sign * $out}]
            rect m1 [expr {$px - $half}] [expr {min($y1, $y2)}] [expr {$px + $half}] [expr {max($y1, $y2)}]
            rect via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
            rect m2 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
            rect via2 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
            rect m3 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] [expr {$py + 0.3}]
        }
    }

    # Join the chain, even places on metal2 at the ends, odd places on metal3 further out
    for {set k 0} {$k < $count - 1} {incr k} {
        set a [lindex $places $k]
        set b [lindex $places [expr {$k + 1}]]
        set sign [expr {$k % 2 ? -1 : 1}]
        set left [expr {$x + min($a, $b) * $pitch}]
        set right [expr {$x + max($a, $b) * $pitch}]
        if {$interleave && $a % 2 && $b % 2} {
            set py [expr {$y + $sign * $out}]
            rect m3 [expr {$left - 0.15}] [expr {$py - 0.15}] [expr {$right + 0.15}] [expr {$py + 0.15}]
        } elseif {$interleave && ($a + $b) % 2} {
            # Turn the middle jumper out to the odd place's pad
            set py [expr {$y + $sign * $end}]
            set po [expr {$y + $sign * $out}]
            rect m2 [expr {$left - $half}] [expr {min($py, $po) - 0.1}] [expr {$left + $half}] [expr {max($py, $po) + 0.1}]
            rect m2 [expr {$left - 0.1}] [expr {$po - 0.1}] [expr {$right + 0.1}] [expr {$po + 0.1}]
        } else {
            set py [expr {$y + $sign * $end}]
            rect m2 [expr {$left - $half}] [expr {$py - 0.1}] [expr {$right + $half}] [expr {$py + 0.1}]
        }
    }

    # Bring both ends to terminals below the resistor
    foreach {k net} [list 0 $plus [expr {$count - 1}] $minus] {
        set i [lindex $places $k]
        set px [expr {$x + $i * $pitch}]
        if {$interleave && $i % 2} {
            set py [expr {$y - $out}]
        } else {
            set py [expr {$y - $end}]
            rect m2 [expr {$px - $half}] [expr {$py - 0.25}] [expr {$px + $half}] [expr {$py + 0.25}]
            rect via2 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
        }
        rect m3 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.75}] [expr {$py + 0.15}]
        terminal $net [expr {$px + 0.6}] $py down
    }
    set low [expr {$y - ($interleave ? $out + 0.25 : $end) - 0.4}]
    set high [expr {$y + ($interleave ? $out + 0.25 : $end) + 0.4}]
    return [list [expr {$x + ($count - 1) * $pitch + 1.0}] $low $high]
}

# Place one cap_cmim and bring both plates down to metal3 terminals
# The top plate leaves on TopMetal1 and drops through a via stack outside the
# bottom plate, which leaves on Metal5.
proc capacitor {cell x y w l plus minus} {
    set unit [generate cap_cmim w $w l $l]
    load $cell -silent
    set cx [expr {$x + $w / 2 + 0.6}]
    place $unit $cx $y
    set edge [expr {$y - $l / 2 - 0.6}]
    set py [expr {$edge - 3.0}]
    set tx [expr {$cx - $w / 4}]
    set bx [expr {$cx + $w / 4}]
    rect m6 [expr {$tx - 1.5}] [expr {$py - 1.5}] [expr {$tx + 1.5}] [expr {$y}]
    rect m5 [expr {$tx - 1.5}] [expr {$py - 1.5}] [expr {$tx + 1.5}] [expr {$py + 1.5}]
    rect via5 [expr {$tx - 1.0}] [expr {$py - 1.0}] [expr {$tx + 1.0}] [expr {$py + 1.0}]
    rect via4 [expr {$tx - 0.5}] [expr {$py - 0.5}] [expr {$tx + 0.5}] [expr {$py + 0.5}]
    rect via3 [expr {$tx - 0.5}] [expr {$py - 0.5}] [expr {$tx + 0.5}] [expr {$py + 0.5}]
    rect m5 [expr {$bx - 0.5}] [expr {$py - 0.5}] [expr {$bx + 0.5}] [expr {$edge + 0.1}]
    rect via4 [expr {$bx - 0.5}] [expr {$py - 0.5}] [expr {$bx + 0.5}] [expr {$py + 0.5}]
    rect via3 [expr {$bx - 0.5}] [expr {$py - 0.5}] [expr {$bx + 0.5}] [expr {$py + 0.5}]
    terminal $plus $tx $py down
    terminal $minus $bx $py down
    return [list [expr {$x + $w + 1.2}] [expr {$py - 1.2}] [expr {$edge + $l + 1.2}]]
}

# Draw a metal1 comb over the substrate as a wiring load on one net
# Fingers of 10 um on a 2 um spine stay under the 30 um width that needs slits.
proc plate {x y w l net} {
    set y1 [expr {$y - $l / 2}]
    rect m1 $x $y1 [expr {$x + $w}] [expr {$y1 + 2.0}]
    for {set fx $x} {$fx + 10.0 <= $x + $w + 0.01} {set fx [expr {$fx + 12.0}]} {
        rect m1 $fx $y1 [expr {$fx + 10.0}] [expr {$y + $l / 2}]
    }
    climb [expr {$x + 0.5}] [expr {$y1 + 0.5}] $net down
    return [list [expr {$x + $w}] [expr {$y1 - 0.5}] [expr {$y + $l / 2}]]
}

# Place one row of entries and record its terminals
# An entry is {mos CIRCUIT INSTANCE}, {dummy CIRCUIT INSTANCE} for one finger
# of that size with every terminal on the rail, {res CIRCUIT INSTANCE},
# {cap CIRCUIT INSTANCE}, {floor SIDE W L} or {plate NET W L}. A fourth word
# on a mos or dummy entry draws one of that many equal parts of the device, so
# that two devices can interleave. LVS merges the parts again.
proc row {cell y entries tap height} {
    global x_devices device_gap
    set x [expr {$x_devices + 2.5}]
    set bottom 1e9; set top -1e9
    foreach entry $entries {
        lassign $entry kind name instance
        if {$kind in {mos dummy}} {
            lassign [device $name $instance] nets gencell w l nf
            set w [format %.3f [expr {$w / [parts $entry]}]]
            if {$kind eq "dummy"} {
                set nf 1
                set nets [list $tap $tap $tap]
            }
            lassign [lmap net $nets {rename $net}] drain gate source
            set half [expr {$nf * ($l + 0.38) / 2 + 0.6}]
            set x [expr {$x + $half}]
            set t [mos $cell $gencell $x [expr {$y - $height / 2 + $w / 2}] w $w l $l nf $nf]
            lassign [dict get $t drain] dl dy dr
            lassign [dict get $t source] sl sy sr
            terminal $drain [expr {$dl + 0.15}] $dy up
            terminal $source [expr {$sr - 0.15}] $sy down
            set gx [dict get $t gx]
            terminal $gate [expr {$gx + 0.35}] [expr {([dict get $t gy1] + [dict get $t gy2]) / 2}] up
            set bottom [expr {min($bottom, [dict get $t bottom])}]
            set top [expr {max($top, [dict get $t top])}]
            set x [expr {$x + $half + $device_gap}]
            continue
        }
        if {$kind eq "floor"} {
            lassign $entry kind side w l
            set extent [capacitor $cell $x $y $w $l $side VSS]
        } elseif {$kind eq "plate"} {
            lassign $entry kind net w l
            set extent [plate $x $y $w $l $net]
        } else {
            lassign [dict get [circuit $name] $instance] nets model params
            lassign [lmap net [lrange $nets 0 1] {rename $net}] plus minus
            set w [microns [dict get $params w]]
            set l [microns [dict get $params l]]
            if {$kind eq "res"} {
                set extent [resistor $cell $x $y $w $l $plus $minus [expr {[lindex $entry 3] eq "interleaved"}]]
            } else {
                # Split a capacitor over the generator's 30 um into equal units
                set split [expr {int(ceil(max($w, $l) / 30.0))}]
                set uw [format %.2f [expr {$w / $split}]]
                set ul [format %.2f [expr {$l / $split}]]
                for {set k 0} {$k < $split * $split} {incr k} {
                    set extent [capacitor $cell $x $y $uw $ul $plus $minus]
                    set x [expr {[lindex $extent 0] + $device_gap + 1.0}]
                }
            }
        }
        lassign $extent x low high
        set bottom [expr {min($bottom, $low)}]
        set top [expr {max($top, $high)}]
        set x [expr {$x + $device_gap + 1.0}]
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

# Ring the cell's devices with a substrate tie on VSS
# The ring runs a margin outside everything drawn so far. It climbs to the VSS
# line at x on metal3 or metal4, up to that line's lower end at bottom.
proc guard {x bottom layer} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    set margin 2.0
    set x1 [expr {$x1 - $margin}]; set y1 [expr {$y1 - $margin}]
    set x2 [expr {$x2 + $margin}]; set y2 [expr {$y2 + $margin}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.8}] $x1 [expr {$y2 - 0.8}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.8}] $y2 [expr {$x2 - 0.8}] $y1 $x2 $y2] {
        rect ptap $a $b $c $d
        rect ptapc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }

    # Climb from the ring to the VSS line
    set ty [expr {$y1 + 0.4}]
    rect via1 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    rect m2 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
    rect via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    rect m3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
    if {$layer eq "m4"} {
        rect via3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    }
    rect $layer [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] $bottom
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

# Draw one block of rows with its bus lines on the left
# Rows are {TAP GAP ENTRIES} from the bottom, GAP being the channel below the
# row. Returns the bus line of each net and the block's top.
proc block {cell rows ports names} {
    global terminals x_devices renames out
    say "$cell: rows"
    set renames $names
    load $cell -silent
    set terminals {}

    # Collect the nets for the bus lines
    set nets {VSS VDD}
    foreach {tap gap entries} $rows {
        foreach entry $entries {
            foreach net [entry_nets $entry $tap] {
                if {$net ni $nets} {lappend nets $net}
            }
        }
    }
    set bus_x {}
    set i 0
    foreach net $nets {
        dict set bus_x $net [expr {1.0 + 1.6 * $i}]
        incr i
    }
    set x_devices [expr {1.0 + 1.6 * [llength $nets] + 3.0}]

    # Place the rows
    set edges {{-100 0}}
    set y 0
    foreach {tap gap entries} $rows {
        set height 0
        foreach entry $entries {
            set height [expr {max($height, [entry_height $entry])}]
        }
        set y [expr {$y + $gap + $height / 2}]
        set edge [row $cell $y $entries $tap $height]
        lappend edges $edge
        set y [lindex $edge 1]
        say "$cell: row of [llength $entries] entries placed, [format %.1f [lindex $edge 2]] um wide"
    }
    lappend edges [list [expr {$y + 40.0}] [expr {$y + 100}]]

    # Wire the channels and the bus lines
    foreach channel [channels $edges $bus_x] {
        say "$cell: channel [lindex $channel 0] holds [llength [lindex $channel 1]] tracks"
    }
    set top_y [lindex $edges end 0]
    foreach net $nets {
        set bx [dict get $bus_x $net]
        rect m4 [expr {$bx - 0.3}] 0 [expr {$bx + 0.3}] $top_y
        box values [expr {$bx - 0.3}] 0 [expr {$bx + 0.3}] 1
        label $net FreeSans 0.5 0 0 0 c m4
        if {$net in $ports} {
            port make
        }
    }
    guard [dict get $bus_x VSS] 0.5 m4
    select top cell
    set width [lindex [box values] 2]
    say "$cell: [box width] x [box height] um, [llength $nets] nets"
    cellname filepath $cell $out
    writeall force $cell
    gds write $out/$cell.gds
    return [list $bus_x $top_y $width]
}
set scratch 0
set gate_lift 0.0
load scratch -silent

# Sizes and spacing
set circuits [expr {[info exists env(LAYOUT_CIRCUITS)] ? $env(LAYOUT_CIRCUITS) : "circuits"}]
set segment_max 100.0
set resistor_pitch 1.5
set device_gap 1.6

# Read the capacitor values from the schematic
# The drawn integrator carries the master's floor. The slave's extra floor,
# cload a side, is drawn beside it in the core, so the three integrators stay
# one cell.
set cfloat [farads integrator {^\.subckt integrator} cfloat]
set cfloor [farads integrator {^\.subckt integrator} cfloor]
set cload [farads core {^XM1 } cload]
set float_cell [expr {$cfloat / 2}]
set floor_cell [expr {($cfloor - $cload) / 2}]
say "floating cell [expr {$float_cell * 1e12}] pF, floor cell [expr {$floor_cell * 1e12}] pF, slave floor [expr {$cload * 1e15}] fF a side"

# Draw the capacitor array with the bank switches
say "step 1: capacitor array"
load cap_array -silent

set unit 26.17
set pitch_x 30.37
set pitch_y 39.37
set channel 12.0
set x0 40.0
set drop 36.0

# Generate the unit cells
# The floating pair and the floor are split in two cells each, width kept at the
# bank's unit so that the array stays regular.
set cell_bank [generate cap_cmim w $unit l $unit]
set cell_float [generate cap_cmim w $unit l [format %.2f [expr {$float_cell / 1.5e-15 / $unit}]]]
set cell_floor [generate cap_cmim w $unit l [format %.2f [expr {$floor_cell / 1.5e-15 / $unit}]]]
load cap_array -silent

# Rows from the bottom, four units a row
# Each entry is a P and an N cell, P first in the left half and N first in the
# right half, so that both sides and every bit but bit 0 share one centroid.
set rows {
    {b3 f - b3}
    {b3 b2 b2 b3}
    {b1 c c b1}
    {b3 b2 b2 b3}
    {b3 b0 f b3}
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
set bus_bottom [expr {-56.0 - $drop}]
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
            set c [expr {2 * $u + (($side eq "N") == ($u < 2))}]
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
                set edge [expr {$cy - $float_cell / 1.5e-15 / $unit / 2 - 0.6}]
            } else {
                set edge [expr {$cy - $floor_cell / 1.5e-15 / $unit / 2 - 0.6}]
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
    if {($c % 2 == 0) == ($c < 4)} {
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

# Ring the array with dummy units, both plates on VSS
# The ring's rows sit beyond the OUTP and OUTN buses. Metal5 and TopMetal1
# strips join the units of each side, clear of both buses, and meet through
# TopVia1 in the gaps between units. The switches sit the ring's height lower.
set ring_bottom [expr {-6.0 - $unit / 2 - 0.6}]
set ring_top [expr {$array_top + 10.0 + $unit / 2 + 0.6}]
set ring_left [expr {$x0 - $pitch_x + $unit / 2 + 0.6}]
set ring_right [expr {$x0 + $columns * $pitch_x + $unit / 2 + 0.6}]
set dummies 0
for {set c -1} {$c <= $columns} {incr c} {
    set cx [expr {$x0 + $c * $pitch_x + $unit / 2 + 0.6}]
    foreach cy [list $ring_bottom $ring_top] {
        place $cell_bank $cx $cy
        incr dummies
    }
    if {$c >= 0 && $c < $columns} continue
    for {set r 0} {$r < [llength $rows]} {incr r} {
        place $cell_bank $cx [expr {$r * $pitch_y + $channel + $unit / 2 + 0.6}]
        incr dummies
    }
}
foreach cy [list $ring_bottom $ring_top] {
    foreach layer {m5 m6} {
        rect $layer $ring_left [expr {$cy - 3.0}] $ring_right [expr {$cy + 3.0}]
    }
}
foreach {a b} [list [expr {$ring_left - 12.0}] [expr {$ring_left - 5.0}] [expr {$ring_right + 5.0}] [expr {$ring_right + 12.0}]] {
    foreach layer {m5 m6} {
        rect $layer $a $ring_bottom $b $ring_top
    }
    set vx [expr {($a + $b) / 2}]
    for {set r 0} {$r <= [llength $rows]} {incr r} {
        set vy [expr {$r * $pitch_y + $channel - 5.0}]
        if {$r == 0} {set vy [expr {($ring_bottom + $unit / 2 + $channel) / 2}]}
        rect via5 [expr {$vx - 1.0}] [expr {$vy - 1.0}] [expr {$vx + 1.0}] [expr {$vy + 1.0}]
    }
}

# Tie the ring to the VSS line below its lower row
set vx [dict get $bus_x VSS]
set vy [expr {$ring_bottom - $unit / 2 - 4.0}]
rect m5 [expr {$vx - 0.5}] [expr {$vy - 0.5}] [expr {$vx + 0.5}] [expr {$ring_bottom - 2.0}]
rect via4 [expr {$vx - 0.5}] [expr {$vy - 0.5}] [expr {$vx + 0.5}] [expr {$vy + 0.5}]
rect via3 [expr {$vx - 0.5}] [expr {$vy - 0.5}] [expr {$vx + 0.5}] [expr {$vy + 0.5}]
say "step 1: $dummies dummy units in the ring"

# Place the bank switches below the array
# One NMOS a bit and a side, 3 um a unit, its fingers scaled with the bit's units.
set sx [expr {[dict get $bus_x OUTN] + 8}]
set sy [expr {-12.0 - $drop}]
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
guard $vx [expr {$bus_bottom + 0.5}] m3

select top cell
say "step 1: cap_array [box width] x [box height] um"
cellname filepath cap_array $out
writeall force cap_array
gds write $out/cap_array.gds
if {$stop < 2} {
    quit -noprompt
}

# Raise the gate bars of the row devices clear of their drain straps
set gate_lift 0.15

# Draw the gm cell with its common-mode amplifier
# Rows from the bottom: tails and bias, input pair with the CMFB sense pairs
# and the degeneration, NMOS cascodes, PMOS cascodes, PMOS loads.
say "step 2: gm cell"
set gm_rows {
    VSS 26 {
        {dummy gm_cell XM11} {mos gm_cell XM11} {mos gm_cell XM3} {mos gm_cell XM4}
        {mos gm_cmfb XM5} {mos gm_cmfb XM6} {dummy gm_cell XM11}
    }
    VSS 26 {
        {dummy gm_cell XM1 2} {mos gm_cell XM1 2} {mos gm_cell XM2 2} {mos gm_cell XM2 2} {mos gm_cell XM1 2}
        {dummy gm_cell XM1 2}
        {dummy gm_cmfb XM1} {mos gm_cmfb XM1} {mos gm_cmfb XM2} {mos gm_cmfb XM4} {mos gm_cmfb XM3} {dummy gm_cmfb XM1}
        {res gm_cell XR1 interleaved}
    }
    VSS 26 {
        {mos gm_cell XM13} {mos gm_cell XM14}
    }
    VDD 26 {
        {mos gm_cell XM9} {mos gm_cell XM10}
    }
    VDD 26 {
        {dummy gm_cell XM12} {mos gm_cell XM12} {mos gm_cell XM5} {mos gm_cell XM7}
        {mos gm_cell XM8} {mos gm_cell XM6} {mos gm_cmfb XM7} {dummy gm_cell XM12}
    }
}
set integrator_ports {INP INN OUTP OUTN CMC IBIAS VPC VNC VCM VDD VSS}
lassign [block gm_cell $gm_rows $integrator_ports {}] gm_bus gm_top gm_width
if {$stop < 3} {
    quit -noprompt
}

# Assemble the integrator
# The gm cell sits below the array. OUTP, OUTN and VSS jog from the array's
# metal3 bus lines to the gm cell's metal4 bus lines, each at its own height,
# so that no jog crosses a line of another net.
say "step 3: integrator"
load integrator -silent
set gm_y [expr {$bus_bottom - 16.0 - $gm_top}]
place cap_array 0 0
place gm_cell 0 $gm_y
set array_bus {VSS 28.0 OUTP 31.0 OUTN 34.0}
set jog 0
foreach net {VSS OUTP OUTN} {
    set ax [dict get $array_bus $net]
    set gx [dict get $gm_bus $net]
    set jy [expr {$bus_bottom - 2.0 - 3.0 * $jog}]
    rect m3 [expr {$ax - 0.6}] $jy [expr {$ax + 0.6}] [expr {$bus_bottom + 1.0}]
    rect m3 [expr {min($gx - 0.3, $ax - 0.6)}] [expr {$jy - 0.3}] [expr {max($gx + 0.3, $ax + 0.6)}] [expr {$jy + 0.3}]
    rect m4 [expr {$gx - 0.3}] [expr {$gm_y + $gm_top - 1.0}] [expr {$gx + 0.3}] [expr {$jy + 0.3}]
    rect via3 [expr {$gx - 0.3}] [expr {$jy - 0.3}] [expr {$gx + 0.3}] [expr {$jy + 0.3}]
    incr jog
}

# Label the ports on the subcells' metal
foreach net $integrator_ports {
    set gx [dict get $gm_bus $net]
    pin m4 [expr {$gx - 0.3}] $gm_y [expr {$gx + 0.3}] [expr {$gm_y + 1.0}] $net
}
foreach bit {0 1 2 3} {
    lassign $gate_x(P$bit) gxp gyp
    set lx [expr {$sx - 3.0}]
    pin m3 [expr {$lx - 0.15}] [expr {$gyp - 0.15}] [expr {$lx + 0.15}] [expr {$gyp + 0.15}] B$bit
}

select top cell
set integrator_width [box width]
say "step 3: integrator [box width] x [box height] um"
cellname filepath integrator $out
writeall force integrator
gds write $out/integrator.gds

# Draw the limiter
# Sinks, pairs with dummies, logic, resistors, capacitors, then the PMOS rows.
say "step 4: limiter"
set limiter_rows {
    VSS 50 {
        {dummy limiter XTD1} {mos limiter XTD1} {mos limiter XTD2} {mos limiter XTE1} {mos limiter XTF1}
        {mos limiter XTE2} {mos limiter XTF2} {mos limiter XMR} {mos limiter XTN} {mos limiter XMCD}
        {mos limiter XLK} {mos limiter XMPI} {mos limiter XMKI} {dummy limiter XTD1}
    }
    VSS 50 {
        {dummy limiter XMD1 2} {mos limiter XMD1 2} {mos limiter XMD2 2} {mos limiter XMD2 2} {mos limiter XMD1 2}
        {dummy limiter XMD1 2}
        {dummy limiter XMN1 2} {mos limiter XMN1 2} {mos limiter XMN2 2} {mos limiter XMN2 2} {mos limiter XMN1 2}
        {dummy limiter XMN1 2}
        {dummy limiter XD1A} {mos limiter XD1A} {mos limiter XD1B} {mos limiter XD2A} {mos limiter XD2B} {dummy limiter XD1A}
    }
    VSS 50 {
        {mos limiter XSPI} {mos limiter XMPOR} {mos limiter XPORBN} {mos limiter XENBN}
        {mos limiter XTRN1} {mos limiter XTRN2} {mos limiter XDL1N} {mos limiter XDL1S} {mos limiter XARMN} {mos limiter XARMBN}
        {mos limiter XDL2N} {mos limiter XDL2S} {mos limiter XKBN1} {mos limiter XKBN2} {mos limiter XKN}
        {mos limiter XOBN} {mos limiter XODN} {mos limiter XMSP} {mos limiter XMSN} {mos limiter XMKS}
    }
    VSS 50 {
        {res limiter XRD} {res limiter XRE1} {res limiter XRE2} {res limiter XRZ}
    }
    VSS 50 {
        {cap limiter XCH} {cap limiter XCF} {cap limiter XCPOR} {cap limiter XCD1} {cap limiter XCD2}
    }
    VDD 50 {
        {mos limiter XPR} {mos limiter XPP} {mos limiter XPN} {mos limiter XMC} {mos limiter XMRP}
        {mos limiter XMRN} {mos limiter XMCL} {mos limiter XMCLP} {mos limiter XMCLN} {mos limiter XPU} {mos limiter XMP}
    }
    VDD 50 {
        {dummy limiter XLE1} {mos limiter XLE1} {mos limiter XLF1} {mos limiter XLE2} {mos limiter XLF2} {dummy limiter XLE1}
        {mos limiter XS1A} {mos limiter XS1B} {mos limiter XS2A} {mos limiter XS2B} {mos limiter XSP}
        {mos limiter XPORBP} {mos limiter XENBP} {mos limiter XTRP1} {mos limiter XTRP2} {mos limiter XDL1P}
        {mos limiter XARMP} {mos limiter XARMBP} {mos limiter XDL2P} {mos limiter XKBP1} {mos limiter XKBP2} {mos limiter XKP}
        {mos limiter XOBP} {mos limiter XODP}
    }
}
set limiter_names {P X1P N X1N QP X2P QN X2N}
set limiter_ports {X1P X1N X2P X2N OSC EN IBIAS NREF VDD VSS}
lassign [block limiter $limiter_rows $limiter_ports $limiter_names] limiter_bus limiter_top limiter_width

# Draw the comparator with the dummy comparator input of node 2 beside it
say "step 5: comparator"
set comparator_rows {
    VSS 26 {
        {dummy comparator xtail} {mos comparator xtail} {mos core XDT} {dummy comparator xtail}
        {mos comparator xmirror1} {mos comparator xmirror2}
    }
    VSS 26 {
        {dummy comparator xin1 2} {mos comparator xin1 2} {mos comparator xin2 2} {mos comparator xin2 2}
        {mos comparator xin1 2} {dummy comparator xin1 2}
        {dummy core XDP 2} {mos core XDP 2} {mos core XDN 2} {mos core XDN 2} {mos core XDP 2} {dummy core XDP 2}
        {mos comparator xbuffer1n} {mos comparator xbuffer2n}
    }
    VDD 26 {
        {dummy comparator xdiode1} {mos comparator xdiode1} {mos comparator xcross1} {mos comparator xcross2}
        {mos comparator xdiode2} {dummy comparator xdiode1}
        {mos comparator xcopy1} {mos comparator xcopy2} {mos comparator xbuffer1p} {mos comparator xbuffer2p}
    }
}
set comparator_names {INP X1P INN X1N OUT OSC}
set comparator_ports {X1P X1N X2P X2N OSC NREF VDD VSS}
lassign [block comparator $comparator_rows $comparator_ports $comparator_names] comparator_bus comparator_top comparator_width

# Draw the slave's extra floor, cload a side, and its wiring load
# The master's nodes also run to the limiter and the comparator, so they carry
# more wiring than the slave's. A metal1 plate a side over the substrate gives
# the slave's nodes that difference as wiring, so that it needs no device in
# the schematic and stays the same at every corner, as the master's wiring does.
say "step 6: slave floor"
set side [format %.2f [expr {sqrt($cload / 1.5e-15)}]]
# Size the comb so that the extracted slave nodes carry the geometric mean of
# the master nodes' wiring. The comb's own estimate is 189 fF for the 188 fF
# that extraction adds, since its fingers shade each other's fringe.
set balance 189.0
set area_cap 0.035015
set fringe_cap 0.039585
set fingers 6
set width [expr {12.0 * $fingers - 2.0}]
set spine [expr {$width * (2.0 * $area_cap + 2.0 * $fringe_cap) + $fingers * 10.0 * $fringe_cap}]
set plate [format %.2f [expr {($balance - $spine) / ($fingers * (10.0 * $area_cap + 2.0 * $fringe_cap))}]]
set floor_rows [list VSS 26 [list [list floor S1P $side $side] [list floor S1N $side $side]] \
    VSS 26 [list [list plate S1P $width $plate] [list plate S1N $width $plate]]]
say "step 6: wiring comb $width x $plate um a side for $balance fF"
set floor_ports {S1P S1N VSS}
lassign [block slave_floor $floor_rows $floor_ports {}] floor_bus floor_top floor_width
# Assemble the core
# The three integrators sit side by side in one orientation, master node 1,
# master node 2, then the slave. A channel of metal5 tracks below them holds
# one track a net, and the blocks below it rise to the same tracks.
say "step 7: core"
load core -silent
set pitch [expr {$integrator_width + 20.0}]
set integrators {
    master1 {INP X2P INN X2N OUTP X1P OUTN X1N}
    master2 {INP X1N INN X1P OUTP X2P OUTN X2N}
    slave {INP INP INN INN OUTP S1P OUTN S1N CMC CMC1}
}
set shared {IBIAS VPC VNC VCM VDD VSS}
set tracks {VSS VDD IBIAS VPC VNC VCM NREF EN OSC X1P X1N X2P X2N INP INN S1P S1N CMC1}
set i 0
foreach {name ports} $integrators {
    place integrator [expr {$i * $pitch}] 0
    incr i
}
set core_right [expr {3 * $pitch}]

# Lay the tracks below the integrators
set track_y {}
set k 0
foreach net $tracks {
    dict set track_y $net [expr {$gm_y - 4.0 - 1.4 * $k}]
    incr k
}
set channel_bottom [expr {$gm_y - 4.0 - 1.4 * $k}]

# Drop each integrator port to its track
set i 0
set taken {}
foreach {name ports} $integrators {
    set x0 [expr {$i * $pitch}]
    foreach port $integrator_ports {
        if {[dict exists $ports $port]} {
            set net [dict get $ports $port]
        } elseif {$port in $shared} {
            set net $port
        } else {
            continue
        }
        set bx [expr {$x0 + [dict get $gm_bus $port]}]
        set ty [dict get $track_y $net]
        rect m4 [expr {$bx - 0.3}] [expr {$ty - 0.3}] [expr {$bx + 0.3}] [expr {$gm_y + 0.5}]
        rect via4 [expr {$bx - 0.3}] [expr {$ty - 0.3}] [expr {$bx + 0.3}] [expr {$ty + 0.3}]
    }
    lappend taken [list [expr {$x0 - 2.0}] [expr {$x0 + 2.0 + [dict get $gm_bus [lindex [dict keys $gm_bus] end]]}]]
    incr i
}

# Place the blocks below the channel, clear of the integrators' drops
set block_top [expr {$channel_bottom - 8.0}]
set x 40.0
foreach {cell bus top width} [list limiter $limiter_bus $limiter_top $limiter_width \
        comparator $comparator_bus $comparator_top $comparator_width slave_floor $floor_bus $floor_top $floor_width] {
    set span [expr {[lindex [lsort -real [dict values $bus]] end] + 2.0}]
    foreach range $taken {
        lassign $range left right
        if {$x + $span > $left && $x < $right} {
            set x [expr {$right + 2.0}]
        }
    }
    set y [expr {$block_top - $top}]
    place $cell $x $y
    dict for {net bx} $bus {
        if {![dict exists $track_y $net]} continue
        set bx [expr {$x + $bx}]
        set ty [dict get $track_y $net]
        rect m4 [expr {$bx - 0.3}] [expr {$block_top - 0.5}] [expr {$bx + 0.3}] [expr {$ty + 0.3}]
        rect via4 [expr {$bx - 0.3}] [expr {$ty - 0.3}] [expr {$bx + 0.3}] [expr {$ty + 0.3}]
    }
    set x [expr {$x + $width + 20.0}]
    say "step 7: $cell placed below the channel"
}
select top cell
set core_right [expr {max($core_right, [lindex [box values] 2])}]

# Run the tracks and label the ports on them
foreach net $tracks {
    set ty [dict get $track_y $net]
    rect m5 -6.0 [expr {$ty - 0.3}] $core_right [expr {$ty + 0.3}]
    if {$net ni {X1P X1N X2P X2N}} {
        pin m5 -6.0 [expr {$ty - 0.3}] -4.0 [expr {$ty + 0.3}] $net
    }
}

# Join the bank codes across the integrators on metal5
foreach bit {0 1 2 3} {
    lassign $gate_x(P$bit) gxp gyp
    set lx [expr {$sx - 3.0}]
    rect m5 -6.0 [expr {$gyp - 0.3}] $core_right [expr {$gyp + 0.3}]
    for {set i 0} {$i < 3} {incr i} {
        set bx [expr {$i * $pitch + $lx}]
        rect via3 [expr {$bx - 0.15}] [expr {$gyp - 0.15}] [expr {$bx + 0.15}] [expr {$gyp + 0.15}]
        rect m4 [expr {$bx - 0.15}] [expr {$gyp - 0.3}] [expr {$bx + 0.15}] [expr {$gyp + 0.3}]
        rect via4 [expr {$bx - 0.15}] [expr {$gyp - 0.15}] [expr {$bx + 0.15}] [expr {$gyp + 0.15}]
    }
    pin m5 -6.0 [expr {$gyp - 0.3}] -4.0 [expr {$gyp + 0.3}] B$bit
}
say "step 7: 3 integrators at a pitch of $pitch um, [llength $tracks] tracks"
select top cell
say "step 7: core [box width] x [box height] um"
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
