use std::path::Path;

use crate::error::{run, Error, Result};
use crate::table;

// one wrdata file, written with wr_singlescale and wr_vecnames
#[derive(Debug, Clone)]
pub struct Waveform {
    pub file: String,
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Waveform {
    pub fn parse(text: &str, file: &str) -> Result<Waveform> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
        let Some((_, header)) = lines.next() else { return run(format!("{file}: the waveform file is empty")) };
        let names: Vec<String> = header.split_whitespace().map(str::to_lowercase).collect();
        if names.first().map(String::as_str) != Some("time") {
            return run(format!("{file}:1: the first column is not time"));
        }
        let mut columns = vec![Vec::new(); names.len()];
        for (number, line) in lines {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return run(format!("{file}:{}: {} fields where the header has {}", number + 1, fields.len(), names.len()));
            }
            for (column, field) in columns.iter_mut().zip(&fields) {
                match field.parse::<f64>() {
                    Ok(value) if value.is_finite() => column.push(value),
                    _ => return run(format!("{file}:{}: {field} is no number", number + 1)),
                }
            }
        }
        if columns[0].len() < 2 {
            return run(format!("{file}: the waveform has fewer than two points"));
        }
        if columns[0].windows(2).any(|pair| pair[1] < pair[0]) {
            return run(format!("{file}: time goes backwards"));
        }
        Ok(Waveform { file: file.to_string(), names, columns })
    }

    pub fn read(path: &Path) -> Result<Waveform> {
        let text = std::fs::read_to_string(path).map_err(|error| Error::Run(format!("{}: {error}", path.display())))?;
        Waveform::parse(&text, &path.display().to_string())
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        match self.names.iter().position(|found| found == &name.to_lowercase()) {
            Some(at) => Ok(&self.columns[at]),
            None => run(format!("{}: no column {name}", self.file)),
        }
    }

    pub fn crossings(&self, name: &str, level: f64, rising: bool) -> Result<Vec<f64>> {
        let values = self.column(name)?;
        Ok(crossings(self.time(), values, level, rising))
    }

    pub fn last_crossing(&self, name: &str, level: f64, rising: bool) -> Result<f64> {
        match self.crossings(name, level, rising)?.last() {
            Some(time) => Ok(*time),
            None => run(format!(
                "{}: {name} never {} through {level:.4} V",
                self.file,
                if rising { "rises" } else { "falls" }
            )),
        }
    }

    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64> {
        let values = self.column(name)?;
        Ok(integral(self.time(), values, from, to))
    }

    pub fn value_at(&self, name: &str, time: f64) -> Result<f64> {
        let values = self.column(name)?;
        Ok(table::interpolate(self.time(), values, time))
    }

    pub fn last(&self, name: &str) -> Result<f64> {
        Ok(*self.column(name)?.last().unwrap())
    }
}

pub fn crossings(time: &[f64], values: &[f64], level: f64, rising: bool) -> Vec<f64> {
    let sign = if rising { 1.0 } else { -1.0 };
    let mut found = Vec::new();
    for at in 1..values.len() {
        let before = sign * (values[at - 1] - level);
        let after = sign * (values[at] - level);
        if before < 0.0 && after >= 0.0 {
            found.push(time[at - 1] + (time[at] - time[at - 1]) * before / (before - after));
        }
    }
    found
}

pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let mut total = 0.0;
    for at in 1..time.len() {
        let (left, right) = (time[at - 1], time[at]);
        let (start, end) = (left.max(from), right.min(to));
        if end <= start {
            continue;
        }
        let slope = (values[at] - values[at - 1]) / (right - left);
        let (low, high) = (values[at - 1] + slope * (start - left), values[at - 1] + slope * (end - left));
        total += (low + high) / 2.0 * (end - start);
    }
    total
}

// fractions of the swing
#[derive(Debug, Clone, Copy)]
pub struct Thresholds {
    pub delay: f64,
    pub lower: f64,
    pub upper: f64,
}

// last crossings of the edge, so that an early kick is not taken for it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub crossing: f64,
    pub transition: f64,
}

pub fn edge(wave: &Waveform, name: &str, rising: bool, low: f64, high: f64, thresholds: Thresholds) -> Result<Edge> {
    let level = |share: f64| low + share * (high - low);
    let crossing = wave.last_crossing(name, level(thresholds.delay), rising)?;
    let (first, second) = if rising { (thresholds.lower, thresholds.upper) } else { (thresholds.upper, thresholds.lower) };
    let end = wave.last_crossing(name, level(second), rising)?;
    let start = wave
        .crossings(name, level(first), rising)?
        .into_iter()
        .filter(|time| *time <= end)
        .last();
    let Some(start) = start else {
        return run(format!("{}: {name} crosses {:.4} V only after {:.4} V", wave.file, level(first), level(second)));
    };
    Ok(Edge { crossing, transition: end - start })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp_wave() -> Waveform {
        // input ramps 0 to 1.8 V from 10 ps to 110 ps, output falls from 60 ps to 260 ps
        let mut text = String::from(" time v(a) v(y) i(vload)\n");
        for step in 0..=300 {
            let time = step as f64 * 1e-12;
            let input = (1.8 * (time - 10e-12) / 100e-12).clamp(0.0, 1.8);
            let output = (1.8 - 1.8 * (time - 60e-12) / 200e-12).clamp(0.0, 1.8);
            text += &format!("{time:e} {input:e} {output:e} 0\n");
        }
        Waveform::parse(&text, "ramp.txt").unwrap()
    }

    const LIBRARY: Thresholds = Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 };

    #[test]
    fn crossing_and_transition_of_ramps() {
        let wave = ramp_wave();
        let input = edge(&wave, "v(a)", true, 0.0, 1.8, LIBRARY).unwrap();
        assert!((input.crossing - 60e-12).abs() < 1e-16, "{input:?}");
        assert!((input.transition - 60e-12).abs() < 1e-16, "{input:?}");
        let output = edge(&wave, "v(y)", false, 0.0, 1.8, LIBRARY).unwrap();
        assert!((output.crossing - 160e-12).abs() < 1e-16, "{output:?}");
        assert!((output.transition - 120e-12).abs() < 1e-16, "{output:?}");
    }

    #[test]
    fn wrong_direction_never_crosses() {
        let wave = ramp_wave();
        let error = edge(&wave, "v(y)", true, 0.0, 1.8, LIBRARY).unwrap_err().to_string();
        assert!(error.contains("never rises"), "{error}");
    }

    #[test]
    fn flat_waveform_fails() {
        let wave = Waveform::parse(" time v(y)\n0 0.3\n1e-9 0.3\n", "flat.txt").unwrap();
        assert!(edge(&wave, "v(y)", true, 0.0, 1.8, LIBRARY).is_err());
        assert!(edge(&wave, "v(y)", false, 0.0, 1.8, LIBRARY).is_err());
    }

    #[test]
    fn last_crossing_counts_after_a_glitch() {
        let text = " time v(y)\n0 0\n1e-12 1.0\n2e-12 0\n3e-12 0\n4e-12 1.8\n";
        let wave = Waveform::parse(text, "glitch.txt").unwrap();
        let found = wave.last_crossing("v(y)", 0.9, true).unwrap();
        assert!((found - 3.5e-12).abs() < 1e-18, "{found}");
    }

    #[test]
    fn integral_of_a_triangle() {
        let time = [0.0, 1.0, 2.0];
        let values = [0.0, 2.0, 0.0];
        assert!((integral(&time, &values, 0.0, 2.0) - 2.0).abs() < 1e-12);
        assert!((integral(&time, &values, 0.5, 1.5) - 1.5).abs() < 1e-12);
    }

    #[test]
    fn garbled_waveforms_fail() {
        assert!(Waveform::parse("", "empty.txt").is_err());
        assert!(Waveform::parse(" volts v(y)\n0 0\n1 1\n", "header.txt").is_err());
        assert!(Waveform::parse(" time v(y)\n0 0\n1e-9\n", "short.txt").unwrap_err().to_string().contains("short.txt:3"));
        assert!(Waveform::parse(" time v(y)\n0 0\n1e-9 nan\n", "nan.txt").is_err());
        assert!(Waveform::parse(" time v(y)\n0 0\n1e-9 1.x\n", "text.txt").is_err());
        assert!(Waveform::parse(" time v(y)\n0 0\n", "one.txt").is_err());
        assert!(Waveform::read(Path::new("no/such/point.txt")).is_err());
    }

    #[test]
    fn value_at_off_the_samples_and_in_the_last_interval() {
        // samples whose steps all differ: 0 -> 1 V over 1 ps, 1 -> 4 V over 2 ps, 4 -> 2 V over 4 ps
        let wave = Waveform::parse(" time v(y)\n0 0\n1e-12 1\n3e-12 4\n7e-12 2\n", "steps.txt").unwrap();
        let at = |time: f64| wave.value_at("v(y)", time).unwrap();
        assert!((at(0.5e-12) - 0.5).abs() < 1e-12);
        assert!((at(2e-12) - 2.5).abs() < 1e-12);
        // last interval: 4 - 2 * 3 / 4 = 2.5
        assert!((at(6e-12) - 2.5).abs() < 1e-12);
        assert_eq!((at(-1e-12), at(9e-12)), (0.0, 2.0));
        assert!(wave.value_at("v(x)", 1e-12).is_err());
    }
}
