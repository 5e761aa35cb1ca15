use std::collections::BTreeMap;

use crate::deck::START;
use crate::error::{run, Error, Result};
use crate::measure::{Energies, Points};
use crate::power::Energy;
use crate::plan::{Sweep, Work};
use crate::table::Table;

// share of the value or floor in library units, whichever is larger
#[derive(Debug, Clone, Copy)]
pub struct Bound {
    pub share: f64,
    pub floor: f64,
}

impl Bound {
    pub fn exceeded(&self, error: f64, value: f64) -> bool {
        error.abs() > (self.share * value.abs()).max(self.floor)
    }
}

pub fn bound(time_unit: f64) -> Bound {
    Bound { share: 0.015, floor: 0.6e-12 / time_unit }
}

// specification's bound of a table entry against ngspice, floor in seconds
pub const SPECIFICATION: Bound = Bound { share: 0.05, floor: 2e-12 };

// passes, and added points a kit interval
pub const PASSES: usize = 2;
pub const MOST_ADDED: usize = 3;

// second divided difference at interior points
fn curvature(index: &[f64], values: &[f64]) -> Vec<Option<f64>> {
    (0..index.len())
        .map(|k| {
            if k == 0 || k + 1 == index.len() {
                return None;
            }
            let right = (values[k + 1] - values[k]) / (index[k + 1] - index[k]);
            let left = (values[k] - values[k - 1]) / (index[k] - index[k - 1]);
            Some(2.0 * (right - left) / (index[k + 1] - index[k - 1]))
        })
        .collect()
}

// bilinear minus true value at interval midpoints, h^2/8 f''
pub fn midpoint_errors(index: &[f64], values: &[f64]) -> Vec<f64> {
    let bends = curvature(index, values);
    (0..index.len().saturating_sub(1))
        .map(|interval| {
            let ends: Vec<f64> = [bends[interval], bends[interval + 1]].into_iter().flatten().collect();
            if ends.is_empty() {
                return 0.0;
            }
            let bend = ends.iter().sum::<f64>() / ends.len() as f64;
            let width = index[interval + 1] - index[interval];
            width * width / 8.0 * bend
        })
        .collect()
}

// bilinear interpolation holds the cross term exactly, so a centre is the sum of both axes' parts
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    // [interval of index_1][column]
    pub along_1: Vec<Vec<f64>>,
    // [row][interval of index_2]
    pub along_2: Vec<Vec<f64>>,
    // [interval of index_1][interval of index_2]: (part of index_1, part of index_2)
    pub centre: Vec<Vec<(f64, f64)>>,
}

pub fn predict(table: &Table) -> Prediction {
    let rows = table.index_1.len();
    let columns = table.index_2.len();
    let column_errors: Vec<Vec<f64>> = (0..columns)
        .map(|column| midpoint_errors(&table.index_1, &table.values.iter().map(|row| row[column]).collect::<Vec<_>>()))
        .collect();
    let row_errors: Vec<Vec<f64>> = table.values.iter().map(|row| midpoint_errors(&table.index_2, row)).collect();
    let along_1 = (0..rows.saturating_sub(1)).map(|i| (0..columns).map(|j| column_errors[j][i]).collect()).collect();
    let centre = (0..rows.saturating_sub(1))
        .map(|i| {
            (0..columns.saturating_sub(1))
                .map(|j| ((column_errors[j][i] + column_errors[j + 1][i]) / 2.0, (row_errors[i][j] + row_errors[i + 1][j]) / 2.0))
                .collect()
        })
        .collect();
    Prediction { along_1, along_2: row_errors, centre }
}

// interval i of index_1 at column j, interval j of index_2 at row i, centre of cell (i, j)
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Flag {
    Along1(usize, usize),
    Along2(usize, usize),
    Centre(usize, usize),
}

impl Flag {
    pub fn point(&self, table: &Table) -> (f64, f64) {
        let middle = |index: &[f64], at: usize| (index[at] + index[at + 1]) / 2.0;
        match *self {
            Flag::Along1(i, j) => (middle(&table.index_1, i), table.index_2[j]),
            Flag::Along2(i, j) => (table.index_1[i], middle(&table.index_2, j)),
            Flag::Centre(i, j) => (middle(&table.index_1, i), middle(&table.index_2, j)),
        }
    }
}

pub fn flags(table: &Table, bound: Bound) -> Vec<Flag> {
    let mut found = Vec::new();
    let prediction = predict(table);
    let value = |i: usize, j: usize| table.values[i][j];
    for (i, columns) in prediction.along_1.iter().enumerate() {
        for (j, error) in columns.iter().enumerate() {
            if bound.exceeded(*error, (value(i, j) + value(i + 1, j)) / 2.0) {
                found.push(Flag::Along1(i, j));
            }
        }
    }
    for (i, intervals) in prediction.along_2.iter().enumerate() {
        for (j, error) in intervals.iter().enumerate() {
            if bound.exceeded(*error, (value(i, j) + value(i, j + 1)) / 2.0) {
                found.push(Flag::Along2(i, j));
            }
        }
    }
    for (i, intervals) in prediction.centre.iter().enumerate() {
        for (j, (part_1, part_2)) in intervals.iter().enumerate() {
            let middle = (value(i, j) + value(i + 1, j) + value(i, j + 1) + value(i + 1, j + 1)) / 4.0;
            if bound.exceeded(part_1 + part_2, middle) {
                found.push(Flag::Centre(i, j));
            }
        }
    }
    found
}

// flagged intervals of index_1 and index_2 in any of the tables
pub fn flagged(tables: &[&Table], bound: Bound) -> (Vec<usize>, Vec<usize>) {
    let mut first = Vec::new();
    let mut second = Vec::new();
    for table in tables {
        for flag in flags(table, bound) {
            match flag {
                Flag::Along1(i, _) => first.push(i),
                Flag::Along2(_, j) => second.push(j),
                // both axes, so that the new row and column meet at the centre and can confirm it
                Flag::Centre(i, j) => {
                    first.push(i);
                    second.push(j);
                }
            }
        }
    }
    for list in [&mut first, &mut second] {
        list.sort();
        list.dedup();
    }
    (first, second)
}

// midpoints, unless the kit interval is full
pub fn new_points(index: &[f64], kit: &[f64], intervals: &[usize]) -> Vec<f64> {
    let mut found = Vec::new();
    for &interval in intervals {
        let middle = (index[interval] + index[interval + 1]) / 2.0;
        let Some(kit_interval) = kit.windows(2).position(|pair| pair[0] < middle && middle < pair[1]) else { continue };
        let (low, high) = (kit[kit_interval], kit[kit_interval + 1]);
        let inside = |point: &f64| low < *point && *point < high;
        let added = index.iter().filter(|point| inside(point)).count() + found.iter().filter(|point| inside(point)).count();
        if added < MOST_ADDED {
            found.push(middle);
        }
    }
    found
}

// one output edge of one arc, its grid so far and the points of every side state
#[derive(Debug, Clone)]
pub struct Surface {
    pub cell: usize,
    pub arc: usize,
    pub output_rising: bool,
    pub template: String,
    pub kit_slews: Vec<f64>,
    pub kit_loads: Vec<f64>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    // (slew, load) bits to (delay, transition) in seconds, a map a side state
    pub points: Vec<BTreeMap<(u64, u64), (f64, f64)>>,
    // energy of each point, a map a side state as above
    pub energies: Vec<BTreeMap<(u64, u64), Energy>>,
}

pub struct Asked {
    pub surface: usize,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub delay: Table,
    pub transition: Table,
}

impl Surface {
    pub fn new(cell: usize, arc: usize, output_rising: bool, (slews, loads, template): (Vec<f64>, Vec<f64>, String), states: usize) -> Surface {
        Surface {
            cell,
            arc,
            output_rising,
            template,
            kit_slews: slews.clone(),
            kit_loads: loads.clone(),
            slews,
            loads,
            points: vec![BTreeMap::new(); states],
            energies: vec![BTreeMap::new(); states],
        }
    }

    // the slowest side state's delay, with its own transition
    pub fn slowest(&self, slew: f64, load: f64) -> Result<(f64, f64)> {
        let key = (slew.to_bits(), load.to_bits());
        let mut worst: Option<(f64, f64)> = None;
        for state in &self.points {
            let Some(found) = state.get(&key) else { return run(format!("no measured point at slew {slew}, load {load}")) };
            if worst.is_none_or(|seen| found.0 > seen.0) {
                worst = Some(*found);
            }
        }
        worst.ok_or_else(|| Error::Run("an arc without a side state".into()))
    }

    // library units
    pub fn tables(&self, time: f64) -> Result<(Table, Table)> {
        let mut delay = Table { index_1: self.slews.clone(), index_2: self.loads.clone(), values: Vec::new() };
        let mut transition = delay.clone();
        for slew in &self.slews {
            let (mut delays, mut transitions) = (Vec::new(), Vec::new());
            for load in &self.loads {
                let (found_delay, found_transition) = self.slowest(*slew, *load)?;
                delays.push(found_delay / time);
                transitions.push(found_transition / time);
            }
            delay.values.push(delays);
            transition.values.push(transitions);
        }
        Ok((delay, transition))
    }

    // the longest settling (of the output, or of the supplies where a neighbour's run shows it) and the shortest
    // transition around a new point, so that neither the stop nor the step is too short
    pub fn guess(&self, state: usize, slew: f64, load: f64, ramp: f64) -> (f64, f64) {
        let around = |index: &[f64], value: f64| -> Vec<f64> {
            let below = index.iter().copied().filter(|point| *point <= value).last();
            let above = index.iter().copied().find(|point| *point >= value);
            below.into_iter().chain(above).collect()
        };
        let (mut tail, mut transition) = (0.0f64, f64::INFINITY);
        for near_slew in around(&self.slews, slew) {
            for near_load in around(&self.loads, load) {
                let key = (near_slew.to_bits(), near_load.to_bits());
                if let Some((delay, found)) = self.points[state].get(&key) {
                    tail = tail.max(1.5 * (delay + 3.0 * found - ramp / 2.0));
                    transition = transition.min(*found);
                }

                // the tail on which the neighbour's supplies settled, its ramp being in proportion to its slew
                if let Some(energy) = self.energies[state].get(&key) {
                    tail = tail.max(energy.end - START - ramp * near_slew / slew);
                }
            }
        }
        if transition.is_finite() {
            (tail.max(START), transition)
        } else {
            (0.0, 0.0)
        }
    }

    // a point keeps its first value: a rectangle of places can cross a written index point
    pub fn merge(&mut self, state: usize, slews: &[f64], loads: &[f64], points: &Points, energies: &Energies) {
        for (slew, (row, energy_row)) in slews.iter().zip(points.iter().zip(energies)) {
            for (load, (value, energy)) in loads.iter().zip(row.iter().zip(energy_row)) {
                let key = (slew.to_bits(), load.to_bits());
                if !self.points[state].contains_key(&key) {
                    self.points[state].insert(key, *value);
                    self.energies[state].insert(key, *energy);
                }
            }
        }
    }

    // the largest internal energy over the side states, in joules; internal takes a side state, a point and its energy
    pub fn energy_table(&self, internal: impl Fn(usize, f64, f64, &Energy) -> Result<f64>) -> Result<Vec<Vec<f64>>> {
        let mut values = Vec::new();
        for slew in &self.slews {
            let mut row = Vec::new();
            for load in &self.loads {
                let key = (slew.to_bits(), load.to_bits());
                let mut largest: Option<f64> = None;
                for (state, energies) in self.energies.iter().enumerate() {
                    let Some(energy) = energies.get(&key) else { return run(format!("no measured energy at slew {slew}, load {load}")) };
                    let found = internal(state, *slew, *load, energy)?;
                    if largest.is_none_or(|seen| found > seen) {
                        largest = Some(found);
                    }
                }
                row.push(largest.ok_or_else(|| Error::Run("an arc without a side state".into()))?);
            }
            values.push(row);
        }
        Ok(values)
    }

    fn sweep(&self, state: usize, slews: &[f64], loads: &[f64], time: f64, ramp_per_slew: f64) -> Work {
        let mut guesses = Vec::new();
        for slew in slews {
            for load in loads {
                guesses.push(self.guess(state, *slew, *load, slew * time * ramp_per_slew));
            }
        }
        Work::Sweep(Sweep { cell: self.cell, arc: self.arc, state, output_rising: self.output_rising, slews: slews.to_vec(), loads: loads.to_vec(), guesses })
    }

    // a new row at every load, new ones too, and a new column at every old input transition
    pub fn ask(&self, index: usize, bound: Bound, time: f64, ramp_per_slew: f64) -> Result<Option<(Asked, Vec<Work>)>> {
        let (delay, transition) = self.tables(time)?;
        let (first, second) = flagged(&[&delay, &transition], bound);
        let new_slews = new_points(&self.slews, &self.kit_slews, &first);
        let new_loads = new_points(&self.loads, &self.kit_loads, &second);
        if new_slews.is_empty() && new_loads.is_empty() {
            return Ok(None);
        }
        let mut every_load = self.loads.clone();
        every_load.extend(&new_loads);
        every_load.sort_by(f64::total_cmp);
        let mut work = Vec::new();
        for state in 0..self.points.len() {
            if !new_slews.is_empty() {
                work.push(self.sweep(state, &new_slews, &every_load, time, ramp_per_slew));
            }
            if !new_loads.is_empty() {
                work.push(self.sweep(state, &self.slews, &new_loads, time, ramp_per_slew));
            }
        }
        Ok(Some((Asked { surface: index, slews: new_slews, loads: new_loads, delay, transition }, work)))
    }

    // a new index point stays only where the simulation confirms the predicted error
    pub fn keep(&mut self, asked: &Asked, bound: Bound, time: f64) -> Result<()> {
        let old_slews = self.slews.clone();
        let old_loads = self.loads.clone();
        let confirmed = |surface: &Surface, slew: f64, load: f64| -> Result<bool> {
            let (found_delay, found_transition) = surface.slowest(slew, load)?;
            let (found_delay, found_transition) = (found_delay / time, found_transition / time);
            Ok(bound.exceeded(asked.delay.at(slew, load) - found_delay, found_delay)
                || bound.exceeded(asked.transition.at(slew, load) - found_transition, found_transition))
        };
        let mut kept_slews = Vec::new();
        let mut kept_loads = Vec::new();
        for slew in &asked.slews {
            for load in &old_loads {
                if confirmed(self, *slew, *load)? {
                    kept_slews.push(*slew);
                }
            }
        }
        for load in &asked.loads {
            for slew in &old_slews {
                if confirmed(self, *slew, *load)? {
                    kept_loads.push(*load);
                }
            }
        }

        // a centre confirms both of its new index points
        for slew in &asked.slews {
            for load in &asked.loads {
                if confirmed(self, *slew, *load)? {
                    kept_slews.push(*slew);
                    kept_loads.push(*load);
                }
            }
        }
        for (index, kept) in [(&mut self.slews, kept_slews), (&mut self.loads, kept_loads)] {
            for point in kept {
                if !index.contains(&point) {
                    index.push(point);
                }
            }
        }
        self.slews.sort_by(f64::total_cmp);
        self.loads.sort_by(f64::total_cmp);
        Ok(())
    }

    // places still flagged, as (input transition, load)
    pub fn unresolved(&self, bound: Bound, time: f64) -> Result<Vec<(f64, f64)>> {
        let (delay, transition) = self.tables(time)?;
        let mut places: Vec<(f64, f64)> = Vec::new();
        for table in [&delay, &transition] {
            for flag in flags(table, bound) {
                let place = flag.point(table);
                if !places.iter().any(|seen| seen.0.to_bits() == place.0.to_bits() && seen.1.to_bits() == place.1.to_bits()) {
                    places.push(place);
                }
            }
        }
        Ok(places)
    }

    pub fn place_sweeps(&self, places: &[(f64, f64)], time: f64, ramp_per_slew: f64) -> Vec<Work> {
        let mut slews: Vec<f64> = places.iter().map(|place| place.0).collect();
        let mut loads: Vec<f64> = places.iter().map(|place| place.1).collect();
        for list in [&mut slews, &mut loads] {
            list.sort_by(f64::total_cmp);
            list.dedup();
        }
        (0..self.points.len()).map(|state| self.sweep(state, &slews, &loads, time, ramp_per_slew)).collect()
    }

    // worst place by its share of the specification's bound
    pub fn judge(&self, places: &[(f64, f64)], time: f64) -> Result<Option<Judged>> {
        let (delay, transition) = self.tables(time)?;
        let edge = if self.output_rising { "rise" } else { "fall" };
        let mut worst: Option<Judged> = None;
        for (slew, load) in places {
            let (found_delay, found_transition) = self.slowest(*slew, *load)?;
            for (table, found, kind) in [(&delay, found_delay, format!("cell_{edge}")), (&transition, found_transition, format!("{edge}_transition"))] {
                let error = table.at(*slew, *load) * time - found;
                let share = error.abs() / (SPECIFICATION.share * found.abs()).max(SPECIFICATION.floor);
                if worst.as_ref().is_none_or(|seen| share > seen.share) {
                    worst = Some(Judged { table: kind, slew: *slew, load: *load, error_pct: 100.0 * error / found, error_seconds: error, share });
                }
            }
        }
        Ok(worst)
    }
}

// index point in library units; a share past 1 is a miss
#[derive(Debug, Clone, PartialEq)]
pub struct Judged {
    pub table: String,
    pub slew: f64,
    pub load: f64,
    pub error_pct: f64,
    pub error_seconds: f64,
    pub share: f64,
}

impl Judged {
    pub fn missed(&self) -> bool {
        self.share > 1.0
    }
}

pub fn merge(surfaces: &mut [Surface], sweep: &Sweep, points: &Points, energies: &Energies) {
    let surface = surfaces.iter_mut().find(|surface| (surface.cell, surface.arc, surface.output_rising) == (sweep.cell, sweep.arc, sweep.output_rising));
    surface.expect("every sweep has its surface").merge(sweep.state, &sweep.slews, &sweep.loads, points, energies);
}

#[cfg(test)]
mod tests {
    use super::*;

    // an energy of nothing at every point
    fn blank(points: &Points) -> Energies {
        points.iter().map(|row| row.iter().map(|_| Energy { supply: 0.0, charged: 0.0, start: 0.0, crossing: 0.0, end: 0.0 }).collect()).collect()
    }

    fn table() -> Table {
        crate::table::sample()
    }

    #[test]
    fn curvature_of_a_parabola_is_exact() {
        let index = [0.0, 1.0, 3.0, 4.0];
        let values: Vec<f64> = index.iter().map(|x| 3.0 * x * x + x).collect();
        for bend in curvature(&index, &values).into_iter().flatten() {
            assert!((bend - 6.0).abs() < 1e-12, "{bend}");
        }
        // h^2/8 f'' with f'' = 6: widths 1, 2, 1
        let errors = midpoint_errors(&index, &values);
        assert_eq!(errors, vec![0.75, 3.0, 0.75]);
    }

    #[test]
    fn prediction_by_hand() {
        let found = predict(&table());
        // column 0 along index_1: slopes 2 and 1.5, f'' = 2 (1.5 - 2) / 3 = -1/3
        // first interval h = 1: -1/24; last interval h = 2: -1/6
        assert!((found.along_1[0][0] + 1.0 / 24.0).abs() < 1e-12, "{:?}", found.along_1);
        assert!((found.along_1[1][0] + 1.0 / 6.0).abs() < 1e-12);
        // column 2: slopes 6 and 6, no bend
        assert!(found.along_1[1][2].abs() < 1e-12);
        // row 2 along index_2: slopes 0.7 and 0.5, f'' = 2 (0.5 - 0.7) / 30 = -1/75
        // last interval h = 20: 400 / 8 * -1/75 = -2/3
        assert!((found.along_2[2][1] + 2.0 / 3.0).abs() < 1e-12, "{:?}", found.along_2);
        // centre of the last cell: index_1 part is the mean of columns 1 and 2 over the last interval
        // column 1: slopes 5 and 3, f'' = -4/3, h = 2: -2/3; column 2: 0; mean -1/3
        // index_2 part: rows 1 and 2 over the last interval; row 1: slopes 0.4 and 0.2, f'' = -1/75, so -2/3; mean -2/3
        let (part_1, part_2) = found.centre[1][1];
        assert!((part_1 + 1.0 / 3.0).abs() < 1e-12, "{part_1}");
        assert!((part_2 + 2.0 / 3.0).abs() < 1e-12, "{part_2}");
    }

    #[test]
    fn flags_just_past_the_bound() {
        // by hand, the worst prediction is the centre of cell (1, 0): parts -5/12 and -1/6 over a middle of 7.25,
        // 8.05 percent
        assert_eq!(flagged(&[&table()], Bound { share: 0.080, floor: 0.0 }), (vec![1], vec![0]));
        assert_eq!(flagged(&[&table()], Bound { share: 0.081, floor: 0.0 }), (vec![], vec![]));
        // next come row 1's last interval and the last cell's centre at 7.41 percent
        assert_eq!(flagged(&[&table()], Bound { share: 0.074, floor: 0.0 }), (vec![1], vec![0, 1]));
        // a floor above every error flags nothing
        assert_eq!(flagged(&[&table()], Bound { share: 0.0, floor: 1.01 }), (vec![], vec![]));
    }

    #[test]
    fn centre_flag_from_two_parts_under_the_bound() {
        // each axis alone is 0.8 of the bound at the centre of the only cell, and together they pass it
        let bent = Table { index_1: vec![0.0, 1.0, 2.0], index_2: vec![0.0, 1.0, 2.0], values: vec![vec![0.0; 3]; 3] };
        let mut values = bent.clone();
        for (i, row) in values.values.iter_mut().enumerate() {
            for (j, value) in row.iter_mut().enumerate() {
                *value = 100.0 + 0.8 * 8.0 * ((i * i + j * j) as f64) / 2.0;
            }
        }
        // f'' = 6.4 on each axis, h = 1: 0.8 a part at the centres, against a floor of 1
        let found = predict(&values);
        assert!((found.centre[0][0].0 - 0.8).abs() < 1e-12 && (found.centre[0][0].1 - 0.8).abs() < 1e-12);
        let (first, second) = flagged(&[&values], Bound { share: 0.0, floor: 1.0 });
        assert_eq!((first, second), (vec![0, 1], vec![0, 1]));
    }

    #[test]
    fn flags_from_either_table_in_both_orders() {
        let flat = Table { index_1: table().index_1, index_2: table().index_2, values: vec![vec![1.0; 3]; 3] };
        let bound = Bound { share: 0.01, floor: 0.0 };
        assert_eq!(flagged(&[&flat, &table()], bound), flagged(&[&table(), &flat], bound));
        assert_eq!(flagged(&[&flat], bound), (vec![], vec![]));
    }

    #[test]
    fn at_most_three_points_in_one_kit_interval() {
        let kit = [0.0, 8.0, 16.0];
        assert_eq!(new_points(&kit, &kit, &[0, 1]), vec![4.0, 12.0]);
        let refined = [0.0, 2.0, 4.0, 8.0, 16.0];
        assert_eq!(new_points(&refined, &kit, &[0, 1, 2, 3]), vec![1.0, 12.0]);
        let full = [0.0, 2.0, 4.0, 6.0, 8.0];
        assert_eq!(new_points(&full, &kit, &[0, 3]), Vec::<f64>::new());
    }

    fn surface(states: Vec<BTreeMap<(u64, u64), (f64, f64)>>) -> Surface {
        Surface {
            cell: 0,
            arc: 0,
            output_rising: true,
            template: "del_1_7_7".into(),
            kit_slews: vec![1.0],
            kit_loads: vec![2.0],
            slews: vec![1.0],
            loads: vec![2.0],
            energies: vec![BTreeMap::new(); states.len()],
            points: states,
        }
    }

    #[test]
    fn slowest_side_state_keeps_its_own_transition() {
        let key = (1.0f64.to_bits(), 2.0f64.to_bits());
        let quick: BTreeMap<_, _> = [(key, (2e-9, 5e-9))].into();
        let slow: BTreeMap<_, _> = [(key, (3e-9, 1e-9))].into();
        for states in [vec![quick.clone(), slow.clone()], vec![slow.clone(), quick.clone()]] {
            let (delay, transition) = surface(states).tables(1e-9).unwrap();
            assert_eq!((delay.values[0][0], transition.values[0][0]), (3.0, 1.0));
        }
        let missing = surface(vec![slow, BTreeMap::new()]);
        assert!(missing.tables(1e-9).is_err());
    }

    /// A surface over slews [1, 2] and loads [10, 20] (library units) from (delay, transition) in seconds, row by row.
    fn square(values: [[(f64, f64); 2]; 2]) -> Surface {
        let mut surface = Surface::new(0, 0, false, (vec![1.0, 2.0], vec![10.0, 20.0], "del".into()), 1);
        let points: Points = values.iter().map(|row| row.to_vec()).collect();
        surface.merge(0, &[1.0, 2.0], &[10.0, 20.0], &points, &blank(&points));
        surface
    }

    #[test]
    fn guess_takes_the_longest_tail_and_the_shortest_transition() {
        // tails 1.5 (delay + 3 transition - ramp / 2) with a 0.2 ns ramp: 1.5 (1 + 0.6 - 0.1) = 2.25 ns at (1, 10),
        // 1.5 (2 + 1.5 - 0.1) = 5.1 ns at (2, 20); the shortest transition is 0.2 ns at (1, 10)
        let low = (1e-9, 0.2e-9);
        let high = (2e-9, 0.5e-9);
        let middle = (1.5e-9, 0.3e-9);
        for surface in [square([[low, middle], [middle, high]]), square([[high, middle], [middle, low]])] {
            let (tail, transition) = surface.guess(0, 1.5, 15.0, 0.2e-9);
            assert!((tail - 5.1e-9).abs() < 1e-18 && (transition - 0.2e-9).abs() < 1e-21, "{tail:e} {transition:e}");
        }

        // a tail under the least one takes START, and a point with nothing measured around it gets no guess
        let quick = (1e-12, 1e-12);
        let (tail, _) = square([[quick; 2]; 2]).guess(0, 1.5, 15.0, 0.2e-9);
        assert_eq!(tail, START);
        let empty = Surface::new(0, 0, false, (vec![1.0, 2.0], vec![10.0, 20.0], "del".into()), 1);
        assert_eq!(empty.guess(0, 1.5, 15.0, 0.2e-9), (0.0, 0.0));
    }

    #[test]
    fn guess_covers_a_neighbour_whose_supplies_settled_late() {
        // the new point at slew 1.5 has a 0.2 ns ramp, so the neighbour at slew 2 had 0.2667 ns; its run ended 8 ns
        // after that ramp, past the 5.1 ns from the output, and a run ending 1 ns after its ramp changes nothing
        let low = (1e-9, 0.2e-9);
        let high = (2e-9, 0.5e-9);
        let middle = (1.5e-9, 0.3e-9);
        for (late, early) in [((1, 1), (0, 0)), ((0, 0), (1, 1))] {
            let mut surface = square([[low, middle], [middle, high]]);
            let end = |row: usize, tail: f64| START + 0.2e-9 * [1.0, 2.0][row] / 1.5 + tail;
            let energy = |end: f64| Energy { supply: 0.0, charged: 0.0, start: 0.0, crossing: 0.0, end };
            let key = |(row, column): (usize, usize)| ([1.0f64, 2.0][row].to_bits(), [10.0f64, 20.0][column].to_bits());
            surface.energies[0].insert(key(late), energy(end(late.0, 8e-9)));
            surface.energies[0].insert(key(early), energy(end(early.0, 1e-9)));
            let (tail, _) = surface.guess(0, 1.5, 15.0, 0.2e-9);
            assert!((tail - 8e-9).abs() < 1e-18, "{tail:e}");
        }
    }

    #[test]
    fn places_of_each_flag() {
        let table = crate::table::sample();
        assert_eq!(Flag::Along1(1, 2).point(&table), (3.0, 40.0));
        assert_eq!(Flag::Along2(0, 1).point(&table), (1.0, 30.0));
        assert_eq!(Flag::Centre(1, 0).point(&table), (3.0, 15.0));
    }

    #[test]
    fn unresolved_places_of_a_surface() {
        // the sample table as delays in ns, with a flat transition: only the centre of cell (1, 0) passes 8.0 percent
        let table = crate::table::sample();
        let mut surface = Surface::new(0, 0, true, (table.index_1.clone(), table.index_2.clone(), "del".into()), 1);
        let points: Points = table.values.iter().map(|row| row.iter().map(|value| (value * 1e-9, 1e-9)).collect()).collect();
        surface.merge(0, &table.index_1, &table.index_2, &points, &blank(&points));
        assert_eq!(surface.unresolved(Bound { share: 0.080, floor: 0.0 }, 1e-9).unwrap(), vec![(3.0, 15.0)]);
        assert!(surface.unresolved(Bound { share: 0.081, floor: 0.0 }, 1e-9).unwrap().is_empty());
        let sweeps = surface.place_sweeps(&[(3.0, 15.0), (1.5, 30.0)], 1e-9, 1.0);
        let Work::Sweep(sweep) = &sweeps[0] else { panic!("a place is swept") };
        assert_eq!((sweep.slews.clone(), sweep.loads.clone()), (vec![1.5, 3.0], vec![15.0, 30.0]));
    }

    /// The square with delays 1, 2, 3, 4 ns and flat 1 ns transitions, and its places measured as given.
    fn judged(places: &[((f64, f64), (f64, f64))]) -> Option<Judged> {
        let mut surface = square([[(1e-9, 1e-9), (2e-9, 1e-9)], [(3e-9, 1e-9), (4e-9, 1e-9)]]);
        for ((slew, load), value) in places {
            surface.merge(0, &[*slew], &[*load], &vec![vec![*value]], &blank(&vec![vec![*value]]));
        }
        let at: Vec<(f64, f64)> = places.iter().map(|(place, _)| *place).collect();
        surface.judge(&at, 1e-9).unwrap()
    }

    #[test]
    fn a_place_just_past_five_percent_misses() {
        // the table gives 2.5 ns at (1.5, 15)
        let past = judged(&[((1.5, 15.0), (2.5e-9 / 1.0501, 1e-9))]).unwrap();
        assert!(past.missed() && past.table == "cell_fall" && (past.error_pct - 5.01).abs() < 1e-9, "{past:?}");
        let inside = judged(&[((1.5, 15.0), (2.5e-9 / 1.0499, 1e-9))]).unwrap();
        assert!(!inside.missed(), "{inside:?}");
        // a transition 5.01 percent off on its own
        let slow = judged(&[((1.5, 15.0), (2.5e-9, 1e-9 / 1.0501))]).unwrap();
        assert!(slow.missed() && slow.table == "fall_transition", "{slow:?}");
    }

    #[test]
    fn the_two_picosecond_floor() {
        // a surface in ps: 10 ps everywhere; 2.01 ps off is past the floor, 1.99 ps is inside it
        let flat = (10e-12, 10e-12);
        for (measured, missed) in [(12.01e-12, true), (11.99e-12, false)] {
            let mut surface = square([[flat; 2]; 2]);
            surface.merge(0, &[1.5], &[15.0], &vec![vec![(measured, 10e-12)]], &blank(&vec![vec![(measured, 10e-12)]]));
            assert_eq!(surface.judge(&[(1.5, 15.0)], 1e-9).unwrap().unwrap().missed(), missed, "{measured:e}");
        }
    }

    #[test]
    fn judge_keeps_the_worst_place_in_both_orders() {
        // 3 percent at (1.5, 15) and 6 percent at (1.5, 12): the table gives 2.5 and 2.2 ns
        let small = ((1.5, 15.0), (2.5e-9 / 1.03, 1e-9));
        let large = ((1.5, 12.0), (2.2e-9 / 1.06, 1e-9));
        for places in [[small, large], [large, small]] {
            let worst = judged(&places).unwrap();
            assert_eq!((worst.slew, worst.load), (1.5, 12.0));
            assert!(worst.missed());
        }
        assert_eq!(judged(&[]), None);
        // a place that was never simulated fails
        let surface = square([[(1e-9, 1e-9); 2]; 2]);
        assert!(surface.judge(&[(1.5, 15.0)], 1e-9).is_err());
    }

    #[test]
    fn a_place_rectangle_keeps_the_written_points() {
        // places (1.5, 10) and (1, 15) span a rectangle whose corner (1, 10) is a written point
        let mut surface = square([[(1e-9, 1e-9), (2e-9, 1e-9)], [(3e-9, 1e-9), (4e-9, 1e-9)]]);
        let points: Points = vec![vec![(9e-9, 9e-9), (9e-9, 9e-9)], vec![(9e-9, 9e-9), (9e-9, 9e-9)]];
        surface.merge(0, &[1.0, 1.5], &[10.0, 15.0], &points, &blank(&points));
        assert_eq!(surface.slowest(1.0, 10.0).unwrap(), (1e-9, 1e-9));
        assert_eq!(surface.slowest(1.5, 15.0).unwrap(), (9e-9, 9e-9));
    }

    #[test]
    fn energy_table_takes_the_largest_side_state() {
        let key = (1.0f64.to_bits(), 2.0f64.to_bits());
        let energy = |supply: f64| Energy { supply, charged: 0.0, start: 0.0, crossing: 0.0, end: 0.0 };
        let small: BTreeMap<_, _> = [(key, energy(2e-15))].into();
        let large: BTreeMap<_, _> = [(key, energy(5e-15))].into();
        for energies in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let mut found = surface(vec![BTreeMap::new(); 2]);
            found.energies = energies;
            let values = found.energy_table(|_, _, _, energy| Ok(energy.supply)).unwrap();
            assert_eq!(values, vec![vec![5e-15]]);
        }
        let mut missing = surface(vec![BTreeMap::new(); 2]);
        missing.energies = vec![large, BTreeMap::new()];
        assert!(missing.energy_table(|_, _, _, energy| Ok(energy.supply)).is_err());
    }
}
