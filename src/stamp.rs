// Sample stamps

use crate::kit::{hex, Kit};
use crate::manifest::Manifest;
use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The codrift source of measurement and writing. A folder stands for its .rs files.
pub const SOURCE: [&str; 11] = [
    "src/cell.rs",
    "src/deck.rs",
    "src/grid.rs",
    "src/kit.rs",
    "src/ngspice.rs",
    "src/results.rs",
    "src/run.rs",
    "src/shape.rs",
    "src/measure",
    "src/liberty",
    "Cargo.lock",
];

const OPEN: &str = "/* codrift sample stamp";
const RERUN: &str = "run the release job again (bash release/run)";

/// What a sample was made from: kit, corner, cells and the digest of every input.
#[derive(Clone, Debug, PartialEq)]
pub struct Stamp {
    pub kit: String,
    pub corner: String,
    pub cells: Vec<String>,
    pub inputs: BTreeMap<String, String>,
}

fn digest(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

fn file_digest(project: &Path, name: &str) -> Result<String> {
    let bytes = std::fs::read(project.join(name)).with_context(|| format!("input {name} is missing"))?;
    Ok(digest(&bytes))
}

/// Source and deck files by their paths in the project, sorted.
fn project_files(project: &Path) -> Result<Vec<String>> {
    let mut names = Vec::new();
    let mut folders: Vec<&str> = SOURCE.to_vec();
    folders.push("decks");
    for entry in folders {
        let path = project.join(entry);
        if path.is_dir() {
            let mut inside: Vec<String> = std::fs::read_dir(&path)
                .with_context(|| format!("input folder {entry}"))?
                .filter_map(|item| item.ok())
                .map(|item| item.file_name().to_string_lossy().to_string())
                .filter(|name| name.ends_with(".rs") || name.ends_with(".sp"))
                .map(|name| format!("{entry}/{name}"))
                .collect();
            inside.sort();
            names.extend(inside);
        } else {
            names.push(entry.to_string());
        }
    }
    Ok(names)
}

impl Stamp {
    /// Digests of the inputs of a sample of `cells`, as the project and kit hold them now.
    pub fn compute(project: &Path, kit_name: &str, corner: &str, cells: &[String]) -> Result<Stamp> {
        let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
        let kit = Kit::load(&project.join("kits"), kit_name, corner, pdk_root.as_deref())?;
        let mut inputs = BTreeMap::new();

        // descriptions and netlists of the cells
        for cell in cells {
            let name = format!("cells/{cell}.toml");
            inputs.insert(name.clone(), file_digest(project, &name)?);
            let subckt = Kit::subckt(&kit.netlist, cell)?;
            inputs.insert(format!("netlist {cell}"), digest(subckt.as_bytes()));
        }

        // decks and source
        for name in project_files(project)? {
            let sum = file_digest(project, &name)?;
            inputs.insert(name, sum);
        }

        // kit and simulator
        let root = kit.pdk_root.to_string_lossy().to_string();
        for (path, sum) in kit.model_closure(&kit.corner.section)? {
            inputs.insert(format!("model {}", path.replacen(&root, "$PDK_ROOT", 1)), sum);
        }
        inputs.insert(".spiceinit".into(), digest(kit.spiceinit_text()?.as_bytes()));
        inputs.insert("ngspice".into(), digest(crate::kit::ngspice_version()?.as_bytes()));
        Ok(Stamp { kit: kit_name.to_string(), corner: corner.to_string(), cells: cells.to_vec(), inputs })
    }

    /// The comment block that leads a stamped sample.
    pub fn text(&self) -> String {
        let mut out = format!("{OPEN}: digests of the inputs, checked by codrift stamp --verify\n");
        out.push_str(&format!("   kit {}\n   corner {}\n   cells {}\n", self.kit, self.corner, self.cells.join(" ")));
        for (name, sum) in &self.inputs {
            out.push_str(&format!("   input {sum} {name}\n"));
        }
        out.push_str("*/\n");
        out
    }

    /// Read the stamp that leads a sample's text.
    pub fn parse(text: &str) -> Result<Stamp> {
        let body = text.strip_prefix(OPEN).ok_or_else(|| anyhow!("the file has no sample stamp"))?;
        let end = body.find("*/").ok_or_else(|| anyhow!("the sample stamp is never closed"))?;
        let mut stamp = Stamp { kit: String::new(), corner: String::new(), cells: Vec::new(), inputs: BTreeMap::new() };
        for line in body[..end].lines().skip(1) {
            let line = line.trim();
            match line.split_once(' ') {
                Some(("kit", value)) => stamp.kit = value.to_string(),
                Some(("corner", value)) => stamp.corner = value.to_string(),
                Some(("cells", value)) => stamp.cells = value.split_whitespace().map(str::to_string).collect(),
                Some(("input", rest)) => {
                    let (sum, name) = rest.split_once(' ').ok_or_else(|| anyhow!("stamp line `{line}` has no input name"))?;
                    if sum.len() != 64 || !sum.chars().all(|c| c.is_ascii_hexdigit()) {
                        bail!("stamp line `{line}` has no SHA-256");
                    }
                    stamp.inputs.insert(name.to_string(), sum.to_string());
                }
                _ => bail!("stamp line `{line}` cannot be read"),
            }
        }
        if stamp.kit.is_empty() || stamp.corner.is_empty() || stamp.cells.is_empty() || stamp.inputs.is_empty() {
            bail!("the sample stamp lacks its kit, corner, cells or inputs");
        }
        Ok(stamp)
    }

    /// Inputs that differ from `now`, by name.
    pub fn differences(&self, now: &Stamp) -> Vec<String> {
        let mut changed = Vec::new();
        for (name, sum) in &self.inputs {
            match now.inputs.get(name) {
                Some(current) if current == sum => {}
                Some(_) => changed.push(format!("{name} changed")),
                None => changed.push(format!("{name} is no longer an input")),
            }
        }
        for name in now.inputs.keys() {
            if !self.inputs.contains_key(name) {
                changed.push(format!("{name} is a new input"));
            }
        }
        changed
    }
}

/// Copy every Liberty file of a complete run into `out`, led by its stamp.
pub fn write_samples(project: &Path, run: &Path, out: &Path) -> Result<Vec<PathBuf>> {
    let manifest = Manifest::verify(run)?;
    std::fs::create_dir_all(out).with_context(|| format!("sample folder {}", out.display()))?;
    let mut written = Vec::new();
    for (name, _) in manifest.files.iter().filter(|(name, _)| name.starts_with("liberty/") && name.ends_with(".lib")) {
        let file = Path::new(name).file_name().unwrap().to_string_lossy().to_string();
        let cells: Vec<String> = match manifest.cells.iter().find(|cell| file.starts_with(&format!("{cell}__"))) {
            Some(cell) => vec![cell.clone()],
            None => manifest.cells.clone(),
        };
        let stamp = Stamp::compute(project, &manifest.kit, &manifest.corner, &cells)?;
        let text = std::fs::read_to_string(run.join(name))?;
        let target = out.join(&file);
        std::fs::write(&target, format!("{}{text}", stamp.text()))?;
        written.push(target);
    }
    Ok(written)
}

/// Hold every stamped sample in `folder` against the inputs as they are now.
pub fn verify_samples(project: &Path, folder: &Path) -> Result<usize> {
    let mut samples: Vec<PathBuf> = std::fs::read_dir(folder)
        .with_context(|| format!("sample folder {}", folder.display()))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|path| path.extension().is_some_and(|e| e == "lib"))
        .collect();
    samples.sort();
    if samples.is_empty() {
        bail!("{} holds no sample", folder.display());
    }
    let mut problems = Vec::new();
    for sample in &samples {
        let text = std::fs::read_to_string(sample).with_context(|| format!("{}", sample.display()))?;
        let outcome = Stamp::parse(&text).and_then(|stamp| {
            let now = Stamp::compute(project, &stamp.kit, &stamp.corner, &stamp.cells)?;
            Ok(stamp.differences(&now))
        });
        match outcome {
            Ok(changed) if changed.is_empty() => {}
            Ok(changed) => problems.push(format!("{}: {}", sample.display(), changed.join(", "))),
            Err(error) => problems.push(format!("{}: {error:#}", sample.display())),
        }
    }
    if !problems.is_empty() {
        bail!("samples are stale, so {RERUN}:\n  {}", problems.join("\n  "));
    }
    Ok(samples.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Stamp {
        let mut inputs = BTreeMap::new();
        inputs.insert("cells/sg13g2_lgcp_1.toml".to_string(), "a".repeat(64));
        inputs.insert("decks/delay.sp".to_string(), "b".repeat(64));
        Stamp { kit: "ihp-sg13g2".into(), corner: "mos_tt".into(), cells: vec!["sg13g2_lgcp_1".into()], inputs }
    }

    #[test]
    fn a_stamp_reads_back() {
        let stamp = sample();
        let text = format!("{}library (x) {{\n}}\n", stamp.text());
        assert_eq!(Stamp::parse(&text).unwrap(), stamp);
    }

    #[test]
    fn every_kind_of_difference_is_named() {
        let stamp = sample();
        let mut now = sample();
        now.inputs.insert("cells/sg13g2_lgcp_1.toml".into(), "c".repeat(64));
        now.inputs.remove("decks/delay.sp");
        now.inputs.insert("decks/pulse.sp".into(), "d".repeat(64));
        let changed = stamp.differences(&now);
        assert_eq!(changed, ["cells/sg13g2_lgcp_1.toml changed", "decks/delay.sp is no longer an input", "decks/pulse.sp is a new input"]);
        assert!(stamp.differences(&sample()).is_empty());
    }

    #[test]
    fn a_missing_or_garbled_stamp_fails() {
        assert!(Stamp::parse("/* Generated by codrift */\nlibrary (x) {\n}\n").is_err());
        let text = sample().text();
        assert!(Stamp::parse(&text.replace("*/\n", "")).is_err());
        assert!(Stamp::parse(&text.replace(&"a".repeat(64), "not a digest")).is_err());
        assert!(Stamp::parse(&text.replace("   kit ihp-sg13g2\n", "")).is_err());
        assert!(Stamp::parse(&text.replace("   corner mos_tt\n", "   corner mos_tt\n   extra words\n")).is_err());
    }
}
