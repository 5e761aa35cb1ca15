use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{setup, Error, Result};

/// A deck template: SPICE text whose {name} placeholders are filled by Tilk.
/// SPICE expressions in a template are quoted ('slew*0.6'), so every brace is a placeholder.
#[derive(Debug, Clone)]
pub struct Template {
    pub file: String,
    pub text: String,
}

impl Template {
    pub fn read(path: &Path) -> Result<Template> {
        let text = std::fs::read_to_string(path).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
        Ok(Template { file: path.display().to_string(), text })
    }

    pub fn placeholders(&self) -> Result<Vec<(usize, String)>> {
        let mut found = Vec::new();
        for (number, line) in self.text.lines().enumerate() {
            let mut rest = line;
            while let Some(open) = rest.find('{') {
                let Some(close) = rest[open..].find('}') else {
                    return setup(format!("{}:{}: a brace is not closed", self.file, number + 1));
                };
                let name = &rest[open + 1..open + close];
                if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                    return setup(format!("{}:{}: {{{name}}} is no placeholder name", self.file, number + 1));
                }
                found.push((number + 1, name.to_string()));
                rest = &rest[open + close + 1..];
            }
            if rest.contains('}') {
                return setup(format!("{}:{}: a closing brace has no opening one", self.file, number + 1));
            }
        }
        Ok(found)
    }

    /// Every placeholder must have a value and every value a placeholder.
    pub fn fill(&self, values: &BTreeMap<&str, String>) -> Result<String> {
        let wanted = self.placeholders()?;
        if let Some((line, name)) = wanted.iter().find(|(_, name)| !values.contains_key(name.as_str())) {
            return setup(format!("{}:{line}: no value for the placeholder {{{name}}}", self.file));
        }
        if let Some(unused) = values.keys().find(|key| !wanted.iter().any(|(_, name)| name == *key)) {
            return setup(format!("{}: has no placeholder {{{unused}}}", self.file));
        }
        let mut text = self.text.clone();
        for (name, value) in values {
            text = text.replace(&format!("{{{name}}}"), value);
        }
        Ok(text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn template(text: &str) -> Template {
        Template { file: "t.sp".into(), text: text.into() }
    }

    fn values(pairs: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        pairs.iter().map(|(key, value)| (*key, value.to_string())).collect()
    }

    #[test]
    fn fills_every_placeholder() {
        let text = template("* {cell}\n.temp {temp}\ncload y 0 'load'\n").fill(&values(&[("cell", "inv"), ("temp", "25")])).unwrap();
        assert_eq!(text, "* inv\n.temp 25\ncload y 0 'load'\n");
    }

    #[test]
    fn missing_placeholder_value_fails_with_line() {
        let error = template("* {cell}\n.temp {temp}\n").fill(&values(&[("cell", "inv")])).unwrap_err().to_string();
        assert!(error.contains("t.sp:2") && error.contains("{temp}"), "{error}");
    }

    #[test]
    fn value_without_placeholder_fails() {
        assert!(template("* {cell}\n").fill(&values(&[("cell", "inv"), ("vdd", "1.8")])).is_err());
    }

    #[test]
    fn stray_braces_fail() {
        assert!(template("cload y 0 {load\n").placeholders().is_err());
        assert!(template("cload y 0 load}\n").placeholders().is_err());
        assert!(template("cload y 0 {2*load}\n").placeholders().is_err());
    }

    #[test]
    fn project_templates_parse() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        for name in ["arc.sp", "capacitance.sp"] {
            let found = Template::read(&folder.join(name)).unwrap().placeholders().unwrap();
            assert!(found.iter().any(|(_, name)| name == "cell"));
        }
    }
}
