// ---------------------------------------------------------------------------
// mag.rs: Magic layout writer
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::geom::{Rect, Shape};
use crate::layout::{Direction, Drawn, Usage};
use crate::tech::Layer;

// Magic stores sky130A at magscale 1 2, so one unit is 5 nm.
const UNIT_NM: i64 = 5;

// Drawn bands that Magic would otherwise regrow only around devices
const MASK_HINTS: [(&str, Layer); 5] = [
    ("NSDM", Layer::Nsdm),
    ("PSDM", Layer::Psdm),
    ("HVTP", Layer::Hvtp),
    ("NPC", Layer::Npc),
    ("STDCELL", Layer::Standardc),
];

fn units(name: &str, rect: &Rect) -> Result<[i64; 4]> {
    let corners = [rect.x0, rect.y0, rect.x1, rect.y1];
    if corners.iter().any(|value| value % UNIT_NM != 0) {
        return Err(Error::new(format!("{}: {:?} is off Magic's 5 nm grid", name, rect)));
    }
    Ok(corners.map(|value| value / UNIT_NM))
}

fn rect_line(name: &str, rect: &Rect) -> Result<String> {
    let [x0, y0, x1, y1] = units(name, rect)?;
    Ok(format!("rect {} {} {} {}", x0, y0, x1, y1))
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
pub fn write(drawn: &Drawn) -> Result<String> {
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
    text.push_str("magic\n# Written by yolt cell\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    for (name, rects) in &sections {
        text.push_str(&format!("<< {} >>\n", name));
        for rect in rects {
            text.push_str(&rect_line(&drawn.name, rect)?);
            text.push('\n');
        }
    }

    // labels, ports numbered in the source's order
    text.push_str("<< labels >>\n");
    for label in &drawn.labels {
        let layer = match label.layer {
            Layer::Li1 => "locali",
            Layer::Met1 => "metal1",
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            other => return Err(Error::new(format!("{}: label {} on {:?}, which carries no labels", drawn.name, label.text, other))),
        };
        let [x0, y0, x1, y1] = units(&drawn.name, &label.rect)?;
        text.push_str(&format!("flabel {} s {} {} {} {} 0 FreeSans 200 0 0 0 {}\n", layer, x0, y0, x1, y1, label.text));
        if label.pin {
            let index = drawn
                .ports
                .iter()
                .position(|port| port.name == label.text)
                .ok_or_else(|| Error::new(format!("{}: pin label {} is not a port of the source", drawn.name, label.text)))?;
            let port = &drawn.ports[index];
            let usage = match port.usage {
                Usage::Signal => "signal",
                Usage::Power => "power",
                Usage::Ground => "ground",
            };
            let direction = match port.direction {
                Direction::Input => "input",
                Direction::Output => "output",
                Direction::Inout => "bidirectional",
            };
            text.push_str(&format!("port {} nsew {} {}\n", index + 1, usage, direction));
        }
    }

    // properties
    text.push_str("<< properties >>\n");
    text.push_str(&format!("string FIXED_BBOX 0 0 {} {}\n", drawn.width / UNIT_NM, drawn.height / UNIT_NM));
    for (hint, layer) in MASK_HINTS {
        let mut values = Vec::new();
        for shape in rects_on(drawn, layer) {
            values.extend(units(&drawn.name, &shape.rect)?.map(|value| value.to_string()));
        }
        if !values.is_empty() {
            text.push_str(&format!("string MASKHINTS_{} {}\n", hint, values.join(" ")));
        }
    }
    text.push_str("<< end >>\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Label;
    use crate::netlist;
    use crate::template;
    use std::path::Path;

    const INVERTER: &str = "* probe:\n.subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n\
        XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15\n\
        XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15\n.ends\n";

    fn inverter() -> Drawn {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let template = template::load(&root.join("template/yolt12t.toml")).unwrap();
        let cell = netlist::parse_cell(Path::new("cells/inv_1.sp"), INVERTER).unwrap();
        crate::layout::build(&cell, &template).unwrap()
    }

    fn port_of(text: &str, name: &str) -> String {
        let lines: Vec<&str> = text.lines().collect();
        let index = lines.iter().position(|line| line.starts_with("flabel") && line.ends_with(&format!(" {}", name))).unwrap();
        lines[index + 1].to_string()
    }

    #[test]
    fn ports_follow_source_order() {
        let text = write(&inverter()).unwrap();
        assert_eq!(port_of(&text, "A"), "port 1 nsew signal input");
        assert_eq!(port_of(&text, "VGND"), "port 2 nsew ground bidirectional");
        assert_eq!(port_of(&text, "VPWR"), "port 5 nsew power bidirectional");
        assert_eq!(port_of(&text, "Y"), "port 6 nsew signal output");
    }

    #[test]
    fn hints_carry_drawn_bands() {
        let drawn = inverter();
        let text = write(&drawn).unwrap();
        for (hint, layer) in MASK_HINTS {
            let band = drawn.shapes.iter().find(|shape| shape.layer == layer).unwrap().rect;
            let expected = format!(
                "string MASKHINTS_{} {} {} {} {}",
                hint,
                band.x0 / UNIT_NM,
                band.y0 / UNIT_NM,
                band.x1 / UNIT_NM,
                band.y1 / UNIT_NM
            );
            assert!(text.lines().any(|line| line == expected), "no line {}", expected);
        }
    }

    #[test]
    fn labels_keep_their_rectangles() {
        let drawn = inverter();
        let text = write(&drawn).unwrap();
        let pin = drawn.labels.iter().find(|label| label.text == "A").unwrap().rect;
        let expected = format!(
            "flabel locali s {} {} {} {} 0 FreeSans 200 0 0 0 A",
            pin.x0 / UNIT_NM,
            pin.y0 / UNIT_NM,
            pin.x1 / UNIT_NM,
            pin.y1 / UNIT_NM
        );
        assert!(text.lines().any(|line| line == expected), "no line {}", expected);
    }

    #[test]
    fn refuses_off_grid_shape() {
        let mut drawn = inverter();
        drawn.shapes.push(Shape { layer: Layer::Li1, rect: Rect::new(0, 0, 172, 170), net: None });
        let error = write(&drawn).unwrap_err();
        assert!(error.message.contains("off Magic's 5 nm grid"), "{}", error);
        drawn.shapes.last_mut().unwrap().rect = Rect::new(0, 0, 175, 170);
        assert!(write(&drawn).is_ok());
    }

    #[test]
    fn refuses_pin_that_is_no_port() {
        let mut drawn = inverter();
        drawn.labels.push(Label { layer: Layer::Li1, text: "Z".into(), rect: Rect::new(0, 0, 170, 170), pin: true });
        let error = write(&drawn).unwrap_err();
        assert!(error.message.contains("pin label Z is not a port"), "{}", error);
    }
}
