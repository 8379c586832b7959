* cinder-shift waveform study deck {{deck}}
* ----------------------------------------------------------------------
* driver_study.sp  one cell's delay under real and shaped input edges
* ----------------------------------------------------------------------
* kit {{kit}}, cell {{cell}} pin {{pin}}, dvth {{dvth_v}} V, {{edge}} input edge, {{stimulus}}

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
{{supplies}}
{{sources}}
{{instances}}
{{loads}}

* ----------------------------------------------------------------------
* Run from the operating point
* ----------------------------------------------------------------------
.control
set noaskquit
set wr_singlescale
{{runs}}
quit
.endc
.end
