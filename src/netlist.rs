// ---------------------------------------------------------------------------
// netlist.rs: cell source reader
// ---------------------------------------------------------------------------

use crate::char::function::{self, Expr};
use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

pub const CELL_PREFIX: &str = "yolt__";
pub const NFET_MODEL: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET_MODEL: &str = "sky130_fd_pr__pfet_01v8_hvt";

// Yolt's floors: the combined models have no nfet bin under 0.42 um
pub const NFET_FLOOR_NM: i64 = 420;
pub const PFET_FLOOR_NM: i64 = 420;
pub const LENGTH_FLOOR_NM: i64 = 150;
// the longest channel the stress cells sign off
pub const LENGTH_CEILING_NM: i64 = 1000;
pub const GRID_NM: i64 = 5;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn floor_nm(self) -> i64 {
        match self {
            Polarity::N => NFET_FLOOR_NM,
            Polarity::P => PFET_FLOOR_NM,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortRole {
    Input,
    Output,
    Power,
    Ground,
}

// Port names and roles, as in sky130_fd_sc_hd
pub const PORT_TABLE: &[(&str, PortRole)] = &[
    ("VPWR", PortRole::Power),
    ("VPB",  PortRole::Power),
    ("VGND", PortRole::Ground),
    ("VNB",  PortRole::Ground),
    ("A",    PortRole::Input),
    ("B",    PortRole::Input),
    ("D",    PortRole::Input),
    ("CLK",  PortRole::Input),
    ("GATE", PortRole::Input),
    ("Y",    PortRole::Output),
    ("X",    PortRole::Output),
    ("Q",    PortRole::Output),
    ("P",    PortRole::Output),
    ("HI",   PortRole::Output),
    ("LO",   PortRole::Output),
];

pub fn port_role(name: &str) -> Option<PortRole> {
    PORT_TABLE.iter().find(|(known, _)| *known == name).map(|(_, role)| *role)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CellClass {
    Core,
    Tap,
    Fill,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub polarity: Polarity,
    pub width_nm: i64,
    pub length_nm: i64,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub probes: Vec<String>,
    pub functions: Vec<Function>,
    pub storage: Option<Storage>,
    pub class: CellClass,
    pub path: PathBuf,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum StorageKind {
    Ff,
    Latch,
}

// One "* storage:" line: Liberty's ff (next_state, clocked_on) or latch (data_in, enable) group
#[derive(Debug, Clone, PartialEq)]
pub struct Storage {
    pub kind:     StorageKind,
    pub state:    String,
    pub inverted: String,
    pub data:     Expr,
    pub clock:    Expr,
    pub line:     usize,
}

impl StorageKind {
    pub fn liberty(self) -> &'static str {
        match self {
            StorageKind::Ff => "ff",
            StorageKind::Latch => "latch",
        }
    }

    pub fn keys(self) -> [&'static str; 2] {
        match self {
            StorageKind::Ff => ["next_state", "clocked_on"],
            StorageKind::Latch => ["data_in", "enable"],
        }
    }
}

// One "* function: OUTPUT = EXPRESSION" line of the source
#[derive(Debug, Clone, PartialEq)]
pub struct Function {
    pub output: String,
    pub expression: Expr,
    pub line: usize,
}

impl Cell {
    pub fn inner_nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.body] {
                if !self.ports.contains(net) && !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }
}

// ---------------------------------------------------------------------------
// Reading
// ---------------------------------------------------------------------------

pub fn read_cell(path: &Path) -> Result<Cell> {
    let text = crate::error::read_text(path)?;
    parse_cell(path, &text)
}

pub fn parse_cell(path: &Path, text: &str) -> Result<Cell> {
    let lines = logical_lines(text);
    let mut name: Option<String> = None;
    let mut ports: Vec<String> = Vec::new();
    let mut devices: Vec<Device> = Vec::new();
    let mut probes: Vec<String> = Vec::new();
    let mut functions: Vec<Function> = Vec::new();
    let mut storage: Option<Storage> = None;
    let mut class = CellClass::Core;
    let mut ended = false;

    for (line_number, line) in &lines {
        let line_number = *line_number;
        let trimmed = line.trim();
        if trimmed.is_empty() {
            continue;
        }
        if let Some(comment) = trimmed.strip_prefix('*') {
            let comment = comment.trim();
            if let Some(rest) = comment.strip_prefix("probe:") {
                probes.extend(rest.split_whitespace().map(str::to_string));
            } else if let Some(rest) = comment.strip_prefix("function:") {
                let (output, text) = rest
                    .split_once('=')
                    .ok_or_else(|| Error::at(path, line_number, "a function line reads '* function: OUTPUT = EXPRESSION'"))?;
                let expression = function::parse(text.trim()).map_err(|error| Error::at(path, line_number, error))?;
                functions.push(Function { output: output.trim().to_string(), expression, line: line_number });
            } else if let Some(rest) = comment.strip_prefix("storage:") {
                if storage.is_some() {
                    return Err(Error::at(path, line_number, "a second storage line; a cell holds one ff or latch"));
                }
                storage = Some(parse_storage(rest).map_err(|error| Error::at(path, line_number, error))?.at(line_number));
            } else if let Some(rest) = comment.strip_prefix("class:") {
                class = match rest.trim() {
                    "core" => CellClass::Core,
                    "tap" => CellClass::Tap,
                    "fill" => CellClass::Fill,
                    other => return Err(Error::at(path, line_number, format!("unknown cell class '{}'", other))),
                };
            }
            continue;
        }
        if ended {
            return Err(Error::at(path, line_number, "text after .ends"));
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        if keyword == ".subckt" {
            if name.is_some() {
                return Err(Error::at(path, line_number, "a second .subckt; one cell per source"));
            }
            if words.len() < 2 {
                return Err(Error::at(path, line_number, ".subckt without a name"));
            }
            let cell_name = words[1];
            if !cell_name.starts_with(CELL_PREFIX) {
                return Err(Error::at(path, line_number, format!("cell name '{}' lacks the prefix {}", cell_name, CELL_PREFIX)));
            }
            for port in &words[2..] {
                if port.contains('=') {
                    return Err(Error::at(path, line_number, format!("parameters on .subckt are not supported ('{}')", port)));
                }
                if port_role(port).is_none() {
                    let known: Vec<&str> = PORT_TABLE.iter().map(|(known, _)| *known).collect();
                    let hint = if port_role(&port.to_ascii_uppercase()).is_some() { " (names are case-sensitive)" } else { "" };
                    return Err(Error::at(
                        path,
                        line_number,
                        format!("unknown port name '{}'{}; ports are {}", port, hint, known.join(" ")),
                    ));
                }
                if ports.iter().any(|known: &String| known == port) {
                    return Err(Error::at(path, line_number, format!("port '{}' listed twice", port)));
                }
                ports.push(port.to_string());
            }
            name = Some(cell_name.to_string());
        } else if keyword == ".ends" {
            if name.is_none() {
                return Err(Error::at(path, line_number, ".ends before .subckt"));
            }
            ended = true;
        } else if keyword.starts_with('x') || keyword.starts_with('m') {
            if name.is_none() {
                return Err(Error::at(path, line_number, "device outside .subckt"));
            }
            let device = parse_device(path, line_number, &words)?;
            if devices.iter().any(|known: &Device| known.name == device.name) {
                return Err(Error::at(path, line_number, format!("device '{}' defined twice", device.name)));
            }
            devices.push(device);
        } else {
            return Err(Error::at(path, line_number, format!("unknown line '{}'", words[0])));
        }
    }

    let name = name.ok_or_else(|| Error::new(format!("{}: no .subckt found", path.display())))?;
    if !ended {
        return Err(Error::new(format!("{}: .subckt {} has no .ends", path.display(), name)));
    }
    let cell = Cell { name, ports, devices, probes, functions, storage, class, path: path.to_path_buf() };
    check_cell(&cell)?;
    Ok(cell)
}

// "ff IQ IQ_N next_state D clocked_on CLK" or "latch IQ IQ_N data_in D enable GATE"
fn parse_storage(text: &str) -> std::result::Result<Storage, String> {
    const FORM: &str = "a storage line reads '* storage: ff STATE STATE_N next_state EXPRESSION clocked_on EXPRESSION' \
        or '* storage: latch STATE STATE_N data_in EXPRESSION enable EXPRESSION'";
    let words: Vec<&str> = text.split_whitespace().collect();
    let kind = match words.first() {
        Some(&"ff") => StorageKind::Ff,
        Some(&"latch") => StorageKind::Latch,
        _ => return Err(FORM.to_string()),
    };
    let [data_key, clock_key] = kind.keys();
    let (Some(state), Some(inverted)) = (words.get(1), words.get(2)) else { return Err(FORM.to_string()) };
    let at = |key: &str| words.iter().position(|word| *word == key);
    let (Some(data_at), Some(clock_at)) = (at(data_key), at(clock_key)) else { return Err(FORM.to_string()) };
    if data_at != 3 || clock_at <= data_at + 1 || clock_at + 1 >= words.len() {
        return Err(FORM.to_string());
    }
    if state == inverted || [data_key, clock_key].contains(state) || [data_key, clock_key].contains(inverted) {
        return Err(format!("storage names '{}' and '{}' must differ from each other and from the keys", state, inverted));
    }
    let data = function::parse(&words[data_at + 1..clock_at].join(" ")).map_err(|error| error.message)?;
    let clock = function::parse(&words[clock_at + 1..].join(" ")).map_err(|error| error.message)?;
    Ok(Storage { kind, state: state.to_string(), inverted: inverted.to_string(), data, clock, line: 0 })
}

impl Storage {
    fn at(mut self, line: usize) -> Storage {
        self.line = line;
        self
    }

    pub fn names(&self) -> [&str; 2] {
        [&self.state, &self.inverted]
    }
}

// Names that xschem gives unnamed wires (net1, #net2) and Magic gives unlabelled nodes (a#0). A source net
// named so would hide an automatic name from the net-name invariant.
pub fn automatic_name(name: &str) -> Option<&'static str> {
    let lower = name.to_ascii_lowercase();
    let numbered = |rest: &str| !rest.is_empty() && rest.chars().all(|c| c.is_ascii_digit());
    if lower.starts_with('#') || lower.strip_prefix("net").map(numbered) == Some(true) {
        Some("an automatic name of xschem")
    } else if lower.contains('#') {
        Some("an automatic name of Magic")
    } else {
        None
    }
}

// A + line continues the last line that is not a comment, as in ngspice.
pub fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    let mut open: Option<usize> = None;
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim_start();
        if let (Some(rest), Some(last)) = (trimmed.strip_prefix('+'), open) {
            lines[last].1.push(' ');
            lines[last].1.push_str(rest);
            continue;
        }
        if !trimmed.starts_with('*') && !trimmed.is_empty() {
            open = Some(lines.len());
        }
        lines.push((index + 1, raw.to_string()));
    }
    lines
}

fn parse_device(path: &Path, line: usize, words: &[&str]) -> Result<Device> {
    if words.len() < 6 {
        return Err(Error::at(path, line, format!("device '{}' needs four terminals, a model, W and L", words[0])));
    }
    let model = words[5];
    let polarity = match model {
        NFET_MODEL => Polarity::N,
        PFET_MODEL => Polarity::P,
        other => {
            return Err(Error::at(
                path,
                line,
                format!("unknown device model '{}' (expected {} or {})", other, NFET_MODEL, PFET_MODEL),
            ))
        }
    };
    let mut width_nm: Option<i64> = None;
    let mut length_nm: Option<i64> = None;
    let given = parameters(&words[6..]).map_err(|message| Error::at(path, line, format!("device '{}': {}", words[0], message)))?;
    for (key, value) in &given {
        let slot = match key.as_str() {
            "w" => &mut width_nm,
            "l" => &mut length_nm,
            other => return Err(Error::at(path, line, format!("unsupported device parameter '{}'", other))),
        };
        let nanometres = self::length_nm(value).map_err(|message| Error::at(path, line, format!("{} of '{}': {}", key.to_ascii_uppercase(), words[0], message)))?;
        *slot = Some(nanometres);
    }
    let width_nm = width_nm.ok_or_else(|| Error::at(path, line, format!("device '{}' has no W", words[0])))?;
    let length_nm = length_nm.ok_or_else(|| Error::at(path, line, format!("device '{}' has no L", words[0])))?;
    for (label, value) in [("W", width_nm), ("L", length_nm)] {
        if value % GRID_NM != 0 {
            return Err(Error::at(path, line, format!("{} of '{}' is {} nm, off the {} nm grid", label, words[0], value, GRID_NM)));
        }
    }
    if width_nm < polarity.floor_nm() {
        return Err(Error::at(
            path,
            line,
            format!(
                "width under floor: '{}' ({}) has W = {} um, under Yolt's floor of {} um",
                words[0],
                model,
                micrometres(width_nm),
                micrometres(polarity.floor_nm())
            ),
        ));
    }
    if length_nm < LENGTH_FLOOR_NM {
        return Err(Error::at(
            path,
            line,
            format!("length under floor: '{}' has L = {} um, under {} um", words[0], micrometres(length_nm), micrometres(LENGTH_FLOOR_NM)),
        ));
    }
    if length_nm > LENGTH_CEILING_NM {
        return Err(Error::at(
            path,
            line,
            format!("length over ceiling: '{}' has L = {} um, over the {} um that the generator draws", words[0], micrometres(length_nm), micrometres(LENGTH_CEILING_NM)),
        ));
    }
    Ok(Device {
        name: words[0].to_string(),
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        body: words[4].to_string(),
        polarity,
        width_nm,
        length_nm,
        line,
    })
}

// ---------------------------------------------------------------------------
// SPICE values
// ---------------------------------------------------------------------------

// Scale suffixes that ngspice reads after a number, longest first, case-insensitive
const SUFFIXES: &[(&str, f64)] = &[
    ("meg", 1e6),
    ("mil", 25.4e-6),
    ("t",   1e12),
    ("g",   1e9),
    ("k",   1e3),
    ("m",   1e-3),
    ("u",   1e-6),
    ("n",   1e-9),
    ("p",   1e-12),
    ("f",   1e-15),
    ("a",   1e-18),
];

// A number as ngspice reads it: a mantissa, an optional exponent and an optional scale suffix. Other trailing
// letters, which ngspice would drop, are refused.
pub fn spice_number(text: &str) -> std::result::Result<f64, String> {
    let lower = text.trim().to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut end = 0;
    if end < bytes.len() && (bytes[end] == b'+' || bytes[end] == b'-') {
        end += 1;
    }
    let digits_from = end;
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    if end == digits_from {
        return Err(format!("'{}' is not a number", text));
    }
    if end < bytes.len() && bytes[end] == b'e' {
        let mut exponent = end + 1;
        if exponent < bytes.len() && (bytes[exponent] == b'+' || bytes[exponent] == b'-') {
            exponent += 1;
        }
        if exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
            while exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
                exponent += 1;
            }
            end = exponent;
        }
    }
    let mantissa: f64 = lower[..end].parse().map_err(|_| format!("'{}' is not a number", text))?;
    let rest = &lower[end..];
    let scale = if rest.is_empty() {
        1.0
    } else {
        SUFFIXES
            .iter()
            .find(|(suffix, _)| *suffix == rest)
            .map(|(_, scale)| *scale)
            .ok_or_else(|| format!("'{}' has the suffix '{}', which is no scale factor of ngspice", text, &text.trim()[end..]))?
    };
    let value = mantissa * scale;
    if !value.is_finite() {
        return Err(format!("'{}' is not a finite number", text));
    }
    Ok(value)
}

// KEY=VALUE words of a device line, each key in lower case and given once
pub fn parameters<S: AsRef<str>>(words: &[S]) -> std::result::Result<Vec<(String, String)>, String> {
    let mut parameters: Vec<(String, String)> = Vec::new();
    for word in words {
        let word = word.as_ref();
        let (key, value) = word.split_once('=').ok_or_else(|| format!("expected KEY=VALUE, found '{}'", word))?;
        let key = key.to_ascii_lowercase();
        if parameters.iter().any(|(known, _)| *known == key) {
            return Err(format!("{} is given twice", key));
        }
        parameters.push((key, value.to_string()));
    }
    Ok(parameters)
}

// A W or L in nm. The kit's models set `.option scale=1.0u`, so ngspice reads every length in micrometres and a
// scale suffix shrinks it: W=1u is a picometre, not a micrometre.
pub fn length_nm(text: &str) -> std::result::Result<i64, String> {
    let micrometres = spice_number(text)?;
    let nanometres = micrometres * 1000.0;
    let rounded = nanometres.round();
    if nanometres <= 0.0 || rounded < 1.0 || (nanometres - rounded).abs() > 1e-6 {
        return Err(format!(
            "'{}' reads as {} um under the kit's .option scale=1.0u, no whole number of nanometres (lengths are plain micrometres)",
            text,
            short_number(micrometres)
        ));
    }
    Ok(rounded as i64)
}

// Six significant digits in exponent form, trailing zeros dropped
fn short_number(value: f64) -> String {
    let text = format!("{:.5e}", value);
    let (mantissa, exponent) = text.split_once('e').unwrap_or((&text, "0"));
    let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
    format!("{}e{}", mantissa, exponent)
}

// nf and m: a whole number of at least one, written as ngspice reads it (1, 1.0 or 1e0)
pub fn count(text: &str) -> std::result::Result<i64, String> {
    let value = spice_number(text)?;
    if value < 1.0 || value.fract() != 0.0 || value > 1e6 {
        return Err(format!("'{}' is not a whole count of one or more", text));
    }
    Ok(value as i64)
}

pub fn micrometres(nanometres: i64) -> String {
    let text = format!("{:.3}", nanometres as f64 / 1000.0);
    let text = text.trim_end_matches('0');
    text.strip_suffix('.').map(|head| format!("{}.0", head)).unwrap_or_else(|| text.to_string())
}

fn check_cell(cell: &Cell) -> Result<()> {
    let path = &cell.path;
    for supply in ["VPWR", "VGND"] {
        if !cell.ports.iter().any(|port| port == supply) {
            return Err(Error::new(format!("{}: cell {} has no {} port", path.display(), cell.name, supply)));
        }
    }
    for device in &cell.devices {
        let well = match device.polarity {
            Polarity::N => "VNB",
            Polarity::P => "VPB",
        };
        if device.body != well {
            return Err(Error::at(path, device.line, format!("body of '{}' must be {}, found {}", device.name, well, device.body)));
        }
    }
    if cell.class != CellClass::Core && !cell.devices.is_empty() {
        return Err(Error::new(format!("{}: a tap or fill cell holds no devices", path.display())));
    }
    for (index, function) in cell.functions.iter().enumerate() {
        let at = |message: String| Error::at(path, function.line, message);
        if !cell.ports.contains(&function.output) || port_role(&function.output) != Some(PortRole::Output) {
            return Err(at(format!("function of '{}', which is no output port of {}", function.output, cell.name)));
        }
        if cell.functions[..index].iter().any(|earlier| earlier.output == function.output) {
            return Err(at(format!("a second function of {}", function.output)));
        }
        for pin in function.expression.pins() {
            let stored = cell.storage.as_ref().is_some_and(|storage| storage.names().contains(&pin.as_str()));
            if !stored && (!cell.ports.contains(&pin) || port_role(&pin) != Some(PortRole::Input)) {
                return Err(at(format!("function of {} reads '{}', which is no input port of {}", function.output, pin, cell.name)));
            }
        }
    }
    if let Some(storage) = &cell.storage {
        for (key, expression) in storage.kind.keys().iter().zip([&storage.data, &storage.clock]) {
            for pin in expression.pins() {
                if !cell.ports.contains(&pin) || port_role(&pin) != Some(PortRole::Input) {
                    return Err(Error::at(path, storage.line, format!("{} reads '{}', which is no input port of {}", key, pin, cell.name)));
                }
            }
        }
        for name in storage.names() {
            if cell.ports.iter().any(|port| port == name) || cell.inner_nets().iter().any(|net| net == name) {
                return Err(Error::at(path, storage.line, format!("storage name '{}' is also a net of {}", name, cell.name)));
            }
        }
        if !cell.functions.iter().any(|function| function.expression.pins().iter().any(|pin| storage.names().contains(&pin.as_str()))) {
            return Err(Error::at(path, storage.line, format!("no function of {} reads {} or {}", cell.name, storage.state, storage.inverted)));
        }
    }
    let inner = cell.inner_nets();
    for net in &inner {
        if let Some(kind) = automatic_name(net) {
            let device = cell
                .devices
                .iter()
                .find(|device| [&device.drain, &device.gate, &device.source].contains(&net))
                .expect("an inner net belongs to a device");
            return Err(Error::at(
                path,
                device.line,
                format!("inner net '{}' of '{}' looks like {}; name the net after its role", net, device.name, kind),
            ));
        }
    }
    for probe in &cell.probes {
        if !inner.contains(probe) {
            return Err(Error::new(format!("{}: probe '{}' is not an inner net of {}", path.display(), probe, cell.name)));
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(text: &str) -> Result<Cell> {
        parse_cell(Path::new("cells/test.sp"), text)
    }

    const INVERTER: &str = "* probe:\n.subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n\
        XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15\n\
        XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15\n.ends\n";

    const FLOP: &str = "* storage: ff IQ IQ_N next_state D clocked_on CLK\n* function: Q = IQ\n\
        .subckt yolt__tspcff_1 CLK D Q VGND VNB VPB VPWR\n\
        XMP Q D held VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15\n\
        XMC held CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15\n\
        XMN Q D VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15\n.ends\n";

    #[test]
    fn reads_a_storage_line_and_refuses_wrong_ones() {
        let cell = parse(FLOP).unwrap();
        let storage = cell.storage.as_ref().unwrap();
        assert_eq!((storage.kind, storage.state.as_str(), storage.inverted.as_str(), storage.line), (StorageKind::Ff, "IQ", "IQ_N", 1));
        assert_eq!((storage.data.liberty(), storage.clock.liberty()), ("D".to_string(), "CLK".to_string()));
        let latch = parse(&FLOP.replace("ff IQ IQ_N next_state D clocked_on CLK", "latch IQ IQ_N data_in D enable !CLK")).unwrap();
        assert_eq!(latch.storage.unwrap().clock.liberty(), "(!CLK)");
        assert!(parse(INVERTER).unwrap().storage.is_none());

        for (storage, function, expected) in [
            ("ff IQ IQ_N next_state D clocked_on CLK", "Q = IQ_N", ""),
            ("ff IQ IQ_N next_state D clocked_on CLK", "Q = IQB", "no input port"),
            ("ff IQ IQ_N next_state D clocked_on CLK", "Q = D", "no function of yolt__tspcff_1 reads IQ or IQ_N"),
            ("ff IQ IQ_N next_state Q clocked_on CLK", "Q = IQ", "next_state reads 'Q'"),
            ("ff IQ IQ_N next_state D clocked_on VPWR", "Q = IQ", "clocked_on reads 'VPWR'"),
            ("ff held IQ_N next_state D clocked_on CLK", "Q = held", "'held' is also a net"),
            ("ff IQ IQ next_state D clocked_on CLK", "Q = IQ", "must differ"),
            ("ff IQ IQ_N data_in D enable CLK", "Q = IQ", "a storage line reads"),
            ("latch IQ IQ_N next_state D clocked_on CLK", "Q = IQ", "a storage line reads"),
            ("ff IQ IQ_N clocked_on CLK next_state D", "Q = IQ", "a storage line reads"),
            ("ff IQ IQ_N next_state D clocked_on", "Q = IQ", "a storage line reads"),
            ("ff IQ IQ_N next_state (D clocked_on CLK", "Q = IQ", "not closed"),
            ("flop IQ IQ_N next_state D clocked_on CLK", "Q = IQ", "a storage line reads"),
            ("", "Q = IQ", "a storage line reads"),
        ] {
            let text = FLOP.replace("ff IQ IQ_N next_state D clocked_on CLK", storage).replace("Q = IQ\n", &format!("{}\n", function));
            match parse(&text) {
                Ok(_) => assert!(expected.is_empty(), "{} / {} parsed", storage, function),
                Err(error) => {
                    assert!(!expected.is_empty() && error.message.contains(expected), "{} / {}: {}", storage, function, error);
                    assert!(error.message.starts_with("cells/test.sp:1:") || error.message.starts_with("cells/test.sp:2:"), "{}", error);
                }
            }
        }
        let twice = FLOP.replace("* function", "* storage: ff IQ IQ_N next_state D clocked_on CLK\n* function");
        assert!(parse(&twice).unwrap_err().message.contains("a second storage line"));
    }

    #[test]
    fn reads_an_inverter() {
        let cell = parse(INVERTER).unwrap();
        assert_eq!(cell.name, "yolt__inv_1");
        assert_eq!(cell.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(cell.devices[0].width_nm, 1000);
        assert_eq!(cell.devices[1].width_nm, 650);
        assert_eq!(cell.devices[1].polarity, Polarity::N);
    }

    #[test]
    fn reads_functions_and_refuses_wrong_ones() {
        let text = INVERTER.replace("* probe:", "* probe:\n* function: Y = !A");
        let cell = parse(&text).unwrap();
        assert_eq!(cell.functions.len(), 1);
        assert_eq!(cell.functions[0].output, "Y");
        assert_eq!(cell.functions[0].expression.liberty(), "(!A)");
        assert!(parse(INVERTER).unwrap().functions.is_empty());

        for (line, expected) in [
            ("* function: Y = !B", "no input port"),
            ("* function: Y = !VPWR", "no input port"),
            ("* function: A = !A", "no output port"),
            ("* function: X = !A", "no output port"),
            ("* function: Y = !(A", "not closed"),
            ("* function: Y !A", "OUTPUT = EXPRESSION"),
            ("* function: Y = !A\n* function: Y = A", "a second function"),
        ] {
            let error = parse(&INVERTER.replace("* probe:", &format!("* probe:\n{}", line))).unwrap_err();
            assert!(error.message.contains(expected), "{}: {}", line, error);
            assert!(error.message.starts_with("cells/test.sp:2:") || error.message.starts_with("cells/test.sp:3:"), "{}", error);
        }
    }

    #[test]
    fn refuses_nfet_just_under_floor() {
        let text = INVERTER.replace("W=0.65", "W=0.415");
        let error = parse(&text).unwrap_err();
        assert!(error.message.contains("width under floor"), "{}", error);
        assert!(error.message.starts_with("cells/test.sp:4:"), "{}", error);
        let text = INVERTER.replace("W=0.65", "W=0.42");
        assert!(parse(&text).is_ok());
    }

    #[test]
    fn refuses_unknown_model_and_garbled_lines() {
        let text = INVERTER.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet");
        assert!(parse(&text).unwrap_err().message.contains("unknown device model"));
        let text = INVERTER.replace("W=1.0", "W=wide");
        assert!(parse(&text).unwrap_err().message.contains("'wide' is not a number"));
        let text = INVERTER.replace(".ends\n", "");
        assert!(parse(&text).unwrap_err().message.contains("no .ends"));
        assert!(parse("garbage here\n").is_err());
        assert!(parse("").is_err());
    }

    #[test]
    fn refuses_off_grid_and_short_devices() {
        let text = INVERTER.replace("W=0.65", "W=0.652");
        assert!(parse(&text).unwrap_err().message.contains("off the 5 nm grid"));
        let text = INVERTER.replace("W=0.65 L=0.15", "W=0.65 L=0.145");
        assert!(parse(&text).unwrap_err().message.contains("length under floor"));
        let text = INVERTER.replace("W=0.65 L=0.15", "W=0.65 L=1.005");
        assert!(parse(&text).unwrap_err().message.contains("length over ceiling"));
        assert!(parse(&INVERTER.replace("W=0.65 L=0.15", "W=0.65 L=1.0")).is_ok());
    }

    #[test]
    fn refuses_wrong_body() {
        let text = INVERTER.replace("VPWR VPB sky130", "VPWR VGND sky130");
        assert!(parse(&text).unwrap_err().message.contains("body of 'XMP'"));
    }

    #[test]
    fn refuses_a_port_outside_the_table() {
        let text = INVERTER.replace("VPWR Y\n", "VPWR OUT\n").replace("XMP Y", "XMP OUT").replace("XMN Y", "XMN OUT");
        let error = parse(&text).unwrap_err();
        assert!(error.message.starts_with("cells/test.sp:2: unknown port name 'OUT'"), "{}", error);
        let error = parse(&INVERTER.replace(" A VGND", " a VGND").replace(" A VPWR", " a VPWR")).unwrap_err();
        assert!(error.message.contains("case-sensitive"), "{}", error);
    }

    #[test]
    fn roles_from_the_table() {
        assert_eq!(port_role("D"), Some(PortRole::Input));
        assert_eq!(port_role("GATE"), Some(PortRole::Input));
        assert_eq!(port_role("LO"), Some(PortRole::Output));
        assert_eq!(port_role("VPB"), Some(PortRole::Power));
        assert_eq!(port_role("VNB"), Some(PortRole::Ground));
        assert_eq!(port_role("clk"), None);
    }

    #[test]
    fn continuation_skips_comments() {
        let lines = logical_lines("* title\nXM1 Y A VGND VNB\n* note\n+ sky130_fd_pr__nfet_01v8 W=0.42\n");
        assert_eq!(lines.len(), 3);
        assert_eq!(lines[1], (2, "XM1 Y A VGND VNB  sky130_fd_pr__nfet_01v8 W=0.42".to_string()));
        assert_eq!(lines[2].0, 3);

        // a blank line does not end a statement either
        let lines = logical_lines("XM1 Y A VGND VNB\n\n+ sky130_fd_pr__nfet_01v8 W=0.42\n");
        assert_eq!(lines[0], (1, "XM1 Y A VGND VNB  sky130_fd_pr__nfet_01v8 W=0.42".to_string()));
    }

    #[test]
    fn parameters_are_read_once_each() {
        assert_eq!(parameters(&["W=1", "l=0.15"]), Ok(vec![("w".to_string(), "1".to_string()), ("l".to_string(), "0.15".to_string())]));
        assert_eq!(parameters(&["w=1", "W=2"]).unwrap_err(), "w is given twice");
        assert_eq!(parameters(&["W=2", "w=1"]).unwrap_err(), "w is given twice");
        assert_eq!(parameters(&["w=1", "0.15"]).unwrap_err(), "expected KEY=VALUE, found '0.15'");
        assert_eq!(parameters::<&str>(&[]), Ok(Vec::new()));
    }

    #[test]
    fn lengths_in_units() {
        assert_eq!(length_nm("0.42"), Ok(420));
        assert_eq!(length_nm("4.2e-1"), Ok(420));
        assert_eq!(length_nm("0.00042k"), Ok(420));
        assert_eq!(length_nm("1.0"), Ok(1000));
        for wrong in ["1u", "1000n", "1e-6", "420n", "0.42u", "-1", "0", "x", "1.0um", "0.4205"] {
            assert!(length_nm(wrong).is_err(), "{} was read", wrong);
        }
        assert!(length_nm("1u").unwrap_err().contains("scale=1.0u"));
        assert!(length_nm("1.0um").unwrap_err().contains("no scale factor of ngspice"));
        assert_eq!(spice_number("2meg"), Ok(2e6));
        assert_eq!(spice_number("3MEG"), Ok(3e6));
        assert_eq!(spice_number("1m"), Ok(1e-3));
        assert!((spice_number("5f").unwrap() - 5e-15).abs() < 1e-27);
        assert_eq!(spice_number("1.5e3"), Ok(1500.0));
        assert_eq!(count("1"), Ok(1));
        assert_eq!(count("1.0"), Ok(1));
        assert_eq!(count("2"), Ok(2));
        for wrong in ["0", "1.5", "-1", "one", "1x"] {
            assert!(count(wrong).is_err(), "{} was read", wrong);
        }
    }
}
