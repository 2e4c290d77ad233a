// The borrowing proof: deck writer, SDC and report reading, and the latch in the transient

mod common;

use codrift::path::{borrow_case, clock_source, deck, parse_sta, Probe};
use codrift::sdc::{read_sdc, Clock};
use codrift::timing::Netlist;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn sample(cell: &str) -> (PathBuf, String) {
    (root().join(format!("doc/samples/{cell}__mos_tt.lib")), cell.to_string())
}

#[test]
fn the_written_deck_matches_a_plain_one() {
    let setup = common::cell_setup("sg13g2_buf_2");
    let kit = &setup.kit;
    let scratch = common::folder("two_stage");
    let libraries = [sample("sg13g2_buf_2"), sample("sg13g2_dfrbp_2")];
    let paths: Vec<&Path> = libraries.iter().map(|(p, _)| p.as_path()).collect();
    let netlist = Netlist::read_with_yosys(&root().join("tests/cases/designs/two_stage.v"), "two_stage", &paths, &scratch).unwrap();
    let constraints = read_sdc(&std::fs::read_to_string(root().join("tests/cases/designs/two_stage.sdc")).unwrap()).unwrap();
    let template = std::fs::read_to_string(root().join("designs/path.sp")).unwrap();
    let probes = [Probe { name: "x".into(), net: "x".into(), edge: "cross" }];
    let written = deck(&template, kit, &netlist, &constraints, "clk", Some("rst_n"), &probes, "two_stage").unwrap();
    let environment = common::environment(kit, 600);
    let ours = environment.run(&scratch.join("written"), &written, &["a_x".to_string()]).unwrap().figures["a_x"];
    let hand = std::fs::read_to_string(root().join("tests/cases/decks/hand_two_stage.sp")).unwrap();
    let theirs = environment.run(&scratch.join("hand"), &hand, &["a_x".to_string()]).unwrap().figures["a_x"];
    eprintln!("clock to x: written deck {:.4} ps, plain deck {:.4} ps", ours * 1e3, theirs * 1e3);
    assert!((ours - theirs).abs() * 1e3 <= 0.1, "{ours} against {theirs} ns");
    assert!(ours > 0.2 && ours < 0.5, "{ours} ns");
}

#[test]
fn the_latch_borrows_in_the_transient_and_waits_when_early() {
    let setup = common::cell_setup("sg13g2_dlhq_1");
    let libraries = vec![sample("sg13g2_buf_2"), sample("sg13g2_dlhq_1"), sample("sg13g2_dfrbp_2")];
    let scratch = common::folder("borrow_cases");
    let late = borrow_case(root(), &libraries, &setup.kit, "borrow", &scratch).unwrap();
    eprintln!("{late:?}");
    // D arrives while GATE is high, and Q follows it by the latch's D to Q delay
    assert!(late.latch_d > late.opens, "{late:?}");
    assert!(late.latch_q - late.latch_d > 0.05 && late.latch_q - late.latch_d < 0.3, "{late:?}");
    assert!(late.sta.borrowed > 0.0 && (late.sta.borrowed - (late.sta.latch_d - 0.5)).abs() < 1e-6, "{late:?}");
    assert!(late.holds(), "{late:?}");
    let early = borrow_case(root(), &libraries, &setup.kit, "borrow_early", &scratch).unwrap();
    eprintln!("{early:?}");
    // D waits at the closed latch; Q moves only once GATE rises
    assert!(early.latch_d < early.opens && early.latch_q > early.opens, "{early:?}");
    assert_eq!(early.sta.borrowed, 0.0);
    assert!(early.holds(), "{early:?}");
}

const PRINTED: &str = "borrow report latch
                  0.570679903   data arrival time
   0.070679910    0.570679903   time borrowed from endpoint
                 -0.570679903   data arrival time
borrow report capture
                  0.738577008   data arrival time
                 -0.738577008   data arrival time
";

#[test]
fn opensta_lines_are_read_and_a_missing_or_garbled_one_fails() {
    let path = parse_sta(PRINTED).unwrap();
    assert_eq!((path.latch_d, path.borrowed, path.capture_d), (0.570679903, 0.070679910, 0.738577008));
    // no borrowing line: nothing borrowed
    assert_eq!(parse_sta(&PRINTED.replace("   0.070679910    0.570679903   time borrowed from endpoint\n", "")).unwrap().borrowed, 0.0);
    for (change, words) in [
        (PRINTED.replace("borrow report capture\n", ""), "no report of the path to the capturing flop"),
        (PRINTED.replace("borrow report latch\n", ""), "no report of the path to the latch"),
        (PRINTED.replacen("                  0.738577008   data arrival time\n", "", 1), "1 capture arrival lines"),
        (PRINTED.replacen("0.738577008   data", "0.73857x   data", 1), "does not start with a number"),
        (PRINTED.replacen("-0.738577008", "-0.7", 1), "disagree"),
        (PRINTED.replacen("0.070679910    0.570679903   time", "garbled    0.570679903   time", 1), "does not start with a number"),
    ] {
        let error = format!("{:#}", parse_sta(&change).unwrap_err());
        assert!(error.contains(words), "{error}");
    }
}

#[test]
fn the_sdc_gives_clocks_slews_and_cases_or_fails() {
    let text = std::fs::read_to_string(root().join("designs/borrow.sdc")).unwrap();
    let sdc = read_sdc(&text).unwrap();
    assert_eq!(sdc.clocks, vec![Clock { port: "clk".into(), period: 1.0, rise: 0.0, fall: 0.5 }, Clock { port: "clk_n".into(), period: 1.0, rise: 0.5, fall: 1.0 }]);
    assert_eq!((sdc.slews["clk"], sdc.slews["clk_n"], sdc.slews["d"]), (0.0966, 0.0966, 0.0966));
    assert_eq!(sdc.cases["rst_n"], 1);
    assert!(read_sdc(&text.replace("-period 1.0 [get_ports clk]", "[get_ports clk]")).is_err());
    assert!(read_sdc(&text.replace("{0.5 1.0}", "{0.5}")).is_err());
    assert!(read_sdc(&text.replace("set_case_analysis 1", "set_case_analysis high")).is_err());
    assert!(read_sdc("# nothing\n").is_err());
}

#[test]
fn clock_sources_ramp_across_each_edge_from_the_launch_edge() {
    // the launch edge at 1 ns, 0.161 ns ramps centred on each edge
    let clk = clock_source(&Clock { port: "clk".into(), period: 1.0, rise: 0.0, fall: 0.5 }, 0.0966, 1.0, 1.2);
    assert_eq!(clk, "vclock_clk clk 0 pwl(0.000000n 0 0.919500n 0 1.080500n 1.2 1.419500n 1.2 1.580500n 0 1.919500n 0 2.080500n 1.2 2.419500n 1.2 2.580500n 0 2.919500n 0 3.080500n 1.2)");
    // the inverted clock starts high and falls at the launch edge
    let clk_n = clock_source(&Clock { port: "clk_n".into(), period: 1.0, rise: 0.5, fall: 1.0 }, 0.0966, 1.0, 1.2);
    assert!(clk_n.starts_with("vclock_clk_n clk_n 0 pwl(0.000000n 1.2 0.919500n 1.2 1.080500n 0 1.419500n 0 1.580500n 1.2"), "{clk_n}");
}
