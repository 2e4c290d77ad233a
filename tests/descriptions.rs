// Description rules

use codrift::cell::CellDescription;
use std::path::Path;

#[test]
fn edges_of_one_sense_need_labels_apart() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    eprintln!("load tests/cases/cells/hold_same_label.toml");
    let error = CellDescription::load(&root.join("tests/cases/cells/hold_same_label.toml")).unwrap_err();
    assert!(format!("{error:#}").contains("has two rise edges labelled `RESET_B=1`; name one"), "{error:#}");

    // the flop's own hold names its two rise and two fall edges
    let flop = CellDescription::load(&root.join("cells/sg13g2_dfrbp_2.toml")).unwrap();
    let hold = flop.constraints.iter().find(|arc| arc.timing_type == "hold_rising").unwrap();
    let labels: Vec<&str> = hold.edges.iter().map(|edge| edge.label()).collect();
    assert_eq!(labels, ["Q=0 before", "Q=1 before", "Q=1 before", "Q=0 before"]);
}
