// Short and open cases

mod common;

use common::*;
use routecheck::{CheckError, Finding, Layer, Point};

const CASES: &[&str] = &["clean", "short", "open", "corner_touch", "via_without_metal", "terminal_off_metal"];

fn at(layer: Layer, x: i64, y: i64) -> Point {
    Point { layer, x, y }
}

fn expect_error(result: Result<routecheck::Report, CheckError>, needles: &[&str]) -> String {
    let message = match result {
        Ok(report) => panic!("expected an error, got a result: {}", report.summary()),
        Err(error) => error.to_string(),
    };
    for needle in needles {
        assert!(message.contains(needle), "message lacks '{}': {}", needle, message);
    }
    message
}

// Cases

#[test]
fn clean_passes() {
    let report = run_case("clean");
    assert_eq!(report.nets, 3);
    assert!(report.is_clean(), "clean case has findings: {:?}", report.findings);
    assert_eq!(report.summary(), "routecheck: clean: 3 nets, 0 shorts, 0 opens");
}

#[test]
fn short_names_both_nets() {
    let report = run_case("short");
    let expected = Finding::Short {
        nets: vec![("A".into(), at(Layer::Metal1, 200, 1100)), ("B".into(), at(Layer::Metal1, 2200, 1100))],
    };
    assert_eq!(report.findings, vec![expected]);
    assert_eq!((report.shorts(), report.opens()), (1, 0));
}

#[test]
fn open_names_the_net() {
    let report = run_case("open");
    let expected =
        Finding::Open { net: "A".into(), pieces: vec![at(Layer::Metal1, 300, 1100), at(Layer::Metal2, 2000, 2900)] };
    assert_eq!(report.findings, vec![expected]);
    assert_eq!((report.shorts(), report.opens()), (0, 1));
    let line = report.findings[0].to_string();
    assert!(line.contains("net A in 2 pieces"), "{}", line);
}

#[test]
fn corner_touch_does_not_join() {
    let report = run_case("corner_touch");
    let expected =
        Finding::Open { net: "N".into(), pieces: vec![at(Layer::Metal1, 100, 100), at(Layer::Metal1, 1900, 300)] };
    assert_eq!(report.findings, vec![expected], "only net N may be reported");
}

#[test]
fn via_without_metal_does_not_join() {
    let report = run_case("via_without_metal");
    let expected =
        Finding::Open { net: "N".into(), pieces: vec![at(Layer::Metal1, 100, 1100), at(Layer::Metal2, 1100, 2900)] };
    assert_eq!(report.findings, vec![expected]);
}

#[test]
fn terminal_off_metal_is_reported() {
    let report = run_case("terminal_off_metal");
    let expected = vec![
        Finding::OffMetal { net: "A".into(), point: at(Layer::Metal2, 1000, 1100) },
        Finding::OffMetal { net: "B".into(), point: at(Layer::Metal1, 5000, 5000) },
    ];
    assert_eq!(report.findings, expected);
    assert_eq!((report.shorts(), report.opens()), (0, 2));
    let line = report.findings[0].to_string();
    assert!(line.starts_with("open: net A") && line.contains("lies on no Metal2"), "{}", line);
}

// Order

#[test]
fn reversed_copies_give_the_same_findings() {
    for name in ["short", "open"] {
        let forward = run_case(name);
        let reversed = run_case(&format!("{}_reversed", name));
        assert!(!forward.findings.is_empty());
        assert_eq!(forward.findings, reversed.findings, "case {} depends on line order", name);
    }
}

#[test]
fn every_case_is_independent_of_line_order() {
    for name in CASES {
        let forward = run_case(name);
        let reversed = run_case_reversed(name);
        assert_eq!(forward.findings, reversed.findings, "case {} depends on line order", name);
    }
}

// Units

#[test]
fn finer_database_units_give_the_same_findings() {
    for name in CASES {
        println!("case {}, 0.5 nm units", name);
        let folder = scratch(&format!("{}-half-nm", name));
        let gds = folder.join(format!("{}.gds", name));
        let shapes = read_shapes(&case(&format!("{}.shapes", name)));
        write_library(vec![structure(name, &shapes, &numbers(), 2)], 0.5e-9, &gds);
        let report = check(&gds, &case(&format!("{}.nets", name)), None);
        std::fs::remove_dir_all(&folder).ok();
        assert_eq!(report.expect("checks").findings, run_case(name).findings, "case {} in 0.5 nm units", name);
    }
}

// Input errors

fn clean_gds(folder: &std::path::Path) -> std::path::PathBuf {
    let gds = folder.join("clean.gds");
    write_gds("clean", &read_shapes(&case("clean.shapes")), &gds);
    gds
}

#[test]
fn garbled_gds_is_an_error() {
    let folder = scratch("garbled");
    let gds = folder.join("garbled.gds");
    std::fs::write(&gds, b"\x00\x06\x00\x02\x00\x03not a stream file").unwrap();
    let result = check(&gds, &case("clean.nets"), None);
    std::fs::remove_dir_all(&folder).ok();
    expect_error(result, &["garbled.gds", "not a readable GDS file"]);
}

#[test]
fn missing_gds_is_an_error() {
    let result = check(&case("no_such_cell.gds"), &case("clean.nets"), None);
    expect_error(result, &["no_such_cell.gds"]);
}

#[test]
fn missing_net_list_is_an_error() {
    let folder = scratch("missing-nets");
    let gds = clean_gds(&folder);
    let result = check(&gds, &case("no_such_cell.nets"), None);
    std::fs::remove_dir_all(&folder).ok();
    expect_error(result, &["no_such_cell.nets"]);
}

#[test]
fn unparsable_net_line_names_its_line() {
    let folder = scratch("bad-line");
    let gds = clean_gds(&folder);
    let result = check(&gds, &case("bad_line.nets"), None);
    std::fs::remove_dir_all(&folder).ok();
    let message = expect_error(result, &["bad_line.nets:4:", "1.5e3"]);
    assert!(
        matches!(routecheck::read_nets(&case("bad_line.nets")), Err(CheckError::NetLine { line: 4, .. })),
        "{}",
        message
    );
}

#[test]
fn unknown_net_layer_is_an_error() {
    let folder = scratch("unknown-layer");
    let gds = clean_gds(&folder);
    let result = check(&gds, &case("unknown_layer.nets"), None);
    std::fs::remove_dir_all(&folder).ok();
    expect_error(result, &["unknown_layer.nets:3:", "unknown layer 'Metal4'"]);
}

#[test]
fn empty_net_list_is_an_error() {
    let folder = scratch("empty");
    let gds = clean_gds(&folder);
    let result = check(&gds, &case("empty.nets"), None);
    std::fs::remove_dir_all(&folder).ok();
    expect_error(result, &["empty.nets", "no terminal"]);
}

#[test]
fn two_structures_need_a_cell_name() {
    let folder = scratch("two-structures");
    let gds = folder.join("two.gds");
    let numbers = numbers();
    let clean = read_shapes(&case("clean.shapes"));
    let short = read_shapes(&case("short.shapes"));
    write_library(vec![structure("clean", &clean, &numbers, 1), structure("short", &short, &numbers, 1)], 1e-9, &gds);

    // Refuse without --cell
    expect_error(check(&gds, &case("clean.nets"), None), &["2 structures", "--cell"]);

    // Check the named structure
    let picked = check(&gds, &case("short.nets"), Some("short")).expect("named cell checks");
    assert_eq!((picked.cell.as_str(), picked.shorts()), ("short", 1));
    expect_error(check(&gds, &case("clean.nets"), Some("other")), &["no cell 'other'"]);
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn polygon_that_is_not_a_rectangle_is_an_error() {
    let folder = scratch("polygon");
    let gds = folder.join("polygon.gds");
    let numbers = numbers();
    let mut cell = structure("polygon", &read_shapes(&case("clean.shapes")), &numbers, 1);
    let (layer, datatype) = numbers.number(Layer::Metal2);
    let xy =
        gds21::GdsPoint::vec(&[(500, 500), (900, 500), (900, 700), (700, 700), (700, 900), (500, 900), (500, 500)]);
    cell.elems.push(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary { layer, datatype, xy, ..Default::default() }));
    write_library(vec![cell], 1e-9, &gds);
    let result = check(&gds, &case("clean.nets"), None);
    std::fs::remove_dir_all(&folder).ok();
    expect_error(result, &["Metal2", "(500, 500)", "not a rectangle"]);
}

#[test]
fn missing_kit_is_an_error() {
    let folder = scratch("no-kit");
    let gds = clean_gds(&folder);
    let result = routecheck::check_files(&gds, &case("clean.nets"), None, &folder.join("no-pdk"));
    std::fs::remove_dir_all(&folder).ok();
    expect_error(result, &["ihp-sg13g2", "not installed"]);
}
