# Sign-off timing of the routed midlife_ctrl, one corner
source [file join [file dirname [info script]] load_routed.tcl]
set digits 4

# Report worst slacks
close [open $report w]
section $report "worst slack"
report_worst_slack -max -digits $digits >> $report
report_worst_slack -min -digits $digits >> $report

# Report the worst path to each array-facing output
# The clock tree is listed cell by cell, because acc is CLK through the clock
# gate and its path would otherwise give no slew at the port.
section $report "array outputs"
set array_outputs [get_ports {row[*] acc rd wr swr wdata[*] collapse reset}]
report_checks -to $array_outputs -path_delay max -group_path_count 1000 -endpoint_path_count 1 \
    -format full_clock_expanded -fields {slew cap} -digits $digits >> $report

# Report setup and hold at each input pin
foreach check {max min} {
    section $report "inputs $check"
    foreach port [get_ports {rst_n ce we swe poll addr[*] din[*] sdin}] {
        report_checks -from $port -path_delay $check -format full -digits $digits >> $report
    }
}

# Count antenna violations on the routed nets
set antennas [check_antennas -report_file [file rootname $report].antennas]
section $report "antennas"
set file [open $report a]
puts $file "antenna violations $antennas"
close $file
section $report "end"
