// ngspice jobs and their logs

use crate::process::{CONSOLE, DECK, LOG};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::path::{Path, PathBuf};
use std::time::Duration;

/// What every job needs to start ngspice the same way.
#[derive(Clone, Debug)]
pub struct Environment {
    pub executable: PathBuf,
    pub pdk_root: PathBuf,
    pub pdk: String,
    pub spiceinit: String,
    /// CPU time of one ngspice process, past which it is ended
    pub cpu_limit: Duration,
}

/// Error lines of a deck of sections that its log cannot place in a section:
/// those printed before the first section and those ngspice printed past its log.
pub const UNPLACED_ERRORS: &str = "unplaced_log_errors";

/// Set on the figures of a deck of sections whose log ngspice wrote itself (-o),
/// which keeps its warnings in order with its output.
pub const LOG_IN_ORDER: &str = "log_in_order";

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
                || lower.contains("cannot convert")
        })
        .map(|line| line.to_string())
        .collect()
}

/// The figures of a log, with its error lines counted by section, and the error
/// lines that ngspice printed past the log (`console`). In a log without
/// sections every error line fails the run.
pub fn read_log(log: &str, console: &str) -> Result<BTreeMap<String, f64>> {
    let parts = sections(log)?;
    let mut unplaced = log_errors(console);
    let mut section_errors = BTreeMap::new();

    // ngspice reports a too small timestep in the very last step of some runs
    // that reached their stop time. A deck that counts its runs and the runs
    // that reached the stop time may pass such a line when every run did.
    for (section, text) in &parts {
        let mut errors = log_errors(text);
        if reached_the_end(text) {
            errors.retain(|line| !line.to_ascii_lowercase().contains("timestep too small"));
        }
        if errors.is_empty() {
            continue;
        }
        if *section == 0 {
            unplaced.extend(errors);
        } else {
            section_errors.insert(format!("s{section}_log_errors"), errors.len() as f64);
        }
    }

    // a log without sections has no figure to hold its error lines
    let sectioned = parts.keys().any(|section| *section > 0);
    if !unplaced.is_empty() && !sectioned {
        bail!("ngspice reported errors\n{}\n--- end of log ---\n{}", unplaced.join("\n"), tail(log, 10));
    }

    let mut figures = parse_figures(log)?;
    figures.extend(section_errors);
    if sectioned {
        figures.insert(LOG_IN_ORDER.to_string(), 1.0);
        if !unplaced.is_empty() {
            figures.insert(UNPLACED_ERRORS.to_string(), unplaced.len() as f64);
        }
    }
    Ok(figures)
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
    pub fn new(pdk_root: &Path, pdk: &str, spiceinit: String, cpu_limit: Duration) -> Result<Self> {
        let executable = crate::kit::which("ngspice").ok_or_else(|| anyhow!("ngspice is not on PATH"))?;
        Ok(Environment { executable, pdk_root: pdk_root.to_path_buf(), pdk: pdk.to_string(), spiceinit, cpu_limit })
    }

    /// Run `deck` in `folder` and return its figures. Every figure named in `required`
    /// must be printed.
    pub fn run(&self, folder: &Path, deck: &str, required: &[String]) -> Result<Outcome> {
        self.run_with(folder, deck, &[], required)
    }

    /// As `run`, with `files` written beside the deck. In a deck that prints
    /// sections, an error line inside section K does not fail the run: it is
    /// counted as the figure `sK_log_errors`, so the other sections stand.
    /// Error lines that the log cannot place are counted as `unplaced_log_errors`.
    pub fn run_with(&self, folder: &Path, deck: &str, files: &[(String, String)], required: &[String]) -> Result<Outcome> {
        std::fs::create_dir_all(folder)?;
        let deck_path = folder.join(DECK);
        let log_path = folder.join(LOG);
        let console_path = folder.join(CONSOLE);
        std::fs::write(&deck_path, deck)?;
        for (name, text) in files {
            if name.contains('/') || [DECK, LOG, CONSOLE].contains(&name.as_str()) || name.starts_with('.') {
                bail!("{}: file name {name} is not a plain name beside the deck", deck_path.display());
            }
            std::fs::write(folder.join(name), text)?;
        }
        std::fs::write(folder.join(".spiceinit"), &self.spiceinit)?;

        // remove the last job's log, which a run that writes none must not leave to be read
        if let Err(error) = std::fs::remove_file(&log_path) {
            if error.kind() != std::io::ErrorKind::NotFound {
                return Err(error).with_context(|| format!("{}", log_path.display()));
            }
        }

        // set the kit variables whatever codrift's own environment holds
        let variables: [(&str, &OsStr); 4] = [
            ("PDK_ROOT", self.pdk_root.as_os_str()),
            ("PDK", OsStr::new(&self.pdk)),
            ("HOME", folder.as_os_str()),
            ("OMP_NUM_THREADS", OsStr::new("1")),
        ];
        let finished = crate::process::run(&self.executable, folder, &variables, self.cpu_limit)?;
        let log = std::fs::read_to_string(&log_path);
        let console = std::fs::read_to_string(&console_path).with_context(|| format!("{}", console_path.display()))?;

        // judge the run
        if !finished.status.success() {
            let log = log.unwrap_or_default();
            bail!("{}: ngspice exited with {}\n{}{}", deck_path.display(), finished.status, tail(&log, 15), console_errors(&console));
        }
        let log = log.with_context(|| format!("{}: ngspice wrote no log", deck_path.display()))?;
        let figures = read_log(&log, &console).with_context(|| format!("{}", log_path.display()))?;
        let missing: Vec<&String> = required.iter().filter(|name| !figures.contains_key(*name)).collect();
        if !missing.is_empty() {
            bail!(
                "{}: figures {:?} are missing\n{}",
                deck_path.display(),
                missing,
                tail(&log, 10)
            );
        }
        Ok(Outcome { figures, seconds: finished.seconds })
    }
}

/// Error lines that ngspice printed past its log, for a failure message.
fn console_errors(console: &str) -> String {
    let errors = log_errors(console);
    if errors.is_empty() {
        return String::new();
    }
    format!("\n--- printed past the log ---\n{}", errors.join("\n"))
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
        assert!(crate::mc::section_figures(&outcome.figures, 0).is_err());
        assert_eq!(crate::mc::section_figures(&outcome.figures, 1).unwrap()["delay"], 2e-10);

        // an error line before the first section fails every section
        let outcome = environment.run(&folder, &deck("echo \"Error: before any section\"\n"), &[]).unwrap();
        assert_eq!(outcome.figures[UNPLACED_ERRORS], 1.0);
        for section in 0..2 {
            let error = format!("{:#}", crate::mc::section_figures(&outcome.figures, section).unwrap_err());
            assert!(error.contains("outside its sections"), "{error}");
        }

        // and fails a deck without sections
        let plain = "plain test\nr1 a 0 1k\nv1 a 0 1\n.control\necho \"Error: in a plain deck\"\necho \"delay = 2e-10\"\nquit\n.endc\n.end\n";
        let error = format!("{:#}", environment.run(&folder, plain, &[]).unwrap_err());
        assert!(error.contains("Error: in a plain deck"), "{error}");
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

    fn case(name: &str) -> String {
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/logs").join(name)).unwrap()
    }

    #[test]
    fn a_seed_that_cannot_be_converted_is_an_error() {
        let line = "Warning: Cannot convert 'option seed=2147483648' to seed value, skipped!";
        assert_eq!(log_errors(line), vec![line.to_string()]);
        assert!(log_errors("Note: seed = 2147483647\n").is_empty());

        // the log of ngspice-45 on a deck with that seed, and the deck itself
        let log = case("seed_past_limit.txt");
        assert_eq!(log_errors(&log), vec![line.to_string()]);
        let error = format!("{:#}", read_log(&log, "").unwrap_err());
        assert!(error.contains("Cannot convert"), "{error}");
        let folder = std::env::temp_dir().join(format!("codrift-seed-{}", std::process::id()));
        let environment = Environment::new(Path::new("/nonexistent"), "none", String::new(), Duration::from_secs(30)).unwrap();
        let error = format!("{:#}", environment.run(&folder, &case("seed_past_limit.sp"), &["level".to_string()]).unwrap_err());
        eprintln!("{}", error.lines().take(2).collect::<Vec<_>>().join(" / "));
        assert!(error.contains("Cannot convert 'option seed=2147483648'"), "{error}");
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_log_in_order_keeps_a_warning_in_its_section() {
        // logs of ngspice-45 on two_sections.sp, and its banner on stdout
        // with -o the singular matrix lines stand in section 2, which printed them
        let figures = read_log(&case("two_sections_ordered.txt"), &case("console.txt")).unwrap();
        assert_eq!(figures["s2_log_errors"], 9.0);
        assert!(!figures.contains_key("s1_log_errors") && !figures.contains_key(UNPLACED_ERRORS));
        assert_eq!(figures[LOG_IN_ORDER], 1.0);
        assert_eq!(crate::mc::section_figures(&figures, 0).unwrap()["level"], 1.0);
        let error = format!("{:#}", crate::mc::section_figures(&figures, 1).unwrap_err());
        assert!(error.contains("section 2 printed 9 error lines"), "{error}");

        // the same deck with stdout and stderr in one file: the warnings lead the log
        let figures = read_log(&case("two_sections_merged.txt"), "").unwrap();
        assert_eq!(figures[UNPLACED_ERRORS], 9.0);
        for section in 0..2 {
            assert!(crate::mc::section_figures(&figures, section).is_err());
        }
    }

    #[test]
    fn error_lines_printed_past_the_log_fail_every_section() {
        let console = case("console.txt");
        assert!(log_errors(&console).is_empty(), "the banner of ngspice holds an error line");
        let log = "Circuit: two sections\nsection = 1\nlevel = 1\nsection = 2\nlevel = 0.5\nngspice-45 done\n";
        let figures = read_log(log, &console).unwrap();
        assert!(crate::mc::section_figures(&figures, 0).is_ok() && crate::mc::section_figures(&figures, 1).is_ok());

        let console = format!("{console}Error: the model file cannot be read\n");
        let figures = read_log(log, &console).unwrap();
        assert_eq!(figures[UNPLACED_ERRORS], 1.0);
        for section in 0..2 {
            let error = format!("{:#}", crate::mc::section_figures(&figures, section).unwrap_err());
            assert!(error.contains("1 error lines outside its sections"), "{error}");
        }

        // a deck without sections fails as a whole
        let error = format!("{:#}", read_log("level = 1\n", &console).unwrap_err());
        assert!(error.contains("the model file cannot be read"), "{error}");
        assert!(read_log("level = 1\n", "").is_ok());
    }

    #[test]
    fn a_warning_of_ngspice_stays_in_the_section_that_printed_it() {
        let folder = std::env::temp_dir().join(format!("codrift-ordered-{}", std::process::id()));
        let environment = Environment::new(Path::new("/nonexistent"), "none", String::new(), Duration::from_secs(30)).unwrap();
        let files: Vec<(String, String)> = ["two_sections_good.cir", "two_sections_floating.cir"].iter().map(|name| (name.to_string(), case(name))).collect();
        eprintln!("run a deck of two sections whose second has a floating node");
        let outcome = environment.run_with(&folder, &case("two_sections.sp"), &files, &["s1_level".to_string(), "s2_level".to_string()]).unwrap();
        let log = std::fs::read_to_string(folder.join(LOG)).unwrap();
        let console = std::fs::read_to_string(folder.join(CONSOLE)).unwrap();
        assert!(console.contains("ngspice") && !console.contains("singular matrix"), "{console}");

        // every singular matrix line follows `section = 2`
        let parts = sections(&log).unwrap();
        assert!(parts[&2].contains("singular matrix"), "{log}");
        assert!(!parts[&0].contains("singular matrix") && !parts[&1].contains("singular matrix"), "{log}");
        let figures = &outcome.figures;
        eprintln!("section 2 printed {} error lines", figures["s2_log_errors"]);
        assert!(figures["s2_log_errors"] >= 1.0 && !figures.contains_key("s1_log_errors") && !figures.contains_key(UNPLACED_ERRORS));
        assert_eq!(crate::mc::section_figures(figures, 0).unwrap()["level"], 1.0);
        assert!(crate::mc::section_figures(figures, 1).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }
}
