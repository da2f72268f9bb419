use super::*;

const GOOD: &str = "\
# buffer
cell demo
sites 8
bias VBN
row pair sg13_lv_nmos w=1.00 l=0.13 col=2 gate=above:6 : Y_N A TAIL A_N Y
wire Metal1 TAIL 2,4 6,4 6,5
via1 Y 6,4
via2 VBN 4,3
pin Y Metal2 6,4 6,8 output
";

fn error_of(text: &str) -> StickError {
    Stick::parse(text, "case.stk").unwrap_err()
}

#[test]
fn parses_every_statement() {
    let stick = Stick::parse(GOOD, "good.stk").unwrap();
    assert_eq!(stick.name, "demo");
    assert_eq!(stick.sites, 8);
    assert_eq!(stick.bias.as_deref(), Some("VBN"));
    let row = &stick.rows[0];
    assert_eq!((row.width_nm, row.length_nm, row.column), (1000, 130, 2));
    assert_eq!((row.gate_side, row.gate_track), (GateSide::Above, 6));
    assert_eq!(row.diffusion_nets().cloned().collect::<Vec<_>>(), ["Y_N", "TAIL", "Y"]);
    assert_eq!(row.gate_nets().cloned().collect::<Vec<_>>(), ["A", "A_N"]);
    assert_eq!(stick.wires[0].points, vec![(2, 4), (6, 4), (6, 5)]);
    assert_eq!(stick.vias[1].cut, Cut::Via2);
    assert_eq!(stick.pins[0].direction, Direction::Output);
    assert!(stick.nets().contains(&"VBN".to_string()));
}

#[test]
fn a_garbled_line_names_its_line_number() {
    let text = GOOD.replace("via1 Y 6,4", "via1 Y 6;4");
    let error = error_of(&text);
    assert_eq!(error.line, 7);
    assert!(error.to_string().starts_with("case.stk:7:"), "{}", error);
}

#[test]
fn an_unknown_statement_fails() {
    let error = error_of("cell x\nsites 2\nresistor R1 a b\n");
    assert_eq!(error.line, 3);
    assert!(error.message.contains("resistor"));
}

#[test]
fn an_unknown_device_fails() {
    let error = error_of("cell x\nsites 2\nrow r sg13_hv_nmos w=1 l=0.45 col=2 gate=above:5 : a b c\n");
    assert_eq!(error.line, 3);
    assert!(error.message.contains("sg13_hv_nmos"));
}

#[test]
fn an_unknown_layer_fails() {
    let error = error_of("cell x\nsites 2\nwire Metal4 a 1,1 1,2\n");
    assert!(error.message.contains("Metal4"));
    let error = error_of("cell x\nsites 2\npin a GatPoly 1,1 1,2 input\n");
    assert!(error.message.contains("GatPoly"));
}

#[test]
fn sizes_off_the_grid_fail() {
    let error = error_of("cell x\nsites 2\nrow r sg13_lv_nmos w=1.002 l=0.13 col=2 gate=above:5 : a b c\n");
    assert!(error.message.contains("1.002"));
    let error = error_of("cell x\nsites 2\nrow r sg13_lv_nmos w=-1 l=0.13 col=2 gate=above:5 : a b c\n");
    assert!(error.message.contains("-1"));
}

#[test]
fn an_even_net_list_fails() {
    let error = error_of("cell x\nsites 2\nrow r sg13_lv_nmos w=1 l=0.13 col=2 gate=above:5 : a b\n");
    assert!(error.message.contains("odd"));
}

#[test]
fn a_bent_segment_fails() {
    let error = error_of("cell x\nsites 2\nwire Metal1 a 1,1 2,2\n");
    assert!(error.message.contains("not straight"));
}

#[test]
fn missing_header_statements_fail() {
    assert!(error_of("sites 2\n").message.contains("cell"));
    assert!(error_of("cell x\n").message.contains("sites"));
    assert!(error_of("cell x\nsites 0\n").message.contains("at least 1"));
}

#[test]
fn a_row_named_twice_fails() {
    let row = "row r sg13_lv_nmos w=1 l=0.13 col=2 gate=above:5 : a b c\n";
    let error = error_of(&format!("cell x\nsites 2\n{}{}", row, row));
    assert_eq!(error.line, 4);
    let resistor = "res r rppd w=0.5 l=4.72 col=3 track=3 : a b\n";
    let error = error_of(&format!("cell x\nsites 2\n{}{}", row, resistor));
    assert_eq!(error.line, 4);
}

#[test]
fn parses_a_resistor() {
    let stick = Stick::parse("cell x\nsites 20\nres top rppd w=0.50 l=9.52 col=3 track=5 : VDD VREF\n", "r.stk").unwrap();
    let resistor = &stick.resistors[0];
    assert_eq!((resistor.width_nm, resistor.length_nm, resistor.column, resistor.track), (500, 9520, 3, 5));
    assert_eq!(resistor.nets, ["VDD".to_string(), "VREF".to_string()]);
    assert!(stick.nets().contains(&"VREF".to_string()));
}

#[test]
fn a_garbled_resistor_fails() {
    assert!(error_of("cell x\nsites 2\nres r rhigh w=0.5 l=4.72 col=3 track=3 : a b\n").message.contains("rhigh"));
    assert!(error_of("cell x\nsites 2\nres r rppd w=0.5 l=4.72 col=3 track=3 : a b c\n").message.contains("two nets"));
    assert!(error_of("cell x\nsites 2\nres r rppd w=0.5 col=3 track=3 : a b\n").message.contains("l="));
    assert!(error_of("cell x\nsites 2\nres r rppd w=0.5 l=4.72 col=3 track=3 a b\n").message.contains("':'"));
}

#[test]
fn a_missing_file_fails() {
    let error = Stick::load(Path::new("no/such/file.stk")).unwrap_err();
    assert!(error.to_string().contains("no/such/file.stk"));
}

#[test]
fn a_bias_line_takes_a_direction() {
    let stick = Stick::parse("cell x\nsites 2\nbias VBN output\n", "b.stk").unwrap();
    assert_eq!(stick.bias_direction, Some(Direction::Output));
    let stick = Stick::parse("cell x\nsites 2\nbias VBN\n", "b.stk").unwrap();
    assert_eq!(stick.bias_direction, None);
    assert!(error_of("cell x\nsites 2\nbias VBN sideways\n").message.contains("sideways"));
}

#[test]
fn parses_an_island() {
    let text = "cell x\nsites 20\nisland load sg13_lv_pmos w=0.40 l=1.00 col=3 gate=above:5 tie=right : VDD VSS OUT\n";
    let stick = Stick::parse(text, "i.stk").unwrap();
    let island = &stick.islands[0];
    assert_eq!(island.tie, Some(Side::Right));
    assert_eq!(island.bulk().map(String::as_str), Some("OUT"));
    assert_eq!((island.row.width_nm, island.row.length_nm, island.row.column), (400, 1000, 3));
    assert!(stick.nets().contains(&"OUT".to_string()));

    let stick = Stick::parse(&text.replace("tie=right", "tie=left"), "i.stk").unwrap();
    assert_eq!(stick.islands[0].bulk().map(String::as_str), Some("VDD"));
    let stick = Stick::parse(&text.replace("tie=right", "tie=none"), "i.stk").unwrap();
    assert_eq!(stick.islands[0].bulk(), None);
}

#[test]
fn a_garbled_island_fails() {
    let island = "island load sg13_lv_pmos w=0.40 l=1.00 col=3 gate=above:5 tie=right : VDD VSS OUT\n";
    let with = |from: &str, to: &str| error_of(&format!("cell x\nsites 20\n{}", island.replace(from, to)));
    assert!(with("tie=right", "tie=up").message.contains("'up'"));
    assert!(with(" tie=right", "").message.contains("no tie="));
    assert!(with("tie=right", "tie=right tie=left").message.contains("one tie="));
    assert!(with("sg13_lv_pmos", "sg13_lv_nmos").message.contains("drain-bulk"));
    assert!(with("tie=right", "tie=right side=up").message.contains("side"));
    let error = error_of(&format!("cell x\nsites 20\nrow load sg13_lv_nmos w=1 l=0.13 col=2 gate=above:5 : a b c\n{}", island));
    assert_eq!(error.line, 4);
    assert!(error.message.contains("named twice"));
}
