use crate::error::{setup, Result};
use crate::liberty::{self, Group, Item};

// index_1 input_net_transition, index_2 total_output_net_capacitance
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

fn bracket(index: &[f64], at: f64) -> (usize, f64) {
    let last = index.len() - 1;
    if last == 0 {
        return (0, 0.0);
    }
    let mut low = 0;
    while low + 1 < last && at > index[low + 1] {
        low += 1;
    }
    (low, (at - index[low]) / (index[low + 1] - index[low]))
}

impl Table {
    // linear beyond the last interval, as OpenSTA does
    pub fn at(&self, slew: f64, load: f64) -> f64 {
        let (row, across) = bracket(&self.index_1, slew);
        let (column, along) = bracket(&self.index_2, load);
        let value = |i: usize, j: usize| self.values[i.min(self.index_1.len() - 1)][j.min(self.index_2.len() - 1)];
        let low = value(row, column) + along * (value(row, column + 1) - value(row, column));
        let high = value(row + 1, column) + along * (value(row + 1, column + 1) - value(row + 1, column));
        if self.index_1.len() == 1 {
            return low;
        }
        low + across * (high - low)
    }

    pub fn check(&self, what: &str) -> Result<()> {
        let increasing = |index: &[f64]| !index.is_empty() && index.windows(2).all(|pair| pair[1] > pair[0]);
        if !increasing(&self.index_1) || !increasing(&self.index_2) {
            return setup(format!("{what}: an index is empty or not increasing"));
        }
        if self.values.len() != self.index_1.len() || self.values.iter().any(|row| row.len() != self.index_2.len()) {
            return setup(format!("{what}: the values do not match the index"));
        }
        Ok(())
    }
}

// one list of numbers from a complex attribute of a table group
fn numbers(group: &Group, name: &str, file: &str) -> Result<Vec<Vec<f64>>> {
    let Some(Item::Complex { values, line, .. }) = group.item(name) else {
        return setup(format!("{file}:{}: {} has no {name}", group.line, group.kind));
    };
    let mut lists = Vec::new();
    for list in values {
        let mut row = Vec::new();
        for entry in list.split(',') {
            match liberty::number(entry) {
                Some(value) => row.push(value),
                None => return setup(format!("{file}:{line}: {} {name} holds \"{}\", which is not a number", group.kind, entry.trim())),
            }
        }
        lists.push(row);
    }
    Ok(lists)
}

// a two-dimensional table group of a written library, index_1 input_net_transition and index_2
// total_output_net_capacitance
pub fn read(group: &Group, file: &str) -> Result<Table> {
    let single = |name: &str| -> Result<Vec<f64>> {
        match numbers(group, name, file)?.as_slice() {
            [one] => Ok(one.clone()),
            _ => setup(format!("{file}:{}: {} {name} needs one list", group.line, group.kind)),
        }
    };
    let table = Table { index_1: single("index_1")?, index_2: single("index_2")?, values: numbers(group, "values", file)? };
    table.check(&format!("{file}:{}: {}", group.line, group.kind))?;
    Ok(table)
}

// held at the end values outside the index
pub fn interpolate(time: &[f64], values: &[f64], at: f64) -> f64 {
    if at <= time[0] {
        return values[0];
    }
    for index in 1..time.len() {
        if at <= time[index] {
            let span = time[index] - time[index - 1];
            if span <= 0.0 {
                return values[index];
            }
            let share = (at - time[index - 1]) / span;
            return values[index - 1] + share * (values[index] - values[index - 1]);
        }
    }
    *values.last().unwrap()
}

// a larger input transition than slew_limit is itself a violation, so rows past it are left out and one is
// interpolated at it
pub fn max_capacitance(transitions: &[&Table], limit: f64, slew_limit: f64) -> Result<f64> {
    let mut least = f64::INFINITY;
    for table in transitions {
        let mut rows: Vec<(f64, Vec<f64>)> = Vec::new();
        for (row, slew) in table.index_1.iter().enumerate() {
            if *slew <= slew_limit {
                rows.push((*slew, table.values[row].clone()));
            } else {
                if row > 0 && table.index_1[row - 1] < slew_limit {
                    let share = (slew_limit - table.index_1[row - 1]) / (slew - table.index_1[row - 1]);
                    let values = table.values[row - 1].iter().zip(&table.values[row]).map(|(low, high)| low + share * (high - low)).collect();
                    rows.push((slew_limit, values));
                }
                break;
            }
        }
        if rows.is_empty() {
            return setup(format!("no input transition of the table lies within {slew_limit}"));
        }
        for (slew, values) in rows {
            if values[0] > limit {
                return setup(format!("the output transition at input transition {slew} and the smallest load is {} against a limit of {limit}", values[0]));
            }
            let mut reach = *table.index_2.last().unwrap();
            for column in 1..values.len() {
                if values[column] > limit {
                    let share = (limit - values[column - 1]) / (values[column] - values[column - 1]);
                    reach = table.index_2[column - 1] + share * (table.index_2[column] - table.index_2[column - 1]);
                    break;
                }
            }
            least = least.min(reach);
        }
    }
    if least.is_finite() {
        Ok(least)
    } else {
        setup("no transition table to bound max_capacitance")
    }
}

// corners all differ, and the two axes bend differently
#[cfg(test)]
pub fn sample() -> Table {
    Table {
        index_1: vec![1.0, 2.0, 4.0],
        index_2: vec![10.0, 20.0, 40.0],
        values: vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![6.0, 13.0, 23.0]],
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table {
        sample()
    }

    #[test]
    fn grid_points_are_exact() {
        let table = table();
        for (i, slew) in table.index_1.iter().enumerate() {
            for (j, load) in table.index_2.iter().enumerate() {
                assert_eq!(table.at(*slew, *load), table.values[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes_first_interval() {
        // slew 1.5 and load 15: by hand (1+2+3+7)/4 = 3.25
        assert!((table().at(1.5, 15.0) - 3.25).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_the_last_interval() {
        // slew 3, load 30: rows at slew 2 and 4 give 9 and 18 at load 30, so 13.5
        assert!((table().at(3.0, 30.0) - 13.5).abs() < 1e-12);
        // slew 3, load 15: rows give 5 and 9.5, so 7.25
        assert!((table().at(3.0, 15.0) - 7.25).abs() < 1e-12);
    }

    #[test]
    fn beyond_the_grid_extrapolates_linearly() {
        // load 50 along the last row: 23 + (23 - 13) / 20 * 10 = 28
        assert!((table().at(4.0, 50.0) - 28.0).abs() < 1e-12);
    }

    #[test]
    fn max_capacitance_takes_the_worst_row() {
        let slow = Table { index_1: vec![1.0, 2.0], index_2: vec![10.0, 20.0, 40.0], values: vec![vec![1.0, 2.0, 3.0], vec![1.0, 4.0, 8.0]] };
        let fast = Table { index_1: vec![1.0, 2.0], index_2: vec![10.0, 20.0, 40.0], values: vec![vec![1.0, 1.5, 2.0], vec![1.0, 1.5, 2.0]] };
        // the second row of slow crosses 6 halfway between 20 and 40
        assert!((max_capacitance(&[&slow, &fast], 6.0, 2.0).unwrap() - 30.0).abs() < 1e-12);
        assert!((max_capacitance(&[&fast, &slow], 6.0, 2.0).unwrap() - 30.0).abs() < 1e-12);
        // within the limit everywhere: the last load
        assert_eq!(max_capacitance(&[&fast], 6.0, 2.0).unwrap(), 40.0);
        // just past the limit at the last point
        assert!(max_capacitance(&[&fast], 1.999, 2.0).unwrap() < 40.0);
    }

    #[test]
    fn max_capacitance_takes_the_least_row_of_one_table() {
        // limit 6: the row 1, 7, 9 crosses it at 10 + 10 * (6 - 1) / (7 - 1) = 18.333..,
        // the row 1, 3, 7 at 20 + 20 * (6 - 3) / (7 - 3) = 35
        let reach = 10.0 + 10.0 * 5.0 / 6.0;
        let first = Table { index_1: vec![1.0, 2.0], index_2: vec![10.0, 20.0, 40.0], values: vec![vec![1.0, 7.0, 9.0], vec![1.0, 3.0, 7.0]] };
        let second = Table { index_1: vec![1.0, 2.0], index_2: vec![10.0, 20.0, 40.0], values: vec![vec![1.0, 3.0, 7.0], vec![1.0, 7.0, 9.0]] };
        let found = max_capacitance(&[&first], 6.0, 2.0).unwrap();
        assert!((found - reach).abs() < 1e-12, "{found}");
        let found = max_capacitance(&[&second], 6.0, 2.0).unwrap();
        assert!((found - reach).abs() < 1e-12, "{found}");

        // with the binding row past slew_limit, the other row sets it
        let found = max_capacitance(&[&second], 6.0, 1.0).unwrap();
        assert!((found - 35.0).abs() < 1e-12, "{found}");
    }

    #[test]
    fn max_capacitance_ignores_input_transitions_past_their_limit() {
        let table = Table { index_1: vec![1.0, 2.0, 4.0], index_2: vec![10.0, 20.0, 40.0], values: vec![vec![1.0, 2.0, 3.0], vec![1.0, 4.0, 8.0], vec![1.0, 9.0, 20.0]] };
        // the row at 4 crosses 6 early, but only transitions up to 2 count
        assert!((max_capacitance(&[&table], 6.0, 2.0).unwrap() - 30.0).abs() < 1e-12);
        // at 3 the row is interpolated halfway: 1, 6.5, 14, which crosses 6 at 10 + 10 * 5 / 5.5
        let at_three = max_capacitance(&[&table], 6.0, 3.0).unwrap();
        assert!((at_three - (10.0 + 10.0 * 5.0 / 5.5)).abs() < 1e-12, "{at_three}");
        // an index that starts past the limit gives nothing to judge
        assert!(max_capacitance(&[&table], 6.0, 0.5).is_err());
    }

    #[test]
    fn garbled_tables_fail() {
        let mut bad = table();
        bad.index_2 = vec![10.0, 10.0, 40.0];
        assert!(bad.check("t").is_err());
        let mut short = table();
        short.values.pop();
        assert!(short.check("t").is_err());
    }

    #[test]
    fn interpolate_off_the_index_and_in_the_last_interval() {
        // an index and values whose steps all differ
        let index = [1.0, 2.0, 4.0, 7.0];
        let values = [10.0, 12.0, 18.0, 9.0];
        assert!((interpolate(&index, &values, 1.5) - 11.0).abs() < 1e-12);
        assert!((interpolate(&index, &values, 3.0) - 15.0).abs() < 1e-12);
        // last interval: 18 - 9 * 2 / 3 = 12
        assert!((interpolate(&index, &values, 6.0) - 12.0).abs() < 1e-12);
        assert_eq!(interpolate(&index, &values, 4.0), 18.0);
        // held at the ends outside the index
        assert_eq!((interpolate(&index, &values, 0.0), interpolate(&index, &values, 8.0)), (10.0, 9.0));
    }
    fn group(text: &str) -> Group {
        liberty::parse(&format!("library (l) {{\n{text}\n}}\n"), "t.lib").unwrap().groups("cell_rise").next().unwrap().clone()
    }

    #[test]
    fn read_takes_a_written_table() {
        let found = read(&group("cell_rise (\"del_1_7_7\") {\n index_1(\"1, 2, 4\");\n index_2(\"10, 20, 40\");\n values(\"1, 2, 5\", \"3, 7, 11\", \"6, 13, 23\");\n}"), "t.lib").unwrap();
        assert_eq!(found, table());
    }

    #[test]
    fn read_fails_a_missing_row_a_missing_index_and_a_garbled_entry() {
        let missing_row = "cell_rise (\"d\") {\n index_1(\"1, 2, 4\");\n index_2(\"10, 20, 40\");\n values(\"1, 2, 5\", \"3, 7, 11\");\n}";
        assert!(read(&group(missing_row), "t.lib").unwrap_err().to_string().contains("do not match the index"));
        let no_index = "cell_rise (\"d\") {\n index_1(\"1, 2, 4\");\n values(\"1, 2, 5\", \"3, 7, 11\", \"6, 13, 23\");\n}";
        assert!(read(&group(no_index), "t.lib").unwrap_err().to_string().contains("no index_2"));
        let garbled = "cell_rise (\"d\") {\n index_1(\"1, 2, 4\");\n index_2(\"10, 20, 40\");\n values(\"1, 2, 5\", \"3, x, 11\", \"6, 13, 23\");\n}";
        assert!(read(&group(garbled), "t.lib").unwrap_err().to_string().contains("\"x\""));
    }
}
