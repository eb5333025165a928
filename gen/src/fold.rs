// Folding: every device becomes fingers no wider than the row allows.

use crate::netlist::{Device, Kind, Netlist};
use crate::tech::Tech;

#[derive(Clone, Debug)]
pub struct Finger {
    pub device: usize,
    pub kind: Kind,
    pub gate: String,
    pub source: String,
    pub drain: String,
    pub width: i64,
    /// Fingers with equal class are interchangeable (same nets and width).
    pub class: usize,
}

/// Splits one device. Fingers are equal to the grid step; the extra steps go to the first ones.
pub fn fold_device(device: &Device, tech: &Tech) -> Result<Vec<i64>, String> {
    let limit = match device.kind {
        Kind::N => tech.nmos_limit(),
        Kind::P => tech.pmos_limit(),
    };
    let width = device.width;
    if device.length != tech.gate_length {
        return Err(format!("{} has l={:.3} um; every SLATE gate is {:.3} um long", device.name, device.length as f64 / 1000.0, tech.gate_length as f64 / 1000.0));
    }
    if width % tech.grid != 0 {
        return Err(format!("{} is {} nm wide, off the {} nm grid", device.name, width, tech.grid));
    }
    if width < tech.min_width {
        return Err(format!(
            "{} is {:.3} um wide, under the {:.3} um narrowest finger",
            device.name,
            width as f64 / 1000.0,
            tech.min_width as f64 / 1000.0
        ));
    }
    let count = (width + limit - 1) / limit;
    let steps = width / tech.grid;
    let base = steps / count;
    let extra = steps % count;
    let fingers: Vec<i64> = (0..count)
        .map(|i| (base + if i < extra { 1 } else { 0 }) * tech.grid)
        .collect();
    if fingers.iter().any(|&f| f < tech.min_width) {
        return Err(format!(
            "{} is {:.3} um wide: the fewest fingers under the {:.3} um limit are {} of {:.3} um, under the {:.3} um narrowest finger",
            device.name,
            width as f64 / 1000.0,
            limit as f64 / 1000.0,
            count,
            *fingers.iter().min().unwrap() as f64 / 1000.0,
            tech.min_width as f64 / 1000.0
        ));
    }
    Ok(fingers)
}

pub fn fold(netlist: &Netlist, tech: &Tech) -> Result<Vec<Finger>, String> {
    let mut fingers: Vec<Finger> = Vec::new();
    let mut classes: Vec<(Kind, String, String, String, i64)> = Vec::new();
    for (index, device) in netlist.devices.iter().enumerate() {
        let widths = fold_device(device, tech).map_err(|e| format!("{}:{}: {}", netlist.path, device.line, e))?;
        for width in widths {
            // source and drain are interchangeable, so the class key sorts them
            let (a, b) = if device.source <= device.drain {
                (device.source.clone(), device.drain.clone())
            } else {
                (device.drain.clone(), device.source.clone())
            };
            let key = (device.kind, device.gate.clone(), a, b, width);
            let class = match classes.iter().position(|c| *c == key) {
                Some(i) => i,
                None => {
                    classes.push(key);
                    classes.len() - 1
                }
            };
            fingers.push(Finger {
                device: index,
                kind: device.kind,
                gate: device.gate.clone(),
                source: device.source.clone(),
                drain: device.drain.clone(),
                width,
                class,
            });
        }
    }
    Ok(fingers)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slate.toml")).unwrap();
        Tech::parse(&text).unwrap()
    }

    fn device(kind: Kind, width: i64) -> Device {
        Device {
            name: "XM1".into(),
            kind,
            drain: "Y".into(),
            gate: "A".into(),
            source: "VGND".into(),
            body: "VNB".into(),
            width,
            length: 150,
            line: 1,
        }
    }

    #[test]
    fn at_the_limit_one_finger() {
        let t = tech();
        assert_eq!(fold_device(&device(Kind::N, t.nmos_limit()), &t).unwrap(), vec![650]);
        assert_eq!(fold_device(&device(Kind::P, t.pmos_limit()), &t).unwrap(), vec![1105]);
    }

    #[test]
    fn limit_plus_one_step() {
        let t = tech();
        // two NMOS fingers of 0.3275 um would be under the 0.42 um floor, so the cell fails
        let err = fold_device(&device(Kind::N, t.nmos_limit() + 5), &t).unwrap_err();
        assert!(err.contains("0.655 um wide") && err.contains("0.42"), "{}", err);
        // a PMOS folds into two fingers that differ by one grid step
        assert_eq!(fold_device(&device(Kind::P, t.pmos_limit() + 5), &t).unwrap(), vec![555, 555]);
    }

    #[test]
    fn folds_084_into_two_fingers_of_042() {
        let t = tech();
        let fingers = fold_device(&device(Kind::N, 840), &t).unwrap();
        assert_eq!(fingers, vec![420, 420]);
        assert!(fingers.iter().all(|&f| f >= t.min_width));
        // the same width fits one PMOS finger, which holds two contacts
        assert_eq!(fold_device(&device(Kind::P, 840), &t).unwrap(), vec![840]);
        assert_eq!(t.contacts_in(840), 2);
    }

    #[test]
    fn two_contact_fingers_are_preferred_by_taking_the_fewest() {
        let t = tech();
        // 1.2 um of PMOS: two fingers of 0.60 um, each wide enough for two contacts
        let fingers = fold_device(&device(Kind::P, 1200), &t).unwrap();
        assert_eq!(fingers, vec![600, 600]);
        assert!(fingers.iter().all(|&f| f >= t.two_contacts));
    }

    #[test]
    fn gate_length_other_than_the_template_fails() {
        let t = tech();
        let mut long = device(Kind::N, 420);
        long.length = 155;
        let err = fold_device(&long, &t).unwrap_err();
        assert!(err.contains("l=0.155 um"), "{}", err);
    }

    #[test]
    fn narrow_device_fails_with_its_width() {
        let t = tech();
        let err = fold_device(&device(Kind::N, 400), &t).unwrap_err();
        assert!(err.contains("0.400 um wide"), "{}", err);
    }
}
