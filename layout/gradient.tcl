#!/usr/bin/env tclsh
# tclsh layout/gradient.tcl -netlist FILE -units FILE -top CELL -bench DECK -coeffs {a b c d e} -out DIR
#
# The netlist is a flat extraction whose transistors are named X<unit> or X<unit>__f<finger>
# (layout/extract.py writes the core's so). Every transistor of the top subcircuit gets a
# gate offset dVT = a x + b y + c x^2 + d y^2 + e x y (volts, x and y in um of its unit about
# the units' centroid), and the bench deck is run on that copy. A unit in the layout without
# coordinates, or coordinates without a unit, stops the step.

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

proc offset {coeffs x y} {
    lassign $coeffs a b c d e
    return [expr {$a * $x + $b * $y + $c * $x * $x + $d * $y * $y + $e * $x * $y}]
}

# the model of an instance line: its last field that is not a parameter
proc instance_model {fields} {
    set model ""
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] < 0} {
            set model $field
        }
    }
    return $model
}

proc apply_gradient {lines top units coeffs} {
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
    set found_top 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $top}]
            set found_top [expr {$found_top || $inside}]
        } elseif {$head eq ".ends"} {
            set inside 0
        }
        if {!$inside || ![string match x* $head]} {
            lappend output $line
            continue
        }
        set polarity [device_polarity [instance_model $fields]]
        if {$polarity eq ""} {
            lappend output $line
            continue
        }
        # X<unit> or X<unit>__f<finger>: drain, gate, source, body
        set device [string range [lindex $fields 0] 1 end]
        regsub {__f[0-9]+$} $device "" name
        if {![dict exists $units $name]} {
            fail "transistor $name of the layout has no coordinates in the units file"
        }
        dict set seen $name 1
        lassign [dict get $units $name] x y
        set shift [offset $coeffs [expr {$x - $centre_x}] [expr {$y - $centre_y}]]
        set net [lindex $fields 2]
        set inner "${device}_gate_vt"
        lset fields 2 $inner
        # a higher threshold lowers an nfet's gate drive and raises a pfet's gate voltage.
        # gradient_scale lets a bench take the same netlist without the gradient
        set value "{gradient_scale*[format %.9g $shift]}"
        if {$polarity eq "n"} {
            lappend output "vvt_$device $net $inner dc $value"
        } else {
            lappend output "vvt_$device $inner $net dc $value"
        }
        lappend output [join $fields " "]
    }
    if {!$found_top} {
        fail "the netlist has no subcircuit $top"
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
set netlist [option -netlist]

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
