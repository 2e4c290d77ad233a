// Run manifest

use crate::kit::hex;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Folders of a run whose every file the manifest lists.
pub const LISTED: [&str; 3] = ["results", "liberty", "mc"];
/// Single files of a run that the manifest lists.
pub const LISTED_FILES: [&str; 6] = ["report.md", "refinement.md", "mc.md", "diff.md", "diff.json", "diff.svg"];

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Manifest {
    pub command: String,
    pub codrift: String,
    pub ngspice: String,
    pub kit: String,
    pub kit_version: String,
    pub corner: String,
    pub temperature: f64,
    pub vdd: f64,
    pub netlist: String,
    pub reltol: f64,
    pub method: String,
    pub grid_from: Option<String>,
    pub model_files: BTreeMap<String, String>,
    pub cells: Vec<String>,
    /// written last, once every file below is in place
    #[serde(default)]
    pub complete: bool,
    /// SHA-256 of every written file, by path within the run folder
    #[serde(default)]
    pub files: BTreeMap<String, String>,
}

fn digest(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("{}", path.display()))?;
    Ok(hex(&Sha256::digest(&bytes)))
}

/// Every file the manifest must list, by path within the run folder.
fn listed_files(folder: &Path) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for sub in LISTED {
        let Ok(entries) = std::fs::read_dir(folder.join(sub)) else { continue };
        for entry in entries {
            let entry = entry?;
            if entry.file_type()?.is_file() {
                names.push(format!("{sub}/{}", entry.file_name().to_string_lossy()));
            }
        }
    }
    for name in LISTED_FILES {
        if folder.join(name).is_file() {
            names.push(name.to_string());
        }
    }
    names.sort();
    Ok(names)
}

impl Manifest {
    /// The manifest of a folder that no simulation wrote, such as a diff's:
    /// its command and cells, the other fields empty.
    pub fn plain(command: &str, cells: Vec<String>) -> Manifest {
        Manifest {
            command: command.to_string(),
            codrift: env!("CARGO_PKG_VERSION").to_string(),
            ngspice: String::new(),
            kit: String::new(),
            kit_version: String::new(),
            corner: String::new(),
            temperature: 0.0,
            vdd: 0.0,
            netlist: String::new(),
            reltol: 0.0,
            method: String::new(),
            grid_from: None,
            model_files: BTreeMap::new(),
            cells,
            complete: false,
            files: BTreeMap::new(),
        }
    }

    /// Record the digests of the folder's files and mark the run complete.
    pub fn seal(&mut self, folder: &Path) -> Result<()> {
        self.files.clear();
        for name in listed_files(folder)? {
            let sum = digest(&folder.join(&name))?;
            self.files.insert(name, sum);
        }
        self.complete = true;
        std::fs::write(folder.join("manifest.json"), serde_json::to_string_pretty(self)?)?;
        Ok(())
    }

    /// Read a run's manifest and hold it against the run's files.
    pub fn verify(folder: &Path) -> Result<Manifest> {
        let path = folder.join("manifest.json");
        let text = std::fs::read_to_string(&path).with_context(|| format!("run {}: no manifest.json, so the run is incomplete", folder.display()))?;
        let manifest: Manifest = serde_json::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?;
        if !manifest.complete || manifest.files.is_empty() {
            bail!("run {} is incomplete: its manifest does not list its files", folder.display());
        }
        let mut problems = Vec::new();
        for (name, sum) in &manifest.files {
            match digest(&folder.join(name)) {
                Ok(actual) if &actual == sum => {}
                Ok(_) => problems.push(format!("{name} differs from the file the run wrote{}", parse_problem(&folder.join(name)))),
                Err(_) => problems.push(format!("{name} is missing")),
            }
        }
        for name in listed_files(folder)? {
            if !manifest.files.contains_key(&name) {
                problems.push(format!("{name} was not written by this run"));
            }
        }
        if !problems.is_empty() {
            bail!("run {} does not match its manifest:\n  {}", folder.display(), problems.join("\n  "));
        }
        Ok(manifest)
    }
}

/// Why a Liberty file does not parse, if it is one and does not.
fn parse_problem(path: &Path) -> String {
    if path.extension().is_none_or(|e| e != "lib") {
        return String::new();
    }
    let text = std::fs::read_to_string(path).unwrap_or_default();
    match crate::liberty::read::read_library(&text, &[]) {
        Ok(_) => String::new(),
        Err(error) => format!(", and {}: {error:#}", path.display()),
    }
}

/// The folder a run writes into until it is complete.
pub fn incomplete_folder(folder: &Path) -> Result<PathBuf> {
    let name = folder.file_name().ok_or_else(|| anyhow!("run folder {} has no name", folder.display()))?;
    Ok(folder.with_file_name(format!("{}.incomplete", name.to_string_lossy())))
}

/// A run folder being written: where it goes, the NAME.incomplete folder that
/// holds it until then, and the lock that keeps a second writer out.
pub struct Building {
    pub folder: PathBuf,
    pub building: PathBuf,
    _lock: crate::cache::Claim,
}

/// Take the lock of run `name` under runs/, and start its NAME.incomplete folder
/// afresh with `subfolders` in it.
pub fn start(project: &Path, name: &str, subfolders: &[&str]) -> Result<Building> {
    let folder = project.join("runs").join(name);
    let building = incomplete_folder(&folder)?;
    std::fs::create_dir_all(project.join("runs"))?;
    let lock = match crate::cache::take_lock(folder.with_file_name(format!("{name}.lock")))? {
        crate::cache::Claimed::Mine(claim) => claim,
        crate::cache::Claimed::Busy(pid) => bail!("run {name} is being written by process {pid}"),
    };
    if building.exists() {
        std::fs::remove_dir_all(&building).with_context(|| format!("removing the unfinished run {}", building.display()))?;
    }
    for sub in subfolders {
        std::fs::create_dir_all(building.join(sub)).with_context(|| format!("run folder {}", building.display()))?;
    }
    Ok(Building { folder, building, _lock: lock })
}

/// Move a complete run into place, replacing an earlier run of the same name.
pub fn move_into_place(incomplete: &Path, folder: &Path) -> Result<()> {
    if folder.exists() {
        let name = folder.file_name().unwrap().to_string_lossy().to_string();
        let old = folder.with_file_name(format!("{name}.replaced-{}", std::process::id()));
        std::fs::rename(folder, &old).with_context(|| format!("moving {} aside", folder.display()))?;
        std::fs::rename(incomplete, folder).with_context(|| format!("moving {} into place", incomplete.display()))?;
        std::fs::remove_dir_all(&old).with_context(|| format!("removing the earlier run {}", old.display()))?;
    } else {
        std::fs::rename(incomplete, folder).with_context(|| format!("moving {} into place", incomplete.display()))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Manifest {
        Manifest {
            command: "codrift run".into(),
            codrift: "0.1.0".into(),
            ngspice: "ngspice-45".into(),
            kit: "ihp-sg13g2".into(),
            kit_version: String::new(),
            corner: "mos_tt".into(),
            temperature: 27.0,
            vdd: 1.2,
            netlist: "cells.spice".into(),
            reltol: 1e-3,
            method: "trap".into(),
            grid_from: None,
            model_files: BTreeMap::new(),
            cells: vec!["sg13g2_lgcp_1".into()],
            complete: false,
            files: BTreeMap::new(),
        }
    }

    fn run_folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("codrift-manifest-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("liberty")).unwrap();
        std::fs::create_dir_all(folder.join("results")).unwrap();
        std::fs::write(folder.join("liberty/sg13g2_lgcp_1__mos_tt.lib"), "library (x) {\n}\n").unwrap();
        std::fs::write(folder.join("results/sg13g2_lgcp_1.json"), "{}\n").unwrap();
        std::fs::write(folder.join("report.md"), "# report\n").unwrap();
        folder
    }

    #[test]
    fn a_sealed_run_verifies() {
        let folder = run_folder("sealed");
        sample().seal(&folder).unwrap();
        let manifest = Manifest::verify(&folder).unwrap();
        assert_eq!(manifest.files.len(), 3);
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn an_unsealed_or_changed_run_is_refused() {
        let folder = run_folder("changed");
        std::fs::write(folder.join("manifest.json"), serde_json::to_string(&sample()).unwrap()).unwrap();
        assert!(Manifest::verify(&folder).unwrap_err().to_string().contains("incomplete"));

        // a changed, a missing and an extra file
        sample().seal(&folder).unwrap();
        std::fs::write(folder.join("liberty/sg13g2_lgcp_1__mos_tt.lib"), "library (y) {\n  cell (a) {\n").unwrap();
        let error = format!("{:#}", Manifest::verify(&folder).unwrap_err());
        assert!(error.contains("differs") && error.contains("sg13g2_lgcp_1__mos_tt.lib: Liberty does not parse") && error.contains("line 2"), "{error}");
        sample().seal(&folder).unwrap();
        std::fs::remove_file(folder.join("results/sg13g2_lgcp_1.json")).unwrap();
        assert!(format!("{:#}", Manifest::verify(&folder).unwrap_err()).contains("is missing"));
        sample().seal(&folder).unwrap();
        std::fs::write(folder.join("liberty/sg13g2_dlhq_1__mos_tt.lib"), "library (z) {\n}\n").unwrap();
        assert!(format!("{:#}", Manifest::verify(&folder).unwrap_err()).contains("not written by this run"));

        // a garbled or missing manifest
        std::fs::write(folder.join("manifest.json"), "{\"kit\": ").unwrap();
        assert!(format!("{:#}", Manifest::verify(&folder).unwrap_err()).contains("garbled"));
        std::fs::remove_file(folder.join("manifest.json")).unwrap();
        assert!(format!("{:#}", Manifest::verify(&folder).unwrap_err()).contains("no manifest.json"));
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_complete_run_replaces_the_earlier_one() {
        let folder = run_folder("place");
        let incomplete = incomplete_folder(&folder).unwrap();
        assert!(incomplete.to_string_lossy().ends_with(".incomplete"));
        let _ = std::fs::remove_dir_all(&incomplete);
        std::fs::create_dir_all(&incomplete).unwrap();
        std::fs::write(incomplete.join("report.md"), "# new\n").unwrap();
        move_into_place(&incomplete, &folder).unwrap();
        assert_eq!(std::fs::read_to_string(folder.join("report.md")).unwrap(), "# new\n");
        assert!(!folder.join("liberty").exists());
        assert!(!incomplete.exists());
        let _ = std::fs::remove_dir_all(&folder);
    }
}
