use super::*;
use crate::tech::Layer;

fn layers_with_width() -> Vec<(Layer, i64)> {
    Layer::ALL
        .iter()
        .filter_map(|layer| layer.min_width().map(|rule| (*layer, rule.value)))
        .collect()
}

/// A square that the layer accepts on its own: a cut at its size, else 4 times its width.
fn side(layer: Layer) -> i64 {
    match layer.cut_size() {
        Some(cut) => cut.value,
        None => layer.min_width().map_or(1000, |rule| rule.value) * 4,
    }
}

#[test]
fn width_just_under_each_minimum_is_refused() {
    for (layer, min) in layers_with_width() {
        if layer.cut_size().is_some() {
            continue;
        }
        let mut cell = Cell::new("t");
        let narrow = Rect::new(0, 0, min - 5, 4 * min);
        assert!(
            matches!(cell.add(layer, narrow, None), Err(LayoutError::Narrow { .. })),
            "{layer} accepted a width of {} nm",
            min - 5
        );
        let short = Rect::new(0, 0, 4 * min, min - 5);
        assert!(
            matches!(cell.add(layer, short, None), Err(LayoutError::Narrow { .. })),
            "{layer} accepted a short shape"
        );
        cell.add(layer, Rect::new(0, 0, min, 4 * min), None)
            .unwrap_or_else(|e| panic!("{layer} at its minimum: {e}"));
    }
}

#[test]
fn cut_of_any_other_size_is_refused() {
    for layer in [Layer::Licon, Layer::Mcon, Layer::Via1, Layer::Via2, Layer::Via3] {
        let size = layer.cut_size().unwrap().value;
        let mut cell = Cell::new("t");
        for (w, h) in [(size - 5, size), (size, size + 5), (size + 5, size + 5)] {
            assert!(
                matches!(
                    cell.add(layer, Rect::new(0, 0, w, h), None),
                    Err(LayoutError::CutSize { .. })
                ),
                "{layer} accepted a {w} x {h} cut"
            );
        }
        cell.add(layer, Rect::new(0, 0, size, size), None).unwrap();
    }
}

#[test]
fn space_just_under_each_minimum_is_refused() {
    for layer in Layer::ALL {
        let Some(space) = layer.min_space() else { continue };
        let side = side(layer);
        let far = space.value;
        let near = space.value - 5;

        let mut cell = Cell::new("t");
        cell.add(layer, Rect::new(0, 0, side, side), None).unwrap();
        let close = Rect::new(side + near, 0, 2 * side + near, side);
        assert!(
            matches!(cell.add(layer, close, None), Err(LayoutError::Close { .. })),
            "{layer} accepted a space of {near} nm"
        );
        cell.add(layer, Rect::new(side + far, 0, 2 * side + far, side), None)
            .unwrap_or_else(|e| panic!("{layer} at its minimum space: {e}"));
    }
}

#[test]
fn corner_to_corner_space_is_euclidean() {
    // 150 nm in x and y is 212 nm apart, which poly.2 (210 nm) allows and 145 nm does not
    let mut cell = Cell::new("t");
    cell.add(Layer::Poly, Rect::new(0, 0, 500, 500), None).unwrap();
    cell.add(Layer::Poly, Rect::new(650, 650, 1150, 1150), None).unwrap();
    assert!(matches!(
        cell.add(Layer::Poly, Rect::new(-645, 645, -145, 1145), None),
        Err(LayoutError::Close { .. })
    ));
}

#[test]
fn diff_and_tap_keep_difftap_space() {
    let mut cell = Cell::new("t");
    cell.add(Layer::Diff, Rect::new(0, 0, 600, 600), None).unwrap();
    assert!(matches!(
        cell.add(Layer::Tap, Rect::new(865, 0, 1465, 600), None),
        Err(LayoutError::Close { .. })
    ));
    cell.add(Layer::Tap, Rect::new(870, 0, 1470, 600), None).unwrap();
}

#[test]
fn off_grid_shape_is_refused() {
    let mut cell = Cell::new("t");
    assert!(matches!(
        cell.add(Layer::Met1, Rect::new(0, 0, 502, 500), None),
        Err(LayoutError::OffGrid { .. })
    ));
}

#[test]
fn touching_shapes_of_two_nets_are_a_short() {
    let mut cell = Cell::new("t");
    cell.add(Layer::Met1, Rect::new(0, 0, 500, 500), Some("a")).unwrap();
    cell.add(Layer::Met1, Rect::new(500, 0, 1000, 500), Some("a")).unwrap();
    assert!(matches!(
        cell.add(Layer::Met1, Rect::new(1000, 0, 1500, 500), Some("b")),
        Err(LayoutError::Short { .. })
    ));
    cell.add(Layer::Met2, Rect::new(1000, 0, 1500, 500), Some("b")).unwrap();
}

#[test]
fn pin_must_lie_on_its_own_metal() {
    let mut cell = Cell::new("t");
    cell.add(Layer::Met1, Rect::new(0, 0, 500, 500), Some("a")).unwrap();
    let pin = |name: &str, layer: Layer, rect: Rect| Pin {
        name: name.into(),
        layer,
        rect,
        direction: Direction::Inout,
        usage: PortUse::Signal,
    };
    assert!(cell.add_pin(pin("b", Layer::Met1, Rect::new(0, 0, 500, 500))).is_err());
    assert!(cell.add_pin(pin("a", Layer::Met1, Rect::new(0, 0, 505, 500))).is_err());
    assert!(cell.add_pin(pin("a", Layer::Met2, Rect::new(0, 0, 500, 500))).is_err());
    assert!(cell.add_pin(pin("a", Layer::Poly, Rect::new(0, 0, 500, 500))).is_err());
    cell.add_pin(pin("a", Layer::Met1, Rect::new(100, 100, 400, 400)))
        .unwrap();
}

#[test]
fn distance_and_touching() {
    let a = Rect::new(0, 0, 100, 100);
    assert!(a.touches(&Rect::new(100, 0, 200, 100)));
    assert!(!a.touches(&Rect::new(105, 0, 200, 100)));
    assert_eq!(a.distance(&Rect::new(130, 140, 200, 200)), 50.0);
    assert_eq!(Rect::new(130, 140, 200, 200).distance(&a), 50.0);
}
