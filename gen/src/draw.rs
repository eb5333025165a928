// Drawing: diffusions, gates, pads, contacts, wells, implants and rails of a placement.

use crate::fold::Finger;
use crate::geom::{Cell, Label, LabelLayer, Layer, Rect};
use crate::netlist::{Netlist, GROUND, POWER};
use crate::place::{sides, Placement};
use crate::tech::Tech;
use std::collections::BTreeMap;

/// A contacted diffusion column, kept for the contact-count and routing stages.
#[derive(Clone, Debug)]
pub struct ContactColumn {
    pub row: usize,
    pub column: i64,
    pub net: String,
    pub licons: i64,
}

pub struct Frame {
    pub cell: Cell,
    pub columns: Vec<ContactColumn>,
}

pub fn new_cell(name: &str, sites: i64, tech: &Tech) -> Cell {
    let width = sites * tech.site;
    let mut cell = Cell {
        name: name.to_string(),
        width,
        height: tech.height,
        shapes: Vec::new(),
        labels: Vec::new(),
        site: tech.site_name.clone(),
    };
    cell.add(Layer::Boundary, Rect::new(0, 0, width, tech.height), None);
    rails(&mut cell, tech);
    cell
}

fn rails(cell: &mut Cell, tech: &Tech) {
    let w = cell.width;
    let h = tech.height;
    let half_m1 = tech.rail_met1 / 2;
    let half_li = tech.rail_li1 / 2;
    let half_mcon = tech.mcon / 2;
    for (y, net) in [(0, GROUND), (h, POWER)] {
        cell.add(Layer::Met1, Rect::new(0, y - half_m1, w, y + half_m1), Some(net));
        cell.add(Layer::Li1, Rect::new(0, y - half_li, w, y + half_li), Some(net));
        let mut x = tech.rail_mcon_pitch / 2;
        while x < w {
            cell.add(Layer::Mcon, Rect::around(x, y, half_mcon, half_mcon), Some(net));
            x += tech.rail_mcon_pitch;
        }
    }
    let half_label = tech.mcon / 2;
    let x = tech.site / 2;
    cell.labels.push(rail_label(LabelLayer::Met1, Rect::new(0, -half_m1, w, half_m1), GROUND, "ground", true));
    cell.labels.push(rail_label(LabelLayer::Met1, Rect::new(0, h - half_m1, w, h + half_m1), POWER, "power", true));
    cell.labels.push(rail_label(LabelLayer::Pwell, Rect::around(x, 0, half_label, half_label), "VNB", "ground", false));
    cell.labels.push(rail_label(LabelLayer::Nwell, Rect::around(x, h, half_label, half_label), "VPB", "power", false));
}

fn rail_label(layer: LabelLayer, rect: Rect, text: &str, class: &'static str, abutment: bool) -> Label {
    Label {
        layer,
        rect,
        text: text.to_string(),
        port: 0,
        class,
        direction: "bidirectional",
        abutment,
    }
}

pub fn wells(cell: &mut Cell, tech: &Tech, with_pads: bool) {
    let w = cell.width;
    let h = tech.height;
    let o = tech.nwell_overhang;
    cell.add(Layer::Nwell, Rect::new(-o, tech.nwell_bottom, w + o, h + o), None);
    let band = tech.implant_band;
    cell.add(Layer::Nsdm, Rect::new(0, -band, w, tech.implant_boundary), None);
    cell.add(Layer::Psdm, Rect::new(0, tech.implant_boundary, w, h + band), None);
    if with_pads {
        cell.add(Layer::Npc, Rect::new(0, tech.npc_bottom, w, tech.npc_top), None);
    }
}

/// Licon stack of one diffusion column: N from the bottom edge, P from the top edge.
fn licons(tech: &Tech, row: usize, count: i64) -> Vec<(i64, i64)> {
    let pitch = tech.licon + tech.licon_space;
    (0..count)
        .map(|j| {
            if row == 0 {
                let y0 = tech.n_bottom + tech.side_enclosure + j * pitch;
                (y0, y0 + tech.licon)
            } else {
                let y1 = tech.p_top - tech.side_enclosure - j * pitch;
                (y1 - tech.licon, y1)
            }
        })
        .collect()
}

fn diff_span(tech: &Tech, row: usize, width: i64) -> (i64, i64) {
    if row == 0 {
        (tech.n_bottom, tech.n_bottom + width)
    } else {
        (tech.p_top - width, tech.p_top)
    }
}

pub fn draw(netlist: &Netlist, fingers: &[Finger], placement: &Placement, tech: &Tech) -> Result<Frame, String> {
    let sites = placement.width;
    let mut cell = new_cell(&netlist.name, sites, tech);
    wells(&mut cell, tech, true);

    let gate_half = tech.gate_length / 2;
    // diffusion covers the shared licon and reaches diff_past_gate past each gate edge;
    // a segment end also encloses its licon by end_enclosure
    let inner = (tech.site / 2 + tech.licon / 2).max(gate_half + tech.diff_past_gate);
    let outer = tech.site / 2 + tech.licon / 2 + tech.end_enclosure;

    // contact locations per net, to tell series nodes from nets that leave the column
    let mut locations: BTreeMap<String, usize> = BTreeMap::new();
    let mut column_nets: Vec<(usize, Vec<i64>, String, i64)> = Vec::new();

    for row in 0..2 {
        let placed: Vec<(i64, usize, bool)> = (0..sites)
            .filter_map(|p| placement.slots[row][p as usize].map(|(f, flip)| (p, f, flip)))
            .collect();
        for (i, &(p, f, flip)) in placed.iter().enumerate() {
            let gate = tech.gate_x(p);
            let prev = if i > 0 { Some(placed[i - 1]) } else { None };
            let next = placed.get(i + 1).copied();
            let joined_left = prev.map_or(false, |(q, _, _)| p - q <= 2);
            let joined_right = next.map_or(false, |(q, _, _)| q - p <= 2);
            let x0 = gate - if joined_left { inner } else { outer };
            let x1 = gate + if joined_right { inner } else { outer };
            let (y0, y1) = diff_span(tech, row, fingers[f].width);
            cell.add(Layer::Diff, Rect::new(x0, y0, x1, y1), None);
            let (left, right) = sides(&fingers[f], flip);

            // a shared diffusion carries one net, whoever placed the fingers
            if let Some((q, g, gflip)) = next {
                let (facing, _) = sides(&fingers[g], gflip);
                if q - p <= 2 && facing != right {
                    return Err(format!(
                        "{}: positions {} and {} share a diffusion but face {} and {}",
                        netlist.name, p, q, right, facing
                    ));
                }
            }

            // strap column between this finger and the next
            if let Some((q, g, _)) = next {
                if q == p + 2 {
                    let (y0, y1) = diff_span(tech, row, fingers[f].width.min(fingers[g].width));
                    cell.add(Layer::Diff, Rect::new(tech.column_x(p + 1), y0, tech.column_x(q), y1), None);
                }
            }

            // the left column belongs to this finger only at a segment start
            if !joined_left {
                column_nets.push((row, vec![p], left.to_string(), fingers[f].width));
            }
            match next {
                Some((q, g, _)) if q == p + 1 => {
                    let h = fingers[f].width.min(fingers[g].width);
                    column_nets.push((row, vec![p + 1], right.to_string(), h));
                }
                Some((q, g, _)) if q == p + 2 => {
                    let h = fingers[f].width.min(fingers[g].width);
                    column_nets.push((row, vec![p + 1, p + 2], right.to_string(), h));
                }
                _ => column_nets.push((row, vec![p + 1], right.to_string(), fingers[f].width)),
            }
        }
    }
    for (_, _, net, _) in &column_nets {
        *locations.entry(net.clone()).or_insert(0) += 1;
    }
    // a series node of two fingers that share its only contact column needs no contact
    let needed = |net: &String| {
        Netlist::is_rail(net) || netlist.is_port(net) || fingers.iter().any(|f| &f.gate == net) || locations[net] > 1
    };

    // contacts and their li1 strips
    let mut columns = Vec::new();
    let half = tech.licon / 2;
    let enc = tech.li1_enclosure;
    let track1_top = tech.track_y(1) + tech.li1_width / 2;
    let track7_bottom = tech.track_y(tech.tracks - 2) - tech.li1_width / 2;
    for (row, cols, net, height) in &column_nets {
        if !needed(net) {
            continue;
        }
        let on_wrong_rail = (*row == 0 && net == POWER) || (*row == 1 && net == GROUND);
        if on_wrong_rail {
            return Err(format!("{}: {} reaches the {} diffusion, which has no path to that rail", netlist.name, net, if *row == 0 { "N" } else { "P" }));
        }
        let count = tech.contacts_in(*height);
        let stack = licons(tech, *row, count);
        for &c in cols {
            let x = tech.column_x(c);
            for &(y0, y1) in &stack {
                cell.add(Layer::Licon, Rect::new(x - half, y0, x + half, y1), None);
            }
            let low = stack.iter().map(|s| s.0).min().unwrap();
            let high = stack.iter().map(|s| s.1).max().unwrap();
            let (s0, s1) = if *row == 0 {
                let top = if net == GROUND { high + enc } else { (high + enc).max(track1_top) };
                let bottom = if net == GROUND { -tech.rail_li1 / 2 } else { low - enc };
                (bottom, top)
            } else {
                let bottom = if net == POWER { low - enc } else { (low - enc).min(track7_bottom) };
                let top = if net == POWER { tech.height + tech.rail_li1 / 2 } else { high + enc };
                (bottom, top)
            };
            cell.add(Layer::Li1, Rect::new(x - half, s0, x + half, s1), Some(net));
            columns.push(ContactColumn {
                row: *row,
                column: c,
                net: net.clone(),
                licons: count,
            });
        }
    }

    // gates, pads and pin bars
    let track3_bottom = tech.track_y(3) - tech.li1_width / 2;
    for p in 0..sites {
        let n = placement.finger_at(0, p);
        let pf = placement.finger_at(1, p);
        let Some((f, _)) = n.or(pf) else { continue };
        let net = fingers[f].gate.clone();
        let x = tech.gate_x(p);
        let pad_row = (p % 2) as usize;
        let licon_y = tech.pad_licon(pad_row);
        let pad_x = tech.pad_width / 2;
        let pad_y0 = licon_y - (tech.pad_height - tech.licon) / 2;
        let pad_y1 = pad_y0 + tech.pad_height;
        let y_lo = if n.is_some() { tech.n_bottom - tech.endcap } else { pad_y0 };
        let y_hi = if pf.is_some() { tech.p_top + tech.endcap } else { pad_y1 };
        cell.add(Layer::Poly, Rect::new(x - gate_half, y_lo, x + gate_half, y_hi), None);
        cell.add(Layer::Poly, Rect::new(x - pad_x, pad_y0, x + pad_x, pad_y1), None);
        cell.add(Layer::Licon, Rect::new(x - half, licon_y, x + half, licon_y + tech.licon), None);
        cell.add(Layer::Li1, Rect::new(x - half - enc, licon_y, x + half + enc, licon_y + tech.licon), Some(&net));
        cell.add(Layer::Li1, Rect::new(x - half, licon_y.min(track3_bottom), x + half, tech.pin_top), Some(&net));
    }

    // poly of the two fingers in one column must come from one gate net
    for p in 0..sites {
        if let (Some((a, _)), Some((b, _))) = (placement.finger_at(0, p), placement.finger_at(1, p)) {
            if fingers[a].gate != fingers[b].gate {
                return Err(format!("{}: column {} holds gates {} and {}", netlist.name, p, fingers[a].gate, fingers[b].gate));
            }
        }
    }
    Ok(Frame { cell, columns })
}

/// A fill cell: rails, well and implants as in every logic cell, and no devices.
pub fn draw_fill(netlist: &Netlist, sites: i64, tech: &Tech) -> Cell {
    let mut cell = new_cell(&netlist.name, sites, tech);
    wells(&mut cell, tech, false);
    cell
}

/// The tap cell: one site, a P tap under VGND and an N tap under VPWR.
pub fn draw_tap(netlist: &Netlist, tech: &Tech) -> Cell {
    let mut cell = new_cell(&netlist.name, 1, tech);
    let w = cell.width;
    let h = tech.height;
    let x = w / 2;
    let half_tap = tech.tap_width / 2;
    let half = tech.licon / 2;
    let pitch = tech.licon + tech.licon_space;
    let stack = tech.tap_contacts * tech.licon + (tech.tap_contacts - 1) * tech.licon_space;
    let p_top = tech.tap_p_bottom + 2 * tech.tap_enclosure + stack;
    let n_bottom = tech.tap_n_top - 2 * tech.tap_enclosure - stack;
    let o = tech.nwell_overhang;
    let ie = tech.implant_enclosure;

    cell.add(Layer::Nwell, Rect::new(-o, tech.nwell_bottom, w + o, h + o), None);
    // the bands across the row edges keep the implants of the logic cells, nsdm below and
    // psdm above, so that a tap abuts every cell and every flipped row without slivers
    let band = tech.implant_band;
    cell.add(Layer::Nsdm, Rect::new(0, -band, w, band), None);
    cell.add(Layer::Psdm, Rect::new(0, band, w, p_top + ie), None);
    cell.add(Layer::Nsdm, Rect::new(0, p_top + ie, w, h - band), None);
    cell.add(Layer::Psdm, Rect::new(0, h - band, w, h + band), None);

    cell.add(Layer::Tap, Rect::new(x - half_tap, tech.tap_p_bottom, x + half_tap, p_top), None);
    cell.add(Layer::Tap, Rect::new(x - half_tap, n_bottom, x + half_tap, tech.tap_n_top), None);
    for j in 0..tech.tap_contacts {
        let y0 = tech.tap_p_bottom + tech.tap_enclosure + j * pitch;
        cell.add(Layer::Licon, Rect::new(x - half, y0, x + half, y0 + tech.licon), None);
        let y1 = tech.tap_n_top - tech.tap_enclosure - j * pitch;
        cell.add(Layer::Licon, Rect::new(x - half, y1 - tech.licon, x + half, y1), None);
    }
    let enc = tech.li1_enclosure;
    let rail = tech.rail_li1 / 2;
    let p_licon_top = tech.tap_p_bottom + tech.tap_enclosure + stack;
    let n_licon_bottom = tech.tap_n_top - tech.tap_enclosure - stack;
    cell.add(Layer::Li1, Rect::new(x - half, -rail, x + half, p_licon_top + enc), Some(GROUND));
    cell.add(Layer::Li1, Rect::new(x - half, n_licon_bottom - enc, x + half, h + rail), Some(POWER));
    cell
}
