// ---------------------------------------------------------------------------
// sch_export.rs: schematic to xschem netlist round trip
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const NFET_MODEL: &str = "sky130_fd_pr__nfet_01v8";
const PFET_MODEL: &str = "sky130_fd_pr__pfet_01v8_hvt";

struct Device {
    name:      String,
    terminals: Vec<String>,
    model:     String,
}

struct Subcircuit {
    name:    String,
    ports:   Vec<String>,
    devices: Vec<Device>,
}

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn require_xschem() {
    let path = std::env::var_os("PATH").unwrap_or_default();
    let found = std::env::split_paths(&path).any(|folder| folder.join("xschem").is_file());
    assert!(found, "xschem is missing: it must be on PATH for the schematic export test");
}

fn run(command: &mut Command, what: &str) -> Output {
    let output = command.current_dir(root()).output().unwrap_or_else(|error| panic!("{}: cannot start ({})", what, error));
    assert!(
        output.status.success(),
        "{} failed with {}\n--- stdout\n{}\n--- stderr\n{}",
        what,
        output.status,
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

// Joins continuation lines and drops comments, so each entry is one SPICE statement.
fn statements(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match (trimmed.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(trimmed.to_string()),
        }
    }
    lines
}

fn read_subcircuit(path: &Path) -> Subcircuit {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {}", path.display(), error));
    let mut subcircuit = Subcircuit { name: String::new(), ports: Vec::new(), devices: Vec::new() };
    for statement in statements(&text) {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        if keyword == ".subckt" {
            subcircuit.name = words[1].to_string();
            subcircuit.ports = words[2..].iter().map(|word| word.to_string()).collect();
        } else if keyword.starts_with('x') {
            assert!(words.len() >= 6, "{}: short device line '{}'", path.display(), statement);
            subcircuit.devices.push(Device {
                name:      words[0].to_string(),
                terminals: words[1..5].iter().map(|word| word.to_string()).collect(),
                model:     words[5].to_string(),
            });
        }
    }
    assert!(!subcircuit.name.is_empty(), "{}: no .subckt line", path.display());
    subcircuit
}

fn automatic_name(net: &str) -> bool {
    let bare = net.trim_start_matches('#').to_ascii_lowercase();
    net.starts_with('#') || bare.strip_prefix("net").is_some_and(|digits| !digits.is_empty() && digits.bytes().all(|b| b.is_ascii_digit()))
}

// ---------------------------------------------------------------------------
// Round trip
// ---------------------------------------------------------------------------

fn check_export(test: &str, source_file: &str) {
    require_xschem();
    let yolt = env!("CARGO_BIN_EXE_yolt");
    let source_path = root().join("tests/cases/sch").join(source_file);
    let folder = root().join("target/test-sch").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    let source = read_subcircuit(&source_path);
    let schematic = folder.join(format!("{}.sch", source.name));
    let netlist_path = folder.join(format!("{}.spice", source.name));

    // Export
    run(Command::new(yolt).arg("sch").arg(&source_path).arg("--out").arg(&folder), "yolt sch");
    assert!(schematic.is_file(), "yolt sch wrote no {}", schematic.display());
    run(Command::new(root().join("scripts/xschem-netlist")).arg(&schematic).arg(&folder), "scripts/xschem-netlist");

    // Subcircuit line
    run(Command::new(yolt).arg("check-netlist").arg(&source_path).arg(&netlist_path), "yolt check-netlist");
    let netlist = read_subcircuit(&netlist_path);

    // Net names
    let mut known: Vec<&str> = source.ports.iter().map(String::as_str).collect();
    for device in &source.devices {
        known.extend(device.terminals.iter().map(String::as_str));
    }
    for device in &netlist.devices {
        for net in &device.terminals {
            assert!(!automatic_name(net), "{}: {} has the automatic net name {}", netlist_path.display(), device.name, net);
            assert!(known.contains(&net.as_str()), "{}: {} connects {}, a net not in {}", netlist_path.display(), device.name, net, source_file);
        }
    }

    // Devices
    assert_eq!(netlist.devices.len(), source.devices.len(), "{}: device count", netlist_path.display());
    for expected in &source.devices {
        assert!(expected.model == NFET_MODEL || expected.model == PFET_MODEL, "{}: model {}", source_file, expected.model);
        let found = netlist
            .devices
            .iter()
            .find(|device| device.name == expected.name)
            .unwrap_or_else(|| panic!("{}: no device {}", netlist_path.display(), expected.name));
        assert_eq!(found.model, expected.model, "{}: model of {}", netlist_path.display(), expected.name);
        assert_eq!(found.terminals, expected.terminals, "{}: d g s b of {}", netlist_path.display(), expected.name);
    }
}

#[test]
fn exports_the_inverter() {
    check_export("inverter", "test_inv.sp");
}

#[test]
fn exports_the_buffer() {
    check_export("buffer", "test_buf.sp");
}

#[test]
fn spots_automatic_net_names() {
    assert!(automatic_name("net1"));
    assert!(automatic_name("#net12"));
    assert!(!automatic_name("mid"));
    assert!(!automatic_name("net"));
    assert!(!automatic_name("VPWR"));
}
