// codrift command line

use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "codrift", version, about = "Characterises sequential cells with ngspice, keyed by deck")]
struct Cli {
    /// project folder holding kits/, cells/ and decks/
    #[arg(long, global = true, default_value = ".")]
    project: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise cells at one corner and write one Liberty file per cell
    Run {
        #[arg(long, default_value = "mos_tt")]
        corner: String,
        #[arg(long, default_value_t = 27.0)]
        temp: f64,
        /// comma-separated cell names
        #[arg(long, value_delimiter = ',', required = true)]
        cells: Vec<String>,
        #[arg(long, default_value_t = 2, value_parser = jobs)]
        jobs: usize,
        /// run folder name under runs/ (default: CORNER_TEMP)
        #[arg(long)]
        name: Option<String>,
        #[arg(long, default_value = "ihp-sg13g2")]
        kit: String,
        #[command(flatten)]
        simulator: Simulator,
        /// keep the kit's grids
        #[arg(long)]
        no_refine: bool,
        /// refinement passes at most
        #[arg(long, default_value_t = codrift::run::REFINE_PASSES, value_parser = refine_passes)]
        refine_passes: usize,
        /// take every arc's grid from an earlier run folder, without refinement
        #[arg(long)]
        grid_from: Option<PathBuf>,
    },
    /// Write a run's Liberty files as stamped samples, or hold stamped samples against their inputs
    Stamp {
        /// a complete run folder whose Liberty files are written
        #[arg(long, requires = "out", conflicts_with = "verify")]
        run: Option<PathBuf>,
        /// the sample folder to write, such as doc/samples
        #[arg(long)]
        out: Option<PathBuf>,
        /// a sample folder whose stamps are checked
        #[arg(long)]
        verify: Option<PathBuf>,
    },
    /// Write the kit's library at a run's corner without the run's cells
    KitOthers {
        /// run folder, such as runs/ci
        #[arg(long)]
        run: PathBuf,
        /// the file to write
        #[arg(long)]
        out: PathBuf,
    },
    /// Monte Carlo sigma of every arc from the kit's mismatch sections
    Mc {
        /// comma-separated cell names
        #[arg(value_delimiter = ',', required = true)]
        cells: Vec<String>,
        /// default, or corners for the four corners of each table as well
        #[arg(long, default_value = "default")]
        points: codrift::mc::Points,
        /// run folder name under runs/ (default: mc_CORNER_TEMP)
        #[arg(long)]
        name: Option<String>,
        #[command(flatten)]
        sampling: Sampling,
    },
    /// A clock chain under Monte Carlo against root-sum-square and the depth derate
    Chain {
        /// comma-separated chain depths, rising
        #[arg(long, value_delimiter = ',', required = true, value_parser = depth)]
        depth: Vec<usize>,
        /// stage cell
        #[arg(long, default_value = "sg13g2_buf_2")]
        stage: String,
        /// a depth between the listed ones, simulated against the written table
        #[arg(long, value_parser = depth)]
        unseen: Option<usize>,
        /// run folder name under runs/ (default: chain_CORNER_TEMP)
        #[arg(long)]
        name: Option<String>,
        #[command(flatten)]
        sampling: Sampling,
    },
    /// Hold every figure's sigma of one `codrift mc` run against another run's on other seeds
    Sigma {
        /// run folder, such as runs/mc_seed11
        run: PathBuf,
        /// the reference run folder, such as runs/mc_seed12
        reference: PathBuf,
        /// write the table here as well as to standard output
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// The tables of cells at the four corners of the kit's grid, for comparison runs
    Corners {
        /// comma-separated cell names
        #[arg(long, value_delimiter = ',', required = true)]
        cells: Vec<String>,
        /// comma-separated kinds of table: delays, constraints, pulses
        #[arg(long, value_delimiter = ',', default_value = "delays,constraints,pulses")]
        tables: Vec<String>,
        #[arg(long, default_value = "mos_tt")]
        corner: String,
        /// a supply in volts in place of the corner's own
        #[arg(long)]
        vdd: Option<f64>,
        #[arg(long, default_value_t = 27.0)]
        temp: f64,
        #[command(flatten)]
        simulator: Simulator,
        #[arg(long, default_value_t = 2, value_parser = jobs)]
        jobs: usize,
        #[arg(long, default_value = "ihp-sg13g2")]
        kit: String,
        /// run folder name under runs/
        #[arg(long)]
        name: String,
    },
    /// Which arc moved between two runs, by how much, and whether it is physics or solver noise
    Diff {
        /// the reference: a run folder of codrift run or codrift mc, or a folder of stamped samples
        a: PathBuf,
        /// the folder held against it, of the same kind
        b: PathBuf,
        /// a point on one side only is a miss
        #[arg(long)]
        require_all: bool,
        /// every delay and slew point must have moved this way: slower or faster
        #[arg(long)]
        expect: Option<String>,
        /// a moved or sign-flipped point is a miss: moved
        #[arg(long)]
        fail_on: Option<String>,
        /// rows of signoff/pending under this prefix list misses that stand: stability or direction
        #[arg(long)]
        pending: Option<String>,
        /// run folder name under runs/ (default: diff)
        #[arg(long, default_value = "diff")]
        name: String,
    },
    /// Time designs/crpr.v under a flat derate and hold its CRPR credit and slacks against OpenSTA
    Derate {
        /// run folder holding the fresh libraries of sg13g2_lgcp_1 and sg13g2_buf_2
        #[arg(long, default_value = "runs/ci")]
        run: PathBuf,
        /// folder of stamped samples of the other cells
        #[arg(long, default_value = "doc/samples")]
        samples: PathBuf,
        /// a codrift mc run whose sigmas the derate audit uses
        #[arg(long)]
        mc: Option<PathBuf>,
    },
    /// A latch time-borrowing path in OpenSTA against a transistor-level run
    Borrow {
        /// run folder holding the fresh library of sg13g2_buf_2
        #[arg(long, default_value = "runs/ci")]
        run: PathBuf,
        /// folder of stamped samples of the latch and the flop
        #[arg(long, default_value = "doc/samples")]
        samples: PathBuf,
    },
    /// Hold a run's written constraint tables against direct ngspice runs
    Check {
        /// run folder, such as runs/ci
        run: PathBuf,
        #[arg(long, default_value_t = 2, value_parser = jobs)]
        jobs: usize,
        /// stop at the first miss, sharpest slews first
        #[arg(long)]
        fail_fast: bool,
    },
}

/// The netlist and simulator options that `codrift run` and `codrift corners` share.
#[derive(clap::Args)]
struct Simulator {
    /// netlist to characterise in place of the kit's
    #[arg(long)]
    netlist: Option<PathBuf>,
    #[arg(long, default_value_t = 1e-3)]
    reltol: f64,
    #[arg(long, default_value = "trap")]
    method: String,
}

/// Options that `codrift mc` and `codrift chain` share.
#[derive(clap::Args)]
struct Sampling {
    /// samples, at least 2 and at most 1000
    #[arg(long, default_value_t = 100, value_parser = samples)]
    samples: usize,
    /// base seed, at most 21474: sample i takes seed SEED × 100000 + i
    #[arg(long, default_value_t = 11, value_parser = seed)]
    seed: u64,
    #[arg(long, default_value = "mos_tt")]
    corner: String,
    #[arg(long, default_value_t = 27.0)]
    temp: f64,
    #[arg(long, default_value_t = 2, value_parser = jobs)]
    jobs: usize,
    #[arg(long, default_value = "ihp-sg13g2")]
    kit: String,
}

fn main() {
    codrift::interrupt::install();
    if let Err(error) = real_main() {
        // a signal ends the command with 128 plus its number, as a shell would
        if let Some(signum) = codrift::interrupt::received() {
            eprintln!("codrift: {}", codrift::interrupt::stopped_message(signum));
            let first = format!("{error:#}");
            eprintln!("codrift: {}", first.lines().next().unwrap_or_default());
            std::process::exit(128 + signum);
        }
        eprintln!("codrift: error: {error:#}");
        std::process::exit(1);
    }
    if let Some(signum) = codrift::interrupt::received() {
        eprintln!("codrift: {}", codrift::interrupt::stopped_message(signum));
        std::process::exit(128 + signum);
    }
}

// counts within their limits
fn jobs(text: &str) -> Result<usize, String> {
    codrift::limits::parse("--jobs", text, codrift::limits::JOBS).map(|v| v as usize)
}

fn samples(text: &str) -> Result<usize, String> {
    codrift::limits::parse("--samples", text, codrift::limits::SAMPLES).map(|v| v as usize)
}

fn seed(text: &str) -> Result<u64, String> {
    codrift::limits::parse("--seed", text, codrift::limits::SEED)
}

fn depth(text: &str) -> Result<usize, String> {
    codrift::limits::parse("a depth", text, codrift::limits::DEPTH).map(|v| v as usize)
}

fn refine_passes(text: &str) -> Result<usize, String> {
    codrift::limits::parse("--refine-passes", text, codrift::limits::REFINE_PASSES).map(|v| v as usize)
}

/// The closing line of a study.
fn effort(command: &str, tally: &codrift::pool::Tally, wall_seconds: f64, folder: &std::path::Path) -> String {
    format!(
        "codrift {command}: {} decks, {} simulated, {} from the cache, {wall_seconds:.1} s wall, {:.1} s ngspice, into {}",
        tally.decks,
        tally.simulated,
        tally.cached,
        tally.ngspice_seconds,
        folder.display()
    )
}

fn real_main() -> Result<()> {
    let cli = Cli::parse();
    let command_line = std::env::args().map(|a| if a.contains(' ') { format!("'{a}'") } else { a }).collect::<Vec<_>>().join(" ");
    let project = cli.project.canonicalize().map_err(|e| anyhow::anyhow!("project folder {}: {e}", cli.project.display()))?;
    match cli.command {
        Command::Run { corner, temp, cells, jobs, name, kit, simulator: Simulator { netlist, reltol, method }, no_refine, refine_passes, grid_from } => {
            let name = name.unwrap_or_else(|| format!("{corner}_{temp}"));
            let options = codrift::run::RunOptions {
                project,
                kit,
                corner,
                temp,
                cells,
                jobs,
                name,
                netlist,
                reltol,
                method,
                refine: !no_refine,
                refine_passes,
                grid_from,
                command_line,
            };
            let summary = codrift::run::run(&options)?;
            if !summary.unlisted.is_empty() {
                anyhow::bail!(
                    "arcs left out because a table falls as the load grows, not listed in signoff/pending as arc:CELL/PIN/RELATED/TIMING_TYPE:\n{}",
                    summary.unlisted.join("\n")
                );
            }
        }
        Command::Stamp { run, out, verify } => match (run, out, verify) {
            (Some(run), Some(out), None) => {
                for path in codrift::stamp::write_samples(&project, &run, &out)? {
                    eprintln!("stamp: wrote {}", path.display());
                }
            }
            (None, None, Some(folder)) => {
                let count = codrift::stamp::verify_samples(&project, &folder)?;
                eprintln!("stamp: {count} samples in {} match their inputs", folder.display());
            }
            _ => anyhow::bail!("give either --run and --out, or --verify"),
        },
        Command::Mc { cells, points, name, sampling: Sampling { samples, seed, corner, temp, jobs, kit } } => {
            let name = name.unwrap_or_else(|| format!("mc_{corner}_{temp}"));
            let options = codrift::mc::McOptions { project, kit, corner, temp, cells, samples, seed, points, jobs, name, command_line };
            let summary = codrift::mc::mc(&options)?;
            println!("{}", summary.table);
            eprintln!("{}", effort("mc", &summary.tally, summary.wall_seconds, &summary.folder));
            if !summary.misses.is_empty() {
                anyhow::bail!("{} figures have no sigma or miss their nominal value:\n{}", summary.misses.len(), summary.misses.join("\n"));
            }
        }
        Command::Chain { depth, stage, unseen, name, sampling: Sampling { samples, seed, corner, temp, jobs, kit } } => {
            let name = name.unwrap_or_else(|| format!("chain_{corner}_{temp}"));
            let options = codrift::chain::ChainOptions { project, kit, corner, temp, stage, depths: depth, unseen, samples, seed, jobs, name, command_line };
            let summary = codrift::chain::chain(&options)?;
            println!("{}", summary.report);
            eprintln!("{}", effort("chain", &summary.tally, summary.wall_seconds, &summary.folder));
            if !summary.misses.is_empty() {
                anyhow::bail!("{} checks are not as signoff/pending lists them (rows chain:ID):\n{}", summary.misses.len(), summary.misses.join("\n"));
            }
        }
        Command::Sigma { run, reference, out } => {
            let listed = codrift::mc::listed_sigma_misses(&project)?;
            let rows = codrift::mc::sigma_rows(&codrift::mc::read_run(&run)?, &codrift::mc::read_run(&reference)?, &listed)?;
            let (text, unlisted) = codrift::mc::sigma_report(&rows, &run.display().to_string(), &reference.display().to_string());
            println!("{text}");
            if let Some(out) = out {
                std::fs::write(&out, &text).map_err(|e| anyhow::anyhow!("{}: {e}", out.display()))?;
            }
            if !unlisted.is_empty() {
                anyhow::bail!("sigma proof: {} figures are not as signoff/pending lists them (rows sigma:CELL/PIN/RELATED/TIMING_TYPE:TABLE):\n{}", unlisted.len(), unlisted.join("\n"));
            }
        }
        Command::Corners { cells, tables, corner, vdd, temp, simulator: Simulator { netlist, reltol, method }, jobs, kit, name } => {
            let tables = tables.iter().map(|t| codrift::corners::Tables::parse(t)).collect::<anyhow::Result<Vec<_>>>()?;
            let options = codrift::corners::CornersOptions { project, kit, corner, vdd, temp, reltol, method, cells, netlist, tables, jobs, name, command_line };
            let summary = codrift::corners::corners(&options)?;
            eprintln!("{}", effort("corners", &summary.tally, summary.wall_seconds, &summary.folder));
        }
        Command::Diff { a, b, require_all, expect, fail_on, pending, name } => {
            let expect = match expect.as_deref() {
                None => codrift::diff::Expect::Nothing,
                Some("slower") => codrift::diff::Expect::Slower,
                Some("faster") => codrift::diff::Expect::Faster,
                Some(other) => anyhow::bail!("--expect {other}: not slower or faster"),
            };
            let fail_on_moved = match fail_on.as_deref() {
                None => false,
                Some("moved") => true,
                Some(other) => anyhow::bail!("--fail-on {other}: not moved"),
            };
            let listed = match pending {
                Some(prefix) => Some((prefix.clone(), codrift::mc::listed_rows(&project, &format!("{prefix}:"))?.into_iter().map(|k| format!("{prefix}:{k}")).collect())),
                None => None,
            };
            let rules = codrift::diff::Rules { require_all, expect, fail_on_moved, listed };
            let summary = codrift::diff::diff(&project, &project.join(a), &project.join(b), &rules, &name, &command_line)?;
            println!("{}", summary.terminal);
            eprintln!("codrift diff: into {}", summary.folder.display());
            if !summary.comparison.misses.is_empty() {
                anyhow::bail!("{} misses:\n{}", summary.comparison.misses.len(), summary.comparison.misses.join("\n"));
            }
        }
        Command::Derate { run, samples, mc } => {
            let mc = mc.map(|m| project.join(m));
            let summary = codrift::timing::derate(&project, &project.join(run), &project.join(samples), &["sg13g2_lgcp_1", "sg13g2_buf_2"], &["sg13g2_dfrbp_2"], mc.as_deref())?;
            println!("{}", summary.text);
            let misses: Vec<String> = summary.compared.iter().filter(|c| !c.holds()).map(|c| format!("{}: codrift {:.9} ns, OpenSTA {:.9} ns, limit {} ps", c.figure, c.codrift, c.opensta, c.limit_ps)).collect();
            if !misses.is_empty() {
                anyhow::bail!("the CRPR proof misses:\n{}", misses.join("\n"));
            }
        }
        Command::Borrow { run, samples } => {
            let cases = codrift::path::borrow(&project, &project.join(run), &project.join(samples))?;
            println!("{}", codrift::path::report(&cases));
            let misses: Vec<String> = cases.iter().filter(|c| !c.holds()).map(|c| format!("{}: OpenSTA {:.6} ns at the capturing D against ngspice {:.6} ns, {:+.2} percent", c.design, c.sta.capture_d, c.capture_d, c.error() * 100.0)).collect();
            if !misses.is_empty() {
                anyhow::bail!("the borrowing proof misses its 10 percent:\n{}", misses.join("\n"));
            }
        }
        Command::KitOthers { run, out } => codrift::dropin::kit_others(&project, &run, &out)?,
        Command::Check { run, jobs, fail_fast } => {
            let options = codrift::check::CheckOptions { project, run, jobs, fail_fast };
            if !codrift::check::check(&options)? {
                anyhow::bail!("constraint tables miss direct runs; see {}", options.run.join("check.md").display());
            }
        }
    }
    Ok(())
}
