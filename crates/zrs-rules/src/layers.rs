//! GDS layer numbers
//!
//! Routing layers come from the kit's stream layer map. Front-end layers are not in
//! that map, so they come from the kit's KLayout layer table, which names every
//! layer as NAME.PURPOSE with its number pair. Where both name a layer they must agree.

use std::collections::BTreeMap;
use std::path::Path;

use crate::{read_text, RuleError};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

#[derive(Debug, Clone, Default)]
pub struct LayerMap {
    /// Keyed by "Name.purpose", for example "Metal1.pin".
    pub entries: BTreeMap<String, GdsLayer>,
}

impl LayerMap {
    pub fn load(map_path: &Path, table_path: &Path) -> Result<LayerMap, RuleError> {
        let map = LayerMap::parse_map(&read_text(map_path)?, map_path)?;
        let table = LayerMap::parse_table(&read_text(table_path)?, table_path)?;
        for (key, number) in &map.entries {
            if let Some(other) = table.entries.get(key) {
                if other != number {
                    return Err(RuleError::LayerMap {
                        path: map_path.into(),
                        line: 0,
                        message: format!(
                            "{} is {}/{} here and {}/{} in {}",
                            key,
                            number.layer,
                            number.datatype,
                            other.layer,
                            other.datatype,
                            table_path.display()
                        ),
                    });
                }
            }
        }
        let mut entries = table.entries;
        entries.extend(map.entries);
        Ok(LayerMap { entries })
    }

    /// Read the stream map: `Metal1 NET,SPNET,PIN,LEFPIN,VIA 8 0` and `NAME Metal1/PIN 8 25`.
    pub fn parse_map(text: &str, path: &Path) -> Result<LayerMap, RuleError> {
        let mut entries = BTreeMap::new();
        for (index, raw) in text.lines().enumerate() {
            let line = raw.split('#').next().unwrap_or("").trim();
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.is_empty() {
                continue;
            }
            let error = |message: String| RuleError::LayerMap {
                path: path.into(),
                line: index + 1,
                message,
            };
            if words.len() != 4 {
                return Err(error(format!("expected 4 fields, found {}", words.len())));
            }
            let layer: i16 =
                words[2].parse().map_err(|_| error(format!("bad layer number '{}'", words[2])))?;
            let datatype: i16 =
                words[3].parse().map_err(|_| error(format!("bad datatype '{}'", words[3])))?;
            let number = GdsLayer { layer, datatype };
            let uses: Vec<&str> = words[1].split(',').collect();
            if words[0] == "NAME" {
                let name = words[1].split('/').next().unwrap_or("");
                entries.insert(format!("{}.text", name), number);
            } else if uses.contains(&"NET") || uses.contains(&"VIA") {
                entries.insert(format!("{}.drawing", words[0]), number);
            } else if uses.contains(&"PIN") {
                entries.insert(format!("{}.pin", words[0]), number);
            }
        }
        Ok(LayerMap { entries })
    }

    /// Read `<name>Activ.drawing</name>` and `<source>1/0</source>` pairs of a .lyp file.
    pub fn parse_table(text: &str, path: &Path) -> Result<LayerMap, RuleError> {
        let mut entries = BTreeMap::new();
        let mut name: Option<String> = None;
        for (index, raw) in text.lines().enumerate() {
            let line = raw.trim();
            if let Some(value) = element(line, "name") {
                name = Some(value.to_string());
            } else if let Some(value) = element(line, "source") {
                let Some(key) = name.take() else { continue };
                let pair: Vec<&str> = value.split('/').collect();
                let parsed = match pair.as_slice() {
                    [l, d] => l.parse::<i16>().ok().zip(d.parse::<i16>().ok()),
                    _ => None,
                };
                let (layer, datatype) = parsed.ok_or_else(|| RuleError::LayerMap {
                    path: path.into(),
                    line: index + 1,
                    message: format!("bad source '{}' for {}", value, key),
                })?;
                entries.insert(key, GdsLayer { layer, datatype });
            } else if line.starts_with("</properties>") {
                name = None;
            }
        }
        Ok(LayerMap { entries })
    }

    /// Layer by "Name.purpose".
    pub fn get(&self, key: &str) -> Result<GdsLayer, RuleError> {
        self.entries.get(key).copied().ok_or_else(|| RuleError::UnknownLayer { name: key.into() })
    }
}

fn element<'a>(line: &'a str, tag: &str) -> Option<&'a str> {
    let open = format!("<{}>", tag);
    let close = format!("</{}>", tag);
    line.strip_prefix(open.as_str())?.strip_suffix(close.as_str())
}
