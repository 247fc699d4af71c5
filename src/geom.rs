// ---------------------------------------------------------------------------
// geom.rs: rectangles in nanometres
// ---------------------------------------------------------------------------

use crate::tech::Layer;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2)
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn area(&self) -> i64 {
        (self.x1 - self.x0) * (self.y1 - self.y0)
    }
}

// ---------------------------------------------------------------------------
// Union
// ---------------------------------------------------------------------------

// The union of the rectangles as disjoint rectangles: horizontal bands, each joined with the band below where
// their spans match.
pub fn merge(rects: &[Rect]) -> Vec<Rect> {
    let rects: Vec<Rect> = rects.iter().copied().filter(|rect| rect.area() > 0).collect();
    let mut edges: Vec<i64> = rects.iter().flat_map(|rect| [rect.y0, rect.y1]).collect();
    edges.sort_unstable();
    edges.dedup();

    let mut merged = Vec::new();
    let mut open: Vec<(i64, i64, i64)> = Vec::new();
    for band in edges.windows(2) {
        let (low, high) = (band[0], band[1]);
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|rect| rect.y0 <= low && rect.y1 >= high).map(|rect| (rect.x0, rect.x1)).collect();
        spans.sort_unstable();
        let mut joined: Vec<(i64, i64)> = Vec::new();
        for (x0, x1) in spans {
            match joined.last_mut() {
                Some(last) if x0 <= last.1 => last.1 = last.1.max(x1),
                _ => joined.push((x0, x1)),
            }
        }

        let mut next = Vec::new();
        for (x0, x1) in joined {
            let start = match open.iter().position(|&(a, b, _)| a == x0 && b == x1) {
                Some(index) => open.remove(index).2,
                None => low,
            };
            next.push((x0, x1, start));
        }
        for (x0, x1, start) in open {
            merged.push(Rect::new(x0, start, x1, low));
        }
        open = next;
    }
    let top = edges.last().copied().unwrap_or(0);
    for (x0, x1, start) in open {
        merged.push(Rect::new(x0, start, x1, top));
    }
    merged.sort();
    merged
}

pub fn union_area(rects: &[Rect]) -> i64 {
    merge(rects).iter().map(Rect::area).sum()
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub rect: Rect,
    pub pin: bool,
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn disjoint(rects: &[Rect]) -> bool {
        rects.iter().enumerate().all(|(i, a)| {
            rects[i + 1..].iter().all(|b| a.x1 <= b.x0 || b.x1 <= a.x0 || a.y1 <= b.y0 || b.y1 <= a.y0)
        })
    }

    #[test]
    fn overlap_counts_once_in_either_order() {
        let a = Rect::new(0, 0, 100, 50);
        let b = Rect::new(60, 0, 160, 50);
        assert_eq!(merge(&[a, b]), [Rect::new(0, 0, 160, 50)]);
        assert_eq!(merge(&[b, a]), [Rect::new(0, 0, 160, 50)]);
        assert_eq!(union_area(&[a, b]), 8000);
    }

    #[test]
    fn unequal_heights_make_disjoint_pieces() {
        let tall = Rect::new(0, 0, 100, 200);
        let short = Rect::new(50, 0, 150, 80);
        for rects in [[tall, short], [short, tall]] {
            let merged = merge(&rects);
            assert!(disjoint(&merged), "{:?}", merged);
            assert_eq!(merged, [Rect::new(0, 0, 150, 80), Rect::new(0, 80, 100, 200)]);
            assert_eq!(union_area(&rects), 100 * 200 + 50 * 80);
        }
    }

    #[test]
    fn separate_and_contained_rectangles() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(20, 0, 30, 10);
        assert_eq!(merge(&[b, a]), [a, b]);
        assert_eq!(merge(&[a, Rect::new(2, 2, 8, 8)]), [a]);
        assert_eq!(merge(&[a, Rect::new(0, 10, 10, 20)]), [Rect::new(0, 0, 10, 20)]);
        assert!(merge(&[]).is_empty());
        assert!(merge(&[Rect::new(5, 5, 5, 9)]).is_empty());
    }
}
