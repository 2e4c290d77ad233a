{{ title }}
* one point of one delay arc: rising and falling output in one transient

{{ models }}
.temp {{ temp }}
.option {{ options }}

{{ subckt }}
vsupply {{ supply }} 0 {{ vdd }}
vground {{ ground }} 0 0
{{ instance }}

* stimulus
{{ sources }}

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
{{ measures }}
{{ prints }}
quit
.endc
.end
