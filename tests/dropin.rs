// Drop-in check on made-up runs

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use codrift::cell::{load_cells, CellDescription};
use codrift::kit::Kit;
use codrift::liberty::build::build_library;
use codrift::liberty::merge::write_merged;
use codrift::liberty::write::format_library;
use codrift::liberty::{Library, ShippedCell, Table, Timing};
use codrift::results::{ArcResult, CellResult, ConstraintRecord, DelayRecord, PinResult};

const CELLS: [&str; 7] = ["sg13g2_lgcp_1", "sg13g2_slgcp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_dfrbp_2", "sg13g2_buf_2"];

fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    let pdk_root = std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .expect("PDK_ROOT must be set for the kit tests");
    Kit::load(
        &project().join("kits"),
        "ihp-sg13g2",
        "mos_tt",
        Some(&pdk_root),
    )
    .unwrap()
}

fn grid(
    shipped: &ShippedCell,
    pin: &str,
    related_pin: &str,
    timing_type: &str,
) -> (Vec<f64>, Vec<f64>) {
    let arc = shipped
        .arcs
        .iter()
        .find(|arc| {
            arc.pin == pin && arc.related_pin == related_pin && arc.timing_type == timing_type
        })
        .unwrap_or_else(|| {
            panic!(
                "{} has no {timing_type} arc {related_pin} to {pin}",
                shipped.name
            )
        });
    (arc.tables[0].index_1.clone(), arc.tables[0].index_2.clone())
}

/// Made-up values that grow with slew and load as a cell's do, on the kit's grids with one
/// slew added to each delay grid as refinement would.
fn made_up_result(cell: &CellDescription, shipped: &ShippedCell) -> CellResult {
    let mut arcs = Vec::new();
    for described in &cell.delays {
        let (kit_slews, loads) = grid(
            shipped,
            &described.pin,
            &described.related_pin,
            &described.timing_type,
        );
        let mut slews = kit_slews.clone();
        slews.insert(1, 0.5 * (kit_slews[0] + kit_slews[1]));
        let mut delays = Vec::new();
        for &slew in &slews {
            for &load in &loads {
                let delay = 0.08 + 0.15 * slew + 3.0 * load;
                delays.push(DelayRecord {
                    slew,
                    load,
                    cell_rise: Some(delay),
                    cell_fall: Some(delay * 0.9),
                    rise_transition: Some(0.02 + 0.1 * slew + 5.0 * load),
                    fall_transition: Some(0.02 + 0.08 * slew + 4.0 * load),
                    rise_state: Some("made up".into()),
                    fall_state: Some("made up".into()),
                    rise_transition_state: None,
                    fall_transition_state: None,
                    keys: Vec::new(),
                    by_state: Vec::new(),
                });
            }
        }
        arcs.push(ArcResult {
            pin: described.pin.clone(),
            related_pin: described.related_pin.clone(),
            timing_type: described.timing_type.clone(),
            timing_sense: Some(described.timing_sense.clone()),
            when: described.when.clone(),
            kit_index_1: kit_slews,
            kit_index_2: loads.clone(),
            index_1: slews,
            index_2: loads,
            delays,
            constraints: Vec::new(),
        });
    }
    for described in &cell.constraints {
        let (data_slews, clock_slews) = grid(
            shipped,
            &described.pin,
            &described.related_pin,
            &described.timing_type,
        );
        let base = if described.timing_type.starts_with("setup") {
            0.06
        } else {
            -0.02
        };
        let mut constraints = Vec::new();
        for &data_slew in &data_slews {
            for &clock_slew in &clock_slews {
                constraints.push(ConstraintRecord {
                    data_slew,
                    clock_slew,
                    rise: Some(base + 0.1 * data_slew - 0.03 * clock_slew),
                    fall: Some(base + 0.12 * data_slew - 0.03 * clock_slew),
                    rise_state: Some("made up".into()),
                    fall_state: Some("made up".into()),
                    searches: Vec::new(),
                    screened: Vec::new(),
                });
            }
        }
        arcs.push(ArcResult {
            pin: described.pin.clone(),
            related_pin: described.related_pin.clone(),
            timing_type: described.timing_type.clone(),
            timing_sense: None,
            when: None,
            kit_index_1: data_slews.clone(),
            kit_index_2: clock_slews.clone(),
            index_1: data_slews,
            index_2: clock_slews,
            delays: Vec::new(),
            constraints,
        });
    }
    let capacitance = cell
        .inputs()
        .map(|pin| PinResult {
            pin: pin.name.clone(),
            rise: 0.0025,
            fall: 0.0022,
            key: String::new(),
        })
        .collect();
    CellResult {
        cell: cell.cell.clone(),
        corner: "mos_tt".into(),
        temp: 27.0,
        vdd: 1.2,
        capacitance,
        arcs,
    }
}

/// Add made-up min_pulse_width groups where the kit has them, which codrift does not measure yet.
fn add_pulse_width(library: &mut Library, shipped: &ShippedCell) {
    for arc in shipped
        .arcs
        .iter()
        .filter(|arc| arc.timing_type == "min_pulse_width")
    {
        let pin = library.cells[0]
            .pins
            .iter_mut()
            .find(|pin| pin.name == arc.pin)
            .unwrap();
        let tables = arc
            .tables
            .iter()
            .map(|kit| Table {
                kind: kit.kind.clone(),
                template: kit.template.clone(),
                index_1: kit.index_1.clone(),
                index_2: Vec::new(),
                values: kit
                    .index_1
                    .iter()
                    .map(|slew| vec![0.07 + 0.05 * slew])
                    .collect(),
            })
            .collect();
        pin.timings.push(Timing {
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type.clone(),
            tables,
            ..Default::default()
        });
    }
}

/// Choices of a made-up run.
#[derive(Clone, Copy)]
struct Choices {
    pulse_width: bool,
    default_max_fanout: bool,
}

const COMPLETE: Choices = Choices {
    pulse_width: true,
    default_max_fanout: true,
};

/// A run folder with per-cell libraries, the merged library, a manifest and the mapped netlist.
fn made_up_run(tag: &str, choices: Choices) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("codrift-dropin-{tag}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(folder.join("liberty")).unwrap();
    eprintln!("{tag}: write a made-up run into {}", folder.display());

    // build each cell's library
    let kit = kit();
    let names: Vec<String> = CELLS.iter().map(|name| name.to_string()).collect();
    let cells = load_cells(&project().join("cells"), &names).unwrap();
    let (mut header, shipped) = kit.shipped(&CELLS).unwrap();
    if !choices.default_max_fanout {
        header.default_max_fanout = None;
    }
    let mut libraries = Vec::new();
    for (cell, kit_cell) in cells.iter().zip(&shipped) {
        let result = made_up_result(cell, kit_cell);
        let comment = "made-up values for the drop-in test";
        let mut library = build_library(
            &result,
            cell,
            &header,
            kit.area(&cell.cell).unwrap(),
            comment,
            &[],
        )
        .unwrap();
        if choices.pulse_width {
            add_pulse_width(&mut library, kit_cell);
        }
        let path = folder
            .join("liberty")
            .join(format!("{}__mos_tt.lib", cell.cell));
        fs::write(&path, format_library(&library).unwrap()).unwrap();
        libraries.push(library);
    }
    write_merged(&folder.join("liberty"), "mos_tt", &libraries).unwrap();

    // state the kit, corner and cells
    let manifest = serde_json::json!({"kit": "ihp-sg13g2", "corner": "mos_tt", "temperature": 27.0, "cells": CELLS});
    fs::write(
        folder.join("manifest.json"),
        serde_json::to_string_pretty(&manifest).unwrap(),
    )
    .unwrap();

    // map designs/map.v onto the run
    let output = Command::new("bash")
        .arg(project().join("designs/map.sh"))
        .arg(&folder)
        .output()
        .expect("bash starts");
    assert!(
        output.status.success(),
        "map.sh failed\n{}",
        String::from_utf8_lossy(&output.stderr)
    );
    folder
}

fn dropin(run: &Path) -> Output {
    dropin_with(run, &project().join("signoff/pending"))
}

fn dropin_with(run: &Path, pending: &Path) -> Output {
    let output = Command::new("bash")
        .arg(project().join("tests/dropin.sh"))
        .arg(run)
        .env("CODRIFT", env!("CARGO_BIN_EXE_codrift"))
        .env("DROPIN_PENDING", pending)
        .output()
        .expect("bash starts");
    eprintln!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

fn fails_with(output: &Output, words: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "dropin.sh must fail");
    assert!(stderr.contains(words), "`{words}` not in: {stderr}");
}

#[test]
fn complete_library_matches_the_kit() {
    let run = made_up_run("complete", COMPLETE);
    let output = dropin(&run);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "dropin.sh failed");
    assert!(
        stdout.contains("dropin: max fanout 8 holds in both cases"),
        "{stdout}"
    );
    assert!(stdout.contains("dropin: PASS"), "{stdout}");

    eprintln!("check that the gate and latch checks were among those compared");
    let checks = fs::read_to_string(run.join("dropin/merged.checks")).unwrap();
    for expected in [
        "gated gate max library setup time",
        "gated gate min library hold time",
        "gated latch min library hold time",
        "gated latch/GATE sequential_clock_pulse_width",
        "map_latch_gate gate max library setup time",
    ] {
        assert!(
            checks.lines().any(|line| line == expected),
            "{expected} not in\n{checks}"
        );
    }
    fs::remove_dir_all(&run).unwrap();
}

#[test]
fn library_without_pulse_width_fails() {
    let run = made_up_run(
        "no-pulse-width",
        Choices {
            pulse_width: false,
            ..COMPLETE
        },
    );

    // with no pending row for the arc
    let pending = run.join("no_pending_rows");
    fs::write(&pending, "").unwrap();
    let output = dropin_with(&run, &pending);
    fails_with(&output, "the timing checks differ");
    fails_with(
        &output,
        "only in the kit case: gated latch/GATE sequential_clock_pulse_width",
    );

    // with the arc's row, as signoff/pending holds it while the arc is not measured
    fs::write(
        &pending,
        "arc:sg13g2_dlhq_1/GATE/GATE/min_pulse_width   not measured yet\narc:sg13g2_dfrbp_2/CLK/CLK/min_pulse_width   not measured yet\n",
    )
    .unwrap();
    let output = dropin_with(&run, &pending);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "a listed pulse-width arc must not fail");
    assert!(text.contains("listed miss, only in the kit case: gated latch/GATE sequential_clock_pulse_width"), "{text}");
    fs::remove_dir_all(&run).unwrap();
}

#[test]
fn library_without_default_max_fanout_fails() {
    let run = made_up_run(
        "no-fanout",
        Choices {
            default_max_fanout: false,
            ..COMPLETE
        },
    );
    let output = dropin(&run);
    fails_with(
        &output,
        "the merged case does not report fanout_10 latch/Q limit 8 fanout 10 VIOLATED",
    );
    fs::remove_dir_all(&run).unwrap();
}

/// Count the flip-flops of tests/cases/designs/enabled.v that Yosys' clockgate pass moves
/// behind a clock gate of the library.
fn clock_gated(liberty: &Path) -> usize {
    let design = project().join("tests/cases/designs/enabled.v");
    let script = format!(
        "read_verilog {}; proc; opt; clockgate -liberty {}",
        design.display(),
        liberty.display()
    );
    eprintln!("run yosys -p '{script}'");
    let output = Command::new("yosys")
        .args(["-p", &script])
        .env("TMPDIR", "/tmp")
        .output()
        .expect("yosys starts");
    let log = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "yosys failed\n{log}");
    let line = log
        .lines()
        .find(|line| line.starts_with("Converted") && line.ends_with("FFs."))
        .unwrap_or_else(|| panic!("no clockgate count in\n{log}"));
    line.split_whitespace()
        .nth(1)
        .and_then(|count| count.parse().ok())
        .unwrap_or_else(|| panic!("cannot read {line:?}"))
}

#[test]
fn clock_gating_follows_the_kit() {
    let run = made_up_run("clockgate", COMPLETE);
    let written = run.join("liberty/sg13g2_lgcp_1__mos_tt.lib");

    eprintln!(
        "gate the clock with the kit's library, the written sg13g2_lgcp_1 and the merged library"
    );
    assert_eq!(clock_gated(&kit().liberty), 0);
    assert_eq!(clock_gated(&written), 0);
    assert_eq!(clock_gated(&run.join("liberty/codrift__mos_tt.lib")), 0);

    eprintln!("gate it with the written sg13g2_lgcp_1 stripped of dont_use");
    let text = fs::read_to_string(&written).unwrap();
    assert!(text.contains("    dont_use : true;\n"));
    let stripped = run.join("liberty_stripped.lib");
    fs::write(&stripped, text.replace("    dont_use : true;\n", "")).unwrap();
    assert_eq!(clock_gated(&stripped), 1);
    fs::remove_dir_all(&run).unwrap();
}

#[test]
fn missing_or_garbled_inputs_fail() {
    eprintln!("run on a folder that does not exist");
    let absent = std::env::temp_dir().join(format!("codrift-dropin-absent-{}", std::process::id()));
    fails_with(&dropin(&absent), "manifest.json is missing");

    let run = made_up_run("inputs", COMPLETE);
    let merged = run.join("liberty/codrift__mos_tt.lib");
    let text = fs::read_to_string(&merged).unwrap();

    eprintln!("run without the mapped netlist");
    fs::rename(run.join("map/map_mapped.v"), run.join("map/kept.v")).unwrap();
    fails_with(&dropin(&run), "map_mapped.v is missing");
    fs::rename(run.join("map/kept.v"), run.join("map/map_mapped.v")).unwrap();

    eprintln!("run without the merged library");
    fs::remove_file(&merged).unwrap();
    fails_with(&dropin(&run), "holds no single codrift__CORNER.lib");

    eprintln!("run with a merged library cut off in its first cell");
    let cut = text.find("  cell (").unwrap() + 200;
    fs::write(&merged, &text[..cut]).unwrap();
    fails_with(&dropin(&run), "OpenSTA complained on read_merged");

    eprintln!("run with a second merged library beside the first");
    fs::write(&merged, &text).unwrap();
    fs::write(run.join("liberty/codrift__mos_ss.lib"), &text).unwrap();
    fails_with(&dropin(&run), "holds no single codrift__CORNER.lib");
    fs::remove_dir_all(&run).unwrap();
}
