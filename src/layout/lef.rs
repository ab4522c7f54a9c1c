use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use super::{Cell, Direction, PortUse, Rect};

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect_shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(rect.x0), microns(rect.y0)),
        LefPoint::new(microns(rect.x1), microns(rect.y1)),
    ))
}

fn layer_geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect_shape).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// The LEF macro of a cell whose bounding box starts at the origin.
pub fn lef_macro(cell: &Cell) -> LefMacro {
    let bbox = cell.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
    let mut lef = LefMacro::new(cell.name.as_str());
    lef.class = Some(LefMacroClass::Block { tp: None });
    lef.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(0, 0)),
        orient: Default::default(),
    });
    lef.origin = Some(LefPoint::new(0, 0));
    lef.size = Some((microns(bbox.x1), microns(bbox.y1)));

    for pin in cell.pins() {
        let Some(layer) = pin.layer.lef_name() else { continue };
        let direction = match pin.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        };
        let usage = match pin.usage {
            PortUse::Signal => LefPinUse::Signal,
            PortUse::Power => LefPinUse::Power,
            PortUse::Ground => LefPinUse::Ground,
        };
        lef.pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: vec![layer_geometries(layer, &[pin.rect])],
            }],
            direction: Some(direction),
            use_: Some(usage),
            ..Default::default()
        });
    }

    // every routing shape that is not itself a pin is an obstruction
    let mut layers: Vec<(&str, Vec<Rect>)> = Vec::new();
    for shape in cell.shapes() {
        let Some(name) = shape.layer.lef_name() else { continue };
        let is_pin = cell
            .pins()
            .iter()
            .any(|p| p.layer == shape.layer && p.rect == shape.rect);
        if is_pin {
            continue;
        }
        match layers.iter_mut().find(|(layer, _)| *layer == name) {
            Some((_, rects)) => rects.push(shape.rect),
            None => layers.push((name, vec![shape.rect])),
        }
    }
    lef.obs = layers
        .iter()
        .map(|(name, rects)| layer_geometries(name, rects))
        .collect();
    lef
}

/// LEF text of the given cells, preceded by a comment line naming its generator.
pub fn to_text(cells: &[&Cell], comment: &str) -> Result<String, String> {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros = cells.iter().map(|cell| lef_macro(cell)).collect();
    let body = library.to_string().map_err(|e| format!("LEF write failed: {e:?}"))?;
    Ok(format!("# {comment}\n{body}"))
}
