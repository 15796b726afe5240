# Sequencer constraints

current_design ringadc_seq

# Clock, 400 MHz
create_clock -name clk -period 2.5 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n lp cal cal_code[*] cmp1 cmp2}]
set_load 0.01 [all_outputs]

# Comparator decisions
# A comparator fires when its clock rises, one gate after the falling edge of clk, and its
# decision must be captured at the next rising edge. The input delay therefore counts from the
# falling edge and holds the comparator clock's path out of this block plus the decision time
# (0.65 ns, the cmp bench's 622 ps at ss_cold and 617 ps at ss_hot rounded up). The flow repairs
# against the estimates below,
# and flow/timing.tcl replaces them with the routed path before it reports.
if {![info exists ::cmp_clock_out_max]} {
  set ::cmp_clock_out_max 0.45
  set ::cmp_clock_out_min 0.10
}
set cmp_decision_ns 0.65
set_input_delay -clock clk -clock_fall -max [expr {$::cmp_clock_out_max + $cmp_decision_ns}] [get_ports {cmp1 cmp2}]
set_input_delay -clock clk -clock_fall -min $::cmp_clock_out_min [get_ports {cmp1 cmp2}]

# Mode pins from the host, taken at a conversion boundary
set_input_delay -clock clk 0.5 [get_ports {lp cal cal_code[*]}]

# Reset goes through the two-stage synchroniser
set_false_path -from [get_ports rst_n]

# Outputs to the analog blocks
# A comparator may fire at every falling edge of clk. Phases and DAC codes must have settled
# 0.3 ns before it, which is the time budgeted for the DAC drivers and the capacitor array to
# settle within 2 mV.
set_output_delay -clock clk -clock_fall 0.3 [get_ports {smp smpe az rst amp en smp2 d1[*] d2[*]}]

# Code outputs to the host's registers
set_output_delay -clock clk 0.5 [get_ports {code[*] raw1[*] raw2[*] valid done}]
