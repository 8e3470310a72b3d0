#!/usr/bin/env tclsh
# ==============================================================================
# probe_netlist.tcl   Filter netlist with every loop brought out
# ==============================================================================
# Writes khn_core_probed and khn_filter_probed: the output of every
# miller_ota is renamed o_<net> and added to the ports, so a stability bench
# can close each loop through a probe. cm_buffer_probed is the buffer's
# generated netlist with the gate of its inverting input on a port of its
# own (fb), which the filter brings out as o_cmfb. tune_generator_probed has
# the replica's gate on fb in the same way, brought out as o_tunefb beside
# the tuning output net (vqfg). The product netlists are not touched.
#
#   tclsh scripts/probe_netlist.tcl CORE FILTER CM_BUFFER TUNE_GENERATOR OUT

proc probed {path} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set outputs {}
    set tuning {}
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set last [lindex $words end]
        set instance [string match -nocase x* [lindex $words 0]]

        # amplifier output
        if {$instance && $last eq "miller_ota"} {
            if {[llength $words] != 8} {
                error "$path: miller_ota instance without six nodes: $line"
            }
            set output [lindex $words 5]
            lappend outputs $output
            set line [join [lreplace $words 5 5 o_$output] " "]
        } elseif {$instance && $last eq "cm_buffer"} {
            set line [join [concat [lrange $words 0 end-1] o_cmfb cm_buffer_probed] " "]
        } elseif {$instance && $last eq "tune_generator"} {
            if {[llength $words] != 8} {
                error "$path: tune_generator instance without six nodes: $line"
            }
            lappend tuning [lindex $words 5]
            set line [join [concat [lrange $words 0 end-1] o_tunefb tune_generator_probed] " "]
        } elseif {$instance && $last eq "khn_core"} {
            set line [join [concat [lrange $words 0 end-1] o_bp o_lp khn_core_probed] " "]
            lappend outputs bp lp
        } elseif {[regexp -nocase {^\.include\s} $line]} {
            continue
        }
        lappend result $line
    }
    return [list $result $outputs $tuning]
}

proc rename_subckt {lines name ports} {
    set result {}
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set line [regsub "$name" $line ${name}_probed]
            append line " [join $ports " "]"
        } elseif {[regexp -nocase "^\\.ends\\s+$name" $line]} {
            set line ".ends ${name}_probed"
        }
        lappend result $line
    }
    return $result
}

# Generated leaf with the gate of one device on the port fb. The device is
# the one of the given model whose gate is on net; exactly one must be found.
proc opened {path cell net model} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set result {}
    set found 0
    set headers 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp "^\\*\\*\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            set line ".subckt ${cell}_probed $ports fb"
            incr headers
        } elseif {[regexp {^\*\*\.ends} $line]} {
            set line ".ends ${cell}_probed"
            incr headers
        } elseif {[regexp {^\.end\s*$} $line]} {
            continue
        } elseif {[string match -nocase xm* [lindex $words 0]] && [lindex $words 2] eq $net
                  && [string match *$model* [lindex $words 5]]} {
            set line [join [lreplace $words 2 2 fb] " "]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} {
        error "$path: $found $model gates on $net, expected one"
    }
    if {$headers != 2} {
        error "$path: no commented .subckt $cell and .ends pair"
    }
    return $result
}

lassign $argv core_path filter_path buffer_path tune_path out_path
if {$out_path eq ""} {
    puts stderr "usage: probe_netlist.tcl CORE FILTER CM_BUFFER TUNE_GENERATOR OUT"
    exit 2
}

lassign [probed $core_path] core_lines core_outputs
lassign [probed $filter_path] filter_lines filter_outputs tuning
if {$core_outputs ne {bp lp} || [lsort $filter_outputs] ne {bp hp lp}} {
    puts stderr "probe_netlist: unexpected amplifier outputs: core $core_outputs, filter $filter_outputs"
    exit 1
}
if {[llength $tuning] != 1} {
    puts stderr "probe_netlist: [llength $tuning] tune_generator instances in $filter_path, expected one"
    exit 1
}

if {[catch {
    set buffer_lines [opened $buffer_path cm_buffer vcm nfet]
    set tune_lines [opened $tune_path tune_generator vqfg pfet]
} message]} {
    puts stderr "probe_netlist: $message"
    exit 1
}

set core_ports {}
foreach output $core_outputs {
    lappend core_ports o_$output
}
set filter_ports [list o_hp o_bp o_lp o_cmfb [lindex $tuning 0] o_tunefb]

set channel [open $out_path w]
puts $channel "* Generated by scripts/probe_netlist.tcl from $core_path, $filter_path, $buffer_path and $tune_path; do not edit."
puts $channel [join [rename_subckt $core_lines khn_core $core_ports] "\n"]
puts $channel [join [rename_subckt $filter_lines khn_filter $filter_ports] "\n"]
puts $channel [join $buffer_lines "\n"]
puts $channel [join $tune_lines "\n"]
close $channel
