// ---------------------------------------------------------------------------
// check.rs: spacing between nets on the drawn li1, mcon and met1
// ---------------------------------------------------------------------------

use super::grid::under_spacing;
use crate::error::{Error, Result};
use crate::geom::{Rect, Shape};
use crate::tech::Layer;
use crate::template::Template;

// Rectangles of different nets on li1 and met1 keep li.3 and met1.2, corner to corner by Euclidean distance,
// and any two mcon cuts keep mcon.2. A shape on these layers without a net is refused.
pub fn spacing(shapes: &[Shape], template: &Template) -> Result<()> {
    let rules = [
        (Layer::Li1, template.get("li_spacing"), "li.3", false),
        (Layer::Met1, template.get("met1_spacing"), "met1.2", false),
        (Layer::Mcon, template.get("mcon_spacing"), "mcon.2", true),
    ];
    for (layer, spacing, rule, every_pair) in rules {
        let on_layer: Vec<&Shape> = shapes.iter().filter(|shape| shape.layer == layer).collect();
        if let Some(shape) = on_layer.iter().find(|shape| shape.net.as_deref().map_or(true, str::is_empty)) {
            return Err(Error::new(format!("a {:?} shape at {:?} has no net", layer, shape.rect)));
        }
        for (index, a) in on_layer.iter().enumerate() {
            for b in &on_layer[index + 1..] {
                let other_net = a.net != b.net;
                if !(other_net || every_pair && a.rect != b.rect) {
                    continue;
                }
                if closer_than(&a.rect, &b.rect, spacing) {
                    return Err(Error::new(format!(
                        "{:?} of net {} at {:?} comes within {} ({} nm) of net {} at {:?}",
                        layer,
                        a.net.as_deref().unwrap_or(""),
                        a.rect,
                        rule,
                        spacing,
                        b.net.as_deref().unwrap_or(""),
                        b.rect
                    )));
                }
            }
        }
    }
    Ok(())
}

// Two rectangles closer than the spacing, or touching, from the room between their edges
fn closer_than(a: &Rect, b: &Rect, spacing: i64) -> bool {
    let gap = |low_a: i64, high_a: i64, low_b: i64, high_b: i64| i128::from(low_a.max(low_b)) - i128::from(high_a.min(high_b));
    under_spacing(gap(a.x0, a.x1, b.x0, b.x1), gap(a.y0, a.y1, b.y0, b.y1), spacing)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::tests::kit_template;

    fn shape(layer: Layer, rect: Rect, net: &str) -> Shape {
        Shape { layer, rect, net: Some(net.to_string()) }
    }

    #[test]
    fn nets_one_nanometre_inside_the_spacing_fail() {
        let template = kit_template();
        let a = Rect::new(0, 0, 170, 170);
        for (layer, rule_nm, rule) in [(Layer::Li1, 170, "li.3"), (Layer::Met1, 140, "met1.2")] {
            let near = Rect::new(170 + rule_nm - 1, 0, 340 + rule_nm, 170);
            let far = Rect::new(170 + rule_nm, 0, 340 + rule_nm, 170);
            let error = spacing(&[shape(layer, a, "A"), shape(layer, near, "Y")], &template).unwrap_err();
            assert!(error.message.contains(rule) && error.message.contains("net A") && error.message.contains("net Y"), "{}", error);
            let error = spacing(&[shape(layer, near, "Y"), shape(layer, a, "A")], &template).unwrap_err();
            assert!(error.message.contains("net Y") && error.message.contains("net A"), "{}", error);
            assert!(spacing(&[shape(layer, a, "A"), shape(layer, far, "Y")], &template).is_ok());
            assert!(spacing(&[shape(layer, a, "A"), shape(layer, near, "A")], &template).is_ok());
        }
    }

    // Corner to corner at 0.139 um fails met1.2 and at 0.141 um passes.
    #[test]
    fn corners_are_measured_straight() {
        let template = kit_template();
        let a = Rect::new(0, 0, 290, 230);
        let close = Rect::new(290 + 85, 230 + 110, 700, 700);
        let clear = Rect::new(290 + 100, 230 + 100, 700, 700);
        assert!(spacing(&[shape(Layer::Met1, a, "A"), shape(Layer::Met1, close, "B")], &template).is_err());
        assert!(spacing(&[shape(Layer::Met1, a, "A"), shape(Layer::Met1, clear, "B")], &template).is_ok());
    }

    #[test]
    fn cuts_of_one_net_keep_apart_and_shapes_need_nets() {
        let template = kit_template();
        let a = Rect::new(0, 0, 170, 170);
        let b = Rect::new(0, 170 + 189, 170, 340 + 189);
        let error = spacing(&[shape(Layer::Mcon, a, "A"), shape(Layer::Mcon, b, "A")], &template).unwrap_err();
        assert!(error.message.contains("mcon.2"), "{}", error);
        let b = Rect::new(0, 170 + 190, 170, 340 + 190);
        assert!(spacing(&[shape(Layer::Mcon, a, "A"), shape(Layer::Mcon, b, "A")], &template).is_ok());
        let error = spacing(&[Shape { layer: Layer::Li1, rect: a, net: None }], &template).unwrap_err();
        assert!(error.message.contains("has no net"), "{}", error);
        let error = spacing(&[shape(Layer::Met1, a, "")], &template).unwrap_err();
        assert!(error.message.contains("has no net"), "{}", error);
        let far = Rect::new(i64::MAX - 10, 0, i64::MAX, 10);
        assert!(spacing(&[shape(Layer::Li1, a, "A"), shape(Layer::Li1, far, "Y")], &template).is_ok());
        let overlap = Rect::new(100, 100, 300, 300);
        assert!(spacing(&[shape(Layer::Li1, a, "A"), shape(Layer::Li1, overlap, "Y")], &template).is_err());
    }
}
