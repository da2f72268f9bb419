//! Slice template

use std::fmt;
use std::path::Path;

use serde::Deserialize;
use zrs_rules::{um_to_nm, Kit, Nm, RuleError, Rules, TechLef};

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Site {
    pub name: String,
    pub metal2_pitches: i64,
    pub metal1_pitches: i64,
    pub width: f64,
    pub height: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Rails {
    pub layer: String,
    pub current_ma: f64,
    pub width: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub metal1_tracks: [i32; 2],
    pub metal3_tracks: [i32; 2],
    pub first_column: i32,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub net: String,
    pub layer: String,
    pub width: f64,
    pub track: i32,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Ring {
    pub strip: f64,
    pub side: f64,
    pub contact_pitch: f64,
    pub metal_inset: f64,
    pub ptap_track: i32,
    pub ntap_track: i32,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Stack {
    pub ptap_bottom: [f64; 2],
    pub nmos: [f64; 2],
    pub ptap_top: [f64; 2],
    pub nwell: f64,
    pub ntap_bottom: [f64; 2],
    pub pmos: [f64; 2],
    pub ntap_top: [f64; 2],
    pub min_nmos: f64,
    pub min_pmos: f64,
}

/// NWell island of drain-bulk PMOS loads in the NMOS region, with its butted ntap tie.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Island {
    pub nwell: [f64; 2],
    pub side: f64,
    pub pmos: [f64; 2],
    pub tie_implant: f64,
    pub tie_contact: f64,
}

/// Router costs and limits: counts, never times.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct RouterSettings {
    pub via_cost_pitches: i64,
    pub rip_up_limit: usize,
    pub expansion_limit: u64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Template {
    pub site: Site,
    pub rails: Rails,
    pub grid: Grid,
    pub bias: Bias,
    pub ring: Ring,
    pub stack: Stack,
    pub island: Island,
    pub router: RouterSettings,
}

#[derive(Debug)]
pub enum TemplateError {
    Io { path: String, message: String },
    Toml { path: String, message: String },
    Rule(RuleError),
}

impl fmt::Display for TemplateError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            TemplateError::Io { path, message } => write!(f, "{}: {}", path, message),
            TemplateError::Toml { path, message } => write!(f, "{}: {}", path, message),
            TemplateError::Rule(error) => write!(f, "{}", error),
        }
    }
}

impl std::error::Error for TemplateError {}

impl From<RuleError> for TemplateError {
    fn from(error: RuleError) -> Self {
        TemplateError::Rule(error)
    }
}

/// A rule or derivation that the template breaks.
#[derive(Debug, Clone, PartialEq)]
pub struct Violation {
    pub rule: String,
    pub detail: String,
}

impl fmt::Display for Violation {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.rule, self.detail)
    }
}

impl Template {
    pub fn load(path: &Path) -> Result<Template, TemplateError> {
        let text = std::fs::read_to_string(path).map_err(|e| TemplateError::Io {
            path: path.display().to_string(),
            message: e.to_string(),
        })?;
        Template::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, path: &str) -> Result<Template, TemplateError> {
        toml::from_str(text)
            .map_err(|e| TemplateError::Toml { path: path.into(), message: e.to_string() })
    }

    pub fn width_nm(&self, sites: i32) -> Nm {
        um_to_nm(self.site.width) * sites as Nm
    }

    pub fn height_nm(&self) -> Nm {
        um_to_nm(self.site.height)
    }

    /// Every broken rule, by the kit's key, or "derived" where a recorded number
    /// differs from the one computed from the rules.
    pub fn check(&self, kit: &Kit) -> Result<Vec<Violation>, TemplateError> {
        check(self, &kit.rules, &kit.tech)
    }
}

/// The stack computed from the rules and the template's choices.
pub fn derive_stack(template: &Template, rules: &Rules, tech: &TechLef) -> Result<Stack, TemplateError> {
    let half = template.ring.strip / 2.0;
    let m1_pitch = tech.pitch("Metal1")? as f64 / 1000.0;
    let ptap_centre = template.ring.ptap_track as f64 * m1_pitch;
    let ntap_centre = template.ring.ntap_track as f64 * m1_pitch;
    let height = template.site.height;
    let c1 = rules.um("pSD_c1")?;
    let d1 = rules.um("pSD_d1")?;
    let j = rules.um("pSD_j")?;
    let i = rules.um("pSD_i")?;
    let nw_f = rules.um("NW_f")?;
    let nw_e = rules.um("NW_e")?;

    // Strips centred on the rails and on their ring tracks
    let ptap_bottom = [-half, half];
    let ptap_top = [ptap_centre - half, ptap_centre + half];
    let ntap_bottom = [ntap_centre - half, ntap_centre + half];
    let ntap_top = [height - half, height + half];

    // NWell edge midway in its window
    let nwell_low = ptap_top[1] + nw_f;
    let nwell_high = ntap_bottom[0] - nw_e;
    Ok(Stack {
        ptap_bottom,
        nmos: [ptap_bottom[1] + c1 + j, ptap_top[0] - c1 - j],
        ptap_top,
        nwell: (nwell_low + nwell_high) / 2.0,
        ntap_bottom,
        pmos: [ntap_bottom[1] + d1 + i, ntap_top[0] - d1 - i],
        ntap_top,
        min_nmos: template.stack.min_nmos,
        min_pmos: template.stack.min_pmos,
    })
}

/// The island computed from the rules and the derived stack.
pub fn derive_island(template: &Template, rules: &Rules, tech: &TechLef) -> Result<Island, TemplateError> {
    let stack = derive_stack(template, rules, tech)?;
    let nw_b1 = rules.um("NW_b1")?;
    let nw_f = rules.um("NW_f")?;
    let nw_c = rules.um("NW_c")?;
    let contact = rules.um("Cnt_a")?;
    let contact_in_active = rules.um("Cnt_c")?;

    // Half of NW.b1 at the VSS edge and the sides, since the flipped or abutting slice may hold an island of another net
    let bottom = (stack.ptap_bottom[1] + nw_f).max(nw_b1 / 2.0);
    let top = stack.nwell - nw_b1;
    let side = (template.ring.side + nw_f).max(nw_b1 / 2.0);

    // Butted ntap: pSD edge past the tied diffusion's contacts, then the tie contact past the pSD edge
    let implant = (contact / 2.0 + rules.um("Cnt_g2")?).max(rules.um("pSD_i")? - contact / 2.0 - rules.um("Cnt_f")?);
    let tie = (implant + rules.um("Cnt_g1")? + contact / 2.0)
        .max(implant + rules.um("pSD_f")? - contact_in_active - contact / 2.0);
    Ok(Island {
        nwell: [bottom, top],
        side,
        pmos: [bottom + nw_c, top - nw_c],
        tie_implant: implant,
        tie_contact: tie,
    })
}

fn nm(value: f64) -> Nm {
    um_to_nm(value)
}

// Compare each recorded edge with the one computed from the kit's rules
fn check_recorded(need: &mut impl FnMut(bool, &str, String), pairs: &[(&str, f64, f64)]) {
    for &(name, recorded, computed) in pairs {
        need(
            nm(recorded) == nm(computed),
            "derived",
            format!("{} edge {} recorded, {} computed", name, recorded, computed),
        );
    }
}

pub fn check(template: &Template, rules: &Rules, tech: &TechLef) -> Result<Vec<Violation>, TemplateError> {
    let mut found = Vec::new();
    let mut need = |ok: bool, rule: &str, detail: String| {
        if !ok {
            found.push(Violation { rule: rule.into(), detail });
        }
    };

    // Site from the routing pitches
    let m1_pitch = tech.pitch("Metal1")?;
    let m2_pitch = tech.pitch("Metal2")?;
    let m3_pitch = tech.pitch("Metal3")?;
    let width = nm(template.site.width);
    let height = nm(template.site.height);
    need(
        width == template.site.metal2_pitches * m2_pitch,
        "derived",
        format!("site width {} nm is not {} Metal2 pitches", width, template.site.metal2_pitches),
    );
    need(
        height == template.site.metal1_pitches * m1_pitch,
        "derived",
        format!("site height {} nm is not {} Metal1 pitches", height, template.site.metal1_pitches),
    );
    need(tech.offset("Metal1")? == 0 && tech.offset("Metal2")? == 0, "derived", "track offsets are not 0".into());

    // Rail width from current
    let rail = nm(template.rails.width);
    let density = tech.current_density(&template.rails.layer)?;
    let needed = nm(template.rails.current_ma / density);
    need(
        rail >= needed,
        "rail_current",
        format!("rail {} nm carries {} mA only at {} nm", rail, template.rails.current_ma, needed),
    );

    // Metal1 tracks against the wide rails
    let m1_width = tech.width("Metal1")?;
    let wide_space = rules.nm("M1_e")?;
    let [low, high] = template.grid.metal1_tracks;
    let below = low as Nm * m1_pitch - m1_width / 2 - rail / 2;
    let above = height - rail / 2 - (high as Nm * m1_pitch + m1_width / 2);
    need(below >= wide_space, "M1_e", format!("Metal1 track {} is {} nm from the VSS rail", low, below));
    need(above >= wide_space, "M1_e", format!("Metal1 track {} is {} nm from the VDD rail", high, above));
    let lowest = (1..).find(|k| k * m1_pitch - m1_width / 2 - rail / 2 >= wide_space).unwrap();
    let highest = template.site.metal1_pitches - lowest;
    need(
        [lowest as i32, highest as i32] == template.grid.metal1_tracks,
        "derived",
        format!("Metal1 tracks computed as {} to {}", lowest, highest),
    );

    // Metal3 tracks against the flipped row's mirror
    let m3_width = tech.width("Metal3")?;
    let m3_space = rules.nm("Mn_b")?;
    let [low3, high3] = template.grid.metal3_tracks;
    need(
        2 * low3 as Nm * m3_pitch - m3_width >= m3_space,
        "Mn_b",
        format!("Metal3 track {} meets its mirror in the next row", low3),
    );
    need(
        2 * (height - high3 as Nm * m3_pitch) - m3_width >= m3_space,
        "Mn_b",
        format!("Metal3 track {} meets its mirror in the next row", high3),
    );

    // Bias line
    let bias_width = nm(template.bias.width);
    need(bias_width >= rules.nm("Mn_a")?, "Mn_a", format!("bias line {} nm wide", bias_width));
    need(
        (low3..=high3).contains(&template.bias.track),
        "derived",
        format!("bias track {} is not a Metal3 track", template.bias.track),
    );

    // Ring strips and sides
    let strip = nm(template.ring.strip);
    let side = nm(template.ring.side);
    let contact = rules.nm("Cnt_a")?;
    let contact_in_active = rules.nm("Cnt_c")?;
    let psd_tie = rules.nm("pSD_c1")?;
    need(
        strip >= contact + 2 * contact_in_active,
        "Cnt_c",
        format!("ring strip {} nm cannot hold a contact", strip),
    );
    need(side >= rules.nm("Act_a")?, "Act_a", format!("ring side {} nm", side));
    need(
        side + 2 * psd_tie >= rules.nm("pSD_a")?,
        "pSD_a",
        format!("pSD over a {} nm ring side of a lone slice", side),
    );
    need(
        (strip - contact) / 2 + psd_tie >= rules.nm("Cnt_g2")?,
        "Cnt_g2",
        "pSD overlap of a ring contact".into(),
    );
    let contact_pitch = nm(template.ring.contact_pitch);
    need(
        contact_pitch - contact >= rules.nm("Cnt_b")?,
        "Cnt_b",
        format!("ring contacts {} nm apart", contact_pitch),
    );
    let inset = nm(template.ring.metal_inset);
    need(
        2 * inset >= rules.nm("M1_b")?,
        "M1_b",
        format!("ring Metal1 of abutting slices {} nm apart", 2 * inset),
    );
    need(
        (contact_pitch - contact) / 2 - inset >= rules.nm("M1_c1")?,
        "M1_c1",
        "ring Metal1 endcap over its outer contact".into(),
    );

    // Stack edges
    let stack = &template.stack;
    let derived = derive_stack(template, rules, tech)?;
    let pairs: [(&str, f64, f64); 13] = [
        ("ptap_bottom", stack.ptap_bottom[0], derived.ptap_bottom[0]),
        ("ptap_bottom", stack.ptap_bottom[1], derived.ptap_bottom[1]),
        ("nmos", stack.nmos[0], derived.nmos[0]),
        ("nmos", stack.nmos[1], derived.nmos[1]),
        ("ptap_top", stack.ptap_top[0], derived.ptap_top[0]),
        ("ptap_top", stack.ptap_top[1], derived.ptap_top[1]),
        ("nwell", stack.nwell, derived.nwell),
        ("ntap_bottom", stack.ntap_bottom[0], derived.ntap_bottom[0]),
        ("ntap_bottom", stack.ntap_bottom[1], derived.ntap_bottom[1]),
        ("pmos", stack.pmos[0], derived.pmos[0]),
        ("pmos", stack.pmos[1], derived.pmos[1]),
        ("ntap_top", stack.ntap_top[0], derived.ntap_top[0]),
        ("ntap_top", stack.ntap_top[1], derived.ntap_top[1]),
    ];
    check_recorded(&mut need, &pairs);

    let [ptap_low, ptap_high] = stack.ptap_bottom.map(nm);
    let [nmos_low, nmos_high] = stack.nmos.map(nm);
    let [top_low, top_high] = stack.ptap_top.map(nm);
    let nwell = nm(stack.nwell);
    let [ntap_low, ntap_high] = stack.ntap_bottom.map(nm);
    let [pmos_low, pmos_high] = stack.pmos.map(nm);
    let [cap_low, cap_high] = stack.ntap_top.map(nm);
    let nfet_space = rules.nm("pSD_j")?;
    let pfet_enclosure = rules.nm("pSD_i")?;
    let psd_to_ntap = rules.nm("pSD_d1")?;
    need(ptap_high - ptap_low == strip && ptap_low == -ptap_high, "derived", "VSS strip is not centred".into());
    need(cap_high - cap_low == strip && cap_low + cap_high == 2 * height, "derived", "VDD strip is not centred".into());
    need(top_high - top_low == strip && ntap_high - ntap_low == strip, "derived", "inner strips".into());
    need(
        nmos_low - ptap_high - psd_tie >= nfet_space,
        "pSD_j",
        format!("NMOS region starts {} nm above the VSS strip's pSD", nmos_low - ptap_high - psd_tie),
    );
    need(
        top_low - psd_tie - nmos_high >= nfet_space,
        "pSD_j",
        format!("NMOS region ends {} nm below the ptap strip's pSD", top_low - psd_tie - nmos_high),
    );
    need(nwell - top_high >= rules.nm("NW_f")?, "NW_f", format!("NWell {} nm from the ptap strip", nwell - top_high));
    need(ntap_low - nwell >= rules.nm("NW_e")?, "NW_e", format!("NWell encloses the ntap strip by {} nm", ntap_low - nwell));
    need(
        pmos_low - ntap_high - psd_to_ntap >= pfet_enclosure,
        "pSD_i",
        format!("PMOS pSD encloses its gates by {} nm at the bottom", pmos_low - ntap_high - psd_to_ntap),
    );
    need(
        cap_low - psd_to_ntap - pmos_high >= pfet_enclosure,
        "pSD_i",
        format!("PMOS pSD encloses its gates by {} nm at the top", cap_low - psd_to_ntap - pmos_high),
    );
    need(
        nmos_high - nmos_low >= nm(stack.min_nmos),
        "min_nmos",
        format!("NMOS region {} nm high", nmos_high - nmos_low),
    );
    need(
        pmos_high - pmos_low >= nm(stack.min_pmos),
        "min_pmos",
        format!("PMOS region {} nm high", pmos_high - pmos_low),
    );

    // Device Metal1 against the rails and ring metal
    let space = rules.nm("M1_b")?;
    need(nmos_low - rail / 2 >= space, "M1_b", format!("NMOS region {} nm from the VSS rail", nmos_low - rail / 2));
    need(height - rail / 2 - pmos_high >= space, "M1_b", format!("PMOS region {} nm from the VDD rail", height - rail / 2 - pmos_high));
    let ptap_metal = template.ring.ptap_track as Nm * m1_pitch;
    let ntap_metal = template.ring.ntap_track as Nm * m1_pitch;
    need(
        ptap_metal - contact / 2 - nmos_high >= space,
        "M1_b",
        "NMOS region against the ptap ring metal".into(),
    );
    need(
        pmos_low - (ntap_metal + contact / 2) >= space,
        "M1_b",
        "PMOS region against the ntap ring metal".into(),
    );
    need(
        ptap_metal == (top_low + top_high) / 2 && ntap_metal == (ntap_low + ntap_high) / 2,
        "derived",
        "inner ring strips are not centred on their Metal1 tracks".into(),
    );

    // Tie runs without contacts along a ring side (the deck's LU.d and LU.d1 share the key LU_d)
    let run = top_low - ptap_high;
    need(run <= rules.nm("LU_d")?, "LU_d", format!("ring side runs {} nm without a contact", run));
    let run = cap_low - ntap_high;
    need(run <= rules.nm("LU_d")?, "LU_d", format!("ring side runs {} nm without a contact", run));

    // First device column against the ring side's pSD
    let column = template.grid.first_column as Nm * m2_pitch;
    let diffusion_edge = column - contact / 2 - contact_in_active;
    let gate_edge = column + contact / 2 + rules.nm("Cnt_f")?;
    need(
        diffusion_edge - side - psd_tie >= rules.nm("pSD_d")?,
        "pSD_d",
        format!("first NMOS diffusion {} nm from the ring side's pSD", diffusion_edge - side - psd_tie),
    );
    need(
        gate_edge - side - psd_tie >= nfet_space,
        "pSD_j",
        "first NMOS gate against the ring side's pSD".into(),
    );
    need(
        gate_edge - side - psd_to_ntap >= pfet_enclosure,
        "pSD_i",
        "PMOS pSD enclosure of the first gate at the ring side".into(),
    );
    need(
        diffusion_edge - side - psd_to_ntap >= rules.nm("pSD_c")?,
        "pSD_c",
        "PMOS pSD enclosure of the first diffusion".into(),
    );
    let first = (1..)
        .find(|k| k * m2_pitch - contact / 2 - contact_in_active - side - psd_tie >= rules.nm("pSD_d").unwrap_or(0))
        .unwrap();
    need(
        first as i32 == template.grid.first_column,
        "derived",
        format!("first device column computed as {}", first),
    );

    // Island edges
    let island = &template.island;
    let computed = derive_island(template, rules, tech)?;
    let pairs: [(&str, f64, f64); 7] = [
        ("island nwell", island.nwell[0], computed.nwell[0]),
        ("island nwell", island.nwell[1], computed.nwell[1]),
        ("island side", island.side, computed.side),
        ("island pmos", island.pmos[0], computed.pmos[0]),
        ("island pmos", island.pmos[1], computed.pmos[1]),
        ("island tie_implant", island.tie_implant, computed.tie_implant),
        ("island tie_contact", island.tie_contact, computed.tie_contact),
    ];
    check_recorded(&mut need, &pairs);

    // Island against the VDD NWell, its mirror across the VSS rail and the abutting slices
    let [well_low, well_high] = island.nwell.map(nm);
    let [island_low, island_high] = island.pmos.map(nm);
    let island_side = nm(island.side);
    let well_space = rules.nm("NW_b1")?;
    need(
        nwell - well_high >= well_space,
        "NW_b1",
        format!("island {} nm below the VDD NWell", nwell - well_high),
    );
    need(
        2 * well_low >= well_space,
        "NW_b1",
        format!("island {} nm from its mirror across the VSS rail", 2 * well_low),
    );
    need(
        2 * island_side >= well_space,
        "NW_b1",
        format!("island {} nm from an island of the abutting slice", 2 * island_side),
    );
    need(
        well_low - ptap_high >= rules.nm("NW_f")?,
        "NW_f",
        format!("island {} nm above the VSS strip", well_low - ptap_high),
    );
    need(
        island_side - side >= rules.nm("NW_f")?,
        "NW_f",
        format!("island {} nm from the ring side", island_side - side),
    );
    need(well_high - well_low >= rules.nm("NW_a")?, "NW_a", format!("island {} nm high", well_high - well_low));
    need(
        island_low - well_low >= rules.nm("NW_c")?,
        "NW_c",
        format!("island encloses its PMOS by {} nm at the bottom", island_low - well_low),
    );
    need(
        well_high - island_high >= rules.nm("NW_c")?,
        "NW_c",
        format!("island encloses its PMOS by {} nm at the top", well_high - island_high),
    );
    need(
        island_high - island_low >= contact + 2 * contact_in_active,
        "Cnt_c",
        format!("island PMOS span {} nm cannot hold a contact", island_high - island_low),
    );
    need(
        well_low >= nmos_low && well_high <= nmos_high,
        "island",
        format!("island {} to {} nm leaves the NMOS region", well_low, well_high),
    );

    // Butted ntap beside the tied diffusion column
    let implant = nm(island.tie_implant);
    let tie = nm(island.tie_contact);
    need(
        implant - contact / 2 >= rules.nm("Cnt_g2")?,
        "Cnt_g2",
        format!("pSD overlaps the tied diffusion's contacts by {} nm", implant - contact / 2),
    );
    need(
        implant + contact / 2 + rules.nm("Cnt_f")? >= rules.nm("pSD_i")?,
        "pSD_i",
        format!("island pSD encloses the last gate by {} nm", implant + contact / 2 + rules.nm("Cnt_f")?),
    );
    need(
        tie - contact / 2 - implant >= rules.nm("Cnt_g1")?,
        "Cnt_g1",
        format!("tie contact {} nm from the pSD edge", tie - contact / 2 - implant),
    );
    need(
        tie + contact / 2 + contact_in_active - implant >= rules.nm("pSD_f")?,
        "pSD_f",
        format!("tie Activ reaches {} nm past the pSD edge", tie + contact / 2 + contact_in_active - implant),
    );

    Ok(found)
}

#[cfg(test)]
mod tests;
