// ---------------------------------------------------------------------------
// calibrate.rs: reference inverter swept over process and temperature
// ---------------------------------------------------------------------------

use super::ngspice::{Session, Setup};
use super::pool;
use crate::cdl;
use crate::error::{Error, Result};
use crate::netlist;
use std::fmt::Write;
use std::path::Path;
use std::time::Instant;

pub const PROCESSES:    [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
pub const TEMPERATURES: [f64; 3]  = [-40.0, 27.0, 125.0];

pub const SUBCKT:      &str = "calibration_inverter";
pub const PORTS:       [&str; 4] = ["IN", "OUT", "VDD", "VSS"];
const BARE_SUBCKT:     &str = "calibration_inverter_bare";
const JUNCTION_KEYS:   [&str; 4] = ["ad", "as", "pd", "ps"];

// Bench values
const SUPPLY_V:        f64 = 1.8;
const LOAD:            &str = "10f";
const DC_STEP_V:       f64 = 0.002;
const EDGE:            &str = "50p";
const TRAN_STEP:       &str = "1p";
const TRAN_STOP:       &str = "12n";
const LOW_SHARE:       f64 = 0.2;
const HIGH_SHARE:      f64 = 0.8;

// Published figures: Introduction to Analog IC Design, chapter 5 (range, tt points) and chapter 3, section 3.1
const PUBLISHED_RANGE_V:  (f64, f64) = (0.786, 1.034);
const PUBLISHED_TT_V:     [(f64, f64); 3] = [(-40.0, 0.8530), (27.0, 0.900227), (125.0, 0.9709)];
const CLAIMED_SHORTENING: f64 = 20.0;
const NEAR_CLAIM_POINTS:  f64 = 5.0;

// ---------------------------------------------------------------------------
// Reference netlist
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Inverter {
    pub full: String,
    pub bare: String,
}

// The devices of the reference inverter: model, then drain, gate, source and body
const DEVICES: [(&str, [&str; 4]); 2] = [
    ("sky130_fd_pr__pfet_01v8", ["OUT", "IN", "VDD", "VDD"]),
    ("sky130_fd_pr__nfet_01v8", ["OUT", "IN", "VSS", "VSS"]),
];
const SIZES: [(&str, f64, bool); 5] = [("W", 1.0, true), ("L", 0.15, true), ("nf", 1.0, true), ("mult", 1.0, false), ("m", 1.0, false)];
const XSCHEM_KEYS: [&str; 14] = ["L", "W", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult", "m"];

// One device line: it must be one of DEVICES as xschem writes it. Returns the model and the line without ad/as/pd/ps.
fn check_device(path: &Path, line: usize, words: &[String]) -> Result<(&'static str, String)> {
    let name = &words[0];
    if !name.to_ascii_lowercase().starts_with('x') || words.len() < 6 {
        return Err(Error::at(path, line, format!("'{}' is not a four-terminal device of the kit", name)));
    }
    let (model, terminals) = DEVICES
        .iter()
        .find(|(model, _)| words[5].eq_ignore_ascii_case(model))
        .ok_or_else(|| Error::at(path, line, format!("device {} is a {}, not one of the reference inverter's models", name, words[5])))?;
    let connected = words[1..5].iter().zip(terminals.iter()).all(|(word, terminal)| word.eq_ignore_ascii_case(terminal));
    if !connected {
        return Err(Error::at(path, line, format!("device {} must connect {} as drain, gate, source and body", name, terminals.join(" "))));
    }

    let given = crate::netlist::parameters(&words[6..]).map_err(|message| Error::at(path, line, format!("device {}: {}", name, message)))?;
    let mut values: Vec<(&str, &str)> = Vec::new();
    for (key, value) in &given {
        let known = XSCHEM_KEYS
            .iter()
            .find(|known| key.eq_ignore_ascii_case(known))
            .ok_or_else(|| Error::at(path, line, format!("device {}: xschem writes no parameter '{}'", name, key)))?;
        values.push((known, value));
    }
    for key in JUNCTION_KEYS {
        if !values.iter().any(|(seen, _)| *seen == key) {
            return Err(Error::at(path, line, format!("device {} has no {}; xschem writes ad, as, pd and ps", name, key)));
        }
    }
    for (key, expected, required) in SIZES {
        match values.iter().find(|(seen, _)| *seen == key) {
            Some((_, value)) => {
                let matches = if key == "W" || key == "L" {
                    crate::netlist::length_nm(value) == Ok((expected * 1000.0).round() as i64)
                } else {
                    crate::netlist::count(value) == Ok(expected as i64)
                };
                if !matches {
                    return Err(Error::at(path, line, format!("device {}: {} = {} where the reference inverter has {}", name, key, value, expected)));
                }
            }
            None if required => return Err(Error::at(path, line, format!("device {} has no {}", name, key))),
            None => {}
        }
    }
    let kept: Vec<&str> = words.iter().filter(|word| !is_junction(word)).map(String::as_str).collect();
    Ok((model, kept.join(" ")))
}

// The inverter subcircuit as xschem wrote it, and a copy with ad, as, pd and ps removed from every device.
pub fn read_inverter(path: &Path, text: &str) -> Result<Inverter> {
    let mut found: Option<(Vec<String>, Vec<String>, Vec<&str>)> = None;
    let mut inside = false;
    for (line, logical) in netlist::logical_lines(text) {
        let words = cdl::split_words(&logical);
        let Some(first) = words.first().map(|word| word.to_ascii_lowercase()) else { continue };
        if first.starts_with('*') {
            continue;
        }
        let names_it = words.get(1).is_some_and(|name| name.eq_ignore_ascii_case(SUBCKT));
        match first.as_str() {
            ".subckt" if names_it => {
                if found.is_some() {
                    return Err(Error::at(path, line, format!("a second definition of {}", SUBCKT)));
                }
                let ports_match = words.len() == 2 + PORTS.len() && words[2..].iter().zip(PORTS).all(|(word, port)| word.eq_ignore_ascii_case(port));
                if !ports_match {
                    return Err(Error::at(path, line, format!("{} must have the ports {}", SUBCKT, PORTS.join(" "))));
                }
                inside = true;
                found = Some((Vec::new(), Vec::new(), Vec::new()));
            }
            ".ends" if inside => inside = false,
            _ if inside => {
                let (full, bare, models) = found.as_mut().expect("set at .subckt");
                let (model, kept) = check_device(path, line, &words)?;
                if models.contains(&model) {
                    return Err(Error::at(path, line, format!("a second {} in {}", model, SUBCKT)));
                }
                models.push(model);
                full.push(words.join(" "));
                bare.push(kept);
            }
            _ => {}
        }
    }
    if inside {
        return Err(Error::new(format!("{}: {} has no .ends", path.display(), SUBCKT)));
    }
    let (full, bare, models) = found.ok_or_else(|| Error::new(format!("{}: no subcircuit {}", path.display(), SUBCKT)))?;
    for (model, _) in DEVICES {
        if !models.contains(&model) {
            return Err(Error::new(format!("{}: {} has no {}", path.display(), SUBCKT, model)));
        }
    }
    let block = |name: &str, devices: &[String]| format!(".subckt {} {}\n{}\n.ends", name, PORTS.join(" "), devices.join("\n"));
    Ok(Inverter { full: block(SUBCKT, &full), bare: block(BARE_SUBCKT, &bare) })
}

fn is_junction(word: &str) -> bool {
    match word.split_once('=') {
        Some((key, _)) => JUNCTION_KEYS.iter().any(|known| key.eq_ignore_ascii_case(known)),
        None => false,
    }
}

fn testbench(inverter: &Inverter) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "{}\n{}", inverter.full, inverter.bare);
    let _ = writeln!(text, "VDD vdd 0 {}", SUPPLY_V);
    let _ = writeln!(text, "VSS vss 0 0");
    let _ = writeln!(text, "VIN in 0 PULSE(0 {} 1n {} {} 5n 10n)", SUPPLY_V, EDGE, EDGE);
    let _ = writeln!(text, "Xfull in out vdd vss {}", SUBCKT);
    let _ = writeln!(text, "CFULL out 0 {}", LOAD);
    let _ = writeln!(text, "Xbare in out_bare vdd vss {}", BARE_SUBCKT);
    let _ = writeln!(text, "CBARE out_bare 0 {}", LOAD);
    text
}

// ---------------------------------------------------------------------------
// Measurement
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub process:     String,
    pub temperature: f64,
    pub vsp_v:       f64,
    pub rise_s:      f64,
    pub fall_s:      f64,
    pub rise_bare_s: f64,
    pub fall_bare_s: f64,
}

impl Point {
    pub fn rise_shortening(&self) -> f64 {
        shortening(self.rise_s, self.rise_bare_s)
    }

    pub fn fall_shortening(&self) -> f64 {
        shortening(self.fall_s, self.fall_bare_s)
    }
}

pub fn shortening(with: f64, without: f64) -> f64 {
    (with - without) / with * 100.0
}

fn transition(session: &mut Session, name: &str, node: &str, edge: &str) -> Result<f64> {
    let (low, high) = (LOW_SHARE * SUPPLY_V, HIGH_SHARE * SUPPLY_V);
    let (start, end) = if edge == "rise" { (low, high) } else { (high, low) };
    let value = session.measure(&format!(
        "meas tran {} trig v({}) val={} {}=1 targ v({}) val={} {}=1",
        name, node, start, edge, node, end, edge
    ))?;
    if value <= 0.0 {
        return Err(Error::new(format!("{}: a transition time of {} s", name, value)));
    }
    Ok(value)
}

pub fn measure(session: &mut Session, process: &str, temperature: f64) -> Result<Point> {
    session.set_temperature(temperature)?;
    session.run(&format!("dc vin 0 {} {}", SUPPLY_V, DC_STEP_V))?;
    let vsp_v = session.measure("meas dc vsp when v(out)=v(in)")?;
    if !(0.0..SUPPLY_V).contains(&vsp_v) {
        return Err(Error::new(format!("{} {} C: switching threshold {} V lies outside the supply", process, temperature, vsp_v)));
    }
    session.run(&format!("tran {} {}", TRAN_STEP, TRAN_STOP))?;
    Ok(Point {
        process: process.to_string(),
        temperature,
        vsp_v,
        rise_s: transition(session, "rise", "out", "rise")?,
        fall_s: transition(session, "fall", "out", "fall")?,
        rise_bare_s: transition(session, "rise_bare", "out_bare", "rise")?,
        fall_bare_s: transition(session, "fall_bare", "out_bare", "fall")?,
    })
}

// One session per process corner, temperature changed in place; or, for the benchmark, one per pair.
pub struct Sweep {
    pub points:  Vec<Point>,
    pub version: String,
}

pub fn sweep(setup: &Setup, inverter: &Inverter, root: &Path, workers: usize, per_point: bool) -> Result<Sweep> {
    let circuit = testbench(inverter);
    let jobs: Vec<(&str, Vec<f64>)> = if per_point {
        PROCESSES.iter().flat_map(|process| TEMPERATURES.iter().map(move |t| (*process, vec![*t]))).collect()
    } else {
        PROCESSES.iter().map(|process| (*process, TEMPERATURES.to_vec())).collect()
    };
    let results = pool::run(&jobs, workers, root, |(process, temperatures), folder| {
        let mut session = Session::start(setup, folder, &format!("calibration_{}", process), process, &circuit)?;
        let version = session.version()?;
        let mut points = Vec::new();
        for temperature in temperatures {
            points.push(measure(&mut session, process, *temperature)?);
        }
        session.finish()?;
        Ok((version, points))
    })?;
    let version = results.first().map(|(version, _)| version.clone()).unwrap_or_default();
    Ok(Sweep { points: results.into_iter().flat_map(|(_, points)| points).collect(), version })
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

pub struct Provenance {
    pub command: String,
    pub commit:  String,
    pub version: String,
    pub models:  String,
}

fn ps(seconds: f64) -> String {
    format!("{:.1}", seconds * 1e12)
}

fn pair(point: &Point) -> String {
    format!("{} at {} C", point.process, point.temperature)
}

fn extreme<'a>(points: &'a [Point], key: impl Fn(&Point) -> f64, greatest: bool) -> &'a Point {
    let mut best = &points[0];
    for point in &points[1..] {
        let better = if greatest { key(point) > key(best) } else { key(point) < key(best) };
        if better {
            best = point;
        }
    }
    best
}

// A Markdown table with its columns padded; a heading that starts with '>' is right-aligned.
fn table(text: &mut String, headings: &[&str], rows: &[Vec<String>]) {
    let right: Vec<bool> = headings.iter().map(|heading| heading.starts_with('>')).collect();
    let names: Vec<&str> = headings.iter().map(|heading| heading.trim_start_matches('>')).collect();
    let widths: Vec<usize> = (0..names.len())
        .map(|column| rows.iter().map(|row| row[column].chars().count()).chain([names[column].len(), 3]).max().unwrap_or(3))
        .collect();
    let line = |cells: Vec<String>| {
        let padded: Vec<String> = cells
            .iter()
            .enumerate()
            .map(|(column, cell)| if right[column] { format!("{:>1$}", cell, widths[column]) } else { format!("{:<1$}", cell, widths[column]) })
            .collect();
        format!("| {} |\n", padded.join(" | "))
    };
    text.push_str(&line(names.iter().map(|name| name.to_string()).collect()));
    let rules: Vec<String> = (0..names.len())
        .map(|column| if right[column] { format!("{}:", "-".repeat(widths[column] + 1)) } else { "-".repeat(widths[column] + 2) })
        .collect();
    text.push_str(&format!("|{}|\n", rules.join("|")));
    for row in rows {
        text.push_str(&line(row.clone()));
    }
    text.push('\n');
}

pub fn report(points: &[Point], provenance: &Provenance) -> Result<String> {
    let pairs = PROCESSES.len() * TEMPERATURES.len();
    if points.len() != pairs {
        return Err(Error::new(format!("the report needs {} pairs, not {}", pairs, points.len())));
    }
    let find = |process: &str, temperature: f64| {
        points
            .iter()
            .find(|point| point.process == process && point.temperature == temperature)
            .ok_or_else(|| Error::new(format!("no {} point at {} C", process, temperature)))
    };
    let mut text = String::new();
    text.push_str("<!-- Generated by yolt calibrate (make calibrate) from src/char/calibrate.rs; do not edit. -->\n");
    text.push_str("# Calibration of the simulation set-up\n\n");

    // Circuit
    text.push_str("## 1. Reference inverter\n\n");
    text.push_str(
        "Before any Yolt cell is characterised, the project's ngspice set-up is checked against the reference inverter of\n\
         *Introduction to Analog IC Design*, chapter 3. The inverter is drawn in `xschem/calibration_inverter.sch` with the\n\
         kit's four-terminal symbols and netlisted by xschem, which writes ad, as, pd and ps from W and nf. The circuit is\n\
         given in the table below.\n\n",
    );
    let load = LOAD.trim_end_matches('f');
    table(
        &mut text,
        &["item", "value"],
        &[
            vec!["pull-up".into(), "sky130_fd_pr__pfet_01v8, W = 1 um, L = 0.15 um, nf = 1".into()],
            vec!["pull-down".into(), "sky130_fd_pr__nfet_01v8, W = 1 um, L = 0.15 um, nf = 1".into()],
            vec!["supply".into(), format!("{} V on VDD, VSS held at 0 V by a source", SUPPLY_V)],
            vec!["load".into(), format!("{} fF on OUT", load)],
            vec!["models".into(), format!("`{}`", provenance.models)],
        ],
    );

    // Method
    text.push_str("## 2. Method\n\n");
    text.push_str(
        "Each process corner is simulated in one ngspice session driven by `yolt` over a pipe. The models are loaded once\n\
         per session, and the temperature is changed in place (`option temp`) before each analysis. The figures are\n\
         measured as listed below.\n\n",
    );
    let (low, high) = (LOW_SHARE * SUPPLY_V, HIGH_SHARE * SUPPLY_V);
    let edge = EDGE.trim_end_matches('p');
    table(
        &mut text,
        &["figure", "measurement"],
        &[
            vec![
                "switching threshold".into(),
                format!("DC sweep of IN from 0 to {} V in {:.0} mV steps, IN where V(OUT) = V(IN)", SUPPLY_V, DC_STEP_V * 1e3),
            ],
            vec![
                "fall time".into(),
                format!("IN rises in {} ps at 1 ns, OUT from {:.2} V to {:.2} V ({:.0} % to {:.0} % of the supply)", edge, high, low, HIGH_SHARE * 100.0, LOW_SHARE * 100.0),
            ],
            vec![
                "rise time".into(),
                format!("IN falls in {} ps at 6.05 ns, OUT from {:.2} V to {:.2} V ({:.0} % to {:.0} % of the supply)", edge, low, high, LOW_SHARE * 100.0, HIGH_SHARE * 100.0),
            ],
            vec![
                "without ad/as/pd/ps".into(),
                format!("a copy of the inverter on the same input with its own {} fF load, whose devices lack ad, as, pd and ps, so that the model's default of 0 applies", load),
            ],
            vec!["shortening".into(), "(time with - time without) / time with, in per cent".into()],
        ],
    );
    text.push_str(&format!(
        "The transient runs to {} ns with a step of {} ps.\n\n",
        TRAN_STOP.trim_end_matches('n'),
        TRAN_STEP.trim_end_matches('p')
    ));

    // Results
    text.push_str("## 3. Results\n\n");
    text.push_str(&format!(
        "The fifteen pairs below were simulated by `{}` at commit {} with {}. Times are in ps.\n\n",
        provenance.command, provenance.commit, provenance.version
    ));
    let rows: Vec<Vec<String>> = points
        .iter()
        .map(|point| {
            vec![
                point.process.clone(),
                format!("{}", point.temperature),
                format!("{:.4}", point.vsp_v),
                ps(point.rise_s),
                ps(point.fall_s),
                ps(point.rise_bare_s),
                ps(point.fall_bare_s),
                format!("{:.1}", point.rise_shortening()),
                format!("{:.1}", point.fall_shortening()),
            ]
        })
        .collect();
    table(
        &mut text,
        &[
            "process",
            ">temperature (C)",
            ">threshold (V)",
            ">rise",
            ">fall",
            ">rise without",
            ">fall without",
            ">rise shortening (%)",
            ">fall shortening (%)",
        ],
        &rows,
    );

    // Published figures
    text.push_str("## 4. Comparison with the published figures\n\n");
    text.push_str(
        "The published thresholds come from *Introduction to Analog IC Design*, chapter 5, and the claimed shortening from\n\
         chapter 3, section 3.1. Each published threshold is set beside the figure found at the same pair in the table\n\
         below.\n\n",
    );
    let mut published: Vec<(&str, f64, &Point)> = vec![
        ("least of the fifteen", PUBLISHED_RANGE_V.0, find("sf", -40.0)?),
        ("greatest of the fifteen", PUBLISHED_RANGE_V.1, find("fs", 125.0)?),
    ];
    for (temperature, value) in PUBLISHED_TT_V {
        published.push(("tt", value, find("tt", temperature)?));
    }
    let rows: Vec<Vec<String>> = published
        .iter()
        .map(|(figure, value, point)| {
            vec![figure.to_string(), pair(point), format!("{:.4}", value), format!("{:.4}", point.vsp_v), format!("{:+.4}", point.vsp_v - value)]
        })
        .collect();
    table(&mut text, &["published figure", "pair", ">published (V)", ">found (V)", ">difference (V)"], &rows);

    let least = extreme(points, |point| point.vsp_v, false);
    let greatest = extreme(points, |point| point.vsp_v, true);
    let differences: Vec<f64> = published.iter().map(|(_, value, point)| point.vsp_v - value).collect();
    let smallest = differences.iter().cloned().fold(f64::INFINITY, f64::min);
    let largest = differences.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    text.push_str(&format!(
        "The thresholds found range from {:.4} V ({}) to {:.4} V ({}), and differ from the five published figures by\n\
         {:+.3} V to {:+.3} V. ",
        least.vsp_v,
        pair(least),
        greatest.vsp_v,
        pair(greatest),
        smallest,
        largest
    ));
    let outside: Vec<String> = points
        .iter()
        .filter(|point| point.vsp_v < PUBLISHED_RANGE_V.0 || point.vsp_v > PUBLISHED_RANGE_V.1)
        .map(|point| format!("{} ({:.4} V)", pair(point), point.vsp_v))
        .collect();
    if outside.is_empty() {
        text.push_str(&format!("All fifteen lie inside the published range of {:.3} to {:.3} V. ", PUBLISHED_RANGE_V.0, PUBLISHED_RANGE_V.1));
    } else {
        text.push_str(&format!(
            "{} of the fifteen lie outside the published range of {:.3} to {:.3} V: {}. ",
            outside.len(),
            PUBLISHED_RANGE_V.0,
            PUBLISHED_RANGE_V.1,
            outside.join(", ")
        ));
    }
    text.push_str("The range is a reference and not a gate.\n\n");

    let shortenings: Vec<f64> = points.iter().flat_map(|point| [point.rise_shortening(), point.fall_shortening()]).collect();
    let low = shortenings.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = shortenings.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let far = shortenings.iter().filter(|value| (*value - CLAIMED_SHORTENING).abs() > NEAR_CLAIM_POINTS).count();
    text.push_str(&format!(
        "Without ad, as, pd and ps the transition times are {:.1} % to {:.1} % shorter, against the claimed shortening of\n\
         about {:.0} %. {} of the {} transition times differ from the claim by more than {:.0} percentage points. The\n\
         chapter states neither the load nor the definition of transition time behind its figure.\n",
        low,
        high,
        CLAIMED_SHORTENING,
        far,
        shortenings.len(),
        NEAR_CLAIM_POINTS
    ));
    Ok(text)
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

// A report names the command that made it and the commit it was made at.
pub struct Report {
    pub path:    std::path::PathBuf,
    pub command: String,
    pub commit:  String,
}

pub fn run(netlist: &Path, workers: usize, runs: &Path, report_to: Option<Report>, bench: bool) -> Result<()> {
    let inverter = read_inverter(netlist, &crate::error::read_text(netlist)?)?;
    let setup = Setup::kit()?;

    if bench {
        return run_bench(&setup, &inverter, runs, workers);
    }

    let sweep = sweep(&setup, &inverter, runs, workers, false)?;
    for point in &sweep.points {
        println!(
            "calibrate: {:<3} {:>5} C  vsp {:.4} V  rise {} ps  fall {} ps  without ad/as/pd/ps: rise {} ps  fall {} ps",
            point.process,
            point.temperature,
            point.vsp_v,
            ps(point.rise_s),
            ps(point.fall_s),
            ps(point.rise_bare_s),
            ps(point.fall_bare_s)
        );
    }
    if let Some(report_to) = report_to {
        let provenance = Provenance {
            command: report_to.command,
            commit: report_to.commit,
            version: sweep.version.clone(),
            models: crate::tech_label(&setup.models),
        };
        crate::error::write_file(&report_to.path, report(&sweep.points, &provenance)?.as_bytes())?;
        println!("calibrate: wrote {}", report_to.path.display());
    }
    Ok(())
}

// Models loaded once per session against one ngspice per point, on the same workers.
fn run_bench(setup: &Setup, inverter: &Inverter, runs: &Path, workers: usize) -> Result<()> {
    let mut timed = Vec::new();
    for per_point in [false, true] {
        let starts = super::ngspice::starts();
        let clock = Instant::now();
        let sweep = sweep(setup, inverter, runs, workers, per_point)?;
        timed.push((sweep, super::ngspice::starts() - starts, clock.elapsed().as_secs_f64()));
    }
    let (sessions, session_starts, session_time) = &timed[0];
    let (points, point_starts, point_time) = &timed[1];
    println!("calibrate bench: {} pairs on {} workers", sessions.points.len(), workers);
    println!("calibrate bench: one session per corner  {:>3} ngspice starts  {:>7.1} s", session_starts, session_time);
    println!("calibrate bench: one ngspice per pair    {:>3} ngspice starts  {:>7.1} s", point_starts, point_time);
    println!(
        "calibrate bench: ratio per pair / per session  starts {:.2}  wall time {:.2}",
        *point_starts as f64 / *session_starts as f64,
        point_time / session_time
    );
    let mut threshold: f64 = 0.0;
    let mut time: f64 = 0.0;
    for (a, b) in sessions.points.iter().zip(&points.points) {
        threshold = threshold.max((a.vsp_v - b.vsp_v).abs());
        for (x, y) in [(a.rise_s, b.rise_s), (a.fall_s, b.fall_s), (a.rise_bare_s, b.rise_bare_s), (a.fall_bare_s, b.fall_bare_s)] {
            time = time.max((x - y).abs());
        }
    }
    println!("calibrate bench: largest difference between the two sweeps  threshold {:.3e} V  time {:.3e} s", threshold, time);
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::process::Command;

    // The reference inverter as xschem exports it
    static EXPORTED: std::sync::LazyLock<String> =
        std::sync::LazyLock::new(|| std::fs::read_to_string(root().join("tests/cases/calibration/inverter.spice")).unwrap());

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn path() -> &'static Path {
        Path::new("calibration_inverter.spice")
    }

    // -----------------------------------------------------------------
    // Reference netlist
    // -----------------------------------------------------------------

    #[test]
    fn bare_copy_drops_the_four_junction_parameters() {
        let inverter = read_inverter(path(), &EXPORTED).unwrap();
        assert!(inverter.full.starts_with(".subckt calibration_inverter IN OUT VDD VSS\n"));
        assert!(inverter.bare.starts_with(".subckt calibration_inverter_bare IN OUT VDD VSS\n"));
        for key in ["ad=", "as=", "pd=", "ps="] {
            assert_eq!(inverter.full.matches(&format!(" {}", key)).count(), 2, "{}", key);
            assert_eq!(inverter.bare.matches(&format!(" {}", key)).count(), 0, "{}", key);
        }
        assert_eq!(inverter.bare.matches("nrd='0.29 / W'").count(), 2);
        assert_eq!(inverter.bare.matches("W=1 nf=1 nrd=").count(), 2, "{}", inverter.bare);
    }

    #[test]
    fn refuses_netlists_it_cannot_strip() {
        let cases = [
            (EXPORTED.replacen("+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' ", "+ ", 1), "XM2 has no ps"),
            (EXPORTED.replacen(" sa=0", " ad=0 sa=0", 1), "XM2: ad is given twice"),
            (EXPORTED.replacen(" as='int((nf+2)/2) * W/nf * 0.29'", " ad=1", 1), "XM2: ad is given twice"),
            (EXPORTED.replace("IN OUT VDD VSS\n", "OUT IN VDD VSS\n"), "must have the ports IN OUT VDD VSS"),
            (EXPORTED.replace("IN OUT VDD VSS\n", "IN OUT VDD VSS VNB\n"), "must have the ports IN OUT VDD VSS"),
            (EXPORTED.replace("calibration_inverter IN", "nokit_inverter IN"), "no subcircuit calibration_inverter"),
            (format!("{}{}", *EXPORTED, *EXPORTED), "a second definition"),
            (EXPORTED.replace(".ends\n", ""), "has no .ends"),
            (EXPORTED.replace("*.PININFO", "R1 OUT VSS 1k\n*.PININFO"), "'R1' is not a four-terminal device"),
            (".subckt calibration_inverter IN OUT VDD VSS\n.ends\n".to_string(), "has no sky130_fd_pr__pfet_01v8"),
            (String::new(), "no subcircuit"),
        ];
        for (text, expected) in cases {
            let error = read_inverter(path(), &text).unwrap_err();
            assert!(error.message.contains(expected), "{} / {}", expected, error.message);
        }
    }

    #[test]
    fn refuses_any_other_circuit() {
        let third = EXPORTED.replace(".ends\n", "XM3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0\n.ends\n");
        let cases = [
            (third, "a second sky130_fd_pr__pfet_01v8"),
            (EXPORTED.replace("sky130_fd_pr__pfet_01v8 L=0.15 W=1", "sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1"), "XM2 is a sky130_fd_pr__pfet_01v8_hvt"),
            (EXPORTED.replace("sky130_fd_pr__pfet_01v8 L=0.15 W=1", "sky130_fd_pr__pfet_01v8 L=0.15 W=1.005"), "XM2: W = 1.005"),
            (EXPORTED.replace("sky130_fd_pr__nfet_01v8 L=0.15", "sky130_fd_pr__nfet_01v8 L=0.155"), "XM1: L = 0.155"),
            (EXPORTED.replace("sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1", "sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=2"), "XM1: nf = 2"),
            (EXPORTED.replace("sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1", "sky130_fd_pr__nfet_01v8 L=0.15 nf=1"), "XM1 has no W"),
            (EXPORTED.replacen("mult=1 m=1", "mult=1 m=2", 1), "XM2: m = 2"),
            (EXPORTED.replace("XM1 OUT IN VSS VSS", "XM1 OUT IN VSS VDD"), "XM1 must connect OUT IN VSS VSS"),
            (EXPORTED.replacen(" sa=0", " foo=1 sa=0", 1), "xschem writes no parameter 'foo'"),
            (EXPORTED.replacen(" sa=0", " 0.29 sa=0", 1), "expected KEY=VALUE, found '0.29'"),
        ];
        for (text, expected) in cases {
            let error = read_inverter(path(), &text).unwrap_err();
            assert!(error.message.contains(expected), "{} / {}", expected, error.message);
        }

        // names and keys in another case are the same circuit to ngspice
        let upper = EXPORTED.replace(".subckt calibration_inverter IN OUT VDD VSS", ".SUBCKT CALIBRATION_INVERTER in out vdd vss").replace(" nf=1", " NF=1.0");
        let inverter = read_inverter(path(), &upper).unwrap();
        assert!(inverter.full.starts_with(".subckt calibration_inverter IN OUT VDD VSS\n"));
    }

    // -----------------------------------------------------------------
    // Report
    // -----------------------------------------------------------------

    fn synthetic() -> Vec<Point> {
        let mut points = Vec::new();
        for (p, process) in PROCESSES.iter().enumerate() {
            for (t, temperature) in TEMPERATURES.iter().enumerate() {
                points.push(Point {
                    process:     process.to_string(),
                    temperature: *temperature,
                    vsp_v:       0.80 + 0.01 * (3 * p + t) as f64,
                    rise_s:      100e-12,
                    fall_s:      40e-12,
                    rise_bare_s: 80e-12,
                    fall_bare_s: 38e-12,
                });
            }
        }
        points
    }

    fn provenance() -> Provenance {
        Provenance { command: "yolt calibrate x.spice".into(), commit: "0000000".into(), version: "ngspice-45".into(), models: "m.lib".into() }
    }

    #[test]
    fn shortening_is_taken_from_the_time_with_parameters() {
        assert!((shortening(100.0, 80.0) - 20.0).abs() < 1e-12);
        assert!((shortening(80.0, 100.0) + 25.0).abs() < 1e-12);
    }

    #[test]
    fn extremes_in_either_order() {
        let mut points = synthetic();
        points[3].vsp_v = 0.5;
        points[9].vsp_v = 1.5;
        assert_eq!(extreme(&points, |point| point.vsp_v, false).vsp_v, 0.5);
        assert_eq!(extreme(&points, |point| point.vsp_v, true).vsp_v, 1.5);
        points.reverse();
        assert_eq!(extreme(&points, |point| point.vsp_v, false).vsp_v, 0.5);
        assert_eq!(extreme(&points, |point| point.vsp_v, true).vsp_v, 1.5);
    }

    #[test]
    fn report_lists_pairs_outside_the_range_and_far_shortenings() {
        let mut points = synthetic();
        // just past each end of the published range
        points[0].vsp_v = 0.7859;
        points[14].vsp_v = 1.0341;
        points[1].vsp_v = 0.786;
        let text = report(&points, &provenance()).unwrap();
        assert!(text.starts_with("<!-- Generated by yolt calibrate"));
        assert!(text.contains("| process | temperature (C) |"), "{}", text);
        assert!(text.contains("|---------|----------------:|"), "{}", text);
        assert!(text.contains("2 of the fifteen lie outside the published range of 0.786 to 1.034 V: tt at -40 C (0.7859 V), fs at 125 C (1.0341 V)."), "{}", text);
        assert!(text.contains("at commit 0000000 with ngspice-45"));
        // rise 20 %, fall 5 %: the fifteen falls are far from the claim
        assert!(text.contains("5.0 % to 20.0 % shorter"), "{}", text);
        assert!(text.contains("15 of the 30 transition times differ from the claim"), "{}", text);

        points[0].vsp_v = 0.786;
        points[14].vsp_v = 1.034;
        assert!(report(&points, &provenance()).unwrap().contains("All fifteen lie inside the published range"));
        points.pop();
        assert!(report(&points, &provenance()).is_err());
    }

    // -----------------------------------------------------------------
    // The driver against a plain ngspice run
    // -----------------------------------------------------------------

    fn exported_netlist(folder: &Path) -> PathBuf {
        let home = std::env::var("HOME").unwrap_or_default();
        assert!(!home.is_empty(), "HOME must be set for xschem");
        let status = Command::new(root().join("scripts/xschem-netlist"))
            .arg(root().join("xschem/calibration_inverter.sch"))
            .arg(folder)
            .current_dir(root())
            .status()
            .expect("scripts/xschem-netlist runs");
        assert!(status.success(), "scripts/xschem-netlist failed");
        folder.join("calibration_inverter.spice")
    }

    // A deck of its own with the exported inverter and, for the bare figures, devices written with zero junctions.
    fn plain_run(folder: &Path, models: &Path, netlist: &Path, temperature: f64) -> Vec<(String, f64)> {
        let folder = folder.join(format!("plain_{}", temperature));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(".spiceinit"), "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n").unwrap();
        let deck = format!(
            "* plain calibration deck\n\
             .lib {} tt\n\
             .temp {}\n\
             .include {}\n\
             .subckt zero_junctions in out vdd vss\n\
             XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.29 / W' nrs='0.29 / W'\n\
             XN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd='0.29 / W' nrs='0.29 / W'\n\
             .ends\n\
             VDD vdd 0 1.8\n\
             VSS vss 0 0\n\
             VIN in 0 PULSE(0 1.8 1n 50p 50p 5n 10n)\n\
             X1 in out vdd vss calibration_inverter\n\
             C1 out 0 10f\n\
             X2 in zout vdd vss zero_junctions\n\
             C2 zout 0 10f\n\
             .control\n\
             dc vin 0 1.8 0.002\n\
             meas dc threshold when v(out)=v(in)\n\
             tran 1p 12n\n\
             meas tran falling trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1\n\
             meas tran rising trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1\n\
             meas tran zfalling trig v(zout) val=1.44 fall=1 targ v(zout) val=0.36 fall=1\n\
             meas tran zrising trig v(zout) val=0.36 rise=1 targ v(zout) val=1.44 rise=1\n\
             quit\n\
             .endc\n\
             .end\n",
            models.display(),
            temperature,
            netlist.display()
        );
        std::fs::write(folder.join("plain.cir"), deck).unwrap();
        let output = Command::new("ngspice").args(["-b", "plain.cir"]).current_dir(&folder).output().expect("ngspice runs");
        let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        assert!(output.status.success(), "{}", text);
        let mut values = Vec::new();
        for line in text.lines() {
            let Some((name, rest)) = line.split_once('=') else { continue };
            let name = name.trim();
            if ["threshold", "falling", "rising", "zfalling", "zrising"].contains(&name) {
                values.push((name.to_string(), rest.split_whitespace().next().unwrap().parse().unwrap()));
            }
        }
        assert_eq!(values.len(), 5, "{}", text);
        values
    }

    #[test]
    fn driver_agrees_with_a_plain_ngspice_run() {
        let folder = root().join("target/test-calibration");
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let netlist = exported_netlist(&folder.join("xschem"));
        let inverter = read_inverter(&netlist, &std::fs::read_to_string(&netlist).unwrap()).unwrap();
        let setup = Setup::kit().unwrap();

        // -40 C first, so that the 27 C point is reached by a change in place
        let temperatures = [-40.0, 27.0];
        let (driven, plain) = std::thread::scope(|scope| {
            let plain: Vec<_> = temperatures
                .iter()
                .map(|temperature| {
                    let (folder, setup, netlist) = (&folder, &setup, &netlist);
                    scope.spawn(move || plain_run(folder, &setup.models, netlist, *temperature))
                })
                .collect();
            let session_folder = folder.join("session");
            std::fs::create_dir_all(&session_folder).unwrap();
            let mut session = Session::start(&setup, &session_folder, "calibration_tt", "tt", &testbench(&inverter)).unwrap();
            let driven: Vec<Point> = temperatures.iter().map(|temperature| measure(&mut session, "tt", *temperature).unwrap()).collect();
            session.finish().unwrap();
            (driven, plain.into_iter().map(|handle| handle.join().unwrap()).collect::<Vec<_>>())
        });

        for (point, values) in driven.iter().zip(&plain) {
            let value = |name: &str| values.iter().find(|(known, _)| known == name).unwrap().1;
            let within = |driven: f64, plain: f64, what: &str| {
                assert!((driven - plain).abs() <= 0.002 * plain.abs(), "{} at {} C: driver {} against plain {}", what, point.temperature, driven, plain);
            };
            assert!((point.vsp_v - value("threshold")).abs() < 0.5e-3, "threshold at {} C: {} against {}", point.temperature, point.vsp_v, value("threshold"));
            within(point.fall_s, value("falling"), "fall");
            within(point.rise_s, value("rising"), "rise");
            within(point.fall_bare_s, value("zfalling"), "fall without ad/as/pd/ps");
            within(point.rise_bare_s, value("zrising"), "rise without ad/as/pd/ps");
        }
        // the temperature moved the threshold, so the change in place took effect
        assert!(driven[1].vsp_v - driven[0].vsp_v > 0.005, "{:?}", driven);
    }
}
