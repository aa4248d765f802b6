use serde::{Deserialize, Serialize};

use crate::error::{Context, Result};
use crate::fail;
use crate::liberty::parser::Group;

/// An NLDM table: `values[i][j]` belongs to input transition `index_1[i]` and load `index_2[j]`.
/// A scalar table has both indices empty and a single value.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// A lookup may fall this fraction of an axis span outside it, to absorb rounding in the indices.
const RANGE_TOLERANCE: f64 = 1e-9;

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        // Scalar
        if index_1.is_empty() && index_2.is_empty() {
            if values.len() != 1 || values[0].len() != 1 {
                fail!("a table without indices needs exactly one value, not {} rows", values.len());
            }
            if !values[0][0].is_finite() {
                fail!("the scalar value is {}", values[0][0]);
            }
            return Ok(Table { index_1, index_2, values });
        }

        // Indices
        if index_1.is_empty() || index_2.is_empty() {
            fail!("a table needs both index_1 and index_2, or neither");
        }
        check_index("index_1", &index_1)?;
        check_index("index_2", &index_2)?;

        // Values
        if values.len() != index_1.len() {
            fail!("values has {} rows for {} index_1 points", values.len(), index_1.len());
        }
        for (i, row) in values.iter().enumerate() {
            if row.len() != index_2.len() {
                fail!("row {i} of values has {} entries for {} index_2 points", row.len(), index_2.len());
            }
            if let Some(j) = row.iter().position(|value| !value.is_finite()) {
                fail!("values holds {} at row {i}, column {j}", row[j]);
            }
        }

        Ok(Table { index_1, index_2, values })
    }

    pub fn scalar(value: f64) -> Table {
        Table { index_1: Vec::new(), index_2: Vec::new(), values: vec![vec![value]] }
    }

    pub fn is_scalar(&self) -> bool {
        self.index_1.is_empty() && self.index_2.is_empty() && self.values.len() == 1 && self.values[0].len() == 1
    }

    /// Bilinear interpolation at input transition `x1` and load `x2`; never extrapolates.
    pub fn lookup(&self, x1: f64, x2: f64) -> Result<f64> {
        if self.is_scalar() {
            return Ok(self.values[0][0]);
        }

        let (i, fraction_1) = locate("index_1 (input transition)", &self.index_1, x1)?;
        let (j, fraction_2) = locate("index_2 (load)", &self.index_2, x2)?;
        let row = &self.values[i];
        let next = &self.values[i + 1];

        Ok((1.0 - fraction_1) * (1.0 - fraction_2) * row[j]
            + (1.0 - fraction_1) * fraction_2 * row[j + 1]
            + fraction_1 * (1.0 - fraction_2) * next[j]
            + fraction_1 * fraction_2 * next[j + 1])
    }

    /// Reads a table group such as `cell_rise ("del_1_7_7") { index_1 (...); index_2 (...); values (...); }`.
    pub fn from_group(group: &Group) -> Result<Table> {
        let place = || format!("{} ({})", group.kind, group.args.join(", "));

        let index_1 = match group.complex("index_1") {
            Some(values) => numbers(values.iter().map(|value| value.text())).context(place)?,
            None => Vec::new(),
        };
        let index_2 = match group.complex("index_2") {
            Some(values) => numbers(values.iter().map(|value| value.text())).context(place)?,
            None => Vec::new(),
        };
        let Some(rows) = group.complex("values") else {
            fail!("{} has no values", place());
        };
        let values =
            rows.iter().map(|row| numbers(std::iter::once(row.text()))).collect::<Result<Vec<_>>>().context(place)?;

        Table::new(index_1, index_2, values).context(place)
    }
}

fn check_index(axis: &str, index: &[f64]) -> Result<()> {
    if let Some(i) = index.iter().position(|point| !point.is_finite()) {
        fail!("{axis} holds {} at position {i}", index[i]);
    }
    if index.len() < 2 {
        fail!("{axis} needs at least 2 points, not {}", index.len());
    }
    if let Some(i) = (1..index.len()).find(|&i| index[i] <= index[i - 1]) {
        fail!("{axis} is not strictly increasing: {} follows {} at position {i}", index[i], index[i - 1]);
    }
    Ok(())
}

/// The interval holding `x` and the fraction of the way across it.
fn locate(axis: &str, index: &[f64], x: f64) -> Result<(usize, f64)> {
    let first = index[0];
    let last = index[index.len() - 1];
    let tolerance = RANGE_TOLERANCE * (last - first);
    if !(x >= first - tolerance && x <= last + tolerance) {
        fail!("{axis} {x} lies outside the table range {first} to {last}");
    }

    let x = x.clamp(first, last);
    let i = index.partition_point(|&point| point <= x).saturating_sub(1).min(index.len() - 2);
    Ok((i, (x - index[i]) / (index[i + 1] - index[i])))
}

/// Numbers from Liberty lists such as `"0.01, 0.02"`, one or more to a string.
fn numbers<'a>(texts: impl Iterator<Item = &'a str>) -> Result<Vec<f64>> {
    let mut numbers = Vec::new();
    for text in texts {
        for word in text.split(',').map(str::trim).filter(|word| !word.is_empty()) {
            let number: f64 = word.parse().context(|| format!("'{word}' is not a number"))?;
            numbers.push(number);
        }
    }
    Ok(numbers)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Corners of each cell all differ, and no single bilinear surface fits the whole grid:
    /// the first cell alone gives 1 + 2 x1 + 0.5 x2 + 1.5 x1 x2, which predicts 3 at (0, 4), not 4.
    fn grid() -> Table {
        Table::new(
            vec![0.0, 1.0, 3.0],
            vec![0.0, 2.0, 4.0],
            vec![vec![1.0, 2.0, 4.0], vec![3.0, 7.0, 6.0], vec![5.0, 8.0, 13.0]],
        )
        .unwrap()
    }

    fn assert_near(found: f64, expected: f64) {
        assert!((found - expected).abs() < 1e-12, "found {found}, expected {expected}");
    }

    #[test]
    fn lookup_on_grid_points_gives_the_stored_values() {
        let table = grid();
        for (i, x1) in [0.0, 1.0, 3.0].into_iter().enumerate() {
            for (j, x2) in [0.0, 2.0, 4.0].into_iter().enumerate() {
                assert_near(table.lookup(x1, x2).unwrap(), table.values[i][j]);
            }
        }
        assert_near(table.lookup(1.0, 2.0).unwrap(), 7.0);
        assert_near(table.lookup(3.0, 4.0).unwrap(), 13.0);
    }

    #[test]
    fn lookup_inside_the_first_cell_off_both_axes() {
        // x1 = 0.25 and x2 = 0.5 lie a quarter of the way across the cell with corners 1, 2, 3, 7:
        // 0.75 * 0.75 * 1 + 0.75 * 0.25 * 2 + 0.25 * 0.75 * 3 + 0.25 * 0.25 * 7
        // = 0.5625 + 0.375 + 0.5625 + 0.4375 = 1.9375
        assert_near(grid().lookup(0.25, 0.5).unwrap(), 1.9375);
    }

    #[test]
    fn lookup_inside_the_last_interval_of_both_axes() {
        // x1 = 2.5 is 0.75 of the way from 1 to 3, x2 = 3 is 0.5 of the way from 2 to 4,
        // and the cell corners are 7, 6 (row x1 = 1) and 8, 13 (row x1 = 3):
        // 0.25 * 0.5 * 7 + 0.25 * 0.5 * 6 + 0.75 * 0.5 * 8 + 0.75 * 0.5 * 13
        // = 0.875 + 0.75 + 3.0 + 4.875 = 9.5
        assert_near(grid().lookup(2.5, 3.0).unwrap(), 9.5);
    }

    #[test]
    fn lookup_past_either_end_of_either_axis_fails() {
        let table = grid();
        let cases = [
            (-1e-6, 1.0, "index_1 (input transition) -0.000001"),
            (3.0 + 1e-6, 1.0, "index_1 (input transition) 3.000001"),
            (1.0, -1e-6, "index_2 (load) -0.000001"),
            (1.0, 4.0 + 1e-6, "index_2 (load) 4.000001"),
            (f64::NAN, 1.0, "index_1 (input transition) NaN"),
        ];
        for (x1, x2, start) in cases {
            let message = table.lookup(x1, x2).unwrap_err().0;
            assert!(message.starts_with(start), "{message}");
            assert!(message.contains("outside the table range"), "{message}");
        }
    }

    #[test]
    fn lookup_within_the_tolerance_passes() {
        // The spans are 3 and 4, so the tolerances are 3e-9 and 4e-9.
        let table = grid();
        assert_near(table.lookup(-2e-9, 0.0).unwrap(), 1.0);
        assert!((table.lookup(3.0 + 2e-9, 4.0 + 3e-9).unwrap() - 13.0).abs() < 1e-6);
        assert!((table.lookup(0.0, -3e-9).unwrap() - 1.0).abs() < 1e-6);
    }

    #[test]
    fn scalar_table_returns_its_value_anywhere() {
        let table = Table::scalar(0.25);
        assert!(table.is_scalar());
        assert!(!grid().is_scalar());
        assert_eq!(table.lookup(0.0, 100.0).unwrap(), 0.25);
        assert_eq!(Table::new(vec![], vec![], vec![vec![0.25]]).unwrap(), table);
    }

    #[test]
    fn garbled_tables_fail_to_build() {
        let square = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];
        let cases = [
            (vec![0.2, 0.1], vec![0.0, 1.0], square(), "index_1 is not strictly increasing"),
            (vec![0.1, 0.2], vec![1.0, 1.0], square(), "index_2 is not strictly increasing"),
            (vec![0.1, f64::NAN], vec![0.0, 1.0], square(), "index_1 holds NaN"),
            (vec![0.1, 0.2], vec![0.0, f64::INFINITY], square(), "index_2 holds inf"),
            (vec![0.1], vec![0.0, 1.0], vec![vec![1.0, 2.0]], "index_1 needs at least 2 points"),
            (vec![0.1, 0.2, 0.3], vec![0.0, 1.0], square(), "values has 2 rows for 3 index_1 points"),
            (vec![0.1, 0.2], vec![0.0, 1.0], vec![vec![1.0, 2.0], vec![3.0]], "row 1 of values has 1 entries"),
            (
                vec![0.1, 0.2],
                vec![0.0, 1.0],
                vec![vec![1.0, 2.0], vec![3.0, f64::NAN]],
                "values holds NaN at row 1, column 1",
            ),
            (vec![0.1, 0.2], vec![], square(), "a table needs both index_1 and index_2"),
            (vec![], vec![], vec![vec![f64::NAN]], "the scalar value is NaN"),
            (vec![], vec![], square(), "a table without indices needs exactly one value"),
        ];
        for (index_1, index_2, values, start) in cases {
            let message = Table::new(index_1, index_2, values).unwrap_err().0;
            assert!(message.starts_with(start), "{message}");
        }
    }

    #[test]
    fn table_group_is_read_from_liberty_text() {
        let library = crate::liberty::parser::parse(
            "library (demo) {\n\
             \x20   cell_rise (\"del_1_2_3\") {\n\
             \x20       index_1 (\"0.01, 0.5\");\n\
             \x20       index_2 (\"0.001, 0.01, 0.1\");\n\
             \x20       values (\"0.1, 0.2, 0.3\", \\\n\
             \x20               \"0.4, 0.5, -0.6\");\n\
             \x20   }\n\
             \x20   cell_fall (\"scalar\") { values (\"0.0000000000\"); }\n\
             \x20   rise_transition (\"del_1_2_3\") { index_1 (\"0.01, 0.5\"); index_2 (\"0.001, x\"); values (\"1\"); }\n\
             }\n",
        )
        .unwrap();

        let rise = Table::from_group(library.groups("cell_rise").next().unwrap()).unwrap();
        assert_eq!(rise.index_1, vec![0.01, 0.5]);
        assert_eq!(rise.index_2, vec![0.001, 0.01, 0.1]);
        assert_eq!(rise.values, vec![vec![0.1, 0.2, 0.3], vec![0.4, 0.5, -0.6]]);

        let fall = Table::from_group(library.groups("cell_fall").next().unwrap()).unwrap();
        assert_eq!(fall, Table::scalar(0.0));

        let garbled = library.groups("rise_transition").next().unwrap();
        let message = Table::from_group(garbled).unwrap_err().0;
        assert!(message.starts_with("rise_transition (del_1_2_3): 'x' is not a number"), "{message}");
    }
}
