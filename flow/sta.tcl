# Pre-layout timing of lepsa_logic at one corner: sta -exit flow/sta.tcl (OUT and CORNER from make)
set out $::env(OUT)
suppress_msg 1212
set corner $::env(CORNER)
set lib_dir $::env(FLOW_HOME)/platforms/asap7/lib/NLDM
set tag [dict get {slow SS fast FF} $corner]

foreach name [list AO_RVT_${tag}_nldm_211120 INVBUF_RVT_${tag}_nldm_220122 \
                  OA_RVT_${tag}_nldm_211120 SIMPLE_RVT_${tag}_nldm_211120] {
    read_liberty $lib_dir/asap7sc7p5t_$name.lib.gz
}
read_liberty $lib_dir/asap7sc7p5t_SEQ_RVT_${tag}_nldm_220123.lib

read_verilog $out/lepsa_logic.v
link_design lepsa_logic
read_sdc flow/constraints.sdc

# Before placement the synchronised resets drive every flip-flop through one cell, so their
# recovery and removal are left out here. The flow builds no tree for them (design review, V8).
set_false_path -from [get_cells {lane_reset_stages[1]_reg cfg_reset_stages[1]_reg}]

# Summary first, then the paths behind it
puts "corner $corner"
report_worst_slack -max -digits 1
report_worst_slack -min -digits 1
report_tns -digits 1

# Worst setup and hold slack and failing endpoints of each module. A search frees the paths of
# the one before, so every figure is taken at once.
proc worst_slack {pins delay} {
    set paths [find_timing_paths -path_delay $delay -to $pins]
    if {[llength $paths] == 0} {
        return ""
    }
    return [format %.1f [get_property [lindex $paths 0] slack]]
}

proc module_slack {name prefix} {
    set pins {}
    foreach cell [all_registers -cells] {
        if {[regexp "^$prefix\[./\]" [get_full_name $cell]]} {
            lappend pins [get_pins [get_full_name $cell]/D]
        }
    }
    if {[llength $pins] == 0} {
        puts [format "%-12s no flip-flop" $name]
        return
    }
    set setup [worst_slack $pins max]
    set hold [worst_slack $pins min]
    set failing [find_timing_paths -path_delay max -to $pins -slack_max 0 -group_path_count 10000]
    puts [format "%-12s setup %8s ps  hold %8s ps  %4d endpoints failing" $name $setup $hold \
              [llength $failing]]
}
foreach {name prefix} {gearbox u_gearbox prbs7_check u_prbs cdr_filter u_cdr boost_adapt u_boost
                       calib u_calib sequencer u_sequencer regs u_regs} {
    module_slack $name $prefix
}

report_checks -path_delay max -group_path_count 12 -endpoint_path_count 1 -format end
report_checks -path_delay min -group_path_count 12 -endpoint_path_count 1 -format end
report_checks -path_delay max -fields {fanout} -digits 1
report_checks -path_delay min -digits 1
