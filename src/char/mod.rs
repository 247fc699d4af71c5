// ---------------------------------------------------------------------------
// mod.rs: simulation with ngspice
// ---------------------------------------------------------------------------

pub mod bench;
pub mod calibrate;
pub mod datasheet;
pub mod flop;
pub mod function;
pub mod liberty;
pub mod library;
pub mod ngspice;
pub mod pool;
pub mod power_up;
pub mod search;
pub mod verilog;
