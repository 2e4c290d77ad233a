{{ title }}
* A timed design at transistor level: the kit's subcircuits, each instance
* loaded by the real inputs it drives, clocks at the slews the timing sees.
* Written by codrift borrow (src/path.rs) from the design's netlist and SDC.

{{ models }}
.temp {{ temp }}
.option {{ options }}

{{ subckts }}
vsupply {{ supply }} 0 {{ vdd }}
vground {{ ground }} 0 0

* clocks, reset and data
{{ sources }}

* instances
{{ instances }}

.control
set num_threads=1
tran {{ tstep }} {{ tstop }}
let runs = 1
let complete_runs = time[length(time) - 1] ge {{ stop_check }}
{{ measures }}
print runs complete_runs
quit
.endc
.end
