// Grid refinement: the midpoint rule along each axis, the pass limit, and one pass through ngspice

mod common;

use codrift::grid::{key, misses, Grid, Values, REFINE_ABS, REFINE_PCT};
use codrift::measure::{delay, Session};
use codrift::pool::Pool;
use std::path::Path;

/// A 2x2 grid whose one midpoint along `axis` lies `offset` ns off the chord of a flat table at `base` ns.
fn judged(axis: usize, base: f64, offset: f64) -> (Vec<f64>, Vec<f64>) {
    let mut grid = Grid::new(vec![0.0, 2.0], vec![0.0, 1.0]).unwrap();
    let candidates = grid.candidates();
    let mut values = Values::new();
    for (x, y) in grid.points().into_iter().chain(candidates.points(&grid)) {
        let on_midpoint = if axis == 1 { x == 1.0 } else { y == 0.5 };
        values.insert(key(x, y), vec![base + if on_midpoint { offset } else { 0.0 }]);
    }
    grid.judge(&candidates, &values).unwrap()
}

#[test]
fn a_midpoint_just_inside_the_rule_stays_out_and_just_past_is_kept_along_each_axis() {
    assert_eq!((REFINE_PCT, REFINE_ABS), (2.5, 0.001));
    // (table value, offset, kept): 2.5 percent of the measured value above 40 ps, 1 ps below
    let cases = [
        (0.100, 0.00255, false),
        (0.100, 0.00257, true),
        (0.100, -0.00243, false),
        (0.100, -0.00245, true),
        (0.010, 0.00099, false),
        (0.010, 0.00101, true),
        (0.010, -0.00099, false),
        (0.010, -0.00101, true),
    ];
    for (base, offset, kept) in cases {
        let (kept_1, kept_2) = judged(1, base, offset);
        assert_eq!((kept_1 == vec![1.0], kept_2.is_empty()), (kept, true), "axis 1, {base} ns off by {offset} ns");
        let (kept_1, kept_2) = judged(2, base, offset);
        assert_eq!((kept_1.is_empty(), kept_2 == vec![0.5]), (true, kept), "axis 2, {base} ns off by {offset} ns");
    }
}

#[test]
fn a_midpoint_without_a_value_fails() {
    let mut grid = Grid::new(vec![0.0, 2.0], vec![0.0, 1.0]).unwrap();
    let candidates = grid.candidates();
    let mut values = Values::new();
    for (x, y) in grid.points() {
        values.insert(key(x, y), vec![0.1]);
    }
    let error = format!("{:#}", grid.judge(&candidates, &values).unwrap_err());
    assert!(error.contains("no value measured"), "{error}");
}

type Setup = common::CellSetup;

fn setup() -> Setup {
    common::cell_setup("sg13g2_buf_2")
}

/// sg13g2_buf_2 A to X on a 2x2 grid with `passes` refinement passes, in
/// `project`'s cache: the arc, the refinement log and the decks from the cache.
fn refine(setup: &Setup, passes: usize, project: &Path) -> (codrift::results::ArcResult, Vec<String>, usize) {
    let bench = setup.bench();
    let models = setup.kit.model_closure(&setup.kit.corner.section).unwrap();
    let ngspice = codrift::kit::ngspice_version().unwrap();
    let pool = Pool::new(common::environment(&setup.kit, 600), project, models, ngspice, 2, project.join(format!("work{passes}"))).unwrap();
    let session = Session::new(&pool, passes);
    let grid = Grid::new(vec![0.0186, 2.5074], vec![0.001, 0.3]).unwrap();
    let mut arcs = delay::measure_arcs(&session, &bench, vec![grid]).unwrap();
    let notes = session.notes.lock().unwrap().clone();
    let cached = pool.tally.lock().unwrap().cached;
    (arcs.remove(0), notes, cached)
}

#[test]
fn one_refinement_pass_through_ngspice_keeps_what_the_rule_says_and_stops_at_its_limit() {
    let setup = setup();
    let project = common::folder("refine");
    std::fs::create_dir_all(&project).unwrap();
    let (arc, notes, _) = refine(&setup, 1, &project);
    for line in &notes {
        eprintln!("{line}");
    }
    assert!(notes.iter().any(|n| n.contains("delay pass 1")) && !notes.iter().any(|n| n.contains("pass 2")), "{notes:?}");

    // the slew midpoint judged again from the written values, table by table
    let value = |slew: f64, load: f64| arc.delays.iter().find(|r| key(r.slew, r.load) == key(slew, load)).map(|r| r.tables().into_iter().map(|(_, v)| v).collect::<Vec<_>>());
    let middle = 0.5 * (0.0186 + 2.5074);
    let (a, b, m) = (value(0.0186, 0.001).unwrap(), value(2.5074, 0.001).unwrap(), value(middle, 0.001));
    let kept = arc.index_1.len() == 3;
    assert_eq!(kept, m.is_some(), "index_1 {:?}", arc.index_1);
    if let Some(m) = m {
        let by_hand = (0..m.len()).any(|k| misses(m[k], 0.5 * (a[k] + b[k]), 2.5, 0.001));
        assert!(by_hand, "the slew midpoint was kept, but no table misses its chord: {a:?} {m:?} {b:?}");
        let line = notes.iter().find(|n| n.contains("axis 1 midpoint")).unwrap();
        assert!(line.ends_with(", kept"), "{line}");
    }
    assert!(kept, "the slew midpoint of sg13g2_buf_2 from 18.6 ps to 2.5 ns was expected to miss its chord");

    // a second pass takes the first from the cache and judges the new intervals
    let (again, notes, cached) = refine(&setup, 2, &project);
    assert!(notes.iter().any(|n| n.contains("delay pass 2")), "{notes:?}");
    assert!(cached > 0, "the second run took no deck from the cache");
    assert!(again.index_1.len() >= arc.index_1.len());
}
