use std::path::Path;

use chrono::{NaiveDate, NaiveDateTime};
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::{Cell, Rect};

/// Every date in the file is 2000-01-01, so that a build is the same byte for byte.
fn fixed_date() -> NaiveDateTime {
    NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid constant date")
}

fn dates() -> GdsDateTimes {
    GdsDateTimes {
        modified: fixed_date(),
        accessed: fixed_date(),
    }
}

fn coordinate(value: i64) -> i32 {
    i32::try_from(value).expect("layout coordinates stay within 2 m")
}

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (
        coordinate(rect.x0),
        coordinate(rect.y0),
        coordinate(rect.x1),
        coordinate(rect.y1),
    );
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// The GDS structure of one cell: drawn shapes, then each pin's shape and label.
pub fn structure(cell: &Cell) -> GdsStruct {
    let mut elems = Vec::new();
    for shape in cell.shapes() {
        elems.push(boundary(shape.layer.drawing(), &shape.rect));
    }
    for pin in cell.pins() {
        if let (Some(pin_layer), Some(label)) = (pin.layer.pin(), pin.layer.label()) {
            elems.push(boundary(pin_layer, &pin.rect));
            elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.name.clone(),
                layer: label.0,
                texttype: label.1,
                xy: GdsPoint::new(coordinate(pin.rect.cx()), coordinate(pin.rect.cy())),
                ..Default::default()
            }));
        }
    }
    GdsStruct {
        name: cell.name.clone(),
        dates: dates(),
        elems,
    }
}

/// A library of 1 nm database units holding the given cells.
pub fn library(name: &str, cells: &[&Cell]) -> GdsLibrary {
    let mut library = GdsLibrary::new(name);
    library.dates = dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs = cells.iter().map(|cell| structure(cell)).collect();
    library
}

pub fn to_bytes(library: &GdsLibrary) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    library
        .write(&mut bytes)
        .map_err(|e| format!("GDS write failed: {e:?}"))?;
    Ok(bytes)
}

pub fn read(path: &Path) -> Result<GdsLibrary, String> {
    GdsLibrary::load(path).map_err(|e| format!("{}: not a readable GDS file: {e:?}", path.display()))
}
