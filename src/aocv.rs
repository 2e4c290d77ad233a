// AOCV depth tables and their plot

use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;

/// Late derate of the published AOCV row for a rising clock buffer, by depth,
/// from the encyclopedia article On-Chip Variation (section on AOCV). It is
/// printed for comparison only.
pub const PUBLISHED_LATE: [(usize, f64); 2] = [(1, 1.183), (10, 1.055)];

/// The published late derate at `depth`, where the article gives one.
pub fn published_late(depth: usize) -> Option<f64> {
    PUBLISHED_LATE.iter().find(|(d, _)| *d == depth).map(|(_, v)| *v)
}

/// One depth table of one cell: derates by logic depth, with no distance axis.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    /// library/cell
    pub object: String,
    /// rise or fall
    pub edge: String,
    /// late or early
    pub derate: String,
    pub depths: Vec<usize>,
    pub values: Vec<f64>,
}

/// Write tables in the AOCV file layout: `key: value` lines for each table,
/// a depth axis, an empty distance axis and the derates.
pub fn write(tables: &[Table]) -> Result<String> {
    let mut text = String::from("version: 1.0\n");
    for table in tables {
        check(table)?;
        let depths: Vec<String> = table.depths.iter().map(|d| d.to_string()).collect();
        let values: Vec<String> = table.values.iter().map(|v| format!("{v:.4}")).collect();
        let _ = write!(
            text,
            "\nobject_type: lib_cell\nrf_type: {}\ndelay_type: cell\nderate_type: {}\npath_type: clock\nobject_spec: {}\ndepth: {}\ndistance:\ntable: {}\n",
            table.edge,
            table.derate,
            table.object,
            depths.join(" "),
            values.join(" ")
        );
    }
    Ok(text)
}

fn check(table: &Table) -> Result<()> {
    if table.depths.is_empty() || table.depths.len() != table.values.len() {
        bail!("{} {} {}: {} depths and {} derates", table.object, table.edge, table.derate, table.depths.len(), table.values.len());
    }
    if table.depths.windows(2).any(|w| w[0] >= w[1]) || table.depths[0] == 0 {
        bail!("{} {} {}: depths {:?} do not rise from 1", table.object, table.edge, table.derate, table.depths);
    }
    if !matches!(table.edge.as_str(), "rise" | "fall") || !matches!(table.derate.as_str(), "late" | "early") {
        bail!("{}: rf_type {} and derate_type {} are not rise or fall and late or early", table.object, table.edge, table.derate);
    }
    if let Some(bad) = table.values.iter().find(|v| !v.is_finite() || **v <= 0.0) {
        bail!("{} {} {}: derate {bad} is not a positive number", table.object, table.edge, table.derate);
    }
    Ok(())
}

/// Read the tables of an AOCV file as `write` lays it out. A table without a
/// depth axis, with a distance axis, or with an unknown key fails.
pub fn read(text: &str) -> Result<Vec<Table>> {
    let mut lines = text.lines().enumerate().map(|(i, line)| (i, line.trim())).filter(|(_, line)| !line.is_empty() && !line.starts_with('#'));
    match lines.next() {
        Some((_, line)) if line.starts_with("version:") => {}
        _ => bail!("an AOCV file begins with a version line"),
    }
    // rf_type, derate_type, object_spec and depths of the table being read
    #[derive(Default)]
    struct Partial {
        edge: Option<String>,
        derate: Option<String>,
        object: Option<String>,
        depths: Option<Vec<usize>>,
    }
    let mut tables = Vec::new();
    let mut current: Option<Partial> = None;
    for (number, line) in lines {
        let (key, value) = line.split_once(':').ok_or_else(|| anyhow!("line {}: `{line}` is not `key: value`", number + 1))?;
        let value = value.trim();
        let entry = current.get_or_insert_with(Partial::default);
        match key.trim() {
            "object_type" | "delay_type" | "path_type" => {}
            "rf_type" => entry.edge = Some(value.to_string()),
            "derate_type" => entry.derate = Some(value.to_string()),
            "object_spec" => entry.object = Some(value.to_string()),
            "depth" => {
                let depths = value.split_whitespace().map(|d| d.parse::<usize>().map_err(|_| anyhow!("line {}: depth `{d}` is not a whole number", number + 1))).collect::<Result<Vec<_>>>()?;
                entry.depths = Some(depths);
            }
            "distance" => {
                if !value.is_empty() {
                    bail!("line {}: a distance axis is not read here", number + 1);
                }
            }
            "table" => {
                let Partial { edge, derate, object, depths } = current.take().unwrap();
                let values = value.split_whitespace().map(|v| v.parse::<f64>().map_err(|_| anyhow!("line {}: derate `{v}` is not a number", number + 1))).collect::<Result<Vec<_>>>()?;
                let table = Table {
                    edge: edge.ok_or_else(|| anyhow!("line {}: the table has no rf_type", number + 1))?,
                    derate: derate.ok_or_else(|| anyhow!("line {}: the table has no derate_type", number + 1))?,
                    object: object.ok_or_else(|| anyhow!("line {}: the table has no object_spec", number + 1))?,
                    depths: depths.ok_or_else(|| anyhow!("line {}: the table has no depth axis", number + 1))?,
                    values,
                };
                check(&table).with_context(|| format!("line {}", number + 1))?;
                tables.push(table);
            }
            other => bail!("line {}: key `{other}` is not an AOCV key", number + 1),
        }
    }
    if current.is_some() {
        bail!("the last table has no table line");
    }
    if tables.is_empty() {
        bail!("the file holds no table");
    }
    Ok(tables)
}

/// The derate at `depth`, linear between the neighbouring depths. A depth
/// outside the table's range fails, since a depth derate is not extrapolated.
pub fn interpolate(table: &Table, depth: f64) -> Result<f64> {
    check(table)?;
    let first = table.depths[0] as f64;
    let last = *table.depths.last().unwrap() as f64;
    if !(depth >= first && depth <= last) {
        bail!("depth {depth} is outside the table's depths {first} to {last}");
    }
    for (i, pair) in table.depths.windows(2).enumerate() {
        let (low, high) = (pair[0] as f64, pair[1] as f64);
        if depth <= high {
            let share = (depth - low) / (high - low);
            return Ok(table.values[i] + share * (table.values[i + 1] - table.values[i]));
        }
    }
    Ok(table.values[0])
}

/// One line of the plot: derates by depth.
pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

/// Plot derates against depth as SVG, with the published row and the flat
/// 1.05 and 0.95 derates as references.
pub fn plot(title: &str, series: &[Series], published: &[(usize, f64)], note: &str) -> Result<String> {
    use plotters::prelude::*;
    let mut svg = String::new();
    let depths: Vec<f64> = series.iter().flat_map(|s| s.points.iter().map(|p| p.0)).chain(published.iter().map(|p| p.0 as f64)).collect();
    let values: Vec<f64> = series.iter().flat_map(|s| s.points.iter().map(|p| p.1)).chain(published.iter().map(|p| p.1)).chain([0.95, 1.05]).collect();
    if depths.is_empty() {
        bail!("nothing to plot");
    }
    let max_depth = depths.iter().cloned().fold(1.0, f64::max);
    let low = values.iter().cloned().fold(f64::INFINITY, f64::min) - 0.02;
    let high = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max) + 0.02;
    {
        let root = SVGBackend::with_string(&mut svg, (800, 520)).into_drawing_area();
        root.fill(&WHITE).map_err(|e| anyhow!("plot: {e}"))?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 20))
            .margin(15)
            .x_label_area_size(40)
            .y_label_area_size(60)
            .build_cartesian_2d(0.5..max_depth + 0.5, low..high)
            .map_err(|e| anyhow!("plot: {e}"))?;
        chart.configure_mesh().x_desc("depth (stages before the clock gate)").y_desc("derate").x_label_formatter(&|x| format!("{x:.0}")).draw().map_err(|e| anyhow!("plot: {e}"))?;

        // flat derates
        for (flat, label) in [(1.05, "flat late 1.05"), (0.95, "flat early 0.95")] {
            chart
                .draw_series(LineSeries::new([(0.5, flat), (max_depth + 0.5, flat)], BLACK.mix(0.4).stroke_width(1)))
                .map_err(|e| anyhow!("plot: {e}"))?
                .label(label)
                .legend(|(x, y)| PathElement::new([(x, y), (x + 20, y)], BLACK.mix(0.4)));
        }

        // measured derates
        let colours = [RED, BLUE, RGBColor(220, 120, 0), RGBColor(0, 140, 0)];
        for (i, line) in series.iter().enumerate() {
            let colour = colours[i % colours.len()];
            chart
                .draw_series(LineSeries::new(line.points.clone(), colour.stroke_width(2)))
                .map_err(|e| anyhow!("plot: {e}"))?
                .label(line.label.clone())
                .legend(move |(x, y)| PathElement::new([(x, y), (x + 20, y)], colour.stroke_width(2)));
            chart.draw_series(line.points.iter().map(|p| Circle::new(*p, 4, colour.filled()))).map_err(|e| anyhow!("plot: {e}"))?;
        }

        // published row
        if !published.is_empty() {
            chart
                .draw_series(published.iter().map(|(d, v)| TriangleMarker::new((*d as f64, *v), 7, BLACK.filled())))
                .map_err(|e| anyhow!("plot: {e}"))?
                .label("published AOCV row, late, for comparison")
                .legend(|(x, y)| TriangleMarker::new((x + 10, y), 6, BLACK.filled()));
        }
        chart.configure_series_labels().background_style(WHITE.mix(0.8)).border_style(BLACK).position(SeriesLabelPosition::UpperRight).draw().map_err(|e| anyhow!("plot: {e}"))?;
        root.present().map_err(|e| anyhow!("plot: {e}"))?;
    }

    // say what wrote the file
    let comment = format!("<!-- {} -->\n", note.replace("--", "-"));
    match svg.find("?>") {
        Some(end) => svg.insert_str(end + 2, &format!("\n{comment}")),
        None => svg.insert_str(0, &comment),
    }
    Ok(svg)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: &[f64]) -> Table {
        Table { object: "sg13g2_stdcell/sg13g2_buf_2".into(), edge: "rise".into(), derate: "late".into(), depths: vec![1, 2, 4, 10], values: values.to_vec() }
    }

    #[test]
    fn interpolation_between_and_on_the_depths() {
        let t = table(&[1.12, 1.09, 1.06, 1.03]);
        assert!((interpolate(&t, 1.0).unwrap() - 1.12).abs() < 1e-12);
        assert!((interpolate(&t, 1.5).unwrap() - 1.105).abs() < 1e-12);
        assert!((interpolate(&t, 3.0).unwrap() - 1.075).abs() < 1e-12);
        // the last interval, a third of the way from 4 to 10
        assert!((interpolate(&t, 6.0).unwrap() - 1.05).abs() < 1e-12);
        assert!((interpolate(&t, 10.0).unwrap() - 1.03).abs() < 1e-12);
        // a derate that rises with depth interpolates the same way
        let rising = table(&[0.88, 0.91, 0.94, 0.97]);
        assert!((interpolate(&rising, 6.0).unwrap() - 0.95).abs() < 1e-12);
        for outside in [0.99, 10.01, f64::NAN] {
            assert!(interpolate(&t, outside).is_err(), "{outside}");
        }
    }

    #[test]
    fn a_written_file_reads_back() {
        let tables = vec![table(&[1.12, 1.09, 1.06, 1.03]), Table { edge: "fall".into(), derate: "early".into(), ..table(&[0.88, 0.91, 0.94, 0.97]) }];
        let text = write(&tables).unwrap();
        assert!(text.starts_with("version: 1.0\n"));
        assert!(text.contains("rf_type: fall\ndelay_type: cell\nderate_type: early\n"), "{text}");
        assert_eq!(read(&text).unwrap(), tables);
    }

    #[test]
    fn garbled_files_and_tables_fail() {
        let good = write(&[table(&[1.12, 1.09, 1.06, 1.03])]).unwrap();
        assert!(read("").is_err());
        assert!(read("rf_type: rise\n").is_err());
        assert!(read(&good.replace("table: 1.1200", "table: x")).is_err());
        assert!(read(&good.replace("depth: 1 2 4 10", "depth: 1 2 4.5 10")).is_err());
        assert!(read(&good.replace("distance:", "distance: 100")).is_err());
        assert!(read(&good.replace("rf_type", "rf")).is_err());
        assert!(read(&good.replace("table: 1.1200 1.0900 1.0600 1.0300", "table: 1.1200 1.0900 1.0600")).is_err());
        assert!(read(good.trim_end().rsplit_once('\n').unwrap().0).is_err());
        assert!(write(&[Table { depths: vec![1, 4, 2, 10], ..table(&[1.1, 1.0, 1.0, 1.0]) }]).is_err());
        assert!(write(&[Table { depths: vec![0, 1, 2, 3], ..table(&[1.1, 1.0, 1.0, 1.0]) }]).is_err());
        assert!(write(&[Table { edge: "both".into(), ..table(&[1.1, 1.0, 1.0, 1.0]) }]).is_err());
        assert!(write(&[table(&[1.1, f64::NAN, 1.0, 1.0])]).is_err());
    }

    #[test]
    fn the_plot_is_svg_and_names_its_writer() {
        let series = [Series { label: "late, rise".into(), points: vec![(1.0, 1.1), (2.0, 1.08), (10.0, 1.03)] }];
        let svg = plot("sg13g2_buf_2", &series, &PUBLISHED_LATE, "written by codrift chain, run test").unwrap();
        assert!(svg.contains("<svg") && svg.contains("</svg>"));
        assert!(svg.contains("<!-- written by codrift chain, run test -->"));
        assert!(svg.contains("published AOCV row"));
        assert!(plot("empty", &[], &[], "x").is_err());
    }

    #[test]
    fn the_published_row() {
        assert_eq!(published_late(1), Some(1.183));
        assert_eq!(published_late(10), Some(1.055));
        assert_eq!(published_late(4), None);
    }
}
