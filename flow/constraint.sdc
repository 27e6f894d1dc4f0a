# zcs_search timing in the converter's PHASE frame (ns, pF)

# PHASE clock
# We constrain the real 25 kHz clock, since every clocked path is a few ns
# long against microseconds of budget. The waveform stays at its default, with
# the fall at 20 us rather than 15 us, because the flow's global route step
# creates the clock again without one. No path runs from a rising-edge
# register to a falling-edge one, where that would allow 5 us too much.
create_clock -name phase -period 40000 [get_ports PHASE]
set_clock_uncertainty -setup 0.2 [get_clocks phase]
set_clock_uncertainty -hold 0.05 [get_clocks phase]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.05 [all_outputs]

# Inputs
# EARLY is latched after the pulse that follows the PHASE fall, and the
# ceiling ends every pulse within about 5 us, so it settles 15 to 20.1 us
# after the PHASE rise.
set_input_delay -clock phase -max 20100 [get_ports EARLY]
set_input_delay -clock phase -min 15000 [get_ports EARLY]

# Asynchronous inputs
# RST_N and READY change with no relation to PHASE, so in place of a clocked
# check each gets a bound of 10 ns, a few gates, to its registers. A release
# of RST_N close to a PHASE rise delays the search by one cycle, since only
# armed changes at the first rise after reset. READY, where the RTL has it,
# rises once after power-up.
foreach name {RST_N READY} {
    set port [get_ports -quiet $name]
    if {[llength $port]} {
        set_input_delay -clock phase 0 $port
        set_max_delay 10 -from $port -ignore_clock_latency
        set_false_path -hold -from $port
    }
}

# Outputs
# CODE must reach the DAC by the PHASE fall, 15 us after the rise, where the
# pulse starts. We leave the DAC 10 us of that to settle, so CODE is due
# 5 us after the rise (35 us ahead of the next one).
set_output_delay -clock phase -max 35000 [all_outputs]
set_output_delay -clock phase -min 0 [all_outputs]
