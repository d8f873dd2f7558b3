# Read power of the routed midlife_ctrl at typical
foreach name {FLOW_VCD FLOW_SCOPE} {
    if {![info exists ::env($name)]} {
        puts "power: $name is not set"
        exit 1
    }
}
source [file join [file dirname [info script]] load_routed.tcl]

# Take the activity of back-to-back reads
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

# Report power and how much of the design the activity covers
close [open $report w]
section $report "activity"
report_activity_annotation >> $report
section $report "power"
report_power -digits 6 >> $report
section $report "end"
