# ----------------------------------------------------------------------
# time_adder.tcl  worst path of the mapped adder in OpenSTA
# ----------------------------------------------------------------------

foreach name {LIBERTY NETLIST TOP SLEW_PS LOAD_FF PATHS} {
  if {![info exists ::env(CINDER_$name)]} {
    error "time_adder.tcl: CINDER_$name is not set"
  }
}

# ----------------------------------------------------------------------
# Library and netlist
# ----------------------------------------------------------------------

read_liberty $::env(CINDER_LIBERTY)
read_verilog $::env(CINDER_NETLIST)
link_design  $::env(CINDER_TOP)

# ----------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------

# every value below and every reported one in ps and fF
set_cmd_units -time ps -capacitance fF

# A virtual clock times the adder from its input ports to its output ports
# without a register. The period only has to exceed the path.
create_clock -name virtual -period 100000
set_input_delay  0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(CINDER_SLEW_PS) [all_inputs]
set_load             $::env(CINDER_LOAD_FF) [all_outputs]

# ----------------------------------------------------------------------
# Worst paths
# ----------------------------------------------------------------------

# The worst path can be false, one that no input vector sensitises, so
# the worst paths are reported in order and the caller times the first
# true one.
report_checks -path_delay max -group_path_count $::env(CINDER_PATHS) \
  -endpoint_path_count $::env(CINDER_PATHS) -fields {slew cap input_pins} -digits 3
