// Delay and slew decks

use super::{Bench, Session, NS};
use crate::cell::{parse_event, parse_levels, DelayArc, DelayState};
use crate::deck::number;
use crate::grid::{key, Grid, Key, Values};
use crate::pool::Job;
use crate::results::{ArcResult, DelayRecord};
use anyhow::{anyhow, bail, Result};
use serde_json::json;
use std::collections::BTreeMap;

/// Figures a delay deck prints for each measured output edge.
pub const EDGE_FIGURES: [&str; 4] = ["delay", "slew", "start", "end"];

/// Figures one delay deck prints for the output edges it measures.
pub fn figures(edges: &[&str]) -> Vec<String> {
    let mut names: Vec<String> = EDGE_FIGURES.iter().flat_map(|name| edges.iter().map(move |edge| format!("{name}_{edge}"))).collect();
    names.extend(["runs".to_string(), "complete_runs".to_string()]);
    names
}

/// One measured point of one state, in ns. A one-sided arc leaves the other edge empty.
#[derive(Clone, Debug, PartialEq)]
pub struct DelayPoint {
    pub cell_rise: Option<f64>,
    pub cell_fall: Option<f64>,
    pub rise_transition: Option<f64>,
    pub fall_transition: Option<f64>,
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
    let required = figures(crate::cell::output_edges(&arc.timing_type));
    let prints = required.iter().map(|name| format!("echo \"{name} = $&{name}\"")).collect::<Vec<_>>().join("\n");
    let title = format!("codrift delay {} {} from {} state {} slew {slew} load {load}", bench.cell.cell, arc.pin, arc.related_pin, state.name);
    let deck = bench.render(
        "delay.sp",
        &title,
        json!({
            "sources": sources,
            "loads": bench.loads(Some((&arc.pin, load))),
            "tstep": number(bench.step.step(load)),
            "retry_step": number(0.9 * bench.step.step(load)),
            // half a print step past the last edge's settling time; some runs still
            // report a too small timestep in their last step, which the run counts
            // of the deck settle
            "tstop": number(time + 0.5 * bench.step.step(load)),
            "stop_check": number(time),
            "measures": measures.join("\n"),
            "prints": prints,
        }),
    )?;
    Ok(Job::new(label, deck, required))
}

/// Turn a deck's figures into table values (ns), checking that each output edge
/// started at the other rail and settled.
pub fn point(bench: &Bench, edges: &[&str], figures: &BTreeMap<String, f64>) -> Result<DelayPoint> {
    point_at(bench.vdd, edges, figures)
}

/// As `point`, for a supply of `vdd` volts.
pub fn point_at(vdd: f64, edges: &[&str], figures: &BTreeMap<String, f64>) -> Result<DelayPoint> {
    let get = |name: &str| figures.get(name).copied().ok_or_else(|| anyhow!("no `{name}` line"));
    let mut found = DelayPoint { cell_rise: None, cell_fall: None, rise_transition: None, fall_transition: None };
    for edge in edges {
        let (from, to) = match *edge {
            "rise" => (0.0, vdd),
            "fall" => (vdd, 0.0),
            other => bail!("output edge `{other}` is not rise or fall"),
        };

        // the output left one rail and settled at the other
        for (name, target) in [(format!("start_{edge}"), from), (format!("end_{edge}"), to)] {
            let value = get(&name)?;
            if (value - target).abs() > 0.1 * vdd {
                bail!("{name} = {value:.4} V, not within 10% of the supply of {target} V");
            }
        }
        let (delay, slew) = (get(&format!("delay_{edge}"))?, get(&format!("slew_{edge}"))?);
        super::require_between(&format!("delay_{edge}"), delay, -1e-9, 50e-9)?;
        super::require_between(&format!("slew_{edge}"), slew, -1e-9, 50e-9)?;
        if slew <= 0.0 {
            bail!("slew_{edge} = {slew:e} is not positive");
        }
        if *edge == "rise" {
            found.cell_rise = Some(delay / NS);
            found.rise_transition = Some(slew / NS);
        } else {
            found.cell_fall = Some(delay / NS);
            found.fall_transition = Some(slew / NS);
        }
    }
    Ok(found)
}

/// Each table takes its largest value over the states, table by table, so a
/// delay and its slew may come from two states. Every state must have measured
/// each edge the arc writes.
pub fn largest(arc: &DelayArc, slew: f64, load: f64, list: &[(usize, DelayPoint, String)]) -> Result<DelayRecord> {
    if list.is_empty() {
        bail!("no state measured");
    }

    // every state once
    let mut seen: Vec<usize> = list.iter().map(|entry| entry.0).collect();
    seen.sort_unstable();
    if seen != (0..arc.states.len()).collect::<Vec<_>>() {
        let named: Vec<&str> = arc.states.iter().enumerate().filter(|(s, _)| !seen.contains(s)).map(|(_, state)| state.name.as_str()).collect();
        bail!("states measured {seen:?} are not each of the arc's {} states once (missing: {})", arc.states.len(), named.join(", "));
    }
    let edges = crate::cell::output_edges(&arc.timing_type);
    let pick = |value: fn(&DelayPoint) -> Option<f64>, edge: &str, table: &str| -> Result<Option<(f64, String)>> {
        if !edges.contains(&edge) {
            return Ok(None);
        }
        let mut best: Option<(f64, usize)> = None;
        for entry in list {
            let state = arc.states.get(entry.0).ok_or_else(|| anyhow!("state {} is not one of the arc's", entry.0))?;
            let found = value(&entry.1).ok_or_else(|| anyhow!("state `{}` has no {table}", state.name))?;
            if best.is_none_or(|(b, _)| found > b) {
                best = Some((found, entry.0));
            }
        }
        Ok(best.map(|(found, s)| (found, arc.states[s].name.clone())))
    };
    let cell_rise = pick(|p| p.cell_rise, "rise", "cell_rise")?;
    let rise_transition = pick(|p| p.rise_transition, "rise", "rise_transition")?;
    let cell_fall = pick(|p| p.cell_fall, "fall", "cell_fall")?;
    let fall_transition = pick(|p| p.fall_transition, "fall", "fall_transition")?;
    Ok(DelayRecord {
        slew,
        load,
        cell_rise: cell_rise.as_ref().map(|(v, _)| *v),
        rise_transition: rise_transition.as_ref().map(|(v, _)| *v),
        cell_fall: cell_fall.as_ref().map(|(v, _)| *v),
        fall_transition: fall_transition.as_ref().map(|(v, _)| *v),
        rise_state: cell_rise.map(|(_, s)| s),
        rise_transition_state: rise_transition.map(|(_, s)| s),
        fall_state: cell_fall.map(|(_, s)| s),
        fall_transition_state: fall_transition.map(|(_, s)| s),
        keys: list.iter().map(|(_, _, k)| k.clone()).collect(),
        by_state: if list.len() > 1 {
            list.iter()
                .map(|(s, point, _)| crate::results::StateDelay {
                    state: arc.states[*s].name.clone(),
                    cell_rise: point.cell_rise,
                    cell_fall: point.cell_fall,
                    rise_transition: point.rise_transition,
                    fall_transition: point.fall_transition,
                })
                .collect()
        } else {
            Vec::new()
        },
    })
}

/// Delay points of one cell and what they found so far.
struct Tables<'a> {
    session: &'a Session<'a>,
    bench: &'a Bench<'a>,
    values: Vec<Values>,
    records: Vec<BTreeMap<Key, DelayRecord>>,
}

impl<'a> Tables<'a> {
    /// Measure a list of points of every arc in one batch, every state of each.
    fn measure(&mut self, points: &[Vec<(f64, f64)>], stage: &str) -> Result<()> {
        let cell = self.bench.cell;
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (a, arc) in cell.delays.iter().enumerate() {
            for (slew, load) in &points[a] {
                for (s, state) in arc.states.iter().enumerate() {
                    let label = format!("{} {} from {} state {} at ({slew}, {load})", cell.cell, arc.pin, arc.related_pin, state.name);
                    jobs.push(job(self.bench, arc, state, *slew, *load, &label)?);
                    owners.push((a, *slew, *load, s));
                }
            }
        }
        if jobs.is_empty() {
            return Ok(());
        }
        let done = self.session.run(stage, jobs);
        let mut failed = done.iter().any(|d| d.is_none());
        let mut by_point: BTreeMap<(usize, Key), Vec<(usize, DelayPoint, String)>> = BTreeMap::new();
        for ((a, slew, load, s), result) in owners.into_iter().zip(done) {
            let Some(done) = result else { continue };
            match point(self.bench, crate::cell::output_edges(&cell.delays[a].timing_type), &done.figures) {
                Ok(found) => by_point.entry((a, key(slew, load))).or_default().push((s, found, done.key)),
                Err(error) => {
                    failed = true;
                    self.session.fail(format!("{} {} from {} at ({slew}, {load}): {error:#}", cell.cell, cell.delays[a].pin, cell.delays[a].related_pin))
                }
            }
        }
        if failed {
            bail!("{}: delay decks failed", cell.cell);
        }
        for (a, arc) in cell.delays.iter().enumerate() {
            for (slew, load) in &points[a] {
                let list = by_point.get(&(a, key(*slew, *load))).ok_or_else(|| anyhow!("{}: no states at ({slew}, {load})", cell.cell))?;
                let record = largest(arc, *slew, *load, list)?;
                self.values[a].insert(key(*slew, *load), record.tables().into_iter().map(|(_, value)| value).collect());
                self.records[a].insert(key(*slew, *load), record);
            }
        }
        Ok(())
    }
}

/// Measure every delay arc of one cell on `grids`, refining them as the session says.
pub fn measure_arcs(session: &Session, bench: &Bench, mut grids: Vec<Grid>) -> Result<Vec<ArcResult>> {
    let cell = bench.cell;
    let mut tables = Tables { session, bench, values: vec![Values::new(); cell.delays.len()], records: vec![BTreeMap::new(); cell.delays.len()] };

    // every grid point, then refinement passes
    let points: Vec<Vec<(f64, f64)>> = grids.iter().map(|g| g.points()).collect();
    tables.measure(&points, &format!("{} delay", cell.cell))?;
    for pass in 1..=session.refine_passes {
        let candidates: Vec<_> = grids.iter().map(|g| g.candidates()).collect();
        let points: Vec<Vec<(f64, f64)>> = grids.iter().zip(&candidates).map(|(g, c)| c.points(g)).collect();
        if points.iter().all(|p| p.is_empty()) {
            break;
        }
        tables.measure(&points, &format!("{} delay refinement {pass}", cell.cell))?;
        let mut fills = Vec::new();
        for (a, grid) in grids.iter_mut().enumerate() {
            let mut notes = Vec::new();
            let (kept_1, kept_2) = grid.judge_noted(&candidates[a], &tables.values[a], &mut notes)?;
            session.note(&format!("{} {} from {} delay pass {pass}", cell.cell, cell.delays[a].pin, cell.delays[a].related_pin), notes);
            grid.insert(&kept_1, &kept_2);
            fills.push(grid.missing(&tables.values[a]));
        }
        tables.measure(&fills, &format!("{} delay rows {pass}", cell.cell))?;
    }

    // results on the final grids
    let mut results = Vec::new();
    for (a, arc) in cell.delays.iter().enumerate() {
        let mut result = super::arc_result(&arc.pin, &arc.related_pin, &arc.timing_type, Some(&arc.timing_sense), &grids[a]);
        result.when = arc.when.clone();
        result.delays = super::in_table_order(&grids[a], &tables.records[a])?;
        results.push(result);
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn two_states(timing_type: &str, names: [&str; 2]) -> DelayArc {
        toml::from_str(&format!(
            "pin = \"Q\"\nrelated_pin = \"RESET_B\"\ntiming_type = \"{timing_type}\"\ntiming_sense = \"positive_unate\"\n[[state]]\nname = \"{}\"\ninit = \"CLK=0\"\nevents = []\n[[state]]\nname = \"{}\"\ninit = \"CLK=1\"\nevents = []\n",
            names[0], names[1]
        ))
        .unwrap()
    }

    #[test]
    fn each_table_takes_its_largest_state_in_both_orders() {
        // the slower delay has the faster slew, as at a crossing of dfrbp_2's preset states
        let arc = two_states("clear", ["CLK=0", "CLK=1"]);
        let fall = |delay: f64, slew: f64| DelayPoint { cell_rise: None, cell_fall: Some(delay), rise_transition: None, fall_transition: Some(slew) };
        let list = vec![(0, fall(0.3544, 0.0168), "a".to_string()), (1, fall(0.3258, 0.0202), "b".to_string())];
        for order in [list.clone(), list.iter().cloned().rev().collect()] {
            let record = largest(&arc, 0.0966, 0.001, &order).unwrap();
            assert_eq!((record.cell_fall, record.fall_state.as_deref()), (Some(0.3544), Some("CLK=0")));
            assert_eq!((record.fall_transition, record.fall_transition_state.as_deref()), (Some(0.0202), Some("CLK=1")));
            assert_eq!((record.cell_rise, record.rise_state.as_deref(), record.rise_transition), (None, None, None));
            assert_eq!(record.by_state.len(), 2);
        }
        assert!(largest(&arc, 0.0966, 0.001, &[]).is_err());
    }

    #[test]
    fn two_sided_arcs_take_each_table_in_both_orders() {
        let arc = two_states("rising_edge", ["one", "two"]);
        let at = |rise: f64, rise_slew: f64, fall: f64, fall_slew: f64| DelayPoint {
            cell_rise: Some(rise),
            cell_fall: Some(fall),
            rise_transition: Some(rise_slew),
            fall_transition: Some(fall_slew),
        };
        let list = vec![(0, at(0.30, 0.040, 0.20, 0.031), "a".to_string()), (1, at(0.29, 0.041, 0.25, 0.030), "b".to_string())];
        for order in [list.clone(), list.into_iter().rev().collect()] {
            let record = largest(&arc, 0.1, 0.01, &order).unwrap();
            assert_eq!((record.cell_rise, record.rise_state.as_deref()), (Some(0.30), Some("one")));
            assert_eq!((record.rise_transition, record.rise_transition_state.as_deref()), (Some(0.041), Some("two")));
            assert_eq!((record.cell_fall, record.fall_state.as_deref()), (Some(0.25), Some("two")));
            assert_eq!((record.fall_transition, record.fall_transition_state.as_deref()), (Some(0.031), Some("one")));
        }
    }

    #[test]
    fn a_missing_state_or_edge_fails() {
        let arc = two_states("clear", ["CLK=0", "CLK=1"]);
        let fall = |delay: f64, slew: f64| DelayPoint { cell_rise: None, cell_fall: Some(delay), rise_transition: None, fall_transition: Some(slew) };
        let list = vec![(0, fall(0.3544, 0.0168), "a".to_string()), (1, fall(0.3258, 0.0202), "b".to_string())];

        // one state not measured, or measured twice
        let error = largest(&arc, 0.0966, 0.001, &list[..1]).unwrap_err();
        assert!(error.to_string().contains("missing: CLK=1"), "{error}");
        assert!(largest(&arc, 0.0966, 0.001, &[list[0].clone(), list[0].clone()]).is_err());

        // a state that lost the delay or the slew of the edge the arc writes
        for lose in [0, 1] {
            let mut broken = list.clone();
            if lose == 0 {
                broken[1].1.cell_fall = None;
            } else {
                broken[1].1.fall_transition = None;
            }
            let error = largest(&arc, 0.0966, 0.001, &broken).unwrap_err();
            assert!(error.to_string().contains("state `CLK=1` has no"), "{error}");
        }
    }

    #[test]
    fn one_sided_points_need_only_their_edge() {
        let vdd = 1.2;
        let figures: BTreeMap<String, f64> =
            [("delay_fall", 0.35e-9), ("slew_fall", 0.2e-9), ("start_fall", vdd), ("end_fall", 0.0)].iter().map(|(n, v)| (n.to_string(), *v)).collect();
        let found = point_at(vdd, &["fall"], &figures).unwrap();
        assert_eq!(found.cell_rise, None);
        assert!((found.cell_fall.unwrap() - 0.35).abs() < 1e-12);

        // the missing rise lines fail a two-sided arc, and a fall that never left the supply fails
        assert!(point_at(vdd, &["rise", "fall"], &figures).is_err());
        let mut stuck = figures.clone();
        stuck.insert("end_fall".into(), 0.9 * vdd);
        assert!(point_at(vdd, &["fall"], &stuck).is_err());
    }
}
