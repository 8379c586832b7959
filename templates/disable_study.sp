* cinder-shift disable study deck, cell {{cell}}
* ----------------------------------------------------------------------
* disable_study.sp  three-state disable with Z held or pulled
* ----------------------------------------------------------------------
* kit {{kit}}, dvth {{dvth_v}} V, {{transients}} transients, one a slew

* ----------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------
{{models}}
.include "{{netlist}}"
.temp {{temperature_c}}
.param dvth_pmos = {{dvth_v}}
.option {{options}}

* ----------------------------------------------------------------------
* Shared supplies and inputs
* ----------------------------------------------------------------------
{{supplies}}
Vdata_low data_low 0 0
Vdata_high data_high 0 {{vdd_v}}
Vin_{{enable}} {{enable}} 0 pwl(0 0 1 0)

* ----------------------------------------------------------------------
* One copy of the cell for each fixture and driven level
* ----------------------------------------------------------------------
{{fixtures}}

* ----------------------------------------------------------------------
* Runs, every trace written into the run folder
* ----------------------------------------------------------------------
.control
set noaskquit
save {{saved}}
{{runs}}
quit
.endc
.end
