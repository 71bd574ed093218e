use std::path::Path;

use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use super::geometry::{Cell, Rect};

// A fixed date keeps rebuilt GDS byte for byte equal.
fn fixed_date() -> GdsDateTimes {
    let date = GdsDateTime {
        year: 70,
        month: 1,
        day: 1,
        hour: 0,
        minute: 0,
        second: 0,
    };
    GdsDateTimes {
        modified: date.clone(),
        accessed: date,
    }
}

fn boundary((layer, datatype): (i16, i16), rect: &Rect) -> Result<GdsElement, String> {
    let point = |x: i64, y: i64| -> Result<GdsPoint, String> {
        Ok(GdsPoint::new(
            i32::try_from(x).map_err(|_| "coordinate out of range")?,
            i32::try_from(y).map_err(|_| "coordinate out of range")?,
        ))
    };
    let xy = vec![
        point(rect.x0, rect.y0)?,
        point(rect.x1, rect.y0)?,
        point(rect.x1, rect.y1)?,
        point(rect.x0, rect.y1)?,
        point(rect.x0, rect.y0)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy,
        ..Default::default()
    }))
}

pub fn library(cell: &Cell) -> Result<GdsLibrary, String> {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_date();
    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer.drawing(), &shape.rect)?);
    }
    for pin in &cell.pins {
        let (label, pin_purpose) = pin
            .layer
            .label_and_pin()
            .ok_or(format!("pin {} is not on a routing layer", pin.net))?;
        structure.elems.push(boundary(pin_purpose, &pin.rect)?);
        let (x, y) = pin.rect.centre2();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: label.0,
            texttype: label.1,
            xy: GdsPoint::new((x / 2) as i32, (y / 2) as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = fixed_date();
    library.structs.push(structure);
    Ok(library)
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell)?
        .save(path)
        .map_err(|error| format!("writing {}: {error:?}", path.display()))
}
