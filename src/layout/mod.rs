// ---------------------------------------------------------------------------
// mod.rs: cell layout from fold to drawn shapes
// ---------------------------------------------------------------------------

pub mod fold;
pub mod order;
pub mod route;

use crate::error::{Error, Result};
use crate::geom::{self, Label, Rect, Shape};
use crate::netlist::{self, Cell, CellClass, PortRole, Polarity};
use crate::tech::Layer;
use crate::template::Template;
use fold::Finger;
use order::Column;
use route::{Grid, Node, LI1, MET1};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Usage {
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub usage: Usage,
    pub gate_area_nm2: i64,
    pub diff_area_nm2: i64,
}

#[derive(Debug, Clone)]
pub struct Drawn {
    pub name: String,
    pub source: String,
    pub class: CellClass,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub ports: Vec<Port>,
    pub breaks: usize,
}

impl Drawn {
    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }
}

// ---------------------------------------------------------------------------
// Ports
// ---------------------------------------------------------------------------

fn classify_ports(cell: &Cell) -> Result<Vec<Port>> {
    cell.ports
        .iter()
        .map(|name| {
            let (direction, usage) = match netlist::port_role(name) {
                Some(PortRole::Power) => (Direction::Inout, Usage::Power),
                Some(PortRole::Ground) => (Direction::Inout, Usage::Ground),
                Some(PortRole::Input) => (Direction::Input, Usage::Signal),
                Some(PortRole::Output) => (Direction::Output, Usage::Signal),
                None => return Err(Error::new(format!("{}: port {} is not in the port table", cell.name, name))),
            };
            let gate_area_nm2 = cell
                .devices
                .iter()
                .filter(|device| &device.gate == name)
                .map(|device| device.width_nm * device.length_nm)
                .sum();
            Ok(Port { name: name.clone(), direction, usage, gate_area_nm2, diff_area_nm2: 0 })
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Build
// ---------------------------------------------------------------------------

pub fn build(cell: &Cell, template: &Template) -> Result<Drawn> {
    let drawn = match cell.class {
        CellClass::Tap => build_tap(cell, template),
        CellClass::Fill => build_fill(cell, template),
        CellClass::Core => build_core(cell, template),
    }?;
    Ok(drawn)
}

fn frame(cell: &Cell, template: &Template, sites: i64) -> Result<Drawn> {
    let width = sites * template.site_width();
    let height = template.height();
    let mut drawn = Drawn {
        name: cell.name.clone(),
        source: crate::error::file_name(&cell.path),
        class: cell.class,
        width,
        height,
        shapes: Vec::new(),
        labels: Vec::new(),
        ports: classify_ports(cell)?,
        breaks: 0,
    };
    let rail = template.get("rail_width") / 2;
    let li_half = template.get("li_width") / 2;
    let mcon = template.get("mcon_width");
    for (net, y) in [("VGND", 0), ("VPWR", height)] {
        drawn.add(Layer::Met1, Rect::new(0, y - rail, width, y + rail), Some(net));
        drawn.add(Layer::Li1, Rect::new(0, y - li_half, width, y + li_half), Some(net));
        for site in 0..sites {
            let x = template.get("pin_x0") + site * template.get("pin_x_pitch");
            drawn.add(Layer::Mcon, Rect::centred(x, y, mcon, mcon), Some(net));
        }
    }
    let overhang = template.get("nwell_overhang");
    drawn.add(Layer::Nwell, Rect::new(-overhang, template.get("nwell_bottom"), width + overhang, height + overhang), Some("VPB"));
    drawn.add(Layer::Standardc, Rect::new(0, 0, width, height), None);
    let implant = template.get("implant_overhang");
    drawn.add(Layer::Hvtp, Rect::new(0, template.get("hvtp_bottom"), width, height), None);
    if cell.class != CellClass::Tap {
        drawn.add(Layer::Nsdm, Rect::new(0, -implant, width, template.get("nsdm_top")), None);
        drawn.add(Layer::Psdm, Rect::new(0, template.get("psdm_bottom"), width, height + implant), None);
    }
    Ok(drawn)
}

fn supply_labels(drawn: &mut Drawn, cell: &Cell, template: &Template) {
    let rail = template.get("rail_width") / 2;
    let width = drawn.width;
    let height = drawn.height;
    let x = template.get("pin_x0");
    let square = template.get("li_width");
    for port in &cell.ports {
        let (layer, rect) = match port.as_str() {
            "VGND" => (Layer::Met1, Rect::new(0, -rail, width, rail)),
            "VPWR" => (Layer::Met1, Rect::new(0, height - rail, width, height + rail)),
            "VPB" => (Layer::Nwell, Rect::centred(x, height, square, square)),
            "VNB" => (Layer::Pwell, Rect::centred(x, 0, square, square)),
            _ => continue,
        };
        drawn.labels.push(Label { layer, text: port.clone(), rect, pin: true });
    }
}

fn build_fill(cell: &Cell, template: &Template) -> Result<Drawn> {
    let mut drawn = frame(cell, template, 1)?;
    supply_labels(&mut drawn, cell, template);
    Ok(drawn)
}

fn build_tap(cell: &Cell, template: &Template) -> Result<Drawn> {
    for supply in ["VPWR", "VGND"] {
        if !cell.ports.iter().any(|port| port == supply) {
            return Err(Error::new(format!("tap cell {} needs a {} port", cell.name, supply)));
        }
    }
    let mut drawn = frame(cell, template, 1)?;
    let t = |name: &str| template.get(name);
    let x = t("pin_x0");
    let licon = t("licon_width");
    let half = licon / 2;
    let implant = t("implant_enclosure");
    let li_end = t("li_licon_enclosure_end");
    let low = t("ptap_row");
    let high = t("ntap_row");
    let overhang = t("implant_overhang");
    let height = drawn.height;
    let width = drawn.width;

    // p-tap to VGND
    drawn.add(Layer::Tap, Rect::new(x - half, t("ptap_bottom"), x + half, t("ptap_top")), Some("VGND"));
    drawn.add(Layer::Nsdm, Rect::new(0, -overhang, width, overhang), None);
    drawn.add(Layer::Psdm, Rect::new(0, overhang, width, t("ptap_top") + implant), None);
    for k in [low, low + 2] {
        drawn.add(Layer::Licon, Rect::centred(x, template.y_of(k), licon, licon), Some("VGND"));
    }
    drawn.add(Layer::Li1, Rect::new(x - half, 0, x + half, template.y_of(low + 2) + half + li_end), Some("VGND"));

    // n-tap to VPWR
    drawn.add(Layer::Tap, Rect::new(x - half, t("ntap_bottom"), x + half, t("ntap_top")), Some("VPWR"));
    drawn.add(Layer::Nsdm, Rect::new(0, t("ntap_bottom") - implant, width, height - overhang), None);
    drawn.add(Layer::Psdm, Rect::new(0, height - overhang, width, height + overhang), None);
    for k in [high - 2, high] {
        drawn.add(Layer::Licon, Rect::centred(x, template.y_of(k), licon, licon), Some("VPWR"));
    }
    drawn.add(Layer::Li1, Rect::new(x - half, template.y_of(high - 2) - half - li_end, x + half, height), Some("VPWR"));

    supply_labels(&mut drawn, cell, template);
    Ok(drawn)
}

// ---------------------------------------------------------------------------
// Placement
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
struct PlacedFinger {
    finger: Finger,
    gate_column: i64,
    left: String,
    right: String,
}

#[derive(Debug, Clone)]
struct PlacedColumn {
    gate_column: i64,
    p: Option<PlacedFinger>,
    n: Option<PlacedFinger>,
    contact_row: i64,
}

#[derive(Debug, Clone)]
struct Contact {
    polarity: Polarity,
    column: i64,
    net: String,
    width_nm: i64,
}

fn row_index(polarity: Polarity) -> usize {
    match polarity {
        Polarity::P => 0,
        Polarity::N => 1,
    }
}

// Gates sit on site centres (odd node columns), contacts between them.
fn place(columns: &[Column], template: &Template) -> Result<(Vec<PlacedColumn>, usize)> {
    let side = template.get("licon_diff_enclosure") + template.get("licon_width") / 2;
    let spacing = template.get("diff_spacing");
    let mut last: [Option<(i64, String)>; 2] = [None, None];
    let mut placed: Vec<PlacedColumn> = Vec::new();
    let mut breaks = 0;
    let mut previous_gate: Option<i64> = None;

    for column in columns {
        let mut fingers: [Option<(Finger, String, String)>; 2] = [None, None];
        for finger in [&column.p, &column.n].into_iter().flatten() {
            let row = row_index(finger.polarity);
            let shares_source = matches!(&last[row], Some((_, net)) if *net == finger.source);
            let (left, right) = if shares_source || !matches!(&last[row], Some((_, net)) if *net == finger.drain) {
                (finger.source.clone(), finger.drain.clone())
            } else {
                (finger.drain.clone(), finger.source.clone())
            };
            fingers[row] = Some((finger.clone(), left, right));
        }

        let mut gate = match previous_gate {
            None => 3,
            Some(column) => column + 2,
        };
        loop {
            let fits = (0..2).all(|row| match (&fingers[row], &last[row]) {
                (Some((_, left, _)), Some((contact, net))) => {
                    (*contact == gate - 1 && net == left)
                        || template.x_of(gate - 1) - side >= template.x_of(*contact) + side + spacing
                }
                _ => true,
            });
            if fits {
                break;
            }
            gate += 2;
        }
        for row in 0..2 {
            if let (Some((_, left, _)), Some((contact, net))) = (&fingers[row], &last[row]) {
                if !(*contact == gate - 1 && net == left) {
                    breaks += 1;
                }
            }
        }

        let mut result = PlacedColumn { gate_column: gate, p: None, n: None, contact_row: 0 };
        for row in 0..2 {
            if let Some((finger, left, right)) = fingers[row].take() {
                last[row] = Some((gate + 1, right.clone()));
                let placed_finger = PlacedFinger { finger, gate_column: gate, left, right };
                if row == 0 {
                    result.p = Some(placed_finger);
                } else {
                    result.n = Some(placed_finger);
                }
            }
        }

        // neighbouring gate pads alternate rows to keep poly.2 between them
        let (low_row, high_row) = (template.get("gate_contact_n"), template.get("gate_contact_p"));
        result.contact_row = match placed.last() {
            Some(previous) if previous.gate_column + 2 == gate && previous.contact_row == low_row => high_row,
            _ => low_row,
        };
        previous_gate = Some(gate);
        placed.push(result);
    }
    Ok((placed, breaks))
}

// ---------------------------------------------------------------------------
// Core cells
// ---------------------------------------------------------------------------

fn build_core(cell: &Cell, template: &Template) -> Result<Drawn> {
    if cell.devices.is_empty() {
        return Err(Error::new(format!("{}: a core cell needs devices", cell.path.display())));
    }
    let t = |name: &str| template.get(name);
    let n_bottom = t("nrow_bottom");
    let p_top = t("prow_top");
    let n_row = t("nrow_top") - n_bottom;
    let p_row = p_top - t("prow_bottom");

    // fold and pair
    let mut p_fingers = Vec::new();
    let mut n_fingers = Vec::new();
    for device in &cell.devices {
        let row = if device.polarity == Polarity::N { n_row } else { p_row };
        let mut fingers = fold::fold(device, row)?;
        fold::alternate(&mut fingers);
        match device.polarity {
            Polarity::N => n_fingers.extend(fingers),
            Polarity::P => p_fingers.extend(fingers),
        }
    }
    let columns = order::pair(&p_fingers, &n_fingers);
    for column in &columns {
        if column.shared_gate().is_none() {
            return Err(Error::new(format!("{}: split columns are not supported yet", cell.name)));
        }
    }
    let (placed, breaks) = place(&columns, template)?;

    // size
    let side = t("licon_diff_enclosure") + t("licon_width") / 2;
    let last_contact = placed.iter().map(|column| column.gate_column + 1).max().unwrap();
    let needed = template.x_of(last_contact) + side + t("diff_side_margin");
    let sites = (needed + template.site_width() - 1) / template.site_width();
    let mut drawn = frame(cell, template, sites)?;
    drawn.breaks = breaks;
    let width = drawn.width;
    let height = drawn.height;

    // contacts on diffusion, widest neighbour wins
    let mut contacts: BTreeMap<(usize, i64), Contact> = BTreeMap::new();
    for column in &placed {
        for finger in [&column.p, &column.n].into_iter().flatten() {
            let row = row_index(finger.finger.polarity);
            for (offset, net) in [(-1, &finger.left), (1, &finger.right)] {
                let key = (row, finger.gate_column + offset);
                let entry = contacts.entry(key).or_insert(Contact {
                    polarity: finger.finger.polarity,
                    column: key.1,
                    net: net.clone(),
                    width_nm: 0,
                });
                if &entry.net != net {
                    return Err(Error::new(format!("{}: contact column {} joins {} and {}", cell.name, key.1, entry.net, net)));
                }
                entry.width_nm = entry.width_nm.max(finger.finger.width_nm);
            }
        }
    }

    // nets
    let mut names: Vec<String> = cell.ports.clone();
    for net in cell.inner_nets() {
        names.push(net);
    }
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let rows = height / template.node_y();
    let columns_on_grid = 2 * sites - 1;
    let li_low = 2;
    let mut grid = Grid::new(columns_on_grid, rows, [(li_low, rows - li_low), (li_low + 1, rows - li_low - 1)]);
    for m in 1..=columns_on_grid {
        for layer in [LI1, MET1] {
            for k in [0, 1] {
                grid.occupy((layer, m, k), id("VGND"))?;
                grid.occupy((layer, m, rows - k), id("VPWR"))?;
            }
        }
    }

    // fixed li1: contact stacks and gate pads
    let licon = t("licon_width");
    let half = licon / 2;
    let end = t("licon_diff_enclosure_end");
    let mut groups: BTreeMap<usize, Vec<Vec<Node>>> = BTreeMap::new();
    let mut stacks: Vec<(Contact, Vec<i64>, bool)> = Vec::new();
    for contact in contacts.values() {
        let (bottom, top) = match contact.polarity {
            Polarity::N => (n_bottom, n_bottom + contact.width_nm),
            Polarity::P => (p_top - contact.width_nm, p_top),
        };
        let (low, high) = match contact.polarity {
            Polarity::N => (t("n_contact_low"), t("n_contact_high")),
            Polarity::P => (t("p_contact_low"), t("p_contact_high")),
        };
        let licon_rows: Vec<i64> = (low..=high)
            .filter(|k| {
                let y = template.y_of(*k);
                y - half >= bottom + end && y + half <= top - end
            })
            .collect();
        let licon_rows: Vec<i64> = match contact.polarity {
            Polarity::N => licon_rows.iter().copied().filter(|k| (k - licon_rows[0]) % 2 == 0).collect(),
            Polarity::P => {
                let last = *licon_rows.last().unwrap_or(&0);
                licon_rows.iter().copied().filter(|k| (last - k) % 2 == 0).collect()
            }
        };
        if licon_rows.is_empty() {
            return Err(Error::new(format!("{}: no room for a contact on net {}", cell.name, contact.net)));
        }
        let rail = match contact.polarity {
            Polarity::N => "VGND",
            Polarity::P => "VPWR",
        };
        let strapped = contact.net == rail;
        let first = licon_rows[0];
        let last = *licon_rows.last().unwrap();
        let (from, to) = if strapped {
            match contact.polarity {
                Polarity::N => (0, last + 1),
                Polarity::P => (first - 1, rows),
            }
        } else {
            (first - 1, last + 1)
        };
        let net = id(&contact.net);
        let nodes: Vec<Node> = (from..=to).map(|k| (LI1, contact.column, k)).collect();
        for node in &nodes {
            grid.occupy(*node, net)?;
        }
        if !strapped {
            groups.entry(net).or_default().push(nodes);
        }
        stacks.push((contact.clone(), licon_rows, strapped));
    }
    for column in &placed {
        let gate = column.p.as_ref().or(column.n.as_ref()).unwrap().finger.gate.clone();
        let net = id(&gate);
        let nodes: Vec<Node> = (column.contact_row - 1..=column.contact_row + 1).map(|k| (LI1, column.gate_column, k)).collect();
        for node in &nodes {
            grid.occupy(*node, net)?;
        }
        groups.entry(net).or_default().push(nodes);
    }
    for (supply, k) in [("VGND", 1), ("VPWR", rows - 1)] {
        let net = id(supply);
        if let Some(list) = groups.get_mut(&net) {
            list.insert(0, (1..=columns_on_grid).map(|m| (LI1, m, k)).collect());
        }
    }

    // route, most terminals first
    let mut order: Vec<(usize, Vec<Vec<Node>>)> = groups.into_iter().collect();
    order.sort_by_key(|(net, list)| (std::cmp::Reverse(list.len()), names[*net].clone()));
    for (net, list) in &order {
        grid.route(*net, &names[*net], list)?;
    }

    // pins on track crossings
    let mut pins: Vec<(String, Node)> = Vec::new();
    for port in &drawn.ports.clone() {
        if port.usage != Usage::Signal {
            continue;
        }
        let net = id(&port.name);
        if grid.nodes_of(net).is_empty() {
            return Err(Error::new(format!("{}: port {} reaches no metal", cell.name, port.name)));
        }
        let covered: BTreeSet<Node> = grid.nodes_of(net).into_iter().collect();
        let node = grid.pin(net, &port.name, &|m, k| m % 2 == 1 && k % 2 == 1, &covered)?;
        pins.push((port.name.clone(), node));
    }

    // diffusion, poly and contacts
    let length_half = |finger: &Finger| finger.length_nm / 2;
    let endcap = t("poly_endcap");
    let mut diffusion: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for column in &placed {
        let x = template.x_of(column.gate_column);
        let contact_y = template.y_of(column.contact_row);
        let gate_net = column.p.as_ref().or(column.n.as_ref()).unwrap().finger.gate.clone();
        let mut poly_low = contact_y - half - t("licon_poly_enclosure_end");
        let mut poly_high = contact_y + half + t("licon_poly_enclosure_end");
        for finger in [&column.p, &column.n].into_iter().flatten() {
            let (bottom, top) = match finger.finger.polarity {
                Polarity::N => (n_bottom, n_bottom + finger.finger.width_nm),
                Polarity::P => (p_top - finger.finger.width_nm, p_top),
            };
            let left = template.x_of(finger.gate_column - 1) - side;
            let right = template.x_of(finger.gate_column + 1) + side;
            drawn.add(Layer::Diff, Rect::new(left, bottom, right, top), None);
            let lh = length_half(&finger.finger);
            drawn.add(Layer::Poly, Rect::new(x - lh, bottom - endcap, x + finger.finger.length_nm - lh, top + endcap), Some(&gate_net));
            poly_low = poly_low.min(top + endcap);
            poly_high = poly_high.max(bottom - endcap);
            diffusion.entry(finger.left.clone()).or_default().push(Rect::new(left, bottom, x - lh, top));
            diffusion.entry(finger.right.clone()).or_default().push(Rect::new(x - lh + finger.finger.length_nm, bottom, right, top));
        }
        let poly_width = t("poly_width");
        drawn.add(Layer::Poly, Rect::new(x - poly_width / 2, poly_low, x + poly_width - poly_width / 2, poly_high), Some(&gate_net));
        drawn.add(
            Layer::Poly,
            Rect::centred(x, contact_y, licon + 2 * t("licon_poly_enclosure"), licon + 2 * t("licon_poly_enclosure_end")),
            Some(&gate_net),
        );
        drawn.add(Layer::Licon, Rect::centred(x, contact_y, licon, licon), Some(&gate_net));
        let node_y = template.node_y();
        drawn.add(Layer::Li1, Rect::new(x - half, contact_y - node_y - half, x + half, contact_y + node_y + half), Some(&gate_net));
    }
    for port in drawn.ports.iter_mut() {
        port.diff_area_nm2 = diffusion.get(&port.name).map(|rects| geom::union_area(rects)).unwrap_or(0);
    }
    for (contact, licon_rows, strapped) in &stacks {
        let x = template.x_of(contact.column);
        for k in licon_rows {
            drawn.add(Layer::Licon, Rect::centred(x, template.y_of(*k), licon, licon), Some(&contact.net));
        }
        let first = template.y_of(licon_rows[0]) - template.node_y() - half;
        let last = template.y_of(*licon_rows.last().unwrap()) + template.node_y() + half;
        let (low, high) = match (strapped, contact.polarity) {
            (true, Polarity::N) => (0, last),
            (true, Polarity::P) => (first, height),
            _ => (first, last),
        };
        drawn.add(Layer::Li1, Rect::new(x - half, low, x + half, high), Some(&contact.net));
    }

    // routed wires and vias
    let li_half = t("li_width") / 2;
    let met_half = t("met1_width") / 2;
    for (layer, net, (m0, k0), (m1, k1)) in merged_runs(&grid.edges) {
        let (x0, y0, x1, y1) = (template.x_of(m0), template.y_of(k0), template.x_of(m1), template.y_of(k1));
        let (layer, grow) = if layer == LI1 { (Layer::Li1, li_half) } else { (Layer::Met1, met_half) };
        drawn.add(layer, Rect::new(x0 - grow, y0 - grow, x1 + grow, y1 + grow), Some(&names[net]));
    }
    let mcon = t("mcon_width");
    for &(m, k, net) in &grid.vias {
        let (x, y) = (template.x_of(m), template.y_of(k));
        drawn.add(Layer::Mcon, Rect::centred(x, y, mcon, mcon), Some(&names[net]));
        drawn.add(Layer::Li1, Rect::centred(x, y, t("li_width"), t("li_width")), Some(&names[net]));
        let enclosure = t("met1_mcon_enclosure");
        let end_enclosure = t("met1_mcon_enclosure_end");
        drawn.add(Layer::Met1, Rect::centred(x, y, mcon + 2 * end_enclosure, mcon + 2 * enclosure), Some(&names[net]));
    }

    drawn.add(Layer::Npc, Rect::new(0, t("npc_bottom"), width, t("npc_top")), None);

    // labels
    let square = t("li_width");
    for (name, (_, m, k)) in &pins {
        drawn.labels.push(Label {
            layer: Layer::Li1,
            text: name.clone(),
            rect: Rect::centred(template.x_of(*m), template.y_of(*k), square, square),
            pin: true,
        });
    }
    for probe in &cell.probes {
        let nodes: Vec<Node> = grid.nodes_of(id(probe)).into_iter().filter(|node| node.0 == LI1).collect();
        let (_, m, k) = *nodes.first().ok_or_else(|| Error::new(format!("{}: probed net {} has no li1", cell.name, probe)))?;
        drawn.labels.push(Label {
            layer: Layer::Li1,
            text: probe.clone(),
            rect: Rect::centred(template.x_of(m), template.y_of(k), square, square),
            pin: false,
        });
    }
    supply_labels(&mut drawn, cell, template);
    Ok(drawn)
}

// Unit edges joined into straight runs, one rectangle each.
fn merged_runs(edges: &[(Node, Node, usize)]) -> Vec<(usize, usize, (i64, i64), (i64, i64))> {
    let mut horizontal: BTreeSet<(usize, usize, i64, i64)> = BTreeSet::new();
    let mut vertical: BTreeSet<(usize, usize, i64, i64)> = BTreeSet::new();
    for &((layer, m0, k0), (_, m1, k1), net) in edges {
        if k0 == k1 {
            horizontal.insert((layer, net, k0, m0.min(m1)));
        } else {
            vertical.insert((layer, net, m0, k0.min(k1)));
        }
    }
    let mut runs = Vec::new();
    for (layer, net, k, from, to) in join_runs(&horizontal) {
        runs.push((layer, net, (from, k), (to, k)));
    }
    for (layer, net, m, from, to) in join_runs(&vertical) {
        runs.push((layer, net, (m, from), (m, to)));
    }
    runs
}

fn join_runs(steps: &BTreeSet<(usize, usize, i64, i64)>) -> Vec<(usize, usize, i64, i64, i64)> {
    let mut runs: Vec<(usize, usize, i64, i64, i64)> = Vec::new();
    for &(layer, net, line, start) in steps {
        match runs.last_mut() {
            Some(run) if run.0 == layer && run.1 == net && run.2 == line && run.4 == start => run.4 = start + 1,
            _ => runs.push((layer, net, line, start, start + 1)),
        }
    }
    runs
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template;
    use std::path::Path;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn build_source(relative: &str) -> Drawn {
        let template = template::load(&root().join("template/yolt12t.toml")).unwrap();
        let cell = netlist::read_cell(&root().join(relative)).unwrap();
        build(&cell, &template).unwrap()
    }

    fn port<'a>(drawn: &'a Drawn, name: &str) -> &'a Port {
        drawn.ports.iter().find(|port| port.name == name).unwrap()
    }

    // X: the nfet (W 0.84) has 0.28 um of drain beside its gate, and the two pfet fingers (W 0.63 each) share
    // one drain 0.31 um wide between their gates, so 0.84 * 0.28 + 0.63 * 0.31 = 0.4305 um2.
    #[test]
    fn shared_drain_counts_once() {
        let drawn = build_source("tests/cases/sch/test_buf.sp");
        assert_eq!(port(&drawn, "X").diff_area_nm2, 840 * 280 + 630 * 310);
        assert_eq!(port(&drawn, "A").diff_area_nm2, 0);
        assert_eq!(port(&drawn, "A").gate_area_nm2, (640 + 420) * 150);
    }

    #[test]
    fn directions_follow_the_port_table() {
        let text = ".subckt yolt__tgate D GATE VGND VNB VPB VPWR Y\n\
            XMN D GATE Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n\
            XMP D gate_b Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15\n\
            XMPI gate_b GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15\n\
            XMNI gate_b GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n";
        let cell = netlist::parse_cell(Path::new("tests/tgate.sp"), text).unwrap();
        let ports = classify_ports(&cell).unwrap();
        let direction = |name: &str| ports.iter().find(|port| port.name == name).unwrap().direction;
        assert_eq!(direction("D"), Direction::Input);
        assert_eq!(direction("GATE"), Direction::Input);
        assert_eq!(direction("Y"), Direction::Output);
        assert_eq!(direction("VPB"), Direction::Inout);

        let mut renamed = cell.clone();
        renamed.ports[0] = "DATA".to_string();
        let error = classify_ports(&renamed).unwrap_err();
        assert!(error.message.contains("port DATA is not in the port table"), "{}", error);
    }
}
