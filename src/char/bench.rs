// ---------------------------------------------------------------------------
// bench.rs: testbench decks and edge measurements of cells
// ---------------------------------------------------------------------------

use super::function::{self, Sensitising};
use super::ngspice::{measured_value, Session};
use crate::error::{Error, Result};
use crate::netlist::{self, PortRole};
use std::fmt::Write;
use std::path::Path;

// Driver ramp: the slew is its 20 to 80 % time, so the whole ramp lasts slew / 0.6.
pub const SLEW_LOW:      f64 = 0.2;
pub const SLEW_HIGH:     f64 = 0.8;
pub const DELAY_SHARE:   f64 = 0.5;
pub const LEAKAGE_GMIN:  f64 = 1e-15;
pub const LEAKAGE_FLOOR: f64 = 1e-15;
const DEFAULT_GMIN:      f64 = 1e-12;
const FIRST_EDGE_S:      f64 = 50e-12;
const TAIL_S:            f64 = 10e-12;
const SETTLED_SHARE:     f64 = 0.005;
const WINDOW_TRIES:      usize = 6;
const STEP_LIMIT_S:      f64 = 5e-12;
const STEP_FLOOR_S:      f64 = 0.2e-12;
const OPTIONS:           &str = ".option method=gear reltol=1e-4 chgtol=1e-16";

// Supplies of a row cell and whether each sits at vdd
pub const SUPPLIES: [(&str, bool); 4] = [("VPWR", true), ("VPB", true), ("VGND", false), ("VNB", false)];

// ---------------------------------------------------------------------------
// Devices under test
// ---------------------------------------------------------------------------

// One cell in the deck; its nets and sources carry the tag.
#[derive(Debug, Clone)]
pub struct Dut {
    pub tag:   String,
    pub name:  String,
    pub ports: Vec<String>,
    pub text:  String,
}

impl Dut {
    pub fn net(&self, port: &str) -> String {
        format!("{}_{}", self.tag, port).to_ascii_lowercase()
    }

    pub fn source(&self, port: &str) -> String {
        format!("v{}_{}", self.tag, port).to_ascii_lowercase()
    }

    pub fn load(&self, port: &str) -> String {
        format!("cload_{}_{}", self.tag, port).to_ascii_lowercase()
    }

    pub fn role(&self, port: &str) -> Result<PortRole> {
        netlist::port_role(port).ok_or_else(|| Error::new(format!("{}: port {} is not one of the kit's port names", self.name, port)))
    }

    pub fn inputs(&self) -> Vec<String> {
        self.ports.iter().filter(|port| netlist::port_role(port) == Some(PortRole::Input)).cloned().collect()
    }
}

// The subcircuit NAME of an extracted netlist, checked: one definition with the ports of the cell, devices inside,
// and nothing outside it but comments.
pub fn read_extracted(path: &Path, name: &str, ports: &[String], tag: &str) -> Result<Dut> {
    let text = crate::error::read_text(path)?;
    let mut block: Vec<String> = Vec::new();
    let mut found: Option<Vec<String>> = None;
    let mut inside = false;
    let mut devices = 0;
    for (line, logical) in netlist::logical_lines(&text) {
        let trimmed = logical.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        match keyword.as_str() {
            ".subckt" => {
                if inside || found.is_some() {
                    return Err(Error::at(path, line, "a second .subckt; an extracted netlist holds one cell"));
                }
                if words.get(1) != Some(&name) {
                    return Err(Error::at(path, line, format!("subcircuit {} where {} is expected", words.get(1).unwrap_or(&""), name)));
                }
                let listed: Vec<String> = words[2..].iter().map(|word| word.to_string()).collect();
                let mut sorted_listed = listed.clone();
                let mut sorted_ports = ports.to_vec();
                sorted_listed.sort();
                sorted_ports.sort();
                if sorted_listed != sorted_ports {
                    return Err(Error::at(path, line, format!("ports {} where the cell has {}", listed.join(" "), ports.join(" "))));
                }
                found = Some(listed);
                inside = true;
            }
            ".ends" => {
                if !inside {
                    return Err(Error::at(path, line, ".ends outside a subcircuit"));
                }
                inside = false;
            }
            _ if !inside => return Err(Error::at(path, line, format!("'{}' outside the subcircuit", words[0]))),
            _ => {
                let kind = keyword.chars().next().unwrap_or(' ');
                if !matches!(kind, 'x' | 'm' | 'r' | 'c') {
                    return Err(Error::at(path, line, format!("'{}' is no device, resistor or capacitor", words[0])));
                }
                if matches!(kind, 'x' | 'm') {
                    devices += 1;
                }
            }
        }
        block.push(trimmed.to_string());
    }
    if inside {
        return Err(Error::new(format!("{}: subcircuit {} has no .ends", path.display(), name)));
    }
    let ports = found.ok_or_else(|| Error::new(format!("{}: no subcircuit {}", path.display(), name)))?;
    if devices == 0 {
        return Err(Error::new(format!("{}: subcircuit {} holds no transistor", path.display(), name)));
    }
    Ok(Dut { tag: tag.to_string(), name: name.to_string(), ports, text: block.join("\n") })
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

pub fn deck(duts: &[Dut], vdd: f64) -> Result<String> {
    let mut text = String::new();
    for dut in duts {
        if duts.iter().filter(|other| other.tag == dut.tag || other.name == dut.name).count() > 1 {
            return Err(Error::new(format!("two cells in one deck share the tag {} or the name {}", dut.tag, dut.name)));
        }
        let _ = writeln!(text, "{}", dut.text);
        text.push_str(&instance(dut, vdd)?);
    }
    let _ = writeln!(text, "{}", OPTIONS);
    Ok(text)
}

// One instance of a cell whose subcircuit the deck defines, with a source on each supply and input and a load on
// each output
pub fn instance(dut: &Dut, vdd: f64) -> Result<String> {
    let mut text = String::new();
    let nets: Vec<String> = dut.ports.iter().map(|port| dut.net(port)).collect();
    let _ = writeln!(text, "x{} {} {}", dut.tag, nets.join(" "), dut.name);
    for port in &dut.ports {
        match dut.role(port)? {
            PortRole::Power | PortRole::Ground => {
                let high = SUPPLIES.iter().find(|(name, _)| name == port).map(|(_, high)| *high);
                let high = high.ok_or_else(|| Error::new(format!("{}: supply {} has no level", dut.name, port)))?;
                let _ = writeln!(text, "{} {} 0 {}", dut.source(port), dut.net(port), if high { vdd } else { 0.0 });
            }
            PortRole::Input => {
                let _ = writeln!(text, "{} {} 0 pwl(0 0 1 0)", dut.source(port), dut.net(port));
            }
            PortRole::Output => {
                let _ = writeln!(text, "{} {} 0 1f", dut.load(port), dut.net(port));
            }
        }
    }
    Ok(text)
}

fn set_level(session: &mut Session, dut: &Dut, port: &str, high: bool, vdd: f64) -> Result<()> {
    let level = if high { vdd } else { 0.0 };
    session.run(&format!("alter @{}[pwl] = [ 0 {} 1 {} ]", dut.source(port), level, level)).map(|_| ())
}

fn value(session: &mut Session, name: &str, expression: &str) -> Result<f64> {
    session.run(&format!("let {} = {}", name, expression))?;
    let lines = session.run(&format!("print {}", name))?;
    measured_value(name, &lines)
}

// Power drawn from every source of the cell: supplies and inputs
fn source_power(dut: &Dut, levels: &[(String, f64)]) -> String {
    let terms: Vec<String> = levels.iter().map(|(port, level)| format!("- {} * i({})", level, dut.source(port))).collect();
    terms.join(" ")
}

// ---------------------------------------------------------------------------
// Leakage
// ---------------------------------------------------------------------------

// The level of each output that its function gives in one input state
pub fn output_levels(functions: &[netlist::Function], state: &[(String, bool)]) -> Result<Vec<(String, bool)>> {
    functions.iter().map(|function| Ok((function.output.clone(), function.expression.eval(state)?))).collect()
}

// The supply currents of an extracted cell are rounded to about 1e-16 A, so a leakage within 1 fW of zero is
// taken as zero, and one below -1 fW is no steady state.
pub fn resolved(power: f64) -> Result<f64> {
    if !power.is_finite() || power < -LEAKAGE_FLOOR {
        return Err(Error::new(format!("a leakage of {:e} W is no static power", power)));
    }
    Ok(if power.abs() < LEAKAGE_FLOOR { 0.0 } else { power })
}

// Static power of each cell at one input state, from every source, at gmin 1e-15. Each output must sit at its
// rail as given, or the power is that of another state.
pub fn leakage(session: &mut Session, duts: &[Dut], state: &[(String, bool)], outputs: &[(String, bool)], vdd: f64) -> Result<Vec<f64>> {
    for dut in duts {
        for (port, high) in state {
            set_level(session, dut, port, *high, vdd)?;
        }
    }
    session.run(&format!("option gmin={:e}", LEAKAGE_GMIN))?;
    let found = (|| {
        session.run("op")?;
        let mut powers = Vec::new();
        for dut in duts {
            for (output, high) in outputs {
                let level = value(session, &format!("level_{}", dut.tag), &format!("v({})", dut.net(output)))?;
                if !settled(level, *high, vdd) {
                    return Err(Error::new(format!(
                        "{}: output {} sits at {:.3} V with {}, where the function gives {}",
                        dut.name,
                        output,
                        level,
                        if state.is_empty() { "no input".to_string() } else { function::minterm(state) },
                        if *high { 1 } else { 0 }
                    )));
                }
            }
            let mut levels: Vec<(String, f64)> = Vec::new();
            for (port, high) in SUPPLIES {
                if dut.ports.iter().any(|known| known == port) {
                    levels.push((port.to_string(), if high { vdd } else { 0.0 }));
                }
            }
            for (port, high) in state {
                levels.push((port.clone(), if *high { vdd } else { 0.0 }));
            }
            let power = value(session, &format!("leak_{}", dut.tag), &source_power(dut, &levels))?;
            powers.push(resolved(power).map_err(|error| Error::new(format!("{}: {}", dut.name, error.message)))?);
        }
        Ok(powers)
    })();
    session.run(&format!("option gmin={:e}", DEFAULT_GMIN))?;
    found
}

// ---------------------------------------------------------------------------
// Edges
// ---------------------------------------------------------------------------

// One input pin ramped up and then down, the other inputs held, the output loaded.
#[derive(Debug, Clone)]
pub struct Stimulus {
    pub pin:      String,
    pub side:     Vec<(String, bool)>,
    pub output:   String,
    pub positive: bool,
    pub slew:     f64,
    pub load:     f64,
}

// One output edge. energy is drawn from the supplies less leakage, the load's share included.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub output_rises: bool,
    pub delay:        f64,
    pub transition:   f64,
    pub energy:       f64,
    pub input_charge: f64,
}

pub struct Edges {
    pub per_dut:     Vec<[Edge; 2]>,
    pub transients:  usize,
}

fn first_window(stimulus: &Stimulus) -> f64 {
    let ramp = stimulus.slew / (SLEW_HIGH - SLEW_LOW);
    ramp + 300e-12 + 30e-12 * stimulus.load / 1e-15
}

// The input rises at the first edge and falls at the second; the window doubles until each output settles.
pub fn edges(session: &mut Session, duts: &[Dut], stimulus: &Stimulus, vdd: f64) -> Result<Edges> {
    if !(stimulus.slew > 0.0 && stimulus.load >= 0.0) {
        return Err(Error::new(format!("slew {} s and load {} F cannot be simulated", stimulus.slew, stimulus.load)));
    }
    let ramp = stimulus.slew / (SLEW_HIGH - SLEW_LOW);
    for dut in duts {
        for (port, high) in &stimulus.side {
            set_level(session, dut, port, *high, vdd)?;
        }
        session.run(&format!("alter {} = {:e}", dut.load(&stimulus.output), stimulus.load))?;
    }

    // Static supply power with the pin low and high, at the transient's own gmin, to take off each window
    let mut statics = vec![[0.0; 2]; duts.len()];
    for (slot, high) in [(0, false), (1, true)] {
        for dut in duts {
            set_level(session, dut, &stimulus.pin, high, vdd)?;
        }
        session.run("op")?;
        for (index, dut) in duts.iter().enumerate() {
            statics[index][slot] = value(session, &format!("static_{}", dut.tag), &supply_power(dut, vdd))?;
        }
    }

    let mut window = first_window(stimulus);
    let mut transients = 0;
    for _ in 0..WINDOW_TRIES {
        let first = FIRST_EDGE_S;
        let second = first + window;
        let stop = second + window;
        for dut in duts {
            session.run(&format!(
                "alter @{}[pwl] = [ 0 0 {:e} 0 {:e} {} {:e} {} {:e} 0 {:e} 0 ]",
                dut.source(&stimulus.pin),
                first,
                first + ramp,
                vdd,
                second,
                vdd,
                second + ramp,
                stop + 1e-9
            ))?;
        }
        let step = (ramp / 20.0).clamp(STEP_FLOOR_S, STEP_LIMIT_S);
        session.run(&format!("tran {:e} {:e} 0 {:e}", step, stop + TAIL_S, step))?;
        transients += 1;

        let mut all_settled = true;
        for dut in duts {
            let out = dut.net(&stimulus.output);
            for (at, rises) in [(second, stimulus.positive), (stop, !stimulus.positive)] {
                let level = session.measure(&format!("meas tran settle find v({}) at={:e}", out, at))?;
                if settled(level, !rises, vdd) {
                    return Err(Error::new(format!(
                        "{}: output {} stays at {:.3} V after {} {} with {}, where the function gives {}",
                        dut.name,
                        stimulus.output,
                        level,
                        stimulus.pin,
                        if at == second { "rises" } else { "falls" },
                        if stimulus.side.is_empty() { "no other input".to_string() } else { function::minterm(&stimulus.side) },
                        if rises { 1 } else { 0 }
                    )));
                }
                all_settled &= settled(level, rises, vdd);
            }
        }
        if !all_settled {
            window *= 2.0;
            continue;
        }

        let mut per_dut = Vec::new();
        for (dut, [low, high]) in duts.iter().zip(&statics) {
            let rising = edge(session, dut, stimulus, vdd, (first, second), true, *high)?;
            let falling = edge(session, dut, stimulus, vdd, (second, stop), false, *low)?;
            per_dut.push([rising, falling]);
        }
        return Ok(Edges { per_dut, transients });
    }
    Err(Error::new(format!(
        "{} of {}: output {} does not settle within {:.3e} s at slew {:e} s and load {:e} F",
        stimulus.pin,
        duts.iter().map(|dut| dut.name.as_str()).collect::<Vec<_>>().join(", "),
        stimulus.output,
        window / 2.0,
        stimulus.slew,
        stimulus.load
    )))
}

// An output within 0.5 % of the supply from its rail has settled.
pub fn settled(level: f64, rises: bool, vdd: f64) -> bool {
    let target = if rises { vdd } else { 0.0 };
    (level - target).abs() <= SETTLED_SHARE * vdd
}

// The slowest rising and the slowest falling output among the edges
pub fn slowest(edges: &[Edge]) -> [Option<Edge>; 2] {
    let mut worst: [Option<Edge>; 2] = [None, None];
    for edge in edges {
        let slot = &mut worst[if edge.output_rises { 0 } else { 1 }];
        if slot.is_none_or(|known| edge.delay > known.delay) {
            *slot = Some(*edge);
        }
    }
    worst
}

// One point of one arc: the slowest rising and falling output over the side states, for each cell, with the
// input charge of each direction as the mean over the states
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcPoint {
    pub rise:        Edge,
    pub fall:        Edge,
    pub rise_charge: f64,
    pub fall_charge: f64,
}

pub struct ArcPoints {
    pub per_dut:    Vec<ArcPoint>,
    pub transients: usize,
}

// Mean input charge of the rising and of the falling input, from edges that come in pairs, the rising input first
pub fn input_charges(edges: &[Edge]) -> Result<(f64, f64)> {
    if edges.is_empty() || edges.len() % 2 != 0 {
        return Err(Error::new(format!("{} edges do not make pairs of a rising and a falling input", edges.len())));
    }
    let pairs = (edges.len() / 2) as f64;
    let mean = |first: usize| edges.iter().skip(first).step_by(2).map(|edge| edge.input_charge).sum::<f64>() / pairs;
    Ok((mean(0), mean(1)))
}

pub fn arc_point(session: &mut Session, duts: &[Dut], states: &[Sensitising], pin: &str, output: &str, slew: f64, load: f64, vdd: f64) -> Result<ArcPoints> {
    let mut edges: Vec<Vec<Edge>> = vec![Vec::new(); duts.len()];
    let mut transients = 0;
    for state in states {
        let stimulus = Stimulus { pin: pin.to_string(), side: state.side.clone(), output: output.to_string(), positive: state.positive, slew, load };
        let found = self::edges(session, duts, &stimulus, vdd)?;
        transients += found.transients;
        for (collected, pair) in edges.iter_mut().zip(found.per_dut) {
            collected.extend(pair);
        }
    }
    let mut per_dut = Vec::new();
    for (dut, collected) in duts.iter().zip(&edges) {
        let [Some(rise), Some(fall)] = slowest(collected) else {
            return Err(Error::new(format!("{}: no rising and falling output from {} to {}", dut.name, pin, output)));
        };
        let (rise_charge, fall_charge) = input_charges(collected)?;
        per_dut.push(ArcPoint { rise, fall, rise_charge, fall_charge });
    }
    Ok(ArcPoints { per_dut, transients })
}

fn supply_power(dut: &Dut, vdd: f64) -> String {
    let levels: Vec<(String, f64)> = SUPPLIES
        .iter()
        .filter(|(port, high)| *high && dut.ports.iter().any(|known| known == port))
        .map(|(port, _)| (port.to_string(), vdd))
        .collect();
    source_power(dut, &levels)
}

fn edge(session: &mut Session, dut: &Dut, stimulus: &Stimulus, vdd: f64, window: (f64, f64), input_rises: bool, leakage: f64) -> Result<Edge> {
    let (start, end) = window;
    let input = dut.net(&stimulus.pin);
    let output = dut.net(&stimulus.output);
    let output_rises = input_rises == stimulus.positive;
    let direction = |rises: bool| if rises { "rise" } else { "fall" };
    let half = DELAY_SHARE * vdd;

    let delay = session.measure(&format!(
        "meas tran delay trig v({}) val={} td={:e} {}=1 targ v({}) val={} td={:e} {}=1",
        input,
        half,
        start,
        direction(input_rises),
        output,
        half,
        start,
        direction(output_rises)
    ))?;
    let (from, to) = if output_rises { (SLEW_LOW * vdd, SLEW_HIGH * vdd) } else { (SLEW_HIGH * vdd, SLEW_LOW * vdd) };
    let transition = session.measure(&format!(
        "meas tran transition trig v({}) val={} td={:e} {}=1 targ v({}) val={} td={:e} {}=1",
        output,
        from,
        start,
        direction(output_rises),
        output,
        to,
        start,
        direction(output_rises)
    ))?;
    if transition <= 0.0 {
        return Err(Error::new(format!("{}: output {} has a transition of {:e} s", dut.name, stimulus.output, transition)));
    }

    // Supply energy over the window, less the static power of the state it ends in, plus the charge the load
    // still lacks. The current at the window's end is no measure of leakage, because the load is still charging.
    let mut energy = -leakage * (end - start);
    for (port, high) in SUPPLIES {
        if !high || !dut.ports.iter().any(|known| known == port) {
            continue;
        }
        let charge = session.measure(&format!("meas tran charge integ i({}) from={:e} to={:e}", dut.source(port), start, end))?;
        energy += -vdd * charge;
    }
    if output_rises {
        let level = session.measure(&format!("meas tran level find v({}) at={:e}", output, end))?;
        energy += stimulus.load * vdd * (vdd - level);
    }
    let input_charge = session.measure(&format!("meas tran charge integ i({}) from={:e} to={:e}", dut.source(&stimulus.pin), start, end))?;

    Ok(Edge { output_rises, delay, transition, energy, input_charge: input_charge.abs() })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn ports(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn case(name: &str, text: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-bench");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    const EXTRACTED: &str = "* yolt__inv_1, extracted by Magic\n.subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n\
        X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
        Rw0 Y Y__1 12.5\nCw0 A VGND 1e-17\n.ends yolt__inv_1\n";

    #[test]
    fn reads_an_extracted_cell_and_refuses_garbled_ones() {
        let cell = ports(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let dut = read_extracted(&case("good.spice", EXTRACTED), "yolt__inv_1", &cell, "yolt").unwrap();
        assert_eq!(dut.ports, cell);
        assert!(dut.text.starts_with(".subckt yolt__inv_1"));
        assert!(dut.text.ends_with(".ends yolt__inv_1"));

        for (name, text, expected) in [
            ("no_ends.spice", EXTRACTED.replace(".ends yolt__inv_1\n", ""), "has no .ends"),
            ("other_name.spice", EXTRACTED.replace(".subckt yolt__inv_1", ".subckt yolt__inv_2"), "where yolt__inv_1 is expected"),
            ("missing_port.spice", EXTRACTED.replace(" VPWR Y\n", " VPWR\n"), "where the cell has"),
            ("outside.spice", format!("{}V1 a 0 1\n", EXTRACTED), "outside the subcircuit"),
            ("garbled.spice", EXTRACTED.replace("Rw0", "%%garbage"), "no device"),
            ("no_devices.spice", EXTRACTED.replace("X0 ", "* X0 ").replace("X1 ", "* X1 "), "holds no transistor"),
            ("empty.spice", String::new(), "no subcircuit"),
            ("twice.spice", format!("{}{}", EXTRACTED, EXTRACTED), "a second .subckt"),
        ] {
            let error = read_extracted(&case(name, &text), "yolt__inv_1", &cell, "yolt").unwrap_err();
            assert!(error.message.contains(expected), "{}: {}", name, error);
        }
        assert!(read_extracted(Path::new("target/test-bench/none.spice"), "yolt__inv_1", &cell, "yolt").is_err());
    }

    fn edge(output_rises: bool, delay: f64) -> Edge {
        Edge { output_rises, delay, transition: delay / 2.0, energy: delay * 1e-4, input_charge: 2.5e-15 }
    }

    #[test]
    fn slowest_edge_in_either_order() {
        let (fast, slow) = (edge(true, 40e-12), edge(true, 55e-12));
        let falling = edge(false, 30e-12);
        for order in [vec![fast, slow, falling], vec![falling, slow, fast]] {
            let [rise, fall] = slowest(&order);
            assert_eq!(rise, Some(slow));
            assert_eq!(fall, Some(falling));
        }
        assert_eq!(slowest(&[fast]), [Some(fast), None]);
        assert_eq!(slowest(&[]), [None, None]);
    }

    #[test]
    fn input_charge_of_each_direction() {
        let with_charge = |charge: f64| Edge { input_charge: charge, ..edge(true, 40e-12) };
        let edges = [with_charge(2.0e-15), with_charge(3.0e-15), with_charge(4.0e-15), with_charge(5.0e-15)];
        let close = |found: (f64, f64), expected: (f64, f64)| (found.0 - expected.0).abs() < 1e-21 && (found.1 - expected.1).abs() < 1e-21;
        assert!(close(input_charges(&edges).unwrap(), (3.0e-15, 4.0e-15)));
        let swapped = [with_charge(3.0e-15), with_charge(2.0e-15), with_charge(5.0e-15), with_charge(4.0e-15)];
        assert!(close(input_charges(&swapped).unwrap(), (4.0e-15, 3.0e-15)));
        assert!(input_charges(&edges[..3]).is_err());
        assert!(input_charges(&[]).is_err());
    }

    #[test]
    fn leakage_within_a_femtowatt_is_zero() {
        assert_eq!(resolved(0.99e-15).unwrap(), 0.0);
        assert_eq!(resolved(-0.99e-15).unwrap(), 0.0);
        assert_eq!(resolved(1.01e-15).unwrap(), 1.01e-15);
        assert_eq!(resolved(2.7e-12).unwrap(), 2.7e-12);
        assert!(resolved(-1.01e-15).unwrap_err().message.contains("no static power"));
        assert!(resolved(f64::NAN).is_err());
        assert!(resolved(f64::INFINITY).is_err());
    }

    #[test]
    fn output_levels_follow_the_functions() {
        let function = |output: &str, text: &str| netlist::Function { output: output.to_string(), expression: function::parse(text).unwrap(), line: 1 };
        let inverter = [function("Y", "!A")];
        let state = |high: bool| vec![("A".to_string(), high)];
        assert_eq!(output_levels(&inverter, &state(true)).unwrap(), vec![("Y".to_string(), false)]);
        assert_eq!(output_levels(&inverter, &state(false)).unwrap(), vec![("Y".to_string(), true)]);
        let constants = [function("HI", "1"), function("LO", "0")];
        assert_eq!(output_levels(&constants, &[]).unwrap(), vec![("HI".to_string(), true), ("LO".to_string(), false)]);
        assert!(output_levels(&inverter, &[]).unwrap_err().message.contains("pin A has no value"));
    }

    #[test]
    fn settled_within_half_a_percent() {
        assert!(settled(1.8 - 0.0089, true, 1.8));
        assert!(!settled(1.8 - 0.0091, true, 1.8));
        assert!(settled(0.0089, false, 1.8));
        assert!(!settled(0.0091, false, 1.8));
        assert!(!settled(1.8, false, 1.8));
        assert!(!settled(f64::NAN, true, 1.8));
    }

    #[test]
    fn deck_ties_supplies_and_loads_outputs() {
        let cell = ports(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let dut = read_extracted(&case("deck.spice", EXTRACTED), "yolt__inv_1", &cell, "yolt").unwrap();
        let text = deck(&[dut.clone()], 1.8).unwrap();
        for line in [
            "xyolt yolt_a yolt_vgnd yolt_vnb yolt_vpb yolt_vpwr yolt_y yolt__inv_1",
            "vyolt_vpwr yolt_vpwr 0 1.8",
            "vyolt_vpb yolt_vpb 0 1.8",
            "vyolt_vgnd yolt_vgnd 0 0",
            "vyolt_vnb yolt_vnb 0 0",
            "vyolt_a yolt_a 0 pwl(0 0 1 0)",
            "cload_yolt_y yolt_y 0 1f",
        ] {
            assert!(text.lines().any(|known| known == line), "no line '{}' in\n{}", line, text);
        }
        assert!(deck(&[dut.clone(), dut], 1.8).unwrap_err().message.contains("share the tag"));
    }
}
