# one corner's timing of the routed design, run by flow.tcl in openroad
foreach name {STA_CORNER STA_LIBERTY STA_DATABASE STA_PARASITICS STA_SDC STA_REPORTS} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set corner $env(STA_CORNER)

read_liberty $env(STA_LIBERTY)
read_db $env(STA_DATABASE)
read_spef $env(STA_PARASITICS)

set ::clock_tree_built 1
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -digits 4 -fields {slew cap} > [file join $env(STA_REPORTS) setup_$corner.rpt]
report_checks -path_delay min -digits 4 -fields {slew cap} > [file join $env(STA_REPORTS) hold_$corner.rpt]
check_setup -verbose > [file join $env(STA_REPORTS) check_$corner.rpt]
