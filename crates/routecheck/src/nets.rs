// Net list reader

use std::path::Path;

use crate::{CheckError, Layer, Point, Terminal};

pub fn read_nets(path: &Path) -> Result<Vec<Terminal>, CheckError> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| CheckError::Read { path: path.to_path_buf(), message: error.to_string() })?;
    parse_nets(&text, path)
}

/// Parse `NET LAYER X Y` lines, with `path` only for messages
pub fn parse_nets(text: &str, path: &Path) -> Result<Vec<Terminal>, CheckError> {
    let mut terminals = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.trim();
        if content.is_empty() || content.starts_with('#') {
            continue;
        }
        let fail = |message: String| CheckError::NetLine { path: path.to_path_buf(), line, message };

        // Split the four fields
        let words: Vec<&str> = content.split_whitespace().collect();
        if words.len() != 4 {
            return Err(fail(format!("expected NET LAYER X Y, found {} fields in '{}'", words.len(), content)));
        }

        // Read layer and point
        let layer = Layer::metal(words[1])
            .ok_or_else(|| fail(format!("unknown layer '{}' (expected Metal1, Metal2 or Metal3)", words[1])))?;
        let number = |word: &str| {
            word.parse::<i64>()
                .ok()
                .filter(|value| value.abs() <= i32::MAX as i64)
                .ok_or_else(|| fail(format!("'{}' is not an integer coordinate in nm", word)))
        };
        let point = Point { layer, x: number(words[2])?, y: number(words[3])? };
        terminals.push(Terminal { net: words[0].to_string(), point, line });
    }
    if terminals.is_empty() {
        return Err(CheckError::EmptyNets { path: path.to_path_buf() });
    }
    Ok(terminals)
}
