// Command-line errors

use std::path::Path;
use std::process::Command;

fn codrift(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_codrift"));
    command.args(["--project", env!("CARGO_MANIFEST_DIR")]).args(args);
    command
}

fn fails_with(command: &mut Command, words: &str, run_name: &str) {
    let output = command.output().expect("codrift starts");
    let text = String::from_utf8_lossy(&output.stderr);
    eprintln!("{run_name}: {}", text.trim());
    assert!(!output.status.success(), "{run_name} must fail");
    assert!(text.contains(words), "{run_name}: `{words}` not in: {text}");
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("runs").join(run_name);
    assert!(!folder.exists(), "{run_name} wrote {}", folder.display());
}

#[test]
fn bad_input_names_itself_and_writes_nothing() {
    fails_with(&mut codrift(&["run", "--cells", "sg13g2_nand9_1", "--name", "test_unknown_cell"]), "unknown cell sg13g2_nand9_1", "test_unknown_cell");
    fails_with(&mut codrift(&["run", "--cells", "sg13g2_lgcp_1", "--corner", "mos_xx", "--name", "test_corner"]), "unknown corner mos_xx", "test_corner");
    fails_with(&mut codrift(&["run", "--cells", "sg13g2_lgcp_1", "--kit", "nokit", "--name", "test_kit"]), "unknown kit nokit", "test_kit");
}

#[test]
fn bad_monte_carlo_input_names_itself_and_writes_nothing() {
    fails_with(&mut codrift(&["mc", "sg13g2_buf_2", "--samples", "1", "--name", "test_mc_one"]), "--samples 1 is below the limit of 2", "test_mc_one");
    fails_with(&mut codrift(&["mc", "sg13g2_buf_2", "--samples", "0", "--name", "test_mc_none"]), "--samples 0", "test_mc_none");
    fails_with(&mut codrift(&["mc", "sg13g2_nand9_1", "--samples", "2", "--name", "test_mc_cell"]), "unknown cell sg13g2_nand9_1", "test_mc_cell");
    fails_with(&mut codrift(&["mc", "sg13g2_buf_2", "--corner", "mos_xx", "--samples", "2", "--name", "test_mc_corner"]), "unknown corner mos_xx", "test_mc_corner");
    fails_with(&mut codrift(&["mc", "sg13g2_buf_2", "--kit", "nokit", "--samples", "2", "--name", "test_mc_kit"]), "unknown kit nokit", "test_mc_kit");
    fails_with(&mut codrift(&["mc", "sg13g2_buf_2", "--points", "middle", "--name", "test_mc_points"]), "not default or corners", "test_mc_points");
}

#[test]
fn bad_chain_input_names_itself_and_writes_nothing() {
    fails_with(&mut codrift(&["chain", "--depth", "0,2", "--samples", "2", "--name", "test_chain_zero"]), "a depth 0 is below the limit of 1", "test_chain_zero");
    fails_with(&mut codrift(&["chain", "--depth", "1,2", "--stage", "sg13g2_inv_1", "--samples", "2", "--name", "test_chain_stage"]), "unknown cell sg13g2_inv_1", "test_chain_stage");
    fails_with(&mut codrift(&["chain", "--depth", "1,2", "--samples", "1", "--name", "test_chain_one"]), "--samples 1 is below the limit of 2", "test_chain_one");
    fails_with(&mut codrift(&["chain", "--depth", "1,2", "--kit", "nokit", "--samples", "2", "--name", "test_chain_kit"]), "unknown kit nokit", "test_chain_kit");
    fails_with(&mut codrift(&["chain", "--depth", "2,1", "--samples", "2", "--name", "test_chain_order"]), "depths must rise and differ", "test_chain_order");
    fails_with(&mut codrift(&["chain", "--depth", "1,2,4", "--unseen", "5", "--samples", "2", "--name", "test_chain_far"]), "--unseen 5: outside the table's depths", "test_chain_far");
    fails_with(&mut codrift(&["chain", "--depth", "1,2,4", "--unseen", "2", "--samples", "2", "--name", "test_chain_held"]), "--unseen 2: the table already holds that depth", "test_chain_held");
}

#[test]
fn a_count_past_its_limit_is_refused_and_one_on_it_is_taken() {
    // one past each limit: refused by name, nothing written
    let past: [(&[&str], &str); 10] = [
        (&["chain", "--depth", "1,2", "--seed", "21474", "--samples", "2"], "--seed 21474 is past the limit of 21473, because the depth-1 check samples the next base seed"),
        (&["mc", "sg13g2_buf_2", "--samples", "1001"], "--samples 1001 is past the limit of 1000"),
        (&["chain", "--depth", "1", "--samples", "100000000000"], "--samples 100000000000 is past the limit of 1000"),
        (&["mc", "sg13g2_buf_2", "--seed", "21475"], "--seed 21475 is past the limit of 21474"),
        (&["chain", "--depth", "1,65"], "a depth 65 is past the limit of 64"),
        (&["chain", "--depth", "1,2", "--unseen", "65"], "a depth 65 is past the limit of 64"),
        (&["chain", "--depth", "1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17", "--samples", "2"], "the count of --depth 17 is past the limit of 16"),
        (&["mc", "sg13g2_buf_2", "--jobs", "257"], "--jobs 257 is past the limit of 256"),
        (&["check", "runs/test_never_made", "--jobs", "0"], "--jobs 0 is below the limit of 1"),
        (&["run", "--cells", "sg13g2_lgcp_1", "--refine-passes", "11"], "--refine-passes 11 is past the limit of 10"),
    ];
    for (k, (args, message)) in past.iter().enumerate() {
        let name = format!("test_limit_{k}");
        let mut all = args.to_vec();
        if all[0] != "check" {
            all.extend_from_slice(&["--name", &name]);
        }
        fails_with(&mut codrift(&all), message, &name);
    }
    // on each limit: taken, and the command goes on to the unknown cell
    let on: [&[&str]; 5] = [
        &["mc", "sg13g2_nand9_1", "--samples", "1000", "--seed", "21474", "--jobs", "256"],
        &["chain", "--depth", "1,64", "--stage", "sg13g2_nand9_1", "--samples", "1000", "--seed", "21473"],
        &["chain", "--depth", "1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16", "--stage", "sg13g2_nand9_1", "--samples", "2"],
        &["run", "--cells", "sg13g2_nand9_1", "--refine-passes", "10", "--jobs", "256"],
        &["mc", "sg13g2_nand9_1", "--samples", "2", "--seed", "0"],
    ];
    for (k, args) in on.iter().enumerate() {
        let name = format!("test_on_limit_{k}");
        let mut all = args.to_vec();
        all.extend_from_slice(&["--name", &name]);
        fails_with(&mut codrift(&all), "unknown cell sg13g2_nand9_1", &name);
    }
}

#[test]
fn missing_or_garbled_earlier_run_fails() {
    fails_with(
        &mut codrift(&["run", "--cells", "sg13g2_lgcp_1", "--grid-from", "runs/test_never_made", "--name", "test_grid_missing"]),
        "--grid-from runs/test_never_made",
        "test_grid_missing",
    );
    let earlier = std::env::temp_dir().join(format!("codrift-earlier-{}", std::process::id()));
    std::fs::create_dir_all(earlier.join("results")).unwrap();
    std::fs::write(earlier.join("results/sg13g2_lgcp_1.json"), "{\"cell\": \"sg13g2_lgcp_1\", \"arcs\": [").unwrap();
    let path = earlier.to_string_lossy().to_string();
    fails_with(&mut codrift(&["run", "--cells", "sg13g2_lgcp_1", "--grid-from", &path, "--name", "test_grid_garbled"]), "garbled", "test_grid_garbled");
    let _ = std::fs::remove_dir_all(&earlier);
}

#[test]
fn missing_pdk_root_fails() {
    fails_with(codrift(&["run", "--cells", "sg13g2_lgcp_1", "--name", "test_no_root"]).env_remove("PDK_ROOT"), "PDK_ROOT is not set", "test_no_root");
}

#[test]
fn missing_ngspice_fails() {
    fails_with(codrift(&["run", "--cells", "sg13g2_lgcp_1", "--name", "test_no_ngspice"]).env("PATH", "/nonexistent"), "ngspice is not on PATH", "test_no_ngspice");
}

#[test]
fn missing_run_folder_fails_the_check() {
    let output = codrift(&["check", "runs/test_never_made"]).output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("test_never_made"));
}

fn map_script(run: &Path) -> std::process::Output {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/map.sh");
    Command::new("bash").arg(script).arg(run).output().expect("bash starts")
}

#[test]
fn mapping_fails_without_libraries() {
    let run = std::env::temp_dir().join(format!("codrift-map-empty-{}", std::process::id()));
    std::fs::create_dir_all(run.join("liberty")).unwrap();
    let output = map_script(&run);
    eprintln!("{}", String::from_utf8_lossy(&output.stderr).trim());
    assert!(!output.status.success());
    let _ = std::fs::remove_dir_all(&run);
}

#[test]
fn mapping_fails_on_a_garbled_library() {
    let run = std::env::temp_dir().join(format!("codrift-map-garbled-{}", std::process::id()));
    std::fs::create_dir_all(run.join("liberty")).unwrap();
    let garbled = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/garbled.lib");
    std::fs::copy(&garbled, run.join("liberty/sg13g2_dlhq_1__mos_tt.lib")).unwrap();
    let output = map_script(&run);
    eprintln!("{}", String::from_utf8_lossy(&output.stderr).trim());
    assert!(!output.status.success());
    let _ = std::fs::remove_dir_all(&run);
}

#[test]
fn run_of_a_name_in_use_fails() {
    // a lock held by this living test process, as a second codrift would see it
    let stat = std::fs::read_to_string("/proc/self/stat").unwrap();
    let started = stat[stat.rfind(')').unwrap() + 1..].split_whitespace().nth(19).unwrap().to_string();
    let runs = Path::new(env!("CARGO_MANIFEST_DIR")).join("runs");
    std::fs::create_dir_all(&runs).unwrap();
    let lock = runs.join("test_locked.lock");
    std::fs::write(&lock, format!("{} {started}", std::process::id())).unwrap();
    fails_with(&mut codrift(&["run", "--cells", "sg13g2_lgcp_1", "--name", "test_locked"]), "run test_locked is being written by process", "test_locked");
    assert!(lock.is_file(), "the holder's lock was removed");
    let _ = std::fs::remove_file(&lock);
}

#[test]
fn bad_corners_input_names_itself_and_writes_nothing() {
    fails_with(&mut codrift(&["corners", "--cells", "sg13g2_buf_2", "--tables", "slews", "--name", "test_corners_tables"]), "--tables slews: not delays, constraints or pulses", "test_corners_tables");
    fails_with(&mut codrift(&["corners", "--cells", "sg13g2_nand9_1", "--name", "test_corners_cell"]), "unknown cell sg13g2_nand9_1", "test_corners_cell");
    fails_with(&mut codrift(&["corners", "--cells", "sg13g2_buf_2", "--kit", "nokit", "--name", "test_corners_kit"]), "unknown kit nokit", "test_corners_kit");
}
