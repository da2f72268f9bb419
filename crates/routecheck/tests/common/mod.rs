// Case files and GDS writing for the tests

#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsUnits};
use routecheck::{check_files, CheckError, Layer, LayerNumbers, Rect, Report};
use zrs_rules::Kit;

pub fn project_root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

pub fn case(name: &str) -> PathBuf {
    project_root().join("tests/cases/routecheck").join(name)
}

pub fn numbers() -> LayerNumbers {
    let kit = Kit::open(&pdk_root(), "ihp-sg13g2").expect("kit opens");
    LayerNumbers::from_kit(&kit.layers).expect("kit maps every checked layer")
}

/// A fresh folder under Cargo's temporary folder for integration tests.
/// A counter keeps two tests that run the same case in parallel apart.
pub fn scratch(name: &str) -> PathBuf {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let number = COUNT.fetch_add(1, Ordering::Relaxed);
    let folder =
        Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("routecheck-{}-{}-{}", std::process::id(), number, name));
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// Lines of a case file that are neither blank nor comments
pub fn content_lines(path: &Path) -> Vec<String> {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {}", path.display(), error));
    text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('#')).map(str::to_string).collect()
}

pub fn read_shapes(path: &Path) -> Vec<(Layer, Rect)> {
    content_lines(path)
        .iter()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words.len(), 5, "{}: bad shape line '{}'", path.display(), line);
            let layer = Layer::ALL
                .into_iter()
                .find(|layer| layer.name() == words[0])
                .unwrap_or_else(|| panic!("{}: unknown layer in '{}'", path.display(), line));
            let value = |word: &str| {
                word.parse::<i64>().unwrap_or_else(|_| panic!("{}: bad number in '{}'", path.display(), line))
            };
            (layer, Rect::new(value(words[1]), value(words[2]), value(words[3]), value(words[4])))
        })
        .collect()
}

pub fn structure(name: &str, shapes: &[(Layer, Rect)], numbers: &LayerNumbers, scale: i64) -> GdsStruct {
    let mut structure = GdsStruct::new(name);
    for (layer, rect) in shapes {
        let (number, datatype) = numbers.number(*layer);
        let corners =
            [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
        let xy = corners.iter().map(|&(x, y)| GdsPoint::new((x * scale) as i32, (y * scale) as i32)).collect();
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: number,
            datatype,
            xy,
            ..Default::default()
        }));
    }
    structure
}

/// Write the structures to a GDS file with a database unit of `meters`
pub fn write_library(structures: Vec<GdsStruct>, meters: f64, path: &Path) {
    let mut library = GdsLibrary::new("routecheck_test");
    library.units = GdsUnits::new(meters / 1e-6, meters);
    library.structs = structures;
    library.set_all_dates(GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 });
    library.save(path).expect("GDS writes");
}

/// Write the shapes as the only structure of a GDS file in 1 nm units
pub fn write_gds(name: &str, shapes: &[(Layer, Rect)], path: &Path) {
    write_library(vec![structure(name, shapes, &numbers(), 1)], 1e-9, path);
}

pub fn check(gds: &Path, nets: &Path, cell: Option<&str>) -> Result<Report, CheckError> {
    let result = check_files(gds, nets, cell, &pdk_root());
    match &result {
        Ok(report) => {
            for finding in &report.findings {
                println!("  {}", finding);
            }
            println!("  {}", report.summary());
        }
        Err(error) => println!("  error: {}", error),
    }
    result
}

/// Write NAME.shapes to a GDS file and check it against NAME.nets
pub fn run_case(name: &str) -> Report {
    println!("case {}", name);
    let folder = scratch(name);
    let gds = folder.join(format!("{}.gds", name));
    write_gds(name, &read_shapes(&case(&format!("{}.shapes", name))), &gds);
    let report = check(&gds, &case(&format!("{}.nets", name)), None);
    std::fs::remove_dir_all(&folder).ok();
    report.unwrap_or_else(|error| panic!("case {} fails to check: {}", name, error))
}

/// Run a case with its shapes and terminal lines in reverse order
pub fn run_case_reversed(name: &str) -> Report {
    println!("case {}, lines reversed", name);
    let folder = scratch(&format!("{}-reversed", name));
    let gds = folder.join(format!("{}.gds", name));
    let mut shapes = read_shapes(&case(&format!("{}.shapes", name)));
    shapes.reverse();
    write_gds(name, &shapes, &gds);
    let mut lines = content_lines(&case(&format!("{}.nets", name)));
    lines.reverse();
    let nets = folder.join(format!("{}.nets", name));
    std::fs::write(&nets, lines.join("\n") + "\n").expect("net list writes");
    let report = check(&gds, &nets, None);
    std::fs::remove_dir_all(&folder).ok();
    report.unwrap_or_else(|error| panic!("case {} reversed fails to check: {}", name, error))
}
