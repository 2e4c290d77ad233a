// Table shape: delay and slew tables that fall

use crate::liberty::{self, Table};
use crate::results::{arc_id, CellResult};
use anyhow::{bail, Context, Result};

/// The axis along which a table fell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Along {
    /// index_2, the output load
    Load,
    /// index_1, the input slew
    Slew,
}

/// One step of a table whose printed value falls as the axis grows.
#[derive(Clone, Debug, PartialEq)]
pub struct Fall {
    pub table: String,
    pub along: Along,
    /// printed value before less printed value after (ns), above zero
    pub drop: f64,
    /// the other axis' value, and the two values of the axis that grew
    pub at: f64,
    pub from: f64,
    pub to: f64,
}

/// A value as the writer prints it.
fn printed(value: f64) -> Result<f64> {
    Ok(liberty::write::number(value)?.parse()?)
}

/// Every step of a two-axis table whose printed value falls as the slew or the
/// load grows.
pub fn falls(table: &Table) -> Result<Vec<Fall>> {
    let (n1, n2) = (table.index_1.len(), table.index_2.len());
    if n1 == 0 || n2 == 0 {
        bail!("{}: a delay or slew table needs two axes", table.kind);
    }
    if table.values.len() != n1 || table.values.iter().any(|row| row.len() != n2) {
        bail!("{}: values are not {n1} rows of {n2}", table.kind);
    }
    let mut values = Vec::with_capacity(n1);
    for row in &table.values {
        values.push(row.iter().map(|v| printed(*v)).collect::<Result<Vec<f64>>>().with_context(|| table.kind.clone())?);
    }
    let mut found = Vec::new();
    for i in 0..n1 {
        for j in 0..n2 {
            if j + 1 < n2 && values[i][j + 1] < values[i][j] {
                found.push(Fall {
                    table: table.kind.clone(),
                    along: Along::Load,
                    drop: values[i][j] - values[i][j + 1],
                    at: table.index_1[i],
                    from: table.index_2[j],
                    to: table.index_2[j + 1],
                });
            }
            if i + 1 < n1 && values[i + 1][j] < values[i][j] {
                found.push(Fall {
                    table: table.kind.clone(),
                    along: Along::Slew,
                    drop: values[i][j] - values[i + 1][j],
                    at: table.index_2[j],
                    from: table.index_1[i],
                    to: table.index_1[i + 1],
                });
            }
        }
    }
    Ok(found)
}

/// The falls of every delay and slew table of a cell, by arc name.
pub fn cell_falls(result: &CellResult, header: &liberty::Header) -> Result<Vec<(String, Vec<Fall>)>> {
    let mut rows = Vec::new();
    let mut templates = Vec::new();
    for arc in result.arcs.iter().filter(|a| !a.delays.is_empty()) {
        let id = arc_id(&result.cell, arc);
        let mut list = Vec::new();
        for table in crate::liberty::build::arc_tables(arc, &mut templates, header).with_context(|| id.clone())? {
            list.extend(falls(&table).with_context(|| id.clone())?);
        }
        if !list.is_empty() {
            rows.push((id, list));
        }
    }
    Ok(rows)
}

/// The largest fall along the load of one arc's tables, if any.
pub fn largest_load_fall(list: &[Fall]) -> Option<&Fall> {
    let mut worst: Option<&Fall> = None;
    for fall in list.iter().filter(|f| f.along == Along::Load) {
        if worst.is_none_or(|w| fall.drop > w.drop) {
            worst = Some(fall);
        }
    }
    worst
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners all differ; grows along both axes
    fn table(values: Vec<Vec<f64>>) -> Table {
        Table {
            kind: "rise_transition".into(),
            template: "delay_template_3x3".into(),
            index_1: vec![0.0186, 0.516, 2.5074],
            index_2: vec![0.001, 0.0234, 0.3],
            values,
        }
    }

    fn growing() -> Vec<Vec<f64>> {
        vec![vec![0.0201, 0.0873, 1.0105], vec![0.0352, 0.0941, 1.0111], vec![0.0355, 0.1133, 1.0238]]
    }

    #[test]
    fn a_growing_table_has_no_fall() {
        assert!(falls(&table(growing())).unwrap().is_empty());
    }

    #[test]
    fn a_level_step_passes() {
        // the same printed value twice along each axis
        let mut values = growing();
        values[1][1] = 0.0873;
        values[1][0] = 0.0201;
        assert!(falls(&table(values)).unwrap().is_empty(), "a level step is no fall");
    }

    #[test]
    fn the_smallest_printed_fall_along_the_load_fails() {
        // nine significant digits: 0.0941 less one in the ninth digit
        let mut values = growing();
        values[1][2] = 0.0940999999;
        let found = falls(&table(values)).unwrap();
        let load: Vec<&Fall> = found.iter().filter(|f| f.along == Along::Load).collect();
        assert_eq!(load.len(), 1, "{found:?}");
        assert_eq!((load[0].at, load[0].from, load[0].to), (0.516, 0.0234, 0.3));
        assert!((load[0].drop - 1e-10).abs() < 1e-15, "{}", load[0].drop);

        // below the ninth digit nothing is printed, so nothing falls
        let mut values = growing();
        values[1][2] = 0.0941 - 1e-12;
        values[1][1] = 0.0941;
        assert!(falls(&table(values)).unwrap().iter().all(|f| f.along != Along::Load));
    }

    #[test]
    fn a_fall_along_the_slew_is_named_with_its_load() {
        // the preset step of dfrbp_2: 35.5 ps then 23.6 ps at 1 fF
        let mut values = growing();
        values[1][0] = 0.0355;
        values[2][0] = 0.0236;
        let found = falls(&table(values)).unwrap();
        assert_eq!(found.len(), 1, "{found:?}");
        assert_eq!((found[0].along, found[0].at, found[0].from, found[0].to), (Along::Slew, 0.001, 0.516, 2.5074));
        assert!((found[0].drop - 0.0119).abs() < 1e-12);
    }

    #[test]
    fn largest_load_fall_in_both_orders() {
        let fall = |drop: f64, along: Along| Fall { table: "cell_fall".into(), along, drop, at: 0.1, from: 0.001, to: 0.01 };
        let list = vec![fall(0.002, Along::Load), fall(0.004, Along::Load), fall(0.009, Along::Slew)];
        assert_eq!(largest_load_fall(&list).unwrap().drop, 0.004);
        let reversed: Vec<Fall> = list.into_iter().rev().collect();
        assert_eq!(largest_load_fall(&reversed).unwrap().drop, 0.004);
        assert!(largest_load_fall(&[fall(0.009, Along::Slew)]).is_none());
    }

    fn preset_arc(slew_at: impl Fn(usize, usize) -> f64) -> CellResult {
        use crate::results::{ArcResult, DelayRecord};
        let (index_1, index_2) = (vec![0.0186, 0.174, 0.193], vec![0.001, 0.0234]);
        let mut delays = Vec::new();
        for (i, &slew) in index_1.iter().enumerate() {
            for (j, &load) in index_2.iter().enumerate() {
                delays.push(DelayRecord {
                    slew,
                    load,
                    cell_rise: Some(0.2 + slew + 2.0 * load),
                    cell_fall: None,
                    rise_transition: Some(slew_at(i, j)),
                    fall_transition: None,
                    rise_state: Some("CLK=0 D=0".into()),
                    rise_transition_state: Some("CLK=1 D=0".into()),
                    fall_state: None,
                    fall_transition_state: None,
                    keys: Vec::new(),
                    by_state: Vec::new(),
                });
            }
        }
        let arc = ArcResult {
            pin: "Q_N".into(),
            related_pin: "RESET_B".into(),
            timing_type: "preset".into(),
            timing_sense: Some("negative_unate".into()),
            when: None,
            kit_index_1: index_1.clone(),
            kit_index_2: index_2.clone(),
            index_1,
            index_2,
            delays,
            constraints: Vec::new(),
        };
        CellResult { cell: "sg13g2_dfrbp_2".into(), corner: "mos_tt".into(), temp: 27.0, vdd: 1.2, capacitance: Vec::new(), arcs: vec![arc] }
    }

    #[test]
    fn a_cell_names_the_arc_whose_slew_falls_with_load() {
        let header = liberty::Header::default();
        let growing = preset_arc(|i, j| 0.02 + 0.01 * i as f64 + 0.1 * j as f64);
        assert!(cell_falls(&growing, &header).unwrap().is_empty());

        // at the last slew the slew at 23.4 fF lies below the one at 1 fF
        let falling = preset_arc(|i, j| if (i, j) == (2, 1) { 0.0236 } else { 0.0355 + 0.01 * i as f64 + 0.1 * j as f64 });
        let found = cell_falls(&falling, &header).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].0, "sg13g2_dfrbp_2/Q_N/RESET_B/preset");
        let worst = largest_load_fall(&found[0].1).unwrap();
        assert_eq!((worst.table.as_str(), worst.at, worst.from, worst.to), ("rise_transition", 0.193, 0.001, 0.0234));
        assert!((worst.drop - (0.0555 - 0.0236)).abs() < 1e-12, "{}", worst.drop);
    }

    #[test]
    fn a_garbled_table_fails() {
        let mut short = growing();
        short[2].pop();
        assert!(falls(&table(short)).is_err());
        let mut rows = growing();
        rows.pop();
        assert!(falls(&table(rows)).is_err());
        let mut one_axis = table(growing());
        one_axis.index_2.clear();
        assert!(falls(&one_axis).is_err());
        let mut broken = growing();
        broken[0][0] = f64::NAN;
        assert!(falls(&table(broken)).is_err());
    }
}
