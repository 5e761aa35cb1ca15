use std::path::Path;

use serde::Deserialize;

use crate::error::{setup, Result};
use crate::function::{self, Arc, Expr};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub related_bias_pin: Option<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub power_down_function: Option<String>,
    // inputs under which the output keeps its function's value from its related ground alone while the power is off
    pub held_without_power: Option<String>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    #[serde(default)]
    pub isolation_cell_data_pin: bool,
    #[serde(default)]
    pub isolation_cell_enable_pin: bool,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    #[serde(default)]
    pub always_on: bool,
    #[serde(default)]
    pub is_isolation_cell: bool,
    pub pg_pin: Vec<PgPin>,
    pub pin: Vec<Pin>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    cell: Vec<Cell>,
}

const PG_TYPES: [&str; 5] = ["primary_power", "primary_ground", "backup_power", "nwell", "pwell"];

impl PgPin {
    pub fn is_ground(&self) -> bool {
        matches!(self.pg_type.as_str(), "primary_ground" | "pwell")
    }
}

impl Cell {
    pub fn inputs(&self) -> Vec<String> {
        self.pin.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect()
    }

    pub fn outputs(&self) -> Vec<&Pin> {
        self.pin.iter().filter(|pin| pin.direction == "output").collect()
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pin.iter().find(|pin| pin.name == name)
    }

    pub fn function(&self, output: &Pin) -> Result<Expr> {
        match &output.function {
            Some(text) => function::parse(text).map_err(|error| crate::error::Error::Setup(format!("{}: {error}", self.name))),
            None => setup(format!("{}: output {} has no function", self.name, output.name)),
        }
    }

    /// The condition under which an output's power_down_function is lifted, since its ground holds it.
    pub fn held(&self, output: &Pin) -> Result<Option<Expr>> {
        output.held_without_power.as_deref().map(function::parse).transpose()
    }

    // a held output needs a fixed level under its condition, which names inputs alone
    fn check_held(&self, pin: &Pin, text: &str) -> std::result::Result<(), String> {
        if pin.direction != "output" {
            return Err(format!("input {} has held_without_power", pin.name));
        }
        let held = function::parse(text).map_err(|error| format!("held_without_power of {}: {error}", pin.name))?;
        let inputs = self.inputs();
        if let Some(stranger) = held.pins().into_iter().find(|name| !inputs.contains(name)) {
            return Err(format!("held_without_power of {} names {stranger}, which is no input", pin.name));
        }
        let output = self.function(pin).map_err(|error| error.to_string())?;
        let levels: Vec<bool> = function::input_states(&inputs).iter().filter(|state| held.value(state)).map(|state| output.value(state)).collect();
        match levels.first() {
            None => Err(format!("held_without_power of {} never holds", pin.name)),
            Some(first) if levels.iter().any(|level| level != first) => Err(format!("{} takes both levels under held_without_power", pin.name)),
            Some(_) => Ok(()),
        }
    }

    pub fn arcs(&self) -> Result<Vec<Arc>> {
        let mut found = Vec::new();
        for output in self.outputs() {
            let expr = self.function(output)?;
            let arcs = function::arcs(&output.name, &expr, &self.inputs())
                .map_err(|error| crate::error::Error::Setup(format!("{}: {error}", self.name)))?;
            found.extend(arcs);
        }
        Ok(found)
    }

    fn check(&self, file: &str) -> Result<()> {
        let fail = |what: String| setup(format!("{file}: cell {}: {what}", self.name));
        for pg in &self.pg_pin {
            if !PG_TYPES.contains(&pg.pg_type.as_str()) {
                return fail(format!("pg_pin {} has pg_type {}, which is none of {}", pg.name, pg.pg_type, PG_TYPES.join(", ")));
            }
        }
        let supplies: Vec<&str> = self.pg_pin.iter().map(|pg| pg.name.as_str()).collect();
        for pin in &self.pin {
            if pin.direction != "input" && pin.direction != "output" {
                return fail(format!("pin {} has direction {}", pin.name, pin.direction));
            }
            for supply in [&pin.related_power_pin, &pin.related_ground_pin] {
                if !supplies.contains(&supply.as_str()) {
                    return fail(format!("pin {} names {supply}, which is no pg_pin", pin.name));
                }
            }
            if pin.direction == "output" && pin.function.is_none() {
                return fail(format!("output {} has no function", pin.name));
            }

        }
        if self.outputs().is_empty() {
            return fail("it has no output".into());
        }
        self.arcs().map_err(|error| crate::error::Error::Setup(format!("{file}: {error}")))?;

        // after the functions, which the held outputs' levels come from
        for pin in &self.pin {
            if let Some(text) = &pin.held_without_power {
                self.check_held(pin, text).or_else(|what| fail(what))?;
            }
        }
        Ok(())
    }
}

pub fn parse(text: &str, file: &str) -> Result<Vec<Cell>> {
    let parsed: CellFile = toml::from_str(text).map_err(|error| {
        let line = error.span().map(|span| text[..span.start].lines().count().max(1)).unwrap_or(0);
        crate::error::Error::Setup(format!("{file}:{line}: {}", error.message()))
    })?;
    for cell in &parsed.cell {
        cell.check(&format!("{file}:{}", cell_line(text, &cell.name)))?;
    }
    Ok(parsed.cell)
}

// line of a cell's name, since serde keeps no spans of array entries
fn cell_line(text: &str, name: &str) -> usize {
    let wanted = format!("\"{name}\"");
    text.lines().position(|line| line.trim_start().starts_with("name") && line.contains(&wanted)).map_or(0, |at| at + 1)
}

pub fn read(path: &Path) -> Result<Vec<Cell>> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| crate::error::Error::Setup(format!("{}: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[[cell]]
name = "inv"
pg_pin = [{ name = "VPWR", pg_type = "primary_power" }, { name = "VGND", pg_type = "primary_ground" }]
pin = [
  { name = "A", direction = "input", related_power_pin = "VPWR", related_ground_pin = "VGND" },
  { name = "Y", direction = "output", function = "!A", related_power_pin = "VPWR", related_ground_pin = "VGND" },
]
"#;

    #[test]
    fn reads_a_cell() {
        let cells = parse(GOOD, "good.toml").unwrap();
        assert_eq!(cells[0].inputs(), vec!["A".to_string()]);
        assert_eq!(cells[0].arcs().unwrap().len(), 1);
    }

    #[test]
    fn garbled_file_names_its_line() {
        let broken = GOOD.replace("direction = \"input\",", "direction = input,");
        let error = parse(&broken, "broken.toml").unwrap_err().to_string();
        assert!(error.starts_with("broken.toml:6:"), "{error}");
    }

    #[test]
    fn unknown_pin_in_function_fails() {
        let broken = GOOD.replace("function = \"!A\"", "function = \"!B\"");
        let error = parse(&broken, "unknown.toml").unwrap_err().to_string();
        assert!(error.starts_with("unknown.toml:3: inv:") && error.contains("names B"), "{error}");
    }

    #[test]
    fn garbled_function_names_the_cell_line() {
        let broken = format!("{GOOD}{}", GOOD.replace("\"inv\"", "\"buf\"").replace("function = \"!A\"", "function = \"!A&\""));
        let error = parse(&broken, "garbled.toml").unwrap_err().to_string();
        assert!(error.starts_with("garbled.toml:11: buf:"), "{error}");
    }

    #[test]
    fn unknown_key_and_supply_fail() {
        assert!(parse(&GOOD.replace("name = \"inv\"", "name = \"inv\"\ncolour = 1"), "key.toml").is_err());
        assert!(parse(&GOOD.replace("related_ground_pin = \"VGND\" },\n  { name = \"Y\"", "related_ground_pin = \"VSS\" },\n  { name = \"Y\""), "supply.toml").is_err());
    }

    #[test]
    fn project_cell_file_reads() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/lpflow.toml");
        let cells = read(&path).unwrap();
        assert_eq!(cells.len(), 6);
        let iso = cells.iter().find(|cell| cell.name.ends_with("inputiso1n_1")).unwrap();
        let arcs = iso.arcs().unwrap();
        assert_eq!(arcs.iter().map(|arc| arc.when()).collect::<Vec<_>>(), vec!["SLEEP_B", "!A"]);
    }
    const ISOLATION: &str = r#"
[[cell]]
name = "iso"
pg_pin = [{ name = "VPWR", pg_type = "primary_power" }, { name = "VGND", pg_type = "primary_ground" }]
pin = [
  { name = "A", direction = "input", related_power_pin = "VPWR", related_ground_pin = "VGND" },
  { name = "SLEEP", direction = "input", related_power_pin = "VPWR", related_ground_pin = "VGND" },
  { name = "X", direction = "output", function = "A&!SLEEP", held_without_power = "SLEEP", related_power_pin = "VPWR", related_ground_pin = "VGND" },
]
"#;

    #[test]
    fn a_held_output_needs_one_level_under_inputs_that_can_hold() {
        let cells = parse(ISOLATION, "iso.toml").unwrap();
        let output = cells[0].outputs()[0];
        assert_eq!(cells[0].held(output).unwrap(), Some(function::parse("SLEEP").unwrap()));
        for (held, expected) in [
            ("!SLEEP", "takes both levels"),
            ("SLEEP&!SLEEP", "never holds"),
            ("VPWR", "names VPWR, which is no input"),
            ("SLEEP&", "held_without_power of X"),
        ] {
            let text = ISOLATION.replace("held_without_power = \"SLEEP\"", &format!("held_without_power = \"{held}\""));
            let error = parse(&text, "iso.toml").unwrap_err().to_string();
            assert!(error.contains(expected), "{held}: {error}");
        }
        // a narrower condition holds one level too
        assert!(parse(&ISOLATION.replace("held_without_power = \"SLEEP\"", "held_without_power = \"SLEEP&A\""), "iso.toml").is_ok());
    }
}
