//! Slice layout generator

use std::collections::BTreeMap;
use std::fmt;

pub use zrs_rules::Rect;
use zrs_rules::{Kit, Nm, RuleError};
use zrs_stick::{Cut, Device, Direction, GateSide, Island, Layer, Row, Stick};
use zrs_template::Template;

mod draw;
mod gds;
mod lef;

pub use gds::gds_bytes;
pub use lef::{cell_lef, site_lef};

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
    /// The row beside a rail from which a via reaches it, for the rails only.
    pub rail_row: Option<i32>,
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

impl LayoutError {
    /// The message led by the stick file, as FILE:LINE for an error of one statement.
    pub fn in_file(&self, file: &str) -> String {
        match self {
            LayoutError::Source { line, message } => format!("{}:{}: {}", file, line, message),
            other => format!("{}: {}", file, other),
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

/// Device geometry of an island, its diffusion placed in the island's span.
pub fn island_geometry(island: &Island, template: &Template, kit: &Kit) -> Result<RowGeometry, LayoutError> {
    draw::island_row_geometry(island, template, kit)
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
