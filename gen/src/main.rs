// slategen: SLATE's cell generator.

use slategen::{gds, mag, solver::Runner, tech, Report};
use serde_json::json;
use std::path::{Path, PathBuf};
use std::time::Instant;

struct Options {
    tech: PathBuf,
    runner: Runner,
    out: PathBuf,
    schematics: Vec<PathBuf>,
    placement: Option<PathBuf>,
    fold_only: bool,
    search: bool,
    record: bool,
}

fn usage() -> String {
    "usage: slategen [--tech tech/slate.toml] [--solver cpsat|z3] [--python PY] [--script solver/solve.py] [--out build] [--placement FILE | --search | --record] [--fold] CELL.spice ...".into()
}

fn options(args: &[String]) -> Result<Options, String> {
    let mut tech = PathBuf::from("tech/slate.toml");
    let mut python = PathBuf::from(std::env::var("SLATE_PYTHON").unwrap_or_else(|_| "build/venv/bin/python".into()));
    let mut script = PathBuf::from("solver/solve.py");
    let mut solver = String::from("cpsat");
    let mut out = PathBuf::from("build");
    let mut schematics = Vec::new();
    let mut placement = None;
    let mut fold_only = false;
    let mut search = false;
    let mut record = false;
    let mut i = 0;
    while i < args.len() {
        let value = |i: usize| args.get(i + 1).cloned().ok_or_else(usage);
        match args[i].as_str() {
            "--tech" => tech = PathBuf::from(value(i)?),
            "--python" => python = PathBuf::from(value(i)?),
            "--script" => script = PathBuf::from(value(i)?),
            "--solver" => solver = value(i)?,
            "--out" => out = PathBuf::from(value(i)?),
            "--placement" => placement = Some(PathBuf::from(value(i)?)),
            flag @ ("--fold" | "--search" | "--record") => {
                match flag {
                    "--fold" => fold_only = true,
                    "--search" => search = true,
                    _ => record = true,
                }
                i += 1;
                continue;
            }
            a if a.starts_with("--") => return Err(usage()),
            a => {
                schematics.push(PathBuf::from(a));
                i += 1;
                continue;
            }
        }
        i += 2;
    }
    if schematics.is_empty() || !(solver == "cpsat" || solver == "z3") || (placement.is_some() && (search || record)) {
        return Err(usage());
    }
    Ok(Options {
        tech,
        runner: Runner::new(python, script, &solver, out.join("gen"), 0, 1),
        out,
        schematics,
        placement,
        fold_only,
        search,
        record,
    })
}

fn write(out: &Path, folder: &str, name: &str, ext: &str, data: &[u8]) -> Result<(), String> {
    let folder = out.join(folder);
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {}", folder.display(), e))?;
    let file = folder.join(format!("{}.{}", name, ext));
    std::fs::write(&file, data).map_err(|e| format!("{}: {}", file.display(), e))
}

/// OUT/place/NAME.place: the placement that the search found, with the digests of its inputs.
fn record_placement(out: &Path, path: &Path, tech: &tech::Tech, runner: &Runner, report: &Report) -> Result<(), String> {
    let netlist = slategen::netlist::read(path)?;
    let fingers = slategen::fold::fold(&netlist, tech)?;
    let placement = report.placement.as_ref().ok_or_else(|| format!("{}: drawn with no solve, so there is no placement to record", netlist.name))?;
    let solver = report.records.iter().find_map(|r| r["detail"]["solver"].as_str().map(str::to_string)).unwrap_or_default();
    let ortools = slategen::record::ortools_version(&solver)
        .ok_or_else(|| format!("{}: a placement is recorded from a CP-SAT search, and the answers name '{}'", netlist.name, solver))?;
    let digests = slategen::record::digests(&netlist, tech, &runner.script)?;
    let command = format!("--record {}", path.display());
    let text = slategen::record::write(&command, &digests, ortools, placement, &fingers, &netlist, &report.records)?;
    write(out, "place", &netlist.name, "place", text.as_bytes())
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let opts = match options(&args) {
        Ok(o) => o,
        Err(e) => {
            eprintln!("{}", e);
            std::process::exit(2);
        }
    };
    let tech = match tech::Tech::load(&opts.tech) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("slategen: {}", e);
            std::process::exit(2);
        }
    };
    let mut runner = opts.runner.clone();
    runner.seed = tech.solver.seed;
    runner.workers = tech.solver.workers;
    runner.probing = Some(tech.solver.probing);
    let mut failed = false;
    for path in &opts.schematics {
        // The fingers as drawn, which the sizing study simulates. A schematic that cannot be
        // read or folded is reported by the generation below, with its record.
        let folded = slategen::netlist::read(path)
            .and_then(|netlist| slategen::fold::fold(&netlist, &tech).and_then(|fingers| slategen::fold::netlist_text(&netlist, &fingers)).map(|text| (netlist.name, text)));
        let written = match folded {
            Ok((name, text)) => write(&opts.out, "fold", &name, "spice", text.as_bytes()),
            Err(e) if opts.fold_only => Err(e),
            Err(_) => Ok(()),
        };
        if let Err(e) = written {
            eprintln!("slategen: {}", e);
            failed = true;
            continue;
        }
        if opts.fold_only {
            continue;
        }
        let began = Instant::now();
        let mut report = Report::default();
        // a recorded placement beside the schematic pins the fingers, unless the search is asked for
        let beside = path.with_extension("place");
        let fixed = match &opts.placement {
            Some(file) => Some(file.clone()),
            None if !(opts.search || opts.record) && beside.is_file() => Some(beside),
            None => None,
        };
        let outcome = slategen::generate(path, &tech, &runner, &mut report, fixed.as_deref());
        let seconds = began.elapsed().as_secs_f64();
        // adding 0.0 turns the empty sum, which is -0.0, into 0.0
        let work: f64 = report.records.iter().filter_map(|r| r["work"].as_f64()).sum::<f64>() + 0.0;
        let solves = report.records.iter().filter(|r| r["model"].is_string()).count();
        let settled = report.records.iter().find_map(|r| r["result"]["settled"].as_bool());
        let bound = report.records.iter().find_map(|r| r["result"]["bound"].as_i64());
        let recorded_solves = report.recorded.as_ref().and_then(|r| r["solves"].as_array().cloned()).unwrap_or_default();
        let nearest = slategen::largest_share(&report.records).max(slategen::largest_share(&recorded_solves));
        let stem = path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
        let name = outcome.as_ref().map(|cell| cell.name.clone()).unwrap_or(stem);

        // the record of every cell, a failed one too, so the solves that led there can be read
        let mut summary = json!({"cell": name, "seconds": seconds, "work": work, "solver": runner.solver, "solves": report.records,
            "placement": fixed.as_ref().map(|f| f.display().to_string())});
        if let Some(recorded) = &report.recorded {
            summary["recorded"] = recorded.clone();
        }
        let written = match &outcome {
            Ok(cell) => {
                summary["sites"] = json!(cell.width / tech.site);
                summary["bound"] = json!(bound);
                summary["largest_share"] = json!(nearest);
                summary["near_limit"] = json!(nearest > tech.solver.near_limit);
                mag::write(cell)
                    .and_then(|m| write(&opts.out, "mag", &cell.name, "mag", m.as_bytes()))
                    .and_then(|_| write(&opts.out, "gds", &cell.name, "gds", &gds::write(cell)))
                    .and_then(|_| if opts.record { record_placement(&opts.out, path, &tech, &runner, &report) } else { Ok(()) })
            }
            Err(e) => {
                summary["failed"] = json!(e);
                Ok(())
            }
        };
        let recorded = write(&opts.out, "gen", &name, "json", serde_json::to_string_pretty(&summary).unwrap().as_bytes());
        match (outcome, written.and(recorded)) {
            (Ok(cell), Ok(())) => {
                let mut note = String::new();
                if settled == Some(false) {
                    note.push_str(", routing not settled");
                }
                if nearest > tech.solver.near_limit {
                    note.push_str(", near its limit");
                }
                let sites = cell.width / tech.site;
                match bound {
                    Some(bound) => println!(
                        "slategen: {} {} sites (bound {}), {} solves, work {:.3}, largest solve {:.0} % of its limit, {:.1} s{}",
                        cell.name, sites, bound, solves, work, 100.0 * nearest, seconds, note
                    ),
                    None => println!("slategen: {} {} sites, drawn with no solve", cell.name, sites),
                }
            }
            (Ok(_), Err(e)) | (Err(e), _) => {
                eprintln!("slategen: {}", e);
                failed = true;
            }
        }
    }
    if failed {
        std::process::exit(1);
    }
}
