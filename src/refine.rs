use crate::table::Table;

/// Refinement bound: an interval is split where the predicted bilinear error passes this share or this floor.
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

/// Passes of refinement, and points added inside one kit interval at most.
pub const PASSES: usize = 2;
pub const MOST_ADDED: usize = 3;

/// Second divided difference at each interior point of a line of values.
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

/// Bilinear minus true value at the midpoint of each interval, by the curvature at its ends (h^2/8 f'').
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

/// Predicted errors of one table: along index_1 at each column's interval midpoints, along index_2 at each row's,
/// and at each cell centre as the sum of both axes' parts. Bilinear interpolation holds the cross term exactly.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    /// [interval of index_1][column]
    pub along_1: Vec<Vec<f64>>,
    /// [row][interval of index_2]
    pub along_2: Vec<Vec<f64>>,
    /// [interval of index_1][interval of index_2]: (part of index_1, part of index_2)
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

/// Intervals of index_1 and of index_2 whose predicted error passes the bound, in any of the tables.
pub fn flagged(tables: &[&Table], bound: Bound) -> (Vec<usize>, Vec<usize>) {
    let mut first = Vec::new();
    let mut second = Vec::new();
    for table in tables {
        let found = predict(table);
        let value = |i: usize, j: usize| table.values[i][j];
        for (i, columns) in found.along_1.iter().enumerate() {
            for (j, error) in columns.iter().enumerate() {
                if bound.exceeded(*error, (value(i, j) + value(i + 1, j)) / 2.0) {
                    first.push(i);
                }
            }
        }
        for (i, intervals) in found.along_2.iter().enumerate() {
            for (j, error) in intervals.iter().enumerate() {
                if bound.exceeded(*error, (value(i, j) + value(i, j + 1)) / 2.0) {
                    second.push(j);
                }
            }
        }
        for (i, intervals) in found.centre.iter().enumerate() {
            for (j, (part_1, part_2)) in intervals.iter().enumerate() {
                let middle = (value(i, j) + value(i + 1, j) + value(i, j + 1) + value(i + 1, j + 1)) / 4.0;
                if !bound.exceeded(part_1 + part_2, middle) {
                    continue;
                }
                // both axes, so that the new row and column meet at the centre and can confirm it
                first.push(i);
                second.push(j);
            }
        }
    }
    for list in [&mut first, &mut second] {
        list.sort();
        list.dedup();
    }
    (first, second)
}

/// Midpoints of the flagged intervals, except where their kit interval already holds MOST_ADDED added points.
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

#[cfg(test)]
mod tests {
    use super::*;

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
}
