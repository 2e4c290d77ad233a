// Constraint decks and their searches

use super::{Bench, Session, NS};
use crate::cell::{clock_edge_of, parse_event, parse_levels, sense_of, ConstraintArc, ConstraintEdge};
use crate::deck::number;
use crate::grid::{self, key, Grid, Key, Values};
use crate::pool::Job;
use crate::results::{ArcResult, ConstraintRecord, Search, SearchRecord};
use anyhow::{anyhow, bail, Context, Result};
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

/// How a search deck sets the value stored before its edges.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Store<'a> {
    /// initial conditions on every internal net, from the edge's history
    Initial(&'a State),
    /// the edge's history (prelude and cycle), applied at the sharpest slew
    Clocked,
}

/// Voltages of a cell's internal nets after an edge's history (V).
pub type State = BTreeMap<String, f64>;

/// How long before the measured edges a state deck reads the nets (s). A search
/// that starts from initial conditions leads its edges by the same time, so both
/// decks see the same last stretch of the history's settling.
pub const STATE_LEAD: f64 = 0.2 * NS;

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

/// How long a cycle holds a latch's enable or a clock gate's clock closed (s). A
/// floating stack node drifts by subthreshold leakage while it is closed, and the
/// searched value with it, for microseconds: sg13g2_dllrq_1 RESET_B recovery at
/// the sharpest slews is largest after about 1.5 us and 0.16 ps below that after
/// 1 us (Results, Closed time of a cycle).
pub const CYCLE_CLOSED: f64 = 1000.0 * NS;

/// How long the pins stay put after the events of a constraint edge's history (s).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Holds {
    /// after each prelude event and after each pin goes back to its starting level
    pub settle: f64,
    /// after each cycle event, with the enable or clock closed
    pub closed: f64,
}

impl Holds {
    /// The settling time of a delay deck at the sharpest slew `fast_slew` (ns) and
    /// the smallest load `small_load` (pF) after every event, a cycle's too.
    pub fn settled(fast_slew: f64, small_load: f64) -> Holds {
        let settle = (0.8 + 12.0 * small_load + 0.5 * fast_slew) * NS;
        Holds { settle, closed: settle }
    }

    /// The holds of a run and a check: `settled`, with each cycle event held for `CYCLE_CLOSED`.
    pub fn standard(fast_slew: f64, small_load: f64) -> Holds {
        Holds { closed: CYCLE_CLOSED, ..Holds::settled(fast_slew, small_load) }
    }
}

/// Apply an edge's history from the `start` levels with sharp edges: each prelude
/// event followed by the bench's settling hold, each cycle event by its closed
/// hold, then move every pin to its `end` level, each followed by the settling hold.
pub fn prelude(bench: &Bench, prelude: &[String], cycle: &[String], start: &BTreeMap<String, u8>, end: &BTreeMap<String, u8>) -> Result<Prelude> {
    let holds = bench.holds;
    let mut levels = start.clone();
    let mut waves: BTreeMap<String, Vec<(f64, f64)>> = start.iter().map(|(pin, level)| (pin.clone(), vec![(0.0, bench.level(*level))])).collect();
    let mut time = 0.2 * NS;
    let mut step = |pin: &str, level: u8, hold: f64, time: &mut f64, levels: &mut BTreeMap<String, u8>| -> Result<()> {
        let before = *levels.get(pin).ok_or_else(|| anyhow!("prelude pin {pin} has no starting level"))?;
        if before == level {
            bail!("prelude event {pin}={level} does not change {pin}");
        }
        let ramp = bench.ramp(bench.fast_slew, level == 1);
        let wave = waves.get_mut(pin).unwrap();
        wave.push((*time, bench.level(before)));
        wave.push((*time + ramp, bench.level(level)));
        levels.insert(pin.to_string(), level);
        *time += ramp + hold;
        Ok(())
    };

    // events in turn
    let timed = prelude.iter().map(|text| (text, holds.settle)).chain(cycle.iter().map(|text| (text, holds.closed)));
    for (text, hold) in timed {
        let event = parse_event(text)?;
        if event.measure.is_some() {
            bail!("prelude event `{text}` measures an edge");
        }
        step(&event.pin, event.level, hold, &mut time, &mut levels)?;
    }

    // every pin to its end level
    for (pin, level) in end {
        if levels.get(pin) != Some(level) {
            step(pin, *level, holds.settle, &mut time, &mut levels)?;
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

/// One search deck, or with `Start::Direct` one pass and one fail run, after the
/// edge's history: its prelude, then its cycle. A transition check takes its
/// reference delay (ns) from a reference deck.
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
    job_to(bench, arc, edge, (data_slew, clock_slew), start, reference, RESOLUTION, Store::Clocked, label)
}

/// The subcircuit's internal nets in lower case, sorted: every device node that is not a port.
pub fn internal_nets(subckt: &str, ports: &[String]) -> Vec<String> {
    let mut nets = std::collections::BTreeSet::new();
    let joined = subckt.replace("\n+", " ");
    for line in joined.lines().skip(1) {
        let words: Vec<&str> = line.split_whitespace().take_while(|w| !w.contains('=')).collect();
        if words.len() < 3 || !words[0].starts_with(['X', 'x', 'M', 'm']) {
            continue;
        }
        for net in &words[1..words.len() - 1] {
            if !ports.iter().any(|p| p.eq_ignore_ascii_case(net)) {
                nets.insert(net.to_ascii_lowercase());
            }
        }
    }
    nets.into_iter().collect()
}

/// Initial conditions that put every internal net where the edge's history left it.
fn initial_conditions(bench: &Bench, state: &State) -> Result<String> {
    let mut list = Vec::new();
    for net in internal_nets(&bench.subckt, &bench.ports) {
        let volts = state.get(&net).ok_or_else(|| anyhow!("{}: the history's state has no net {net}", bench.cell.cell))?;
        list.push(format!("v({}.{net})={volts}", super::INSTANCE));
    }
    Ok(list.join(" "))
}

/// One deck that applies an edge's history (the prelude that stores a value, the
/// cycle of an enable or clock) and reads every internal net `STATE_LEAD` before
/// the search's edges would start.
pub fn state_job(bench: &Bench, arc: &ConstraintArc, edge: &ConstraintEdge, label: &str) -> Result<Job> {
    let history = edge.history();
    if history.is_empty() {
        bail!("{label}: the edge has no prelude or cycle to take a state from");
    }
    let clock_rises = clock_edge_of(&arc.timing_type)? == "rise";
    let mut levels = side_levels(bench, arc, edge)?;
    levels.insert(arc.related_pin.clone(), if clock_rises { 0 } else { 1 });
    levels.insert(arc.pin.clone(), if edge.data == "rise" { 0 } else { 1 });
    let run = prelude(bench, &edge.prelude, &edge.cycle, &levels, &levels)?;
    let capture = run.end - STATE_LEAD;
    let tstep = bench.step.step(bench.small_load);
    let nets = internal_nets(&bench.subckt, &bench.ports);
    let held: Vec<String> = levels.iter().map(|(p, l)| format!("{p}={l}")).collect();
    let title = format!("codrift state {} after {} from {}", bench.cell.cell, history.join(" "), held.join(" "));
    let deck = bench.render(
        "state.sp",
        &title,
        json!({
            "loads": bench.loads(None),
            "statics": run.statics(bench, &levels),
            "tstep": number(tstep),
            "retry_step": number(0.9 * tstep),
            "tstop": number(capture + 2.0 * tstep),
            "stop_check": number(capture + tstep),
            "capture": number(capture),
            "nodes": nets,
            "instance_name": super::INSTANCE,
        }),
    )?;
    let mut required: Vec<String> = ["runs", "complete_runs"].iter().map(|s| s.to_string()).collect();
    required.extend(internal_nets(&bench.subckt, &bench.ports).iter().map(|net| format!("state_{net}")));
    Ok(Job::new(label, deck, required))
}

/// The nets of a state deck. A floating stack node can sit past a rail by the
/// charge its gate's edge coupled in (sg13g2_dfrbp_2 net9 at -0.21 V), so a net
/// is refused only beyond half the supply past a rail, where a junction would clamp it.
pub fn parse_state(bench: &Bench, figures: &BTreeMap<String, f64>) -> Result<State> {
    read_state(&internal_nets(&bench.subckt, &bench.ports), bench.vdd, figures)
}

fn read_state(nets: &[String], vdd: f64, figures: &BTreeMap<String, f64>) -> Result<State> {
    let mut state = State::new();
    for net in nets {
        let volts = figures.get(&format!("state_{net}")).copied().ok_or_else(|| anyhow!("no `state_{net}` line"))?;
        if !(volts >= -0.5 * vdd && volts <= 1.5 * vdd) {
            bail!("net {net} sits at {volts} V, outside the supply");
        }
        state.insert(net.clone(), volts);
    }
    Ok(state)
}

/// As `job`, closing the bracket at `resolution` (s) and storing the value as `store` says.
#[allow(clippy::too_many_arguments)]
pub fn job_to(
    bench: &Bench,
    arc: &ConstraintArc,
    edge: &ConstraintEdge,
    (data_slew, clock_slew): (f64, f64),
    start: Start,
    reference: Option<f64>,
    search_resolution: f64,
    store: Store,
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

    // the history's state set by initial conditions, or the history applied with every pin back at its starting level
    let history = edge.history();
    let initial = match store {
        Store::Initial(state) if !history.is_empty() => Some(initial_conditions(bench, state).with_context(|| label.to_string())?),
        _ => None,
    };
    let mut start_levels = levels.clone();
    start_levels.insert(arc.related_pin.clone(), if clock_rises { 0 } else { 1 });
    start_levels.insert(arc.pin.clone(), if data_rises { 0 } else { 1 });
    let prelude = if history.is_empty() || initial.is_some() { None } else { Some(prelude(bench, &edge.prelude, &edge.cycle, &start_levels, &start_levels)?) };

    // source points after the head, in the control block's vectors
    let level = |value: u8| bench.level(value);
    let (clock_v0, clock_v1) = (level(if clock_rises { 0 } else { 1 }), level(if clock_rises { 1 } else { 0 }));
    let (data_v0, data_v1) = (level(if data_rises { 0 } else { 1 }), level(if data_rises { 1 } else { 0 }));
    let head = |pin: &str, v0: f64| -> Vec<String> {
        match prelude.as_ref().map(|p| p.head(pin)).unwrap_or_default() {
            text if text.is_empty() => vec!["0".to_string(), format!("{v0}")],
            text => text.split_whitespace().map(str::to_string).collect(),
        }
    };
    let mut clock_wave = head(&arc.related_pin, clock_v0);
    clock_wave.extend(["tclk - cramp/2".to_string(), format!("{clock_v0}"), "tclk + cramp/2".to_string(), format!("{clock_v1}")]);
    if arc.clock_back {
        clock_wave.extend(["tback - cramp/2".to_string(), format!("{clock_v1}"), "tback + cramp/2".to_string(), format!("{clock_v0}")]);
    }
    let mut data_wave = head(&arc.pin, data_v0);
    data_wave.extend(["tdat - dramp/2".to_string(), format!("{data_v0}"), "tdat + dramp/2".to_string(), format!("{data_v1}")]);

    // a steady check holds the complementary output to the same rule, at the other level
    let also: Vec<serde_json::Value> = match (edge.check.as_str(), bench.cell.complement(&edge.output)) {
        ("steady", Some(other)) => vec![json!({ "node": other, "level": level(1 - edge.target) })],
        _ => Vec::new(),
    };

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
            "initial": initial.unwrap_or_default(),
            "clock_wave": clock_wave,
            "data_wave": data_wave,
            "clock_pin": arc.related_pin,
            "clock_v0": clock_v0,
            "clock_ramp": number(clock_ramp),
            "clock_back": if arc.clock_back { 1 } else { 0 },
            "clock_width": number(0.5 * NS + clock_ramp),
            "data_pin": arc.pin,
            "data_v0": data_v0,
            "data_ramp": number(data_ramp),
            "sense": sense,
            "lead": number(prelude.as_ref().map_or(STATE_LEAD, |p| p.end)),
            "tail": number(if arc.clock_back { 0.05 * NS } else { 0.8 * NS + 0.5 * clock_ramp.max(data_ramp) }),
            "out_node": edge.output,
            "check": edge.check,
            "step": if edge.check == "transition" { "illinois" } else { "midpoint" },
            "out_target": level(edge.target),
            "also": also,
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
            "tstep": number(bench.step.search(bench.small_load, &arc.timing_type)),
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
/// pin moves once. Either way this is the condition of the cell's delay table,
/// so the run takes the edge's prelude and never its cycle.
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
        prelude_run = Some(prelude(bench, &edge.prelude, &[], &start, &end)?);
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
        let mut jobs = Vec::new();
        for (a, e, slew) in wanted {
            let slot = (*a, *e, key(*slew, 0.0).0);
            if self.values.contains_key(&slot) || jobs.iter().any(|(s, _)| *s == slot) {
                continue;
            }
            let (arc, edge) = (&arcs[*a], &arcs[*a].edges[*e]);
            let label = format!("{} {} {} data {} reference at slew {slew}", bench.cell.cell, arc.pin, arc.timing_type, edge.data);
            jobs.push((slot, reference_job(bench, arc, edge, *slew, &label)?));
        }
        let found = shared(session, bench, stage, "reference", jobs, |(a, e, _), figures| parse_reference(bench.vdd, arcs[a].edges[e].target, figures))?;
        self.values.extend(found);
        Ok(())
    }
}

/// Simulate each distinct deck once and give its parsed result to every slot
/// that asked for the same deck. A deck that fails or does not parse fails the call.
fn shared<S: Copy + PartialEq, T: Clone>(
    session: &Session,
    bench: &Bench,
    stage: &str,
    what: &str,
    wanted: Vec<(S, Job)>,
    parse: impl Fn(S, &BTreeMap<String, f64>) -> Result<T>,
) -> Result<Vec<(S, T)>> {
    let mut decks: HashMap<String, usize> = HashMap::new();
    let mut jobs = Vec::new();
    let mut owners: Vec<Vec<S>> = Vec::new();
    for (slot, job) in wanted {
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
        return Ok(Vec::new());
    }
    let labels: Vec<String> = jobs.iter().map(|j| j.label.clone()).collect();
    let done = session.run(stage, jobs);
    let mut failed = done.iter().any(|d| d.is_none());
    let mut found = Vec::new();
    for ((result, slots), label) in done.into_iter().zip(owners).zip(labels) {
        let Some(done) = result else { continue };
        match parse(slots[0], &done.figures) {
            Ok(value) => found.extend(slots.into_iter().map(|slot| (slot, value.clone()))),
            Err(error) => {
                failed = true;
                session.fail(format!("{label}: {error:#}"))
            }
        }
    }
    if failed {
        bail!("{}: {what} decks failed", bench.cell.cell);
    }
    Ok(found)
}

impl Default for References {
    fn default() -> Self {
        References::new()
    }
}

/// The state of every edge that clocks a value in, keyed by arc and edge. Edges
/// whose state decks are alike share one deck.
pub struct States {
    values: BTreeMap<(usize, usize), State>,
}

impl States {
    pub fn new() -> States {
        States { values: BTreeMap::new() }
    }

    /// How a search of one edge starts: from its state where it has a prelude or cycle.
    pub fn store(&self, arcs: &[ConstraintArc], arc: usize, edge: usize) -> Result<Store<'_>> {
        if arcs[arc].edges[edge].history().is_empty() {
            return Ok(Store::Clocked);
        }
        let state = self.values.get(&(arc, edge)).ok_or_else(|| anyhow!("{} {}: no state for the edge's history", arcs[arc].pin, arcs[arc].timing_type))?;
        Ok(Store::Initial(state))
    }

    /// Measure the state of every edge of `arcs` listed in `wanted` that has a history and no state yet.
    pub fn fill(&mut self, session: &Session, bench: &Bench, arcs: &[ConstraintArc], wanted: &[(usize, usize)], stage: &str) -> Result<()> {
        let mut jobs = Vec::new();
        for &(a, e) in wanted {
            let edge = &arcs[a].edges[e];
            if edge.history().is_empty() || self.values.contains_key(&(a, e)) || jobs.iter().any(|(s, _)| *s == (a, e)) {
                continue;
            }
            let label = format!("{} {} {} data {} `{}` state", bench.cell.cell, arcs[a].pin, arcs[a].timing_type, edge.data, edge.label());
            jobs.push(((a, e), state_job(bench, &arcs[a], edge, &label)?));
        }
        let found = shared(session, bench, stage, "state", jobs, |_, figures| parse_state(bench, figures))?;
        self.values.extend(found);
        Ok(())
    }
}

impl Default for States {
    fn default() -> Self {
        States::new()
    }
}

/// One point of one arc to search, with each edge's start and the rule that chose it.
struct Point {
    arc: usize,
    x: f64,
    y: f64,
    starts: Vec<(Start, &'static str)>,
}

/// The smallest half-width of a first bracket (ns).
pub const LEAST_BRACKET: f64 = 0.002;

/// Straight-line value at `at` from the nearest measured points on both sides of
/// it along one axis (0 for index_1, 1 for index_2), with their keys.
fn along_line(values: &Values, axis: usize, at: Key) -> Option<(f64, Key, Key)> {
    let along = |k: &Key| if axis == 0 { k.0 } else { k.1 };
    let across = |k: &Key| if axis == 0 { k.1 } else { k.0 };
    let here = along(&at);
    let line = values.iter().filter(|(k, _)| across(k) == across(&at) && **k != at);
    let below = line.clone().filter(|(k, _)| along(k) < here).max_by_key(|(k, _)| along(k))?;
    let above = line.filter(|(k, _)| along(k) > here).min_by_key(|(k, _)| along(k))?;
    let fraction = (here - along(below.0)) as f64 / (along(above.0) - along(below.0)) as f64;
    Some((below.1[0] + fraction * (above.1[0] - below.1[0]), *below.0, *above.0))
}

/// A point's starting bracket for one edge. A table's first point starts from the
/// full window. Every other point starts from its predicted value: the straight
/// line through two measured neighbours on either side along the shorter span, else
/// the nearest measured neighbour's value. The half-width is the larger of 2 ps and
/// the miss that the same prediction made at those neighbours. For a line that is
/// the line's miss at each neighbour that lies between measured points itself,
/// scaled by the square of the two spans, as a curve's miss grows. For the nearest
/// neighbour it is that neighbour's step from its own nearest neighbour, scaled by
/// the two distances. Where no neighbour shows a miss, the bound between points or
/// 20 ps stands.
pub fn start_for(values: &Values, x: f64, y: f64) -> (Start, &'static str) {
    if values.is_empty() {
        return (Start::Window, "window");
    }
    let target = key(x, y);

    // between two measured neighbours, along the shorter span
    let mut best: Option<(i64, usize, f64, Key, Key)> = None;
    for axis in 0..2 {
        if let Some((value, below, above)) = along_line(values, axis, target) {
            let span = if axis == 0 { above.0 - below.0 } else { above.1 - below.1 };
            if best.map_or(true, |b| span < b.0) {
                best = Some((span, axis, value, below, above));
            }
        }
    }
    if let Some((span, axis, value, below, above)) = best {
        let across = |k: &Key| if axis == 0 { k.0 } else { k.1 };
        let misses: Vec<f64> = [below, above]
            .iter()
            .filter_map(|k| {
                let (line, low, high) = along_line(values, axis, *k)?;
                let ratio = span as f64 / (across(&high) - across(&low)) as f64;
                Some((values[k][0] - line).abs() * ratio * ratio)
            })
            .collect();
        return match misses.iter().copied().reduce(f64::max) {
            Some(miss) => (Start::around(value, miss.max(LEAST_BRACKET)), "between, own miss"),
            None => (Start::around(value, bound(value)), "between"),
        };
    }

    // nearest measured neighbour, and its own nearest
    let distance = |a: &Key, b: &Key| ((a.0 - b.0) as f64).hypot((a.1 - b.1) as f64);
    let nearest = |from: &Key, skip: &[Key]| {
        values.iter().filter(|(k, _)| !skip.contains(k)).min_by(|a, b| distance(a.0, from).partial_cmp(&distance(b.0, from)).unwrap())
    };
    let (near_key, near) = nearest(&target, &[target]).expect("values hold a point");
    match nearest(near_key, &[target, *near_key]) {
        Some((next_key, next)) => {
            let step = (near[0] - next[0]).abs() * distance(&target, near_key) / distance(near_key, next_key);
            (Start::around(near[0], step.max(LEAST_BRACKET)), "neighbour, own miss")
        }
        None => (Start::around(near[0], NEIGHBOUR_BRACKET), "neighbour"),
    }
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

/// How far below the winning state a side state must lie at every kit point of
/// its table to be left out at a refined point (ns).
pub const SCREEN_MARGIN: f64 = 0.002;

/// Whether edge `e` may be left out at a refined point: another edge of its data
/// sense exists, and at every kit point of the table both were measured and `e`
/// lies more than 2 ps below the largest of its sense.
pub fn screened(arc: &ConstraintArc, edges: &[Values], kit: &[(f64, f64)], e: usize) -> bool {
    let data = &arc.edges[e].data;
    let same: Vec<usize> = (0..arc.edges.len()).filter(|o| &arc.edges[*o].data == data).collect();
    if same.len() < 2 || kit.is_empty() {
        return false;
    }
    kit.iter().all(|(x, y)| {
        let at = key(*x, *y);
        let values: Option<Vec<f64>> = same.iter().map(|o| edges[*o].get(&at).map(|v| v[0])).collect();
        match (values, edges[e].get(&at)) {
            (Some(values), Some(own)) => own[0] < values.iter().copied().fold(f64::MIN, f64::max) - SCREEN_MARGIN,
            _ => false,
        }
    })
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
        screened: Vec::new(),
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
    states: States,
    /// kit grid points of each arc's table, where every state is searched
    kit: Vec<Vec<(f64, f64)>>,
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
        let edges: Vec<(usize, usize)> = points.iter().flat_map(|p| (0..self.arcs[p.arc].edges.len()).map(move |e| (p.arc, e))).collect();
        self.states.fill(self.session, self.bench, self.arcs, &edges, &format!("{stage} states"))?;

        // one search for each point and edge, but for side states screened out at refined points
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        let mut left_out: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        for (p, point) in points.iter().enumerate() {
            let arc = &self.arcs[point.arc];
            let kit = &self.kit[point.arc];
            let refined = !kit.iter().any(|(x, y)| key(*x, *y) == key(point.x, point.y));
            for (e, edge) in arc.edges.iter().enumerate() {
                if refined && screened(arc, &self.edges[point.arc], kit, e) {
                    left_out.entry(p).or_default().push(format!("{} {}", edge.data, edge.label()));
                    continue;
                }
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
                let store = self.states.store(self.arcs, point.arc, e)?;
                jobs.push(job_to(self.bench, arc, edge, (point.x, point.y), point.starts[e].0, reference, RESOLUTION, store, &label)?);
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
            let mut record = larger(point.x, point.y, &senses(&self.arcs[point.arc]), &list)?;
            record.screened = left_out.remove(&p).unwrap_or_default();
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
        states: States::new(),
        kit: grids.iter().map(|g| g.kit_1.iter().flat_map(|x| g.kit_2.iter().map(move |y| (*x, *y))).collect()).collect(),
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

        // one measured point: its value and 20 ps either side
        values.insert(key(0.0186, 0.0186), vec![0.0944]);
        let (start, rule) = start_for(&values, 0.0186, 0.516);
        assert_eq!((start, rule), (Start::around(0.0944, NEIGHBOUR_BRACKET), "neighbour"));

        // the kit's edge point of design review C2: the nearest neighbour's value, and its
        // own step from its nearest neighbour scaled by the distances, 32.1 ps x 0.747 / 0.4974
        values.insert(key(0.0186, 0.516), vec![0.0623]);
        let (start, rule) = start_for(&values, 0.0186, 1.263);
        assert_eq!(rule, "neighbour, own miss");
        let Start::Around(pass, fail) = start else { panic!("{start:?}") };
        let half = 0.0321 * (1.263 - 0.516) / (0.516 - 0.0186);
        assert!((pass - (0.0623 + half)).abs() < 1e-9 && (fail - (0.0623 - half)).abs() < 1e-9, "{pass} {fail}");
        assert!(fail < 0.0788 && 0.0788 < pass, "the measured 78.8 ps lies inside");

        // a small step still gets 2 ps
        let mut flat = Values::new();
        flat.insert(key(0.0186, 0.0186), vec![0.0500]);
        flat.insert(key(0.0186, 0.516), vec![0.0505]);
        assert_eq!(start_for(&flat, 0.0186, 1.0134), (Start::around(0.0505, LEAST_BRACKET), "neighbour, own miss"));

        // between two neighbours that show no miss of their own: the bound
        let mut pair = Values::new();
        pair.insert(key(0.0186, 0.516), vec![0.0623]);
        pair.insert(key(0.0186, 2.507), vec![0.100]);
        let (start, rule) = start_for(&pair, 0.0186, 1.263);
        assert_eq!(rule, "between");
        let line = 0.0623 + (1.263 - 0.516) / (2.507 - 0.516) * (0.100 - 0.0623);
        let Start::Around(pass, fail) = start else { panic!("{start:?}") };
        assert!((pass - line - 0.05 * line).abs() < 1e-9 && (line - fail - 0.05 * line).abs() < 1e-9);

        // the C2 line again with its first point: the line through 0.0186 and 2.507 misses
        // 0.516 by 33.2 ps, scaled by (1.991 / 2.4884)^2
        values.insert(key(0.0186, 2.507), vec![0.100]);
        let (start, rule) = start_for(&values, 0.0186, 1.263);
        assert_eq!(rule, "between, own miss");
        let at_516 = 0.0944 + (0.516 - 0.0186) / (2.507 - 0.0186) * (0.100 - 0.0944);
        let half = (at_516 - 0.0623) * ((2.507_f64 - 0.516) / (2.507 - 0.0186)).powi(2);
        let Start::Around(pass, fail) = start else { panic!("{start:?}") };
        assert!((pass - (line + half)).abs() < 1e-9 && (fail - (line - half)).abs() < 1e-9, "{pass} {fail} {half}");
        assert!(fail < 0.0788 && 0.0788 < pass, "the measured 78.8 ps lies inside");

        // between two neighbours, one of which the line through its own neighbours missed by 6 ps
        let mut row = Values::new();
        for (y, v) in [(0.0, 0.010), (1.0, 0.026), (2.0, 0.030), (4.0, 0.040)] {
            row.insert(key(0.5, y), vec![v]);
        }
        let (start, rule) = start_for(&row, 0.5, 3.0);
        assert_eq!(rule, "between, own miss");
        let Start::Around(pass, fail) = start else { panic!("{start:?}") };
        // the line at 3 is 35 ps; at 2 the line through 1 and 4 misses by 0.667 ps, times (2/3)^2, so 2 ps stands
        assert!(((pass + fail) / 2.0 - 0.035).abs() < 1e-12);
        assert!(((pass - fail) / 2.0 - LEAST_BRACKET).abs() < 1e-12);
        // the larger of the two neighbours' scaled misses: at 1, the line through 0 and 2
        // gives 20 ps against 26, times (1/2)^2; at 2 0.667 ps times (1/3)^2
        let (start, _) = start_for(&row, 0.5, 1.5);
        let Start::Around(pass, fail) = start else { panic!("{start:?}") };
        assert!(((pass + fail) / 2.0 - 0.028).abs() < 1e-12);
        assert!(((pass - fail) / 2.0 - 0.0015_f64.max(LEAST_BRACKET)).abs() < 1e-12, "{pass} {fail}");
        row.insert(key(0.5, 0.0), vec![-0.010]);
        let (start, _) = start_for(&row, 0.5, 1.5);
        let Start::Around(pass, fail) = start else { panic!("{start:?}") };
        assert!(((pass - fail) / 2.0 - 0.004).abs() < 1e-12, "a 16 ps miss at 1 gives 4 ps: {pass} {fail}");
    }

    /// A hold arc with two rise states, as sg13g2_dfrbp_2's, and one fall state.
    fn two_state_arc() -> ConstraintArc {
        let edge = |data: &str, name: &str| ConstraintEdge {
            data: data.into(),
            state: "RESET_B=1".into(),
            output: "Q".into(),
            check: "steady".into(),
            target: 0,
            ref_edge: None,
            keep_until: "end".into(),
            prelude: vec!["CLK=1".into()],
            cycle: vec![],
            name: Some(name.into()),
        };
        ConstraintArc {
            pin: "D".into(),
            related_pin: "CLK".into(),
            timing_type: "hold_rising".into(),
            clock_back: false,
            sdf_edges: None,
            edges: vec![edge("rise", "Q=0 before"), edge("rise", "Q=1 before"), edge("fall", "Q=1 before")],
        }
    }

    #[test]
    fn a_state_is_screened_only_below_the_winner_at_every_kit_point() {
        let arc = two_state_arc();
        let kit = [(0.0186, 0.0186), (0.0186, 2.5074), (2.5074, 0.0186), (2.5074, 2.5074)];
        let table = |values: [f64; 4]| -> Values { kit.iter().zip(values).map(|((x, y), v)| (key(*x, *y), vec![v])).collect() };
        let fall = table([0.0; 4]);

        // the second state lies 2.001 ps below at every kit point, in either order of the edges
        let winner = table([0.050, -0.100, 0.200, -0.300]);
        let below = table([0.050 - 0.002001, -0.100 - 0.002001, 0.200 - 0.002001, -0.300 - 0.002001]);
        assert!(screened(&arc, &[winner.clone(), below.clone(), fall.clone()], &kit, 1));
        assert!(!screened(&arc, &[winner.clone(), below.clone(), fall.clone()], &kit, 0));
        assert!(screened(&arc, &[below.clone(), winner.clone(), fall.clone()], &kit, 0));
        assert!(!screened(&arc, &[below.clone(), winner.clone(), fall.clone()], &kit, 1));

        // 1.999 ps below at one kit point keeps it
        let mut close = below.clone();
        close.insert(key(2.5074, 0.0186), vec![0.200 - 0.001999]);
        assert!(!screened(&arc, &[winner.clone(), close, fall.clone()], &kit, 1));

        // a kit point not yet measured keeps it, and a sense with one state is never screened
        let mut partial = below.clone();
        partial.remove(&key(2.5074, 2.5074));
        assert!(!screened(&arc, &[winner.clone(), partial, fall.clone()], &kit, 1));
        assert!(!screened(&arc, &[winner.clone(), below.clone(), table([-1.0; 4])], &kit, 2));
        assert!(!screened(&arc, &[winner, below, fall], &[], 1));
    }

    #[test]
    fn a_state_net_past_half_the_supply_beyond_a_rail_or_missing_fails() {
        let nets = vec!["net9".to_string(), "net7".to_string()];
        let read = |a: f64, b: f64| read_state(&nets, 1.2, &figures(&[("state_net9", a), ("state_net7", b)]));
        assert_eq!(read(-0.5999, 1.7999).unwrap()["net9"], -0.5999);
        assert!(read(-0.6001, 1.2).unwrap_err().to_string().contains("net9"));
        assert!(read(0.0, 1.8001).unwrap_err().to_string().contains("net7"));
        assert!(read_state(&nets, 1.2, &figures(&[("state_net9", 0.0)])).unwrap_err().to_string().contains("state_net7"));
    }

    #[test]
    fn internal_nets_leave_out_the_ports() {
        let subckt = ".subckt cell Q CLK D VDD VSS\nXN1 net1 CLK VSS VSS sg13_lv_nmos w=1u l=130n\nXP1 Q Net1 VDD VDD sg13_lv_pmos w=1u l=130n\nXN2 q net1 net2 VSS sg13_lv_nmos w=1u\n.ends\n";
        let ports: Vec<String> = ["Q", "CLK", "D", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
        assert_eq!(internal_nets(subckt, &ports), vec!["net1".to_string(), "net2".to_string()]);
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
