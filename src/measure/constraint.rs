// Constraint decks and their searches

use super::{Bench, NS};

/// Print step of a search: 2 ps for sharp edges, up to 5 ps for slow ones. The
/// step bounds the solver's own step, and at 10 ps a latch's decision moved a
/// setup by 2 ps where 5 ps moved it by 0.3 ps.
pub fn print_step(shortest_ramp: f64) -> f64 {
    (shortest_ramp / 200.0).clamp(2e-12, 5e-12)
}
use crate::cell::{clock_edge_of, parse_levels, sense_of, ConstraintArc, ConstraintEdge};
use crate::deck::number;
use crate::pool::Job;
use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};
use serde_json::json;
use std::collections::BTreeMap;

/// Search limits: stop below 0.1 ps, after 40 probes, or after 4 widenings.
pub const RESOLUTION: f64 = 0.1e-12;
pub const MAX_PROBES: usize = 40;
pub const MAX_WIDEN: usize = 4;

/// A finished search, in ns.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Search {
    pub value: f64,
    pub bracket_pass: f64,
    pub bracket_fail: f64,
    pub probes: usize,
    pub widened: usize,
    pub ref_delay: Option<f64>,
}

/// Where the search starts: the full window, or a bracket around a known value (ns).
#[derive(Clone, Copy, Debug)]
pub enum Start {
    Window,
    Around(f64, f64),
    /// two separations to simulate once each, no search: (passes, fails)
    Direct(f64, f64),
}

fn error_meaning(code: f64) -> &'static str {
    match code as i64 {
        1 => "the reference run at a long separation failed its own check",
        2 => "the pass end of the bracket never passed",
        3 => "the fail end of the bracket never failed",
        4 => "the probe limit was reached before the resolution",
        _ => "an unknown search error",
    }
}

pub fn job(bench: &Bench, arc: &ConstraintArc, edge: &ConstraintEdge, data_slew: f64, clock_slew: f64, start: Start, label: &str) -> Result<Job> {
    let sense = sense_of(&arc.timing_type)?;
    let clock_rises = clock_edge_of(&arc.timing_type)? == "rise";
    let data_rises = edge.data == "rise";
    let clock_ramp = bench.ramp(clock_slew, clock_rises);
    let data_ramp = bench.ramp(data_slew, data_rises);

    // other inputs held
    let mut levels = parse_levels(&edge.state)?;
    for pin in bench.cell.inputs() {
        if pin.name != arc.pin && pin.name != arc.related_pin {
            levels.entry(pin.name.clone()).or_insert(0);
        }
    }

    // bracket in seconds
    let window = 1.0 * NS + 2.0 * (clock_ramp + data_ramp);
    let (x_pass, x_fail, resolution, max_probes, max_widen) = match start {
        Start::Window => (window, -window, RESOLUTION, MAX_PROBES, MAX_WIDEN),
        Start::Around(pass, fail) => (pass * NS, fail * NS, RESOLUTION, MAX_PROBES, MAX_WIDEN),
        Start::Direct(pass, fail) => (pass * NS, fail * NS, 1.0, 0, 0),
    };
    if !(x_pass > x_fail) {
        bail!("{label}: bracket pass end {x_pass:e} is not above fail end {x_fail:e}");
    }
    let x_ref = (1.0 * NS + clock_ramp + data_ramp).max(x_pass + 0.3 * NS);

    let level = |value: u8| bench.level(value);
    let title = format!(
        "codrift constraint {} {} {} to {} data {} slews {data_slew} {clock_slew}",
        bench.cell.cell, arc.pin, arc.timing_type, arc.related_pin, edge.data
    );
    let deck = bench.render(
        "constraint.sp",
        &title,
        json!({
            "loads": bench.loads(None),
            "statics": bench.statics(&levels),
            "clock_pin": arc.related_pin,
            "clock_v0": level(if clock_rises { 0 } else { 1 }),
            "clock_v1": level(if clock_rises { 1 } else { 0 }),
            "clock_ramp": number(clock_ramp),
            "clock_back": if arc.clock_back { 1 } else { 0 },
            "clock_width": number(0.5 * NS + clock_ramp),
            "data_pin": arc.pin,
            "data_v0": level(if data_rises { 0 } else { 1 }),
            "data_v1": level(if data_rises { 1 } else { 0 }),
            "data_ramp": number(data_ramp),
            "sense": sense,
            "lead": number(0.2 * NS),
            "tail": number(if arc.clock_back { 0.05 * NS } else { 0.8 * NS + 0.5 * clock_ramp.max(data_ramp) }),
            "out_node": edge.output,
            "check": edge.check,
            "out_target": level(edge.target),
            "ref_edge": edge.ref_edge.clone().unwrap_or_else(|| "clock".into()),
            "keep_until": edge.keep_until,
            "x_ref": number(x_ref),
            "x_pass": number(x_pass),
            "x_fail": number(x_fail),
            "resolution": number(resolution),
            "max_probes": max_probes,
            "max_widen": max_widen,
            "tstep": number(print_step(clock_ramp.min(data_ramp))),
        }),
    )?;
    let mut required = vec!["search_ok".to_string(), "probes".to_string(), "runs".to_string(), "complete_runs".to_string()];
    if edge.check == "transition" {
        required.push("ref_delay".to_string());
    }
    Ok(Job { label: label.to_string(), deck, required })
}

fn probes(figures: &BTreeMap<String, f64>) -> Result<Vec<(f64, f64)>> {
    let count = figures.get("probes").copied().ok_or_else(|| anyhow!("no `probes` line"))?;
    if count < 0.0 || count.fract() != 0.0 {
        bail!("probes = {count} is not a count");
    }
    let count = count as usize;
    let mut list = Vec::new();
    for k in 1..=count {
        let x = figures.get(&format!("probe_{k}_x")).copied();
        let margin = figures.get(&format!("probe_{k}_margin")).copied();
        match (x, margin) {
            (Some(x), Some(margin)) => list.push((x, margin)),
            _ => bail!("probe {k} of {count} is missing its x or margin line"),
        }
    }
    if figures.contains_key(&format!("probe_{}_x", count + 1)) {
        bail!("more probe lines than probes = {count}");
    }
    Ok(list)
}

/// Read a finished search and refuse it unless its convergence lines agree.
pub fn parse(figures: &BTreeMap<String, f64>) -> Result<Search> {
    let ok = figures.get("search_ok").copied().ok_or_else(|| anyhow!("no `search_ok` line"))?;
    if ok != 1.0 {
        let code = figures.get("search_error").copied().unwrap_or(-1.0);
        bail!("search failed (code {code}): {}", error_meaning(code));
    }
    let list = probes(figures)?;
    let get = |name: &str| figures.get(name).copied().ok_or_else(|| anyhow!("no `{name}` line"));
    let value = get("constraint")?;
    let pass = get("bracket_pass")?;
    let fail = get("bracket_fail")?;
    let widened = get("widen_count")?;

    // convergence
    if pass != value {
        bail!("constraint {value:e} is not the bracket's pass end {pass:e}");
    }
    let width = pass - fail;
    if !(width > 0.0 && width <= RESOLUTION * 1.0001) {
        bail!("final bracket [{fail:e}, {pass:e}] is not within the {RESOLUTION:e} s resolution");
    }
    if list.len() > MAX_PROBES + 2 + 2 * MAX_WIDEN {
        bail!("{} probes exceed the limit", list.len());
    }
    if widened < 0.0 || widened > (2 * MAX_WIDEN) as f64 {
        bail!("widen_count = {widened} is out of range");
    }

    // the ends were simulated and judged as claimed, and no probe contradicts them
    // probe lines carry six digits, the bracket lines twelve
    let same = |a: f64, b: f64| (a - b).abs() <= 6e-6 * b.abs() + 1e-18;
    let pass_probe = list.iter().rev().find(|(x, m)| same(*x, pass) && *m > 0.0);
    let fail_probe = list.iter().rev().find(|(x, m)| same(*x, fail) && *m <= 0.0);
    match (pass_probe, fail_probe) {
        (Some((_, m_pass)), Some((_, m_fail))) if *m_pass > 0.0 && *m_fail <= 0.0 => {}
        _ => bail!("bracket ends [{fail:e}, {pass:e}] are not a simulated passing and failing probe"),
    }
    for (x, margin) in &list {
        if (*margin > 0.0 && *x < fail && !same(*x, fail)) || (*margin <= 0.0 && *x > pass && !same(*x, pass)) {
            bail!("probe at {x:e} (margin {margin}) contradicts the bracket [{fail:e}, {pass:e}]: the check is not monotone");
        }
    }
    Ok(Search {
        value: value / NS,
        bracket_pass: pass / NS,
        bracket_fail: fail / NS,
        probes: list.len(),
        widened: widened as usize,
        ref_delay: figures.get("ref_delay").map(|d| d / NS),
    })
}

/// Result of a direct pair of runs: whether value + step passed and value - step failed.
pub fn parse_direct(figures: &BTreeMap<String, f64>) -> Result<(bool, bool)> {
    let ok = figures.get("search_ok").copied().ok_or_else(|| anyhow!("no `search_ok` line"))?;
    if ok == 1.0 {
        return Ok((true, true));
    }
    match figures.get("search_error").copied() {
        Some(code) if code == 2.0 => Ok((false, figures.get("probe_2_margin").map(|m| *m <= 0.0).unwrap_or(false))),
        Some(code) if code == 3.0 => Ok((true, false)),
        Some(code) => bail!("direct run failed (code {code}): {}", error_meaning(code)),
        None => bail!("direct run printed search_ok = {ok} and no search_error"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(lines: &[(&str, f64)]) -> BTreeMap<String, f64> {
        lines.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    fn converged(fail: f64, pass: f64) -> Vec<(&'static str, f64)> {
        vec![
            ("search_ok", 1.0),
            ("constraint", pass),
            ("bracket_pass", pass),
            ("bracket_fail", fail),
            ("widen_count", 0.0),
            ("probes", 3.0),
            ("probe_1_x", 50e-12),
            ("probe_1_margin", 0.3),
            ("probe_2_x", -50e-12),
            ("probe_2_margin", -0.4),
            ("probe_3_x", pass),
            ("probe_3_margin", 0.01),
            ("probe_4_x", fail),
            ("probe_4_margin", -0.01),
        ]
    }

    #[test]
    fn converged_search_reads() {
        let mut lines = converged(20.0e-12, 20.05e-12);
        lines.retain(|(n, _)| *n != "probes");
        lines.push(("probes", 4.0));
        let search = parse(&figures(&lines)).unwrap();
        assert!((search.value - 0.02005).abs() < 1e-12);
        assert_eq!(search.probes, 4);
    }

    #[test]
    fn bracket_just_past_resolution_is_refused() {
        let mut lines = converged(20.0e-12, 20.1001e-12);
        lines.retain(|(n, _)| *n != "probes");
        lines.push(("probes", 4.0));
        let error = parse(&figures(&lines)).unwrap_err();
        assert!(error.to_string().contains("resolution"), "{error}");
    }

    #[test]
    fn probe_limit_and_missing_lines_fail() {
        let error = parse(&figures(&[("search_ok", 0.0), ("search_error", 4.0)])).unwrap_err();
        assert!(error.to_string().contains("probe limit"));
        let mut lines = converged(20.0e-12, 20.05e-12);
        lines.retain(|(n, _)| *n != "probe_2_margin");
        lines.retain(|(n, _)| *n != "probes");
        lines.push(("probes", 4.0));
        assert!(parse(&figures(&lines)).is_err());
        assert!(parse(&figures(&[])).is_err());
    }

    #[test]
    fn too_many_probes_are_refused() {
        let mut lines = vec![
            ("search_ok", 1.0),
            ("constraint", 1e-12),
            ("bracket_pass", 1e-12),
            ("bracket_fail", 0.95e-12),
            ("widen_count", 0.0),
        ];
        let count = MAX_PROBES + 2 + 2 * MAX_WIDEN + 1;
        let names: Vec<(String, String)> = (1..=count).map(|k| (format!("probe_{k}_x"), format!("probe_{k}_margin"))).collect();
        let mut map = figures(&lines);
        for (k, (x, m)) in names.iter().enumerate() {
            let value = if k == 0 { 1e-12 } else { 0.95e-12 };
            map.insert(x.clone(), value);
            map.insert(m.clone(), if k == 0 { 0.1 } else { -0.1 });
        }
        lines.clear();
        map.insert("probes".into(), count as f64);
        let error = parse(&map).unwrap_err();
        assert!(error.to_string().contains("exceed"), "{error}");
    }

    #[test]
    fn non_monotone_probe_is_refused() {
        let mut lines = converged(20.0e-12, 20.05e-12);
        lines.retain(|(n, _)| *n != "probes" && *n != "probe_1_margin");
        lines.push(("probes", 4.0));
        // a failing probe far above the pass end
        lines.push(("probe_1_margin", -0.2));
        let error = parse(&figures(&lines)).unwrap_err();
        assert!(error.to_string().contains("monotone"), "{error}");
    }

    #[test]
    fn direct_pairs_read_in_both_orders() {
        assert_eq!(parse_direct(&figures(&[("search_ok", 1.0)])).unwrap(), (true, true));
        assert_eq!(parse_direct(&figures(&[("search_ok", 0.0), ("search_error", 3.0)])).unwrap(), (true, false));
        assert_eq!(
            parse_direct(&figures(&[("search_ok", 0.0), ("search_error", 2.0), ("probe_2_margin", -0.1)])).unwrap(),
            (false, true)
        );
        assert!(parse_direct(&figures(&[("search_ok", 0.0), ("search_error", 1.0)])).is_err());
        assert!(parse_direct(&figures(&[])).is_err());
    }
}
