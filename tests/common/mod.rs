// Helpers of the kit tests

// not every test binary takes every helper
#![allow(dead_code)]

use codrift::kit::Kit;
use codrift::ngspice::Environment;
use std::path::PathBuf;
use std::time::Duration;

/// ngspice beside the kit's .spiceinit, ended after `seconds`.
pub fn environment(kit: &Kit, seconds: u64) -> Environment {
    Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text().unwrap(), Duration::from_secs(seconds)).unwrap()
}

/// An empty folder of this test process.
pub fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("codrift-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}
