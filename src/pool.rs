// Job pool

use crate::cache::{Cache, Claimed, Components, Entry, Lookup};
use crate::ngspice::Environment;
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;
use std::io::{IsTerminal, Write};
use std::path::PathBuf;
use std::collections::VecDeque;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

#[derive(Clone, Debug)]
pub struct Job {
    pub label: String,
    pub deck: String,
    pub required: Vec<String>,
    /// files the deck reads, written beside it: (name, text)
    pub files: Vec<(String, String)>,
    /// model files of a deck that loads another model section than the pool's
    pub models: Option<std::sync::Arc<BTreeMap<String, String>>>,
}

impl Job {
    pub fn new(label: &str, deck: String, required: Vec<String>) -> Job {
        Job { label: label.to_string(), deck, required, files: Vec::new(), models: None }
    }

    /// The text the cache key covers: the deck, then each file with its name.
    pub fn keyed_text(&self) -> String {
        let mut text = self.deck.clone();
        for (name, body) in &self.files {
            text.push_str(&format!("\n* file {name}\n{body}"));
        }
        text
    }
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
    /// decks and ngspice time of each cell, by the first word of the stage
    pub cells: std::collections::BTreeMap<String, CellEffort>,
}

/// Decks and ngspice time of one cell's stages.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct CellEffort {
    pub decks: usize,
    pub simulated: usize,
    pub ngspice_seconds: f64,
    /// ngspice time recorded with the decks taken from the cache
    pub cached_seconds: f64,
}

impl Tally {
    /// Count one stage's finished decks under its cell.
    pub fn add_cell(&mut self, stage: &str, results: &[Option<Result<Done>>]) {
        let cell = stage.split_whitespace().next().unwrap_or_default().to_string();
        let effort = self.cells.entry(cell).or_default();
        for done in results.iter().flatten().flatten() {
            effort.decks += 1;
            if done.cached {
                effort.cached_seconds += done.seconds;
            } else {
                effort.simulated += 1;
                effort.ngspice_seconds += done.seconds;
            }
        }
    }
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
    pub progress: Progress,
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

/// One progress bar for the whole run, with stage lines printed above it.
pub struct Progress {
    started: Instant,
    known: AtomicUsize,
    done: AtomicUsize,
    terminal: bool,
    printing: Mutex<()>,
}

impl Default for Progress {
    fn default() -> Self {
        Progress::new()
    }
}

impl Progress {
    pub fn new() -> Progress {
        Progress { started: Instant::now(), known: AtomicUsize::new(0), done: AtomicUsize::new(0), terminal: std::io::stderr().is_terminal(), printing: Mutex::new(()) }
    }

    /// Print a line above the bar.
    pub fn line(&self, text: &str) {
        let _guard = self.printing.lock().unwrap();
        if self.terminal {
            eprint!("\r\x1b[K{text}\n");
            if self.known.load(Ordering::SeqCst) > 0 {
                eprint!("{}", self.bar());
            }
            let _ = std::io::stderr().flush();
        } else {
            eprintln!("{text}");
        }
    }

    fn add(&self, decks: usize) {
        self.known.fetch_add(decks, Ordering::SeqCst);
    }

    fn tick(&self) {
        let done = self.done.fetch_add(1, Ordering::SeqCst) + 1;
        let _guard = self.printing.lock().unwrap();
        if self.terminal {
            eprint!("\r\x1b[K{}", self.bar());
            let _ = std::io::stderr().flush();
        } else if done % 10 == 0 || done == self.known.load(Ordering::SeqCst) {
            eprintln!("{}", self.bar());
        }
    }

    /// End the bar's line on a terminal.
    pub fn finish(&self) {
        let _guard = self.printing.lock().unwrap();
        if self.terminal && self.known.load(Ordering::SeqCst) > 0 {
            eprintln!();
        }
    }

    pub fn bar(&self) -> String {
        let known = self.known.load(Ordering::SeqCst);
        let done = self.done.load(Ordering::SeqCst).min(known);
        bar_text(done, known, self.started.elapsed().as_secs_f64())
    }
}

/// Decks done against decks known so far, elapsed time, and the time the
/// known decks still need at the average pace so far.
pub fn bar_text(done: usize, known: usize, elapsed: f64) -> String {
    let width = 30;
    let filled = (done * width).checked_div(known).unwrap_or(0);
    let estimate = if done == 0 { "no estimate yet".to_string() } else { format!("about {} left for the decks known", clock(elapsed / done as f64 * (known - done) as f64)) };
    format!("[{}{}] {done}/{known} decks simulated, {} elapsed, {estimate}", "#".repeat(filled), " ".repeat(width - filled), clock(elapsed))
}

fn decks(count: usize) -> String {
    if count == 1 {
        "1 deck".to_string()
    } else {
        format!("{count} decks")
    }
}

fn clock(seconds: f64) -> String {
    let whole = seconds.round() as u64;
    if whole >= 3600 {
        format!("{}h{:02}m", whole / 3600, whole / 60 % 60)
    } else {
        format!("{}m{:02}s", whole / 60, whole % 60)
    }
}

impl Pool {
    /// A pool of `jobs` workers whose folders are under `work`, reading and writing the project's cache.
    pub fn new(environment: Environment, project: &std::path::Path, models: BTreeMap<String, String>, ngspice: String, jobs: usize, work: PathBuf) -> Result<Pool> {
        Ok(Pool {
            environment,
            cache: Cache::open(project)?,
            models,
            ngspice,
            workers: jobs.max(1),
            work,
            tally: Mutex::new(Tally::default()),
            slots: Slots::new(jobs),
            progress: Progress::new(),
        })
    }

    pub fn components(&self, deck: &str) -> Components {
        Components::new(deck, &self.models, &self.environment.spiceinit, &self.ngspice)
    }

    /// The cache components of one job, with its own model files where it names them.
    pub fn job_components(&self, job: &Job) -> Components {
        let models = job.models.as_deref().unwrap_or(&self.models);
        Components::new(&job.keyed_text(), models, &self.environment.spiceinit, &self.ngspice)
    }

    /// A cached result that holds every figure the job needs.
    fn lookup(&self, key: &str, job: &Job) -> Result<Option<Done>> {
        match self.cache.get(key)? {
            Lookup::Hit(entry) => {
                if job.required.iter().all(|name| entry.figures.contains_key(name)) {
                    return Ok(Some(Done { key: key.to_string(), figures: entry.figures, cached: true, seconds: entry.seconds }));
                }
                Ok(None)
            }
            Lookup::Garbled(message) => {
                self.progress.line(&format!("warning: {message}"));
                Ok(None)
            }
            Lookup::Miss => Ok(None),
        }
    }

    /// Simulate one job in a free worker folder and store its result.
    fn simulate(&self, key: &str, components: Components, job: &Job) -> Result<Done> {
        let slot = self.slots.take();
        let folder = self.work.join(format!("worker{slot}"));
        let outcome = self.environment.run_with(&folder, &job.deck, &job.files, &job.required).map_err(|error| {
            // keep the failed deck and log, since the worker folder is reused
            let kept = self.work.join("failed").join(&key[..16]);
            let _ = std::fs::create_dir_all(&kept);
            for name in [crate::process::DECK, crate::process::LOG, crate::process::CONSOLE] {
                let _ = std::fs::copy(folder.join(name), kept.join(name));
            }
            for (name, _) in &job.files {
                let _ = std::fs::copy(folder.join(name), kept.join(name));
            }
            anyhow!("{} (kept in {}): {error:#}", job.label, kept.display())
        });
        self.slots.give(slot);
        let outcome = outcome?;
        let entry = Entry::new(key.to_string(), components, outcome.figures.clone(), outcome.seconds);
        self.cache.put(&entry)?;
        crate::interrupt::stored();
        Ok(Done { key: key.to_string(), figures: outcome.figures, cached: false, seconds: outcome.seconds })
    }

    /// Run every job, from the cache where its key is known. The result list keeps the job order.
    /// A key that another process is simulating is waited for and then read from the cache.
    pub fn run(&self, stage: &str, jobs: Vec<Job>) -> Vec<Result<Done>> {
        let total = jobs.len();
        if let Some(signum) = crate::interrupt::received() {
            return jobs.iter().map(|_| Err(anyhow!("{stage}: not started after {}", crate::interrupt::name(signum)))).collect();
        }
        let mut results: Vec<Option<Result<Done>>> = (0..total).map(|_| None).collect();
        let mut pending = VecDeque::new();

        // look up the cache first
        for (index, job) in jobs.iter().enumerate() {
            let components = self.job_components(job);
            let key = components.key();
            match self.lookup(&key, job) {
                Ok(Some(done)) => results[index] = Some(Ok(done)),
                Ok(None) => pending.push_back((index, key, components)),
                Err(error) => results[index] = Some(Err(error)),
            }
        }
        let hits = results.iter().filter(|r| r.is_some()).count();
        let hit_seconds: f64 = results.iter().flatten().filter_map(|r| r.as_ref().ok()).map(|done| done.seconds).sum();
        let to_run = pending.len();
        if to_run > 0 {
            self.progress.line(&format!("{stage}: {}, {hits} from the cache, {to_run} to simulate", decks(total)));
        } else {
            self.progress.line(&format!("{stage}: {}, all from the cache", decks(total)));
        }
        self.progress.add(to_run);

        // simulate the rest
        let queue = Mutex::new(pending);
        let shared: Mutex<Vec<(usize, Result<Done>)>> = Mutex::new(Vec::new());
        std::thread::scope(|scope| {
            for _ in 0..self.workers.max(1).min(to_run) {
                let (queue, shared, jobs) = (&queue, &shared, &jobs);
                scope.spawn(move || {
                    let mut busy_in_a_row = 0;
                    loop {
                        let next = queue.lock().unwrap().pop_front();
                        let Some((index, key, components)) = next else { break };
                        let job = &jobs[index];

                        // stop taking decks after a signal
                        if let Some(signum) = crate::interrupt::received() {
                            shared.lock().unwrap().push((index, Err(anyhow!("{}: not started after {}", job.label, crate::interrupt::name(signum)))));
                            continue;
                        }

                        // wait for a key that another process holds
                        let claim = match self.cache.claim(&key) {
                            Ok(Claimed::Mine(claim)) => claim,
                            Ok(Claimed::Busy(_)) => {
                                let mut queue = queue.lock().unwrap();
                                queue.push_back((index, key, components));
                                busy_in_a_row += 1;
                                let every_one_busy = busy_in_a_row > queue.len();
                                drop(queue);
                                if every_one_busy {
                                    std::thread::sleep(Duration::from_millis(200));
                                    busy_in_a_row = 0;
                                }
                                continue;
                            }
                            Err(error) => {
                                shared.lock().unwrap().push((index, Err(error)));
                                continue;
                            }
                        };
                        busy_in_a_row = 0;

                        // read what another process finished, else simulate
                        let result = match self.lookup(&key, job) {
                            Ok(Some(done)) => Ok(done),
                            Ok(None) => self.simulate(&key, components, job),
                            Err(error) => Err(error),
                        };
                        drop(claim);
                        {
                            let mut tally = self.tally.lock().unwrap();
                            match &result {
                                Ok(done) if done.cached => {
                                    tally.cached += 1;
                                    tally.cached_seconds += done.seconds;
                                }
                                Ok(done) => {
                                    tally.simulated += 1;
                                    tally.ngspice_seconds += done.seconds;
                                }
                                Err(_) => tally.failed += 1,
                            }
                        }
                        shared.lock().unwrap().push((index, result));
                        self.progress.tick();
                    }
                });
            }
        });
        for (index, result) in shared.into_inner().unwrap() {
            results[index] = Some(result);
        }
        let mut tally = self.tally.lock().unwrap();
        tally.decks += total;
        tally.cached += hits;
        tally.cached_seconds += hit_seconds;
        tally.add_cell(stage, &results);
        results.into_iter().map(|r| r.unwrap_or_else(|| Err(anyhow!("job was never run")))).collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn effort_is_counted_under_each_stage_cell() {
        let done = |cached: bool, seconds: f64| Some(Ok(Done { key: String::new(), figures: BTreeMap::new(), cached, seconds }));
        let mut tally = Tally::default();
        tally.add_cell("sg13g2_dfrbp_2 delay", &[done(false, 2.0), done(true, 5.0), Some(Err(anyhow!("failed"))), None]);
        tally.add_cell("sg13g2_dllrq_1 constraints wave 1", &[done(false, 3.0)]);
        tally.add_cell("sg13g2_dfrbp_2 pulse widths", &[done(false, 1.5)]);
        let flop = &tally.cells["sg13g2_dfrbp_2"];
        assert_eq!((flop.decks, flop.simulated, flop.ngspice_seconds, flop.cached_seconds), (3, 2, 3.5, 5.0));
        let latch = &tally.cells["sg13g2_dllrq_1"];
        assert_eq!((latch.decks, latch.simulated, latch.ngspice_seconds), (1, 1, 3.0));
    }

    #[test]
    fn bar_estimates_from_the_pace_so_far() {
        let text = bar_text(20, 80, 60.0);
        assert!(text.starts_with("[#######                       ] 20/80 decks simulated"), "{text}");
        assert!(text.contains("1m00s elapsed") && text.contains("about 3m00s left"), "{text}");
        assert!(bar_text(0, 12, 5.0).contains("no estimate yet"));
        assert!(bar_text(0, 0, 0.0).contains("0/0"));
        assert!(bar_text(3, 3, 7300.0).contains("2h01m elapsed, about 0m00s left"));
    }
}
