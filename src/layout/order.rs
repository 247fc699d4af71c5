// ---------------------------------------------------------------------------
// order.rs: fingers into columns
// ---------------------------------------------------------------------------

use super::fold::Finger;

#[derive(Debug, Clone, PartialEq)]
pub struct Column {
    pub p: Option<Finger>,
    pub n: Option<Finger>,
}

impl Column {
    pub fn gates(&self) -> (Option<&str>, Option<&str>) {
        (self.p.as_ref().map(|finger| finger.gate.as_str()), self.n.as_ref().map(|finger| finger.gate.as_str()))
    }

    // A shared column carries one gate net on one poly stripe.
    pub fn shared_gate(&self) -> Option<&str> {
        match self.gates() {
            (Some(p), Some(n)) if p == n => Some(p),
            (Some(gate), None) | (None, Some(gate)) => Some(gate),
            _ => None,
        }
    }
}

// Each p finger is paired with the first free n finger on the same gate, in source order.
pub fn pair(p_fingers: &[Finger], n_fingers: &[Finger]) -> Vec<Column> {
    let mut used = vec![false; n_fingers.len()];
    let mut columns = Vec::new();
    for p in p_fingers {
        let partner = n_fingers.iter().enumerate().position(|(index, n)| !used[index] && n.gate == p.gate);
        let n = partner.map(|index| {
            used[index] = true;
            n_fingers[index].clone()
        });
        columns.push(Column { p: Some(p.clone()), n });
    }
    for (index, n) in n_fingers.iter().enumerate() {
        if !used[index] {
            columns.push(Column { p: None, n: Some(n.clone()) });
        }
    }
    columns
}
