//! Shape drawing

use zrs_rules::{um_to_nm, Kit, Nm};
use zrs_stick::{Device, Direction, GateSide, Island, Layer, Resistor, Row, Side, Stick};
use zrs_template::Template;

use crate::{cut_layers, layer_name, Cell, Label, LayoutError, PinShape, PinUse, Rect, RowGeometry, RoutingReport, Shape, Terminal};

/// Rule values the drawer uses, in nm.
struct Sizes {
    m1_pitch: Nm,
    m2_pitch: Nm,
    contact: Nm,
    contact_space: Nm,
    contact_in_active: Nm,
    contact_to_gate: Nm,
    poly_contact_to_active: Nm,
    poly_over_contact: Nm,
    endcap: Nm,
    psd_tie: Nm,
    psd_to_ntap: Nm,
    nwell_over_ntap: Nm,
    m1_endcap: Nm,
    m1_area: Nm,
    via: Nm,
    via_endcap: Nm,
    wire: [Nm; 3],
    m1_space: Nm,
    mn_space: Nm,
    m1_wide_space: Nm,
    mn_wide_space: Nm,
    m1_wide_width: Nm,
    mn_wide_width: Nm,
    rppd_width: Nm,
    rppd_length: Nm,
    rppd_psd: Nm,
    rppd_salblock_to_contact: Nm,
    rppd_extblock: Nm,
    salblock_over_poly: Nm,
    extblock_to_psd: Nm,
    psd_space: Nm,
    extblock_space: Nm,
    active_space: Nm,
    poly_space: Nm,
    poly_to_active: Nm,
    salblock_space: Nm,
    salblock_to_unrelated: Nm,
    salblock_to_contact: Nm,
    psd_to_nactive: Nm,
    psd_to_ngate: Nm,
    psd_over_pactive: Nm,
    psd_over_pgate: Nm,
    tie_area: Nm,
    nwell_over_pactive: Nm,
    nwell_to_nactive: Nm,
    nwell_space: Nm,
    nwell_other_net: Nm,
}

impl Sizes {
    fn read(kit: &Kit) -> Result<Sizes, LayoutError> {
        let rules = &kit.rules;
        let tech = &kit.tech;
        Ok(Sizes {
            m1_pitch: tech.pitch("Metal1")?,
            m2_pitch: tech.pitch("Metal2")?,
            contact: rules.nm("Cnt_a")?,
            contact_space: rules.nm("Cnt_b")?,
            contact_in_active: rules.nm("Cnt_c")?,
            contact_to_gate: rules.nm("Cnt_f")?,
            poly_contact_to_active: rules.nm("Cnt_e")?,
            poly_over_contact: rules.nm("Cnt_d")?,
            endcap: rules.nm("Gat_c")?,
            psd_tie: rules.nm("pSD_c1")?,
            psd_to_ntap: rules.nm("pSD_d1")?,
            nwell_over_ntap: rules.nm("NW_e")?,
            m1_endcap: rules.nm("M1_c1")?,
            // M1_d is an area in um2: keep it in nm2
            m1_area: (rules.um("M1_d")? * 1e6).round() as Nm,
            via: rules.nm("V1_a")?,
            // The rule file has no Mn_c1, so the pads take the larger via endcap on both metals
            via_endcap: rules.nm("V1_c1")?.max(rules.nm("Vn_c1")?),
            wire: [tech.width("Metal1")?, tech.width("Metal2")?, tech.width("Metal3")?],
            m1_space: rules.nm("M1_b")?,
            mn_space: rules.nm("Mn_b")?,
            m1_wide_space: rules.nm("M1_e")?,
            mn_wide_space: rules.nm("Mn_e")?,
            m1_wide_width: rules.nm("M1_e_w")?,
            mn_wide_width: rules.nm("Mn_e_w")?,
            rppd_width: rules.nm("Rppd_a")?,
            rppd_length: rules.nm("Rppd_e")?,
            rppd_psd: rules.nm("Rppd_b")?,
            rppd_salblock_to_contact: rules.nm("Rppd_c")?,
            rppd_extblock: rules.nm("Rppd_d")?,
            salblock_over_poly: rules.nm("Sal_c")?,
            extblock_to_psd: rules.nm("EXTB_c")?,
            psd_space: rules.nm("pSD_b")?,
            extblock_space: rules.nm("EXTB_b")?,
            active_space: rules.nm("Act_b")?,
            poly_space: rules.nm("Gat_b")?,
            poly_to_active: rules.nm("Gat_d")?,
            salblock_space: rules.nm("Sal_b")?,
            salblock_to_unrelated: rules.nm("Sal_d")?,
            salblock_to_contact: rules.nm("Sal_e")?,
            psd_to_nactive: rules.nm("pSD_d")?,
            psd_to_ngate: rules.nm("pSD_j")?,
            psd_over_pactive: rules.nm("pSD_c")?,
            psd_over_pgate: rules.nm("pSD_i")?,
            // pSD_g is an area in um2: keep it in nm2
            tie_area: (rules.um("pSD_g")? * 1e6).round() as Nm,
            nwell_over_pactive: rules.nm("NW_c")?,
            nwell_to_nactive: rules.nm("NW_d")?,
            nwell_space: rules.nm("NW_b")?,
            nwell_other_net: rules.nm("NW_b1")?,
        })
    }

    fn wire(&self, layer: Layer) -> Nm {
        match layer {
            Layer::Metal1 => self.wire[0],
            Layer::Metal2 => self.wire[1],
            Layer::Metal3 => self.wire[2],
        }
    }

    fn point(&self, (x, y): (i32, i32)) -> (Nm, Nm) {
        (x as Nm * self.m2_pitch, y as Nm * self.m1_pitch)
    }

    /// Least pitch, in Metal2 tracks, between diffusion columns around a gate of length `l`.
    fn min_pitch(&self, length: Nm) -> i32 {
        let span = length + 2 * self.contact_to_gate + self.contact;
        ((span + self.m2_pitch - 1) / self.m2_pitch) as i32
    }

    /// Centre of a gate contact measured from the Activ edge it sits beyond.
    fn head_offset(&self) -> Nm {
        self.poly_contact_to_active + self.contact / 2
    }

    fn head_half(&self) -> Nm {
        self.contact / 2 + self.poly_over_contact
    }

    /// Gate pad on Metal1: endcap height, and wide enough for the minimum area.
    fn gate_pad(&self) -> (Nm, Nm) {
        let height = self.contact + 2 * self.m1_endcap;
        let width = round_up(ceil_div(self.m1_area, height), 10);
        (width.max(self.contact), height)
    }

    fn via_half(&self) -> Nm {
        self.via / 2 + self.via_endcap
    }
}

fn ceil_div(a: Nm, b: Nm) -> Nm {
    (a + b - 1) / b
}

fn round_up(value: Nm, step: Nm) -> Nm {
    ceil_div(value, step) * step
}

/// Round down to the kit's 5 nm grid.
fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

const GRID: Nm = 5;

// Passes of notch filling before the drawer gives up
const FILL_PASSES: usize = 8;

fn drawn_on(shape: &Shape, layer: &str) -> bool {
    shape.layer.strip_suffix(".drawing") == Some(layer)
}

/// Gaps between two rectangles in x and in y, negative where they overlap.
fn gaps(a: &Rect, b: &Rect) -> (Nm, Nm) {
    ((a.x0 - b.x1).max(b.x0 - a.x1), (a.y0 - b.y1).max(b.y0 - a.y1))
}

/// A drawn shape by its bare layer name, for clearance checks.
struct Part {
    layer: &'static str,
    rect: Rect,
    net: Option<String>,
}

/// How two shapes are measured against a space.
#[derive(Clone, Copy)]
enum Measure {
    /// Corner to corner, and they may not meet
    Any,
    /// As Any, between shapes of different nets only
    OtherNets,
    /// Corner to corner where they lie apart; shapes that meet merge
    Apart,
    /// Across y only, where their spans in x overlap
    Beside,
}

/// Layers to check, with their rule name, space and measure.
type Pair = (&'static str, &'static str, &'static str, Nm, Measure);

fn parts(shapes: &[Shape]) -> Vec<Part> {
    shapes
        .iter()
        .filter_map(|s| s.layer.strip_suffix(".drawing").map(|layer| Part { layer, rect: s.rect, net: s.net.clone() }))
        .collect()
}

/// The contacted ends of a resistor's poly beyond its body, which no SalBlock covers.
fn resistor_heads(shapes: &[Shape]) -> Vec<Part> {
    let mut heads = Vec::new();
    for poly in shapes.iter().filter(|s| drawn_on(s, "GatPoly")) {
        for body in shapes.iter().filter(|s| drawn_on(s, "PolyRes")) {
            let (p, b) = (poly.rect, body.rect);
            for (x0, x1) in [(p.x0, b.x0), (b.x1, p.x1)] {
                if x0 < x1 {
                    heads.push(Part { layer: "GatPoly head", rect: Rect::new(x0, p.y0, x1, p.y1), net: None });
                }
            }
        }
    }
    heads
}

/// Gate poly over Activ of an NMOS row, which pSD.j keeps pSD away from.
fn nfet_gates(shapes: &[Shape]) -> Vec<Part> {
    let mut gates = Vec::new();
    for active in shapes.iter().filter(|s| drawn_on(s, "Activ")) {
        for poly in shapes.iter().filter(|s| drawn_on(s, "GatPoly")) {
            let (a, p) = (active.rect, poly.rect);
            let (x0, y0, x1, y1) = (a.x0.max(p.x0), a.y0.max(p.y0), a.x1.min(p.x1), a.y1.min(p.y1));
            if x0 < x1 && y0 < y1 {
                gates.push(Part { layer: "NFET gate", rect: Rect::new(x0, y0, x1, y1), net: poly.net.clone() });
            }
        }
    }
    gates
}

pub(crate) fn row_geometry(row: &Row, template: &Template, kit: &Kit) -> Result<RowGeometry, LayoutError> {
    let sizes = Sizes::read(kit)?;
    geometry(row, template, &sizes)
}

fn geometry(row: &Row, _template: &Template, sizes: &Sizes) -> Result<RowGeometry, LayoutError> {
    let least = sizes.min_pitch(row.length_nm);
    let pitch = row.pitch.unwrap_or(least);
    if pitch < least {
        return Err(LayoutError::Source {
            line: row.line,
            message: format!("row '{}' pitch {} is under the least pitch {} for l", row.name, pitch, least),
        });
    }
    let count = row.diffusion_nets().count() as i32;
    let diffusion_columns: Vec<i32> = (0..count).map(|k| row.column + k * pitch).collect();
    let gate_contact_columns: Vec<i32> = (0..count - 1).map(|k| row.column + k * pitch + pitch / 2).collect();
    let first = diffusion_columns[0] as Nm * sizes.m2_pitch;
    let last = *diffusion_columns.last().unwrap() as Nm * sizes.m2_pitch;
    let reach = sizes.contact / 2 + sizes.contact_in_active;
    let gate_y = row.gate_track as Nm * sizes.m1_pitch;
    let (bottom, top) = match row.gate_side {
        GateSide::Above => (gate_y - sizes.head_offset() - row.width_nm, gate_y - sizes.head_offset()),
        GateSide::Below => (gate_y + sizes.head_offset(), gate_y + sizes.head_offset() + row.width_nm),
    };
    Ok(RowGeometry {
        name: row.name.clone(),
        device: row.device,
        pitch,
        diffusion_columns,
        gate_contact_columns,
        active: Rect::new(first - reach, bottom, last + reach, top),
        gate_side: row.gate_side,
    })
}

pub(crate) fn island_row_geometry(island: &Island, template: &Template, kit: &Kit) -> Result<RowGeometry, LayoutError> {
    let sizes = Sizes::read(kit)?;
    island_geometry(island, template, &sizes)
}

/// Row geometry of an island, its diffusion against the island span's edge on the gate's side.
fn island_geometry(island: &Island, template: &Template, sizes: &Sizes) -> Result<RowGeometry, LayoutError> {
    let row = &island.row;
    let fail = |message: String| LayoutError::Source { line: row.line, message };
    let [span_low, span_high] = template.island.pmos.map(um_to_nm);
    if row.width_nm > span_high - span_low {
        return Err(fail(format!(
            "island '{}' is {} nm wide, and an island holds at most {} nm of PMOS diffusion inside NW_c",
            row.name, row.width_nm, span_high - span_low
        )));
    }
    let mut geometry = geometry(row, template, sizes)?;
    let gate_y = row.gate_track as Nm * sizes.m1_pitch;
    let (low, high, clear) = match row.gate_side {
        GateSide::Above => (span_high - row.width_nm, span_high, gate_y - sizes.head_offset() >= span_high),
        GateSide::Below => (span_low, span_low + row.width_nm, gate_y + sizes.head_offset() <= span_low),
    };
    if !clear {
        return Err(fail(format!(
            "island '{}' has its gate contacts on track {}, within Cnt_e of its diffusion at y {} to {} nm",
            row.name, row.gate_track, low, high
        )));
    }
    geometry.active.y0 = low;
    geometry.active.y1 = high;
    Ok(geometry)
}

#[derive(Clone, Copy)]
enum PointKind {
    Metal1,
    /// The Metal1 pad of a Via1, which may also sit on the track next to its own rail
    Via1Pad,
    Metal2,
    Metal3,
}

impl PointKind {
    fn of(layer: Layer) -> PointKind {
        match layer {
            Layer::Metal1 => PointKind::Metal1,
            Layer::Metal2 => PointKind::Metal2,
            Layer::Metal3 => PointKind::Metal3,
        }
    }
}

pub(crate) struct Drawer<'a> {
    stick: &'a Stick,
    template: &'a Template,
    sizes: Sizes,
    cell: Cell,
}

impl<'a> Drawer<'a> {
    pub(crate) fn new(stick: &'a Stick, template: &'a Template, kit: &Kit) -> Result<Drawer<'a>, LayoutError> {
        let sizes = Sizes::read(kit)?;
        let cell = Cell {
            name: stick.name.clone(),
            width: template.width_nm(stick.sites),
            height: template.height_nm(),
            shapes: Vec::new(),
            labels: Vec::new(),
            pins: Vec::new(),
            terminals: Vec::new(),
            routing: None,
        };
        Ok(Drawer { stick, template, sizes, cell })
    }

    fn add(&mut self, layer: &'static str, rect: Rect, net: Option<&str>) {
        self.cell.shapes.push(Shape { layer, rect, net: net.map(|n| n.to_string()) });
    }

    pub(crate) fn run(mut self) -> Result<Cell, LayoutError> {
        self.rails();
        self.rings();
        if let Some(net) = self.stick.bias.clone() {
            self.bias_line(&net);
        }
        let rows = self.stick.rows.clone();
        let resistors = self.stick.resistors.clone();
        let pmos_resistor = resistors.iter().any(|r| self.resistor_region(r) == Some(Device::Pmos));
        if rows.iter().any(|r| r.device == Device::Pmos) || pmos_resistor {
            self.pmos_implant();
        }
        let mut placed: Vec<(&Row, Vec<Shape>)> = Vec::new();
        for row in &rows {
            let (shapes, terminals) = self.row(row)?;
            self.check_clear(row, &shapes, &placed)?;
            self.cell.shapes.extend(shapes.iter().cloned());
            self.cell.terminals.extend(terminals);
            placed.push((row, shapes));
        }
        let islands = self.stick.islands.clone();
        let rows_only = placed.len();
        for island in &islands {
            let (shapes, terminals) = self.island(island)?;
            self.check_clear(&island.row, &shapes, &placed)?;
            self.check_island_clear(island, &shapes, &placed[..rows_only], &islands)?;
            self.cell.shapes.extend(shapes.iter().cloned());
            self.cell.terminals.extend(terminals);
            placed.push((&island.row, shapes));
        }
        let mut drawn: Vec<(&Resistor, Vec<Shape>)> = Vec::new();
        for resistor in &resistors {
            let (shapes, terminals) = self.resistor(resistor)?;
            self.check_resistor_clear(resistor, &shapes, &placed, &drawn)?;
            self.cell.shapes.extend(shapes.iter().cloned());
            self.cell.terminals.extend(terminals);
            drawn.push((resistor, shapes));
        }
        for wire in self.stick.wires.clone() {
            self.wire(wire.layer, &wire.net, &wire.points, wire.line)?;
        }
        for via in self.stick.vias.clone() {
            let (below, above) = match via.cut {
                zrs_stick::Cut::Via1 => (PointKind::Via1Pad, PointKind::Metal2),
                zrs_stick::Cut::Via2 => (PointKind::Metal2, PointKind::Metal3),
            };
            self.check_point(below, &via.net, via.at, via.line)?;
            self.check_point(above, &via.net, via.at, via.line)?;
            self.via(via.cut, &via.net, via.at);
        }
        for pin in self.stick.pins.clone() {
            self.pin(&pin)?;
        }
        self.route()?;
        self.fill_notches()?;
        let boundary = Rect::new(0, 0, self.cell.width, self.cell.height);
        self.add("prBoundary.boundary", boundary, None);
        Ok(self.cell)
    }

    fn um(&self, value: f64) -> Nm {
        um_to_nm(value)
    }

    // Rails

    fn rails(&mut self) {
        let half = self.um(self.template.rails.width) / 2;
        let (width, height) = (self.cell.width, self.cell.height);
        let top = self.template.site.metal1_pitches as i32;
        for (net, y, use_, row) in [("VSS", 0, PinUse::Ground, 1), ("VDD", height, PinUse::Power, top - 1)] {
            let rect = Rect::new(0, y - half, width, y + half);
            self.add("Metal1.drawing", rect, Some(net));
            self.add("Metal1.pin", rect, Some(net));
            self.cell.labels.push(Label { layer: "Metal1.text", text: net.into(), x: width / 2, y });
            self.cell.terminals.push(Terminal { net: net.into(), layer: Layer::Metal1, rect, rail_row: Some(row) });
            self.cell.pins.push(PinShape {
                net: net.into(),
                layer: Layer::Metal1,
                rect,
                direction: Direction::Inout,
                use_,
            });
        }
    }

    // Guard rings

    fn rings(&mut self) {
        let stack = self.template.stack.clone();
        let ring = self.template.ring.clone();
        let width = self.cell.width;
        let side = self.um(ring.side);
        let [ptap_low, _] = stack.ptap_bottom.map(um_to_nm);
        let [top_low, top_high] = stack.ptap_top.map(um_to_nm);
        let [ntap_low, ntap_high] = stack.ntap_bottom.map(um_to_nm);
        let [cap_low, cap_high] = stack.ntap_top.map(um_to_nm);
        let ptap_high = -ptap_low;

        // ptap1 ring and its pSD
        let ptap = [
            Rect::new(0, ptap_low, width, ptap_high),
            Rect::new(0, ptap_low, side, top_high),
            Rect::new(width - side, ptap_low, width, top_high),
            Rect::new(0, top_low, width, top_high),
        ];
        for rect in ptap {
            self.add("Activ.drawing", rect, Some("VSS"));
            self.add("pSD.drawing", rect.grow(self.sizes.psd_tie), None);
        }

        // ntap1 ring in its NWell
        let ntap = [
            Rect::new(0, cap_low, width, cap_high),
            Rect::new(0, ntap_low, side, cap_high),
            Rect::new(width - side, ntap_low, width, cap_high),
            Rect::new(0, ntap_low, width, ntap_high),
        ];
        for rect in ntap {
            self.add("Activ.drawing", rect, Some("VDD"));
        }
        let nwell = self.um(stack.nwell);
        let over = self.sizes.nwell_over_ntap;
        self.add("NWell.drawing", Rect::new(-over, nwell, width + over, cap_high + over), Some("VDD"));

        // Contacts along the horizontal strips
        let pitch = self.um(ring.contact_pitch);
        let half = self.sizes.contact / 2;
        let count = width / pitch;
        let strips = [
            (0, "VSS", false),
            ((top_low + top_high) / 2, "VSS", true),
            ((ntap_low + ntap_high) / 2, "VDD", true),
            (self.cell.height, "VDD", false),
        ];
        for (y, net, metal) in strips {
            for k in 0..count {
                let x = pitch / 2 + k * pitch;
                self.add("Cont.drawing", Rect::centred(x, y, half, half), Some(net));
            }
            if metal {
                let inset = self.um(ring.metal_inset);
                self.add("Metal1.drawing", Rect::new(inset, y - half, width - inset, y + half), Some(net));
            }
        }
    }

    /// The pSD over the PMOS region, clear of the ntap1 ring by pSD.d1.
    fn pmos_implant_rect(&self) -> Rect {
        let side = self.um(self.template.ring.side);
        let gap = self.sizes.psd_to_ntap;
        let [_, ntap_high] = self.template.stack.ntap_bottom.map(um_to_nm);
        let [cap_low, _] = self.template.stack.ntap_top.map(um_to_nm);
        Rect::new(side + gap, ntap_high + gap, self.cell.width - side - gap, cap_low - gap)
    }

    fn pmos_implant(&mut self) {
        let rect = self.pmos_implant_rect();
        self.add("pSD.drawing", rect, None);
    }

    // Bias line

    fn bias_line(&mut self, net: &str) {
        let y = self.template.bias.track as Nm * self.sizes.m1_pitch;
        let half = self.um(self.template.bias.width) / 2;
        let rect = Rect::new(0, y - half, self.cell.width, y + half);
        self.add("Metal3.drawing", rect, Some(net));
        self.add("Metal3.pin", rect, Some(net));
        self.cell.labels.push(Label { layer: "Metal3.text", text: net.into(), x: self.cell.width / 2, y });
        self.cell.terminals.push(Terminal { net: net.into(), layer: Layer::Metal3, rect, rail_row: None });
        self.cell.pins.push(PinShape {
            net: net.into(),
            layer: Layer::Metal3,
            rect,
            direction: self.stick.bias_direction.unwrap_or(Direction::Input),
            use_: PinUse::Bias,
        });
    }

    // Devices

    /// Shapes and terminals of one row, drawn once it is clear of the rows before it.
    fn row(&self, row: &Row) -> Result<(Vec<Shape>, Vec<Terminal>), LayoutError> {
        let geometry = geometry(row, self.template, &self.sizes)?;
        let stack = &self.template.stack;
        let region = match row.device {
            Device::Nmos => stack.nmos,
            Device::Pmos => stack.pmos,
        };
        self.strip(row, &geometry, geometry.active, region.map(um_to_nm))
    }

    /// Diffusion, contacts, bars and gates of one strip whose Activ is `active`.
    fn strip(&self, row: &Row, geometry: &RowGeometry, active: Rect, region: [Nm; 2]) -> Result<(Vec<Shape>, Vec<Terminal>), LayoutError> {
        let mut shapes = Vec::new();
        let mut terminals = Vec::new();
        let mut add = |layer: &'static str, rect: Rect, net: Option<&str>| {
            shapes.push(Shape { layer, rect, net: net.map(|n| n.to_string()) });
        };
        let fail = |message: String| LayoutError::Source { line: row.line, message };

        // Columns inside the slice
        let first_allowed = self.template.grid.first_column;
        let last_allowed = self.stick.sites - first_allowed;
        let first = geometry.diffusion_columns[0];
        let last = *geometry.diffusion_columns.last().unwrap();
        if first < first_allowed || last > last_allowed {
            return Err(fail(format!(
                "row '{}' spans columns {} to {}, outside {} to {}",
                row.name, first, last, first_allowed, last_allowed
            )));
        }

        // Activ
        let gate_y = row.gate_track as Nm * self.sizes.m1_pitch;
        let head_half = self.sizes.head_half();
        let (reach_low, reach_high) = match row.gate_side {
            GateSide::Above => (active.y0 - self.sizes.endcap, gate_y + head_half),
            GateSide::Below => (gate_y - head_half, active.y1 + self.sizes.endcap),
        };
        if reach_low < region[0] || reach_high > region[1] {
            return Err(fail(format!(
                "row '{}' reaches from y {} to {} nm, outside its region {} to {} nm",
                row.name, reach_low, reach_high, region[0], region[1]
            )));
        }
        add("Activ.drawing", active, None);

        // Diffusion contacts and their Metal1 bars
        let pitch = self.sizes.contact + self.sizes.contact_space;
        let room = row.width_nm - 2 * self.sizes.contact_in_active + self.sizes.contact_space;
        let count = room / pitch;
        if count < 1 {
            return Err(fail(format!("row '{}' is too narrow for a contact", row.name)));
        }
        let span = count * pitch - self.sizes.contact_space;
        let slack = row.width_nm - 2 * self.sizes.contact_in_active - span;
        let stack_low = active.y0 + self.sizes.contact_in_active + snap_down(slack / 2);
        let centre = stack_low + span / 2;
        let half = self.sizes.contact / 2;
        for (net, column) in row.diffusion_nets().zip(&geometry.diffusion_columns) {
            let x = *column as Nm * self.sizes.m2_pitch;
            for k in 0..count {
                let low = stack_low + k * pitch;
                add("Cont.drawing", Rect::new(x - half, low, x + half, low + self.sizes.contact), Some(net));
            }
            let mut bar = Rect::new(x - half, stack_low - self.sizes.m1_endcap, x + half, stack_low + span + self.sizes.m1_endcap);
            if bar.width() * bar.height() < self.sizes.m1_area {
                // Widen a short bar to the pad width so that it meets the minimum area alone
                let wide = self.sizes.contact + 2 * self.sizes.m1_endcap;
                let tall = round_up(ceil_div(self.sizes.m1_area, wide), 10).max(bar.height());
                let low = snap_down(centre - tall / 2);
                bar = Rect::new(x - wide / 2, low, x + wide / 2, low + tall);
            }
            let track = self.sizes.m1_pitch;
            if bar.y1.div_euclid(track) * track < bar.y0 {
                // Reach the nearest Metal1 track, which a strip placed off its gate track may miss
                let nearest = (centre + track / 2).div_euclid(track) * track;
                let half_wire = self.sizes.wire[0] / 2;
                bar = Rect::new(bar.x0, bar.y0.min(nearest - half_wire), bar.x1, bar.y1.max(nearest + half_wire));
            }
            add("Metal1.drawing", bar, Some(net));
            terminals.push(Terminal { net: net.clone(), layer: Layer::Metal1, rect: bar, rail_row: None });
        }

        // Gates with a contacted head on one side
        let (pad_width, pad_height) = self.sizes.gate_pad();
        let nets: Vec<&String> = row.gate_nets().collect();
        for (k, net) in nets.iter().enumerate() {
            let left = geometry.diffusion_columns[k] as Nm * self.sizes.m2_pitch;
            let right = geometry.diffusion_columns[k + 1] as Nm * self.sizes.m2_pitch;
            let gate_x = (left + right) / 2;
            let contact_x = geometry.gate_contact_columns[k] as Nm * self.sizes.m2_pitch;
            let length = row.length_nm;
            let (low, high) = match row.gate_side {
                GateSide::Above => (active.y0 - self.sizes.endcap, gate_y + head_half),
                GateSide::Below => (gate_y - head_half, active.y1 + self.sizes.endcap),
            };
            let gate_left = gate_x - snap_down(length / 2);
            let gate_right = gate_left + length;
            add("GatPoly.drawing", Rect::new(gate_left, low, gate_right, high), Some(net));
            add("GatPoly.drawing", Rect::centred(contact_x, gate_y, head_half, head_half), Some(net));
            let poly_join = Rect::new(contact_x.min(gate_left), gate_y - head_half, contact_x.max(gate_right), gate_y + head_half);
            add("GatPoly.drawing", poly_join, Some(net));
            add("Cont.drawing", Rect::centred(contact_x, gate_y, half, half), Some(net));
            let pad = Rect::centred(contact_x, gate_y, pad_width / 2, pad_height / 2);
            add("Metal1.drawing", pad, Some(net));
            terminals.push(Terminal { net: net.to_string(), layer: Layer::Metal1, rect: pad, rail_row: None });
        }
        Ok((shapes, terminals))
    }

    /// Refuse a row whose diffusion, gate poly, contacts or other nets' Metal1 meet or come
    /// closer than the kit's space to those of a row placed before it. A meeting is reported
    /// ahead of a short space, so a row drawn over another is always called an overlap.
    pub(crate) fn check_clear(&self, row: &Row, shapes: &[Shape], placed: &[(&Row, Vec<Shape>)]) -> Result<(), LayoutError> {
        let sizes = &self.sizes;
        let pairs = [
            ("Activ", "Activ", "Act_b", sizes.active_space, false),
            ("GatPoly", "GatPoly", "Gat_b", sizes.poly_space, false),
            ("GatPoly", "Activ", "Gat_d", sizes.poly_to_active, false),
            ("Activ", "GatPoly", "Gat_d", sizes.poly_to_active, false),
            ("Cont", "Cont", "Cnt_b", sizes.contact_space, false),
            ("Metal1", "Metal1", "M1_b", sizes.m1_space, true),
        ];
        for (other, other_shapes) in placed {
            let fail = |message: String| LayoutError::Source { line: row.line, message };
            let mut short_space = None;
            for &(mine, theirs, rule, space, other_nets_only) in &pairs {
                for a in shapes.iter().filter(|s| drawn_on(s, mine)) {
                    for b in other_shapes.iter().filter(|s| drawn_on(s, theirs)) {
                        if other_nets_only && a.net == b.net {
                            continue;
                        }
                        let (dx, dy) = gaps(&a.rect, &b.rect);
                        if dx <= 0 && dy <= 0 {
                            return Err(fail(format!(
                                "row {} overlaps row {} (line {}): {}'s {} meets {}'s {}",
                                row.name, other.name, other.line, row.name, mine, other.name, theirs
                            )));
                        }
                        let squared = dx.max(0).pow(2) + dy.max(0).pow(2);
                        if squared < space * space && short_space.is_none() {
                            short_space = Some((squared, mine, theirs, rule, space));
                        }
                    }
                }
            }
            if let Some((squared, mine, theirs, rule, space)) = short_space {
                return Err(fail(format!(
                    "row {} is too close to row {} (line {}): {}'s {} is {:.0} nm from {}'s {}, under the {} nm of {}",
                    row.name, other.name, other.line, row.name, mine, (squared as f64).sqrt(), other.name, theirs, space, rule
                )));
            }
        }
        Ok(())
    }

    // Drain-bulk islands

    /// A PMOS strip in its own NWell island in the NMOS region. Its diffusion lies in the
    /// template's island span, against the edge on its gate's side, and a butted ntap
    /// beyond the tied end diffusion joins the island to that diffusion's bar.
    fn island(&self, island: &Island) -> Result<(Vec<Shape>, Vec<Terminal>), LayoutError> {
        let row = &island.row;
        let sizes = &self.sizes;
        let fail = |message: String| LayoutError::Source { line: row.line, message };
        let um = |value: f64| um_to_nm(value);
        let plan = &self.template.island;
        let [well_low, well_high] = plan.nwell.map(um);
        let geometry = island_geometry(island, self.template, sizes)?;

        // Butted ntap beyond the tied end column
        let column = |index: usize| geometry.diffusion_columns[index] as Nm * sizes.m2_pitch;
        let last = geometry.diffusion_columns.len() - 1;
        let reach = sizes.contact / 2 + sizes.contact_in_active;
        let tie = island.tie.map(|side| match side {
            Side::Left => (column(0), -1),
            Side::Right => (column(last), 1),
        });
        let (tie_contact, tie_implant) = (um(plan.tie_contact), um(plan.tie_implant));
        let mut active = geometry.active;
        if let Some((x, sign)) = tie {
            let end = x + sign * (tie_contact + reach);
            if sign < 0 {
                active.x0 = end;
            } else {
                active.x1 = end;
            }
        }
        let (mut shapes, terminals) = self.strip(row, &geometry, active, self.template.stack.nmos.map(um))?;

        // pSD over the PMOS, stopping at the tie
        let gate_to_end = sizes.contact_to_gate + sizes.contact + sizes.contact_in_active;
        let end_margin = sizes.psd_over_pactive.max(sizes.psd_over_pgate - gate_to_end);
        let y_margin = sizes.psd_over_pactive.max(sizes.psd_over_pgate);
        let mut implant = Rect::new(
            geometry.active.x0 - end_margin,
            active.y0 - y_margin,
            geometry.active.x1 + end_margin,
            active.y1 + y_margin,
        );
        let mut well = Rect::new(
            geometry.active.x0 - sizes.nwell_over_pactive,
            well_low,
            geometry.active.x1 + sizes.nwell_over_pactive,
            well_high,
        );
        if let Some((x, sign)) = tie {
            let edge = x + sign * tie_implant;
            let well_edge = x + sign * (tie_contact + reach + sizes.nwell_over_ntap);
            if sign < 0 {
                implant.x0 = edge;
                well.x0 = well_edge.min(well.x0);
            } else {
                implant.x1 = edge;
                well.x1 = well_edge.max(well.x1);
            }
            let tie_active = (tie_contact + reach - tie_implant) * row.width_nm;
            if tie_active < sizes.tie_area {
                return Err(fail(format!(
                    "island '{}' has {} nm2 of tie Activ, under the {} nm2 of pSD_g",
                    row.name, tie_active, sizes.tie_area
                )));
            }
        }
        let keep = um(plan.side);
        if well.x0 < keep || well.x1 > self.cell.width - keep {
            return Err(fail(format!(
                "island '{}' has its NWell at x {} to {} nm, outside {} to {} nm (half of NW_b1 from each side)",
                row.name, well.x0, well.x1, keep, self.cell.width - keep
            )));
        }
        if implant.y0 < well.y0 || implant.y1 > well.y1 {
            return Err(fail(format!("island '{}' has its pSD outside its NWell", row.name)));
        }
        shapes.push(Shape { layer: "pSD.drawing", rect: implant, net: None });
        shapes.push(Shape { layer: "NWell.drawing", rect: well, net: island.bulk().cloned() });

        // Tie contacts in the tied bar's stack, and Metal1 from the bar over them
        if let Some((x, sign)) = tie {
            let net = island.bulk().cloned();
            let bar = terminals
                .iter()
                .map(|t| t.rect)
                .find(|r| r.x0 <= x && r.x1 >= x && r.y0 <= active.y1 && r.y1 >= active.y0)
                .expect("the tied column has its bar");
            let centre = x + sign * tie_contact;
            let half = sizes.contact / 2;
            let contacts: Vec<Rect> = shapes
                .iter()
                .filter(|s| s.layer == "Cont.drawing" && s.rect.x0 == x - half && s.rect.y0 >= active.y0 && s.rect.y1 <= active.y1)
                .map(|s| s.rect)
                .collect();
            for contact in contacts {
                let rect = Rect::new(centre - half, contact.y0, centre + half, contact.y1);
                shapes.push(Shape { layer: "Cont.drawing", rect, net: net.clone() });
            }
            let strap = Rect::new(bar.x0.min(centre - half), bar.y0, bar.x1.max(centre + half), bar.y1);
            shapes.push(Shape { layer: "Metal1.drawing", rect: strap, net });
        }
        Ok((shapes, terminals))
    }

    /// Refuse an island whose NWell or pSD comes closer than the kit's space to a row's
    /// NMOS diffusion or gates, or to another island's NWell: NW_b between islands tied to
    /// one net, NW_b1 otherwise.
    fn check_island_clear(
        &self,
        island: &Island,
        shapes: &[Shape],
        rows: &[(&Row, Vec<Shape>)],
        islands: &[Island],
    ) -> Result<(), LayoutError> {
        let sizes = &self.sizes;
        let row = &island.row;
        let fail = |message: String| LayoutError::Source { line: row.line, message };
        let mine = parts(shapes);
        let well = mine.iter().find(|p| p.layer == "NWell").map(|p| p.rect).expect("an island has its NWell");
        let implant = mine.iter().find(|p| p.layer == "pSD").map(|p| p.rect).expect("an island has its pSD");
        let distance = |a: &Rect, b: &Rect| {
            let (dx, dy) = gaps(a, b);
            if dx <= 0 && dy <= 0 {
                None
            } else {
                Some(((dx.max(0).pow(2) + dy.max(0).pow(2)) as f64).sqrt())
            }
        };
        for (other, other_shapes) in rows {
            if other.device != Device::Nmos {
                continue;
            }
            let theirs = parts(other_shapes);
            let gates = nfet_gates(other_shapes);
            let checks = [
                (&well, "NWell", theirs.iter().filter(|p| p.layer == "Activ").collect::<Vec<_>>(), "Activ", "NW_d", sizes.nwell_to_nactive),
                (&implant, "pSD", theirs.iter().filter(|p| p.layer == "Activ").collect(), "Activ", "pSD_d", sizes.psd_to_nactive),
                (&implant, "pSD", gates.iter().collect(), "gates", "pSD_j", sizes.psd_to_ngate),
            ];
            for (rect, layer, targets, their_layer, rule, space) in checks {
                for target in targets {
                    match distance(rect, &target.rect) {
                        None => {
                            return Err(fail(format!(
                                "island {} overlaps row {} (line {}): its {} meets {}'s {}",
                                row.name, other.name, other.line, layer, other.name, their_layer
                            )))
                        }
                        Some(gap) if gap < space as f64 => {
                            return Err(fail(format!(
                                "island {} is too close to row {} (line {}): its {} is {:.0} nm from {}'s {}, under the {} nm of {}",
                                row.name, other.name, other.line, layer, gap, other.name, their_layer, space, rule
                            )))
                        }
                        _ => {}
                    }
                }
            }
        }

        // Islands before this one, which are already drawn
        for other in islands.iter().take_while(|other| other.row.line != row.line) {
            let (other_shapes, _) = self.island(other)?;
            let other_well = parts(&other_shapes).into_iter().find(|p| p.layer == "NWell").expect("an island has its NWell").rect;
            let same_net = island.bulk().is_some() && island.bulk() == other.bulk();
            let (rule, space) = if same_net { ("NW_b", sizes.nwell_space) } else { ("NW_b1", sizes.nwell_other_net) };
            match distance(&well, &other_well) {
                Some(gap) if gap >= space as f64 => {}
                gap => {
                    return Err(fail(format!(
                        "island {} is too close to island {} (line {}): their NWells are {:.0} nm apart, under the {} nm of {}",
                        row.name, other.row.name, other.row.line, gap.unwrap_or(0.0), space, rule
                    )))
                }
            }
        }
        Ok(())
    }

    // Resistors

    /// The device region whose Metal1 track the resistor lies on.
    fn resistor_region(&self, resistor: &Resistor) -> Option<Device> {
        let y = resistor.track as Nm * self.sizes.m1_pitch;
        [(Device::Nmos, self.template.stack.nmos), (Device::Pmos, self.template.stack.pmos)]
            .into_iter()
            .find(|(_, [low, high])| y >= um_to_nm(*low) && y <= um_to_nm(*high))
            .map(|(device, _)| device)
    }

    /// An rppd body along x between two contacted heads: SalBlock over the body ends
    /// exactly Rppd.c from each contact, and pSD and EXTBlock enclose the poly.
    fn resistor(&self, resistor: &Resistor) -> Result<(Vec<Shape>, Vec<Terminal>), LayoutError> {
        let fail = |message: String| LayoutError::Source { line: resistor.line, message };
        let sizes = &self.sizes;
        let (width, length) = (resistor.width_nm, resistor.length_nm);
        if width < sizes.rppd_width || length < sizes.rppd_length {
            return Err(fail(format!(
                "resistor '{}' must be at least {} nm wide and {} nm long",
                resistor.name, sizes.rppd_width, sizes.rppd_length
            )));
        }

        // Head contacts on grid points
        let head = sizes.contact / 2 + sizes.rppd_salblock_to_contact;
        let span = length + 2 * head;
        if span % sizes.m2_pitch != 0 {
            return Err(fail(format!(
                "resistor '{}' length {} nm puts its second contact off the grid: use {} k - {} nm",
                resistor.name, length, sizes.m2_pitch, 2 * head
            )));
        }
        let left = resistor.column as Nm * sizes.m2_pitch;
        let right = left + span;
        let y = resistor.track as Nm * sizes.m1_pitch;

        // Poly, body markers and implants
        let head_half = sizes.contact / 2 + sizes.poly_over_contact;
        let poly = Rect::new(left - head_half, y - width / 2, right + head_half, y + width / 2);
        let body = Rect::new(left + head, y - width / 2, right - head, y + width / 2);
        let block = Rect::new(body.x0, body.y0 - sizes.salblock_over_poly, body.x1, body.y1 + sizes.salblock_over_poly);
        let implant = poly.grow(sizes.rppd_psd);
        let extblock = poly.grow(sizes.rppd_extblock);
        let outer = Rect::new(
            implant.x0.min(extblock.x0).min(block.x0),
            implant.y0.min(extblock.y0).min(block.y0),
            implant.x1.max(extblock.x1).max(block.x1),
            implant.y1.max(extblock.y1).max(block.y1),
        );
        self.check_resistor_room(resistor, &outer, &block)?;

        let mut shapes = Vec::new();
        let mut add = |layer: &'static str, rect: Rect, net: Option<&String>| {
            shapes.push(Shape { layer, rect, net: net.cloned() });
        };
        add("GatPoly.drawing", poly, None);
        add("PolyRes.drawing", body, None);
        add("SalBlock.drawing", block, None);
        add("pSD.drawing", implant, None);
        add("EXTBlock.drawing", extblock, None);
        add("EXTBlock.drawing", block, None);

        // Contacted heads
        let half = sizes.contact / 2;
        let (pad_width, pad_height) = sizes.gate_pad();
        let mut terminals = Vec::new();
        for (x, net) in [(left, &resistor.nets[0]), (right, &resistor.nets[1])] {
            add("Cont.drawing", Rect::centred(x, y, half, half), Some(net));
            let pad = Rect::centred(x, y, pad_width / 2, pad_height / 2);
            add("Metal1.drawing", pad, Some(net));
            terminals.push(Terminal { net: net.clone(), layer: Layer::Metal1, rect: pad, rail_row: None });
        }
        Ok((shapes, terminals))
    }

    /// Keep a resistor's implants inside the room of its region. In the NMOS region they
    /// keep EXTB.c from the ptap1 ring's pSD. In the PMOS region they lie inside the PMOS
    /// implant, whose pSD encloses the EXTBlock, and the SalBlock keeps Sal.d from the ntap1 ring.
    fn check_resistor_room(&self, resistor: &Resistor, outer: &Rect, block: &Rect) -> Result<(), LayoutError> {
        let fail = |message: String| LayoutError::Source { line: resistor.line, message };
        let side = um_to_nm(self.template.ring.side);
        let width = self.cell.width;
        let reach = |rect: &Rect| format!("x {} to {} nm, y {} to {} nm", rect.x0, rect.x1, rect.y0, rect.y1);
        match self.resistor_region(resistor) {
            Some(Device::Nmos) => {
                let [_, ptap_high] = self.template.stack.ptap_bottom.map(um_to_nm);
                let [top_low, _] = self.template.stack.ptap_top.map(um_to_nm);
                let keep = self.sizes.psd_tie + self.sizes.extblock_to_psd;
                let room = Rect::new(side + keep, ptap_high + keep, width - side - keep, top_low - keep);
                if !room.contains(outer) {
                    return Err(fail(format!(
                        "resistor '{}' reaches {}, outside the NMOS room {}",
                        resistor.name, reach(outer), reach(&room)
                    )));
                }
            }
            Some(Device::Pmos) => {
                let room = self.pmos_implant_rect();
                if !room.contains(outer) {
                    return Err(fail(format!(
                        "resistor '{}' reaches {}, outside the PMOS implant {}",
                        resistor.name, reach(outer), reach(&room)
                    )));
                }
                let [_, ntap_high] = self.template.stack.ntap_bottom.map(um_to_nm);
                let [cap_low, _] = self.template.stack.ntap_top.map(um_to_nm);
                let keep = self.sizes.salblock_to_unrelated;
                let ring = Rect::new(side + keep, ntap_high + keep, width - side - keep, cap_low - keep);
                if !ring.contains(block) {
                    return Err(fail(format!(
                        "resistor '{}' has its SalBlock at {}, within {} nm (Sal_d) of the ntap1 ring",
                        resistor.name, reach(block), keep
                    )));
                }
            }
            _ => {
                let pitch = self.sizes.m1_pitch;
                let tracks = |[low, high]: [f64; 2]| {
                    let (low, high) = (um_to_nm(low), um_to_nm(high));
                    format!("{} to {}", (low + pitch - 1) / pitch, high / pitch)
                };
                return Err(fail(format!(
                    "resistor '{}' on track {} lies in neither device region: NMOS tracks {}, PMOS tracks {}",
                    resistor.name,
                    resistor.track,
                    tracks(self.template.stack.nmos),
                    tracks(self.template.stack.pmos)
                )));
            }
        }
        Ok(())
    }

    /// Refuse a resistor whose shapes meet or come closer than the kit's space to a row's
    /// or to an earlier resistor's. A meeting is reported ahead of a short space.
    pub(crate) fn check_resistor_clear(
        &self,
        resistor: &Resistor,
        shapes: &[Shape],
        rows: &[(&Row, Vec<Shape>)],
        resistors: &[(&Resistor, Vec<Shape>)],
    ) -> Result<(), LayoutError> {
        let sizes = &self.sizes;
        let to_row = [
            ("GatPoly", "GatPoly", "Gat_b", sizes.poly_space, Measure::Any),
            ("GatPoly", "Activ", "Gat_d", sizes.poly_to_active, Measure::Any),
            ("GatPoly", "Cont", "Cnt_f", sizes.contact_to_gate, Measure::Any),
            ("Cont", "Activ", "Cnt_e", sizes.poly_contact_to_active, Measure::Any),
            ("Cont", "Cont", "Cnt_b", sizes.contact_space, Measure::Any),
            ("SalBlock", "Activ", "Sal_d", sizes.salblock_to_unrelated, Measure::Any),
            ("SalBlock", "GatPoly", "Sal_d", sizes.salblock_to_unrelated, Measure::Any),
            ("SalBlock", "Cont", "Sal_e", sizes.salblock_to_contact, Measure::Any),
            ("Metal1", "Metal1", "M1_b", sizes.m1_space, Measure::OtherNets),
        ];
        let to_nmos = [
            ("pSD", "Activ", "pSD_d", sizes.psd_to_nactive, Measure::Any),
            ("pSD", "NFET gate", "pSD_j", sizes.psd_to_ngate, Measure::Any),
        ];

        // SalBlocks of two resistors merge where they meet, so a head only faces another
        // resistor's SalBlock where it lies within that SalBlock's span in x.
        let to_resistor = [
            ("GatPoly", "GatPoly", "Gat_b", sizes.poly_space, Measure::Any),
            ("Cont", "Cont", "Cnt_b", sizes.contact_space, Measure::Any),
            ("Metal1", "Metal1", "M1_b", sizes.m1_space, Measure::OtherNets),
            ("SalBlock", "SalBlock", "Sal_b", sizes.salblock_space, Measure::Apart),
            ("SalBlock", "GatPoly head", "Sal_d", sizes.salblock_to_unrelated, Measure::Beside),
            ("GatPoly head", "SalBlock", "Sal_d", sizes.salblock_to_unrelated, Measure::Beside),
        ];
        let mut mine = parts(shapes);
        mine.extend(resistor_heads(shapes));
        let mut others: Vec<(String, usize, Vec<Part>, Vec<Pair>)> = Vec::new();
        for (row, row_shapes) in rows {
            let mut theirs = parts(row_shapes);
            let mut pairs = to_row.to_vec();
            if row.device == Device::Nmos {
                theirs.extend(nfet_gates(row_shapes));
                pairs.extend(to_nmos);
            }
            others.push((format!("row {}", row.name), row.line, theirs, pairs));
        }
        for (other, other_shapes) in resistors {
            let mut theirs = parts(other_shapes);
            theirs.extend(resistor_heads(other_shapes));
            others.push((format!("resistor {}", other.name), other.line, theirs, to_resistor.to_vec()));
        }

        let name = &resistor.name;
        for (other, line, theirs, pairs) in &others {
            let fail = |message: String| LayoutError::Source { line: resistor.line, message };
            let mut short_space = None;
            for &(my_layer, their_layer, rule, space, measure) in pairs {
                for a in mine.iter().filter(|p| p.layer == my_layer) {
                    for b in theirs.iter().filter(|p| p.layer == their_layer) {
                        let (dx, dy) = gaps(&a.rect, &b.rect);
                        let meet = dx <= 0 && dy <= 0;
                        let squared = match measure {
                            Measure::OtherNets if a.net == b.net => continue,
                            Measure::Apart if meet => continue,
                            Measure::Beside if dx >= 0 => continue,
                            Measure::Beside => dy.max(0).pow(2),
                            _ => dx.max(0).pow(2) + dy.max(0).pow(2),
                        };
                        if meet {
                            return Err(fail(format!(
                                "resistor {} overlaps {} (line {}): {}'s {} meets its {}",
                                name, other, line, name, my_layer, their_layer
                            )));
                        }
                        if squared < space * space && short_space.is_none() {
                            short_space = Some((squared, my_layer, their_layer, rule, space));
                        }
                    }
                }
            }
            if let Some((squared, my_layer, their_layer, rule, space)) = short_space {
                return Err(fail(format!(
                    "resistor {} is too close to {} (line {}): {}'s {} is {:.0} nm from its {}, under the {} nm of {}",
                    name, other, line, name, my_layer, (squared as f64).sqrt(), their_layer, space, rule
                )));
            }
        }
        Ok(())
    }

    // Wires, vias and pins

    /// A grid point must keep its metal inside the slice and off the rails and the
    /// bias track, except on the net that owns them.
    fn check_point(&self, kind: PointKind, net: &str, (x, y): (i32, i32), line: usize) -> Result<(), LayoutError> {
        let fail = |why: String| LayoutError::Source { line, message: format!("grid point {},{} of {}: {}", x, y, net, why) };
        let top = self.template.site.metal1_pitches as i32;
        if x < 1 || x > self.stick.sites - 1 {
            return Err(fail(format!("x must lie from 1 to {}, inside the slice's edges", self.stick.sites - 1)));
        }
        if y < 0 || y > top {
            return Err(fail(format!("y must lie from 0 to {}", top)));
        }
        let rail = (y == 0 && net == "VSS") || (y == top && net == "VDD");
        let [low1, high1] = self.template.grid.metal1_tracks;
        let [low3, high3] = self.template.grid.metal3_tracks;
        let bias_track = self.template.bias.track;
        let bias_net = self.stick.bias.as_deref().unwrap_or(self.template.bias.net.as_str());
        let beside_rail = (y == 1 && net == "VSS") || (y == top - 1 && net == "VDD");
        match kind {
            PointKind::Via1Pad if !beside_rail && (y < low1 || y > high1) => {
                Err(fail(format!("a Via1 uses Metal1 tracks {} to {}, and the track next to a rail only for that rail's net", low1, high1)))
            }
            PointKind::Metal1 if !rail && (y < low1 || y > high1) => {
                Err(fail(format!("Metal1 uses tracks {} to {}, and the rails only for their own net", low1, high1)))
            }
            PointKind::Metal2 if y < 1 || y > top - 1 => {
                Err(fail("Metal2 stays off the rails' rows, where it would meet the flipped row's Metal2".into()))
            }
            PointKind::Metal3 if y < low3 || y > high3 => {
                Err(fail(format!("Metal3 uses tracks {} to {}", low3, high3)))
            }
            PointKind::Metal3 if y == bias_track && net != bias_net => {
                Err(fail(format!("Metal3 track {} carries only {}", bias_track, bias_net)))
            }
            _ => Ok(()),
        }
    }

    fn wire(&mut self, layer: Layer, net: &str, points: &[(i32, i32)], line: usize) -> Result<(), LayoutError> {
        let half = self.sizes.wire(layer) / 2;
        for point in points {
            self.check_point(PointKind::of(layer), net, *point, line)?;
        }
        for pair in points.windows(2) {
            let (x0, y0) = self.sizes.point(pair[0]);
            let (x1, y1) = self.sizes.point(pair[1]);
            let rect = Rect::new(x0.min(x1) - half, y0.min(y1) - half, x0.max(x1) + half, y0.max(y1) + half);
            self.add(layer_name(layer, "drawing"), rect, Some(net));
        }
        Ok(())
    }

    fn via(&mut self, cut: zrs_stick::Cut, net: &str, at: (i32, i32)) {
        let (x, y) = self.sizes.point(at);
        let (cut_layer, below, above) = cut_layers(cut);
        let half = self.sizes.via / 2;
        let pad = self.sizes.via_half();
        self.add(cut_layer, Rect::centred(x, y, half, half), Some(net));
        for layer in [below, above] {
            self.add(layer_name(layer, "drawing"), Rect::centred(x, y, pad, pad), Some(net));
        }
    }

    /// Two shapes of one net that face each other closer than the layer's space
    /// leave a notch beside whatever narrower wire joins them, so the gap between
    /// them is filled across their common span. Fills can face each other in turn, as
    /// where a route drops from a Metal3 pin to the Metal1 track under it through two
    /// Metal2 columns, so passes repeat until one adds nothing new.
    fn fill_notches(&mut self) -> Result<(), LayoutError> {
        for pass in 0..FILL_PASSES {
            let fills = self.notch_fills(pass > 0);
            if fills.is_empty() {
                return Ok(());
            }
            for (layer, rect, net) in fills {
                self.add(layer, rect, net.as_deref());
            }
        }
        Err(LayoutError::Route(format!("notch fills still grow after {} passes", FILL_PASSES)))
    }

    /// The fills of one pass. After the first, a fill that one shape of its net already
    /// covers is left out.
    fn notch_fills(&self, only_new: bool) -> Vec<(&'static str, Rect, Option<String>)> {
        let mut fills: Vec<(&'static str, Rect, Option<String>)> = Vec::new();
        // Metal by net; implants carry no net and all join
        let layers = [
            ("Metal1.drawing", self.sizes.m1_space, true),
            ("Metal2.drawing", self.sizes.mn_space, true),
            ("Metal3.drawing", self.sizes.mn_space, true),
            ("pSD.drawing", self.sizes.psd_space, false),
            ("EXTBlock.drawing", self.sizes.extblock_space, false),
        ];
        for (layer, space, by_net) in layers {
            let shapes: Vec<&Shape> = self.cell.shapes.iter().filter(|s| s.layer == layer && (s.net.is_some() || !by_net)).collect();
            for (i, a) in shapes.iter().enumerate() {
                for b in &shapes[i + 1..] {
                    if by_net && a.net != b.net {
                        continue;
                    }
                    let (p, q) = (a.rect, b.rect);
                    let x_gap = (q.x0 - p.x1).max(p.x0 - q.x1);
                    let y_gap = (q.y0 - p.y1).max(p.y0 - q.y1);
                    let fill = if x_gap < 0 && y_gap > 0 && y_gap < space {
                        Some(Rect::new(p.x0.max(q.x0), p.y1.min(q.y1), p.x1.min(q.x1), p.y0.max(q.y0)))
                    } else if y_gap < 0 && x_gap > 0 && x_gap < space {
                        Some(Rect::new(p.x1.min(q.x1), p.y0.max(q.y0), p.x0.max(q.x0), p.y1.min(q.y1)))
                    } else {
                        None
                    };
                    let Some(rect) = fill else { continue };
                    if only_new {
                        let net = if by_net { a.net.as_ref() } else { None };
                        let covered = |s: &&Shape| (!by_net || s.net.as_ref() == net) && s.rect.contains(&rect);
                        if shapes.iter().any(covered) || fills.iter().any(|(l, r, n)| *l == layer && *r == rect && n.as_ref() == net) {
                            continue;
                        }
                    }
                    fills.push((layer, rect, a.net.clone()));
                }
            }
        }
        fills
    }

    fn pin(&mut self, pin: &zrs_stick::Pin) -> Result<(), LayoutError> {
        self.wire(pin.layer, &pin.net, &[pin.from, pin.to], pin.line)?;
        let half = self.sizes.wire(pin.layer) / 2;
        let (x0, y0) = self.sizes.point(pin.from);
        let (x1, y1) = self.sizes.point(pin.to);
        let rect = Rect::new(x0.min(x1) - half, y0.min(y1) - half, x0.max(x1) + half, y0.max(y1) + half);
        self.add(layer_name(pin.layer, "pin"), rect, Some(&pin.net));
        self.cell.terminals.push(Terminal { net: pin.net.clone(), layer: pin.layer, rect, rail_row: None });
        self.cell.labels.push(Label {
            layer: layer_name(pin.layer, "text"),
            text: pin.net.clone(),
            x: (x0 + x1) / 2,
            y: (y0 + y1) / 2,
        });
        self.cell.pins.push(PinShape {
            net: pin.net.clone(),
            layer: pin.layer,
            rect,
            direction: pin.direction,
            use_: PinUse::Signal,
        });
        Ok(())
    }
}

fn layer_index(layer: Layer) -> usize {
    match layer {
        Layer::Metal1 => 0,
        Layer::Metal2 => 1,
        Layer::Metal3 => 2,
    }
}

fn layer_of(index: usize) -> Layer {
    [Layer::Metal1, Layer::Metal2, Layer::Metal3][index]
}

impl<'a> Drawer<'a> {
    /// The routing grid of this cell, from the template and the kit's rules.
    fn grid(&self) -> zrs_router::Grid {
        let sizes = &self.sizes;
        let top = self.template.site.metal1_pitches as i32;
        let pad = sizes.via + 2 * sizes.via_endcap;
        let layer = |wire: Nm, metal1: bool, along_x: bool| zrs_router::LayerRules {
            wire,
            pad,
            space: if metal1 { sizes.m1_space } else { sizes.mn_space },
            wide_space: if metal1 { sizes.m1_wide_space } else { sizes.mn_wide_space },
            wide_width: if metal1 { sizes.m1_wide_width } else { sizes.mn_wide_width },
            along_x,
        };
        let bias_net = self.stick.bias.clone().unwrap_or_else(|| self.template.bias.net.clone());
        let settings = &self.template.router;
        zrs_router::Grid {
            columns: (1, self.stick.sites - 1),
            pitch_x: self.sizes.m2_pitch,
            pitch_y: self.sizes.m1_pitch,
            layers: [
                layer(sizes.wire[0], true, true),
                layer(sizes.wire[1], false, false),
                layer(sizes.wire[2], false, true),
            ],
            domain: zrs_router::Domain {
                rows: [
                    (self.template.grid.metal1_tracks[0], self.template.grid.metal1_tracks[1]),
                    (1, top - 1),
                    (self.template.grid.metal3_tracks[0], self.template.grid.metal3_tracks[1]),
                ],
                owned: vec![(0, 1, "VSS".into()), (0, top - 1, "VDD".into())],
                reserved: vec![(2, self.template.bias.track, bias_net)],
            },
            via_cost: settings.via_cost_pitches * self.sizes.m1_pitch,
            rip_up_limit: settings.rip_up_limit,
            expansion_limit: settings.expansion_limit,
        }
    }

    /// Grid nodes inside a terminal's rectangle.
    fn nodes_in(&self, layer: Layer, rect: &Rect) -> Vec<zrs_router::Node> {
        let mut nodes = Vec::new();
        let top = self.template.site.metal1_pitches as i32;
        for x in 1..self.stick.sites {
            for y in 0..=top {
                let (px, py) = self.sizes.point((x, y));
                if px >= rect.x0 && px <= rect.x1 && py >= rect.y0 && py <= rect.y1 {
                    nodes.push(zrs_router::Node::new(layer_index(layer), x, y));
                }
            }
        }
        nodes
    }

    /// Route every net that has terminals in more than one piece, and draw the routes.
    fn route(&mut self) -> Result<(), LayoutError> {
        let grid = self.grid();

        // Terminals: device contacts, pins, rails, the bias line and explicit wiring
        let mut pieces: Vec<(String, Vec<zrs_router::Node>)> = Vec::new();
        for terminal in self.cell.terminals.clone() {
            // A rail is reached by a via on the track next to it, whose pads overlap the
            // rail and stay inside the slice, clear of the flipped row's pads
            let nodes = match terminal.rail_row {
                Some(row) => (1..self.stick.sites).map(|x| zrs_router::Node::new(0, x, row)).collect(),
                None => self.nodes_in(terminal.layer, &terminal.rect),
            };
            if nodes.is_empty() {
                return Err(LayoutError::Route(format!(
                    "a {} terminal of net {} at x {} to {} nm, y {} to {} nm covers no grid point",
                    terminal.layer.name(), terminal.net, terminal.rect.x0, terminal.rect.x1, terminal.rect.y0, terminal.rect.y1
                )));
            }
            pieces.push((terminal.net, nodes));
        }
        for wire in &self.stick.wires {
            let mut nodes = Vec::new();
            for pair in wire.points.windows(2) {
                let ((x0, y0), (x1, y1)) = (pair[0], pair[1]);
                for x in x0.min(x1)..=x0.max(x1) {
                    for y in y0.min(y1)..=y0.max(y1) {
                        nodes.push(zrs_router::Node::new(layer_index(wire.layer), x, y));
                    }
                }
            }
            pieces.push((wire.net.clone(), nodes));
        }
        for via in &self.stick.vias {
            let lower = match via.cut { zrs_stick::Cut::Via1 => 0, zrs_stick::Cut::Via2 => 1 };
            let (x, y) = via.at;
            pieces.push((via.net.clone(), vec![zrs_router::Node::new(lower, x, y), zrs_router::Node::new(lower + 1, x, y)]));
        }

        // Join the pieces of each net that share a node
        let mut nets: Vec<zrs_router::Net> = Vec::new();
        let mut names: Vec<String> = pieces.iter().map(|(n, _)| n.clone()).collect();
        names.sort();
        names.dedup();
        for name in names {
            let mut groups: Vec<Vec<zrs_router::Node>> = Vec::new();
            for (_, nodes) in pieces.iter().filter(|(n, _)| *n == name) {
                let mut merged: Vec<zrs_router::Node> = nodes.clone();
                let mut kept = Vec::new();
                for group in groups {
                    if group.iter().any(|n| merged.contains(n)) {
                        merged.extend(group);
                    } else {
                        kept.push(group);
                    }
                }
                merged.sort();
                merged.dedup();
                kept.push(merged);
                groups = kept;
            }
            nets.push(zrs_router::Net { name, terminals: groups });
        }

        // Every metal shape drawn so far is an obstacle to the other nets
        let obstacles: Vec<zrs_router::Obstacle> = self
            .cell
            .shapes
            .iter()
            .filter_map(|shape| {
                let layer = match shape.layer {
                    "Metal1.drawing" => 0,
                    "Metal2.drawing" => 1,
                    "Metal3.drawing" => 2,
                    _ => return None,
                };
                let r = shape.rect;
                Some(zrs_router::Obstacle { layer, rect: r, net: shape.net.clone() })
            })
            .collect();

        let solution = zrs_router::route(&grid, &obstacles, &nets).map_err(|e| LayoutError::Route(e.to_string()))?;
        let mut report = RoutingReport { expansions: solution.expansions, rip_ups: solution.rip_ups, ..Default::default() };
        for routed in &solution.routes {
            report.length += routed.length(&grid);
            report.vias += routed.vias();
            report.nets += 1;
            // Draw exactly the shapes the router kept its clearances to, and the cuts
            for (layer, rect) in grid.shapes(routed) {
                self.add(layer_name(layer_of(layer), "drawing"), rect, Some(&routed.net));
            }
            for step in &routed.steps {
                if let zrs_router::Step::Via(lower) = *step {
                    let cut = if lower.layer == 0 { zrs_stick::Cut::Via1 } else { zrs_stick::Cut::Via2 };
                    let (x, y) = self.sizes.point((lower.x, lower.y));
                    let half = self.sizes.via / 2;
                    self.add(cut_layers(cut).0, Rect::centred(x, y, half, half), Some(&routed.net));
                }
            }
        }
        self.cell.routing = Some(report);
        Ok(())
    }
}
