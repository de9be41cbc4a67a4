# Latch enable drive

# The clock tree builder stays off the latch enables (CTS_ARGS names clk
# alone), so the gates that make each enable must drive its latches
# themselves. The synthesised gates are of minimum size, and a tree behind the
# dout latches' enable put 1.8 ns between clk falling and the latches closing
# at the slow corner.
set latch_groups {
    dout    {{data\[*\].bits.dout*}}
    din_q   {{data\[*\].bits.din_q*}}
    access  {core.cs_q* core.we_q* core.addr_q*}
}
set registers [all_registers -cells]
set latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlxtp_*"]

foreach {group patterns} $latch_groups {
    # Find the net that drives the group's enables
    set gates {}
    foreach latch $latches {
        foreach pattern $patterns {
            if {[string match $pattern [get_full_name $latch]]} {
                lappend gates [get_pins -of_objects $latch -filter "name == GATE"]
            }
        }
    }
    if {![llength $gates]} { error "no $group latches found" }
    set enable_nets [lsort -unique [lmap pin $gates { get_full_name [get_nets -of_objects $pin] }]]
    if {[llength $enable_nets] != 1} { error "the $group latches' enables are on [llength $enable_nets] nets: $enable_nets" }
    set enable_net [get_nets [lindex $enable_nets 0]]
    set driver [get_cells -of_objects [get_pins -of_objects $enable_net -filter "direction == output"]]

    # Collect the driver and the logic gate ahead of it
    set sized [list $driver]
    foreach input [get_pins -of_objects $driver -filter "direction == input"] {
        foreach source [get_pins -quiet -of_objects [get_nets -of_objects $input] -filter "direction == output"] {
            set cell [get_cells -of_objects $source]
            set master [get_lib_cells -of_objects $cell]
            if {[get_property $master is_buffer] || [get_property $master is_inverter]} continue
            if {$cell in $registers} continue
            lappend sized $cell
        }
    }

    # Size each to the strongest drive of its function, up to 8
    foreach cell $sized {
        set master [get_property $cell ref_name]
        if {![regexp {^(.*)_(\d+)$} $master -> family drive]} { error "can't read the drive of $master" }
        set best $drive
        foreach candidate [get_lib_cells -quiet "*/${family}_*"] {
            if {[regexp "^${family}_(\\d+)\$" [get_name $candidate] -> size] && $size > $best && $size <= 8} {
                set best $size
            }
        }
        puts "latch_enable: $group [get_full_name $cell] $master -> ${family}_$best"
        if {$best != $drive} { replace_cell [get_full_name $cell] ${family}_$best }
    }
}
