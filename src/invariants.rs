// ---------------------------------------------------------------------------
// invariants.rs: build invariants read from the built views
// ---------------------------------------------------------------------------

use crate::cdl;
use crate::char::library::LIBRARY_NAME;
use crate::char::liberty::Group;
use crate::error::{self, Error, Result};
use crate::netlist::{self, Cell, Polarity};
use crate::tech::Layer;
use crate::template::Template;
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
    netlist::automatic_name(node).unwrap_or("not a net of the source")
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
    pub fingers: i64,
    pub length_nm: i64,
}

impl Transistor {
    // The kit's models read w as the total over all nf fingers.
    pub fn total_width_nm(&self) -> i64 {
        self.width_nm * self.fingers
    }
}

fn parameter<'a>(element: &'a Element, key: &str) -> Option<&'a str> {
    element.parameters.iter().find(|(name, _)| name == key).map(|(_, value)| value.as_str())
}

// Transistors of a netlist, each at its width per finger, W / nf.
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
        let refuse = |message: String| Error::at(path, element.line, message);
        for (index, (key, _)) in element.parameters.iter().enumerate() {
            if element.parameters[..index].iter().any(|(earlier, _)| earlier == key) {
                return Err(refuse(format!("{} gives {} twice", element.name, key)));
            }
        }

        // lengths in um under the kit's scale, counts as whole numbers
        let length = |key: &str| {
            let text = parameter(element, key).ok_or_else(|| refuse(format!("{} has no readable {}", element.name, key)))?;
            netlist::length_nm(text).map_err(|reason| refuse(format!("{} has no readable {} ({})", element.name, key, reason)))
        };
        let count = |key: &str| match parameter(element, key) {
            None => Ok(1),
            Some(text) => netlist::count(text).map_err(|reason| refuse(format!("{} has {}={} ({})", element.name, key, text, reason))),
        };
        let width = length("w")?;
        let fingers = count("nf")?;
        if width % fingers != 0 {
            return Err(refuse(format!("{} has nf={}, which does not divide W {} nm", element.name, fingers, width)));
        }

        // A multiplier would hide devices that the layout does not draw.
        for key in ["m", "mult"] {
            if count(key)? != 1 {
                let text = parameter(element, key).unwrap_or("");
                return Err(refuse(format!("{} has {}={}; only {}=1 is read, one device per element", element.name, key, text, key)));
            }
        }

        let nodes = &element.nodes;
        found.push(Transistor {
            line: element.line,
            name: element.name.clone(),
            model,
            terminals: [nodes[0].clone(), nodes[1].clone(), nodes[2].clone(), nodes[3].clone()],
            width_nm: width / fingers,
            fingers,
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

// Extracted devices at their total W, summed per group of source devices with the same terminals, in nm.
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
    for device in extracted {
        let mut nets = Vec::new();
        for node in &device.terminals {
            match source_net(&names, node, true) {
                Some(net) => nets.push(net.clone()),
                None => findings.push(format!("{}:{}: {} terminal {} is not a net of the source", path.display(), device.line, device.name, node)),
            }
        }
        if nets.len() == 4 {
            let key = device_key(&device.model, &nets[0], &nets[1], &nets[2], &nets[3], device.length_nm);
            *drawn.entry(key).or_default() += device.total_width_nm();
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

type Extent = (i32, i32, i32, i32);

#[derive(Debug, Clone, Default)]
pub struct GdsFacts {
    pub li1_texts:  Vec<String>,
    pub pins:       Vec<String>,
    pub boundary:   Option<Extent>,
    pub boundaries: Vec<Extent>,
    pub standardc:  Vec<Extent>,
    pub shapes:     Vec<((i16, i16), Extent)>,
    pub texts:      Vec<((i16, i16), String, (i32, i32))>,
    pub unplaced:   Vec<String>,
    pub units:      (f64, f64),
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
    let mut facts = GdsFacts { units: (library.units.0, library.units.1), ..Default::default() };
    let mut pin_boxes: Vec<((i16, i16), Extent)> = Vec::new();
    for element in &structure.elems {
        match element {
            gds21::GdsElement::GdsTextElem(text) => {
                let pair = (text.layer, text.texttype);
                if [li1_pin, li1_label].contains(&pair) {
                    facts.li1_texts.push(text.string.clone());
                }
                facts.texts.push((pair, text.string.clone(), (text.xy.x, text.xy.y)));
            }
            gds21::GdsElement::GdsBoundary(shape) => {
                let pair = (shape.layer, shape.datatype);
                let xs = shape.xy.iter().map(|point| point.x);
                let ys = shape.xy.iter().map(|point| point.y);
                let (Some(x0), Some(y0), Some(x1), Some(y1)) = (xs.clone().min(), ys.clone().min(), xs.max(), ys.max()) else {
                    facts.unplaced.push(format!("a boundary on {}/{} with no points", pair.0, pair.1));
                    continue;
                };
                let extent = (x0, y0, x1, y1);
                if pair == standardc {
                    facts.standardc.push(extent);
                } else if pair == boundary {
                    let corner = |point: &gds21::GdsPoint| (point.x == x0 || point.x == x1) && (point.y == y0 || point.y == y1);
                    if !shape.xy.iter().all(corner) {
                        facts.unplaced.push(format!("a cell boundary on {}/{} that is not a rectangle", pair.0, pair.1));
                        continue;
                    }
                    facts.boundary = Some(extent);
                    facts.boundaries.push(extent);
                    continue;
                } else if pin_layers.iter().any(|(pin, _)| *pin == pair) {
                    pin_boxes.push((pair, extent));
                }
                facts.shapes.push((pair, extent));
            }
            gds21::GdsElement::GdsPath(line) => facts.unplaced.push(format!("a path on {}/{}", line.layer, line.datatype)),
            gds21::GdsElement::GdsBox(shape) => facts.unplaced.push(format!("a box on {}/{}", shape.layer, shape.boxtype)),
            gds21::GdsElement::GdsNode(node) => facts.unplaced.push(format!("a node on {}/{}", node.layer, node.nodetype)),
            gds21::GdsElement::GdsStructRef(reference) => facts.unplaced.push(format!("a reference to {}", reference.name)),
            gds21::GdsElement::GdsArrayRef(array) => facts.unplaced.push(format!("an array of {}", array.name)),
        }
    }

    // a pin is a label text that stands on a pin shape of its own layer
    for (pair, string, (x, y)) in &facts.texts {
        let Some((pin, _)) = pin_layers.iter().find(|(_, label)| label == pair) else { continue };
        let on_pin = pin_boxes.iter().any(|(layer, (x0, y0, x1, y1))| layer == pin && x0 <= x && x <= x1 && y0 <= y && y <= y1);
        if on_pin && !facts.pins.contains(string) {
            facts.pins.push(string.clone());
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
// Cell edges and units
// ---------------------------------------------------------------------------

const SIDES: [&str; 4] = ["left", "right", "bottom", "top"];

struct Overhang {
    layer: (i16, i16),
    sides: [bool; 4],
    key:   &'static str,
    half:  bool,
}

// What the row template lets cross the cell boundary: the rails and their pins, their mcons, the n-well and the
// implant bands that abutting cells share.
fn overhangs() -> Vec<Overhang> {
    let drawing = |layer: Layer| layer.gds().expect("drawn layer");
    let pin = |layer: Layer| layer.gds_pin().expect("pin layer").0;
    let (well, ends) = ([true, true, false, true], [false, false, true, true]);
    vec![
        Overhang { layer: drawing(Layer::Nwell), sides: well,                        key: "nwell_overhang",   half: false },
        Overhang { layer: drawing(Layer::Met1),  sides: ends,                        key: "rail_width",       half: true  },
        Overhang { layer: pin(Layer::Met1),      sides: ends,                        key: "rail_width",       half: true  },
        Overhang { layer: drawing(Layer::Li1),   sides: ends,                        key: "li_width",         half: true  },
        Overhang { layer: pin(Layer::Li1),       sides: ends,                        key: "li_width",         half: true  },
        Overhang { layer: drawing(Layer::Mcon),  sides: ends,                        key: "mcon_width",       half: true  },
        Overhang { layer: drawing(Layer::Nsdm),  sides: [false, false, true, false], key: "implant_overhang", half: false },
        Overhang { layer: drawing(Layer::Psdm),  sides: [false, false, false, true], key: "implant_overhang", half: false },
        Overhang { layer: pin(Layer::Nwell),     sides: ends,                        key: "li_width",         half: true  },
        Overhang { layer: pin(Layer::Pwell),     sides: ends,                        key: "li_width",         half: true  },
    ]
}

fn layer_name(pair: (i16, i16)) -> String {
    for layer in crate::tech::LAYERS {
        let name = format!("{:?}", layer).to_ascii_lowercase();
        if layer.gds() == Some(pair) {
            return format!("{} {}/{}", name, pair.0, pair.1);
        }
        match layer.gds_pin() {
            Some((pin, _)) if pin == pair => return format!("{} pin {}/{}", name, pair.0, pair.1),
            Some((_, label)) if label == pair => return format!("{} label {}/{}", name, pair.0, pair.1),
            _ => {}
        }
    }
    format!("layer {}/{}", pair.0, pair.1)
}

// Every shape and text inside the prBoundary, but for the overhang that the row template allows.
pub fn cell_edges(path: &Path, facts: &GdsFacts, template: &Template) -> (usize, Vec<String>) {
    let at = |message: String| format!("{}: {}", path.display(), message);
    let mut findings: Vec<String> = facts.unplaced.iter().map(|element| at(format!("{}, which the edge check cannot place", element))).collect();
    let (bx0, by0, bx1, by1) = match facts.boundaries.as_slice() {
        [one] => *one,
        [] => {
            findings.push(at("no cell boundary (prBoundary 235/4)".to_string()));
            return (0, findings);
        }
        many => {
            findings.push(at(format!("{} cell boundaries on 235/4, one expected", many.len())));
            return (0, findings);
        }
    };
    if bx0 >= bx1 || by0 >= by1 {
        findings.push(at(format!("cell boundary from ({}, {}) to ({}, {}) is empty", bx0, by0, bx1, by1)));
        return (0, findings);
    }

    let mut allowed: Vec<((i16, i16), [i64; 4], String)> = Vec::new();
    for overhang in overhangs() {
        let Some(value) = template.value(overhang.key) else {
            findings.push(at(format!("the template has no {}", overhang.key)));
            return (0, findings);
        };
        let (reach, named) = match overhang.half {
            true => (value / 2, format!("half of {}", overhang.key)),
            false => (value, overhang.key.to_string()),
        };
        let sides = overhang.sides.map(|open| if open { reach } else { 0 });
        allowed.push((overhang.layer, sides, named));
    }

    for (pair, (x0, y0, x1, y1)) in &facts.shapes {
        let past = [bx0 - x0, x1 - bx1, by0 - y0, y1 - by1].map(i64::from);
        let allowance = allowed.iter().find(|(layer, _, _)| layer == pair);
        for (side, reach) in past.iter().enumerate() {
            let limit = allowance.map_or(0, |(_, sides, _)| sides[side]);
            if *reach <= limit {
                continue;
            }
            let allows = match allowance {
                Some((_, _, named)) if limit > 0 => format!("{} nm ({})", limit, named),
                _ => "none".to_string(),
            };
            findings.push(at(format!(
                "{} from ({}, {}) to ({}, {}) reaches {} nm past the {} edge; the template allows {}",
                layer_name(*pair),
                x0,
                y0,
                x1,
                y1,
                reach,
                SIDES[side],
                allows
            )));
        }
    }
    for (pair, string, (x, y)) in &facts.texts {
        if *x < bx0 || *x > bx1 || *y < by0 || *y > by1 {
            findings.push(at(format!("text {} on {} at ({}, {}) lies outside the cell boundary", string, layer_name(*pair), x, y)));
        }
    }
    (facts.shapes.len() + facts.texts.len(), findings)
}

// 1 nm database units under 1 um user units
const USER_UNITS_PER_DATABASE_UNIT: f64 = 1e-3;
const METRES_PER_DATABASE_UNIT:     f64 = 1e-9;
const UNITS_TOLERANCE:              f64 = 1e-9;

fn plain_number(value: f64) -> String {
    if (1e-4..1e4).contains(&value.abs()) {
        format!("{}", value)
    } else {
        format!("{:e}", value)
    }
}

pub fn gds_units(path: &Path, facts: &GdsFacts) -> Vec<String> {
    let near = |found: f64, wanted: f64| ((found - wanted) / wanted).abs() <= UNITS_TOLERANCE;
    let (user, metres) = facts.units;
    let mut findings = Vec::new();
    if !near(user, USER_UNITS_PER_DATABASE_UNIT) {
        findings.push(format!(
            "{}: the UNITS record gives {} user units per database unit, not {}",
            path.display(),
            plain_number(user),
            plain_number(USER_UNITS_PER_DATABASE_UNIT)
        ));
    }
    if !near(metres, METRES_PER_DATABASE_UNIT) {
        findings.push(format!("{}: the UNITS record gives {:e} m per database unit, not {:e}", path.display(), metres, METRES_PER_DATABASE_UNIT));
    }
    findings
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

struct Instance {
    name: String,
    model: String,
}

struct DeckInstances {
    top: Vec<Instance>,
    subcircuits: BTreeMap<String, Vec<Instance>>,
}

// Model of an X line: the last word before any parameter, past an ngspice params: keyword.
fn instance_model(words: &[String]) -> Option<&String> {
    let mut heads: Vec<&String> = words[1..].iter().take_while(|word| !word.contains('=')).collect();
    if heads.last().is_some_and(|word| word.eq_ignore_ascii_case("params:")) {
        heads.pop();
    }
    heads.last().copied()
}

fn is_yolt(model: &str) -> bool {
    model.to_ascii_lowercase().starts_with(netlist::CELL_PREFIX)
}

// X instances of the deck, at the top level and in each subcircuit that the deck defines
fn deck_instances(path: &Path, text: &str, library: &[Probed], findings: &mut Vec<String>) -> DeckInstances {
    let mut deck = DeckInstances { top: Vec::new(), subcircuits: BTreeMap::new() };
    let mut open: Vec<(usize, Option<String>)> = Vec::new();
    let mut control = false;
    for (line, logical) in netlist::logical_lines(text) {
        let words = cdl::split_words(&logical);
        let Some(first) = words.first().map(|word| word.to_ascii_lowercase()) else { continue };
        let at = |message: String| format!("{}:{}: {}", path.display(), line, message);
        match first.as_str() {
            ".control" => control = true,
            ".endc" => control = false,
            _ if control || first.starts_with('*') => {}
            ".subckt" => {
                let name = words.get(1).map(|name| name.to_ascii_lowercase());
                match &name {
                    None => findings.push(at(".subckt without a name".to_string())),
                    Some(name) if deck.subcircuits.contains_key(name) => findings.push(at(format!("subcircuit {} is defined twice", words[1]))),
                    Some(name) => {
                        deck.subcircuits.insert(name.clone(), Vec::new());
                    }
                }
                open.push((line, name));
            }
            ".ends" => {
                if open.pop().is_none() {
                    findings.push(at(".ends without .subckt".to_string()));
                }
            }
            _ if first.starts_with('x') => {
                let Some(model) = instance_model(&words) else {
                    findings.push(at(format!("instance {} names no subcircuit", words[0])));
                    continue;
                };
                if is_yolt(model) && !library.iter().any(|probed| probed.cell.eq_ignore_ascii_case(model)) {
                    findings.push(at(format!("{} is not a cell of this build", model)));
                }
                let instance = Instance { name: words[0].clone(), model: model.clone() };
                match open.last() {
                    None => deck.top.push(instance),
                    Some((_, Some(name))) => deck.subcircuits.get_mut(name).expect("open subcircuits are defined").push(instance),
                    Some((_, None)) => {}
                }
            }
            _ => {}
        }
    }
    for (line, name) in open {
        let subcircuit = name.map_or(".subckt without a name".to_string(), |name| format!("subcircuit {}", name));
        findings.push(format!("{}:{}: {} has no .ends", path.display(), line, subcircuit));
    }
    deck
}

enum Probe<'a> {
    Cell { model: &'a str, instance: String, net: &'a str },
    Wrapper,
    Broken(String),
}

// A path X1.X2...NET followed down the deck's own subcircuits to a Yolt cell.
fn resolve<'a>(token: &str, segments: &[&'a str], deck: &'a DeckInstances) -> Probe<'a> {
    let mut scope = (&deck.top, "the top level".to_string());
    let last = segments.len() - 1;
    for (index, segment) in segments[..last].iter().enumerate() {
        let Some(instance) = scope.0.iter().find(|instance| instance.name.eq_ignore_ascii_case(segment)) else {
            return Probe::Broken(format!("{} goes through {}, which is not an instance of {}", token, segment, scope.1));
        };
        if is_yolt(&instance.model) {
            let instance_path = segments[..=index].join(".");
            if index + 1 != last {
                return Probe::Broken(format!("{} goes on below {} ({}), where the extracted netlist has no such names", token, instance.model, instance_path));
            }
            return Probe::Cell { model: &instance.model, instance: instance_path, net: segments[last] };
        }
        match deck.subcircuits.get(&instance.model.to_ascii_lowercase()) {
            Some(instances) => scope = (instances, format!("subcircuit {}", instance.model)),
            None => return Probe::Broken(format!("{} goes through {}, whose subcircuit {} the deck does not define", token, segment, instance.model)),
        }
    }
    Probe::Wrapper
}

// Lines of free text, and commands whose first argument is a file name, which may hold a dot after an x
const TEXT_COMMANDS: [&str; 6] = [".include", ".inc", ".lib", "echo", "shell", "cd"];
const FILE_COMMANDS: [&str; 6] = ["write", "wrdata", "wrs2p", "hardcopy", "gnuplot", "load"];

// Every inner net of a Yolt instance that the deck names, as INSTANCE.NET or through the deck's own
// subcircuits as X1.X2.INSTANCE.NET, must be labelled on li1.
pub fn probe_labels(path: &Path, text: &str, library: &[Probed]) -> (usize, Vec<String>) {
    let mut findings = Vec::new();
    let deck = deck_instances(path, text, library, &mut findings);

    let mut count = 0;
    for (line, logical) in netlist::logical_lines(text) {
        let mut words = logical.split_whitespace();
        let first = words.next().unwrap_or("").to_ascii_lowercase();
        if first.starts_with('*') || TEXT_COMMANDS.contains(&first.as_str()) {
            continue;
        }
        let scanned = match FILE_COMMANDS.contains(&first.as_str()) {
            true => words.skip(1).collect::<Vec<_>>().join(" "),
            false => logical.clone(),
        };
        let tokens = scanned.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '#'));
        for token in tokens {
            let segments: Vec<&str> = token.split('.').collect();
            if segments.len() < 2 || segments.iter().any(|segment| segment.is_empty()) || !segments[0].to_ascii_lowercase().starts_with('x') {
                continue;
            }
            let (model, instance, net) = match resolve(token, &segments, &deck) {
                Probe::Cell { model, instance, net } => (model, instance, net),
                Probe::Wrapper => continue,
                Probe::Broken(message) => {
                    findings.push(format!("{}:{}: {}", path.display(), line, message));
                    continue;
                }
            };
            let Some(probed) = library.iter().find(|probed| probed.cell.eq_ignore_ascii_case(model)) else { continue };
            if probed.ports.iter().any(|port| port.eq_ignore_ascii_case(net)) {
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
    shapes:     usize,
    units:      usize,
    findings:   Vec<(String, String)>,
}

impl Tally {
    fn add(&mut self, check: &str, cell: &str, findings: Vec<String>) {
        for text in findings {
            self.findings.push((format!("brief:invariants:{}:{}", check, cell), text));
        }
    }
}

fn check_cell(cell: &Cell, views: &CellViews, libraries: &Result<Vec<(PathBuf, Group)>>, template: &Result<Template>, tally: &mut Tally) -> Result<Probed> {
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
    let template = template.as_ref().map_err(Clone::clone)?;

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

    let (shapes, findings) = cell_edges(&views.gds, &facts, template);
    tally.shapes += shapes;
    tally.add("edges", name, findings);
    tally.units += 1;
    tally.add("units", name, gds_units(&views.gds, &facts));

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
    let usage = "usage: yolt invariants CELL.sp ... [--build DIR] [--bench DECK ...] [--pending FILE] [--template FILE]";
    let mut cells = Vec::new();
    let mut benches = Vec::new();
    let mut build = PathBuf::from("build");
    let mut pending: Option<PathBuf> = None;
    let mut template_path = PathBuf::from(crate::DEFAULT_TEMPLATE);
    let mut index = 0;
    while index < words.len() {
        let word = &words[index];
        match word.as_str() {
            "--build" | "--bench" | "--pending" | "--template" => {
                let value = words.get(index + 1).ok_or_else(|| Error::new(format!("{} needs a value\n{}", word, usage)))?;
                match word.as_str() {
                    "--build" => build = PathBuf::from(value),
                    "--bench" => benches.push(PathBuf::from(value)),
                    "--template" => template_path = PathBuf::from(value),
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

    // An unreadable Liberty or template is raised after the cell's own views, so that an empty build names its schematic first.
    let libraries: Result<Vec<(PathBuf, Group)>> = liberty_files(&build)
        .and_then(|paths| paths.into_iter().map(|path| crate::char::liberty::read(&path).map(|library| (path, library))).collect());
    let template = crate::template::load(&template_path);
    let mut tally = Tally::default();
    let mut library = Vec::new();
    for cell in &cells {
        library.push(check_cell(cell, &CellViews::under(&build, &cell.name), &libraries, &template, &mut tally)?);
    }
    let mut breaks = Vec::new();
    for cell in cells.iter().filter(|cell| cell.class == netlist::CellClass::Core) {
        let template = template.as_ref().map_err(Clone::clone)?;
        let clock = std::time::Instant::now();
        match crate::layout::build(cell, template) {
            Ok(drawn) => breaks.push(format!(
                "{} {} of at most {} (largest stage {} columns, {} orders tried, {:.1} ms to build)",
                cell.name,
                drawn.breaks,
                drawn.minimum_breaks,
                drawn.largest_stage,
                drawn.orders_tried,
                clock.elapsed().as_secs_f64() * 1e3
            )),
            Err(error) => tally.add("breaks", &cell.name, vec![error.message]),
        }
    }
    for bench in &benches {
        let text = error::read_text(bench)?;
        let (count, findings) = probe_labels(bench, &text, &library);
        tally.probes += count;
        tally.add("probes", &error::file_name(bench), findings);
    }

    println!("invariants: pin case      {} views of {} cells against their sources, Liberty at {} corners", tally.views, cells.len(), tally.corners);
    println!("invariants: net names     {} nodes of the reference and extracted netlists", tally.nodes);
    println!("invariants: folding       {} source device groups against the extracted devices at their total W, in nm", tally.groups);
    println!("invariants: width floors  {} reference and extracted devices, areaid.standardc over {} cells", tally.devices, cells.len());
    println!("invariants: cell edges    {} shapes and texts of {} cells inside the boundary or the template's overhang", tally.shapes, cells.len());
    println!("invariants: GDS units     {} files at 1 nm database units and 1 um user units", tally.units);
    for line in &breaks {
        println!("invariants: breaks        {}", line);
    }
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
    use crate::geom::{Rect, Shape};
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

    // One run of tests/cases/invariants/fingers.sp (tt, |Vgs| = |Vds| = 1.8 V, L 0.15 um) shows the kit's models
    // reading w as the total over all fingers. Drain current of sky130_fd_pr__pfet_01v8_hvt: 148.68 uA at w=1 nf=1,
    // 152.50 uA at w=1 nf=2 and 297.36 uA at w=2 nf=2; of sky130_fd_pr__nfet_01v8: 501.05, 496.99 and 1002.09 uA.
    // Run from the repository root with PDK_ROOT set:
    //   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nsource tests/cases/invariants/fingers.sp\nquit\n' | ngspice -n -p
    #[test]
    fn fingers_share_the_total_w() {
        let cell = inverter();
        let pfet = "ad=0.28 w=1 l=0.15";
        assert!(EXTRACTED.contains(pfet));
        let mut wrong = Vec::new();

        // inv_1's 1.0 um pfet as the models read it: None folds to 1000 nm, Some(found) does not
        for (parameters, found, wide_enough) in [
            ("w=1 l=0.15 nf=2", None, true),
            ("w=1 l=0.15 nf=1.0", None, true),
            ("w=1 l=0.15 nf=1e0 m=1", None, true),
            ("W=1.0 L=0.15 NF=2 M=1.0", None, true),
            ("w=2 l=0.15 nf=2", Some(2000), true),
            ("w=0.84 l=0.15 nf=2", Some(840), true),
            ("w=0.8 l=0.15 nf=2", Some(800), false),
            ("w=2.52 l=0.15 nf=6", Some(2520), true),
            ("w=0.995 l=0.15", Some(995), true),
            ("w=1.005 l=0.15", Some(1005), true),
        ] {
            let text = EXTRACTED.replace(pfet, parameters);
            let devices = match transistors(path(), &elements(path(), &text).unwrap()) {
                Ok(devices) => devices,
                Err(error) => {
                    wrong.push(format!("{}: {}", parameters, error));
                    continue;
                }
            };
            let findings = fold_widths(&cell, path(), &devices).1;
            let expected = found.map(|found| format!("XMP (sky130_fd_pr__pfet_01v8_hvt with gate A between VPWR and Y, body VPB, L 150 nm) has W 1000 nm in the source and {} nm in the layout", found));
            match (&expected, findings.as_slice()) {
                (None, []) => {}
                (Some(text), [finding]) if finding.contains(text.as_str()) => {}
                _ => wrong.push(format!("{}: folding expected {:?}, found {:?}", parameters, expected, findings)),
            }
            let floors = width_floors(path(), &devices);
            if floors.is_empty() != wide_enough {
                wrong.push(format!("{}: floors found {:?}", parameters, floors));
            }
        }

        // the pfet split into two elements, 0.5 um and two fingers of 0.5 um
        let split = EXTRACTED.replace(
            &format!("{}\n", pfet),
            "w=0.5 l=0.15\nX2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=2\n",
        );
        let findings = fold_widths(&cell, path(), &extracted(&split)).1;
        if findings.len() != 1 || !findings[0].contains("has W 1000 nm in the source and 1500 nm in the layout") {
            wrong.push(format!("0.5 um and w=1 nf=2: {:?}", findings));
        }
        assert!(wrong.is_empty(), "{:#?}", wrong);
    }

    #[test]
    fn unreadable_device_parameters_fail_by_name() {
        let mut wrong = Vec::new();
        for (parameters, expected) in [
            ("w=1 l=0.15 w=2", "X0 gives w twice"),
            ("W=1 l=0.15 w=1", "X0 gives w twice"),
            ("w=1 l=0.15 L=0.15", "X0 gives l twice"),
            ("w=1 l=0.15 nf=2 nf=2", "X0 gives nf twice"),
            ("w=1 l=0.15 m=1 m=1", "X0 gives m twice"),
            ("w=1 l=0.15 m=2", "X0 has m=2"),
            ("w=1 l=0.15 m=0.5", "X0 has m=0.5"),
            ("w=1 l=0.15 M=4", "X0 has m=4"),
            ("w=1 l=0.15 mult=2", "X0 has mult=2"),
            ("w=1 l=0.15 nf=0", "X0 has nf=0"),
            ("w=1 l=0.15 nf=1.5", "X0 has nf=1.5"),
            ("w=1 l=0.15 nf=two", "X0 has nf=two"),
            ("w=1 l=0.15 nf=3", "X0 has nf=3, which does not divide W 1000 nm"),
            ("w=0.655 l=0.15 nf=2", "X0 has nf=2, which does not divide W 655 nm"),
            ("w=1 l=0.15 nf=1e7", "X0 has nf=1e7"),
            ("w=1 l=0.15 nf=", "X0 has nf="),
            ("w=-1 l=0.15", "X0 has no readable w"),
            ("w=1u l=0.15", "X0 has no readable w"),
            ("w=1 l=0", "X0 has no readable l"),
        ] {
            let text = EXTRACTED.replace("ad=0.28 w=1 l=0.15", parameters);
            match transistors(path(), &elements(path(), &text).unwrap()) {
                Err(error) if error.message.contains(expected) && error.message.contains("t.spice:3") => {}
                Err(error) => wrong.push(format!("{}: {}", parameters, error)),
                Ok(devices) => wrong.push(format!("{}: accepted as {:?}", parameters, devices[0])),
            }
        }
        assert!(wrong.is_empty(), "{:#?}", wrong);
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

    // ---------------------------------------------------------------------
    // Cell edges and units
    // ---------------------------------------------------------------------

    fn row_template() -> Template {
        template::load(&root().join("template/yolt12t.toml")).unwrap()
    }

    fn edges_of(drawn: &layout::Drawn, template: &Template) -> (usize, Vec<String>) {
        let facts = gds_facts(path(), &gds::write(drawn).unwrap(), &drawn.name).unwrap();
        cell_edges(path(), &facts, template)
    }

    fn tap() -> Cell {
        netlist::read_cell(&root().join("cells/tap_1.sp")).unwrap()
    }

    #[test]
    fn shapes_stay_inside_the_cell() {
        let template = row_template();

        // tap_1's n-tap nsdm band drawn to the top edge plus implant_overhang
        let mut drawn = layout::build(&tap(), &template).unwrap();
        let bottom = template.get("ntap_bottom") - template.get("implant_enclosure");
        let top = drawn.height + template.get("implant_overhang");
        drawn.shapes.push(Shape { layer: Layer::Nsdm, rect: Rect::new(0, bottom, drawn.width, top), net: None });
        let (_, findings) = edges_of(&drawn, &template);
        assert_eq!(findings.len(), 1, "{:?}", findings);
        assert!(findings[0].contains("t.spice: nsdm 93/44 from (0, 2730) to (460, 4270) reaches 190 nm past the top edge; the template allows none"), "{}", findings[0]);

        let mut sources: Vec<PathBuf> = ["cells/inv_1.sp", "cells/tap_1.sp", "cells/fill_1.sp"].iter().map(|source| root().join(source)).collect();
        sources.extend(std::fs::read_dir(root().join("tests/cases/layout")).unwrap().map(|entry| entry.unwrap().path()));
        for source in &sources {
            let drawn = layout::build(&netlist::read_cell(source).unwrap(), &template).unwrap();
            let (count, findings) = edges_of(&drawn, &template);
            assert!(count > 10, "{}: {} shapes", source.display(), count);
            assert!(findings.is_empty(), "{}: {:?}", source.display(), findings);
        }
    }

    #[test]
    fn overhang_stops_at_its_allowance() {
        let template = row_template();
        let base = layout::build(&tap(), &template).unwrap();
        let (width, height) = (base.width, base.height);
        let inside = Rect::new(100, 1000, 360, 3000);
        let mut wrong = Vec::new();
        for (layer, pin, side, allowance, named) in [
            (Layer::Nwell, false, "left", 190, "190 nm (nwell_overhang)"),
            (Layer::Nwell, false, "right", 190, "190 nm (nwell_overhang)"),
            (Layer::Nwell, false, "top", 190, "190 nm (nwell_overhang)"),
            (Layer::Nwell, false, "bottom", 0, "none"),
            (Layer::Met1, false, "top", 240, "240 nm (half of rail_width)"),
            (Layer::Met1, false, "bottom", 240, "240 nm (half of rail_width)"),
            (Layer::Met1, false, "left", 0, "none"),
            (Layer::Li1, false, "top", 85, "85 nm (half of li_width)"),
            (Layer::Li1, false, "bottom", 85, "85 nm (half of li_width)"),
            (Layer::Li1, false, "right", 0, "none"),
            (Layer::Mcon, false, "top", 85, "85 nm (half of mcon_width)"),
            (Layer::Mcon, false, "bottom", 85, "85 nm (half of mcon_width)"),
            (Layer::Mcon, false, "left", 0, "none"),
            (Layer::Nsdm, false, "bottom", 190, "190 nm (implant_overhang)"),
            (Layer::Nsdm, false, "top", 0, "none"),
            (Layer::Psdm, false, "top", 190, "190 nm (implant_overhang)"),
            (Layer::Psdm, false, "bottom", 0, "none"),
            (Layer::Psdm, false, "right", 0, "none"),
            (Layer::Hvtp, false, "top", 0, "none"),
            (Layer::Diff, false, "left", 0, "none"),
            (Layer::Tap, false, "bottom", 0, "none"),
            (Layer::Poly, false, "top", 0, "none"),
            (Layer::Licon, false, "right", 0, "none"),
            (Layer::Npc, false, "bottom", 0, "none"),
            (Layer::Standardc, false, "top", 0, "none"),
            (Layer::Met1, true, "top", 240, "240 nm (half of rail_width)"),
            (Layer::Met1, true, "bottom", 240, "240 nm (half of rail_width)"),
            (Layer::Met1, true, "right", 0, "none"),
            (Layer::Li1, true, "top", 85, "85 nm (half of li_width)"),
            (Layer::Li1, true, "bottom", 85, "85 nm (half of li_width)"),
            (Layer::Li1, true, "left", 0, "none"),
            (Layer::Nwell, true, "top", 85, "85 nm (half of li_width)"),
            (Layer::Nwell, true, "bottom", 85, "85 nm (half of li_width)"),
            (Layer::Nwell, true, "left", 0, "none"),
            (Layer::Pwell, true, "top", 85, "85 nm (half of li_width)"),
            (Layer::Pwell, true, "bottom", 85, "85 nm (half of li_width)"),
            (Layer::Pwell, true, "right", 0, "none"),
        ] {
            for past in [0, 5] {
                let reach = allowance + past;
                let mut rect = inside;
                match side {
                    "left" => rect.x0 = -reach,
                    "right" => rect.x1 = width + reach,
                    "bottom" => rect.y0 = -reach,
                    _ => rect.y1 = height + reach,
                }
                let mut drawn = base.clone();
                if pin {
                    drawn.labels.push(crate::geom::Label { layer, text: "Z".into(), rect, pin: true });
                } else {
                    drawn.shapes.push(Shape { layer, rect, net: None });
                }
                let findings = edges_of(&drawn, &template).1;
                let expected = format!("reaches {} nm past the {} edge; the template allows {}", reach, side, named);
                let good = match past {
                    0 => findings.is_empty(),
                    _ => findings.len() == 1 && findings[0].contains(&expected),
                };
                if !good {
                    wrong.push(format!("{:?} pin {} {} {} nm past: {:?}", layer, pin, side, reach, findings));
                }
            }
        }
        assert!(wrong.is_empty(), "{:#?}", wrong);
    }

    fn library_of(elements: Vec<gds21::GdsElement>) -> Vec<u8> {
        let mut structure = gds21::GdsStruct::new("yolt__tap_1");
        structure.elems = elements;
        let mut library = gds21::GdsLibrary::new("yolt");
        library.structs.push(structure);
        let mut bytes = Vec::new();
        library.write(&mut bytes).unwrap();
        bytes
    }

    fn rectangle(layer: i16, datatype: i16, (x0, y0, x1, y1): (i32, i32, i32, i32)) -> gds21::GdsElement {
        let xy = gds21::GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]);
        gds21::GdsElement::GdsBoundary(gds21::GdsBoundary { layer, datatype, xy, ..Default::default() })
    }

    fn polygon(layer: i16, points: &[(i32, i32)]) -> gds21::GdsElement {
        gds21::GdsElement::GdsBoundary(gds21::GdsBoundary { layer, datatype: 20, xy: gds21::GdsPoint::vec(points), ..Default::default() })
    }

    #[test]
    fn edges_fail_without_a_clear_boundary() {
        let template = row_template();
        let cell = (0, 0, 460, 4080);
        let li1 = rectangle(67, 20, (100, 100, 200, 200));
        let text = |x, y| gds21::GdsElement::GdsTextElem(gds21::GdsTextElem { string: "Y".into(), layer: 67, texttype: 5, xy: gds21::GdsPoint::new(x, y), ..Default::default() });
        let path_element = gds21::GdsElement::GdsPath(gds21::GdsPath { layer: 67, datatype: 20, xy: gds21::GdsPoint::vec(&[(0, 0), (100, 0)]), width: Some(170), ..Default::default() });
        let reference = gds21::GdsElement::GdsStructRef(gds21::GdsStructRef { name: "yolt__inv_1".into(), xy: gds21::GdsPoint::new(0, 0), ..Default::default() });
        let mut wrong = Vec::new();
        for (elements, expected) in [
            (vec![rectangle(235, 4, cell), li1.clone(), text(460, 4080)], None),
            (vec![li1.clone()], Some("no cell boundary (prBoundary 235/4)")),
            (vec![rectangle(235, 4, cell), rectangle(235, 4, cell), li1.clone()], Some("2 cell boundaries on 235/4, one expected")),
            (vec![rectangle(235, 4, (0, 0, 0, 4080)), li1.clone()], Some("cell boundary from (0, 0) to (0, 4080) is empty")),
            (vec![rectangle(235, 4, cell), text(461, 4080)], Some("text Y on li1 label 67/5 at (461, 4080) lies outside the cell boundary")),
            (vec![rectangle(235, 4, cell), text(200, -1)], Some("text Y on li1 label 67/5 at (200, -1) lies outside the cell boundary")),
            (vec![rectangle(235, 4, cell), rectangle(70, 20, (0, 0, 460, 4081))], Some("layer 70/20 from (0, 0) to (460, 4081) reaches 1 nm past the top edge; the template allows none")),
            (vec![rectangle(235, 4, cell), polygon(66, &[(0, 4085), (460, 4000), (0, 4000), (0, 4085)])], Some("poly 66/20 from (0, 4000) to (460, 4085) reaches 5 nm past the top edge; the template allows none")),
            (vec![rectangle(235, 4, cell), polygon(66, &[(0, 4000), (460, 4000), (0, 4086), (0, 4000)])], Some("poly 66/20 from (0, 4000) to (460, 4086) reaches 6 nm past the top edge; the template allows none")),
            (vec![rectangle(235, 4, cell), polygon(67, &[(0, 4000), (460, 4000), (0, 4165), (0, 4000)])], None),
            (vec![rectangle(235, 4, cell), polygon(67, &[(-1, 4000), (460, 4000), (0, 4165), (-1, 4000)])], Some("li1 67/20 from (-1, 4000) to (460, 4165) reaches 1 nm past the left edge; the template allows none")),
            (vec![gds21::GdsElement::GdsBoundary(gds21::GdsBoundary { layer: 235, datatype: 4, xy: gds21::GdsPoint::vec(&[(0, 0), (460, 0), (460, 2000), (230, 4080), (0, 4080), (0, 0)]), ..Default::default() }), li1.clone()], Some("a cell boundary on 235/4 that is not a rectangle")),
            (vec![rectangle(235, 4, cell), rectangle(94, 20, (-5, 4000, 465, 4270))], Some("psdm 94/20 from (-5, 4000) to (465, 4270) reaches 5 nm past the left edge")),
            (vec![rectangle(235, 4, cell), rectangle(94, 20, (-5, 4000, 465, 4270))], Some("psdm 94/20 from (-5, 4000) to (465, 4270) reaches 5 nm past the right edge")),
            (vec![rectangle(235, 4, cell), rectangle(93, 44, (0, -4000, 460, -3900))], Some("nsdm 93/44 from (0, -4000) to (460, -3900) reaches 4000 nm past the bottom edge; the template allows 190 nm (implant_overhang)")),
            (vec![rectangle(235, 4, cell), path_element], Some("a path on 67/20, which the edge check cannot place")),
            (vec![rectangle(235, 4, cell), reference], Some("a reference to yolt__inv_1, which the edge check cannot place")),
        ] {
            let facts = gds_facts(path(), &library_of(elements), "yolt__tap_1").unwrap();
            let (_, findings) = cell_edges(path(), &facts, &template);
            let good = match expected {
                None => findings.is_empty(),
                Some(text) => findings.iter().any(|finding| finding.contains(text)),
            };
            if !good {
                wrong.push(format!("{:?}: {:?}", expected, findings));
            }
        }
        assert!(wrong.is_empty(), "{:#?}", wrong);

        let facts = gds_facts(path(), &library_of(vec![rectangle(235, 4, cell), li1]), "yolt__tap_1").unwrap();
        let (count, findings) = cell_edges(path(), &facts, &Template::default());
        assert_eq!(count, 0);
        assert_eq!(findings, ["t.spice: the template has no nwell_overhang"]);
    }

    fn with_units(bytes: &[u8], units: (f64, f64)) -> Vec<u8> {
        let mut library = gds21::GdsLibrary::from_bytes(bytes).unwrap();
        library.units = gds21::GdsUnits::new(units.0, units.1);
        let mut written = Vec::new();
        library.write(&mut written).unwrap();
        written
    }

    #[test]
    fn gds_units_are_nanometres_under_micrometres() {
        let cell = inverter();
        let bytes = gds::write(&layout::build(&cell, &row_template()).unwrap()).unwrap();
        let mut wrong = Vec::new();
        for (units, expected) in [
            ((1e-3, 1e-9), &[][..]),
            ((1e-3 * (1.0 + 1e-12), 1e-9 * (1.0 - 1e-12)), &[]),
            ((0.0011, 1e-9), &["the UNITS record gives 0.0011 user units per database unit, not 0.001"][..]),
            ((0.001, 1.1e-9), &["the UNITS record gives 1.1e-9 m per database unit, not 1e-9"]),
            ((1e-3 * (1.0 + 2e-9), 1e-9), &["user units per database unit, not 0.001"]),
            ((1e-3, 1e-9 * (1.0 - 2e-9)), &["m per database unit, not 1e-9"]),
            ((1e-6, 1e-12), &["1e-6 user units per database unit", "1e-12 m per database unit"]),
            ((1.0, 1e-6), &["1 user units per database unit", "1e-6 m per database unit"]),
        ] {
            let facts = gds_facts(path(), &with_units(&bytes, units), &cell.name).unwrap();
            let findings = gds_units(path(), &facts);
            let good = findings.len() == expected.len() && findings.iter().zip(expected).all(|(finding, text)| finding.contains(text));
            if !good {
                wrong.push(format!("{:?}: {:?}", units, findings));
            }
        }
        assert!(wrong.is_empty(), "{:#?}", wrong);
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

    #[test]
    fn probes_through_the_deck_hierarchy() {
        let mut wrong = Vec::new();
        let (path, text) = bench("probe_nested.sp");
        let labelled = probe_labels(&path, &text, &[probed(&buffer(true))]);
        if labelled != (1, Vec::new()) {
            wrong.push(format!("probe_nested.sp with a label on mid: {:?}", labelled));
        }
        let unlabelled = probe_labels(&path, &text, &[probed(&buffer(false))]);
        let expected = ":17: probes net mid of yolt__test_buf (Xtop.Xwrap.Xcell), which has no li1 label";
        if unlabelled.0 != 1 || unlabelled.1.len() != 1 || !unlabelled.1[0].contains(expected) {
            wrong.push(format!("probe_nested.sp without a label on mid: {:?}", unlabelled));
        }

        let (path, text) = bench("probe_undefined.sp");
        let (count, findings) = probe_labels(&path, &text, &[probed(&buffer(true))]);
        let expected = [
            ":14: xtop.xother.mid goes through xother, which is not an instance of subcircuit wrap",
            ":15: xside.xcell.mid goes through xside, whose subcircuit outside_wrap the deck does not define",
            ":16: xnone.mid goes through xnone, which is not an instance of the top level",
            ":17: xtop.xcell.xmn0.mid goes on below yolt__test_buf (xtop.xcell)",
        ];
        let good = count == 0 && findings.len() == expected.len() && findings.iter().zip(expected).all(|(finding, text)| finding.contains(text));
        if !good {
            wrong.push(format!("probe_undefined.sp: {} probes, {:?}", count, findings));
        }
        assert!(wrong.is_empty(), "{:#?}", wrong);
    }

    #[test]
    fn garbled_hierarchy_fails() {
        let library = [probed(&buffer(false))];
        let mut wrong = Vec::new();
        let wrap = ".subckt wrap in out vdd vss\nXcell in vss vss vdd vdd out yolt__test_buf\n.ends\n";
        for (deck, expected) in [
            (format!("* open\n{}.subckt extra a\nXtop a x vdd vss wrap\n.print tran v(xtop.xcell.mid)\n", wrap), "subcircuit extra has no .ends"),
            (format!("* stray\n{}.ends\nXtop a x vdd vss wrap\n", wrap), ":5: .ends without .subckt"),
            (format!("* twice\n{}{}Xtop a x vdd vss wrap\n", wrap, wrap), ":5: subcircuit wrap is defined twice"),
            (format!("* nameless\n{}.subckt\n.ends\n", wrap), ":5: .subckt without a name"),
            (format!("* modelless\n{}Xtop\n.print tran v(xtop.mid)\n", wrap), ":5: instance Xtop names no subcircuit"),
            (format!("* through a port\n{}Xtop a x vdd vss wrap\n.print tran v(xtop.xcell.a.mid)\n", wrap), ":6: xtop.xcell.a.mid goes on below yolt__test_buf (xtop.xcell)"),
            (format!("* params\n{}Xtop a x vdd vss wrap params: gain=2\n.print tran v(xtop.xcell.mid)\n", wrap), ":6: probes net mid of yolt__test_buf (xtop.xcell)"),
            (format!("* nested instance\n.subckt wrap in out vdd vss\nXcell in vss vss vdd vdd out yolt__nokit_buf\n.ends\n"), ":3: yolt__nokit_buf is not a cell of this build"),
        ] {
            let (_, findings) = probe_labels(path(), &deck, &library);
            if !findings.iter().any(|finding| finding.contains(expected)) {
                wrong.push(format!("{}: {:?}", deck.lines().next().unwrap(), findings));
            }
        }
        assert!(wrong.is_empty(), "{:#?}", wrong);

        // file names and free text are not probes; the vectors after a file name are
        let deck = format!(
            "* files\n.include \"xschem/xor.spice\"\n{}Xtop a x vdd vss wrap\n.control\nwrite xor_tran.raw v(xtop.xcell.mid)\necho x.1 done\nwrdata x.txt v(x)\n.endc\n",
            wrap
        );
        let (count, findings) = probe_labels(path(), &deck, &library);
        if count != 1 || findings.len() != 1 || !findings[0].contains(":8: probes net mid of yolt__test_buf (xtop.xcell)") {
            wrong.push(format!("files: {} probes, {:?}", count, findings));
        }

        // a continued line, upper case and a wrapper defined after its use
        let deck = format!("* continued\nXTOP a x vdd vss\n+ WRAP\n.meas tran t1 when\n+ V(XTOP.XCELL.MID)=0.9\n{}", wrap);
        let (count, findings) = probe_labels(path(), &deck, &library);
        if count != 1 || findings.len() != 1 || !findings[0].contains(":4: probes net MID of yolt__test_buf (XTOP.XCELL)") {
            wrong.push(format!("continued: {} probes, {:?}", count, findings));
        }
        assert!(wrong.is_empty(), "{:#?}", wrong);

        // ports and the wrapper's own nets are not inner nets of the cell
        let deck = format!("* ports\n{}Xtop a x vdd vss wrap\n.print tran v(xtop.xcell.X) v(XTOP.XCELL.vgnd) v(xtop.out) v(x)\n", wrap);
        assert_eq!(probe_labels(path(), &deck, &library), (0, Vec::new()));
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
