set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require tanseed::measure
namespace import ::tanseed::measure::*
source [file join $root benches multivibrator_runs.tcl]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh tools/plots.tcl RUN_FOLDER RUN_NAME"
}
lassign $argv run run_name
set corners {tt slow fast}
set colours {tt #1f4e9c slow #2e8b3a fast #c0392b}
set data [file join $root build plots]
set pictures [file join $root doc plots]

# every input is checked before anything is drawn
set inputs {}
foreach corner $corners {
    foreach name {return_map.txt trim.txt command.log} {
        lappend inputs [file join $run orbit $corner $name]
    }
}
lappend inputs [file join $run orbit tt record.txt] [file join $run orbit tt header.spice] \
    [file join $run model tt model.txt] [file join $run top tt top.txt] [file join $run top tt run.sp] \
    [file join $run model tt dual_coupled_a.txt] [file join $run model tt dual_coupled_bit.txt]
foreach path $inputs {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing or unreadable"
    }
}
file mkdir $data $pictures

proc read_lines {path} {
    split [string trimright [read_text $path] \n] \n
}

# the "name = value" lines a bench prints
proc printed_figure {path name} {
    foreach line [read_lines $path] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    fail "$path holds no $name"
}

proc deck_parameter {path name} {
    foreach line [read_lines $path] {
        if {[regexp -nocase "^\\.param\\s.*\\m$name=(\\S+)" $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    fail "$path sets no .param $name"
}

# a figure recomputed here must match the one the bench printed in command.log
proc check_figure {folder name value tolerance} {
    set printed [printed_figure [file join $folder command.log] $name]
    if {abs($value - $printed) > $tolerance} {
        fail "$folder: $name is $value here, the bench printed $printed"
    }
}

proc write_data {name lines} {
    global data
    set path [file join $data $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc quoted {text} {
    string cat \" [string map {\\ \\\\ \" \\\" \n \\n} $text] \"
}

proc draw {name commands} {
    global data pictures
    set picture [file join $pictures $name.png]
    set script [file join $data $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 800,500 font 'DejaVu Sans,10'"
    puts $channel "set output [quoted $picture]"
    puts $channel $commands
    puts $channel "unset output"
    close $channel
    file delete $picture
    if {[catch {exec gnuplot $script} message]} {
        file delete $picture
        fail "gnuplot $script: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        fail "gnuplot wrote no $picture"
    }
}

# return map
set plots {}
foreach corner $corners {
    set folder [file join $run orbit $corner]
    if {[catch {
        set pairs [read_pairs [file join $folder return_map.txt]]
        set fit [fit_map $pairs]
        set slopes [branch_slopes $fit]
    } message]} {
        fail $message
    }
    if {[dict get $fit a] eq ""} {
        fail "$folder: the v_c map fits one polynomial, so it has no switch point"
    }
    check_figure $folder switch_point_v [dict get $fit a] 1e-4
    foreach {slope name} {md_top md_slope_top md_switch md_slope_switch
            follower_switch follower_slope_switch} {
        check_figure $folder $name [dict get $slopes $slope] 1e-3
    }
    check_figure $folder follower_slope_far [dict get [far_end_slope $pairs [dict get $fit a]] slope] 1e-3

    # The legend takes the bench's exponent. An orbit of the map fitted to the
    # rounded pairs of return_map.txt drifts from the bench's by about 0.005.
    set exponent [printed_figure [file join $folder command.log] lyapunov]

    set curve {}
    set ends [list [dict get $fit lo] [dict get $fit a] [dict get $fit hi]]
    foreach branch [dict get $fit branches] from [lrange $ends 0 1] to [lrange $ends 1 2] {
        for {set step 0} {$step <= 100} {incr step} {
            set x [expr {$from + ($to - $from) * $step / 100.0}]
            lappend curve [format "%.6f %.6f" $x [::tanseed::measure::poly_value $branch $x]]
        }
        lappend curve ""
    }
    set points [write_data return_map_$corner.txt [lmap pair $pairs {join $pair}]]
    set curve [write_data map_fit_$corner.txt $curve]
    set colour [dict get $colours $corner]
    lappend plots "[quoted $points] using 1:2 with points pointtype 7 pointsize 0.5 linecolor rgb '$colour' notitle" \
        "[quoted $curve] using 1:2 with lines linewidth 2 linecolor rgb '$colour'\
            title '$corner fit, Lyapunov exponent $exponent per cycle'"
}
draw return_map "
set title [quoted "Return map of v_c at three corners, extracted block 1\n$run_name"] noenhanced
set xlabel 'v_{c,n} (V)'
set ylabel 'v_{c,n+1} (V)'
set grid
set key bottom right opaque box Left reverse
set yrange \[0.55:*\]
plot x with lines dashtype 2 linecolor rgb 'gray50' title 'v_{c,n+1} = v_{c,n}', [join $plots {, }]
"

# trim codes
set exponent_plots {}
set rate_plots {}
foreach corner $corners {
    set path [file join $run orbit $corner trim.txt]
    set rows {}
    foreach line [lrange [read_lines $path] 1 end] {
        regsub {\s*;#.*$} $line {} line
        lassign $line code exponent rate
        if {[llength $line] != 4 || ![string is integer -strict $code] || ![string is double -strict $rate]} {
            fail "$path: cannot read \"$line\""
        }

        # a code whose widths could not be fitted has a rate but no exponent
        if {$exponent eq "-"} {
            set exponent NaN
        } elseif {![string is double -strict $exponent]} {
            fail "$path: cannot read \"$line\""
        }
        lappend rows "$code $exponent $rate"
    }
    if {![llength $rows]} {
        fail "$path holds no codes"
    }
    set chosen [printed_figure [file join $run orbit $corner command.log] trim_code]
    set row [lsearch -inline -index 0 $rows $chosen]
    if {$row eq ""} {
        fail "$path has no row for the chosen code $chosen"
    }
    set table [write_data trim_$corner.txt $rows]
    set mark [write_data trim_chosen_$corner.txt [list $row]]
    set colour [dict get $colours $corner]
    foreach column {2 3} name {exponent_plots rate_plots} {
        lappend $name "[quoted $table] using 1:$column with linespoints pointtype 7 linecolor rgb '$colour' title '$corner'" \
            "[quoted $mark] using 1:$column with points pointtype 6 pointsize 3 linewidth 2 linecolor rgb '$colour' notitle"
    }
}
draw trim_codes "
set multiplot layout 2,1 title [quoted "I_bias trim runs at 3.3 V and 27 °C, extracted block 1, chosen code circled\n$run_name"] noenhanced
set xrange \[-0.5:7.5\]
set xtics 1
set grid
set key outside right center vertical Left reverse
set lmargin 10
set rmargin 12
set ylabel 'Lyapunov exponent (1/cycle)'
set format x ''
plot [join $exponent_plots {, }]
unset key
set xlabel 'trim code TRIM\[2:0\]' noenhanced
set ylabel 'mean cycle rate (MHz)'
set format x '%g'
plot [join $rate_plots {, }]
unset multiplot
"

# time density of B at tt, on the orbit bench's grid and bins
set folder [file join $run orbit tt]
set vdd [deck_parameter [file join $folder header.spice] vdd]
set bin 0.030
set span 0.25
if {[catch {
    set record [read_wrdata [file join $folder record.txt] {osc_h c b}]
    set times [dict get $record time]
    set from [expr {$en_delay + $record_skip}]
    set starts [lrange [rises_from $times [dict get $record osc_h] [expr {$vdd / 2}] $from] 0 $record_cycles]
    set grid [uniform_samples $times [dict get $record b] $from [lindex $starts end] 1e-10]
    set median [median $grid]
    set densities [density_bins $grid $median $span $bin]
} message]} {
    fail $message
}
unset grid
check_figure $folder b_median_v $median 5.1e-5
check_figure $folder b_density_per_v [lindex [pick max $densities] 1] 5.1e-5
set lines {}
set index 0
foreach density $densities {
    lappend lines [format "%.5f %.5f" [expr {$median - $span + ($index + 0.5) * $bin}] $density]
    incr index
}
set histogram [write_data b_density.txt $lines]

set levels {}
foreach line [read_lines [file join $run model tt model.txt]] {
    if {[regexp {^vth(\d+) (\S+)$} $line -> code level] && [string is double -strict $level]} {
        dict set levels $code $level
    }
}
if {[dict size $levels] != 16} {
    fail "[file join $run model tt model.txt] holds [dict size $levels] DAC levels, 16 expected"
}
set marks {}
set tics {}
dict for {code level} $levels {
    lappend marks "set arrow from $level, graph 0 to $level, graph 1 nohead front dashtype 2 linecolor rgb 'gray40'"
    lappend tics "'$code' $level"
}
draw b_density "
set title [quoted "Time density of node B at tt, extracted block 1, DAC thresholds from the schematic\n$run_name"] noenhanced
set xlabel 'node B (V)'
set ylabel 'time density (1/V)'
set x2label 'DAC code'
set x2tics ([join $tics {, }])
set xtics nomirror
set xrange \[[expr {$median - $span}]:[expr {$median + $span}]\]
set x2range \[[expr {$median - $span}]:[expr {$median + $span}]\]
set yrange \[0:*\]
set grid ytics
[join $marks \n]
set arrow from $median, graph 0 to $median, graph 1 nohead front linewidth 2 linecolor rgb '#c0392b'
set style fill solid 0.5 border
set boxwidth $bin
set key below horizontal center
plot [quoted $histogram] using 1:2 with boxes linecolor rgb '#1f4e9c' title '30 mV bins, 0.1 ns grid',\
    NaN with lines dashtype 2 linecolor rgb 'gray40' title 'DAC thresholds',\
    NaN with lines linewidth 2 linecolor rgb '#c0392b' title 'median of B, [format %.3f $median] V'
"

# binary search of the whole circuit at tt
set folder [file join $run top tt]
set supply [deck_parameter [file join $folder run.sp] vdig]
set names {clk rst_n en long done bit log_strobe bit_raw code0 code1 code2 code3}
foreach bit {0 1 2 3 4 5 6 7 8 9 10} {
    lappend names log_count$bit
}
lappend names range
if {[catch {
    set record [read_wrdata [file join $folder top.txt] $names]
    set times [dict get $record time]
    set half [expr {$supply / 2.0}]
    set falls [crossings $times [dict get $record clk] $half fall]
    set codes [bus_at $times [lmap bit {0 1 2 3} {dict get $record code$bit}] $falls $supply]
    set steps [dict get [audit_steps $record $supply 16] steps]
    set strobes [crossings $times [dict get $record log_strobe] $half rise]
    set done [lindex [crossings $times [dict get $record done] $half rise] 0]
    set release [lindex [crossings $times [dict get $record rst_n] $half rise] 0]
} message]} {
    fail $message
}
if {$done eq "" || $release eq ""} {
    fail "$folder: RST_N or DONE never rises"
}
set trace [write_data code_trace.txt [lmap time $falls code $codes {format "%.4f %d" [expr {$time * 1e6}] $code}]]
set counts [write_data logged_counts.txt [lmap strobe $strobes step $steps {
    format "%.4f %d" [expr {$strobe * 1e6}] [dict get $step logged]
}]]
set stop [expr {ceil($done * 1e6 / 5.0) * 5 + 5}]
draw calibration_trace "
set title [quoted "Calibration at tt with 16 samples a step, whole circuit with extracted block 1 and the calibrator RTL\n$run_name"] noenhanced
set xlabel 'time (us)'
set ylabel 'DAC code'
set y2label 'logged count of ones'
set xrange \[0:$stop\]
set yrange \[-0.5:15.5\]
set y2range \[0:16.5\]
set ytics 0,1,15 nomirror
set y2tics 0,2,16
set grid xtics ytics
set arrow from [expr {$release * 1e6}], graph 0 to [expr {$release * 1e6}], graph 1 nohead dashtype 2 linecolor rgb 'gray40'
set label 'RST_N, EN' at [expr {$release * 1e6 + 0.5}], graph 0.95 noenhanced
set arrow from [expr {$done * 1e6}], graph 0 to [expr {$done * 1e6}], graph 1 nohead linewidth 2 linecolor rgb '#c0392b'
set label 'DONE' at [expr {$done * 1e6 + 0.5}], graph 0.95 textcolor rgb '#c0392b'
set key top center opaque box spacing 1.4
plot [quoted $trace] using 1:2 with steps linewidth 2 linecolor rgb '#1f4e9c' title 'CODE\[3:0\] at each falling clock edge' noenhanced,\
    [quoted $counts] using 1:2 axes x1y2 with points pointtype 7 pointsize 1.5 linecolor rgb '#2e8b3a' title 'count logged at LOG_STROBE' noenhanced
"

# autocorrelation of channel A and of BIT, the model's coupled pair at tt
set folder [file join $run model tt]
set lines {}
if {[catch {
    foreach name {a bit} {
        set bits($name) [split [string trim [read_text [file join $folder dual_coupled_$name.txt]]] ""]
    }
    check_figure $folder bit_lag1_coupled [lag_correlation [list $bits(bit)] 1] 0.00006
    for {set lag 1} {$lag <= 16} {incr lag} {
        lappend lines [format "%d %.5f %.5f" $lag [lag_correlation [list $bits(a)] $lag] \
            [lag_correlation [list $bits(bit)] $lag]]
    }
} message]} {
    fail $message
}
set count [llength $bits(bit)]
unset bits
set lags [write_data autocorrelation.txt $lines]
set band [expr {3.0 / sqrt($count)}]
draw autocorrelation "
set title [quoted "Autocorrelation of channel A's decisions and of BIT, model at tt, $count bits with k at the coupling limit\n$run_name"] noenhanced
set xlabel 'lag (clocks)'
set ylabel 'correlation'
set xrange \[0.5:16.5\]
set xtics 1,1,16
set grid ytics
set key bottom right opaque box
set style fill solid 0.8
set boxwidth 0.35
plot [quoted $lags] using (\$1 - 0.18):2 with boxes linecolor rgb '#1f4e9c' title 'channel A',\
    [quoted $lags] using (\$1 + 0.18):3 with boxes linecolor rgb '#c0392b' title 'BIT',\
    $band with lines dashtype 2 linecolor rgb 'gray40' title 'three standard errors',\
    -$band with lines dashtype 2 linecolor rgb 'gray40' notitle
"
