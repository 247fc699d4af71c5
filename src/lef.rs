// ---------------------------------------------------------------------------
// lef.rs: LEF abstracts through lef21
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::geom::{self, Rect};
use crate::layout::{Direction, Drawn, Usage};
use crate::netlist::CellClass;
use crate::tech::Layer;
use crate::template::{Template, SITE_NAME};
use lef21::*;

fn decimal(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3)
}

fn area(square_nanometres: i64) -> LefDecimal {
    LefDecimal::new(square_nanometres, 6).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

// Overlapping shapes of one layer are written as their union, in disjoint rectangles.
fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    let merged = geom::merge(rects);
    LefLayerGeometries { layer_name: layer.to_string(), geometries: merged.iter().map(rect).collect(), ..Default::default() }
}

// Cuts are written one RECT each, as drawn, so that a router keeps its cut spacing to every one.
fn cuts(rects: &[Rect]) -> LefLayerGeometries {
    let mut rects = rects.to_vec();
    rects.sort_unstable_by_key(|rect| (rect.y0, rect.x0, rect.y1, rect.x1));
    rects.dedup();
    LefLayerGeometries { layer_name: Layer::Mcon.lef_name().to_string(), geometries: rects.iter().map(rect).collect(), ..Default::default() }
}

fn on_net(drawn: &Drawn, layer: Layer, net: &str) -> Vec<Rect> {
    drawn.shapes.iter().filter(|shape| shape.layer == layer && shape.net.as_deref() == Some(net)).map(|shape| shape.rect).collect()
}

fn header(text: String, source: &str) -> String {
    format!("# Written by yolt from {}\n{}", source, text)
}

pub fn write_macro(drawn: &Drawn, template: &Template) -> Result<String> {
    let rail = template.get("rail_width") / 2;
    let mut pins = Vec::new();
    let mut obstructions: Vec<(Layer, Rect)> = Vec::new();
    let mut nets_with_cuts: Vec<&str> = Vec::new();
    for port in &drawn.ports {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        match port.name.as_str() {
            "VPWR" | "VGND" => {
                let y = if port.name == "VPWR" { drawn.height } else { 0 };
                layers.push(geometries("met1", &[Rect::new(0, y - rail, drawn.width, y + rail)]));
                let straps = on_net(drawn, Layer::Mcon, &port.name);
                if !straps.is_empty() {
                    layers.push(cuts(&straps));
                }
                nets_with_cuts.push(&port.name);
            }
            "VPB" => {
                let wells: Vec<Rect> = drawn.shapes.iter().filter(|shape| shape.layer == Layer::Nwell).map(|shape| shape.rect).collect();
                layers.push(geometries("nwell", &wells));
            }
            "VNB" => {
                layers.push(geometries("pwell", &[Rect::new(0, 0, drawn.width, template.get("nwell_bottom"))]));
            }
            _ => {
                for layer in [Layer::Li1, Layer::Met1] {
                    let rects = on_net(drawn, layer, &port.name);
                    if !rects.is_empty() {
                        layers.push(geometries(layer.lef_name(), &rects));
                    }
                }
                if layers.is_empty() {
                    continue;
                }
                let vias = on_net(drawn, Layer::Mcon, &port.name);
                if !vias.is_empty() {
                    layers.push(cuts(&vias));
                }
                nets_with_cuts.push(&port.name);
            }
        }
        if layers.is_empty() {
            continue;
        }
        let mut antenna = Vec::new();
        if port.usage == Usage::Signal {
            if port.gate_area_nm2 > 0 {
                antenna.push(LefPinAntennaAttr { key: "ANTENNAGATEAREA".into(), val: area(port.gate_area_nm2), layer: None });
            }
            if port.diff_area_nm2 > 0 {
                antenna.push(LefPinAntennaAttr { key: "ANTENNADIFFAREA".into(), val: area(port.diff_area_nm2), layer: None });
            }
        }
        pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(match port.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match port.usage {
                Usage::Signal => LefPinUse::Signal,
                Usage::Power => LefPinUse::Power,
                Usage::Ground => LefPinUse::Ground,
            }),
            shape: if port.name == "VPWR" || port.name == "VGND" { Some(LefPinShape::Abutment) } else { None },
            antenna_attrs: antenna,
            ..Default::default()
        });
    }

    // metal of no signal pin, supply rails aside
    for shape in &drawn.shapes {
        if shape.layer != Layer::Li1 && shape.layer != Layer::Met1 {
            continue;
        }
        let net = shape.net.as_deref().unwrap_or("");
        let is_rail = shape.layer == Layer::Met1
            && (net == "VPWR" || net == "VGND")
            && shape.rect.x0 == 0
            && shape.rect.x1 == drawn.width
            && shape.rect.height() == 2 * rail;
        let is_signal_pin = drawn.ports.iter().any(|port| port.name == net && port.usage == Usage::Signal);
        if !is_rail && !is_signal_pin {
            obstructions.push((shape.layer, shape.rect));
        }
    }
    let mut obs = Vec::new();
    for layer in [Layer::Li1, Layer::Met1] {
        let rects: Vec<Rect> = obstructions.iter().filter(|(found, _)| *found == layer).map(|(_, rect)| *rect).collect();
        if !rects.is_empty() {
            obs.push(geometries(layer.lef_name(), &rects));
        }
    }

    // cuts of no pin
    let loose: Vec<Rect> = drawn
        .shapes
        .iter()
        .filter(|shape| shape.layer == Layer::Mcon && !shape.net.as_deref().is_some_and(|net| nets_with_cuts.contains(&net)))
        .map(|shape| shape.rect)
        .collect();
    if !loose.is_empty() {
        obs.push(cuts(&loose));
    }

    let class = match drawn.class {
        CellClass::Core => LefMacroClass::Core { tp: None },
        CellClass::Tap => LefMacroClass::Core { tp: Some(LefCoreClassType::WellTap) },
        CellClass::Fill => LefMacroClass::Core { tp: Some(LefCoreClassType::Spacer) },
    };
    let lef_macro = LefMacro {
        name: drawn.name.clone(),
        pins,
        obs,
        class: Some(class),
        foreign: Some(LefForeign { cell_name: drawn.name.clone(), pt: Some(LefPoint::new(decimal(0), decimal(0))), orient: None }),
        origin: Some(LefPoint::new(decimal(0), decimal(0))),
        size: Some((decimal(drawn.width), decimal(drawn.height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site: Some(SITE_NAME.to_string()),
        ..Default::default()
    };
    let library = LefLibrary {
        macros: vec![lef_macro],
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    };
    let text = library.to_string().map_err(|error| Error::new(format!("{}: LEF write failed: {:?}", drawn.name, error)))?;

    // lef21 ends the MACRO line with a semicolon, which OpenROAD's LEF parser refuses.
    let broken = format!("MACRO {} ;", drawn.name);
    if !text.contains(&broken) {
        return Err(Error::new(format!("{}: lef21 wrote an unexpected MACRO line", drawn.name)));
    }
    let text = text.replacen(&broken, &format!("MACRO {}", drawn.name), 1);
    Ok(header(text, &format!("{} (yolt cell)", drawn.source)))
}

// lef21 writes SITE with a semicolon after the name, which LEF readers refuse, so the site is written here.
pub fn write_site(template: &Template, source: &str) -> Result<String> {
    let text = format!(
        "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nSITE {name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {width} BY {height} ;\nEND {name}\n\nEND LIBRARY\n",
        name = SITE_NAME,
        width = decimal(template.site_width()),
        height = decimal(template.height()),
    );
    Ok(header(text, &format!("{} (yolt site)", source)))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{layout, netlist, template};
    use std::path::Path;

    fn build_source(relative: &str) -> (Drawn, Template) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let template = template::load(&root.join("template/yolt12t.toml")).unwrap();
        let cell = netlist::read_cell(&root.join(relative)).unwrap();
        (layout::build(&cell, &template).unwrap(), template)
    }

    fn inverter() -> (Drawn, Template) {
        build_source("cells/inv_1.sp")
    }

    fn pin_rects(text: &str, pin: &str) -> Vec<Rect> {
        let block = text.split(&format!("PIN {} ", pin)).nth(1).unwrap();
        let block = block.split(&format!("END {}", pin)).next().unwrap();
        let nanometres = |word: &str| (word.parse::<f64>().unwrap() * 1000.0).round() as i64;
        block
            .lines()
            .filter_map(|line| line.trim().strip_prefix("RECT "))
            .map(|rest| {
                let words: Vec<i64> = rest.trim_end_matches(';').split_whitespace().map(nanometres).collect();
                Rect::new(words[0], words[1], words[2], words[3])
            })
            .collect()
    }

    #[test]
    fn pin_shapes_are_their_union() {
        let (drawn, template) = inverter();
        let text = write_macro(&drawn, &template).unwrap();
        let written = pin_rects(&text, "Y");
        let drawn_rects: Vec<Rect> =
            drawn.shapes.iter().filter(|shape| shape.layer == Layer::Li1 && shape.net.as_deref() == Some("Y")).map(|shape| shape.rect).collect();
        assert!(drawn_rects.len() > written.len(), "{} drawn, {} written", drawn_rects.len(), written.len());
        assert_eq!(written, geom::merge(&drawn_rects));
        let total: i64 = written.iter().map(Rect::area).sum();
        assert_eq!(total, geom::union_area(&drawn_rects));
        for (i, a) in written.iter().enumerate() {
            for b in &written[i + 1..] {
                assert!(a.x1 <= b.x0 || b.x1 <= a.x0 || a.y1 <= b.y0 || b.y1 <= a.y0, "{:?} overlaps {:?}", a, b);
            }
        }
    }

    // Owner of each mcon RECT, a PIN's name or OBS
    fn written_cuts(text: &str) -> Vec<(String, Rect)> {
        let nanometres = |word: &str| (word.parse::<f64>().unwrap() * 1000.0).round() as i64;
        let mut owner = String::new();
        let mut layer = String::new();
        let mut found = Vec::new();
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["PIN", name] => owner = name.to_string(),
                ["OBS"] => owner = "OBS".to_string(),
                ["LAYER", name, ";"] => layer = name.to_string(),
                ["RECT", x0, y0, x1, y1, ";"] if layer == "mcon" => {
                    found.push((owner.clone(), Rect::new(nanometres(x0), nanometres(y0), nanometres(x1), nanometres(y1))));
                }
                _ => {}
            }
        }
        found
    }

    #[test]
    fn every_cut_is_written_once_under_its_net() {
        for relative in ["cells/nand2_1.sp", "cells/tap_1.sp", "tests/cases/layout/yolt__stress_latch.sp"] {
            let (drawn, template) = build_source(relative);
            let text = write_macro(&drawn, &template).unwrap();
            let mut written = written_cuts(&text);
            let mut expected: Vec<(String, Rect)> = drawn
                .shapes
                .iter()
                .filter(|shape| shape.layer == Layer::Mcon)
                .map(|shape| {
                    let net = shape.net.clone().unwrap();
                    let pinned = net == "VPWR" || net == "VGND" || drawn.ports.iter().any(|port| port.name == net && port.usage == Usage::Signal);
                    (if pinned { net } else { "OBS".to_string() }, shape.rect)
                })
                .collect();
            written.sort();
            expected.sort();
            expected.dedup();
            assert_eq!(written, expected, "{}", relative);
            assert!(written.iter().any(|(owner, _)| owner == "VPWR") && written.iter().any(|(owner, _)| owner == "VGND"), "{}", relative);
        }
    }

    #[test]
    fn latch_has_cuts_in_pins_and_obs() {
        let (drawn, template) = build_source("tests/cases/layout/yolt__stress_latch.sp");
        let owners: Vec<String> = written_cuts(&write_macro(&drawn, &template).unwrap()).into_iter().map(|(owner, _)| owner).collect();
        assert!(owners.iter().any(|owner| owner == "OBS"), "{:?}", owners);
        assert!(owners.iter().any(|owner| owner != "OBS" && owner != "VPWR" && owner != "VGND"), "{:?}", owners);
    }

    #[test]
    fn header_names_the_source() {
        let (mut drawn, template) = inverter();
        assert!(write_macro(&drawn, &template).unwrap().starts_with("# Written by yolt from inv_1.sp (yolt cell)\n"));
        drawn.source = "test_buf.sp".to_string();
        assert!(write_macro(&drawn, &template).unwrap().starts_with("# Written by yolt from test_buf.sp (yolt cell)\n"));
        let site = write_site(&template, "other.toml").unwrap();
        assert!(site.starts_with("# Written by yolt from other.toml (yolt site)\n"), "{}", site);
    }

    #[test]
    fn directions_and_uses() {
        let (drawn, template) = inverter();
        let text = write_macro(&drawn, &template).unwrap();
        for (pin, direction, usage) in
            [("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VPB", "INOUT", "POWER"), ("VNB", "INOUT", "GROUND")]
        {
            let block = text.split(&format!("PIN {} ", pin)).nth(1).unwrap();
            assert!(block.contains(&format!("DIRECTION {} ;", direction)), "{}", pin);
            assert!(block.contains(&format!("USE {} ;", usage)), "{}", pin);
        }
    }
}
