* Hand sweep of one pulse width over a fixed list

.option reltol=1e-3 abstol=1e-10 method=trap
.temp 27
MODELS

SUBCKT

* Set the pulse and the list of widths
.param ramp = RAMP
.param width = 100p
.param tstart = START
.csparam tstart = {tstart}

* Drive supplies, load and pins
vvdd VDD 0 1.2
vvss VSS 0 0
cload OUT 0 1f
vpulse PIN 0 pwl(PREFIX {tstart} 0 {tstart + ramp} 1.2 {tstart + width} 1.2 {tstart + width + ramp} 0)
SOURCES

INSTANCE

.control
set num_threads=1
let widths = vector(WIDTH_COUNT) * WIDTH_STEP + WIDTH_FIRST
let k = 0
while k lt length(widths)
  let w = widths[k]
  alterparam width = $&w
  reset
  tran 2.5p TSTOP
  * Take the output's peak after the pulse starts, and its lowest value in the last 0.5 ns.
  meas tran out_peak max v(OUT) from=$&tstart to=TSTOP
  meas tran out_after min v(OUT) from=TAFTER to=TSTOP
  set peak = "$&out_peak"
  set after = "$&out_after"
  setplot const
  let k = k + 1
  set index = "$&k"
  echo "sweep_{$index}_width = $&w"
  echo "sweep_{$index}_peak = $peak"
  echo "sweep_{$index}_after = $after"
end
echo "sweep_count = $&k"
quit
.endc
.end
