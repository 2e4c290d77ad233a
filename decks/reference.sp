{{ title }}
* Reference delay of a transition check, from settled inputs

.option {{ options }}
.temp {{ temp }}
{{ models }}

* Define the cell
{{ subckt }}

* Drive supplies and loads
vsupply {{ supply }} 0 {{ vdd }}
vground {{ ground }} 0 0
{{ loads }}

* Move the reference pin once and hold the others
vedge {{ edge_pin }} 0 pwl({% if edge_head %}{{ edge_head }}{% else %}0 {{ v0 }}{% endif %} {{ t0 }} {{ v0 }} {{ t1 }} {{ v1 }})
{{ statics }}

{{ instance }}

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
meas tran ref_start find v({{ out_pin }}) at={{ t0 }}
meas tran ref_end find v({{ out_pin }}) at={{ stop_check }}
meas tran ref_cross when v({{ out_pin }})={{ out_half }} {{ out_dir }}=1 from={{ tmid }}
let ref_delay = ref_cross - {{ tmid }}
echo "runs = $&runs"
echo "complete_runs = $&complete_runs"
echo "ref_start = $&ref_start"
echo "ref_end = $&ref_end"
echo "ref_delay = $&ref_delay"
quit
.endc
.end
