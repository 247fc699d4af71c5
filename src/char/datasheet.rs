// ---------------------------------------------------------------------------
// datasheet.rs: cell pages beside the nearest sky130_fd_sc_hd cell
// ---------------------------------------------------------------------------

use super::bench::{self, Dut};
use super::function;
use super::liberty::{self, Group, Units};
use super::library::{self, Corner};
use super::ngspice::{Session, Setup};
use super::pool;
use super::power_up::{self, PowerUp};
use crate::error::{Error, Result};
use crate::netlist::{self, CellClass, Polarity};
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub mod sequential;

// Input slew (20 to 80 %) and load of the three points, for a drive of one; none lies on either library's grid.
pub const POINTS: [(f64, f64); 3] = [(0.04e-9, 2e-15), (0.1e-9, 6e-15), (0.4e-9, 40e-15)];

pub struct Options {
    pub source:        PathBuf,
    pub kit:           String,
    pub out:           PathBuf,
    pub picture:       Option<String>,
    pub commit:        String,
    pub command:       String,
    pub limits:        PathBuf,
    pub corners:       Vec<String>,
    pub extracted:     PathBuf,
    pub kit_extracted: PathBuf,
    pub lef:           PathBuf,
    pub kit_lef:       PathBuf,
    pub kit_lib:       PathBuf,
    pub runs:          PathBuf,
    pub workers:       usize,
}

// ---------------------------------------------------------------------------
// Measurement: both cells in one session per corner
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Figures {
    pub rise_delay:      f64,
    pub fall_delay:      f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub energy:          f64,
    pub rise_charge:     f64,
    pub fall_charge:     f64,
}

#[derive(Debug, Clone)]
pub struct ArcPoint {
    pub pin:    String,
    pub output: String,
    pub slew:   f64,
    pub load:   f64,
    pub cells:  [Figures; 2],
}

#[derive(Debug, Clone)]
pub struct Measured {
    pub corner:  Corner,
    pub version: String,
    pub points:   Vec<ArcPoint>,
    pub leakage:  Vec<(Vec<(String, bool)>, [f64; 2])>,
    pub power_up: Option<PowerUp>,
    pub flop:     Option<sequential::FlopMeasured>,
}

fn measure(setup: &Setup, folder: &Path, cell: &netlist::Cell, duts: &[Dut; 2], corner: &Corner) -> Result<Measured> {
    let mut circuit = bench::deck(duts, corner.vdd)?;

    // A cell without inputs is powered up instead, with a second instance of it for the wrong start
    let constants = if duts[0].inputs().is_empty() { Some(power_up::constants(cell)?) } else { None };
    let wrong = match &constants {
        Some(constants) => {
            let (wrong, lines) = power_up::wrong_start(&duts[0], duts, constants, corner.vdd)?;
            circuit.push_str(&lines);
            Some(wrong)
        }
        None => None,
    };

    let mut session = Session::start(setup, folder, &format!("datasheet_{}_{}", cell.name, corner.name), &corner.process, &circuit)?;
    let version = session.version()?;
    session.set_temperature(corner.temp)?;
    let vdd = corner.vdd;
    if cell.storage.is_some() {
        let (flop, leakage, transients) = sequential::measure(&mut session, cell, duts, vdd)?;
        println!("datasheet: {} and {} at {}: {} transients, {:.1} s of ngspice CPU time", duts[0].name, duts[1].name, corner.name, transients, session.cpu_seconds()?);
        session.finish()?;
        return Ok(Measured { corner: corner.clone(), version, points: Vec::new(), leakage, power_up: None, flop: Some(flop) });
    }
    let inputs = duts[0].inputs();

    let mut leakage = Vec::new();
    for state in function::assignments(&inputs) {
        let outputs = bench::output_levels(&cell.functions, &state)?;
        let powers = bench::leakage(&mut session, duts, &state, &outputs, vdd)?;
        leakage.push((state, [powers[0], powers[1]]));
    }

    let scale = library::drive(&cell.name);
    let mut points = Vec::new();
    for function in &cell.functions {
        for pin in &inputs {
            let states = function::sensitising(&function.expression, &inputs, pin)?;
            if states.is_empty() {
                continue;
            }
            for (slew, load) in POINTS {
                let load = load * scale;
                let found = bench::arc_point(&mut session, duts, &states, pin, &function.output, slew, load, vdd)?;
                let mut figures = [Figures::default(); 2];
                for (target, point) in figures.iter_mut().zip(&found.per_dut) {
                    *target = Figures {
                        rise_delay: point.rise.delay,
                        fall_delay: point.fall.delay,
                        rise_transition: point.rise.transition,
                        fall_transition: point.fall.transition,
                        energy: point.rise.energy + point.fall.energy - load * vdd * vdd,
                        rise_charge: point.rise_charge,
                        fall_charge: point.fall_charge,
                    };
                }
                points.push(ArcPoint { pin: pin.clone(), output: function.output.clone(), slew, load, cells: figures });
            }
        }
    }
    let power_up = match (&constants, &wrong) {
        (Some(constants), Some(wrong)) => Some(power_up::measure(&mut session, duts, wrong, constants, vdd)?),
        _ => None,
    };
    session.finish()?;
    Ok(Measured { corner: corner.clone(), version, points, leakage, power_up, flop: None })
}

// ---------------------------------------------------------------------------
// The kit's Liberty values
// ---------------------------------------------------------------------------

pub struct KitLiberty {
    pub path:        PathBuf,
    pub library:     Group,
    pub units:       Units,
    pub temperature: String,
    pub name:        String,
}

impl KitLiberty {
    pub fn read(path: &Path) -> Result<KitLiberty> {
        let library = liberty::read(path)?;
        let units = liberty::units(&library, path)?;
        let temperature = library
            .attribute("nom_temperature")
            .and_then(|text| text.trim().parse::<f64>().ok())
            .map(|value| format!("{}", value))
            .ok_or_else(|| Error::new(format!("{}: library has no readable nom_temperature", path.display())))?;
        let name = library.name().to_string();
        Ok(KitLiberty { path: path.to_path_buf(), library, units, temperature, name })
    }

    fn cell(&self, name: &str) -> Result<&Group> {
        self.library.child("cell", name).ok_or_else(|| Error::new(format!("{}: no cell {}", self.path.display(), name)))
    }

    fn number(&self, group: &Group, key: &str) -> Result<f64> {
        let text = group.attribute(key).ok_or_else(|| Error::at(&self.path, group.line, format!("no {}", key)))?;
        text.trim().parse::<f64>().map_err(|_| Error::at(&self.path, group.line, format!("{} '{}' is not a number", key, text)))
    }

    pub fn capacitance(&self, cell: &str, pin: &str, key: &str) -> Result<f64> {
        let group = self.cell(cell)?.child("pin", pin).ok_or_else(|| Error::new(format!("{}: {} has no pin {}", self.path.display(), cell, pin)))?;
        Ok(self.number(group, key)? * self.units.cap)
    }

    fn table(&self, cell: &str, output: &str, related: &str, group_kind: &str, kind: &str, unit: f64) -> Result<liberty::Table> {
        let pin = self.cell(cell)?.child("pin", output).ok_or_else(|| Error::new(format!("{}: {} has no pin {}", self.path.display(), cell, output)))?;
        let holder = pin
            .children(group_kind)
            .find(|group| group.attribute("related_pin") == Some(related))
            .ok_or_else(|| Error::new(format!("{}: {} pin {} has no {} from {}", self.path.display(), cell, output, group_kind, related)))?;
        let table = holder.children(kind).next().ok_or_else(|| Error::at(&self.path, holder.line, format!("no {}", kind)))?;
        liberty::table(&self.library, table, &self.path, self.units.time, self.units.cap, unit)
    }

    pub fn timing(&self, cell: &str, output: &str, related: &str, kind: &str, slew: f64, load: f64) -> Result<f64> {
        self.table(cell, output, related, "timing", kind, self.units.time)?.lookup(slew, load)
    }

    pub fn energy(&self, cell: &str, output: &str, related: &str, slew: f64, load: f64) -> Result<f64> {
        let rise = self.table(cell, output, related, "internal_power", "rise_power", self.units.energy)?.lookup(slew, load)?;
        let fall = self.table(cell, output, related, "internal_power", "fall_power", self.units.energy)?.lookup(slew, load)?;
        Ok(rise + fall)
    }

    // The leakage group whose when-condition holds in the state, which must be one group only. A cell without
    // inputs and without leakage groups gives its cell_leakage_power.
    pub fn leakage(&self, cell: &str, state: &[(String, bool)]) -> Result<f64> {
        let group = self.cell(cell)?;
        if state.is_empty() && group.children("leakage_power").next().is_none() {
            return Ok(self.number(group, "cell_leakage_power")? * self.units.leakage);
        }
        let mut found = Vec::new();
        for group in group.children("leakage_power") {
            let holds = match group.attribute("when") {
                Some(when) => function::parse(when).and_then(|condition| condition.eval(state)).map_err(|error| Error::at(&self.path, group.line, error))?,
                None => state.is_empty(),
            };
            if holds {
                found.push(self.number(group, "value")? * self.units.leakage);
            }
        }
        match found.as_slice() {
            [value] => Ok(*value),
            _ => Err(Error::new(format!("{}: {} has {} leakage groups for state {}", self.path.display(), cell, found.len(), function::minterm(state)))),
        }
    }
}

// ---------------------------------------------------------------------------
// Extraction of a pair
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Parasitics {
    ResistanceAndCapacitance,
    Capacitance,
}

impl Parasitics {
    // The value of signoff's parasitics key
    pub fn key(self) -> &'static str {
        match self {
            Parasitics::ResistanceAndCapacitance => "rc",
            Parasitics::Capacitance => "c",
        }
    }

    fn described(self) -> &'static str {
        match self {
            Parasitics::ResistanceAndCapacitance => "with R and C",
            Parasitics::Capacitance => "with C only",
        }
    }
}

// R and C where both cells hold a MOS device, C only where either holds none
pub fn pair_parasitics(ours_mos: bool, kit_mos: bool) -> Parasitics {
    if ours_mos && kit_mos {
        Parasitics::ResistanceAndCapacitance
    } else {
        Parasitics::Capacitance
    }
}

// A MOS model of the kit, such as sky130_fd_pr__nfet_01v8 or sky130_fd_pr__special_pfet_pass
pub fn is_mos_model(model: &str) -> bool {
    let lower = model.to_ascii_lowercase();
    let Some(rest) = lower.strip_prefix("sky130_fd_pr__") else { return false };
    let rest = rest.strip_prefix("special_").unwrap_or(rest);
    rest.starts_with("nfet_") || rest.starts_with("pfet_")
}

// signoff names the wire resistors Rw0, Rw1 and so on. The ties that it adds at either extraction (Rtie, Rlabel,
// Rfloat, Rsubstrate) carry no wiring, so they are not counted.
fn is_wire_resistor(name: &str) -> bool {
    let lower = name.to_ascii_lowercase();
    lower.strip_prefix("rw").is_some_and(|number| !number.is_empty() && number.chars().all(|c| c.is_ascii_digit()))
}

// One subcircuit of a netlist: its capacitance, wire resistors and whether it holds a MOS device
#[derive(Debug, Clone, PartialEq)]
pub struct Wiring {
    pub path:      PathBuf,
    pub name:      String,
    pub farads:    f64,
    pub resistors: usize,
    pub mos:       bool,
}

pub fn read_wiring(path: &Path, name: &str) -> Result<Wiring> {
    let text = crate::error::read_text(path)?;
    let mut inside = false;
    let mut found = false;
    let mut wiring = Wiring { path: path.to_path_buf(), name: name.to_string(), farads: 0.0, resistors: 0, mos: false };
    for (line, logical) in netlist::logical_lines(&text) {
        let words: Vec<&str> = logical.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_ascii_lowercase();
        if first == ".subckt" {
            if inside {
                return Err(Error::at(path, line, format!("a .subckt inside {}", name)));
            }
            inside = words.get(1) == Some(&name);
            if inside && found {
                return Err(Error::at(path, line, format!("a second subcircuit {}", name)));
            }
            found |= inside;
        } else if first == ".ends" {
            inside = false;
        } else if !inside || first.starts_with('*') {
            continue;
        } else if first.starts_with('c') {
            let value = words.get(3).and_then(|word| netlist::spice_number(word).ok()).ok_or_else(|| Error::at(path, line, format!("cannot read the capacitor '{}'", logical.trim())))?;
            wiring.farads += value;
        } else if is_wire_resistor(&first) {
            words.get(3).and_then(|word| netlist::spice_number(word).ok()).ok_or_else(|| Error::at(path, line, format!("cannot read the resistor '{}'", logical.trim())))?;
            wiring.resistors += 1;
        } else if first.starts_with(['x', 'm']) {
            wiring.mos |= words.iter().skip(1).any(|word| is_mos_model(word));
        }
    }
    if !found {
        return Err(Error::new(format!("{}: no subcircuit {}", path.display(), name)));
    }
    if inside {
        return Err(Error::new(format!("{}: subcircuit {} has no .ends", path.display(), name)));
    }
    Ok(wiring)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PairExtraction {
    pub parasitics: Parasitics,
    pub ours_mos:   bool,
    pub kit_mos:    bool,
}

// The extraction that the devices of both netlists call for. A pair extracted otherwise, or extracted unlike, is
// refused, because its comparison would be biased.
pub fn pair_extraction(ours: &Wiring, kit: &Wiring) -> Result<PairExtraction> {
    let parasitics = pair_parasitics(ours.mos, kit.mos);
    let extraction = PairExtraction { parasitics, ours_mos: ours.mos, kit_mos: kit.mos };
    let given = |wiring: &Wiring| if wiring.resistors > 0 { Parasitics::ResistanceAndCapacitance } else { Parasitics::Capacitance };
    if given(ours) == parasitics && given(kit) == parasitics {
        return Ok(extraction);
    }

    let found = |wiring: &Wiring| match given(wiring) {
        Parasitics::ResistanceAndCapacitance => format!(
            "{} with R and C ({} wire {} in {})",
            wiring.name,
            wiring.resistors,
            if wiring.resistors == 1 { "resistor" } else { "resistors" },
            wiring.path.display()
        ),
        Parasitics::Capacitance => format!("{} with C only (no wire resistor in {})", wiring.name, wiring.path.display()),
    };
    let reason = match (ours.mos, kit.mos) {
        (true, true) => "Both hold a MOS device".to_string(),
        (false, false) => "Neither holds a MOS device".to_string(),
        (true, false) => format!("{} holds no MOS device", kit.name),
        (false, true) => format!("{} holds no MOS device", ours.name),
    };
    let state = if given(ours) == given(kit) { format!("both extracted {}", given(ours).described()) } else { "extracted unlike".to_string() };
    Err(Error::new(format!(
        "{} and {} are {}: {}, and {}. {}, so both must be extracted {} (signoff's parasitics = \"{}\").",
        ours.name,
        kit.name,
        state,
        found(ours),
        found(kit),
        reason,
        parasitics.described(),
        parasitics.key()
    )))
}

fn extraction_sentence(extraction: &PairExtraction, cell: &str, kit: &str) -> String {
    match (extraction.parasitics, extraction.ours_mos, extraction.kit_mos) {
        (Parasitics::ResistanceAndCapacitance, _, _) => "Both cells hold transistors and are extracted with R and C.".to_string(),
        (Parasitics::Capacitance, true, false) => format!("Both cells are extracted with C only, because `{}` holds no transistor.", kit),
        (Parasitics::Capacitance, false, true) => format!("Both cells are extracted with C only, because {} holds no transistor.", cell),
        (Parasitics::Capacitance, _, _) => "Neither cell holds a transistor, and both are extracted with C only.".to_string(),
    }
}

// The extraction of a pair before either cell is extracted: the devices of the cell's source and of the kit's
// netlist
pub fn planned_extraction(source: &Path, kit: &str, kit_netlist: &Path) -> Result<Parasitics> {
    let cell = netlist::read_cell(source)?;
    let kit_wiring = read_wiring(kit_netlist, kit)?;
    Ok(pair_parasitics(!cell.devices.is_empty(), kit_wiring.mos))
}

// ---------------------------------------------------------------------------
// Page
// ---------------------------------------------------------------------------

fn ps(seconds: f64) -> String {
    format!("{:.1}", seconds * 1e12)
}

fn ff(farads: f64) -> String {
    format!("{:.2}", farads * 1e15)
}

fn fj(joules: f64) -> String {
    format!("{:.2}", joules * 1e15)
}

// Three significant digits below 1 pW, down to 1e-6 pW; a figure that rounds to zero has no sign.
fn pw(watts: f64) -> String {
    let picowatts = watts * 1e12;
    let text = if picowatts == 0.0 {
        "0".to_string()
    } else if picowatts.abs() >= 1.0 {
        format!("{:.2}", picowatts)
    } else {
        let places = (2 - picowatts.abs().log10().floor() as i32).clamp(3, 6) as usize;
        format!("{:.*}", places, picowatts)
    };
    match text.strip_prefix('-') {
        Some(magnitude) if magnitude.chars().all(|c| c == '0' || c == '.') => magnitude.to_string(),
        _ => text,
    }
}

fn table(text: &mut String, headings: &[&str], rows: &[Vec<String>]) {
    let _ = writeln!(text, "| {} |", headings.join(" | "));
    let rules: Vec<&str> = headings.iter().enumerate().map(|(index, _)| if index == 0 { "---" } else { "---:" }).collect();
    let _ = writeln!(text, "|{}|", rules.iter().map(|rule| format!(" {} ", rule)).collect::<Vec<_>>().join("|"));
    for row in rows {
        let _ = writeln!(text, "| {} |", row.join(" | "));
    }
    let _ = writeln!(text);
}

pub struct Page<'a> {
    pub cell:       &'a netlist::Cell,
    pub kit:        &'a str,
    pub area:       (f64, f64),
    pub kit_area:   (f64, f64),
    pub wiring:     (f64, f64),
    pub extraction: PairExtraction,
    pub picture:    Option<&'a str>,
    pub measured:   &'a [Measured],
    pub kit_lib:    Option<&'a KitLiberty>,
    pub command:    &'a str,
    pub commit:     &'a str,
    pub models:     String,
    pub kit_models: Vec<(String, usize)>,
}

fn provenance(page: &Page, corner: &str) -> String {
    format!("`{}` at commit {}, corner {}", page.command, page.commit, corner)
}

// The heading of one corner's section, its provenance and the source of the kit's column
fn corner_intro(text: &mut String, page: &Page, measured: &Measured, number: &str, kit_lib: Option<&KitLiberty>) {
    let corner = &measured.corner;
    let _ = writeln!(text, "### {} Corner {}", number, corner.name);
    let _ = writeln!(text);
    let _ = writeln!(text, "The figures below were made by {} ({}).", provenance(page, &corner.name), measured.version);
    match kit_lib {
        Some(lib) => {
            let _ = writeln!(text, "The kit's Liberty column is read from `{}`.", lib.name);
        }
        None => {
            let _ = writeln!(text, "The kit ships no Liberty file at this corner, so its column is empty.");
        }
    }
    let _ = writeln!(text);
}

fn kit_heading(page: &Page, kit_lib: Option<&KitLiberty>) -> String {
    match kit_lib {
        Some(lib) => format!("{} Liberty ({} C)", page.kit, lib.temperature),
        None => format!("{} Liberty", page.kit),
    }
}

pub fn write_page(page: &Page) -> Result<String> {
    let cell = page.cell;
    let short = cell.name.trim_start_matches(netlist::CELL_PREFIX);
    let mut text = String::new();
    let _ = writeln!(text, "<!-- Generated by {} at commit {}; edit the generator, not this page -->", page.command, page.commit);
    let _ = writeln!(text, "# {}", cell.name);
    let _ = writeln!(text);

    // Function and ports
    let _ = writeln!(text, "## 1. Function");
    let _ = writeln!(text);
    let what = match cell.class {
        CellClass::Tap => "The cell ties the n-well (VPB) to VPWR and the substrate (VNB) to VGND. It holds no transistor.".to_string(),
        CellClass::Fill => "The cell fills one site of the row and continues the rails, wells and implants. It holds no transistor.".to_string(),
        CellClass::Core => {
            let functions: Vec<String> = cell.functions.iter().map(|function| format!("{} = {}", function.output, function.expression.liberty())).collect();
            match &cell.storage {
                Some(storage) if storage.kind == netlist::StorageKind::Ff => format!(
                    "The cell is a flip-flop that stores {} as its state {} on the rising edge of {}, and computes {}.",
                    storage.data.liberty(),
                    storage.state,
                    storage.clock.liberty(),
                    functions.join(" and ")
                ),
                Some(storage) => format!(
                    "The cell is a latch whose state {} follows {} while {} is high, and computes {}.",
                    storage.state,
                    storage.data.liberty(),
                    storage.clock.liberty(),
                    functions.join(" and ")
                ),
                None => format!("The cell computes {}.", functions.join(" and ")),
            }
        }
    };
    let _ = writeln!(text, "{} It is compared with `{}`, the nearest cell of sky130_fd_sc_hd. Its ports are listed below.", what, page.kit);
    let _ = writeln!(text);
    let rows: Vec<Vec<String>> = cell
        .ports
        .iter()
        .map(|port| {
            let role = match netlist::port_role(port) {
                Some(netlist::PortRole::Input) => "input",
                Some(netlist::PortRole::Output) => "output",
                Some(netlist::PortRole::Power) => "power",
                Some(netlist::PortRole::Ground) => "ground",
                None => "?",
            };
            vec![format!("`{}`", port), role.to_string()]
        })
        .collect();
    table(&mut text, &["port", "use"], &rows);

    // Layout
    let _ = writeln!(text, "## 2. Layout");
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "The size of each cell is read from its LEF. The wiring capacitance is the sum of the capacitors in the netlist that `signoff extract` writes. \
         {} The figures below were made by `{}` at commit {}, and they hold at every corner.",
        extraction_sentence(&page.extraction, &cell.name, page.kit),
        page.command,
        page.commit
    );
    let _ = writeln!(text);
    table(
        &mut text,
        &["figure", short, page.kit],
        &[
            vec!["width (um)".into(), format!("{:.2}", page.area.0), format!("{:.2}", page.kit_area.0)],
            vec!["height (um)".into(), format!("{:.2}", page.area.1), format!("{:.2}", page.kit_area.1)],
            vec!["area (um2)".into(), format!("{:.4}", page.area.0 * page.area.1), format!("{:.4}", page.kit_area.0 * page.kit_area.1)],
            vec!["wiring capacitance (fF)".into(), ff(page.wiring.0), ff(page.wiring.1)],
        ],
    );
    if let Some(picture) = page.picture {
        let _ = writeln!(text, "The layout below is drawn from the GDS by KLayout with the kit's layer colours.");
        let _ = writeln!(text);
        let _ = writeln!(text, "![{} layout]({})", cell.name, picture);
        let _ = writeln!(text);
    }
    if page.measured.is_empty() {
        let _ = writeln!(text, "## 3. Provenance");
        let _ = writeln!(text);
        let _ = writeln!(text, "The page was written by `{}` at commit {}. The cell has no transistor, so nothing is simulated.", page.command, page.commit);
        return Ok(text);
    }

    if page.measured.iter().any(|measured| measured.power_up.is_some()) {
        constant_figures(page, &mut text)?;
        return Ok(text);
    }
    if cell.storage.is_some() || page.measured.iter().any(|measured| measured.flop.is_some()) {
        sequential::write_figures(page, &mut text)?;
        return Ok(text);
    }

    // Simulated figures, corner by corner
    let _ = writeln!(text, "## 3. Simulated figures");
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "Both cells are simulated in one ngspice session per corner with {}, on the netlists that `signoff extract` writes. \
         The input is a straight ramp, and delay is taken at 50 % of the supply and slew from 20 to 80 %. \
         The third column interpolates the kit's own Liberty at the same slew and load, where the kit ships a file for that process and supply.",
        page.models
    );
    let _ = writeln!(text);
    let mut section = 1;
    for measured in page.measured {
        let corner = &measured.corner;
        let kit_lib = page.kit_lib.filter(|_| corner.process == "tt");
        let kit_heading = kit_heading(page, kit_lib);
        corner_intro(&mut text, page, measured, &format!("3.{}", section), kit_lib);
        section += 1;
        let kit_value = |value: Result<f64>, format: fn(f64) -> String| -> Result<String> {
            match kit_lib {
                Some(_) => value.map(format),
                None => Ok("".to_string()),
            }
        };

        // Pin capacitance, from the second point
        let _ = writeln!(text, "Table 3.{}.1 gives the input capacitance as charge over swing, in fF.", section - 1);
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for point in measured.points.iter().filter(|point| point.slew == POINTS[1].0) {
            for (edge, key) in [("rise", "rise_capacitance"), ("fall", "fall_capacitance")] {
                let charge = |figures: &Figures| if edge == "rise" { figures.rise_charge } else { figures.fall_charge };
                let kit = kit_value(kit_lib.map_or(Ok(0.0), |lib| lib.capacitance(page.kit, &point.pin, key)), ff)?;
                rows.push(vec![
                    format!("{} {}", point.pin, edge),
                    ff(charge(&point.cells[0]) / corner.vdd),
                    ff(charge(&point.cells[1]) / corner.vdd),
                    kit,
                ]);
            }
        }
        table(&mut text, &["pin", short, page.kit, &kit_heading], &rows);

        // Delay and slew
        let _ = writeln!(text, "Table 3.{}.2 gives delay and output slew at three points off both libraries' grids, in ps.", section - 1);
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for point in &measured.points {
            let at = format!("{} to {}, {} ps, {} fF", point.pin, point.output, ps(point.slew), ff(point.load));
            let entries: [(&str, &str, fn(&Figures) -> f64); 4] = [
                ("delay, output rising", "cell_rise", |f| f.rise_delay),
                ("delay, output falling", "cell_fall", |f| f.fall_delay),
                ("slew, output rising", "rise_transition", |f| f.rise_transition),
                ("slew, output falling", "fall_transition", |f| f.fall_transition),
            ];
            for (label, kind, pick) in entries {
                let kit = kit_value(kit_lib.map_or(Ok(0.0), |lib| lib.timing(page.kit, &point.output, &point.pin, kind, point.slew, point.load)), ps)?;
                rows.push(vec![format!("{}: {}", at, label), ps(pick(&point.cells[0])), ps(pick(&point.cells[1])), kit]);
            }
        }
        table(&mut text, &["arc and point", short, page.kit, &kit_heading], &rows);

        // Energy
        let _ = writeln!(
            text,
            "Table 3.{}.3 gives the internal energy of one rising and one falling output, in fJ: the energy drawn from the supplies less leakage and the load's C V^2, which Liberty holds as rise_power plus fall_power.",
            section - 1
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for point in &measured.points {
            let kit = kit_value(kit_lib.map_or(Ok(0.0), |lib| lib.energy(page.kit, &point.output, &point.pin, point.slew, point.load)), fj)?;
            rows.push(vec![
                format!("{} to {}, {} ps, {} fF", point.pin, point.output, ps(point.slew), ff(point.load)),
                fj(point.cells[0].energy),
                fj(point.cells[1].energy),
                kit,
            ]);
        }
        table(&mut text, &["point", short, page.kit, &kit_heading], &rows);

        // Leakage
        let _ = writeln!(text, "Table 3.{}.4 gives the leakage per input state, in pW, from every source at gmin 1e-15.", section - 1);
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (state, powers) in &measured.leakage {
            let kit = kit_value(kit_lib.map_or(Ok(0.0), |lib| lib.leakage(page.kit, state)), pw)?;
            rows.push(vec![format!("`{}`", function::minterm(state)), pw(powers[0]), pw(powers[1]), kit]);
        }
        table(&mut text, &["state", short, page.kit, &kit_heading], &rows);
    }
    Ok(text)
}

// ---------------------------------------------------------------------------
// Page of a cell without inputs
// ---------------------------------------------------------------------------

fn mv(volts: f64) -> String {
    format!("{:.1}", volts * 1e3)
}

fn series(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {}", rest.join(", "), last),
    }
}

// The devices whose channel joins an output to a rail
fn pulls(cell: &netlist::Cell, output: &str, rail: &str) -> Vec<String> {
    cell.devices
        .iter()
        .filter(|device| (device.drain == output && device.source == rail) || (device.source == output && device.drain == rail))
        .map(|device| {
            let kind = match device.polarity {
                Polarity::P => "pfet",
                Polarity::N => "nfet",
            };
            if device.gate == output {
                format!("the {} {}, which is connected as a diode", kind, device.name)
            } else {
                format!("the {} {}, whose gate is {}", kind, device.name, device.gate)
            }
        })
        .collect()
}

fn constant_figures(page: &Page, text: &mut String) -> Result<()> {
    let cell = page.cell;
    let short = cell.name.trim_start_matches(netlist::CELL_PREFIX);
    let constants = power_up::constants(cell)?;
    let named = |high: bool| constants.iter().filter(|(_, value)| *value == high).map(|(output, _)| output.clone()).collect::<Vec<_>>();
    let (highs, lows) = (named(true), named(false));

    // How the outputs reach their rails
    let _ = writeln!(text, "## 3. Power-up");
    let _ = writeln!(text);
    let mut joins = Vec::new();
    for (output, high) in &constants {
        let rail = if *high { "VPWR" } else { "VGND" };
        let devices = pulls(cell, output, rail);
        if devices.is_empty() {
            joins.push(format!("No device joins {} to {} directly.", output, rail));
        } else {
            joins.push(format!("{} is joined to {} by {}.", output, rail, devices.join(", and by ")));
        }
    }
    let diodes = cell.devices.iter().any(|device| device.gate == device.drain || device.gate == device.source);
    let _ = write!(
        text,
        "{} Every node starts at 0 V while the supply is off. As VPWR rises, {} follows it, and the devices whose gate is {} hold {} at VGND.",
        joins.join(" "),
        series(&highs),
        series(&highs),
        series(&lows)
    );
    if diodes {
        let _ = write!(
            text,
            " A device connected as a diode conducts while its output is more than a threshold from the rail, so the cell also leaves the wrong state ({} at 0 V and {} at the supply), in which the other devices are off.",
            series(&highs),
            series(&lows)
        );
    }
    let _ = writeln!(text);
    let _ = writeln!(text);
    let models: Vec<String> = page
        .kit_models
        .iter()
        .map(|(model, count)| format!("{} {} of model `{}`", count, if *count == 1 { "device" } else { "devices" }, model))
        .collect();
    let transistors = page.kit_models.iter().any(|(model, _)| model.contains("fet"));
    let _ = writeln!(
        text,
        "The extracted netlist of `{}` holds {}.{} Its area, wiring capacitance, leakage and power-up are compared below.",
        page.kit,
        if models.is_empty() { "no device".to_string() } else { series(&models) },
        if transistors { "" } else { " Because it has no transistor, its outputs follow the rails and it holds no state." }
    );
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "Both cells are simulated in one ngspice session per corner with {}, on the netlists that `signoff extract` writes. \
         In the power-up transient, VPWR and VPB rise from 0 V to the supply in {} ns while VGND and VNB stay at 0 V, and each output is loaded with {} fF. \
         Every node starts at 0 V, because the first operating point has every source at 0 V and `.ic` holds each output there. \
         Times are counted from the start of the ramp, so the supply itself reaches {} % at {} ps. \
         The wrong start is simulated in the same transient on a second instance of {}, whose VPWR and VPB are at the supply from the start, with `.ic` holding {} at 0 V and {} at the supply for the first operating point.",
        page.models,
        power_up::RAMP_S / 1e-9,
        ff(power_up::LOAD_F),
        power_up::REACH_SHARE * 100.0,
        ps(power_up::REACH_SHARE * power_up::RAMP_S),
        cell.name,
        series(&highs),
        series(&lows)
    );
    let _ = writeln!(text);

    // Figures, corner by corner
    let _ = writeln!(text, "## 4. Simulated figures");
    let _ = writeln!(text);
    for (index, measured) in page.measured.iter().enumerate() {
        let section = index + 1;
        let corner = &measured.corner;
        let power_up = measured.power_up.as_ref().ok_or_else(|| Error::new(format!("{}: corner {} has no power-up", cell.name, corner.name)))?;
        let kit_lib = page.kit_lib.filter(|_| corner.process == "tt");
        let kit_heading = kit_heading(page, kit_lib);
        corner_intro(text, page, measured, &format!("4.{}", section), kit_lib);

        let _ = writeln!(
            text,
            "Table 4.{}.1 gives the leakage of the one state, in pW, from every source at gmin 1e-15. A figure within 1 fW of zero, where the supply currents are rounded, is given as 0.",
            section
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (state, powers) in &measured.leakage {
            let kit = match kit_lib {
                Some(lib) => pw(lib.leakage(page.kit, state)?),
                None => String::new(),
            };
            let label = if state.is_empty() { "no input".to_string() } else { format!("`{}`", function::minterm(state)) };
            rows.push(vec![label, pw(powers[0]), pw(powers[1]), kit]);
        }
        table(text, &["state", short, page.kit, &kit_heading], &rows);

        let [ours, kit] = match power_up.cold.as_slice() {
            [ours, kit] => [ours, kit],
            _ => return Err(Error::new(format!("{}: corner {} has {} power-up figures for two cells", cell.name, corner.name, power_up.cold.len()))),
        };
        let pick = |start: &power_up::Start, output: &str, highest: bool| -> Result<f64> {
            let list = if highest { &start.highest } else { &start.reach };
            list.iter().find(|(name, _)| name == output).map(|(_, value)| *value).ok_or_else(|| Error::new(format!("{}: no power-up figure of {}", cell.name, output)))
        };

        let _ = writeln!(text, "Table 4.{}.2 gives the time at which each output of value 1 reaches {} % of the supply after power-up, in ps.", section, power_up::REACH_SHARE * 100.0);
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for output in &highs {
            rows.push(vec![output.clone(), ps(pick(ours, output, false)?), ps(pick(kit, output, false)?)]);
        }
        table(text, &["output", short, page.kit], &rows);

        let _ = writeln!(text, "Table 4.{}.3 gives the highest level of each output of value 0 during power-up, in mV.", section);
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for output in &lows {
            rows.push(vec![output.clone(), mv(pick(ours, output, true)?), mv(pick(kit, output, true)?)]);
        }
        table(text, &["output", short, page.kit], &rows);

        let _ = writeln!(
            text,
            "Table 4.{}.4 gives the time at which each output comes within {} % of the supply from its rail after the wrong start, in ps. The kit cell holds no state and is not started so.",
            section,
            ((1.0 - power_up::REACH_SHARE) * 100.0).round()
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (output, high) in &constants {
            let level = if *high { power_up::REACH_SHARE * corner.vdd } else { (1.0 - power_up::REACH_SHARE) * corner.vdd };
            let label = format!("{} from {} V to {:.2} V", output, if *high { 0.0 } else { corner.vdd }, level);
            rows.push(vec![label, ps(pick(&power_up.wrong, output, false)?)]);
        }
        table(text, &["output", short], &rows);
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

// Devices of an extracted subcircuit by model: the first word after the name that names a kit primitive
pub fn device_models(text: &str) -> Vec<(String, usize)> {
    let mut found: Vec<(String, usize)> = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.first().is_some_and(|word| word.starts_with(['x', 'X', 'm', 'M'])) {
            continue;
        }
        let model = words.iter().skip(1).find(|word| word.starts_with("sky130_fd_pr__")).map_or("an unknown model", |word| word);
        match found.iter_mut().find(|(known, _)| known == model) {
            Some((_, count)) => *count += 1,
            None => found.push((model.to_string(), 1)),
        }
    }
    found
}

pub fn run(options: &Options) -> Result<()> {
    let cell = netlist::read_cell(&options.source)?;
    let corners = library::pick_corners(&library::read_corners(&options.limits)?, &options.corners)?;
    let setup = Setup::kit()?;
    let area = library::lef_size(&options.lef.join(format!("{}.lef", cell.name)), &cell.name)?;
    let kit_area = library::lef_size(&options.kit_lef, &options.kit)?;
    let ours_path = options.extracted.join(format!("{}.spice", cell.name));
    let kit_path = options.kit_extracted.join(format!("{}.spice", options.kit));
    let (ours_wiring, kit_wiring) = (read_wiring(&ours_path, &cell.name)?, read_wiring(&kit_path, &options.kit)?);
    let extraction = pair_extraction(&ours_wiring, &kit_wiring)?;

    let (measured, kit_models) = if cell.class == CellClass::Core {
        let ours = bench::read_extracted(&ours_path, &cell.name, &cell.ports, "yolt")?;
        let kit = bench::read_extracted(&kit_path, &options.kit, &cell.ports, "kit")?;
        let kit_models = device_models(&kit.text);
        let duts = [ours, kit];
        (pool::run(&corners, options.workers, &options.runs, |corner, folder| measure(&setup, folder, &cell, &duts, corner))?, kit_models)
    } else {
        (Vec::new(), Vec::new())
    };
    let kit_lib = if cell.class == CellClass::Core { Some(KitLiberty::read(&options.kit_lib)?) } else { None };

    let page = Page {
        cell: &cell,
        kit: &options.kit,
        area,
        kit_area,
        wiring: (ours_wiring.farads, kit_wiring.farads),
        extraction,
        picture: options.picture.as_deref(),
        measured: &measured,
        kit_lib: kit_lib.as_ref(),
        command: &options.command,
        commit: &options.commit,
        models: format!("the models of `{}`", crate::tech_label(&setup.models)),
        kit_models,
    };
    crate::error::write_file(&options.out, write_page(&page)?.as_bytes())?;
    println!("datasheet: wrote {}", options.out.display());
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::power_up::Start;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
    }

    #[test]
    fn picowatts_keep_three_digits() {
        assert_eq!(pw(2.713e-12), "2.71");
        assert_eq!(pw(0.2399e-12), "0.240");
        assert_eq!(pw(0.01234e-12), "0.0123");
        assert_eq!(pw(0.000262e-12), "0.000262");
        assert_eq!(pw(1.2e-21), "0.000000");
        assert_eq!(pw(-1.2e-21), "0.000000");
        assert_eq!(pw(-0.5e-12), "-0.500");
        assert_eq!(pw(0.0), "0");
    }

    #[test]
    fn kit_devices_by_model() {
        let text = ".subckt kit HI LO VGND VNB VPB VPWR\nX0 VPWR HI sky130_fd_pr__res_generic_po w=0.48 l=0.045\n\
            X1 LO VGND sky130_fd_pr__res_generic_po w=0.48 l=0.045\nM2 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCw0 HI LO 1e-17\n.ends kit";
        assert_eq!(device_models(text), vec![("sky130_fd_pr__res_generic_po".to_string(), 2), ("sky130_fd_pr__nfet_01v8".to_string(), 1)]);
        assert_eq!(device_models("X9 a b other_model"), vec![("an unknown model".to_string(), 1)]);
        assert!(device_models("Cw0 a b 1e-17").is_empty());
    }

    const KIT: &str = "library (kit) {\n time_unit : \"1ns\";\n voltage_unit : \"1V\";\n leakage_power_unit : \"1nW\";\n\
        capacitive_load_unit (1.0, \"pf\");\n nom_temperature : 25.0;\n\
        cell (\"tie\") {\n  cell_leakage_power : 0.0032400370;\n  pin (\"HI\") { direction : \"output\"; function : \"1\"; }\n }\n\
        cell (\"inv\") {\n  cell_leakage_power : 0.005;\n  leakage_power () { when : \"A\"; value : 0.002; }\n  leakage_power () { when : \"!A\"; value : 0.008; }\n }\n}\n";

    fn kit(text: &str, name: &str) -> KitLiberty {
        let path = root().join("target/test-datasheet").join(name);
        crate::error::write_file(&path, text.as_bytes()).unwrap();
        KitLiberty::read(&path).unwrap()
    }

    #[test]
    fn kit_leakage_of_a_cell_without_states() {
        let lib = kit(KIT, "kit.lib");
        assert!((lib.leakage("tie", &[]).unwrap() - 3.2400370e-12).abs() < 1e-20);
        let state = |high: bool| vec![("A".to_string(), high)];
        assert!((lib.leakage("inv", &state(true)).unwrap() - 2e-12).abs() < 1e-20);
        assert!((lib.leakage("inv", &state(false)).unwrap() - 8e-12).abs() < 1e-20);

        // a cell with inputs and no group for the state is not given its mean
        assert!(lib.leakage("tie", &state(true)).unwrap_err().message.contains("0 leakage groups for state A"));
        assert!(lib.leakage("inv", &[]).is_err());
        let garbled = kit(&KIT.replace("0.0032400370", "0.00324OO"), "garbled.lib");
        assert!(garbled.leakage("tie", &[]).unwrap_err().message.contains("cell_leakage_power '0.00324OO' is not a number"));
        let missing = kit(&KIT.replace("cell_leakage_power : 0.0032400370;", ""), "missing.lib");
        assert!(missing.leakage("tie", &[]).unwrap_err().message.contains("no cell_leakage_power"));
    }

    fn corner(name: &str, process: &str) -> Corner {
        Corner { name: name.to_string(), process: process.to_string(), vdd: 1.8, temp: 27.0 }
    }

    fn start(reach: &[(&str, f64)], highest: &[(&str, f64)]) -> Start {
        let list = |items: &[(&str, f64)]| items.iter().map(|(name, value)| (name.to_string(), *value)).collect();
        Start { reach: list(reach), highest: list(highest) }
    }

    fn measured(corner: Corner, hi: f64) -> Measured {
        Measured {
            corner,
            version: "ngspice-45".to_string(),
            points: Vec::new(),
            leakage: vec![(Vec::new(), [0.0, 0.5e-12])],
            flop: None,
            power_up: Some(PowerUp {
                cold: vec![start(&[("HI", hi)], &[("LO", 0.1356)]), start(&[("HI", 0.9e-9)], &[("LO", 0.0)])],
                wrong: start(&[("HI", 651.6e-12), ("LO", 528.7e-12)], &[]),
            }),
        }
    }

    fn page<'a>(cell: &'a netlist::Cell, lib: &'a KitLiberty, measured: &'a [Measured]) -> Page<'a> {
        Page {
            cell,
            kit: "sky130_fd_sc_hd__conb_1",
            area: (1.84, 4.08),
            kit_area: (1.38, 2.72),
            wiring: (2.41e-15, 2.33e-15),
            extraction: PairExtraction { parasitics: Parasitics::Capacitance, ours_mos: true, kit_mos: false },
            picture: None,
            measured,
            kit_lib: Some(lib),
            command: "yolt datasheet cells/conb_1.sp",
            commit: "abc1234",
            models: "the kit's models".to_string(),
            kit_models: vec![("sky130_fd_pr__res_generic_po".to_string(), 2)],
        }
    }

    #[test]
    fn page_of_a_cell_without_inputs() {
        let cell = netlist::read_cell(&root().join("tests/cases/char/conb_1.sp")).unwrap();
        let lib = kit(&KIT.replace("\"tie\"", "\"sky130_fd_sc_hd__conb_1\""), "conb.lib");
        let all = [measured(corner("tt_027C_1v80", "tt"), 1100.7e-12), measured(corner("ss_125C_1v80", "ss"), 1153.8e-12)];
        let text = write_page(&page(&cell, &lib, &all)).unwrap();
        for line in [
            "writes. Both cells are extracted with C only, because `sky130_fd_sc_hd__conb_1` holds no transistor. The figures below",
            "HI is joined to VPWR by the pfet XMP, whose gate is LO, and by the pfet XMPD, which is connected as a diode. \
             LO is joined to VGND by the nfet XMN, whose gate is HI, and by the nfet XMND, which is connected as a diode.",
            "holds 2 devices of model `sky130_fd_pr__res_generic_po`. Because it has no transistor",
            "| no input | 0 | 0.500 | 3.24 |",
            "| no input | 0 | 0.500 |  |",
            "| HI | 1100.7 | 900.0 |",
            "| HI | 1153.8 | 900.0 |",
            "| LO | 135.6 | 0.0 |",
            "| HI from 0 V to 1.62 V | 651.6 |",
            "| LO from 1.8 V to 0.18 V | 528.7 |",
            "made by `yolt datasheet cells/conb_1.sp` at commit abc1234, corner ss_125C_1v80 (ngspice-45)",
        ] {
            assert!(text.contains(line), "no '{}' in\n{}", line, text);
        }
        assert!(!text.contains("Table 3.1.2 gives delay"), "{}", text);

        let mut lacking = all.clone();
        lacking[1].power_up.as_mut().unwrap().cold.pop();
        assert!(write_page(&page(&cell, &lib, &lacking)).unwrap_err().message.contains("1 power-up figures for two cells"));
        let mut no_figure = all.clone();
        no_figure[0].power_up.as_mut().unwrap().wrong.reach.pop();
        assert!(write_page(&page(&cell, &lib, &no_figure)).unwrap_err().message.contains("no power-up figure of LO"));
    }

    // ---------------------------------------------------------------------------
    // Extraction of a pair
    // ---------------------------------------------------------------------------

    fn case(folder: &str, name: &str) -> Wiring {
        let kit = if name.starts_with("sky130_") { "kit/" } else { "" };
        read_wiring(&root().join(format!("tests/cases/datasheet/{}/{}{}.spice", folder, kit, name)), name).unwrap()
    }

    fn written(name: &str, text: &str) -> PathBuf {
        let path = root().join("target/test-datasheet/wiring").join(name);
        crate::error::write_file(&path, text.as_bytes()).unwrap();
        path
    }

    const INV: &str = "yolt__inv_1";
    const KIT_INV: &str = "sky130_fd_sc_hd__inv_1";
    const TIE: &str = "yolt__conb_1";
    const KIT_TIE: &str = "sky130_fd_sc_hd__conb_1";

    #[test]
    fn pair_parasitics_need_a_mos_device_in_both() {
        assert_eq!(pair_parasitics(true, true), Parasitics::ResistanceAndCapacitance);
        assert_eq!(pair_parasitics(true, false), Parasitics::Capacitance);
        assert_eq!(pair_parasitics(false, true), Parasitics::Capacitance);
        assert_eq!(pair_parasitics(false, false), Parasitics::Capacitance);
        assert_eq!(Parasitics::ResistanceAndCapacitance.key(), "rc");
        assert_eq!(Parasitics::Capacitance.key(), "c");
    }

    #[test]
    fn mos_models_of_the_kit() {
        for model in ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "SKY130_FD_PR__NFET_01V8_LVT", "sky130_fd_pr__special_nfet_latch"] {
            assert!(is_mos_model(model), "{}", model);
        }
        for model in ["sky130_fd_pr__res_generic_po", "sky130_fd_pr__diode_pw2nd_05v5", "nfet_01v8", "sky130_fd_pr__nfet", "VPWR", "sky130_fd_sc_hd__inv_1"] {
            assert!(!is_mos_model(model), "{}", model);
        }
    }

    #[test]
    fn wiring_of_the_sample_netlists() {
        let ours = case("rc", INV);
        assert_eq!((ours.resistors, ours.mos), (10, true));
        assert!((ours.farads - 1.90121e-15).abs() < 1e-20, "{}", ours.farads);
        assert_eq!((case("c", INV).resistors, case("c", INV).mos), (0, true));
        assert_eq!((case("rc", KIT_INV).resistors, case("rc", KIT_INV).mos), (9, true));
        assert_eq!((case("rc", KIT_TIE).resistors, case("rc", KIT_TIE).mos), (4, false));
        assert_eq!((case("c", KIT_TIE).resistors, case("c", KIT_TIE).mos), (0, false));
        let kit = read_wiring(&root().join("tests/cases/datasheet/kit.spice"), KIT_INV).unwrap();
        assert_eq!((kit.resistors, kit.mos, kit.farads), (0, true, 0.0));
        let tap = read_wiring(&root().join("tests/cases/datasheet/kit.spice"), "sky130_fd_sc_hd__tapvpwrvgnd_1").unwrap();
        assert!(!tap.mos);
    }

    const SMALL: &str = "* small, extracted by Magic\n.subckt small A VGND VNB VPB VPWR Y\n\
        X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nRw0 Y Y__1 12.5\nRtie0 VPB VPWR 1m\nRfloat0 n1 0 1e15\nCw0 A VGND 1e-17\n.ends small\n";

    #[test]
    fn only_wire_resistors_count() {
        let one = read_wiring(&written("one.spice", SMALL), "small").unwrap();
        assert_eq!((one.resistors, one.mos), (1, true));
        let ties = read_wiring(&written("ties.spice", &SMALL.replace("Rw0 Y Y__1 12.5\n", "Rlabel0 Y Y_1 1\nRsubstrate untied_substrate 0 1m\n")), "small").unwrap();
        assert_eq!(ties.resistors, 0);
        let outside = read_wiring(&written("outside.spice", &format!("{}Rw9 a b 1\n.subckt other a\nRw0 a b 1\n.ends other\n", SMALL)), "small").unwrap();
        assert_eq!(outside.resistors, 1);
        let commented = read_wiring(&written("commented.spice", &SMALL.replace("Rw0", "* Rw0").replace("X0", "* X0")), "small").unwrap();
        assert_eq!((commented.resistors, commented.mos), (0, false));
        let continued = read_wiring(&written("continued.spice", &SMALL.replace("VNB sky130", "VNB\n+ sky130")), "small").unwrap();
        assert!(continued.mos);
        let scaled = read_wiring(&written("scaled.spice", &SMALL.replace("12.5", "1.2k").replace("1e-17", "10a")), "small").unwrap();
        assert_eq!(scaled.resistors, 1);
        assert!((scaled.farads - 1e-17).abs() < 1e-25, "{}", scaled.farads);
    }

    #[test]
    fn garbled_or_missing_netlists_are_refused() {
        for (name, text, expected) in [
            ("resistor.spice", SMALL.replace("12.5", "12,5"), "cannot read the resistor 'Rw0 Y Y__1 12,5'"),
            ("short.spice", SMALL.replace("Rw0 Y Y__1 12.5", "Rw0 Y"), "cannot read the resistor"),
            ("capacitor.spice", SMALL.replace("1e-17", "1e-17x"), "cannot read the capacitor"),
            ("no_value.spice", SMALL.replace("Cw0 A VGND 1e-17", "Cw0 A VGND"), "cannot read the capacitor"),
            ("other.spice", SMALL.replace("subckt small", "subckt large"), "no subcircuit small"),
            ("no_ends.spice", SMALL.replace(".ends small\n", ""), "subcircuit small has no .ends"),
            ("nested.spice", SMALL.replace("Cw0", ".subckt inner a\nCw0"), "a .subckt inside small"),
            ("twice.spice", format!("{}{}", SMALL, SMALL), "a second subcircuit small"),
            ("empty.spice", String::new(), "no subcircuit small"),
        ] {
            let error = read_wiring(&written(name, &text), "small").unwrap_err();
            assert!(error.message.contains(expected), "{}: {}", name, error);
        }
        assert!(read_wiring(&root().join("tests/cases/datasheet/none.spice"), "small").unwrap_err().message.contains("none.spice"));
    }

    #[test]
    fn pairs_extracted_as_their_devices_call_for() {
        let both = pair_extraction(&case("rc", INV), &case("rc", KIT_INV)).unwrap();
        assert_eq!(both, PairExtraction { parasitics: Parasitics::ResistanceAndCapacitance, ours_mos: true, kit_mos: true });
        let tie = pair_extraction(&case("c", TIE), &case("c", KIT_TIE)).unwrap();
        assert_eq!(tie, PairExtraction { parasitics: Parasitics::Capacitance, ours_mos: true, kit_mos: false });

        // a cell without a MOS device beside a kit cell with one, in both places
        let tap = Wiring { path: PathBuf::from("tap.spice"), name: "yolt__tap_1".into(), farads: 4e-16, resistors: 0, mos: false };
        let kit_tap = Wiring { name: "sky130_fd_sc_hd__tapvpwrvgnd_1".into(), ..tap.clone() };
        assert_eq!(pair_extraction(&tap, &case("c", KIT_INV)).unwrap().parasitics, Parasitics::Capacitance);
        assert_eq!(pair_extraction(&case("c", INV), &kit_tap).unwrap().parasitics, Parasitics::Capacitance);
        assert_eq!(pair_extraction(&tap, &kit_tap).unwrap().parasitics, Parasitics::Capacitance);
        let error = pair_extraction(&tap, &case("rc", KIT_INV)).unwrap_err();
        assert!(error.message.contains("yolt__tap_1 holds no MOS device, so both must be extracted with C only"), "{}", error);
    }

    #[test]
    fn pairs_extracted_unlike_or_wrongly_are_refused() {
        for (ours, kit, expected) in [
            (
                case("rc", INV),
                case("c", KIT_INV),
                "yolt__inv_1 and sky130_fd_sc_hd__inv_1 are extracted unlike: yolt__inv_1 with R and C (10 wire resistors in ",
            ),
            (case("c", INV), case("rc", KIT_INV), "are extracted unlike: yolt__inv_1 with C only (no wire resistor in "),
            (case("c", INV), case("c", KIT_INV), "are both extracted with C only: "),
            (case("rc", TIE), case("c", KIT_TIE), "are extracted unlike: yolt__conb_1 with R and C (21 wire resistors in "),
            (case("c", TIE), case("rc", KIT_TIE), "and sky130_fd_sc_hd__conb_1 with R and C (4 wire resistors in "),
            (case("rc", TIE), case("rc", KIT_TIE), "are both extracted with R and C: "),
        ] {
            let error = pair_extraction(&ours, &kit).unwrap_err();
            assert!(error.message.contains(expected), "{}", error);
            let reason = if kit.mos {
                "Both hold a MOS device, so both must be extracted with R and C (signoff's parasitics = \"rc\")."
            } else {
                "sky130_fd_sc_hd__conb_1 holds no MOS device, so both must be extracted with C only (signoff's parasitics = \"c\")."
            };
            assert!(error.message.ends_with(reason), "{}", error);
        }

        // one wire resistor is enough to make a netlist R and C
        let single = Wiring { resistors: 1, ..case("c", TIE) };
        assert!(pair_extraction(&single, &case("c", KIT_TIE)).unwrap_err().message.contains("yolt__conb_1 with R and C (1 wire resistor in "));
        let single = Wiring { resistors: 1, ..case("c", KIT_INV) };
        assert!(pair_extraction(&case("rc", INV), &single).is_ok());
    }

    #[test]
    fn section_two_names_the_extraction() {
        let pair = |parasitics, ours_mos, kit_mos| PairExtraction { parasitics, ours_mos, kit_mos };
        assert_eq!(
            extraction_sentence(&pair(Parasitics::ResistanceAndCapacitance, true, true), INV, KIT_INV),
            "Both cells hold transistors and are extracted with R and C."
        );
        assert_eq!(
            extraction_sentence(&pair(Parasitics::Capacitance, true, false), TIE, KIT_TIE),
            "Both cells are extracted with C only, because `sky130_fd_sc_hd__conb_1` holds no transistor."
        );
        assert_eq!(
            extraction_sentence(&pair(Parasitics::Capacitance, false, true), "yolt__tap_1", KIT_INV),
            "Both cells are extracted with C only, because yolt__tap_1 holds no transistor."
        );
        assert_eq!(
            extraction_sentence(&pair(Parasitics::Capacitance, false, false), "yolt__tap_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"),
            "Neither cell holds a transistor, and both are extracted with C only."
        );
    }

    #[test]
    fn page_of_an_r_and_c_pair() {
        let cell = netlist::read_cell(&root().join("cells/inv_1.sp")).unwrap();
        let figures = Figures { rise_delay: 40e-12, fall_delay: 30e-12, rise_transition: 50e-12, fall_transition: 35e-12, energy: 1e-15, rise_charge: 2e-15, fall_charge: 2e-15 };
        let point = ArcPoint { pin: "A".into(), output: "Y".into(), slew: POINTS[1].0, load: POINTS[1].1, cells: [figures; 2] };
        let state = |high: bool| vec![("A".to_string(), high)];
        let measured = [Measured {
            corner: corner("tt_027C_1v80", "tt"),
            version: "ngspice-45".to_string(),
            points: vec![point],
            leakage: vec![(state(false), [1e-12, 2e-12]), (state(true), [3e-12, 4e-12])],
            power_up: None,
            flop: None,
        }];
        let page = Page {
            cell: &cell,
            kit: KIT_INV,
            area: (1.38, 4.08),
            kit_area: (1.38, 2.72),
            wiring: (1.67e-15, 2.1e-15),
            extraction: PairExtraction { parasitics: Parasitics::ResistanceAndCapacitance, ours_mos: true, kit_mos: true },
            picture: None,
            measured: &measured,
            kit_lib: None,
            command: "yolt datasheet cells/inv_1.sp",
            commit: "abc1234",
            models: "the kit's models".to_string(),
            kit_models: Vec::new(),
        };
        let text = write_page(&page).unwrap();
        let sentence = "writes. Both cells hold transistors and are extracted with R and C. The figures below were made by `yolt datasheet cells/inv_1.sp` at commit abc1234";
        assert!(text.contains(sentence), "{}", text);
        assert!(!text.contains("C only"), "{}", text);
        assert!(text.contains("| A to Y, 100.0 ps, 6.00 fF: delay, output rising | 40.0 | 40.0 |  |"), "{}", text);
    }

    #[test]
    fn page_of_a_pair_without_transistors() {
        let cell = netlist::read_cell(&root().join("cells/tap_1.sp")).unwrap();
        let page = Page {
            cell: &cell,
            kit: "sky130_fd_sc_hd__tapvpwrvgnd_1",
            area: (0.46, 4.08),
            kit_area: (0.46, 2.72),
            wiring: (0.44e-15, 0.1e-15),
            extraction: PairExtraction { parasitics: Parasitics::Capacitance, ours_mos: false, kit_mos: false },
            picture: None,
            measured: &[],
            kit_lib: None,
            command: "yolt datasheet cells/tap_1.sp",
            commit: "abc1234",
            models: "the kit's models".to_string(),
            kit_models: Vec::new(),
        };
        let text = write_page(&page).unwrap();
        assert!(text.contains("writes. Neither cell holds a transistor, and both are extracted with C only. The figures below"), "{}", text);
    }
}
