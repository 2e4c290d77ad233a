// ngspice processes

use anyhow::{anyhow, bail, Context, Result};
use std::ffi::OsStr;
use std::fs::File;
use std::os::raw::c_long;
use std::os::unix::process::CommandExt;
use std::path::Path;
use std::process::{Child, Command, ExitStatus, Stdio};
use std::time::{Duration, Instant};

pub const DECK: &str = "deck.sp";
pub const LOG: &str = "deck.log";
/// What ngspice prints to stdout and stderr besides its own log.
pub const CONSOLE: &str = "deck.out";

const SIGKILL: i32 = 9;
/// _SC_CLK_TCK of the Linux C libraries (glibc and musl)
const SC_CLK_TCK: i32 = 2;

extern "C" {
    fn sysconf(name: i32) -> c_long;
    fn kill(pid: i32, signal: i32) -> i32;
}

/// How one ngspice process ended.
#[derive(Debug)]
pub struct Finished {
    pub status: ExitStatus,
    pub seconds: f64,
}

/// Clock ticks per second of the times in /proc/PID/stat.
fn clock_ticks() -> Result<f64> {
    // SAFETY: sysconf only reads a system constant
    let ticks = unsafe { sysconf(SC_CLK_TCK) };
    if ticks <= 0 {
        bail!("sysconf gave no clock tick ({ticks})");
    }
    Ok(ticks as f64)
}

/// User plus system time of a process, in seconds.
pub fn cpu_seconds(pid: u32, ticks: f64) -> Result<f64> {
    let path = format!("/proc/{pid}/stat");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {path}"))?;
    parse_cpu(&text).map(|used| used as f64 / ticks).with_context(|| format!("{path}: `{}`", text.trim()))
}

/// utime plus stime, in clock ticks, of one /proc/PID/stat line.
fn parse_cpu(stat: &str) -> Result<u64> {
    // split after the name in parentheses, which may itself hold spaces or parentheses
    let close = stat.rfind(')').ok_or_else(|| anyhow!("no process name"))?;
    let fields: Vec<&str> = stat[close + 1..].split_whitespace().collect();

    // state is field 3, so utime (field 14) and stime (field 15) sit at 11 and 12
    let field = |index: usize| -> Result<u64> {
        let text = fields.get(index).ok_or_else(|| anyhow!("the line ends before field {}", index + 3))?;
        text.parse().map_err(|_| anyhow!("field {} is `{text}`, no tick count", index + 3))
    };
    Ok(field(11)? + field(12)?)
}

/// Kill the process group of a child that has not been waited for yet.
fn end(child: &mut Child) {
    // the child leads its group and is not reaped, so its pid still names the group
    // SAFETY: kill only sends a signal
    if unsafe { kill(-(child.id() as i32), SIGKILL) } != 0 {
        let _ = child.kill();
    }
    let _ = child.wait();
}

/// Run `ngspice -b -o deck.log deck.sp` in `folder` with `variables` added to
/// codrift's environment, until it exits, its own CPU time passes `limit`, or
/// codrift is asked to stop.
pub fn run(executable: &Path, folder: &Path, variables: &[(&str, &OsStr)], limit: Duration) -> Result<Finished> {
    let deck = folder.join(DECK);
    let console = File::create(folder.join(CONSOLE))?;
    let ticks = clock_ticks()?;

    // start in a process group of its own, so a Ctrl-C at the terminal reaches
    // codrift alone, which then ends the group
    let start = Instant::now();
    let mut command = Command::new(executable);
    command
        .process_group(0)
        .args(["-b", "-o", LOG, DECK])
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(console.try_clone()?)
        .stderr(console);
    for (name, value) in variables {
        command.env(name, value);
    }
    let mut child = command.spawn().with_context(|| format!("starting {}", executable.display()))?;

    // wait, ending the run at its limit of CPU time or on a signal
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if let Some(signum) = crate::interrupt::received() {
            end(&mut child);
            bail!("{}: ended on {}", deck.display(), crate::interrupt::name(signum));
        }
        let used = match cpu_seconds(child.id(), ticks) {
            Ok(used) => used,
            Err(error) => {
                end(&mut child);
                return Err(error.context(format!("{}: the CPU time of ngspice cannot be read, so it was ended", deck.display())));
            }
        };
        if used > limit.as_secs_f64() {
            end(&mut child);
            bail!(
                "{}: ngspice passed its limit of {} s of CPU time and was ended after {:.1} s of wall time",
                deck.display(),
                limit.as_secs_f64(),
                start.elapsed().as_secs_f64()
            );
        }
        std::thread::sleep(Duration::from_millis(20));
    };
    Ok(Finished { status, seconds: start.elapsed().as_secs_f64() })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice::Environment;
    use std::path::PathBuf;

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("codrift-process-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    fn environment(limit: Duration) -> Environment {
        Environment::new(Path::new("/nonexistent"), "none", String::new(), limit).unwrap()
    }

    /// ngspice processes whose working folder is `folder`.
    fn ngspice_in(folder: &Path) -> Vec<u32> {
        let mut found = Vec::new();
        for entry in std::fs::read_dir("/proc").unwrap().flatten() {
            let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
            let comm = std::fs::read_to_string(entry.path().join("comm")).unwrap_or_default();
            let Ok(cwd) = std::fs::read_link(entry.path().join("cwd")) else { continue };
            if comm.trim() == "ngspice" && cwd == folder {
                found.push(pid);
            }
        }
        found
    }

    fn signal(pid: u32, name: &str) {
        let status = Command::new("kill").arg(format!("-{name}")).arg(pid.to_string()).status().unwrap();
        assert!(status.success(), "kill -{name} {pid}");
    }

    #[test]
    fn the_process_code_is_outside_the_stamp() {
        assert!(crate::stamp::SOURCE.contains(&"src/ngspice.rs"));
        assert!(!crate::stamp::SOURCE.iter().any(|input| *input == "src" || *input == "src/process.rs"));
    }

    #[test]
    fn stat_lines_give_user_plus_system_ticks() {
        let line = "4242 (ngspice) R 1 4242 4242 0 -1 4194304 121 0 0 0 1500 37 0 0 20 0 1 0 51912 3366912 416";
        assert_eq!(parse_cpu(line).unwrap(), 1537);

        // a name with spaces and parentheses
        let odd = "17 (a (b) c) S 1 17 17 0 -1 0 0 0 0 0 7 3 0 0 20 0 1 0 1 1 1";
        assert_eq!(parse_cpu(odd).unwrap(), 10);

        // cut short or garbled
        assert!(parse_cpu("4242 (ngspice) R 1 4242 4242 0 -1 4194304 121 0 0 0 1500").is_err());
        assert!(parse_cpu("4242 (ngspice) R 1 4242 4242 0 -1 4194304 121 0 0 0 15x0 37").is_err());
        assert!(parse_cpu("4242 ngspice R 1").is_err());
        assert!(parse_cpu("").is_err());

        // this process has used some time, and a pid that is gone has none to read
        let ticks = clock_ticks().unwrap();
        assert!(cpu_seconds(std::process::id(), ticks).unwrap() >= 0.0);
        assert!(cpu_seconds(u32::MAX, ticks).is_err());
    }

    #[test]
    fn a_looping_deck_is_ended_at_its_cpu_limit() {
        let folder = folder("loop");
        let deck = "loop test\nr1 a 0 1k\nv1 a 0 1\n.control\nlet i = 0\nwhile 1\nlet i = i + 1\nend\nquit\n.endc\n.end\n";
        eprintln!("run a deck that loops, under a limit of 2 s of CPU time");
        let started = Instant::now();
        let error = format!("{:#}", environment(Duration::from_secs(2)).run(&folder, deck, &[]).unwrap_err());
        let wall = started.elapsed().as_secs_f64();
        eprintln!("ended after {wall:.1} s: {error}");
        assert!(error.contains(&folder.join(DECK).display().to_string()), "{error}");
        assert!(error.contains("limit of 2 s of CPU time"), "{error}");
        assert!(wall >= 2.0, "ended after {wall:.1} s, before the deck can have used 2 s");
        assert!(ngspice_in(&folder).is_empty(), "ngspice runs on after its limit");
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn a_deck_stopped_past_its_limit_in_wall_time_runs_on() {
        let folder = folder("stopped");
        // about 0.5 s of CPU time on this machine, more than half of it system time
        let deck = "stopped test\nr1 a 0 1k\nv1 a 0 1\n.control\nlet i = 0\nwhile i < 10000\nlet i = i + 1\nend\nop\nlet level = v(a)\necho \"level = $&level\"\nquit\n.endc\n.end\n";
        let environment = environment(Duration::from_secs(2));
        let inside = folder.clone();
        let running = std::thread::spawn(move || {
            let started = Instant::now();
            let outcome = environment.run(&inside, deck, &["level".to_string()]);
            (outcome, started.elapsed())
        });

        // stop ngspice as soon as it shows, hold it for 4 s and let it go on
        let started = Instant::now();
        let pid = loop {
            if let Some(pid) = ngspice_in(&folder).first() {
                break *pid;
            }
            assert!(started.elapsed() < Duration::from_secs(60), "no ngspice process was seen");
            assert!(!running.is_finished(), "the run ended before it could be stopped");
            std::thread::sleep(Duration::from_millis(5));
        };
        signal(pid, "STOP");
        eprintln!("stopped ngspice {pid} for 4 s under a limit of 2 s of CPU time");
        std::thread::sleep(Duration::from_secs(4));
        signal(pid, "CONT");

        let (outcome, wall) = running.join().unwrap();
        let outcome = outcome.unwrap_or_else(|error| panic!("the stopped deck failed: {error:#}"));
        eprintln!("finished after {:.1} s of wall time, level = {}", wall.as_secs_f64(), outcome.figures["level"]);
        assert!(wall > Duration::from_secs(4));
        assert_eq!(outcome.figures["level"], 1.0);
        let _ = std::fs::remove_dir_all(&folder);
    }
}
