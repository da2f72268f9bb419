// GDS cell reader

use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsError, GdsLibrary, GdsPoint};
use zrs_rules::{LayerMap, RuleError};

use crate::{CheckError, Layer, Rect, Shape};

/// GDS layer and datatype of each checked layer
#[derive(Debug, Clone)]
pub struct LayerNumbers {
    entries: Vec<(Layer, i16, i16)>,
}

impl LayerNumbers {
    pub fn from_kit(map: &LayerMap) -> Result<LayerNumbers, RuleError> {
        let mut entries = Vec::new();
        for layer in Layer::ALL {
            let number = map.get(&format!("{}.drawing", layer.name()))?;
            entries.push((layer, number.layer, number.datatype));
        }
        Ok(LayerNumbers { entries })
    }

    /// GDS layer and datatype of `layer`
    pub fn number(&self, layer: Layer) -> (i16, i16) {
        let entry = self.entries.iter().find(|entry| entry.0 == layer).expect("every layer is mapped");
        (entry.1, entry.2)
    }

    fn layer(&self, number: i16, datatype: i16) -> Option<Layer> {
        self.entries.iter().find(|entry| entry.1 == number && entry.2 == datatype).map(|entry| entry.0)
    }
}

/// Checked shapes of one structure, on a grid of `steps_per_nm` steps per nm
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub steps_per_nm: i64,
}

pub fn read_cell(path: &Path, name: Option<&str>, numbers: &LayerNumbers) -> Result<Cell, CheckError> {
    let owned = || path.to_path_buf();

    // Open the library
    let metadata =
        std::fs::metadata(path).map_err(|error| CheckError::Read { path: owned(), message: error.to_string() })?;
    if !metadata.is_file() {
        return Err(CheckError::Read { path: owned(), message: "not a file".into() });
    }

    // Catch a panic in the reader as well, so that a malformed file still ends as an input error.
    let library = match std::panic::catch_unwind(|| GdsLibrary::open(path)) {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => return Err(CheckError::Gds { path: owned(), message: gds_message(&error) }),
        Err(_) => {
            return Err(CheckError::Gds { path: owned(), message: "the reader stopped on malformed data".into() })
        }
    };

    // Pick the structure
    let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
    let structure = match name {
        Some(name) => {
            library.structs.iter().find(|structure| structure.name == name).ok_or_else(|| CheckError::Cell {
                path: owned(),
                message: format!("no cell '{}' (the library holds {})", name, listing(&names)),
            })?
        }
        None if library.structs.len() == 1 => &library.structs[0],
        None => {
            let message =
                format!("the library holds {} structures ({}), name one with --cell", names.len(), listing(&names));
            return Err(CheckError::Cell { path: owned(), message });
        }
    };

    // Find a grid that holds both shapes and nm terminals
    let (scale, steps_per_nm) = grid(library.units.db_unit())
        .ok_or_else(|| CheckError::Units { path: owned(), meters: library.units.db_unit() })?;
    let shape_error = |layer: Layer, points: &[GdsPoint], message: &str| {
        let (x, y) = match points.first() {
            Some(point) => {
                (nm_text(point.x as i64 * scale, steps_per_nm), nm_text(point.y as i64 * scale, steps_per_nm))
            }
            None => ("-".to_string(), "-".to_string()),
        };
        CheckError::Shape { path: owned(), layer, x, y, message: message.to_string() }
    };

    // Collect the rectangles
    let mut shapes = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let Some(layer) = numbers.layer(boundary.layer, boundary.datatype) else {
                    continue;
                };
                let rect = rect_of(&boundary.xy)
                    .ok_or_else(|| shape_error(layer, &boundary.xy, "boundary is not a rectangle"))?;
                let rect = Rect::new(rect.x0 * scale, rect.y0 * scale, rect.x1 * scale, rect.y1 * scale);
                shapes.push(Shape { layer, rect });
            }
            GdsElement::GdsPath(wire) => {
                if let Some(layer) = numbers.layer(wire.layer, wire.datatype) {
                    return Err(shape_error(layer, &wire.xy, "paths are not read, write the wire as rectangles"));
                }
            }
            GdsElement::GdsBox(block) => {
                if let Some(layer) = numbers.layer(block.layer, block.boxtype) {
                    return Err(shape_error(layer, &block.xy, "BOX elements are not read, write a boundary"));
                }
            }
            GdsElement::GdsStructRef(reference) => {
                return Err(placement_error(owned(), &structure.name, &reference.name))
            }
            GdsElement::GdsArrayRef(reference) => {
                return Err(placement_error(owned(), &structure.name, &reference.name))
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
        }
    }
    Ok(Cell { name: structure.name.clone(), shapes, steps_per_nm })
}

fn gds_message(error: &GdsError) -> String {
    match error {
        GdsError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => "the file ends inside a record".into(),
            _ => inner.to_string(),
        },
        other => format!("{:?}", other),
    }
}

fn listing(names: &[&str]) -> String {
    if names.is_empty() {
        "none".to_string()
    } else {
        names.join(", ")
    }
}

/// Refuse placed cells, because their metal would go unchecked
fn placement_error(path: PathBuf, cell: &str, placed: &str) -> CheckError {
    CheckError::Cell { path, message: format!("cell '{}' places cell '{}', flatten it before the check", cell, placed) }
}

/// Shape scale and terminal steps per nm for a database unit in meters
fn grid(meters: f64) -> Option<(i64, i64)> {
    if !(meters.is_finite() && meters > 0.0) {
        return None;
    }
    let whole = |ratio: f64| {
        let nearest = ratio.round();
        ((1.0..=1e6).contains(&nearest) && (ratio - nearest).abs() <= 1e-6 * nearest).then_some(nearest as i64)
    };
    let ratio = meters / 1e-9;
    whole(ratio).map(|steps| (steps, 1)).or_else(|| whole(1.0 / ratio).map(|steps| (1, steps)))
}

fn nm_text(value: i64, steps_per_nm: i64) -> String {
    if steps_per_nm == 1 {
        value.to_string()
    } else {
        (value as f64 / steps_per_nm as f64).to_string()
    }
}

/// Rectangle of a boundary, or None for any other polygon.
/// Repeated and collinear points are dropped first, since some writers add them.
fn rect_of(points: &[GdsPoint]) -> Option<Rect> {
    let mut corners: Vec<(i64, i64)> = points.iter().map(|point| (point.x as i64, point.y as i64)).collect();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }

    // Drop points that make no corner
    loop {
        let count = corners.len();
        if count < 4 {
            return None;
        }
        let straight = (0..count).find(|&index| {
            let (a, b, c) = (corners[(index + count - 1) % count], corners[index], corners[(index + 1) % count]);
            let cross = (b.0 - a.0) as i128 * (c.1 - b.1) as i128 - (b.1 - a.1) as i128 * (c.0 - b.0) as i128;
            cross == 0
        });
        match straight {
            Some(index) => {
                corners.remove(index);
            }
            None => break,
        }
    }
    if corners.len() != 4 {
        return None;
    }

    // Compare with the bounding box
    let xs = corners.iter().map(|corner| corner.0);
    let ys = corners.iter().map(|corner| corner.1);
    let rect = Rect { x0: xs.clone().min()?, y0: ys.clone().min()?, x1: xs.max()?, y1: ys.max()? };
    if rect.x0 == rect.x1 || rect.y0 == rect.y1 {
        return None;
    }
    let on_box = corners.iter().all(|&(x, y)| (x == rect.x0 || x == rect.x1) && (y == rect.y0 || y == rect.y1));
    let straight_edges = (0..4).all(|index| {
        let (a, b) = (corners[index], corners[(index + 1) % 4]);
        a.0 == b.0 || a.1 == b.1
    });
    let mut distinct = corners.clone();
    distinct.sort();
    distinct.dedup();
    (on_box && straight_edges && distinct.len() == 4).then_some(rect)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn points(list: &[(i32, i32)]) -> Vec<GdsPoint> {
        GdsPoint::vec(list)
    }

    #[test]
    fn rectangles_are_recognised() {
        let closed = points(&[(0, 0), (10, 0), (10, 5), (0, 5), (0, 0)]);
        assert_eq!(rect_of(&closed), Some(Rect::new(0, 0, 10, 5)));
        let open = points(&[(10, 5), (0, 5), (0, 0), (10, 0)]);
        assert_eq!(rect_of(&open), Some(Rect::new(0, 0, 10, 5)));
        let extra = points(&[(0, 0), (4, 0), (10, 0), (10, 5), (0, 5), (0, 0)]);
        assert_eq!(rect_of(&extra), Some(Rect::new(0, 0, 10, 5)));
    }

    #[test]
    fn other_polygons_are_refused() {
        let ell = points(&[(0, 0), (10, 0), (10, 5), (5, 5), (5, 10), (0, 10), (0, 0)]);
        assert_eq!(rect_of(&ell), None);
        let bowtie = points(&[(0, 0), (10, 5), (10, 0), (0, 5), (0, 0)]);
        assert_eq!(rect_of(&bowtie), None);
        let flat = points(&[(0, 0), (10, 0), (10, 0), (0, 0)]);
        assert_eq!(rect_of(&flat), None);
        let diamond = points(&[(5, 0), (10, 5), (5, 10), (0, 5)]);
        assert_eq!(rect_of(&diamond), None);
    }

    #[test]
    fn units_map_to_a_common_grid() {
        assert_eq!(grid(1e-9), Some((1, 1)));
        assert_eq!(grid(5e-9), Some((5, 1)));
        assert_eq!(grid(1e-10), Some((1, 10)));
        assert_eq!(grid(2.5e-10), Some((1, 4)));
        assert_eq!(grid(3e-10), None);
        assert_eq!(grid(0.0), None);
    }
}
