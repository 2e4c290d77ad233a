// Timed paths from the written Liberty: arrivals, CRPR and slack under a flat derate

use crate::liberty::{lookup::lookup, read::read_library, Header, ShippedArc, ShippedCell, Table};
use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

/// A flat derate: cell delays times `late` on late paths and `early` on early ones.
/// Slews and the library's setup and hold values are not derated.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Derate {
    pub early: f64,
    pub late: f64,
}

pub const FLAT: Derate = Derate { early: 0.95, late: 1.05 };

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// One instance of the netlist: its cell and the net of each pin.
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: BTreeMap<String, usize>,
}

/// A flat netlist: instances, and ports by name with their net.
#[derive(Clone, Debug, Default)]
pub struct Netlist {
    pub instances: Vec<Instance>,
    pub inputs: BTreeMap<String, usize>,
    pub outputs: BTreeMap<String, usize>,
}

#[derive(Deserialize)]
struct YosysJson {
    modules: BTreeMap<String, YosysModule>,
}

#[derive(Deserialize)]
struct YosysModule {
    #[serde(default)]
    ports: BTreeMap<String, YosysPort>,
    #[serde(default)]
    cells: BTreeMap<String, YosysCell>,
}

#[derive(Deserialize)]
struct YosysPort {
    direction: String,
    bits: Vec<serde_json::Value>,
}

#[derive(Deserialize)]
struct YosysCell {
    #[serde(rename = "type")]
    kind: String,
    connections: BTreeMap<String, Vec<serde_json::Value>>,
}

/// A net's number from Yosys's bit list of one wire: a constant has none.
fn one_bit(bits: &[serde_json::Value], what: &str) -> Result<Option<usize>> {
    match bits {
        [serde_json::Value::Number(n)] => Ok(Some(n.as_u64().ok_or_else(|| anyhow!("{what}: bit {n} is not a net"))? as usize)),
        [serde_json::Value::String(_)] | [] => Ok(None),
        _ => bail!("{what}: {} bits, where one was expected", bits.len()),
    }
}

impl Netlist {
    /// Read module `top` of Yosys's JSON output.
    pub fn from_yosys_json(text: &str, top: &str) -> Result<Netlist> {
        let json: YosysJson = serde_json::from_str(text).context("Yosys JSON is garbled")?;
        let module = json.modules.get(top).ok_or_else(|| anyhow!("Yosys JSON has no module {top}"))?;
        let mut netlist = Netlist::default();
        for (name, port) in &module.ports {
            let Some(net) = one_bit(&port.bits, &format!("port {name}"))? else { continue };
            match port.direction.as_str() {
                "input" => netlist.inputs.insert(name.clone(), net),
                "output" => netlist.outputs.insert(name.clone(), net),
                other => bail!("port {name} has direction {other}"),
            };
        }
        for (name, cell) in &module.cells {
            let mut pins = BTreeMap::new();
            for (pin, bits) in &cell.connections {
                if let Some(net) = one_bit(bits, &format!("{name}/{pin}"))? {
                    pins.insert(pin.clone(), net);
                }
            }
            netlist.instances.push(Instance { name: name.clone(), cell: cell.kind.clone(), pins });
        }
        Ok(netlist)
    }

    /// Read a Verilog netlist through Yosys, which learns the cells from `libraries`.
    pub fn read_with_yosys(verilog: &Path, top: &str, libraries: &[&Path], scratch: &Path) -> Result<Netlist> {
        let yosys = crate::kit::which("yosys").ok_or_else(|| anyhow!("yosys is not on PATH"))?;
        std::fs::create_dir_all(scratch)?;
        let json = scratch.join(format!("{top}.json"));
        let mut script = String::new();
        for library in libraries {
            let _ = writeln!(script, "read_liberty -lib {}", library.display());
        }
        let _ = writeln!(script, "read_verilog {}\nhierarchy -check -top {top}\nwrite_json {}", verilog.display(), json.display());
        let script_path = scratch.join(format!("{top}.ys"));
        std::fs::write(&script_path, script)?;
        let output = std::process::Command::new(yosys).arg("-q").arg("-s").arg(&script_path).output().context("starting yosys")?;
        if !output.status.success() {
            bail!("yosys failed on {}:\n{}{}", verilog.display(), String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        }
        Netlist::from_yosys_json(&std::fs::read_to_string(&json).with_context(|| format!("{}", json.display()))?, top)
    }

    /// The instance and pin that drive `net`, or the input port.
    fn driver(&self, net: usize, library: &Library) -> Result<Driver> {
        if let Some((port, _)) = self.inputs.iter().find(|(_, n)| **n == net) {
            return Ok(Driver::Port(port.clone()));
        }
        let mut found = Vec::new();
        for (i, instance) in self.instances.iter().enumerate() {
            let cell = library.cell(&instance.cell)?;
            for (pin, n) in &instance.pins {
                if *n == net && cell.pins.iter().any(|p| &p.name == pin && p.direction == "output") {
                    found.push(Driver::Pin(i, pin.clone()));
                }
            }
        }
        match found.len() {
            1 => Ok(found.remove(0)),
            0 => bail!("net {net} has no driver"),
            n => bail!("net {net} has {n} drivers"),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Driver {
    Port(String),
    Pin(usize, String),
}

/// Cells read from written Liberty files, with each file's header.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub cells: BTreeMap<String, (ShippedCell, Header)>,
}

impl Library {
    /// Read the cells of each file; a stamped sample's stamp is skipped.
    pub fn read(files: &[(&Path, &str)]) -> Result<Library> {
        let mut library = Library::default();
        for (path, cell) in files {
            let text = std::fs::read_to_string(path).with_context(|| format!("{}", path.display()))?;
            let body = match text.strip_prefix("/* codrift sample stamp") {
                Some(rest) => rest[rest.find("*/").ok_or_else(|| anyhow!("{}: the stamp is never closed", path.display()))? + 2..].to_string(),
                None => text.clone(),
            };
            // one capacitance a pin, so early and late see the same loads (design review E5)
            if body.contains("capacitance_range") {
                bail!("{}: a pin holds a capacitance range, which gives early and late paths other loads", path.display());
            }
            let (header, mut cells) = read_library(&body, &[cell]).with_context(|| format!("{}", path.display()))?;
            let (value, unit) = &header.capacitive_load_unit;
            if header.time_unit != "1ns" || *value != 1.0 || !unit.eq_ignore_ascii_case("pf") || header.slew_derate_from_library != 1.0 {
                bail!("{}: the timing reads ns and pF with slews as tabled, not {} and {value} {unit} with slew derate {}", path.display(), header.time_unit, header.slew_derate_from_library);
            }
            library.cells.insert(cell.to_string(), (cells.remove(0), header));
        }
        Ok(library)
    }

    pub fn cell(&self, name: &str) -> Result<&ShippedCell> {
        self.cells.get(name).map(|(cell, _)| cell).ok_or_else(|| anyhow!("cell {name} is in no library read"))
    }

    fn header(&self, name: &str) -> Result<&Header> {
        self.cells.get(name).map(|(_, header)| header).ok_or_else(|| anyhow!("cell {name} is in no library read"))
    }

    /// A pin's capacitance (pF): the larger of rise and fall where both are given.
    pub fn pin_cap(&self, cell: &str, pin: &str) -> Result<f64> {
        let p = self.cell(cell)?.pins.iter().find(|p| p.name == pin).ok_or_else(|| anyhow!("{cell} has no pin {pin}"))?;
        match (p.capacitance, p.rise_capacitance, p.fall_capacitance) {
            (_, Some(r), Some(f)) => Ok(r.max(f)),
            (Some(c), _, _) => Ok(c),
            _ => bail!("{cell}/{pin} has no capacitance"),
        }
    }

    fn arcs<'a>(&'a self, cell: &str, pin: &str, related: &str) -> Result<Vec<&'a ShippedArc>> {
        Ok(self.cell(cell)?.arcs.iter().filter(|a| a.pin == pin && a.related_pin == related).collect())
    }
}

fn table<'a>(arc: &'a ShippedArc, kind: &str, cell: &str) -> Result<&'a Table> {
    arc.tables.iter().find(|t| t.kind == kind).ok_or_else(|| anyhow!("{cell} {} from {} ({}) has no {kind} table", arc.pin, arc.related_pin, arc.timing_type))
}

/// Arrival and slew of one edge on one net (ns): the late path's arrival and
/// slew, the early path's, and the last step of the late path.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Arrival {
    pub late: f64,
    pub early: f64,
    pub late_slew: f64,
    pub early_slew: f64,
    pub via: Option<Step>,
}

/// One arc on a path: the instance, the net and edge it came from, and its delay before any derate (ns).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Step {
    pub instance: usize,
    pub from: (usize, Edge),
    pub delay: f64,
}

/// Arrivals of every net reached from the clock port's rising edge at time 0.
#[derive(Clone, Debug, Default)]
pub struct Arrivals {
    pub nets: BTreeMap<(usize, Edge), Arrival>,
}

/// The load on `net` (pF): the input pins it reaches.
fn load(netlist: &Netlist, library: &Library, net: usize) -> Result<f64> {
    let mut total = 0.0;
    for instance in &netlist.instances {
        let cell = library.cell(&instance.cell)?;
        for (pin, n) in &instance.pins {
            if *n == net && cell.pins.iter().any(|p| &p.name == pin && p.direction == "input") {
                total += library.pin_cap(&instance.cell, pin)?;
            }
        }
    }
    Ok(total)
}

/// Output edges of an arc for an input edge, from its sense and type.
fn output_edges(arc: &ShippedArc, input: Edge) -> Result<Vec<Edge>> {
    match arc.timing_type.as_str() {
        "combinational" => match arc.timing_sense.as_deref() {
            Some("positive_unate") => Ok(vec![input]),
            Some("negative_unate") => Ok(vec![input.other()]),
            Some("non_unate") => Ok(vec![Edge::Rise, Edge::Fall]),
            other => bail!("a combinational arc with sense {other:?}"),
        },
        "rising_edge" if input == Edge::Rise => Ok(vec![Edge::Rise, Edge::Fall]),
        "falling_edge" if input == Edge::Fall => Ok(vec![Edge::Rise, Edge::Fall]),
        "rising_edge" | "falling_edge" => Ok(vec![]),
        _ => Ok(vec![]),
    }
}

/// Propagate from `clock` through every delay arc, delays derated and slews not.
pub fn propagate(netlist: &Netlist, library: &Library, clock: &str, input_slew: f64, derate: Derate) -> Result<Arrivals> {
    let start = *netlist.inputs.get(clock).ok_or_else(|| anyhow!("the netlist has no input port {clock}"))?;
    let mut arrivals = Arrivals::default();
    arrivals.nets.insert((start, Edge::Rise), Arrival { late: 0.0, early: 0.0, late_slew: input_slew, early_slew: input_slew, via: None });
    let mut frontier = vec![start];
    let mut visits = 0;
    while let Some(net) = frontier.pop() {
        visits += 1;
        if visits > 100_000 {
            bail!("the netlist loops");
        }
        for (index, instance) in netlist.instances.iter().enumerate() {
            for (pin, n) in &instance.pins {
                if *n != net {
                    continue;
                }
                let cell = library.cell(&instance.cell)?;
                for arc in cell.arcs.iter().filter(|a| &a.related_pin == pin) {
                    let Some(out_net) = instance.pins.get(&arc.pin).copied() else { continue };
                    let cap = load(netlist, library, out_net)?;
                    for input in [Edge::Rise, Edge::Fall] {
                        let Some(at) = arrivals.nets.get(&(net, input)).copied() else { continue };
                        for out in output_edges(arc, input)? {
                            let (delay, transition) = match out {
                                Edge::Rise => ("cell_rise", "rise_transition"),
                                Edge::Fall => ("cell_fall", "fall_transition"),
                            };
                            let (delays, slews) = (table(arc, delay, &instance.cell)?, table(arc, transition, &instance.cell)?);
                            let step = lookup(delays, at.late_slew, cap)?;
                            let next = Arrival {
                                late: at.late + step * derate.late,
                                early: at.early + lookup(delays, at.early_slew, cap)? * derate.early,
                                late_slew: lookup(slews, at.late_slew, cap)?,
                                early_slew: lookup(slews, at.early_slew, cap)?,
                                via: Some(Step { instance: index, from: (net, input), delay: step }),
                            };
                            let before = arrivals.nets.get(&(out_net, out)).copied();
                            let entry = arrivals.nets.entry((out_net, out)).or_insert(next);
                            // the latest late with its slew's larger, the earliest early with the smaller
                            if next.late > entry.late {
                                entry.via = next.via;
                            }
                            entry.late = entry.late.max(next.late);
                            entry.early = entry.early.min(next.early);
                            entry.late_slew = entry.late_slew.max(next.late_slew);
                            entry.early_slew = entry.early_slew.min(next.early_slew);
                            // only a net whose arrival changed goes on
                            if before != Some(*entry) {
                                frontier.push(out_net);
                            }
                        }
                    }
                }
            }
        }
    }
    Ok(arrivals)
}

/// Nets from the clock port to `net`: back through the driver of each net, by
/// the one input of the driving cell that the clock's rising edge reaches.
fn clock_path(netlist: &Netlist, library: &Library, arrivals: &Arrivals, net: usize) -> Result<Vec<usize>> {
    let mut path = vec![net];
    let mut current = net;
    while let Driver::Pin(i, out) = netlist.driver(current, library)? {
        let instance = &netlist.instances[i];
        let cell = library.cell(&instance.cell)?;
        let inputs: BTreeSet<usize> = cell
            .arcs
            .iter()
            .filter(|a| a.pin == out)
            .filter_map(|a| instance.pins.get(&a.related_pin).copied())
            .filter(|n| arrivals.nets.contains_key(&(*n, Edge::Rise)))
            .collect();
        match inputs.len() {
            1 => current = *inputs.iter().next().unwrap(),
            n => bail!("{} has {n} inputs that the clock reaches, on the way back from net {net}", instance.name),
        }
        path.push(current);
        if path.len() > 1000 {
            bail!("the clock path of net {net} loops");
        }
    }
    path.reverse();
    Ok(path)
}

/// One check of one flop: setup or hold, with its parts (ns).
#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    pub kind: &'static str,
    pub data_edge: Edge,
    pub data_arrival: f64,
    pub clock_arrival: f64,
    pub crpr: f64,
    pub library: f64,
    pub required: f64,
    pub slack: f64,
}

/// The setup and hold checks of `flop`'s D against its CLK, and the CRPR credit.
#[derive(Clone, Debug)]
pub struct Report {
    pub common_net: usize,
    pub crpr: f64,
    pub setup: Check,
    pub hold: Check,
}

fn constraint(library: &Library, cell: &str, timing_type: &str, edge: Edge, data_slew: f64, clock_slew: f64) -> Result<f64> {
    let arc = library.arcs(cell, "D", "CLK")?.into_iter().find(|a| a.timing_type == timing_type).ok_or_else(|| anyhow!("{cell} has no {timing_type} arc of D against CLK"))?;
    let t = table(arc, if edge == Edge::Rise { "rise_constraint" } else { "fall_constraint" }, cell)?;
    let header = library.header(cell)?;
    let template = header.templates.iter().find(|x| x.name == t.template).ok_or_else(|| anyhow!("{cell}: template {} is not in its header", t.template))?;
    match template.variable_1.as_str() {
        "constrained_pin_transition" => lookup(t, data_slew, clock_slew),
        "related_pin_transition" => lookup(t, clock_slew, data_slew),
        other => bail!("{cell}: template {} starts with {other}", t.template),
    }
}

/// Check `capture` (a flop) against the clock arriving at its CLK, `period` ns after launch.
pub fn check(netlist: &Netlist, library: &Library, arrivals: &Arrivals, launch: &str, capture: &str, period: f64) -> Result<Report> {
    let find = |name: &str| netlist.instances.iter().find(|i| i.name == name).ok_or_else(|| anyhow!("the netlist has no instance {name}"));
    let (launch_i, capture_i) = (find(launch)?, find(capture)?);
    let pin = |i: &Instance, p: &str| i.pins.get(p).copied().ok_or_else(|| anyhow!("{}/{p} is not connected", i.name));
    let (launch_ck, capture_ck, capture_d) = (pin(launch_i, "CLK")?, pin(capture_i, "CLK")?, pin(capture_i, "D")?);
    let clock = |net: usize| arrivals.nets.get(&(net, Edge::Rise)).copied().ok_or_else(|| anyhow!("the clock's rising edge never reaches net {net}"));
    let capture_clock = clock(capture_ck)?;
    clock(launch_ck)?;

    // the last net both clock paths share
    let (a, b) = (clock_path(netlist, library, arrivals, launch_ck)?, clock_path(netlist, library, arrivals, capture_ck)?);
    let common_net = *a.iter().zip(&b).take_while(|(x, y)| x == y).last().ok_or_else(|| anyhow!("the two clock paths share no net"))?.0;
    let common = clock(common_net)?;
    let crpr = common.late - common.early;

    let mut setup: Option<Check> = None;
    let mut hold: Option<Check> = None;
    for edge in [Edge::Rise, Edge::Fall] {
        let Some(data) = arrivals.nets.get(&(capture_d, edge)).copied() else { continue };
        // setup: late data against the early capture clock one period on
        let library_setup = constraint(library, &capture_i.cell, "setup_rising", edge, data.late_slew, capture_clock.early_slew)?;
        let required = period + capture_clock.early + crpr - library_setup;
        let s = Check { kind: "setup", data_edge: edge, data_arrival: data.late, clock_arrival: capture_clock.early, crpr, library: library_setup, required, slack: required - data.late };
        if setup.as_ref().map(|x| s.slack < x.slack).unwrap_or(true) {
            setup = Some(s);
        }
        // hold: early data against the late capture clock of the same edge
        let library_hold = constraint(library, &capture_i.cell, "hold_rising", edge, data.early_slew, capture_clock.late_slew)?;
        let required = capture_clock.late - crpr + library_hold;
        let h = Check { kind: "hold", data_edge: edge, data_arrival: data.early, clock_arrival: capture_clock.late, crpr, library: library_hold, required, slack: data.early - required };
        if hold.as_ref().map(|x| h.slack < x.slack).unwrap_or(true) {
            hold = Some(h);
        }
    }
    let setup = setup.ok_or_else(|| anyhow!("no data edge reaches {capture}/D"))?;
    let hold = hold.unwrap();
    Ok(Report { common_net, crpr, setup, hold })
}

/// OpenSTA's figures of one check: slack and the CRPR credit (ns).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StaCheck {
    pub slack: f64,
    pub crpr: f64,
}

/// Setup (max) and hold (min) from OpenSTA's two reports.
pub fn parse_opensta(report: &str) -> Result<(StaCheck, StaCheck)> {
    let mut found: BTreeMap<String, (Option<f64>, Option<f64>)> = BTreeMap::new();
    let mut path = None;
    for line in report.lines() {
        let trimmed = line.trim();
        if let Some(kind) = trimmed.strip_prefix("Path Type: ") {
            path = Some(kind.trim().to_string());
            found.entry(kind.trim().to_string()).or_default();
            continue;
        }
        let Some(kind) = &path else { continue };
        let first = |text: &str| -> Result<f64> {
            let word = text.split_whitespace().next().ok_or_else(|| anyhow!("empty line"))?;
            word.parse::<f64>().map_err(|_| anyhow!("OpenSTA line `{trimmed}` does not start with a number"))
        };
        let entry = found.get_mut(kind).unwrap();
        if trimmed.ends_with("clock reconvergence pessimism") {
            if entry.0.replace(first(trimmed)?).is_some() {
                bail!("OpenSTA's {kind} path has two clock reconvergence pessimism lines");
            }
        } else if trimmed.contains("slack (") && entry.1.replace(first(trimmed)?).is_some() {
            bail!("OpenSTA's {kind} path has two slack lines");
        }
    }
    let take = |kind: &str| -> Result<StaCheck> {
        match found.get(kind) {
            Some((Some(crpr), Some(slack))) => Ok(StaCheck { slack: *slack, crpr: crpr.abs() }),
            Some((None, _)) => bail!("OpenSTA's {kind} path has no clock reconvergence pessimism line"),
            Some((_, None)) => bail!("OpenSTA's {kind} path has no slack line"),
            None => bail!("OpenSTA printed no {kind} path"),
        }
    };
    Ok((take("max")?, take("min")?))
}

/// The CRPR proof's limits: credit within 0.001 ps, slacks within 0.01 ps.
pub const CRPR_LIMIT_PS: f64 = 0.001;
pub const SLACK_LIMIT_PS: f64 = 0.01;

/// One compared figure.
#[derive(Clone, Debug)]
pub struct Compared {
    pub figure: &'static str,
    pub codrift: f64,
    pub opensta: f64,
    pub limit_ps: f64,
}

impl Compared {
    pub fn holds(&self) -> bool {
        ((self.codrift - self.opensta).abs() * 1e3) <= self.limit_ps
    }
}

/// What `codrift derate` found.
pub struct DerateSummary {
    pub report: Report,
    pub compared: Vec<Compared>,
    pub text: String,
}

/// Time designs/crpr.v from the fresh libraries of `run` and the samples of the
/// other cells, and hold its CRPR credit and slacks against OpenSTA's.
pub fn derate(project: &Path, run: &Path, samples: &Path, fresh: &[&str], others: &[&str], mc: Option<&Path>) -> Result<DerateSummary> {
    let manifest = crate::manifest::Manifest::verify(run)?;
    let mut files = Vec::new();
    for cell in fresh {
        files.push((run.join("liberty").join(format!("{cell}__{}.lib", manifest.corner)), cell.to_string()));
    }
    for cell in others {
        files.push((samples.join(format!("{cell}__{}.lib", manifest.corner)), cell.to_string()));
    }
    for (path, _) in &files {
        if !path.is_file() {
            bail!("{} is missing", path.display());
        }
    }
    let listed: Vec<(&Path, &str)> = files.iter().map(|(p, c)| (p.as_path(), c.as_str())).collect();
    let library = Library::read(&listed)?;

    let scratch = project.join("build/derate");
    let paths: Vec<&Path> = files.iter().map(|(p, _)| p.as_path()).collect();
    let netlist = Netlist::read_with_yosys(&project.join("designs/crpr.v"), "crpr", &paths, &scratch)?;
    let sdc = std::fs::read_to_string(project.join("designs/crpr.sdc")).context("designs/crpr.sdc")?;
    let (period, slew) = crate::sdc::read_sdc(&sdc)?.clock_at("clk")?;
    let arrivals = propagate(&netlist, &library, "clk", slew, FLAT)?;
    let report = check(&netlist, &library, &arrivals, "launch", "capture", period)?;

    // OpenSTA on the same files
    let liberty_list = files.iter().map(|(p, _)| p.display().to_string()).collect::<Vec<_>>().join(" ");
    let printed = run_opensta(project, "sta/crpr.tcl", &[("CRPR_LIBERTY", liberty_list)], &scratch.join("opensta.txt"))?;
    if !printed.contains("crpr enabled 1") {
        bail!("OpenSTA did not report CRPR enabled:\n{printed}");
    }
    let (setup, hold) = parse_opensta(&printed).context("OpenSTA's report (build/derate/opensta.txt)")?;

    let compared = vec![
        Compared { figure: "CRPR credit, setup", codrift: report.crpr, opensta: setup.crpr, limit_ps: CRPR_LIMIT_PS },
        Compared { figure: "CRPR credit, hold", codrift: report.crpr, opensta: hold.crpr, limit_ps: CRPR_LIMIT_PS },
        Compared { figure: "setup slack", codrift: report.setup.slack, opensta: setup.slack, limit_ps: SLACK_LIMIT_PS },
        Compared { figure: "hold slack", codrift: report.hold.slack, opensta: hold.slack, limit_ps: SLACK_LIMIT_PS },
    ];
    let mut text = String::from("## CRPR on crpr.v against OpenSTA\n\nset_timing_derate -early 0.95 and -late 1.05, in ns; codrift's own lookup on the same Liberty files.\n\n");
    let _ = writeln!(text, "| figure | codrift | OpenSTA | difference | limit | verdict |\n|---|---|---|---|---|---|");
    for c in &compared {
        let _ = writeln!(text, "| {} | {:.9} | {:.9} | {:+.6} ps | {} ps | {} |", c.figure, c.codrift, c.opensta, (c.codrift - c.opensta) * 1e3, c.limit_ps, if c.holds() { "pass" } else { "miss" });
    }
    let _ = writeln!(text, "\n| check | data edge | data arrival | capture clock | CRPR | library value | required | slack |\n|---|---|---|---|---|---|---|---|");
    for c in [&report.setup, &report.hold] {
        let _ = writeln!(text, "| {} | {} | {:.9} | {:.9} | {:.9} | {:.9} | {:.9} | {:.9} |", c.kind, c.data_edge.name(), c.data_arrival, c.clock_arrival, c.crpr, c.library, c.required, c.slack);
    }
    if let Some(folder) = mc {
        let cells = crate::mc::read_run(folder)?;
        let audits = audit(&netlist, &library, slew, period, "launch", "capture", &cells)?;
        text.push('\n');
        text.push_str(&audit_text(&audits, &folder.strip_prefix(project).unwrap_or(folder).display().to_string()));
    }
    Ok(DerateSummary { report, compared, text })
}

/// The arcs of the late path that ends at (`net`, `edge`), from the clock port
/// on: (instance, input net, output net, output edge, delay before any derate).
pub fn late_path(arrivals: &Arrivals, net: usize, edge: Edge) -> Result<Vec<(usize, usize, usize, Edge, f64)>> {
    let mut path = Vec::new();
    let mut at = (net, edge);
    loop {
        let arrival = arrivals.nets.get(&at).ok_or_else(|| anyhow!("no arrival at net {} ({})", at.0, at.1.name()))?;
        let Some(step) = arrival.via else { break };
        path.push((step.instance, step.from.0, at.0, at.1, step.delay));
        at = step.from;
        if path.len() > 1000 {
            bail!("the path to net {net} loops");
        }
    }
    path.reverse();
    Ok(path)
}

/// One arc of the audit: its Monte Carlo figure where the run holds it.
#[derive(Clone, Debug)]
pub struct AuditArc {
    pub instance: String,
    pub figure: String,
    /// ns, before any derate; for a check, its library value
    pub delay: f64,
    /// sigma of this arc here (ps): the figure's sigma over its mean times this delay, or a check's own sigma
    pub sigma: Option<f64>,
    pub late: Option<f64>,
    pub early: Option<f64>,
}

/// A check's slack under the flat derate beside its slack with the arcs' sigmas combined.
#[derive(Clone, Debug)]
pub struct PathAudit {
    pub check: &'static str,
    pub arcs: Vec<AuditArc>,
    pub nominal_slack: f64,
    pub flat_slack: f64,
    /// 3 sigma of the root-sum-square (ps), where every arc has a sigma
    pub three_sigma: Option<f64>,
}

fn mc_figure<'a>(mc: &'a [crate::mc::McCell], figure: &str, table: &str) -> Option<&'a crate::mc::FigureResult> {
    let cell = figure.split('/').next()?;
    mc.iter().filter(|c| c.cell == cell).flat_map(|c| c.figures.iter()).find(|f| f.figure.arc == figure && f.figure.table == table && f.stats.is_some())
}

/// Audit the setup and hold checks of `capture`: each arc that launch and capture
/// do not share, with its own sigma from the Monte Carlo run, against the flat derate.
pub fn audit(netlist: &Netlist, library: &Library, slew: f64, period: f64, launch: &str, capture: &str, mc: &[crate::mc::McCell]) -> Result<Vec<PathAudit>> {
    let nominal = propagate(netlist, library, "clk", slew, Derate { early: 1.0, late: 1.0 })?;
    let flat = propagate(netlist, library, "clk", slew, FLAT)?;
    let plain = check(netlist, library, &nominal, launch, capture, period)?;
    let derated = check(netlist, library, &flat, launch, capture, period)?;
    let capture_i = netlist.instances.iter().find(|i| i.name == capture).ok_or_else(|| anyhow!("no instance {capture}"))?;
    let (capture_ck, capture_d) = (capture_i.pins["CLK"], capture_i.pins["D"]);
    let shared: BTreeSet<usize> = {
        let to_common = clock_path(netlist, library, &nominal, plain.common_net)?;
        to_common.into_iter().collect()
    };
    let mut audits = Vec::new();
    for (kind, c, flat_check) in [("setup", &plain.setup, &derated.setup), ("hold", &plain.hold, &derated.hold)] {
        let mut steps = late_path(&nominal, capture_d, c.data_edge)?;
        steps.extend(late_path(&nominal, capture_ck, Edge::Rise)?);
        let mut arcs = Vec::new();
        for (index, in_net, out_net, out_edge, delay) in steps.into_iter().filter(|s| !shared.contains(&s.2)) {
            let instance = &netlist.instances[index];
            let cell = library.cell(&instance.cell)?;
            let out_pin = instance.pins.iter().find(|(_, n)| **n == out_net).map(|(p, _)| p.clone()).ok_or_else(|| anyhow!("{} drives no net {out_net}", instance.name))?;
            let arc = cell.arcs.iter().find(|a| a.pin == out_pin && instance.pins.get(&a.related_pin) == Some(&in_net) && !a.tables.iter().any(|t| t.kind.ends_with("constraint")));
            let arc = arc.ok_or_else(|| anyhow!("{} {out_pin}: no delay arc on the path", instance.name))?;
            let figure = format!("{}/{}/{}/{}", instance.cell, arc.pin, arc.related_pin, arc.timing_type);
            let table = if out_edge == Edge::Rise { "cell_rise" } else { "cell_fall" };
            let found = mc_figure(mc, &figure, table);
            let sigma = found.and_then(|f| f.stats.as_ref()).map(|s| s.summary.sigma / s.summary.mean * delay * 1e3);
            arcs.push(AuditArc { instance: instance.name.clone(), figure: format!("{figure}:{table}"), delay, sigma, late: found.and_then(|f| f.stats.as_ref()).map(|s| s.late), early: found.and_then(|f| f.stats.as_ref()).map(|s| s.early) });
        }
        // the check's own spread
        let timing_type = if kind == "setup" { "setup_rising" } else { "hold_rising" };
        let figure = format!("{}/D/CLK/{timing_type}", capture_i.cell);
        let table = if c.data_edge == Edge::Rise { "rise_constraint" } else { "fall_constraint" };
        let found = mc_figure(mc, &figure, table);
        arcs.push(AuditArc { instance: capture.to_string(), figure: format!("{figure}:{table}"), delay: c.library, sigma: found.and_then(|f| f.stats.as_ref()).map(|s| s.summary.sigma), late: None, early: None });
        let three_sigma = arcs.iter().map(|a| a.sigma).collect::<Option<Vec<f64>>>().map(|s| 3.0 * s.iter().map(|x| x * x).sum::<f64>().sqrt());
        audits.push(PathAudit { check: kind, arcs, nominal_slack: c.slack, flat_slack: flat_check.slack, three_sigma });
    }
    Ok(audits)
}

/// The audit as tables.
pub fn audit_text(audits: &[PathAudit], mc_folder: &str) -> String {
    let mut text = format!("## Derate audit\n\nEach arc that launch and capture do not share, with its own factors from the Monte Carlo run {mc_folder}, beside the flat 1.05 and 0.95. An arc's sigma here is its figure's sigma over its mean, times its delay on this path.\n\n");
    let _ = writeln!(text, "| check | instance | figure | delay | sigma here | late | early | flat late, early |\n|---|---|---|---|---|---|---|---|");
    let show = |v: Option<f64>, digits: usize| v.map(|x| format!("{x:.digits$}")).unwrap_or_else(|| "no figure".to_string());
    for a in audits {
        for arc in &a.arcs {
            let (late, early) = if arc.figure.ends_with("_constraint") { ("a check, not derated".to_string(), String::new()) } else { (show(arc.late, 4), show(arc.early, 4)) };
            let _ = writeln!(text, "| {} | {} | {} | {:.6} ns | {} ps | {late} | {early} | 1.05, 0.95 |", a.check, arc.instance, arc.figure, arc.delay, show(arc.sigma, 3));
        }
    }
    let _ = writeln!(text, "\n| check | slack without derate | slack under the flat derate | 3 sigma, root-sum-square | slack less 3 sigma |\n|---|---|---|---|---|");
    for a in audits {
        match a.three_sigma {
            Some(s) => {
                let _ = writeln!(text, "| {} | {:.6} ns | {:.6} ns | {:.3} ps | {:.6} ns |", a.check, a.nominal_slack, a.flat_slack, s, a.nominal_slack - s * 1e-3);
            }
            None => {
                let missing: Vec<&str> = a.arcs.iter().filter(|x| x.sigma.is_none()).map(|x| x.figure.as_str()).collect();
                let _ = writeln!(text, "| {} | {:.6} ns | {:.6} ns | not computed: {} not in the run | |", a.check, a.nominal_slack, a.flat_slack, missing.join(", "));
            }
        }
    }
    text
}

/// Run an OpenSTA script from the project's root with `variables` set, keep
/// what it printed in `log`, and fail on an error or a failed exit.
pub fn run_opensta(project: &Path, script: &str, variables: &[(&str, String)], log: &Path) -> Result<String> {
    let sta = crate::kit::which("sta").ok_or_else(|| anyhow!("sta (OpenSTA) is not on PATH"))?;
    let mut command = std::process::Command::new(sta);
    command.args(["-no_init", "-no_splash", "-exit", script]).current_dir(project);
    for (name, value) in variables {
        command.env(name, value);
    }
    let output = command.output().context("starting OpenSTA")?;
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if let Some(folder) = log.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(log, &printed)?;
    if !output.status.success() || printed.contains("Error") {
        bail!("OpenSTA failed on {script} (log {}):\n{printed}", log.display());
    }
    Ok(printed)
}
