{{ title }}
* Constraint search deck

.option {{ options }}
.temp {{ temp }}
{{ models }}

* Define the cell
{{ subckt }}

* Drive supplies and loads
vvdd {{ supply }} 0 {{ vdd }}
vvss {{ ground }} 0 0
{{ loads }}

* Drive the related and constrained pins
* The control block places both edges before every run, so the netlist is
* parsed once and each probe only alters the two sources.
vclock {{ clock_pin }} 0 pwl(0 {{ clock_v0 }} 1 {{ clock_v0 }})
vdata {{ data_pin }} 0 pwl(0 {{ data_v0 }} 1 {{ data_v0 }})
{{ statics }}

{{ instance }}
{%- if initial %}

* Store the value the edges start from
.ic {{ initial }}
{%- endif %}

.control
set num_threads=1
set noinit

* Set up the search
* Every vector of the search lives in the const plot. Vectors made in a
* transient plot are lost once the next run makes a new plot current.
setplot const
let vsupply = {{ vdd }}
let lead = {{ lead }}
let tail = {{ tail }}
let cramp = {{ clock_ramp }}
let dramp = {{ data_ramp }}
let width = {{ clock_width }}
let xsign = {% if sense == "setup" %}1{% elif sense == "hold" %}-1{% endif %}
let tprint = {{ tstep }}
let target = {{ out_target }}
let half = vsupply / 2
let dir = 2 * (target gt half) - 1
{%- if check == "transition" %}
let dref = {{ ref_delay }}
{%- endif %}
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
let kept = 0
let code = 0
let running = 1
let retries = 0
let runs = 0
let complete_runs = 0
let retry_step = 0.9 * tprint

* The phase is 1 and 2 for the bracket ends, 3 and 4 while the pass or fail
* end is widened, and 5 for the search. Each result is handled under the
* phase that requested it (stage).
let phase = 1
let xprobe = xpass

while running gt 0
  * Place the edges at the separation
  * The sources take the times as vectors, at full precision, because a
  * number passed as text keeps only six significant digits.
  setplot const
  let tclk = lead + max(cramp/2, xsign*xprobe + dramp/2)
  let tdat = tclk - xsign*xprobe
{%- if clock_back|int == 1 %}
  let tback = tclk + width
  let tstop = max(max(tclk, tdat), tback) + tail
{%- else %}
  let tstop = max(tclk, tdat) + tail
{%- endif %}
{%- if keep_until == "back" %}
  let tkeep = tback - cramp/2
{%- elif keep_until == "end" %}
  let tkeep = tstop
{%- endif %}
  let clockwave = vector({{ clock_wave|length }}) * 0
{%- for value in clock_wave %}
  let clockwave[{{ loop.index0 }}] = {{ value }}
{%- endfor %}
  let datawave = vector({{ data_wave|length }}) * 0
{%- for value in data_wave %}
  let datawave[{{ loop.index0 }}] = {{ value }}
{%- endfor %}
  alter @vclock[pwl] = clockwave
  alter @vdata[pwl] = datawave

  * Simulate half a print step past tstop
  * A run that ended exactly at tstop was reported as stopping on a too
  * small timestep in its last step.
  let tend = tstop + tprint/2
  tran $&tprint $&tend
  set simplot = $curplot

  * Retry a run that stopped early
  * ngspice can stop with a too small timestep at a slow PWL corner for one
  * step size and pass with another, so the run is repeated once with a
  * shorter step.
  if time[length(time) - 1] lt 0.999999999 * tstop
    destroy $simplot
    tran $&retry_step $&tend
    set simplot = $curplot
    setplot const
    let retries = retries + 1
    setplot $simplot
  end
  let complete = time[length(time) - 1] ge 0.999999999 * tstop

  * Score the run
  let margin = -1
  if complete gt 0
{%- if keep_until == "end" %}
    * Take the last sample because meas at the stop time is out of interval.
    let vkeep = v({{ out_node }})[length(time) - 1]
{%- elif keep_until == "back" %}
    meas tran vkeep find v({{ out_node }}) at=$&tkeep > /dev/null
{%- endif %}
{%- if check == "transition" %}
{%- if ref_edge == "clock" %}
    let tref = tclk
{%- elif ref_edge == "data" %}
    let tref = tdat
{%- endif %}
    * Score the crossing time, which moves smoothly with the separation where
    * the output voltage at a fixed time would only jump between rails.
    let tcheck = min(tref + 1.1 * dref, tkeep - {{ tstep }})
    meas tran cross_lo min v({{ out_node }}) from=$&tref to=$&tkeep > /dev/null
    meas tran cross_hi max v({{ out_node }}) from=$&tref to=$&tkeep > /dev/null
    let arrived = (dir gt 0) * (cross_hi gt half) + (dir lt 0) * (cross_lo lt half)
    if arrived gt 0
      if dir gt 0
        meas tran tarrive when v({{ out_node }})=$&half rise=1 from=$&tref > /dev/null
      else
        meas tran tarrive when v({{ out_node }})=$&half fall=1 from=$&tref > /dev/null
      end
      let timing = (tcheck - tarrive) / dref

      * The output must then stay past 50% and settle by tkeep.
      let tstay = min(max(tcheck, tarrive) + {{ tstep }}, tkeep - {{ tstep }})
      meas tran win_lo min v({{ out_node }}) from=$&tstay to=$&tkeep > /dev/null
      meas tran win_hi max v({{ out_node }}) from=$&tstay to=$&tkeep > /dev/null
      let level = ((dir gt 0) * (win_lo - half) + (dir lt 0) * (half - win_hi)) / vsupply
      let settle = 0.4 - abs(vkeep - target) / vsupply
      let margin = min(timing, min(level, settle) - 1 + (level ge 0) * (settle ge 0) * 2)
    end
{%- elif check == "steady" %}
    meas tran win_lo min v({{ out_node }}) from=$&lead to=$&tkeep > /dev/null
    meas tran win_hi max v({{ out_node }}) from=$&lead to=$&tkeep > /dev/null
    let margin = 0.1 - max(win_hi - target, target - win_lo) / vsupply
{%- for other in also %}
    * {{ other.node }} shows the complement of the stored state and is held to the same rule
    meas tran also_lo min v({{ other.node }}) from=$&lead to=$&tkeep > /dev/null
    meas tran also_hi max v({{ other.node }}) from=$&lead to=$&tkeep > /dev/null
    let margin = min(margin, 0.1 - max(also_hi - {{ other.level }}, {{ other.level }} - also_lo) / vsupply)
{%- endfor %}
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
{%- if step == "illinois" %}
  * Illinois rule: an end kept twice in a row has its stored margin halved.
{%- endif %}
  if stage eq 5
    if mprobe gt 0
      let xpass = xprobe
      let mpass = mprobe
      if kept eq -1
        let mfail = mfail / 2
      end
      let kept = -1
    else
      let xfail = xprobe
      let mfail = mprobe
      if kept eq 1
        let mpass = mpass / 2
      end
      let kept = 1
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
      let kept = 0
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
{%- if step == "illinois" %}
        let xsecant = xpass - mpass * (xpass - xfail) / (mpass - mfail)
        if xsecant gt xfail and xsecant lt xpass
          * Keep half the resolution from either end. Once one end sits on
          * the root, the next probe then closes the bracket.
          let xsecant = max(xsecant, xfail + resolution / 2)
          let xprobe = min(xsecant, xpass - resolution / 2)
        end
{%- endif %}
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
  let constraint = xpass
  print constraint
  echo "search_ok = 1"
else
  echo "search_ok = 0"
  echo "search_error = $&code"
end
quit
.endc

.end
