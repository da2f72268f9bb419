//! Stick source format
//!
//! A stick file places a cell's devices as diffusion rows on the slice grid and lists
//! its wires, vias and pins on that grid. x counts Metal2 tracks from the cell's left
//! edge, y counts Metal1 tracks from the VSS rail (the VDD rail is the last one).
//!
//! ```text
//! cell example
//! sites 12
//! bias VBN
//! row pair sg13_lv_nmos w=1.00 l=0.13 col=2 gate=above:6 : Y_N A TAIL A_N Y
//! island load sg13_lv_pmos w=0.40 l=1.00 col=18 gate=above:5 tie=right : VDD VSS OUT
//! res top rppd w=0.50 l=9.52 col=3 track=3 : VDD VREF
//! wire Metal1 TAIL 2,4 8,4
//! via1 Y 10,4
//! pin Y Metal2 10,4 10,9 output
//! ```

use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    Nmos,
    Pmos,
}

impl Device {
    pub fn model(&self) -> &'static str {
        match self {
            Device::Nmos => "sg13_lv_nmos",
            Device::Pmos => "sg13_lv_pmos",
        }
    }

    fn parse(word: &str) -> Option<Device> {
        match word {
            "sg13_lv_nmos" => Some(Device::Nmos),
            "sg13_lv_pmos" => Some(Device::Pmos),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Metal1,
    Metal2,
    Metal3,
}

impl Layer {
    pub fn name(&self) -> &'static str {
        match self {
            Layer::Metal1 => "Metal1",
            Layer::Metal2 => "Metal2",
            Layer::Metal3 => "Metal3",
        }
    }

    fn parse(word: &str) -> Option<Layer> {
        match word {
            "Metal1" => Some(Layer::Metal1),
            "Metal2" => Some(Layer::Metal2),
            "Metal3" => Some(Layer::Metal3),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Cut {
    /// Metal1 to Metal2
    Via1,
    /// Metal2 to Metal3
    Via2,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum GateSide {
    Above,
    Below,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    fn parse(word: &str) -> Option<Direction> {
        match word {
            "input" => Some(Direction::Input),
            "output" => Some(Direction::Output),
            "inout" => Some(Direction::Inout),
            _ => None,
        }
    }
}

pub type Point = (i32, i32);

/// One diffusion strip: source/drain and gate nets alternate along it.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub device: Device,
    pub width_nm: i64,
    pub length_nm: i64,
    pub column: i32,
    pub gate_side: GateSide,
    pub gate_track: i32,
    pub pitch: Option<i32>,
    pub nets: Vec<String>,
    pub line: usize,
}

impl Row {
    pub fn diffusion_nets(&self) -> impl Iterator<Item = &String> {
        self.nets.iter().step_by(2)
    }

    pub fn gate_nets(&self) -> impl Iterator<Item = &String> {
        self.nets.iter().skip(1).step_by(2)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

/// A PMOS row in an NWell island of its own in the NMOS region. A butted ntap beside the
/// diffusion at the `tie` end ties the island, the devices' bulk, to that diffusion's net.
#[derive(Debug, Clone, PartialEq)]
pub struct Island {
    pub row: Row,
    pub tie: Option<Side>,
}

impl Island {
    /// The net of the tied diffusion, or None for an island drawn without its tie.
    pub fn bulk(&self) -> Option<&String> {
        match self.tie {
            Some(Side::Left) => self.row.nets.first(),
            Some(Side::Right) => self.row.nets.last(),
            None => None,
        }
    }
}

/// A straight rppd resistor along x, its head contacts on one Metal1 track.
#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub width_nm: i64,
    pub length_nm: i64,
    pub column: i32,
    pub track: i32,
    pub nets: [String; 2],
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub layer: Layer,
    pub net: String,
    pub points: Vec<Point>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Via {
    pub cut: Cut,
    pub net: String,
    pub at: Point,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub from: Point,
    pub to: Point,
    pub direction: Direction,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Stick {
    pub name: String,
    pub sites: i32,
    pub bias: Option<String>,
    /// Input on a cell that takes the bias, output on the cell that makes it.
    pub bias_direction: Option<Direction>,
    pub rows: Vec<Row>,
    pub islands: Vec<Island>,
    pub resistors: Vec<Resistor>,
    pub wires: Vec<Wire>,
    pub vias: Vec<Via>,
    pub pins: Vec<Pin>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StickError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for StickError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file, self.line, self.message)
    }
}

impl std::error::Error for StickError {}

impl Stick {
    pub fn load(path: &Path) -> Result<Stick, StickError> {
        let text = std::fs::read_to_string(path).map_err(|e| StickError {
            file: path.display().to_string(),
            line: 0,
            message: e.to_string(),
        })?;
        Stick::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, file: &str) -> Result<Stick, StickError> {
        let mut stick = Stick::default();
        let mut sites_line = None;
        for (index, raw) in text.lines().enumerate() {
            let line = index + 1;
            let content = raw.split('#').next().unwrap_or("").trim();
            if content.is_empty() {
                continue;
            }
            let fail = |message: String| StickError { file: file.into(), line, message };
            let words: Vec<&str> = content.split_whitespace().collect();
            match words[0] {
                "cell" => {
                    expect_count(&words, 2, &fail)?;
                    stick.name = words[1].to_string();
                }
                "sites" => {
                    expect_count(&words, 2, &fail)?;
                    stick.sites = parse_int(words[1], &fail)?;
                    if stick.sites < 1 {
                        return Err(fail(format!("sites must be at least 1, not {}", stick.sites)));
                    }
                    sites_line = Some(line);
                }
                "bias" => {
                    if words.len() != 2 && words.len() != 3 {
                        return Err(fail("'bias' takes a net and an optional direction".into()));
                    }
                    stick.bias = Some(words[1].to_string());
                    if let Some(word) = words.get(2) {
                        let direction = Direction::parse(word)
                            .ok_or_else(|| fail(format!("unknown bias direction '{}' (input, output)", word)))?;
                        stick.bias_direction = Some(direction);
                    }
                }
                "row" => stick.rows.push(parse_row(&words, line, &fail)?),
                "island" => stick.islands.push(parse_island(&words, line, &fail)?),
                "res" => stick.resistors.push(parse_resistor(&words, line, &fail)?),
                "wire" => {
                    if words.len() < 5 {
                        return Err(fail("wire needs a layer, a net and at least two points".into()));
                    }
                    let layer = parse_layer(words[1], &fail)?;
                    let points = words[3..]
                        .iter()
                        .map(|w| parse_point(w, &fail))
                        .collect::<Result<Vec<_>, _>>()?;
                    for pair in points.windows(2) {
                        if pair[0].0 != pair[1].0 && pair[0].1 != pair[1].1 {
                            return Err(fail(format!(
                                "wire segment {},{} to {},{} is not straight",
                                pair[0].0, pair[0].1, pair[1].0, pair[1].1
                            )));
                        }
                    }
                    stick.wires.push(Wire { layer, net: words[2].to_string(), points, line });
                }
                "via1" | "via2" => {
                    expect_count(&words, 3, &fail)?;
                    let cut = if words[0] == "via1" { Cut::Via1 } else { Cut::Via2 };
                    let at = parse_point(words[2], &fail)?;
                    stick.vias.push(Via { cut, net: words[1].to_string(), at, line });
                }
                "pin" => {
                    expect_count(&words, 6, &fail)?;
                    let layer = parse_layer(words[2], &fail)?;
                    let from = parse_point(words[3], &fail)?;
                    let to = parse_point(words[4], &fail)?;
                    if from.0 != to.0 && from.1 != to.1 {
                        return Err(fail("a pin must be straight".into()));
                    }
                    let direction = Direction::parse(words[5]).ok_or_else(|| {
                        fail(format!("unknown pin direction '{}' (input, output, inout)", words[5]))
                    })?;
                    stick.pins.push(Pin { net: words[1].to_string(), layer, from, to, direction, line });
                }
                other => return Err(fail(format!("unknown statement '{}'", other))),
            }
        }
        let end = text.lines().count();
        if stick.name.is_empty() {
            return Err(StickError { file: file.into(), line: end, message: "no 'cell' statement".into() });
        }
        if sites_line.is_none() {
            return Err(StickError { file: file.into(), line: end, message: "no 'sites' statement".into() });
        }
        let mut names: Vec<(&str, usize)> = stick.rows.iter().map(|r| (r.name.as_str(), r.line)).collect();
        names.extend(stick.islands.iter().map(|i| (i.row.name.as_str(), i.row.line)));
        names.extend(stick.resistors.iter().map(|r| (r.name.as_str(), r.line)));
        for (i, (name, line)) in names.iter().enumerate() {
            if names[..i].iter().any(|(other, _)| other == name) {
                return Err(StickError {
                    file: file.into(),
                    line: *line,
                    message: format!("device '{}' is named twice", name),
                });
            }
        }
        Ok(stick)
    }

    /// Every net the source names.
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.rows.iter().flat_map(|r| r.nets.iter().cloned()).collect();
        nets.extend(self.islands.iter().flat_map(|i| i.row.nets.iter().cloned()));
        nets.extend(self.resistors.iter().flat_map(|r| r.nets.iter().cloned()));
        nets.extend(self.wires.iter().map(|w| w.net.clone()));
        nets.extend(self.vias.iter().map(|v| v.net.clone()));
        nets.extend(self.pins.iter().map(|p| p.net.clone()));
        nets.extend(self.bias.iter().cloned());
        nets.sort();
        nets.dedup();
        nets
    }
}

fn expect_count(
    words: &[&str],
    count: usize,
    fail: &dyn Fn(String) -> StickError,
) -> Result<(), StickError> {
    if words.len() != count {
        return Err(fail(format!("'{}' takes {} fields, found {}", words[0], count - 1, words.len() - 1)));
    }
    Ok(())
}

fn parse_int(word: &str, fail: &dyn Fn(String) -> StickError) -> Result<i32, StickError> {
    word.parse().map_err(|_| fail(format!("'{}' is not a whole number", word)))
}

fn parse_point(word: &str, fail: &dyn Fn(String) -> StickError) -> Result<Point, StickError> {
    let parts: Vec<&str> = word.split(',').collect();
    if parts.len() != 2 {
        return Err(fail(format!("'{}' is not a grid point x,y", word)));
    }
    Ok((parse_int(parts[0], fail)?, parse_int(parts[1], fail)?))
}

fn parse_layer(word: &str, fail: &dyn Fn(String) -> StickError) -> Result<Layer, StickError> {
    Layer::parse(word).ok_or_else(|| fail(format!("unknown layer '{}' (Metal1, Metal2, Metal3)", word)))
}

/// Microns with at most three decimals, on the kit's 5 nm grid.
fn parse_size(word: &str, fail: &dyn Fn(String) -> StickError) -> Result<i64, StickError> {
    let value: f64 = word.parse().map_err(|_| fail(format!("'{}' is not a size in um", word)))?;
    let nm = (value * 1000.0).round() as i64;
    if value <= 0.0 || ((value * 1000.0) - nm as f64).abs() > 1e-6 || nm % 5 != 0 {
        return Err(fail(format!("size {} um is not a positive multiple of 0.005 um", word)));
    }
    Ok(nm)
}

/// Split `STATEMENT NAME DEVICE key=value ... : NET ...` into its keys and its nets.
fn device_parts<'a>(
    words: &'a [&'a str],
    fail: &dyn Fn(String) -> StickError,
) -> Result<(&'a [&'a str], &'a [&'a str]), StickError> {
    let colon = words
        .iter()
        .position(|w| *w == ":")
        .ok_or_else(|| fail(format!("{} needs ':' before its nets", words[0])))?;
    if colon < 3 {
        return Err(fail(format!("{} needs a name and a device before ':'", words[0])));
    }
    Ok((&words[3..colon], &words[colon + 1..]))
}

fn parse_row(
    words: &[&str],
    line: usize,
    fail: &dyn Fn(String) -> StickError,
) -> Result<Row, StickError> {
    let (keys, nets) = device_parts(words, fail)?;
    let device = Device::parse(words[2]).ok_or_else(|| {
        fail(format!("unknown device '{}' (sg13_lv_nmos, sg13_lv_pmos)", words[2]))
    })?;
    let nets: Vec<String> = nets.iter().map(|s| s.to_string()).collect();
    if nets.len() < 3 || nets.len() % 2 == 0 {
        return Err(fail(format!(
            "a row lists diffusion, gate, diffusion ... nets: an odd count of at least 3, found {}",
            nets.len()
        )));
    }

    let (mut width, mut length, mut column, mut gate, mut pitch) = (None, None, None, None, None);
    for word in keys {
        let (key, value) =
            word.split_once('=').ok_or_else(|| fail(format!("'{}' is not key=value", word)))?;
        match key {
            "w" => width = Some(parse_size(value, fail)?),
            "l" => length = Some(parse_size(value, fail)?),
            "col" => column = Some(parse_int(value, fail)?),
            "pitch" => pitch = Some(parse_int(value, fail)?),
            "gate" => {
                let (side, track) = value
                    .split_once(':')
                    .ok_or_else(|| fail(format!("gate '{}' is not above:Y or below:Y", value)))?;
                let side = match side {
                    "above" => GateSide::Above,
                    "below" => GateSide::Below,
                    _ => return Err(fail(format!("gate side '{}' is not above or below", side))),
                };
                gate = Some((side, parse_int(track, fail)?));
            }
            _ => return Err(fail(format!("unknown row key '{}'", key))),
        }
    }
    let missing = |key: &str| fail(format!("row '{}' has no {}=", words[1], key));
    let (gate_side, gate_track) = gate.ok_or_else(|| missing("gate"))?;
    Ok(Row {
        name: words[1].to_string(),
        device,
        width_nm: width.ok_or_else(|| missing("w"))?,
        length_nm: length.ok_or_else(|| missing("l"))?,
        column: column.ok_or_else(|| missing("col"))?,
        gate_side,
        gate_track,
        pitch,
        nets,
        line,
    })
}

fn parse_island(
    words: &[&str],
    line: usize,
    fail: &dyn Fn(String) -> StickError,
) -> Result<Island, StickError> {
    // Take the tie key out, then read the rest as a row
    let mut tie = None;
    let mut rest = Vec::new();
    for word in words {
        match word.strip_prefix("tie=") {
            Some(value) => {
                let side = match value {
                    "left" => Some(Side::Left),
                    "right" => Some(Side::Right),
                    "none" => None,
                    _ => return Err(fail(format!("tie '{}' is not left, right or none", value))),
                };
                if tie.replace(side).is_some() {
                    return Err(fail("an island takes one tie=".into()));
                }
            }
            None => rest.push(*word),
        }
    }
    let row = parse_row(&rest, line, fail)?;
    if row.device != Device::Pmos {
        return Err(fail(format!("island '{}' holds drain-bulk sg13_lv_pmos, not {}", row.name, row.device.model())));
    }
    let tie = tie.ok_or_else(|| fail(format!("island '{}' has no tie= (left, right or none)", row.name)))?;
    Ok(Island { row, tie })
}

fn parse_resistor(
    words: &[&str],
    line: usize,
    fail: &dyn Fn(String) -> StickError,
) -> Result<Resistor, StickError> {
    let (keys, nets) = device_parts(words, fail)?;
    if words[2] != "rppd" {
        return Err(fail(format!("unknown resistor '{}' (rppd)", words[2])));
    }
    if nets.len() != 2 {
        return Err(fail(format!("a resistor has two nets, found {}", nets.len())));
    }
    let (mut width, mut length, mut column, mut track) = (None, None, None, None);
    for word in keys {
        let (key, value) =
            word.split_once('=').ok_or_else(|| fail(format!("'{}' is not key=value", word)))?;
        match key {
            "w" => width = Some(parse_size(value, fail)?),
            "l" => length = Some(parse_size(value, fail)?),
            "col" => column = Some(parse_int(value, fail)?),
            "track" => track = Some(parse_int(value, fail)?),
            _ => return Err(fail(format!("unknown resistor key '{}'", key))),
        }
    }
    let missing = |key: &str| fail(format!("resistor '{}' has no {}=", words[1], key));
    Ok(Resistor {
        name: words[1].to_string(),
        width_nm: width.ok_or_else(|| missing("w"))?,
        length_nm: length.ok_or_else(|| missing("l"))?,
        column: column.ok_or_else(|| missing("col"))?,
        track: track.ok_or_else(|| missing("track"))?,
        nets: [nets[0].to_string(), nets[1].to_string()],
        line,
    })
}

#[cfg(test)]
mod tests;
