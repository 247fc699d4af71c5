// ---------------------------------------------------------------------------
// place.rs: gate columns, diffusion and poly
// ---------------------------------------------------------------------------

use super::types::{row_index, Column, Contact, ContactMap, Finger, PlacedColumn, PlacedFinger};
use crate::error::{Error, Result};
use crate::geom::{self, Rect, Shape};
use crate::netlist::{self, Cell, Polarity};
use crate::tech::Layer;
use crate::template::Template;
use std::collections::{BTreeMap, BTreeSet};

// A placement: columns on node columns, the breaks drawn, the contacts on diffusion, the width in sites, and the
// diffusion, poly and gate pads drawn with the diffusion area of each net
#[derive(Debug, Clone)]
pub struct Placement {
    pub columns: Vec<PlacedColumn>,
    pub breaks: usize,
    pub contacts: ContactMap,
    pub sites: i64,
    pub shapes: Vec<Shape>,
    pub areas: BTreeMap<String, i64>,
}

// Room added to a placement: whole sites, with the given number of nodes of it on the left
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Room {
    pub sites: i64,
    pub left_nodes: i64,
}

impl Room {
    pub const NONE: Room = Room { sites: 0, left_nodes: 0 };
}

// ---------------------------------------------------------------------------
// Columns
// ---------------------------------------------------------------------------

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
fn place(columns: &[Column], template: &Template, widen: &BTreeSet<usize>, left_nodes: i64) -> Result<(Vec<PlacedColumn>, usize)> {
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

        // a split column's two pads take both pad rows, so it and its right neighbour stand one node further
        // from the column before, still sharing its contact
        let split = column.is_split();
        let beside_split = placed.last().is_some_and(|previous| split || previous.pads.len() > 1);
        let can_share = placed.last().is_some_and(|previous| {
            (0..2).any(|row| matches!((&fingers[row], &last[row]), (Some((_, left, _)), Some((contact, net))) if *contact == previous.right_contact() && net == left))
        });
        let widened = if widen.contains(&index) || (beside_split && can_share) { 1 } else { 0 };
        let mut gate = match placed.last() {
            None => 2 + left_nodes + reach,
            Some(previous) => previous.right_contact() + reach + widened,
        };
        loop {
            let fits = (0..2).all(|row| match (&fingers[row], &last[row]) {
                (Some((_, left, _)), Some((contact, net))) => {
                    (*contact == gate - reach - widened && net == left)
                        || template.x_of(gate - reach - widened) - side >= template.x_of(*contact) + side + spacing
                }
                _ => true,
            });
            // neither neighbour's pad may stand within poly.2 of a split column's
            let pads_clear = match placed.last() {
                Some(previous) if split || previous.pads.len() > 1 => template.x_of(gate - previous.gate_column) >= pad_clearance,
                _ => true,
            };
            if fits && pads_clear {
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

        let mut result = PlacedColumn { gate_column: gate, reach, widened, shift: 0, p: None, n: None, pads: Vec::new() };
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
        result.pads = if split {
            vec![(column.gate(0).to_string(), high_row), (column.gate(1).to_string(), low_row)]
        } else {
            let row = match placed.last() {
                Some(previous)
                    if template.x_of(gate - previous.gate_column) < pad_clearance && previous.pads.iter().any(|(_, k)| *k == low_row) =>
                {
                    high_row
                }
                _ => low_row,
            };
            vec![(column.gate(0).to_string(), row)]
        };
        placed.push(result);
    }
    Ok((placed, breaks))
}

// ---------------------------------------------------------------------------
// Row edges and gate shifts
// ---------------------------------------------------------------------------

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
// Fitting
// ---------------------------------------------------------------------------

// Placement of the ordered columns, widening a junction where no gate shift reaches its notch
pub fn fit(cell: &Cell, template: &Template, columns: &[Column], room: Room) -> Result<Placement> {
    let mut widen: BTreeSet<usize> = BTreeSet::new();
    loop {
        let (mut placed, breaks) = place(columns, template, &widen, room.left_nodes)?;
        let contacts = contacts(cell, &placed)?;
        hang_fingers(template, &contacts, &mut placed);
        match shifts(&placed, template) {
            Ok(shift) => {
                for (column, value) in placed.iter_mut().zip(&shift) {
                    column.shift = *value;
                }
                check_split_pads(&cell.name, template, &placed)?;
                let sites = sites(template, &placed, room.left_nodes) + room.sites;
                let (shapes, areas) = draw(cell, template, &placed)?;
                return Ok(Placement { columns: placed, breaks, contacts, sites, shapes, areas });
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
    }
}

// Vertical: a common edge for each row, fingers hanging from it
fn hang_fingers(template: &Template, contacts: &ContactMap, placed: &mut [PlacedColumn]) {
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
}

// Breaks, the rightmost contact and the summed span of the nets of an order placed without room, for the ordering
// step's ranking. A net's span runs from its leftmost to its rightmost contact or gate, in nodes; rails have none.
pub fn measure(template: &Template, columns: &[Column]) -> Result<(usize, i64, i64)> {
    let (placed, breaks) = place(columns, template, &BTreeSet::new(), 0)?;
    let mut ends: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for (column, ordered) in placed.iter().zip(columns) {
        for row in 0..2 {
            let Some(finger) = column.finger(row) else { continue };
            for (net, at) in [(&finger.left, column.left_contact()), (&finger.right, column.right_contact())] {
                let entry = ends.entry(net.clone()).or_insert((at, at));
                *entry = (entry.0.min(at), entry.1.max(at));
            }
            let entry = ends.entry(ordered.gate(row).to_string()).or_insert((column.gate_column, column.gate_column));
            *entry = (entry.0.min(column.gate_column), entry.1.max(column.gate_column));
        }
    }
    let span = ends.iter().filter(|(net, _)| !["VPWR", "VGND"].contains(&net.as_str())).map(|(_, (low, high))| high - low).sum();
    Ok((breaks, placed.iter().map(|column| column.right_contact()).max().unwrap_or(0), span))
}

// Sites the placed columns need, with the side margin past the last contact, not counting nodes of room added on
// the left
pub fn sites(template: &Template, placed: &[PlacedColumn], left_nodes: i64) -> i64 {
    let side = contact_side(template);
    let last_contact = placed.iter().map(|column| column.right_contact()).max().unwrap() - left_nodes;
    let needed = template.x_of(last_contact) + side + template.get("diff_side_margin");
    (needed + template.site_width() - 1) / template.site_width()
}

// ---------------------------------------------------------------------------
// Contacts
// ---------------------------------------------------------------------------

pub fn contacts(cell: &Cell, placed: &[PlacedColumn]) -> Result<ContactMap> {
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
pub fn extents(placed: &[PlacedColumn], row: usize, node: i64) -> (i64, i64) {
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
pub fn licon_rows(template: &Template, polarity: Polarity, bottom: i64, top: i64, from_inner: bool) -> Vec<i64> {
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
// Drawing
// ---------------------------------------------------------------------------

// Diffusion and poly of every column, and the diffusion area of each net
fn draw(cell: &Cell, template: &Template, placed: &[PlacedColumn]) -> Result<(Vec<Shape>, BTreeMap<String, i64>)> {
    let mut shapes = Vec::new();
    let diffusion = draw_diffusion(&mut shapes, cell, template, placed)?;
    draw_poly(&mut shapes, template, placed);
    let areas = diffusion.iter().map(|(net, rects)| (net.clone(), geom::union_area(rects))).collect();
    Ok((shapes, areas))
}

fn add(shapes: &mut Vec<Shape>, layer: Layer, rect: Rect, net: Option<&str>) {
    shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
}

// A finger taller than its neighbour across a shared contact is notched poly.4 short of that neighbour's gate.
// Returns the source and drain rectangles of each net.
fn draw_diffusion(shapes: &mut Vec<Shape>, cell: &Cell, template: &Template, placed: &[PlacedColumn]) -> Result<BTreeMap<String, Vec<Rect>>> {
    let t = |name: &str| template.get(name);
    let side = contact_side(template);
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
                add(shapes, Layer::Diff, *piece, None);
                if piece.x0 < gate_left {
                    diffusion.entry(finger.left.clone()).or_default().push(Rect::new(piece.x0, piece.y0, piece.x1.min(gate_left), piece.y1));
                }
                if piece.x1 > gate_right {
                    diffusion.entry(finger.right.clone()).or_default().push(Rect::new(piece.x0.max(gate_right), piece.y0, piece.x1, piece.y1));
                }
            }
        }
    }
    Ok(diffusion)
}

// The two gate pads of a split column keep poly.2 between them, across the cut.
pub fn check_split_pads(cell: &str, template: &Template, placed: &[PlacedColumn]) -> Result<()> {
    let pad_height = template.get("licon_width") + 2 * template.get("licon_poly_enclosure_end");
    for column in placed.iter().filter(|column| column.pads.len() > 1) {
        let rows: Vec<i64> = column.pads.iter().map(|(_, row)| *row).collect();
        let gap = (template.y_of(rows[0]) - template.y_of(rows[1])).abs() - pad_height;
        if gap < template.get("poly_spacing") {
            return Err(Error::new(format!(
                "{}: the gate pads of the split column at node column {} are {} nm apart, under poly.2 ({} nm)",
                cell,
                column.gate_column,
                gap,
                template.get("poly_spacing")
            )));
        }
    }
    Ok(())
}

// Gates, the stripe to the pad, the pad and its contact
fn draw_poly(shapes: &mut Vec<Shape>, template: &Template, placed: &[PlacedColumn]) {
    let t = |name: &str| template.get(name);
    let endcap = t("poly_endcap");
    let licon = t("licon_width");
    let half = licon / 2;
    for column in placed {
        let node_x = template.x_of(column.gate_column);
        let x = node_x + column.shift;
        // each stripe keeps its gate's length up to the pad, so that no notch opens under poly.2
        for (row, finger) in [&column.p, &column.n].into_iter().enumerate() {
            let Some(finger) = finger else { continue };
            let (gate_net, pad_row) = column.pad(row);
            let contact_y = template.y_of(*pad_row);
            let (bottom, top) = (finger.bottom, finger.top);
            add(shapes, Layer::Poly, Rect::new(x - finger.left_half(), bottom - endcap, x + finger.right_half(), top + endcap), Some(gate_net));
            let stripe = finger.finger.length_nm.max(t("poly_width"));
            let inner = match finger.finger.polarity {
                Polarity::N => top + endcap,
                Polarity::P => bottom - endcap,
            };
            add(shapes, Layer::Poly, Rect::new(x - stripe / 2, inner, x + stripe - stripe / 2, contact_y), Some(gate_net));
        }
        for (gate_net, pad_row) in &column.pads {
            let contact_y = template.y_of(*pad_row);
            add(shapes, Layer::Poly,
                Rect::centred(node_x, contact_y, licon + 2 * t("licon_poly_enclosure"), licon + 2 * t("licon_poly_enclosure_end")),
                Some(gate_net),
            );
            add(shapes, Layer::Licon, Rect::centred(node_x, contact_y, licon, licon), Some(gate_net));
            let node_y = template.node_y();
            add(shapes, Layer::Li1, Rect::new(node_x - half, contact_y - node_y - half, node_x + half, contact_y + node_y + half), Some(gate_net));
        }
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::{build, Drawn};
    use crate::layout::tests::{build_source, kit_template, root};
    use std::path::Path;

    // The transmission gate's split column holds both pads; one half-track closer they break poly.2.
    #[test]
    fn split_pads_one_step_closer_fail_by_name() {
        let cell = netlist::read_cell(&root().join("tests/cases/layout/yolt__stress_transmission_gate.sp")).unwrap();
        let drawn = build(&cell, &kit_template()).unwrap();
        let pads: Vec<Rect> = drawn.shapes.iter().filter(|shape| shape.layer == Layer::Licon && shape.rect.y0 > 1500 && shape.rect.y1 < 2600).map(|shape| shape.rect).collect();
        assert!(pads.iter().any(|a| pads.iter().any(|b| a.x0 == b.x0 && a.y0 != b.y0)), "no split column in {:?}", pads);
        let mut template = kit_template();
        template.derived.get_mut("gate_contact_p").unwrap().value -= 1;
        let error = build(&cell, &template).unwrap_err();
        assert!(error.message.contains("under poly.2 (210 nm)") && error.message.contains("180 nm apart"), "{}", error);
    }

    // Devices folded into one to six fingers keep their W in the drawn channels of each row.
    #[test]
    fn every_finger_count_keeps_its_width() {
        let template = kit_template();
        for fingers in 1..=6 {
            let (p, n) = (fingers * 1100, fingers * 900);
            let text = format!(
                "* function: Y = !A\n.subckt yolt__fold_test A VGND VNB VPB VPWR Y\n\
                 XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W={} L=0.15\n\
                 XN Y A VGND VNB sky130_fd_pr__nfet_01v8 W={} L=0.15\n.ends\n",
                p as f64 / 1000.0,
                n as f64 / 1000.0
            );
            let cell = netlist::parse_cell(Path::new("fold_test.sp"), &text).unwrap();
            let drawn = build(&cell, &template).unwrap();
            let diffusion: Vec<Rect> = drawn.shapes.iter().filter(|shape| shape.layer == Layer::Diff).map(|shape| shape.rect).collect();
            let mut widths = [0i64; 2];
            for gate in drawn.shapes.iter().filter(|shape| shape.layer == Layer::Poly && shape.rect.x1 - shape.rect.x0 == 150) {
                let overlaps: Vec<Rect> = diffusion
                    .iter()
                    .filter(|diff| diff.x0 <= gate.rect.x0 && diff.x1 >= gate.rect.x1 && diff.y0 < gate.rect.y1 && gate.rect.y0 < diff.y1)
                    .map(|diff| Rect::new(gate.rect.x0, diff.y0.max(gate.rect.y0), gate.rect.x1, diff.y1.min(gate.rect.y1)))
                    .collect();
                let channel = geom::union_area(&overlaps) / 150;
                let row = if gate.rect.y0 > 2000 { 0 } else { 1 };
                widths[row] += channel;
            }
            assert_eq!(widths, [p, n], "{} fingers", fingers);
        }
    }


    // Room of one site makes a placement one site wider, whether it stands at the right edge or half at the left.
    #[test]
    fn room_adds_one_site() {
        let template = kit_template();
        for source in ["cells/inv_1.sp", "cells/nand2_1.sp", "tests/cases/layout/yolt__stress_tapered_stack.sp"] {
            let cell = netlist::read_cell(&root().join(source)).unwrap();
            let fingers = crate::layout::fold_devices(&cell, &template).unwrap();
            let ordering = crate::layout::order::arrange(&cell, &fingers, &|columns: &[Column]| measure(&template, columns)).unwrap();
            let width = |room: Room| fit(&cell, &template, &ordering.candidates[0], room).unwrap().sites;
            let plain = width(Room::NONE);
            assert_eq!(width(Room { sites: 1, left_nodes: 0 }), plain + 1, "{}", source);
            assert_eq!(width(Room { sites: 1, left_nodes: 1 }), plain + 1, "{}", source);
        }
    }

    // licon.11 gives one node up to L = 0.19 um (85 + 50 + 95 = 230 nm); poly.7 never binds first.
    #[test]
    fn reach_follows_the_gate_length() {
        let template = kit_template();
        for (length, expected) in [(150, 1), (190, 1), (195, 2), (250, 2), (500, 2), (650, 2), (655, 3), (1000, 3)] {
            assert_eq!(reach(length, &template), expected, "L = {} nm", length);
        }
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
}
