* cinder-shift threshold check deck {{deck}}
* ----------------------------------------------------------------------
* vth_check.sp  gate-source shift against the model's vth0
* ----------------------------------------------------------------------
* cell {{cell}}, kit {{kit}}, PMOS {{pmos_model}}, shifted by {{parameter}}

* ----------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------
{{models}}
.include "{{netlist}}"
.temp {{temperature_c}}
.param dvth_pmos = 0
.option {{options}}

* ----------------------------------------------------------------------
* Cell fixture, one table point
* ----------------------------------------------------------------------
Xdut {{nodes}} {{cell}}
{{supplies}}
Vin_{{input}} {{input}} 0 pwl({{pwl}})
Cload_{{output}} {{output}} 0 {{load_f}}

* ----------------------------------------------------------------------
* Lone PMOS, source and bulk at ground
* ----------------------------------------------------------------------
Xpmos vt_drain vt_gate 0 0 {{pmos_model}} {{pmos_parameters}}
Vgate vt_gate 0 0
Vdrain vt_drain 0 {{drain_v}}

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
* reset drops the save list, so every run saves again after its reset
.control
set noaskquit
{{runs}}
quit
.endc
.end
