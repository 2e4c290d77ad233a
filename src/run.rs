// codrift run

use crate::cache::Cache;
use crate::cell::{load_cells, CellDescription, DelayArc};
use crate::deck::Templates;
use crate::grid::{key, rows, Grid, Key, Values};
use crate::kit::Kit;
use crate::liberty::{self, Header, ShippedCell, Table};
use crate::measure::{capacitance, constraint, delay, Bench, Conditions};
use crate::ngspice::Environment;
use crate::pool::{Job, Pool, Tally};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::{Duration, Instant};

/// Simulator options of every deck. The current tolerance is 0.1 nA, not the
/// default 1 pA, because at 1 pA the supply branch stopped some runs at a PWL
/// corner with a too small timestep; delays moved by under 0.01 ps.
pub fn deck_options(reltol: f64, method: &str) -> String {
    format!("reltol={reltol} abstol=1e-10 method={method}")
}

/// Refinement stops after this many passes.
pub const REFINE_PASSES: usize = 3;

#[derive(Clone, Debug)]
pub struct RunOptions {
    pub project: PathBuf,
    pub kit: String,
    pub corner: String,
    pub temp: f64,
    pub cells: Vec<String>,
    pub jobs: usize,
    pub name: String,
    pub netlist: Option<PathBuf>,
    pub reltol: f64,
    pub method: String,
    pub refine: bool,
    pub refine_passes: usize,
    pub command_line: String,
}

/// One measured point of a delay arc, with the state that set it.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DelayRecord {
    pub slew: f64,
    pub load: f64,
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub rise_state: String,
    pub fall_state: String,
    pub keys: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ConstraintRecord {
    pub data_slew: f64,
    pub clock_slew: f64,
    pub rise: f64,
    pub fall: f64,
    pub rise_state: String,
    pub fall_state: String,
    pub searches: Vec<SearchRecord>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct SearchRecord {
    pub data: String,
    pub state: String,
    pub key: String,
    #[serde(flatten)]
    pub search: constraint::Search,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcResult {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub kit_index_1: Vec<f64>,
    pub kit_index_2: Vec<f64>,
    pub delays: Vec<DelayRecord>,
    pub constraints: Vec<ConstraintRecord>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PinResult {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
    pub key: String,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub temp: f64,
    pub vdd: f64,
    pub capacitance: Vec<PinResult>,
    pub arcs: Vec<ArcResult>,
}

struct Stage<'a> {
    pool: &'a Pool,
    templates: &'a Templates,
    header: &'a Header,
    kit: &'a Kit,
    options: &'a RunOptions,
    netlist: PathBuf,
    notes: Mutex<Vec<String>>,
}

impl<'a> Stage<'a> {
    fn note(&self, heading: &str, lines: Vec<String>) {
        let mut notes = self.notes.lock().unwrap();
        notes.push(format!("\n## {heading}\n"));
        notes.extend(lines.into_iter().map(|line| format!("- {line}")));
    }

    fn bench(&self, cell: &'a CellDescription, shipped: &ShippedCell) -> Result<Bench<'a>> {
        let conditions = Conditions { temp: self.options.temp, reltol: self.options.reltol, method: &self.options.method };
        Bench::new(self.templates, cell, self.kit, &self.netlist, shipped, self.header, &conditions)
    }
}

fn shipped_grid(shipped: &ShippedCell, pin: &str, related: &str, timing_type: &str, kind: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let arc = shipped
        .arcs
        .iter()
        .find(|a| a.pin == pin && a.related_pin == related && a.timing_type == timing_type)
        .ok_or_else(|| anyhow!("{}: no shipped arc {pin} from {related} ({timing_type})", shipped.name))?;
    let table = arc
        .tables
        .iter()
        .find(|t| t.kind == kind)
        .ok_or_else(|| anyhow!("{}: shipped arc {pin} from {related} has no {kind} table", shipped.name))?;
    Ok((table.index_1.clone(), table.index_2.clone()))
}

fn collect<T>(results: Vec<Result<T>>, failures: &Mutex<Vec<String>>) -> Vec<Option<T>> {
    results
        .into_iter()
        .map(|r| match r {
            Ok(value) => Some(value),
            Err(error) => {
                failures.lock().unwrap().push(format!("{error:#}"));
                None
            }
        })
        .collect()
}

/// Measure every delay arc of one cell, refining each arc's grid.
fn delay_arcs(context: &Stage, bench: &Bench, shipped: &ShippedCell, failures: &Mutex<Vec<String>>) -> Result<Vec<ArcResult>> {
    let cell = bench.cell;
    let mut grids = Vec::new();
    for arc in &cell.delays {
        let (index_1, index_2) = shipped_grid(shipped, &arc.pin, &arc.related_pin, &arc.timing_type, "cell_rise")?;
        grids.push(Grid::new(index_1, index_2)?);
    }
    let kit_grids = grids.clone();
    let mut values: Vec<Values> = vec![Values::new(); cell.delays.len()];
    let mut records: Vec<BTreeMap<Key, DelayRecord>> = vec![BTreeMap::new(); cell.delays.len()];

    // measure a list of points of every arc in one batch
    let measure = |points: &[Vec<(f64, f64)>], values: &mut Vec<Values>, records: &mut Vec<BTreeMap<Key, DelayRecord>>, stage: &str| -> Result<()> {
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (a, arc) in cell.delays.iter().enumerate() {
            for (slew, load) in &points[a] {
                for (s, state) in arc.states.iter().enumerate() {
                    let label = format!("{} {} from {} state {} at ({slew}, {load})", cell.cell, arc.pin, arc.related_pin, state.name);
                    jobs.push(delay::job(bench, arc, state, *slew, *load, &label)?);
                    owners.push((a, *slew, *load, s));
                }
            }
        }
        let done = collect(context.pool.run(stage, jobs), failures);
        let mut by_point: BTreeMap<(usize, Key), Vec<(usize, delay::DelayPoint, String)>> = BTreeMap::new();
        for ((a, slew, load, s), result) in owners.into_iter().zip(done) {
            let Some(done) = result else { continue };
            match delay::point(bench, &done.figures) {
                Ok(point) => by_point.entry((a, key(slew, load))).or_default().push((s, point, done.key)),
                Err(error) => failures.lock().unwrap().push(format!(
                    "{} {} from {} at ({slew}, {load}): {error:#}",
                    cell.cell, cell.delays[a].pin, cell.delays[a].related_pin
                )),
            }
        }
        for (a, arc) in cell.delays.iter().enumerate() {
            for (slew, load) in &points[a] {
                let Some(list) = by_point.get(&(a, key(*slew, *load))) else { continue };
                if list.len() != arc.states.len() {
                    continue;
                }
                let record = slowest(arc, *slew, *load, list);
                values[a].insert(
                    key(*slew, *load),
                    vec![record.cell_rise, record.cell_fall, record.rise_transition, record.fall_transition],
                );
                records[a].insert(key(*slew, *load), record);
            }
        }
        if !failures.lock().unwrap().is_empty() {
            bail!("{}: delay decks failed", cell.cell);
        }
        Ok(())
    };

    // kit points, then refinement passes
    let points: Vec<Vec<(f64, f64)>> = grids.iter().map(|g| g.points()).collect();
    measure(&points, &mut values, &mut records, &format!("{} delay", cell.cell))?;
    if context.options.refine {
        for pass in 1..=context.options.refine_passes {
            let candidates: Vec<_> = grids.iter().map(|g| g.candidates()).collect();
            let points: Vec<Vec<(f64, f64)>> = grids.iter().zip(&candidates).map(|(g, c)| c.points(g)).collect();
            if points.iter().all(|p| p.is_empty()) {
                break;
            }
            measure(&points, &mut values, &mut records, &format!("{} delay refinement {pass}", cell.cell))?;
            let mut fills = Vec::new();
            for (a, grid) in grids.iter_mut().enumerate() {
                let mut notes = Vec::new();
                let (kept_1, kept_2) = grid.judge_noted(&candidates[a], &values[a], &mut notes)?;
                context.note(&format!("{} {} from {} delay pass {pass}", cell.cell, cell.delays[a].pin, cell.delays[a].related_pin), notes);
                grid.insert(&kept_1, &kept_2);
                fills.push(grid.missing(&values[a]));
            }
            if fills.iter().any(|c| !c.is_empty()) {
                measure(&fills, &mut values, &mut records, &format!("{} delay rows {pass}", cell.cell))?;
            }
        }
    }

    // results on the final grids
    let mut results = Vec::new();
    for (a, arc) in cell.delays.iter().enumerate() {
        let grid = &grids[a];
        let list = final_records(grid, &records[a])?;
        results.push(ArcResult {
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: Some(arc.timing_sense.clone()),
            index_1: grid.index_1.clone(),
            index_2: grid.index_2.clone(),
            kit_index_1: kit_grids[a].index_1.clone(),
            kit_index_2: kit_grids[a].index_2.clone(),
            delays: list,
            constraints: Vec::new(),
        });
    }
    Ok(results)
}

/// Records of every point of the final grid, in table order.
fn final_records<T: Clone>(grid: &Grid, records: &BTreeMap<Key, T>) -> Result<Vec<T>> {
    grid.points().into_iter().map(|(x, y)| records.get(&key(x, y)).cloned().ok_or_else(|| anyhow!("no record at ({x}, {y})"))).collect()
}

/// The slowest state sets each edge's delay, and its slew goes with it.
fn slowest(arc: &DelayArc, slew: f64, load: f64, list: &[(usize, delay::DelayPoint, String)]) -> DelayRecord {
    let rise = list.iter().max_by(|a, b| a.1.cell_rise.partial_cmp(&b.1.cell_rise).unwrap()).unwrap();
    let fall = list.iter().max_by(|a, b| a.1.cell_fall.partial_cmp(&b.1.cell_fall).unwrap()).unwrap();
    DelayRecord {
        slew,
        load,
        cell_rise: rise.1.cell_rise,
        rise_transition: rise.1.rise_transition,
        cell_fall: fall.1.cell_fall,
        fall_transition: fall.1.fall_transition,
        rise_state: arc.states[rise.0].name.clone(),
        fall_state: arc.states[fall.0].name.clone(),
        keys: list.iter().map(|(_, _, k)| k.clone()).collect(),
    }
}

/// Half-width of the bracket around a value estimated from measured neighbours (ns).
const BRACKET: f64 = 0.020;

/// Measure every constraint arc of one cell.
fn constraint_arcs(context: &Stage, bench: &Bench, shipped: &ShippedCell, failures: &Mutex<Vec<String>>) -> Result<Vec<ArcResult>> {
    let cell = bench.cell;
    let mut grids = Vec::new();
    for arc in &cell.constraints {
        let (index_1, index_2) = shipped_grid(shipped, &arc.pin, &arc.related_pin, &arc.timing_type, "rise_constraint")?;
        grids.push(Grid::new(index_1, index_2)?);
    }
    let kit_grids = grids.clone();
    let arcs = &cell.constraints;
    let mut values: Vec<Values> = vec![Values::new(); arcs.len()];
    let mut records: Vec<BTreeMap<Key, ConstraintRecord>> = vec![BTreeMap::new(); arcs.len()];

    // one batch: each point with its bracket estimate (rise, fall) or none for the full window
    let measure = |batch: &[Vec<((f64, f64), Option<(f64, f64)>)>],
                   values: &mut Vec<Values>,
                   records: &mut Vec<BTreeMap<Key, ConstraintRecord>>,
                   stage: &str|
     -> Result<()> {
        let mut jobs: Vec<Job> = Vec::new();
        let mut owners = Vec::new();
        for (a, arc) in arcs.iter().enumerate() {
            for ((data_slew, clock_slew), estimate) in &batch[a] {
                for (e, edge) in arc.edges.iter().enumerate() {
                    let start = match estimate {
                        None => constraint::Start::Window,
                        Some((rise, fall)) => {
                            let centre = if edge.data == "rise" { *rise } else { *fall };
                            constraint::Start::Around(centre + BRACKET, centre - BRACKET)
                        }
                    };
                    let label = format!(
                        "{} {} {} data {} state `{}` at ({data_slew}, {clock_slew})",
                        cell.cell, arc.pin, arc.timing_type, edge.data, edge.state
                    );
                    jobs.push(constraint::job(bench, arc, edge, *data_slew, *clock_slew, start, &label)?);
                    owners.push((a, *data_slew, *clock_slew, e, label));
                }
            }
        }
        let done = collect(context.pool.run(stage, jobs), failures);
        let mut by_point: BTreeMap<(usize, Key), Vec<SearchRecord>> = BTreeMap::new();
        for ((a, data_slew, clock_slew, e, label), result) in owners.into_iter().zip(done) {
            let Some(done) = result else { continue };
            match constraint::parse(&done.figures) {
                Ok(search) => {
                    let edge = &arcs[a].edges[e];
                    by_point.entry((a, key(data_slew, clock_slew))).or_default().push(SearchRecord {
                        data: edge.data.clone(),
                        state: edge.state.clone(),
                        key: done.key,
                        search,
                    })
                }
                Err(error) => failures.lock().unwrap().push(format!("{label}: {error:#}")),
            }
        }
        for (a, arc) in arcs.iter().enumerate() {
            for ((data_slew, clock_slew), _) in &batch[a] {
                let Some(list) = by_point.get(&(a, key(*data_slew, *clock_slew))) else { continue };
                if list.len() != arc.edges.len() {
                    continue;
                }
                let record = larger(*data_slew, *clock_slew, list);
                values[a].insert(key(*data_slew, *clock_slew), vec![record.rise, record.fall]);
                records[a].insert(key(*data_slew, *clock_slew), record);
            }
        }
        if !failures.lock().unwrap().is_empty() {
            bail!("{}: constraint decks failed", cell.cell);
        }
        Ok(())
    };

    // kit points in anti-diagonal waves, each point bracketed from a measured neighbour
    let waves = grids.iter().map(|g| g.index_1.len() + g.index_2.len() - 1).max().unwrap_or(0);
    for wave in 0..waves {
        let mut batch = Vec::new();
        for (a, grid) in grids.iter().enumerate() {
            let mut list = Vec::new();
            for (i, x) in grid.index_1.iter().enumerate() {
                for (j, y) in grid.index_2.iter().enumerate() {
                    if i + j != wave {
                        continue;
                    }
                    let estimate = if wave == 0 { None } else { Some(estimate(&values[a], grid, i, j)?) };
                    list.push(((*x, *y), estimate));
                }
            }
            batch.push(list);
        }
        measure(&batch, &mut values, &mut records, &format!("{} constraints wave {}", cell.cell, wave + 1))?;
    }

    // refinement, midpoints bracketed from the mean of their two ends
    if context.options.refine {
        for pass in 1..=context.options.refine_passes {
            let candidates: Vec<_> = grids.iter().map(|g| g.candidates()).collect();
            let mut batch = Vec::new();
            for (a, grid) in grids.iter().enumerate() {
                let mut list = Vec::new();
                for (x, y) in candidates[a].points(grid) {
                    list.push(((x, y), Some(fill_estimate(&values[a], grid, x, y))));
                }
                batch.push(list);
            }
            if batch.iter().all(|l| l.is_empty()) {
                break;
            }
            measure(&batch, &mut values, &mut records, &format!("{} constraint refinement {pass}", cell.cell))?;
            for (a, grid) in grids.iter_mut().enumerate() {
                let mut notes = Vec::new();
                let (kept_1, kept_2) = grid.judge_noted(&candidates[a], &values[a], &mut notes)?;
                context.note(&format!("{} {} {} constraint pass {pass}", cell.cell, arcs[a].pin, arcs[a].timing_type), notes);
                grid.insert(&kept_1, &kept_2);
            }

            // fill the kept rows, first where a neighbour pair gives an estimate
            for round in 1..=2 {
                let mut batch = Vec::new();
                for (a, grid) in grids.iter().enumerate() {
                    let list = grid
                        .missing(&values[a])
                        .into_iter()
                        .filter(|(x, y)| round == 2 || pair_estimate(&values[a], grid, *x, *y).is_some())
                        .map(|(x, y)| ((x, y), Some(fill_estimate(&values[a], grid, x, y))))
                        .collect::<Vec<_>>();
                    batch.push(list);
                }
                if batch.iter().all(|l| l.is_empty()) {
                    break;
                }
                measure(&batch, &mut values, &mut records, &format!("{} constraint rows {pass}.{round}", cell.cell))?;
            }
        }
    }

    let mut results = Vec::new();
    for (a, arc) in arcs.iter().enumerate() {
        let grid = &grids[a];
        let list = final_records(grid, &records[a])?;
        results.push(ArcResult {
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: None,
            index_1: grid.index_1.clone(),
            index_2: grid.index_2.clone(),
            kit_index_1: kit_grids[a].index_1.clone(),
            kit_index_2: kit_grids[a].index_2.clone(),
            delays: Vec::new(),
            constraints: list,
        });
    }
    Ok(results)
}

/// A kit point's value from measured neighbours: the plane through three of them
/// inside the table, a straight line along an edge, or the one neighbour there is.
fn estimate(values: &Values, grid: &Grid, i: usize, j: usize) -> Result<(f64, f64)> {
    let at = |i: usize, j: usize| -> Result<&Vec<f64>> {
        values.get(&key(grid.index_1[i], grid.index_2[j])).ok_or_else(|| anyhow!("neighbour ({i}, {j}) is not measured"))
    };
    let line = |near: &Vec<f64>, far: &Vec<f64>, ratio: f64| (near[0] + (near[0] - far[0]) * ratio, near[1] + (near[1] - far[1]) * ratio);
    if i > 0 && j > 0 {
        let (a, b, c) = (at(i - 1, j)?, at(i, j - 1)?, at(i - 1, j - 1)?);
        return Ok((a[0] + b[0] - c[0], a[1] + b[1] - c[1]));
    }
    let (axis, k) = if i > 0 { (&grid.index_1, i) } else { (&grid.index_2, j) };
    let point = |k: usize| if i > 0 { at(k, j) } else { at(i, k) };
    if k >= 2 {
        let ratio = (axis[k] - axis[k - 1]) / (axis[k - 1] - axis[k - 2]);
        return Ok(line(point(k - 1)?, point(k - 2)?, ratio));
    }
    let v = point(k - 1)?;
    Ok((v[0], v[1]))
}

/// The neighbours of `m` on an axis, which need not contain it yet.
fn around(axis: &[f64], m: f64) -> (f64, f64) {
    let below = axis.iter().copied().filter(|v| *v < m).fold(f64::MIN, f64::max);
    let above = axis.iter().copied().filter(|v| *v > m).fold(f64::MAX, f64::min);
    (below, above)
}

fn pair_estimate(values: &Values, grid: &Grid, x: f64, y: f64) -> Option<(f64, f64)> {
    let pair = |a: Key, b: Key| match (values.get(&a), values.get(&b)) {
        (Some(va), Some(vb)) => Some((0.5 * (va[0] + vb[0]), 0.5 * (va[1] + vb[1]))),
        _ => None,
    };
    let (lo_1, hi_1) = around(&grid.index_1, x);
    let (lo_2, hi_2) = around(&grid.index_2, y);
    pair(key(lo_1, y), key(hi_1, y)).or_else(|| pair(key(x, lo_2), key(x, hi_2)))
}

/// Bracket centre for a point between measured ones: the mean of its two
/// neighbours along either axis, else the nearest measured point.
fn fill_estimate(values: &Values, grid: &Grid, x: f64, y: f64) -> (f64, f64) {
    if let Some(found) = pair_estimate(values, grid, x, y) {
        return found;
    }
    let target = key(x, y);
    let nearest = values
        .iter()
        .min_by_key(|(k, _)| (k.0 - target.0).abs() + (k.1 - target.1).abs())
        .map(|(_, v)| (v[0], v[1]));
    nearest.unwrap_or((0.0, 0.0))
}

/// Where several states constrain one edge, the larger value is written.
fn larger(data_slew: f64, clock_slew: f64, list: &[SearchRecord]) -> ConstraintRecord {
    let pick = |data: &str| {
        list.iter()
            .filter(|r| r.data == data)
            .max_by(|a, b| a.search.value.partial_cmp(&b.search.value).unwrap())
            .unwrap()
    };
    let (rise, fall) = (pick("rise"), pick("fall"));
    ConstraintRecord {
        data_slew,
        clock_slew,
        rise: rise.search.value,
        fall: fall.search.value,
        rise_state: rise.state.clone(),
        fall_state: fall.state.clone(),
        searches: list.to_vec(),
    }
}

fn capacitances(context: &Stage, bench: &Bench, failures: &Mutex<Vec<String>>) -> Result<Vec<PinResult>> {
    let cell = bench.cell;
    let pins: Vec<_> = cell.inputs().collect();
    let mut jobs = Vec::new();
    for pin in &pins {
        jobs.push(capacitance::job(bench, pin, &format!("{} capacitance {}", cell.cell, pin.name))?);
    }
    let done = collect(context.pool.run(&format!("{} capacitance", cell.cell), jobs), failures);
    let mut results = Vec::new();
    for (pin, done) in pins.iter().zip(done) {
        let Some(done) = done else { continue };
        match capacitance::capacitance(bench.vdd, &done.figures) {
            Ok(c) => results.push(PinResult { pin: pin.name.clone(), rise: c.rise, fall: c.fall, key: done.key }),
            Err(error) => failures.lock().unwrap().push(format!("{} pin {}: {error:#}", cell.cell, pin.name)),
        }
    }
    if !failures.lock().unwrap().is_empty() {
        bail!("{}: capacitance decks failed", cell.cell);
    }
    Ok(results)
}

/// Liberty tables of one arc result.
pub fn arc_tables(arc: &ArcResult, templates: &mut Vec<liberty::Template>, header: &Header) -> Result<Vec<Table>> {
    let is_delay = !arc.delays.is_empty();
    let (variable_1, variable_2, base) = if is_delay {
        ("input_net_transition", "total_output_net_capacitance", "delay")
    } else {
        ("constrained_pin_transition", "related_pin_transition", "constraint")
    };

    // reuse a header template whose grid matches, else add one for the refined grid
    let template = match header
        .templates
        .iter()
        .chain(templates.iter())
        .find(|t| t.variable_1 == variable_1 && t.variable_2.as_deref() == Some(variable_2) && t.index_1 == arc.index_1 && t.index_2 == arc.index_2)
    {
        Some(t) => t.name.clone(),
        None => {
            let name = format!("codrift_{base}_{}x{}_{}", arc.index_1.len(), arc.index_2.len(), templates.len() + 1);
            templates.push(liberty::Template {
                group: "lu_table_template".into(),
                name: name.clone(),
                variable_1: variable_1.into(),
                variable_2: Some(variable_2.into()),
                index_1: arc.index_1.clone(),
                index_2: arc.index_2.clone(),
            });
            name
        }
    };
    let grid = Grid::new(arc.index_1.clone(), arc.index_2.clone())?;
    let mut values = Values::new();
    let kinds: Vec<&str> = if is_delay {
        for r in &arc.delays {
            values.insert(key(r.slew, r.load), vec![r.cell_rise, r.rise_transition, r.cell_fall, r.fall_transition]);
        }
        vec!["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    } else {
        for r in &arc.constraints {
            values.insert(key(r.data_slew, r.clock_slew), vec![r.rise, r.fall]);
        }
        vec!["rise_constraint", "fall_constraint"]
    };
    let mut tables = Vec::new();
    for (position, kind) in kinds.iter().enumerate() {
        tables.push(Table {
            kind: kind.to_string(),
            template: template.clone(),
            index_1: arc.index_1.clone(),
            index_2: arc.index_2.clone(),
            values: rows(&grid, &values, position)?,
        });
    }
    Ok(tables)
}

/// The Liberty library of one cell and corner.
pub fn build_library(result: &CellResult, cell: &CellDescription, header: &Header, area: f64, comment: &str, leave_out: &[String]) -> Result<liberty::Library> {
    let name = format!("{}__{}", result.cell, result.corner);
    let mut templates = Vec::new();
    let mut pins = Vec::new();
    for description in &cell.pins {
        let mut pin = liberty::Pin {
            name: description.name.clone(),
            direction: description.direction.clone(),
            function: description.function.clone(),
            state_function: description.state_function.clone(),
            attributes: description.attributes.clone(),
            ..Default::default()
        };
        if description.direction != "internal" {
            pin.related_power_pin = Some("VDD".into());
            pin.related_ground_pin = Some("VSS".into());
        }
        if description.direction == "input" {
            let c = result
                .capacitance
                .iter()
                .find(|c| c.pin == description.name)
                .ok_or_else(|| anyhow!("{}: no capacitance for {}", cell.cell, description.name))?;
            pin.capacitance = Some(0.5 * (c.rise + c.fall));
            pin.rise_capacitance = Some(c.rise);
            pin.fall_capacitance = Some(c.fall);
        }
        for arc in result.arcs.iter().filter(|a| a.pin == description.name) {
            let id = arc_id(&result.cell, arc);
            if leave_out.contains(&id) {
                continue;
            }
            let tables = arc_tables(arc, &mut templates, header)?;
            if description.direction == "input" {
                pin.max_transition = Some(*arc.index_1.last().unwrap());
            } else {
                pin.max_capacitance = Some(*arc.index_2.last().unwrap());
                pin.min_capacitance = Some(arc.index_2[0]);
                pin.max_transition = None;
            }
            let described_delay = cell.delays.iter().find(|d| d.pin == arc.pin && d.related_pin == arc.related_pin && d.timing_type == arc.timing_type);
            pin.timings.push(liberty::Timing {
                related_pin: arc.related_pin.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: arc.timing_sense.clone(),
                when: described_delay.and_then(|d| d.when.clone()),
                sdf_cond: described_delay.and_then(|d| d.sdf_cond.clone()),
                tables,
            });
        }
        pins.push(pin);
    }
    let mut header = header.clone();
    header.templates.extend(templates);
    Ok(liberty::Library {
        name: name.clone(),
        comment: comment.to_string(),
        header,
        voltage: result.vdd,
        temperature: result.temp,
        cells: vec![liberty::Cell {
            name: cell.cell.clone(),
            area,
            attributes: cell.attributes.clone(),
            pg_pins: vec![
                liberty::PgPin { name: "VDD".into(), pg_type: "primary_power".into(), voltage_name: "VDD".into() },
                liberty::PgPin { name: "VSS".into(), pg_type: "primary_ground".into(), voltage_name: "VSS".into() },
            ],
            pins,
            groups: cell
                .groups
                .iter()
                .map(|g| liberty::Group { kind: g.kind.clone(), args: g.args.clone(), attributes: g.attributes.clone() })
                .collect(),
        }],
    })
}

/// The name an arc goes by in signoff/pending: CELL/PIN/RELATED/TIMING_TYPE.
pub fn arc_id(cell: &str, arc: &ArcResult) -> String {
    format!("{cell}/{}/{}/{}", arc.pin, arc.related_pin, arc.timing_type)
}

/// Arcs that signoff/pending lists as left out of the written library
/// (rows whose key is `arc:CELL/PIN/RELATED/TIMING_TYPE`).
pub fn left_out(project: &Path) -> Result<Vec<String>> {
    let path = project.join("signoff/pending");
    if !path.exists() {
        return Ok(Vec::new());
    }
    let text = std::fs::read_to_string(&path)?;
    Ok(text
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| key.strip_prefix("arc:"))
        .map(|s| s.to_string())
        .collect())
}

#[derive(Serialize)]
struct Manifest<'a> {
    command: &'a str,
    codrift: &'a str,
    ngspice: &'a str,
    kit: &'a str,
    kit_version: String,
    corner: &'a str,
    temperature: f64,
    vdd: f64,
    netlist: String,
    reltol: f64,
    method: &'a str,
    model_files: &'a BTreeMap<String, String>,
    cells: &'a [String],
}

pub struct Summary {
    pub tally: Tally,
    pub wall_seconds: f64,
    pub folder: PathBuf,
}

pub fn run(options: &RunOptions) -> Result<Summary> {
    let started = Instant::now();
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let kit = Kit::load(&options.project.join("kits"), &options.kit, &options.corner, pdk_root.as_deref())?;
    let cells = load_cells(&options.project.join("cells"), &options.cells)?;
    let names: Vec<&str> = cells.iter().map(|c| c.cell.as_str()).collect();
    let (header, shipped) = kit.shipped(&names)?;
    for (cell, kit_cell) in cells.iter().zip(&shipped) {
        cell.check_against(kit_cell)?;
    }
    let netlist = options.netlist.clone().unwrap_or_else(|| kit.netlist.clone());
    if !netlist.is_file() {
        bail!("netlist {} is missing", netlist.display());
    }
    let templates = Templates::load(&options.project.join("decks"))?;

    let ngspice = crate::kit::ngspice_version()?;
    let models = kit.model_closure(&kit.corner.section)?;
    let environment = Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(900))?;

    // run folder
    let folder = options.project.join("runs").join(&options.name);
    for sub in ["results", "liberty", "work"] {
        std::fs::create_dir_all(folder.join(sub)).with_context(|| format!("run folder {}", folder.display()))?;
    }
    let pool = Pool {
        environment,
        cache: Cache::open(&options.project)?,
        models: models.clone(),
        ngspice: ngspice.clone(),
        workers: options.jobs.max(1),
        work: folder.join("work"),
        tally: Mutex::new(Tally::default()),
        slots: crate::pool::Slots::new(options.jobs),
    };
    let manifest = Manifest {
        command: &options.command_line,
        codrift: env!("CARGO_PKG_VERSION"),
        ngspice: &ngspice,
        kit: &kit.name,
        kit_version: std::fs::read_to_string(kit.pdk_root.join(&kit.pdk_env).join("versions.txt")).unwrap_or_default(),
        corner: &options.corner,
        temperature: options.temp,
        vdd: kit.corner.vdd,
        netlist: netlist.display().to_string(),
        reltol: options.reltol,
        method: &options.method,
        model_files: &models,
        cells: &options.cells,
    };
    std::fs::write(folder.join("manifest.json"), serde_json::to_string_pretty(&manifest)?)?;

    let context = Stage { pool: &pool, templates: &templates, header: &header, kit: &kit, options, netlist, notes: Mutex::new(Vec::new()) };
    let failures = Mutex::new(Vec::new());
    let leave_out = left_out(&options.project)?;
    // every cell at once, and within a cell its delays, constraints and
    // capacitances at once, all sharing the pool's worker slots
    let outcomes: Vec<Result<CellResult>> = std::thread::scope(|scope| {
        let handles: Vec<_> = cells
            .iter()
            .zip(&shipped)
            .map(|(cell, kit_cell)| {
                let context = &context;
                let failures = &failures;
                let kit = &kit;
                scope.spawn(move || -> Result<CellResult> {
                    let bench = context.bench(cell, kit_cell)?;
                    let (capacitance, delays, constraints) = std::thread::scope(|inner| {
                        let c = inner.spawn(|| capacitances(context, &bench, failures));
                        let d = inner.spawn(|| delay_arcs(context, &bench, kit_cell, failures));
                        let k = inner.spawn(|| constraint_arcs(context, &bench, kit_cell, failures));
                        (c.join().unwrap(), d.join().unwrap(), k.join().unwrap())
                    });
                    let mut arcs = delays?;
                    arcs.extend(constraints?);
                    Ok(CellResult {
                        cell: cell.cell.clone(),
                        corner: options.corner.clone(),
                        temp: options.temp,
                        vdd: kit.corner.vdd,
                        capacitance: capacitance?,
                        arcs,
                    })
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });
    let mut results = Vec::new();
    for outcome in outcomes {
        match outcome {
            Ok(result) => results.push(result),
            Err(error) => {
                let list = failures.lock().unwrap().clone();
                bail!("{error:#}\n{}", list.join("\n"));
            }
        }
    }

    let mut written = Vec::new();
    for ((cell, kit_cell), result) in cells.iter().zip(&shipped).zip(results) {
        std::fs::write(folder.join("results").join(format!("{}.json", cell.cell)), serde_json::to_string_pretty(&result)?)?;

        // Liberty
        let comment = format!("Generated by codrift {} with: {}", env!("CARGO_PKG_VERSION"), options.command_line);
        let library = build_library(&result, cell, &header, kit.area(&cell.cell)?, &comment, &leave_out)?;
        let text = liberty::write::format_library(&library)?;
        let path = folder.join("liberty").join(format!("{}__{}.lib", cell.cell, options.corner));
        std::fs::write(&path, text)?;
        written.push((result, kit_cell.clone()));
        eprintln!("{}: wrote {}", cell.cell, path.display());
    }
    let notes = context.notes.lock().unwrap().join("\n");
    std::fs::write(folder.join("refinement.md"), format!("# Grid refinement of run {}\n\nEach midpoint is kept where straight-line interpolation misses it by more than 2.5 percent or 1 ps, whichever is larger.\n{notes}\n", options.name))?;
    let tally = pool.tally.lock().unwrap().clone();
    let wall_seconds = started.elapsed().as_secs_f64();
    crate::report::write(&folder, options, &written, &tally, wall_seconds, &leave_out)?;
    Ok(Summary { tally, wall_seconds, folder })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::constraint::Search;

    fn search(data: &str, state: &str, value: f64) -> SearchRecord {
        SearchRecord {
            data: data.into(),
            state: state.into(),
            key: String::new(),
            search: Search { value, bracket_pass: value, bracket_fail: value - 1e-4, probes: 8, widened: 0, ref_delay: None },
        }
    }

    #[test]
    fn larger_state_sets_each_edge_in_both_orders() {
        let list = [search("rise", "SCE=0", 0.050), search("rise", "SCE=1", 0.081), search("fall", "SCE=0", -0.010), search("fall", "SCE=1", -0.020)];
        let record = larger(0.1, 0.2, &list);
        assert_eq!((record.rise, record.rise_state.as_str()), (0.081, "SCE=1"));
        assert_eq!((record.fall, record.fall_state.as_str()), (-0.010, "SCE=0"));
        let reversed: Vec<SearchRecord> = list.iter().rev().cloned().collect();
        let record = larger(0.1, 0.2, &reversed);
        assert_eq!((record.rise, record.fall), (0.081, -0.010));
    }

    #[test]
    fn slowest_state_sets_each_edge_in_both_orders() {
        let arc: DelayArc = toml::from_str(
            "pin = \"Q\"\nrelated_pin = \"RESET_B\"\ntiming_type = \"clear\"\ntiming_sense = \"positive_unate\"\n[[state]]\nname = \"CLK=0\"\ninit = \"CLK=0\"\nevents = []\n[[state]]\nname = \"CLK=1\"\ninit = \"CLK=1\"\nevents = []\n",
        )
        .unwrap();
        let point = |rise: f64, fall: f64| delay::DelayPoint { cell_rise: rise, cell_fall: fall, rise_transition: rise / 2.0, fall_transition: fall / 2.0 };
        let list = vec![(0, point(0.3544, 0.20), "a".to_string()), (1, point(0.3258, 0.25), "b".to_string())];
        let record = slowest(&arc, 0.0966, 0.0234, &list);
        assert_eq!((record.cell_rise, record.rise_state.as_str()), (0.3544, "CLK=0"));
        assert_eq!((record.cell_fall, record.fall_state.as_str()), (0.25, "CLK=1"));
        assert_eq!(record.rise_transition, 0.3544 / 2.0);
        let reversed: Vec<_> = list.into_iter().rev().collect();
        let record = slowest(&arc, 0.0966, 0.0234, &reversed);
        assert_eq!((record.cell_rise, record.rise_state.as_str()), (0.3544, "CLK=0"));
    }

    #[test]
    fn estimates_follow_the_plane_and_the_edges() {
        let grid = Grid::new(vec![0.0, 1.0, 3.0], vec![0.0, 2.0]).unwrap();
        let plane = |x: f64, y: f64| 0.01 + 0.02 * x + 0.005 * y;
        let mut values = Values::new();
        for (x, y) in [(0.0, 0.0), (1.0, 0.0), (0.0, 2.0)] {
            values.insert(key(x, y), vec![plane(x, y), -plane(x, y)]);
        }
        let (rise, fall) = estimate(&values, &grid, 1, 1).unwrap();
        assert!((rise - plane(1.0, 2.0)).abs() < 1e-12 && (fall + plane(1.0, 2.0)).abs() < 1e-12);
        let (rise, _) = estimate(&values, &grid, 2, 0).unwrap();
        assert!((rise - plane(3.0, 0.0)).abs() < 1e-12);
        assert!(estimate(&values, &grid, 2, 1).is_err());
    }
}
