use crate::error::{setup, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// The kit's corner names carry the process, temperature and supply (ss_100C_1v60, ff_n40C_1v95).
pub fn parse(name: &str) -> Result<Corner> {
    let fail = || setup(format!("corner {name}: expected the kit's form PROCESS_TEMPC_VvMM, such as tt_025C_1v80"));
    let parts: Vec<&str> = name.split('_').collect();
    if parts.len() != 3 || !["tt", "ss", "ff", "sf", "fs"].contains(&parts[0]) {
        return fail();
    }
    let Some(temperature) = parts[1].strip_suffix('C') else { return fail() };
    let (sign, digits) = match temperature.strip_prefix('n') {
        Some(rest) => (-1.0, rest),
        None => (1.0, temperature),
    };
    let Some((volts, hundredths)) = parts[2].split_once('v') else { return fail() };
    let digits_only = |text: &str| !text.is_empty() && text.chars().all(|c| c.is_ascii_digit());
    if !digits_only(digits) || !digits_only(volts) || hundredths.len() != 2 || !digits_only(hundredths) {
        return fail();
    }
    Ok(Corner {
        name: name.to_string(),
        process: parts[0].to_string(),
        vdd: format!("{volts}.{hundredths}").parse().unwrap(),
        temp: sign * digits.parse::<f64>().unwrap(),
    })
}

pub const DEFAULT: [&str; 3] = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"];

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_the_three_corners() {
        assert_eq!(parse("tt_025C_1v80").unwrap(), Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 });
        let slow = parse("ss_100C_1v60").unwrap();
        assert_eq!((slow.process.as_str(), slow.vdd, slow.temp), ("ss", 1.6, 100.0));
        let fast = parse("ff_n40C_1v95").unwrap();
        assert_eq!((fast.process.as_str(), fast.vdd, fast.temp), ("ff", 1.95, -40.0));
    }

    #[test]
    fn garbled_names_fail() {
        for name in ["", "tt", "xx_025C_1v80", "tt_025_1v80", "tt_025C_180", "tt_025C_1v8", "tt_n4xC_1v80", "nokit_tt_025C_1v80"] {
            assert!(parse(name).is_err(), "{name} parsed");
        }
    }
}
