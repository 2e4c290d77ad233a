// Liberty library from measured results

use super::{Header, Table};
use crate::cell::CellDescription;
use crate::grid::{key, rows, Grid, Values};
use crate::liberty;
use crate::results::{arc_id, ArcResult, CellResult};
use anyhow::{anyhow, Result};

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
            let name = format!("codrift_{base}_{}x{}_{}", arc.index_1.len(), arc.index_2.len(), templates.len() + 1);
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
    let kinds: Vec<&str> = if is_delay {
        for r in &arc.delays {
            values.insert(key(r.slew, r.load), vec![r.cell_rise, r.rise_transition, r.cell_fall, r.fall_transition]);
        }
        vec!["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    } else {
        for r in &arc.constraints {
            values.insert(key(r.data_slew, r.clock_slew), vec![r.rise, r.fall]);
        }
        vec!["rise_constraint", "fall_constraint"]
    };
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
            let tables = arc_tables(arc, &mut templates, header)?;
            if description.direction == "input" {
                pin.max_transition = Some(*arc.index_1.last().unwrap());
            } else {
                pin.max_capacitance = Some(*arc.index_2.last().unwrap());
                pin.min_capacitance = Some(arc.index_2[0]);
                pin.max_transition = None;
            }
            let described_delay = cell.delays.iter().find(|d| d.pin == arc.pin && d.related_pin == arc.related_pin && d.timing_type == arc.timing_type);
            pin.timings.push(liberty::Timing {
                related_pin: arc.related_pin.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: arc.timing_sense.clone(),
                when: described_delay.and_then(|d| d.when.clone()),
                sdf_cond: described_delay.and_then(|d| d.sdf_cond.clone()),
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
            groups: cell
                .groups
                .iter()
                .map(|g| liberty::Group { kind: g.kind.clone(), args: g.args.clone(), attributes: g.attributes.clone() })
                .collect(),
        }],
    })
}

