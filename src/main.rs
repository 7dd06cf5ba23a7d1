//! mako: sizing tool and array compiler for matched receiver baseband arrays on IHP SG13G2.
//!
//!     mako size    [--spec specs/rx_i.toml] [--out build]   build/size/sizing.json
//!     mako netlist [--out build]                            build/netlist/CELL.spice
//!     mako tile    [--out build]                            build/gds/CELL.gds, build/lef/CELL.lef
//!
//! Every input is read and checked before anything is written; an error names its key and exits 2.

mod kit;
mod netlist;
mod sizing;
mod spec;
mod tiler;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

struct Args {
    command: String,
    spec: PathBuf,
    out: PathBuf,
}

const USAGE: &str = "usage: mako size|netlist|tile [--spec FILE] [--out DIR]";

fn parse_args() -> Result<Args, String> {
    let mut it = std::env::args().skip(1);
    let command = it.next().ok_or(USAGE)?;
    let mut a = Args { command, spec: "specs/rx_i.toml".into(), out: "build".into() };
    while let Some(flag) = it.next() {
        let val = it.next().ok_or(format!("{flag} needs a value; {USAGE}"))?;
        match flag.as_str() {
            "--spec" => a.spec = val.into(),
            "--out" => a.out = val.into(),
            _ => return Err(format!("unknown option {flag}; {USAGE}")),
        }
    }
    Ok(a)
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(d) = path.parent() {
        std::fs::create_dir_all(d).map_err(|e| format!("cannot make {}: {e}", d.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

fn sizing_path(out: &Path) -> PathBuf {
    out.join("size").join("sizing.json")
}

fn run(a: &Args) -> Result<(), String> {
    match a.command.as_str() {
        "size" => {
            let spec = spec::DesignSpec::load(&a.spec).map_err(|e| format!("{}: {e}", a.spec.display()))?;
            let s = sizing::first_cut(&spec);
            s.check()?;
            let text = serde_json::to_string_pretty(&s).map_err(|e| e.to_string())?;
            write(&sizing_path(&a.out), &(text + "\n"))
        }
        "netlist" => {
            let s = sizing::Sizing::load(&sizing_path(&a.out))?;
            let mut texts = Vec::new();
            for (cell, plan) in &s.cells {
                texts.push((cell.clone(), netlist::cell_netlist(cell, plan, &s)?));
            }
            for (cell, text) in texts {
                write(&a.out.join("netlist").join(format!("{cell}.spice")), &text)?;
            }
            Ok(())
        }
        "tile" => {
            let s = sizing::Sizing::load(&sizing_path(&a.out))?;
            tiler::tile_all(&s, &a.out.join("leaf"), &a.out).map(|_| ())
        }
        _ => Err(USAGE.into()),
    }
}

fn main() -> ExitCode {
    let args = match parse_args() {
        Ok(a) => a,
        Err(e) => {
            eprintln!("mako: error: {e}");
            return ExitCode::from(2);
        }
    };
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("mako: error: {e}");
            ExitCode::from(2)
        }
    }
}
