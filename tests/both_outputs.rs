// Steady checks of a two-output flip-flop judged on Q_N against the written values

mod common;

use codrift::measure::constraint::{self, Start};

/// Constraints must agree with direct runs within 2 ps (ns).
const AGREE: f64 = 0.002;

/// A written value agrees with a direct search within 2 ps either way.
fn agrees(written: f64, direct: f64) -> bool {
    (written - direct).abs() <= AGREE + 1e-12
}

#[test]
fn agreement_holds_to_2_ps_either_way() {
    assert!(agrees(-0.0774, -0.0755));
    assert!(agrees(-0.0755, -0.0774));
    assert!(!agrees(-0.0774, -0.0753));
    assert!(!agrees(-0.0504 - 0.0021, -0.0504));
}

/// The stamped sample's value of a steady check at a grid point against a search
/// from the full window of the same edge observed on Q_N, held to the same
/// 10 percent rule at the complement of Q's level.
fn holds_on_q_n(cell: &str, pin: &str, timing_type: &str, data: &str, (x, y): (f64, f64)) {
    let written_value = common::written_point(cell, pin, timing_type, data, (x, y));

    // every steady edge of the sense, observed on Q_N
    let setup = common::cell_setup(cell);
    let bench = setup.bench();
    let arc = setup.cell.constraints.iter().find(|a| a.pin == pin && a.timing_type == timing_type).unwrap();
    let mut values = Vec::new();
    for (e, edge) in arc.edges.iter().enumerate().filter(|(_, e)| e.data == data && e.check == "steady" && e.output == "Q") {
        let mut on_q_n = edge.clone();
        on_q_n.output = "Q_N".into();
        on_q_n.target = 1 - edge.target;
        let label = format!("{cell} {pin} {timing_type} {data} `{}` at ({x}, {y}) on Q_N", edge.label());
        let job = constraint::job(&bench, arc, &on_q_n, x, y, Start::Window, None, &label).unwrap();
        let folder = common::folder(&format!("both-{cell}-{pin}-{e}"));
        let outcome = common::environment(&setup.kit, 900).run(&folder, &job.deck, &job.required).unwrap_or_else(|e| panic!("{label}: {e:#}"));
        let _ = std::fs::remove_dir_all(&folder);
        let value = constraint::parse(&outcome.figures).unwrap_or_else(|e| panic!("{label}: {e:#}")).value;
        eprintln!("{label}: {:.2} ps, written {:.2} ps", value * 1e3, written_value * 1e3);
        values.push(value);
    }
    let direct = codrift::check::largest(&values).unwrap();
    eprintln!(
        "{cell} {pin} {timing_type} {data} at ({x}, {y}): on Q_N {:.2} ps, written {:.2} ps, error {:+.2} ps",
        direct * 1e3,
        written_value * 1e3,
        (direct - written_value) * 1e3
    );
    assert!(agrees(written_value, direct), "written {written_value} ns, on Q_N {direct} ns");
}

#[test]
fn sdfbbp_1_set_non_seq_hold_on_q_n() {
    holds_on_q_n("sg13g2_sdfbbp_1", "SET_B", "non_seq_hold_rising", "rise", (0.0186, 0.0186));
}
