//! Grid router
//!
//! A* search on the slice grid: Metal1 and Metal3 run along x, Metal2 along y, and
//! Via1 and Via2 sit at crossings. Every shape of another net blocks the grid points
//! and steps that would come closer to it than the layer's spacing rule.

use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};
use std::fmt;

mod blocking;

pub use blocking::{blocked_range, Blockage};

pub use zrs_rules::{Nm, Rect};

/// Routing layers, from the bottom.
pub const LAYERS: usize = 3;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Node {
    pub layer: usize,
    pub x: i32,
    pub y: i32,
}

impl Node {
    pub fn new(layer: usize, x: i32, y: i32) -> Node {
        Node { layer, x, y }
    }
}

impl fmt::Display for Node {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "Metal{} {},{}", self.layer + 1, self.x, self.y)
    }
}

/// Widths and spacing of one routing layer, from the kit's rules.
#[derive(Debug, Clone, Copy)]
pub struct LayerRules {
    pub wire: Nm,
    pub pad: Nm,
    pub space: Nm,
    pub wide_space: Nm,
    pub wide_width: Nm,
    /// Runs along x (Metal1, Metal3) or along y (Metal2).
    pub along_x: bool,
}

/// Which rows a layer may use, and which rows belong to one net only.
#[derive(Debug, Clone)]
pub struct Domain {
    pub rows: [(i32, i32); LAYERS],
    /// (layer, row, net): a row beyond the layer's rows that only that net may use,
    /// and only to drop a via (a rail's own row, where a wire would run beside the rail).
    pub owned: Vec<(usize, i32, String)>,
    /// (layer, row, net): a row inside the layer's rows kept for that net.
    pub reserved: Vec<(usize, i32, String)>,
}

#[derive(Debug, Clone)]
pub struct Grid {
    pub columns: (i32, i32),
    pub pitch_x: Nm,
    pub pitch_y: Nm,
    pub layers: [LayerRules; LAYERS],
    pub domain: Domain,
    pub via_cost: Nm,
    pub rip_up_limit: usize,
    pub expansion_limit: u64,
}

#[derive(Debug, Clone)]
pub struct Obstacle {
    pub layer: usize,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A net and its terminals; each terminal is a set of grid nodes already joined.
#[derive(Debug, Clone)]
pub struct Net {
    pub name: String,
    pub terminals: Vec<Vec<Node>>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Step {
    Wire(Node, Node),
    Via(Node),
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Route {
    pub net: String,
    pub steps: Vec<Step>,
}

impl Route {
    /// Wire length in nm, vias not counted.
    pub fn length(&self, grid: &Grid) -> Nm {
        self.steps
            .iter()
            .map(|step| match step {
                Step::Wire(a, b) => {
                    (a.x - b.x).abs() as Nm * grid.pitch_x + (a.y - b.y).abs() as Nm * grid.pitch_y
                }
                Step::Via(_) => 0,
            })
            .sum()
    }

    pub fn vias(&self) -> usize {
        self.steps.iter().filter(|s| matches!(s, Step::Via(_))).count()
    }
}

#[derive(Debug, Clone)]
pub struct Solution {
    pub routes: Vec<Route>,
    pub expansions: u64,
    pub rip_ups: usize,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RouteError {
    Unroutable { net: String, rip_ups: usize },
    Budget { net: String, expansions: u64 },
    Terminal { net: String, node: Node },
}

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            RouteError::Unroutable { net, rip_ups } => {
                write!(f, "net {} cannot be routed (after {} rip-ups)", net, rip_ups)
            }
            RouteError::Budget { net, expansions } => {
                write!(f, "net {} stopped after {} node expansions, past the limit", net, expansions)
            }
            RouteError::Terminal { net, node } => {
                write!(f, "net {} has a terminal off the grid at {}", net, node)
            }
        }
    }
}

impl std::error::Error for RouteError {}

impl Grid {
    fn in_domain(&self, node: Node, net: &str) -> bool {
        if node.x < self.columns.0 || node.x > self.columns.1 {
            return false;
        }
        let (low, high) = self.domain.rows[node.layer];
        let owned = self.domain.owned.iter().any(|(l, row, owner)| *l == node.layer && *row == node.y && owner == net);
        if owned {
            return true;
        }
        if node.y < low || node.y > high {
            return false;
        }
        !self.domain.reserved.iter().any(|(l, row, owner)| *l == node.layer && *row == node.y && owner != net)
    }

    fn via_only(&self, node: Node) -> bool {
        self.domain.owned.iter().any(|(l, row, _)| *l == node.layer && *row == node.y)
    }

    fn point(&self, node: Node) -> (Nm, Nm) {
        (node.x as Nm * self.pitch_x, node.y as Nm * self.pitch_y)
    }

    /// Shapes a route draws: a wire square at every node it passes, a bar for every
    /// step, and a pad at each via on both layers.
    pub fn shapes(&self, route: &Route) -> Vec<(usize, Rect)> {
        let mut shapes = Vec::new();
        for step in &route.steps {
            match *step {
                Step::Wire(a, b) => {
                    let half = self.layers[a.layer].wire / 2;
                    let (xa, ya) = self.point(a);
                    let (xb, yb) = self.point(b);
                    shapes.push((a.layer, Rect::new(xa.min(xb) - half, ya.min(yb) - half, xa.max(xb) + half, ya.max(yb) + half)));
                }
                Step::Via(lower) => {
                    let (x, y) = self.point(lower);
                    for layer in [lower.layer, lower.layer + 1] {
                        let half = self.layers[layer].pad / 2;
                        shapes.push((layer, Rect::new(x - half, y - half, x + half, y + half)));
                    }
                }
            }
        }
        shapes
    }
}

/// Least Manhattan distance between two terminals, in nm.
fn gap(grid: &Grid, a: &[Node], b: &[Node]) -> Nm {
    let mut best = Nm::MAX;
    for p in a {
        for q in b {
            let d = (p.x - q.x).abs() as Nm * grid.pitch_x + (p.y - q.y).abs() as Nm * grid.pitch_y;
            best = best.min(d);
        }
    }
    best
}

/// Length of a spanning tree over a net's terminals, the estimate that orders nets.
pub fn estimate(grid: &Grid, net: &Net) -> Nm {
    let count = net.terminals.len();
    if count < 2 {
        return 0;
    }
    let mut joined = vec![false; count];
    let mut best = vec![Nm::MAX; count];
    joined[0] = true;
    for k in 1..count {
        best[k] = gap(grid, &net.terminals[0], &net.terminals[k]);
    }
    let mut total = 0;
    for _ in 1..count {
        let next = (0..count).filter(|k| !joined[*k]).min_by_key(|k| (best[*k], *k)).unwrap();
        joined[next] = true;
        total += best[next];
        for k in 0..count {
            if !joined[k] {
                best[k] = best[k].min(gap(grid, &net.terminals[next], &net.terminals[k]));
            }
        }
    }
    total
}

/// Route every net with two or more terminals. Nets go shortest first; when one
/// fails, it moves to the front and every route is torn up and tried again.
pub fn route(grid: &Grid, obstacles: &[Obstacle], nets: &[Net]) -> Result<Solution, RouteError> {
    for net in nets {
        for terminal in &net.terminals {
            for node in terminal {
                if node.layer >= LAYERS {
                    return Err(RouteError::Terminal { net: net.name.clone(), node: *node });
                }
            }
        }
    }
    let mut order: Vec<&Net> = nets.iter().filter(|n| n.terminals.len() >= 2).collect();
    order.sort_by_key(|net| (estimate(grid, net), net.name.clone()));

    let mut expansions = 0;
    let mut rip_ups = 0;
    loop {
        let mut routes: Vec<Route> = Vec::new();
        let mut failed = None;
        for net in &order {
            match route_net(grid, obstacles, &routes, net, &mut expansions)? {
                Some(route) => routes.push(route),
                None => {
                    failed = Some(net.name.clone());
                    break;
                }
            }
        }
        let Some(name) = failed else {
            return Ok(Solution { routes, expansions, rip_ups });
        };
        if rip_ups >= grid.rip_up_limit {
            return Err(RouteError::Unroutable { net: name, rip_ups });
        }
        rip_ups += 1;
        let index = order.iter().position(|n| n.name == name).unwrap();
        let net = order.remove(index);
        order.insert(0, net);
    }
}

/// Search state: a node and the position along its track of the via by which the
/// path came onto that track. A via at that same position would leave a lone pad
/// under the minimum area (or stack Via1 and Via2), so it is refused however the
/// path got back there.
type State = (Node, Option<i32>);

fn route_net(
    grid: &Grid,
    obstacles: &[Obstacle],
    routes: &[Route],
    net: &Net,
    expansions: &mut u64,
) -> Result<Option<Route>, RouteError> {
    // Foreign shapes: fixed obstacles and routes already placed
    let mut foreign: Vec<(usize, Rect)> = obstacles
        .iter()
        .filter(|o| o.net.as_deref() != Some(net.name.as_str()))
        .map(|o| (o.layer, o.rect))
        .collect();
    for other in routes {
        foreign.extend(grid.shapes(other));
    }
    let blockage = Blockage::new(grid, &foreign);

    let mut tree: BTreeSet<Node> = net.terminals[0].iter().copied().collect();
    let mut pending: Vec<usize> = (1..net.terminals.len()).collect();
    let mut steps = Vec::new();

    while !pending.is_empty() {
        let targets: BTreeMap<Node, usize> = pending
            .iter()
            .flat_map(|&k| net.terminals[k].iter().map(move |n| (*n, k)))
            .collect();
        let Some((path, reached)) = search(grid, &blockage, &net.name, &tree, &targets, expansions)? else {
            return Ok(None);
        };
        for pair in path.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            if a.layer == b.layer {
                steps.push(Step::Wire(a, b));
            } else {
                steps.push(Step::Via(if a.layer < b.layer { a } else { b }));
            }
            tree.insert(b);
        }
        tree.extend(net.terminals[reached].iter().copied());
        pending.retain(|k| *k != reached);
    }
    Ok(Some(Route { net: net.name.clone(), steps: merge(steps) }))
}

/// Join wire steps that continue in a line.
fn merge(steps: Vec<Step>) -> Vec<Step> {
    let mut merged: Vec<Step> = Vec::new();
    for step in steps {
        if let (Some(Step::Wire(a, b)), Step::Wire(c, d)) = (merged.last().cloned(), &step) {
            let straight = a.layer == c.layer && b == *c && ((a.x == d.x && a.y != d.y) || (a.y == d.y && a.x != d.x));
            if straight {
                *merged.last_mut().unwrap() = Step::Wire(a, *d);
                continue;
            }
        }
        merged.push(step);
    }
    merged
}

fn search(
    grid: &Grid,
    blockage: &Blockage,
    net: &str,
    tree: &BTreeSet<Node>,
    targets: &BTreeMap<Node, usize>,
    expansions: &mut u64,
) -> Result<Option<(Vec<Node>, usize)>, RouteError> {
    let heuristic = |node: Node| -> Nm {
        targets
            .keys()
            .map(|t| (t.x - node.x).abs() as Nm * grid.pitch_x + (t.y - node.y).abs() as Nm * grid.pitch_y)
            .min()
            .unwrap_or(0)
    };
    let mut best: BTreeMap<State, Nm> = BTreeMap::new();
    let mut parent: BTreeMap<State, State> = BTreeMap::new();
    let mut queue = BinaryHeap::new();
    let mut order: u64 = 0;
    for node in tree {
        let state = (*node, None);
        best.insert(state, 0);
        queue.push(Reverse((heuristic(*node), order, state)));
        order += 1;
    }

    while let Some(Reverse((_, _, state))) = queue.pop() {
        let (node, _) = state;
        let cost = best[&state];
        if let Some(&terminal) = targets.get(&node) {
            if !tree.contains(&node) {
                let mut path = vec![node];
                let mut current = state;
                while let Some(previous) = parent.get(&current) {
                    path.push(previous.0);
                    current = *previous;
                }
                path.reverse();
                return Ok(Some((path, terminal)));
            }
        }
        *expansions += 1;
        if *expansions > grid.expansion_limit {
            return Err(RouteError::Budget { net: net.into(), expansions: *expansions });
        }
        for (next, step_cost) in neighbours(grid, blockage, net, state, targets) {
            let total = cost + step_cost;
            if best.get(&next).map_or(true, |&known| total < known) {
                best.insert(next, total);
                parent.insert(next, state);
                queue.push(Reverse((total + heuristic(next.0), order, next)));
                order += 1;
            }
        }
    }
    Ok(None)
}

fn neighbours(
    grid: &Grid,
    blockage: &Blockage,
    net: &str,
    (node, entry): State,
    targets: &BTreeMap<Node, usize>,
) -> Vec<(State, Nm)> {
    let mut found = Vec::new();
    let rules = &grid.layers[node.layer];

    // Along the layer's direction
    let moves: [(i32, i32); 2] = if rules.along_x { [(-1, 0), (1, 0)] } else { [(0, -1), (0, 1)] };
    for (dx, dy) in moves {
        let next = Node::new(node.layer, node.x + dx, node.y + dy);
        if !grid.in_domain(next, net) || grid.via_only(node) || grid.via_only(next) {
            continue;
        }
        let endpoint_free = blockage.wire_free(next) || targets.contains_key(&next);
        if endpoint_free && blockage.step_free(node, next) {
            let cost = if rules.along_x { grid.pitch_x } else { grid.pitch_y };
            found.push(((next, entry), cost));
        }
    }

    // Up and down through a via
    for other in [node.layer.wrapping_sub(1), node.layer + 1] {
        if other >= LAYERS {
            continue;
        }
        let next = Node::new(other, node.x, node.y);
        if !grid.in_domain(next, net) || !grid.in_domain(node, net) {
            continue;
        }
        let along = |n: Node| if grid.layers[n.layer].along_x { n.x } else { n.y };
        if entry == Some(along(node)) {
            continue;
        }
        if blockage.pad_free(node) && blockage.pad_free(next) {
            found.push(((next, Some(along(next))), grid.via_cost));
        }
    }
    found
}

#[cfg(test)]
mod tests;
