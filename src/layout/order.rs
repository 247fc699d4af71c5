// ---------------------------------------------------------------------------
// order.rs: one gate order for both networks
// ---------------------------------------------------------------------------

use super::types::{row_index, Column, Finger, Gates, Measure};
use crate::error::{Error, Result};
use crate::netlist::{port_role, Cell, PortRole};
use std::collections::BTreeMap;

// Columns a stage may hold before its orders are too many to try
pub const MOST_COLUMNS: usize = 8;

// Optimal orders kept for each stage when the stages are joined
const KEPT_PER_STAGE: usize = 8;

// Stage joins tried before the kept orders are cut down
const MOST_JOINS: usize = 8192;

// Orders of the fewest breaks handed on for placement and routing, best first
pub const MOST_CANDIDATES: usize = 8;

#[derive(Debug, Clone)]
pub struct Ordering {
    pub candidates: Vec<Vec<Column>>,
    pub minimum: usize,
    pub largest_stage: usize,
    pub orders_tried: usize,
}

// One row of a stage in gate order: the finger index at each column, if any
type Row = Vec<Option<usize>>;

#[derive(Debug, Clone)]
struct Candidate {
    gates: Vec<Gates>,
    rows: [Row; 2],
}


// ---------------------------------------------------------------------------
// Breaks
// ---------------------------------------------------------------------------

// Breaks as the placement draws them, each finger turned as given: a column is a break where a finger does not
// share its left contact with the previous finger of its row, which then starts a new island of diffusion. Such a
// row pushes the whole column right when its previous finger lies in the column before, or one further, so that no
// row shares there; either way the column counts once. A split column costs width, not breaks.
fn step(index: usize, left: [Option<&str>; 2], previous: [Option<(usize, &str)>; 2]) -> usize {
    for row in 0..2 {
        let (Some(left), Some((position, right))) = (left[row], previous[row]) else { continue };
        if !(position + 1 == index && right == left) {
            return 1;
        }
    }
    0
}

fn ends(finger: &Finger, turn: usize) -> (&str, &str) {
    if turn == 1 {
        (&finger.drain, &finger.source)
    } else {
        (&finger.source, &finger.drain)
    }
}

// Contacts that a column's fingers add on output nets: each right end, and each left end that the previous
// finger of its row does not share. Each row gives its left net, its turn and whether source and drain are outputs.
fn output_contacts(index: usize, left: [Option<&str>; 2], turns: [usize; 2], is_output: [[bool; 2]; 2], previous: [Option<(usize, &str)>; 2]) -> usize {
    let mut count = 0;
    for row in 0..2 {
        let Some(left) = left[row] else { continue };
        let [source, drain] = is_output[row];
        let (left_output, right_output) = if turns[row] == 1 { (drain, source) } else { (source, drain) };
        let shared = matches!(previous[row], Some((position, net)) if position + 1 == index && net == left);
        count += usize::from(left_output && !shared) + usize::from(right_output);
    }
    count
}

// Fewest breaks over both rows in one column order, each finger turned either way, and among those the fewest
// contacts on output nets, because an output drain at both ends of a parallel network doubles its junction area.
// Returns the breaks, the output contacts and, for each row, which fingers are turned (drain on the left). Ties
// keep the source on the left.
pub fn orient(rows: [&[Option<&Finger>]; 2], outputs: &[String]) -> (usize, usize, [Vec<bool>; 2]) {
    let touches = |finger: &Option<&Finger>| finger.is_some_and(|finger| outputs.contains(&finger.source) || outputs.contains(&finger.drain));
    if rows.iter().any(|row| row.iter().any(touches)) {
        turns::<true>(rows, outputs)
    } else {
        turns::<false>(rows, outputs)
    }
}

// The search of `orient`, with the output contacts counted or, where no finger touches an output, left out of the
// inner loop
fn turns<const COUNT_OUTPUTS: bool>(rows: [&[Option<&Finger>]; 2], outputs: &[String]) -> (usize, usize, [Vec<bool>; 2]) {
    const NONE: usize = usize::MAX;
    let count = rows[0].len();
    // a break outweighs every output contact that the columns can add, four at most per column
    let weight = 4 * count + 1;
    // state: the turn of the last finger of each row, as p + 2 n
    let mut cost = vec![[NONE; 4]; count + 1];
    let mut back = vec![[0usize; 4]; count + 1];
    cost[0][0] = 0;
    let mut last: [Option<usize>; 2] = [None, None];
    for index in 0..count {
        let is_output = if COUNT_OUTPUTS {
            [0, 1].map(|row| rows[row][index].map_or([false; 2], |finger| [&finger.source, &finger.drain].map(|net| outputs.contains(net))))
        } else {
            [[false; 2]; 2]
        };
        for state in 0..4 {
            if cost[index][state] == NONE {
                continue;
            }
            let turns_before = [state & 1, state >> 1];
            let previous = [0, 1].map(|row| last[row].map(|position: usize| (position, ends(rows[row][position].unwrap(), turns_before[row]).1)));
            for turn_p in 0..if rows[0][index].is_some() { 2 } else { 1 } {
                for turn_n in 0..if rows[1][index].is_some() { 2 } else { 1 } {
                    let turns = [turn_p, turn_n];
                    let left = [0, 1].map(|row| rows[row][index].map(|finger| ends(finger, turns[row]).0));
                    let mut spent = cost[index][state] + weight * step(index, left, previous);
                    if COUNT_OUTPUTS {
                        spent += output_contacts(index, left, turns, is_output, previous);
                    }
                    let next = [0, 1].map(|row| if rows[row][index].is_some() { turns[row] } else { turns_before[row] });
                    let next_state = next[0] + 2 * next[1];
                    if spent < cost[index + 1][next_state] {
                        cost[index + 1][next_state] = spent;
                        back[index + 1][next_state] = state;
                    }
                }
            }
        }
        for row in 0..2 {
            if rows[row][index].is_some() {
                last[row] = Some(index);
            }
        }
    }
    let mut state = (0..4).min_by_key(|&state| (cost[count][state], state)).unwrap();
    let (breaks, contacts) = (cost[count][state] / weight, cost[count][state] % weight);
    let mut turned = [vec![false; count], vec![false; count]];
    for index in (0..count).rev() {
        for row in 0..2 {
            if rows[row][index].is_some() {
                turned[row][index] = (state >> row) & 1 == 1;
            }
        }
        state = back[index + 1][state];
    }
    (breaks, contacts, turned)
}

// ---------------------------------------------------------------------------
// Search within a stage
// ---------------------------------------------------------------------------

// Every distinct order of a multiset, in lexicographic order
fn orders_of<T: Ord + Clone>(labels: &[T]) -> Vec<Vec<T>> {
    let mut current = labels.to_vec();
    current.sort();
    let mut all = vec![current.clone()];
    loop {
        let Some(pivot) = (0..current.len().saturating_sub(1)).rev().find(|&i| current[i] < current[i + 1]) else { break };
        let successor = (pivot + 1..current.len()).rev().find(|&j| current[j] > current[pivot]).unwrap();
        current.swap(pivot, successor);
        current[pivot + 1..].reverse();
        all.push(current.clone());
    }
    all
}

// Every placing of a row's fingers into the columns of their gate, at most one finger to a column
fn placings(gates: &[Gates], row: usize, fingers: &[Finger]) -> Vec<Row> {
    let mut placings = vec![vec![None; gates.len()]];
    for (index, finger) in fingers.iter().enumerate() {
        let mut next = Vec::new();
        for placing in &placings {
            for column in 0..gates.len() {
                if gates[column][row].as_deref() == Some(finger.gate.as_str()) && placing[column].is_none() {
                    // fingers alike in every net and size go in column order only
                    let twin_after = placing[column + 1..]
                        .iter()
                        .flatten()
                        .any(|&other: &usize| other < index && same_shape(&fingers[other], finger));
                    if twin_after {
                        continue;
                    }
                    let mut extended = placing.clone();
                    extended[column] = Some(index);
                    next.push(extended);
                }
            }
        }
        placings = next;
    }
    placings
}

fn same_shape(a: &Finger, b: &Finger) -> bool {
    a.drain == b.drain && a.source == b.source && a.gate == b.gate && a.width_nm == b.width_nm && a.length_nm == b.length_nm
}

fn row_fingers<'a>(row: &Row, fingers: &'a [Finger]) -> Vec<Option<&'a Finger>> {
    row.iter().map(|slot| slot.map(|index| &fingers[index])).collect()
}

// Most pairings of lone p and n fingers into split columns that a stage tries
const MOST_PAIRINGS: usize = 64;

// The column sets of a stage: its shared columns, and its lone p and n fingers either alone or paired into split
// columns, every pairing of every size up to a bound.
fn column_sets(shared: &[Gates], lone: &[Vec<String>; 2]) -> Vec<Vec<Gates>> {
    let mut sets: Vec<Vec<Gates>> = Vec::new();
    fn pair(p: &[String], n: &[String], taken: &mut Vec<bool>, index: usize, chosen: &mut Vec<Gates>, out: &mut Vec<Vec<Gates>>) {
        if out.len() >= MOST_PAIRINGS {
            return;
        }
        if index == p.len() {
            let mut set = chosen.clone();
            for (position, gate) in n.iter().enumerate() {
                if !taken[position] {
                    set.push([None, Some(gate.clone())]);
                }
            }
            set.sort();
            if !out.contains(&set) {
                out.push(set);
            }
            return;
        }
        chosen.push([Some(p[index].clone()), None]);
        pair(p, n, taken, index + 1, chosen, out);
        chosen.pop();
        for position in 0..n.len() {
            if taken[position] || p[index] == n[position] {
                continue;
            }
            taken[position] = true;
            chosen.push([Some(p[index].clone()), Some(n[position].clone())]);
            pair(p, n, taken, index + 1, chosen, out);
            chosen.pop();
            taken[position] = false;
        }
    }
    let mut taken = vec![false; lone[1].len()];
    pair(&lone[0], &lone[1], &mut taken, 0, &mut shared.to_vec(), &mut sets);
    sets
}

// The orders of one stage with the fewest breaks, and that number
fn search_stage(fingers: &[[Vec<Finger>; 2]], stage: usize, outputs: &[String]) -> Result<(usize, Vec<Candidate>, usize)> {
    let rows = &fingers[stage];
    let counts = gate_counts(rows.iter().flatten());
    let mut shared: Vec<Gates> = Vec::new();
    let mut lone: [Vec<String>; 2] = [Vec::new(), Vec::new()];
    for (gate, [p, n]) in &counts {
        for _ in 0..(*p).min(*n) {
            shared.push([Some(gate.to_string()), Some(gate.to_string())]);
        }
        for _ in *n..*p {
            lone[0].push(gate.to_string());
        }
        for _ in *p..*n {
            lone[1].push(gate.to_string());
        }
    }
    let choices = column_sets(&shared, &lone);
    let least_columns = choices.iter().map(Vec::len).min().unwrap_or(0);
    if least_columns > MOST_COLUMNS {
        let names: Vec<&str> = rows.iter().flatten().map(|finger| finger.device.as_str()).collect();
        return Err(Error::new(format!(
            "a stage of {} columns ({}) is more than the {} that the ordering step searches",
            least_columns,
            names.join(" "),
            MOST_COLUMNS
        )));
    }

    let mut best = (usize::MAX, usize::MAX);
    let mut kept: Vec<Candidate> = Vec::new();
    let mut tried = 0;
    for labels in choices.iter().filter(|labels| labels.len() <= MOST_COLUMNS) {
        for gates in orders_of(labels) {
            let mut total = (usize::MAX, usize::MAX);
            let mut chosen: [Row; 2] = [Vec::new(), Vec::new()];
            let p_placings = placings(&gates, 0, &rows[0]);
            let n_placings = placings(&gates, 1, &rows[1]);
            for p_placing in &p_placings {
                for n_placing in &n_placings {
                    tried += 1;
                    let (breaks, contacts, _) = orient([&row_fingers(p_placing, &rows[0]), &row_fingers(n_placing, &rows[1])], outputs);
                    if (breaks, contacts) < total {
                        total = (breaks, contacts);
                        chosen = [p_placing.clone(), n_placing.clone()];
                    }
                }
            }
            // fewer columns draw a narrower stage at equal breaks, as a split column does
            let score = (total.0, gates.len());
            if score < best {
                best = score;
                kept.clear();
            }
            if score == best && kept.len() < KEPT_PER_STAGE {
                kept.push(Candidate { gates, rows: chosen });
            }
        }
    }
    Ok((best.0, kept, tried))
}

// ---------------------------------------------------------------------------
// Stages joined
// ---------------------------------------------------------------------------

fn permutations(count: usize) -> Vec<Vec<usize>> {
    let labels: Vec<String> = (0..count).map(|index| format!("{:04}", index)).collect();
    orders_of(&labels).into_iter().map(|order| order.iter().map(|label| label.parse().unwrap()).collect()).collect()
}

// Fingers of each stage, p row first; the column orders with the fewest breaks over the whole cell, the stage
// orders and each stage's best orders all tried. They are ranked by the fewest breaks, then the narrowest cell that
// `measure` draws, then the shortest summed span of the nets, and then by the order in which they were tried; the
// best MOST_CANDIDATES are kept.
pub fn order(stages: &[[Vec<Finger>; 2]], outputs: &[String], measure: &dyn Fn(&[Column]) -> Result<Measure>) -> Result<Ordering> {
    let mut found = Vec::new();
    let mut largest = 0;
    let mut tried = 0;
    for stage in 0..stages.len() {
        let (_, mut kept, count) = search_stage(stages, stage, outputs)?;
        tried += count;
        largest = largest.max(kept.first().map_or(0, |candidate| candidate.gates.len()));
        kept.truncate(KEPT_PER_STAGE);
        found.push(kept);
    }
    let stage_orders = stage_orders(stages.len())?;
    while stage_orders.len() * found.iter().map(Vec::len).product::<usize>() > MOST_JOINS {
        let widest = (0..found.len()).max_by_key(|&stage| found[stage].len()).unwrap();
        let keep = found[widest].len() - 1;
        found[widest].truncate(keep);
    }

    // ranked by breaks, then as measured, then by the order tried
    let mut best: Vec<(Rank, Vec<Column>)> = Vec::new();
    let mut sequence = 0;
    for stage_order in &stage_orders {
        let mut choice = vec![0usize; stages.len()];
        loop {
            let columns = join(stages, &found, stage_order, &choice, outputs);
            let breaks = columns_breaks(&columns);
            if best.first().map_or(true, |((least, ..), _)| breaks <= *least) {
                keep_best(&mut best, ((breaks, measure(&columns)?, sequence), columns));
            }
            sequence += 1;
            if !advance(&mut choice, &found) {
                break;
            }
        }
    }
    let minimum = best.first().map(|((least, ..), _)| *least).ok_or_else(|| Error::new("no stage to order"))?;
    let candidates = best.into_iter().filter(|((breaks, ..), _)| *breaks == minimum).map(|(_, columns)| columns).collect();
    Ok(Ordering { candidates, minimum, largest_stage: largest, orders_tried: tried })
}

// Every order of the stages, refused where there are more than the joins allow
fn stage_orders(count: usize) -> Result<Vec<Vec<usize>>> {
    let orders: usize = (1..=count).product();
    if orders > MOST_JOINS {
        return Err(Error::new(format!("{} stages have {} orders, more than the {} joins that the ordering step tries", count, orders, MOST_JOINS)));
    }
    Ok(permutations(count))
}

// Breaks, the placement's measure and the order in which a join was tried
type Rank = (usize, Measure, usize);

// The ranked list keeps its best MOST_CANDIDATES distinct column lists.
fn keep_best(best: &mut Vec<(Rank, Vec<Column>)>, entry: (Rank, Vec<Column>)) {
    if best.iter().any(|(_, columns)| *columns == entry.1) {
        return;
    }
    let position = best.iter().position(|(key, _)| entry.0 < *key).unwrap_or(best.len());
    if position < MOST_CANDIDATES {
        best.insert(position, entry);
        best.truncate(MOST_CANDIDATES);
    }
}

fn advance(choice: &mut [usize], found: &[Vec<Candidate>]) -> bool {
    for stage in (0..choice.len()).rev() {
        if choice[stage] + 1 < found[stage].len() {
            choice[stage] += 1;
            return true;
        }
        choice[stage] = 0;
    }
    false
}

// The stages' chosen orders one after the other, every finger turned as the whole row is best served
fn join(stages: &[[Vec<Finger>; 2]], found: &[Vec<Candidate>], stage_order: &[usize], choice: &[usize], outputs: &[String]) -> Vec<Column> {
    let mut gates: Vec<Gates> = Vec::new();
    let mut rows: [Vec<Option<&Finger>>; 2] = [Vec::new(), Vec::new()];
    for &stage in stage_order {
        let candidate = &found[stage][choice[stage]];
        gates.extend(candidate.gates.iter().cloned());
        for row in 0..2 {
            rows[row].extend(row_fingers(&candidate.rows[row], &stages[stage][row]));
        }
    }
    let (_, _, turned) = orient([&rows[0], &rows[1]], outputs);
    let oriented = |row: usize, index: usize| {
        rows[row][index].map(|finger| {
            let mut finger = finger.clone();
            if turned[row][index] {
                std::mem::swap(&mut finger.drain, &mut finger.source);
            }
            finger
        })
    };
    (0..gates.len()).map(|index| Column { gates: gates[index].clone(), p: oriented(0, index), n: oriented(1, index) }).collect()
}

// Breaks of oriented columns, counted as the placement counts them
pub fn columns_breaks(columns: &[Column]) -> usize {
    let mut breaks = 0;
    let mut last: [Option<(usize, &str)>; 2] = [None, None];
    for (index, column) in columns.iter().enumerate() {
        let fingers = [&column.p, &column.n];
        let left = fingers.map(|finger| finger.as_ref().map(|finger| finger.source.as_str()));
        breaks += step(index, left, last);
        for row in 0..2 {
            if let Some(finger) = fingers[row] {
                last[row] = Some((index, finger.drain.as_str()));
            }
        }
    }
    breaks
}

// Fingers of a stage grouped into rows, each list in the order given
pub fn rows(fingers: Vec<Finger>) -> [Vec<Finger>; 2] {
    let mut rows: [Vec<Finger>; 2] = [Vec::new(), Vec::new()];
    for finger in fingers {
        rows[row_index(finger.polarity)].push(finger);
    }
    rows
}

// ---------------------------------------------------------------------------
// Stages of a cell
// ---------------------------------------------------------------------------

// Stages: devices joined through drain and source nets other than the rails, then p and n devices on one gate
// net where the joined stage still needs no more than MOST_COLUMNS columns; in order of their first device.
pub fn stages(cell: &Cell, fingers: &[Vec<Finger>]) -> Vec<Vec<usize>> {
    let count = cell.devices.len();
    let mut group: Vec<usize> = (0..count).collect();
    let rail = |net: &str| net == "VPWR" || net == "VGND";
    for a in 0..count {
        for b in a + 1..count {
            let (first, second) = (&cell.devices[a], &cell.devices[b]);
            let shared = [&first.drain, &first.source].iter().any(|net| !rail(net) && (**net == second.drain || **net == second.source));
            if shared {
                unite(&mut group, a, b);
            }
        }
    }
    for a in 0..count {
        for b in a + 1..count {
            let (first, second) = (&cell.devices[a], &cell.devices[b]);
            if first.polarity == second.polarity || first.gate != second.gate || root(&mut group, a) == root(&mut group, b) {
                continue;
            }
            let (x, y) = (root(&mut group, a), root(&mut group, b));
            let members: Vec<usize> = (0..count).filter(|&index| [x, y].contains(&root(&mut group, index))).collect();
            if least_columns(members.iter().flat_map(|&index| fingers[index].iter())) <= MOST_COLUMNS {
                unite(&mut group, a, b);
            }
        }
    }
    let mut stages: Vec<Vec<usize>> = Vec::new();
    let mut roots: Vec<usize> = Vec::new();
    for index in 0..count {
        let top = root(&mut group, index);
        match roots.iter().position(|known| *known == top) {
            Some(position) => stages[position].push(index),
            None => {
                roots.push(top);
                stages.push(vec![index]);
            }
        }
    }
    stages
}

fn root(group: &mut [usize], index: usize) -> usize {
    let mut index = index;
    while group[index] != index {
        group[index] = group[group[index]];
        index = group[index];
    }
    index
}

fn unite(group: &mut [usize], a: usize, b: usize) {
    let (x, y) = (root(group, a), root(group, b));
    group[x.max(y)] = x.min(y);
}

// Fingers on each gate net, p and n
fn gate_counts<'a>(fingers: impl Iterator<Item = &'a Finger>) -> BTreeMap<&'a str, [usize; 2]> {
    let mut counts: BTreeMap<&str, [usize; 2]> = BTreeMap::new();
    for finger in fingers {
        counts.entry(finger.gate.as_str()).or_default()[row_index(finger.polarity)] += 1;
    }
    counts
}

// Columns that a set of fingers needs at least: one for each p and n finger on one gate, one for each finger
// left over, less the split columns that pair a lone p finger with a lone n finger of another gate
fn least_columns<'a>(fingers: impl Iterator<Item = &'a Finger>) -> usize {
    let counts = gate_counts(fingers);
    let shared: usize = counts.values().map(|[p, n]| (*p).min(*n)).sum();
    let lone_p: usize = counts.values().map(|[p, n]| p.saturating_sub(*n)).sum();
    let lone_n: usize = counts.values().map(|[p, n]| n.saturating_sub(*p)).sum();
    shared + lone_p.max(lone_n)
}

// The cell's output ports
pub fn outputs(cell: &Cell) -> Vec<String> {
    cell.ports.iter().filter(|port| port_role(port) == Some(PortRole::Output)).cloned().collect()
}

// Fingers of each device in stages and rows, ordered so that both networks share one gate order with the fewest
// diffusion breaks; ties go to the placement that `measure` ranks first.
pub fn arrange(cell: &Cell, fingers: &[Vec<Finger>], measure: &dyn Fn(&[Column]) -> Result<Measure>) -> Result<Ordering> {
    let grouped: Vec<[Vec<Finger>; 2]> =
        stages(cell, fingers).into_iter().map(|stage| rows(stage.iter().flat_map(|&index| fingers[index].iter().cloned()).collect())).collect();
    order(&grouped, &outputs(cell), measure).map_err(|error| Error::new(format!("{}: {}", cell.name, error)))
}

// A cell drawn with more diffusion breaks than its ordering found is refused.
pub fn check_breaks(cell: &str, drawn: usize, minimum: usize) -> Result<()> {
    if drawn > minimum {
        return Err(Error::new(format!("{}: {} diffusion breaks drawn where the ordering step found {}", cell, drawn, minimum)));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::tests::{kit_template, root};
    use crate::layout::{build, Drawn};
    use crate::netlist::{self, Polarity};
    use std::path::Path;

    fn finger(polarity: Polarity, device: &str, drain: &str, gate: &str, source: &str) -> Finger {
        Finger {
            device: device.into(),
            polarity,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
            width_nm: 650,
            length_nm: 150,
        }
    }

    #[test]
    fn orient_finds_the_shared_contacts() {
        let a = finger(Polarity::N, "XA", "Y", "A", "mid");
        let b = finger(Polarity::N, "XB", "VGND", "B", "mid");
        let (breaks, _, turned) = orient([&[None, None], &[Some(&a), Some(&b)]], &[]);
        assert_eq!(breaks, 0);
        assert_eq!(turned[1], vec![true, false]);
        assert_eq!(orient([&[None, None, None], &[Some(&b), None, Some(&a)]], &[]).0, 1);
        let c = finger(Polarity::N, "XC", "Z", "C", "W");
        assert_eq!(orient([&[None, None], &[Some(&a), Some(&c)]], &[]).0, 1);
        assert_eq!(orient([&[None, None], &[Some(&c), Some(&a)]], &[]).0, 1);
        assert_eq!(orient([&[None, None], &[None, None]], &[]).0, 0);
    }

    // A break in one row pushes the column, and the other row breaks there too; the column counts once.
    #[test]
    fn a_break_in_one_row_breaks_both() {
        let pa = finger(Polarity::P, "XPA", "Y", "A", "VPWR");
        let pb = finger(Polarity::P, "XPB", "Z", "B", "VPWR");
        let na = finger(Polarity::N, "XNA", "Y", "A", "VGND");
        let nb = finger(Polarity::N, "XNB", "Z", "B", "VGND");
        let (breaks, _, _) = orient([&[Some(&pa), Some(&pb)], &[Some(&na), Some(&nb)]], &[]);
        assert_eq!(breaks, 0);
        let pc = finger(Polarity::P, "XPC", "Z", "B", "W");
        let (breaks, _, _) = orient([&[Some(&pa), Some(&pc)], &[Some(&na), Some(&nb)]], &[]);
        assert_eq!(breaks, 1);
        let (breaks, _, _) = orient([&[Some(&pc), Some(&pa)], &[Some(&nb), Some(&na)]], &[]);
        assert_eq!(breaks, 1);
    }

    // Both pull-up fingers of a nand turn so that they share one Y contact, and the pull-down's Y end counts once:
    // two output contacts in either column order, where Y at both ends of the pull-up would make three.
    #[test]
    fn output_contacts_break_ties() {
        let outputs = vec!["Y".to_string()];
        let pa = finger(Polarity::P, "XPA", "Y", "A", "VPWR");
        let pb = finger(Polarity::P, "XPB", "Y", "B", "VPWR");
        let na = finger(Polarity::N, "XNA", "Y", "A", "mid");
        let nb = finger(Polarity::N, "XNB", "mid", "B", "VGND");
        for (p, n) in [([Some(&pa), Some(&pb)], [Some(&na), Some(&nb)]), ([Some(&pb), Some(&pa)], [Some(&nb), Some(&na)])] {
            let (breaks, contacts, turned) = orient([&p, &n], &outputs);
            assert_eq!((breaks, contacts), (0, 2), "{:?}", turned);
            assert_ne!(turned[0][0], turned[0][1], "the pull-up fingers face each other: {:?}", turned);
        }
        let (_, contacts, _) = orient([&[Some(&pa), Some(&pb)], &[Some(&na), Some(&nb)]], &[]);
        assert_eq!(contacts, 0);
    }

    // A break still outweighs any number of output contacts.
    #[test]
    fn breaks_outweigh_output_contacts() {
        let outputs = vec!["Y".to_string(), "Z".to_string()];
        let pa = finger(Polarity::P, "XPA", "Y", "A", "Z");
        let pb = finger(Polarity::P, "XPB", "Z", "B", "Y");
        let (breaks, contacts, _) = orient([&[Some(&pa), Some(&pb)], &[None, None]], &outputs);
        assert_eq!((breaks, contacts), (0, 3));
    }

    #[test]
    fn multiset_orders_are_distinct() {
        let labels: Vec<String> = ["B", "A", "A"].iter().map(|s| s.to_string()).collect();
        let orders = orders_of(&labels);
        assert_eq!(orders.len(), 3);
        assert_eq!(orders[0], vec!["A", "A", "B"]);
        assert_eq!(permutations(3).len(), 6);
        assert_eq!(permutations(0), vec![Vec::<usize>::new()]);
    }

    // The two-stage buffer builds alike as written and with its first stage's drain and source swapped, 4 sites wide.
    #[test]
    fn both_spellings_build_alike() {
        let template = kit_template();
        let text = std::fs::read_to_string(root().join("tests/cases/sch/test_buf.sp")).unwrap();
        let swapped = text
            .replace("XMP0 mid A VPWR VPB", "XMP0 VPWR A mid VPB")
            .replace("XMN0 mid A VGND VNB", "XMN0 VGND A mid VNB");
        assert_ne!(swapped, text);
        let built: Vec<Drawn> = [text, swapped]
            .iter()
            .map(|text| build(&netlist::parse_cell(Path::new("tests/test_buf.sp"), text).unwrap(), &template).unwrap())
            .collect();
        assert_eq!(built[0].width, built[1].width);
        assert_eq!(built[0].breaks, built[1].breaks);
        assert_eq!(built[0].width, 4 * 460);
        assert_eq!(built[0].breaks, 0);
    }

    // Each network of tests/cases/order/ states its minimum, counted by hand, on a '* minimum:' line.
    #[test]
    fn orderings_meet_the_hand_counts() {
        let template = kit_template();
        let folder = root().join("tests/cases/order");
        let mut checked = 0;
        for entry in std::fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap();
            let Some(line) = text.lines().find(|line| line.starts_with("* minimum:")) else { continue };
            let expected: usize = line["* minimum:".len()..].split_whitespace().next().unwrap().parse().unwrap();
            let cell = netlist::read_cell(&path).unwrap();
            let drawn = build(&cell, &template).unwrap_or_else(|error| panic!("{}: {}", path.display(), error));
            assert_eq!(drawn.minimum_breaks, expected, "{}", path.display());
            assert_eq!(drawn.breaks, expected, "{}", path.display());
            checked += 1;
        }
        assert_eq!(checked, 8);
    }

    #[test]
    fn one_break_over_the_minimum_fails() {
        let error = check_breaks("yolt__nor2_1", 1, 0).unwrap_err();
        assert!(error.message.contains("yolt__nor2_1: 1 diffusion breaks drawn where the ordering step found 0"), "{}", error);
        assert!(check_breaks("yolt__nor2_1", 2, 1).is_err());
        assert!(check_breaks("yolt__nor2_1", 1, 1).is_ok());
        assert!(check_breaks("yolt__nor2_1", 0, 1).is_ok());
    }

    #[test]
    fn a_stage_past_the_search_bound_fails_by_name() {
        let cell = netlist::read_cell(&root().join("tests/cases/order/too_many_columns.sp")).unwrap();
        let error = build(&cell, &kit_template()).unwrap_err();
        assert!(error.message.contains("a stage of 9 columns") && error.message.contains("more than the 8"), "{}", error);
        let garbled = "* function: Y = !A\n.subckt yolt__order_bad A VGND VNB VPB VPWR Y\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0\n.ends\n";
        let error = netlist::parse_cell(Path::new("tests/cases/order/garbled.sp"), garbled).unwrap_err();
        assert!(error.message.contains("garbled.sp:3"), "{}", error);
    }

    // Eight inverters are eight stages with 40320 join orders, past the bound; seven are taken.
    #[test]
    fn eight_stages_are_refused_by_name() {
        let inverters = |count: usize| {
            let mut text = String::from(".subckt yolt__order_stages A VGND VNB VPB VPWR Y\n");
            for index in 0..count {
                let (input, output) = (if index == 0 { "A".to_string() } else { format!("inner_{}", index) }, if index + 1 == count { "Y".to_string() } else { format!("inner_{}", index + 1) });
                text += &format!("XP{0} {2} {1} VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15\n", index, input, output);
                text += &format!("XN{0} {2} {1} VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n", index, input, output);
            }
            netlist::parse_cell(Path::new("tests/order_stages.sp"), &(text + ".ends\n")).unwrap()
        };
        let error = build(&inverters(8), &kit_template()).unwrap_err();
        assert!(error.message.contains("8 stages have 40320 orders, more than the 8192 joins"), "{}", error);
        assert!(build(&inverters(7), &kit_template()).is_ok());
    }

    #[test]
    fn stages_join_through_inner_nets() {
        let cell = netlist::read_cell(&root().join("tests/cases/sch/test_buf.sp")).unwrap();
        let fingers = crate::layout::fold_devices(&cell, &kit_template()).unwrap();
        assert_eq!(stages(&cell, &fingers), vec![vec![0, 1], vec![2, 3]]);
        let cell = netlist::read_cell(&root().join("tests/cases/layout/yolt__stress_tapered_stack.sp")).unwrap();
        let fingers = crate::layout::fold_devices(&cell, &kit_template()).unwrap();
        assert_eq!(stages(&cell, &fingers), vec![(0..8).collect::<Vec<usize>>()]);
    }
}
