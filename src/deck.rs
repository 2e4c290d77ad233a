// Deck templates and options

use anyhow::{anyhow, Context, Result};
use minijinja::Environment;
use serde::Serialize;
use std::path::Path;

/// Simulator options of every deck. The current tolerance is 0.1 nA, not the
/// default 1 pA, because at 1 pA the supply branch stopped some runs at a PWL
/// corner with a too small timestep; delays moved by under 0.01 ps.
pub fn options(reltol: f64, method: &str) -> String {
    format!("reltol={reltol} abstol=1e-10 method={method}")
}

/// Print step of a deck from the load on its observed output (pF), which sets
/// how fast the output edges are. The print step is also the largest time
/// step, since ngspice takes the smaller of the two.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StepRule {
    /// seconds of step for each pF of load
    pub per_pf: f64,
    pub least: f64,
    pub most: f64,
}

impl StepRule {
    pub fn step(&self, load: f64) -> f64 {
        (load * self.per_pf).clamp(self.least, self.most)
    }

    /// Step of a constraint search deck: half the rule's step for the check
    /// kinds in `FINE_KINDS`, the rule's step for every other kind.
    pub fn search(&self, load: f64, timing_type: &str) -> f64 {
        let step = self.step(load);
        if FINE_KINDS.iter().any(|kind| timing_type.starts_with(kind)) {
            step / 2.0
        } else {
            step
        }
    }

    /// One step whatever the load, for the step study.
    pub fn fixed(step: f64) -> StepRule {
        StepRule { per_pf: 0.0, least: step, most: step }
    }
}

/// The step rule of every deck, chosen by the step study in doc/results.md:
/// 0.2 ps for each fF, from 2.5 ps to 5 ps.
pub const STEP: StepRule = StepRule { per_pf: 200e-12, least: 2.5e-12, most: 5e-12 };

/// Check kinds whose search misses the finest step by more than 0.21 ps at
/// the rule's 2.5 ps: sg13g2_sdfbbp_1 SET_B non_seq_setup_rising by 0.44 ps
/// at 1.25 ps half of that (doc/results.md, Time step, run step_flops).
pub const FINE_KINDS: [&str; 1] = ["non_seq_setup"];

/// Templates from decks/, loaded once.
pub struct Templates {
    environment: Environment<'static>,
}

impl Templates {
    pub fn load(folder: &Path) -> Result<Templates> {
        let mut environment = Environment::new();
        environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
        environment.set_keep_trailing_newline(true);
        for name in ["delay.sp", "constraint.sp", "reference.sp", "state.sp", "capacitance.sp", "pulse.sp", "sample.sp", "chain.sp"] {
            let path = folder.join(name);
            let text = std::fs::read_to_string(&path).with_context(|| format!("deck template {}", path.display()))?;
            environment
                .add_template_owned(name.to_string(), text)
                .with_context(|| format!("deck template {} is garbled", path.display()))?;
        }
        Ok(Templates { environment })
    }

    pub fn render<S: Serialize>(&self, name: &str, context: S) -> Result<String> {
        let template = self.environment.get_template(name).map_err(|e| anyhow!("{e}"))?;
        template.render(context).map_err(|e| anyhow!("expanding {name}: {e:#}"))
    }
}

/// A number in seconds, volts or farads as ngspice reads it.
pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn missing_variable_fails() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        let templates = Templates::load(&folder).unwrap();
        let error = templates.render("delay.sp", minijinja::context! { title => "x" }).unwrap_err();
        assert!(error.to_string().contains("delay.sp"));
    }

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(1.2e-10), "1.200000e-10");
        assert_eq!(number(0.0), "0.000000e0");
    }

    #[test]
    fn step_rule_clamps_at_both_ends() {
        assert_eq!(STEP.step(0.001), 2.5e-12);
        assert!((STEP.step(0.0234) - 4.68e-12).abs() < 1e-20);
        assert_eq!(STEP.step(0.3), 5e-12);
        assert_eq!(StepRule::fixed(3e-12).step(0.3), 3e-12);
        assert_eq!(STEP.search(0.001, "non_seq_setup_rising"), 1.25e-12);
        assert_eq!(STEP.search(0.001, "non_seq_hold_rising"), 2.5e-12);
        assert_eq!(STEP.search(0.001, "setup_rising"), 2.5e-12);
    }
}
