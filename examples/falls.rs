// Delay and slew tables that fall, in written libraries

use anyhow::{bail, Context, Result};
use codrift::liberty::read::read_library;
use codrift::shape::{falls, Along};

const DELAY_TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];

fn main() -> Result<()> {
    let paths: Vec<String> = std::env::args().skip(1).collect();
    if paths.is_empty() {
        bail!("usage: falls CELL__CORNER.lib ...  (one cell per file, named as the writer names it)");
    }
    println!("| cell | arc | table | grid | falls with load | largest (ps) | falls with slew | largest (ps) |");
    println!("|---|---|---|---|---|---|---|---|");
    for path in &paths {
        let file = std::path::Path::new(path).file_name().and_then(|n| n.to_str()).unwrap_or_default();
        let Some((cell, _)) = file.split_once("__") else { bail!("{path}: not named CELL__CORNER.lib") };
        let text = std::fs::read_to_string(path).with_context(|| path.clone())?;
        let (_, cells) = read_library(&text, &[cell]).with_context(|| path.clone())?;
        for arc in &cells[0].arcs {
            for table in arc.tables.iter().filter(|t| DELAY_TABLES.contains(&t.kind.as_str())) {
                let found = falls(table).with_context(|| format!("{path}: {} from {}", arc.pin, arc.related_pin))?;
                let along = |axis: Along| {
                    let list: Vec<f64> = found.iter().filter(|f| f.along == axis).map(|f| f.drop).collect();
                    (list.len(), list.iter().cloned().fold(0.0, f64::max))
                };
                let ((load, load_max), (slew, slew_max)) = (along(Along::Load), along(Along::Slew));
                if load + slew > 0 {
                    let name = match &arc.when {
                        Some(when) => format!("{} from {} ({}, when {when})", arc.pin, arc.related_pin, arc.timing_type),
                        None => format!("{} from {} ({})", arc.pin, arc.related_pin, arc.timing_type),
                    };
                    println!(
                        "| {cell} | {name} | {} | {}x{} | {load} | {:.3} | {slew} | {:.3} |",
                        table.kind,
                        table.index_1.len(),
                        table.index_2.len(),
                        load_max * 1e3,
                        slew_max * 1e3
                    );
                }
            }
        }
    }
    Ok(())
}
