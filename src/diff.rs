// codrift diff: which arc moved, by how much, and whether it is physics or solver noise

use crate::grid::{key, Key};
use crate::manifest::Manifest;
use crate::mc::McCell;
use crate::stamp::Stamp;
use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

// noise floors, fixed here (plan, diff)
/// Delays and slews: 0.2 ps or 0.2 percent of the first run's value, whichever is larger.
pub const DELAY_FLOOR_PS: f64 = 0.2;
pub const DELAY_FLOOR_SHARE: f64 = 0.002;
/// Constraints and pulse widths: 0.5 ps, in ps only.
pub const CONSTRAINT_FLOOR_PS: f64 = 0.5;
/// Sigmas: the 99 percent interval of the ratio against 1 and the band 1/1.3 to 1.3.
pub const SIGMA_CONFIDENCE: f64 = 0.99;
pub const SIGMA_BAND: f64 = 1.3;
/// Sigmas both below this (ps) are stable.
pub const SIGMA_SMALL_PS: f64 = 0.1;
/// Resamples of the paired bootstrap, and its fixed seed.
pub const BOOTSTRAP_DRAWS: usize = 4000;
pub const BOOTSTRAP_SEED: u64 = 11;

/// What a figure measures.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize)]
pub enum Kind {
    Delay,
    Slew,
    Constraint,
    PulseWidth,
    Sigma,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Slew => "slew",
            Kind::Constraint => "constraint",
            Kind::PulseWidth => "pulse width",
            Kind::Sigma => "sigma",
        }
    }

    /// A Liberty table's kind within its arc.
    pub fn of_table(table: &str, timing_type: &str) -> Result<Kind> {
        Ok(match table {
            "cell_rise" | "cell_fall" => Kind::Delay,
            "rise_transition" | "fall_transition" => Kind::Slew,
            "rise_constraint" | "fall_constraint" if timing_type == "min_pulse_width" => Kind::PulseWidth,
            "rise_constraint" | "fall_constraint" => Kind::Constraint,
            other => bail!("table {other} is not a delay, slew, constraint or pulse width"),
        })
    }

    /// Whether deltas of this kind are drawn relative to the first value.
    pub fn relative(self) -> bool {
        matches!(self, Kind::Delay | Kind::Slew | Kind::Sigma)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize)]
pub enum Class {
    Stable,
    Moved,
    SignFlipped,
    Undecided,
}

impl Class {
    pub fn name(self) -> &'static str {
        match self {
            Class::Stable => "stable",
            Class::Moved => "moved",
            Class::SignFlipped => "sign-flipped",
            Class::Undecided => "undecided",
        }
    }
}

/// The class of a value against the first run's: `a` and `b` in ns.
pub fn classify(kind: Kind, a: f64, b: f64) -> Class {
    let floor = floor_ns(kind, a);
    let delta = b - a;
    if a * b < 0.0 && a.abs() > floor && b.abs() > floor {
        Class::SignFlipped
    } else if delta.abs() > floor {
        Class::Moved
    } else {
        Class::Stable
    }
}

/// The noise floor of a value `a` of `kind`, in ns.
pub fn floor_ns(kind: Kind, a: f64) -> f64 {
    match kind {
        Kind::Delay | Kind::Slew => (DELAY_FLOOR_PS * 1e-3).max(DELAY_FLOOR_SHARE * a.abs()),
        Kind::Constraint | Kind::PulseWidth => CONSTRAINT_FLOOR_PS * 1e-3,
        Kind::Sigma => f64::NAN,
    }
}

/// The class of a sigma ratio from its interval and the two sigmas (ps).
pub fn classify_sigma(low: f64, high: f64, sigma_a: f64, sigma_b: f64) -> Class {
    if sigma_a < SIGMA_SMALL_PS && sigma_b < SIGMA_SMALL_PS {
        Class::Stable
    } else if low > 1.0 || high < 1.0 {
        Class::Moved
    } else if low >= 1.0 / SIGMA_BAND && high <= SIGMA_BAND {
        Class::Stable
    } else {
        Class::Undecided
    }
}

/// The two-sided interval of sigma_b / sigma_a at SIGMA_CONFIDENCE for
/// independent samples of sizes n_b and n_a, from the F distribution.
pub fn f_interval(sigma_a: f64, n_a: usize, sigma_b: f64, n_b: usize) -> Result<(f64, f64)> {
    use statrs::distribution::{ContinuousCDF, FisherSnedecor};
    if n_a < 2 || n_b < 2 || !(sigma_a > 0.0) {
        bail!("a sigma ratio needs two sigmas of at least 2 samples, the first above zero (n {n_a} and {n_b}, sigma {sigma_a})");
    }
    let f = FisherSnedecor::new((n_b - 1) as f64, (n_a - 1) as f64).map_err(|e| anyhow!("F distribution: {e}"))?;
    let tail = (1.0 - SIGMA_CONFIDENCE) / 2.0;
    let ratio = sigma_b / sigma_a;
    Ok((ratio / f.inverse_cdf(1.0 - tail).sqrt(), ratio / f.inverse_cdf(tail).sqrt()))
}

/// The percentile interval of sigma_b / sigma_a at SIGMA_CONFIDENCE over
/// resamples of the paired samples, from a fixed seed.
pub fn bootstrap_interval(pairs: &[(f64, f64)]) -> Result<(f64, f64)> {
    if pairs.len() < 3 {
        bail!("a paired bootstrap needs at least 3 pairs, not {}", pairs.len());
    }
    let mut state = BOOTSTRAP_SEED;
    let mut ratios = Vec::with_capacity(BOOTSTRAP_DRAWS);
    let mut a = vec![0.0; pairs.len()];
    let mut b = vec![0.0; pairs.len()];
    for _ in 0..BOOTSTRAP_DRAWS {
        for k in 0..pairs.len() {
            let pick = (splitmix(&mut state) % pairs.len() as u64) as usize;
            a[k] = pairs[pick].0;
            b[k] = pairs[pick].1;
        }
        let (sa, sb) = (sample_sigma(&a), sample_sigma(&b));
        if sa > 0.0 {
            ratios.push(sb / sa);
        }
    }
    if ratios.len() < BOOTSTRAP_DRAWS / 2 {
        bail!("the first run's sigma is zero in most resamples");
    }
    ratios.sort_by(|x, y| x.partial_cmp(y).unwrap());
    let tail = (1.0 - SIGMA_CONFIDENCE) / 2.0;
    let at = |q: f64| ratios[((q * (ratios.len() - 1) as f64).round() as usize).min(ratios.len() - 1)];
    Ok((at(tail), at(1.0 - tail)))
}

/// SplitMix64, a small fixed-seed generator for the bootstrap.
fn splitmix(state: &mut u64) -> u64 {
    *state = state.wrapping_add(0x9E37_79B9_7F4A_7C15);
    let mut z = *state;
    z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
    z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
    z ^ (z >> 31)
}

fn sample_sigma(values: &[f64]) -> f64 {
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

/// One figure of one side: a table point, or a sigma with its samples.
#[derive(Clone, Debug)]
pub enum Value {
    /// ns
    Table(f64),
    /// ps, with the sample count and (seed, value in ns) of every sample
    Sigma { sigma: f64, n: usize, samples: Vec<(u64, f64)> },
}

/// Where a figure stands: table id (CELL/PIN/RELATED/TIMING_TYPE[/WHEN]:TABLE)
/// and point, its index values in units of 1e-9 as grid keys are.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Place {
    pub table: String,
    pub point: (i64, Option<i64>),
}

fn point_of(index_1: f64, index_2: Option<f64>) -> (i64, Option<i64>) {
    let (x, y): Key = key(index_1, index_2.unwrap_or(0.0));
    (x, index_2.map(|_| y))
}

/// One side of a diff, read from a folder.
#[derive(Clone, Debug)]
pub struct Side {
    pub folder: PathBuf,
    /// run, mc or samples
    pub source: &'static str,
    pub figures: BTreeMap<Place, (Kind, Value)>,
    /// deck key components by name, as digests or values
    pub components: BTreeMap<String, String>,
}

impl Side {
    /// Tables or sigmas: what can be compared with what.
    fn holds(&self) -> &'static str {
        if self.source == "mc" {
            "sigmas"
        } else {
            "tables"
        }
    }
}

/// Read a run folder of `codrift run` or `codrift mc`, or a folder of stamped samples.
pub fn read_side(folder: &Path) -> Result<Side> {
    if !folder.is_dir() {
        bail!("{} is not a folder", folder.display());
    }
    if folder.join("manifest.json").exists() {
        let manifest = Manifest::verify(folder)?;
        if folder.join("mc").is_dir() {
            return read_mc(folder, &manifest);
        }
        return read_run(folder, &manifest);
    }
    read_samples(folder)
}

fn sha(text: &str) -> String {
    use sha2::{Digest, Sha256};
    Sha256::digest(text.as_bytes()).iter().map(|b| format!("{b:02x}")).collect()
}

/// Components a run's manifest records, in the stamp's names.
fn run_components(manifest: &Manifest) -> Result<BTreeMap<String, String>> {
    let mut components = BTreeMap::new();
    components.insert("ngspice".to_string(), sha(&manifest.ngspice));
    components.insert("options".to_string(), format!("reltol={} method={}", manifest.reltol, manifest.method));
    components.insert("corner".to_string(), manifest.corner.clone());
    components.insert("temperature".to_string(), format!("{} °C", manifest.temperature));
    components.insert("supply".to_string(), format!("{} V", manifest.vdd));
    let root = std::env::var("PDK_ROOT").unwrap_or_default();
    for (path, sum) in &manifest.model_files {
        let name = if root.is_empty() { path.clone() } else { path.replacen(&root, "$PDK_ROOT", 1) };
        components.insert(format!("model {name}"), sum.clone());
    }
    for cell in &manifest.cells {
        let subckt = crate::kit::Kit::subckt(Path::new(&manifest.netlist), cell).with_context(|| format!("the run's netlist for {cell}"))?;
        components.insert(format!("netlist {cell}"), sha(&subckt));
    }
    Ok(components)
}

fn read_tables(figures: &mut BTreeMap<Place, (Kind, Value)>, cell: &str, text: &str, file: &Path) -> Result<()> {
    let (_, cells) = crate::liberty::read::read_library(text, &[cell]).with_context(|| format!("{}", file.display()))?;
    for arc in &cells[0].arcs {
        let id = match &arc.when {
            Some(when) => format!("{cell}/{}/{}/{}/{when}", arc.pin, arc.related_pin, arc.timing_type),
            None => format!("{cell}/{}/{}/{}", arc.pin, arc.related_pin, arc.timing_type),
        };
        for table in &arc.tables {
            let kind = Kind::of_table(&table.kind, &arc.timing_type).with_context(|| format!("{}: {id}", file.display()))?;
            if table.values.len() != table.index_1.len() {
                bail!("{}: {id} {} holds {} rows for {} index_1 values", file.display(), table.kind, table.values.len(), table.index_1.len());
            }
            for (i, row) in table.values.iter().enumerate() {
                let columns = table.index_2.len().max(1);
                if row.len() != columns {
                    bail!("{}: {id} {} row {} holds {} values for {columns} index_2 values", file.display(), table.kind, i + 1, row.len());
                }
                for (j, value) in row.iter().enumerate() {
                    if !value.is_finite() {
                        bail!("{}: {id} {} holds a value that is not a number", file.display(), table.kind);
                    }
                    let place = Place { table: format!("{id}:{}", table.kind), point: point_of(table.index_1[i], table.index_2.get(j).copied()) };
                    if figures.insert(place, (kind, Value::Table(*value))).is_some() {
                        bail!("{}: {id} {} holds one point twice", file.display(), table.kind);
                    }
                }
            }
        }
    }
    Ok(())
}

/// The tables of a results file, for a run that wrote no Liberty (`codrift corners`).
fn read_results(figures: &mut BTreeMap<Place, (Kind, Value)>, result: &crate::results::CellResult, file: &Path) -> Result<()> {
    for arc in &result.arcs {
        let id = crate::results::arc_id(&result.cell, arc);
        let mut points: Vec<(f64, Option<f64>, Vec<(&str, f64)>)> = arc.delays.iter().map(|r| (r.slew, Some(r.load), r.tables())).collect();
        let pulse = arc.timing_type == "min_pulse_width";
        points.extend(arc.constraints.iter().map(|r| (r.data_slew, if pulse { None } else { Some(r.clock_slew) }, r.tables())));
        for (x, y, tables) in points {
            for (table, value) in tables {
                let kind = Kind::of_table(table, &arc.timing_type).with_context(|| format!("{}: {id}", file.display()))?;
                if !value.is_finite() {
                    bail!("{}: {id} {table} holds a value that is not a number", file.display());
                }
                let place = Place { table: format!("{id}:{table}"), point: point_of(x, y) };
                if figures.insert(place, (kind, Value::Table(value))).is_some() {
                    bail!("{}: {id} {table} holds one point twice", file.display());
                }
            }
        }
    }
    Ok(())
}

fn read_run(folder: &Path, manifest: &Manifest) -> Result<Side> {
    let mut figures = BTreeMap::new();
    for cell in &manifest.cells {
        let file = folder.join("liberty").join(format!("{cell}__{}.lib", manifest.corner));
        let results = folder.join("results").join(format!("{cell}.json"));
        if !file.exists() && !folder.join("liberty").exists() && results.is_file() {
            read_results(&mut figures, &crate::results::CellResult::load(&results)?, &results)?;
            continue;
        }
        let text = std::fs::read_to_string(&file).with_context(|| format!("{}", file.display()))?;
        read_tables(&mut figures, cell, &text, &file)?;
    }
    Ok(Side { folder: folder.to_path_buf(), source: "run", figures, components: run_components(manifest)? })
}

fn read_samples(folder: &Path) -> Result<Side> {
    let mut figures = BTreeMap::new();
    let mut components = BTreeMap::new();
    let mut files: Vec<PathBuf> = std::fs::read_dir(folder)
        .with_context(|| format!("{}", folder.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().map(|e| e == "lib").unwrap_or(false))
        .collect();
    files.sort();
    let mut read = 0;
    for file in files {
        let text = std::fs::read_to_string(&file).with_context(|| format!("{}", file.display()))?;
        let stamp = Stamp::parse(&text).with_context(|| format!("{} is not a stamped sample", file.display()))?;
        // the merged library repeats the cells' own files
        if stamp.cells.len() != 1 {
            continue;
        }
        let cell = &stamp.cells[0];
        components.insert("corner".to_string(), stamp.corner.clone());
        for (name, sum) in &stamp.inputs {
            if name == "ngspice" || name == ".spiceinit" || name.starts_with("model ") || name.starts_with("netlist ") {
                components.insert(name.clone(), sum.clone());
            }
        }
        let body = &text[text.find("*/").map(|i| i + 2).unwrap_or(0)..];
        read_tables(&mut figures, cell, body.trim_start(), &file)?;
        read += 1;
    }
    if read == 0 {
        bail!("{} holds no run's manifest.json and no stamped sample of one cell", folder.display());
    }
    Ok(Side { folder: folder.to_path_buf(), source: "samples", figures, components })
}

fn read_mc(folder: &Path, manifest: &Manifest) -> Result<Side> {
    let cells: Vec<McCell> = crate::mc::read_run(folder)?;
    let mut figures = BTreeMap::new();
    for cell in &cells {
        for (f, result) in cell.figures.iter().enumerate() {
            let Some(stats) = &result.stats else { continue };
            let figure = &result.figure;
            let samples: Vec<(u64, f64)> = cell.samples.iter().filter_map(|s| s.values.get(f).copied().flatten().map(|v| (s.seed, v))).collect();
            let place = Place { table: format!("{}:{}", figure.arc, figure.table), point: point_of(figure.index_1, figure.index_2) };
            figures.insert(place, (Kind::Sigma, Value::Sigma { sigma: stats.summary.sigma, n: stats.summary.n, samples }));
        }
    }
    let mut components = run_components(manifest)?;
    components.insert("base seeds".to_string(), cells.iter().map(|c| format!("{} {}", c.cell, c.base_seed)).collect::<Vec<_>>().join(", "));
    Ok(Side { folder: folder.to_path_buf(), source: "mc", figures, components })
}

/// One compared point.
#[derive(Clone, Debug, Serialize)]
pub struct Row {
    pub table: String,
    pub index_1: f64,
    pub index_2: Option<f64>,
    pub kind: Kind,
    pub class: Class,
    /// ns for tables, ps for sigmas
    pub a: f64,
    pub b: f64,
    /// b - a in ps for tables; b / a for sigmas
    pub delta: f64,
    /// delta over |a| for delays and slews, ratio - 1 for sigmas
    pub relative: Option<f64>,
    /// the sigma ratio's interval
    #[serde(skip_serializing_if = "Option::is_none")]
    pub interval: Option<(f64, f64)>,
    pub miss: Option<String>,
}

/// What the command was asked to hold.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub enum Expect {
    #[default]
    Nothing,
    Slower,
    Faster,
}

#[derive(Clone, Debug, Default)]
pub struct Rules {
    pub require_all: bool,
    pub expect: Expect,
    pub fail_on_moved: bool,
    /// a prefix of signoff/pending's rows, and the rows under it: a point that
    /// misses and is listed there does not fail, and a listed point that passes does
    pub listed: Option<(String, Vec<String>)>,
}

/// A point's key on signoff/pending: PREFIX:CELL/PIN/RELATED/TIMING_TYPE:TABLE@INDEX_1[,INDEX_2].
pub fn pending_key(prefix: &str, table: &str, index_1: f64, index_2: Option<f64>) -> String {
    match index_2 {
        Some(y) => format!("{prefix}:{table}@{index_1},{y}"),
        None => format!("{prefix}:{table}@{index_1}"),
    }
}

/// The whole comparison.
#[derive(Clone, Debug, Serialize)]
pub struct Comparison {
    pub a: String,
    pub b: String,
    /// (component, A's, B's) for every component both sides record that differs
    pub components: Vec<(String, String, String)>,
    /// (side, component) recorded on one side only
    pub recorded_once: Vec<(String, String)>,
    pub rows: Vec<Row>,
    /// places found on one side only: (side, table, point)
    pub one_sided: Vec<(String, String, String)>,
    pub misses: Vec<String>,
}

fn point_text(point: (i64, Option<i64>)) -> (f64, Option<f64>) {
    (point.0 as f64 / 1e9, point.1.map(|y| y as f64 / 1e9))
}

pub fn point_name(index_1: f64, index_2: Option<f64>) -> String {
    match index_2 {
        Some(y) => format!("({index_1}, {y})"),
        None => format!("({index_1})"),
    }
}

/// Compare B against A under `rules`.
pub fn compare(a: &Side, b: &Side, rules: &Rules) -> Result<Comparison> {
    if a.holds() != b.holds() {
        bail!("{} holds {} ({}) and {} holds {} ({}): a diff compares like with like", a.folder.display(), a.holds(), a.source, b.folder.display(), b.holds(), b.source);
    }
    if rules.expect != Expect::Nothing && a.holds() == "sigmas" {
        bail!("--expect applies to delays and slews, not to sigmas");
    }
    let same_seeds = a.components.get("base seeds").is_some() && a.components.get("base seeds") == b.components.get("base seeds");

    // components that both sides record and that differ; the others by side
    let mut components = Vec::new();
    let mut recorded_once = Vec::new();
    for (name, x) in &a.components {
        match b.components.get(name) {
            Some(y) if y != x => components.push((name.clone(), x.clone(), y.clone())),
            Some(_) => {}
            None => recorded_once.push(("A".to_string(), name.clone())),
        }
    }
    for name in b.components.keys().filter(|n| !a.components.contains_key(*n)) {
        recorded_once.push(("B".to_string(), name.clone()));
    }

    let mut rows = Vec::new();
    let mut misses = Vec::new();
    let mut one_sided = Vec::new();
    for (place, (kind, value)) in &a.figures {
        let (index_1, index_2) = point_text(place.point);
        let Some((_, other)) = b.figures.get(place) else {
            one_sided.push(("A".to_string(), place.table.clone(), point_name(index_1, index_2)));
            continue;
        };
        let row = match (value, other) {
            (Value::Table(x), Value::Table(y)) => {
                let class = classify(*kind, *x, *y);
                let delta = (y - x) * 1e3;
                let relative = if kind.relative() && *x != 0.0 { Some((y - x) / x.abs()) } else { None };
                Row { table: place.table.clone(), index_1, index_2, kind: *kind, class, a: *x, b: *y, delta, relative, interval: None, miss: None }
            }
            (Value::Sigma { sigma: sa, n: na, samples: pa }, Value::Sigma { sigma: sb, n: nb, samples: pb }) => {
                let interval = if same_seeds {
                    let by_seed: BTreeMap<u64, f64> = pa.iter().copied().collect();
                    let pairs: Vec<(f64, f64)> = pb.iter().filter_map(|(seed, v)| by_seed.get(seed).map(|u| (*u, *v))).collect();
                    bootstrap_interval(&pairs).with_context(|| format!("{} at {}", place.table, point_name(index_1, index_2)))?
                } else {
                    f_interval(*sa, *na, *sb, *nb).with_context(|| format!("{} at {}", place.table, point_name(index_1, index_2)))?
                };
                let class = classify_sigma(interval.0, interval.1, *sa, *sb);
                let ratio = sb / sa;
                Row { table: place.table.clone(), index_1, index_2, kind: Kind::Sigma, class, a: *sa, b: *sb, delta: ratio, relative: Some(ratio - 1.0), interval: Some(interval), miss: None }
            }
            _ => bail!("{}: a table against a sigma", place.table),
        };
        rows.push(row);
    }
    for place in b.figures.keys().filter(|p| !a.figures.contains_key(*p)) {
        let (index_1, index_2) = point_text(place.point);
        one_sided.push(("B".to_string(), place.table.clone(), point_name(index_1, index_2)));
    }

    // misses under the rules
    for row in &mut rows {
        let name = format!("{} at {}", row.table, point_name(row.index_1, row.index_2));
        let mut miss = None;
        if rules.fail_on_moved && matches!(row.class, Class::Moved | Class::SignFlipped) {
            miss = Some(format!("{name}: {}, {}", row.class.name(), delta_text(row)));
        }
        if matches!(row.kind, Kind::Delay | Kind::Slew) {
            let wrong = match rules.expect {
                Expect::Nothing => false,
                Expect::Slower => !(row.class == Class::Moved && row.delta > 0.0),
                Expect::Faster => !(row.class == Class::Moved && row.delta < 0.0),
            };
            if wrong {
                let want = if rules.expect == Expect::Slower { "slower" } else { "faster" };
                miss = Some(format!("{name}: expected {want}, {}, {}", row.class.name(), delta_text(row)));
            }
        }
        // a miss listed on signoff/pending stands there, and a listed point that passes must leave
        if let Some((prefix, keys)) = &rules.listed {
            let listed = keys.iter().any(|k| *k == pending_key(prefix, &row.table, row.index_1, row.index_2));
            match (&miss, listed) {
                (Some(m), true) => {
                    row.miss = Some(format!("{m}; listed in signoff/pending"));
                    continue;
                }
                (None, true) => miss = Some(format!("{name}: passes, but {} stands on signoff/pending: remove the row", pending_key(prefix, &row.table, row.index_1, row.index_2))),
                _ => {}
            }
        }
        if let Some(m) = &miss {
            misses.push(m.clone());
        }
        row.miss = miss;
    }
    if let Some((prefix, keys)) = &rules.listed {
        for key in keys.iter().filter(|k| !rows.iter().any(|r| pending_key(prefix, &r.table, r.index_1, r.index_2) == **k)) {
            misses.push(format!("{key} stands on signoff/pending, but the diff holds no such point"));
        }
    }
    if rules.require_all {
        for (side, table, point) in &one_sided {
            misses.push(format!("{table} at {point}: only in {side}"));
        }
    }
    Ok(Comparison { a: a.folder.display().to_string(), b: b.folder.display().to_string(), components, recorded_once, rows, one_sided, misses })
}

pub fn delta_text(row: &Row) -> String {
    match row.kind {
        Kind::Sigma => {
            let (low, high) = row.interval.unwrap_or((f64::NAN, f64::NAN));
            format!("sigma {:.3} ps against {:.3} ps, ratio {:.3} (99% interval {low:.3} to {high:.3})", row.b, row.a, row.delta)
        }
        Kind::Delay | Kind::Slew => format!("{:.3} ps against {:.3} ps, {:+.3} ps ({:+.3} percent)", row.b * 1e3, row.a * 1e3, row.delta, row.relative.unwrap_or(f64::NAN) * 100.0),
        _ => format!("{:.3} ps against {:.3} ps, {:+.3} ps", row.b * 1e3, row.a * 1e3, row.delta),
    }
}

/// The value a histogram draws: percent for delays, slews and sigmas, ps otherwise.
fn drawn(row: &Row) -> f64 {
    if row.kind.relative() {
        row.relative.unwrap_or(0.0) * 100.0
    } else {
        row.delta
    }
}

fn unit(kind: Kind) -> &'static str {
    if kind.relative() {
        "percent"
    } else {
        "ps"
    }
}

/// Histogram bins of one kind: (low edge, width, counts by class).
pub fn histogram(rows: &[&Row], bins: usize) -> (f64, f64, Vec<BTreeMap<Class, usize>>) {
    let values: Vec<f64> = rows.iter().map(|r| drawn(r)).collect();
    let low = values.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let (low, high) = if !(high > low) { (low - 0.5, low + 0.5) } else { (low, high) };
    let width = (high - low) / bins as f64;
    let mut counts = vec![BTreeMap::new(); bins];
    for (row, value) in rows.iter().zip(values) {
        let bin = (((value - low) / width) as usize).min(bins - 1);
        *counts[bin].entry(row.class).or_insert(0) += 1;
    }
    (low, width, counts)
}

fn kinds(rows: &[Row]) -> Vec<Kind> {
    rows.iter().map(|r| r.kind).collect::<BTreeSet<_>>().into_iter().collect()
}

/// The terminal's histograms, one for each kind, with a count by class.
pub fn terminal_histograms(rows: &[Row]) -> String {
    let mut text = String::new();
    for kind in kinds(rows) {
        let of: Vec<&Row> = rows.iter().filter(|r| r.kind == kind).collect();
        let (low, width, counts) = histogram(&of, 12);
        let most = counts.iter().map(|c| c.values().sum::<usize>()).max().unwrap_or(1).max(1);
        let _ = writeln!(text, "{} deltas ({}), s stable, m moved, f sign-flipped, u undecided:", kind.name(), unit(kind));
        for (i, count) in counts.iter().enumerate() {
            let mut bar = String::new();
            for (class, mark) in [(Class::Stable, 's'), (Class::Moved, 'm'), (Class::SignFlipped, 'f'), (Class::Undecided, 'u')] {
                let n = count.get(&class).copied().unwrap_or(0);
                let length = if n == 0 { 0 } else { (n * 40).div_ceil(most) };
                bar.extend(std::iter::repeat(mark).take(length));
            }
            let total: usize = count.values().sum();
            let _ = writeln!(text, "  {:>10.3} to {:>10.3} {:>6} {bar}", low + width * i as f64, low + width * (i + 1) as f64, total);
        }
    }
    text
}

/// Counts by class, and by kind and class.
pub fn counts(rows: &[Row]) -> BTreeMap<(Kind, Class), usize> {
    let mut counts = BTreeMap::new();
    for row in rows {
        *counts.entry((row.kind, row.class)).or_insert(0) += 1;
    }
    counts
}

/// The report: components, one row for each table, then every point that is not stable.
pub fn report(comparison: &Comparison) -> String {
    let mut text = format!("# codrift diff\n\nB is {} held against A, {}.\n\n", comparison.b, comparison.a);
    let _ = writeln!(text, "## What changed\n");
    if comparison.components.is_empty() {
        let _ = writeln!(text, "No deck key component recorded on both sides differs.\n");
    } else {
        let _ = writeln!(text, "| component | A | B |\n|---|---|---|");
        for (name, x, y) in &comparison.components {
            let _ = writeln!(text, "| {name} | {} | {} |", short(x), short(y));
        }
        text.push('\n');
    }
    for side in ["A", "B"] {
        let names: Vec<&str> = comparison.recorded_once.iter().filter(|(s, _)| s == side).map(|(_, n)| n.as_str()).collect();
        if !names.is_empty() {
            let _ = writeln!(text, "Recorded by {side} only: {}.\n", names.join(", "));
        }
    }
    let _ = writeln!(text, "## Tables\n\nDeltas are B minus A in ps, and B over A for sigmas.\n");
    let _ = writeln!(text, "| table | kind | points | stable | moved | sign-flipped | undecided | largest delta | at | median delta |\n|---|---|---|---|---|---|---|---|---|---|");
    let mut tables: BTreeMap<&str, Vec<&Row>> = BTreeMap::new();
    for row in &comparison.rows {
        tables.entry(row.table.as_str()).or_default().push(row);
    }
    for (table, rows) in &tables {
        let count = |c: Class| rows.iter().filter(|r| r.class == c).count();
        let kind = rows[0].kind;
        let size = |r: &Row| if kind == Kind::Sigma { (r.delta - 1.0).abs() } else { r.delta.abs() };
        let largest = rows.iter().max_by(|x, y| size(x).partial_cmp(&size(y)).unwrap()).unwrap();
        let mut deltas: Vec<f64> = rows.iter().map(|r| r.delta).collect();
        deltas.sort_by(|x, y| x.partial_cmp(y).unwrap());
        let median = if deltas.len() % 2 == 1 { deltas[deltas.len() / 2] } else { 0.5 * (deltas[deltas.len() / 2 - 1] + deltas[deltas.len() / 2]) };
        let _ = writeln!(
            text,
            "| {table} | {} | {} | {} | {} | {} | {} | {:+.3} | {} | {:+.3} |",
            kind.name(),
            rows.len(),
            count(Class::Stable),
            count(Class::Moved),
            count(Class::SignFlipped),
            count(Class::Undecided),
            largest.delta,
            point_name(largest.index_1, largest.index_2),
            median
        );
    }
    let shown: Vec<&Row> = comparison.rows.iter().filter(|r| r.class != Class::Stable).collect();
    let _ = writeln!(text, "\n## Points that are not stable\n");
    if shown.is_empty() {
        let _ = writeln!(text, "None.");
    } else {
        let _ = writeln!(text, "| table | point | class | delta |\n|---|---|---|---|");
        for row in shown {
            let _ = writeln!(text, "| {} | {} | {} | {} |", row.table, point_name(row.index_1, row.index_2), row.class.name(), delta_text(row));
        }
    }
    let _ = writeln!(text, "\n## Points on one side only\n");
    if comparison.one_sided.is_empty() {
        let _ = writeln!(text, "None.");
    } else {
        let _ = writeln!(text, "| side | table | point |\n|---|---|---|");
        for (side, table, point) in &comparison.one_sided {
            let _ = writeln!(text, "| {side} | {table} | {point} |");
        }
    }
    if !comparison.misses.is_empty() {
        let _ = writeln!(text, "\n## Misses\n");
        for miss in &comparison.misses {
            let _ = writeln!(text, "- {miss}");
        }
    }
    let _ = writeln!(text, "\n## Counts\n\n{}", count_line(comparison));
    text
}

fn short(value: &str) -> String {
    if value.len() == 64 && value.chars().all(|c| c.is_ascii_hexdigit()) {
        format!("`{}`", &value[..12])
    } else {
        value.to_string()
    }
}

/// The closing line: points by class, one-sided points and misses.
pub fn count_line(comparison: &Comparison) -> String {
    let count = |c: Class| comparison.rows.iter().filter(|r| r.class == c).count();
    format!(
        "{} points: {} stable, {} moved, {} sign-flipped, {} undecided; {} on one side only; {} misses",
        comparison.rows.len(),
        count(Class::Stable),
        count(Class::Moved),
        count(Class::SignFlipped),
        count(Class::Undecided),
        comparison.one_sided.len(),
        comparison.misses.len()
    )
}

/// Draw the histogram of each kind as an SVG, bars stacked by class.
pub fn draw_histograms(rows: &[Row], path: &Path) -> Result<()> {
    use plotters::prelude::*;
    let kinds = kinds(rows);
    let panels = kinds.len().max(1);
    let root = SVGBackend::new(path, (720, 300 * panels as u32)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| anyhow!("{e}"))?;
    let areas = root.split_evenly((panels, 1));
    let colours = [(Class::Stable, RGBColor(120, 160, 200)), (Class::Moved, RGBColor(220, 120, 40)), (Class::SignFlipped, RGBColor(180, 30, 30)), (Class::Undecided, RGBColor(150, 150, 150))];
    for (kind, area) in kinds.iter().zip(areas.iter()) {
        let of: Vec<&Row> = rows.iter().filter(|r| r.kind == *kind).collect();
        let (low, width, counts) = histogram(&of, 20);
        let most = counts.iter().map(|c| c.values().sum::<usize>()).max().unwrap_or(1).max(1);
        let mut chart = ChartBuilder::on(area)
            .caption(format!("{} deltas, B against A ({})", kind.name(), unit(*kind)), ("sans-serif", 16))
            .margin(10)
            .x_label_area_size(30)
            .y_label_area_size(40)
            .build_cartesian_2d(low..low + width * counts.len() as f64, 0.0..(most as f64 * 1.1))
            .map_err(|e| anyhow!("{e}"))?;
        chart.configure_mesh().x_desc(unit(*kind)).y_desc("points").draw().map_err(|e| anyhow!("{e}"))?;
        for (i, count) in counts.iter().enumerate() {
            let x0 = low + width * i as f64;
            let mut base = 0.0;
            for (class, colour) in &colours {
                let n = count.get(class).copied().unwrap_or(0) as f64;
                if n > 0.0 {
                    chart.draw_series(std::iter::once(Rectangle::new([(x0, base), (x0 + width * 0.9, base + n)], colour.filled()))).map_err(|e| anyhow!("{e}"))?;
                    base += n;
                }
            }
        }
    }
    root.present().map_err(|e| anyhow!("{e}"))?;
    drop(root);
    // say what drew it
    let text = std::fs::read_to_string(path)?;
    let at = text.find('>').map(|i| i + 1).ok_or_else(|| anyhow!("{}: no SVG element", path.display()))?;
    std::fs::write(path, format!("{}\n<!-- Drawn by codrift diff (src/diff.rs) -->{}", &text[..at], &text[at..]))?;
    Ok(())
}

/// What `codrift diff` wrote.
pub struct DiffSummary {
    pub comparison: Comparison,
    pub folder: PathBuf,
    pub terminal: String,
}

/// Compare two folders and write runs/NAME: diff.md, diff.json and diff.svg, sealed.
pub fn diff(project: &Path, a: &Path, b: &Path, rules: &Rules, name: &str, command_line: &str) -> Result<DiffSummary> {
    let (side_a, side_b) = (read_side(a)?, read_side(b)?);
    let comparison = compare(&side_a, &side_b, rules)?;
    let run_folder = crate::manifest::start(project, name, &[])?;
    let building = run_folder.building.clone();
    std::fs::create_dir_all(&building).with_context(|| format!("run folder {}", building.display()))?;
    std::fs::write(building.join("diff.md"), report(&comparison))?;
    std::fs::write(building.join("diff.json"), serde_json::to_string_pretty(&comparison)?)?;
    if !comparison.rows.is_empty() {
        draw_histograms(&comparison.rows, &building.join("diff.svg"))?;
    }
    let cells: BTreeSet<String> = comparison.rows.iter().filter_map(|r| r.table.split('/').next().map(str::to_string)).collect();
    let mut manifest = Manifest { ngspice: "none: a diff simulates nothing".into(), ..Manifest::plain(command_line, cells.into_iter().collect()) };
    manifest.seal(&building)?;
    crate::manifest::move_into_place(&building, &run_folder.folder)?;
    let terminal = format!("{}{}", terminal_histograms(&comparison.rows), count_line(&comparison));
    Ok(DiffSummary { comparison, folder: run_folder.folder.clone(), terminal })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn side(source: &'static str, figures: Vec<(&str, f64, Option<f64>, Kind, f64)>) -> Side {
        let figures = figures.into_iter().map(|(table, x, y, kind, value)| (Place { table: table.into(), point: point_of(x, y) }, (kind, Value::Table(value)))).collect();
        Side { folder: PathBuf::from(source), source, figures, components: BTreeMap::new() }
    }

    #[test]
    fn each_floor_just_inside_and_just_past_in_both_directions() {
        // (kind, A in ns, offset in ns, class): 0.2 ps below 100 ps, 0.2 percent above it, 0.5 ps for constraints
        let cases = [
            (Kind::Delay, 0.050, 0.000199, Class::Stable),
            (Kind::Delay, 0.050, 0.000201, Class::Moved),
            (Kind::Slew, 0.050, -0.000199, Class::Stable),
            (Kind::Slew, 0.050, -0.000201, Class::Moved),
            (Kind::Delay, 0.500, 0.000999, Class::Stable),
            (Kind::Delay, 0.500, 0.001001, Class::Moved),
            (Kind::Slew, 0.500, -0.000999, Class::Stable),
            (Kind::Slew, 0.500, -0.001001, Class::Moved),
            (Kind::Constraint, 0.080, 0.000499, Class::Stable),
            (Kind::Constraint, 0.080, 0.000501, Class::Moved),
            (Kind::Constraint, -0.080, -0.000499, Class::Stable),
            (Kind::Constraint, -0.080, -0.000501, Class::Moved),
            (Kind::PulseWidth, 0.067, 0.000499, Class::Stable),
            (Kind::PulseWidth, 0.067, -0.000501, Class::Moved),
        ];
        for (kind, a, offset, class) in cases {
            assert_eq!(classify(kind, a, a + offset), class, "{kind:?} {a} + {offset}");
        }
        // 1000 ps: the 0.2 percent branch, 2 ps
        assert_eq!(classify(Kind::Delay, 1.0, 1.0019), Class::Stable);
        assert_eq!(classify(Kind::Delay, 1.0, 1.0021), Class::Moved);
    }

    #[test]
    fn sign_flips_in_both_orders_and_zero_is_no_sign() {
        assert_eq!(classify(Kind::Constraint, 0.010, -0.010), Class::SignFlipped);
        assert_eq!(classify(Kind::Constraint, -0.010, 0.010), Class::SignFlipped);
        // exactly zero has no sign: a move
        assert_eq!(classify(Kind::Constraint, 0.0, 0.010), Class::Moved);
        assert_eq!(classify(Kind::Constraint, 0.010, 0.0), Class::Moved);
        assert_eq!(classify(Kind::Constraint, 0.0, 0.0), Class::Stable);
        // one side within the floor of zero: a move, not a flip
        assert_eq!(classify(Kind::Constraint, 0.0004, -0.010), Class::Moved);
        assert_eq!(classify(Kind::Constraint, -0.010, 0.0004), Class::Moved);
        // both within the floor across zero: stable
        assert_eq!(classify(Kind::Constraint, 0.0002, -0.0002), Class::Stable);
    }

    #[test]
    fn the_f_interval_matches_mpmath() {
        // mpmath 1.3.0, 30 digits, by inverting the regularised incomplete beta:
        // F(199, 99) quantiles 1.593113714177 (0.995) and 0.646497331765 (0.005);
        // for sigmas 2.0 ps of 100 samples and 2.3 ps of 200, 0.911117634161 to 1.430258284316
        let (low, high) = f_interval(2.0, 100, 2.3, 200).unwrap();
        assert!((low - 0.911117634161).abs() < 1e-6 && (high - 1.430258284316).abs() < 1e-6, "{low} {high}");
        assert_eq!(classify_sigma(low, high, 2.0, 2.3), Class::Undecided);
        // the same ratio the other way round
        let (low, high) = f_interval(2.3, 200, 2.0, 100).unwrap();
        assert!((low - 1.0 / 1.430258284316).abs() < 1e-6 && (high - 1.0 / 0.911117634161).abs() < 1e-6, "{low} {high}");
        // 7 and 7 degrees of freedom: the 0.995 quantile is 8.885389 (mpmath)
        let (low, high) = f_interval(1.0, 8, 1.0, 8).unwrap();
        assert!((high - 8.885389029419f64.sqrt()).abs() < 1e-6 && (low - 1.0 / 8.885389029419f64.sqrt()).abs() < 1e-6, "{low} {high}");
        assert!(f_interval(0.0, 100, 1.0, 100).is_err());
        assert!(f_interval(1.0, 1, 1.0, 100).is_err());
    }

    #[test]
    fn sigma_classes_at_each_edge() {
        assert_eq!(classify_sigma(1.01, 1.2, 2.0, 2.2), Class::Moved);
        assert_eq!(classify_sigma(0.8, 0.99, 2.0, 1.8), Class::Moved);
        assert_eq!(classify_sigma(0.78, 1.29, 2.0, 2.0), Class::Stable);
        assert_eq!(classify_sigma(0.76, 1.29, 2.0, 2.0), Class::Undecided);
        assert_eq!(classify_sigma(0.78, 1.31, 2.0, 2.0), Class::Undecided);
        // both below 0.1 ps: stable, even when the interval excludes 1
        assert_eq!(classify_sigma(1.5, 3.0, 0.05, 0.09), Class::Stable);
        assert_eq!(classify_sigma(1.5, 3.0, 0.05, 0.11), Class::Moved);
    }

    /// Normal draws from a fixed seed (Box-Muller on SplitMix64).
    fn draws(count: usize, sigma: f64, seed: u64) -> Vec<f64> {
        let mut state = seed;
        let mut uniform = || (splitmix(&mut state) >> 11) as f64 / (1u64 << 53) as f64;
        (0..count).map(|_| sigma * (-2.0 * (1.0 - uniform()).ln()).sqrt() * (2.0 * std::f64::consts::PI * uniform()).cos()).collect()
    }

    #[test]
    fn eight_against_eight_is_never_stable() {
        // equal true sigmas: the interval spans a factor of 2.98 each way, so no
        // pair is stable; a pair lands beyond it about once in a hundred, by
        // the interval's own 99 percent
        let limit = 8.885389029419f64.sqrt();
        let mut undecided = 0;
        for seed in 0..200u64 {
            let a = draws(8, 2.0, 2 * seed + 1);
            let b = draws(8, 2.0, 2 * seed + 2);
            let (sa, sb) = (sample_sigma(&a), sample_sigma(&b));
            let (low, high) = f_interval(sa, 8, sb, 8).unwrap();
            assert!(high / low > limit * limit * 0.999, "{low} {high}");
            match classify_sigma(low, high, sa, sb) {
                Class::Undecided => undecided += 1,
                Class::Moved => assert!(sb / sa > limit || sa / sb > limit, "seed {seed}: {sa} {sb}"),
                other => panic!("seed {seed}: {other:?} for {sa} and {sb}"),
            }
        }
        eprintln!("{undecided} of 200 pairs undecided, the rest moved");
        assert!(undecided >= 194, "{undecided} of 200 undecided");
    }

    #[test]
    fn the_paired_bootstrap_sees_a_doubling_and_not_a_copy() {
        let a = draws(100, 2.0, 5);
        // a copy with a little noise of its own: stable
        let same: Vec<(f64, f64)> = a.iter().zip(draws(100, 0.2, 7)).map(|(v, w)| (*v, *v + w)).collect();
        let (low, high) = bootstrap_interval(&same).unwrap();
        assert!(low < 1.0 && high > 1.0 && low > 1.0 / SIGMA_BAND && high < SIGMA_BAND, "{low} {high}");
        assert_eq!(classify_sigma(low, high, 2.0, 2.0), Class::Stable);
        // an exact scaling by 1.001 is seen in every resample
        let scaled: Vec<(f64, f64)> = a.iter().map(|v| (*v, 1.001 * v)).collect();
        let (low, high) = bootstrap_interval(&scaled).unwrap();
        assert!((low - 1.001).abs() < 1e-9 && (high - 1.001).abs() < 1e-9, "{low} {high}");
        let doubled: Vec<(f64, f64)> = a.iter().zip(draws(100, 0.2, 6)).map(|(v, w)| (*v, 2.0 * v + w)).collect();
        let (low, high) = bootstrap_interval(&doubled).unwrap();
        assert!(low > 1.8 && high < 2.2, "{low} {high}");
        assert_eq!(classify_sigma(low, high, 2.0, 4.0), Class::Moved);
        assert!(bootstrap_interval(&same[..2]).is_err());
    }

    #[test]
    fn one_sided_points_are_listed_and_missed_only_under_require_all() {
        let a = side("run", vec![("c/Q/CLK/rising_edge:cell_rise", 0.1, Some(0.01), Kind::Delay, 0.2), ("c/Q/CLK/rising_edge:cell_rise", 0.2, Some(0.01), Kind::Delay, 0.3)]);
        let b = side("samples", vec![("c/Q/CLK/rising_edge:cell_rise", 0.1, Some(0.01), Kind::Delay, 0.2), ("c/Q/CLK/rising_edge:cell_rise", 0.3, Some(0.01), Kind::Delay, 0.4)]);
        let plain = compare(&a, &b, &Rules::default()).unwrap();
        assert_eq!(plain.rows.len(), 1);
        assert_eq!(plain.one_sided.len(), 2);
        assert!(plain.misses.is_empty());
        let all = compare(&a, &b, &Rules { require_all: true, ..Rules::default() }).unwrap();
        assert_eq!(all.misses.len(), 2, "{:?}", all.misses);
        assert!(all.misses[0].contains("only in A") && all.misses[1].contains("only in B"));
    }

    #[test]
    fn expect_and_fail_on_moved_miss_what_they_should() {
        let a = side("run", vec![("c/Q/CLK/rising_edge:cell_rise", 0.1, Some(0.01), Kind::Delay, 0.200), ("c/Q/CLK/rising_edge:cell_fall", 0.1, Some(0.01), Kind::Delay, 0.200), ("c/D/CLK/setup_rising:rise_constraint", 0.1, Some(0.1), Kind::Constraint, 0.050)]);
        let b = side("run", vec![("c/Q/CLK/rising_edge:cell_rise", 0.1, Some(0.01), Kind::Delay, 0.210), ("c/Q/CLK/rising_edge:cell_fall", 0.1, Some(0.01), Kind::Delay, 0.190), ("c/D/CLK/setup_rising:rise_constraint", 0.1, Some(0.1), Kind::Constraint, 0.052)]);
        let slower = compare(&a, &b, &Rules { expect: Expect::Slower, ..Rules::default() }).unwrap();
        assert_eq!(slower.misses.len(), 1, "{:?}", slower.misses);
        assert!(slower.misses[0].contains("cell_fall") && slower.misses[0].contains("expected slower"));
        let faster = compare(&a, &b, &Rules { expect: Expect::Faster, ..Rules::default() }).unwrap();
        assert_eq!(faster.misses.len(), 1);
        assert!(faster.misses[0].contains("cell_rise"));
        // a stable point misses both expectations
        let same = compare(&a, &a, &Rules { expect: Expect::Slower, ..Rules::default() }).unwrap();
        assert_eq!(same.misses.len(), 2);
        let moved = compare(&a, &b, &Rules { fail_on_moved: true, ..Rules::default() }).unwrap();
        assert_eq!(moved.misses.len(), 3, "{:?}", moved.misses);
        let row = moved.rows.iter().find(|r| r.table.ends_with("rise_constraint")).unwrap();
        assert!((row.delta - 2.0).abs() < 1e-9 && row.class == Class::Moved);
        assert!(compare(&a, &a, &Rules { fail_on_moved: true, ..Rules::default() }).unwrap().misses.is_empty());
    }

    #[test]
    fn a_listed_miss_stands_and_a_listed_pass_must_leave() {
        let a = side("run", vec![("c/Q/CLK/rising_edge:cell_rise", 0.1, Some(0.01), Kind::Delay, 0.200), ("c/Q/CLK/rising_edge:cell_fall", 0.1, Some(0.01), Kind::Delay, 0.200)]);
        let b = side("run", vec![("c/Q/CLK/rising_edge:cell_rise", 0.1, Some(0.01), Kind::Delay, 0.210), ("c/Q/CLK/rising_edge:cell_fall", 0.1, Some(0.01), Kind::Delay, 0.2001)]);
        let key = pending_key("stability", "c/Q/CLK/rising_edge:cell_rise", 0.1, Some(0.01));
        assert_eq!(key, "stability:c/Q/CLK/rising_edge:cell_rise@0.1,0.01");
        let rules = |keys: Vec<String>| Rules { fail_on_moved: true, listed: Some(("stability".into(), keys)), ..Rules::default() };
        // unlisted, the moved point misses
        assert_eq!(compare(&a, &b, &rules(vec![])).unwrap().misses.len(), 1);
        // listed, it stands on the list and fails nothing
        let listed = compare(&a, &b, &rules(vec![key.clone()])).unwrap();
        assert!(listed.misses.is_empty(), "{:?}", listed.misses);
        assert!(listed.rows.iter().any(|r| r.miss.as_deref().unwrap_or("").ends_with("listed in signoff/pending")));
        // a listed point that is stable must leave the list
        let stale = pending_key("stability", "c/Q/CLK/rising_edge:cell_fall", 0.1, Some(0.01));
        let both = compare(&a, &b, &rules(vec![key, stale])).unwrap();
        assert_eq!(both.misses.len(), 1, "{:?}", both.misses);
        assert!(both.misses[0].contains("remove the row"), "{:?}", both.misses);
        // a listed point the diff does not hold
        let nowhere = compare(&a, &b, &rules(vec![pending_key("stability", "c/Q/CLK/rising_edge:cell_rise", 0.7, Some(0.01))])).unwrap();
        assert!(nowhere.misses.iter().any(|m| m.contains("no such point")), "{:?}", nowhere.misses);
    }

    #[test]
    fn tables_and_sigmas_are_not_compared() {
        let a = side("run", vec![]);
        let b = Side { source: "mc", ..side("mc", vec![]) };
        let error = compare(&a, &b, &Rules::default()).unwrap_err().to_string();
        assert!(error.contains("holds tables (run)") && error.contains("holds sigmas (mc)"), "{error}");
    }

    #[test]
    fn histogram_bins_hold_every_row_in_the_last_bin_too() {
        let row = |delta: f64, class: Class| Row { table: "t".into(), index_1: 0.1, index_2: None, kind: Kind::Constraint, class, a: 0.0, b: 0.0, delta, relative: None, interval: None, miss: None };
        let rows = [row(-1.0, Class::Moved), row(0.0, Class::Stable), row(0.1, Class::Stable), row(3.0, Class::Moved)];
        let refs: Vec<&Row> = rows.iter().collect();
        let (low, width, counts) = histogram(&refs, 4);
        assert_eq!((low, width), (-1.0, 1.0));
        let total: usize = counts.iter().map(|c| c.values().sum::<usize>()).sum();
        assert_eq!(total, 4);
        assert_eq!(counts[3].get(&Class::Moved), Some(&1));
        assert_eq!(counts[1].get(&Class::Stable), Some(&2));
    }
}
