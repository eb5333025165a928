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
use std::collections::{BTreeMap, BTreeSet, VecDeque};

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
    /// a least-length solve rather than a plain decision
    pub least: bool,
    pub cost: Option<i64>,
    pub seconds: f64,
}

pub enum Outcome {
    Routed { shapes: Vec<Shape>, cost: i64, settled: bool },
    /// No routing exists; the reason names the scope and, where it is known, the net.
    Infeasible(String),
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
    /// elements of one layer closer than its spacing, each pair once
    close: Vec<(usize, usize)>,
    /// the edges and vias that stand on each node
    standing: Vec<Vec<usize>>,
    /// elements by half-column
    by_column: BTreeMap<i64, Vec<usize>>,
}

impl Grid {
    /// The nodes an edge or via stands on.
    fn ends(&self, el: &Elem) -> Vec<usize> {
        match (el.layer, el.kind) {
            (Layer::Li1, Kind::HEdge) => vec![self.index[&(0, el.k, el.t)], self.index[&(0, el.k + 1, el.t)]],
            (Layer::Li1, Kind::VEdge) => vec![self.index[&(0, el.k, el.t)], self.index[&(0, el.k, el.t + 1)]],
            (Layer::Met1, Kind::HEdge) => vec![self.index[&(3, el.k, el.t)], self.index[&(3, el.k + 1, el.t)]],
            (Layer::Met1, Kind::VEdge) => vec![self.index[&(3, el.k, el.t)], self.index[&(3, el.k, el.t + 1)]],
            (_, Kind::Via) => vec![self.index[&(0, el.k, el.t)], self.index[&(3, el.k, el.t)]],
            _ => vec![],
        }
    }

    /// Half-columns an element spans.
    fn columns(&self, el: &Elem) -> (i64, i64) {
        match el.kind {
            Kind::HEdge => (el.k, el.k + 1),
            _ => (el.k, el.k),
        }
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

    // close pairs, found through a bucket per half-column so that only neighbours are compared
    let reach = (tech.li1_space.max(tech.met1_space).max(tech.mcon_space) + m1_x) / pitch + 2;
    let mut by_column: BTreeMap<i64, Vec<usize>> = BTreeMap::new();
    for (i, e) in elems.iter().enumerate() {
        by_column.entry(e.k).or_default().push(i);
    }
    let mut close = Vec::new();
    for (i, a) in elems.iter().enumerate() {
        for k in a.k - reach..=a.k + reach {
            for &j in by_column.get(&k).map(|v| v.as_slice()).unwrap_or(&[]) {
                if j <= i || elems[j].layer != a.layer {
                    continue;
                }
                if a.rect.closer_than(&elems[j].rect, space_of(a.layer, tech)) {
                    close.push((i, j));
                }
            }
        }
    }
    close.sort();
    let mut g = Grid { elems, index, close, standing: Vec::new(), by_column };
    let mut standing = vec![Vec::new(); g.elems.len()];
    for (e, el) in g.elems.iter().enumerate() {
        for node in g.ends(el) {
            standing[node].push(e);
        }
    }
    g.standing = standing;
    g
}

/// The fixed groups of a net, and the tracks on which its fixed li1 can take an mcon.
fn pieces(fixed: &[Fixed], net: &str, tech: &Tech) -> (BTreeSet<usize>, BTreeSet<i64>) {
    let mine = || fixed.iter().filter(move |f| f.net == net);
    (mine().map(|f| f.group).collect(), mine().flat_map(|f| fixed_tracks(&f.rect, tech)).collect())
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

/// What a net may use in one scope of the search.
struct Scope {
    name: &'static str,
    allowed: Vec<BTreeSet<usize>>,
    fixed_gap: Vec<Vec<usize>>,
    fixed_touch: Vec<Vec<usize>>,
}

struct Built {
    model: Model,
    use_var: BTreeMap<(usize, usize), Var>,
    cost_terms: Vec<(i64, Var)>,
}

/// The fixed li1 of a cell, merged into touching groups per net.
fn fixed_shapes(netlist: &Netlist, cell: &Cell, tech: &Tech) -> Result<Vec<Fixed>, String> {
    let mut fixed: Vec<Fixed> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Li1)
        .enumerate()
        .map(|(i, s)| Fixed { rect: s.rect, net: s.net.clone().unwrap_or_default(), group: i })
        .collect();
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
    Ok(fixed)
}

impl<'a> Router<'a> {
    pub fn route(&mut self, netlist: &Netlist, cell: &Cell, attempt: &str) -> Result<Outcome, String> {
        let tech = self.tech;
        let g = grid(cell, tech);
        let fixed = fixed_shapes(netlist, cell, tech)?;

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
            let (_, covered) = pieces(fixed.as_slice(), net, tech);
            if netlist.is_port(net) && covered.is_empty() {
                return Err(format!("{}: port {} has no li1 on any track", netlist.name, net));
            }
            if groups.len() > 1 || (netlist.is_port(net) && covered.len() < 2) {
                nets.push(net.clone());
            }
        }
        if nets.is_empty() {
            return Ok(Outcome::Routed { shapes: Vec::new(), cost: 0, settled: true });
        }

        // each net first within its own columns and a margin, then over the whole cell
        let mut reason = String::new();
        for margin in [Some(tech.route.region_margin), None] {
            let scope = self.scope(&g, &fixed, &nets, margin);
            if let Some(net) = unreachable(&g, &fixed, &nets, &scope, netlist, tech) {
                reason = format!("{} cannot reach all its li1 in the {} scope", net, scope.name);
                continue;
            }
            match self.first_and_shorten(netlist, &g, &fixed, &nets, &scope, attempt)? {
                Some((shapes, cost, settled)) => return Ok(Outcome::Routed { shapes, cost, settled }),
                None => reason = format!("the {} scope is INFEASIBLE", scope.name),
            }
        }
        Ok(Outcome::Infeasible(reason))
    }

    /// A first routing of every net together, as a decision, then passes in which each net
    /// in turn is rerouted alone, with the others held, to its proved least wire length.
    /// None when the first solve is INFEASIBLE.
    fn first_and_shorten(&mut self, netlist: &Netlist, g: &Grid, fixed: &[Fixed], nets: &[String], scope: &Scope, attempt: &str)
        -> Result<Option<(Vec<Shape>, i64, bool)>, String> {
        let tech = self.tech;
        let all: Vec<usize> = (0..nets.len()).collect();
        let name = format!("{}/route/{}/{}", netlist.name, attempt, scope.name);
        let built = self.build(&name, netlist, g, fixed, nets, scope, &all, false, &BTreeMap::new());
        let answer = self.decide(&built, &name, false)?;
        if answer.status == Status::Infeasible {
            return Ok(None);
        }
        let mut owner: BTreeMap<usize, usize> = BTreeMap::new();
        for (&(n, e), &v) in &built.use_var {
            if answer.is(v) {
                owner.insert(e, n);
            }
        }
        let mut kept = prune(g, fixed, nets, &owner);
        let mut settled = false;
        for pass in 0..tech.route.passes {
            let mut changed = false;
            for n in 0..nets.len() {
                let others: BTreeMap<usize, usize> = kept.iter().filter(|(_, &m)| m != n).map(|(&e, &m)| (e, m)).collect();
                let name = format!("{}/route/{}/{}/p{}/{}", netlist.name, attempt, scope.name, pass, nets[n]);
                let Some(route) = self.least(netlist, g, fixed, nets, scope, n, &others, &name)? else {
                    return Err(format!("{}: rerouting {} alone is INFEASIBLE, although its earlier route still fits", name, nets[n]));
                };
                let mut next = others.clone();
                next.extend(route);
                let next = prune(g, fixed, nets, &next);
                if cost_of(g, &next) < cost_of(g, &kept) {
                    kept = next;
                    changed = true;
                }
            }
            if !changed {
                settled = true;
                break;
            }
        }
        let shapes = kept.iter().map(|(&e, &n)| Shape { layer: g.elems[e].layer, rect: g.elems[e].rect, net: Some(nets[n].clone()) }).collect();
        Ok(Some((shapes, cost_of(g, &kept), settled)))
    }

    /// Net n alone at its least wire length beside the elements held by other nets; None when
    /// it has no route there.
    #[allow(clippy::too_many_arguments)]
    fn least(&mut self, netlist: &Netlist, g: &Grid, fixed: &[Fixed], nets: &[String], scope: &Scope, n: usize,
        others: &BTreeMap<usize, usize>, name: &str) -> Result<Option<BTreeMap<usize, usize>>, String> {
        let focus = self.focus(g, scope, n, others);
        let mut built = self.build(name, netlist, g, fixed, nets, &focus, &[n], true, others);
        let terms = built.cost_terms.clone();
        built.model.minimize(&terms);
        let answer = self.decide(&built, name, true)?;
        if answer.status == Status::Infeasible {
            return Ok(None);
        }
        let mut route = BTreeMap::new();
        for (&(_, e), &v) in &built.use_var {
            if answer.is(v) {
                route.insert(e, n);
            }
        }
        Ok(Some(prune(g, fixed, nets, &route)))
    }

    /// The least-length model of one net alone in a drawn cell, over the whole cell, as the
    /// reroute passes pose it; for cross-checking one solver against another.
    pub fn least_model(&self, netlist: &Netlist, cell: &Cell, net: &str) -> Result<Model, String> {
        let g = grid(cell, self.tech);
        let fixed = fixed_shapes(netlist, cell, self.tech)?;
        let nets = vec![net.to_string()];
        let scope = self.scope(&g, &fixed, &nets, None);
        let mut built = self.build(&format!("{}/least/{}", netlist.name, net), netlist, &g, &fixed, &nets, &scope, &[0], true, &BTreeMap::new());
        let terms = built.cost_terms.clone();
        built.model.minimize(&terms);
        Ok(built.model)
    }

    /// One solve, recorded; only OPTIMAL and INFEASIBLE come back.
    fn decide(&mut self, built: &Built, name: &str, least: bool) -> Result<Answer, String> {
        let answer: Answer = self.runner.solve(&built.model, self.tech.solver.route_limit)?;
        let cost = if answer.status == Status::Optimal {
            Some(built.cost_terms.iter().map(|(c, v)| c * answer.value(*v)).sum::<i64>())
        } else {
            None
        };
        self.records.push(SolveRecord {
            name: name.to_string(),
            status: answer.status.clone(),
            work: answer.work,
            limit: answer.limit,
            vars: built.model.var_count(),
            constraints: built.model.constraint_count(),
            least,
            cost,
            seconds: answer.seconds,
        });
        match answer.status {
            Status::Optimal | Status::Infeasible => Ok(answer),
            ref other => Err(format!(
                "{}: routing solve ended {} after {:.2} of its {:.2} deterministic limit ({} variables, {} constraints)",
                name,
                other,
                answer.work,
                answer.limit,
                built.model.var_count(),
                built.model.constraint_count()
            )),
        }
    }

    /// The scope of one net alone, with the elements of the other nets and everything too
    /// close to them taken away.
    fn focus(&self, g: &Grid, scope: &Scope, n: usize, others: &BTreeMap<usize, usize>) -> Scope {
        let mut blocked: BTreeSet<usize> = others.keys().copied().collect();
        for &(i, j) in &g.close {
            if others.contains_key(&i) {
                blocked.insert(j);
            }
            if others.contains_key(&j) {
                blocked.insert(i);
            }
        }
        let mut allowed: Vec<BTreeSet<usize>> = scope
            .allowed
            .iter()
            .enumerate()
            .map(|(e, set)| if set.contains(&n) && !blocked.contains(&e) { [n].into() } else { BTreeSet::new() })
            .collect();
        for (e, el) in g.elems.iter().enumerate() {
            if el.kind != Kind::Node && g.ends(el).iter().any(|&node| allowed[node].is_empty()) {
                allowed[e].clear();
            }
        }
        Scope { name: scope.name, allowed, fixed_gap: scope.fixed_gap.clone(), fixed_touch: scope.fixed_touch.clone() }
    }

    /// Nets allowed on each element: spacing to the fixed shapes, then the region of the net.
    fn scope(&self, g: &Grid, fixed: &[Fixed], nets: &[String], margin: Option<i64>) -> Scope {
        let tech = self.tech;
        let elems = &g.elems;
        let pitch = tech.site / 2;
        let net_index: BTreeMap<&str, usize> = nets.iter().enumerate().map(|(i, n)| (n.as_str(), i)).collect();
        let mut region: Vec<(i64, i64)> = vec![(i64::MAX, i64::MIN); nets.len()];
        if let Some(m) = margin {
            for f in fixed {
                if let Some(&n) = net_index.get(f.net.as_str()) {
                    let lo = (f.rect.x0 + pitch / 2) / pitch;
                    let hi = (f.rect.x1 + pitch / 2) / pitch;
                    region[n] = (region[n].0.min(lo - m), region[n].1.max(hi + m));
                }
            }
        }
        let mut allowed: Vec<BTreeSet<usize>> = elems
            .iter()
            .map(|el| {
                let (lo, hi) = g.columns(el);
                (0..nets.len()).filter(|&n| margin.is_none() || (lo >= region[n].0 && hi <= region[n].1)).collect()
            })
            .collect();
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
        // an mcon needs its li1 and met1 nodes, an edge both of its nodes
        for (e, el) in elems.iter().enumerate() {
            if el.kind != Kind::Node {
                let mut both = allowed[e].clone();
                for node in g.ends(el) {
                    both = both.intersection(&allowed[node]).copied().collect();
                }
                allowed[e] = both;
            }
        }
        Scope { name: if margin.is_some() { "region" } else { "cell" }, allowed, fixed_gap, fixed_touch }
    }

    #[allow(clippy::too_many_arguments)]
    fn build(&self, name: &str, netlist: &Netlist, g: &Grid, fixed: &[Fixed], nets: &[String], scope: &Scope, active: &[usize], strong: bool,
        held: &BTreeMap<usize, usize>) -> Built {
        let tech = self.tech;
        let mut m = Model::new(name);
        let elems = &g.elems;
        let allowed = &scope.allowed;

        let mut use_var: BTreeMap<(usize, usize), Var> = BTreeMap::new();
        for (e, nets_here) in allowed.iter().enumerate() {
            for &n in nets_here {
                use_var.insert((n, e), m.boolean());
            }
        }
        let u = |n: usize, e: usize| use_var.get(&(n, e)).copied();

        // one net per element, and whether any holds it
        let mut occupied: Vec<Option<Var>> = vec![None; elems.len()];
        for e in 0..elems.len() {
            let list: Vec<Var> = (0..nets.len()).filter_map(|n| u(n, e)).collect();
            m.at_most_one(&list.iter().map(|v| v.yes()).collect::<Vec<Lit>>());
            if list.len() > 1 {
                let v = m.boolean();
                let mut terms: Vec<(i64, Var)> = list.iter().map(|&x| (1, x)).collect();
                terms.push((-1, v));
                m.linear(&terms, 0, 0);
                occupied[e] = Some(v);
            } else if list.len() == 1 {
                occupied[e] = Some(list[0]);
            }
        }

        // pairs of elements closer than their spacing
        for &(i, j) in &g.close {
            let a = &elems[i];
            if allowed[i].is_empty() || allowed[j].is_empty() {
                continue;
            }
            // different nets may not come this close
            for &n in &allowed[i] {
                let x = u(n, i).unwrap();
                let others: Vec<usize> = allowed[j].iter().copied().filter(|&o| o != n).collect();
                match (others.len(), allowed[j].contains(&n)) {
                    (0, _) => {}
                    (1, _) => m.clause(&[x.no(), u(others[0], j).unwrap().no()]),
                    // j taken, and not by n
                    (_, true) => m.linear(&[(1, x), (1, occupied[j].unwrap()), (-1, u(n, j).unwrap())], -1, 1),
                    (_, false) => m.linear(&[(1, x), (1, occupied[j].unwrap())], 0, 1),
                }
            }
            // one net may, where a third element fills the gap
            if let Some(gap) = a.rect.gap_region(&elems[j].rect) {
                for &n in allowed[i].intersection(&allowed[j]) {
                    if fixed.iter().any(|f| f.net == nets[n] && f.rect.contains(&gap)) {
                        continue;
                    }
                    let mut terms = vec![(1, u(n, i).unwrap()), (1, u(n, j).unwrap())];
                    for c in self.covering(g, a.layer, &gap, i, j) {
                        if let Some(z) = u(n, c) {
                            terms.push((-1, z));
                        }
                    }
                    m.linear(&terms, -(elems.len() as i64), 1);
                }
            }
        }
        // an element near a fixed shape of its own net needs the gap filled
        for e in 0..elems.len() {
            for &s in &scope.fixed_gap[e] {
                let Some(n) = nets.iter().position(|x| *x == fixed[s].net) else { continue };
                let Some(x) = u(n, e) else { continue };
                let gap = elems[e].rect.gap_region(&fixed[s].rect).unwrap();
                if fixed.iter().any(|f| f.net == nets[n] && f.rect.contains(&gap)) {
                    continue;
                }
                let mut terms = vec![(1, x)];
                for c in self.covering(g, Layer::Li1, &gap, e, e) {
                    if let Some(z) = u(n, c) {
                        terms.push((-1, z));
                    }
                }
                m.linear(&terms, -(elems.len() as i64), 0);
            }
        }

        // met1 nodes carry a met1 edge, for met1 area
        for (e, el) in elems.iter().enumerate() {
            if el.layer != Layer::Met1 || el.kind != Kind::Node {
                continue;
            }
            for &n in &allowed[e] {
                let mut terms = vec![(1, u(n, e).unwrap())];
                for (dk, dt, kind) in [(0, 0, 4u8), (-1, 0, 4), (0, 0, 5), (0, -1, 5)] {
                    if let Some(&c) = g.index.get(&(kind, el.k + dk, el.t + dt)) {
                        if let Some(z) = u(n, c) {
                            terms.push((-1, z));
                        }
                    }
                }
                m.linear(&terms, -(elems.len() as i64), 0);
            }
        }

        // edges and vias stand on their end nodes
        for (e, el) in elems.iter().enumerate() {
            if el.kind == Kind::Node {
                continue;
            }
            for node in g.ends(el) {
                for &n in &allowed[e] {
                    m.implies(u(n, e).unwrap().yes(), u(n, node).unwrap().yes());
                }
            }
        }

        // connectivity: one flow per net from its first fixed group, a unit into each other
        // group and, for a port that crosses one track only, a unit into a node on another track
        for &n in active {
            let net = &nets[n];
            let (groups, given) = pieces(fixed, net, tech);
            let groups: Vec<usize> = groups.into_iter().collect();
            let base = elems.len();
            let cover = base + fixed.len();
            let mut arcs: Vec<(usize, usize, Var)> = Vec::new();
            for (e, el) in elems.iter().enumerate() {
                let Some(x) = u(n, e) else { continue };
                if el.kind == Kind::Node {
                    if el.layer == Layer::Li1 {
                        let mut seen = BTreeSet::new();
                        for &s in &scope.fixed_touch[e] {
                            if &fixed[s].net == net && seen.insert(fixed[s].group) {
                                arcs.push((e, base + fixed[s].group, x));
                                arcs.push((base + fixed[s].group, e, x));
                            }
                        }
                    }
                    continue;
                }
                let pair = g.ends(el);
                arcs.push((pair[0], pair[1], x));
                arcs.push((pair[1], pair[0], x));
            }
            let mut sinks: Vec<usize> = groups[1..].iter().map(|&grp| base + grp).collect();
            if netlist.is_port(net) && given.len() < 2 {
                for (e, el) in elems.iter().enumerate() {
                    if el.layer == Layer::Li1 && el.kind == Kind::Node && !given.contains(&el.t) {
                        if let Some(x) = u(n, e) {
                            arcs.push((e, cover, x));
                        }
                    }
                }
                sinks.push(cover);
            }
            let source = base + groups[0];
            if strong {
                // a unit flow into each sink, which bounds the wire far better than one shared flow
                for &sink in &sinks {
                    let mut balance: BTreeMap<usize, Vec<(i64, Var)>> = BTreeMap::new();
                    for &(a, b, carrier) in &arcs {
                        let f = m.boolean();
                        m.implies(f.yes(), carrier.yes());
                        balance.entry(b).or_default().push((1, f));
                        balance.entry(a).or_default().push((-1, f));
                    }
                    flow_balance(&mut m, balance, &[sink], source, 1);
                }
            } else {
                // one shared flow, a unit into each sink: fewer variables for the first answer
                let units = sinks.len() as i64;
                let mut balance: BTreeMap<usize, Vec<(i64, Var)>> = BTreeMap::new();
                for &(a, b, carrier) in &arcs {
                    let f = m.int(0, units);
                    m.linear(&[(1, f), (-units, carrier)], -units, 0);
                    balance.entry(b).or_default().push((1, f));
                    balance.entry(a).or_default().push((-1, f));
                }
                flow_balance(&mut m, balance, &sinks, source, units);
            }
        }

        self.keep_access(&mut m, netlist, g, fixed, nets, scope, held, &use_var);

        // wire length
        let mut cost_terms = Vec::new();
        for (&(_, e), &v) in &use_var {
            if elems[e].cost > 0 {
                cost_terms.push((elems[e].cost, v));
            }
        }
        Built { model: m, use_var, cost_terms }
    }

    /// Every signal port keeps a spot where the block router can drop a via to met2: a track
    /// crossing of the port's own fixed li1 whose via1 landing on met1 stays a met1 space from
    /// every other net's met1, and from the spots kept for the other ports.
    #[allow(clippy::too_many_arguments)]
    fn keep_access(&self, m: &mut Model, netlist: &Netlist, g: &Grid, fixed: &[Fixed], nets: &[String], scope: &Scope,
        held: &BTreeMap<usize, usize>, use_var: &BTreeMap<(usize, usize), Var>) {
        let tech = self.tech;
        let mut kept: Vec<(usize, Rect, Var)> = Vec::new();
        for (port_index, port) in netlist.ports.iter().enumerate() {
            if Netlist::is_rail(port) || Netlist::is_body(port) {
                continue;
            }
            let mut spots: Vec<Var> = Vec::new();
            for el in g.elems.iter().filter(|el| el.layer == Layer::Li1 && el.kind == Kind::Node) {
                if !fixed.iter().any(|f| &f.net == port && f.rect.contains(&el.rect)) {
                    continue;
                }
                let pad = access_pad(el, tech);
                let zone: Vec<usize> = (el.k - 3..=el.k + 3)
                    .flat_map(|k| g.by_column.get(&k).map(|v| v.as_slice()).unwrap_or(&[]).iter().copied())
                    .filter(|&e| g.elems[e].layer == Layer::Met1 && g.elems[e].rect.closer_than(&pad, tech.met1_space))
                    .collect();
                if zone.iter().any(|e| held.get(e).is_some_and(|&n| &nets[n] != port)) {
                    continue;
                }
                let spot = m.boolean();
                for &e in &zone {
                    for &n in scope.allowed[e].iter().filter(|&&n| &nets[n] != port) {
                        m.clause(&[spot.no(), use_var[&(n, e)].no()]);
                    }
                }
                for (other, other_pad, other_spot) in &kept {
                    if *other != port_index && pad.closer_than(other_pad, tech.met1_space) {
                        m.clause(&[spot.no(), other_spot.no()]);
                    }
                }
                kept.push((port_index, pad, spot));
                spots.push(spot);
            }
            if spots.is_empty() {
                // no spot at all, so the model has no answer
                let dead = m.int(0, 0);
                m.linear(&[(1, dead)], 1, 1);
            } else {
                m.clause(&spots.iter().map(|v| v.yes()).collect::<Vec<Lit>>());
            }
        }
    }

    /// Elements of a layer that hold a whole gap region, other than the pair itself.
    fn covering(&self, g: &Grid, layer: Layer, gap: &Rect, i: usize, j: usize) -> Vec<usize> {
        let pitch = self.tech.site / 2;
        let mut found = Vec::new();
        for k in gap.x0 / pitch - 2..=gap.x1 / pitch + 2 {
            for &c in g.by_column.get(&k).map(|v| v.as_slice()).unwrap_or(&[]) {
                if c != i && c != j && g.elems[c].layer == layer && g.elems[c].rect.contains(gap) {
                    found.push(c);
                }
            }
        }
        found.sort();
        found
    }
}

/// The met1 that a via1 landing covers at a node, its longer side along the track.
fn access_pad(node: &Elem, tech: &Tech) -> Rect {
    let half = tech.via1 / 2;
    let (x, y) = ((node.rect.x0 + node.rect.x1) / 2, (node.rect.y0 + node.rect.y1) / 2);
    Rect::around(x, y, half + tech.met1_via1_end, half + tech.met1_via1_enclosure)
}

/// Flow conservation: the source sends `units`, each sink takes one, every other vertex passes on.
fn flow_balance(m: &mut Model, mut balance: BTreeMap<usize, Vec<(i64, Var)>>, sinks: &[usize], source: usize, units: i64) {
    for vertex in sinks.iter().chain([&source]) {
        balance.entry(*vertex).or_default();
    }
    for (vertex, terms) in &balance {
        let want = if sinks.contains(vertex) { 1 } else if *vertex == source { -units } else { 0 };
        if terms.is_empty() {
            // nothing reaches this vertex, so the model has no answer
            let dead = m.int(0, 0);
            m.linear(&[(1, dead)], 1, 1);
        } else {
            m.linear(terms, want, want);
        }
    }
}

/// The first net that cannot reach every fixed group it must join, using only what its
/// scope allows and ignoring the other nets; None when every net can.
fn unreachable(g: &Grid, fixed: &[Fixed], nets: &[String], scope: &Scope, netlist: &Netlist, tech: &Tech) -> Option<String> {
    for (n, net) in nets.iter().enumerate() {
        let (groups, given) = pieces(fixed, net, tech);
        let need_track = netlist.is_port(net) && given.len() < 2;
        let first = *groups.iter().next().unwrap();
        let mut seen_groups: BTreeSet<usize> = [first].into();
        let mut seen = vec![false; g.elems.len()];
        let mut queue: VecDeque<usize> = VecDeque::new();
        let mut other_track = false;
        let visit_group = |grp: usize, seen: &mut Vec<bool>, queue: &mut VecDeque<usize>| {
            for (e, touching) in scope.fixed_touch.iter().enumerate() {
                if touching.iter().any(|&s| fixed[s].group == grp) && scope.allowed[e].contains(&n) && !seen[e] {
                    seen[e] = true;
                    queue.push_back(e);
                }
            }
        };
        visit_group(first, &mut seen, &mut queue);
        while let Some(e) = queue.pop_front() {
            let el = &g.elems[e];
            if el.layer == Layer::Li1 && el.kind == Kind::Node && !given.contains(&el.t) {
                other_track = true;
            }
            for &s in &scope.fixed_touch[e] {
                if fixed[s].net == *net && seen_groups.insert(fixed[s].group) {
                    visit_group(fixed[s].group, &mut seen, &mut queue);
                }
            }
            // nodes joined through an allowed edge or via
            for &c in &g.standing[e] {
                if !scope.allowed[c].contains(&n) {
                    continue;
                }
                for node in g.ends(&g.elems[c]) {
                    if !seen[node] {
                        seen[node] = true;
                        queue.push_back(node);
                    }
                }
            }
        }
        if seen_groups.len() < groups.len() || (need_track && !other_track) {
            return Some(net.clone());
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn via_landing_against_the_next_track() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slate.toml")).unwrap();
        let tech = Tech::parse(&text).unwrap();
        let node = |k: i64, t: i64| Elem { layer: Layer::Met1, kind: Kind::Node, rect: Rect::around(k * 240, tech.track_y(t), 145, 115), k, t, cost: 0 };
        let pad = access_pad(&node(9, 3), &tech);
        assert_eq!((pad.width(), pad.height()), (320, 260));
        // met1 on the next track one half-column over is 125 nm off, under the 140 nm met1 space
        let above = node(10, 4).rect;
        assert!(pad.closer_than(&above, tech.met1_space));
        assert!(!pad.closer_than(&above, 125) && pad.closer_than(&above, 126));
        // two half-columns over it keeps its distance
        assert!(!pad.closer_than(&node(11, 4).rect, tech.met1_space));
        assert!(!pad.closer_than(&node(11, 3).rect, tech.met1_space));
    }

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

fn cost_of(g: &Grid, owner: &BTreeMap<usize, usize>) -> i64 {
    owner.keys().map(|&e| g.elems[e].cost).sum()
}

/// The used elements that reach a fixed shape of their net; islands are dropped.
fn prune(g: &Grid, fixed: &[Fixed], nets: &[String], owner: &BTreeMap<usize, usize>) -> BTreeMap<usize, usize> {
    let mut kept = BTreeMap::new();
    for (n, net) in nets.iter().enumerate() {
        let mine: Vec<usize> = owner.iter().filter(|(_, &m)| m == n).map(|(&e, _)| e).collect();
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
                kept.insert(e, n);
            }
        }
    }
    kept
}
