// Merged run library

use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};

use super::read::{lex, Lexeme, Token};
use super::write::format_library;
use super::{Cell, Header, Library, Template};

/// One library holding every cell of a run's per-cell libraries.
pub fn merge_libraries(name: &str, libraries: &[Library]) -> Result<Library> {
    let Some(first) = libraries.first() else {
        bail!("no library to merge into {name}");
    };

    // compare headers without their templates
    let reference = bare_header(first);
    for library in &libraries[1..] {
        let differences = header_differences(&reference, &bare_header(library))?;
        ensure!(
            differences.is_empty(),
            "the headers of {} and {} differ in {}",
            first.name,
            library.name,
            differences.join(", ")
        );
        ensure!(
            library.voltage == first.voltage && library.temperature == first.temperature,
            "{} is at {} V and {} C but {} at {} V and {} C",
            first.name,
            first.voltage,
            first.temperature,
            library.name,
            library.voltage,
            library.temperature
        );
    }

    // gather templates, one grid for each name
    let mut templates: Vec<(Template, &str)> = Vec::new();
    for library in libraries {
        for template in &library.header.templates {
            match templates
                .iter()
                .find(|(known, _)| known.name == template.name)
            {
                None => templates.push((template.clone(), &library.name)),
                Some((known, _)) if known == template => {}
                Some((_, owner)) => bail!(
                    "template {} means one grid in {owner} and another in {}",
                    template.name,
                    library.name
                ),
            }
        }
    }

    // gather cells, each once
    let mut cells: Vec<(Cell, &str)> = Vec::new();
    for library in libraries {
        for cell in &library.cells {
            if let Some((_, owner)) = cells.iter().find(|(known, _)| known.name == cell.name) {
                bail!("cell {} is in both {owner} and {}", cell.name, library.name);
            }
            cells.push((cell.clone(), &library.name));
        }
    }

    Ok(Library {
        name: name.to_string(),
        comment: first.comment.clone(),
        header: Header {
            templates: templates
                .into_iter()
                .map(|(template, _)| template)
                .collect(),
            ..reference
        },
        voltage: first.voltage,
        temperature: first.temperature,
        cells: cells.into_iter().map(|(cell, _)| cell).collect(),
    })
}

/// Write the merged library of a run into its liberty folder as codrift__CORNER.lib.
pub fn write_merged(liberty_folder: &Path, corner: &str, libraries: &[Library]) -> Result<PathBuf> {
    let name = format!("codrift__{corner}");
    let merged = merge_libraries(&name, libraries)?;
    let text = format_library(&merged).with_context(|| format!("library {name}"))?;
    let path = liberty_folder.join(format!("{name}.lib"));
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(path)
}

fn bare_header(library: &Library) -> Header {
    Header {
        templates: Vec::new(),
        ..library.header.clone()
    }
}

/// Names of the header fields whose values differ.
fn header_differences(first: &Header, second: &Header) -> Result<Vec<String>> {
    let first = serde_json::to_value(first)?;
    let second = serde_json::to_value(second)?;
    let (Some(first), Some(second)) = (first.as_object(), second.as_object()) else {
        bail!("a header does not serialise to an object");
    };
    Ok(first
        .iter()
        .filter(|(key, value)| second.get(*key) != Some(*value))
        .map(|(key, _)| key.clone())
        .collect())
}

/// Liberty text without the named cell groups, each of which must be in it.
pub fn without_cells(text: &str, cells: &[&str]) -> Result<String> {
    let groups = cell_groups(text)?;

    // find each named cell
    let mut cuts = Vec::new();
    for cell in cells {
        let found: Vec<&CellGroup> = groups.iter().filter(|group| group.name == *cell).collect();
        ensure!(!found.is_empty(), "cell {cell} is not in the Liberty text");
        cuts.extend(found.iter().map(|group| (group.start, group.end)));
    }
    cuts.sort_unstable();
    cuts.dedup();

    // copy the text between the cut groups
    let mut kept = String::with_capacity(text.len());
    let mut position = 0;
    for (start, end) in cuts {
        kept.push_str(&text[position..start]);
        position = end;
    }
    kept.push_str(&text[position..]);
    Ok(kept)
}

/// A cell group of the library, with the byte range of its whole lines.
#[derive(Debug)]
struct CellGroup {
    name: String,
    start: usize,
    end: usize,
}

/// Cell groups directly inside the library group, found by matching braces outside
/// quoted strings and comments.
fn cell_groups(text: &str) -> Result<Vec<CellGroup>> {
    let tokens = lex(text)?;
    let mut groups = Vec::new();
    let mut depth = 0usize;
    let mut open: Option<(String, usize)> = None;

    for (index, lexeme) in tokens.iter().enumerate() {
        let offset = &lexeme.offset;
        match lexeme.token {
            Token::Mark(b'{') => {
                if depth == 1 {
                    if let Some(name) = cell_head(&tokens[..index]) {
                        let head = tokens[index - 4].offset;
                        open = Some((name.to_string(), line_start(text, head)));
                    }
                }
                depth += 1;
            }
            Token::Mark(b'}') => {
                ensure!(
                    depth > 0,
                    "Liberty line {} closes a group never opened",
                    lexeme.line
                );
                depth -= 1;
                if depth == 1 {
                    if let Some((name, start)) = open.take() {
                        groups.push(CellGroup {
                            name,
                            start,
                            end: line_end(text, offset + 1),
                        });
                    }
                }
            }
            _ => {}
        }
    }

    ensure!(depth == 0, "Liberty text ends inside {depth} open groups");
    Ok(groups)
}

/// The cell name when the tokens end in `cell ( NAME )`.
fn cell_head<'a>(before: &[Lexeme<'a>]) -> Option<&'a str> {
    let [.., cell, open, name, close] = before else {
        return None;
    };
    match (&cell.token, &open.token, &name.token, &close.token) {
        (Token::Word("cell"), Token::Mark(b'('), Token::Word(name) | Token::Quoted(name), Token::Mark(b')')) => Some(name.trim()),
        _ => None,
    }
}

/// The start of the line holding `offset` when only blanks come before it there.
fn line_start(text: &str, offset: usize) -> usize {
    let before = &text[..offset];
    let start = before.rfind('\n').map_or(0, |newline| newline + 1);
    if before[start..].trim().is_empty() {
        start
    } else {
        offset
    }
}

/// The end of the line holding `offset`, past its newline, when only blanks follow there.
fn line_end(text: &str, offset: usize) -> usize {
    let after = &text[offset..];
    match after.find('\n') {
        Some(newline) if after[..newline].trim().is_empty() => offset + newline + 1,
        None if after.trim().is_empty() => text.len(),
        _ => offset,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::read::read_library;
    use crate::liberty::{Cell, Template};

    fn template(name: &str, index_1: &[f64]) -> Template {
        Template {
            group: "lu_table_template".into(),
            name: name.into(),
            variable_1: "input_net_transition".into(),
            variable_2: Some("total_output_net_capacitance".into()),
            index_1: index_1.to_vec(),
            index_2: vec![0.001, 0.3],
        }
    }

    fn library(name: &str, cell: &str, templates: Vec<Template>) -> Library {
        Library {
            name: name.into(),
            comment: "codrift unit test".into(),
            header: Header {
                library_name: "kit_typ".into(),
                time_unit: "1ns".into(),
                voltage_unit: "1V".into(),
                current_unit: "1uA".into(),
                pulling_resistance_unit: "1kohm".into(),
                leakage_power_unit: "1pW".into(),
                capacitive_load_unit: (1.0, "pf".into()),
                default_max_fanout: Some(8.0),
                templates,
                ..Default::default()
            },
            voltage: 1.2,
            temperature: 27.0,
            cells: vec![Cell {
                name: cell.into(),
                area: 10.0,
                ..Default::default()
            }],
        }
    }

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

    #[test]
    fn merge_keeps_every_cell_and_template_once() {
        eprintln!("merge two libraries that share one template");
        let shared = template("delay_2x2", &[0.02, 1.6]);
        let gate = library(
            "gate__tt",
            "gate",
            vec![shared.clone(), template("codrift_delay_a", &[0.02, 0.5])],
        );
        let latch = library(
            "latch__tt",
            "latch",
            vec![shared, template("codrift_delay_b", &[0.05, 1.6])],
        );
        let merged = merge_libraries("codrift__tt", &[gate.clone(), latch]).unwrap();

        assert_eq!(merged.name, "codrift__tt");
        let names: Vec<&str> = merged
            .header
            .templates
            .iter()
            .map(|t| t.name.as_str())
            .collect();
        assert_eq!(names, ["delay_2x2", "codrift_delay_a", "codrift_delay_b"]);
        let cells: Vec<&str> = merged.cells.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(cells, ["gate", "latch"]);
        assert_eq!(merged.header.default_max_fanout, Some(8.0));
        assert_eq!(merged.comment, gate.comment);
        format_library(&merged).unwrap();
    }

    #[test]
    fn merge_refuses_one_name_for_two_grids() {
        eprintln!("merge two libraries whose delay_2x2 grids differ");
        let gate = library(
            "gate__tt",
            "gate",
            vec![template("delay_2x2", &[0.02, 1.6])],
        );
        let latch = library(
            "latch__tt",
            "latch",
            vec![template("delay_2x2", &[0.02, 1.5])],
        );
        let error = merge_libraries("codrift__tt", &[gate, latch]).unwrap_err();
        let message = error.to_string();
        assert!(message.contains("template delay_2x2"), "{message}");
        assert!(
            message.contains("gate__tt") && message.contains("latch__tt"),
            "{message}"
        );
    }

    #[test]
    fn merge_refuses_a_cell_twice() {
        eprintln!("merge two libraries that both hold gate");
        let first = library("gate__tt", "gate", Vec::new());
        let second = library("gate_again__tt", "gate", Vec::new());
        let error = merge_libraries("codrift__tt", &[first, second]).unwrap_err();
        assert!(
            error.to_string().contains("cell gate is in both"),
            "{error}"
        );
    }

    #[test]
    fn merge_refuses_differing_headers() {
        eprintln!("merge two libraries whose default_max_fanout differs");
        let gate = library("gate__tt", "gate", Vec::new());
        let mut latch = library("latch__tt", "latch", Vec::new());
        latch.header.default_max_fanout = Some(9.0);
        let error = merge_libraries("codrift__tt", &[gate.clone(), latch]).unwrap_err();
        assert!(
            error.to_string().contains("differ in default_max_fanout"),
            "{error}"
        );

        eprintln!("merge two libraries at different temperatures");
        let mut hot = library("hot__tt", "hot", Vec::new());
        hot.temperature = 125.0;
        let error = merge_libraries("codrift__tt", &[gate, hot]).unwrap_err();
        assert!(error.to_string().contains("125 C"), "{error}");
    }

    #[test]
    fn merge_refuses_nothing() {
        eprintln!("merge an empty list");
        let error = merge_libraries("codrift__tt", &[]).unwrap_err();
        assert!(error.to_string().contains("no library"), "{error}");
    }

    #[test]
    fn merged_file_is_written() {
        eprintln!("write codrift__tt.lib into a scratch folder");
        let folder = std::env::temp_dir().join(format!("codrift-merged-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let gate = library("gate__tt", "gate", Vec::new());
        let latch = library("latch__tt", "latch", Vec::new());
        let path = write_merged(&folder, "tt", &[gate, latch]).unwrap();
        assert_eq!(path, folder.join("codrift__tt.lib"));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("library (codrift__tt) {"));
        assert!(text.contains("cell (gate) {") && text.contains("cell (latch) {"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn cells_leave_the_text() {
        eprintln!("remove two cells from cells_tricky.lib");
        let text = case("cells_tricky.lib");
        let kept = without_cells(&text, &["tiny_gate", "tiny_quoted"]).unwrap();
        assert!(!kept.contains("tiny_gate_pin"), "{kept}");
        assert!(!kept.contains("tiny_quoted_pin"), "{kept}");
        assert!(kept.contains("cell (tiny_latch) {"), "{kept}");
        assert!(kept.contains("cell (tiny_gate_x2) {"), "{kept}");
        assert!(
            kept.contains("/* a comment with cell (tiny_gate) { inside */"),
            "{kept}"
        );
        let (_, cells) = read_library(&kept, &["tiny_latch", "tiny_gate_x2"]).unwrap();
        assert_eq!(cells.len(), 2);
        assert!(read_library(&kept, &["tiny_gate"]).is_err());
    }

    #[test]
    fn missing_cell_fails() {
        eprintln!("remove tiny_absent from cells_tricky.lib");
        let error =
            without_cells(&case("cells_tricky.lib"), &["tiny_gate", "tiny_absent"]).unwrap_err();
        assert!(
            error.to_string().contains("cell tiny_absent is not in"),
            "{error}"
        );

        eprintln!("remove tiny_gate_pin, which is a pin, not a cell");
        assert!(without_cells(&case("cells_tricky.lib"), &["tiny_gate_pin"]).is_err());
    }

    #[test]
    fn garbled_text_fails() {
        let text = case("cells_tricky.lib");
        let last = text.rfind('}').unwrap();

        eprintln!("drop the library's closing brace");
        let unclosed = format!("{}{}", &text[..last], &text[last + 1..]);
        let error = without_cells(&unclosed, &["tiny_gate"]).unwrap_err();
        assert!(
            error.to_string().contains("ends inside 1 open groups"),
            "{error}"
        );

        eprintln!("add a stray closing brace");
        let stray = format!("{text}}}\n");
        let error = without_cells(&stray, &["tiny_gate"]).unwrap_err();
        assert!(
            error.to_string().contains("closes a group never opened"),
            "{error}"
        );

        eprintln!("leave a string open");
        let open_string = text.replace("\"CLK * int_GATE\"", "\"CLK * int_GATE");
        let error = without_cells(&open_string, &["tiny_gate"]).unwrap_err();
        assert!(error.to_string().contains("string never closed"), "{error}");

        eprintln!("leave a comment open");
        let open_comment = text.replace(
            "with cell (tiny_gate) { inside */",
            "with cell (tiny_gate) { inside",
        );
        let error = without_cells(&open_comment, &["tiny_gate"]).unwrap_err();
        assert!(
            error.to_string().contains("comment never closed"),
            "{error}"
        );
    }

    #[test]
    fn kit_cells_leave_the_shipped_library() {
        eprintln!("remove sg13g2_lgcp_1 and sg13g2_dlhq_1 from the kit typical Liberty");
        let text = kit_typical();
        let kept = without_cells(&text, &["sg13g2_lgcp_1", "sg13g2_dlhq_1"]).unwrap();
        assert!(!kept.contains("cell (sg13g2_lgcp_1)"));
        assert!(!kept.contains("cell (sg13g2_dlhq_1)"));
        let cells = |text: &str| text.matches("\n  cell (").count();
        assert_eq!(cells(&kept), cells(&text) - 2);

        eprintln!("read the neighbours of the removed cells back");
        let (header, shipped) = read_library(
            &kept,
            &[
                "sg13g2_inv_1",
                "sg13g2_mux2_1",
                "sg13g2_slgcp_1",
                "sg13g2_dlhr_1",
            ],
        )
        .unwrap();
        assert_eq!(header.default_max_fanout, Some(8.0));
        assert_eq!(shipped.len(), 4);
    }
}
