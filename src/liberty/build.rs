// Liberty library from measured results

use super::{Header, Table};
use crate::cell::{CellDescription, MIN_PULSE_WIDTH};
use crate::grid::{key, rows, Grid, Values};
use crate::kit::hex;
use crate::liberty;
use crate::liberty::write::number;
use crate::results::{arc_id, ArcResult, CellResult};
use anyhow::{anyhow, Result};
use sha2::{Digest, Sha256};

/// Name a refined grid after its content, so that one name means one grid in every file.
/// The digest covers the index values as the writer prints them, so a grid read back from
/// a written file gets the name it was written under.
pub fn template_name(base: &str, variable_1: &str, variable_2: &str, index_1: &[f64], index_2: &[f64]) -> Result<String> {
    let mut text = format!("{variable_1}\n{variable_2}\n");
    for axis in [index_1, index_2] {
        let values = axis.iter().map(|value| number(*value)).collect::<Result<Vec<_>>>()?;
        text.push_str(&values.join(","));
        text.push('\n');
    }
    let digest = hex(&Sha256::digest(text.as_bytes()));
    Ok(format!("codrift_{base}_{}x{}_{}", index_1.len(), index_2.len(), &digest[..8]))
}

/// Liberty tables of one arc result.
pub fn arc_tables(arc: &ArcResult, templates: &mut Vec<liberty::Template>, header: &Header) -> Result<Vec<Table>> {
    let is_delay = !arc.delays.is_empty();
    let (variable_1, variable_2, base) = if is_delay {
        ("input_net_transition", "total_output_net_capacitance", "delay")
    } else {
        ("constrained_pin_transition", "related_pin_transition", "constraint")
    };

    // reuse a header template whose grid matches, else add one for the refined grid
    let template = match header
        .templates
        .iter()
        .chain(templates.iter())
        .find(|t| t.variable_1 == variable_1 && t.variable_2.as_deref() == Some(variable_2) && t.index_1 == arc.index_1 && t.index_2 == arc.index_2)
    {
        Some(t) => t.name.clone(),
        None => {
            let name = template_name(base, variable_1, variable_2, &arc.index_1, &arc.index_2)?;
            templates.push(liberty::Template {
                group: "lu_table_template".into(),
                name: name.clone(),
                variable_1: variable_1.into(),
                variable_2: Some(variable_2.into()),
                index_1: arc.index_1.clone(),
                index_2: arc.index_2.clone(),
            });
            name
        }
    };
    let grid = Grid::new(arc.index_1.clone(), arc.index_2.clone())?;
    let mut values = Values::new();
    // tables the points hold, one-sided for clear, preset, recovery and removal
    let mut kinds: Vec<&str> = Vec::new();
    let points: Vec<((f64, f64), Vec<(&str, f64)>)> = if is_delay {
        arc.delays.iter().map(|r| ((r.slew, r.load), r.tables())).collect()
    } else {
        arc.constraints.iter().map(|r| ((r.data_slew, r.clock_slew), r.tables())).collect()
    };
    for ((x, y), tables) in &points {
        let here: Vec<&str> = tables.iter().map(|(kind, _)| *kind).collect();
        if kinds.is_empty() {
            kinds = here.clone();
        }
        if here != kinds || here.is_empty() {
            return Err(anyhow!("{} from {} ({}): the point ({x}, {y}) holds tables {here:?}, not {kinds:?}", arc.pin, arc.related_pin, arc.timing_type));
        }
        values.insert(key(*x, *y), tables.iter().map(|(_, value)| *value).collect());
    }
    let mut tables = Vec::new();
    for (position, kind) in kinds.iter().enumerate() {
        tables.push(Table {
            kind: kind.to_string(),
            template: template.clone(),
            index_1: arc.index_1.clone(),
            index_2: arc.index_2.clone(),
            values: rows(&grid, &values, position)?,
        });
    }
    Ok(tables)
}

/// Name a refined one-axis grid after its content, as `template_name` names two axes.
pub fn line_template_name(base: &str, variable_1: &str, index_1: &[f64]) -> Result<String> {
    let values = index_1.iter().map(|value| number(*value)).collect::<Result<Vec<_>>>()?;
    let text = format!("{variable_1}\n{}\n", values.join(","));
    let digest = hex(&Sha256::digest(text.as_bytes()));
    Ok(format!("codrift_{base}_{}_{}", index_1.len(), &digest[..8]))
}

/// Liberty tables of a pulse-width arc: one table for each described level, on
/// a one-axis constrained_pin_transition template of the same grid, the header's
/// where it has one, else one added for the refined grid.
pub fn pulse_tables(arc: &ArcResult, cell: &CellDescription, templates: &mut Vec<liberty::Template>, header: &Header) -> Result<Vec<Table>> {
    let variable = "constrained_pin_transition";
    let template = match header.templates.iter().chain(templates.iter()).find(|t| t.variable_1 == variable && t.variable_2.is_none() && t.index_1 == arc.index_1) {
        Some(t) => t.name.clone(),
        None => {
            let name = line_template_name("mpw", variable, &arc.index_1)?;
            templates.push(liberty::Template {
                group: "lu_table_template".into(),
                name: name.clone(),
                variable_1: variable.into(),
                variable_2: None,
                index_1: arc.index_1.clone(),
                index_2: Vec::new(),
            });
            name
        }
    };
    let mut tables = Vec::new();
    for pulse in cell.pulses.iter().filter(|p| p.pin == arc.pin) {
        let mut values = Vec::new();
        for slew in &arc.index_1 {
            let record = arc
                .constraints
                .iter()
                .find(|r| (r.data_slew - slew).abs() < 1e-12)
                .ok_or_else(|| anyhow!("{}: no {} pulse width at slew {slew}", cell.cell, arc.pin))?;
            if !record.searches.iter().any(|s| s.data == pulse.level) {
                return Err(anyhow!("{}: no {} {} pulse search at slew {slew}", cell.cell, arc.pin, pulse.level));
            }
            let value = if pulse.level == "high" { record.rise } else { record.fall };
            values.push(vec![value.ok_or_else(|| anyhow!("{}: no {} {} pulse width at slew {slew}", cell.cell, arc.pin, pulse.level))?]);
        }
        tables.push(Table { kind: pulse.table_kind().into(), template: template.clone(), index_1: arc.index_1.clone(), index_2: Vec::new(), values });
    }
    tables.sort_by(|a, b| b.kind.cmp(&a.kind));
    Ok(tables)
}

/// The Liberty library of one cell and corner.
pub fn build_library(result: &CellResult, cell: &CellDescription, header: &Header, area: f64, comment: &str, leave_out: &[String]) -> Result<liberty::Library> {
    let name = format!("{}__{}", result.cell, result.corner);
    let mut templates = Vec::new();
    let mut pins = Vec::new();
    for description in &cell.pins {
        let mut pin = liberty::Pin {
            name: description.name.clone(),
            direction: description.direction.clone(),
            function: description.function.clone(),
            state_function: description.state_function.clone(),
            attributes: description.attributes.clone(),
            ..Default::default()
        };
        if description.direction != "internal" {
            pin.related_power_pin = Some("VDD".into());
            pin.related_ground_pin = Some("VSS".into());
        }
        if description.direction == "input" {
            let c = result
                .capacitance
                .iter()
                .find(|c| c.pin == description.name)
                .ok_or_else(|| anyhow!("{}: no capacitance for {}", cell.cell, description.name))?;
            pin.capacitance = Some(0.5 * (c.rise + c.fall));
            pin.rise_capacitance = Some(c.rise);
            pin.fall_capacitance = Some(c.fall);
        }
        for arc in result.arcs.iter().filter(|a| a.pin == description.name) {
            let id = arc_id(&result.cell, arc);
            if leave_out.contains(&id) {
                continue;
            }
            let tables =
                if arc.timing_type == MIN_PULSE_WIDTH { pulse_tables(arc, cell, &mut templates, header)? } else { arc_tables(arc, &mut templates, header)? };
            if description.direction == "input" {
                pin.max_transition = Some(*arc.index_1.last().unwrap());
            } else {
                pin.max_capacitance = Some(*arc.index_2.last().unwrap());
                pin.min_capacitance = Some(arc.index_2[0]);
                pin.max_transition = None;
            }
            let described_delay =
                cell.delays.iter().find(|d| d.pin == arc.pin && d.related_pin == arc.related_pin && d.timing_type == arc.timing_type && d.when == arc.when);
            let described_constraint =
                cell.constraints.iter().find(|c| c.pin == arc.pin && c.related_pin == arc.related_pin && c.timing_type == arc.timing_type);
            let sdf_edges = match (described_delay, described_constraint) {
                (Some(delay), _) => delay.sdf_edges.clone(),
                (None, Some(constraint)) => constraint.sdf_edges.clone(),
                (None, None) => None,
            };
            pin.timings.push(liberty::Timing {
                related_pin: arc.related_pin.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: arc.timing_sense.clone(),
                when: described_delay.and_then(|d| d.when.clone()),
                sdf_cond: described_delay.and_then(|d| d.sdf_cond.clone()),
                sdf_edges,
                tables,
            });
        }
        pins.push(pin);
    }
    let mut header = header.clone();
    header.templates.extend(templates);
    Ok(liberty::Library {
        name: name.clone(),
        comment: comment.to_string(),
        header,
        voltage: result.vdd,
        temperature: result.temp,
        cells: vec![liberty::Cell {
            name: cell.cell.clone(),
            area,
            attributes: cell.attributes.clone(),
            pg_pins: vec![
                liberty::PgPin { name: "VDD".into(), pg_type: "primary_power".into(), voltage_name: "VDD".into() },
                liberty::PgPin { name: "VSS".into(), pg_type: "primary_ground".into(), voltage_name: "VSS".into() },
            ],
            pins,
            groups: cell.groups.iter().map(logic_group).collect(),
        }],
    })
}

/// A described logic group with the groups inside it.
fn logic_group(group: &crate::cell::GroupDescription) -> liberty::Group {
    liberty::Group { kind: group.kind.clone(), args: group.args.clone(), attributes: group.attributes.clone(), groups: group.groups.iter().map(logic_group).collect() }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::load_cells;
    use crate::results::{ConstraintRecord, DelayRecord, PinResult};
    use std::path::Path;

    const SLEWS: [f64; 2] = [0.02, 0.5];
    const LOADS: [f64; 3] = [0.001, 0.02, 0.1];

    fn delay_arc(index_1: &[f64], index_2: &[f64]) -> ArcResult {
        let mut delays = Vec::new();
        for &slew in index_1 {
            for &load in index_2 {
                let delay = 0.05 + 0.2 * slew + 2.0 * load;
                delays.push(DelayRecord {
                    slew,
                    load,
                    cell_rise: Some(delay),
                    cell_fall: Some(delay * 0.9),
                    rise_transition: Some(delay * 0.5),
                    fall_transition: Some(delay * 0.4),
                    rise_state: Some("made up".into()),
                    fall_state: Some("made up".into()),
                    rise_transition_state: None,
                    fall_transition_state: None,
                    keys: Vec::new(),
                    by_state: Vec::new(),
                });
            }
        }
        ArcResult {
            pin: "Y".into(),
            related_pin: "A".into(),
            timing_type: "combinational".into(),
            timing_sense: Some("positive_unate".into()),
            when: None,
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            kit_index_1: index_1.to_vec(),
            kit_index_2: index_2.to_vec(),
            delays,
            constraints: Vec::new(),
        }
    }

    /// A result with made-up values on small grids for every described arc of the cell.
    fn made_up_result(cell: &CellDescription) -> CellResult {
        let mut arcs = Vec::new();
        for described in &cell.delays {
            let mut arc = delay_arc(&SLEWS, &LOADS);
            let edges = crate::cell::output_edges(&described.timing_type);
            for record in arc.delays.iter_mut() {
                if !edges.contains(&"rise") {
                    (record.cell_rise, record.rise_transition, record.rise_state) = (None, None, None);
                }
                if !edges.contains(&"fall") {
                    (record.cell_fall, record.fall_transition, record.fall_state) = (None, None, None);
                }
            }
            arc.pin = described.pin.clone();
            arc.related_pin = described.related_pin.clone();
            arc.timing_type = described.timing_type.clone();
            arc.timing_sense = Some(described.timing_sense.clone());
            arcs.push(arc);
        }
        for described in &cell.constraints {
            let senses = crate::measure::constraint::senses(described);
            let mut constraints = Vec::new();
            for &data_slew in &SLEWS {
                for &clock_slew in &SLEWS {
                    constraints.push(ConstraintRecord {
                        data_slew,
                        clock_slew,
                        rise: senses.contains(&"rise").then_some(0.03 + 0.1 * data_slew - 0.05 * clock_slew),
                        fall: senses.contains(&"fall").then_some(0.04 + 0.1 * data_slew - 0.05 * clock_slew),
                        rise_state: senses.contains(&"rise").then(|| "made up".into()),
                        fall_state: senses.contains(&"fall").then(|| "made up".into()),
                        searches: Vec::new(),
                        screened: Vec::new(),
                    });
                }
            }
            arcs.push(ArcResult {
                pin: described.pin.clone(),
                related_pin: described.related_pin.clone(),
                timing_type: described.timing_type.clone(),
                timing_sense: None,
                when: None,
                index_1: SLEWS.to_vec(),
                index_2: SLEWS.to_vec(),
                kit_index_1: SLEWS.to_vec(),
                kit_index_2: SLEWS.to_vec(),
                delays: Vec::new(),
                constraints,
            });
        }
        let capacitance = cell
            .inputs()
            .map(|pin| PinResult { pin: pin.name.clone(), rise: 0.002, fall: 0.0021, key: String::new() })
            .collect();
        CellResult { cell: cell.cell.clone(), corner: "mos_tt".into(), temp: 27.0, vdd: 1.2, capacitance, arcs }
    }

    #[test]
    fn template_names_follow_the_grid() {
        eprintln!("build two 2x3 delay grids that differ in one load");
        let header = Header::default();
        let first = delay_arc(&SLEWS, &LOADS);
        let second = delay_arc(&SLEWS, &[0.001, 0.03, 0.1]);
        let mut one_file = Vec::new();
        let mut other_file = Vec::new();
        let first_name = arc_tables(&first, &mut one_file, &header).unwrap()[0].template.clone();
        let second_name = arc_tables(&second, &mut other_file, &header).unwrap()[0].template.clone();
        assert!(first_name.starts_with("codrift_delay_2x3_"), "{first_name}");
        let digest = first_name.trim_start_matches("codrift_delay_2x3_");
        assert!(digest.len() == 8 && digest.chars().all(|c| c.is_ascii_hexdigit()), "{first_name}");
        assert_ne!(first_name, second_name);

        eprintln!("build the first grid again in a third file");
        let mut third_file = Vec::new();
        let again = arc_tables(&first, &mut third_file, &header).unwrap()[0].template.clone();
        assert_eq!(again, first_name);
        assert_eq!(third_file, one_file);

        eprintln!("name the grid as the writer prints it back");
        let printed: Vec<f64> = LOADS.iter().map(|load| number(*load).unwrap().parse().unwrap()).collect();
        let read_back = template_name("delay", "input_net_transition", "total_output_net_capacitance", &SLEWS, &printed).unwrap();
        assert_eq!(read_back, first_name);
    }

    #[test]
    fn pulse_tables_take_the_described_levels() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = load_cells(&root.join("cells"), &["sg13g2_lgcp_1".into(), "sg13g2_dlhq_1".into()]).unwrap();
        let slews = vec![0.0186, 0.51636, 1.263, 2.5074];
        let header = Header {
            templates: vec![liberty::Template {
                group: "lu_table_template".into(),
                name: "mpw_CONSTRAINT_4x4".into(),
                variable_1: "constrained_pin_transition".into(),
                variable_2: None,
                index_1: slews.clone(),
                index_2: Vec::new(),
            }],
            ..Default::default()
        };
        let search = |level: &str, value: f64| crate::results::SearchRecord {
            data: level.into(),
            state: "made up".into(),
            check: "pulse".into(),
            start: "window".into(),
            key: String::new(),
            search: crate::results::Search { value, bracket_pass: value, bracket_fail: value, probes: 1, widened: 0, search_width: 0.0, ref_delay: None },
        };
        let arc = |pin: &str, levels: &[&str]| ArcResult {
            pin: pin.into(),
            related_pin: pin.into(),
            timing_type: MIN_PULSE_WIDTH.into(),
            timing_sense: None,
            when: None,
            index_1: slews.clone(),
            index_2: Vec::new(),
            kit_index_1: slews.clone(),
            kit_index_2: Vec::new(),
            delays: Vec::new(),
            constraints: slews
                .iter()
                .map(|slew| ConstraintRecord {
                    data_slew: *slew,
                    clock_slew: *slew,
                    rise: Some(0.1 + slew),
                    fall: Some(0.2 + slew),
                    rise_state: Some("made up".into()),
                    fall_state: Some("made up".into()),
                    searches: levels.iter().map(|level| search(level, 0.0)).collect(),
                    screened: Vec::new(),
                })
                .collect(),
        };

        eprintln!("write both CLK tables of sg13g2_lgcp_1 and the GATE table of sg13g2_dlhq_1");
        let mut added = Vec::new();
        let tables = pulse_tables(&arc("CLK", &["high", "low"]), &cells[0], &mut added, &header).unwrap();
        let kinds: Vec<&str> = tables.iter().map(|t| t.kind.as_str()).collect();
        assert_eq!(kinds, ["rise_constraint", "fall_constraint"]);
        assert!(tables.iter().all(|t| t.template == "mpw_CONSTRAINT_4x4" && t.index_2.is_empty()));
        assert_eq!(tables[1].values[0], vec![0.2 + 0.0186]);
        let tables = pulse_tables(&arc("GATE", &["high"]), &cells[1], &mut added, &header).unwrap();
        assert_eq!(tables.len(), 1);
        assert_eq!(tables[0].values[3], vec![0.1 + 2.5074]);
        assert!(added.is_empty(), "the kit's grid takes the header's template");

        eprintln!("refuse a described level without a search");
        assert!(pulse_tables(&arc("CLK", &["high"]), &cells[0], &mut added, &header).is_err());

        eprintln!("a refined grid gets one template of its own, named after its values");
        let refined = |arc: &mut ArcResult| {
            arc.index_1.insert(1, 0.26748);
            let mut middle = arc.constraints[0].clone();
            middle.data_slew = 0.26748;
            middle.clock_slew = 0.26748;
            middle.rise = Some(0.25);
            arc.constraints.insert(1, middle);
        };
        let mut gate = arc("GATE", &["high"]);
        refined(&mut gate);
        let tables = pulse_tables(&gate, &cells[1], &mut added, &header).unwrap();
        assert_eq!(added.len(), 1);
        assert_eq!((added[0].variable_2.as_deref(), added[0].index_1.len(), added[0].index_2.len()), (None, 5, 0));
        assert!(added[0].name.starts_with("codrift_mpw_5_"), "{}", added[0].name);
        assert_eq!(tables[0].template, added[0].name);
        assert_eq!(tables[0].values[1], vec![0.25]);
        let mut clock = arc("CLK", &["high", "low"]);
        refined(&mut clock);
        let tables = pulse_tables(&clock, &cells[0], &mut added, &header).unwrap();
        assert_eq!(added.len(), 1, "the same grid reuses its template");
        assert!(tables.iter().all(|t| t.template == added[0].name));
        let name = line_template_name("mpw", "constrained_pin_transition", &gate.index_1).unwrap();
        assert_eq!(name, added[0].name);
        assert_ne!(name, line_template_name("mpw", "constrained_pin_transition", &slews).unwrap());

        eprintln!("refuse a grid point without a record");
        let mut short = arc("GATE", &["high"]);
        short.index_1.insert(1, 0.3);
        assert!(pulse_tables(&short, &cells[1], &mut added, &header).is_err());
    }

    #[test]
    fn header_grids_keep_their_names() {
        eprintln!("build a delay arc on a grid the header already names");
        let header = Header {
            templates: vec![liberty::Template {
                group: "lu_table_template".into(),
                name: "TIMING_DELAY_2x3".into(),
                variable_1: "input_net_transition".into(),
                variable_2: Some("total_output_net_capacitance".into()),
                index_1: SLEWS.to_vec(),
                index_2: LOADS.to_vec(),
            }],
            ..Default::default()
        };
        let mut templates = Vec::new();
        let tables = arc_tables(&delay_arc(&SLEWS, &LOADS), &mut templates, &header).unwrap();
        assert!(tables.iter().all(|table| table.template == "TIMING_DELAY_2x3"));
        assert!(templates.is_empty());
    }

    #[test]
    fn descriptions_set_decisions_and_sdf_edges() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = load_cells(&root.join("cells"), &["sg13g2_lgcp_1".into(), "sg13g2_dlhq_1".into()]).unwrap();
        let header = Header::default();

        eprintln!("build sg13g2_lgcp_1 from made-up results");
        let gate = build_library(&made_up_result(&cells[0]), &cells[0], &header, 27.0, "unit test", &[]).unwrap();
        let attributes = &gate.cells[0].attributes;
        assert!(attributes.contains(&("dont_use".to_string(), "true".to_string())), "{attributes:?}");
        assert!(attributes.contains(&("cell_footprint".to_string(), "\"lgcp\"".to_string())), "{attributes:?}");
        let enable = gate.cells[0].pins.iter().find(|pin| pin.name == "GATE").unwrap();
        assert_eq!(enable.timings.len(), 2);
        assert!(enable.timings.iter().all(|timing| timing.sdf_edges.as_deref() == Some("both_edges")));

        eprintln!("build sg13g2_dlhq_1 from made-up results");
        let latch = build_library(&made_up_result(&cells[1]), &cells[1], &header, 30.8, "unit test", &[]).unwrap();
        assert!(!latch.cells[0].attributes.iter().any(|(key, _)| key == "dont_use"));
        let output = latch.cells[0].pins.iter().find(|pin| pin.name == "Q").unwrap();
        let edges = |related: &str| output.timings.iter().find(|timing| timing.related_pin == related).unwrap().sdf_edges.clone();
        assert_eq!(edges("GATE").as_deref(), Some("start_edge"));
        assert_eq!(edges("D"), None);
    }

    #[test]
    fn one_sided_arcs_write_their_own_tables_with_the_kit_templates() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let pdk_root = std::env::var_os("PDK_ROOT").map(std::path::PathBuf::from).expect("PDK_ROOT must be set for the kit tests");
        let kit = crate::kit::Kit::load(&root.join("kits"), "ihp-sg13g2", "mos_tt", Some(&pdk_root)).unwrap();
        let (header, _) = kit.shipped(&["sg13g2_dfrbp_2"]).unwrap();
        let cells = load_cells(&root.join("cells"), &["sg13g2_dfrbp_2".into()]).unwrap();
        let flop = &cells[0];

        // made-up results on the kit's own grids
        let mut result = made_up_result(flop);
        let delay_grid = (vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], vec![0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]);
        let constraint_grid = vec![0.0186, 0.51636, 1.263, 2.5074];
        for arc in result.arcs.iter_mut() {
            let template = arc.clone();
            if arc.delays.is_empty() {
                let sample = &template.constraints[0];
                arc.constraints = Vec::new();
                for &data_slew in &constraint_grid {
                    for &clock_slew in &constraint_grid {
                        arc.constraints.push(ConstraintRecord { data_slew, clock_slew, ..sample.clone() });
                    }
                }
                (arc.index_1, arc.index_2) = (constraint_grid.clone(), constraint_grid.clone());
            } else {
                let sample = &template.delays[0];
                arc.delays = Vec::new();
                for &slew in &delay_grid.0 {
                    for &load in &delay_grid.1 {
                        arc.delays.push(DelayRecord { slew, load, ..sample.clone() });
                    }
                }
                (arc.index_1, arc.index_2) = delay_grid.clone();
            }
        }

        eprintln!("build sg13g2_dfrbp_2 under the kit's header");
        let library = build_library(&result, flop, &header, 54.432, "unit test", &[]).unwrap();
        let cell = &library.cells[0];
        let timing = |pin: &str, related: &str, timing_type: &str| {
            let pin = cell.pins.iter().find(|p| p.name == pin).unwrap();
            pin.timings.iter().find(|t| t.related_pin == related && t.timing_type == timing_type).unwrap().clone()
        };
        let kinds = |timing: &liberty::Timing| timing.tables.iter().map(|t| (t.kind.clone(), t.template.clone())).collect::<Vec<_>>();
        let delay = |kind: &str| (kind.to_string(), "TIMING_DELAY_7x7ds1".to_string());
        let constraint = |kind: &str| (kind.to_string(), "CONSTRAINT_4x4".to_string());
        assert_eq!(kinds(&timing("Q", "RESET_B", "clear")), vec![delay("cell_fall"), delay("fall_transition")]);
        assert_eq!(kinds(&timing("Q_N", "RESET_B", "preset")), vec![delay("cell_rise"), delay("rise_transition")]);
        assert_eq!(kinds(&timing("RESET_B", "CLK", "recovery_rising")), vec![constraint("rise_constraint")]);
        assert_eq!(kinds(&timing("RESET_B", "CLK", "removal_rising")), vec![constraint("rise_constraint")]);
        assert_eq!(kinds(&timing("D", "CLK", "setup_rising")), vec![constraint("rise_constraint"), constraint("fall_constraint")]);
        assert_eq!(timing("RESET_B", "CLK", "recovery_rising").sdf_edges.as_deref(), Some("both_edges"));
        assert_eq!(timing("Q", "RESET_B", "clear").sdf_edges.as_deref(), Some("start_edge"));
        assert!(library.header.templates.len() == header.templates.len(), "no template was added");

        eprintln!("give one clear point a rise value that the others lack");
        let clear = result.arcs.iter_mut().find(|a| a.timing_type == "clear").unwrap();
        clear.delays[3].cell_rise = Some(0.3);
        let error = build_library(&result, flop, &header, 54.432, "unit test", &[]).unwrap_err();
        assert!(error.to_string().contains("holds tables"), "{error}");
    }
}
