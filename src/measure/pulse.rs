// Pulse-width decks and their searches

use super::constraint::{self, Start, MAX_PROBES, MAX_WIDEN, RESOLUTION};
use super::{Bench, Session, NS};
use crate::cell::{parse_event, parse_levels, PulseArc, PulseState, MIN_PULSE_WIDTH};
use crate::deck::number;
use crate::grid::{key, refine_lines, Key, Line, Values};
use crate::liberty::ShippedCell;
use crate::pool::Job;
use crate::results::{ArcResult, ConstraintRecord, Search, SearchRecord};
use anyhow::{anyhow, bail, Context, Result};
use serde_json::json;
use std::collections::BTreeMap;

/// Start of the first edge, and the spacing of the edges before the pulse (s).
pub const LEAD: f64 = 0.2 * NS;
pub const EVENT_GAP: f64 = 0.4 * NS;

/// Refinement passes of a pulse-width grid at most, whenever the run refines.
/// A one-axis table costs one search per state at each midpoint, so its grid is
/// refined until every interval is judged. At 3 passes, as for two-axis tables,
/// the interval of sg13g2_dllrq_1 GATE_N from 0.0186 to 0.08082 ns, where the
/// two states' widths cross, missed its one-third point by 7.6 ps.
pub const REFINE_PASSES: usize = 8;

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
    job_to(bench, arc, state, slew, start, RESOLUTION, label)
}

/// As `job`, closing the bracket at `search_resolution` (s).
pub fn job_to(bench: &Bench, arc: &PulseArc, state: &PulseState, slew: f64, start: Start, search_resolution: f64, label: &str) -> Result<Job> {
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
        Start::Window => (window, 0.0, search_resolution, MAX_PROBES, MAX_WIDEN),
        Start::Around(pass, fail) => (pass * NS, fail * NS, search_resolution, MAX_PROBES, MAX_WIDEN),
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
    parse_to(figures, RESOLUTION)
}

/// As `parse`, for a search that closed its bracket at `resolution` (s).
pub fn parse_to(figures: &BTreeMap<String, f64>, resolution: f64) -> Result<Search> {
    if figures.contains_key("constraint") {
        bail!("a pulse-width deck printed a `constraint` line");
    }
    let mut lines = figures.clone();
    if figures.get("search_ok") == Some(&1.0) {
        let width = figures.get("pulse_width").copied().ok_or_else(|| anyhow!("no `pulse_width` line"))?;
        lines.insert("constraint".into(), width);
    }
    constraint::parse_to(&lines, resolution)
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
        screened: Vec::new(),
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

/// One described pulse state of a pin.
struct Entry<'a> {
    arc: &'a PulseArc,
    state: &'a PulseState,
}

/// The pulse-width table of one pin and what its searches found so far.
struct PinTable<'a> {
    pin: String,
    line: Line,
    entries: Vec<Entry<'a>>,
    /// written (rise, fall) values at each slew
    written: Values,
    records: BTreeMap<Key, ConstraintRecord>,
}

/// Search every listed (table, slew) in every state from the full window, and
/// record the widest state of each level.
fn measure(session: &Session, bench: &Bench, tables: &mut [PinTable], points: &[(usize, f64)], stage: &str) -> Result<()> {
    if points.is_empty() {
        return Ok(());
    }
    let cell = &bench.cell.cell;
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (t, slew) in points {
        let table = &tables[*t];
        for (e, entry) in table.entries.iter().enumerate() {
            let label = format!("{cell} {} {} pulse state `{}` at {slew}", table.pin, entry.arc.level, entry.state.name);
            jobs.push(job(bench, entry.arc, entry.state, *slew, Start::Window, &label)?);
            owners.push((*t, e, *slew, label));
        }
    }

    let done = session.run(stage, jobs);
    let mut failed = done.iter().any(|d| d.is_none());
    let mut by_point: BTreeMap<(usize, Key), (f64, Vec<SearchRecord>)> = BTreeMap::new();
    for ((t, e, slew, label), result) in owners.into_iter().zip(done) {
        let Some(done) = result else { continue };
        match parse(&done.figures) {
            Ok(search) => {
                let table = &mut tables[t];
                let entry = &table.entries[e];
                by_point.entry((t, key(slew, 0.0))).or_insert_with(|| (slew, Vec::new())).1.push(SearchRecord {
                    data: entry.arc.level.clone(),
                    state: entry.state.name.clone(),
                    check: "pulse".into(),
                    start: "window".into(),
                    key: done.key,
                    search,
                });
            }
            Err(error) => {
                failed = true;
                session.fail(format!("{label}: {error:#}"));
            }
        }
    }
    if failed {
        bail!("{cell}: pulse-width decks failed");
    }
    for ((t, at), (slew, list)) in by_point {
        let written = record(slew, &list)?;
        tables[t].written.insert(at, written.tables().into_iter().map(|(_, value)| value).collect());
        tables[t].records.insert(at, written);
    }
    Ok(())
}

/// Search every pulse state of the cell on its pin's grid, each point from the
/// full window. The kit's constrained_pin_transition slews come first, and the
/// grid is then refined by the midpoint rule of constraint tables, until no
/// midpoint is kept or after `REFINE_PASSES`. With `earlier`, an earlier run's
/// results, its grid is taken as it is.
///
/// A search never starts from a bracket predicted by its neighbours, because a
/// pulse's pass and fail can alternate below the root: sg13g2_lgcp_1 CLK low with
/// GATE falling at a 0.143 ns slew works at 132 to 136 ps, fails at 138 to 146 ps
/// and works from 148 ps, so a bracket inside that stretch is refused as inverted.
pub fn measure_arcs(session: &Session, bench: &Bench, shipped: &ShippedCell, earlier: Option<&[ArcResult]>) -> Result<Vec<ArcResult>> {
    let cell = &bench.cell.cell;
    let mut tables = Vec::new();
    for pin in pulse_pins(bench) {
        let kit = kit_slews(shipped, &pin)?;
        let entries: Vec<Entry> =
            bench.cell.pulses.iter().filter(|a| a.pin == pin).flat_map(|arc| arc.states.iter().map(move |state| Entry { arc, state })).collect();
        let line = match earlier {
            None => Line::new(kit)?,
            Some(arcs) => {
                let arc = arcs
                    .iter()
                    .find(|a| a.pin == pin && a.related_pin == pin && a.timing_type == MIN_PULSE_WIDTH)
                    .ok_or_else(|| anyhow!("{cell}: the earlier run has no {MIN_PULSE_WIDTH} arc on {pin}"))?;
                Line::with_kit(arc.index_1.clone(), kit).with_context(|| format!("{cell}: earlier {pin} pulse-width grid"))?
            }
        };
        tables.push(PinTable { pin, line, entries, written: Values::new(), records: BTreeMap::new() });
    }
    if tables.iter().all(|t| t.entries.is_empty()) {
        return Ok(Vec::new());
    }

    // the kit's slews, then the rest of an earlier grid
    let kit: Vec<(usize, f64)> = tables.iter().enumerate().flat_map(|(t, table)| table.line.kit.iter().map(move |slew| (t, *slew))).collect();
    measure(session, bench, &mut tables, &kit, &format!("{cell} pulse widths"))?;
    let rest: Vec<(usize, f64)> = tables.iter().enumerate().flat_map(|(t, table)| table.line.missing(&table.written).into_iter().map(move |slew| (t, slew))).collect();
    measure(session, bench, &mut tables, &rest, &format!("{cell} pulse widths on the earlier grid"))?;

    // refinement, where no earlier grid was given
    if earlier.is_none() {
        let passes = if session.refine_passes == 0 { 0 } else { REFINE_PASSES };
        let pins: Vec<String> = tables.iter().map(|t| t.pin.clone()).collect();
        let mut lines: Vec<Line> = tables.iter().map(|t| t.line.clone()).collect();
        refine_lines(
            &mut lines,
            passes,
            |pass, points| {
                measure(session, bench, &mut tables, points, &format!("{cell} pulse-width refinement {pass}"))?;
                Ok(tables.iter().map(|t| t.written.clone()).collect())
            },
            |t, pass, notes| session.note(&format!("{cell} {} {MIN_PULSE_WIDTH} pass {pass}", pins[t]), notes),
        )?;
        for (table, line) in tables.iter_mut().zip(lines) {
            table.line = line;
        }
    }

    // results on the final grids
    let mut results = Vec::new();
    for table in tables {
        let records = table
            .line
            .index
            .iter()
            .map(|slew| table.records.get(&key(*slew, 0.0)).cloned().ok_or_else(|| anyhow!("{cell}: no {} pulse width at {slew}", table.pin)))
            .collect::<Result<Vec<_>>>()?;
        results.push(ArcResult {
            pin: table.pin.clone(),
            related_pin: table.pin.clone(),
            timing_type: MIN_PULSE_WIDTH.into(),
            timing_sense: None,
            when: None,
            index_1: table.line.index.clone(),
            index_2: Vec::new(),
            kit_index_1: table.line.kit.clone(),
            kit_index_2: Vec::new(),
            delays: Vec::new(),
            constraints: records,
        });
    }
    Ok(results)
}

#[cfg(test)]
pub(crate) mod tests {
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

    /// A converged search whose final bracket is `width` (s) wide, its root on a `root` line.
    pub(crate) fn search(width: f64, root: &str) -> BTreeMap<String, f64> {
        let pass = 20.0e-12;
        [
            ("search_ok", 1.0),
            (root, pass),
            ("bracket_pass", pass),
            ("bracket_fail", pass - width),
            ("widen_count", 0.0),
            ("search_width", 100e-12),
            ("probes", 4.0),
            ("probe_1_x", 50e-12),
            ("probe_1_margin", 0.3),
            ("probe_2_x", -50e-12),
            ("probe_2_margin", -0.4),
            ("probe_3_x", pass),
            ("probe_3_margin", 0.01),
            ("probe_4_x", pass - width),
            ("probe_4_margin", -0.01),
        ]
        .iter()
        .map(|(name, value)| (name.to_string(), *value))
        .collect()
    }

    #[test]
    fn a_bracket_just_past_0_05_ps_is_refused() {
        eprintln!("brackets of 0.0499 ps and 0.0502 ps read at 0.05 ps");
        let inside = parse_to(&search(0.0499e-12, "pulse_width"), 0.05e-12).unwrap();
        assert!((inside.value - 0.020).abs() < 1e-12);
        let error = parse_to(&search(0.0502e-12, "pulse_width"), 0.05e-12).unwrap_err();
        assert!(error.to_string().contains("resolution"), "{error}");

        // a search closed at the run's 0.25 ps is read by `parse` only
        for width in [0.2e-12, 0.25e-12] {
            eprintln!("a {:.2} ps bracket at 0.05 ps and at 0.25 ps", width * 1e12);
            assert!(parse_to(&search(width, "pulse_width"), 0.05e-12).is_err());
            assert!((parse(&search(width, "pulse_width")).unwrap().value - 0.020).abs() < 1e-12);
        }
        assert!(parse(&search(0.2502e-12, "pulse_width")).is_err());
    }

    #[test]
    fn a_pulse_search_reads_its_width_and_nothing_else() {
        let width = parse_to(&search(0.04e-12, "pulse_width"), 0.05e-12).unwrap();
        assert!((width.value - 0.020).abs() < 1e-12);

        // a `constraint` line, alone or beside the width
        let error = parse_to(&search(0.04e-12, "constraint"), 0.05e-12).unwrap_err();
        assert!(error.to_string().contains("`constraint` line"), "{error}");
        let mut both = search(0.04e-12, "pulse_width");
        both.insert("constraint".into(), 20.0e-12);
        assert!(parse_to(&both, 0.05e-12).unwrap_err().to_string().contains("`constraint` line"));

        // a missing bracket end
        let mut garbled = search(0.04e-12, "pulse_width");
        garbled.remove("bracket_fail");
        assert!(parse_to(&garbled, 0.05e-12).unwrap_err().to_string().contains("bracket_fail"));
    }

    /// The kit at mos_tt with one cell, as a run at 27 °C loads it.
    struct Setup {
        kit: crate::kit::Kit,
        cell: crate::cell::CellDescription,
        header: crate::liberty::Header,
        shipped: ShippedCell,
        templates: crate::deck::Templates,
    }

    fn setup(name: &str) -> Setup {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let pdk_root = std::env::var_os("PDK_ROOT").map(std::path::PathBuf::from).expect("PDK_ROOT must be set for the kit tests");
        let kit = crate::kit::Kit::load(&root.join("kits"), "ihp-sg13g2", "mos_tt", Some(&pdk_root)).unwrap();
        let cell = crate::cell::load_cells(&root.join("cells"), &[name.into()]).unwrap().remove(0);
        let (header, mut shipped) = kit.shipped(&[name]).unwrap();
        let templates = crate::deck::Templates::load(&root.join("decks")).unwrap();
        Setup { kit, cell, header, shipped: shipped.remove(0), templates }
    }

    impl Setup {
        fn bench(&self) -> Bench<'_> {
            let conditions = super::super::Conditions { temp: 27.0, reltol: 1e-3, method: "trap", step: crate::deck::STEP };
            Bench::new(&self.templates, &self.cell, &self.kit, &self.kit.netlist, &self.shipped, &self.header, &conditions).unwrap()
        }
    }

    /// Starts of the decks in tests/cases/pulse, which were rendered by `job` before `job_to` was added.
    const STARTS: [(&str, Start); 3] = [("window", Start::Window), ("around", Start::Around(0.08, 0.04)), ("direct", Start::Direct(0.062, 0.058))];

    #[test]
    fn default_decks_are_unchanged() {
        let setup = setup("sg13g2_lgcp_1");
        let bench = setup.bench();
        let arc = &setup.cell.pulses[0];
        let slew = kit_slews(&setup.shipped, &arc.pin).unwrap()[0];
        for (name, start) in STARTS {
            eprintln!("render the lgcp_1 CLK {} pulse deck, {name} start, at {slew} ns", arc.level);
            let deck = job(&bench, arc, &arc.states[0], slew, start, "deck").unwrap().deck;
            let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/pulse/deck_{name}.sp"));
            let before = std::fs::read_to_string(&path).unwrap();
            let first = deck.lines().zip(before.lines()).position(|(a, b)| a != b);
            assert!(deck == before, "the {name} deck differs from {} (first differing line {first:?})", path.display());
            let same = job_to(&bench, arc, &arc.states[0], slew, start, RESOLUTION, "deck").unwrap().deck;
            assert_eq!(same, deck);
        }
    }

    #[test]
    fn job_to_sets_its_resolution_once() {
        let setup = setup("sg13g2_lgcp_1");
        let bench = setup.bench();
        let arc = &setup.cell.pulses[0];
        let slew = kit_slews(&setup.shipped, &arc.pin).unwrap()[0];
        let resolution_lines = |deck: &str| deck.lines().filter(|l| l.trim_start().starts_with("let resolution =")).map(str::to_string).collect::<Vec<_>>();
        for (name, start) in STARTS {
            eprintln!("render the {name} deck at 0.05 ps");
            let deck = job_to(&bench, arc, &arc.states[0], slew, start, 0.05e-12, "deck").unwrap().deck;
            let default = job(&bench, arc, &arc.states[0], slew, start, "deck").unwrap().deck;
            let lines = resolution_lines(&deck);
            if matches!(start, Start::Direct(..)) {
                // a direct pair makes one run at each end and no search
                assert_eq!(lines, ["let resolution = 1.000000e0"]);
                assert_eq!(deck, default);
            } else {
                assert_eq!(lines, ["let resolution = 5.000000e-14"]);
                assert_eq!(resolution_lines(&default), ["let resolution = 2.500000e-13"]);
                let differing: Vec<(&str, &str)> = deck.lines().zip(default.lines()).filter(|(a, b)| a != b).collect();
                assert_eq!(differing, [("let resolution = 5.000000e-14", "let resolution = 2.500000e-13")]);
            }
        }
    }
}
