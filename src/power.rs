use std::path::Path;

use crate::error::{run, Error, Result};
use crate::function::SideState;
use crate::deck::SETTLED_SHARE;
use crate::waveform::{edge, Thresholds, Waveform};

// an output held by the side inputs may move this share of vdd
pub const HELD_SHARE: f64 = 0.1;

/// Energy from the supplies over one window, in joules and seconds. Leakage is taken off later, at the state before
/// the input crossing and at the state after it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Energy {
    pub supply: f64,
    // vdd times the charge that the supplies put on the load, where the output rises
    pub charged: f64,
    pub start: f64,
    pub crossing: f64,
    pub end: f64,
}

impl Energy {
    pub fn internal(&self, before: f64, after: f64) -> f64 {
        self.supply - before * (self.crossing - self.start) - after * (self.end - self.crossing) - self.charged
    }
}

// joules that the supplies deliver from one time to another; a source's current counts positive into its own
// terminal, so a supply that feeds the cell reads negative
pub fn supply_energy(wave: &Waveform, probes: &[String], vdd: f64, from: f64, to: f64) -> Result<f64> {
    let mut total = 0.0;
    for probe in probes {
        total -= wave.integral(probe, from, to)?;
    }
    Ok(vdd * total)
}

// the supplies must have drawn the run's energy: the mean of their current over the last tenth of the run must lie
// within a share of its peak, a level and not a slope, since a slow tail of a floating node changes little
pub fn settled(wave: &Waveform, probes: &[String]) -> Result<()> {
    let end = *wave.time().last().unwrap();
    let columns: Vec<&[f64]> = probes.iter().map(|probe| wave.column(probe)).collect::<Result<_>>()?;
    let peak = (0..wave.time().len()).map(|at| columns.iter().map(|column| column[at]).sum::<f64>().abs()).fold(0.0f64, f64::max);
    let late = 0.9 * end;
    let mean = probes.iter().map(|probe| wave.integral(probe, late, end)).sum::<Result<f64>>()? / (end - late);
    if mean.abs() > SETTLED_SHARE * peak {
        return run(format!("{}: the supply current is {mean:.4e} A at the end of the run, past {SETTLED_SHARE} of its peak {peak:.4e} A", wave.file));
    }
    Ok(())
}

// an input edge's run has drawn its energy when the supplies' energy over the third quarter and over the fourth differ
// by at most a share of the edge's own, the first half less the second, in which a standing current cancels
pub fn tail_settled(wave: &Waveform, probes: &[String], vdd: f64) -> Result<()> {
    let end = *wave.time().last().unwrap();
    let early = supply_energy(wave, probes, vdd, 0.0, end / 2.0)?;
    let third = supply_energy(wave, probes, vdd, end / 2.0, 0.75 * end)?;
    let fourth = supply_energy(wave, probes, vdd, 0.75 * end, end)?;
    let edge = early - third - fourth;
    if !((third - fourth).abs() <= SETTLED_SHARE * edge.abs()) {
        return run(format!(
            "{}: the supplies drew {:.4e} J over the third quarter of the run and {:.4e} J over the fourth, apart by more than {SETTLED_SHARE} of the edge's {:.4e} J",
            wave.file, third, fourth, edge
        ));
    }
    Ok(())
}

/// The lines of a leakage deck: "tilk state K power P", one for each state in order, in watts.
pub fn leakage_lines(log: &str, deck: &str, count: usize) -> Result<Vec<f64>> {
    let mut found = vec![None; count];
    for (number, line) in log.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("tilk state ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let parsed = match words.as_slice() {
            [index, "power", power] => match (index.parse::<usize>(), power.parse::<f64>()) {
                (Ok(index), Ok(power)) if index < count && power.is_finite() && found[index].is_none() => Some((index, power)),
                _ => None,
            },
            _ => None,
        };
        let Some((index, power)) = parsed else { return run(format!("{deck}: log line {} is garbled: {}", number + 1, line.trim())) };
        if power == -1.0 {
            return run(format!("{deck}: ngspice found no operating point of state {index}: {}", crate::ngspice::complaint(log)));
        }
        if power < 0.0 {
            return run(format!("{deck}: state {index} takes {power:e} W out of the supplies, which a passive cell cannot"));
        }
        found[index] = Some(power);
    }
    found
        .into_iter()
        .enumerate()
        .map(|(index, power)| power.ok_or_else(|| Error::Run(format!("{deck}: ngspice gave no operating point of state {index}: {}", crate::ngspice::complaint(log)))))
        .collect()
}

/// One edge of an input power point, run from the operating point of its first state.
pub struct InputWindows {
    pub vdd: f64,
    pub input: String,
    pub output: String,
    pub probes: Vec<String>,
    pub thresholds: (Thresholds, Thresholds),
}

// energy of one edge with the output held, over the whole run
pub fn input_energy(wave: &Waveform, rising: bool, windows: &InputWindows) -> Result<Energy> {
    let end = *wave.time().last().unwrap();
    let edge_name = if rising { "rising" } else { "falling" };

    // the output must hold
    let output = wave.column(&windows.output)?;
    let moved = output.iter().fold(0.0f64, |most, value| most.max((value - output[0]).abs()));
    if moved > HELD_SHARE * windows.vdd {
        return run(format!("{}: {} moves {moved:.4} V while the other inputs should hold it", wave.file, windows.output));
    }
    let thresholds = if rising { windows.thresholds.0 } else { windows.thresholds.1 };
    let crossing = edge(wave, &windows.input, rising, 0.0, windows.vdd, thresholds)?.crossing;

    tail_settled(wave, &windows.probes, windows.vdd).map_err(|error| Error::Run(format!("{error} after the {edge_name} edge")))?;

    // the second half stands for the state after the edge, so that its standing power is the run's own and not the
    // leakage section's, which differs by parts in 1e5 and would add up over milliseconds; the state before is taken
    // off up to the crossing alone
    let first = supply_energy(wave, &windows.probes, windows.vdd, 0.0, end / 2.0)?;
    let second = supply_energy(wave, &windows.probes, windows.vdd, end / 2.0, end)?;
    if crossing >= end / 2.0 {
        return run(format!("{}: the {edge_name} edge crosses at {crossing:.4e} s, past half the run", wave.file));
    }
    Ok(Energy { supply: first - second, charged: 0.0, start: 0.0, crossing, end: crossing })
}

/// The line of one edge of an input power section: "tilk slew K edge E settled S stop T reached R tries N", E 0 for
/// the rising edge and 1 for the falling, R the time at which ngspice's run ended, N the runs past the first.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeLine {
    pub index: usize,
    pub rising: bool,
    pub settled: bool,
    pub stop: f64,
    pub reached: f64,
    pub tries: u32,
}

pub fn edge_lines(log: &str, deck: &str) -> Result<Vec<EdgeLine>> {
    let mut found = Vec::new();
    for (number, line) in log.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("tilk slew ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let parsed = match words.as_slice() {
            [index, "edge", edge, "settled", settled, "stop", stop, "reached", reached, "tries", tries] => {
                match (index.parse::<usize>(), edge.parse::<u32>(), settled.parse::<u32>(), stop.parse::<f64>(), reached.parse::<f64>(), tries.parse::<u32>()) {
                    (Ok(index), Ok(edge @ 0..=1), Ok(settled @ 0..=1), Ok(stop), Ok(reached), Ok(tries)) if stop.is_finite() && reached.is_finite() => {
                        Some(EdgeLine { index, rising: edge == 0, settled: settled == 1, stop, reached, tries })
                    }
                    _ => None,
                }
            }
            _ => None,
        };
        match parsed {
            Some(edge) => found.push(edge),
            None => return run(format!("{deck}: log line {} is garbled: {}", number + 1, line.trim())),
        }
    }
    Ok(found)
}

// the rising and falling edge of each of count input transitions, which all share the same windows
pub fn read_input_energies(folder: &Path, prefix: &str, log: &str, deck: &str, count: usize, windows: &InputWindows) -> Result<Vec<(Energy, Energy)>> {
    let lines = edge_lines(log, deck)?;
    let mut found = Vec::new();
    for index in 0..count {
        let energy = |rising: bool| -> Result<Energy> {
            let name = if rising { "rising" } else { "falling" };
            let Some(line) = lines.iter().find(|line| line.index == index && line.rising == rising) else {
                return run(format!("{deck}: ngspice stopped before the {name} edge of input transition {index}: {}", crate::ngspice::complaint(log)));
            };
            if line.reached < line.stop * (1.0 - 1e-6) {
                return run(format!("{deck}: input transition {index}, {name} edge: ngspice abandoned the run at {:.4e} s of {:.4e} s: {}", line.reached, line.stop, crate::ngspice::complaint(log)));
            }
            if !line.settled {
                return run(format!("{deck}: input transition {index}, {name} edge: the supplies did not settle by {:.4e} s, after {} doublings", line.stop, line.tries));
            }
            let wave = Waveform::read(&folder.join(format!("{prefix}{}{index}", if rising { "rise" } else { "fall" })))?;
            input_energy(&wave, rising, windows).map_err(|error| Error::Run(format!("{deck}: {error}")))
        };
        found.push((energy(true)?, energy(false)?));
    }
    Ok(found)
}

/// The leakage of one full input state, in watts.
pub fn state_power(leakage: &[(SideState, f64)], state: &SideState) -> Result<f64> {
    match leakage.iter().find(|(found, _)| found == state) {
        Some((_, power)) => Ok(*power),
        None => run(format!("no leakage measured for {}", crate::function::when(state))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: Thresholds = Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 };

    #[test]
    fn internal_energy_by_hand() {
        // 10 fJ from the supplies less 6 fJ into the load, and leakage of 1 nW for 1 ns and 3 nW for 3 ns, 10e-18 J
        let energy = Energy { supply: 10e-15, charged: 6e-15, start: 0.0, crossing: 1e-9, end: 4e-9 };
        assert!((energy.internal(1e-9, 3e-9) - (4e-15 - 10e-18)).abs() < 1e-24);
        // the states swapped take 3 ns at 1 nW and 1 ns at 3 nW, 6e-18 J in all
        assert!((energy.internal(3e-9, 1e-9) - (4e-15 - 6e-18)).abs() < 1e-24);
    }

    // one supply at 2 uA and another at 1 uA out of the cell for the first nanosecond of a 2 ns run, and an input
    // edge from 0.1 to 0.3 ns
    fn pulse_wave(rising: bool, output: f64) -> Waveform {
        let mut text = String::from(" time v(sleep) v(x) i(vvpwr) i(vvpb)\n");
        for step in 0..=200 {
            let time = step as f64 * 10e-12;
            let share = ((time - 0.1e-9) / 0.2e-9).clamp(0.0, 1.0);
            let input = 1.8 * if rising { share } else { 1.0 - share };
            let held = if (1e-9..1.2e-9).contains(&time) { output } else { 0.0 };
            let (first, second) = if time <= 1e-9 { (-2e-6, -1e-6) } else { (0.0, 0.0) };
            text += &format!("{time:e} {input:e} {held:e} {first:e} {second:e}\n");
        }
        Waveform::parse(&text, "supply.txt").unwrap()
    }

    fn windows() -> InputWindows {
        InputWindows { vdd: 1.8, input: "v(sleep)".into(), output: "v(x)".into(), probes: vec!["i(vvpwr)".into(), "i(vvpb)".into()], thresholds: (LIBRARY, LIBRARY) }
    }

    #[test]
    fn supply_energy_by_hand() {
        // 3 uA from 0.5 to 1 ns at 1.8 V, with the ramp of the step from 1 to 1.01 ns
        let energy = supply_energy(&pulse_wave(true, 0.0), &windows().probes, 1.8, 0.5e-9, 1.5e-9).unwrap();
        assert!((energy - 1.8 * 3e-6 * 0.505e-9).abs() < 1e-21, "{energy:e}");
        assert!(supply_energy(&pulse_wave(true, 0.0), &["i(vkapwr)".to_string()], 1.8, 0.0, 1e-9).is_err());
    }

    #[test]
    fn input_edges_by_hand() {
        // 3 uA for the first half of 1 ns less half the 10 ps step down, which falls in the second, each edge crossing
        // at 0.2 ns, where the window of standing power ends
        for rising in [true, false] {
            let energy = input_energy(&pulse_wave(rising, 0.0), rising, &windows()).unwrap();
            assert!((energy.supply - 1.8 * 3e-6 * 0.995e-9).abs() < 1e-21 && (energy.crossing - 0.2e-9).abs() < 1e-15 && energy.end == energy.crossing, "{energy:?}");
            assert_eq!(energy.charged, 0.0);
        }
        // an edge of the other sense has no crossing
        assert!(input_energy(&pulse_wave(false, 0.0), true, &windows()).is_err());
    }

    // a tail current of its own, constant from 1.5 ns to the end at 2 ns
    fn tailing_wave(tail: f64) -> Waveform {
        let mut text = String::from(" time v(sleep) v(x) i(vvpwr) i(vvpb)\n");
        for step in 0..=200 {
            let time = step as f64 * 10e-12;
            let input = 1.8 * ((time - 0.1e-9) / 0.2e-9).clamp(0.0, 1.0);
            let current = if time < 0.5e-9 { -3e-6 } else if time < 1.5e-9 { 0.0 } else { -tail };
            text += &format!("{time:e} {input:e} 0 {current:e} 0\n");
        }
        Waveform::parse(&text, "tail.txt").unwrap()
    }

    #[test]
    fn a_supply_current_still_flowing_fails() {
        // 3 uA to 0.5 ns and half the 10 ps step down is 2.727 fJ in the first half; a tail of t from 1.5 ns draws
        // 1.8 V t 0.5 ns in the fourth quarter and 1.8 V t 5 ps in the third, so the quarters part by 1.8 V t 0.495 ns
        // against an edge of 2.727 fJ less 1.8 V t 0.505 ns, a hundredth of it at t = 30.3 nA
        assert!(input_energy(&tailing_wave(30.2e-9), true, &windows()).is_ok());
        let error = input_energy(&tailing_wave(30.4e-9), true, &windows()).unwrap_err().to_string();
        assert!(error.contains("third quarter") && error.contains("rising"), "{error}");
        assert!(tail_settled(&tailing_wave(0.0), &["i(vkapwr)".to_string()], 1.8).is_err());
    }

    #[test]
    fn a_standing_current_is_no_tail() {
        // 20 nA through the whole run draws the same over both quarters, and only a tail that changes fails
        let mut text = String::from(" time v(sleep) v(x) i(vvpwr) i(vvpb)\n");
        for step in 0..=200 {
            let time = step as f64 * 10e-12;
            let input = 1.8 * ((time - 0.1e-9) / 0.2e-9).clamp(0.0, 1.0);
            let current = if time < 0.5e-9 { -3e-6 } else { 0.0 } - 20e-9;
            text += &format!("{time:e} {input:e} 0 {current:e} 0\n");
        }
        let wave = Waveform::parse(&text, "standing.txt").unwrap();
        let energy = input_energy(&wave, true, &windows()).unwrap();

        // the standing 20 nA cancels between the halves, leaving 3 uA to 0.5 ns and half the step down
        assert!((energy.supply - 1.8 * 3e-6 * 0.505e-9).abs() < 1e-21, "{energy:?}");
    }

    #[test]
    fn an_edge_past_half_the_run_fails() {
        // the input crosses at 1.2 ns of 2 ns, so the second half would hold the edge
        let mut text = String::from(" time v(sleep) v(x) i(vvpwr) i(vvpb)\n");
        for step in 0..=200 {
            let time = step as f64 * 10e-12;
            let input = 1.8 * ((time - 1.1e-9) / 0.2e-9).clamp(0.0, 1.0);
            let current = if time < 0.5e-9 { -3e-6 } else { 0.0 };
            text += &format!("{time:e} {input:e} 0 {current:e} 0\n");
        }
        let error = input_energy(&Waveform::parse(&text, "late.txt").unwrap(), true, &windows()).unwrap_err().to_string();
        assert!(error.contains("past half the run"), "{error}");
    }

    #[test]
    fn an_output_that_moves_fails() {
        // the limit is 0.18 V
        assert!(input_energy(&pulse_wave(true, 0.17), true, &windows()).is_ok());
        let error = input_energy(&pulse_wave(true, 0.19), true, &windows()).unwrap_err().to_string();
        assert!(error.contains("moves 0.19"), "{error}");
    }

    #[test]
    fn edge_lines_and_their_tries() {
        let log = "x\ntilk slew 0 edge 0 settled 1 stop 5.00002E-03 reached 5.00002E-03 tries 0\ntilk slew 0 edge 1 settled 0 stop 1.6E-01 reached 4E-15 tries 11\n";
        let found = edge_lines(log, "d").unwrap();
        assert_eq!(found, vec![
            EdgeLine { index: 0, rising: true, settled: true, stop: 5.00002e-3, reached: 5.00002e-3, tries: 0 },
            EdgeLine { index: 0, rising: false, settled: false, stop: 0.16, reached: 4e-15, tries: 11 },
        ]);
        for line in [
            "tilk slew 0 written tries 0",
            "tilk slew x edge 0 settled 1 stop 1e-3 reached 1e-3 tries 0",
            "tilk slew 0 edge 2 settled 1 stop 1e-3 reached 1e-3 tries 0",
            "tilk slew 0 edge 0 settled 2 stop 1e-3 reached 1e-3 tries 0",
            "tilk slew 0 edge 0 settled 1 stop nan reached 1e-3 tries 0",
            "tilk slew 0 edge 0 settled 1 stop 1e-3 reached 1e-3 tries -1",
            "tilk slew 0 edge 0 settled 1 stop 1e-3 tries 0",
        ] {
            assert!(edge_lines(line, "d").is_err(), "{line}");
        }
    }

    #[test]
    fn an_abandoned_unsettled_or_missing_edge_fails() {
        let folder = std::env::temp_dir().join("tilk-no-such-run");
        let read = |log: &str| read_input_energies(&folder, "s0_", log, "d", 1, &windows()).unwrap_err().to_string();
        // a run that ngspice left at 4 fs of 5 ms, one that did not settle, and a falling edge that never ran
        let abandoned = read("tilk slew 0 edge 0 settled 0 stop 5e-3 reached 4e-15 tries 11\ndoAnalyses: TRAN:  Timestep too small\n");
        assert!(abandoned.contains("abandoned the run at 4.0000e-15 s") && abandoned.contains("Timestep too small"), "{abandoned}");
        let unsettled = read("tilk slew 0 edge 0 settled 0 stop 5.12e0 reached 5.12e0 tries 11\n");
        assert!(unsettled.contains("rising edge: the supplies did not settle"), "{unsettled}");
        let missing = read("tilk slew 0 edge 0 settled 1 stop 5e-3 reached 5e-3 tries 0\n");
        assert!(missing.contains("s0_rise0"), "{missing}");
        let short = read("");
        assert!(short.contains("before the rising edge of input transition 0"), "{short}");
    }

    #[test]
    fn leakage_lines_in_order() {
        let log = "noise\ntilk state 1 power 2.5E-11\ntilk state 0 power 1.25e-11\n";
        assert_eq!(leakage_lines(log, "d", 2).unwrap(), vec![1.25e-11, 2.5e-11]);
    }

    #[test]
    fn missing_or_garbled_leakage_fails() {
        for log in [
            "tilk state 0 power 1e-11\n",
            "tilk state 0 power 1e-11\ntilk state 1 power x\n",
            "tilk state 0 power 1e-11\ntilk state 0 power 1e-11\ntilk state 1 power 1e-11\n",
            "tilk state 0 power 1e-11\ntilk state 2 power 1e-11\n",
            "tilk state 0 power 1e-11\ntilk state 1 power -1e-12\n",
            "tilk state 0 power 1e-11\ntilk state 1 power inf\n",
            "tilk state 0 power 1e-11\ntilk state 1 power -1\n",
            "tilk state 0 1e-11\ntilk state 1 power 1e-11\n",
        ] {
            assert!(leakage_lines(log, "d", 2).is_err(), "{log:?}");
        }
    }

    #[test]
    fn state_power_finds_its_state() {
        let state = |level: bool| SideState::from([("A".to_string(), level)]);
        let leakage = vec![(state(false), 1e-11), (state(true), 3e-11)];
        assert_eq!(state_power(&leakage, &state(true)).unwrap(), 3e-11);
        assert_eq!(state_power(&leakage, &state(false)).unwrap(), 1e-11);
        assert!(state_power(&leakage[..1], &state(true)).is_err());
    }
}
