// Placement: the column and flip of every finger, as a CP model.
//
// Positions 1..W-2 hold gates (position 0 and W-1 stay empty so that no diffusion
// contact sits on the cell edge). An N and a P finger in one column share their gate.
// Fingers one column apart share a diffusion contact, and two apart share a one-site
// strap column; either way their facing terminals must be the same net. Further apart
// the diffusion is broken.

use crate::fold::Finger;
use crate::netlist::{Kind, Netlist};
use crate::solver::{Lit, Model, Var};
use crate::tech::Place;
use std::collections::{BTreeMap, BTreeSet};

pub const ROWS: [Kind; 2] = [Kind::N, Kind::P];

pub fn row_index(kind: Kind) -> usize {
    match kind {
        Kind::N => 0,
        Kind::P => 1,
    }
}

/// Terminal nets seen from the left and the right for an orientation.
pub fn sides(f: &Finger, flipped: bool) -> (&str, &str) {
    if flipped {
        (&f.drain, &f.source)
    } else {
        (&f.source, &f.drain)
    }
}

/// What a row slot holds, as nets: gate, left and right.
pub type Slot = Option<(String, String, String)>;

#[derive(Clone, Debug)]
pub struct Placement {
    pub width: i64,
    /// slots[row][position] = (finger, flipped)
    pub slots: [Vec<Option<(usize, bool)>>; 2],
}

impl Placement {
    pub fn sequence(&self, fingers: &[Finger]) -> Vec<Slot> {
        let mut seq = Vec::new();
        for row in 0..2 {
            for slot in &self.slots[row] {
                seq.push(slot.map(|(f, flip)| signature(fingers, f, flip)));
            }
        }
        seq
    }

    pub fn mirrored_sequence(&self, fingers: &[Finger]) -> Vec<Slot> {
        let mut seq = Vec::new();
        for row in 0..2 {
            for slot in self.slots[row].iter().rev() {
                seq.push(slot.map(|(f, flip)| signature(fingers, f, !flip)));
            }
        }
        seq
    }

    pub fn finger_at(&self, row: usize, position: i64) -> Option<(usize, bool)> {
        if position < 0 || position >= self.width {
            return None;
        }
        self.slots[row][position as usize]
    }
}

pub struct PlaceModel {
    pub model: Model,
    /// a[f][p][o]
    assign: Vec<Vec<[Option<Var>; 2]>>,
    width: i64,
}

/// A finger's slot as a cut sees it. Fingers of one row that join the same two nets through
/// different gates form a parallel group, and the cut names the group instead of the gate,
/// so that a placement is not tried again with its parallel gates permuted.
pub fn signature(fingers: &[Finger], f: usize, flipped: bool) -> (String, String, String) {
    let finger = &fingers[f];
    let (l, r) = sides(finger, flipped);
    let parallel = fingers.iter().any(|g| g.kind == finger.kind && g.gate != finger.gate && pair(g) == pair(finger));
    let gate = if parallel { format!("parallel {} {}", pair(finger).0, pair(finger).1) } else { finger.gate.clone() };
    (gate, l.to_string(), r.to_string())
}

/// Whether any device is folded into several fingers.
pub fn folded(fingers: &[Finger]) -> bool {
    fingers.windows(2).any(|pair| pair[0].device == pair[1].device)
}

/// Whether a finger's source and drain are the two nets, in either order.
fn joins_pair(f: &Finger, a: &str, b: &str) -> bool {
    (f.source == a && f.drain == b) || (f.source == b && f.drain == a)
}

fn pair(f: &Finger) -> (&str, &str) {
    if f.source <= f.drain {
        (&f.source, &f.drain)
    } else {
        (&f.drain, &f.source)
    }
}

/// The placement model at one width. A pinned placement (one given by hand) fixes every
/// finger, and the symmetry rules that only prune relabellings and mirror images are left out.
/// With `side_by_side` the fingers of each folded device sit next to each other, first finger
/// leftmost; this orders the search and is no rule of a placement.
pub fn build(name: &str, fingers: &[Finger], ports: &[String], width: i64, cuts: &[Vec<Slot>], rules: &Place, refuse_held: bool, side_by_side: bool, pinned: Option<&Placement>) -> PlaceModel {
    let mut m = Model::new(&format!("{}/place/w{}", name, width));
    let positions: Vec<i64> = (1..width - 1).collect();
    let pw = width as usize;

    // assignment variables
    let mut assign: Vec<Vec<[Option<Var>; 2]>> = Vec::new();
    for f in fingers {
        let mut per_pos = vec![[None, None]; pw];
        for &p in &positions {
            per_pos[p as usize][0] = Some(m.boolean());
            if f.source != f.drain {
                per_pos[p as usize][1] = Some(m.boolean());
            }
        }
        assign.push(per_pos);
    }
    let a = |f: usize, p: i64, o: usize| -> Option<Var> {
        if p < 1 || p > width - 2 {
            None
        } else {
            assign[f][p as usize][o]
        }
    };

    // each finger placed once
    for f in 0..fingers.len() {
        let list: Vec<Lit> = positions
            .iter()
            .flat_map(|&p| [a(f, p, 0), a(f, p, 1)])
            .flatten()
            .map(|v| v.yes())
            .collect();
        m.exactly_one(&list);
    }

    // one finger per slot, and row occupancy
    let mut occupied: [Vec<Option<Var>>; 2] = [vec![None; pw], vec![None; pw]];
    for (r, kind) in ROWS.iter().enumerate() {
        let members: Vec<usize> = (0..fingers.len()).filter(|&f| fingers[f].kind == *kind).collect();
        for &p in &positions {
            let list: Vec<Var> = members.iter().flat_map(|&f| [a(f, p, 0), a(f, p, 1)]).flatten().collect();
            m.at_most_one(&list.iter().map(|v| v.yes()).collect::<Vec<_>>());
            let occ = m.boolean();
            let mut terms: Vec<(i64, Var)> = list.iter().map(|v| (1, *v)).collect();
            terms.push((-1, occ));
            m.linear(&terms, 0, 0);
            occupied[r][p as usize] = Some(occ);
        }
    }

    // finger occupancy of a position
    let occ_of = |m: &mut Model, f: usize, p: i64| -> Var {
        let v = m.boolean();
        let mut terms: Vec<(i64, Var)> = [a(f, p, 0), a(f, p, 1)].iter().flatten().map(|x| (1, *x)).collect();
        terms.push((-1, v));
        m.linear(&terms, 0, 0);
        v
    };
    let mut occ: Vec<Vec<Option<Var>>> = vec![vec![None; pw]; fingers.len()];
    for f in 0..fingers.len() {
        for &p in &positions {
            occ[f][p as usize] = Some(occ_of(&mut m, f, p));
        }
    }

    // an N and a P finger in one column share the gate
    for f in 0..fingers.len() {
        for g in 0..fingers.len() {
            if fingers[f].kind == Kind::N && fingers[g].kind == Kind::P && fingers[f].gate != fingers[g].gate {
                for &p in &positions {
                    m.clause(&[occ[f][p as usize].unwrap().no(), occ[g][p as usize].unwrap().no()]);
                }
            }
        }
    }

    // facing terminals one or two columns apart are one net
    for f in 0..fingers.len() {
        for g in 0..fingers.len() {
            if f == g || fingers[f].kind != fingers[g].kind {
                continue;
            }
            let r = row_index(fingers[f].kind);
            for o1 in 0..2 {
                for o2 in 0..2 {
                    for &p in &positions {
                        let (Some(x), Some(y1)) = (a(f, p, o1), a(g, p + 1, o2)) else { continue };
                        let (_, right) = sides(&fingers[f], o1 == 1);
                        let (left, _) = sides(&fingers[g], o2 == 1);
                        if right != left {
                            m.clause(&[x.no(), y1.no()]);
                        }
                        if let Some(y2) = a(g, p + 2, o2) {
                            if right != left {
                                let between = occupied[r][(p + 1) as usize].unwrap();
                                m.clause(&[x.no(), y2.no(), between.yes()]);
                            }
                        }
                    }
                }
            }
        }
    }

    // the fingers of a folded device side by side, the first leftmost
    for f in 1..fingers.len() {
        if !side_by_side || fingers[f].device != fingers[f - 1].device {
            continue;
        }
        for &p in &positions {
            let here = occ[f - 1][p as usize].unwrap();
            match occ[f][(p + 1) as usize] {
                Some(next) => {
                    m.implies(here.yes(), next.yes());
                    m.implies(next.yes(), here.yes());
                }
                None => m.clause(&[here.no()]),
            }
        }
        m.clause(&[occ[f][1].unwrap().no()]);
    }

    // interchangeable fingers keep their index order
    for f in 0..fingers.len() {
        if pinned.is_some() {
            break;
        }
        for g in f + 1..fingers.len() {
            if fingers[f].class == fingers[g].class {
                let mut terms: Vec<(i64, Var)> = Vec::new();
                for &p in &positions {
                    terms.push((p, occ[f][p as usize].unwrap()));
                    terms.push((-p, occ[g][p as usize].unwrap()));
                }
                m.linear(&terms, -(width * 2), -1);
                break;
            }
        }
    }

    // of a placement and its mirror image, only the one with the first finger in the left half
    if !fingers.is_empty() && pinned.is_none() {
        let terms: Vec<(i64, Var)> = positions.iter().map(|&p| (2 * p, occ[0][p as usize].unwrap())).collect();
        m.linear(&terms, 0, width - 1);
    }

    if let Some(given) = pinned {
        for row in 0..2 {
            for (p, slot) in given.slots[row].iter().enumerate() {
                if let Some((f, flipped)) = slot {
                    let o = if *flipped && fingers[*f].source != fingers[*f].drain { 1 } else { 0 };
                    match a(*f, p as i64, o) {
                        Some(v) => m.clause(&[v.yes()]),
                        None => {
                            let dead = m.int(0, 0);
                            m.linear(&[(1, dead)], 1, 1);
                        }
                    }
                }
            }
        }
    }

    // cuts on net sequences already tried, and on their mirror images
    let total = 2 * positions.len() as i64;
    for cut in cuts {
        let mut terms: Vec<(i64, Var)> = Vec::new();
        let mut constant = 0;
        let mut index = 0;
        for (r, kind) in ROWS.iter().enumerate() {
            for p in 0..width {
                let slot = &cut[index];
                index += 1;
                if p < 1 || p > width - 2 {
                    continue;
                }
                match slot {
                    None => {
                        constant += 1;
                        terms.push((-1, occupied[r][p as usize].unwrap()));
                    }
                    Some(sig) => {
                        for f in 0..fingers.len() {
                            if fingers[f].kind != *kind {
                                continue;
                            }
                            for o in 0..2 {
                                if let Some(v) = a(f, p, o) {
                                    if signature(fingers, f, o == 1) == *sig {
                                        terms.push((1, v));
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
        m.linear(&terms, -total, total - 1 - constant);
    }

    // contact of net n in row r at column c: finger at c-1 facing right, or at c facing left
    let contact = |m: &mut Model, r: usize, net: &str, c: i64| -> Option<Var> {
        let mut list = Vec::new();
        for f in 0..fingers.len() {
            if row_index(fingers[f].kind) != r {
                continue;
            }
            for o in 0..2 {
                let (l, rt) = sides(&fingers[f], o == 1);
                if rt == net {
                    if let Some(v) = a(f, c - 1, o) {
                        list.push(v);
                    }
                }
                if l == net {
                    if let Some(v) = a(f, c, o) {
                        list.push(v);
                    }
                }
            }
        }
        if list.is_empty() {
            return None;
        }
        let v = m.boolean();
        m.or_eq(v, &list);
        Some(v)
    };

    let mut contacts: BTreeMap<(usize, String, i64), Var> = BTreeMap::new();
    let mut done: BTreeSet<(usize, String)> = BTreeSet::new();
    for f in fingers {
        for net in [&f.source, &f.drain] {
            let r = row_index(f.kind);
            if Netlist::is_rail(net) || !done.insert((r, net.clone())) {
                continue;
            }
            for c in 1..width {
                if let Some(v) = contact(&mut m, r, net, c) {
                    contacts.insert((r, net.clone(), c), v);
                }
            }
        }
    }
    let contact_at = |r: usize, net: &str, c: i64| -> Option<Var> { contacts.get(&(r, net.to_string(), c)).copied() };

    // sites with no gate in either row
    let mut open: Vec<Var> = Vec::new();
    for p in 0..width {
        let v = m.boolean();
        if p >= 1 && p <= width - 2 {
            m.implies(v.yes(), occupied[0][p as usize].unwrap().no());
            m.implies(v.yes(), occupied[1][p as usize].unwrap().no());
        }
        open.push(v);
    }

    // A contact with gates on both sides leaves its row only on met1, so it must not sit
    // between two contacts of another net. Beside a site with no gate it can leave on li1.
    for (r, kind) in ROWS.iter().enumerate().filter(|_| refuse_held) {
        let mut row_nets: Vec<String> = Vec::new();
        for f in fingers.iter().filter(|f| f.kind == *kind) {
            for net in [&f.source, &f.drain] {
                if !Netlist::is_rail(net) && !row_nets.contains(net) {
                    row_nets.push(net.clone());
                }
            }
        }
        let mut drawn: BTreeMap<(String, i64), Var> = BTreeMap::new();
        for net in &row_nets {
            let terminals = fingers.iter().filter(|f| f.kind == *kind).map(|f| (f.source == *net) as usize + (f.drain == *net) as usize).sum::<usize>();
            let elsewhere = ports.contains(net)
                || fingers.iter().any(|f| f.gate == *net || (f.kind != *kind && (f.source == *net || f.drain == *net)));
            let columns: Vec<(i64, Var)> = (1..width).filter_map(|c| contact_at(r, net, c).map(|v| (c, v))).collect();
            // a series node of two fingers needs no contact while they share one
            let split = if elsewhere || terminals > 2 {
                None
            } else {
                let split = m.boolean();
                let mut terms: Vec<(i64, Var)> = columns.iter().map(|&(_, v)| (1, v)).collect();
                terms.push((-1, split));
                m.linear(&terms, 0, 1);
                Some(split)
            };
            for &(c, v) in &columns {
                let d = match split {
                    None => v,
                    Some(split) => {
                        let d = m.boolean();
                        m.clause(&[v.no(), split.no(), d.yes()]);
                        d
                    }
                };
                drawn.insert((net.clone(), c), d);
            }
        }
        for a in &row_nets {
            // contacts of a before and after each column
            let mut before: Vec<Option<Var>> = vec![None; pw + 1];
            let mut after: Vec<Option<Var>> = vec![None; pw + 1];
            for c in 1..width {
                let v = m.boolean();
                if let Some(&d) = drawn.get(&(a.clone(), c - 1)) {
                    m.implies(d.yes(), v.yes());
                }
                if let Some(prev) = before[(c - 1) as usize] {
                    m.implies(prev.yes(), v.yes());
                }
                before[c as usize] = Some(v);
            }
            for c in (1..width).rev() {
                let v = m.boolean();
                if let Some(&d) = drawn.get(&(a.clone(), c + 1)) {
                    m.implies(d.yes(), v.yes());
                }
                if let Some(next) = after[(c + 1) as usize] {
                    m.implies(next.yes(), v.yes());
                }
                after[c as usize] = Some(v);
            }
            for b in row_nets.iter().filter(|b| *b != a) {
                // a folded device joining a and b on both sides: its middle contact leaves on
                // its own column, and a crosses over it
                let devices: BTreeSet<usize> = fingers.iter().filter(|f| f.kind == *kind && joins_pair(f, a, b)).map(|f| f.device).collect();
                let folds: Vec<Vec<usize>> = devices.iter().map(|&d| (0..fingers.len()).filter(|&f| fingers[f].device == d).collect::<Vec<usize>>()).filter(|own| own.len() >= 2).collect();
                for c in 1..width {
                    if let Some(&d) = drawn.get(&(b.clone(), c)) {
                        let mut clause = vec![d.no(), before[c as usize].unwrap().no(), after[c as usize].unwrap().no(), open[(c - 1) as usize].yes(), open[c as usize].yes()];
                        if c >= 2 && c <= width - 2 {
                            for own in &folds {
                                let left: Vec<Var> = own.iter().map(|&f| occ[f][(c - 1) as usize].unwrap()).collect();
                                let right: Vec<Var> = own.iter().map(|&f| occ[f][c as usize].unwrap()).collect();
                                let (l, r, within) = (m.boolean(), m.boolean(), m.boolean());
                                m.or_eq(l, &left);
                                m.or_eq(r, &right);
                                m.and_eq(within, &[l.yes(), r.yes()]);
                                clause.push(within.yes());
                            }
                        }
                        m.clause(&clause);
                    }
                }
            }
        }
    }

    // every net on both diffusions owns a strap: a cell end, an empty column, or met1
    let mut straps_on_met1: Vec<Var> = Vec::new();
    let mut met1_straps: Vec<(String, Vec<(i64, Var)>)> = Vec::new();
    let both: BTreeSet<String> = fingers
        .iter()
        .filter(|f| f.kind == Kind::N)
        .flat_map(|f| [f.source.clone(), f.drain.clone()])
        .filter(|n| {
            !Netlist::is_rail(n)
                && fingers.iter().any(|g| g.kind == Kind::P && (&g.source == n || &g.drain == n))
        })
        .collect();
    for net in &both {
        let mut nc: [Vec<Option<Var>>; 2] = [vec![None; pw + 1], vec![None; pw + 1]];
        for r in 0..2 {
            for c in 1..width {
                nc[r][c as usize] = contact_at(r, net, c);
            }
        }
        let mut li1_options: Vec<Var> = Vec::new();
        let mut options: Vec<(i64, Var)> = Vec::new();
        for c in [1, width - 1] {
            if let (Some(n), Some(p)) = (nc[0][c as usize], nc[1][c as usize]) {
                let v = m.boolean();
                m.and_eq(v, &[n.yes(), p.yes()]);
                li1_options.push(v);
            }
        }
        for &p in &positions {
            let mut side: [Vec<Var>; 2] = [Vec::new(), Vec::new()];
            for r in 0..2 {
                for c in [p, p + 1] {
                    if let Some(v) = nc[r][c as usize] {
                        side[r].push(v);
                    }
                }
            }
            if side[0].is_empty() || side[1].is_empty() {
                continue;
            }
            let has = [m.boolean(), m.boolean()];
            for r in 0..2 {
                let s = side[r].clone();
                m.or_eq(has[r], &s);
            }
            let v = m.boolean();
            let n_empty = occupied[0][p as usize].unwrap().no();
            let p_empty = occupied[1][p as usize].unwrap().no();
            m.and_eq(v, &[n_empty, p_empty, has[0].yes(), has[1].yes()]);
            li1_options.push(v);
        }
        // a met1 strap is a chosen column where both rows have the net's contact
        let mut chosen: Vec<Var> = Vec::new();
        for c in 1..width {
            if let (Some(n), Some(p)) = (nc[0][c as usize], nc[1][c as usize]) {
                let v = m.boolean();
                m.implies(v.yes(), n.yes());
                m.implies(v.yes(), p.yes());
                options.push((c, v));
                chosen.push(v);
            }
        }
        let any_li1 = m.boolean();
        m.or_eq(any_li1, &li1_options);
        let met1 = m.boolean();
        m.or_eq(met1, &chosen);
        m.clause(&[any_li1.yes(), met1.yes()]);
        straps_on_met1.push(met1);
        met1_straps.push((net.clone(), options));
    }

    // where each net is present, by half-column: gates at 2p + 1, contacts at 2c
    let nets: BTreeSet<String> = fingers
        .iter()
        .flat_map(|f| [f.gate.clone(), f.source.clone(), f.drain.clone()])
        .filter(|n| !Netlist::is_rail(n))
        .collect();
    let half_columns = 2 * width + 1;
    let mut present: BTreeMap<String, Vec<Vec<Var>>> = BTreeMap::new();
    for net in &nets {
        let mut at: Vec<Vec<Var>> = vec![Vec::new(); half_columns as usize];
        for &p in &positions {
            for f in 0..fingers.len() {
                if fingers[f].gate == *net {
                    at[(2 * p + 1) as usize].push(occ[f][p as usize].unwrap());
                }
            }
        }
        for r in 0..2 {
            for c in 1..width {
                if let Some(v) = contact_at(r, net, c) {
                    at[(2 * c) as usize].push(v);
                }
            }
        }
        present.insert(net.clone(), at);
    }

    // a net passes over a half-column when it is present on both sides of it
    let mut passing: BTreeMap<(String, i64), Var> = BTreeMap::new();
    for (net, at) in &present {
        let mut left: Vec<Option<Var>> = vec![None; half_columns as usize];
        let mut right: Vec<Option<Var>> = vec![None; half_columns as usize];
        for h in 1..half_columns {
            let v = m.boolean();
            for &x in &at[(h - 1) as usize] {
                m.implies(x.yes(), v.yes());
            }
            if let Some(prev) = left[(h - 1) as usize] {
                m.implies(prev.yes(), v.yes());
            }
            left[h as usize] = Some(v);
        }
        for h in (0..half_columns - 1).rev() {
            let v = m.boolean();
            for &x in &at[(h + 1) as usize] {
                m.implies(x.yes(), v.yes());
            }
            if let Some(next) = right[(h + 1) as usize] {
                m.implies(next.yes(), v.yes());
            }
            right[h as usize] = Some(v);
        }
        for h in 1..half_columns - 1 {
            let over = m.boolean();
            m.clause(&[left[h as usize].unwrap().no(), right[h as usize].unwrap().no(), over.yes()]);
            passing.insert((net.clone(), h), over);
        }
    }
    for h in 1..half_columns - 1 {
        let over: Vec<(i64, Var)> = nets.iter().map(|net| (1, passing[&(net.clone(), h)])).collect();
        m.linear(&over, 0, rules.passing);
    }
    // a met1 strap fills its column on nearly every track
    for (net, options) in &met1_straps {
        for &(c, v) in options {
            let over: Vec<(i64, Var)> = nets.iter().filter(|other| *other != net).map(|other| (1, passing[&(other.clone(), 2 * c)])).collect();
            m.linear_if(&over, 0, rules.passing_strap, &[v.yes()]);
        }
    }

    // fewest met1 straps; the router shortens the wires
    let mut objective: Vec<(i64, Var)> = straps_on_met1.iter().map(|v| (1, *v)).collect();
    // placed freely, then the fewest folded devices with their fingers apart
    if !side_by_side && pinned.is_none() {
        let apart = fingers_apart(&mut m, fingers, &occ, &positions);
        let weight = apart.len() as i64 + 1;
        for term in objective.iter_mut() {
            term.0 = weight;
        }
        objective.extend(apart.iter().map(|v| (1, *v)));
    }
    m.minimize(&objective);

    PlaceModel { model: m, assign, width }
}

/// For each two consecutive fingers of a folded device, a Boolean that is true when they are
/// not neighbours in either order.
fn fingers_apart(m: &mut Model, fingers: &[Finger], occ: &[Vec<Option<Var>>], positions: &[i64]) -> Vec<Var> {
    let mut apart = Vec::new();
    for f in 1..fingers.len() {
        if fingers[f].device != fingers[f - 1].device {
            continue;
        }
        let mut beside: Vec<Var> = Vec::new();
        for &p in positions {
            for (left, right) in [(f - 1, f), (f, f - 1)] {
                if let (Some(here), Some(next)) = (occ[left][p as usize], occ[right].get((p + 1) as usize).copied().flatten()) {
                    let v = m.boolean();
                    m.and_eq(v, &[here.yes(), next.yes()]);
                    beside.push(v);
                }
            }
        }
        let together = m.boolean();
        m.or_eq(together, &beside);
        let v = m.boolean();
        m.clause(&[together.yes(), v.yes()]);
        apart.push(v);
    }
    apart
}

impl PlaceModel {
    pub fn decode(&self, fingers: &[Finger], answer: &crate::solver::Answer) -> Placement {
        let w = self.width as usize;
        let mut slots: [Vec<Option<(usize, bool)>>; 2] = [vec![None; w], vec![None; w]];
        for (f, per_pos) in self.assign.iter().enumerate() {
            for (p, pair) in per_pos.iter().enumerate() {
                for (o, var) in pair.iter().enumerate() {
                    if let Some(v) = var {
                        if answer.is(*v) {
                            slots[row_index(fingers[f].kind)][p] = Some((f, o == 1));
                        }
                    }
                }
            }
        }
        Placement { width: self.width, slots }
    }
}

/// The narrowest cell that can hold the fingers: each row needs at least as many diffusion
/// segments as its nets and fingers need trails (half the odd-degree nets of each connected
/// part, or one), and segments are two empty positions apart; positions 0 and W-1 stay empty.
pub fn least_width(fingers: &[Finger]) -> i64 {
    let mut widest = 0;
    for kind in ROWS {
        let row: Vec<&Finger> = fingers.iter().filter(|f| f.kind == kind).collect();
        if row.is_empty() {
            continue;
        }
        let mut nets: Vec<&str> = row.iter().flat_map(|f| [f.source.as_str(), f.drain.as_str()]).collect();
        nets.sort();
        nets.dedup();
        let index = |n: &str| nets.iter().position(|x| *x == n).unwrap();
        let mut part: Vec<usize> = (0..nets.len()).collect();
        fn root(part: &mut Vec<usize>, mut i: usize) -> usize {
            while part[i] != i {
                i = part[i];
            }
            i
        }
        let mut degree = vec![0usize; nets.len()];
        for f in &row {
            let (a, b) = (index(&f.source), index(&f.drain));
            degree[a] += 1;
            degree[b] += 1;
            let (ra, rb) = (root(&mut part, a), root(&mut part, b));
            part[ra] = rb;
        }
        let mut odd: BTreeMap<usize, usize> = BTreeMap::new();
        for i in 0..nets.len() {
            let r = root(&mut part, i);
            *odd.entry(r).or_insert(0) += degree[i] % 2;
        }
        let trails: usize = odd.values().map(|&o| (o / 2).max(1)).sum();
        widest = widest.max(row.len() as i64 + 2 * (trails as i64 - 1) + 2);
    }
    widest
}
