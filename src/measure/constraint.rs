// Constraint decks and their searches

use super::{Bench, Session, NS};
use crate::cell::{clock_edge_of, parse_event, parse_levels, sense_of, ConstraintArc, ConstraintEdge};
use crate::deck::number;
use crate::grid::{self, key, Grid, Key, Values};
use crate::pool::Job;
use crate::results::{ArcResult, ConstraintRecord, Search, SearchRecord};
use anyhow::{anyhow, bail, Result};
use serde_json::json;
use std::collections::{BTreeMap, HashMap};

/// Search limits: a bracket narrower than 0.25 ps, 40 narrowing probes, 16 widenings.
pub const RESOLUTION: f64 = 0.25e-12;
pub const MAX_PROBES: usize = 40;
pub const MAX_WIDEN: usize = 16;

/// Half-width of a bracket around the nearest measured neighbour (ns).
pub const NEIGHBOUR_BRACKET: f64 = 0.020;

/// The bound between points: 5 percent or 2 ps, whichever is larger (ns).
pub fn bound(value: f64) -> f64 {
    (0.05 * value.abs()).max(0.002)
}

/// Where a search starts, in ns.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Start {
    /// the arc's full window
    Window,
    /// a bracket (pass end, fail end) that widens up to the window
    Around(f64, f64),
    /// two separations to simulate once each, no search: (passes, fails)
    Direct(f64, f64),
}

impl Start {
    /// A bracket of `half` either side of `centre`.
    pub fn around(centre: f64, half: f64) -> Start {
        Start::Around(centre + half, centre - half)
    }
}

fn error_meaning(code: f64) -> &'static str {
    match code as i64 {
        2 => "the pass end never passed, up to the end of the window",
        3 => "the fail end never failed, up to the end of the window",
        4 => "the probe limit was reached before the resolution",
        5 => "a run stopped before its stop time",
        _ => "an unknown search error",
    }
}

/// The other inputs' levels during a search or reference run.
fn side_levels(bench: &Bench, arc: &ConstraintArc, edge: &ConstraintEdge) -> Result<BTreeMap<String, u8>> {
    let mut levels = parse_levels(&edge.state)?;
    for pin in bench.cell.inputs() {
        if pin.name != arc.pin && pin.name != arc.related_pin {
            levels.entry(pin.name.clone()).or_insert(0);
        }
    }
    Ok(levels)
}

/// Source heads of a prelude, in seconds and volts.
pub struct Prelude {
    /// each pin's points from time zero to the end of the prelude
    pub waves: BTreeMap<String, Vec<(f64, f64)>>,
    /// when the pins have settled after the prelude (s)
    pub end: f64,
}

impl Prelude {
    /// The points of one pin as PWL text, or nothing for a pin that never moves.
    pub fn head(&self, pin: &str) -> String {
        match self.waves.get(pin) {
            Some(points) if points.len() > 1 => points.iter().map(|(t, v)| format!("{} {v}", number(*t))).collect::<Vec<_>>().join(" "),
            _ => String::new(),
        }
    }

    /// Constant sources for pins that stay put, PWL heads for pins the prelude moves.
    pub fn statics(&self, bench: &Bench, levels: &BTreeMap<String, u8>) -> String {
        levels
            .iter()
            .map(|(pin, level)| match self.head(pin).as_str() {
                "" => bench.statics(&BTreeMap::from([(pin.clone(), *level)])),
                head => format!("vstatic_{pin} {pin} 0 pwl({head})"),
            })
            .collect::<Vec<_>>()
            .join("\n")
    }
}

/// Apply prelude events from the `start` levels with sharp edges, each followed by
/// the settling time of a delay deck, then move every pin to its `end` level.
pub fn prelude(bench: &Bench, events: &[String], start: &BTreeMap<String, u8>, end: &BTreeMap<String, u8>) -> Result<Prelude> {
    let gap = (0.8 + 12.0 * bench.small_load + 0.5 * bench.fast_slew) * NS;
    let mut levels = start.clone();
    let mut waves: BTreeMap<String, Vec<(f64, f64)>> = start.iter().map(|(pin, level)| (pin.clone(), vec![(0.0, bench.level(*level))])).collect();
    let mut time = 0.2 * NS;
    let mut step = |pin: &str, level: u8, time: &mut f64, levels: &mut BTreeMap<String, u8>| -> Result<()> {
        let before = *levels.get(pin).ok_or_else(|| anyhow!("prelude pin {pin} has no starting level"))?;
        if before == level {
            bail!("prelude event {pin}={level} does not change {pin}");
        }
        let ramp = bench.ramp(bench.fast_slew, level == 1);
        let wave = waves.get_mut(pin).unwrap();
        wave.push((*time, bench.level(before)));
        wave.push((*time + ramp, bench.level(level)));
        levels.insert(pin.to_string(), level);
        *time += ramp + gap;
        Ok(())
    };

    // events in turn
    for text in events {
        let event = parse_event(text)?;
        if event.measure.is_some() {
            bail!("prelude event `{text}` measures an edge");
        }
        step(&event.pin, event.level, &mut time, &mut levels)?;
    }

    // every pin to its end level
    for (pin, level) in end {
        if levels.get(pin) != Some(level) {
            step(pin, *level, &mut time, &mut levels)?;
        }
    }
    Ok(Prelude { waves, end: time })
}

/// Separation window of an arc (s): no root lies further out.
pub fn window(bench: &Bench, arc: &ConstraintArc, edge: &ConstraintEdge, data_slew: f64, clock_slew: f64) -> Result<f64> {
    let clock_rises = clock_edge_of(&arc.timing_type)? == "rise";
    let clock_ramp = bench.ramp(clock_slew, clock_rises);
    let data_ramp = bench.ramp(data_slew, edge.data == "rise");
    Ok(1.0 * NS + 2.0 * (clock_ramp + data_ramp))
}

/// One search deck, or with `Start::Direct` one pass and one fail run. A
/// transition check takes its reference delay (ns) from a reference deck.
#[allow(clippy::too_many_arguments)]
pub fn job(
    bench: &Bench,
    arc: &ConstraintArc,
    edge: &ConstraintEdge,
    data_slew: f64,
    clock_slew: f64,
    start: Start,
    reference: Option<f64>,
    label: &str,
) -> Result<Job> {
    job_to(bench, arc, edge, (data_slew, clock_slew), start, reference, RESOLUTION, label)
}

/// As `job`, closing the bracket at `resolution` (s), for the step study.
#[allow(clippy::too_many_arguments)]
pub fn job_to(
    bench: &Bench,
    arc: &ConstraintArc,
    edge: &ConstraintEdge,
    (data_slew, clock_slew): (f64, f64),
    start: Start,
    reference: Option<f64>,
    search_resolution: f64,
    label: &str,
) -> Result<Job> {
    let sense = sense_of(&arc.timing_type)?;
    let clock_rises = clock_edge_of(&arc.timing_type)? == "rise";
    let data_rises = edge.data == "rise";
    let clock_ramp = bench.ramp(clock_slew, clock_rises);
    let data_ramp = bench.ramp(data_slew, data_rises);
    let levels = side_levels(bench, arc, edge)?;
    let ref_delay = match (edge.check.as_str(), reference) {
        ("transition", Some(delay)) if delay > 0.0 => number(delay * NS),
        ("transition", _) => bail!("{label}: a transition check needs a positive reference delay"),
        (_, None) => String::new(),
        (_, Some(_)) => bail!("{label}: a steady check takes no reference delay"),
    };

    // bracket in seconds, inside the window
    let window = window(bench, arc, edge, data_slew, clock_slew)?;
    let (mut x_pass, mut x_fail, resolution, max_probes, max_widen) = match start {
        Start::Window => (window, -window, search_resolution, MAX_PROBES, MAX_WIDEN),
        Start::Around(pass, fail) => (pass * NS, fail * NS, search_resolution, MAX_PROBES, MAX_WIDEN),
        Start::Direct(pass, fail) => (pass * NS, fail * NS, 1.0, 0, 0),
    };
    if !(x_pass > x_fail) {
        bail!("{label}: bracket pass end {x_pass:e} is not above fail end {x_fail:e}");
    }
    if !matches!(start, Start::Direct(..)) {
        x_pass = x_pass.clamp(-window, window);
        x_fail = x_fail.clamp(-window, window);
        if !(x_pass > x_fail) {
            x_pass = window;
            x_fail = -window;
        }
    }

    // stored value set before the search, every pin back at its starting level
    let mut start_levels = levels.clone();
    start_levels.insert(arc.related_pin.clone(), if clock_rises { 0 } else { 1 });
    start_levels.insert(arc.pin.clone(), if data_rises { 0 } else { 1 });
    let prelude = if edge.prelude.is_empty() { None } else { Some(prelude(bench, &edge.prelude, &start_levels, &start_levels)?) };

    let level = |value: u8| bench.level(value);
    let title = format!(
        "codrift constraint {} {} {} to {} data {} slews {data_slew} {clock_slew}",
        bench.cell.cell, arc.pin, arc.timing_type, arc.related_pin, edge.data
    );
    let deck = bench.render(
        "constraint.sp",
        &title,
        json!({
            "loads": bench.loads(None),
            "statics": match &prelude {
                Some(prelude) => prelude.statics(bench, &levels),
                None => bench.statics(&levels),
            },
            "clock_head": prelude.as_ref().map(|p| p.head(&arc.related_pin)).unwrap_or_default(),
            "data_head": prelude.as_ref().map(|p| p.head(&arc.pin)).unwrap_or_default(),
            "clock_pin": arc.related_pin,
            "clock_v0": level(if clock_rises { 0 } else { 1 }),
            "clock_v1": level(if clock_rises { 1 } else { 0 }),
            "clock_ramp": number(clock_ramp),
            "clock_back": if arc.clock_back { 1 } else { 0 },
            "clock_width": number(0.5 * NS + clock_ramp),
            "data_pin": arc.pin,
            "data_v0": level(if data_rises { 0 } else { 1 }),
            "data_v1": level(if data_rises { 1 } else { 0 }),
            "data_ramp": number(data_ramp),
            "sense": sense,
            "lead": number(prelude.as_ref().map_or(0.2 * NS, |p| p.end)),
            "tail": number(if arc.clock_back { 0.05 * NS } else { 0.8 * NS + 0.5 * clock_ramp.max(data_ramp) }),
            "out_node": edge.output,
            "check": edge.check,
            "step": if edge.check == "transition" { "illinois" } else { "midpoint" },
            "out_target": level(edge.target),
            "ref_edge": edge.ref_edge.clone().unwrap_or_else(|| "clock".into()),
            "ref_delay": ref_delay,
            "keep_until": edge.keep_until,
            "x_pass": number(x_pass),
            "x_fail": number(x_fail),
            "x_low": number(-window),
            "x_high": number(window),
            "resolution": number(resolution),
            "max_probes": max_probes,
            "max_widen": max_widen,
            "tstep": number(bench.step.step(bench.small_load)),
        }),
    )?;
    let required = ["search_ok", "probes", "runs", "complete_runs"].iter().map(|s| s.to_string()).collect();
    Ok(Job::new(label, deck, required))
}

/// The slew that a transition check's reference delay depends on: the clock's
/// where the clock edge starts the output transition, else the data's.
pub fn reference_slew(edge: &ConstraintEdge, data_slew: f64, clock_slew: f64) -> f64 {
    if edge.ref_edge.as_deref() == Some("data") {
        data_slew
    } else {
        clock_slew
    }
}

/// The settled delay of the output transition that a transition check expects.
/// With a clock reference the data pin is held from the start at the level that
/// produces the transition (the new level for setup and recovery, the old one for
/// hold and removal); with a data reference the clock is held open and the data
/// pin moves once. Either way this is the condition of the cell's delay table.
pub fn reference_job(bench: &Bench, arc: &ConstraintArc, edge: &ConstraintEdge, slew: f64, label: &str) -> Result<Job> {
    if edge.check != "transition" {
        bail!("{label}: a steady check has no reference delay");
    }
    let sense = sense_of(&arc.timing_type)?;
    let clock_rises = clock_edge_of(&arc.timing_type)? == "rise";
    let data_rises = edge.data == "rise";
    let mut levels = side_levels(bench, arc, edge)?;
    let (pin, rising) = if edge.ref_edge.as_deref() == Some("data") {
        levels.insert(arc.related_pin.clone(), if clock_rises { 0 } else { 1 });
        (&arc.pin, data_rises)
    } else {
        let old = if data_rises { 0 } else { 1 };
        levels.insert(arc.pin.clone(), if sense == "setup" { 1 - old } else { old });
        (&arc.related_pin, clock_rises)
    };
    let ramp = bench.ramp(slew, rising);

    // with a prelude, the pins start where the search starts and reach the held levels after it
    let mut prelude_run = None;
    if !edge.prelude.is_empty() {
        let mut start = levels.clone();
        start.insert(arc.related_pin.clone(), if clock_rises { 0 } else { 1 });
        start.insert(arc.pin.clone(), if data_rises { 0 } else { 1 });
        let mut end = levels.clone();
        end.insert(pin.clone(), if rising { 0 } else { 1 });
        prelude_run = Some(prelude(bench, &edge.prelude, &start, &end)?);
    }
    let lead = prelude_run.as_ref().map_or(0.2 * NS, |p| p.end);
    let tstep = bench.step.step(bench.small_load);
    let stop = lead + ramp + 0.8 * NS + 0.5 * ramp;
    let held: Vec<String> = levels.iter().map(|(p, l)| format!("{p}={l}")).collect();
    let out_dir = if edge.target == 1 { "rise" } else { "fall" };
    let title = format!(
        "codrift reference {} {} {out_dir} from {pin} {} slew {slew} with {}",
        bench.cell.cell,
        edge.output,
        if rising { "rise" } else { "fall" },
        held.join(" ")
    );
    let deck = bench.render(
        "reference.sp",
        &title,
        json!({
            "loads": bench.loads(None),
            "statics": match &prelude_run {
                Some(run) => run.statics(bench, &levels),
                None => bench.statics(&levels),
            },
            "edge_head": prelude_run.as_ref().map(|p| p.head(pin)).unwrap_or_default(),
            "edge_pin": pin,
            "v0": bench.level(if rising { 0 } else { 1 }),
            "v1": bench.level(if rising { 1 } else { 0 }),
            "t0": number(lead),
            "t1": number(lead + ramp),
            "tmid": number(lead + 0.5 * ramp),
            "out_pin": edge.output,
            "out_half": bench.vdd / 2.0,
            "out_dir": out_dir,
            "tstep": number(tstep),
            "retry_step": number(0.9 * tstep),
            "tstop": number(stop + 0.5 * tstep),
            "stop_check": number(stop),
        }),
    )?;
    let required = ["ref_delay", "ref_start", "ref_end", "runs", "complete_runs"].iter().map(|s| s.to_string()).collect();
    Ok(Job::new(label, deck, required))
}

/// A reference delay in ns, refused unless the output left one rail and settled at the other.
pub fn parse_reference(vdd: f64, target: u8, figures: &BTreeMap<String, f64>) -> Result<f64> {
    let get = |name: &str| figures.get(name).copied().ok_or_else(|| anyhow!("no `{name}` line"));
    let (start, end, delay) = (get("ref_start")?, get("ref_end")?, get("ref_delay")?);
    let (from, to) = if target == 1 { (0.0, vdd) } else { (vdd, 0.0) };
    if (start - from).abs() > 0.1 * vdd || (end - to).abs() > 0.1 * vdd {
        bail!("reference output went from {start:.3} V to {end:.3} V, not from {from} V to {to} V");
    }
    super::require_between("ref_delay", delay, 1e-15, 50e-9)?;
    Ok(delay / NS)
}

fn probes(figures: &BTreeMap<String, f64>) -> Result<Vec<(f64, f64)>> {
    let count = figures.get("probes").copied().ok_or_else(|| anyhow!("no `probes` line"))?;
    if count < 0.0 || count.fract() != 0.0 {
        bail!("probes = {count} is not a count");
    }
    let count = count as usize;
    let mut list = Vec::new();
    for k in 1..=count {
        let x = figures.get(&format!("probe_{k}_x")).copied();
        let margin = figures.get(&format!("probe_{k}_margin")).copied();
        match (x, margin) {
            (Some(x), Some(margin)) => list.push((x, margin)),
            _ => bail!("probe {k} of {count} is missing its x or margin line"),
        }
    }
    if figures.contains_key(&format!("probe_{}_x", count + 1)) {
        bail!("more probe lines than probes = {count}");
    }
    Ok(list)
}

/// Read a finished search and refuse it unless its convergence lines agree.
pub fn parse(figures: &BTreeMap<String, f64>) -> Result<Search> {
    parse_to(figures, RESOLUTION)
}

/// As `parse`, for a search that closed its bracket at `resolution` (s).
pub fn parse_to(figures: &BTreeMap<String, f64>, resolution: f64) -> Result<Search> {
    let ok = figures.get("search_ok").copied().ok_or_else(|| anyhow!("no `search_ok` line"))?;
    if ok != 1.0 {
        let code = figures.get("search_error").copied().unwrap_or(-1.0);
        bail!("search failed (code {code}): {}", error_meaning(code));
    }
    let list = probes(figures)?;
    let get = |name: &str| figures.get(name).copied().ok_or_else(|| anyhow!("no `{name}` line"));
    let value = get("constraint")?;
    let pass = get("bracket_pass")?;
    let fail = get("bracket_fail")?;
    let widened = get("widen_count")?;
    let search_width = get("search_width")?;

    // convergence
    if pass != value {
        bail!("constraint {value:e} is not the bracket's pass end {pass:e}");
    }
    let width = pass - fail;
    if !(width > 0.0 && width <= resolution * 1.0001) {
        bail!("final bracket [{fail:e}, {pass:e}] is not within the {resolution:e} s resolution");
    }
    if !(search_width >= width * 0.9999) {
        bail!("search_width = {search_width:e} is narrower than the final bracket");
    }
    if widened < 0.0 || widened.fract() != 0.0 || widened > MAX_WIDEN as f64 {
        bail!("widen_count = {widened} is out of range");
    }
    if list.len() > MAX_PROBES + 2 + MAX_WIDEN {
        bail!("{} probes exceed the limit", list.len());
    }

    // the ends were simulated and judged as claimed, and no probe contradicts them
    // probe lines carry six digits, the bracket lines twelve
    let same = |a: f64, b: f64| (a - b).abs() <= 6e-6 * b.abs() + 1e-18;
    let pass_probe = list.iter().rev().find(|(x, m)| same(*x, pass) && *m > 0.0);
    let fail_probe = list.iter().rev().find(|(x, m)| same(*x, fail) && *m <= 0.0);
    match (pass_probe, fail_probe) {
        (Some((_, m_pass)), Some((_, m_fail))) if *m_pass > 0.0 && *m_fail <= 0.0 => {}
        _ => bail!("bracket ends [{fail:e}, {pass:e}] are not a simulated passing and failing probe"),
    }
    for (x, margin) in &list {
        if (*margin > 0.0 && *x < fail && !same(*x, fail)) || (*margin <= 0.0 && *x > pass && !same(*x, pass)) {
            bail!("probe at {x:e} (margin {margin}) contradicts the bracket [{fail:e}, {pass:e}]: the check is not monotone");
        }
    }
    Ok(Search {
        value: value / NS,
        bracket_pass: pass / NS,
        bracket_fail: fail / NS,
        probes: list.len(),
        widened: widened as usize,
        search_width: search_width / NS,
        ref_delay: None,
    })
}

/// Result of a direct pair of runs: whether value + step passed and value - step failed.
pub fn parse_direct(figures: &BTreeMap<String, f64>) -> Result<(bool, bool)> {
    let ok = figures.get("search_ok").copied().ok_or_else(|| anyhow!("no `search_ok` line"))?;
    if ok == 1.0 {
        return Ok((true, true));
    }
    match figures.get("search_error").copied() {
        Some(code) if code == 2.0 => Ok((false, figures.get("probe_2_margin").map(|m| *m <= 0.0).unwrap_or(false))),
        Some(code) if code == 3.0 => Ok((true, false)),
        Some(code) => bail!("direct run failed (code {code}): {}", error_meaning(code)),
        None => bail!("direct run printed search_ok = {ok} and no search_error"),
    }
}

/// Reference delays of a cell's transition checks, keyed by arc, edge and slew.
/// Decks that are alike for two arcs (a clock gate's setup and hold share one)
/// are simulated once.
pub struct References {
    values: BTreeMap<(usize, usize, i64), f64>,
}

impl References {
    pub fn new() -> References {
        References { values: BTreeMap::new() }
    }

    pub fn get(&self, arc: usize, edge: usize, slew: f64) -> Option<f64> {
        self.values.get(&(arc, edge, key(slew, 0.0).0)).copied()
    }

    /// Measure every reference that `wanted` (arc, edge, slew) lacks.
    pub fn fill(&mut self, session: &Session, bench: &Bench, arcs: &[ConstraintArc], wanted: &[(usize, usize, f64)], stage: &str) -> Result<()> {
        let mut decks: HashMap<String, usize> = HashMap::new();
        let mut jobs = Vec::new();
        let mut owners: Vec<Vec<(usize, usize, i64)>> = Vec::new();
        for (a, e, slew) in wanted {
            let slot = (*a, *e, key(*slew, 0.0).0);
            if self.values.contains_key(&slot) || owners.iter().flatten().any(|s| *s == slot) {
                continue;
            }
            let (arc, edge) = (&arcs[*a], &arcs[*a].edges[*e]);
            let label = format!("{} {} {} data {} reference at slew {slew}", bench.cell.cell, arc.pin, arc.timing_type, edge.data);
            let job = reference_job(bench, arc, edge, *slew, &label)?;
            match decks.get(&job.deck) {
                Some(index) => owners[*index].push(slot),
                None => {
                    decks.insert(job.deck.clone(), jobs.len());
                    jobs.push(job);
                    owners.push(vec![slot]);
                }
            }
        }
        if jobs.is_empty() {
            return Ok(());
        }
        let labels: Vec<String> = jobs.iter().map(|j| j.label.clone()).collect();
        let done = session.run(stage, jobs);
        let mut failed = done.iter().any(|d| d.is_none());
        for ((result, slots), label) in done.into_iter().zip(owners).zip(labels) {
            let Some(done) = result else { continue };
            let (a, e, _) = slots[0];
            match parse_reference(bench.vdd, arcs[a].edges[e].target, &done.figures) {
                Ok(delay) => {
                    for slot in slots {
                        self.values.insert(slot, delay);
                    }
                }
                Err(error) => {
                    failed = true;
                    session.fail(format!("{label}: {error:#}"))
                }
            }
        }
        if failed {
            bail!("{}: reference decks failed", bench.cell.cell);
        }
        Ok(())
    }
}

impl Default for References {
    fn default() -> Self {
        References::new()
    }
}

/// One point of one arc to search, with each edge's start and the rule that chose it.
struct Point {
    arc: usize,
    x: f64,
    y: f64,
    starts: Vec<(Start, &'static str)>,
}

/// A point's starting bracket for one edge: the window for a table's first
/// point, the straight line through two measured neighbours on either side
/// plus and minus the bound between points, else the nearest measured
/// neighbour plus and minus 20 ps.
pub fn start_for(values: &Values, x: f64, y: f64) -> (Start, &'static str) {
    if values.is_empty() {
        return (Start::Window, "window");
    }
    if let Some(value) = grid::between(values, 0, x, y) {
        return (Start::around(value, bound(value)), "between");
    }
    let value = grid::nearest(values, 0, x, y).expect("values hold a point");
    (Start::around(value, NEIGHBOUR_BRACKET), "neighbour")
}

/// A point's starting bracket in a run on an earlier run's grid: the earlier
/// value moved by the shift that the measured neighbours show against their own
/// earlier values, plus and minus the bound between points. The earlier value
/// carries the table's bends and the shift varies slowly, so a changed netlist
/// or option starts close to its root.
pub fn start_from_earlier(values: &Values, earlier: &Values, x: f64, y: f64) -> Result<(Start, &'static str)> {
    let before = earlier.get(&key(x, y)).ok_or_else(|| anyhow!("the earlier run has no value at ({x}, {y})"))?[0];
    let mut shifts = Values::new();
    for (k, value) in values {
        let old = earlier.get(k).ok_or_else(|| anyhow!("the earlier run has no value at a measured point"))?;
        shifts.insert(*k, vec![value[0] - old[0]]);
    }
    let shift = grid::between(&shifts, 0, x, y).or_else(|| grid::nearest(&shifts, 0, x, y)).unwrap_or(0.0);
    let centre = before + shift;
    Ok((Start::around(centre, bound(centre)), "earlier run"))
}

/// Where several states constrain one edge, the larger value is written. Each
/// data sense of `senses` must have a search.
pub fn larger(data_slew: f64, clock_slew: f64, senses: &[&str], list: &[SearchRecord]) -> Result<ConstraintRecord> {
    let pick = |data: &str| -> Result<Option<&SearchRecord>> {
        if !senses.contains(&data) {
            return Ok(None);
        }
        list.iter()
            .filter(|r| r.data == data)
            .max_by(|a, b| a.search.value.partial_cmp(&b.search.value).unwrap())
            .map(Some)
            .ok_or_else(|| anyhow!("no {data} search at ({data_slew}, {clock_slew})"))
    };
    let (rise, fall) = (pick("rise")?, pick("fall")?);
    Ok(ConstraintRecord {
        data_slew,
        clock_slew,
        rise: rise.map(|r| r.search.value),
        fall: fall.map(|f| f.search.value),
        rise_state: rise.map(|r| r.state.clone()),
        fall_state: fall.map(|f| f.state.clone()),
        searches: list.to_vec(),
    })
}

/// Data senses an arc's edges cover, rise first.
pub fn senses(arc: &ConstraintArc) -> Vec<&'static str> {
    ["rise", "fall"].into_iter().filter(|data| arc.edges.iter().any(|edge| edge.data == *data)).collect()
}

/// Searches of one cell's constraint arcs and what they found so far.
struct Tables<'a> {
    session: &'a Session<'a>,
    bench: &'a Bench<'a>,
    arcs: &'a [ConstraintArc],
    references: References,
    /// each edge's own values, [arc][edge]
    edges: Vec<Vec<Values>>,
    /// written (rise, fall) values, [arc]
    written: Vec<Values>,
    records: Vec<BTreeMap<Key, ConstraintRecord>>,
    /// an earlier run's values on the same grids, [arc][edge]
    earlier: Option<Vec<Vec<Values>>>,
}

impl<'a> Tables<'a> {
    fn measure(&mut self, points: Vec<Point>, stage: &str) -> Result<()> {
        if points.is_empty() {
            return Ok(());
        }
        let cell = &self.bench.cell.cell;

        // reference delays first
        let mut wanted = Vec::new();
        for point in &points {
            for (e, edge) in self.arcs[point.arc].edges.iter().enumerate() {
                if edge.check == "transition" {
                    wanted.push((point.arc, e, reference_slew(edge, point.x, point.y)));
                }
            }
        }
        self.references.fill(self.session, self.bench, self.arcs, &wanted, &format!("{stage} references"))?;

        // one search for each point and edge
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (p, point) in points.iter().enumerate() {
            let arc = &self.arcs[point.arc];
            for (e, edge) in arc.edges.iter().enumerate() {
                let reference = match edge.check.as_str() {
                    "transition" => Some(
                        self.references
                            .get(point.arc, e, reference_slew(edge, point.x, point.y))
                            .ok_or_else(|| anyhow!("{cell}: no reference delay for {} {}", arc.pin, arc.timing_type))?,
                    ),
                    _ => None,
                };
                let label = format!(
                    "{cell} {} {} data {} state `{}` at ({}, {})",
                    arc.pin, arc.timing_type, edge.data, edge.label(), point.x, point.y
                );
                jobs.push(job(self.bench, arc, edge, point.x, point.y, point.starts[e].0, reference, &label)?);
                owners.push((p, e, label, reference));
            }
        }
        let done = self.session.run(stage, jobs);
        let mut failed = done.iter().any(|d| d.is_none());
        let mut by_point: BTreeMap<usize, Vec<SearchRecord>> = BTreeMap::new();
        for ((p, e, label, reference), result) in owners.into_iter().zip(done) {
            let Some(done) = result else { continue };
            let point = &points[p];
            let edge = &self.arcs[point.arc].edges[e];
            match parse(&done.figures) {
                Ok(mut search) => {
                    search.ref_delay = reference;
                    self.edges[point.arc][e].insert(key(point.x, point.y), vec![search.value]);
                    by_point.entry(p).or_default().push(SearchRecord {
                        data: edge.data.clone(),
                        state: edge.label().to_string(),
                        check: edge.check.clone(),
                        start: point.starts[e].1.to_string(),
                        key: done.key,
                        search,
                    });
                }
                Err(error) => {
                    failed = true;
                    self.session.fail(format!("{label}: {error:#}"))
                }
            }
        }
        if failed {
            bail!("{cell}: constraint decks failed");
        }
        for (p, list) in by_point {
            let point = &points[p];
            let record = larger(point.x, point.y, &senses(&self.arcs[point.arc]), &list)?;
            self.written[point.arc].insert(key(point.x, point.y), record.tables().into_iter().map(|(_, value)| value).collect());
            self.records[point.arc].insert(key(point.x, point.y), record);
        }
        Ok(())
    }

    /// Points with the bracket rules applied to what is measured so far.
    fn points(&self, arc: usize, list: &[(f64, f64)]) -> Result<Vec<Point>> {
        let mut points = Vec::new();
        for (x, y) in list {
            let starts = match &self.earlier {
                None => self.edges[arc].iter().map(|values| start_for(values, *x, *y)).collect(),
                Some(earlier) => self.edges[arc]
                    .iter()
                    .zip(&earlier[arc])
                    .map(|(values, before)| start_from_earlier(values, before, *x, *y))
                    .collect::<Result<_>>()?,
            };
            points.push(Point { arc, x: *x, y: *y, starts });
        }
        Ok(points)
    }

    /// Measure every point of the grids that holds no value, those between two
    /// measured neighbours on a line first.
    fn fill(&mut self, grids: &[Grid], stage: &str) -> Result<()> {
        for round in 1.. {
            let mut points = Vec::new();
            for (a, grid) in grids.iter().enumerate() {
                let missing = grid.missing(&self.written[a]);
                let ready: Vec<(f64, f64)> = missing.iter().copied().filter(|(x, y)| grid::between(&self.written[a], 0, *x, *y).is_some()).collect();
                points.extend(self.points(a, if ready.is_empty() { &missing } else { &ready })?);
            }
            if points.is_empty() {
                return Ok(());
            }
            if round > 100 {
                bail!("{}: grid rows are still unmeasured after 100 rounds", self.bench.cell.cell);
            }
            self.measure(points, &format!("{stage}.{round}"))?;
        }
        Ok(())
    }
}

/// Each edge's values in an earlier run's results, [arc][edge]: its own search
/// where the earlier run recorded one, else the written value of its data edge.
fn earlier_values(cell: &crate::cell::CellDescription, earlier: &[ArcResult]) -> Result<Vec<Vec<Values>>> {
    let mut all = Vec::new();
    for arc in &cell.constraints {
        let before = earlier
            .iter()
            .find(|r| r.pin == arc.pin && r.related_pin == arc.related_pin && r.timing_type == arc.timing_type)
            .ok_or_else(|| anyhow!("{}: the earlier run has no {} {} arc", cell.cell, arc.pin, arc.timing_type))?;
        let mut edges = vec![Values::new(); arc.edges.len()];
        for record in &before.constraints {
            for (e, edge) in arc.edges.iter().enumerate() {
                let own = record.searches.iter().find(|s| s.data == edge.data && s.state == edge.label()).map(|s| s.search.value);
                let written = if edge.data == "rise" { record.rise } else { record.fall };
                let value = own.or(written).ok_or_else(|| anyhow!("{}: the earlier run has no {} value for {} {}", cell.cell, edge.data, arc.pin, arc.timing_type))?;
                edges[e].insert(key(record.data_slew, record.clock_slew), vec![value]);
            }
        }
        all.push(edges);
    }
    Ok(all)
}

/// Measure every constraint arc of one cell on `grids`. With `earlier`, the
/// results of an earlier run on the same grids, every point starts from its
/// earlier value moved by its measured neighbours' shift, and nothing is refined.
pub fn measure_arcs(session: &Session, bench: &Bench, mut grids: Vec<Grid>, earlier: Option<&[ArcResult]>) -> Result<Vec<ArcResult>> {
    let cell = bench.cell;
    let arcs = &cell.constraints;
    let earlier = earlier.map(|e| earlier_values(cell, e)).transpose()?;
    let mut tables = Tables {
        session,
        bench,
        arcs,
        references: References::new(),
        edges: arcs.iter().map(|arc| vec![Values::new(); arc.edges.len()]).collect(),
        written: vec![Values::new(); arcs.len()],
        records: vec![BTreeMap::new(); arcs.len()],
        earlier,
    };

    // kit points in waves, each bracketed from a measured neighbour, then the rest
    let waves: Vec<Vec<Vec<(f64, f64)>>> = grids.iter().map(|g| g.kit_waves()).collect();
    let count = waves.iter().map(|w| w.len()).max().unwrap_or(0);
    for wave in 0..count {
        let mut points = Vec::new();
        for (a, list) in waves.iter().enumerate() {
            if let Some(list) = list.get(wave) {
                points.extend(tables.points(a, list)?);
            }
        }
        tables.measure(points, &format!("{} constraints wave {}", cell.cell, wave + 1))?;
    }
    tables.fill(&grids, &format!("{} constraint rows", cell.cell))?;

    if tables.earlier.is_none() {
        // refinement, midpoints bracketed from the line through their ends
        for pass in 1..=session.refine_passes {
            let candidates: Vec<_> = grids.iter().map(|g| g.candidates()).collect();
            let mut points = Vec::new();
            for (a, grid) in grids.iter().enumerate() {
                points.extend(tables.points(a, &candidates[a].points(grid))?);
            }
            if points.is_empty() {
                break;
            }
            tables.measure(points, &format!("{} constraint refinement {pass}", cell.cell))?;
            for (a, grid) in grids.iter_mut().enumerate() {
                let mut notes = Vec::new();
                let (kept_1, kept_2) = grid.judge_noted(&candidates[a], &tables.written[a], &mut notes)?;
                session.note(&format!("{} {} {} constraint pass {pass}", cell.cell, arcs[a].pin, arcs[a].timing_type), notes);
                grid.insert(&kept_1, &kept_2);
            }
            tables.fill(&grids, &format!("{} constraint rows {pass}", cell.cell))?;
        }
    }

    // results on the final grids
    let mut results = Vec::new();
    for (a, arc) in arcs.iter().enumerate() {
        let mut result = super::arc_result(&arc.pin, &arc.related_pin, &arc.timing_type, None, &grids[a]);
        result.constraints = super::in_table_order(&grids[a], &tables.records[a])?;
        results.push(result);
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(lines: &[(&str, f64)]) -> BTreeMap<String, f64> {
        lines.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    fn converged(fail: f64, pass: f64) -> Vec<(&'static str, f64)> {
        vec![
            ("search_ok", 1.0),
            ("constraint", pass),
            ("bracket_pass", pass),
            ("bracket_fail", fail),
            ("widen_count", 0.0),
            ("search_width", 100e-12),
            ("probes", 4.0),
            ("probe_1_x", 50e-12),
            ("probe_1_margin", 0.3),
            ("probe_2_x", -50e-12),
            ("probe_2_margin", -0.4),
            ("probe_3_x", pass),
            ("probe_3_margin", 0.01),
            ("probe_4_x", fail),
            ("probe_4_margin", -0.01),
        ]
    }

    fn without(lines: &[(&'static str, f64)], name: &str) -> Vec<(&'static str, f64)> {
        lines.iter().copied().filter(|(n, _)| *n != name).collect()
    }

    #[test]
    fn converged_search_reads() {
        let search = parse(&figures(&converged(20.0e-12, 20.2e-12))).unwrap();
        assert!((search.value - 0.0202).abs() < 1e-12);
        assert_eq!(search.probes, 4);
        assert!((search.search_width - 0.1).abs() < 1e-12);
    }

    #[test]
    fn bracket_just_past_resolution_is_refused() {
        let error = parse(&figures(&converged(20.0e-12, 20.2501e-12))).unwrap_err();
        assert!(error.to_string().contains("resolution"), "{error}");
    }

    #[test]
    fn probe_limit_and_missing_lines_fail() {
        let error = parse(&figures(&[("search_ok", 0.0), ("search_error", 4.0)])).unwrap_err();
        assert!(error.to_string().contains("probe limit"));
        let error = parse(&figures(&[("search_ok", 0.0), ("search_error", 2.0)])).unwrap_err();
        assert!(error.to_string().contains("end of the window"));
        assert!(parse(&figures(&without(&converged(20.0e-12, 20.2e-12), "probe_2_margin"))).is_err());
        assert!(parse(&figures(&without(&converged(20.0e-12, 20.2e-12), "search_width"))).is_err());
        assert!(parse(&figures(&[])).is_err());
    }

    #[test]
    fn too_many_probes_or_widenings_are_refused() {
        let mut map = figures(&[
            ("search_ok", 1.0),
            ("constraint", 1e-12),
            ("bracket_pass", 1e-12),
            ("bracket_fail", 0.95e-12),
            ("widen_count", 0.0),
            ("search_width", 1e-12),
        ]);
        let count = MAX_PROBES + 2 + MAX_WIDEN + 1;
        for k in 1..=count {
            map.insert(format!("probe_{k}_x"), if k == 1 { 1e-12 } else { 0.95e-12 });
            map.insert(format!("probe_{k}_margin"), if k == 1 { 0.1 } else { -0.1 });
        }
        map.insert("probes".into(), count as f64);
        let error = parse(&map).unwrap_err();
        assert!(error.to_string().contains("exceed"), "{error}");

        let mut lines = without(&converged(20.0e-12, 20.2e-12), "widen_count");
        lines.push(("widen_count", (MAX_WIDEN + 1) as f64));
        assert!(parse(&figures(&lines)).unwrap_err().to_string().contains("widen_count"));
    }

    #[test]
    fn non_monotone_probe_is_refused() {
        let mut lines = without(&converged(20.0e-12, 20.2e-12), "probe_1_margin");
        // a failing probe far above the pass end
        lines.push(("probe_1_margin", -0.2));
        let error = parse(&figures(&lines)).unwrap_err();
        assert!(error.to_string().contains("monotone"), "{error}");
    }

    #[test]
    fn direct_pairs_read_in_both_orders() {
        assert_eq!(parse_direct(&figures(&[("search_ok", 1.0)])).unwrap(), (true, true));
        assert_eq!(parse_direct(&figures(&[("search_ok", 0.0), ("search_error", 3.0)])).unwrap(), (true, false));
        assert_eq!(
            parse_direct(&figures(&[("search_ok", 0.0), ("search_error", 2.0), ("probe_2_margin", -0.1)])).unwrap(),
            (false, true)
        );
        assert!(parse_direct(&figures(&[("search_ok", 0.0), ("search_error", 5.0)])).is_err());
        assert!(parse_direct(&figures(&[])).is_err());
    }

    #[test]
    fn reference_must_leave_one_rail_for_the_other() {
        let ok = figures(&[("ref_start", 0.01), ("ref_end", 1.19), ("ref_delay", 71.93e-12)]);
        assert!((parse_reference(1.2, 1, &ok).unwrap() - 0.07193).abs() < 1e-9);
        // the same run read as a falling output, and an output that never left
        assert!(parse_reference(1.2, 0, &ok).is_err());
        let stuck = figures(&[("ref_start", 0.01), ("ref_end", 0.02), ("ref_delay", 71.93e-12)]);
        assert!(parse_reference(1.2, 1, &stuck).is_err());
        assert!(parse_reference(1.2, 1, &figures(&[("ref_start", 0.0), ("ref_end", 1.2)])).is_err());
    }

    #[test]
    fn starts_follow_the_bracket_rules() {
        let mut values = Values::new();
        assert_eq!(start_for(&values, 0.0186, 0.0186), (Start::Window, "window"));

        // the kit's edge point of design review C2: one neighbour, 20 ps either side
        values.insert(key(0.0186, 0.0186), vec![0.0944]);
        values.insert(key(0.0186, 0.516), vec![0.0623]);
        let (start, rule) = start_for(&values, 0.0186, 1.263);
        assert_eq!(rule, "neighbour");
        let Start::Around(pass, fail) = start else { panic!("{start:?}") };
        assert!((pass - 0.0823).abs() < 1e-12 && (fail - 0.0423).abs() < 1e-12);
        assert!(fail < 0.0788 && 0.0788 < pass, "the measured 78.8 ps lies inside");

        // a point between two measured neighbours, off the middle
        values.insert(key(0.0186, 2.507), vec![0.100]);
        let (start, rule) = start_for(&values, 0.0186, 1.263);
        assert_eq!(rule, "between");
        let line = 0.0623 + (1.263 - 0.516) / (2.507 - 0.516) * (0.100 - 0.0623);
        let Start::Around(pass, fail) = start else { panic!("{start:?}") };
        // 5 percent of 76 ps is above the 2 ps floor
        assert!((pass - line - 0.05 * line).abs() < 1e-9 && (line - fail - 0.05 * line).abs() < 1e-9);
    }

    #[test]
    fn earlier_values_move_with_the_neighbours_shift() {
        let mut earlier = Values::new();
        for (x, v) in [(0.0, 0.050), (1.0, 0.080), (2.0, 0.150)] {
            earlier.insert(key(x, 0.5), vec![v]);
        }
        // nothing measured yet: the earlier value itself
        let (start, rule) = start_from_earlier(&Values::new(), &earlier, 1.0, 0.5).unwrap();
        assert_eq!((start, rule), (Start::around(0.080, 0.004), "earlier run"));

        // both neighbours moved up by 10 and 20 ps: the midpoint by 15 ps
        let mut values = Values::new();
        values.insert(key(0.0, 0.5), vec![0.060]);
        values.insert(key(2.0, 0.5), vec![0.170]);
        let Start::Around(pass, fail) = start_from_earlier(&values, &earlier, 1.0, 0.5).unwrap().0 else { panic!() };
        assert!(((pass + fail) / 2.0 - 0.095).abs() < 1e-12);
        assert!(((pass - fail) / 2.0 - 0.05 * 0.095).abs() < 1e-12);

        // one neighbour only: its shift
        values.remove(&key(2.0, 0.5));
        let Start::Around(pass, fail) = start_from_earlier(&values, &earlier, 1.0, 0.5).unwrap().0 else { panic!() };
        assert!(((pass + fail) / 2.0 - 0.090).abs() < 1e-12);

        // a point the earlier run lacks
        assert!(start_from_earlier(&values, &earlier, 3.0, 0.5).is_err());
    }

    #[test]
    fn bound_is_the_larger_of_the_two() {
        assert_eq!(bound(0.010), 0.002);
        assert_eq!(bound(-0.010), 0.002);
        assert!((bound(0.100) - 0.005).abs() < 1e-15);
        assert!((bound(-0.0401) - 0.002005).abs() < 1e-15);
    }

    fn record(data: &str, state: &str, value: f64) -> SearchRecord {
        SearchRecord {
            data: data.into(),
            state: state.into(),
            check: "steady".into(),
            start: "window".into(),
            key: String::new(),
            search: Search { value, bracket_pass: value, bracket_fail: value - 1e-4, probes: 8, widened: 0, search_width: 0.01, ref_delay: None },
        }
    }

    #[test]
    fn larger_state_sets_each_edge_in_both_orders() {
        let list = [record("rise", "SCE=0", 0.050), record("rise", "SCE=1", 0.081), record("fall", "SCE=0", -0.010), record("fall", "SCE=1", -0.020)];
        let both = ["rise", "fall"];
        let written = larger(0.1, 0.2, &both, &list).unwrap();
        assert_eq!((written.rise, written.rise_state.as_deref()), (Some(0.081), Some("SCE=1")));
        assert_eq!((written.fall, written.fall_state.as_deref()), (Some(-0.010), Some("SCE=0")));
        let reversed: Vec<SearchRecord> = list.iter().rev().cloned().collect();
        let written = larger(0.1, 0.2, &both, &reversed).unwrap();
        assert_eq!((written.rise, written.fall), (Some(0.081), Some(-0.010)));
        assert!(larger(0.1, 0.2, &both, &list[..2]).is_err());
    }

    #[test]
    fn release_only_arcs_write_one_table() {
        let list = [record("rise", "D=1", 0.120), record("rise", "D=0", 0.135)];
        let written = larger(0.1, 0.2, &["rise"], &list).unwrap();
        assert_eq!((written.rise, written.rise_state.as_deref()), (Some(0.135), Some("D=0")));
        assert_eq!((written.fall, written.fall_state.as_deref()), (None, None));
        assert_eq!(written.tables(), vec![("rise_constraint", 0.135)]);
        let reversed: Vec<SearchRecord> = list.iter().rev().cloned().collect();
        assert_eq!(larger(0.1, 0.2, &["rise"], &reversed).unwrap().rise, Some(0.135));

        // a release edge with no search fails
        assert!(larger(0.1, 0.2, &["rise"], &[record("fall", "", 0.1)]).is_err());
    }
}
