// Liberty model types

pub mod build;
pub mod lookup;
pub mod merge;
pub mod read;
pub mod write;

use serde::{Deserialize, Serialize};

/// Cell attributes that are the library's choice rather than a measurement, kept as the kit has them.
pub const DECISIONS: [&str; 3] = ["dont_use", "dont_touch", "cell_footprint"];

/// Library-level values taken from the shipped Liberty header.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Header {
    pub library_name: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    /// capacitive_load_unit (value, unit), such as (1.0, "pf")
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub default_max_transition: Option<f64>,
    pub default_max_capacitance: Option<f64>,
    pub default_max_fanout: Option<f64>,
    pub default_fanout_load: Option<f64>,
    pub default_input_pin_cap: Option<f64>,
    pub default_output_pin_cap: Option<f64>,
    pub default_inout_pin_cap: Option<f64>,
    pub default_cell_leakage_power: Option<f64>,
    pub default_leakage_power_density: Option<f64>,
    pub in_place_swap_mode: Option<String>,
    pub default_wire_load_area: Option<f64>,
    pub default_wire_load_capacitance: Option<f64>,
    pub default_wire_load_resistance: Option<f64>,
    pub default_wire_load_mode: Option<String>,
    pub default_wire_load: Option<String>,
    pub default_wire_load_selection: Option<String>,
    pub wire_loads: Vec<WireLoad>,
    pub wire_load_selections: Vec<WireLoadSelection>,
    pub templates: Vec<Template>,
}

/// One wire_load group.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct WireLoad {
    pub name: String,
    pub area: f64,
    pub capacitance: f64,
    pub resistance: f64,
    pub slope: f64,
    /// (fanout, length) in file order
    pub fanout_length: Vec<(u32, f64)>,
}

/// One wire_load_selection group.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct WireLoadSelection {
    pub name: String,
    /// (least area, greatest area, wire_load name) in file order
    pub from_area: Vec<(f64, f64, String)>,
}

/// One lu_table_template or power_lut_template group.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Template {
    /// "lu_table_template" or "power_lut_template"
    pub group: String,
    pub name: String,
    pub variable_1: String,
    pub variable_2: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

/// A cell as the shipped Liberty describes it, read for checks and grids only.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct ShippedCell {
    pub name: String,
    pub area: f64,
    /// dont_use, dont_touch and cell_footprint where the cell states them, in the form a
    /// description writes them, such as ("cell_footprint", "\"lgcp\"")
    pub decisions: Vec<(String, String)>,
    pub pins: Vec<ShippedPin>,
    pub arcs: Vec<ShippedArc>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct ShippedPin {
    pub name: String,
    pub direction: String,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct ShippedArc {
    pub pin: String,
    pub related_pin: String,
    /// "combinational" where the group gives none
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    #[serde(default)]
    pub sdf_cond: Option<String>,
    pub sdf_edges: Option<String>,
    pub tables: Vec<Table>,
}

/// One timing table: cell_rise, rise_transition, rise_constraint and so on.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub kind: String,
    pub template: String,
    pub index_1: Vec<f64>,
    /// empty for a one-axis table
    pub index_2: Vec<f64>,
    /// values[i][j] at index_1[i], index_2[j]
    pub values: Vec<Vec<f64>>,
}

/// Everything the writer puts into one file.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Library {
    pub name: String,
    /// first comment line, naming the generator
    pub comment: String,
    pub header: Header,
    pub voltage: f64,
    pub temperature: f64,
    pub cells: Vec<Cell>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    /// attributes written as they stand, such as ("clock_gating_integrated_cell", "\"latch_posedge\"")
    pub attributes: Vec<(String, String)>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    /// ff, latch or statetable groups
    pub groups: Vec<Group>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct PgPin {
    pub name: String,
    /// primary_power or primary_ground
    pub pg_type: String,
    pub voltage_name: String,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Pin {
    pub name: String,
    /// input, output or internal
    pub direction: String,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub function: Option<String>,
    pub state_function: Option<String>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub min_capacitance: Option<f64>,
    /// further attributes as written, such as ("clock", "true")
    pub attributes: Vec<(String, String)>,
    pub timings: Vec<Timing>,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub sdf_edges: Option<String>,
    pub tables: Vec<Table>,
}

/// A logic group such as latch (IQ,IQN) or statetable ("CLK GATE", "int_GATE").
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
pub struct Group {
    pub kind: String,
    /// arguments as written between the parentheses, quotes included
    pub args: Vec<String>,
    pub attributes: Vec<(String, String)>,
    /// groups inside, such as the pins and ff of a test_cell
    #[serde(default)]
    pub groups: Vec<Group>,
}
