// Pulse-width tables between the kit's slews against direct searches

mod common;

use codrift::check::unseen;
use codrift::liberty::{lookup::lookup, read::read_library};
use codrift::measure::constraint::Start;
use codrift::measure::pulse;
use std::path::Path;

/// A pin slew between the kit's first two, 0.0186 and 0.51636 ns (ns).
const SLEW: f64 = 0.25;

/// The stamped sample's value of one pulse-width table at `SLEW`, against the
/// widest of direct searches from the full window in every state of its level.
fn holds_between(cell: &str, pin: &str, kind: &str) {
    let samples = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples");
    let text = std::fs::read_to_string(samples.join(format!("{cell}__mos_tt.lib"))).unwrap();
    let (_, written) = read_library(&text, &[cell]).unwrap();
    let table = written[0]
        .arcs
        .iter()
        .find(|a| a.pin == pin && a.related_pin == pin && a.timing_type == "min_pulse_width")
        .and_then(|a| a.tables.iter().find(|t| t.kind == kind))
        .unwrap_or_else(|| panic!("{cell} has no {pin} {kind} pulse-width table"));
    assert!(!table.index_1.iter().any(|s| (s - SLEW).abs() < 1e-9), "{SLEW} ns is a point of the {cell} {pin} table");
    let written_value = lookup(table, SLEW, 0.0).unwrap();

    // search every state of the level
    let setup = common::cell_setup(cell);
    let bench = setup.bench();
    let level = if kind == "rise_constraint" { "high" } else { "low" };
    let arc = setup.cell.pulses.iter().find(|p| p.pin == pin && p.level == level).unwrap();
    let mut widths = Vec::new();
    for state in &arc.states {
        let label = format!("{cell} {pin} {level} `{}` at {SLEW} ns", state.name);
        let job = pulse::job(&bench, arc, state, SLEW, Start::Window, &label).unwrap();
        let folder = common::folder(&format!("between-{cell}-{pin}-{level}-{}", widths.len()));
        let outcome = common::environment(&setup.kit, 900).run(&folder, &job.deck, &job.required).unwrap();
        let search = pulse::parse(&outcome.figures).unwrap();
        eprintln!("{label}: {:.2} ps after {} probes", search.value * 1e3, search.probes);
        widths.push(search.value);
        let _ = std::fs::remove_dir_all(&folder);
    }

    let result = unseen(&format!("{cell}/{pin}/{pin}/min_pulse_width"), kind, (SLEW, SLEW), written_value, &widths).unwrap();
    eprintln!(
        "{cell} {pin} {kind} at {SLEW} ns: written {:.2} ps, direct {:.2} ps, error {:+.2} ps, limit {:.2} ps",
        result.table_value * 1e3,
        result.direct_value * 1e3,
        result.error * 1e3,
        result.limit * 1e3
    );
    assert!(result.passes(), "{result:?}");
}

#[test]
fn dfrbp_2_reset_low() {
    holds_between("sg13g2_dfrbp_2", "RESET_B", "fall_constraint");
}

#[test]
fn sdfbbp_1_set_low() {
    holds_between("sg13g2_sdfbbp_1", "SET_B", "fall_constraint");
}

#[test]
fn sdfbbp_1_clock_high() {
    holds_between("sg13g2_sdfbbp_1", "CLK", "rise_constraint");
}

#[test]
fn dllrq_1_reset_low() {
    holds_between("sg13g2_dllrq_1", "RESET_B", "fall_constraint");
}

#[test]
fn dllrq_1_enable_low() {
    holds_between("sg13g2_dllrq_1", "GATE_N", "fall_constraint");
}

#[test]
fn lgcp_1_clock_high() {
    holds_between("sg13g2_lgcp_1", "CLK", "rise_constraint");
}

#[test]
fn slgcp_1_clock_high() {
    holds_between("sg13g2_slgcp_1", "CLK", "rise_constraint");
}

#[test]
fn dlhq_1_enable_high() {
    holds_between("sg13g2_dlhq_1", "GATE", "rise_constraint");
}

/// The sg13g2_lgcp_1 CLK low pulse with GATE falling, at a slew between the kit's
/// first two, works at 134 ps, fails at 140 ps and works again at 150 ps. A
/// bracket opened inside that stretch is refused, and the search from the full
/// window ends above it.
#[test]
fn lgcp_1_clock_low_works_fails_and_works_again() {
    let setup = common::cell_setup("sg13g2_lgcp_1");
    let bench = setup.bench();
    let arc = setup.cell.pulses.iter().find(|p| p.pin == "CLK" && p.level == "low").unwrap();
    let state = arc.states.iter().find(|s| s.name == "GATE falls").unwrap();
    let slew = 0.14304;
    let run = |start: Start, tag: &str| {
        let job = pulse::job(&bench, arc, state, slew, start, tag).unwrap();
        let folder = common::folder(&format!("island-{tag}"));
        let outcome = common::environment(&setup.kit, 900).run(&folder, &job.deck, &job.required).unwrap();
        let _ = std::fs::remove_dir_all(&folder);
        outcome.figures
    };

    eprintln!("direct runs at 150 and 140 ps, then 134 and 128 ps");
    assert_eq!(codrift::measure::constraint::parse_direct(&run(Start::Direct(0.150, 0.140), "upper")).unwrap(), (true, true));
    assert_eq!(codrift::measure::constraint::parse_direct(&run(Start::Direct(0.134, 0.128), "lower")).unwrap(), (true, true));

    eprintln!("a bracket from 132.5 to 136.7 ps, then the full window");
    let error = pulse::parse(&run(Start::Around(0.1367, 0.1325), "inside")).unwrap_err();
    assert!(error.to_string().contains("pass end never passed"), "{error}");
    let search = pulse::parse(&run(Start::Window, "window")).unwrap();
    eprintln!("from the full window: {:.2} ps", search.value * 1e3);
    assert!(search.value > 0.146, "the search ended at {} ns, below the failing stretch", search.value);
}
