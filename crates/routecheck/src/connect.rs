// Pieces and findings

use std::collections::{BTreeMap, BTreeSet};

use crate::{net_names, Cell, Finding, Layer, Point, Report, Shape, Terminal};

/// Union-find over shape indices
struct Pieces {
    parent: Vec<usize>,
}

impl Pieces {
    fn new(count: usize) -> Pieces {
        Pieces { parent: (0..count).collect() }
    }

    fn root(&mut self, mut index: usize) -> usize {
        while self.parent[index] != index {
            self.parent[index] = self.parent[self.parent[index]];
            index = self.parent[index];
        }
        index
    }

    fn join(&mut self, first: usize, second: usize) {
        let (first, second) = (self.root(first), self.root(second));
        if first != second {
            self.parent[first.max(second)] = first.min(second);
        }
    }
}

/// Indices of the shapes on `layer`, sorted by left edge
fn by_left_edge(shapes: &[Shape], layer: Layer) -> Vec<usize> {
    let mut list: Vec<usize> = (0..shapes.len()).filter(|&index| shapes[index].layer == layer).collect();
    list.sort_by_key(|&index| shapes[index].rect.x0);
    list
}

/// Call `visit` for every pair from `first` and `second` whose x ranges meet
fn near_pairs(shapes: &[Shape], first: &[usize], second: &[usize], mut visit: impl FnMut(usize, usize)) {
    for &a in first {
        let rect = shapes[a].rect;
        for &b in second {
            if shapes[b].rect.x0 > rect.x1 {
                break;
            }
            if a != b && shapes[b].rect.x1 >= rect.x0 {
                visit(a, b);
            }
        }
    }
}

fn keep_lowest<K: Ord>(map: &mut BTreeMap<K, Point>, key: K, point: Point) {
    map.entry(key).and_modify(|known| *known = (*known).min(point)).or_insert(point);
}

/// Build the connected pieces of the cell and report shorts and opens.
/// A terminal that lies on two unjoined shapes (at a corner where they meet)
/// belongs to both pieces, so the check never merges metal through a terminal.
pub fn check(cell: &Cell, terminals: &[Terminal]) -> Report {
    let shapes = &cell.shapes;
    let mut pieces = Pieces::new(shapes.len());

    // Join touching metal per layer
    for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
        let list = by_left_edge(shapes, layer);
        near_pairs(shapes, &list, &list, |a, b| {
            if shapes[a].rect.touches(&shapes[b].rect) {
                pieces.join(a, b);
            }
        });
    }

    // Join metal through cuts
    for cut in [Layer::Via1, Layer::Via2] {
        let (below, above) = cut.joins().expect("cut layer");
        let cuts = by_left_edge(shapes, cut);
        for metal in [below, above] {
            let list = by_left_edge(shapes, metal);
            near_pairs(shapes, &cuts, &list, |a, b| {
                if shapes[a].rect.overlaps(&shapes[b].rect) {
                    pieces.join(a, b);
                }
            });
        }
    }

    // Place terminals on pieces
    let mut findings = Vec::new();
    let mut nets_on_piece: BTreeMap<usize, BTreeMap<&str, Point>> = BTreeMap::new();
    let mut pieces_of_net: BTreeMap<&str, BTreeMap<usize, Point>> = BTreeMap::new();
    for terminal in terminals {
        let point = terminal.point;
        let (x, y) = (point.x * cell.steps_per_nm, point.y * cell.steps_per_nm);
        let under: Vec<usize> = (0..shapes.len())
            .filter(|&index| shapes[index].layer == point.layer && shapes[index].rect.contains(x, y))
            .collect();
        let roots: BTreeSet<usize> = under.into_iter().map(|index| pieces.root(index)).collect();
        if roots.is_empty() {
            findings.push(Finding::OffMetal { net: terminal.net.clone(), point });
            continue;
        }
        for root in roots {
            keep_lowest(nets_on_piece.entry(root).or_default(), terminal.net.as_str(), point);
            keep_lowest(pieces_of_net.entry(terminal.net.as_str()).or_default(), root, point);
        }
    }

    // Report pieces with several nets
    for nets in nets_on_piece.values().filter(|nets| nets.len() > 1) {
        let nets = nets.iter().map(|(net, point)| (net.to_string(), *point)).collect();
        findings.push(Finding::Short { nets });
    }

    // Report nets on several pieces
    for (net, roots) in pieces_of_net.iter().filter(|(_, roots)| roots.len() > 1) {
        let mut points: Vec<Point> = roots.values().copied().collect();
        points.sort();
        findings.push(Finding::Open { net: net.to_string(), pieces: points });
    }

    findings.sort();
    findings.dedup();
    Report { cell: cell.name.clone(), nets: net_names(terminals).len(), findings }
}
