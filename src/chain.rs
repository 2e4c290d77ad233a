// codrift chain: a clock chain under Monte Carlo

use crate::aocv;
use crate::cell::{parse_levels, CellDescription, DelayArc};
use crate::deck::{number, STEP};
use crate::liberty::ShippedCell;
use crate::mc::{self, sample_seed, Read, Section};
use crate::measure::{capacitance, delay, Bench, Conditions, Session, NS, PF};
use crate::pool::{Job, Tally};
use crate::stats::{sigma_holds, Summary};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;
use std::sync::Arc;
use std::time::Instant;

/// The clock gate every chain ends in.
pub const CLOCK_GATE: &str = "sg13g2_lgcp_1";
/// The proofs judge runs of at least this many samples; fewer give a score.
pub const PROOF_SAMPLES: usize = 100;
/// Settings whose slews differ by less than half this (ns) share an isolated copy.
pub const SLEW_RESOLUTION: f64 = 1e-4;
pub const EDGES: [&str; 2] = ["rise", "fall"];

#[derive(Clone, Debug)]
pub struct ChainOptions {
    pub project: PathBuf,
    pub kit: String,
    pub corner: String,
    pub temp: f64,
    pub stage: String,
    pub depths: Vec<usize>,
    /// a depth simulated against the table written from `depths`
    pub unseen: Option<usize>,
    pub samples: usize,
    pub seed: u64,
    pub jobs: usize,
    pub name: String,
    pub command_line: String,
}

/// A cell as a chain uses it: its bench, the arc through it, and its other inputs' levels.
pub struct Part<'a> {
    pub bench: Bench<'a>,
    pub arc_index: usize,
    pub held: BTreeMap<String, u8>,
}

impl<'a> Part<'a> {
    /// The stage's or the gate's arc: one positive-unate combinational arc, or the
    /// gate's CLK to GCLK, in its first described state.
    pub fn new(bench: Bench<'a>, related: Option<&str>) -> Result<Part<'a>> {
        let cell = bench.cell;
        let found: Vec<usize> = cell
            .delays
            .iter()
            .enumerate()
            .filter(|(_, arc)| arc.timing_type == "combinational" && arc.timing_sense == "positive_unate" && related.is_none_or(|r| arc.related_pin == r))
            .map(|(i, _)| i)
            .collect();
        let [arc_index] = found[..] else {
            bail!("{}: a chain element needs exactly one positive-unate combinational arc, and the description has {}", cell.cell, found.len());
        };
        let arc = &cell.delays[arc_index];
        let state = arc.states.first().ok_or_else(|| anyhow!("{}: arc {} from {} has no state", cell.cell, arc.pin, arc.related_pin))?;
        let mut held = parse_levels(&state.init)?;
        held.remove(&arc.related_pin);
        Ok(Part { bench, arc_index, held })
    }

    pub fn arc(&self) -> &DelayArc {
        &self.bench.cell.delays[self.arc_index]
    }

    /// An instance line: the arc's input and output on the given nets, other inputs
    /// on the held nets, other outputs on nets of their own.
    pub fn instance(&self, name: &str, input: &str, output: &str) -> Result<(String, Vec<String>)> {
        let bench = &self.bench;
        let arc = self.arc();
        let mut nets = Vec::new();
        let mut loose = Vec::new();
        for port in &bench.ports {
            let net = if *port == bench.supply || *port == bench.ground {
                port.clone()
            } else if *port == arc.related_pin {
                input.to_string()
            } else if *port == arc.pin {
                output.to_string()
            } else if let Some(level) = self.held.get(port) {
                format!("held_{level}")
            } else if bench.cell.outputs().any(|p| p.name == *port) {
                let net = format!("{name}_{port}");
                loose.push(net.clone());
                net
            } else {
                bail!("{}: input {port} has no level in state `{}`", bench.cell.cell, arc.states[0].name);
            };
            nets.push(net);
        }
        Ok((format!("{name} {} {}", nets.join(" "), bench.cell.cell), loose))
    }
}

/// What drives an element's output besides its own wiring.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Next {
    /// the input of another stage
    Stage,
    /// the clock gate's CLK
    Gate,
    /// a capacitor (pF)
    Load(f64),
}

/// The setting of one isolated copy: the stage or the gate, its input slews and what it drives.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Setting {
    pub gate: bool,
    /// ns
    pub slew_rise: f64,
    pub slew_fall: f64,
    pub next: Next,
}

impl Setting {
    fn same(&self, other: &Setting) -> bool {
        self.gate == other.gate
            && self.next == other.next
            && (self.slew_rise - other.slew_rise).abs() < SLEW_RESOLUTION / 2.0
            && (self.slew_fall - other.slew_fall).abs() < SLEW_RESOLUTION / 2.0
    }

    pub fn describe(&self, stage: &str) -> String {
        let cell = if self.gate { CLOCK_GATE } else { stage };
        let next = match self.next {
            Next::Stage => format!("drives {stage}"),
            Next::Gate => format!("drives {CLOCK_GATE} CLK"),
            Next::Load(load) => format!("drives {:.1} fF", load * 1e3),
        };
        format!("{cell}, input slews {:.1} and {:.1} ps, {next}", self.slew_rise * 1e3, self.slew_fall * 1e3)
    }
}

/// The index of `context` in `list`, added where no context is the same.
pub fn context_index(list: &mut Vec<Setting>, context: Setting) -> usize {
    match list.iter().position(|c| c.same(&context)) {
        Some(index) => index,
        None => {
            list.push(context);
            list.len() - 1
        }
    }
}

/// The netlist lines and figures of one deck.
struct Netlist {
    sources: Vec<String>,
    instances: Vec<String>,
    loads: Vec<String>,
    figures: Vec<FigureText>,
}

#[derive(Serialize)]
struct FigureText {
    title: String,
    measures: String,
}

/// The two parts and the points of every deck.
pub struct Chain<'a> {
    pub stage: Part<'a>,
    pub gate: Part<'a>,
    /// the clock source's slew (ns): the kit's second slew index of the stage
    pub slew: f64,
    /// on GCLK (pF): the kit's second load index of the gate
    pub load: f64,
}

/// Edge times of one deck (s).
struct Timing {
    rise_at: f64,
    fall_at: f64,
    stop: f64,
}

impl<'a> Chain<'a> {
    fn timing(&self, slowest_ramp: f64, elements: usize) -> Timing {
        let window = slowest_ramp + 1.0 * NS + 0.2 * NS * elements as f64;
        let rise_at = 0.2 * NS;
        Timing { rise_at, fall_at: rise_at + window, stop: rise_at + 2.0 * window }
    }

    fn ramp_source(&self, name: &str, net: &str, slew_rise: f64, slew_fall: f64, timing: &Timing) -> String {
        let bench = &self.stage.bench;
        let vdd = bench.vdd;
        let (rise, fall) = (bench.ramp(slew_rise, true), bench.ramp(slew_fall, false));
        format!(
            "{name} {net} 0 pwl(0 0 {} 0 {} {vdd} {} {vdd} {} 0)",
            number(timing.rise_at),
            number(timing.rise_at + rise),
            number(timing.fall_at),
            number(timing.fall_at + fall)
        )
    }

    /// Delay, slew and settling of one element from `input` to `output`, both edges.
    fn measures(&self, input: &str, output: &str, timing: &Timing) -> String {
        let bench = &self.stage.bench;
        let header = bench.header;
        let vdd = bench.vdd;
        let mut lines = Vec::new();
        for edge in EDGES {
            let rise = edge == "rise";
            let (at, end) = if rise { (timing.rise_at, timing.fall_at) } else { (timing.fall_at, timing.stop) };
            let vin = vdd * if rise { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall } / 100.0;
            let vout = vdd * if rise { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall } / 100.0;
            let (lower, upper) = if rise {
                (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
            } else {
                (header.slew_upper_threshold_pct_fall, header.slew_lower_threshold_pct_fall)
            };
            let (first, second) = (vdd * lower / 100.0, vdd * upper / 100.0);
            let at_text = number(at);
            lines.push(format!("meas tran delay_{edge} trig v({input}) val={vin} td={at_text} {edge}=1 targ v({output}) val={vout} td={at_text} {edge}=1"));
            lines.push(format!("meas tran slew_{edge} trig v({output}) val={first} td={at_text} {edge}=1 targ v({output}) val={second} td={at_text} {edge}=1"));
            lines.push(format!("meas tran start_{edge} find v({output}) at={at_text}"));
            lines.push(format!("meas tran end_{edge} find v({output}) at={}", number(end - 0.01 * NS)));
        }
        for name in delay::figures(&EDGES) {
            if name != "runs" && name != "complete_runs" {
                lines.push(format!("echo \"{name} = $&{name}\""));
            }
        }
        lines.join("\n")
    }

    fn render(&self, title: &str, purpose: &str, models: &str, options: &str, netlist: Netlist, timing: &Timing) -> Result<String> {
        let bench = &self.stage.bench;
        let step = bench.step.step(bench.small_load);
        let mut subckts = vec![self.stage.bench.subckt.trim_end().to_string()];
        subckts.push(self.gate.bench.subckt.trim_end().to_string());
        bench.templates.render(
            "chain.sp",
            minijinja::context! {
                title => title,
                purpose => purpose,
                models => models,
                temp => format!("{}", bench.temp),
                options => options,
                subckts => subckts.join("\n\n"),
                supply => bench.supply,
                ground => bench.ground,
                vdd => format!("{}", bench.vdd),
                sources => netlist.sources.join("\n"),
                instances => netlist.instances.join("\n"),
                loads => netlist.loads.join("\n"),
                tstep => number(step),
                retry_step => number(0.9 * step),
                tstop => number(timing.stop + 0.5 * step),
                stop_check => number(timing.stop),
                figures => netlist.figures,
            },
        )
    }

    /// The deck of a chain of `depth` stages ending in the clock gate. Section 1 is
    /// the whole chain, sections 2 to depth + 1 the stages, and the last the gate.
    pub fn chain_deck(&self, depth: usize, models: &str, options: &str, title: &str) -> Result<String> {
        if depth == 0 {
            bail!("a chain needs a depth of at least 1");
        }
        let timing = self.timing(self.stage.bench.ramp(self.slew, true).max(self.stage.bench.ramp(self.slew, false)), depth + 1);
        let node = |k: usize| if k == 0 { "clk_in".to_string() } else { format!("n{k}") };
        let mut instances = Vec::new();
        let mut loads = Vec::new();
        let small = self.stage.bench.small_load;
        for k in 1..=depth {
            let (line, loose) = self.stage.instance(&format!("xstage{k}"), &node(k - 1), &node(k))?;
            instances.push(line);
            loads.extend(loose.iter().map(|net| format!("cload_{net} {net} 0 {}", number(small * PF))));
        }
        let (line, loose) = self.gate.instance("xgate", &node(depth), "gclk")?;
        instances.push(line);
        loads.extend(loose.iter().map(|net| format!("cload_{net} {net} 0 {}", number(small * PF))));
        loads.push(format!("cload_gclk gclk 0 {}", number(self.load * PF)));
        let mut figures = vec![FigureText { title: format!("chain of {depth}, source to GCLK"), measures: self.measures("clk_in", "gclk", &timing) }];
        for k in 1..=depth {
            figures.push(FigureText { title: format!("stage {k}"), measures: self.measures(&node(k - 1), &node(k), &timing) });
        }
        figures.push(FigureText { title: "clock gate".into(), measures: self.measures(&node(depth), "gclk", &timing) });
        let sources = vec![self.ramp_source("vclk", "clk_in", self.slew, self.slew, &timing)];
        let purpose = format!("A clock chain of {depth} {} stages ending in an enabled {CLOCK_GATE}.", self.stage.bench.cell.cell);
        self.render(title, &purpose, models, options, Netlist { sources, instances, loads, figures }, &timing)
    }

    /// The deck of isolated copies: one copy for each setting, each driven by its
    /// own ramp and loaded as in the chain.
    pub fn isolated_deck(&self, contexts: &[Setting], models: &str, options: &str, title: &str) -> Result<String> {
        if contexts.is_empty() {
            bail!("no isolated copy to simulate");
        }
        let bench = &self.stage.bench;
        let slowest = contexts.iter().map(|c| bench.ramp(c.slew_rise, true).max(bench.ramp(c.slew_fall, false))).fold(0.0, f64::max);
        let timing = self.timing(slowest, 2);
        let small = bench.small_load;
        let (mut sources, mut instances, mut loads, mut figures) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
        for (c, context) in contexts.iter().enumerate() {
            let (input, output) = (format!("in{}", c + 1), format!("out{}", c + 1));
            sources.push(self.ramp_source(&format!("vctx{}", c + 1), &input, context.slew_rise, context.slew_fall, &timing));
            let part = if context.gate { &self.gate } else { &self.stage };
            let (line, loose) = part.instance(&format!("xcopy{}", c + 1), &input, &output)?;
            instances.push(line);
            loads.extend(loose.iter().map(|net| format!("cload_{net} {net} 0 {}", number(small * PF))));
            let driven = match context.next {
                Next::Stage => Some(&self.stage),
                Next::Gate => Some(&self.gate),
                Next::Load(load) => {
                    loads.push(format!("cload_{output} {output} 0 {}", number(load * PF)));
                    None
                }
            };
            if let Some(next) = driven {
                let far = format!("far{}", c + 1);
                let (line, loose) = next.instance(&format!("xnext{}", c + 1), &output, &far)?;
                instances.push(line);
                for net in loose.iter().chain([&far]) {
                    loads.push(format!("cload_{net} {net} 0 {}", number(small * PF)));
                }
            }
            figures.push(FigureText { title: format!("context {}: {}", c + 1, context.describe(&bench.cell.cell)), measures: self.measures(&input, &output, &timing) });
        }
        let purpose = format!("Isolated copies of {} and {CLOCK_GATE}, one for each input slew and load of the chains.", bench.cell.cell);
        self.render(title, &purpose, models, options, Netlist { sources, instances, loads, figures }, &timing)
    }
}

/// Delays of every section of a chain or isolated deck (ns), or why a section failed.
/// An error line of ngspice fails its own section, and one that the log cannot
/// place in a section fails them all (`mc::section_figures`).
pub fn read_sections(vdd: f64, figures: &BTreeMap<String, f64>, count: usize) -> Vec<Result<delay::DelayPoint>> {
    (0..count)
        .map(|section| {
            let own = mc::section_figures(figures, section)?;
            delay::point_at(vdd, &EDGES, &own)
        })
        .collect()
}

/// One sample of one deck: each figure's rise and fall delay (ns), or the failure.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct SampleValues {
    pub sample: usize,
    pub seed: u64,
    pub key: String,
    /// by figure: [rise, fall]
    pub values: Vec<[Option<f64>; 2]>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub failures: Vec<(usize, String)>,
}

/// Statistics of a list of figures over samples (ps), or the failures that leave a figure without one.
pub fn figure_summaries(samples: &[SampleValues], nominal: &[[f64; 2]]) -> Vec<[Result<Summary, String>; 2]> {
    (0..nominal.len())
        .map(|f| {
            [0, 1].map(|e| {
                let mut values = Vec::new();
                let mut failures = Vec::new();
                for sample in samples {
                    match sample.values.get(f).and_then(|v| v[e]) {
                        Some(value) => values.push(value * 1e3),
                        None => {
                            let why = sample.failures.iter().find(|(g, _)| *g == f).map(|(_, m)| m.clone()).unwrap_or_else(|| "no value".into());
                            failures.push(format!("sample {} (seed {}): {why}", sample.sample, sample.seed));
                        }
                    }
                }
                if !failures.is_empty() {
                    return Err(failures.join("; "));
                }
                Summary::new(&values, nominal[f][e] * 1e3).map_err(|e| format!("{e:#}"))
            })
        })
        .collect()
}

/// The root-sum-square of sigmas.
pub fn root_sum_square(sigmas: &[f64]) -> Result<f64> {
    if sigmas.is_empty() {
        bail!("a root-sum-square of no sigma");
    }
    if let Some(bad) = sigmas.iter().find(|s| !s.is_finite() || **s < 0.0) {
        bail!("sigma {bad} is not a sigma");
    }
    Ok(sigmas.iter().map(|s| s * s).sum::<f64>().sqrt())
}

/// A derate with the bounds that the 95 percent interval of sigma gives: (value, low, high).
pub type Derate = (f64, f64, f64);

/// Late and early depth derates with the 95 percent interval of sigma.
pub fn derates(summary: &Summary) -> Result<(Derate, Derate)> {
    let (late, early) = summary.factors()?;
    let mu = summary.mean;
    Ok((
        (late, (mu + 3.0 * summary.sigma_low) / mu, (mu + 3.0 * summary.sigma_high) / mu),
        (early, (mu - 3.0 * summary.sigma_high) / mu, (mu - 3.0 * summary.sigma_low) / mu),
    ))
}

/// The sigma that a late derate puts on a mean delay: (derate - 1) mu / 3.
pub fn sigma_of_derate(derate: f64, mean: f64) -> Result<f64> {
    if derate.is_nan() || derate < 1.0 || mean.is_nan() || mean <= 0.0 {
        bail!("late derate {derate} on mean {mean} ps gives no sigma");
    }
    Ok((derate - 1.0) * mean / 3.0)
}

/// One depth and edge of the study (ps).
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct EdgeResult {
    pub depth: usize,
    pub edge: String,
    pub chain: Summary,
    /// in-chain statistics of each element: the stages, then the gate
    pub elements: Vec<Summary>,
    /// the isolated copy of each element
    pub contexts: Vec<usize>,
    pub rss_chain: f64,
    pub rss_isolated: f64,
    pub late: Derate,
    pub early: Derate,
}

/// One check of the study.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CheckRow {
    /// depth1_rise, unseen6_fall and so on
    pub id: String,
    pub what: String,
    pub sigma: f64,
    pub against: f64,
    pub holds: bool,
    /// fewer samples than the proof takes: a score, not a verdict
    pub score: bool,
    pub listed: bool,
}

/// Hold a sigma against another: within 30 percent of it or 0.5 ps.
pub fn check_row(id: &str, what: &str, sigma: f64, against: f64, samples: usize, listed: &[String]) -> Result<CheckRow> {
    let holds = sigma_holds(sigma, against, mc::SIGMA_SHARE, mc::SIGMA_FLOOR_PS)?;
    Ok(CheckRow { id: id.to_string(), what: what.to_string(), sigma, against, holds, score: samples < PROOF_SAMPLES, listed: listed.iter().any(|l| l == id) })
}

impl CheckRow {
    pub fn verdict(&self) -> &'static str {
        match (self.score, self.holds, self.listed) {
            (true, true, _) => "within the bound (a score: fewer samples than the proof's 100)",
            (true, false, _) => "outside the bound (a score: fewer samples than the proof's 100)",
            (false, true, false) => "pass",
            (false, true, true) => "pass, but listed in signoff/pending: remove the row",
            (false, false, true) => "miss, listed in signoff/pending",
            (false, false, false) => "miss",
        }
    }

    /// A verdict that CI must see: a miss not listed, or a pass still listed.
    pub fn unlisted(&self) -> bool {
        !self.score && self.holds == self.listed
    }
}

/// The sigma of the unseen depth that the written table gives: the late derate
/// interpolated at that depth, applied to its simulated mean.
pub fn unseen_sigma(tables: &[aocv::Table], edge: &str, depth: usize, mean: f64) -> Result<f64> {
    let table = tables.iter().find(|t| t.edge == edge && t.derate == "late").ok_or_else(|| anyhow!("the AOCV file has no late {edge} table"))?;
    sigma_of_derate(aocv::interpolate(table, depth as f64)?, mean)
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ChainRun {
    pub stage: String,
    pub corner: String,
    pub temp: f64,
    pub base_seed: u64,
    pub depths: Vec<usize>,
    pub unseen: Option<usize>,
    pub slew: f64,
    pub load: f64,
    pub contexts: Vec<Setting>,
    pub results: Vec<EdgeResult>,
    pub isolated: Vec<[Summary; 2]>,
    pub checks: Vec<CheckRow>,
    pub chain_samples: BTreeMap<usize, Vec<SampleValues>>,
    pub isolated_samples: Vec<SampleValues>,
}

pub struct ChainSummary {
    pub tally: Tally,
    pub wall_seconds: f64,
    pub folder: PathBuf,
    pub report: String,
    pub misses: Vec<String>,
}

fn one_sample(done: Result<crate::pool::Done>, vdd: f64, count: usize, sample: usize, seed: u64, label: &str) -> Result<SampleValues> {
    let done = done.with_context(|| format!("{label} sample {sample} (seed {seed})"))?;
    let mut values = Vec::new();
    let mut failures = Vec::new();
    for (f, point) in read_sections(vdd, &done.figures, count).into_iter().enumerate() {
        match point {
            Ok(point) => values.push([point.cell_rise, point.cell_fall]),
            Err(error) => {
                values.push([None, None]);
                failures.push((f, format!("{error:#}")));
            }
        }
    }
    Ok(SampleValues { sample, seed, key: done.key, values, failures })
}

pub fn chain(options: &ChainOptions) -> Result<ChainSummary> {
    let started = Instant::now();
    if options.samples < 2 {
        bail!("--samples {}: a sigma needs at least 2 samples", options.samples);
    }
    if options.depths.is_empty() {
        bail!("--depth: no depth given");
    }
    if let Some(zero) = options.depths.iter().chain(options.unseen.iter()).find(|d| **d == 0) {
        bail!("--depth {zero}: a chain needs at least one stage");
    }
    crate::limits::within("--samples", options.samples as u64, crate::limits::SAMPLES)?;
    crate::limits::within("--seed", options.seed, crate::limits::SEED)?;
    if options.seed + 1 > crate::limits::SEED.1 {
        bail!("--seed {} is past the limit of {}, because the depth-1 check samples the next base seed", options.seed, crate::limits::SEED.1 - 1);
    }
    crate::limits::within("the count of --depth", options.depths.len() as u64, crate::limits::DEPTHS)?;
    for depth in options.depths.iter().chain(options.unseen.iter()) {
        crate::limits::within("a depth", *depth as u64, crate::limits::DEPTH)?;
    }
    let mut sorted = options.depths.clone();
    sorted.sort();
    sorted.dedup();
    if sorted != options.depths {
        bail!("--depth {:?}: depths must rise and differ", options.depths);
    }
    if let Some(unseen) = options.unseen {
        if options.depths.contains(&unseen) {
            bail!("--unseen {unseen}: the table already holds that depth");
        }
        if unseen < options.depths[0] || unseen > *options.depths.last().unwrap() {
            bail!("--unseen {unseen}: outside the table's depths, where the derate is not interpolated");
        }
    }
    let names = vec![options.stage.clone(), CLOCK_GATE.to_string()];
    let place = mc::StudyPlace { project: &options.project, kit: &options.kit, corner: &options.corner, temp: options.temp, cells: &names, name: &options.name, subfolder: "chain", jobs: options.jobs, command_line: &options.command_line };
    let opened = mc::open_study(&place).with_context(|| format!("stage cell {} and clock gate {CLOCK_GATE}", options.stage))?;
    let mc::Study { kit, cells, header, shipped, templates, mismatch_line, mismatch_models, run_folder, mut manifest, pool } = opened;
    let (folder, building) = (run_folder.folder.clone(), run_folder.building.clone());
    std::fs::create_dir_all(building.join("aocv"))?;
    let mut all_depths = options.depths.clone();
    all_depths.extend(options.unseen);
    all_depths.sort();
    pool.progress.line(&format!(
        "codrift chain: {} samples of base seed {} for chains of {} {} stages at {} and {} °C into {}, {} ngspice processes at once",
        options.samples,
        options.seed,
        all_depths.iter().map(|d| d.to_string()).collect::<Vec<_>>().join(", "),
        options.stage,
        options.corner,
        options.temp,
        building.display(),
        pool.workers
    ));

    let session = Session::new(&pool, 0);
    let conditions = Conditions { temp: options.temp, reltol: 1e-3, method: "trap", step: STEP };
    let bench_of = |i: usize| Bench::new(&templates, &cells[i], &kit, &kit.netlist, &shipped[i], &header, &conditions);
    let chain = Chain {
        stage: Part::new(bench_of(0)?, None)?,
        gate: Part::new(bench_of(1)?, Some("CLK"))?,
        slew: second_index(&shipped[0], &cells[0], 0)?,
        load: second_index(&shipped[1], &cells[1], 1)?,
    };
    let listed = mc::listed_rows(&options.project, "chain:")?;
    let outcome = study(&session, &chain, options, &all_depths, &listed, &mismatch_line, &mismatch_models, &cells);
    pool.progress.finish();
    if crate::interrupt::received().is_some() {
        bail!("the unfinished run is left in {}", building.display());
    }
    let run = outcome.map_err(|error| {
        let list = session.failures.lock().unwrap().clone();
        anyhow!("{error:#}\n{}\nthe unfinished run is left in {}", list.join("\n"), building.display())
    })?;

    // table file and plot from the listed depths
    let object = format!("{}/{}", header.library_name, options.stage);
    let mut tables = Vec::new();
    for edge in EDGES {
        for derate in ["late", "early"] {
            let mut values = Vec::new();
            for depth in &options.depths {
                let result = run.results.iter().find(|r| r.depth == *depth && r.edge == edge).ok_or_else(|| anyhow!("no result at depth {depth}, {edge}"))?;
                values.push(if derate == "late" { result.late.0 } else { result.early.0 });
            }
            tables.push(aocv::Table { object: object.clone(), edge: edge.into(), derate: derate.into(), depths: options.depths.clone(), values });
        }
    }
    let table_path = building.join("aocv").join(format!("{}.aocv", options.stage));
    std::fs::write(&table_path, aocv::write(&tables)?)?;
    let series: Vec<aocv::Series> = tables
        .iter()
        .map(|t| aocv::Series { label: format!("{}, {} edge", t.derate, t.edge), points: t.depths.iter().zip(&t.values).map(|(d, v)| (*d as f64, *v)).collect() })
        .collect();
    let note = format!("written by codrift chain, run {}, {} samples of base seed {}", options.name, options.samples, options.seed);
    let svg = aocv::plot(&format!("Depth derates of {} chains into {CLOCK_GATE}", options.stage), &series, &aocv::PUBLISHED_LATE, &note)?;
    std::fs::write(building.join("aocv").join(format!("{}.svg", options.stage)), svg)?;

    // unseen depth against the table as written
    let mut run = run;
    if let Some(unseen) = options.unseen {
        let written = aocv::read(&std::fs::read_to_string(&table_path)?).context("reading back the written AOCV file")?;
        for edge in EDGES {
            let result = run.results.iter().find(|r| r.depth == unseen && r.edge == edge).ok_or_else(|| anyhow!("no result at depth {unseen}"))?;
            let against = unseen_sigma(&written, edge, unseen, result.chain.mean)?;
            let what = format!("depth {unseen} {edge}: simulated sigma against the sigma the table's interpolated late derate gives");
            run.checks.push(check_row(&format!("unseen{unseen}_{edge}"), &what, result.chain.sigma, against, options.samples, &listed)?);
        }
    }
    let report = report(&run, options);
    let misses: Vec<String> = run.checks.iter().filter(|r| r.unlisted()).map(|r| format!("chain:{}: {}, sigma {:.3} ps against {:.3} ps", r.id, r.verdict(), r.sigma, r.against)).collect();
    let tally = pool.tally.lock().unwrap().clone();
    let wall_seconds = started.elapsed().as_secs_f64();
    let mut report = report;
    report.push_str(&mc::effort_table(&tally, options.jobs, wall_seconds));
    std::fs::write(building.join("chain.md"), &report)?;
    std::fs::write(building.join("chain").join(format!("{}.json", options.stage)), serde_json::to_string_pretty(&run)?)?;
    manifest.seal(&building)?;
    crate::manifest::move_into_place(&building, &folder)?;
    Ok(ChainSummary { tally, wall_seconds, folder, report, misses })
}

/// The kit's second index of the stage's slew axis (0) or the gate's load axis (1).
fn second_index(shipped: &ShippedCell, cell: &CellDescription, axis: usize) -> Result<f64> {
    let arc = if axis == 0 {
        cell.delays.iter().find(|a| a.timing_sense == "positive_unate")
    } else {
        cell.delays.iter().find(|a| a.related_pin == "CLK" && a.timing_sense == "positive_unate")
    }
    .ok_or_else(|| anyhow!("{}: no positive-unate arc", cell.cell))?;
    let (index_1, index_2) = crate::run::shipped_grid(shipped, &arc.pin, &arc.related_pin, &arc.timing_type, arc.when.as_ref(), "cell_rise")?;
    let list = if axis == 0 { index_1 } else { index_2 };
    list.get(1).copied().ok_or_else(|| anyhow!("{}: the kit's grid has no second index", cell.cell))
}

/// Nominal chains, contexts, every sample deck and the statistics.
#[allow(clippy::too_many_arguments)]
fn study(session: &Session, chain: &Chain, options: &ChainOptions, depths: &[usize], listed: &[String], mismatch_line: &str, mismatch_models: &Arc<BTreeMap<String, String>>, cells: &[CellDescription]) -> Result<ChainRun> {
    let stage = &options.stage;
    let bench = &chain.stage.bench;
    let vdd = bench.vdd;

    // nominal chains
    let mut jobs = Vec::new();
    for depth in depths {
        let deck = chain.chain_deck(*depth, &bench.models, &bench.options, &format!("codrift chain {stage} depth {depth} nominal"))?;
        jobs.push(Job::new(&format!("{stage} chain of {depth}, nominal"), deck, vec![]));
    }
    let done = session.pool.run(&format!("{stage} chain nominal"), jobs);
    let mut nominal: BTreeMap<usize, Vec<delay::DelayPoint>> = BTreeMap::new();
    for (depth, result) in depths.iter().zip(done) {
        let done = result.with_context(|| format!("{stage} chain of {depth}, nominal"))?;
        let points = read_sections(vdd, &done.figures, depth + 2).into_iter().collect::<Result<Vec<_>>>().with_context(|| format!("{stage} chain of {depth}, nominal"))?;
        nominal.insert(*depth, points);
    }

    // contexts of every element
    let mut contexts = Vec::new();
    let mut element_contexts: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for depth in depths {
        let points = &nominal[depth];
        let mut list = Vec::new();
        for e in 1..=depth + 1 {
            let (slew_rise, slew_fall) = if e == 1 {
                (chain.slew, chain.slew)
            } else {
                let before = &points[e - 1];
                (before.rise_transition.ok_or_else(|| anyhow!("no rise slew"))?, before.fall_transition.ok_or_else(|| anyhow!("no fall slew"))?)
            };
            let next = if e == depth + 1 {
                Next::Load(chain.load)
            } else if e == *depth {
                Next::Gate
            } else {
                Next::Stage
            };
            list.push(context_index(&mut contexts, Setting { gate: e == depth + 1, slew_rise, slew_fall, next }));
        }
        element_contexts.insert(*depth, list);
    }

    // nominal isolated copies
    let deck = chain.isolated_deck(&contexts, &bench.models, &bench.options, &format!("codrift chain {stage} isolated nominal"))?;
    let done = session.pool.run(&format!("{stage} isolated nominal"), vec![Job::new(&format!("{stage} isolated, nominal"), deck, vec![])]);
    let done = done.into_iter().next().unwrap().context("isolated copies, nominal")?;
    let isolated_nominal = read_sections(vdd, &done.figures, contexts.len()).into_iter().collect::<Result<Vec<_>>>().context("isolated copies, nominal")?;

    // sample decks
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for sample in 1..=options.samples {
        crate::interrupt::while_planning()?;
        let seed = sample_seed(options.seed, sample);
        let sampled = mc::sampled(bench, mismatch_line, seed);
        for depth in depths {
            let deck = chain.chain_deck(*depth, &sampled.models, &sampled.options, &format!("codrift chain {stage} depth {depth} sample {sample} seed {seed}"))?;
            let mut job = Job::new(&format!("{stage} chain of {depth} sample {sample} (seed {seed})"), deck, vec![]);
            job.models = Some(mismatch_models.clone());
            jobs.push(job);
            owners.push(Some(*depth));
        }
        let deck = chain.isolated_deck(&contexts, &sampled.models, &sampled.options, &format!("codrift chain {stage} isolated sample {sample} seed {seed}"))?;
        let mut job = Job::new(&format!("{stage} isolated sample {sample} (seed {seed})"), deck, vec![]);
        job.models = Some(mismatch_models.clone());
        jobs.push(job);
        owners.push(None);
    }
    let done = session.pool.run(&format!("{stage} chain samples"), jobs);
    let mut chain_samples: BTreeMap<usize, Vec<SampleValues>> = BTreeMap::new();
    let mut isolated_samples = Vec::new();
    for (i, (owner, result)) in owners.into_iter().zip(done).enumerate() {
        let sample = i / (depths.len() + 1) + 1;
        let seed = sample_seed(options.seed, sample);
        match owner {
            Some(depth) => chain_samples.entry(depth).or_default().push(one_sample(result, vdd, depth + 2, sample, seed, &format!("{stage} chain of {depth}"))?),
            None => isolated_samples.push(one_sample(result, vdd, contexts.len(), sample, seed, &format!("{stage} isolated"))?),
        }
    }

    // statistics
    let both = |p: &delay::DelayPoint| -> Result<[f64; 2]> { Ok([p.cell_rise.ok_or_else(|| anyhow!("no cell_rise"))?, p.cell_fall.ok_or_else(|| anyhow!("no cell_fall"))?]) };
    let isolated_nominal: Vec<[f64; 2]> = isolated_nominal.iter().map(both).collect::<Result<_>>()?;
    let isolated_stats = figure_summaries(&isolated_samples, &isolated_nominal);
    let mut failures = Vec::new();
    let mut isolated = Vec::new();
    for (c, pair) in isolated_stats.iter().enumerate() {
        match pair {
            [Ok(rise), Ok(fall)] => isolated.push([rise.clone(), fall.clone()]),
            [rise, fall] => {
                for why in [rise, fall].iter().filter_map(|r| r.as_ref().err()) {
                    failures.push(format!("isolated copy {}: {why}", c + 1));
                }
            }
        }
    }
    let mut results = Vec::new();
    for depth in depths {
        let nominal_values: Vec<[f64; 2]> = nominal[depth].iter().map(both).collect::<Result<_>>()?;
        let stats = figure_summaries(&chain_samples[depth], &nominal_values);
        for (e, edge) in EDGES.iter().enumerate() {
            let mut list = Vec::new();
            for (f, pair) in stats.iter().enumerate() {
                match &pair[e] {
                    Ok(summary) => list.push(summary.clone()),
                    Err(why) => failures.push(format!("chain of {depth}, {edge}, figure {}: {why}", f + 1)),
                }
            }
            if list.len() != stats.len() || isolated.len() != contexts.len() {
                continue;
            }
            let chain_summary = list.remove(0);
            let rss_chain = root_sum_square(&list.iter().map(|s| s.sigma).collect::<Vec<_>>())?;
            let own = &element_contexts[depth];
            let rss_isolated = root_sum_square(&own.iter().map(|c| isolated[*c][e].sigma).collect::<Vec<_>>())?;
            let (late, early) = derates(&chain_summary)?;
            results.push(EdgeResult { depth: *depth, edge: edge.to_string(), chain: chain_summary, elements: list, contexts: own.clone(), rss_chain, rss_isolated, late, early });
        }
    }
    if !failures.is_empty() {
        bail!("{} figures have no sigma:\n{}", failures.len(), failures.join("\n"));
    }

    // depth 1 against codrift mc's own sample decks of the same two arcs
    let mut checks = Vec::new();
    if depths.contains(&1) {
        let rows = mc_route(session, chain, options, &nominal[&1], mismatch_line, mismatch_models, cells)?;
        for (e, edge) in EDGES.iter().enumerate() {
            let result = results.iter().find(|r| r.depth == 1 && r.edge == *edge).unwrap();
            let rss = root_sum_square(&[rows[0][e].sigma, rows[1][e].sigma])?;
            let what = format!("depth 1 {edge}: chain sigma against the root-sum-square of codrift mc sigmas on base seed {} of the stage ({:.3} ps) and the gate ({:.3} ps)", options.seed + 1, rows[0][e].sigma, rows[1][e].sigma);
            checks.push(check_row(&format!("depth1_{edge}"), &what, result.chain.sigma, rss, options.samples, listed)?);
        }
    }

    Ok(ChainRun {
        stage: stage.clone(),
        corner: options.corner.clone(),
        temp: options.temp,
        base_seed: options.seed,
        depths: options.depths.clone(),
        unseen: options.unseen,
        slew: chain.slew,
        load: chain.load,
        contexts,
        results,
        isolated,
        checks,
        chain_samples,
        isolated_samples,
    })
}

/// Sigmas of the stage's and the gate's arcs from codrift mc's sample decks on the
/// next base seed, at the depth-1 chain's slews and loads: the stage at the
/// source's slew into the gate's measured CLK capacitance, the gate at the stage's
/// nominal output slews into the GCLK load. Returns [stage, gate] of [rise, fall] (ps).
fn mc_route(session: &Session, chain: &Chain, options: &ChainOptions, nominal: &[delay::DelayPoint], mismatch_line: &str, mismatch_models: &Arc<BTreeMap<String, String>>, cells: &[CellDescription]) -> Result<[[Summary; 2]; 2]> {
    let stage = &options.stage;
    let (stage_part, gate_part) = (&chain.stage, &chain.gate);
    let vdd = stage_part.bench.vdd;

    // the gate's CLK capacitance
    let pin = cells[1].pin("CLK").ok_or_else(|| anyhow!("{CLOCK_GATE} has no pin CLK"))?;
    let job = capacitance::job(&gate_part.bench, pin, &format!("{CLOCK_GATE} CLK capacitance"))?;
    let done = session.pool.run(&format!("{stage} chain mc nominal"), vec![job]).into_iter().next().unwrap().context("the gate's CLK capacitance")?;
    let clk_load = capacitance::capacitance(vdd, &done.figures)?.mean();

    // the two plans and their nominal figures
    let stage_rise = nominal[1].rise_transition.ok_or_else(|| anyhow!("no rise slew"))?;
    let stage_fall = nominal[1].fall_transition.ok_or_else(|| anyhow!("no fall slew"))?;
    // one section for each distinct point; mc::summarise is not used here, so the plans hold no figures
    let plan_of = |part: &Part, points: &[(f64, f64, &'static str)]| -> mc::Plan {
        let mut sections: Vec<Section> = Vec::new();
        let mut reads = Vec::new();
        for (slew, load, table) in points {
            let section = Section::Delay { arc: part.arc_index, state: 0, slew: *slew, load: *load };
            let index = sections.iter().position(|s| *s == section).unwrap_or_else(|| {
                sections.push(section);
                sections.len() - 1
            });
            reads.push(Read::Table { section: index, table });
        }
        mc::Plan { figures: Vec::new(), reads, sections }
    };
    let plans = [
        (stage_part, plan_of(stage_part, &[(chain.slew, clk_load, "cell_rise"), (chain.slew, clk_load, "cell_fall")])),
        (gate_part, plan_of(gate_part, &[(stage_rise, chain.load, "cell_rise"), (stage_fall, chain.load, "cell_fall")])),
    ];
    let mut nominal_jobs = Vec::new();
    for (part, plan) in &plans {
        for section in &plan.sections {
            let Section::Delay { slew, load, .. } = section else { unreachable!() };
            let arc = part.arc();
            nominal_jobs.push(delay::job(&part.bench, arc, &arc.states[0], *slew, *load, &format!("{} at ({slew}, {load}), nominal", part.bench.cell.cell))?);
        }
    }
    let done = session.pool.run(&format!("{stage} chain mc nominal"), nominal_jobs);
    let mut nominal_points = Vec::new();
    for result in done {
        let done = result.context("a nominal delay of the mc route")?;
        nominal_points.push(delay::point_at(vdd, &EDGES, &done.figures)?);
    }

    // one sample deck of each arc per sample, on the next base seed so that
    // these decks share no mismatch draw with the chain's
    let base = options.seed + 1;
    let mut jobs = Vec::new();
    for sample in 1..=options.samples {
        crate::interrupt::while_planning()?;
        for (part, plan) in &plans {
            jobs.push(mc::sample_job(&part.bench, plan, mismatch_line, mismatch_models, sample, sample_seed(base, sample))?);
        }
    }
    let done = session.pool.run(&format!("{stage} chain mc samples"), jobs);
    let mut values: [[Vec<f64>; 2]; 2] = Default::default();
    for (i, result) in done.into_iter().enumerate() {
        let (sample, p) = (i / 2 + 1, i % 2);
        let seed = sample_seed(base, sample);
        let (part, plan) = &plans[p];
        let done = result.with_context(|| format!("{} mc sample {sample} (seed {seed})", part.bench.cell.cell))?;
        for (e, value) in mc::read_sample(&part.bench, plan, &done.figures)?.into_iter().enumerate() {
            let value = value.with_context(|| format!("{} mc sample {sample} (seed {seed})", part.bench.cell.cell))?;
            values[p][e].push(value * 1e3);
        }
    }
    let nominal_of = |p: usize, e: usize| -> Result<f64> {
        let Read::Table { section, .. } = plans[p].1.reads[e] else { bail!("the mc route reads delay tables only") };
        let point = &nominal_points[plans[..p].iter().map(|(_, plan)| plan.sections.len()).sum::<usize>() + section];
        let value = if e == 0 { point.cell_rise } else { point.cell_fall };
        value.map(|v| v * 1e3).ok_or_else(|| anyhow!("no nominal delay"))
    };
    Ok([
        [Summary::new(&values[0][0], nominal_of(0, 0)?)?, Summary::new(&values[0][1], nominal_of(0, 1)?)?],
        [Summary::new(&values[1][0], nominal_of(1, 0)?)?, Summary::new(&values[1][1], nominal_of(1, 1)?)?],
    ])
}

/// chain.md: the study's tables.
pub fn report(run: &ChainRun, options: &ChainOptions) -> String {
    let mut text = format!(
        "# codrift chain {}\n\nCommand: `{}`\n\n{} samples of base seed {}, {} at {} °C. Each chain of {} stages is driven by an ideal clock at {:.1} ps and ends in an enabled {CLOCK_GATE} whose GCLK drives {:.1} fF. Sigmas and root-sum-squares are in ps. The late and early derates are (mu + 3 sigma) / mu and (mu - 3 sigma) / mu, with the 95 percent interval of sigma in brackets.\n\n",
        options.name,
        options.command_line,
        options.samples,
        run.base_seed,
        run.corner,
        run.temp,
        run.stage,
        run.slew * 1e3,
        run.load * 1e3
    );
    let _ = writeln!(text, "## Chain\n");
    let _ = writeln!(text, "| depth | edge | nominal | mean | sigma | 95% interval of sigma | RSS in chain | sigma / RSS in chain | RSS isolated | sigma / RSS isolated | late | early | published late, for comparison |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for r in &run.results {
        let s = &r.chain;
        let published = if r.edge == "rise" { aocv::published_late(r.depth).map(|v| format!("{v:.3}")).unwrap_or_default() } else { String::new() };
        let unseen = if Some(r.depth) == run.unseen { " (unseen)" } else { "" };
        let _ = writeln!(
            text,
            "| {}{unseen} | {} | {:.2} | {:.2} | {:.3} | {:.3} to {:.3} | {:.3} | {:.3} ({:.3} to {:.3}) | {:.3} | {:.3} ({:.3} to {:.3}) | {:.4} ({:.4} to {:.4}) | {:.4} ({:.4} to {:.4}) | {published} |",
            r.depth,
            r.edge,
            s.nominal,
            s.mean,
            s.sigma,
            s.sigma_low,
            s.sigma_high,
            r.rss_chain,
            s.sigma / r.rss_chain,
            s.sigma_low / r.rss_chain,
            s.sigma_high / r.rss_chain,
            r.rss_isolated,
            s.sigma / r.rss_isolated,
            s.sigma_low / r.rss_isolated,
            s.sigma_high / r.rss_isolated,
            r.late.0,
            r.late.1,
            r.late.2,
            r.early.0,
            r.early.1,
            r.early.2,
        );
    }
    let _ = writeln!(text, "\nThe published row is the late derate of a rising clock buffer from the encyclopedia article On-Chip Variation (section on AOCV), printed for comparison only.\n");

    let _ = writeln!(text, "## Elements in the chain\n");
    let _ = writeln!(text, "| depth | edge | element | mean | sigma in chain | isolated copy | its sigma |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for r in &run.results {
        let e = if r.edge == "rise" { 0 } else { 1 };
        for (k, (summary, context)) in r.elements.iter().zip(&r.contexts).enumerate() {
            let element = if k + 1 == r.elements.len() { CLOCK_GATE.to_string() } else { format!("stage {}", k + 1) };
            let _ = writeln!(text, "| {} | {} | {element} | {:.2} | {:.3} | {} | {:.3} |", r.depth, r.edge, summary.mean, summary.sigma, context + 1, run.isolated[*context][e].sigma);
        }
    }

    let _ = writeln!(text, "\n## Isolated copies\n");
    let _ = writeln!(text, "| copy | cell and setting | rise mean | rise sigma | fall mean | fall sigma |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for (c, (context, pair)) in run.contexts.iter().zip(&run.isolated).enumerate() {
        let _ = writeln!(text, "| {} | {} | {:.2} | {:.3} | {:.2} | {:.3} |", c + 1, context.describe(&run.stage), pair[0].mean, pair[0].sigma, pair[1].mean, pair[1].sigma);
    }

    let _ = writeln!(text, "\n## Checks\n");
    if run.checks.is_empty() {
        let _ = writeln!(text, "No check ran: the depths hold no depth 1 and no unseen depth was given.");
    } else {
        let _ = writeln!(text, "Each sigma must lie within {:.0} percent of the other or {} ps, whichever is larger.\n", mc::SIGMA_SHARE * 100.0, mc::SIGMA_FLOOR_PS);
        let _ = writeln!(text, "| check | sigma | against | ratio | verdict |");
        let _ = writeln!(text, "|---|---|---|---|---|");
        for row in &run.checks {
            let _ = writeln!(text, "| {} | {:.3} | {:.3} | {:.3} | {} |", row.what, row.sigma, row.against, row.sigma / row.against, row.verdict());
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice::{LOG_IN_ORDER, UNPLACED_ERRORS};

    fn summary(mean: f64, sigma: f64) -> Summary {
        Summary { n: 100, nominal: mean, mean, sigma, skewness: 0.0, sigma_low: 0.9 * sigma, sigma_high: 1.1 * sigma, shift: 0.0 }
    }

    #[test]
    fn root_sum_square_of_fixed_values() {
        assert!((root_sum_square(&[3.0, 4.0]).unwrap() - 5.0).abs() < 1e-12);
        assert!((root_sum_square(&[1.5, 2.0, 6.0]).unwrap() - 6.5).abs() < 1e-12);
        assert!(root_sum_square(&[]).is_err());
        assert!(root_sum_square(&[1.0, -0.1]).is_err());
        assert!(root_sum_square(&[f64::NAN]).is_err());
    }

    #[test]
    fn derates_of_fixed_values() {
        // mu 200 ps, sigma 4 ps, interval 3.6 to 4.4 ps
        let ((late, late_low, late_high), (early, early_low, early_high)) = derates(&summary(200.0, 4.0)).unwrap();
        assert!((late - 1.06).abs() < 1e-12 && (early - 0.94).abs() < 1e-12);
        assert!((late_low - 1.054).abs() < 1e-12 && (late_high - 1.066).abs() < 1e-12);
        assert!((early_low - 0.934).abs() < 1e-12 && (early_high - 0.946).abs() < 1e-12);
        assert!(derates(&summary(0.0, 1.0)).is_err());
        assert!((sigma_of_derate(1.06, 200.0).unwrap() - 4.0).abs() < 1e-12);
        assert!(sigma_of_derate(0.99, 200.0).is_err());
        assert!(sigma_of_derate(1.06, 0.0).is_err());
    }

    #[test]
    fn identical_stages_add_as_root_n() {
        // N independent stages of sigma 2 ps: the chain's sigma is 2 sqrt(N)
        for n in [1usize, 2, 4, 10] {
            let sigmas = vec![2.0; n];
            assert!((root_sum_square(&sigmas).unwrap() - 2.0 * (n as f64).sqrt()).abs() < 1e-12);
        }
        // and samples behave so: stage k of N deviates by row k + 1 of an 8 by 8
        // Hadamard matrix, so the stages are exactly uncorrelated over the 8 samples
        let sign = |i: usize, j: usize| if (i & j).count_ones() % 2 == 0 { 1.0 } else { -1.0 };
        let stage_sigma = Summary::new(&(0..8).map(|s| 100.0 + 2.0 * sign(1, s)).collect::<Vec<_>>(), 100.0).unwrap().sigma;
        for n in [1usize, 2, 4, 7] {
            let chain: Vec<f64> = (0..8).map(|s| (1..=n).map(|k| 100.0 + 2.0 * sign(k, s)).sum()).collect();
            let chain_sigma = Summary::new(&chain, 100.0 * n as f64).unwrap().sigma;
            assert!((chain_sigma - (n as f64).sqrt() * stage_sigma).abs() < 1e-9, "{n}: {chain_sigma} against {stage_sigma}");
        }
    }

    #[test]
    fn checks_hold_at_the_bound_and_miss_past_it() {
        // 30 percent of 10 ps is 3 ps: 12.9 holds, 13.1 misses, in both orders
        assert!(check_row("a", "", 12.9, 10.0, 100, &[]).unwrap().holds);
        assert!(!check_row("a", "", 13.1, 10.0, 100, &[]).unwrap().holds);
        assert!(check_row("a", "", 10.0, 13.1, 100, &[]).unwrap().holds);
        assert!(!check_row("a", "", 6.9, 10.0, 100, &[]).unwrap().holds);
        // the 0.5 ps floor: 1.45 against 1 holds, 1.55 misses
        assert!(check_row("a", "", 1.45, 1.0, 100, &[]).unwrap().holds);
        assert!(!check_row("a", "", 1.55, 1.0, 100, &[]).unwrap().holds);
        // fewer than 100 samples give a score that CI does not judge
        let score = check_row("a", "", 20.0, 10.0, 99, &[]).unwrap();
        assert!(score.score && !score.unlisted());
        let miss = check_row("a", "", 20.0, 10.0, 100, &[]).unwrap();
        assert!(miss.unlisted() && miss.verdict() == "miss");
        let listed = check_row("a", "", 20.0, 10.0, 100, &["a".to_string()]).unwrap();
        assert!(!listed.unlisted());
        let stale = check_row("a", "", 10.0, 10.0, 100, &["a".to_string()]).unwrap();
        assert!(stale.unlisted());
        assert!(check_row("a", "", f64::NAN, 10.0, 100, &[]).is_err());
    }

    #[test]
    fn unseen_sigma_from_the_table() {
        let table = |edge: &str, derate: &str, values: &[f64]| aocv::Table { object: "lib/sg13g2_buf_2".into(), edge: edge.into(), derate: derate.into(), depths: vec![1, 2, 4, 10], values: values.to_vec() };
        let tables = [table("rise", "late", &[1.12, 1.09, 1.06, 1.03]), table("fall", "late", &[1.10, 1.08, 1.07, 1.04]), table("rise", "early", &[0.88, 0.91, 0.94, 0.97])];
        // rise at 6: 1.05, on a mean of 300 ps: 5 ps
        assert!((unseen_sigma(&tables, "rise", 6, 300.0).unwrap() - 5.0).abs() < 1e-9);
        // fall at 6: 1.06, 6 ps; the early table is never taken
        assert!((unseen_sigma(&tables, "fall", 6, 300.0).unwrap() - 6.0).abs() < 1e-9);
        assert!(unseen_sigma(&tables[2..], "rise", 6, 300.0).is_err());
        assert!(unseen_sigma(&tables, "rise", 11, 300.0).is_err());
    }

    #[test]
    fn contexts_merge_within_the_resolution() {
        let mut list = Vec::new();
        let a = Setting { gate: false, slew_rise: 0.02, slew_fall: 0.018, next: Next::Stage };
        assert_eq!(context_index(&mut list, a.clone()), 0);
        assert_eq!(context_index(&mut list, Setting { slew_rise: 0.02004, ..a.clone() }), 0);
        assert_eq!(context_index(&mut list, Setting { slew_rise: 0.02006, ..a.clone() }), 1);
        assert_eq!(context_index(&mut list, Setting { next: Next::Gate, ..a.clone() }), 2);
        assert_eq!(context_index(&mut list, Setting { gate: true, next: Next::Load(0.0234), ..a }), 3);
        assert_eq!(list.len(), 4);
    }

    #[test]
    fn sections_read_apart_and_error_lines_fail_all() {
        let mut figures = BTreeMap::new();
        for (section, errors) in [(1, false), (2, true)] {
            figures.insert(format!("s{section}_started"), 1.0);
            for (edge, from, to) in [("rise", 0.0, 1.2), ("fall", 1.2, 0.0)] {
                figures.insert(format!("s{section}_delay_{edge}"), 50e-12);
                figures.insert(format!("s{section}_slew_{edge}"), 20e-12);
                figures.insert(format!("s{section}_start_{edge}"), from);
                figures.insert(format!("s{section}_end_{edge}"), to);
            }
            if errors {
                figures.insert(format!("s{section}_log_errors"), 1.0);
            }
        }
        // in a result cached before ngspice kept its log in order, an error line
        // in section 2 may have been printed by section 1
        let read = read_sections(1.2, &figures, 3);
        for section in 0..2 {
            let error = format!("{:#}", read[section].as_ref().unwrap_err());
            assert!(error.contains("error lines (1 in the text of section 2)"), "{error}");
        }
        assert!(format!("{:#}", read[2].as_ref().unwrap_err()).contains("did not start"));

        // in a log in order it fails section 2 alone
        figures.insert(LOG_IN_ORDER.to_string(), 1.0);
        let read = read_sections(1.2, &figures, 3);
        assert!((read[0].as_ref().unwrap().cell_rise.unwrap() - 0.05).abs() < 1e-12);
        assert!(format!("{:#}", read[1].as_ref().unwrap_err()).contains("section 2 printed 1 error lines"));
        assert!(format!("{:#}", read[2].as_ref().unwrap_err()).contains("did not start"));

        // an error line outside the sections fails both
        figures.insert(UNPLACED_ERRORS.to_string(), 1.0);
        for section in read_sections(1.2, &figures, 2) {
            assert!(format!("{:#}", section.unwrap_err()).contains("outside its sections"));
        }
        figures.remove(UNPLACED_ERRORS);
        figures.remove("s2_log_errors");
        let read = read_sections(1.2, &figures, 2);
        let first = read[0].as_ref().unwrap();
        assert!((first.cell_rise.unwrap() - 0.05).abs() < 1e-12 && (first.fall_transition.unwrap() - 0.02).abs() < 1e-12);
        assert!(read[1].is_ok());

        // an output that never left its rail fails its section
        figures.insert("s1_end_rise".into(), 0.3);
        assert!(read_sections(1.2, &figures, 1)[0].is_err());
    }

    #[test]
    fn a_failed_figure_has_no_summary() {
        let samples = vec![
            SampleValues { sample: 1, seed: 1_100_001, key: String::new(), values: vec![[Some(0.1), Some(0.09)]], failures: vec![] },
            SampleValues { sample: 2, seed: 1_100_002, key: String::new(), values: vec![[Some(0.102), None]], failures: vec![(0, "no crossing".into())] },
            SampleValues { sample: 3, seed: 1_100_003, key: String::new(), values: vec![[Some(0.098), Some(0.091)]], failures: vec![] },
        ];
        let stats = figure_summaries(&samples, &[[0.1, 0.09]]);
        let rise = stats[0][0].as_ref().unwrap();
        assert!((rise.mean - 100.0).abs() < 1e-9 && (rise.sigma - 2.0).abs() < 1e-9);
        assert_eq!(stats[0][1].as_ref().unwrap_err(), "sample 2 (seed 1100002): no crossing");
    }
}
