* cinder-shift capacitance deck, cell {{cell}} pin {{pin}}
* ----------------------------------------------------------------------
* capacitance.sp  pin capacitance cross-check, rendered only by test_capacitance.py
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
Vin_{{pin}} {{pin}} 0 pwl(0 0 {{rise_start_s}} 0 {{rise_end_s}} {{vdd_v}} {{fall_start_s}} {{vdd_v}} {{fall_end_s}} 0 {{stop_s}} 0)
Cload_{{output}} {{output}} 0 {{load_f}}

* ----------------------------------------------------------------------
* Input charge, settled level to settled level on each edge
* ----------------------------------------------------------------------
.control
set noaskquit
save i(vin_{{pin}}) v({{pin}}) v({{output}})
tran {{step_s}} {{stop_s}} 0 {{step_s}}
meas tran charge_rise integ i(vin_{{pin}}) from={{rise_start_s}} to={{fall_start_s}}
meas tran charge_fall integ i(vin_{{pin}}) from={{fall_start_s}} to={{stop_s}}
echo CAPACITANCE rise $&charge_rise
echo CAPACITANCE fall $&charge_fall
quit
.endc
.end
