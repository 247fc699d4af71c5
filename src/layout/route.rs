// ---------------------------------------------------------------------------
// route.rs: negotiated rip-up and reroute on li1 and met1
// ---------------------------------------------------------------------------

use super::contact::Terminals;
use super::grid::{under_spacing, Grid};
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

// Passes in a row that leave no fewer nets unresolved than the least so far before a routing is given up; the
// library and stress cells resolve within 5 such passes
pub const STALL_PASSES: usize = 15;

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

// The routed grid, each net's route, the passes used, and the wires and vias drawn
#[derive(Debug, Clone)]
pub struct Routed {
    pub grid: Grid,
    pub routes: Vec<NetRoute>,
    pub passes: usize,
    pub shapes: Vec<Shape>,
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

    // Count of other nets whose routed shapes come within clearance of this node; the search asks this of every
    // node it enters, so the nets are gathered without allocating.
    fn others_near(&self, index: usize, net: usize) -> usize {
        let mut seen = [usize::MAX; 64];
        let mut count = 0;
        let mut note = |user: usize| {
            if user != net && !seen[..count.min(64)].contains(&user) {
                if count < 64 {
                    seen[count] = user;
                }
                count += 1;
            }
        };
        for &near in std::iter::once(&index).chain(self.grid.near(index).iter()) {
            self.users[near].iter().for_each(|&user| note(user));
        }
        if self.grid.node(index).0 == MET1 {
            for &near in self.grid.pad_near(index) {
                let (_, i, k) = self.grid.node(near);
                let position = self.grid.index((LI1, i, k)).unwrap();
                self.via_users[position].iter().for_each(|&user| note(user));
            }
        }
        count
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
        let others = self.others_near(index, net) as i64;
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
        if self.grid.via_near(position).iter().any(|near| own.contains(near)) {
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

    // A node joins the net's route unless a fixed shape of the net holds it already
    fn claim(&mut self, route: &mut NetRoute, node: Node) {
        let index = self.grid.index(node).unwrap();
        if self.grid.fixed(index) != Some(route.net) && route.nodes.insert(index) {
            self.users[index].push(route.net);
        }
    }

    fn commit(&mut self, route: &mut NetRoute, path: &[Node]) {
        let net = route.net;
        for node in path {
            self.claim(route, *node);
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
        for position in self.own_vias(route) {
            self.via_users[position].retain(|&user| user != net);
        }
    }

    // The net's vias, and its pin, where a router outside the cell will drop a via of its own
    fn own_vias(&self, route: &NetRoute) -> Vec<usize> {
        let pin = route.pin.map(|(_, i, k)| (i, k));
        route.vias.iter().chain(pin.iter()).map(|&(i, k)| self.grid.index((LI1, i, k)).unwrap()).collect()
    }

    // Whether a via could stand on a pin at this li1 node: room for its pad inside the cell, no fixed shape of
    // another net within met1.2 of the pad, and no via of the net within mcon.2 or met1.2
    fn access(&self, node: Node, net: usize, own: &[usize]) -> bool {
        let position = self.grid.index(node).unwrap();
        self.grid.via_room(position) && !self.grid.pad_blocked(self.met1_of(position), net) && !self.grid.via_near(position).iter().any(|near| own.contains(near))
    }

    // Whether another net's met1 or via stands within reach of the via that a pin at this li1 node would take
    fn access_crowded(&self, node: Node, net: usize) -> bool {
        let position = self.grid.index(node).unwrap();
        let others = |list: &[usize], users: &[Vec<usize>]| list.iter().any(|&near| users[near].iter().any(|&user| user != net));
        others(self.grid.pad_near(self.met1_of(position)), &self.users) || others(self.grid.via_near(position), &self.via_users)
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
            let (_, i, k) = self.pin(&mut route, mode)?;
            route.pin = Some((LI1, i, k));
            self.via_users[self.grid.index((LI1, i, k)).unwrap()].push(route.net);
        }
        Some(route)
    }

    fn nodes_of(&self, route: &NetRoute) -> BTreeSet<Node> {
        route_nodes(self.grid, route)
    }

    // A li1 node of the net on a pin crossing where a via can stand, with no other net in reach of that via first,
    // then nearest the middle row; where the net has none, a path to the nearest such crossing whose last step
    // runs on li1, so that two nodes of li1 meet li.6. A router outside the cell reaches the pin through that via.
    fn pin(&mut self, route: &mut NetRoute, mode: Mode) -> Option<Node> {
        let grid = self.grid;
        let nodes = self.nodes_of(route);
        let middle = grid.rows / 2;
        let own = self.own_vias(route);
        let mut covered: Vec<Node> =
            nodes.iter().copied().filter(|&(layer, i, k)| layer == LI1 && grid.is_crossing(i, k) && self.access((layer, i, k), route.net, &own)).collect();
        covered.sort_by_key(|&(layer, i, k)| (self.access_crowded((layer, i, k), route.net), (k - middle).abs(), k, i));
        if let Some(node) = covered.first() {
            return Some(*node);
        }
        let target = |(layer, i, k): Node, before: Option<Node>| {
            layer == LI1 && grid.is_crossing(i, k) && before.is_some_and(|from| from.0 == LI1) && self.access((layer, i, k), route.net, &own)
        };
        let path = self.search(route.net, &nodes, &own, mode, &target)?;
        self.commit(route, &path);
        path.last().copied()
    }

    // ---------------------------------------------------------------------------
    // Conflicts
    // ---------------------------------------------------------------------------

    // Nodes shared with another net's clearance, or left on a diagonal of their own net that no corner can close,
    // and the nets they belong to
    fn conflicts(&self, routes: &[NetRoute]) -> (BTreeSet<usize>, BTreeSet<usize>) {
        let mut nodes = BTreeSet::new();
        let mut nets = BTreeSet::new();
        for route in routes {
            let net = route.net;
            for &index in &route.nodes {
                if self.others_near(index, net) > 0 {
                    nodes.insert(index);
                    nets.insert(net);
                }
            }
            let blocked = self.blocked_corners(route);
            if !blocked.is_empty() {
                nodes.extend(blocked);
                nets.insert(net);
            }
            let own = self.own_vias(route);
            for (position_index, &position) in own.iter().enumerate() {
                let crowded = own.iter().enumerate().any(|(other, near)| other != position_index && self.grid.via_near(position).contains(near));
                let shared = self.grid.via_near(position).iter().any(|&near| self.via_users[near].iter().any(|&user| user != net));
                let padded = self.grid.pad_near(self.met1_of(position)).iter().any(|&near| self.users[near].iter().any(|&user| user != net));
                if crowded || shared || padded {
                    nodes.insert(position);
                    nets.insert(net);
                }
            }
        }
        self.reach_conflicts(routes, &mut nodes, &mut nets);
        (nodes, nets)
    }

    // A pad drawn out to a node of its net in its row is wider than the pad that the clearance lists know, so each
    // such piece is measured against other nets' met1 wires, pads and pieces as drawn, and against the pad of the
    // via that a router outside the cell drops on each pin.
    fn reach_conflicts(&self, routes: &[NetRoute], nodes: &mut BTreeSet<usize>, nets: &mut BTreeSet<usize>) {
        let (pad_x, pad_y) = self.grid.rules.pad;
        let spacing = self.grid.rules.spacing[MET1];
        let mut pads: Vec<(usize, usize, Rect)> = Vec::new();
        let mut pieces: Vec<(usize, usize, Rect)> = Vec::new();
        let pad = |(i, k): (i64, i64)| (self.grid.index((LI1, i, k)).unwrap(), Rect::centred(self.grid.x(i), self.grid.y(k), 2 * pad_x, 2 * pad_y));
        for route in routes {
            let own = route_nodes(self.grid, route);
            for &(i, k) in &route.vias {
                let (position, rect) = pad((i, k));
                pads.push((route.net, position, rect));
                pieces.extend(pad_reaches(self.grid, (i, k), &own).into_iter().map(|piece| (route.net, position, piece)));
            }
            if let Some((_, i, k)) = route.pin {
                let (position, rect) = pad((i, k));
                pads.push((route.net, position, rect));
            }
        }
        for &(net, position, piece) in &pieces {
            for near in self.grid.nodes_near_rect(MET1, &piece) {
                let owners = self.users[near].iter().copied().chain(self.grid.fixed(near));
                if owners.filter(|&owner| owner != net).count() > 0 {
                    nodes.extend([position, near]);
                    nets.insert(net);
                }
            }
            for &(other, other_position, shape) in pads.iter().chain(&pieces) {
                let gap_x = i128::from((shape.x0 - piece.x1).max(piece.x0 - shape.x1));
                let gap_y = i128::from((shape.y0 - piece.y1).max(piece.y0 - shape.y1));
                if other != net && under_spacing(gap_x, gap_y, spacing) {
                    nodes.extend([position, other_position]);
                    nets.extend([net, other]);
                }
            }
        }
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
    let (mut least, mut stalled) = (usize::MAX, 0);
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
            for route in routes.iter_mut() {
                if router.close_gaps(route).is_err() {
                    return Err(unrouted(&grid, &BTreeSet::from([route.net]), pass));
                }
            }
            drop(router);
            let mut routed = Routed { grid, routes, passes: pass, shapes: Vec::new() };
            routed.shapes = draw(&routed);
            return Ok(routed);
        }
        if left.len() < least {
            (least, stalled) = (left.len(), 0);
        } else {
            stalled += 1;
            if stalled == STALL_PASSES {
                return Err(unrouted(&grid, &left, pass));
            }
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

// The nodes from one node to another along a row or a track, both ends included
fn line(from: Node, to: Node) -> Vec<Node> {
    let (layer, i, k) = from;
    let steps = (to.1 - i).abs().max((to.2 - k).abs());
    (0..=steps).map(|step| (layer, i + step * (to.1 - i).signum(), k + step * (to.2 - k).signum())).collect()
}

impl<'a> Router<'a> {
    // Nodes of a net that come closer than the layer's spacing leave a gap within the net. A pair on different
    // tracks and rows with neither corner of their rectangle in the net gets a corner path where no other net's
    // clearance forbids it; then every pair along one row or track, and every two neighbouring nodes, is joined
    // by steps. Pairs of fixed nodes are left as their shapes draw them.
    fn close_gaps(&mut self, route: &mut NetRoute) -> Result<(), String> {
        for _ in 0..MOST_CORNERS {
            let nodes = self.nodes_of(route);
            let Some((from, to)) = self.open_corners(route.net, &nodes).into_iter().next() else {
                self.join_lines(route, &nodes);
                return Ok(());
            };
            let Some(path) = self.corner_path(route.net, from, to, &nodes) else {
                return Err(format!(
                    "{} at track {} row {} meets itself diagonally at track {} row {}, and neither corner is free",
                    self.grid.net_name(route.net),
                    from.1,
                    from.2,
                    to.1,
                    to.2
                ));
            };
            self.commit(route, &path);
        }
        Err(format!("{} needs more than {} corner nodes", self.grid.net_name(route.net), MOST_CORNERS))
    }

    // Squares that overlap or share a side of some length; squares meeting at one corner only do not touch
    fn touching(&self, a: Node, b: Node) -> bool {
        let width = self.grid.rules.width[a.0];
        let (dx, dy) = ((self.grid.x(a.1) - self.grid.x(b.1)).abs(), (self.grid.y(a.2) - self.grid.y(b.2)).abs());
        dx <= width && dy <= width && (dx < width || dy < width)
    }

    fn is_fixed(&self, net: usize, node: Node) -> bool {
        self.grid.index(node).is_some_and(|index| self.grid.fixed(index) == Some(net))
    }

    // Pairs of the net's nodes on different tracks and rows within the layer's spacing, neither corner of their
    // rectangle in the net and not both fixed; the nearest track first, the row above before the row below
    fn open_corners(&self, net: usize, nodes: &BTreeSet<Node>) -> Vec<(Node, Node)> {
        let mut pairs = Vec::new();
        for &from in nodes {
            let index = self.grid.index(from).unwrap();
            let mut near: Vec<Node> =
                self.grid.near(index).iter().map(|&other| self.grid.node(other)).filter(|to| to.1 > from.1 && to.2 != from.2 && nodes.contains(to)).collect();
            near.sort_by_key(|to| (to.1 - from.1, (to.2 - from.2).abs(), Reverse(to.2 - from.2)));
            for to in near {
                let corners = [(from.0, to.1, from.2), (from.0, from.1, to.2)];
                if self.touching(from, to) || corners.iter().any(|corner| nodes.contains(corner)) {
                    continue;
                }
                if !(self.is_fixed(net, from) && self.is_fixed(net, to)) {
                    pairs.push((from, to));
                }
            }
        }
        pairs
    }

    // The path between the two nodes through the first corner whose legs the net may take, along the row first
    fn corner_path(&self, net: usize, from: Node, to: Node, nodes: &BTreeSet<Node>) -> Option<Vec<Node>> {
        for corner in [(from.0, to.1, from.2), (from.0, from.1, to.2)] {
            let mut path = line(from, corner);
            path.extend(line(corner, to).into_iter().skip(1));
            let free = path[1..path.len() - 1]
                .iter()
                .all(|node| nodes.contains(node) || self.grid.index(*node).is_some_and(|index| self.enter(index, net, Mode::Walls).is_some()));
            if free {
                return Some(path);
            }
        }
        None
    }

    // Steps between neighbouring nodes of the net, and along the row or track between two nodes of the net whose
    // shapes come within the layer's spacing, where either is routed
    fn join_lines(&mut self, route: &mut NetRoute, nodes: &BTreeSet<Node>) {
        let mut known: BTreeSet<(Node, Node)> = route.edges.iter().flat_map(|&(a, b)| [(a, b), (b, a)]).collect();
        for &from in nodes {
            let index = self.grid.index(from).unwrap();
            let mut partners: Vec<Node> = [(from.0, from.1 + 1, from.2), (from.0, from.1, from.2 + 1)].into_iter().filter(|to| nodes.contains(to)).collect();
            for &other in self.grid.near(index) {
                let to = self.grid.node(other);
                let ahead = (to.2 == from.2 && to.1 > from.1) || (to.1 == from.1 && to.2 > from.2);
                if ahead && nodes.contains(&to) && !self.touching(from, to) && !partners.contains(&to) {
                    partners.push(to);
                }
            }
            for to in partners {
                if self.is_fixed(route.net, from) && self.is_fixed(route.net, to) {
                    continue;
                }
                let path = line(from, to);
                for pair in path.windows(2) {
                    if known.insert((pair[0], pair[1])) {
                        known.insert((pair[1], pair[0]));
                        route.edges.push((pair[0], pair[1]));
                    }
                }
                for node in &path[1..path.len() - 1] {
                    self.claim(route, *node);
                }
            }
        }
    }

    // Routed nodes of a net that meet another node of the net on a diagonal that no corner path can close
    fn blocked_corners(&self, route: &NetRoute) -> Vec<usize> {
        let nodes = self.nodes_of(route);
        let mut blocked = Vec::new();
        for (from, to) in self.open_corners(route.net, &nodes) {
            if self.corner_path(route.net, from, to, &nodes).is_none() {
                blocked.extend([from, to].iter().filter(|node| !self.is_fixed(route.net, **node)).map(|node| self.grid.index(*node).unwrap()));
            }
        }
        blocked
    }
}

// The nodes of a route's net: its fixed shapes and its route
fn route_nodes(grid: &Grid, route: &NetRoute) -> BTreeSet<Node> {
    let mut nodes: BTreeSet<Node> = grid.fixed_nodes(route.net).into_iter().collect();
    nodes.extend(route.nodes.iter().map(|&index| grid.node(index)));
    nodes
}

// The nodes of one net, fixed and routed
pub fn net_nodes(routed: &Routed, net: usize) -> BTreeSet<Node> {
    match routed.routes.iter().find(|route| route.net == net) {
        Some(route) => route_nodes(&routed.grid, route),
        None => routed.grid.fixed_nodes(net).into_iter().collect(),
    }
}

// ---------------------------------------------------------------------------
// Drawing
// ---------------------------------------------------------------------------

// Wires as straight runs, and each via with its li1 square, mcon and met1 pad. A pad stands wider than the wire,
// so where a node of its net in the same row comes within met1.2 of the pad, the pad reaches the edge of that
// node's wire, and no notch opens between the pad and a wire that turns there.
fn draw(routed: &Routed) -> Vec<Shape> {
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
            for piece in pad_reaches(grid, (i, k), &nodes) {
                add(Layer::Met1, piece, route.net);
            }
        }
    }
    shapes
}

// Pieces that draw a via's met1 pad out to the wire edge of each node of its net in the same row that comes
// within met1.2 of the pad
fn pad_reaches(grid: &Grid, (i, k): (i64, i64), nodes: &BTreeSet<Node>) -> Vec<Rect> {
    let (pad_x, pad_y) = grid.rules.pad;
    let half = grid.rules.width[MET1] / 2;
    let (x, y) = (grid.x(i), grid.y(k));
    let met1 = grid.index((MET1, i, k)).unwrap();
    let mut pieces = Vec::new();
    for &other in grid.pad_near(met1) {
        let (_, j, row) = grid.node(other);
        if row != k || j == i || !nodes.contains(&(MET1, j, k)) {
            continue;
        }
        let step = (j - i).signum();
        let edge = grid.x(j) - step * half;
        if (edge - x) * step > pad_x {
            pieces.push(Rect::new(x + step * pad_x, y - pad_y, edge, y + pad_y));
        }
    }
    pieces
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

    // The router's occupancy of routes laid by hand
    fn holding<'a>(grid: &'a Grid, routes: &[NetRoute]) -> Router<'a> {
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

    // Closes the gaps of every net of routes laid by hand, as the router does before it returns
    fn close_all_gaps(routed: &mut Routed) -> Result<(), (usize, String)> {
        let mut routes = routed.routes.clone();
        let mut router = holding(&routed.grid, &routes);
        for route in routes.iter_mut() {
            router.close_gaps(route).map_err(|message| (route.net, message))?;
        }
        routed.routes = routes;
        Ok(())
    }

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
        let routed = Routed { grid: grid.clone(), routes: vec![route], passes: 1, shapes: Vec::new() };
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
        let mut routed = Routed { grid, routes: vec![route], passes: 1, shapes: Vec::new() };
        close_all_gaps(&mut routed).unwrap();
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
        let mut routed = Routed { grid, routes: vec![route], passes: 1, shapes: Vec::new() };
        let (net, error) = close_all_gaps(&mut routed).unwrap_err();
        assert_eq!(net, 0);
        assert!(error.contains("A at track 2 row 10 meets itself diagonally at track 3 row 11"), "{}", error);
    }

    fn walled(grid: &mut Grid, wall: usize) {
        for i in 0..grid.columns() {
            for k in 0..=grid.rows {
                grid.occupy((MET1, i, k), wall).unwrap();
            }
        }
    }

    fn fixed_group(grid: &mut Grid, net: usize, i: i64, rows: std::ops::RangeInclusive<i64>) -> Vec<Node> {
        let nodes: Vec<Node> = rows.map(|k| (LI1, i, k)).collect();
        for node in &nodes {
            grid.occupy(*node, net).unwrap();
        }
        nodes
    }

    // A first route that ends diagonal to its own group with both corners beside other nets is routed again,
    // rather than given up when its gaps are closed.
    #[test]
    fn a_diagonal_that_cannot_close_is_routed_again() {
        let mut grid = named(uniform(9, 24), &["A", "X", "Y", "Z", "W"]);
        walled(&mut grid, 4);
        let first = fixed_group(&mut grid, 0, 2, 6..=8);
        let second = fixed_group(&mut grid, 0, 3, 12..=14);
        for (net, node) in [(1, (LI1, 4, 7)), (2, (LI1, 1, 10)), (3, (LI1, 5, 11))] {
            grid.occupy(node, net).unwrap();
        }
        let routed = route(grid, &[terminals(0, vec![first, second])]).unwrap();
        let mut router = holding(&routed.grid, &routed.routes);
        assert!(router.blocked_corners(&routed.routes[0]).is_empty());
        let mut route = routed.routes[0].clone();
        assert!(router.close_gaps(&mut route).is_ok());
    }

    fn uneven(rows: i64) -> Grid {
        Grid::new(vec![170, 380, 420, 650, 880], rows, 170, 1050, [(2, rows - 2), (3, rows - 3)], crate::layout::grid::tests::rules(), (230, 460, 170, 340)).unwrap()
    }

    // On tracks 170, 380, 420, 650 and 880 nm, li1 of one net on the second and fourth tracks stands 100 nm apart
    // and is joined through the third.
    #[test]
    fn nodes_two_tracks_apart_are_joined_on_uneven_tracks() {
        let mut grid = named(uneven(24), &["A", "C", "W"]);
        grid.occupy((MET1, 2, 12), 2).unwrap();
        let groups = vec![fixed_group(&mut grid, 0, 1, 19..=21), fixed_group(&mut grid, 0, 1, 5..=7), fixed_group(&mut grid, 0, 3, 11..=13)];
        let other = vec![fixed_group(&mut grid, 1, 3, 15..=17)];
        let routed = route(grid, &[terminals(0, groups), terminals(1, other)]).unwrap();
        let nodes = net_nodes(&routed, 0);
        let edges: BTreeSet<(Node, Node)> = routed.routes.iter().flat_map(|route| route.edges.iter().flat_map(|&(a, b)| [(a, b), (b, a)])).collect();
        for k in 0..=24 {
            if nodes.contains(&(LI1, 1, k)) && nodes.contains(&(LI1, 3, k)) {
                assert!(edges.contains(&((LI1, 1, k), (LI1, 2, k))) && edges.contains(&((LI1, 2, k), (LI1, 3, k))), "row {}: {:?}", k, edges);
            }
        }
    }

    // A pad on the second of those tracks reaches the wire of its net on the fourth, 55 nm from the pad.
    #[test]
    fn a_pad_reaches_a_wire_two_tracks_away() {
        let grid = named(uneven(24), &["A"]);
        let node = |layer, i, k| grid.index((layer, i, k)).unwrap();
        let route = NetRoute {
            net: 0,
            edges: vec![((MET1, 1, 7), (MET1, 2, 7)), ((MET1, 2, 7), (MET1, 3, 7)), ((MET1, 3, 7), (MET1, 3, 8))],
            vias: vec![(1, 7)],
            nodes: [node(LI1, 1, 7), node(MET1, 1, 7), node(MET1, 2, 7), node(MET1, 3, 7), node(MET1, 3, 8)].into_iter().collect(),
            pin: None,
        };
        let routed = Routed { grid: grid.clone(), routes: vec![route], passes: 1, shapes: Vec::new() };
        let met1: Vec<Rect> = draw(&routed).iter().filter(|shape| shape.layer == Layer::Met1).map(|shape| shape.rect).collect();
        let y = 7 * 170;
        assert!(met1.contains(&Rect::new(380 + 145, y - 115, 650 - 70, y + 115)), "{:?}", met1);
    }

    // A's pad at x = 300 nm reaches its wire on the track at 645 nm with a piece from 445 to 575 nm, 230 nm tall.
    // B's pad two rows up on the track at 790 nm stands 200 nm from A's pad but 70 by 110 nm (130 nm corner to
    // corner) from the piece, under met1.2: both nets are shared. Without A's wire there is no piece and no
    // conflict, and B one track further right keeps clear.
    #[test]
    fn a_pad_reach_is_measured_as_drawn() {
        let grid = named(Grid::new(vec![300, 645, 790, 935, 1300], 24, 170, 1600, [(2, 22), (3, 21)], crate::layout::grid::tests::rules(), (230, 460, 170, 340)).unwrap(), &["A", "B"]);
        let node = |layer, i, k| grid.index((layer, i, k)).unwrap();
        let a = |reach: bool| NetRoute {
            net: 0,
            edges: if reach { vec![((MET1, 0, 7), (MET1, 1, 7))] } else { Vec::new() },
            vias: vec![(0, 7)],
            nodes: [node(LI1, 0, 7), node(MET1, 0, 7)].into_iter().chain(reach.then(|| node(MET1, 1, 7))).collect(),
            pin: None,
        };
        let b = |track: i64| NetRoute { net: 1, edges: Vec::new(), vias: vec![(track, 9)], nodes: [node(LI1, track, 9), node(MET1, track, 9)].into_iter().collect(), pin: None };
        for (reach, track, shared) in [(true, 2, true), (false, 2, false), (true, 3, false)] {
            let routes = vec![a(reach), b(track)];
            let (_, nets) = holding(&grid, &routes).conflicts(&routes);
            assert_eq!(nets.len() == 2, shared, "reach {}, B on track {}: {:?}", reach, track, nets);
        }
    }

    // Two vias of one net on tracks 370 nm apart keep mcon.2 (200 nm between cuts) but bring their pads 80 nm
    // together, under met1.2; the second is refused. On tracks 460 nm apart both stand.
    #[test]
    fn vias_of_one_net_keep_their_pads_apart() {
        let grid = Grid::new(vec![300, 1185, 1285, 1325, 1555], 24, 170, 1800, [(2, 22), (3, 21)], crate::layout::grid::tests::rules(), (230, 460, 170, 340)).unwrap();
        let router = Router::new(&grid);
        let position = |i, k| grid.index((LI1, i, k)).unwrap();
        assert!(router.via(position(4, 6), 0, &[position(1, 6)], Mode::Walls).is_none());
        assert!(router.via(position(4, 6), 0, &[], Mode::Walls).is_some());
        let uniform = uniform(9, 24);
        let router = Router::new(&uniform);
        let position = |i, k| uniform.index((LI1, i, k)).unwrap();
        assert!(router.via(position(4, 6), 0, &[position(2, 6)], Mode::Walls).is_some());
        assert!(router.via(position(4, 6), 0, &[position(3, 8)], Mode::Walls).is_none());
    }

    // li1 squares of one net on tracks 170 nm apart that meet at one corner only get a corner path.
    #[test]
    fn squares_meeting_at_a_corner_are_joined() {
        let grid = named(Grid::new(vec![170, 340, 510, 680], 24, 170, 900, [(2, 22), (3, 21)], crate::layout::grid::tests::rules(), (230, 460, 170, 340)).unwrap(), &["A"]);
        let mut route = lone_route(&grid, 0, &[(LI1, 0, 9), (LI1, 0, 10), (LI1, 1, 11), (LI1, 1, 12)]);
        route.edges = vec![((LI1, 0, 9), (LI1, 0, 10)), ((LI1, 1, 11), (LI1, 1, 12))];
        let mut routed = Routed { grid, routes: vec![route], passes: 1, shapes: Vec::new() };
        close_all_gaps(&mut routed).unwrap();
        let nodes = net_nodes(&routed, 0);
        assert!(nodes.contains(&(LI1, 1, 10)) || nodes.contains(&(LI1, 0, 11)), "{:?}", nodes);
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
