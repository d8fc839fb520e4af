namespace eval ::tanseed::measure {
    namespace export read_subckt read_level read_instance block_devices cell_pairs terminal_pairs pair_vector node_vector \
        largest_pair_voltage rail_excursions slice_record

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
            lassign [instance_card $words] model nodes
            if {![dict exists $terminals $model]} {
                error "$path line $number: model $model of [lindex $words 0] is not a known kit device"
            }
            lappend devices [kit_device $path $number $words]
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

    # model and nodes of an x card, parameters dropped
    proc instance_card {words} {
        set fields [lmap word $words {
            if {[string first = $word] >= 0} continue
            set word
        }]
        list [string tolower [lindex $fields end]] [lrange $fields 1 end-1]
    }

    # an x card of a kit device, as its name, model and nodes
    proc kit_device {path number words} {
        variable terminals
        lassign [instance_card $words] model nodes
        if {[llength $nodes] != [llength [dict get $terminals $model]]} {
            error "$path line $number: [lindex $words 0] has [llength $nodes] nodes, $model takes\
                [llength [dict get $terminals $model]]"
        }
        list [lindex $words 0] $model $nodes
    }

    # a level above the leaf blocks: kit devices, instances of other subcircuits and the number of
    # XSPICE cards, which hold the co-simulated logic and its bridges; R and C elements and anything
    # else fail
    proc read_level {path name} {
        variable terminals
        set inside 0
        set ports {}
        set devices {}
        set instances {}
        set logic 0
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
            switch -- [string index $keyword 0] {
                . {
                    if {$keyword ne ".ends"} {
                        error "$path line $number: $keyword inside subcircuit $name"
                    }
                    return [dict create ports $ports devices $devices instances $instances logic $logic]
                }
                a {
                    incr logic
                }
                x {
                    lassign [instance_card $words] model nodes
                    if {[dict exists $terminals $model]} {
                        lappend devices [kit_device $path $number $words]
                    } else {
                        lappend instances [list [lindex $words 0] $model $nodes]
                    }
                }
                default {
                    error "$path line $number: \"[lindex $words 0]\" is neither an x nor an XSPICE card"
                }
            }
        }
        if {$inside} {
            error "$path: subcircuit $name has no .ends"
        }
        error "$path: no subcircuit $name"
    }

    # every kit device below one instance, as its leaf block, instance path, name, model and the raw
    # vector of each terminal. A block is the subcircuit of the same name in folder/NAME.spice. The kit's
    # standard cells run at VDDD and are left out, and any other subcircuit fails.
    proc block_devices {folder cell path vectors} {
        set file [file join $folder $cell.spice]
        set level [read_level $file $cell]
        set ports [dict get $level ports]
        if {[llength $ports] != [llength $vectors]} {
            error "$path has [llength $vectors] nets for the [llength $ports] ports of $cell"
        }
        set result {}
        foreach device [dict get $level devices] {
            lassign $device name model nodes
            set terminals [lmap node $nodes {node_vector $ports $vectors $path $node}]
            lappend result [list $cell $path $name $model $terminals]
        }
        foreach instance [dict get $level instances] {
            lassign $instance name subckt nodes
            if {[string match sg13g2_* $subckt]} {
                continue
            }
            if {![file exists [file join $folder $subckt.spice]]} {
                error "$file: $name is an instance of $subckt, neither a block in $folder nor a kit cell"
            }
            set inner [lmap node $nodes {node_vector $ports $vectors $path $node}]
            lappend result {*}[block_devices $folder $subckt [string tolower $path.$name] $inner]
        }
        return $result
    }

    # terminal pairs of the devices of each block, keyed by block and then by the pair of raw vectors
    proc cell_pairs {devices} {
        set cells [dict create]
        foreach device $devices {
            lassign $device cell path name model vectors
            dict lappend cells $cell [list $path.$name $model $vectors]
        }
        dict map {cell members} $cells {
            terminal_pairs $members
        }
    }

    # points first to last of every vector of a record
    proc slice_record {record first last} {
        dict map {name values} $record {
            lrange $values $first $last
        }
    }

    # highest rise above the supply vector and deepest fall below ground of any of the vectors, in
    # volts, each with its vector; a vector inside the rails gives zero
    proc rail_excursions {record vectors supply} {
        set rail [dict get $record $supply]
        set over {0.0 {}}
        set under {0.0 {}}
        foreach name $vectors {
            if {$name eq "" || $name eq $supply} {
                continue
            }
            set values [dict get $record $name]
            lassign [pick max [lmap value $values top $rail {expr {$value - $top}}]] index high
            lassign [pick min $values] index low
            if {$high > [lindex $over 0]} {
                set over [list $high $name]
            }
            if {-$low > [lindex $under 0]} {
                set under [list [expr {-$low}] $name]
            }
        }
        list $over $under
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
        set vectors [lmap net $nets {
            set net [string tolower $net]
            expr {$net in {0 gnd} ? "" : "v($net)"}
        }]
        node_vector $ports $vectors $instance $node
    }

    # raw vector of a node of the subcircuit at path, given the vectors on its ports
    proc node_vector {ports vectors path node} {
        set index [lsearch -exact [string tolower $ports] [string tolower $node]]
        if {$index >= 0} {
            return [lindex $vectors $index]
        }
        if {[string tolower $node] in {0 gnd}} {
            return ""
        }
        return "v([string tolower $path.$node])"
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
