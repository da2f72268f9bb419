// routecheck

use std::path::PathBuf;
use std::process::ExitCode;

use routecheck::check_files;

const USAGE: &str = "usage: routecheck GDS NETS [--cell NAME] [--pdk-root DIR ($PDK_ROOT)]";

struct Options {
    gds: PathBuf,
    nets: PathBuf,
    cell: Option<String>,
    pdk_root: PathBuf,
}

fn parse(args: &[String]) -> Result<Options, String> {
    let mut files = Vec::new();
    let mut cell = None;
    let mut pdk_root = std::env::var_os("PDK_ROOT").filter(|value| !value.is_empty()).map(PathBuf::from);
    let mut words = args.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--cell" => cell = Some(words.next().ok_or("--cell needs a name")?.clone()),
            "--pdk-root" => pdk_root = Some(PathBuf::from(words.next().ok_or("--pdk-root needs a folder")?)),
            option if option.starts_with("--") => return Err(format!("unknown option {}", option)),
            file => files.push(PathBuf::from(file)),
        }
    }
    let [gds, nets]: [PathBuf; 2] = files
        .try_into()
        .map_err(|files: Vec<PathBuf>| format!("expected two file names (GDS and net list), found {}", files.len()))?;
    let pdk_root = pdk_root.ok_or("PDK_ROOT is not set and --pdk-root is not given")?;
    Ok(Options { gds, nets, cell, pdk_root })
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.iter().any(|word| word == "-h" || word == "--help") {
        println!("{}", USAGE);
        return ExitCode::SUCCESS;
    }

    // Read the options
    let options = match parse(&args) {
        Ok(options) => options,
        Err(message) => {
            eprintln!("routecheck: error: {}\n{}", message, USAGE);
            return ExitCode::from(2);
        }
    };

    // Check and report
    match check_files(&options.gds, &options.nets, options.cell.as_deref(), &options.pdk_root) {
        Ok(report) => {
            for finding in &report.findings {
                println!("{}", finding);
            }
            println!("{}", report.summary());
            if report.is_clean() {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            }
        }
        Err(error) => {
            eprintln!("routecheck: error: {}", error);
            ExitCode::from(2)
        }
    }
}
