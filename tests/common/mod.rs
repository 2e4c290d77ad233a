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
