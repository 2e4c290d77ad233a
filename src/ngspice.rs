// One ngspice process

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::os::unix::process::CommandExt;
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

/// What every job needs to start ngspice the same way.
#[derive(Clone, Debug)]
pub struct Environment {
    pub executable: PathBuf,
    pub pdk_root: PathBuf,
    pub pdk: String,
    pub spiceinit: String,
    pub watchdog: Duration,
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub figures: BTreeMap<String, f64>,
    pub seconds: f64,
}

/// Parse `name = value` lines. Lines of any other shape are ignored, but a line of
/// that shape whose value is no finite number, or a name printed twice, is an error.
/// After a line `section = K`, names are read as `sK_name`, so the sections of one
/// deck may print the same names.
pub fn parse_figures(log: &str) -> Result<BTreeMap<String, f64>> {
    let mut figures = BTreeMap::new();
    let mut prefix = String::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name_ok = !name.is_empty()
            && name.chars().next().map(|c| c.is_ascii_alphabetic() || c == '_').unwrap_or(false)
            && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !name_ok || value.trim() != value || value.contains(' ') {
            continue;
        }
        let number: f64 = value.parse().map_err(|_| anyhow!("figure `{name}` has no number: `{line}`"))?;
        if !number.is_finite() {
            bail!("figure `{name}` is not finite: `{line}`");
        }
        if name == "section" {
            if number < 1.0 || number.fract() != 0.0 {
                bail!("section `{value}` is not a section number");
            }
            prefix = format!("s{}_", number as usize);
            if figures.insert(format!("{prefix}started"), 1.0).is_some() {
                bail!("section {value} is printed twice");
            }
            continue;
        }
        if figures.insert(format!("{prefix}{name}"), number).is_some() {
            bail!("figure `{prefix}{name}` is printed twice");
        }
    }
    Ok(figures)
}

/// The log's lines by section: lines before the first `section = K` line
/// under 0, then each section's lines under K.
pub fn sections(log: &str) -> Result<BTreeMap<usize, String>> {
    let mut parts: BTreeMap<usize, String> = BTreeMap::new();
    let mut current = 0;
    for line in log.lines() {
        if let Some(value) = line.strip_prefix("section = ") {
            let next: usize = value.parse().map_err(|_| anyhow!("section `{value}` is not a section number"))?;
            if next <= current {
                bail!("section {value} is out of order");
            }
            current = next;
        }
        let part = parts.entry(current).or_default();
        part.push_str(line);
        part.push('\n');
    }
    Ok(parts)
}

/// Lines of the log that mean the run must not yield a number.
pub fn log_errors(log: &str) -> Vec<String> {
    log.lines()
        .filter(|line| parse_figures(line).map(|f| f.is_empty()).unwrap_or(true))
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.contains("error")
                || lower.contains("failed")
                || lower.contains("timestep too small")
                || lower.contains("singular matrix")
                || lower.contains("no such vector")
                || lower.contains("can't find")
        })
        .map(|line| line.to_string())
        .collect()
}

/// Whether a log, or one section of it, counts its runs and every run reached its stop time.
fn reached_the_end(log: &str) -> bool {
    let runs = |name: &str| {
        log.lines().filter_map(|line| line.strip_prefix(name)).filter_map(|value| value.parse::<f64>().ok()).last()
    };
    match (runs("runs = "), runs("complete_runs = ")) {
        (Some(runs), Some(complete)) => runs >= 1.0 && runs == complete,
        _ => false,
    }
}

fn tail(log: &str, lines: usize) -> String {
    let all: Vec<&str> = log.lines().collect();
    all[all.len().saturating_sub(lines)..].join("\n")
}

impl Environment {
    pub fn new(pdk_root: &Path, pdk: &str, spiceinit: String, watchdog: Duration) -> Result<Self> {
        let executable = crate::kit::which("ngspice").ok_or_else(|| anyhow!("ngspice is not on PATH"))?;
        Ok(Environment { executable, pdk_root: pdk_root.to_path_buf(), pdk: pdk.to_string(), spiceinit, watchdog })
    }

    /// Run `deck` in `folder` and return its figures. Every figure named in `required`
    /// must be printed.
    pub fn run(&self, folder: &Path, deck: &str, required: &[String]) -> Result<Outcome> {
        self.run_with(folder, deck, &[], required)
    }

    /// As `run`, with `files` written beside the deck. In a deck that prints
    /// sections, an error line inside section K does not fail the run: it is
    /// counted as the figure `sK_log_errors`, so the other sections stand.
    pub fn run_with(&self, folder: &Path, deck: &str, files: &[(String, String)], required: &[String]) -> Result<Outcome> {
        std::fs::create_dir_all(folder)?;
        let deck_path = folder.join("deck.sp");
        let log_path = folder.join("deck.log");
        std::fs::write(&deck_path, deck)?;
        for (name, text) in files {
            if name.contains('/') || name == "deck.sp" || name == "deck.log" || name.starts_with('.') {
                bail!("{}: file name {name} is not a plain name beside the deck", deck_path.display());
            }
            std::fs::write(folder.join(name), text)?;
        }
        std::fs::write(folder.join(".spiceinit"), &self.spiceinit)?;
        let log_file = std::fs::File::create(&log_path)?;

        // start in a clean environment and a process group of its own, so a
        // Ctrl-C at the terminal reaches codrift, which then ends the run
        let start = Instant::now();
        let mut child = Command::new(&self.executable)
            .process_group(0)
            .arg("-b")
            .arg("deck.sp")
            .current_dir(folder)
            .env("PDK_ROOT", &self.pdk_root)
            .env("PDK", &self.pdk)
            .env("HOME", folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(log_file.try_clone()?)
            .stderr(log_file)
            .spawn()
            .with_context(|| format!("starting {}", self.executable.display()))?;

        // wait, ending a hung run at the watchdog
        let status = loop {
            if let Some(status) = child.try_wait()? {
                break status;
            }
            if let Some(signum) = crate::interrupt::received() {
                let _ = child.kill();
                let _ = child.wait();
                bail!("{}: ended on {}", deck_path.display(), crate::interrupt::name(signum));
            }
            if start.elapsed() > self.watchdog {
                let _ = child.kill();
                let _ = child.wait();
                bail!("{}: ngspice hung past the {} s watchdog and was ended", deck_path.display(), self.watchdog.as_secs());
            }
            std::thread::sleep(Duration::from_millis(20));
        };
        let seconds = start.elapsed().as_secs_f64();
        let log = std::fs::read_to_string(&log_path).unwrap_or_default();

        // judge the run
        if !status.success() {
            bail!("{}: ngspice exited with {status}\n{}", deck_path.display(), tail(&log, 15));
        }
        // ngspice reports a too small timestep in the very last step of some runs
        // that reached their stop time. A deck that counts its runs and the runs
        // that reached the stop time may pass such a line when every run did.
        let parts = sections(&log).with_context(|| format!("{}", log_path.display()))?;
        let mut section_errors = BTreeMap::new();
        for (section, text) in &parts {
            let mut errors = log_errors(text);
            if reached_the_end(text) {
                errors.retain(|line| !line.to_ascii_lowercase().contains("timestep too small"));
            }
            if errors.is_empty() {
                continue;
            }
            if *section == 0 {
                bail!("{}: ngspice reported errors\n{}\n--- end of log ---\n{}", deck_path.display(), errors.join("\n"), tail(&log, 10));
            }
            section_errors.insert(format!("s{section}_log_errors"), errors.len() as f64);
        }
        let mut figures = parse_figures(&log).with_context(|| format!("{}", log_path.display()))?;
        figures.extend(section_errors);
        let missing: Vec<&String> = required.iter().filter(|name| !figures.contains_key(*name)).collect();
        if !missing.is_empty() {
            bail!(
                "{}: figures {:?} are missing\n{}",
                deck_path.display(),
                missing,
                tail(&log, 10)
            );
        }
        Ok(Outcome { figures, seconds })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_parse() {
        let log = "Circuit: x\ndelay_rise = 1.68021E-10\ndr                  =  1.680205e-10 targ=  1.2e-09\nnote = text words\nslew = -2.5e-12\n";
        let figures = parse_figures(log).unwrap();
        assert_eq!(figures.len(), 2);
        assert!((figures["delay_rise"] - 1.68021e-10).abs() < 1e-20);
        assert!((figures["slew"] + 2.5e-12).abs() < 1e-24);
    }

    #[test]
    fn garbled_figures_fail() {
        assert!(parse_figures("delay = 1.2e-1x\n").is_err());
        assert!(parse_figures("delay = nan\n").is_err());
        assert!(parse_figures("delay = 1\ndelay = 2\n").is_err());
        assert!(parse_figures("").unwrap().is_empty());
    }

    #[test]
    fn stops_pass_only_when_every_run_reached_its_end() {
        let folder = std::env::temp_dir().join(format!("codrift-stop-{}", std::process::id()));
        let environment = Environment::new(Path::new("/nonexistent"), "none", String::new(), Duration::from_secs(30)).unwrap();
        let deck = |runs: usize, complete: usize| {
            format!(
                "stop test\nr1 a 0 1k\nv1 a 0 1\n.control\necho \"doAnalyses: TRAN:  Timestep too small; time = 1e-09\"\necho \"runs = {runs}\"\necho \"complete_runs = {complete}\"\nquit\n.endc\n.end\n"
            )
        };
        assert!(environment.run(&folder, &deck(3, 3), &[]).is_ok());
        assert!(environment.run(&folder, &deck(3, 2), &[]).is_err());
        assert!(environment.run(&folder, &deck(0, 0), &[]).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn sections_prefix_their_names() {
        let log = "runs = 1\nsection = 1\ndelay = 2e-10\nsection = 2\ndelay = 3e-10\nsearch_ok = 0\n";
        let figures = parse_figures(log).unwrap();
        assert_eq!(figures["runs"], 1.0);
        assert_eq!(figures["s1_delay"], 2e-10);
        assert_eq!(figures["s2_delay"], 3e-10);
        assert_eq!(figures["s2_search_ok"], 0.0);
        assert_eq!(figures["s1_started"], 1.0);
        assert!(parse_figures("section = 1\nsection = 1\n").is_err());
        assert!(parse_figures("section = 0\n").is_err());
        assert!(parse_figures("section = 1.5\n").is_err());
        assert!(sections("section = 2\nsection = 1\n").is_err());
    }

    #[test]
    fn an_error_inside_a_section_fails_that_section_only() {
        let folder = std::env::temp_dir().join(format!("codrift-sections-{}", std::process::id()));
        let environment = Environment::new(Path::new("/nonexistent"), "none", String::new(), Duration::from_secs(30)).unwrap();
        let deck = |outside: &str| {
            format!(
                "section test\nr1 a 0 1k\nv1 a 0 1\n.control\n{outside}echo \"section = 1\"\necho \"Error: measure delay failed\"\necho \"section = 2\"\necho \"delay = 2e-10\"\nquit\n.endc\n.end\n"
            )
        };
        let outcome = environment.run(&folder, &deck(""), &[]).unwrap();
        assert_eq!(outcome.figures["s1_log_errors"], 1.0);
        assert_eq!(outcome.figures["s2_delay"], 2e-10);
        assert!(!outcome.figures.contains_key("s2_log_errors"));
        assert!(environment.run(&folder, &deck("echo \"Error: before any section\"\n"), &[]).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn files_are_written_beside_the_deck() {
        let folder = std::env::temp_dir().join(format!("codrift-files-{}", std::process::id()));
        let environment = Environment::new(Path::new("/nonexistent"), "none", String::new(), Duration::from_secs(30)).unwrap();
        let deck = "files test\n.control\nsource part.cir\nop\nlet level = v(a)\necho \"level = $&level\"\nquit\n.endc\n.end\n";
        let part = ("part.cir".to_string(), "part\nr1 a 0 1k\nv1 a 0 0.75\n.end\n".to_string());
        let outcome = environment.run_with(&folder, deck, &[part], &["level".to_string()]).unwrap();
        assert_eq!(outcome.figures["level"], 0.75);
        let bad = ("../part.cir".to_string(), String::new());
        assert!(environment.run_with(&folder, deck, &[bad], &[]).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn error_lines_are_found() {
        let log = "ok\nError: measure  delay_rise  :  failed\nmeas failed!\nplain\n";
        assert_eq!(log_errors(log).len(), 2);
        assert!(log_errors("Note: all fine\n").is_empty());
        // the deck's own figures are not ngspice's errors
        assert!(log_errors("search_error = 2\nfailed_runs = 0\n").is_empty());
        assert_eq!(log_errors("search_error = two\n").len(), 1);
    }
}
