// ---------------------------------------------------------------------------
// mod.rs: cell layout from fold to drawn shapes
// ---------------------------------------------------------------------------

pub mod check;
pub mod contact;
pub mod fold;
pub mod grid;
pub mod label;
pub mod order;
pub mod place;
pub mod route;
pub mod types;

use crate::error::{Error, Result};
use crate::geom::{Label, Rect, Shape};
use crate::netlist::{self, Cell, CellClass, PortRole, Polarity};
use crate::tech::Layer;
use crate::template::Template;
use place::{Placement, Room};
use route::{Routed, Unrouted};
use types::{Column, Finger};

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
    pub largest_stage: usize,
    pub orders_tried: usize,
    // passes of the routing that was drawn, and routings tried to reach it
    pub routing_passes: usize,
    pub routings: usize,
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
        largest_stage: 0,
        orders_tried: 0,
        routing_passes: 0,
        routings: 0,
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

// A filler is as many sites wide as the number its name ends in (fill_1, fill_2).
fn fill_sites(cell: &Cell) -> Result<i64> {
    cell.name
        .rsplit_once('_')
        .and_then(|(_, suffix)| suffix.parse::<i64>().ok())
        .filter(|sites| (1..=64).contains(sites))
        .ok_or_else(|| Error::new(format!("{}: a fill cell's name ends in its width in sites, such as _1 or _2", cell.name)))
}

fn build_fill(cell: &Cell, template: &Template) -> Result<Drawn> {
    let mut drawn = frame(cell, template, fill_sites(cell)?)?;
    drawn.labels = label::supply_labels(cell, template, drawn.width);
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

    drawn.labels = label::supply_labels(cell, template, width);
    Ok(drawn)
}

// ---------------------------------------------------------------------------
// Core cells
// ---------------------------------------------------------------------------

// The steps in order: fold, order, then placement, contacts, routing, labels and the spacing check of the drawn
// metal for each candidate order and room until one passes.
fn build_core(cell: &Cell, template: &Template) -> Result<Drawn> {
    if cell.devices.is_empty() {
        return Err(Error::new(format!("{}: a core cell needs devices", cell.path.display())));
    }
    let fingers = fold_devices(cell, template)?;
    let outputs = order::outputs(cell);
    let measure = |columns: &[Column]| place::measure(template, columns, &outputs);
    let ordering = order::arrange(cell, &fingers, &measure)?;
    let mut names: Vec<String> = cell.ports.clone();
    names.extend(cell.inner_nets());
    wire(cell, template, &ordering, &names)
}

// Fingers of each device, folded to the height of its row
fn fold_devices(cell: &Cell, template: &Template) -> Result<Vec<Vec<Finger>>> {
    let t = |name: &str| template.get(name);
    let n_row = t("nrow_top") - t("nrow_bottom");
    let p_row = t("prow_top") - t("prow_bottom");
    cell.devices
        .iter()
        .map(|device| fold::fold(device, if device.polarity == Polarity::N { n_row } else { p_row }))
        .collect()
}

// ---------------------------------------------------------------------------
// Placement and routing
// ---------------------------------------------------------------------------

// Room tried after the candidate orders fail at their own width: one site more, at the right edge, then with
// one node of it at the left edge; then the columns spread to the routing pitch of the site grid, without and with
// that site
const ROOMS: [Room; 5] = [
    Room::NONE,
    Room { sites: 1, left_nodes: 0, spread: false },
    Room { sites: 1, left_nodes: 1, spread: false },
    Room { sites: 0, left_nodes: 0, spread: true },
    Room { sites: 1, left_nodes: 1, spread: true },
];

struct Wired {
    placement: Placement,
    stacks: Vec<Shape>,
    routed: Routed,
    routings: usize,
}

// Placement, fixed contacts and routing of each candidate order at each room, and at each strap limit from the
// most licons down, until one routes and its drawing keeps its spacing; the first such is the cell.
fn wire(cell: &Cell, template: &Template, ordering: &order::Ordering, names: &[String]) -> Result<Drawn> {
    let mut routings = 0;
    let mut last = String::from("no order to place");
    for room in ROOMS {
        for columns in &ordering.candidates {
            let placement = place::fit(cell, template, columns, room)?;
            order::check_breaks(&cell.name, placement.breaks, ordering.minimum)?;
            for strap_limit in (1..=contact::most_licons(template, &placement)).rev() {
                routings += 1;
                let mut grid = contact::grid(template, &placement, names)?;
                let (terminals, stacks) = contact::fix(cell, template, &placement, &mut grid, strap_limit)?;
                let routed = match route::route(grid, &terminals) {
                    Ok(routed) => routed,
                    Err(Unrouted { nets, passes }) => {
                        last = format!("unrouted nets {} after {} passes of the last routing", nets.join(", "), passes);
                        continue;
                    }
                };
                let wired = Wired { placement: placement.clone(), stacks, routed, routings };
                let drawn = assemble(cell, template, ordering, wired)?;
                match check::spacing(&drawn.shapes, template) {
                    Ok(()) => return Ok(drawn),
                    Err(error) => last = format!("{} in the last routing", error.message),
                }
            }
        }
    }
    Err(Error::new(format!(
        "{}: {}; {} routings tried over {} orders, {} placements and every strap limit",
        cell.name,
        last,
        routings,
        ordering.candidates.len(),
        ROOMS.len()
    )))
}

// ---------------------------------------------------------------------------
// Drawing
// ---------------------------------------------------------------------------

// The cell's frame with the shapes and labels that the steps drew
fn assemble(cell: &Cell, template: &Template, ordering: &order::Ordering, wired: Wired) -> Result<Drawn> {
    let Wired { placement, stacks, routed, routings } = wired;
    let mut drawn = frame(cell, template, placement.sites)?;
    drawn.breaks = placement.breaks;
    drawn.minimum_breaks = ordering.minimum;
    drawn.largest_stage = ordering.largest_stage;
    drawn.orders_tried = ordering.orders_tried;
    drawn.routing_passes = routed.passes;
    drawn.routings = routings;
    drawn.shapes.extend(placement.shapes);
    drawn.shapes.extend(stacks);
    drawn.shapes.extend(routed.shapes.iter().cloned());
    drawn.add(Layer::Npc, Rect::new(0, template.get("npc_bottom"), drawn.width, template.get("npc_top")), None);
    drawn.labels = label::draw(cell, template, &routed, drawn.width)?;
    for port in drawn.ports.iter_mut() {
        port.diff_area_nm2 = placement.areas.get(&port.name).copied().unwrap_or(0);
    }
    Ok(drawn)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template;
    use std::path::Path;

    pub(super) fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    pub(super) fn build_source(relative: &str) -> Drawn {
        let template = template::load(&root().join("template/yolt12t.toml")).unwrap();
        let cell = netlist::read_cell(&root().join(relative)).unwrap();
        build(&cell, &template).unwrap()
    }

    fn port<'a>(drawn: &'a Drawn, name: &str) -> &'a Port {
        drawn.ports.iter().find(|port| port.name == name).unwrap()
    }

    // X: the nfet (W 0.84) has 0.26 um of drain beside its gate, and the two pfet fingers (W 0.63 each) share
    // one drain 0.27 um wide between their gates at the least pitch, so 0.84 * 0.26 + 0.63 * 0.27 = 0.3885 um2.
    #[test]
    fn shared_drain_counts_once() {
        let drawn = build_source("tests/cases/sch/test_buf.sp");
        assert_eq!(port(&drawn, "X").diff_area_nm2, 840 * 260 + 630 * 270);
        assert_eq!(port(&drawn, "A").diff_area_nm2, 0);
        assert_eq!(port(&drawn, "A").gate_area_nm2, (640 + 420) * 150);
    }

    pub(super) fn kit_template() -> Template {
        template::load(&root().join("template/yolt12t.toml")).unwrap()
    }

    #[test]
    fn fill_width_follows_the_name() {
        let template = kit_template();
        for (name, sites) in [("yolt__fill_1", 1), ("yolt__fill_2", 2)] {
            let text = format!("* class: fill\n.subckt {} VGND VNB VPB VPWR\n.ends\n", name);
            let cell = netlist::parse_cell(Path::new("fill.sp"), &text).unwrap();
            assert_eq!(build(&cell, &template).unwrap().width, sites * 460);
        }
        for name in ["yolt__fill", "yolt__fill_0", "yolt__fill_x"] {
            let text = format!("* class: fill\n.subckt {} VGND VNB VPB VPWR\n.ends\n", name);
            let cell = netlist::parse_cell(Path::new("fill.sp"), &text).unwrap();
            let error = build(&cell, &template).unwrap_err();
            assert!(error.message.contains("ends in its width in sites"), "{}", error);
        }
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

    // Diffusion contacts of a net in the p row (0) or the n row (1), by x
    fn contact_xs(drawn: &Drawn, net: &str, row: usize) -> Vec<i64> {
        let middle = drawn.height / 2;
        let mut xs: Vec<i64> = drawn
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Licon && shape.net.as_deref() == Some(net))
            .filter(|shape| (shape.rect.y0 > middle + 500) == (row == 0) && (shape.rect.y1 < middle - 500) == (row == 1))
            .map(|shape| shape.rect.centre().0)
            .collect();
        xs.sort_unstable();
        xs.dedup();
        xs
    }

    // Where a via dropped on a signal pin from outside the cell would break met1.2 to another net's met1 or mcon.2
    // to any other mcon of the cell: an mcon on the pin's label with the kit's L1M1_PR pad (0.29 by 0.23 um)
    fn access_fault(drawn: &Drawn, label: &Label, template: &Template) -> Option<String> {
        let (x, y) = label.rect.centre();
        let cut = template.get("mcon_width");
        let cut_rect = Rect::centred(x, y, cut, cut);
        let pad = Rect::centred(x, y, cut + 2 * template.get("met1_mcon_enclosure_end"), cut + 2 * template.get("met1_mcon_enclosure"));
        let gap = |a: &Rect, b: &Rect| (i128::from((a.x0 - b.x1).max(b.x0 - a.x1)), i128::from((a.y0 - b.y1).max(b.y0 - a.y1)));
        for shape in &drawn.shapes {
            let (against, spacing) = match shape.layer {
                Layer::Met1 if shape.net.as_deref() != Some(label.text.as_str()) => (&pad, template.get("met1_spacing")),
                Layer::Mcon if shape.rect != cut_rect => (&cut_rect, template.get("mcon_spacing")),
                _ => continue,
            };
            let (gap_x, gap_y) = gap(against, &shape.rect);
            if grid::under_spacing(gap_x, gap_y, spacing) {
                return Some(format!("{} pin {}: {:?} {:?} of net {:?}", drawn.name, label.text, shape.layer, shape.rect, shape.net));
            }
        }
        None
    }

    fn signal_pins(drawn: &Drawn) -> Vec<Label> {
        drawn.labels.iter().filter(|label| label.pin && label.layer == Layer::Li1).cloned().collect()
    }

    // Every signal pin of the library cells and the stress cells takes a via from outside the cell, so that a block
    // router finds an access point on it.
    #[test]
    fn every_pin_takes_a_via() {
        let template = kit_template();
        let mut sources: Vec<std::path::PathBuf> = Vec::new();
        for folder in ["cells", "tests/cases/layout"] {
            for entry in std::fs::read_dir(root().join(folder)).unwrap() {
                sources.push(entry.unwrap().path());
            }
        }
        sources.sort();
        let mut pins = 0;
        for path in sources.iter().filter(|path| path.extension().is_some_and(|extension| extension == "sp")) {
            let cell = netlist::read_cell(path).unwrap();
            let drawn = build(&cell, &template).unwrap();
            for label in signal_pins(&drawn) {
                assert_eq!(access_fault(&drawn, &label, &template), None);
                pins += 1;
            }
        }
        assert!(pins >= 80, "{} pins", pins);
    }

    // Another net's met1 130 nm from the access pad, or an mcon 180 nm from its cut, is a fault; 140 and 190 nm are
    // not.
    #[test]
    fn a_pin_crowded_past_each_spacing_has_no_access() {
        let template = kit_template();
        let drawn = build_source("cells/nand2_1.sp");
        let label = signal_pins(&drawn).into_iter().find(|label| label.text == "A").unwrap();
        let (x, y) = label.rect.centre();
        for (layer, net, offset, faulty) in [
            (Layer::Met1, "Y", 145 + 130, true),
            (Layer::Met1, "Y", 145 + 140, false),
            (Layer::Met1, "A", 145 + 10, false),
            (Layer::Mcon, "Y", 85 + 180, true),
            (Layer::Mcon, "A", 85 + 180, true),
            (Layer::Mcon, "Y", 85 + 190, false),
        ] {
            for side in [-1, 1] {
                let mut crowded = drawn.clone();
                crowded.shapes.retain(|shape| !matches!(shape.layer, Layer::Met1 | Layer::Mcon) || shape.net.as_deref() == Some("VPWR") || shape.net.as_deref() == Some("VGND"));
                let edge = x + side * offset;
                let rect = if side > 0 { Rect::new(edge, y - 85, edge + 170, y + 85) } else { Rect::new(edge - 170, y - 85, edge, y + 85) };
                crowded.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
                assert_eq!(access_fault(&crowded, &label, &template).is_some(), faulty, "{:?} of {} at {} nm, side {}", layer, net, offset, side);
            }
        }
        assert_eq!(access_fault(&Drawn { shapes: Vec::new(), ..drawn.clone() }, &label, &template), None);
    }

    // nand2_1's pull-up fingers face each other across one Y drain, with VPWR at both outer ends; Y at both ends
    // would double the output's junction area.
    #[test]
    fn nand2_pull_up_shares_its_output_drain() {
        let drawn = build_source("cells/nand2_1.sp");
        assert_eq!(contact_xs(&drawn, "Y", 0).len(), 1);
        assert_eq!(contact_xs(&drawn, "VPWR", 0).len(), 2);
        let vpwr = contact_xs(&drawn, "VPWR", 0);
        assert!(vpwr[0] < contact_xs(&drawn, "Y", 0)[0] && contact_xs(&drawn, "Y", 0)[0] < vpwr[1]);
    }

    // The loop of yolt__stress_both_ends puts ring at both ends of its three devices in each row.
    #[test]
    fn ring_has_contacts_at_both_ends_of_both_rows() {
        let drawn = build_source("tests/cases/layout/yolt__stress_both_ends.sp");
        for row in 0..2 {
            let ring = contact_xs(&drawn, "ring", row);
            let inner: Vec<i64> = ["p_first", "p_second", "n_first", "n_second"].iter().flat_map(|net| contact_xs(&drawn, net, row)).collect();
            assert_eq!(ring.len(), 2, "row {}: {:?}", row, ring);
            assert_eq!(inner.len(), 2, "row {}: {:?}", row, inner);
            assert!(inner.iter().all(|x| ring[0] < *x && *x < ring[1]), "row {}: ring {:?}, inner {:?}", row, ring, inner);
        }
    }

    // In yolt__stress_crossing some column lies within the span of all four nets that both gates share.
    #[test]
    fn four_nets_cross_one_column() {
        let drawn = build_source("tests/cases/layout/yolt__stress_crossing.sp");
        let spans: Vec<(i64, i64)> = ["A", "B", "D", "GATE"]
            .iter()
            .map(|net| {
                let xs: Vec<i64> = drawn.shapes.iter().filter(|shape| shape.net.as_deref() == Some(*net)).flat_map(|shape| [shape.rect.x0, shape.rect.x1]).collect();
                (*xs.iter().min().unwrap(), *xs.iter().max().unwrap())
            })
            .collect();
        let crossed = (0..drawn.width).step_by(10).any(|x| spans.iter().all(|(low, high)| *low < x && x < *high));
        assert!(crossed, "{:?}", spans);
    }

    // With one mcon allowed in the whole cell, no net can leave li1, and the crossing cannot route; the error
    // names the nets left and the routings tried.
    #[test]
    fn a_cell_that_cannot_route_names_its_nets_and_counts() {
        let mut template = kit_template();
        template.rules.get_mut("mcon_spacing").unwrap().value = 20_000;
        let cell = netlist::read_cell(&root().join("tests/cases/layout/yolt__stress_crossing.sp")).unwrap();
        let error = build(&cell, &template).unwrap_err();
        assert!(error.message.starts_with("yolt__stress_crossing: unrouted nets "), "{}", error);
        assert!(error.message.contains("routings tried over") && error.message.contains("5 placements"), "{}", error);
    }
}
