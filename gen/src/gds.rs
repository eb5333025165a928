// GDSII stream writer. Database unit 1 nm; the dates are fixed so that a rebuild is byte-identical.

use crate::geom::Cell;

fn record(out: &mut Vec<u8>, kind: u16, data: &[u8]) {
    let len = (data.len() + 4) as u16;
    out.extend_from_slice(&len.to_be_bytes());
    out.extend_from_slice(&kind.to_be_bytes());
    out.extend_from_slice(data);
}

fn int2(values: &[i16]) -> Vec<u8> {
    values.iter().flat_map(|v| v.to_be_bytes()).collect()
}

fn int4(values: &[i32]) -> Vec<u8> {
    values.iter().flat_map(|v| v.to_be_bytes()).collect()
}

fn string(text: &str) -> Vec<u8> {
    let mut bytes = text.as_bytes().to_vec();
    if bytes.len() % 2 == 1 {
        bytes.push(0);
    }
    bytes
}

/// GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa.
pub fn real8(value: f64) -> [u8; 8] {
    if value == 0.0 {
        return [0; 8];
    }
    let sign = if value < 0.0 { 0x80u8 } else { 0 };
    let mut mantissa = value.abs();
    let mut exponent: i32 = 64;
    while mantissa >= 1.0 {
        mantissa /= 16.0;
        exponent += 1;
    }
    while mantissa < 1.0 / 16.0 {
        mantissa *= 16.0;
        exponent -= 1;
    }
    let bits = (mantissa * 2f64.powi(56)).round() as u64;
    let mut out = [0u8; 8];
    out[0] = sign | exponent as u8;
    out[1..].copy_from_slice(&bits.to_be_bytes()[1..]);
    out
}

const DATE: [i16; 6] = [2000, 1, 1, 0, 0, 0];

pub fn write(cell: &Cell) -> Vec<u8> {
    let mut out = Vec::new();
    record(&mut out, 0x0002, &int2(&[600]));
    let dates: Vec<i16> = DATE.iter().chain(DATE.iter()).copied().collect();
    record(&mut out, 0x0102, &int2(&dates));
    record(&mut out, 0x0206, &string("slate"));
    let mut units = real8(1e-3).to_vec();
    units.extend_from_slice(&real8(1e-9));
    record(&mut out, 0x0305, &units);
    record(&mut out, 0x0502, &int2(&dates));
    record(&mut out, 0x0606, &string(&cell.name));

    let mut shapes: Vec<((i16, i16), [i64; 4])> = cell
        .shapes
        .iter()
        .map(|s| (s.layer.gds(), [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1]))
        .collect();
    for label in &cell.labels {
        let (_, pin) = label.layer.gds();
        shapes.push((pin, [label.rect.x0, label.rect.y0, label.rect.x1, label.rect.y1]));
    }
    shapes.sort();
    shapes.dedup();
    for ((layer, datatype), [x0, y0, x1, y1]) in shapes {
        record(&mut out, 0x0800, &[]);
        record(&mut out, 0x0D02, &int2(&[layer]));
        record(&mut out, 0x0E02, &int2(&[datatype]));
        let xy: Vec<i32> = [x0, y0, x1, y0, x1, y1, x0, y1, x0, y0].iter().map(|&v| v as i32).collect();
        record(&mut out, 0x1003, &int4(&xy));
        record(&mut out, 0x1100, &[]);
    }
    for label in &cell.labels {
        let ((layer, texttype), _) = label.layer.gds();
        let x = (label.rect.x0 + label.rect.x1) / 2;
        let y = (label.rect.y0 + label.rect.y1) / 2;
        record(&mut out, 0x0C00, &[]);
        record(&mut out, 0x0D02, &int2(&[layer]));
        record(&mut out, 0x1602, &int2(&[texttype]));
        record(&mut out, 0x1003, &int4(&[x as i32, y as i32]));
        record(&mut out, 0x1906, &string(&label.text));
        record(&mut out, 0x1100, &[]);
    }
    record(&mut out, 0x0700, &[]);
    record(&mut out, 0x0400, &[]);
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reals() {
        // 1e-3 and 1e-9 as every GDS library writes them
        assert_eq!(real8(1e-3), [0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0]);
        assert_eq!(real8(1e-9), [0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54]);
        assert_eq!(real8(1.0), [0x41, 0x10, 0, 0, 0, 0, 0, 0]);
    }
}
