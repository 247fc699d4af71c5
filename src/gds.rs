// ---------------------------------------------------------------------------
// gds.rs: GDS writer through gds21
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::geom::{Rect, Shape};
use crate::layout::Drawn;
use crate::tech::Layer;
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

// Fixed dates keep two builds byte-identical.
fn fixed_dates() -> GdsDateTimes {
    let date = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: date.clone(), accessed: date }
}

fn boundary(layer: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    let coordinate = |value: i64| i32::try_from(value).map_err(|_| Error::new(format!("coordinate {} overflows GDS", value)));
    let (x0, y0, x1, y1) = (coordinate(rect.x0)?, coordinate(rect.y0)?, coordinate(rect.x1)?, coordinate(rect.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

pub fn write(drawn: &Drawn) -> Result<Vec<u8>> {
    let mut structure = GdsStruct { name: drawn.name.clone(), dates: fixed_dates(), elems: Vec::new() };
    let mut shapes = drawn.shapes.clone();

    // prBoundary, as Magic writes it from the .mag's FIXED_BBOX
    shapes.push(Shape { layer: Layer::Boundary, rect: Rect::new(0, 0, drawn.width, drawn.height), net: None });
    shapes.sort_by(|a, b| (a.layer, a.rect).cmp(&(b.layer, b.rect)));
    shapes.dedup_by(|a, b| a.layer == b.layer && a.rect == b.rect);
    for shape in &shapes {
        let layer = shape.layer.gds().ok_or_else(|| Error::new(format!("{}: layer {:?} is not drawn", drawn.name, shape.layer)))?;
        structure.elems.push(boundary(layer, &shape.rect)?);
    }
    for label in &drawn.labels {
        let (pin, text) = label
            .layer
            .gds_pin()
            .ok_or_else(|| Error::new(format!("{}: layer {:?} carries no labels", drawn.name, label.layer)))?;
        // Magic writes a label that is no port as a box on the text purpose as well, so the GDS does too.
        if label.pin {
            structure.elems.push(boundary(pin, &label.rect)?);
        } else if label.rect.area() > 0 {
            structure.elems.push(boundary(text, &label.rect)?);
        }
        let (x, y) = label.rect.centre();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: text.0,
            texttype: text.1,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }
    let library = GdsLibrary {
        name: "yolt".to_string(),
        version: 3,
        dates: fixed_dates(),
        units: GdsUnits::new(1e-3, 1e-9),
        structs: vec![structure],
        ..Default::default()
    };
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| Error::new(format!("{}: GDS write failed: {:?}", drawn.name, error)))?;
    Ok(bytes)
}
