// Liberty writer

use anyhow::{bail, ensure, Context, Result};

use super::{Cell, Group, Header, Library, PgPin, Pin, Table, Template, Timing};

pub fn format_library(lib: &Library) -> Result<String> {
    let mut out = Writer::default();

    ensure!(
        !lib.comment.contains("*/"),
        "comment must not contain \"*/\""
    );
    out.line(&format!("/* {} */", lib.comment));
    out.open("library", name(&lib.name, "library")?);

    write_header(&mut out, lib)?;
    for template in &lib.header.templates {
        write_template(&mut out, template)
            .with_context(|| format!("template {}", template.name))?;
    }
    for cell in &lib.cells {
        write_cell(&mut out, cell, &lib.header.templates)
            .with_context(|| format!("cell {}", cell.name))?;
    }

    out.close();
    ensure!(out.depth == 0, "unbalanced groups");
    Ok(out.text)
}

#[derive(Default)]
struct Writer {
    text: String,
    depth: usize,
}

impl Writer {
    fn line(&mut self, text: &str) {
        for _ in 0..self.depth {
            self.text.push_str("  ");
        }
        self.text.push_str(text);
        self.text.push('\n');
    }

    fn open(&mut self, group: &str, args: &str) {
        self.line(&format!("{group} ({args}) {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn attr(&mut self, key: &str, value: &str) {
        self.line(&format!("{key} : {value};"));
    }

    fn complex(&mut self, key: &str, args: &str) {
        self.line(&format!("{key} ({args});"));
    }
}

fn write_header(out: &mut Writer, lib: &Library) -> Result<()> {
    let header = &lib.header;
    let library = name(&lib.name, "library")?;

    // write delay model and units
    out.attr("delay_model", "table_lookup");
    out.attr("time_unit", &quoted(&header.time_unit)?);
    out.attr("voltage_unit", &quoted(&header.voltage_unit)?);
    out.attr("current_unit", &quoted(&header.current_unit)?);
    out.attr(
        "pulling_resistance_unit",
        &quoted(&header.pulling_resistance_unit)?,
    );
    out.attr("leakage_power_unit", &quoted(&header.leakage_power_unit)?);
    let (load_scale, load_unit) = &header.capacitive_load_unit;
    out.complex(
        "capacitive_load_unit",
        &format!(
            "{},{}",
            number(*load_scale)?,
            name(load_unit, "capacitive load unit")?
        ),
    );

    // write measurement thresholds
    let thresholds = [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        (
            "output_threshold_pct_rise",
            header.output_threshold_pct_rise,
        ),
        (
            "output_threshold_pct_fall",
            header.output_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct_rise",
            header.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            header.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            header.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            header.slew_upper_threshold_pct_fall,
        ),
        ("slew_derate_from_library", header.slew_derate_from_library),
    ];
    for (key, value) in thresholds {
        out.attr(key, &number(value).with_context(|| key.to_string())?);
    }

    // write nominal and operating conditions
    let process = number(header.nom_process).context("nom_process")?;
    let temperature = number(lib.temperature).context("temperature")?;
    let voltage = number(lib.voltage).context("voltage")?;
    out.attr("nom_process", &process);
    out.attr("nom_temperature", &temperature);
    out.attr("nom_voltage", &voltage);
    out.open("operating_conditions", library);
    out.attr("process", &process);
    out.attr("temperature", &temperature);
    out.attr("voltage", &voltage);
    out.close();
    out.attr("default_operating_conditions", library);
    out.complex("voltage_map", &format!("VDD, {voltage}"));
    out.complex("voltage_map", "VSS, 0");

    // write design rule and pin defaults
    let defaults = [
        ("default_max_transition", header.default_max_transition),
        ("default_max_capacitance", header.default_max_capacitance),
        ("default_max_fanout", header.default_max_fanout),
        ("default_fanout_load", header.default_fanout_load),
        ("default_input_pin_cap", header.default_input_pin_cap),
        ("default_output_pin_cap", header.default_output_pin_cap),
        ("default_inout_pin_cap", header.default_inout_pin_cap),
        (
            "default_cell_leakage_power",
            header.default_cell_leakage_power,
        ),
        (
            "default_leakage_power_density",
            header.default_leakage_power_density,
        ),
        ("default_wire_load_area", header.default_wire_load_area),
        (
            "default_wire_load_capacitance",
            header.default_wire_load_capacitance,
        ),
        (
            "default_wire_load_resistance",
            header.default_wire_load_resistance,
        ),
    ];
    for (key, value) in defaults {
        if let Some(value) = value {
            out.attr(key, &number(value).with_context(|| key.to_string())?);
        }
    }
    if let Some(mode) = &header.in_place_swap_mode {
        out.attr("in_place_swap_mode", name(mode, "in_place_swap_mode")?);
    }
    if let Some(mode) = &header.default_wire_load_mode {
        out.attr(
            "default_wire_load_mode",
            &quoted(mode).context("default_wire_load_mode")?,
        );
    }

    write_wire_loads(out, header)
}

fn write_wire_loads(out: &mut Writer, header: &Header) -> Result<()> {
    let known = |wire_load: &str| {
        header
            .wire_loads
            .iter()
            .any(|group| group.name == wire_load)
    };

    // write wire load models
    for wire_load in &header.wire_loads {
        let place = format!("wire_load {}", wire_load.name);
        out.open("wire_load", &quoted(name(&wire_load.name, "wire_load")?)?);
        let values = [
            ("area", wire_load.area),
            ("capacitance", wire_load.capacitance),
            ("resistance", wire_load.resistance),
            ("slope", wire_load.slope),
        ];
        for (key, value) in values {
            out.attr(
                key,
                &number(value).with_context(|| format!("{place} {key}"))?,
            );
        }
        for (fanout, length) in &wire_load.fanout_length {
            let length = number(*length).with_context(|| format!("{place} fanout_length"))?;
            out.complex("fanout_length", &format!("{fanout}, {length}"));
        }
        out.close();
    }

    // write area selections
    for selection in &header.wire_load_selections {
        let place = format!("wire_load_selection {}", selection.name);
        out.open(
            "wire_load_selection",
            &quoted(name(&selection.name, "wire_load_selection")?)?,
        );
        for (least, greatest, wire_load) in &selection.from_area {
            ensure!(
                known(wire_load),
                "{place} names wire_load {wire_load}, which the header lacks"
            );
            let least = number(*least).with_context(|| format!("{place} area"))?;
            let greatest = number(*greatest).with_context(|| format!("{place} area"))?;
            out.complex(
                "wire_load_from_area",
                &format!("{least}, {greatest}, {}", name(wire_load, "wire_load")?),
            );
        }
        out.close();
    }

    // name the defaults after their groups
    if let Some(wire_load) = &header.default_wire_load {
        ensure!(
            known(wire_load),
            "default_wire_load {wire_load} is not a wire_load of the header"
        );
        out.attr("default_wire_load", &quoted(wire_load)?);
    }
    if let Some(selection) = &header.default_wire_load_selection {
        ensure!(
            header
                .wire_load_selections
                .iter()
                .any(|group| &group.name == selection),
            "default_wire_load_selection {selection} is not a wire_load_selection of the header"
        );
        out.attr("default_wire_load_selection", &quoted(selection)?);
    }
    Ok(())
}

fn write_template(out: &mut Writer, template: &Template) -> Result<()> {
    ensure!(
        template.group == "lu_table_template" || template.group == "power_lut_template",
        "unknown template group {:?}",
        template.group
    );
    ensure!(
        template.variable_2.is_some() || template.index_2.is_empty(),
        "index_2 given without variable_2"
    );

    out.open(&template.group, name(&template.name, "template")?);
    out.attr("variable_1", name(&template.variable_1, "variable_1")?);
    if let Some(variable) = &template.variable_2 {
        out.attr("variable_2", name(variable, "variable_2")?);
    }
    if !template.index_1.is_empty() {
        out.complex("index_1", &axis(&template.index_1).context("index_1")?);
    }
    if !template.index_2.is_empty() {
        out.complex("index_2", &axis(&template.index_2).context("index_2")?);
    }
    out.close();
    Ok(())
}

fn write_cell(out: &mut Writer, cell: &Cell, templates: &[Template]) -> Result<()> {
    out.open("cell", name(&cell.name, "cell")?);
    out.attr("area", &number(cell.area).context("area")?);
    write_attributes(out, &cell.attributes)?;

    for pg_pin in &cell.pg_pins {
        write_pg_pin(out, pg_pin).with_context(|| format!("pg_pin {}", pg_pin.name))?;
    }
    for group in &cell.groups {
        write_group(out, group).with_context(|| format!("{} group", group.kind))?;
    }
    for pin in &cell.pins {
        write_pin(out, pin, templates).with_context(|| format!("pin {}", pin.name))?;
    }

    out.close();
    Ok(())
}

fn write_pg_pin(out: &mut Writer, pg_pin: &PgPin) -> Result<()> {
    out.open("pg_pin", name(&pg_pin.name, "pg_pin")?);
    out.attr("pg_type", name(&pg_pin.pg_type, "pg_type")?);
    out.attr("voltage_name", name(&pg_pin.voltage_name, "voltage_name")?);
    out.close();
    Ok(())
}

fn write_group(out: &mut Writer, group: &Group) -> Result<()> {
    let mut args = Vec::with_capacity(group.args.len());
    for arg in &group.args {
        args.push(verbatim(arg).context("group argument")?);
    }
    out.open(name(&group.kind, "group kind")?, &args.join(", "));
    write_attributes(out, &group.attributes)?;
    for inner in &group.groups {
        write_group(out, inner).with_context(|| format!("{} group", inner.kind))?;
    }
    out.close();
    Ok(())
}

fn write_pin(out: &mut Writer, pin: &Pin, templates: &[Template]) -> Result<()> {
    out.open("pin", name(&pin.name, "pin")?);
    out.attr("direction", name(&pin.direction, "direction")?);

    // name supply pins
    if let Some(power) = &pin.related_power_pin {
        out.attr(
            "related_power_pin",
            &quoted(name(power, "related_power_pin")?)?,
        );
    }
    if let Some(ground) = &pin.related_ground_pin {
        out.attr(
            "related_ground_pin",
            &quoted(name(ground, "related_ground_pin")?)?,
        );
    }

    // write pin capacitance
    let loads = [
        ("capacitance", pin.capacitance),
        ("rise_capacitance", pin.rise_capacitance),
        ("fall_capacitance", pin.fall_capacitance),
    ];
    for (key, value) in loads {
        if let Some(value) = value {
            out.attr(key, &number(value).with_context(|| key.to_string())?);
        }
    }

    // write logic functions
    if let Some(function) = &pin.function {
        out.attr("function", &quoted(function).context("function")?);
    }
    if let Some(function) = &pin.state_function {
        out.attr(
            "state_function",
            &quoted(function).context("state_function")?,
        );
    }

    // write design rules
    let limits = [
        ("max_transition", pin.max_transition),
        ("max_capacitance", pin.max_capacitance),
        ("min_capacitance", pin.min_capacitance),
    ];
    for (key, value) in limits {
        if let Some(value) = value {
            out.attr(key, &number(value).with_context(|| key.to_string())?);
        }
    }

    write_attributes(out, &pin.attributes)?;
    for timing in &pin.timings {
        write_timing(out, timing, templates).with_context(|| {
            format!("timing {} from {}", timing.timing_type, timing.related_pin)
        })?;
    }

    out.close();
    Ok(())
}

fn write_timing(out: &mut Writer, timing: &Timing, templates: &[Template]) -> Result<()> {
    out.open("timing", "");
    out.attr(
        "related_pin",
        &quoted(&timing.related_pin).context("related_pin")?,
    );
    if !timing.timing_type.is_empty() {
        out.attr("timing_type", name(&timing.timing_type, "timing_type")?);
    }
    if let Some(sense) = &timing.timing_sense {
        out.attr("timing_sense", name(sense, "timing_sense")?);
    }
    if let Some(edges) = &timing.sdf_edges {
        out.attr("sdf_edges", name(edges, "sdf_edges")?);
    }
    if let Some(when) = &timing.when {
        out.attr("when", &quoted(when).context("when")?);
    }
    if let Some(condition) = &timing.sdf_cond {
        out.attr("sdf_cond", &quoted(condition).context("sdf_cond")?);
    }

    for table in &timing.tables {
        write_table(out, table, templates).with_context(|| format!("table {}", table.kind))?;
    }

    out.close();
    Ok(())
}

fn write_table(out: &mut Writer, table: &Table, templates: &[Template]) -> Result<()> {
    let kind = name(&table.kind, "table kind")?;
    let template = name(&table.template, "table template")?;

    // write a scalar table
    if template == "scalar" {
        ensure!(
            table.index_1.is_empty() && table.index_2.is_empty(),
            "a scalar table takes no index"
        );
        let [row] = table.values.as_slice() else {
            bail!("a scalar table takes one row, found {}", table.values.len());
        };
        let [value] = row.as_slice() else {
            bail!("a scalar table takes one value, found {}", row.len());
        };
        out.open(kind, template);
        out.complex("values", &format!("\"{}\"", number(*value)?));
        out.close();
        return Ok(());
    }

    // take axes from the table, else its template
    let Some(shape) = templates
        .iter()
        .find(|candidate| candidate.name == template)
    else {
        bail!("template {template} is not in the library header");
    };
    let two_axes = shape.variable_2.is_some();
    let index_1 = if table.index_1.is_empty() {
        &shape.index_1
    } else {
        &table.index_1
    };
    let index_2 = if table.index_2.is_empty() {
        &shape.index_2
    } else {
        &table.index_2
    };
    ensure!(
        !index_1.is_empty(),
        "index_1 is empty in both table and template"
    );
    if two_axes {
        ensure!(
            !index_2.is_empty(),
            "index_2 is empty in both table and template"
        );
    } else {
        ensure!(
            table.index_2.is_empty(),
            "index_2 given for the one-axis template {template}"
        );
    }

    // check table shape
    let columns = if two_axes { index_2.len() } else { 1 };
    ensure!(
        table.values.len() == index_1.len(),
        "{} rows for {} index_1 values",
        table.values.len(),
        index_1.len()
    );
    for (row_number, row) in table.values.iter().enumerate() {
        ensure!(
            row.len() == columns,
            "row {row_number} holds {} values where {columns} are expected",
            row.len()
        );
    }

    // write table group
    out.open(kind, template);
    if !table.index_1.is_empty() {
        out.complex("index_1", &axis(&table.index_1).context("index_1")?);
    }
    if !table.index_2.is_empty() {
        out.complex("index_2", &axis(&table.index_2).context("index_2")?);
    }
    if two_axes {
        out.line("values ( \\");
        out.depth += 1;
        let last = table.values.len() - 1;
        for (row_number, row) in table.values.iter().enumerate() {
            let ending = if row_number == last { " \\" } else { ", \\" };
            out.line(&format!(
                "\"{}\"{ending}",
                numbers(row).with_context(|| format!("row {row_number}"))?
            ));
        }
        out.depth -= 1;
        out.line(");");
    } else {
        let column: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
        out.complex("values", &format!("\"{}\"", numbers(&column)?));
    }
    out.close();
    Ok(())
}

fn write_attributes(out: &mut Writer, attributes: &[(String, String)]) -> Result<()> {
    for (key, value) in attributes {
        let value = verbatim(value).with_context(|| format!("attribute {key}"))?;
        out.attr(name(key, "attribute")?, value);
    }
    Ok(())
}

/// Format a number with nine significant digits and never an exponent.
pub(crate) fn number(value: f64) -> Result<String> {
    ensure!(value.is_finite(), "non-finite value {value}");
    let rounded: f64 = format!("{value:.8e}").parse()?;
    if rounded == 0.0 {
        return Ok("0".to_string());
    }
    Ok(format!("{rounded}"))
}

fn numbers(values: &[f64]) -> Result<String> {
    let mut text = Vec::with_capacity(values.len());
    for &value in values {
        text.push(number(value)?);
    }
    Ok(text.join(", "))
}

fn axis(values: &[f64]) -> Result<String> {
    ensure!(
        values.windows(2).all(|pair| pair[0] < pair[1]),
        "index values must increase"
    );
    Ok(format!("\"{}\"", numbers(values)?))
}

fn name<'a>(text: &'a str, what: &str) -> Result<&'a str> {
    ensure!(
        !text.is_empty()
            && text
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']')),
        "{what} name {text:?} is not a Liberty identifier"
    );
    Ok(text)
}

fn quoted(text: &str) -> Result<String> {
    ensure!(
        !text
            .chars()
            .any(|c| c == '"' || c == '\\' || c.is_control()),
        "string {text:?} cannot be quoted"
    );
    Ok(format!("\"{text}\""))
}

/// Accept a value written as it stands, with balanced quotes and line breaks only
/// inside quotes behind a backslash, so it cannot end its statement early.
fn verbatim(text: &str) -> Result<&str> {
    ensure!(!text.trim().is_empty(), "empty value");
    let mut inside = false;
    let mut previous = ' ';
    for c in text.chars() {
        match c {
            '"' => inside = !inside,
            '\n' => ensure!(
                inside && previous == '\\',
                "line break in {text:?} lacks a quoted continuation"
            ),
            ';' | '{' | '}' | '(' | ')' if !inside => bail!("{c:?} outside quotes in {text:?}"),
            _ if c.is_control() && c != '\t' => bail!("control character in {text:?}"),
            _ => {}
        }
        if c != ' ' && c != '\t' {
            previous = c;
        }
    }
    ensure!(!inside, "unbalanced quotes in {text:?}");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Header;

    fn sample() -> Library {
        let delay = Template {
            group: "lu_table_template".into(),
            name: "delay_2x3".into(),
            variable_1: "input_net_transition".into(),
            variable_2: Some("total_output_net_capacitance".into()),
            index_1: vec![0.01, 0.1],
            index_2: vec![0.001, 0.01, 0.1],
        };
        let table = Table {
            kind: "cell_rise".into(),
            template: "delay_2x3".into(),
            index_1: vec![0.02, 0.2],
            index_2: vec![0.002, 0.02, 0.2],
            values: vec![vec![0.1, 0.2, 0.3], vec![0.15, 0.25, 0.35]],
        };
        let output = Pin {
            name: "Y".into(),
            direction: "output".into(),
            function: Some("A".into()),
            timings: vec![Timing {
                related_pin: "A".into(),
                timing_type: "combinational".into(),
                timing_sense: Some("positive_unate".into()),
                tables: vec![table],
                ..Default::default()
            }],
            ..Default::default()
        };
        let input = Pin {
            name: "A".into(),
            direction: "input".into(),
            capacitance: Some(0.0021),
            ..Default::default()
        };
        Library {
            name: "unit_lib".into(),
            comment: "codrift unit test".into(),
            header: Header {
                time_unit: "1ns".into(),
                voltage_unit: "1V".into(),
                current_unit: "1uA".into(),
                pulling_resistance_unit: "1kohm".into(),
                leakage_power_unit: "1pW".into(),
                capacitive_load_unit: (1.0, "pf".into()),
                templates: vec![delay],
                ..Default::default()
            },
            voltage: 1.2,
            temperature: 25.0,
            cells: vec![Cell {
                name: "buffer".into(),
                area: 5.0,
                pins: vec![input, output],
                ..Default::default()
            }],
        }
    }

    fn first_table(lib: &mut Library) -> &mut Table {
        &mut lib.cells[0].pins[1].timings[0].tables[0]
    }

    #[test]
    fn output_is_deterministic() {
        eprintln!("format the sample library twice");
        let lib = sample();
        let first = format_library(&lib).unwrap();
        let second = format_library(&lib.clone()).unwrap();
        assert_eq!(first, second);
        assert!(first.starts_with("/* codrift unit test */\nlibrary (unit_lib) {\n"));
    }

    #[test]
    fn row_count_mismatch_is_rejected() {
        eprintln!("drop one row from a 2x3 table");
        let mut lib = sample();
        first_table(&mut lib).values.pop();
        let error = format_library(&lib).unwrap_err();
        assert!(
            format!("{error:#}").contains("1 rows for 2 index_1 values"),
            "{error:#}"
        );
    }

    #[test]
    fn row_length_mismatch_is_rejected() {
        eprintln!("drop one value from a 2x3 table row");
        let mut lib = sample();
        first_table(&mut lib).values[1].pop();
        let error = format_library(&lib).unwrap_err();
        assert!(
            format!("{error:#}").contains("row 1 holds 2 values"),
            "{error:#}"
        );
    }

    #[test]
    fn nan_is_rejected() {
        eprintln!("place a NaN in a table");
        let mut lib = sample();
        first_table(&mut lib).values[0][1] = f64::NAN;
        let error = format_library(&lib).unwrap_err();
        assert!(format!("{error:#}").contains("non-finite"), "{error:#}");

        eprintln!("place an infinite capacitance");
        let mut lib = sample();
        lib.cells[0].pins[0].capacitance = Some(f64::INFINITY);
        assert!(format_library(&lib).is_err());
    }

    fn kit_header() -> Header {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder");
        let path = format!(
            "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
        );
        let text = std::fs::read_to_string(&path)
            .unwrap_or_else(|error| panic!("cannot read {path}: {error}"));
        crate::liberty::read::read_library(&text, &[]).unwrap().0
    }

    #[test]
    fn shipped_header_defaults_round_trip() {
        eprintln!("write the sample cell under the kit typical header");
        let mut lib = sample();
        let kit = kit_header();
        let templates = lib.header.templates.clone();
        lib.header = Header {
            templates,
            ..kit.clone()
        };
        let text = format_library(&lib).unwrap();
        for expected in [
            "default_max_fanout : 8;",
            "default_fanout_load : 1;",
            "default_input_pin_cap : 0.006;",
            "default_output_pin_cap : 0;",
            "default_inout_pin_cap : 0.006;",
            "default_cell_leakage_power : 0;",
            "default_leakage_power_density : 0;",
            "in_place_swap_mode : match_footprint;",
            "default_wire_load_mode : \"top\";",
            "wire_load (\"0_1k\") {\n    area : 0.36;",
            "fanout_length (20, 146.8);",
            "wire_load_from_area (1270080, 3175200, 500k);",
            "default_wire_load : \"1k\";",
            "default_wire_load_selection : \"4_metls_routing\";",
        ] {
            assert!(text.contains(expected), "missing {expected:?}");
        }

        eprintln!("read the written header back");
        let (back, _) = crate::liberty::read::read_library(&text, &[]).unwrap();
        let defaults = |header: &Header| Header {
            library_name: String::new(),
            nom_temperature: 0.0,
            templates: Vec::new(),
            ..header.clone()
        };
        assert_eq!(defaults(&back), defaults(&kit));
    }

    #[test]
    fn dangling_wire_load_names_are_rejected() {
        eprintln!("name a default_wire_load the header lacks");
        let mut lib = sample();
        lib.header = Header {
            templates: lib.header.templates.clone(),
            ..kit_header()
        };
        lib.header.default_wire_load = Some("3k".into());
        let error = format_library(&lib).unwrap_err();
        assert!(
            format!("{error:#}").contains("default_wire_load 3k"),
            "{error:#}"
        );

        eprintln!("select a wire_load the header lacks");
        let mut lib = sample();
        lib.header = Header {
            templates: lib.header.templates.clone(),
            ..kit_header()
        };
        lib.header.wire_loads.retain(|group| group.name != "500k");
        let error = format_library(&lib).unwrap_err();
        assert!(
            format!("{error:#}").contains("names wire_load 500k"),
            "{error:#}"
        );
    }

    #[test]
    fn numbers_round_trip_without_exponent() {
        eprintln!("format numbers from 1e-7 to 1e6");
        for value in [
            1.234_567_891e-7,
            0.1 + 0.2,
            2.5074,
            987_654.321_987,
            -3.3e-5,
            42.0,
        ] {
            let text = number(value).unwrap();
            assert!(!text.contains(['e', 'E']), "{text}");
            let back: f64 = text.parse().unwrap();
            assert!(
                ((back - value) / value).abs() < 1e-6,
                "{value} became {text}"
            );
        }
        assert_eq!(number(-0.0).unwrap(), "0");
        assert_eq!(number(25.0).unwrap(), "25");
    }
}
