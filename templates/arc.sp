* cinder-shift arc deck {{deck}}
* ----------------------------------------------------------------------
* arc.sp  delay, slew and input charge of one cell's arcs
* ----------------------------------------------------------------------
* cell {{cell}}, kit {{kit}}, {{transients}} transients

* ----------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------
{{models}}
.include "{{netlist}}"
.temp {{temperature_c}}
.param dvth_pmos = 0
.option {{options}}

* ----------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------
Xdut {{nodes}} {{cell}}
{{supplies}}
{{sources}}
{{loads}}

* ----------------------------------------------------------------------
* Runs, a tran for each input edge from its own operating point
* ----------------------------------------------------------------------
.control
set noaskquit
{{blocks}}
quit
.endc
.end
