# Routed midlife_ctrl with one Liberty corner
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC FLOW_HARNESS_LOADS FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts "load_routed: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)

proc section {report name} {
    set file [open $report a]
    puts $file "== $name"
    close $file
}

# Load the routed design with one corner, and the SDC with its 5% derates
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)

# Load each port like the kit buffer it drives in the co-simulation harness
source $::env(FLOW_HARNESS_LOADS)

# Read the parasitics after the loads, which OpenSTA otherwise times wrongly
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
