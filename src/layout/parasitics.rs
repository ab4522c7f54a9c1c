use std::collections::BTreeMap;

use super::mim::Mim;
use super::{Cell, Rect};
use crate::tech::{self, Layer};

/// Capacitance of a routing layer to the substrate, in aF/um2 of area and aF/um of edge, from the
/// nominal extraction style of the kit's Magic technology file (defaultareacap and
/// defaultperimeter). Poly is left out, because the device models hold the gates.
const TO_SUBSTRATE: [(Layer, f64, f64); 5] = [
    (Layer::Li, 36.99, 40.70),
    (Layer::Met1, 25.78, 40.57),
    (Layer::Met2, 17.5, 37.76),
    (Layer::Met3, 12.37, 40.99),
    (Layer::Met4, 8.42, 36.68),
];

/// Coupling of a met4 edge to the met3 below it, and of a met3 edge to the met4 above it, aF/um
/// (defaultsideoverlap of the same style).
const MET4_EDGE_TO_MET3_AF: f64 = 70.52;
const MET3_EDGE_TO_MET4_AF: f64 = 42.64;

fn to_substrate(layer: Layer) -> (f64, f64) {
    TO_SUBSTRATE
        .iter()
        .find(|(l, _, _)| *l == layer)
        .map(|&(_, area, edge)| (area, edge))
        .expect("a routing layer")
}

/// Parasitics of one MIM capacitor as drawn, fF.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MimParasitics {
    /// between the plates, from the top plate's edge over the bottom plate's rim, in parallel with the capacitor
    pub plate_ff: f64,
    /// bottom plate (met3) to the substrate
    pub bottom_ff: f64,
    /// top plate (met4) to the substrate, from its edge; its area is shielded by the bottom plate
    pub top_ff: f64,
}

pub fn mim_parasitics(mim: &Mim) -> MimParasitics {
    let side = |nm: i64| nm as f64 / 1000.0;
    let rim = tech::M3_ENCLOSE_CAPM.value;
    let (width, length) = (side(mim.width), side(mim.length));
    let (bottom_width, bottom_length) = (side(mim.width + 2 * rim), side(mim.length + 2 * rim));
    let top_edge = 2.0 * (width + length);
    let bottom_edge = 2.0 * (bottom_width + bottom_length);
    let (met3_area, met3_edge) = to_substrate(Layer::Met3);
    let (_, met4_edge) = to_substrate(Layer::Met4);
    MimParasitics {
        plate_ff: (top_edge * MET4_EDGE_TO_MET3_AF + bottom_edge * MET3_EDGE_TO_MET4_AF) * 1e-3,
        bottom_ff: (bottom_width * bottom_length * met3_area + bottom_edge * met3_edge) * 1e-3,
        top_ff: top_edge * met4_edge * 1e-3,
    }
}

/// Area of a set of rectangles, counting overlaps once, in nm2, and the length of the union's
/// outline, in nm.
pub fn union_area_perimeter(rects: &[Rect]) -> (i64, i64) {
    if rects.is_empty() {
        return (0, 0);
    }
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let mut filled = vec![false; columns * rows];
    for rect in rects {
        let x0 = xs.binary_search(&rect.x0).unwrap_or(0);
        let x1 = xs.binary_search(&rect.x1).unwrap_or(0);
        let y0 = ys.binary_search(&rect.y0).unwrap_or(0);
        let y1 = ys.binary_search(&rect.y1).unwrap_or(0);
        for column in x0..x1 {
            for row in y0..y1 {
                filled[column * rows + row] = true;
            }
        }
    }
    let at = |column: isize, row: isize| {
        column >= 0
            && row >= 0
            && (column as usize) < columns
            && (row as usize) < rows
            && filled[column as usize * rows + row as usize]
    };
    let (mut area, mut perimeter) = (0, 0);
    for column in 0..columns {
        for row in 0..rows {
            if !filled[column * rows + row] {
                continue;
            }
            let width = xs[column + 1] - xs[column];
            let height = ys[row + 1] - ys[row];
            area += width * height;
            let (c, r) = (column as isize, row as isize);
            if !at(c - 1, r) {
                perimeter += height;
            }
            if !at(c + 1, r) {
                perimeter += height;
            }
            if !at(c, r - 1) {
                perimeter += width;
            }
            if !at(c, r + 1) {
                perimeter += width;
            }
        }
    }
    (area, perimeter)
}

/// Capacitance of each named net of a drawn cell to the substrate, in fF, from the area and outline
/// of its wiring on li and met1 to met4. A MIM's top plate over its capm is part of the capacitor,
/// so met4 over capm of the same net is left out. Coupling between nets is not estimated.
pub fn net_capacitance_ff(cell: &Cell) -> BTreeMap<String, f64> {
    let mut groups: BTreeMap<(String, Layer), Vec<Rect>> = BTreeMap::new();
    for shape in cell.shapes() {
        if let Some(net) = &shape.net {
            groups.entry((net.clone(), shape.layer)).or_default().push(shape.rect);
        }
    }
    let mut nets: BTreeMap<String, f64> = BTreeMap::new();
    for &(layer, area_af, edge_af) in &TO_SUBSTRATE {
        for ((net, _), rects) in groups.iter().filter(|((_, l), _)| *l == layer) {
            let (mut area, perimeter) = union_area_perimeter(rects);
            if layer == Layer::Met4 {
                if let Some(plates) = groups.get(&(net.clone(), Layer::Capm)) {
                    area -= union_area_perimeter(plates).0;
                }
            }
            let area_um2 = area.max(0) as f64 * 1e-6;
            let perimeter_um = perimeter as f64 * 1e-3;
            *nets.entry(net.clone()).or_default() += (area_um2 * area_af + perimeter_um * edge_af) * 1e-3;
        }
    }
    nets
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn overlapping_rectangles_count_once() {
        let a = Rect::new(0, 0, 2000, 1000);
        let b = Rect::new(1000, 0, 3000, 1000);
        assert_eq!(union_area_perimeter(&[a, b]), (3_000_000, 8000));
        assert_eq!(union_area_perimeter(&[b, a]), (3_000_000, 8000));
        assert_eq!(union_area_perimeter(&[a, a]), (2_000_000, 6000));
        assert_eq!(union_area_perimeter(&[]), (0, 0));
        // an L of two touching squares
        let c = Rect::new(0, 1000, 1000, 2000);
        assert_eq!(union_area_perimeter(&[a, c]), (3_000_000, 8000));
    }

    #[test]
    fn the_unit_mim_by_hand() {
        // 5 x 5 um capm in a 5.28 um met3 plate: 20 um of met4 edge and 21.12 um of met3 edge
        let unit = Mim::new(5000, 5000).unwrap();
        let found = mim_parasitics(&unit);
        assert!((found.plate_ff - (20.0 * 70.52 + 21.12 * 42.64) * 1e-3).abs() < 1e-9);
        assert!((found.bottom_ff - (5.28 * 5.28 * 12.37 + 21.12 * 40.99) * 1e-3).abs() < 1e-9);
        assert!((found.top_ff - 20.0 * 36.68 * 1e-3).abs() < 1e-9);
    }

    #[test]
    fn a_met3_square_by_hand() {
        // 10 x 10 um of met3: 100 um2 at 12.37 aF and 40 um of edge at 40.99 aF is 2.877 fF
        let mut cell = Cell::new("plate");
        cell.add(Layer::Met3, Rect::new(0, 0, 10_000, 10_000), Some("n"))
            .unwrap();
        let nets = net_capacitance_ff(&cell);
        assert!((nets["n"] - 2.8766).abs() < 1e-3, "{nets:?}");
    }
}
