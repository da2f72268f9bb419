// routecheck command tests

mod common;

use std::process::{Command, Output};

use common::*;

fn routecheck(args: &[&std::ffi::OsStr]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_routecheck"))
        .env("PDK_ROOT", pdk_root())
        .args(args)
        .output()
        .expect("routecheck starts");
    println!("  exit {:?}", output.status.code());
    print!("{}", String::from_utf8_lossy(&output.stdout));
    print!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

#[test]
fn exit_codes_follow_the_result() {
    let folder = scratch("cli");

    // Write the clean and short cells
    let mut outputs = Vec::new();
    for name in ["clean", "short"] {
        let gds = folder.join(format!("{}.gds", name));
        write_gds(name, &read_shapes(&case(&format!("{}.shapes", name))), &gds);
        println!("routecheck {}", name);
        outputs.push(routecheck(&[gds.as_os_str(), case(&format!("{}.nets", name)).as_os_str()]));
    }

    // Run on a missing file
    println!("routecheck on a missing GDS");
    let missing = folder.join("missing.gds");
    outputs.push(routecheck(&[missing.as_os_str(), case("clean.nets").as_os_str()]));
    std::fs::remove_dir_all(&folder).ok();

    let codes: Vec<Option<i32>> = outputs.iter().map(|output| output.status.code()).collect();
    assert_eq!(codes, vec![Some(0), Some(1), Some(2)]);
    let clean = String::from_utf8_lossy(&outputs[0].stdout);
    assert_eq!(clean.trim(), "routecheck: clean: 3 nets, 0 shorts, 0 opens");
    let short = String::from_utf8_lossy(&outputs[1].stdout);
    assert!(short.lines().next().unwrap_or("").starts_with("short: nets A, B"), "{}", short);
    assert!(short.contains("routecheck: short: 2 nets, 1 shorts, 0 opens"), "{}", short);
    let missing = String::from_utf8_lossy(&outputs[2].stderr);
    assert!(missing.contains("routecheck: error:") && missing.contains("missing.gds"), "{}", missing);
    assert!(outputs[2].stdout.is_empty(), "an input error printed a result");
}

#[test]
fn bad_arguments_exit_with_two() {
    println!("routecheck with one file name");
    let output = routecheck(&[case("clean.nets").as_os_str()]);
    assert_eq!(output.status.code(), Some(2));
    println!("routecheck with an unknown option");
    let output = routecheck(&[case("clean.nets").as_os_str(), case("clean.nets").as_os_str(), "--fast".as_ref()]);
    assert_eq!(output.status.code(), Some(2));
}
