// ---------------------------------------------------------------------------
// grid.rs: routing tracks, fixed shapes and clearance on li1 and met1
// ---------------------------------------------------------------------------

use super::types::{Node, LAYER_NAMES, LI1, MET1};
use crate::error::{Error, Result};
use crate::template::Template;

// ---------------------------------------------------------------------------
// Rules
// ---------------------------------------------------------------------------

// Widths and spacings of the routing layers, li1 first, and the via with its met1 pad
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rules {
    pub width: [i64; 2],
    pub spacing: [i64; 2],
    pub cut: i64,
    pub cut_spacing: i64,
    // half sides of the met1 pad around a via: licon-style end enclosure across, side enclosure up
    pub pad: (i64, i64),
}

impl Rules {
    pub fn from_template(template: &Template) -> Rules {
        let t = |name: &str| template.get(name);
        let cut = t("mcon_width");
        Rules {
            width: [t("li_width"), t("met1_width")],
            spacing: [t("li_spacing"), t("met1_spacing")],
            cut,
            cut_spacing: t("mcon_spacing"),
            pad: (cut / 2 + t("met1_mcon_enclosure_end"), cut / 2 + t("met1_mcon_enclosure")),
        }
    }
}

// Whether two boxes whose centres lie dx and dy apart, with half sides adding to reach_x and reach_y, come
// closer than spacing (corner to corner by Euclidean distance).
pub fn too_close(dx: i64, dy: i64, reach_x: i64, reach_y: i64, spacing: i64) -> bool {
    under_spacing(i128::from(dx).abs() - i128::from(reach_x), i128::from(dy).abs() - i128::from(reach_y), spacing)
}

// Whether room of gap_x and gap_y between two boxes (negative where they overlap) is under the spacing, corner to
// corner by Euclidean distance, in 128 bits
pub fn under_spacing(gap_x: i128, gap_y: i128, spacing: i64) -> bool {
    let (gap_x, gap_y) = (gap_x.max(0), gap_y.max(0));
    gap_x * gap_x + gap_y * gap_y < i128::from(spacing) * i128::from(spacing)
}

// ---------------------------------------------------------------------------
// Grid
// ---------------------------------------------------------------------------

// Bounds of a cell's grid, far above any row of yolt12t (24 rows, a few hundred tracks at most)
const MOST_ROWS: i64 = 1000;
const MOST_TRACKS: usize = 10_000;

#[derive(Debug, Clone)]
pub struct Grid {
    // x of each vertical track, rising; rows 0..=rows lie node_y apart from the bottom edge
    pub xs: Vec<i64>,
    pub rows: i64,
    pub node_y: i64,
    pub width: i64,
    // rows a signal may use on each layer
    pub ranges: [(i64, i64); 2],
    pub names: Vec<String>,
    pub rules: Rules,
    pins_x: Vec<bool>,
    pin_y: (i64, i64),
    fixed: Vec<Option<usize>>,
    near: Vec<Vec<usize>>,
    pad_near: Vec<Vec<usize>>,
    via_near: Vec<Vec<usize>>,
    via_room: Vec<bool>,
}

// Node indices within reach on one layer (or two pads' or cuts' reach), built once for the grid's tracks
struct Reach {
    x: i64,
    y: i64,
    spacing: i64,
}

impl Grid {
    // Tracks must keep half of each layer's spacing to the cell edges, so that abutted cells keep all of it.
    pub fn new(xs: Vec<i64>, rows: i64, node_y: i64, width: i64, ranges: [(i64, i64); 2], rules: Rules, pins: (i64, i64, i64, i64)) -> Result<Grid> {
        if xs.is_empty() || xs.windows(2).any(|pair| pair[0] >= pair[1]) {
            return Err(Error::new(format!("routing tracks must rise and be at least one: {:?}", xs)));
        }
        let (pin_x0, pin_x_pitch, pin_y0, pin_y_pitch) = pins;
        if rows < 1 || node_y < 1 || pin_x_pitch < 1 || pin_y_pitch < 1 {
            return Err(Error::new(format!(
                "a routing grid needs rows ({}), a row pitch ({} nm) and pin pitches ({} and {} nm) above zero",
                rows, node_y, pin_x_pitch, pin_y_pitch
            )));
        }
        for layer in [LI1, MET1] {
            // twice the margin, so that odd widths and spacings are not rounded down
            let margin = rules.width[layer] + rules.spacing[layer];
            if 2 * xs[0] < margin || 2 * (width - xs[xs.len() - 1]) < margin {
                return Err(Error::new(format!(
                    "a {} track at x = {} nm or {} nm lies within half of the layer's spacing of the cell edge",
                    LAYER_NAMES[layer],
                    xs[0],
                    xs[xs.len() - 1]
                )));
            }
        }
        if rows > MOST_ROWS || xs.len() > MOST_TRACKS {
            return Err(Error::new(format!("a routing grid of {} tracks and {} rows is more than the {} by {} that a cell needs", xs.len(), rows, MOST_TRACKS, MOST_ROWS)));
        }
        let pins_x = xs.iter().map(|x| *x >= pin_x0 && (x - pin_x0) % pin_x_pitch == 0).collect();
        let count = 2 * xs.len() * (rows as usize + 1);
        let mut grid = Grid {
            xs,
            rows,
            node_y,
            width,
            ranges,
            names: Vec::new(),
            rules,
            pins_x,
            pin_y: (pin_y0, pin_y_pitch),
            fixed: vec![None; count],
            near: vec![Vec::new(); count],
            pad_near: vec![Vec::new(); count],
            via_near: vec![Vec::new(); count],
            via_room: vec![false; count],
        };
        grid.build_reaches();
        Ok(grid)
    }

    fn build_reaches(&mut self) {
        let rules = self.rules;
        let (pad_x, pad_y) = rules.pad;
        for layer in [LI1, MET1] {
            let half = rules.width[layer] / 2;
            let square = Reach { x: 2 * half, y: 2 * half, spacing: rules.spacing[layer] };
            for index in self.layer_nodes(layer) {
                self.near[index] = self.within(index, &square, false);
            }
        }
        let half = rules.width[MET1] / 2;
        let pad = Reach { x: pad_x + half, y: pad_y + half, spacing: rules.spacing[MET1] };
        let pads = Reach { x: 2 * pad_x, y: 2 * pad_y, spacing: rules.spacing[MET1] };
        let cuts = Reach { x: rules.cut, y: rules.cut, spacing: rules.cut_spacing };
        for index in self.layer_nodes(MET1) {
            self.pad_near[index] = self.within(index, &pad, true);
        }
        let margin = rules.spacing[MET1];
        for index in self.layer_nodes(LI1) {
            let mut near = self.within(index, &pads, false);
            near.extend(self.within(index, &cuts, false));
            near.sort_unstable();
            near.dedup();
            self.via_near[index] = near;
            let (_, i, _) = self.node(index);
            let x = self.xs[i as usize];
            self.via_room[index] = 2 * (x - pad_x) >= margin && 2 * (self.width - x - pad_x) >= margin;
        }
    }

    fn layer_nodes(&self, layer: usize) -> std::ops::Range<usize> {
        let per_layer = self.xs.len() * (self.rows as usize + 1);
        layer * per_layer..(layer + 1) * per_layer
    }

    // Nodes of the same layer whose boxes come within the reach's spacing of this one's
    fn within(&self, index: usize, reach: &Reach, with_self: bool) -> Vec<usize> {
        let (layer, i, k) = self.node(index);
        let (x, y) = (self.xs[i as usize], k * self.node_y);
        let mut found = Vec::new();
        for (j, other_x) in self.xs.iter().enumerate() {
            if (other_x - x).abs() >= reach.x + reach.spacing {
                continue;
            }
            for row in 0..=self.rows {
                let other = (layer, j as i64, row);
                if other == (layer, i, k) && !with_self {
                    continue;
                }
                if too_close(other_x - x, row * self.node_y - y, reach.x, reach.y, reach.spacing) {
                    found.push(self.index(other).unwrap());
                }
            }
        }
        found
    }

    pub fn columns(&self) -> i64 {
        self.xs.len() as i64
    }

    pub fn size(&self) -> usize {
        self.fixed.len()
    }

    pub fn index(&self, node: Node) -> Option<usize> {
        let (layer, i, k) = node;
        if layer > MET1 || i < 0 || i >= self.columns() || k < 0 || k > self.rows {
            return None;
        }
        Some((layer * self.xs.len() + i as usize) * (self.rows as usize + 1) + k as usize)
    }

    pub fn node(&self, index: usize) -> Node {
        let rows = self.rows as usize + 1;
        let k = index % rows;
        let rest = index / rows;
        let i = rest % self.xs.len();
        let layer = rest / self.xs.len();
        (layer, i as i64, k as i64)
    }

    pub fn x(&self, i: i64) -> i64 {
        self.xs[i as usize]
    }

    pub fn y(&self, k: i64) -> i64 {
        k * self.node_y
    }

    // The track at x, where there is one
    pub fn track_of(&self, x: i64) -> Option<i64> {
        self.xs.iter().position(|known| *known == x).map(|i| i as i64)
    }

    pub fn is_crossing(&self, i: i64, k: i64) -> bool {
        if !(0..=self.rows).contains(&k) || i < 0 {
            return false;
        }
        let (y0, pitch) = self.pin_y;
        let y = self.y(k);
        self.pins_x.get(i as usize).copied().unwrap_or(false) && y >= y0 && (y - y0) % pitch == 0
    }

    pub fn in_range(&self, node: Node) -> bool {
        let (low, high) = self.ranges[node.0];
        node.2 >= low && node.2 <= high && self.index(node).is_some()
    }

    pub fn net_name(&self, net: usize) -> String {
        self.names.get(net).cloned().unwrap_or_else(|| format!("#{}", net))
    }

    // ---------------------------------------------------------------------------
    // Neighbourhoods
    // ---------------------------------------------------------------------------

    // Nodes of the same layer within spacing of this one, itself left out
    pub fn near(&self, index: usize) -> &[usize] {
        &self.near[index]
    }

    // met1 nodes within spacing of a via pad at this met1 node, itself included
    pub fn pad_near(&self, index: usize) -> &[usize] {
        &self.pad_near[index]
    }

    // Positions, as li1 indices, where a second via, of this net or another, breaks mcon.2 or brings the two met1
    // pads within met1.2
    pub fn via_near(&self, position: usize) -> &[usize] {
        &self.via_near[position]
    }

    pub fn via_room(&self, position: usize) -> bool {
        self.via_room[position]
    }

    // ---------------------------------------------------------------------------
    // Fixed shapes
    // ---------------------------------------------------------------------------

    pub fn fixed(&self, index: usize) -> Option<usize> {
        self.fixed[index]
    }

    // A fixed shape keeps the clearance of a routed wire from every other net's fixed shapes.
    pub fn occupy(&mut self, node: Node, net: usize) -> Result<()> {
        let index = self.index(node).ok_or_else(|| Error::new(format!("node {:?} lies off the grid", node)))?;
        let (layer, i, k) = node;
        for &other in std::iter::once(&index).chain(self.near[index].iter()) {
            match self.fixed[other] {
                Some(owner) if owner != net => {
                    let rule = if layer == LI1 { "li1 spacing (li.3)" } else { "met1 spacing (met1.2)" };
                    let (_, j, row) = self.node(other);
                    return Err(Error::new(format!(
                        "{} of net {} at node ({}, {}) comes within {} of net {} at node ({}, {})",
                        LAYER_NAMES[layer],
                        self.net_name(net),
                        i,
                        k,
                        rule,
                        self.net_name(owner),
                        j,
                        row
                    )));
                }
                _ => {}
            }
        }
        self.fixed[index] = Some(net);
        Ok(())
    }

    // A node that a fixed shape of another net, or its clearance, takes from this net
    pub fn fixed_block(&self, index: usize, net: usize) -> bool {
        std::iter::once(&index).chain(self.near[index].iter()).any(|&other| matches!(self.fixed[other], Some(owner) if owner != net))
    }

    // A via pad at this met1 node that would meet another net's fixed met1
    pub fn pad_blocked(&self, index: usize, net: usize) -> bool {
        self.pad_near[index].iter().any(|&other| matches!(self.fixed[other], Some(owner) if owner != net))
    }

    // Fixed nodes of one net
    // Nodes of a layer whose wire, as wide as the layer's width, comes within the layer's spacing of a rectangle
    pub fn nodes_near_rect(&self, layer: usize, rect: &crate::geom::Rect) -> Vec<usize> {
        let half = i128::from(self.rules.width[layer] / 2);
        let spacing = self.rules.spacing[layer];
        let mut found = Vec::new();
        for (i, &x) in self.xs.iter().enumerate() {
            let gap_x = (i128::from(rect.x0) - i128::from(x)).max(i128::from(x) - i128::from(rect.x1)) - half;
            if gap_x >= i128::from(spacing) {
                continue;
            }
            for row in 0..=self.rows {
                let y = row * self.node_y;
                let gap_y = (i128::from(rect.y0) - i128::from(y)).max(i128::from(y) - i128::from(rect.y1)) - half;
                if under_spacing(gap_x, gap_y, spacing) {
                    found.push(self.index((layer, i as i64, row)).unwrap());
                }
            }
        }
        found
    }

    pub fn fixed_nodes(&self, net: usize) -> Vec<Node> {
        (0..self.fixed.len()).filter(|&index| self.fixed[index] == Some(net)).map(|index| self.node(index)).collect()
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn rules() -> Rules {
        Rules { width: [170, 140], spacing: [170, 140], cut: 170, cut_spacing: 190, pad: (145, 115) }
    }

    pub(crate) fn uniform(columns: i64, rows: i64) -> Grid {
        let xs: Vec<i64> = (1..=columns).map(|m| m * 230).collect();
        Grid::new(xs, rows, 170, (columns + 1) * 230, [(2, rows - 2), (3, rows - 3)], rules(), (230, 460, 170, 340)).unwrap()
    }

    fn offsets(grid: &Grid, from: Node, list: &[usize]) -> Vec<(i64, i64)> {
        let mut found: Vec<(i64, i64)> = list.iter().map(|&index| grid.node(index)).map(|(_, i, k)| (i - from.1, k - from.2)).collect();
        found.sort_unstable();
        found
    }

    // On tracks 0.23 um apart and rows 0.17 um apart, li1 and met1 wires keep clear of the eight nodes around.
    #[test]
    fn uniform_tracks_give_the_eight_neighbours() {
        let grid = uniform(9, 24);
        let eight: Vec<(i64, i64)> = vec![(-1, -1), (-1, 0), (-1, 1), (0, -1), (0, 1), (1, -1), (1, 0), (1, 1)];
        for layer in [LI1, MET1] {
            let node = (layer, 4, 12);
            assert_eq!(offsets(&grid, node, grid.near(grid.index(node).unwrap())), eight, "{}", LAYER_NAMES[layer]);
        }
        let node = (MET1, 4, 12);
        let mut with_self = eight.clone();
        with_self.push((0, 0));
        with_self.sort_unstable();
        assert_eq!(offsets(&grid, node, grid.pad_near(grid.index(node).unwrap())), with_self);
    }

    // Two vias need two tracks or three rows between them, mcon.2 binding at one track and two rows (0.18 um).
    #[test]
    fn vias_keep_two_tracks_or_three_rows() {
        let grid = uniform(9, 24);
        let position = grid.index((LI1, 4, 12)).unwrap();
        let near = offsets(&grid, (LI1, 4, 12), grid.via_near(position));
        assert!(near.contains(&(1, 2)) && near.contains(&(-1, -2)) && near.contains(&(0, 2)));
        assert!(!near.contains(&(2, 0)) && !near.contains(&(1, 3)) && !near.contains(&(0, 3)));
        assert_eq!(near.len(), 14);
    }

    #[test]
    fn too_close_measures_corners() {
        // 0.139 um corner to corner, just under met1.2, and 0.141 um
        assert!(too_close(290 + 85, 230 + 110, 290, 230, 140));
        assert!(!too_close(290 + 100, 230 + 100, 290, 230, 140));
        assert!(too_close(139 + 170, 0, 170, 170, 140));
        assert!(!too_close(140 + 170, 0, 170, 170, 140));
        assert!(too_close(0, 0, 10, 10, 140));
    }

    #[test]
    fn tracks_must_keep_off_the_edges() {
        let error = Grid::new(vec![160, 460], 24, 170, 920, [(2, 22), (3, 21)], rules(), (230, 460, 170, 340)).unwrap_err();
        assert!(error.message.contains("li1 track at x = 160 nm"), "{}", error);
        assert!(Grid::new(vec![170, 460], 24, 170, 920, [(2, 22), (3, 21)], rules(), (230, 460, 170, 340)).is_ok());
        assert!(Grid::new(vec![460, 230], 24, 170, 920, [(2, 22), (3, 21)], rules(), (230, 460, 170, 340)).is_err());
        assert!(Grid::new(vec![], 24, 170, 920, [(2, 22), (3, 21)], rules(), (230, 460, 170, 340)).is_err());
    }

    #[test]
    fn fixed_shapes_keep_clearance() {
        let mut grid = uniform(7, 24);
        grid.names = vec!["A".into(), "Y".into()];
        grid.occupy((LI1, 3, 10), 1).unwrap();
        for (i, k) in [(4, 11), (3, 11), (2, 9), (4, 10), (3, 10)] {
            let error = grid.occupy((LI1, i, k), 0).unwrap_err();
            assert!(error.message.contains("li1 of net A") && error.message.contains("li.3") && error.message.contains("net Y at node (3, 10)"), "{}", error);
        }
        grid.occupy((LI1, 5, 11), 0).unwrap();
        grid.occupy((LI1, 3, 12), 0).unwrap();
        grid.occupy((LI1, 2, 10), 1).unwrap();
        grid.occupy((MET1, 4, 11), 0).unwrap();
        let error = grid.occupy((MET1, 5, 12), 1).unwrap_err();
        assert!(error.message.contains("met1.2"), "{}", error);
        assert!(grid.fixed_block(grid.index((LI1, 4, 11)).unwrap(), 0));
        assert!(!grid.fixed_block(grid.index((LI1, 5, 12)).unwrap(), 0));
    }

    #[test]
    fn crossings_lie_on_the_pin_grid() {
        let grid = uniform(9, 24);
        assert!(grid.is_crossing(0, 1) && grid.is_crossing(2, 3) && grid.is_crossing(8, 23));
        assert!(!grid.is_crossing(1, 1) && !grid.is_crossing(0, 2) && !grid.is_crossing(0, 0));
        assert!(!grid.is_crossing(0, 25) && !grid.is_crossing(0, -1) && !grid.is_crossing(9, 1));
    }

    // Odd rules keep their half: a width and spacing of 145 nm need 145 nm to the edge, not 144.
    #[test]
    fn odd_margins_are_not_rounded_down() {
        let odd = Rules { width: [145, 145], spacing: [145, 145], cut: 170, cut_spacing: 190, pad: (145, 115) };
        let pins = (230, 460, 170, 340);
        assert!(Grid::new(vec![144, 460], 24, 170, 920, [(2, 22), (3, 21)], odd, pins).is_err());
        assert!(Grid::new(vec![145, 460], 24, 170, 920, [(2, 22), (3, 21)], odd, pins).is_ok());
        assert!(Grid::new(vec![145, 776], 24, 170, 920, [(2, 22), (3, 21)], odd, pins).is_err());
        assert!(Grid::new(vec![145, 775], 24, 170, 920, [(2, 22), (3, 21)], odd, pins).is_ok());
    }

    #[test]
    fn a_grid_without_rows_or_pitches_is_refused() {
        let xs = vec![230, 460];
        for (rows, node_y, pins) in [(0, 170, (230, 460, 170, 340)), (-1, 170, (230, 460, 170, 340)), (24, 0, (230, 460, 170, 340)), (24, 170, (230, 0, 170, 340)), (24, 170, (230, 460, 170, 0))] {
            let error = Grid::new(xs.clone(), rows, node_y, 920, [(2, 22), (3, 21)], rules(), pins).unwrap_err();
            assert!(error.message.contains("above zero"), "{}", error);
        }
        for rows in [1001, i64::MAX] {
            let error = Grid::new(xs.clone(), rows, 170, 920, [(2, 22), (3, 21)], rules(), (230, 460, 170, 340)).unwrap_err();
            assert!(error.message.contains("is more than the 10000 by 1000"), "{}", error);
        }
        assert!(Grid::new(xs.clone(), 1000, 170, 920, [(2, 22), (3, 21)], rules(), (230, 460, 170, 340)).is_ok());
        assert!(!uniform(9, 24).is_crossing(0, i64::MAX / 2));
    }

    // Centres two billion nanometres apart do not wrap round.
    #[test]
    fn far_boxes_are_not_close() {
        assert!(!too_close(i64::MAX / 2, 0, 170, 170, 170));
        assert!(!too_close(2_147_000_000, 2_147_000_000, 170, 170, 170));
    }
}
