// Kit cells beside the written library

use crate::kit::Kit;
use crate::liberty::merge::without_cells;
use anyhow::{ensure, Context, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// The parts of runs/NAME/manifest.json that name the kit library.
#[derive(Deserialize)]
struct Manifest {
    kit: String,
    corner: String,
    cells: Vec<String>,
}

/// Write the kit's shipped library at a run's corner without the run's cells, so that it can
/// be read beside the run's merged library and every cell has one model.
pub fn kit_others(project: &Path, run_folder: &Path, out: &Path) -> Result<()> {
    let path = run_folder.join("manifest.json");
    let text =
        std::fs::read_to_string(&path).with_context(|| format!("run {}", run_folder.display()))?;
    let manifest: Manifest =
        serde_json::from_str(&text).with_context(|| format!("{} is garbled", path.display()))?;
    ensure!(
        !manifest.cells.is_empty(),
        "{} lists no cells",
        path.display()
    );

    // read the kit library of the run's corner
    let pdk_root = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let kit = Kit::load(
        &project.join("kits"),
        &manifest.kit,
        &manifest.corner,
        pdk_root.as_deref(),
    )?;
    let shipped = std::fs::read_to_string(&kit.liberty)
        .with_context(|| format!("shipped Liberty {}", kit.liberty.display()))?;

    // drop the run's cells
    let names: Vec<&str> = manifest.cells.iter().map(String::as_str).collect();
    let others = without_cells(&shipped, &names)
        .with_context(|| format!("shipped Liberty {}", kit.liberty.display()))?;
    let note = format!("{} without {}", kit.liberty.display(), names.join(", "));
    ensure!(
        !note.contains("*/"),
        "the kit path {} cannot stand in a comment",
        kit.liberty.display()
    );
    std::fs::write(out, format!("/* {note} */\n{others}"))
        .with_context(|| format!("cannot write {}", out.display()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run_folder(tag: &str, manifest: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("codrift-kit-others-{tag}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("manifest.json"), manifest).unwrap();
        folder
    }

    fn project() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn run_cells_leave_the_kit_library() {
        eprintln!("write the kit typical library without sg13g2_lgcp_1 and sg13g2_dlhq_1");
        let folder = run_folder(
            "ok",
            r#"{"kit": "ihp-sg13g2", "corner": "mos_tt", "temperature": 27.0, "cells": ["sg13g2_lgcp_1", "sg13g2_dlhq_1"]}"#,
        );
        let out = folder.join("kit_others.lib");
        kit_others(project(), &folder, &out).unwrap();
        let text = std::fs::read_to_string(&out).unwrap();
        assert!(text.starts_with("/* "), "{}", &text[..80]);
        assert!(text
            .contains("sg13g2_stdcell_typ_1p20V_25C.lib without sg13g2_lgcp_1, sg13g2_dlhq_1 */"));
        assert!(!text.contains("cell (sg13g2_lgcp_1)") && !text.contains("cell (sg13g2_dlhq_1)"));
        assert!(text.contains("cell (sg13g2_slgcp_1)") && text.contains("cell (sg13g2_buf_1)"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_or_garbled_manifest_fails() {
        eprintln!("read a run folder without manifest.json");
        let folder =
            std::env::temp_dir().join(format!("codrift-kit-others-none-{}", std::process::id()));
        let error = kit_others(project(), &folder, &folder.join("out.lib")).unwrap_err();
        assert!(
            error.to_string().contains("codrift-kit-others-none"),
            "{error}"
        );

        eprintln!("read a cut-off manifest.json");
        let folder = run_folder("garbled", r#"{"kit": "ihp-sg13g2", "corner": "#);
        let error = kit_others(project(), &folder, &folder.join("out.lib")).unwrap_err();
        assert!(error.to_string().contains("is garbled"), "{error}");

        eprintln!("read a manifest with no cells");
        std::fs::write(
            folder.join("manifest.json"),
            r#"{"kit": "ihp-sg13g2", "corner": "mos_tt", "cells": []}"#,
        )
        .unwrap();
        let error = kit_others(project(), &folder, &folder.join("out.lib")).unwrap_err();
        assert!(error.to_string().contains("lists no cells"), "{error}");

        eprintln!("read a manifest naming a cell the kit lacks");
        std::fs::write(
            folder.join("manifest.json"),
            r#"{"kit": "ihp-sg13g2", "corner": "mos_tt", "cells": ["sg13g2_nand9_1"]}"#,
        )
        .unwrap();
        let error = kit_others(project(), &folder, &folder.join("out.lib")).unwrap_err();
        assert!(
            format!("{error:#}").contains("cell sg13g2_nand9_1 is not in"),
            "{error:#}"
        );
        assert!(!folder.join("out.lib").exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
