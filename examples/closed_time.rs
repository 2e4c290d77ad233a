// How a latch's or clock gate's constraint moves with the closed time of its cycle

use anyhow::{anyhow, bail, Result};
use codrift::cell::load_cells;
use codrift::deck::{Templates, STEP};
use codrift::kit::Kit;
use codrift::measure::constraint::{self, reference_slew, Holds, References, Start, States, Store, RESOLUTION};
use codrift::measure::{Bench, Conditions, Session, NS};
use codrift::ngspice::Environment;
use codrift::pool::Pool;
use std::path::PathBuf;
use std::time::Duration;

/// Usage: closed_time CELL PIN TIMING_TYPE DATA X Y CLOSED_NS[,CLOSED_NS...] [JOBS] [clocked]
///
/// For each closed time, the cycle edge of the arc's DATA edge holds its enable or
/// clock closed that long, and the search starts from the state deck's state as in
/// `codrift run`, closed at the run's resolution. Prints one table row a closed time,
/// with the state deck's voltage of every internal net that moves by 10 mV or more
/// across the closed times. With `clocked`, each closed time is also searched with
/// the cycle run through in every probe, as a second simulation of the value.
fn main() -> Result<()> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let usage = "usage: closed_time CELL PIN TIMING_TYPE DATA X Y CLOSED_NS[,CLOSED_NS...] [JOBS] [clocked]";
    let [cell, pin, timing_type, data, x, y, closed] = &args[..7.min(args.len())] else { bail!(usage) };
    let (x, y): (f64, f64) = (x.parse()?, y.parse()?);
    let closed: Vec<f64> = closed.split(',').map(str::parse).collect::<Result<_, _>>()?;
    let jobs: usize = args.get(7).map(|a| a.parse()).transpose()?.unwrap_or(2);
    let clocked = match args.get(8).map(String::as_str) {
        None => false,
        Some("clocked") => true,
        Some(other) => bail!("`{other}` is not clocked; {usage}"),
    };
    let project = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let mut kit = Kit::load(&project.join("kits"), "ihp-sg13g2", "mos_tt", pdk_root.as_deref())?;
    kit.corner.vdd = 1.2;
    let descriptions = load_cells(&project.join("cells"), std::slice::from_ref(cell))?;
    let (header, shipped) = kit.shipped(&[cell.as_str()])?;
    let templates = Templates::load(&project.join("decks"))?;
    let environment = Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text()?, Duration::from_secs(3600))?;
    let conditions = Conditions { temp: 27.0, reltol: 1e-3, method: "trap", step: STEP };
    let pool = Pool::new(environment, &project, kit.model_closure(&kit.corner.section)?, codrift::kit::ngspice_version()?, jobs, project.join(format!("build/closed_time/work-{}", std::process::id())))?;
    let session = Session::new(&pool, 0);
    let description = &descriptions[0];
    let base = Bench::new(&templates, description, &kit, &kit.netlist, &shipped[0], &header, &conditions)?;

    // the arc, its edge from DC and its cycle edge
    let arcs = &description.constraints;
    let a = arcs.iter().position(|arc| &arc.pin == pin && &arc.timing_type == timing_type).ok_or_else(|| anyhow!("{cell} has no {pin} {timing_type} arc"))?;
    let find = |cycled: bool| arcs[a].edges.iter().position(|e| &e.data == data && e.prelude.is_empty() && e.cycle.is_empty() != cycled);
    let (from_dc, cycled) = (find(false).ok_or_else(|| anyhow!("no {data} edge from DC"))?, find(true).ok_or_else(|| anyhow!("no {data} edge with a cycle"))?);
    let mut references = References::new();
    let slew = reference_slew(&arcs[a].edges[from_dc], x, y);
    if arcs[a].edges[from_dc].check == "transition" {
        references.fill(&session, &base, arcs, &[(a, from_dc, slew)], "closed_time references")?;
    }
    let reference = references.get(a, from_dc, slew);
    let search = |bench: &Bench, e: usize, store: Store, label: &str| -> Result<f64> {
        let job = constraint::job_to(bench, &arcs[a], &arcs[a].edges[e], (x, y), Start::Window, reference, RESOLUTION, store, label)?;
        let done = session.run(label, vec![job]).pop().flatten().ok_or_else(|| anyhow!("{label}: the search failed"))?;
        Ok(constraint::parse(&done.figures)?.value)
    };
    let dc = search(&base, from_dc, Store::Clocked, "closed_time from DC")?;

    // one state deck and one search a closed time, all at once
    let settle = Holds::settled(base.fast_slew, base.small_load).settle;
    println!("{cell} {pin} {timing_type} {data} at ({x}, {y}) ns: from DC {:.3} ps; the pins settle {:.3} ns after the enable or clock opens again\n", dc * 1e3, settle / NS);
    let values: Vec<Result<(f64, constraint::State, Option<f64>)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = closed
            .iter()
            .map(|&time| {
                let (search, session, templates, kit, header, conditions, shipped) = (&search, &session, &templates, &kit, &header, &conditions, &shipped);
                scope.spawn(move || -> Result<(f64, constraint::State, Option<f64>)> {
                    let mut bench = Bench::new(templates, description, kit, &kit.netlist, &shipped[0], header, conditions)?;
                    bench.holds = Holds { settle, closed: time * NS };
                    let mut states = States::new();
                    states.fill(session, &bench, arcs, &[(a, cycled)], &format!("closed_time state after {time} ns"))?;
                    let store = states.store(arcs, a, cycled)?;
                    let Store::Initial(state) = store else { bail!("the cycle edge has no state") };
                    let value = search(&bench, cycled, store, &format!("closed_time search after {time} ns"))?;
                    let through = if clocked { Some(search(&bench, cycled, Store::Clocked, &format!("closed_time search through {time} ns"))?) } else { None };
                    Ok((value, state.clone(), through))
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    let values: Vec<(f64, constraint::State, Option<f64>)> = values.into_iter().collect::<Result<_>>()?;
    let nets: Vec<&String> = values[0].1.keys().filter(|net| {
        let volts: Vec<f64> = values.iter().map(|(_, state, _)| state[*net]).collect();
        volts.iter().cloned().fold(f64::MIN, f64::max) - volts.iter().cloned().fold(f64::MAX, f64::min) >= 0.010
    }).collect();
    let head: Vec<String> = nets.iter().map(|net| format!(" {net} (V) |")).collect();
    let through = if clocked { " run through (ps) |" } else { "" };
    println!("| closed (ns) | after the cycle (ps) |{through}{}", head.concat());
    println!("|---|---|{}{}", if clocked { "---|" } else { "" }, "---|".repeat(nets.len()));
    for (time, (value, state, through)) in closed.iter().zip(&values) {
        let volts: Vec<String> = nets.iter().map(|net| format!(" {:.3} |", state[*net])).collect();
        let through = through.map(|v| format!(" {:.3} |", v * 1e3)).unwrap_or_default();
        println!("| {time} | {:.3} |{through}{}", value * 1e3, volts.concat());
    }
    Ok(())
}
