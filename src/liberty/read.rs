// Liberty reader

use std::collections::{HashMap, HashSet};
use std::str::FromStr;

use anyhow::{anyhow, bail, Context, Result};
use liberty_db::ast::Attributes;
use liberty_db::expression::BooleanExpression;
use liberty_db::timing::TimingTableLookUp;
use liberty_db::units::CapacitiveLoadUnit;
use liberty_db::{Cell, DefaultCtx, Library, Pin, Timing};

use super::{
    Header, ShippedArc, ShippedCell, ShippedPin, Table, Template, WireLoad, WireLoadSelection,
    DECISIONS,
};

type Lib = Library<DefaultCtx>;

/// Reads the library header and the named cells from Liberty text.
pub fn read_library(text: &str, cells: &[&str]) -> Result<(Header, Vec<ShippedCell>)> {
    // scan first, because its errors name the line
    let outline = Outline::scan(text, cells).map_err(|error| anyhow!("Liberty does not parse: {error}"))?;
    let library =
        Lib::parse_lib(text, None).map_err(|error| anyhow!("Liberty does not parse: {error}"))?;

    let header = read_header(&library, &outline)?;
    let shipped = cells
        .iter()
        .map(|name| read_cell(&library, &header.templates, &outline, name))
        .collect::<Result<Vec<_>>>()?;
    Ok((header, shipped))
}

const HEADER_ATTRIBUTES: [&str; 18] = [
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
];

const HEADER_DEFAULTS: [&str; 16] = [
    "default_max_transition",
    "default_max_capacitance",
    "default_max_fanout",
    "default_fanout_load",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_inout_pin_cap",
    "default_cell_leakage_power",
    "default_leakage_power_density",
    "in_place_swap_mode",
    "default_wire_load_area",
    "default_wire_load_capacitance",
    "default_wire_load_resistance",
    "default_wire_load_mode",
    "default_wire_load",
    "default_wire_load_selection",
];

fn read_header(library: &Lib, outline: &Outline) -> Result<Header> {
    // Take presence from the text, because liberty-db fills defaults for several of these.
    for name in HEADER_ATTRIBUTES {
        if !outline.header_attributes.contains(name) {
            bail!("Liberty header does not state {name}");
        }
    }
    unread(&library.attributes, &HEADER_ATTRIBUTES, "library header")?;
    unread(&library.attributes, &HEADER_DEFAULTS, "library header")?;

    let stated = |name: &str, value: Option<String>| {
        value.ok_or_else(|| anyhow!("Liberty header value of {name} cannot be read"))
    };
    let number = |name: &str, value: Option<f64>| {
        value.ok_or_else(|| anyhow!("Liberty header value of {name} cannot be read"))
    };
    let capacitive_load_unit = match library.capacitive_load_unit {
        Some(CapacitiveLoadUnit::PF(value)) => (value, "pf".to_string()),
        Some(CapacitiveLoadUnit::FF(value)) => (value, "ff".to_string()),
        None => bail!("Liberty header value of capacitive_load_unit cannot be read"),
    };

    Ok(Header {
        library_name: library.name.join(" "),
        time_unit: library.time_unit.to_string(),
        voltage_unit: library.voltage_unit.to_string(),
        current_unit: stated(
            "current_unit",
            library.current_unit.map(|unit| unit.to_string()),
        )?,
        pulling_resistance_unit: stated(
            "pulling_resistance_unit",
            library.pulling_resistance_unit.map(|unit| unit.to_string()),
        )?,
        leakage_power_unit: stated(
            "leakage_power_unit",
            library.leakage_power_unit.map(|unit| unit.to_string()),
        )?,
        capacitive_load_unit,
        input_threshold_pct_rise: library.input_threshold_pct_rise,
        input_threshold_pct_fall: library.input_threshold_pct_fall,
        output_threshold_pct_rise: library.output_threshold_pct_rise,
        output_threshold_pct_fall: library.output_threshold_pct_fall,
        slew_lower_threshold_pct_rise: library.slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall: library.slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise: library.slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall: library.slew_upper_threshold_pct_fall,
        slew_derate_from_library: library.slew_derate_from_library,
        nom_process: number("nom_process", library.nom_process)?,
        nom_temperature: number("nom_temperature", library.nom_temperature)?,
        nom_voltage: number("nom_voltage", library.nom_voltage)?,
        default_max_transition: library.default_max_transition,
        default_max_capacitance: library.default_max_capacitance,
        default_max_fanout: library.default_max_fanout,
        default_fanout_load: library.default_fanout_load,
        default_input_pin_cap: library.default_input_pin_cap,
        default_output_pin_cap: library.default_output_pin_cap,
        default_inout_pin_cap: library.default_inout_pin_cap,
        default_cell_leakage_power: library.default_cell_leakage_power,
        default_leakage_power_density: library.default_leakage_power_density,
        in_place_swap_mode: library.in_place_swap_mode.clone(),
        default_wire_load_area: library.default_wire_load_area,
        default_wire_load_capacitance: library.default_wire_load_capacitance,
        default_wire_load_resistance: library.default_wire_load_resistance,
        default_wire_load_mode: library.default_wire_load_mode.clone(),
        default_wire_load: library.default_wire_load.clone(),
        default_wire_load_selection: library.default_wire_load_selection.clone(),
        wire_loads: read_wire_loads(library, outline)?,
        wire_load_selections: read_wire_load_selections(library, outline)?,
        templates: read_templates(library, outline)?,
    })
}

fn read_wire_loads(library: &Lib, outline: &Outline) -> Result<Vec<WireLoad>> {
    let groups = outline.wire_groups("wire_load");
    if groups.len() != library.wire_load.len() {
        bail!(
            "the file has {} wire_load groups but liberty-db kept {}",
            groups.len(),
            library.wire_load.len()
        );
    }

    groups
        .into_iter()
        .map(|group| {
            let place = format!("wire_load {}", group.name);
            let value = |name: &str| -> Result<f64> {
                let text = group
                    .simple
                    .iter()
                    .find(|(key, _)| key == name)
                    .map(|(_, value)| value)
                    .with_context(|| format!("{place} has no {name}"))?;
                text.parse()
                    .with_context(|| format!("{place} {name} {text:?} is not a number"))
            };
            for (name, _) in &group.simple {
                if !matches!(
                    name.as_str(),
                    "area" | "capacitance" | "resistance" | "slope"
                ) {
                    bail!("{place} has {name}, which this reader does not cover");
                }
            }
            let mut fanout_length = Vec::new();
            for (name, arguments) in &group.complex {
                match (name.as_str(), arguments.as_slice()) {
                    ("fanout_length", [fanout, length]) => fanout_length.push((
                        fanout
                            .parse()
                            .with_context(|| format!("{place} fanout {fanout:?}"))?,
                        length
                            .parse()
                            .with_context(|| format!("{place} length {length:?}"))?,
                    )),
                    _ => {
                        bail!("{place} has {name} {arguments:?}, which this reader does not cover")
                    }
                }
            }
            Ok(WireLoad {
                name: group.name.clone(),
                area: value("area")?,
                capacitance: value("capacitance")?,
                resistance: value("resistance")?,
                slope: value("slope")?,
                fanout_length,
            })
        })
        .collect()
}

fn read_wire_load_selections(library: &Lib, outline: &Outline) -> Result<Vec<WireLoadSelection>> {
    // Take the rows from the text, because liberty-db keeps one wire_load_from_area per group
    let groups = outline.wire_groups("wire_load_selection");
    if groups.len() != library.wire_load_selection.len() {
        bail!(
            "the file has {} wire_load_selection groups but liberty-db kept {}",
            groups.len(),
            library.wire_load_selection.len()
        );
    }

    groups
        .into_iter()
        .map(|group| {
            let place = format!("wire_load_selection {}", group.name);
            if let Some((name, _)) = group.simple.first() {
                bail!("{place} has {name}, which this reader does not cover");
            }
            let mut from_area = Vec::new();
            for (name, arguments) in &group.complex {
                match (name.as_str(), arguments.as_slice()) {
                    ("wire_load_from_area", [least, greatest, wire_load]) => from_area.push((
                        least
                            .parse()
                            .with_context(|| format!("{place} area {least:?}"))?,
                        greatest
                            .parse()
                            .with_context(|| format!("{place} area {greatest:?}"))?,
                        wire_load.clone(),
                    )),
                    _ => {
                        bail!("{place} has {name} {arguments:?}, which this reader does not cover")
                    }
                }
            }
            Ok(WireLoadSelection {
                name: group.name.clone(),
                from_area,
            })
        })
        .collect()
}

fn read_templates(library: &Lib, outline: &Outline) -> Result<Vec<Template>> {
    // Count templates against the text, because liberty-db keeps one group per name
    for (group, kept) in [
        ("lu_table_template", library.lu_table_template.len()),
        ("power_lut_template", library.power_lut_template.len()),
    ] {
        let written = outline
            .templates
            .iter()
            .filter(|(kind, _)| kind == group)
            .count();
        if written != kept {
            bail!("the file has {written} {group} groups but liberty-db kept {kept}");
        }
    }

    // Keep the order of the file
    outline
        .templates
        .iter()
        .map(|(group, name)| {
            let set = if group == "lu_table_template" {
                &library.lu_table_template
            } else {
                &library.power_lut_template
            };
            let template = set
                .iter()
                .find(|template| template.name == *name)
                .with_context(|| format!("{group} {name} is missing after parsing"))?;
            let place = format!("{group} {name}");
            unread(
                &template.attributes,
                &["variable_1", "variable_2", "index_1", "index_2"],
                &place,
            )?;
            let variable_1 = template
                .variable_1
                .as_ref()
                .with_context(|| format!("{place} has no variable_1"))?;
            Ok(Template {
                group: group.clone(),
                name: name.clone(),
                variable_1: variable_1.to_string(),
                variable_2: template
                    .variable_2
                    .as_ref()
                    .map(|variable| variable.to_string()),
                index_1: template.index_1.clone().unwrap_or_default(),
                index_2: template.index_2.clone().unwrap_or_default(),
            })
        })
        .collect()
}

fn read_cell(
    library: &Lib,
    templates: &[Template],
    outline: &Outline,
    name: &str,
) -> Result<ShippedCell> {
    let cell = library
        .cell
        .iter()
        .find(|cell| cell.name == name)
        .with_context(|| format!("cell {name} is not in the Liberty file"))?;
    unread(&cell.attributes, &["area"], &format!("cell {name}"))?;
    unread(&cell.attributes, &DECISIONS, &format!("cell {name}"))?;
    if !cell.bus.is_empty() || !cell.bundle.is_empty() {
        bail!("cell {name} has bus or bundle pins, which this reader does not cover");
    }
    let area = cell
        .area
        .with_context(|| format!("cell {name} has no area"))?;

    // Keep the library's choices in the form a description writes them
    let mut decisions = Vec::new();
    if let Some(value) = cell.dont_use {
        decisions.push(("dont_use".to_string(), value.to_string()));
    }
    if let Some(value) = cell.dont_touch {
        decisions.push(("dont_touch".to_string(), value.to_string()));
    }
    if let Some(footprint) = &cell.cell_footprint {
        decisions.push(("cell_footprint".to_string(), format!("\"{footprint}\"")));
    }

    let mut pins = Vec::new();
    let mut arcs = Vec::new();
    for pin in &cell.pin {
        let place = format!("cell {name} pin {}", pin.name);
        unread(
            &pin.attributes,
            &[
                "direction",
                "capacitance",
                "rise_capacitance",
                "fall_capacitance",
            ],
            &place,
        )?;
        let direction = pin
            .direction
            .with_context(|| format!("{place} has no direction"))?;
        pins.push(ShippedPin {
            name: pin.name.clone(),
            direction: direction.to_string(),
            capacitance: pin.capacitance,
            rise_capacitance: pin.rise_capacitance,
            fall_capacitance: pin.fall_capacitance,
        });
        arcs.extend(read_arcs(cell, pin, templates, outline, &place)?);
    }

    Ok(ShippedCell {
        name: name.to_string(),
        area,
        decisions,
        pins,
        arcs,
    })
}

fn read_arcs(
    cell: &Cell<DefaultCtx>,
    pin: &Pin<DefaultCtx>,
    templates: &[Template],
    outline: &Outline,
    place: &str,
) -> Result<Vec<ShippedArc>> {
    let written = outline.timings(&cell.name, &pin.name);

    // Count timing groups against the text, because liberty-db keeps them in a set and merges
    // groups that share related_pin, timing_type, timing_sense and the logic of when.
    if written.len() != pin.timing.len() {
        bail!(
            "{place} has {} timing groups in the file but liberty-db kept {}",
            written.len(),
            pin.timing.len()
        );
    }

    let mut arcs = Vec::new();
    for timing in &pin.timing {
        unread(
            &timing.attributes,
            &[
                "related_pin",
                "timing_type",
                "timing_sense",
                "when",
                "sdf_edges",
            ],
            &format!("{place} timing"),
        )?;
        let timing_type = timing
            .timing_type
            .map_or_else(|| "combinational".to_string(), |kind| kind.to_string());
        let related_pins: Vec<&String> = timing.related_pin.inner.iter().collect();
        if related_pins.is_empty() {
            bail!("{place} has a timing group without related_pin");
        }
        let when = written_when(timing, &timing_type, written, place)?;
        let tables = read_tables(timing, templates, place)?;

        for related_pin in related_pins {
            arcs.push(ShippedArc {
                pin: pin.name.clone(),
                related_pin: related_pin.clone(),
                timing_type: timing_type.clone(),
                timing_sense: timing.timing_sense.map(|sense| sense.to_string()),
                when: when.clone(),
                sdf_cond: timing.sdf_cond.as_ref().map(|condition| condition.to_string().trim_matches('"').to_string()),
                sdf_edges: timing.sdf_edges.map(|edges| edges.to_string()),
                tables: tables.clone(),
            });
        }
    }
    Ok(arcs)
}

/// Returns the `when` string as the file writes it.
///
/// Liberty-db keeps only a parsed expression and prints it in its own form ("(A1 * !A2)"
/// comes back as "A1*!A2"), so the string is taken from the text. Candidates are matched on
/// that printed form because Cell::parse_logic_boolexpr fails for some kit cells
/// (sg13g2_sdfbbp_1).
fn written_when(
    timing: &Timing<DefaultCtx>,
    timing_type: &str,
    written: &[WrittenTiming],
    place: &str,
) -> Result<Option<String>> {
    let Some(parsed) = &timing.when else {
        return Ok(None);
    };
    let printed = parsed.to_string();
    let related_pins: Vec<&str> = timing
        .related_pin
        .inner
        .iter()
        .map(String::as_str)
        .collect();

    written
        .iter()
        .filter(|candidate| {
            candidate.related_pins == related_pins
                && candidate.timing_type.as_deref().unwrap_or("combinational") == timing_type
        })
        .filter_map(|candidate| candidate.when.as_ref())
        .find(|text| {
            BooleanExpression::from_str(text)
                .is_ok_and(|candidate| candidate.to_string() == printed)
        })
        .map(|text| Some(text.clone()))
        .with_context(|| format!("{place} has a when condition ({printed}) not found in the text"))
}

const TABLE_KINDS: [&str; 10] = [
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
    "retaining_rise",
    "retaining_fall",
    "retain_rise_slew",
    "retain_fall_slew",
];

fn read_tables(
    timing: &Timing<DefaultCtx>,
    templates: &[Template],
    place: &str,
) -> Result<Vec<Table>> {
    let lookups = [
        &timing.cell_rise,
        &timing.rise_transition,
        &timing.cell_fall,
        &timing.fall_transition,
        &timing.rise_constraint,
        &timing.fall_constraint,
        &timing.retaining_rise,
        &timing.retaining_fall,
        &timing.retain_rise_slew,
        &timing.retain_fall_slew,
    ];

    TABLE_KINDS
        .iter()
        .zip(lookups)
        .filter_map(|(kind, lookup)| lookup.as_ref().map(|lookup| (kind, lookup)))
        .map(|(kind, lookup)| read_table(kind, lookup, templates, &format!("{place} {kind}")))
        .collect()
}

fn read_table(
    kind: &str,
    lookup: &TimingTableLookUp<DefaultCtx>,
    templates: &[Template],
    place: &str,
) -> Result<Table> {
    // Fill omitted axes from the template
    let mut index_1 = lookup.index_1.clone();
    let mut index_2 = lookup.index_2.clone();
    if index_1.is_empty() || index_2.is_empty() {
        let template = templates
            .iter()
            .find(|template| template.group == "lu_table_template" && template.name == lookup.name);
        match template {
            Some(template) => {
                if index_1.is_empty() {
                    index_1 = template.index_1.clone();
                }
                if index_2.is_empty() {
                    index_2 = template.index_2.clone();
                }
            }
            None if lookup.name == "scalar" => {}
            None => bail!(
                "{place} names template {}, which the file lacks",
                lookup.name
            ),
        }
    }

    // Split values into rows, one value per row on a single axis
    let values = &lookup.values;
    let rows = if index_2.is_empty() {
        if values.len() != index_1.len().max(1) {
            bail!(
                "{place} has {} values for {} index_1 points",
                values.len(),
                index_1.len()
            );
        }
        values.iter().map(|value| vec![*value]).collect()
    } else {
        if values.len() != index_1.len() * index_2.len() {
            bail!(
                "{place} has {} values for a {}x{} grid",
                values.len(),
                index_1.len(),
                index_2.len()
            );
        }
        values.chunks(index_2.len()).map(<[f64]>::to_vec).collect()
    };

    Ok(Table {
        kind: kind.to_string(),
        template: lookup.name.clone(),
        index_1,
        index_2,
        values: rows,
    })
}

/// Fails when liberty-db set aside one of the named attributes because it could not read it.
fn unread(attributes: &Attributes, names: &[&str], place: &str) -> Result<()> {
    match names.iter().find(|name| attributes.contains_key(**name)) {
        Some(name) => bail!("{place} has a value of {name} that liberty-db cannot read"),
        None => Ok(()),
    }
}

/// One timing group as the text writes it.
#[derive(Debug, Default)]
struct WrittenTiming {
    related_pins: Vec<String>,
    timing_type: Option<String>,
    when: Option<String>,
}

/// What the reader takes from the text itself rather than from liberty-db.
#[derive(Debug, Default)]
struct Outline {
    header_attributes: HashSet<String>,
    /// (group, name) of every lu_table_template and power_lut_template, in file order
    templates: Vec<(String, String)>,
    timings: HashMap<(String, String), Vec<WrittenTiming>>,
    /// wire_load and wire_load_selection groups of the header, in file order
    wire_groups: Vec<WrittenGroup>,
}

/// A header group whose attributes the reader takes from the text.
#[derive(Debug, Default)]
struct WrittenGroup {
    kind: String,
    name: String,
    simple: Vec<(String, String)>,
    complex: Vec<(String, Vec<String>)>,
}

fn is_wire_group(kind: &str) -> bool {
    matches!(kind, "wire_load" | "wire_load_selection")
}

#[derive(Debug)]
pub(super) enum Token<'a> {
    Word(&'a str),
    Quoted(&'a str),
    Mark(u8),
}

#[derive(Debug)]
pub(super) struct Lexeme<'a> {
    pub(super) token: Token<'a>,
    pub(super) line: usize,
    pub(super) starts_line: bool,
    /// byte offset of the token in the text
    pub(super) offset: usize,
}

struct Frame {
    kind: String,
    arguments: Vec<String>,
    line: usize,
}

impl Outline {
    fn timings(&self, cell: &str, pin: &str) -> &[WrittenTiming] {
        self.timings
            .get(&(cell.to_string(), pin.to_string()))
            .map_or(&[], Vec::as_slice)
    }

    fn wire_groups(&self, kind: &str) -> Vec<&WrittenGroup> {
        self.wire_groups
            .iter()
            .filter(|group| group.kind == kind)
            .collect()
    }

    /// The wire group the attribute at this depth belongs to.
    fn open_wire_group(&mut self, stack: &[Frame]) -> Option<&mut WrittenGroup> {
        if stack.len() == 2 && is_wire_group(&stack[1].kind) {
            self.wire_groups.last_mut()
        } else {
            None
        }
    }

    fn scan(text: &str, cells: &[&str]) -> Result<Outline> {
        let lexemes = lex(text)?;
        let mut outline = Outline::default();
        let mut stack: Vec<Frame> = Vec::new();
        let mut timing = WrittenTiming::default();
        let mut position = 0;

        while position < lexemes.len() {
            let lexeme = &lexemes[position];
            position += 1;
            let name = match lexeme.token {
                Token::Mark(b'}') => {
                    let frame = stack.pop().with_context(|| {
                        format!("Liberty line {} closes a group never opened", lexeme.line)
                    })?;
                    if frame.kind == "timing" && in_cell_pin(&stack, cells) {
                        for pin in &stack[2].arguments {
                            let key = (stack[1].arguments[0].clone(), pin.clone());
                            outline.timings.entry(key).or_default().push(WrittenTiming {
                                related_pins: timing.related_pins.clone(),
                                timing_type: timing.timing_type.clone(),
                                when: timing.when.clone(),
                            });
                        }
                    }
                    continue;
                }
                Token::Mark(b';') => continue,
                Token::Word(name) => name,
                _ => bail!("Liberty line {} has unexpected text", lexeme.line),
            };

            match lexemes.get(position).map(|next| &next.token) {
                // Collect a simple attribute
                Some(Token::Mark(b':')) => {
                    position += 1;
                    let mut value = Vec::new();
                    while let Some(next) = lexemes.get(position) {
                        if next.starts_line && !value.is_empty() {
                            break;
                        }
                        match next.token {
                            Token::Mark(b';') => {
                                position += 1;
                                break;
                            }
                            Token::Mark(b'}') => break,
                            Token::Word(word) | Token::Quoted(word) => value.push(word),
                            Token::Mark(_) => {}
                        }
                        position += 1;
                    }
                    let value = value.join(" ");
                    if stack.len() == 1 {
                        outline.header_attributes.insert(name.to_string());
                    }
                    if let Some(group) = outline.open_wire_group(&stack) {
                        group.simple.push((name.to_string(), value.clone()));
                    }
                    if stack.len() == 4
                        && stack[3].kind == "timing"
                        && in_cell_pin(&stack[..3], cells)
                    {
                        match name {
                            "related_pin" => {
                                timing.related_pins =
                                    value.split_whitespace().map(str::to_string).collect();
                            }
                            "timing_type" => timing.timing_type = Some(value),
                            "when" => timing.when = Some(value),
                            _ => {}
                        }
                    }
                }

                // Open a group or pass a complex attribute
                Some(Token::Mark(b'(')) => {
                    position += 1;
                    let mut arguments = Vec::new();
                    loop {
                        let next = lexemes.get(position).with_context(|| {
                            format!("Liberty line {} leaves a parenthesis open", lexeme.line)
                        })?;
                        position += 1;
                        match next.token {
                            Token::Mark(b')') => break,
                            Token::Word(word) | Token::Quoted(word) => {
                                arguments.push(word.trim().to_string())
                            }
                            Token::Mark(b',') => {}
                            _ => bail!(
                                "Liberty line {} has unexpected text in parentheses",
                                next.line
                            ),
                        }
                    }
                    if let Some(Lexeme {
                        token: Token::Mark(b'{'),
                        ..
                    }) = lexemes.get(position)
                    {
                        position += 1;
                        if name == "timing" {
                            timing = WrittenTiming::default();
                        }
                        if stack.len() == 1
                            && matches!(name, "lu_table_template" | "power_lut_template")
                        {
                            let template = arguments.first().cloned().unwrap_or_default();
                            outline.templates.push((name.to_string(), template));
                        }
                        if stack.len() == 1 && is_wire_group(name) {
                            outline.wire_groups.push(WrittenGroup {
                                kind: name.to_string(),
                                name: arguments.first().cloned().unwrap_or_default(),
                                ..Default::default()
                            });
                        }
                        stack.push(Frame {
                            kind: name.to_string(),
                            arguments,
                            line: lexeme.line,
                        });
                    } else if stack.len() == 1 {
                        outline.header_attributes.insert(name.to_string());
                    } else if let Some(group) = outline.open_wire_group(&stack) {
                        group.complex.push((name.to_string(), arguments));
                    }
                }

                _ => bail!(
                    "Liberty line {} has unexpected text after {name}",
                    lexeme.line
                ),
            }
        }

        if let Some(open) = stack.last() {
            bail!(
                "Liberty text ends at line {} inside group {} opened at line {}",
                text.lines().count(),
                open.kind,
                open.line
            );
        }
        Ok(outline)
    }
}

/// Tells whether the stack is exactly library, requested cell, pin.
fn in_cell_pin(stack: &[Frame], cells: &[&str]) -> bool {
    stack.len() == 3
        && stack[1].kind == "cell"
        && stack[2].kind == "pin"
        && stack[1].arguments.len() == 1
        && cells.contains(&stack[1].arguments[0].as_str())
}

/// Splits Liberty text into words, quoted strings and marks, dropping comments.
pub(super) fn lex(text: &str) -> Result<Vec<Lexeme<'_>>> {
    let bytes = text.as_bytes();
    let mut lexemes = Vec::new();
    let mut line = 1;
    let mut starts_line = true;
    let mut position = 0;

    while position < bytes.len() {
        let byte = bytes[position];
        match byte {
            b'\n' => {
                line += 1;
                starts_line = true;
                position += 1;
            }

            // Skip a line continuation
            b'\\' => {
                position += 1;
                while position < bytes.len() && matches!(bytes[position], b' ' | b'\t' | b'\r') {
                    position += 1;
                }
                if position < bytes.len() && bytes[position] == b'\n' {
                    line += 1;
                    position += 1;
                }
            }

            b'/' if bytes.get(position + 1) == Some(&b'*') => {
                let end = text[position + 2..]
                    .find("*/")
                    .with_context(|| format!("Liberty line {line} opens a comment never closed"))?;
                line += text[position..position + 2 + end].matches('\n').count();
                position += end + 4;
            }
            b'/' if bytes.get(position + 1) == Some(&b'/') => {
                while position < bytes.len() && bytes[position] != b'\n' {
                    position += 1;
                }
            }

            b'"' => {
                let start = position + 1;
                let mut end = start;
                while end < bytes.len() && bytes[end] != b'"' {
                    if bytes[end] == b'\\' {
                        end += 1;
                    }
                    end += 1;
                }
                if end >= bytes.len() {
                    bail!("Liberty line {line} opens a string never closed");
                }
                lexemes.push(Lexeme {
                    token: Token::Quoted(&text[start..end]),
                    line,
                    starts_line,
                    offset: position,
                });
                line += text[start..end].matches('\n').count();
                starts_line = false;
                position = end + 1;
            }

            b':' | b';' | b'(' | b')' | b'{' | b'}' | b',' => {
                lexemes.push(Lexeme {
                    token: Token::Mark(byte),
                    line,
                    starts_line,
                    offset: position,
                });
                starts_line = false;
                position += 1;
            }

            _ if byte.is_ascii_whitespace() => position += 1,

            _ => {
                let start = position;
                while position < bytes.len()
                    && !bytes[position].is_ascii_whitespace()
                    && !b":;(){},\"\\".contains(&bytes[position])
                {
                    position += 1;
                }
                lexemes.push(Lexeme {
                    token: Token::Word(&text[start..position]),
                    line,
                    starts_line,
                    offset: start,
                });
                starts_line = false;
            }
        }
    }
    Ok(lexemes)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = format!("{}/tests/cases/liberty/{name}", env!("CARGO_MANIFEST_DIR"));
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {path}: {error}"))
    }

    fn kit_typical() -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder");
        let path = format!(
            "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
        );
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {path}: {error}"))
    }

    fn arc<'a>(cell: &'a ShippedCell, pin: &str, related: &str, kind: &str) -> &'a ShippedArc {
        cell.arcs
            .iter()
            .find(|arc| arc.pin == pin && arc.related_pin == related && arc.timing_type == kind)
            .unwrap_or_else(|| panic!("{} has no {kind} arc {related} to {pin}", cell.name))
    }

    fn table<'a>(arc: &'a ShippedArc, kind: &str) -> &'a Table {
        arc.tables
            .iter()
            .find(|table| table.kind == kind)
            .unwrap_or_else(|| panic!("arc {} to {} has no {kind}", arc.related_pin, arc.pin))
    }

    fn assert_grid(table: &Table, rows: usize, columns: usize) {
        assert_eq!(table.index_1.len(), rows, "{} index_1", table.kind);
        assert_eq!(table.index_2.len(), columns, "{} index_2", table.kind);
        assert_eq!(table.values.len(), rows, "{} rows", table.kind);
        assert!(
            table.values.iter().all(|row| row.len() == columns),
            "{} row length",
            table.kind
        );
    }

    #[test]
    fn kit_typical_gate_and_latch() {
        eprintln!("read sg13g2_lgcp_1 and sg13g2_dlhq_1 from the kit typical Liberty");
        let (header, cells) =
            read_library(&kit_typical(), &["sg13g2_lgcp_1", "sg13g2_dlhq_1"]).unwrap();

        eprintln!("check units and thresholds");
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        let thresholds = [
            header.input_threshold_pct_rise,
            header.input_threshold_pct_fall,
            header.output_threshold_pct_rise,
            header.output_threshold_pct_fall,
            header.slew_lower_threshold_pct_rise,
            header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_rise,
            header.slew_upper_threshold_pct_fall,
        ];
        assert_eq!(thresholds, [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0]);

        eprintln!("check the CONSTRAINT_4x4 template");
        let constraint = header
            .templates
            .iter()
            .find(|template| template.name == "CONSTRAINT_4x4")
            .expect("CONSTRAINT_4x4 template");
        assert_eq!(constraint.group, "lu_table_template");
        assert_eq!(constraint.index_1.len(), 4);
        assert_eq!(constraint.index_2.len(), 4);

        eprintln!("check GATE setup and hold on sg13g2_lgcp_1");
        let gate = &cells[0];
        assert_eq!(gate.name, "sg13g2_lgcp_1");
        for kind in ["setup_rising", "hold_rising"] {
            let check = arc(gate, "GATE", "CLK", kind);
            for edge in ["rise_constraint", "fall_constraint"] {
                let grid = table(check, edge);
                assert_eq!(grid.template, "CONSTRAINT_4x4");
                assert_grid(grid, 4, 4);
            }
        }

        eprintln!("check the CLK to GCLK delay");
        let clock_out = arc(gate, "GCLK", "CLK", "combinational");
        assert_eq!(clock_out.timing_sense.as_deref(), Some("positive_unate"));
        assert_grid(table(clock_out, "cell_rise"), 7, 7);

        eprintln!("check the one-axis CLK pulse width table");
        let width = arc(gate, "CLK", "CLK", "min_pulse_width");
        let pulse = table(width, "rise_constraint");
        assert_eq!(pulse.index_1.len(), 4);
        assert!(pulse.index_2.is_empty());
        assert_eq!(pulse.values.len(), 4);
        assert!(pulse.values.iter().all(|row| row.len() == 1));

        eprintln!("check the sg13g2_dlhq_1 latch");
        let latch = &cells[1];
        assert_eq!(latch.name, "sg13g2_dlhq_1");
        let setup = arc(latch, "D", "GATE", "setup_falling");
        assert_grid(table(setup, "rise_constraint"), 4, 4);
        let enable = arc(latch, "Q", "GATE", "rising_edge");
        assert_grid(table(enable, "cell_fall"), 7, 7);
        assert!(latch
            .pins
            .iter()
            .any(|pin| pin.name == "Q" && pin.direction == "output"));
    }

    #[test]
    fn kit_typical_header_defaults() {
        eprintln!("read the header defaults of the kit typical Liberty");
        let (header, _) = read_library(&kit_typical(), &[]).unwrap();
        assert_eq!(header.default_max_fanout, Some(8.0));
        assert_eq!(header.default_fanout_load, Some(1.0));
        assert_eq!(header.default_input_pin_cap, Some(0.006));
        assert_eq!(header.default_output_pin_cap, Some(0.0));
        assert_eq!(header.default_inout_pin_cap, Some(0.006));
        assert_eq!(header.default_cell_leakage_power, Some(0.0));
        assert_eq!(header.default_leakage_power_density, Some(0.0));
        assert_eq!(
            header.in_place_swap_mode.as_deref(),
            Some("match_footprint")
        );
        assert_eq!(header.default_wire_load_area, Some(0.29));
        assert_eq!(header.default_wire_load_capacitance, Some(0.0003));
        assert_eq!(header.default_wire_load_resistance, Some(0.0057));
        assert_eq!(header.default_wire_load_mode.as_deref(), Some("top"));
        assert_eq!(header.default_wire_load.as_deref(), Some("1k"));
        assert_eq!(
            header.default_wire_load_selection.as_deref(),
            Some("4_metls_routing")
        );

        eprintln!("check the wire_load groups in file order");
        let names: Vec<&str> = header
            .wire_loads
            .iter()
            .map(|group| group.name.as_str())
            .collect();
        assert_eq!(
            names,
            [
                "Zero", "0_1k", "0_5k", "1k", "2k", "5k", "10k", "30k", "50k", "100k", "200k",
                "500k"
            ]
        );
        let small = &header.wire_loads[1];
        assert_eq!(
            (small.area, small.capacitance, small.resistance, small.slope),
            (0.36, 0.0001, 0.0035, 7.387)
        );
        assert_eq!(
            small.fanout_length,
            vec![(1, 6.43), (5, 38.56), (20, 146.8)]
        );

        eprintln!("check every row of the wire_load_selection");
        let [selection] = header.wire_load_selections.as_slice() else {
            panic!(
                "one wire_load_selection expected, found {}",
                header.wire_load_selections.len()
            );
        };
        assert_eq!(selection.name, "4_metls_routing");
        assert_eq!(selection.from_area.len(), 11);
        assert_eq!(selection.from_area[0], (0.0, 635.0, "0_1k".to_string()));
        assert_eq!(
            selection.from_area[10],
            (1.27008e6, 3.1752e6, "500k".to_string())
        );
    }

    #[test]
    fn kit_typical_decisions_and_sdf_edges() {
        let cells = [
            "sg13g2_lgcp_1",
            "sg13g2_slgcp_1",
            "sg13g2_dlhq_1",
            "sg13g2_inv_1",
        ];
        eprintln!(
            "read dont_use, dont_touch and cell_footprint of {}",
            cells.join(", ")
        );
        let (_, shipped) = read_library(&kit_typical(), &cells).unwrap();
        let decisions = |index: usize| -> Vec<(&str, &str)> {
            shipped[index]
                .decisions
                .iter()
                .map(|(key, value)| (key.as_str(), value.as_str()))
                .collect()
        };
        assert_eq!(
            decisions(0),
            [("dont_use", "true"), ("cell_footprint", "\"lgcp\"")]
        );
        assert_eq!(
            decisions(1),
            [
                ("dont_use", "true"),
                ("dont_touch", "true"),
                ("cell_footprint", "\"slgcp\"")
            ]
        );
        assert_eq!(decisions(2), [("cell_footprint", "\"dlhq\"")]);
        assert_eq!(decisions(3), [("cell_footprint", "\"inv\"")]);

        eprintln!("read sdf_edges of the clock gate and latch arcs");
        for kind in ["setup_rising", "hold_rising"] {
            assert_eq!(
                arc(&shipped[0], "GATE", "CLK", kind).sdf_edges.as_deref(),
                Some("both_edges")
            );
        }
        assert_eq!(
            arc(&shipped[0], "GCLK", "CLK", "combinational").sdf_edges,
            None
        );
        assert_eq!(
            arc(&shipped[2], "Q", "GATE", "rising_edge")
                .sdf_edges
                .as_deref(),
            Some("start_edge")
        );
        assert_eq!(arc(&shipped[2], "Q", "D", "combinational").sdf_edges, None);
        assert_eq!(
            arc(&shipped[2], "D", "GATE", "setup_falling")
                .sdf_edges
                .as_deref(),
            Some("both_edges")
        );
    }

    #[test]
    fn garbled_wire_load_fails() {
        eprintln!("read header_ok.lib with a wire_load that lacks its slope");
        let group = "  wire_load (\"small\") {\n    area : 0.1;\n    capacitance : 0.0002;\n    resistance : 0.004;\n    fanout_length (1, 5.5);\n  }\n";
        let text = case("header_ok.lib").replace(
            "  lu_table_template (check_2x3) {",
            &format!("{group}  lu_table_template (check_2x3) {{"),
        );
        let error = read_library(&text, &[]).unwrap_err();
        assert!(
            error.to_string().contains("wire_load small has no slope"),
            "{error}"
        );

        eprintln!("read it with the slope and a row of three values");
        let text = text.replace("resistance : 0.004;", "resistance : 0.004;\n    slope : 2;");
        let (header, _) = read_library(&text, &[]).unwrap();
        assert_eq!(header.wire_loads[0].fanout_length, vec![(1, 5.5)]);
        let text = text.replace("fanout_length (1, 5.5);", "fanout_length (1, 5.5, 3);");
        assert!(read_library(&text, &[]).is_err());
    }

    #[test]
    fn small_library_reads() {
        eprintln!("read tiny_latch from header_ok.lib");
        let (header, cells) = read_library(&case("header_ok.lib"), &["tiny_latch"]).unwrap();
        assert_eq!(header.library_name, "tiny_typ");
        assert_eq!(header.time_unit, "1ps");
        assert_eq!(header.current_unit, "1mA");
        assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(header.slew_upper_threshold_pct_rise, 90.0);
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert_eq!(header.nom_temperature, 40.0);
        assert_eq!(header.default_max_transition, None);
        let names: Vec<&str> = header
            .templates
            .iter()
            .map(|template| template.name.as_str())
            .collect();
        assert_eq!(names, ["check_2x3", "delay_3"]);

        let cell = &cells[0];
        assert_eq!(cell.area, 7.5);
        let data = cell.pins.iter().find(|pin| pin.name == "D").unwrap();
        assert_eq!(data.rise_capacitance, Some(0.0021));

        eprintln!("check axes taken from the template");
        let setup = arc(cell, "D", "EN", "setup_falling");
        let rise = table(setup, "rise_constraint");
        assert_eq!(rise.index_1, vec![0.1, 0.4]);
        assert_eq!(rise.index_2, vec![0.1, 0.3, 0.9]);
        assert_eq!(rise.values[1], vec![0.21, 0.22, 0.23]);
        assert_eq!(table(setup, "fall_constraint").index_2, vec![0.2, 0.6, 1.1]);

        eprintln!("check two related pins, one axis and the when string as written");
        for related in ["D", "EN"] {
            let through = arc(cell, "Q", related, "combinational");
            assert_eq!(through.when.as_deref(), Some("(EN * RB)"));
            assert_eq!(through.timing_sense.as_deref(), Some("positive_unate"));
            let delay = table(through, "cell_rise");
            assert!(delay.index_2.is_empty());
            assert_eq!(delay.values, vec![vec![0.5], vec![0.6], vec![0.9]]);
        }
    }

    #[test]
    fn missing_slew_upper_fails() {
        eprintln!("read header_no_slew_upper.lib");
        let error = read_library(&case("header_no_slew_upper.lib"), &[]).unwrap_err();
        assert!(
            error.to_string().contains("slew_upper_threshold_pct_rise"),
            "{error}"
        );
    }

    #[test]
    fn garbled_text_fails() {
        eprintln!("read garbled.lib");
        let error = read_library(&case("garbled.lib"), &[]).unwrap_err();
        assert!(error.to_string().contains("does not parse"), "{error}");
    }

    #[test]
    fn truncated_text_names_its_line() {
        eprintln!("read header_ok.lib cut after its first 12 lines");
        let cut: String = case("header_ok.lib").lines().take(12).map(|line| format!("{line}\n")).collect();
        let error = format!("{:#}", read_library(&cut, &[]).unwrap_err());
        assert!(error.contains("does not parse") && error.contains("ends at line 12"), "{error}");
        assert!(!error.contains("Many"), "{error}");
    }

    #[test]
    fn missing_cell_fails() {
        eprintln!("ask header_ok.lib for tiny_absent");
        let error = read_library(&case("header_ok.lib"), &["tiny_absent"]).unwrap_err();
        assert!(error.to_string().contains("tiny_absent"), "{error}");
    }

    #[test]
    fn unreadable_threshold_fails() {
        eprintln!("read header_ok.lib with a threshold liberty-db cannot read");
        let text = case("header_ok.lib").replace(
            "input_threshold_pct_fall : 50;",
            "input_threshold_pct_fall : half;",
        );
        let error = read_library(&text, &[]).unwrap_err();
        let message = error.to_string();
        assert!(message.contains("input_threshold_pct_fall"), "{message}");
    }
}
