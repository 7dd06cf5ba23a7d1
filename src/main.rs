// ==================================================================================================
// main.rs
// mako command line
// ==================================================================================================

mod files;
mod gmid;
mod kit;
mod limits;
mod netlist;
mod ngspice;
mod predict;
mod sitemap;
mod sizing;
mod spec;
mod switch;
mod tiler;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "\
usage: mako COMMAND [--spec FILE] [--limits FILE] [--out FOLDER]

commands:
  size      sweep the gm/ID and switch tables with ngspice, size the cells and write
            FOLDER/size/sizing.json, predictions.csv, vcm_study.csv and gm_study.csv
  netlist   write FOLDER/netlist/CELL.spice from sizing.json
  tile      write FOLDER/gds/CELL.gds and FOLDER/lef/CELL.lef from sizing.json and FOLDER/leaf
  check     simulate each prediction in FOLDER/check/predictions and compare; fails on a miss

options:
  --spec FILE     design spec (default specs/rx_i.toml)
  --limits FILE   locked limits with the corners and rows (default signoff/baseband.limits.toml)
  --out FOLDER    build folder (default build)

Every input is read and checked before anything is written.";

struct Arguments {
    command: String,
    spec: PathBuf,
    limits: PathBuf,
    out: PathBuf,
}

const COMMANDS: [&str; 4] = ["size", "netlist", "tile", "check"];

fn parse_arguments() -> Result<Arguments, String> {
    let mut words = std::env::args().skip(1);
    let command = words.next().ok_or("no command given")?;
    if !COMMANDS.contains(&command.as_str()) {
        return Err(format!("unknown command {command}"));
    }
    let mut arguments = Arguments {
        command,
        spec: "specs/rx_i.toml".into(),
        limits: "signoff/baseband.limits.toml".into(),
        out: "build".into(),
    };
    while let Some(option) = words.next() {
        let slot = match option.as_str() {
            "--spec" => &mut arguments.spec,
            "--limits" => &mut arguments.limits,
            "--out" => &mut arguments.out,
            _ => return Err(format!("unknown option {option}")),
        };
        *slot = words.next().ok_or(format!("{option} needs a value"))?.into();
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
            let limits = limits::Limits::load(&arguments.limits)?;
            let size_folder = arguments.out.join("size");
            let run_folder = size_folder.join("run");

            // Tables
            let mut lengths: Vec<f64> = gmid::SWEPT_LENGTHS_UM.to_vec();
            lengths.extend([design.gm.input_l_um, design.gm.tail_l_um]);
            lengths.sort_by(f64::total_cmp);
            lengths.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
            let gmid_tables = gmid::sweep_all(&limits.corners, &lengths, &run_folder, &size_folder.join("gmid"))?;
            let fingers = (design.switch.nmos_fingers, design.switch.pmos_fingers);
            let switch_tables = switch::sweep_all(&limits.corners, design.switch.l_um, fingers, &run_folder, &size_folder.join("switch"))?;

            // Sizes and predictions
            let sized = sizing::size(&design, &limits, &gmid_tables, &switch_tables)?;
            sized.sizing.check()?;
            let text = serde_json::to_string_pretty(&sized.sizing).map_err(|error| error.to_string())? + "\n";
            files::write(&size_folder.join("predictions.csv"), predict::to_csv(&sized.predictions).as_bytes())?;
            files::write(&size_folder.join("vcm_study.csv"), sized.vcm_study.as_bytes())?;
            files::write(&size_folder.join("gm_study.csv"), sized.gm_study.as_bytes())?;
            files::write(&sizing_path(&arguments.out), text.as_bytes())
        }
        "check" => {
            let sizing = sizing::Sizing::load(&sizing_path(&arguments.out))?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let predictions = predict::read_csv(&arguments.out.join("size").join("predictions.csv"))?;
            let switch_netlist = arguments.out.join("netlist").join("mixer_switch.spice");
            let run_folder = arguments.out.join("check").join("predictions");
            let outcomes = predict::check(&predictions, &limits, &sizing, &switch_netlist, &run_folder)?;
            print!("{}", predict::report(&outcomes));
            let misses: Vec<String> = outcomes
                .iter()
                .filter(|outcome| !outcome.passes())
                .map(|outcome| format!("{} at {}", outcome.prediction.name, outcome.prediction.corner))
                .collect();
            for (name, outcome) in predict::worst(&outcomes) {
                println!("worst {name}: {:.2} % at {}", outcome.error * 100.0, outcome.prediction.corner);
            }
            if misses.is_empty() {
                Ok(())
            } else {
                Err(format!("predictions missed their tolerance: {}", misses.join(", ")))
            }
        }
        "netlist" => {
            let sizing = sizing::Sizing::load(&sizing_path(&arguments.out))?;

            // All cells first, so that an error writes nothing
            let mut texts = Vec::new();
            for (cell, plan) in &sizing.cells {
                texts.push((cell.clone(), netlist::cell_netlist(cell, plan, &sizing)?));
            }
            texts.push((sitemap::ARRAY_CELL.to_string(), sitemap::array_netlist(&sizing.gm_array)));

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
