// Monte Carlo sample decks on the kit's sg13g2_lgcp_1

mod common;

use codrift::cell::load_cells;
use codrift::deck::{Templates, STEP};
use codrift::kit::Kit;
use codrift::mc::{read_sample, sample_job, sample_seed, sampled, Figure, Plan, Read, Section};
use codrift::measure::{delay, Bench, Conditions};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

struct Setup {
    kit: Kit,
    cell: codrift::cell::CellDescription,
    header: codrift::liberty::Header,
    shipped: codrift::liberty::ShippedCell,
    templates: Templates,
    models: String,
    model_files: Arc<BTreeMap<String, String>>,
}

fn setup() -> Setup {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT must be set for the kit tests");
    let kit = Kit::load(&root.join("kits"), "ihp-sg13g2", "mos_tt", Some(&pdk_root)).unwrap();
    let cell = load_cells(&root.join("cells"), &["sg13g2_lgcp_1".into()]).unwrap().remove(0);
    let (header, mut shipped) = kit.shipped(&["sg13g2_lgcp_1"]).unwrap();
    let templates = Templates::load(&root.join("decks")).unwrap();
    let models = kit.model_line("mos_tt_mismatch");
    let model_files = Arc::new(kit.model_closure("mos_tt_mismatch").unwrap());
    Setup { kit, cell, header, shipped: shipped.remove(0), templates, models, model_files }
}

fn bench(setup: &Setup) -> Bench<'_> {
    let conditions = Conditions { temp: 27.0, reltol: 1e-3, method: "trap", step: STEP };
    Bench::new(&setup.templates, &setup.cell, &setup.kit, &setup.kit.netlist, &setup.shipped, &setup.header, &conditions).unwrap()
}



fn figure(table: &str, kind: &str, nominal: f64) -> Figure {
    Figure { arc: "sg13g2_lgcp_1/test".into(), table: table.into(), kind: kind.into(), index_1: 0.0966, index_2: Some(0.0234), state: "GATE=1".into(), nominal }
}

const SLEW: f64 = 0.0966;
const LOAD: f64 = 0.0234;

/// CLK to GCLK cell_rise once, or twice from two sections.
fn delay_plan(twice: bool) -> Plan {
    let section = Section::Delay { arc: 0, state: 0, slew: SLEW, load: LOAD };
    let mut plan = Plan { figures: vec![figure("cell_rise", "delay", 0.168)], reads: vec![Read::Table { section: 0, table: "cell_rise" }], sections: vec![section.clone()] };
    if twice {
        plan.sections.push(section);
        plan.figures.push(figure("cell_rise", "delay", 0.168));
        plan.reads.push(Read::Table { section: 1, table: "cell_rise" });
    }
    plan
}

fn run_sample(setup: &Setup, plan: &Plan, sample: usize, name: &str) -> Vec<anyhow::Result<f64>> {
    let bench = bench(setup);
    let seed = sample_seed(11, sample);
    let job = sample_job(&bench, plan, &setup.models, &setup.model_files, sample, seed).unwrap();
    let outcome = common::environment(&setup.kit, 600).run_with(&common::folder(name), &job.deck, &job.files, &job.required).unwrap();
    read_sample(&bench, plan, &outcome.figures).unwrap()
}

#[test]
fn a_sample_delay_matches_a_plain_deck_of_its_seed() {
    let setup = setup();
    let sample = run_sample(&setup, &delay_plan(false), 1, "one")[0].as_ref().copied().unwrap();

    // the ordinary delay deck alone, with the same models and seed
    let bench = bench(&setup);
    let plain = sampled(&bench, &setup.models, sample_seed(11, 1));
    let arc = &setup.cell.delays[0];
    let job = delay::job(&plain, arc, &arc.states[0], SLEW, LOAD, "plain").unwrap();
    let outcome = common::environment(&setup.kit, 600).run(&common::folder("plain"), &job.deck, &job.required).unwrap();
    let alone = delay::point(&bench, &["rise", "fall"], &outcome.figures).unwrap().cell_rise.unwrap();
    eprintln!("sample deck {:.4} ps, plain deck {:.4} ps", sample * 1e3, alone * 1e3);
    assert!((sample - alone).abs() * 1e3 <= 0.01, "sample deck {sample} ns against plain deck {alone} ns");
}

#[test]
fn two_seeds_give_two_samples_and_one_arc_twice_is_equal() {
    let setup = setup();
    let values = run_sample(&setup, &delay_plan(true), 1, "twice");
    let (first, again) = (values[0].as_ref().copied().unwrap(), values[1].as_ref().copied().unwrap());
    assert!((first - again).abs() * 1e3 <= 1e-6, "one arc twice in one deck: {first} and {again} ns");
    let other = run_sample(&setup, &delay_plan(false), 2, "other")[0].as_ref().copied().unwrap();
    eprintln!("seed 1100001 {:.4} ps, seed 1100002 {:.4} ps", first * 1e3, other * 1e3);
    assert!((first - other).abs() * 1e3 > 0.01, "seeds 1100001 and 1100002 gave {first} and {other} ns");
}

#[test]
fn a_search_forced_past_its_window_fails_its_own_figure_only() {
    let setup = setup();
    let bench = bench(&setup);
    let setup_arc = &setup.cell.constraints[0];
    let edge = setup_arc.edges.iter().position(|e| e.data == "rise").unwrap();
    let plan = Plan {
        figures: vec![figure("cell_rise", "delay", 0.168), figure("rise_constraint", "constraint", 0.0917)],
        reads: vec![Read::Table { section: 0, table: "cell_rise" }, Read::Search { section: 2, reference: Some(1) }],
        sections: vec![
            Section::Delay { arc: 0, state: 0, slew: SLEW, load: LOAD },
            Section::Reference { arc: 0, edge, slew: 0.0186 },
            Section::Constraint { arc: 0, edge, data_slew: 0.0186, clock_slew: 0.0186, nominal: 0.0917, reference: Some(1) },
        ],
    };
    let seed = sample_seed(11, 1);
    let job = sample_job(&bench, &plan, &setup.models, &setup.model_files, 1, seed).unwrap();

    // as built, the search finds its root near the nominal value
    let environment = common::environment(&setup.kit, 600);
    let outcome = environment.run_with(&common::folder("search"), &job.deck, &job.files, &job.required).unwrap();
    let values = read_sample(&bench, &plan, &outcome.figures).unwrap();
    let found = values[1].as_ref().copied().unwrap();
    eprintln!("setup rise in sample 1: {:.2} ps against 91.7 ps nominal", found * 1e3);
    assert!((found - 0.0917).abs() < 0.015, "setup rise {found} ns");

    // both bracket ends on the fail side and no widening: the search has no root
    let start = job.deck.find("echo \"section = 3\"").unwrap();
    let (head, tail) = job.deck.split_at(start);
    let forced = tail
        .lines()
        .map(|line| match line.trim_start() {
            l if l.starts_with("let xpass = ") => "let xpass = -9.000000e-10".to_string(),
            l if l.starts_with("let xfail = ") => "let xfail = -1.000000e-9".to_string(),
            l if l.starts_with("let max_widen = ") => "let max_widen = 0".to_string(),
            _ => line.to_string(),
        })
        .collect::<Vec<_>>()
        .join("\n");
    let deck = format!("{head}{forced}\n");
    assert_ne!(deck, job.deck);
    let outcome = environment.run_with(&common::folder("forced"), &deck, &job.files, &job.required).unwrap();
    let values = read_sample(&bench, &plan, &outcome.figures).unwrap();
    let delay = values[0].as_ref().copied().unwrap();
    assert!((delay - 0.168).abs() < 0.02, "cell_rise {delay} ns");
    let error = format!("{:#}", values[1].as_ref().unwrap_err());
    eprintln!("forced search: {error}");
    assert!(error.contains("pass end never passed"), "{error}");
}
