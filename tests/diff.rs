// codrift diff on folders: samples, a hand delta, garbled and incomplete input

use codrift::diff::{compare, read_side, Class, Kind, Rules};
use codrift::manifest::Manifest;
use std::path::{Path, PathBuf};
use std::process::Command;

const SAMPLE: &str = "sg13g2_buf_2__mos_tt.lib";
/// the row of cell_rise at A slew 0.174 ns, with 0.145416 ns at 23.9 fF
const ROW: &str = "\"0.107035, 0.128709, 0.145416,";

fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("codrift-diff-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A folder holding the committed sample of sg13g2_buf_2, its text changed by `edit`.
fn samples(name: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let folder = folder(name);
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples").join(SAMPLE)).unwrap();
    assert_eq!(text.matches(ROW).count(), 1);
    std::fs::write(folder.join(SAMPLE), edit(text)).unwrap();
    folder
}

#[test]
fn a_hand_change_of_one_value_is_the_one_moved_point() {
    let a = samples("a", |t| t);
    let b = samples("b", |t| t.replace(ROW, "\"0.107035, 0.128709, 0.146516,"));
    let comparison = compare(&read_side(&a).unwrap(), &read_side(&b).unwrap(), &Rules { fail_on_moved: true, require_all: true, ..Rules::default() }).unwrap();
    assert!(comparison.components.is_empty(), "{:?}", comparison.components);
    let moved: Vec<_> = comparison.rows.iter().filter(|r| r.class != Class::Stable).collect();
    assert_eq!(moved.len(), 1, "{moved:?}");
    let row = moved[0];
    // worked out: 146.516 ps - 145.416 ps = +1.100 ps, 0.756 percent of 145.416 ps
    assert_eq!(row.table, "sg13g2_buf_2/X/A/combinational:cell_rise");
    assert_eq!((row.index_1, row.index_2), (0.174, Some(0.0239)));
    assert_eq!(row.kind, Kind::Delay);
    assert!((row.delta - 1.100).abs() < 1e-9, "{}", row.delta);
    assert!((row.relative.unwrap() - 1.100 / 145.416).abs() < 1e-9);
    assert_eq!(comparison.misses.len(), 1);
    // every other point of the sample is stable against itself
    assert_eq!(comparison.rows.len() - 1, comparison.rows.iter().filter(|r| r.class == Class::Stable).count());
    assert!(comparison.one_sided.is_empty());
}

#[test]
fn a_non_number_in_a_table_fails_naming_the_file() {
    let b = samples("nan", |t| t.replace(ROW, "\"0.107035, 0.128709, abc,"));
    let error = format!("{:#}", read_side(&b).unwrap_err());
    assert!(error.contains(SAMPLE), "{error}");
}

#[test]
fn a_missing_or_unstamped_folder_fails() {
    let error = format!("{:#}", read_side(Path::new("/nonexistent/codrift")).unwrap_err());
    assert!(error.contains("/nonexistent/codrift"), "{error}");
    let empty = folder("empty");
    let error = format!("{:#}", read_side(&empty).unwrap_err());
    assert!(error.contains("no run's manifest.json and no stamped sample"), "{error}");
    let unstamped = samples("unstamped", |t| t[t.find("*/").unwrap() + 2..].to_string());
    let error = format!("{:#}", read_side(&unstamped).unwrap_err());
    assert!(error.contains(SAMPLE) && error.contains("not a stamped sample"), "{error}");
}

fn manifest(cells: &[&str]) -> Manifest {
    Manifest { ngspice: "ngspice-45".into(), kit: "ihp-sg13g2".into(), corner: "mos_tt".into(), temperature: 27.0, vdd: 1.2, reltol: 1e-3, method: "trap".into(), ..Manifest::plain("test", cells.iter().map(|c| c.to_string()).collect()) }
}

#[test]
fn an_incomplete_run_or_a_truncated_file_fails_naming_it() {
    // a run whose manifest was never sealed
    let run = folder("incomplete");
    std::fs::create_dir_all(run.join("liberty")).unwrap();
    std::fs::write(run.join("manifest.json"), serde_json::to_string(&manifest(&["sg13g2_buf_2"])).unwrap()).unwrap();
    let error = format!("{:#}", read_side(&run).unwrap_err());
    assert!(error.contains("incomplete"), "{error}");

    // a sealed Monte Carlo run whose results file was cut short before sealing
    let mc = folder("truncated");
    std::fs::create_dir_all(mc.join("mc")).unwrap();
    std::fs::write(mc.join("mc/sg13g2_buf_2.json"), "{\"cell\": \"sg13g2_buf_2\", \"figures\": [").unwrap();
    let mut sealed = manifest(&["sg13g2_buf_2"]);
    sealed.seal(&mc).unwrap();
    let error = format!("{:#}", read_side(&mc).unwrap_err());
    assert!(error.contains("sg13g2_buf_2.json") && error.contains("garbled"), "{error}");

    // a sealed run folder whose Liberty file changed afterwards
    let run = folder("changed");
    std::fs::create_dir_all(run.join("liberty")).unwrap();
    let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples").join(SAMPLE)).unwrap();
    std::fs::write(run.join("liberty").join(SAMPLE), &text).unwrap();
    let mut sealed = manifest(&["sg13g2_buf_2"]);
    sealed.seal(&run).unwrap();
    std::fs::write(run.join("liberty").join(SAMPLE), text.replace(ROW, "\"0.107035, 0.128709, 0.146516,")).unwrap();
    let error = format!("{:#}", read_side(&run).unwrap_err());
    assert!(error.contains(SAMPLE) && error.contains("differs"), "{error}");
}

#[test]
fn the_command_writes_a_sealed_folder_and_fails_on_a_miss() {
    let project = folder("project");
    let a = samples("cmd_a", |t| t);
    let b = samples("cmd_b", |t| t.replace(ROW, "\"0.107035, 0.128709, 0.146516,"));
    let run = |args: &[&str]| Command::new(env!("CARGO_BIN_EXE_codrift")).arg("--project").arg(&project).arg("diff").arg(&a).arg(&b).args(args).output().unwrap();
    let plain = run(&["--name", "plain"]);
    let out = String::from_utf8_lossy(&plain.stdout);
    assert!(plain.status.success(), "{}", String::from_utf8_lossy(&plain.stderr));
    assert!(out.trim_end().ends_with("0 misses"), "{out}");
    assert!(out.contains("1 moved"), "{out}");
    let folder = project.join("runs/plain");
    Manifest::verify(&folder).unwrap();
    for file in ["diff.md", "diff.json", "diff.svg"] {
        assert!(folder.join(file).is_file(), "{file}");
    }
    let report = std::fs::read_to_string(folder.join("diff.md")).unwrap();
    assert!(report.contains("| sg13g2_buf_2/X/A/combinational:cell_rise | (0.174, 0.0239) | moved | 146.516 ps against 145.416 ps, +1.100 ps"), "{report}");

    let failing = run(&["--fail-on", "moved", "--name", "failing"]);
    assert!(!failing.status.success());
    assert!(String::from_utf8_lossy(&failing.stderr).contains("1 misses"));
    let bad = run(&["--expect", "sideways", "--name", "bad"]);
    assert!(!bad.status.success() && !project.join("runs/bad").exists());
}
