* cinder-shift three-state check deck, cell {{cell}}
* ----------------------------------------------------------------------
* three_state_check.sp  three-state delays and output capacitance of a cell
* ----------------------------------------------------------------------
* kit {{kit}}, dvth {{dvth_v}} V, library {{library}}

* ----------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------
{{models}}
.include "{{netlist}}"
.temp {{temperature_c}}
.param dvth_pmos = {{dvth_v}}
.option {{options}}

* ----------------------------------------------------------------------
* Shared supplies and levels
* ----------------------------------------------------------------------
{{supplies}}
Vdata_low data_low 0 0
Vdata_high data_high 0 {{vdd_v}}

* ----------------------------------------------------------------------
* Disable, Z held at mid-rail through a zero-volt source, timed on the
* channel current at Z
* ----------------------------------------------------------------------
Vin_disable disable 0 pwl({{disable_pwl}})
Vhold hold 0 {{hold_v}}
Xdisable_rise {{disable_rise_nodes}} {{cell}}
Vsense_rise z_disable_rise hold 0
Xdisable_fall {{disable_fall_nodes}} {{cell}}
Vsense_fall z_disable_fall hold 0

* ----------------------------------------------------------------------
* Enable, Z released and set to 0 V before the edge
* ----------------------------------------------------------------------
Vin_enable enable 0 pwl({{enable_pwl}})
Xenable {{enable_nodes}} {{cell}}
Cload_enable z_enable 0 {{enable_load_f}}
.ic v(z_enable)=0

* ----------------------------------------------------------------------
* Data edge with the output enabled
* ----------------------------------------------------------------------
Vin_data data 0 pwl({{data_pwl}})
Xdata {{data_nodes}} {{cell}}
Cload_data z_data 0 {{data_load_f}}

* ----------------------------------------------------------------------
* Driver off, Z driven by an edge through a zero-volt source that senses it
* ----------------------------------------------------------------------
Vin_off_rise off_rise 0 pwl({{off_rise_pwl}})
Xoff_0_rise {{off_0_rise_nodes}} {{cell}}
Vsense_off_0_rise off_rise z_off_0_rise 0
Xoff_1_rise {{off_1_rise_nodes}} {{cell}}
Vsense_off_1_rise off_rise z_off_1_rise 0
Vin_off_fall off_fall 0 pwl({{off_fall_pwl}})
Xoff_0_fall {{off_0_fall_nodes}} {{cell}}
Vsense_off_0_fall off_fall z_off_0_fall 0
Xoff_1_fall {{off_1_fall_nodes}} {{cell}}
Vsense_off_1_fall off_fall z_off_1_fall 0

* ----------------------------------------------------------------------
* One run, the disable and driver-off currents written into the run folder
* ----------------------------------------------------------------------
.control
set noaskquit
save {{saved}}
tran {{step_s}} {{stop_s}} 0 {{max_step_s}}
let conduct_rise = {{conduct_rise}}
let conduct_fall = {{conduct_fall}}
wrdata disable_rise.txt conduct_rise
wrdata disable_fall.txt conduct_fall
wrdata off_0_rise.txt i(vsense_off_0_rise)
wrdata off_1_rise.txt i(vsense_off_1_rise)
wrdata off_0_fall.txt i(vsense_off_0_fall)
wrdata off_1_fall.txt i(vsense_off_1_fall)
{{measures}}

* the fresh cell's channel currents, the disable's release level at every shift
alterparam dvth_pmos = 0
reset
op
let fresh_rise = {{conduct_rise}}
let fresh_fall = {{conduct_fall}}
echo CHECK fresh_rise $&fresh_rise
echo CHECK fresh_fall $&fresh_fall
quit
.endc
.end
