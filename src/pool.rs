// Job pool

use crate::cache::{Cache, Components, Entry, Lookup};
use crate::ngspice::Environment;
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;
use std::io::{IsTerminal, Write};
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};

#[derive(Clone, Debug)]
pub struct Job {
    pub label: String,
    pub deck: String,
    pub required: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Done {
    pub key: String,
    pub figures: BTreeMap<String, f64>,
    pub cached: bool,
    pub seconds: f64,
}

/// Counts over the pool's life, for the run summary.
#[derive(Clone, Debug, Default)]
pub struct Tally {
    pub decks: usize,
    pub simulated: usize,
    pub cached: usize,
    pub failed: usize,
    pub ngspice_seconds: f64,
    /// ngspice time recorded with the decks taken from the cache
    pub cached_seconds: f64,
}

pub struct Pool {
    pub environment: Environment,
    pub cache: Cache,
    pub models: BTreeMap<String, String>,
    pub ngspice: String,
    pub workers: usize,
    pub work: PathBuf,
    pub tally: Mutex<Tally>,
    pub slots: Slots,
}

/// Worker folders. Several stages may run batches at once, and each ngspice
/// process still takes one of `workers` folders, so the core count is never exceeded.
#[derive(Default)]
pub struct Slots {
    free: Mutex<Vec<bool>>,
    changed: std::sync::Condvar,
}

impl Slots {
    pub fn new(count: usize) -> Slots {
        Slots { free: Mutex::new(vec![true; count.max(1)]), changed: std::sync::Condvar::new() }
    }

    fn take(&self) -> usize {
        let mut free = self.free.lock().unwrap();
        loop {
            if let Some(index) = free.iter().position(|f| *f) {
                free[index] = false;
                return index;
            }
            free = self.changed.wait(free).unwrap();
        }
    }

    fn give(&self, index: usize) {
        self.free.lock().unwrap()[index] = true;
        self.changed.notify_one();
    }
}

impl Pool {
    pub fn components(&self, deck: &str) -> Components {
        Components::new(deck, &self.models, &self.environment.spiceinit, &self.ngspice)
    }

    /// Run every job, from the cache where its key is known. The result list keeps the job order.
    pub fn run(&self, stage: &str, jobs: Vec<Job>) -> Vec<Result<Done>> {
        let total = jobs.len();
        let mut results: Vec<Option<Result<Done>>> = (0..total).map(|_| None).collect();
        let mut pending = Vec::new();

        // look up the cache first
        for (index, job) in jobs.iter().enumerate() {
            let components = self.components(&job.deck);
            let key = components.key();
            match self.cache.get(&key) {
                Ok(Lookup::Hit(entry)) => {
                    let missing: Vec<&String> = job.required.iter().filter(|n| !entry.figures.contains_key(*n)).collect();
                    if missing.is_empty() {
                        results[index] = Some(Ok(Done { key, figures: entry.figures, cached: true, seconds: entry.seconds }));
                        continue;
                    }
                    pending.push((index, key, components));
                }
                Ok(Lookup::Garbled(message)) => {
                    eprintln!("warning: {message}");
                    pending.push((index, key, components));
                }
                Ok(Lookup::Miss) => pending.push((index, key, components)),
                Err(error) => results[index] = Some(Err(error)),
            }
        }
        let hits = results.iter().filter(|r| r.is_some()).count();
        let cached_seconds: f64 = results.iter().flatten().filter_map(|r| r.as_ref().ok()).map(|done| done.seconds).sum();

        // simulate the rest
        let queue = Arc::new(Mutex::new(pending.into_iter().collect::<std::collections::VecDeque<_>>()));
        let finished = AtomicUsize::new(0);
        let to_run = queue.lock().unwrap().len();
        let shared: Mutex<Vec<(usize, Result<Done>)>> = Mutex::new(Vec::new());
        let terminal = std::io::stderr().is_terminal();
        if to_run > 0 {
            eprintln!("{stage}: {total} decks, {hits} from the cache, {to_run} to simulate on {} workers", self.workers);
        } else {
            eprintln!("{stage}: {total} decks, all from the cache");
        }
        std::thread::scope(|scope| {
            for _ in 0..self.workers.max(1).min(to_run) {
                let queue = Arc::clone(&queue);
                let shared = &shared;
                let finished = &finished;
                let jobs = &jobs;
                scope.spawn(move || {
                    loop {
                        let next = queue.lock().unwrap().pop_front();
                        let Some((index, key, components)) = next else { break };
                        let job = &jobs[index];
                        let slot = self.slots.take();
                        let folder = self.work.join(format!("worker{slot}"));
                        let outcome = self.environment.run(&folder, &job.deck, &job.required).map_err(|error| {
                            // keep the failed deck and log, since the worker folder is reused
                            let kept = self.work.join("failed").join(&key[..16]);
                            let _ = std::fs::create_dir_all(&kept);
                            let _ = std::fs::copy(folder.join("deck.sp"), kept.join("deck.sp"));
                            let _ = std::fs::copy(folder.join("deck.log"), kept.join("deck.log"));
                            anyhow!("{} (kept in {}): {error:#}", job.label, kept.display())
                        });
                        self.slots.give(slot);
                        let result = outcome.and_then(|outcome| {
                            let entry = Entry { key: key.clone(), components, figures: outcome.figures.clone(), seconds: outcome.seconds };
                            self.cache.put(&entry)?;
                            Ok(Done { key, figures: outcome.figures, cached: false, seconds: outcome.seconds })
                        });
                        {
                            let mut tally = self.tally.lock().unwrap();
                            match &result {
                                Ok(done) => {
                                    tally.simulated += 1;
                                    tally.ngspice_seconds += done.seconds;
                                }
                                Err(_) => tally.failed += 1,
                            }
                        }
                        shared.lock().unwrap().push((index, result));
                        let count = finished.fetch_add(1, Ordering::SeqCst) + 1;
                        progress(stage, count, to_run, terminal);
                    }
                });
            }
        });
        if terminal && to_run > 0 {
            eprintln!();
        }
        for (index, result) in shared.into_inner().unwrap() {
            results[index] = Some(result);
        }
        let mut tally = self.tally.lock().unwrap();
        tally.decks += total;
        tally.cached += hits;
        tally.cached_seconds += cached_seconds;
        results.into_iter().map(|r| r.unwrap_or_else(|| Err(anyhow!("job was never run")))).collect()
    }
}

fn progress(stage: &str, count: usize, total: usize, terminal: bool) {
    if terminal {
        let width = 30;
        let filled = count * width / total.max(1);
        eprint!("\r{stage} [{}{}] {count}/{total}", "#".repeat(filled), " ".repeat(width - filled));
        let _ = std::io::stderr().flush();
    } else if count % 10 == 0 || count == total {
        eprintln!("{stage}: {count}/{total} decks simulated");
    }
}
