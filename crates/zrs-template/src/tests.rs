// Slice template tests

use std::collections::BTreeSet;
use std::sync::OnceLock;

use super::*;

const COMMITTED: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../../template/slice.toml");

fn kit() -> &'static Kit {
    static KIT: OnceLock<Kit> = OnceLock::new();
    KIT.get_or_init(|| {
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        Kit::open(Path::new(&pdk_root), "ihp-sg13g2").expect("kit opens")
    })
}

fn committed() -> Template {
    Template::load(Path::new(COMMITTED)).expect("committed template loads")
}

fn committed_text() -> String {
    std::fs::read_to_string(COMMITTED).expect("committed template reads")
}

// Run the check and print what it finds
fn violations(template: &Template, rules: &Rules) -> Vec<Violation> {
    let found = check(template, rules, &kit().tech).expect("every rule key is present");
    for violation in &found {
        println!("  {}", violation);
    }
    found
}

fn keys(found: &[Violation]) -> BTreeSet<&str> {
    found.iter().map(|v| v.rule.as_str()).collect()
}

fn broken(template: &Template) -> BTreeSet<String> {
    keys(&violations(template, &kit().rules)).into_iter().map(String::from).collect()
}

fn broken_by(rules: &Rules) -> BTreeSet<String> {
    keys(&violations(&committed(), rules)).into_iter().map(String::from).collect()
}

fn set<const N: usize>(keys: [&str; N]) -> BTreeSet<String> {
    keys.into_iter().map(String::from).collect()
}

fn details<'a>(found: &'a [Violation], rule: &str) -> Vec<&'a str> {
    found.iter().filter(|v| v.rule == rule).map(|v| v.detail.as_str()).collect()
}

// Committed template

#[test]
fn committed_template_passes_every_check() {
    let found = committed().check(kit()).expect("every rule key is present");
    assert!(found.is_empty(), "{:?}", found);
}

#[test]
fn committed_stack_is_the_derived_stack() {
    let template = committed();
    let derived = derive_stack(&template, &kit().rules, &kit().tech).unwrap();
    let nm2 = |pair: [f64; 2]| pair.map(um_to_nm);
    assert_eq!(nm2(derived.ptap_bottom), nm2(template.stack.ptap_bottom));
    assert_eq!(nm2(derived.nmos), nm2(template.stack.nmos));
    assert_eq!(nm2(derived.ptap_top), nm2(template.stack.ptap_top));
    assert_eq!(um_to_nm(derived.nwell), um_to_nm(template.stack.nwell));
    assert_eq!(nm2(derived.ntap_bottom), nm2(template.stack.ntap_bottom));
    assert_eq!(nm2(derived.pmos), nm2(template.stack.pmos));
    assert_eq!(nm2(derived.ntap_top), nm2(template.stack.ntap_top));
    assert_eq!(derived.min_nmos, template.stack.min_nmos);
    assert_eq!(derived.min_pmos, template.stack.min_pmos);
}

#[test]
fn committed_island_is_the_derived_island() {
    let template = committed();
    let derived = derive_island(&template, &kit().rules, &kit().tech).unwrap();
    println!("  island {:?}", derived);
    let nm2 = |pair: [f64; 2]| pair.map(um_to_nm);
    assert_eq!(nm2(derived.nwell), nm2(template.island.nwell));
    assert_eq!(nm2(derived.pmos), nm2(template.island.pmos));
    assert_eq!(um_to_nm(derived.side), um_to_nm(template.island.side));
    assert_eq!(um_to_nm(derived.tie_implant), um_to_nm(template.island.tie_implant));
    assert_eq!(um_to_nm(derived.tie_contact), um_to_nm(template.island.tie_contact));
}

// Rails

#[test]
fn rail_under_its_current_width_breaks_rail_current() {
    let mut template = committed();
    template.rails.width = 0.595;
    assert_eq!(broken(&template), set(["rail_current"]));

    let mut template = committed();
    template.rails.current_ma = 0.605;
    assert_eq!(broken(&template), set(["rail_current"]));
}

#[test]
fn rail_wider_than_the_device_regions_allow_breaks_m1_b() {
    let mut template = committed();
    template.rails.width = 0.605;
    let found = violations(&template, &kit().rules);
    assert_eq!(keys(&found), BTreeSet::from(["M1_b"]));
    assert_eq!(details(&found, "M1_b").len(), 2, "both regions meet their rail");
}

// Metal1 and Metal3 tracks

#[test]
fn metal1_tracks_are_held_to_m1_e_at_both_rails() {
    for (tracks, rail) in [([1, 16], "VSS rail"), ([2, 17], "VDD rail")] {
        let mut template = committed();
        template.grid.metal1_tracks = tracks;
        let found = violations(&template, &kit().rules);
        assert_eq!(keys(&found), BTreeSet::from(["M1_e", "derived"]), "tracks {:?}", tracks);
        let spaces = details(&found, "M1_e");
        assert_eq!(spaces.len(), 1, "tracks {:?}: {:?}", tracks, spaces);
        assert!(spaces[0].contains(rail), "tracks {:?}: {}", tracks, spaces[0]);
    }
}

#[test]
fn metal3_tracks_are_held_to_mn_b_at_both_ends() {
    for (tracks, track) in [([0, 17], "track 0 "), ([1, 18], "track 18 ")] {
        let mut template = committed();
        template.grid.metal3_tracks = tracks;
        let found = violations(&template, &kit().rules);
        assert_eq!(keys(&found), BTreeSet::from(["Mn_b"]), "tracks {:?}", tracks);
        let spaces = details(&found, "Mn_b");
        assert_eq!(spaces.len(), 1, "tracks {:?}: {:?}", tracks, spaces);
        assert!(spaces[0].contains(track), "tracks {:?}: {}", tracks, spaces[0]);
    }
}

// Bias line

#[test]
fn bias_line_under_mn_a_breaks_mn_a() {
    let mut template = committed();
    assert_eq!(template.bias.width, 0.20);
    template.bias.width = 0.195;
    assert_eq!(broken(&template), set(["Mn_a"]));
}

// Guard ring

#[test]
fn ring_strip_too_narrow_for_a_contact_breaks_cnt_c() {
    let mut template = committed();
    assert_eq!(template.ring.strip, 0.30);
    template.ring.strip = 0.295;
    assert_eq!(broken(&template), set(["Cnt_c", "derived"]));
}

#[test]
fn ring_side_under_act_a_breaks_act_a() {
    assert!(broken_by(&kit().rules.with("Act_a", 0.30)).is_empty());
    assert_eq!(broken_by(&kit().rules.with("Act_a", 0.305)), set(["Act_a"]));
}

#[test]
fn ring_side_psd_under_psd_a_breaks_psd_a() {
    let mut template = committed();
    template.ring.side = 0.25;
    assert!(broken(&template).is_empty());
    template.ring.side = 0.245;
    assert_eq!(broken(&template), set(["pSD_a"]));
}

#[test]
fn ring_contact_psd_overlap_under_cnt_g2_breaks_cnt_g2() {
    // The island's tie also takes Cnt_g2, so look for the ring's own finding
    let ring = "pSD overlap of a ring contact";
    let found = violations(&committed(), &kit().rules.with("Cnt_g2", 0.10));
    assert!(!details(&found, "Cnt_g2").contains(&ring), "{:?}", found);
    let found = violations(&committed(), &kit().rules.with("Cnt_g2", 0.105));
    assert!(details(&found, "Cnt_g2").contains(&ring), "{:?}", found);
}

#[test]
fn ring_contact_space_under_cnt_b_breaks_cnt_b() {
    assert!(broken_by(&kit().rules.with("Cnt_b", 0.32)).is_empty());
    assert_eq!(broken_by(&kit().rules.with("Cnt_b", 0.325)), set(["Cnt_b"]));
}

#[test]
fn ring_metal_of_abutting_slices_under_m1_b_breaks_m1_b() {
    let mut template = committed();
    template.ring.metal_inset = 0.09;
    assert!(broken(&template).is_empty());
    template.ring.metal_inset = 0.085;
    assert_eq!(broken(&template), set(["M1_b"]));
}

#[test]
fn ring_metal_endcap_under_m1_c1_breaks_m1_c1() {
    let mut template = committed();
    template.ring.metal_inset = 0.11;
    assert!(broken(&template).is_empty());
    template.ring.metal_inset = 0.115;
    assert_eq!(broken(&template), set(["M1_c1"]));
}

#[test]
fn ring_metal_one_track_too_close_to_a_region_breaks_m1_b() {
    let cases: [(&str, fn(&mut Ring), &str); 2] = [
        ("ptap", |ring| ring.ptap_track -= 1, "NMOS region"),
        ("ntap", |ring| ring.ntap_track += 1, "PMOS region"),
    ];
    for (ring, shift, target) in cases {
        let mut template = committed();
        shift(&mut template.ring);
        let found = violations(&template, &kit().rules);
        assert_eq!(keys(&found), BTreeSet::from(["M1_b", "derived"]), "{} track", ring);
        let spaces = details(&found, "M1_b");
        assert_eq!(spaces.len(), 1, "{} track: {:?}", ring, spaces);
        assert!(spaces[0].starts_with(target), "{} track: {}", ring, spaces[0]);
    }
}

#[test]
fn substrate_tie_runs_over_lu_d_break_lu_d() {
    assert!(broken_by(&kit().rules.with("LU_d", 3.06)).is_empty());
    let found = violations(&committed(), &kit().rules.with("LU_d", 3.055));
    assert_eq!(keys(&found), BTreeSet::from(["LU_d"]));
    assert_eq!(details(&found, "LU_d").len(), 2, "ptap and ntap ring sides");
}

// NMOS region

#[test]
fn nmos_region_is_held_to_psd_j_at_both_edges() {
    // Check the bottom edge, which also sits exactly at M1_b from the VSS rail
    let mut template = committed();
    template.stack.nmos[0] = 0.475;
    let found = violations(&template, &kit().rules);
    assert_eq!(keys(&found), BTreeSet::from(["M1_b", "pSD_j", "derived"]));
    let spaces = details(&found, "pSD_j");
    assert_eq!(spaces.len(), 1, "{:?}", spaces);
    assert!(spaces[0].contains("above the VSS strip"), "{}", spaces[0]);
    assert!(details(&found, "M1_b")[0].contains("VSS rail"));

    // Check the top edge against the ptap strip alone
    let mut template = committed();
    template.stack.nmos[1] = 2.885;
    let found = violations(&template, &kit().rules);
    assert_eq!(keys(&found), BTreeSet::from(["pSD_j", "derived"]));
    let spaces = details(&found, "pSD_j");
    assert_eq!(spaces.len(), 1, "{:?}", spaces);
    assert!(spaces[0].contains("below the ptap strip"), "{}", spaces[0]);
}

#[test]
fn nmos_region_under_min_nmos_breaks_min_nmos() {
    let mut template = committed();
    template.stack.min_nmos = 2.40;
    assert!(broken(&template).is_empty());
    template.stack.min_nmos = 2.405;
    assert_eq!(broken(&template), set(["min_nmos"]));
}

// NWell edge

#[test]
fn nwell_under_nw_f_from_the_ptap_strip_breaks_nw_f() {
    // Move the rule, since the edge sits midway in a 60 nm window
    assert_eq!(broken_by(&kit().rules.with("NW_f", 0.27)), set(["derived"]));
    assert_eq!(broken_by(&kit().rules.with("NW_f", 0.275)), set(["NW_f", "derived"]));
}

#[test]
fn nwell_enclosing_the_ntap_strip_under_nw_e_breaks_nw_e() {
    assert_eq!(broken_by(&kit().rules.with("NW_e", 0.27)), set(["derived"]));
    assert_eq!(broken_by(&kit().rules.with("NW_e", 0.275)), set(["NW_e", "derived"]));
}

// PMOS region

#[test]
fn pmos_region_is_held_to_psd_i_at_both_edges() {
    // Check the bottom edge against the ntap strip alone
    let mut template = committed();
    template.stack.pmos[0] = 4.675;
    let found = violations(&template, &kit().rules);
    assert_eq!(keys(&found), BTreeSet::from(["pSD_i", "derived"]));
    let enclosures = details(&found, "pSD_i");
    assert_eq!(enclosures.len(), 1, "{:?}", enclosures);
    assert!(enclosures[0].ends_with("at the bottom"), "{}", enclosures[0]);

    // Check the top edge, which also sits exactly at M1_b from the VDD rail
    let mut template = committed();
    template.stack.pmos[1] = 7.085;
    let found = violations(&template, &kit().rules);
    assert_eq!(keys(&found), BTreeSet::from(["M1_b", "pSD_i", "derived"]));
    let enclosures = details(&found, "pSD_i");
    assert_eq!(enclosures.len(), 1, "{:?}", enclosures);
    assert!(enclosures[0].ends_with("at the top"), "{}", enclosures[0]);
    assert!(details(&found, "M1_b")[0].contains("VDD rail"));
}

#[test]
fn pmos_region_under_min_pmos_breaks_min_pmos() {
    let mut template = committed();
    template.stack.min_pmos = 2.40;
    assert!(broken(&template).is_empty());
    template.stack.min_pmos = 2.405;
    assert_eq!(broken(&template), set(["min_pmos"]));
}

// First device column

#[test]
fn first_nmos_diffusion_under_psd_d_breaks_psd_d() {
    assert!(broken_by(&kit().rules.with("pSD_d", 0.48)).is_empty());
    assert_eq!(broken_by(&kit().rules.with("pSD_d", 0.485)), set(["pSD_d", "derived"]));
}

#[test]
fn first_pmos_diffusion_under_psd_c_breaks_psd_c() {
    assert!(broken_by(&kit().rules.with("pSD_c", 0.48)).is_empty());
    assert_eq!(broken_by(&kit().rules.with("pSD_c", 0.485)), set(["pSD_c"]));
}

#[test]
fn first_nmos_gate_under_psd_j_breaks_psd_j() {
    // Raise pSD_j past the gate's 0.82 um space, which also breaks both NMOS edges
    let gate = "first NMOS gate against the ring side's pSD";
    let found = violations(&committed(), &kit().rules.with("pSD_j", 0.82));
    assert!(!details(&found, "pSD_j").contains(&gate), "{:?}", found);
    let found = violations(&committed(), &kit().rules.with("pSD_j", 0.825));
    assert!(details(&found, "pSD_j").contains(&gate), "{:?}", found);
}

// Drain-bulk island

#[test]
fn island_under_nw_b1_from_the_vdd_nwell_breaks_nw_b1() {
    let mut template = committed();
    template.island.nwell[1] = 1.985;
    let found = violations(&template, &kit().rules);
    assert_eq!(keys(&found), BTreeSet::from(["NW_b1", "derived"]));
    assert!(details(&found, "NW_b1")[0].contains("below the VDD NWell"), "{:?}", found);
}

#[test]
fn island_under_half_nw_b1_from_the_vss_edge_breaks_nw_b1() {
    let mut template = committed();
    template.island.nwell[0] = 0.895;
    template.island.pmos[0] = 1.205;
    let found = violations(&template, &kit().rules);
    assert_eq!(keys(&found), BTreeSet::from(["NW_b1", "derived"]));
    assert!(details(&found, "NW_b1")[0].contains("mirror across the VSS rail"), "{:?}", found);
}

#[test]
fn island_under_half_nw_b1_from_the_sides_breaks_nw_b1() {
    let mut template = committed();
    template.island.side = 0.895;
    let found = violations(&template, &kit().rules);
    assert_eq!(keys(&found), BTreeSet::from(["NW_b1", "derived"]));
    assert!(details(&found, "NW_b1")[0].contains("abutting slice"), "{:?}", found);
}

#[test]
fn island_under_nw_f_from_the_ptap_ring_breaks_nw_f() {
    // Raise the rule, since half of NW.b1 binds at the committed values
    let at_limit = violations(&committed(), &kit().rules.with("NW_f", 0.60));
    assert!(!details(&at_limit, "NW_f").iter().any(|d| d.starts_with("island")), "{:?}", at_limit);
    let found = violations(&committed(), &kit().rules.with("NW_f", 0.755));
    let islands: Vec<&str> = details(&found, "NW_f").into_iter().filter(|d| d.starts_with("island")).collect();
    assert_eq!(islands.len(), 2, "VSS strip and ring side: {:?}", found);
}

#[test]
fn island_pmos_under_nw_c_breaks_nw_c() {
    for (index, value, edge) in [(0, 1.205, "bottom"), (1, 1.675, "top")] {
        let mut template = committed();
        template.island.pmos[index] = value;
        let found = violations(&template, &kit().rules);
        assert_eq!(keys(&found), BTreeSet::from(["NW_c", "derived"]), "{}", edge);
        assert!(details(&found, "NW_c")[0].ends_with(edge), "{:?}", found);
    }
}

#[test]
fn island_under_nw_a_breaks_nw_a() {
    assert!(!keys(&violations(&committed(), &kit().rules.with("NW_a", 1.08))).contains("NW_a"));
    assert_eq!(broken_by(&kit().rules.with("NW_a", 1.085)), set(["NW_a"]));
}

#[test]
fn island_pmos_span_too_narrow_for_a_contact_breaks_cnt_c() {
    let mut template = committed();
    template.island.pmos = [1.21, 1.51];
    assert_eq!(broken(&template), set(["derived"]));
    template.island.pmos = [1.21, 1.505];
    assert_eq!(broken(&template), set(["Cnt_c", "derived"]));
}

#[test]
fn island_outside_the_nmos_region_is_refused() {
    let mut template = committed();
    template.island.nwell[1] = 2.885;
    let found = violations(&template, &kit().rules);
    assert!(keys(&found).contains("island"), "{:?}", found);
}

#[test]
fn tie_implant_under_cnt_g2_breaks_cnt_g2() {
    let mut template = committed();
    template.island.tie_implant = 0.165;
    assert_eq!(broken(&template), set(["Cnt_g2", "derived"]));
}

#[test]
fn tie_contact_under_cnt_g1_breaks_cnt_g1() {
    let mut template = committed();
    template.island.tie_contact = 0.335;
    assert_eq!(broken(&template), set(["Cnt_g1", "derived"]));
}

#[test]
fn tie_activ_under_psd_f_breaks_psd_f() {
    // Raise the rule until it binds the tie contact, then one step past the recorded one
    assert_eq!(broken_by(&kit().rules.with("pSD_f", 0.32)), BTreeSet::new());
    assert_eq!(broken_by(&kit().rules.with("pSD_f", 0.325)), set(["pSD_f", "derived"]));
}

#[test]
fn tie_implant_under_psd_i_of_the_last_gate_breaks_psd_i() {
    // pSD_i also moves the PMOS region, so look for the island's finding
    let found = violations(&committed(), &kit().rules.with("pSD_i", 0.36));
    assert!(!details(&found, "pSD_i").iter().any(|d| d.contains("last gate")), "{:?}", found);
    let found = violations(&committed(), &kit().rules.with("pSD_i", 0.365));
    assert!(details(&found, "pSD_i").iter().any(|d| d.contains("last gate")), "{:?}", found);
}

// Missing rules and bad files

#[test]
fn a_missing_rule_key_is_an_error_naming_it() {
    let used = [
        "pSD_a", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j", "NW_e", "NW_f", "M1_b",
        "M1_c1", "M1_e", "Mn_a", "Mn_b", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_f", "Cnt_g2", "Act_a",
        "LU_d", "NW_a", "NW_b1", "NW_c", "Cnt_g1", "pSD_f",
    ];
    for key in used {
        match check(&committed(), &kit().rules.without(key), &kit().tech) {
            Err(TemplateError::Rule(RuleError::MissingRule { key: named, .. })) => assert_eq!(named, key),
            other => panic!("without {}: {:?}", key, other),
        }
        println!("  without {}: error", key);
    }
}

#[test]
fn garbled_templates_fail_as_toml() {
    let text = committed_text();
    let bias = text.find("[bias]").unwrap();
    let after_bias = bias + text[bias..].find("\n\n").unwrap();
    let garbled = [
        (text.replace("width = 0.60", "width = 0.60 um"), "expected newline"),
        (text.replace("[rails]", "[rails]\nspacing = 0.18"), "unknown field `spacing`"),
        (format!("{}{}", &text[..bias], &text[after_bias..]), "missing field `bias`"),
    ];
    for (garbled, reason) in garbled {
        assert_ne!(garbled, text, "{}", reason);
        match Template::parse(&garbled, "slice.toml") {
            Err(TemplateError::Toml { path, message }) => {
                assert_eq!(path, "slice.toml");
                assert!(message.contains(reason), "{}", message);
            }
            other => panic!("{}: {:?}", reason, other),
        }
    }
}

#[test]
fn a_missing_template_file_fails_as_io() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("no_such_template.toml");
    match Template::load(&path) {
        Err(TemplateError::Io { path: named, .. }) => assert!(named.ends_with("no_such_template.toml")),
        other => panic!("{:?}", other),
    }
}

#[test]
fn first_pmos_gate_under_psd_i_breaks_psd_i() {
    let (template, kit) = (committed(), kit());
    let gate_edge = 0.96 + 0.08 + 0.11 - 0.30 - 0.03;
    let at_limit = kit.rules.with("pSD_i", gate_edge);
    assert!(!check(&template, &at_limit, &kit.tech).unwrap().iter().any(|v| v.detail.contains("first gate at the ring side")));
    let past = kit.rules.with("pSD_i", gate_edge + 0.005);
    let found = check(&template, &past, &kit.tech).unwrap();
    println!("  {:?}", found);
    assert!(found.iter().any(|v| v.rule == "pSD_i" && v.detail.contains("first gate at the ring side")));
}
