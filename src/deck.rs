// Deck templates

use anyhow::{anyhow, Context, Result};
use minijinja::Environment;
use serde::Serialize;
use std::path::Path;

/// Templates from decks/, loaded once.
pub struct Templates {
    environment: Environment<'static>,
}

impl Templates {
    pub fn load(folder: &Path) -> Result<Templates> {
        let mut environment = Environment::new();
        environment.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
        environment.set_keep_trailing_newline(true);
        for name in ["delay.sp", "constraint.sp", "capacitance.sp"] {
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
}
