// Helpers of the kit tests

// not every test binary takes every helper
#![allow(dead_code)]

use codrift::cell::{load_cells, CellDescription};
use codrift::deck::{Templates, STEP};
use codrift::kit::Kit;
use codrift::liberty::{Header, ShippedCell};
use codrift::measure::{Bench, Conditions};
use codrift::ngspice::Environment;
use std::path::{Path, PathBuf};
use std::time::Duration;

/// The kit at mos_tt with one cell's description, its shipped cell and the deck templates.
pub struct CellSetup {
    pub kit: Kit,
    pub cell: CellDescription,
    pub header: Header,
    pub shipped: ShippedCell,
    pub templates: Templates,
}

pub fn cell_setup(name: &str) -> CellSetup {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT must be set for the kit tests");
    let kit = Kit::load(&root.join("kits"), "ihp-sg13g2", "mos_tt", Some(&pdk_root)).unwrap();
    let cell = load_cells(&root.join("cells"), &[name.into()]).unwrap().remove(0);
    let (header, mut shipped) = kit.shipped(&[name]).unwrap();
    let templates = Templates::load(&root.join("decks")).unwrap();
    CellSetup { kit, cell, header, shipped: shipped.remove(0), templates }
}

impl CellSetup {
    /// A bench at 27 °C with the default options.
    pub fn bench(&self) -> Bench<'_> {
        let conditions = Conditions { temp: 27.0, reltol: 1e-3, method: "trap", step: STEP };
        Bench::new(&self.templates, &self.cell, &self.kit, &self.kit.netlist, &self.shipped, &self.header, &conditions).unwrap()
    }
}

/// ngspice beside the kit's .spiceinit, ended past `seconds` of CPU time.
pub fn environment(kit: &Kit, seconds: u64) -> Environment {
    Environment::new(&kit.pdk_root, &kit.pdk_env, kit.spiceinit_text().unwrap(), Duration::from_secs(seconds)).unwrap()
}

/// An empty folder of this test process.
pub fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("codrift-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

/// The stamped sample's value of a constraint table at one of its grid points (ns):
/// the `data` edge's table of the arc from `pin` with `timing_type`.
pub fn written_point(cell: &str, pin: &str, timing_type: &str, data: &str, (x, y): (f64, f64)) -> f64 {
    let samples = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples");
    let text = std::fs::read_to_string(samples.join(format!("{cell}__mos_tt.lib"))).unwrap();
    let (_, written) = codrift::liberty::read::read_library(&text, &[cell]).unwrap();
    let kind = if data == "rise" { "rise_constraint" } else { "fall_constraint" };
    let table = written[0]
        .arcs
        .iter()
        .find(|a| a.pin == pin && a.timing_type == timing_type)
        .and_then(|a| a.tables.iter().find(|t| t.kind == kind))
        .unwrap_or_else(|| panic!("{cell} has no {pin} {timing_type} {kind} table"));
    let i = table.index_1.iter().position(|v| (v - x).abs() < 1e-6).unwrap_or_else(|| panic!("{x} ns is not a point of the {cell} {pin} table"));
    let j = table.index_2.iter().position(|v| (v - y).abs() < 1e-6).unwrap_or_else(|| panic!("{y} ns is not a point of the {cell} {pin} table"));
    table.values[i][j]
}
