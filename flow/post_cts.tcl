# Comparator clock tap and timing repair

# Feed the comparator clock gate from the root of the logic clock tree,
# through two buffers of the tree's own kind. Lightly loaded, they take about
# the time of the tree's first level, so the comparator clock leaves the block
# a little before the registers' clock. The comparator input, one multiplexer
# deep, spares that time for the array outputs, which share the skew. Tapping
# the first level itself would exceed its fanout limit of 8.
set block [ord::get_db_block]
set logic_gate [$block findInst logic_gate.clock_and]
if {$logic_gate eq "NULL"} {
    error "post_cts: logic_gate.clock_and is missing"
}
set root [[$logic_gate findITerm X] getNet]
set tree_buffer ""
foreach iterm [$root getITerms] {
    set inst [$iterm getInst]
    if {[$iterm isInputSignal] && [string match clkbuf_* [$inst getName]]} {
        set tree_buffer [[$inst getMaster] getName]
    }
}
if {$tree_buffer eq ""} {
    error "post_cts: no clock buffer on [$root getName]"
}
set inputs {}
foreach {name pin} {comparator_gate.clock_and A comparator_gate.enable_latch GATE_N} {
    set sink [$block findInst $name]
    if {$sink eq "NULL"} {
        error "post_cts: $name is missing"
    }
    set net [[$sink findITerm $pin] getNet]
    set inverter ""
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            set inverter [$iterm getInst]
        }
    }
    if {$inverter eq "" || ![string match sg13g2_inv_* [[$inverter getMaster] getName]]} {
        error "post_cts: $name/$pin is not driven by an inverter"
    }
    set input [$inverter findITerm A]
    if {[$input getNet] ne $root} {
        puts "post_cts: [$inverter getName] moves from [[$input getNet] getName] to [$root getName]"
        $input disconnect
        $input connect $root
    }
    lappend inputs "[$inverter getName]/A"
}
estimate_parasitics -placement
set net [$root getName]
foreach stage {1 2} {
    insert_buffer -buffer_cell $tree_buffer -net $net -load_pins [get_pins [lsort -unique $inputs]] \
        -buffer_name comparator_clock_buffer_$stage -net_name comparator_clock_$stage
    set net comparator_clock_$stage
}
puts "post_cts: comparator clock buffered twice by $tree_buffer from [$root getName]"

# Repair with the tree in place
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
