//! Clearance around foreign shapes

use std::collections::BTreeSet;

use crate::{Grid, Nm, Node, Rect, LAYERS};

/// Grid indices i whose candidate, spanning [i * pitch - before, i * pitch + after],
/// comes closer than `space` to [low, high]. Counted in grid steps with signed
/// arithmetic: near the cell's left or bottom edge the bounds go negative, and a
/// space smaller than a pitch blocks no neighbour at all.
pub fn blocked_range(low: Nm, high: Nm, before: Nm, after: Nm, space: Nm, pitch: Nm) -> (i64, i64) {
    let first = (low - space - after).div_euclid(pitch) + 1;
    let last = (high + space + before + pitch - 1).div_euclid(pitch) - 1;
    (first, last)
}

/// Nodes and steps that other nets' shapes rule out for the net being routed.
pub struct Blockage {
    wire: BTreeSet<Node>,
    pad: BTreeSet<Node>,
    /// A step from a node to the next one along the layer's direction.
    step: BTreeSet<Node>,
}

impl Blockage {
    pub fn new(grid: &Grid, foreign: &[(usize, Rect)]) -> Blockage {
        let mut blockage = Blockage { wire: BTreeSet::new(), pad: BTreeSet::new(), step: BTreeSet::new() };
        for &(layer, rect) in foreign {
            if layer >= LAYERS {
                continue;
            }
            let rules = grid.layers[layer];
            let wide = (rect.x1 - rect.x0).min(rect.y1 - rect.y0) > rules.wide_width;
            let space = if wide { rules.wide_space } else { rules.space };
            let wire = rules.wire / 2;
            let pad = rules.pad / 2;

            // A wire square and a via pad at each node
            for (kind, half) in [(Kind::Wire, wire), (Kind::Pad, pad)] {
                let candidate = |x: i64, y: i64| {
                    Rect::new(x * grid.pitch_x - half, y * grid.pitch_y - half, x * grid.pitch_x + half, y * grid.pitch_y + half)
                };
                for (x, y) in near(grid, &rect, (half, half), (half, half), space) {
                    if conflict(&rect, &candidate(x, y), space) {
                        let node = Node::new(layer, x as i32, y as i32);
                        match kind {
                            Kind::Wire => blockage.wire.insert(node),
                            Kind::Pad => blockage.pad.insert(node),
                        };
                    }
                }
            }

            // The wire of a step from node i to node i + 1 spans one pitch
            let (along_x, across) = if rules.along_x { ((0, grid.pitch_x), (wire, wire)) } else { ((wire, wire), (0, grid.pitch_y)) };
            let step = |x: i64, y: i64| {
                Rect::new(x * grid.pitch_x - along_x.0, y * grid.pitch_y - across.0, x * grid.pitch_x + along_x.1, y * grid.pitch_y + across.1)
            };
            for (x, y) in near(grid, &rect, along_x, across, space) {
                if conflict(&rect, &step(x, y), space) {
                    blockage.step.insert(Node::new(layer, x as i32, y as i32));
                }
            }
        }
        blockage
    }

    pub fn wire_free(&self, node: Node) -> bool {
        !self.wire.contains(&node)
    }

    pub fn pad_free(&self, node: Node) -> bool {
        !self.pad.contains(&node)
    }

    /// The step between two neighbouring nodes on one layer.
    pub fn step_free(&self, a: Node, b: Node) -> bool {
        let first = if (a.x, a.y) <= (b.x, b.y) { a } else { b };
        !self.step.contains(&first)
    }
}

enum Kind {
    Wire,
    Pad,
}

/// Grid points whose candidate may come within `space` of the shape: the box of
/// blocked ranges in x and y, never narrower than the points that would touch it.
fn near(grid: &Grid, rect: &Rect, x_extent: (Nm, Nm), y_extent: (Nm, Nm), space: Nm) -> Vec<(i64, i64)> {
    let reach = space.max(1);
    let xs = blocked_range(rect.x0, rect.x1, x_extent.0, x_extent.1, reach, grid.pitch_x);
    let ys = blocked_range(rect.y0, rect.y1, y_extent.0, y_extent.1, reach, grid.pitch_y);
    let mut points = Vec::new();
    for x in xs.0..=xs.1 {
        for y in ys.0..=ys.1 {
            points.push((x, y));
        }
    }
    points
}

/// Two shapes conflict when they touch or overlap, or when their distance, measured
/// corner to corner as the kit's deck measures it, is under the space.
fn conflict(a: &Rect, b: &Rect, space: Nm) -> bool {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    if dx == 0 && dy == 0 {
        return true;
    }
    space > 0 && dx * dx + dy * dy < space * space
}
