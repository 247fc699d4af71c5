// ---------------------------------------------------------------------------
// power_up.rs: constant outputs from a cold and a wrong start
// ---------------------------------------------------------------------------

use super::bench::{self, Dut};
use super::function::Expr;
use super::ngspice::Session;
use crate::error::{Error, Result};
use crate::netlist;
use std::fmt::Write;

// Supply ramp, window and load of both transients
pub const RAMP_S:       f64 = 1e-9;
pub const STOP_S:       f64 = 10e-9;
pub const STEP_S:       f64 = 2e-12;
pub const LOAD_F:       f64 = 5e-15;
pub const REACH_SHARE:  f64 = 0.9;
pub const START_LIMIT:  f64 = 1e-3;
pub const WRONG_TAG:    &str = "wrong";

// Each output of a cell without inputs and the constant that its function gives
pub fn constants(cell: &netlist::Cell) -> Result<Vec<(String, bool)>> {
    if cell.functions.is_empty() {
        return Err(Error::new(format!("{}: no output has a function, so there is nothing to power up", cell.name)));
    }
    cell.functions
        .iter()
        .map(|function| match function.expression {
            Expr::Constant(high) => Ok((function.output.clone(), high)),
            _ => Err(Error::new(format!("{}: {} = {} is no constant", cell.name, function.output, function.expression.liberty()))),
        })
        .collect()
}

// An output is at its rail within 10 % of the supply.
pub fn reached(level: f64, high: bool, vdd: f64) -> bool {
    let rail = if high { vdd } else { 0.0 };
    (level - rail).abs() <= (1.0 - REACH_SHARE) * vdd
}

// An output starts a transient within 1 mV of the level that the start gives it.
pub fn started(level: f64, from: f64) -> bool {
    (level - from).abs() <= START_LIMIT
}

// A second instance of the cell, supplied from the start, with each output held at the wrong rail for the
// transient's first operating point; the outputs of the cells under test are held at 0 V.
pub fn wrong_start(ours: &Dut, duts: &[Dut], constants: &[(String, bool)], vdd: f64) -> Result<(Dut, String)> {
    if duts.iter().any(|dut| dut.tag == WRONG_TAG) {
        return Err(Error::new(format!("a cell under test has the tag {} of the wrong start", WRONG_TAG)));
    }
    let wrong = Dut { tag: WRONG_TAG.to_string(), name: ours.name.clone(), ports: ours.ports.clone(), text: String::new() };
    let mut text = bench::instance(&wrong, vdd)?;
    let mut holds = Vec::new();
    for (output, high) in constants {
        holds.push(format!("v({})={}", wrong.net(output), if *high { 0.0 } else { vdd }));
        for dut in duts {
            holds.push(format!("v({})=0", dut.net(output)));
        }
    }
    let _ = writeln!(text, ".ic {}", holds.join(" "));
    Ok((wrong, text))
}

// ---------------------------------------------------------------------------
// Transients
// ---------------------------------------------------------------------------

// Times in s from the start of the transient, levels in V
#[derive(Debug, Clone, PartialEq)]
pub struct Start {
    pub reach:   Vec<(String, f64)>,
    pub highest: Vec<(String, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PowerUp {
    pub cold:  Vec<Start>,
    pub wrong: Start,
}

fn high_supplies(dut: &Dut) -> Vec<String> {
    bench::SUPPLIES
        .iter()
        .filter(|(port, high)| *high && dut.ports.iter().any(|known| known == port))
        .map(|(port, _)| port.to_string())
        .collect()
}

// The level of each output at the start and at the end of the window; either off its mark fails.
fn check_ends(session: &mut Session, dut: &Dut, constants: &[(String, bool)], start: &[(String, f64)], what: &str, vdd: f64) -> Result<()> {
    for ((output, high), (_, from)) in constants.iter().zip(start) {
        let net = dut.net(output);
        let first = session.measure(&format!("meas tran first find v({}) at=0", net))?;
        if !started(first, *from) {
            return Err(Error::new(format!("{}: output {} starts the {} at {:.4} V, not at {} V", dut.name, output, what, first, from)));
        }
        let last = session.measure(&format!("meas tran last find v({}) at={:e}", net, STOP_S))?;
        if !reached(last, *high, vdd) {
            return Err(Error::new(format!(
                "{}: output {} is at {:.3} V {} ns into the {}, not within {} % of the supply from its rail",
                dut.name,
                output,
                last,
                STOP_S / 1e-9,
                what,
                ((1.0 - REACH_SHARE) * 100.0).round()
            )));
        }
    }
    Ok(())
}

fn crossing(session: &mut Session, dut: &Dut, output: &str, high: bool, vdd: f64) -> Result<f64> {
    let (level, edge) = if high { (REACH_SHARE * vdd, "rise") } else { ((1.0 - REACH_SHARE) * vdd, "fall") };
    session.measure(&format!("meas tran reach when v({})={} {}=1", dut.net(output), level, edge))
}

// VPWR and VPB of the cells under test ramp from 0 V in RAMP_S while the wrong start's supplies are up from the
// first instant; every other node starts where the .ic lines of wrong_start hold it.
pub fn measure(session: &mut Session, duts: &[Dut], wrong: &Dut, constants: &[(String, bool)], vdd: f64) -> Result<PowerUp> {
    for dut in duts.iter().chain(std::iter::once(wrong)) {
        for (output, _) in constants {
            session.run(&format!("alter {} = {:e}", dut.load(output), LOAD_F))?;
        }
    }
    for dut in duts {
        for supply in high_supplies(dut) {
            session.run(&format!("alter @{}[pwl] = [ 0 0 {:e} {} ]", dut.source(&supply), RAMP_S, vdd))?;
        }
    }
    session.run(&format!("tran {:e} {:e} 0 {:e}", STEP_S, STOP_S, STEP_S))?;

    let mut cold = Vec::new();
    for dut in duts {
        let start: Vec<(String, f64)> = constants.iter().map(|(output, _)| (output.clone(), 0.0)).collect();
        check_ends(session, dut, constants, &start, "power-up", vdd)?;
        let mut found = Start { reach: Vec::new(), highest: Vec::new() };
        for (output, high) in constants {
            if *high {
                found.reach.push((output.clone(), crossing(session, dut, output, true, vdd)?));
            } else {
                let peak = session.measure(&format!("meas tran peak max v({}) from=0 to={:e}", dut.net(output), STOP_S))?;
                found.highest.push((output.clone(), peak));
            }
        }
        cold.push(found);
    }

    let start: Vec<(String, f64)> = constants.iter().map(|(output, high)| (output.clone(), if *high { 0.0 } else { vdd })).collect();
    check_ends(session, wrong, constants, &start, "wrong start", vdd)?;
    let mut reach = Vec::new();
    for (output, high) in constants {
        reach.push((output.clone(), crossing(session, wrong, output, *high, vdd)?));
    }

    for dut in duts {
        for supply in high_supplies(dut) {
            session.run(&format!("alter @{}[pwl] = [ 0 {} 1 {} ]", dut.source(&supply), vdd, vdd))?;
        }
    }
    Ok(PowerUp { cold, wrong: Start { reach, highest: Vec::new() } })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::ngspice::Setup;
    use std::path::{Path, PathBuf};

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
    }

    fn cell(name: &str) -> netlist::Cell {
        netlist::read_cell(&root().join("tests/cases/char").join(name)).unwrap()
    }

    fn dut(folder: &str, tag: &str) -> Dut {
        let conb = cell("conb_1.sp");
        bench::read_extracted(&root().join("tests/cases/char").join(folder).join("yolt__conb_1.spice"), &conb.name, &conb.ports, tag).unwrap()
    }

    #[test]
    fn constants_of_a_cell_without_inputs() {
        assert_eq!(constants(&cell("conb_1.sp")).unwrap(), vec![("HI".to_string(), true), ("LO".to_string(), false)]);
        assert_eq!(constants(&cell("swapped_constants.sp")).unwrap(), vec![("HI".to_string(), false), ("LO".to_string(), true)]);
        let inverter = netlist::read_cell(&root().join("cells/inv_1.sp")).unwrap();
        assert!(constants(&inverter).unwrap_err().message.contains("Y = (!A) is no constant"));
        let mut bare = cell("conb_1.sp");
        bare.functions.clear();
        assert!(constants(&bare).unwrap_err().message.contains("no output has a function"));
    }

    #[test]
    fn reached_within_ten_percent_of_the_rail() {
        assert!(reached(1.8 - 0.179, true, 1.8));
        assert!(!reached(1.8 - 0.181, true, 1.8));
        assert!(reached(0.179, false, 1.8));
        assert!(!reached(0.181, false, 1.8));
        assert!(!reached(0.0, true, 1.8));
        assert!(!reached(1.8, false, 1.8));
        assert!(!reached(f64::NAN, false, 1.8));
    }

    #[test]
    fn started_within_a_millivolt() {
        assert!(started(0.99e-3, 0.0));
        assert!(!started(1.01e-3, 0.0));
        assert!(started(1.8 - 0.99e-3, 1.8));
        assert!(!started(1.8 - 1.01e-3, 1.8));
        assert!(!started(0.0, 1.8));
        assert!(!started(f64::NAN, 0.0));
    }

    #[test]
    fn wrong_start_holds_each_output_at_the_other_rail() {
        let ours = dut("good", "yolt");
        let constants = constants(&cell("conb_1.sp")).unwrap();
        let (wrong, text) = wrong_start(&ours, std::slice::from_ref(&ours), &constants, 1.8).unwrap();
        assert_eq!(wrong.tag, WRONG_TAG);
        assert!(text.lines().any(|line| line == "xwrong wrong_hi wrong_lo wrong_vgnd wrong_vnb wrong_vpb wrong_vpwr yolt__conb_1"), "{}", text);
        assert!(text.lines().any(|line| line == "vwrong_vpwr wrong_vpwr 0 1.8"), "{}", text);
        assert!(text.lines().any(|line| line == ".ic v(wrong_hi)=0 v(yolt_hi)=0 v(wrong_lo)=1.8 v(yolt_lo)=0"), "{}", text);
        assert!(!text.contains(".subckt"));
        let clash = Dut { tag: WRONG_TAG.to_string(), ..ours.clone() };
        assert!(wrong_start(&ours, &[clash], &constants, 1.8).unwrap_err().message.contains("tag wrong"));
    }

    fn run(folder: &str) -> Result<PowerUp> {
        let ours = dut(folder, "yolt");
        let constants = constants(&cell("conb_1.sp"))?;
        let duts = [ours.clone()];
        let mut circuit = bench::deck(&duts, 1.8)?;
        let (wrong, lines) = wrong_start(&ours, &duts, &constants, 1.8)?;
        circuit.push_str(&lines);
        let runs = root().join("target/test-power-up").join(folder);
        let _ = std::fs::remove_dir_all(&runs);
        std::fs::create_dir_all(&runs).unwrap();
        let mut session = Session::start(&Setup::kit()?, &runs, "conb", "tt", &circuit)?;
        session.set_temperature(27.0)?;
        let found = measure(&mut session, &duts, &wrong, &constants, 1.8)?;
        session.finish()?;
        Ok(found)
    }

    // HI cannot pass 90 % before the supply does, at 900 ps, and LO stays well below the switching threshold.
    #[test]
    fn conb_reaches_its_rails_from_both_starts() {
        let found = run("good").unwrap();
        let cold = &found.cold[0];
        assert_eq!(cold.reach.len(), 1);
        let (output, time) = &cold.reach[0];
        assert!(output == "HI" && *time > 0.9e-9 && *time < 1.5e-9, "{:?}", cold);
        let (output, highest) = &cold.highest[0];
        assert!(output == "LO" && *highest >= 0.0 && *highest < 0.4, "{:?}", cold);
        let outputs: Vec<&str> = found.wrong.reach.iter().map(|(output, _)| output.as_str()).collect();
        assert_eq!(outputs, ["HI", "LO"]);
        assert!(found.wrong.reach.iter().all(|(_, time)| *time > 0.0 && *time < 3e-9), "{:?}", found.wrong);
    }

    #[test]
    fn conb_without_diodes_keeps_the_wrong_state() {
        let error = run("no_diodes").unwrap_err();
        assert!(error.message.contains("yolt__conb_1: output HI is at 0.0"), "{}", error);
        assert!(error.message.contains("10 ns into the wrong start"), "{}", error);
    }
}
