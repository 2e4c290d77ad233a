// Searches from the history's state against the clocked history

mod common;

use codrift::measure::constraint::{self, reference_slew, Holds, Start, Store};
use codrift::measure::Bench;
use codrift::ngspice::Environment;
use std::collections::BTreeMap;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// Both searches close at 0.05 ps, and their values must agree within it (ns).
const RESOLUTION: f64 = 0.05e-12;
const AGREE: f64 = 0.05e-3;

fn agree(initial: f64, clocked: f64) -> bool {
    (initial - clocked).abs() <= AGREE
}

#[test]
fn agreement_holds_to_0_05_ps_either_way() {
    assert!(agree(0.1000, 0.1000 + 0.0000499));
    assert!(agree(0.1000 + 0.0000499, 0.1000));
    assert!(!agree(0.1000, 0.1000 + 0.0000501));
    assert!(!agree(-0.2000 - 0.0000501, -0.2000));
}

/// The kit's value of an arc's table at a grid point, to start a search near its root (ns).
fn kit_value(setup: &common::CellSetup, pin: &str, timing_type: &str, data: &str, x: f64, y: f64) -> f64 {
    let kind = if data == "rise" { "rise_constraint" } else { "fall_constraint" };
    let table = setup
        .shipped
        .arcs
        .iter()
        .filter(|a| a.pin == pin && a.timing_type == timing_type)
        .flat_map(|a| &a.tables)
        .find(|t| t.kind == kind)
        .unwrap_or_else(|| panic!("the kit has no {pin} {timing_type} {kind}"));
    let i = table.index_1.iter().position(|v| (v - x).abs() < 1e-6).expect("a kit point");
    let j = table.index_2.iter().position(|v| (v - y).abs() < 1e-6).expect("a kit point");
    table.values[i][j]
}

/// Run one deck and return its figures, naming it on failure.
fn run(environment: &Environment, name: &str, deck: &str, required: &[String]) -> BTreeMap<String, f64> {
    static CALLS: AtomicUsize = AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, Ordering::SeqCst);
    let folder = std::env::temp_dir().join(format!("codrift-initial-{}-{call}", std::process::id()));
    let outcome = environment.run(&folder, deck, required).unwrap_or_else(|e| panic!("{name}: {e:#}"));
    let _ = std::fs::remove_dir_all(&folder);
    outcome.figures
}

/// One edge of each arc kind that takes a history (a prelude or a cycle), at a sharp
/// and a slow data slew: the search from the history's state must land within 0.05 ps
/// of the one that applies the history. A cycle holds the enable or clock closed
/// for the settling time of a delay deck here, not for the run's closed time.
fn compare(cell: &str) -> Vec<String> {
    let setup = common::cell_setup(cell);
    let mut bench: Bench = setup.bench();
    // a cycle held closed for the settling time: with the run's closed time, every
    // probe of a clocked search would simulate it
    bench.holds = Holds::settled(bench.fast_slew, bench.small_load);
    let bench = bench;
    let environment = common::environment(&setup.kit, 900);
    let arcs = &bench.cell.constraints;

    // the first edge of each timing type and check that has a prelude
    let mut kinds: Vec<(usize, usize)> = Vec::new();
    for (a, arc) in arcs.iter().enumerate() {
        for (e, edge) in arc.edges.iter().enumerate() {
            let kind = (arc.timing_type.split('_').next().unwrap().to_string(), edge.check.clone());
            let seen = kinds.iter().any(|(b, f)| (arcs[*b].timing_type.split('_').next().unwrap().to_string(), arcs[*b].edges[*f].check.clone()) == kind);
            if !edge.history().is_empty() && !seen {
                kinds.push((a, e));
            }
        }
    }
    assert!(kinds.len() >= 3, "{cell}: only {} arc kinds take a history", kinds.len());

    let cases: Vec<(usize, usize, f64, f64)> = kinds.iter().flat_map(|(a, e)| [(0.0186, 0.0186), (2.5074, 0.0186)].map(|(x, y)| (*a, *e, x, y))).collect();
    let misses = Mutex::new(Vec::new());
    let next = AtomicUsize::new(0);
    std::thread::scope(|scope| {
        for _ in 0..2 {
            let (cases, misses, next, bench, environment, setup) = (&cases, &misses, &next, &bench, &environment, &setup);
            scope.spawn(move || loop {
                let Some(&(a, e, x, y)) = cases.get(next.fetch_add(1, Ordering::SeqCst)) else { break };
                let (arc, edge) = (&arcs[a], &arcs[a].edges[e]);
                let name = format!("{cell} {} {} data {} `{}` at ({x}, {y})", arc.pin, arc.timing_type, edge.data, edge.label());

                // reference delay and the prelude's state
                let reference = (edge.check == "transition").then(|| {
                    let job = constraint::reference_job(bench, arc, edge, reference_slew(edge, x, y), &name).unwrap();
                    constraint::parse_reference(bench.vdd, edge.target, &run(environment, &name, &job.deck, &job.required)).unwrap()
                });
                let job = constraint::state_job(bench, arc, edge, &name).unwrap();
                let state = constraint::parse_state(bench, &run(environment, &name, &job.deck, &job.required)).unwrap();

                // the clocked search from near the kit's value, then the other from near its root
                let search = |start: Start, store: Store| {
                    let job = constraint::job_to(bench, arc, edge, (x, y), start, reference, RESOLUTION, store, &name).unwrap();
                    constraint::parse_to(&run(environment, &name, &job.deck, &job.required), RESOLUTION).unwrap_or_else(|e| panic!("{name}: {e:#}")).value
                };
                let clocked = search(Start::around(kit_value(setup, &arc.pin, &arc.timing_type, &edge.data, x, y), 0.020), Store::Clocked);
                let initial = search(Start::around(clocked, 0.001), Store::Initial(&state));
                println!("{name}: clocked {:.3} ps, from the state {:.3} ps", clocked * 1e3, initial * 1e3);
                if !agree(initial, clocked) {
                    misses.lock().unwrap().push(format!("{name}: {:.3} ps apart", (initial - clocked) * 1e3));
                }
            });
        }
    });
    misses.into_inner().unwrap()
}

#[test]
fn every_arc_kind_of_sg13g2_dfrbp_2_starts_from_its_prelude_state() {
    let misses = compare("sg13g2_dfrbp_2");
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn every_arc_kind_of_sg13g2_sdfbbp_1_starts_from_its_prelude_state() {
    let misses = compare("sg13g2_sdfbbp_1");
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn every_arc_kind_of_sg13g2_dllrq_1_starts_from_its_cycle_state() {
    let misses = compare("sg13g2_dllrq_1");
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn every_arc_kind_of_sg13g2_lgcp_1_starts_from_its_cycle_state() {
    let misses = compare("sg13g2_lgcp_1");
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn an_edge_without_a_history_renders_one_deck_either_way() {
    let empty = constraint::State::new();
    for cell in ["sg13g2_lgcp_1", "sg13g2_slgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_dfrbp_2"] {
        let setup = common::cell_setup(cell);
        let bench = setup.bench();
        let (mut preludes, mut cycles) = (0, 0);
        for arc in &bench.cell.constraints {
            for edge in &arc.edges {
                let reference = (edge.check == "transition").then_some(0.1);
                let attempt = |store| constraint::job_to(&bench, arc, edge, (0.0186, 0.0186), Start::Window, reference, RESOLUTION, store, "render");
                let render = |store| attempt(store).unwrap().deck;
                if edge.history().is_empty() {
                    assert_eq!(render(Store::Initial(&empty)), render(Store::Clocked), "{cell} {} {}", arc.pin, arc.timing_type);
                } else {
                    preludes += usize::from(!edge.prelude.is_empty());
                    cycles += usize::from(!edge.cycle.is_empty());
                    let job = constraint::state_job(&bench, arc, edge, "state").unwrap();
                    let state: constraint::State = job.required.iter().filter_map(|n| n.strip_prefix("state_")).map(|n| (n.to_string(), 0.6)).collect();
                    let (initial, clocked) = (render(Store::Initial(&state)), render(Store::Clocked));
                    let lead = |deck: &str| deck.lines().find_map(|l| l.strip_prefix("let lead = ")?.parse::<f64>().ok()).unwrap();
                    assert!(lead(&clocked) > 1.0e-9 && !clocked.contains("\n.ic "), "{cell} {} {}: the clocked deck has no history", arc.pin, arc.timing_type);
                    assert!(initial.contains("\n.ic v(x1.") && lead(&initial) < 0.3e-9, "{cell} {} {}", arc.pin, arc.timing_type);
                    assert!(attempt(Store::Initial(&empty)).is_err(), "a state without the nets must fail");
                }
            }
        }
        println!("{cell}: {preludes} edges clock a value in, {cycles} take a cycle");
        let flop = matches!(cell, "sg13g2_sdfbbp_1" | "sg13g2_dfrbp_2");
        assert_eq!((preludes > 0, cycles > 0), (flop, !flop), "{cell}");
    }
}
