source [file join [file dirname [file normalize [info script]]] setup.tcl]

test flowreport-1 {worst of three path groups, last in the report} {
    worst_slack [file join $cases flow_setup.rpt]
} 149.0480

test flowreport-2 {worst of the same groups, first in the report} {
    worst_slack [file join $cases flow_setup_reversed.rpt]
} 149.0480

test flowreport-3 {a violated slack keeps its sign} {
    worst_slack [file join $cases flow_hold_violated.rpt]
} -0.0425

test flowreport-4 {a report with no paths} -body {
    worst_slack [file join $cases flow_no_paths.rpt]
} -returnCodes error -match glob -result {*flow_no_paths.rpt: no slack found}

test flowreport-5 {a slack that is no number} -body {
    worst_slack [file join $cases flow_garbled.rpt]
} -returnCodes error -match glob -result {*flow_garbled.rpt line 34: unreadable slack '149.18O1   slack (MET)'}

test flowreport-6 {a violated slack without its minus sign} -body {
    worst_slack [file join $cases flow_sign_lost.rpt]
} -returnCodes error -match glob -result {*flow_sign_lost.rpt line 13: slack 0.0425 marked VIOLATED}

test flowreport-7 {a missing report} -body {
    worst_slack [file join $cases flow_absent.rpt]
} -returnCodes error -match glob -result {*flow_absent.rpt: no such report}

test flowreport-8 {final routing count, not an iteration's, and the last antenna check of two} {
    set path [file join $cases flow_route.json]
    list [flow_metric $path detailedroute__route__drc_errors] \
        [flow_metric $path detailedroute__antenna__violating__nets]
} {3 1}

test flowreport-9 {a count that is no number} -body {
    flow_metric [file join $cases flow_route_garbled.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*metric detailedroute__route__drc_errors is '1O', not a count}

test flowreport-10 {a count cut off} -body {
    flow_metric [file join $cases flow_route_garbled.json] detailedroute__antenna__violating__nets
} -returnCodes error -match glob -result {*flow_route_garbled.json: no metric detailedroute__antenna__violating__nets}

test flowreport-11 {a negative count} -body {
    set path [makeFile "{\"route__drc_errors\": -1}" negative.json]
    flow_metric $path route__drc_errors
} -returnCodes error -match glob -result {*metric route__drc_errors is '-1', not a count}

test flowreport-12 {a missing metrics file} -body {
    flow_metric [file join $cases flow_absent.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*flow_absent.json: no such report}

test flowreport-13 {a clean check_setup report and one with warnings} {
    list [setup_warnings [file join $cases empty.txt]] \
        [llength [setup_warnings [file join $cases flow_check_warning.rpt]]]
} {{} 3}

test flowreport-14 {a missing check_setup report} -body {
    setup_warnings [file join $cases flow_absent.rpt]
} -returnCodes error -match glob -result {*flow_absent.rpt: no such report}

test flowreport-15 {an area written twice, the last entry} {
    set path [makeFile "{\"finish__design__instance__area__stdcell\": 4821.3,\n\"finish__design__instance__area__stdcell\": 9642.6768}" area.json]
    flow_number $path finish__design__instance__area__stdcell
} 9642.6768

test flowreport-16 {an area that is negative} -body {
    set path [makeFile "{\"finish__design__instance__area__stdcell\": -1.5}" negative_area.json]
    flow_number $path finish__design__instance__area__stdcell
} -returnCodes error -match glob -result {*metric finish__design__instance__area__stdcell is '-1.5', not a number of zero or more}

test flowreport-17 {an area that is no number} -body {
    set path [makeFile "{\"finish__design__instance__area__stdcell\": \"nan\"}" garbled_area.json]
    flow_number $path finish__design__instance__area__stdcell
} -returnCodes error -match glob -result {*metric finish__design__instance__area__stdcell is '"nan"', not a number of zero or more}

cleanupTests
