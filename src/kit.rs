// Kit description

use crate::liberty::{read::read_library, Header, ShippedCell};
use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KitFile {
    pub name: String,
    pub pdk_env: String,
    pub spiceinit: String,
    pub netlist: String,
    pub lef: String,
    pub model_dir: String,
    pub corner_file: String,
    pub supply_pin: String,
    pub ground_pin: String,
    #[serde(rename = "corner")]
    pub corners: Vec<CornerFile>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerFile {
    pub name: String,
    pub section: String,
    pub mismatch: String,
    pub vdd: f64,
    pub liberty: String,
}

/// A kit with its paths resolved for one corner.
#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub pdk_root: PathBuf,
    pub pdk_env: String,
    pub spiceinit: PathBuf,
    pub netlist: PathBuf,
    pub lef: PathBuf,
    pub model_dir: PathBuf,
    pub corner_file: String,
    pub supply_pin: String,
    pub ground_pin: String,
    pub corner: CornerFile,
    pub liberty: PathBuf,
}

fn expand(text: &str, pdk_root: &Path) -> PathBuf {
    PathBuf::from(text.replace("$PDK_ROOT", &pdk_root.to_string_lossy()))
}

impl Kit {
    /// Read kits/NAME.toml and resolve it for `corner`, taking PDK_ROOT from `pdk_root`.
    pub fn load(kits: &Path, name: &str, corner: &str, pdk_root: Option<&Path>) -> Result<Kit> {
        let path = kits.join(format!("{name}.toml"));
        if !path.exists() {
            bail!("unknown kit {name}: no description {}", path.display());
        }
        let text = std::fs::read_to_string(&path)?;
        let file: KitFile = toml::from_str(&text).with_context(|| format!("kit description {} is garbled", path.display()))?;
        let pdk_root = pdk_root.ok_or_else(|| anyhow!("PDK_ROOT is not set; it must name the folder that holds {}", file.pdk_env))?;
        if !pdk_root.join(&file.pdk_env).is_dir() {
            bail!("PDK_ROOT {} holds no {} folder", pdk_root.display(), file.pdk_env);
        }
        let known: Vec<&str> = file.corners.iter().map(|c| c.name.as_str()).collect();
        let chosen = file
            .corners
            .iter()
            .find(|c| c.name == corner)
            .cloned()
            .ok_or_else(|| anyhow!("unknown corner {corner} for kit {name} (known: {})", known.join(", ")))?;
        let kit = Kit {
            name: file.name.clone(),
            pdk_root: pdk_root.to_path_buf(),
            pdk_env: file.pdk_env.clone(),
            spiceinit: expand(&file.spiceinit, pdk_root),
            netlist: expand(&file.netlist, pdk_root),
            lef: expand(&file.lef, pdk_root),
            model_dir: expand(&file.model_dir, pdk_root),
            corner_file: file.corner_file.clone(),
            supply_pin: file.supply_pin.clone(),
            ground_pin: file.ground_pin.clone(),
            liberty: expand(&chosen.liberty, pdk_root),
            corner: chosen,
        };
        for (what, path) in [
            ("spiceinit", &kit.spiceinit),
            ("netlist", &kit.netlist),
            ("LEF", &kit.lef),
            ("shipped Liberty", &kit.liberty),
        ] {
            if !path.is_file() {
                bail!("kit {name}: {what} {} is missing", path.display());
            }
        }
        if !kit.model_dir.join(&kit.corner_file).is_file() {
            bail!("kit {name}: corner file {} is missing", kit.model_dir.join(&kit.corner_file).display());
        }
        Ok(kit)
    }

    /// Header and cells of the shipped Liberty of this corner.
    pub fn shipped(&self, cells: &[&str]) -> Result<(Header, Vec<ShippedCell>)> {
        let text = std::fs::read_to_string(&self.liberty)?;
        read_library(&text, cells).with_context(|| format!("shipped Liberty {}", self.liberty.display()))
    }

    pub fn model_line(&self, section: &str) -> String {
        format!(".lib {} {}", self.corner_file, section)
    }

    pub fn spiceinit_text(&self) -> Result<String> {
        std::fs::read_to_string(&self.spiceinit).with_context(|| format!("spiceinit {}", self.spiceinit.display()))
    }

    /// Every model file that `.lib CORNER_FILE SECTION` loads, and each OSDI file of the
    /// .spiceinit, with the SHA-256 of its content.
    pub fn model_closure(&self, section: &str) -> Result<BTreeMap<String, String>> {
        let mut files = BTreeMap::new();
        let mut queue = vec![(self.model_dir.join(&self.corner_file), Some(section.to_string()))];
        let mut seen = Vec::new();
        while let Some((path, section)) = queue.pop() {
            let key = (path.clone(), section.clone());
            if seen.contains(&key) {
                continue;
            }
            seen.push(key);
            let bytes = std::fs::read(&path).with_context(|| format!("model file {}", path.display()))?;
            files.insert(path.to_string_lossy().to_string(), hex(&Sha256::digest(&bytes)));
            let text = String::from_utf8_lossy(&bytes);
            let body = match &section {
                Some(name) => section_text(&text, name).ok_or_else(|| anyhow!("{} has no section {name}", path.display()))?,
                None => text.to_string(),
            };
            let folder = path.parent().unwrap_or(Path::new(".")).to_path_buf();
            for line in body.lines() {
                let words: Vec<&str> = line.split_whitespace().collect();
                let Some(first) = words.first() else { continue };
                let first = first.to_ascii_lowercase();
                let name = |word: &str| folder.join(word.trim_matches(|c| c == '"' || c == '\''));
                if first == ".include" || first == ".inc" {
                    if let Some(word) = words.get(1) {
                        queue.push((name(word), None));
                    }
                } else if first == ".lib" && words.len() >= 3 {
                    queue.push((name(words[1]), Some(words[2].to_string())));
                }
            }
        }

        // OSDI files named in the .spiceinit
        for line in self.spiceinit_text()?.lines() {
            let line = line.trim();
            if let Some(rest) = line.strip_prefix("osdi") {
                let named = rest.trim().trim_matches('\'').trim_matches('"');
                let resolved = named.replace("$PDK_ROOT", &self.pdk_root.to_string_lossy()).replace("$PDK", &self.pdk_env);
                let bytes = std::fs::read(&resolved).with_context(|| format!("OSDI file {resolved}"))?;
                files.insert(resolved, hex(&Sha256::digest(&bytes)));
            }
        }
        Ok(files)
    }

    /// The .subckt text of `cell` from `netlist`.
    pub fn subckt(netlist: &Path, cell: &str) -> Result<String> {
        let text = std::fs::read_to_string(netlist).with_context(|| format!("netlist {}", netlist.display()))?;
        subckt_text(&text, cell).ok_or_else(|| anyhow!("netlist {} has no subcircuit {cell}", netlist.display()))
    }

    /// Cell area from the LEF SIZE statement.
    pub fn area(&self, cell: &str) -> Result<f64> {
        let text = std::fs::read_to_string(&self.lef)?;
        lef_area(&text, cell).ok_or_else(|| anyhow!("LEF {} has no SIZE for {cell}", self.lef.display()))
    }
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

fn section_text(text: &str, section: &str) -> Option<String> {
    let mut inside = false;
    let mut body = String::new();
    for line in text.lines() {
        let words: Vec<String> = line.split_whitespace().map(|w| w.to_ascii_lowercase()).collect();
        if !inside && words.len() == 2 && words[0] == ".lib" && words[1] == section.to_ascii_lowercase() {
            inside = true;
            continue;
        }
        if inside && words.first().map(|w| w == ".endl").unwrap_or(false) {
            return Some(body);
        }
        if inside {
            body.push_str(line);
            body.push('\n');
        }
    }
    None
}

pub fn subckt_text(text: &str, cell: &str) -> Option<String> {
    let mut body = String::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside && words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            inside = true;
        }
        if inside {
            body.push_str(line);
            body.push('\n');
            if words.first().map(|w| w.eq_ignore_ascii_case(".ends")).unwrap_or(false) {
                return Some(body);
            }
        }
    }
    None
}

/// Port order of a subcircuit.
pub fn subckt_ports(subckt: &str) -> Vec<String> {
    let first = subckt.lines().next().unwrap_or("");
    first.split_whitespace().skip(2).take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect()
}

fn lef_area(text: &str, cell: &str) -> Option<f64> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0] == "MACRO" {
            inside = words[1] == cell;
        }
        if inside && words.len() >= 4 && words[0] == "SIZE" && words[2] == "BY" {
            let width: f64 = words[1].parse().ok()?;
            let height: f64 = words[3].trim_end_matches(';').parse().ok()?;
            return Some(width * height);
        }
    }
    None
}

/// ngspice identity for the cache key: the version lines and the executable digest.
pub fn ngspice_identity(version_output: &str, executable_digest: &str) -> Result<String> {
    let mut lines: Vec<&str> = version_output
        .lines()
        .map(|line| line.trim_start_matches('*').trim())
        .filter(|line| line.starts_with("ngspice-") || line.starts_with("Compiled with"))
        .collect();
    lines.sort();
    if !lines.iter().any(|line| line.starts_with("ngspice-")) {
        bail!("`ngspice --version` printed no ngspice-N line");
    }
    Ok(format!("{}\nsha256 {}", lines.join("\n"), executable_digest))
}

/// Run `ngspice --version` and digest the executable found on PATH.
pub fn ngspice_version() -> Result<String> {
    let executable = which("ngspice").ok_or_else(|| anyhow!("ngspice is not on PATH"))?;
    let output = std::process::Command::new(&executable)
        .arg("--version")
        .output()
        .with_context(|| format!("running {} --version", executable.display()))?;
    let bytes = std::fs::read(&executable)?;
    ngspice_identity(&String::from_utf8_lossy(&output.stdout), &hex(&Sha256::digest(&bytes)))
}

pub fn which(program: &str) -> Option<PathBuf> {
    let path = std::env::var_os("PATH")?;
    std::env::split_paths(&path).map(|folder| folder.join(program)).find(|candidate| candidate.is_file())
}

#[cfg(test)]
mod tests {
    use super::*;

    const VERSION_45: &str = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n** The U. C. Berkeley CAD Group\n******\n";
    const VERSION_44: &str = "******\n** ngspice-44 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n** The U. C. Berkeley CAD Group\n******\n";

    #[test]
    fn version_lines_set_the_identity() {
        let a = ngspice_identity(VERSION_45, "aa").unwrap();
        let b = ngspice_identity(VERSION_44, "aa").unwrap();
        let c = ngspice_identity(VERSION_45, "bb").unwrap();
        assert_ne!(a, b);
        assert_ne!(a, c);
        assert!(a.contains("ngspice-45"));
        let no_klu = VERSION_45.replace("** Compiled with KLU Direct Linear Solver\n", "");
        assert_ne!(ngspice_identity(&no_klu, "aa").unwrap(), a);
        assert!(ngspice_identity("******\n******\n", "aa").is_err());
    }

    #[test]
    fn subckt_and_ports() {
        let text = "* x\n.subckt inv_1 Y A VDD VSS\nXN0 Y A VSS VSS n\n.ends\n.subckt buf Y A VDD VSS\n.ends\n";
        let body = subckt_text(text, "inv_1").unwrap();
        assert!(body.starts_with(".subckt inv_1") && body.trim_end().ends_with(".ends"));
        assert_eq!(subckt_ports(&body), ["Y", "A", "VDD", "VSS"]);
        assert!(subckt_text(text, "nand").is_none());
    }

    #[test]
    fn lef_size_gives_area() {
        let text = "MACRO a\n SIZE 1 BY 2 ;\nEND a\nMACRO b\n SIZE 7.2 BY 3.78 ;\nEND b\n";
        assert!((lef_area(text, "b").unwrap() - 27.216).abs() < 1e-9);
        assert!(lef_area(text, "c").is_none());
    }

    #[test]
    fn sections_are_cut_out() {
        let text = ".LIB mos_tt\n.include a.lib\n.ENDL mos_tt\n.LIB mos_ss\n.include b.lib\n.ENDL mos_ss\n";
        assert_eq!(section_text(text, "mos_ss").unwrap().trim(), ".include b.lib");
        assert!(section_text(text, "mos_xx").is_none());
    }

    #[test]
    fn unknown_kit_corner_and_root_fail() {
        let kits = Path::new(env!("CARGO_MANIFEST_DIR")).join("kits");
        let root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()));
        let error = Kit::load(&kits, "nokit", "mos_tt", Some(&root)).unwrap_err();
        assert!(error.to_string().contains("unknown kit nokit"));
        let error = Kit::load(&kits, "ihp-sg13g2", "mos_xx", Some(&root)).unwrap_err();
        assert!(error.to_string().contains("unknown corner mos_xx"));
        let error = Kit::load(&kits, "ihp-sg13g2", "mos_tt", None).unwrap_err();
        assert!(error.to_string().contains("PDK_ROOT is not set"));
        let error = Kit::load(&kits, "ihp-sg13g2", "mos_tt", Some(Path::new("/nonexistent"))).unwrap_err();
        assert!(error.to_string().contains("holds no"));
    }

    #[test]
    fn kit_closure_covers_the_corner_files() {
        let kits = Path::new(env!("CARGO_MANIFEST_DIR")).join("kits");
        let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests"));
        let kit = Kit::load(&kits, "ihp-sg13g2", "mos_tt", Some(&root)).unwrap();
        let closure = kit.model_closure("mos_tt").unwrap();
        assert!(closure.keys().any(|k| k.ends_with("sg13g2_moslv_mod.lib")));
        assert!(closure.keys().any(|k| k.ends_with("sg13g2_moslv_parm.lib")));
        assert!(closure.keys().any(|k| k.ends_with("psp103.osdi")));
        let mismatch = kit.model_closure("mos_tt_mismatch").unwrap();
        assert!(mismatch.keys().any(|k| k.ends_with("sg13g2_moslv_mod_mismatch.lib")));
        assert!((kit.area("sg13g2_lgcp_1").unwrap() - 27.216).abs() < 1e-9);
    }
}
