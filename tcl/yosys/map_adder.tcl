# ----------------------------------------------------------------------
# map_adder.tcl  the adder onto one written library's cells
# ----------------------------------------------------------------------

yosys -import

foreach name {LIBERTY DESIGN TOP GATES FULL_ADDER RULES NETLIST} {
  if {![info exists ::env(CINDER_$name)]} {
    error "map_adder.tcl: CINDER_$name is not set"
  }
}
set top $::env(CINDER_TOP)

# ----------------------------------------------------------------------
# Library and design
# ----------------------------------------------------------------------

read_liberty -lib $::env(CINDER_LIBERTY)
read_verilog $::env(CINDER_DESIGN)
hierarchy -check -top $top
yosys proc    ;# Tcl has a proc of its own
flatten
opt
techmap
opt

# ----------------------------------------------------------------------
# Full adders, then gates, then cells
# ----------------------------------------------------------------------

if {$::env(CINDER_FULL_ADDER)} {
  extract_fa -fa
  techmap -map $::env(CINDER_RULES) {t:$fa}
  opt_clean
}

abc -g $::env(CINDER_GATES)
opt_clean -purge
techmap -map $::env(CINDER_RULES)

# one-bit nets, so that no assign aliases a port
splitnets
opt_clean -purge

# ----------------------------------------------------------------------
# Checks and netlist
# ----------------------------------------------------------------------

# a gate without a rule stays a Yosys cell; a cell the library lacks has no module
select -assert-none {t:$*}
hierarchy -check -top $top
stat

write_verilog -noexpr -noattr $::env(CINDER_NETLIST)
