# tavel_le4 carry delay

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set results $root/build/slice/results/sky130hd/tavel_le4/base
set kit_lib $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set tavel_lib $root/build/lib/tavel_tt.lib
set netlist $results/6_final.v
set spef $results/6_final.spef

set input_slew 0.05
set output_load 0.005

# Read the libraries and the routed netlist
foreach file [list $kit_lib $tavel_lib $netlist] {
    if {![file exists $file]} {
        error "missing $file"
    }
}
puts "carry_delay: reading $kit_lib"
read_liberty $kit_lib
puts "carry_delay: reading $tavel_lib"
read_liberty $tavel_lib
puts "carry_delay: reading $netlist"
read_verilog $netlist
link_design tavel_le4

# Annotate the routed parasitics
if {![file exists $spef]} {
    error "missing $spef"
}
puts "carry_delay: reading $spef"
read_spef $spef
set wires "with routed parasitics"

# Drive CIN and load COUT the same way in both cases
set_input_transition $input_slew [get_ports CIN]
set_load $output_load [get_ports COUT]
puts "carry_delay: CIN slew [expr {$input_slew * 1000}] ps, COUT load [expr {$output_load * 1000}] fF"

set select_pins [get_pins bit*_cfg4/Q]
if {[llength $select_pins] != 4} {
    error "expected 4 select latch outputs, found [llength $select_pins]"
}

# Return the CIN to COUT arrival in ns for one transition at COUT
proc carry_arrival {kind} {
    set ends [find_timing_paths -from [get_ports CIN] -to [get_ports COUT] \
        -unconstrained -path_delay $kind]
    if {[llength $ends] != 1} {
        error "no $kind path from CIN to COUT"
    }
    set points [get_property [lindex $ends 0] points]
    set names {}
    foreach point $points {
        lappend names [get_full_name [get_property $point pin]]
    }
    foreach bit {0 1 2 3} {
        if {[lsearch -exact $names bit${bit}_sel_cout/X] < 0} {
            error "$kind path from CIN to COUT misses bit${bit}_sel_cout"
        }
    }
    return [get_property [lindex $points end] arrival]
}

# Hold every select latch at each adder in turn
foreach {value adder} {0 CMA 1 AMA1} {
    set_case_analysis $value $select_pins
    set rise [carry_arrival max_rise]
    set fall [carry_arrival max_fall]
    set worst [expr {max($rise, $fall)}]
    puts [format "carry_delay: %-4s (select %d) CIN to COUT %.3f ns, rise %.3f ns, fall %.3f ns, %s" \
        $adder $value $worst $rise $fall $wires]
    unset_case_analysis $select_pins
}
