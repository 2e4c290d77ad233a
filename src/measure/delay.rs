// Delay and slew decks

use super::{print_step, Bench, NS};
use crate::cell::{parse_event, parse_levels, DelayArc, DelayState};
use crate::deck::number;
use crate::pool::Job;
use anyhow::{bail, Result};
use serde_json::json;
use std::collections::BTreeMap;

/// Figures one delay deck prints.
pub const FIGURES: [&str; 10] = [
    "delay_rise", "delay_fall", "slew_rise", "slew_fall", "start_rise", "start_fall", "end_rise", "end_fall", "runs", "complete_runs",
];

/// One measured point of one state, in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct DelayPoint {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

/// Time after an edge's ramp for the output to settle: enough for the slowest
/// delay plus a full output swing at this load and slew.
fn settle(slew: f64, load: f64) -> f64 {
    (0.8 + 12.0 * load + 0.5 * slew) * NS
}

pub fn job(bench: &Bench, arc: &DelayArc, state: &DelayState, slew: f64, load: f64, label: &str) -> Result<Job> {
    let header = bench.header;
    let mut levels: BTreeMap<String, u8> = parse_levels(&state.init)?;
    let mut waves: BTreeMap<String, Vec<(f64, f64)>> =
        levels.iter().map(|(pin, level)| (pin.clone(), vec![(0.0, bench.level(*level))])).collect();
    let mut measures = Vec::new();
    let lead = 0.2 * NS;
    let gap = settle(slew, load);
    let mut time = lead;
    let mut shortest = f64::MAX;

    // edges in turn
    for text in &state.events {
        let event = parse_event(text)?;
        let before = levels[&event.pin];
        if before == event.level {
            bail!("event `{text}` of state `{}` does not change {}", state.name, event.pin);
        }
        let rising = event.level == 1;
        let edge_slew = if event.pin == arc.related_pin { slew } else { bench.fast_slew };
        let ramp = bench.ramp(edge_slew, rising);
        shortest = shortest.min(ramp);
        let wave = waves.get_mut(&event.pin).unwrap();
        wave.push((time, bench.level(before)));
        wave.push((time + ramp, bench.level(event.level)));
        levels.insert(event.pin.clone(), event.level);
        let next = time + ramp + gap;

        if let Some(edge) = &event.measure {
            let out_rise = edge == "rise";
            let input_pct = if rising { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall };
            let output_pct = if out_rise { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall };
            let (lower, upper) = if out_rise {
                (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
            } else {
                (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
            };
            let in_dir = if rising { "rise" } else { "fall" };
            let vin = bench.vdd * input_pct / 100.0;
            let vout = bench.vdd * output_pct / 100.0;
            let (first, second) = if out_rise { (lower, upper) } else { (upper, lower) };
            let (v_first, v_second) = (bench.vdd * first / 100.0, bench.vdd * second / 100.0);
            let at = number(time);
            measures.push(format!(
                "meas tran delay_{edge} trig v({rel}) val={vin} td={at} {in_dir}=1 targ v({out}) val={vout} td={at} {edge}=1",
                rel = arc.related_pin,
                out = arc.pin
            ));
            measures.push(format!(
                "meas tran slew_{edge} trig v({out}) val={v_first} td={at} {edge}=1 targ v({out}) val={v_second} td={at} {edge}=1",
                out = arc.pin
            ));
            measures.push(format!("meas tran start_{edge} find v({}) at={at}", arc.pin));
            measures.push(format!("meas tran end_{edge} find v({}) at={}", arc.pin, number(next - 0.01 * NS)));
        }
        time = next;
    }

    // sources and figures
    let sources = waves
        .iter()
        .map(|(pin, points)| {
            let body: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", number(*t), v)).collect();
            format!("vinput_{pin} {pin} 0 pwl({})", body.join(" "))
        })
        .collect::<Vec<_>>()
        .join("\n");
    let prints = FIGURES.iter().map(|name| format!("echo \"{name} = $&{name}\"")).collect::<Vec<_>>().join("\n");
    let title = format!("codrift delay {} {} from {} state {} slew {slew} load {load}", bench.cell.cell, arc.pin, arc.related_pin, state.name);
    let deck = bench.render(
        "delay.sp",
        &title,
        json!({
            "sources": sources,
            "loads": bench.loads(Some((&arc.pin, load))),
            "tstep": number(print_step(shortest)),
            // half a print step past the last edge's settling time; some runs still
            // report a too small timestep in their last step, which the run counts
            // of the deck settle
            "tstop": number(time + 0.5 * print_step(shortest)),
            "stop_check": number(time),
            "measures": measures.join("\n"),
            "prints": prints,
        }),
    )?;
    Ok(Job { label: label.to_string(), deck, required: FIGURES.iter().map(|s| s.to_string()).collect() })
}

/// Turn a deck's figures into table values (ns), checking that each output edge
/// started at the other rail and settled.
pub fn point(bench: &Bench, figures: &BTreeMap<String, f64>) -> Result<DelayPoint> {
    let vdd = bench.vdd;
    let near = |name: &str, target: f64| -> Result<()> {
        let value = figures[name];
        if (value - target).abs() > 0.1 * vdd {
            bail!("{name} = {value:.4} V, not within 10% of the supply of {target} V");
        }
        Ok(())
    };
    near("start_rise", 0.0)?;
    near("end_rise", vdd)?;
    near("start_fall", vdd)?;
    near("end_fall", 0.0)?;
    for name in ["delay_rise", "delay_fall", "slew_rise", "slew_fall"] {
        super::require_between(name, figures[name], -1e-9, 50e-9)?;
    }
    for name in ["slew_rise", "slew_fall"] {
        if figures[name] <= 0.0 {
            bail!("{name} = {:e} is not positive", figures[name]);
        }
    }
    Ok(DelayPoint {
        cell_rise: figures["delay_rise"] / NS,
        cell_fall: figures["delay_fall"] / NS,
        rise_transition: figures["slew_rise"] / NS,
        fall_transition: figures["slew_fall"] / NS,
    })
}
