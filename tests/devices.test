source [file join [file dirname [file normalize [info script]]] setup.tcl]

test devices-1 {ports and kit devices, with continuations, inline notes and spaced parameters} {
    set block [read_subckt [file join $cases pairs_block.spice] pairs_block]
    list [dict get $block ports] [lmap device [dict get $block devices] {lrange $device 0 1}] \
        [lindex [dict get $block devices] 0 2]
} {{A B VDD VSS} {{xp sg13_hv_pmos} {xn sg13_hv_nmos} {xc cap_cmim} {xw_b cparasitic} {xg sg13_hv_nmos}} {Y A VDD VDD}}

test devices-2 {node pairs of every device, a shared pair listed once with all its devices} {
    set pairs [terminal_pairs [dict get [read_subckt [file join $cases pairs_block.spice] pairs_block] devices]]
    list [lsort [dict keys $pairs]] [dict get $pairs {vss y}] [dict get $pairs {b vss}]
} {{{a vdd} {a vss} {a y} {b vss} {vdd y} {vss y}} {xn:d-s xn:d-b xc:plus-minus} {xw_b:plus-minus xg:d-g xg:g-s xg:g-b}}

test devices-3 {instance nets of a deck and the vector of each node} {
    set instance [read_instance [file join $cases pairs_deck.sp] xdut]
    set ports {A B VDD VSS}
    set nets [dict get $instance nets]
    list [dict get $instance subckt] \
        [lmap node {A Y VSS vdd} {pair_vector xdut $ports $nets $node}]
} {pairs_block {v(in) v(xdut.y) {} v(vdd)}}

test devices-4 {largest voltage across a pair, ground included} {
    set record [dict create time {0 1 2} v(a) {0.0 3.0 3.1} v(y) {0.0 -0.2 3.0}]
    set pairs [dict create {a y} {xn:d-g} {vss y} {xc:plus-minus}]
    set vectors [dict create a v(a) y v(y) vss {}]
    largest_pair_voltage $record $pairs $vectors
} {3.2 {a y} xn:d-g 1}

test devices-5 {a model that is no kit device} -body {
    read_subckt [file join $cases pairs_unknown.spice] pairs_block
} -returnCodes error -match glob -result {*pairs_unknown.spice line 2: model rfoo of xr is not a known kit device}

test devices-6 {a device short of a node} -body {
    read_subckt [file join $cases pairs_short.spice] pairs_block
} -returnCodes error -match glob -result {*pairs_short.spice line 2: xn has 3 nodes, sg13_hv_nmos takes 4}

test devices-7 {a subcircuit with no end} -body {
    read_subckt [file join $cases pairs_open.spice] pairs_block
} -returnCodes error -match glob -result {*pairs_open.spice: subcircuit pairs_block has no .ends}

test devices-8 {a primitive element, which is not read} -body {
    read_subckt [file join $cases pairs_element.spice] pairs_block
} -returnCodes error -match glob -result {*pairs_element.spice line 2: "c1" is no kit device instance}

test devices-9 {missing subcircuit, instance and file} -body {
    list [catch {read_subckt [file join $cases pairs_block.spice] multivibrator} one] $one \
        [catch {read_instance [file join $cases pairs_deck.sp] xmv} two] $two \
        [catch {read_subckt [file join $cases none.spice] pairs_block}]
} -match glob -result {1 {*pairs_block.spice: no subcircuit multivibrator} 1 {*pairs_deck.sp: no instance xmv} 1}

test devices-10 {no pairs to judge} -body {
    largest_pair_voltage [dict create time {0}] {} {}
} -returnCodes error -result {largest_pair_voltage: no pairs}

cleanupTests
