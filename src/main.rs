// ==================================================================================================
// main.rs
// mako command line
// ==================================================================================================

mod files;
mod kit;
mod netlist;
mod sizing;
mod spec;
mod tiler;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "\
usage: mako COMMAND [--spec FILE] [--out FOLDER]

commands:
  size      read the design spec and write FOLDER/size/sizing.json
  netlist   write FOLDER/netlist/CELL.spice from sizing.json
  tile      write FOLDER/gds/CELL.gds and FOLDER/lef/CELL.lef from sizing.json and FOLDER/leaf

options:
  --spec FILE     design spec (default specs/rx_i.toml)
  --out FOLDER    build folder (default build)

Every input is read and checked before anything is written.";

struct Arguments {
    command: String,
    spec: PathBuf,
    out: PathBuf,
}

const COMMANDS: [&str; 3] = ["size", "netlist", "tile"];

fn parse_arguments() -> Result<Arguments, String> {
    let mut words = std::env::args().skip(1);
    let command = words.next().ok_or("no command given")?;
    if !COMMANDS.contains(&command.as_str()) {
        return Err(format!("unknown command {command}"));
    }
    let mut arguments = Arguments { command, spec: "specs/rx_i.toml".into(), out: "build".into() };
    while let Some(option) = words.next() {
        if option != "--spec" && option != "--out" {
            return Err(format!("unknown option {option}"));
        }
        let value = words.next().ok_or(format!("{option} needs a value"))?;
        if option == "--spec" {
            arguments.spec = value.into();
        } else {
            arguments.out = value.into();
        }
    }
    Ok(arguments)
}

fn sizing_path(out: &Path) -> PathBuf {
    out.join("size").join("sizing.json")
}

fn run(arguments: &Arguments) -> Result<(), String> {
    match arguments.command.as_str() {
        "size" => {
            let design = spec::DesignSpec::load(&arguments.spec)?;
            let sizing = sizing::first_cut(&design);
            sizing.check()?;
            let text = serde_json::to_string_pretty(&sizing).map_err(|error| error.to_string())? + "\n";
            files::write(&sizing_path(&arguments.out), text.as_bytes())
        }
        "netlist" => {
            let sizing = sizing::Sizing::load(&sizing_path(&arguments.out))?;

            // All cells first, so that an error writes nothing
            let mut texts = Vec::new();
            for (cell, plan) in &sizing.cells {
                texts.push((cell.clone(), netlist::cell_netlist(cell, plan, &sizing)?));
            }

            for (cell, text) in texts {
                files::write(&arguments.out.join("netlist").join(format!("{cell}.spice")), text.as_bytes())?;
            }
            Ok(())
        }
        "tile" => {
            let sizing = sizing::Sizing::load(&sizing_path(&arguments.out))?;
            tiler::tile_all(&sizing, &arguments.out.join("leaf"), &arguments.out).map(|_| ())
        }
        other => Err(format!("unknown command {other}")),
    }
}

fn main() -> ExitCode {
    if std::env::args().nth(1).is_some_and(|word| word == "--help" || word == "-h") {
        println!("{USAGE}");
        return ExitCode::SUCCESS;
    }
    let arguments = match parse_arguments() {
        Ok(arguments) => arguments,
        Err(error) => {
            eprintln!("mako: error: {error}\n{USAGE}");
            return ExitCode::from(2);
        }
    };
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("mako: error: {error}");
            ExitCode::from(2)
        }
    }
}
