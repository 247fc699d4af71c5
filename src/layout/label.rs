// ---------------------------------------------------------------------------
// label.rs: pin, probe and supply labels
// ---------------------------------------------------------------------------

use super::route::{net_nodes, Routed};
use super::types::LI1;
use crate::error::{Error, Result};
use crate::geom::{Label, Rect};
use crate::netlist::Cell;
use crate::tech::Layer;
use crate::template::Template;

// Pin labels in port order, a probe label on the first li1 node of each probed net, and the supply labels
pub fn draw(cell: &Cell, template: &Template, routed: &Routed, width: i64) -> Result<Vec<Label>> {
    let grid = &routed.grid;
    let id = |name: &str| grid.names.iter().position(|known| known == name);
    let square = template.get("li_width");
    let mut labels = Vec::new();
    for port in &cell.ports {
        let Some(net) = id(port) else { continue };
        let Some(route) = routed.routes.iter().find(|route| route.net == net) else { continue };
        let Some((_, i, k)) = route.pin else { continue };
        labels.push(Label { layer: Layer::Li1, text: port.clone(), rect: Rect::centred(grid.x(i), grid.y(k), square, square), pin: true });
    }
    for probe in &cell.probes {
        let net = id(probe).ok_or_else(|| Error::new(format!("{}: probed net {} is not in the cell", cell.name, probe)))?;
        let first = net_nodes(routed, net).into_iter().find(|node| node.0 == LI1);
        let (_, i, k) = first.ok_or_else(|| Error::new(format!("{}: probed net {} has no li1", cell.name, probe)))?;
        labels.push(Label { layer: Layer::Li1, text: probe.clone(), rect: Rect::centred(grid.x(i), grid.y(k), square, square), pin: false });
    }
    labels.extend(supply_labels(cell, template, width));
    Ok(labels)
}

pub fn supply_labels(cell: &Cell, template: &Template, width: i64) -> Vec<Label> {
    let rail = template.get("rail_width") / 2;
    let height = template.height();
    let x = template.get("pin_x0");
    let square = template.get("li_width");
    let mut labels = Vec::new();
    for port in &cell.ports {
        let (layer, rect) = match port.as_str() {
            "VGND" => (Layer::Met1, Rect::new(0, -rail, width, rail)),
            "VPWR" => (Layer::Met1, Rect::new(0, height - rail, width, height + rail)),
            "VPB" => (Layer::Nwell, Rect::centred(x, height, square, square)),
            "VNB" => (Layer::Pwell, Rect::centred(x, 0, square, square)),
            _ => continue,
        };
        labels.push(Label { layer, text: port.clone(), rect, pin: true });
    }
    labels
}
