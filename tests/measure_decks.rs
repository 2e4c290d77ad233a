// Measurement decks on plain circuits

use codrift::cell::CellDescription;
use codrift::deck::Templates;
use codrift::liberty::Header;
use codrift::measure::{capacitance, delay, Bench};
use codrift::ngspice::Environment;
use std::path::{Path, PathBuf};
use std::time::Duration;

fn header() -> Header {
    Header {
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
        ..Default::default()
    }
}

fn description() -> CellDescription {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cells/plain_cap.toml");
    CellDescription::load(&path).unwrap()
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("codrift-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn environment() -> Environment {
    Environment::new(Path::new("/nonexistent"), "none", "* no models\n".into(), Duration::from_secs(60)).unwrap()
}

fn bench<'a>(templates: &'a Templates, cell: &'a CellDescription, header: &'a Header) -> Bench<'a> {
    let subckt = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/decks/plain_cap.sp")).unwrap();
    Bench {
        templates,
        cell,
        ports: codrift::kit::subckt_ports(&subckt),
        subckt,
        models: String::new(),
        temp: 27.0,
        vdd: 1.2,
        options: "reltol=1e-4".into(),
        step: codrift::deck::STEP,
        supply: "VDD".into(),
        ground: "VSS".into(),
        header,
        fast_slew: 0.0186,
        small_load: 0.001,
        holds: codrift::measure::constraint::Holds::standard(0.0186, 0.001),
    }
}

#[test]
fn capacitance_of_a_plain_capacitor_is_its_value() {
    eprintln!("capacitance of 5 fF through the capacitance deck");
    let templates = Templates::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks")).unwrap();
    let cell = description();
    let header = header();
    let bench = bench(&templates, &cell, &header);
    let job = capacitance::job(&bench, cell.pin("A").unwrap(), "plain capacitor").unwrap();
    let outcome = environment().run(&folder("cap"), &job.deck, &job.required).unwrap();
    let c = capacitance::capacitance(1.2, &outcome.figures).unwrap();
    eprintln!("rise {:.6} pF, fall {:.6} pF", c.rise, c.fall);
    // hand calculation: Q = C V, so the deck must return exactly the 5 fF drawn
    assert!((c.rise - 0.005).abs() < 0.005 * 0.005, "rise {}", c.rise);
    assert!((c.fall - 0.005).abs() < 0.005 * 0.005, "fall {}", c.fall);
}

#[test]
fn failed_measure_never_becomes_a_number() {
    eprintln!("delay deck on an output that never moves");
    let templates = Templates::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("decks")).unwrap();
    let cell = description();
    let header = header();
    let bench = bench(&templates, &cell, &header);
    let arc = &cell.delays[0];
    let job = delay::job(&bench, arc, &arc.states[0], 0.0186, 0.001, "stuck output").unwrap();
    let error = environment().run(&folder("stuck"), &job.deck, &job.required).unwrap_err();
    let text = format!("{error:#}");
    eprintln!("{}", text.lines().next().unwrap_or(""));
    assert!(text.contains("failed") || text.contains("missing"), "{text}");
}
