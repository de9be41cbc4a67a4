# sram_ctrl constraints

# Clock
# The fast mode is timed, with its 6 ns high phase. The low-power mode, with a
# 20 ns high phase, is not timed here.
create_clock -name clk -period 10 -waveform {0 6} [get_ports clk]

# Corner
# scripts/flow_sta.tcl sets sram_corner to slow or fast before it reads this
# file. The flow's own session loads both Liberty corners and repairs against
# the slow edges, which are the later ones.
if {![info exists ::sram_corner]} { set ::sram_corner slow }
if {$::sram_corner ni {slow fast}} { error "sram_corner must be slow or fast, not $::sram_corner" }

# Delay-line edges
# Transistor-level delay_line bench, ns from its clock to the tap, trim code 0
# for dse (the earliest code), 20 fF on each tap:
#   slow: signoff sim signoff/sram.toml delay_line --corner ss --at vdd=1.6 --at temp=100 (2026-12-25)
#   fast: signoff sim signoff/sram.toml delay_line --corner ff --at vdd=1.95 --at temp=-40 (2026-12-25)
# The bench starts from the raw clk, as the macro's delay line does, so the
# edges count from the clk port.
set delay_line {
    slow {d0_rise 1.7082 d0_fall 0.1680 dse_rise 2.3375}
    fast {d0_rise 0.7486 d0_fall 0.0890 dse_rise 1.0087}
}

# Amplifier release
# Earliest move of sa_out31 by a tenth of the supply after clk falls, in ns,
# from the read_fast waveform tables of the CI run at 857d80c (2026-12-25),
# build/signoff/sram/spec/read_fast/ss and ff. That bench runs ss at 1.62 V
# and -40 C and ff at 1.98 V and 85 C, not at the Liberty corners' conditions.
set sa_release {
    slow 3.5987
    fast 1.9890
}

# Derate
# set_timing_derate leaves ideal clock edges and port delays alone, so the
# analog edges are derated here. An edge that captures, or ends a hold, is
# taken 5% early, and a falling tap 5% late.
set analog_derate 0.05
set edges [dict get $delay_line $::sram_corner]
set d0_rise_ns [expr {(1 - $analog_derate) * [dict get $edges d0_rise]}]
set d0_fall_ns [expr {(1 + $analog_derate) * [dict get $edges d0_fall]}]
set dse_rise_ns [expr {(1 - $analog_derate) * [dict get $edges dse_rise]}]
set sa_release_ns [expr {(1 - $analog_derate) * [dict get $sa_release $::sram_corner]}]

# Budgets
# dlat may rise as late as the worst-corner access budget allows, which keeps
# 0.6 ns of the 5 ns for the latch and dout. A gate is an and2 with a few loads
# in the slow Liberty.
set dlat_rise_ns 4.4
set gate_ns 0.3

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n cs we addr[*] din[*] mode d0 dse wl_replica dlat sa_out[*]}]
set_load 0.01 [all_outputs]

# Access inputs
# They change at the falling edge and are registered at the next rising one.
# The reset is taken to be released the same way.
set access [get_ports {rst_n cs we addr[*] din[*]}]
set_input_delay -clock clk -clock_fall -max 1.0 $access
set_input_delay -clock clk -clock_fall -min 0.0 $access

# Static mode pin
# mode changes only while cs has been low for a whole cycle, so no access sees it move.
set_false_path -from [get_ports mode]

# Delay-line taps
# d0 is declared a clock at this corner's edges, so the registered enables are
# checked against its rise where it gates them. dse cuts a read's wordline in
# the row_en gate. wl_replica and dlat keep the plan's budgets. No check here
# starts from these ports, because the gating checks they join are cut below
# and row_en and pre_n have no output delay.
create_clock -name d0 -period 10 -waveform [list $d0_rise_ns [expr {6 + $d0_fall_ns}]] [get_ports d0]
set_input_delay -clock clk -rise -max $dse_rise_ns [get_ports dse]
set_input_delay -clock clk -rise -min $dse_rise_ns [get_ports dse]
set_input_delay -clock clk -clock_fall -fall -max [expr {2 * $gate_ns}] -add_delay [get_ports dse]
set_input_delay -clock clk -clock_fall -fall -min 0.0 -add_delay [get_ports dse]
set_input_delay -clock clk -rise -max $d0_rise_ns [get_ports wl_replica]
set_input_delay -clock clk -rise -min 0.6 [get_ports wl_replica]
set_input_delay -clock clk -rise -max $dlat_rise_ns [get_ports dlat]
set_input_delay -clock clk -rise -min 0.6 [get_ports dlat]
set_input_delay -clock clk -clock_fall -fall -max [expr {2 * $gate_ns}] -add_delay [get_ports {wl_replica dlat}]
set_input_delay -clock clk -clock_fall -fall -min 0.0 -add_delay [get_ports {wl_replica dlat}]

# Clock gates
# Find the inputs that join clk in the gates behind it, up to the registers.
proc sram_gate_enables {} {
    set registers [all_registers -cells]
    set enables {}
    set clock_nets [get_nets clk]
    set nets $clock_nets
    set seen {}
    while {[llength $nets]} {
        set next {}
        foreach net $nets {
            foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
                set cell [get_cells -of_objects $pin]
                set name [get_full_name $cell]
                if {[dict exists $seen $name] || $cell in $registers} continue
                dict set seen $name 1
                set outputs [get_nets -quiet -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
                lappend next {*}$outputs
                lappend clock_nets {*}$outputs
                set master [get_lib_cells -of_objects $cell]
                if {[get_property $master is_buffer] || [get_property $master is_inverter]} continue
                foreach input [get_pins -of_objects $cell -filter "direction == input"] {
                    if {$input ne $pin} { lappend enables $input }
                }
            }
        }
        set nets $next
    }
    return [lmap input $enables { if {[get_nets -of_objects $input] in $clock_nets} continue; set input }]
}
set gate_enables [sram_gate_enables]
set launch [all_registers -edge_triggered]

# Hold the registered enables to d0, which they must beat to the gate where it
# joins them. This replaces the gating setup check against clk, which allows a
# whole cycle.
set_max_delay -from $launch -to $gate_enables $d0_rise_ns

# Cut the gating hold checks of the registered enables. They change only after
# clk rises, while every tap is low, and the taps are low again before the next rise.
set_false_path -hold -from $launch -to $gate_enables

# Cut the gating checks of the later taps. They are delayed copies of clk.
set_false_path -from [get_ports {dse wl_replica dlat}] -to $gate_enables

# d0 budget
# addr_q and din_q must settle one decoder or driver gate ahead of d0.
set_output_delay -clock d0 -max $gate_ns [get_ports {addr_q[*] din_q[*]}]
set_output_delay -clock d0 -min 0.0 [get_ports {addr_q[*] din_q[*]}]

# Tail enables
# sense_enable joins fast_en and lp_en with dse in the tail driver's nand, so
# they must settle before dse rises at trim code 0. They change only after clk
# rises, while dse is low.
set_output_delay -clock d0 -max [expr {$d0_rise_ns - $dse_rise_ns}] [get_ports {fast_en lp_en}]
set_output_delay -clock d0 -min 0.0 [get_ports {fast_en lp_en}]

# Sense amplifier outputs
# sa_out resolves before dlat rises. It holds until the amplifier resets, after
# d0's fall has turned the tail off, so the latch must close before then.
set_input_delay -clock clk -max $dlat_rise_ns [get_ports {sa_out[*]}]
set_input_delay -clock clk -clock_fall -min $sa_release_ns -add_delay [get_ports {sa_out[*]}]

# Data out
# dout must be valid before clk falls, where the access ends.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports {dout[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {dout[*]}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
