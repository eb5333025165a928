// Shapes on the kit's layers, in nm.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
    Npc,
    Boundary,
}

impl Layer {
    /// GDS layer and datatype of the drawing.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Npc => (95, 20),
            Layer::Boundary => (235, 4),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A rectangle centred on (x, y).
    pub fn around(x: i64, y: i64, half_w: i64, half_h: i64) -> Rect {
        Rect::new(x - half_w, y - half_h, x + half_w, y + half_h)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn gaps(&self, other: &Rect) -> (i64, i64) {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0);
        (dx, dy)
    }

    /// Touching or overlapping.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// True when the euclidean distance between the two is under `space`.
    pub fn closer_than(&self, other: &Rect, space: i64) -> bool {
        let (dx, dy) = self.gaps(other);
        dx * dx + dy * dy < space * space
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// The region between two rectangles that a bridge must fill, or None when they touch.
    pub fn gap_region(&self, other: &Rect) -> Option<Rect> {
        if self.touches(other) {
            return None;
        }
        let x0 = self.x0.max(other.x0);
        let x1 = self.x1.min(other.x1);
        let y0 = self.y0.max(other.y0);
        let y1 = self.y1.min(other.y1);
        // for a diagonal gap the region is the corner box between them
        Some(Rect::new(
            if x0 <= x1 { x0 } else { self.x1.min(other.x1) },
            if y0 <= y1 { y0 } else { self.y1.min(other.y1) },
            if x0 <= x1 { x1 } else { self.x0.max(other.x0) },
            if y0 <= y1 { y1 } else { self.y0.max(other.y0) },
        ))
    }
}

#[derive(Clone, Debug)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum LabelLayer {
    Li1,
    Met1,
    Nwell,
    Pwell,
}

impl LabelLayer {
    /// Text layer and pin layer, as Magic writes them.
    pub fn gds(self) -> ((i16, i16), (i16, i16)) {
        match self {
            LabelLayer::Li1 => ((67, 5), (67, 16)),
            LabelLayer::Met1 => ((68, 5), (68, 16)),
            LabelLayer::Nwell => ((64, 5), (64, 16)),
            LabelLayer::Pwell => ((64, 59), (122, 16)),
        }
    }

    pub fn magic(self) -> &'static str {
        match self {
            LabelLayer::Li1 => "locali",
            LabelLayer::Met1 => "metal1",
            LabelLayer::Nwell => "nwell",
            LabelLayer::Pwell => "pwell",
        }
    }
}

#[derive(Clone, Debug)]
pub struct Label {
    pub layer: LabelLayer,
    pub rect: Rect,
    pub text: String,
    pub port: usize,
    pub class: &'static str,
    pub direction: &'static str,
    pub abutment: bool,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub site: String,
}

impl Cell {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: net.map(|s| s.to_string()),
        });
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn distances() {
        let a = Rect::new(0, 0, 170, 170);
        let b = Rect::new(240, 0, 410, 170);
        assert_eq!(a.gaps(&b), (70, 0));
        assert!(a.closer_than(&b, 175));
        let c = Rect::new(240, 370, 410, 540);
        assert!(!a.closer_than(&c, 175));
        assert_eq!(a.gap_region(&b), Some(Rect::new(170, 0, 240, 170)));
        assert_eq!(a.gap_region(&c), Some(Rect::new(170, 170, 240, 370)));
    }
}
