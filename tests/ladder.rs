//! The ideal split of every code, from the divider's own description taken as a network of
//! linear conductances: each enabled device is one siemens, each disabled one is open.

use raisize::blocks::divider::{DividerPair, MAX_BITS};
use raisize::circuit::Cell;

/// Whether a gate net is high when `side` carries `code`, or when it is disabled. The codes on
/// a disabled ladder's bit switches are low, as the logic that gates them sets them.
fn gate_high(cell: &Cell, net: usize, side: char, code: Option<u32>) -> bool {
    let name = &cell.nets[net];
    if name == "vdd" {
        return true;
    }
    if *name == format!("en{side}") {
        return code.is_some();
    }
    if *name == format!("en{side}_n") {
        return code.is_none();
    }
    let Some(rest) = name.strip_prefix(side) else {
        return false;
    };
    let (digits, complement) = match rest.strip_suffix("_n") {
        Some(d) => (d, true),
        None => (rest, false),
    };
    match digits.parse::<u32>() {
        Ok(bit) => (code.is_some_and(|code| (code >> bit) & 1 == 1)) != complement,
        Err(_) => false,
    }
}

/// Solves A x = b by Gaussian elimination with partial pivoting.
fn solve(mut a: Vec<Vec<f64>>, mut b: Vec<f64>) -> Vec<f64> {
    let n = b.len();
    for col in 0..n {
        let pivot = (col..n)
            .max_by(|&i, &j| a[i][col].abs().total_cmp(&a[j][col].abs()))
            .unwrap();
        assert!(a[pivot][col].abs() > 1e-12, "floating node in the ladder");
        a.swap(col, pivot);
        b.swap(col, pivot);
        for row in col + 1..n {
            let factor = a[row][col] / a[col][col];
            for k in col..n {
                a[row][k] -= factor * a[col][k];
            }
            b[row] -= factor * b[col];
        }
    }
    let mut x = vec![0.0; n];
    for row in (0..n).rev() {
        let tail: f64 = (row + 1..n).map(|k| a[row][k] * x[k]).sum();
        x[row] = (b[row] - tail) / a[row][row];
    }
    x
}

/// Current into sum and dump, both at ground, for 1 A into the ladder's input.
fn split(cell: &Cell, side: char, code: Option<u32>) -> (f64, f64) {
    let sum = cell.find_net("sum").unwrap();
    let dump = cell.find_net("dump").unwrap();
    let input = cell.find_net(&format!("{side}in")).unwrap();
    let on: Vec<(usize, usize)> = cell
        .devices
        .iter()
        .filter(|d| gate_high(cell, d.gate, side, code))
        .map(|d| (d.drain, d.source))
        .collect();

    // Nodes reached from the input through enabled devices, sum and dump aside.
    let mut nodes = vec![input];
    let mut grew = true;
    while grew {
        grew = false;
        for &(a, b) in &on {
            for (from, to) in [(a, b), (b, a)] {
                if nodes.contains(&from) && !nodes.contains(&to) && to != sum && to != dump {
                    nodes.push(to);
                    grew = true;
                }
            }
        }
    }
    let index = |net: usize| nodes.iter().position(|&n| n == net);
    let mut g = vec![vec![0.0; nodes.len()]; nodes.len()];
    for &(a, b) in &on {
        for (x, y) in [(a, b), (b, a)] {
            if let Some(i) = index(x) {
                g[i][i] += 1.0;
                if let Some(j) = index(y) {
                    g[i][j] -= 1.0;
                }
            }
        }
    }
    let mut current = vec![0.0; nodes.len()];
    current[0] = 1.0;
    let v = solve(g, current);

    let into = |rail: usize| -> f64 {
        on.iter()
            .map(|&(a, b)| match (index(a), index(b)) {
                (Some(i), None) if b == rail => v[i],
                (None, Some(j)) if a == rail => v[j],
                _ => 0.0,
            })
            .sum()
    };
    (into(sum), into(dump))
}

#[test]
fn every_code_splits_as_b_plus_one_over_two_to_the_n() {
    for bits in 1..=MAX_BITS {
        let cell = DividerPair::new(bits, 10e-6).unwrap().build().unwrap();
        for side in ['a', 'b'] {
            for code in 0..(1u32 << bits) {
                let (to_sum, to_dump) = split(&cell, side, Some(code));
                let ideal = (code + 1) as f64 / (1u32 << bits) as f64;
                assert!(
                    (to_sum - ideal).abs() < 1e-9,
                    "{bits} bits, {side} code {code}: {to_sum} against {ideal}"
                );
                assert!(
                    (to_sum + to_dump - 1.0).abs() < 1e-9,
                    "{bits} bits, {side} code {code}: current lost"
                );
            }
        }
    }
}

#[test]
fn a_swapped_switch_changes_the_split() {
    let mut cell = DividerPair::new(3, 10e-6).unwrap().build().unwrap();
    let switch = cell.devices.iter().position(|d| d.name == "XA_W2S").unwrap();
    let dump = cell.find_net("dump").unwrap();
    cell.devices[switch].source = dump;
    let (to_sum, _) = split(&cell, 'a', Some(7));
    assert!((to_sum - 0.5).abs() < 1e-9, "{to_sum}");
}

#[test]
fn a_disabled_ladder_sends_everything_to_dump() {
    for bits in 1..=MAX_BITS {
        let cell = DividerPair::new(bits, 10e-6).unwrap().build().unwrap();
        for side in ['a', 'b'] {
            let (to_sum, to_dump) = split(&cell, side, None);
            assert!(to_sum.abs() < 1e-9, "{bits} bits, {side}: {to_sum} to sum");
            assert!((to_dump - 1.0).abs() < 1e-9, "{bits} bits, {side}: {to_dump} to dump");
        }
    }
}

#[test]
fn every_ladder_gate_is_at_vdd() {
    let cell = DividerPair::new(3, 10e-6).unwrap().build().unwrap();
    let vdd = cell.find_net("vdd").unwrap();
    for device in cell.devices.iter().filter(|d| !d.is_dummy()) {
        let switch = device.name.contains("_W");
        assert_eq!(device.gate == vdd, !switch, "{}", device.name);
    }
}
