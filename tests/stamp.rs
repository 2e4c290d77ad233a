// Sample stamps against a changed input

use std::path::{Path, PathBuf};
use std::process::Command;

fn codrift(project: &Path, args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_codrift")).arg("--project").arg(project).args(args).output().expect("codrift starts")
}

/// A copy of the project's inputs and of one stamped sample.
fn copy(name: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = std::env::temp_dir().join(format!("codrift-stamp-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    for item in ["src", "decks", "kits", "cells", "Cargo.lock"] {
        assert!(Command::new("cp").arg("-r").arg(root.join(item)).arg(&folder).status().unwrap().success());
    }
    std::fs::create_dir_all(folder.join("samples")).unwrap();
    folder
}

#[test]
fn a_changed_description_makes_the_sample_stale() {
    let project = copy("description");
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));

    // stamp a sample as the inputs are now
    eprintln!("stamp sg13g2_lgcp_1 in a copy of the project");
    let cells = vec!["sg13g2_lgcp_1".to_string()];
    let stamp = codrift::stamp::Stamp::compute(&project, "ihp-sg13g2", "mos_tt", &cells).unwrap();
    let library = std::fs::read_to_string(root.join("doc/samples/sg13g2_lgcp_1__mos_tt.lib")).unwrap();
    let library = match library.find("/* Generated") {
        Some(start) => library[start..].to_string(),
        None => library,
    };
    std::fs::write(project.join("samples/sg13g2_lgcp_1__mos_tt.lib"), format!("{}{library}", stamp.text())).unwrap();
    let fresh = codrift(&project, &["stamp", "--verify", project.join("samples").to_str().unwrap()]);
    assert!(fresh.status.success(), "{}", String::from_utf8_lossy(&fresh.stderr));

    // change the description by one character
    eprintln!("change cells/sg13g2_lgcp_1.toml by one character");
    let description = project.join("cells/sg13g2_lgcp_1.toml");
    let text = std::fs::read_to_string(&description).unwrap();
    std::fs::write(&description, text.replacen("latch-based", "latch based", 1)).unwrap();
    let stale = codrift(&project, &["stamp", "--verify", project.join("samples").to_str().unwrap()]);
    let message = String::from_utf8_lossy(&stale.stderr);
    eprintln!("{}", message.trim());
    assert!(!stale.status.success());
    assert!(message.contains("cells/sg13g2_lgcp_1.toml changed") && message.contains("run the release job again"), "{message}");

    // a sample without a stamp fails too
    std::fs::write(project.join("samples/sg13g2_lgcp_1__mos_tt.lib"), library).unwrap();
    let bare = codrift(&project, &["stamp", "--verify", project.join("samples").to_str().unwrap()]);
    assert!(!bare.status.success());
    assert!(String::from_utf8_lossy(&bare.stderr).contains("no sample stamp"));
    let _ = std::fs::remove_dir_all(&project);
}
