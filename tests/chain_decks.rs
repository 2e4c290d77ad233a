// Clock chain decks on the kit's sg13g2_buf_2 and sg13g2_lgcp_1

mod common;

use codrift::cell::{load_cells, CellDescription};
use codrift::chain::{read_sections, Chain, Next, Part, Setting, CLOCK_GATE};
use codrift::deck::{number, Templates, STEP};
use codrift::kit::Kit;
use codrift::mc::{sample_seed, sampled};
use codrift::measure::{Bench, Conditions, NS};
use std::path::{Path, PathBuf};

const SLEW: f64 = 0.0966;
const LOAD: f64 = 0.0234;

struct Setup {
    kit: Kit,
    cells: Vec<CellDescription>,
    header: codrift::liberty::Header,
    shipped: Vec<codrift::liberty::ShippedCell>,
    templates: Templates,
}

fn setup() -> Setup {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT must be set for the kit tests");
    let kit = Kit::load(&root.join("kits"), "ihp-sg13g2", "mos_tt", Some(&pdk_root)).unwrap();
    let cells = load_cells(&root.join("cells"), &["sg13g2_buf_2".into(), CLOCK_GATE.into()]).unwrap();
    let (header, shipped) = kit.shipped(&["sg13g2_buf_2", CLOCK_GATE]).unwrap();
    let templates = Templates::load(&root.join("decks")).unwrap();
    Setup { kit, cells, header, shipped, templates }
}

fn chain(setup: &Setup) -> Chain<'_> {
    let conditions = Conditions { temp: 27.0, reltol: 1e-3, method: "trap", step: STEP };
    let bench = |i: usize| Bench::new(&setup.templates, &setup.cells[i], &setup.kit, &setup.kit.netlist, &setup.shipped[i], &setup.header, &conditions).unwrap();
    Chain { stage: Part::new(bench(0), None).unwrap(), gate: Part::new(bench(1), Some("CLK")).unwrap(), slew: SLEW, load: LOAD }
}



/// Rise and fall delays (ps) of every section of one deck.
fn run(setup: &Setup, deck: &str, sections: usize, name: &str) -> Vec<[f64; 2]> {
    let outcome = common::environment(&setup.kit, 600).run(&common::folder(name), deck, &[]).unwrap();
    read_sections(setup.kit.corner.vdd, &outcome.figures, sections)
        .into_iter()
        .map(|point| {
            let point = point.unwrap();
            [point.cell_rise.unwrap() * 1e3, point.cell_fall.unwrap() * 1e3]
        })
        .collect()
}

#[test]
fn a_chain_of_two_matches_a_plain_deck() {
    let setup = setup();
    let chain = chain(&setup);
    let bench = &chain.stage.bench;
    eprintln!("chain of 2, nominal, from the product's deck");
    let deck = chain.chain_deck(2, &bench.models, &bench.options, "codrift chain test depth 2").unwrap();
    let figures = run(&setup, &deck, 4, "product");

    // the plain deck: its own ramp, edge times and measurements
    eprintln!("chain of 2, nominal, from tests/cases/decks/hand_chain.sp");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("tests/cases/decks/hand_chain.sp")).unwrap();
    let header = &setup.header;
    let ramp = SLEW * NS / ((header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0);
    let vdd = setup.kit.corner.vdd;
    let clock = format!("0 0 {} 0 {} {vdd} {} {vdd} {} 0", number(0.2 * NS), number(0.2 * NS + ramp), number(2.0 * NS), number(2.0 * NS + ramp));
    let subckts = format!("{}\n\n{}", chain.stage.bench.subckt.trim_end(), chain.gate.bench.subckt.trim_end());
    let plain = text
        .replace("@TITLE@", "codrift plain chain of two")
        .replace("@OPTIONS@", &bench.options)
        .replace("@TEMP@", "27")
        .replace("@MODELS@", &bench.models)
        .replace("@SUBCKTS@", &subckts)
        .replace("@VDD@", &vdd.to_string())
        .replace("@CLK@", &clock)
        .replace("@LOAD@", &number(LOAD * 1e-12))
        .replace("@TSTOP@", &number(4.0 * NS))
        .replace("@HALF@", &(vdd / 2.0).to_string());
    assert!(!plain.contains('@'), "a placeholder of the plain deck is left");
    let outcome = common::environment(&setup.kit, 600).run(&common::folder("plain"), &plain, &["chain_rise".into(), "chain_fall".into(), "second_rise".into(), "gate_fall".into()]).unwrap();
    let get = |name: &str| outcome.figures[name] * 1e12;
    let pairs = [
        ("chain rise", figures[0][0], get("chain_rise")),
        ("chain fall", figures[0][1], get("chain_fall")),
        ("stage 2 rise", figures[2][0], get("second_rise")),
        ("gate fall", figures[3][1], get("gate_fall")),
    ];
    for (name, product, plain) in pairs {
        eprintln!("{name}: product {product:.3} ps, plain {plain:.3} ps");
        assert!((product - plain).abs() <= 0.5, "{name}: {product} ps against {plain} ps");
    }
    // the stages and the gate add up to the chain
    for e in 0..2 {
        let sum: f64 = figures[1..].iter().map(|f| f[e]).sum();
        assert!((sum - figures[0][e]).abs() <= 0.01, "elements {sum} ps against the chain's {} ps", figures[0][e]);
    }
}

#[test]
fn isolated_copies_draw_in_netlist_order() {
    let setup = setup();
    let chain = chain(&setup);
    let bench = &chain.stage.bench;
    let seed = sample_seed(11, 1);
    let mismatch = setup.kit.model_line("mos_tt_mismatch");
    let sampled = sampled(bench, &mismatch, seed);

    // one seed: the first isolated copy and its load draw what stages 1 and 2 of a chain draw
    eprintln!("chain of 2 and isolated copies, seed {seed}");
    let deck = chain.chain_deck(2, &sampled.models, &sampled.options, "codrift chain test depth 2 sample").unwrap();
    let in_chain = run(&setup, &deck, 4, "sampled");
    let copy = Setting { gate: false, slew_rise: SLEW, slew_fall: SLEW, next: Next::Stage };
    let twins = [copy.clone(), copy];
    let deck = chain.isolated_deck(&twins, &sampled.models, &sampled.options, "codrift chain test isolated sample").unwrap();
    let isolated = run(&setup, &deck, 2, "isolated");
    for e in 0..2 {
        eprintln!("stage 1 in the chain {:.3} ps, first copy {:.3} ps, second copy {:.3} ps", in_chain[1][e], isolated[0][e], isolated[1][e]);
        assert!((in_chain[1][e] - isolated[0][e]).abs() <= 0.1, "stage 1 {} ps against the first copy's {} ps", in_chain[1][e], isolated[0][e]);
    }

    // two copies of one setting draw their own mismatch, and agree without it
    assert!((isolated[0][0] - isolated[1][0]).abs() > 0.01 || (isolated[0][1] - isolated[1][1]).abs() > 0.01, "two copies drew the same mismatch: {isolated:?}");
    let deck = chain.isolated_deck(&twins, &bench.models, &bench.options, "codrift chain test isolated nominal").unwrap();
    let nominal = run(&setup, &deck, 2, "nominal");
    for e in 0..2 {
        assert!((nominal[0][e] - nominal[1][e]).abs() <= 0.01, "nominal copies {} and {} ps", nominal[0][e], nominal[1][e]);
    }

    // another seed, another sample
    let other = sampled_deck(&chain, &mismatch, sample_seed(11, 2));
    let moved = run(&setup, &other, 4, "other");
    eprintln!("chain of 2 rise: seed {seed} {:.3} ps, seed {} {:.3} ps", in_chain[0][0], sample_seed(11, 2), moved[0][0]);
    assert!((moved[0][0] - in_chain[0][0]).abs() > 0.01);
}

fn sampled_deck(chain: &Chain, mismatch: &str, seed: u64) -> String {
    let sampled = sampled(&chain.stage.bench, mismatch, seed);
    chain.chain_deck(2, &sampled.models, &sampled.options, "codrift chain test depth 2 other sample").unwrap()
}

#[test]
fn a_chain_of_no_stage_is_refused() {
    let setup = setup();
    let chain = chain(&setup);
    let bench = &chain.stage.bench;
    assert!(chain.chain_deck(0, &bench.models, &bench.options, "x").is_err());
    assert!(chain.isolated_deck(&[], &bench.models, &bench.options, "x").is_err());
}
