// Content-addressed result store

use crate::kit::hex;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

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
    /// SHA-256 of the entry's other fields, checked on every read
    #[serde(default)]
    pub digest: String,
}

/// The fields an entry's digest covers.
#[derive(Serialize)]
struct Content<'a> {
    key: &'a str,
    components: &'a Components,
    figures: &'a BTreeMap<String, f64>,
    seconds: f64,
}

impl Entry {
    pub fn new(key: String, components: Components, figures: BTreeMap<String, f64>, seconds: f64) -> Entry {
        let mut entry = Entry { key, components, figures, seconds, digest: String::new() };
        entry.digest = entry.content_digest();
        entry
    }

    pub fn content_digest(&self) -> String {
        let content = Content { key: &self.key, components: &self.components, figures: &self.figures, seconds: self.seconds };
        let text = serde_json::to_string(&content).expect("an entry serialises");
        hex(&Sha256::digest(text.as_bytes()))
    }
}

pub struct Cache {
    pub folder: PathBuf,
}

pub enum Lookup {
    Hit(Entry),
    Miss,
    /// the entry could not be read or failed its digest, and was moved aside
    Garbled(String),
}

/// A key that this process simulates; the lock file goes with it.
pub struct Claim {
    lock: PathBuf,
}

impl Drop for Claim {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.lock);
    }
}

pub enum Claimed {
    Mine(Claim),
    /// another living process holds the key
    Busy(u32),
}

/// Writer names are unique within the process as well as across processes.
static WRITES: AtomicUsize = AtomicUsize::new(0);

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
        let text = match std::fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(Lookup::Miss),
            Err(_) => String::new(),
        };
        let problem = match serde_json::from_str::<Entry>(&text) {
            Ok(entry) if entry.key == key && entry.components.key() == key && entry.digest == entry.content_digest() => return Ok(Lookup::Hit(entry)),
            Ok(entry) if entry.key == key && entry.components.key() == key => "does not match its digest",
            Ok(_) => "belongs to another key",
            Err(_) => "is garbled",
        };

        // move it aside under a name of its own, so a second reader finds it gone
        let aside = self.folder.join("garbled");
        std::fs::create_dir_all(&aside)?;
        let target = aside.join(format!("{key}.{}.json", unique()));
        match std::fs::rename(&path, &target) {
            Ok(()) => Ok(Lookup::Garbled(format!("cache entry {} {problem}; moved to {}", path.display(), target.display()))),
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(Lookup::Miss),
            Err(error) => Err(error).with_context(|| format!("moving {} aside", path.display())),
        }
    }

    /// Write under a name of this writer's own, then rename into place, so a reader
    /// sees either no entry or a whole one.
    pub fn put(&self, entry: &Entry) -> Result<()> {
        let path = self.path(&entry.key);
        std::fs::create_dir_all(path.parent().unwrap())?;
        let temporary = path.with_extension(format!("{}.part", unique()));
        std::fs::write(&temporary, serde_json::to_string_pretty(entry)?)?;
        std::fs::rename(&temporary, &path)?;
        Ok(())
    }

    /// Take the key for simulation, unless another living process has it.
    /// A lock left by a process that has ended is removed.
    pub fn claim(&self, key: &str) -> Result<Claimed> {
        let lock = self.folder.join(&key[..2]).join(format!("{key}.lock"));
        std::fs::create_dir_all(lock.parent().unwrap())?;
        take_lock(lock)
    }
}

/// Take a lock file, unless another living process holds it. A lock left by a
/// process that has ended is removed.
pub fn take_lock(lock: PathBuf) -> Result<Claimed> {
    // link a written file to the lock name, so a lock is never seen empty
    let pid = std::process::id();
    let written = lock.with_extension(format!("{}.lockpart", unique()));
    std::fs::write(&written, format!("{pid} {}", start_time(pid).unwrap_or_default()))?;
    let outcome = loop {
        match std::fs::hard_link(&written, &lock) {
            Ok(()) => break Ok(Claimed::Mine(Claim { lock })),
            Err(error) if error.kind() == std::io::ErrorKind::AlreadyExists => {
                let text = std::fs::read_to_string(&lock).unwrap_or_default();
                match holder(&text) {
                    Some(holder) => break Ok(Claimed::Busy(holder)),
                    None => {
                        let _ = std::fs::remove_file(&lock);
                    }
                }
            }
            Err(error) => break Err(error).with_context(|| format!("lock {}", lock.display())),
        }
    };
    let _ = std::fs::remove_file(&written);
    outcome
}

/// Start time of a process in clock ticks since boot, from /proc/PID/stat.
fn start_time(pid: u32) -> Option<u64> {
    let stat = std::fs::read_to_string(format!("/proc/{pid}/stat")).ok()?;
    // the command name may hold spaces, so count fields after its closing parenthesis
    let after = &stat[stat.rfind(')')? + 1..];
    after.split_whitespace().nth(19)?.parse().ok()
}

/// The living process that holds a lock, if any. The start time is kept with the
/// pid because a cache outlives its processes and a pid can be reused after a reboot.
fn holder(text: &str) -> Option<u32> {
    let mut words = text.split_whitespace();
    let pid: u32 = words.next()?.parse().ok()?;
    let started: u64 = words.next()?.parse().ok()?;
    (start_time(pid)? == started).then_some(pid)
}

fn unique() -> String {
    format!("{}-{}", std::process::id(), WRITES.fetch_add(1, Ordering::SeqCst))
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
        let entry = Entry::new(parts.key(), parts.clone(), BTreeMap::new(), 0.5);
        cache.put(&entry).unwrap();
        assert!(matches!(cache.get(&entry.key).unwrap(), Lookup::Hit(_)));
        std::fs::write(cache.path(&entry.key), "{ truncated").unwrap();
        assert!(matches!(cache.get(&entry.key).unwrap(), Lookup::Garbled(_)));
        assert!(matches!(cache.get(&entry.key).unwrap(), Lookup::Miss));
        assert_eq!(std::fs::read_dir(folder.join("garbled")).unwrap().count(), 1);
        let _ = std::fs::remove_dir_all(&folder);
    }

    fn scratch(name: &str) -> Cache {
        let folder = std::env::temp_dir().join(format!("codrift-cache-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        Cache { folder }
    }

    #[test]
    fn altered_figure_fails_its_digest() {
        let cache = scratch("altered");
        let parts = components("deck");
        let figures: BTreeMap<String, f64> = [("cap_fall".to_string(), 5.43e-15), ("cap_rise".to_string(), 5.1e-15)].into();
        let entry = Entry::new(parts.key(), parts, figures, 1.25);
        cache.put(&entry).unwrap();

        // triple one figure and keep the file well formed
        let path = cache.path(&entry.key);
        let mut altered: Entry = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
        altered.figures.insert("cap_fall".into(), 3.0 * 5.43e-15);
        std::fs::write(&path, serde_json::to_string_pretty(&altered).unwrap()).unwrap();
        match cache.get(&entry.key).unwrap() {
            Lookup::Garbled(message) => assert!(message.contains("does not match its digest"), "{message}"),
            _ => panic!("an altered entry was used"),
        }
        assert!(matches!(cache.get(&entry.key).unwrap(), Lookup::Miss));

        // an entry without a digest fails the same way
        let mut bare = entry.clone();
        bare.digest.clear();
        std::fs::write(&path, serde_json::to_string_pretty(&bare).unwrap()).unwrap();
        assert!(matches!(cache.get(&entry.key).unwrap(), Lookup::Garbled(_)));
        let _ = std::fs::remove_dir_all(&cache.folder);
    }

    #[test]
    fn a_claim_is_held_until_dropped() {
        let cache = scratch("claim");
        let key = components("deck").key();
        let first = match cache.claim(&key).unwrap() {
            Claimed::Mine(claim) => claim,
            Claimed::Busy(_) => panic!("a fresh key was busy"),
        };
        assert!(matches!(cache.claim(&key).unwrap(), Claimed::Busy(pid) if pid == std::process::id()));
        drop(first);
        assert!(matches!(cache.claim(&key).unwrap(), Claimed::Mine(_)));

        // a lock of a process that has ended is taken over
        let lock = cache.folder.join(&key[..2]).join(format!("{key}.lock"));
        std::fs::write(&lock, "4194305").unwrap();
        assert!(matches!(cache.claim(&key).unwrap(), Claimed::Mine(_)));
        std::fs::write(&lock, "not a pid").unwrap();
        assert!(matches!(cache.claim(&key).unwrap(), Claimed::Mine(_)));

        // a living pid with another start time is a reused pid
        let pid = std::process::id();
        let started = start_time(pid).unwrap();
        std::fs::write(&lock, format!("{pid} {}", started + 1)).unwrap();
        assert!(matches!(cache.claim(&key).unwrap(), Claimed::Mine(_)));
        std::fs::write(&lock, format!("{pid}")).unwrap();
        assert!(matches!(cache.claim(&key).unwrap(), Claimed::Mine(_)));
        let _ = std::fs::remove_dir_all(&cache.folder);
    }
}
