// Grid router tests

use super::*;

const PITCH_X: Nm = 480;
const PITCH_Y: Nm = 420;
const M1_SPACE: Nm = 180;
const MN_SPACE: Nm = 210;
const PAD: Nm = 290;

/// A slice grid of 13 sites with the SG13G2 widths and spacings, in nm.
fn grid() -> Grid {
    let layer = |wire: Nm, space: Nm, wide_space: Nm, wide_width: Nm, along_x: bool| LayerRules {
        wire,
        pad: PAD,
        space,
        wide_space,
        wide_width,
        along_x,
    };
    Grid {
        columns: (1, 12),
        pitch_x: PITCH_X,
        pitch_y: PITCH_Y,
        layers: [
            layer(160, M1_SPACE, 220, 300, true),
            layer(200, MN_SPACE, 240, 390, false),
            layer(200, MN_SPACE, 240, 390, true),
        ],
        domain: Domain { rows: [(2, 16), (1, 17), (1, 17)], owned: Vec::new(), reserved: Vec::new() },
        via_cost: 2 * PITCH_Y,
        rip_up_limit: 8,
        expansion_limit: 200_000,
    }
}

fn node(layer: usize, x: i32, y: i32) -> Node {
    Node::new(layer, x, y)
}

fn net(name: &str, terminals: &[&[Node]]) -> Net {
    Net { name: name.into(), terminals: terminals.iter().map(|t| t.to_vec()).collect() }
}

/// A via pad of another net on one layer, centred on a grid node.
fn pad(layer: usize, x: i32, y: i32, net: &str) -> Obstacle {
    let (cx, cy) = (x as Nm * PITCH_X, y as Nm * PITCH_Y);
    let half = PAD / 2;
    Obstacle { layer, rect: Rect::new(cx - half, cy - half, cx + half, cy + half), net: Some(net.into()) }
}

fn routed(grid: &Grid, obstacles: &[Obstacle], nets: &[Net]) -> Solution {
    match route(grid, obstacles, nets) {
        Ok(solution) => solution,
        Err(error) => panic!("expected a routing, got: {}", error),
    }
}

fn describe(route: &Route) -> String {
    let steps: Vec<String> = route
        .steps
        .iter()
        .map(|step| match step {
            Step::Wire(a, b) => format!("{} to {},{}", a, b.x, b.y),
            Step::Via(lower) => format!("via at {}", lower),
        })
        .collect();
    format!("{}: {}", route.net, steps.join(", "))
}

// Blocked ranges

#[test]
fn a_shape_at_the_cell_edge_gives_a_negative_first_index() {
    // Block around the 0.60 um VSS rail centred on y = 0
    let (first, last) = blocked_range(-300, 300, 80, 80, 220, PITCH_Y);
    println!("  rail at y = 0 blocks Metal1 tracks {} to {}", first, last);
    assert_eq!((first, last), (-1, 1));

    // Block around a pad on the first column
    let (first, last) = blocked_range(-145, 145, 145, 145, MN_SPACE, PITCH_X);
    println!("  pad at x = 0 blocks Metal2 columns {} to {}", first, last);
    assert_eq!((first, last), (-1, 1));
}

#[test]
fn a_space_under_one_pitch_blocks_no_neighbour() {
    // Keep a Metal1 wire's neighbours free of a wire on track 5
    let (first, last) = blocked_range(2020, 2180, 80, 80, M1_SPACE, PITCH_Y);
    println!("  wire on track 5 blocks wires on tracks {} to {}", first, last);
    assert_eq!((first, last), (5, 5));

    // Shrink the shape to a point with a space one nm under the pitch
    for k in [-3, 0, 4] {
        let at = k * PITCH_Y;
        assert_eq!(blocked_range(at, at, 0, 0, PITCH_Y - 1, PITCH_Y), (k, k));
    }
}

#[test]
fn exactly_the_space_is_allowed_and_one_nm_less_is_blocked() {
    // Place pads on neighbouring tracks 130 nm apart, around track 5 and around track 0
    for (k, centre) in [(5, 5 * PITCH_Y), (0, 0)] {
        let (low, high) = (centre - PAD / 2, centre + PAD / 2);
        let gap = PITCH_Y - PAD;
        let at_limit = blocked_range(low, high, PAD / 2, PAD / 2, gap, PITCH_Y);
        let past_limit = blocked_range(low, high, PAD / 2, PAD / 2, gap + 1, PITCH_Y);
        println!("  pad on track {}: space {} nm blocks {:?}, {} nm blocks {:?}", k, gap, at_limit, gap + 1, past_limit);
        assert_eq!(at_limit, (k, k));
        assert_eq!(past_limit, (k - 1, k + 1));
    }

    // Repeat across Metal2 columns, where the gap is 190 nm
    let gap = PITCH_X - PAD;
    let (low, high) = (3 * PITCH_X - PAD / 2, 3 * PITCH_X + PAD / 2);
    assert_eq!(blocked_range(low, high, PAD / 2, PAD / 2, gap, PITCH_X), (3, 3));
    assert_eq!(blocked_range(low, high, PAD / 2, PAD / 2, gap + 1, PITCH_X), (2, 4));
}

// Single nets

#[test]
fn a_two_terminal_net_takes_the_shortest_path() {
    let grid = grid();
    let solution = routed(&grid, &[], &[net("A", &[&[node(0, 3, 5)], &[node(0, 9, 5)]])]);
    let route = &solution.routes[0];
    println!("  {}, {} nm", describe(route), route.length(&grid));
    assert_eq!(route.steps, vec![Step::Wire(node(0, 3, 5), node(0, 9, 5))]);
    assert_eq!(route.length(&grid), 6 * PITCH_X);
    assert_eq!(route.vias(), 0);
}

#[test]
fn a_net_across_two_layers_takes_one_via() {
    let grid = grid();
    let solution = routed(&grid, &[], &[net("A", &[&[node(0, 3, 5)], &[node(1, 3, 9)]])]);
    let route = &solution.routes[0];
    println!("  {}, {} nm", describe(route), route.length(&grid));
    assert_eq!(route.steps, vec![Step::Via(node(0, 3, 5)), Step::Wire(node(1, 3, 5), node(1, 3, 9))]);
    assert_eq!(route.length(&grid), 4 * PITCH_Y);
    assert_eq!(route.vias(), 1);
}

fn vias_of(route: &Route) -> Vec<Node> {
    route
        .steps
        .iter()
        .filter_map(|step| match step {
            Step::Via(lower) => Some(*lower),
            _ => None,
        })
        .collect()
}

/// Metal1 to Metal3 over one crossing, in both directions, where a stack would be shortest.
fn stack_candidates() -> [(Node, Node); 2] {
    [(node(0, 4, 6), node(2, 4, 6)), (node(2, 7, 9), node(0, 7, 9))]
}

#[test]
fn a_via_onto_metal2_is_never_followed_at_once_by_another() {
    let grid = grid();
    for (from, to) in stack_candidates() {
        let solution = routed(&grid, &[], &[net("A", &[&[from], &[to]])]);
        let route = &solution.routes[0];
        println!("  {}", describe(route));
        assert!(route.vias() >= 2, "Metal1 to Metal3 takes at least two vias");
        for pair in route.steps.windows(2) {
            let both_vias = matches!(pair, [Step::Via(_), Step::Via(_)]);
            assert!(!both_vias, "two vias in a row: {:?}", pair);
        }
    }
}

#[test]
fn metal2_never_stacks_a_via1_on_a_via2() {
    let grid = grid();
    for (from, to) in stack_candidates() {
        let solution = routed(&grid, &[], &[net("A", &[&[from], &[to]])]);
        let route = &solution.routes[0];
        println!("  {}", describe(route));
        let vias = vias_of(route);
        assert!(vias.len() >= 2, "Metal1 to Metal3 takes at least two vias");
        for via1 in vias.iter().filter(|v| v.layer == 0) {
            let stacked = vias.iter().any(|v| v.layer == 1 && (v.x, v.y) == (via1.x, via1.y));
            assert!(!stacked, "Via1 and Via2 stacked at {},{}", via1.x, via1.y);
        }
    }
}

// Net order

#[test]
fn nets_go_shortest_first_in_either_order() {
    let grid = grid();

    // Put the short net on the long net's straight path, and name the long net to sort first
    let long = net("A_LONG", &[&[node(0, 2, 5)], &[node(0, 11, 5)]]);
    let short = net("Z_SHORT", &[&[node(0, 5, 5)], &[node(0, 7, 5)]]);
    let forward = routed(&grid, &[], &[long.clone(), short.clone()]);
    let backward = routed(&grid, &[], &[short, long]);
    for route in &forward.routes {
        println!("  {}, {} nm, {} vias", describe(route), route.length(&grid), route.vias());
    }

    // Check the order, and that neither order needed a rip-up
    let order: Vec<&str> = forward.routes.iter().map(|r| r.net.as_str()).collect();
    assert_eq!(order, ["Z_SHORT", "A_LONG"]);
    assert_eq!(forward.routes[0].steps, vec![Step::Wire(node(0, 5, 5), node(0, 7, 5))]);
    assert_eq!((forward.rip_ups, backward.rip_ups), (0, 0));
    assert_eq!(forward.routes, backward.routes);
}

// Failures

#[test]
fn a_walled_in_net_is_unroutable_after_the_rip_up_limit() {
    let mut grid = grid();
    grid.rip_up_limit = 3;

    // Wall in the terminal at 9,8 with pads of another net on both sides and above
    let wall = [pad(0, 8, 8, "W"), pad(0, 10, 8, "W"), pad(1, 9, 8, "W")];
    let nets = [
        net("A", &[&[node(0, 4, 8)], &[node(0, 9, 8)]]),
        net("B", &[&[node(0, 2, 12)], &[node(0, 6, 12)]]),
    ];
    let error = route(&grid, &wall, &nets).unwrap_err();
    println!("  {}", error);
    assert_eq!(error, RouteError::Unroutable { net: "A".into(), rip_ups: 3 });
}

#[test]
fn a_small_expansion_limit_stops_with_the_net_named() {
    let mut grid = grid();
    grid.expansion_limit = 5;
    let nets = [net("LONG", &[&[node(0, 1, 2)], &[node(2, 12, 17)]])];
    let error = route(&grid, &[], &nets).unwrap_err();
    println!("  {}", error);
    match error {
        RouteError::Budget { net, expansions } => {
            assert_eq!(net, "LONG");
            assert_eq!(expansions, grid.expansion_limit + 1);
        }
        other => panic!("expected a budget error, got {:?}", other),
    }
}

#[test]
fn a_terminal_above_metal3_fails() {
    let grid = grid();
    for layer in [3, 7] {
        let bad = node(layer, 4, 6);
        let nets = [net("A", &[&[node(0, 2, 6)], &[node(0, 9, 6)]]), net("B", &[&[bad]])];
        let error = route(&grid, &[], &nets).unwrap_err();
        println!("  {}", error);
        assert_eq!(error, RouteError::Terminal { net: "B".into(), node: bad });
    }
}

// Corner-to-corner spacing

#[test]
fn a_diagonal_pad_is_allowed_and_a_straight_neighbour_is_not() {
    let grid = grid();
    let foreign = [pad(0, 5, 5, "B"), pad(1, 5, 5, "B")];
    let shapes: Vec<(usize, Rect)> = foreign.iter().map(|o| (o.layer, o.rect)).collect();
    let blockage = Blockage::new(&grid, &shapes);

    // Measure the diagonal gap corner to corner
    let (dx, dy) = (PITCH_X - PAD, PITCH_Y - PAD);
    let diagonal = ((dx * dx + dy * dy) as f64).sqrt();
    println!("  diagonal pads {:.0} nm apart, straight neighbours {} nm", diagonal, dy);
    assert!(diagonal >= M1_SPACE as f64 && dy < M1_SPACE);

    // Check Metal1 around the foreign pad
    for (x, y) in [(4, 4), (6, 4), (4, 6), (6, 6)] {
        assert!(blockage.pad_free(node(0, x, y)), "Metal1 pad at {},{} is one step diagonal", x, y);
    }
    for (x, y) in [(5, 4), (5, 6)] {
        assert!(!blockage.pad_free(node(0, x, y)), "Metal1 pad at {},{} is 130 nm from the foreign pad", x, y);
    }

    // Check Metal2, where the neighbouring columns are 190 nm away and break 210 nm
    for (x, y) in [(4, 4), (6, 4), (4, 6), (6, 6)] {
        assert!(blockage.pad_free(node(1, x, y)), "Metal2 pad at {},{} is one step diagonal", x, y);
    }
    for (x, y) in [(4, 5), (6, 5), (5, 4), (5, 6)] {
        assert!(!blockage.pad_free(node(1, x, y)), "Metal2 pad at {},{} is too close", x, y);
    }
}
