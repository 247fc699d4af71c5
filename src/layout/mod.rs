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
    pub minimum_breaks: usize,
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
        minimum_breaks: 0,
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
    left: String,
    right: String,
    bottom: i64,
    top: i64,
}

impl PlacedFinger {
    fn left_half(&self) -> i64 {
        self.finger.length_nm / 2
    }

    fn right_half(&self) -> i64 {
        self.finger.length_nm - self.finger.length_nm / 2
    }
}

#[derive(Debug, Clone)]
struct PlacedColumn {
    gate: String,
    gate_column: i64,
    reach: i64,
    widened: i64,
    shift: i64,
    p: Option<PlacedFinger>,
    n: Option<PlacedFinger>,
    contact_row: i64,
}

impl PlacedColumn {
    fn left_contact(&self) -> i64 {
        self.gate_column - self.reach - self.widened
    }

    fn right_contact(&self) -> i64 {
        self.gate_column + self.reach
    }

    fn finger(&self, row: usize) -> Option<&PlacedFinger> {
        if row == 0 {
            self.p.as_ref()
        } else {
            self.n.as_ref()
        }
    }

    fn finger_mut(&mut self, row: usize) -> Option<&mut PlacedFinger> {
        if row == 0 {
            self.p.as_mut()
        } else {
            self.n.as_mut()
        }
    }

    fn gate_net(&self) -> String {
        self.gate.clone()
    }
}

#[derive(Debug, Clone)]
struct Contact {
    polarity: Polarity,
    column: i64,
    net: String,
    widths: Vec<i64>,
}

fn row_index(polarity: Polarity) -> usize {
    match polarity {
        Polarity::P => 0,
        Polarity::N => 1,
    }
}

fn round_up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

fn round_down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

// Half the side of a diffusion contact with its licon.5a enclosure
fn contact_side(template: &Template) -> i64 {
    template.get("licon_diff_enclosure") + template.get("licon_width") / 2
}

// Node columns from a gate to its contacts: licon.11 to the licon and poly.7 to the diffusion's end.
fn reach(length_nm: i64, template: &Template) -> i64 {
    let half = (length_nm + 1) / 2;
    let licon = template.get("licon_width") / 2 + template.get("licon_gate_spacing") + half;
    let overhang = template.get("diff_overhang") + half - contact_side(template);
    let node = template.node_x();
    (licon.max(overhang) + node - 1) / node
}

// Contacts sit on node columns a reach either side of each gate; columns share a contact where the nets allow.
// A widened column keeps one more node on its left.
fn place(columns: &[Column], template: &Template, widen: &BTreeSet<usize>) -> Result<(Vec<PlacedColumn>, usize)> {
    let side = contact_side(template);
    let spacing = template.get("diff_spacing");
    let pad_clearance = template.get("licon_width") + 2 * template.get("licon_poly_enclosure") + template.get("poly_spacing");
    let mut last: [Option<(i64, String)>; 2] = [None, None];
    let mut placed: Vec<PlacedColumn> = Vec::new();
    let mut breaks = 0;

    for (index, column) in columns.iter().enumerate() {
        let length = [&column.p, &column.n].into_iter().flatten().map(|finger| finger.length_nm).max().unwrap();
        let reach = reach(length, template);
        let mut fingers: [Option<(Finger, String, String)>; 2] = [None, None];
        for (row, finger) in [&column.p, &column.n].into_iter().enumerate() {
            if let Some(finger) = finger {
                fingers[row] = Some((finger.clone(), finger.source.clone(), finger.drain.clone()));
            }
        }

        let widened = if widen.contains(&index) { 1 } else { 0 };
        let mut gate = match placed.last() {
            None => 2 + reach,
            Some(previous) => previous.right_contact() + reach + widened,
        };
        loop {
            let fits = (0..2).all(|row| match (&fingers[row], &last[row]) {
                (Some((_, left, _)), Some((contact, net))) => {
                    (*contact == gate - reach - widened && net == left)
                        || template.x_of(gate - reach) - side >= template.x_of(*contact) + side + spacing
                }
                _ => true,
            });
            if fits {
                break;
            }
            gate += 1;
        }
        // a column where any row starts a new island of diffusion is one break
        let starts_island = (0..2).any(|row| match (&fingers[row], &last[row]) {
            (Some((_, left, _)), Some((contact, net))) => !(*contact == gate - reach - widened && net == left),
            _ => false,
        });
        if starts_island {
            breaks += 1;
        }

        let mut result = PlacedColumn { gate: column.gate.clone(), gate_column: gate, reach, widened, shift: 0, p: None, n: None, contact_row: 0 };
        for row in 0..2 {
            if let Some((finger, left, right)) = fingers[row].take() {
                last[row] = Some((gate + reach, right.clone()));
                let placed_finger = PlacedFinger { finger, left, right, bottom: 0, top: 0 };
                if row == 0 {
                    result.p = Some(placed_finger);
                } else {
                    result.n = Some(placed_finger);
                }
            }
        }

        // gate pads closer than poly.2 alternate rows
        let (low_row, high_row) = (template.get("gate_contact_n"), template.get("gate_contact_p"));
        result.contact_row = match placed.last() {
            Some(previous)
                if template.x_of(gate - previous.gate_column) < pad_clearance && previous.contact_row == low_row =>
            {
                high_row
            }
            _ => low_row,
        };
        placed.push(result);
    }
    Ok((placed, breaks))
}

// Licon rows of a contact whose diffusion spans bottom to top, every other row from the chosen end.
fn licon_rows(template: &Template, polarity: Polarity, bottom: i64, top: i64, from_inner: bool) -> Vec<i64> {
    let half = template.get("licon_width") / 2;
    let end = template.get("licon_diff_enclosure_end");
    let (low, high) = match polarity {
        Polarity::N => (template.get("n_contact_low"), template.get("n_contact_high")),
        Polarity::P => (template.get("p_contact_low"), template.get("p_contact_high")),
    };
    let mut rows: Vec<i64> = (low..=high)
        .filter(|k| {
            let y = template.y_of(*k);
            y - half >= bottom + end && y + half <= top - end
        })
        .collect();
    let inner_first = (polarity == Polarity::N) == from_inner;
    if inner_first {
        rows.reverse();
    }
    let mut chosen: Vec<i64> = rows.iter().copied().step_by(2).collect();
    chosen.sort_unstable();
    chosen
}

// Every finger of a row shares the edge nearer the gate pads; the edge keeps the most contacts, then the
// shortest gates.
fn row_edge(template: &Template, polarity: Polarity, contacts: &[&Contact]) -> Option<i64> {
    let widest = contacts.iter().flat_map(|contact| contact.widths.iter().copied()).max()?;
    let (bottom, top) = match polarity {
        Polarity::N => (template.get("nrow_bottom"), template.get("nrow_top")),
        Polarity::P => (template.get("prow_bottom"), template.get("prow_top")),
    };
    let grid = netlist::GRID_NM;
    let edges: Vec<i64> = match polarity {
        Polarity::N => (0..).map(|step| top - step * grid).take_while(|edge| edge - widest >= bottom).collect(),
        Polarity::P => (0..).map(|step| bottom + step * grid).take_while(|edge| edge + widest <= top).collect(),
    };
    let mut best: Option<(usize, i64)> = None;
    for edge in edges {
        let count: usize = contacts
            .iter()
            .map(|contact| {
                let narrowest = *contact.widths.iter().min().unwrap();
                let (low, high) = match polarity {
                    Polarity::N => (edge - narrowest, edge),
                    Polarity::P => (edge, edge + narrowest),
                };
                licon_rows(template, polarity, low, high, true).len()
            })
            .sum();
        if best.map_or(true, |(most, _)| count > most) {
            best = Some((count, edge));
        }
    }
    best.map(|(_, edge)| edge)
}

// Gate shifts in nm: neighbours of unequal height that share a contact need poly.7 on the taller one's diffusion
// and poly.4 from its notch to the shorter one's gate; licon.11 and poly.7 bound each shift.
// An unreachable notch names the column to widen.
fn shifts(placed: &[PlacedColumn], template: &Template) -> std::result::Result<Vec<i64>, usize> {
    let side = contact_side(template);
    let licon_reach = template.get("licon_width") / 2 + template.get("licon_gate_spacing");
    let overhang = template.get("diff_overhang");
    let notch = overhang + template.get("poly_diff_spacing");
    let grid = netlist::GRID_NM;
    let mut lower = Vec::new();
    let mut upper = Vec::new();
    for column in placed {
        let to_left = template.x_of(column.gate_column - column.left_contact());
        let to_right = template.x_of(column.right_contact() - column.gate_column);
        let mut low = i64::MIN;
        let mut high = i64::MAX;
        for finger in [&column.p, &column.n].into_iter().flatten() {
            low = low.max(finger.left_half() + licon_reach - to_left).max(finger.left_half() + overhang - side - to_left);
            high = high.min(to_right - licon_reach - finger.right_half()).min(to_right + side - overhang - finger.right_half());
        }
        lower.push(round_up(low, grid));
        upper.push(round_down(high, grid));
    }
    let mut gaps: Vec<Option<i64>> = Vec::new();
    for pair in placed.windows(2) {
        let (left, right) = (&pair[0], &pair[1]);
        let mut gap: Option<i64> = None;
        if left.right_contact() == right.left_contact() {
            for row in 0..2 {
                if let (Some(a), Some(b)) = (left.finger(row), right.finger(row)) {
                    if (a.bottom, a.top) != (b.bottom, b.top) {
                        let between = template.x_of(right.gate_column) - b.left_half() - template.x_of(left.gate_column) - a.right_half();
                        let need = round_up(notch - between, grid);
                        gap = Some(gap.map_or(need, |known| known.max(need)));
                    }
                }
            }
        }
        gaps.push(gap);
    }

    // least shifts from the left, then each pulled towards zero from the right
    let count = placed.len();
    let mut least = vec![0; count];
    for index in 0..count {
        least[index] = lower[index];
        if index > 0 {
            if let Some(gap) = gaps[index - 1] {
                least[index] = least[index].max(least[index - 1] + gap);
            }
        }
        if least[index] > upper[index] {
            return Err(index);
        }
    }
    let mut shift = vec![0; count];
    for index in (0..count).rev() {
        let mut value = least[index].max(0.min(upper[index]));
        if index + 1 < count {
            if let Some(gap) = gaps[index] {
                value = value.min(shift[index + 1] - gap);
            }
        }
        shift[index] = value;
    }
    Ok(shift)
}

// ---------------------------------------------------------------------------
// Ordering
// ---------------------------------------------------------------------------

// Stages: devices joined through drain and source nets other than the rails, or p and n devices on one gate net,
// in order of their first device.
pub fn stages(cell: &Cell) -> Vec<Vec<usize>> {
    let count = cell.devices.len();
    let mut group: Vec<usize> = (0..count).collect();
    fn root(group: &mut Vec<usize>, index: usize) -> usize {
        let mut index = index;
        while group[index] != index {
            group[index] = group[group[index]];
            index = group[index];
        }
        index
    }
    for a in 0..count {
        for b in a + 1..count {
            let (first, second) = (&cell.devices[a], &cell.devices[b]);
            let shared = [&first.drain, &first.source]
                .iter()
                .any(|net| *net != "VPWR" && *net != "VGND" && (**net == second.drain || **net == second.source));
            let paired = first.polarity != second.polarity && first.gate == second.gate;
            if shared || paired {
                let (x, y) = (root(&mut group, a), root(&mut group, b));
                group[x.max(y)] = x.min(y);
            }
        }
    }
    let mut stages: Vec<Vec<usize>> = Vec::new();
    let mut roots: Vec<usize> = Vec::new();
    for index in 0..count {
        let top = root(&mut group, index);
        match roots.iter().position(|known| *known == top) {
            Some(position) => stages[position].push(index),
            None => {
                roots.push(top);
                stages.push(vec![index]);
            }
        }
    }
    stages
}

// Folded fingers of each stage in rows, ordered so that both networks share one gate order with the fewest
// diffusion breaks; ties go to the narrowest placement.
fn arrange(cell: &Cell, template: &Template, n_row: i64, p_row: i64) -> Result<order::Ordering> {
    let mut grouped = Vec::new();
    for stage in stages(cell) {
        let mut fingers = Vec::new();
        for index in stage {
            let device = &cell.devices[index];
            let row = if device.polarity == Polarity::N { n_row } else { p_row };
            fingers.extend(fold::fold(device, row)?);
        }
        grouped.push(order::rows(fingers));
    }
    let drawn = |columns: &[Column]| -> Result<(usize, i64)> {
        let (placed, breaks) = place(columns, template, &BTreeSet::new())?;
        Ok((breaks, placed.iter().map(|column| column.right_contact()).max().unwrap_or(0)))
    };
    order::order(&grouped, &drawn).map_err(|error| Error::new(format!("{}: {}", cell.name, error)))
}

// A cell drawn with more diffusion breaks than its ordering found is refused.
pub fn check_breaks(cell: &str, drawn: usize, minimum: usize) -> Result<()> {
    if drawn > minimum {
        return Err(Error::new(format!("{}: {} diffusion breaks drawn where the ordering step found {}", cell, drawn, minimum)));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Wiring
// ---------------------------------------------------------------------------

enum Wiring {
    Fixed(Error),
    Route(Error),
}

type Stack = (Contact, Vec<i64>, bool);

// Contact stacks and gate pads on the grid, then routes and pins.
#[allow(clippy::too_many_arguments)]
fn wire(
    cell: &Cell,
    template: &Template,
    placed: &[PlacedColumn],
    contacts: &BTreeMap<(usize, i64), Contact>,
    extents: &dyn Fn(usize, i64) -> (i64, i64),
    names: &[String],
    ports: &[Port],
    grid: &mut Grid,
    strap_limit: usize,
) -> std::result::Result<(Vec<Stack>, Vec<(String, Node)>), Wiring> {
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let rows = grid.rows;
    let columns_on_grid = grid.columns;
    let mut groups: BTreeMap<usize, Vec<Vec<Node>>> = BTreeMap::new();
    let mut stacks: Vec<Stack> = Vec::new();
    for contact in contacts.values() {
        let rail = match contact.polarity {
            Polarity::N => "VGND",
            Polarity::P => "VPWR",
        };
        let strapped = contact.net == rail;
        let (bottom, top) = extents(row_index(contact.polarity), contact.column);
        let mut rows_of_licons = licon_rows(template, contact.polarity, bottom, top, !strapped);
        if rows_of_licons.is_empty() {
            return Err(Wiring::Fixed(Error::new(format!("{}: no room for a contact on net {}", cell.name, contact.net))));
        }
        if strapped && rows_of_licons.len() > strap_limit {
            match contact.polarity {
                Polarity::N => rows_of_licons.truncate(strap_limit),
                Polarity::P => {
                    rows_of_licons.drain(..rows_of_licons.len() - strap_limit);
                }
            }
        }
        let first = rows_of_licons[0];
        let last = *rows_of_licons.last().unwrap();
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
            grid.occupy(*node, net).map_err(Wiring::Fixed)?;
        }
        if !strapped {
            groups.entry(net).or_default().push(nodes);
        }
        stacks.push((contact.clone(), rows_of_licons, strapped));
    }
    for column in placed {
        let net = id(&column.gate_net());
        let nodes: Vec<Node> = (column.contact_row - 1..=column.contact_row + 1).map(|k| (LI1, column.gate_column, k)).collect();
        for node in &nodes {
            grid.occupy(*node, net).map_err(Wiring::Fixed)?;
        }
        groups.entry(net).or_default().push(nodes);
    }
    for (supply, k) in [("VGND", 0), ("VPWR", rows)] {
        let net = id(supply);
        if let Some(list) = groups.get_mut(&net) {
            list.insert(0, (1..=columns_on_grid).map(|m| (LI1, m, k)).collect());
        }
    }

    // route, most terminals first
    let mut order: Vec<(usize, Vec<Vec<Node>>)> = groups.into_iter().collect();
    order.sort_by_key(|(net, list)| (std::cmp::Reverse(list.len()), names[*net].clone()));
    for (net, list) in &order {
        grid.route(*net, &names[*net], list).map_err(Wiring::Route)?;
    }

    // pins on track crossings
    let mut pins: Vec<(String, Node)> = Vec::new();
    for port in ports {
        if port.usage != Usage::Signal {
            continue;
        }
        let net = id(&port.name);
        if grid.nodes_of(net).is_empty() {
            return Err(Wiring::Fixed(Error::new(format!("{}: port {} reaches no metal", cell.name, port.name))));
        }
        let covered: BTreeSet<Node> = grid.nodes_of(net).into_iter().collect();
        let node = grid.pin(net, &port.name, &|m, k| m % 2 == 1 && k % 2 == 1, &covered).map_err(Wiring::Route)?;
        pins.push((port.name.clone(), node));
    }
    Ok((stacks, pins))
}

// ---------------------------------------------------------------------------
// Core cells
// ---------------------------------------------------------------------------

fn build_core(cell: &Cell, template: &Template) -> Result<Drawn> {
    if cell.devices.is_empty() {
        return Err(Error::new(format!("{}: a core cell needs devices", cell.path.display())));
    }
    let t = |name: &str| template.get(name);
    let n_row = t("nrow_top") - t("nrow_bottom");
    let p_row = t("prow_top") - t("prow_bottom");

    // fold and order
    let ordering = arrange(cell, template, n_row, p_row)?;
    let columns = ordering.columns.clone();

    // placement, widening a junction where no gate shift reaches its notch
    let mut widen: BTreeSet<usize> = BTreeSet::new();
    let (placed, breaks, contacts) = loop {
        let (mut placed, breaks) = place(&columns, template, &widen)?;

        // contacts on diffusion
        let mut contacts: BTreeMap<(usize, i64), Contact> = BTreeMap::new();
        for column in &placed {
            for finger in [&column.p, &column.n].into_iter().flatten() {
                let row = row_index(finger.finger.polarity);
                for (node, net) in [(column.left_contact(), &finger.left), (column.right_contact(), &finger.right)] {
                    let entry = contacts.entry((row, node)).or_insert(Contact {
                        polarity: finger.finger.polarity,
                        column: node,
                        net: net.clone(),
                        widths: Vec::new(),
                    });
                    if &entry.net != net {
                        return Err(Error::new(format!("{}: contact column {} joins {} and {}", cell.name, node, entry.net, net)));
                    }
                    entry.widths.push(finger.finger.width_nm);
                }
            }
        }

        // vertical: a common edge for each row, fingers hanging from it
        for polarity in [Polarity::P, Polarity::N] {
            let row = row_index(polarity);
            let in_row: Vec<&Contact> = contacts.values().filter(|contact| contact.polarity == polarity).collect();
            let Some(edge) = row_edge(template, polarity, &in_row) else { continue };
            for column in placed.iter_mut() {
                if let Some(finger) = column.finger_mut(row) {
                    let width = finger.finger.width_nm;
                    (finger.bottom, finger.top) = match polarity {
                        Polarity::N => (edge - width, edge),
                        Polarity::P => (edge, edge + width),
                    };
                }
            }
        }
        match shifts(&placed, template) {
            Ok(shift) => {
                for (column, value) in placed.iter_mut().zip(&shift) {
                    column.shift = *value;
                }
                break (placed, breaks, contacts);
            }
            Err(index) if widen.insert(index) => {}
            Err(index) => {
                return Err(Error::new(format!(
                    "{}: fingers of unequal width share the contact at node column {}, and no gate shift within licon.11 gives poly.7 and poly.4 at its notch",
                    cell.name,
                    placed[index].left_contact()
                )))
            }
        }
    };

    // size
    let side = contact_side(template);
    let last_contact = placed.iter().map(|column| column.right_contact()).max().unwrap();
    let needed = template.x_of(last_contact) + side + t("diff_side_margin");
    let sites = (needed + template.site_width() - 1) / template.site_width();
    check_breaks(&cell.name, breaks, ordering.minimum)?;
    let mut drawn = frame(cell, template, sites)?;
    drawn.breaks = breaks;
    drawn.minimum_breaks = ordering.minimum;
    let width = drawn.width;
    let height = drawn.height;

    let extents = |row: usize, node: i64| -> (i64, i64) {
        let mut span = (i64::MIN, i64::MAX);
        for column in &placed {
            if let Some(finger) = column.finger(row) {
                if column.left_contact() == node || column.right_contact() == node {
                    span = (span.0.max(finger.bottom), span.1.min(finger.top));
                }
            }
        }
        span
    };

    // nets
    let mut names: Vec<String> = cell.ports.clone();
    for net in cell.inner_nets() {
        names.push(net);
    }
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let rows = height / template.node_y();
    let columns_on_grid = 2 * sites - 1;
    // a rail's own net may step onto the node beside it; the clearance keeps every other net a node further
    let mut grid = Grid::new(columns_on_grid, rows, [(1, rows - 1), (3, rows - 3)]);
    grid.names = names.clone();
    for m in 1..=columns_on_grid {
        grid.occupy((LI1, m, 0), id("VGND"))?;
        grid.occupy((LI1, m, rows), id("VPWR"))?;
        for k in [0, 1] {
            grid.occupy((MET1, m, k), id("VGND"))?;
            grid.occupy((MET1, m, rows - k), id("VPWR"))?;
        }
    }

    // fixed li1 and routes; where the wiring fails, straps to the rails give up contacts to free the grid
    let licon = t("licon_width");
    let half = licon / 2;
    let most = contacts.values().map(|contact| {
        let (bottom, top) = extents(row_index(contact.polarity), contact.column);
        licon_rows(template, contact.polarity, bottom, top, true).len()
    });
    let most = most.max().unwrap_or(1);
    let mut wired = None;
    let mut failure = None;
    for strap_limit in (1..=most).rev() {
        let mut attempt = grid.clone();
        match wire(cell, template, &placed, &contacts, &extents, &names, &drawn.ports, &mut attempt, strap_limit) {
            Ok((stacks, pins)) => {
                wired = Some((attempt, stacks, pins));
                break;
            }
            Err(Wiring::Route(error)) => failure = Some(error),
            Err(Wiring::Fixed(error)) => return Err(error),
        }
    }
    let Some((grid, stacks, pins)) = wired else {
        return Err(Error::new(format!("{}: {}", cell.name, failure.unwrap())));
    };

    // diffusion: a finger taller than its neighbour across a shared contact is notched poly.4 short of that
    // neighbour's gate
    let endcap = t("poly_endcap");
    let notch_spacing = t("poly_diff_spacing");
    let mut diffusion: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for (index, column) in placed.iter().enumerate() {
        let x = template.x_of(column.gate_column) + column.shift;
        for finger in [&column.p, &column.n].into_iter().flatten() {
            let row = row_index(finger.finger.polarity);
            let (bottom, top) = (finger.bottom, finger.top);
            let gate_left = x - finger.left_half();
            let gate_right = x + finger.right_half();
            let mut left = template.x_of(column.left_contact()) - side;
            let mut right = template.x_of(column.right_contact()) + side;
            let mut pieces: Vec<Rect> = Vec::new();
            let neighbours = [
                (index.checked_sub(1).map(|before| &placed[before]), true),
                (placed.get(index + 1), false),
            ];
            for (neighbour, on_left) in neighbours {
                let Some(other) = neighbour else { continue };
                let shared = if on_left {
                    other.right_contact() == column.left_contact()
                } else {
                    other.left_contact() == column.right_contact()
                };
                let Some(partner) = other.finger(row).filter(|_| shared) else { continue };
                if partner.bottom <= bottom && partner.top >= top {
                    continue;
                }
                let other_x = template.x_of(other.gate_column) + other.shift;
                let (low, high) = (bottom.max(partner.bottom), top.min(partner.top));
                if on_left {
                    let notch = other_x + partner.right_half() + notch_spacing;
                    if gate_left - notch < t("diff_overhang") {
                        return Err(Error::new(format!("{}: the notch beside gate {} leaves less than poly.7", cell.name, finger.finger.device)));
                    }
                    pieces.push(Rect::new(left, low, notch, high));
                    left = left.max(notch);
                } else {
                    let notch = other_x - partner.left_half() - notch_spacing;
                    if notch - gate_right < t("diff_overhang") {
                        return Err(Error::new(format!("{}: the notch beside gate {} leaves less than poly.7", cell.name, finger.finger.device)));
                    }
                    pieces.push(Rect::new(notch, low, right, high));
                    right = right.min(notch);
                }
            }
            pieces.push(Rect::new(left, bottom, right, top));
            for piece in &pieces {
                drawn.add(Layer::Diff, *piece, None);
                if piece.x0 < gate_left {
                    diffusion.entry(finger.left.clone()).or_default().push(Rect::new(piece.x0, piece.y0, piece.x1.min(gate_left), piece.y1));
                }
                if piece.x1 > gate_right {
                    diffusion.entry(finger.right.clone()).or_default().push(Rect::new(piece.x0.max(gate_right), piece.y0, piece.x1, piece.y1));
                }
            }
        }
    }

    // poly: gates, the stripe to the pad, the pad and its contact
    for column in &placed {
        let node_x = template.x_of(column.gate_column);
        let x = node_x + column.shift;
        let contact_y = template.y_of(column.contact_row);
        let gate_net = column.gate_net();
        // each stripe keeps its gate's length up to the pad, so that no notch opens under poly.2
        for finger in [&column.p, &column.n].into_iter().flatten() {
            let (bottom, top) = (finger.bottom, finger.top);
            drawn.add(Layer::Poly, Rect::new(x - finger.left_half(), bottom - endcap, x + finger.right_half(), top + endcap), Some(&gate_net));
            let stripe = finger.finger.length_nm.max(t("poly_width"));
            let inner = match finger.finger.polarity {
                Polarity::N => top + endcap,
                Polarity::P => bottom - endcap,
            };
            drawn.add(Layer::Poly, Rect::new(x - stripe / 2, inner, x + stripe - stripe / 2, contact_y), Some(&gate_net));
        }
        drawn.add(
            Layer::Poly,
            Rect::centred(node_x, contact_y, licon + 2 * t("licon_poly_enclosure"), licon + 2 * t("licon_poly_enclosure_end")),
            Some(&gate_net),
        );
        drawn.add(Layer::Licon, Rect::centred(node_x, contact_y, licon, licon), Some(&gate_net));
        let node_y = template.node_y();
        drawn.add(Layer::Li1, Rect::new(node_x - half, contact_y - node_y - half, node_x + half, contact_y + node_y + half), Some(&gate_net));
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
        let (pad_x, pad_y) = ((mcon + 2 * end_enclosure) / 2, (mcon + 2 * enclosure) / 2);
        drawn.add(Layer::Met1, Rect::new(x - pad_x, y - pad_y, x + pad_x, y + pad_y), Some(&names[net]));

        // a wire of the net on the next node leaves a notch beside the wider pad, so the pad reaches over to it
        for (dm, dk) in [(-1, 0), (1, 0), (0, -1), (0, 1)] {
            if grid.occupant((MET1, m + dm, k + dk)) != Some(net) {
                continue;
            }
            let (to_x, to_y) = (template.x_of(m + dm), template.y_of(k + dk));
            let rect = if dk == 0 {
                Rect::new(x, y - pad_y, to_x, y + pad_y)
            } else {
                Rect::new(x - pad_x, y, x + pad_x, to_y)
            };
            drawn.add(Layer::Met1, rect, Some(&names[net]));
        }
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

    fn kit_template() -> Template {
        template::load(&root().join("template/yolt12t.toml")).unwrap()
    }

    // licon.11 gives one node up to L = 0.19 um (85 + 50 + 95 = 230 nm); poly.7 never binds first.
    #[test]
    fn reach_follows_the_gate_length() {
        let template = kit_template();
        for (length, expected) in [(150, 1), (190, 1), (195, 2), (250, 2), (500, 2), (650, 2), (655, 3), (1000, 3)] {
            assert_eq!(reach(length, &template), expected, "L = {} nm", length);
        }
    }

    // With the contact rows one node closer to a gate pad than li.3 allows, a stack meets the pad by name.
    #[test]
    fn a_contact_row_past_li3_fails_by_name() {
        let mut template = kit_template();
        template.derived.get_mut("n_contact_high").unwrap().value += 1;
        let cell = netlist::read_cell(&root().join("tests/cases/layout/yolt__stress_full_finger.sp")).unwrap();
        let error = build(&cell, &template).unwrap_err();
        assert!(error.message.contains("li1 spacing (li.3)") && error.message.contains("net A"), "{}", error);
        assert!(build(&cell, &kit_template()).is_ok());

        // the p pad serves the second of two neighbouring gates
        let mut template = kit_template();
        template.derived.get_mut("p_contact_low").unwrap().value -= 1;
        let cell = netlist::read_cell(&root().join("tests/cases/layout/yolt__stress_two_fingers.sp")).unwrap();
        let error = build(&cell, &template).unwrap_err();
        assert!(error.message.contains("li1 spacing (li.3)") && error.message.contains("net A"), "{}", error);
        assert!(build(&cell, &kit_template()).is_ok());
    }

    fn gates(drawn: &Drawn, diffusion: &[Rect]) -> Vec<Rect> {
        drawn
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Poly)
            .map(|shape| shape.rect)
            .filter(|poly| diffusion.iter().any(|diff| diff.x0 < poly.x1 && poly.x0 < diff.x1 && diff.y0 < poly.y1 && poly.y0 < diff.y1))
            .collect()
    }

    // Fingers of 0.65 and 0.42 um share the contact between gates A and B: the taller diffusion stops poly.4 short
    // of gate B's poly wherever it reaches past B's diffusion, and still runs poly.7 past gate A.
    #[test]
    fn unequal_fingers_share_a_notched_contact() {
        let drawn = build_source("tests/cases/layout/yolt__stress_shared_unequal.sp");
        let n_top = kit_template().get("nrow_top");
        let diffusion: Vec<Rect> = drawn.shapes.iter().filter(|shape| shape.layer == Layer::Diff && shape.rect.y1 <= n_top).map(|shape| shape.rect).collect();
        let mut gate_rects = gates(&drawn, &diffusion);
        gate_rects.sort_by_key(|rect| rect.x0);
        let (gate_a, gate_b) = (gate_rects[0], gate_rects[1]);
        let narrow_bottom = gate_b.y0 + 130;
        let notched: Vec<&Rect> = diffusion.iter().filter(|rect| rect.y0 < narrow_bottom).collect();
        assert!(!notched.is_empty());
        for rect in notched {
            assert!(gate_b.x0 - rect.x1 >= 75, "{:?} is within poly.4 of gate B at {}", rect, gate_b.x0);
            if rect.x0 < gate_a.x0 {
                assert!(rect.x1 - gate_a.x1 >= 250, "{:?} leaves less than poly.7 past gate A at {}", rect, gate_a.x1);
            }
        }
        assert!(gate_b.x0 - gate_a.x1 >= 325, "gates {:?} and {:?}", gate_a, gate_b);
    }

    // Three unequal contacts in a row leave no shift for the third notch within licon.11, so its junction is
    // widened by one node; the others keep the two-node pitch.
    #[test]
    fn a_tapered_stack_widens_one_junction() {
        let drawn = build_source("tests/cases/layout/yolt__stress_tapered_stack.sp");
        let n_top = kit_template().get("nrow_top");
        let diffusion: Vec<Rect> = drawn.shapes.iter().filter(|shape| shape.layer == Layer::Diff && shape.rect.y1 <= n_top).map(|shape| shape.rect).collect();
        let mut centres: Vec<i64> = gates(&drawn, &diffusion).iter().map(|rect| (rect.x0 + rect.x1) / 2).collect();
        centres.sort_unstable();
        let pitches: Vec<i64> = centres.windows(2).map(|pair| pair[1] - pair[0]).collect();
        assert_eq!(pitches.len(), 3);
        assert_eq!(pitches.iter().filter(|pitch| **pitch > 600).count(), 1, "{:?}", pitches);
        for pitch in pitches {
            assert!(pitch - 150 >= 325, "{} nm between gate centres", pitch);
        }
    }

    // The two-stage buffer built 7 sites wide as written and 5 with its first stage's drain and source swapped.
    #[test]
    fn both_spellings_build_alike() {
        let template = kit_template();
        let text = std::fs::read_to_string(root().join("tests/cases/sch/test_buf.sp")).unwrap();
        let swapped = text
            .replace("XMP0 mid A VPWR VPB", "XMP0 VPWR A mid VPB")
            .replace("XMN0 mid A VGND VNB", "XMN0 VGND A mid VNB");
        assert_ne!(swapped, text);
        let built: Vec<Drawn> = [text, swapped]
            .iter()
            .map(|text| build(&netlist::parse_cell(Path::new("tests/test_buf.sp"), text).unwrap(), &template).unwrap())
            .collect();
        assert_eq!(built[0].width, built[1].width);
        assert_eq!(built[0].breaks, built[1].breaks);
        assert_eq!(built[0].width, 5 * 460);
        assert_eq!(built[0].breaks, 0);
    }

    // Each network of tests/cases/order/ states its minimum, counted by hand, on a '* minimum:' line.
    #[test]
    fn orderings_meet_the_hand_counts() {
        let template = kit_template();
        let folder = root().join("tests/cases/order");
        let mut checked = 0;
        for entry in std::fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap();
            let Some(line) = text.lines().find(|line| line.starts_with("* minimum:")) else { continue };
            let expected: usize = line["* minimum:".len()..].split_whitespace().next().unwrap().parse().unwrap();
            let cell = netlist::read_cell(&path).unwrap();
            let drawn = build(&cell, &template).unwrap_or_else(|error| panic!("{}: {}", path.display(), error));
            assert_eq!(drawn.minimum_breaks, expected, "{}", path.display());
            assert_eq!(drawn.breaks, expected, "{}", path.display());
            checked += 1;
        }
        assert_eq!(checked, 8);
    }

    #[test]
    fn one_break_over_the_minimum_fails() {
        let error = check_breaks("yolt__nor2_1", 1, 0).unwrap_err();
        assert!(error.message.contains("yolt__nor2_1: 1 diffusion breaks drawn where the ordering step found 0"), "{}", error);
        assert!(check_breaks("yolt__nor2_1", 2, 1).is_err());
        assert!(check_breaks("yolt__nor2_1", 1, 1).is_ok());
        assert!(check_breaks("yolt__nor2_1", 0, 1).is_ok());
    }

    #[test]
    fn a_stage_past_the_search_bound_fails_by_name() {
        let cell = netlist::read_cell(&root().join("tests/cases/order/too_many_columns.sp")).unwrap();
        let error = build(&cell, &kit_template()).unwrap_err();
        assert!(error.message.contains("a stage of 9 columns") && error.message.contains("more than the 8"), "{}", error);
        let garbled = "* function: Y = !A\n.subckt yolt__order_bad A VGND VNB VPB VPWR Y\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0\n.ends\n";
        let error = netlist::parse_cell(Path::new("tests/cases/order/garbled.sp"), garbled).unwrap_err();
        assert!(error.message.contains("garbled.sp:3"), "{}", error);
    }

    #[test]
    fn stages_join_through_inner_nets() {
        let cell = netlist::read_cell(&root().join("tests/cases/sch/test_buf.sp")).unwrap();
        assert_eq!(stages(&cell), vec![vec![0, 1], vec![2, 3]]);
        let cell = netlist::read_cell(&root().join("tests/cases/layout/yolt__stress_tapered_stack.sp")).unwrap();
        assert_eq!(stages(&cell), vec![(0..8).collect::<Vec<usize>>()]);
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
