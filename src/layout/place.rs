// ---------------------------------------------------------------------------
// place.rs: gate columns, diffusion and poly
// ---------------------------------------------------------------------------

use super::types::{row_index, Column, Contact, ContactMap, Measure, PlacedColumn, PlacedFinger};
use crate::error::{Error, Result};
use crate::geom::{self, Rect, Shape};
use crate::netlist::{self, Cell, Polarity};
use crate::tech::Layer;
use crate::template::Template;
use std::collections::BTreeMap;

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

// Room added to a placement: whole sites, with the given number of routing nodes of it on the left, and whether
// each contact stands at least a routing node from its gate, which spreads columns that the rules alone pack too
// tightly to route
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Room {
    pub sites: i64,
    pub left_nodes: i64,
    pub spread: bool,
}

impl Room {
    pub const NONE: Room = Room { sites: 0, left_nodes: 0, spread: false };
}

// ---------------------------------------------------------------------------
// Columns
// ---------------------------------------------------------------------------

fn round_up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

// Half the side of a diffusion contact with its licon.5a enclosure
fn contact_side(template: &Template) -> i64 {
    template.get("licon_diff_enclosure") + template.get("licon_width") / 2
}

// Least distance from a gate's centre to a diffusion contact's: licon.11 to the licon and poly.7 to the
// diffusion's end
fn reach(length_nm: i64, template: &Template) -> i64 {
    let half = length_nm - length_nm / 2;
    let licon = template.get("licon_width") / 2 + template.get("licon_gate_spacing") + half;
    let overhang = template.get("diff_overhang") + half - contact_side(template);
    round_up(licon.max(overhang), netlist::GRID_NM)
}

fn longest(column: &Column) -> i64 {
    [&column.p, &column.n].into_iter().flatten().map(|finger| finger.length_nm).max().unwrap()
}

// Half of a column's widest poly stripe
fn stripe_half(column: &Column, template: &Template) -> i64 {
    let stripe = longest(column).max(template.get("poly_width"));
    stripe - stripe / 2
}

// Rules between neighbouring columns
struct Spacings {
    side: i64,
    diffusion: i64,
    poly: i64,
    pad_half: i64,
    pad_clearance: i64,
    notch: i64,
    first_contact: i64,
}

impl Spacings {
    fn of(template: &Template) -> Spacings {
        let t = |name: &str| template.get(name);
        let pad = t("licon_width") + 2 * t("licon_poly_enclosure");
        let side = contact_side(template);
        Spacings {
            side,
            diffusion: t("diff_spacing"),
            poly: t("poly_spacing"),
            pad_half: pad / 2,
            pad_clearance: pad + t("poly_spacing"),
            notch: t("diff_overhang") + t("poly_diff_spacing"),
            first_contact: t("diff_side_margin") + side,
        }
    }
}

// The last contact of a row: x, net and the width of the finger beside it
type LastContact = Option<(i64, String, i64)>;

// A column's left contact: the right contact of the column before, where every row of the column either shares
// it or stands diff/tap.3 clear of the row's last contact; otherwise the nearest x where every row stands clear.
fn left_contact(at: i64, column: &Column, last: &[LastContact; 2], spacings: &Spacings) -> i64 {
    let fingers = [&column.p, &column.n];
    let shares_or_clears = |x: i64, row: usize| match (fingers[row], &last[row]) {
        (Some(finger), Some((contact, net, _))) => (*contact == x && *net == finger.source) || x - spacings.side >= contact + spacings.side + spacings.diffusion,
        _ => true,
    };
    if (0..2).all(|row| shares_or_clears(at, row)) {
        return at;
    }
    let mut x = at;
    for row in 0..2 {
        if let (Some(_), Some((contact, _, _))) = (fingers[row], &last[row]) {
            x = x.max(contact + 2 * spacings.side + spacings.diffusion);
        }
    }
    round_up(x, netlist::GRID_NM)
}

// Least x of a column's gate beside the column before: poly.2 between the stripes and from each gate pad to the
// other stripe, a pad's poly.2 clearance beside a split column, and poly.7 plus poly.4 where fingers of unequal
// width share the contact between them and the taller one is notched (DR-66)
fn least_gate(previous: &PlacedColumn, before: &Column, column: &Column, unequal: bool, template: &Template, spacings: &Spacings) -> i64 {
    let (left_stripe, right_stripe) = (stripe_half(before, template), stripe_half(column, template));
    let mut pitch = (left_stripe + spacings.poly + right_stripe)
        .max(spacings.pad_half + spacings.poly + right_stripe)
        .max(left_stripe + spacings.poly + spacings.pad_half);
    if column.is_split() || previous.pads.len() > 1 {
        pitch = pitch.max(spacings.pad_clearance);
    }
    if unequal {
        let right_half = [&before.p, &before.n].into_iter().flatten().map(|finger| finger.length_nm - finger.length_nm / 2).max().unwrap();
        let left_half = [&column.p, &column.n].into_iter().flatten().map(|finger| finger.length_nm / 2).max().unwrap();
        pitch = pitch.max(right_half + spacings.notch + left_half);
    }
    previous.gate_x + round_up(pitch, netlist::GRID_NM)
}

// Gate pads closer than a pad's clearance alternate rows; a split column takes both.
fn pads(column: &Column, previous: Option<&PlacedColumn>, gate: i64, template: &Template, spacings: &Spacings) -> Vec<(String, i64)> {
    let (low_row, high_row) = (template.get("gate_contact_n"), template.get("gate_contact_p"));
    if column.is_split() {
        return vec![(column.gate(0).to_string(), high_row), (column.gate(1).to_string(), low_row)];
    }
    let row = match previous {
        Some(previous) if gate - previous.gate_x < spacings.pad_clearance && previous.pads.iter().any(|(_, k)| *k == low_row) => high_row,
        _ => low_row,
    };
    vec![(column.gate(0).to_string(), row)]
}

// Columns from left to right, each gate at the least pitch that its contacts and its neighbour allow, with the
// first contact the side margin and the room from the left edge. Returns the columns and the breaks drawn.
fn place(columns: &[Column], template: &Template, left_room: i64, least_reach: i64) -> Result<(Vec<PlacedColumn>, usize)> {
    let spacings = Spacings::of(template);
    let mut last: [LastContact; 2] = [None, None];
    let mut placed: Vec<PlacedColumn> = Vec::new();
    let mut breaks = 0;

    for (index, column) in columns.iter().enumerate() {
        let fingers = [&column.p, &column.n];
        let reach = reach(longest(column), template).max(least_reach);
        let left = match placed.last() {
            None => round_up(spacings.first_contact + left_room, netlist::GRID_NM),
            Some(previous) => left_contact(previous.right_contact(), column, &last, &spacings),
        };
        let shared = [0, 1].map(|row| match (fingers[row], &last[row]) {
            (Some(finger), Some((contact, net, _))) => *contact == left && *net == finger.source,
            _ => false,
        });
        // a column where any row starts a new island of diffusion is one break
        if (0..2).any(|row| fingers[row].is_some() && last[row].is_some() && !shared[row]) {
            breaks += 1;
        }
        let unequal = (0..2).any(|row| shared[row] && last[row].as_ref().map(|(_, _, width)| *width) != fingers[row].as_ref().map(|finger| finger.width_nm));

        let mut gate = left + reach;
        if let Some(previous) = placed.last() {
            gate = gate.max(least_gate(previous, &columns[index - 1], column, unequal, template, &spacings));
        }
        let mut result = PlacedColumn { gate_x: gate, left_x: left, right_x: gate + reach, p: None, n: None, pads: Vec::new() };
        for row in 0..2 {
            let Some(finger) = fingers[row] else { continue };
            last[row] = Some((gate + reach, finger.drain.clone(), finger.width_nm));
            let placed_finger = PlacedFinger { finger: finger.clone(), left: finger.source.clone(), right: finger.drain.clone(), bottom: 0, top: 0 };
            if row == 0 {
                result.p = Some(placed_finger);
            } else {
                result.n = Some(placed_finger);
            }
        }
        result.pads = pads(column, placed.last(), gate, template, &spacings);
        placed.push(result);
    }
    Ok((placed, breaks))
}

// ---------------------------------------------------------------------------
// Row edges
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


// ---------------------------------------------------------------------------
// Fitting
// ---------------------------------------------------------------------------

// Placement of the ordered columns with the room given
pub fn fit(cell: &Cell, template: &Template, columns: &[Column], room: Room) -> Result<Placement> {
    let left_room = room.left_nodes * template.node_x();
    let least_reach = if room.spread { template.node_x() } else { 0 };
    let (mut placed, breaks) = place(columns, template, left_room, least_reach)?;
    let contacts = contacts(cell, &placed)?;
    hang_fingers(template, &contacts, &mut placed);
    check_split_pads(&cell.name, template, &placed)?;
    let sites = sites(template, &placed, left_room) + room.sites;
    let (shapes, areas) = draw(cell, template, &placed)?;
    Ok(Placement { columns: placed, breaks, contacts, sites, shapes, areas })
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

// An order placed without room, for the ordering step's ranking: breaks, sites, the diffusion area of the contacts
// on output nets, the rightmost contact, and the summed span of the nets from their leftmost to their rightmost
// contact or gate (rails have none)
pub fn measure(template: &Template, columns: &[Column], outputs: &[String]) -> Result<Measure> {
    let (placed, breaks) = place(columns, template, 0, 0)?;
    let mut ends: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for (column, ordered) in placed.iter().zip(columns) {
        for row in 0..2 {
            let Some(finger) = column.finger(row) else { continue };
            for (net, at) in [(&finger.left, column.left_contact()), (&finger.right, column.right_contact()), (&ordered.gate(row).to_string(), column.gate_x)] {
                let entry = ends.entry(net.clone()).or_insert((at, at));
                *entry = (entry.0.min(at), entry.1.max(at));
            }
        }
    }
    let span = ends.iter().filter(|(net, _)| !["VPWR", "VGND"].contains(&net.as_str())).map(|(_, (low, high))| high - low).sum();
    Ok(Measure {
        breaks,
        sites: sites(template, &placed, 0),
        output_drain: output_drain(template, &placed, outputs),
        width: placed.iter().map(|column| column.right_contact()).max().unwrap_or(0),
        span,
    })
}

// Diffusion area of the contacts on output nets, each as tall as its widest finger and running from the gate edge
// on either side, or the contact's own side where no gate shares it
fn output_drain(template: &Template, placed: &[PlacedColumn], outputs: &[String]) -> i64 {
    let side = contact_side(template);
    let mut spans: BTreeMap<(usize, i64), (i64, i64, i64)> = BTreeMap::new();
    for column in placed {
        for row in 0..2 {
            let Some(finger) = column.finger(row) else { continue };
            let ends = [(&finger.left, column.left_contact(), column.gate_x - finger.left_half(), false), (&finger.right, column.right_contact(), column.gate_x + finger.right_half(), true)];
            for (net, x, edge, on_right) in ends {
                if !outputs.contains(net) {
                    continue;
                }
                let entry = spans.entry((row, x)).or_insert((x - side, x + side, 0));
                if on_right {
                    entry.0 = edge;
                } else {
                    entry.1 = edge;
                }
                entry.2 = entry.2.max(finger.finger.width_nm);
            }
        }
    }
    spans.values().map(|(left, right, height)| (right - left) * height).sum()
}

// Sites the placed columns need, with the side margin past the last contact, not counting the room on the left
pub fn sites(template: &Template, placed: &[PlacedColumn], left_room: i64) -> i64 {
    let side = contact_side(template);
    let last_contact = placed.iter().map(|column| column.right_contact()).max().unwrap() - left_room;
    let needed = last_contact + side + template.get("diff_side_margin");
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
            for (x, net) in [(column.left_contact(), &finger.left), (column.right_contact(), &finger.right)] {
                let entry = contacts.entry((row, x)).or_insert(Contact {
                    polarity: finger.finger.polarity,
                    x,
                    net: net.clone(),
                    widths: Vec::new(),
                });
                if &entry.net != net {
                    return Err(Error::new(format!("{}: contact at x = {} nm joins {} and {}", cell.name, x, entry.net, net)));
                }
                entry.widths.push(finger.finger.width_nm);
            }
        }
    }
    Ok(contacts)
}

// Diffusion every finger on a contact covers, from the highest bottom to the lowest top
pub fn extents(placed: &[PlacedColumn], row: usize, x: i64) -> (i64, i64) {
    let mut span = (i64::MIN, i64::MAX);
    for column in placed {
        if let Some(finger) = column.finger(row) {
            if column.left_contact() == x || column.right_contact() == x {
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
        let x = column.gate_x;
        for finger in [&column.p, &column.n].into_iter().flatten() {
            let row = row_index(finger.finger.polarity);
            let (bottom, top) = (finger.bottom, finger.top);
            let gate_left = x - finger.left_half();
            let gate_right = x + finger.right_half();
            let mut left = column.left_contact() - side;
            let mut right = column.right_contact() + side;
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
                let other_x = other.gate_x;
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
                "{}: the gate pads of the split column at x = {} nm are {} nm apart, under poly.2 ({} nm)",
                cell,
                column.gate_x,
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
        let x = column.gate_x;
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
                Rect::centred(x, contact_y, licon + 2 * t("licon_poly_enclosure"), licon + 2 * t("licon_poly_enclosure_end")),
                Some(gate_net),
            );
            add(shapes, Layer::Licon, Rect::centred(x, contact_y, licon, licon), Some(gate_net));
            let node_y = template.node_y();
            add(shapes, Layer::Li1, Rect::new(x - half, contact_y - node_y - half, x + half, contact_y + node_y + half), Some(gate_net));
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
            let outputs = crate::layout::order::outputs(&cell);
            let ordering = crate::layout::order::arrange(&cell, &fingers, &|columns: &[Column]| measure(&template, columns, &outputs)).unwrap();
            let width = |room: Room| fit(&cell, &template, &ordering.candidates[0], room).unwrap().sites;
            let plain = width(Room::NONE);
            assert_eq!(width(Room { sites: 1, left_nodes: 0, spread: false }), plain + 1, "{}", source);
            assert_eq!(width(Room { sites: 1, left_nodes: 1, spread: false }), plain + 1, "{}", source);
        }
    }

    // licon.11 sets the reach (85 + 50 + L / 2, rounded up to the 5 nm grid); poly.7 asks 10 nm less at any L.
    #[test]
    fn reach_follows_the_gate_length() {
        let template = kit_template();
        for (length, expected) in [(150, 210), (155, 215), (160, 215), (190, 230), (250, 260), (500, 385), (1000, 635)] {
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

    fn gate_pitches(drawn: &Drawn) -> Vec<i64> {
        let diffusion: Vec<Rect> = drawn.shapes.iter().filter(|shape| shape.layer == Layer::Diff).map(|shape| shape.rect).collect();
        let mut centres: Vec<i64> = gates(drawn, &diffusion).iter().map(|rect| (rect.x0 + rect.x1) / 2).collect();
        centres.sort_unstable();
        centres.dedup();
        centres.windows(2).map(|pair| pair[1] - pair[0]).collect()
    }

    fn build_with(source: &str, rule: &str, more: i64) -> Drawn {
        let mut template = kit_template();
        template.rules.get_mut(rule).unwrap().value += more;
        build(&netlist::read_cell(&root().join(source)).unwrap(), &template).unwrap()
    }

    // Gates with a contact between them stand poly 150 + licon 170 + 2 * licon.11 50 = 420 nm apart, and 5 nm more
    // of licon.11 moves them 10 nm apart; pitches past 480 nm are diffusion breaks.
    #[test]
    fn gates_stand_at_the_least_pitch() {
        for source in ["cells/nand2_1.sp", "cells/nor2_1.sp", "cells/conb_1.sp", "tests/cases/layout/yolt__stress_storage_node.sp"] {
            let pitches = gate_pitches(&build_source(source));
            assert!(pitches.contains(&420) && pitches.iter().all(|pitch| *pitch == 420 || *pitch > 480), "{}: {:?}", source, pitches);
            let wider = gate_pitches(&build_with(source, "licon_gate_spacing", 5));
            assert!(wider.contains(&430) && wider.iter().all(|pitch| *pitch == 430 || *pitch > 480), "{}: {:?}", source, wider);
        }
    }

    // A split column's two pads take both pad rows, so each neighbour stands a pad and poly.2 away (270 + 210 =
    // 480 nm); 5 nm more of poly.2 gives 485.
    #[test]
    fn split_columns_keep_their_neighbours_a_pad_away() {
        for source in ["tests/cases/layout/yolt__stress_inverter_tgate.sp", "tests/cases/layout/yolt__stress_clocked_inverter.sp"] {
            let pitches = gate_pitches(&build_source(source));
            assert!(pitches.contains(&480) && pitches.iter().all(|pitch| *pitch >= 420), "{}: {:?}", source, pitches);
            let wider = gate_pitches(&build_with(source, "poly_spacing", 5));
            assert!(wider.contains(&485) && !wider.contains(&480), "{}: {:?}", source, wider);
        }
    }

    // Three unequal contacts in a row each set their pitch by poly.7 past the taller finger's gate and poly.4 from
    // its notch to the next gate: 75 + 250 + 75 + 75 = 475 nm, 55 nm past the least pitch of 420 nm.
    #[test]
    fn a_tapered_stack_spaces_each_notch() {
        let drawn = build_source("tests/cases/layout/yolt__stress_tapered_stack.sp");
        let n_top = kit_template().get("nrow_top");
        let diffusion: Vec<Rect> = drawn.shapes.iter().filter(|shape| shape.layer == Layer::Diff && shape.rect.y1 <= n_top).map(|shape| shape.rect).collect();
        let mut centres: Vec<i64> = gates(&drawn, &diffusion).iter().map(|rect| (rect.x0 + rect.x1) / 2).collect();
        centres.sort_unstable();
        let pitches: Vec<i64> = centres.windows(2).map(|pair| pair[1] - pair[0]).collect();
        assert_eq!(pitches, vec![475, 475, 475]);
    }
}
