// ---------------------------------------------------------------------------
// flop.rs: clocked measurements of one flip-flop in a deck
// ---------------------------------------------------------------------------

use super::bench::{self, Dut, Edge, DELAY_SHARE, LEAKAGE_GMIN, SLEW_HIGH, SLEW_LOW, SUPPLIES};
use super::function::Expr;
use super::ngspice::Session;
use super::search::{self, Search};
use crate::error::{Error, Result};
use crate::netlist::{self, PortRole, StorageKind};

// A setup, hold or pulse width holds while clock to Q is at most 10 % above its value with long margins: a long
// setup for setup and hold, and the same test at a long pulse for a pulse width.
pub const PUSH:           f64 = 0.10;
// Q has captured when it ends within 10 % of the supply from its rail.
pub const CAPTURED_SHARE: f64 = 0.10;
// Probes a search may spend
pub const SEARCH_LIMIT:   usize = 40;

const FIRST_EDGE_S:   f64 = 100e-12;
const MARGIN_S:       f64 = 20e-12;
const LOOK_S:         f64 = 1e-12;
const SETTLE_S:       f64 = 600e-12;
const SETTLE_PER_F:   f64 = 30e-12 / 1e-15;
const SEARCH_SETTLE_S: f64 = 1.5e-9;
const WINDOW_TRIES:   usize = 4;
const MAX_STEP_S:     f64 = 200e-12;
// A state is written with edges of 122 ps, a slew of the grid, and held twice, for 10 us and for 100 us; its
// power is the lesser of the means over the last fifth of each hold. The clock edge couples a floating node below
// ground, and the supplies take current back from it: for some microseconds through an on device, and for about
// a hundred where the node lies between two off devices (output_down of tspcff_1 with CLK high and D low). A
// dynamic node that decays draws more the longer it is held, and a state lost by the end of the longer hold is read
// from the shorter one alone.
pub const LEAK_SLEW_S:   f64 = 0.122e-9;
pub const LEAK_HOLDS_S:  [f64; 2] = [10e-6, 100e-6];
pub const LEAK_WINDOW_SHARE: f64 = 0.2;
const LEAK_STEPS:      f64 = 200.0;
const DEFAULT_GMIN:   f64 = 1e-12;
const WIDEST_PULSE_S: f64 = 20e-9;
const LONG_PULSE_S:   f64 = 10e-9;
// The narrowest pulse has a flat top of 1 ps, so that its two ramps keep their points apart.
pub const PLATEAU_S:  f64 = 1e-12;

// Lines for the Liberty header of a library with flip-flops
pub fn header() -> Vec<String> {
    vec![
        format!(
            "Flip-flops: clock to Q from a long setup; setup, hold and pulse width at the least load are the least margins at which Q stores with clock to Q at most {:.0} % above it, a pulse test's own at a {:.0} ns pulse for the widths, by bisection to {:.1} ps",
            PUSH * 100.0,
            LONG_PULSE_S / 1e-9,
            search::RESOLUTION_S / 1e-12
        ),
        "Flip-flop energy: Q's edges on CLK up to the next data edge, less CLK falling with Q steady; CLK's own with D and Q steady; D's with CLK low after Q stored the opposite value".to_string(),
        format!(
            "Sequential leakage: each state written by a transient with edges of {:.0} ps at gmin 1e-15 and held for {:.0} us and for {:.0} us, the lesser mean power of every source over the last {:.0} % of each hold, a state lost in the longer hold read from the shorter",
            LEAK_SLEW_S / 1e-12,
            LEAK_HOLDS_S[0] / 1e-6,
            LEAK_HOLDS_S[1] / 1e-6,
            LEAK_WINDOW_SHARE * 100.0
        ),
    ]
}

// ---------------------------------------------------------------------------
// Ports
// ---------------------------------------------------------------------------

// A flip-flop that stores its data input on the rising edge of its clock and shows the state on its output
#[derive(Debug, Clone, PartialEq)]
pub struct Flop {
    pub clock:  String,
    pub data:   String,
    pub output: String,
}

impl Flop {
    pub fn of(cell: &netlist::Cell) -> Result<Flop> {
        let fail = |what: String| Error::new(format!("{}: {}", cell.name, what));
        let storage = cell.storage.as_ref().ok_or_else(|| fail("has no storage line".to_string()))?;
        if storage.kind != StorageKind::Ff {
            return Err(fail(format!("a {} is not characterised; yolt char measures ff cells clocked on a rising edge", storage.kind.liberty())));
        }
        let input = |expression: &Expr, key: &str| match expression {
            Expr::Pin(name) if netlist::port_role(name) == Some(PortRole::Input) && cell.ports.contains(name) => Ok(name.clone()),
            other => Err(fail(format!("{} '{}' is not one input port; yolt char measures a flip-flop on one data pin and the rising edge of one clock pin", key, other.liberty()))),
        };
        let clock = input(&storage.clock, "clocked_on")?;
        let data = input(&storage.data, "next_state")?;
        if clock == data {
            return Err(fail(format!("{} is both the clock and the data", clock)));
        }
        let inputs: Vec<&String> = cell.ports.iter().filter(|port| netlist::port_role(port) == Some(PortRole::Input)).collect();
        if inputs.len() != 2 {
            return Err(fail(format!("has inputs {} where a flip-flop of yolt char has only {} and {}", inputs.iter().map(|name| name.as_str()).collect::<Vec<_>>().join(" "), clock, data)));
        }
        let [function] = cell.functions.as_slice() else {
            return Err(fail(format!("has {} functions where a flip-flop has one output", cell.functions.len())));
        };
        if function.expression != Expr::Pin(storage.state.clone()) {
            return Err(fail(format!("output {} = {}, where yolt char measures an output that shows {}", function.output, function.expression.liberty(), storage.state)));
        }
        Ok(Flop { clock, data, output: function.output.clone() })
    }
}

// ---------------------------------------------------------------------------
// Waveforms
// ---------------------------------------------------------------------------

// A piecewise-linear input of ramps between the rails, each placed by its 50 % time
#[derive(Debug, Clone)]
pub struct Wave {
    name:   String,
    points: Vec<(f64, bool)>,
    high:   bool,
}

impl Wave {
    pub fn new(name: &str, high: bool) -> Wave {
        Wave { name: name.to_string(), points: vec![(0.0, high)], high }
    }

    // Sets the level with a ramp centred on `at`, or leaves it if it is already there.
    pub fn set(&mut self, high: bool, at: f64, ramp: f64) -> Result<()> {
        if high == self.high {
            return Ok(());
        }
        let (start, end) = (at - 0.5 * ramp, at + 0.5 * ramp);
        let last = self.points.last().map(|(time, _)| *time).unwrap_or(0.0);
        if !(ramp > 0.0 && start > last && at.is_finite()) {
            return Err(Error::new(format!("{}: an edge at {:.1} ps with a ramp of {:.1} ps starts before the last point at {:.1} ps", self.name, at / 1e-12, ramp / 1e-12, last / 1e-12)));
        }
        self.points.push((start, self.high));
        self.points.push((end, high));
        self.high = high;
        Ok(())
    }

    pub fn pwl(&self, stop: f64, vdd: f64) -> String {
        let level = |high: bool| if high { vdd } else { 0.0 };
        let mut words: Vec<String> = self.points.iter().map(|(time, high)| format!("{:e} {}", time, level(*high))).collect();
        words.push(format!("{:e} {}", stop.max(self.points.last().map(|(time, _)| *time).unwrap_or(0.0)) + 1e-9, level(self.high)));
        format!("[ {} ]", words.join(" "))
    }
}

fn ramp(slew: f64) -> f64 {
    slew / (SLEW_HIGH - SLEW_LOW)
}

fn run(session: &mut Session, dut: &Dut, flop: &Flop, clock: &Wave, data: &Wave, stop: f64, vdd: f64, max_step: f64) -> Result<()> {
    for (pin, wave) in [(&flop.clock, clock), (&flop.data, data)] {
        session.run(&format!("alter @{}[pwl] = {}", dut.source(pin), wave.pwl(stop, vdd)))?;
    }
    session.run(&format!("tran {:e} {:e} 0 {:e}", max_step, stop, max_step)).map(|_| ())
}

// ---------------------------------------------------------------------------
// Measures
// ---------------------------------------------------------------------------

fn level(session: &mut Session, net: &str, at: f64) -> Result<f64> {
    session.measure(&format!("meas tran level find v({}) at={:e}", net, at))
}

fn extreme(session: &mut Session, net: &str, highest: bool, from: f64, to: f64) -> Result<f64> {
    session.measure(&format!("meas tran extreme {} v({}) from={:e} to={:e}", if highest { "max" } else { "min" }, net, from, to))
}

fn direction(rises: bool) -> &'static str {
    if rises {
        "rise"
    } else {
        "fall"
    }
}

// From the clock's 50 % crossing to the output's first 50 % crossing in the given direction, both after `after`
fn delay(session: &mut Session, dut: &Dut, flop: &Flop, after: f64, clock_rises: bool, output_rises: bool, vdd: f64) -> Result<f64> {
    let half = DELAY_SHARE * vdd;
    session.measure(&format!(
        "meas tran delay trig v({}) val={} td={:e} {}=1 targ v({}) val={} td={:e} {}=1",
        dut.net(&flop.clock),
        half,
        after,
        direction(clock_rises),
        dut.net(&flop.output),
        half,
        after,
        direction(output_rises)
    ))
}

fn transition(session: &mut Session, dut: &Dut, flop: &Flop, after: f64, rises: bool, vdd: f64) -> Result<f64> {
    let (from, to) = if rises { (SLEW_LOW * vdd, SLEW_HIGH * vdd) } else { (SLEW_HIGH * vdd, SLEW_LOW * vdd) };
    let net = dut.net(&flop.output);
    let found = session.measure(&format!(
        "meas tran transition trig v({}) val={} td={:e} {}=1 targ v({}) val={} td={:e} {}=1",
        net,
        from,
        after,
        direction(rises),
        net,
        to,
        after,
        direction(rises)
    ))?;
    if found <= 0.0 {
        return Err(Error::new(format!("{}: output {} has a transition of {:e} s", dut.name, flop.output, found)));
    }
    Ok(found)
}

// Energy drawn from the supplies at vdd over a window
fn supply_energy(session: &mut Session, dut: &Dut, from: f64, to: f64, vdd: f64) -> Result<f64> {
    let mut energy = 0.0;
    for (port, high) in SUPPLIES {
        if high && dut.ports.iter().any(|known| known == port) {
            let charge = session.measure(&format!("meas tran charge integ i({}) from={:e} to={:e}", dut.source(port), from, to))?;
            energy += -vdd * charge;
        }
    }
    Ok(energy)
}

fn charge(session: &mut Session, dut: &Dut, pin: &str, from: f64, to: f64) -> Result<f64> {
    session.measure(&format!("meas tran charge integ i({}) from={:e} to={:e}", dut.source(pin), from, to)).map(f64::abs)
}

fn captured(level: f64, high: bool, vdd: f64) -> bool {
    let target = if high { vdd } else { 0.0 };
    (level - target).abs() <= CAPTURED_SHARE * vdd
}

// ---------------------------------------------------------------------------
// Leakage per state
// ---------------------------------------------------------------------------

// Static power in each state of data, clock and output, indexed [data][clock][output]
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StateLeakage {
    pub values: [[[f64; 2]; 2]; 2],
}

impl StateLeakage {
    pub fn none() -> StateLeakage {
        StateLeakage { values: [[[0.0; 2]; 2]; 2] }
    }

    pub fn of(&self, data: bool, clock: bool, output: bool) -> f64 {
        self.values[data as usize][clock as usize][output as usize]
    }
}

// The states as Liberty names them, in the order of the kit's dfxtp_1: clock, data and output
pub fn states() -> Vec<(bool, bool, bool)> {
    let mut found = Vec::new();
    for clock in [false, true] {
        for data in [false, true] {
            for output in [false, true] {
                found.push((data, clock, output));
            }
        }
    }
    found
}

pub fn when(flop: &Flop, data: bool, clock: bool, output: bool) -> String {
    let name = |pin: &str, high: bool| if high { pin.to_string() } else { format!("!{}", pin) };
    format!("{}&{}&{}", name(&flop.clock, clock), name(&flop.data, data), name(&flop.output, output))
}

// The output is written by a clock edge, the clock parked and the data set; after a quiet hold the static
// power is the mean over the last part of it, at gmin 1e-15, from the supplies and the inputs alike. Each hold of
// LEAK_HOLDS_S is one transient.
pub fn leakage(session: &mut Session, dut: &Dut, flop: &Flop, data: bool, clock: bool, output: bool, load: f64, vdd: f64) -> Result<(f64, usize)> {
    let [short, long] = LEAK_HOLDS_S;
    let held = held_power(session, dut, flop, data, clock, output, load, short, vdd)?.ok_or_else(|| {
        Error::new(format!(
            "{}: output {} leaves state {} within the {:.0} us hold that the leakage bench writes",
            dut.name,
            flop.output,
            when(flop, data, clock, output),
            short / 1e-6
        ))
    })?;
    let longer = held_power(session, dut, flop, data, clock, output, load, long, vdd)?;
    Ok((lesser_held(held, longer), LEAK_HOLDS_S.len()))
}

// The lesser power of the shorter hold and of the longer one where it keeps the state
fn lesser_held(short: f64, long: Option<f64>) -> f64 {
    long.map_or(short, |longer| short.min(longer))
}

// The mean power over the last LEAK_WINDOW_SHARE of one hold, or None where the output has left the state
fn held_power(session: &mut Session, dut: &Dut, flop: &Flop, data: bool, clock: bool, output: bool, load: f64, hold: f64, vdd: f64) -> Result<Option<f64>> {
    session.run(&format!("alter {} = {:e}", dut.load(&flop.output), load))?;
    let edge = ramp(LEAK_SLEW_S);
    let half = edge + SETTLE_S + SETTLE_PER_F * load;
    let mut clock_wave = Wave::new(&flop.clock, false);
    let mut data_wave = Wave::new(&flop.data, output);
    let rise = FIRST_EDGE_S + 0.5 * edge;
    clock_wave.set(true, rise, edge)?;
    if !clock {
        clock_wave.set(false, rise + half, edge)?;
    }
    let last = rise + 1.5 * half;
    data_wave.set(data, last, edge)?;
    let stop = last + hold;

    session.run(&format!("option gmin={:e}", LEAKAGE_GMIN))?;
    let found = (|| {
        run(session, dut, flop, &clock_wave, &data_wave, stop, vdd, hold / LEAK_STEPS)?;
        let end = stop - LOOK_S;
        let held = level(session, &dut.net(&flop.output), end)?;
        if !captured(held, output, vdd) {
            return Ok(None);
        }
        let state = when(flop, data, clock, output);
        let mut terms = Vec::new();
        for (port, high) in SUPPLIES {
            if high && dut.ports.iter().any(|known| known == port) {
                terms.push(format!("- {} * i({})", vdd, dut.source(port)));
            }
        }
        for (pin, high) in [(&flop.clock, clock), (&flop.data, data)] {
            if high {
                terms.push(format!("- {} * i({})", vdd, dut.source(pin)));
            }
        }
        session.run(&format!("let leak_{} = {}", dut.tag, terms.join(" ")))?;
        let power = session.measure(&format!("meas tran leak avg leak_{} from={:e} to={:e}", dut.tag, end - LEAK_WINDOW_SHARE * hold, end))?;
        bench::resolved(power).map(Some).map_err(|error| Error::new(format!("{} in state {}: {}", dut.name, state, error.message)))
    })();
    session.run(&format!("option gmin={:e}", DEFAULT_GMIN))?;
    found
}

pub fn leakages(session: &mut Session, dut: &Dut, flop: &Flop, load: f64, vdd: f64) -> Result<(StateLeakage, usize)> {
    let mut found = StateLeakage::none();
    let mut transients = 0;
    for (data, clock, output) in states() {
        let (power, count) = leakage(session, dut, flop, data, clock, output, load, vdd)?;
        found.values[data as usize][clock as usize][output as usize] = power;
        transients += count;
    }
    Ok((found, transients))
}

// ---------------------------------------------------------------------------
// Clock to output
// ---------------------------------------------------------------------------

// Clock edges that leave the output where it is: energy of the rising and the falling clock, with data and
// output low and with both high, and the clock's charge on each edge
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct QuietClock {
    pub low:         [f64; 2],
    pub high:        [f64; 2],
    pub rise_charge: f64,
    pub fall_charge: f64,
}

// The energy of each edge that switches the output runs to the next move of the data, over the clock's fall as well:
// a fall after a switch draws more than one after a quiet cycle, and the difference belongs to the switch.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CapturePoint {
    pub rise:  Edge,
    pub fall:  Edge,
    pub quiet: Option<QuietClock>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Capture {
    Works(CapturePoint),
    Fails(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Captured {
    pub capture:    Capture,
    pub transients: usize,
}

// One point of the rising_edge tables. The flop stores 0, then 1 and then 0 again, each from a long setup; with
// `quiet`, a clock cycle that changes nothing comes before each change, and the output must not cross half the
// supply in it. An output on the wrong side of half the supply at the end of a cycle fails to capture; one that
// is still moving doubles the window.
pub fn capture(session: &mut Session, dut: &Dut, flop: &Flop, clock_slew: f64, load: f64, quiet: bool, leakage: &StateLeakage, vdd: f64) -> Result<Captured> {
    if !(clock_slew > 0.0 && load >= 0.0) {
        return Err(Error::new(format!("clock slew {} s and load {} F cannot be simulated", clock_slew, load)));
    }
    session.run(&format!("alter {} = {:e}", dut.load(&flop.output), load))?;
    let clock_ramp = ramp(clock_slew);
    let data_ramp = ramp(10e-12);
    let output = dut.net(&flop.output);
    let plan: &[bool] = if quiet { &[false, false, true, true, false] } else { &[false, true, false] };
    let mut settle = SETTLE_S + SETTLE_PER_F * load;
    let mut transients = 0;
    for _ in 0..WINDOW_TRIES {
        let half = clock_ramp + data_ramp + settle;
        let period = 2.0 * half;
        let rise_at = |cycle: usize| FIRST_EDGE_S + 0.5 * clock_ramp + cycle as f64 * period;
        let data_at = |cycle: usize| rise_at(cycle) - 0.5 * half;
        let mut clock_wave = Wave::new(&flop.clock, false);
        let mut data_wave = Wave::new(&flop.data, false);
        for (cycle, value) in plan.iter().enumerate() {
            data_wave.set(*value, data_at(cycle), data_ramp)?;
            clock_wave.set(true, rise_at(cycle), clock_ramp)?;
            clock_wave.set(false, rise_at(cycle) + half, clock_ramp)?;
        }
        let stop = rise_at(plan.len()) - 0.5 * clock_ramp;
        run(session, dut, flop, &clock_wave, &data_wave, stop, vdd, MAX_STEP_S)?;
        transients += 1;

        // Levels at the end of each high phase and of each cycle
        let mut settled = true;
        for (cycle, value) in plan.iter().enumerate() {
            let high_end = rise_at(cycle) + half - 0.5 * clock_ramp - LOOK_S;
            let cycle_end = rise_at(cycle + 1) - 0.5 * clock_ramp - LOOK_S;
            let stored = level(session, &output, cycle_end)?;
            if (stored > DELAY_SHARE * vdd) != *value {
                let what = format!("output {} ends at {:.3} V after the clock edge at {:.1} ps, where it stores {}", flop.output, stored, rise_at(cycle) / 1e-12, *value as u8);
                return Ok(Captured { capture: Capture::Fails(what), transients });
            }
            let moving = level(session, &output, high_end)?;
            settled &= bench::settled(stored, *value, vdd) && bench::settled(moving, *value, vdd);
        }
        if !settled {
            settle *= 2.0;
            continue;
        }

        let mut rise = None;
        let mut fall = None;
        let mut quiet_energy = [[0.0; 2]; 2];
        let mut quiet_charge = [[0.0; 2]; 2];
        for (cycle, value) in plan.iter().enumerate().skip(1) {
            let start = rise_at(cycle) - 0.5 * clock_ramp;
            let fall_start = start + half;
            let next = rise_at(cycle + 1) - 0.5 * clock_ramp;
            let fall_end = match plan.get(cycle + 1) {
                Some(following) if following != value => data_at(cycle + 1) - 0.5 * data_ramp,
                _ => next,
            };
            if plan[cycle - 1] == *value {
                let peak = extreme(session, &output, !*value, start, next)?;
                if (peak > DELAY_SHARE * vdd) != *value {
                    let what = format!("output {} reaches {:.3} V in the clock cycle at {:.1} ps, which stores {} again", flop.output, peak, rise_at(cycle) / 1e-12, *value as u8);
                    return Ok(Captured { capture: Capture::Fails(what), transients });
                }
                let slot = *value as usize;
                quiet_energy[slot][0] = supply_energy(session, dut, start, fall_start, vdd)? - leakage.of(*value, true, *value) * (fall_start - start);
                quiet_energy[slot][1] = supply_energy(session, dut, fall_start, fall_end, vdd)? - leakage.of(*value, false, *value) * (fall_end - fall_start);
                quiet_charge[slot][0] = charge(session, dut, &flop.clock, start, fall_start)?;
                quiet_charge[slot][1] = charge(session, dut, &flop.clock, fall_start, fall_end)?;
                continue;
            }
            let delay = delay(session, dut, flop, start - LOOK_S, true, *value, vdd)?;
            let transition = transition(session, dut, flop, start - LOOK_S, *value, vdd)?;
            let held = leakage.of(*value, true, *value) * (fall_start - start) + leakage.of(*value, false, *value) * (fall_end - fall_start);
            let mut energy = supply_energy(session, dut, start, fall_end, vdd)? - held;
            if *value {
                let end = level(session, &output, fall_end)?;
                energy += load * vdd * (vdd - end);
            }
            let input_charge = charge(session, dut, &flop.clock, start, fall_start)?;
            let found = Edge { output_rises: *value, delay, transition, energy, input_charge };
            if *value {
                rise = Some(found);
            } else {
                fall = Some(found);
            }
        }
        let (Some(rise), Some(fall)) = (rise, fall) else {
            return Err(Error::new(format!("{}: no rising and falling output from {}", dut.name, flop.clock)));
        };
        let quiet = quiet.then(|| QuietClock {
            low: quiet_energy[0],
            high: quiet_energy[1],
            rise_charge: 0.5 * (quiet_charge[0][0] + quiet_charge[1][0]),
            fall_charge: 0.5 * (quiet_charge[0][1] + quiet_charge[1][1]),
        });
        return Ok(Captured { capture: Capture::Works(CapturePoint { rise, fall, quiet }), transients });
    }
    Err(Error::new(format!(
        "{}: output {} does not settle within {:.3e} s of a clock edge at clock slew {:e} s and load {:e} F",
        dut.name,
        flop.output,
        settle / 2.0,
        clock_slew,
        load
    )))
}

// ---------------------------------------------------------------------------
// Data edges
// ---------------------------------------------------------------------------

// Energy and charge of the data input with the clock low, as it moves when it toggles every cycle: rising after
// the output stored 0 and falling after it stored 1. The nodes that the last clock edge left charged or not make
// the two differ.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DataEdges {
    pub rise_energy: f64,
    pub fall_energy: f64,
    pub rise_charge: f64,
    pub fall_charge: f64,
}

pub fn data_edges(session: &mut Session, dut: &Dut, flop: &Flop, data_slew: f64, load: f64, leakage: &StateLeakage, vdd: f64) -> Result<(DataEdges, usize)> {
    session.run(&format!("alter {} = {:e}", dut.load(&flop.output), load))?;
    let clock_ramp = ramp(10e-12);
    let data_ramp = ramp(data_slew);
    let half = clock_ramp + data_ramp + SETTLE_S + SETTLE_PER_F * load;
    let mut clock_wave = Wave::new(&flop.clock, false);
    let mut data_wave = Wave::new(&flop.data, false);
    let first = FIRST_EDGE_S + 0.5 * clock_ramp;
    let rise = first + 2.0 * half;
    let second = rise + half;
    let fall = second + 2.0 * half;
    let stop = fall + half;
    for edge in [first, second] {
        clock_wave.set(true, edge, clock_ramp)?;
        clock_wave.set(false, edge + half, clock_ramp)?;
    }
    data_wave.set(true, rise, data_ramp)?;
    data_wave.set(false, fall, data_ramp)?;
    run(session, dut, flop, &clock_wave, &data_wave, stop, vdd, MAX_STEP_S)?;

    let output = dut.net(&flop.output);
    let windows = [(rise - 0.5 * data_ramp, second - 0.5 * clock_ramp, true), (fall - 0.5 * data_ramp, stop - LOOK_S, false)];
    let mut energies = [0.0; 2];
    let mut charges = [0.0; 2];
    for (slot, (from, to, high)) in windows.into_iter().enumerate() {
        let stored = !high;
        let peak = extreme(session, &output, !stored, from, to)?;
        if (peak > DELAY_SHARE * vdd) != stored {
            return Err(Error::new(format!("{}: output {} reaches {:.3} V while {} moves with {} low", dut.name, flop.output, peak, flop.data, flop.clock)));
        }
        energies[slot] = supply_energy(session, dut, from, to, vdd)? - leakage.of(high, false, stored) * (to - from);
        charges[slot] = charge(session, dut, &flop.data, from, to)?;
    }
    Ok((DataEdges { rise_energy: energies[0], fall_energy: energies[1], rise_charge: charges[0], fall_charge: charges[1] }, 1))
}

// ---------------------------------------------------------------------------
// Setup and hold
// ---------------------------------------------------------------------------

// Clock to output with long margins at the same clock slew and load, which a constraint may push by PUSH at most
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reference {
    pub rise: f64,
    pub fall: f64,
}

impl Reference {
    fn of(&self, output_rises: bool) -> f64 {
        if output_rises {
            self.rise
        } else {
            self.fall
        }
    }
}

// One clocked test: the output holds `before` and must end at `after`, its clock-to-output no more than PUSH
// above the reference.
#[derive(Debug, Clone, Copy)]
struct Trial {
    edge:   f64,
    before: f64,
    after:  f64,
    value:  bool,
    name:   &'static str,
}

fn judge(session: &mut Session, dut: &Dut, flop: &Flop, trial: &Trial, clock_ramp: f64, reference: f64, vdd: f64) -> Result<bool> {
    let output = dut.net(&flop.output);
    let held = level(session, &output, trial.before)?;
    if !captured(held, !trial.value, vdd) {
        return Err(Error::new(format!(
            "{}: output {} sits at {:.3} V before the {} test edge at {:.1} ps, where a clock edge with long margins stored {}",
            dut.name,
            flop.output,
            held,
            trial.name,
            trial.edge / 1e-12,
            !trial.value as u8
        )));
    }
    let ended = level(session, &output, trial.after)?;
    if !captured(ended, trial.value, vdd) {
        return Ok(false);
    }
    let found = delay(session, dut, flop, trial.edge - 0.5 * clock_ramp - LOOK_S, true, trial.value, vdd)?;
    Ok(found <= (1.0 + PUSH) * reference)
}

// The order of the four searches of one transient
pub const SETUP_RISE: usize = 0;
pub const SETUP_FALL: usize = 1;
pub const HOLD_RISE:  usize = 2;
pub const HOLD_FALL:  usize = 3;
pub const CONSTRAINT_NAMES: [&str; 4] = ["setup_rising rise_constraint", "setup_rising fall_constraint", "hold_rising rise_constraint", "hold_rising fall_constraint"];

// Setups of data rising and falling and holds of data rising and falling after the clock, in that order. Each
// test follows a clock edge with long margins that stores the opposite value.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ConstraintPoint {
    pub values:     [f64; 4],
    pub transients: usize,
}

// Margins of one constraint transient: the half period, and the greatest setup and hold a probe may take
fn constraint_layout(clock_ramp: f64, data_ramp: f64) -> (f64, f64, f64, f64) {
    let half = clock_ramp + 2.0 * data_ramp + SEARCH_SETTLE_S;
    let latest = half - 0.5 * clock_ramp - 0.5 * data_ramp - MARGIN_S;
    let early = -half + 0.5 * clock_ramp + 1.5 * data_ramp + 2.0 * MARGIN_S;
    (half, latest, early, latest)
}

// One transient testing a setup of data rising, a setup of data falling, a hold against data rising and a
// hold against data falling
pub fn constraint_trial(session: &mut Session, dut: &Dut, flop: &Flop, data_slew: f64, clock_slew: f64, times: &[f64; 4], reference: &Reference, vdd: f64) -> Result<[bool; 4]> {
    let clock_ramp = ramp(clock_slew);
    let data_ramp = ramp(data_slew);
    let (half, latest_setup, earliest_hold, latest_hold) = constraint_layout(clock_ramp, data_ramp);
    for (index, time) in times.iter().enumerate() {
        let (low, high) = if index < HOLD_RISE { (-latest_setup, latest_setup) } else { (earliest_hold, latest_hold) };
        if !(low..=high).contains(time) {
            return Err(Error::new(format!(
                "{}: {} of {} at data slew {:e} s and clock slew {:e} s probes {:.1} ps, outside the {:.1} to {:.1} ps that its bench holds",
                dut.name,
                CONSTRAINT_NAMES[index],
                flop.data,
                data_slew,
                clock_slew,
                time / 1e-12,
                low / 1e-12,
                high / 1e-12
            )));
        }
    }

    let period = 2.0 * half;
    let rise_at = |cycle: usize| FIRST_EDGE_S + 0.5 * clock_ramp + cycle as f64 * period;
    let early = |cycle: usize| rise_at(cycle) - half + 0.5 * clock_ramp + 0.5 * data_ramp + MARGIN_S;
    let mut clock_wave = Wave::new(&flop.clock, false);
    let mut data_wave = Wave::new(&flop.data, false);
    for cycle in 0..8 {
        clock_wave.set(true, rise_at(cycle), clock_ramp)?;
        clock_wave.set(false, rise_at(cycle) + half, clock_ramp)?;
    }
    let mut trials = Vec::new();
    let mut trial = |cycle: usize, value: bool, name: &'static str| {
        let edge = rise_at(cycle);
        trials.push(Trial { edge, before: edge - 0.5 * clock_ramp - LOOK_S, after: rise_at(cycle + 1) - 0.5 * clock_ramp - LOOK_S, value, name });
    };

    // cycle 0 stores 0; setup of data rising at cycle 1, 1 is stored again at cycle 2, setup of data falling at 3
    data_wave.set(true, rise_at(1) - times[SETUP_RISE], data_ramp)?;
    trial(1, true, CONSTRAINT_NAMES[SETUP_RISE]);
    data_wave.set(false, rise_at(3) - times[SETUP_FALL], data_ramp)?;
    trial(3, false, CONSTRAINT_NAMES[SETUP_FALL]);

    // cycle 4 stores 1; 0 is stored at cycle 5 and data rises after it
    data_wave.set(true, early(4), data_ramp)?;
    data_wave.set(false, early(5), data_ramp)?;
    data_wave.set(true, rise_at(5) + times[HOLD_RISE], data_ramp)?;
    trial(5, false, CONSTRAINT_NAMES[HOLD_RISE]);

    // cycle 6 stores 0; 1 is stored at cycle 7 and data falls after it
    data_wave.set(false, early(6), data_ramp)?;
    data_wave.set(true, early(7), data_ramp)?;
    data_wave.set(false, rise_at(7) + times[HOLD_FALL], data_ramp)?;
    trial(7, true, CONSTRAINT_NAMES[HOLD_FALL]);

    let stop = rise_at(8) - 0.5 * clock_ramp;
    run(session, dut, flop, &clock_wave, &data_wave, stop, vdd, MAX_STEP_S)?;
    let mut passed = [false; 4];
    for (slot, trial) in [SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL].into_iter().zip(&trials) {
        passed[slot] = judge(session, dut, flop, trial, clock_ramp, reference.of(trial.value), vdd)?;
    }
    Ok(passed)
}

// The four constraints at one point, each found by bisection from its seed, all four in one transient a round
pub fn constraints(session: &mut Session, dut: &Dut, flop: &Flop, data_slew: f64, clock_slew: f64, load: f64, seeds: &[f64; 4], step: f64, reference: &Reference, vdd: f64) -> Result<ConstraintPoint> {
    session.run(&format!("alter {} = {:e}", dut.load(&flop.output), load))?;
    let at = format!("{} of {} at data slew {:.4} ns and clock slew {:.4} ns", dut.name, flop.data, data_slew / 1e-9, clock_slew / 1e-9);
    let mut searches: Vec<Search> = CONSTRAINT_NAMES.iter().zip(seeds).map(|(name, seed)| Search::new(&format!("{} {}", at, name), *seed, step, SEARCH_LIMIT)).collect::<Result<_>>()?;
    let transients = search::lockstep(&mut searches, |times| {
        let times: [f64; 4] = times.try_into().map_err(|_| Error::new(format!("{}: four times expected", at)))?;
        constraint_trial(session, dut, flop, data_slew, clock_slew, &times, reference, vdd).map(|passed| passed.to_vec())
    })?;
    let mut values = [0.0; 4];
    for (slot, search) in searches.iter().enumerate() {
        values[slot] = search.result()?;
    }
    Ok(ConstraintPoint { values, transients })
}

// ---------------------------------------------------------------------------
// Pulse widths
// ---------------------------------------------------------------------------

pub const HIGH_RISE: usize = 0;
pub const HIGH_FALL: usize = 1;
pub const LOW_RISE:  usize = 2;
pub const LOW_FALL:  usize = 3;
pub const PULSE_NAMES: [&str; 4] = ["high pulse storing 1", "high pulse storing 0", "low pulse storing 1", "low pulse storing 0"];

// Widths at 50 % of the supply: a high pulse that stores 1 and one that stores 0, then a low pulse before an
// edge that stores 1 and one before an edge that stores 0, each judged against the clock to output of its own
// test at a long pulse
pub fn pulse_trial(session: &mut Session, dut: &Dut, flop: &Flop, clock_slew: f64, widths: &[f64; 4], references: &[f64; 4], vdd: f64) -> Result<[bool; 4]> {
    let (trials, clock_ramp) = pulse_run(session, dut, flop, clock_slew, widths, vdd)?;
    let mut passed = [false; 4];
    for (slot, trial) in trials.iter().enumerate() {
        passed[slot] = judge(session, dut, flop, trial, clock_ramp, references[slot], vdd)?;
    }
    Ok(passed)
}

// Clock to output of each pulse test at LONG_PULSE_S. A pulse test moves the data in the clock phase before its
// pulse, which can leave a dynamic node elsewhere than a long setup does (in tspcff_1, `sampled` falling while
// `output_bar` floats couples it down), so each test is judged against its own long pulse.
pub fn pulse_references(session: &mut Session, dut: &Dut, flop: &Flop, clock_slew: f64, vdd: f64) -> Result<[f64; 4]> {
    let (trials, clock_ramp) = pulse_run(session, dut, flop, clock_slew, &[LONG_PULSE_S; 4], vdd)?;
    let output = dut.net(&flop.output);
    let mut found = [0.0; 4];
    for (slot, trial) in trials.iter().enumerate() {
        let ended = level(session, &output, trial.after)?;
        if !captured(ended, trial.value, vdd) {
            return Err(Error::new(format!(
                "{}: output {} ends at {:.3} V after the {} test at a {:.1} ns pulse and clock slew {:e} s, where it stores {}",
                dut.name,
                flop.output,
                ended,
                trial.name,
                LONG_PULSE_S / 1e-9,
                clock_slew,
                trial.value as u8
            )));
        }
        found[slot] = delay(session, dut, flop, trial.edge - 0.5 * clock_ramp - LOOK_S, true, trial.value, vdd)?;
    }
    Ok(found)
}

// The transient of the four pulse tests, and the clock ramp
fn pulse_run(session: &mut Session, dut: &Dut, flop: &Flop, clock_slew: f64, widths: &[f64; 4], vdd: f64) -> Result<(Vec<Trial>, f64)> {
    let clock_ramp = ramp(clock_slew);
    let data_ramp = ramp(10e-12);
    for (index, width) in widths.iter().enumerate() {
        if !(clock_ramp + PLATEAU_S..=WIDEST_PULSE_S).contains(width) {
            return Err(Error::new(format!(
                "{}: the {} at clock slew {:e} s probes {:.1} ps, outside the {:.1} ps to {:.1} ns that its bench holds",
                dut.name,
                PULSE_NAMES[index],
                clock_slew,
                width / 1e-12,
                clock_ramp / 1e-12,
                WIDEST_PULSE_S / 1e-9
            )));
        }
    }
    let half = clock_ramp + data_ramp + SEARCH_SETTLE_S;
    let mut clock_wave = Wave::new(&flop.clock, false);
    let mut data_wave = Wave::new(&flop.data, false);
    let mut trials = Vec::new();
    let mut at = FIRST_EDGE_S + 0.5 * clock_ramp;
    let early = |rise: f64| rise - half + 0.5 * clock_ramp + 0.5 * data_ramp + MARGIN_S;

    // High pulses: a long cycle stores the opposite value, the data moves early in the low phase, then the pulse
    for (value, width) in [(true, widths[HIGH_RISE]), (false, widths[HIGH_FALL])] {
        data_wave.set(!value, early(at).max(FIRST_EDGE_S), data_ramp)?;
        clock_wave.set(true, at, clock_ramp)?;
        clock_wave.set(false, at + half, clock_ramp)?;
        let edge = at + 2.0 * half;
        data_wave.set(value, early(edge), data_ramp)?;
        clock_wave.set(true, edge, clock_ramp)?;
        clock_wave.set(false, edge + width, clock_ramp)?;
        at = edge + width + half;
        trials.push(Trial { edge, before: edge - 0.5 * clock_ramp - LOOK_S, after: at - 0.5 * clock_ramp - LOOK_S, value, name: PULSE_NAMES[trials.len()] });
    }

    // Low pulses: a rising edge stores the opposite value, the data moves while the clock is high, then the clock
    // falls for the pulse and rises to store
    for (value, width) in [(true, widths[LOW_RISE]), (false, widths[LOW_FALL])] {
        data_wave.set(!value, early(at), data_ramp)?;
        clock_wave.set(true, at, clock_ramp)?;
        data_wave.set(value, at + 0.5 * half, data_ramp)?;
        let falls = at + half;
        clock_wave.set(false, falls, clock_ramp)?;
        let edge = falls + width;
        clock_wave.set(true, edge, clock_ramp)?;
        clock_wave.set(false, edge + half, clock_ramp)?;
        at = edge + 2.0 * half;
        trials.push(Trial { edge, before: edge - 0.5 * clock_ramp - LOOK_S, after: at - 0.5 * clock_ramp - LOOK_S, value, name: PULSE_NAMES[trials.len()] });
    }

    let stop = at - 0.5 * clock_ramp;
    run(session, dut, flop, &clock_wave, &data_wave, stop, vdd, MAX_STEP_S)?;
    Ok((trials, clock_ramp))
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PulsePoint {
    pub high:       f64,
    pub low:        f64,
    pub values:     [f64; 4],
    pub transients: usize,
}

// The least high and low clock pulses, each the greater of its two stored values. No width is below the clock
// ramp and the 1 ps flat top, at which the pulse just reaches the rail.
pub fn pulse_widths(session: &mut Session, dut: &Dut, flop: &Flop, clock_slew: f64, load: f64, seeds: &[f64; 4], step: f64, vdd: f64) -> Result<PulsePoint> {
    session.run(&format!("alter {} = {:e}", dut.load(&flop.output), load))?;
    let references = pulse_references(session, dut, flop, clock_slew, vdd)?;
    let at = format!("{} at clock slew {:.4} ns", dut.name, clock_slew / 1e-9);
    let floor = ramp(clock_slew) + PLATEAU_S;
    let mut searches: Vec<Search> = PULSE_NAMES
        .iter()
        .zip(seeds)
        .map(|(name, seed)| Search::new(&format!("{} {}", at, name), *seed, step, SEARCH_LIMIT).map(|search| search.with_floor(floor)))
        .collect::<Result<_>>()?;
    let transients = search::lockstep(&mut searches, |widths| {
        let widths: [f64; 4] = widths.try_into().map_err(|_| Error::new(format!("{}: four widths expected", at)))?;
        pulse_trial(session, dut, flop, clock_slew, &widths, &references, vdd).map(|passed| passed.to_vec())
    })?;
    let mut values = [0.0; 4];
    for (slot, search) in searches.iter().enumerate() {
        values[slot] = search.result()?;
    }
    Ok(PulsePoint { high: values[HIGH_RISE].max(values[HIGH_FALL]), low: values[LOW_RISE].max(values[LOW_FALL]), values, transients: transients + 1 })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn cell(text: &str) -> Result<netlist::Cell> {
        netlist::parse_cell(Path::new("flop.sp"), text)
    }

    const FLOP: &str = "* storage: ff IQ IQ_N next_state D clocked_on CLK\n* function: Q = IQ\n\
        .subckt yolt__dff_1 CLK D Q VGND VNB VPB VPWR\nXN1 Q D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n\
        XN2 Q CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ends\n";

    #[test]
    fn reads_the_ports_of_a_rising_edge_flop() {
        let flop = Flop::of(&cell(FLOP).unwrap()).unwrap();
        assert_eq!(flop, Flop { clock: "CLK".to_string(), data: "D".to_string(), output: "Q".to_string() });
        assert_eq!(when(&flop, true, false, false), "!CLK&D&!Q");
        assert_eq!(states().len(), 8);
        assert_eq!(states()[0], (false, false, false));
        assert_eq!(states()[7], (true, true, true));
    }

    #[test]
    fn refuses_flops_that_it_does_not_measure() {
        for (old, new, expected) in [
            ("clocked_on CLK", "clocked_on !CLK", "clocked_on '(!CLK)' is not one input port"),
            ("next_state D", "next_state !D", "next_state '(!D)' is not one input port"),
            ("next_state D clocked_on CLK", "next_state D clocked_on D", "D is both the clock and the data"),
            ("Q = IQ", "Q = IQ_N", "output Q = IQ_N, where yolt char measures an output that shows IQ"),
            ("ff IQ IQ_N next_state D clocked_on CLK", "latch IQ IQ_N data_in D enable CLK", "a latch is not characterised"),
        ] {
            let error = Flop::of(&cell(&FLOP.replace(old, new)).unwrap()).unwrap_err();
            assert!(error.message.contains(expected), "{}: {}", new, error);
        }
        let plain = cell(&FLOP.replace("* storage: ff IQ IQ_N next_state D clocked_on CLK\n", "").replace("Q = IQ", "Q = !D")).unwrap();
        assert!(Flop::of(&plain).unwrap_err().message.contains("has no storage line"));
        let error = Flop::of(&cell(&FLOP.replace("CLK D Q VGND", "CLK D GATE Q VGND")).unwrap()).unwrap_err();
        assert!(error.message.contains("has inputs CLK D GATE"), "{}", error);
    }

    #[test]
    fn leakage_takes_the_lesser_hold_that_keeps_the_state() {
        assert_eq!(lesser_held(7.4e-12, Some(12.6e-12)), 7.4e-12);
        assert_eq!(lesser_held(12.6e-12, Some(7.4e-12)), 7.4e-12);
        assert_eq!(lesser_held(109e-12, None), 109e-12);
    }

    #[test]
    fn the_header_states_the_method_in_round_figures() {
        let lines = header();
        assert!(lines[0].contains("at most 10 % above it, a pulse test's own at a 10 ns pulse for the widths, by bisection to 0.1 ps"), "{}", lines[0]);
        assert!(lines[2].ends_with("edges of 122 ps at gmin 1e-15 and held for 10 us and for 100 us, the lesser mean power of every source over the last 20 % of each hold, a state lost in the longer hold read from the shorter"), "{}", lines[2]);
    }

    #[test]
    fn waves_keep_their_edges_in_order() {
        let mut wave = Wave::new("CLK", false);
        wave.set(true, 100e-12, 20e-12).unwrap();
        wave.set(true, 150e-12, 20e-12).unwrap();
        wave.set(false, 200e-12, 20e-12).unwrap();
        let expected = [(0.0, false), (90e-12, false), (110e-12, true), (190e-12, true), (210e-12, false)];
        assert_eq!(wave.points.len(), expected.len());
        for ((time, high), (expected_time, expected_high)) in wave.points.iter().zip(expected) {
            assert!((time - expected_time).abs() < 1e-18 && *high == expected_high, "{:?}", wave.points);
        }
        let text = wave.pwl(300e-12, 1.8);
        assert!(text.starts_with("[ 0e0 0 9e-11 0 1.1") && text.ends_with(" 2.1e-10 0 1.3e-9 0 ]"), "{}", text);
        let error = wave.set(true, 215e-12, 20e-12).unwrap_err();
        assert!(error.message.contains("CLK: an edge at 215.0 ps with a ramp of 20.0 ps starts before the last point at 210.0 ps"), "{}", error);
        assert!(wave.set(true, 300e-12, 0.0).is_err());
    }

    #[test]
    fn constraint_probes_stay_inside_their_cycle() {
        let (half, latest, early, _) = constraint_layout(ramp(10e-12), ramp(10e-12));
        assert!(latest > 1.0e-9 && latest < half, "{}", latest);
        assert!(early < -1.0e-9 && early > -half, "{}", early);
    }
}
