* cinder-shift three-state check deck, cell {{cell}}
* ----------------------------------------------------------------------
* three_state_check.sp  disable, enable and data delays of one cell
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
* Disable, Z held at mid-rail through a zero-volt source that senses it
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
* One run, the disable currents written into the run folder
* ----------------------------------------------------------------------
.control
set noaskquit
save {{saved}}
tran {{step_s}} {{stop_s}} 0 {{max_step_s}}
wrdata disable_rise.txt i(vsense_rise)
wrdata disable_fall.txt i(vsense_fall)
{{measures}}
quit
.endc
.end
