// Constraint moves between two written libraries at the kit's grid points

use anyhow::{anyhow, bail, Context, Result};
use codrift::kit::Kit;
use codrift::liberty::{lookup::lookup, read::read_library, ShippedCell};
use std::path::PathBuf;

fn read(path: &str, cell: &str) -> Result<ShippedCell> {
    let text = std::fs::read_to_string(path).with_context(|| path.to_string())?;
    let (_, mut cells) = read_library(&text, &[cell]).with_context(|| path.to_string())?;
    Ok(cells.remove(0))
}

/// Value at a grid point of a table, refused unless the point is on its grid.
fn at(table: &codrift::liberty::Table, x: f64, y: f64) -> Result<f64> {
    let on = |axis: &[f64], v: f64| axis.iter().any(|a| (a - v).abs() < 1e-9);
    if !on(&table.index_1, x) || !on(&table.index_2, y) {
        bail!("({x}, {y}) is not a grid point of {}", table.kind);
    }
    lookup(table, x, y)
}

fn main() -> Result<()> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let [cell, before, after] = args.as_slice() else {
        bail!("usage: table_moves CELL BEFORE.lib AFTER.lib");
    };
    let project = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let kit = Kit::load(&project.join("kits"), "ihp-sg13g2", "mos_tt", pdk_root.as_deref())?;
    let (_, shipped) = kit.shipped(&[cell.as_str()])?;
    let (old, new) = (read(before, cell)?, read(after, cell)?);

    println!("| arc | table | kit points | largest move (ps) | at (ns, ns) | before (ps) | after (ps) |");
    println!("|---|---|---|---|---|---|---|");
    for kit_arc in shipped[0].arcs.iter().filter(|a| codrift::cell::sense_of(&a.timing_type).is_ok()) {
        let find = |lib: &ShippedCell| -> Result<codrift::liberty::ShippedArc> {
            lib.arcs
                .iter()
                .find(|a| a.pin == kit_arc.pin && a.related_pin == kit_arc.related_pin && a.timing_type == kit_arc.timing_type)
                .cloned()
                .ok_or_else(|| anyhow!("{cell}: no {} {} arc", kit_arc.pin, kit_arc.timing_type))
        };
        let (old_arc, new_arc) = (find(&old)?, find(&new)?);
        for kit_table in &kit_arc.tables {
            let pick = |arc: &codrift::liberty::ShippedArc| arc.tables.iter().find(|t| t.kind == kit_table.kind).cloned().ok_or_else(|| anyhow!("no {}", kit_table.kind));
            let (a, b) = (pick(&old_arc)?, pick(&new_arc)?);
            let mut pairs = Vec::new();
            let mut points = Vec::new();
            for x in &kit_table.index_1 {
                for y in &kit_table.index_2 {
                    pairs.push((at(&a, *x, *y)?, at(&b, *x, *y)?));
                    points.push((*x, *y));
                }
            }
            let (index, change) = codrift::report::largest_change(&pairs).ok_or_else(|| anyhow!("{} has no kit points", kit_table.kind))?;
            let count = pairs.len();
            let worst = (change, points[index].0, points[index].1, pairs[index].0, pairs[index].1);
            println!(
                "| {}/{}/{} | {} | {count} | {:+.2} | ({}, {}) | {:.2} | {:.2} |",
                kit_arc.pin,
                kit_arc.related_pin,
                kit_arc.timing_type,
                kit_table.kind,
                worst.0 * 1e3,
                worst.1,
                worst.2,
                worst.3 * 1e3,
                worst.4 * 1e3
            );
        }
    }
    Ok(())
}
