{{ title }}
* {{ purpose }}
* Every figure prints after its own `section = K` line, so a failed
* measurement fails its own figure and the others of the sample stand.

{{ models }}
.temp {{ temp }}
.option {{ options }}

{{ subckts }}
vsupply {{ supply }} 0 {{ vdd }}
vground {{ ground }} 0 0
vheld_0 held_0 0 0
vheld_1 held_1 0 {{ vdd }}

* clock sources
{{ sources }}

* cells
{{ instances }}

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
{%- for figure in figures %}

* {{ figure.title }}
echo "section = {{ loop.index }}"
{{ figure.measures }}
{%- endfor %}
quit
.endc
.end
