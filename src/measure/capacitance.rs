// Input capacitance decks

use super::{Bench, Session, NS, PF};
use crate::cell::{parse_levels, PinDescription};
use crate::deck::number;
use crate::pool::Job;
use crate::results::PinResult;
use anyhow::{bail, Result};
use serde_json::json;
use std::collections::BTreeMap;

pub const FIGURES: [&str; 4] = ["charge_rise", "charge_fall", "runs", "complete_runs"];

/// Rise and fall capacitance of one input (pF).
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

impl PinCapacitance {
    pub fn mean(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

pub fn job(bench: &Bench, pin: &PinDescription, label: &str) -> Result<Job> {
    // other inputs held, low unless the description says otherwise
    let given = parse_levels(pin.capacitance_state.as_deref().unwrap_or(""))?;
    let mut levels = BTreeMap::new();
    for other in bench.cell.inputs().filter(|p| p.name != pin.name) {
        levels.insert(other.name.clone(), *given.get(&other.name).unwrap_or(&0));
    }

    // one rising and one falling ramp, each followed by 1 ns to settle
    let ramp = bench.ramp(bench.fast_slew, true);
    let settle = 1.0 * NS;
    let rise_start = 0.5 * NS;
    let rise_end = rise_start + ramp;
    let rise_stop = rise_end + settle;
    let fall_start = rise_stop;
    let fall_end = fall_start + ramp;
    let fall_stop = fall_end + settle;
    let title = format!("codrift capacitance {} pin {}", bench.cell.cell, pin.name);
    let deck = bench.render(
        "capacitance.sp",
        &title,
        json!({
            "statics": bench.statics(&levels),
            "pin": pin.name,
            "rise_start": number(rise_start),
            "rise_end": number(rise_end),
            "rise_stop": number(rise_stop),
            "fall_start": number(fall_start),
            "fall_end": number(fall_end),
            "fall_stop": number(fall_stop),
            "loads": bench.loads(None),
            "tstep": number(bench.step.step(bench.small_load)),
            "retry_step": number(0.9 * bench.step.step(bench.small_load)),
            "tstop": number(fall_stop + 0.05 * NS),
            "stop_check": number(fall_stop),
        }),
    )?;
    Ok(Job::new(label, deck, FIGURES.iter().map(|s| s.to_string()).collect()))
}

/// Charge over swing. The source delivers charge on the rising ramp, so its
/// current reads negative there.
pub fn capacitance(vdd: f64, figures: &BTreeMap<String, f64>) -> Result<PinCapacitance> {
    let rise = -figures["charge_rise"] / vdd / PF;
    let fall = figures["charge_fall"] / vdd / PF;
    for (name, value) in [("rise", rise), ("fall", fall)] {
        if !(value > 0.0 && value < 1.0) {
            bail!("{name} capacitance {value:e} pF is not a plausible input load");
        }
    }
    Ok(PinCapacitance { rise, fall })
}

/// Measure the capacitance of every input of one cell.
pub fn measure_pins(session: &Session, bench: &Bench) -> Result<Vec<PinResult>> {
    let cell = bench.cell;
    let pins: Vec<_> = cell.inputs().collect();
    let mut jobs = Vec::new();
    for pin in &pins {
        jobs.push(job(bench, pin, &format!("{} capacitance {}", cell.cell, pin.name))?);
    }
    let done = session.run(&format!("{} capacitance", cell.cell), jobs);
    let mut failed = done.iter().any(|d| d.is_none());
    let mut results = Vec::new();
    for (pin, done) in pins.iter().zip(done) {
        let Some(done) = done else { continue };
        match capacitance(bench.vdd, &done.figures) {
            Ok(c) => results.push(PinResult { pin: pin.name.clone(), rise: c.rise, fall: c.fall, key: done.key }),
            Err(error) => {
                failed = true;
                session.fail(format!("{} pin {}: {error:#}", cell.cell, pin.name))
            }
        }
    }
    if failed {
        bail!("{}: capacitance decks failed", cell.cell);
    }
    Ok(results)
}
