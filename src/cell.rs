// Cell descriptions

use crate::liberty::{ShippedCell, DECISIONS};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// The six sequential cells of the specification and the chain stage.
pub const SPECIFICATION_CELLS: [&str; 7] = [
    "sg13g2_lgcp_1",
    "sg13g2_slgcp_1",
    "sg13g2_dlhq_1",
    "sg13g2_dllrq_1",
    "sg13g2_sdfbbp_1",
    "sg13g2_dfrbp_2",
    "sg13g2_buf_2",
];

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct CellDescription {
    pub cell: String,
    #[serde(default)]
    pub attributes: Vec<(String, String)>,
    #[serde(rename = "pin")]
    pub pins: Vec<PinDescription>,
    #[serde(default, rename = "group")]
    pub groups: Vec<GroupDescription>,
    #[serde(default, rename = "delay")]
    pub delays: Vec<DelayArc>,
    #[serde(default, rename = "constraint")]
    pub constraints: Vec<ConstraintArc>,
    #[serde(default, rename = "pulse")]
    pub pulses: Vec<PulseArc>,
    #[serde(default)]
    pub not_built: Vec<NotBuilt>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct PinDescription {
    pub name: String,
    pub direction: String,
    #[serde(default)]
    pub function: Option<String>,
    #[serde(default)]
    pub state_function: Option<String>,
    #[serde(default)]
    pub attributes: Vec<(String, String)>,
    /// levels of the other inputs while this input's capacitance is measured
    #[serde(default)]
    pub capacitance_state: Option<String>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct GroupDescription {
    pub kind: String,
    pub args: Vec<String>,
    #[serde(default)]
    pub attributes: Vec<(String, String)>,
    /// groups inside, such as the pins and ff of a test_cell
    #[serde(default, rename = "group")]
    pub groups: Vec<GroupDescription>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct DelayArc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    #[serde(default)]
    pub when: Option<String>,
    #[serde(default)]
    pub sdf_cond: Option<String>,
    #[serde(default)]
    pub sdf_edges: Option<String>,
    #[serde(rename = "state")]
    pub states: Vec<DelayState>,
}

/// One legal side state: initial levels and the edge sequence that the deck applies.
/// An event is `PIN=LEVEL`, and `rise` or `fall` after it marks the output edge measured.
#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct DelayState {
    pub name: String,
    pub init: String,
    pub events: Vec<String>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintArc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    /// the clock returns with a second edge, as a clock gate's pulse must
    #[serde(default)]
    pub clock_back: bool,
    #[serde(default)]
    pub sdf_edges: Option<String>,
    #[serde(rename = "edge")]
    pub edges: Vec<ConstraintEdge>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintEdge {
    /// rise or fall of the constrained pin
    pub data: String,
    /// levels of other inputs, such as "SCE=1"; several edges of one sense are written from the larger value
    #[serde(default)]
    pub state: String,
    pub output: String,
    /// transition or steady
    pub check: String,
    /// 0 or 1
    pub target: u8,
    #[serde(default)]
    pub ref_edge: Option<String>,
    /// back or end
    pub keep_until: String,
    /// events applied before the search, from the search's starting levels, to set a
    /// stored value that the starting levels leave open (a flip-flop's Q)
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub prelude: Vec<String>,
    /// events of one cycle of a latch's enable or a clock gate's clock, applied after
    /// any prelude and before the search, from the search's starting levels; the
    /// reference run takes no cycle
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub cycle: Vec<String>,
    /// the edge's name in results where its state alone does not tell it apart,
    /// such as the stored value that a prelude sets
    #[serde(default)]
    pub name: Option<String>,
}

impl ConstraintEdge {
    /// The state or name that results record for this edge.
    pub fn label(&self) -> &str {
        self.name.as_deref().unwrap_or(&self.state)
    }

    /// The events a search applies before its measured edges: the prelude, then the cycle.
    pub fn history(&self) -> Vec<String> {
        self.prelude.iter().chain(&self.cycle).cloned().collect()
    }
}

/// The Liberty timing type of a pulse-width arc.
pub const MIN_PULSE_WIDTH: &str = "min_pulse_width";

/// A pulse on one input whose least width is measured: a high pulse gives the
/// rise_constraint table, a low pulse the fall_constraint table.
#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct PulseArc {
    pub pin: String,
    /// high or low
    pub level: String,
    #[serde(rename = "state")]
    pub states: Vec<PulseState>,
}

/// One way the pulse must work: levels at the start, edges before the pulse,
/// and the output that shows it.
#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct PulseState {
    pub name: String,
    pub init: String,
    /// `PIN=LEVEL` edges at the sharpest slew, 0.4 ns apart, before the pulse
    #[serde(default)]
    pub events: Vec<String>,
    pub output: String,
    /// pulse: the output passes a full pulse toward `target` and returns;
    /// reach: the output comes within 10 percent of `target` and stays there
    pub observe: String,
    pub target: u8,
}

impl PulseArc {
    /// The table this pulse sets.
    pub fn table_kind(&self) -> &'static str {
        if self.level == "high" {
            "rise_constraint"
        } else {
            "fall_constraint"
        }
    }
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct NotBuilt {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub reason: String,
}

/// A parsed event such as `CLK=1 rise`.
#[derive(Clone, Debug, PartialEq)]
pub struct Event {
    pub pin: String,
    pub level: u8,
    pub measure: Option<String>,
}

/// Parse `A=0 B=1` into pin levels.
pub fn parse_levels(text: &str) -> Result<BTreeMap<String, u8>> {
    let mut levels = BTreeMap::new();
    for word in text.split_whitespace() {
        let (pin, level) = word.split_once('=').ok_or_else(|| anyhow!("level `{word}` is not PIN=0 or PIN=1"))?;
        let level = match level {
            "0" => 0,
            "1" => 1,
            _ => bail!("level `{word}` is not PIN=0 or PIN=1"),
        };
        if pin.is_empty() || levels.insert(pin.to_string(), level).is_some() {
            bail!("pin in `{text}` is empty or given twice");
        }
    }
    Ok(levels)
}

pub fn parse_event(text: &str) -> Result<Event> {
    let mut words = text.split_whitespace();
    let first = words.next().ok_or_else(|| anyhow!("empty event"))?;
    let levels = parse_levels(first)?;
    let (pin, level) = levels.into_iter().next().unwrap();
    let measure = match words.next() {
        None => None,
        Some(edge @ ("rise" | "fall")) => Some(edge.to_string()),
        Some(other) => bail!("event `{text}`: `{other}` is not rise or fall"),
    };
    if words.next().is_some() {
        bail!("event `{text}` has trailing words");
    }
    Ok(Event { pin, level, measure })
}

impl CellDescription {
    pub fn load(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cell description {}", path.display()))?;
        let description: CellDescription =
            toml::from_str(&text).with_context(|| format!("cell description {} is garbled", path.display()))?;
        description.validate().with_context(|| format!("cell description {}", path.display()))?;
        Ok(description)
    }

    pub fn pin(&self, name: &str) -> Option<&PinDescription> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &PinDescription> {
        self.pins.iter().filter(|pin| pin.direction == "input")
    }

    pub fn outputs(&self) -> impl Iterator<Item = &PinDescription> {
        self.pins.iter().filter(|pin| pin.direction == "output")
    }

    /// The output that shows the complement of `output`'s stored state: the pin whose
    /// function is the other variable of the ff or latch group (Q_N for Q, Q for Q_N).
    pub fn complement(&self, output: &str) -> Option<&str> {
        let function = self.pin(output)?.function.as_deref()?;
        let group = self.groups.iter().find(|g| matches!(g.kind.as_str(), "ff" | "latch") && g.args.len() == 2)?;
        let other = match function {
            f if f == group.args[0] => &group.args[1],
            f if f == group.args[1] => &group.args[0],
            _ => return None,
        };
        self.outputs().find(|pin| pin.function.as_deref() == Some(other.as_str())).map(|pin| pin.name.as_str())
    }

    fn validate(&self) -> Result<()> {
        // pins
        for pin in &self.pins {
            if !matches!(pin.direction.as_str(), "input" | "output" | "internal") {
                bail!("pin {}: direction `{}`", pin.name, pin.direction);
            }
            if let Some(state) = &pin.capacitance_state {
                self.check_inputs(&parse_levels(state)?)?;
            }
        }
        let is_input = |name: &str| self.pin(name).map(|pin| pin.direction == "input").unwrap_or(false);
        let is_output = |name: &str| self.pin(name).map(|pin| pin.direction == "output").unwrap_or(false);

        // sdf_edges values
        let sdf_edges = self.delays.iter().map(|arc| (&arc.pin, &arc.related_pin, &arc.sdf_edges));
        let sdf_edges = sdf_edges.chain(self.constraints.iter().map(|arc| (&arc.pin, &arc.related_pin, &arc.sdf_edges)));
        for (pin, related_pin, edges) in sdf_edges {
            if let Some(edges) = edges {
                if !matches!(edges.as_str(), "noedge" | "start_edge" | "end_edge" | "both_edges") {
                    bail!("arc {pin} from {related_pin}: sdf_edges `{edges}`");
                }
            }
        }

        // delay arcs
        for arc in &self.delays {
            if !is_output(&arc.pin) || !is_input(&arc.related_pin) {
                bail!("delay {} from {}: unknown output or input", arc.pin, arc.related_pin);
            }
            if arc.states.is_empty() {
                bail!("delay {} from {} lists no side state", arc.pin, arc.related_pin);
            }
            for state in &arc.states {
                let init = parse_levels(&state.init)?;
                self.check_inputs(&init)?;
                if self.inputs().any(|pin| !init.contains_key(&pin.name)) {
                    bail!("delay {} from {} state `{}`: init must set every input", arc.pin, arc.related_pin, state.name);
                }
                let mut marks = Vec::new();
                for text in &state.events {
                    let event = parse_event(text)?;
                    if !is_input(&event.pin) {
                        bail!("event `{text}` drives no input");
                    }
                    if let Some(edge) = &event.measure {
                        if event.pin != arc.related_pin {
                            bail!("event `{text}` measures an edge of {}, not of {}", event.pin, arc.related_pin);
                        }
                        marks.push(edge.clone());
                    }
                }
                marks.sort();
                let wanted = output_edges(&arc.timing_type);
                let mut sorted = wanted.to_vec();
                sorted.sort();
                if marks != sorted {
                    bail!(
                        "delay {} from {} state `{}` must mark {} ({})",
                        arc.pin,
                        arc.related_pin,
                        state.name,
                        if wanted.len() == 2 { "one rise and one fall".to_string() } else { format!("one {} only", wanted[0]) },
                        arc.timing_type
                    );
                }

                // an edge-triggered arc measures the named edge of its related pin
                let clock_level = match arc.timing_type.as_str() {
                    "rising_edge" => Some(1),
                    "falling_edge" => Some(0),
                    _ => None,
                };
                for text in &state.events {
                    let event = parse_event(text)?;
                    if event.measure.is_some() && clock_level.is_some_and(|level| level != event.level) {
                        bail!("delay {} from {} ({}): event `{text}` measures the other edge", arc.pin, arc.related_pin, arc.timing_type);
                    }
                }
            }
        }

        // constraint arcs
        for arc in &self.constraints {
            if !is_input(&arc.pin) || !is_input(&arc.related_pin) {
                bail!("constraint {} to {}: unknown input", arc.pin, arc.related_pin);
            }
            sense_of(&arc.timing_type)?;
            clock_edge_of(&arc.timing_type)?;
            for edge in &arc.edges {
                if !matches!(edge.data.as_str(), "rise" | "fall") {
                    bail!("constraint {} edge data `{}`", arc.pin, edge.data);
                }
                if !is_output(&edge.output) || edge.target > 1 {
                    bail!("constraint {} edge observes {} at level {}", arc.pin, edge.output, edge.target);
                }
                match (edge.check.as_str(), edge.ref_edge.as_deref()) {
                    ("transition", Some("clock" | "data")) | ("steady", None) => {}
                    _ => bail!("constraint {} edge: check `{}` with ref_edge {:?}", arc.pin, edge.check, edge.ref_edge),
                }
                match edge.keep_until.as_str() {
                    "end" => {}
                    "back" if arc.clock_back => {}
                    other => bail!("constraint {} edge: keep_until `{other}`", arc.pin),
                }
                self.check_inputs(&parse_levels(&edge.state)?)?;
                for (kind, events) in [("prelude", &edge.prelude), ("cycle", &edge.cycle)] {
                    for text in events {
                        if !is_input(&parse_event(text)?.pin) || parse_event(text)?.measure.is_some() {
                            bail!("constraint {} {kind} event `{text}` must move an input and measure nothing", arc.pin);
                        }
                    }
                }
                if let Some(text) = edge.cycle.iter().find(|text| parse_event(text).map(|e| e.pin != arc.related_pin).unwrap_or(true)) {
                    bail!("constraint {} cycle event `{text}` must move the related pin {}", arc.pin, arc.related_pin);
                }
            }

            // edges of one sense are told apart in results by their labels
            for (index, edge) in arc.edges.iter().enumerate() {
                if arc.edges[..index].iter().any(|other| other.data == edge.data && other.label() == edge.label()) {
                    bail!("constraint {} {} has two {} edges labelled `{}`; name one", arc.pin, arc.timing_type, edge.data, edge.label());
                }
            }

            // setup and hold write both tables; recovery, removal and the non-sequential checks the release edge only
            let senses: Vec<&str> = ["rise", "fall"].into_iter().filter(|data| arc.edges.iter().any(|edge| edge.data == *data)).collect();
            let asynchronous = ["recovery_", "removal_", "non_seq_"].iter().any(|prefix| arc.timing_type.starts_with(prefix));
            match (asynchronous, senses.len()) {
                (false, 2) | (true, 1) => {}
                (false, _) => bail!("constraint {} {} needs a rise and a fall edge", arc.pin, arc.timing_type),
                (true, _) => bail!("constraint {} {} takes the release edge only, one data sense", arc.pin, arc.timing_type),
            }

            // a latch's or clock gate's edge is searched from DC and after one cycle, a flip-flop's after its prelude
            let cycled = self.groups.iter().any(|g| matches!(g.kind.as_str(), "latch" | "statetable"));
            for edge in &arc.edges {
                if !cycled && !edge.cycle.is_empty() {
                    bail!("constraint {} {} edge `{}` has a cycle, which only a latch or clock gate takes", arc.pin, arc.timing_type, edge.label());
                }
                let twin = |other: &ConstraintEdge| {
                    other.cycle.is_empty() != edge.cycle.is_empty()
                        && (&other.data, &other.state, &other.output, &other.check, other.target, &other.ref_edge, &other.keep_until, &other.prelude)
                            == (&edge.data, &edge.state, &edge.output, &edge.check, edge.target, &edge.ref_edge, &edge.keep_until, &edge.prelude)
                };
                if cycled && !arc.edges.iter().any(twin) {
                    let missing = if edge.cycle.is_empty() { "after a cycle" } else { "from DC" };
                    bail!("constraint {} {} edge `{}` has no twin {missing}", arc.pin, arc.timing_type, edge.label());
                }
            }
        }

        // pulse arcs
        for (index, arc) in self.pulses.iter().enumerate() {
            self.check_pulse(arc)?;
            if self.pulses[..index].iter().any(|other| other.pin == arc.pin && other.level == arc.level) {
                bail!("pulse {} {} is described twice", arc.pin, arc.level);
            }
        }
        Ok(())
    }

    fn check_pulse(&self, arc: &PulseArc) -> Result<()> {
        if self.pin(&arc.pin).map(|p| p.direction.as_str()) != Some("input") {
            bail!("pulse on {}: not an input", arc.pin);
        }
        let base = match arc.level.as_str() {
            "high" => 0,
            "low" => 1,
            other => bail!("pulse on {}: level `{other}` is not high or low", arc.pin),
        };
        if arc.states.is_empty() {
            bail!("pulse {} {} lists no state", arc.pin, arc.level);
        }
        for state in &arc.states {
            let mut levels = parse_levels(&state.init)?;
            self.check_inputs(&levels)?;
            if self.inputs().any(|pin| !levels.contains_key(&pin.name)) {
                bail!("pulse {} state `{}`: init must set every input", arc.pin, state.name);
            }
            for text in &state.events {
                let event = parse_event(text)?;
                if event.measure.is_some() || !levels.contains_key(&event.pin) {
                    bail!("pulse {} state `{}`: event `{text}` is not PIN=LEVEL on an input", arc.pin, state.name);
                }
                levels.insert(event.pin, event.level);
            }
            if levels[&arc.pin] != base {
                bail!("pulse {} {} state `{}`: {} must rest at {base} before the pulse", arc.pin, arc.level, state.name, arc.pin);
            }
            if self.pin(&state.output).map(|p| p.direction.as_str()) != Some("output") || state.target > 1 {
                bail!("pulse {} state `{}` observes {} at level {}", arc.pin, state.name, state.output, state.target);
            }
            if !matches!(state.observe.as_str(), "pulse" | "reach") {
                bail!("pulse {} state `{}`: observe `{}` is not pulse or reach", arc.pin, state.name, state.observe);
            }
        }
        Ok(())
    }

    fn check_inputs(&self, levels: &BTreeMap<String, u8>) -> Result<()> {
        for pin in levels.keys() {
            if self.pin(pin).map(|p| p.direction.as_str()) != Some("input") {
                bail!("{pin} is not an input of {}", self.cell);
            }
        }
        Ok(())
    }

    /// Compare the described arcs with the shipped cell: each shipped arc must be
    /// described or listed as not built, and nothing may be described that the kit lacks.
    pub fn check_against(&self, shipped: &ShippedCell) -> Result<()> {
        type Key = (String, String, String, Option<String>);
        let key = |pin: &str, related: &str, timing_type: &str, when: &Option<String>| -> Key {
            (pin.to_string(), related.to_string(), timing_type.to_string(), when.clone())
        };
        let name = |arc: &Key| match &arc.3 {
            Some(when) => format!("{} from {} ({} when {when})", arc.0, arc.1, arc.2),
            None => format!("{} from {} ({})", arc.0, arc.1, arc.2),
        };
        let mut described: Vec<Key> = Vec::new();
        for arc in &self.delays {
            described.push(key(&arc.pin, &arc.related_pin, &arc.timing_type, &arc.when));
        }
        for arc in &self.constraints {
            described.push(key(&arc.pin, &arc.related_pin, &arc.timing_type, &None));
        }
        for arc in &self.pulses {
            let pulse = key(&arc.pin, &arc.pin, MIN_PULSE_WIDTH, &None);
            if !described.contains(&pulse) {
                described.push(pulse);
            }
        }
        let listed: Vec<Key> = self.not_built.iter().map(|arc| key(&arc.pin, &arc.related_pin, &arc.timing_type, &None)).collect();
        let kit: Vec<Key> = shipped.arcs.iter().map(|arc| key(&arc.pin, &arc.related_pin, &arc.timing_type, &arc.when)).collect();

        let mut missing = Vec::new();
        for arc in &kit {
            if !described.contains(arc) && !listed.contains(arc) {
                missing.push(name(arc));
            }
        }
        let mut extra = Vec::new();
        for arc in described.iter().chain(listed.iter()) {
            if !kit.contains(arc) {
                extra.push(name(arc));
            }
        }
        if !missing.is_empty() || !extra.is_empty() {
            bail!(
                "{} disagrees with the shipped arcs: missing [{}], extra [{}]",
                self.cell,
                missing.join(", "),
                extra.join(", ")
            );
        }
        for pin in &shipped.pins {
            if pin.direction != "internal" && self.pin(&pin.name).is_none() {
                bail!("{}: shipped pin {} is not described", self.cell, pin.name);
            }
        }

        self.check_decisions(shipped)?;
        self.check_sdf_edges(shipped)?;
        self.check_pulse_tables(shipped)
    }

    /// Hold the described pulse levels against the shipped pulse-width tables.
    fn check_pulse_tables(&self, shipped: &ShippedCell) -> Result<()> {
        for kit in shipped.arcs.iter().filter(|arc| arc.timing_type == MIN_PULSE_WIDTH) {
            if !self.pulses.iter().any(|pulse| pulse.pin == kit.pin) {
                continue;
            }
            let mut shipped_kinds: Vec<&str> = kit.tables.iter().map(|table| table.kind.as_str()).collect();
            let mut described: Vec<&str> = self.pulses.iter().filter(|pulse| pulse.pin == kit.pin).map(PulseArc::table_kind).collect();
            shipped_kinds.sort();
            described.sort();
            if shipped_kinds != described {
                bail!("{}: pulse widths of {} give {described:?} but the shipped cell has {shipped_kinds:?}", self.cell, kit.pin);
            }
        }
        Ok(())
    }

    /// Hold dont_use, dont_touch and cell_footprint against the shipped cell, which decides them.
    fn check_decisions(&self, shipped: &ShippedCell) -> Result<()> {
        for decision in DECISIONS {
            let described = self.attributes.iter().find(|(key, _)| key == decision).map(|(_, value)| value.trim());
            let kit = shipped.decisions.iter().find(|(key, _)| key == decision).map(|(_, value)| value.as_str());
            if described != kit {
                bail!(
                    "{}: {decision} is {} in the description but {} in the shipped cell",
                    self.cell,
                    described.unwrap_or("absent"),
                    kit.unwrap_or("absent")
                );
            }
        }
        Ok(())
    }

    /// Hold each described arc's sdf_edges and sdf_cond against the shipped arc of the same pins, type and condition.
    fn check_sdf_edges(&self, shipped: &ShippedCell) -> Result<()> {
        let delays = self.delays.iter().map(|arc| (&arc.pin, &arc.related_pin, &arc.timing_type, &arc.when, &arc.sdf_edges, &arc.sdf_cond));
        let constraints = self.constraints.iter().map(|arc| (&arc.pin, &arc.related_pin, &arc.timing_type, &None, &arc.sdf_edges, &None));
        for (pin, related_pin, timing_type, when, described, condition) in delays.chain(constraints) {
            let kit = shipped
                .arcs
                .iter()
                .find(|arc| &arc.pin == pin && &arc.related_pin == related_pin && &arc.timing_type == timing_type && &arc.when == when);
            if let Some(kit) = kit {
                if &kit.sdf_edges != described {
                    bail!(
                        "{}: {pin} from {related_pin} ({timing_type}) has sdf_edges {} in the description but {} in the shipped cell",
                        self.cell,
                        described.as_deref().unwrap_or("absent"),
                        kit.sdf_edges.as_deref().unwrap_or("absent")
                    );
                }
                if &kit.sdf_cond != condition {
                    bail!(
                        "{}: {pin} from {related_pin} ({timing_type}) has sdf_cond {} in the description but {} in the shipped cell",
                        self.cell,
                        condition.as_deref().unwrap_or("absent"),
                        kit.sdf_cond.as_deref().unwrap_or("absent")
                    );
                }
            }
        }
        Ok(())
    }
}

/// Output edges of a delay timing_type: a clear arc only falls, a preset arc only rises.
pub fn output_edges(timing_type: &str) -> &'static [&'static str] {
    match timing_type {
        "clear" => &["fall"],
        "preset" => &["rise"],
        _ => &["rise", "fall"],
    }
}

/// setup or hold side of a constraint timing_type
pub fn sense_of(timing_type: &str) -> Result<&'static str> {
    if ["setup_", "recovery_", "non_seq_setup_"].iter().any(|prefix| timing_type.starts_with(prefix)) {
        Ok("setup")
    } else if ["hold_", "removal_", "non_seq_hold_"].iter().any(|prefix| timing_type.starts_with(prefix)) {
        Ok("hold")
    } else {
        bail!("`{timing_type}` is not a setup, hold, recovery, removal or non-sequential type")
    }
}

/// the clock edge a constraint timing_type refers to
pub fn clock_edge_of(timing_type: &str) -> Result<&'static str> {
    if timing_type.ends_with("_rising") {
        Ok("rise")
    } else if timing_type.ends_with("_falling") {
        Ok("fall")
    } else {
        bail!("`{timing_type}` names no clock edge")
    }
}

/// Load the description of each named cell from `folder`.
pub fn load_cells(folder: &Path, names: &[String]) -> Result<Vec<CellDescription>> {
    let mut cells = Vec::new();
    for name in names {
        let path = folder.join(format!("{name}.toml"));
        if !path.exists() {
            if SPECIFICATION_CELLS.contains(&name.as_str()) {
                bail!("cell {name} has no description yet ({} is missing)", path.display());
            }
            bail!("unknown cell {name}: no description {}", path.display());
        }
        let cell = CellDescription::load(&path)?;
        if &cell.cell != name {
            bail!("{} describes {}, not {name}", path.display(), cell.cell);
        }
        cells.push(cell);
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn levels_and_events_parse() {
        let levels = parse_levels("CLK=0 GATE=1").unwrap();
        assert_eq!(levels["GATE"], 1);
        assert_eq!(parse_event("CLK=1 rise").unwrap().measure.as_deref(), Some("rise"));
        assert!(parse_levels("CLK=2").is_err());
        assert!(parse_levels("CLK").is_err());
        assert!(parse_levels("CLK=0 CLK=1").is_err());
        assert!(parse_event("CLK=1 up").is_err());
        assert!(parse_event("").is_err());
    }

    #[test]
    fn repository_cells_load() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = load_cells(&root.join("cells"), &["sg13g2_lgcp_1".into(), "sg13g2_dlhq_1".into()]).unwrap();
        assert_eq!(cells.len(), 2);
        assert_eq!(cells[0].constraints.len(), 2);
    }

    #[test]
    fn garbled_description_fails() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let error = CellDescription::load(&root.join("tests/cases/cells/garbled.toml")).unwrap_err();
        assert!(format!("{error:#}").contains("garbled"), "{error:#}");
        let error = CellDescription::load(&root.join("tests/cases/cells/one_marked_edge.toml")).unwrap_err();
        assert!(format!("{error:#}").contains("one rise and one fall"), "{error:#}");
    }

    #[test]
    fn unknown_and_unbuilt_cells_fail() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        // every cell of the specification is described, so take a folder without it
        let error = load_cells(&root.join("tests/cases/cells"), &["sg13g2_sdfbbp_1".into()]).unwrap_err();
        assert!(error.to_string().contains("no description yet"));
        let error = load_cells(&root.join("cells"), &["nokit_cell".into()]).unwrap_err();
        assert!(error.to_string().contains("unknown cell"));
    }

    #[test]
    fn descriptions_match_the_shipped_arcs() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests");
        let liberty = Path::new(&kit_root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let text = std::fs::read_to_string(&liberty).unwrap();
        let (_, shipped) = crate::liberty::read::read_library(&text, &["sg13g2_lgcp_1", "sg13g2_dlhq_1"]).unwrap();
        let mut cells = load_cells(&root.join("cells"), &["sg13g2_lgcp_1".into(), "sg13g2_dlhq_1".into()]).unwrap();
        cells[0].check_against(&shipped[0]).unwrap();
        cells[1].check_against(&shipped[1]).unwrap();

        // a dropped arc and an invented one are both refused
        cells[0].constraints.pop();
        let error = cells[0].check_against(&shipped[0]).unwrap_err();
        assert!(error.to_string().contains("missing [GATE from CLK (hold_rising)]"), "{error}");
        cells[1].constraints[0].timing_type = "setup_rising".into();
        let error = cells[1].check_against(&shipped[1]).unwrap_err();
        assert!(error.to_string().contains("extra [D from GATE (setup_rising)]"), "{error}");
    }

    fn shipped_cells(names: &[&str]) -> Vec<ShippedCell> {
        let kit_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit tests");
        let liberty = Path::new(&kit_root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let text = std::fs::read_to_string(&liberty).unwrap();
        crate::liberty::read::read_library(&text, names).unwrap().1
    }

    #[test]
    fn every_description_keeps_the_shipped_decisions_and_sdf_edges() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut names: Vec<String> = std::fs::read_dir(root.join("cells"))
            .unwrap()
            .filter_map(|entry| entry.unwrap().file_name().to_str()?.strip_suffix(".toml").map(str::to_string))
            .collect();
        names.sort();
        eprintln!("hold {} against the kit typical Liberty", names.join(", "));
        let cells = load_cells(&root.join("cells"), &names).unwrap();
        let shipped = shipped_cells(&names.iter().map(String::as_str).collect::<Vec<_>>());
        for (cell, kit) in cells.iter().zip(&shipped) {
            eprintln!("{}: {:?}", cell.cell, kit.decisions);
            cell.check_decisions(kit).unwrap();
            cell.check_sdf_edges(kit).unwrap();
        }
    }

    #[test]
    fn changed_decisions_are_refused() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = load_cells(&root.join("cells"), &["sg13g2_lgcp_1".into(), "sg13g2_dlhq_1".into()]).unwrap();
        let shipped = shipped_cells(&["sg13g2_lgcp_1", "sg13g2_dlhq_1"]);

        eprintln!("drop dont_use from sg13g2_lgcp_1");
        let mut gate = cells[0].clone();
        gate.attributes.retain(|(key, _)| key != "dont_use");
        let error = gate.check_against(&shipped[0]).unwrap_err();
        assert!(error.to_string().contains("dont_use is absent in the description but true"), "{error}");

        eprintln!("give sg13g2_lgcp_1 another footprint");
        let mut gate = cells[0].clone();
        for (key, value) in gate.attributes.iter_mut() {
            if key == "cell_footprint" {
                *value = "\"lgcp2\"".into();
            }
        }
        let error = gate.check_against(&shipped[0]).unwrap_err();
        assert!(error.to_string().contains("cell_footprint is \"lgcp2\""), "{error}");

        eprintln!("add dont_use and dont_touch to sg13g2_dlhq_1");
        for decision in ["dont_use", "dont_touch"] {
            let mut latch = cells[1].clone();
            latch.attributes.push((decision.into(), "true".into()));
            let error = latch.check_against(&shipped[1]).unwrap_err();
            assert!(error.to_string().contains(&format!("{decision} is true in the description but absent")), "{error}");
        }
    }

    #[test]
    fn changed_sdf_edges_are_refused() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = load_cells(&root.join("cells"), &["sg13g2_lgcp_1".into(), "sg13g2_dlhq_1".into()]).unwrap();
        let shipped = shipped_cells(&["sg13g2_lgcp_1", "sg13g2_dlhq_1"]);

        eprintln!("drop sdf_edges from the setup arc of sg13g2_lgcp_1");
        let mut gate = cells[0].clone();
        gate.constraints[0].sdf_edges = None;
        let error = gate.check_against(&shipped[0]).unwrap_err();
        assert!(error.to_string().contains("GATE from CLK (setup_rising) has sdf_edges absent"), "{error}");

        eprintln!("mark the GATE to Q arc of sg13g2_dlhq_1 with both edges");
        let mut latch = cells[1].clone();
        let arc = latch.delays.iter_mut().find(|arc| arc.related_pin == "GATE").unwrap();
        arc.sdf_edges = Some("both_edges".into());
        let error = latch.check_against(&shipped[1]).unwrap_err();
        assert!(error.to_string().contains("but start_edge in the shipped cell"), "{error}");

        eprintln!("mark the D to Q arc of sg13g2_dlhq_1, which the kit leaves unmarked");
        let mut latch = cells[1].clone();
        let arc = latch.delays.iter_mut().find(|arc| arc.related_pin == "D").unwrap();
        arc.sdf_edges = Some("start_edge".into());
        assert!(latch.check_against(&shipped[1]).is_err());

        eprintln!("load a description with an unknown sdf_edges value");
        let text = std::fs::read_to_string(root.join("cells/sg13g2_dlhq_1.toml")).unwrap();
        let path = std::env::temp_dir().join(format!("codrift-sdf-edges-{}.toml", std::process::id()));
        std::fs::write(&path, text.replace("sdf_edges = \"start_edge\"", "sdf_edges = \"every_edge\"")).unwrap();
        let error = CellDescription::load(&path).unwrap_err();
        std::fs::remove_file(&path).unwrap();
        assert!(format!("{error:#}").contains("sdf_edges `every_edge`"), "{error:#}");
    }

    #[test]
    fn pulse_descriptions_follow_the_shipped_tables() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = load_cells(&root.join("cells"), &["sg13g2_lgcp_1".into(), "sg13g2_dlhq_1".into()]).unwrap();
        let shipped = shipped_cells(&["sg13g2_lgcp_1", "sg13g2_dlhq_1"]);

        eprintln!("drop every CLK pulse from sg13g2_lgcp_1");
        let mut gate = cells[0].clone();
        gate.pulses.clear();
        let error = gate.check_against(&shipped[0]).unwrap_err();
        assert!(error.to_string().contains("missing [CLK from CLK (min_pulse_width)]"), "{error}");

        eprintln!("drop the low CLK pulse, whose fall_constraint the kit has");
        let mut gate = cells[0].clone();
        gate.pulses.retain(|pulse| pulse.level == "high");
        let error = gate.check_against(&shipped[0]).unwrap_err();
        assert!(error.to_string().contains("pulse widths of CLK"), "{error}");

        eprintln!("add a low GATE pulse to sg13g2_dlhq_1, which the kit lacks");
        let mut latch = cells[1].clone();
        let mut low = latch.pulses[0].clone();
        low.level = "low".into();
        latch.pulses.push(low);
        let error = latch.check_against(&shipped[1]).unwrap_err();
        assert!(error.to_string().contains("pulse widths of GATE"), "{error}");
    }

    #[test]
    fn malformed_pulses_are_refused() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join("cells/sg13g2_dlhq_1.toml")).unwrap();
        let path = std::env::temp_dir().join(format!("codrift-pulse-{}.toml", std::process::id()));
        for (from, to, expected) in [
            ("events = [\"GATE=0\", \"D=1\"]", "events = [\"D=1\"]", "must rest at 0 before the pulse"),
            ("level = \"high\"", "level = \"wide\"", "is not high or low"),
            ("observe = \"reach\"\ntarget = 1", "observe = \"settle\"\ntarget = 1", "is not pulse or reach"),
            ("output = \"Q\"\nobserve = \"reach\"\ntarget = 1", "output = \"D\"\nobserve = \"reach\"\ntarget = 1", "observes D"),
        ] {
            eprintln!("replace `{from}` with `{to}`");
            assert!(text.contains(from), "{from}");
            std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
            let error = CellDescription::load(&path).unwrap_err();
            assert!(format!("{error:#}").contains(expected), "{error:#}");
        }
        std::fs::remove_file(&path).unwrap();
    }

    #[test]
    fn complements_come_from_the_storage_group() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let names: Vec<String> = ["sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1"].map(String::from).to_vec();
        let cells = load_cells(&root.join("cells"), &names).unwrap();
        for flop in &cells[..2] {
            assert_eq!(flop.complement("Q"), Some("Q_N"), "{}", flop.cell);
            assert_eq!(flop.complement("Q_N"), Some("Q"), "{}", flop.cell);
            assert_eq!(flop.complement("CLK"), None, "{}", flop.cell);
        }
        assert_eq!(cells[2].complement("Q"), None, "a latch with one output");
        assert_eq!(cells[3].complement("GCLK"), None, "a clock gate");

        eprintln!("swap the group's variables: Q_N is still the complement of Q");
        let mut swapped = cells[0].clone();
        swapped.groups[0].args.reverse();
        assert_eq!(swapped.complement("Q"), Some("Q_N"));

        eprintln!("give Q_N a function outside the group: no complement");
        let mut garbled = cells[0].clone();
        garbled.pins.iter_mut().find(|p| p.name == "Q_N").unwrap().function = Some("IQX".into());
        assert_eq!(garbled.complement("Q"), None);
        assert_eq!(garbled.complement("Q_N"), None);
    }

    #[test]
    fn cycles_are_held_to_latches_and_clock_gates() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let path = std::env::temp_dir().join(format!("codrift-cycle-{}.toml", std::process::id()));
        let latch = std::fs::read_to_string(root.join("cells/sg13g2_dllrq_1.toml")).unwrap();
        let flop = std::fs::read_to_string(root.join("cells/sg13g2_dfrbp_2.toml")).unwrap();
        let recovery = "name = \"D=1, after a GATE_N cycle\"\ncycle = [\"GATE_N=1\"]\n";
        for (text, from, to, expected) in [
            (&latch, recovery, "name = \"D=1, after a GATE_N cycle\"\n", "edge `D=1` has no twin after a cycle"),
            (
                &latch,
                "keep_until = \"end\"\n\n[[constraint.edge]]\ndata = \"rise\"\nstate = \"D=1\"",
                "keep_until = \"end\"\nname = \"D=1, twice\"\ncycle = [\"GATE_N=1\"]\n\n[[constraint.edge]]\ndata = \"rise\"\nstate = \"D=1\"",
                "edge `D=1, twice` has no twin from DC",
            ),
            (&latch, recovery, "name = \"D=1, after a D cycle\"\ncycle = [\"D=0\"]\n", "must move the related pin GATE_N"),
            (&latch, recovery, "name = \"D=1, after a GATE_N cycle\"\ncycle = [\"GATE_N=1 rise\"]\n", "must move an input and measure nothing"),
            (&flop, "prelude = [\"CLK=1\"]\n", "prelude = [\"CLK=1\"]\ncycle = [\"CLK=1\"]\n", "only a latch or clock gate takes"),
        ] {
            eprintln!("replace `{}` with `{}`", from.trim(), to.trim());
            assert!(text.contains(from), "{from}");
            std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
            let error = CellDescription::load(&path).unwrap_err();
            assert!(format!("{error:#}").contains(expected), "{error:#}");
        }
        std::fs::remove_file(&path).unwrap();
    }

    #[test]
    fn one_sided_and_release_arcs_are_held_to_their_type() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        for (case, expected) in [
            ("clear_two_marks", "must mark one fall only (clear)"),
            ("falling_edge_marks_rise", "measures the other edge"),
            ("recovery_two_senses", "takes the release edge only"),
            ("setup_one_sense", "needs a rise and a fall edge"),
        ] {
            eprintln!("load tests/cases/cells/{case}.toml");
            let error = CellDescription::load(&root.join(format!("tests/cases/cells/{case}.toml"))).unwrap_err();
            assert!(format!("{error:#}").contains(expected), "{case}: {error:#}");
        }
        assert_eq!(output_edges("clear"), ["fall"]);
        assert_eq!(output_edges("preset"), ["rise"]);
        assert_eq!(output_edges("falling_edge"), ["rise", "fall"]);
    }

    #[test]
    fn every_description_matches_the_shipped_arcs() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let names = ["sg13g2_buf_2", "sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1", "sg13g2_slgcp_1", "sg13g2_sdfbbp_1"];
        let cells = load_cells(&root.join("cells"), &names.map(String::from)).unwrap();
        let shipped = shipped_cells(&names);
        for (cell, kit) in cells.iter().zip(&shipped) {
            eprintln!("hold {} against the shipped arcs", cell.cell);
            cell.check_against(kit).unwrap();
        }

        eprintln!("drop the removal arc of sg13g2_dfrbp_2");
        let mut flop = cells[1].clone();
        flop.constraints.retain(|arc| arc.timing_type != "removal_rising");
        let error = flop.check_against(&shipped[1]).unwrap_err();
        assert!(error.to_string().contains("missing [RESET_B from CLK (removal_rising)]"), "{error}");

        eprintln!("drop the pulse-width arc of sg13g2_dllrq_1");
        let mut latch = cells[2].clone();
        latch.pulses.retain(|arc| arc.pin != "GATE_N");
        let error = latch.check_against(&shipped[2]).unwrap_err();
        assert!(error.to_string().contains("missing [GATE_N from GATE_N (min_pulse_width)]"), "{error}");
    }

    #[test]
    fn types_map_to_senses() {
        assert_eq!(sense_of("setup_rising").unwrap(), "setup");
        assert_eq!(sense_of("removal_rising").unwrap(), "hold");
        assert_eq!(sense_of("non_seq_setup_rising").unwrap(), "setup");
        assert_eq!(sense_of("non_seq_hold_rising").unwrap(), "hold");
        assert!(sense_of("non_seq_rising").is_err());
        assert!(sense_of("combinational").is_err());
        assert_eq!(clock_edge_of("hold_falling").unwrap(), "fall");
    }
}
