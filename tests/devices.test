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

test devices-8 {an element that is neither a kit device nor R or C} -body {
    read_subckt [file join $cases pairs_element.spice] pairs_block
} -returnCodes error -match glob -result {*pairs_element.spice line 2: "l1" is neither a kit device instance nor an R or C element}

test devices-9 {missing subcircuit, instance and file} -body {
    list [catch {read_subckt [file join $cases pairs_block.spice] multivibrator} one] $one \
        [catch {read_instance [file join $cases pairs_deck.sp] xmv} two] $two \
        [catch {read_subckt [file join $cases none.spice] pairs_block}]
} -match glob -result {1 {*pairs_block.spice: no subcircuit multivibrator} 1 {*pairs_deck.sp: no instance xmv} 1}

test devices-10 {no pairs to judge} -body {
    largest_pair_voltage [dict create time {0}] {} {}
} -returnCodes error -result {largest_pair_voltage: no pairs}

test devices-11 {extracted netlist: wire elements beside the devices, continuations in ports and cards} {
    set block [read_subckt [file join $cases extracted_block.spice] extracted_block]
    list [dict get $block ports] [lmap device [dict get $block devices] {lrange $device 0 1}] \
        [lindex [dict get $block devices] 0 2] [dict get $block elements]
} {{A B VDD VSS} {{X0 sg13_hv_pmos} {X1 sg13_hv_nmos} {X2 cap_cmim} {X3 cap_cmim} {X4 cap_cmim}} {Y A VDD VDD} {{R0 r {B B_1} 12.5} {Cw0 c {A Y} 1.47924e-15} {Cw1 c {B VSS} 3.82778e-14} {Cw2 c {Y VSS} 2.1f}}}

test devices-12 {wire elements add no device pairs} {
    lsort [dict keys [terminal_pairs [dict get [read_subckt [file join $cases extracted_block.spice] extracted_block] devices]]]
} {{a vdd} {a vss} {a y} {b_1 vss} {vdd y} {vss y}}

test devices-13 {a garbled wire capacitance} -body {
    read_subckt [file join $cases extracted_garbled.spice] extracted_block
} -returnCodes error -match glob -result {*extracted_garbled.spice line 3: value 1.4x92e-15 of Cw0 is not a number}

test devices-14 {a netlist cut short in a card} -body {
    read_subckt [file join $cases extracted_cut.spice] extracted_block
} -returnCodes error -match glob -result {*extracted_cut.spice line 4: Cw1 is not "name node node value", the only form of C element that is read}

test devices-15 {a resistor with a model and parameters} -body {
    read_subckt [file join $cases extracted_model.spice] extracted_block
} -returnCodes error -match glob -result {*extracted_model.spice line 3: R0 is not "name node node value", the only form of R element that is read}

test devices-16 {a missing netlist} -body {
    read_subckt [file join $cases none.spice] extracted_block
} -returnCodes error -match glob -result {couldn't open "*none.spice": no such file or directory}

test devices-17 {a level: kit devices, instances of blocks and cells, XSPICE cards counted} {
    set level [read_level [file join $cases pairs_level.spice] pairs_level]
    list [dict get $level ports] [dict get $level devices] [dict get $level instances] [dict get $level logic]
} {{IN OUT VDD VDDL VSS} {{xkeep sg13_hv_nmos {OUT INL VSS VSS}}} {{xbuf sg13g2_buf_1 {INL IN VDDL VSS}} {xblock pairs_block {INL OUT VDD VSS}}} 1}

test devices-18 {a level with a plain resistor} -body {
    read_level [file join $cases pairs_level_resistor.spice] pairs_level
} -returnCodes error -match glob -result {*pairs_level_resistor.spice line 5: "rload" is neither an x nor an XSPICE card}

test devices-19 {devices below a level with the raw vector of every terminal, the kit cell left out} -setup {
    set folder [makeDirectory devices_level]
    file copy -force [file join $cases pairs_level.spice] [file join $cases pairs_block.spice] $folder
} -body {
    lmap device [block_devices $folder pairs_level xtop {v(a) v(b) v(vdd) v(vddl) {}}] {
        lassign $device cell path name model vectors
        list $cell $path $name $vectors
    }
} -cleanup {
    removeDirectory devices_level
} -result {{pairs_level xtop xkeep {v(b) v(xtop.inl) {} {}}} {pairs_block xtop.xblock xp {v(xtop.xblock.y) v(xtop.inl) v(vdd) v(vdd)}} {pairs_block xtop.xblock xn {v(xtop.xblock.y) v(xtop.inl) {} {}}} {pairs_block xtop.xblock xc {v(xtop.xblock.y) {}}} {pairs_block xtop.xblock xw_b {v(b) {}}} {pairs_block xtop.xblock xg {{} v(b) {} {}}}}

test devices-20 {an instance of a subcircuit with no file of its own} -setup {
    set folder [makeDirectory devices_stranger]
    file copy -force [file join $cases pairs_block.spice] $folder
    file copy -force [file join $cases pairs_level_stranger.spice] [file join $folder pairs_level.spice]
} -body {
    block_devices $folder pairs_level xtop {v(a) v(b) v(vdd) v(vddl) {}}
} -cleanup {
    removeDirectory devices_stranger
} -returnCodes error -match glob -result {*pairs_level.spice: xother is an instance of stranger, neither a block in * nor a kit cell}

test devices-21 {pairs of each block keyed by their vectors} {
    set devices [list {one xa xn sg13_hv_nmos {v(d) v(g) {} {}}} {two xb xc cap_cmim {v(d) {}}}]
    set cells [cell_pairs $devices]
    list [dict keys $cells] [dict get $cells one {{} v(d)}] [dict get $cells two]
} {{one two} {xa.xn:d-s xa.xn:d-b} {{{} v(d)} xb.xc:plus-minus}}

test devices-22 {rail excursions, the worst node found in either order} {
    set record [dict create time {0 1 2} v(vdda) {3.0 3.3 3.3} v(a) {0.0 3.5 -0.1} v(b) {-0.3 3.31 0.0}]
    list [rail_excursions $record {v(a) v(b) {}} v(vdda)] [rail_excursions $record {v(b) v(a)} v(vdda)]
} {{{0.20000000000000018 v(a)} {0.3 v(b)}} {{0.20000000000000018 v(a)} {0.3 v(b)}}}

test devices-23 {rail excursions of nodes inside the rails are zero} {
    rail_excursions [dict create time {0 1} v(vdda) {3.3 3.3} v(a) {0.1 3.2}] {v(a)} v(vdda)
} {{0.0 {}} {0.0 {}}}

test devices-24 {a slice of a record keeps every vector's same points} {
    slice_record [dict create time {0 1 2 3} v(a) {5 6 7 8}] 1 2
} {time {1 2} v(a) {6 7}}

cleanupTests
