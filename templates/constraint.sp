* cinder-shift constraint probe deck {{deck}}
* ----------------------------------------------------------------------
* constraint.sp  constraint probes of one flip-flop
* ----------------------------------------------------------------------
* cell {{cell}}, kit {{kit}}, {{probes}} probes at dVth {{dvth_v}} V

* ----------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------
{{models}}
.include "{{netlist}}"
.temp {{temperature_c}}
.param dvth_pmos = 0
.param slave_v = 0
.param master_v = 0
.option {{options}}

* ----------------------------------------------------------------------
* Fixture, latches prepared at the operating point
* ----------------------------------------------------------------------
Xdut {{nodes}} {{cell}}
{{supplies}}
{{sources}}
{{loads}}
.ic v(xdut.{{slave}})={slave_v} v(xdut.{{master}})={master_v}

* ----------------------------------------------------------------------
* Probes, one tran each with one clock edge
* ----------------------------------------------------------------------
.control
set noaskquit
foreach dvth_v {{dvth_v}}
alterparam dvth_pmos = $dvth_v
echo SHIFT $dvth_v
{{runs}}
end
quit
.endc
.end
