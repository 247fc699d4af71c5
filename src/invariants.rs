// ---------------------------------------------------------------------------
// invariants.rs: build invariants read from the built views
// ---------------------------------------------------------------------------

use crate::cdl;
use crate::char::library::LIBRARY_NAME;
use crate::char::liberty::Group;
use crate::error::{self, Error, Result};
use crate::netlist::{self, Cell, Polarity};
use crate::tech::Layer;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

// Specification floors under areaid.standardc, below Yolt's own 0.42 um for nfets
pub const SPEC_NFET_FLOOR_NM: i64 = 360;
pub const SPEC_PFET_FLOOR_NM: i64 = 420;

// ---------------------------------------------------------------------------
// Ports of each view
// ---------------------------------------------------------------------------

pub fn schematic_ports(path: &Path, text: &str) -> Result<Vec<String>> {
    let mut ports = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let is_port = ["C {ipin.sym}", "C {opin.sym}", "C {iopin.sym}"].iter().any(|start| line.starts_with(start));
        if !is_port {
            continue;
        }
        let label = line
            .split(|c: char| c == '{' || c == '}' || c.is_whitespace())
            .find_map(|word| word.strip_prefix("lab="))
            .filter(|label| !label.is_empty())
            .ok_or_else(|| Error::at(path, index + 1, "port symbol without a lab= name"))?;
        ports.push(label.to_string());
    }
    if ports.is_empty() {
        return Err(Error::new(format!("{}: no ipin, opin or iopin symbol", path.display())));
    }
    Ok(ports)
}

pub fn subckt_ports(path: &Path, text: &str, cell: &str) -> Result<Vec<String>> {
    for (line, logical) in netlist::logical_lines(text) {
        let words = cdl::split_words(&logical);
        if words.first().map(|word| word.eq_ignore_ascii_case(".subckt")) != Some(true) {
            continue;
        }
        if words.get(1).map(String::as_str) != Some(cell) {
            return Err(Error::at(path, line, format!("subcircuit is not {}", cell)));
        }
        return Ok(words[2..].iter().take_while(|word| !word.contains('=')).cloned().collect());
    }
    Err(Error::new(format!("{}: no .subckt line", path.display())))
}

pub fn lef_ports(path: &Path, text: &str, cell: &str) -> Result<Vec<String>> {
    let mut inside = false;
    let mut ports = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] if *name == cell => inside = true,
            ["END", name] if inside && *name == cell => return Ok(ports),
            ["PIN", name] if inside => ports.push(name.to_string()),
            _ => {}
        }
    }
    Err(Error::new(format!("{}: no complete MACRO {}", path.display(), cell)))
}

pub fn liberty_ports(path: &Path, library: &Group, cell: &str) -> Result<Vec<String>> {
    let found = library.child("cell", cell).ok_or_else(|| Error::new(format!("{}: no cell {}", path.display(), cell)))?;
    Ok(found.groups.iter().filter(|group| group.kind == "pin" || group.kind == "pg_pin").map(|group| group.name().to_string()).collect())
}

fn verilog_tokens(text: &str) -> Vec<(usize, String)> {
    let mut tokens = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let code = line.split("//").next().unwrap_or("");
        let mut word = String::new();
        for c in code.chars().chain([' ']) {
            if c.is_whitespace() || matches!(c, '(' | ')' | ',' | ';') {
                if !word.is_empty() {
                    tokens.push((index + 1, std::mem::take(&mut word)));
                }
                if !c.is_whitespace() {
                    tokens.push((index + 1, c.to_string()));
                }
            } else {
                word.push(c);
            }
        }
    }
    tokens
}

// Header ports, both branches of any `ifdef
pub fn verilog_ports(path: &Path, text: &str, module: &str) -> Result<Vec<String>> {
    let tokens = verilog_tokens(text);
    let start = tokens
        .windows(2)
        .position(|pair| pair[0].1 == "module" && pair[1].1 == module)
        .ok_or_else(|| Error::new(format!("{}: no module {}", path.display(), module)))?;
    let line = tokens[start].0;
    let mut rest = tokens[start + 2..].iter().map(|(_, token)| token.as_str());
    match rest.next() {
        Some("(") => {}
        Some(";") => return Ok(Vec::new()),
        _ => return Err(Error::at(path, line, format!("module {} has no port list", module))),
    }

    let mut ports = Vec::new();
    while let Some(token) = rest.next() {
        match token {
            ")" => return Ok(ports),
            ";" | "module" | "endmodule" => break,
            "," | "`else" | "`endif" => {}
            "`ifdef" | "`ifndef" | "`elsif" => {
                rest.next();
            }
            port => ports.push(port.to_string()),
        }
    }
    Err(Error::at(path, line, format!("the port list of module {} is not closed", module)))
}

// ---------------------------------------------------------------------------
// Pin case
// ---------------------------------------------------------------------------

pub fn pin_case(cell: &Cell, views: &[(String, Vec<String>)]) -> Vec<String> {
    let mut findings = Vec::new();
    for (view, ports) in views {
        for port in ports {
            if cell.ports.contains(port) {
                continue;
            }
            match cell.ports.iter().find(|known| known.eq_ignore_ascii_case(port)) {
                Some(known) => findings.push(format!("{}: port {} is {} in the source", view, port, known)),
                None => findings.push(format!("{}: port {} is not a port of the source", view, port)),
            }
        }
        for known in &cell.ports {
            if !ports.iter().any(|port| port.eq_ignore_ascii_case(known)) {
                findings.push(format!("{}: no port {}", view, known));
            }
        }
    }
    findings
}

// ---------------------------------------------------------------------------
// Netlist elements
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub line: usize,
    pub name: String,
    pub nodes: Vec<String>,
    pub model: Option<String>,
    pub parameters: Vec<(String, String)>,
}

// Elements inside the cell's subcircuit; a line that is not understood is an error.
pub fn elements(path: &Path, text: &str) -> Result<Vec<Element>> {
    let mut found = Vec::new();
    let mut inside = false;
    let mut closed = false;
    for (line, logical) in netlist::logical_lines(text) {
        let words = cdl::split_words(&logical);
        let Some(first) = words.first() else { continue };
        if first.starts_with('*') {
            continue;
        }
        let lower = first.to_ascii_lowercase();
        match lower.as_str() {
            ".subckt" if !inside && !closed => {
                inside = true;
                found.push(Element {
                    line,
                    name: ".subckt".to_string(),
                    nodes: words.iter().skip(2).take_while(|word| !word.contains('=')).cloned().collect(),
                    model: words.get(1).cloned(),
                    parameters: Vec::new(),
                });
                continue;
            }
            ".ends" if inside => {
                inside = false;
                closed = true;
                continue;
            }
            ".end" if !inside => continue,
            _ => {}
        }
        if !inside {
            return Err(Error::at(path, line, format!("'{}' outside the cell's subcircuit", first)));
        }
        let split = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
        let parameters: Vec<(String, String)> = words[split..]
            .iter()
            .map(|word| {
                let (key, value) = word
                    .split_once('=')
                    .ok_or_else(|| Error::at(path, line, format!("'{}' among the parameters of {}", word, first)))?;
                Ok((key.to_ascii_lowercase(), value.to_string()))
            })
            .collect::<Result<_>>()?;
        let (nodes, model) = match lower.chars().next() {
            Some('x') | Some('m') if split >= 3 => (words[1..split - 1].to_vec(), Some(words[split - 1].clone())),
            Some('r') | Some('c') | Some('l') | Some('v') | Some('i') | Some('d') if words.len() >= 4 => {
                (words[1..3].to_vec(), Some(words[3].clone()))
            }
            _ => return Err(Error::at(path, line, format!("cannot read element '{}'", logical.trim()))),
        };
        found.push(Element { line, name: first.clone(), nodes, model, parameters });
    }
    if !closed {
        return Err(Error::new(format!("{}: no complete subcircuit", path.display())));
    }
    Ok(found)
}

// The source net that a node stands for: its own name, or signoff's NET__piece of it.
fn source_net<'a>(names: &'a [String], node: &str, pieces: bool) -> Option<&'a String> {
    names.iter().find(|name| {
        *name == node || (pieces && node.strip_prefix(name.as_str()).map(|rest| rest.starts_with("__")) == Some(true))
    })
}

fn source_names(cell: &Cell) -> Vec<String> {
    let mut names = cell.ports.clone();
    names.extend(cell.inner_nets());
    names
}

// ---------------------------------------------------------------------------
// Automatic net names
// ---------------------------------------------------------------------------

fn automatic_kind(node: &str) -> &'static str {
    let numbered = |rest: &str| !rest.is_empty() && rest.chars().all(|c| c.is_ascii_digit());
    if node.starts_with('#') || node.strip_prefix("net").map(numbered) == Some(true) {
        "an automatic name of xschem"
    } else if node.contains('#') {
        "an automatic name of Magic"
    } else {
        "not a net of the source"
    }
}

// signoff ties floating metal and an untapped substrate to node 0 through these resistors
const SIGNOFF_TIES: [&str; 2] = ["Rfloat", "Rsubstrate"];

pub fn net_names(cell: &Cell, path: &Path, elements: &[Element], pieces: bool) -> (usize, Vec<String>) {
    let names = source_names(cell);
    let mut findings = Vec::new();
    let mut count = 0;
    for element in elements {
        let tie = pieces && SIGNOFF_TIES.iter().any(|prefix| element.name.strip_prefix(prefix).is_some_and(|rest| rest.chars().all(|c| c.is_ascii_digit())));
        for node in &element.nodes {
            count += 1;
            if tie && node == "0" {
                continue;
            }
            if source_net(&names, node, pieces).is_none() {
                findings.push(format!("{}:{}: node {} of {} is {}", path.display(), element.line, node, element.name, automatic_kind(node)));
            }
        }
    }
    (count, findings)
}

// ---------------------------------------------------------------------------
// Devices
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub line: usize,
    pub name: String,
    pub model: String,
    pub terminals: [String; 4],
    pub width_nm: i64,
    pub length_nm: i64,
}

fn parameter<'a>(element: &'a Element, key: &str) -> Option<&'a str> {
    element.parameters.iter().find(|(name, _)| name == key).map(|(_, value)| value.as_str())
}

// Transistors of a netlist, each finger at W / nf.
pub fn transistors(path: &Path, elements: &[Element]) -> Result<Vec<Transistor>> {
    let mut found = Vec::new();
    for element in elements.iter().filter(|element| element.name != ".subckt") {
        let model = element.model.clone().unwrap_or_default();
        let is_mos = model.contains("fet");
        if !is_mos {
            if element.name.to_ascii_lowercase().starts_with('x') {
                return Err(Error::at(path, element.line, format!("unknown device model '{}'", model)));
            }
            continue;
        }
        if element.nodes.len() != 4 {
            return Err(Error::at(path, element.line, format!("{} needs four terminals", element.name)));
        }
        let length = |key: &str| {
            parameter(element, key)
                .and_then(netlist::parse_length)
                .ok_or_else(|| Error::at(path, element.line, format!("{} has no readable {}", element.name, key)))
        };
        let width = length("w")?;
        let fingers = match parameter(element, "nf") {
            None => 1,
            Some(text) => text
                .parse::<i64>()
                .ok()
                .filter(|count| *count >= 1 && width % count == 0)
                .ok_or_else(|| Error::at(path, element.line, format!("{} has nf={}, which does not divide W", element.name, text)))?,
        };
        let nodes = &element.nodes;
        found.push(Transistor {
            line: element.line,
            name: element.name.clone(),
            model,
            terminals: [nodes[0].clone(), nodes[1].clone(), nodes[2].clone(), nodes[3].clone()],
            width_nm: width / fingers,
            length_nm: length("l")?,
        });
    }
    Ok(found)
}

// ---------------------------------------------------------------------------
// Folding keeps W
// ---------------------------------------------------------------------------

type DeviceKey = (String, String, String, String, String, i64);

fn device_key(model: &str, drain: &str, gate: &str, source: &str, body: &str, length_nm: i64) -> DeviceKey {
    let (low, high) = if drain <= source { (drain, source) } else { (source, drain) };
    (model.to_string(), gate.to_string(), low.to_string(), high.to_string(), body.to_string(), length_nm)
}

fn describe(key: &DeviceKey) -> String {
    format!("{} with gate {} between {} and {}, body {}, L {} nm", key.0, key.1, key.2, key.3, key.4, key.5)
}

// Extracted fingers summed per group of source devices with the same terminals, in database units (nm).
pub fn fold_widths(cell: &Cell, path: &Path, extracted: &[Transistor]) -> (usize, Vec<String>) {
    let names = source_names(cell);
    let mut findings = Vec::new();
    let mut wanted: BTreeMap<DeviceKey, (i64, Vec<String>)> = BTreeMap::new();
    for device in &cell.devices {
        let model = match device.polarity {
            Polarity::N => netlist::NFET_MODEL,
            Polarity::P => netlist::PFET_MODEL,
        };
        let key = device_key(model, &device.drain, &device.gate, &device.source, &device.body, device.length_nm);
        let entry = wanted.entry(key).or_default();
        entry.0 += device.width_nm;
        entry.1.push(device.name.clone());
    }
    let mut drawn: BTreeMap<DeviceKey, i64> = BTreeMap::new();
    for finger in extracted {
        let mut nets = Vec::new();
        for node in &finger.terminals {
            match source_net(&names, node, true) {
                Some(net) => nets.push(net.clone()),
                None => findings.push(format!("{}:{}: {} terminal {} is not a net of the source", path.display(), finger.line, finger.name, node)),
            }
        }
        if nets.len() == 4 {
            let key = device_key(&finger.model, &nets[0], &nets[1], &nets[2], &nets[3], finger.length_nm);
            *drawn.entry(key).or_default() += finger.width_nm;
        }
    }
    for (key, (width, devices)) in &wanted {
        let found = drawn.get(key).copied().unwrap_or(0);
        if found != *width {
            findings.push(format!(
                "{}: {} ({}) has W {} nm in the source and {} nm in the layout",
                path.display(),
                devices.join(", "),
                describe(key),
                width,
                found
            ));
        }
    }
    for (key, width) in &drawn {
        if !wanted.contains_key(key) {
            findings.push(format!("{}: {} nm of {} has no source device", path.display(), width, describe(key)));
        }
    }
    (wanted.len(), findings)
}

// ---------------------------------------------------------------------------
// Width floors
// ---------------------------------------------------------------------------

pub fn width_floors(path: &Path, devices: &[Transistor]) -> Vec<String> {
    let mut findings = Vec::new();
    for device in devices {
        let model = device.model.rsplit("__").next().unwrap_or(&device.model);
        let floor = if model.contains("nfet") {
            SPEC_NFET_FLOOR_NM
        } else if model.contains("pfet") {
            SPEC_PFET_FLOOR_NM
        } else {
            findings.push(format!("{}:{}: {} has model {}, neither nfet nor pfet", path.display(), device.line, device.name, device.model));
            continue;
        };
        if device.width_nm < floor {
            findings.push(format!(
                "{}:{}: {} ({}) is {} nm wide, under the {} nm floor",
                path.display(),
                device.line,
                device.name,
                model,
                device.width_nm,
                floor
            ));
        }
    }
    findings
}

// ---------------------------------------------------------------------------
// GDS labels and marker
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Default)]
pub struct GdsFacts {
    pub li1_texts: Vec<String>,
    pub pins: Vec<String>,
    pub boundary: Option<(i32, i32, i32, i32)>,
    pub standardc: Vec<(i32, i32, i32, i32)>,
}

pub fn gds_facts(path: &Path, bytes: &[u8], cell: &str) -> Result<GdsFacts> {
    let library = gds21::GdsLibrary::from_bytes(bytes).map_err(|error| Error::new(format!("{}: cannot read GDS ({:?})", path.display(), error)))?;
    let structure = library
        .structs
        .iter()
        .find(|structure| structure.name == cell)
        .ok_or_else(|| Error::new(format!("{}: no cell {}", path.display(), cell)))?;
    let (li1_pin, li1_label) = Layer::Li1.gds_pin().expect("li1 carries labels");
    let standardc = Layer::Standardc.gds().expect("areaid.standardc is drawn");
    let boundary = Layer::Boundary.gds().expect("the boundary is drawn");
    let pin_layers: Vec<((i16, i16), (i16, i16))> = crate::tech::LAYERS.iter().filter_map(|layer| layer.gds_pin()).collect();
    let mut facts = GdsFacts::default();
    let mut pin_boxes: Vec<((i16, i16), (i32, i32, i32, i32))> = Vec::new();
    let mut texts: Vec<((i16, i16), String, (i32, i32))> = Vec::new();
    for element in &structure.elems {
        match element {
            gds21::GdsElement::GdsTextElem(text) => {
                let pair = (text.layer, text.texttype);
                if [li1_pin, li1_label].contains(&pair) {
                    facts.li1_texts.push(text.string.clone());
                }
                texts.push((pair, text.string.clone(), (text.xy.x, text.xy.y)));
            }
            gds21::GdsElement::GdsBoundary(shape) => {
                let xs = shape.xy.iter().map(|point| point.x);
                let ys = shape.xy.iter().map(|point| point.y);
                let extent = (xs.clone().min().unwrap_or(0), ys.clone().min().unwrap_or(0), xs.max().unwrap_or(0), ys.max().unwrap_or(0));
                let pair = (shape.layer, shape.datatype);
                if pair == standardc {
                    facts.standardc.push(extent);
                } else if pair == boundary {
                    facts.boundary = Some(extent);
                } else if pin_layers.iter().any(|(pin, _)| *pin == pair) {
                    pin_boxes.push((pair, extent));
                }
            }
            _ => {}
        }
    }

    // a pin is a label text that stands on a pin shape of its own layer
    for (pair, string, (x, y)) in texts {
        let Some((pin, _)) = pin_layers.iter().find(|(_, label)| *label == pair) else { continue };
        let on_pin = pin_boxes.iter().any(|(layer, (x0, y0, x1, y1))| layer == pin && *x0 <= x && x <= *x1 && *y0 <= y && y <= *y1);
        if on_pin && !facts.pins.contains(&string) {
            facts.pins.push(string);
        }
    }
    Ok(facts)
}

pub fn standardc_covers(path: &Path, facts: &GdsFacts) -> Vec<String> {
    let Some((x0, y0, x1, y1)) = facts.boundary else {
        return vec![format!("{}: no cell boundary", path.display())];
    };
    let covered = facts.standardc.iter().any(|&(a0, b0, a1, b1)| a0 <= x0 && b0 <= y0 && a1 >= x1 && b1 >= y1);
    if covered {
        Vec::new()
    } else {
        vec![format!("{}: areaid.standardc does not cover the cell", path.display())]
    }
}

// ---------------------------------------------------------------------------
// Probe labels
// ---------------------------------------------------------------------------

pub struct Probed {
    pub cell: String,
    pub ports: Vec<String>,
    pub li1_texts: Vec<String>,
    pub gds: PathBuf,
}

// Every inner net of a Yolt instance that the deck names as INSTANCE.NET must be labelled on li1.
pub fn probe_labels(path: &Path, text: &str, library: &[Probed]) -> (usize, Vec<String>) {
    let mut findings = Vec::new();
    let mut instances: BTreeMap<String, &Probed> = BTreeMap::new();
    let mut depth = 0;
    for (line, logical) in netlist::logical_lines(text) {
        let words = cdl::split_words(&logical);
        let Some(first) = words.first().map(|word| word.to_ascii_lowercase()) else { continue };
        match first.as_str() {
            ".subckt" => depth += 1,
            ".ends" => depth -= 1,
            _ => {}
        }
        if depth != 0 || !first.starts_with('x') {
            continue;
        }
        let Some(model) = words.iter().rev().find(|word| !word.contains('=')) else { continue };
        if !model.starts_with(netlist::CELL_PREFIX) {
            continue;
        }
        match library.iter().find(|probed| &probed.cell == model) {
            Some(probed) => {
                instances.insert(first.clone(), probed);
            }
            None => findings.push(format!("{}:{}: {} is not a cell of this build", path.display(), line, model)),
        }
    }

    let mut count = 0;
    for (line, logical) in netlist::logical_lines(text) {
        if logical.trim_start().starts_with('*') {
            continue;
        }
        let tokens = logical.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '#'));
        for token in tokens {
            let Some((instance, net)) = token.split_once('.') else { continue };
            let Some(probed) = instances.get(&instance.to_ascii_lowercase()) else { continue };
            if net.is_empty() || probed.ports.iter().any(|port| port.eq_ignore_ascii_case(net)) {
                continue;
            }
            count += 1;
            if !probed.li1_texts.iter().any(|label| label.eq_ignore_ascii_case(net)) {
                findings.push(format!(
                    "{}:{}: probes net {} of {} ({}), which has no li1 label in {}; name it on the source's probe line",
                    path.display(),
                    line,
                    net,
                    probed.cell,
                    instance,
                    probed.gds.display()
                ));
            }
        }
    }
    (count, findings)
}

// ---------------------------------------------------------------------------
// Byte-identical builds
// ---------------------------------------------------------------------------

fn files_under(root: &Path, folder: &Path, found: &mut Vec<PathBuf>) -> Result<()> {
    let mut entries: Vec<PathBuf> = std::fs::read_dir(folder)
        .map_err(|error| Error::io(folder, error))?
        .map(|entry| entry.map(|entry| entry.path()).map_err(|error| Error::io(folder, error)))
        .collect::<Result<_>>()?;
    entries.sort();
    for path in entries {
        if path.is_dir() {
            files_under(root, &path, found)?;
        } else {
            found.push(path.strip_prefix(root).unwrap().to_path_buf());
        }
    }
    Ok(())
}

pub fn same_files(first: &Path, second: &Path) -> Result<usize> {
    let mut lists = [Vec::new(), Vec::new()];
    for (folder, list) in [first, second].into_iter().zip(lists.iter_mut()) {
        files_under(folder, folder, list)?;
        if list.is_empty() {
            return Err(Error::new(format!("{}: no files", folder.display())));
        }
    }
    let mut findings = Vec::new();
    for (ours, theirs, folder) in [(&lists[0], &lists[1], second), (&lists[1], &lists[0], first)] {
        for file in ours.iter().filter(|file| !theirs.contains(file)) {
            findings.push(format!("{} is missing from {}", file.display(), folder.display()));
        }
    }
    for file in lists[0].iter().filter(|file| lists[1].contains(file)) {
        let bytes = |folder: &Path| std::fs::read(folder.join(file)).map_err(|error| Error::io(&folder.join(file), error));
        let (a, b) = (bytes(first)?, bytes(second)?);
        if a != b {
            let offset = a.iter().zip(&b).position(|(x, y)| x != y).unwrap_or(a.len().min(b.len()));
            findings.push(format!("{} differs from byte {}", file.display(), offset));
        }
    }
    if !findings.is_empty() {
        return Err(Error::new(format!("two builds differ:\n  {}", findings.join("\n  "))));
    }
    Ok(lists[0].len())
}

// ---------------------------------------------------------------------------
// Views of a cell
// ---------------------------------------------------------------------------

struct CellViews {
    schematic: PathBuf,
    xschem:    PathBuf,
    cdl:       PathBuf,
    lef:       PathBuf,
    verilog:   PathBuf,
    gds:       PathBuf,
    extracted: PathBuf,
}

impl CellViews {
    fn under(build: &Path, name: &str) -> CellViews {
        CellViews {
            schematic: build.join(format!("views/sch/{}.sch", name)),
            xschem:    build.join(format!("xschem/{}.spice", name)),
            cdl:       build.join(format!("views/cdl/{}.cdl", name)),
            lef:       build.join(format!("views/lef/{}.lef", name)),
            verilog:   build.join(format!("views/verilog/{}.v", name)),
            gds:       build.join(format!("gds/{}.gds", name)),
            extracted: build.join(format!("extracted/{}.spice", name)),
        }
    }
}

// Every corner's library under build/views/lib, in path order
pub fn liberty_files(build: &Path) -> Result<Vec<PathBuf>> {
    let folder = build.join("views/lib");
    let file = format!("{}.lib", LIBRARY_NAME);
    let mut found = Vec::new();
    if let Ok(entries) = std::fs::read_dir(&folder) {
        for entry in entries {
            let path = entry.map_err(|error| Error::io(&folder, error))?.path().join(&file);
            if path.is_file() {
                found.push(path);
            }
        }
    }
    if found.is_empty() {
        return Err(Error::new(format!("{}: no Liberty file CORNER/{} to check the pins against", folder.display(), file)));
    }
    found.sort();
    Ok(found)
}

#[derive(Default)]
struct Tally {
    views:      usize,
    corners:    usize,
    nodes:      usize,
    groups:     usize,
    devices:    usize,
    probes:     usize,
    findings:   Vec<(String, String)>,
}

impl Tally {
    fn add(&mut self, check: &str, cell: &str, findings: Vec<String>) {
        for text in findings {
            self.findings.push((format!("brief:invariants:{}:{}", check, cell), text));
        }
    }
}

fn check_cell(cell: &Cell, views: &CellViews, libraries: &Result<Vec<(PathBuf, Group)>>, tally: &mut Tally) -> Result<Probed> {
    let read = |path: &Path| error::read_text(path);
    let name = &cell.name;

    let schematic = read(&views.schematic)?;
    let xschem = read(&views.xschem)?;
    let cdl_text = read(&views.cdl)?;
    let lef = read(&views.lef)?;
    let verilog = read(&views.verilog)?;
    let extracted = read(&views.extracted)?;
    let gds = std::fs::read(&views.gds).map_err(|error| Error::io(&views.gds, error))?;
    let libraries = libraries.as_ref().map_err(Clone::clone)?;

    let facts = gds_facts(&views.gds, &gds, name)?;
    let mut port_views = vec![
        (views.schematic.display().to_string(), schematic_ports(&views.schematic, &schematic)?),
        (views.xschem.display().to_string(), subckt_ports(&views.xschem, &xschem, name)?),
        (views.cdl.display().to_string(), subckt_ports(&views.cdl, &cdl_text, name)?),
        (views.lef.display().to_string(), lef_ports(&views.lef, &lef, name)?),
        (views.gds.display().to_string(), facts.pins.clone()),
        (views.verilog.display().to_string(), verilog_ports(&views.verilog, &verilog, name)?),
    ];
    for (path, library) in libraries {
        port_views.push((path.display().to_string(), liberty_ports(path, library, name)?));
    }
    tally.views += port_views.len();
    tally.corners = libraries.len();
    tally.add("pins", name, pin_case(cell, &port_views));

    let reference = elements(&views.xschem, &xschem)?;
    let layout = elements(&views.extracted, &extracted)?;
    for (path, list, pieces) in [(&views.xschem, &reference, false), (&views.extracted, &layout, true)] {
        let (count, findings) = net_names(cell, path, list, pieces);
        tally.nodes += count;
        tally.add("names", name, findings);
    }

    let reference_devices = transistors(&views.xschem, &reference)?;
    let layout_devices = transistors(&views.extracted, &layout)?;
    let (groups, findings) = fold_widths(cell, &views.extracted, &layout_devices);
    tally.groups += groups;
    tally.add("folding", name, findings);

    tally.devices += reference_devices.len() + layout_devices.len();
    tally.add("floors", name, width_floors(&views.xschem, &reference_devices));
    tally.add("floors", name, width_floors(&views.extracted, &layout_devices));
    tally.add("floors", name, standardc_covers(&views.gds, &facts));

    Ok(Probed { cell: name.clone(), ports: cell.ports.clone(), li1_texts: facts.li1_texts, gds: views.gds.clone() })
}

// ---------------------------------------------------------------------------
// Open items
// ---------------------------------------------------------------------------

const OPEN_PREFIX: &str = "brief:invariants:";

// Rows brief:invariants:CHECK:CELL of the pending list; a trailing * matches any rest.
pub fn open_rows(path: &Path, text: &str) -> Result<Vec<(String, String)>> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        if !key.starts_with(OPEN_PREFIX) {
            continue;
        }
        let reason = reason.trim();
        if reason.is_empty() {
            return Err(Error::at(path, index + 1, format!("pending row {} has no reason", key)));
        }
        rows.push((key.to_string(), reason.to_string()));
    }
    Ok(rows)
}

fn row_matches(row: &str, key: &str) -> bool {
    match row.strip_suffix('*') {
        Some(prefix) => key.starts_with(prefix),
        None => row == key,
    }
}

// Findings under a row are printed as open; a row under which nothing fails is itself a failure.
pub fn judge(findings: &[(String, String)], rows: &[(String, String)]) -> (Vec<String>, Vec<String>) {
    let mut open = Vec::new();
    let mut failed = Vec::new();
    for (key, text) in findings {
        match rows.iter().find(|(row, _)| row_matches(row, key)) {
            Some((row, _)) => open.push(format!("{} (open under {})", text, row)),
            None => failed.push(format!("{} [{}]", text, key)),
        }
    }
    for (row, _) in rows {
        if !findings.iter().any(|(key, _)| row_matches(row, key)) {
            failed.push(format!("pending row {}: nothing fails under it, so it must be removed", row));
        }
    }
    (open, failed)
}

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------

pub fn command_invariants(words: &[String]) -> Result<()> {
    let usage = "usage: yolt invariants CELL.sp ... [--build DIR] [--bench DECK ...] [--pending FILE]";
    let mut cells = Vec::new();
    let mut benches = Vec::new();
    let mut build = PathBuf::from("build");
    let mut pending: Option<PathBuf> = None;
    let mut index = 0;
    while index < words.len() {
        let word = &words[index];
        match word.as_str() {
            "--build" | "--bench" | "--pending" => {
                let value = words.get(index + 1).ok_or_else(|| Error::new(format!("{} needs a value\n{}", word, usage)))?;
                match word.as_str() {
                    "--build" => build = PathBuf::from(value),
                    "--bench" => benches.push(PathBuf::from(value)),
                    _ => pending = Some(PathBuf::from(value)),
                }
                index += 1;
            }
            other if other.starts_with("--") => return Err(Error::new(format!("unknown option {}\n{}", other, usage))),
            other => cells.push(netlist::read_cell(Path::new(other))?),
        }
        index += 1;
    }
    if cells.is_empty() {
        return Err(Error::new(format!("no cell source given\n{}", usage)));
    }

    // An unreadable Liberty is raised after the cell's own views, so that an empty build names its schematic first.
    let libraries: Result<Vec<(PathBuf, Group)>> = liberty_files(&build)
        .and_then(|paths| paths.into_iter().map(|path| crate::char::liberty::read(&path).map(|library| (path, library))).collect());
    let mut tally = Tally::default();
    let mut library = Vec::new();
    for cell in &cells {
        library.push(check_cell(cell, &CellViews::under(&build, &cell.name), &libraries, &mut tally)?);
    }
    for bench in &benches {
        let text = error::read_text(bench)?;
        let (count, findings) = probe_labels(bench, &text, &library);
        tally.probes += count;
        tally.add("probes", &error::file_name(bench), findings);
    }

    println!("invariants: pin case      {} views of {} cells against their sources, Liberty at {} corners", tally.views, cells.len(), tally.corners);
    println!("invariants: net names     {} nodes of the reference and extracted netlists", tally.nodes);
    println!("invariants: folding       {} source device groups against the extracted fingers, in nm", tally.groups);
    println!("invariants: width floors  {} reference and extracted devices, areaid.standardc over {} cells", tally.devices, cells.len());
    if benches.is_empty() {
        println!("invariants: probe labels  no bench deck given, nothing probed");
    } else {
        println!("invariants: probe labels  {} inner-net probes in {} decks", tally.probes, benches.len());
    }
    let rows = match &pending {
        Some(path) => open_rows(path, &error::read_text(path)?)?,
        None => Vec::new(),
    };
    let (open, failed) = judge(&tally.findings, &rows);
    for text in &open {
        println!("invariants: open          {}", text);
    }
    if !failed.is_empty() {
        return Err(Error::new(format!("{} invariant failures:\n  {}", failed.len(), failed.join("\n  "))));
    }
    Ok(())
}

pub fn command_same_files(words: &[String]) -> Result<()> {
    if words.len() != 2 || words.iter().any(|word| word.starts_with("--")) {
        return Err(Error::new("usage: yolt same-files DIR DIR"));
    }
    let count = same_files(Path::new(&words[0]), Path::new(&words[1]))?;
    println!("invariants: same build    {} files byte-identical in {} and {}", count, words[0], words[1]);
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{gds, layout, template};

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn inverter() -> Cell {
        netlist::read_cell(&root().join("cells/inv_1.sp")).unwrap()
    }

    fn buffer(probe_line: bool) -> Cell {
        let path = root().join("tests/cases/sch/test_buf.sp");
        let text = error::read_text(&path).unwrap();
        let text = if probe_line { text } else { text.replace("* probe: mid\n", "") };
        netlist::parse_cell(&path, &text).unwrap()
    }

    fn path() -> &'static Path {
        Path::new("t.spice")
    }

    const EXTRACTED: &str = "* yolt__inv_1, extracted by Magic\n\
        .subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n\
        X0 Y__label1xt1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 w=1 l=0.15\n\
        X1 Y A__label0xt0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
        Rw0 Y Y__label1xt1 436.2\n\
        Cw0 A VGND 1.2e-17\n\
        .ends yolt__inv_1\n";

    fn extracted(text: &str) -> Vec<Transistor> {
        transistors(path(), &elements(path(), text).unwrap()).unwrap()
    }

    // ---------------------------------------------------------------------
    // Ports and pin case
    // ---------------------------------------------------------------------

    #[test]
    fn reads_ports_of_each_view() {
        let schematic = "v {xschem}\nC {ipin.sym} 0 0 0 0 {name=p1 lab=A}\nC {iopin.sym} 0 0 0 0 {name=p2 lab=VGND}\n\
            C {lab_pin.sym} 0 0 0 0 {name=l1 lab=mid}\n";
        assert_eq!(schematic_ports(path(), schematic).unwrap(), ["A", "VGND"]);
        assert!(schematic_ports(path(), "C {opin.sym} 0 0 0 0 {name=p1}\n").unwrap_err().message.contains("without a lab="));
        assert!(schematic_ports(path(), "v {xschem}\n").is_err());

        assert_eq!(subckt_ports(path(), EXTRACTED, "yolt__inv_1").unwrap(), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert!(subckt_ports(path(), EXTRACTED, "yolt__buf_2").unwrap_err().message.contains("subcircuit is not yolt__buf_2"));
        assert!(subckt_ports(path(), "* nothing\n", "yolt__inv_1").is_err());

        let lef = "MACRO yolt__inv_1\n  PIN A\n  END A\n  PIN Y\n  END Y\nEND yolt__inv_1\n";
        assert_eq!(lef_ports(path(), lef, "yolt__inv_1").unwrap(), ["A", "Y"]);
        assert!(lef_ports(path(), "MACRO yolt__inv_1\n  PIN A\n", "yolt__inv_1").is_err());
    }

    #[test]
    fn pin_case_names_each_difference() {
        let cell = inverter();
        let ports = |list: &[&str]| list.iter().map(|port| port.to_string()).collect::<Vec<_>>();
        let exact = ports(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert!(pin_case(&cell, &[("lef".into(), exact.clone())]).is_empty());

        let lowered = ports(&["A", "VGND", "VNB", "VPB", "VPWR", "y"]);
        assert_eq!(pin_case(&cell, &[("lef".into(), lowered)]), ["lef: port y is Y in the source"]);

        let missing = ports(&["A", "VGND", "VNB", "VPB", "VPWR"]);
        assert_eq!(pin_case(&cell, &[("cdl".into(), missing)]), ["cdl: no port Y"]);

        let extra = ports(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(pin_case(&cell, &[("sch".into(), extra)]), ["sch: port B is not a port of the source"]);
    }

    // ---------------------------------------------------------------------
    // Liberty and Verilog ports
    // ---------------------------------------------------------------------

    const LIBERTY: &str = "library (\"yolt12t_tt_027C_1v80\") {\n\
        cell (\"yolt__inv_1\") {\n\
        area : 5.630400;\n\
        pg_pin (\"VGND\") { pg_type : primary_ground; }\n\
        pg_pin (\"VNB\") { pg_type : pwell; }\n\
        pg_pin (\"VPB\") { pg_type : nwell; }\n\
        pg_pin (\"VPWR\") { pg_type : primary_power; }\n\
        pin (\"A\") { direction : input; }\n\
        pin (\"Y\") { direction : output; function : \"(!A)\"; timing () { related_pin : \"A\"; } }\n\
        }\n\
        }\n";

    const VERILOG: &str = "// Generated by yolt char\n\
        `celldefine\n\
        module yolt__inv_1 (\n\
        A, // B is not a port\n\
        Y\n\
        `ifdef USE_POWER_PINS\n\
        ,\n\
        VGND,\n\
        VNB,\n\
        VPB,\n\
        VPWR\n\
        `endif\n\
        );\n\
        input  A;\n\
        output Y;\n\
        endmodule\n\
        `endcelldefine\n";

    fn liberty(text: &str) -> Group {
        crate::char::liberty::parse(path(), text).unwrap()
    }

    #[test]
    fn reads_liberty_and_verilog_ports() {
        let all = ["VGND", "VNB", "VPB", "VPWR", "A", "Y"];
        assert_eq!(liberty_ports(path(), &liberty(LIBERTY), "yolt__inv_1").unwrap(), all);

        assert_eq!(verilog_ports(path(), VERILOG, "yolt__inv_1").unwrap(), ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]);
        let plain = "module yolt__inv_1(A, Y);\ninput A;\noutput Y;\nendmodule\n";
        assert_eq!(verilog_ports(path(), plain, "yolt__inv_1").unwrap(), ["A", "Y"]);
        let supplies_only = "module yolt__tap_1 (\n`ifdef USE_POWER_PINS\nVGND,\nVPWR\n`else\n`endif\n);\nendmodule\n";
        assert_eq!(verilog_ports(path(), supplies_only, "yolt__tap_1").unwrap(), ["VGND", "VPWR"]);
        assert!(verilog_ports(path(), "module yolt__inv_1;\nendmodule\n", "yolt__inv_1").unwrap().is_empty());
    }

    #[test]
    fn liberty_and_verilog_case_is_found() {
        let cell = inverter();
        let verilog = verilog_ports(path(), &VERILOG.replace("\nY\n", "\ny\n"), "yolt__inv_1").unwrap();
        assert_eq!(pin_case(&cell, &[("verilog".into(), verilog)]), ["verilog: port y is Y in the source"]);

        let library = liberty(&LIBERTY.replace("pin (\"Y\")", "pin (\"y\")"));
        let pins = liberty_ports(path(), &library, "yolt__inv_1").unwrap();
        assert_eq!(pin_case(&cell, &[("lib".into(), pins)]), ["lib: port y is Y in the source"]);

        let library = liberty(&LIBERTY.replace("pg_pin (\"VNB\") { pg_type : pwell; }\n", ""));
        let pins = liberty_ports(path(), &library, "yolt__inv_1").unwrap();
        assert_eq!(pin_case(&cell, &[("lib".into(), pins)]), ["lib: no port VNB"]);
    }

    #[test]
    fn unreadable_liberty_and_verilog_fail() {
        let error = verilog_ports(path(), VERILOG, "yolt__buf_2").unwrap_err();
        assert!(error.message.contains("no module yolt__buf_2"), "{}", error);
        let error = verilog_ports(path(), &VERILOG.replace(");\n", "\n"), "yolt__inv_1").unwrap_err();
        assert!(error.message.contains("t.spice:3: the port list of module yolt__inv_1 is not closed"), "{}", error);
        assert!(verilog_ports(path(), "module yolt__inv_1 (A, Y\n", "yolt__inv_1").is_err());

        let error = liberty_ports(path(), &liberty(LIBERTY), "yolt__buf_2").unwrap_err();
        assert!(error.message.contains("no cell yolt__buf_2"), "{}", error);
    }

    #[test]
    fn every_corner_library_is_found() {
        let text = LIBERTY.as_bytes();
        let build = folder("corners", &[("views/lib/tt_027C_1v80/yolt12t.lib", text), ("views/lib/ss_125C_1v80/yolt12t.lib", text), ("views/lib/notes.txt", b"")]);
        let found = liberty_files(&build).unwrap();
        assert_eq!(found, [build.join("views/lib/ss_125C_1v80/yolt12t.lib"), build.join("views/lib/tt_027C_1v80/yolt12t.lib")]);

        for (name, files) in [("nolib", &[("views/verilog/yolt__inv_1.v", VERILOG.as_bytes())][..]), ("otherlib", &[("views/lib/tt_027C_1v80/other.lib", text)][..])] {
            let error = liberty_files(&folder(name, files)).unwrap_err();
            assert!(error.message.contains("no Liberty file CORNER/yolt12t.lib"), "{}", error);
        }
    }

    // ---------------------------------------------------------------------
    // Net names
    // ---------------------------------------------------------------------

    #[test]
    fn unreadable_netlists_fail() {
        let body = |line: &str| format!(".subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n{}\n.ends\n", line);
        assert!(elements(path(), &body("Q1 Y A VGND npn")).unwrap_err().message.contains("cannot read element"));
        assert!(elements(path(), &body("X1 Y")).is_err());
        assert!(elements(path(), &body("X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 stray l=0.15")).unwrap_err().message.contains("'stray' among"));
        assert!(elements(path(), ".subckt yolt__inv_1 A Y\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n").is_err());
        assert!(elements(path(), "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n").unwrap_err().message.contains("outside"));
        let list = elements(path(), &body("X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=2")).unwrap();
        assert_eq!(transistors(path(), &list).unwrap()[0].width_nm, 325);
        for line in [
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=3",
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15",
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15",
            "X1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
            "X1 Y A VGND VNB nokit_cell",
        ] {
            let list = elements(path(), &body(line)).unwrap();
            assert!(transistors(path(), &list).is_err(), "{}", line);
        }
    }

    #[test]
    fn automatic_names_fail_by_kind() {
        let cell = inverter();
        let text = ".subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n\
            XMP net1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15\n\
            XMN #net2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15\n\
            Cw0 a_12_34# VGND 1e-17\n\
            Cw1 Yout VGND 1e-17\n.ends\n";
        let (count, findings) = net_names(&cell, path(), &elements(path(), text).unwrap(), false);
        assert_eq!(count, 6 + 4 + 4 + 2 + 2);
        assert_eq!(findings.len(), 4, "{:?}", findings);
        assert!(findings[0].ends_with("node net1 of XMP is an automatic name of xschem"), "{}", findings[0]);
        assert!(findings[1].ends_with("node #net2 of XMN is an automatic name of xschem"), "{}", findings[1]);
        assert!(findings[2].ends_with("node a_12_34# of Cw0 is an automatic name of Magic"), "{}", findings[2]);
        assert!(findings[3].ends_with("node Yout of Cw1 is not a net of the source"), "{}", findings[3]);
    }

    #[test]
    fn pieces_only_in_extracted_netlists() {
        let cell = inverter();
        let list = elements(path(), EXTRACTED).unwrap();
        assert!(net_names(&cell, path(), &list, true).1.is_empty());
        let findings = net_names(&cell, path(), &list, false).1;
        assert_eq!(findings.len(), 3, "{:?}", findings);

        // a name that only starts like a net, and node 0 off signoff's floating ties
        let text = ".subckt yolt__inv_1 A VGND VNB VPB VPWR Y\nCw0 Yb VGND 1e-17\nCw1 A 0 1e-17\nRfloat0 A__1 0 1e15\nRfloatA A 0 1e15\n.ends\n";
        let findings = net_names(&cell, path(), &elements(path(), text).unwrap(), true).1;
        assert_eq!(findings.len(), 3, "{:?}", findings);
        assert!(findings[0].contains("node Yb of Cw0"));
        assert!(findings[1].contains("node 0 of Cw1"));
        assert!(findings[2].contains("node 0 of RfloatA"));
    }

    // ---------------------------------------------------------------------
    // Folding and floors
    // ---------------------------------------------------------------------

    #[test]
    fn fingers_add_up_to_w() {
        let cell = inverter();
        assert_eq!(fold_widths(&cell, path(), &extracted(EXTRACTED)), (2, Vec::new()));

        // two fingers of the nfet, one grid step short and one long
        for (first, second, found) in [("0.325", "0.32", 645), ("0.32", "0.335", 655), ("0.33", "0.32", 650)] {
            let text = EXTRACTED.replace(
                "X1 Y A__label0xt0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n",
                &format!(
                    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={} l=0.15\nX2 VGND A Y__label1xt0 VNB sky130_fd_pr__nfet_01v8 w={} l=0.15\n",
                    first, second
                ),
            );
            let (_, findings) = fold_widths(&cell, path(), &extracted(&text));
            if found == 650 {
                assert!(findings.is_empty(), "{:?}", findings);
            } else {
                assert_eq!(findings.len(), 1, "{:?}", findings);
                assert!(findings[0].contains(&format!("XMN (sky130_fd_pr__nfet_01v8 with gate A between VGND and Y, body VNB, L 150 nm) has W 650 nm in the source and {} nm in the layout", found)), "{}", findings[0]);
            }
        }

        // a finger on the wrong gate leaves one group short and adds another
        let text = EXTRACTED.replace("X1 Y A__label0xt0 VGND", "X1 Y Y VGND");
        let (_, findings) = fold_widths(&cell, path(), &extracted(&text));
        assert_eq!(findings.len(), 2, "{:?}", findings);
        assert!(findings[0].contains("in the source and 0 nm in the layout"));
        assert!(findings[1].contains("650 nm of sky130_fd_pr__nfet_01v8 with gate Y"));
    }

    #[test]
    fn floors_of_the_specification() {
        let line = |model: &str, width: &str| format!(".subckt yolt__inv_1 A VGND VNB VPB VPWR Y\nX1 Y A VGND VNB {} w={} l=0.15\n.ends\n", model, width);
        for (model, floor) in [("sky130_fd_pr__nfet_01v8", "0.36"), ("sky130_fd_pr__pfet_01v8_hvt", "0.42"), ("sky130_fd_pr__special_nfet_01v8", "0.36")] {
            assert!(width_floors(path(), &extracted(&line(model, floor))).is_empty(), "{}", model);
            let under = format!("{:.3}", floor.parse::<f64>().unwrap() - 0.005);
            let findings = width_floors(path(), &extracted(&line(model, &under)));
            assert_eq!(findings.len(), 1, "{} {}", model, under);
            assert!(findings[0].contains("under the"), "{}", findings[0]);
        }
        let findings = width_floors(path(), &extracted(&line("sky130_fd_pr__cap_mosfet", "1.0")));
        assert!(findings[0].contains("neither nfet nor pfet"), "{:?}", findings);
    }

    // ---------------------------------------------------------------------
    // GDS facts and probe labels
    // ---------------------------------------------------------------------

    fn built(cell: &Cell) -> GdsFacts {
        let template = template::load(&root().join("template/yolt12t.toml")).unwrap();
        let drawn = layout::build(cell, &template).unwrap();
        gds_facts(path(), &gds::write(&drawn).unwrap(), &cell.name).unwrap()
    }

    #[test]
    fn gds_pins_are_labels_on_pin_shapes() {
        let template = template::load(&root().join("template/yolt12t.toml")).unwrap();
        for source in ["cells/inv_1.sp", "cells/tap_1.sp", "cells/fill_1.sp"] {
            let cell = netlist::read_cell(&root().join(source)).unwrap();
            let mut pins = built(&cell).pins;
            pins.sort();
            assert_eq!(pins, cell.ports, "{}", source);
        }

        // A's pin square dropped, its text kept
        let cell = inverter();
        let mut drawn = layout::build(&cell, &template).unwrap();
        for label in drawn.labels.iter_mut().filter(|label| label.text == "A") {
            label.pin = false;
        }
        let pins = gds_facts(path(), &gds::write(&drawn).unwrap(), &cell.name).unwrap().pins;
        assert!(!pins.contains(&"A".to_string()), "{:?}", pins);
        assert_eq!(pin_case(&cell, &[("gds".into(), pins)]), ["gds: no port A"]);

        // a text on the edge of its pin square, and one nanometre past it
        for (x, is_pin) in [(100, true), (101, false)] {
            let square = gds21::GdsBoundary {
                layer: 67,
                datatype: 16,
                xy: gds21::GdsPoint::vec(&[(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)]),
                ..Default::default()
            };
            let text = gds21::GdsTextElem { string: "Y".into(), layer: 67, texttype: 5, xy: gds21::GdsPoint::new(x, 50), ..Default::default() };
            let mut structure = gds21::GdsStruct::new("yolt__inv_1");
            structure.elems = vec![gds21::GdsElement::GdsBoundary(square), gds21::GdsElement::GdsTextElem(text)];
            let mut library = gds21::GdsLibrary::new("yolt");
            library.structs.push(structure);
            let mut bytes = Vec::new();
            library.write(&mut bytes).unwrap();
            let facts = gds_facts(path(), &bytes, "yolt__inv_1").unwrap();
            assert_eq!(facts.pins.contains(&"Y".to_string()), is_pin, "text at x = {}", x);
            assert_eq!(facts.li1_texts, ["Y"]);
        }
    }

    #[test]
    fn standardc_covers_the_cell() {
        let mut facts = built(&inverter());
        assert!(standardc_covers(path(), &facts).is_empty());
        let (x0, y0, x1, y1) = facts.boundary.unwrap();
        facts.standardc = vec![(x0, y0, x1 - 1, y1)];
        assert_eq!(standardc_covers(path(), &facts).len(), 1);
        facts.standardc = vec![(x0 + 1, y0, x1, y1)];
        assert_eq!(standardc_covers(path(), &facts).len(), 1);
        facts.boundary = None;
        assert!(standardc_covers(path(), &facts)[0].contains("no cell boundary"));
        assert!(gds_facts(path(), b"garbled", "yolt__inv_1").is_err());
    }

    fn probed(cell: &Cell) -> Probed {
        Probed { cell: cell.name.clone(), ports: cell.ports.clone(), li1_texts: built(cell).li1_texts, gds: PathBuf::from("test.gds") }
    }

    fn bench(name: &str) -> (PathBuf, String) {
        let path = root().join("tests/cases/benches").join(name);
        let text = error::read_text(&path).unwrap();
        (path, text)
    }

    #[test]
    fn probed_inner_net_needs_its_label() {
        let (path, text) = bench("probe_mid.sp");
        let (count, findings) = probe_labels(&path, &text, &[probed(&buffer(true))]);
        assert_eq!(count, 1);
        assert!(findings.is_empty(), "{:?}", findings);

        // the same buffer without its probe line has no label on mid
        let (count, findings) = probe_labels(&path, &text, &[probed(&buffer(false))]);
        assert_eq!(count, 1);
        assert_eq!(findings.len(), 1);
        assert!(findings[0].contains(":11: probes net mid of yolt__test_buf (Xdut), which has no li1 label"), "{}", findings[0]);

        let (path, text) = bench("probe_missing.sp");
        let (_, findings) = probe_labels(&path, &text, &[probed(&buffer(true))]);
        assert_eq!(findings.len(), 1);
        assert!(findings[0].contains("probes net stored of yolt__test_buf"), "{}", findings[0]);

        let (path, text) = bench("probe_other_cell.sp");
        let (_, findings) = probe_labels(&path, &text, &[probed(&buffer(true))]);
        assert_eq!(findings.len(), 1);
        assert!(findings[0].contains("yolt__nokit_buf is not a cell of this build"), "{}", findings[0]);
    }

    // ---------------------------------------------------------------------
    // Byte-identical builds and open rows
    // ---------------------------------------------------------------------

    fn folder(name: &str, files: &[(&str, &[u8])]) -> PathBuf {
        let folder = root().join("target/test-invariants").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        for (file, bytes) in files {
            let path = folder.join(file);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, bytes).unwrap();
        }
        folder
    }

    #[test]
    fn builds_compare_byte_for_byte() {
        let same = [("gds/a.gds", b"ab".as_slice()), ("views/mag/a.mag", b"magic".as_slice())];
        assert_eq!(same_files(&folder("same1", &same), &folder("same2", &same)).unwrap(), 2);

        let changed = [("gds/a.gds", b"ax".as_slice()), ("views/mag/a.mag", b"magic".as_slice())];
        let error = same_files(&folder("byte1", &same), &folder("byte2", &changed)).unwrap_err();
        assert!(error.message.contains("gds/a.gds differs from byte 1"), "{}", error);

        let fewer = [("gds/a.gds", b"ab".as_slice())];
        for (first, second, missing) in [(&same[..], &fewer[..], "fewer2"), (&fewer[..], &same[..], "fewer1")] {
            let (a, b) = (folder("fewer1", first), folder("fewer2", second));
            let error = same_files(&a, &b).unwrap_err();
            assert!(error.message.contains(&format!("views/mag/a.mag is missing from {}", root().join("target/test-invariants").join(missing).display())), "{}", error);
        }

        assert!(same_files(&folder("empty1", &[]), &folder("empty2", &[])).unwrap_err().message.contains("no files"));
        assert!(same_files(&root().join("target/test-invariants/none"), &folder("same1", &same)).is_err());
    }

    #[test]
    fn open_rows_cover_only_their_findings() {
        let findings = vec![
            ("brief:invariants:names:yolt__fill_1".to_string(), "node vnb_".to_string()),
            ("brief:invariants:pins:yolt__inv_1".to_string(), "port y".to_string()),
        ];
        let rows = open_rows(path(), "# list\nbrief:invariants   the Euler check\nbrief:invariants:names:yolt__fill_1  tool: seen\n").unwrap();
        assert_eq!(rows.len(), 1);
        let (open, failed) = judge(&findings, &rows);
        assert_eq!(open.len(), 1);
        assert_eq!(failed, ["port y [brief:invariants:pins:yolt__inv_1]"]);

        let rows = vec![("brief:invariants:*".to_string(), "tool: seen".to_string())];
        assert_eq!(judge(&findings, &rows).0.len(), 2);

        let rows = vec![("brief:invariants:floors:yolt__inv_1".to_string(), "tool: seen".to_string())];
        let (_, failed) = judge(&[], &rows);
        assert!(failed[0].contains("nothing fails under it"), "{:?}", failed);

        assert!(open_rows(path(), "brief:invariants:names:yolt__fill_1\n").unwrap_err().message.contains("has no reason"));
    }
}
