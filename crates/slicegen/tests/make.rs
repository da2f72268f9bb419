// Makefile tests of the cell views and the route check

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::{Duration, SystemTime};

fn project_root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().expect("project root")
}

/// A project of one cell under Cargo's temporary folder, with the template and the
/// given stick source, built by the project's Makefile.
fn project(name: &str, cell: &str, stick: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("make-{}-{}", std::process::id(), name));
    std::fs::remove_dir_all(&folder).ok();
    let root = project_root();
    std::fs::create_dir_all(folder.join("template")).unwrap();
    std::fs::create_dir_all(folder.join("crates")).unwrap();
    std::fs::create_dir_all(folder.join("cells").join(cell)).unwrap();
    std::fs::copy(root.join("template/slice.toml"), folder.join("template/slice.toml")).unwrap();
    std::fs::copy(root.join(stick), folder.join(format!("cells/{0}/{0}.stk", cell))).unwrap();
    folder
}

/// make in `folder` with the project's Makefile, its one cell, the given generator and
/// no Rust sources, so that the generator is never rebuilt there.
fn make(folder: &Path, cell: &str, slicegen: &Path, targets: &[&str]) -> Output {
    let root = project_root();
    let mut command = Command::new("make");
    command
        .current_dir(folder)
        .env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
        .env_remove("MAKEFLAGS")
        .env_remove("MFLAGS")
        .env_remove("MAKELEVEL")
        .arg("--no-print-directory")
        .arg("-f")
        .arg(root.join("Makefile"))
        .arg("-I")
        .arg(&root)
        .arg(format!("CELLS={}", cell))
        .arg(format!("SLICEGEN={}", slicegen.display()))
        .arg("ROUTECHECK=/bin/true")
        .arg("RUST_SOURCES=")
        .args(targets);
    let output = command.output().expect("make starts");
    println!("  make {}: exit {:?}", targets.join(" "), output.status.code());
    print!("{}", String::from_utf8_lossy(&output.stdout));
    print!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn views(cell: &str) -> [String; 3] {
    [format!("build/gds/{}.gds", cell), format!("build/lef/{}.lef", cell), format!("build/nets/{}.nets", cell)]
}

/// Outputs of an earlier run, dated well before the stick source.
fn earlier_views(folder: &Path, cell: &str) {
    let long_ago = SystemTime::now() - Duration::from_secs(86400);
    for view in views(cell) {
        let path = folder.join(view);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "earlier run\n").unwrap();
        std::fs::File::options().write(true).open(&path).unwrap().set_modified(long_ago).unwrap();
    }
}

fn left_views(folder: &Path, cell: &str) -> Vec<String> {
    views(cell).into_iter().filter(|view| folder.join(view).exists()).collect()
}

#[test]
fn a_failed_cell_leaves_no_views() {
    let cell = "overlap";
    let folder = project("overlap", cell, "tests/cases/stick/rows_overlap_same_nets.stk");
    earlier_views(&folder, cell);
    let output = make(&folder, cell, Path::new(env!("CARGO_BIN_EXE_slicegen")), &["views"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "make succeeded");
    let needle = format!("cells/{0}/{0}.stk:8: row tail2 overlaps row tail (line 7)", cell);
    assert!(stderr.contains(&needle), "make's output lacks '{}'", needle);
    assert_eq!(left_views(&folder, cell), Vec::<String>::new());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_recipe_that_stops_part_way_leaves_no_target() {
    let cell = "partial";
    let folder = project("partial", cell, "cells/scl_buf_x1/scl_buf_x1.stk");
    let partial = project_root().join("tests/cases/stick/fake_slicegen_partial.sh");
    let output = make(&folder, cell, &partial, &[&views(cell)[0]]);
    assert!(!output.status.success(), "make succeeded");
    assert_eq!(left_views(&folder, cell), Vec::<String>::new());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn each_route_check_waits_for_its_own_views() {
    let cell = "buffer";
    let folder = project("routecheck", cell, "cells/scl_buf_x1/scl_buf_x1.stk");
    let slicegen = Path::new(env!("CARGO_BIN_EXE_slicegen"));

    // Dry run: the views are drawn before their check
    let output = make(&folder, cell, slicegen, &["-n", "routecheck"]);
    assert!(output.status.success());
    let lines: Vec<String> = String::from_utf8_lossy(&output.stdout).lines().map(String::from).collect();
    let draw = lines.iter().position(|l| l.contains(&format!(" cell cells/{0}/{0}.stk", cell)));
    let check = lines.iter().position(|l| l.starts_with(&format!("/bin/true build/gds/{0}.gds build/nets/{0}.nets --cell {0}", cell)));
    assert!(matches!((draw, check), (Some(d), Some(c)) if d < c), "draw at {:?}, check at {:?}", draw, check);

    // Real run: the per-cell target builds the views it checks
    let output = make(&folder, cell, slicegen, &[&format!("routecheck-{}", cell)]);
    assert!(output.status.success());
    assert_eq!(left_views(&folder, cell), views(cell));
    std::fs::remove_dir_all(&folder).ok();
}
