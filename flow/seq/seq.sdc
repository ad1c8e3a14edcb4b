set period 250.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# PD is not timed. Its assertion clears every register at once. At the first edge after its release
# every register but the first synchronising flip-flop still sees its cleared value at its D input.
set_false_path -from [get_ports pd]
set_input_transition 0.5 [get_ports {clk pd cmp bs}]

# The tune cell holds CMP from 10 ns before a reading edge to 10 ns after it.
set_input_delay -max [expr {$period - 10.0}] -clock clk [get_ports cmp]
set_input_delay -min 10.0 -clock clk [get_ports cmp]

# BS comes from the comparator's retiming flip-flop, which moves on the falling edge.
set_input_delay -max [expr {0.5 * $period + 10.0}] -clock clk [get_ports bs]
set_input_delay -min [expr {0.5 * $period}] -clock clk [get_ports bs]

# Every output drives a kit buffer ahead of the analog switches.
set outputs [get_ports {rst rst1 dv chg tune_pd trial[*] tune[*]}]
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_load 0.02 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
