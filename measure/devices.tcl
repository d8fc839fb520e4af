namespace eval ::tanseed::measure {
    namespace export read_subckt read_instance terminal_pairs pair_vector largest_pair_voltage

    # terminals of the kit's devices, in the order of their subcircuits
    variable terminals [dict create \
        sg13_hv_nmos {d g s b} sg13_hv_pmos {d g s b} \
        sg13_lv_nmos {d g s b} sg13_lv_pmos {d g s b} \
        cap_cmim {plus minus} cparasitic {plus minus} cap_rfcmim {plus minus bn} \
        rppd {1 2 bn} rhigh {1 2 bn} rsil {1 2 bn}]

    # spice cards of a file with continuation lines joined and comments dropped,
    # each as the line number where it starts and its words
    proc spice_cards {path} {
        set channel [open $path r]
        try {
            set lines [split [read $channel] "\n"]
        } finally {
            close $channel
        }
        set cards {}
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            regsub {\s[$;].*$} $line {} line
            if {[string index $line 0] eq "+"} {
                if {![llength $cards]} {
                    error "$path line $number: continuation with no card before it"
                }
                lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
                continue
            }
            lappend cards [list $number $line]
        }
        lmap card $cards {
            lassign $card number text
            set words [split [regsub -all {\s*=\s*} [string trim $text] =] " \t"]
            list $number [lsearch -all -inline -not -exact $words {}]
        }
    }

    # ports, kit devices and plain R and C elements of the first subcircuit of that name,
    # failing on any other card
    proc read_subckt {path name} {
        variable terminals
        set inside 0
        set ports {}
        set devices {}
        set elements {}
        foreach card [spice_cards $path] {
            lassign $card number words
            set keyword [string tolower [lindex $words 0]]
            if {!$inside} {
                if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
                    set inside 1
                    set ports [lmap word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} break
                        set word
                    }]
                }
                continue
            }
            if {$keyword eq ".ends"} {
                if {![llength $devices]} {
                    error "$path: subcircuit $name holds no devices"
                }
                return [dict create ports $ports devices $devices elements $elements]
            }
            if {[string index $keyword 0] in {c r}} {
                lappend elements [plain_element $path $number $words]
                continue
            }
            if {[string index $keyword 0] ne "x"} {
                error "$path line $number: \"[lindex $words 0]\" is neither a kit device instance nor an R or C element"
            }
            set fields [lmap word $words {
                if {[string first = $word] >= 0} continue
                set word
            }]
            set model [string tolower [lindex $fields end]]
            set nodes [lrange $fields 1 end-1]
            if {![dict exists $terminals $model]} {
                error "$path line $number: model $model of [lindex $words 0] is not a known kit device"
            }
            if {[llength $nodes] != [llength [dict get $terminals $model]]} {
                error "$path line $number: [lindex $words 0] has [llength $nodes] nodes, $model takes\
                    [llength [dict get $terminals $model]]"
            }
            lappend devices [list [lindex $words 0] $model $nodes]
        }
        if {$inside} {
            error "$path: subcircuit $name has no .ends"
        }
        error "$path: no subcircuit $name"
    }

    # an R or C element as written by extraction: name, two nodes and a value, nothing else
    proc plain_element {path number words} {
        lassign $words element one other value
        set kind [string tolower [string index $element 0]]
        if {[llength $words] != 4 || [string first = [join $words]] >= 0} {
            error "$path line $number: $element is not \"name node node value\", the only form of\
                [string toupper $kind] element that is read"
        }
        if {![regexp -nocase {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?[a-z]*$} $value]} {
            error "$path line $number: value $value of $element is not a number"
        }
        list $element $kind [list $one $other] $value
    }

    # nets and subcircuit of one instance line of a deck
    proc read_instance {path name} {
        foreach card [spice_cards $path] {
            lassign $card number words
            if {[string equal -nocase [lindex $words 0] $name]} {
                set fields [lmap word $words {
                    if {[string first = $word] >= 0} continue
                    set word
                }]
                if {[llength $fields] < 3} {
                    error "$path line $number: instance $name has no nets"
                }
                return [dict create subckt [lindex $fields end] nets [lrange $fields 1 end-1]]
            }
        }
        error "$path: no instance $name"
    }

    # every pair of distinct nodes that meet at one device, with the devices and terminals between them
    proc terminal_pairs {devices} {
        variable terminals
        set pairs [dict create]
        foreach device $devices {
            lassign $device instance model nodes
            set names [dict get $terminals $model]
            for {set first 0} {$first < [llength $nodes]} {incr first} {
                for {set second [expr {$first + 1}]} {$second < [llength $nodes]} {incr second} {
                    set one [string tolower [lindex $nodes $first]]
                    set other [string tolower [lindex $nodes $second]]
                    if {$one eq $other} {
                        continue
                    }
                    set key [lsort [list $one $other]]
                    dict lappend pairs $key "$instance:[lindex $names $first]-[lindex $names $second]"
                }
            }
        }
        return $pairs
    }

    # raw vector of a subcircuit node seen from the deck; ground gives an empty name
    proc pair_vector {instance ports nets node} {
        set index [lsearch -exact [string tolower $ports] [string tolower $node]]
        if {$index >= 0} {
            set net [string tolower [lindex $nets $index]]
            return [expr {$net in {0 gnd} ? "" : "v($net)"}]
        }
        if {[string tolower $node] in {0 gnd}} {
            return ""
        }
        return "v([string tolower $instance.$node])"
    }

    # largest |v(a) - v(b)| over every pair and time point, as the volts, the pair, its devices and the time
    proc largest_pair_voltage {record pairs vectors} {
        set times [dict get $record time]
        set zero [lrepeat [llength $times] 0.0]
        set best {-1 {} {} {}}
        dict for {pair devices} $pairs {
            set waves [lmap node $pair {
                set name [dict get $vectors $node]
                expr {$name eq "" ? $zero : [dict get $record $name]}
            }]
            lassign [pick max [lmap one [lindex $waves 0] other [lindex $waves 1] {
                expr {abs($one - $other)}
            }]] index volts
            if {$volts > [lindex $best 0]} {
                set best [list $volts $pair $devices [lindex $times $index]]
            }
        }
        if {[lindex $best 0] < 0} {
            error "largest_pair_voltage: no pairs"
        }
        return $best
    }
}
