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

# Analog edges
# Transistor-level figures in ns, each at its Liberty corner's conditions
# (slow: ss, 1.60 V, 100 C; fast: ff, 1.95 V, -40 C). Every edge counts from
# the clk pin, as the macro's delay line starts from the raw pin.
#   d0_rise     d0 after clk rises                              delay_line
#   d0_fall     d0 after clk falls                              delay_line
#   dse_rise    dse after clk rises, trim code 0, the earliest  delay_line
#   decode      address to decoded row, slowest of four edges   row_decoder
#   sa_resolve  last half-supply crossing of sa_out31 after clk
#               rises and before the output latches close,
#               latest of the timed reads                       read_fast
# Runs of 2026-12-26, with the trim codes of trim.toml (ss 0, ff 2;
# delay_line's dse_rise is code 0). The delay_line runs are on the circuits of
# flow attempt 8 (doc/flow_attempts.md); the delay line has not changed since.
# The row_decoder and read_fast runs are on commit 53c919a, with the wordline
# cut at the group enables and the read-done latch. read_fast's edges come
# from its waveform table (sa_out31 and latch_en in the run folder):
#   signoff sim signoff/sram.toml delay_line --corner ss --at vdd=1.6 --at temp=100
#   signoff sim signoff/sram.toml delay_line --corner ff --at vdd=1.95 --at temp=-40
#   signoff sim signoff/sram.toml row_decoder --corner ss --at vdd=1.6 --at temp=100
#   signoff sim signoff/sram.toml row_decoder --corner ff --at vdd=1.95 --at temp=-40
#   signoff sim signoff/sram.toml read_fast --corner ss --at vdd=1.6 --at temp=100
#   signoff sim signoff/sram.toml read_fast --corner ff --at vdd=1.95 --at temp=-40
set analog_edges {
    slow {d0_rise 0.8451 d0_fall 0.1635 dse_rise 1.4733 decode 0.4347 sa_resolve 4.5861}
    fast {d0_rise 0.3846 d0_fall 0.0869 dse_rise 0.6283 decode 0.2147 sa_resolve 1.6619}
}

# Derate
# set_timing_derate leaves ideal clock edges and port delays alone, so the
# analog edges are derated here. An edge that captures, or ends a hold, is
# taken 5% early, and an edge that launches, or a falling tap, 5% late.
set analog_derate 0.05
set edges [dict get $analog_edges $::sram_corner]
proc early {name} { expr {(1 - $::analog_derate) * [dict get $::edges $name]} }
proc late {name} { expr {(1 + $::analog_derate) * [dict get $::edges $name]} }

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n cs we addr[*] din[*] mode d0 dse wl_replica dlat sa_out[*]}]
set_load 0.01 [all_outputs]

# Access inputs
# They change at the falling edge and are held in the access latches from the
# next rising edge. The reset is taken to be released the same way.
set access [get_ports {rst_n cs we addr[*] din[*]}]
set_input_delay -clock clk -clock_fall -max 1.0 $access
set_input_delay -clock clk -clock_fall -min 0.0 $access

# Static mode pin
# mode changes only while cs has been low for a whole cycle, so no access sees it move.
set_false_path -from [get_ports mode]

# Delay-line taps
# d0 is a clock at this corner's edges, so the decode and the tail enables are
# timed against its rise. dse, wl_replica and dlat join only gates whose gating
# checks against them are cut below, so they take no edge here.
create_clock -name d0 -period 10 -waveform [list [early d0_rise] [expr {6 + [late d0_fall]}]] [get_ports d0]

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

# The access latches settle in the low phase, so the gating checks that the
# timer infers against clk hold every latched enable to clk's rise at its gate.
# That comes before d0's rise, so these checks are stricter than one against d0.
# Cut the gating checks of the taps. They are delayed copies of clk, and the
# capture gate opens the latches only once all of them are low.
set_false_path -from [get_ports {d0 dse wl_replica dlat}] -to $gate_enables

# Decode before d0
# addr_q must settle a decode ahead of d0. din_q is held to the same edge,
# since the write driver turns on at d0.
set_output_delay -clock d0 -max [late decode] [get_ports {addr_q[*] din_q[*]}]
set_output_delay -clock d0 -min 0.0 [get_ports {addr_q[*] din_q[*]}]

# Tail enables
# sense_enable joins fast_en and lp_en with dse in the tail driver's nand, so
# they must settle before dse rises at trim code 0.
set_output_delay -clock d0 -max [expr {[early d0_rise] - [early dse_rise]}] [get_ports {fast_en lp_en}]
set_output_delay -clock d0 -min 0.0 [get_ports {fast_en lp_en}]

# Sense amplifier outputs
# The timer opens the output latches at clk's rise, so dout follows sa_out from
# its resolution. The latches really close when sense_enable's read-done latch
# ends dlat, in the high phase, and sa_out moves only after that latch has
# also turned the tails off. dlat's gating is cut above, so the timer would
# close the latches at clk's fall instead, and a hold check of sa_out against
# that edge would time an edge that no longer closes them. The hold is timed at
# transistor level instead, at every corner: output_held_fast and
# output_held_lp (sa_out31's first move after latch_en has fallen) and
# latch_open_fast and latch_open_lp (the open time against the latch's minimum
# pulse and setup), in read_fast and read_lp.
set_input_delay -clock clk -max [late sa_resolve] [get_ports {sa_out[*]}]
set_false_path -hold -from [get_ports {sa_out[*]}]

# Data out
# dout must be valid before clk falls, where the access ends.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports {dout[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {dout[*]}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
