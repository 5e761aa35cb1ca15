use std::path::PathBuf;

use crate::error::{setup, Error, Result};

pub fn pdk_root() -> Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(PathBuf::from(root)),
        _ => setup("PDK_ROOT is not set; Tilk reaches the kit through it"),
    }
}

fn existing(path: PathBuf) -> Result<PathBuf> {
    if path.is_file() {
        Ok(path)
    } else {
        setup(format!("{}: no such kit file", path.display()))
    }
}

/// Device models; libs.tech/combined loads several times faster than libs.tech/ngspice.
pub fn models() -> Result<PathBuf> {
    existing(pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice"))
}

// the model files of a section of sky130.lib.spice that the cells need: its parameters, the global models and the
// MOSFETs; a device of any other kind then stops ngspice with an unknown model
const MOSFET_FILES: [&str; 2] = ["continuous/models_global.spice", "continuous/models_fet.spice"];

/// The lines of one process section of the models file that the decks load in its place, because its bipolars,
/// diodes, resistors, capacitors and legacy discrete models take several seconds to load and no cell uses them.
pub fn model_block(models: &std::path::Path, process: &str) -> Result<String> {
    let text = std::fs::read_to_string(models).map_err(|error| Error::Setup(format!("{}: {error}", models.display())))?;
    let folder = models.parent().unwrap_or(std::path::Path::new("."));
    let mut lines = vec![format!("* the MOSFETs of section {process} of {}", models.display())];
    let mut inside = false;
    let mut found = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [".lib", name] if *name == process => inside = true,
            [".endl", name] if *name == process && inside => {
                inside = false;
                break;
            }
            _ if !inside => {}
            [".param", ..] => lines.push(line.trim().to_string()),
            [".include", file] => {
                let file = file.trim_matches('"');
                if file.starts_with("continuous/parameters_") || MOSFET_FILES.contains(&file) {
                    lines.push(format!(".include \"{}\"", folder.join(file).display()));
                    found.push(file.to_string());
                }
            }
            _ => {}
        }
    }
    if inside {
        return setup(format!("{}: section {process} has no .endl", models.display()));
    }
    if let Some(missing) = MOSFET_FILES.iter().find(|file| !found.iter().any(|seen| seen == *file)) {
        return setup(format!("{}: section {process} does not include {missing}", models.display()));
    }
    if !found.iter().any(|file| file.starts_with("continuous/parameters_fet_")) {
        return setup(format!("{}: section {process} has no MOSFET parameters", models.display()));
    }
    Ok(lines.join("\n"))
}

pub fn netlist() -> Result<PathBuf> {
    existing(pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
}

/// One .subckt of the kit's netlist, as text, with its ports.
#[derive(Debug, Clone)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
    // the text that the decks include
    pub simulated: String,
}

impl Subcircuit {
    // device and instance lines as simulated, a first guess at what a point of this cell costs
    pub fn devices(&self) -> usize {
        self.simulated.lines().filter(|line| line.trim_start().starts_with(['x', 'X', 'm', 'M'])).count()
    }
}

// the kit's drive fingers are separate instances on the same nets and ngspice evaluates each of them, so instances
// whose terminals (in order), model and parameters all agree are written once with m (isobufsrc_16 goes from 72
// instances to 12)
fn merged(text: &str) -> String {
    let mut kept: Vec<(String, Vec<String>, usize)> = Vec::new();
    let mut out = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let instance = words.first().is_some_and(|word| word.starts_with(['x', 'X']))
            && words.len() >= 6
            && !words.iter().any(|word| {
                let word = word.to_ascii_lowercase();
                ["m", "mult"].iter().any(|key| word == *key || word.starts_with(&format!("{key}=")))
            });
        if !instance {
            if words.first().is_some_and(|word| word.eq_ignore_ascii_case(".ends")) {
                for (name, rest, count) in kept.drain(..) {
                    out.push(if count == 1 { format!("{name} {}", rest.join(" ")) } else { format!("{name} {} m={count}", rest.join(" ")) });
                }
            }
            out.push(line.to_string());
            continue;
        }
        let rest: Vec<String> = words[1..].iter().map(|word| word.to_string()).collect();
        match kept.iter_mut().find(|(_, other, _)| *other == rest) {
            Some((_, _, count)) => *count += 1,
            None => kept.push((words[0].to_string(), rest, 1)),
        }
    }
    let mut text = out.join("\n");
    text.push('\n');
    text
}

pub fn subcircuit(netlist: &str, file: &str, cell: &str) -> Result<Subcircuit> {
    let mut lines = Vec::new();
    let mut ports = Vec::new();
    let mut inside = false;
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !inside {
            if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
                inside = true;
                ports = words[2..].iter().map(|port| port.to_string()).collect();
                lines.push(line);
            }
            continue;
        }
        if line.starts_with('+') {
            return setup(format!("{file}: .subckt {cell} continues a line, which Tilk does not read"));
        }
        lines.push(line);
        if words.first().is_some_and(|word| word.eq_ignore_ascii_case(".ends")) {
            let mut text = lines.join("\n");
            text.push('\n');
            let simulated = merged(&text);
            return Ok(Subcircuit { name: cell.to_string(), ports, text, simulated });
        }
    }
    if inside {
        setup(format!("{file}: .subckt {cell} has no .ends"))
    } else {
        setup(format!("{file}: no .subckt {cell}"))
    }
}

pub fn read_netlist() -> Result<(String, String)> {
    let path = netlist()?;
    let text = std::fs::read_to_string(&path).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
    Ok((path.display().to_string(), text))
}

pub fn verilog_models() -> Result<PathBuf> {
    existing(pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox_pp.v"))
}

/// The port order of a cell's module in the kit's Verilog with power pins, which a netlist connected by position
/// relies on.
pub fn module_ports(text: &str, file: &str, cell: &str) -> Result<Vec<String>> {
    let opening = format!("module {cell} (");
    let Some(start) = text.find(&opening) else {
        return setup(format!("{file}: no module {cell}"));
    };
    let after = &text[start + opening.len()..];
    let Some(end) = after.find(')') else {
        return setup(format!("{file}: the port list of {cell} does not close"));
    };
    let ports: Vec<String> = after[..end].split(',').map(|port| port.trim().to_string()).collect();
    if ports.iter().any(|port| port.is_empty() || !port.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')) {
        return setup(format!("{file}: the port list of {cell} holds an empty or unusual name"));
    }
    Ok(ports)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = ".subckt other A Y\nX0 Y A VGND VNB n w=1 l=1\n.ends\n\n.subckt inv A KAPWR VGND Y\nX0 Y A KAPWR VPB p w=1 l=1\n.ends\n";

    fn model_file(text: &str) -> (std::path::PathBuf, String) {
        let folder = std::env::temp_dir().join(format!("tilk-models-{}-{}", std::process::id(), text.len()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("sky130.lib.spice");
        std::fs::write(&path, text).unwrap();
        (path, folder.display().to_string())
    }

    const SECTIONS: &str = ".lib tt\n.param corner_factor=1\n.include continuous/parameters_fet_tt.spice\n.include continuous/parameters_res_nom.spice\n* models\n.include continuous/models_global.spice\n.include continuous/models_fet.spice\n.include continuous/models_bjt.spice\n.include corners/tt.spice\n.endl tt\n.lib ss\n.param corner_factor=2\n.include continuous/parameters_fet_ss.spice\n.include continuous/models_global.spice\n.include continuous/models_fet.spice\n.endl ss\n";

    #[test]
    fn model_block_keeps_the_mosfets_of_its_own_section() {
        let (path, folder) = model_file(SECTIONS);
        let block = model_block(&path, "tt").unwrap();
        let lines: Vec<&str> = block.lines().skip(1).collect();
        assert_eq!(lines, [
            ".param corner_factor=1".to_string(),
            format!(".include \"{folder}/continuous/parameters_fet_tt.spice\""),
            format!(".include \"{folder}/continuous/parameters_res_nom.spice\""),
            format!(".include \"{folder}/continuous/models_global.spice\""),
            format!(".include \"{folder}/continuous/models_fet.spice\""),
        ]);
        assert!(model_block(&path, "ss").unwrap().contains("parameters_fet_ss.spice") && model_block(&path, "ss").unwrap().contains("corner_factor=2"));
    }

    #[test]
    fn a_model_section_missing_or_short_fails() {
        let (path, _) = model_file(SECTIONS);
        assert!(model_block(&path, "nokit").is_err());
        for (cut, name) in [(".include continuous/models_fet.spice\n", "models_fet"), (".include continuous/parameters_fet_tt.spice\n", "parameters"), (".endl tt\n", ".endl")] {
            let (path, _) = model_file(&SECTIONS.replacen(cut, "", 1));
            let error = model_block(&path, "tt").unwrap_err().to_string();
            assert!(error.contains(name) || error.contains("MOSFET parameters"), "{cut}: {error}");
        }
        assert!(model_block(std::path::Path::new("/nokit/sky130.lib.spice"), "tt").is_err());
    }

    #[test]
    fn finds_one_subcircuit() {
        let found = subcircuit(NETLIST, "n.spice", "inv").unwrap();
        assert_eq!(found.ports, vec!["A", "KAPWR", "VGND", "Y"]);
        assert_eq!(found.text.lines().count(), 3);
    }

    #[test]
    fn parallel_fingers_are_written_once_with_m() {
        let text = ".subckt buf A X VGND VPWR\nX0 X N VGND VGND n w=1 l=1\nX1 N A VPWR VPWR p w=1 l=1\nX2 X N VGND VGND n w=1 l=1\nX3 VGND N X VGND n w=1 l=1\nX4 X N VGND VGND n w=2 l=1\nX5 X N VGND VGND n w=1 l=1 m=2\nX6 X N VGND VGND n w=1 l=1\n.ends\n";
        let found = subcircuit(text, "n.spice", "buf").unwrap();
        let simulated = &found.simulated;
        let lines: Vec<&str> = simulated.lines().collect();
        assert_eq!(lines[0], ".subckt buf A X VGND VPWR");
        assert_eq!(lines[1], "X5 X N VGND VGND n w=1 l=1 m=2");
        // swapped drain and source, another width and an instance with its own m stay apart
        assert_eq!(&lines[2..6], ["X0 X N VGND VGND n w=1 l=1 m=3", "X1 N A VPWR VPWR p w=1 l=1", "X3 VGND N X VGND n w=1 l=1", "X4 X N VGND VGND n w=2 l=1"]);
        assert_eq!(lines[6], ".ends");
        assert_eq!(found.devices(), 5);
    }

    #[test]
    fn a_multiplier_written_with_spaces_stays_apart() {
        let text = ".subckt buf A X VGND\nX0 X A VGND VGND n w=1 l=1 m = 2\nX1 X A VGND VGND n w=1 l=1 m = 2\nX2 X A VGND VGND n w=1 l=1 mult =2\n.ends\n";
        let simulated = subcircuit(text, "n.spice", "buf").unwrap().simulated;
        assert_eq!(simulated, text);
    }

    #[test]
    fn missing_or_open_subcircuit_fails() {
        assert!(subcircuit(NETLIST, "n.spice", "nokit_inv").unwrap_err().to_string().contains("no .subckt"));
        assert!(subcircuit(".subckt inv A Y\nX0 Y A\n", "n.spice", "inv").unwrap_err().to_string().contains("no .ends"));
    }

    #[test]
    fn module_ports_in_the_kit_order() {
        let text = "module other (\n    Y,\n    A\n);\nmodule sky130_fd_sc_hd__lpflow_isobufsrc_2 (\n    X    ,\n    SLEEP,\n    A    ,\n    VPWR ,\n    VGND ,\n    VPB  ,\n    VNB\n);\n";
        let ports = module_ports(text, "k.v", "sky130_fd_sc_hd__lpflow_isobufsrc_2").unwrap();
        assert_eq!(ports, ["X", "SLEEP", "A", "VPWR", "VGND", "VPB", "VNB"]);
        assert!(module_ports(text, "k.v", "sky130_fd_sc_hd__lpflow_isobufsrc_16").unwrap_err().to_string().contains("no module"));
        assert!(module_ports("module c (\n A,\n , B\n);", "k.v", "c").is_err());
        assert!(module_ports("module c (\n A,\n B", "k.v", "c").is_err());
    }
}
