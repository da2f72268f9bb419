//! GDS writer

use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use zrs_rules::LayerMap;

use crate::{Cell, LayoutError};

/// The GDS stream of `cell` as the only structure of its library, with fixed dates so
/// that a rebuild gives the same bytes.
pub fn gds_bytes(cell: &Cell, layers: &LayerMap) -> Result<Vec<u8>, LayoutError> {
    let mut structure = GdsStruct::new(cell.name.clone());
    for shape in &cell.shapes {
        let number = layers.get(shape.layer)?;
        let r = shape.rect;
        let corners = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let xy = corners.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: number.layer,
            datatype: number.datatype,
            xy,
            ..Default::default()
        }));
    }
    for label in &cell.labels {
        let number = layers.get(label.layer)?;
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: number.layer,
            texttype: number.datatype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library.set_all_dates(GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 });
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| LayoutError::Write {
        path: "GDS".into(),
        message: format!("{:?}", e),
    })?;
    Ok(bytes)
}
