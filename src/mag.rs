// ---------------------------------------------------------------------------
// mag.rs: Magic layout writer
// ---------------------------------------------------------------------------

use crate::geom::{Rect, Shape};
use crate::layout::{Drawn, Usage};
use crate::tech::Layer;

// Magic stores sky130A at magscale 1 2, so one unit is 5 nm.
const UNIT_NM: i64 = 5;

fn units(rect: &Rect) -> String {
    format!("rect {} {} {} {}", rect.x0 / UNIT_NM, rect.y0 / UNIT_NM, rect.x1 / UNIT_NM, rect.y1 / UNIT_NM)
}

fn rects_on(drawn: &Drawn, layer: Layer) -> Vec<&Shape> {
    drawn.shapes.iter().filter(|shape| shape.layer == layer).collect()
}

fn intersect(a: &Rect, b: &Rect) -> Option<Rect> {
    let rect = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    if rect.x0 < rect.x1 && rect.y0 < rect.y1 {
        Some(rect)
    } else {
        None
    }
}

// Types are painted in order, so gates and contacts go over the diffusion and poly they sit on.
pub fn write(drawn: &Drawn) -> String {
    let nwell_bottom = rects_on(drawn, Layer::Nwell).iter().map(|shape| shape.rect.y0).min().unwrap_or(drawn.height);
    let in_well = |rect: &Rect| rect.y0 >= nwell_bottom;
    let mut sections: Vec<(&str, Vec<Rect>)> = Vec::new();
    let mut push = |name: &'static str, rect: Rect| match sections.iter_mut().find(|(known, _)| *known == name) {
        Some((_, list)) => list.push(rect),
        None => sections.push((name, vec![rect])),
    };

    for shape in rects_on(drawn, Layer::Nwell) {
        push("nwell", shape.rect);
    }
    for shape in rects_on(drawn, Layer::Diff) {
        push(if in_well(&shape.rect) { "pdiff" } else { "ndiff" }, shape.rect);
    }
    for shape in rects_on(drawn, Layer::Tap) {
        push(if in_well(&shape.rect) { "nsubdiff" } else { "psubdiff" }, shape.rect);
    }
    for shape in rects_on(drawn, Layer::Poly) {
        push("poly", shape.rect);
    }
    for poly in rects_on(drawn, Layer::Poly) {
        for diff in rects_on(drawn, Layer::Diff) {
            if let Some(gate) = intersect(&poly.rect, &diff.rect) {
                push(if in_well(&gate) { "scpmoshvt" } else { "scnmos" }, gate);
            }
        }
    }
    for contact in rects_on(drawn, Layer::Licon) {
        let over = |layer: Layer| rects_on(drawn, layer).iter().any(|shape| shape.rect.contains(&contact.rect));
        let name = if over(Layer::Tap) {
            if in_well(&contact.rect) { "nsubdiffcont" } else { "psubdiffcont" }
        } else if over(Layer::Diff) {
            if in_well(&contact.rect) { "pdiffc" } else { "ndiffc" }
        } else {
            "polycont"
        };
        push(name, contact.rect);
    }
    for shape in rects_on(drawn, Layer::Li1) {
        push("locali", shape.rect);
    }
    for shape in rects_on(drawn, Layer::Mcon) {
        push("viali", shape.rect);
    }
    for shape in rects_on(drawn, Layer::Met1) {
        push("metal1", shape.rect);
    }

    let mut text = String::new();
    text.push_str(&format!("magic\n# Written by yolt cell\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"));
    for (name, rects) in &sections {
        text.push_str(&format!("<< {} >>\n", name));
        for rect in rects {
            text.push_str(&units(rect));
            text.push('\n');
        }
    }
    text.push_str("<< labels >>\n");
    for (index, label) in drawn.labels.iter().enumerate() {
        let layer = match label.layer {
            Layer::Li1 => "locali",
            Layer::Met1 => "metal1",
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            _ => "space",
        };
        let (x, y) = label.rect.centre();
        let (x, y) = (x / UNIT_NM, y / UNIT_NM);
        text.push_str(&format!("flabel {} s {} {} {} {} 0 FreeSans 200 0 0 0 {}\n", layer, x, y, x, y, label.text));
        if label.pin {
            let port = drawn.ports.iter().find(|port| port.name == label.text);
            let (usage, direction) = match port {
                Some(port) => (
                    match port.usage {
                        Usage::Signal => "signal",
                        Usage::Power => "power",
                        Usage::Ground => "ground",
                    },
                    match port.direction {
                        crate::layout::Direction::Input => "input",
                        crate::layout::Direction::Output => "output",
                        crate::layout::Direction::Inout => "bidirectional",
                    },
                ),
                None => ("signal", "bidirectional"),
            };
            text.push_str(&format!("port {} nsew {} {}\n", index + 1, usage, direction));
        }
    }
    text.push_str("<< properties >>\n");
    text.push_str(&format!("string FIXED_BBOX 0 0 {} {}\n", drawn.width / UNIT_NM, drawn.height / UNIT_NM));
    text.push_str("<< end >>\n");
    text
}
