// Monte Carlo sample decks on the kit's sg13g2_lgcp_1 and sg13g2_dllrq_1

mod common;

use codrift::mc::{read_sample, sample_job, sample_seed, sampled, second_job, Figure, Plan, Read, Section, SECOND_DECK_OPTION};
use codrift::measure::{delay, Bench};
use std::collections::BTreeMap;
use std::sync::Arc;

struct Setup {
    cs: common::CellSetup,
    models: String,
    model_files: Arc<BTreeMap<String, String>>,
}

fn setup() -> Setup {
    setup_of("sg13g2_lgcp_1")
}

fn setup_of(name: &str) -> Setup {
    let cs = common::cell_setup(name);
    let models = cs.kit.model_line("mos_tt_mismatch");
    let model_files = Arc::new(cs.kit.model_closure("mos_tt_mismatch").unwrap());
    Setup { cs, models, model_files }
}

fn bench(setup: &Setup) -> Bench<'_> {
    setup.cs.bench()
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
    let outcome = common::environment(&setup.cs.kit, 600).run_with(&common::folder(name), &job.deck, &job.files, &job.required).unwrap();
    read_sample(&bench, plan, &outcome.figures).unwrap()
}

#[test]
fn a_sample_delay_matches_a_plain_deck_of_its_seed() {
    let setup = setup();
    let sample = run_sample(&setup, &delay_plan(false), 1, "one")[0].as_ref().copied().unwrap();

    // the ordinary delay deck alone, with the same models and seed
    let bench = bench(&setup);
    let plain = sampled(&bench, &setup.models, sample_seed(11, 1));
    let arc = &setup.cs.cell.delays[0];
    let job = delay::job(&plain, arc, &arc.states[0], SLEW, LOAD, "plain").unwrap();
    let outcome = common::environment(&setup.cs.kit, 600).run(&common::folder("plain"), &job.deck, &job.required).unwrap();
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
    let setup_arc = &setup.cs.cell.constraints[0];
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
    let environment = common::environment(&setup.cs.kit, 600);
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

#[test]
fn a_sample_singular_at_its_first_guess_is_measured_by_its_second_deck() {
    // sample 86 of base seed 12 of sg13g2_dllrq_1, as in run repro86: the
    // delay of D and of RESET_B to Q, RESET_B's the section that printed a
    // singular matrix in the release run's deck
    let setup = setup_of("sg13g2_dllrq_1");
    let bench = bench(&setup);
    let arc = |pin: &str| setup.cs.cell.delays.iter().position(|a| a.related_pin == pin).unwrap();
    let figure = |arc: &str, nominal: f64| Figure { arc: arc.into(), table: "cell_fall".into(), kind: "delay".into(), index_1: SLEW, index_2: Some(LOAD), state: String::new(), nominal };
    let plan = Plan {
        figures: vec![figure("sg13g2_dllrq_1/Q/D", 0.2), figure("sg13g2_dllrq_1/Q/RESET_B", 0.2)],
        reads: vec![Read::Table { section: 0, table: "cell_fall" }, Read::Table { section: 1, table: "cell_fall" }],
        sections: vec![Section::Delay { arc: arc("D"), state: 0, slew: SLEW, load: LOAD }, Section::Delay { arc: arc("RESET_B"), state: 2, slew: SLEW, load: LOAD }],
    };
    let seed = sample_seed(12, 86);
    let environment = common::environment(&setup.cs.kit, 600);
    let first = sample_job(&bench, &plan, &setup.models, &setup.model_files, 86, seed).unwrap();
    let second = second_job(&bench, &plan, &setup.models, &setup.model_files, 86, seed).unwrap();

    // the second deck differs only in its title and each section's option line
    assert_eq!(first.files.len(), second.files.len());
    for ((name, a), (_, b)) in first.files.iter().zip(&second.files) {
        let changed: Vec<(&str, &str)> = a.lines().zip(b.lines()).filter(|(x, y)| x != y).collect();
        assert_eq!(changed.len(), 1, "{name}: {changed:?}");
        assert!(changed[0].0.starts_with(".option ") && changed[0].1 == format!("{} {SECOND_DECK_OPTION}", changed[0].0), "{name}: {changed:?}");
    }

    // the first deck's log holds a singular matrix in the RESET_B section, which fails that figure alone
    let folder = common::folder("singular_first");
    let outcome = environment.run_with(&folder, &first.deck, &first.files, &first.required).unwrap();
    let log = std::fs::read_to_string(folder.join("deck.log")).unwrap();
    assert!(log.contains("singular matrix") && log.contains("x1.qint"), "the first deck printed no singular matrix at x1.qint");
    let values = read_sample(&bench, &plan, &outcome.figures).unwrap();
    let first_data = *values[0].as_ref().unwrap_or_else(|error| panic!("the D section failed: {error:#}"));
    let error = format!("{:#}", values[1].as_ref().unwrap_err());
    eprintln!("first deck: D to Q {:.4} ps, RESET_B to Q: {error}", first_data * 1e3);
    assert!(error.contains("section 2 printed"), "{error}");

    // ngspice's own log puts the warning in section 2, while stdout and stderr in one file put it in section 1
    let section_of_warning = |text: &str| text.lines().take_while(|l| !l.contains("singular matrix")).filter(|l| l.starts_with("section = ")).count();
    assert_eq!(section_of_warning(&log), 2, "ngspice -o put the warning elsewhere");
    let merged = std::fs::File::create(folder.join("merged.log")).unwrap();
    let status = std::process::Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("PDK_ROOT", &setup.cs.kit.pdk_root)
        .env("PDK", &setup.cs.kit.pdk_env)
        .env("HOME", &folder)
        .stdout(merged.try_clone().unwrap())
        .stderr(merged)
        .status()
        .unwrap();
    assert!(status.success());
    let merged = std::fs::read_to_string(folder.join("merged.log")).unwrap();
    assert_eq!(section_of_warning(&merged), 1, "stdout and stderr in one file put the warning elsewhere");

    // the second deck measures both
    let folder = common::folder("singular_second");
    let outcome = environment.run_with(&folder, &second.deck, &second.files, &second.required).unwrap();
    let log = std::fs::read_to_string(folder.join("deck.log")).unwrap();
    assert!(!log.to_ascii_lowercase().contains("singular matrix"));
    let values = read_sample(&bench, &plan, &outcome.figures).unwrap();
    let (data, reset) = (*values[0].as_ref().unwrap(), *values[1].as_ref().unwrap());
    eprintln!("second deck: D to Q {:.4} ps, RESET_B to Q {:.4} ps", data * 1e3, reset * 1e3);
    assert!(data > 0.05 && data < 1.0 && reset > 0.05 && reset < 1.0, "D to Q {data} ns, RESET_B to Q {reset} ns");
    assert!((data - first_data).abs() < 1e-5, "D to Q moved from {first_data} ns in the first deck to {data} ns");
}
