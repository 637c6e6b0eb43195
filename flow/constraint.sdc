# 512 kHz bench clock
set period 1953.125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# Propagated clocks once the tree exists (set by the post-CTS hook)
# The chop register is clocked by chain tap 28, which rises once a modulator cycle in R1, so it
# gets a generated clock of half the clock frequency on its clock pin, with the path through q
# and the chain as its source latency. It is defined only after CTS, because CTS would otherwise
# build a tree on the tap and stop on the dont_touch delay cell that shares it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set chop_tap [get_nets -of_objects [get_pins {delay\[27\].stage/X}]]
  set chop_clock_pin [get_pins -of_objects $chop_tap -filter "name == CLK"]
  if {[llength $chop_clock_pin] != 1} {
    error "chain tap 28 clocks [llength $chop_clock_pin] registers, not one"
  }
  create_generated_clock -name chop_clock -source [get_ports clk] -divide_by 2 $chop_clock_pin
  set_propagated_clock [all_clocks]
}

# cmp settles within R1, some 40 ns after the edge at the slow corner, and is taken at the edge
# that starts period 2. rst_n comes from the bench. A 100 ns input delay covers both.
set_input_delay -clock clk 100 [get_ports {cmp rst_n}]
set_input_transition 2.0 [get_ports {cmp rst_n chop_en}]

# chop_en is a mode pin, static while the modulator runs, so its paths are false. It gets the
# same input delay only so that no input is left unconstrained.
set_input_delay -clock clk 100 [get_ports chop_en]
set_false_path -from [get_ports chop_en]

# Phases drive the switch drivers of the modulator, which have no clock of their own. The slots
# between them are timed by the flow bench from the chain taps.
set_output_delay -clock clk [expr {0.2 * $period}] [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
