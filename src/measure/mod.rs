// Measurement decks

pub mod capacitance;
pub mod constraint;
pub mod delay;
pub mod pulse;

use crate::cell::CellDescription;
use crate::deck::{number, StepRule, Templates};
use crate::grid::{key, Grid, Key};
use crate::results::ArcResult;
use crate::liberty::Header;
use crate::pool::{Done, Job, Pool};
use anyhow::{bail, Result};
use serde::Serialize;
use std::collections::BTreeMap;
use std::sync::Mutex;

/// Liberty units here: ns and pF. Decks work in seconds and farads.
pub const NS: f64 = 1e-9;
pub const PF: f64 = 1e-12;

/// Instance name of the cell in every deck.
pub const INSTANCE: &str = "x1";

/// Everything a deck of one cell needs beyond the point itself.
pub struct Bench<'a> {
    pub templates: &'a Templates,
    pub cell: &'a CellDescription,
    pub subckt: String,
    pub ports: Vec<String>,
    pub models: String,
    pub temp: f64,
    pub vdd: f64,
    pub options: String,
    pub step: StepRule,
    pub supply: String,
    pub ground: String,
    pub header: &'a Header,
    /// sharpest slew of the grid (ns), used for edges that are not measured
    pub fast_slew: f64,
    /// load on outputs that are not observed (pF)
    pub small_load: f64,
    /// how long the pins stay put after each event of a constraint edge's history
    pub holds: constraint::Holds,
}

#[derive(Serialize)]
pub struct Common {
    pub title: String,
    pub models: String,
    pub temp: String,
    pub vdd: String,
    pub options: String,
    pub subckt: String,
    pub supply: String,
    pub ground: String,
    pub instance: String,
}

/// Run settings that every deck of a run states.
pub struct Conditions<'a> {
    pub temp: f64,
    pub reltol: f64,
    pub method: &'a str,
    pub step: StepRule,
}

/// The pool, refinement setting and shared logs of one run.
pub struct Session<'a> {
    pub pool: &'a Pool,
    /// refinement passes; none for a run on an earlier run's grid
    pub refine_passes: usize,
    pub notes: Mutex<Vec<String>>,
    pub failures: Mutex<Vec<String>>,
}

impl<'a> Session<'a> {
    pub fn new(pool: &'a Pool, refine_passes: usize) -> Session<'a> {
        Session { pool, refine_passes, notes: Mutex::new(Vec::new()), failures: Mutex::new(Vec::new()) }
    }

    /// Add a heading and its lines to the refinement log.
    pub fn note(&self, heading: &str, lines: Vec<String>) {
        let mut notes = self.notes.lock().unwrap();
        notes.push(format!("\n## {heading}\n"));
        notes.extend(lines.into_iter().map(|line| format!("- {line}")));
    }

    pub fn fail(&self, message: String) {
        self.failures.lock().unwrap().push(message);
    }

    /// Run a batch, keeping each failure for the run's error message.
    pub fn run(&self, stage: &str, jobs: Vec<Job>) -> Vec<Option<Done>> {
        self.pool
            .run(stage, jobs)
            .into_iter()
            .map(|result| match result {
                Ok(done) => Some(done),
                Err(error) => {
                    self.fail(format!("{error:#}"));
                    None
                }
            })
            .collect()
    }
}

impl<'a> Bench<'a> {
    /// The bench of one cell: its subcircuit from `netlist`, the kit's corner, and the
    /// sharpest slew and smallest load of the shipped cell's delay grid.
    pub fn new(
        templates: &'a Templates,
        cell: &'a CellDescription,
        kit: &crate::kit::Kit,
        netlist: &std::path::Path,
        shipped: &crate::liberty::ShippedCell,
        header: &'a Header,
        conditions: &Conditions,
    ) -> Result<Bench<'a>> {
        let subckt = crate::kit::Kit::subckt(netlist, &cell.cell)?;
        let ports = crate::kit::subckt_ports(&subckt);
        for port in &ports {
            if port != &kit.supply_pin && port != &kit.ground_pin && cell.pin(port).is_none() {
                bail!("{}: subcircuit port {port} is not a described pin", cell.cell);
            }
        }

        // sharpest slew and smallest load of the shipped delay grids
        let delay_table = shipped
            .arcs
            .iter()
            .flat_map(|arc| arc.tables.iter())
            .find(|table| table.kind == "cell_rise" && !table.index_2.is_empty())
            .ok_or_else(|| anyhow::anyhow!("{}: the shipped cell has no two-axis cell_rise table", cell.cell))?;
        Ok(Bench {
            templates,
            cell,
            subckt,
            ports,
            models: kit.model_line(&kit.corner.section),
            temp: conditions.temp,
            vdd: kit.corner.vdd,
            options: crate::deck::options(conditions.reltol, conditions.method),
            step: conditions.step,
            supply: kit.supply_pin.clone(),
            ground: kit.ground_pin.clone(),
            header,
            fast_slew: delay_table.index_1[0],
            small_load: delay_table.index_2[0],
            holds: constraint::Holds::standard(delay_table.index_1[0], delay_table.index_2[0]),
        })
    }

    pub fn common(&self, title: &str) -> Common {
        Common {
            title: title.to_string(),
            models: self.models.clone(),
            temp: format!("{}", self.temp),
            vdd: format!("{}", self.vdd),
            options: self.options.clone(),
            subckt: self.subckt.trim_end().to_string(),
            supply: self.supply.clone(),
            ground: self.ground.clone(),
            instance: format!("{INSTANCE} {} {}", self.ports.join(" "), self.cell.cell),
        }
    }

    /// Full-swing time of a straight ramp whose lower-to-upper threshold time is `slew` (ns).
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let header = self.header;
        let (lower, upper) = if rising {
            (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
        } else {
            (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
        };
        slew * NS * header.slew_derate_from_library / ((upper - lower) / 100.0)
    }

    /// Constant sources for the listed input levels.
    pub fn statics(&self, levels: &BTreeMap<String, u8>) -> String {
        levels
            .iter()
            .map(|(pin, level)| format!("vstatic_{pin} {pin} 0 {}", if *level == 1 { self.vdd } else { 0.0 }))
            .collect::<Vec<_>>()
            .join("\n")
    }

    /// Load capacitors: `observed` gets `load` (pF), every other output the small load.
    pub fn loads(&self, observed: Option<(&str, f64)>) -> String {
        self.cell
            .outputs()
            .map(|pin| {
                let load = match observed {
                    Some((name, load)) if name == pin.name => load,
                    _ => self.small_load,
                };
                format!("cload_{0} {0} 0 {1}", pin.name, number(load * PF))
            })
            .collect::<Vec<_>>()
            .join("\n")
    }

    /// Expand a template with the common values and `extra`.
    pub fn render(&self, template: &str, title: &str, extra: serde_json::Value) -> Result<String> {
        let mut values = serde_json::to_value(self.common(title))?;
        if let (Some(map), serde_json::Value::Object(more)) = (values.as_object_mut(), extra) {
            map.extend(more);
        }
        self.templates.render(template, values)
    }

    pub fn level(&self, level: u8) -> f64 {
        if level == 1 {
            self.vdd
        } else {
            0.0
        }
    }
}

/// Records of every point of a final grid, in table order.
pub fn in_table_order<T: Clone>(grid: &Grid, records: &BTreeMap<Key, T>) -> Result<Vec<T>> {
    grid.points().into_iter().map(|(x, y)| records.get(&key(x, y)).cloned().ok_or_else(|| anyhow::anyhow!("no record at ({x}, {y})"))).collect()
}

/// An arc's result on its final grid, with the kit's grid beside it.
pub fn arc_result(pin: &str, related_pin: &str, timing_type: &str, timing_sense: Option<&str>, grid: &Grid) -> ArcResult {
    ArcResult {
        pin: pin.to_string(),
        related_pin: related_pin.to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: timing_sense.map(str::to_string),
        when: None,
        index_1: grid.index_1.clone(),
        index_2: grid.index_2.clone(),
        kit_index_1: grid.kit_1.clone(),
        kit_index_2: grid.kit_2.clone(),
        delays: Vec::new(),
        constraints: Vec::new(),
    }
}

pub fn require_between(name: &str, value: f64, low: f64, high: f64) -> Result<()> {
    if !(value >= low && value <= high) {
        bail!("{name} = {value:e} lies outside [{low:e}, {high:e}]");
    }
    Ok(())
}
