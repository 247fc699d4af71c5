// ---------------------------------------------------------------------------
// contact.rs: routing tracks, diffusion contacts and gate pads on the grid
// ---------------------------------------------------------------------------

use super::grid::{Grid, Rules};
use super::place::{extents, licon_rows, Placement};
use super::types::{row_index, Node, Stack, LI1, MET1};
use crate::error::{Error, Result};
use crate::geom::{Rect, Shape};
use crate::netlist::{port_role, Cell, Polarity, PortRole, GRID_NM};
use crate::tech::Layer;
use crate::template::Template;
use std::collections::{BTreeMap, BTreeSet};

// The terminals of one net: groups of fixed nodes to join, and whether the net needs a pin
#[derive(Debug, Clone)]
pub struct Terminals {
    pub net: usize,
    pub groups: Vec<Vec<Node>>,
    pub pin: bool,
}

// ---------------------------------------------------------------------------
// Tracks
// ---------------------------------------------------------------------------

// Vertical tracks: every contact and gate column of the placement and every pin track, with tracks added
// evenly in any gap wider than a routing node.
pub fn tracks(template: &Template, placement: &Placement) -> Vec<i64> {
    let mut xs: BTreeSet<i64> = BTreeSet::new();
    for column in &placement.columns {
        xs.insert(column.gate_x);
    }
    for contact in placement.contacts.values() {
        xs.insert(contact.x);
    }
    for site in 0..placement.sites {
        xs.insert(template.get("pin_x0") + site * template.get("pin_x_pitch"));
    }
    let width = placement.sites * template.site_width();
    let xs: Vec<i64> = xs.into_iter().filter(|x| *x > 0 && *x < width).collect();
    let step = template.node_x();
    let mut tracks = Vec::new();
    for pair in xs.windows(2) {
        let (from, to) = (pair[0], pair[1]);
        tracks.push(from);
        let added = (to - from + step - 1) / step - 1;
        for index in 1..=added {
            let x = from + (to - from) * index / (added + 1);
            tracks.push(x - x.rem_euclid(GRID_NM));
        }
    }
    tracks.extend(xs.last());
    tracks.dedup();
    tracks
}

// Routing grid of the placement with both rails in place on li1 and met1
pub fn grid(template: &Template, placement: &Placement, names: &[String]) -> Result<Grid> {
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let height = template.height();
    let rows = height / template.node_y();
    let t = |name: &str| template.get(name);
    let pins = (t("pin_x0"), t("pin_x_pitch"), t("pin_y0"), t("pin_y_pitch"));
    // a rail's own net may step onto the node beside it; the clearance keeps every other net a node further
    let ranges = [(1, rows - 1), (3, rows - 3)];
    let width = placement.sites * template.site_width();
    let mut grid = Grid::new(tracks(template, placement), rows, template.node_y(), width, ranges, Rules::from_template(template), pins)?;
    grid.names = names.to_vec();
    for i in 0..grid.columns() {
        grid.occupy((LI1, i, 0), id("VGND"))?;
        grid.occupy((LI1, i, rows), id("VPWR"))?;
        for k in [0, 1] {
            grid.occupy((MET1, i, k), id("VGND"))?;
            grid.occupy((MET1, i, rows - k), id("VPWR"))?;
        }
    }
    Ok(grid)
}

fn track(grid: &Grid, x: i64) -> Result<i64> {
    grid.track_of(x).ok_or_else(|| Error::new(format!("no routing track at x = {} nm", x)))
}

// ---------------------------------------------------------------------------
// Fixed shapes on the grid
// ---------------------------------------------------------------------------

// Most licons that any contact strapped to its rail can hold, the first strap limit to try; a lower limit is the
// only one that changes what is drawn.
pub fn most_licons(template: &Template, placement: &Placement) -> usize {
    let most = placement.contacts.values().filter(|contact| contact.net == rail(contact.polarity)).map(|contact| {
        let (bottom, top) = extents(&placement.columns, row_index(contact.polarity), contact.x);
        licon_rows(template, contact.polarity, bottom, top, true).len()
    });
    most.max().unwrap_or(1).max(1)
}

fn rail(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "VGND",
        Polarity::P => "VPWR",
    }
}

// Contact stacks and gate pads on the grid, the terminals of each net and the stacks drawn; a stack strapped to
// its rail keeps at most strap_limit licons.
pub fn fix(cell: &Cell, template: &Template, placement: &Placement, grid: &mut Grid, strap_limit: usize) -> Result<(Vec<Terminals>, Vec<Shape>)> {
    let names = grid.names.clone();
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let rows = grid.rows;
    let mut groups: BTreeMap<usize, Vec<Vec<Node>>> = BTreeMap::new();
    let mut stacks: Vec<Stack> = Vec::new();
    for contact in placement.contacts.values() {
        let strapped = contact.net == rail(contact.polarity);
        let (bottom, top) = extents(&placement.columns, row_index(contact.polarity), contact.x);
        let mut rows_of_licons = licon_rows(template, contact.polarity, bottom, top, !strapped);
        if rows_of_licons.is_empty() {
            return Err(Error::new(format!("{}: no room for a contact on net {}", cell.name, contact.net)));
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
        let (from, to) = match (strapped, contact.polarity) {
            (true, Polarity::N) => (0, last + 1),
            (true, Polarity::P) => (first - 1, rows),
            _ => (first - 1, last + 1),
        };
        let net = id(&contact.net);
        let i = track(grid, contact.x)?;
        let nodes: Vec<Node> = (from..=to).map(|k| (LI1, i, k)).collect();
        for node in &nodes {
            grid.occupy(*node, net)?;
        }
        if !strapped {
            groups.entry(net).or_default().push(nodes);
        }
        stacks.push((contact.clone(), rows_of_licons, strapped));
    }
    for column in &placement.columns {
        for (gate_net, pad_row) in &column.pads {
            let net = id(gate_net);
            let i = track(grid, column.gate_x)?;
            let nodes: Vec<Node> = (pad_row - 1..=pad_row + 1).map(|k| (LI1, i, k)).collect();
            for node in &nodes {
                grid.occupy(*node, net)?;
            }
            groups.entry(net).or_default().push(nodes);
        }
    }

    // the rails are the first group of their nets; signal ports need a pin
    for (supply, k) in [("VGND", 0), ("VPWR", rows)] {
        if let Some(list) = groups.get_mut(&id(supply)) {
            list.insert(0, (0..grid.columns()).map(|i| (LI1, i, k)).collect());
        }
    }
    let mut terminals: Vec<Terminals> = groups.into_iter().map(|(net, groups)| Terminals { net, groups, pin: false }).collect();
    for port in &cell.ports {
        if matches!(port_role(port), Some(PortRole::Input | PortRole::Output)) {
            let net = id(port);
            match terminals.iter_mut().find(|terminal| terminal.net == net) {
                Some(terminal) => terminal.pin = true,
                None => return Err(Error::new(format!("{}: port {} reaches no metal", cell.name, port))),
            }
        }
    }
    Ok((terminals, draw(template, &stacks)))
}

// ---------------------------------------------------------------------------
// Drawing
// ---------------------------------------------------------------------------

// Licons of each stack and its li1, run to the rail where strapped
fn draw(template: &Template, stacks: &[Stack]) -> Vec<Shape> {
    let licon = template.get("licon_width");
    let half = licon / 2;
    let height = template.height();
    let mut shapes = Vec::new();
    for (contact, licon_rows, strapped) in stacks {
        let x = contact.x;
        let net = Some(contact.net.clone());
        for k in licon_rows {
            shapes.push(Shape { layer: Layer::Licon, rect: Rect::centred(x, template.y_of(*k), licon, licon), net: net.clone() });
        }
        let first = template.y_of(licon_rows[0]) - template.node_y() - half;
        let last = template.y_of(*licon_rows.last().unwrap()) + template.node_y() + half;
        let (low, high) = match (strapped, contact.polarity) {
            (true, Polarity::N) => (0, last),
            (true, Polarity::P) => (first, height),
            _ => (first, last),
        };
        shapes.push(Shape { layer: Layer::Li1, rect: Rect::new(x - half, low, x + half, high), net });
    }
    shapes
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use crate::layout::build;
    use crate::layout::tests::{kit_template, root};
    use crate::netlist;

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
}
