* cinder-shift driver chain, cell {{cell}}
* ----------------------------------------------------------------------
* driver_chain.sp  real input edges from a chain of fresh cells
* ----------------------------------------------------------------------
* kit {{kit}}, {{stages}} stages, each loaded by two {{pin}} pins, ramp of {{slew_ps}} ps

* ----------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------
{{models}}
.include "{{netlist}}"
.temp {{temperature_c}}
.param dvth_pmos = 0
.option {{options}}

* ----------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------
{{supplies}}
Vin n0 0 pwl({{input_pwl}})
{{stage_lines}}

* ----------------------------------------------------------------------
* Run, both edges of the measured node written out
* ----------------------------------------------------------------------
.control
set noaskquit
set wr_singlescale
save v({{measured}})
tran {{step_s}} {{stop_s}} 0 {{max_step_s}}
wrdata {{trace}} v({{measured}})
quit
.endc
.end
