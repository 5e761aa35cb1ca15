use std::path::{Path, PathBuf};

use crate::error::{setup, Error, Result};
use crate::kit::pdk_root;

pub fn lef_path() -> Result<PathBuf> {
    let path = pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    if !path.is_file() {
        return setup(format!("{}: no kit LEF", path.display()));
    }
    Ok(path)
}

/// Square microns, from the MACRO's SIZE W BY H.
pub fn area(path: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(path).map_err(|error| Error::Setup(format!("{}: {error}", path.display())))?;
    macro_area(&text, &path.display().to_string(), cell)
}

fn macro_area(text: &str, file: &str, cell: &str) -> Result<f64> {
    let mut opened = None;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split('#').next().unwrap_or("").split_whitespace().collect();
        match (opened, words.as_slice()) {
            (None, ["MACRO", name]) if *name == cell => opened = Some(number),
            (Some(start), ["END", name]) if *name == cell => return setup(format!("{file}:{start}: MACRO {cell} has no SIZE")),
            (Some(_), ["SIZE", rest @ ..]) => {
                let size = match rest {
                    [width, "BY", height, ";"] => width.parse::<f64>().ok().zip(height.parse::<f64>().ok()),
                    _ => None,
                };
                return match size {
                    Some((width, height)) if width.is_finite() && height.is_finite() => Ok(width * height),
                    _ => setup(format!("{file}:{number}: expected SIZE W BY H ; for MACRO {cell}, found: {}", line.trim())),
                };
            }
            _ => {}
        }
    }
    match opened {
        Some(start) => setup(format!("{file}:{start}: MACRO {cell} has no SIZE before the end of the file")),
        None => setup(format!("{file}: no MACRO {cell}")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "VERSION 5.7 ;\nMACRO other_1\n  SIZE 9.0 BY 2.72 ;\nEND other_1\nMACRO inv_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ; # placement\n  PIN A\n  END A\nEND inv_1\nMACRO bare_1\n  CLASS CORE ;\nEND bare_1\nMACRO bad_1\n  SIZE 1.38 BY 2,72 ;\nEND bad_1\nMACRO open_1\n";

    #[test]
    fn area_is_width_by_height() {
        assert!((macro_area(LEF, "c.lef", "inv_1").unwrap() - 3.7536).abs() < 1e-9);
    }

    #[test]
    fn missing_or_garbled_size_fails() {
        let error = |cell: &str| macro_area(LEF, "c.lef", cell).unwrap_err().to_string();
        assert_eq!(error("nokit_1"), "c.lef: no MACRO nokit_1");
        assert_eq!(error("bare_1"), "c.lef:11: MACRO bare_1 has no SIZE");
        assert!(error("bad_1").starts_with("c.lef:15: expected SIZE W BY H ;"));
        assert!(error("open_1").starts_with("c.lef:17: MACRO open_1 has no SIZE"));
    }

    #[test]
    fn unreadable_file_is_named() {
        let error = area(Path::new("tests/cases/kit_reader/absent.lef"), "inv_1").unwrap_err().to_string();
        assert!(error.starts_with("tests/cases/kit_reader/absent.lef: "), "{error}");
    }
}
