// Content-addressed result store

use crate::kit::hex;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Digests of everything a deck's result depends on.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Components {
    pub deck: String,
    pub models: String,
    pub spiceinit: String,
    pub ngspice: String,
}

impl Components {
    pub fn new(deck: &str, models: &BTreeMap<String, String>, spiceinit: &str, ngspice: &str) -> Self {
        let digest = |text: &str| hex(&Sha256::digest(text.as_bytes()));
        let models_text: String = models.iter().map(|(path, sum)| format!("{sum}  {path}\n")).collect();
        Components { deck: digest(deck), models: digest(&models_text), spiceinit: digest(spiceinit), ngspice: digest(ngspice) }
    }

    pub fn key(&self) -> String {
        let joined = format!("deck {}\nmodels {}\nspiceinit {}\nngspice {}\n", self.deck, self.models, self.spiceinit, self.ngspice);
        hex(&Sha256::digest(joined.as_bytes()))
    }

    /// Names of the components that differ from `other`.
    pub fn differences(&self, other: &Components) -> Vec<&'static str> {
        let mut names = Vec::new();
        if self.deck != other.deck {
            names.push("deck");
        }
        if self.models != other.models {
            names.push("model files");
        }
        if self.spiceinit != other.spiceinit {
            names.push(".spiceinit");
        }
        if self.ngspice != other.ngspice {
            names.push("ngspice version");
        }
        names
    }
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Entry {
    pub key: String,
    pub components: Components,
    pub figures: BTreeMap<String, f64>,
    pub seconds: f64,
}

pub struct Cache {
    pub folder: PathBuf,
}

pub enum Lookup {
    Hit(Entry),
    Miss,
    /// the entry could not be read and was moved aside
    Garbled(String),
}

impl Cache {
    /// build/cache, or the folder that CODRIFT_CACHE names
    pub fn open(project: &Path) -> Result<Cache> {
        let folder = match std::env::var_os("CODRIFT_CACHE") {
            Some(path) => PathBuf::from(path),
            None => project.join("build/cache"),
        };
        std::fs::create_dir_all(&folder).with_context(|| format!("cache folder {}", folder.display()))?;
        Ok(Cache { folder })
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(&key[..2]).join(format!("{key}.json"))
    }

    pub fn get(&self, key: &str) -> Result<Lookup> {
        let path = self.path(key);
        if !path.exists() {
            return Ok(Lookup::Miss);
        }
        let text = std::fs::read_to_string(&path).unwrap_or_default();
        match serde_json::from_str::<Entry>(&text) {
            Ok(entry) if entry.key == key && entry.components.key() == key => Ok(Lookup::Hit(entry)),
            _ => {
                let aside = self.folder.join("garbled");
                std::fs::create_dir_all(&aside)?;
                let target = aside.join(format!("{key}.json"));
                std::fs::rename(&path, &target)?;
                Ok(Lookup::Garbled(format!("cache entry {} is garbled; moved to {}", path.display(), target.display())))
            }
        }
    }

    pub fn put(&self, entry: &Entry) -> Result<()> {
        let path = self.path(&entry.key);
        std::fs::create_dir_all(path.parent().unwrap())?;
        let temporary = path.with_extension("part");
        std::fs::write(&temporary, serde_json::to_string_pretty(entry)?)?;
        std::fs::rename(&temporary, &path)?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn components(deck: &str) -> Components {
        let mut models = BTreeMap::new();
        models.insert("/m/a.lib".to_string(), "11".to_string());
        Components::new(deck, &models, "osdi x", "ngspice-45")
    }

    #[test]
    fn every_component_moves_the_key() {
        let base = components("deck");
        let mut models = BTreeMap::new();
        models.insert("/m/a.lib".to_string(), "12".to_string());
        let variants = [
            components("deck 2"),
            Components::new("deck", &models, "osdi x", "ngspice-45"),
            Components::new("deck", &BTreeMap::new(), "osdi y", "ngspice-45"),
            Components::new("deck", &BTreeMap::new(), "osdi x", "ngspice-44"),
        ];
        for variant in &variants {
            assert_ne!(variant.key(), base.key());
        }
        assert_eq!(variants[0].differences(&base), ["deck"]);
        assert_eq!(variants[1].differences(&base), ["model files"]);
    }

    #[test]
    fn garbled_entry_is_moved_aside() {
        let folder = std::env::temp_dir().join(format!("codrift-cache-test-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let cache = Cache { folder: folder.clone() };
        let parts = components("deck");
        let entry = Entry { key: parts.key(), components: parts.clone(), figures: BTreeMap::new(), seconds: 0.5 };
        cache.put(&entry).unwrap();
        assert!(matches!(cache.get(&entry.key).unwrap(), Lookup::Hit(_)));
        std::fs::write(cache.path(&entry.key), "{ truncated").unwrap();
        assert!(matches!(cache.get(&entry.key).unwrap(), Lookup::Garbled(_)));
        assert!(matches!(cache.get(&entry.key).unwrap(), Lookup::Miss));
        assert!(folder.join("garbled").join(format!("{}.json", entry.key)).exists());
        let _ = std::fs::remove_dir_all(&folder);
    }
}
