// ---------------------------------------------------------------------------
// route.rs: grid maze router on li1 and met1, wires and vias
// ---------------------------------------------------------------------------

use super::contact::{self, licon_rows, ContactMap, Stack};
use super::place::{row_index, PlacedColumn};
use super::{label, Drawn, Port};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::netlist::Cell;
use crate::tech::Layer;
use crate::template::Template;
use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap};

pub const LI1: usize = 0;
pub const MET1: usize = 1;
const LAYER_NAMES: [&str; 2] = ["li1", "met1"];

const STEP_COST: i64 = 10;
const VIA_COST: i64 = 60;

pub type Node = (usize, i64, i64);

#[derive(Debug, Clone)]
pub struct Grid {
    pub columns: i64,
    pub rows: i64,
    pub ranges: [(i64, i64); 2],
    occupant: Vec<Option<usize>>,
    pub edges: Vec<(Node, Node, usize)>,
    pub vias: Vec<(i64, i64, usize)>,
    pub names: Vec<String>,
}

impl Grid {
    // Columns run 1..=columns, rows 0..=rows; ranges bound the rows a signal may use on each layer.
    pub fn new(columns: i64, rows: i64, ranges: [(i64, i64); 2]) -> Grid {
        let size = 2 * (columns as usize + 2) * (rows as usize + 1);
        Grid { columns, rows, ranges, occupant: vec![None; size], edges: Vec::new(), vias: Vec::new(), names: Vec::new() }
    }

    fn index(&self, node: Node) -> Option<usize> {
        let (layer, m, k) = node;
        if m < 1 || m > self.columns || k < 0 || k > self.rows {
            return None;
        }
        Some((layer * (self.columns as usize + 2) + m as usize) * (self.rows as usize + 1) + k as usize)
    }

    pub fn occupant(&self, node: Node) -> Option<usize> {
        self.index(node).and_then(|index| self.occupant[index])
    }

    fn net_name(&self, net: usize) -> String {
        self.names.get(net).cloned().unwrap_or_else(|| format!("#{}", net))
    }

    // A fixed shape keeps the clearance of a routed wire: no other net on the eight nodes around it.
    pub fn occupy(&mut self, node: Node, net: usize) -> Result<()> {
        let index = self.index(node).ok_or_else(|| Error::new(format!("node {:?} lies off the grid", node)))?;
        let (layer, m, k) = node;
        for dm in -1..=1 {
            for dk in -1..=1 {
                let near = (layer, m + dm, k + dk);
                match self.occupant(near) {
                    Some(other) if other != net => {
                        let rule = if layer == LI1 { "li1 spacing (li.3)" } else { "met1 spacing (met1.2)" };
                        return Err(Error::new(format!(
                            "{} of net {} at node ({}, {}) comes within {} of net {} at node ({}, {})",
                            LAYER_NAMES[layer],
                            self.net_name(net),
                            m,
                            k,
                            rule,
                            self.net_name(other),
                            near.1,
                            near.2
                        )));
                    }
                    _ => {}
                }
            }
        }
        self.occupant[index] = Some(net);
        Ok(())
    }

    pub fn free_for(&self, node: Node, net: usize) -> bool {
        let Some(index) = self.index(node) else { return false };
        match self.occupant[index] {
            Some(owner) => return owner == net,
            None => {}
        }
        let (layer, m, k) = node;
        let (low, high) = self.ranges[layer];
        if k < low || k > high {
            return false;
        }
        for dm in -1..=1 {
            for dk in -1..=1 {
                if let Some(owner) = self.occupant((layer, m + dm, k + dk)) {
                    if owner != net {
                        return false;
                    }
                }
            }
        }
        true
    }

    // mcon.2 and the met1 pads keep vias three rows or two columns apart.
    pub fn via_fits(&self, m: i64, k: i64) -> bool {
        self.vias.iter().all(|&(vm, vk, _)| (vm - m).abs() >= 2 || (vk - k).abs() >= 3)
    }

    pub fn nodes_of(&self, net: usize) -> Vec<Node> {
        let mut nodes = Vec::new();
        for layer in [LI1, MET1] {
            for m in 1..=self.columns {
                for k in 0..=self.rows {
                    if self.occupant((layer, m, k)) == Some(net) {
                        nodes.push((layer, m, k));
                    }
                }
            }
        }
        nodes
    }

    // Connects each group to the tree grown from the first, shortest path first.
    pub fn route(&mut self, net: usize, name: &str, groups: &[Vec<Node>]) -> Result<()> {
        if groups.len() < 2 {
            return Ok(());
        }
        for group in groups {
            for node in group {
                self.occupy(*node, net)?;
            }
        }
        let mut tree: BTreeSet<Node> = groups[0].iter().copied().collect();
        let mut pending: Vec<&Vec<Node>> = groups[1..].iter().collect();
        while !pending.is_empty() {
            let targets: BTreeSet<Node> = pending.iter().flat_map(|group| group.iter().copied()).collect();
            let path = self
                .search(net, &tree, &|node| targets.contains(&node))
                .ok_or_else(|| Error::new(format!("unrouted net {}", name)))?;
            let end = *path.last().unwrap();
            let reached = pending.iter().position(|group| group.contains(&end)).unwrap();
            self.commit(net, &path)?;
            tree.extend(path.iter().copied());
            tree.extend(pending[reached].iter().copied());
            pending.remove(reached);
        }
        Ok(())
    }

    // A li1 node of the net on a pin crossing, extended to the nearest free one if the net has none.
    pub fn pin(&mut self, net: usize, name: &str, crossing: &dyn Fn(i64, i64) -> bool, covered: &BTreeSet<Node>) -> Result<Node> {
        let tree: BTreeSet<Node> = self.nodes_of(net).into_iter().filter(|node| node.0 == LI1).collect();
        if tree.is_empty() {
            return Err(Error::new(format!("net {} has no li1 to carry its pin", name)));
        }
        let middle = self.rows / 2;
        let mut candidates: Vec<Node> = tree.iter().copied().filter(|&(_, m, k)| crossing(m, k) && covered.contains(&(LI1, m, k))).collect();
        candidates.sort_by_key(|&(_, m, k)| ((k - middle).abs(), k, m));
        if let Some(node) = candidates.first() {
            return Ok(*node);
        }
        if let Some(path) = self.search_layer(net, &tree, LI1, &|(layer, m, k)| layer == LI1 && crossing(m, k)) {
            self.commit(net, &path)?;
            return Ok(*path.last().unwrap());
        }

        // boxed in on li1: reach a crossing through met1 and leave two nodes of li1 there for li.6
        let everything: BTreeSet<Node> = self.nodes_of(net).into_iter().collect();
        let room = |node: Node| -> Option<Node> {
            let (layer, m, k) = node;
            if layer != LI1 || !crossing(m, k) {
                return None;
            }
            [(LI1, m, k + 1), (LI1, m, k - 1)].into_iter().find(|beside| self.free_for(*beside, net))
        };
        let path = self
            .search(net, &everything, &|node| room(node).is_some())
            .ok_or_else(|| Error::new(format!("no pin crossing reachable for net {}", name)))?;
        let end = *path.last().unwrap();
        let beside = room(end).expect("the search ends where li1 has room");
        self.commit(net, &path)?;
        self.commit(net, &[end, beside])?;
        Ok(end)
    }

    fn commit(&mut self, net: usize, path: &[Node]) -> Result<()> {
        for node in path {
            self.occupy(*node, net)?;
        }
        for pair in path.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            if a.0 == b.0 {
                self.edges.push((a, b, net));
            } else {
                self.vias.push((a.1, a.2, net));
            }
        }
        Ok(())
    }

    fn search(&self, net: usize, sources: &BTreeSet<Node>, target: &dyn Fn(Node) -> bool) -> Option<Vec<Node>> {
        self.search_with(net, sources, None, target)
    }

    fn search_layer(&self, net: usize, sources: &BTreeSet<Node>, layer: usize, target: &dyn Fn(Node) -> bool) -> Option<Vec<Node>> {
        self.search_with(net, sources, Some(layer), target)
    }

    fn search_with(&self, net: usize, sources: &BTreeSet<Node>, only: Option<usize>, target: &dyn Fn(Node) -> bool) -> Option<Vec<Node>> {
        let size = self.occupant.len();
        let mut cost = vec![i64::MAX; size];
        let mut previous: Vec<Option<Node>> = vec![None; size];
        let mut heap = BinaryHeap::new();
        for &node in sources {
            if let Some(index) = self.index(node) {
                cost[index] = 0;
                heap.push(Reverse((0i64, node)));
            }
        }
        while let Some(Reverse((spent, node))) = heap.pop() {
            let index = self.index(node).unwrap();
            if spent > cost[index] {
                continue;
            }
            if !sources.contains(&node) && target(node) {
                let mut path = vec![node];
                let mut current = node;
                while let Some(step) = previous[self.index(current).unwrap()] {
                    path.push(step);
                    current = step;
                }
                path.reverse();
                return Some(path);
            }
            let (layer, m, k) = node;
            let mut moves: Vec<(Node, i64)> = vec![
                ((layer, m + 1, k), STEP_COST),
                ((layer, m - 1, k), STEP_COST),
                ((layer, m, k + 1), STEP_COST),
                ((layer, m, k - 1), STEP_COST),
            ];
            if only.is_none() && self.via_fits(m, k) {
                moves.push(((1 - layer, m, k), VIA_COST));
            }
            for (next, step) in moves {
                if !self.free_for(next, net) {
                    continue;
                }
                if next.0 != layer && (!self.free_for((LI1, m, k), net) || !self.free_for((MET1, m, k), net)) {
                    continue;
                }
                let Some(next_index) = self.index(next) else { continue };
                let total = spent + step;
                if total < cost[next_index] {
                    cost[next_index] = total;
                    previous[next_index] = Some(node);
                    heap.push(Reverse((total, next)));
                }
            }
        }
        None
    }
}

// ---------------------------------------------------------------------------
// Wiring
// ---------------------------------------------------------------------------

pub(super) enum Wiring {
    Fixed(Error),
    Route(Error),
}

// The routed grid, the contact stacks and the pin nodes
type Wired = (Grid, Vec<Stack>, Vec<(String, Node)>);

// Contact stacks and gate pads on the grid, then routes and pins.
#[allow(clippy::too_many_arguments)]
fn wire(
    cell: &Cell,
    template: &Template,
    placed: &[PlacedColumn],
    contacts: &ContactMap,
    names: &[String],
    ports: &[Port],
    grid: &mut Grid,
    strap_limit: usize,
) -> std::result::Result<(Vec<Stack>, Vec<(String, Node)>), Wiring> {
    let id = |name: &str| names.iter().position(|known| known == name).unwrap();
    let rows = grid.rows;
    let columns_on_grid = grid.columns;
    let (mut groups, stacks) = contact::fix(cell, template, placed, contacts, names, grid, strap_limit)?;
    for (supply, k) in [("VGND", 0), ("VPWR", rows)] {
        let net = id(supply);
        if let Some(list) = groups.get_mut(&net) {
            list.insert(0, (1..=columns_on_grid).map(|m| (LI1, m, k)).collect());
        }
    }

    // route, most terminals first
    let mut order: Vec<(usize, Vec<Vec<Node>>)> = groups.into_iter().collect();
    order.sort_by_key(|(net, list)| (Reverse(list.len()), names[*net].clone()));
    for (net, list) in &order {
        grid.route(*net, &names[*net], list).map_err(Wiring::Route)?;
    }

    let pins = label::pins(cell, ports, grid, names)?;
    Ok((stacks, pins))
}

// Fixed li1 and routes; where the wiring fails, straps to the rails give up contacts to free the grid.
pub(super) fn connect(
    cell: &Cell,
    template: &Template,
    placed: &[PlacedColumn],
    contacts: &ContactMap,
    names: &[String],
    ports: &[Port],
    grid: &Grid,
) -> Result<Wired> {
    let most = contacts.values().map(|contact| {
        let (bottom, top) = contact::extents(placed, row_index(contact.polarity), contact.column);
        licon_rows(template, contact.polarity, bottom, top, true).len()
    });
    let most = most.max().unwrap_or(1);
    let mut wired = None;
    let mut failure = None;
    for strap_limit in (1..=most).rev() {
        let mut attempt = grid.clone();
        match wire(cell, template, placed, contacts, names, ports, &mut attempt, strap_limit) {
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
    Ok((grid, stacks, pins))
}

// ---------------------------------------------------------------------------
// Drawing
// ---------------------------------------------------------------------------

// Routed wires and vias
pub(super) fn draw(drawn: &mut Drawn, template: &Template, grid: &Grid, names: &[String]) {
    let t = |name: &str| template.get(name);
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

    fn grid() -> Grid {
        Grid::new(7, 24, [(2, 22), (3, 21)])
    }

    #[test]
    fn routes_around_another_net() {
        let mut grid = grid();
        for k in 6..=14 {
            grid.occupy((LI1, 4, k), 1).unwrap();
        }
        grid.route(0, "A", &[vec![(LI1, 2, 10)], vec![(LI1, 6, 10)]]).unwrap();
        for (a, b, _) in &grid.edges {
            for node in [a, b] {
                assert!((node.1 - 4).abs() >= 2 || node.2 < 5 || node.2 > 15 || node.0 == MET1, "{:?}", node);
            }
        }
    }

    #[test]
    fn unroutable_net_fails() {
        let mut grid = grid();
        for k in 0..=24 {
            grid.occupy((LI1, 4, k), 1).unwrap();
            grid.occupy((MET1, 4, k), 1).unwrap();
        }
        let error = grid.route(0, "A", &[vec![(LI1, 2, 10)], vec![(LI1, 6, 10)]]).unwrap_err();
        assert_eq!(error.message, "unrouted net A");
    }

    #[test]
    fn vias_keep_apart() {
        let mut grid = grid();
        grid.vias.push((3, 10, 0));
        assert!(!grid.via_fits(4, 12));
        assert!(!grid.via_fits(2, 8));
        assert!(grid.via_fits(5, 10));
        assert!(grid.via_fits(3, 13));
        assert!(grid.via_fits(3, 7));
    }

    #[test]
    fn fixed_shapes_keep_clearance() {
        let mut grid = grid();
        grid.names = vec!["A".into(), "Y".into()];
        grid.occupy((LI1, 3, 10), 1).unwrap();
        for (m, k) in [(4, 11), (3, 11), (2, 9), (4, 10)] {
            let error = grid.occupy((LI1, m, k), 0).unwrap_err();
            assert!(error.message.contains("li1 of net A") && error.message.contains("li.3") && error.message.contains("net Y at node (3, 10)"), "{}", error);
        }
        grid.occupy((LI1, 5, 11), 0).unwrap();
        grid.occupy((LI1, 3, 12), 0).unwrap();
        grid.occupy((LI1, 2, 10), 1).unwrap();
        grid.occupy((MET1, 4, 11), 0).unwrap();
        grid.occupy((MET1, 4, 12), 0).unwrap();
        let error = grid.occupy((MET1, 5, 13), 1).unwrap_err();
        assert!(error.message.contains("met1.2"), "{}", error);
    }

    #[test]
    fn nets_never_touch_diagonally() {
        let mut grid = grid();
        grid.occupy((LI1, 3, 10), 1).unwrap();
        assert!(!grid.free_for((LI1, 4, 11), 0));
        assert!(grid.free_for((LI1, 5, 11), 0));
        assert!(grid.free_for((LI1, 4, 11), 1));
    }
}
