// Sizing on the kit's models

use std::path::{Path, PathBuf};
use std::process::Command;

use ketiq::tiq::design::DesignPoint;
use ketiq::tiq::sizing::parse_table;

fn repository(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

#[test]
fn mid_slice_sizes_as_committed() {
    // design review W5: the estimate's pmos (8.16 um in 4 fingers) could not reach this target
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("sizing").join("k32");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_ketiq"))
        .args(["size", "--only", "32", "--out", "table.csv", "--runs", "runs", "--design"])
        .arg(repository("data/design_point.toml"))
        .arg("--fit")
        .arg(repository("data/hv_fit.toml"))
        .current_dir(&dir)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    eprintln!("{stdout}{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success());

    let design = DesignPoint::committed().unwrap();
    let sized = parse_table(&std::fs::read_to_string(dir.join("table.csv")).unwrap(), &design).unwrap();
    let committed = parse_table(&std::fs::read_to_string(repository("data/tiq_sizing.csv")).unwrap(), &design).unwrap();
    let row = sized[0];
    assert_eq!(row.k, 32);
    assert!(row.wp < row.fingers_p as i64 * 2080, "the finger rule leaves the search room below the widest finger: {row:?}");
    assert!(row.residual().abs() <= row.step / 2.0 + 1e-9);
    assert_eq!(Some(&row), committed.iter().find(|r| r.k == 32), "the rerun differs from data/tiq_sizing.csv");
}
