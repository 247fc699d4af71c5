// ---------------------------------------------------------------------------
// cli_errors.rs: bad input fails cleanly and writes nothing
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-cli").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(files_under(&path));
        } else {
            found.push(path);
        }
    }
    found
}

fn refused(name: &str, arguments: &[&str], expected: &str) {
    let out = scratch(name);
    let output = Command::new(env!("CARGO_BIN_EXE_yolt"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(arguments)
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{} was accepted", name);
    assert!(stderr.contains(expected), "{}: {}", name, stderr);
    assert!(files_under(&out).is_empty(), "{} left {:?}", name, files_under(&out));
}

#[test]
fn garbled_netlist() {
    refused("garbled", &["cell", "tests/cases/bad/garbled.sp"], "tests/cases/bad/garbled.sp:3: device 'XMN' needs four terminals");
}

#[test]
fn unknown_device() {
    refused("unknown", &["cell", "tests/cases/bad/unknown_device.sp"], "tests/cases/bad/unknown_device.sp:4: unknown device model 'nokit_nfet'");
}

#[test]
fn width_under_floor() {
    refused("narrow", &["sch", "tests/cases/bad/narrow_nfet.sp"], "tests/cases/bad/narrow_nfet.sp:4: width under floor");
}

#[test]
fn one_bad_cell_stops_the_others() {
    refused("mixed", &["cell", "cells/inv_1.sp", "tests/cases/bad/narrow_nfet.sp"], "width under floor");
}

#[test]
fn missing_kit() {
    let out = scratch("nokit");
    let output = Command::new(env!("CARGO_BIN_EXE_yolt"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", "/nonexistent/nokit")
        .args(["sch", "cells/inv_1.sp", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no sky130A kit"));
    assert!(files_under(&out).is_empty());
    let output = Command::new(env!("CARGO_BIN_EXE_yolt"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["template", "--check", "--tech", "/nonexistent/nokit.tech"])
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("/nonexistent/nokit.tech"));
}
