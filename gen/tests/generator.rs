// Generator tests that run the solver

use slategen::{draw, fold, geom, netlist, place, record, route, solver, tech, Report};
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

/// A runner set up as slategen sets it from the template.
fn runner(name: &str, python: PathBuf) -> solver::Runner {
    let tech = template(&[]);
    let mut run = solver::Runner::new(python, root().join("solver/solve.py"), "cpsat", work(name), tech.solver.seed, tech.solver.workers);
    run.probing = Some(tech.solver.probing);
    run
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
    let mut report = Report::default();
    match slategen::generate(&root().join(cell), tech, runner, &mut report, None) {
        Ok(_) => Ok(report),
        Err(e) => Err((e, report)),
    }
}

/// slategen itself on some cells, with the template's text edited, in a folder of the test's own.
fn run_slategen(name: &str, edit: impl Fn(String) -> String, cells: &[&str]) -> (std::process::Output, PathBuf) {
    let out = work(name);
    let tech = out.join("slate.toml");
    std::fs::write(&tech, edit(std::fs::read_to_string(root().join("tech/slate.toml")).unwrap())).unwrap();
    let done = std::process::Command::new(env!("CARGO_BIN_EXE_slategen"))
        .current_dir(root())
        .args(["--python", python().to_str().unwrap(), "--tech", tech.to_str().unwrap(), "--out", out.to_str().unwrap()])
        .args(cells)
        .output()
        .unwrap();
    (done, out)
}

fn summary(out: &Path, cell: &str) -> serde_json::Value {
    serde_json::from_str(&std::fs::read_to_string(out.join(format!("gen/{}.json", cell))).unwrap()).unwrap()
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
        let mut pm = place::build("inv_2_like", &fingers, &netlist.ports, 4, &cuts, &tech.place, true, false, None);
        pm.model.name = format!("inv_2_like/a{}", attempt);
        let answer = run.solve(&pm.model, tech.solver.place_limit).unwrap();
        if answer.status == solver::Status::Infeasible {
            break;
        }
        assert_eq!(answer.status, solver::Status::Optimal);
        let placement = pm.decode(&fingers, &answer);
        // of a placement and its mirror image the model offers the one with finger 0 on the left
        let first = (0..4).find(|&p| placement.slots.iter().any(|row| row[p as usize].map_or(false, |(f, _)| f == 0))).unwrap();
        assert!(2 * first <= 3, "finger 0 at position {}", first);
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
fn unroutable_cell_fails_at_its_widest() {
    // with met1 and li1 on track 1 alone, inv_1's output cannot cross from N to P
    let tech = template(&[("passes = 3\n", "passes = 3\ntracks = [1]\n"), ("extra_sites = 6", "extra_sites = 4")]);
    let run = runner("unroutable", python());
    let (message, report) = generate("cells/inv_1.spice", &tech, &run).unwrap_err();
    assert!(message.contains("from 3 to 7 sites"), "{}", message);
    // each scope is found hopeless before any routing solve
    assert!(message.contains("Y cannot reach all its li1 in the cell scope"), "{}", message);
    assert!(!report.records.iter().any(|r| r["model"].as_str().map_or(false, |m| m.contains("/route/"))));
    let mut widths: Vec<i64> = report.records.iter().filter_map(|r| r["detail"]["width"].as_i64()).collect();
    widths.dedup();
    assert_eq!(widths, vec![3, 4, 5, 6, 7]);
}

#[test]
fn widening_stops_at_its_bound_in_sites() {
    // ten gates that no column can share need twelve sites; the trails alone ask seven
    let cell = "tests/cases/unshared_gates.spice";
    let run = runner("widening", python());
    let (message, _) = generate(cell, &template(&[("extra_sites = 6", "extra_sites = 4")]), &run).unwrap_err();
    assert!(message.contains("from 7 to 11 sites") && message.contains("placement at 11 sites is INFEASIBLE"), "{}", message);
    let report = generate(cell, &template(&[("extra_sites = 6", "extra_sites = 5")]), &run).unwrap();
    let result = report.records.iter().find_map(|r| r["result"]["width"].as_i64());
    assert_eq!(result, Some(12));
}

#[test]
fn least_width_counts_the_trails_of_each_row() {
    let tech = template(&[]);
    for (cell, least) in [
        ("cells/inv_1.spice", 3),
        ("cells/conb_1.spice", 4),
        ("tests/cases/th22_uniform.spice", 10),
        ("tests/cases/th23w2_uniform.spice", 12),
        ("tests/cases/th23_1.spice", 14),
        ("tests/cases/unshared_gates.spice", 7),
    ] {
        let netlist = netlist::read(&root().join(cell)).unwrap();
        let fingers = fold::fold(&netlist, &tech).unwrap();
        assert_eq!(place::least_width(&fingers), least, "{}", cell);
    }
    // one site less holds no placement of th22_uniform
    let run = runner("least_width", python());
    assert_eq!(place_status("tests/cases/th22_uniform.spice", 9, &tech.place, &run), solver::Status::Infeasible);
    assert_eq!(place_status("tests/cases/th22_uniform.spice", 10, &tech.place, &run), solver::Status::Optimal);
}

fn place_status(cell: &str, width: i64, rules: &tech::Place, run: &solver::Runner) -> solver::Status {
    place_status_held(cell, width, rules, true, run)
}

fn place_status_held(cell: &str, width: i64, rules: &tech::Place, refuse_held: bool, run: &solver::Runner) -> solver::Status {
    let tech = template(&[]);
    let netlist = netlist::read(&root().join(cell)).unwrap();
    let fingers = fold::fold(&netlist, &tech).unwrap();
    let mut pm = place::build(&netlist.name, &fingers, &netlist.ports, width, &[], rules, refuse_held, false, None);
    pm.model.name = format!("{}/w{}/p{}/s{}/h{}", netlist.name, width, rules.passing, rules.passing_strap, refuse_held);
    run.solve(&pm.model, tech.solver.place_limit).unwrap().status
}

#[test]
fn a_site_over_the_bound_goes_to_the_passing_nets() {
    // doc/template.rst gives these causes for the cells one site over their bound
    let run = runner("excess", python());
    let tracks = template(&[]).place;
    let lifted = tech::Place { passing: 99, passing_strap: 99 };
    use solver::Status::{Infeasible, Optimal};
    for (cell, bound) in [("tests/cases/th22_frozen.spice", 10), ("tests/cases/th33_1.spice", 10)] {
        let statuses = [
            place_status_held(cell, bound, &tracks, false, &run),
            place_status_held(cell, bound, &lifted, false, &run),
            place_status_held(cell, bound, &lifted, true, &run),
        ];
        assert_eq!(statuses, [Infeasible, Optimal, Infeasible], "{}", cell);
    }
}

#[test]
fn nets_passing_a_column_stay_within_the_tracks() {
    // th22_uniform at ten sites needs four nets over some half-column
    let run = runner("passing", python());
    let four = tech::Place { passing: 4, passing_strap: 1 };
    let three = tech::Place { passing: 3, passing_strap: 1 };
    assert_eq!(place_status("tests/cases/th22_uniform.spice", 10, &four, &run), solver::Status::Optimal);
    assert_eq!(place_status("tests/cases/th22_uniform.spice", 10, &three, &run), solver::Status::Infeasible);
    let (message, _) = generate("tests/cases/th22_uniform.spice", &template(&[("passing = 6", "passing = 3"), ("extra_sites = 6", "extra_sites = 4")]), &run).unwrap_err();
    assert!(message.contains("from 10 to 14 sites") && message.contains("placement at 14 sites is INFEASIBLE"), "{}", message);
}

#[test]
fn a_met1_strap_column_lets_one_net_pass() {
    // th12_uniform fits six sites only with ZN on a met1 strap that one other net passes over
    let run = runner("strap_passing", python());
    let one = tech::Place { passing: 6, passing_strap: 1 };
    let none = tech::Place { passing: 6, passing_strap: 0 };
    assert_eq!(place_status("tests/cases/th12_uniform.spice", 6, &one, &run), solver::Status::Optimal);
    assert_eq!(place_status("tests/cases/th12_uniform.spice", 6, &none, &run), solver::Status::Infeasible);
    assert_eq!(place_status("tests/cases/th12_uniform.spice", 7, &none, &run), solver::Status::Optimal);
}

/// The placement model's status for a hand placement, given as the text of a placement file.
fn fixed_status(cell: &str, text: &str, tech: &tech::Tech, run: &solver::Runner) -> String {
    let name = Path::new(cell).file_stem().unwrap().to_string_lossy().to_string();
    // a folder of its own for every call
    static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let file = work(&format!("fixed_{}_{}", name, call)).join(format!("{}.place", name));
    std::fs::write(&file, text).unwrap();
    let mut report = Report::default();
    let outcome = slategen::generate(&root().join(cell), tech, run, &mut report, Some(&file));
    match report.records.iter().find(|r| r["model"] == format!("{}/place/fixed", name)) {
        Some(check) => check["status"].as_str().unwrap().to_string(),
        None => format!("no check: {:?}", outcome.err()),
    }
}

#[test]
fn a_held_contact_needs_an_open_site_or_its_own_folded_device_on_both_sides() {
    let tech = template(&[]);
    let run = runner("held_contact", python());
    // the model's own placement keeps the rule and routes
    let report = generate("tests/cases/parallel_three.spice", &tech, &run).unwrap();
    assert!(report.records.iter().any(|r| r["result"]["width"].as_i64() == Some(8)));
    // Z at column 3 between M at 2 and 4, and M at 4 between Z at 3 and 5, gates on both
    // sides: three devices in parallel, not one folded device, so both contacts are held
    let parallel = "width 8\nN 1 XND VGND\nN 2 XNA M\nN 3 XNB Z\nN 4 XNC M\nP 1 XPD Z\nP 2 XPA VPWR\nP 3 XPB Q1\nP 4 XPC Q2\n";
    assert_eq!(fixed_status("tests/cases/parallel_three.spice", parallel, &tech, &run), "INFEASIBLE");
    // with no bound on passing nets the hand placement is still refused
    let loose = template(&[("passing = 6", "passing = 99"), ("passing_strap = 1", "passing_strap = 99")]);
    assert_eq!(fixed_status("tests/cases/parallel_three.spice", parallel, &loose, &run), "INFEASIBLE");
    // Z between two contacts of M with XNA's two fingers beside it, and the mirror image;
    // A and M pass over Z's met1 strap there, so the bound on passing nets is lifted
    let fold = "width 5\nN 1 XND VGND\nN 2 XNA_F1 M\nN 3 XNA_F2 Z\nP 1 XPD Z\nP 2 XPA VPWR\n";
    let fold_mirrored = "width 5\nN 1 XNA_F2 M\nN 2 XNA_F1 Z\nN 3 XND M\nP 2 XPA Z\nP 3 XPD VPWR\n";
    for text in [fold, fold_mirrored] {
        assert_eq!(fixed_status("tests/cases/fold_held.spice", text, &loose, &run), "OPTIMAL", "{}", text);
    }
    // M between two contacts of Z with XNA (Z and M) on one side and XNB (M and W) on the
    // other, and the mirror image: held, with no open site beside it
    let two_pairs = "width 6\nN 1 XNA Z\nN 2 XNB M\nN 3 XNC W\nN 4 XND Z\nP 1 XPA Z\nP 2 XPB VPWR\nP 3 XPC Z\nP 4 XPD VPWR\n";
    let two_pairs_mirrored = "width 6\nN 1 XND VGND\nN 2 XNC Z\nN 3 XNB W\nN 4 XNA M\nP 1 XPD Z\nP 2 XPC VPWR\nP 3 XPB Z\nP 4 XPA VPWR\n";
    for text in [two_pairs, two_pairs_mirrored] {
        assert_eq!(fixed_status("tests/cases/held_pair.spice", text, &tech, &run), "INFEASIBLE", "{}", text);
    }
    // with held contacts allowed for a cell alone, the placement model takes its placements
    let allowed = template(&[("held_pair = \"refused\"", "held_pair = \"allowed\""), ("parallel_three = \"refused\"", "parallel_three = \"allowed\"")]);
    for text in [two_pairs, two_pairs_mirrored] {
        assert_eq!(fixed_status("tests/cases/held_pair.spice", text, &allowed, &run), "OPTIMAL", "{}", text);
    }
    assert_eq!(fixed_status("tests/cases/parallel_three.spice", parallel, &allowed, &run), "OPTIMAL");
}

/// Placement status of a cell at one width, with folded devices side by side or free.
fn side_status(cell: &str, width: i64, side_by_side: bool, run: &solver::Runner) -> (solver::Status, Option<place::Placement>, Vec<fold::Finger>) {
    let tech = template(&[]);
    let netlist = netlist::read(&root().join(cell)).unwrap();
    let refuse_held = tech.refuses_held(&netlist.name).unwrap();
    let fingers = fold::fold(&netlist, &tech).unwrap();
    let mut pm = place::build(&netlist.name, &fingers, &netlist.ports, width, &[], &tech.place, refuse_held, side_by_side, None);
    pm.model.name = format!("{}/w{}/side{}", netlist.name, width, side_by_side);
    let answer = run.solve(&pm.model, tech.solver.place_limit).unwrap();
    let placement = (answer.status == solver::Status::Optimal).then(|| pm.decode(&fingers, &answer));
    (answer.status, placement, fingers)
}

#[test]
fn folded_devices_are_placed_side_by_side_first() {
    use solver::Status::{Infeasible, Optimal};
    let run = runner("side_by_side", python());
    // inv_2_like at its bound: each device's fingers next to each other, first finger leftmost
    let (status, placement, fingers) = side_status("tests/cases/inv_2_like.spice", 4, true, &run);
    assert_eq!(status, Optimal);
    for row in &placement.unwrap().slots {
        let at = |f: usize| row.iter().position(|s| s.map_or(false, |(g, _)| g == f));
        for f in 1..fingers.len() {
            if fingers[f].device == fingers[f - 1].device {
                if let (Some(first), Some(second)) = (at(f - 1), at(f)) {
                    assert_eq!(second, first + 1);
                }
            }
        }
    }
    // th22_frozen's folded reset stack places at 11 sites only with its fingers apart
    assert_eq!(side_status("tests/cases/th22_frozen.spice", 11, true, &run).0, Infeasible);
    assert_eq!(side_status("tests/cases/th22_frozen.spice", 11, false, &run).0, Optimal);
    assert_eq!(side_status("tests/cases/th22_frozen.spice", 12, true, &run).0, Optimal);
    // placed freely, one of the two reset PMOS keeps its fingers together, whichever comes
    // first in the schematic
    let text = std::fs::read_to_string(root().join("tests/cases/th22_frozen.spice")).unwrap();
    let (first, second) = (text.lines().find(|l| l.starts_with("XPRA")).unwrap(), text.lines().find(|l| l.starts_with("XPRB")).unwrap());
    let swapped = work("side_by_side_swapped").join("th22_frozen.spice");
    std::fs::write(&swapped, text.replace(first, "@").replace(second, first).replace("@", second)).unwrap();
    for cell in [root().join("tests/cases/th22_frozen.spice"), swapped] {
        let (status, placement, fingers) = side_status(cell.to_str().unwrap(), 11, false, &run);
        assert_eq!(status, Optimal);
        let slots = &placement.unwrap().slots[1];
        let at = |f: usize| slots.iter().position(|s| s.map_or(false, |(g, _)| g == f)).unwrap();
        let apart = (1..fingers.len()).filter(|&f| fingers[f].device == fingers[f - 1].device && fingers[f].kind == netlist::Kind::P && at(f).abs_diff(at(f - 1)) != 1).count();
        assert_eq!(apart, 1, "{}", cell.display());
    }
    // so its build turns to free placement at 11 sites and draws there
    let report = generate("tests/cases/th22_frozen.spice", &template(&[]), &run).unwrap();
    let placements: Vec<(&str, &str)> = report.records.iter().filter_map(|r| Some((r["model"].as_str()?, r["status"].as_str()?))).filter(|(m, _)| m.contains("/place/w11/")).collect();
    assert_eq!(placements.first(), Some(&("th22_frozen/place/w11/a0/side", "INFEASIBLE")), "{:?}", placements);
    assert!(placements.iter().any(|(m, s)| !m.ends_with("/side") && *s == "OPTIMAL"), "{:?}", placements);
    let result = report.records.iter().find_map(|r| r.get("result")).unwrap();
    assert_eq!(result["width"], 11);
    // a cell with no folded device has one placement model
    let report = generate("tests/cases/th22_uniform.spice", &template(&[]), &run).unwrap();
    assert!(report.records.iter().all(|r| !r["model"].as_str().unwrap_or("").ends_with("/side")));
    // a hand placement with a folded device's fingers apart keeps every rule
    let apart = "width 6\nN 1 XN_F1 VGND\nN 3 XN_F2 Y\nP 1 XP_F1 VPWR\nP 3 XP_F2 Y\n";
    assert_eq!(fixed_status("tests/cases/inv_2_like.spice", apart, &template(&[]), &run), "OPTIMAL");
}

#[test]
fn a_cell_without_a_held_contact_setting_fails_with_its_name() {
    let tech = template(&[("inv_1 = \"refused\"\n", "")]);
    let run = runner("no_setting", python());
    let (message, _) = generate("cells/inv_1.spice", &tech, &run).unwrap_err();
    assert!(message.starts_with("inv_1: [held_contacts]"), "{}", message);
}

#[test]
fn each_cell_of_a_run_takes_its_own_setting() {
    let edit = |text: String| text.replace("inv_1 = \"refused\"", "inv_1 = \"allowed\"").replace("conb_1 = \"allowed\"", "conb_1 = \"refused\"");
    let (done, out) = run_slategen("own_setting", edit, &["cells/inv_1.spice", "cells/conb_1.spice"]);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    for (cell, held) in [("inv_1", "allowed"), ("conb_1", "refused")] {
        let record = summary(&out, cell);
        let result = record["solves"].as_array().unwrap().iter().find_map(|r| r.get("result")).unwrap();
        assert_eq!(result["held"], held, "{}", cell);
        assert_eq!(record["bound"], record["sites"], "{}", cell);
    }
}

#[test]
fn a_series_node_shared_by_its_two_fingers_is_no_held_contact() {
    // S sits between two contacts of Z with gates on both sides; it needs no contact while
    // XNB and XNC share it, and one as soon as it is a port
    let tech = template(&[]);
    let run = runner("series_node", python());
    let placement = root().join("tests/cases/aoi21_shared.place");
    let mut report = Report::default();
    slategen::generate(&root().join("tests/cases/aoi21.spice"), &tech, &run, &mut report, Some(&placement)).unwrap();
    // a hand placement is recorded like a searched one
    let result = report.records.iter().find_map(|r| r.get("result")).unwrap();
    assert!(result["bound"].is_i64() && result["held"] == "refused", "{}", result);
    let text = std::fs::read_to_string(root().join("tests/cases/aoi21.spice")).unwrap();
    let port = work("series_node_port").join("aoi21.spice");
    std::fs::write(&port, text.replace(".subckt aoi21 A B C VGND", ".subckt aoi21 A B C S VGND")).unwrap();
    let err = slategen::generate(&port, &tech, &run, &mut report, Some(&placement)).unwrap_err();
    assert!(err.contains("breaks a rule of the placement model"), "{}", err);
}

#[test]
fn cuts_take_parallel_gates_as_one() {
    let tech = template(&[]);
    let run = runner("parallel_cut", python());
    let netlist = netlist::read(&root().join("tests/cases/th22_uniform.spice")).unwrap();
    let fingers = fold::fold(&netlist, &tech).unwrap();
    let mut pm = place::build("th22_uniform", &fingers, &netlist.ports, 10, &[], &tech.place, true, false, None);
    pm.model.name = "th22_uniform/parallel".into();
    let answer = run.solve(&pm.model, tech.solver.place_limit).unwrap();
    let placement = pm.decode(&fingers, &answer);
    let index = |name: &str| fingers.iter().position(|f| netlist.devices[f.device].name == name).unwrap();
    let swap = |given: &place::Placement, a: &str, b: &str| {
        let mut copy = given.clone();
        for row in copy.slots.iter_mut() {
            for slot in row.iter_mut() {
                if let Some((f, flip)) = *slot {
                    if f == index(a) {
                        *slot = Some((index(b), flip));
                    } else if f == index(b) {
                        *slot = Some((index(a), flip));
                    }
                }
            }
        }
        copy
    };
    // the hold devices of A and B join the same nets in each row, so the swap is the same cut
    let hold = swap(&swap(&placement, "XNHA", "XNHB"), "XPHA", "XPHB");
    assert_eq!(hold.sequence(&fingers), placement.sequence(&fingers));
    // the series set devices do not, so their swap is another placement
    let set = swap(&placement, "XNSA", "XNSB");
    assert_ne!(set.sequence(&fingers), placement.sequence(&fingers));

    // the swapped placement keeps every rule, and the cut of the first one takes it away
    let cuts = vec![placement.sequence(&fingers), placement.mirrored_sequence(&fingers)];
    for (cut, status) in [(&[][..], solver::Status::Optimal), (&cuts[..], solver::Status::Infeasible)] {
        let mut pm = place::build("th22_uniform", &fingers, &netlist.ports, 10, cut, &tech.place, true, false, Some(&hold));
        pm.model.name = format!("th22_uniform/swapped/{}", cut.len());
        assert_eq!(run.solve(&pm.model, tech.solver.place_limit).unwrap().status, status);
    }
}

#[test]
fn region_scope_widens_to_the_cell_only_when_infeasible() {
    // with no margin, th12_uniform's nets cannot reach past their own columns
    let run = runner("region", python());
    let report = generate("tests/cases/th12_uniform.spice", &template(&[("region_margin = 2", "region_margin = 0")]), &run).unwrap();
    let routes: Vec<(String, String)> = report
        .records
        .iter()
        .filter_map(|r| {
            let model = r["model"].as_str()?;
            (model.ends_with("/region") || model.ends_with("/cell")).then(|| (model.to_string(), r["status"].as_str().unwrap().to_string()))
        })
        .collect();
    assert_eq!(routes, vec![
        ("th12_uniform/route/w6a0/region".to_string(), "INFEASIBLE".to_string()),
        ("th12_uniform/route/w6a0/cell".to_string(), "OPTIMAL".to_string()),
    ]);
    // with the template's margin the region alone routes it
    let report = generate("tests/cases/th12_uniform.spice", &template(&[]), &run).unwrap();
    assert!(!report.records.iter().any(|r| r["model"].as_str().map_or(false, |m| m.ends_with("/cell"))));
}

#[test]
fn every_net_ends_at_its_least_length_beside_the_others() {
    let run = runner("passes", python());
    let report = generate("tests/cases/th22_uniform.spice", &template(&[]), &run).unwrap();
    let first = report.records.iter().find(|r| r["model"].as_str().map_or(false, |m| m.ends_with("/region"))).unwrap();
    let least: Vec<&serde_json::Value> = report.records.iter().filter(|r| r["detail"]["least"] == true).collect();
    assert!(!least.is_empty());
    assert!(least.iter().all(|r| r["status"] == "OPTIMAL"));
    let result = report.records.iter().find_map(|r| r.get("result")).unwrap();
    assert_eq!(result["settled"], true);
    assert!(result["cost"].as_i64().unwrap() < first["detail"]["cost"].as_i64().unwrap());
}

#[test]
fn routing_left_unsettled_still_builds_and_says_so() {
    let run = runner("unsettled", python());
    let report = generate("tests/cases/th22_uniform.spice", &template(&[("passes = 3", "passes = 1")]), &run).unwrap();
    let result = report.records.iter().find_map(|r| r.get("result")).unwrap();
    assert_eq!(result["settled"], false);
}

#[test]
fn a_cell_stops_at_its_work_limit() {
    let run = runner("cell_limit", python());
    let report = generate("cells/conb_1.spice", &template(&[]), &run).unwrap();
    let spent: f64 = report.records.iter().filter_map(|r| r["work"].as_f64()).sum();
    let within = format!("cell_limit = {:.6}", spent * 1.01);
    generate("cells/conb_1.spice", &template(&[("cell_limit = 120.0", &within)]), &run).unwrap();
    let short = format!("cell_limit = {:.6}", spent * 0.99);
    let (message, _) = generate("cells/conb_1.spice", &template(&[("cell_limit = 120.0", &short)]), &run).unwrap_err();
    assert!(message.contains("past its limit of"), "{}", message);
}

#[test]
fn a_solver_process_that_ends_fails_the_cell() {
    let dir = work("ended_python");
    let wrapper = dir.join("python");
    std::fs::write(&wrapper, "#!/bin/sh\nexit 0\n").unwrap();
    std::process::Command::new("chmod").arg("+x").arg(&wrapper).status().unwrap();
    let (message, _) = generate("cells/inv_1.spice", &template(&[]), &runner("ended", wrapper)).unwrap_err();
    assert!(message.contains("the solver process ended without an answer"), "{}", message);
}

#[test]
fn solve_cut_off_by_its_limit_fails_the_cell() {
    let run = runner("limit", python());
    let tech = template(&[("route_limit = 60.0", "route_limit = 0.0001")]);
    let (message, _) = generate("cells/conb_1.spice", &tech, &run).unwrap_err();
    assert!(message.contains("UNKNOWN") && message.contains("deterministic limit"), "{}", message);
    assert!(message.contains("variables"), "{}", message);
    let tech = template(&[("place_limit = 20.0", "place_limit = 0.0001")]);
    let (message, _) = generate("tests/cases/th22_uniform.spice", &tech, &run).unwrap_err();
    assert!(message.contains("placement at 10 sites ended UNKNOWN"), "{}", message);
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
    let pm = place::build("conb_1", &fingers, &netlist.ports, 4, &[], &tech.place, true, false, None);
    let a = cpsat.solve(&pm.model, tech.solver.place_limit).unwrap();
    let b = z3.solve(&pm.model, tech.solver.place_limit).unwrap();
    assert_eq!((a.status.clone(), b.status.clone()), (solver::Status::Optimal, solver::Status::Optimal));
    assert_eq!(a.objective, b.objective);

    // and each net alone in that placement has the same least wire length
    let placement = pm.decode(&fingers, &a);
    let frame = draw::draw(&netlist, &fingers, &placement, &tech).unwrap();
    let router = route::Router { tech: &tech, runner: &cpsat, records: Vec::new() };
    for net in ["HI", "K"] {
        let model = router.least_model(&netlist, &frame.cell, net).unwrap();
        let a = cpsat.solve(&model, tech.solver.route_limit).unwrap();
        let b = z3.solve(&model, tech.solver.route_limit).unwrap();
        assert_eq!((a.status.clone(), b.status.clone()), (solver::Status::Optimal, solver::Status::Optimal), "{}", net);
        assert!(a.objective.unwrap() > 0.0, "{}", net);
        assert_eq!(a.objective, b.objective, "{}", net);
    }
}

#[test]
fn fill_cells_have_their_width_and_no_devices() {
    let tech = template(&[]);
    let run = runner("fill", python());
    for (name, sites) in [("fill_1", 1), ("fill_2", 2)] {
        let mut report = Report::default();
        let cell = slategen::generate(&root().join(format!("cells/{}.spice", name)), &tech, &run, &mut report, None).unwrap();
        assert_eq!(cell.width, sites * tech.site, "{}", name);
        let layers: Vec<_> = cell.shapes.iter().map(|s| s.layer).collect();
        for absent in [geom::Layer::Diff, geom::Layer::Poly, geom::Layer::Tap, geom::Layer::Licon] {
            assert!(!layers.contains(&absent), "{} draws {:?}", name, absent);
        }
        let mut ports: Vec<_> = cell.labels.iter().map(|l| l.text.as_str()).collect();
        ports.sort();
        assert_eq!(ports, ["VGND", "VNB", "VPB", "VPWR"], "{}", name);
    }
}

#[test]
fn a_cell_without_devices_must_be_a_tap_or_fill() {
    let tech = template(&[("cells = [\"fill_1\", \"fill_2\"]", "cells = [\"fill_1\", \"other\"]")]);
    let run = runner("not_fill", python());
    let (message, _) = generate("cells/fill_2.spice", &tech, &run).unwrap_err();
    assert!(message.contains("neither a tap nor a fill cell"), "{}", message);
}

#[test]
fn failed_cell_leaves_its_summary() {
    let edit = |text: String| text.replace("passes = 3\n", "passes = 3\ntracks = [1]\n").replace("extra_sites = 6", "extra_sites = 4");
    let (done, out) = run_slategen("failed_summary", edit, &["cells/inv_1.spice"]);
    assert_eq!(done.status.code(), Some(1));
    let record = summary(&out, "inv_1");
    assert!(record["failed"].as_str().unwrap().contains("from 3 to 7 sites"), "{}", record["failed"]);
    let mut widths: Vec<i64> = record["solves"].as_array().unwrap().iter().filter_map(|r| r["detail"]["width"].as_i64()).collect();
    widths.dedup();
    assert_eq!(widths, vec![3, 4, 5, 6, 7]);
}

#[test]
fn hand_placement_that_joins_two_nets_fails() {
    let tech = template(&[]);
    let run = runner("bad_placement", python());
    let good = std::fs::read_to_string(root().join("tests/cases/template_cell.place")).unwrap();
    // XMB flipped: its Z faces XMA's X across their shared contact
    let bad = work("bad_placement_file").join("template_cell.place");
    std::fs::write(&bad, good.replace("N 2 XMB X", "N 2 XMB Z")).unwrap();
    let mut report = Report::default();
    let err = slategen::generate(&root().join("tests/cases/template_cell.spice"), &tech, &run, &mut report, Some(&bad)).unwrap_err();
    assert!(err.contains("share a diffusion but face X and Z"), "{}", err);
}

/// For each signal port, the pads of the via1 landings that sit on its own li1 at a track
/// crossing and keep a met1 space from the met1 of every other net.
fn via_spots(cell: &geom::Cell, netlist: &netlist::Netlist, tech: &tech::Tech) -> Vec<(String, Vec<geom::Rect>)> {
    let half = tech.li1_width / 2;
    let pad_x = tech.via1 / 2 + tech.met1_via1_end;
    let pad_y = tech.via1 / 2 + tech.met1_via1_enclosure;
    let mut found = Vec::new();
    for port in netlist.ports.iter().filter(|p| !netlist::Netlist::is_rail(p) && !netlist::Netlist::is_body(p)) {
        let mut pads = Vec::new();
        for t in 1..tech.tracks - 1 {
            let y = tech.track_y(t);
            let mut x = tech.site / 2;
            while x < cell.width {
                let node = geom::Rect::around(x, y, half, half);
                let pad = geom::Rect::around(x, y, pad_x, pad_y);
                let own = cell.shapes.iter().any(|s| s.layer == geom::Layer::Li1 && s.net.as_ref() == Some(port) && s.rect.contains(&node));
                let clear = !cell.shapes.iter().any(|s| s.layer == geom::Layer::Met1 && s.net.as_ref() != Some(port) && s.rect.closer_than(&pad, tech.met1_space));
                if own && clear {
                    pads.push(pad);
                }
                x += tech.site / 2;
            }
        }
        found.push((port.clone(), pads));
    }
    found
}

/// One pad per port, each a met1 space from the others.
fn spots_apart(ports: &[(String, Vec<geom::Rect>)], chosen: &mut Vec<geom::Rect>, space: i64) -> bool {
    let Some(((_, pads), rest)) = ports.split_first() else { return true };
    for pad in pads {
        if chosen.iter().all(|c| !c.closer_than(pad, space)) {
            chosen.push(*pad);
            if spots_apart(rest, chosen, space) {
                return true;
            }
            chosen.pop();
        }
    }
    false
}

#[test]
fn every_port_keeps_a_via_spot() {
    let tech = template(&[]);
    let run = runner("via_spots", python());
    for case in ["tests/cases/th12_uniform.spice", "tests/cases/th22_frozen.spice"] {
        let path = root().join(case);
        let netlist = netlist::read(&path).unwrap();
        let mut report = Report::default();
        let mut cell = slategen::generate(&path, &tech, &run, &mut report, None).unwrap();
        let spots = via_spots(&cell, &netlist, &tech);
        assert!(spots_apart(&spots, &mut Vec::new(), tech.met1_space), "{}: {:?}", case, spots);

        // met1 of another net over every spot of the first input takes its access away
        let (port, pads) = spots[0].clone();
        for pad in pads {
            cell.add(geom::Layer::Met1, pad, Some("other"));
        }
        let spots = via_spots(&cell, &netlist, &tech);
        assert!(spots.iter().any(|(p, pads)| *p == port && pads.is_empty()), "{}", case);
        assert!(!spots_apart(&spots, &mut Vec::new(), tech.met1_space), "{}", case);
    }
}

#[test]
fn a_build_past_its_near_limit_share_says_so() {
    let run = |name: &str, near: Option<f64>| -> (serde_json::Value, String) {
        let edit = |text: String| match near {
            Some(share) => text.replace("near_limit = 0.8", &format!("near_limit = {:.9}", share)),
            None => text,
        };
        let (done, out) = run_slategen(name, edit, &["cells/conb_1.spice"]);
        assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
        (summary(&out, "conb_1"), String::from_utf8_lossy(&done.stdout).to_string())
    };
    let (record, line) = run("near_default", None);
    let share = record["largest_share"].as_f64().unwrap();
    assert!(share > 0.0 && record["near_limit"] == false && !line.contains("near its limit"), "{}", line);
    let (record, line) = run("near_under", Some(share * 0.99));
    assert!(record["near_limit"] == true && line.contains("near its limit"), "{}", line);
    let (record, _) = run("near_over", Some(share * 1.01));
    assert_eq!(record["near_limit"], false);
}

#[test]
fn the_setting_reaches_the_placement_search() {
    // th23_1 places at its bound of 14 sites only with held contacts allowed, and that placement does not route
    let run = runner("setting_search", python());
    let one = [("extra_sites = 6", "extra_sites = 0"), ("placements = 8", "placements = 1")];
    let (message, _) = generate("tests/cases/th23_1.spice", &template(&one), &run).unwrap_err();
    assert!(message.contains("last: placement at 14 sites is INFEASIBLE"), "{}", message);
    let allowed = template(&[one[0], one[1], ("th23_1 = \"refused\"", "th23_1 = \"allowed\"")]);
    let (message, _) = generate("tests/cases/th23_1.spice", &allowed, &run).unwrap_err();
    assert!(message.contains("last: routing of placement 0 at 14 sites is INFEASIBLE"), "{}", message);
}

/// inv_2_like searched, and its placement written as a recorded file in a folder of the test's own.
fn recorded_inv_2(name: &str) -> (PathBuf, String, solver::Runner) {
    let tech = template(&[]);
    let run = runner(name, python());
    let report = generate("tests/cases/inv_2_like.spice", &tech, &run).unwrap();
    let netlist = netlist::read(&root().join("tests/cases/inv_2_like.spice")).unwrap();
    let fingers = fold::fold(&netlist, &tech).unwrap();
    let digests = record::digests(&netlist, &tech, &run.script).unwrap();
    let solver = report.records.iter().find_map(|r| r["detail"]["solver"].as_str()).unwrap();
    let version = record::ortools_version(solver).unwrap();
    let text = record::write("--record tests/cases/inv_2_like.spice", &digests, version, report.placement.as_ref().unwrap(), &fingers, &netlist, &report.records).unwrap();
    let file = work(&format!("{}_file", name)).join("inv_2_like.place");
    std::fs::write(&file, &text).unwrap();
    (file, text, run)
}

fn pinned(cell: &Path, tech: &tech::Tech, run: &solver::Runner, file: &Path) -> Result<Report, String> {
    let mut report = Report::default();
    slategen::generate(cell, tech, run, &mut report, Some(file)).map(|_| report)
}

#[test]
fn a_recorded_placement_pins_the_fingers_and_keeps_its_search() {
    let (file, text, run) = recorded_inv_2("recorded");
    // folded devices are named by finger, as in the fold stage's netlist
    assert!(text.starts_with("# Generated by slategen --record tests/cases/inv_2_like.spice\n"), "{}", text);
    assert!(text.contains(" XN_F1 ") && text.contains(" XP_F2 "), "{}", text);
    let cell = root().join("tests/cases/inv_2_like.spice");
    let report = pinned(&cell, &template(&[]), &run, &file).unwrap();
    assert!(report.records.iter().all(|r| !r["model"].as_str().unwrap_or("").contains("/place/w")));
    let kept = report.recorded.unwrap();
    let searched = text.lines().filter(|l| l.starts_with("solve ")).count();
    assert!(searched > 1);
    assert_eq!(kept["solves"].as_array().unwrap().len(), searched);
    // a rerun of the search writes the same file
    let (_, again, _) = recorded_inv_2("recorded_again");
    assert_eq!(again, text);
}

#[test]
fn a_changed_digested_input_fails_by_name() {
    let (file, text, run) = recorded_inv_2("digested");
    let cell = root().join("tests/cases/inv_2_like.spice");
    let cases = [
        (("li1_space = 0.175", "li1_space = 0.18"), "template's [rules]"),
        (("passing = 6", "passing = 5"), "template's [place]"),
        (("placements = 8", "placements = 7"), "template's [solver]"),
        (("inv_2_like = \"refused\"", "inv_2_like = \"allowed\""), "cell's [held_contacts] entry"),
        (("n_bottom = 0.30", "n_bottom = 0.295"), "template's geometry"),
    ];
    for (edit, named) in cases {
        let err = pinned(&cell, &template(&[edit]), &run, &file).unwrap_err();
        assert!(err.contains(&format!("the {} changed since", named)), "{}", err);
    }

    // the schematic counts by its devices, not its comments
    let schematic = std::fs::read_to_string(&cell).unwrap();
    let folder = file.parent().unwrap();
    let commented = folder.join("commented.spice");
    std::fs::write(&commented, schematic.replace("* An inverter", "* A wider inverter")).unwrap();
    assert!(pinned(&commented, &template(&[]), &run, &file).is_ok());
    let wider = folder.join("wider.spice");
    std::fs::write(&wider, schematic.replace("w=0.84", "w=0.90")).unwrap();
    let err = pinned(&wider, &template(&[]), &run, &file).unwrap_err();
    assert!(err.contains("the schematic changed since"), "{}", err);

    // the solver script, the sources and the OR-Tools version
    let script = folder.join("solve.py");
    std::fs::write(&script, std::fs::read_to_string(root().join("solver/solve.py")).unwrap() + "\n# edited\n").unwrap();
    let mut edited = run.clone();
    edited.script = script;
    let err = pinned(&cell, &template(&[]), &edited, &file).unwrap_err();
    assert!(err.contains("the solver script changed since"), "{}", err);
    for (input, message) in [("sources", "the placement and fold sources changed since"), ("ortools", "was recorded with OR-Tools 0.1")] {
        let line = text.lines().find(|l| l.starts_with(&format!("digest {} ", input))).unwrap();
        let value = if input == "ortools" { "0.1".to_string() } else { "0".repeat(64) };
        let changed = folder.join(format!("{}.place", input));
        std::fs::write(&changed, text.replace(line, &format!("digest {} {}", input, value))).unwrap();
        let err = pinned(&cell, &template(&[]), &run, &changed).unwrap_err();
        assert!(err.contains(message), "{}", err);
    }
}

#[test]
fn an_undigested_section_does_not_count() {
    let (file, _, run) = recorded_inv_2("undigested");
    let cell = root().join("tests/cases/inv_2_like.spice");
    let edits: [(&str, &str); 4] = [("passes = 3", "passes = 2"), ("ramp_ns = 400.0", "ramp_ns = 300.0"), ("inv_1 = \"refused\"", "inv_1 = \"allowed\""), ("step_ps = 5.0", "step_ps = 2.0")];
    for edit in edits {
        let outcome = pinned(&cell, &template(&[edit]), &run, &file);
        assert!(outcome.is_ok(), "{:?}: {:?}", edit, outcome.err());
    }
}

#[test]
fn a_missing_or_garbled_digest_fails() {
    let (file, text, run) = recorded_inv_2("garbled");
    let cell = root().join("tests/cases/inv_2_like.spice");
    let folder = file.parent().unwrap();
    let rules = text.lines().find(|l| l.starts_with("digest rules ")).unwrap();
    let first = text.lines().next().unwrap();
    let cases = [
        (text.replace(&format!("{}\n", rules), ""), "no digest of rules"),
        (text.replace(rules, &rules[..rules.len() - 1]), "garbled digest of rules"),
        (text.replace(rules, &format!("{} extra", rules)), "cannot read 'digest rules"),
        (text.replace(rules, &rules.replace("digest rules", "digest colours")), "no input is named 'colours'"),
        (text.replace(rules, &format!("{}\n{}", rules, rules)), "a second digest of rules"),
        (text.replace(&format!("{}\n", first), ""), "belongs to a recorded placement, whose first line is missing"),
        (text.replacen("solve {", "solve {\"model\":", 1), "garbled solve record"),
        (text.replace(" XN_F2 ", " XN "), "XN is folded into 2 fingers; name them XN_F1 to XN_F2"),
    ];
    for (index, (changed, message)) in cases.iter().enumerate() {
        let path = folder.join(format!("case{}.place", index));
        std::fs::write(&path, changed).unwrap();
        let err = pinned(&cell, &template(&[]), &run, &path).unwrap_err();
        assert!(err.contains(message), "case {}: {}", index, err);
    }
}
