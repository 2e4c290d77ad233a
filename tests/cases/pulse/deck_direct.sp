codrift pulse sg13g2_lgcp_1 CLK high state `GATE=1` slew 0.0186
* Pulse-width search deck

.option reltol=0.001 abstol=1e-10 method=trap
.temp 27
.lib cornerMOSlv.lib mos_tt

* Define the cell
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
XP1 CLKBB CLKB VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP3 net1 CLKBB net4 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP4 int_GATE net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 net4 GATE VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP8 net3 int_GATE VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP9 GCLK net3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP6 net1 CLKB net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP0 CLKB CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP7 net3 CLK VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP5 net6 int_GATE VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN9 GCLK net3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN7 net3 int_GATE net5 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN4 int_GATE net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 CLKBB CLKB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN6 net7 int_GATE VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN3 net2 GATE VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN5 net1 CLKBB net7 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN0 CLKB CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN8 net5 CLK VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN2 net1 CLKB net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
.ends

* Set the pulse
.param vsupply = 1.2
.param vbase = 0.0
.param vtop = 1.2
.param ramp1 = 3.100000e-11
.param ramp2 = 3.100000e-11
.param tstart = 2.000000e-10
.param tail = 1.000000e-9

* Split the width
* The control block passes the width as a rounded head and a remainder
* because its string conversion keeps only six significant digits.
.param xhead = 6.200000e-11
.param xtail = 0
.param width = {xhead + xtail}
.param tprint = 2.500000e-12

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
vvdd VDD 0 {vsupply}
vvss VSS 0 0
cload_GCLK GCLK 0 1.000000e-15

* Drive the pulsed pin and the others
vpulse CLK 0 pwl(0 0 {tstart} {vbase}
+ {tpeak1} {vpeak} {tpeak2} {vpeak} {tend} {vbase})
vstatic_GATE GATE 0 1.2

x1 GCLK CLK GATE VDD VSS sg13g2_lgcp_1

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
let target = 1.2
let half = vsupply / 2
let dir = 2 * (target gt half) - 1
let resolution = 1.000000e0
let max_probes = 0
let max_widen = 0
let xlow = -2.790000e-11
let xhigh = 1.062000e-9
let xpass = 6.200000e-11
let xfail = 5.800000e-11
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
let retry_step = 0.9 * 2.500000e-12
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
  alterparam tprint = 2.500000e-12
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
    meas tran out_lo min v(GCLK) from=$&tstart to=$&tstop > /dev/null
    meas tran out_hi max v(GCLK) from=$&tstart to=$&tstop > /dev/null
    * Score the peak toward the target and the return to the other rail,
    * taking the last sample because meas at the stop time is out of interval.
    let vlast = v(GCLK)[length(time) - 1]
    let peak = ((dir gt 0) * (out_hi - 0.9 * vsupply) + (dir lt 0) * (0.1 * vsupply - out_lo)) / vsupply
    let back = 0.1 - abs(vlast - (vsupply - target)) / vsupply
    let margin = min(peak, back)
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
