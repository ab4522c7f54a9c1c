pub mod gds;
pub mod lef;
pub mod mim;
pub mod mos;
pub mod parasitics;
pub mod route;

use std::collections::HashMap;
use std::fmt;

use crate::tech::{Layer, GRID_NM};

/// Side of the square buckets that index a cell's shapes, in nm.
const BUCKET_NM: i64 = 2000;

/// A length in microns as whole nanometres, or None where it is not positive, finer
/// than 1 nm or longer than 1 m.
pub fn nanometres(microns: f64) -> Option<i64> {
    let nm = microns * 1000.0;
    let whole = microns.is_finite() && microns > 0.0 && (nm - nm.round()).abs() <= 1e-6 && nm <= 1e9;
    whole.then(|| nm.round() as i64)
}

/// Microns with at most three decimals and no trailing zeros.
pub fn microns(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size centred on (cx, cy).
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, by: i64) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    /// True when the two share area or an edge, so that they merge into one shape.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// Euclidean distance between the nearest points of two shapes that do not touch.
    pub fn distance(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        ((dx * dx + dy * dy) as f64).sqrt()
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v.rem_euclid(GRID_NM) == 0)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}) to ({:.3}, {:.3}) um",
            self.x0 as f64 / 1000.0,
            self.y0 as f64 / 1000.0,
            self.x1 as f64 / 1000.0,
            self.y1 as f64 / 1000.0
        )
    }
}

/// A drawn rectangle, with the net it belongs to where that is known.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PortUse {
    Signal,
    Power,
    Ground,
}

/// A port of a cell: its pin shape, on metal, carries the label.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub direction: Direction,
    pub usage: PortUse,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum LayoutError {
    OffGrid {
        layer: Layer,
        rect: Rect,
    },
    Narrow {
        layer: Layer,
        rect: Rect,
        rule: &'static str,
        min_nm: i64,
    },
    CutSize {
        layer: Layer,
        rect: Rect,
        rule: &'static str,
        size_nm: i64,
    },
    Close {
        layer: Layer,
        a: Rect,
        b: Rect,
        rule: &'static str,
        min_nm: i64,
    },
    Short {
        layer: Layer,
        rect: Rect,
        nets: (String, String),
    },
    PinLayer {
        name: String,
        layer: Layer,
    },
    PinUncovered {
        name: String,
        rect: Rect,
    },
    Parameter(String),
}

impl fmt::Display for LayoutError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            LayoutError::OffGrid { layer, rect } => write!(f, "{layer} shape {rect} is off the 5 nm grid"),
            LayoutError::Narrow {
                layer,
                rect,
                rule,
                min_nm,
            } => {
                write!(f, "{layer} shape {rect} is narrower than {rule} ({min_nm} nm)")
            }
            LayoutError::CutSize {
                layer,
                rect,
                rule,
                size_nm,
            } => {
                write!(f, "{layer} cut {rect} is not the {size_nm} nm square of {rule}")
            }
            LayoutError::Close {
                layer,
                a,
                b,
                rule,
                min_nm,
            } => {
                write!(f, "{layer} shapes {a} and {b} are closer than {rule} ({min_nm} nm)")
            }
            LayoutError::Short { layer, rect, nets } => {
                write!(f, "{layer} shape {rect} of net {} touches net {}", nets.0, nets.1)
            }
            LayoutError::PinLayer { name, layer } => write!(f, "pin {name} is on {layer}, which carries no pins"),
            LayoutError::PinUncovered { name, rect } => write!(f, "pin {name} at {rect} lies off its metal"),
            LayoutError::Parameter(text) => f.write_str(text),
        }
    }
}

impl std::error::Error for LayoutError {}

/// A flat layout cell. Every shape is checked against the width, size and spacing rules
/// of its layer as it is added, so a cell that exists is clean in those rules.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    shapes: Vec<Shape>,
    pins: Vec<Pin>,
    /// shapes by spacing group and bucket, so that a new shape is compared with its neighbours only
    index: HashMap<(Layer, i64, i64), Vec<usize>>,
}

fn buckets(rect: &Rect) -> impl Iterator<Item = (i64, i64)> {
    let (x0, x1) = (rect.x0.div_euclid(BUCKET_NM), rect.x1.div_euclid(BUCKET_NM));
    let (y0, y1) = (rect.y0.div_euclid(BUCKET_NM), rect.y1.div_euclid(BUCKET_NM));
    (x0..=x1).flat_map(move |x| (y0..=y1).map(move |y| (x, y)))
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Cell::default()
        }
    }

    /// Indices of the shapes of a spacing group that come within `reach` of a rectangle.
    fn near(&self, group: Layer, rect: &Rect, reach: i64) -> Vec<usize> {
        let mut found: Vec<usize> = buckets(&rect.grow(reach))
            .filter_map(|(x, y)| self.index.get(&(group, x, y)))
            .flatten()
            .copied()
            .collect();
        found.sort_unstable();
        found.dedup();
        found
    }

    pub fn shapes(&self) -> &[Shape] {
        &self.shapes
    }

    pub fn pins(&self) -> &[Pin] {
        &self.pins
    }

    /// Adds a shape, refusing one that is narrow, off grid, a cut of the wrong size, too close
    /// to a shape of the same layer that it does not touch, or touching another net's shape.
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) -> Result<(), LayoutError> {
        if layer == Layer::Boundary {
            self.shapes.push(Shape { layer, rect, net: None });
            return Ok(());
        }
        if !rect.on_grid() {
            return Err(LayoutError::OffGrid { layer, rect });
        }
        if let Some(cut) = layer.cut_size() {
            if rect.width() != cut.value || rect.height() != cut.value {
                return Err(LayoutError::CutSize {
                    layer,
                    rect,
                    rule: cut.name,
                    size_nm: cut.value,
                });
            }
        }
        if let Some(min) = layer.min_width() {
            if rect.width() < min.value || rect.height() < min.value {
                return Err(LayoutError::Narrow {
                    layer,
                    rect,
                    rule: min.name,
                    min_nm: min.value,
                });
            }
        }
        let group = layer.spacing_group();
        let space = layer.min_space();
        let near = self.near(group, &rect, space.map_or(0, |rule| rule.value));
        if let Some(net) = net {
            let short = near.iter().map(|&i| &self.shapes[i]).find(|other| {
                other.layer == layer && other.rect.touches(&rect) && other.net.as_deref().is_some_and(|n| n != net)
            });
            if let Some(other) = short {
                let nets = (net.to_string(), other.net.clone().unwrap_or_default());
                return Err(LayoutError::Short { layer, rect, nets });
            }
        }
        if let Some(space) = space {
            let close = near
                .iter()
                .map(|&i| &self.shapes[i])
                .find(|other| !other.rect.touches(&rect) && other.rect.distance(&rect) < space.value as f64);
            if let Some(other) = close {
                return Err(LayoutError::Close {
                    layer,
                    a: other.rect,
                    b: rect,
                    rule: space.name,
                    min_nm: space.value,
                });
            }
        }
        self.shapes.push(Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        });
        self.index_shape(self.shapes.len() - 1);
        Ok(())
    }

    fn index_shape(&mut self, index: usize) {
        let shape = &self.shapes[index];
        let group = shape.layer.spacing_group();
        for (x, y) in buckets(&shape.rect) {
            self.index.entry((group, x, y)).or_default().push(index);
        }
    }

    /// Adds a port. Its pin must lie on metal of the same layer already drawn for its net.
    pub fn add_pin(&mut self, pin: Pin) -> Result<(), LayoutError> {
        if pin.layer.pin().is_none() {
            return Err(LayoutError::PinLayer {
                name: pin.name,
                layer: pin.layer,
            });
        }
        let covered = self
            .shapes
            .iter()
            .any(|s| s.layer == pin.layer && s.net.as_deref() == Some(pin.name.as_str()) && s.rect.contains(&pin.rect));
        if !covered {
            return Err(LayoutError::PinUncovered {
                name: pin.name,
                rect: pin.rect,
            });
        }
        self.pins.push(pin);
        Ok(())
    }

    /// Adds every shape of another cell, moved by (dx, dy), under the same checks.
    pub fn absorb(&mut self, other: &Cell, dx: i64, dy: i64) -> Result<(), LayoutError> {
        for shape in &other.shapes {
            if shape.layer != Layer::Boundary {
                self.add(shape.layer, shape.rect.shift(dx, dy), shape.net.as_deref())?;
            }
        }
        Ok(())
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    /// Moves everything so that the lower-left corner of the bounding box is at the origin.
    pub fn to_origin(&mut self) {
        if let Some(bbox) = self.bbox() {
            for shape in &mut self.shapes {
                shape.rect = shape.rect.shift(-bbox.x0, -bbox.y0);
            }
            for pin in &mut self.pins {
                pin.rect = pin.rect.shift(-bbox.x0, -bbox.y0);
            }
            self.index.clear();
            for index in 0..self.shapes.len() {
                if self.shapes[index].layer != Layer::Boundary {
                    self.index_shape(index);
                }
            }
        }
    }

    /// Draws the placement boundary over the bounding box.
    pub fn add_boundary(&mut self) {
        if let Some(bbox) = self.bbox() {
            self.shapes.push(Shape {
                layer: Layer::Boundary,
                rect: bbox,
                net: None,
            });
        }
    }
}

#[cfg(test)]
mod tests;
