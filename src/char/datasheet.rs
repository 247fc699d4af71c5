// ---------------------------------------------------------------------------
// datasheet.rs: cell pages beside the nearest sky130_fd_sc_hd cell
// ---------------------------------------------------------------------------

use super::bench::{self, Dut};
use super::function;
use super::liberty::{self, Group, Units};
use super::library::{self, Corner};
use super::ngspice::{Session, Setup};
use super::pool;
use crate::error::{Error, Result};
use crate::netlist::{self, CellClass};
use std::fmt::Write;
use std::path::{Path, PathBuf};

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
    pub points:  Vec<ArcPoint>,
    pub leakage: Vec<(Vec<(String, bool)>, [f64; 2])>,
}

fn measure(setup: &Setup, folder: &Path, cell: &netlist::Cell, duts: &[Dut; 2], corner: &Corner) -> Result<Measured> {
    let circuit = bench::deck(duts, corner.vdd)?;
    let mut session = Session::start(setup, folder, &format!("datasheet_{}_{}", cell.name, corner.name), &corner.process, &circuit)?;
    let version = session.version()?;
    session.set_temperature(corner.temp)?;
    let vdd = corner.vdd;
    let inputs = duts[0].inputs();

    let mut leakage = Vec::new();
    for state in function::assignments(&inputs) {
        let powers = bench::leakage(&mut session, duts, &state, vdd)?;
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
    session.finish()?;
    Ok(Measured { corner: corner.clone(), version, points, leakage })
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
        liberty::table(table, &self.path, self.units.time, self.units.cap, unit)
    }

    pub fn timing(&self, cell: &str, output: &str, related: &str, kind: &str, slew: f64, load: f64) -> Result<f64> {
        self.table(cell, output, related, "timing", kind, self.units.time)?.lookup(slew, load)
    }

    pub fn energy(&self, cell: &str, output: &str, related: &str, slew: f64, load: f64) -> Result<f64> {
        let rise = self.table(cell, output, related, "internal_power", "rise_power", self.units.energy)?.lookup(slew, load)?;
        let fall = self.table(cell, output, related, "internal_power", "fall_power", self.units.energy)?.lookup(slew, load)?;
        Ok(rise + fall)
    }

    // The leakage group whose when-condition holds in the state, which must be one group only
    pub fn leakage(&self, cell: &str, state: &[(String, bool)]) -> Result<f64> {
        let mut found = Vec::new();
        for group in self.cell(cell)?.children("leakage_power") {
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

fn pw(watts: f64) -> String {
    if watts.abs() < 1e-12 {
        format!("{:.3}", watts * 1e12)
    } else {
        format!("{:.2}", watts * 1e12)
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
    pub picture:    Option<&'a str>,
    pub measured:   &'a [Measured],
    pub kit_lib:    Option<&'a KitLiberty>,
    pub command:    &'a str,
    pub commit:     &'a str,
    pub models:     String,
}

fn provenance(page: &Page, corner: &str) -> String {
    format!("`{}` at commit {}, corner {}", page.command, page.commit, corner)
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
            format!("The cell computes {}.", functions.join(" and "))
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
         Yolt's cells with transistors are extracted with R and C, and the others and the kit's cells with C only. \
         The figures below were made by `{}` at commit {}, and they hold at every corner.",
        page.command, page.commit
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
        let kit_heading = match kit_lib {
            Some(lib) => format!("{} Liberty ({} C)", page.kit, lib.temperature),
            None => format!("{} Liberty", page.kit),
        };
        let _ = writeln!(text, "### 3.{} Corner {}", section, corner.name);
        section += 1;
        let _ = writeln!(text);
        let _ = writeln!(text, "The figures below were made by {} ({}).", provenance(page, &corner.name), measured.version);
        if kit_lib.is_none() {
            let _ = writeln!(text, "The kit ships no Liberty file at this corner, so its column is empty.");
        } else if let Some(lib) = kit_lib {
            let _ = writeln!(text, "The kit's Liberty column is read from `{}`.", lib.name);
        }
        let _ = writeln!(text);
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
// Command
// ---------------------------------------------------------------------------

// Sum of the capacitors of one extracted subcircuit
pub fn wiring(path: &Path, name: &str) -> Result<f64> {
    let text = crate::error::read_text(path)?;
    let mut inside = false;
    let mut found = false;
    let mut total = 0.0;
    for (line, logical) in netlist::logical_lines(&text) {
        let words: Vec<&str> = logical.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_ascii_lowercase();
        if first == ".subckt" {
            inside = words.get(1) == Some(&name);
            found |= inside;
        } else if first == ".ends" {
            inside = false;
        } else if inside && first.starts_with('c') {
            let value = words.get(3).and_then(|word| word.parse::<f64>().ok()).ok_or_else(|| Error::at(path, line, format!("cannot read the capacitor '{}'", logical.trim())))?;
            total += value;
        }
    }
    if !found {
        return Err(Error::new(format!("{}: no subcircuit {}", path.display(), name)));
    }
    Ok(total)
}

pub fn run(options: &Options) -> Result<()> {
    let cell = netlist::read_cell(&options.source)?;
    let corners = library::pick_corners(&library::read_corners(&options.limits)?, &options.corners)?;
    let setup = Setup::kit()?;
    let area = library::lef_size(&options.lef.join(format!("{}.lef", cell.name)), &cell.name)?;
    let kit_area = library::lef_size(&options.kit_lef, &options.kit)?;
    let ours_path = options.extracted.join(format!("{}.spice", cell.name));
    let kit_path = options.kit_extracted.join(format!("{}.spice", options.kit));
    let wiring = (wiring(&ours_path, &cell.name)?, wiring(&kit_path, &options.kit)?);

    let measured = if cell.class == CellClass::Core {
        let ours = bench::read_extracted(&ours_path, &cell.name, &cell.ports, "yolt")?;
        let kit = bench::read_extracted(&kit_path, &options.kit, &cell.ports, "kit")?;
        let duts = [ours, kit];
        pool::run(&corners, options.workers, &options.runs, |corner, folder| measure(&setup, folder, &cell, &duts, corner))?
    } else {
        Vec::new()
    };
    let kit_lib = if cell.class == CellClass::Core { Some(KitLiberty::read(&options.kit_lib)?) } else { None };

    let page = Page {
        cell: &cell,
        kit: &options.kit,
        area,
        kit_area,
        wiring,
        picture: options.picture.as_deref(),
        measured: &measured,
        kit_lib: kit_lib.as_ref(),
        command: &options.command,
        commit: &options.commit,
        models: format!("the models of `{}`", crate::tech_label(&setup.models)),
    };
    crate::error::write_file(&options.out, write_page(&page)?.as_bytes())?;
    println!("datasheet: wrote {}", options.out.display());
    Ok(())
}
