// A latch time-borrowing path: OpenSTA against a transistor-level run

use crate::kit::Kit;
use crate::sdc::{read_sdc, Clock, Constraints};
use crate::timing::{Library, Netlist};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The proof's limit: OpenSTA's arrival at the capturing flop's D within 10 percent of the transistor-level run's.
pub const LIMIT: f64 = 0.10;

/// A PWL source of one clock, the launch edge at `t0`, its edges for two periods (ns).
/// A 20 to 80 percent `slew` is a full ramp of slew / 0.6, centred on the edge.
pub fn clock_source(clock: &Clock, slew: f64, t0: f64, vdd: f64) -> String {
    let ramp = slew / 0.6;
    let mut edges: Vec<(f64, bool)> = Vec::new();
    for k in -1..=2 {
        for (at, rising) in [(clock.rise, true), (clock.fall, false)] {
            let t = t0 + at + k as f64 * clock.period;
            if t >= t0 - 1e-9 && t <= t0 + 2.0 * clock.period {
                edges.push((t, rising));
            }
        }
    }
    edges.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    edges.dedup_by(|a, b| (a.0 - b.0).abs() < 1e-9);
    let start = if edges.first().map(|e| e.1).unwrap_or(true) { 0.0 } else { vdd };
    let mut points = vec![(0.0, start)];
    let mut level = start;
    for (t, rising) in edges {
        let target = if rising { vdd } else { 0.0 };
        points.push((t - ramp / 2.0, level));
        points.push((t + ramp / 2.0, target));
        level = target;
    }
    let text: Vec<String> = points.iter().map(|(t, v)| format!("{:.6}n {v}", t)).collect();
    format!("vclock_{0} {0} 0 pwl({1})", clock.port, text.join(" "))
}

/// What the design's run measures: a net, its name in the deck, and its first
/// crossing after the launch edge (`cross`) or its first rise (`rise`).
pub struct Probe {
    pub name: String,
    pub net: String,
    pub edge: &'static str,
}

/// Every figure of the transistor-level run (ns from the launch edge).
pub type Figures = BTreeMap<String, f64>;

fn net_name(netlist: &Netlist, net: usize) -> String {
    netlist.inputs.iter().chain(netlist.outputs.iter()).find(|(_, n)| **n == net).map(|(p, _)| p.clone()).unwrap_or_else(|| format!("n{net}"))
}

/// The deck of a design: the kit's subcircuits, every instance on its nets,
/// the SDC's clocks from `t0`, a reset port held low until `t0` / 2, the other
/// inputs high, and the crossing of each probe after the launch edge.
#[allow(clippy::too_many_arguments)]
pub fn deck(template: &str, kit: &Kit, netlist: &Netlist, constraints: &Constraints, launch: &str, reset: Option<&str>, probes: &[Probe], title: &str) -> Result<String> {
    let launch_clock = constraints.clocks.iter().find(|c| c.port == launch).ok_or_else(|| anyhow!("the SDC has no clock on port {launch}"))?;
    let vdd = kit.corner.vdd;
    let t0 = launch_clock.period;

    // subcircuits and instances, pins in the subcircuit's order
    let mut subckts = String::new();
    let mut instances = String::new();
    let mut cells: Vec<&str> = netlist.instances.iter().map(|i| i.cell.as_str()).collect();
    cells.sort();
    cells.dedup();
    let mut ports_of_cell = BTreeMap::new();
    for cell in cells {
        let text = Kit::subckt(&kit.netlist, cell)?;
        ports_of_cell.insert(cell.to_string(), crate::kit::subckt_ports(&text));
        subckts.push_str(&text);
        subckts.push('\n');
    }
    let mut spare = 0;
    for instance in &netlist.instances {
        let mut line = format!("x{}", instance.name);
        for port in &ports_of_cell[&instance.cell] {
            if port == &kit.supply_pin || port == &kit.ground_pin {
                line.push_str(&format!(" {port}"));
            } else if let Some(net) = instance.pins.get(port) {
                line.push_str(&format!(" {}", net_name(netlist, *net)));
            } else {
                spare += 1;
                line.push_str(&format!(" open{spare}"));
            }
        }
        let _ = writeln!(instances, "{line} {}", instance.cell);
    }

    // sources
    let mut sources = String::new();
    for (port, _) in &netlist.inputs {
        if let Some(clock) = constraints.clocks.iter().find(|c| &c.port == port) {
            let slew = constraints.slews.get(port).copied().ok_or_else(|| anyhow!("the SDC sets no input transition on clock port {port}"))?;
            let _ = writeln!(sources, "{}", clock_source(clock, slew, t0, vdd));
        } else if Some(port.as_str()) == reset {
            let ramp = 0.1;
            let _ = writeln!(sources, "vinput_{port} {port} 0 pwl(0 0 {:.6}n 0 {:.6}n {vdd})", t0 / 2.0, t0 / 2.0 + ramp);
        } else {
            let level = constraints.cases.get(port).map(|v| if *v == 1 { vdd } else { 0.0 }).unwrap_or(vdd);
            let _ = writeln!(sources, "vinput_{port} {port} 0 {level}");
        }
    }

    // crossings after the launch edge's ramp begins
    let half = vdd / 2.0;
    let start = t0 - constraints.slews.get(launch).copied().unwrap_or(0.0) / 0.6;
    let mut measures = format!("meas tran t_launch when v({launch})={half} rise=1 td={start:.6}n\n");
    let mut prints = vec!["t_launch".to_string()];
    for probe in probes {
        let _ = writeln!(measures, "meas tran t_{} when v({})={half} {}=1 td={start:.6}n", probe.name, probe.net, probe.edge);
        let _ = writeln!(measures, "let a_{0} = (t_{0} - t_launch) * 1e9", probe.name);
        prints.push(format!("a_{}", probe.name));
    }
    let _ = writeln!(measures, "print {}", prints.join(" "));

    let stop = t0 + 2.0 * launch_clock.period;
    let env = minijinja::Environment::new();
    let rendered = env
        .render_str(
            template,
            minijinja::context! {
                title => title,
                models => kit.model_line(&kit.corner.section),
                temp => 27,
                options => "reltol=0.001 abstol=1e-10 method=trap",
                subckts => subckts,
                supply => kit.supply_pin.clone(),
                ground => kit.ground_pin.clone(),
                vdd => vdd,
                sources => sources,
                instances => instances,
                tstep => "1p",
                tstop => format!("{stop:.6}n"),
                stop_check => format!("{:.6}e-9", stop - 0.001),
                measures => measures,
            },
        )
        .map_err(|e| anyhow!("expanding designs/path.sp: {e:#}"))?;
    Ok(rendered)
}

/// OpenSTA's figures of the borrowing path (ns): arrival at the latch's D,
/// the time it borrowed, and the arrival at the capturing flop's D.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StaPath {
    pub latch_d: f64,
    pub borrowed: f64,
    pub capture_d: f64,
}

/// Read OpenSTA's two reports, each led by a line `borrow report NAME`.
pub fn parse_sta(printed: &str) -> Result<StaPath> {
    let mut parts: BTreeMap<String, String> = BTreeMap::new();
    let mut current = None;
    for line in printed.lines() {
        if let Some(name) = line.strip_prefix("borrow report ") {
            current = Some(name.trim().to_string());
            parts.insert(name.trim().to_string(), String::new());
        } else if let Some(name) = &current {
            let part = parts.get_mut(name).unwrap();
            part.push_str(line);
            part.push('\n');
        }
    }
    let value = |part: &str, ending: &str, what: &str| -> Result<Option<f64>> {
        let lines: Vec<&str> = part.lines().map(str::trim).filter(|l| l.ends_with(ending)).collect();
        match lines.as_slice() {
            [] => Ok(None),
            [one] => {
                let word = one.split_whitespace().next().unwrap_or_default();
                Ok(Some(word.parse::<f64>().map_err(|_| anyhow!("OpenSTA's {what} line `{one}` does not start with a number"))?))
            }
            _ => bail!("OpenSTA printed {} {what} lines", lines.len()),
        }
    };
    // the arrival half prints the arrival, and the slack summary its negation
    let arrival = |part: &str, what: &str| -> Result<f64> {
        let values = part
            .lines()
            .map(str::trim)
            .filter(|l| l.ends_with("data arrival time"))
            .map(|l| {
                let word = l.split_whitespace().next().unwrap_or_default();
                word.parse::<f64>().map_err(|_| anyhow!("OpenSTA's {what} line `{l}` does not start with a number"))
            })
            .collect::<Result<Vec<f64>>>()?;
        match values.as_slice() {
            [a, b] if (a + b).abs() < 1e-9 => Ok(*a),
            [a, b] => bail!("OpenSTA's {what}: the arrival {a} and the summary's {b} disagree"),
            other => bail!("OpenSTA printed {} {what} lines, not 2", other.len()),
        }
    };
    let latch = parts.get("latch").ok_or_else(|| anyhow!("OpenSTA printed no report of the path to the latch"))?;
    let capture = parts.get("capture").ok_or_else(|| anyhow!("OpenSTA printed no report of the path to the capturing flop"))?;
    let latch_d = arrival(latch, "latch arrival")?;
    let capture_d = arrival(capture, "capture arrival")?;
    // a path that borrows nothing prints no borrowing line
    let borrowed = value(latch, "time borrowed from endpoint", "borrowing")?.unwrap_or(0.0);
    Ok(StaPath { latch_d, borrowed, capture_d })
}

/// One case of the proof.
#[derive(Clone, Debug)]
pub struct Case {
    pub design: String,
    pub sta: StaPath,
    /// the transistor-level run's arrivals (ns from the launch edge) and the latch's opening
    pub latch_d: f64,
    pub latch_q: f64,
    pub opens: f64,
    pub capture_d: f64,
}

impl Case {
    pub fn error(&self) -> f64 {
        (self.sta.capture_d - self.capture_d) / self.capture_d
    }

    pub fn holds(&self) -> bool {
        self.error().abs() <= LIMIT
    }
}

/// Time `top` of designs/borrow.v in OpenSTA and at transistor level.
pub fn borrow_case(project: &Path, libraries: &[(PathBuf, String)], kit: &Kit, top: &str, scratch: &Path) -> Result<Case> {
    let listed: Vec<(&Path, &str)> = libraries.iter().map(|(p, c)| (p.as_path(), c.as_str())).collect();
    Library::read(&listed)?;
    let paths: Vec<&Path> = libraries.iter().map(|(p, _)| p.as_path()).collect();
    let netlist = Netlist::read_with_yosys(&project.join("designs/borrow.v"), top, &paths, scratch)?;
    let sdc = std::fs::read_to_string(project.join("designs/borrow.sdc")).context("designs/borrow.sdc")?;
    let constraints = read_sdc(&sdc)?;

    // OpenSTA
    let list = libraries.iter().map(|(p, _)| p.display().to_string()).collect::<Vec<_>>().join(" ");
    let printed = crate::timing::run_opensta(project, "sta/borrow.tcl", &[("BORROW_LIBERTY", list), ("BORROW_TOP", top.to_string())], &scratch.join(format!("{top}_opensta.txt")))?;
    let sta_path = parse_sta(&printed).with_context(|| format!("OpenSTA's report of {top}"))?;

    // transistor level
    let find = |name: &str, pin: &str| -> Result<String> {
        let instance = netlist.instances.iter().find(|i| i.name == name).ok_or_else(|| anyhow!("{top} has no instance {name}"))?;
        let net = instance.pins.get(pin).ok_or_else(|| anyhow!("{top}: {name}/{pin} is not connected"))?;
        Ok(net_name(&netlist, *net))
    };
    let probes = vec![
        Probe { name: "latch_d".into(), net: find("latch", "D")?, edge: "cross" },
        Probe { name: "latch_q".into(), net: find("latch", "Q")?, edge: "cross" },
        Probe { name: "opens".into(), net: find("latch", "GATE")?, edge: "rise" },
        Probe { name: "capture_d".into(), net: find("capture", "D")?, edge: "cross" },
    ];
    let template = std::fs::read_to_string(project.join("designs/path.sp")).context("designs/path.sp")?;
    let text = deck(&template, kit, &netlist, &constraints, "clk", Some("rst_n"), &probes, &format!("codrift borrow {top}"))?;
    let environment = crate::ngspice::Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, std::time::Duration::from_secs(900))?;
    let required: Vec<String> = ["a_latch_d", "a_latch_q", "a_opens", "a_capture_d", "runs", "complete_runs"].iter().map(|s| s.to_string()).collect();
    let outcome = environment.run(&scratch.join(top), &text, &required).with_context(|| format!("the transistor-level run of {top}"))?;
    if outcome.figures["runs"] != outcome.figures["complete_runs"] {
        bail!("the transistor-level run of {top} stopped before its end");
    }
    let f = |name: &str| outcome.figures[name];
    Ok(Case { design: top.to_string(), sta: sta_path, latch_d: f("a_latch_d"), latch_q: f("a_latch_q"), opens: f("a_opens"), capture_d: f("a_capture_d") })
}

/// The proof's table.
pub fn report(cases: &[Case]) -> String {
    let mut text = String::from("## Latch time borrowing against a transistor-level run\n\nns from the launching clock edge; OpenSTA on the written Liberty, ngspice on the kit's subcircuits.\n\n");
    let _ = writeln!(text, "| design | latch opens | latch D, OpenSTA | latch D, ngspice | borrowed, OpenSTA | latch Q, ngspice | capture D, OpenSTA | capture D, ngspice | error | verdict |\n|---|---|---|---|---|---|---|---|---|---|");
    for c in cases {
        let _ = writeln!(
            text,
            "| {} | {:.6} | {:.9} | {:.6} | {:.9} | {:.6} | {:.9} | {:.6} | {:+.2} percent | {} |",
            c.design,
            c.opens,
            c.sta.latch_d,
            c.latch_d,
            c.sta.borrowed,
            c.latch_q,
            c.sta.capture_d,
            c.capture_d,
            c.error() * 100.0,
            if c.holds() { "pass" } else { "miss" }
        );
    }
    text
}

/// Both cases of the proof from the fresh sg13g2_buf_2 of `run` and the samples of
/// the latch and the flop: the borrowing path and the one that waits for the latch.
pub fn borrow(project: &Path, run: &Path, samples: &Path) -> Result<Vec<Case>> {
    let manifest = crate::manifest::Manifest::verify(run)?;
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let kit = Kit::load(&project.join("kits"), &manifest.kit, &manifest.corner, pdk_root.as_deref())?;
    let corner = &manifest.corner;
    let libraries = vec![
        (run.join("liberty").join(format!("sg13g2_buf_2__{corner}.lib")), "sg13g2_buf_2".to_string()),
        (samples.join(format!("sg13g2_dlhq_1__{corner}.lib")), "sg13g2_dlhq_1".to_string()),
        (samples.join(format!("sg13g2_dfrbp_2__{corner}.lib")), "sg13g2_dfrbp_2".to_string()),
    ];
    for (path, _) in &libraries {
        if !path.is_file() {
            bail!("{} is missing", path.display());
        }
    }
    let scratch = project.join("build/borrow");
    let mut cases = Vec::new();
    for top in ["borrow", "borrow_early"] {
        let case = borrow_case(project, &libraries, &kit, top, &scratch)?;
        // each case must show what it is there for, in both tools
        let borrows = case.sta.borrowed > 0.0 && case.latch_d > case.opens;
        let waits = case.sta.borrowed == 0.0 && case.latch_d < case.opens;
        match top {
            "borrow" if !borrows => bail!("{top} borrows nothing: OpenSTA borrowed {:.6} ns, and ngspice saw the latch's D at {:.6} ns against its opening at {:.6} ns", case.sta.borrowed, case.latch_d, case.opens),
            "borrow_early" if !waits => bail!("{top} does not wait for the latch: OpenSTA borrowed {:.6} ns, and ngspice saw the latch's D at {:.6} ns against its opening at {:.6} ns", case.sta.borrowed, case.latch_d, case.opens),
            _ => {}
        }
        cases.push(case);
    }
    Ok(cases)
}
