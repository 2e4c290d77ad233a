// codrift mc: Monte Carlo sigma per arc

use crate::cell::{output_edges, CellDescription};
use crate::deck::{Templates, STEP};
use crate::kit::Kit;
use crate::liberty::ShippedCell;
use crate::manifest::Manifest;
use crate::measure::constraint::{self, reference_slew, senses, Start};
use crate::measure::{delay, pulse, Bench, Conditions, Session};
use crate::ngspice::{Environment, LOG_IN_ORDER, UNPLACED_ERRORS};
use crate::pool::{Done, Job, Pool, Tally};
use crate::results::SearchRecord;
use crate::stats::Summary;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;
use std::sync::Arc;
use std::time::{Duration, Instant};

/// A sample's constraint and pulse searches start at the nominal value plus and minus this (ns).
pub const BRACKET: f64 = 0.006;
/// The mean check: within 4 standard errors plus this (ps).
pub const MEAN_FLOOR_PS: f64 = 0.5;
/// Seeds of one base seed: base × this + sample.
pub const SEED_STRIDE: u64 = 100_000;
/// The option of a sample's second deck. A draw of mismatch can leave a node
/// without conductance at ngspice's first guess of zero volts, which prints a
/// singular matrix; with it the operating point starts at gmin stepping.
pub const SECOND_DECK_OPTION: &str = "noopiter";

/// Where each arc is sampled.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Points {
    /// delays at the second index of each axis, constraints and pulse widths at the first
    Default,
    /// the default point and the four corners of each table
    Corners,
}

impl std::str::FromStr for Points {
    type Err = anyhow::Error;
    fn from_str(text: &str) -> Result<Points> {
        match text {
            "default" => Ok(Points::Default),
            "corners" => Ok(Points::Corners),
            other => bail!("--points {other}: not default or corners"),
        }
    }
}

#[derive(Clone, Debug)]
pub struct McOptions {
    pub project: PathBuf,
    pub kit: String,
    pub corner: String,
    pub temp: f64,
    pub cells: Vec<String>,
    pub samples: usize,
    pub seed: u64,
    pub points: Points,
    pub jobs: usize,
    pub name: String,
    pub command_line: String,
}

/// The seed of sample `sample` (counted from 1) of base seed `base`.
pub fn sample_seed(base: u64, sample: usize) -> u64 {
    base * SEED_STRIDE + sample as u64
}

/// One sampled figure: a table of one arc at one point, in the state that is
/// worst for it nominally.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Figure {
    pub arc: String,
    pub table: String,
    /// delay, slew, constraint or pulse
    pub kind: String,
    pub index_1: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub index_2: Option<f64>,
    pub state: String,
    /// ns
    pub nominal: f64,
}

impl Figure {
    pub fn point(&self) -> String {
        match self.index_2 {
            Some(second) => format!("({}, {})", self.index_1, second),
            None => format!("({})", self.index_1),
        }
    }

    /// Delays and slews get factors; constraints and pulse widths get bounds in ps.
    pub fn is_delay(&self) -> bool {
        self.kind == "delay" || self.kind == "slew"
    }
}

/// What one section of a sample deck measures.
#[derive(Clone, Debug, PartialEq)]
pub enum Section {
    Delay { arc: usize, state: usize, slew: f64, load: f64 },
    Reference { arc: usize, edge: usize, slew: f64 },
    Constraint { arc: usize, edge: usize, data_slew: f64, clock_slew: f64, nominal: f64, reference: Option<usize> },
    Pulse { arc: usize, state: usize, slew: f64, nominal: f64 },
}

/// How a figure is read from its section.
#[derive(Clone, Debug, PartialEq)]
pub enum Read {
    /// a delay deck's table
    Table { section: usize, table: &'static str },
    /// a search, with the reference section it needs
    Search { section: usize, reference: Option<usize> },
    Pulse { section: usize },
}

/// The figures of one cell and the sections every sample deck holds.
#[derive(Clone, Debug)]
pub struct Plan {
    pub figures: Vec<Figure>,
    pub reads: Vec<Read>,
    pub sections: Vec<Section>,
}

/// One sample's deck and what it gave.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct SampleRecord {
    pub sample: usize,
    pub seed: u64,
    pub key: String,
    /// ns, by figure; none where the figure failed
    pub values: Vec<Option<f64>>,
    /// (figure, message)
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub failures: Vec<(usize, String)>,
    /// the first deck, where a section of it failed and the figures above are the second deck's
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub first: Option<FirstDeck>,
}

/// A sample's first deck, kept when its second deck replaced it.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct FirstDeck {
    pub key: String,
    pub failures: Vec<(usize, String)>,
}

impl SampleRecord {
    /// A record of one deck's figures.
    pub fn new(sample: usize, seed: u64, key: String, read: Vec<Result<f64>>) -> SampleRecord {
        let mut values = Vec::new();
        let mut failures = Vec::new();
        for (f, value) in read.into_iter().enumerate() {
            match value {
                Ok(value) => values.push(Some(value)),
                Err(error) => {
                    values.push(None);
                    failures.push((f, format!("{error:#}")));
                }
            }
        }
        SampleRecord { sample, seed, key, values, failures, first: None }
    }

    /// Take every figure from the second deck, keeping the first deck's key and failures.
    pub fn replace_by_second(&mut self, key: String, read: Vec<Result<f64>>) {
        let second = SampleRecord::new(self.sample, self.seed, key, read);
        let first = FirstDeck { key: std::mem::replace(&mut self.key, second.key), failures: std::mem::take(&mut self.failures) };
        self.values = second.values;
        self.failures = second.failures;
        self.first = Some(first);
    }
}

/// Statistics of one figure, in ps.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FigureStats {
    #[serde(flatten)]
    pub summary: Summary,
    /// late and early factors of a delay or slew, or mu + 3 sigma and mu - 3 sigma of a constraint (ps)
    pub late: f64,
    pub early: f64,
    pub mean_holds: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FigureResult {
    #[serde(flatten)]
    pub figure: Figure,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub stats: Option<FigureStats>,
    /// why the figure has no sigma
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub failures: Vec<String>,
}

impl FigureResult {
    pub fn passed(&self) -> bool {
        self.stats.as_ref().is_some_and(|s| s.mean_holds)
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct McCell {
    pub cell: String,
    pub corner: String,
    pub temp: f64,
    pub base_seed: u64,
    pub models: String,
    pub figures: Vec<FigureResult>,
    pub samples: Vec<SampleRecord>,
}

/// The kit's delay or constraint grid of an arc, as `codrift run` reads it.
fn kit_axes(shipped: &ShippedCell, pin: &str, related: &str, timing_type: &str, when: Option<&String>, kind: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    crate::run::shipped_grid(shipped, pin, related, timing_type, when, kind)
}

/// Points of a two-axis table: the default index and, with corners, the four corners.
fn table_points(axis_1: &[f64], axis_2: &[f64], default: usize, points: Points) -> Result<Vec<(f64, f64)>> {
    if axis_1.len() <= default || axis_2.len() <= default {
        bail!("a {}x{} grid has no index {}", axis_1.len(), axis_2.len(), default + 1);
    }
    let mut list = vec![(axis_1[default], axis_2[default])];
    if points == Points::Corners {
        for x in [axis_1[0], axis_1[axis_1.len() - 1]] {
            for y in [axis_2[0], axis_2[axis_2.len() - 1]] {
                if !list.contains(&(x, y)) {
                    list.push((x, y));
                }
            }
        }
    }
    Ok(list)
}

fn arc_name(cell: &str, pin: &str, related: &str, timing_type: &str, when: Option<&String>) -> String {
    match when {
        Some(when) => format!("{cell}/{pin}/{related}/{timing_type}/{when}"),
        None => format!("{cell}/{pin}/{related}/{timing_type}"),
    }
}

fn state_index(names: &[&str], state: &str) -> Result<usize> {
    names.iter().position(|name| *name == state).ok_or_else(|| anyhow!("state `{state}` is not described"))
}

/// A bench whose decks load `models` and set the sample's seed.
pub fn sampled<'a>(bench: &Bench<'a>, models: &str, seed: u64) -> Bench<'a> {
    Bench {
        templates: bench.templates,
        cell: bench.cell,
        subckt: bench.subckt.clone(),
        ports: bench.ports.clone(),
        models: models.to_string(),
        temp: bench.temp,
        vdd: bench.vdd,
        options: format!("{} seed={seed}", bench.options),
        step: bench.step,
        supply: bench.supply.clone(),
        ground: bench.ground.clone(),
        header: bench.header,
        fast_slew: bench.fast_slew,
        small_load: bench.small_load,
        holds: bench.holds,
    }
}

/// Measure every arc nominally at the sampled points, with the ordinary decks,
/// and plan the sections of the sample deck.
pub fn plan(session: &Session, bench: &Bench, shipped: &ShippedCell, points: Points) -> Result<Plan> {
    let cell = bench.cell;
    let name = &cell.cell;
    let mut figures = Vec::new();
    let mut reads = Vec::new();
    let mut sections = Vec::new();
    let section_of = |section: Section, sections: &mut Vec<Section>| -> usize {
        match sections.iter().position(|s| *s == section) {
            Some(index) => index,
            None => {
                sections.push(section);
                sections.len() - 1
            }
        }
    };

    // delays: every state at each point, table by table
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (a, arc) in cell.delays.iter().enumerate() {
        let kind = format!("cell_{}", output_edges(&arc.timing_type)[0]);
        let (axis_1, axis_2) = kit_axes(shipped, &arc.pin, &arc.related_pin, &arc.timing_type, arc.when.as_ref(), &kind)?;
        for (slew, load) in table_points(&axis_1, &axis_2, 1, points)? {
            for (s, state) in arc.states.iter().enumerate() {
                let label = format!("{name} {} from {} state `{}` at ({slew}, {load}), nominal", arc.pin, arc.related_pin, state.name);
                jobs.push(delay::job(bench, arc, state, slew, load, &label)?);
                owners.push((a, s, slew, load, label));
            }
        }
    }
    let done = session.run(&format!("{name} mc nominal delays"), jobs);
    let mut by_point: BTreeMap<(usize, i64, i64), Vec<(usize, delay::DelayPoint, String)>> = BTreeMap::new();
    for ((a, s, slew, load, label), result) in owners.into_iter().zip(done) {
        let done = result.ok_or_else(|| anyhow!("{label}: the deck failed"))?;
        let arc = &cell.delays[a];
        let found = delay::point(bench, output_edges(&arc.timing_type), &done.figures).with_context(|| label.clone())?;
        let key = crate::grid::key(slew, load);
        by_point.entry((a, key.0, key.1)).or_default().push((s, found, done.key));
    }
    for (a, arc) in cell.delays.iter().enumerate() {
        let kind = format!("cell_{}", output_edges(&arc.timing_type)[0]);
        let (axis_1, axis_2) = kit_axes(shipped, &arc.pin, &arc.related_pin, &arc.timing_type, arc.when.as_ref(), &kind)?;
        let names: Vec<&str> = arc.states.iter().map(|s| s.name.as_str()).collect();
        for (slew, load) in table_points(&axis_1, &axis_2, 1, points)? {
            let key = crate::grid::key(slew, load);
            let list = by_point.get(&(a, key.0, key.1)).ok_or_else(|| anyhow!("{name}: no delays at ({slew}, {load})"))?;
            let record = delay::largest(arc, slew, load, list)?;
            let tables = [
                ("cell_rise", "delay", record.cell_rise, &record.rise_state),
                ("rise_transition", "slew", record.rise_transition, &record.rise_transition_state),
                ("cell_fall", "delay", record.cell_fall, &record.fall_state),
                ("fall_transition", "slew", record.fall_transition, &record.fall_transition_state),
            ];
            for (table, kind, value, state) in tables {
                let Some(value) = value else { continue };
                let state = state.clone().ok_or_else(|| anyhow!("{name}: {table} names no state"))?;
                let s = state_index(&names, &state)?;
                let section = section_of(Section::Delay { arc: a, state: s, slew, load }, &mut sections);
                figures.push(Figure {
                    arc: arc_name(name, &arc.pin, &arc.related_pin, &arc.timing_type, arc.when.as_ref()),
                    table: table.to_string(),
                    kind: kind.to_string(),
                    index_1: slew,
                    index_2: Some(load),
                    state,
                    nominal: value,
                });
                reads.push(Read::Table { section, table });
            }
        }
    }

    // constraints: references, then every edge from the full window
    let mut constraint_points = Vec::new();
    for (a, arc) in cell.constraints.iter().enumerate() {
        let kind = format!("{}_constraint", senses(arc)[0]);
        let (axis_1, axis_2) = kit_axes(shipped, &arc.pin, &arc.related_pin, &arc.timing_type, None, &kind)?;
        for (x, y) in table_points(&axis_1, &axis_2, 0, points)? {
            constraint_points.push((a, x, y));
        }
    }
    let mut references = constraint::References::new();
    let mut wanted = Vec::new();
    for (a, x, y) in &constraint_points {
        for (e, edge) in cell.constraints[*a].edges.iter().enumerate() {
            if edge.check == "transition" {
                wanted.push((*a, e, reference_slew(edge, *x, *y)));
            }
        }
    }
    references.fill(session, bench, &cell.constraints, &wanted, &format!("{name} mc nominal references"))?;
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (p, (a, x, y)) in constraint_points.iter().enumerate() {
        let arc = &cell.constraints[*a];
        for (e, edge) in arc.edges.iter().enumerate() {
            let reference = match edge.check.as_str() {
                "transition" => Some(references.get(*a, e, reference_slew(edge, *x, *y)).ok_or_else(|| anyhow!("{name}: no reference delay"))?),
                _ => None,
            };
            let label = format!("{name} {} {} data {} state `{}` at ({x}, {y}), nominal", arc.pin, arc.timing_type, edge.data, edge.label());
            jobs.push(constraint::job(bench, arc, edge, *x, *y, Start::Window, reference, &label)?);
            owners.push((p, e, label));
        }
    }
    let done = session.run(&format!("{name} mc nominal constraints"), jobs);
    let mut searches: BTreeMap<usize, Vec<SearchRecord>> = BTreeMap::new();
    for ((p, e, label), result) in owners.into_iter().zip(done) {
        let done = result.ok_or_else(|| anyhow!("{label}: the deck failed"))?;
        let edge = &cell.constraints[constraint_points[p].0].edges[e];
        let search = constraint::parse(&done.figures).with_context(|| label.clone())?;
        searches.entry(p).or_default().push(SearchRecord {
            data: edge.data.clone(),
            state: edge.label().to_string(),
            check: edge.check.clone(),
            start: "window".into(),
            key: done.key,
            search,
        });
    }
    for (p, (a, x, y)) in constraint_points.iter().enumerate() {
        let arc = &cell.constraints[*a];
        let list = searches.get(&p).ok_or_else(|| anyhow!("{name}: no searches at ({x}, {y})"))?;
        let record = constraint::larger(*x, *y, &senses(arc), list)?;
        for (data, value, state) in [("rise", record.rise, &record.rise_state), ("fall", record.fall, &record.fall_state)] {
            let Some(value) = value else { continue };
            let state = state.clone().ok_or_else(|| anyhow!("{name}: {data}_constraint names no state"))?;
            let e = arc
                .edges
                .iter()
                .position(|edge| edge.data == data && edge.label() == state)
                .ok_or_else(|| anyhow!("{name}: no {data} edge `{state}`"))?;
            let edge = &arc.edges[e];
            let reference = match edge.check.as_str() {
                "transition" => Some(section_of(Section::Reference { arc: *a, edge: e, slew: reference_slew(edge, *x, *y) }, &mut sections)),
                _ => None,
            };
            let section = section_of(Section::Constraint { arc: *a, edge: e, data_slew: *x, clock_slew: *y, nominal: value, reference }, &mut sections);
            figures.push(Figure {
                arc: arc_name(name, &arc.pin, &arc.related_pin, &arc.timing_type, None),
                table: format!("{data}_constraint"),
                kind: "constraint".into(),
                index_1: *x,
                index_2: Some(*y),
                state,
                nominal: value,
            });
            reads.push(Read::Search { section, reference });
        }
    }

    // pulse widths: every state from the full window
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for (a, arc) in cell.pulses.iter().enumerate() {
        let slews = pulse::kit_slews(shipped, &arc.pin)?;
        let chosen: Vec<f64> = match points {
            Points::Default => vec![slews[0]],
            Points::Corners => {
                let mut list = vec![slews[0]];
                if slews.len() > 1 {
                    list.push(slews[slews.len() - 1]);
                }
                list
            }
        };
        for slew in chosen {
            for (s, state) in arc.states.iter().enumerate() {
                let label = format!("{name} {} {} pulse state `{}` at {slew}, nominal", arc.pin, arc.level, state.name);
                jobs.push(pulse::job(bench, arc, state, slew, Start::Window, &label)?);
                owners.push((a, s, slew, label));
            }
        }
    }
    let done = session.run(&format!("{name} mc nominal pulse widths"), jobs);
    let mut widest: BTreeMap<(usize, i64), (f64, usize, f64)> = BTreeMap::new();
    for ((a, s, slew, label), result) in owners.into_iter().zip(done) {
        let done = result.ok_or_else(|| anyhow!("{label}: the deck failed"))?;
        let search = pulse::parse(&done.figures).with_context(|| label.clone())?;
        let slot = widest.entry((a, crate::grid::key(slew, 0.0).0)).or_insert((search.value, s, slew));
        if search.value > slot.0 {
            *slot = (search.value, s, slew);
        }
    }
    for ((a, _), (value, s, slew)) in widest {
        let arc = &cell.pulses[a];
        let section = section_of(Section::Pulse { arc: a, state: s, slew, nominal: value }, &mut sections);
        figures.push(Figure {
            arc: arc_name(name, &arc.pin, &arc.pin, crate::cell::MIN_PULSE_WIDTH, None),
            table: arc.table_kind().to_string(),
            kind: "pulse".into(),
            index_1: slew,
            index_2: None,
            state: arc.states[s].name.clone(),
            nominal: value,
        });
        reads.push(Read::Pulse { section });
    }
    Ok(Plan { figures, reads, sections })
}

/// Split a rendered deck into its circuit and its control block without `quit`.
pub fn split(deck: &str) -> Result<(String, String)> {
    let start = deck.find("\n.control\n").ok_or_else(|| anyhow!("the deck has no .control block"))?;
    let end = deck[start..].find("\n.endc").map(|i| start + i).ok_or_else(|| anyhow!("the deck has no .endc"))?;
    let circuit = format!("{}\n.end\n", &deck[..start]);
    let control: Vec<&str> = deck[start + "\n.control\n".len()..end].lines().filter(|line| line.trim() != "quit").collect();
    Ok((circuit, control.join("\n")))
}

/// Use the reference delay kept by section `reference` in place of the number in the deck.
pub fn take_reference(control: &str, reference: usize) -> Result<String> {
    let lines: Vec<&str> = control.lines().collect();
    let count = lines.iter().filter(|line| line.trim_start().starts_with("let dref = ")).count();
    if count != 1 {
        bail!("a transition search holds {count} `let dref` lines, not one");
    }
    Ok(lines
        .iter()
        .map(|line| if line.trim_start().starts_with("let dref = ") { format!("let dref = {}", kept_name(reference)) } else { line.to_string() })
        .collect::<Vec<_>>()
        .join("\n"))
}

fn kept_name(section: usize) -> String {
    format!("kept_ref_{}", section + 1)
}

#[derive(Serialize)]
struct SectionText {
    title: String,
    file: String,
    control: String,
    keep: String,
}

/// The deck of one sample: every section of the plan with the sample's seed.
pub fn sample_job(bench: &Bench, plan: &Plan, models: &str, model_files: &Arc<BTreeMap<String, String>>, sample: usize, seed: u64) -> Result<Job> {
    build_sample_job(bench, plan, models, model_files, sample, seed, false)
}

/// The second deck of a sample whose first deck failed a section: the same
/// sections and seed, every operating point starting at gmin stepping.
pub fn second_job(bench: &Bench, plan: &Plan, models: &str, model_files: &Arc<BTreeMap<String, String>>, sample: usize, seed: u64) -> Result<Job> {
    build_sample_job(bench, plan, models, model_files, sample, seed, true)
}

fn build_sample_job(bench: &Bench, plan: &Plan, models: &str, model_files: &Arc<BTreeMap<String, String>>, sample: usize, seed: u64, second: bool) -> Result<Job> {
    let cell = bench.cell;
    let mut sampled = sampled(bench, models, seed);
    if second {
        sampled.options = format!("{} {SECOND_DECK_OPTION}", sampled.options);
    }
    let mut texts = Vec::new();
    let mut files = Vec::new();
    for (k, section) in plan.sections.iter().enumerate() {
        let label = format!("{} sample {sample} section {}", cell.cell, k + 1);
        let (job, keep) = match section {
            Section::Delay { arc, state, slew, load } => {
                let arc = &cell.delays[*arc];
                (delay::job(&sampled, arc, &arc.states[*state], *slew, *load, &label)?, String::new())
            }
            Section::Reference { arc, edge, slew } => {
                let arc = &cell.constraints[*arc];
                (constraint::reference_job(&sampled, arc, &arc.edges[*edge], *slew, &label)?, kept_name(k))
            }
            Section::Constraint { arc, edge, data_slew, clock_slew, nominal, reference } => {
                let arc = &cell.constraints[*arc];
                // the deck's number is replaced by the sample's own reference delay
                let placeholder = reference.map(|_| 1.0);
                let start = Start::around(*nominal, BRACKET);
                (constraint::job(&sampled, arc, &arc.edges[*edge], *data_slew, *clock_slew, start, placeholder, &label)?, String::new())
            }
            Section::Pulse { arc, state, slew, nominal } => {
                let arc = &cell.pulses[*arc];
                (pulse::job(&sampled, arc, &arc.states[*state], *slew, Start::around(*nominal, BRACKET), &label)?, String::new())
            }
        };
        let (circuit, mut control) = split(&job.deck)?;
        if let Section::Constraint { reference: Some(r), .. } = section {
            control = take_reference(&control, *r)?;
        }
        let file = format!("section{}.cir", k + 1);
        let title = job.deck.lines().next().unwrap_or_default().to_string();
        texts.push(SectionText { title, file: file.clone(), control, keep });
        files.push((file, circuit));
    }
    let again = if second { ", second deck" } else { "" };
    let title = format!("codrift sample {} {sample} seed {seed}{again}", cell.cell);
    let deck = bench.templates.render("sample.sp", minijinja::context! { title => title, sections => texts })?;
    let mut job = Job::new(&format!("{} sample {sample} (seed {seed}){again}", cell.cell), deck, vec!["sections".to_string()]);
    job.files = files;
    job.models = Some(model_files.clone());
    Ok(job)
}

/// The figures of one section, without its prefix, or why it failed.
///
/// ngspice writes its own log (-o), which keeps its warnings in order with its
/// output, so an error line inside section K fails section K only. Error lines
/// that the log cannot place, printed before the first section or past the log,
/// fail every section. So do the error lines of a result cached before the log
/// was kept in order, where a warning could stand in an earlier section's text.
pub fn section_figures(figures: &BTreeMap<String, f64>, section: usize) -> Result<BTreeMap<String, f64>> {
    let prefix = format!("s{}_", section + 1);
    let own: BTreeMap<String, f64> = figures.iter().filter_map(|(name, value)| name.strip_prefix(&prefix).map(|rest| (rest.to_string(), *value))).collect();
    if !own.contains_key("started") {
        bail!("section {} did not start", section + 1);
    }

    // error lines outside every section
    if let Some(count) = figures.get(UNPLACED_ERRORS) {
        bail!("the deck's log holds {count} error lines outside its sections, which fail every section");
    }

    // error lines of a log out of order
    if figures.get(LOG_IN_ORDER) != Some(&1.0) {
        let mut errors: Vec<(usize, f64)> = figures
            .iter()
            .filter_map(|(name, count)| name.strip_suffix("_log_errors").and_then(|k| k.strip_prefix('s')).map(|k| (k.parse().unwrap_or(0), *count)))
            .collect();
        errors.sort_by_key(|(k, _)| *k);
        if !errors.is_empty() {
            let list: Vec<String> = errors.iter().map(|(k, count)| format!("{count} in the text of section {k}")).collect();
            bail!("the deck's log, written before ngspice kept it in order, holds error lines ({}), which it cannot place in the section that printed them", list.join(", "));
        }
    }

    // error lines of this section
    if let Some(count) = own.get("log_errors") {
        bail!("section {} printed {count} error lines", section + 1);
    }
    Ok(own)
}

/// Read every figure of one sample deck. A figure whose section failed gets its message.
pub fn read_sample(bench: &Bench, plan: &Plan, figures: &BTreeMap<String, f64>) -> Result<Vec<Result<f64>>> {
    let cell = bench.cell;
    let count = figures.get("sections").copied().ok_or_else(|| anyhow!("no `sections` line"))?;
    if count != plan.sections.len() as f64 {
        bail!("the deck printed sections = {count}, but the plan holds {}", plan.sections.len());
    }
    let mut values = Vec::new();
    for read in &plan.reads {
        let value = match read {
            Read::Table { section, table } => (|| -> Result<f64> {
                let Section::Delay { arc, .. } = &plan.sections[*section] else { bail!("section {} is not a delay", section + 1) };
                let own = section_figures(figures, *section)?;
                let found = delay::point(bench, output_edges(&cell.delays[*arc].timing_type), &own)?;
                let value = match *table {
                    "cell_rise" => found.cell_rise,
                    "rise_transition" => found.rise_transition,
                    "cell_fall" => found.cell_fall,
                    "fall_transition" => found.fall_transition,
                    other => bail!("table {other} is not a delay table"),
                };
                value.ok_or_else(|| anyhow!("no {table}"))
            })(),
            Read::Search { section, reference } => (|| -> Result<f64> {
                let Section::Constraint { arc, edge, .. } = &plan.sections[*section] else { bail!("section {} is not a search", section + 1) };
                if let Some(r) = reference {
                    let own = section_figures(figures, *r)?;
                    constraint::parse_reference(bench.vdd, cell.constraints[*arc].edges[*edge].target, &own).context("its reference delay")?;
                }
                let own = section_figures(figures, *section)?;
                Ok(constraint::parse(&own)?.value)
            })(),
            Read::Pulse { section } => (|| -> Result<f64> {
                let own = section_figures(figures, *section)?;
                Ok(pulse::parse(&own)?.value)
            })(),
        };
        values.push(value);
    }
    Ok(values)
}

/// Statistics of every figure over the samples, in ps. A figure that failed in
/// any sample has no sigma and keeps every failure's message.
pub fn summarise(plan: &Plan, samples: &[SampleRecord]) -> Result<Vec<FigureResult>> {
    let mut results = Vec::new();
    for (f, figure) in plan.figures.iter().enumerate() {
        let mut values = Vec::new();
        let mut failures = Vec::new();
        for sample in samples {
            match sample.values.get(f).copied().flatten() {
                Some(value) => values.push(value * 1e3),
                None => {
                    let message = sample.failures.iter().find(|(g, _)| *g == f).map(|(_, m)| m.clone()).unwrap_or_else(|| "no value".into());
                    failures.push(format!("sample {} (seed {}): {message}", sample.sample, sample.seed));
                }
            }
        }
        let stats = if failures.is_empty() {
            let summary = Summary::new(&values, figure.nominal * 1e3)?;
            let (late, early) = if figure.is_delay() { summary.factors()? } else { summary.bounds() };
            let mean_holds = summary.mean_holds(MEAN_FLOOR_PS);
            Some(FigureStats { summary, late, early, mean_holds })
        } else {
            None
        };
        results.push(FigureResult { figure: figure.clone(), stats, failures });
    }
    Ok(results)
}

/// The table of mc.md for one cell.
pub fn table(result: &McCell) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "## {}\n", result.cell);
    let _ = writeln!(text, "{} samples of base seed {}, {} at {} °C, models {}.\n", result.samples.len(), result.base_seed, result.corner, result.temp, result.models);
    let _ = writeln!(text, "| arc | table | point | state | n | nominal | mean | sigma | 95% interval of sigma | skewness | shift | late | early | mean check |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for figure in &result.figures {
        let f = &figure.figure;
        match &figure.stats {
            Some(s) => {
                let (late, early) = if f.is_delay() { (format!("{:.4}", s.late), format!("{:.4}", s.early)) } else { (format!("{:.2} ps", s.late), format!("{:.2} ps", s.early)) };
                let (mean_holds, s) = (s.mean_holds, &s.summary);
                let _ = writeln!(
                    text,
                    "| {} | {} | {} | `{}` | {} | {:.2} ps | {:.2} ps | {:.3} ps | {:.3} to {:.3} ps | {:.2} | {:+.2} | {late} | {early} | {} |",
                    f.arc,
                    f.table,
                    f.point(),
                    f.state,
                    s.n,
                    s.nominal,
                    s.mean,
                    s.sigma,
                    s.sigma_low,
                    s.sigma_high,
                    s.skewness,
                    s.shift,
                    if mean_holds { "pass" } else { "miss" }
                );
            }
            None => {
                let _ = writeln!(text, "| {} | {} | {} | `{}` | | {:.2} ps | | no sigma | | | | | | fail: {} |", f.arc, f.table, f.point(), f.state, f.nominal * 1e3, figure.failures.join("; "));
            }
        }
    }
    let seconds: Vec<&SampleRecord> = result.samples.iter().filter(|s| s.first.is_some()).collect();
    if !seconds.is_empty() {
        let _ = writeln!(text, "\nSamples measured by a second deck ({SECOND_DECK_OPTION}), after a section of the first failed:\n");
        let _ = writeln!(text, "| sample | seed | first deck's failed figures | first failure | second deck's failed figures |");
        let _ = writeln!(text, "|---|---|---|---|---|");
        for s in seconds {
            let first = s.first.as_ref().unwrap();
            let message = first.failures.first().map(|(_, m)| m.as_str()).unwrap_or("");
            let _ = writeln!(text, "| {} | {} | {} | {message} | {} |", s.sample, s.seed, first.failures.len(), s.failures.len());
        }
    }
    text
}

/// What `codrift mc` did.
pub struct McSummary {
    pub tally: Tally,
    pub wall_seconds: f64,
    pub folder: PathBuf,
    pub table: String,
    /// figures without a sigma or whose mean missed its nominal value
    pub misses: Vec<String>,
}

fn model_closure(kit: &Kit, section: &str) -> Result<BTreeMap<String, String>> {
    kit.model_closure(section).with_context(|| format!("kit {}: model section {section}", kit.name))
}

/// The Effort section of a study's report.
pub fn effort_table(tally: &Tally, jobs: usize, wall_seconds: f64) -> String {
    format!(
        "\n## Effort\n\n| figure | value |\n|---|---|\n| decks | {} |\n| simulated | {} |\n| from the cache | {} |\n| failed | {} |\n| workers | {jobs} |\n| wall time | {wall_seconds:.1} s |\n| summed ngspice time | {:.1} s |\n| ngspice time recorded with the cached decks | {:.1} s |\n",
        tally.decks, tally.simulated, tally.cached, tally.failed, tally.ngspice_seconds, tally.cached_seconds
    )
}

/// Where a Monte Carlo study runs and what it is called.
pub struct StudyPlace<'a> {
    pub project: &'a std::path::Path,
    pub kit: &'a str,
    pub corner: &'a str,
    pub temp: f64,
    pub cells: &'a [String],
    pub name: &'a str,
    /// the run folder's own subfolder beside work/
    pub subfolder: &'a str,
    pub jobs: usize,
    pub command_line: &'a str,
}

/// What a Monte Carlo study opens: the kit and cells, the mismatch models, the
/// run folder being written with its first manifest, and the pool.
pub struct Study {
    pub kit: Kit,
    pub cells: Vec<CellDescription>,
    pub header: crate::liberty::Header,
    pub shipped: Vec<ShippedCell>,
    pub templates: Templates,
    pub mismatch_line: String,
    pub mismatch_models: Arc<BTreeMap<String, String>>,
    pub run_folder: crate::manifest::Building,
    pub manifest: Manifest,
    pub pool: Pool,
}

pub fn open_study(place: &StudyPlace) -> Result<Study> {
    let (kit, cells, header, shipped) = crate::run::load_setup(place.project, place.kit, place.corner, place.cells)?;
    let templates = Templates::load(&place.project.join("decks"))?;
    let ngspice = crate::kit::ngspice_version()?;
    let nominal_models = model_closure(&kit, &kit.corner.section)?;
    let mismatch = format!("{}_mismatch", kit.corner.section);
    let mismatch_models = Arc::new(model_closure(&kit, &mismatch)?);
    let mismatch_line = kit.model_line(&mismatch);
    let environment = Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(3600))?;

    // write into NAME.incomplete until every file is in place
    let run_folder = crate::manifest::start(place.project, place.name, &[place.subfolder, "work"])?;
    let building = run_folder.building.clone();
    let mut model_files = nominal_models.clone();
    model_files.extend(mismatch_models.iter().map(|(k, v)| (k.clone(), v.clone())));
    let pool = Pool::new(environment, place.project, nominal_models, ngspice.clone(), place.jobs, building.join("work"))?;
    let manifest = Manifest {
        command: place.command_line.to_string(),
        codrift: env!("CARGO_PKG_VERSION").to_string(),
        ngspice,
        kit: kit.name.clone(),
        kit_version: std::fs::read_to_string(kit.pdk_root.join(&kit.pdk_env).join("versions.txt")).unwrap_or_default(),
        corner: place.corner.to_string(),
        temperature: place.temp,
        vdd: kit.corner.vdd,
        netlist: kit.netlist.display().to_string(),
        reltol: 1e-3,
        method: "trap".into(),
        grid_from: None,
        model_files,
        cells: place.cells.to_vec(),
        complete: false,
        files: BTreeMap::new(),
    };
    std::fs::write(building.join("manifest.json"), serde_json::to_string_pretty(&manifest)?)?;
    Ok(Study { kit, cells, header, shipped, templates, mismatch_line, mismatch_models, run_folder, manifest, pool })
}

pub fn mc(options: &McOptions) -> Result<McSummary> {
    let started = Instant::now();
    if options.samples < 2 {
        bail!("--samples {}: a sigma needs at least 2 samples", options.samples);
    }
    crate::limits::within("--samples", options.samples as u64, crate::limits::SAMPLES)?;
    crate::limits::within("--seed", options.seed, crate::limits::SEED)?;
    let study = open_study(&StudyPlace { project: &options.project, kit: &options.kit, corner: &options.corner, temp: options.temp, cells: &options.cells, name: &options.name, subfolder: "mc", jobs: options.jobs, command_line: &options.command_line })?;
    let Study { kit, cells, header, shipped, templates, mismatch_line, mismatch_models, run_folder, mut manifest, pool } = study;
    let (folder, building) = (run_folder.folder.clone(), run_folder.building.clone());
    pool.progress.line(&format!(
        "codrift mc: {} samples of base seed {} for {} at {} and {} °C into {}, {} ngspice processes at once",
        options.samples,
        options.seed,
        options.cells.join(", "),
        options.corner,
        options.temp,
        building.display(),
        pool.workers
    ));

    // every cell at once, sharing the pool's worker slots
    let session = Session::new(&pool, 0);
    let conditions = Conditions { temp: options.temp, reltol: 1e-3, method: "trap", step: STEP };
    let outcomes: Vec<Result<McCell>> = std::thread::scope(|scope| {
        let handles: Vec<_> = cells
            .iter()
            .zip(&shipped)
            .map(|(cell, kit_cell)| {
                let (session, conditions, kit, header, templates) = (&session, &conditions, &kit, &header, &templates);
                let (mismatch_line, mismatch_models) = (&mismatch_line, &mismatch_models);
                scope.spawn(move || -> Result<McCell> {
                    // a cycle held closed for the settling time only: every probe of every
                    // sample applies the history, and a run's closed time costs 110 s a probe
                    let mut bench = Bench::new(templates, cell, kit, &kit.netlist, kit_cell, header, conditions)?;
                    bench.holds = constraint::Holds::settled(bench.fast_slew, bench.small_load);
                    sample_cell(session, &bench, kit_cell, options, mismatch_line, mismatch_models)
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });
    pool.progress.finish();
    if crate::interrupt::received().is_some() {
        bail!("the unfinished run is left in {}", building.display());
    }
    let mut text = format!("# codrift mc {}\n\nCommand: `{}`\n\nSigma, interval, shift and bounds in ps; the shift is the mean's distance from the nominal value in standard errors. Delays and slews get the late and early factors (mu + 3 sigma) / mu and (mu - 3 sigma) / mu, constraints and pulse widths mu + 3 sigma and mu - 3 sigma. The mean check holds the mean within 4 standard errors plus {MEAN_FLOOR_PS} ps of the nominal value.\n\n", options.name, options.command_line);
    let mut misses = Vec::new();
    for outcome in outcomes {
        let result = match outcome {
            Ok(result) => result,
            Err(error) => {
                let list = session.failures.lock().unwrap().clone();
                bail!("{error:#}\n{}\nthe unfinished run is left in {}", list.join("\n"), building.display());
            }
        };
        for figure in &result.figures {
            if !figure.passed() {
                let why = match &figure.stats {
                    Some(s) => format!("mean {:.2} ps against nominal {:.2} ps, {:+.2} standard errors", s.summary.mean, s.summary.nominal, s.summary.shift),
                    None => figure.failures.join("; "),
                };
                misses.push(format!("{} {} at {}: {why}", figure.figure.arc, figure.figure.table, figure.figure.point()));
            }
        }
        text.push_str(&table(&result));
        text.push('\n');
        std::fs::write(building.join("mc").join(format!("{}.json", result.cell)), serde_json::to_string_pretty(&result)?)?;
    }
    if !misses.is_empty() {
        let _ = writeln!(text, "## Misses\n");
        for miss in &misses {
            let _ = writeln!(text, "- {miss}");
        }
    }
    let tally = pool.tally.lock().unwrap().clone();
    let wall_seconds = started.elapsed().as_secs_f64();
    text.push_str(&effort_table(&tally, options.jobs, wall_seconds));
    std::fs::write(building.join("mc.md"), &text)?;
    manifest.seal(&building)?;
    crate::manifest::move_into_place(&building, &folder)?;
    Ok(McSummary { tally, wall_seconds, folder, table: text, misses })
}

/// Nominal figures, then every sample deck of one cell.
fn sample_cell(session: &Session, bench: &Bench, shipped: &ShippedCell, options: &McOptions, models: &str, model_files: &Arc<BTreeMap<String, String>>) -> Result<McCell> {
    let cell: &CellDescription = bench.cell;
    let plan = plan(session, bench, shipped, options.points)?;
    let mut jobs = Vec::new();
    for sample in 1..=options.samples {
        crate::interrupt::while_planning()?;
        jobs.push(sample_job(bench, &plan, models, model_files, sample, sample_seed(options.seed, sample))?);
    }
    let done = session.pool.run(&format!("{} mc samples", cell.cell), jobs);
    let mut samples = Vec::new();
    for (i, result) in done.into_iter().enumerate() {
        let sample = i + 1;
        let seed = sample_seed(options.seed, sample);
        let done: Done = result.with_context(|| format!("{} sample {sample} (seed {seed})", cell.cell))?;
        let read = read_sample(bench, &plan, &done.figures).with_context(|| format!("{} sample {sample} (seed {seed})", cell.cell))?;
        samples.push(SampleRecord::new(sample, seed, done.key, read));
    }

    // a second deck for each sample with a failed section
    let again: Vec<usize> = (0..samples.len()).filter(|i| !samples[*i].failures.is_empty()).collect();
    if !again.is_empty() {
        let jobs = again.iter().map(|i| second_job(bench, &plan, models, model_files, samples[*i].sample, samples[*i].seed)).collect::<Result<Vec<_>>>()?;
        let done = session.pool.run(&format!("{} mc second decks", cell.cell), jobs);
        for (i, result) in again.iter().zip(done) {
            let record = &mut samples[*i];
            let (sample, seed) = (record.sample, record.seed);
            let done: Done = result.with_context(|| format!("{} sample {sample} (seed {seed}), second deck", cell.cell))?;
            let read = read_sample(bench, &plan, &done.figures).with_context(|| format!("{} sample {sample} (seed {seed}), second deck", cell.cell))?;
            record.replace_by_second(done.key, read);
        }
    }
    let figures = summarise(&plan, &samples)?;
    Ok(McCell { cell: cell.cell.clone(), corner: options.corner.clone(), temp: options.temp, base_seed: options.seed, models: models.to_string(), figures, samples })
}

/// The sigma proof: within this share of the reference run's sigma, or the floor.
pub const SIGMA_SHARE: f64 = 0.30;
pub const SIGMA_FLOOR_PS: f64 = 0.5;

/// Figures that signoff/pending lists as missing the sigma proof
/// (rows whose key is `sigma:CELL/PIN/RELATED/TIMING_TYPE:TABLE`).
pub fn listed_sigma_misses(project: &std::path::Path) -> Result<Vec<String>> {
    listed_rows(project, "sigma:")
}

/// Keys of signoff/pending's rows that start with `prefix`, without it.
pub fn listed_rows(project: &std::path::Path, prefix: &str) -> Result<Vec<String>> {
    let path = project.join("signoff/pending");
    if !path.exists() {
        return Ok(Vec::new());
    }
    let text = std::fs::read_to_string(&path)?;
    Ok(text.lines().filter_map(|line| line.split_whitespace().next()).filter_map(|key| key.strip_prefix(prefix)).map(str::to_string).collect())
}

/// Every cell's results of a complete `codrift mc` run folder.
pub fn read_run(folder: &std::path::Path) -> Result<Vec<McCell>> {
    let manifest = Manifest::verify(folder)?;
    let mut cells = Vec::new();
    for cell in &manifest.cells {
        let path = folder.join("mc").join(format!("{cell}.json"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}", path.display()))?;
        cells.push(serde_json::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?);
    }
    Ok(cells)
}

/// One figure of the sigma proof.
#[derive(Clone, Debug, PartialEq)]
pub struct SigmaRow {
    pub figure: String,
    pub sigma: Option<f64>,
    pub reference: Option<f64>,
    pub holds: bool,
    pub listed: bool,
}

/// Hold every figure's sigma against the reference run's: within 30 percent of
/// the reference or 0.5 ps, whichever is larger. A figure without a sigma in
/// either run, or missing from the reference, misses.
pub fn sigma_rows(run: &[McCell], reference: &[McCell], listed: &[String]) -> Result<Vec<SigmaRow>> {
    let mut rows = Vec::new();
    for cell in run {
        let other = reference.iter().find(|c| c.cell == cell.cell).ok_or_else(|| anyhow!("the reference run has no cell {}", cell.cell))?;
        for figure in &cell.figures {
            let f = &figure.figure;
            let id = format!("{}:{}", f.arc, f.table);
            let twin = other.figures.iter().find(|g| g.figure.arc == f.arc && g.figure.table == f.table && g.figure.index_1 == f.index_1 && g.figure.index_2 == f.index_2);
            let sigma = figure.stats.as_ref().map(|s| s.summary.sigma);
            let against = twin.and_then(|g| g.stats.as_ref()).map(|s| s.summary.sigma);
            let holds = match (sigma, against) {
                (Some(a), Some(b)) => crate::stats::sigma_holds(a, b, SIGMA_SHARE, SIGMA_FLOOR_PS)?,
                _ => false,
            };
            rows.push(SigmaRow { listed: listed.contains(&id), figure: format!("{id} at {}", f.point()), sigma, reference: against, holds });
        }
    }
    Ok(rows)
}

/// The proof's table, and the misses that signoff/pending does not list.
pub fn sigma_report(rows: &[SigmaRow], run: &str, reference: &str) -> (String, Vec<String>) {
    let mut text = format!("# Sigma against other seeds\n\nEach figure's sigma in {run} against {reference}: within {:.0} percent of the reference or {SIGMA_FLOOR_PS} ps, whichever is larger.\n\n", SIGMA_SHARE * 100.0);
    text.push_str("| figure | sigma | reference sigma | ratio | verdict |\n|---|---|---|---|---|\n");
    let mut unlisted = Vec::new();
    let show = |v: Option<f64>| v.map(|v| format!("{v:.3} ps")).unwrap_or_else(|| "none".into());
    for row in rows {
        let ratio = match (row.sigma, row.reference) {
            (Some(a), Some(b)) if b > 0.0 => format!("{:.3}", a / b),
            _ => String::new(),
        };
        let verdict = match (row.holds, row.listed) {
            (true, true) => "pass, but listed in signoff/pending: remove the row",
            (true, false) => "pass",
            (false, true) => "miss, listed in signoff/pending",
            (false, false) => "miss",
        };
        if row.holds == row.listed {
            unlisted.push(format!("{}: {verdict}", row.figure));
        }
        let _ = writeln!(text, "| {} | {} | {} | {ratio} | {verdict} |", row.figure, show(row.sigma), show(row.reference));
    }
    let passed = rows.iter().filter(|r| r.holds).count();
    let _ = writeln!(text, "\n{passed} of {} figures pass.", rows.len());
    (text, unlisted)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seeds_of_two_bases_never_meet() {
        assert_eq!(sample_seed(11, 1), 1_100_001);
        assert_eq!(sample_seed(12, 1), 1_200_001);
        assert!(sample_seed(11, 99_999) < sample_seed(12, 1));
    }

    #[test]
    fn points_default_and_corners() {
        let axis_1 = [0.0186, 0.0966, 2.5];
        let axis_2 = [0.001, 0.0234, 0.3];
        assert_eq!(table_points(&axis_1, &axis_2, 1, Points::Default).unwrap(), vec![(0.0966, 0.0234)]);
        let corners = table_points(&axis_1, &axis_2, 0, Points::Corners).unwrap();
        assert_eq!(corners, vec![(0.0186, 0.001), (0.0186, 0.3), (2.5, 0.001), (2.5, 0.3)]);
        assert_eq!(table_points(&axis_1, &axis_2, 1, Points::Corners).unwrap().len(), 5);
        assert!(table_points(&[0.1], &axis_2, 1, Points::Default).is_err());
        assert!("middle".parse::<Points>().is_err());
    }

    #[test]
    fn a_deck_splits_into_circuit_and_control() {
        let deck = "title\nr1 a 0 1k\n.control\nset num_threads=1\nrun\nquit\n.endc\n.end\n";
        let (circuit, control) = split(deck).unwrap();
        assert_eq!(circuit, "title\nr1 a 0 1k\n.end\n");
        assert_eq!(control, "set num_threads=1\nrun");
        assert!(split("title\nr1 a 0 1k\n.end\n").is_err());
        assert!(split("title\n.control\nrun\n").is_err());
    }

    #[test]
    fn a_search_takes_the_kept_reference() {
        let control = "setplot const\nlet dref = 1.000000e-9\nlet resolution = 2.5e-13";
        assert_eq!(take_reference(control, 2).unwrap(), "setplot const\nlet dref = kept_ref_3\nlet resolution = 2.5e-13");
        assert!(take_reference("setplot const", 0).is_err());
        assert!(take_reference("let dref = 1\nlet dref = 2", 0).is_err());
    }

    fn plan_of(values: usize) -> Plan {
        let figure = |table: &str, kind: &str| Figure {
            arc: "cell/Q/CLK/rising_edge".into(),
            table: table.into(),
            kind: kind.into(),
            index_1: 0.0966,
            index_2: Some(0.0234),
            state: "s".into(),
            nominal: 0.1,
        };
        let figures: Vec<Figure> = (0..values).map(|i| if i % 2 == 0 { figure("cell_rise", "delay") } else { figure("rise_constraint", "constraint") }).collect();
        Plan { reads: figures.iter().map(|_| Read::Pulse { section: 0 }).collect(), figures, sections: Vec::new() }
    }

    #[test]
    fn a_failed_figure_has_no_sigma_and_keeps_its_seed() {
        let plan = plan_of(2);
        let samples = vec![
            SampleRecord { sample: 1, seed: 1_100_001, key: "a".into(), values: vec![Some(0.1), Some(0.01)], failures: Vec::new(), first: None },
            SampleRecord { sample: 2, seed: 1_100_002, key: "b".into(), values: vec![Some(0.102), None], failures: vec![(1, "no root".into())], first: None },
            SampleRecord { sample: 3, seed: 1_100_003, key: "c".into(), values: vec![Some(0.098), Some(0.012)], failures: Vec::new(), first: None },
        ];
        let results = summarise(&plan, &samples).unwrap();
        let delay = results[0].stats.as_ref().unwrap();
        assert!((delay.summary.mean - 100.0).abs() < 1e-9 && (delay.summary.sigma - 2.0).abs() < 1e-9);
        assert!((delay.late - 1.06).abs() < 1e-9 && (delay.early - 0.94).abs() < 1e-9);
        assert!(results[0].passed());
        assert!(results[1].stats.is_none() && !results[1].passed());
        assert_eq!(results[1].failures, vec!["sample 2 (seed 1100002): no root".to_string()]);
    }

    #[test]
    fn section_errors_fail_their_section_and_unplaced_ones_every_section() {
        let mut figures = BTreeMap::new();
        for section in 1..=3 {
            figures.insert(format!("s{section}_started"), 1.0);
            figures.insert(format!("s{section}_delay"), section as f64);
        }
        figures.insert(LOG_IN_ORDER.to_string(), 1.0);
        figures.insert("s2_log_errors".to_string(), 2.0);
        let read = |figures: &BTreeMap<String, f64>| (0..4).map(|s| section_figures(figures, s).map_err(|e| format!("{e:#}"))).collect::<Vec<_>>();

        // in order: section 2 alone fails
        let sections = read(&figures);
        assert_eq!(sections[0].as_ref().unwrap()["delay"], 1.0);
        assert_eq!(sections[1].as_ref().unwrap_err(), "section 2 printed 2 error lines");
        assert_eq!(sections[2].as_ref().unwrap()["delay"], 3.0);
        assert_eq!(sections[3].as_ref().unwrap_err(), "section 4 did not start");

        // a result cached before the log was in order fails every section
        let mut cached = figures.clone();
        cached.remove(LOG_IN_ORDER);
        for section in &read(&cached)[..3] {
            assert!(section.as_ref().unwrap_err().contains("2 in the text of section 2"), "{section:?}");
        }
        cached.insert(LOG_IN_ORDER.to_string(), 0.0);
        assert!(read(&cached)[..3].iter().all(|section| section.is_err()));

        // error lines outside the sections fail every section
        let mut unplaced = figures.clone();
        unplaced.remove("s2_log_errors");
        assert!(read(&unplaced)[..3].iter().all(|section| section.is_ok()));
        unplaced.insert(UNPLACED_ERRORS.to_string(), 1.0);
        for section in &read(&unplaced)[..3] {
            assert!(section.as_ref().unwrap_err().contains("1 error lines outside its sections"), "{section:?}");
        }
    }

    #[test]
    fn a_second_deck_replaces_every_figure_and_keeps_the_first() {
        let read = |a: Result<f64>, b: Result<f64>| vec![a, b];
        let mut record = SampleRecord::new(86, 1_200_086, "first".into(), read(Ok(0.1), Err(anyhow!("section 2 printed 1 error lines"))));
        assert_eq!(record.failures, vec![(1, "section 2 printed 1 error lines".to_string())]);
        record.replace_by_second("second".into(), read(Ok(0.1001), Ok(0.02)));
        assert_eq!((record.key.as_str(), record.values.clone(), record.failures.len()), ("second", vec![Some(0.1001), Some(0.02)], 0));
        assert_eq!(record.first, Some(FirstDeck { key: "first".into(), failures: vec![(1, "section 2 printed 1 error lines".to_string())] }));
        // a second deck that fails again keeps its own failure
        let mut again = SampleRecord::new(2, 1_200_002, "a".into(), read(Err(anyhow!("no root")), Ok(0.02)));
        again.replace_by_second("b".into(), read(Err(anyhow!("no root again")), Ok(0.021)));
        assert_eq!(again.failures, vec![(0, "no root again".to_string())]);
        assert_eq!(again.first.as_ref().unwrap().failures, vec![(0, "no root".to_string())]);
        // the record reads back with and without a first deck
        let text = serde_json::to_string(&record).unwrap();
        let back: SampleRecord = serde_json::from_str(&text).unwrap();
        assert_eq!(back.first, record.first);
        let old: SampleRecord = serde_json::from_str(r#"{"sample":1,"seed":1,"key":"k","values":[0.1]}"#).unwrap();
        assert!(old.first.is_none() && old.failures.is_empty());
    }

    fn cell_of(sigmas: &[Option<f64>]) -> McCell {
        let figures = sigmas
            .iter()
            .enumerate()
            .map(|(i, sigma)| FigureResult {
                figure: Figure { arc: format!("c/Q/CLK/t{i}"), table: "cell_rise".into(), kind: "delay".into(), index_1: 0.0966, index_2: Some(0.0234), state: "s".into(), nominal: 0.1 },
                stats: sigma.map(|sigma| FigureStats { summary: Summary { n: 100, nominal: 100.0, mean: 100.0, sigma, skewness: 0.0, sigma_low: sigma, sigma_high: sigma, shift: 0.0 }, late: 1.0, early: 1.0, mean_holds: true }),
                failures: Vec::new(),
            })
            .collect();
        McCell { cell: "c".into(), corner: "mos_tt".into(), temp: 27.0, base_seed: 11, models: String::new(), figures, samples: Vec::new() }
    }

    #[test]
    fn sigma_proof_passes_misses_and_lists() {
        // 12.9 against 10 holds, 13.1 misses; 1.45 against 1 holds on the 0.5 ps floor; no sigma misses
        let run = cell_of(&[Some(12.9), Some(13.1), Some(1.45), None]);
        let reference = cell_of(&[Some(10.0), Some(10.0), Some(1.0), Some(1.0)]);
        let rows = sigma_rows(&[run.clone()], &[reference.clone()], &["c/Q/CLK/t1:cell_rise".to_string()]).unwrap();
        assert_eq!(rows.iter().map(|r| r.holds).collect::<Vec<_>>(), vec![true, false, true, false]);
        let (text, unlisted) = sigma_report(&rows, "a", "b");
        assert!(text.contains("2 of 4 figures pass"), "{text}");
        assert_eq!(unlisted.len(), 1, "{unlisted:?}");
        assert!(unlisted[0].starts_with("c/Q/CLK/t3:cell_rise"));
        // swapped, the bound is 30 percent of the other run's sigma: 10 against 13.1 holds
        let swapped = sigma_rows(&[reference], &[run], &[]).unwrap();
        assert_eq!(swapped.iter().map(|r| r.holds).collect::<Vec<_>>(), vec![true, true, true, false]);
        let other = McCell { cell: "d".into(), ..cell_of(&[]) };
        assert!(sigma_rows(&[other], &[cell_of(&[])], &[]).is_err());
    }

    #[test]
    fn constraints_get_bounds_in_ps() {
        let mut plan = plan_of(2);
        plan.figures[1].nominal = 0.01;
        let samples: Vec<SampleRecord> = [(0.009, 0.1), (0.011, 0.1)]
            .iter()
            .enumerate()
            .map(|(i, (c, d))| SampleRecord { sample: i + 1, seed: i as u64, key: String::new(), values: vec![Some(*d), Some(*c)], failures: Vec::new(), first: None })
            .collect();
        let results = summarise(&plan, &samples).unwrap();
        let s = results[1].stats.as_ref().unwrap();
        let sigma = 2f64.sqrt();
        assert!((s.late - (10.0 + 3.0 * sigma)).abs() < 1e-9 && (s.early - (10.0 - 3.0 * sigma)).abs() < 1e-9);
        // nominal 10 ps and mean 10 ps: the mean holds
        assert!(s.mean_holds);
    }
}
