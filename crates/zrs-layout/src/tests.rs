// Layout generator tests

use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary};
use lef21::LefLibrary;

use super::*;

fn project_root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

fn kit() -> Kit {
    Kit::open(&pdk_root(), "ihp-sg13g2").expect("kit opens")
}

fn template() -> Template {
    Template::load(&project_root().join("template/slice.toml")).expect("template loads")
}

fn buffer_source() -> Stick {
    Stick::load(&project_root().join("cells/scl_buf_x1/scl_buf_x1.stk")).expect("stick source parses")
}

fn buffer() -> Cell {
    build(&buffer_source(), &template(), &kit()).expect("scl_buf_x1 builds")
}

/// A cell of 13 sites whose statements start on line 3.
fn probe(body: &str) -> Stick {
    let text = format!("cell probe\nsites 13\n{}", body);
    Stick::parse(&text, "probe.stk").expect("probe source parses")
}

fn build_probe(body: &str) -> Result<Cell, LayoutError> {
    build(&probe(body), &template(), &kit())
}

fn expect_source_error(body: &str, line: usize) -> String {
    match build_probe(body) {
        Err(LayoutError::Source { line: found, message }) => {
            assert_eq!(found, line, "error on line {} ({}), expected line {}", found, message, line);
            println!("  line {}: {}", found, message);
            message
        }
        Err(other) => panic!("expected a source error on line {}, got {}", line, other),
        Ok(_) => panic!("expected a source error on line {}, but the cell built", line),
    }
}

fn expect_builds(body: &str) {
    if let Err(error) = build_probe(body) {
        panic!("expected the cell to build, got {}", error);
    }
}

fn um(nm: Nm) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

fn region(template: &Template, device: Device) -> Rect {
    let [low, high] = match device {
        Device::Nmos => template.stack.nmos,
        Device::Pmos => template.stack.pmos,
    };
    Rect::new(0, zrs_rules::um_to_nm(low), template.width_nm(13), zrs_rules::um_to_nm(high))
}

/// A fresh folder under the system's temporary folder.
fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("zrs-layout-{}-{}", std::process::id(), name));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// Rule values the edge cases are computed from, in nm.
struct Limits {
    m1_pitch: Nm,
    m2_pitch: Nm,
    contact: Nm,
    contact_in_active: Nm,
    contact_to_gate: Nm,
    head_offset: Nm,
    head_half: Nm,
    endcap: Nm,
}

impl Limits {
    fn read(kit: &Kit) -> Limits {
        let rules = &kit.rules;
        let contact = rules.nm("Cnt_a").unwrap();
        Limits {
            m1_pitch: kit.tech.pitch("Metal1").unwrap(),
            m2_pitch: kit.tech.pitch("Metal2").unwrap(),
            contact,
            contact_in_active: rules.nm("Cnt_c").unwrap(),
            contact_to_gate: rules.nm("Cnt_f").unwrap(),
            head_offset: rules.nm("Cnt_e").unwrap() + contact / 2,
            head_half: contact / 2 + rules.nm("Cnt_d").unwrap(),
            endcap: rules.nm("Gat_c").unwrap(),
        }
    }
}

// scl_buf_x1

#[test]
fn buffer_is_thirteen_sites_by_one_slice() {
    let cell = buffer();
    println!("scl_buf_x1: {} x {} nm, {} shapes", cell.width, cell.height, cell.shapes.len());
    assert_eq!(cell.name, "scl_buf_x1");
    assert_eq!(cell.width, 6240);
    assert_eq!(cell.width, template().width_nm(13));
    assert_eq!(cell.height, 7560);
    let boundary: Vec<_> = cell.on("prBoundary.boundary").collect();
    assert_eq!(boundary.len(), 1);
    assert_eq!(boundary[0].rect, Rect::new(0, 0, 6240, 7560));
}

#[test]
fn buffer_rows_stay_in_their_regions() {
    let (kit, template, stick) = (kit(), template(), buffer_source());
    let cell = build(&stick, &template, &kit).unwrap();
    let regions = [region(&template, Device::Nmos), region(&template, Device::Pmos)];

    // Check each row's Activ against its own device's region
    let mut actives = Vec::new();
    for row in &stick.rows {
        let geometry = row_geometry(row, &template, &kit).unwrap();
        let own = region(&template, row.device);
        let active = geometry.active;
        println!("  row {}: Activ y {} to {} nm in {} to {} nm", row.name, active.y0, active.y1, own.y0, own.y1);
        assert!(own.contains(&geometry.active), "row {} Activ {:?} leaves {:?}", row.name, geometry.active, own);
        actives.push(geometry.active);
    }

    // Ring Activ carries a supply net, row Activ carries none
    let rings: Vec<Rect> = cell.on("Activ.drawing").filter(|s| s.net.is_some()).map(|s| s.rect).collect();
    let drawn: Vec<Rect> = cell.on("Activ.drawing").filter(|s| s.net.is_none()).map(|s| s.rect).collect();
    assert_eq!(drawn, actives);

    // Check every device shape, leaving out the ring contacts
    let mut checked = 0;
    for shape in cell.shapes.iter() {
        let device_shape = match shape.layer {
            "Activ.drawing" => shape.net.is_none(),
            "GatPoly.drawing" => true,
            "Cont.drawing" => !rings.iter().any(|ring| ring.contains(&shape.rect)),
            _ => false,
        };
        if device_shape {
            assert!(
                regions.iter().any(|r| r.contains(&shape.rect)),
                "{} {:?} on {:?} is outside the NMOS and PMOS regions",
                shape.layer,
                shape.rect,
                shape.net
            );
            checked += 1;
        }
    }
    println!("  {} device shapes inside their regions", checked);
    assert!(checked > 0);
}

#[test]
fn buffer_contacts_sit_on_activ_or_poly() {
    let cell = buffer();
    let under: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == "Activ.drawing" || s.layer == "GatPoly.drawing")
        .map(|s| s.rect)
        .collect();
    let contacts: Vec<&Shape> = cell.on("Cont.drawing").collect();
    println!("  {} contacts", contacts.len());
    assert!(!contacts.is_empty());
    for contact in contacts {
        assert!(
            under.iter().any(|r| r.contains(&contact.rect)),
            "contact {:?} on {:?} is on neither Activ nor GatPoly",
            contact.rect,
            contact.net
        );
    }
}

#[test]
fn buffer_shapes_are_on_the_grid() {
    let kit = kit();
    let grid = kit.rules.nm("grid").unwrap();
    assert_eq!(grid, 5);
    let cell = buffer();
    for shape in &cell.shapes {
        let r = shape.rect;
        assert!(
            [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % grid == 0),
            "{} {:?} is off the {} nm grid",
            shape.layer,
            r,
            grid
        );
    }
    for label in &cell.labels {
        assert!(label.x % grid == 0 && label.y % grid == 0, "label {} is off the grid", label.text);
    }
}

// LEF

/// Rectangles of a LEF text by layer, in nm, with the PIN or OBS block holding them.
struct LefRect {
    block: String,
    layer: String,
    rect: Rect,
}

fn lef_rects(text: &str) -> Vec<LefRect> {
    let to_nm = |word: &str| (word.parse::<f64>().expect("LEF number") * 1000.0).round() as Nm;
    let mut block: Option<String> = None;
    let mut layer = String::new();
    let mut rects = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["PIN", name] => block = Some(format!("PIN {}", name)),
            ["OBS"] => block = Some("OBS".into()),
            ["END", name] if block.as_deref() == Some(&format!("PIN {}", name)) => block = None,
            ["END"] if block.as_deref() == Some("OBS") => block = None,
            ["LAYER", name, ";"] => layer = name.to_string(),
            ["RECT", x0, y0, x1, y1, ";"] => {
                let block = block.clone().unwrap_or_else(|| panic!("RECT outside PIN and OBS: {}", line.trim()));
                let rect = Rect::new(to_nm(x0), to_nm(y0), to_nm(x1), to_nm(y1));
                rects.push(LefRect { block, layer: layer.clone(), rect });
            }
            _ => {}
        }
    }
    rects
}

#[test]
fn buffer_lef_covers_every_metal() {
    let cell = buffer();
    let text = cell_lef(&cell, &template()).unwrap();
    let rects = lef_rects(&text);
    println!("  {} LEF rectangles", rects.len());
    let mut checked = 0;
    for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
        for shape in cell.on(layer_name(layer, "drawing")) {
            let covered = rects.iter().any(|r| r.layer == layer.name() && r.rect.contains(&shape.rect));
            assert!(covered, "{} {:?} on {:?} is in no PIN or OBS rectangle", shape.layer, shape.rect, shape.net);
            checked += 1;
        }
    }
    println!("  {} metal shapes covered", checked);

    // Keep every LEF rectangle on a routing metal the cell draws
    for rect in &rects {
        assert!(["Metal1", "Metal2", "Metal3"].contains(&rect.layer.as_str()), "{} in {}", rect.layer, rect.block);
        let layer = format!("{}.drawing", rect.layer);
        assert!(
            cell.on(&layer).any(|s| s.rect == rect.rect),
            "{} {:?} in {} matches no drawn shape",
            rect.layer,
            rect.rect,
            rect.block
        );
    }
}

#[test]
fn buffer_lef_names_every_pin() {
    let text = cell_lef(&buffer(), &template()).unwrap();
    let mut pins: Vec<&str> = text
        .lines()
        .filter_map(|line| line.trim().strip_prefix("PIN "))
        .map(|name| name.trim())
        .collect();
    pins.sort();
    println!("  pins {:?}", pins);
    assert_eq!(pins, ["A", "A_N", "VBN", "VDD", "VSS", "Y", "Y_N"]);
    assert!(text.contains("SIZE 6.24 BY 7.56 ;"));
    assert!(text.contains("SITE zrs_site ;"));
}

#[test]
fn buffer_lef_reads_back() {
    let text = cell_lef(&buffer(), &template()).unwrap();
    let folder = scratch("lef");
    let path = folder.join("scl_buf_x1.lef");
    std::fs::write(&path, &text).unwrap();
    let library = LefLibrary::open(&path);
    std::fs::remove_dir_all(&folder).ok();
    let library = library.unwrap_or_else(|e| panic!("lef21 cannot read the cell LEF: {:?}", e));

    assert_eq!(library.macros.len(), 1);
    let cell_macro = &library.macros[0];
    assert_eq!(cell_macro.name, "scl_buf_x1");
    let mut pins: Vec<&str> = cell_macro.pins.iter().map(|p| p.name.as_str()).collect();
    pins.sort();
    assert_eq!(pins, ["A", "A_N", "VBN", "VDD", "VSS", "Y", "Y_N"]);
    assert!(!cell_macro.obs.is_empty());
}

#[test]
fn site_lef_is_one_site() {
    let text = site_lef(&template()).unwrap();
    println!("{}", text);
    assert!(text.contains("SITE zrs_site\n"), "site line: {}", text);
    assert!(text.contains("SIZE 0.48 BY 7.56 ;"), "site size: {}", text);
    assert!(text.contains("END zrs_site\n"));

    // Read the site back
    let folder = scratch("site");
    let path = folder.join("zrs_site.lef");
    std::fs::write(&path, &text).unwrap();
    let library = LefLibrary::open(&path);
    std::fs::remove_dir_all(&folder).ok();
    let library = library.unwrap_or_else(|e| panic!("lef21 cannot read the site LEF: {:?}", e));
    assert_eq!(library.sites.len(), 1);
    assert_eq!(library.sites[0].name, "zrs_site");
}

// GDS

#[test]
fn buffer_gds_reads_back() {
    let kit = kit();
    let cell = buffer();
    let folder = scratch("gds");
    let path = folder.join("scl_buf_x1.gds");
    std::fs::write(&path, gds_bytes(&cell, &kit.layers).unwrap()).unwrap();
    let library = GdsLibrary::open(&path);
    std::fs::remove_dir_all(&folder).ok();
    let library = library.unwrap_or_else(|e| panic!("gds21 cannot read the cell GDS: {:?}", e));

    assert_eq!(library.structs.len(), 1);
    let structure = &library.structs[0];
    assert_eq!(structure.name, "scl_buf_x1");
    let boundaries = structure.elems.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(_))).count();
    let texts = structure.elems.iter().filter(|e| matches!(e, GdsElement::GdsTextElem(_))).count();
    println!("  {} boundaries, {} texts", boundaries, texts);
    assert_eq!(boundaries, cell.shapes.len());
    assert_eq!(texts, cell.labels.len());
}

#[test]
fn buffer_gds_is_the_same_twice() {
    let kit = kit();
    let first = gds_bytes(&buffer(), &kit.layers).unwrap();
    let second = gds_bytes(&buffer(), &kit.layers).unwrap();
    println!("  {} bytes", first.len());
    assert!(!first.is_empty());
    assert!(first == second, "two streams of scl_buf_x1 differ");
}

// Source errors

#[test]
fn columns_outside_the_slice_fail() {
    expect_source_error("row pair sg13_lv_nmos w=1.00 l=0.13 col=1 gate=above:6 : A B C\n", 3);
    expect_source_error("\nrow pair sg13_lv_nmos w=1.00 l=0.13 col=8 gate=above:6 : A B C D E\n", 4);
}

#[test]
fn a_row_outside_its_region_fails() {
    let message = expect_source_error("row pair sg13_lv_nmos w=1.00 l=0.13 col=2 gate=above:9 : A B C\n", 3);
    assert!(message.contains("outside its region"), "{}", message);
    expect_source_error("row load sg13_lv_pmos w=1.00 l=0.13 col=2 gate=below:9 : A B C\n", 3);
    expect_source_error("row pair sg13_lv_nmos w=2.50 l=0.13 col=2 gate=above:6 : A B C\n", 3);
}

#[test]
fn a_row_too_narrow_for_a_contact_fails() {
    let message = expect_source_error("row pair sg13_lv_nmos w=0.25 l=0.13 col=2 gate=above:6 : A B C\n", 3);
    assert!(message.contains("too narrow"), "{}", message);
}

#[test]
fn a_pitch_under_the_least_fails() {
    let message = expect_source_error("row tail sg13_lv_nmos w=1.00 l=1.00 col=2 pitch=2 gate=above:6 : A B C\n", 3);
    assert!(message.contains("least pitch"), "{}", message);
}

#[test]
fn a_point_outside_the_slice_fails() {
    expect_source_error("wire Metal1 A 2,4 14,4\n", 3);
    expect_source_error("wire Metal2 A 3,-1 3,4\n", 3);
    expect_source_error("\n\nvia1 A 3,19\n", 5);
    expect_source_error("pin A Metal2 20,4 20,6 input\n", 3);
}

#[test]
fn a_missing_rule_fails() {
    let kit = kit();
    let kit = Kit { rules: kit.rules.without("Cnt_a"), ..kit };
    match build(&buffer_source(), &template(), &kit) {
        Err(LayoutError::Rule(error)) => {
            println!("  {}", error);
            assert!(error.to_string().contains("Cnt_a"), "{}", error);
        }
        Err(other) => panic!("expected a rule error, got {}", other),
        Ok(_) => panic!("expected a rule error, but the cell built"),
    }
}

// Limits, exactly at the edge and one step past

#[test]
fn columns_at_the_slice_edge() {
    let first = template().grid.first_column;
    let last = 13 - first;
    expect_builds(&format!("row pair sg13_lv_nmos w=1.00 l=0.13 col={} gate=above:6 : A B C\n", first));
    expect_source_error(&format!("row pair sg13_lv_nmos w=1.00 l=0.13 col={} gate=above:6 : A B C\n", first - 1), 3);
    expect_builds(&format!("row pair sg13_lv_nmos w=1.00 l=0.13 col={} gate=above:6 : A B C\n", last - 2));
    expect_source_error(&format!("row pair sg13_lv_nmos w=1.00 l=0.13 col={} gate=above:6 : A B C\n", last - 1), 3);
}

#[test]
fn activ_at_the_region_edge() {
    let (kit, template) = (kit(), template());
    let limits = Limits::read(&kit);
    let nmos = region(&template, Device::Nmos);
    let pmos = region(&template, Device::Pmos);

    // Widen an NMOS row with its gate above until its endcap meets the region's foot
    let gate_y = 6 * limits.m1_pitch;
    let widest = gate_y - limits.head_offset - limits.endcap - nmos.y0;
    println!("  NMOS widest {} nm on gate track 6", widest);
    let nmos_row = |width: Nm| format!("row pair sg13_lv_nmos w={} l=0.13 col=2 gate=above:6 : A B C\n", um(width));
    expect_builds(&nmos_row(widest));
    expect_source_error(&nmos_row(widest + 5), 3);

    // Widen a PMOS row with its gate below until its endcap meets the region's top
    let gate_y = 12 * limits.m1_pitch;
    let widest = pmos.y1 - limits.endcap - gate_y - limits.head_offset;
    println!("  PMOS widest {} nm on gate track 12", widest);
    let pmos_row = |width: Nm| format!("row load sg13_lv_pmos w={} l=0.13 col=2 gate=below:12 : A B C\n", um(width));
    expect_builds(&pmos_row(widest));
    expect_source_error(&pmos_row(widest + 5), 3);
}

#[test]
fn gate_head_at_the_region_edge() {
    let (kit, template) = (kit(), template());
    let limits = Limits::read(&kit);
    let nmos = region(&template, Device::Nmos);
    let pmos = region(&template, Device::Pmos);

    // Move an NMOS head up to the last track inside the region
    let top = (nmos.y1 - limits.head_half) / limits.m1_pitch;
    println!("  NMOS head: last track {}", top);
    let nmos_row = |track: Nm| format!("row pair sg13_lv_nmos w=0.50 l=0.13 col=2 gate=above:{} : A B C\n", track);
    expect_builds(&nmos_row(top));
    expect_source_error(&nmos_row(top + 1), 3);

    // Move a PMOS head down to the first track inside the region
    let bottom = (pmos.y0 + limits.head_half + limits.m1_pitch - 1) / limits.m1_pitch;
    println!("  PMOS head: first track {}", bottom);
    let pmos_row = |track: Nm| format!("row load sg13_lv_pmos w=0.50 l=0.13 col=2 gate=below:{} : A B C\n", track);
    expect_builds(&pmos_row(bottom));
    expect_source_error(&pmos_row(bottom - 1), 3);
}

#[test]
fn contact_width_at_the_edge() {
    let limits = Limits::read(&kit());
    let narrowest = limits.contact + 2 * limits.contact_in_active;
    println!("  narrowest row {} nm", narrowest);
    let row = |width: Nm| format!("row pair sg13_lv_nmos w={} l=0.13 col=2 gate=above:6 : A B C\n", um(width));
    expect_builds(&row(narrowest));
    let message = expect_source_error(&row(narrowest - 5), 3);
    assert!(message.contains("too narrow"), "{}", message);
}

#[test]
fn pitch_at_the_edge() {
    let limits = Limits::read(&kit());

    // Lengthen the gate until two Metal2 pitches just hold it between its contacts
    let longest = 2 * limits.m2_pitch - 2 * limits.contact_to_gate - limits.contact;
    println!("  longest gate at pitch 2: {} nm", longest);
    let row = |length: Nm| {
        format!("row pair sg13_lv_nmos w=1.00 l={} col=2 pitch=2 gate=above:6 : A B C\n", um(length))
    };
    expect_builds(&row(longest));
    let message = expect_source_error(&row(longest + 5), 3);
    assert!(message.contains("least pitch"), "{}", message);
}

#[test]
fn points_at_the_slice_edge() {
    let top = template().site.metal1_pitches as i32;

    // x from 1 to sites - 1 on every layer
    expect_builds("wire Metal1 A 1,2 12,2\n");
    expect_source_error("wire Metal1 A 0,2 12,2\n", 3);
    expect_source_error("wire Metal1 A 1,2 13,2\n", 3);
    expect_source_error("wire Metal2 A -1,4 -1,6\n", 3);
    expect_source_error("via2 A 14,9\n", 3);

    // Metal1 on tracks 2 to 16, and on a rail only for that rail's net
    expect_builds("wire Metal1 A 3,2 3,16\n");
    expect_source_error("wire Metal1 A 3,1 3,4\n", 3);
    expect_source_error("wire Metal1 A 3,4 3,17\n", 3);
    expect_builds("wire Metal1 VSS 3,0 3,4\n");
    expect_source_error("wire Metal1 A 3,0 3,4\n", 3);
    expect_builds(&format!("wire Metal1 VDD 3,14 3,{}\n", top));
    expect_source_error(&format!("wire Metal1 VSS 3,14 3,{}\n", top), 3);
    expect_builds(&format!("via1 VDD 3,{}\n", top - 1));
    expect_source_error(&format!("via1 A 3,{}\n", top - 1), 3);
    expect_source_error(&format!("via1 VDD 3,{}\n", top), 3);

    // Metal2 from 1 to 17 for every net, rails' nets too, to stay clear of the flipped row
    expect_builds("wire Metal2 A 3,1 3,17\n");
    expect_source_error("wire Metal2 A 3,0 3,6\n", 3);
    expect_source_error(&format!("wire Metal2 A 3,4 3,{}\n", top), 3);
    expect_builds(&format!("wire Metal2 VDD 3,4 3,{}\n", top - 1));
    expect_source_error(&format!("wire Metal2 VDD 3,4 3,{}\n", top), 3);
    expect_builds("pin A Metal2 3,1 3,6 input\n");
    expect_source_error("pin A Metal2 3,0 3,6 input\n", 3);

    // Metal3 on tracks 1 to 17, with the bias track kept for the bias net
    expect_builds("wire Metal3 A 1,1 12,1\n");
    expect_source_error("wire Metal3 A 1,0 12,0\n", 3);
    expect_builds("wire Metal3 A 1,17 12,17\n");
    expect_source_error("wire Metal3 A 1,18 12,18\n", 3);
    expect_source_error("wire Metal3 A 1,3 4,3\n", 3);
    expect_builds("wire Metal3 VBN 1,3 4,3\n");
    expect_source_error("via2 A 4,3\n", 3);
}

#[test]
fn metal2_on_the_cell_edge_fails() {
    expect_source_error("wire Metal2 A 0,4 0,8\n", 3);
    expect_source_error("via1 A 13,4\n", 3);
    expect_source_error("pin A Metal2 13,4 13,8 input\n", 3);
}

// Sizes on the 5 nm grid that are not multiples of 10 nm

fn off_grid(cell: &Cell) -> Vec<String> {
    cell.shapes
        .iter()
        .filter(|s| [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1].iter().any(|v| v % 5 != 0))
        .map(|s| format!("{} {:?}", s.layer, s.rect))
        .collect()
}

#[test]
fn odd_widths_stay_on_the_grid() {
    let cell = build_probe("row pair sg13_lv_nmos w=1.005 l=0.13 col=2 gate=above:6 : A B C\n").unwrap();
    let off = off_grid(&cell);
    assert!(off.is_empty(), "off the grid:\n{}", off.join("\n"));
}

#[test]
fn odd_lengths_stay_on_the_grid() {
    let cell = build_probe("row pair sg13_lv_nmos w=1.00 l=0.135 col=2 gate=above:6 : A B C\n").unwrap();
    let gates: Vec<Nm> = cell
        .on("GatPoly.drawing")
        .filter(|s| s.rect.height() > s.rect.width())
        .map(|s| s.rect.width())
        .collect();
    println!("  gate widths {:?} nm", gates);
    assert!(gates.iter().all(|&w| w == 135), "gates drawn {:?} nm for l=0.135", gates);
    let off = off_grid(&cell);
    assert!(off.is_empty(), "off the grid:\n{}", off.join("\n"));
}

// Router clearance

/// Spacing rules of one routing metal from the kit's deck, in nm.
struct Spacing {
    layer: &'static str,
    rule: &'static str,
    space: Nm,
    wide_rule: &'static str,
    wide_space: Nm,
    wide_width: Nm,
    run: Nm,
}

fn spacings(kit: &Kit) -> Vec<Spacing> {
    let read = |layer: &'static str, prefix: &'static str| {
        let rule = |suffix: &str| kit.rules.nm(&format!("{}_{}", prefix, suffix)).unwrap();
        Spacing {
            layer,
            rule: if prefix == "M1" { "M1.b" } else { "Mn.b" },
            space: rule("b"),
            wide_rule: if prefix == "M1" { "M1.e" } else { "Mn.e" },
            wide_space: rule("e"),
            wide_width: rule("e_w"),
            run: rule("e_cr"),
        }
    };
    vec![read("Metal1.drawing", "M1"), read("Metal2.drawing", "Mn"), read("Metal3.drawing", "Mn")]
}

/// Gaps between two rectangles along x and y; both are zero when they touch or overlap.
fn separation(a: &Rect, b: &Rect) -> (Nm, Nm) {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    (dx, dy)
}

fn distance(a: &Rect, b: &Rect) -> f64 {
    let (dx, dy) = separation(a, b);
    ((dx * dx + dy * dy) as f64).sqrt()
}

fn touches(a: &Rect, b: &Rect) -> bool {
    separation(a, b) == (0, 0)
}

/// The rule two shapes of different nets break, if any. The basic space is measured
/// corner to corner; the wide space applies where a shape wider than the wide width
/// faces the other over a run longer than the rule's run length.
fn spacing_error(rules: &Spacing, a: &Rect, b: &Rect) -> Option<String> {
    let (dx, dy) = separation(a, b);
    if dx == 0 && dy == 0 {
        return Some("touches".into());
    }
    if dx * dx + dy * dy < rules.space * rules.space {
        return Some(format!("{} um apart, under {} {} um", um(distance(a, b).round() as Nm), rules.rule, um(rules.space)));
    }
    let wide = [a, b].iter().any(|r| r.width().min(r.height()) > rules.wide_width);
    let run_x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let run_y = a.y1.min(b.y1) - a.y0.max(b.y0);
    let facing = (run_x > rules.run && dy < rules.wide_space) || (run_y > rules.run && dx < rules.wide_space);
    if wide && facing {
        return Some(format!("{} um apart beside wide metal, under {} {} um", um(dx.max(dy)), rules.wide_rule, um(rules.wide_space)));
    }
    None
}

fn net_name(shape: &Shape) -> &str {
    shape.net.as_deref().unwrap_or("(none)")
}

/// Every pair of shapes of different nets on the given metals that breaks a spacing rule.
fn spacing_violations(cell: &Cell, rules: &[Spacing]) -> Vec<String> {
    let mut found = Vec::new();
    let mut pairs = 0;
    for rules in rules {
        let shapes: Vec<&Shape> = cell.on(rules.layer).collect();
        for (k, a) in shapes.iter().enumerate() {
            for b in &shapes[k + 1..] {
                if a.net == b.net {
                    continue;
                }
                pairs += 1;
                if let Some(why) = spacing_error(rules, &a.rect, &b.rect) {
                    found.push(format!("{} {} {:?} and {} {:?}: {}", rules.layer, net_name(a), a.rect, net_name(b), b.rect, why));
                }
            }
        }
    }
    println!("  {} pairs of different nets checked", pairs);
    found
}

/// The grid node a shape is centred on.
fn node_of(rect: &Rect, kit: &Kit) -> (i32, i32) {
    let (x_pitch, y_pitch) = (kit.tech.pitch("Metal2").unwrap(), kit.tech.pitch("Metal1").unwrap());
    let (x, y) = ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2);
    assert!(x % x_pitch == 0 && y % y_pitch == 0, "{:?} is not centred on a grid node", rect);
    ((x / x_pitch) as i32, (y / y_pitch) as i32)
}

/// Whether a net's metal and cuts form one piece, joined where shapes touch on one
/// layer and where a cut touches the metals above and below it.
fn is_one_piece(cell: &Cell, net: &str) -> bool {
    let layers = ["Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing"];
    let shapes: Vec<(usize, Rect)> = cell
        .shapes
        .iter()
        .filter(|s| s.net.as_deref() == Some(net))
        .filter_map(|s| layers.iter().position(|l| *l == s.layer).map(|level| (level, s.rect)))
        .collect();
    let mut group: Vec<usize> = (0..shapes.len()).collect();
    fn root(group: &mut [usize], k: usize) -> usize {
        let mut k = k;
        while group[k] != k {
            group[k] = group[group[k]];
            k = group[k];
        }
        k
    }
    for a in 0..shapes.len() {
        for b in a + 1..shapes.len() {
            let ((level_a, rect_a), (level_b, rect_b)) = (shapes[a], shapes[b]);
            if level_a.abs_diff(level_b) <= 1 && touches(&rect_a, &rect_b) {
                let (root_a, root_b) = (root(&mut group, a), root(&mut group, b));
                group[root_a] = root_b;
            }
        }
    }
    let roots: std::collections::BTreeSet<usize> = (0..shapes.len()).map(|k| root(&mut group, k)).collect();
    !shapes.is_empty() && roots.len() == 1
}

#[test]
fn router_clearance_holds_beside_a_foreign_via_pad() {
    let kit = kit();
    let stick = Stick::load(&project_root().join("tests/cases/router/via_pad.stk")).expect("via_pad parses");
    let cell = build(&stick, &template(), &kit).unwrap_or_else(|e| panic!("via_pad does not build: {}", e));
    println!("  via_pad: {:?}", cell.routing);

    // Find B's via and the crossings next to it
    let foreign: Vec<(i32, i32)> =
        cell.on("Via1.drawing").filter(|s| s.net.as_deref() == Some("B")).map(|s| node_of(&s.rect, &kit)).collect();
    assert_eq!(foreign.len(), 1, "net B has one Via1");
    let (x, y) = foreign[0];
    let beside = [(x, y - 1), (x, y + 1), (x - 1, y), (x + 1, y)];
    println!("  B's Via1 at {},{}", x, y);

    // Keep every via of A off those crossings
    let vias: Vec<(&str, (i32, i32))> = cell
        .shapes
        .iter()
        .filter(|s| (s.layer == "Via1.drawing" || s.layer == "Via2.drawing") && s.net.as_deref() == Some("A"))
        .map(|s| (s.layer, node_of(&s.rect, &kit)))
        .collect();
    for (layer, (vx, vy)) in &vias {
        println!("  A: {} at {},{}", layer, vx, vy);
    }
    assert!(!vias.is_empty(), "net A joins Metal2 to Metal1 without a via");
    for (layer, at) in &vias {
        assert!(!beside.contains(at), "A's {} at {},{} is one crossing from B's Via1 at {},{}", layer, at.0, at.1, x, y);
    }

    // Check the spacing of every pair of nets on Metal1 and Metal2
    let rules = spacings(&kit);
    let violations = spacing_violations(&cell, &rules[..2]);
    for violation in &violations {
        println!("  {}", violation);
    }
    assert!(violations.is_empty(), "{} spacing errors", violations.len());

    // Check that A's route joins its stub and its pin
    let routed = cell.routing.as_ref().expect("routing report");
    assert!(routed.nets >= 1 && routed.vias >= 1, "{:?}", routed);
    assert!(is_one_piece(&cell, "A"), "net A is not one piece");
    println!("  net A is one piece with {} vias", vias.len());
}

/// A shape as a via pad on its grid node, or as a rectangle in um.
fn place(shape: &Shape, kit: &Kit) -> String {
    let layer = shape.layer.trim_end_matches(".drawing");
    let r = shape.rect;
    let (x_pitch, y_pitch) = (kit.tech.pitch("Metal2").unwrap(), kit.tech.pitch("Metal1").unwrap());
    let (x, y) = ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2);
    let pad = kit.rules.nm("V1_a").unwrap() + 2 * kit.rules.nm("V1_c1").unwrap();
    if r.width() == pad && r.height() == pad && x % x_pitch == 0 && y % y_pitch == 0 {
        format!("{} pad at {},{}", layer, x / x_pitch, y / y_pitch)
    } else {
        format!("{} x {} to {}, y {} to {} um", layer, um(r.x0), um(r.x1), um(r.y0), um(r.y1))
    }
}

#[test]
fn a_library_cell_routes_at_exactly_the_clearance() {
    let kit = kit();
    let cell = buffer();
    let rules = spacings(&kit);
    let (x_pitch, y_pitch) = (kit.tech.pitch("Metal2").unwrap(), kit.tech.pitch("Metal1").unwrap());

    // Check the spacing of every pair of nets on the three metals
    let violations = spacing_violations(&cell, &rules);
    for violation in &violations {
        println!("  {}", violation);
    }
    assert!(violations.is_empty(), "{} spacing errors in scl_buf_x1", violations.len());

    // Take the shapes drawn after the last pin, which the router placed
    let last_pin = cell.shapes.iter().rposition(|s| s.layer.ends_with(".pin")).expect("scl_buf_x1 has pins");
    let routed: Vec<&Shape> = cell.shapes[last_pin + 1..].iter().filter(|s| rules.iter().any(|r| r.layer == s.layer)).collect();
    println!("  {} routed metal shapes", routed.len());

    // Move each routed shape one grid step, and keep the moves that come closer to
    // another net's shape and break its spacing without touching any shape of another net
    let mut found = Vec::new();
    for shape in &routed {
        let layer_rules = rules.iter().find(|r| r.layer == shape.layer).unwrap();
        let others: Vec<&Shape> = cell.on(shape.layer).filter(|o| o.net != shape.net).collect();
        for (dx, dy, direction) in [(x_pitch, 0, "right"), (-x_pitch, 0, "left"), (0, y_pitch, "up"), (0, -y_pitch, "down")] {
            let r = shape.rect;
            let moved = Rect::new(r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);
            if others.iter().any(|o| touches(&moved, &o.rect)) {
                continue;
            }
            let nearest = others
                .iter()
                .filter(|o| distance(&moved, &o.rect) < distance(&r, &o.rect))
                .filter_map(|o| spacing_error(layer_rules, &moved, &o.rect).map(|why| (distance(&moved, &o.rect), o, why)))
                .min_by(|a, b| a.0.total_cmp(&b.0));
            if let Some((_, other, why)) = nearest {
                found.push(format!(
                    "{} {} one step {}: {}, from {} {}",
                    net_name(shape),
                    place(shape, &kit),
                    direction,
                    why,
                    net_name(other),
                    place(other, &kit)
                ));
            }
        }
    }
    println!("  {} routed shapes and steps at exactly the clearance:", found.len());
    for line in &found {
        println!("    {}", line);
    }
    assert!(!found.is_empty(), "no routed shape of scl_buf_x1 sits at exactly the clearance");
}

// Resistors

#[test]
fn a_resistor_draws_its_body_and_heads() {
    let cell = build_probe("res r1 rppd w=0.50 l=2.80 col=3 track=3 : A B\n").expect("resistor builds");
    let body: Vec<Rect> = cell.on("PolyRes.drawing").map(|s| s.rect).collect();
    assert_eq!(body, vec![Rect::new(1440 + 280, 1260 - 250, 1440 + 280 + 2800, 1260 + 250)]);
    let block: Vec<Rect> = cell.on("SalBlock.drawing").map(|s| s.rect).collect();
    assert_eq!(block, vec![Rect::new(1720, 810, 4520, 1710)]);
    let contacts: Vec<Rect> = cell.on("Cont.drawing").filter(|s| s.net.as_deref() == Some("A") || s.net.as_deref() == Some("B")).map(|s| s.rect).collect();
    assert_eq!(contacts.len(), 2);
    for contact in &contacts {
        let gap = (contact.x0 - body[0].x1).max(body[0].x0 - contact.x1);
        println!("  contact {:?} is {} nm from the body", contact, gap);
        assert_eq!(gap, 200, "SalBlock to Cont must be exactly Rppd.c");
    }
}

#[test]
fn a_resistor_length_off_the_grid_fails() {
    expect_builds("res r1 rppd w=0.50 l=2.80 col=3 track=3 : A B\n");
    expect_source_error("res r1 rppd w=0.50 l=2.805 col=3 track=3 : A B\n", 3);
    expect_source_error("res r1 rppd w=0.50 l=2.40 col=3 track=3 : A B\n", 3);
    expect_source_error("res r1 rppd w=0.495 l=2.80 col=3 track=3 : A B\n", 3);
}

#[test]
fn a_resistor_keeps_its_implant_block_off_the_rings() {
    expect_builds("res r1 rppd w=0.50 l=2.80 col=3 track=3 : A B\n");
    expect_builds("res r1 rppd w=0.50 l=2.80 col=3 track=5 : A B\n");
    expect_source_error("res r1 rppd w=0.50 l=2.80 col=3 track=2 : A B\n", 3);
    expect_source_error("res r1 rppd w=0.50 l=2.80 col=3 track=6 : A B\n", 3);
    expect_source_error("res r1 rppd w=0.50 l=2.80 col=2 track=3 : A B\n", 3);
    expect_source_error("res r1 rppd w=0.50 l=2.80 col=4 track=3 : A B\n", 3);
}

/// The widest resistor on a PMOS track whose SalBlock keeps Sal.d from both ntap1 strips.
fn widest_on_pmos_track(kit: &Kit, template: &Template, track: i32) -> Nm {
    let y = track as Nm * kit.tech.pitch("Metal1").unwrap();
    let below = zrs_rules::um_to_nm(template.stack.ntap_bottom[1]);
    let above = zrs_rules::um_to_nm(template.stack.ntap_top[0]);
    let keep = kit.rules.nm("Sal_d").unwrap() + kit.rules.nm("Sal_c").unwrap();
    2 * (y - below - keep).min(above - keep - y)
}

#[test]
fn a_resistor_builds_on_every_pmos_track() {
    for track in 12..=16 {
        let body = format!("res r1 rppd w=0.50 l=2.80 col=3 track={} : A B\n", track);
        let cell = build_probe(&body).unwrap_or_else(|e| panic!("track {}: {}", track, e));

        // The PMOS implant is drawn for the resistor alone and encloses its pSD and EXTBlock
        let implants: Vec<Rect> = cell.on("pSD.drawing").map(|s| s.rect).collect();
        let region = region(&template(), Device::Pmos);
        let implant = implants
            .iter()
            .find(|r| r.y0 <= region.y0 && r.y1 >= region.y1)
            .unwrap_or_else(|| panic!("track {}: no PMOS implant", track));
        for layer in ["pSD.drawing", "EXTBlock.drawing", "SalBlock.drawing", "GatPoly.drawing"] {
            for shape in cell.on(layer).filter(|s| s.rect.y0 > region.y0 - 1000) {
                assert!(implant.contains(&shape.rect), "track {}: {} {:?} leaves the PMOS implant {:?}", track, layer, shape.rect, implant);
            }
        }
    }
}

#[test]
fn a_resistor_keeps_its_salblock_off_the_ntap_ring() {
    let (kit, template) = (kit(), template());
    for track in [12, 16] {
        let widest = widest_on_pmos_track(&kit, &template, track);
        println!("  track {}: widest resistor {} nm", track, widest);
        expect_builds(&format!("res r1 rppd w={} l=2.80 col=3 track={} : A B\n", um(widest), track));
        let message = expect_source_error(&format!("res r1 rppd w={} l=2.80 col=3 track={} : A B\n", um(widest + 10), track), 3);
        assert!(message.contains("Sal_d") && message.contains("ntap1 ring"), "{}", message);
    }
}

#[test]
fn a_resistor_stays_inside_the_pmos_implant() {
    expect_builds("res r1 rppd w=0.50 l=2.80 col=2 track=14 : A B\n");
    expect_builds("res r1 rppd w=0.50 l=2.80 col=4 track=14 : A B\n");
    for body in [
        "res r1 rppd w=0.50 l=2.80 col=1 track=14 : A B\n",
        "res r1 rppd w=0.50 l=2.80 col=5 track=14 : A B\n",
        "res r1 rppd w=1.00 l=2.80 col=3 track=12 : A B\n",
        "res r1 rppd w=1.00 l=2.80 col=3 track=16 : A B\n",
    ] {
        let message = expect_source_error(body, 3);
        assert!(message.contains("outside the PMOS implant"), "{}", message);
    }
}

#[test]
fn a_resistor_between_the_regions_fails() {
    for track in [1, 7, 8, 11, 17] {
        let message = expect_source_error(&format!("res r1 rppd w=0.50 l=2.80 col=3 track={} : A B\n", track), 3);
        assert!(message.contains("lies in neither device region"), "{}", message);
    }
}

/// A resistor on track 16 and a PMOS row under it, its gate contacts on track 12.
fn row_under_track_16(resistor_width: Nm, row_width: Nm) -> String {
    format!(
        "res r1 rppd w={} l=2.80 col=3 track=16 : A B\nrow p sg13_lv_pmos w={} l=0.50 col=3 gate=below:12 : C D E\n",
        um(resistor_width),
        um(row_width)
    )
}

#[test]
fn a_pmos_row_fits_under_a_resistor_at_the_salblock_space() {
    let kit = kit();
    let limits = Limits::read(&kit);
    let space = kit.rules.nm("Sal_d").unwrap();
    let resistor_width = kit.rules.nm("Rppd_a").unwrap();

    // The row's gate endcap faces the SalBlock, which reaches Sal.c under the resistor's poly
    let block_low = 16 * limits.m1_pitch - resistor_width / 2 - kit.rules.nm("Sal_c").unwrap();
    let widest = block_low - space - limits.endcap - (12 * limits.m1_pitch + limits.head_offset);
    println!("  widest PMOS row under track 16: {} nm", widest);
    expect_builds(&row_under_track_16(resistor_width, widest));
    let message = expect_source_error(&row_under_track_16(resistor_width, widest + 5), 3);
    assert!(message.contains("resistor r1 is too close to row p (line 4)") && message.contains("Sal_d"), "{}", message);
}

#[test]
fn an_nmos_row_fits_over_and_under_a_resistor() {
    expect_builds("res r1 rppd w=0.50 l=2.80 col=3 track=3 : A B\nrow n sg13_lv_nmos w=0.30 l=0.50 col=3 gate=below:5 : C D E\n");
    expect_builds("res r1 rppd w=0.50 l=2.80 col=3 track=5 : A B\nrow n sg13_lv_nmos w=0.30 l=0.50 col=3 gate=above:3 : C D E\n");

    // With its gate on the far side the row's endcap comes too close to the SalBlock
    let message = expect_source_error("res r1 rppd w=0.50 l=2.80 col=3 track=3 : A B\nrow n sg13_lv_nmos w=0.30 l=0.50 col=3 gate=above:6 : C D E\n", 3);
    assert!(message.contains("resistor r1 is too close to row n (line 4)"), "{}", message);
    let message = expect_source_error("res r1 rppd w=0.50 l=2.80 col=3 track=3 : A B\nrow n sg13_lv_nmos w=1.60 l=0.50 col=3 gate=above:6 : C D E\n", 3);
    assert!(message.contains("resistor r1 overlaps row n (line 4)"), "{}", message);
}

#[test]
fn every_resistor_layer_keeps_its_space_from_a_row() {
    let (kit, template) = (kit(), template());
    let body = format!("res r1 rppd w=0.50 l=2.80 col=3 track=3 : A B\n{}{}", nmos_row("a", 1000, 2, "above:6"), "row b sg13_lv_pmos w=0.50 l=0.50 col=2 gate=below:12 : P Q R\n");
    let stick = probe(&body);
    let drawer = draw::Drawer::new(&stick, &template, &kit).unwrap();
    let (resistor, nmos, pmos) = (&stick.resistors[0], &stick.rows[0], &stick.rows[1]);
    let square = |layer: &'static str, x: Nm, net: &str| Shape { layer, rect: Rect::new(x, 0, x + 200, 200), net: Some(net.into()) };
    let check = |mine: Shape, row: &Row, theirs: Vec<Shape>| drawer.check_resistor_clear(resistor, &[mine], &[(row, theirs)], &[]);

    // The resistor's shape to the right of the row's: at the space, 5 nm closer, and touching
    let pairs = [
        ("GatPoly.drawing", "GatPoly.drawing", "Gat_b"),
        ("GatPoly.drawing", "Activ.drawing", "Gat_d"),
        ("GatPoly.drawing", "Cont.drawing", "Cnt_f"),
        ("Cont.drawing", "Activ.drawing", "Cnt_e"),
        ("Cont.drawing", "Cont.drawing", "Cnt_b"),
        ("SalBlock.drawing", "Activ.drawing", "Sal_d"),
        ("SalBlock.drawing", "GatPoly.drawing", "Sal_d"),
        ("SalBlock.drawing", "Cont.drawing", "Sal_e"),
        ("Metal1.drawing", "Metal1.drawing", "M1_b"),
        ("pSD.drawing", "Activ.drawing", "pSD_d"),
    ];
    for (mine, theirs, rule) in pairs {
        let space = kit.rules.nm(rule).unwrap();
        println!("  {} to {}: {} nm ({})", mine, theirs, space, rule);
        check(square(mine, 200 + space, "B"), nmos, vec![square(theirs, 0, "A")]).unwrap_or_else(|e| panic!("{} at {} nm: {}", rule, space, e));
        match check(square(mine, 195 + space, "B"), nmos, vec![square(theirs, 0, "A")]) {
            Err(LayoutError::Source { line: 3, message }) => assert!(message.contains(rule) && message.contains("row a (line 4)"), "{}", message),
            other => panic!("{} at {} nm: {:?}", rule, space - 5, other.map(|_| ())),
        }
        match check(square(mine, 200, "B"), nmos, vec![square(theirs, 0, "A")]) {
            Err(LayoutError::Source { line: 3, message }) => assert!(message.contains("resistor r1 overlaps row a (line 4)"), "{}", message),
            other => panic!("{} touching: {:?}", rule, other.map(|_| ())),
        }
    }

    // pSD keeps pSD.j from an NFET gate, the part of its poly over Activ
    let space = kit.rules.nm("pSD_j").unwrap();
    let gate = || vec![square("Activ.drawing", 0, "A"), Shape { layer: "GatPoly.drawing", rect: Rect::new(50, -100, 150, 300), net: Some("G".into()) }];
    let above = |gap: Nm| Shape { layer: "pSD.drawing", rect: Rect::new(50, 200 + gap, 150, 400 + gap), net: None };
    println!("  pSD.drawing to NFET gate: {} nm (pSD_j)", space);
    check(above(space), nmos, gate()).unwrap_or_else(|e| panic!("pSD_j at {} nm: {}", space, e));
    match check(above(space - 5), nmos, gate()) {
        Err(LayoutError::Source { line: 3, message }) => assert!(message.contains("NFET gate") && message.contains("pSD_j"), "{}", message),
        other => panic!("pSD_j at {} nm: {:?}", space - 5, other.map(|_| ())),
    }

    // A PMOS row lies in pSD, so pSD may come as close to it as it likes
    check(square("pSD.drawing", 200, "B"), pmos, gate()).expect("pSD over a PMOS row");

    // Metal1 of one net may meet, the router joins it
    check(square("Metal1.drawing", 100, "A"), nmos, vec![square("Metal1.drawing", 0, "A")]).expect("Metal1 of one net");
}

#[test]
fn a_resistor_keeps_its_space_from_an_earlier_resistor() {
    let kit = kit();
    let limits = Limits::read(&kit);
    let space = kit.rules.nm("Gat_b").unwrap();

    // End to end on one track, one column apart, the heads' poly lies Gat.b apart
    let gap = limits.m2_pitch - 2 * limits.head_half;
    println!("  heads one column apart leave {} nm of GatPoly, {} nm needed", gap, space);
    assert!(gap >= space);
    expect_builds("res r1 rppd w=0.50 l=0.88 col=2 track=14 : A B\nres r2 rppd w=0.50 l=0.88 col=6 track=14 : B C\n");
    let message = expect_source_error("res r1 rppd w=0.50 l=0.88 col=2 track=14 : A B\nres r2 rppd w=0.50 l=0.88 col=5 track=14 : B C\n", 4);
    assert!(message.contains("resistor r2 overlaps resistor r1 (line 3)"), "{}", message);

    // On neighbouring tracks the poly overlaps, two tracks apart it clears
    expect_builds("res r1 rppd w=0.50 l=2.80 col=3 track=12 : A B\nres r2 rppd w=0.50 l=2.80 col=3 track=14 : C D\n");
    let message = expect_source_error("res r1 rppd w=0.50 l=2.80 col=3 track=12 : A B\nres r2 rppd w=0.50 l=2.80 col=3 track=13 : C D\n", 4);
    assert!(message.contains("resistor r2 overlaps resistor r1 (line 3)"), "{}", message);

    // Heads of different nets one column apart break M1.b
    let message = expect_source_error("res r1 rppd w=0.50 l=0.88 col=2 track=14 : A B\nres r2 rppd w=0.50 l=0.88 col=6 track=14 : C D\n", 4);
    assert!(message.contains("too close to resistor r1 (line 3)") && message.contains("M1_b"), "{}", message);
}

#[test]
fn a_resistor_keeps_its_salblock_from_another_resistor() {
    let (kit, template) = (kit(), template());
    let stick = probe("res r1 rppd w=0.50 l=2.80 col=3 track=12 : A B\nres r2 rppd w=0.50 l=2.80 col=3 track=14 : C D\n");
    let drawer = draw::Drawer::new(&stick, &template, &kit).unwrap();
    let (first, second) = (&stick.resistors[0], &stick.resistors[1]);
    let shape = |layer: &'static str, rect: Rect| Shape { layer, rect, net: None };
    let check = |mine: Vec<Shape>, theirs: Vec<Shape>| drawer.check_resistor_clear(second, &mine, &[], &[(first, theirs)]);
    let expect_short = |result: Result<(), LayoutError>, rule: &str| match result {
        Err(LayoutError::Source { line: 4, message }) => {
            assert!(message.contains("resistor r2 is too close to resistor r1 (line 3)") && message.contains(rule), "{}", message)
        }
        other => panic!("{}: {:?}", rule, other.map(|_| ())),
    };

    // SalBlocks that meet merge, and apart they keep Sal.b
    let space = kit.rules.nm("Sal_b").unwrap();
    let block = |y: Nm| shape("SalBlock.drawing", Rect::new(0, y, 1000, y + 900));
    println!("  SalBlock to SalBlock: {} nm (Sal_b)", space);
    check(vec![block(900 + space)], vec![block(0)]).unwrap_or_else(|e| panic!("Sal_b at {} nm: {}", space, e));
    expect_short(check(vec![block(895 + space)], vec![block(0)]), "Sal_b");
    check(vec![block(800)], vec![block(0)]).expect("overlapping SalBlocks merge");

    // A head faces the other's SalBlock only within its span in x
    let space = kit.rules.nm("Sal_d").unwrap();
    let poly = || vec![shape("GatPoly.drawing", Rect::new(0, 0, 1430, 500)), shape("PolyRes.drawing", Rect::new(0, 0, 1000, 500))];
    let over = |x0: Nm, gap: Nm| vec![shape("SalBlock.drawing", Rect::new(x0, 500 + gap, 3000, 1400 + gap))];
    println!("  SalBlock to head: {} nm (Sal_d)", space);
    let beside = |x1: Nm, gap: Nm| vec![shape("SalBlock.drawing", Rect::new(-2000, 500 + gap, x1, 1400 + gap))];
    println!("  SalBlock to head: {} nm (Sal_d)", space);
    check(over(1200, space), poly()).unwrap_or_else(|e| panic!("Sal_d at {} nm: {}", space, e));
    expect_short(check(over(1200, space - 5), poly()), "Sal_d");
    check(over(1430, space - 60), poly()).expect("a SalBlock that starts where the head ends");
    expect_short(check(over(1425, space - 60), poly()), "Sal_d");
    check(beside(1000, space - 60), poly()).expect("a SalBlock that ends where the body ends");
    expect_short(check(beside(1005, space - 60), poly()), "Sal_d");
}

#[test]
fn a_folded_divider_builds_and_routes() {
    let stick = Stick::load(&project_root().join("tests/cases/stick/resistors_folded.stk")).expect("resistors_folded parses");
    let cell = build(&stick, &template(), &kit()).unwrap_or_else(|e| panic!("resistors_folded does not build: {}", e));
    println!("  resistors_folded: {:?}", cell.routing);
    for net in ["MID", "HIGH", "VREF", "LOW", "OUT"] {
        assert!(is_one_piece(&cell, net), "net {} is not one piece", net);
    }
    assert_eq!(cell.on("PolyRes.drawing").count(), 5);
}

#[test]
fn a_divider_too_close_to_a_row_or_a_head_fails_with_both_names() {
    let cases = [
        ("resistor_row_too_close", 10, "resistor bottom is too close to row sense (line 13)"),
        ("resistor_head_under_salblock", 7, "resistor middle is too close to resistor top (line 6)"),
    ];
    for (case, line, needle) in cases {
        let stick = Stick::load(&project_root().join(format!("tests/cases/stick/{}.stk", case))).expect("case parses");
        match build(&stick, &template(), &kit()) {
            Err(LayoutError::Source { line: found, message }) => {
                println!("  {}:{}: {}", case, found, message);
                assert_eq!(found, line, "{}", message);
                assert!(message.contains(needle) && message.contains("Sal_d"), "{}", message);
            }
            Err(other) => panic!("{}: {}", case, other),
            Ok(_) => panic!("{} builds", case),
        }
    }
}

// Rows that meet or come too close

/// An NMOS row on its own nets, so that nothing needs routing.
fn nmos_row(name: &str, width: Nm, column: i32, gate: &str) -> String {
    let nets: Vec<String> = (1..=3).map(|k| format!("{}{}", name.to_uppercase(), k)).collect();
    format!("row {} sg13_lv_nmos w={} l=0.13 col={} gate={} : {}\n", name, um(width), column, gate, nets.join(" "))
}

fn expect_too_close(body: &str, line: usize, named: &str, rule: &str) {
    let message = expect_source_error(body, line);
    assert!(message.contains(named), "message lacks '{}': {}", named, message);
    assert!(message.contains("too close") && message.contains(rule), "message lacks {}: {}", rule, message);
}

#[test]
fn overlapping_rows_fail_on_the_later_line() {
    let first = "row a sg13_lv_nmos w=1.00 l=0.13 col=2 gate=above:6 : A B C\n";
    let same = "row b sg13_lv_nmos w=1.00 l=0.13 col=2 gate=above:6 : A B C\n";
    let other = "row b sg13_lv_nmos w=1.00 l=0.13 col=4 gate=above:6 : D E F\n";
    for second in [same, other] {
        let message = expect_source_error(&format!("{}{}", first, second), 4);
        assert!(message.contains("row b overlaps row a (line 3)"), "{}", message);
    }

    // Listed the other way round, the later row is the one refused
    let message = expect_source_error(&format!("{}\n{}", other, first), 5);
    assert!(message.contains("row a overlaps row b (line 3)"), "{}", message);
}

#[test]
fn rows_side_by_side_at_the_activ_space() {
    let kit = kit();
    let limits = Limits::read(&kit);
    let space = kit.rules.nm("Act_b").unwrap();
    let reach = limits.contact / 2 + limits.contact_in_active;

    // Row a's last column is 4, so b's first column sets the Activ gap
    let clear = 4 + ((space + 2 * reach + limits.m2_pitch - 1) / limits.m2_pitch) as i32;
    println!("  first clear column {}", clear);
    let a = nmos_row("a", 1000, 2, "above:6");
    expect_builds(&format!("{}{}", a, nmos_row("b", 1000, clear, "above:6")));
    expect_too_close(&format!("{}{}", a, nmos_row("b", 1000, clear - 1, "above:6")), 4, "row b is too close to row a (line 3)", "Act_b");
    expect_too_close(&format!("{}{}", nmos_row("b", 1000, clear - 1, "above:6"), a), 4, "row a is too close to row b (line 3)", "Act_b");
}

#[test]
fn rows_corner_to_corner_at_the_activ_space() {
    let kit = kit();
    let limits = Limits::read(&kit);
    let space = kit.rules.nm("Act_b").unwrap();
    let reach = limits.contact / 2 + limits.contact_in_active;

    // Row b starts one column past a's last and lies below it: the least gap in y on the 5 nm grid
    let dx = limits.m2_pitch - 2 * reach;
    let mut dy = 0;
    while dx * dx + dy * dy < space * space {
        dy += 5;
    }
    let upper = 600;
    let lower = |dy: Nm| 4 * limits.m1_pitch - 2 * limits.head_offset - upper - dy;
    println!("  dx {} nm, least dy {} nm, lower row {} nm wide", dx, dy, lower(dy));
    let a = nmos_row("a", upper, 2, "above:6");
    let b = |dy: Nm| nmos_row("b", lower(dy), 5, "below:2");
    expect_builds(&format!("{}{}", a, b(dy)));
    expect_too_close(&format!("{}{}", a, b(dy - 5)), 4, "row b is too close to row a (line 3)", "Act_b");
    expect_too_close(&format!("{}{}", b(dy - 5), a), 4, "row a is too close to row b (line 3)", "Act_b");
}

#[test]
fn stacked_rows_at_the_poly_space() {
    let kit = kit();
    let limits = Limits::read(&kit);
    let space = kit.rules.nm("Gat_b").unwrap();

    // Row a's gate endcap faces b's from below, on the same columns
    let both = 4 * limits.m1_pitch - 2 * limits.head_offset - 2 * limits.endcap - space;
    let lower = both / 2 / 5 * 5;
    let upper = both - lower;
    println!("  widths {} and {} nm leave {} nm of GatPoly space", lower, upper, space);
    let a = |width: Nm| nmos_row("a", width, 2, "below:2");
    let b = |width: Nm| nmos_row("b", width, 2, "above:6");
    expect_builds(&format!("{}{}", a(lower), b(upper)));
    for (first, second) in [(a(lower + 5), b(upper)), (a(lower), b(upper + 5))] {
        expect_too_close(&format!("{}{}", first, second), 4, "row b is too close to row a (line 3)", "Gat_b");
        expect_too_close(&format!("{}{}", second, first), 4, "row a is too close to row b (line 3)", "Gat_b");
    }
}

#[test]
fn every_device_layer_keeps_its_space_from_another_row() {
    let (kit, template) = (kit(), template());
    let stick = probe(&format!("{}{}", nmos_row("a", 1000, 2, "above:6"), nmos_row("b", 1000, 8, "above:6")));
    let drawer = draw::Drawer::new(&stick, &template, &kit).unwrap();
    let (a, b) = (&stick.rows[0], &stick.rows[1]);
    let square = |layer: &'static str, x: Nm, net: &str| Shape { layer, rect: Rect::new(x, 0, x + 200, 200), net: Some(net.into()) };
    let check = |mine: Shape, theirs: Shape| drawer.check_clear(b, &[mine], &[(a, vec![theirs])]);

    // b's shape to the right of a's: at the space, 5 nm closer, and touching
    let pairs = [
        ("Activ.drawing", "Activ.drawing", "Act_b"),
        ("GatPoly.drawing", "GatPoly.drawing", "Gat_b"),
        ("GatPoly.drawing", "Activ.drawing", "Gat_d"),
        ("Activ.drawing", "GatPoly.drawing", "Gat_d"),
        ("Cont.drawing", "Cont.drawing", "Cnt_b"),
        ("Metal1.drawing", "Metal1.drawing", "M1_b"),
    ];
    for (mine, theirs, rule) in pairs {
        let space = kit.rules.nm(rule).unwrap();
        println!("  {} to {}: {} nm ({})", mine, theirs, space, rule);
        check(square(mine, 200 + space, "B"), square(theirs, 0, "A")).unwrap_or_else(|e| panic!("{} at {} nm: {}", rule, space, e));
        match check(square(mine, 195 + space, "B"), square(theirs, 0, "A")) {
            Err(LayoutError::Source { line: 4, message }) => assert!(message.contains(rule), "{}", message),
            other => panic!("{} at {} nm: {:?}", rule, space - 5, other.map(|_| ())),
        }
        match check(square(mine, 200, "B"), square(theirs, 0, "A")) {
            Err(LayoutError::Source { line: 4, message }) => assert!(message.contains("row b overlaps row a (line 3)"), "{}", message),
            other => panic!("{} touching: {:?}", rule, other.map(|_| ())),
        }
    }

    // Metal1 of one net may meet across rows, the router joins it
    check(square("Metal1.drawing", 200, "A"), square("Metal1.drawing", 0, "A")).expect("Metal1 of one net");
    check(square("Metal1.drawing", 100, "A"), square("Metal1.drawing", 0, "A")).expect("Metal1 of one net");
}

// Drain-bulk islands

const ISLAND: &str = "island load sg13_lv_pmos w=0.41 l=1.00 col=3 gate=below:2 tie=right : VDD VSS VI\n";

fn build_with(body: &str, kit: &Kit, template: &Template) -> Result<Cell, LayoutError> {
    build(&probe(body), template, kit)
}

fn island_well(cell: &Cell) -> Rect {
    let wells: Vec<Rect> = cell.on("NWell.drawing").filter(|s| s.net.as_deref() != Some("VDD")).map(|s| s.rect).collect();
    assert_eq!(wells.len(), 1, "one island");
    wells[0]
}

fn inside(cell: &Cell, layer: &str, area: &Rect) -> Vec<Rect> {
    cell.on(layer).filter(|s| area.contains(&s.rect)).map(|s| s.rect).collect()
}

#[test]
fn an_island_draws_its_well_implant_and_tie() {
    let (kit, template) = (kit(), template());
    let cell = build_probe(ISLAND).expect("the island builds");
    let rules = &kit.rules;
    let nm = |key: &str| rules.nm(key).unwrap();
    let plan = &template.island;
    let tied = 6 * 480;
    let tie = zrs_rules::um_to_nm(plan.tie_contact);

    // NWell in the template's band, enclosing the PMOS by NW_c and the tie by NW_e
    let well = island_well(&cell);
    let actives = inside(&cell, "Activ.drawing", &well);
    assert_eq!(actives.len(), 1);
    let active = actives[0];
    println!("  island NWell {:?}, Activ {:?}", well, active);
    assert_eq!((well.y0, well.y1), (900, 1980));
    assert_eq!((active.y0, active.y1), (1210, 1620), "against the span's bottom, under a gate below");
    assert_eq!(active.x0 - well.x0, nm("NW_c"));
    assert_eq!(active.x1, tied + tie + nm("Cnt_a") / 2 + nm("Cnt_c"));
    assert_eq!(well.x1 - active.x1, nm("NW_e"));
    assert_eq!(cell.on("NWell.drawing").find(|s| s.rect == well).unwrap().net.as_deref(), Some("VI"));

    // pSD stops at the tie, and the tie contact sits in its own Activ past it
    let implants = inside(&cell, "pSD.drawing", &well);
    assert_eq!(implants.len(), 1);
    assert_eq!(implants[0].x1, tied + zrs_rules::um_to_nm(plan.tie_implant));
    assert_eq!(implants[0].x0, active.x0 - nm("pSD_c"));
    let ties: Vec<Rect> = inside(&cell, "Cont.drawing", &well).into_iter().filter(|c| c.x0 > implants[0].x1).collect();
    assert_eq!(ties.len(), 1);
    assert_eq!((ties[0].x0 + ties[0].x1) / 2, tied + tie);
    assert!(ties[0].x1 + nm("Cnt_c") <= active.x1);

    // Metal1 of VI covers the tie contact
    assert!(cell.on("Metal1.drawing").any(|s| s.net.as_deref() == Some("VI") && s.rect.contains(&ties[0])));
}

#[test]
fn an_untied_island_has_no_ntap() {
    let cell = build_probe(&ISLAND.replace("tie=right", "tie=none")).expect("an untied island builds");
    let well = island_well(&cell);
    assert_eq!(cell.on("NWell.drawing").find(|s| s.rect == well).unwrap().net, None);
    let active = inside(&cell, "Activ.drawing", &well)[0];
    let implant = inside(&cell, "pSD.drawing", &well)[0];
    println!("  untied Activ {:?} inside pSD {:?}", active, implant);
    assert!(implant.contains(&active), "no Activ outside pSD, so no ntap");
    assert_eq!(active.x1, 6 * 480 + 150);
}

#[test]
fn an_island_wider_than_its_span_fails() {
    expect_builds(&ISLAND.replace("w=0.41", "w=0.46"));
    let message = expect_source_error(&ISLAND.replace("w=0.41", "w=0.465"), 3);
    assert!(message.contains("NW_c"), "{}", message);
}

#[test]
fn an_island_gate_within_cnt_e_of_its_diffusion_fails() {
    expect_builds(&ISLAND.replace("gate=below:2", "gate=above:5"));
    for gate in ["gate=above:4", "gate=below:3"] {
        let message = expect_source_error(&ISLAND.replace("gate=below:2", gate), 3);
        assert!(message.contains("Cnt_e"), "{}", message);
    }
}

#[test]
fn an_island_keeps_its_side_keep_from_the_cell_edges() {
    // The committed keep is half of NW_b1; move the template's keep around the drawn edge
    let kit = kit();
    let mut template = template();
    template.island.side = 0.98;
    build_with(ISLAND, &kit, &template).expect("the island at its keep builds");
    template.island.side = 0.985;
    match build_with(ISLAND, &kit, &template) {
        Err(LayoutError::Source { line: 3, message }) => assert!(message.contains("NW_b1"), "{}", message),
        other => panic!("expected a source error, got {:?}", other.map(|c| c.name)),
    }
    expect_source_error(&ISLAND.replace("col=3", "col=2"), 3);
}

/// The least distance between two rectangles, in nm.
fn apart(a: &Rect, b: &Rect) -> f64 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    ((dx * dx + dy * dy) as f64).sqrt()
}

/// Build with `key` at the measured gap and one grid step past it.
fn holds_at_and_fails_past(body: &str, key: &str, gap: f64, others: &[(&str, f64)], rule_name: &str) {
    let template = template();
    let mut kit = kit();
    for (other, value) in others {
        kit.rules = kit.rules.with(other, *value);
    }
    let base = kit.rules.clone();
    kit.rules = base.with(key, gap / 1000.0);
    if let Err(error) = build_with(body, &kit, &template) {
        panic!("{} at the gap of {} nm: {}", key, gap, error);
    }
    kit.rules = base.with(key, gap / 1000.0 + 0.005);
    match build_with(body, &kit, &template) {
        Err(LayoutError::Source { message, .. }) => {
            println!("  {} past {} nm: {}", key, gap, message);
            assert!(message.contains(rule_name), "{}", message);
        }
        other => panic!("{} past the gap: expected a source error, got {:?}", key, other.map(|c| c.name)),
    }
}

#[test]
fn an_island_keeps_nw_d_psd_d_and_psd_j_from_an_nmos_row() {
    let body = format!("{}row n sg13_lv_nmos w=0.50 l=0.13 col=9 gate=above:6 : VSS A VSS\n", ISLAND);
    let cell = build_probe(&body).expect("island and row build");
    let well = island_well(&cell);
    let implant = inside(&cell, "pSD.drawing", &well)[0];
    let row_active = cell.on("Activ.drawing").find(|s| s.net.is_none() && s.rect.x0 > well.x1).unwrap().rect;
    let gate = cell.on("GatPoly.drawing").filter(|s| s.net.as_deref() == Some("A")).map(|s| s.rect).find(|r| r.y0 < row_active.y1).unwrap();
    let gate = Rect::new(gate.x0, row_active.y0, gate.x1, row_active.y1);

    holds_at_and_fails_past(&body, "NW_d", apart(&well, &row_active), &[], "NW_d");
    holds_at_and_fails_past(&body, "pSD_d", apart(&implant, &row_active), &[("NW_d", 0.0)], "pSD_d");
    holds_at_and_fails_past(&body, "pSD_j", apart(&implant, &gate), &[("NW_d", 0.0), ("pSD_d", 0.0)], "pSD_j");
}

fn two_islands(second_drain: &str, second_tie: &str) -> Stick {
    let other = format!("island other sg13_lv_pmos w=0.41 l=1.00 col=13 gate=below:2 tie={} : {} VSS VDD\n", second_tie, second_drain);
    Stick::parse(&format!("cell probe\nsites 30\n{}{}", ISLAND, other), "probe.stk").expect("probe source parses")
}

/// The same two islands with the right one written first.
fn two_islands_reversed(second_drain: &str, second_tie: &str) -> Stick {
    let other = format!("island other sg13_lv_pmos w=0.41 l=1.00 col=13 gate=below:2 tie={} : {} VSS VDD\n", second_tie, second_drain);
    Stick::parse(&format!("cell probe\nsites 30\n{}{}", other, ISLAND), "probe.stk").expect("probe source parses")
}

/// Build two islands with `key` at their NWells' gap and one grid step past it.
fn islands_hold_at_and_fail_past(stick: &Stick, key: &str) {
    let template = template();
    let mut kit = kit();
    let cell = build(stick, &template, &kit).expect("two islands build");
    let wells: Vec<Rect> = cell.on("NWell.drawing").filter(|s| s.rect.y1 < 3000).map(|s| s.rect).collect();
    assert_eq!(wells.len(), 2);
    let gap = apart(&wells[0], &wells[1]);
    let base = kit.rules.clone();
    kit.rules = base.with(key, gap / 1000.0);
    build(stick, &template, &kit).unwrap_or_else(|e| panic!("{} at the gap of {} nm: {}", key, gap, e));
    kit.rules = base.with(key, gap / 1000.0 + 0.005);
    match build(stick, &template, &kit) {
        Err(LayoutError::Source { line: 4, message }) => {
            println!("  {} past {} nm: {}", key, gap, message);
            assert!(message.contains(key), "{}", message);
        }
        other => panic!("{} past the gap: expected a source error on line 4, got {:?}", key, other.map(|c| c.name)),
    }
}

#[test]
fn islands_keep_nw_b1_between_nets_and_nw_b_on_one_net() {
    islands_hold_at_and_fail_past(&two_islands("VI", "left"), "NW_b");
    islands_hold_at_and_fail_past(&two_islands("VO", "left"), "NW_b1");
    // An untied island is a net of its own
    islands_hold_at_and_fail_past(&two_islands("VI", "none"), "NW_b1");

    // The later island is refused whichever comes first
    islands_hold_at_and_fail_past(&two_islands_reversed("VI", "left"), "NW_b");
    islands_hold_at_and_fail_past(&two_islands_reversed("VO", "left"), "NW_b1");
}

#[test]
fn a_tie_under_psd_g_fails() {
    let plan = template().island;
    let reach = 80 + 70;
    let area = (zrs_rules::um_to_nm(plan.tie_contact) + reach - zrs_rules::um_to_nm(plan.tie_implant)) * 410;
    holds_at_and_fails_past(ISLAND, "pSD_g", area as f64 / 1000.0, &[], "pSD_g");
}

#[test]
fn an_island_over_a_row_is_an_overlap() {
    let body = format!("{}row n sg13_lv_nmos w=0.50 l=0.13 col=5 gate=above:6 : VSS A VSS\n", ISLAND);
    // Islands are placed after every row, so the island's line is named
    let message = expect_source_error(&body, 3);
    assert!(message.contains("overlaps"), "{}", message);
}

#[test]
fn island_geometry_places_the_diffusion_in_the_span() {
    let (kit, template) = (kit(), template());
    let stick = probe(ISLAND);
    let geometry = island_geometry(&stick.islands[0], &template, &kit).expect("island geometry");
    println!("  island Activ {:?}", geometry.active);
    assert_eq!((geometry.active.y0, geometry.active.y1), (1210, 1620));
    let above = probe(&ISLAND.replace("gate=below:2", "gate=above:5"));
    let geometry = island_geometry(&above.islands[0], &template, &kit).expect("island geometry");
    assert_eq!((geometry.active.y0, geometry.active.y1), (1260, 1670));
}

// Notches between shapes of one net

/// Gaps under the layer's space between two facing shapes of one net that its shapes
/// leave open, sampled on the 5 nm grid.
fn open_notches(cell: &Cell, rules: &Spacing) -> Vec<String> {
    let shapes: Vec<&Shape> = cell.on(rules.layer).filter(|s| s.net.is_some()).collect();
    let covered = |net: &Option<String>, x: Nm, y: Nm| {
        shapes.iter().any(|s| s.net == *net && s.rect.x0 <= x && x <= s.rect.x1 && s.rect.y0 <= y && y <= s.rect.y1)
    };
    let mut found = Vec::new();
    for (k, a) in shapes.iter().enumerate() {
        for b in &shapes[k + 1..] {
            if a.net != b.net {
                continue;
            }
            let (p, q) = (a.rect, b.rect);
            let x_gap = (q.x0 - p.x1).max(p.x0 - q.x1);
            let y_gap = (q.y0 - p.y1).max(p.y0 - q.y1);
            let gap = if x_gap < 0 && y_gap > 0 && y_gap < rules.space {
                Rect::new(p.x0.max(q.x0), p.y1.min(q.y1), p.x1.min(q.x1), p.y0.max(q.y0))
            } else if y_gap < 0 && x_gap > 0 && x_gap < rules.space {
                Rect::new(p.x1.min(q.x1), p.y0.max(q.y0), p.x0.max(q.x0), p.y1.min(q.y1))
            } else {
                continue;
            };
            let open = (gap.x0..=gap.x1)
                .step_by(5)
                .flat_map(|x| (gap.y0..=gap.y1).step_by(5).map(move |y| (x, y)))
                .find(|&(x, y)| !covered(&a.net, x, y));
            if let Some((x, y)) = open {
                found.push(format!("{} {} open at {} {} um between {:?} and {:?}", rules.layer, net_name(a), um(x), um(y), p, q));
            }
        }
    }
    found
}

#[test]
fn a_detour_to_a_metal3_pin_leaves_no_metal2_notch() {
    // The router's way from a Metal3 pin down to a contact on the same Metal1 track:
    // two Metal2 columns side by side, joined on Metal1 one track lower. Their pads face
    // at both ends, and the two fills between the pads face each other across a gap.
    let kit = kit();
    let body = "wire Metal1 A 5,5 6,5\nvia1 A 5,5\nvia1 A 6,5\nvia1 A 6,6\nvia2 A 5,6\n\
                wire Metal2 A 5,5 5,6\nwire Metal2 A 6,5 6,6\nwire Metal3 A 2,6 5,6\n";
    let cell = build_probe(body).unwrap_or_else(|e| panic!("detour does not build: {}", e));

    // Check every metal for a gap left open between shapes of one net
    let mut found = Vec::new();
    for rules in spacings(&kit) {
        found.extend(open_notches(&cell, &rules));
    }
    for line in &found {
        println!("  {}", line);
    }
    assert!(found.is_empty(), "{} notches left open", found.len());
    println!("  no notch left open on Metal1 to Metal3");
}

#[test]
fn the_router_reaches_a_metal3_pin_on_the_gate_track_without_a_notch() {
    // The pin lies over the gate contacts, so the route cannot stack its vias there
    let kit = kit();
    let stick = Stick::load(&project_root().join("tests/cases/router/metal3_pin.stk")).expect("metal3_pin parses");
    let cell = build(&stick, &template(), &kit).unwrap_or_else(|e| panic!("metal3_pin does not build: {}", e));
    println!("  metal3_pin: {:?}", cell.routing);
    assert!(is_one_piece(&cell, "B"), "net B is not one piece");

    // Check every metal for a gap left open between shapes of one net
    let mut found = Vec::new();
    for rules in spacings(&kit) {
        found.extend(open_notches(&cell, &rules));
    }
    for line in &found {
        println!("  {}", line);
    }
    assert!(found.is_empty(), "{} notches left open in metal3_pin", found.len());
    println!("  metal3_pin: net B is one piece and no notch is left open");
}
