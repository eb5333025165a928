// slategen: SLATE's cell generator.

use slategen::{gds, mag, solver::Runner, tech, Report};
use serde_json::json;
use std::path::PathBuf;
use std::time::Instant;

struct Options {
    tech: PathBuf,
    runner: Runner,
    out: PathBuf,
    schematics: Vec<PathBuf>,
    placement: Option<PathBuf>,
}

fn usage() -> String {
    "usage: slategen [--tech tech/slate.toml] [--solver cpsat|z3] [--python PY] [--script solver/solve.py] [--out build] [--placement FILE] CELL.spice ...".into()
}

fn options(args: &[String]) -> Result<Options, String> {
    let mut tech = PathBuf::from("tech/slate.toml");
    let mut python = PathBuf::from(std::env::var("SLATE_PYTHON").unwrap_or_else(|_| "build/venv/bin/python".into()));
    let mut script = PathBuf::from("solver/solve.py");
    let mut solver = String::from("cpsat");
    let mut out = PathBuf::from("build");
    let mut schematics = Vec::new();
    let mut placement = None;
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
            a if a.starts_with("--") => return Err(usage()),
            a => {
                schematics.push(PathBuf::from(a));
                i += 1;
                continue;
            }
        }
        i += 2;
    }
    if schematics.is_empty() || !(solver == "cpsat" || solver == "z3") {
        return Err(usage());
    }
    Ok(Options {
        tech,
        runner: Runner::new(python, script, &solver, out.join("gen"), 0, 1),
        out,
        schematics,
        placement,
    })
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
        let began = Instant::now();
        let mut report = Report { records: Vec::new() };
        match slategen::generate(path, &tech, &runner, &mut report, opts.placement.as_deref()) {
            Ok(cell) => {
                let write = |dir: &str, ext: &str, data: &[u8]| -> Result<(), String> {
                    let folder = opts.out.join(dir);
                    std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
                    let file = folder.join(format!("{}.{}", cell.name, ext));
                    std::fs::write(&file, data).map_err(|e| format!("{}: {}", file.display(), e))
                };
                let result = mag::write(&cell)
                    .and_then(|m| write("mag", "mag", m.as_bytes()))
                    .and_then(|_| write("gds", "gds", &gds::write(&cell)));
                let seconds = began.elapsed().as_secs_f64();
                let work: f64 = report.records.iter().filter_map(|r| r["work"].as_f64()).sum::<f64>() + 0.0;
                let summary = json!({"cell": cell.name, "sites": cell.width / tech.site, "seconds": seconds,
                    "work": work, "solver": runner.solver, "solves": report.records});
                let _ = write("gen", "json", serde_json::to_string_pretty(&summary).unwrap().as_bytes());
                match result {
                    Ok(()) => println!("slategen: {} {} sites, {} solves, work {:.3}, {:.1} s", cell.name, cell.width / tech.site,
                        report.records.iter().filter(|r| r["model"].is_string()).count(), work, seconds),
                    Err(e) => {
                        eprintln!("slategen: {}", e);
                        failed = true;
                    }
                }
            }
            Err(e) => {
                // the failed cell keeps its summary too, so the solves that led there can be read
                let seconds = began.elapsed().as_secs_f64();
                let work: f64 = report.records.iter().filter_map(|r| r["work"].as_f64()).sum::<f64>() + 0.0;
                let name = path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
                let summary = json!({"cell": name, "failed": e, "seconds": seconds, "work": work,
                    "solver": runner.solver, "solves": report.records});
                let folder = opts.out.join("gen");
                let file = folder.join(format!("{}.json", name));
                let written = std::fs::create_dir_all(&folder)
                    .and_then(|_| std::fs::write(&file, serde_json::to_string_pretty(&summary).unwrap()));
                if let Err(w) = written {
                    eprintln!("slategen: {}: {}", file.display(), w);
                }
                eprintln!("slategen: {}", e);
                failed = true;
            }
        }
    }
    if failed {
        std::process::exit(1);
    }
}
