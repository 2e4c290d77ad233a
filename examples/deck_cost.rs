// Where a constraint deck spends its time

use anyhow::{anyhow, bail, Context, Result};
use codrift::cell::{clock_edge_of, load_cells};
use codrift::deck::{Templates, STEP};
use codrift::kit::Kit;
use codrift::measure::constraint::{self, Start, States, Store, RESOLUTION};
use codrift::measure::{Bench, Conditions, Session, NS};
use codrift::pool::Pool;
use codrift::ngspice::Environment;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Duration;

/// One transient at a search's root, and where its accepted points lie.
struct Profile {
    name: String,
    kind: String,
    slews: (f64, f64),
    stop: f64,
    points: f64,
    lead: f64,
    ramps: f64,
    transient: f64,
    load: f64,
    analysis: f64,
    equations: f64,
    parse: f64,
}

/// The first `Name = value` line of ngspice's usage report for `name`.
fn usage(log: &str, name: &str) -> Result<f64> {
    log.lines()
        .find_map(|line| line.strip_prefix(name).and_then(|rest| rest.trim_start().strip_prefix('=')).map(|v| v.trim().to_string()))
        .ok_or_else(|| anyhow!("the log has no `{name}` line"))?
        .parse()
        .with_context(|| format!("`{name}` is no number"))
}

/// Count the first run's points before the edges, in the ramps and after them.
fn instrument(deck: &str, ramps_end: &str) -> Result<String> {
    let marker = "  set simplot = $curplot\n";
    let at = deck.find(marker).ok_or_else(|| anyhow!("the deck has no run to instrument"))? + marker.len();
    let probe = format!(
        "  if probe eq 0\n    let cost_points = length(time)\n    let cost_lead = mean(time lt lead) * cost_points\n    let cost_edges = mean(time lt {ramps_end}) * cost_points\n    let cost_stop = time[length(time) - 1]\n    echo \"cost_points = $&cost_points\"\n    echo \"cost_lead = $&cost_lead\"\n    echo \"cost_edges = $&cost_edges\"\n    echo \"cost_stop = $&cost_stop\"\n    rusage all\n  end\n"
    );
    Ok(format!("{}{probe}{}", &deck[..at], &deck[at..]))
}

/// Usage: deck_cost CORNER_RUN CELL[,CELL...] [JOBS] [clocked]
fn main() -> Result<()> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let [run, cells] = &args[..2] else { bail!("usage: deck_cost CORNER_RUN CELL[,CELL...] [JOBS] [clocked]") };
    let jobs: usize = args.get(2).map(|a| a.parse()).transpose()?.unwrap_or(2);
    let clocked = args.get(3).map(String::as_str) == Some("clocked");
    let names: Vec<String> = cells.split(',').map(str::to_string).collect();
    let project = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let mut kit = Kit::load(&project.join("kits"), "ihp-sg13g2", "mos_tt", pdk_root.as_deref())?;
    kit.corner.vdd = 1.2;
    let descriptions = load_cells(&project.join("cells"), &names)?;
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let (header, shipped) = kit.shipped(&refs)?;
    let templates = Templates::load(&project.join("decks"))?;
    let environment = Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(1800))?;
    let conditions = Conditions { temp: 27.0, reltol: 1e-3, method: "trap", step: STEP };
    let pool = Pool::new(environment.clone(), &project, kit.model_closure(&kit.corner.section)?, codrift::kit::ngspice_version()?, jobs, project.join("build/deck_cost/work"))?;
    let session = Session::new(&pool, 0);

    // one deck at each corner point's root
    let mut decks = Vec::new();
    for (cell, kit_cell) in descriptions.iter().zip(&shipped) {
        let bench = Bench::new(&templates, cell, &kit, &kit.netlist, kit_cell, &header, &conditions)?;
        let edges: Vec<(usize, usize)> = cell.constraints.iter().enumerate().flat_map(|(a, arc)| (0..arc.edges.len()).map(move |e| (a, e))).collect();
        let mut states = States::new();
        states.fill(&session, &bench, &cell.constraints, &edges, "deck_cost states")?;
        let transistors = bench.subckt.lines().filter(|l| l.starts_with(['X', 'x', 'M', 'm'])).count();
        eprintln!("deck_cost: {} holds {transistors} transistors", cell.cell);
        let results: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(Path::new(run).join(format!("results/{}.json", cell.cell)))?)?;
        for arc_result in results["arcs"].as_array().ok_or_else(|| anyhow!("no arcs"))? {
            let Some(a) = cell.constraints.iter().position(|a| a.pin == arc_result["pin"] && a.timing_type == arc_result["timing_type"]) else { continue };
            let arc = &cell.constraints[a];
            for record in arc_result["constraints"].as_array().into_iter().flatten() {
                let (x, y) = (record["data_slew"].as_f64().unwrap(), record["clock_slew"].as_f64().unwrap());
                for search in record["searches"].as_array().into_iter().flatten() {
                    let e = arc
                        .edges
                        .iter()
                        .position(|e| e.data == search["data"] && e.label() == search["state"])
                        .ok_or_else(|| anyhow!("{}: no edge for {search}", cell.cell))?;
                    let edge = &arc.edges[e];
                    let store = if clocked { Store::Clocked } else { states.store(&cell.constraints, a, e)? };
                    let value = search["value"].as_f64().unwrap();
                    let reference = search["ref_delay"].as_f64();
                    let kind = format!("{} {}", arc.timing_type.split('_').next().unwrap_or_default(), edge.check);
                    let name = format!("{} {} {} {} `{}` at ({x}, {y})", cell.cell, arc.pin, arc.timing_type, edge.data, edge.label());
                    let job = constraint::job_to(&bench, arc, edge, (x, y), Start::Direct(value, value - 0.001), reference, RESOLUTION, store, &name)?;
                    let clock_ramp = bench.ramp(y, clock_edge_of(&arc.timing_type)? == "rise") / 2.0;
                    let data_ramp = bench.ramp(x, edge.data == "rise") / 2.0;
                    let back = if arc.clock_back { format!("max(tclk + {:e}, ", 0.5 * NS + 3.0 * clock_ramp) } else { "(".into() };
                    let ends = format!("{back}max(tclk + {clock_ramp:e}, tdat + {data_ramp:e}))");
                    decks.push((name, kind, (x, y), instrument(&job.deck, &ends)?, transistors));
                }
            }
        }
    }

    // run them, one ngspice a worker
    let queue = Mutex::new(decks.into_iter().enumerate().collect::<Vec<_>>());
    let found = Mutex::new(BTreeMap::new());
    std::thread::scope(|scope| {
        for worker in 0..jobs {
            let (queue, found, environment) = (&queue, &found, &environment);
            scope.spawn(move || loop {
                let Some((index, (name, kind, slews, deck, _))) = queue.lock().unwrap().pop() else { break };
                let folder = std::env::temp_dir().join(format!("deck_cost_{}_{worker}", std::process::id()));
                let result = environment.run(&folder, &deck, &["cost_points".to_string()]).and_then(|outcome| {
                    let log = std::fs::read_to_string(folder.join("deck.log"))?;
                    let f = &outcome.figures;
                    Ok(Profile {
                        name: name.clone(),
                        kind,
                        slews,
                        stop: f["cost_stop"],
                        points: f["cost_points"],
                        lead: f["cost_lead"],
                        ramps: f["cost_edges"] - f["cost_lead"],
                        transient: usage(&log, "Transient analysis time")?,
                        load: usage(&log, "Transient load time")?,
                        analysis: usage(&log, "Total analysis time (seconds)")?,
                        equations: usage(&log, "Circuit Equations")?,
                        parse: usage(&log, "Netlist loading time")? + usage(&log, "Subckt and Param expansion time")? + usage(&log, "Netlist parsing time")?,
                    })
                });
                match result {
                    Ok(profile) => {
                        eprintln!("deck_cost: {name}: {} points", profile.points);
                        found.lock().unwrap().insert(index, profile);
                    }
                    Err(error) => eprintln!("deck_cost: {name}: {error:#}"),
                }
            });
        }
    });

    // every transient, then means by cell and check kind
    let found = found.into_inner().unwrap();
    println!("| transient at the root | points | stop (ns) | points per ns | ms per point | in the models | before the edges | ramps | after them | operating point (ms) | parse (s) | equations |");
    println!("|---|---|---|---|---|---|---|---|---|---|---|---|");
    for p in found.values() {
        let share = |n: f64| 100.0 * n / p.points;
        println!(
            "| {} | {} | {:.3} | {:.0} | {:.3} | {:.0}% | {:.0}% | {:.0}% | {:.0}% | {:.1} | {:.3} | {} |",
            p.name,
            p.points,
            p.stop / NS,
            p.points / (p.stop / NS),
            1000.0 * p.transient / p.points,
            100.0 * p.load / p.transient,
            share(p.lead),
            share(p.ramps),
            share(p.points - p.lead - p.ramps),
            1000.0 * (p.analysis - p.transient),
            p.parse,
            p.equations
        );
    }
    let mut groups: BTreeMap<(String, String, bool), Vec<&Profile>> = BTreeMap::new();
    for p in found.values() {
        let cell = p.name.split(' ').next().unwrap_or_default().to_string();
        groups.entry((cell, p.kind.clone(), p.slews.0.max(p.slews.1) > 1.0)).or_default().push(p);
    }
    println!("\n| cell | check | slews | transients | mean points | mean stop (ns) | before the edges | ramps | after them |");
    println!("|---|---|---|---|---|---|---|---|---|");
    for ((cell, kind, slow), list) in groups {
        let n = list.len() as f64;
        let points: f64 = list.iter().map(|p| p.points).sum();
        let share = |f: &dyn Fn(&Profile) -> f64| 100.0 * list.iter().map(|p| f(p)).sum::<f64>() / points;
        println!(
            "| {cell} | {kind} | {} | {} | {:.0} | {:.3} | {:.0}% | {:.0}% | {:.0}% |",
            if slow { "one or both slow" } else { "both sharp" },
            list.len(),
            points / n,
            list.iter().map(|p| p.stop / NS).sum::<f64>() / n,
            share(&|p| p.lead),
            share(&|p| p.ramps),
            share(&|p| p.points - p.lead - p.ramps)
        );
    }
    Ok(())
}
