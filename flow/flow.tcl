set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require tanseed::measure
namespace import ::tanseed::measure::worst_slack ::tanseed::measure::flow_metric \
    ::tanseed::measure::flow_number ::tanseed::measure::setup_warnings

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path} {
    if {[catch {open $path r} channel]} {
        return ""
    }
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    join [lrange $lines end-19 end] "\n"
}

# design: configuration, constraints and work folder outside signoff
set designs {
    calibrator {config.mk constraint.sdc flow}
    dual {config_dual.mk constraint_dual.sdc flow-dual}
}
if {$argc > 1 || ($argc == 1 && ![dict exists $designs [lindex $argv 0]])} {
    fail "usage: tclsh flow/flow.tcl ?[join [dict keys $designs] |]?"
}
set design [expr {$argc ? [lindex $argv 0] : "calibrator"}]
lassign [dict get $designs $design] config_name sdc_name build_name

if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build $build_name]
}
set work [file join $folder orfs]
set config [file join $root flow $config_name]
set sdc [file join $root flow $sdc_name]

# every run starts from synthesis
file delete -force $work
file mkdir $folder
set make [list make -C $folder -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1]

# folders and Liberty files as the flow resolves them
if {[catch {exec {*}$make print-RESULTS_DIR print-LOG_DIR \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} settings]} {
    fail "the flow's settings can't be read: $settings"
}
foreach name {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: (\\S.*)\$" $settings -> value]} {
        fail "the flow gives no $name"
    }
    set path($name) [string trim $value]
}
foreach corner {slow fast} {
    set liberty($corner) $path([string toupper $corner]_LIB_FILES)
    if {[llength $liberty($corner)] != 1 || ![file isfile $liberty($corner)]} {
        fail "$corner corner: expected one Liberty file, got '$liberty($corner)'"
    }
}

# synthesis to the extracted final database, without streaming the GDS, which
# nothing here reads
set log [file join $folder flow.log]
if {[catch {exec {*}$make [file join $path(LOG_DIR) 6_report.log] >& $log}]} {
    fail "the flow stopped, see $log:\n[tail_of $log]"
}

# one session per corner, so that no latency of the other corner is mixed in
foreach corner {slow fast} {
    set env(STA_CORNER) $corner
    set env(STA_LIBERTY) $liberty($corner)
    set env(STA_DATABASE) [file join $path(RESULTS_DIR) 6_final.odb]
    set env(STA_PARASITICS) [file join $path(RESULTS_DIR) 6_final.spef]
    set env(STA_SDC) $sdc
    set env(STA_REPORTS) $folder
    set log [file join $folder sta_$corner.log]
    foreach name {setup hold check} {
        file delete [file join $folder ${name}_$corner.rpt]
    }
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit [file join $root flow sta.tcl] >& $log}]} {
        fail "timing at $corner stopped, see $log:\n[tail_of $log]"
    }
}

if {[catch {
    # routing violations left by the detailed router, plus nets that break the antenna rule
    set metrics [file join $path(LOG_DIR) 5_2_route.json]
    set violations [expr {[flow_metric $metrics detailedroute__route__drc_errors]
        + [flow_metric $metrics detailedroute__antenna__violating__nets]}]

    foreach corner {slow fast} {
        set warnings [setup_warnings [file join $folder check_$corner.rpt]]
        if {[llength $warnings]} {
            error "check_setup at $corner:\n[join $warnings \n]"
        }
        set setup($corner) [worst_slack [file join $folder setup_$corner.rpt]]
        set hold($corner) [worst_slack [file join $folder hold_$corner.rpt]]
    }

    # cell area of the finished design, fillers left out by the metric itself. Only the
    # dual prints it, so the one-channel run keeps the figures that its rows read.
    if {$design eq "dual"} {
        set area [flow_number [file join $path(LOG_DIR) 6_report.json] \
            finish__design__instance__area__stdcell]
    }
} message]} {
    fail $message
}

puts "violations = $violations"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $setup($corner)"
    puts "hold_slack_${corner}_ns = $hold($corner)"
}
if {[info exists area]} {
    puts "stdcell_area_um2 = $area"
}
