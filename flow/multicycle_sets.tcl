# Registers of the two-cycle sets, as flow/constraints.sdc builds them from the netlist
# Run from the project's root: NETLIST=<netlist> SDC=<constraints> sta -no_init -exit flow/multicycle_sets.tcl
suppress_msg 1212
set lib_dir $::env(FLOW_HOME)/platforms/asap7/lib/NLDM

foreach name {AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120
              SIMPLE_RVT_SS_nldm_211120} {
    read_liberty $lib_dir/asap7sc7p5t_$name.lib.gz
}
read_liberty $lib_dir/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib

read_verilog $::env(NETLIST)
link_design lepsa_logic
source $::env(SDC)

foreach set_name {tick between} {
    set cells [set ${set_name}_cells]
    puts "set $set_name [llength $cells]"
    foreach cell $cells {
        puts "register $set_name [get_full_name $cell] [get_property [get_lib_cells -of_objects $cell] name]"
    }
}
puts "registers done"
