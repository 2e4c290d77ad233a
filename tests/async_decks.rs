// Asynchronous arcs against hand-swept transients

mod common;

use codrift::deck::number;
use codrift::measure::constraint::{self, Start};
use codrift::measure::{delay, Bench};
use codrift::ngspice::{Environment, Outcome};
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

const NS: f64 = 1e-9;

type Setup = common::CellSetup;

fn setup(name: &str) -> Setup {
    common::cell_setup(name)
}

fn bench(setup: &Setup) -> Bench<'_> {
    setup.bench()
}


/// Calls of `run_all`, so that tests running side by side never share a folder.
static CALLS: AtomicUsize = AtomicUsize::new(0);

/// Run decks on two ngspice processes at once, in list order.
fn run_all(environment: &Environment, name: &str, decks: &[(String, Vec<String>)]) -> Vec<Outcome> {
    let call = CALLS.fetch_add(1, Ordering::SeqCst);
    let next = AtomicUsize::new(0);
    let results: Vec<std::sync::Mutex<Option<Outcome>>> = decks.iter().map(|_| std::sync::Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for worker in 0..2 {
            let (next, results) = (&next, &results);
            scope.spawn(move || loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some((deck, required)) = decks.get(index) else { break };
                let folder = std::env::temp_dir().join(format!("codrift-{name}-{}-{call}-{worker}", std::process::id()));
                let outcome = environment.run(&folder, deck, required).unwrap_or_else(|e| panic!("{name} deck {index}: {e:#}"));
                *results[index].lock().unwrap() = Some(outcome);
            });
        }
    });
    results.into_iter().map(|r| r.into_inner().unwrap().unwrap()).collect()
}

/// A straight edge whose 50 percent point lies at `t50`.
fn edge(points: &mut Vec<(f64, f64)>, t50: f64, ramp: f64, to: f64) {
    let from = points.last().unwrap().1;
    points.push((t50 - ramp / 2.0, from));
    points.push((t50 + ramp / 2.0, to));
}

struct Hand {
    clk: Vec<(f64, f64)>,
    d: Vec<(f64, f64)>,
    reset: Vec<(f64, f64)>,
    load: f64,
    from: f64,
    end: f64,
    /// the output crossing to time: rise or fall
    dir: &'static str,
}

/// A hand deck of tests/cases/decks with the bench's models, supply and cell filled in.
fn hand_text(bench: &Bench, file: &str, title: &str) -> String {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("tests/cases/decks").join(file)).unwrap();
    let common = bench.common(title);
    text.replace("@TITLE@", &common.title)
        .replace("@OPTIONS@", &common.options)
        .replace("@TEMP@", &common.temp)
        .replace("@MODELS@", &common.models)
        .replace("@SUBCKT@", &common.subckt)
        .replace("@INSTANCE@", &common.instance)
        .replace("@VDD@", &common.vdd)
}

/// Points of a PWL source.
fn pwl(points: &[(f64, f64)]) -> String {
    points.iter().map(|(t, v)| format!("{} {v}", number(*t))).collect::<Vec<_>>().join(" ")
}

/// The hand deck of tests/cases/decks/hand_flop.sp for one set of edges.
fn hand_deck(bench: &Bench, hand: &Hand) -> (String, Vec<String>) {
    let text = hand_text(bench, "hand_flop.sp", "codrift hand-swept sg13g2_dfrbp_2");
    let half = bench.vdd / 2.0;
    let crossed = if hand.dir == "rise" { format!("q_max gt {half}") } else { format!("q_min lt {half}") };
    let deck = text
        .replace("@LOAD_Q@", &number(hand.load * 1e-12))
        .replace("@CLK@", &pwl(&hand.clk))
        .replace("@D@", &pwl(&hand.d))
        .replace("@RESET_B@", &pwl(&hand.reset))
        .replace("@TSTOP@", &number(hand.end + 0.01 * NS))
        .replace("@TEND@", &number(hand.end))
        .replace("@TFROM@", &number(hand.from))
        .replace("@HALF@", &half.to_string())
        .replace("@CROSSED@", &crossed)
        .replace("@DIR@", hand.dir);
    assert!(!deck.contains('@'), "a placeholder of the hand deck is left");
    (deck, ["q_end", "q_max", "q_min", "t_cross"].iter().map(|s| s.to_string()).collect())
}

/// One search that the product makes, from the arc's full window.
struct Wanted<'a> {
    bench: &'a Bench<'a>,
    pin: &'a str,
    timing_type: &'a str,
    /// index into the arc's edges
    edge: usize,
    slews: (f64, f64),
}

/// The wanted search of the edge whose data edge is `data`.
fn wanted<'a>(bench: &'a Bench<'a>, timing_type: &'a str, data: &str, slews: (f64, f64)) -> Wanted<'a> {
    let arc = bench.cell.constraints.iter().find(|a| a.timing_type == timing_type).unwrap();
    let edge = arc.edges.iter().position(|e| e.data == data).unwrap();
    Wanted { bench, pin: &arc.pin, timing_type, edge, slews }
}

/// The product's searches, each checked by the direct pair 2 ps either side,
/// run side by side on two ngspice processes. Values in ns, in list order.
fn product_searches(environment: &Environment, list: &[Wanted]) -> Vec<f64> {
    struct Item<'a> {
        arc: &'a codrift::cell::ConstraintArc,
        edge: &'a codrift::cell::ConstraintEdge,
        name: String,
    }
    let items: Vec<Item> = list
        .iter()
        .map(|w| {
            let arc = w.bench.cell.constraints.iter().find(|a| a.pin == w.pin && a.timing_type == w.timing_type).unwrap();
            let edge = &arc.edges[w.edge];
            let name = format!("{}-{}-{}-{}-{}", w.bench.cell.cell, w.pin, w.timing_type, edge.data, edge.state.replace([' ', '='], "_"));
            Item { arc, edge, name }
        })
        .collect();

    // reference delays of the transition checks
    let mut references: Vec<Option<f64>> = vec![None; list.len()];
    let needed: Vec<usize> = (0..list.len()).filter(|i| items[*i].edge.check == "transition").collect();
    let decks: Vec<_> = needed
        .iter()
        .map(|i| {
            let (w, item) = (&list[*i], &items[*i]);
            let slew = constraint::reference_slew(item.edge, w.slews.0, w.slews.1);
            let job = constraint::reference_job(w.bench, item.arc, item.edge, slew, "reference").unwrap();
            (job.deck, job.required)
        })
        .collect();
    for (i, outcome) in needed.iter().zip(run_all(environment, "references", &decks)) {
        references[*i] = Some(constraint::parse_reference(list[*i].bench.vdd, items[*i].edge.target, &outcome.figures).unwrap());
    }

    // the searches
    let decks: Vec<_> = (0..list.len())
        .map(|i| {
            let (w, item) = (&list[i], &items[i]);
            let job = constraint::job(w.bench, item.arc, item.edge, w.slews.0, w.slews.1, Start::Window, references[i], "search").unwrap();
            (job.deck, job.required)
        })
        .collect();
    let values: Vec<f64> = run_all(environment, "searches", &decks)
        .iter()
        .enumerate()
        .map(|(i, outcome)| {
            let (w, item) = (&list[i], &items[i]);
            let search = constraint::parse(&outcome.figures).unwrap_or_else(|e| panic!("{}: {e:#}", item.name));
            eprintln!(
                "{} {} {} {} `{}` at {:?} ns: {:.2} ps in {} probes, reference {:?} ns",
                w.bench.cell.cell, w.pin, w.timing_type, item.edge.data, item.edge.state, w.slews, search.value * 1e3, search.probes, references[i]
            );
            search.value
        })
        .collect();

    // the check's pair: 2 ps past the value passes, 2 ps short fails
    let decks: Vec<_> = (0..list.len())
        .map(|i| {
            let (w, item) = (&list[i], &items[i]);
            let start = Start::Direct(values[i] + 0.002, values[i] - 0.002);
            let job = constraint::job(w.bench, item.arc, item.edge, w.slews.0, w.slews.1, start, references[i], "pair").unwrap();
            (job.deck, job.required)
        })
        .collect();
    for (i, outcome) in run_all(environment, "pairs", &decks).iter().enumerate() {
        let pair = constraint::parse_direct(&outcome.figures).unwrap();
        eprintln!("  {}: direct pair at value ± 2 ps: passes above {}, fails below {}", items[i].name, pair.0, pair.1);
        assert_eq!(pair, (true, true), "{}: the check's direct pair disagrees with the search", items[i].name);
    }
    values
}

/// The bound between a hand value and the product's: 5 percent or 2 ps, whichever is larger (ns).
fn bound(value: f64) -> f64 {
    (0.05 * value.abs()).max(0.002)
}

/// Whole multiples of 5 ps from just below to just above every hand value that
/// `close` accepts against the product's value (ns). The bound is taken from
/// the hand value, so it reaches 1 / 0.95 times the product's bound.
fn window(around: f64) -> Vec<f64> {
    let coarse = 0.005;
    let reach = bound(around) / 0.95;
    let low = ((around - reach) / coarse).ceil() as i32 - 1;
    let high = ((around + reach) / coarse).floor() as i32 + 1;
    (low..=high).map(|k| k as f64 * coarse).collect()
}

/// Sweep separations on whole multiples of 5 ps just past the product's value
/// plus and minus the bound, then in 0.5 ps steps inside the first fail-to-pass
/// step, and return the least passing separation (ns). The hand value is read
/// off a grid of its own, and one outside the window fails the sweep, because
/// it would miss the bound.
fn sweep(
    environment: &Environment,
    name: &str,
    around: f64,
    deck_at: &dyn Fn(f64) -> (String, Vec<String>),
    passes: &dyn Fn(f64, &Outcome) -> bool,
) -> f64 {
    let run = |list: &[f64]| -> Vec<bool> {
        let decks: Vec<_> = list.iter().map(|x| deck_at(*x)).collect();
        let outcomes = run_all(environment, name, &decks);
        list.iter().zip(&outcomes).map(|(x, o)| passes(*x, o)).collect()
    };
    let fine = 0.0005;
    let list = window(around);
    eprintln!("{name}: {} separations from {:.1} to {:.1} ps", list.len(), list[0] * 1e3, list[list.len() - 1] * 1e3);
    let verdicts = run(&list);
    let first = verdicts.iter().position(|v| *v).unwrap_or_else(|| panic!("{name}: no separation of the window passes"));
    assert!(first > 0, "{name}: the least separation of the window already passes");
    assert!(verdicts[first..].iter().all(|v| *v), "{name}: a wider separation fails again: {verdicts:?}");

    // the fine steps between the last fail and the first pass
    let (from, to) = (list[first - 1], list[first]);
    let steps = ((to - from) / fine).round() as i32;
    let inner: Vec<f64> = (1..steps).map(|k| from + k as f64 * fine).collect();
    eprintln!("{name}: {} separations from {:.1} to {:.1} ps", inner.len(), inner[0] * 1e3, inner[inner.len() - 1] * 1e3);
    let verdicts = run(&inner);
    match verdicts.iter().position(|v| *v) {
        Some(first) => {
            assert!(verdicts[first..].iter().all(|v| *v), "{name}: fine steps are not monotone: {verdicts:?}");
            inner[first]
        }
        None => to,
    }
}

fn close(hand: f64, product: f64) -> bool {
    (hand - product).abs() <= bound(hand)
}

#[test]
fn sweep_window_holds_every_accepted_hand_value() {
    eprintln!("windows of 279.43, -251.24, -214.89, 200, 39, 10 and 0 ps, every hand value in 0.01 ps steps");
    for around in [0.27943, -0.25124, -0.21489, 0.200, 0.039, 0.010, 0.0] {
        let list = window(around);
        let (first, last) = (list[0], list[list.len() - 1]);
        assert!(list.len() <= 9, "{around}: {} separations", list.len());

        // the first separation fails and some separation passes for each accepted hand value
        for k in -20000..=20000 {
            let hand = around + k as f64 * 1e-5;
            if close(hand, around) {
                assert!(first < hand && hand <= last, "{around}: hand {hand} outside {first} to {last}");
            }
        }
    }

    // one 0.01 ps past the bound is refused, either side and in both orders
    assert!(close(0.2105, 0.200) && !close(0.2106, 0.200));
    assert!(close(0.03999, 0.038) && !close(0.04001, 0.038));
    assert!(!close(0.100, 0.200) && !close(0.200, 0.100));
}

#[test]
fn recovery_and_removal_agree_with_a_hand_sweep() {
    let setup = setup("sg13g2_dfrbp_2");
    let bench = bench(&setup);
    let environment = common::environment(&setup.kit, 600);

    // unequal slews, so that swapped edges move the value
    let (data_slew, clock_slew) = (0.51636, 0.0186);
    let reset_ramp = bench.ramp(data_slew, true);
    let clock_ramp = bench.ramp(clock_slew, true);
    let vdd = bench.vdd;
    let t_clk = 3.0 * NS;
    let deck_at = |release: f64| Hand {
        clk: {
            let mut points = vec![(0.0, 0.0)];
            edge(&mut points, t_clk, clock_ramp, vdd);
            points
        },
        d: vec![(0.0, vdd)],
        reset: {
            let mut points = vec![(0.0, 0.0)];
            edge(&mut points, release, reset_ramp, vdd);
            points
        },
        load: bench.small_load,
        from: 0.1 * NS,
        end: 5.5 * NS,
        dir: "rise",
    };

    // the product's searches, whose values centre the hand sweeps
    let slews = (data_slew, clock_slew);
    let product = product_searches(&environment, &[wanted(&bench, "recovery_rising", "rise", slews), wanted(&bench, "removal_rising", "rise", slews)]);
    let (product_recovery, product_removal) = (product[0], product[1]);

    // recovery: release before the clock, Q must rise within 1.1 times the settled delay
    let reference = &run_all(&environment, "hand-reference", &[hand_deck(&bench, &deck_at(t_clk - 1.5 * NS))])[0];
    let settled = reference.figures["t_cross"] - t_clk;
    eprintln!("hand reference: CLK to Q {:.2} ps with RESET_B released 1.5 ns before", settled / 1e-12);
    assert!(settled > 0.0);
    let recovery_deck = |x: f64| hand_deck(&bench, &deck_at(t_clk - x * NS));
    let recovery_passes = |_: f64, o: &Outcome| {
        let t = o.figures["t_cross"];
        t > 0.0 && t - t_clk <= 1.1 * settled && o.figures["q_end"] > 0.9 * vdd
    };
    let hand_recovery = sweep(&environment, "hand-recovery", product_recovery, &recovery_deck, &recovery_passes);

    // removal: release after the clock, the cleared Q must stay below 10 percent
    let removal_deck = |x: f64| hand_deck(&bench, &deck_at(t_clk + x * NS));
    let removal_passes = |_: f64, o: &Outcome| o.figures["q_max"] < 0.1 * vdd;
    let hand_removal = sweep(&environment, "hand-removal", product_removal, &removal_deck, &removal_passes);

    eprintln!("recovery at ({data_slew}, {clock_slew}) ns: hand {:.2} ps, codrift {:.2} ps", hand_recovery * 1e3, product_recovery * 1e3);
    eprintln!("removal at ({data_slew}, {clock_slew}) ns: hand {:.2} ps, codrift {:.2} ps", hand_removal * 1e3, product_removal * 1e3);
    assert!(close(hand_recovery, product_recovery), "recovery: hand {hand_recovery} ns, codrift {product_recovery} ns");
    assert!(close(hand_removal, product_removal), "removal: hand {hand_removal} ns, codrift {product_removal} ns");
}

/// The product's delay of every state of one arc at one point, in ns.
fn product_states(bench: &Bench, environment: &Environment, pin: &str, timing_type: &str, slew: f64, load: f64) -> Vec<(String, delay::DelayPoint)> {
    let arc = bench.cell.delays.iter().find(|a| a.pin == pin && a.timing_type == timing_type).unwrap();
    let jobs: Vec<_> = arc.states.iter().map(|state| delay::job(bench, arc, state, slew, load, &state.name).unwrap()).collect();
    let decks: Vec<_> = jobs.iter().map(|j| (j.deck.clone(), j.required.clone())).collect();
    let outcomes = run_all(environment, &format!("{pin}-{timing_type}"), &decks);
    let edges = codrift::cell::output_edges(timing_type);
    arc.states.iter().zip(&outcomes).map(|(state, o)| (state.name.clone(), delay::point(bench, edges, &o.figures).unwrap())).collect()
}

#[test]
fn reset_to_q_is_written_from_the_slower_clock_level() {
    let setup = setup("sg13g2_dfrbp_2");
    let bench = bench(&setup);
    let environment = common::environment(&setup.kit, 600);

    // the point of design review R4
    let (slew, load) = (0.0966, 0.0234);
    let states = product_states(&bench, &environment, "Q", "clear", slew, load);
    for (name, point) in &states {
        eprintln!("RESET_B to Q clear, {name}: {:.2} ps", point.cell_fall.unwrap() * 1e3);
    }
    let fall = |name: &str| states.iter().find(|(n, _)| n == name).unwrap().1.cell_fall.unwrap();
    let (low, high) = (fall("CLK=0 D=1"), fall("CLK=1 D=1"));
    eprintln!("with D=1: CLK low {:.2} ps, CLK high {:.2} ps, {:+.1} percent", low * 1e3, high * 1e3, (high - low) / low * 100.0);
    assert!((low - high).abs() > 0.02 * low.max(high), "the clock levels are not held apart");

    // the slowest state is written and named, and the largest slew with its own state
    let arc = bench.cell.delays.iter().find(|a| a.pin == "Q" && a.timing_type == "clear").unwrap();
    let list: Vec<_> = states.iter().enumerate().map(|(s, (_, point))| (s, point.clone(), String::new())).collect();
    let record = delay::largest(arc, slew, load, &list).unwrap();
    let slowest = states.iter().map(|(_, p)| p.cell_fall.unwrap()).fold(f64::MIN, f64::max);
    let widest = states.iter().map(|(_, p)| p.fall_transition.unwrap()).fold(f64::MIN, f64::max);
    eprintln!("written: {:.2} ps from state {:?}", record.cell_fall.unwrap() * 1e3, record.fall_state);
    eprintln!("written slew: {:.2} ps from state {:?}", record.fall_transition.unwrap() * 1e3, record.fall_transition_state);
    assert_eq!(record.cell_fall, Some(slowest));
    assert_eq!(record.fall_transition, Some(widest));
    assert_eq!(record.cell_rise, None);
    assert!(record.fall_state.as_deref().unwrap().starts_with("CLK=0"), "design review R4 has CLK low as the slower level");
}

#[test]
fn clear_delay_agrees_with_a_plain_transient() {
    let setup = setup("sg13g2_dfrbp_2");
    let bench = bench(&setup);
    let environment = common::environment(&setup.kit, 600);
    let (slew, load) = (0.0966, 0.0234);
    let vdd = bench.vdd;

    // store a 1 with one clock pulse, then clear it
    let fast = bench.ramp(bench.fast_slew, true);
    let t_reset = 3.0 * NS;
    let mut clk = vec![(0.0, 0.0)];
    edge(&mut clk, 0.5 * NS, fast, vdd);
    edge(&mut clk, 1.5 * NS, fast, 0.0);
    let mut reset = vec![(0.0, vdd)];
    edge(&mut reset, t_reset, bench.ramp(slew, false), 0.0);
    let hand = Hand { clk, d: vec![(0.0, vdd)], reset, load, from: 2.5 * NS, end: 5.0 * NS, dir: "fall" };
    let outcome = &run_all(&environment, "hand-clear", &[hand_deck(&bench, &hand)])[0];
    assert!(outcome.figures["q_end"] < 0.1 * vdd && outcome.figures["q_max"] > 0.9 * vdd, "{:?}", outcome.figures);
    let hand_delay = (outcome.figures["t_cross"] - t_reset) / NS;

    let states = product_states(&bench, &environment, "Q", "clear", slew, load);
    let product = states.iter().find(|(n, _)| n == "CLK=0 D=1").unwrap().1.cell_fall.unwrap();
    eprintln!("clear delay at ({slew} ns, {load} pF) with CLK=0 D=1: hand {:.2} ps, codrift {:.2} ps", hand_delay * 1e3, product * 1e3);
    assert!(close(hand_delay, product), "hand {hand_delay} ns, codrift {product} ns");
}

#[test]
fn searches_converge_at_one_point() {
    let setups = [setup("sg13g2_dfrbp_2"), setup("sg13g2_dllrq_1")];
    let benches: Vec<Bench> = setups.iter().map(bench).collect();
    let environment = common::environment(&setups[0].kit, 600);
    let slews = (0.0186, 0.51636);
    let mut list = Vec::new();
    for (timing_type, data) in [("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"), ("hold_rising", "fall")] {
        list.push(wanted(&benches[0], timing_type, data, slews));
    }
    for (timing_type, data) in [("recovery_rising", "rise"), ("removal_rising", "rise"), ("setup_rising", "rise"), ("hold_rising", "fall")] {
        list.push(wanted(&benches[1], timing_type, data, slews));
    }
    product_searches(&environment, &list);
}

#[test]
fn delay_decks_converge_at_one_point() {
    let mut written = BTreeMap::new();
    for name in ["sg13g2_dfrbp_2", "sg13g2_dllrq_1"] {
        let setup = setup(name);
        let bench = bench(&setup);
        let environment = common::environment(&setup.kit, 600);
        for arc in &setup.cell.delays {
            let states = product_states(&bench, &environment, &arc.pin, &arc.timing_type, 0.0966, 0.0234);
            for (state, point) in states {
                eprintln!("{name} {} from {} ({}) state `{state}`: {point:?}", arc.pin, arc.related_pin, arc.timing_type);
                written.insert(format!("{name} {} {} {state}", arc.pin, arc.timing_type), point);
            }
        }
    }
    assert!(written.values().all(|p| p.cell_rise.is_some() || p.cell_fall.is_some()));
}

/// The hand deck of tests/cases/decks/hand_scan_flop.sp: CLK, D, SCD and SCE held low.
fn hand_scan_deck(bench: &Bench, reset: &[(f64, f64)], set: &[(f64, f64)], from: f64, end: f64) -> (String, Vec<String>) {
    let text = hand_text(bench, "hand_scan_flop.sp", "codrift hand-swept sg13g2_sdfbbp_1");
    let deck = text
        .replace("@LOAD_Q@", &number(bench.small_load * 1e-12))
        .replace("@RESET_B@", &pwl(reset))
        .replace("@SET_B@", &pwl(set))
        .replace("@TSTOP@", &number(end + 0.01 * NS))
        .replace("@TEND@", &number(end))
        .replace("@TFROM@", &number(from))
        .replace("@HALF@", &(bench.vdd / 2.0).to_string());
    assert!(!deck.contains('@'), "a placeholder of the hand deck is left");
    (deck, ["q_end", "q_max", "q_min", "qn_max", "t_cross"].iter().map(|s| s.to_string()).collect())
}

/// A hand scan deck that releases SET_B at `t_set` and RESET_B at `t_reset`, or
/// holds RESET_B low, at the slews (SET_B, RESET_B) in ns.
fn released_deck(bench: &Bench, slews: (f64, f64), t_set: f64, t_reset: Option<f64>) -> (String, Vec<String>) {
    let vdd = bench.vdd;
    let mut reset = vec![(0.0, 0.0)];
    if let Some(t) = t_reset {
        edge(&mut reset, t, bench.ramp(slews.1, true), vdd);
    }
    let mut set = vec![(0.0, 0.0)];
    edge(&mut set, t_set, bench.ramp(slews.0, true), vdd);
    hand_scan_deck(bench, &reset, &set, 0.5 * NS, t_reset.unwrap_or(t_set) + 2.5 * NS)
}

#[test]
fn non_seq_setup_agrees_with_a_hand_sweep() {
    let setup = setup("sg13g2_sdfbbp_1");
    let bench = bench(&setup);
    let environment = common::environment(&setup.kit, 600);
    let vdd = bench.vdd;

    // unequal slews, so that swapped edges move the value
    let slews = (0.51636, 0.0186);
    let t_reset = 3.0 * NS;

    // the product's search, whose value centres the hand sweep
    let product = product_searches(&environment, &[wanted(&bench, "non_seq_setup_rising", "rise", slews)])[0];

    // reference: Q's fall after SET_B's release with RESET_B held low
    let t_ref = 1.5 * NS;
    let reference = &run_all(&environment, "hand-non-seq-reference", &[released_deck(&bench, slews, t_ref, None)])[0];
    let settled = reference.figures["t_cross"] - t_ref;
    eprintln!("hand reference: SET_B to Q fall {:.2} ps with RESET_B held low", settled / 1e-12);
    assert!(settled > 0.0 && reference.figures["q_end"] < 0.1 * vdd, "{:?}", reference.figures);

    // SET_B released x before RESET_B: Q must fall within 1.1 times the reference and stay low
    let deck_at = |x: f64| released_deck(&bench, slews, t_reset - x * NS, Some(t_reset));
    let passes = |x: f64, o: &Outcome| {
        let t = o.figures["t_cross"];
        t > 0.0 && t - (t_reset - x * NS) <= 1.1 * settled && o.figures["q_end"] < 0.1 * vdd
    };
    let hand = sweep(&environment, "hand-non-seq-setup", product, &deck_at, &passes);
    eprintln!("non_seq_setup at {slews:?} ns: hand {:.2} ps, codrift {:.2} ps", hand * 1e3, product * 1e3);
    assert!(close(hand, product), "non_seq_setup: hand {hand} ns, codrift {product} ns");
}

#[test]
fn non_seq_hold_agrees_with_a_hand_sweep() {
    let setup = setup("sg13g2_sdfbbp_1");
    let bench = bench(&setup);
    let environment = common::environment(&setup.kit, 600);
    let vdd = bench.vdd;

    // unequal slews, so that swapped edges move the value
    let slews = (0.51636, 0.0186);
    let t_reset = 2.0 * NS;
    let deck_at = |x: f64| released_deck(&bench, slews, t_reset + x * NS, Some(t_reset));

    // the product's search, whose value centres the hand sweep
    let product = product_searches(&environment, &[wanted(&bench, "non_seq_hold_rising", "rise", slews)])[0];

    // SET_B released x after RESET_B: Q must stay above 90 percent and Q_N below 10 percent
    let passes = |_: f64, o: &Outcome| o.figures["q_min"] > 0.9 * vdd && o.figures["qn_max"] < 0.1 * vdd;
    let hand = sweep(&environment, "hand-non-seq", product, &deck_at, &passes);
    eprintln!("non_seq_hold at {slews:?} ns: hand {:.2} ps, codrift {:.2} ps", hand * 1e3, product * 1e3);
    assert!(close(hand, product), "non_seq_hold: hand {hand} ns, codrift {product} ns");
}

#[test]
fn scan_levels_are_held_apart_and_the_larger_is_written() {
    let setup = setup("sg13g2_sdfbbp_1");
    let bench = bench(&setup);
    let environment = common::environment(&setup.kit, 600);
    let slews = (0.0186, 0.0186);

    // SCE rising stores SCD: 1 with D=0 SCD=1, 0 with D=1 SCD=0
    let arc = setup.cell.constraints.iter().find(|a| a.pin == "SCE" && a.timing_type == "setup_rising").unwrap();
    let rising: Vec<usize> = (0..arc.edges.len()).filter(|e| arc.edges[*e].data == "rise").collect();
    assert_eq!(rising.len(), 2, "SCE setup rise is measured storing either level");
    let mut list: Vec<Wanted> = rising.iter().map(|e| Wanted { bench: &bench, pin: "SCE", timing_type: "setup_rising", edge: *e, slews }).collect();
    list.push(wanted(&bench, "setup_rising", "rise", slews));
    list.push(wanted(&bench, "setup_rising", "fall", slews));
    let mut values = product_searches(&environment, &list);
    let (d_rise, d_fall) = (values[2], values[3]);
    values.truncate(2);
    for (e, value) in rising.iter().zip(&values) {
        eprintln!("SCE setup rise, state `{}`: {:.2} ps", arc.edges[*e].state, value * 1e3);
    }
    assert!((values[0] - values[1]).abs() > 0.002, "the two stored levels are not held apart: {values:?}");

    // the larger value is written and its state named
    let record = |e: usize, value: f64| codrift::results::SearchRecord {
        data: "rise".into(),
        state: arc.edges[e].state.clone(),
        check: arc.edges[e].check.clone(),
        start: "window".into(),
        key: String::new(),
        search: codrift::results::Search { value, bracket_pass: value, bracket_fail: value - 0.0002, probes: 1, widened: 0, search_width: 0.0, ref_delay: None },
    };
    let list = vec![record(rising[0], values[0]), record(rising[1], values[1])];
    for order in [list.clone(), list.iter().rev().cloned().collect()] {
        let written = constraint::larger(slews.0, slews.1, &["rise"], &order).unwrap();
        let larger = values[0].max(values[1]);
        let state = &arc.edges[rising[if values[0] > values[1] { 0 } else { 1 }]].state;
        assert_eq!(written.rise, Some(larger));
        assert_eq!(written.rise_state.as_deref(), Some(state.as_str()));
        eprintln!("written: {:.2} ps from `{state}`", larger * 1e3);
    }

    // D setup storing 1 and storing 0
    eprintln!("D setup at {slews:?} ns: storing 1 {:.2} ps, storing 0 {:.2} ps", d_rise * 1e3, d_fall * 1e3);
    assert!((d_rise - d_fall).abs() > 0.002, "D setup does not tell the stored levels apart");
}
