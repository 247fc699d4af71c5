// ---------------------------------------------------------------------------
// types.rs: fingers, columns, contacts and nodes of the layout steps
// ---------------------------------------------------------------------------

use crate::netlist::Polarity;
use std::collections::BTreeMap;

// ---------------------------------------------------------------------------
// Fingers and columns
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Finger {
    pub device: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub width_nm: i64,
    pub length_nm: i64,
}

// A column's gate nets, p half first; a half without a finger has none. A split column's halves differ.
pub type Gates = [Option<String>; 2];

// A column's fingers have the source on the left and the drain on the right.
#[derive(Debug, Clone, PartialEq)]
pub struct Column {
    pub gates: Gates,
    pub p: Option<Finger>,
    pub n: Option<Finger>,
}

impl Column {
    pub fn is_split(&self) -> bool {
        split(&self.gates)
    }

    // The gate net of one half, or of the other half where this one has no finger
    pub fn gate(&self, row: usize) -> &str {
        self.gates[row].as_deref().or(self.gates[1 - row].as_deref()).unwrap_or("")
    }
}

pub fn split(gates: &Gates) -> bool {
    matches!(gates, [Some(p), Some(n)] if p != n)
}

pub fn row_index(polarity: Polarity) -> usize {
    match polarity {
        Polarity::P => 0,
        Polarity::N => 1,
    }
}

// An order as placed for ranking: breaks drawn, width in sites, diffusion area of the contacts on output nets in
// nm2, the rightmost contact's x and the summed span of the nets in nm
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Measure {
    pub breaks: usize,
    pub sites: i64,
    pub output_drain: i64,
    pub width: i64,
    pub span: i64,
}

// ---------------------------------------------------------------------------
// Placed columns
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct PlacedFinger {
    pub finger: Finger,
    pub left: String,
    pub right: String,
    pub bottom: i64,
    pub top: i64,
}

impl PlacedFinger {
    pub fn left_half(&self) -> i64 {
        self.finger.length_nm / 2
    }

    pub fn right_half(&self) -> i64 {
        self.finger.length_nm - self.finger.length_nm / 2
    }
}

// Positions are x in nm from the cell's left edge: the gate's centre and the contacts on either side.
#[derive(Debug, Clone)]
pub struct PlacedColumn {
    pub gate_x: i64,
    pub left_x: i64,
    pub right_x: i64,
    pub p: Option<PlacedFinger>,
    pub n: Option<PlacedFinger>,
    // gate net and half-track row of each gate pad; a split column has one for each half, p first
    pub pads: Vec<(String, i64)>,
}

impl PlacedColumn {
    pub fn left_contact(&self) -> i64 {
        self.left_x
    }

    pub fn right_contact(&self) -> i64 {
        self.right_x
    }

    pub fn finger(&self, row: usize) -> Option<&PlacedFinger> {
        if row == 0 {
            self.p.as_ref()
        } else {
            self.n.as_ref()
        }
    }

    pub fn finger_mut(&mut self, row: usize) -> Option<&mut PlacedFinger> {
        if row == 0 {
            self.p.as_mut()
        } else {
            self.n.as_mut()
        }
    }

    // The pad that a finger's stripe runs to: its own half's in a split column
    pub fn pad(&self, row: usize) -> &(String, i64) {
        &self.pads[row.min(self.pads.len() - 1)]
    }
}

// ---------------------------------------------------------------------------
// Contacts
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Contact {
    pub polarity: Polarity,
    pub x: i64,
    pub net: String,
    pub widths: Vec<i64>,
}

// Contacts on diffusion by row and x
pub type ContactMap = BTreeMap<(usize, i64), Contact>;

// A contact with its licon rows and whether it is strapped to its rail
pub type Stack = (Contact, Vec<i64>, bool);

// ---------------------------------------------------------------------------
// Routing nodes
// ---------------------------------------------------------------------------

pub const LI1: usize = 0;
pub const MET1: usize = 1;
pub const LAYER_NAMES: [&str; 2] = ["li1", "met1"];

// A node: layer, vertical track (index into the grid's track list) and half-track row.
pub type Node = (usize, i64, i64);
