use super::*;

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

#[test]
fn opens_the_installed_kit() {
    let kit = Kit::open(&pdk_root(), "ihp-sg13g2").expect("kit opens");
    assert_eq!(kit.rules.nm("Cnt_a").unwrap(), 160);
    assert_eq!(kit.tech.pitch("Metal1").unwrap(), 420);
    assert_eq!(kit.tech.pitch("Metal2").unwrap(), 480);
    assert_eq!(kit.tech.width("Metal2").unwrap(), 200);
    assert_eq!(kit.tech.current_density("Metal1").unwrap(), 1.0);
    assert_eq!(kit.layers.get("Activ.drawing").unwrap(), GdsLayer { layer: 1, datatype: 0 });
    assert_eq!(kit.layers.get("Metal1.pin").unwrap(), GdsLayer { layer: 8, datatype: 2 });
    assert_eq!(kit.layers.get("Metal2.text").unwrap(), GdsLayer { layer: 10, datatype: 25 });
}

#[test]
fn a_kit_that_is_not_there_fails() {
    let error = Kit::open(&pdk_root(), "nokit").unwrap_err();
    assert!(matches!(error, RuleError::KitMissing { .. }), "{}", error);
    assert!(error.to_string().contains("nokit"));
}

#[test]
fn an_installed_kit_without_a_rule_table_fails() {
    let error = Kit::open(&pdk_root(), "sky130A").unwrap_err();
    assert!(matches!(error, RuleError::KitUnsupported { .. }), "{}", error);
}

#[test]
fn a_missing_rule_key_fails_with_its_name() {
    let rules = Rules::parse(r#"{"drc_rules": {"Cnt_a": 0.16}}"#, Path::new("r.json")).unwrap();
    assert_eq!(rules.nm("Cnt_a").unwrap(), 160);
    let error = rules.nm("Cnt_b").unwrap_err();
    assert!(matches!(error, RuleError::MissingRule { .. }));
    assert!(error.to_string().contains("Cnt_b"));
}

#[test]
fn a_garbled_rule_file_fails() {
    let error = Rules::parse("{\"drc_rules\": {", Path::new("r.json")).unwrap_err();
    assert!(matches!(error, RuleError::Json { .. }));
    let error = Rules::parse("{\"other\": {}}", Path::new("r.json")).unwrap_err();
    assert!(matches!(error, RuleError::Json { .. }));
}

#[test]
fn an_unknown_layer_fails() {
    let kit = Kit::open(&pdk_root(), "ihp-sg13g2").unwrap();
    let error = kit.layers.get("Metal9.drawing").unwrap_err();
    assert!(matches!(error, RuleError::UnknownLayer { .. }));
    let error = kit.tech.pitch("Metal9").unwrap_err();
    assert!(matches!(error, RuleError::UnknownLayer { .. }));
}

#[test]
fn tech_lef_statements_are_read() {
    let text = "LAYER Metal1\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n  PITCH 0.42 ;\n  \
                WIDTH 0.16 ;\n  DCCURRENTDENSITY AVERAGE 1 ;\nEND Metal1\n\
                SITE Core\n  SIZE 0.48 BY 3.78 ;\nEND Core\n";
    let tech = TechLef::parse(text, Path::new("t.lef")).unwrap();
    let metal1 = tech.layer("Metal1").unwrap();
    assert_eq!(metal1.pitch, Some(420));
    assert_eq!(metal1.direction.as_deref(), Some("HORIZONTAL"));
    assert_eq!(tech.sites["Core"].height, 3780);
}

#[test]
fn a_garbled_tech_lef_fails_with_its_line() {
    let text = "LAYER Metal1\n  TYPE ROUTING ;\n  PITCH zero ;\nEND Metal1\n";
    let error = TechLef::parse(text, Path::new("t.lef")).unwrap_err();
    match error {
        RuleError::Lef { line, .. } => assert_eq!(line, 3),
        other => panic!("unexpected {}", other),
    }
    let open = TechLef::parse("LAYER Metal1\n  PITCH 0.42 ;\n", Path::new("t.lef")).unwrap_err();
    assert!(open.to_string().contains("not closed"));
}

#[test]
fn a_garbled_layer_map_fails_with_its_line() {
    let text = "Metal1 NET,VIA 8 0\nMetal1 PIN 8\n";
    let error = LayerMap::parse_map(text, Path::new("m.map")).unwrap_err();
    match error {
        RuleError::LayerMap { line, .. } => assert_eq!(line, 2),
        other => panic!("unexpected {}", other),
    }
    let text = "<name>Activ.drawing</name>\n<source>1/x</source>\n";
    assert!(LayerMap::parse_table(text, Path::new("t.lyp")).is_err());
}
