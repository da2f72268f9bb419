//! Slice layout generator

use std::collections::BTreeMap;
use std::fmt;

use zrs_rules::{Kit, Nm, RuleError};
use zrs_stick::{Cut, Device, Direction, GateSide, Layer, Row, Stick};
use zrs_template::Template;

mod draw;
mod gds;
mod lef;

pub use gds::write_gds;
pub use lef::{cell_lef, site_lef};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: Nm, y: Nm, half_width: Nm, half_height: Nm) -> Rect {
        Rect::new(x - half_width, y - half_height, x + half_width, y + half_height)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }
}

/// A drawn shape. `net` is set on conducting shapes whose net the source names.
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: &'static str,
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinShape {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
    pub direction: Direction,
    pub use_: PinUse,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Bias,
    Power,
    Ground,
}

/// Metal that a net must reach: a diffusion bar, a gate pad, a pin, a rail or the bias line.
#[derive(Debug, Clone, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// What the router did for one cell.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct RoutingReport {
    pub nets: usize,
    pub length: Nm,
    pub vias: usize,
    pub expansions: u64,
    pub rip_ups: usize,
}

/// A generated cell: shapes keyed by the kit's "Layer.purpose" names.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<PinShape>,
    pub terminals: Vec<Terminal>,
    pub routing: Option<RoutingReport>,
}

impl Cell {
    pub fn on(&self, layer: &str) -> impl Iterator<Item = &Shape> + '_ {
        let layer = layer.to_string();
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    /// Shape counts by layer, for the generator's report.
    pub fn counts(&self) -> BTreeMap<&'static str, usize> {
        let mut counts = BTreeMap::new();
        for shape in &self.shapes {
            *counts.entry(shape.layer).or_insert(0) += 1;
        }
        counts
    }
}

#[derive(Debug)]
pub enum LayoutError {
    Rule(RuleError),
    Source { line: usize, message: String },
    Write { path: String, message: String },
    Route(String),
}

impl fmt::Display for LayoutError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            LayoutError::Rule(error) => write!(f, "{}", error),
            LayoutError::Source { line, message } => write!(f, "line {}: {}", line, message),
            LayoutError::Write { path, message } => write!(f, "{}: {}", path, message),
            LayoutError::Route(message) => write!(f, "routing: {}", message),
        }
    }
}

impl std::error::Error for LayoutError {}

impl From<RuleError> for LayoutError {
    fn from(error: RuleError) -> Self {
        LayoutError::Rule(error)
    }
}

/// Draw `stick` on the slice template.
pub fn build(stick: &Stick, template: &Template, kit: &Kit) -> Result<Cell, LayoutError> {
    draw::Drawer::new(stick, template, kit)?.run()
}

/// Device geometry of one row, for the generator's report and for tests.
#[derive(Debug, Clone, PartialEq)]
pub struct RowGeometry {
    pub name: String,
    pub device: Device,
    pub pitch: i32,
    pub diffusion_columns: Vec<i32>,
    pub gate_contact_columns: Vec<i32>,
    pub active: Rect,
    pub gate_side: GateSide,
}

pub fn row_geometry(row: &Row, template: &Template, kit: &Kit) -> Result<RowGeometry, LayoutError> {
    draw::row_geometry(row, template, kit)
}

pub(crate) fn layer_name(layer: Layer, purpose: &str) -> &'static str {
    match (layer, purpose) {
        (Layer::Metal1, "drawing") => "Metal1.drawing",
        (Layer::Metal2, "drawing") => "Metal2.drawing",
        (Layer::Metal3, "drawing") => "Metal3.drawing",
        (Layer::Metal1, "pin") => "Metal1.pin",
        (Layer::Metal2, "pin") => "Metal2.pin",
        (Layer::Metal3, "pin") => "Metal3.pin",
        (Layer::Metal1, _) => "Metal1.text",
        (Layer::Metal2, _) => "Metal2.text",
        (Layer::Metal3, _) => "Metal3.text",
    }
}

pub(crate) fn cut_layers(cut: Cut) -> (&'static str, Layer, Layer) {
    match cut {
        Cut::Via1 => ("Via1.drawing", Layer::Metal1, Layer::Metal2),
        Cut::Via2 => ("Via2.drawing", Layer::Metal2, Layer::Metal3),
    }
}

#[cfg(test)]
mod tests;
