// Pulse-width decks and their searches

use super::constraint::{self, Start, MAX_PROBES, MAX_WIDEN, RESOLUTION};
use super::{Bench, Session, NS};
use crate::cell::{parse_event, parse_levels, PulseArc, PulseState, MIN_PULSE_WIDTH};
use crate::check::{judge_pair, GridResult, STEP_NS};
use crate::deck::number;
use crate::liberty::ShippedCell;
use crate::pool::Job;
use crate::results::{ArcResult, ConstraintRecord, Search, SearchRecord};
use anyhow::{anyhow, bail, Result};
use serde_json::json;
use std::collections::BTreeMap;

/// Start of the first edge, and the spacing of the edges before the pulse (s).
pub const LEAD: f64 = 0.2 * NS;
pub const EVENT_GAP: f64 = 0.4 * NS;

/// Observation after the pulse's second edge has ended (s).
pub const TAIL: f64 = 1.0 * NS;

/// Full-swing times of the pulse's first and second edge (s).
fn ramps(bench: &Bench, arc: &PulseArc, slew: f64) -> (f64, f64) {
    let high = arc.level == "high";
    (bench.ramp(slew, high), bench.ramp(slew, !high))
}

/// Widths beyond the window never hold a root: 1 ns plus both ramps (s).
pub fn window(bench: &Bench, arc: &PulseArc, slew: f64) -> f64 {
    let (first, second) = ramps(bench, arc, slew);
    1.0 * NS + first + second
}

/// PWL points of one pin from its initial level through the state's events.
fn event_points(bench: &Bench, pin: &str, initial: u8, events: &[(String, u8)]) -> (String, usize) {
    let ramp = bench.ramp(bench.fast_slew, true);
    let mut level = initial;
    let mut points = vec![format!("0 {}", bench.level(level))];
    let mut edges = 0;
    for (k, (name, next)) in events.iter().enumerate() {
        if name != pin || *next == level {
            continue;
        }
        let start = LEAD + k as f64 * EVENT_GAP;
        points.push(format!("{} {}", number(start), bench.level(level)));
        points.push(format!("{} {}", number(start + ramp), bench.level(*next)));
        level = *next;
        edges += 1;
    }
    (points.join(" "), edges)
}

/// One search deck of one pulse state at one slew, or with `Start::Direct` one
/// pass and one fail run.
pub fn job(bench: &Bench, arc: &PulseArc, state: &PulseState, slew: f64, start: Start, label: &str) -> Result<Job> {
    let levels = parse_levels(&state.init)?;
    let events: Vec<(String, u8)> = state.events.iter().map(|text| parse_event(text).map(|e| (e.pin, e.level))).collect::<Result<_>>()?;
    let (ramp_1, ramp_2) = ramps(bench, arc, slew);
    let window = window(bench, arc, slew);

    // bracket in seconds, inside [low, window]
    // Widths below zero give a pulse that peaks short of 50 percent. A cell that
    // still works at width zero then has its root there, and at `low` the peak
    // is 5 percent of the swing, which no cell follows.
    let low = -0.9 * ramp_1.min(ramp_2);
    let (mut x_pass, mut x_fail, resolution, max_probes, max_widen) = match start {
        Start::Window => (window, 0.0, RESOLUTION, MAX_PROBES, MAX_WIDEN),
        Start::Around(pass, fail) => (pass * NS, fail * NS, RESOLUTION, MAX_PROBES, MAX_WIDEN),
        Start::Direct(pass, fail) => (pass * NS, fail * NS, 1.0, 0, 0),
    };
    if !(x_pass > x_fail) {
        bail!("{label}: bracket pass end {x_pass:e} is not above fail end {x_fail:e}");
    }
    if x_fail < low && matches!(start, Start::Direct(..)) {
        bail!("{label}: a pulse of width {x_fail:e} s cannot be simulated");
    }
    if !matches!(start, Start::Direct(..)) {
        x_pass = x_pass.clamp(low, window);
        x_fail = x_fail.clamp(low, window);
        if !(x_pass > x_fail) {
            x_pass = window;
            x_fail = 0.0;
        }
    }

    // sources of every input
    let mut sources = Vec::new();
    let mut pulse_before = String::new();
    for (pin, initial) in &levels {
        let (points, edges) = event_points(bench, pin, *initial, &events);
        if pin == &arc.pin {
            pulse_before = points;
        } else if edges == 0 {
            sources.push(format!("vstatic_{pin} {pin} 0 {}", bench.level(*initial)));
        } else {
            sources.push(format!("vevent_{pin} {pin} 0 pwl({points})"));
        }
    }
    let base = if arc.level == "high" { 0 } else { 1 };

    let title = format!("codrift pulse {} {} {} state `{}` slew {slew}", bench.cell.cell, arc.pin, arc.level, state.name);
    let deck = bench.render(
        "pulse.sp",
        &title,
        json!({
            "loads": bench.loads(None),
            "sources": sources.join("\n"),
            "pulse_pin": arc.pin,
            "pulse_before": pulse_before,
            "v_base": bench.level(base),
            "v_top": bench.level(1 - base),
            "ramp_1": number(ramp_1),
            "ramp_2": number(ramp_2),
            "pulse_start": number(LEAD + (events.len() as f64) * EVENT_GAP),
            "tail": number(TAIL),
            "out_node": state.output,
            "out_target": bench.level(state.target),
            "observe": state.observe,
            "x_pass": number(x_pass),
            "x_fail": number(x_fail),
            "x_low": number(low),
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

/// Read a finished pulse-width search, refused unless its convergence lines
/// agree as a constraint search's must.
pub fn parse(figures: &BTreeMap<String, f64>) -> Result<Search> {
    if figures.contains_key("constraint") {
        bail!("a pulse-width deck printed a `constraint` line");
    }
    let mut lines = figures.clone();
    if figures.get("search_ok") == Some(&1.0) {
        let width = figures.get("pulse_width").copied().ok_or_else(|| anyhow!("no `pulse_width` line"))?;
        lines.insert("constraint".into(), width);
    }
    constraint::parse(&lines)
}

/// The widest search of one level at one point, which the table takes.
pub fn widest<'a>(list: &'a [SearchRecord], level: &str) -> Option<&'a SearchRecord> {
    list.iter().filter(|r| r.data == level).max_by(|a, b| a.search.value.partial_cmp(&b.search.value).unwrap())
}

/// One point of a pulse-width table: the widest state of each described level.
/// A level the cell does not describe has no value, state or search.
pub fn record(slew: f64, list: &[SearchRecord]) -> Result<ConstraintRecord> {
    let high = widest(list, "high");
    let low = widest(list, "low");
    if high.is_none() && low.is_none() {
        bail!("no pulse search at slew {slew}");
    }
    let value = |r: Option<&SearchRecord>| r.map(|r| r.search.value);
    let state = |r: Option<&SearchRecord>| r.map(|r| r.state.clone());
    Ok(ConstraintRecord {
        data_slew: slew,
        clock_slew: slew,
        rise: value(high),
        fall: value(low),
        rise_state: state(high),
        fall_state: state(low),
        searches: list.to_vec(),
    })
}

/// The kit's constrained_pin_transition grid of a pin's pulse-width arc.
pub fn kit_slews(shipped: &ShippedCell, pin: &str) -> Result<Vec<f64>> {
    let arc = shipped
        .arcs
        .iter()
        .find(|a| a.pin == pin && a.related_pin == pin && a.timing_type == MIN_PULSE_WIDTH)
        .ok_or_else(|| anyhow!("{}: no shipped {MIN_PULSE_WIDTH} arc on {pin}", shipped.name))?;
    let table = arc.tables.first().ok_or_else(|| anyhow!("{}: the shipped {MIN_PULSE_WIDTH} arc on {pin} has no table", shipped.name))?;
    if !table.index_2.is_empty() {
        bail!("{}: the shipped {MIN_PULSE_WIDTH} table on {pin} has two axes", shipped.name);
    }
    Ok(table.index_1.clone())
}

/// Pins with a described pulse, in description order.
fn pulse_pins(bench: &Bench) -> Vec<String> {
    let mut pins: Vec<String> = Vec::new();
    for arc in &bench.cell.pulses {
        if !pins.contains(&arc.pin) {
            pins.push(arc.pin.clone());
        }
    }
    pins
}

/// Search every pulse state of the cell at every slew of the kit's grid, each
/// from the full window.
pub fn measure_arcs(session: &Session, bench: &Bench, shipped: &ShippedCell) -> Result<Vec<ArcResult>> {
    let cell = &bench.cell.cell;
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    let mut grids = BTreeMap::new();
    for pin in pulse_pins(bench) {
        let slews = kit_slews(shipped, &pin)?;
        for arc in bench.cell.pulses.iter().filter(|a| a.pin == pin) {
            for state in &arc.states {
                for slew in &slews {
                    let label = format!("{cell} {pin} {} pulse state `{}` at {slew}", arc.level, state.name);
                    jobs.push(job(bench, arc, state, *slew, Start::Window, &label)?);
                    owners.push((pin.clone(), arc, state, *slew, label));
                }
            }
        }
        grids.insert(pin, slews);
    }
    if jobs.is_empty() {
        return Ok(Vec::new());
    }

    let done = session.run(&format!("{cell} pulse widths"), jobs);
    let mut failed = done.iter().any(|d| d.is_none());
    let mut by_point: BTreeMap<(String, i64), Vec<SearchRecord>> = BTreeMap::new();
    for ((pin, arc, state, slew, label), result) in owners.into_iter().zip(done) {
        let Some(done) = result else { continue };
        match parse(&done.figures) {
            Ok(search) => by_point.entry((pin, crate::grid::key(slew, 0.0).0)).or_default().push(SearchRecord {
                data: arc.level.clone(),
                state: state.name.clone(),
                check: "pulse".into(),
                start: "window".into(),
                key: done.key,
                search,
            }),
            Err(error) => {
                failed = true;
                session.fail(format!("{label}: {error:#}"));
            }
        }
    }
    if failed {
        bail!("{cell}: pulse-width decks failed");
    }

    let mut results = Vec::new();
    for pin in pulse_pins(bench) {
        let slews = &grids[&pin];
        let mut records = Vec::new();
        for slew in slews {
            let list = by_point.get(&(pin.clone(), crate::grid::key(*slew, 0.0).0)).map(Vec::as_slice).unwrap_or(&[]);
            records.push(record(*slew, list)?);
        }
        results.push(ArcResult {
            pin: pin.clone(),
            related_pin: pin.clone(),
            timing_type: MIN_PULSE_WIDTH.into(),
            timing_sense: None,
            when: None,
            index_1: slews.clone(),
            index_2: Vec::new(),
            kit_index_1: slews.clone(),
            kit_index_2: Vec::new(),
            delays: Vec::new(),
            constraints: records,
        });
    }
    Ok(results)
}

/// Direct runs at every point of the written pulse-width tables of one cell:
/// 2 ps wider must work in every state, and 2 ps narrower must fail in some state.
pub fn check_written(session: &Session, bench: &Bench, written: &ShippedCell) -> Result<Vec<GridResult>> {
    let cell = &bench.cell.cell;
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    let mut points = Vec::new();
    for arc in written.arcs.iter().filter(|a| a.timing_type == MIN_PULSE_WIDTH) {
        let id = format!("{cell}/{}/{}/{MIN_PULSE_WIDTH}", arc.pin, arc.related_pin);
        for table in &arc.tables {
            let described = bench
                .cell
                .pulses
                .iter()
                .find(|p| p.pin == arc.pin && p.table_kind() == table.kind)
                .ok_or_else(|| anyhow!("{id}: the written {} table has no described pulse", table.kind))?;
            for (slew, row) in table.index_1.iter().zip(&table.values) {
                let value = *row.first().ok_or_else(|| anyhow!("{id}: an empty row in {}", table.kind))?;
                let index = points.len();
                points.push(GridResult {
                    arc: id.clone(),
                    table: table.kind.clone(),
                    data_slew: *slew,
                    clock_slew: *slew,
                    value,
                    passes_above: false,
                    fails_below: false,
                });
                if value - STEP_NS < 0.0 {
                    session.fail(format!("{id} {} at {slew}: a run 2 ps narrower than {value} ns cannot be simulated", table.kind));
                    continue;
                }
                for state in &described.states {
                    let label = format!("{id} {} state `{}` at {slew} value {value}", table.kind, state.name);
                    jobs.push(job(bench, described, state, *slew, Start::Direct(value + STEP_NS, value - STEP_NS), &label)?);
                    owners.push(index);
                }
            }
        }
    }
    let done = session.pool.run(&format!("{cell} pulse widths direct"), jobs);
    let mut states: Vec<Vec<(bool, bool)>> = vec![Vec::new(); points.len()];
    for (index, result) in owners.into_iter().zip(done) {
        let done = result.map_err(|e| anyhow!("{e:#}"))?;
        states[index].push(constraint::parse_direct(&done.figures)?);
    }
    for (point, list) in points.iter_mut().zip(&states) {
        if !list.is_empty() {
            (point.passes_above, point.fails_below) = judge_pair(list);
        }
    }
    Ok(points)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    /// Printed lines of a case file in tests/cases/pulse, as the pool reads them.
    fn case(name: &str) -> BTreeMap<String, f64> {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pulse").join(name);
        let text = std::fs::read_to_string(&path).unwrap();
        crate::ngspice::parse_figures(&text).unwrap()
    }

    fn search_record(level: &str, state: &str, value: f64) -> SearchRecord {
        SearchRecord {
            data: level.into(),
            state: state.into(),
            check: "pulse".into(),
            start: "window".into(),
            key: String::new(),
            search: Search { value, bracket_pass: value, bracket_fail: value - 2e-4, probes: 18, widened: 0, search_width: 1.0, ref_delay: None },
        }
    }

    #[test]
    fn converged_search_reads() {
        eprintln!("read a converged search of the lgcp_1 CLK high pulse");
        let search = parse(&case("converged.txt")).unwrap();
        eprintln!("pulse width {:.4} ps after {} probes", search.value * 1e3, search.probes);
        assert!(search.value > 0.0 && search.bracket_pass - search.bracket_fail <= 0.00025 * 1.0001);
    }

    #[test]
    fn missing_or_garbled_lines_fail() {
        for name in ["no_width.txt", "garbled_width.txt", "bracket_too_wide.txt", "not_monotone.txt", "constraint_line.txt"] {
            eprintln!("refuse {name}");
            let figures = crate::ngspice::parse_figures(&std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pulse").join(name)).unwrap());
            match figures {
                Ok(figures) => {
                    let error = parse(&figures).unwrap_err();
                    eprintln!("  {error:#}");
                }
                Err(error) => eprintln!("  lines refused: {error:#}"),
            }
        }
    }

    #[test]
    fn failed_search_names_its_cause() {
        let mut figures = BTreeMap::new();
        figures.insert("search_ok".to_string(), 0.0);
        figures.insert("search_error".to_string(), 3.0);
        let error = parse(&figures).unwrap_err();
        assert!(error.to_string().contains("fail end never failed"), "{error}");
        assert!(parse(&BTreeMap::new()).is_err());
    }

    #[test]
    fn widest_state_is_written_in_both_orders() {
        let list = [search_record("low", "GATE rises", 0.0712), search_record("low", "GATE falls", 0.0951), search_record("high", "GATE=1", 0.1803)];
        let written = record(0.0186, &list).unwrap();
        assert_eq!((written.fall, written.fall_state.as_deref()), (Some(0.0951), Some("GATE falls")));
        assert_eq!((written.rise, written.rise_state.as_deref()), (Some(0.1803), Some("GATE=1")));
        let reversed: Vec<SearchRecord> = list.iter().rev().cloned().collect();
        let written = record(0.0186, &reversed).unwrap();
        assert_eq!((written.fall, written.fall_state.as_deref()), (Some(0.0951), Some("GATE falls")));
        assert!(record(0.0186, &[]).is_err());
    }

    #[test]
    fn a_level_without_a_pulse_has_no_state() {
        let written = record(0.5, &[search_record("high", "D rises", 0.3), search_record("high", "D falls", 0.31)]).unwrap();
        assert_eq!((written.rise, written.rise_state.as_deref()), (Some(0.31), Some("D falls")));
        assert_eq!((written.fall, written.fall_state.as_deref()), (None, None));
    }

    #[test]
    fn direct_pairs_just_past_each_limit() {
        eprintln!("a point whose wider run fails, and one whose narrower run passes");
        let pass_fail = case("direct_ok.txt");
        let wider_fails = case("direct_wider_fails.txt");
        let narrower_passes = case("direct_narrower_passes.txt");
        assert_eq!(constraint::parse_direct(&pass_fail).unwrap(), (true, true));
        assert_eq!(constraint::parse_direct(&wider_fails).unwrap(), (false, true));
        assert_eq!(constraint::parse_direct(&narrower_passes).unwrap(), (true, false));
        assert_eq!(judge_pair(&[(true, true), (true, false)]), (true, true));
        assert_eq!(judge_pair(&[(true, false), (false, true)]), (false, true));
        assert!(constraint::parse_direct(&BTreeMap::new()).is_err());
    }
}
