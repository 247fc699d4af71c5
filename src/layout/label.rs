// ---------------------------------------------------------------------------
// label.rs: pin, probe and supply labels
// ---------------------------------------------------------------------------

use super::route::{Grid, Node, Wiring, LI1};
use super::{Drawn, Port, Usage};
use crate::error::{Error, Result};
use crate::geom::{Label, Rect};
use crate::netlist::Cell;
use crate::tech::Layer;
use crate::template::Template;
use std::collections::BTreeSet;

// ---------------------------------------------------------------------------
// Pins
// ---------------------------------------------------------------------------

// Pins on track crossings, one for each signal port
pub(super) fn pins(cell: &Cell, ports: &[Port], grid: &mut Grid, names: &[String]) -> std::result::Result<Vec<(String, Node)>, Wiring> {
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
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
    Ok(pins)
}

// ---------------------------------------------------------------------------
// Labels
// ---------------------------------------------------------------------------

// Pin labels, a probe label on the first li1 node of each probed net, and the supply labels
pub(super) fn draw(drawn: &mut Drawn, cell: &Cell, template: &Template, grid: &Grid, names: &[String], pins: &[(String, Node)]) -> Result<()> {
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let square = template.get("li_width");
    for (name, (_, m, k)) in pins {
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
    supply_labels(drawn, cell, template);
    Ok(())
}

pub(super) fn supply_labels(drawn: &mut Drawn, cell: &Cell, template: &Template) {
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
