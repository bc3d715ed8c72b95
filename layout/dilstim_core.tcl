set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
if {[info exists env(LAYOUT_OUT)]} {
    set outdir [file normalize $env(LAYOUT_OUT)]
}
file mkdir $outdir
foreach stale [glob -nocomplain -directory $outdir dilstim_core*.mag] {
    file delete $stale
}
cd $outdir

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# kit values: sheet and cut resistances, cut sizes for gds output

proc kit_values {path} {
    set values [dict create]
    set cut ""
    foreach line [split [slurp $path] "\n"] {
        set line [string trim $line]
        if {[regexp {^resist\s+\(allm(\d)\)/metal\d\s+(\d+)} $line -> level milliohm]} {
            if {![dict exists $values sheet,m$level]} {
                dict set values sheet,m$level [expr {$milliohm / 1000.0}]
            }
        } elseif {[regexp {^contact\s+(mcon|m2c|m3c|via3|via4)\s+(\d+)} $line -> name milliohm]} {
            set name [dict get {mcon mcon m2c via1 m3c via2 via3 via3 via4 via4} $name]
            if {![dict exists $values cut,$name]} {
                dict set values cut,$name [expr {$milliohm / 1000.0}]
            }
        } elseif {[regexp {^layer\s+(MCON|VIA[1-4])\s} $line -> name]} {
            set cut [string tolower $name]
        } elseif {$cut ne "" && [regexp {^squares-grid\s+(\d+)\s+(\d+)\s+(\d+)} $line -> border size space]} {
            if {![dict exists $values grid,$cut]} {
                dict set values grid,$cut [list [expr {$border / 1000.0}] [expr {$size / 1000.0}] [expr {$space / 1000.0}]]
            }
            set cut ""
        }
    }
    foreach key {sheet,m1 sheet,m2 sheet,m3 sheet,m4 sheet,m5 cut,mcon cut,via1 cut,via2 cut,via3 cut,via4
                 grid,mcon grid,via1 grid,via2 grid,via3 grid,via4} {
        if {![dict exists $values $key]} {
            error "no $key in $path"
        }
    }
    return $values
}

set kit [kit_values [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]

# placements: the dac's from its generator, the mirror's from its schematic

proc slot_index {text} {
    if {[string index $text 0] eq "m"} {
        return [expr {-[string range $text 1 end]}]
    }
    return $text
}

proc slot_name {row column} {
    return [string map {- m} "r${row}c${column}"]
}

proc dac_placement {path} {
    if {![regexp {PLACEMENT\s*=\s*\[([^\]]*)\]} [slurp $path] -> body]} {
        error "no PLACEMENT table in $path"
    }
    set rows {}
    foreach {match row} [regexp -all -inline {"([0-9S]+)"} $body] {
        lappend rows $row
    }
    if {[llength $rows] != 4 || [lsearch -not -regexp $rows {^[0-4S]{8}$}] >= 0} {
        error "PLACEMENT in $path is not 4 rows of 8 slots"
    }
    return $rows
}

proc mirror_slots {path} {
    set slots {}
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^(x(m|c)([abd])_r(m?\d+)c(m?\d+))\s} $line -> name level side row column]} {
            lappend slots [list $name $level $side [slot_index $row] [slot_index $column]]
        }
    }
    return $slots
}

set placement [dac_placement [file join $root scripts gen_dac.py]]
set mirror [mirror_slots [file join $root circuits dilstim_mirror.sp]]
if {[llength $mirror] != 100} {
    error "expected 100 mirror devices in dilstim_mirror.sp, found [llength $mirror]"
}

# drawing

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# cut, lower metal and its margin, upper metal and its margin
set vias {
    mcon {viali li 0 m1 0.06}
    via1 {via1 m1 0.06 m2 0.06}
    via2 {via2 m2 0.05 m3 0.05}
    via3 {via3 m3 0.06 m4 0.06}
    via4 {via4 m4 0.1 m5 0.12}
}

proc via {kind x1 y1 x2 y2} {
    lassign [dict get $::vias $kind] cut lower lower_margin upper upper_margin
    rect $lower [expr {$x1 - $lower_margin}] [expr {$y1 - $lower_margin}] \
        [expr {$x2 + $lower_margin}] [expr {$y2 + $lower_margin}]
    rect $upper [expr {$x1 - $upper_margin}] [expr {$y1 - $upper_margin}] \
        [expr {$x2 + $upper_margin}] [expr {$y2 + $upper_margin}]
    rect $cut $x1 $y1 $x2 $y2
}

# via1 on a 0.23 um device stripe, which is widened to hold it
proc stripe_via {x y1 y2} {
    rect m1 [expr {$x - 0.19}] [expr {$y1 - 0.06}] [expr {$x + 0.19}] [expr {$y2 + 0.06}]
    via via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc cuts {kind length} {
    lassign [dict get $::kit grid,$kind] border size space
    return [expr {max(1, int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
}

proc cut_count {kind width height} {
    return [expr {[cuts $kind $width] * [cuts $kind $height]}]
}

# Taps keep their diffusion and metal1 continuous but are contacted only in short
# segments at the given centres. The latch-up rule needs a contact within 15 um of
# every diffusion, and fewer contacts mean fewer nodes in the supplies' resistance
# extraction.
proc tap {kind x1 y1 x2 y2 centres} {
    if {$kind eq "n"} {
        set diffusion mvnsd
        set contact mvnsc
    } else {
        set diffusion mvpsd
        set contact mvpsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    set vertical [expr {$x2 - $x1 < $y2 - $y1}]
    if {$vertical} {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$middle - 0.145}] [expr {$y1 + 0.1}] [expr {$middle + 0.145}] [expr {$y2 - 0.1}]
    } else {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect m1 [expr {$x1 + 0.1}] [expr {$middle - 0.145}] [expr {$x2 - 0.1}] [expr {$middle + 0.145}]
    }
    foreach centre $centres {
        set a [expr {$centre - 0.3}]
        set b [expr {$centre + 0.3}]
        if {$vertical} {
            set box [list [expr {$middle - 0.085}] $a [expr {$middle + 0.085}] $b]
            rect li [expr {$middle - 0.085}] [expr {$a - 0.08}] [expr {$middle + 0.085}] [expr {$b + 0.08}]
        } else {
            set box [list $a [expr {$middle - 0.085}] $b [expr {$middle + 0.085}]]
            rect li [expr {$a - 0.08}] [expr {$middle - 0.085}] [expr {$b + 0.08}] [expr {$middle + 0.085}]
        }
        rect $contact {*}$box
        rect viali {*}$box
    }
}

proc spaced {from to step} {
    set count [expr {max(1, int(floor(($to - $from) / $step)))}]
    set pitch [expr {($to - $from) / $count}]
    set centres {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend centres [expr {$from + $k * $pitch}]
    }
    return $centres
}

proc ring {kind x1 y1 x2 y2 width {sides {left right bottom top}}} {
    set inset [expr {$width / 2.0 + 1.0}]
    set across [spaced [expr {$x1 + $inset}] [expr {$x2 - $inset}] 12.0]
    set up [spaced [expr {$y1 + $inset}] [expr {$y2 - $inset}] 12.0]
    if {"left" in $sides} {
        tap $kind $x1 $y1 [expr {$x1 + $width}] $y2 $up
    }
    if {"right" in $sides} {
        tap $kind [expr {$x2 - $width}] $y1 $x2 $y2 $up
    }
    if {"bottom" in $sides} {
        tap $kind $x1 $y1 $x2 [expr {$y1 + $width}] $across
    }
    if {"top" in $sides} {
        tap $kind $x1 [expr {$y2 - $width}] $x2 $y2 $across
    }
}

proc label_port {name layer x1 y1 x2 y2 number} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $number
}

# device cells

# Every unit is a cell of its own whose fingers share one gate bar, so a hierarchical
# extraction keeps one instance per schematic device with its gate as a port.
proc device_cell {name model parameters bars} {
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $parameters]
    foreach bar $bars {
        rect m1 {*}$bar
    }
    save $name
}

# main: w 80 = 2 x 40, sources at the ends, drain in the middle
set main_columns {-4.99 0 4.99}
device_cell dilstim_core_pmain sky130_fd_pr__pfet_g5v0d10v5 {w 40 l 4.7 nf 2 guard 0 polycov 20 viagate 20} \
    {{-4.825 20.205 4.825 20.65} {-4.825 -20.65 4.825 -20.205}}

# cascode: w 160 = 4 x 40, sources on the even columns
set cascode_columns {-2.58 -1.29 0 1.29 2.58}
device_cell dilstim_core_pcas sky130_fd_pr__pfet_g5v0d10v5 {w 40 l 1 nf 4 guard 0} \
    {{-2.42 20.205 2.42 20.65} {-2.42 -20.65 2.42 -20.205}}

# dac unit: w 28 = 2 x 14, drain in the middle. Magic's rc extraction feeds each terminal
# of a single-finger device through about 50 ohm of diffusion, and with one finger of 28
# the extracted full-scale current came out 2 % low.
set unit_columns {-3.89 0 3.89}
device_cell dilstim_core_nunit sky130_fd_pr__nfet_g5v0d10v5 {w 14 l 3.6 nf 2 guard 0 polycov 25 viagate 25} \
    {{-3.725 -7.75 3.725 -7.16}}

device_cell dilstim_core_nswitch sky130_fd_pr__nfet_g5v0d10v5 {w 2 l 0.5 nf 1 guard 0} {}

load dilstim_core -silent

set units {}
proc place {cell name kind x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    lappend ::units [format "%s %s %.3f %.3f" $name $kind $x $y]
}

# buses: one vertical metal4 bus for each net on either side, [list x1 x2]

proc bus_set {inner direction nets widths} {
    set buses [dict create]
    set edge $inner
    foreach net $nets width $widths {
        set far [expr {$edge + $direction * $width}]
        dict set buses $net [lsort -real [list $edge $far]]
        set edge [expr {$far + $direction * 0.6}]
    }
    return $buses
}

# outer edge of a bus set: the end of a track that reaches the net's bus
proc track_end {buses net side} {
    lassign [dict get $buses $net] x1 x2
    return [expr {$side eq "left" ? $x1 : $x2}]
}

# track to bus: via2 and via3 side by side under the bus
proc stack {buses net y1 y2} {
    lassign [dict get $buses $net] x1 x2
    set middle [expr {($x1 + $x2) / 2.0}]
    rect m3 $x1 $y1 $x2 $y2
    via via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$middle - 0.1}] [expr {$y2 - 0.1}]
    via via3 [expr {$middle + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# supply strap to bus and to the tap ring under the bus's outer 0.9 um
proc supply_stack {buses net side y1 y2} {
    lassign [dict get $buses $net] x1 x2
    set ya [expr {$y1 + 0.1}]
    set yb [expr {$y2 - 0.1}]
    rect m3 $x1 $y1 $x2 $y2
    if {$side eq "left"} {
        via via1 [expr {$x1 + 0.15}] $ya [expr {$x1 + 0.75}] $yb
        via via2 [expr {$x1 + 1.05}] $ya [expr {$x1 + 1.65}] $yb
        via via3 [expr {$x1 + 1.95}] $ya [expr {$x2 - 0.15}] $yb
    } else {
        via via1 [expr {$x2 - 0.75}] $ya [expr {$x2 - 0.15}] $yb
        via via2 [expr {$x2 - 1.65}] $ya [expr {$x2 - 1.05}] $yb
        via via3 [expr {$x1 + 0.15}] $ya [expr {$x2 - 1.95}] $yb
    }
}

proc ring_under {buses net side} {
    lassign [dict get $buses $net] x1 x2
    if {$side eq "left"} {
        return [list $x1 [expr {$x1 + 0.9}]]
    }
    return [list [expr {$x2 - 0.9}] $x2]
}

# mirror

set column_pitch 13.0
set main_pitch 42.0
set cascode_pitch 42.0
proc mirror_x {column} {
    return [expr {($column - 3.5) * $::column_pitch}]
}
proc main_y {row} {
    return [expr {212.0 + $row * $::main_pitch}]
}
proc cascode_y {row} {
    return [expr {$row * $::cascode_pitch}]
}

set mirror_nets {xa xb pin pout vcp vddh}
set mirror_widths {1.4 1.4 1.4 1.4 1.4 3.0}
set mirror_edge [expr {5 * $column_pitch}]
set mirror_left [bus_set [expr {-$mirror_edge}] -1 $mirror_nets $mirror_widths]
set mirror_right [bus_set $mirror_edge 1 $mirror_nets $mirror_widths]
set mirror_bottom -22.6
set mirror_top 402.5

proc track {net y1 y2} {
    global mirror_left mirror_right
    rect m2 [track_end $mirror_left $net left] $y1 [track_end $mirror_right $net right] $y2
    stack $mirror_left $net $y1 $y2
    stack $mirror_right $net $y1 $y2
}

# main rows: source strap on metal2 and metal3, drain tracks xa below and xb above it
set strap_m2 18.1
set strap_m3 17.6
set stack_half 4.1
for {set row -1} {$row <= 4} {incr row} {
    set y [main_y $row]
    rect m2 [track_end $mirror_left vddh left] [expr {$y - $strap_m2}] [track_end $mirror_right vddh right] [expr {$y + $strap_m2}]
    rect m3 [track_end $mirror_left vddh left] [expr {$y - $strap_m3}] [track_end $mirror_right vddh right] [expr {$y + $strap_m3}]
    supply_stack $mirror_left vddh left [expr {$y - $stack_half}] [expr {$y + $stack_half}]
    supply_stack $mirror_right vddh right [expr {$y - $stack_half}] [expr {$y + $stack_half}]
    if {$row >= 0 && $row <= 3} {
        track xa [expr {$y - 19.7}] [expr {$y - 18.5}]
        track xb [expr {$y + 18.5}] [expr {$y + 19.7}]
    }
}

# gate tracks between main rows
for {set row -1} {$row <= 3} {incr row} {
    set y [main_y $row]
    track pin [expr {$y + 20.27}] [expr {$y + 21.73}]
}

foreach device $mirror {
    lassign $device name level side row column
    set x [mirror_x $column]
    if {$level eq "m"} {
        set y [main_y $row]
        place dilstim_core_pmain $name main $x $y
        foreach offset $main_columns role {s d s} {
            set cx [expr {$x + $offset}]
            if {$role eq "s"} {
                stripe_via $cx [expr {$y - 0.3}] [expr {$y + 0.3}]
            } elseif {$side eq "a"} {
                stripe_via $cx [expr {$y - 19.4}] [expr {$y - 18.8}]
            } elseif {$side eq "b"} {
                stripe_via $cx [expr {$y + 18.8}] [expr {$y + 19.4}]
            } else {
                stripe_via $cx [expr {$y - 0.3}] [expr {$y + 0.3}]
            }
        }
        foreach offset {-2.495 2.495} {
            via via2 [expr {$x + $offset - 0.25}] [expr {$y - 0.25}] [expr {$x + $offset + 0.25}] [expr {$y + 0.25}]
        }
        if {$side eq "d"} {
            rect m1 [expr {$x - 0.115}] [expr {$y + 19.9}] [expr {$x + 0.115}] [expr {$y + 20.3}]
            rect m1 [expr {$x - 0.115}] [expr {$y - 20.3}] [expr {$x + 0.115}] [expr {$y - 19.9}]
        } else {
            via via1 [expr {$x - 0.3}] [expr {$y + 20.32}] [expr {$x + 0.3}] [expr {$y + 20.58}]
            via via1 [expr {$x - 0.3}] [expr {$y - 20.58}] [expr {$x + 0.3}] [expr {$y - 20.32}]
        }
    }
}

# cascode rows: tracks xa, xb, vddh, pin, pout from the bottom, vcp between rows
for {set row 0} {$row <= 3} {incr row} {
    set y [cascode_y $row]
    track xa [expr {$y - 4.6}] [expr {$y - 3.4}]
    track xb [expr {$y - 2.6}] [expr {$y - 1.4}]
    rect m2 [track_end $mirror_left vddh left] [expr {$y - 0.6}] [track_end $mirror_right vddh right] [expr {$y + 0.6}]
    supply_stack $mirror_left vddh left [expr {$y - 0.6}] [expr {$y + 0.6}]
    supply_stack $mirror_right vddh right [expr {$y - 0.6}] [expr {$y + 0.6}]
    track pin [expr {$y + 1.4}] [expr {$y + 2.6}]
    track pout [expr {$y + 3.4}] [expr {$y + 4.6}]
}
for {set row -1} {$row <= 3} {incr row} {
    set y [cascode_y $row]
    track vcp [expr {$y + 20.27}] [expr {$y + 21.73}]
}

foreach device $mirror {
    lassign $device name level side row column
    set x [mirror_x $column]
    if {$level eq "c"} {
        set y [cascode_y $row]
        place dilstim_core_pcas $name cascode $x $y
        set k 0
        foreach offset $cascode_columns {
            set cx [expr {$x + $offset}]
            set source [expr {$k % 2 == 0}]
            switch -- $side,$source {
                a,1 {stripe_via $cx [expr {$y - 4.3}] [expr {$y - 3.7}]}
                b,1 {stripe_via $cx [expr {$y - 2.3}] [expr {$y - 1.7}]}
                a,0 {stripe_via $cx [expr {$y + 1.7}] [expr {$y + 2.3}]}
                b,0 {stripe_via $cx [expr {$y + 3.7}] [expr {$y + 4.3}]}
                default {stripe_via $cx [expr {$y - 0.3}] [expr {$y + 0.3}]}
            }
            incr k
        }
        if {$side eq "d"} {
            rect m1 [expr {$x - 0.115}] [expr {$y + 19.9}] [expr {$x + 0.115}] [expr {$y + 20.3}]
            rect m1 [expr {$x - 0.115}] [expr {$y - 20.3}] [expr {$x + 0.115}] [expr {$y - 19.9}]
        } else {
            via via1 [expr {$x - 0.3}] [expr {$y + 20.32}] [expr {$x + 0.3}] [expr {$y + 20.58}]
            via via1 [expr {$x - 0.3}] [expr {$y - 20.58}] [expr {$x + 0.3}] [expr {$y - 20.32}]
        }
    }
}

# mirror well, taps between columns and the ring under the vddh buses
set ring_left [lindex [ring_under $mirror_left vddh left] 0]
set ring_right [lindex [ring_under $mirror_right vddh right] 1]
rect nwell [expr {$ring_left - 0.4}] [expr {$mirror_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$mirror_top + 0.4}]
ring n $ring_left $mirror_bottom $ring_right $mirror_top 0.9
set centres {}
for {set row -1} {$row <= 4} {incr row} {
    set y [main_y $row]
    lappend centres [expr {$y - 14.0}] $y [expr {$y + 14.0}]
}
for {set row 0} {$row <= 3} {incr row} {
    set y [cascode_y $row]
    lappend centres [expr {$y - 14.0}] $y [expr {$y + 14.0}]
}

# The tap strips reach vddh through the ring alone. Vias to every row's strap would
# mesh the supply, and the rc netlist would carry more than twice the resistors.
for {set gap 0} {$gap <= 10} {incr gap} {
    set x [expr {[mirror_x [expr {$gap - 1}]] - $column_pitch / 2.0}]
    tap n [expr {$x - 0.3}] $mirror_bottom [expr {$x + 0.3}] $mirror_top $centres
}

# vddh enters in the middle of a metal5 strap that feeds both buses alike
set feed_y1 [expr {[main_y 4] + 3.0}]
set feed_y2 [expr {[main_y 4] + 14.0}]

foreach net $mirror_nets {
    foreach buses [list $mirror_left $mirror_right] {
        lassign [dict get $buses $net] x1 x2
        rect m4 $x1 $mirror_bottom $x2 [expr {$net eq "vddh" ? $feed_y2 : $mirror_top}]
    }
}

set feed_x1 [track_end $mirror_left vddh left]
set feed_x2 [track_end $mirror_right vddh right]
rect m5 $feed_x1 $feed_y1 $feed_x2 $feed_y2
foreach buses [list $mirror_left $mirror_right] {
    lassign [dict get $buses vddh] x1 x2
    via via4 [expr {$x1 + 0.3}] [expr {$feed_y1 + 0.2}] [expr {$x2 - 0.3}] [expr {$feed_y2 - 0.2}]
}

set guard_left [expr {$ring_left - 1.4 - 0.9}]
set guard_right [expr {$ring_right + 1.4 + 0.9}]
ring p $guard_left [expr {$mirror_bottom - 2.3}] $guard_right [expr {$mirror_top + 2.3}] 0.9

# dac

# centred under the mirror, with its ring's top side on the guard ring's bottom side
set dac_x0 -41.5
set dac_y0 [expr {$mirror_bottom - 2.3 + 0.9 - 9.5 - 64.0}]
set dac_pitch_x 11.6
set dac_pitch_y 16.0
proc dac_x {column} {
    return [expr {$::dac_x0 + $column * $::dac_pitch_x}]
}
proc dac_y {row} {
    return [expr {$::dac_y0 + $row * $::dac_pitch_y}]
}

set dac_nets {vsum b0 b1 b2 b3 b4 vbn vss}
set dac_widths {1.4 1.4 1.4 1.4 1.4 1.4 1.4 3.0}
set dac_left [bus_set [expr {$dac_x0 - 17.0}] -1 $dac_nets $dac_widths]
set dac_right [bus_set [expr {$dac_x0 + 100.0}] 1 $dac_nets $dac_widths]
set dac_bottom [expr {[dac_y -1] - 9.4}]
set dac_top [expr {[dac_y 4] + 9.5}]
set bit_tracks {b0 -0.8 b1 0.5 b2 1.8 b3 3.1 b4 4.4 vss 5.7}

proc dac_track {net y1 y2} {
    global dac_left dac_right
    rect m2 [track_end $dac_left $net left] $y1 [track_end $dac_right $net right] $y2
    stack $dac_left $net $y1 $y2
    stack $dac_right $net $y1 $y2
}

set array_left [expr {[dac_x -1] - 4.2}]
set array_right [expr {[dac_x 8] + 6.0}]
for {set row -1} {$row <= 4} {incr row} {
    set y [dac_y $row]
    rect m2 [track_end $dac_left vss left] [expr {$y - 6.7}] [track_end $dac_right vss right] [expr {$y - 4.7}]
    rect m3 [track_end $dac_left vss left] [expr {$y - 6.7}] [track_end $dac_right vss right] [expr {$y - 4.7}]
    rect m3 $array_left [expr {$y - 6.7}] $array_right [expr {$y + 6.5}]
    supply_stack $dac_left vss left [expr {$y - 6.7}] [expr {$y - 4.7}]
    supply_stack $dac_right vss right [expr {$y - 6.7}] [expr {$y - 4.7}]
    if {$row >= 0 && $row <= 3} {
        dac_track vbn [expr {$y - 7.8}] [expr {$y - 7.2}]
        dac_track vsum [expr {$y - 2.8}] [expr {$y - 2.2}]
        foreach {net offset} $bit_tracks {
            dac_track $net [expr {$y + $offset - 0.3}] [expr {$y + $offset + 0.3}]
        }
    }
}

for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        set x [dac_x $column]
        set y [dac_y $row]
        set slot [slot_name $row $column]
        set active [expr {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 7}]
        if {!$active} {
            place dilstim_core_nunit xd_$slot unit $x $y
            foreach offset $unit_columns {
                stripe_via [expr {$x + $offset}] [expr {$y - 6.0}] [expr {$y - 5.4}]
            }
            rect m1 [expr {$x - 0.115}] [expr {$y - 7.3}] [expr {$x + 0.115}] [expr {$y - 6.95}]
        } else {
            set digit [string index [lindex $placement $row] $column]
            set gate [expr {$digit eq "S" ? "vss" : "b$digit"}]
            place dilstim_core_nunit xu_$slot unit $x $y
            place dilstim_core_nswitch xs_$slot switch [expr {$x + 5.0}] [expr {$y - 3.0}]
            stripe_via [expr {$x - 3.89}] [expr {$y - 6.0}] [expr {$y - 5.4}]
            stripe_via [expr {$x + 3.89}] [expr {$y - 6.0}] [expr {$y - 5.4}]
            via via1 [expr {$x - 0.3}] [expr {$y - 7.62}] [expr {$x + 0.3}] [expr {$y - 7.36}]

            # unit drain to switch source on a short metal2 link
            stripe_via $x [expr {$y - 3.73}] [expr {$y - 3.27}]
            stripe_via [expr {$x + 4.605}] [expr {$y - 3.73}] [expr {$y - 3.27}]
            rect m2 [expr {$x - 0.19}] [expr {$y - 3.8}] [expr {$x + 4.795}] [expr {$y - 3.2}]
            stripe_via [expr {$x + 5.395}] [expr {$y - 2.73}] [expr {$y - 2.27}]

            # switch gate up to its bit track
            set track_y [expr {$y + [dict get $bit_tracks $gate]}]
            rect m1 [expr {$x + 4.85}] [expr {$y - 1.84}] [expr {$x + 5.15}] [expr {$track_y + 0.19}]
            stripe_via [expr {$x + 5.0}] [expr {$track_y - 0.13}] [expr {$track_y + 0.13}]
        }
        foreach offset {-2.0 2.0} {
            via via2 [expr {$x + $offset - 0.25}] [expr {$y - 5.95}] [expr {$x + $offset + 0.25}] [expr {$y - 5.45}]
        }
    }
}

# dac substrate taps between columns and the ring under the vss buses, which alone feeds them
set dac_ring_left [lindex [ring_under $dac_left vss left] 0]
set dac_ring_right [lindex [ring_under $dac_right vss right] 1]
# The top side is the mirror's guard ring, whose contacts would crowd a second set.
ring p $dac_ring_left $dac_bottom $dac_ring_right $dac_top 0.9 {left right bottom}
set strips [list [expr {[dac_x -1] - 5.0}]]
for {set column -1} {$column <= 8} {incr column} {
    lappend strips [expr {[dac_x $column] + 6.55}]
}
set centres {}
for {set row -1} {$row <= 4} {incr row} {
    lappend centres [expr {[dac_y $row] - 5.7}]
}
foreach x $strips {
    tap p [expr {$x - 0.3}] $dac_bottom [expr {$x + 0.3}] $dac_top $centres
}

foreach net $dac_nets {
    foreach buses [list $dac_left $dac_right] {
        lassign [dict get $buses $net] x1 x2
        rect m4 $x1 $dac_bottom $x2 $dac_top
    }
}

# ports, in the order of dilstim_core's subcircuit
set number 0
foreach net {vsum vbn b0 b1 b2 b3 b4} {
    lassign [dict get $dac_left $net] x1 x2
    label_port $net metal4 $x1 $dac_bottom $x2 [expr {$dac_bottom + 6.0}] [incr number]
}
foreach net {pin pout vcp} {
    lassign [dict get $mirror_left $net] x1 x2
    label_port $net metal4 $x1 [expr {$mirror_top - 6.0}] $x2 $mirror_top [incr number]
}
label_port vddh metal5 -5.0 [expr {$feed_y1 + 0.2}] 5.0 [expr {$feed_y2 - 0.2}] [incr number]
lassign [dict get $dac_left vss] x1 x2
label_port vss metal4 $x1 $dac_bottom $x2 [expr {$dac_bottom + 6.0}] [incr number]

# source wiring of each mirror side

# Every unit draws the same current, so a side's effective resistance is the mean drop
# from the vddh port to its units' source contacts over the side's current. The two sides
# share the strap, the buses and the rows, and each row and column holds as many A as B
# units, so drops that follow only x or only y fall on both sides alike.
proc source_resistance {} {
    global kit mirror mirror_left feed_y1 feed_y2 strap_m2 strap_m3 stack_half
    set m2 [dict get $kit sheet,m2]
    set m3 [dict get $kit sheet,m3]
    set m4 [dict get $kit sheet,m4]
    set m5 [dict get $kit sheet,m5]

    # feed strap, one half for each bus, carrying half the mirror's current
    lassign [dict get $mirror_left vddh] x1 x2
    set bus_width [expr {$x2 - $x1}]
    set bus_x [expr {($x1 + $x2) / 2.0}]
    set feed [expr {$m5 * abs($bus_x) / ($feed_y2 - $feed_y1)}]
    set feed [expr {$feed + [dict get $kit cut,via4] / [cut_count via4 [expr {$bus_width - 0.6}] [expr {$feed_y2 - $feed_y1 - 0.4}]]}]

    set active {}
    foreach device $mirror {
        lassign $device name level side row column
        if {$level eq "m" && $side ne "d"} {
            lappend active $device
        }
    }
    set per_bus [expr {[llength $active] / 2.0}]

    # bus from the feed down to each row; each row takes half of its current from either bus
    set rows [lsort -integer -unique [lmap device $active {lindex $device 3}]]
    set row_current [expr {$per_bus / [llength $rows]}]
    set bus_drop [dict create]
    set drop 0.0
    set above [expr {($feed_y1 + $feed_y2) / 2.0}]
    set below $per_bus
    foreach row [lsort -integer -decreasing $rows] {
        set y [main_y $row]
        set drop [expr {$drop + $m4 * ($above - $y) / $bus_width * $below}]
        dict set bus_drop $row $drop
        set below [expr {$below - $row_current}]
        set above $y
    }
    set junction [expr {[dict get $kit cut,via3] / [cut_count via3 [expr {$x2 - $x1 - 2.1}] [expr {2 * $stack_half - 0.2}]]}]

    # row strap, metal2 and metal3 in parallel, fed at both ends
    set per_length [expr {1.0 / (2 * $strap_m2 / $m2 + 2 * $strap_m3 / $m3)}]
    set a [expr {-$bus_x}]
    set b $bus_x
    set span [expr {$b - $a}]

    # unit: each source stripe is fed by a via1 at its middle, carries its contacts'
    # current along 19.7 um of metal1 each way and serves one finger, half the unit
    set m1 [dict get $kit sheet,m1]
    set stripe [expr {[dict get $kit cut,via1] / [cut_count via1 0.26 0.6] \
        + $m1 * 19.7 / 0.23 / 3.0 / 2.0 + [dict get $kit cut,mcon] / [cut_count mcon 0.17 39.88]}]
    set unit [expr {0.5 * $stripe}]

    set sums [dict create a 0.0 b 0.0]
    set counts [dict create a 0 b 0]
    foreach device $active {
        lassign $device name level side row column
        set x [mirror_x $column]
        set strap 0.0
        foreach other $active {
            if {[lindex $other 3] != $row} {
                continue
            }
            set xo [mirror_x [lindex $other 4]]
            set low [expr {min($x, $xo)}]
            set high [expr {max($x, $xo)}]
            set strap [expr {$strap + $per_length * ($low - $a) * ($b - $high) / $span}]
        }
        set v [expr {$feed * $per_bus + [dict get $bus_drop $row] + $junction * $row_current \
            + $strap + $unit}]
        dict set sums $side [expr {[dict get $sums $side] + $v}]
        dict incr counts $side
    }
    set result {}
    foreach side {a b} {
        lappend result [expr {[dict get $sums $side] / [dict get $counts $side] / [dict get $counts $side]}]
    }
    return $result
}

lassign [source_resistance] ohm_a ohm_b
set straps [format "mirror_a_source_ohm = %.4f\nmirror_b_source_ohm = %.4f\n" $ohm_a $ohm_b]
puts -nonewline $straps
spit dilstim_core.straps $straps
spit dilstim_core.units "# name kind x y, um\n[join $units "\n"]\n"

select top cell
puts "dilstim_core: [join [lmap v [box values] {format %.2f [expr {$v / 200.0}]}] { }] um"
writeall force dilstim_core dilstim_core_pmain dilstim_core_pcas dilstim_core_nunit dilstim_core_nswitch
gds write dilstim_core.gds
quit -noprompt
