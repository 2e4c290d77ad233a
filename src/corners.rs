// codrift corners: the tables of cells at the four corners of the kit's grid

use crate::cell::{ConstraintArc, MIN_PULSE_WIDTH};
use crate::grid::{key, Grid, Key};
use crate::liberty::ShippedCell;
use crate::manifest::Manifest;
use crate::measure::constraint::{self, References, Start, States};
use crate::measure::{delay, pulse, Bench, Conditions, Session};
use crate::ngspice::Environment;
use crate::pool::{Job, Pool, Tally};
use crate::results::{ArcResult, CellResult, ConstraintRecord, Search, SearchRecord};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::time::{Duration, Instant};

/// Bracket closing of every corner-point search (s): 0.05 ps, a tenth of the
/// constraint floor, so that two runs differ by their physics and not by where
/// each search stopped (design review E3).
pub const CORNER_RESOLUTION: f64 = 0.05e-12;

/// Kinds of table a corner-point run measures.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tables {
    Delays,
    Constraints,
    Pulses,
}

impl Tables {
    pub fn parse(text: &str) -> Result<Tables> {
        match text {
            "delays" => Ok(Tables::Delays),
            "constraints" => Ok(Tables::Constraints),
            "pulses" => Ok(Tables::Pulses),
            other => bail!("--tables {other}: not delays, constraints or pulses"),
        }
    }
}

/// What `codrift corners` is asked for.
pub struct CornersOptions {
    pub project: PathBuf,
    pub kit: String,
    pub corner: String,
    /// the supply in place of the corner's own (V)
    pub vdd: Option<f64>,
    pub temp: f64,
    pub reltol: f64,
    pub method: String,
    pub cells: Vec<String>,
    pub netlist: Option<PathBuf>,
    /// delay and slew tables, constraint tables, pulse-width tables
    pub tables: Vec<Tables>,
    pub jobs: usize,
    pub name: String,
    pub command_line: String,
}

/// What `codrift corners` did.
pub struct CornersSummary {
    pub tally: Tally,
    pub wall_seconds: f64,
    pub folder: PathBuf,
}

/// The first and last value of an axis.
pub fn ends(axis: &[f64]) -> Result<Vec<f64>> {
    match axis {
        [first, .., last] => Ok(vec![*first, *last]),
        _ => bail!("an axis of {} values has no two ends", axis.len()),
    }
}

/// Measure the chosen tables of each cell at the four corners of the kit's
/// grid (a pulse-width table at its two ends), without refinement, every search
/// from its full window and closed at 0.05 ps, and write
/// runs/NAME/results/CELL.json, sealed.
pub fn corners(options: &CornersOptions) -> Result<CornersSummary> {
    let started = Instant::now();
    let (mut kit, cells, header, shipped) = crate::run::load_setup(&options.project, &options.kit, &options.corner, &options.cells)?;
    if let Some(vdd) = options.vdd {
        if !(vdd > 0.0 && vdd < 5.0) {
            bail!("--vdd {vdd}: not a supply in volts");
        }
        kit.corner.vdd = vdd;
    }
    let netlist = options.netlist.clone().unwrap_or_else(|| kit.netlist.clone());
    if !netlist.is_file() {
        bail!("netlist {} is missing", netlist.display());
    }
    let templates = crate::deck::Templates::load(&options.project.join("decks"))?;
    let ngspice = crate::kit::ngspice_version()?;
    let models = kit.model_closure(&kit.corner.section)?;
    let environment = Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(900))?;
    let run_folder = crate::manifest::start(&options.project, &options.name, &["results", "work"])?;
    let (folder, building) = (run_folder.folder.clone(), run_folder.building.clone());
    let pool = Pool::new(environment, &options.project, models.clone(), ngspice.clone(), options.jobs, building.join("work"))?;
    if options.tables.is_empty() {
        bail!("--tables names no kind of table");
    }
    let mut manifest = Manifest {
        ngspice,
        kit: kit.name.clone(),
        corner: options.corner.clone(),
        temperature: options.temp,
        vdd: kit.corner.vdd,
        netlist: netlist.display().to_string(),
        reltol: options.reltol,
        method: options.method.clone(),
        model_files: models,
        ..Manifest::plain(&options.command_line, options.cells.clone())
    };
    std::fs::write(building.join("manifest.json"), serde_json::to_string_pretty(&manifest)?)?;

    let session = Session::new(&pool, 0);
    let conditions = Conditions { temp: options.temp, reltol: options.reltol, method: &options.method, step: crate::deck::STEP };
    let mut walls = BTreeMap::new();
    for (cell, kit_cell) in cells.iter().zip(&shipped) {
        let cell_started = Instant::now();
        let bench = Bench::new(&templates, cell, &kit, &netlist, kit_cell, &header, &conditions)?;
        let mut arcs = Vec::new();
        if options.tables.contains(&Tables::Delays) {
            arcs.extend(delay_corners(&session, &bench, kit_cell)?);
        }
        if options.tables.contains(&Tables::Constraints) {
            arcs.extend(constraint_corners(&session, &bench, kit_cell)?);
        }
        if options.tables.contains(&Tables::Pulses) {
            arcs.extend(pulse_corners(&session, &bench, kit_cell)?);
        }
        let result = CellResult { cell: cell.cell.clone(), corner: options.corner.clone(), temp: options.temp, vdd: kit.corner.vdd, capacitance: Vec::new(), arcs };
        std::fs::write(building.join("results").join(format!("{}.json", cell.cell)), serde_json::to_string_pretty(&result)?)?;
        walls.insert(cell.cell.clone(), cell_started.elapsed().as_secs_f64());
    }
    pool.progress.finish();
    if crate::interrupt::received().is_some() {
        bail!("the unfinished run is left in {}", building.display());
    }
    let tally = pool.tally.lock().unwrap().clone();
    let wall_seconds = started.elapsed().as_secs_f64();
    std::fs::write(building.join("effort.md"), effort_report(&tally, &walls, options.jobs, wall_seconds)?)?;
    manifest.seal(&building)?;
    crate::manifest::move_into_place(&building, &folder)?;
    Ok(CornersSummary { tally, wall_seconds, folder })
}

/// runs/NAME/effort.md: decks, ngspice time and wall time of the run and of
/// each cell. Cells run one after another, so a cell's wall time is its own.
pub fn effort_report(tally: &Tally, walls: &BTreeMap<String, f64>, jobs: usize, wall_seconds: f64) -> Result<String> {
    let mut text = String::from("# codrift corners: effort\n");
    text.push_str(&crate::mc::effort_table(tally, jobs, wall_seconds));
    text.push_str("\n## Effort by cell\n\nngspice time counts the decks simulated here and the time recorded with those taken from the cache.\n\n");
    text.push_str("| cell | decks | simulated | ngspice time | of it from the cache | wall time |\n|---|---|---|---|---|---|\n");
    for (cell, wall) in walls {
        let effort = tally.cells.get(cell).ok_or_else(|| anyhow!("{cell}: no decks were counted"))?;
        text.push_str(&format!(
            "| {cell} | {} | {} | {:.1} s | {:.1} s | {wall:.1} s |\n",
            effort.decks,
            effort.simulated,
            effort.ngspice_seconds + effort.cached_seconds,
            effort.cached_seconds
        ));
    }
    if let Some(other) = tally.cells.keys().find(|c| !walls.contains_key(*c)) {
        bail!("decks were counted under {other}, which is not a cell of the run");
    }
    Ok(text)
}

/// Failures of a stage as one error.
fn failed(session: &Session, error: anyhow::Error) -> anyhow::Error {
    let list = session.failures.lock().unwrap().clone();
    anyhow!("{error:#}\n{}", list.join("\n"))
}

/// The kit's grid of one arc's table, cut to its corners.
fn corner_grid(kit_cell: &ShippedCell, pin: &str, related: &str, timing_type: &str, when: Option<&String>, kind: &str) -> Result<Grid> {
    let (x, y) = crate::run::shipped_grid(kit_cell, pin, related, timing_type, when, kind)?;
    Grid::new(ends(&x)?, ends(&y)?)
}

/// Every delay arc of one cell at its table's corners.
fn delay_corners(session: &Session, bench: &Bench, kit_cell: &ShippedCell) -> Result<Vec<ArcResult>> {
    let cell = bench.cell;
    let grids = cell
        .delays
        .iter()
        .map(|a| corner_grid(kit_cell, &a.pin, &a.related_pin, &a.timing_type, a.when.as_ref(), &format!("cell_{}", crate::cell::output_edges(&a.timing_type)[0])))
        .collect::<Result<Vec<_>>>()
        .with_context(|| format!("{}: the kit's delay grids", cell.cell))?;
    delay::measure_arcs(session, bench, grids).map_err(|e| failed(session, e))
}

/// Read a finished constraint search that closed its bracket at 0.05 ps.
pub fn parse_corner(figures: &BTreeMap<String, f64>) -> Result<Search> {
    constraint::parse_to(figures, CORNER_RESOLUTION)
}

/// Read a finished pulse-width search that closed its bracket at 0.05 ps.
pub fn parse_pulse_corner(figures: &BTreeMap<String, f64>) -> Result<Search> {
    pulse::parse_to(figures, CORNER_RESOLUTION)
}

/// How a stage reads its finished searches.
type Reader = fn(&BTreeMap<String, f64>) -> Result<Search>;

/// One search deck of a corner point: the place its record goes and what it records.
struct Owner<K> {
    place: K,
    label: String,
    data: String,
    state: String,
    check: String,
    reference: Option<f64>,
}

/// Run a stage's search decks and gather each point's searches, every deck
/// started from its window and read by `read`. Any failed deck fails the stage.
fn searches<K: Ord>(session: &Session, stage: &str, jobs: Vec<Job>, owners: Vec<Owner<K>>, read: Reader) -> Result<BTreeMap<K, Vec<SearchRecord>>> {
    let done = session.run(stage, jobs);
    let mut failures = done.iter().any(|d| d.is_none());
    let mut by_point: BTreeMap<K, Vec<SearchRecord>> = BTreeMap::new();
    for (owner, result) in owners.into_iter().zip(done) {
        let Some(done) = result else { continue };
        match read(&done.figures) {
            Ok(mut search) => {
                search.ref_delay = owner.reference;
                by_point.entry(owner.place).or_default().push(SearchRecord {
                    data: owner.data,
                    state: owner.state,
                    check: owner.check,
                    start: "window".into(),
                    key: done.key,
                    search,
                });
            }
            Err(error) => {
                failures = true;
                session.fail(format!("{}: {error:#}", owner.label));
            }
        }
    }
    if failures {
        return Err(failed(session, anyhow!("{stage}: decks failed")));
    }
    Ok(by_point)
}

/// Every constraint arc of one cell at its table's corners: each edge searched
/// from its full window, the larger state written as in a run.
fn constraint_corners(session: &Session, bench: &Bench, kit_cell: &ShippedCell) -> Result<Vec<ArcResult>> {
    let cell = bench.cell;
    let arcs: &[ConstraintArc] = &cell.constraints;
    let grids = arcs
        .iter()
        .map(|a| corner_grid(kit_cell, &a.pin, &a.related_pin, &a.timing_type, None, &format!("{}_constraint", constraint::senses(a)[0])))
        .collect::<Result<Vec<_>>>()
        .with_context(|| format!("{}: the kit's constraint grids", cell.cell))?;

    // reference delays of the transition checks
    let mut wanted = Vec::new();
    for (a, (arc, grid)) in arcs.iter().zip(&grids).enumerate() {
        for (x, y) in grid.points() {
            for (e, edge) in arc.edges.iter().enumerate() {
                if edge.check == "transition" {
                    wanted.push((a, e, constraint::reference_slew(edge, x, y)));
                }
            }
        }
    }
    let mut references = References::new();
    references.fill(session, bench, arcs, &wanted, &format!("{} corner references", cell.cell)).map_err(|e| failed(session, e))?;

    // states of the edges that clock a value in, as codrift run takes them
    let edges: Vec<(usize, usize)> = arcs.iter().enumerate().flat_map(|(a, arc)| (0..arc.edges.len()).map(move |e| (a, e))).collect();
    let mut states = States::new();
    states.fill(session, bench, arcs, &edges, &format!("{} corner states", cell.cell)).map_err(|e| failed(session, e))?;

    // one search for each point and edge
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (a, (arc, grid)) in arcs.iter().zip(&grids).enumerate() {
        for (x, y) in grid.points() {
            for (e, edge) in arc.edges.iter().enumerate() {
                let reference = match edge.check.as_str() {
                    "transition" => Some(
                        references
                            .get(a, e, constraint::reference_slew(edge, x, y))
                            .ok_or_else(|| anyhow!("{}: no reference delay for {} {}", cell.cell, arc.pin, arc.timing_type))?,
                    ),
                    _ => None,
                };
                let label = format!("{} {} {} data {} state `{}` at corner ({x}, {y})", cell.cell, arc.pin, arc.timing_type, edge.data, edge.label());
                jobs.push(constraint::job_to(bench, arc, edge, (x, y), Start::Window, reference, CORNER_RESOLUTION, states.store(arcs, a, e)?, &label)?);
                owners.push(Owner { place: (a, key(x, y)), label, data: edge.data.clone(), state: edge.label().to_string(), check: edge.check.clone(), reference });
            }
        }
    }
    let by_point = searches(session, &format!("{} constraint corners", cell.cell), jobs, owners, parse_corner)?;

    let mut results = Vec::new();
    for (a, (arc, grid)) in arcs.iter().zip(&grids).enumerate() {
        let mut records: BTreeMap<Key, ConstraintRecord> = BTreeMap::new();
        for (x, y) in grid.points() {
            let list = by_point.get(&(a, key(x, y))).map(Vec::as_slice).unwrap_or(&[]);
            records.insert(key(x, y), constraint::larger(x, y, &constraint::senses(arc), list)?);
        }
        let mut result = crate::measure::arc_result(&arc.pin, &arc.related_pin, &arc.timing_type, None, grid);
        result.constraints = crate::measure::in_table_order(grid, &records)?;
        results.push(result);
    }
    Ok(results)
}

/// Every pulse-width arc of one cell at the two ends of its table, each state
/// searched from its full window, the widest written as in a run.
fn pulse_corners(session: &Session, bench: &Bench, kit_cell: &ShippedCell) -> Result<Vec<ArcResult>> {
    let cell = bench.cell;
    let mut pins: Vec<String> = Vec::new();
    for arc in &cell.pulses {
        if !pins.contains(&arc.pin) {
            pins.push(arc.pin.clone());
        }
    }
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    let mut slews_of = BTreeMap::new();
    for pin in &pins {
        let slews = ends(&pulse::kit_slews(kit_cell, pin)?)?;
        for arc in cell.pulses.iter().filter(|a| &a.pin == pin) {
            for state in &arc.states {
                for slew in &slews {
                    let label = format!("{} {pin} {} pulse state `{}` at end {slew}", cell.cell, arc.level, state.name);
                    jobs.push(pulse::job_to(bench, arc, state, *slew, Start::Window, CORNER_RESOLUTION, &label)?);
                    owners.push(Owner { place: (pin.clone(), key(*slew, 0.0).0), label, data: arc.level.clone(), state: state.name.clone(), check: "pulse".into(), reference: None });
                }
            }
        }
        slews_of.insert(pin.clone(), slews);
    }
    if jobs.is_empty() {
        return Ok(Vec::new());
    }
    let by_point = searches(session, &format!("{} pulse-width corners", cell.cell), jobs, owners, parse_pulse_corner)?;
    let mut results = Vec::new();
    for pin in &pins {
        let slews = &slews_of[pin];
        let mut records = Vec::new();
        for slew in slews {
            let list = by_point.get(&(pin.clone(), key(*slew, 0.0).0)).map(Vec::as_slice).unwrap_or(&[]);
            records.push(pulse::record(*slew, list)?);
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_ends_of_an_axis() {
        assert_eq!(ends(&[0.0186, 0.0966, 2.5074]).unwrap(), vec![0.0186, 2.5074]);
        assert_eq!(ends(&[0.001, 0.3]).unwrap(), vec![0.001, 0.3]);
        assert!(ends(&[0.1]).is_err());
        assert!(ends(&[]).is_err());
    }

    use crate::measure::pulse::tests::search;

    #[test]
    fn a_bracket_just_past_0_05_ps_is_refused() {
        let inside = parse_corner(&search(0.0499e-12, "constraint")).unwrap();
        assert!((inside.value - 0.020).abs() < 1e-12);
        let error = parse_corner(&search(0.0502e-12, "constraint")).unwrap_err();
        assert!(error.to_string().contains("resolution"), "{error}");
        // a search closed at the run's 0.25 ps is not a corner point
        assert!(parse_corner(&search(0.2e-12, "constraint")).is_err());
    }

    #[test]
    fn each_kind_of_search_reads_its_own_root() {
        let error = parse_corner(&search(0.04e-12, "pulse_width")).unwrap_err();
        assert!(error.to_string().contains("`constraint`"), "{error}");
        assert!(parse_pulse_corner(&search(0.04e-12, "constraint")).is_err());
    }

    #[test]
    fn a_pulse_bracket_just_past_0_05_ps_is_refused() {
        let inside = parse_pulse_corner(&search(0.0499e-12, "pulse_width")).unwrap();
        assert!((inside.value - 0.020).abs() < 1e-12);
        let error = parse_pulse_corner(&search(0.0502e-12, "pulse_width")).unwrap_err();
        assert!(error.to_string().contains("resolution"), "{error}");
    }

    #[test]
    fn kinds_of_table_by_name() {
        assert_eq!(Tables::parse("delays").unwrap(), Tables::Delays);
        assert_eq!(Tables::parse("constraints").unwrap(), Tables::Constraints);
        assert_eq!(Tables::parse("pulses").unwrap(), Tables::Pulses);
        assert!(Tables::parse("slews").is_err());
        assert!(Tables::parse("").is_err());
    }

    #[test]
    fn effort_by_cell_sums_simulated_and_cached_time() {
        use crate::pool::CellEffort;
        let mut tally = Tally::default();
        tally.cells.insert("cell_a".into(), CellEffort { decks: 5, simulated: 3, ngspice_seconds: 30.0, cached_seconds: 12.5 });
        tally.cells.insert("cell_b".into(), CellEffort { decks: 2, simulated: 0, ngspice_seconds: 0.0, cached_seconds: 4.0 });
        let walls: BTreeMap<String, f64> = [("cell_a".to_string(), 20.0), ("cell_b".to_string(), 0.5)].into();
        let text = effort_report(&tally, &walls, 2, 21.0).unwrap();
        assert!(text.contains("| cell_a | 5 | 3 | 42.5 s | 12.5 s | 20.0 s |"), "{text}");
        assert!(text.contains("| cell_b | 2 | 0 | 4.0 s | 4.0 s | 0.5 s |"), "{text}");
        // a cell with no counted decks, or decks under no cell of the run
        let mut missing = walls.clone();
        missing.insert("cell_c".into(), 1.0);
        assert!(effort_report(&tally, &missing, 2, 21.0).unwrap_err().to_string().contains("cell_c"));
        let mut stray = walls.clone();
        stray.remove("cell_b");
        assert!(effort_report(&tally, &stray, 2, 21.0).unwrap_err().to_string().contains("cell_b"));
    }
}
