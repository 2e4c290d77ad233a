// Liberty read-back through OpenSTA and Yosys

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use codrift::liberty::read::read_library;
use codrift::liberty::write::format_library;
use codrift::liberty::{Cell, Group, Header, Library, PgPin, Pin, Table, Template, Timing};

const LIBRARY: &str = "codrift_readback";

fn attribute(key: &str, value: &str) -> (String, String) {
    (key.to_string(), value.to_string())
}

fn text(value: &str) -> Option<String> {
    Some(value.to_string())
}

/// Build evenly spaced made-up values that rise along both axes.
fn grid(rows: usize, columns: usize, base: f64, row_step: f64, column_step: f64) -> Vec<Vec<f64>> {
    (0..rows)
        .map(|row| {
            (0..columns)
                .map(|column| base + row_step * row as f64 + column_step * column as f64)
                .collect()
        })
        .collect()
}

fn template(
    group: &str,
    name: &str,
    variables: (&str, &str),
    index_1: &[f64],
    index_2: &[f64],
) -> Template {
    Template {
        group: group.to_string(),
        name: name.to_string(),
        variable_1: variables.0.to_string(),
        variable_2: Some(variables.1.to_string()),
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
    }
}

const SLEW_7: [f64; 7] = [0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6];
const LOAD_7: [f64; 7] = [0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1];
const SLEW_4: [f64; 4] = [0.02, 0.2, 0.6, 1.6];

fn delay_tables(base: f64) -> Vec<Table> {
    let kinds = [
        ("cell_rise", base, 0.03, 2.1),
        ("rise_transition", base * 0.5, 0.02, 4.2),
        ("cell_fall", base * 0.9, 0.025, 1.8),
        ("fall_transition", base * 0.4, 0.015, 3.6),
    ];
    kinds
        .into_iter()
        .map(|(kind, start, row_step, column_step)| Table {
            kind: kind.to_string(),
            template: "delay_7x7".to_string(),
            index_1: SLEW_7.to_vec(),
            index_2: LOAD_7.to_vec(),
            values: grid(7, 7, start, row_step, column_step * 0.01),
        })
        .collect()
}

fn constraint_tables(base: f64, slope: f64) -> Vec<Table> {
    ["rise_constraint", "fall_constraint"]
        .into_iter()
        .enumerate()
        .map(|(offset, kind)| Table {
            kind: kind.to_string(),
            template: "constraint_4x4".to_string(),
            index_1: SLEW_4.to_vec(),
            index_2: SLEW_4.to_vec(),
            values: grid(4, 4, base + 0.01 * offset as f64, slope, slope * 0.5),
        })
        .collect()
}

fn supplies() -> Vec<PgPin> {
    vec![
        PgPin {
            name: "VDD".into(),
            pg_type: "primary_power".into(),
            voltage_name: "VDD".into(),
        },
        PgPin {
            name: "VSS".into(),
            pg_type: "primary_ground".into(),
            voltage_name: "VSS".into(),
        },
    ]
}

fn input(
    name: &str,
    capacitance: f64,
    attributes: Vec<(String, String)>,
    timings: Vec<Timing>,
) -> Pin {
    Pin {
        name: name.to_string(),
        direction: "input".to_string(),
        related_power_pin: text("VDD"),
        related_ground_pin: text("VSS"),
        capacitance: Some(capacitance),
        rise_capacitance: Some(capacitance * 1.02),
        fall_capacitance: Some(capacitance * 0.98),
        max_transition: Some(1.6),
        attributes,
        timings,
        ..Default::default()
    }
}

fn constraint(related_pin: &str, timing_type: &str, base: f64, slope: f64) -> Timing {
    Timing {
        related_pin: related_pin.to_string(),
        timing_type: timing_type.to_string(),
        sdf_edges: text("both_edges"),
        tables: constraint_tables(base, slope),
        ..Default::default()
    }
}

/// The kit typical header, whose defaults and wire loads the written files carry.
fn kit_header() -> Header {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder");
    let path =
        format!("{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let text =
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {path}: {error}"));
    read_library(&text, &[]).expect("kit header").0
}

fn clock_gate() -> Cell {
    let clock = input(
        "CLK",
        0.0031,
        vec![
            attribute("clock", "true"),
            attribute("clock_gate_clock_pin", "true"),
        ],
        Vec::new(),
    );
    let enable = input(
        "GATE",
        0.0022,
        vec![attribute("clock_gate_enable_pin", "true")],
        vec![
            constraint("CLK", "setup_rising", 0.05, 0.04),
            constraint("CLK", "hold_rising", -0.03, 0.02),
        ],
    );
    let gated = Pin {
        name: "GCLK".into(),
        direction: "output".into(),
        related_power_pin: text("VDD"),
        related_ground_pin: text("VSS"),
        state_function: text("CLK * int_GATE"),
        max_capacitance: Some(0.1),
        min_capacitance: Some(0.001),
        attributes: vec![attribute("clock_gate_out_pin", "true")],
        timings: vec![Timing {
            related_pin: "CLK".into(),
            timing_type: "combinational".into(),
            timing_sense: text("positive_unate"),
            tables: delay_tables(0.06),
            ..Default::default()
        }],
        ..Default::default()
    };
    let internal = Pin {
        name: "int_GATE".into(),
        direction: "internal".into(),
        attributes: vec![attribute("internal_node", "\"int_GATE\"")],
        ..Default::default()
    };
    let statetable = Group {
        kind: "statetable".into(),
        args: vec!["\"CLK GATE\"".into(), "\"int_GATE\"".into()],
        attributes: vec![attribute(
            "table",
            "\"L L : - : L ,\\\n               L H : - : H ,\\\n               H - : - : N \"",
        )],
        groups: Vec::new(),
    };
    Cell {
        name: "sg13g2_lgcp_1".into(),
        area: 27.0,
        attributes: vec![
            attribute("cell_footprint", "\"lgcp\""),
            attribute("clock_gating_integrated_cell", "\"latch_posedge\""),
            attribute("dont_use", "true"),
        ],
        pg_pins: supplies(),
        pins: vec![clock, enable, gated, internal],
        groups: vec![statetable],
    }
}

fn latch() -> Cell {
    let data = input(
        "D",
        0.0023,
        Vec::new(),
        vec![
            constraint("GATE", "setup_falling", 0.07, 0.05),
            constraint("GATE", "hold_falling", -0.02, 0.03),
        ],
    );
    let enable = input("GATE", 0.0024, vec![attribute("clock", "true")], Vec::new());
    let output = Pin {
        name: "Q".into(),
        direction: "output".into(),
        related_power_pin: text("VDD"),
        related_ground_pin: text("VSS"),
        function: text("IQ"),
        max_capacitance: Some(0.1),
        min_capacitance: Some(0.001),
        timings: vec![
            Timing {
                related_pin: "D".into(),
                timing_type: "combinational".into(),
                timing_sense: text("positive_unate"),
                tables: delay_tables(0.09),
                ..Default::default()
            },
            Timing {
                related_pin: "GATE".into(),
                timing_type: "rising_edge".into(),
                timing_sense: text("non_unate"),
                sdf_edges: text("start_edge"),
                tables: delay_tables(0.11),
                ..Default::default()
            },
        ],
        ..Default::default()
    };
    let state = Group {
        kind: "latch".into(),
        args: vec!["IQ".into(), "IQN".into()],
        attributes: vec![
            attribute("data_in", "\"D\""),
            attribute("enable", "\"GATE\""),
        ],
        groups: Vec::new(),
    };
    Cell {
        name: "sg13g2_dlhq_1".into(),
        area: 30.0,
        attributes: vec![attribute("cell_footprint", "\"dlhq\"")],
        pg_pins: supplies(),
        pins: vec![output, data, enable],
        groups: vec![state],
    }
}

fn library() -> Library {
    Library {
        name: LIBRARY.into(),
        comment: "codrift characterise --deck tests/readback --corner typ".into(),
        header: Header {
            library_name: LIBRARY.into(),
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1uA".into(),
            pulling_resistance_unit: "1kohm".into(),
            leakage_power_unit: "1pW".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
            nom_process: 1.0,
            nom_temperature: 25.0,
            nom_voltage: 1.2,
            default_max_transition: Some(1.6),
            default_max_capacitance: Some(0.1),
            templates: vec![
                template(
                    "lu_table_template",
                    "delay_7x7",
                    ("input_net_transition", "total_output_net_capacitance"),
                    &SLEW_7,
                    &LOAD_7,
                ),
                template(
                    "lu_table_template",
                    "constraint_4x4",
                    ("constrained_pin_transition", "related_pin_transition"),
                    &SLEW_4,
                    &SLEW_4,
                ),
            ],
            ..kit_header()
        },
        voltage: 1.2,
        temperature: 25.0,
        cells: vec![clock_gate(), latch()],
    }
}

fn scratch_folder(tag: &str) -> PathBuf {
    let folder =
        std::env::temp_dir().join(format!("codrift-readback-{}-{tag}", std::process::id()));
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn write_library(folder: &Path) -> PathBuf {
    let text = format_library(&library()).expect("format library");
    let path = folder.join(format!("{LIBRARY}.lib"));
    fs::write(&path, text).unwrap();
    eprintln!("wrote {}", path.display());
    path
}

/// Run a tool and fail on a missing binary, a non-zero exit or any warning or error line.
fn run_clean(tool: &str, args: &[&str], folder: &Path) -> String {
    eprintln!("run {tool} {}", args.join(" "));
    let output = Command::new(tool)
        .args(args)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|error| panic!("{tool} cannot run: {error}"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = format!("{stdout}{stderr}");
    assert!(
        output.status.success(),
        "{tool} exited with {}\n{log}",
        output.status
    );

    let complaints: Vec<&str> = log
        .lines()
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect();
    assert!(
        complaints.is_empty(),
        "{tool} complained:\n{}",
        complaints.join("\n")
    );
    log
}

#[test]
fn clock_gate_and_latch_forms() {
    eprintln!("check the clock-gate and latch forms in the formatted text");
    let text = format_library(&library()).expect("format library");
    for expected in [
        "clock_gating_integrated_cell : \"latch_posedge\";",
        "statetable (\"CLK GATE\", \"int_GATE\") {",
        "pin (int_GATE) {\n      direction : internal;\n      internal_node : \"int_GATE\";",
        "state_function : \"CLK * int_GATE\";",
        "clock_gate_enable_pin : true;",
        "latch (IQ, IQN) {\n      data_in : \"D\";\n      enable : \"GATE\";",
        "function : \"IQ\";",
        "dont_use : true;",
        "cell_footprint : \"dlhq\";",
        "sdf_edges : both_edges;",
        "sdf_edges : start_edge;",
        "default_max_fanout : 8;",
        "wire_load_selection (\"4_metls_routing\") {",
    ] {
        assert!(text.contains(expected), "missing {expected:?}");
    }
    assert!(
        text.starts_with("/* codrift characterise"),
        "comment line first"
    );
}

#[test]
fn opensta_reads_without_warning() {
    let folder = scratch_folder("sta");
    let liberty = write_library(&folder);

    let script = folder.join("read.tcl");
    fs::write(
        &script,
        format!(
            "read_liberty {}\n\
             report_lib_cell {LIBRARY}/sg13g2_lgcp_1\n\
             report_lib_cell {LIBRARY}/sg13g2_dlhq_1\n\
             puts \"script done\"\n",
            liberty.display()
        ),
    )
    .unwrap();

    // OpenSTA exits 0 after a failed command, so the script must reach its last line
    let log = run_clean(
        "sta",
        &["-no_init", "-no_splash", "-exit", "read.tcl"],
        &folder,
    );
    assert!(
        log.contains("script done"),
        "OpenSTA did not finish the script\n{log}"
    );

    eprintln!("check the cells, pins and arcs OpenSTA built");
    for expected in [
        "Cell sg13g2_lgcp_1",
        " int_GATE internal",
        " CLK -> GCLK\n  combinational",
        " CLK -> GATE\n  setup",
        " CLK -> GATE\n  hold",
        "Cell sg13g2_dlhq_1",
        " Q output function=IQ",
        " D -> Q\n  Latch D to Q",
        " GATE -> Q\n  Latch En to Q",
        " GATE -> D\n  setup",
        " GATE -> D\n  hold",
    ] {
        assert!(
            log.contains(expected),
            "OpenSTA report lacks {expected:?}\n{log}"
        );
    }
    eprintln!("OpenSTA read {} cleanly", liberty.display());
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn yosys_reads_without_warning() {
    let folder = scratch_folder("yosys");
    let liberty = write_library(&folder);

    let command = format!("read_liberty -lib {}; select -list =*", liberty.display());
    let log = run_clean("yosys", &["-p", &command], &folder);
    assert!(
        log.contains("Imported 2 cell types"),
        "Yosys did not import both cells\n{log}"
    );
    for port in [
        "sg13g2_lgcp_1/GCLK",
        "sg13g2_lgcp_1/GATE",
        "sg13g2_dlhq_1/Q",
    ] {
        assert!(log.contains(port), "Yosys did not list {port}\n{log}");
    }
    eprintln!("Yosys read {} cleanly", liberty.display());
    fs::remove_dir_all(&folder).unwrap();
}
