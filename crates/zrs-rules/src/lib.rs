//! Kit rule reader

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

mod layers;
mod techlef;

pub use layers::{GdsLayer, LayerMap};
pub use techlef::{LefLayer, LefSite, TechLef};

/// Database unit of every number the project handles: one nanometre.
pub type Nm = i64;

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


/// Convert microns to nanometres, rounding to the nearest unit.
pub fn um_to_nm(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

#[derive(Debug)]
pub enum RuleError {
    KitMissing { name: String, path: PathBuf },
    KitUnsupported { name: String },
    Io { path: PathBuf, message: String },
    Json { path: PathBuf, message: String },
    MissingRule { key: String, path: PathBuf },
    Lef { path: PathBuf, line: usize, message: String },
    MissingLefLayer { name: String, path: PathBuf },
    LayerMap { path: PathBuf, line: usize, message: String },
    UnknownLayer { name: String },
}

impl fmt::Display for RuleError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            RuleError::KitMissing { name, path } => {
                write!(f, "kit '{}' is not installed (no folder {})", name, path.display())
            }
            RuleError::KitUnsupported { name } => {
                write!(f, "kit '{}' is installed but the generator has no file table for it", name)
            }
            RuleError::Io { path, message } => write!(f, "{}: {}", path.display(), message),
            RuleError::Json { path, message } => {
                write!(f, "{}: rule file is not valid JSON: {}", path.display(), message)
            }
            RuleError::MissingRule { key, path } => {
                write!(f, "{}: rule '{}' is missing", path.display(), key)
            }
            RuleError::Lef { path, line, message } => {
                write!(f, "{}:{}: {}", path.display(), line, message)
            }
            RuleError::MissingLefLayer { name, path } => {
                write!(f, "{}: no LAYER {} with the statement needed", path.display(), name)
            }
            RuleError::LayerMap { path, line, message } => {
                write!(f, "{}:{}: {}", path.display(), line, message)
            }
            RuleError::UnknownLayer { name } => write!(f, "unknown layer '{}'", name),
        }
    }
}

impl std::error::Error for RuleError {}

/// Files of one installed kit, relative to its folder under PDK_ROOT.
struct KitFiles {
    name: &'static str,
    rules: &'static str,
    tech_lef: &'static str,
    layer_map: &'static str,
    layer_table: &'static str,
}

const KITS: &[KitFiles] = &[KitFiles {
    name: "ihp-sg13g2",
    rules: "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    tech_lef: "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    layer_map: "libs.tech/klayout/tech/sg13g2.map",
    layer_table: "libs.tech/klayout/tech/sg13g2.lyp",
}];

/// Everything the generator takes from the kit.
#[derive(Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
    pub rules: Rules,
    pub tech: TechLef,
    pub layers: LayerMap,
}

impl Kit {
    /// Open kit `name` under `pdk_root`.
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit, RuleError> {
        let root = pdk_root.join(name);
        if !root.is_dir() {
            return Err(RuleError::KitMissing { name: name.to_string(), path: root });
        }
        let files = KITS
            .iter()
            .find(|k| k.name == name)
            .ok_or_else(|| RuleError::KitUnsupported { name: name.to_string() })?;
        let rules = Rules::load(&root.join(files.rules))?;
        let tech = TechLef::load(&root.join(files.tech_lef))?;
        let layers = LayerMap::load(&root.join(files.layer_map), &root.join(files.layer_table))?;
        Ok(Kit { name: name.to_string(), root, rules, tech, layers })
    }
}

/// The kit's DRC rule values, in microns as the rule file states them.
#[derive(Debug, Clone)]
pub struct Rules {
    values: BTreeMap<String, f64>,
    path: PathBuf,
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules, RuleError> {
        let text = read_text(path)?;
        Rules::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Rules, RuleError> {
        let json: serde_json::Value = serde_json::from_str(text)
            .map_err(|e| RuleError::Json { path: path.into(), message: e.to_string() })?;
        let table = json
            .get("drc_rules")
            .and_then(|v| v.as_object())
            .ok_or_else(|| RuleError::Json {
                path: path.into(),
                message: "no object 'drc_rules'".into(),
            })?;
        let mut values = BTreeMap::new();
        for (key, value) in table {
            if let Some(number) = value.as_f64() {
                values.insert(key.clone(), number);
            }
        }
        Ok(Rules { values, path: path.into() })
    }

    /// Rule value in microns. Keys are written as the deck writes them, for example "Cnt_a".
    pub fn um(&self, key: &str) -> Result<f64, RuleError> {
        self.values
            .get(key)
            .copied()
            .ok_or_else(|| RuleError::MissingRule { key: key.into(), path: self.path.clone() })
    }

    pub fn nm(&self, key: &str) -> Result<Nm, RuleError> {
        self.um(key).map(um_to_nm)
    }

    /// A copy without `key`, for tests of the missing-rule path.
    pub fn without(&self, key: &str) -> Rules {
        let mut copy = self.clone();
        copy.values.remove(key);
        copy
    }

    /// A copy with `key` set to `value` microns, for tests just past a limit.
    pub fn with(&self, key: &str, value: f64) -> Rules {
        let mut copy = self.clone();
        copy.values.insert(key.into(), value);
        copy
    }
}

pub(crate) fn read_text(path: &Path) -> Result<String, RuleError> {
    std::fs::read_to_string(path)
        .map_err(|e| RuleError::Io { path: path.into(), message: e.to_string() })
}

#[cfg(test)]
mod tests;
