// Constraint tables against direct runs

use crate::cache::Cache;
use crate::cell::{load_cells, CellDescription, MIN_PULSE_WIDTH};
use crate::deck::{Templates, STEP};
use crate::kit::Kit;
use crate::liberty::{lookup::lookup, read::read_library, ShippedArc, ShippedCell, Table};
use crate::measure::constraint::{self, reference_slew, References, Start, States, Store, RESOLUTION};
use crate::measure::{pulse, Bench, Conditions, Session};
use crate::ngspice::Environment;
use crate::pool::{Job, Pool, Tally};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;
use std::path::PathBuf;
use std::sync::Mutex;
use std::time::Duration;

/// A written point must pass 2 ps above its value and fail 2 ps below it.
pub const STEP_NS: f64 = 0.002;
/// Between points: 5 percent or 2 ps, whichever is larger.
pub const UNSEEN_PCT: f64 = 5.0;
pub const UNSEEN_NS: f64 = 0.002;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct GridResult {
    pub arc: String,
    pub table: String,
    pub data_slew: f64,
    pub clock_slew: f64,
    pub value: f64,
    pub passes_above: bool,
    pub fails_below: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct UnseenResult {
    pub arc: String,
    pub table: String,
    pub data_slew: f64,
    pub clock_slew: f64,
    pub table_value: f64,
    pub direct_value: f64,
    pub error: f64,
    pub limit: f64,
}

impl UnseenResult {
    pub fn passes(&self) -> bool {
        self.error.abs() <= self.limit
    }
}

/// The limit between points at a directly measured value (ns).
pub fn unseen_limit(direct: f64) -> f64 {
    (UNSEEN_PCT / 100.0 * direct.abs()).max(UNSEEN_NS)
}

/// One-third points of every grid cell, in both axes.
pub fn third_points(index_1: &[f64], index_2: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for a in index_1.windows(2) {
        for b in index_2.windows(2) {
            points.push((a[0] + (a[1] - a[0]) / 3.0, b[0] + (b[1] - b[0]) / 3.0));
        }
    }
    points
}

/// One-third points of the cells along the written grid's diagonal, stretched
/// to the longer axis, so that every interval of either axis is tested once.
pub fn diagonal_third_points(index_1: &[f64], index_2: &[f64]) -> Vec<(f64, f64)> {
    let (n1, n2) = (index_1.len().saturating_sub(1), index_2.len().saturating_sub(1));
    let steps = n1.max(n2);
    let mut points = Vec::new();
    for k in 0..steps {
        let i = if steps > 1 { (k * (n1 - 1) + (steps - 1) / 2) / (steps - 1) } else { 0 };
        let j = if steps > 1 { (k * (n2 - 1) + (steps - 1) / 2) / (steps - 1) } else { 0 };
        let x = index_1[i] + (index_1[i + 1] - index_1[i]) / 3.0;
        let y = index_2[j] + (index_2[j + 1] - index_2[j]) / 3.0;
        points.push((x, y));
    }
    points
}

/// The written value must pass in every state above it, and fail in some state below it.
pub fn judge_pair(states: &[(bool, bool)]) -> (bool, bool) {
    (states.iter().all(|s| s.0), states.iter().any(|s| s.1))
}

/// Largest of the states' direct values, as the written table takes it.
pub fn largest(values: &[f64]) -> Result<f64> {
    values.iter().copied().fold(None, |best: Option<f64>, v| Some(best.map_or(v, |b| b.max(v)))).ok_or_else(|| anyhow!("no state was measured"))
}

/// Index of the description of a written constraint arc.
fn description_arc(cell: &CellDescription, arc: &ShippedArc) -> Result<usize> {
    cell.constraints
        .iter()
        .position(|c| c.pin == arc.pin && c.related_pin == arc.related_pin && c.timing_type == arc.timing_type)
        .ok_or_else(|| anyhow!("{}: written arc {} to {} ({}) has no description", cell.cell, arc.pin, arc.related_pin, arc.timing_type))
}

/// One written table to check: its arc and edges in the description, and its one-third points.
struct Task<'a> {
    arc: usize,
    edges: Vec<usize>,
    id: String,
    table: &'a Table,
    points: Vec<(f64, f64)>,
}

impl Task<'_> {
    /// Every (arc, edge, slew) whose reference delay the task needs.
    fn references(&self, cell: &CellDescription) -> Vec<(usize, usize, f64)> {
        let mut wanted = Vec::new();
        let mut points = self.points.clone();
        for x in &self.table.index_1 {
            for y in &self.table.index_2 {
                points.push((*x, *y));
            }
        }
        for e in &self.edges {
            let edge = &cell.constraints[self.arc].edges[*e];
            if edge.check == "transition" {
                for (x, y) in &points {
                    wanted.push((self.arc, *e, reference_slew(edge, *x, *y)));
                }
            }
        }
        wanted
    }
}

/// Every written constraint table of a cell, recovery and removal included, with
/// its edges in the description and its one-third points.
fn tasks<'a>(cell: &CellDescription, written: &'a ShippedCell, kit_cell: &ShippedCell) -> Result<Vec<Task<'a>>> {
    let constraint_arcs: Vec<&ShippedArc> = written.arcs.iter().filter(|a| crate::cell::sense_of(&a.timing_type).is_ok()).collect();
    let mut tasks = Vec::new();
    for arc in constraint_arcs {
        let index = description_arc(cell, arc)?;
        let described = &cell.constraints[index];
        let id = format!("{}/{}/{}/{}", cell.cell, arc.pin, arc.related_pin, arc.timing_type);
        for table in &arc.tables {
            let data = match table.kind.as_str() {
                "rise_constraint" => "rise",
                "fall_constraint" => "fall",
                other => bail!("{id}: unexpected table {other}"),
            };
            let edges: Vec<usize> = (0..described.edges.len()).filter(|e| described.edges[*e].data == data).collect();
            if edges.is_empty() {
                bail!("{id}: the description has no {data} edge to check the written {} against", table.kind);
            }
            let kit_table = kit_cell
                .arcs
                .iter()
                .find(|k| k.pin == arc.pin && k.related_pin == arc.related_pin && k.timing_type == arc.timing_type)
                .and_then(|k| k.tables.iter().find(|t| t.kind == table.kind))
                .ok_or_else(|| anyhow!("{id}: the kit has no {} table to take the grid cells from", table.kind))?;
            let mut points = third_points(&kit_table.index_1, &kit_table.index_2);
            for point in diagonal_third_points(&table.index_1, &table.index_2) {
                if !points.iter().any(|p| (p.0 - point.0).abs() < 1e-9 && (p.1 - point.1).abs() < 1e-9) {
                    points.push(point);
                }
            }
            tasks.push(Task { arc: index, edges, id: id.clone(), table, points });
        }
    }
    Ok(tasks)
}

pub struct CheckOptions {
    pub project: PathBuf,
    pub run: PathBuf,
    pub jobs: usize,
    /// stop at the first miss, sharpest slews first
    pub fail_fast: bool,
}

pub fn check(options: &CheckOptions) -> Result<bool> {
    let manifest = crate::manifest::Manifest::verify(&options.run)?;
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let kit = Kit::load(&options.project.join("kits"), &manifest.kit, &manifest.corner, pdk_root.as_deref())?;
    let cells = load_cells(&options.project.join("cells"), &manifest.cells)?;
    let templates = Templates::load(&options.project.join("decks"))?;
    let netlist = PathBuf::from(&manifest.netlist);
    let environment = Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(900))?;
    let pool = Pool {
        environment,
        cache: Cache::open(&options.project)?,
        models: kit.model_closure(&kit.corner.section)?,
        ngspice: crate::kit::ngspice_version()?,
        workers: options.jobs.max(1),
        work: options.run.join("work"),
        tally: Mutex::new(Tally::default()),
        slots: crate::pool::Slots::new(options.jobs),
        progress: crate::pool::Progress::new(),
    };
    let session = Session::new(&pool, 0);
    let names: Vec<&str> = cells.iter().map(|c| c.cell.as_str()).collect();
    let (_, kit_cells) = kit.shipped(&names)?;

    let mut grid_results = Vec::new();
    let mut unseen_results = Vec::new();
    let mut pulse_results = Vec::new();
    let mut pulse_unseen = Vec::new();
    for (cell, kit_cell) in cells.iter().zip(&kit_cells) {
        let path = options.run.join("liberty").join(format!("{}__{}.lib", cell.cell, manifest.corner));
        let text = std::fs::read_to_string(&path).with_context(|| format!("written Liberty {}", path.display()))?;
        let (header, written) = read_library(&text, &[&cell.cell]).with_context(|| format!("written Liberty {}", path.display()))?;
        let written = &written[0];
        let conditions = Conditions { temp: manifest.temperature, reltol: manifest.reltol, method: &manifest.method, step: STEP };
        let bench = Bench::new(&templates, cell, &kit, &netlist, kit_cell, &header, &conditions)?;

        // pulse widths, value ± 2 ps, and between points
        pulse_results.extend(pulse_widths(&session, &bench, written)?);
        if options.fail_fast && pulse_results.iter().any(|g: &GridResult| !(g.passes_above && g.fails_below)) {
            break;
        }
        pulse_unseen.extend(pulse_between(&session, &bench, written, kit_cell)?);
        if options.fail_fast && pulse_unseen.iter().any(|u: &UnseenResult| !u.passes()) {
            break;
        }

        if !written.arcs.iter().any(|a| crate::cell::sense_of(&a.timing_type).is_ok()) && !cell.constraints.is_empty() {
            eprintln!("{}: the written library holds no constraint arc", cell.cell);
        }
        // every table of the cell at once
        let tasks = tasks(cell, written, kit_cell)?;

        // reference delays of every table at once
        let mut references = References::new();
        let wanted: Vec<(usize, usize, f64)> = tasks.iter().flat_map(|t| t.references(cell)).collect();
        references.fill(&session, &bench, &cell.constraints, &wanted, &format!("{} references", cell.cell))?;
        let references = &references;

        // the state that each edge's cycle leaves, as the run takes it
        let mut states = States::new();
        let cycled: Vec<(usize, usize)> = tasks.iter().flat_map(|t| t.edges.iter().map(|e| (t.arc, *e))).filter(|(a, e)| !cell.constraints[*a].edges[*e].cycle.is_empty()).collect();
        states.fill(&session, &bench, &cell.constraints, &cycled, &format!("{} states", cell.cell))?;
        let states = &states;

        // with --fail-fast, one table at a time, stopping at the first miss
        if options.fail_fast {
            for task in &tasks {
                grid_results.extend(on_grid(&session, &bench, references, states, task, Some(options.jobs.max(4)))?);
                if grid_results.iter().any(|g| !(g.passes_above && g.fails_below)) {
                    break;
                }
                unseen_results.extend(between(&session, &bench, references, states, task)?);
                if unseen_results.iter().any(|u| !u.passes()) {
                    break;
                }
            }
            let missed = grid_results.iter().any(|g| !(g.passes_above && g.fails_below)) || unseen_results.iter().any(|u| !u.passes());
            if missed {
                break;
            }
            continue;
        }
        let outcomes: Vec<(Result<Vec<GridResult>>, Result<Vec<UnseenResult>>)> = std::thread::scope(|scope| {
            let handles: Vec<_> = tasks
                .iter()
                .map(|task| {
                    let (session, bench) = (&session, &bench);
                    let grid = scope.spawn(move || on_grid(session, bench, references, states, task, None));
                    let unseen = scope.spawn(move || between(session, bench, references, states, task));
                    (grid, unseen)
                })
                .collect();
            handles.into_iter().map(|(g, u)| (g.join().unwrap(), u.join().unwrap())).collect()
        });
        for (grid, unseen) in outcomes {
            grid_results.extend(grid?);
            unseen_results.extend(unseen?);
        }
    }

    // report
    let mut text = String::new();
    writeln!(text, "# Constraint tables against direct runs\n")?;
    writeln!(text, "Run: {}\n", options.run.display())?;
    writeln!(text, "At every written point a direct run at the value plus 2 ps must pass and one at the value minus 2 ps must fail. At the one-third point of every cell of the kit's grid and of every cell on the written grid's diagonal, a direct search must agree with the table within 5 percent or 2 ps, whichever is larger. At every point of a written pulse-width table a direct run 2 ps wider must work in every described state and one 2 ps narrower must fail in some state. At the one-third point of every interval of the kit's slews and of the written slews, the widest of direct searches in every state must agree with the pulse-width table within the same bound.\n")?;
    let grid_misses: Vec<&GridResult> = grid_results.iter().filter(|g| !(g.passes_above && g.fails_below)).collect();
    let unseen_misses: Vec<&UnseenResult> = unseen_results.iter().filter(|u| !u.passes()).collect();
    let pulse_misses: Vec<&GridResult> = pulse_results.iter().filter(|g| !(g.passes_above && g.fails_below)).collect();
    let pulse_unseen_misses: Vec<&UnseenResult> = pulse_unseen.iter().filter(|u| !u.passes()).collect();
    writeln!(text, "| check | points | misses |")?;
    writeln!(text, "|---|---|---|")?;
    writeln!(text, "| written points, value ± 2 ps | {} | {} |", grid_results.len(), grid_misses.len())?;
    writeln!(text, "| one-third points | {} | {} |", unseen_results.len(), unseen_misses.len())?;
    writeln!(text, "| pulse widths, value ± 2 ps | {} | {} |", pulse_results.len(), pulse_misses.len())?;
    writeln!(text, "| pulse widths, one-third points | {} | {} |", pulse_unseen.len(), pulse_unseen_misses.len())?;
    if let Some(w) = worst_unseen(&unseen_results) {
        writeln!(
            text,
            "\nWorst one-third point: {} {} at ({}, {}) ns, table {:.2} ps, direct {:.2} ps, error {:+.2} ps against a limit of {:.2} ps.",
            w.arc,
            w.table,
            w.data_slew,
            w.clock_slew,
            w.table_value * 1e3,
            w.direct_value * 1e3,
            w.error * 1e3,
            w.limit * 1e3
        )?;
    }
    if let Some(w) = worst_unseen(&pulse_unseen) {
        writeln!(
            text,
            "\nWorst pulse-width one-third point: {} {} at {:.5} ns, table {:.2} ps, direct {:.2} ps, error {:+.2} ps against a limit of {:.2} ps.",
            w.arc,
            w.table,
            w.data_slew,
            w.table_value * 1e3,
            w.direct_value * 1e3,
            w.error * 1e3,
            w.limit * 1e3
        )?;
    }
    if !grid_misses.is_empty() || !unseen_misses.is_empty() || !pulse_misses.is_empty() || !pulse_unseen_misses.is_empty() {
        writeln!(text, "\n## Misses\n")?;
        writeln!(text, "| arc | table | data slew (ns) | clock slew (ns) | miss |")?;
        writeln!(text, "|---|---|---|---|---|")?;
        for g in grid_misses.iter().chain(&pulse_misses) {
            writeln!(
                text,
                "| {} | {} | {} | {} | value {:.2} ps: {} |",
                g.arc,
                g.table,
                g.data_slew,
                g.clock_slew,
                g.value * 1e3,
                if !g.passes_above { "fails 2 ps above" } else { "passes 2 ps below" }
            )?;
        }
        for u in unseen_misses.iter().chain(&pulse_unseen_misses) {
            writeln!(
                text,
                "| {} | {} | {:.4} | {:.4} | table {:.2} ps, direct {:.2} ps, error {:+.2} ps, limit {:.2} ps |",
                u.arc,
                u.table,
                u.data_slew,
                u.clock_slew,
                u.table_value * 1e3,
                u.direct_value * 1e3,
                u.error * 1e3,
                u.limit * 1e3
            )?;
        }
    }
    std::fs::write(options.run.join("check.md"), &text)?;
    std::fs::write(
        options.run.join("check.json"),
        serde_json::to_string_pretty(&serde_json::json!({"grid": grid_results, "unseen": unseen_results, "pulse": pulse_results, "pulse_unseen": pulse_unseen}))?,
    )?;
    print!("{text}");
    let tally = pool.tally.lock().unwrap().clone();
    eprintln!(
        "check: {} decks, {} simulated, {} from the cache, {:.1} s ngspice, {:.1} s recorded with the cached decks",
        tally.decks, tally.simulated, tally.cached, tally.ngspice_seconds, tally.cached_seconds
    );
    Ok(grid_misses.is_empty() && unseen_misses.is_empty() && pulse_misses.is_empty() && pulse_unseen_misses.is_empty())
}

/// The point that lies furthest past its limit, by error over limit.
pub fn worst_unseen(results: &[UnseenResult]) -> Option<&UnseenResult> {
    results.iter().max_by(|a, b| (a.error.abs() / a.limit).partial_cmp(&(b.error.abs() / b.limit)).unwrap())
}

/// The reference delay of one edge at a point, where its check needs one.
fn reference_at(bench: &Bench, references: &References, arc: usize, edge: usize, x: f64, y: f64) -> Result<Option<f64>> {
    let described = &bench.cell.constraints[arc].edges[edge];
    if described.check != "transition" {
        return Ok(None);
    }
    references.get(arc, edge, reference_slew(described, x, y)).map(Some).ok_or_else(|| anyhow!("no reference delay at ({x}, {y})"))
}

/// How a direct run of one edge starts: a cycle's edge from the state that its
/// cycle leaves, since the cycle holds the enable or clock closed far longer than
/// the measured edges take; a prelude is applied in the deck itself.
fn store_of<'a>(bench: &Bench, states: &'a States, arc: usize, edge: usize) -> Result<Store<'a>> {
    if bench.cell.constraints[arc].edges[edge].cycle.is_empty() {
        return Ok(Store::Clocked);
    }
    states.store(&bench.cell.constraints, arc, edge)
}

/// Direct pairs at every written point. With `chunk`, points go in chunks of that
/// many, sharpest slews first, and the table stops at the first chunk with a miss.
fn on_grid(session: &Session, bench: &Bench, references: &References, states: &States, task: &Task, chunk: Option<usize>) -> Result<Vec<GridResult>> {
    let (arc, table, id) = (&bench.cell.constraints[task.arc], task.table, &task.id);
    let mut points = Vec::new();
    for (i, x) in table.index_1.iter().enumerate() {
        for (j, y) in table.index_2.iter().enumerate() {
            points.push((i, j, *x, *y, table.values[i][j]));
        }
    }
    if chunk.is_some() {
        points.sort_by(|a, b| (a.2 + a.3).partial_cmp(&(b.2 + b.3)).unwrap());
    }
    let size = chunk.unwrap_or(points.len()).max(1);
    let mut results = Vec::new();
    for group in points.chunks(size) {
        let mut jobs: Vec<Job> = Vec::new();
        for (_, _, x, y, value) in group {
            for e in &task.edges {
                let label = format!("{id} {} at ({x}, {y}) value {value}", table.kind);
                let reference = reference_at(bench, references, task.arc, *e, *x, *y)?;
                let store = store_of(bench, states, task.arc, *e)?;
                jobs.push(constraint::job_to(bench, arc, &arc.edges[*e], (*x, *y), Start::Direct(value + STEP_NS, value - STEP_NS), reference, RESOLUTION, store, &label)?);
            }
        }
        let done = session.pool.run(&format!("{id} {} direct", table.kind), jobs);
        let count = task.edges.len();
        for (p, (_, _, x, y, value)) in group.iter().enumerate() {
            let mut states = Vec::new();
            for e in 0..count {
                let done = done[p * count + e].as_ref().map_err(|e| anyhow!("{e:#}"))?;
                states.push(constraint::parse_direct(&done.figures)?);
            }
            let (passes_above, fails_below) = judge_pair(&states);
            results.push(GridResult {
                arc: id.to_string(),
                table: table.kind.clone(),
                data_slew: *x,
                clock_slew: *y,
                value: *value,
                passes_above,
                fails_below,
            });
        }
        if chunk.is_some() && results.iter().any(|g| !(g.passes_above && g.fails_below)) {
            break;
        }
    }
    Ok(results)
}

/// Direct searches at one-third points of grid cells, each bracketed by the
/// bound between points around the table's value. Refinement only ever
/// measures midpoints, so none of these points was measured by the run.
fn between(session: &Session, bench: &Bench, references: &References, states: &States, task: &Task) -> Result<Vec<UnseenResult>> {
    let (arc, table, id) = (&bench.cell.constraints[task.arc], task.table, &task.id);
    let mut jobs = Vec::new();
    for (x, y) in &task.points {
        let estimate = lookup(table, *x, *y)?;
        for e in &task.edges {
            let label = format!("{id} {} one-third point ({x:.5}, {y:.5})", table.kind);
            let reference = reference_at(bench, references, task.arc, *e, *x, *y)?;
            let start = Start::around(estimate, constraint::bound(estimate));
            let store = store_of(bench, states, task.arc, *e)?;
            jobs.push(constraint::job_to(bench, arc, &arc.edges[*e], (*x, *y), start, reference, RESOLUTION, store, &label)?);
        }
    }
    let done = session.pool.run(&format!("{id} {} between points", table.kind), jobs);
    let count = task.edges.len();
    let mut results = Vec::new();
    for (p, (x, y)) in task.points.iter().enumerate() {
        let mut values = Vec::new();
        for e in 0..count {
            let done = done[p * count + e].as_ref().map_err(|e| anyhow!("{e:#}"))?;
            values.push(constraint::parse(&done.figures)?.value);
        }
        results.push(unseen(id, &table.kind, (*x, *y), lookup(table, *x, *y)?, &values)?);
    }
    Ok(results)
}

/// A table's value between points against the largest of every state's direct search,
/// so a side state that the run left out at refined points is found where it sets the point.
pub fn unseen(arc: &str, table: &str, (x, y): (f64, f64), table_value: f64, states: &[f64]) -> Result<UnseenResult> {
    let direct = largest(states)?;
    Ok(UnseenResult {
        arc: arc.to_string(),
        table: table.to_string(),
        data_slew: x,
        clock_slew: y,
        table_value,
        direct_value: direct,
        error: table_value - direct,
        limit: unseen_limit(direct),
    })
}

/// The described pulse of a written pulse-width table.
fn described_pulse<'a>(cell: &'a CellDescription, id: &str, pin: &str, table: &Table) -> Result<&'a crate::cell::PulseArc> {
    cell.pulses
        .iter()
        .find(|p| p.pin == pin && p.table_kind() == table.kind)
        .ok_or_else(|| anyhow!("{id}: the written {} table has no described pulse", table.kind))
}

/// Direct runs at every point of the written pulse-width tables of one cell:
/// 2 ps wider must work in every state, and 2 ps narrower must fail in some state.
fn pulse_widths(session: &Session, bench: &Bench, written: &ShippedCell) -> Result<Vec<GridResult>> {
    let cell = &bench.cell.cell;
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    let mut points = Vec::new();
    for arc in written.arcs.iter().filter(|a| a.timing_type == MIN_PULSE_WIDTH) {
        let id = format!("{cell}/{}/{}/{MIN_PULSE_WIDTH}", arc.pin, arc.related_pin);
        for table in &arc.tables {
            let described = described_pulse(bench.cell, &id, &arc.pin, table)?;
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
                    jobs.push(pulse::job(bench, described, state, *slew, Start::Direct(value + STEP_NS, value - STEP_NS), &label)?);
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

/// One-third points of every interval of a one-axis grid: the kit's and the
/// written one, each point once.
pub fn line_third_points(kit: &[f64], written: &[f64]) -> Vec<f64> {
    let mut points: Vec<f64> = Vec::new();
    for axis in [kit, written] {
        for pair in axis.windows(2) {
            let point = pair[0] + (pair[1] - pair[0]) / 3.0;
            if !points.iter().any(|p| (p - point).abs() < 1e-9) {
                points.push(point);
            }
        }
    }
    points
}

/// Direct searches at the one-third points of a cell's written pulse-width
/// tables, each from its full window as the run's own are, because a pulse's pass
/// and fail can alternate below the root and a bracket around the table's value
/// could open inside such a stretch. Refinement only ever measures midpoints, so
/// none of these points was measured by the run.
fn pulse_between(session: &Session, bench: &Bench, written: &ShippedCell, kit_cell: &ShippedCell) -> Result<Vec<UnseenResult>> {
    let cell = &bench.cell.cell;
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    let mut points = Vec::new();
    for arc in written.arcs.iter().filter(|a| a.timing_type == MIN_PULSE_WIDTH) {
        let id = format!("{cell}/{}/{}/{MIN_PULSE_WIDTH}", arc.pin, arc.related_pin);
        let kit = pulse::kit_slews(kit_cell, &arc.pin)?;
        for table in &arc.tables {
            let described = described_pulse(bench.cell, &id, &arc.pin, table)?;
            for slew in line_third_points(&kit, &table.index_1) {
                let estimate = lookup(table, slew, 0.0)?;
                let index = points.len();
                points.push((id.clone(), table.kind.clone(), slew, estimate));
                for state in &described.states {
                    let label = format!("{id} {} state `{}` one-third point {slew:.5}", table.kind, state.name);
                    jobs.push(pulse::job(bench, described, state, slew, Start::Window, &label)?);
                    owners.push(index);
                }
            }
        }
    }
    let done = session.pool.run(&format!("{cell} pulse widths between points"), jobs);
    let mut widths: Vec<Vec<f64>> = vec![Vec::new(); points.len()];
    for (index, result) in owners.into_iter().zip(done) {
        let done = result.map_err(|e| anyhow!("{e:#}"))?;
        widths[index].push(pulse::parse(&done.figures)?.value);
    }
    points.iter().zip(&widths).map(|((id, kind, slew, estimate), list)| unseen(id, kind, (*slew, *slew), *estimate, list)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unseen_limit_just_past_each_bound() {
        // 5 percent of 100 ps is 5 ps
        let at = |table: f64, direct: f64| UnseenResult {
            arc: "a".into(),
            table: "t".into(),
            data_slew: 0.0,
            clock_slew: 0.0,
            table_value: table,
            direct_value: direct,
            error: table - direct,
            limit: unseen_limit(direct),
        };
        assert!(at(0.1049, 0.100).passes());
        assert!(!at(0.1051, 0.100).passes());
        assert!(!at(0.0949, 0.100).passes());
        // 2 ps floor near zero and for negative values
        assert!(at(-0.0119, -0.010).passes());
        assert!(!at(-0.01201, -0.010).passes());
        assert!(!at(0.00201, 0.0).passes());
    }

    #[test]
    fn one_third_points_sit_inside_every_cell() {
        let points = third_points(&[0.0, 3.0, 6.0], &[1.0, 4.0]);
        assert_eq!(points, vec![(1.0, 2.0), (4.0, 2.0)]);
    }

    #[test]
    fn diagonal_visits_every_interval_of_both_axes() {
        let index_1 = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0];
        let index_2 = [0.0, 3.0, 6.0, 9.0];
        let points = diagonal_third_points(&index_1, &index_2);
        assert_eq!(points.len(), 6);
        for pair in index_1.windows(2) {
            assert!(points.iter().any(|p| p.0 > pair[0] && p.0 < pair[1]), "interval {pair:?} of axis 1");
        }
        for pair in index_2.windows(2) {
            assert!(points.iter().any(|p| p.1 > pair[0] && p.1 < pair[1]), "interval {pair:?} of axis 2");
        }
        assert_eq!(points[0], (1.0 / 3.0, 1.0));
    }

    #[test]
    fn pulse_one_third_points_cover_both_grids_once() {
        let kit = [0.0, 3.0, 6.0];
        let written = [0.0, 1.5, 3.0, 6.0];
        let points = line_third_points(&kit, &written);
        assert_eq!(points, vec![1.0, 4.0, 0.5, 2.0]);
        for pair in written.windows(2) {
            assert!(points.iter().any(|p| *p > pair[0] && *p < pair[1]), "interval {pair:?}");
        }
        assert!(line_third_points(&[0.0], &[0.0]).is_empty());
    }

    #[test]
    fn the_worst_point_in_both_orders() {
        let at = |error: f64, limit: f64| UnseenResult {
            arc: format!("{error}"),
            table: "t".into(),
            data_slew: 0.0,
            clock_slew: 0.0,
            table_value: error,
            direct_value: 0.0,
            error,
            limit,
        };
        // 3 ps against 2 ps lies further past its limit than 5 ps against 5 ps
        let list = [at(0.003, 0.002), at(-0.005, 0.005)];
        assert_eq!(worst_unseen(&list).unwrap().arc, "0.003");
        let reversed = [at(-0.005, 0.005), at(0.003, 0.002)];
        assert_eq!(worst_unseen(&reversed).unwrap().arc, "0.003");
        assert!(worst_unseen(&[]).is_none());
    }

    #[test]
    fn pair_judgement_in_both_orders() {
        assert_eq!(judge_pair(&[(true, true), (true, false)]), (true, true));
        assert_eq!(judge_pair(&[(true, false), (true, true)]), (true, true));
        assert_eq!(judge_pair(&[(true, false), (false, false)]), (false, false));
        assert_eq!(judge_pair(&[(false, true), (true, true)]), (false, true));
    }

    #[test]
    fn a_screened_state_that_sets_a_one_third_point_is_found() {
        use crate::grid::{key, Values};
        use crate::measure::constraint::screened;

        // D hold with two rise states: the second lies 3 ps below at every kit point, so
        // the run leaves it out at refined points and writes the first state's line
        let cell = crate::cell::load_cells(std::path::Path::new(&format!("{}/cells", env!("CARGO_MANIFEST_DIR"))), &["sg13g2_dfrbp_2".into()]).unwrap().remove(0);
        let arc = cell.constraints.iter().find(|a| a.timing_type == "hold_rising").unwrap();
        let rises: Vec<usize> = (0..arc.edges.len()).filter(|e| arc.edges[*e].data == "rise").collect();
        let kit = [(0.0186, 0.0186), (0.0186, 2.5074), (2.5074, 0.0186), (2.5074, 2.5074)];
        let line = |x: f64, y: f64| -0.100 + 0.040 * x + 0.020 * y;
        let mut edges = vec![Values::new(); arc.edges.len()];
        for (x, y) in kit {
            edges[rises[0]].insert(key(x, y), vec![line(x, y)]);
            edges[rises[1]].insert(key(x, y), vec![line(x, y) - 0.003]);
        }
        for e in 0..arc.edges.len() {
            if !rises.contains(&e) {
                edges[e].insert(key(0.0186, 0.0186), vec![0.0]);
            }
        }
        assert!(screened(arc, &edges, &kit, rises[1]));

        // between kit points the left-out state rises 6 ps above the written line
        let (x, y) = (0.8482, 0.8482);
        let written = line(x, y);
        for states in [[written, written + 0.006], [written + 0.006, written]] {
            let result = unseen("sg13g2_dfrbp_2/D/CLK/hold_rising", "rise_constraint", (x, y), written, &states).unwrap();
            assert!(!result.passes(), "{result:?}");
            assert!((result.direct_value - (written + 0.006)).abs() < 1e-12);
        }

        // where it stays below, the point holds
        let result = unseen("sg13g2_dfrbp_2/D/CLK/hold_rising", "rise_constraint", (x, y), written, &[written, written - 0.003]).unwrap();
        assert!(result.passes());
    }

    #[test]
    fn largest_in_both_orders() {
        assert_eq!(largest(&[0.01, -0.02]).unwrap(), 0.01);
        assert_eq!(largest(&[-0.02, 0.01]).unwrap(), 0.01);
        assert!(largest(&[]).is_err());
    }

    /// Printed lines of a case file in tests/cases/pulse, as the pool reads them.
    fn pulse_case(name: &str) -> std::collections::BTreeMap<String, f64> {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pulse").join(name);
        crate::ngspice::parse_figures(&std::fs::read_to_string(&path).unwrap()).unwrap()
    }

    #[test]
    fn direct_pairs_just_past_each_limit() {
        eprintln!("a pulse point whose wider run fails, and one whose narrower run passes");
        let pass_fail = pulse_case("direct_ok.txt");
        let wider_fails = pulse_case("direct_wider_fails.txt");
        let narrower_passes = pulse_case("direct_narrower_passes.txt");
        assert_eq!(constraint::parse_direct(&pass_fail).unwrap(), (true, true));
        assert_eq!(constraint::parse_direct(&wider_fails).unwrap(), (false, true));
        assert_eq!(constraint::parse_direct(&narrower_passes).unwrap(), (true, false));
        assert_eq!(judge_pair(&[(true, true), (true, false)]), (true, true));
        assert_eq!(judge_pair(&[(true, false), (false, true)]), (false, true));
        assert!(constraint::parse_direct(&std::collections::BTreeMap::new()).is_err());
    }

    fn flop() -> (CellDescription, ShippedCell) {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests");
        let liberty = std::path::Path::new(&kit_root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let (_, mut shipped) = read_library(&std::fs::read_to_string(liberty).unwrap(), &["sg13g2_dfrbp_2"]).unwrap();
        let cell = load_cells(&root.join("cells"), &["sg13g2_dfrbp_2".into()]).unwrap().remove(0);
        (cell, shipped.remove(0))
    }

    #[test]
    fn recovery_and_removal_tables_are_checked_at_every_point() {
        // the kit's cell stands in for a written one: only its arcs and grids are used
        let (cell, shipped) = flop();
        let tasks = tasks(&cell, &shipped, &shipped).unwrap();
        let names: Vec<String> = tasks.iter().map(|t| format!("{} {}", t.id, t.table.kind)).collect();
        eprintln!("tables to check: {names:?}");
        for timing_type in ["recovery_rising", "removal_rising"] {
            let id = format!("sg13g2_dfrbp_2/RESET_B/CLK/{timing_type}");
            let found: Vec<&Task> = tasks.iter().filter(|t| t.id == id).collect();
            assert_eq!(found.len(), 1, "{id} has one table");
            let task = found[0];
            assert_eq!(task.table.kind, "rise_constraint");
            assert_eq!(task.edges, vec![0]);
            assert_eq!(task.table.index_1.len() * task.table.index_2.len(), 16);
            assert_eq!(task.points.len(), 9);
        }
        assert_eq!(tasks.len(), 6, "setup and hold with two tables each, recovery and removal with one");

        // the recovery release edge needs a reference, removal is a steady check
        let recovery = tasks.iter().find(|t| t.id.ends_with("recovery_rising")).unwrap();
        assert_eq!(recovery.references(&cell).len(), 16 + 9);
        let removal = tasks.iter().find(|t| t.id.ends_with("removal_rising")).unwrap();
        assert!(removal.references(&cell).is_empty());
    }

    #[test]
    fn a_table_without_a_described_edge_fails() {
        let (cell, shipped) = flop();
        let mut written = shipped.clone();
        let arc = written.arcs.iter_mut().find(|a| a.timing_type == "recovery_rising").unwrap();
        arc.tables[0].kind = "fall_constraint".into();
        let error = tasks(&cell, &written, &shipped).err().unwrap();
        assert!(error.to_string().contains("no fall edge"), "{error}");

        let mut unknown = cell.clone();
        unknown.constraints.retain(|c| c.timing_type != "removal_rising");
        let error = tasks(&unknown, &shipped, &shipped).err().unwrap();
        assert!(error.to_string().contains("has no description"), "{error}");
    }
}
