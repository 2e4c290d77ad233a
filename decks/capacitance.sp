{{ title }}
* input capacitance as charge over swing, rising and falling ramp

{{ models }}
.temp {{ temp }}
.option {{ options }}

{{ subckt }}
vsupply {{ supply }} 0 {{ vdd }}
vground {{ ground }} 0 0
{{ instance }}

* held inputs
{{ statics }}

* measured input
vmeasured {{ pin }} 0 pwl(0 0 {{ rise_start }} 0 {{ rise_end }} {{ vdd }} {{ fall_start }} {{ vdd }} {{ fall_end }} 0)

* loads
{{ loads }}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }}
let runs = 1
let complete_runs = time[length(time) - 1] ge {{ stop_check }}
echo "runs = $&runs"
echo "complete_runs = $&complete_runs"
meas tran charge_rise integ i(vmeasured) from={{ rise_start }} to={{ rise_stop }}
meas tran charge_fall integ i(vmeasured) from={{ fall_start }} to={{ fall_stop }}
echo "charge_rise = $&charge_rise"
echo "charge_fall = $&charge_fall"
quit
.endc
.end
