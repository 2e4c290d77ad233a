// Constraint decks on the kit's sg13g2_lgcp_1

mod common;

use codrift::grid::{key, Values};
use codrift::measure::constraint::{self, start_for, Start};
use codrift::measure::{delay, Bench};

type Setup = common::CellSetup;

fn setup() -> Setup {
    common::cell_setup("sg13g2_lgcp_1")
}

fn bench(setup: &Setup) -> Bench<'_> {
    setup.bench()
}

#[test]
fn settled_reference_is_the_delay_table_condition() {
    let setup = setup();
    let bench = bench(&setup);
    let environment = common::environment(&setup.kit, 600);
    let setup_arc = &setup.cell.constraints[0];
    let hold_arc = &setup.cell.constraints[1];
    assert_eq!((setup_arc.timing_type.as_str(), hold_arc.timing_type.as_str()), ("setup_rising", "hold_rising"));
    let slew = 0.0186;

    // the setup rise edge holds GATE at its new level, the hold fall edge at its old one
    let rise = setup_arc.edges.iter().find(|e| e.data == "rise").unwrap();
    let fall = hold_arc.edges.iter().find(|e| e.data == "fall").unwrap();
    let job = constraint::reference_job(&bench, setup_arc, rise, slew, "setup reference").unwrap();
    let same = constraint::reference_job(&bench, hold_arc, fall, slew, "hold reference").unwrap();
    assert_eq!(job.deck, same.deck, "both edges expect GCLK to rise with GATE held high");
    assert!(job.deck.contains("vstatic_GATE GATE 0 1.2"), "GATE is held high from the start");
    let outcome = environment.run(&common::folder("reference"), &job.deck, &job.required).unwrap();
    let reference = constraint::parse_reference(bench.vdd, rise.target, &outcome.figures).unwrap();

    // the delay deck of CLK to GCLK at the same slew and the constraint decks' load
    let arc = &setup.cell.delays[0];
    let job = delay::job(&bench, arc, &arc.states[0], slew, bench.small_load, "delay table point").unwrap();
    let outcome = environment.run(&common::folder("delay"), &job.deck, &job.required).unwrap();
    let table = delay::point(&bench, &["rise", "fall"], &outcome.figures).unwrap().cell_rise.unwrap();
    eprintln!("reference {:.3} ps, delay table {:.3} ps at {slew} ns and {} pF", reference * 1e3, table * 1e3, bench.small_load);
    assert!((reference - table).abs() < 0.0005, "reference {reference} against table {table}");
}

#[test]
fn edge_point_of_review_c2_is_found() {
    let setup = setup();
    let bench = bench(&setup);
    let environment = common::environment(&setup.kit, 600);
    let arc = &setup.cell.constraints[0];
    let rise = arc.edges.iter().position(|e| e.data == "rise").unwrap();
    let edge = &arc.edges[rise];

    // the neighbours of design review C2, which extrapolate to 14.2 ps
    let (data_slew, clock_slew) = (0.0186, 1.263);
    let mut values = Values::new();
    values.insert(key(data_slew, 0.0186), vec![0.0944]);
    values.insert(key(data_slew, 0.516), vec![0.0623]);
    let (start, rule) = start_for(&values, data_slew, clock_slew);
    eprintln!("start {start:?} by the {rule} rule");
    assert!(matches!(start, Start::Around(..)));

    let reference_job = constraint::reference_job(&bench, arc, edge, clock_slew, "reference").unwrap();
    let outcome = environment.run(&common::folder("c2-reference"), &reference_job.deck, &reference_job.required).unwrap();
    let reference = constraint::parse_reference(bench.vdd, edge.target, &outcome.figures).unwrap();
    let job = constraint::job(&bench, arc, edge, data_slew, clock_slew, start, Some(reference), "C2 point").unwrap();
    let outcome = environment.run(&common::folder("c2"), &job.deck, &job.required).unwrap();
    let search = constraint::parse(&outcome.figures).unwrap();
    eprintln!("setup {:.2} ps in {} probes, {} widenings", search.value * 1e3, search.probes, search.widened);
    assert!(search.value > 0.0142 + 0.020, "found {} far above the extrapolated 14.2 ps", search.value);
}
