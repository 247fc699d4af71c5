// ---------------------------------------------------------------------------
// contact.rs: diffusion contacts and gate pads fixed on the grid
// ---------------------------------------------------------------------------

use super::place::{row_index, PlacedColumn};
use super::route::{Grid, Node, Wiring, LI1, MET1};
use super::Drawn;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::netlist::{Cell, Polarity};
use crate::tech::Layer;
use crate::template::Template;
use std::collections::BTreeMap;

#[derive(Debug, Clone)]
pub(super) struct Contact {
    pub(super) polarity: Polarity,
    pub(super) column: i64,
    pub(super) net: String,
    pub(super) widths: Vec<i64>,
}

// Contacts on diffusion by row and node column
pub(super) type ContactMap = BTreeMap<(usize, i64), Contact>;

// A contact with its licon rows and whether it is strapped to its rail
pub(super) type Stack = (Contact, Vec<i64>, bool);

// Terminal groups of each net for the router
pub(super) type Groups = BTreeMap<usize, Vec<Vec<Node>>>;

// ---------------------------------------------------------------------------
// Contacts on diffusion
// ---------------------------------------------------------------------------

pub(super) fn contacts(cell: &Cell, placed: &[PlacedColumn]) -> Result<ContactMap> {
    let mut contacts: ContactMap = BTreeMap::new();
    for column in placed {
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
    Ok(contacts)
}

// Diffusion every finger on a contact covers, from the highest bottom to the lowest top
pub(super) fn extents(placed: &[PlacedColumn], row: usize, node: i64) -> (i64, i64) {
    let mut span = (i64::MIN, i64::MAX);
    for column in placed {
        if let Some(finger) = column.finger(row) {
            if column.left_contact() == node || column.right_contact() == node {
                span = (span.0.max(finger.bottom), span.1.min(finger.top));
            }
        }
    }
    span
}

// Licon rows of a contact whose diffusion spans bottom to top, every other row from the chosen end.
pub(super) fn licon_rows(template: &Template, polarity: Polarity, bottom: i64, top: i64, from_inner: bool) -> Vec<i64> {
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

// ---------------------------------------------------------------------------
// Fixed shapes on the grid
// ---------------------------------------------------------------------------

// Routing grid of the cell with both rails in place on li1 and met1
pub(super) fn grid(template: &Template, names: &[String], sites: i64, height: i64) -> Result<Grid> {
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let rows = height / template.node_y();
    let columns_on_grid = 2 * sites - 1;
    // a rail's own net may step onto the node beside it; the clearance keeps every other net a node further
    let mut grid = Grid::new(columns_on_grid, rows, [(1, rows - 1), (3, rows - 3)]);
    grid.names = names.to_vec();
    for m in 1..=columns_on_grid {
        grid.occupy((LI1, m, 0), id("VGND"))?;
        grid.occupy((LI1, m, rows), id("VPWR"))?;
        for k in [0, 1] {
            grid.occupy((MET1, m, k), id("VGND"))?;
            grid.occupy((MET1, m, rows - k), id("VPWR"))?;
        }
    }
    Ok(grid)
}

// Contact stacks and gate pads on the grid; a stack strapped to its rail keeps at most strap_limit licons.
pub(super) fn fix(
    cell: &Cell,
    template: &Template,
    placed: &[PlacedColumn],
    contacts: &ContactMap,
    names: &[String],
    grid: &mut Grid,
    strap_limit: usize,
) -> std::result::Result<(Groups, Vec<Stack>), Wiring> {
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let rows = grid.rows;
    let mut groups: Groups = BTreeMap::new();
    let mut stacks: Vec<Stack> = Vec::new();
    for contact in contacts.values() {
        let rail = match contact.polarity {
            Polarity::N => "VGND",
            Polarity::P => "VPWR",
        };
        let strapped = contact.net == rail;
        let (bottom, top) = extents(placed, row_index(contact.polarity), contact.column);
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
        for (gate_net, pad_row) in &column.pads {
            let net = id(gate_net);
            let nodes: Vec<Node> = (pad_row - 1..=pad_row + 1).map(|k| (LI1, column.gate_column, k)).collect();
            for node in &nodes {
                grid.occupy(*node, net).map_err(Wiring::Fixed)?;
            }
            groups.entry(net).or_default().push(nodes);
        }
    }
    Ok((groups, stacks))
}

// ---------------------------------------------------------------------------
// Drawing
// ---------------------------------------------------------------------------

// Licons of each stack and its li1, run to the rail where strapped
pub(super) fn draw(drawn: &mut Drawn, template: &Template, stacks: &[Stack]) {
    let licon = template.get("licon_width");
    let half = licon / 2;
    let height = drawn.height;
    for (contact, licon_rows, strapped) in stacks {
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
