{{ title }}
* Node voltages after a clocked prelude, for a search's initial conditions

.option {{ options }}
.temp {{ temp }}
{{ models }}

* Define the cell
{{ subckt }}

* Drive supplies and loads
vvdd {{ supply }} 0 {{ vdd }}
vvss {{ ground }} 0 0
{{ loads }}

* Clock the value in and return every pin to its starting level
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
echo "runs = $&runs"
echo "complete_runs = $&complete_runs"

* Report every internal node at the capture time
{%- for node in nodes %}
meas tran state_{{ node }} find v({{ instance_name }}.{{ node }}) at={{ capture }} > /dev/null
echo "state_{{ node }} = $&state_{{ node }}"
{%- endfor %}
quit
.endc
.end
