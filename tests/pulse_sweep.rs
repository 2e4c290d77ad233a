// Pulse-width search against a hand sweep

mod common;

use codrift::kit::Kit;
use codrift::measure::constraint::Start;
use codrift::measure::{pulse, Bench};
use std::path::Path;

type Setup = common::CellSetup;

fn setup(name: &str) -> Setup {
    common::cell_setup(name)
}

fn bench(setup: &Setup) -> Bench<'_> {
    setup.bench()
}



/// The search's width (ns) of one pulse state at `slew`.
fn searched(setup: &Setup, level: &str, state: usize, slew: f64) -> f64 {
    let bench = bench(setup);
    let arc = setup.cell.pulses.iter().find(|p| p.level == level).unwrap();
    let job = pulse::job(&bench, arc, &arc.states[state], slew, Start::Window, "search").unwrap();
    let outcome = common::environment(&setup.kit, 900).run(&common::folder(&format!("search-{}", setup.cell.cell)), &job.deck, &job.required).unwrap();
    let search = pulse::parse(&outcome.figures).unwrap();
    eprintln!("{} {level} state {state} at {slew} ns: search {:.3} ps after {} probes", setup.cell.cell, search.value * 1e3, search.probes);
    search.value
}

/// A list of widths from `first` in steps of `step` (ns).
struct Sweep<'a> {
    pin: &'a str,
    output: &'a str,
    /// PWL points of the pulsed pin before the pulse
    prefix: &'a str,
    sources: &'a str,
    first: f64,
    step: f64,
    count: usize,
}

/// Run the hand deck over every width, returning (width, peak, lowest late value) in ns and V.
fn sweep(setup: &Setup, plan: &Sweep) -> Vec<(f64, f64, f64)> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let template = std::fs::read_to_string(root.join("tests/cases/pulse/sweep.sp")).unwrap();
    let subckt = Kit::subckt(&setup.kit.netlist, &setup.cell.cell).unwrap();
    let ports: Vec<String> = codrift::kit::subckt_ports(&subckt)
        .into_iter()
        .map(|port| if port == plan.pin { "PIN".into() } else if port == plan.output { "OUT".into() } else { port })
        .collect();
    let ramp = 0.0186 / 0.6;
    let start = 1.0;
    let stop = start + 2.0 * ramp + plan.first + plan.step * plan.count as f64 + 1.0;
    let deck = template
        .replace("MODELS", &setup.kit.model_line(&setup.kit.corner.section))
        .replace("SUBCKT", subckt.trim_end())
        .replace("RAMP", &format!("{ramp}n"))
        .replace("START", &format!("{start}n"))
        .replace("PREFIX", plan.prefix)
        .replace("SOURCES", plan.sources)
        .replace("INSTANCE", &format!("x1 {} {}", ports.join(" "), setup.cell.cell))
        .replace("WIDTH_COUNT", &plan.count.to_string())
        .replace("WIDTH_STEP", &format!("{}e-9", plan.step))
        .replace("WIDTH_FIRST", &format!("{}e-9", plan.first))
        .replace("TSTOP", &format!("{stop}n"))
        .replace("TAFTER", &format!("{}n", stop - 0.5));
    eprintln!("{}: sweeping {} widths from {} ps in {} ps steps", setup.cell.cell, plan.count, plan.first * 1e3, plan.step * 1e3);
    let outcome = common::environment(&setup.kit, 900).run(&common::folder(&format!("sweep-{}", setup.cell.cell)), &deck, &["sweep_count".to_string()]).unwrap();
    let figures = &outcome.figures;
    assert_eq!(figures["sweep_count"] as usize, plan.count);
    (1..=plan.count)
        .map(|k| {
            let get = |name: &str| figures[&format!("sweep_{k}_{name}")];
            (get("width") * 1e9, get("peak"), get("after"))
        })
        .collect()
}

/// The narrowest width of the list that works, with every wider one working too.
fn first_working(points: &[(f64, f64, f64)], works: impl Fn(&(f64, f64, f64)) -> bool) -> f64 {
    let last_fail = points.iter().rposition(|p| !works(p)).expect("the narrowest width of the list must fail");
    let first = points.get(last_fail + 1).expect("the widest width of the list must work");
    first.0
}

/// Hand and search values within 2 ps or 5 percent, whichever is larger.
fn agree(hand: f64, search: f64) -> bool {
    (hand - search).abs() <= (0.05 * search.abs()).max(0.002)
}

/// Widths on whole picoseconds across the search's value plus and minus the
/// bound and 2 ps more, as (first, count), so the hand value is read off a grid
/// of its own. A hand value outside them fails the sweep, because it would miss
/// the bound.
fn window(search: f64) -> (f64, usize) {
    let step = 0.001;
    let half = (0.05 * search.abs()).max(0.002) + 2.0 * step;
    let (low, high) = (((search - half) / step).floor(), ((search + half) / step).ceil());
    (low * step, (high - low).round() as usize + 1)
}

#[test]
fn agreement_just_past_each_bound() {
    eprintln!("2 ps floor at 30 ps, 5 percent at 200 ps");
    assert!(agree(0.03199, 0.0300));
    assert!(!agree(0.03201, 0.0300));
    assert!(agree(0.2099, 0.2000));
    assert!(!agree(0.2101, 0.2000));
    assert!(!agree(0.1000, 0.2000));
    assert!(!agree(0.2000, 0.1000));
}

#[test]
fn window_spans_the_bound_either_side() {
    eprintln!("windows of a 67.2 ps and a 30 ps search");
    let (first, count) = window(0.0672);
    let last = first + (count - 1) as f64 * 0.001;
    assert!(first < 0.0672 - 0.05 * 0.0672 && last > 0.0672 + 0.05 * 0.0672, "{first} {last}");
    let (first, count) = window(0.030);
    let last = first + (count - 1) as f64 * 0.001;
    assert!(first < 0.028 && last > 0.032, "{first} {last}");
    assert!(count < 20, "{count} widths");
}

#[test]
fn clock_gate_high_pulse_agrees_with_a_hand_sweep() {
    let setup = setup("sg13g2_lgcp_1");
    let search = searched(&setup, "high", 0, 0.0186);
    let (first, count) = window(search);
    let plan = Sweep { pin: "CLK", output: "GCLK", prefix: "0 0", sources: "vgate GATE 0 1.2", first, step: 0.001, count };
    let points = sweep(&setup, &plan);
    let hand = first_working(&points, |p| p.1 >= 0.9 * 1.2);
    eprintln!("sg13g2_lgcp_1 CLK high pulse at 0.0186 ns: hand sweep {:.1} ps, search {:.3} ps", hand * 1e3, search * 1e3);
    assert!(agree(hand, search), "hand sweep {hand} ns against search {search} ns");
}

#[test]
fn latch_high_pulse_agrees_with_a_hand_sweep() {
    let setup = setup("sg13g2_dlhq_1");
    let search = searched(&setup, "high", 0, 0.0186);
    let (first, count) = window(search);
    let plan = Sweep {
        pin: "GATE",
        output: "Q",
        prefix: "0 1.2 0.2n 1.2 0.231n 0",
        sources: "vdata D 0 pwl(0 0 0.6n 0 0.631n 1.2)",
        first,
        step: 0.001,
        count,
    };
    let points = sweep(&setup, &plan);
    let hand = first_working(&points, |p| p.2 >= 0.9 * 1.2);
    eprintln!("sg13g2_dlhq_1 GATE high pulse at 0.0186 ns, D rising: hand sweep {:.1} ps, search {:.3} ps", hand * 1e3, search * 1e3);
    assert!(agree(hand, search), "hand sweep {hand} ns against search {search} ns");
}
