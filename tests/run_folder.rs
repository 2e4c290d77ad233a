// Run folders, the shared cache and stopping

use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::OnceLock;
use std::time::{Duration, Instant};

/// A project folder with the kit, the decks and the quick lgcp_1 description,
/// and a cache of its own.
struct Project {
    folder: PathBuf,
}

impl Project {
    fn new(name: &str) -> Project {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let folder = std::env::temp_dir().join(format!("codrift-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        for sub in ["kits", "decks"] {
            let status = Command::new("cp").arg("-r").arg(root.join(sub)).arg(&folder).status().unwrap();
            assert!(status.success());
        }
        std::fs::copy(root.join("tests/cases/quick/sg13g2_lgcp_1.toml"), folder.join("cells/sg13g2_lgcp_1.toml")).unwrap();
        Project { folder }
    }

    fn command(&self, args: &[&str]) -> Command {
        let mut command = Command::new(env!("CARGO_BIN_EXE_codrift"));
        command.arg("--project").arg(&self.folder).args(args).env("CODRIFT_CACHE", self.folder.join("cache"));
        command
    }

    fn run(&self, name: &str, extra: &[&str]) -> Command {
        let mut args = vec!["run", "--cells", "sg13g2_lgcp_1", "--no-refine", "--name", name];
        args.extend_from_slice(extra);
        self.command(&args)
    }

    fn start(&self, name: &str, extra: &[&str]) -> Child {
        self.run(name, extra).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().expect("codrift starts")
    }

    fn runs(&self) -> PathBuf {
        self.folder.join("runs")
    }
}

impl Drop for Project {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.folder);
    }
}

/// A complete run named `used`, with its cache, written once for the tests
/// that only need one to start from.
fn complete_run() -> &'static Path {
    static DONE: OnceLock<PathBuf> = OnceLock::new();
    DONE.get_or_init(|| {
        let project = Project::new("complete");
        eprintln!("write a complete run of the pin capacitances and CLK to GCLK");
        let done = project.run("used", &["--jobs", "2"]).output().unwrap();
        assert!(done.status.success(), "{}", stderr(&done));
        let folder = project.folder.clone();
        std::mem::forget(project);
        folder
    })
}

/// A project holding a copy of the complete run and its cache; the last
/// of the two tests that take one removes the original.
fn with_complete_run(name: &str) -> Project {
    static TAKEN: AtomicUsize = AtomicUsize::new(0);
    let source = complete_run();
    let project = Project::new(name);
    for sub in ["runs", "cache"] {
        let status = Command::new("cp").arg("-r").arg(source.join(sub)).arg(&project.folder).status().unwrap();
        assert!(status.success());
    }
    if TAKEN.fetch_add(1, Ordering::SeqCst) == 1 {
        let _ = std::fs::remove_dir_all(source);
    }
    project
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

/// Decks simulated, from the run's summary line.
fn simulated(text: &str) -> usize {
    let line = text.lines().find(|l| l.starts_with("run ") && l.contains(" simulated, ")).unwrap_or_else(|| panic!("no summary in: {text}"));
    let before = line.split(" simulated, ").next().unwrap();
    before.rsplit(' ').next().unwrap().parse().unwrap()
}

/// ngspice processes whose working folder lies under `folder`.
fn ngspice_under(folder: &Path) -> Vec<u32> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
        let comm = std::fs::read_to_string(entry.path().join("comm")).unwrap_or_default();
        let Ok(cwd) = std::fs::read_link(entry.path().join("cwd")) else { continue };
        if comm.trim() == "ngspice" && cwd.starts_with(folder) {
            found.push(pid);
        }
    }
    found
}

fn send(child: &Child, signal: &str) {
    let status = Command::new("kill").arg(format!("-{signal}")).arg(child.id().to_string()).status().unwrap();
    assert!(status.success());
}

#[test]
fn two_runs_on_one_cache_simulate_each_deck_once() {
    let project = Project::new("shared-cache");
    eprintln!("start two runs at once on an empty cache");
    let first = project.start("first", &["--jobs", "1"]);
    let second = project.start("second", &["--jobs", "1"]);
    let first = first.wait_with_output().unwrap();
    let second = second.wait_with_output().unwrap();
    let (first_text, second_text) = (stderr(&first), stderr(&second));
    assert!(first.status.success(), "{first_text}");
    assert!(second.status.success(), "{second_text}");

    // every deck once in all, and the same figures in both runs
    let (a, b) = (simulated(&first_text), simulated(&second_text));
    eprintln!("simulated {a} and {b}");
    assert_eq!(a + b, 51, "each of the 51 decks must be simulated exactly once");
    let result = |name: &str| std::fs::read_to_string(project.runs().join(name).join("results/sg13g2_lgcp_1.json")).unwrap();
    assert_eq!(result("first"), result("second"));
    let library = |name: &str| -> String {
        let text = std::fs::read_to_string(project.runs().join(name).join("liberty/sg13g2_lgcp_1__mos_tt.lib")).unwrap();
        text.lines().filter(|line| !line.contains("Generated by codrift")).collect::<Vec<_>>().join("\n")
    };
    assert_eq!(library("first"), library("second"));

    // a rerun finds every entry whole
    eprintln!("rerun from the cache");
    let rerun = project.run("third", &["--jobs", "2"]).output().unwrap();
    let text = stderr(&rerun);
    assert!(rerun.status.success(), "{text}");
    assert_eq!(simulated(&text), 0, "{text}");
    assert!(!text.contains("warning"), "{text}");
    assert!(!project.folder.join("cache/garbled").exists());
}

#[test]
fn a_signal_ends_ngspice_and_keeps_the_earlier_run() {
    let project = with_complete_run("signal");
    let manifest = std::fs::read_to_string(project.runs().join("used/manifest.json")).unwrap();

    // rerun into the same name with other options and stop it while ngspice runs
    eprintln!("rerun with --reltol 1e-4 and send SIGINT while ngspice runs");
    let _ = std::fs::remove_dir_all(project.folder.join("cache"));
    let child = project.start("used", &["--jobs", "2", "--reltol", "1e-4"]);
    let incomplete = project.runs().join("used.incomplete");
    let started = Instant::now();
    while ngspice_under(&incomplete).is_empty() {
        assert!(started.elapsed() < Duration::from_secs(120), "no ngspice process was seen");
        std::thread::sleep(Duration::from_millis(10));
    }
    send(&child, "INT");
    let output = child.wait_with_output().unwrap();
    let text = stderr(&output);
    eprintln!("{}", text.lines().rev().take(3).collect::<Vec<_>>().join("\n"));
    assert_eq!(output.status.code(), Some(130), "{text}");
    assert!(text.contains("stopped on SIGINT") && text.contains("run the same command again to resume from the cache"), "{text}");
    std::thread::sleep(Duration::from_millis(200));
    assert!(ngspice_under(&project.folder).is_empty(), "ngspice runs on after codrift ended");

    // the earlier run is untouched and the stopped one is refused
    assert_eq!(std::fs::read_to_string(project.runs().join("used/manifest.json")).unwrap(), manifest);
    let check = project.command(&["check", incomplete.to_str().unwrap()]).output().unwrap();
    assert!(!check.status.success());
    assert!(stderr(&check).contains("incomplete"), "{}", stderr(&check));

    // SIGTERM ends it the same way
    eprintln!("rerun and send SIGTERM");
    let child = project.start("used", &["--jobs", "2", "--reltol", "1e-4"]);
    let started = Instant::now();
    while ngspice_under(&incomplete).is_empty() {
        assert!(started.elapsed() < Duration::from_secs(120), "no ngspice process was seen");
        std::thread::sleep(Duration::from_millis(10));
    }
    send(&child, "TERM");
    let output = child.wait_with_output().unwrap();
    assert_eq!(output.status.code(), Some(143), "{}", stderr(&output));
    std::thread::sleep(Duration::from_millis(200));
    assert!(ngspice_under(&project.folder).is_empty(), "ngspice runs on after codrift ended");
}

#[test]
fn a_run_whose_files_changed_is_refused_by_the_check() {
    let project = with_complete_run("changed");

    // truncate the written Liberty
    let library = project.runs().join("used/liberty/sg13g2_lgcp_1__mos_tt.lib");
    let text = std::fs::read_to_string(&library).unwrap();
    let cut: String = text.lines().take(40).map(|line| format!("{line}\n")).collect();
    std::fs::write(&library, cut).unwrap();
    let check = project.command(&["check", project.runs().join("used").to_str().unwrap()]).output().unwrap();
    let message = stderr(&check);
    eprintln!("{}", message.trim());
    assert!(!check.status.success());
    assert!(message.contains("sg13g2_lgcp_1__mos_tt.lib") && message.contains("does not parse") && message.contains("line 40"), "{message}");
    assert!(!message.contains("Many("), "{message}");
}

#[test]
fn no_workers_is_refused() {
    let project = Project::new("no-jobs");
    for command in [&["run", "--cells", "sg13g2_lgcp_1", "--jobs", "0", "--name", "none"][..], &["check", "runs/none", "--jobs", "0"][..]] {
        let output = project.command(command).output().unwrap();
        let text = stderr(&output);
        eprintln!("{}", text.trim());
        assert!(!output.status.success());
        assert!(text.contains("--jobs 0 is below the limit of 1"), "{text}");
        assert!(!project.runs().exists());
    }
}
