* cinder-shift clock edge deck {{deck}}
* ----------------------------------------------------------------------
* clock_edge.sp  clock to output delays of one flip-flop
* ----------------------------------------------------------------------
* cell {{cell}}, kit {{kit}}, {{transients}} transients over {{shifts}} shifts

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
* Runs, one tran each, two rising clock edges
* ----------------------------------------------------------------------
.control
set noaskquit
foreach dvth_v {{dvth_list}}
alterparam dvth_pmos = $dvth_v
* reset drops the save list, so it is given after it
reset
save {{saved}}
echo SHIFT $dvth_v
{{runs}}
end
quit
.endc
.end
