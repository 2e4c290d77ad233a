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

* Retry a run that stopped early
* ngspice can stop with a too small timestep at a PWL corner for one step
* size and pass with another, so the run is repeated once with a shorter step.
if time[length(time) - 1] lt {{ stop_check }}
  tran {{ retry_step }} {{ tstop }}
end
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
