# Tuner timing constraints

# Ports
# A name that matches nothing drops its constraint with only a warning, so a
# renamed port stops the flow here.
foreach port {clk done dec rst_n mode[*] code_in[*]} {
  if { [llength [get_ports -quiet $port]] == 0 } {
    error "tuner.sdc: no port $port"
  }
}

# Loop clock, 2 MHz
set period 500.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# Comparator done
# done clocks the flag decided and clk's level clears it, so done gets a clock
# of its own and the flag needs no redesign: sampled on clk, done would be seen
# only at clk's next rise, when track_a must fall. The two clocks are related,
# one period with done's edge 10 ns after clk falls, so that the flag's
# recovery from the clear is timed against the earliest done: latch rises as
# clk falls, and the comparator's inverter delay keeps done at least 15 ns
# behind it (StrongARM at ff, 1.98 V, 0 C, 300 mV overdrive; 17.6 ns at 70 C).
# done falls 0.46 ns after latch falls, so its high time is 0.5 ns.
set done_rise [expr {$period / 2 + 10.0}]
create_clock -name done -period $period -waveform [list $done_rise [expr {$done_rise + 0.5}]] [get_ports done]

# Derates, 5% early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.010 [all_outputs]

# Comparator decision
# dec is kept by the comparator's SR latch before done rises, and holds until
# the next evaluation, so it is timed from the done edge.
set_input_delay -clock done -max 0.0 [get_ports dec]
set_input_delay -clock done -min 0.0 [get_ports dec]

# Controls and reset
# mode, code_in and rst_n come from the test side, which changes them on clk's
# fall, away from the rising edge that takes them.
set controls [get_ports {mode[*] code_in[*] rst_n}]
set_input_delay -clock clk -clock_fall -max 0.0 $controls
set_input_delay -clock clk -clock_fall -min 0.0 $controls

# Code and phases to the analog cells, a fifth of the period
set_output_delay -clock clk -max [expr {$period / 5}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
