# Read power of the routed midlife_ctrl at typical
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC FLOW_HARNESS_LOADS FLOW_VCD FLOW_SCOPE FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts "power: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)

# Load the routed design at typical
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
source $::env(FLOW_HARNESS_LOADS)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Take the activity of back-to-back reads
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

# Report power and how much of the design the activity covers
set file [open $report w]
puts $file "== activity"
close $file
report_activity_annotation >> $report
set file [open $report a]
puts $file "== power"
close $file
report_power -digits 6 >> $report
set file [open $report a]
puts $file "== end"
close $file
