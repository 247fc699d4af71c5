// ---------------------------------------------------------------------------
// sch.rs: xschem schematic emitter and netlist check
// ---------------------------------------------------------------------------

use crate::cdl;
use crate::error::{Error, Result};
use crate::netlist::{self, Cell, Device, Polarity, PortRole};
use std::fmt::Write;
use std::path::Path;

const FILE_VERSION: &str = "v {xschem version=3.4.7 file_version=1.2}";
const NFET_SYMBOL:  &str = "sky130_fd_pr/nfet_01v8.sym";
const PFET_SYMBOL:  &str = "sky130_fd_pr/pfet_01v8_hvt.sym";

// Placement grid
const COLUMN_PITCH: f64 = 240.0;
const ROW_PITCH:    f64 = 200.0;
const PORT_PITCH:   f64 = 40.0;

// ---------------------------------------------------------------------------
// Symbols
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
struct Pin {
    name: String,
    x:    f64,
    y:    f64,
}

#[derive(Debug, Clone)]
struct Symbol {
    reference: &'static str,
    pins:      Vec<Pin>,
}

impl Symbol {
    fn load(symbols: &Path, reference: &'static str) -> Result<Symbol> {
        let path = symbols.join(reference);
        let text = std::fs::read_to_string(&path)
            .map_err(|error| Error::new(format!("{}: cannot read xschem symbol ({})", path.display(), error)))?;
        let pins = symbol_pins(&text);
        for name in ["D", "G", "S", "B"] {
            if !pins.iter().any(|pin| pin.name == name) {
                return Err(Error::new(format!("{}: symbol has no pin {}", path.display(), name)));
            }
        }
        Ok(Symbol { reference, pins })
    }

    fn pin(&self, name: &str) -> &Pin {
        self.pins.iter().find(|pin| pin.name == name).expect("pin checked at load")
    }
}

// A pin is the centre of a box on layer 5, named by the box's name= attribute.
fn symbol_pins(text: &str) -> Vec<Pin> {
    let mut pins = Vec::new();
    for line in text.lines() {
        let Some(rest) = line.strip_prefix("B 5 ") else { continue };
        let (numbers, attributes) = rest.split_once('{').unwrap_or((rest, ""));
        let corners: Vec<f64> = numbers.split_whitespace().filter_map(|word| word.parse().ok()).collect();
        if corners.len() != 4 {
            continue;
        }
        let Some(name) = attribute(attributes, "name") else { continue };
        pins.push(Pin { name, x: (corners[0] + corners[2]) / 2.0, y: (corners[1] + corners[3]) / 2.0 });
    }
    pins
}

fn attribute(attributes: &str, key: &str) -> Option<String> {
    attributes
        .split(|c: char| c.is_whitespace() || c == '}')
        .find_map(|word| word.strip_prefix(key).and_then(|rest| rest.strip_prefix('=')))
        .map(str::to_string)
}

// ---------------------------------------------------------------------------
// Schematic
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
enum PortKind {
    Input,
    Output,
    InOut,
}

impl PortKind {
    fn symbol(self) -> &'static str {
        match self {
            PortKind::Input => "ipin.sym",
            PortKind::Output => "opin.sym",
            PortKind::InOut => "iopin.sym",
        }
    }

    // ipin draws to the left of its pin, opin and iopin to the right
    fn points_left(self) -> bool {
        self == PortKind::Input
    }
}

fn port_kind(port: &str) -> PortKind {
    match netlist::port_role(port) {
        Some(PortRole::Input) => PortKind::Input,
        Some(PortRole::Output) => PortKind::Output,
        _ => PortKind::InOut,
    }
}

// xschem prefixes spiceprefix=X to the instance name, so a leading X is dropped here.
fn instance_name(device: &Device) -> &str {
    match device.name.strip_prefix(['X', 'x']) {
        Some(rest) if !rest.is_empty() => rest,
        _ => &device.name,
    }
}

fn coordinate(value: f64) -> String {
    let text = format!("{:.6}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

pub fn schematic(cell: &Cell, symbols: &Path) -> Result<String> {
    let nfet = Symbol::load(symbols, NFET_SYMBOL)?;
    let pfet = Symbol::load(symbols, PFET_SYMBOL)?;

    let mut names: Vec<&str> = Vec::new();
    for device in &cell.devices {
        let name = instance_name(device);
        if names.iter().any(|known| known.eq_ignore_ascii_case(name)) {
            return Err(Error::at(&cell.path, device.line, format!("device '{}' gives a second xschem instance {}", device.name, name)));
        }
        names.push(name);
    }

    // Pin points
    let mut port_points: Vec<Option<(f64, f64, bool)>> = vec![None; cell.ports.len()];
    let mut labels: Vec<(f64, f64, bool, &str)> = Vec::new();
    let mut devices = String::new();
    let (mut p_column, mut n_column) = (0.0, 0.0);
    for device in &cell.devices {
        let (symbol, model, x, y) = match device.polarity {
            Polarity::P => {
                p_column += 1.0;
                (&pfet, "pfet_01v8_hvt", (p_column - 1.0) * COLUMN_PITCH, 0.0)
            }
            Polarity::N => {
                n_column += 1.0;
                (&nfet, "nfet_01v8", (n_column - 1.0) * COLUMN_PITCH, ROW_PITCH)
            }
        };
        writeln!(
            devices,
            "C {{{}}} {} {} 0 0 {{name={} L={} W={} nf=1 mult=1 model={} spiceprefix=X}}",
            symbol.reference,
            coordinate(x),
            coordinate(y),
            instance_name(device),
            netlist::micrometres(device.length_nm),
            netlist::micrometres(device.width_nm),
            model
        )
        .unwrap();
        for (pin_name, net) in [("D", &device.drain), ("G", &device.gate), ("S", &device.source), ("B", &device.body)] {
            let pin = symbol.pin(pin_name);
            let point = (x + pin.x, y + pin.y, pin.x < 0.0);
            match cell.ports.iter().position(|port| port == net) {
                Some(index) if port_points[index].is_none() => port_points[index] = Some(point),
                _ => labels.push((point.0, point.1, point.2, net.as_str())),
            }
        }
    }

    // Ports first, in source order, because xschem lists subcircuit pins in file order
    let mut text = String::new();
    text.push_str(FILE_VERSION);
    text.push_str("\nG {}\nK {}\nV {}\nS {}\nE {}\n");
    let mut loose = 0.0;
    for (index, port) in cell.ports.iter().enumerate() {
        let kind = port_kind(port);
        let (x, y, left) = port_points[index].unwrap_or_else(|| {
            loose += 1.0;
            (-COLUMN_PITCH, (loose - 1.0) * PORT_PITCH, true)
        });
        let flip = if left == kind.points_left() { 0 } else { 1 };
        writeln!(text, "C {{{}}} {} {} 0 {} {{name=p{} lab={}}}", kind.symbol(), coordinate(x), coordinate(y), flip, index + 1, port).unwrap();
    }
    text.push_str(&devices);
    for (index, (x, y, left, net)) in labels.iter().enumerate() {
        let flip = if *left { 0 } else { 1 };
        writeln!(
            text,
            "C {{lab_pin.sym}} {} {} 0 {} {{name=l{} sig_type=std_logic lab={}}}",
            coordinate(*x),
            coordinate(*y),
            flip,
            index + 1,
            net
        )
        .unwrap();
    }
    Ok(text)
}

// ---------------------------------------------------------------------------
// Netlist check
// ---------------------------------------------------------------------------

pub fn command_check_netlist(words: &[String]) -> Result<()> {
    if words.len() != 2 || words.iter().any(|word| word.starts_with("--")) {
        return Err(Error::new("usage: yolt check-netlist CELL.sp NETLIST.spice"));
    }
    let cell = netlist::read_cell(Path::new(&words[0]))?;
    let path = Path::new(&words[1]);
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error::new(format!("{}: cannot read the reference netlist ({})", path.display(), error)))?;
    check_reference(&cell, path, &text)?;
    println!("{}: .subckt {} matches {}", path.display(), cell.name, cell.path.display());
    Ok(())
}

pub fn check_reference(cell: &Cell, path: &Path, text: &str) -> Result<()> {
    let fail = |line: usize, message: String| Err(Error::at(path, line, message));

    // Logical lines without comments
    let lines: Vec<(usize, String)> = netlist::logical_lines(text)
        .into_iter()
        .map(|(line, content)| (line, content.trim().to_string()))
        .filter(|(_, content)| !content.is_empty() && !content.starts_with('*'))
        .collect();

    let commented = text.lines().position(|raw| raw.trim_start().to_ascii_lowercase().starts_with("**.subckt"));
    let commented_message = "the subcircuit is only a **.subckt comment; netlist with xschem/xschemrc (top_is_subckt 1)";
    let Some((line, first)) = lines.first() else {
        if let Some(index) = commented {
            return fail(index + 1, commented_message.to_string());
        }
        if text.trim().is_empty() {
            return Err(Error::new(format!("{}: the reference netlist is empty", path.display())));
        }
        return Err(Error::new(format!("{}: the reference netlist holds only comments", path.display())));
    };
    let words: Vec<&str> = first.split_whitespace().collect();
    if !words[0].eq_ignore_ascii_case(".subckt") {
        if let Some(index) = commented {
            return fail(index + 1, commented_message.to_string());
        }
        return fail(*line, format!("the netlist must open with .subckt {}, found '{}'", cell.name, first));
    }

    // Name and ports
    let name = words.get(1).copied().unwrap_or("");
    if name != cell.name {
        let hint = if name.eq_ignore_ascii_case(&cell.name) { " (names are case-sensitive)" } else { "" };
        return fail(*line, format!(".subckt {} does not match cell {}{}", name, cell.name, hint));
    }
    let ports: Vec<&str> = words[2..].to_vec();
    if ports != cell.ports {
        let missing: Vec<&str> = cell.ports.iter().map(String::as_str).filter(|port| !ports.contains(port)).collect();
        let extra: Vec<&str> = ports.iter().copied().filter(|port| !cell.ports.iter().any(|known| known == port)).collect();
        let detail = if missing.is_empty() && extra.is_empty() {
            "the same ports in another order".to_string()
        } else {
            let mut parts = Vec::new();
            if !missing.is_empty() {
                parts.push(format!("missing {}", missing.join(" ")));
            }
            if !extra.is_empty() {
                parts.push(format!("unexpected {}", extra.join(" ")));
            }
            parts.join(", ")
        };
        return fail(
            *line,
            format!("ports of {} are '{}', expected '{}' from {} ({})", name, ports.join(" "), cell.ports.join(" "), cell.path.display(), detail),
        );
    }

    // Pin directions, devices and the closing .ends
    let mut found: Vec<String> = Vec::new();
    let pin_infos: Vec<usize> =
        text.lines().enumerate().filter(|(_, raw)| raw.trim_start().to_ascii_uppercase().starts_with("*.PININFO")).map(|(index, _)| index).collect();
    if pin_infos.len() > 1 {
        return fail(pin_infos[1] + 1, format!("a second *.PININFO line (the first is line {})", pin_infos[0] + 1));
    }
    let index = *pin_infos.first().ok_or_else(|| Error::new(format!("{}: no *.PININFO line gives the pin directions", path.display())))?;
    check_pin_info(cell, path, index + 1, text.lines().nth(index).unwrap())?;
    for (position, (line, content)) in lines.iter().enumerate().skip(1) {
        let words = cdl::split_words(content);
        let keyword = words[0].to_ascii_lowercase();
        if keyword == ".subckt" {
            return fail(*line, format!("a second .subckt inside {}", name));
        }
        if keyword == ".ends" {
            if let Some(closing) = words.get(1) {
                if closing != name {
                    return fail(*line, format!(".ends {} does not close {}", closing, name));
                }
            }
            let missing: Vec<String> =
                cell.devices.iter().map(netlist_name).filter(|wanted| !found.contains(wanted)).collect();
            if !missing.is_empty() {
                return fail(*line, format!("{} has no device {} of {}", name, missing.join(" "), cell.path.display()));
            }
            // only .end may follow: a second definition of the cell would make the netlist ambiguous
            for (after, rest) in &lines[position + 1..] {
                if !rest.eq_ignore_ascii_case(".end") {
                    return fail(*after, format!("'{}' after .ends {}; one subcircuit per netlist", cdl::split_words(rest)[0], name));
                }
            }
            return Ok(());
        }
        if !keyword.starts_with('x') {
            return fail(*line, format!("unexpected line '{}' inside {}", words[0], name));
        }
        let device = cell
            .devices
            .iter()
            .find(|device| netlist_name(device) == words[0])
            .ok_or_else(|| Error::at(path, *line, format!("device {} is not in {}", words[0], cell.path.display())))?;
        if found.contains(&words[0]) {
            return fail(*line, format!("device {} appears twice", words[0]));
        }
        found.push(words[0].clone());
        check_device(device, &words).map_err(|message| Error::at(path, *line, format!("{}: {}", words[0], message)))?;
    }
    Err(Error::new(format!("{}: .subckt {} has no .ends", path.display(), name)))
}

fn netlist_name(device: &Device) -> String {
    format!("X{}", instance_name(device))
}

// Terminals, model, W and L as in the source, one finger and one multiple.
fn check_device(device: &Device, words: &[String]) -> std::result::Result<(), String> {
    if words.len() < 6 {
        return Err("needs four terminals and a model".to_string());
    }
    let expected = [&device.drain, &device.gate, &device.source, &device.body];
    if words[1..5].iter().zip(expected).any(|(found, wanted)| found != wanted) {
        return Err(format!(
            "terminals '{}', expected '{}' (drain gate source body)",
            words[1..5].join(" "),
            expected.map(String::as_str).join(" ")
        ));
    }
    let model = match device.polarity {
        Polarity::N => netlist::NFET_MODEL,
        Polarity::P => netlist::PFET_MODEL,
    };
    if words[5] != model {
        return Err(format!("model {}, expected {}", words[5], model));
    }
    let parameters = netlist::parameters(&words[6..])?;
    let parameter = |key: &str| parameters.iter().find(|(known, _)| known == key).map(|(_, value)| value.as_str());
    for (key, wanted) in [("w", device.width_nm), ("l", device.length_nm)] {
        let value = parameter(key).ok_or_else(|| format!("no {}", key.to_ascii_uppercase()))?;
        let found = netlist::length_nm(value).map_err(|message| format!("{}: {}", key.to_ascii_uppercase(), message))?;
        if found != wanted {
            return Err(format!("{} = {}, expected {}", key.to_ascii_uppercase(), value, netlist::micrometres(wanted)));
        }
    }
    for key in ["nf", "mult", "m"] {
        if let Some(value) = parameter(key) {
            if netlist::count(value) != Ok(1) {
                return Err(format!("{} = {}, expected 1", key, value));
            }
        }
    }
    Ok(())
}

// *.PININFO gives each port as NAME:I, NAME:O or NAME:B
fn check_pin_info(cell: &Cell, path: &Path, line: usize, text: &str) -> Result<()> {
    let entries: Vec<&str> = text.split_whitespace().skip(1).collect();
    let mut named = Vec::new();
    for entry in &entries {
        let (port, kind) = entry.rsplit_once(':').ok_or_else(|| Error::at(path, line, format!("cannot read pin entry '{}'", entry)))?;
        let wanted = match port_kind(port) {
            PortKind::Input => "I",
            PortKind::Output => "O",
            PortKind::InOut => "B",
        };
        if !cell.ports.iter().any(|known| known == port) {
            return Err(Error::at(path, line, format!("pin {} is not a port of {}", port, cell.name)));
        }
        if kind != wanted {
            return Err(Error::at(path, line, format!("pin {} is {}, expected {} from the port table", port, kind, wanted)));
        }
        named.push(port);
    }
    if named.len() != cell.ports.len() || cell.ports.iter().any(|port| !named.contains(&port.as_str())) {
        return Err(Error::at(path, line, format!("pins '{}' do not list the ports '{}' once each", named.join(" "), cell.ports.join(" "))));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const INVERTER: &str = "* probe:\n.subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n\
        XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15\n\
        XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15\n.ends\n";

    const EXPORTED: &str = "** sch_path: /work/build/yolt__inv_1.sch\n\
        .subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n\
        *.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O\n\
        XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 mult=1 m=1\n\
        XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1\n\
        .ends\n";

    const NFET_TEXT: &str = "v {xschem version=3.4.5 file_version=1.2}\nK {type=nmos}\n\
        B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}\n\
        B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}\n\
        B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}\n\
        B 5 19.921875 -0.078125 20.078125 0.078125 {name=B dir=in}\n";

    const PFET_TEXT: &str = "v {xschem version=3.4.5 file_version=1.2}\nK {type=pmos}\n\
        B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}\n\
        B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}\n\
        B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}\n\
        B 5 19.921875 -0.078125 20.078125 0.078125 {name=B dir=in}\n";

    fn inverter() -> Cell {
        netlist::parse_cell(Path::new("cells/inv_1.sp"), INVERTER).unwrap()
    }

    fn check(text: &str) -> Result<()> {
        check_reference(&inverter(), Path::new("build/xschem/yolt__inv_1.spice"), text)
    }

    fn symbol_folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("yolt-sch-{}-{}", name, std::process::id()));
        std::fs::create_dir_all(folder.join("sky130_fd_pr")).unwrap();
        std::fs::write(folder.join(NFET_SYMBOL), NFET_TEXT).unwrap();
        std::fs::write(folder.join(PFET_SYMBOL), PFET_TEXT).unwrap();
        folder
    }

    #[test]
    fn passes_the_exported_inverter() {
        check(EXPORTED).unwrap();
        check(&EXPORTED.replace(".ends", ".ends yolt__inv_1")).unwrap();
    }

    #[test]
    fn refuses_reordered_ports() {
        let error = check(&EXPORTED.replace("A VGND VNB VPB VPWR Y", "Y A VGND VNB VPB VPWR")).unwrap_err();
        assert!(error.message.contains("another order"), "{}", error);
        assert!(error.message.starts_with("build/xschem/yolt__inv_1.spice:2:"), "{}", error);
    }

    #[test]
    fn refuses_a_missing_port() {
        let error = check(&EXPORTED.replace("A VGND VNB VPB VPWR Y", "A VGND VPB VPWR Y")).unwrap_err();
        assert!(error.message.contains("missing VNB"), "{}", error);
    }

    #[test]
    fn refuses_a_name_in_other_case() {
        let error = check(&EXPORTED.replace(".subckt yolt__inv_1", ".subckt YOLT__INV_1")).unwrap_err();
        assert!(error.message.contains("case-sensitive"), "{}", error);
    }

    #[test]
    fn refuses_a_commented_subckt() {
        let text = EXPORTED.replace(".subckt", "**.subckt").replace(".ends", "**.ends") + ".end\n";
        let error = check(&text).unwrap_err();
        assert!(error.message.contains("**.subckt comment"), "{}", error);
    }

    #[test]
    fn refuses_wrong_devices() {
        for (from, to, expected) in [
            ("sky130_fd_pr__nfet_01v8 L", "sky130_fd_pr__nfet_01v8_lvt L", "model sky130_fd_pr__nfet_01v8_lvt"),
            ("XMN Y A VGND", "XMN VGND A Y", "terminals 'VGND A Y VNB'"),
            ("L=0.15 W=0.65", "L=0.15 W=0.64", "W = 0.64, expected 0.65"),
            ("L=0.15 W=0.65", "L=0.18 W=0.65", "L = 0.18, expected 0.15"),
            ("W=0.65 nf=1", "W=0.65 nf=2", "nf = 2, expected 1"),
            ("W=0.65 nf=1 mult=1 m=1", "W=0.65 nf=1 mult=1 m=2", "m = 2, expected 1"),
            ("XMN Y", "XMX Y", "device XMX is not in"),
            (".ends", "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65\n.ends", "device XMN appears twice"),
            ("Y:O", "Y:B", "pin Y is B, expected O"),
            ("A:I ", "", "do not list the ports"),
            ("VGND:B", "Y:O", "do not list the ports"),
            ("A:I", "a:I", "pin a is not a port"),
        ] {
            let text = EXPORTED.replacen(from, to, 1);
            assert_ne!(text, EXPORTED, "{}", from);
            let error = check(&text).unwrap_err();
            assert!(error.message.contains(expected), "{}: {}", from, error);
        }
        let error = check(&EXPORTED.replace("*.PININFO", "*.NOTES")).unwrap_err();
        assert!(error.message.contains("no *.PININFO line"), "{}", error);
        let error = check(&EXPORTED.replace("XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1\n", "")).unwrap_err();
        assert!(error.message.contains("has no device XMN"), "{}", error);
    }

    #[test]
    fn refuses_empty_text_and_a_missing_ends() {
        assert!(check("").unwrap_err().message.contains("empty"));
        assert!(check("\n\n").unwrap_err().message.contains("empty"));
        assert!(check(&EXPORTED.replace(".ends\n", "")).unwrap_err().message.contains("no .ends"));
    }

    #[test]
    fn reads_pins_from_boxes() {
        let pins = symbol_pins(NFET_TEXT);
        assert_eq!(pins[0], Pin { name: "D".to_string(), x: 20.0, y: -30.0 });
        assert_eq!(pins[3], Pin { name: "B".to_string(), x: 20.0, y: 0.0 });
    }

    #[test]
    fn places_labels_on_every_pin() {
        let folder = symbol_folder("inverter");
        let text = schematic(&inverter(), &folder).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], FILE_VERSION);
        assert_eq!(lines[6], "C {ipin.sym} -20 0 0 0 {name=p1 lab=A}");
        assert_eq!(lines[7], "C {iopin.sym} 20 230 0 0 {name=p2 lab=VGND}");
        assert_eq!(lines[11], "C {opin.sym} 20 30 0 0 {name=p6 lab=Y}");
        assert!(lines.contains(&"C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}"));
        assert!(lines.contains(&"C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}"));
        assert_eq!(text.matches("{lab_pin.sym}").count(), 2);
        assert_eq!(text, schematic(&inverter(), &folder).unwrap());
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn names_a_missing_symbol() {
        let folder = symbol_folder("missing");
        std::fs::remove_file(folder.join(PFET_SYMBOL)).unwrap();
        let error = schematic(&inverter(), &folder).unwrap_err();
        assert!(error.message.contains("pfet_01v8_hvt.sym"), "{}", error);
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn classifies_ports() {
        assert_eq!(port_kind("A"), PortKind::Input);
        assert_eq!(port_kind("Y"), PortKind::Output);
        assert_eq!(port_kind("VPB"), PortKind::InOut);
    }
}
