// SDC: the clocks, input transitions and case analysis a timed design's run needs

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// One clock of the SDC: its port, period and waveform (ns).
#[derive(Clone, Debug, PartialEq)]
pub struct Clock {
    pub port: String,
    pub period: f64,
    pub rise: f64,
    pub fall: f64,
}

/// Clocks and input slews of an SDC, as the deck needs them.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraints {
    pub clocks: Vec<Clock>,
    /// set_input_transition by port (ns)
    pub slews: BTreeMap<String, f64>,
    /// set_case_analysis by port
    pub cases: BTreeMap<String, u8>,
}

fn braced(line: &str, key: &str) -> Option<String> {
    let at = line.find(key)? + key.len();
    let rest = line[at..].trim_start();
    if let Some(inner) = rest.strip_prefix('{') {
        inner.find('}').map(|end| inner[..end].to_string())
    } else {
        rest.split_whitespace().next().map(str::to_string)
    }
}

fn ports_of(line: &str) -> Result<Vec<String>> {
    let at = line.find("[get_ports ").ok_or_else(|| anyhow!("`{line}` names no ports"))? + "[get_ports ".len();
    let end = line[at..].find(']').ok_or_else(|| anyhow!("`{line}`: get_ports is never closed"))? + at;
    Ok(line[at..end].trim_matches(|c| c == '{' || c == '}' || c == ' ').split_whitespace().map(str::to_string).collect())
}

fn number(text: &str, line: &str) -> Result<f64> {
    text.parse::<f64>().map_err(|_| anyhow!("`{line}`: {text} is not a number"))
}

/// Read the clocks, input transitions and case analysis of an SDC.
pub fn read_sdc(text: &str) -> Result<Constraints> {
    let mut constraints = Constraints { clocks: Vec::new(), slews: BTreeMap::new(), cases: BTreeMap::new() };
    for line in text.lines().map(str::trim).filter(|l| !l.is_empty() && !l.starts_with('#')) {
        let first = line.split_whitespace().next().unwrap_or_default();
        match first {
            "create_clock" => {
                let period = number(&braced(line, "-period").ok_or_else(|| anyhow!("`{line}` has no -period"))?, line)?;
                let (rise, fall) = match braced(line, "-waveform") {
                    Some(w) => {
                        let edges: Vec<&str> = w.split_whitespace().collect();
                        if edges.len() != 2 {
                            bail!("`{line}`: a waveform of {} edges", edges.len());
                        }
                        (number(edges[0], line)?, number(edges[1], line)?)
                    }
                    None => (0.0, period / 2.0),
                };
                let ports = ports_of(line)?;
                if ports.len() != 1 {
                    bail!("`{line}`: a clock on {} ports", ports.len());
                }
                constraints.clocks.push(Clock { port: ports[0].clone(), period, rise, fall });
            }
            "set_input_transition" => {
                let value = number(line.split_whitespace().nth(1).ok_or_else(|| anyhow!("`{line}` has no value"))?, line)?;
                for port in ports_of(line)? {
                    constraints.slews.insert(port, value);
                }
            }
            "set_case_analysis" => {
                let value = match line.split_whitespace().nth(1) {
                    Some("0") => 0,
                    Some("1") => 1,
                    other => bail!("`{line}`: case value {other:?} is not 0 or 1"),
                };
                for port in ports_of(line)? {
                    constraints.cases.insert(port, value);
                }
            }
            _ => {}
        }
    }
    if constraints.clocks.is_empty() {
        bail!("the SDC creates no clock");
    }
    Ok(constraints)
}

impl Constraints {
    /// The period of the clock on `port` and the input transition there (ns).
    pub fn clock_at(&self, port: &str) -> Result<(f64, f64)> {
        let clock = self.clocks.iter().find(|c| c.port == port).ok_or_else(|| anyhow!("the SDC has no clock on port {port}"))?;
        let slew = self.slews.get(port).copied().ok_or_else(|| anyhow!("the SDC sets no input transition on port {port}"))?;
        Ok((clock.period, slew))
    }
}
