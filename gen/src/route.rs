// Routing: li1 and met1 on a half-site grid at the met1 track heights, as a CP model.
//
// The grid has li1 and met1 nodes at x = 0.24 k and every routing track, li1 edges both
// ways, met1 edges along the tracks and, at diffusion-contact columns, across them, and an
// mcon at each node. Spacing that the grid does not give by itself is written from the
// geometry: two elements closer than the layer's spacing may not belong to different nets,
// and may belong to one net only when a third element of that net fills the gap between them.

use crate::geom::{Cell, Layer, Rect, Shape};
use crate::netlist::Netlist;
use crate::solver::{Answer, Lit, Model, Runner, Status, Var};
use crate::tech::Tech;
use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Node,
    HEdge,
    VEdge,
    Via,
}

#[derive(Clone, Debug)]
struct Elem {
    layer: Layer,
    kind: Kind,
    rect: Rect,
    k: i64,
    t: i64,
    cost: i64,
}

struct Fixed {
    rect: Rect,
    net: String,
    group: usize,
}

pub struct SolveRecord {
    pub name: String,
    pub status: Status,
    pub work: f64,
    pub limit: f64,
    pub vars: usize,
    pub constraints: usize,
    pub bound: Option<i64>,
    pub cost: Option<i64>,
}

pub enum Outcome {
    Routed { shapes: Vec<Shape>, cost: i64, proved: bool },
    Infeasible,
}

fn space_of(layer: Layer, tech: &Tech) -> i64 {
    match layer {
        Layer::Li1 => tech.li1_space,
        Layer::Met1 => tech.met1_space,
        Layer::Mcon => tech.mcon_space,
        _ => 0,
    }
}

struct Grid {
    elems: Vec<Elem>,
    index: BTreeMap<(u8, i64, i64), usize>,
}

impl Grid {
    fn cost_of(&self, shape: &Shape) -> i64 {
        self.elems.iter().find(|e| e.layer == shape.layer && e.rect == shape.rect).map_or(0, |e| e.cost)
    }
}

fn key(layer: Layer, kind: Kind) -> u8 {
    match (layer, kind) {
        (Layer::Li1, Kind::Node) => 0,
        (Layer::Li1, Kind::HEdge) => 1,
        (Layer::Li1, Kind::VEdge) => 2,
        (Layer::Met1, Kind::Node) => 3,
        (Layer::Met1, Kind::HEdge) => 4,
        (Layer::Met1, Kind::VEdge) => 5,
        _ => 6,
    }
}

fn grid(cell: &Cell, tech: &Tech) -> Grid {
    let half_li = tech.li1_width / 2;
    let half_mcon = tech.mcon / 2;
    // met1 around an mcon: the end enclosure along the track, the side enclosure across it
    let m1_x = half_mcon + tech.met1_end;
    let m1_y = half_mcon + tech.met1_enclosure;
    let m1_vx = half_mcon + tech.met1_enclosure;
    let m1_vy = half_mcon + tech.met1_end;
    let pitch = tech.site / 2;
    let columns: Vec<i64> = (1..(cell.width / pitch)).collect();
    let tracks = tech.route.tracks.clone();
    let mut elems = Vec::new();
    let mut index = BTreeMap::new();
    let mut push = |e: Elem, elems: &mut Vec<Elem>| {
        index.insert((key(e.layer, e.kind), e.k, e.t), elems.len());
        elems.push(e);
    };
    let r = &tech.route;
    for &t in &tracks {
        let y = tech.track_y(t);
        for &k in &columns {
            let x = k * pitch;
            push(Elem { layer: Layer::Li1, kind: Kind::Node, rect: Rect::around(x, y, half_li, half_li), k, t, cost: 0 }, &mut elems);
            push(Elem { layer: Layer::Met1, kind: Kind::Node, rect: Rect::around(x, y, m1_x, m1_y), k, t, cost: 0 }, &mut elems);
            push(Elem { layer: Layer::Mcon, kind: Kind::Via, rect: Rect::around(x, y, half_mcon, half_mcon), k, t, cost: r.mcon_cost }, &mut elems);
            if columns.contains(&(k + 1)) {
                let x1 = x + pitch;
                push(Elem { layer: Layer::Li1, kind: Kind::HEdge, rect: Rect::new(x - half_li, y - half_li, x1 + half_li, y + half_li), k, t, cost: r.li1_h_cost }, &mut elems);
                push(Elem { layer: Layer::Met1, kind: Kind::HEdge, rect: Rect::new(x - m1_x, y - m1_y, x1 + m1_x, y + m1_y), k, t, cost: r.met1_h_cost }, &mut elems);
            }
            if tracks.contains(&(t + 1)) {
                let y1 = tech.track_y(t + 1);
                push(Elem { layer: Layer::Li1, kind: Kind::VEdge, rect: Rect::new(x - half_li, y - half_li, x + half_li, y1 + half_li), k, t, cost: r.li1_v_cost }, &mut elems);
                if k % 2 == 0 {
                    push(Elem { layer: Layer::Met1, kind: Kind::VEdge, rect: Rect::new(x - m1_vx, y - m1_vy, x + m1_vx, y1 + m1_vy), k, t, cost: r.met1_v_cost }, &mut elems);
                }
            }
        }
    }
    Grid { elems, index }
}

/// Tracks on which a fixed li1 shape can take an mcon.
fn fixed_tracks(rect: &Rect, tech: &Tech) -> Vec<i64> {
    let half = tech.li1_width / 2;
    (1..tech.tracks - 1)
        .filter(|&t| {
            let y = tech.track_y(t);
            rect.y0 <= y - half && rect.y1 >= y + half && rect.width() >= tech.li1_width
        })
        .collect()
}

pub struct Router<'a> {
    pub tech: &'a Tech,
    pub runner: &'a Runner,
    pub records: Vec<SolveRecord>,
}

struct Built {
    model: Model,
    use_var: BTreeMap<(usize, usize), Var>,
    cost_terms: Vec<(i64, Var)>,
}

impl<'a> Router<'a> {
    pub fn route(&mut self, netlist: &Netlist, cell: &Cell, attempt: &str) -> Result<Outcome, String> {
        let tech = self.tech;
        let g = grid(cell, tech);

        // fixed li1, merged into touching groups per net
        let mut fixed: Vec<Fixed> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Li1)
            .map(|s| Fixed { rect: s.rect, net: s.net.clone().unwrap_or_default(), group: 0 })
            .collect();
        for i in 0..fixed.len() {
            fixed[i].group = i;
        }
        loop {
            let mut changed = false;
            for i in 0..fixed.len() {
                for j in 0..fixed.len() {
                    if fixed[i].net == fixed[j].net && fixed[i].rect.touches(&fixed[j].rect) && fixed[i].group != fixed[j].group {
                        let (a, b) = (fixed[i].group.min(fixed[j].group), fixed[i].group.max(fixed[j].group));
                        for f in fixed.iter_mut() {
                            if f.group == b {
                                f.group = a;
                            }
                        }
                        changed = true;
                    }
                }
            }
            if !changed {
                break;
            }
        }
        // the template itself must keep li1 spacing between fixed shapes
        for i in 0..fixed.len() {
            for j in i + 1..fixed.len() {
                let (a, b) = (&fixed[i], &fixed[j]);
                if a.rect.closer_than(&b.rect, tech.li1_space) && (a.net != b.net || (a.group != b.group && !a.rect.touches(&b.rect))) {
                    return Err(format!(
                        "{}: the template puts li1 of {} at {:?} and of {} at {:?} closer than {} nm",
                        netlist.name, a.net, a.rect, b.net, b.rect, tech.li1_space
                    ));
                }
            }
        }

        // nets to route: several fixed groups, or a port that crosses fewer than two tracks
        let mut nets: Vec<String> = Vec::new();
        let mut groups_of: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
        for f in &fixed {
            groups_of.entry(f.net.clone()).or_default().insert(f.group);
        }
        for (net, groups) in &groups_of {
            if Netlist::is_rail(net) {
                continue;
            }
            let covered: BTreeSet<i64> = fixed.iter().filter(|f| &f.net == net).flat_map(|f| fixed_tracks(&f.rect, tech)).collect();
            if groups.len() > 1 || (netlist.is_port(net) && covered.len() < 2) {
                nets.push(net.clone());
            }
        }
        if nets.is_empty() {
            return Ok(Outcome::Routed { shapes: Vec::new(), cost: 0, proved: true });
        }

        let steps = tech.route.bound_steps;
        let mut bound: Option<i64> = None;
        let mut best: Option<(Vec<Shape>, i64)> = None;
        let mut proved = false;
        for step in 0..=steps {
            let name = format!("{}/route/{}/s{}", netlist.name, attempt, step);
            let built = self.build(&name, netlist, &g, &fixed, &nets, bound)?;
            let answer: Answer = self.runner.solve(&built.model, tech.solver.route_limit)?;
            let cost = if matches!(answer.status, Status::Optimal | Status::Feasible) {
                Some(built.cost_terms.iter().map(|(c, v)| c * answer.value(*v)).sum::<i64>())
            } else {
                None
            };
            self.records.push(SolveRecord {
                name: name.clone(),
                status: answer.status.clone(),
                work: answer.work,
                limit: answer.limit,
                vars: built.model.var_count(),
                constraints: built.model.constraint_count(),
                bound,
                cost,
            });
            match answer.status {
                Status::Optimal | Status::Feasible => {
                    let cost = cost.unwrap();
                    let used: Vec<(usize, usize)> = built.use_var.iter().filter(|(_, &v)| answer.is(v)).map(|(&k, _)| k).collect();
                    let shapes = connected(&g, &fixed, &nets, &used);
                    let shapes_cost = shapes.iter().map(|sh| g.cost_of(sh)).sum::<i64>();
                    best = Some((shapes, shapes_cost.min(cost)));
                    if answer.status == Status::Optimal {
                        // the least cost under this bound is proved, so a tighter bound has no answer
                        proved = true;
                        break;
                    }
                    bound = Some(cost - tech.route.bound_step);
                }
                Status::Infeasible => {
                    if best.is_none() {
                        return Ok(Outcome::Infeasible);
                    }
                    proved = true;
                    break;
                }
                other => {
                    return Err(format!(
                        "{}: routing solve ended {} after {:.2} of its {:.2} deterministic limit ({} variables, {} constraints)",
                        name,
                        other,
                        answer.work,
                        answer.limit,
                        built.model.var_count(),
                        built.model.constraint_count()
                    ))
                }
            }
        }
        let (shapes, cost) = best.unwrap();
        Ok(Outcome::Routed { shapes, cost, proved })
    }

    fn build(&self, name: &str, netlist: &Netlist, g: &Grid, fixed: &[Fixed], nets: &[String], bound: Option<i64>) -> Result<Built, String> {
        let tech = self.tech;
        let mut m = Model::new(name);
        let elems = &g.elems;
        let net_index: BTreeMap<&str, usize> = nets.iter().enumerate().map(|(i, n)| (n.as_str(), i)).collect();

        // nets allowed on each element, after the fixed shapes have their say
        let mut allowed: Vec<BTreeSet<usize>> = vec![(0..nets.len()).collect(); elems.len()];
        let mut fixed_gap: Vec<Vec<usize>> = vec![Vec::new(); elems.len()];
        let mut fixed_touch: Vec<Vec<usize>> = vec![Vec::new(); elems.len()];
        for (e, el) in elems.iter().enumerate() {
            if el.layer != Layer::Li1 {
                continue;
            }
            for (s, f) in fixed.iter().enumerate() {
                if !el.rect.closer_than(&f.rect, tech.li1_space) {
                    continue;
                }
                match net_index.get(f.net.as_str()) {
                    Some(&n) => {
                        allowed[e].retain(|&x| x == n);
                        if el.rect.touches(&f.rect) {
                            fixed_touch[e].push(s);
                        } else {
                            fixed_gap[e].push(s);
                        }
                    }
                    None => allowed[e].clear(),
                }
            }
        }
        // an mcon needs its li1 and met1 nodes; a met1 node needs a met1 edge
        for (e, el) in elems.iter().enumerate() {
            if el.kind == Kind::Via {
                let li = g.index[&(0, el.k, el.t)];
                let m1 = g.index[&(3, el.k, el.t)];
                let both: BTreeSet<usize> = allowed[li].intersection(&allowed[m1]).copied().collect();
                allowed[e] = allowed[e].intersection(&both).copied().collect();
            }
        }

        let mut use_var: BTreeMap<(usize, usize), Var> = BTreeMap::new();
        for (e, nets_here) in allowed.iter().enumerate() {
            for &n in nets_here {
                use_var.insert((n, e), m.boolean());
            }
        }
        let u = |n: usize, e: usize| use_var.get(&(n, e)).copied();

        // one net per element
        for e in 0..elems.len() {
            let list: Vec<Lit> = (0..nets.len()).filter_map(|n| u(n, e)).map(|v| v.yes()).collect();
            m.at_most_one(&list);
        }

        // pairs of elements closer than their spacing
        for i in 0..elems.len() {
            for j in i + 1..elems.len() {
                let (a, b) = (&elems[i], &elems[j]);
                if a.layer != b.layer {
                    continue;
                }
                let space = space_of(a.layer, tech);
                if !a.rect.closer_than(&b.rect, space) {
                    continue;
                }
                // different nets may not come this close
                for n in 0..nets.len() {
                    if let Some(x) = u(n, i) {
                        let mut terms = vec![(1, x)];
                        for o in 0..nets.len() {
                            if o != n {
                                if let Some(y) = u(o, j) {
                                    terms.push((1, y));
                                }
                            }
                        }
                        if terms.len() > 1 {
                            m.linear(&terms, 0, 1);
                        }
                    }
                }
                // one net may, where a third element fills the gap
                if let Some(gap) = a.rect.gap_region(&b.rect) {
                    let covers: Vec<usize> = (0..elems.len())
                        .filter(|&c| c != i && c != j && elems[c].layer == a.layer && elems[c].rect.contains(&gap))
                        .collect();
                    for n in 0..nets.len() {
                        if let (Some(x), Some(y)) = (u(n, i), u(n, j)) {
                            let filled = fixed.iter().any(|f| f.net == nets[n] && f.rect.contains(&gap));
                            if filled {
                                continue;
                            }
                            let mut terms = vec![(1, x), (1, y)];
                            for &c in &covers {
                                if let Some(z) = u(n, c) {
                                    terms.push((-1, z));
                                }
                            }
                            m.linear(&terms, -(elems.len() as i64), 1);
                        }
                    }
                }
            }
        }
        // an element near a fixed shape of its own net needs the gap filled
        for e in 0..elems.len() {
            for &s in &fixed_gap[e] {
                let Some(&n) = net_index.get(fixed[s].net.as_str()) else { continue };
                let Some(x) = u(n, e) else { continue };
                let gap = elems[e].rect.gap_region(&fixed[s].rect).unwrap();
                if fixed.iter().any(|f| f.net == nets[n] && f.rect.contains(&gap)) {
                    continue;
                }
                let mut terms = vec![(1, x)];
                for c in 0..elems.len() {
                    if c != e && elems[c].layer == Layer::Li1 && elems[c].rect.contains(&gap) {
                        if let Some(z) = u(n, c) {
                            terms.push((-1, z));
                        }
                    }
                }
                m.linear(&terms, -(elems.len() as i64), 0);
            }
        }

        // met1 nodes carry a met1 edge, for met1 area
        for (e, el) in elems.iter().enumerate() {
            for n in 0..nets.len() {
                let Some(x) = u(n, e) else { continue };
                if el.layer == Layer::Met1 && el.kind == Kind::Node {
                    let mut terms = vec![(1, x)];
                    for (c, other) in elems.iter().enumerate() {
                        if other.layer == Layer::Met1 && other.kind != Kind::Node && other.rect.overlaps(&el.rect) {
                            if let Some(z) = u(n, c) {
                                terms.push((-1, z));
                            }
                        }
                    }
                    m.linear(&terms, -(elems.len() as i64), 0);
                }
            }
        }

        // edges and vias stand on their end nodes
        let ends = |el: &Elem| -> Vec<usize> {
            match (el.layer, el.kind) {
                (Layer::Li1, Kind::HEdge) => vec![g.index[&(0, el.k, el.t)], g.index[&(0, el.k + 1, el.t)]],
                (Layer::Li1, Kind::VEdge) => vec![g.index[&(0, el.k, el.t)], g.index[&(0, el.k, el.t + 1)]],
                (Layer::Met1, Kind::HEdge) => vec![g.index[&(3, el.k, el.t)], g.index[&(3, el.k + 1, el.t)]],
                (Layer::Met1, Kind::VEdge) => vec![g.index[&(3, el.k, el.t)], g.index[&(3, el.k, el.t + 1)]],
                (_, Kind::Via) => vec![g.index[&(0, el.k, el.t)], g.index[&(3, el.k, el.t)]],
                _ => vec![],
            }
        };
        for (e, el) in elems.iter().enumerate() {
            if el.kind == Kind::Node {
                continue;
            }
            let pair = ends(el);
            for n in 0..nets.len() {
                let Some(x) = u(n, e) else { continue };
                for &node in &pair {
                    match u(n, node) {
                        Some(y) => m.implies(x.yes(), y.yes()),
                        None => m.linear(&[(1, x)], 0, 0),
                    }
                }
            }
        }

        // connectivity: one unit flow from the first fixed group of a net to each other
        // group, and for a port that crosses one track only, one more to a node on another track
        for (n, net) in nets.iter().enumerate() {
            let groups: Vec<usize> = fixed.iter().filter(|f| &f.net == net).map(|f| f.group).collect::<BTreeSet<_>>().into_iter().collect();
            let base = elems.len();
            let cover = base + fixed.len();
            let mut arcs: Vec<(usize, usize, Var)> = Vec::new();
            for (e, el) in elems.iter().enumerate() {
                let Some(x) = u(n, e) else { continue };
                if el.kind == Kind::Node {
                    if el.layer == Layer::Li1 {
                        let mut seen = BTreeSet::new();
                        for &s in &fixed_touch[e] {
                            if &fixed[s].net == net && seen.insert(fixed[s].group) {
                                arcs.push((e, base + fixed[s].group, x));
                                arcs.push((base + fixed[s].group, e, x));
                            }
                        }
                    }
                    continue;
                }
                let pair = ends(el);
                if pair.iter().all(|&node| u(n, node).is_some()) {
                    arcs.push((pair[0], pair[1], x));
                    arcs.push((pair[1], pair[0], x));
                }
            }
            let mut sinks: Vec<usize> = groups[1..].iter().map(|&grp| base + grp).collect();
            if netlist.is_port(net) {
                let given: BTreeSet<i64> = fixed.iter().filter(|f| &f.net == net).flat_map(|f| fixed_tracks(&f.rect, tech)).collect();
                if given.is_empty() {
                    return Err(format!("{}: port {} has no li1 on any track", netlist.name, net));
                }
                if given.len() < 2 {
                    for (e, el) in elems.iter().enumerate() {
                        if el.layer == Layer::Li1 && el.kind == Kind::Node && !given.contains(&el.t) {
                            if let Some(x) = u(n, e) {
                                arcs.push((e, cover, x));
                            }
                        }
                    }
                    sinks.push(cover);
                }
            }
            let source = base + groups[0];
            for &sink in &sinks {
                let mut balance: BTreeMap<usize, Vec<(i64, Var)>> = BTreeMap::new();
                for &(a, b, carrier) in &arcs {
                    let f = m.boolean();
                    m.implies(f.yes(), carrier.yes());
                    balance.entry(b).or_default().push((1, f));
                    balance.entry(a).or_default().push((-1, f));
                }
                if !balance.contains_key(&sink) || !balance.contains_key(&source) {
                    // nothing can reach the sink, so the model has no answer
                    let dead = m.int(0, 0);
                    m.linear(&[(1, dead)], 1, 1);
                    continue;
                }
                for (vertex, terms) in &balance {
                    let want = if *vertex == sink { 1 } else if *vertex == source { -1 } else { 0 };
                    m.linear(terms, want, want);
                }
            }
        }

        // wire length
        let mut cost_terms = Vec::new();
        for (&(_, e), &v) in &use_var {
            if elems[e].cost > 0 {
                cost_terms.push((elems[e].cost, v));
            }
        }
        if let Some(b) = bound {
            m.linear(&cost_terms, 0, b.max(-1));
        }
        // the objective only steers the search toward a short answer; the step's question
        // is the bound, and any answer under it decides the step
        m.minimize(&cost_terms);
        Ok(Built { model: m, use_var, cost_terms })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fixed_shape_tracks() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slate.toml")).unwrap();
        let tech = Tech::parse(&text).unwrap();
        // a two-licon NMOS strip reaches track 1 only
        assert_eq!(fixed_tracks(&Rect::new(395, 260, 565, 930), &tech), vec![1]);
        // a pin bar crosses tracks 3 and 4
        assert_eq!(fixed_tracks(&Rect::new(635, 1140, 805, 1750), &tech), vec![3, 4]);
    }
}

/// The used elements that reach a fixed shape of their net; islands are dropped.
fn connected(g: &Grid, fixed: &[Fixed], nets: &[String], used: &[(usize, usize)]) -> Vec<Shape> {
    let mut shapes = Vec::new();
    for (n, net) in nets.iter().enumerate() {
        let mine: Vec<usize> = used.iter().filter(|(m, _)| *m == n).map(|(_, e)| *e).collect();
        let mut reached = vec![false; mine.len()];
        let mut frontier: Vec<usize> = Vec::new();
        for (i, &e) in mine.iter().enumerate() {
            let el = &g.elems[e];
            if el.layer == Layer::Li1 && fixed.iter().any(|f| &f.net == net && f.rect.touches(&el.rect)) {
                reached[i] = true;
                frontier.push(i);
            }
        }
        let joined = |a: &Elem, b: &Elem| -> bool {
            if a.layer == b.layer {
                a.rect.touches(&b.rect)
            } else if a.layer == Layer::Mcon || b.layer == Layer::Mcon {
                a.rect.overlaps(&b.rect)
            } else {
                false
            }
        };
        while let Some(i) = frontier.pop() {
            for j in 0..mine.len() {
                if !reached[j] && joined(&g.elems[mine[i]], &g.elems[mine[j]]) {
                    reached[j] = true;
                    frontier.push(j);
                }
            }
        }
        for (i, &e) in mine.iter().enumerate() {
            if reached[i] {
                let el = &g.elems[e];
                shapes.push(Shape { layer: el.layer, rect: el.rect, net: Some(net.clone()) });
            }
        }
    }
    shapes
}
