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

/// sg13g2_dlhq_1 with its GATE pulse-width grid cut to the kit's first two slews.
fn latch_on_two_slews() -> Setup {
    let mut setup = common::cell_setup("sg13g2_dlhq_1");
    let arc = setup.shipped.arcs.iter_mut().find(|a| a.pin == "GATE" && a.timing_type == "min_pulse_width").unwrap();
    for table in &mut arc.tables {
        table.index_1.truncate(2);
        table.values.truncate(2);
    }
    setup
}

/// The GATE pulse widths of `setup` with `passes` refinement passes, or on the grid of `earlier`.
fn pulse_refine(setup: &Setup, passes: usize, earlier: Option<&[codrift::results::ArcResult]>, project: &Path) -> (codrift::results::ArcResult, Vec<String>, usize) {
    let bench = setup.bench();
    let models = setup.kit.model_closure(&setup.kit.corner.section).unwrap();
    let ngspice = codrift::kit::ngspice_version().unwrap();
    let work = project.join(format!("pulse{passes}{}", if earlier.is_some() { "_earlier" } else { "" }));
    let pool = Pool::new(common::environment(&setup.kit, 600), project, models, ngspice, 2, work).unwrap();
    let session = Session::new(&pool, passes);
    let mut arcs = codrift::measure::pulse::measure_arcs(&session, &bench, &setup.shipped, earlier).unwrap();
    let notes = session.notes.lock().unwrap().clone();
    let cached = pool.tally.lock().unwrap().cached;
    (arcs.remove(0), notes, cached)
}

#[test]
fn a_pulse_width_midpoint_through_ngspice_is_kept_where_the_width_bends() {
    let setup = latch_on_two_slews();
    let project = common::folder("refine-pulse");
    std::fs::create_dir_all(&project).unwrap();
    eprintln!("search the dlhq_1 GATE high pulse at 0.0186 and 0.51636 ns, then refine until every interval is judged");
    let (arc, notes, _) = pulse_refine(&setup, 1, None, &project);
    for line in &notes {
        eprintln!("{line}");
    }
    assert!(notes.iter().any(|n| n.contains("GATE min_pulse_width pass 1")), "{notes:?}");
    let last = notes.iter().rposition(|n| n.contains("min_pulse_width pass")).unwrap();
    assert!(notes[last + 1..].iter().all(|n| n.ends_with("not kept")), "the last pass kept a midpoint: {notes:?}");
    assert_eq!(arc.kit_index_1, vec![0.0186, 0.51636]);

    // the midpoint judged again by hand from the written widths
    let width = |slew: f64| arc.constraints.iter().find(|r| key(r.data_slew, 0.0) == key(slew, 0.0)).and_then(|r| r.rise);
    let middle = 0.5 * (0.0186 + 0.51636);
    let (a, b) = (width(0.0186).unwrap(), width(0.51636).unwrap());
    let m = width(middle).expect("the midpoint was measured and kept");
    eprintln!("widths {:.2}, {:.2} and {:.2} ps; chord {:.2} ps", a * 1e3, m * 1e3, b * 1e3, 0.5 * (a + b) * 1e3);
    assert!(misses(m, 0.5 * (a + b), REFINE_PCT, REFINE_ABS) && m > 0.5 * (a + b), "the width was expected to lie above its chord");
    assert!(arc.index_1.len() >= 3 && arc.index_1.contains(&middle), "{:?}", arc.index_1);
    assert!(arc.constraints.iter().all(|r| r.searches.len() == 2 && r.searches.iter().all(|s| s.start == "window")));

    // on the first run's grid nothing is refined, and every search is the same deck again
    let (again, notes, cached) = pulse_refine(&setup, 0, Some(std::slice::from_ref(&arc)), &project);
    assert!(notes.is_empty(), "{notes:?}");
    assert_eq!(cached, 2 * arc.index_1.len(), "every search of both states comes from the cache");
    assert_eq!(again.index_1, arc.index_1);
    let widths = |a: &codrift::results::ArcResult| a.constraints.iter().map(|r| r.rise).collect::<Vec<_>>();
    assert_eq!(widths(&again), widths(&arc));

    // an earlier run without the pin's table is refused
    let mut other = arc.clone();
    other.pin = "D".into();
    let bench = setup.bench();
    let pool = Pool::new(common::environment(&setup.kit, 600), &project, setup.kit.model_closure(&setup.kit.corner.section).unwrap(), codrift::kit::ngspice_version().unwrap(), 1, project.join("refused")).unwrap();
    let error = codrift::measure::pulse::measure_arcs(&Session::new(&pool, 0), &bench, &setup.shipped, Some(&[other])).unwrap_err();
    assert!(format!("{error:#}").contains("no min_pulse_width arc on GATE"), "{error:#}");
    let _ = std::fs::remove_dir_all(&project);
}
