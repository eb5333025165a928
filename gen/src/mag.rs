// Magic .mag writer. The shapes are rasterised on the 5 nm grid, resolved into Magic's
// layer types (a contact type carries the layers it joins), and cut back into rectangles.
// Magic has no drawn implant or npc layer and regrows them when it writes GDS, so ours
// go in as MASKHINTS_ properties, which Magic adds to what it regrows.

use crate::geom::{Cell, Layer, Rect};

const UNIT: i64 = 5;

const NWELL: u16 = 1 << 0;
const DIFF: u16 = 1 << 1;
const TAP: u16 = 1 << 2;
const POLY: u16 = 1 << 3;
const LICON: u16 = 1 << 4;
const LI1: u16 = 1 << 5;
const MCON: u16 = 1 << 6;
const MET1: u16 = 1 << 7;
const NSDM: u16 = 1 << 8;
const PSDM: u16 = 1 << 9;
const PWELL: u16 = 1 << 10;

struct Raster {
    x0: i64,
    y0: i64,
    w: usize,
    h: usize,
    bits: Vec<u16>,
}

impl Raster {
    fn paint(&mut self, rect: &Rect, bit: u16) {
        let cx0 = ((rect.x0 - self.x0) / UNIT) as usize;
        let cx1 = ((rect.x1 - self.x0) / UNIT) as usize;
        let cy0 = ((rect.y0 - self.y0) / UNIT) as usize;
        let cy1 = ((rect.y1 - self.y0) / UNIT) as usize;
        for y in cy0..cy1 {
            let row = y * self.w;
            for x in cx0..cx1 {
                self.bits[row + x] |= bit;
            }
        }
    }

    /// Rectangles, in Magic units, where `keep` holds for the pixel bits.
    fn rects(&self, keep: impl Fn(u16) -> bool) -> Vec<[i64; 4]> {
        let mut open: Vec<(usize, usize, usize)> = Vec::new();
        let mut done: Vec<[i64; 4]> = Vec::new();
        let to_units = |cx: usize, cy: usize| (self.x0 / UNIT + cx as i64, self.y0 / UNIT + cy as i64);
        for y in 0..=self.h {
            let mut runs: Vec<(usize, usize)> = Vec::new();
            if y < self.h {
                let row = &self.bits[y * self.w..(y + 1) * self.w];
                let mut x = 0;
                while x < self.w {
                    if keep(row[x]) {
                        let start = x;
                        while x < self.w && keep(row[x]) {
                            x += 1;
                        }
                        runs.push((start, x));
                    } else {
                        x += 1;
                    }
                }
            }
            let mut next_open = Vec::new();
            for &(a, b, start_y) in &open {
                if let Some(i) = runs.iter().position(|&(c, d)| c == a && d == b) {
                    runs.remove(i);
                    next_open.push((a, b, start_y));
                } else {
                    let (x0, y0) = to_units(a, start_y);
                    let (x1, y1) = to_units(b, y);
                    done.push([x0, y0, x1, y1]);
                }
            }
            for (a, b) in runs {
                next_open.push((a, b, y));
            }
            open = next_open;
        }
        done.sort_by_key(|r| (r[1], r[0], r[3], r[2]));
        done
    }
}

fn bit_of(layer: Layer) -> u16 {
    match layer {
        Layer::Nwell => NWELL,
        Layer::Diff => DIFF,
        Layer::Tap => TAP,
        Layer::Poly => POLY,
        Layer::Licon => LICON,
        Layer::Li1 => LI1,
        Layer::Mcon => MCON,
        Layer::Met1 => MET1,
        Layer::Nsdm => NSDM,
        Layer::Psdm => PSDM,
        _ => 0,
    }
}

fn has(bits: u16, mask: u16) -> bool {
    bits & mask == mask
}

/// Magic layer types and the pixel tests that make them, in the order they are written.
fn magic_types() -> Vec<(&'static str, Box<dyn Fn(u16) -> bool>)> {
    let n = |b: u16| has(b, NSDM) && !has(b, PSDM);
    let p = |b: u16| has(b, PSDM) && !has(b, NSDM);
    vec![
        ("nwell", Box::new(|b| has(b, NWELL))),
        ("pwell", Box::new(|b| has(b, PWELL))),
        ("nmos", Box::new(move |b| has(b, DIFF | POLY) && n(b))),
        ("pmos", Box::new(move |b| has(b, DIFF | POLY) && p(b))),
        ("ndiff", Box::new(move |b| has(b, DIFF) && b & (POLY | LICON) == 0 && n(b))),
        ("pdiff", Box::new(move |b| has(b, DIFF) && b & (POLY | LICON) == 0 && p(b))),
        ("psubdiff", Box::new(move |b| has(b, TAP) && b & LICON == 0 && p(b))),
        ("nsubdiff", Box::new(move |b| has(b, TAP) && b & LICON == 0 && n(b))),
        ("poly", Box::new(|b| has(b, POLY) && b & (DIFF | LICON) == 0)),
        ("ndiffc", Box::new(move |b| has(b, DIFF | LICON) && n(b))),
        ("pdiffc", Box::new(move |b| has(b, DIFF | LICON) && p(b))),
        ("psubdiffcont", Box::new(move |b| has(b, TAP | LICON) && p(b))),
        ("nsubdiffcont", Box::new(move |b| has(b, TAP | LICON) && n(b))),
        ("polycont", Box::new(|b| has(b, POLY | LICON) && b & (DIFF | TAP) == 0)),
        ("locali", Box::new(|b| has(b, LI1) && b & (LICON | MCON) == 0)),
        ("viali", Box::new(|b| has(b, MCON))),
        ("metal1", Box::new(|b| has(b, MET1) && b & MCON == 0)),
    ]
}

fn units(rect: &Rect) -> [i64; 4] {
    [rect.x0 / UNIT, rect.y0 / UNIT, rect.x1 / UNIT, rect.y1 / UNIT]
}

pub fn write(cell: &Cell) -> Result<String, String> {
    for s in &cell.shapes {
        for v in [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1] {
            if v % UNIT != 0 {
                return Err(format!("{}: {:?} shape {:?} is off the 5 nm grid", cell.name, s.layer, s.rect));
            }
        }
    }
    let mut all = cell.shapes.iter().map(|s| s.rect).chain(cell.labels.iter().map(|l| l.rect));
    let first = all.next().ok_or_else(|| format!("{}: nothing to write", cell.name))?;
    let bbox = all.fold(first, |a, r| Rect::new(a.x0.min(r.x0), a.y0.min(r.y0), a.x1.max(r.x1), a.y1.max(r.y1)));
    let w = ((bbox.x1 - bbox.x0) / UNIT) as usize;
    let h = ((bbox.y1 - bbox.y0) / UNIT) as usize;
    let mut raster = Raster { x0: bbox.x0, y0: bbox.y0, w, h, bits: vec![0; w * h] };
    for s in &cell.shapes {
        let bit = bit_of(s.layer);
        if bit != 0 {
            raster.paint(&s.rect, bit);
        }
    }
    for l in &cell.labels {
        if l.layer == crate::geom::LabelLayer::Pwell {
            raster.paint(&l.rect, PWELL);
        }
    }

    let mut out = String::new();
    out.push_str("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    for (name, test) in magic_types() {
        let rects = raster.rects(|b| test(b));
        if rects.is_empty() {
            continue;
        }
        out.push_str(&format!("<< {} >>\n", name));
        for r in rects {
            out.push_str(&format!("rect {} {} {} {}\n", r[0], r[1], r[2], r[3]));
        }
    }
    out.push_str("<< labels >>\n");
    for l in &cell.labels {
        let [x0, y0, x1, y1] = units(&l.rect);
        out.push_str(&format!("flabel {} s {} {} {} {} 0 FreeSans 200 0 0 0 {}\n", l.layer.magic(), x0, y0, x1, y1, l.text));
        out.push_str(&format!(
            "port {} nsew {} {}{}\n",
            l.port,
            l.class,
            l.direction,
            if l.abutment { " abutment" } else { "" }
        ));
    }
    out.push_str("<< properties >>\n");
    out.push_str(&format!("string FIXED_BBOX 0 0 {} {}\n", cell.width / UNIT, cell.height / UNIT));
    out.push_str("string LEFclass CORE\n");
    out.push_str(&format!("string LEFsite {}\n", cell.site));
    out.push_str("string LEFsymmetry X Y\n");
    for (layer, name) in [(Layer::Nsdm, "NSDM"), (Layer::Psdm, "PSDM"), (Layer::Npc, "NPC")] {
        let list: Vec<String> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| {
                let [a, b, c, d] = units(&s.rect);
                format!("{} {} {} {}", a, b, c, d)
            })
            .collect();
        if !list.is_empty() {
            out.push_str(&format!("string MASKHINTS_{} {}\n", name, list.join(" ")));
        }
    }
    out.push_str("<< end >>\n");
    Ok(out)
}
