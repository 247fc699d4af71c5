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

// yolt with the words given must fail with the expected message and leave the folder empty.
fn refused_in(folder: &Path, name: &str, words: &[String], environment: &[(&str, &str)], expected: &str) {
    let output = Command::new(env!("CARGO_BIN_EXE_yolt"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(words)
        .envs(environment.iter().cloned())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{} was accepted", name);
    assert!(stderr.contains(expected), "{}: {}", name, stderr);
    assert!(files_under(folder).is_empty(), "{} left {:?}", name, files_under(folder));
}

fn refused(name: &str, arguments: &[&str], expected: &str) {
    let out = scratch(name);
    let mut words: Vec<String> = arguments.iter().map(|word| word.to_string()).collect();
    words.extend(["--out".to_string(), out.display().to_string()]);
    refused_in(&out, name, &words, &[], expected);
}

#[test]
fn garbled_netlist() {
    refused("garbled", &["cell", "tests/cases/bad/garbled.sp"], "tests/cases/bad/garbled.sp:3: device 'XMN' needs four terminals");
}

// A source net that looks automatic would hide an automatic name from the net-name invariant.
#[test]
fn automatic_looking_names() {
    for (case, net, kind) in [
        ("automatic_net", "net1", "an automatic name of xschem"),
        ("automatic_hash", "#net2", "an automatic name of xschem"),
        ("automatic_magic", "mid#0", "an automatic name of Magic"),
    ] {
        let source = format!("tests/cases/bad/{}.sp", case);
        let expected = format!("{}:3: inner net '{}' of 'XMP0' looks like {}", source, net, kind);
        for command in ["cell", "sch"] {
            refused(&format!("{}_{}", case, command), &[command, &source], &expected);
        }
        let (passed, _, stderr) = yolt(&["check-netlist", &source, "tests/cases/netlist/inv_1.spice"]);
        assert!(!passed && stderr.contains(&expected), "{}", stderr);
    }
}

// yolt cdl reads logical lines as check-netlist does, and refuses what check-netlist refuses.
#[test]
fn cdl_reads_like_check_netlist() {
    let out = scratch("cdl_continuation");
    let written = |case: &str| {
        let (passed, _, stderr) = yolt(&["cdl", &format!("tests/cases/netlist/{}", case), "--out", out.to_str().unwrap()]);
        assert!(passed, "{}: {}", case, stderr);
        std::fs::read_to_string(out.join("yolt__inv_1.cdl")).unwrap().lines().skip(1).collect::<Vec<_>>().join("\n")
    };
    assert_eq!(written("comment_in_continuation.spice"), written("inv_1.spice"));
    let (passed, _, stderr) = check_netlist("comment_in_continuation.spice");
    assert!(passed, "{}", stderr);
    for (case, expected) in [
        ("second_pininfo.spice", "second_pininfo.spice:4: a second *.PININFO line (the first is line 3)"),
        ("continued_width.spice", "continued_width.spice:5: device 'XMN': w is given twice"),
        ("continued_multiplier.spice", "continued_multiplier.spice:5: device 'XMN': m is given twice"),
        ("width_in_u.spice", "width_in_u.spice:4: device 'XMP': W '1u' reads as 1e-6 um"),
        ("second_subckt.spice", "second_subckt.spice:7: '.subckt' after .ends"),
    ] {
        refused(&format!("cdl_{}", case), &["cdl", &format!("tests/cases/netlist/{}", case)], expected);
    }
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
    for (option, path) in [("--tech", "/nonexistent/nokit.tech"), ("--map", "/nonexistent/nokit.map")] {
        let (passed, _, stderr) = yolt(&["template", "--check", option, path]);
        assert!(!passed, "{} was accepted", path);
        assert!(stderr.contains(path), "{}", stderr);
    }
}

// Status, standard output and standard error of one run from the project root
fn yolt(arguments: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_yolt")).current_dir(env!("CARGO_MANIFEST_DIR")).args(arguments).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn check_netlist(case: &str) -> (bool, String, String) {
    yolt(&["check-netlist", "cells/inv_1.sp", &format!("tests/cases/netlist/{}", case)])
}

#[test]
fn check_netlist_passes_the_inverter() {
    for case in ["inv_1.spice", "fingers_as_real.spice"] {
        let (passed, stdout, stderr) = check_netlist(case);
        assert!(passed, "{}: {}", case, stderr);
        assert!(stdout.contains(".subckt yolt__inv_1 matches cells/inv_1.sp"), "{}", stdout);
    }
}

#[test]
fn check_netlist_refuses_each_fault() {
    for (case, expected) in [
        ("missing_port.spice", "missing_port.spice:2: ports of yolt__inv_1 are 'A VGND VPB VPWR Y'"),
        ("reordered_ports.spice", "the same ports in another order"),
        ("wrong_model.spice", "wrong_model.spice:5: XMN: model sky130_fd_pr__nfet_01v8_lvt, expected sky130_fd_pr__nfet_01v8"),
        ("swapped_terminals.spice", "XMN: terminals 'VGND A Y VNB', expected 'Y A VGND VNB'"),
        ("wrong_width.spice", "XMN: W = 0.64, expected 0.65"),
        ("missing_device.spice", "has no device XMN"),
        ("wrong_direction.spice", "pin Y is I, expected O"),
        ("absent.spice", "cannot read the reference netlist"),
        ("second_subckt.spice", "second_subckt.spice:7: '.subckt' after .ends yolt__inv_1"),
        ("continued_width.spice", "continued_width.spice:5: XMN: w is given twice"),
        ("continued_multiplier.spice", "continued_multiplier.spice:5: XMN: m is given twice"),
        ("width_in_u.spice", "width_in_u.spice:4: XMP: W: '1u' reads as 1e-6 um under the kit's .option scale=1.0u"),
        ("width_in_n.spice", "width_in_n.spice:4: XMP: W: '1000n' reads as 1e-6 um"),
        ("second_pininfo.spice", "second_pininfo.spice:4: a second *.PININFO line (the first is line 3)"),
    ] {
        let (passed, stdout, stderr) = check_netlist(case);
        assert!(!passed, "{} was accepted: {}", case, stdout);
        assert!(stderr.contains(expected), "{}: {}", case, stderr);
        assert!(!stdout.contains("matches"), "{}: {}", case, stdout);
    }
}

// ---------------------------------------------------------------------------
// Template check and build invariants
// ---------------------------------------------------------------------------

// One row of the template moved by one grid step (5 nm, or one half-track row), up and down
#[test]
fn template_check_names_the_moved_rule() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("template/yolt12t.toml")).unwrap();
    let (passed, _, stderr) = yolt(&["template", "--check"]);
    assert!(passed, "the committed template fails: {}", stderr);
    let folder = scratch("template");
    for (line, moved, name, rule) in [
        ("poly_diff_spacing         = { value = 0.075 ", ["0.070", "0.080"], "rules.poly_diff_spacing", "poly.4"),
        ("nwell_bottom              = { value = 1.765 ", ["1.760", "1.770"], "derived.nwell_bottom", "diff/tap.9"),
        ("n_contact_high            = { value = 6     ", ["5", "7"], "derived.n_contact_high", "li.3"),
        ("p_contact_low             = { value = 18    ", ["17", "19"], "derived.p_contact_low", "li.3"),
        ("gate_contact_n            = { value = 10    ", ["9", "11"], "derived.gate_contact_n", "licon.8a + poly.2"),
    ] {
        assert!(text.contains(line), "template has no line '{}'", line);
        for value in moved {
            let number = line.split("value = ").nth(1).unwrap().trim();
            let changed = text.replace(line, &line.replacen(number, value, 1));
            let path = folder.join(format!("{}_{}.toml", name, value));
            std::fs::write(&path, changed).unwrap();
            let (passed, _, stderr) = yolt(&["template", "--check", "--template", path.to_str().unwrap()]);
            assert!(!passed, "{} = {} was accepted", name, value);
            assert!(stderr.contains(name) && stderr.contains(rule), "{} = {}: {}", name, value, stderr);
        }
    }
}

// A template on file that is wrong, incomplete or garbled is refused by name when a cell is built from it.
#[test]
fn cell_refuses_a_wrong_template() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("template/yolt12t.toml")).unwrap();
    let folder = scratch("cell_template");
    let cases = [
        ("no_nrow_top", text.replace("nrow_top                  = { value = 1.425  , rule = \"licon.14\" }\n", ""), "derived.nrow_top: missing from the file (rule licon.14)"),
        ("no_li_spacing", text.replace("li_spacing                = { value = 0.170  , rule = \"li.3\" }\n", ""), "rules.li_spacing is missing"),
        ("contact_row_up", text.replace("n_contact_high            = { value = 6 ", "n_contact_high            = { value = 7 "), "derived.n_contact_high: file has 7 (li.3), rule li.3 gives 6"),
        ("contact_row_down", text.replace("p_contact_low             = { value = 18 ", "p_contact_low             = { value = 17 "), "derived.p_contact_low: file has 17 (li.3), rule li.3 gives 18"),
        ("garbled_value", text.replace("value = 1.425 ", "value = \"1.425\" "), "value of nrow_top has the wrong type"),
    ];
    for (name, changed, expected) in cases {
        assert_ne!(changed, text, "{}: the case changes nothing", name);
        let path = folder.join(format!("{}.toml", name));
        std::fs::write(&path, changed).unwrap();
        let out = scratch(&format!("cell_template_{}", name));
        let words: Vec<String> = ["cell", "cells/inv_1.sp", "--template", path.to_str().unwrap(), "--out", out.to_str().unwrap()]
            .iter()
            .map(|word| word.to_string())
            .collect();
        refused_in(&out, name, &words, &[], expected);
    }
}

#[test]
fn invariants_refuse_missing_views() {
    let (passed, _, stderr) = yolt(&["invariants", "cells/inv_1.sp", "--build", "target/test-cli/nobuild"]);
    assert!(!passed);
    assert!(stderr.contains("target/test-cli/nobuild/views/sch/yolt__inv_1.sch"), "{}", stderr);
    let (passed, _, stderr) = yolt(&["invariants", "--build", "build"]);
    assert!(!passed);
    assert!(stderr.contains("no cell source given"), "{}", stderr);
    let (passed, _, stderr) = yolt(&["same-files", "target/test-cli/nobuild"]);
    assert!(!passed);
    assert!(stderr.contains("usage: yolt same-files DIR DIR"), "{}", stderr);
}

// ---------------------------------------------------------------------------
// Calibration options, refused before any simulation
// ---------------------------------------------------------------------------

fn calibrate_refused(name: &str, arguments: &[&str], environment: &[(&str, &str)], expected: &str) {
    let folder = scratch(name);
    let report = folder.join("calibration.md").display().to_string();
    let mut words = vec!["calibrate".to_string()];
    words.extend(arguments.iter().map(|word| word.replace("REPORT", &report)));
    words.extend(["--runs".to_string(), folder.join("runs").display().to_string()]);
    refused_in(&folder, name, &words, environment, expected);
}

#[test]
fn calibrate_options() {
    let netlist = "tests/cases/calibration/inverter.spice";
    calibrate_refused("cal_no_commit", &[netlist, "--out", "REPORT"], &[], "--out needs --commit");
    calibrate_refused("cal_empty_commit", &[netlist, "--out", "REPORT", "--commit", ""], &[], "--commit needs a commit name");
    calibrate_refused("cal_commit_alone", &[netlist, "--commit", "abc1234"], &[], "--commit names the commit in the report");
    calibrate_refused("cal_bench_out", &[netlist, "--bench", "--out", "REPORT", "--commit", "abc1234"], &[], "--bench writes no report");
    calibrate_refused("cal_zero_workers", &[netlist, "-j", "0"], &[], "-j needs a positive count");
    calibrate_refused("cal_two_netlists", &[netlist, netlist], &[], "one netlist only");
    calibrate_refused("cal_no_netlist", &["-j", "2"], &[], "no netlist given");
    calibrate_refused("cal_missing_netlist", &["tests/cases/calibration/nokit.spice"], &[], "nokit.spice");
    calibrate_refused("cal_wrong_circuit", &["tests/cases/netlist/inv_1.spice"], &[], "no subcircuit calibration_inverter");
    calibrate_refused("cal_empty_kit", &[netlist], &[("PDK_ROOT", "")], "PDK_ROOT is not set");
    calibrate_refused("cal_no_kit", &[netlist], &[("PDK_ROOT", "tests/cases")], "no sky130A kit here");
}

// ---------------------------------------------------------------------------
// Characterisation and datasheets
// ---------------------------------------------------------------------------

fn char_refused(name: &str, arguments: &[&str], expected: &str) {
    char_source_refused(name, "cells/inv_1.sp", arguments, expected);
}

fn char_source_refused(name: &str, source: &str, arguments: &[&str], expected: &str) {
    let out = scratch(name);
    let runs = scratch(&format!("{}-runs", name));
    let mut words: Vec<String> = ["char", source, "--lef", "tests/cases/char/lef"].iter().map(|word| word.to_string()).collect();
    words.extend(arguments.iter().map(|word| word.to_string()));
    words.extend(["--out".to_string(), out.display().to_string(), "--runs".to_string(), runs.display().to_string()]);
    refused_in(&out, name, &words, &[], expected);
}

#[test]
fn char_refuses_bad_netlists_and_corners() {
    let garbled = "tests/cases/char/garbled";
    char_refused("char_garbled", &["--extracted", garbled], "tests/cases/char/garbled/yolt__inv_1.spice:5: '%%%' is no device");
    char_refused("char_missing", &["--extracted", "tests/cases/char/nokit"], "tests/cases/char/nokit/yolt__inv_1.spice");
    char_refused("char_wrong_model", &["--extracted", "tests/cases/char/wrong_model", "--corners", "tt_027C_1v80"], "nokit_nfet");
    char_refused("char_unknown_corner", &["--extracted", garbled, "--corners", "nokit_corner"], "no corner nokit_corner");
    char_refused("char_empty_corner", &["--corners", "tt_027C_1v80,"], "--corners needs names");
    char_refused("char_no_corners", &["--limits", "tests/cases/char/no_corner.toml"], "no [[corner]] entry");
    char_refused("char_no_limits", &["--limits", "tests/cases/char/nokit.toml"], "nokit.toml");
    char_refused("char_zero_workers", &["-j", "0"], "-j needs a positive count");
    char_refused("char_no_lef", &["--lef", "tests/cases/char/nokit"], "tests/cases/char/nokit/yolt__inv_1.lef");
}

#[test]
fn char_refuses_a_storage_line_clocked_on_no_input() {
    let arguments = ["--extracted", "tests/cases/char/good", "--corners", "tt_027C_1v80"];
    char_source_refused("char_clock_not_input", "tests/cases/char/clock_not_input.sp", &arguments, "clocked_on reads 'GATE', which is no input port of yolt__tspcff_1");
}

#[test]
fn char_refuses_a_function_the_devices_do_not_compute() {
    let arguments = ["--extracted", "tests/cases/char/good", "--corners", "tt_027C_1v80"];
    char_source_refused("char_follower", "tests/cases/char/follower.sp", &arguments, "output Y stays at 0.000 V after A rises with no other input, where the function gives 1");
}

#[test]
fn datasheet_refuses_missing_options() {
    let out = scratch("datasheet");
    let page = out.join("inv_1.md").display().to_string();
    let base = ["datasheet", "cells/inv_1.sp"];
    let words = |extra: &[&str]| -> Vec<String> { base.iter().chain(extra).map(|word| word.to_string()).collect() };
    refused_in(&out, "no_kit", &words(&["--out", &page, "--commit", "abc1234"]), &[], "datasheet needs --kit");
    refused_in(&out, "no_commit", &words(&["--kit", "sky130_fd_sc_hd__inv_1", "--out", &page]), &[], "datasheet needs --commit");
    refused_in(&out, "no_out", &words(&["--kit", "sky130_fd_sc_hd__inv_1", "--commit", "abc1234"]), &[], "datasheet needs --out");
    let unknown = words(&["--kit", "sky130_fd_sc_hd__inv_1", "--out", &page, "--commit", "abc1234", "--corners", "nokit_corner"]);
    refused_in(&out, "unknown_corner", &unknown, &[], "no corner nokit_corner");
    let kit_missing = words(&["--kit", "nokit_inv_1", "--out", &page, "--commit", "abc1234", "--lef", "tests/cases/char/lef"]);
    refused_in(&out, "unknown_kit_cell", &kit_missing, &[], "no SIZE for MACRO nokit_inv_1");
}

// A pair extracted otherwise than its devices call for is refused before anything is simulated.
fn datasheet_pair_refused(name: &str, cell: &str, kit: &str, extracted: &str, kit_extracted: &str, expected: &[&str]) {
    let out = scratch(name);
    let page = out.join(format!("{}.md", cell)).display().to_string();
    let runs = scratch(&format!("{}-runs", name)).display().to_string();
    let words: Vec<String> = [
        "datasheet",
        &format!("cells/{}.sp", cell),
        "--kit",
        kit,
        "--out",
        &page,
        "--commit",
        "abc1234",
        "--lef",
        "tests/cases/char/lef",
        "--extracted",
        &format!("tests/cases/datasheet/{}", extracted),
        "--kit-extracted",
        &format!("tests/cases/datasheet/{}/kit", kit_extracted),
        "--runs",
        &runs,
    ]
    .iter()
    .map(|word| word.to_string())
    .collect();
    for line in expected {
        refused_in(&out, name, &words, &[], line);
    }
}

#[test]
fn datasheet_refuses_a_pair_extracted_unlike() {
    let inverter = "sky130_fd_sc_hd__inv_1";
    let both = "Both hold a MOS device, so both must be extracted with R and C (signoff's parasitics = \"rc\").";
    datasheet_pair_refused(
        "pair_ours_rc",
        "inv_1",
        inverter,
        "rc",
        "c",
        &[
            "yolt__inv_1 and sky130_fd_sc_hd__inv_1 are extracted unlike: yolt__inv_1 with R and C (10 wire resistors in tests/cases/datasheet/rc/yolt__inv_1.spice), \
             and sky130_fd_sc_hd__inv_1 with C only (no wire resistor in tests/cases/datasheet/c/kit/sky130_fd_sc_hd__inv_1.spice).",
            both,
        ],
    );
    datasheet_pair_refused("pair_kit_rc", "inv_1", inverter, "c", "rc", &["are extracted unlike: yolt__inv_1 with C only", both]);
    datasheet_pair_refused("pair_both_c", "inv_1", inverter, "c", "c", &["are both extracted with C only", both]);
}

#[test]
fn datasheet_refuses_resistors_where_c_only_is_due() {
    let tie = "sky130_fd_sc_hd__conb_1";
    let due = "sky130_fd_sc_hd__conb_1 holds no MOS device, so both must be extracted with C only (signoff's parasitics = \"c\").";
    datasheet_pair_refused("tie_ours_rc", "conb_1", tie, "rc", "c", &["yolt__conb_1 with R and C (21 wire resistors in ", due]);
    datasheet_pair_refused("tie_kit_rc", "conb_1", tie, "c", "rc", &["sky130_fd_sc_hd__conb_1 with R and C (4 wire resistors in ", due]);
    datasheet_pair_refused("tie_both_rc", "conb_1", tie, "rc", "rc", &["are both extracted with R and C", due]);
    datasheet_pair_refused("tie_no_kit", "conb_1", tie, "c", "none", &["tests/cases/datasheet/none/kit/sky130_fd_sc_hd__conb_1.spice"]);
}

#[test]
fn extraction_of_a_pair_follows_the_devices() {
    let kit = "tests/cases/datasheet/kit.spice";
    for (cell, kit_cell, expected) in [
        ("inv_1", "sky130_fd_sc_hd__inv_1", "rc"),
        ("conb_1", "sky130_fd_sc_hd__conb_1", "c"),
        ("tap_1", "sky130_fd_sc_hd__inv_1", "c"),
        ("tap_1", "sky130_fd_sc_hd__tapvpwrvgnd_1", "c"),
    ] {
        let (passed, stdout, stderr) = yolt(&["extraction", &format!("cells/{}.sp", cell), kit_cell, "--kit-netlist", kit]);
        assert!(passed, "{} {}: {}", cell, kit_cell, stderr);
        assert_eq!(stdout, format!("{}\n", expected), "{} {}", cell, kit_cell);
    }
    let (passed, stdout, stderr) = yolt(&["extraction", "cells/inv_4.sp", "sky130_fd_sc_hd__inv_4"]);
    assert!(passed && stdout == "rc\n", "{}", stderr);
    let (passed, stdout, stderr) = yolt(&["extraction", "cells/conb_1.sp", "sky130_fd_sc_hd__conb_1"]);
    assert!(passed && stdout == "c\n", "{}", stderr);

    for (arguments, expected) in [
        (vec!["cells/inv_1.sp", "sky130_fd_sc_hd__inv_9", "--kit-netlist", kit], "tests/cases/datasheet/kit.spice: no subcircuit sky130_fd_sc_hd__inv_9"),
        (vec!["cells/inv_1.sp", "sky130_fd_sc_hd__inv_1", "--kit-netlist", "tests/cases/datasheet/none.spice"], "tests/cases/datasheet/none.spice"),
        (vec!["cells/inv_9.sp", "sky130_fd_sc_hd__inv_1", "--kit-netlist", kit], "cells/inv_9.sp"),
        (vec!["tests/cases/bad/garbled.sp", "sky130_fd_sc_hd__inv_1", "--kit-netlist", kit], "device 'XMN' needs four terminals"),
        (vec!["cells/inv_1.sp"], "extraction needs a cell source and a kit cell"),
        (vec!["cells/inv_1.sp", "sky130_fd_sc_hd__inv_1", "--kit-netlist"], "--kit-netlist needs a value"),
    ] {
        let mut words = vec!["extraction"];
        words.extend(arguments.iter());
        let (passed, stdout, stderr) = yolt(&words);
        assert!(!passed && stdout.is_empty() && stderr.contains(expected), "{:?}: {}", arguments, stderr);
    }
    let output = Command::new(env!("CARGO_BIN_EXE_yolt"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["extraction", "cells/inv_1.sp", "sky130_fd_sc_hd__inv_1"])
        .env("PDK_ROOT", "")
        .output()
        .unwrap();
    assert!(!output.status.success() && String::from_utf8_lossy(&output.stderr).contains("PDK_ROOT is not set"));
}
