// Run report

use crate::liberty::{lookup::lookup, ShippedCell};
use crate::measure::constraint::RESOLUTION;
use crate::pool::Tally;
use crate::results::{arc_id, CellResult, SearchRecord};
use crate::shape::{Along, Fall};
use anyhow::Result;
use std::fmt::Write as _;
use std::path::Path;

/// What the report says of the run itself.
pub struct About<'a> {
    pub name: &'a str,
    pub command_line: &'a str,
    pub corner: &'a str,
    pub temp: f64,
    pub reltol: f64,
    pub method: &'a str,
    pub jobs: usize,
}

/// Probe counts of a set of searches against plain bisection from the same brackets.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct ProbeTally {
    pub searches: usize,
    pub probes: usize,
    pub bisection: usize,
    pub widened: usize,
    pub most: usize,
}

impl ProbeTally {
    pub fn add(&mut self, search: &SearchRecord) {
        self.searches += 1;
        self.probes += search.search.probes;
        self.bisection += search.search.bisection_count(RESOLUTION * 1e9);
        self.widened += usize::from(search.search.widened > 0);
        self.most = self.most.max(search.search.probes);
    }

    pub fn mean(&self) -> f64 {
        self.probes as f64 / self.searches.max(1) as f64
    }

    pub fn mean_bisection(&self) -> f64 {
        self.bisection as f64 / self.searches.max(1) as f64
    }
}

/// Probe tallies of every search of the cells, by check kind and by starting rule.
pub fn probe_tallies(cells: &[&CellResult]) -> std::collections::BTreeMap<(String, String), ProbeTally> {
    let mut tallies = std::collections::BTreeMap::new();
    for result in cells {
        for arc in &result.arcs {
            for record in &arc.constraints {
                for search in &record.searches {
                    tallies.entry((search.check.clone(), search.start.clone())).or_insert_with(ProbeTally::default).add(search);
                    tallies.entry((search.check.clone(), "all".to_string())).or_insert_with(ProbeTally::default).add(search);
                }
            }
        }
    }
    tallies
}

pub fn median(values: &mut [f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    values.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let n = values.len();
    Some(if n % 2 == 1 { values[n / 2] } else { 0.5 * (values[n / 2 - 1] + values[n / 2]) })
}

/// CPU seconds of this process itself, its children left out.
pub fn own_cpu_seconds() -> Option<f64> {
    let stat = std::fs::read_to_string("/proc/self/stat").ok()?;
    let after = stat.rsplit_once(')')?.1;
    let fields: Vec<&str> = after.split_whitespace().collect();
    let user: f64 = fields.get(11)?.parse().ok()?;
    let system: f64 = fields.get(12)?.parse().ok()?;
    let ticks = std::process::Command::new("getconf")
        .arg("CLK_TCK")
        .output()
        .ok()
        .and_then(|o| String::from_utf8_lossy(&o.stdout).trim().parse::<f64>().ok())
        .unwrap_or(100.0);
    Some((user + system) / ticks)
}

/// The largest change (after - before) over paired values, with its index; the
/// later of two equal changes is taken.
pub fn largest_change(pairs: &[(f64, f64)]) -> Option<(usize, f64)> {
    let mut worst: Option<(usize, f64)> = None;
    for (index, (before, after)) in pairs.iter().enumerate() {
        let change = after - before;
        if worst.map_or(true, |(_, w)| change.abs() >= w.abs()) {
            worst = Some((index, change));
        }
    }
    worst
}

/// Largest move of a value list at step `s` against the next finer step and
/// against the finest, with the number of steps that gave no value.
pub fn step_moves(lists: &[&Vec<Option<f64>>], s: usize) -> (f64, f64, usize) {
    let (mut half, mut finest, mut refused) = (0.0f64, 0.0f64, 0);
    for list in lists {
        let Some(value) = list[s] else {
            refused += 1;
            continue;
        };
        if let Some(Some(next)) = list.get(s + 1) {
            half = half.max((value - next).abs());
        }
        if let Some(Some(last)) = list.last() {
            finest = finest.max((value - last).abs());
        }
    }
    (half, finest, refused)
}

/// One table whose points were measured in more than one side state.
#[derive(Clone, Debug, PartialEq)]
pub struct SideStates {
    pub arc: String,
    pub table: &'static str,
    pub states: usize,
    /// largest spread between the states at one point (ns), and that point
    pub spread: f64,
    pub at: (f64, f64),
    /// points each written state set, most first
    pub written: Vec<(String, usize)>,
}

/// Side-state spread of every table of a cell that has more than one state.
pub fn side_states(result: &CellResult) -> Vec<SideStates> {
    let mut rows = Vec::new();
    let mut add = |arc: String, table: &'static str, points: Vec<((f64, f64), Vec<(String, f64)>, String)>| {
        let states: std::collections::BTreeSet<&String> = points.iter().flat_map(|(_, list, _)| list.iter().map(|(s, _)| s)).collect();
        if states.len() < 2 {
            return;
        }
        let mut row = SideStates { arc, table, states: states.len(), spread: -1.0, at: (0.0, 0.0), written: Vec::new() };
        let mut counts: std::collections::BTreeMap<String, usize> = std::collections::BTreeMap::new();
        for (at, list, written) in &points {
            let high = list.iter().map(|(_, v)| *v).fold(f64::MIN, f64::max);
            let low = list.iter().map(|(_, v)| *v).fold(f64::MAX, f64::min);
            if high - low > row.spread {
                row.spread = high - low;
                row.at = *at;
            }
            *counts.entry(written.clone()).or_default() += 1;
        }
        row.written = counts.into_iter().collect();
        row.written.sort_by(|a, b| b.1.cmp(&a.1).then(a.0.cmp(&b.0)));
        rows.push(row);
    };
    for arc in &result.arcs {
        let id = arc_id(&result.cell, arc);
        type Pick = fn(&crate::results::StateDelay) -> Option<f64>;
        type Written = fn(&crate::results::DelayRecord) -> Option<String>;
        let tables: [(&'static str, Pick, Written); 4] = [
            ("cell_rise", |s| s.cell_rise, |r| r.rise_state.clone()),
            ("rise_transition", |s| s.rise_transition, |r| r.rise_transition_state.clone()),
            ("cell_fall", |s| s.cell_fall, |r| r.fall_state.clone()),
            ("fall_transition", |s| s.fall_transition, |r| r.fall_transition_state.clone()),
        ];
        for (table, pick, written) in tables {
            let points: Vec<_> = arc
                .delays
                .iter()
                .filter(|r| !r.by_state.is_empty())
                .filter_map(|r| {
                    let list: Vec<(String, f64)> = r.by_state.iter().filter_map(|s| pick(s).map(|v| (s.state.clone(), v))).collect();
                    let written = written(r)?;
                    (!list.is_empty()).then_some(((r.slew, r.load), list, written))
                })
                .collect();
            add(id.clone(), table, points);
        }
        for (table, data) in [("rise_constraint", "rise"), ("fall_constraint", "fall")] {
            let points: Vec<_> = arc
                .constraints
                .iter()
                .filter_map(|r| {
                    let list: Vec<(String, f64)> = r.searches.iter().filter(|s| s.data == data).map(|s| (s.state.clone(), s.search.value)).collect();
                    let written = if data == "rise" { r.rise_state.clone() } else { r.fall_state.clone() }?;
                    (!list.is_empty()).then_some(((r.data_slew, r.clock_slew), list, written))
                })
                .collect();
            add(id.clone(), table, points);
        }
    }
    rows
}

/// Relative errors of the kit points of every delay and slew table against the kit's own.
pub fn kit_errors(result: &CellResult, shipped: &ShippedCell) -> Vec<(String, f64)> {
    let mut errors = Vec::new();
    for arc in result.arcs.iter().filter(|a| !a.delays.is_empty()) {
        let Some(kit_arc) =
            shipped.arcs.iter().find(|k| k.pin == arc.pin && k.related_pin == arc.related_pin && k.timing_type == arc.timing_type && k.when == arc.when)
        else {
            continue;
        };
        for record in &arc.delays {
            let on_kit_grid = arc.kit_index_1.iter().any(|x| (x - record.slew).abs() < 1e-12)
                && arc.kit_index_2.iter().any(|y| (y - record.load).abs() < 1e-12);
            if !on_kit_grid {
                continue;
            }
            for (kind, value) in record.tables() {
                if let Some(table) = kit_arc.tables.iter().find(|t| t.kind == kind) {
                    if let Ok(kit_value) = lookup(table, record.slew, record.load) {
                        errors.push((format!("{} {kind}", arc_id(&result.cell, arc)), (value - kit_value) / kit_value));
                    }
                }
            }
        }
    }
    errors
}

/// Rows of the falls section: each arc's tables that fall along one axis, with
/// their step count and largest drop.
pub fn fall_rows(falls: &[(String, Vec<Fall>)]) -> Vec<(String, String, Along, usize, Fall)> {
    let mut rows: Vec<(String, String, Along, usize, Fall)> = Vec::new();
    for (arc, list) in falls {
        for fall in list {
            match rows.iter_mut().find(|r| &r.0 == arc && r.1 == fall.table && r.2 == fall.along) {
                Some(row) => {
                    row.3 += 1;
                    if fall.drop > row.4.drop {
                        row.4 = fall.clone();
                    }
                }
                None => rows.push((arc.clone(), fall.table.clone(), fall.along, 1, fall.clone())),
            }
        }
    }
    rows
}

pub fn write(
    folder: &Path,
    options: &About,
    cells: &[(CellResult, ShippedCell)],
    tally: &Tally,
    wall_seconds: f64,
    leave_out: &[String],
    falls: &[(String, Vec<Fall>)],
) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# codrift run {}\n", options.name)?;
    writeln!(text, "Command: `{}`\n", options.command_line)?;
    writeln!(text, "Corner {} at {} °C, reltol {}, method {}.\n", options.corner, options.temp, options.reltol, options.method)?;

    // arcs and grids
    writeln!(text, "## Arcs\n")?;
    writeln!(text, "| arc | grid | kit grid | written |")?;
    writeln!(text, "|---|---|---|---|")?;
    for (result, _) in cells {
        for arc in &result.arcs {
            let id = arc_id(&result.cell, arc);
            let falls_with_load = falls.iter().any(|(arc, list)| arc == &id && list.iter().any(|f| f.along == Along::Load));
            let written = match (leave_out.contains(&id), falls_with_load) {
                (_, true) => "left out (falls as the load grows)",
                (true, false) => "left out (signoff/pending)",
                (false, false) => "yes",
            };
            writeln!(
                text,
                "| {id} | {}x{} | {}x{} | {written} |",
                arc.index_1.len(),
                arc.index_2.len(),
                arc.kit_index_1.len(),
                arc.kit_index_2.len()
            )?;
        }
    }

    // kit comparison
    writeln!(text, "\n## Delay and slew against the kit's tables\n")?;
    writeln!(text, "The kit's values are read for this comparison only. Errors are (codrift - kit) / kit at the kit's own grid points.\n")?;
    writeln!(text, "| cell | points | median abs error | worst error | worst point |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    for (result, shipped) in cells {
        let errors = kit_errors(result, shipped);
        let mut absolute: Vec<f64> = errors.iter().map(|(_, e)| e.abs()).collect();
        let worst = errors.iter().max_by(|a, b| a.1.abs().partial_cmp(&b.1.abs()).unwrap());
        if let (Some(med), Some(worst)) = (median(&mut absolute), worst) {
            writeln!(text, "| {} | {} | {:.1}% | {:+.1}% | {} |", result.cell, errors.len(), 100.0 * med, 100.0 * worst.1, worst.0)?;
        }
    }

    // tables that fall
    writeln!(text, "\n## Tables that fall\n")?;
    writeln!(text, "Delay and slew tables whose printed value falls as the load or the slew grows. An arc whose table falls as the load grows is left out of the written library.\n")?;
    writeln!(text, "| arc | table | grows | steps that fall | largest drop | at |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    let rows = fall_rows(falls);
    for (arc, table, along, steps, worst) in &rows {
        let (grows, other) = match along {
            Along::Load => ("load", "slew"),
            Along::Slew => ("slew", "load"),
        };
        writeln!(text, "| {arc} | {table} | {grows} | {steps} | {:.3} ps | {} to {} at {other} {} |", worst.drop * 1e3, worst.from, worst.to, worst.at)?;
    }
    if rows.is_empty() {
        writeln!(text, "| none | | | | | |")?;
    }

    // side states
    writeln!(text, "\n## Side states\n")?;
    writeln!(text, "Tables measured in more than one side state: the largest spread between the states at one point, and how many points each written state set.\n")?;
    writeln!(text, "| arc | table | states | largest spread | at | written from |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (result, _) in cells {
        for row in side_states(result) {
            let written: Vec<String> = row.written.iter().map(|(state, count)| format!("`{state}` {count}")).collect();
            writeln!(text, "| {} | {} | {} | {:.2} ps | ({}, {}) | {} |", row.arc, row.table, row.states, row.spread * 1e3, row.at.0, row.at.1, written.join(", "))?;
        }
    }

    // searches
    writeln!(text, "\n## Constraint searches\n")?;
    writeln!(text, "| arc | points | searches | mean probes | max probes | widened |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    let mut all_probes = Vec::new();
    for (result, _) in cells {
        for arc in result.arcs.iter().filter(|a| !a.constraints.is_empty()) {
            let probes: Vec<usize> = arc.constraints.iter().flat_map(|c| c.searches.iter().map(|s| s.search.probes)).collect();
            let widened: usize = arc.constraints.iter().flat_map(|c| c.searches.iter().map(|s| s.search.widened)).sum();
            all_probes.extend(probes.iter().copied());
            let mean = probes.iter().sum::<usize>() as f64 / probes.len().max(1) as f64;
            writeln!(
                text,
                "| {} | {} | {} | {mean:.1} | {} | {widened} |",
                arc_id(&result.cell, arc),
                arc.constraints.len(),
                probes.len(),
                probes.iter().max().unwrap_or(&0)
            )?;
        }
    }
    let mean_probes = all_probes.iter().sum::<usize>() as f64 / all_probes.len().max(1) as f64;

    // probes against bisection
    writeln!(text, "\n## Probes by check kind\n")?;
    writeln!(text, "Bisection counts are the probes that plain midpoint steps would take from the same starting bracket: both ends, the same widenings, and halvings down to the 0.25 ps resolution.\n")?;
    writeln!(text, "| check | start | searches | mean probes | mean bisection count | widened | max probes |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    let results: Vec<&CellResult> = cells.iter().map(|(r, _)| r).collect();
    for ((check, start), t) in probe_tallies(&results) {
        writeln!(text, "| {check} | {start} | {} | {:.2} | {:.2} | {} | {} |", t.searches, t.mean(), t.mean_bisection(), t.widened, t.most)?;
    }

    // side states left out
    let screened: usize = results.iter().flat_map(|r| &r.arcs).flat_map(|a| &a.constraints).map(|c| c.screened.len()).sum();
    writeln!(
        text,
        "\n{screened} searches of side states were left out at refined points, because each lay more than 2 ps below the winning state at every kit point of its table. `codrift check` searches every state at the one-third points.\n"
    )?;

    // effort
    let own = own_cpu_seconds();
    writeln!(text, "\n## Effort\n")?;
    writeln!(text, "| figure | value |")?;
    writeln!(text, "|---|---|")?;
    writeln!(text, "| decks | {} |", tally.decks)?;
    writeln!(text, "| simulated | {} |", tally.simulated)?;
    writeln!(text, "| from the cache | {} |", tally.cached)?;
    writeln!(text, "| failed | {} |", tally.failed)?;
    writeln!(text, "| workers | {} |", options.jobs)?;
    writeln!(text, "| wall time | {:.1} s |", wall_seconds)?;
    writeln!(text, "| summed ngspice time | {:.1} s |", tally.ngspice_seconds)?;
    writeln!(text, "| ngspice time recorded with the cached decks | {:.1} s |", tally.cached_seconds)?;
    if let Some(own) = own {
        let share = if tally.ngspice_seconds > 0.0 { format!("{:.2}%", 100.0 * own / tally.ngspice_seconds) } else { "no simulation".into() };
        writeln!(text, "| codrift CPU time | {own:.2} s ({share} of ngspice time) |")?;
    }
    writeln!(text, "| probes per constraint search | mean {mean_probes:.1}, max {} |", all_probes.iter().max().unwrap_or(&0))?;

    // effort by cell
    writeln!(text, "\n## Effort by cell\n")?;
    writeln!(text, "| cell | decks | simulated | ngspice time | ngspice time recorded with the cached decks |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    for (cell, effort) in &tally.cells {
        writeln!(text, "| {cell} | {} | {} | {:.1} s | {:.1} s |", effort.decks, effort.simulated, effort.ngspice_seconds, effort.cached_seconds)?;
    }
    std::fs::write(folder.join("report.md"), &text)?;
    eprintln!(
        "run {}: {} decks, {} simulated, {} from the cache, {:.1} s wall, {:.1} s ngspice{}",
        options.name,
        tally.decks,
        tally.simulated,
        tally.cached,
        wall_seconds,
        tally.ngspice_seconds,
        own.map(|o| format!(", {o:.2} s codrift CPU")).unwrap_or_default()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn probe_tally_counts_bisection_from_the_bracket() {
        let record = |probes: usize, width: f64| SearchRecord {
            data: "rise".into(),
            state: String::new(),
            check: "transition".into(),
            start: "between".into(),
            key: String::new(),
            search: crate::results::Search {
                value: 0.0,
                bracket_pass: 0.0,
                bracket_fail: 0.0,
                probes,
                widened: 0,
                search_width: width,
                ref_delay: None,
            },
        };
        let mut tally = ProbeTally::default();
        tally.add(&record(5, 0.004));
        tally.add(&record(9, 0.040));
        // 4 ps: 2 ends and 4 halvings; 40 ps: 2 ends and 8 halvings
        assert_eq!((tally.searches, tally.probes, tally.bisection, tally.most), (2, 14, 16, 9));
        assert_eq!(tally.mean_bisection(), 8.0);
    }

    #[test]
    fn side_state_spread_takes_the_widest_point_in_both_orders() {
        use crate::results::{ArcResult, DelayRecord, StateDelay};
        let record = |slew: f64, low: f64, high: f64, reversed: bool| {
            let mut by_state = vec![
                StateDelay { state: "CLK=0".into(), cell_rise: None, cell_fall: Some(high), rise_transition: None, fall_transition: Some(0.020) },
                StateDelay { state: "CLK=1".into(), cell_rise: None, cell_fall: Some(low), rise_transition: None, fall_transition: Some(0.024 + slew / 100.0) },
            ];
            if reversed {
                by_state.reverse();
            }
            DelayRecord {
                slew,
                load: 0.01,
                cell_rise: None,
                cell_fall: Some(high),
                rise_transition: None,
                fall_transition: Some(0.024 + slew / 100.0),
                rise_state: None,
                fall_state: Some("CLK=0".into()),
                rise_transition_state: None,
                fall_transition_state: Some("CLK=1".into()),
                keys: Vec::new(),
                by_state,
            }
        };
        for reversed in [false, true] {
            let arc = ArcResult {
                pin: "Q".into(),
                related_pin: "RESET_B".into(),
                timing_type: "clear".into(),
                timing_sense: Some("positive_unate".into()),
                when: None,
                index_1: vec![0.1, 0.5],
                index_2: vec![0.01],
                kit_index_1: vec![0.1, 0.5],
                kit_index_2: vec![0.01],
                delays: vec![record(0.1, 0.30, 0.33, reversed), record(0.5, 0.40, 0.41, reversed)],
                constraints: Vec::new(),
            };
            let result = CellResult { cell: "sg13g2_dfrbp_2".into(), corner: "mos_tt".into(), temp: 27.0, vdd: 1.2, capacitance: Vec::new(), arcs: vec![arc] };
            let rows = side_states(&result);
            assert_eq!(rows.len(), 2, "cell_fall and fall_transition, and no rise tables");
            assert_eq!(rows[0].table, "cell_fall");
            assert!((rows[0].spread - 0.03).abs() < 1e-12);
            assert_eq!(rows[0].at, (0.1, 0.01));
            assert_eq!(rows[0].written, vec![("CLK=0".to_string(), 2)]);

            // the slew table names its own state, the faster delay's
            assert_eq!(rows[1].table, "fall_transition");
            assert!((rows[1].spread - 0.009).abs() < 1e-12, "{}", rows[1].spread);
            assert_eq!(rows[1].at, (0.5, 0.01));
            assert_eq!(rows[1].written, vec![("CLK=1".to_string(), 2)]);
        }
    }

    #[test]
    fn fall_rows_count_steps_and_keep_the_largest_in_both_orders() {
        let fall = |drop: f64, along: Along, at: f64| Fall { table: "rise_transition".into(), along, drop, at, from: 0.174, to: 0.193 };
        let list = vec![fall(0.0119, Along::Slew, 0.001), fall(0.0035, Along::Slew, 0.0234), fall(0.0004, Along::Load, 0.5)];
        for order in [list.clone(), list.iter().cloned().rev().collect()] {
            let rows = fall_rows(&[("sg13g2_dfrbp_2/Q_N/RESET_B/preset".to_string(), order)]);
            assert_eq!(rows.len(), 2, "one row along each axis");
            let slew = rows.iter().find(|r| r.2 == Along::Slew).unwrap();
            assert_eq!((slew.3, slew.4.drop, slew.4.at), (2, 0.0119, 0.001));
            let load = rows.iter().find(|r| r.2 == Along::Load).unwrap();
            assert_eq!((load.3, load.4.drop), (1, 0.0004));
        }
        assert!(fall_rows(&[]).is_empty());
    }

    #[test]
    fn largest_change_in_both_orders() {
        assert_eq!(largest_change(&[(1.0, 1.5), (2.0, 1.0)]), Some((1, -1.0)));
        assert_eq!(largest_change(&[(2.0, 1.0), (1.0, 1.5)]), Some((0, -1.0)));
        assert_eq!(largest_change(&[]), None);
    }

    #[test]
    fn step_moves_in_both_orders() {
        let a = vec![Some(10.0), Some(10.4), Some(10.5)];
        let b = vec![Some(20.0), Some(19.1), Some(19.0)];
        let (half, finest, refused) = step_moves(&[&a, &b], 0);
        assert!((half - 0.9).abs() < 1e-12 && (finest - 1.0).abs() < 1e-12 && refused == 0);
        let (half, finest, _) = step_moves(&[&b, &a], 0);
        assert!((half - 0.9).abs() < 1e-12 && (finest - 1.0).abs() < 1e-12);
        let gap = vec![None, Some(1.0), Some(1.0)];
        assert_eq!(step_moves(&[&gap], 0).2, 1);
    }

    #[test]
    fn median_of_odd_and_even() {
        assert_eq!(median(&mut [3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&mut [4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&mut []), None);
    }
}
