// ==================================================================================================
// main.rs
// mako command line
// ==================================================================================================

mod bench;
mod bus;
mod cost;
mod files;
mod hrr;
mod kit;
mod limits;
mod loads;
mod netlist;
mod ngspice;
mod reduce;
mod reduction;
mod sitemap;
mod sizer;
mod spec;
mod study;
mod tiler;

use std::path::PathBuf;
use std::process::ExitCode;

use sizer::sizing::{sizing_path, Sizing};
use sizer::{matching, predict, size};

const USAGE: &str = "\
usage: mako COMMAND [--spec FILE] [--limits FILE] [--out FOLDER] [--values FILE]
       mako reduce CELL... [--out FOLDER]
       mako step-study|cost-study|bus-study|hrr-schematic [--limits FILE] [--out FOLDER] [--jobs N]
       mako load-check LOG...
       mako load-schematic [--corners LIST] [--lo MHZ] [--limits FILE] [--out FOLDER] [--jobs N]

commands:
  size      sweep the gm/ID, switch and rppd tables with ngspice, size the cells and write
            FOLDER/size/sizing.json, predictions.csv, vcm_study.csv, gm_study.csv and the
            match predictions and studies rppd.csv, match.csv, match_offsets.csv,
            match_ripple.csv, match_carry.csv and match_capacitors.csv
  netlist   write FOLDER/netlist/CELL.spice from sizing.json
  tile      write FOLDER/gds/CELL.gds and FOLDER/lef/CELL.lef from sizing.json and FOLDER/leaf
  bench     write the match bench FOLDER/bench/match.sp and the hrr bench in its two forms,
            hrr.sp and hrr_in_channel.sp, from sizing.json
  method    run the match bench on known loads in FOLDER/check/method; fails on a miss
  hrr-method
            run both forms of the hrr bench on an ideal mixer of three weightings at 300 MHz in
            FOLDER/check/hrr/method and compare with the hand calculation (S4); writes
            FOLDER/check/hrr/method.csv; fails on a miss
  hrr-schematic
            run both forms of the hrr bench on rx_i's schematic at tt and 300 MHz in
            FOLDER/check/hrr/rx_i beside S4's figures; writes FOLDER/check/hrr/rx_i.csv; prints a
            listed miss when the short form reads a higher HRR3 or HRR5 than the in-channel form
  load-check
            read each bb net's phase at the third's and the fifth's bins from the last window
            of each hrr LOG, take out the ideal progression of n x 45 degrees a path and print
            every net's deviation from the circular mean; fails when a net is more than 0.1
            degree off at the fifth's bin, or when a LOG is missing or lacks a net
  load-schematic
            run the short form of the hrr bench on rx_i's schematic at T/800 and 300 MHz (--lo), one
            run a corner in FOLDER/check/loads/CORNER (CORNER_MHZ off 300 MHz), apply load-check to the window after 150 ns of
            each and print how far the deviations moved from the window after 50 ns
  check     simulate each prediction in FOLDER/check/predictions and compare; fails on a miss
  match-check
            compare the predicted Zin (FOLDER/size/match.csv) with the match bench's schematic runs
            in signoff's values (--values FILE); writes FOLDER/check/match/compare.csv
  reduce    merge the finger devices of Magic's FOLDER/extracted/CELL.spice into
            FOLDER/reduced/CELL.spice, dropping tied-off dummies; fails if a total changes
  reduction-check
            simulate gm_unit and mixer_path from Magic's netlist and the reduced one, and the gm
            array's groups from Magic's netlist, the reduced one and the schematic, in
            FOLDER/check/reduction and compare; fails on a miss
  step-study
            run the match bench on rx_i's schematic at tt, 100 and 500 MHz, with the pulse and the
            smooth LO at T/200, T/100 and T/50, windows after 150, 100 and 50 ns, then tolerance
            options at the largest step that holds; writes FOLDER/study/step/step.csv and prints
            the choice against the pulse LO at T/200 after 150 ns
  cost-study
            run the match bench at tt on rx_i's schematic, on the drawn rx_i reduced whole
            (FOLDER/reduced/rx_i.spice) and on the merged stand-in, at 500 MHz with the reference
            and the chosen settings and at 300 MHz with the chosen, and the hrr bench at T/800 and
            500 MHz on all three, in one batch; writes FOLDER/study/cost/cost.csv, each run's cost
            a cycle over the schematic's chosen run at 500 MHz and over its own schematic run
  bus-study
            copy the reduced rx_i with each path's switches behind the drawn rf and rpn series
            resistance of FOLDER/gds/rx_i_wiring.csv, run the match bench at tt and 100 MHz on the
            reduced netlist and on the copy in one batch and write their Zin, |Gamma| and S11 and
            the difference to FOLDER/study/bus/bus.csv

options:
  --spec FILE     design spec (default specs/rx_i.toml)
  --limits FILE   locked limits with the corners and rows (default signoff/baseband.limits.toml)
  --out FOLDER    build folder (default build)
  --values FILE   signoff's spec/values.csv of a match run (match-check only)
  --jobs N        ngspice runs at once, one thread each (studies, bus-study, hrr-schematic, load-schematic and
                  the array runs of reduction-check, default 1)
  --corners LIST  corners of the limits, comma-separated (load-schematic, default tt,ss,ff)
  --lo MHZ        LO frequency of the runs (load-schematic, default 300)

Every input is read and checked before anything is written.";

struct Arguments {
    command: String,
    spec: PathBuf,
    limits: PathBuf,
    out: PathBuf,
    values: Option<PathBuf>,
    cells: Vec<String>,
    logs: Vec<PathBuf>,
    corners: Vec<String>,
    lo_hz: f64,
    jobs: usize,
}

const COMMANDS: [&str; 16] = [
    "size",
    "netlist",
    "tile",
    "bench",
    "method",
    "hrr-method",
    "hrr-schematic",
    "load-check",
    "load-schematic",
    "check",
    "match-check",
    "reduce",
    "reduction-check",
    "step-study",
    "cost-study",
    "bus-study",
];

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
        values: None,
        cells: Vec::new(),
        logs: Vec::new(),
        corners: loads::CORNERS.map(String::from).to_vec(),
        lo_hz: hrr::CHANNEL_LO_HZ,
        jobs: 1,
    };
    while let Some(option) = words.next() {
        if arguments.command == "reduce" && !option.starts_with('-') {
            arguments.cells.push(option);
            continue;
        }
        if arguments.command == "load-check" && !option.starts_with('-') {
            arguments.logs.push(option.into());
            continue;
        }
        if option == "--corners" {
            let text = words.next().ok_or("--corners needs a value")?;
            arguments.corners = text.split(',').map(|name| name.trim().to_string()).collect();
            if arguments.corners.iter().any(String::is_empty) {
                return Err(format!("--corners {text} names an empty corner"));
            }
            continue;
        }
        if option == "--lo" {
            let text = words.next().ok_or("--lo needs a value")?;
            let mhz: f64 = text.parse().ok().filter(|mhz: &f64| mhz.is_finite() && *mhz > 0.0).ok_or(format!("--lo {text} is not a frequency in MHz"))?;
            arguments.lo_hz = mhz * 1e6;
            continue;
        }
        if option == "--jobs" {
            let text = words.next().ok_or("--jobs needs a value")?;
            arguments.jobs = text.parse().ok().filter(|&jobs| jobs > 0).ok_or(format!("--jobs {text} is not a count of runs"))?;
            continue;
        }
        if option == "--values" {
            arguments.values = Some(words.next().ok_or("--values needs a value")?.into());
            continue;
        }
        let slot = match option.as_str() {
            "--spec" => &mut arguments.spec,
            "--limits" => &mut arguments.limits,
            "--out" => &mut arguments.out,
            _ => return Err(format!("unknown option {option}")),
        };
        *slot = words.next().ok_or(format!("{option} needs a value"))?.into();
    }
    if arguments.command == "reduce" && arguments.cells.is_empty() {
        return Err("reduce needs at least one CELL".into());
    }
    if arguments.command == "load-check" && arguments.logs.is_empty() {
        return Err("load-check needs at least one LOG".into());
    }
    Ok(arguments)
}

fn run(arguments: &Arguments) -> Result<(), String> {
    match arguments.command.as_str() {
        "size" => size::run(&arguments.spec, &arguments.limits, &arguments.out),
        "check" => {
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let predictions = predict::read_csv(&arguments.out.join("size").join("predictions.csv"))?;
            let run_folder = arguments.out.join("check").join("predictions");
            let outcomes = predict::check(&predictions, &limits, &sizing, &arguments.out.join("netlist"), &run_folder)?;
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
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;

            // All cells first, so that an error writes nothing
            let mut texts = Vec::new();
            for (cell, plan) in &sizing.cells {
                texts.push((cell.clone(), netlist::cell_netlist(cell, plan, &sizing)?));
            }
            texts.push((sitemap::ARRAY_CELL.to_string(), netlist::array_netlist(&sizing)?));
            texts.push((netlist::RX_CELL.to_string(), netlist::rx_netlist(&sizing)?));

            for (cell, text) in texts {
                files::write(&arguments.out.join("netlist").join(format!("{cell}.spice")), text.as_bytes())?;
            }
            Ok(())
        }
        "bench" => {
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
            bench::check_pulse(&sizing.matching)?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let load = bench::Load::Channel { design: &sizing.matching, bias_a: sizing.unit_current_a, source_ohm: sizing.source_ohm };
            let corner = limits.corner("tt")?;
            let mut decks = vec![("match".to_string(), bench::match_deck(&load, corner, &bench::CHOSEN, None))];
            for plan in &hrr::FORMS {
                decks.push((plan.name.to_string(), hrr::hrr_deck(&load, plan, corner, &bench::CHOSEN, None)));
            }
            for (name, deck) in decks {
                files::write(&arguments.out.join("bench").join(format!("{name}.sp")), deck.as_bytes())?;
            }
            Ok(())
        }
        "method" => {
            let limits = limits::Limits::load(&arguments.limits)?;
            let outcomes = bench::method_check(limits.corner("tt")?, &arguments.out.join("check").join("method"))?;
            let mut misses = Vec::new();
            println!("load                 expected            measured            s11 hand  s11 bench");
            for outcome in &outcomes {
                println!(
                    "{:<20} {:>7.2} {:+8.2}j  {:>7.2} {:+8.2}j  {:>8.2}  {:>9.2}  {}",
                    outcome.name,
                    outcome.expected.re,
                    outcome.expected.im,
                    outcome.zin.re,
                    outcome.zin.im,
                    outcome.expected_db(),
                    outcome.s11_db,
                    if outcome.passes() { "pass" } else { "MISS" }
                );
                if !outcome.passes() {
                    misses.push(outcome.name.clone());
                }
            }
            if misses.is_empty() {
                Ok(())
            } else {
                Err(format!("the match bench missed its hand figure on {}", misses.join(", ")))
            }
        }
        "hrr-method" => {
            let design = spec::DesignSpec::load(&arguments.spec)?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let folder = arguments.out.join("check").join("hrr");
            let outcomes = hrr::method_check(limits.corner("tt")?, design.rp_code_bits, &folder.join("method"))?;
            let table = hrr::method_table(&outcomes);
            print!("{table}");
            files::write(&folder.join("method.csv"), hrr::method_csv(&outcomes).as_bytes())?;
            let misses: Vec<String> = outcomes
                .iter()
                .filter(|outcome| !outcome.passes())
                .map(|outcome| format!("{} ({})", outcome.name, outcome.misses().join(", ")))
                .collect();
            if misses.is_empty() {
                Ok(())
            } else {
                Err(format!("the hrr bench missed the hand calculation on {}", misses.join(", ")))
            }
        }
        "hrr-schematic" => {
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let corner = limits.corner("tt")?;
            let load = bench::Load::Channel { design: &sizing.matching, bias_a: sizing.unit_current_a, source_ohm: sizing.source_ohm };
            let weights = sizer::weights::Weights::from_map(&sizing.gm_array);
            let prediction = hrr::hand_figures(&weights, hrr::CHANNEL_LO_HZ);
            let folder = arguments.out.join("check").join("hrr");

            let started = std::time::Instant::now();
            let runs = hrr::schematic_run(&load, corner, &arguments.out, &folder.join("rx_i"), arguments.jobs)?;
            println!("form             gconv_ms  hrr3_db  hrr5_db  lo_cycles  analysis_s  s_per_cycle");
            for run in &runs {
                let figures = &run.figures;
                println!(
                    "{:<16} {:>8.4} {:>8.2} {:>8.2} {:>10.0} {:>11.1} {:>12.3}",
                    run.form,
                    figures.gconv_ms,
                    figures.hrr3_db,
                    figures.hrr5_db,
                    run.lo_cycles,
                    run.seconds,
                    run.seconds_per_cycle()
                );
            }
            let rectangle = sizer::weights::Window::Rectangle;
            println!(
                "S4 for {}: hrr3 {:.2} dB, hrr5 {:.2} dB with the bench's LO at {} MHz; {:.2} and {:.2} dB with T/8 windows",
                weights.text(),
                prediction.hrr3_db,
                prediction.hrr5_db,
                spec::plain(hrr::CHANNEL_LO_HZ / 1e6),
                sizer::weights::rejection_db(&weights, &rectangle, 3),
                sizer::weights::rejection_db(&weights, &rectangle, 5)
            );
            println!("batch of {} runs on {} jobs: {:.0} s", runs.len(), arguments.jobs, started.elapsed().as_secs_f64());
            files::write(&folder.join("rx_i.csv"), hrr::channel_csv(&runs, &corner.name, &prediction).as_bytes())?;

            let [short, in_channel] = [hrr::SHORT.name, hrr::IN_CHANNEL.name]
                .map(|form| runs.iter().find(|run| run.form == form).map(|run| run.figures).ok_or(format!("no run of {form}")));
            // The order is read at the match bench's step, which does not hold HRR near 55 dB, so a reversed
            // order is printed as a listed miss (datasheet "mako-tiles gm array", Section 5.4) and fails nothing.
            let above = hrr::short_above_in_channel(&short?, &in_channel?);
            if above.is_empty() {
                println!("order: the short form reads no higher HRR than the in-channel form");
            } else {
                println!("order: listed miss, the short form reads a higher {} than the in-channel form", above.join(" and "));
            }
            Ok(())
        }
        "load-check" => {
            let outcomes = arguments.logs.iter().map(|log| loads::Outcome::read(log)).collect::<Result<Vec<_>, String>>()?;
            for outcome in &outcomes {
                println!("{}", loads::table(outcome));
            }
            let misses: Vec<String> =
                outcomes.iter().filter(|outcome| !outcome.passes()).map(|outcome| format!("{} (bb{})", outcome.name, outcome.worst().0)).collect();
            if misses.is_empty() {
                Ok(())
            } else {
                Err(format!("the bb nets' phases missed {} deg of the mean progression in {}", loads::TOLERANCE_DEG, misses.join(", ")))
            }
        }
        "load-schematic" => {
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let corners = arguments.corners.iter().map(|name| limits.corner(name)).collect::<Result<Vec<_>, String>>()?;
            let load = bench::Load::Channel { design: &sizing.matching, bias_a: sizing.unit_current_a, source_ohm: sizing.source_ohm };
            let folder = arguments.out.join("check").join("loads");

            let started = std::time::Instant::now();
            let runs = loads::schematic_run(&load, &corners, arguments.lo_hz, &arguments.out, &folder, arguments.jobs)?;
            let mut failures = Vec::new();
            for (corner, run) in corners.iter().zip(&runs) {
                match run {
                    Ok(run) => {
                        println!("{} at {} MHz, analysis {:.1} s", run.corner, spec::plain(arguments.lo_hz / 1e6), run.seconds);
                        let figures = &run.figures;
                        println!("gconv {:.2} mS, hrr3 {:.2} dB, hrr5 {:.2} dB", figures.gconv_ms, figures.hrr3_db, figures.hrr5_db);
                        print!("{}", loads::table(&run.outcome));
                        println!(
                            "the deviations moved by up to {:.3} deg from the window after {} to the one after {}\n",
                            run.settling_deg(),
                            bench::nanoseconds(loads::EARLY_SETTLE_S),
                            bench::nanoseconds(loads::SETTINGS.settle_s)
                        );
                        if !run.outcome.passes() {
                            failures.push(format!("{} (bb{})", corner.name, run.outcome.worst().0));
                        }
                    }
                    Err(error) => {
                        eprintln!("{}: {error}", corner.name);
                        failures.push(format!("{} (no figures)", corner.name));
                    }
                }
            }
            println!("batch of {} runs on {} jobs: {:.0} s", runs.len(), arguments.jobs, started.elapsed().as_secs_f64());
            if failures.is_empty() {
                Ok(())
            } else {
                Err(format!("the load-equality check failed at {}", failures.join(", ")))
            }
        }
        "match-check" => {
            let values_path = arguments.values.clone().ok_or("match-check needs --values FILE")?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let values = files::read_text(&values_path)?;
            let measured = matching::read_values(&values, &values_path.display().to_string())?;

            // Predictions of a refused sizing lie beside no sizing.json and are not compared.
            Sizing::load(&sizing_path(&arguments.out))?;
            let predicted_path = arguments.out.join("size").join("match.csv");
            let predicted = matching::read_match_csv(&files::read_text(&predicted_path)?, &predicted_path.display().to_string())?;
            let comparisons = matching::compare(&measured, &predicted)?;
            let (report, misses) = matching::comparison_report(&comparisons, limits.row_max("s11", "dB")?);
            print!("{report}");
            if let Some(worst) = matching::worst(&comparisons) {
                println!("worst Zin error: {:.2} % at {} {:.0} Hz", worst.error * 100.0, worst.measured.corner, worst.measured.lo_hz);
            }
            files::write(&arguments.out.join("check").join("match").join("compare.csv"), report.as_bytes())?;
            if misses.is_empty() {
                Ok(())
            } else {
                Err(format!("match predictions missed: {}", misses.join(", ")))
            }
        }
        "reduce" => {
            for (cell, reduction) in reduce::reduce_cells(&arguments.cells, &arguments.out)? {
                println!("{}", reduction.summary(&cell));
            }
            Ok(())
        }
        "reduction-check" => {
            let design = spec::DesignSpec::load(&arguments.spec)?;
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let outcome = reduction::check(&sizing, limits.corner("tt")?, &arguments.out, arguments.jobs)?;
            print!("{}", reduction::report(&outcome.comparisons));
            let admittance = &outcome.admittance;
            for (form, (conductance, capacitance)) in admittance.forms() {
                println!(
                    "rf admittance of a path at {:.0} MHz, {form}: {:.4} mS + j omega {:.4} pF",
                    reduction::ADMITTANCE_HZ / 1e6,
                    conductance * 1e3,
                    capacitance * 1e12
                );
            }
            let allowance = design.matching.gate_fringe_f;
            println!(
                "rf capacitance, one path on and {} off, Magic's less reduced: {:.4} pF against the allowance of {:.4} pF",
                sizer::plan::PATHS - 1,
                admittance.difference_f() * 1e12,
                allowance * 1e12
            );
            let (magic, reduced) = outcome.mean_offsets;
            println!("mean offset over {} samples: Magic's {:.1} uV, reduced {:.1} uV", reduction::SAMPLES, magic * 1e6, reduced * 1e6);
            let array = &outcome.array;
            if let Some(role) = array.roles.first() {
                let kit = &role.figures.kit;
                println!(
                    "kit mismatch of the array's devices ({}): delvto {} mV um, factuo {} % um, dw {} nm, dl {} nm",
                    limits.corner("tt")?.with_mismatch().mos_section(),
                    kit.delvto_v_um * 1e3,
                    kit.factuo_um * 1e2,
                    kit.dw_m * 1e9,
                    kit.dl_m * 1e9
                );
            }
            for spread in &array.groups {
                println!(
                    "group {}: {} units, {} devices reduced; gm {:.4} mS; sigma {:.4} % merged, {:.4} % per unit, ratio {:.3}; \
                     from the kit {:.4} % and {:.4} %, ratio {:.3}; {:+.1} % off it",
                    spread.group,
                    spread.units,
                    spread.reduced_devices,
                    spread.merged.mean * 1e3,
                    spread.merged.relative() * 100.0,
                    spread.per_unit.relative() * 100.0,
                    spread.measured_ratio(),
                    spread.hand_merged * 100.0,
                    spread.hand_per_unit * 100.0,
                    spread.hand_ratio(),
                    spread.ratio_error() * 100.0
                );
            }
            for (name, seconds) in &outcome.runs {
                println!("run {name}: {seconds:.1} s");
            }
            println!("array runs: {} on {} jobs in {:.0} s", array.runs, arguments.jobs, array.seconds);
            if let Some(worst) = reduction::worst(&outcome.comparisons) {
                println!("worst: {} at {:.3} % against {} %", worst.name, worst.error() * 100.0, worst.tolerance * 100.0);
            }
            if let Some(worst) = reduction::worst_group(&array.groups) {
                println!("worst group: {} at {:+.1} % from the hand ratio against {} %", worst.group, worst.ratio_error() * 100.0, reduction::RATIO_TOLERANCE * 100.0);
            }
            let mut misses: Vec<String> = outcome.comparisons.iter().filter(|one| !one.passes()).map(|one| one.name.clone()).collect();
            if !admittance.within(allowance) {
                misses.push("the rf gate fringe, which exceeds match.gate_fringe".into());
            }
            let mut failures = Vec::new();
            if !misses.is_empty() {
                failures.push(format!("the reduced netlists missed Magic's on {}", misses.join(", ")));
            }
            failures.extend(array.groups.iter().flat_map(|spread| spread.misses()));
            if failures.is_empty() {
                Ok(())
            } else {
                Err(failures.join("; "))
            }
        }
        "step-study" => {
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let load = bench::Load::Channel { design: &sizing.matching, bias_a: sizing.unit_current_a, source_ohm: sizing.source_ohm };
            let netlists = arguments.out.join("netlist");
            let mut cells = vec![netlists.join(format!("{}.spice", netlist::RX_CELL))];
            cells.extend(study::STAND_IN_CELLS.iter().map(|cell| netlists.join(format!("{cell}.spice"))));
            let includes = study::include_lines(&cells)?;
            let folder = arguments.out.join("study").join("step");
            let (rows, chosen) = study::step_study(&load, limits.corner("tt")?, &includes, &folder, arguments.jobs)?;
            print!("{}", study::step_csv(&rows));
            println!("chosen: {}", study::describe(&chosen));
            Ok(())
        }
        "cost-study" => {
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let load = bench::Load::Channel { design: &sizing.matching, bias_a: sizing.unit_current_a, source_ohm: sizing.source_ohm };
            let folder = arguments.out.join("study").join("cost");
            let started = std::time::Instant::now();
            let rows = cost::cost_study(&load, limits.corner("tt")?, &arguments.out, &folder, arguments.jobs)?;
            print!("{}", cost::cost_csv(&rows));
            println!("batch of {} runs, {} at once, in {:.1} min", rows.len(), arguments.jobs, started.elapsed().as_secs_f64() / 60.0);
            Ok(())
        }
        "bus-study" => {
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
            let limits = limits::Limits::load(&arguments.limits)?;
            let load = bench::Load::Channel { design: &sizing.matching, bias_a: sizing.unit_current_a, source_ohm: sizing.source_ohm };
            let folder = arguments.out.join("study").join("bus");
            let started = std::time::Instant::now();
            let study = bus::bus_study(&load, limits.corner("tt")?, &arguments.out, &folder, arguments.jobs)?;
            println!("path  rf_ohm  rpn_ohm  devices moved");
            for path in 0..sizer::plan::PATHS {
                let devices: Vec<&str> = study.moved.iter().filter(|one| one.path == path).map(|one| one.device.as_str()).collect();
                println!("{path:>4} {:>7.4} {:>8.4}  {}", study.series.of(bus::Bus::Rf, path), study.series.of(bus::Bus::Rpn, path), devices.join(" "));
            }
            println!("copy: {}", study.netlist.display());
            print!("{}", bus::bus_csv(&study.rows[0], &study.rows[1], bus::BUS_LO_HZ));
            println!("batch of {} runs on {} jobs: {:.0} s", study.rows.len(), arguments.jobs, started.elapsed().as_secs_f64());
            Ok(())
        }
        "tile" => {
            let sizing = Sizing::load(&sizing_path(&arguments.out))?;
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
