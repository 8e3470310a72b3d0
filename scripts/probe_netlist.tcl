#!/usr/bin/env tclsh
# ==============================================================================
# probe_netlist.tcl   Filter netlist with every loop brought out
# ==============================================================================
# Writes khn_core_probed and khn_filter_probed: the output of every
# miller_ota is renamed o_<net> and added to the ports, so a stability bench
# can close each loop through a probe. cm_buffer_probed is the buffer's
# generated netlist with the gate of its inverting input on a port of its
# own (fb), which the filter brings out as o_cmfb. gate_bias_probed has the
# gates of both replicas on ports of their own (fba, fbc) beside the
# followers' outputs (aq, cq); the filter brings them out as gbN_aq, gbN_fba,
# gbN_cq and gbN_fbc for the gate_bias instances in order. The product
# netlists are not touched.
#
#   tclsh scripts/probe_netlist.tcl CORE FILTER CM_BUFFER GATE_BIAS OUT

# Lines of a netlist with every continuation joined to its card
proc joined {path} {
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] "\n"] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

proc probed {path} {
    set lines [joined $path]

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
        } elseif {$instance && $last eq "gate_bias"} {
            if {[llength $words] != 11} {
                error "$path: gate_bias instance without nine nodes: $line"
            }
            set index [expr {[llength $tuning] + 1}]
            set ports [list gb${index}_aq gb${index}_fba gb${index}_cq gb${index}_fbc]
            lappend tuning $ports
            set line [join [concat [lrange $words 0 end-1] $ports gate_bias_probed] " "]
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

# Generated leaf with the gate of one device on a port of its own for each
# {net port} pair. The device is the one of the given model whose gate is on
# net, and exactly one must be found. With inner set, each net is a port too,
# ahead of its gate's port.
proc opened {path cell pairs model {inner 0}} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set extra {}
    foreach {net port} [concat {*}$pairs] {
        if {$inner} {
            lappend extra $net
        }
        lappend extra $port
        set found($net) 0
    }
    set result {}
    set headers 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp "^\\*\\*\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            set line ".subckt ${cell}_probed $ports [join $extra " "]"
            incr headers
        } elseif {[regexp {^\*\*\.ends} $line]} {
            set line ".ends ${cell}_probed"
            incr headers
        } elseif {[regexp {^\.end\s*$} $line]} {
            continue
        } elseif {[string match -nocase xm* [lindex $words 0]] && [info exists found([lindex $words 2])]
                  && [string match *$model* [lindex $words 5]]} {
            set net [lindex $words 2]
            set line [join [lreplace $words 2 2 [dict get [concat {*}$pairs] $net]] " "]
            incr found($net)
        }
        lappend result $line
    }
    foreach {net port} [concat {*}$pairs] {
        if {$found($net) != 1} {
            error "$path: $found($net) $model gates on $net, expected one"
        }
    }
    if {$headers != 2} {
        error "$path: no commented .subckt $cell and .ends pair"
    }
    return $result
}

lassign $argv core_path filter_path buffer_path bias_path out_path
if {$out_path eq ""} {
    puts stderr "usage: probe_netlist.tcl CORE FILTER CM_BUFFER GATE_BIAS OUT"
    exit 2
}

lassign [probed $core_path] core_lines core_outputs
lassign [probed $filter_path] filter_lines filter_outputs tuning
if {$core_outputs ne {bp lp} || [lsort $filter_outputs] ne {bp hp lp}} {
    puts stderr "probe_netlist: unexpected amplifier outputs: core $core_outputs, filter $filter_outputs"
    exit 1
}
if {[llength $tuning] != 2} {
    puts stderr "probe_netlist: [llength $tuning] gate_bias instances in $filter_path, expected two"
    exit 1
}

if {[catch {
    set buffer_lines [opened $buffer_path cm_buffer {{vcm fb}} nfet]
    set bias_lines [opened $bias_path gate_bias {{aq fba} {cq fbc}} pfet 1]
} message]} {
    puts stderr "probe_netlist: $message"
    exit 1
}

set core_ports {}
foreach output $core_outputs {
    lappend core_ports o_$output
}
set filter_ports [concat o_hp o_bp o_lp o_cmfb {*}$tuning]

set channel [open $out_path w]
puts $channel "* Generated by scripts/probe_netlist.tcl from $core_path, $filter_path, $buffer_path and $bias_path; do not edit."
puts $channel [join [rename_subckt $core_lines khn_core $core_ports] "\n"]
puts $channel [join [rename_subckt $filter_lines khn_filter $filter_ports] "\n"]
puts $channel [join $buffer_lines "\n"]
puts $channel [join $bias_lines "\n"]
close $channel
