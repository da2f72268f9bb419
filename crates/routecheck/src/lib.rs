// Short and open check

use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

mod connect;
mod gds;
mod nets;

pub use connect::check;
pub use gds::{read_cell, Cell, LayerNumbers};
pub use nets::{parse_nets, read_nets};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Metal1,
    Metal2,
    Metal3,
    Via1,
    Via2,
}

impl Layer {
    pub const ALL: [Layer; 5] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Via1, Layer::Via2];

    pub fn name(self) -> &'static str {
        match self {
            Layer::Metal1 => "Metal1",
            Layer::Metal2 => "Metal2",
            Layer::Metal3 => "Metal3",
            Layer::Via1 => "Via1",
            Layer::Via2 => "Via2",
        }
    }

    /// Metal layer named in a net list, never a cut
    pub fn metal(name: &str) -> Option<Layer> {
        match name {
            "Metal1" => Some(Layer::Metal1),
            "Metal2" => Some(Layer::Metal2),
            "Metal3" => Some(Layer::Metal3),
            _ => None,
        }
    }

    /// Metal layers below and above a cut
    pub fn joins(self) -> Option<(Layer, Layer)> {
        match self {
            Layer::Via1 => Some((Layer::Metal1, Layer::Metal2)),
            Layer::Via2 => Some((Layer::Metal2, Layer::Metal3)),
            _ => None,
        }
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// Axis-aligned rectangle with x0 < x1 and y0 < y1
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// Width and height of the common part, negative when apart
    fn common(&self, other: &Rect) -> (i64, i64) {
        (self.x1.min(other.x1) - self.x0.max(other.x0), self.y1.min(other.y1) - self.y0.max(other.y0))
    }

    /// Overlap or contact along part of an edge, but not at a corner alone
    pub fn touches(&self, other: &Rect) -> bool {
        let (width, height) = self.common(other);
        width >= 0 && height >= 0 && (width > 0 || height > 0)
    }

    /// Overlap with a nonzero area
    pub fn overlaps(&self, other: &Rect) -> bool {
        let (width, height) = self.common(other);
        width > 0 && height > 0
    }

    /// Inside or on the edge
    pub fn contains(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Terminal location in nm
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

impl fmt::Display for Point {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} ({}, {})", self.layer, self.x, self.y)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Terminal {
    pub net: String,
    pub point: Point,
    /// Line number in the net list
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub enum Finding {
    /// One piece holds these nets, each with one of its terminals there
    Short { nets: Vec<(String, Point)> },
    /// The net's terminals lie in these pieces, one terminal named per piece
    Open { net: String, pieces: Vec<Point> },
    /// A terminal with no metal of its layer under it
    OffMetal { net: String, point: Point },
}

impl Finding {
    pub fn is_short(&self) -> bool {
        matches!(self, Finding::Short { .. })
    }
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Finding::Short { nets } => {
                let names: Vec<&str> = nets.iter().map(|(net, _)| net.as_str()).collect();
                let points: Vec<String> = nets.iter().map(|(net, point)| format!("{} at {}", net, point)).collect();
                write!(f, "short: nets {} on one piece: {}", names.join(", "), points.join(", "))
            }
            Finding::Open { net, pieces } => {
                let points: Vec<String> = pieces.iter().map(|point| point.to_string()).collect();
                write!(f, "open: net {} in {} pieces: {}", net, pieces.len(), points.join(", "))
            }
            Finding::OffMetal { net, point } => {
                write!(f, "open: net {} terminal at {} lies on no {}", net, point, point.layer)
            }
        }
    }
}

#[derive(Debug, Clone)]
pub struct Report {
    pub cell: String,
    pub nets: usize,
    pub findings: Vec<Finding>,
}

impl Report {
    pub fn shorts(&self) -> usize {
        self.findings.iter().filter(|finding| finding.is_short()).count()
    }

    pub fn opens(&self) -> usize {
        self.findings.len() - self.shorts()
    }

    pub fn is_clean(&self) -> bool {
        self.findings.is_empty()
    }

    pub fn summary(&self) -> String {
        format!("routecheck: {}: {} nets, {} shorts, {} opens", self.cell, self.nets, self.shorts(), self.opens())
    }
}

#[derive(Debug)]
pub enum CheckError {
    /// Missing or unreadable file
    Read {
        path: PathBuf,
        message: String,
    },
    /// File that gds21 cannot parse
    Gds {
        path: PathBuf,
        message: String,
    },
    /// Cell missing, or no --cell with several structures
    Cell {
        path: PathBuf,
        message: String,
    },
    /// Element on a checked layer that the check cannot take
    Shape {
        path: PathBuf,
        layer: Layer,
        x: String,
        y: String,
        message: String,
    },
    /// Database unit that does not share a grid with 1 nm
    Units {
        path: PathBuf,
        meters: f64,
    },
    NetLine {
        path: PathBuf,
        line: usize,
        message: String,
    },
    EmptyNets {
        path: PathBuf,
    },
    Kit(zrs_rules::RuleError),
}

impl fmt::Display for CheckError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            CheckError::Read { path, message } => write!(f, "{}: {}", path.display(), message),
            CheckError::Gds { path, message } => write!(f, "{}: not a readable GDS file: {}", path.display(), message),
            CheckError::Cell { path, message } => write!(f, "{}: {}", path.display(), message),
            CheckError::Shape { path, layer, x, y, message } => {
                write!(f, "{}: {} shape at ({}, {}): {}", path.display(), layer, x, y, message)
            }
            CheckError::Units { path, meters } => write!(
                f,
                "{}: database unit {:e} m is neither a whole number of nm nor a whole fraction of 1 nm",
                path.display(),
                meters
            ),
            CheckError::NetLine { path, line, message } => write!(f, "{}:{}: {}", path.display(), line, message),
            CheckError::EmptyNets { path } => write!(f, "{}: net list holds no terminal", path.display()),
            CheckError::Kit(error) => write!(f, "{}", error),
        }
    }
}

impl std::error::Error for CheckError {}

impl From<zrs_rules::RuleError> for CheckError {
    fn from(error: zrs_rules::RuleError) -> Self {
        CheckError::Kit(error)
    }
}

/// Read the kit's layer numbers, the cell and the net list, and check them
pub fn check_files(gds: &Path, nets: &Path, cell: Option<&str>, pdk_root: &Path) -> Result<Report, CheckError> {
    let kit = zrs_rules::Kit::open(pdk_root, "ihp-sg13g2")?;
    let numbers = LayerNumbers::from_kit(&kit.layers)?;
    let terminals = read_nets(nets)?;
    let cell = read_cell(gds, cell, &numbers)?;
    Ok(check(&cell, &terminals))
}

/// Distinct net names, sorted
pub fn net_names(terminals: &[Terminal]) -> BTreeSet<&str> {
    terminals.iter().map(|terminal| terminal.net.as_str()).collect()
}
