// Table lookup

use super::Table;
use anyhow::{bail, Result};

/// Interval of `axis` that holds `x`, clamped to the end intervals so that
/// points outside the axis extrapolate linearly, as OpenSTA does.
fn interval(axis: &[f64], x: f64) -> Result<(usize, f64)> {
    if axis.len() < 2 {
        bail!("axis of {} point(s) cannot be interpolated", axis.len());
    }
    if axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
        bail!("axis {:?} is not strictly increasing", axis);
    }
    if !x.is_finite() {
        bail!("lookup at a non-finite point {x}");
    }
    let mut index = 0;
    while index + 2 < axis.len() && x > axis[index + 1] {
        index += 1;
    }
    let fraction = (x - axis[index]) / (axis[index + 1] - axis[index]);
    Ok((index, fraction))
}

/// Bilinear lookup of a two-axis table at (x1, x2), or linear along index_1
/// for a one-axis table.
pub fn lookup(table: &Table, x1: f64, x2: f64) -> Result<f64> {
    if table.values.len() != table.index_1.len() {
        bail!("{}: {} rows for {} index_1 values", table.kind, table.values.len(), table.index_1.len());
    }
    let (i, u) = interval(&table.index_1, x1)?;

    // one axis
    if table.index_2.is_empty() {
        let a = table.values[i][0];
        let b = table.values[i + 1][0];
        return Ok(a + u * (b - a));
    }

    for row in &table.values {
        if row.len() != table.index_2.len() {
            bail!("{}: row of {} values for {} index_2 values", table.kind, row.len(), table.index_2.len());
        }
    }
    let (j, v) = interval(&table.index_2, x2)?;
    let v00 = table.values[i][j];
    let v01 = table.values[i][j + 1];
    let v10 = table.values[i + 1][j];
    let v11 = table.values[i + 1][j + 1];
    Ok(v00 * (1.0 - u) * (1.0 - v) + v01 * (1.0 - u) * v + v10 * u * (1.0 - v) + v11 * u * v)
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners all differ, and the surface is not bilinear
    fn table() -> Table {
        Table {
            kind: "cell_rise".into(),
            template: "t".into(),
            index_1: vec![0.0, 1.0, 3.0],
            index_2: vec![10.0, 20.0, 40.0],
            values: vec![vec![1.0, 2.0, 5.0], vec![3.0, 7.0, 11.0], vec![4.0, 13.0, 29.0]],
        }
    }

    fn close(a: f64, b: f64) {
        assert!((a - b).abs() < 1e-12, "{a} != {b}");
    }

    #[test]
    fn grid_points_are_exact() {
        let t = table();
        for (i, x1) in t.index_1.iter().enumerate() {
            for (j, x2) in t.index_2.iter().enumerate() {
                close(lookup(&t, *x1, *x2).unwrap(), t.values[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_both_axes_first_interval() {
        // u = 0.25, v = 0.5 between (0,10) (0,20) (1,10) (1,20)
        let expected = 1.0 * 0.75 * 0.5 + 2.0 * 0.75 * 0.5 + 3.0 * 0.25 * 0.5 + 7.0 * 0.25 * 0.5;
        close(lookup(&table(), 0.25, 15.0).unwrap(), expected);
    }

    #[test]
    fn off_grid_last_interval_both_axes() {
        // u = 1/3 on [1,3], v = 1/3 on [20,40]
        let (u, v) = (1.0 / 3.0, 1.0 / 3.0);
        let expected = 7.0 * (1.0 - u) * (1.0 - v) + 11.0 * (1.0 - u) * v + 13.0 * u * (1.0 - v) + 29.0 * u * v;
        close(lookup(&table(), 1.0 + 2.0 / 3.0, 20.0 + 20.0 / 3.0).unwrap(), expected);
    }

    #[test]
    fn axes_are_not_swapped() {
        // a swapped lookup would read 5.0 here
        close(lookup(&table(), 0.0, 40.0).unwrap(), 5.0);
        close(lookup(&table(), 3.0, 10.0).unwrap(), 4.0);
    }

    #[test]
    fn outside_extrapolates_linearly() {
        // beyond index_1 end along the last interval: 4 + (4-3)/2 * 1 at x2 = 10
        close(lookup(&table(), 4.0, 10.0).unwrap(), 4.5);
        // below index_2 start at x1 = 0: 1 - (2-1)
        close(lookup(&table(), 0.0, 0.0).unwrap(), 0.0);
    }

    #[test]
    fn one_axis_table() {
        let t = Table { kind: "rise_constraint".into(), template: "t".into(), index_1: vec![1.0, 2.0], index_2: vec![], values: vec![vec![10.0], vec![30.0]] };
        close(lookup(&t, 1.5, 0.0).unwrap(), 20.0);
    }

    #[test]
    fn garbled_tables_fail() {
        let mut t = table();
        t.values.pop();
        assert!(lookup(&t, 0.5, 15.0).is_err());
        let mut t = table();
        t.values[1].pop();
        assert!(lookup(&t, 0.5, 15.0).is_err());
        let mut t = table();
        t.index_1 = vec![0.0, 3.0, 1.0];
        assert!(lookup(&t, 0.5, 15.0).is_err());
        assert!(lookup(&table(), f64::NAN, 15.0).is_err());
    }
}
