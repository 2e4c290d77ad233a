// Reading a stamped sample back as an earlier result, against the Liberty text itself

use std::path::Path;

use codrift::run::earlier_result;

/// Numbers of a quoted Liberty list, such as `index_1 ("0.1, 0.2");`.
fn numbers(line: &str) -> Vec<f64> {
    let start = line.find('"').expect("a quoted list");
    let end = line.rfind('"').expect("a closing quote");
    line[start + 1..end].split(',').map(|v| v.trim().parse().expect("a number")).collect()
}

#[test]
fn sample_gives_grids_and_constraint_values() {
    let samples = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples");
    let text = std::fs::read_to_string(samples.join("sg13g2_dlhq_1__mos_tt.lib")).unwrap();
    // the hold group's first rise_constraint table, read line by line
    let hold = text.find("timing_type : hold_falling").expect("a hold_falling group");
    let lines: Vec<&str> = text[hold..].lines().collect();
    let table = lines.iter().position(|l| l.trim_start().starts_with("rise_constraint")).unwrap();
    let index_1 = numbers(lines[table + 1]);
    let index_2 = numbers(lines[table + 2]);
    let row_1 = numbers(lines[table + 4]);
    let row_2 = numbers(lines[table + 5]);
    assert!(index_1.len() > 4 && index_2.len() > 4, "refined grids are larger than the kit's 4x4");

    let result = earlier_result(&samples, "sg13g2_dlhq_1", "mos_tt").unwrap();
    let arc = result.arcs.iter().find(|a| a.timing_type == "hold_falling").unwrap();
    assert_eq!((&arc.index_1, &arc.index_2), (&index_1, &index_2));
    assert_eq!(arc.constraints.len(), index_1.len() * index_2.len());
    // first row: the first data slew, clock slews across
    let first = &arc.constraints[0];
    assert_eq!((first.data_slew, first.clock_slew), (index_1[0], index_2[0]));
    assert_eq!(first.rise, Some(row_1[0]));
    let second = &arc.constraints[1];
    assert_eq!((second.data_slew, second.clock_slew), (index_1[0], index_2[1]));
    assert_eq!(second.rise, Some(row_1[1]));
    // the next data slew starts the next row
    let next = &arc.constraints[index_2.len()];
    assert_eq!((next.data_slew, next.rise), (index_1[1], Some(row_2[0])));
    assert!(result.arcs.iter().any(|a| a.timing_type == "combinational" && !a.index_2.is_empty()));

    // the GATE pulse-width table, one axis
    let pulse = text.find("timing_type : min_pulse_width").expect("a min_pulse_width group");
    let lines: Vec<&str> = text[pulse..].lines().collect();
    let table = lines.iter().position(|l| l.trim_start().starts_with("rise_constraint")).unwrap();
    let slews = numbers(lines[table + 1]);
    let widths = numbers(lines[table + 2]);
    assert_eq!(slews.len(), widths.len());
    let arc = result.arcs.iter().find(|a| a.timing_type == "min_pulse_width").unwrap();
    assert_eq!((arc.pin.as_str(), &arc.index_1, arc.index_2.len()), ("GATE", &slews, 0));
    let read: Vec<(f64, Option<f64>, Option<f64>)> = arc.constraints.iter().map(|r| (r.data_slew, r.rise, r.fall)).collect();
    let expected: Vec<(f64, Option<f64>, Option<f64>)> = slews.iter().zip(&widths).map(|(s, w)| (*s, Some(*w), None)).collect();
    assert_eq!(read, expected);
}

#[test]
fn missing_or_garbled_sample_fails() {
    let folder = std::env::temp_dir().join(format!("codrift-grid-sample-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let Err(error) = earlier_result(&folder, "sg13g2_dlhq_1", "mos_tt") else { panic!("an empty folder was read") };
    assert!(format!("{error:#}").contains("holds neither"), "{error:#}");

    let samples = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples");
    let text = std::fs::read_to_string(samples.join("sg13g2_dlhq_1__mos_tt.lib")).unwrap();
    // cut inside a values table
    let cut = text.find("hold_falling").unwrap() + 600;
    std::fs::write(folder.join("sg13g2_dlhq_1__mos_tt.lib"), &text[..cut]).unwrap();
    let Err(error) = earlier_result(&folder, "sg13g2_dlhq_1", "mos_tt") else { panic!("a cut sample was read") };
    assert!(format!("{error:#}").contains("does not parse"), "{error:#}");
    let _ = std::fs::remove_dir_all(&folder);
}
