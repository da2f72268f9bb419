//! LEF writer

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSite, LefSiteClass, LefSymmetry,
};
use zrs_rules::Nm;
use zrs_stick::{Direction, Layer};
use zrs_template::Template;

use crate::{layer_name, Cell, LayoutError, PinUse, Rect};

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn point(x: Nm, y: Nm) -> LefPoint {
    LefPoint::new(decimal(x), decimal(y))
}

fn rect_geometry(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(point(rect.x0, rect.y0), point(rect.x1, rect.y1)))
}

fn layer_geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(rect_geometry).collect(),
        ..Default::default()
    }
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// lef21 3.0.0-pre.2 ends the opening and closing lines of top-level SITE and MACRO
/// blocks with a semicolon and writes "CLASS CORE;" without a space, both of which
/// OpenROAD's LEF reader refuses, so those lines are mended here.
fn to_text(library: &LefLibrary) -> Result<String, LayoutError> {
    let text = library
        .to_string()
        .map_err(|e| LayoutError::Write { path: "LEF".into(), message: format!("{:?}", e) })?;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            let block = ["MACRO ", "SITE ", "END "].iter().any(|k| line.starts_with(k));
            let line = line.trim_end();
            match line.strip_suffix(" ;") {
                Some(head) if block => head.trim_end().to_string(),
                None if line.ends_with(';') => format!("{} ;", line.trim_end_matches(';')),
                _ => line.to_string(),
            }
        })
        .collect();
    Ok(lines.join("\n") + "\n")
}

fn library() -> LefLibrary {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library
}

/// The site every slice sits on.
pub fn site_lef(template: &Template) -> Result<String, LayoutError> {
    let mut library = library();
    library.sites.push(LefSite {
        name: template.site.name.clone(),
        class: LefSiteClass::Core,
        size: (decimal(template.width_nm(1)), decimal(template.height_nm())),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: None,
    });
    to_text(&library)
}

/// The abstract of one cell: pins on their own metal, every other metal as OBS.
pub fn cell_lef(cell: &Cell, template: &Template) -> Result<String, LayoutError> {
    let metals = [Layer::Metal1, Layer::Metal2, Layer::Metal3];
    let mut covered = vec![false; cell.shapes.len()];
    let mut pins: Vec<LefPin> = Vec::new();

    // Group pin shapes by net, each with the same-net metal that touches it
    let mut names: Vec<&str> = cell.pins.iter().map(|p| p.net.as_str()).collect();
    names.dedup();
    let mut seen = Vec::new();
    for name in names {
        if seen.contains(&name) {
            continue;
        }
        seen.push(name);
        let shapes: Vec<_> = cell.pins.iter().filter(|p| p.net == name).collect();
        let mut layers = Vec::new();
        for layer in metals {
            let mut rects: Vec<Rect> = shapes.iter().filter(|p| p.layer == layer).map(|p| p.rect).collect();
            if rects.is_empty() {
                continue;
            }
            let drawing = layer_name(layer, "drawing");
            for (index, shape) in cell.shapes.iter().enumerate() {
                let same_net = shape.net.as_deref() == Some(name);
                if shape.layer == drawing && same_net && rects.iter().any(|r| overlaps(r, &shape.rect)) {
                    covered[index] = true;
                    if !rects.contains(&shape.rect) {
                        rects.push(shape.rect);
                    }
                }
            }
            layers.push(layer_geometries(layer.name(), &rects));
        }
        let first = shapes[0];
        let direction = match first.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        };
        let (use_, shape) = match first.use_ {
            PinUse::Signal => (LefPinUse::Signal, None),
            PinUse::Bias => (LefPinUse::Analog, Some(LefPinShape::Abutment)),
            PinUse::Power => (LefPinUse::Power, Some(LefPinShape::Abutment)),
            PinUse::Ground => (LefPinUse::Ground, Some(LefPinShape::Abutment)),
        };
        pins.push(LefPin {
            name: name.to_string(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            shape,
            ..Default::default()
        });
    }

    // Everything else on routing metal
    let mut obs = Vec::new();
    for layer in metals {
        let drawing = layer_name(layer, "drawing");
        let rects: Vec<Rect> = cell
            .shapes
            .iter()
            .enumerate()
            .filter(|(index, shape)| shape.layer == drawing && !covered[*index])
            .map(|(_, shape)| shape.rect)
            .collect();
        if !rects.is_empty() {
            obs.push(layer_geometries(layer.name(), &rects));
        }
    }

    let mut cell_macro = LefMacro::new(cell.name.clone());
    cell_macro.class = Some(LefMacroClass::Core { tp: None });
    cell_macro.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(point(0, 0)), orient: None });
    cell_macro.origin = Some(point(0, 0));
    cell_macro.size = Some((decimal(cell.width), decimal(cell.height)));
    cell_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    cell_macro.site = Some(template.site.name.clone());
    cell_macro.pins = pins;
    cell_macro.obs = obs;
    let mut library = library();
    library.macros.push(cell_macro);
    to_text(&library)
}
