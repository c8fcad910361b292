# After the stock final report (POST_FINAL_REPORT_TCL), on the final
# extraction: the worst setup (max: setup, recovery, the max delay) and hold
# (min: hold, removal) slack at each of the flow's corners, one line each, in
# the flow's reports as 6_corners.rpt, followed by each corner's worst paths.
# flow/run.py reads the lines "slack CORNER setup|hold VALUE" (ns).
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set out [open $rpt w]
puts $out "# worst slack at each corner of CORNERS = $::env(CORNERS), ns, 5% derate from the SDC"
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        puts $out [format "slack %s %s %.4f" $corner $check [worst_slack $side -corner $corner]]
    }
}
close $out
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -corner $corner -path_delay $side -group_path_count 3 \
            -format full_clock_expanded >> $rpt
    }
}
