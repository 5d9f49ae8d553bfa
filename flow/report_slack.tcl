# Worst setup and hold slack of the routed sequencer at each library corner, on its extracted wires

set results $::env(RESULTS_DIR)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_check_types -max_slew -max_capacitance -max_fanout -violators

# one table a corner and check, worst slack of each path group
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "scene $corner $check"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
    }
}

foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4
}
