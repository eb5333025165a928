// Library template, read from tech/slate.toml. Lengths are held in nm.

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

#[derive(Deserialize)]
struct Raw {
    grid: RawGrid,
    row: RawRow,
    rail: RawRail,
    gate: RawGate,
    pad: RawPad,
    diff: RawDiff,
    rules: RawRules,
    well: RawWell,
    implant: RawImplant,
    npc: RawNpc,
    tap: RawTap,
    fill: RawFill,
    place: Place,
    held_contacts: BTreeMap<String, toml::Value>,
    route: Route,
    solver: Solver,
}

#[derive(Deserialize)]
struct RawGrid {
    step: f64,
}

#[derive(Deserialize)]
struct RawRow {
    height: f64,
    site: String,
    site_width: f64,
    track_pitch: f64,
    track_offset: f64,
    tracks: i64,
}

#[derive(Deserialize)]
struct RawRail {
    met1_width: f64,
    li1_width: f64,
    mcon_pitch: f64,
}

#[derive(Deserialize)]
struct RawGate {
    length: f64,
    endcap: f64,
}

#[derive(Deserialize)]
struct RawPad {
    width: f64,
    height: f64,
    lower_licon: f64,
    row_step: f64,
    pin_top: f64,
}

#[derive(Deserialize)]
struct RawDiff {
    n_bottom: f64,
    p_top: f64,
    edge_inset: f64,
    end_enclosure: f64,
    side_enclosure: f64,
    min_width: f64,
    two_contacts: f64,
}

#[derive(Deserialize)]
struct RawRules {
    licon: f64,
    licon_space: f64,
    licon_to_gate: f64,
    diff_past_gate: f64,
    pc_to_diff: f64,
    pc_to_pdiff: f64,
    li1_licon_enclosure: f64,
    li1_width: f64,
    li1_space: f64,
    poly_space: f64,
    mcon: f64,
    mcon_space: f64,
    met1_mcon_enclosure: f64,
    met1_mcon_end: f64,
    met1_space: f64,
    met1_min_area: f64,
    via1: f64,
    met1_via1_enclosure: f64,
    met1_via1_end: f64,
    diff_space: f64,
    nwell_p_enclosure: f64,
    nwell_n_space: f64,
    implant_enclosure: f64,
    pc_to_psdm: f64,
    npc_pc_enclosure: f64,
    npc_diffcont_space: f64,
}

#[derive(Deserialize)]
struct RawWell {
    nwell_bottom: f64,
    nwell_overhang: f64,
}

#[derive(Deserialize)]
struct RawImplant {
    boundary: f64,
    edge_band: f64,
}

#[derive(Deserialize)]
struct RawNpc {
    bottom: f64,
    top: f64,
}

#[derive(Deserialize)]
struct RawTap {
    cells: Vec<String>,
    width: f64,
    p_bottom: f64,
    n_top: f64,
    contacts: i64,
    contact_enclosure: f64,
}

#[derive(Deserialize)]
struct RawFill {
    cells: Vec<String>,
    sites: Vec<i64>,
}

#[derive(Deserialize, Clone, Debug)]
pub struct Place {
    pub passing: i64,
    pub passing_strap: i64,
}

#[derive(Deserialize, Clone, Debug)]
pub struct Route {
    pub li1_h_cost: i64,
    pub li1_v_cost: i64,
    pub met1_h_cost: i64,
    pub met1_v_cost: i64,
    pub mcon_cost: i64,
    pub passes: usize,
    pub region_margin: i64,
    #[serde(default = "all_tracks")]
    pub tracks: Vec<i64>,
}

fn all_tracks() -> Vec<i64> {
    (1..=7).collect()
}

#[derive(Deserialize, Clone, Debug)]
pub struct Solver {
    pub seed: i64,
    pub workers: i64,
    pub probing: i64,
    pub place_limit: f64,
    pub route_limit: f64,
    pub cell_limit: f64,
    pub placements: usize,
    pub extra_sites: i64,
    pub near_limit: f64,
}

/// Every number the generator uses, in nm.
#[derive(Clone, Debug)]
pub struct Tech {
    pub grid: i64,
    pub height: i64,
    pub site_name: String,
    pub site: i64,
    pub track_pitch: i64,
    pub track_offset: i64,
    pub tracks: i64,
    pub rail_met1: i64,
    pub rail_li1: i64,
    pub rail_mcon_pitch: i64,
    pub gate_length: i64,
    pub endcap: i64,
    pub pad_width: i64,
    pub pad_height: i64,
    pub lower_licon: i64,
    pub row_step: i64,
    pub pin_top: i64,
    pub n_bottom: i64,
    pub p_top: i64,
    pub edge_inset: i64,
    pub end_enclosure: i64,
    pub side_enclosure: i64,
    pub min_width: i64,
    pub two_contacts: i64,
    pub licon: i64,
    pub licon_space: i64,
    pub licon_to_gate: i64,
    pub diff_past_gate: i64,
    pub pc_to_diff: i64,
    pub pc_to_pdiff: i64,
    pub li1_enclosure: i64,
    pub li1_width: i64,
    pub li1_space: i64,
    pub poly_space: i64,
    pub mcon: i64,
    pub mcon_space: i64,
    pub met1_enclosure: i64,
    pub met1_end: i64,
    pub met1_space: i64,
    pub met1_min_area: i64,
    pub via1: i64,
    pub met1_via1_enclosure: i64,
    pub met1_via1_end: i64,
    pub diff_space: i64,
    pub nwell_p_enclosure: i64,
    pub nwell_n_space: i64,
    pub implant_enclosure: i64,
    pub pc_to_psdm: i64,
    pub npc_enclosure: i64,
    pub npc_diffcont_space: i64,
    pub nwell_bottom: i64,
    pub nwell_overhang: i64,
    pub implant_boundary: i64,
    pub implant_band: i64,
    pub npc_bottom: i64,
    pub npc_top: i64,
    pub tap_cells: Vec<String>,
    /// fill cells with their widths in sites
    pub fill_cells: Vec<(String, i64)>,
    pub tap_width: i64,
    pub tap_p_bottom: i64,
    pub tap_n_top: i64,
    pub tap_contacts: i64,
    pub tap_enclosure: i64,
    pub place: Place,
    /// cells whose placement refuses held contacts (true) or leaves them to routing (false)
    pub held_contacts: BTreeMap<String, bool>,
    pub route: Route,
    pub solver: Solver,
    /// the template as written, for the digests of a recorded placement
    pub text: String,
}

impl Tech {
    pub fn load(path: &Path) -> Result<Tech, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("{}: cannot read the template ({})", path.display(), e))?;
        Tech::parse(&text).map_err(|e| format!("{}: {}", path.display(), e))
    }

    pub fn parse(text: &str) -> Result<Tech, String> {
        let raw: Raw = toml::from_str(text).map_err(|e| e.to_string())?;
        if raw.fill.cells.len() != raw.fill.sites.len() || raw.fill.sites.iter().any(|&sites| sites < 1) {
            return Err("[fill] needs one width of at least one site for each cell".to_string());
        }
        let mut held_contacts = BTreeMap::new();
        for (cell, value) in &raw.held_contacts {
            let refused = match value.as_str() {
                Some("refused") => true,
                Some("allowed") => false,
                _ => return Err(format!("{}: [held_contacts] gives {}, where \"refused\" or \"allowed\" is read", cell, value)),
            };
            held_contacts.insert(cell.clone(), refused);
        }
        let tech = Tech {
            grid: nm(raw.grid.step),
            height: nm(raw.row.height),
            site_name: raw.row.site,
            site: nm(raw.row.site_width),
            track_pitch: nm(raw.row.track_pitch),
            track_offset: nm(raw.row.track_offset),
            tracks: raw.row.tracks,
            rail_met1: nm(raw.rail.met1_width),
            rail_li1: nm(raw.rail.li1_width),
            rail_mcon_pitch: nm(raw.rail.mcon_pitch),
            gate_length: nm(raw.gate.length),
            endcap: nm(raw.gate.endcap),
            pad_width: nm(raw.pad.width),
            pad_height: nm(raw.pad.height),
            lower_licon: nm(raw.pad.lower_licon),
            row_step: nm(raw.pad.row_step),
            pin_top: nm(raw.pad.pin_top),
            n_bottom: nm(raw.diff.n_bottom),
            p_top: nm(raw.diff.p_top),
            edge_inset: nm(raw.diff.edge_inset),
            end_enclosure: nm(raw.diff.end_enclosure),
            side_enclosure: nm(raw.diff.side_enclosure),
            min_width: nm(raw.diff.min_width),
            two_contacts: nm(raw.diff.two_contacts),
            licon: nm(raw.rules.licon),
            licon_space: nm(raw.rules.licon_space),
            licon_to_gate: nm(raw.rules.licon_to_gate),
            diff_past_gate: nm(raw.rules.diff_past_gate),
            pc_to_diff: nm(raw.rules.pc_to_diff),
            pc_to_pdiff: nm(raw.rules.pc_to_pdiff),
            li1_enclosure: nm(raw.rules.li1_licon_enclosure),
            li1_width: nm(raw.rules.li1_width),
            li1_space: nm(raw.rules.li1_space),
            poly_space: nm(raw.rules.poly_space),
            mcon: nm(raw.rules.mcon),
            mcon_space: nm(raw.rules.mcon_space),
            met1_enclosure: nm(raw.rules.met1_mcon_enclosure),
            met1_end: nm(raw.rules.met1_mcon_end),
            met1_space: nm(raw.rules.met1_space),
            met1_min_area: (raw.rules.met1_min_area * 1e6).round() as i64,
            via1: nm(raw.rules.via1),
            met1_via1_enclosure: nm(raw.rules.met1_via1_enclosure),
            met1_via1_end: nm(raw.rules.met1_via1_end),
            diff_space: nm(raw.rules.diff_space),
            nwell_p_enclosure: nm(raw.rules.nwell_p_enclosure),
            nwell_n_space: nm(raw.rules.nwell_n_space),
            implant_enclosure: nm(raw.rules.implant_enclosure),
            pc_to_psdm: nm(raw.rules.pc_to_psdm),
            npc_enclosure: nm(raw.rules.npc_pc_enclosure),
            npc_diffcont_space: nm(raw.rules.npc_diffcont_space),
            nwell_bottom: nm(raw.well.nwell_bottom),
            nwell_overhang: nm(raw.well.nwell_overhang),
            implant_boundary: nm(raw.implant.boundary),
            implant_band: nm(raw.implant.edge_band),
            npc_bottom: nm(raw.npc.bottom),
            npc_top: nm(raw.npc.top),
            tap_cells: raw.tap.cells,
            fill_cells: raw.fill.cells.into_iter().zip(raw.fill.sites).collect(),
            tap_width: nm(raw.tap.width),
            tap_p_bottom: nm(raw.tap.p_bottom),
            tap_n_top: nm(raw.tap.n_top),
            tap_contacts: raw.tap.contacts,
            tap_enclosure: nm(raw.tap.contact_enclosure),
            place: raw.place,
            held_contacts,
            route: raw.route,
            solver: raw.solver,
            text: text.to_string(),
        };
        tech.check()?;
        Ok(tech)
    }

    /// The template against the kit's rules it was derived from.
    fn check(&self) -> Result<(), String> {
        let mut faults = Vec::new();
        let mut need = |ok: bool, what: &str| {
            if !ok {
                faults.push(what.to_string());
            }
        };
        need(self.height == self.track_pitch * self.tracks, "the row height is not a whole number of tracks");
        need(self.nmos_limit() >= self.min_width && self.pmos_limit() >= self.min_width, "a finger limit falls below the narrowest finger");

        // gates, contacts and the cell edge
        need(self.site / 2 - self.gate_length / 2 - self.licon / 2 >= self.licon_to_gate, "diffusion licon too close to the gate");
        let inset = self.site - self.licon / 2 - self.end_enclosure;
        need(inset >= self.edge_inset, "diffusion closer to the cell edge than edge_inset");
        need(2 * self.edge_inset >= self.diff_space, "abutted diffusions closer than the diffusion spacing");

        // pads: neighbours in the two rows keep the poly margin corner to corner
        let across = self.site - self.pad_width;
        let up = self.row_step - self.pad_height;
        need(across * across + up.max(0) * up.max(0) >= self.poly_space * self.poly_space, "neighbouring pads closer than the poly margin");
        need(self.pad_licon(1) + self.licon + self.pc_to_psdm <= self.implant_boundary, "upper pad licon too close to psdm");

        // wells around the widest fingers
        let n_top = self.n_bottom + self.nmos_limit();
        let p_bottom = self.p_top - self.pmos_limit();
        need(self.nwell_bottom - n_top >= self.nwell_n_space, "nwell too close to the NMOS");
        need(p_bottom - self.nwell_bottom >= self.nwell_p_enclosure, "nwell encloses the PMOS too little");
        need(self.implant_boundary - n_top >= self.implant_enclosure, "nsdm encloses the NMOS too little");

        // npc holds Magic's own npc and keeps off the diffusion licons
        let n_licon_top = self.n_bottom + self.side_enclosure + self.contacts_in(self.nmos_limit()) * (self.licon + self.licon_space) - self.licon_space;
        let p_licon_bottom = self.p_top - self.side_enclosure - self.contacts_in(self.pmos_limit()) * (self.licon + self.licon_space) + self.licon_space;
        need(self.npc_bottom <= self.pad_licon(0) - self.npc_enclosure && self.npc_top >= self.pad_licon(1) + self.licon + self.npc_enclosure, "npc does not hold both pad rows");
        need(self.npc_bottom - n_licon_top >= self.npc_diffcont_space && p_licon_bottom - self.npc_top >= self.npc_diffcont_space, "npc too close to a diffusion licon");

        // the smallest met1 the router draws: one edge between two mcon landings
        let m1_len = self.site / 2 + self.mcon + 2 * self.met1_end;
        let m1_tall = self.mcon + 2 * self.met1_enclosure;
        need(m1_len * m1_tall >= self.met1_min_area, "the shortest met1 wire is under the met1 area rule");
        need(self.track_pitch - m1_tall >= self.met1_space, "met1 on neighbouring tracks closer than met1 spacing");

        if faults.is_empty() {
            Ok(())
        } else {
            Err(format!("the template breaks its rules: {}", faults.join("; ")))
        }
    }

    /// Whether placement refuses held contacts in this cell.
    pub fn refuses_held(&self, cell: &str) -> Result<bool, String> {
        self.held_contacts
            .get(cell)
            .copied()
            .ok_or_else(|| format!("{}: [held_contacts] of the template gives no setting for this cell", cell))
    }

    /// Height of met1 track k.
    pub fn track_y(&self, k: i64) -> i64 {
        self.track_offset + self.track_pitch * k
    }

    /// Bottom of the licon in pad row 0 (lower) or 1 (upper).
    pub fn pad_licon(&self, row: usize) -> i64 {
        self.lower_licon + self.row_step * row as i64
    }

    /// Widest NMOS finger: the diffusion must stay pc_to_diff below the lower pad licon.
    pub fn nmos_limit(&self) -> i64 {
        self.pad_licon(0) - self.pc_to_diff - self.n_bottom
    }

    /// Widest PMOS finger: pc_to_pdiff above the upper pad licon, and the psdm edge
    /// pc_to_psdm above it with the implant enclosure of the diffusion.
    pub fn pmos_limit(&self) -> i64 {
        let licon_top = self.pad_licon(1) + self.licon;
        let by_diff = licon_top + self.pc_to_pdiff;
        let by_implant = self.implant_boundary + self.implant_enclosure;
        self.p_top - by_diff.max(by_implant)
    }

    /// Licons that fit in a diffusion of this height, stacked at licon pitch.
    pub fn contacts_in(&self, height: i64) -> i64 {
        let pitch = self.licon + self.licon_space;
        let room = height - 2 * self.side_enclosure + self.licon_space;
        (room / pitch).max(0)
    }

    pub fn gate_x(&self, position: i64) -> i64 {
        self.site / 2 + self.site * position
    }

    pub fn column_x(&self, column: i64) -> i64 {
        self.site * column
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slate.toml")).unwrap();
        Tech::parse(&text).unwrap()
    }

    #[test]
    fn finger_limits_follow_the_rules() {
        let t = tech();
        assert_eq!(t.nmos_limit(), 650);
        assert_eq!(t.pmos_limit(), 1105);
    }

    #[test]
    fn contact_counts() {
        let t = tech();
        assert_eq!(t.contacts_in(420), 1);
        assert_eq!(t.contacts_in(585), 1);
        assert_eq!(t.contacts_in(590), 2);
        assert_eq!(t.contacts_in(930), 3);
    }

    #[test]
    fn fill_widths_match_the_cells() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slate.toml")).unwrap();
        assert_eq!(tech().fill_cells, vec![("fill_1".to_string(), 1), ("fill_2".to_string(), 2)]);
        for sites in ["sites = [1]", "sites = [1, 0]"] {
            let err = Tech::parse(&text.replace("sites = [1, 2]", sites)).unwrap_err();
            assert!(err.contains("[fill]"), "{}", err);
        }
    }

    #[test]
    fn template_breaking_a_rule_fails() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slate.toml")).unwrap();
        // upper pad row 5 nm closer: the pad corners come under the poly margin
        let err = Tech::parse(&text.replace("row_step = 0.38", "row_step = 0.375")).unwrap_err();
        assert!(err.contains("poly margin"), "{}", err);
        let err = Tech::parse(&text.replace("nwell_bottom = 1.515", "nwell_bottom = 1.285")).unwrap_err();
        assert!(err.contains("nwell too close"), "{}", err);
    }

    #[test]
    fn held_contact_setting_is_read_for_each_cell() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slate.toml")).unwrap();
        let t = tech();
        assert_eq!(t.refuses_held("th23w2_1"), Ok(true));
        assert_eq!(t.refuses_held("th22_1"), Ok(false));
        let err = t.refuses_held("th34_1").unwrap_err();
        assert!(err.starts_with("th34_1: ") && err.contains("[held_contacts]"), "{}", err);
        for garbled in ["th22_1 = \"yes\"", "th22_1 = 1", "th22_1 = \"Allowed\""] {
            let err = Tech::parse(&text.replace("th22_1 = \"allowed\"", garbled)).unwrap_err();
            assert!(err.starts_with("th22_1: [held_contacts]"), "{}", err);
        }
    }

    #[test]
    fn garbled_template_fails() {
        assert!(Tech::parse("[row]\nheight = \"tall\"\n").is_err());
    }
}
