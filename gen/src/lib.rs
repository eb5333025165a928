// SLATE's cell generator: read, fold, place, route, draw and write.

pub mod draw;
pub mod fold;
pub mod gds;
pub mod geom;
pub mod mag;
pub mod netlist;
pub mod place;
pub mod record;
pub mod route;
pub mod solver;
pub mod tech;

use geom::{Cell, Label, LabelLayer, Layer, Rect};
use netlist::Netlist;
use record::PlacementFile;
use serde_json::json;
use solver::{Runner, Status};
use std::path::Path;

/// Pin labels on li1, at a track crossing of each signal port.
pub fn label_ports(cell: &mut Cell, netlist: &Netlist, tech: &tech::Tech) -> Result<(), String> {
    let half = tech.li1_width / 2;
    // a tap cell joins its wells to the rails, so it has no well ports of its own
    cell.labels.retain(|l| netlist.is_port(&l.text));
    for (index, port) in netlist.ports.iter().enumerate() {
        let number = index + 1;
        if Netlist::is_rail(port) || Netlist::is_body(port) {
            for label in cell.labels.iter_mut().filter(|l| &l.text == port) {
                label.port = number;
            }
            continue;
        }
        let mut spots: Vec<(i64, i64)> = Vec::new();
        for s in cell.shapes.iter().filter(|s| s.layer == Layer::Li1 && s.net.as_deref() == Some(port)) {
            for t in 1..tech.tracks - 1 {
                let y = tech.track_y(t);
                if s.rect.y0 > y - half || s.rect.y1 < y + half {
                    continue;
                }
                let mut x = (s.rect.x0 / (tech.site / 2)) * (tech.site / 2);
                while x <= s.rect.x1 {
                    if s.rect.x0 <= x - half && s.rect.x1 >= x + half {
                        spots.push((t, x));
                    }
                    x += tech.site / 2;
                }
            }
        }
        spots.sort();
        let &(t, x) = spots.first().ok_or_else(|| format!("{}: port {} has no li1 on a track", netlist.name, port))?;
        let driven = netlist.devices.iter().any(|d| &d.drain == port || &d.source == port);
        cell.labels.push(Label {
            layer: LabelLayer::Li1,
            rect: Rect::around(x, tech.track_y(t), half, half),
            text: port.clone(),
            port: number,
            class: "signal",
            direction: if driven { "output" } else { "input" },
            abutment: false,
        });
    }
    for label in &cell.labels {
        if label.port == 0 {
            return Err(format!("{}: {} is drawn but is no port of the schematic", netlist.name, label.text));
        }
    }
    Ok(())
}

#[derive(Debug, Default)]
pub struct Report {
    pub records: Vec<serde_json::Value>,
    /// the placement that was drawn, which `--record` writes out
    pub placement: Option<place::Placement>,
    /// the search of a recorded placement that this build was pinned to
    pub recorded: Option<serde_json::Value>,
}

impl Report {
    pub fn add(&mut self, name: &str, status: &Status, work: f64, limit: f64, vars: usize, constraints: usize, extra: serde_json::Value) {
        self.records.push(json!({
            "model": name, "status": status.to_string(), "work": work, "limit": limit,
            "vars": vars, "constraints": constraints, "detail": extra,
        }));
    }
}

/// The solve that came nearest its own limit, as a share of that limit.
pub fn largest_share(records: &[serde_json::Value]) -> f64 {
    records.iter().filter_map(|r| Some(r["work"].as_f64()? / r["limit"].as_f64()?)).fold(0.0, f64::max)
}

/// The record of a drawn cell: its width against its bound, the setting it was placed with,
/// the routing and the contact columns.
fn result_record(width: i64, bound: i64, refuse_held: bool, cost: i64, settled: bool, columns: &[draw::ContactColumn]) -> serde_json::Value {
    json!({"result": {"width": width, "bound": bound, "held": if refuse_held { "refused" } else { "allowed" }, "cost": cost, "settled": settled,
        "contacts": columns.iter().map(|c| json!([c.row, c.column, c.net, c.licons])).collect::<Vec<_>>()}})
}

/// How a changed input of a recorded placement is named in a message.
fn input_name(input: &str) -> String {
    match input {
        "schematic" => "schematic".into(),
        "geometry" => "template's geometry".into(),
        "held_contacts" => "cell's [held_contacts] entry".into(),
        "sources" => "placement and fold sources".into(),
        "script" => "solver script".into(),
        "ortools" => "OR-Tools version".into(),
        section => format!("template's [{}]", section),
    }
}

pub fn generate(path: &Path, tech: &tech::Tech, runner: &Runner, report: &mut Report, fixed: Option<&Path>) -> Result<Cell, String> {
    runner.start_cell(tech.solver.cell_limit);
    let netlist = netlist::read(path)?;
    if netlist.devices.is_empty() {
        if tech.tap_cells.contains(&netlist.name) {
            let mut cell = draw::draw_tap(&netlist, tech);
            label_ports(&mut cell, &netlist, tech)?;
            return Ok(cell);
        }
        if let Some((_, sites)) = tech.fill_cells.iter().find(|(name, _)| name == &netlist.name) {
            let mut cell = draw::draw_fill(&netlist, *sites, tech);
            label_ports(&mut cell, &netlist, tech)?;
            return Ok(cell);
        }
        return Err(format!("{}: {} has no devices and is neither a tap nor a fill cell of the template", netlist.path, netlist.name));
    }
    let fingers = fold::fold(&netlist, tech)?;
    let refuse_held = tech.refuses_held(&netlist.name)?;
    let start = place::least_width(&fingers);
    let last_width = start + tech.solver.extra_sites;
    let mut last = String::new();
    let mut router = route::Router { tech, runner, records: Vec::new() };

    if let Some(file) = fixed {
        let PlacementFile { placement, recorded } = record::read(file, &fingers, &netlist)?;
        if let Some(kept) = &recorded {
            if let Some(input) = record::changed_input(kept, &record::digests(&netlist, tech, &runner.script)?) {
                return Err(format!("{}: the {} changed since {} was recorded; rerun its search (make placements-update)", netlist.name, input_name(input), file.display()));
            }
        }
        let frame = draw::draw(&netlist, &fingers, &placement, tech)?;
        // a placement given by hand must keep the rules of the placement model as well
        let mut pm = place::build(&netlist.name, &fingers, &netlist.ports, placement.width, &[], &tech.place, refuse_held, false, Some(&placement));
        pm.model.name = format!("{}/place/fixed", netlist.name);
        let answer = runner.solve(&pm.model, tech.solver.place_limit)?;
        report.add(&pm.model.name, &answer.status, answer.work, answer.limit, pm.model.var_count(), pm.model.constraint_count(), json!({"width": placement.width, "seconds": answer.seconds, "solver": answer.solver}));
        match answer.status {
            Status::Optimal => {}
            Status::Infeasible => return Err(format!("{}: the placement in {} breaks a rule of the placement model (straps, nets passing, or contacts held between another net's)", netlist.name, file.display())),
            other => return Err(format!("{}: checking the placement in {} ended {}", netlist.name, file.display(), other)),
        }
        if let Some(kept) = &recorded {
            // the OR-Tools version is known from the check's answer
            if record::ortools_version(&answer.solver) != kept.digest("ortools") {
                return Err(format!("{}: {} was recorded with OR-Tools {}, and the check ran on {}; rerun its search (make placements-update)",
                    netlist.name, file.display(), kept.digest("ortools").unwrap_or(""), answer.solver));
            }
            report.recorded = Some(json!({"file": file.display().to_string(), "command": kept.command, "solves": kept.solves,
                "work": kept.solves.iter().filter_map(|s| s["work"].as_f64()).sum::<f64>() + 0.0}));
        }
        let outcome = router.route(&netlist, &frame.cell, "fixed");
        for r in router.records.drain(..) {
            report.add(&r.name, &r.status, r.work, r.limit, r.vars, r.constraints, json!({"least": r.least, "cost": r.cost, "seconds": r.seconds}));
        }
        return match outcome? {
            route::Outcome::Routed { shapes, cost, settled } => {
                let mut cell = frame.cell;
                cell.shapes.extend(shapes);
                label_ports(&mut cell, &netlist, tech)?;
                report.records.push(result_record(placement.width, start, refuse_held, cost, settled, &frame.columns));
                report.placement = Some(placement);
                Ok(cell)
            }
            route::Outcome::Infeasible(why) => Err(format!("{}: the placement in {} does not route ({})", netlist.name, file.display(), why)),
        };
    }

    // folded devices are placed side by side first, and freely once no such placement is left
    let folded = place::folded(&fingers);
    for width in start..=last_width {
        let mut cuts: Vec<Vec<place::Slot>> = Vec::new();
        let mut side = folded;
        let mut attempt = 0;
        while attempt < tech.solver.placements {
            let mut pm = place::build(&netlist.name, &fingers, &netlist.ports, width, &cuts, &tech.place, refuse_held, side, None);
            let name = format!("{}/place/w{}/a{}{}", netlist.name, width, attempt, if side { "/side" } else { "" });
            pm.model.name = name.clone();
            let model = &pm.model;
            let answer = runner.solve(model, tech.solver.place_limit)?;
            report.add(&name, &answer.status, answer.work, answer.limit, model.var_count(), model.constraint_count(), json!({"width": width, "seconds": answer.seconds, "solver": answer.solver}));
            match answer.status {
                Status::Optimal => {}
                Status::Infeasible if side => {
                    side = false;
                    continue;
                }
                Status::Infeasible => {
                    last = format!("placement at {} sites is INFEASIBLE", width);
                    break;
                }
                other => {
                    return Err(format!(
                        "{}: placement at {} sites ended {} after {:.2} of its {:.2} deterministic limit ({} variables, {} constraints); only a proved optimum is used",
                        netlist.name, width, other, answer.work, answer.limit, model.var_count(), model.constraint_count()
                    ))
                }
            }
            let placement = pm.decode(&fingers, &answer);
            let frame = draw::draw(&netlist, &fingers, &placement, tech)?;
            let before = router.records.len();
            let outcome = router.route(&netlist, &frame.cell, &format!("w{}a{}", width, attempt));
            for r in router.records.drain(before..) {
                report.add(&r.name, &r.status, r.work, r.limit, r.vars, r.constraints, json!({"least": r.least, "cost": r.cost, "seconds": r.seconds}));
            }
            match outcome? {
                route::Outcome::Routed { shapes, cost, settled } => {
                    let mut cell = frame.cell;
                    cell.shapes.extend(shapes);
                    label_ports(&mut cell, &netlist, tech)?;
                    report.records.push(result_record(width, start, refuse_held, cost, settled, &frame.columns));
                    report.placement = Some(placement);
                    return Ok(cell);
                }
                route::Outcome::Infeasible(why) => {
                    last = format!("routing of placement {} at {} sites is INFEASIBLE ({})", attempt, width, why);
                    cuts.push(placement.sequence(&fingers));
                    cuts.push(placement.mirrored_sequence(&fingers));
                    attempt += 1;
                }
            }
        }
    }
    Err(format!(
        "{}: no routable layout from {} to {} sites; last: {}",
        netlist.name, start, last_width, last
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn largest_share_in_both_orders() {
        let place = json!({"model": "c/place/w3/a0", "work": 15.0, "limit": 20.0});
        let route = json!({"model": "c/route/w3a0/region", "work": 30.0, "limit": 60.0});
        let result = json!({"result": {"width": 3}});
        assert_eq!(largest_share(&[place.clone(), route.clone(), result.clone()]), 0.75);
        assert_eq!(largest_share(&[result, route, place]), 0.75);
        assert_eq!(largest_share(&[]), 0.0);
    }
}
