// codrift diff sees the sg13g2_dlhq_1 fault's netlist in corner-point runs

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// A project folder with the kit, decks and the two cells' descriptions, and a cache of its own.
fn project() -> PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = std::env::temp_dir().join(format!("codrift-diff-fault-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    for sub in ["kits", "decks"] {
        assert!(Command::new("cp").arg("-r").arg(root.join(sub)).arg(&folder).status().unwrap().success());
    }
    for cell in ["sg13g2_dlhq_1", "sg13g2_buf_2"] {
        std::fs::copy(root.join(format!("cells/{cell}.toml")), folder.join(format!("cells/{cell}.toml"))).unwrap();
    }
    folder
}

/// The kit's netlist with XN0 of sg13g2_dlhq_1, the NMOS of its GATE inverter, at 260 nm.
fn fault_netlist(folder: &Path) -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests");
    let text = std::fs::read_to_string(format!("{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")).unwrap();
    let mut inside = false;
    let mut changed = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() >= 2 && words[0] == ".subckt" {
                inside = words[1] == "sg13g2_dlhq_1";
            }
            if inside && words.first() == Some(&"XN0") && line.contains(" l=130.00n ") {
                changed += 1;
                return line.replace(" l=130.00n ", " l=260.00n ");
            }
            line.to_string()
        })
        .collect();
    assert_eq!(changed, 1, "XN0 of sg13g2_dlhq_1 was not found once");
    let path = folder.join("dlhq_xn0_long.spice");
    std::fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

fn codrift(folder: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_codrift")).arg("--project").arg(folder).args(args).env("CODRIFT_CACHE", folder.join("cache")).output().unwrap()
}

fn simulated(output: &Output) -> (usize, String) {
    let text = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(output.status.success(), "{text}");
    let line = text.lines().find(|l| l.starts_with("codrift corners: ")).unwrap_or_else(|| panic!("no summary in {text}"));
    let count = line.split(", ").nth(1).and_then(|w| w.split_whitespace().next()).unwrap().parse().unwrap();
    (count, text)
}

#[test]
fn a_changed_netlist_of_one_cell_is_named_and_its_gate_arcs_move() {
    let folder = project();
    let cells = "sg13g2_dlhq_1,sg13g2_buf_2";
    let (first, _) = simulated(&codrift(&folder, &["corners", "--cells", cells, "--tables", "delays", "--name", "kit", "--jobs", "2"]));
    let netlist = fault_netlist(&folder);
    let (second, text) = simulated(&codrift(&folder, &["corners", "--cells", cells, "--tables", "delays", "--netlist", netlist.to_str().unwrap(), "--name", "fault", "--jobs", "2"]));
    // the buffer's decks hold its own subcircuit only, so they come from the cache
    let buffer = first - second;
    eprintln!("kit netlist: {first} decks simulated; fault's netlist: {second}, the {buffer} of sg13g2_buf_2 from the cache");
    assert_eq!(buffer, 4, "{text}");

    let plain = codrift(&folder, &["diff", "runs/kit", "runs/fault", "--name", "plain"]);
    assert!(plain.status.success(), "{}", String::from_utf8_lossy(&plain.stderr));
    let report = std::fs::read_to_string(folder.join("runs/plain/diff.md")).unwrap();
    let changed: Vec<&str> = report.lines().filter(|l| l.starts_with("| netlist ")).collect();
    assert_eq!(changed.len(), 1, "{report}");
    assert!(changed[0].starts_with("| netlist sg13g2_dlhq_1 |"), "{report}");
    // every GATE to Q point moved, and every point of the buffer stayed
    let row = |table: &str| report.lines().find(|l| l.starts_with(&format!("| {table} |"))).unwrap_or_else(|| panic!("no row {table}")).to_string();
    for table in ["sg13g2_dlhq_1/Q/GATE/rising_edge:cell_fall", "sg13g2_dlhq_1/Q/GATE/rising_edge:cell_rise"] {
        let cells: Vec<String> = row(table).split('|').map(|c| c.trim().to_string()).collect();
        assert_eq!((cells[3].as_str(), cells[5].as_str()), ("4", "4"), "{table}: {cells:?}");
    }
    let buffer_row: Vec<String> = row("sg13g2_buf_2/X/A/combinational:cell_rise").split('|').map(|c| c.trim().to_string()).collect();
    assert_eq!(buffer_row[4], "4", "{buffer_row:?}");

    let failing = codrift(&folder, &["diff", "runs/kit", "runs/fault", "--fail-on", "moved", "--name", "failing"]);
    assert!(!failing.status.success());
    assert!(String::from_utf8_lossy(&failing.stderr).contains("sg13g2_dlhq_1/Q/GATE/rising_edge"));
    let _ = std::fs::remove_dir_all(&folder);
}
