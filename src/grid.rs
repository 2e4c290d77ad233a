// Grid points and refinement

use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// A grid coordinate as an exact key: index values in units of 1e-9 (ns or pF).
pub type Key = (i64, i64);

pub fn key(x1: f64, x2: f64) -> Key {
    ((x1 * 1e9).round() as i64, (x2 * 1e9).round() as i64)
}

/// Values of every table of one arc at each measured point.
pub type Values = BTreeMap<Key, Vec<f64>>;

/// Half the bound between points: 2.5 percent or 1 ps (0.001 ns), whichever is larger.
pub const REFINE_PCT: f64 = 2.5;
pub const REFINE_ABS: f64 = 0.001;

pub fn misses(measured: f64, interpolated: f64, pct: f64, absolute: f64) -> bool {
    (measured - interpolated).abs() > (pct / 100.0 * measured.abs()).max(absolute)
}

/// Grid of one arc with the intervals already judged.
#[derive(Clone, Debug)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// the starting axes, along which midpoints are judged
    pub kit_1: Vec<f64>,
    pub kit_2: Vec<f64>,
    judged_1: Vec<(Key, Key)>,
    judged_2: Vec<(Key, Key)>,
}

/// Midpoints to measure in one refinement pass.
#[derive(Clone, Debug, Default)]
pub struct Candidates {
    pub axis_1: Vec<f64>,
    pub axis_2: Vec<f64>,
}

impl Candidates {
    /// Each midpoint at the starting values of the other axis. A kept midpoint
    /// has its row filled in afterwards, so a rejected one costs only these points.
    pub fn points(&self, grid: &Grid) -> Vec<(f64, f64)> {
        let mut points = Vec::new();
        for m in &self.axis_1 {
            for y in &grid.kit_2 {
                points.push((*m, *y));
            }
        }
        for m in &self.axis_2 {
            for x in &grid.kit_1 {
                points.push((*x, *m));
            }
        }
        points
    }
}

fn interval_key(a: f64, b: f64) -> (Key, Key) {
    (key(a, 0.0), key(b, 0.0))
}

impl Grid {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>) -> Result<Grid> {
        Grid::with_kit(index_1.clone(), index_2.clone(), index_1, index_2)
    }

    /// A grid taken from an earlier run, whose kit axes must lie on it.
    pub fn with_kit(index_1: Vec<f64>, index_2: Vec<f64>, kit_1: Vec<f64>, kit_2: Vec<f64>) -> Result<Grid> {
        for axis in [&index_1, &index_2, &kit_1, &kit_2] {
            if axis.len() < 2 || axis.windows(2).any(|p| !(p[1] > p[0])) {
                bail!("grid axis {axis:?} must hold two or more increasing values");
            }
        }
        for (kit, axis) in [(&kit_1, &index_1), (&kit_2, &index_2)] {
            if let Some(lost) = kit.iter().find(|k| !axis.iter().any(|v| key(*v, 0.0) == key(**k, 0.0))) {
                bail!("kit grid value {lost} is not on the grid {axis:?}");
            }
        }
        Ok(Grid { index_1, index_2, kit_1, kit_2, judged_1: Vec::new(), judged_2: Vec::new() })
    }

    /// Points of the kit's grid in anti-diagonal waves, so that every point after
    /// the first has a measured neighbour.
    pub fn kit_waves(&self) -> Vec<Vec<(f64, f64)>> {
        let mut waves = vec![Vec::new(); self.kit_1.len() + self.kit_2.len() - 1];
        for (i, x) in self.kit_1.iter().enumerate() {
            for (j, y) in self.kit_2.iter().enumerate() {
                waves[i + j].push((*x, *y));
            }
        }
        waves
    }

    pub fn points(&self) -> Vec<(f64, f64)> {
        let mut points = Vec::new();
        for x in &self.index_1 {
            for y in &self.index_2 {
                points.push((*x, *y));
            }
        }
        points
    }

    /// Midpoints of every interval not judged yet.
    pub fn candidates(&self) -> Candidates {
        let mut candidates = Candidates::default();
        for pair in self.index_1.windows(2) {
            if !self.judged_1.contains(&interval_key(pair[0], pair[1])) {
                candidates.axis_1.push(0.5 * (pair[0] + pair[1]));
            }
        }
        for pair in self.index_2.windows(2) {
            if !self.judged_2.contains(&interval_key(pair[0], pair[1])) {
                candidates.axis_2.push(0.5 * (pair[0] + pair[1]));
            }
        }
        candidates
    }

    /// Keep each midpoint where straight-line interpolation along its axis misses a
    /// measured value of any table; mark the other intervals judged. Returns the kept values.
    pub fn judge(&mut self, candidates: &Candidates, values: &Values) -> Result<(Vec<f64>, Vec<f64>)> {
        let mut notes = Vec::new();
        self.judge_noted(candidates, values, &mut notes)
    }

    /// As `judge`, adding a line for each midpoint with its worst miss.
    pub fn judge_noted(&mut self, candidates: &Candidates, values: &Values, notes: &mut Vec<String>) -> Result<(Vec<f64>, Vec<f64>)> {
        let get = |x: f64, y: f64| -> Result<&Vec<f64>> {
            values.get(&key(x, y)).ok_or_else(|| anyhow::anyhow!("no value measured at ({x}, {y})"))
        };
        let mut kept_1 = Vec::new();
        for m in &candidates.axis_1 {
            let (a, b) = neighbours(&self.index_1, *m)?;
            let mut miss = false;
            let mut worst = (f64::MIN, 0.0, 0, 0.0, 0.0);
            for y in &self.kit_2 {
                let (va, vb, vm) = (get(a, *y)?, get(b, *y)?, get(*m, *y)?);
                for k in 0..vm.len() {
                    let chord = 0.5 * (va[k] + vb[k]);
                    miss |= misses(vm[k], chord, REFINE_PCT, REFINE_ABS);
                    let excess = (vm[k] - chord).abs() / (REFINE_PCT / 100.0 * vm[k].abs()).max(REFINE_ABS);
                    if excess > worst.0 {
                        worst = (excess, *y, k, vm[k], chord);
                    }
                }
            }
            notes.push(format!(
                "axis 1 midpoint {m:.5}: worst at y = {:.5} table {}: measured {:.5}, chord {:.5}, {:.2} of the limit, {}",
                worst.1, worst.2, worst.3, worst.4, worst.0, if miss { "kept" } else { "not kept" }
            ));
            if miss {
                kept_1.push(*m);
            } else {
                self.judged_1.push(interval_key(a, b));
            }
        }
        let mut kept_2 = Vec::new();
        for m in &candidates.axis_2 {
            let (a, b) = neighbours(&self.index_2, *m)?;
            let mut miss = false;
            let mut worst = (f64::MIN, 0.0, 0, 0.0, 0.0);
            for x in &self.kit_1 {
                let (va, vb, vm) = (get(*x, a)?, get(*x, b)?, get(*x, *m)?);
                for k in 0..vm.len() {
                    let chord = 0.5 * (va[k] + vb[k]);
                    miss |= misses(vm[k], chord, REFINE_PCT, REFINE_ABS);
                    let excess = (vm[k] - chord).abs() / (REFINE_PCT / 100.0 * vm[k].abs()).max(REFINE_ABS);
                    if excess > worst.0 {
                        worst = (excess, *x, k, vm[k], chord);
                    }
                }
            }
            notes.push(format!(
                "axis 2 midpoint {m:.5}: worst at x = {:.5} table {}: measured {:.5}, chord {:.5}, {:.2} of the limit, {}",
                worst.1, worst.2, worst.3, worst.4, worst.0, if miss { "kept" } else { "not kept" }
            ));
            if miss {
                kept_2.push(*m);
            } else {
                self.judged_2.push(interval_key(a, b));
            }
        }
        Ok((kept_1, kept_2))
    }

    /// Insert kept midpoints.
    pub fn insert(&mut self, kept_1: &[f64], kept_2: &[f64]) {
        self.index_1.extend_from_slice(kept_1);
        self.index_2.extend_from_slice(kept_2);
        self.index_1.sort_by(|a, b| a.partial_cmp(b).unwrap());
        self.index_2.sort_by(|a, b| a.partial_cmp(b).unwrap());
    }

    /// Grid points that hold no measured value yet.
    pub fn missing(&self, values: &Values) -> Vec<(f64, f64)> {
        self.points().into_iter().filter(|(x, y)| !values.contains_key(&key(*x, *y))).collect()
    }
}

/// Grid of a one-axis table (a pulse width against the pin's slew), with the
/// intervals already judged. Values are keyed at (slew, 0).
#[derive(Clone, Debug)]
pub struct Line {
    pub index: Vec<f64>,
    /// the starting axis
    pub kit: Vec<f64>,
    judged: Vec<(Key, Key)>,
}

impl Line {
    pub fn new(index: Vec<f64>) -> Result<Line> {
        Line::with_kit(index.clone(), index)
    }

    /// A grid taken from an earlier run, whose kit values must lie on it.
    pub fn with_kit(index: Vec<f64>, kit: Vec<f64>) -> Result<Line> {
        for axis in [&index, &kit] {
            if axis.len() < 2 || axis.windows(2).any(|p| !(p[1] > p[0])) {
                bail!("grid axis {axis:?} must hold two or more increasing values");
            }
        }
        if let Some(lost) = kit.iter().find(|k| !index.iter().any(|v| key(*v, 0.0) == key(**k, 0.0))) {
            bail!("kit grid value {lost} is not on the grid {index:?}");
        }
        Ok(Line { index, kit, judged: Vec::new() })
    }

    /// Midpoints of every interval not judged yet.
    pub fn candidates(&self) -> Vec<f64> {
        self.index.windows(2).filter(|pair| !self.judged.contains(&interval_key(pair[0], pair[1]))).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
    }

    /// Keep each midpoint where straight-line interpolation misses a measured value
    /// of any table, adding a line for each with its worst miss; mark the other
    /// intervals judged. Returns the kept values.
    pub fn judge_noted(&mut self, candidates: &[f64], values: &Values, notes: &mut Vec<String>) -> Result<Vec<f64>> {
        let get = |x: f64| -> Result<&Vec<f64>> { values.get(&key(x, 0.0)).ok_or_else(|| anyhow::anyhow!("no value measured at {x}")) };
        let mut kept = Vec::new();
        for m in candidates {
            let (a, b) = neighbours(&self.index, *m)?;
            let (va, vb, vm) = (get(a)?, get(b)?, get(*m)?);
            if va.len() != vm.len() || vb.len() != vm.len() {
                bail!("the midpoint {m} holds {} tables and its ends {} and {}", vm.len(), va.len(), vb.len());
            }
            let mut miss = false;
            let mut worst = (f64::MIN, 0, 0.0, 0.0);
            for k in 0..vm.len() {
                let chord = 0.5 * (va[k] + vb[k]);
                miss |= misses(vm[k], chord, REFINE_PCT, REFINE_ABS);
                let excess = (vm[k] - chord).abs() / (REFINE_PCT / 100.0 * vm[k].abs()).max(REFINE_ABS);
                if excess > worst.0 {
                    worst = (excess, k, vm[k], chord);
                }
            }
            notes.push(format!(
                "midpoint {m:.5}: worst table {}: measured {:.5}, chord {:.5}, {:.2} of the limit, {}",
                worst.1,
                worst.2,
                worst.3,
                worst.0,
                if miss { "kept" } else { "not kept" }
            ));
            if miss {
                kept.push(*m);
            } else {
                self.judged.push(interval_key(a, b));
            }
        }
        Ok(kept)
    }

    /// Insert kept midpoints.
    pub fn insert(&mut self, kept: &[f64]) {
        self.index.extend_from_slice(kept);
        self.index.sort_by(|a, b| a.partial_cmp(b).unwrap());
    }

    /// Grid values that hold no measured value yet.
    pub fn missing(&self, values: &Values) -> Vec<f64> {
        self.index.iter().copied().filter(|x| !values.contains_key(&key(*x, 0.0))).collect()
    }
}

/// Refine one-axis grids until no midpoint is kept, or after `passes`. Each pass
/// hands `measure` its pass number and the (grid, midpoint) pairs to measure, and
/// takes back every grid's values; `note` gets each grid's judgement. Returns the
/// number of passes that measured.
pub fn refine_lines(
    lines: &mut [Line],
    passes: usize,
    mut measure: impl FnMut(usize, &[(usize, f64)]) -> Result<Vec<Values>>,
    mut note: impl FnMut(usize, usize, Vec<String>),
) -> Result<usize> {
    for pass in 1..=passes {
        let candidates: Vec<Vec<f64>> = lines.iter().map(Line::candidates).collect();
        let points: Vec<(usize, f64)> = candidates.iter().enumerate().flat_map(|(l, list)| list.iter().map(move |x| (l, *x))).collect();
        if points.is_empty() {
            return Ok(pass - 1);
        }
        let values = measure(pass, &points)?;
        if values.len() != lines.len() {
            bail!("{} grids measured, {} expected", values.len(), lines.len());
        }
        for (l, line) in lines.iter_mut().enumerate() {
            let mut notes = Vec::new();
            let kept = line.judge_noted(&candidates[l], &values[l], &mut notes)?;
            note(l, pass, notes);
            line.insert(&kept);
        }
    }
    Ok(passes)
}

/// Value at (x, y) on the straight line through its nearest measured neighbours
/// on either side, along the axis whose neighbours lie closer together.
pub fn between(values: &Values, position: usize, x: f64, y: f64) -> Option<f64> {
    let target = key(x, y);
    let mut best: Option<(i64, f64)> = None;
    for axis in 0..2 {
        let along = |k: &Key| if axis == 0 { k.0 } else { k.1 };
        let across = |k: &Key| if axis == 0 { k.1 } else { k.0 };
        let here = along(&target);
        let line = values.iter().filter(|(k, _)| across(k) == across(&target));
        let below = line.clone().filter(|(k, _)| along(k) < here).max_by_key(|(k, _)| along(k));
        let above = line.filter(|(k, _)| along(k) > here).min_by_key(|(k, _)| along(k));
        if let (Some((kb, vb)), Some((ka, va))) = (below, above) {
            let span = along(ka) - along(kb);
            let fraction = (here - along(kb)) as f64 / span as f64;
            let value = vb[position] + fraction * (va[position] - vb[position]);
            if best.map_or(true, |(s, _)| span < s) {
                best = Some((span, value));
            }
        }
    }
    best.map(|(_, value)| value)
}

/// Value of the measured point nearest to (x, y), the first in key order on a tie.
pub fn nearest(values: &Values, position: usize, x: f64, y: f64) -> Option<f64> {
    let target = key(x, y);
    let distance = |k: &Key| ((k.0 - target.0) as f64).hypot((k.1 - target.1) as f64);
    values
        .iter()
        .filter(|(k, _)| **k != target)
        .min_by(|a, b| distance(a.0).partial_cmp(&distance(b.0)).unwrap())
        .map(|(_, v)| v[position])
}

fn neighbours(axis: &[f64], m: f64) -> Result<(f64, f64)> {
    for pair in axis.windows(2) {
        if pair[0] < m && m < pair[1] {
            return Ok((pair[0], pair[1]));
        }
    }
    bail!("{m} lies in no interval of {axis:?}")
}

/// Table rows for `index_1` x `index_2` from a value list position.
pub fn rows(grid: &Grid, values: &Values, position: usize) -> Result<Vec<Vec<f64>>> {
    let mut rows = Vec::new();
    for x in &grid.index_1 {
        let mut row = Vec::new();
        for y in &grid.index_2 {
            let point = values.get(&key(*x, *y)).ok_or_else(|| anyhow::anyhow!("no value at ({x}, {y})"))?;
            row.push(point[position]);
        }
        rows.push(row);
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measure(grid_points: &[(f64, f64)], values: &mut Values, f: impl Fn(f64, f64) -> f64) {
        for (x, y) in grid_points {
            values.insert(key(*x, *y), vec![f(*x, *y)]);
        }
    }

    #[test]
    fn miss_limit_is_the_larger_of_the_two() {
        // 2.5 percent of 100 ps is 2.5 ps
        assert!(!misses(0.100, 0.1025, 2.5, 0.001));
        assert!(misses(0.100, 0.10251, 2.5, 0.001));
        // 1 ps floor near zero
        assert!(!misses(0.010, 0.011, 2.5, 0.001));
        assert!(misses(0.010, 0.01101, 2.5, 0.001));
        assert!(misses(0.010, 0.00899, 2.5, 0.001));
    }

    #[test]
    fn curved_axis_gains_a_point_and_straight_axis_none() {
        let mut grid = Grid::new(vec![0.0, 1.0, 2.0], vec![0.0, 1.0]).unwrap();
        let f = |x: f64, y: f64| 0.1 + 0.2 * x * x + 0.05 * y;
        let mut values = Values::new();
        measure(&grid.points(), &mut values, f);
        let candidates = grid.candidates();
        measure(&candidates.points(&grid), &mut values, f);
        let (kept_1, kept_2) = grid.judge(&candidates, &values).unwrap();
        assert_eq!(kept_1, vec![0.5, 1.5]);
        assert!(kept_2.is_empty());
        grid.insert(&kept_1, &kept_2);
        assert!(grid.missing(&values).is_empty());
        assert_eq!(grid.index_1, vec![0.0, 0.5, 1.0, 1.5, 2.0]);

        // the straight axis is not offered again
        let next = grid.candidates();
        assert!(next.axis_2.is_empty());
        assert_eq!(next.axis_1.len(), 4);
    }

    #[test]
    fn kept_midpoints_leave_rows_to_fill() {
        // judged on the starting values of the other axis only
        let mut grid = Grid::new(vec![0.0, 2.0], vec![0.0, 1.0]).unwrap();
        let f = |x: f64, y: f64| 0.1 + 0.2 * x * x + 0.3 * y * y;
        let mut values = Values::new();
        measure(&grid.points(), &mut values, f);
        let candidates = grid.candidates();
        assert_eq!(candidates.points(&grid).len(), 4);
        measure(&candidates.points(&grid), &mut values, f);
        let (kept_1, kept_2) = grid.judge(&candidates, &values).unwrap();
        assert_eq!((kept_1.clone(), kept_2.clone()), (vec![1.0], vec![0.5]));
        grid.insert(&kept_1, &kept_2);
        assert_eq!(grid.missing(&values), vec![(1.0, 0.5)]);
    }

    #[test]
    fn line_estimates_take_the_closer_pair() {
        let mut values = Values::new();
        for (x, y, v) in [(0.0, 0.0, 10.0), (4.0, 0.0, 30.0), (1.0, 1.0, 50.0), (1.0, -1.0, 70.0)] {
            values.insert(key(x, y), vec![v, -v]);
        }
        // axis 2 pair spans 2, axis 1 pair spans 4
        assert_eq!(between(&values, 0, 1.0, 0.0), Some(60.0));
        assert_eq!(between(&values, 1, 1.0, 0.0), Some(-60.0));
        // off the middle along axis 1 only
        assert_eq!(between(&values, 0, 3.0, 0.0), Some(25.0));
        // no pair on either line
        assert_eq!(between(&values, 0, 5.0, 0.0), None);

        // the other way round: the axis 1 pair is the closer one
        let mut values = Values::new();
        for (x, y, v) in [(0.5, 0.0, 10.0), (1.5, 0.0, 30.0), (1.0, 2.0, 50.0), (1.0, -2.0, 70.0)] {
            values.insert(key(x, y), vec![v]);
        }
        assert_eq!(between(&values, 0, 1.0, 0.0), Some(20.0));
    }

    #[test]
    fn nearest_neighbour_in_both_orders() {
        let mut values = Values::new();
        values.insert(key(0.0, 0.0), vec![1.0]);
        values.insert(key(0.0, 2.0), vec![2.0]);
        assert_eq!(nearest(&values, 0, 0.0, 0.5), Some(1.0));
        assert_eq!(nearest(&values, 0, 0.0, 1.5), Some(2.0));
        assert_eq!(nearest(&Values::new(), 0, 0.0, 1.5), None);
    }

    #[test]
    fn earlier_grids_keep_the_kit_points() {
        let grid = Grid::with_kit(vec![0.0, 0.5, 1.0], vec![0.0, 1.0], vec![0.0, 1.0], vec![0.0, 1.0]).unwrap();
        assert_eq!(grid.kit_waves(), vec![vec![(0.0, 0.0)], vec![(0.0, 1.0), (1.0, 0.0)], vec![(1.0, 1.0)]]);
        assert!(Grid::with_kit(vec![0.0, 0.5], vec![0.0, 1.0], vec![0.0, 1.0], vec![0.0, 1.0]).is_err());
    }

    fn measure_line(slews: &[f64], values: &mut Values, f: impl Fn(f64) -> Vec<f64>) {
        for x in slews {
            values.insert(key(*x, 0.0), f(*x));
        }
    }

    #[test]
    fn a_line_gains_points_where_it_bends() {
        // a width that rises as the square root of the slew, and a straight one
        let mut line = Line::new(vec![0.0, 1.0, 4.0]).unwrap();
        let f = |x: f64| vec![0.1 * x.sqrt(), 0.05 + 0.01 * x];
        let mut values = Values::new();
        measure_line(&line.index, &mut values, f);
        let candidates = line.candidates();
        assert_eq!(candidates, vec![0.5, 2.5]);
        measure_line(&candidates, &mut values, f);
        let mut notes = Vec::new();
        let kept = line.judge_noted(&candidates, &values, &mut notes).unwrap();
        // 0.0707 against a chord of 0.05 misses; 0.1581 against 0.15 misses by 5.1 percent
        assert_eq!(kept, vec![0.5, 2.5]);
        assert_eq!(notes.len(), 2);
        assert!(notes[0].contains("worst table 0") && notes[0].ends_with("kept"), "{}", notes[0]);
        line.insert(&kept);
        assert_eq!(line.index, vec![0.0, 0.5, 1.0, 2.5, 4.0]);
        assert!(line.missing(&values).is_empty());
        assert_eq!(line.candidates().len(), 4);
    }

    #[test]
    fn a_line_midpoint_just_past_the_limit() {
        // 2.5 percent of a measured 100 ps is 2.5 ps: a chord 2.49 ps off is not kept, 2.51 ps either way is
        for (offset, kept) in [(0.00249, false), (0.00251, true), (-0.00251, true)] {
            let mut line = Line::new(vec![0.0, 2.0]).unwrap();
            let mut values = Values::new();
            values.insert(key(0.0, 0.0), vec![0.090 - offset]);
            values.insert(key(2.0, 0.0), vec![0.110 - offset]);
            values.insert(key(1.0, 0.0), vec![0.100]);
            let found = line.judge_noted(&[1.0], &values, &mut Vec::new()).unwrap();
            assert_eq!(!found.is_empty(), kept, "offset {offset}");
            // an interval judged straight is not offered again
            assert_eq!(line.candidates().is_empty(), !kept);
        }
        // 1 ps near zero
        let mut line = Line::new(vec![0.0, 2.0]).unwrap();
        let mut values = Values::new();
        values.insert(key(0.0, 0.0), vec![0.0]);
        values.insert(key(2.0, 0.0), vec![0.010]);
        values.insert(key(1.0, 0.0), vec![0.00601]);
        assert_eq!(line.judge_noted(&[1.0], &values, &mut Vec::new()).unwrap(), vec![1.0]);
    }

    #[test]
    fn a_line_with_a_missing_value_or_a_lost_kit_point_fails() {
        let mut line = Line::new(vec![0.0, 1.0]).unwrap();
        let mut values = Values::new();
        measure_line(&[0.0, 1.0], &mut values, |x| vec![x]);
        assert!(line.judge_noted(&[0.5], &values, &mut Vec::new()).is_err());
        values.insert(key(0.5, 0.0), vec![0.5, 0.1]);
        assert!(line.judge_noted(&[0.5], &values, &mut Vec::new()).is_err());
        assert!(Line::with_kit(vec![0.0, 0.5], vec![0.0, 1.0]).is_err());
        assert!(Line::new(vec![1.0]).is_err());
        assert!(Line::new(vec![1.0, 1.0]).is_err());
        values.remove(&key(0.5, 0.0));
        assert_eq!(Line::with_kit(vec![0.0, 0.5, 1.0], vec![0.0, 1.0]).unwrap().missing(&values), vec![0.5]);
    }

    /// Refine lines over `f` for at most `passes`, returning the passes and the grids.
    fn refined(starts: Vec<Vec<f64>>, passes: usize, f: impl Fn(usize, f64) -> f64) -> (usize, Vec<Vec<f64>>) {
        let mut lines: Vec<Line> = starts.into_iter().map(|s| Line::new(s).unwrap()).collect();
        let mut values: Vec<Values> = lines.iter().enumerate().map(|(l, line)| line.index.iter().map(|x| (key(*x, 0.0), vec![f(l, *x)])).collect()).collect();
        let count = refine_lines(
            &mut lines,
            passes,
            |_, points| {
                for (l, x) in points {
                    values[*l].insert(key(*x, 0.0), vec![f(*l, *x)]);
                }
                Ok(values.clone())
            },
            |_, _, _| {},
        )
        .unwrap();
        (count, lines.into_iter().map(|l| l.index).collect())
    }

    #[test]
    fn lines_refine_until_judged_and_stop_at_the_pass_limit() {
        // a bend at 0.1 that halving keeps finding, and a straight line judged at once
        let bend = |l: usize, x: f64| if l == 0 { 0.1 + 2.0 * (x - 0.1).abs() } else { 0.1 + x };
        let (count, grids) = refined(vec![vec![0.0, 1.0], vec![0.0, 1.0]], 3, bend);
        assert_eq!(count, 3);
        assert_eq!(grids[0].len(), 5, "{:?}", grids[0]);
        assert_eq!(grids[1], vec![0.0, 1.0]);
        let (count, grids) = refined(vec![vec![0.0, 1.0], vec![0.0, 1.0]], 4, bend);
        assert_eq!((count, grids[0].len()), (4, 6), "{:?}", grids[0]);

        // a curve that the midpoints settle stops before the limit, whatever the limit
        let curve = |_: usize, x: f64| 0.1 * (1.0 + x).sqrt();
        let (count, grids) = refined(vec![vec![0.0, 4.0]], 8, curve);
        assert!(count < 8, "{count} passes");
        let (again, same) = refined(vec![vec![0.0, 4.0]], count + 3, curve);
        assert_eq!((again, &same), (count, &grids));
        assert_eq!(refined(vec![vec![0.0, 4.0]], 0, curve), (0, vec![vec![0.0, 4.0]]));
    }

    #[test]
    fn a_measurement_that_fails_or_loses_a_grid_stops_refinement() {
        let mut lines = vec![Line::new(vec![0.0, 1.0]).unwrap()];
        let error = refine_lines(&mut lines, 2, |_, _| bail!("deck failed"), |_, _, _| {}).unwrap_err();
        assert!(error.to_string().contains("deck failed"));
        let error = refine_lines(&mut lines, 2, |_, _| Ok(Vec::new()), |_, _, _| {}).unwrap_err();
        assert!(error.to_string().contains("0 grids measured, 1 expected"), "{error}");
    }

    #[test]
    fn unmeasured_midpoint_fails() {
        let mut grid = Grid::new(vec![0.0, 1.0], vec![0.0, 1.0]).unwrap();
        let mut values = Values::new();
        measure(&grid.points(), &mut values, |x, y| x + y);
        let candidates = grid.candidates();
        assert!(grid.judge(&candidates, &values).is_err());
        assert!(Grid::new(vec![1.0, 1.0], vec![0.0, 1.0]).is_err());
    }
}
