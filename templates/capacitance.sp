* cinder-shift capacitance deck, cell {{cell}} pin {{pin}}
* ----------------------------------------------------------------------
* capacitance.sp  input charge of one pin over several windows
* ----------------------------------------------------------------------
* kit {{kit}}, dvth {{dvth_v}} V, one tran over a rising and a falling input edge

* ----------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------
{{models}}
.include "{{netlist}}"
.temp {{temperature_c}}
.param dvth_pmos = {{dvth_v}}
.option {{options}}

* ----------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------
Xdut {{nodes}} {{cell}}
{{supplies}}
{{sides}}
Vin_{{pin}} {{pin}} 0 pwl({{input_pwl}})
{{loads}}

* ----------------------------------------------------------------------
* Input charge, one integral per window and edge
* ----------------------------------------------------------------------
.control
set noaskquit
save {{saved}}
tran {{step_s}} {{stop_s}} 0 {{max_step_s}}
{{measures}}
quit
.endc
.end
