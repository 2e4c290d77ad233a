// Measured results of a run

use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// One measured point of a delay arc, with the state that set each table. A
/// clear arc has no rise values and a preset arc no fall values.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DelayRecord {
    pub slew: f64,
    pub load: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub cell_rise: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub cell_fall: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub rise_transition: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fall_transition: Option<f64>,
    /// the state that set cell_rise
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub rise_state: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub rise_transition_state: Option<String>,
    /// the state that set cell_fall
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fall_state: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fall_transition_state: Option<String>,
    pub keys: Vec<String>,
    /// every state's delays, where the arc has more than one
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub by_state: Vec<StateDelay>,
}

/// One side state's delays and slews at one point (ns).
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct StateDelay {
    pub state: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub cell_rise: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub cell_fall: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub rise_transition: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fall_transition: Option<f64>,
}

impl DelayRecord {
    /// Present tables in writing order, with their values.
    pub fn tables(&self) -> Vec<(&'static str, f64)> {
        [
            ("cell_rise", self.cell_rise),
            ("rise_transition", self.rise_transition),
            ("cell_fall", self.cell_fall),
            ("fall_transition", self.fall_transition),
        ]
        .into_iter()
        .filter_map(|(kind, value)| value.map(|v| (kind, v)))
        .collect()
    }
}

/// One point of a constraint arc: each edge's written value and the state that set it.
/// Recovery and removal hold the release edge only.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ConstraintRecord {
    pub data_slew: f64,
    pub clock_slew: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub rise: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fall: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub rise_state: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fall_state: Option<String>,
    pub searches: Vec<SearchRecord>,
    /// side states left out at this point because they lie more than 2 ps below
    /// the winning state at every kit point of the table, as "rise D=1"
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub screened: Vec<String>,
}

impl ConstraintRecord {
    /// Present tables in writing order, with their values.
    pub fn tables(&self) -> Vec<(&'static str, f64)> {
        [("rise_constraint", self.rise), ("fall_constraint", self.fall)].into_iter().filter_map(|(kind, value)| value.map(|v| (kind, v))).collect()
    }
}

/// A finished search, in ns.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Search {
    pub value: f64,
    pub bracket_pass: f64,
    pub bracket_fail: f64,
    pub probes: usize,
    pub widened: usize,
    /// bracket width when narrowing began, after any widening
    pub search_width: f64,
    pub ref_delay: Option<f64>,
}

impl Search {
    /// Probes that plain bisection would take from the same starting bracket:
    /// both ends, the same widenings, and halvings down to `resolution` (ns).
    pub fn bisection_count(&self, resolution: f64) -> usize {
        let halvings = if self.search_width > resolution { (self.search_width / resolution).log2().ceil() as usize } else { 0 };
        2 + self.widened + halvings
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct SearchRecord {
    pub data: String,
    pub state: String,
    /// transition or steady
    pub check: String,
    /// the starting bracket's rule: window, neighbour or between
    pub start: String,
    pub key: String,
    #[serde(flatten)]
    pub search: Search,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcResult {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    /// the condition of one of two arcs that share pins and type
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub when: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub kit_index_1: Vec<f64>,
    pub kit_index_2: Vec<f64>,
    pub delays: Vec<DelayRecord>,
    pub constraints: Vec<ConstraintRecord>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PinResult {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
    pub key: String,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub temp: f64,
    pub vdd: f64,
    pub capacitance: Vec<PinResult>,
    pub arcs: Vec<ArcResult>,
}

impl CellResult {
    pub fn load(path: &Path) -> Result<CellResult> {
        let text = std::fs::read_to_string(path).with_context(|| format!("results {}", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("results {} are garbled", path.display()))
    }
}

/// The name an arc goes by in signoff/pending: CELL/PIN/RELATED/TIMING_TYPE.
pub fn arc_id(cell: &str, arc: &ArcResult) -> String {
    match &arc.when {
        Some(when) => format!("{cell}/{}/{}/{}/{when}", arc.pin, arc.related_pin, arc.timing_type),
        None => format!("{cell}/{}/{}/{}", arc.pin, arc.related_pin, arc.timing_type),
    }
}

/// Arcs that signoff/pending lists as left out of the written library
/// (rows whose key is `arc:CELL/PIN/RELATED/TIMING_TYPE`).
pub fn left_out(project: &Path) -> Result<Vec<String>> {
    let path = project.join("signoff/pending");
    if !path.exists() {
        return Ok(Vec::new());
    }
    let text = std::fs::read_to_string(&path)?;
    Ok(text
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| key.strip_prefix("arc:"))
        .map(|s| s.to_string())
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bisection_count_of_a_bracket() {
        let search = |width: f64, widened: usize| Search {
            value: 0.0,
            bracket_pass: 0.0,
            bracket_fail: 0.0,
            probes: 0,
            widened,
            search_width: width,
            ref_delay: None,
        };
        // 4 ps down to 0.25 ps is four halvings, plus both ends
        assert_eq!(search(0.004, 0).bisection_count(0.00025), 6);
        assert_eq!(search(0.0041, 0).bisection_count(0.00025), 7);
        assert_eq!(search(0.0041, 2).bisection_count(0.00025), 9);
        assert_eq!(search(0.0002, 0).bisection_count(0.00025), 2);
    }
}
