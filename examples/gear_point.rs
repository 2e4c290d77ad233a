// One constraint point under trap and gear at finer time steps

use anyhow::{anyhow, Result};
use codrift::cell::load_cells;
use codrift::deck::{StepRule, Templates};
use codrift::kit::Kit;
use codrift::measure::constraint::{self, reference_slew, References, Start, States};
use codrift::measure::{Bench, Conditions, Session};
use codrift::ngspice::Environment;
use codrift::pool::Pool;
use std::path::PathBuf;
use std::time::Duration;

/// Steps of the probe (s): the run's 2.5 ps, then halved twice.
const STEPS: [f64; 3] = [2.5e-12, 1.25e-12, 0.625e-12];
/// The corner-point runs' bracket closing (s).
const RESOLUTION: f64 = 0.05e-12;

/// Usage: gear_point CELL PIN TIMING_TYPE DATA X Y [JOBS]
fn main() -> Result<()> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let [cell_name, pin, timing_type, data, x, y] = &args[..6] else {
        return Err(anyhow!("usage: gear_point CELL PIN TIMING_TYPE DATA X Y [JOBS]"));
    };
    let (x, y): (f64, f64) = (x.parse()?, y.parse()?);
    let jobs: usize = args.get(6).map(|a| a.parse()).transpose()?.unwrap_or(6);
    let project = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let mut kit = Kit::load(&project.join("kits"), "ihp-sg13g2", "mos_tt", pdk_root.as_deref())?;
    kit.corner.vdd = 1.2;
    let cells = load_cells(&project.join("cells"), &[cell_name.clone()])?;
    let (header, shipped) = kit.shipped(&[cell_name.as_str()])?;
    let templates = Templates::load(&project.join("decks"))?;
    let work = project.join("build/gear_point");
    let environment = Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(1800))?;
    let pool = Pool::new(environment, &project, kit.model_closure(&kit.corner.section)?, codrift::kit::ngspice_version()?, jobs, work.join("work"))?;
    let session = Session::new(&pool, 0);
    let cell = &cells[0];
    let a = cell
        .constraints
        .iter()
        .position(|c| &c.pin == pin && &c.timing_type == timing_type)
        .ok_or_else(|| anyhow!("{cell_name}: no {pin} {timing_type} arc"))?;
    let arc = &cell.constraints[a];

    // each edge of the data sense, under each method and step
    println!("| method | step (ps) | state | reference delay (ps) | value (ps) |\n|---|---|---|---|---|");
    for method in ["trap", "gear"] {
        for step in STEPS {
            let conditions = Conditions { temp: 27.0, reltol: 1e-3, method, step: StepRule::fixed(step) };
            let bench = Bench::new(&templates, cell, &kit, &kit.netlist, &shipped[0], &header, &conditions)?;
            let edges: Vec<usize> = arc.edges.iter().enumerate().filter(|(_, e)| &e.data == data).map(|(e, _)| e).collect();
            let wanted: Vec<(usize, usize, f64)> =
                edges.iter().filter(|e| arc.edges[**e].check == "transition").map(|e| (a, *e, reference_slew(&arc.edges[*e], x, y))).collect();
            let mut references = References::new();
            references.fill(&session, &bench, &cell.constraints, &wanted, "probe references")?;
            let mut states = States::new();
            states.fill(&session, &bench, &cell.constraints, &edges.iter().map(|e| (a, *e)).collect::<Vec<_>>(), "probe states")?;
            let mut batch = Vec::new();
            for e in &edges {
                let edge = &arc.edges[*e];
                let reference = references.get(a, *e, reference_slew(edge, x, y));
                batch.push(constraint::job_to(&bench, arc, edge, (x, y), Start::Window, reference, RESOLUTION, states.store(&cell.constraints, a, *e)?, &format!("{method} {step:e} {}", edge.label()))?);
            }
            let done = pool.run(&format!("{cell_name} {method} {:.3} ps", step * 1e12), batch);
            for (e, result) in edges.iter().zip(done) {
                let edge = &arc.edges[*e];
                let value = result.and_then(|d| constraint::parse_to(&d.figures, RESOLUTION)).map(|s| s.value * 1e3);
                let reference = references.get(a, *e, reference_slew(edge, x, y)).map(|r| format!("{:.3}", r * 1e3)).unwrap_or_default();
                let value = value.map(|v| format!("{v:.3}")).unwrap_or_else(|e| format!("refused: {e:#}"));
                println!("| {method} | {:.3} | `{}` | {reference} | {value} |", step * 1e12, edge.label());
            }
        }
    }
    let tally = pool.tally.lock().unwrap().clone();
    eprintln!("gear point: {} decks, {} simulated, {:.1} s of ngspice", tally.decks, tally.simulated, tally.ngspice_seconds);
    Ok(())
}
