* cinder-shift path deck {{deck}}
* ----------------------------------------------------------------------
* path.sp  one timed path of the mapped adder
* ----------------------------------------------------------------------
* {{transients}} transients, one a sensitising vector
* path {{path}}

* ----------------------------------------------------------------------
* Models and mapped netlist
* ----------------------------------------------------------------------
{{models}}
.include "{{netlist}}"
.temp {{temperature_c}}
.param dvth_pmos = 0
.option {{options}}

* ----------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------
Xadder {{nodes}} {{top}}
{{supplies}}
{{sources}}
{{loads}}

* ----------------------------------------------------------------------
* Runs, a tran for each vector from its own operating point
* ----------------------------------------------------------------------
.control
set noaskquit
{{blocks}}
quit
.endc
.end
