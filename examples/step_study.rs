// Time step study of constraint and delay decks

use anyhow::{anyhow, Result};
use codrift::cache::Cache;
use codrift::cell::load_cells;
use codrift::deck::{StepRule, Templates};
use codrift::kit::Kit;
use codrift::liberty::ShippedCell;
use codrift::measure::constraint::{self, reference_slew, References, Start, States};
use codrift::measure::{delay, Bench, Conditions, Session};
use codrift::ngspice::Environment;
use codrift::pool::{Pool, Slots, Tally};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;
use std::sync::Mutex;
use std::time::Duration;

/// Steps of the study, coarsest first (s).
const STEPS: [f64; 7] = [20e-12, 10e-12, 5e-12, 2.5e-12, 1.25e-12, 0.625e-12, 0.3125e-12];
/// The study's own search resolution, far below the steps' effect.
const RESOLUTION: f64 = 0.01e-12;

/// Corners of a kit grid and the point at the second index of both axes.
fn corners(index_1: &[f64], index_2: &[f64]) -> Vec<(f64, f64)> {
    let (first_1, last_1, first_2, last_2) = (index_1[0], *index_1.last().unwrap(), index_2[0], *index_2.last().unwrap());
    vec![(first_1, first_2), (first_1, last_2), (last_1, first_2), (last_1, last_2), (index_1[1], index_2[1])]
}

fn kit_grid(shipped: &ShippedCell, pin: &str, related: &str, timing_type: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let arc = shipped
        .arcs
        .iter()
        .find(|a| a.pin == pin && a.related_pin == related && a.timing_type == timing_type)
        .ok_or_else(|| anyhow!("no shipped arc {pin} {related} {timing_type}"))?;
    Ok((arc.tables[0].index_1.clone(), arc.tables[0].index_2.clone()))
}

/// Usage: step_study [JOBS] [--cells A,B] [--steps 2.5,1.25] [--from CORNER_RUN] [--constraints-only]
fn main() -> Result<()> {
    let project = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let args: Vec<String> = std::env::args().skip(1).collect();
    let option = |name: &str| args.iter().position(|a| a == name).and_then(|i| args.get(i + 1)).cloned();
    let jobs: usize = args.first().filter(|a| !a.starts_with("--")).map(|a| a.parse()).transpose()?.unwrap_or(2);
    let names: Vec<String> = option("--cells").unwrap_or_else(|| "sg13g2_lgcp_1,sg13g2_dlhq_1".into()).split(',').map(String::from).collect();
    let steps: Vec<f64> = match option("--steps") {
        Some(list) => list.split(',').map(|s| s.parse::<f64>().map(|ps| ps * 1e-12)).collect::<Result<_, _>>()?,
        None => STEPS.to_vec(),
    };
    let delays = !args.iter().any(|a| a == "--constraints-only");
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let kit = Kit::load(&project.join("kits"), "ihp-sg13g2", "mos_tt", pdk_root.as_deref())?;
    let cells = load_cells(&project.join("cells"), &names)?;
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let (header, shipped) = kit.shipped(&refs)?;
    let templates = Templates::load(&project.join("decks"))?;
    let work = project.join("build/study");
    let pool = Pool {
        environment: Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(1800))?,
        cache: Cache::open(&project)?,
        models: kit.model_closure(&kit.corner.section)?,
        ngspice: codrift::kit::ngspice_version()?,
        workers: jobs,
        work: work.join("work"),
        tally: Mutex::new(Tally::default()),
        slots: Slots::new(jobs),
        progress: codrift::pool::Progress::new(),
    };
    let session = Session::new(&pool, 0);

    // values[item][step]
    let mut values: BTreeMap<String, Vec<Option<f64>>> = BTreeMap::new();
    let mut guesses: BTreeMap<String, f64> = BTreeMap::new();

    // first guesses from a corner-point run's searches
    if let Some(run) = option("--from") {
        for cell in &names {
            let text = std::fs::read_to_string(PathBuf::from(&run).join(format!("results/{cell}.json")))?;
            let result: codrift::results::CellResult = serde_json::from_str(&text)?;
            for arc in &result.arcs {
                for record in &arc.constraints {
                    for search in &record.searches {
                        let (x, y) = (record.data_slew, record.clock_slew);
                        let name = format!("{cell} {} {} data {} `{}` at ({x}, {y})", arc.pin, arc.timing_type, search.data, search.state);
                        guesses.insert(name, search.search.value);
                    }
                }
            }
        }
        eprintln!("step study: {} first guesses from {run}", guesses.len());
    }
    let steps_count = steps.len();
    for (s, step) in steps.iter().enumerate() {
        eprintln!("step study: {:.3} ps", step * 1e12);
        let conditions = Conditions { temp: 27.0, reltol: 1e-3, method: "trap", step: StepRule::fixed(*step) };
        for (cell, kit_cell) in cells.iter().zip(&shipped) {
            let bench = Bench::new(&templates, cell, &kit, &kit.netlist, kit_cell, &header, &conditions)?;

            // delay corners
            let mut batch = Vec::new();
            let mut items = Vec::new();
            for arc in cell.delays.iter().filter(|_| delays) {
                let (index_1, index_2) = kit_grid(kit_cell, &arc.pin, &arc.related_pin, &arc.timing_type)?;
                for (slew, load) in corners(&index_1, &index_2) {
                    let name = format!("{} {} from {} at ({slew}, {load})", cell.cell, arc.pin, arc.related_pin);
                    batch.push(delay::job(&bench, arc, &arc.states[0], slew, load, &name)?);
                    items.push(name);
                }
            }
            let done = pool.run(&format!("{} delays at {:.3} ps", cell.cell, step * 1e12), batch);
            for (name, result) in items.iter().zip(done) {
                let point = result.and_then(|d| delay::point(&bench, &["rise", "fall"], &d.figures));
                if let Err(error) = &point {
                    eprintln!("{name}: {error:#}");
                }
                let point = point.ok();
                for (figure, value) in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].iter().zip([
                    point.as_ref().and_then(|p| p.cell_rise),
                    point.as_ref().and_then(|p| p.cell_fall),
                    point.as_ref().and_then(|p| p.rise_transition),
                    point.as_ref().and_then(|p| p.fall_transition),
                ]) {
                    values.entry(format!("{name} {figure}")).or_insert_with(|| vec![None; steps_count])[s] = value;
                }
            }

            // constraint corners, each search starting from the coarser step's value
            let mut wanted = Vec::new();
            let mut searches = Vec::new();
            for (a, arc) in cell.constraints.iter().enumerate() {
                let (index_1, index_2) = kit_grid(kit_cell, &arc.pin, &arc.related_pin, &arc.timing_type)?;
                for (x, y) in corners(&index_1, &index_2) {
                    for (e, edge) in arc.edges.iter().enumerate() {
                        if edge.check == "transition" {
                            wanted.push((a, e, reference_slew(edge, x, y)));
                        }
                        searches.push((a, e, x, y));
                    }
                }
            }
            let mut references = References::new();
            references.fill(&session, &bench, &cell.constraints, &wanted, "study references")?;
            let edges: Vec<(usize, usize)> = searches.iter().map(|(a, e, _, _)| (*a, *e)).collect();
            let mut states = States::new();
            states.fill(&session, &bench, &cell.constraints, &edges, "study states")?;
            let mut batch = Vec::new();
            let mut items = Vec::new();
            for (a, e, x, y) in searches {
                let (arc, edge) = (&cell.constraints[a], &cell.constraints[a].edges[e]);
                let name = format!("{} {} {} data {} `{}` at ({x}, {y})", cell.cell, arc.pin, arc.timing_type, edge.data, edge.label());
                let start = guesses.get(&name).map(|g| Start::around(*g, 0.002)).unwrap_or(Start::Window);
                let reference = if edge.check == "transition" { references.get(a, e, reference_slew(edge, x, y)) } else { None };
                batch.push(constraint::job_to(&bench, arc, edge, (x, y), start, reference, RESOLUTION, states.store(&cell.constraints, a, e)?, &name)?);
                items.push(name);
            }
            let done = pool.run(&format!("{} constraints at {:.3} ps", cell.cell, step * 1e12), batch);
            for (name, result) in items.into_iter().zip(done) {
                let value = result.and_then(|d| constraint::parse_to(&d.figures, RESOLUTION)).map(|search| search.value);
                if let Err(error) = &value {
                    eprintln!("{name}: {error:#}");
                }
                if let Ok(v) = value {
                    guesses.insert(name.clone(), v);
                }
                values.entry(name).or_insert_with(|| vec![None; steps_count])[s] = value.ok();
            }
        }
    }

    // moves against the next finer step and the finest, by deck kind
    let group = |name: &str| -> String {
        match name.split_once(" at (").and_then(|(_, rest)| rest.split_once(')')).map(|(point, _)| point.to_string()) {
            Some(point) if name.contains(" from ") => format!("delay, {} pF", point.split(", ").nth(1).unwrap_or("?")),
            _ => "constraint".to_string(),
        }
    };
    let mut groups: BTreeMap<String, Vec<&Vec<Option<f64>>>> = BTreeMap::new();
    for (name, list) in &values {
        groups.entry(group(name)).or_default().push(list);
    }
    let mut text = String::new();
    writeln!(text, "| decks | items | step (ps) | largest move against half the step (ps) | largest move against the finest step (ps) | refused |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (name, lists) in &groups {
        for (s, step) in steps.iter().enumerate() {
            let (half, finest, refused) = codrift::report::step_moves(lists, s);
            let (half, finest) = (half * 1e3, finest * 1e3);
            let half = if s + 1 < steps_count { format!("{half:.2}") } else { "finest".into() };
            writeln!(text, "| {name} | {} | {:.4} | {half} | {finest:.2} | {refused} |", lists.len(), step * 1e12)?;
        }
    }
    writeln!(text, "\n| item | {} |", steps.iter().map(|s| format!("{:.3} ps", s * 1e12)).collect::<Vec<_>>().join(" | "))?;
    writeln!(text, "|---|{}", "---|".repeat(steps_count))?;
    for (name, list) in &values {
        let cells: Vec<String> = list.iter().map(|v| v.map(|v| format!("{:.3}", v * 1e3)).unwrap_or_else(|| "refused".into())).collect();
        writeln!(text, "| {name} | {} |", cells.join(" | "))?;
    }
    std::fs::create_dir_all(&work)?;
    std::fs::write(work.join("steps.md"), &text)?;
    print!("{text}");
    let tally = pool.tally.lock().unwrap().clone();
    eprintln!("step study: {} decks, {} simulated, {:.1} s of ngspice", tally.decks, tally.simulated, tally.ngspice_seconds);
    Ok(())
}
