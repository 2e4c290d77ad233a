// codrift run

use crate::cell::{load_cells, CellDescription};
use crate::deck::{Templates, STEP};
use crate::grid::Grid;
use crate::kit::Kit;
use crate::liberty::{self, ShippedCell};
use crate::measure::{capacitance, constraint, delay, pulse, Bench, Conditions, Session};
use crate::ngspice::Environment;
use crate::manifest::Manifest;
use crate::pool::{Pool, Tally};
use crate::results::{left_out, ArcResult, CellResult, ConstraintRecord};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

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
    /// an earlier run folder, or a folder of stamped samples, whose grids are
    /// taken, without refinement
    pub grid_from: Option<PathBuf>,
    pub command_line: String,
}

pub fn shipped_grid(shipped: &ShippedCell, pin: &str, related: &str, timing_type: &str, when: Option<&String>, kind: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let arc = shipped
        .arcs
        .iter()
        .find(|a| a.pin == pin && a.related_pin == related && a.timing_type == timing_type && a.when.as_ref() == when)
        .ok_or_else(|| anyhow!("{}: no shipped arc {pin} from {related} ({timing_type})", shipped.name))?;
    let table = arc
        .tables
        .iter()
        .find(|t| t.kind == kind)
        .ok_or_else(|| anyhow!("{}: shipped arc {pin} from {related} has no {kind} table", shipped.name))?;
    Ok((table.index_1.clone(), table.index_2.clone()))
}

/// Grids of one cell's delay and constraint arcs: the kit's, or an earlier run's
/// with the kit's points on them.
fn grids(cell: &CellDescription, shipped: &ShippedCell, earlier: Option<&CellResult>) -> Result<(Vec<Grid>, Vec<Grid>)> {
    let one = |pin: &str, related: &str, timing_type: &str, when: Option<&String>, kind: &str| -> Result<Grid> {
        let (kit_1, kit_2) = shipped_grid(shipped, pin, related, timing_type, when, kind)?;
        match earlier {
            None => Grid::new(kit_1, kit_2),
            Some(result) => {
                let arc = result
                    .arcs
                    .iter()
                    .find(|a| a.pin == pin && a.related_pin == related && a.timing_type == timing_type && a.when.as_ref() == when)
                    .ok_or_else(|| anyhow!("{}: the earlier run has no arc {pin} from {related} ({timing_type})", cell.cell))?;
                Grid::with_kit(arc.index_1.clone(), arc.index_2.clone(), kit_1, kit_2)
                    .with_context(|| format!("{}: earlier grid of {pin} from {related} ({timing_type})", cell.cell))
            }
        }
    };
    let delays = cell
        .delays
        .iter()
        .map(|a| one(&a.pin, &a.related_pin, &a.timing_type, a.when.as_ref(), &format!("cell_{}", crate::cell::output_edges(&a.timing_type)[0])))
        .collect::<Result<_>>()?;
    let constraints = cell
        .constraints
        .iter()
        .map(|a| one(&a.pin, &a.related_pin, &a.timing_type, None, &format!("{}_constraint", crate::measure::constraint::senses(a)[0])))
        .collect::<Result<_>>()?;
    Ok((delays, constraints))
}

/// An earlier result of one cell: a run folder's results/CELL.json, or else
/// the stamped sample CELL__CORNER.lib in the folder.
pub fn earlier_result(folder: &Path, cell: &str, corner: &str) -> Result<CellResult> {
    let results = folder.join("results").join(format!("{cell}.json"));
    let sample = folder.join(format!("{cell}__{corner}.lib"));
    if results.is_file() {
        return CellResult::load(&results);
    }
    if !sample.is_file() {
        bail!("{} holds neither {} nor {}", folder.display(), results.display(), sample.display());
    }
    let text = std::fs::read_to_string(&sample).with_context(|| format!("sample {}", sample.display()))?;
    from_liberty(&text, cell, corner).with_context(|| format!("sample {}", sample.display()))
}

/// A cell's grids and written constraint and pulse-width values as a Liberty
/// file states them, without searches or delays.
pub fn from_liberty(text: &str, cell: &str, corner: &str) -> Result<CellResult> {
    let (header, mut cells) = liberty::read::read_library(text, &[cell])?;
    let written = cells.pop().ok_or_else(|| anyhow!("no cell {cell}"))?;
    let mut arcs = Vec::new();
    for arc in &written.arcs {
        let first = arc.tables.first().ok_or_else(|| anyhow!("{cell}: {} from {} ({}) has no table", arc.pin, arc.related_pin, arc.timing_type))?;
        let pulse = arc.timing_type == crate::cell::MIN_PULSE_WIDTH;
        if pulse && !first.index_2.is_empty() {
            bail!("{cell}: the {} pulse-width table has two axes", arc.pin);
        }
        let mut constraints = Vec::new();
        if pulse {
            for (i, &slew) in first.index_1.iter().enumerate() {
                let value = |kind: &str| -> Result<Option<f64>> {
                    match arc.tables.iter().find(|t| t.kind == kind) {
                        None => Ok(None),
                        Some(t) if t.index_1 != first.index_1 => bail!("{cell}: the {kind} pulse-width table of {} has another grid", arc.pin),
                        Some(t) => t.values.get(i).and_then(|row| row.first()).copied().map(Some).ok_or_else(|| anyhow!("{cell}: {kind} pulse width of {} is short", arc.pin)),
                    }
                };
                constraints.push(ConstraintRecord {
                    data_slew: slew,
                    clock_slew: slew,
                    rise: value("rise_constraint")?,
                    fall: value("fall_constraint")?,
                    rise_state: None,
                    fall_state: None,
                    searches: Vec::new(),
                    screened: Vec::new(),
                });
            }
        } else if first.kind.ends_with("_constraint") {
            let value = |kind: &str, i: usize, j: usize| -> Result<Option<f64>> {
                match arc.tables.iter().find(|t| t.kind == kind) {
                    None => Ok(None),
                    Some(t) if t.index_1 != first.index_1 || t.index_2 != first.index_2 => {
                        bail!("{cell}: the {kind} table of {} from {} ({}) has another grid", arc.pin, arc.related_pin, arc.timing_type)
                    }
                    Some(t) => t.values.get(i).and_then(|row| row.get(j)).copied().map(Some).ok_or_else(|| anyhow!("{cell}: {kind} of {} is short", arc.pin)),
                }
            };
            for (i, &data_slew) in first.index_1.iter().enumerate() {
                for (j, &clock_slew) in first.index_2.iter().enumerate() {
                    constraints.push(ConstraintRecord {
                        data_slew,
                        clock_slew,
                        rise: value("rise_constraint", i, j)?,
                        fall: value("fall_constraint", i, j)?,
                        rise_state: None,
                        fall_state: None,
                        searches: Vec::new(),
                        screened: Vec::new(),
                    });
                }
            }
        }
        arcs.push(ArcResult {
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            timing_sense: arc.timing_sense.clone(),
            when: arc.when.clone(),
            index_1: first.index_1.clone(),
            index_2: first.index_2.clone(),
            kit_index_1: Vec::new(),
            kit_index_2: Vec::new(),
            delays: Vec::new(),
            constraints,
        });
    }
    Ok(CellResult { cell: cell.to_string(), corner: corner.to_string(), temp: header.nom_temperature, vdd: header.nom_voltage, capacitance: Vec::new(), arcs })
}

pub struct Summary {
    pub tally: Tally,
    pub wall_seconds: f64,
    pub folder: PathBuf,
    /// arcs left out because a table falls as the load grows, and not listed in
    /// signoff/pending, each with its largest drop
    pub unlisted: Vec<String>,
}

/// An arc left out because one of its tables falls as the load grows.
#[derive(Clone, Debug, PartialEq)]
pub struct LoadMiss {
    pub arc: String,
    pub fall: crate::shape::Fall,
}

impl LoadMiss {
    pub fn describe(&self) -> String {
        format!(
            "{} {} falls by {:.3} ps from {} to {} pF at {} ns",
            self.arc,
            self.fall.table,
            self.fall.drop * 1e3,
            self.fall.from,
            self.fall.to,
            self.fall.at
        )
    }
}

/// Characterise one cell: capacitances, delays and constraints side by side.
fn characterise(session: &Session, bench: &Bench, shipped: &ShippedCell, earlier: Option<&CellResult>, corner: &str, temp: f64) -> Result<CellResult> {
    let cell = bench.cell;
    let (delay_grids, constraint_grids) = grids(cell, shipped, earlier)?;
    let earlier_arcs = earlier.map(|r| r.arcs.as_slice());
    let (capacitance, delays, constraints, pulses) = std::thread::scope(|inner| {
        let c = inner.spawn(|| capacitance::measure_pins(session, bench));
        let d = inner.spawn(|| delay::measure_arcs(session, bench, delay_grids));
        let k = inner.spawn(|| constraint::measure_arcs(session, bench, constraint_grids, earlier_arcs));
        let p = inner.spawn(|| pulse::measure_arcs(session, bench, shipped, earlier_arcs));
        (c.join().unwrap(), d.join().unwrap(), k.join().unwrap(), p.join().unwrap())
    });
    let mut arcs = delays?;
    arcs.extend(constraints?);
    arcs.extend(pulses?);
    Ok(CellResult { cell: cell.cell.clone(), corner: corner.to_string(), temp, vdd: bench.vdd, capacitance: capacitance?, arcs })
}

/// The kit at one corner, the described cells, and the shipped header and cells
/// that each description is held against.
pub fn load_setup(project: &Path, kit: &str, corner: &str, cells: &[String]) -> Result<(Kit, Vec<CellDescription>, liberty::Header, Vec<ShippedCell>)> {
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let kit = Kit::load(&project.join("kits"), kit, corner, pdk_root.as_deref())?;
    let cells = load_cells(&project.join("cells"), cells)?;
    let names: Vec<&str> = cells.iter().map(|c| c.cell.as_str()).collect();
    let (header, shipped) = kit.shipped(&names)?;
    for (cell, kit_cell) in cells.iter().zip(&shipped) {
        cell.check_against(kit_cell)?;
    }
    Ok((kit, cells, header, shipped))
}

pub fn run(options: &RunOptions) -> Result<Summary> {
    let started = Instant::now();
    let (kit, cells, header, shipped) = load_setup(&options.project, &options.kit, &options.corner, &options.cells)?;
    let netlist = options.netlist.clone().unwrap_or_else(|| kit.netlist.clone());
    if !netlist.is_file() {
        bail!("netlist {} is missing", netlist.display());
    }
    let templates = Templates::load(&options.project.join("decks"))?;

    // earlier results whose grids this run takes
    let earlier: Vec<Option<CellResult>> = match &options.grid_from {
        None => cells.iter().map(|_| None).collect(),
        Some(folder) => cells
            .iter()
            .map(|cell| earlier_result(folder, &cell.cell, &options.corner).map(Some))
            .collect::<Result<_>>()
            .with_context(|| format!("--grid-from {}", folder.display()))?,
    };

    let ngspice = crate::kit::ngspice_version()?;
    let models = kit.model_closure(&kit.corner.section)?;
    let environment = Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(900))?;

    // write into NAME.incomplete until every file is in place
    let run_folder = crate::manifest::start(&options.project, &options.name, &["results", "liberty", "work"])?;
    let (folder, building) = (run_folder.folder.clone(), run_folder.building.clone());
    let pool = Pool::new(environment, &options.project, models.clone(), ngspice.clone(), options.jobs, building.join("work"))?;
    let mut manifest = Manifest {
        command: options.command_line.clone(),
        codrift: env!("CARGO_PKG_VERSION").to_string(),
        ngspice: ngspice.clone(),
        kit: kit.name.clone(),
        kit_version: std::fs::read_to_string(kit.pdk_root.join(&kit.pdk_env).join("versions.txt")).unwrap_or_default(),
        corner: options.corner.clone(),
        temperature: options.temp,
        vdd: kit.corner.vdd,
        netlist: netlist.display().to_string(),
        reltol: options.reltol,
        method: options.method.clone(),
        grid_from: options.grid_from.as_ref().map(|f| f.display().to_string()),
        model_files: models.clone(),
        cells: options.cells.clone(),
        complete: false,
        files: BTreeMap::new(),
    };
    std::fs::write(building.join("manifest.json"), serde_json::to_string_pretty(&manifest)?)?;
    pool.progress.line(&format!(
        "codrift: {} at {} and {} °C into {}, {} ngspice processes at once",
        options.cells.join(", "),
        options.corner,
        options.temp,
        building.display(),
        pool.workers
    ));

    // every cell at once, sharing the pool's worker slots
    let refine_passes = if options.refine && options.grid_from.is_none() { options.refine_passes } else { 0 };
    let session = Session::new(&pool, refine_passes);
    let conditions = Conditions { temp: options.temp, reltol: options.reltol, method: &options.method, step: STEP };
    let outcomes: Vec<Result<CellResult>> = std::thread::scope(|scope| {
        let handles: Vec<_> = cells
            .iter()
            .zip(&shipped)
            .zip(&earlier)
            .map(|((cell, kit_cell), earlier)| {
                let (session, conditions, kit, header, templates, netlist) = (&session, &conditions, &kit, &header, &templates, &netlist);
                scope.spawn(move || -> Result<CellResult> {
                    let bench = Bench::new(templates, cell, kit, netlist, kit_cell, header, conditions)?;
                    characterise(session, &bench, kit_cell, earlier.as_ref(), &options.corner, options.temp)
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });
    pool.progress.finish();
    if crate::interrupt::received().is_some() {
        bail!("the unfinished run is left in {}", building.display());
    }
    let mut results = Vec::new();
    for outcome in outcomes {
        match outcome {
            Ok(result) => results.push(result),
            Err(error) => {
                let list = session.failures.lock().unwrap().clone();
                bail!("{error:#}\n{}\nthe unfinished run is left in {}", list.join("\n"), building.display());
            }
        }
    }

    // results and Liberty, without arcs whose tables fall as the load grows
    let listed = left_out(&options.project)?;
    let mut leave_out = listed.clone();
    let mut falls = Vec::new();
    let mut load_misses = Vec::new();
    for result in &results {
        for (arc, list) in crate::shape::cell_falls(result, &header)? {
            if let Some(worst) = crate::shape::largest_load_fall(&list) {
                load_misses.push(LoadMiss { arc: arc.clone(), fall: worst.clone() });
                if !leave_out.contains(&arc) {
                    leave_out.push(arc.clone());
                }
            }
            falls.push((arc, list));
        }
    }
    let mut written = Vec::new();
    let mut libraries = Vec::new();
    for ((cell, kit_cell), result) in cells.iter().zip(&shipped).zip(results) {
        std::fs::write(building.join("results").join(format!("{}.json", cell.cell)), serde_json::to_string_pretty(&result)?)?;
        let comment = format!("Generated by codrift {} with: {}", env!("CARGO_PKG_VERSION"), options.command_line);
        let library = liberty::build::build_library(&result, cell, &header, kit.area(&cell.cell)?, &comment, &leave_out)?;
        let text = liberty::write::format_library(&library)?;
        let path = building.join("liberty").join(format!("{}__{}.lib", cell.cell, options.corner));
        std::fs::write(&path, text)?;
        written.push((result, kit_cell.clone()));
        libraries.push(library);
        eprintln!("{}: wrote {}", cell.cell, path.display());
    }
    let merged = liberty::merge::write_merged(&building.join("liberty"), &options.corner, &libraries)?;
    eprintln!("every cell: wrote {}", merged.display());

    // refinement log and report
    let notes = session.notes.lock().unwrap().join("\n");
    std::fs::write(
        building.join("refinement.md"),
        format!("# Grid refinement of run {}\n\nEach midpoint is kept where straight-line interpolation misses it by more than 2.5 percent or 1 ps, whichever is larger.\n{notes}\n", options.name),
    )?;
    let tally = pool.tally.lock().unwrap().clone();
    let wall_seconds = started.elapsed().as_secs_f64();
    let about = crate::report::About {
        name: &options.name,
        command_line: &options.command_line,
        corner: &options.corner,
        temp: options.temp,
        reltol: options.reltol,
        method: &options.method,
        jobs: options.jobs,
    };
    crate::report::write(&building, &about, &written, &tally, wall_seconds, &listed, &falls)?;

    // seal the run and move it into place
    manifest.seal(&building)?;
    crate::manifest::move_into_place(&building, &folder)?;
    eprintln!("codrift: run complete in {}", folder.display());
    let mut unlisted = Vec::new();
    for miss in &load_misses {
        eprintln!("codrift: left out {}", miss.describe());
        if !listed.contains(&miss.arc) {
            unlisted.push(miss.describe());
        }
    }
    Ok(Summary { tally, wall_seconds, folder, unlisted })
}
