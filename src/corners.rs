// codrift corners: the delay tables of cells at the four corners of the kit's grid

use crate::manifest::Manifest;
use crate::measure::{delay, Bench, Conditions, Session};
use crate::ngspice::Environment;
use crate::pool::{Pool, Tally};
use crate::results::CellResult;
use anyhow::{bail, Context, Result};
use std::path::PathBuf;
use std::time::{Duration, Instant};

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

/// Measure every delay arc of each cell at the four corners of the kit's grid,
/// without refinement, and write runs/NAME/results/CELL.json, sealed.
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
    for (cell, kit_cell) in cells.iter().zip(&shipped) {
        let bench = Bench::new(&templates, cell, &kit, &netlist, kit_cell, &header, &conditions)?;
        let grids = cell
            .delays
            .iter()
            .map(|a| {
                let kind = format!("cell_{}", crate::cell::output_edges(&a.timing_type)[0]);
                let (x, y) = crate::run::shipped_grid(kit_cell, &a.pin, &a.related_pin, &a.timing_type, a.when.as_ref(), &kind)?;
                crate::grid::Grid::new(ends(&x)?, ends(&y)?)
            })
            .collect::<Result<Vec<_>>>()
            .with_context(|| format!("{}: the kit's delay grids", cell.cell))?;
        let arcs = delay::measure_arcs(&session, &bench, grids).map_err(|e| {
            let list = session.failures.lock().unwrap().clone();
            anyhow::anyhow!("{e:#}\n{}", list.join("\n"))
        })?;
        let result = CellResult { cell: cell.cell.clone(), corner: options.corner.clone(), temp: options.temp, vdd: kit.corner.vdd, capacitance: Vec::new(), arcs };
        std::fs::write(building.join("results").join(format!("{}.json", cell.cell)), serde_json::to_string_pretty(&result)?)?;
    }
    pool.progress.finish();
    if crate::interrupt::received().is_some() {
        bail!("the unfinished run is left in {}", building.display());
    }
    manifest.seal(&building)?;
    crate::manifest::move_into_place(&building, &folder)?;
    let tally = pool.tally.lock().unwrap().clone();
    Ok(CornersSummary { tally, wall_seconds: started.elapsed().as_secs_f64(), folder })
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
}
