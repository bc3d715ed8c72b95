#!/usr/bin/env tclsh
# tclsh layout/gradient.tcl -units FILE -top CELL -bench DECK -coeffs {a b c d e} -out DIR
#     (-layout CELL.mag | -netlist FILE)
#
# Every transistor of the extracted netlist gets a gate offset
# dVT = a x + b y + c x^2 + d y^2 + e x y (volts, x and y in um about the units' centroid),
# and the bench deck is run on that copy. A unit in the layout without coordinates, or
# coordinates without a unit, stops the step.

proc fail {message} {
    puts stderr "gradient: $message"
    exit 1
}

proc option {name {default ""}} {
    global options
    if {[dict exists $options $name]} {
        return [dict get $options $name]
    }
    if {$default eq ""} {
        fail "missing option $name"
    }
    return $default
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# units file: name kind x y, in um

proc read_units {path} {
    set units [dict create]
    set number 0
    foreach line [split [read_file $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4} {
            fail "$path:$number: expected name, kind, x and y"
        }
        lassign $line name kind x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            fail "$path:$number: coordinates are not numbers"
        }
        if {[dict exists $units $name]} {
            fail "$path:$number: unit $name listed twice"
        }
        dict set units $name [list $x $y]
    }
    if {[dict size $units] == 0} {
        fail "$path: no units"
    }
    return $units
}

# hierarchical extraction in magic, one folder for its .ext files

proc extract {layout top out} {
    global env
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $out extract.tcl]
    set folder [file normalize [file dirname $layout]]
    set out [file normalize $out]
    write_file $script [join [list \
        "path search \[concat $folder \[path search\]\]" \
        "load $top -silent" \
        "extract path $out" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice hierarchy on" \
        "ext2spice -p $out -o $out/$top.spice $top" \
        "quit -noprompt"] "\n"]
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script >& [file join $out extract.log]}]} {
        fail "magic extraction failed, see [file join $out extract.log]"
    }
    set netlist [file join $out $top.spice]
    if {![file exists $netlist]} {
        fail "magic wrote no netlist, see [file join $out extract.log]"
    }
    return $netlist
}

# spice lines with continuations joined

proc spice_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc device_polarity {model} {
    if {[string match "*nfet*" $model]} {
        return n
    }
    if {[string match "*pfet*" $model]} {
        return p
    }
    return ""
}

# each subcircuit holding transistors: the index of its gate port and its polarity

proc transistor_cells {lines} {
    set cells [dict create]
    set cell ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt {
                set cell [lindex $fields 1]
                set ports [lrange $fields 2 end]
            }
            .ends {
                set cell ""
            }
            x* {
                if {$cell eq ""} {
                    continue
                }
                set model ""
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] < 0} {
                        set model $field
                    }
                }
                set polarity [device_polarity $model]
                if {$polarity eq ""} {
                    continue
                }
                set gate [lsearch -exact $ports [lindex $fields 2]]
                if {$gate < 0} {
                    fail "cell $cell: the gate of a transistor is not a port"
                }
                if {[dict exists $cells $cell] && [dict get $cells $cell] ne [list $gate $polarity]} {
                    fail "cell $cell holds transistors on different gates"
                }
                dict set cells $cell [list $gate $polarity]
            }
        }
    }
    return $cells
}

proc offset {coeffs x y} {
    lassign $coeffs a b c d e
    return [expr {$a * $x + $b * $y + $c * $x * $x + $d * $y * $y + $e * $x * $y}]
}

proc apply_gradient {lines top units coeffs} {
    set cells [transistor_cells $lines]

    set count 0
    set sum_x 0.0
    set sum_y 0.0
    dict for {name position} $units {
        lassign $position x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        incr count
    }
    set centre_x [expr {$sum_x / $count}]
    set centre_y [expr {$sum_y / $count}]

    set seen [dict create]
    set output {}
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $top}]
        } elseif {$head eq ".ends"} {
            set inside 0
        }
        if {!$inside || ![string match x* $head]} {
            lappend output $line
            continue
        }
        set cell [lindex $fields end]
        if {![dict exists $cells $cell]} {
            lappend output $line
            continue
        }
        set name [string range [lindex $fields 0] 1 end]
        if {![dict exists $units $name]} {
            fail "transistor $name of the layout has no coordinates in the units file"
        }
        dict set seen $name 1
        lassign [dict get $cells $cell] gate polarity
        lassign [dict get $units $name] x y
        set shift [offset $coeffs [expr {$x - $centre_x}] [expr {$y - $centre_y}]]
        set net [lindex $fields [expr {$gate + 1}]]
        set inner "${name}_gate_vt"
        lset fields [expr {$gate + 1}] $inner
        # a higher threshold lowers an nfet's gate drive and raises a pfet's gate voltage.
        # gradient_scale lets a bench take the same netlist without the gradient
        set value "{gradient_scale*[format %.9g $shift]}"
        if {$polarity eq "n"} {
            lappend output "vvt_$name $net $inner dc $value"
        } else {
            lappend output "vvt_$name $inner $net dc $value"
        }
        lappend output [join $fields " "]
    }
    dict for {name position} $units {
        if {![dict exists $seen $name]} {
            fail "unit $name is not in the extracted netlist of $top"
        }
    }
    return [join $output "\n"]
}

proc header {} {
    global env
    if {[info exists env(SIGNOFF_HEADER)]} {
        return ".include $env(SIGNOFF_HEADER)\n"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return ".lib $lib tt\n.temp 27\n.param vdd=3.0\n.param vddl=1.8\n"
}

# run

set options [dict create]
foreach {name value} $argv {
    dict set options $name $value
}
set top [option -top]
set out [option -out]
set coeffs [option -coeffs]
if {[llength $coeffs] != 5} {
    fail "-coeffs takes five numbers, a b c d e"
}
foreach value $coeffs {
    if {![string is double -strict $value]} {
        fail "-coeffs: $value is not a number"
    }
}
file mkdir $out
set units [read_units [option -units]]
if {[dict exists $options -layout]} {
    set netlist [extract [option -layout] $top $out]
} else {
    set netlist [option -netlist]
}

write_file [file join $out gradient_netlist.spice] \
    "* $top with gate offsets from a polynomial gradient\n.param gradient_scale=1\n[apply_gradient [spice_lines [read_file $netlist]] $top $units $coeffs]\n"
write_file [file join $out gradient_header.spice] [header]
set bench [file join $out [file tail [option -bench]]]
file copy -force [option -bench] $bench

set here [pwd]
cd $out
set status [catch {exec ngspice -b [file tail $bench] >& gradient.log} message]
cd $here
set log [read_file [file join $out gradient.log]]
if {$status} {
    fail "ngspice failed: $message, see [file join $out gradient.log]"
}
if {[regexp -nocase -line {^\s*error} $log]} {
    fail "ngspice reported an error, see [file join $out gradient.log]"
}
set figures 0
foreach line [split $log "\n"] {
    if {[regexp {^\s*(gradient_[a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
        puts "$name = $value"
        incr figures
    }
}
if {$figures == 0} {
    fail "the bench printed no figure, see [file join $out gradient.log]"
}
