//! Technology LEF reader
//!
//! lef21 3.0.0-pre.2 stops at the kit's MANUFACTURINGGRID statement and keeps no
//! LAYER definitions, so the few LAYER and SITE statements the template needs are
//! read here.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::{read_text, um_to_nm, Nm, RuleError};

#[derive(Debug, Clone, Default, PartialEq)]
pub struct LefLayer {
    pub name: String,
    pub kind: String,
    pub direction: Option<String>,
    pub pitch: Option<Nm>,
    pub offset: Option<Nm>,
    pub width: Option<Nm>,
    /// DCCURRENTDENSITY AVERAGE, in mA per um of width.
    pub current_density: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LefSite {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
}

#[derive(Debug, Clone)]
pub struct TechLef {
    pub path: PathBuf,
    pub layers: BTreeMap<String, LefLayer>,
    pub sites: BTreeMap<String, LefSite>,
}

impl TechLef {
    pub fn load(path: &Path) -> Result<TechLef, RuleError> {
        let text = read_text(path)?;
        TechLef::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<TechLef, RuleError> {
        let mut layers = BTreeMap::new();
        let mut sites = BTreeMap::new();
        let mut layer: Option<LefLayer> = None;
        let mut site: Option<(String, Option<(Nm, Nm)>)> = None;
        let mut skip_until: Option<String> = None;

        for (index, raw) in text.lines().enumerate() {
            let line_no = index + 1;
            let line = raw.split('#').next().unwrap_or("").trim();
            let words: Vec<&str> =
                line.trim_end_matches(';').split_whitespace().collect();
            if words.is_empty() {
                continue;
            }
            let error = |message: &str| RuleError::Lef {
                path: path.into(),
                line: line_no,
                message: message.into(),
            };
            let number = |word: Option<&&str>| -> Result<f64, RuleError> {
                word.and_then(|w| w.parse::<f64>().ok())
                    .ok_or_else(|| error(&format!("expected a number in '{}'", line)))
            };

            // Blocks that hold no layer or site data
            if let Some(end) = skip_until.as_deref() {
                if words[0] == "END" && words.get(1) == Some(&end) {
                    skip_until = None;
                }
                continue;
            }

            // Layer and site blocks
            if let Some(current) = layer.as_mut() {
                match words[0] {
                    "END" if words.get(1) == Some(&current.name.as_str()) => {
                        let done = layer.take().unwrap();
                        layers.insert(done.name.clone(), done);
                    }
                    "TYPE" => current.kind = words.get(1).unwrap_or(&"").to_string(),
                    "DIRECTION" => current.direction = words.get(1).map(|s| s.to_string()),
                    "PITCH" => current.pitch = Some(um_to_nm(number(words.get(1))?)),
                    "OFFSET" => current.offset = Some(um_to_nm(number(words.get(1))?)),
                    "WIDTH" if words.len() == 2 => {
                        current.width = Some(um_to_nm(number(words.get(1))?))
                    }
                    "DCCURRENTDENSITY" if words.get(1) == Some(&"AVERAGE") => {
                        current.current_density = Some(number(words.get(2))?)
                    }
                    _ => {}
                }
                continue;
            }
            if let Some((name, size)) = site.as_mut() {
                match words[0] {
                    "END" if words.get(1) == Some(&name.as_str()) => {
                        let (name, size) = site.take().unwrap();
                        let (width, height) =
                            size.ok_or_else(|| error(&format!("SITE {} has no SIZE", name)))?;
                        sites.insert(name.clone(), LefSite { name, width, height });
                    }
                    "SIZE" => {
                        if words.get(2) != Some(&"BY") {
                            return Err(error("SIZE must read 'SIZE w BY h'"));
                        }
                        let width = um_to_nm(number(words.get(1))?);
                        let height = um_to_nm(number(words.get(3))?);
                        *size = Some((width, height));
                    }
                    _ => {}
                }
                continue;
            }
            // LEF keywords are not case sensitive (the kit writes "Via" and "ViaRULE")
            match words[0].to_ascii_uppercase().as_str() {
                "PROPERTYDEFINITIONS" | "UNITS" | "SPACING" => {
                    skip_until = Some(words[0].to_string());
                }
                "VIA" | "VIARULE" | "NONDEFAULTRULE" | "MACRO" => {
                    let name = words.get(1).ok_or_else(|| error("block without a name"))?;
                    skip_until = Some(name.to_string());
                }
                "LAYER" => {
                    let name = words.get(1).ok_or_else(|| error("LAYER without a name"))?;
                    layer = Some(LefLayer { name: name.to_string(), ..Default::default() });
                }
                "SITE" => {
                    let name = words.get(1).ok_or_else(|| error("SITE without a name"))?;
                    site = Some((name.to_string(), None));
                }
                _ => {}
            }
        }
        if let Some(open) = layer {
            return Err(RuleError::Lef {
                path: path.into(),
                line: text.lines().count(),
                message: format!("LAYER {} is not closed", open.name),
            });
        }
        Ok(TechLef { path: path.into(), layers, sites })
    }

    pub fn layer(&self, name: &str) -> Result<&LefLayer, RuleError> {
        self.layers.get(name).ok_or_else(|| RuleError::UnknownLayer { name: name.into() })
    }

    fn missing(&self, name: &str) -> RuleError {
        RuleError::MissingLefLayer { name: name.into(), path: self.path.clone() }
    }

    pub fn pitch(&self, name: &str) -> Result<Nm, RuleError> {
        self.layer(name)?.pitch.ok_or_else(|| self.missing(name))
    }

    pub fn offset(&self, name: &str) -> Result<Nm, RuleError> {
        Ok(self.layer(name)?.offset.unwrap_or(0))
    }

    pub fn width(&self, name: &str) -> Result<Nm, RuleError> {
        self.layer(name)?.width.ok_or_else(|| self.missing(name))
    }

    pub fn current_density(&self, name: &str) -> Result<f64, RuleError> {
        self.layer(name)?.current_density.ok_or_else(|| self.missing(name))
    }
}
