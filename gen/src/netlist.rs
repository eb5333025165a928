// Schematic reader: one .subckt of nfet_01v8 and pfet_01v8 instances.

use std::collections::HashMap;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    N,
    P,
}

#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width: i64,
    pub length: i64,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub path: String,
}

pub const POWER: &str = "VPWR";
pub const GROUND: &str = "VGND";

const NMOS: &str = "sky130_fd_pr__nfet_01v8";
const PMOS: &str = "sky130_fd_pr__pfet_01v8";

/// The kit's model of a device kind.
pub fn model(kind: Kind) -> &'static str {
    match kind {
        Kind::N => NMOS,
        Kind::P => PMOS,
    }
}

impl Netlist {
    pub fn is_rail(net: &str) -> bool {
        net == POWER || net == GROUND
    }

    pub fn is_body(net: &str) -> bool {
        net == "VPB" || net == "VNB"
    }

    pub fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|p| p == net)
    }
}

/// Joins SPICE continuation lines, keeping the number of the first physical line.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some(last) => {
                    last.1.push(' ');
                    last.1.push_str(rest);
                }
                None => lines.push((index + 1, line.to_string())),
            }
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }
    lines
}

fn parse_length(text: &str) -> Option<i64> {
    let lower = text.to_ascii_lowercase();
    let (number, scale) = if let Some(v) = lower.strip_suffix("um") {
        (v, 1000.0)
    } else if let Some(v) = lower.strip_suffix('u') {
        (v, 1000.0)
    } else if let Some(v) = lower.strip_suffix('n') {
        (v, 1.0)
    } else {
        // bare numbers are um, as the kit's netlists write them with scale 1e-6
        (lower.as_str(), 1000.0)
    };
    let value: f64 = number.parse().ok()?;
    if !value.is_finite() || value <= 0.0 {
        return None;
    }
    Some((value * scale).round() as i64)
}

pub fn read(path: &Path) -> Result<Netlist, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: cannot read the schematic ({})", path.display(), e))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, file: &str) -> Result<Netlist, String> {
    let mut name = None;
    let mut ports: Vec<String> = Vec::new();
    let mut header_line = 0;
    let mut devices = Vec::new();
    let mut ended = false;

    for (line_no, line) in logical_lines(text) {
        let at = |message: String| format!("{}:{}: {}", file, line_no, message);
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let lower = trimmed.to_ascii_lowercase();
        let fields: Vec<&str> = trimmed.split_whitespace().collect();
        if lower.starts_with(".subckt") {
            if name.is_some() {
                return Err(at("a second .subckt; one cell per schematic".into()));
            }
            if fields.len() < 2 {
                return Err(at(".subckt without a name".into()));
            }
            name = Some(fields[1].to_string());
            ports = fields[2..].iter().map(|s| s.to_string()).collect();
            header_line = line_no;
            continue;
        }
        if lower.starts_with(".ends") {
            if name.is_none() {
                return Err(at(".ends before .subckt".into()));
            }
            ended = true;
            continue;
        }
        if name.is_none() || ended {
            return Err(at(format!("'{}' outside the .subckt", trimmed)));
        }
        if !(lower.starts_with('x') || lower.starts_with('m')) {
            return Err(at(format!("cannot read '{}'; only X or M transistor lines belong here", trimmed)));
        }
        let positional: Vec<&str> = fields.iter().copied().filter(|f| !f.contains('=')).collect();
        let params: HashMap<String, &str> = fields
            .iter()
            .filter_map(|f| f.split_once('='))
            .map(|(k, v)| (k.to_ascii_lowercase(), v))
            .collect();
        if positional.len() != 6 {
            return Err(at(format!(
                "a transistor needs drain, gate, source, body and a model; '{}' has {} fields",
                fields[0],
                positional.len()
            )));
        }
        let model = positional[5];
        let kind = match model {
            NMOS => Kind::N,
            PMOS => Kind::P,
            other => return Err(at(format!("unknown device '{}'; SLATE draws {} and {}", other, NMOS, PMOS))),
        };
        let width = params
            .get("w")
            .and_then(|v| parse_length(v))
            .ok_or_else(|| at(format!("{} has no readable w=", fields[0])))?;
        let length = params
            .get("l")
            .and_then(|v| parse_length(v))
            .ok_or_else(|| at(format!("{} has no readable l=", fields[0])))?;
        if params.keys().any(|k| k != "w" && k != "l") {
            return Err(at(format!("{} has a parameter other than w and l", fields[0])));
        }
        devices.push(Device {
            name: fields[0].to_string(),
            kind,
            drain: positional[1].to_string(),
            gate: positional[2].to_string(),
            source: positional[3].to_string(),
            body: positional[4].to_string(),
            width,
            length,
            line: line_no,
        });
    }

    let name = name.ok_or_else(|| format!("{}: no .subckt in the schematic", file))?;
    if !ended {
        return Err(format!("{}:{}: .subckt {} has no .ends", file, header_line, name));
    }
    let header = |message: String| format!("{}:{}: {}", file, header_line, message);
    for rail in [POWER, GROUND] {
        if !ports.iter().any(|p| p == rail) {
            return Err(header(format!("port {} is missing from .subckt {}", rail, name)));
        }
    }
    if !devices.is_empty() {
        for body in ["VPB", "VNB"] {
            if !ports.iter().any(|p| p == body) {
                return Err(header(format!("port {} is missing from .subckt {}", body, name)));
            }
        }
    }
    for device in &devices {
        let at = |message: String| format!("{}:{}: {}", file, device.line, message);
        let body = if device.kind == Kind::N { "VNB" } else { "VPB" };
        if device.body != body {
            return Err(at(format!("{} has its body on {}, not {}", device.name, device.body, body)));
        }
        for net in [&device.drain, &device.gate, &device.source] {
            if net == "VPB" || net == "VNB" {
                return Err(at(format!("{} uses the body port {} as a terminal", device.name, net)));
            }
        }
        if Netlist::is_rail(&device.gate) {
            return Err(at(format!("{} has its gate on the rail {}; tie it through a transistor", device.name, device.gate)));
        }
    }
    // a net inside the cell reaches at least two devices; one alone leaves it floating
    let mut reached: HashMap<&str, Vec<&str>> = HashMap::new();
    for device in &devices {
        for net in [&device.drain, &device.gate, &device.source] {
            let list = reached.entry(net.as_str()).or_default();
            if !list.contains(&device.name.as_str()) {
                list.push(&device.name);
            }
        }
    }
    for device in &devices {
        for net in [&device.drain, &device.gate, &device.source] {
            if reached[net.as_str()].len() == 1 && !ports.iter().any(|p| p == net) {
                return Err(format!("{}:{}: net {} reaches {} alone and is no port", file, device.line, net, device.name));
            }
        }
    }
    if !devices.is_empty() {
        for port in &ports {
            let used = devices.iter().any(|d| {
                [&d.drain, &d.gate, &d.source, &d.body].iter().any(|n| *n == port)
            });
            if !used {
                return Err(header(format!("port {} reaches no device", port)));
            }
        }
    }
    Ok(Netlist {
        name,
        ports,
        devices,
        path: file.to_string(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const INV: &str = "* inverter\n.subckt inv A VGND VNB VPB VPWR Y\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8\n+ w=1.05 l=0.15\n.ends\n";

    #[test]
    fn reads_an_inverter() {
        let n = parse(INV, "inv.spice").unwrap();
        assert_eq!(n.name, "inv");
        assert_eq!(n.devices.len(), 2);
        assert_eq!(n.devices[1].width, 1050);
        assert_eq!(n.devices[1].line, 4);
    }

    #[test]
    fn missing_file_names_the_file() {
        let err = read(Path::new("cells/no_such_cell.spice")).unwrap_err();
        assert!(err.contains("cells/no_such_cell.spice"), "{}", err);
    }

    #[test]
    fn garbled_line_names_file_and_line() {
        let text = INV.replace("XN Y A VGND VNB", "XN Y A VGND");
        let err = parse(&text, "inv.spice").unwrap_err();
        assert!(err.starts_with("inv.spice:3:"), "{}", err);
    }

    #[test]
    fn unknown_device_names_file_and_line() {
        let text = INV.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt");
        let err = parse(&text, "inv.spice").unwrap_err();
        assert!(err.starts_with("inv.spice:4:") && err.contains("unknown device"), "{}", err);
    }

    #[test]
    fn missing_port_names_file_and_line() {
        let text = INV.replace(".subckt inv A VGND VNB VPB VPWR Y", ".subckt inv A VGND VNB VPB Y");
        let err = parse(&text, "inv.spice").unwrap_err();
        assert!(err.starts_with("inv.spice:2:") && err.contains("VPWR"), "{}", err);
    }

    #[test]
    fn unused_port_names_file_and_line() {
        let text = INV.replace("VPWR Y", "VPWR Y Z");
        let err = parse(&text, "inv.spice").unwrap_err();
        assert!(err.starts_with("inv.spice:2:") && err.contains("Z"), "{}", err);
    }

    #[test]
    fn single_terminal_gate_net_names_file_and_line() {
        // a typo in one gate name leaves that gate on a net of its own
        let text = INV.replace("XP Y A VPWR", "XP Y AA VPWR");
        let err = parse(&text, "inv.spice").unwrap_err();
        assert!(err.starts_with("inv.spice:4:") && err.contains("net AA reaches XP alone"), "{}", err);
    }

    #[test]
    fn net_on_two_terminals_of_one_device_fails() {
        // gate and source of one device on a mistyped net still leave it floating
        let text = INV.replace("XP Y A VPWR", "XP Y AA AA");
        let err = parse(&text, "inv.spice").unwrap_err();
        assert!(err.starts_with("inv.spice:4:") && err.contains("net AA reaches XP alone"), "{}", err);
    }

    #[test]
    fn two_terminal_internal_net_is_read() {
        let text = INV.replace("XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n",
            "XN Y A S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXS S A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n");
        assert_eq!(parse(&text, "inv.spice").unwrap().devices.len(), 3);
    }

    #[test]
    fn garbled_width_fails() {
        let text = INV.replace("w=0.42", "w=wide");
        let err = parse(&text, "inv.spice").unwrap_err();
        assert!(err.starts_with("inv.spice:3:"), "{}", err);
    }
}
