// Generator tests that run the solver: statuses, widening and placement enumeration.

use slategen::{draw, fold, netlist, place, route, solver, tech, Report};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("..")
}

fn python() -> PathBuf {
    std::env::var("SLATE_PYTHON").map(PathBuf::from).unwrap_or_else(|_| root().join("build/venv/bin/python"))
}

fn work(name: &str) -> PathBuf {
    let dir = root().join("build/tests").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn runner(name: &str, python: PathBuf) -> solver::Runner {
    solver::Runner {
        python,
        script: root().join("solver/solve.py"),
        solver: "cpsat".into(),
        work_dir: work(name),
        seed: 1,
        workers: 1,
    }
}

/// The template with some lines replaced, as a test's own copy.
fn template(edits: &[(&str, &str)]) -> tech::Tech {
    let mut text = std::fs::read_to_string(root().join("tech/slate.toml")).unwrap();
    for (from, to) in edits {
        assert!(text.contains(from), "the template has no '{}'", from);
        text = text.replace(from, to);
    }
    tech::Tech::parse(&text).unwrap()
}

fn generate(cell: &str, tech: &tech::Tech, runner: &solver::Runner) -> Result<Report, (String, Report)> {
    let mut report = Report { records: Vec::new() };
    match slategen::generate(&root().join(cell), tech, runner, &mut report, None) {
        Ok(_) => Ok(report),
        Err(e) => Err((e, report)),
    }
}

#[test]
fn inv_2_enumerates_distinct_placements() {
    let tech = template(&[]);
    let run = runner("enumerate", python());
    let path = root().join("tests/cases/inv_2_like.spice");
    let netlist = netlist::read(&path).unwrap();
    let fingers = fold::fold(&netlist, &tech).unwrap();
    assert_eq!(fingers.len(), 4);
    let mut cuts: Vec<Vec<place::Slot>> = Vec::new();
    let mut found = 0;
    for attempt in 0..20 {
        let mut pm = place::build("inv_2_like", &fingers, 4, &cuts);
        pm.model.name = format!("inv_2_like/a{}", attempt);
        let answer = run.solve(&pm.model, tech.solver.place_limit).unwrap();
        if answer.status == solver::Status::Infeasible {
            break;
        }
        assert_eq!(answer.status, solver::Status::Optimal);
        let placement = pm.decode(&fingers, &answer);
        let sequence = placement.sequence(&fingers);
        let mirror = placement.mirrored_sequence(&fingers);
        // a relabelling has the same net sequence, a mirror image the reversed one
        assert!(!cuts.contains(&sequence), "placement {} repeats an earlier one", attempt);
        assert!(!cuts.contains(&mirror), "placement {} mirrors an earlier one", attempt);
        cuts.push(sequence);
        cuts.push(mirror);
        found += 1;
    }
    // Y|VGND|Y and VGND|Y|VGND in each row, paired four ways, less the mirror images
    assert!(found >= 2 && found < 20, "{} placements", found);
}

#[test]
fn unroutable_cell_fails_after_three_widenings() {
    // with met1 and li1 on track 1 alone, inv_1's output cannot cross from N to P
    let tech = template(&[("bound_steps = 6\n", "bound_steps = 6\ntracks = [1]\n")]);
    let run = runner("unroutable", python());
    let (message, report) = generate("cells/inv_1.spice", &tech, &run).unwrap_err();
    assert!(message.contains("after 3 widenings"), "{}", message);
    assert!(message.contains("INFEASIBLE"), "{}", message);
    let mut widths: Vec<i64> = report.records.iter().filter_map(|r| r["detail"]["width"].as_i64()).collect();
    widths.dedup();
    assert_eq!(widths, vec![3, 4, 5, 6]);
}

#[test]
fn unplaceable_cell_fails_with_the_last_status() {
    let tech = template(&[]);
    let run = runner("unplaceable", python());
    let (message, _) = generate("tests/cases/isolated_fingers.spice", &tech, &run).unwrap_err();
    assert!(message.contains("placement at 9 sites is INFEASIBLE"), "{}", message);
}

#[test]
fn solve_cut_off_by_its_limit_fails_the_cell() {
    let tech = template(&[("route_limit = 60.0", "route_limit = 0.0001")]);
    let run = runner("limit", python());
    let (message, _) = generate("cells/conb_1.spice", &tech, &run).unwrap_err();
    assert!(message.contains("UNKNOWN") && message.contains("deterministic limit"), "{}", message);
    assert!(message.contains("variables"), "{}", message);
}

#[test]
fn missing_ortools_fails_the_cell() {
    // -S hides the virtual environment's packages, so ortools cannot be imported
    let dir = work("no_ortools_python");
    let wrapper = dir.join("python");
    std::fs::write(&wrapper, format!("#!/bin/sh\nexec {} -S \"$@\"\n", python().display())).unwrap();
    std::process::Command::new("chmod").arg("+x").arg(&wrapper).status().unwrap();
    let tech = template(&[]);
    let run = runner("no_ortools", wrapper);
    let (message, _) = generate("cells/inv_1.spice", &tech, &run).unwrap_err();
    assert!(message.contains("ortools is not installed"), "{}", message);
}

#[test]
fn z3_and_cpsat_agree_on_conb_1() {
    let tech = template(&[]);
    let cpsat = runner("cross_cpsat", python());
    let mut z3 = runner("cross_z3", python());
    z3.solver = "z3".into();
    let path = root().join("cells/conb_1.spice");
    let netlist = netlist::read(&path).unwrap();
    let fingers = fold::fold(&netlist, &tech).unwrap();

    // the same placement model has the same least objective under both
    let pm = place::build("conb_1", &fingers, 4, &[]);
    let a = cpsat.solve(&pm.model, tech.solver.place_limit).unwrap();
    let b = z3.solve(&pm.model, tech.solver.place_limit).unwrap();
    assert_eq!((a.status.clone(), b.status.clone()), (solver::Status::Optimal, solver::Status::Optimal));
    assert_eq!(a.objective, b.objective);

    // and one placement routes to the same least wire length
    let placement = pm.decode(&fingers, &a);
    let frame = draw::draw(&netlist, &fingers, &placement, &tech).unwrap();
    let mut costs = Vec::new();
    for run in [&cpsat, &z3] {
        let mut router = route::Router { tech: &tech, runner: run, records: Vec::new() };
        match router.route(&netlist, &frame.cell, "cross").unwrap() {
            route::Outcome::Routed { cost, proved, .. } => {
                assert!(proved);
                costs.push(cost);
            }
            route::Outcome::Infeasible => panic!("conb_1 does not route"),
        }
    }
    assert_eq!(costs[0], costs[1]);
}

#[test]
fn hand_placement_that_joins_two_nets_fails() {
    let tech = template(&[]);
    let run = runner("bad_placement", python());
    let good = std::fs::read_to_string(root().join("tests/cases/template_cell.place")).unwrap();
    // XMB flipped: its Z faces XMA's X across their shared contact
    let bad = work("bad_placement_file").join("template_cell.place");
    std::fs::write(&bad, good.replace("N 2 XMB X", "N 2 XMB Z")).unwrap();
    let mut report = Report { records: Vec::new() };
    let err = slategen::generate(&root().join("tests/cases/template_cell.spice"), &tech, &run, &mut report, Some(&bad)).unwrap_err();
    assert!(err.contains("share a diffusion but face X and Z"), "{}", err);
}
