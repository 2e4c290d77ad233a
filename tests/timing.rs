// Timed paths: lookup, arrivals, CRPR and checks on a made-up library

use codrift::liberty::{lookup::lookup, Table};
use codrift::sdc::read_sdc;
use codrift::timing::{check, parse_opensta, propagate, Derate, Edge, Instance, Library, Netlist, FLAT};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const TINY: &str = "tests/cases/liberty/timing_tiny.lib";

/// The tiny library with its two placeholders set, written to a file of this test.
fn library(name: &str, setup_fall: f64, hold_fall: f64) -> (Library, PathBuf) {
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(TINY)).unwrap();
    let text = text.replace("SETUP_FALL_1", &setup_fall.to_string()).replace("HOLD_FALL_1", &hold_fall.to_string());
    let path = std::env::temp_dir().join(format!("codrift-timing-{name}-{}.lib", std::process::id()));
    std::fs::write(&path, text).unwrap();
    let library = Library::read(&[(&path, "tbuf"), (&path, "tand"), (&path, "tff")]).unwrap();
    (library, path)
}

fn instance(name: &str, cell: &str, pins: &[(&str, usize)]) -> Instance {
    Instance { name: name.into(), cell: cell.into(), pins: pins.iter().map(|(p, n)| (p.to_string(), *n)).collect() }
}

/// clk (net 1) -> root (net 2) -> left (net 3) -> launch.CLK, and -> right (net 4) -> capture.CLK;
/// launch.Q (net 5) -> data (net 6) -> capture.D; launch.D is port d (net 7).
fn shared_clock() -> Netlist {
    Netlist {
        instances: vec![
            instance("root", "tbuf", &[("A", 1), ("X", 2)]),
            instance("left", "tbuf", &[("A", 2), ("X", 3)]),
            instance("right", "tbuf", &[("A", 2), ("X", 4)]),
            instance("launch", "tff", &[("CLK", 3), ("D", 7), ("Q", 5)]),
            instance("data", "tbuf", &[("A", 5), ("X", 6)]),
            instance("capture", "tff", &[("CLK", 4), ("D", 6), ("Q", 8)]),
        ],
        inputs: BTreeMap::from([("clk".to_string(), 1), ("d".to_string(), 7)]),
        outputs: BTreeMap::from([("q".to_string(), 8)]),
    }
}

#[test]
fn the_first_arrival_is_the_hand_calculation() {
    let (library, _) = library("hand", 0.07, -0.015);
    let arrivals = propagate(&shared_clock(), &library, "clk", 0.3, FLAT).unwrap();
    // root drives left.A and right.A, 0.004 pF, below the load axis (0.01 to 0.05):
    // cell_rise at slew 0.3 is 0.10 + (-0.15)(0.04) = 0.094 at 0.1 and
    // 0.16 + (-0.15)(0.14) = 0.139 at 0.5, so 0.1165 half way; the slew likewise
    // 0.05 + (-0.15)(0.04) = 0.044 and 0.08 + (-0.15)(0.12) = 0.062, so 0.053
    let at = arrivals.nets[&(2, Edge::Rise)];
    assert!((at.late - 1.05 * 0.1165).abs() < 1e-12 && (at.early - 0.95 * 0.1165).abs() < 1e-12, "{at:?}");
    assert!((at.late_slew - 0.053).abs() < 1e-12 && at.early_slew == at.late_slew, "{at:?}");
    // the clock's falling edge was never launched
    assert!(!arrivals.nets.contains_key(&(2, Edge::Fall)));
}

#[test]
fn crpr_is_late_minus_early_at_the_last_shared_net() {
    let (library, _) = library("crpr", 0.07, -0.015);
    let netlist = shared_clock();
    let arrivals = propagate(&netlist, &library, "clk", 0.3, FLAT).unwrap();
    let report = check(&netlist, &library, &arrivals, "launch", "capture", 2.0).unwrap();
    assert_eq!(report.common_net, 2);
    assert!((report.crpr - 0.1 * 0.1165).abs() < 1e-12, "{}", report.crpr);
    // no derate, no credit
    let plain = propagate(&netlist, &library, "clk", 0.3, Derate { early: 1.0, late: 1.0 }).unwrap();
    assert_eq!(check(&netlist, &library, &plain, "launch", "capture", 2.0).unwrap().crpr, 0.0);
}

#[test]
fn setup_takes_late_launch_and_early_capture_and_hold_the_reverse() {
    let (library, _) = library("sides", 0.07, -0.015);
    let netlist = shared_clock();
    let flat = propagate(&netlist, &library, "clk", 0.3, FLAT).unwrap();
    let plain = propagate(&netlist, &library, "clk", 0.3, Derate { early: 1.0, late: 1.0 }).unwrap();
    let swapped = propagate(&netlist, &library, "clk", 0.3, Derate { early: 1.05, late: 0.95 }).unwrap();
    let (f, p, s) = (
        check(&netlist, &library, &flat, "launch", "capture", 2.0).unwrap(),
        check(&netlist, &library, &plain, "launch", "capture", 2.0).unwrap(),
        check(&netlist, &library, &swapped, "launch", "capture", 2.0).unwrap(),
    );
    // late greater than early costs setup and hold slack; the other order gives it back
    assert!(f.setup.slack < p.setup.slack && s.setup.slack > p.setup.slack, "{} {} {}", f.setup.slack, p.setup.slack, s.setup.slack);
    assert!(f.hold.slack < p.hold.slack && s.hold.slack > p.hold.slack, "{} {} {}", f.hold.slack, p.hold.slack, s.hold.slack);
    // setup slack is required minus the late data arrival, hold slack the early arrival minus required
    let d = |a: &codrift::timing::Arrivals, e: Edge| a.nets[&(6, e)];
    assert!((f.setup.slack - (f.setup.required - d(&flat, f.setup.data_edge).late)).abs() < 1e-12);
    assert!((f.hold.slack - (d(&flat, f.hold.data_edge).early - f.hold.required)).abs() < 1e-12);
    let capture = flat.nets[&(4, Edge::Rise)];
    assert!((f.setup.required - (2.0 + capture.early + f.crpr - f.setup.library)).abs() < 1e-12);
    assert!((f.hold.required - (capture.late - f.crpr + f.hold.library)).abs() < 1e-12);
}

#[test]
fn the_worst_data_edge_is_taken_in_both_orders() {
    let netlist = shared_clock();
    // the fall setup at the first point far above or far below the rise one
    for (setup_fall, hold_fall, setup_edge, hold_edge) in [(0.9, -0.5, Edge::Fall, Edge::Rise), (-0.5, 0.9, Edge::Rise, Edge::Fall)] {
        let (library, _) = library(&format!("worst{setup_fall}"), setup_fall, hold_fall);
        let arrivals = propagate(&netlist, &library, "clk", 0.3, FLAT).unwrap();
        let report = check(&netlist, &library, &arrivals, "launch", "capture", 2.0).unwrap();
        assert_eq!((report.setup.data_edge, report.hold.data_edge), (setup_edge, hold_edge));
    }
}

#[test]
fn two_paths_into_one_net_keep_the_latest_late_and_the_earliest_early_in_both_orders() {
    let (library, _) = library("merge", 0.07, -0.015);
    // clk -> a (net 2); clk -> a -> b (net 3); and.A and and.B from those, the long path on either pin
    for (pin_a, pin_b) in [(2, 3), (3, 2)] {
        let netlist = Netlist {
            instances: vec![
                instance("a", "tbuf", &[("A", 1), ("X", 2)]),
                instance("b", "tbuf", &[("A", 2), ("X", 3)]),
                instance("and", "tand", &[("A", pin_a), ("B", pin_b), ("X", 4)]),
            ],
            inputs: BTreeMap::from([("clk".to_string(), 1)]),
            outputs: BTreeMap::new(),
        };
        let arrivals = propagate(&netlist, &library, "clk", 0.3, FLAT).unwrap();
        let out = arrivals.nets[&(4, Edge::Rise)];
        // each of the two inputs alone, by the same lookup
        let arcs = &library.cell("tand").unwrap().arcs;
        let through = |pin: &str, net: usize| {
            let at = arrivals.nets[&(net, Edge::Rise)];
            let arc = arcs.iter().find(|a| a.related_pin == pin).unwrap();
            let t = arc.tables.iter().find(|t| t.kind == "cell_rise").unwrap();
            let s = arc.tables.iter().find(|t| t.kind == "rise_transition").unwrap();
            let d = lookup(t, at.late_slew, 0.0).unwrap();
            (at.late + 1.05 * d, at.early + 0.95 * d, lookup(s, at.late_slew, 0.0).unwrap())
        };
        let (x, y) = (through("A", pin_a), through("B", pin_b));
        assert!((out.late - x.0.max(y.0)).abs() < 1e-12 && (out.early - x.1.min(y.1)).abs() < 1e-12, "{out:?} {x:?} {y:?}");
        assert!((out.late_slew - x.2.max(y.2)).abs() < 1e-12 && (out.early_slew - x.2.min(y.2)).abs() < 1e-12, "{out:?} {x:?} {y:?}");
        assert!(x.0 != y.0 && x.1 != y.1 && x.2 != y.2);
    }
}

fn corners_differ() -> Table {
    Table { kind: "cell_rise".into(), template: "t".into(), index_1: vec![0.1, 0.5, 1.5], index_2: vec![0.01, 0.05, 0.2], values: vec![vec![0.10, 0.14, 0.31], vec![0.16, 0.30, 0.52], vec![0.40, 0.61, 1.10]] }
}

#[test]
fn lookup_off_the_grid_in_both_axes_in_the_last_interval_and_outside() {
    let t = corners_differ();
    // inside the first cell: bilinear, worked out
    let v = lookup(&t, 0.3, 0.03).unwrap();
    assert!((v - (0.25 * 0.10 + 0.25 * 0.14 + 0.25 * 0.16 + 0.25 * 0.30)).abs() < 1e-12, "{v}");
    // the last interval of both axes, a quarter and three quarters in
    let v = lookup(&t, 0.75, 0.1625).unwrap();
    let (u, w) = (0.25, 0.75);
    let hand = 0.30 * (1.0 - u) * (1.0 - w) + 0.52 * (1.0 - u) * w + 0.61 * u * (1.0 - w) + 1.10 * u * w;
    assert!((v - hand).abs() < 1e-12, "{v} {hand}");
    // outside on both sides: linear from the end intervals
    let below = lookup(&t, 0.1, 0.0).unwrap();
    assert!((below - (0.10 - 0.25 * 0.04)).abs() < 1e-12, "{below}");
    let above = lookup(&t, 2.5, 0.2).unwrap();
    assert!((above - (1.10 + 1.0 * (1.10 - 0.52))).abs() < 1e-12, "{above}");
}

#[test]
fn a_missing_cell_arc_or_a_garbled_library_fails_naming_it() {
    let (library, path) = library("missing", 0.07, -0.015);
    let mut netlist = shared_clock();
    netlist.instances[1].cell = "tnone".into();
    let error = format!("{:#}", propagate(&netlist, &library, "clk", 0.3, FLAT).unwrap_err());
    assert!(error.contains("cell tnone"), "{error}");
    assert!(format!("{:#}", propagate(&shared_clock(), &library, "nothing", 0.3, FLAT).unwrap_err()).contains("no input port nothing"));

    // a flop without its hold arc
    let text = std::fs::read_to_string(&path).unwrap();
    let without = text.replace("timing_type : hold_rising;", "timing_type : removal_rising;");
    let cut = std::env::temp_dir().join(format!("codrift-timing-nohold-{}.lib", std::process::id()));
    std::fs::write(&cut, without).unwrap();
    let library = Library::read(&[(&cut, "tbuf"), (&cut, "tff")]).unwrap();
    let arrivals = propagate(&shared_clock(), &library, "clk", 0.3, FLAT).unwrap();
    let error = format!("{:#}", check(&shared_clock(), &library, &arrivals, "launch", "capture", 2.0).unwrap_err());
    assert!(error.contains("tff has no hold_rising arc"), "{error}");

    // a library cut short
    let garbled = std::env::temp_dir().join(format!("codrift-timing-cut-{}.lib", std::process::id()));
    std::fs::write(&garbled, &text[..text.len() / 2]).unwrap();
    let error = format!("{:#}", Library::read(&[(&garbled, "tbuf")]).unwrap_err());
    assert!(error.contains(&garbled.display().to_string()), "{error}");

    // a capacitance range, and other units
    let ranged = std::env::temp_dir().join(format!("codrift-timing-range-{}.lib", std::process::id()));
    std::fs::write(&ranged, text.replacen("capacitance : 0.002;", "capacitance : 0.002;\n      rise_capacitance_range (0.0019, 0.0021);", 1)).unwrap();
    let error = format!("{:#}", Library::read(&[(&ranged, "tbuf")]).unwrap_err());
    assert!(error.contains("capacitance range"), "{error}");
    let ps = std::env::temp_dir().join(format!("codrift-timing-ps-{}.lib", std::process::id()));
    std::fs::write(&ps, text.replace("time_unit : \"1ns\";", "time_unit : \"1ps\";")).unwrap();
    assert!(format!("{:#}", Library::read(&[(&ps, "tbuf")]).unwrap_err()).contains("1ps"));
}

#[test]
fn no_committed_sample_holds_a_capacitance_range() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples");
    let mut read = 0;
    for entry in std::fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().map(|e| e == "lib").unwrap_or(false) {
            let text = std::fs::read_to_string(&path).unwrap();
            assert!(!text.contains("capacitance_range"), "{} holds a capacitance range", path.display());
            read += 1;
        }
    }
    assert!(read >= 7, "{read} samples");
}

const REPORT: &str = "Path Type: max\n  0.018324815    2.251270771   clock reconvergence pessimism\n                  1.587346554   slack (MET)\nPath Type: min\n -0.018324815    0.239141598   clock reconvergence pessimism\n                  0.250186175   slack (MET)\n";

#[test]
fn opensta_reports_are_read_and_a_missing_line_fails() {
    let (setup, hold) = parse_opensta(REPORT).unwrap();
    assert_eq!((setup.slack, setup.crpr, hold.slack, hold.crpr), (1.587346554, 0.018324815, 0.250186175, 0.018324815));
    for (cut, words) in [
        ("  0.018324815    2.251270771   clock reconvergence pessimism\n", "max path has no clock reconvergence pessimism"),
        ("                  0.250186175   slack (MET)\n", "min path has no slack"),
        ("Path Type: min\n", "max path has two clock reconvergence pessimism lines"),
    ] {
        let error = format!("{:#}", parse_opensta(&REPORT.replacen(cut, "", 1)).unwrap_err());
        assert!(error.contains(words), "{error}");
    }
    let error = format!("{:#}", parse_opensta(&REPORT.replace("1.587346554   slack", "1.58x   slack")).unwrap_err());
    assert!(error.contains("does not start with a number"), "{error}");
}

#[test]
fn the_sdc_gives_period_and_clock_slew_or_fails() {
    let sdc = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/crpr.sdc")).unwrap();
    assert_eq!(read_sdc(&sdc).unwrap().clock_at("clk").unwrap(), (2.0, 0.0966));
    assert!(read_sdc(&sdc.replace("create_clock", "# create_clock")).is_err());
    assert!(read_sdc(&sdc).unwrap().clock_at("other").is_err());
    assert!(read_sdc(&sdc.replace("set_input_transition 0.0966 [get_ports clk]", "")).unwrap().clock_at("clk").is_err());
    assert!(read_sdc(&sdc.replace("-period 2.0", "-period two")).is_err());
}

fn mc_cell(cell: &str, figures: &[(&str, &str, f64, f64)]) -> codrift::mc::McCell {
    use codrift::mc::{Figure, FigureResult, FigureStats, McCell};
    use codrift::stats::Summary;
    let figures = figures
        .iter()
        .map(|(arc, table, mean, sigma)| FigureResult {
            figure: Figure { arc: arc.to_string(), table: table.to_string(), kind: "delay".into(), index_1: 0.1, index_2: Some(0.01), state: String::new(), nominal: mean * 1e-3 },
            stats: Some(FigureStats { summary: Summary { n: 100, nominal: *mean, mean: *mean, sigma: *sigma, skewness: 0.0, sigma_low: *sigma, sigma_high: *sigma, shift: 0.0 }, late: (mean + 3.0 * sigma) / mean, early: (mean - 3.0 * sigma) / mean, mean_holds: true }),
            failures: Vec::new(),
        })
        .collect();
    McCell { cell: cell.into(), corner: "mos_tt".into(), temp: 27.0, base_seed: 11, models: String::new(), figures, samples: Vec::new() }
}

#[test]
fn the_audit_scales_each_sigma_to_its_delay_and_adds_them_by_root_sum_square() {
    let (library, _) = library("audit", 0.07, -0.015);
    let netlist = shared_clock();
    // buffers: 2 ps of sigma on a 100 ps mean; the flop's clock to Q 3 ps on 200 ps; setup and hold 1.5 ps
    let cells = [
        mc_cell("tbuf", &[("tbuf/X/A/combinational", "cell_rise", 100.0, 2.0), ("tbuf/X/A/combinational", "cell_fall", 100.0, 2.0)]),
        mc_cell("tff", &[("tff/Q/CLK/rising_edge", "cell_rise", 200.0, 3.0), ("tff/Q/CLK/rising_edge", "cell_fall", 200.0, 3.0), ("tff/D/CLK/setup_rising", "rise_constraint", 70.0, 1.5), ("tff/D/CLK/setup_rising", "fall_constraint", 70.0, 1.5), ("tff/D/CLK/hold_rising", "rise_constraint", -15.0, 1.5), ("tff/D/CLK/hold_rising", "fall_constraint", -15.0, 1.5)]),
    ];
    let audits = codrift::timing::audit(&netlist, &library, 0.3, 2.0, "launch", "capture", &cells).unwrap();
    let setup = &audits[0];
    // left, launch, data and right: root is shared and left out
    let names: Vec<&str> = setup.arcs.iter().map(|a| a.instance.as_str()).collect();
    assert_eq!(names, vec!["left", "launch", "data", "right", "capture"]);
    let by_hand: f64 = setup.arcs[..4].iter().map(|a| {
        let share = if a.instance == "launch" { 3.0 / 200.0 } else { 2.0 / 100.0 };
        (share * a.delay * 1e3).powi(2)
    }).sum::<f64>() + 1.5f64.powi(2);
    assert!((setup.three_sigma.unwrap() - 3.0 * by_hand.sqrt()).abs() < 1e-9, "{:?} against {}", setup.three_sigma, 3.0 * by_hand.sqrt());
    assert!(setup.flat_slack < setup.nominal_slack);

    // without the flop in the run, no root-sum-square
    let audits = codrift::timing::audit(&netlist, &library, 0.3, 2.0, "launch", "capture", &cells[..1]).unwrap();
    assert!(audits[0].three_sigma.is_none());
    let text = codrift::timing::audit_text(&audits, "runs/mc");
    assert!(text.contains("not computed: tff/Q/CLK/rising_edge"), "{text}");
}
