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
use std::collections::BTreeSet;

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
                seq.push(slot.map(|(f, flip)| {
                    let (l, r) = sides(&fingers[f], flip);
                    (fingers[f].gate.clone(), l.to_string(), r.to_string())
                }));
            }
        }
        seq
    }

    pub fn mirrored_sequence(&self, fingers: &[Finger]) -> Vec<Slot> {
        let mut seq = Vec::new();
        for row in 0..2 {
            for slot in self.slots[row].iter().rev() {
                seq.push(slot.map(|(f, flip)| {
                    let (l, r) = sides(&fingers[f], flip);
                    (fingers[f].gate.clone(), r.to_string(), l.to_string())
                }));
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

fn signature(f: &Finger, flipped: bool) -> (String, String, String) {
    let (l, r) = sides(f, flipped);
    (f.gate.clone(), l.to_string(), r.to_string())
}

pub fn build(name: &str, fingers: &[Finger], width: i64, cuts: &[Vec<Slot>]) -> PlaceModel {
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

    // interchangeable fingers keep their index order
    for f in 0..fingers.len() {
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
                                    if signature(&fingers[f], o == 1) == *sig {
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

    // every net on both diffusions owns a strap: a cell end, an empty column, or met1
    let mut straps_on_met1: Vec<Var> = Vec::new();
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
                nc[r][c as usize] = contact(&mut m, r, net, c);
            }
        }
        let mut li1_options: Vec<Var> = Vec::new();
        let mut options: Vec<Var> = Vec::new();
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
        for c in 1..width {
            if let (Some(n), Some(p)) = (nc[0][c as usize], nc[1][c as usize]) {
                let v = m.boolean();
                m.and_eq(v, &[n.yes(), p.yes()]);
                options.push(v);
            }
        }
        let any_li1 = m.boolean();
        m.or_eq(any_li1, &li1_options);
        let mut all: Vec<Lit> = options.iter().map(|v| v.yes()).collect();
        all.push(any_li1.yes());
        m.clause(&all);
        let met1 = m.boolean();
        m.clause(&[any_li1.yes(), met1.yes()]);
        straps_on_met1.push(met1);
    }

    // estimated wire: the span of each net in half-site columns
    let mut objective: Vec<(i64, Var)> = straps_on_met1.iter().map(|v| (1000, *v)).collect();
    let nets: BTreeSet<String> = fingers
        .iter()
        .flat_map(|f| [f.gate.clone(), f.source.clone(), f.drain.clone()])
        .filter(|n| !Netlist::is_rail(n))
        .collect();
    for net in &nets {
        let lo = m.int(0, 2 * width);
        let hi = m.int(0, 2 * width);
        for f in 0..fingers.len() {
            for o in 0..2 {
                let (l, r) = sides(&fingers[f], o == 1);
                for &p in &positions {
                    let Some(v) = a(f, p, o) else { continue };
                    for (term, col) in [(&fingers[f].gate as &str, 2 * p + 1), (l, 2 * p), (r, 2 * p + 2)] {
                        if term == net {
                            m.linear_if(&[(1, lo)], 0, col, &[v.yes()]);
                            m.linear_if(&[(1, hi)], col, 2 * width, &[v.yes()]);
                        }
                    }
                }
            }
        }
        m.linear(&[(1, hi), (-1, lo)], 0, 2 * width);
        objective.push((1, hi));
        objective.push((-1, lo));
    }
    m.minimize(&objective);

    PlaceModel { model: m, assign, width }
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
