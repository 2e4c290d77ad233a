// Latch and clock-gate constraints after one enable or clock cycle of several closed times against the written values

mod common;

use codrift::measure::constraint::{self, reference_slew, Holds, Start};

/// Constraints must agree with direct runs within 2 ps (ns).
const AGREE: f64 = 0.002;

/// Run one deck in a folder of its cell and tag and return its figures.
fn figures(setup: &common::CellSetup, tag: &str, job: &codrift::pool::Job) -> std::collections::BTreeMap<String, f64> {
    let folder = common::folder(&format!("cycle-{}-{tag}", setup.cell.cell));
    let outcome = common::environment(&setup.kit, 900).run(&folder, &job.deck, &job.required).unwrap_or_else(|e| panic!("{tag}: {e:#}"));
    let _ = std::fs::remove_dir_all(&folder);
    outcome.figures
}

/// How long a cycle holds the enable or clock closed, then open again before the measured edges (ns).
#[derive(Clone, Copy)]
struct Cycle {
    closed: f64,
    open: f64,
}

/// The cycle that the short tests apply: closed and open for the settling time of a delay deck.
fn short(setup: &common::CellSetup) -> Cycle {
    let bench = setup.bench();
    let holds = Holds::settled(bench.fast_slew, bench.small_load);
    Cycle { closed: holds.closed * 1e9, open: holds.settle * 1e9 }
}

/// Why a written value that covers the run's 1 us closed time lies more than 2 ps
/// above a search after a shorter one, for the cases listed as misses.
const SHORTER: &str = "the written value is the one after the enable has been closed for 1 us; a shorter closed time needs less (signoff/pending, figure:shorter_closed_times)";

/// The stamped sample's value of one constraint table at a grid point against a
/// search from the full window after one cycle of the enable or clock. The search
/// takes the edge that starts from DC, with `event` applied from its starting
/// levels and held for `cycle.closed`, and the pins back at them for `cycle.open`
/// before the measured edges. A transition check takes the reference delay of
/// the edge from DC. The written value must hold after the cycle: the search may
/// need at most 2 ps more. It must also agree within 2 ps either way, or be a
/// listed miss with its reason.
#[allow(clippy::too_many_arguments)]
fn holds_after_cycle(cell: &str, pin: &str, timing_type: &str, data: &str, event: &str, (x, y): (f64, f64), cycle: Option<Cycle>, miss: Option<&str>) {
    let written_value = common::written_point(cell, pin, timing_type, data, (x, y));

    // the edge from DC, and the same edge after one cycle
    let setup = common::cell_setup(cell);
    let cycle = cycle.unwrap_or_else(|| short(&setup));
    let mut bench = setup.bench();
    let arc = setup.cell.constraints.iter().find(|a| a.pin == pin && a.timing_type == timing_type).unwrap();
    let from_dc = arc.edges.iter().find(|e| e.data == data && e.prelude.is_empty() && e.name.is_none()).unwrap_or_else(|| panic!("{cell} {pin} {timing_type} has no {data} edge from DC"));
    let mut after_cycle = from_dc.clone();
    after_cycle.cycle = vec![event.to_string()];
    let label = format!("{cell} {pin} {timing_type} {data} at ({x}, {y}) after {event} for {} ns, open {} ns", cycle.closed, cycle.open);
    let reference = (from_dc.check == "transition").then(|| {
        let job = constraint::reference_job(&bench, arc, from_dc, reference_slew(from_dc, x, y), &label).unwrap();
        constraint::parse_reference(bench.vdd, from_dc.target, &figures(&setup, &format!("reference-{}", cycle.closed), &job)).unwrap()
    });
    bench.holds = Holds { settle: cycle.open * 1e-9, closed: cycle.closed * 1e-9 };
    let search = |edge, tag: &str| {
        let job = constraint::job(&bench, arc, edge, x, y, Start::Window, reference, &label).unwrap();
        constraint::parse(&figures(&setup, &format!("{tag}-{}", cycle.closed), &job)).unwrap_or_else(|e| panic!("{label} {tag}: {e:#}")).value
    };
    let dc = search(from_dc, "dc");
    let cycled = search(&after_cycle, "cycle");
    eprintln!(
        "{label}: from DC {:.2} ps, after the cycle {:.2} ps, written {:.2} ps, error {:+.2} ps",
        dc * 1e3,
        cycled * 1e3,
        written_value * 1e3,
        (cycled - written_value) * 1e3
    );
    assert!(holds(written_value, cycled), "{label}: written {written_value} ns, after the cycle {cycled} ns, which needs more");
    match (agrees(written_value, cycled), miss) {
        (true, None) => {}
        (true, Some(_)) => panic!("{label} agrees now: it is no longer a miss"),
        (false, Some(reason)) => eprintln!("listed miss, {label}: written {:.2} ps, {:+.2} ps from the search: {reason}", written_value * 1e3, (written_value - cycled) * 1e3),
        (false, None) => panic!("{label}: written {written_value} ns, after the cycle {cycled} ns"),
    }
}

/// A written value holds after a cycle that needs at most 2 ps more.
fn holds(written: f64, direct: f64) -> bool {
    direct <= written + AGREE + 1e-12
}

/// A written value agrees with a direct search within 2 ps either way.
fn agrees(written: f64, direct: f64) -> bool {
    (written - direct).abs() <= AGREE + 1e-12
}

#[test]
fn agreement_holds_to_2_ps_either_way() {
    assert!(agrees(0.1000, 0.1019));
    assert!(agrees(0.1019, 0.1000));
    assert!(!agrees(0.1000, 0.1021));
    assert!(!agrees(-0.0200 - 0.0021, -0.0200));
}

#[test]
fn holding_allows_2_ps_more_and_any_less() {
    assert!(holds(0.1000, 0.1019));
    assert!(holds(0.1019, 0.1000));
    assert!(holds(0.1000, 0.0500));
    assert!(!holds(0.1000, 0.1021));
    assert!(!holds(-0.0200 - 0.0021, -0.0200));
}

#[test]
fn dllrq_1_reset_recovery_after_a_gate_n_cycle() {
    holds_after_cycle("sg13g2_dllrq_1", "RESET_B", "recovery_rising", "rise", "GATE_N=1", (0.0186, 0.0186), None, Some(SHORTER));
}

#[test]
fn dllrq_1_reset_recovery_after_gate_n_closed_40_ns() {
    let cycle = Cycle { closed: 40.0, open: 40.0 };
    holds_after_cycle("sg13g2_dllrq_1", "RESET_B", "recovery_rising", "rise", "GATE_N=1", (0.0186, 0.0186), Some(cycle), Some(SHORTER));
}

#[test]
fn lgcp_1_gate_setup_fall_after_a_clock_pulse() {
    holds_after_cycle("sg13g2_lgcp_1", "GATE", "setup_rising", "fall", "CLK=1", (1.8852, 0.0186), None, None);
}

/// Every constraint table of a latch or clock gate at its sharpest point, each edge
/// that takes a cycle searched from the full window after the short cycle, with the
/// enable or clock closed and open for the settling time of a delay deck: the
/// written value must hold after it, needing at most 2 ps more.
#[test]
fn every_cycle_table_holds_after_the_short_cycle() {
    let (x, y) = (0.0186, 0.0186);
    let mut cases = Vec::new();
    for cell in ["sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1", "sg13g2_slgcp_1"] {
        let setup = common::cell_setup(cell);
        for (a, arc) in setup.cell.constraints.iter().enumerate() {
            for (e, edge) in arc.edges.iter().enumerate() {
                if !edge.cycle.is_empty() {
                    cases.push((cell, a, e));
                }
            }
        }
    }
    assert!(cases.len() >= 20, "only {} edges take a cycle", cases.len());
    let next = std::sync::atomic::AtomicUsize::new(0);
    let misses = std::sync::Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..2 {
            let (cases, next, misses) = (&cases, &next, &misses);
            scope.spawn(move || loop {
                let Some(&(cell, a, e)) = cases.get(next.fetch_add(1, std::sync::atomic::Ordering::SeqCst)) else { break };
                let setup = common::cell_setup(cell);
                let mut bench = setup.bench();
                bench.holds = Holds::settled(bench.fast_slew, bench.small_load);
                let (arc, edge) = (&setup.cell.constraints[a], &setup.cell.constraints[a].edges[e]);
                let label = format!("{cell} {} {} {} `{}` at ({x}, {y}) after the short cycle", arc.pin, arc.timing_type, edge.data, edge.label());
                let tag = format!("short-{a}-{e}");
                let reference = (edge.check == "transition").then(|| {
                    let job = constraint::reference_job(&bench, arc, edge, reference_slew(edge, x, y), &label).unwrap();
                    constraint::parse_reference(bench.vdd, edge.target, &figures(&setup, &format!("{tag}-reference"), &job)).unwrap()
                });
                let job = constraint::job(&bench, arc, edge, x, y, Start::Window, reference, &label).unwrap();
                let value = constraint::parse(&figures(&setup, &tag, &job)).unwrap_or_else(|error| panic!("{label}: {error:#}")).value;
                let written = common::written_point(cell, &arc.pin, &arc.timing_type, &edge.data, (x, y));
                eprintln!("{label}: {:.2} ps, written {:.2} ps, {:+.2} ps", value * 1e3, written * 1e3, (written - value) * 1e3);
                if !holds(written, value) {
                    misses.lock().unwrap().push(format!("{label}: needs {:.2} ps, written {:.2} ps", value * 1e3, written * 1e3));
                }
            });
        }
    });
    let misses = misses.into_inner().unwrap();
    assert!(misses.is_empty(), "{misses:#?}");
}
