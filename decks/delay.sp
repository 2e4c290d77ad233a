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
let runs = 1
let complete_runs = time[length(time) - 1] ge {{ stop_check }}
{{ measures }}
{{ prints }}
quit
.endc
.end
