// Pulse-width search against a hand sweep

use codrift::cell::{load_cells, CellDescription};
use codrift::deck::{Templates, STEP};
use codrift::kit::Kit;
use codrift::liberty::{Header, ShippedCell};
use codrift::measure::constraint::Start;
use codrift::measure::{pulse, Bench, Conditions};
use codrift::ngspice::Environment;
use std::path::{Path, PathBuf};
use std::time::Duration;

struct Setup {
    kit: Kit,
    cell: CellDescription,
    header: Header,
    shipped: ShippedCell,
    templates: Templates,
}

fn setup(name: &str) -> Setup {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT must be set for the kit tests");
    let kit = Kit::load(&root.join("kits"), "ihp-sg13g2", "mos_tt", Some(&pdk_root)).unwrap();
    let cell = load_cells(&root.join("cells"), &[name.into()]).unwrap().remove(0);
    let (header, mut shipped) = kit.shipped(&[name]).unwrap();
    let templates = Templates::load(&root.join("decks")).unwrap();
    Setup { kit, cell, header, shipped: shipped.remove(0), templates }
}

fn bench(setup: &Setup) -> Bench<'_> {
    let conditions = Conditions { temp: 27.0, reltol: 1e-3, method: "trap", step: STEP };
    Bench::new(&setup.templates, &setup.cell, &setup.kit, &setup.kit.netlist, &setup.shipped, &setup.header, &conditions).unwrap()
}

fn environment(kit: &Kit) -> Environment {
    Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text().unwrap(), Duration::from_secs(900)).unwrap()
}

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("codrift-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

/// The search's width (ns) of one pulse state at `slew`.
fn searched(setup: &Setup, level: &str, state: usize, slew: f64) -> f64 {
    let bench = bench(setup);
    let arc = setup.cell.pulses.iter().find(|p| p.level == level).unwrap();
    let job = pulse::job(&bench, arc, &arc.states[state], slew, Start::Window, "search").unwrap();
    if let Ok(path) = std::env::var("CODRIFT_PULSE_DECK") {
        std::fs::write(path, &job.deck).unwrap();
    }
    let outcome = environment(&setup.kit).run(&folder(&format!("search-{}", setup.cell.cell)), &job.deck, &job.required).unwrap();
    let search = pulse::parse(&outcome.figures).unwrap();
    eprintln!("{} {level} state {state} at {slew} ns: search {:.3} ps after {} probes", setup.cell.cell, search.value * 1e3, search.probes);
    search.value
}

#[test]
#[ignore]
fn search_deck_runs() {
    let setup = setup(&std::env::var("CODRIFT_PULSE_CELL").unwrap_or("sg13g2_lgcp_1".into()));
    let state = std::env::var("CODRIFT_PULSE_STATE").map(|s| s.parse().unwrap()).unwrap_or(0);
    let slew = std::env::var("CODRIFT_PULSE_SLEW").map(|s| s.parse().unwrap()).unwrap_or(0.0186);
    let level = std::env::var("CODRIFT_PULSE_LEVEL").unwrap_or("high".into());
    searched(&setup, &level, state, slew);
}
