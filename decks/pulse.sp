{{ title }}
* Pulse-width search deck

.option {{ options }}
.temp {{ temp }}
{{ models }}

* Define the cell
{{ subckt }}

* Set the pulse
.param vsupply = {{ vdd }}
.param vbase = {{ v_base }}
.param vtop = {{ v_top }}
.param ramp1 = {{ ramp_1 }}
.param ramp2 = {{ ramp_2 }}
.param tstart = {{ pulse_start }}
.param tail = {{ tail }}

* Split the width
* The control block passes the width as a rounded head and a remainder
* because its string conversion keeps only six significant digits.
.param xhead = {{ x_pass }}
.param xtail = 0
.param width = {xhead + xtail}
.param tprint = {{ tstep }}

* Derive the edge times
* Below one full ramp of width the two edges meet at a peak short of the
* rail, each keeping the index slope, so the 50% crossings stay width apart.
.param t1 = {tstart + ramp1/2}
.param t2 = {t1 + width}
.param tfall = {t2 - ramp2/2}
.param tend = {t2 + ramp2/2}
.param tmeet = {(tend*ramp1 + tstart*ramp2) / (ramp1 + ramp2)}
.param tpeak1 = {min(tstart + ramp1, tmeet)}
.param tpeak2 = {max(tfall, tpeak1 + 1e-15)}
.param vpeak = {vbase + (vtop - vbase) * min(1, (tpeak1 - tstart) / ramp1)}
.param tstop = {tend + tail}

* Export times to the control block
.csparam vsupply = {vsupply}
.csparam tstart = {tstart}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam tstop = {tstop}

* Drive supplies and loads
vvdd {{ supply }} 0 {vsupply}
vvss {{ ground }} 0 0
{{ loads }}

* Drive the pulsed pin and the others
vpulse {{ pulse_pin }} 0 pwl({{ pulse_before }} {tstart} {vbase}
+ {tpeak1} {vpeak} {tpeak2} {vpeak} {tend} {vbase})
{{ sources }}

{{ instance }}

* Run half a print step past tstop, because a run that ended exactly there
* was reported as stopping on a too small timestep in its last step.
.tran {tprint} {tstop + tprint/2}

.control
set num_threads=1
set noinit

* Set up the search
* Every vector of the search lives in the const plot. Vectors made in a
* transient plot are lost once the next run makes a new plot current.
setplot const
let target = {{ out_target }}
let half = vsupply / 2
let dir = 2 * (target gt half) - 1
let resolution = {{ resolution }}
let max_probes = {{ max_probes }}
let max_widen = {{ max_widen }}
let xlow = {{ x_low }}
let xhigh = {{ x_high }}
let xpass = {{ x_pass }}
let xfail = {{ x_fail }}
let mpass = 0
let mfail = 0
let probe = 0
let steps = 0
let widen = 0
let anchor = 0
let spare = 0
let mspare = 0
let code = 0
let running = 1
let retries = 0
let runs = 0
let complete_runs = 0
let retry_step = 0.9 * {{ tstep }}
set retrystep = "$&retry_step"

* The phase is 1 and 2 for the bracket ends, 3 and 4 while the pass or fail
* end is widened, and 5 for the search. Each result is handled under the
* phase that requested it (stage).
let phase = 1
let xprobe = xpass

while running gt 0
  * Load the width and simulate
  set xhead = "$&xprobe"
  let xrest = xprobe - ($xhead)
  set xtail = "$&xrest"
  alterparam xhead = $xhead
  alterparam xtail = $xtail
  alterparam tprint = {{ tstep }}
  reset
  run
  set simplot = $curplot

  * Retry a run that stopped early
  * ngspice can stop with a too small timestep at a slow PWL corner for one
  * step size and pass with another, so the run is repeated once with a
  * shorter step.
  if time[length(time) - 1] lt 0.999999999 * tstop
    destroy $simplot
    alterparam tprint = $retrystep
    reset
    run
    set simplot = $curplot
    setplot const
    let retries = retries + 1
    setplot $simplot
  end
  let complete = time[length(time) - 1] ge 0.999999999 * tstop

  * Score the run
  let margin = -1
  if complete gt 0
    meas tran out_lo min v({{ out_node }}) from=$&tstart to=$&tstop > /dev/null
    meas tran out_hi max v({{ out_node }}) from=$&tstart to=$&tstop > /dev/null
{%- if observe == "pulse" %}
    * Score the peak toward the target and the return to the other rail,
    * taking the last sample because meas at the stop time is out of interval.
    let vlast = v({{ out_node }})[length(time) - 1]
    let peak = ((dir gt 0) * (out_hi - 0.9 * vsupply) + (dir lt 0) * (0.1 * vsupply - out_lo)) / vsupply
    let back = 0.1 - abs(vlast - (vsupply - target)) / vsupply
    let margin = min(peak, back)
{%- elif observe == "reach" %}
    * Score how far the output stays from the target once it came within 10%.
    let closest = ((dir gt 0) * (target - out_hi) + (dir lt 0) * (out_lo - target)) / vsupply
    let margin = 0.1 - closest
    if closest le 0.1
      * An output already within 10% when the pulse starts has no crossing to
      * find, so it is taken as reached then.
      let vreach = target - dir * 0.1 * vsupply
      meas tran vstart find v({{ out_node }}) at=$&tstart > /dev/null
      let treach = tstart
      if (dir gt 0) * (vstart lt vreach) + (dir lt 0) * (vstart gt vreach) gt 0
        if dir gt 0
          meas tran treach when v({{ out_node }})=$&vreach rise=1 from=$&tstart > /dev/null
        else
          meas tran treach when v({{ out_node }})=$&vreach fall=1 from=$&tstart > /dev/null
        end
      end
      let tkeep = min(treach + {{ tstep }}, tstop - {{ tstep }})
      meas tran keep_lo min v({{ out_node }}) from=$&tkeep to=$&tstop > /dev/null
      meas tran keep_hi max v({{ out_node }}) from=$&tkeep to=$&tstop > /dev/null
      let margin = 0.1 - max(keep_hi - target, target - keep_lo) / vsupply
    end
{%- endif %}
  end

* Bring the result into the const plot
  setplot const
  let stage = phase
  let complete = {$simplot}.complete
  let runs = runs + 1
  let complete_runs = complete_runs + complete
  let mprobe = {$simplot}.margin
  destroy $simplot
  if complete eq 0
    let code = 5
    let stage = -1
  end

  * Report a bracket or search probe
  if stage gt 0
    let probe = probe + 1
    set index = "$&probe"
    echo "probe_{$index}_x = $&xprobe"
    echo "probe_{$index}_margin = $&mprobe"
  end

  * Check the pass end
  if stage eq 1
    let mpass = mprobe
    let xprobe = xfail
    let phase = 2
  end

  * Check the fail end
  * A failing pass end or a passing fail end is kept as the spare, the
  * tightest known point on its side while the other end moves outward.
  if stage eq 2
    let mfail = mprobe
    if mpass gt 0 and mfail le 0
      let phase = 5
    end
    if mpass le 0 and mfail le 0
      let anchor = xfail
      let spare = xpass
      let mspare = mpass
      let phase = 3
    end
    if mpass gt 0 and mfail gt 0
      let anchor = xpass
      let spare = xfail
      let mspare = mfail
      let phase = 4
    end
    if mpass le 0 and mfail gt 0
      let code = 2
    end
  end

  * Widen the pass end
  if stage eq 3
    if mprobe gt 0
      let xpass = xprobe
      let mpass = mprobe
      let xfail = spare
      let mfail = mspare
      let phase = 5
    else
      let spare = xprobe
      let mspare = mprobe
    end
  end

  * Widen the fail end
  if stage eq 4
    if mprobe gt 0
      let spare = xprobe
      let mspare = mprobe
    else
      let xfail = xprobe
      let mfail = mprobe
      let xpass = spare
      let mpass = mspare
      let phase = 5
    end
  end

  * Narrow the bracket
  if stage eq 5
    if mprobe gt 0
      let xpass = xprobe
      let mpass = mprobe
    else
      let xfail = xprobe
      let mfail = mprobe
    end
  end

  * Move the spare outward, at most to the window's end
  if (phase eq 3 or phase eq 4) and code eq 0
    let outer = (phase eq 3) * xhigh + (phase eq 4) * xlow
    if widen ge max_widen or spare eq outer
      let code = phase - 1
    else
      let xprobe = anchor + 2 * (spare - anchor)
      if phase eq 3
        let xprobe = min(xprobe, xhigh)
      else
        let xprobe = max(xprobe, xlow)
      end
      let widen = widen + 1
    end
  end

  * Pick the next search probe
  if phase eq 5 and code eq 0
    if stage lt 5
      let search_width = xpass - xfail
      print search_width
    end
    if xpass - xfail le resolution
      let running = 0
    else
      if steps ge max_probes
        let code = 4
      else
        let xprobe = (xpass + xfail) / 2
        let steps = steps + 1
      end
    end
  end

  if code gt 0
    let running = 0
  end
end

* Report the result
echo "widen_count = $&widen"
echo "retries = $&retries"
echo "runs = $&runs"
echo "complete_runs = $&complete_runs"
echo "probes = $&probe"
* Print the bracket through print, which honours numdgt, because an echo of
* $& keeps only six digits and a 0.25 ps bracket needs more.
set numdgt = 12
if phase eq 5
  let bracket_pass = xpass
  let bracket_fail = xfail
  print bracket_pass
  print bracket_fail
end
if code eq 0
  let pulse_width = xpass
  print pulse_width
  echo "search_ok = 1"
else
  echo "search_ok = 0"
  echo "search_error = $&code"
end
quit
.endc

.end
