// ---------------------------------------------------------------------------
// route.rs: negotiated rip-up and reroute on li1 and met1
// ---------------------------------------------------------------------------

use super::contact::Terminals;
use super::grid::Grid;
use super::types::{Node, LI1, MET1};
use crate::geom::{Rect, Shape};
use crate::tech::Layer;
use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap};

// Costs of a step along a layer and of a via
const STEP_COST: i64 = 10;
const VIA_COST: i64 = 60;

// Passes of rip-up and reroute before a placement is given up
pub const MOST_PASSES: usize = 40;

// Cost of sharing clearance with one other net in the first negotiated pass, its growth per pass and its
// ceiling; the ceiling leaves the history of shared nodes to decide the later passes
const FIRST_PRESENT: i64 = 20;
const PRESENT_GROWTH: (i64, i64) = (3, 2);
const MOST_PRESENT: i64 = 1000;

// Cost added to a node each pass that it is shared
const HISTORY_STEP: i64 = 10;

// How a search treats other nets' routes: as walls, or as a cost for each net whose clearance it takes
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Mode {
    Walls,
    Shared(i64),
}

// One net's route: its steps, its vias as (track, row), the nodes it added and its pin
#[derive(Debug, Clone, Default)]
pub struct NetRoute {
    pub net: usize,
    pub edges: Vec<(Node, Node)>,
    pub vias: Vec<(i64, i64)>,
    pub nodes: BTreeSet<usize>,
    pub pin: Option<Node>,
}

#[derive(Debug, Clone)]
pub struct Routed {
    pub grid: Grid,
    pub routes: Vec<NetRoute>,
    pub passes: usize,
}

// Nets still unrouted or sharing clearance after the last pass
#[derive(Debug, Clone, PartialEq)]
pub struct Unrouted {
    pub nets: Vec<String>,
    pub passes: usize,
}

// ---------------------------------------------------------------------------
// Occupancy
// ---------------------------------------------------------------------------

struct Router<'a> {
    grid: &'a Grid,
    users: Vec<Vec<usize>>,
    via_users: Vec<Vec<usize>>,
    history: Vec<i64>,
}

impl<'a> Router<'a> {
    fn new(grid: &'a Grid) -> Router<'a> {
        let size = grid.size();
        Router { grid, users: vec![Vec::new(); size], via_users: vec![Vec::new(); size], history: vec![0; size] }
    }

    fn met1_of(&self, position: usize) -> usize {
        let (_, i, k) = self.grid.node(position);
        self.grid.index((MET1, i, k)).unwrap()
    }

    // Other nets whose routed shapes come within clearance of this node
    fn others_near(&self, index: usize, net: usize) -> Vec<usize> {
        let mut others: Vec<usize> = Vec::new();
        for &near in std::iter::once(&index).chain(self.grid.near(index).iter()) {
            others.extend(self.users[near].iter().filter(|&&user| user != net));
        }
        if self.grid.node(index).0 == MET1 {
            for &near in self.grid.pad_near(index) {
                let (_, i, k) = self.grid.node(near);
                let position = self.grid.index((LI1, i, k)).unwrap();
                others.extend(self.via_users[position].iter().filter(|&&user| user != net));
            }
        }
        others.sort_unstable();
        others.dedup();
        others
    }

    // Cost of entering a node, or None where the net may not go
    fn enter(&self, index: usize, net: usize, mode: Mode) -> Option<i64> {
        match self.grid.fixed(index) {
            Some(owner) if owner == net => return Some(0),
            Some(_) => return None,
            None => {}
        }
        if !self.grid.in_range(self.grid.node(index)) || self.grid.fixed_block(index, net) {
            return None;
        }
        let others = self.others_near(index, net).len() as i64;
        match mode {
            Mode::Walls if others > 0 => None,
            Mode::Walls => Some(0),
            Mode::Shared(present) => Some(self.history[index] + present * others),
        }
    }

    // Cost of a via at a position (the li1 index), or None where it cannot stand
    fn via(&self, position: usize, net: usize, own: &[usize], mode: Mode) -> Option<i64> {
        let met1 = self.met1_of(position);
        if !self.grid.via_room(position) || self.grid.pad_blocked(met1, net) {
            return None;
        }
        if self.grid.cut_near(position).iter().any(|near| own.contains(near)) {
            return None;
        }
        let mut others: Vec<usize> = Vec::new();
        for &near in self.grid.via_near(position) {
            others.extend(self.via_users[near].iter().filter(|&&user| user != net));
        }
        for &near in self.grid.pad_near(met1) {
            others.extend(self.users[near].iter().filter(|&&user| user != net));
        }
        others.sort_unstable();
        others.dedup();
        match mode {
            Mode::Walls if !others.is_empty() => None,
            Mode::Walls => Some(0),
            Mode::Shared(present) => Some(self.history[position] + present * others.len() as i64),
        }
    }

    // ---------------------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------------------

    // Cheapest path from any source to a node the target accepts, given the node before it
    fn search(&self, net: usize, sources: &BTreeSet<Node>, own: &[usize], mode: Mode, target: &dyn Fn(Node, Option<Node>) -> bool) -> Option<Vec<Node>> {
        let grid = self.grid;
        let mut cost = vec![i64::MAX; grid.size()];
        let mut previous: Vec<Option<usize>> = vec![None; grid.size()];
        let mut heap = BinaryHeap::new();
        for &node in sources {
            if let Some(index) = grid.index(node) {
                cost[index] = 0;
                heap.push(Reverse((0i64, node)));
            }
        }
        while let Some(Reverse((spent, node))) = heap.pop() {
            let index = grid.index(node).unwrap();
            if spent > cost[index] {
                continue;
            }
            let before = previous[index].map(|from| grid.node(from));
            if !sources.contains(&node) && target(node, before) {
                let mut path = vec![node];
                let mut current = index;
                while let Some(step) = previous[current] {
                    path.push(grid.node(step));
                    current = step;
                }
                path.reverse();
                return Some(path);
            }
            for (next, step) in self.moves(node, net, own, mode) {
                let Some(next_index) = grid.index(next) else { continue };
                let total = spent + step;
                if total < cost[next_index] {
                    cost[next_index] = total;
                    previous[next_index] = Some(index);
                    heap.push(Reverse((total, next)));
                }
            }
        }
        None
    }

    // Steps to the four neighbours on the layer and the via to the other layer, with their costs
    fn moves(&self, node: Node, net: usize, own: &[usize], mode: Mode) -> Vec<(Node, i64)> {
        let (layer, i, k) = node;
        let mut moves = Vec::with_capacity(5);
        for next in [(layer, i + 1, k), (layer, i - 1, k), (layer, i, k + 1), (layer, i, k - 1)] {
            if let Some(index) = self.grid.index(next) {
                if let Some(extra) = self.enter(index, net, mode) {
                    moves.push((next, STEP_COST + extra));
                }
            }
        }
        let other = (1 - layer, i, k);
        let position = self.grid.index((LI1, i, k)).unwrap();
        if let (Some(extra), Some(index)) = (self.via(position, net, own, mode), self.grid.index(other)) {
            if let Some(entry) = self.enter(index, net, mode) {
                moves.push((other, VIA_COST + extra + entry));
            }
        }
        moves
    }

    // ---------------------------------------------------------------------------
    // Nets
    // ---------------------------------------------------------------------------

    fn commit(&mut self, route: &mut NetRoute, path: &[Node]) {
        let net = route.net;
        for node in path {
            let index = self.grid.index(*node).unwrap();
            if self.grid.fixed(index) != Some(net) && route.nodes.insert(index) {
                self.users[index].push(net);
            }
        }
        for pair in path.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            if a.0 == b.0 {
                route.edges.push((a, b));
            } else {
                route.vias.push((a.1, a.2));
                let position = self.grid.index((LI1, a.1, a.2)).unwrap();
                self.via_users[position].push(net);
            }
        }
    }

    fn rip_up(&mut self, route: &NetRoute) {
        let net = route.net;
        for &index in &route.nodes {
            self.users[index].retain(|&user| user != net);
        }
        for &(i, k) in &route.vias {
            let position = self.grid.index((LI1, i, k)).unwrap();
            self.via_users[position].retain(|&user| user != net);
        }
    }

    fn own_vias(&self, route: &NetRoute) -> Vec<usize> {
        route.vias.iter().map(|&(i, k)| self.grid.index((LI1, i, k)).unwrap()).collect()
    }

    // Joins each group to the tree grown from the first, nearest group first, then finds the pin.
    fn route_net(&mut self, terminals: &Terminals, mode: Mode) -> Option<NetRoute> {
        let mut route = NetRoute { net: terminals.net, ..NetRoute::default() };
        if let Some((first, rest)) = terminals.groups.split_first() {
            let mut tree: BTreeSet<Node> = first.iter().copied().collect();
            let mut pending: Vec<&Vec<Node>> = rest.iter().collect();
            while !pending.is_empty() {
                let targets: BTreeSet<Node> = pending.iter().flat_map(|group| group.iter().copied()).collect();
                let own = self.own_vias(&route);
                let path = self.search(route.net, &tree, &own, mode, &|node, _| targets.contains(&node))?;
                let end = *path.last().unwrap();
                let reached = pending.iter().position(|group| group.contains(&end)).unwrap();
                self.commit(&mut route, &path);
                tree.extend(path.iter().copied());
                tree.extend(pending[reached].iter().copied());
                pending.remove(reached);
            }
        }
        if terminals.pin {
            route.pin = Some(self.pin(&mut route, mode)?);
        }
        Some(route)
    }

    // The net's nodes: its fixed shapes and its route
    fn nodes_of(&self, route: &NetRoute) -> BTreeSet<Node> {
        let mut nodes: BTreeSet<Node> = self.grid.fixed_nodes(route.net).into_iter().collect();
        nodes.extend(route.nodes.iter().map(|&index| self.grid.node(index)));
        nodes
    }

    // A li1 node of the net on a pin crossing, nearest the middle row; where the net has none, a path to the
    // nearest free crossing whose last step runs on li1, so that two nodes of li1 meet li.6.
    fn pin(&mut self, route: &mut NetRoute, mode: Mode) -> Option<Node> {
        let grid = self.grid;
        let nodes = self.nodes_of(route);
        let middle = grid.rows / 2;
        let mut covered: Vec<Node> = nodes.iter().copied().filter(|&(layer, i, k)| layer == LI1 && grid.is_crossing(i, k)).collect();
        covered.sort_by_key(|&(_, i, k)| ((k - middle).abs(), k, i));
        if let Some(node) = covered.first() {
            return Some(*node);
        }
        let own = self.own_vias(route);
        let target = |(layer, i, k): Node, before: Option<Node>| layer == LI1 && grid.is_crossing(i, k) && before.is_some_and(|from| from.0 == LI1);
        let path = self.search(route.net, &nodes, &own, mode, &target)?;
        self.commit(route, &path);
        path.last().copied()
    }

    // ---------------------------------------------------------------------------
    // Conflicts
    // ---------------------------------------------------------------------------

    // Nodes shared with another net's clearance and the nets that share them
    fn conflicts(&self, routes: &[NetRoute]) -> (BTreeSet<usize>, BTreeSet<usize>) {
        let mut nodes = BTreeSet::new();
        let mut nets = BTreeSet::new();
        for route in routes {
            let net = route.net;
            for &index in &route.nodes {
                if !self.others_near(index, net).is_empty() {
                    nodes.insert(index);
                    nets.insert(net);
                }
            }
            let own = self.own_vias(route);
            for (position_index, &position) in own.iter().enumerate() {
                let crowded = own.iter().enumerate().any(|(other, near)| other != position_index && self.grid.cut_near(position).contains(near));
                let shared = self.grid.via_near(position).iter().any(|&near| self.via_users[near].iter().any(|&user| user != net));
                let padded = self.grid.pad_near(self.met1_of(position)).iter().any(|&near| self.users[near].iter().any(|&user| user != net));
                if crowded || shared || padded {
                    nodes.insert(position);
                    nets.insert(net);
                }
            }
        }
        (nodes, nets)
    }
}

// ---------------------------------------------------------------------------
// Passes
// ---------------------------------------------------------------------------

// Routes every net: a first pass with other nets' routes as walls, then passes that rip up and reroute every
// net at a growing cost for shared clearance until none is shared, at most MOST_PASSES in all (negotiated
// congestion, as in PathFinder). Nets go in a fixed order, most groups first, with the nets left over from a pass
// moved to the front of the next; ties go to the cheapest path found first, so results repeat exactly.
pub fn route(grid: Grid, terminals: &[Terminals]) -> Result<Routed, Unrouted> {
    let mut order: Vec<&Terminals> = terminals.iter().collect();
    order.sort_by_key(|terminal| (Reverse(terminal.groups.len()), grid.net_name(terminal.net)));
    let mut router = Router::new(&grid);
    let mut routes: Vec<NetRoute> = order.iter().map(|terminal| NetRoute { net: terminal.net, ..NetRoute::default() }).collect();
    let mut mode = Mode::Walls;
    let mut left: BTreeSet<usize> = BTreeSet::new();
    let mut sequence: Vec<usize> = (0..order.len()).collect();
    for pass in 1..=MOST_PASSES {
        left.clear();
        for &slot in &sequence {
            let terminal = order[slot];
            router.rip_up(&routes[slot]);
            routes[slot] = NetRoute { net: terminal.net, ..NetRoute::default() };
            match router.route_net(terminal, mode) {
                Some(route) => routes[slot] = route,
                None if mode == Mode::Walls => {
                    left.insert(terminal.net);
                }
                None => return Err(unrouted(&grid, &BTreeSet::from([terminal.net]), pass)),
            }
        }
        let (shared, nets) = router.conflicts(&routes);
        left.extend(nets);
        // nets left unrouted or sharing go first in the next pass, each group in the fixed order
        let (first, rest): (Vec<usize>, Vec<usize>) = (0..order.len()).partition(|&slot| left.contains(&order[slot].net));
        sequence = first.into_iter().chain(rest).collect();
        if left.is_empty() {
            drop(router);
            return Ok(Routed { grid, routes, passes: pass });
        }
        for index in shared {
            router.history[index] += HISTORY_STEP;
        }
        mode = match mode {
            Mode::Walls => Mode::Shared(FIRST_PRESENT),
            Mode::Shared(present) => Mode::Shared((present * PRESENT_GROWTH.0 / PRESENT_GROWTH.1).min(MOST_PRESENT)),
        };
    }
    Err(unrouted(&grid, &left, MOST_PASSES))
}

fn unrouted(grid: &Grid, nets: &BTreeSet<usize>, passes: usize) -> Unrouted {
    let mut names: Vec<String> = nets.iter().map(|&net| grid.net_name(net)).collect();
    names.sort();
    Unrouted { nets: names, passes }
}


// ---------------------------------------------------------------------------
// Gaps of one net
// ---------------------------------------------------------------------------

// Corner nodes added to one net before its diagonal gaps are given up
const MOST_CORNERS: usize = 64;

impl<'a> Router<'a> {
    // The router's occupancy of finished routes
    fn holding(grid: &'a Grid, routes: &[NetRoute]) -> Router<'a> {
        let mut router = Router::new(grid);
        for route in routes {
            for &index in &route.nodes {
                router.users[index].push(route.net);
            }
            for position in router.own_vias(route) {
                router.via_users[position].push(route.net);
            }
        }
        router
    }

    // Nodes of a net on neighbouring tracks or rows of one layer leave a gap under the layer's spacing, so each
    // such pair is joined by a step. A diagonal pair with neither corner node in the net gets a corner node where
    // no other net's clearance forbids it.
    fn close_gaps(&mut self, route: &mut NetRoute) -> Result<(), String> {
        for _ in 0..MOST_CORNERS {
            let nodes = self.nodes_of(route);
            let Some((from, to, corners)) = self.open_corner(route.net, &nodes) else {
                self.join_neighbours(route, &nodes);
                return Ok(());
            };
            let corner = corners.into_iter().find(|corner| self.enter(self.grid.index(*corner).unwrap(), route.net, Mode::Walls).is_some());
            let Some(corner) = corner else {
                return Err(format!(
                    "{} at track {} row {} meets itself diagonally at track {} row {}, and neither corner is free",
                    self.grid.net_name(route.net),
                    from.1,
                    from.2,
                    to.1,
                    to.2
                ));
            };
            self.commit(route, &[from, corner, to]);
        }
        Err(format!("{} needs more than {} corner nodes", self.grid.net_name(route.net), MOST_CORNERS))
    }

    // A diagonal pair of the net's nodes with neither corner in the net, not both fixed
    fn open_corner(&self, net: usize, nodes: &BTreeSet<Node>) -> Option<(Node, Node, [Node; 2])> {
        for &(layer, i, k) in nodes {
            for dk in [1, -1] {
                let to = (layer, i + 1, k + dk);
                let corners = [(layer, i + 1, k), (layer, i, k + dk)];
                if !nodes.contains(&to) || corners.iter().any(|corner| nodes.contains(corner)) {
                    continue;
                }
                if self.is_fixed(net, (layer, i, k)) && self.is_fixed(net, to) {
                    continue;
                }
                return Some(((layer, i, k), to, corners));
            }
        }
        None
    }

    fn is_fixed(&self, net: usize, node: Node) -> bool {
        self.grid.index(node).is_some_and(|index| self.grid.fixed(index) == Some(net))
    }

    // A step between every two neighbouring nodes of the net that lack one, where either is routed
    fn join_neighbours(&self, route: &mut NetRoute, nodes: &BTreeSet<Node>) {
        let known: BTreeSet<(Node, Node)> = route.edges.iter().flat_map(|&(a, b)| [(a, b), (b, a)]).collect();
        for &(layer, i, k) in nodes {
            for next in [(layer, i + 1, k), (layer, i, k + 1)] {
                let here = (layer, i, k);
                if nodes.contains(&next) && !known.contains(&(here, next)) && !(self.is_fixed(route.net, here) && self.is_fixed(route.net, next)) {
                    route.edges.push((here, next));
                }
            }
        }
    }
}

// Closes the gaps of every net of a finished routing.
pub fn close_gaps(routed: &mut Routed) -> Result<(), String> {
    let mut routes = routed.routes.clone();
    let mut router = Router::holding(&routed.grid, &routes);
    for route in routes.iter_mut() {
        router.close_gaps(route)?;
    }
    routed.routes = routes;
    Ok(())
}

// The nodes of one net, fixed and routed
pub fn net_nodes(routed: &Routed, net: usize) -> BTreeSet<Node> {
    let mut nodes: BTreeSet<Node> = routed.grid.fixed_nodes(net).into_iter().collect();
    for route in routed.routes.iter().filter(|route| route.net == net) {
        nodes.extend(route.nodes.iter().map(|&index| routed.grid.node(index)));
    }
    nodes
}

// ---------------------------------------------------------------------------
// Drawing
// ---------------------------------------------------------------------------

// Wires as straight runs, and each via with its li1 square, mcon and met1 pad. A pad stands wider than the wire,
// so where a node of its net lies on the next track the pad reaches the edge of that node's wire, and no notch
// opens between the pad and a wire that turns there.
pub fn draw(routed: &Routed) -> Vec<Shape> {
    let grid = &routed.grid;
    let rules = grid.rules;
    let mut shapes = Vec::new();
    let mut add = |layer: Layer, rect: Rect, net: usize| shapes.push(Shape { layer, rect, net: Some(grid.net_name(net)) });
    for (layer, net, (i0, k0), (i1, k1)) in merged_runs(&routed.routes) {
        let half = rules.width[layer] / 2;
        let drawn_layer = if layer == LI1 { Layer::Li1 } else { Layer::Met1 };
        add(drawn_layer, Rect::new(grid.x(i0) - half, grid.y(k0) - half, grid.x(i1) + half, grid.y(k1) + half), net);
    }
    let (pad_x, pad_y) = rules.pad;
    for route in &routed.routes {
        let nodes = net_nodes(routed, route.net);
        for &(i, k) in &route.vias {
            let (x, y) = (grid.x(i), grid.y(k));
            add(Layer::Li1, Rect::centred(x, y, rules.width[LI1], rules.width[LI1]), route.net);
            add(Layer::Mcon, Rect::centred(x, y, rules.cut, rules.cut), route.net);
            add(Layer::Met1, Rect::new(x - pad_x, y - pad_y, x + pad_x, y + pad_y), route.net);
            let half = rules.width[MET1] / 2;
            for step in [-1, 1] {
                if !nodes.contains(&(MET1, i + step, k)) {
                    continue;
                }
                let edge = grid.x(i + step) - step * half;
                if (edge - x) * step > pad_x {
                    add(Layer::Met1, Rect::new(x + step * pad_x, y - pad_y, edge, y + pad_y), route.net);
                }
            }
        }
    }
    shapes
}

// Unit steps joined into straight runs, one rectangle each: layer, net and the two ends as (track, row)
fn merged_runs(routes: &[NetRoute]) -> Vec<(usize, usize, (i64, i64), (i64, i64))> {
    let mut horizontal: BTreeSet<(usize, usize, i64, i64)> = BTreeSet::new();
    let mut vertical: BTreeSet<(usize, usize, i64, i64)> = BTreeSet::new();
    for route in routes {
        for &((layer, i0, k0), (_, i1, k1)) in &route.edges {
            if k0 == k1 {
                horizontal.insert((layer, route.net, k0, i0.min(i1)));
            } else {
                vertical.insert((layer, route.net, i0, k0.min(k1)));
            }
        }
    }
    let mut runs = Vec::new();
    for (layer, net, k, from, to) in join_runs(&horizontal) {
        runs.push((layer, net, (from, k), (to, k)));
    }
    for (layer, net, i, from, to) in join_runs(&vertical) {
        runs.push((layer, net, (i, from), (i, to)));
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
    use crate::layout::grid::tests::uniform;

    fn terminals(net: usize, groups: Vec<Vec<Node>>) -> Terminals {
        Terminals { net, groups, pin: false }
    }

    fn named(mut grid: Grid, names: &[&str]) -> Grid {
        grid.names = names.iter().map(|name| name.to_string()).collect();
        grid
    }

    #[test]
    fn routes_around_another_net() {
        let mut grid = named(uniform(7, 24), &["A", "Y"]);
        for k in 6..=14 {
            grid.occupy((LI1, 3, k), 1).unwrap();
        }
        let routed = route(grid, &[terminals(0, vec![vec![(LI1, 1, 10)], vec![(LI1, 5, 10)]])]).unwrap();
        assert_eq!(routed.passes, 1);
        for (a, b) in &routed.routes[0].edges {
            for node in [a, b] {
                assert!((node.1 - 3).abs() >= 2 || node.2 < 5 || node.2 > 15 || node.0 == MET1, "{:?}", node);
            }
        }
    }

    #[test]
    fn unroutable_net_fails_by_name() {
        let mut grid = named(uniform(7, 24), &["A", "Y"]);
        for k in 0..=24 {
            grid.occupy((LI1, 3, k), 1).unwrap();
            grid.occupy((MET1, 3, k), 1).unwrap();
        }
        let error = route(grid, &[terminals(0, vec![vec![(LI1, 1, 10)], vec![(LI1, 5, 10)]])]).unwrap_err();
        assert_eq!(error, Unrouted { nets: vec!["A".into()], passes: 2 });
    }

    // Nodes of two routes within clearance of each other
    fn shared(routed: &Routed) -> usize {
        let grid = &routed.grid;
        let mut count = 0;
        for a in &routed.routes {
            for b in routed.routes.iter().filter(|b| b.net != a.net) {
                for &index in &a.nodes {
                    count += grid.near(index).iter().chain([index].iter()).filter(|near| b.nodes.contains(near)).count();
                }
            }
        }
        count
    }

    // A runs the full height of a one-layer channel and walls B off in the first pass; rip-up and reroute moves A
    // round B's terminals.
    #[test]
    fn rip_up_frees_a_walled_net() {
        let mut grid = named(uniform(9, 24), &["A", "B", "W"]);
        for i in 0..9 {
            for k in 0..=24 {
                grid.occupy((MET1, i, k), 2).unwrap();
            }
        }
        for (net, node) in [(0, (LI1, 4, 2)), (0, (LI1, 4, 22)), (1, (LI1, 2, 12)), (1, (LI1, 6, 12))] {
            grid.occupy(node, net).unwrap();
        }
        let nets = [terminals(0, vec![vec![(LI1, 4, 2)], vec![(LI1, 4, 22)]]), terminals(1, vec![vec![(LI1, 2, 12)], vec![(LI1, 6, 12)]])];
        let routed = route(grid.clone(), &nets).unwrap();
        assert!(routed.passes > 1, "{} passes", routed.passes);
        assert_eq!(shared(&routed), 0);
        assert!(routed.routes.iter().all(|route| route.vias.is_empty()));

        // with A's first route as a wall, B has no path
        let mut router = Router::new(&grid);
        assert!(router.route_net(&nets[0], Mode::Walls).is_some());
        assert!(router.route_net(&nets[1], Mode::Walls).is_none());
    }

    // A pad 0.29 um wide beside a node of its net on the next track reaches that node's wire edge, 15 nm further,
    // and no further: a pad drawn out to the node's centre came 0.139 um from another net's pad two tracks and two
    // rows away.
    #[test]
    fn a_pad_reaches_the_edge_of_its_neighbour_not_its_centre() {
        let grid = named(uniform(9, 24), &["A"]);
        let node = |layer, i, k| grid.index((layer, i, k)).unwrap();
        let route = NetRoute {
            net: 0,
            edges: vec![((MET1, 2, 10), (MET1, 3, 10)), ((MET1, 3, 10), (MET1, 3, 11))],
            vias: vec![(2, 10)],
            nodes: [node(LI1, 2, 10), node(MET1, 2, 10), node(MET1, 3, 10), node(MET1, 3, 11)].into_iter().collect(),
            pin: None,
        };
        let routed = Routed { grid: grid.clone(), routes: vec![route], passes: 1 };
        let shapes = draw(&routed);
        let met1: Vec<Rect> = shapes.iter().filter(|shape| shape.layer == Layer::Met1).map(|shape| shape.rect).collect();
        let (x, y) = (690, 1700);
        assert!(met1.contains(&Rect::new(x - 145, y - 115, x + 145, y + 115)), "{:?}", met1);
        assert!(met1.contains(&Rect::new(x + 145, y - 115, 920 - 70, y + 115)), "{:?}", met1);
        assert!(met1.iter().all(|rect| rect.y1 <= y + 115 || rect.x0 >= 920 - 70), "{:?}", met1);
        assert_eq!(shapes.iter().filter(|shape| shape.layer == Layer::Mcon).count(), 1);
    }

    fn lone_route(grid: &Grid, net: usize, nodes: &[Node]) -> NetRoute {
        NetRoute { net, nodes: nodes.iter().map(|node| grid.index(*node).unwrap()).collect(), ..NetRoute::default() }
    }

    // Two nodes of one net on a diagonal get a corner node; next to each other they get a step.
    #[test]
    fn gaps_of_one_net_are_closed() {
        let mut grid = named(uniform(9, 24), &["A", "Y"]);
        grid.occupy((LI1, 2, 10), 0).unwrap();
        let route = lone_route(&grid, 0, &[(LI1, 3, 11), (LI1, 3, 12), (LI1, 2, 12)]);
        let mut routed = Routed { grid, routes: vec![route], passes: 1 };
        close_gaps(&mut routed).unwrap();
        let edges = &routed.routes[0].edges;
        let corner = [(LI1, 3, 10), (LI1, 2, 11)].into_iter().find(|corner| edges.iter().any(|(a, b)| a == corner || b == corner));
        assert!(corner.is_some(), "{:?}", edges);
        assert!(edges.contains(&((LI1, 2, 12), (LI1, 3, 12))) || edges.contains(&((LI1, 3, 12), (LI1, 2, 12))), "{:?}", edges);
    }

    // With another net's shape beside both corners, a diagonal gap fails by name.
    #[test]
    fn a_diagonal_gap_with_no_free_corner_fails() {
        let mut grid = named(uniform(9, 24), &["A", "Y"]);
        grid.occupy((LI1, 2, 10), 0).unwrap();
        grid.occupy((LI1, 4, 9), 1).unwrap();
        grid.occupy((LI1, 1, 12), 1).unwrap();
        let route = lone_route(&grid, 0, &[(LI1, 3, 11)]);
        let mut routed = Routed { grid, routes: vec![route], passes: 1 };
        let error = close_gaps(&mut routed).unwrap_err();
        assert!(error.contains("A at track 2 row 10 meets itself diagonally at track 3 row 11"), "{}", error);
    }

    #[test]
    fn the_pin_takes_a_covered_crossing_nearest_the_middle() {
        let mut grid = named(uniform(7, 24), &["A"]);
        for k in 2..=16 {
            grid.occupy((LI1, 2, k), 0).unwrap();
        }
        let group = vec![(2..=16).map(|k| (LI1, 2, k)).collect::<Vec<Node>>()];
        let routed = route(grid, &[Terminals { net: 0, groups: group, pin: true }]).unwrap();
        assert_eq!(routed.routes[0].pin, Some((LI1, 2, 11)));
    }

    // A net with no crossing of its own reaches one by li1, its last step on li1.
    #[test]
    fn the_pin_reaches_the_nearest_crossing() {
        let mut grid = named(uniform(7, 24), &["A"]);
        for k in 9..=11 {
            grid.occupy((LI1, 1, k), 0).unwrap();
        }
        let group = vec![(9..=11).map(|k| (LI1, 1, k)).collect::<Vec<Node>>()];
        let routed = route(grid, &[Terminals { net: 0, groups: group, pin: true }]).unwrap();
        let pin = routed.routes[0].pin.unwrap();
        assert!(pin.0 == LI1 && pin.1 % 2 == 0 && pin.2 % 2 == 1, "{:?}", pin);
        assert_eq!(routed.routes[0].edges.len(), 1, "{:?}", routed.routes[0].edges);
    }
}
